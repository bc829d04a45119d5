#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py : model testbench, block runs against a transistor read
# ------------------------------------------------------------------------------
"""Simulate the block figures of the model at one corner, run the model, and
compare its transfer with a transistor read of the same path.

Runs as a signoff command bench: the corner's header and the cells' netlist
come from SIGNOFF_HEADER and SIGNOFF_NETLIST, and every deck and log is
written into SIGNOFF_DIR. Figures are printed as 'name = value'.
"""

import argparse
import importlib.util
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import channel  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
DAC_DECK = ROOT / "benches" / "model_dac.sp"
READ_DECK = ROOT / "benches" / "model_read.sp"

COMPARATORS = 12
BISECTION_STEPS = 8
TRIP_SPAN = 0.024
KICK_WINDOW = 0.008
KICK_STEPS = 6
DRAWS = 10000
SEED = 1

BLOCK_VALUES = (
    "vdd", "cf_kit", "leak_mid", "leak_end", "out_end", "gm_mid", "ysum_mid", "go_mid", "yf_mid",
    "yout_mid", "go_end", "s_in_low", "f_low", "s_in_high", "f_high", "ota_out_noise",
)
DAC_VALUES = ("vdd", "tap", "vp_mid", "vp_next", "s_dac_low", "dac_noise")
READ_VALUES = (
    "vdd", "edge_a", "edge_b", "start_a", "start_b", "before_a", "before_b", "after_a", "after_b",
    "reset_a", "reset_b", "sum_peak_a", "sum_peak_b", "cf_kit",
)


class BenchError(Exception):
    """A simulation failed or left a value out."""


# ==============================================================================
# Simulation
# ==============================================================================

def environment_paths():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return tuple(pathlib.Path(os.environ[name]) for name in names)


