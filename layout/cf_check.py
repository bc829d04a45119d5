# ------------------------------------------------------------------------------
# cf_check.py : extracted Cf and sum node against the kit model
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chargeamp  # noqa: E402

FOLDER    = "build/layout/cfcheck"
EXTRACTED = "build/extracted"
CORNERS   = {"tt": "cap_typ", "slow": "cap_wcs", "fast": "cap_bcs"}

# ==============================================================================
# Kit values
# ==============================================================================


def kit_file(*parts):
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech", *parts)


def model_values():
    """Area capacitance of each corner library and the perimeter term, in fF/um2 and fF/um."""
    text = open(kit_file("ngspice/models/capacitors_mod.lib")).read()
    perimeter = float(re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([0-9.eE+-]+)", text, re.S).group(1))
    corners = open(kit_file("ngspice/models/cornerCAP.lib")).read()
    area = {}
    for corner, section in CORNERS.items():
        body = re.search(rf"\.LIB\s+{section}\s*\n(.*?)\.ENDL", corners, re.S | re.I).group(1)
        expression = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", body).group(1)
        value = 1.0
        for factor in expression.split("*"):
            value *= float(factor)
        area[corner] = value * 1e15
    return area, perimeter * 1e15


def magic_coefficient(kind, upper, lower):
    """One coefficient of the kit's Magic extraction rules, in fF/um2 or fF/um."""
    text = open(kit_file("magic/ihp-sg13g2-extract.tech")).read()
    match = re.search(rf"^\s*{kind}\s+{upper}\s+\S+\s+{lower}\s+\S+\s+([0-9.]+)", text, re.M)
    return float(match.group(1)) * 1e-3

# ==============================================================================
# Scratch cells: one unit, and the array alone
# ==============================================================================


def draw():
    os.makedirs(FOLDER, exist_ok=True)
    for name in ("cf_unit", "cf_array"):
        library = gdstk.Library("cfcheck", unit=1e-6, precision=1e-9)
        kit = chargeamp.Kit(library)
        cell = gdstk.Cell(name)
        library.add(cell)
        canvas = chargeamp.Canvas(cell)
        if name == "cf_unit":
            unit = kit.cell("cap_cmim_18p24", "cmim", {"w": "18.24u", "l": "18.24u"})
            cell.add(gdstk.Reference(unit, (0.6, 0.6)))
            canvas.label(chargeamp.TOPMETAL1, "sum", 10.0, 10.0, 1.0, 1.0)
            canvas.label(chargeamp.METAL5, "out", 0.3, 10.0, 0.2, 0.2)
            tie = (30.0, 0.0)
            units = 1
        else:
            spines = {"sum": 0.0, "VSS": 2.4, "out": 4.8}
            levels = (6.5, 4.0, 2.0)
            chargeamp.draw_array(canvas, kit, 10.0, levels[0] + 5.0, levels, spines)
            for net, y in zip(("sum", "VSS", "out"), levels):
                canvas.rect(chargeamp.METAL4, spines[net] - 0.15, y - 0.5, spines[net] + 0.15, y + 0.5)
                canvas.label(chargeamp.METAL4, net, spines[net], y)
            canvas.rect(chargeamp.METAL4, 2.25, 0.2, 2.55, 4.0)
            canvas.stack(2.4, 0.45, 1, 4)
            tie = (-5.0, 0.0)
            units = chargeamp.CF_UNITS
        ptap = kit.cell("ptap1_1u", "ptap1", {"w": "1u", "l": "1u"})
        cell.add(gdstk.Reference(ptap, tie))
        canvas.rect(chargeamp.METAL1, tie[0] + 0.1, 0.3, max(tie[0] + 0.9, 2.6), 0.6)
        if name == "cf_unit":
            canvas.label(chargeamp.METAL1, "VSS", tie[0] + 0.5, 0.45, 0.2, 0.2)
        library.write_gds(os.path.join(FOLDER, name + ".gds"))
        lines = [f"* {name}", f".subckt {name} sum out VSS"]
        lines += [f"XC{index + 1} sum out cap_cmim w={chargeamp.CF_SIDE}u l={chargeamp.CF_SIDE}u" for index in range(units)]
        with open(os.path.join(FOLDER, name + ".spice"), "w") as file:
            file.write("\n".join(lines + [f".ends {name}"]) + "\n")
    with open(os.path.join(FOLDER, "cf_check.toml"), "w") as file:
        file.write('include = "signoff/chargeamp.limits.toml"\nname = "cf_check"\n\n[library]\n'
                   'cells = ["cf_unit", "cf_array"]\n'
                   f'layout = "{FOLDER}/{{cell}}.gds"\nschematic = "{FOLDER}/{{cell}}.spice"\n')
    print(f"wrote {FOLDER}; extract with: signoff extract {FOLDER}/cf_check.toml cf_unit cf_array")

# ==============================================================================
# Extracted netlists
# ==============================================================================


def read_netlist(name):
    """Wiring capacitance between net pairs (fF) and the cap_cmim units between sum and out."""
    path = os.path.join(EXTRACTED, name + ".spice")
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing: run signoff extract first")
    wiring, units = {}, []
    for line in open(path):
        words = line.split()
        if line.startswith("Cw"):
            wiring[frozenset(words[1:3])] = wiring.get(frozenset(words[1:3]), 0.0) + float(words[3]) * 1e15
        elif len(words) > 3 and words[3] == "cap_cmim" and words[1:3] == ["sum", "out"]:
            size = dict(word.split("=") for word in words[4:])
            units.append((float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))))
    return wiring, units


