# ------------------------------------------------------------------------------
# test_logic_bench.py : summaries of the SAR testbench and reset test
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tb"))
import logic_bench  # noqa: E402

BENCH_KEYS = ("checks", "failures")
RESET_KEYS = ("samples", "unknown_outputs")

BENCH_LOG = """\
FAIL     7000.000 ns  rise 4  code changes twice in one instant
laksense_sar_tb summary: checks=22312 failures=3
tb/laksense_sar_tb.sv:483: $finish called at 1163500000 (1ps)
"""

RESET_LOG = """\
laksense_sar_reset summary: samples=13366 unknown_outputs=7
tb/laksense_sar_reset.sv:157: $finish called at 66100000 (1ps)
"""


def bench(text):
    return logic_bench.parse_summary(text, "laksense_sar_tb", BENCH_KEYS)


def reset(text):
    return logic_bench.parse_summary(text, "laksense_sar_reset", RESET_KEYS)


# ==============================================================================
# Known summaries
# ==============================================================================

def test_known_summaries():
    assert bench(BENCH_LOG) == {"checks": 22312, "failures": 3}
    assert reset(RESET_LOG) == {"samples": 13366, "unknown_outputs": 7}


def test_figures_keep_their_names():
    lines = logic_bench.figures(bench(BENCH_LOG), reset(RESET_LOG))
    assert lines == ["failures = 3", "checks = 22312", "unknown_outputs = 7"]


def test_field_order_does_not_swap_counts():
    swapped = "laksense_sar_tb summary: failures=22312 checks=3\n"
    assert bench(swapped) == {"checks": 3, "failures": 22312}
    lines = logic_bench.figures(bench(swapped), reset(RESET_LOG))
    assert lines[:2] == ["failures = 22312", "checks = 3"]


# ==============================================================================
# Missing and garbled summaries
# ==============================================================================

@pytest.mark.parametrize("text", [
    "",
    "laksense_sar_tb: sequence did not finish\n",
    "laksense_sar_reset summary: samples=10 unknown_outputs=0\n",
])
def test_missing_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        bench(text)


@pytest.mark.parametrize("line", [
    "laksense_sar_tb summary: checks=22312",
    "laksense_sar_tb summary: checks=22312 failures=",
    "laksense_sar_tb summary: checks=22312 failures=-1",
    "laksense_sar_tb summary: checks=2.5e4 failures=0",
    "laksense_sar_tb summary: checks=22312 failures=0x",
    "laksense_sar_tb summary: checks = 22312 failures = 0",
    "laksense_sar_tb summary: checks=22312 failures=0 failures=1",
    "laksense_sar_tb summary: checks=22312 failures=0 unknown_outputs=0",
    "laksense_sar_tb summary: checks=22312 failures=0\nlaksense_sar_tb summary: checks=1 failures=0",
])
def test_garbled_summary_fails(line):
    with pytest.raises(logic_bench.BenchError):
        bench(line + "\n")


def test_reset_test_without_samples_fails():
    empty = reset("laksense_sar_reset summary: samples=0 unknown_outputs=0\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(bench(BENCH_LOG), empty)


# ==============================================================================
# Runs that end badly
# ==============================================================================

def fake_tools(folder, iverilog_status, vvp_output):
    """An iverilog that exits with the given status and a vvp that prints vvp_output."""
    folder.mkdir()
    (folder / "iverilog").write_text(f"#!/bin/sh\nexit {iverilog_status}\n")
    (folder / "vvp").write_text(f"#!/bin/sh\ncat <<'END'\n{vvp_output}END\n")
    for name in ("iverilog", "vvp"):
        (folder / name).chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


@pytest.mark.parametrize("iverilog_status, vvp_output, reason", [
    (1, BENCH_LOG + RESET_LOG, "iverilog exited with 1"),
    (0, "VCD info: nothing to report\n", "no summary line"),
    (0, "laksense_sar_tb summary: checks=12 failures=zero\n" + RESET_LOG, "can not read 'failures=zero'"),
])
def test_bad_run_exits_non_zero(tmp_path, monkeypatch, capsys, iverilog_status, vvp_output, reason):
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", iverilog_status, vvp_output))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert reason in printed.err


def test_missing_tool_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "iverilog not found" in printed.err


def test_good_run_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", 0, BENCH_LOG + RESET_LOG))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() == 0
    assert capsys.readouterr().out == "failures = 3\nchecks = 22312\nunknown_outputs = 7\n"
