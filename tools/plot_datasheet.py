#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py : calibration, read and hold figures
# ------------------------------------------------------------------------------
"""Draw three datasheet figures from one channel testbench run folder: OUT
minus the tap at each comparator strobe of the calibration, one read around
the 400 ns point, and the held read in mV.

The folder holds channel_waves.txt (time and value pairs of OUT, vp, the
plate and DONE) and channel_trials.txt (OUT, the tap and the strobe), both
written by the channel testbench with ngspice's wrdata."""

import argparse
import pathlib
import sys

import numpy as np

READ_POINT_S = 400e-9
HOLD_S = 10e-6


# ==============================================================================
# Reading
# ==============================================================================

def read_table(path, names):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a wrdata table ({error})")
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns and two rows or more")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, signal, level):
    """Times where signal rises through level, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    indices = np.nonzero(below & above)[0]
    fraction = (level - signal[indices]) / (signal[indices + 1] - signal[indices])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


# ==============================================================================
# Measures
# ==============================================================================

def trial_residues(time, out, tap, strobe):
    """OUT minus the tap in mV at each strobe rise, with its time in us."""
    level = 0.5 * (strobe.max() + strobe.min())
    if strobe.max() - strobe.min() < 0.1:
        raise ValueError("the strobe never switches")
    edges = rising_edges(time, strobe, level)
    if len(edges) == 0:
        raise ValueError("no strobe rise")
    residues = (np.interp(edges, time, out) - np.interp(edges, time, tap)) * 1e3
    return edges * 1e6, residues


def plate_rises(time, plate):
    """Starts of the plate's rising edges, where it passes 10 % of its high
    level. The level is taken from VSS, because the plate rings below VSS at
    each falling edge and would otherwise count a rise as it recovers."""
    high = plate.max()
    if high < 0.1:
        raise ValueError("the plate never switches")
    return rising_edges(time, plate, 0.1 * high)


def read_window(time, out, plate, index, before=100e-9, after=700e-9):
    """OUT and the plate around one plate rise, times in ns from that rise."""
    starts = plate_rises(time, plate)
    if index >= len(starts) or index < -len(starts):
        raise ValueError(f"no plate rise number {index}")
    start = starts[index]
    keep = (time >= start - before) & (time <= start + after)
    return (time[keep] - start) * 1e9, out[keep], plate[keep], float(np.interp(start + READ_POINT_S, time, out))


def held_read(time, out, plate):
    """OUT in mV from its 400 ns value over the hold after the last plate rise."""
    start = plate_rises(time, plate)[-1]
    if time[-1] < start + READ_POINT_S + HOLD_S:
        raise ValueError("the run ends before the hold does")
    reference = np.interp(start + READ_POINT_S, time, out)
    keep = (time >= start + READ_POINT_S) & (time <= start + READ_POINT_S + HOLD_S)
    return (time[keep] - start) * 1e6, (out[keep] - reference) * 1e3


# ==============================================================================
# Figures
# ==============================================================================

def draw(folder, out_folder, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, waves = read_table(folder / "channel_waves.txt", ["out", "vp", "plate", "done"])
    trial_time, trials = read_table(folder / "channel_trials.txt", ["out", "tap", "strobe"])
    out_folder.mkdir(parents=True, exist_ok=True)

    strobe_us, residues = trial_residues(trial_time, trials["out"], trials["tap"], trials["strobe"])
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(range(1, len(residues) + 1), residues, "o-")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("trial")
    axis.set_ylabel("OUT - tap at the strobe (mV)")
    axis.set_title(f"Calibration at {corner}")
    figure.tight_layout()
    figure.savefig(out_folder / f"calibration_{corner}.png")
    plt.close(figure)

    done_at = rising_edges(time, waves["done"], 0.5 * waves["done"].max())
    if len(done_at) == 0:
        raise ValueError("DONE never rises")
    first_read = int(np.searchsorted(plate_rises(time, waves["plate"]), done_at[0]))
    window_ns, out, plate, settled = read_window(time, waves["out"], waves["plate"], first_read)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(window_ns, out, label="OUT")
    axis.plot(window_ns, plate, label="plate", alpha=0.6)
    axis.axvline(READ_POINT_S * 1e9, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from the plate edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"First read after calibration at {corner}, {settled:.3f} V at 400 ns")
    axis.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(out_folder / f"read_{corner}.png")
    plt.close(figure)

    hold_us, change_mv = held_read(time, waves["out"], waves["plate"])
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(hold_us, change_mv)
    axis.set_xlabel("time from the plate edge (us)")
    axis.set_ylabel("OUT change from 400 ns (mV)")
    axis.set_title(f"Held read at {corner}")
    figure.tight_layout()
    figure.savefig(out_folder / f"hold_{corner}.png")
    plt.close(figure)
    return residues


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="a channel testbench run folder")
    parser.add_argument("out", type=pathlib.Path, help="folder for the PNGs")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        residues = draw(arguments.folder, arguments.out, arguments.corner)
    except ValueError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print("trial residues (mV): " + " ".join(f"{value:.2f}" for value in residues))
    return 0


if __name__ == "__main__":
    sys.exit(main())
