# ------------------------------------------------------------------------------
# test_characteristics.py : datasheet table from sign-off row values
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import characteristics  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_corners_land_in_their_columns(tmp_path):
    path = write(tmp_path, "dc_level,slow_cold,6.9,mV,schematic\n"
                           "dc_level,tt,3.2,mV,schematic\n"
                           "droop,fast_hot,0.59,mV,schematic\n")
    table = characteristics.read_values(path)
    assert table["dc_level"]["tt"] == pytest.approx(3.2)
    assert table["dc_level"]["slow_cold"] == pytest.approx(6.9)
    assert "fast_hot" not in table["dc_level"]
    text = characteristics.markdown(table)
    assert "| dc_level | mV | 3.2 | 6.9 | - | - | schematic |" in text
    assert "| droop | mV | - | - | - | 0.59 | schematic |" in text


def test_extracted_figures_are_marked(tmp_path):
    path = write(tmp_path, "transfer,tt,0.3,%,layout\n"
                           "transfer,slow_cold,0.1,%,layout\n"
                           "tap_settling,tt,176,ns,schematic\n")
    text = characteristics.markdown(characteristics.read_values(path))
    assert "| transfer | % | 0.3 | 0.1 | - | - | extracted |" in text
    assert "| tap_settling | ns | 176 | - | - | - | schematic |" in text


def test_unknown_netlist_fails(tmp_path):
    path = write(tmp_path, "transfer,tt,0.3,%,model\n")
    with pytest.raises(ValueError):
        characteristics.read_values(path)


def test_signs_and_scale_are_kept(tmp_path):
    path = write(tmp_path, "transfer,slow_hot,-0.37959,%,schematic\n"
                           "transfer,tt,2.0e1,%,schematic\n")
    table = characteristics.read_values(path)
    assert table["transfer"]["slow_hot"] == pytest.approx(-0.37959)
    assert table["transfer"]["tt"] == pytest.approx(20.0)


def test_mismatch_samples_are_left_out(tmp_path):
    path = write(tmp_path, "dc_level_mismatch,slow_cold sample 1,1,,schematic\n"
                           "dc_level,tt,3.2,mV,schematic\n")
    assert list(characteristics.read_values(path)) == ["dc_level"]


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "dc_level,tt,three,mV,schematic\n")
    with pytest.raises(ValueError):
        characteristics.read_values(path)
    path = write(tmp_path, "dc_level,tt,nan,mV,schematic\n")
    with pytest.raises(ValueError):
        characteristics.read_values(path)


def test_missing_columns_or_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ndc_level,3.2\n")
    with pytest.raises(ValueError):
        characteristics.read_values(path)
    path = write(tmp_path, "")
    with pytest.raises(ValueError):
        characteristics.read_values(path)
    assert characteristics.main([str(tmp_path / "absent.csv")]) == 2


def test_netlist_read_from_each_run(tmp_path):
    values = write(tmp_path, "transfer,tt,0.3,%,schematic\n"
                             "reset_gap,tt,17,ns,schematic\n")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "transfer"\nfigure = "channel.transfer_error_pct"\n'
                      '[[spec]]\nname = "reset_gap"\nfigure = "phase.gap_rst_ns"\n')
    for bench, header in (("channel", "* chargeamp, extracted by the project\n"), ("phase", "")):
        folder = tmp_path / "run" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(header + ".subckt chargeamp a b\n.ends\n")
    table = characteristics.label_from_runs(characteristics.read_values(values),
                                            characteristics.row_benches(config), tmp_path / "run")
    text = characteristics.markdown(table)
    assert "| transfer | % | 0.3 | - | - | - | chargeamp extracted |" in text
    assert "| reset_gap | ns | 17 | - | - | - | schematic |" in text


def test_missing_run_folder_fails(tmp_path):
    values = write(tmp_path, "transfer,tt,0.3,%,schematic\n")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "transfer"\nfigure = "channel.transfer_error_pct"\n')
    assert characteristics.main([str(values), "--run", str(tmp_path / "absent"), "--config", str(config)]) == 2


def test_points_of_a_row_get_lines_of_their_own(tmp_path):
    path = write(tmp_path, "range_end_transfer,slow_cold range_end=0,-0.82,%,schematic\n"
                           "range_end_transfer,slow_cold range_end=1,-0.96,%,schematic\n")
    text = characteristics.markdown(characteristics.read_values(path))
    assert "| range_end_transfer (range_end=0) | % | - | -0.82 | - | - | schematic |" in text
    assert "| range_end_transfer (range_end=1) | % | - | -0.96 | - | - | schematic |" in text


def test_points_read_their_own_run_folders(tmp_path):
    values = write(tmp_path, "range_ends,slow_cold range_end=1,1,,schematic\n")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "range_ends"\nfigure = "range.end_in_window"\n')
    folder = tmp_path / "run" / "spec" / "range" / "slow_cold_range_end_1"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* chargeamp, extracted by the project\n")
    table = characteristics.label_from_runs(characteristics.read_values(values),
                                            characteristics.row_benches(config), tmp_path / "run")
    assert "| range_ends (range_end=1) |  | - | 1 | - | - | chargeamp extracted |" in characteristics.markdown(table)


def test_garbled_point_fails(tmp_path):
    path = write(tmp_path, "range_ends,slow_cold range_end,1,,schematic\n")
    with pytest.raises(ValueError):
        characteristics.read_values(path)
