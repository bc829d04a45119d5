# ------------------------------------------------------------------------------
# test_plot_datasheet.py : calibration, read and hold measures
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import plot_datasheet  # noqa: E402


def pulses(time, starts, width, high=1.2, edge=2e-9):
    signal = np.zeros_like(time)
    for start in starts:
        signal = np.maximum(signal, high * np.clip((time - start) / edge, 0, 1)
                            * np.clip((start + width + edge - time) / edge, 0, 1))
    return signal


def test_residue_is_taken_at_the_strobe_rise():
    time = np.linspace(0, 4e-6, 40001)
    tap = np.full_like(time, 0.75)
    # OUT steps by -10 mV at each microsecond, half way through each strobe
    out = 0.75 + 0.030 - 0.010 * np.floor(time / 1e-6 + 0.5)
    strobe = pulses(time, [0.2e-6, 1.2e-6, 2.2e-6], 0.5e-6)
    times, residues = plot_datasheet.trial_residues(time, out, tap, strobe)
    assert times == pytest.approx([0.201, 1.201, 2.201], abs=1e-3)
    assert residues == pytest.approx([30.0, 20.0, 10.0], abs=0.01)


def test_residue_sign_follows_out_against_tap():
    time = np.linspace(0, 1e-6, 1001)
    strobe = pulses(time, [0.3e-6], 0.2e-6)
    _, above = plot_datasheet.trial_residues(time, np.full_like(time, 0.7525), np.full_like(time, 0.75), strobe)
    _, below = plot_datasheet.trial_residues(time, np.full_like(time, 0.7475), np.full_like(time, 0.75), strobe)
    assert above[0] == pytest.approx(2.5)
    assert below[0] == pytest.approx(-2.5)


def test_plate_rise_ignores_the_ring_below_vss():
    time = np.linspace(0, 3e-6, 30001)
    plate = pulses(time, [1.0e-6], 0.5e-6)
    # ring below VSS after the fall, then back to 0 V
    ring = (time > 1.5e-6) & (time < 1.6e-6)
    plate[ring] = -0.15
    rises = plot_datasheet.plate_rises(time, plate)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(1.0e-6 + 0.2e-9, abs=0.05e-9)


def test_read_point_is_400_ns_after_the_edge():
    time = np.linspace(0, 2e-6, 20001)
    plate = pulses(time, [0.5e-6], 1.2e-6)
    out = np.where(time < 0.5e-6, 0.75, 0.75 - 0.3 * (1 - np.exp(-(time - 0.5e-6) / 50e-9)))
    _, _, _, settled = plot_datasheet.read_window(time, out, plate, 0)
    assert settled == pytest.approx(0.75 - 0.3 * (1 - np.exp(-400.0 / 50.0)), abs=2e-4)


def test_held_read_is_measured_from_400_ns():
    time = np.linspace(0, 12e-6, 120001)
    plate = pulses(time, [1.0e-6], 20e-6)
    out = 0.45 + 1e-4 * np.maximum(time - 1.0e-6, 0) / 1e-6
    hold_us, change_mv = plot_datasheet.held_read(time, out, plate)
    assert hold_us[0] == pytest.approx(0.4, abs=1e-3)
    assert change_mv[-1] == pytest.approx(1.0, abs=0.01)


def test_hold_shorter_than_10_us_fails():
    time = np.linspace(0, 5e-6, 5001)
    plate = pulses(time, [1.0e-6], 20e-6)
    with pytest.raises(ValueError):
        plot_datasheet.held_read(time, np.zeros_like(time), plate)


def test_garbled_or_short_table_fails(tmp_path):
    path = tmp_path / "channel_trials.txt"
    path.write_text("0 0.7 0 0.75 0\nnot numbers at all\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_table(path, ["out", "tap", "strobe"])
    path.write_text("0 0.7 0 0.75\n1e-9 0.7 1e-9 0.75\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_table(path, ["out", "tap", "strobe"])
    with pytest.raises(ValueError):
        plot_datasheet.read_table(tmp_path / "missing.txt", ["out"])


def test_flat_strobe_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        plot_datasheet.trial_residues(time, time, time, np.zeros_like(time))
