# ------------------------------------------------------------------------------
# test_datasheet.py : generated datasheet and README tables
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

LIMITS = """
[[spec]]
name   = "dc_level"
figure = "calibration.dc_error_mv"
min    = -20
max    = 20
unit   = "mV"
about  = "Output DC level"

[[spec]]
name      = "dc_level_mismatch"
figure    = "calibration.in_window"
samples   = 3
statistic = "mean"
min       = 0.95
corners   = ["slow_cold"]
reason    = "mismatch"
about     = "Share within the window"

[[spec]]
name    = "supply_current"
figure  = "channel.idd_ua"
max     = 70
unit    = "uA"
corners = ["tt"]
reason  = "typical"
about   = "Supply current"

[[spec]]
name   = "model_agreement"
figure = "model.agreement_pct"
min    = -3
max    = 3
unit   = "%"
about  = "Model against transistors"

[[spec]]
name    = "resolution"
figure  = "model.resolution_ff"
max     = 1
unit    = "fF"
stretch = true
about   = "Resolution"
"""

CONFIG = """
include = "{limits}"
name    = "laksense"

[[spec]]
name    = "spread"
figure  = "calibration.dc_error_mv"
samples = 3
min     = -12
max     = 12
unit    = "mV"
corners = ["slow_cold"]
reason  = "mismatch"
about   = "DC level of every sample"
"""

VALUES = """row,where,value,unit,netlist
dc_level,tt,2.9,mV,schematic
dc_level,slow_cold,-7.5,mV,schematic
dc_level,slow_hot,3.3,mV,schematic
dc_level,fast_hot,2.6,mV,schematic
dc_level_mismatch,"slow_cold, mean of 3 samples",1.0,,schematic
spread,slow_cold sample 1,-4.0,mV,schematic
spread,slow_cold sample 2,9.1,mV,schematic
spread,slow_cold sample 3,-10.5,mV,schematic
supply_current,tt,69.2,uA,schematic
model_agreement,tt,-1.2,%,configured
model_agreement,slow_cold,2.1,%,configured
model_agreement,slow_hot,0.4,%,configured
model_agreement,fast_hot,-0.3,%,configured
resolution,tt,1.4,fF,schematic
resolution,slow_cold,0.8,fF,schematic
resolution,slow_hot,1.1,fF,schematic
resolution,fast_hot,0.9,fF,schematic
"""

EXTRACTED = "* chargeamp, extracted by signoff extract\n"
SHEET = "# Sheet\n\n<!-- rows begin -->\nstale line\n<!-- rows end -->\n\n<!-- open begin -->\n<!-- open end -->\n"
README = "# Readme\n\n<!-- results begin -->\n<!-- results end -->\n"


