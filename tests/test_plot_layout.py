# ------------------------------------------------------------------------------
# test_plot_layout.py : layout figure reading and plotting
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

gdstk = pytest.importorskip("gdstk")

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import plot_layout  # noqa: E402


def write_gds(path):
    library = gdstk.Library()
    unit = gdstk.Cell("unit")
    unit.add(gdstk.rectangle((0, 0), (2, 1), layer=8, datatype=0))
    unit.add(gdstk.rectangle((0, 0), (2, 1), layer=8, datatype=2))
    top = gdstk.Cell("chargeamp")
    top.add(gdstk.Reference(unit, (0, 0)), gdstk.Reference(unit, (5, 3)))
    top.add(gdstk.rectangle((0, 0), (10, 10), layer=126, datatype=0))
    library.add(unit, top)
    library.write_gds(str(path))


def test_references_are_flattened(tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(path)
    shapes, box = plot_layout.read_cell(path, "chargeamp")
    assert len(shapes[(8, 0)]) == 2
    assert len(shapes[(126, 0)]) == 1
    assert box[1][0] == pytest.approx(10.0)


def test_plot_writes_a_small_png(tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(path)
    png = tmp_path / "figure.png"
    assert plot_layout.main([str(path), str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 200_000


def test_missing_file_or_cell_fails(tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(path)
    assert plot_layout.main([str(tmp_path / "absent.gds"), str(tmp_path / "x.png")]) == 2
    assert plot_layout.main([str(path), str(tmp_path / "x.png"), "--cell", "other"]) == 2
    assert not (tmp_path / "x.png").exists()
