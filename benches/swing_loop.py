#!/usr/bin/env python3
"""Figures of the swing loop bench from the waveforms its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bunsub import deck, envelope, measure, spice  # noqa: E402

# levels are the mean of the last 40 LO periods ahead of each event
SETTLED = 40
BAND = 0.02
PHASES = ("glo", "glob")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = deck.params(run / "run.sp")
    flo, ctl_step, *counts = deck.need(plan, "flo", "ctl_step", "n_up", "n_down", "n_ctl_up",
                                       "n_ctl_down", "n_end")
    period = 1 / flo
    t_up, t_down, t_ctl_up, t_ctl_down, t_end = (n * period for n in counts)

    t, columns = spice.read_columns(run / "swing_loop.txt", 4)
    waves = dict(zip(PHASES + ("ctlo", "ctli"), columns))
    if t[-1] < t_end:
        raise SystemExit(f"run ends at {t[-1] * 1e9:.1f} ns, before {t_end * 1e9:.1f} ns")

    # the drive step must stand at the break as the deck states it
    gap = waves["ctli"] - waves["ctlo"]
    for t0, t1, size in ((0.0, t_ctl_up, 0.0), (t_ctl_up + 1e-9, t_ctl_down, ctl_step),
                         (t_ctl_down + 1e-9, t_end, 0.0)):
        low, high = measure.extremes(t, gap, t0, t1)
        if max(abs(low - size), abs(high - size)) > 1e-6:
            raise SystemExit(f"CTLI - CTLO from {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns is not {size} V")

    def settled(times, values, event):
        return envelope.level(times, values, event - SETTLED * period, event)

    swings, starts, changes, overshoots, rings, settles, jumps = {}, {}, {}, {}, {}, {}, {}
    for phase in PHASES:
        times, values = envelope.envelope(t, waves[phase], period, 0.0, t_end)

        # settled swing, and the start from the LO's first period
        swings[phase] = settled(times, values, t_up)
        start = times <= t_up
        starts[phase] = envelope.settle_time(times[start], values[start], swings[phase], BAND, 0.0)

        # the loop's residual for the LO 3 dB up
        changes[phase] = envelope.change_pct(swings[phase], settled(times, values, t_down))

        # drive stepped at the break and back, each against the envelope's own ripple
        for name, t0, t1 in (("up", t_ctl_up, t_ctl_down), ("down", t_ctl_down, t_end)):
            before, final = settled(times, values, t0), settled(times, values, t1)
            quiet = (times > t0 - SETTLED * period) & (times <= t0)
            ripple = float(np.ptp(values[quiet]))
            response = envelope.step_response(times, values, t0, t1, before, final, BAND, ripple)
            key = f"{phase} drive {name}"
            overshoots[key] = response.overshoot_pct
            rings[key] = response.half_cycles
            settles[key] = response.settle
            jumps[key] = 100 * response.first / swings[phase]

    # CTLO answers the step at the break with the closed loop's own step response
    ctlo_overshoots = {}
    ends = np.arange(1, int(round(t_end / period)) + 1) * period
    ctlo = np.interp(ends, t, waves["ctlo"])
    for name, t0, t1 in (("up", t_ctl_up, t_ctl_down), ("down", t_ctl_down, t_end)):
        response = envelope.step_response(ends, ctlo, t0, t1, settled(ends, ctlo, t0), settled(ends, ctlo, t1))
        ctlo_overshoots[name] = response.overshoot_pct
    ctli = float(np.mean(waves["ctli"][(t > t_up - SETTLED * period) & (t <= t_up)]))

    for phase in PHASES:
        print(f"swing_pp_v = {swings[phase]:.4f}")
    print(f"swing_glo_pp_v = {swings['glo']:.4f}")
    print(f"swing_glob_pp_v = {swings['glob']:.4f}")
    print(f"swing_over_vdd = {max(swings.values()) / vdd:.4f}")
    print(f"swing_start_ns = {measure.latest(starts)[1] * 1e9:.2f}")
    print(f"swing_step_pct = {envelope.farthest_from_zero(changes)[1]:.3f}")
    name, value = measure.largest(overshoots)
    print(f"swing_overshoot_pct = {value:.2f}")
    print(f"largest overshoot: {name}")
    print(f"swing_ring_half_cycles = {measure.largest(rings)[1]:.0f}")
    print(f"swing_step_settle_ns = {measure.latest(settles)[1] * 1e9:.2f}")
    print(f"swing_jump_pct = {min(jumps.values()):.2f}")
    print(f"ctlo_overshoot_pct = {measure.largest(ctlo_overshoots)[1]:.2f}")
    print(f"ctli_v = {ctli:.4f}")
    print(f"ctl_drop_v = {vdd - ctli:.4f}")


if __name__ == "__main__":
    main()
