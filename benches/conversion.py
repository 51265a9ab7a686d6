#!/usr/bin/env python3
"""Figures of the conversion bench from the waveforms its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bunsub import deck, measure, spice  # noqa: E402

BAND = (10e6, 100e6)


def code_at(columns, index):
    bits = [columns[k][index] for k in range(5, 10)]
    vdd = float(os.environ["SIGNOFF_VDD"])
    return sum((1 << (4 - k)) for k, b in enumerate(bits) if b > vdd / 2)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = deck.params(run / "run.sp")
    ta, tb, tc, tend, f2lo = deck.need(plan, "ta", "tb", "tc", "tend", "f2lo")
    tones = deck.tone_offsets(run / "run.sp")

    t, columns = spice.read_columns(run / "conversion.txt", 11)
    rf = columns[0] - columns[1]
    out = columns[2] - columns[3]
    supply = columns[4]
    done = columns[10]

    # calibration must be over before the first window
    k_ta = int(abs(t - ta).argmin())
    if done[k_ta] < vdd / 2:
        raise SystemExit(f"calibration not done at {ta * 1e9:.0f} ns")
    code = code_at(columns, len(t) - 1)
    if code != code_at(columns, k_ta):
        raise SystemExit("code moved after calibration")

    # multi-tone window at -40 dBm a tone
    gains = []
    for f in tones:
        gains.append(measure.gain_db(measure.tone(t, out, f, ta, tb), measure.tone(t, rf, f2lo + f, ta, tb)))
    in_band = [g for f, g in zip(tones, gains) if BAND[0] <= f <= BAND[1]]

    # single 20 MHz tone at -40 dBm, then at -15 dBm
    # each starts 20 ns after its step in amplitude
    g_small = measure.gain_db(measure.tone(t, out, 20e6, tb + 20e-9, tc),
                              measure.tone(t, rf, f2lo + 20e6, tb + 20e-9, tc))
    g_large = measure.gain_db(measure.tone(t, out, 20e6, tc + 20e-9, tend),
                              measure.tone(t, rf, f2lo + 20e6, tc + 20e-9, tend))

    bandwidth = measure.minus_3db(tones, gains, g_small)
    if tones[-1] <= 2 * bandwidth:
        raise SystemExit(f"highest tone {tones[-1] / 1e6:g} MHz is not above twice the bandwidth")

    grid, current = measure.resample(t, supply, ta, tb, 10e-12)
    power = -current.mean() * vdd

    for f, g in zip(tones, gains):
        print(f"gain_{f / 1e6:g}mhz_db = {g:.3f}")
    print(f"cg_db = {g_small:.3f}")
    print(f"band_gain_db = {min(in_band):.3f}")
    print(f"bw_mhz = {bandwidth / 1e6:.2f}")
    print(f"gain_large_db = {g_large:.3f}")
    print(f"compression_db = {abs(g_large - g_small):.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
