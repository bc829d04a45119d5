# ------------------------------------------------------------------------------
# test_crossed.py : crossed-corner table from signoff sim's row lines
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import crossed  # noqa: E402

OUTPUT = """\
stability ss_hv_cold: c0=0.82579, overshoot_pct=0.001
row stability, met on the schematic: 0.001 % (at most 5) at ss_hv_cold
row function, met on the schematic: 1 (at least 1) at ss_hv_cold
row transfer, missed on the schematic: -5.7 % (from -5 to 5) at ss_hv_cold
row absent, not measured: 1 of 1 runs gave no value: at ss_hv_cold, no line was printed
Not a sign-off. Schematic of bias, chargeamp; runs in build/crossed/spec
"""


def test_rows_parsed_with_and_without_unit():
    rows = {entry["row"]: entry for entry in crossed.parse_rows(OUTPUT)}
    assert rows["stability"]["status"] == "met"
    assert rows["stability"]["unit"] == "%"
    assert float(rows["stability"]["value"]) == pytest.approx(0.001)
    assert rows["function"]["unit"] == ""
    assert rows["function"]["limit"] == "at least 1"
    assert rows["transfer"]["status"] == "missed"
    assert float(rows["transfer"]["value"]) == pytest.approx(-5.7)
    assert rows["absent"]["status"] == "not measured"


def test_garbled_row_line_fails():
    with pytest.raises(ValueError):
        crossed.parse_rows("row stability, met on the schematic: 0.001 % at most 5\n")


def test_value_that_is_no_number_fails():
    with pytest.raises(ValueError):
        crossed.parse_rows("row stability, met on the schematic: abc % (at most 5) at tt\n")


def test_output_without_rows_fails():
    with pytest.raises(ValueError):
        crossed.parse_rows("stability tt: overshoot_pct=0.001\n")


def test_row_judged_at_another_corner_fails():
    rows = crossed.parse_rows(OUTPUT)
    with pytest.raises(ValueError):
        crossed.judge(rows, {}, "ff_lv_hot")


def test_rows_bound_elsewhere_are_informative_and_left_out_of_the_summary():
    rows = crossed.judge(crossed.parse_rows(OUTPUT), {"transfer": ["tt"]}, "ss_hv_cold")
    status = {entry["row"]: entry["status"] for entry in rows}
    assert status["transfer"].startswith("missed, informative")
    assert status["stability"] == "met"
    text = crossed.markdown([("ss_hv_cold", rows)], "python3 tools/crossed.py stability", "today")
    summary = text.split("## 3 Summary")[1]
    assert "transfer at ss_hv_cold" not in summary
    assert "absent at ss_hv_cold" in summary


def test_missed_binding_row_is_in_the_summary():
    rows = crossed.judge(crossed.parse_rows(OUTPUT), {}, "ss_hv_cold")
    summary = crossed.markdown([("ss_hv_cold", rows)], "cmd", "today").split("## 3 Summary")[1]
    assert "transfer at ss_hv_cold" in summary
    assert "stability at ss_hv_cold" not in summary


def test_every_crossing_in_the_generated_configuration(tmp_path):
    text = crossed.write_config(tmp_path).read_text()
    assert text.count("[[corner]]") == len(crossed.CROSSINGS) == 10
    assert 'include = "signoff/laksense.toml"' in text


def test_table_from_earlier_logs(tmp_path, monkeypatch):
    (tmp_path / "ss_hv_cold.log").write_text(OUTPUT)
    doc = tmp_path / "crossed.md"
    code = crossed.main(["stability", "--out", str(tmp_path), "--doc", str(doc),
                         "--crossings", "ss_hv_cold", "--from-logs", "--run-of", "2026-12-20, commit abc1234"])
    assert code == 0
    assert "| ss_hv_cold | transfer | -5.7 | % |" in doc.read_text()
    assert "2026-12-20, commit abc1234" in doc.read_text()
    assert crossed.main(["stability", "--out", str(tmp_path), "--doc", str(doc),
                         "--crossings", "ss_hv_cold", "--from-logs"]) == 2


def test_missing_log_fails(tmp_path):
    code = crossed.main(["stability", "--out", str(tmp_path), "--doc", str(tmp_path / "crossed.md"),
                         "--crossings", "ff_lv_hot", "--from-logs", "--run-of", "today"])
    assert code == 2


def test_rows_with_deck_settings_keep_them():
    text = ("row headroom_margin_low_supply, met on the schematic: 58.7 mV (at least 50) "
            "at ff_lv_hot vdd=1.08\n"
            "row range_end_transfer, missed on the schematic: -5.5 % (at least -5, at most 5) "
            "at ss_hv_cold range_end=1; 2 values from -5.5 to -0.8, 1 outside\n")
    rows = {entry["row"]: entry for entry in crossed.parse_rows(text)}
    low = rows["headroom_margin_low_supply (vdd=1.08)"]
    assert low["where"] == "ff_lv_hot" and float(low["value"]) == pytest.approx(58.7)
    end = rows["range_end_transfer (range_end=1)"]
    assert end["status"] == "missed" and float(end["value"]) == pytest.approx(-5.5)
    first = crossed.parse_rows(text.splitlines()[0])
    table = crossed.judge(first, {"headroom_margin_low_supply": ["fast_hot"]}, "ff_lv_hot")
    assert table[0]["status"].startswith("met, informative")


def test_garbled_setting_fails():
    with pytest.raises(ValueError):
        crossed.parse_rows("row range_ends, met on the schematic: 1 (at least 1) at slow_cold range_end\n")
