# ------------------------------------------------------------------------------
# test_merge_units.py : parallel units of an extracted netlist
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import merge_units  # noqa: E402

NETLIST = """\
* chargeamp, extracted by Magic
.subckt chargeamp tail ibn f2 vbp VDD VSS
X0 tail ibn VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1.5u l=3u pre_layout=0
X1 VSS ibn tail VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5u l=3u pre_layout=0
X2 tail ibn VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1.5u l=3u pre_layout=0 m=2
X3 tail ibn VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=3u l=3u pre_layout=0
X4 f2 vbp VDD VDD sg13_lv_pmos ad=2p pd=12u as=2p ps=12u w=6u l=1u pre_layout=0
X5 sum out cap_cmim l=18.24u w=18.24u
Cw0 VDD VSS 4.4e-14
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if len(line.split()) > 5
            and line.split()[5] in merge_units.MODELS]


def test_parallel_units_become_one_device():
    text, count = merge_units.merge(NETLIST, "chargeamp")
    assert count == 3
    lines = devices(text)
    tail = [words for words in lines if "w=1.5u" in words][0]
    params = dict(word.split("=") for word in tail[6:])
    assert params["m"] == "4"
    # X1 is turned round, so its drain values are its source values
    assert float(params["ad"] if tail[1] == "tail" else params["as"]) == pytest.approx(0.5e-12)
    assert float(params["pd"] if tail[1] == "tail" else params["ps"]) == pytest.approx(3e-6)


def test_unequal_units_stay_apart():
    text, _ = merge_units.merge(NETLIST, "chargeamp")
    widths = sorted(next(word for word in words if word.startswith("w=")) for words in devices(text))
    assert widths == ["w=1.5u", "w=3u", "w=6u"]


def test_junction_mean_over_unequal_units():
    text = NETLIST.replace("X2 tail ibn VSS VSS sg13_lv_nmos ad=0.5p", "X2 tail ibn VSS VSS sg13_lv_nmos ad=0.9p")
    merged, _ = merge_units.merge(text, "chargeamp")
    tail = [words for words in devices(merged) if "w=1.5u" in words][0]
    params = dict(word.split("=") for word in tail[6:])
    drain = "ad" if tail[1] == "tail" else "as"
    assert float(params[drain]) == pytest.approx((0.5 + 0.5 + 2 * 0.9) / 4 * 1e-12)


def test_other_lines_are_kept():
    text, _ = merge_units.merge(NETLIST, "chargeamp")
    assert "X5 sum out cap_cmim l=18.24u w=18.24u" in text
    assert "Cw0 VDD VSS 4.4e-14" in text
    assert text.rstrip().endswith(".ends")


def test_missing_cell_or_garbled_line_fails():
    with pytest.raises(ValueError):
        merge_units.merge(NETLIST, "otheramp")
    with pytest.raises(ValueError):
        merge_units.merge(NETLIST.replace("pre_layout=0\nX4", "pre_layout\nX4"), "chargeamp")
    with pytest.raises(ValueError):
        merge_units.merge(NETLIST.replace(" w=6u l=1u", " l=1u"), "chargeamp")


def test_main_fails_on_missing_file(tmp_path):
    assert merge_units.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 2