def on_net(wiring, net, leave_out=()):
    return sum(value for pair, value in wiring.items() if net in pair and not pair & set(leave_out))


def report():
    area, perimeter = model_values()
    block, units = read_netlist("chargeamp")
    unit, _ = read_netlist("cf_unit")
    array, _ = read_netlist("cf_array")
    if len(units) != chargeamp.CF_UNITS:
        raise SystemExit(f"{len(units)} cap_cmim units between sum and out, {chargeamp.CF_UNITS} expected")

    def model(corner):
        return sum(w * l * area[corner] + 2 * (w + l) * perimeter for w, l in units)

    # Hand wiring: TopMetal1 straps over the 0.6 um Metal5 margins of the core
    # units, and the sum trunk's edge along the first core column.
    crossings = (2 * (chargeamp.CF_UNITS ** 0.5) - 1) * chargeamp.CF_UNITS ** 0.5
    overlap = magic_coefficient("defaultoverlap", "allm6", "allm5")
    side = magic_coefficient("defaultsideoverlap", r"allm6,mimcc/m6", "allm5")
    straps = crossings * chargeamp.STRAP * 0.6 * overlap
    trunk = chargeamp.CF_UNITS ** 0.5 * (chargeamp.CF_SIDE + 1.2) * side
    wiring = block.get(frozenset(("sum", "out")), 0.0)
    lone = chargeamp.CF_UNITS * unit.get(frozenset(("sum", "out")), 0.0)
    lone_substrate = chargeamp.CF_UNITS * unit.get(frozenset(("sum", "VSS")), 0.0)
    array_wiring = array.get(frozenset(("sum", "out")), 0.0)

    figures = [
        ("cf_model_tt_ff", model("tt")),
        ("cf_model_slow_ff", model("slow")),
        ("cf_model_fast_ff", model("fast")),
        ("cf_hand_straps_ff", straps),
        ("cf_hand_trunk_bound_ff", trunk),
        ("cf_hand_tt_ff", model("tt") + straps + trunk),
        ("cf_wiring_ff", wiring),
        ("cf_wiring_array_ff", array_wiring),
        ("cf_wiring_lone_units_ff", lone),
        ("cf_wiring_array_excess_ff", array_wiring - straps - trunk),
        ("cf_wiring_amplifier_ff", wiring - array_wiring),
        ("cf_extracted_tt_ff", model("tt") + wiring),
        ("sum_to_vss_ff", block.get(frozenset(("sum", "VSS")), 0.0)),
        ("sum_wiring_ff", on_net(block, "sum", leave_out=("out",))),
        ("sum_plates_to_substrate_ff", lone_substrate),
        ("out_to_vss_ff", block.get(frozenset(("out", "VSS")), 0.0)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Compare the extracted Cf and sum node with the kit model.")
    parser.add_argument("--draw", action="store_true", help="write the scratch cells and their configuration")
    args = parser.parse_args()
    if args.draw:
        draw()
    else:
        report()


if __name__ == "__main__":
    main()
