#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py : SAR through ORFS, then slack and violations
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))
import flow_report  # noqa: E402

DESIGN = "laksense_sar"
PLATFORM = "ihp-sg13g2"

# Wire RC of each corner against the platform's nominal rules
CORNERS = {"slow": 1.1, "fast": 0.9}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        fail(f"{command[0]} exited {result.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the ORFS flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")

    # Fresh work folder
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = base / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Synthesis to detailed route
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    run(make + ["route"], work / "make.log")

    # Corner settings as the platform gives them
    printed = subprocess.run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-RCX_RULES"],
                             capture_output=True, text=True)
    settings = {}
    for line in printed.stdout.splitlines():
        name, _, value = line.partition(":")
        settings[name.strip()] = value.strip()
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"):
        if not settings.get(name):
            fail(f"the platform gives no {name}")

    # One corner at a time
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    timing = []
    for corner, factor in CORNERS.items():
        env = dict(os.environ,
                   REPORT_CORNER=corner,
                   REPORT_LIBS=settings[f"{corner.upper()}_LIB_FILES"],
                   REPORT_RCX=settings["RCX_RULES"],
                   REPORT_RC_FACTOR=str(factor),
                   REPORT_ODB=str(results / "5_route.odb"),
                   REPORT_SDC=str(FLOW / "constraint.sdc"),
                   REPORT_SPEF=str(results / f"5_route_{corner}.spef"))
        report = reports / f"timing_{corner}.rpt"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "report.tcl")], report, env)
        timing.append(report)

    try:
        setup, hold = flow_report.worst_slacks(timing)
        violations = flow_report.route_violations(logs / "5_2_route.log")
    except flow_report.ReportError as error:
        fail(str(error))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
