# ------------------------------------------------------------------------------
# test_run_times.py : run times read from sign-off run folders
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def make_run(root, bench, corner, seconds, start=1_000_000.0, command=False):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    deck = folder / ("command.log.cmd" if command else "run.sp")
    log = folder / ("command.log" if command else "run.log")
    deck.write_text("* deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (start + seconds, start + seconds))
    return folder


def test_known_durations(tmp_path):
    make_run(tmp_path, "channel", "tt", 240.0)
    make_run(tmp_path, "noise", "tt", 6.0)
    times = dict(run_times.run_times(tmp_path))
    assert times["channel/tt"] == pytest.approx(240.0)
    assert times["noise/tt"] == pytest.approx(6.0)


@pytest.mark.parametrize("order", [(30.0, 200.0), (200.0, 30.0)])
def test_longest_first_in_either_order(tmp_path, order):
    make_run(tmp_path, "calibration", "tt", order[0])
    make_run(tmp_path, "calibration", "slow_cold", order[1])
    name, seconds = run_times.run_times(tmp_path)[0]
    assert seconds == pytest.approx(200.0)
    assert name == ("calibration/slow_cold" if order[1] > order[0] else "calibration/tt")


def test_command_runs_are_timed(tmp_path):
    make_run(tmp_path, "flow", "tt", 110.0, command=True)
    make_run(tmp_path, "noise", "tt", 6.0)
    assert run_times.run_times(tmp_path)[0] == ("flow/tt", pytest.approx(110.0))


def test_command_without_log_fails(tmp_path):
    folder = make_run(tmp_path, "model", "tt", 50.0, command=True)
    (folder / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_times.run_times(tmp_path)


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path, "channel", "tt", 10.0)
    (folder / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_times.run_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "channel", "tt", -5.0)
    with pytest.raises(ValueError):
        run_times.run_times(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.run_times(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError):
        run_times.run_times(tmp_path)


def test_main_exit_codes(tmp_path, capsys):
    assert run_times.main([str(tmp_path)]) == 2
    make_run(tmp_path, "channel", "tt", 400.0)
    assert run_times.main([str(tmp_path)]) == 0
    assert "over the planned 300 s" in capsys.readouterr().out
