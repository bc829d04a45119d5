#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characteristics.py : datasheet table from a sign-off's row values
# ------------------------------------------------------------------------------
"""Turn signoff's spec/values.csv into a Markdown table, one row a figure
and one column a corner, for the datasheet's characteristics. A dash marks a
corner at which the row is not judged, and the last column says whether the
figure was simulated with a drawn block extracted or on the schematic."""

import argparse
import csv
import math
import sys

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
FIELDS = {"row", "where", "value", "unit", "netlist"}
NETLISTS = {"layout": "extracted", "schematic": "schematic"}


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
            where = record["where"].strip()
            if where not in CORNERS:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not finite")
            netlist = record["netlist"].strip()
            if netlist not in NETLISTS:
                raise ValueError(f"{path}:{line}: netlist {netlist!r} is neither layout nor schematic")
            entry = table.setdefault(record["row"], {"unit": record["unit"], "netlists": set()})
            entry[where] = value
            entry["netlists"].add(NETLISTS[netlist])
    if not table:
        raise ValueError(f"{path}: no corner values")
    return table


def number(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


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
    args = parser.parse_args(argv)
    try:
        print(markdown(read_values(args.values)))
    except (OSError, ValueError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
