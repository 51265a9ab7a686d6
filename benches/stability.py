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


def self_bias_pair(run, name):
    """Margins of a pair of self-biased LO stages, differential and common."""
    freqs, dm = pair_loop(run, f"{name}_dm", -1)
    freqs, cm = pair_loop(run, f"{name}_cm", +1)
    return measure.phase_margin(freqs, dm)[0], measure.phase_margin(freqs, cm)[0]


def self_bias_margins(run, name, cases):
    """Margins of self-biased LO stages, differential and common, each the worse
    over the cases, and the worse of both."""
    margins = {case: self_bias_pair(run, case) for case in cases}
    if len(cases) > 1:
        for case, (dm, cm) in margins.items():
            print(f"pm_{case}_dm_deg = {dm:.2f}")
            print(f"pm_{case}_cm_deg = {cm:.2f}")
    dm = measure.worst([dm for dm, _ in margins.values()])
    cm = measure.worst([cm for _, cm in margins.values()])
    print(f"pm_{name}_dm_deg = {dm:.2f}")
    print(f"pm_{name}_cm_deg = {cm:.2f}")
    print(f"pm_{name}_deg = {measure.worst([dm, cm]):.2f}")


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

    # LO input stages, then LO last stages at both ends of the swing loop's CTLI
    self_bias_margins(run, "lo", ["lo"])
    self_bias_margins(run, "drv", ["drv_weak", "drv_strong"])

if __name__ == "__main__":
    main()
