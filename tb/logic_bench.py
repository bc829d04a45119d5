#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py : SAR testbench and reset test in Icarus
# ------------------------------------------------------------------------------
"""Compile the SAR's self-checking testbench and its reset test with Icarus
Verilog, run them with vvp and print their counts as figures.

Runs in $SIGNOFF_DIR, or in a temporary folder when it is unset. Any missing
tool, failed compile or run, or summary that can not be read ends the script
with a non-zero exit, so a bench that did not run never prints a figure.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
TIMEOUT_S = 120

# bench, its source, the fields of its summary line
BENCHES = (
    ("laksense_sar_tb", "tb/laksense_sar_tb.sv", ("checks", "failures")),
    ("laksense_sar_reset", "tb/laksense_sar_reset.sv", ("samples", "unknown_outputs")),
)

FIELD = re.compile(r"([a-z_]+)=(\d+)")


class BenchError(Exception):
    pass


# ==============================================================================
# Summaries
# ==============================================================================

def parse_summary(text, bench, keys):
    """{key: count} from the one line '<bench> summary: key=N ...' in text."""
    prefix = f"{bench} summary:"
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise BenchError(f"{bench}: no summary line")
    if len(lines) > 1:
        raise BenchError(f"{bench}: {len(lines)} summary lines")

    counts = {}
    for word in lines[0][len(prefix):].split():
        match = FIELD.fullmatch(word)
        if not match:
            raise BenchError(f"{bench}: can not read {word!r} in its summary")
        if match[1] in counts:
            raise BenchError(f"{bench}: {match[1]} given twice in its summary")
        counts[match[1]] = int(match[2])

    if set(counts) != set(keys):
        raise BenchError(f"{bench}: summary has {sorted(counts)}, expected {sorted(keys)}")
    return counts


def figures(bench_counts, reset_counts):
    """The figure lines, in the order that the sign-off rows list them."""
    if reset_counts["samples"] == 0:
        raise BenchError("laksense_sar_reset: no output was sampled")
    return [
        f"failures = {bench_counts['failures']}",
        f"checks = {bench_counts['checks']}",
        f"unknown_outputs = {reset_counts['unknown_outputs']}",
    ]


# ==============================================================================
# Icarus
# ==============================================================================

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no RTL in rtl/")

    counts = {}
    for bench, source, keys in BENCHES:
        image = work / f"{bench}.vvp"
        run([iverilog, "-g2012", "-s", bench, "-o", str(image), str(ROOT / source), *rtl],
            work / f"{bench}_compile.log")
        output = run([vvp, "-n", str(image)], work / f"{bench}.log")
        counts[bench] = parse_summary(output, bench, keys)
    return figures(counts["laksense_sar_tb"], counts["laksense_sar_reset"])


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            work.mkdir(parents=True, exist_ok=True)
            lines = simulate(work)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as folder:
                lines = simulate(pathlib.Path(folder))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
