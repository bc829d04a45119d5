#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# margins.py : saturation margins of charge amplifier devices
# ------------------------------------------------------------------------------
"""Read the `show n : vds vdss ids` listing that a deck wrote into its run
log, and print each amplifier instance's least saturation margin and tail
current.

The extracted amplifier has its devices renumbered, so schematic names can
not be probed. Each schematic device is found instead by its type, gate,
bulk, length and its pair of drain and source nets, which extraction keeps,
and every extracted device with that signature is one of its parallel parts.
"""

import argparse
import fnmatch
import os
import pathlib
import re
import sys

PARAMETERS = ("vds", "vdss", "ids")


# ==============================================================================
# Netlists
# ==============================================================================

def subckt_lines(text, name):
    """Logical lines of subcircuit `name`, with continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if words[0].lower() == ".ends" and inside:
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"no subcircuit {name}")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def transistors(lines):
    """{name: signature} of the MOS devices among subcircuit lines."""
    devices = {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source, bulk = words[1:5]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "l" not in values:
            raise ValueError(f"device {words[0]} has no length")
        length = round(number(values["l"]) * 1e9)
        devices[words[0].lower()] = (model, gate, bulk, frozenset((drain, source)), length)
    return devices


# ==============================================================================
# Run log
# ==============================================================================

def read_show(text):
    """{(instance path, element): {parameter: value}} from `show` tables.

    Only tables of the kit's low-voltage MOS are read; other devices, such as
    rppd resistors, list these parameters as unknown.
    """
    devices = {}
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            names = None
            continue
        if words[0] == "device":
            names = []
            continue
        if words[0] == "model" and names is not None:
            if not all(":sg13g2_lv" in word for word in words[1:]):
                names = None
                continue
            for word in words[1:]:
                path = word.split(":")[0].split(".")
                if ":" not in word or len(path) < 2:
                    raise ValueError(f"unreadable device in show listing: {word!r}")
                names.append((".".join(path[:-1]), path[-1]))
                devices.setdefault(names[-1], {})
            continue
        if names and words[0] in PARAMETERS:
            if len(words) - 1 != len(names):
                raise ValueError(f"show row {words[0]!r} has {len(words) - 1} values for {len(names)} devices")
            for key, value in zip(names, words[1:]):
                devices[key][words[0]] = float(value)
    if not devices:
        raise ValueError("no show listing in the run log")
    return devices


# ==============================================================================
# Margins
# ==============================================================================

def chosen(name, devices, skip):
    if devices and not any(fnmatch.fnmatch(name, pattern.lower()) for pattern in devices):
        return False
    return not any(fnmatch.fnmatch(name, pattern.lower()) for pattern in skip)


def margins(schematic, extracted, shown, instance, devices=(), skip=()):
    """[(margin V, schematic device)] of one amplifier instance, least first."""
    found = []
    for name, signature in schematic.items():
        if not chosen(name, devices, skip):
            continue
        parts = [element for element, other in extracted.items() if other == signature]
        if not parts:
            raise ValueError(f"{name} of the schematic has no device in the simulated netlist")
        for element in parts:
            values = shown.get((instance, element))
            if values is None or "vds" not in values or "vdss" not in values:
                raise ValueError(f"no vds and vdss for {instance}.{element} ({name})")
            found.append((abs(values["vds"]) - abs(values["vdss"]), name))
    if not found:
        raise ValueError(f"no device checked in {instance}")
    return sorted(found)


def current(schematic, extracted, shown, instance, device):
    """Sum of ids over every part of a schematic device in one instance."""
    signature = schematic[device.lower()]
    parts = [element for element, other in extracted.items() if other == signature]
    if not parts:
        raise ValueError(f"{device} of the schematic has no device in the simulated netlist")
    total = 0.0
    for element in parts:
        values = shown.get((instance, element))
        if values is None or "ids" not in values:
            raise ValueError(f"no ids for {instance}.{element} ({device})")
        total += abs(values["ids"])
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("instances", help="amplifier instances of the deck, comma-separated (xlow,xhigh)")
    parser.add_argument("--schematic", default="blocks/chargeamp.spice")
    parser.add_argument("--cell", default="chargeamp")
    parser.add_argument("--devices", default="", help="schematic devices checked, comma-separated patterns")
    parser.add_argument("--skip", default="", help="schematic devices left out, comma-separated patterns")
    parser.add_argument("--tail", default="", help="schematic device whose current is printed")
    parser.add_argument("--tail-in", default="", help="instances whose tail current is printed (default: the checked ones)")
    parser.add_argument("--ratio", default="", help="NAME=DEVICE/DEVICE@INSTANCE, a ratio of two currents")
    parser.add_argument("--require-line", default="", help="text the run log must hold, or no figure is printed")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir)
    try:
        schematic = transistors(subckt_lines(pathlib.Path(args.schematic).read_text(), args.cell))
        extracted = transistors(subckt_lines((folder / "cells.spice").read_text(), args.cell))
        log = (folder / "run.log").read_text()
        if args.require_line and args.require_line not in log:
            raise ValueError(f"the run log lacks {args.require_line!r}")
        shown = read_show(log)
        devices = [pattern for pattern in args.devices.split(",") if pattern]
        skip = [pattern for pattern in args.skip.split(",") if pattern]
        least = None
        for instance in args.instances.split(","):
            found = margins(schematic, extracted, shown, instance, devices, skip)
            margin, device = found[0]
            label = instance[1:] if instance.startswith("x") else instance
            print(f"margin_{label}_mv = {margin * 1000:.2f}")
            if least is None or margin < least[0]:
                least = (margin, device, instance)
        if args.tail:
            for instance in (args.tail_in or args.instances).split(","):
                label = instance[1:] if instance.startswith("x") else instance
                tail = current(schematic, extracted, shown, instance, args.tail)
                print(f"itail_{label}_ua = {tail * 1e6:.3f}")
        if args.ratio:
            match = re.fullmatch(r"(\w+)=(\w+)/(\w+)@(\w+)", args.ratio)
            if not match:
                raise ValueError(f"unreadable --ratio {args.ratio!r}")
            name, upper, lower, instance = match.groups()
            denominator = current(schematic, extracted, shown, instance, lower)
            if denominator <= 0:
                raise ValueError(f"no current in {lower} of {instance}")
            print(f"{name} = {current(schematic, extracted, shown, instance, upper) / denominator:.4f}")
    except (OSError, ValueError, KeyError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    print(f"margin_mv = {least[0] * 1000:.2f}")
    print(f"least margin in {least[2]}: {least[1].upper()}, {least[0] * 1000:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
