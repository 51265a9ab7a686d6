#!/usr/bin/env python3
"""SAR bench: sar_cal around the behavioural view of bunsub in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [ROOT / "rtl" / "sar_cal.sv", ROOT / "verilog" / "bunsub.sv"]

# The benches stop themselves on simulated time. This only catches a hung tool.
TIMEOUT_S = 120

_RESULT = re.compile(r"^failures = (\d+)$")


class BenchError(RuntimeError):
    """The simulation did not run, or gave no result line that parses."""


def parse_failures(text):
    """The failure count from exactly one "failures = N" line."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("failures"):
            continue
        match = _RESULT.match(line)
        if not match:
            raise BenchError(f"garbled result line {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise BenchError("no failures line in the simulation output")
    if len(counts) > 1:
        raise BenchError("more than one failures line in the simulation output")
    return counts[0]


def simulate(top, sources, folder, timeout=TIMEOUT_S):
    """Compile the sources with top as the root module, run it in folder, return its output."""
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    folder = Path(folder)
    image = folder / f"{top}.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)]
                                  + [str(path) for path in sources],
                                  capture_output=True, text=True, timeout=timeout)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed\n{compiled.stdout}{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", image.name], cwd=folder,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} took longer than {timeout} s")

    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}\n{run.stdout}{run.stderr}")
    return run.stdout


def main(top, bench):
    """Run one bench and print its lines and its failure count; non-zero when it cannot."""
    sources = SOURCES + [bench]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            output = simulate(top, sources, folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                output = simulate(top, sources, scratch)
        failures = parse_failures(output)
    except BenchError as error:
        print(f"{top}: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if not line.startswith("failures"):
            print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main("sar_bench", ROOT / "benches" / "sar_bench.sv"))
