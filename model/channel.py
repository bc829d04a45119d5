# ------------------------------------------------------------------------------
# channel.py : read, DC error and noise model of the channel
# ------------------------------------------------------------------------------
"""Equations of the laksense channel, one concern a function.

The charge amplifier equations follow Sheng-Yu Peng, "Charge-Based Analog
Circuits for Reconfigurable Smart Sensory Systems", doctoral dissertation,
Georgia Institute of Technology, 2008, sections 3.2 and 3.4 (cited below as
Peng 2008).
Capacitances are in farads, voltages in volts, currents in amperes.
"""

import dataclasses
import math

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


@dataclasses.dataclass(frozen=True)
class Amplifier:
    """Block figures of the charge amplifier and its path at one corner."""

    vdd:      float   # supply, and the plate's swing
    cf:       float   # feedback capacitance, sum to OUT
    csum:     float   # sum node to everything but Cf and the sensor
    cload:    float   # OUT to ground, wire, ADC and the amplifier's own
    gm:       float   # input pair transconductance
    a0:       float   # open-loop gain at the end of a read, V/V
    itail:    float   # tail current, the slew limit of OUT
    temp:     float   # degrees C


@dataclasses.dataclass(frozen=True)
class Plate:
    """Plate edge of a read: an RC from VSS to VDD."""

    resistance:  float
    capacitance: float

    @property
    def tau(self):
        return self.resistance * self.capacitance

    def level(self, time, vdd):
        return vdd * (1.0 - np.exp(-np.maximum(time, 0.0) / self.tau))

    def half_time(self):
        return self.tau * math.log(2.0)


# ==============================================================================
# Transfer
# ==============================================================================

def total_capacitance(amplifier, cs):
    """C_T = C_sensor + C_w + C_f (Peng 2008, section 3.2.1)."""
    return cs + amplifier.csum + amplifier.cf


def gain_error_factor(amplifier, cs):
    """rho = C_T / (C_f A_v), the finite-gain term (Peng 2008, section 3.2.1)."""
    return total_capacitance(amplifier, cs) / (amplifier.cf * amplifier.a0)


def settled_step(amplifier, cs):
    """Output step of a full read, -V_bias C_sensor / (C_f (1 + rho)) (Peng 2008, eq. 3.5)."""
    rho = gain_error_factor(amplifier, cs)
    return -amplifier.vdd * cs / (amplifier.cf * (1.0 + rho))


def time_constant(amplifier, cs):
    """tau = C_eff / (G_m (1 + rho)), C_eff = (C_o C_T - C_f^2) / C_f, C_o = C_L + C_f (Peng 2008, eq. 3.7)."""
    c_total = total_capacitance(amplifier, cs)
    c_out = amplifier.cload + amplifier.cf
    c_eff = (c_out * c_total - amplifier.cf ** 2) / amplifier.cf
    return c_eff / (amplifier.gm * (1.0 + gain_error_factor(amplifier, cs)))


def output_current(amplifier, v_sum, v_out):
    """OTA current into OUT for sum v_sum above V+ and OUT v_out from its start.

    The pair saturates as I_b tanh(G_m V_d / I_b), the above-threshold form
    of eq. 3.12 (Peng 2008, section 3.2.3), so OUT slews at the tail current
    and then settles linearly. G_o = G_m / A_v sets the finite gain.
    """
    drive = amplifier.itail * np.tanh(amplifier.gm * v_sum / amplifier.itail)
    return -drive - amplifier.gm / amplifier.a0 * v_out


