#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply_record.py : channel supply current with the logic as kit cells
# ------------------------------------------------------------------------------
"""Run the channel testbench with the synthesised SAR logic as kit cells at
the specification's corners and write the supply current record.

The CPU time of a run is the resource usage of its signoff sim process and
of the ngspice run that it waits for.
"""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import config_rows  # noqa: E402

CONFIG  = "signoff/laksense.toml"
BENCH   = "channel"
ROW     = "supply_current"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]

FIGURE_LINE = re.compile(r"^(?P<name>idd_ua|idd_logic_ua|function_ok)\s*=\s*(?P<value>\S*)\s*$")
NO_VALUE_LINE = re.compile(r"^row \S+, not measured: \d+ of \d+ runs gave no value: at [^,]+, "
                           r"(?P<reason>.*?)(?:; see \S+)?$", re.MULTILINE)
STOP_LINE   = re.compile(r"(Timestep too small[^\n]*|[Ss]ingular matrix[^\n]*|"
                         r"[Ss]imulation interrupted[^\n]*|[Ff]atal[^\n]*)")


class RecordError(Exception):
    pass


# ==============================================================================
# Specification row
# ==============================================================================

def row_limit(config, row):
    """Return (max, unit, corners) of a row in the configuration or its includes."""
    for spec in config_rows.read_specs(config):
        if spec.get("name") == row:
            if "max" not in spec:
                raise RecordError(f"row {row} has no max")
            return float(spec["max"]), spec.get("unit", ""), spec.get("corners", [])
    raise RecordError(f"row {row} not found in {config}")


# ==============================================================================
# Run log
# ==============================================================================

def read_figures(text):
    """Return {idd_ua, idd_logic_ua, function_ok} from an ngspice run log.

    A run that stopped, or a figure that is missing, repeated or no number,
    raises RecordError with the reason.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match["name"], match["value"]
        if name in figures:
            raise RecordError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"{name} is no number: {value!r}") from None
    stop = STOP_LINE.search(text)
    if stop:
        raise RecordError(f"ngspice: {stop.group(1).strip()}")
    for name in ("idd_ua", "idd_logic_ua", "function_ok"):
        if name not in figures:
            raise RecordError(f"no {name} line in the run log")
    if figures["idd_logic_ua"] <= 0 or figures["idd_logic_ua"] >= figures["idd_ua"]:
        raise RecordError(f"logic current {figures['idd_logic_ua']} uA is outside 0 to idd "
                          f"{figures['idd_ua']} uA")
    return figures


def signoff_reason(text):
    """Return signoff's reason for a run that gave no value, or ''."""
    match = NO_VALUE_LINE.search(text)
    return f" (signoff: {match['reason']})" if match else ""


def run_log(out):
    logs = sorted((pathlib.Path(out) / "spec" / BENCH).glob("*/run.log"))
    if len(logs) != 1:
        raise RecordError(f"{len(logs)} run logs below {out}/spec/{BENCH}, expected one")
    return logs[0]


# ==============================================================================
# Runs
# ==============================================================================

def run_corner(corner, out_root):
    """Run one corner and return its record, a failed run included."""
    out = out_root / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
               "--at", "logic_cells=1", "--out", str(out)]
    log = out_root / f"{corner}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    # wait4 has reaped the process, so Popen must not wait for it again
    process.returncode = os.waitstatus_to_exitcode(status)
    record = {"corner": corner, "cpu_s": usage.ru_utime + usage.ru_stime, "log": str(log)}
    try:
        figures = read_figures(run_log(out).read_text(errors="replace"))
    except (OSError, RecordError) as error:
        return {**record, "reason": f"{error}{signoff_reason(log.read_text(errors='replace'))}"}
    return {**record, **figures, "reason": ""}


def worst(records):
    """Return the passed record with the highest idd, or None."""
    passed = [record for record in records if not record["reason"]]
    return max(passed, key=lambda record: record["idd_ua"]) if passed else None


# ==============================================================================
# Record
# ==============================================================================

