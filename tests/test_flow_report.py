# ------------------------------------------------------------------------------
# test_flow_report.py : slack and violation figures of the flow
# ------------------------------------------------------------------------------

import os
import shutil
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402


# ==============================================================================
# One corner
# ==============================================================================

def test_corner_gives_setup_then_hold():
    assert flow_report.corner_slacks(CASES / "timing_slow.rpt") == (7.4657, 0.2917)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_report.corner_slacks(CASES / "timing_violated.rpt")
    assert setup == 12.5
    assert hold == -0.32


@pytest.mark.parametrize("name", ["timing_garbled.rpt", "timing_unconstrained.rpt",
                                  "timing_no_hold.rpt", "timing_missing.rpt"])
def test_unreadable_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(CASES / name)


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "timing_slow.rpt"
    empty.write_text("\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(empty)


def test_slack_given_twice_fails(tmp_path):
    twice = tmp_path / "timing_slow.rpt"
    twice.write_text((CASES / "timing_slow.rpt").read_text() + "worst slack min 5.0\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(twice)


# ==============================================================================
# Worst of the corners
# ==============================================================================

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_in_either_order(order):
    paths = [CASES / f"timing_{corner}.rpt" for corner in order]
    # setup binds at slow and hold at fast
    assert flow_report.worst_slacks(paths) == (7.4657, 0.1234)


@pytest.mark.parametrize("order", [("slow", "violated"), ("violated", "slow")])
def test_worst_of_corners_keeps_a_miss(order):
    paths = [CASES / f"timing_{corner}.rpt" for corner in order]
    assert flow_report.worst_slacks(paths) == (7.4657, -0.32)


def test_one_missing_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks([CASES / "timing_slow.rpt", CASES / "timing_missing.rpt"])


def test_no_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks([])


# ==============================================================================
# Router
# ==============================================================================

def test_route_takes_last_iteration():
    assert flow_report.route_violations(CASES / "route.log") == 0
    assert flow_report.route_violations(CASES / "route_open.log") == 3


@pytest.mark.parametrize("name", ["route_cut.log", "route_missing.log"])
def test_route_without_count_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(CASES / name)


# ==============================================================================
# Script
# ==============================================================================

def test_script_fails_without_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "none"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "slack" not in result.stdout


# ==============================================================================
# Request gate checks of the SDC
# ==============================================================================

PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"

TIMING = """\
read_lef {platform}/lef/sg13g2_tech.lef
read_lef {platform}/lef/sg13g2_stdcell.lef
read_liberty {platform}/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_verilog {netlist}
link_design laksense_sar
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_checks -path_delay max
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def time_requests(tmp_path, patch=None):
    netlist = tmp_path / "requests.v"
    shutil.copy(CASES / "requests.v", netlist)
    if patch:
        subprocess.run(["patch", "--quiet", str(netlist), str(CASES / patch)], check=True)
    script = tmp_path / "timing.tcl"
    script.write_text(TIMING.format(platform=PLATFORM, netlist=netlist,
                                    sdc=ROOT / "flow" / "constraint.sdc"))
    report = tmp_path / "timing.rpt"
    with open(report, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                                stdout=stream, stderr=subprocess.STDOUT)
    assert result.returncode == 0, report.read_text()
    return flow_report.corner_slacks(report) + (report.read_text(),)


def test_requests_from_the_right_edges_meet(tmp_path):
    setup, hold, _ = time_requests(tmp_path)
    assert setup > 0
    assert hold > 0


@pytest.mark.parametrize("patch", ["strobe_rising.patch", "plate_falling.patch",
                                   "hold_falling.patch"])
def test_request_input_from_the_wrong_edge_fails(tmp_path, patch):
    setup, _, report = time_requests(tmp_path, patch)
    assert setup < 0
    assert "data to data check" in report