def read_step(amplifier, plate, cs, after_edge=400e-9):
    """OUT step after_edge past the plate's 50% crossing, slew and settling included.

    Nodal equations of sum and OUT with the plate coupled through cs:
    (cs + csum + cf) dVs - cf dVo = cs dVplate and -cf dVs + (cf + cload) dVo = i dt.
    """
    c_sum_total = total_capacitance(amplifier, cs)
    matrix = np.array([[c_sum_total, -amplifier.cf],
                       [-amplifier.cf, amplifier.cf + amplifier.cload]])
    inverse = np.linalg.inv(matrix)

    def slope(time, state):
        v_sum, v_out = state
        plate_slope = amplifier.vdd / plate.tau * math.exp(-time / plate.tau)
        charges = np.array([cs * plate_slope, output_current(amplifier, v_sum, v_out)])
        return inverse @ charges

    stop = plate.half_time() + after_edge
    solution = integrate.solve_ivp(slope, (0.0, stop), [0.0, 0.0], method="LSODA",
                                   rtol=1e-9, atol=1e-12, max_step=plate.tau / 4)
    if not solution.success:
        raise RuntimeError(f"read model did not integrate: {solution.message}")
    return float(solution.y[1, -1])


def transfer(amplifier, plate, cs_low, cs_high, after_edge=400e-9):
    """dVout/dCs from two reads, as the channel's transfer is measured."""
    low = read_step(amplifier, plate, cs_low, after_edge)
    high = read_step(amplifier, plate, cs_high, after_edge)
    return (high - low) / (cs_high - cs_low)


def transfer_error_pct(measured, vdd, cf):
    """Transfer against -VDD/Cf, in percent."""
    return (measured / (-vdd / cf) - 1.0) * 100.0


# ==============================================================================
# Noise
# ==============================================================================

def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / ELECTRON


def total_noise_subthreshold(kappa, noisy, temp, c_total, cf, c_out, rho=0.0):
    """Output noise power nqU_T/(2 kappa) C_T/(C_f C_o) / (1 + rho) (Peng 2008, eq. 3.10)."""
    return noisy * ELECTRON * thermal_voltage(temp) / (2.0 * kappa) * c_total / (cf * c_out) / (1.0 + rho)


def total_noise_current(current_density, gm, c_total, cf, c_out, rho=0.0):
    """Output noise power i_o^2/(4 G_m) C_T/(C_f C_o) / (1 + rho) (Peng 2008, eq. 3.9)."""
    return current_density / (4.0 * gm) * c_total / (cf * c_out) / (1.0 + rho)


def amplifier_density(frequency, white, flicker):
    """Input-referred density of the amplifier, white plus flicker/f, V^2/Hz."""
    return white + flicker / frequency


def flicker_fit(frequency_low, density_low, frequency_high, density_high):
    """(white, flicker) of white + flicker/f through two simulated densities."""
    flicker = (density_low - density_high) / (1.0 / frequency_low - 1.0 / frequency_high)
    return density_high - flicker / frequency_high, flicker


def output_density(amplifier, cs, frequency, input_density):
    """Output density from an input-referred one, noise gain C_T/C_f with the pole of eq. 3.7."""
    gain = total_capacitance(amplifier, cs) / amplifier.cf
    corner = 1.0 / (2.0 * math.pi * time_constant(amplifier, cs))
    return gain ** 2 * input_density / (1.0 + (frequency / corner) ** 2)


def band_power(frequency, density):
    """Integral of a density over its frequency grid, trapezoids on a log grid."""
    return float(np.trapezoid(density, frequency)) if hasattr(np, "trapezoid") else float(np.trapz(density, frequency))


def band_grid(low=1e3, high=10e6, per_decade=200):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * per_decade) + 1)


def dac_density(frequency, low_density, corner):
    """DAC density at vp, white behind its own decoupling pole."""
    return low_density / (1.0 + (frequency / corner) ** 2)


def dac_corner(low_density, power, low=1e3, high=10e6):
    """Pole of a first-order density whose band integral is power."""
    def integral(corner):
        return low_density * corner * (math.atan(high / corner) - math.atan(low / corner))
    ceiling = low_density * (high - low)
    if not 0.0 < power < ceiling:
        raise ValueError(f"DAC noise power {power:.3g} V^2 does not fit a density of {low_density:.3g} V^2/Hz")
    lower, upper = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if integral(middle) < power:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def reset_noise(amplifier, cs, white):
    """Noise power left on OUT when the reset opens.

    The switch leaves kT/C_f across C_f. The amplifier's own white noise,
    sampled in unity feedback over a noise bandwidth G_m/(4 C), with C the
    sum-node and output load, returns through (C_s + C_w)/C_f.
    """
    switch = BOLTZMANN * (amplifier.temp + 273.15) / amplifier.cf
    load = amplifier.cload + cs + amplifier.csum
    sampled = white * amplifier.gm / (4.0 * load)
    return switch + sampled * ((cs + amplifier.csum) / amplifier.cf) ** 2


