#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py : datasheet and README tables from a sign-off run
# ------------------------------------------------------------------------------
"""Fill the generated tables of doc/datasheet.md and README.md from one
sign-off run of the channel: every row with its conditions, limit, value at
each corner, unit and source, and the open items with their reasons.

Each table sits between a pair of markers, <!-- NAME begin --> and
<!-- NAME end -->, and everything between them is replaced. A marker of the
rows, open items or results that is missing, a row without a value or a
report without its checks stops the tool. The tables of printed figures are
filled where the datasheet holds their markers.
"""

import argparse
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characteristics  # noqa: E402
import config_rows  # noqa: E402

CORNERS = characteristics.CORNERS
STATISTIC = re.compile(r"^(\w+), (mean|sigma|sigma/mean|3sigma) of (\d+) samples$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")

# sources of the figures that no transistor netlist makes
COMMAND_SOURCES = {
    "model": "model",
    "logic": "RTL, Icarus",
    "flow": "routed, OpenROAD",
}


# where the command testbenches that no corner bears on are judged
NO_CORNER_PLACES = {
    "logic": "no corner",
    "flow": "slow and fast",
}


# tables of printed figures, each from one testbench's runs at the corners
FIGURE_TABLES = {
    "supply": ("channel", [
        ("idd_ua", "Supply current, logic in d_cosim left out", "uA"),
    ]),
    "model": ("model", [
        ("agreement_pct", "Model transfer against the transistor transfer", "%"),
        ("transfer_model_pct", "Model transfer against -VDD/Cf, Cf measured", "%"),
        ("transfer_sim_pct", "Transistor transfer against -VDD/Cf, Cf measured", "%"),
        ("resolution_ff", "Resolution of one read, rms", "fF"),
        ("noise_uv", "Output noise, 1 kHz to 10 MHz", "uV"),
        ("yield_pct", "Calibrations within ±20 mV, 10,000 draws", "%"),
        ("yield_12mv_pct", "Calibrations within ±12 mV, 10,000 draws", "%"),
        ("dc_error_mean_mv", "DC error mean", "mV"),
        ("dc_error_sigma_mv", "DC error sigma", "mV"),
        ("cmp_trip_sigma_mv", "Comparator trip sigma, 12 draws", "mV"),
        ("droop_mv", "Droop over 10 us from the sum node's leakage", "mV"),
    ]),
    "logic": ("logic", [
        ("failures", "Failed checks of the SAR testbench", ""),
        ("checks", "Checks made", ""),
        ("unknown_outputs", "Unknown outputs after reset", ""),
    ]),
    "flow": ("flow", [
        ("setup_slack_ns", "Worst setup slack, slow and fast", "ns"),
        ("hold_slack_ns", "Worst hold slack, slow and fast", "ns"),
        ("route_violations", "Router violations", ""),
    ]),
}
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class DatasheetError(Exception):
    pass


def printed_figures(run, bench, corner):
    """{name: value} that one run of a testbench printed in its log."""
    folder = pathlib.Path(run) / "spec" / bench / corner
    for log_name in ("command.log", "run.log"):
        log = folder / log_name
        if log.exists():
            break
    else:
        return None
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{log}: {line.strip()!r} is no number")
    return figures


def figure_table(run, bench, figures):
    columns = [corner for corner in CORNERS if printed_figures(run, bench, corner) is not None]
    if not columns:
        raise DatasheetError(f"no run of {bench} in {run}")
    printed = {corner: printed_figures(run, bench, corner) for corner in columns}
    header = ["Value"] if bench in NO_CORNER_PLACES else columns
    lines = ["| Figure | " + " | ".join(header) + " | Unit |", "|---|" + "---|" * len(columns) + "---|"]
    for name, label, unit in figures:
        cells = []
        for corner in columns:
            if name not in printed[corner]:
                raise DatasheetError(f"{bench} at {corner} printed no {name}")
            cells.append(number(printed[corner][name]))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines)


# ==============================================================================
# Configuration
# ==============================================================================

