# ------------------------------------------------------------------------------
# test_model_records.py : model records from printed testbench figures
# ------------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402


def run_folder(root, name="tt", text=None):
    folder = root / name / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    log = folder / "command.log"
    if text is None:
        shutil.copy(CASES / "model_command_tt.log", log)
    else:
        log.write_text(text)
    return root / name


def test_figures_of_a_whole_run(tmp_path):
    figures = records.read_figures(run_folder(tmp_path))
    assert figures["cf_pf"] == pytest.approx(8.0686)
    assert figures["agreement_pct"] == pytest.approx(0.067455)


def test_missing_figure_fails(tmp_path):
    text = "".join(line for line in (CASES / "model_command_tt.log").read_text().splitlines(True)
                   if not line.startswith("itail_ua"))
    with pytest.raises(records.RecordError, match="itail_ua"):
        records.read_figures(run_folder(tmp_path, text=text))


def test_garbled_figure_fails(tmp_path):
    text = (CASES / "model_command_tt.log").read_text().replace("cf_pf                  = 8.0686",
                                                               "cf_pf                  = 8.06.86")
    with pytest.raises(records.RecordError, match="cf_pf"):
        records.read_figures(run_folder(tmp_path, text=text))


def test_missing_run_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "none")


def test_model_from_figures_keeps_units(tmp_path):
    figures = records.read_figures(run_folder(tmp_path))
    amplifier = records.amplifier_from(figures)
    assert amplifier.cf == pytest.approx(8.0686e-12)
    assert amplifier.itail == pytest.approx(figures["itail_ua"] * 1e-6)
    assert 20 * records.math.log10(amplifier.a0) == pytest.approx(figures["a0_end_db"])
    calibration = records.calibration_from(figures)
    assert calibration.step == pytest.approx(4.999e-3)
    assert calibration.tap - 0.75 == pytest.approx(figures["tap_offset_mv"] * 1e-3)


def test_noise_record_integral_matches_the_testbench(tmp_path):
    folder = run_folder(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    assert records.noise(folder, doc, "test", "today") == 0
    text = (doc / "noise.md").read_text()
    figures = records.read_figures(folder)
    assert f"| Band total | {figures['noise_uv']:.1f} |" in text
    assert (doc / "noise.png").stat().st_size > 0


def test_linearity_record_is_written(tmp_path):
    folder = run_folder(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    assert records.linearity(folder, doc, "test", "today") == 0
    text = (doc / "linearity.md").read_text()
    assert "| 1.5 |" in text and "| 3.0 |" in text
    assert (doc / "linearity.png").stat().st_size > 0


def test_unknown_setting_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.run_all(["vdd_9"], tmp_path, 1)
