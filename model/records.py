#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py : long model records from model testbench runs
# ------------------------------------------------------------------------------
"""Run the model testbench at the record settings, and write the linearity,
noise and calibration-yield records from the figures that it printed.

Each record is a markdown table and one PNG in the record folder. A record
whose figure misses its limit is written all the same, with the miss marked.
"""

import argparse
import concurrent.futures
import datetime
import math
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
import channel  # noqa: E402

CONFIG = "signoff/laksense.toml"

# setting name: signoff sim arguments at the typical corner
SETTINGS = {
    "tt":       [],
    "vdd_1.08": ["--at", "vdd=1.08"],
    "vdd_1.32": ["--at", "vdd=1.32"],
    "temp_-40": ["--at", "temp=-40"],
    "temp_85":  ["--at", "temp=85"],
}
SUPPLY_SETTINGS = ("vdd_1.08", "tt", "vdd_1.32")
TEMPERATURE_SETTINGS = ("temp_-40", "tt", "temp_85")

FIGURES = (
    "vdd_v", "temp_c", "a0_end_db", "gm_us", "itail_ua", "cf_pf", "csum_pf", "cload_pf",
    "white_nv", "flicker_nv_1k", "dac_density_nv", "dac_corner_khz", "dac_step_mv",
    "tap_offset_mv", "vp_offset_mv", "release_offset_mv", "cmp_trip_mean_mv", "cmp_trip_sigma_mv",
    "noise_reset_uv", "agreement_pct", "yield_pct", "yield_12mv_pct",
)

TRANSFER_LIMIT_PCT = 5.0
NOISE_LIMIT_UV = 300.0
YIELD_LIMIT = 0.95
LINEARITY_SENSORS_PF = np.round(np.arange(1.5, 3.0001, 0.1), 2)


class RecordError(Exception):
    """A run is missing, failed or printed a garbled figure."""


# ==============================================================================
# Runs
# ==============================================================================

def run_setting(name, out):
    folder = out / name
    command = ["signoff", "sim", CONFIG, "model", "--corner", "tt", "--samples", "0",
               "--out", str(folder), *SETTINGS[name]]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out / f"{name}.txt").write_text(done.stdout)
    return name, folder


def run_all(names, out, jobs):
    unknown = [name for name in names if name not in SETTINGS]
    if unknown:
        raise RecordError(f"unknown setting {', '.join(unknown)}")
    out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, folder in pool.map(lambda name: run_setting(name, out), names):
            figures = read_figures(folder)
            print(f"{name}: agreement {figures['agreement_pct']:.3f} %, yield {figures['yield_pct']:.2f} %")