def markdown(records, limit, stamp, command):
    maximum, unit, bound = limit
    lines = [
        "<!-- Generated by tools/supply_record.py (make supply); do not edit. -->",
        "",
        "# laksense supply current with the logic as kit cells",
        "",
        "## 1 Runs",
        "",
        "The channel testbench runs the SAR logic as its synthesised netlist of kit cells "
        "(typical cell library) at transistor level, on the channel's own supply, in place of "
        "the logic in Icarus, which draws no current. A 0 V source in the logic's ground return "
        "measures the logic's own current over the same window as idd, two clock periods of "
        "reads on channel 0, over which its average equals that of the logic's supply pin. "
        f"The figures below come from `{command}` on {stamp}, one run at each corner.",
        "",
        "## 2 Supply current",
        "",
        f"The specification's limit is {maximum:g} {unit} at {', '.join(bound) or 'every corner'}. "
        "Each corner's supply current is listed in the following table, with the part drawn by "
        "the logic and the CPU time of its run.",
        "",
        "| Corner | idd with logic (uA) | Logic (uA) | Logic share (%) | Without logic (uA) "
        "| Margin (uA) | Function | CPU (s) | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        cpu = f"{record['cpu_s']:.0f}"
        if record["reason"]:
            lines.append(f"| {record['corner']} | - | - | - | - | - | - | {cpu} | failed: {record['reason']} |")
            continue
        idd, logic = record["idd_ua"], record["idd_logic_ua"]
        margin = f"{maximum - idd:.2f}" if not bound or record["corner"] in bound else "-"
        status = "met" if idd <= maximum else "missed"
        if bound and record["corner"] not in bound:
            status = "informative"
        function = "ok" if record["function_ok"] == 1 else "failed"
        lines.append(f"| {record['corner']} | {idd:.2f} | {logic:.3f} | {100 * logic / idd:.2f} "
                     f"| {idd - logic:.2f} | {margin} | {function} | {cpu} | {status} |")
    lines += ["", "## 3 Summary", ""]
    failed = [record for record in records if record["reason"]]
    top = worst(records)
    if top:
        lines.append(f"The highest supply current with the logic is {top['idd_ua']:.2f} uA, "
                     f"at {top['corner']}.")
    if failed:
        lines.append("The runs that gave no figure are listed below, with the reason.")
        lines.append("")
        lines += [f"- {record['corner']}: {record['reason']} (log {record['log']})" for record in failed]
    else:
        lines.append("Every run gave its figures.")
    return "\n".join(lines) + "\n"


def stamp_now():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise RecordError("git gives no commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    changes = " with uncommitted changes" if dirty else ""
    return f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, commit {commit}{changes}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/supply", help="run folder")
    parser.add_argument("--doc", default="doc/supply.md", help="record to write")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, comma-separated")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="runs at once, one for each corner at most")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners or not 1 <= args.jobs <= len(CORNERS):
        print("supply_record: give at least one corner and no more jobs than corners", file=sys.stderr)
        return 2
    out_root = pathlib.Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    try:
        limit = row_limit(CONFIG, ROW)
        stamp = stamp_now()
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            records = list(pool.map(lambda corner: run_corner(corner, out_root), corners))
    except (OSError, RecordError) as error:
        print(f"supply_record: {error}", file=sys.stderr)
        return 2

    command = "make supply" if corners == CORNERS else f"python3 tools/supply_record.py --corners {args.corners}"
    pathlib.Path(args.doc).write_text(markdown(records, limit, stamp, command))
    for record in records:
        if record["reason"]:
            print(f"supply_record: {record['corner']} failed: {record['reason']}", file=sys.stderr)
        else:
            print(f"{record['corner']}: idd {record['idd_ua']:.2f} uA, logic {record['idd_logic_ua']:.3f} uA, "
                  f"{record['cpu_s']:.0f} s of CPU")
    print(f"supply_record: record in {args.doc}")
    return 1 if any(record["reason"] for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())
