# ------------------------------------------------------------------------------
# test_model_bench.py : model testbench reading of simulation outputs
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402


def read_case(name):
    return (CASES / name).read_text()


# ==============================================================================
# Logs
# ==============================================================================

def test_read_log_gives_the_transfer():
    text = read_case("model_read_tt.log")
    raw = bench.raw_values(text, bench.READ_VALUES, "read")
    found = bench.simulated_transfer(raw, (2.0e-12, 2.2e-12))
    # (-0.326866 + 0.297163) V / 0.2 pF
    assert found == pytest.approx(-0.0297030 / 0.2e-12, rel=1e-5)


def test_swapped_sensors_swap_the_sign():
    raw = bench.raw_values(read_case("model_read_tt.log"), bench.READ_VALUES, "read")
    assert bench.simulated_transfer(raw, (2.2e-12, 2.0e-12)) > 0


def test_garbled_value_fails():
    with pytest.raises(bench.BenchError, match="after_b"):
        bench.raw_values(read_case("model_read_garbled.log"), bench.READ_VALUES, "read")


def test_missing_value_fails():
    with pytest.raises(bench.BenchError, match="before_a"):
        bench.raw_values(read_case("model_read_missing.log"), bench.READ_VALUES, "read")


def test_value_printed_twice_fails():
    text = read_case("model_read_tt.log") + "raw_vdd = 1.2\n"
    with pytest.raises(bench.BenchError, match="twice"):
        bench.raw_values(text, bench.READ_VALUES, "read")


def test_stopped_run_fails():
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.check_log(read_case("model_read_stopped.log"), "read", 0, "model read done")


def test_nonzero_exit_fails_even_with_values():
    with pytest.raises(bench.BenchError, match="exit code 1"):
        bench.check_log(read_case("model_read_tt.log"), "read", 1, "model read done")


def test_whole_log_passes():
    bench.check_log(read_case("model_read_tt.log"), "read", 0, "model read done")


def test_read_that_did_not_step_down_fails():
    raw = bench.raw_values(read_case("model_read_tt.log"), bench.READ_VALUES, "read")
    raw["after_a"] = raw["before_a"] + 0.01
    with pytest.raises(bench.BenchError, match="step down"):
        bench.simulated_transfer(raw, (2.0e-12, 2.2e-12))


# ==============================================================================
# Block figures
# ==============================================================================

def dac_values():
    return {"vp_mid": 0.750087, "vp_next": 0.755086, "tap": 0.752587}


def test_block_figures_from_admittances():
    raw = bench.raw_values(read_case("model_blocks_tt.log"), bench.BLOCK_VALUES, "blocks")
    figures = bench.block_figures(raw, dac_values(), 19.45e-6)
    omega = 2 * np.pi * 1e3
    assert figures["cf"] == pytest.approx(raw["yf_mid"] / omega)
    assert figures["cf"] == pytest.approx(8.07e-12, rel=2e-3)
    assert figures["csum"] == pytest.approx(0.525e-12, rel=0.01)
    assert 20 * np.log10(figures["a0_mid"]) == pytest.approx(84.5, abs=0.1)
    assert figures["step"] == pytest.approx(4.999e-3, rel=1e-3)


def test_block_figures_refuse_a_negative_capacitance():
    raw = bench.raw_values(read_case("model_blocks_tt.log"), bench.BLOCK_VALUES, "blocks")
    raw["ysum_mid"] = 0.5 * raw["yf_mid"]
    with pytest.raises(bench.BenchError):
        bench.block_figures(raw, dac_values(), 19.45e-6)


def test_plate_and_load_from_the_read_deck():
    plate, load, sensors = bench.read_plate(bench.READ_DECK.read_text())
    assert plate.tau == pytest.approx(2.9e3 * 9.5e-12)
    assert load == pytest.approx(0.2e-12 + 5e-15 + 2e-12)
    assert sensors == pytest.approx((2.0e-12, 2.2e-12))


def test_missing_element_fails():
    with pytest.raises(bench.BenchError, match="RLa"):
        bench.element_value("CLa plate 0 7.5p\n", "RLa")


# ==============================================================================
# Comparators
# ==============================================================================

def trip_log(loop, stiff):
    lines = [f"raw_trip_0_{index} = {value}" for index, value in enumerate(loop)]
    lines += [f"raw_trip_1_{index} = {value}" for index, value in enumerate(stiff)]
    return "\n".join(lines) + "\n"


def test_trips_read_in_order():
    loop = [0.001 * index for index in range(3)]
    stiff = [0.001 * index - 0.0005 for index in range(3)]
    found_loop, found_stiff = bench.comparator_trips(trip_log(loop, stiff), count=3)
    assert found_loop == pytest.approx(loop)
    assert np.mean(found_loop - found_stiff) == pytest.approx(0.0005)


def test_trip_at_the_span_end_fails():
    with pytest.raises(bench.BenchError, match="end"):
        bench.comparator_trips(trip_log([0.0, 0.02399], [0.0, 0.02]), count=2)


def test_comparator_deck_draws_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_ss\n.param vdd=1.08\n")
    deck = bench.comparator_deck(header, tmp_path / "cells.spice", count=3)
    assert "cornerMOSlv.lib mos_ss_mismatch" in deck
    assert ".param mm_ok=1" in deck
    assert deck.count(" comparator\n") == 3


def test_comparator_deck_without_mos_section_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(bench.BenchError):
        bench.comparator_deck(header, tmp_path / "cells.spice", count=3)


def test_header_temperature():
    assert bench.header_temperature("* tt temp=-40.0\n.option seed=1\n.temp -40.0\n") == -40.0


def test_header_without_temperature_fails():
    with pytest.raises(bench.BenchError):
        bench.header_temperature(".param vdd=1.2\n")


def test_bench_outside_signoff_exits_nonzero(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
