# ------------------------------------------------------------------------------
# flow_report.py : slack and violation figures of the routed SAR
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"empty report: {path}")
    return text


def corner_slacks(path):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    found = {}
    for kind, value in SLACK.findall(read(path)):
        if kind in found:
            raise ReportError(f"{path}: worst slack {kind} given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{path}: worst slack {kind} is '{value}'") from None
        if not math.isfinite(number):
            raise ReportError(f"{path}: worst slack {kind} is '{value}', no path was timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{path}: no worst slack {kind}")
    return found["max"], found["min"]


def worst_slacks(paths):
    """Worst setup and hold slack over every corner's report."""
    if not paths:
        raise ReportError("no timing report")
    pairs = [corner_slacks(path) for path in paths]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def route_violations(path):
    """Violations left after the detailed router's last iteration."""
    counts = VIOLATIONS.findall(read(path))
    if not counts:
        raise ReportError(f"{path}: no violation count")
    return int(counts[-1])
