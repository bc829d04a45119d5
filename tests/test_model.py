# ------------------------------------------------------------------------------
# test_model.py : model equations against known answers
# ------------------------------------------------------------------------------
# Known answers come from Sheng-Yu Peng, "Charge-Based Analog Circuits for
# Reconfigurable Smart Sensory Systems", doctoral dissertation, Georgia
# Institute of Technology, 2008, sections 3.2 and 3.4 and Table 3.1.

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import channel  # noqa: E402

# Table 3.1: supply and sensor bias 3.3 V, Cf 800 fF, open-loop gain 80 dB,
# 341 uVrms of audio-band output noise and 83 aF of least detectable change
PENG_VBIAS = 3.3
PENG_CF = 800e-15
PENG_GAIN = 10 ** (80 / 20)
PENG_NOISE = 341e-6
PENG_DETECTABLE = 83e-18


def amplifier(**changes):
    figures = dict(vdd=1.2, cf=8e-12, csum=0.5e-12, cload=2.5e-12, gm=200e-6, a0=1e4,
                   itail=19e-6, temp=27.0)
    figures.update(changes)
    return channel.Amplifier(**figures)


PLATE = channel.Plate(2.9e3, 9.5e-12)


# ==============================================================================
# Transfer
# ==============================================================================

def test_least_detectable_change_of_table_3_1():
    # section 3.4, eq. 3.26, first line: 341 uV x 800 fF / 3.3 V is 82.7 aF
    found = channel.referred_to_sensor(PENG_NOISE, -PENG_VBIAS / PENG_CF)
    assert found == pytest.approx(PENG_DETECTABLE, rel=0.01)


def test_step_of_eq_3_5_at_peng_values():
    # 2 pF sensor, 0.3 pF of wiring: rho = 3.1 pF / (0.8 pF x 1e4) = 3.875e-4
    model = amplifier(vdd=PENG_VBIAS, cf=PENG_CF, csum=0.3e-12, a0=PENG_GAIN)
    assert channel.gain_error_factor(model, 2e-12) == pytest.approx(3.875e-4, rel=1e-6)
    assert channel.settled_step(model, 2e-12) == pytest.approx(-3.3 * 2 / 0.8 / 1.0003875, rel=1e-9)


def test_step_falls_with_the_plate_and_scales_with_vdd():
    low = channel.settled_step(amplifier(vdd=1.2), 2e-12)
    high = channel.settled_step(amplifier(vdd=2.4), 2e-12)
    assert low < 0
    assert high == pytest.approx(2 * low)


def test_time_constant_of_eq_3_7():
    model = amplifier(a0=1e12)
    c_total = 2e-12 + 0.5e-12 + 8e-12
    c_eff = ((2.5e-12 + 8e-12) * c_total - 64e-24) / 8e-12
    assert channel.time_constant(model, 2e-12) == pytest.approx(c_eff / 200e-6, rel=1e-9)


def test_read_settles_to_eq_3_5():
    model = amplifier()
    found = channel.read_step(model, PLATE, 2e-12, after_edge=3e-6)
    assert found == pytest.approx(channel.settled_step(model, 2e-12), rel=1e-5)


def test_read_at_400_ns_is_short_of_a_slow_amplifier():
    # a tenth of the transconductance and tail leaves the read well short
    fast = channel.read_step(amplifier(), PLATE, 2e-12)
    slow = channel.read_step(amplifier(gm=20e-6, itail=1.9e-6), PLATE, 2e-12)
    assert abs(slow) < 0.9 * abs(fast)


def test_starved_amplifier_leaves_the_feedthrough():
    # With no amplifier current the plate step divides onto sum and, through
    # Cf, onto OUT: sum rises by 1.2 x 2 / (10.5 - 64 / 10.5) = 0.5448 V and
    # OUT by 8 / 10.5 of that, 0.4150 V, upwards.
    model = amplifier(itail=1e-15, gm=1e-15)
    assert channel.read_step(model, PLATE, 2e-12) == pytest.approx(0.4150, rel=1e-3)


def test_slewing_read_is_limited_by_the_tail():
    # 1 uA of tail over about 0.44 us moves at most 0.44 pC, so OUT ends far
    # above the -0.3 V of a full read
    model = amplifier(itail=1e-6)
    assert channel.read_step(model, PLATE, 2e-12) > -0.1


def test_transfer_sign_and_size():
    model = amplifier(a0=1e9)
    found = channel.transfer(model, PLATE, 2.0e-12, 2.2e-12, after_edge=3e-6)
    assert found == pytest.approx(-1.2 / 8e-12, rel=1e-4)
    assert channel.transfer_error_pct(found, 1.2, 8e-12) == pytest.approx(0.0, abs=0.01)


def test_transfer_error_catches_a_factor_of_two():
    assert channel.transfer_error_pct(-2 * 1.2 / 8e-12, 1.2, 8e-12) == pytest.approx(100.0)
    assert channel.transfer_error_pct(1.2 / 8e-12, 1.2, 8e-12) == pytest.approx(-200.0)


# ==============================================================================
# Noise
# ==============================================================================

def test_eq_3_9_and_eq_3_10_agree_through_eq_3_11():
    kappa, noisy, temp, gm = 0.7, 4, 27.0, 1e-6
    ut = channel.thermal_voltage(temp)
    density = 2 / kappa * noisy * channel.ELECTRON * ut * gm
    first = channel.total_noise_current(density, gm, 3e-12, 0.8e-12, 1.8e-12)
    second = channel.total_noise_subthreshold(kappa, noisy, temp, 3e-12, 0.8e-12, 1.8e-12)
    assert first == pytest.approx(second, rel=1e-12)


