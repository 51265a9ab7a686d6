#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's bench logs (default build/signoff/bunsub)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def tone_gains(log):
    gains = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"gain_([0-9.]+)mhz_db = (\S+)", line.strip())
        if match:
            gains[float(match.group(1))] = float(match.group(2))
    if not gains:
        raise SystemExit(f"no tone gains in {log}")
    return sorted(gains.items())


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bunsub")
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        points = tone_gains(run / "spec" / "conversion" / corner / "post.log")
        axis.semilogx([f for f, _ in points], [g for _, g in points], marker="o", label=corner)
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Calibrated conversion gain, core and lo_drv extracted, -40 dBm a tone", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/conversion_gain.png")


if __name__ == "__main__":
    main()
