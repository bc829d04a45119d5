#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characteristics.py : datasheet table from a sign-off's row values
# ------------------------------------------------------------------------------
"""Turn signoff's spec/values.csv into a Markdown table, one row a figure
and one column a corner, for the datasheet's characteristics. A dash marks a
corner at which the row is not judged, and the last column says whether the
figure was simulated with a drawn block extracted or on the schematic. A row
run at several points of a deck parameter (its `at`) gets one line a point,
named after the row and the point.

A models configuration labels every figure as schematic while any block is
schematic, so with --run the column is read instead from the netlist that
each row's testbench simulated: a cell that its run's cells.spice marks as
extracted is named there."""

import argparse
import csv
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import config_rows  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
FIELDS = {"row", "where", "value", "unit", "netlist"}
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
SETTING = re.compile(r"^(\w+)=([\w.+-]+)$")


def split_where(where):
    """Return (corner, settings) of a values.csv place, settings as [(name, value)].

    None for a place that is no corner run (a mismatch sample or another corner).
    """
    words = where.split()
    if not words or words[0] not in CORNERS or "sample" in words:
        return None
    settings = []
    for word in words[1:]:
        match = SETTING.match(word)
        if not match:
            raise ValueError(f"place {where!r} is neither a corner nor a corner with settings")
        settings.append((match[1], match[2]))
    return words[0], settings


def read_values(path):
    """Return {row: {"unit": str, "netlist": str, corner: float}} from values.csv.

    Mismatch samples ("slow_cold sample 3" and the like) are left out: the
    table shows the corner runs.
    """
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not FIELDS <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected columns {sorted(FIELDS)}")
        for line, record in enumerate(reader, start=2):
            try:
                place = split_where(record["where"].strip())
            except ValueError as error:
                raise ValueError(f"{path}:{line}: {error}")
            if place is None:
                continue
            where, settings = place
            name = record["row"]
            if settings:
                name += " (" + ", ".join(f"{key}={value}" for key, value in settings) + ")"
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not finite")
            netlist = record["netlist"].strip()
            if netlist not in NETLISTS:
                raise ValueError(f"{path}:{line}: netlist {netlist!r} is not layout, schematic or configured")
            entry = table.setdefault(name, {"unit": record["unit"], "netlists": set(),
                                            "row": record["row"], "settings": settings})
            entry[where] = value
            entry["netlists"].add(NETLISTS[netlist])
    if not table:
        raise ValueError(f"{path}: no corner values")
    return table


def number(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


def row_benches(config):
    """{row: bench} from a configuration and the files it includes."""
    return {spec["name"]: spec["figure"].split(".")[0] for spec in config_rows.read_specs(config)}


def extracted_cells(run, bench, corner, settings=()):
    """Cells that one run simulated from an extraction, from its cells.spice."""
    folder = "_".join([corner, *(f"{key}_{value}" for key, value in settings)])
    path = pathlib.Path(run) / "spec" / bench / folder / "cells.spice"
    text = path.read_text()
    cells = set()
    for line in text.splitlines():
        match = re.match(r"\*\s*(\w+), extracted by", line)
        if match:
            cells.add(match[1])
    return cells


def label_from_runs(table, benches, run, skip=()):
    for entry in table.values():
        row = entry["row"]
        if row not in benches:
            raise ValueError(f"row {row} is not in the configuration")
        if benches[row] in skip:
            continue
        found = set()
        for corner in CORNERS:
            if corner in entry:
                found |= extracted_cells(run, benches[row], corner, entry["settings"])
        entry["netlists"] = {f"{', '.join(sorted(found))} extracted"} if found else {"schematic"}
    return table


def markdown(table):
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row, entry in table.items():
        cells = [number(entry.get(corner)) for corner in CORNERS]
        netlist = " and ".join(sorted(entry["netlists"]))
        lines.append(f"| {row} | {entry['unit']} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", help="the sign-off's out folder, to read each run's netlist")
    parser.add_argument("--config", default="signoff/laksense.toml", help="configuration of the run")
    args = parser.parse_args(argv)
    try:
        table = read_values(args.values)
        if args.run:
            table = label_from_runs(table, row_benches(args.config), args.run)
        print(markdown(table))
    except (OSError, ValueError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
