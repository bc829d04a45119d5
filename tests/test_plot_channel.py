# ------------------------------------------------------------------------------
# test_plot_channel.py : channel waveform reading and plotting
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import plot_channel  # noqa: E402


def write_waves(path, time, columns):
    rows = []
    for index, t in enumerate(time):
        row = []
        for column in columns:
            row += [t, column[index]]
        rows.append(row)
    np.savetxt(path, np.array(rows))


def test_columns_map_to_signals(tmp_path):
    time = np.linspace(0, 2e-6, 5)
    out, vp, plate, done = (np.full(5, value) for value in (0.75, 0.70, 1.2, 0.0))
    path = tmp_path / "waves.txt"
    write_waves(path, time, [out, vp, plate, done])
    time_us, waves = plot_channel.read_waves(path)
    assert time_us[-1] == pytest.approx(2.0)
    assert waves["OUT"][0] == pytest.approx(0.75)
    assert waves["vp"][0] == pytest.approx(0.70)
    assert waves["plate (DRV)"][0] == pytest.approx(1.2)
    assert waves["DONE"][0] == pytest.approx(0.0)


def test_plot_writes_a_png(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    path = tmp_path / "waves.txt"
    write_waves(path, time, [np.sin(time * 1e7)] * 4)
    png = tmp_path / "figure.png"
    assert plot_channel.main([str(path), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.zeros((4, 6)))
    with pytest.raises(ValueError):
        plot_channel.read_waves(path)


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.7 0 0.7\nnot numbers at all here\n")
    with pytest.raises(ValueError):
        plot_channel.read_waves(path)
    assert plot_channel.main([str(tmp_path / "absent.txt"), str(tmp_path / "x.png")]) == 2


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, np.array([2e-6, 1e-6, 0.0]), [np.zeros(3)] * 4)
    with pytest.raises(ValueError):
        plot_channel.read_waves(path)