def header_temperature(text):
    """Temperature of the corner's header, which the decks simulate at."""
    match = re.search(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if not match:
        raise BenchError("the corner header has no .temp line")
    return float(match[1])


def compose(body, header, netlist):
    """Deck text: the body's title line, the corner and cells, then the body."""
    title, _, rest = body.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def simulate(name, text, folder, marker):
    """Run one deck in folder and return its log, which must end its control script."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    check_log(done.stdout, name, done.returncode, marker)
    return done.stdout


def check_log(text, name, returncode, marker):
    problems = []
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"(Error|ERROR|Fatal)\b|.*(aborted|Timestep too small|no such variable|invalid$)", stripped):
            problems.append(stripped[:160])
    if marker not in text:
        problems.append(f"the log lacks {marker!r}")
    if problems:
        raise BenchError(f"{name}: " + "; ".join(problems[:4]))


def raw_values(text, names, deck):
    """{name: value} of the lines 'raw_NAME = number'; every name must be there once."""
    found = {}
    for match in re.finditer(r"(?m)^raw_(\w+) = (.*)$", text):
        key, value = match[1], match[2].strip()
        if key in found:
            raise BenchError(f"{deck}: raw_{key} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{deck}: raw_{key} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{deck}: raw_{key} is {value}")
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return found


def element_value(text, name):
    """Value of a two-terminal element in a deck, with SPICE suffixes."""
    match = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+([0-9.]+)([fpnumk]?)\s*$", text)
    if not match:
        raise BenchError(f"no element {name} in the read deck")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(match[1]) * scale[match[2].lower()]


def margins_module():
    spec = importlib.util.spec_from_file_location("margins", ROOT / "benches" / "margins.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tail_current(log, netlist):
    """Tail current of the loop-broken amplifier, from the deck's device listing."""
    margins = margins_module()
    try:
        schematic = margins.transistors(margins.subckt_lines((ROOT / "blocks" / "chargeamp.spice").read_text(), "chargeamp"))
        simulated = margins.transistors(margins.subckt_lines(netlist.read_text(), "chargeamp"))
        return margins.current(schematic, simulated, margins.read_show(log), "xs", "XMN0")
    except (ValueError, KeyError) as error:
        raise BenchError(f"tail current: {error}") from None


# ==============================================================================
# Comparator deck
# ==============================================================================

def comparator_deck(header, netlist, count=COMPARATORS, steps=BISECTION_STEPS, span=TRIP_SPAN,
                    window=KICK_WINDOW, narrow_steps=KICK_STEPS):
    """Deck of count comparators, each with its own mismatch draw, bisected together.

    The first pass gives each comparator the channel's OUT network at a strobe
    (as in the comparator testbench), the second stiff 10 Ohm sources, and
    searches within window of the first pass's trip.
    """
    corner = pathlib.Path(header).read_text()
    mismatch, swaps = re.subn(r"(cornerMOSlv\.lib mos_\w\w)\b", r"\1_mismatch", corner)
    if swaps != 1:
        raise BenchError("the corner header has no cornerMOSlv.lib section to draw mismatch from")
    lines = ["laksense model comparator mismatch", mismatch, ".param mm_ok=1", f".include {netlist}",
             "VSUP vdd 0 {vdd}", "VREFP refp 0 {0.625 * vdd}", "VREFN refn 0 {0.625 * vdd}",
             "VCK ckin 0 pulse({vdd} 0 2n 100p 100p 0.5u 1u)",
             "XKN clk ckin 0 0 sg13_lv_nmos w=1u l=0.13u m=4",
             "XKP clk ckin vdd vdd sg13_lv_pmos w=2u l=0.13u m=4"]
    for index in range(count):
        lines += [
            f"VO{index} ofs{index} refp dc 0",
            f"RI{index} ofs{index} inp{index} 1meg",
            f"CI{index} inp{index} 0 0.26p",
            f"CF{index} inp{index} sx{index} 8p",
            f"CX{index} sx{index} 0 0.12p",
            f"RM{index} sx{index} px{index} 3k",
            f"CP{index} px{index} 0 2.4p",
            f"RS{index} sx{index} refp 1g",
            f"RP{index} px{index} refp 1g",
            f"RN{index} refn inn{index} 70k",
            f"CN{index} inn{index} 0 0.97p",
            f"X{index} inp{index} inn{index} clk q{index} vdd 0 comparator",
            f"CQ{index} q{index} 0 5f",
        ]
    lines += [".options method=gear reltol=1e-4", ".control", "set num_threads=1",
              f"let low = vector({count}) * 0 - {span}", f"let high = vector({count}) * 0 + {span}",
              f"let trip = vector({count}) * 0", f"let limit = {steps}", "let pass = 0", "while pass < 2"]
    lines += ["  if pass = 1"]
    for index in range(count):
        lines += [f"    alter ri{index} resistance = 10", f"    alter rn{index} resistance = 10",
                  f"    alter cf{index} capacitance = 1f", f"    alter ci{index} capacitance = 1p",
                  f"    alter cn{index} capacitance = 1p"]
    lines += [f"    let low = trip - {window}", f"    let high = trip + {window}", f"    let limit = {narrow_steps}",
              "  end", "  let count = 0", "  while count < limit", "    let middle = (low + high) / 2"]
    for index in range(count):
        lines += [f"    let level = middle[{index}]", f"    alter vo{index} dc = $&level"]
    lines += ["    tran 0.1n 10n 0 25p", "    let last = length(v(vdd)) - 1", "    let half = v(vdd)[0] / 2"]
    for index in range(count):
        lines += [f"    if v(q{index})[last] > half", f"      let high[{index}] = middle[{index}]",
                  "    else", f"      let low[{index}] = middle[{index}]", "    end"]
    lines += ["    destroy all", "    let count = count + 1", "  end", "  let trip = (low + high) / 2"]
    for run in (0, 1):
        lines += [f"  if pass = {run}"]
        for index in range(count):
            lines += [f"    let level = trip[{index}]", f"    echo \"raw_trip_{run}_{index} = $&level\""]
        lines += ["  end"]
    lines += ["  let pass = pass + 1", "end", "echo \"model comparators done\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_trips(text, count=COMPARATORS, span=TRIP_SPAN, window=KICK_WINDOW):
    """(channel network trips, stiff trips) in volts; a trip at the span's end fails."""
    names = [f"trip_{run}_{index}" for run in (0, 1) for index in range(count)]
    found = raw_values(text, names, "comparators")
    loop = np.array([found[f"trip_0_{index}"] for index in range(count)])
    stiff = np.array([found[f"trip_1_{index}"] for index in range(count)])
    if np.any(np.abs(loop) > 0.99 * span) or np.any(np.abs(stiff - loop) > 0.99 * window):
        raise BenchError("comparators: a trip point lies at the end of its bisection span")
    return loop, stiff


# ==============================================================================
# Model
# ==============================================================================

def block_figures(raw, dac, tail):
    """Amplifier and calibration figures from the block and DAC decks."""
    omega = 2 * math.pi * 1e3
    cf = raw["yf_mid"] / omega
    csum = raw["ysum_mid"] / omega - cf
    cout = raw["yout_mid"] / omega - cf
    if cf <= 0 or csum <= 0 or cout < 0 or raw["gm_mid"] <= 0 or raw["go_mid"] <= 0 or raw["go_end"] <= 0:
        raise BenchError("block figures out of their physical range")
    return {
        "vdd": raw["vdd"], "cf": cf, "csum": csum, "cout": cout, "gm": raw["gm_mid"],
        "a0_mid": raw["gm_mid"] / raw["go_mid"], "a0_end": raw["gm_mid"] / raw["go_end"],
        "itail": tail, "leakage": raw["leak_end"], "step": dac["vp_next"] - dac["vp_mid"],
        "vp_mid": dac["vp_mid"], "tap": dac["tap"],
    }


def read_plate(deck_text):
    """Plate RC and OUT load of the read deck, for the model's own reads."""
    plate = channel.Plate(element_value(deck_text, "RLa"),
                          element_value(deck_text, "CLa") + element_value(deck_text, "CSa"))
    load = sum(element_value(deck_text, name) for name in ("COa", "CKa", "CAa"))
    sensors = (element_value(deck_text, "CSa"), element_value(deck_text, "CSb"))
    return plate, load, sensors


def simulated_transfer(raw, sensors):
    """Transistor transfer from the two reads, with their checks."""
    for side in "ab":
        if not 0 < raw[f"start_{side}"] < raw[f"edge_{side}"]:
            raise BenchError(f"read {side}: plate edge not found")
        if raw[f"after_{side}"] - raw[f"before_{side}"] > -0.1:
            raise BenchError(f"read {side}: OUT did not step down")
    step_low = raw["after_a"] - raw["before_a"]
    step_high = raw["after_b"] - raw["before_b"]
    return (step_high - step_low) / (sensors[1] - sensors[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    try:
        header, netlist, folder = environment_paths()
        temp = header_temperature(header.read_text())
        read_text = READ_DECK.read_text()
        plate, load, sensors = read_plate(read_text)

        # block figures
        blocks_log = simulate("blocks", compose(BLOCKS_DECK.read_text(), header, netlist), folder,
                              "model blocks done")
        raw_blocks = raw_values(blocks_log, BLOCK_VALUES, "blocks")
        dac_log = simulate("dac", compose(DAC_DECK.read_text(), header, netlist), folder, "model dac done")
        raw_dac = raw_values(dac_log, DAC_VALUES, "dac")
        blocks = block_figures(raw_blocks, raw_dac, tail_current(blocks_log, netlist))

        # transistor reads
        read_log = simulate("read", compose(read_text, header, netlist), folder, "model read done")
        raw_read = raw_values(read_log, READ_VALUES, "read")
        measured = simulated_transfer(raw_read, sensors)

        # comparator mismatch
        trips_log = simulate("comparators", comparator_deck(header, netlist), folder, "model comparators done")
        loop, stiff = comparator_trips(trips_log)
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2

    try:
        amplifier = channel.Amplifier(vdd=blocks["vdd"], cf=blocks["cf"], csum=blocks["csum"],
                                      cload=load + blocks["cout"], gm=blocks["gm"], a0=blocks["a0_end"],
                                      itail=blocks["itail"], temp=temp)

        # transfer
        predicted = channel.transfer(amplifier, plate, *sensors)
        agreement = (predicted / measured - 1.0) * 100.0
        settled = (channel.settled_step(amplifier, sensors[1]) - channel.settled_step(amplifier, sensors[0])) \
            / (sensors[1] - sensors[0])

        # noise of one read
        white, flicker = channel.flicker_fit(raw_blocks["f_low"], raw_blocks["s_in_low"],
                                             raw_blocks["f_high"], raw_blocks["s_in_high"])
        middle = 0.5 * (sensors[0] + sensors[1])
        corner = channel.dac_corner(raw_dac["s_dac_low"], raw_dac["dac_noise"] ** 2)
        powers = channel.noise_budget(amplifier, middle, white, flicker, raw_dac["s_dac_low"], corner)
        thermal, flick, dac, reset = (powers[name] for name in ("thermal", "flicker", "dac", "reset"))
        band = thermal + flick + dac
        read_noise = math.sqrt(band + reset)
        resolution = channel.referred_to_sensor(read_noise, predicted)

        # calibration yield
        release_level = 0.5 * (raw_read["before_a"] + raw_read["before_b"])
        calibration = channel.Calibration(
            vdd=blocks["vdd"], vp_middle=blocks["vp_mid"], step=blocks["step"], tap=blocks["tap"],
            amplifier=release_level - 0.625 * raw_read["vdd"], trip_mean=float(np.mean(loop)),
            trip_sigma=float(np.std(loop, ddof=1)), release=math.sqrt(reset))
        errors, codes = channel.dc_errors(calibration, args.draws, SEED)
        yield_20 = channel.calibration_yield(errors, codes, 0.020) * 100
        yield_12 = channel.calibration_yield(errors, codes, 0.012) * 100

    except (ValueError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures = [
        ("agreement_pct",         agreement),
        ("transfer_model_pct",    channel.transfer_error_pct(predicted, blocks["vdd"], blocks["cf"])),
        ("transfer_sim_pct",      channel.transfer_error_pct(measured, blocks["vdd"], blocks["cf"])),
        ("transfer_settled_pct",  channel.transfer_error_pct(settled, blocks["vdd"], blocks["cf"])),
        ("transfer_sim_kit_pct",  channel.transfer_error_pct(measured, raw_read["vdd"], raw_read["cf_kit"])),
        ("resolution_ff",         resolution * 1e15),
        ("read_noise_uv",         read_noise * 1e6),
        ("noise_uv",              math.sqrt(band) * 1e6),
        ("noise_thermal_uv",      math.sqrt(thermal) * 1e6),
        ("noise_flicker_uv",      math.sqrt(flick) * 1e6),
        ("noise_dac_uv",          math.sqrt(dac) * 1e6),
        ("noise_reset_uv",        math.sqrt(reset) * 1e6),
        ("noise_sim_ota_uv",      raw_blocks["ota_out_noise"] * 1e6),
        ("yield_pct",             yield_20),
        ("yield_12mv_pct",        yield_12),
        ("dc_error_mean_mv",      float(np.mean(errors)) * 1e3),
        ("dc_error_sigma_mv",     float(np.std(errors)) * 1e3),
        ("droop_mv",              channel.droop(blocks["leakage"], blocks["cf"]) * 1e3),
        ("vdd_v",                 blocks["vdd"]),
        ("temp_c",                temp),
        ("a0_db",                 20 * math.log10(blocks["a0_mid"])),
        ("a0_end_db",             20 * math.log10(blocks["a0_end"])),
        ("gm_us",                 blocks["gm"] * 1e6),
        ("itail_ua",              blocks["itail"] * 1e6),
        ("cf_pf",                 blocks["cf"] * 1e12),
        ("cf_kit_pf",             raw_blocks["cf_kit"] * 1e12),
        ("csum_pf",               blocks["csum"] * 1e12),
        ("cload_pf",              amplifier.cload * 1e12),
        ("tau_ns",                channel.time_constant(amplifier, middle) * 1e9),
        ("white_nv",              math.sqrt(white) * 1e9),
        ("flicker_nv_1k",         math.sqrt(flicker / 1e3) * 1e9),
        ("dac_density_nv",        math.sqrt(raw_dac["s_dac_low"]) * 1e9),
        ("dac_corner_khz",        corner / 1e3),
        ("leak_pa",               blocks["leakage"] * 1e12),
        ("dac_step_mv",           blocks["step"] * 1e3),
        ("tap_offset_mv",         (blocks["tap"] - 0.625 * blocks["vdd"]) * 1e3),
        ("vp_offset_mv",          (blocks["vp_mid"] - 0.625 * blocks["vdd"]) * 1e3),
        ("release_offset_mv",     calibration.amplifier * 1e3),
        ("cmp_offset_sigma_mv",   float(np.std(stiff, ddof=1)) * 1e3),
        ("cmp_kickback_mv",       float(np.mean(loop - stiff)) * 1e3),
        ("cmp_trip_mean_mv",      calibration.trip_mean * 1e3),
        ("cmp_trip_sigma_mv",     calibration.trip_sigma * 1e3),
        ("cpu_s",                 usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model bench: {name} is {value}", file=sys.stderr)
            return 2
        print(f"{name:<22} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
