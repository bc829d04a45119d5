# ------------------------------------------------------------------------------
# test_supply_record.py : supply current record from channel run logs
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import supply_record  # noqa: E402

CASES = ROOT / "tests" / "cases" / "supply"
LIMIT = (70.0, "uA", ["tt"])


def record(corner, idd, logic, cpu=600.0):
    return {"corner": corner, "idd_ua": idd, "idd_logic_ua": logic, "function_ok": 1.0,
            "cpu_s": cpu, "log": f"build/supply/{corner}.log", "reason": ""}


# ==============================================================================
# Run logs
# ==============================================================================

def test_known_log():
    figures = supply_record.read_figures((CASES / "run_tt.log").read_text())
    assert figures["idd_ua"] == pytest.approx(69.8575)
    assert figures["idd_logic_ua"] == pytest.approx(0.5815)
    assert figures["function_ok"] == 1


def test_stopped_run_fails_with_its_reason():
    with pytest.raises(supply_record.RecordError, match="Timestep too small"):
        supply_record.read_figures((CASES / "run_stopped.log").read_text())


def test_missing_logic_figure_fails():
    text = (CASES / "run_tt.log").read_text().replace("idd_logic_ua = 0.5815\n", "")
    with pytest.raises(supply_record.RecordError, match="idd_logic_ua"):
        supply_record.read_figures(text)


def test_garbled_figure_fails():
    text = (CASES / "run_tt.log").read_text().replace("idd_ua = 69.8575", "idd_ua = 69.8.125")
    with pytest.raises(supply_record.RecordError, match="no number"):
        supply_record.read_figures(text)


def test_reversed_ammeter_fails():
    text = (CASES / "run_tt.log").read_text().replace("idd_logic_ua = 0.5815", "idd_logic_ua = -0.5815")
    with pytest.raises(supply_record.RecordError, match="outside"):
        supply_record.read_figures(text)


def test_empty_log_fails():
    with pytest.raises(supply_record.RecordError):
        supply_record.read_figures("")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(supply_record.RecordError):
        supply_record.run_log(tmp_path / "tt")


# ==============================================================================
# Record
# ==============================================================================

@pytest.mark.parametrize("order", [(69.81, 71.20), (71.20, 69.81)])
def test_highest_current_in_either_order(order):
    records = [record("tt", order[0], 0.62), record("fast_hot", order[1], 0.95)]
    top = supply_record.worst(records)
    assert top["idd_ua"] == pytest.approx(71.20)


def test_margin_share_and_failure_in_table():
    failed = {"corner": "slow_cold", "cpu_s": 12.0, "log": "build/supply/slow_cold.log",
              "reason": "ngspice: Timestep too small"}
    text = supply_record.markdown([record("tt", 69.81, 0.62), failed], LIMIT, "a stamp", "make supply")
    row = next(line for line in text.splitlines() if line.startswith("| tt |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1] == "69.81"
    assert cells[3] == "0.89"
    assert cells[4] == "69.19"
    assert cells[5] == "0.19"
    assert cells[-1] == "met"
    assert "| slow_cold | - |" in text
    assert "failed: ngspice: Timestep too small" in text


def test_corner_over_the_limit_is_missed():
    text = supply_record.markdown([record("tt", 70.40, 0.62)], LIMIT, "a stamp", "make supply")
    row = next(line for line in text.splitlines() if line.startswith("| tt |"))
    assert row.rstrip().endswith("| missed |")
    assert "| -0.40 |" in row
