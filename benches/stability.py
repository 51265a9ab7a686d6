#!/usr/bin/env python3
"""Phase margins from the Middlebrook runs of the stability deck."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bunsub import measure, spice  # noqa: E402


def pair_loop(run, name, sign):
    """Loop gain of a differential (sign -1) or common (sign +1) pair of probes.

    Files hold vx_p vx_n vy_p vy_n i_p i_n. Each side was injected with 0.5 (or
    -0.5), so the difference or the sum of the two sides is an injection of one."""
    freqs, v = spice.read_complex(run / f"{name}_v.txt", 6)
    _, i = spice.read_complex(run / f"{name}_i.txt", 6)
    def combine(cols):
        return cols[0] + sign * cols[1], cols[2] + sign * cols[3], cols[4] + sign * cols[5]
    return freqs, measure.probe_loop_gain(combine(v), combine(i))


def single_loop(run, name):
    freqs, v = spice.read_complex(run / f"{name}_v.txt", 3)
    _, i = spice.read_complex(run / f"{name}_i.txt", 3)
    return freqs, measure.probe_loop_gain(v, i)


def report(name, freqs, loop):
    margin, crossover = measure.phase_margin(freqs, loop)
    print(f"{name} = {margin:.2f}")
    print(f"{name.replace('_deg', '')}_crossover_mhz = {crossover / 1e6:.2f}")
    return margin


def main():
    run = Path(os.environ["SIGNOFF_DIR"])

    freqs, dm = pair_loop(run, "amp_dm", -1)
    report("pm_dm_deg", freqs, dm)
    k = int(np.argmin(abs(freqs - 20e6)))
    print(f"amp_loop_gain_20mhz_db = {20 * np.log10(abs(dm[k])):.2f}")
    # common mode through R_F: with the CMFB holding the trip point this loop
    # may stay below unity, and then it has no margin to report
    freqs, cm = pair_loop(run, "amp_cm", +1)
    peak = float(np.max(np.abs(cm)))
    print(f"amp_fb_cm_peak_loop_gain_db = {20 * np.log10(peak):.2f}")
    if peak > 1:
        margin, crossover = measure.phase_margin_falling(freqs, cm)
        print(f"pm_fb_cm_deg = {margin:.2f}")
        print(f"pm_fb_cm_crossover_mhz = {crossover / 1e6:.2f}")

    report("pm_cm_deg", *single_loop(run, "cmfb"))
    report("pm_vcm_deg", *single_loop(run, "vcm"))

    freqs, lo_dm = pair_loop(run, "lo_dm", -1)
    freqs, lo_cm = pair_loop(run, "lo_cm", +1)
    lo_dm_margin, _ = measure.phase_margin(freqs, lo_dm)
    lo_cm_margin, _ = measure.phase_margin(freqs, lo_cm)
    print(f"pm_lo_dm_deg = {lo_dm_margin:.2f}")
    print(f"pm_lo_cm_deg = {lo_cm_margin:.2f}")
    print(f"pm_lo_deg = {measure.worst([lo_dm_margin, lo_cm_margin]):.2f}")

    freqs, drv_dm = pair_loop(run, "drv_dm", -1)
    freqs, drv_cm = pair_loop(run, "drv_cm", +1)
    drv_dm_margin, _ = measure.phase_margin(freqs, drv_dm)
    drv_cm_margin, _ = measure.phase_margin(freqs, drv_cm)
    print(f"pm_drv_dm_deg = {drv_dm_margin:.2f}")
    print(f"pm_drv_cm_deg = {drv_cm_margin:.2f}")
    print(f"pm_drv_deg = {measure.worst([drv_dm_margin, drv_cm_margin]):.2f}")


if __name__ == "__main__":
    main()