def read_figures(folder):
    """{name: value} of the model testbench's command log in a run folder."""
    logs = sorted(pathlib.Path(folder).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise RecordError(f"{folder}: expected one model testbench log, found {len(logs)}")
    found = {}
    for line in logs[0].read_text().splitlines():
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{logs[0]}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{logs[0]}: {match[1]} is {match[2]}")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RecordError(f"{logs[0]}: no figure {', '.join(missing)}; the run failed or is incomplete")
    return found


# ==============================================================================
# Model from printed figures
# ==============================================================================

def amplifier_from(figures):
    return channel.Amplifier(
        vdd=figures["vdd_v"], cf=figures["cf_pf"] * 1e-12, csum=figures["csum_pf"] * 1e-12,
        cload=figures["cload_pf"] * 1e-12, gm=figures["gm_us"] * 1e-6,
        a0=10 ** (figures["a0_end_db"] / 20), itail=figures["itail_ua"] * 1e-6, temp=figures["temp_c"])


def calibration_from(figures):
    vdd = figures["vdd_v"]
    return channel.Calibration(
        vdd=vdd, vp_middle=0.625 * vdd + figures["vp_offset_mv"] * 1e-3, step=figures["dac_step_mv"] * 1e-3,
        tap=0.625 * vdd + figures["tap_offset_mv"] * 1e-3, amplifier=figures["release_offset_mv"] * 1e-3,
        trip_mean=figures["cmp_trip_mean_mv"] * 1e-3, trip_sigma=figures["cmp_trip_sigma_mv"] * 1e-3,
        release=figures["noise_reset_uv"] * 1e-6)


def noise_inputs(figures):
    return ((figures["white_nv"] * 1e-9) ** 2, (figures["flicker_nv_1k"] * 1e-9) ** 2 * 1e3,
            (figures["dac_density_nv"] * 1e-9) ** 2, figures["dac_corner_khz"] * 1e3)


# ==============================================================================
# Records
# ==============================================================================

def heading(title, source, commit, date):
    return (f"# {title}\n\nGenerated by `model/records.py` from the model testbench runs in {source}, "
            f"at commit {commit}, on {date}. The model takes its block figures from those runs, "
            f"which simulate the extracted charge amplifier and the schematic blocks.\n\n")


def linearity(folder, doc, commit, date):
    figures = read_figures(folder)
    amplifier = amplifier_from(figures)
    plate, _, _ = bench.read_plate(bench.READ_DECK.read_text())
    sensors = LINEARITY_SENSORS_PF * 1e-12
    steps = np.array([channel.read_step(amplifier, plate, cs) for cs in sensors])
    settled = np.array([channel.settled_step(amplifier, cs) for cs in sensors])
    slope, offset = np.polyfit(sensors, steps, 1)
    deviation = (steps - (slope * sensors + offset)) / abs(slope)
    ideal = -amplifier.vdd / amplifier.cf
    local = np.diff(steps) / np.diff(sensors)
    errors = (local / ideal - 1) * 100

    rows = ["| Cs (pF) | Step at 400 ns (mV) | Settled step (mV) | Deviation from line (fF) | "
            "Transfer of the next 0.1 pF (%) | Within ±5 % |", "|---|---|---|---|---|---|"]
    for index, cs in enumerate(LINEARITY_SENSORS_PF):
        if index < len(errors):
            error, verdict = f"{errors[index]:.3f}", "yes" if abs(errors[index]) <= TRANSFER_LIMIT_PCT else "no"
        else:
            error, verdict = "", ""
        rows.append(f"| {cs:.1f} | {steps[index] * 1e3:.2f} | {settled[index] * 1e3:.2f} | "
                    f"{deviation[index] * 1e15:.3f} | {error} | {verdict} |")
    misses = int(np.sum(np.abs(errors) > TRANSFER_LIMIT_PCT))
    text = heading("Model transfer from 1.5 to 3 pF", f"`{folder}`", commit, date)
    text += (f"The model reads each sensor 400 ns after the plate's 50 % crossing, with the plate edge and "
             f"OUT load of the model testbench's read, at {figures['vdd_v']:.2f} V and {figures['temp_c']:.0f} C. "
             f"The greatest deviation from the best straight line is {np.max(np.abs(deviation)) * 1e15:.3f} fF, "
             f"and {misses} of the {len(errors)} steps of 0.1 pF miss the specification's ±5 % transfer. "
             f"The table lists every sensor.\n\n")
    text += "\n".join(rows) + "\n\n"
    text += ("The model holds the open-loop gain that the testbench measures at the end of a 2.1 pF read. "
             "It does not show the output cascode leaving saturation near the end of a 3 pF read, which "
             "the headroom testbench reports at tt, so the upper end of this record is optimistic.\n\n")
    text += "![Model transfer](linearity.png)\n"
    (doc / "linearity.md").write_text(text)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    upper.plot(LINEARITY_SENSORS_PF, steps * 1e3, "o-", label="400 ns after the edge")
    upper.plot(LINEARITY_SENSORS_PF, settled * 1e3, "--", label="settled, eq. 3.5")
    upper.set_ylabel("OUT step (mV)")
    upper.legend()
    upper.grid(True)
    lower.plot(LINEARITY_SENSORS_PF, deviation * 1e15, "o-")
    lower.set_xlabel("Sensor (pF)")
    lower.set_ylabel("Deviation from line (fF)")
    lower.grid(True)
    figure.suptitle(f"Model transfer, tt\n{commit}")
    figure.tight_layout()
    figure.savefig(doc / "linearity.png", dpi=100)
    plt.close(figure)
    return misses


def noise(folder, doc, commit, date):
    figures = read_figures(folder)
    amplifier = amplifier_from(figures)
    white, flicker, dac_low, dac_pole = noise_inputs(figures)
    sensor = 2.1e-12
    grid = channel.band_grid()
    densities = channel.noise_spectrum(amplifier, sensor, grid, white, flicker, dac_low, dac_pole)
    total = sum(densities.values())
    powers = {name: channel.band_power(grid, density) for name, density in densities.items()}
    band = math.sqrt(sum(powers.values()))
    reset = channel.reset_noise(amplifier, sensor, white)
    verdict = "meets" if band * 1e6 <= NOISE_LIMIT_UV else "misses"

    text = heading("Model output noise from 1 kHz to 10 MHz", f"`{folder}`", commit, date)
    text += (f"The output density is the amplifier's input-referred density, white plus flicker, and the DAC's "
             f"density at vp, each times the noise gain C_T/C_f with the pole of eq. 3.7, for a 2.1 pF sensor "
             f"at {figures['vdd_v']:.2f} V and {figures['temp_c']:.0f} C. The integral over the band is "
             f"{band * 1e6:.1f} uVrms, which {verdict} the specification's 300 uVrms. The densities at each "
             f"decade are given in the following table.\n\n")
    text += "| Frequency | Thermal (nV/√Hz) | Flicker (nV/√Hz) | DAC (nV/√Hz) | Total (nV/√Hz) |\n|---|---|---|---|---|\n"
    for frequency in (1e3, 1e4, 1e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(grid - frequency)))
        label = f"{frequency / 1e3:g} kHz" if frequency < 1e6 else f"{frequency / 1e6:g} MHz"
        text += (f"| {label} | {math.sqrt(densities['thermal'][index]) * 1e9:.1f} | "
                 f"{math.sqrt(densities['flicker'][index]) * 1e9:.1f} | {math.sqrt(densities['dac'][index]) * 1e9:.1f} | "
                 f"{math.sqrt(total[index]) * 1e9:.1f} |\n")
    text += "\nThe integrals over the band are given in the following table, with the reset's sample, which one read adds.\n\n"
    text += "| Part | Output noise (uVrms) |\n|---|---|\n"
    for name, label in (("thermal", "Amplifier thermal"), ("flicker", "Amplifier flicker"), ("dac", "DAC")):
        text += f"| {label} | {math.sqrt(powers[name]) * 1e6:.1f} |\n"
    text += f"| Band total | {band * 1e6:.1f} |\n| Reset sample (kT/C and the amplifier in reset) | {reset ** 0.5 * 1e6:.1f} |\n"
    text += f"| One read | {math.sqrt(band ** 2 + reset) * 1e6:.1f} |\n\n![Model noise](noise.png)\n"
    (doc / "noise.md").write_text(text)

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, density in densities.items():
        axis.loglog(grid, np.sqrt(density) * 1e9, label=name)
    axis.loglog(grid, np.sqrt(total) * 1e9, "k", label="total")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output density (nV/√Hz)")
    axis.grid(True, which="both", alpha=0.4)
    axis.legend()
    axis.set_title(f"Model output noise, tt, {band * 1e6:.0f} uVrms in band\n{commit}")
    figure.tight_layout()
    figure.savefig(doc / "noise.png", dpi=100)
    plt.close(figure)
    return int(band * 1e6 > NOISE_LIMIT_UV)


