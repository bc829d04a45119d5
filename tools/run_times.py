#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py : time of each testbench run of a sign-off
# ------------------------------------------------------------------------------
"""Print how long each ngspice run of a sign-off took, longest first.

signoff writes run.sp into a run's folder before ngspice starts and ngspice
writes run.log until it stops, so the difference of their modification times
is the run's wall time. A command testbench's run has command.log.cmd and
command.log in their place. Each run is one thread at a time.
"""

import argparse
import pathlib
import sys


def run_times(out_folder):
    """Return (run, seconds) for every run folder below out_folder/spec."""
    spec = pathlib.Path(out_folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder in {out_folder}")
    times = []
    starts = [(deck, "run.log") for deck in spec.glob("*/*/run.sp")]
    starts += [(command, "command.log") for command in spec.glob("*/*/command.log.cmd")]
    for deck, log_name in sorted(starts):
        log = deck.with_name(log_name)
        if not log.exists():
            raise FileNotFoundError(f"{deck.parent} has no {log_name}")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{deck.parent}: {log_name} is older than {deck.name}")
        times.append((f"{deck.parent.parent.name}/{deck.parent.name}", seconds))
    if not times:
        raise FileNotFoundError(f"no testbench run below {spec}")
    return sorted(times, key=lambda item: item[1], reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_folder", help="signoff's out folder, e.g. build/signoff/laksense")
    parser.add_argument("--limit", type=float, default=300.0,
                        help="planned seconds of the longest run (default 300)")
    parser.add_argument("--most", type=int, default=12, help="rows to print")
    args = parser.parse_args(argv)
    try:
        times = run_times(args.out_folder)
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 2
    print(f"{'run':<40} {'seconds':>8}")
    for name, seconds in times[:args.most]:
        print(f"{name:<40} {seconds:8.1f}")
    name, longest = times[0]
    total = sum(seconds for _, seconds in times)
    verdict = "within" if longest <= args.limit else "over"
    print(f"longest single run: {name}, {longest:.1f} s, {verdict} the planned {args.limit:.0f} s")
    print(f"all {len(times)} runs: {total / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