def read_rows(config):
    """Rows of a configuration and its includes, the locked ones first."""
    rows = [{**spec, "locked": spec["source"].name.endswith(".limits.toml")}
            for spec in config_rows.read_specs(config)]
    if not rows:
        raise DatasheetError(f"{config}: no rows")
    return sorted(rows, key=lambda spec: not spec["locked"])


def cell(text):
    """Table cell text, with the pipes of |VDS| and the like escaped."""
    return str(text).replace("|", "\\|")


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        if low == -high:
            return f"±{number(high)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def conditions_text(spec):
    parts = []
    corners = spec.get("corners")
    parts.append(", ".join(corners) if corners else "every corner")
    for key, values in spec.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        parts.append(f"{key} = " + " and ".join(str(value) for value in values))
    if spec.get("samples"):
        statistic = spec.get("statistic", "every sample")
        parts.append(f"{spec['samples']} mismatch samples, {statistic}")
    return "; ".join(parts)


def number(value):
    if value is None:
        return "-"
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# ==============================================================================
# Run
# ==============================================================================

def read_report(run):
    path = pathlib.Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}")
    spec = report.get("checks", {}).get("spec")
    if not spec or "items" not in spec:
        raise DatasheetError(f"{path}: no spec check")
    status = {item["name"]: item["status"] for item in spec["items"]}
    return report, status


def read_statistics(values_path):
    """{row: (corner, statistic, count, text, worst)} of the mismatch rows.

    A row with a statistic has it as one value; a row that every sample must
    meet has its samples' range as text and its worst sample is picked later.
    """
    import csv
    found, samples = {}, {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].strip()
            match = STATISTIC.match(where)
            if match:
                value = float(record["value"])
                found[record["row"]] = (match[1], match[2], int(match[3]), number(value), [value])
                continue
            match = SAMPLE.match(where)
            if match:
                samples.setdefault((record["row"], match[1]), []).append(float(record["value"]))
    for (row, corner), values in samples.items():
        if row not in found:
            text = f"{number(min(values))} to {number(max(values))}"
            found[row] = (corner, "every sample", len(values), text, values)
    return found