def noise_spectrum(amplifier, cs, frequency, white, flicker, dac_low, dac_pole):
    """Output densities of one read: amplifier thermal, amplifier flicker and DAC."""
    return {
        "thermal": output_density(amplifier, cs, frequency, np.full_like(frequency, white)),
        "flicker": output_density(amplifier, cs, frequency, flicker / frequency),
        "dac":     output_density(amplifier, cs, frequency, dac_density(frequency, dac_low, dac_pole)),
    }


def noise_budget(amplifier, cs, white, flicker, dac_low, dac_pole):
    """Noise powers of one read: the three band integrals and the reset's sample."""
    grid = band_grid()
    powers = {name: band_power(grid, density)
              for name, density in noise_spectrum(amplifier, cs, grid, white, flicker, dac_low, dac_pole).items()}
    powers["reset"] = reset_noise(amplifier, cs, white)
    return powers


def referred_to_sensor(noise_rms, transfer_gain):
    """Sensor capacitance of an rms output noise, Delta C_min = V_n C_f / V_bias (Peng 2008, section 3.4, eq. 3.26)."""
    return noise_rms / abs(transfer_gain)


# ==============================================================================
# DC error after calibration
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Calibration:
    """Figures of the search at one corner, levels in volts."""

    vdd:          float   # supply
    vp_middle:    float   # vp at code 100000
    step:         float   # DAC step, vp per code
    tap:          float   # comparator reference
    amplifier:    float   # OUT minus vp after a release: OTA offset and reset injection
    trip_mean:    float   # comparator trip above the tap, offset and kickback, mean
    trip_sigma:   float   # its mismatch sigma
    release:      float   # rms noise left on OUT by each release


def search(calibration, trips, noise):
    """Final OUT level of the 6-bit search for each draw.

    trips holds one comparator trip a draw and noise one row of seven
    release noises a draw (six trials and the final release). A trial keeps
    its bit while OUT stays below the trip point.
    """
    trips = np.asarray(trips, dtype=float)
    code = np.zeros(trips.shape, dtype=int)
    for index, bit in enumerate(range(5, -1, -1)):
        trial = code | (1 << bit)
        level = level_at(calibration, trial) + noise[:, index]
        keep = level < calibration.tap + trips
        code = np.where(keep, trial, code)
    final = level_at(calibration, code) + noise[:, 6]
    return final, code


def level_at(calibration, code):
    """OUT with the reset released at a code: vp plus the amplifier's own shift."""
    return calibration.vp_middle + (np.asarray(code) - 32) * calibration.step + calibration.amplifier


def dc_errors(calibration, draws=10000, seed=1):
    """DC errors from 5/8 VDD of draws searches, and their codes."""
    generator = np.random.default_rng(seed)
    trips = generator.normal(calibration.trip_mean, calibration.trip_sigma, draws)
    noise = generator.normal(0.0, calibration.release, (draws, 7))
    final, code = search(calibration, trips, noise)
    return final - 0.625 * calibration.vdd, code


def calibration_yield(errors, codes, window):
    """Share of draws within +-window that did not end on a range end."""
    inside = (np.abs(errors) <= window) & (codes > 0) & (codes < 63)
    return float(np.mean(inside))


def worst(values):
    """Value of largest magnitude, the first of equal ones."""
    values = list(values)
    if not values:
        raise ValueError("no value to pick from")
    return max(values, key=abs)


# ==============================================================================
# Droop
# ==============================================================================

def droop(leakage, cf, hold=10e-6):
    """OUT change over a held read from the sum node's leakage, dV = -I t / C_f."""
    return -leakage * hold / cf