def calibration_yield(out, doc, commit, date, draws=bench.DRAWS):
    rows, misses, points = [], 0, {}
    for name in dict.fromkeys(SUPPLY_SETTINGS + TEMPERATURE_SETTINGS):
        figures = read_figures(out / name)
        errors, codes = channel.dc_errors(calibration_from(figures), draws, bench.SEED)
        wide = channel.calibration_yield(errors, codes, 0.020)
        narrow = channel.calibration_yield(errors, codes, 0.012)
        points[name] = (figures["vdd_v"], figures["temp_c"], wide, narrow)
        verdict = "yes" if wide >= YIELD_LIMIT else "no"
        misses += wide < YIELD_LIMIT
        rows.append(f"| {figures['vdd_v']:.2f} | {figures['temp_c']:.0f} | `{out / name}` | "
                    f"{figures['cmp_trip_sigma_mv']:.2f} | {figures['dac_step_mv']:.2f} | "
                    f"{np.mean(errors) * 1e3:.2f} | {np.std(errors) * 1e3:.2f} | {wide * 100:.2f} | "
                    f"{narrow * 100:.2f} | {verdict} |")
    text = heading("Model calibration yield against supply and temperature", f"`{out}`", commit, date)
    text += (f"Each line is {draws} draws of the 6-bit search (numpy seed {bench.SEED}) with the comparator trip "
             f"and release noise of the model testbench run at that setting, typical process. The comparator's "
             f"mismatch sigma comes from {bench.COMPARATORS} comparators with their own mismatch draws in that "
             f"run, so it is known to about ±20 %. The specification asks for 95 % within ±20 mV. "
             f"{misses} of the {len(rows)} settings miss it. The results are given in the following table.\n\n")
    text += ("| VDD (V) | Temp (C) | Run | Trip sigma (mV) | DAC step (mV) | Mean (mV) | Sigma (mV) | "
             "Within ±20 mV (%) | Within ±12 mV (%) | At least 95 % |\n|---|---|---|---|---|---|---|---|---|---|\n")
    text += "\n".join(rows) + "\n\n![Model calibration yield](yield.png)\n"
    (doc / "yield.md").write_text(text)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.8), sharey=True)
    for axis, names, index, label in ((left, SUPPLY_SETTINGS, 0, "VDD (V), 27 C"),
                                      (right, TEMPERATURE_SETTINGS, 1, "Temperature (C), 1.20 V")):
        x = [points[name][index] for name in names]
        axis.plot(x, [points[name][2] * 100 for name in names], "o-", label="within ±20 mV")
        axis.plot(x, [points[name][3] * 100 for name in names], "s--", label="within ±12 mV")
        axis.set_xlabel(label)
        axis.grid(True)
    left.set_ylabel("Share of draws (%)")
    left.legend()
    figure.suptitle(f"Model calibration yield, tt\n{commit}")
    figure.tight_layout()
    figure.savefig(doc / "yield.png", dpi=100)
    plt.close(figure)
    return misses


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["run", "linearity", "noise", "yield"])
    parser.add_argument("settings", nargs="*", default=list(SETTINGS), help="settings to run (run only)")
    parser.add_argument("--out", default="build/model", help="folder of the model testbench runs")
    parser.add_argument("--doc", default="doc/model", help="record folder")
    parser.add_argument("--commit", default="unknown", help="commit that the runs were made at")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    out, doc = pathlib.Path(args.out), pathlib.Path(args.doc)
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    try:
        if args.record == "run":
            run_all(args.settings, out, args.jobs)
            return 0
        doc.mkdir(parents=True, exist_ok=True)
        if args.record == "linearity":
            misses = linearity(out / "tt", doc, args.commit, date)
        elif args.record == "noise":
            misses = noise(out / "tt", doc, args.commit, date)
        else:
            misses = calibration_yield(out, doc, args.commit, date)
    except (RecordError, bench.BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    print(f"{args.record}: written to {doc}, {misses} miss(es) recorded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
