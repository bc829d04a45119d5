# ------------------------------------------------------------------------------
# test_margins.py : saturation margins from show listings
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import margins  # noqa: E402

SCHEMATIC = """\
.subckt chargeamp inp sum out ibn VDD VSS
XMN0  tail  ibn  VSS  VSS  sg13_lv_nmos  w=2u  l=2u  m=2   $ tail
XM3   f1    vbp  VDD  VDD  sg13_lv_pmos  w=3u
+ l=2u
XMB8  q2    vbnc VSS  VSS  sg13_lv_nmos  w=0.5u l=16u
XC1   sum   out  cap_cmim  w=18.24u  l=18.24u
.ends chargeamp
"""

# two tail parts with drain and source swapped, a dummy, and a renumbered pmos
EXTRACTED = """\
* chargeamp, extracted
.subckt chargeamp inp sum out ibn VDD VSS
X0 tail ibn VSS VSS sg13_lv_nmos ad=0.68p w=2u l=2u
X1 VSS ibn tail VSS sg13_lv_nmos w=2u l=2u
X2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
X3 f1 vbp VDD VDD sg13_lv_pmos w=3u l=2u
X4 q2 vbnc VSS VSS sg13_lv_nmos w=0.5u l=16u
X5 sum out cap_cmim l=18.24u w=18.24u
.ends
"""


def listing(rows):
    """A show listing in ngspice's layout, three devices a table."""
    text = []
    for start in range(0, len(rows), 3):
        chunk = rows[start:start + 3]
        text.append(" PSP103VA: A simulator independent device loaded with OSDI")
        text.append("     device " + " ".join(f"n.{path}.nsg13_lv_nm" for path, _ in chunk))
        text.append("      model " + " ".join(f"{path}:sg13g2_lv_nmo" for path, _ in chunk))
        for parameter in ("vds", "vdss", "ids"):
            text.append(f"        {parameter} " + " ".join(str(values[parameter]) for _, values in chunk))
        text.append("")
    return "\n".join(text)


def shown(tail_vds=0.40, pmos_vds=-0.20):
    return margins.read_show(listing([
        ("xlow.x0", {"vds": tail_vds, "vdss": 0.13, "ids": 9e-6}),
        ("xlow.x1", {"vds": tail_vds, "vdss": 0.13, "ids": 9e-6}),
        ("xlow.x2", {"vds": 0.0, "vdss": 0.10, "ids": 0.0}),
        ("xlow.x3", {"vds": pmos_vds, "vdss": -0.15, "ids": -18e-6}),
        ("xlow.x4", {"vds": 0.01, "vdss": 0.10, "ids": 1e-6}),
    ]))


def nets():
    schematic = margins.transistors(margins.subckt_lines(SCHEMATIC, "chargeamp"))
    extracted = margins.transistors(margins.subckt_lines(EXTRACTED, "chargeamp"))
    return schematic, extracted


def test_known_margin_and_device():
    schematic, extracted = nets()
    found = margins.margins(schematic, extracted, shown(), "xlow", skip=["XMB*"])
    assert found[0][1] == "xm3"
    assert found[0][0] == pytest.approx(0.05)
    assert found[-1][0] == pytest.approx(0.27)


def test_margin_below_saturation_stays_negative():
    schematic, extracted = nets()
    found = margins.margins(schematic, extracted, shown(tail_vds=0.10), "xlow", skip=["XMB*"])
    assert found[0] == (pytest.approx(-0.03), "xmn0")


@pytest.mark.parametrize("order", [(0.40, -0.20), (0.16, -0.60)])
def test_least_margin_in_either_order(order):
    schematic, extracted = nets()
    found = margins.margins(schematic, extracted, shown(*order), "xlow", skip=["XMB*"])
    expected = min(order[0] - 0.13, abs(order[1]) - 0.15)
    assert found[0][0] == pytest.approx(expected)


def test_tail_current_sums_every_part():
    schematic, extracted = nets()
    assert margins.current(schematic, extracted, shown(), "xlow", "XMN0") == pytest.approx(18e-6)


def test_device_list_and_skip():
    schematic, extracted = nets()
    found = margins.margins(schematic, extracted, shown(), "xlow", devices=["XMB*"])
    assert [name for _, name in found] == ["xmb8"]
    assert found[0][0] == pytest.approx(-0.09)


def test_schematic_device_missing_from_netlist_fails():
    schematic, extracted = nets()
    del extracted["x3"]
    with pytest.raises(ValueError):
        margins.margins(schematic, extracted, shown(), "xlow")


def test_instance_not_in_listing_fails():
    schematic, extracted = nets()
    with pytest.raises(ValueError):
        margins.margins(schematic, extracted, shown(), "xhigh")


def test_garbled_listings_fail():
    with pytest.raises(ValueError):
        margins.read_show("no listing here\n")
    with pytest.raises(ValueError):
        margins.read_show("     device n.xa.x1.nsg13_lv_nm\n      model xa.x1:sg13g2\n        vds 0.1 0.2\n")
    with pytest.raises(ValueError):
        margins.read_show("     device n.xchannel.xco\n      model xchannel.xcore.xam\n        vds 0.1\n")


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "run.log").write_text(listing([
        ("xlow.x0", {"vds": 0.40, "vdss": 0.13, "ids": 9e-6}),
        ("xlow.x1", {"vds": 0.40, "vdss": 0.13, "ids": 9e-6}),
        ("xlow.x3", {"vds": -0.20, "vdss": -0.15, "ids": -18e-6}),
    ]))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    code = margins.main(["xlow", "--dir", str(tmp_path), "--schematic", str(schematic),
                         "--skip", "XMB*", "--tail", "XMN0"])
    out = capsys.readouterr().out
    assert code == 0
    assert "margin_mv = 50.00" in out
    assert "itail_low_ua = 18.000" in out


def test_main_fails_without_run_log(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    assert margins.main(["xlow", "--dir", str(tmp_path), "--schematic", str(schematic)]) == 2


def test_ratio_and_required_line(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    rows = [("xlow.x0", {"vds": 0.40, "vdss": 0.13, "ids": 9e-6}),
            ("xlow.x1", {"vds": 0.40, "vdss": 0.13, "ids": 9e-6}),
            ("xlow.x3", {"vds": -0.20, "vdss": -0.15, "ids": -27e-6})]
    (tmp_path / "run.log").write_text("levels ok\n" + listing(rows))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    common = ["xlow", "--dir", str(tmp_path), "--schematic", str(schematic), "--skip", "XMB*"]
    assert margins.main(common + ["--ratio", "fold=XM3/XMN0@xlow", "--require-line", "levels ok"]) == 0
    assert "fold = 1.5000" in capsys.readouterr().out
    assert margins.main(common + ["--ratio", "fold=XMN0/XM3@xlow"]) == 0
    assert "fold = 0.6667" in capsys.readouterr().out
    assert margins.main(common + ["--require-line", "levels bad"]) == 2
    assert margins.main(common + ["--ratio", "fold=XM3"]) == 2


def test_tables_of_other_devices_are_passed_over():
    text = listing([("xlow.x0", {"vds": 0.40, "vdss": 0.13, "ids": 9e-6})]) + (
        " r3_cmc: A simulator independent device loaded with OSDI\n"
        "     device      n.xbias.xr2.nr1\n"
        "      model   xbias.xr2:res_rppd\n"
        "        vds             ?????????\n\n")
    shown = margins.read_show(text)
    assert list(shown) == [("xlow", "x0")]