def test_thermal_voltage_at_27_c():
    assert channel.thermal_voltage(27.0) == pytest.approx(25.85e-3, rel=1e-3)


def test_white_band_integral_matches_eq_3_9():
    # a white input density S = i_o^2 / G_m^2 over all frequencies gives
    # i_o^2 / (4 G_m) C_T / (C_f C_eff), which eq. 3.9 writes with C_o for C_eff
    model = amplifier(a0=1e12, csum=0.0, cload=30e-12)
    density = 1e-16
    grid = channel.band_grid(1.0, 1e11, per_decade=400)
    found = channel.band_power(grid, channel.output_density(model, 2e-12, grid, np.full_like(grid, density)))
    c_total = 10e-12
    c_eff = ((30e-12 + 8e-12) * c_total - 64e-24) / 8e-12
    expected = density * model.gm / 4 * (c_total / 8e-12) ** 2 / c_eff
    assert found == pytest.approx(expected, rel=0.01)


def test_flicker_fit_recovers_both_terms():
    white, flicker = 1e-15, 1e-10
    low = channel.amplifier_density(1e3, white, flicker)
    high = channel.amplifier_density(1e6, white, flicker)
    assert channel.flicker_fit(1e3, low, 1e6, high) == pytest.approx((white, flicker))


def test_dac_corner_recovers_its_pole():
    grid = channel.band_grid()
    power = channel.band_power(grid, channel.dac_density(grid, 1e-15, 1e6))
    assert channel.dac_corner(1e-15, power) == pytest.approx(1e6, rel=1e-3)


def test_dac_corner_refuses_more_power_than_its_density_holds():
    with pytest.raises(ValueError):
        channel.dac_corner(1e-15, 1e-15 * 2e7)


def test_reset_noise_is_kt_over_cf_with_a_quiet_amplifier():
    model = amplifier()
    expected = channel.BOLTZMANN * 300.15 / 8e-12
    assert channel.reset_noise(model, 2e-12, 0.0) == pytest.approx(expected)
    assert math.sqrt(expected) == pytest.approx(22.75e-6, rel=0.01)


# ==============================================================================
# DC error and yield
# ==============================================================================

def calibration(**changes):
    figures = dict(vdd=1.2, vp_middle=0.75, step=5e-3, tap=0.7525, amplifier=4e-3,
                   trip_mean=0.0, trip_sigma=0.0, release=0.0)
    figures.update(changes)
    return channel.Calibration(**figures)


def test_search_ends_within_half_a_step_of_five_eighths():
    errors, codes = channel.dc_errors(calibration(), draws=50)
    assert np.all(np.abs(errors) <= 2.5e-3 + 1e-12)
    # OUT is vp + 4 mV, so the code sits about one step below the middle
    assert np.all(codes == 31)


def test_search_follows_the_sign_of_the_amplifier_shift():
    up, up_codes = channel.dc_errors(calibration(amplifier=40e-3), draws=5)
    down, down_codes = channel.dc_errors(calibration(amplifier=-40e-3), draws=5)
    assert np.all(up_codes == 24)
    assert np.all(down_codes == 40)


def test_comparator_trip_moves_the_level_one_for_one():
    base, _ = channel.dc_errors(calibration(), draws=5)
    shifted, _ = channel.dc_errors(calibration(trip_mean=10e-3), draws=5)
    assert np.mean(shifted - base) == pytest.approx(10e-3, abs=5e-3 / 2)


def test_search_range_end_is_a_failure():
    errors, codes = channel.dc_errors(calibration(amplifier=0.5), draws=10)
    assert np.all(codes == 0)
    assert channel.calibration_yield(errors, codes, 1.0) == 0.0


def test_yield_of_a_known_spread():
    # 1 mV steps leave whole-millivolt levels, so a window of 12.5 mV holds
    # trips within 12.5 mV: 2 Phi(1.25) - 1 = 78.9 % for a 10 mV sigma, and
    # 2 Phi(2.05) - 1 = 96.0 % within 20.5 mV
    model = calibration(trip_sigma=10e-3, step=1e-3, tap=0.7505, amplifier=0.0)
    errors, codes = channel.dc_errors(model, draws=20000, seed=3)
    assert channel.calibration_yield(errors, codes, 0.0205) == pytest.approx(0.960, abs=0.006)
    assert channel.calibration_yield(errors, codes, 0.0125) == pytest.approx(0.789, abs=0.01)


def test_yield_draws_repeat_with_the_seed():
    model = calibration(trip_sigma=3e-3, release=0.1e-3)
    first, _ = channel.dc_errors(model, draws=100, seed=7)
    second, _ = channel.dc_errors(model, draws=100, seed=7)
    assert np.array_equal(first, second)


@pytest.mark.parametrize("values", [(-3.0, 2.0), (2.0, -3.0)])
def test_worst_in_either_order(values):
    assert channel.worst(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        channel.worst([])


# ==============================================================================
# Droop
# ==============================================================================

def test_droop_sign_and_size():
    # 1.44 nA into sum over 10 us on 7.2 pF is the 2 mV budget, OUT falling
    assert channel.droop(1.44e-9, 7.2e-12) == pytest.approx(-2e-3)
    assert channel.droop(-1.44e-9, 7.2e-12) == pytest.approx(2e-3)
