"""Running ngspice and reading what its wrdata wrote."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice failed, or left no data."""


def run(deck, folder, timeout=1800):
    """Run a deck in batch in folder; fails on a non-zero exit or an error line."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}: {errors[:3] or result.returncode}; see {log}")
    return log


def read_columns(path, count):
    """wrdata output with wr_singlescale: the scale and count vectors.

    Complex vectors come as real and imaginary columns; give count as the
    number of real columns after the scale."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}")
    if data.shape[1] != count + 1 or data.shape[0] < 1:
        raise SimulationError(f"{path} has shape {data.shape}, expected {count + 1} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a NaN")
    return data[:, 0], [data[:, k + 1] for k in range(count)]


def read_complex(path, count):
    """Complex vectors written by wrdata after an .ac, with wr_singlescale."""
    scale, columns = read_columns(path, 2 * count)
    return scale, [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(count)]


def printed_value(text, name):
    """The number that ngspice's print wrote for name (a line "name = value")."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {name} {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]!r} is not a number")