def make_run(tmp_path, statuses=None):
    limits = tmp_path / "laksense.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "laksense.toml"
    config.write_text(CONFIG.format(limits=limits))
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    for corner in ("tt", "slow_cold", "slow_hot", "fast_hot", "slow_cold_sample_1"):
        for bench, text in (("calibration", EXTRACTED), ("channel", "* dac\n")):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(text)
    statuses = statuses or {"dc_level": "pass", "dc_level_mismatch": "pass", "supply_current": "pass",
                            "model_agreement": "pass", "spread": "pass"}
    items = [{"name": name, "status": status, "text": ""} for name, status in statuses.items()]
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass", "items": items}}}))
    pending = tmp_path / "pending"
    pending.write_text("# open items\nheadroom   out of reach, best -26.8 mV\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    readme = tmp_path / "README.md"
    readme.write_text(README)
    arguments = [str(run), "--config", str(config), "--pending", str(pending),
                 "--datasheet", str(sheet), "--readme", str(readme)]
    return arguments, sheet, readme


def test_rows_land_in_their_corners(tmp_path):
    arguments, sheet, _ = make_run(tmp_path)
    assert datasheet.main(arguments) == 0
    text = sheet.read_text()
    assert "stale line" not in text
    assert ("| dc_level | Output DC level | every corner | ±20 mV | 2.9 | -7.5 | 3.3 | 2.6 | mV "
            "| chargeamp extracted | met |") in text
    assert "| supply_current | Supply current | tt | at most 70 uA | 69.2 | - | - | - | uA | schematic | met |" in text
    assert "| model_agreement | Model against transistors | every corner | ±3 % | -1.2 | 2.1 | 0.4 | -0.3 | % | model | met |" in text
    assert "| headroom | out of reach, best -26.8 mV |" in text


def test_locked_rows_come_first(tmp_path):
    arguments, sheet, _ = make_run(tmp_path)
    datasheet.main(arguments)
    text = sheet.read_text()
    assert text.index("| dc_level |") < text.index("| spread |")


def test_stretch_row_is_judged_on_its_values(tmp_path):
    arguments, sheet, _ = make_run(tmp_path)
    datasheet.main(arguments)
    assert "| 1.4 | 0.8 | 1.1 | 0.9 | fF | model | missed (stretch) |" in sheet.read_text()


def test_worst_is_nearest_its_limit_in_either_order():
    spec = {"min": -12, "max": 12}
    assert datasheet.distance(spec, -10.5) > datasheet.distance(spec, 9.1)
    assert max([9.1, -10.5], key=lambda value: datasheet.distance(spec, value)) == -10.5
    assert max([-10.5, 9.1], key=lambda value: datasheet.distance(spec, value)) == -10.5
    assert datasheet.distance({"max": 70}, 69.2) == pytest.approx(-0.8)
    assert datasheet.distance({"min": 50}, -26.8) == pytest.approx(76.8)


def test_readme_takes_the_worst_corner_and_sample(tmp_path):
    arguments, _, readme = make_run(tmp_path)
    datasheet.main(arguments)
    text = readme.read_text()
    assert "| Output DC level | ±20 mV | -7.5 mV | slow_cold | chargeamp extracted | met |" in text
    assert "DC level of every sample" not in text
    assert "| Model against transistors | ±3 % | 2.1 % | slow_cold | model | met |" in text


def test_samples_show_their_range(tmp_path):
    arguments, sheet, _ = make_run(tmp_path)
    datasheet.main(arguments)
    assert "| - | -10.5 to 9.1 | - | - | mV | chargeamp extracted | met |" in sheet.read_text()


def test_limits_read_as_written():
    assert datasheet.limit_text({"name": "a", "min": -5, "max": 5, "unit": "%"}) == "±5 %"
    assert datasheet.limit_text({"name": "a", "min": 16, "max": 24, "unit": "uA"}) == "16 to 24 uA"
    assert datasheet.limit_text({"name": "a", "min": 64}) == "at least 64"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit_text({"name": "a"})


def test_missed_row_is_printed_as_missed(tmp_path):
    arguments, sheet, _ = make_run(tmp_path, {"dc_level": "fail", "dc_level_mismatch": "pass",
                                              "supply_current": "pass", "model_agreement": "pass",
                                              "spread": "pass"})
    datasheet.main(arguments)
    assert "| mV | chargeamp extracted | missed |" in sheet.read_text()


def test_missing_marker_fails(tmp_path):
    arguments, sheet, _ = make_run(tmp_path)
    sheet.write_text("# Sheet without markers\n")
    assert datasheet.main(arguments) == 1
    assert sheet.read_text() == "# Sheet without markers\n"


def test_garbled_report_fails(tmp_path):
    arguments, _, readme = make_run(tmp_path)
    (pathlib.Path(arguments[0]) / "report.json").write_text("{not json")
    assert datasheet.main(arguments) == 1
    assert readme.read_text() == README


def test_row_missing_from_report_fails(tmp_path):
    arguments, _, _ = make_run(tmp_path, {"dc_level": "pass"})
    assert datasheet.main(arguments) == 1


def test_passed_row_without_value_fails(tmp_path):
    arguments, _, _ = make_run(tmp_path)
    values = pathlib.Path(arguments[0]) / "spec" / "values.csv"
    values.write_text("\n".join(line for line in VALUES.splitlines() if not line.startswith("supply_current")) + "\n")
    assert datasheet.main(arguments) == 1


def test_printed_figures_fill_their_table(tmp_path):
    run = tmp_path / "run"
    for corner, idd in (("tt", "69.1703"), ("fast_hot", "78.6382")):
        folder = run / "spec" / "channel" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"droop_mv = 0.33\nidd_ua = {idd}\nfunction_ok = 1\n")
    text = datasheet.figure_table(run, "channel", [("idd_ua", "Supply current", "uA")])
    assert "| Figure | tt | fast_hot | Unit |" in text
    assert "| Supply current | 69.17 | 78.64 | uA |" in text


def test_figure_missing_from_a_log_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("agreement_pct = 0.07\nresolution_ff = garbled\n")
    assert datasheet.printed_figures(tmp_path, "model", "tt") == {"agreement_pct": 0.07}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_table(tmp_path, "model", [("resolution_ff", "Resolution", "fF")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_table(tmp_path, "noise", [("vout_noise_uv", "Noise", "uV")])


def test_the_datasheet_holds_every_marker():
    sheet = (pathlib.Path(__file__).resolve().parents[1] / "doc" / "datasheet.md").read_text()
    for name in ["rows", "open", *datasheet.FIGURE_TABLES]:
        assert sheet.count(f"<!-- {name} begin -->") == 1
        assert sheet.count(f"<!-- {name} end -->") == 1


def test_pipes_in_a_cell_are_escaped():
    assert datasheet.cell("Least |VDS| over |VDSAT|") == "Least \\|VDS\\| over \\|VDSAT\\|"
