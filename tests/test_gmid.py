# ------------------------------------------------------------------------------
# test_gmid.py : gm/ID table interpolation against an EKV device
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import gmid  # noqa: E402

# EKV long-channel device, whose gm/ID has a closed form
SLOPE = 1.3
THERMAL = 0.02585
VT = 0.35
BETA = 200e-6
CGG = 2e-15
EARLY = 5.0


def ekv(vgs):
    x = (vgs - VT) / (2 * SLOPE * THERMAL)
    ids = 2 * SLOPE * BETA * THERMAL**2 * np.log1p(np.exp(x)) ** 2
    gm_over_id = 1 / (SLOPE * THERMAL) * (1 - np.exp(-np.log1p(np.exp(x)))) / np.log1p(np.exp(x))
    gm = gm_over_id * ids
    gds = ids / EARLY
    return ids, gm, gds, np.full_like(vgs, CGG)


def exact_vgs(target):
    grid = np.linspace(VT - 0.2, 1.2, 200001)
    ids, gm, _, _ = ekv(grid)
    ratio = gm / ids
    return grid[np.argmin(np.abs(ratio - target))]


def sweep(order=1):
    vgs = np.arange(0.0, 1.2005, 0.005)[::order]
    return (vgs, *ekv(vgs))


def test_vgs_and_current_density_at_known_gm_id():
    rows = {row[0]: row for row in gmid.table_rows(*sweep()) if row}
    for target in (8, 12, 16):
        _, vgs, idw, gain, ft = rows[target]
        assert vgs == pytest.approx(exact_vgs(target), abs=2e-3)
        ids, gm, gds, cgg = ekv(np.array([vgs]))
        assert idw == pytest.approx(ids[0] / gmid.WIDTH_UM * 1e6, rel=0.03)
        assert gain == pytest.approx(EARLY * target, rel=0.03)
        assert ft == pytest.approx(target * ids[0] / (2 * np.pi * CGG) / 1e9, rel=0.03)


def test_sweep_order_does_not_matter():
    rising = gmid.table_rows(*sweep(1))
    falling = gmid.table_rows(*sweep(-1))
    assert rising == falling


def test_higher_gm_id_means_lower_vgs():
    rows = [row for row in gmid.table_rows(*sweep()) if row]
    vgs = [row[1] for row in rows]
    assert all(a > b for a, b in zip(vgs, vgs[1:]))


def test_garbled_sweep_fails():
    vgs, ids, gm, gds, cgg = sweep()
    ids = ids.copy()
    ids[10] = np.nan
    with pytest.raises(ValueError):
        gmid.table_rows(vgs, ids, gm, gds, cgg)


def test_short_or_empty_sweep_fails():
    with pytest.raises(ValueError):
        gmid.table_rows(np.array([]), np.array([]), np.array([]), np.array([]), np.array([]))
    vgs, ids, gm, gds, cgg = sweep()
    with pytest.raises(ValueError):
        gmid.table_rows(vgs, ids[:-1], gm, gds, cgg)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        gmid.sweep("sg13_lv_nmos", "mos_tt", 27, 0.5, tmp_path)
