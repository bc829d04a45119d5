# ------------------------------------------------------------------------------
# test_config_rows.py : rows of a configuration and its includes
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import config_rows  # noqa: E402


def test_included_rows_come_first_with_their_file(tmp_path):
    limits = tmp_path / "chip.limits.toml"
    limits.write_text('[[spec]]\nname = "locked"\nfigure = "a.b"\nmax = 1\n')
    config = tmp_path / "chip.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "own"\nfigure = "c.d"\nmin = 2\n')
    rows = config_rows.read_specs(config)
    assert [row["name"] for row in rows] == ["locked", "own"]
    assert rows[0]["source"] == limits
    assert rows[1]["min"] == 2


def test_missing_include_fails(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    with pytest.raises(FileNotFoundError):
        config_rows.read_specs(config)


def test_garbled_file_fails(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text("[[spec]\nname = \n")
    with pytest.raises(Exception):
        config_rows.read_specs(config)
