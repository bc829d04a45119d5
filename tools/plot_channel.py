#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py : datasheet figures from channel testbench waveforms
# ------------------------------------------------------------------------------
"""Plot OUT, vp, the plate and DONE from the channel testbench's
channel_waves.txt (ngspice wrdata: time and value pairs of v(out), v(vp),
v(drvpad) and v(done)) into one PNG."""

import argparse
import pathlib
import sys

import numpy as np

SIGNALS = ["OUT", "vp", "plate (DRV)", "DONE"]


def read_waves(path):
    """Return time in us and a dict of the four signals in volts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a wrdata table ({error})")
    if data.shape[0] < 2 or data.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path}: expected {2 * len(SIGNALS)} columns and two rows or more")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    return time * 1e6, waves


def plot(time_us, waves, title, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time_us, waves["OUT"], label="OUT", linewidth=0.9)
    upper.plot(time_us, waves["vp"], label="vp", linewidth=0.9)
    upper.set_ylabel("V")
    upper.legend(loc="lower left", fontsize=8)
    upper.grid(True, linewidth=0.3)
    upper.set_title(title, fontsize=9)
    lower.plot(time_us, waves["plate (DRV)"], label="plate", linewidth=0.8)
    lower.plot(time_us, waves["DONE"], label="DONE", linewidth=0.8)
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper left", fontsize=8)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_path, dpi=110,
                   metadata={"Software": "tools/plot_channel.py", "Title": title})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="channel_waves.txt of a channel testbench run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="laksense channel")
    args = parser.parse_args(argv)
    try:
        time_us, waves = read_waves(args.waves)
    except (OSError, ValueError) as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 2
    plot(time_us, waves, args.title, pathlib.Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