def source_of(spec, entry):
    bench = spec["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    return " and ".join(sorted(entry["netlists"]))


def status_text(spec, status, values=()):
    """met or missed as the report judged it; a stretch row, which the report
    prints but does not judge, by its own values against its limits."""
    if spec.get("stretch"):
        if not values:
            return "not measured (stretch)"
        worst = max(distance(spec, value) for value in values)
        return ("met" if worst <= 0 else "missed") + " (stretch)"
    verdict = status.get(spec["name"])
    if verdict is None:
        raise DatasheetError(f"row {spec['name']} is not in the report")
    return {"pass": "met", "fail": "missed"}.get(verdict, verdict)


# ==============================================================================
# Tables
# ==============================================================================

def sample_source(run, spec, corner):
    bench = spec["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    cells = characteristics.extracted_cells(run, bench, f"{corner}_sample_1", ())
    return f"{', '.join(sorted(cells))} extracted" if cells else "schematic"


def rows_table(rows, corner_values, statistics, status, run):
    lines = ["| Row | Parameter | Conditions | Limit | " + " | ".join(CORNERS) + " | Unit | Source | Status |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for spec in rows:
        name = spec["name"]
        if spec.get("samples"):
            if name not in statistics:
                raise DatasheetError(f"row {name} has no mismatch statistic in the run")
            corner, statistic, count, text, _ = statistics[name]
            cells = [text if item == corner else "-" for item in CORNERS]
            entries = [(name, cells, sample_source(run, spec, corner), statistics[name][4])]
        else:
            names = [key for key, entry in corner_values.items() if entry["row"] == name]
            if not names:
                if status.get(name) == "pass":
                    raise DatasheetError(f"row {name} passed with no value in the run")
                lines.append(f"| {name} | {cell(spec.get('about', ''))} | {conditions_text(spec)} | {limit_text(spec)} | "
                             + " | ".join("-" for _ in CORNERS) + f" | {spec.get('unit', '')} | - | "
                             + ("not measured (stretch)" if spec.get("stretch") else "not measured") + " |")
                continue
            entries = [(key, [number(corner_values[key].get(corner)) for corner in CORNERS],
                        source_of(spec, corner_values[key]),
                        [corner_values[key][corner] for corner in CORNERS if corner in corner_values[key]])
                       for key in names]
        for key, cells, source, values in entries:
            lines.append(f"| {key} | {cell(spec.get('about', ''))} | {conditions_text(spec)} | {limit_text(spec)} | "
                         + " | ".join(cells) + f" | {spec.get('unit', '')} | {source} | {status_text(spec, status, values)} |")
    return "\n".join(lines)


def read_pending(path):
    items = []
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: item {key} has no reason")
        items.append((key, reason.strip()))
    return items


def open_table(pending):
    lines = ["| Item | Reason |", "|---|---|"]
    for key, reason in pending:
        lines.append(f"| {key} | {cell(reason)} |")
    return "\n".join(lines)


def results_table(rows, corner_values, statistics, status, run):
    """README summary: each locked row at its worst corner."""
    lines = ["| Row | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|"]
    for spec in rows:
        if not spec["locked"]:
            continue
        name = spec["name"]
        if spec.get("samples"):
            corner, statistic, count, _, values = statistics[name]
            worst = max(values, key=lambda value: distance(spec, value))
            where = f"{corner}, {statistic} of {count} samples"
            source = sample_source(run, spec, corner)
        else:
            candidates = []
            for key, entry in corner_values.items():
                if entry["row"] != name:
                    continue
                for corner in CORNERS:
                    if corner in entry:
                        candidates.append((entry[corner], corner, key, entry))
            if not candidates:
                if status.get(name) == "pass":
                    raise DatasheetError(f"row {name} passed with no value in the run")
                lines.append(f"| {cell(spec.get('about', name))} | {limit_text(spec)} | - | - | - | "
                             + ("not measured (stretch)" if spec.get("stretch") else "not measured") + " |")
                continue
            worst, where, _, entry = max(candidates, key=lambda item: distance(spec, item[0]))
            where = NO_CORNER_PLACES.get(spec["figure"].split(".")[0], where)
            source = source_of(spec, entry)
        figure = f"{number(worst)} {spec.get('unit', '')}".strip()
        lines.append(f"| {cell(spec.get('about', name))} | {limit_text(spec)} | {figure} | {where} | "
                     f"{source} | {status_text(spec, status, [worst])} |")
    return "\n".join(lines)


def distance(spec, value):
    """How close a value lies to its limit: larger is worse."""
    low, high = spec.get("min"), spec.get("max")
    scores = []
    if high is not None:
        scores.append(value - high)
    if low is not None:
        scores.append(low - value)
    return max(scores)


def replace_between(text, name, body):
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"markers {name} are missing or repeated")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the sign-off's out folder, build/signoff/laksense of a CI run")
    parser.add_argument("--config", default="signoff/laksense.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    try:
        rows = read_rows(args.config)
        _, status = read_report(args.run)
        values = pathlib.Path(args.run) / "spec" / "values.csv"
        corner_values = characteristics.read_values(values)
        corner_values = characteristics.label_from_runs(
            corner_values, characteristics.row_benches(args.config), args.run,
            skip={bench for bench in COMMAND_SOURCES})
        statistics = read_statistics(values)
        pending = read_pending(args.pending)

        sheet = pathlib.Path(args.datasheet).read_text()
        sheet = replace_between(sheet, "rows", rows_table(rows, corner_values, statistics, status, args.run))
        sheet = replace_between(sheet, "open", open_table(pending))
        for name, (bench, figures) in FIGURE_TABLES.items():
            if f"<!-- {name} begin -->" in sheet:
                sheet = replace_between(sheet, name, figure_table(args.run, bench, figures))
        readme = pathlib.Path(args.readme).read_text()
        readme = replace_between(readme, "results", results_table(rows, corner_values, statistics, status, args.run))
    except (OSError, ValueError, KeyError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    pathlib.Path(args.datasheet).write_text(sheet)
    pathlib.Path(args.readme).write_text(readme)
    print(f"{args.datasheet} and {args.readme} filled from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
