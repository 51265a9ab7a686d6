#!/usr/bin/env python3
"""Calibration bench: the whole circuit from reset, with the switch duty read
from the terminal conductance of the switches that the simulated netlist holds."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunsub import deck, measure, spice, switch_law, switches, variant  # noqa: E402
from bunsub.sar_timing import RST_RISE, STROBES, T_END  # noqa: E402

F_LO = 1.21e9
T_LO = 1 / F_LO

DECK = """bunsub calibration
.include {header}
.include {netlist}
.include {top}
.param rst_rise={rst_rise} flo={flo} lo_amp={lo_amp:.4g}
{drive}
* RF source resistance, no signal
rsp rfp 0 50
rsn rfn 0 50
vdd vdd 0 {{vdd}}
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd 0 rfp rfn lop lon ifp ifn clk cmp_en d0 d1 d2 d3 d4 duty_hi bunsub
{control}"""


def knob(name, default):
    """A review-run setting from signoff's --at, or its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if text == "":
        return default
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"{name} = {text!r} is not a number")


def review_netlist(netlist, run, swing_scale, rp_scale):
    """The simulated netlist, or a copy with the swing target or the sensor loads scaled."""
    if swing_scale == 1 and rp_scale == 1:
        return netlist
    text = netlist.read_text()
    if swing_scale != 1:
        # the VREF step above VDET sets the swing that swing_ctl holds; VDET stays put
        text = variant.move_tap(text, "swing_ctl", "sky130_fd_pr__res_high_po", ("VREF", "VDET"),
                                ("VDD", "VREF"), swing_scale)
        print(f"swing_scale = {swing_scale:g}")
    if rp_scale != 1:
        text, count = variant.scale_devices(text, "duty_sensor", "sky130_fd_pr__res_high_po",
                                            [("VDD", "RX"), ("VDD", "RR")], "L", rp_scale)
        print(f"rp_scaled_devices = {count}")
    copy = run / "cells_review.spice"
    copy.write_text(text)
    return copy


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    top = ROOT / "build" / "netlist" / "bunsub_top.spice"

    # review-run settings: CLK delay (s), swing target and sensor-load scales, LO power (dBm available a side)
    clk_delay = knob("clk_delay", 0.0)
    if not 0 <= clk_delay < 1e-9:
        raise SystemExit(f"clk_delay {clk_delay} s is outside 0 to 1 ns")
    simulated = review_netlist(netlist, run, knob("swing_scale", 1.0), knob("rp_scale", 1.0))
    lo_dbm = knob("lo_dbm", 0.0)
    if not -12 <= lo_dbm <= 6:
        raise SystemExit(f"lo_dbm {lo_dbm} is outside -12 to 6 dBm")
    # 0.6325 V EMF behind 50 ohm is 0 dBm available
    lo_amp = 0.6325 * 10 ** (lo_dbm / 20)

    # switches by their nets in the netlist being simulated
    groups = switches.find_switches(netlist.read_text())
    core = switches.instance_of(top.read_text(), "core", "bunsub").lower()
    gds_names = switches.gds_vectors(groups, f"xdut.{core}")

    nodes = ["v(xdut.vb)", "v(xdut.glo)", "v(xdut.glob)", "v(xdut.s)", "v(rfp)", "v(rfn)",
             "v(done)", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]
    flat_gds = [name for names in gds_names.values() for name in names]
    saves = nodes + flat_gds
    # ngspice lowercases the d_cosim path, so the logic is linked into the run folder
    logic = ROOT / "build" / "rtl" / "sar_cal.vvp"
    if not logic.exists():
        raise SystemExit(f"{logic} is missing: run make rtl")
    link = run / "sar_cal.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(logic)
    drive = (ROOT / "benches" / "drive.inc").read_text()
    drive = drive.replace("$ROOT/build/rtl/sar_cal.vvp", "./sar_cal.vvp")
    if "$ROOT" in drive:
        raise SystemExit("drive.inc names $ROOT in a way this bench does not resolve")
    clock = "pulse(0 {vdd} 0 1n 1n 24n 50n)"
    if clock not in drive:
        raise SystemExit("drive.inc has no CLK source of the form this bench delays")
    drive = drive.replace(clock, f"pulse(0 {{vdd}} {clk_delay:.4g} 1n 1n 24n 50n)")
    (run / "calibration.sp").write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=simulated, top=top, rst_rise=RST_RISE,
        flo=F_LO, lo_amp=lo_amp, drive=drive, control=deck.transient_control(" ".join(saves), T_END, "calibration.txt")))
    spice.run("calibration.sp", run)

    t, columns = spice.read_columns(run / "calibration.txt", len(saves))
    wave = dict(zip(saves, columns))
    vb, glo, node_s, done = wave["v(xdut.vb)"], wave["v(xdut.glo)"], wave["v(xdut.s)"], wave["v(done)"]

    # code and DONE
    high = np.nonzero(done > vdd / 2)[0]
    if high.size == 0:
        raise SystemExit("DONE never rose")
    t_done = t[high[0]]
    bits = [wave[f"v(d{k})"][-1] > vdd / 2 for k in range(4, -1, -1)]
    code = sum(1 << (4 - k) for k, b in enumerate(bits) if b)

    # VB averaged over an LO period, settled against the mean of the last 50 ns
    grid, vb_mean = measure.period_average(t, vb, T_LO)
    final = measure.final_value(grid, vb_mean, 50e-9)
    strobes = {bit: at + clk_delay for bit, at in STROBES.items()}
    strobe_vb = {bit: float(np.interp(at, grid, vb_mean)) for bit, at in strobes.items()}
    codes_tried = strobe_codes(t, wave, vdd, strobes)
    lsb = dac_step(codes_tried, strobe_vb)
    settle = measure.last_entry(grid, vb_mean, final, lsb / 4, RST_RISE)
    if RST_RISE + settle < t_done:
        settle = t_done - RST_RISE

    # switch law at this corner, S at its mean over the duty window
    start = t_done + 50e-9
    if start + 10 * T_LO > t[-1]:
        raise SystemExit(f"run ends at {t[-1] * 1e9:.1f} ns, inside the duty window")
    window = (start, start + 10 * T_LO)
    s_level = float(measure.resample(t, node_s, *window, T_LO / 400)[1].mean())
    law = switch_law.run(run, os.environ["SIGNOFF_HEADER"], simulated, groups, s_level)

    # duty of each switch from its terminal conductance, 10 LO periods from 50 ns after DONE
    duties, conductance = {}, {}
    for key, names in gds_names.items():
        vgs = wave[f"v(xdut.{key[1].lower()})"] - node_s
        conductance[key] = law.terminal(key, sum(wave[n] for n in names), vgs)
        duties[key] = measure.duty_from_conductance(t, conductance[key], T_LO, start, 10)
    worst = measure.worst_from_half(duties.values())

    # gate slope where the conductance crosses half its peak
    level = half_peak_gate_level(t, conductance[("DP", "GLO")], glo, start, 10)
    rise, fall, _, _ = measure.crossing_slope(t, glo, level, *window)
    slope = min(rise, fall)
    duty_step = lsb / (slope * T_LO / 2) * 100

    # gate amplitude per phase over the duty window, and GLO's mean peak and
    # trough (the noise bench holds the gates there)
    swing = {name: float(measure.cycle_swing(t, wave[f"v(xdut.{name})"], T_LO, *window).mean())
             for name in ("glo", "glob")}
    periods = measure.resample(t, glo, *window, T_LO / 400)[1][:-1].reshape(10, -1)
    glo_peak, glo_trough = periods.max(axis=1).mean(), periods.min(axis=1).mean()

    # channel node around DONE, LO leakage at the RF pins
    s_grid, s_mean = measure.period_average(t, node_s, T_LO)
    s_before = float(np.interp(t_done - 1e-9, s_grid, s_mean))
    s_after = float(np.interp(t_done + 100e-9, s_grid, s_mean))
    leak_window = (T_END - 121 * T_LO, T_END)
    leak_p = measure.tone(t, wave["v(rfp)"], F_LO, *leak_window)
    leak_n = measure.tone(t, wave["v(rfn)"], F_LO, *leak_window)
    leak_mw = (abs(leak_p) ** 2 + abs(leak_n) ** 2) / (2 * 50) * 1e3

    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"duty_pct = {worst:.3f}")
    for (rf, gate), value in duties.items():
        print(f"duty_{rf.lower()}_{gate.lower()}_pct = {value:.3f}")
    print(f"code = {code}")
    print(f"switch_series_ohm = {law.series_ohm(('DP', 'GLO'), glo_peak - s_level):.3f}")
    print(f"done_ns = {(t_done - RST_RISE) * 1e9:.1f}")
    print(f"s_before_done_v = {s_before:.4f}")
    print(f"s_after_done_v = {s_after:.4f}")
    for bit, value in strobe_vb.items():
        print(f"vb_strobe_bit{bit}_v = {value:.4f}")
    print(f"vb_final_v = {final:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.3f}")
    print(f"gate_slope_rise_v_per_ns = {rise * 1e-9:.3f}")
    print(f"gate_slope_fall_v_per_ns = {fall * 1e-9:.3f}")
    print(f"duty_step_pct = {duty_step:.3f}")
    for name, value in swing.items():
        print(f"gate_pp_{name}_v = {value:.4f}")
    print(f"gate_peak_glo_v = {glo_peak:.4f}")
    print(f"gate_trough_glo_v = {glo_trough:.4f}")
    print(f"lo_leak_dbm = {10 * math.log10(leak_mw):.2f}")


def strobe_codes(t, wave, vdd, strobes):
    """Code applied at each strobe."""
    codes = {}
    for bit, at in strobes.items():
        k = int(np.searchsorted(t, at))
        codes[bit] = sum(1 << (4 - j) for j, d in enumerate(range(4, -1, -1))
                         if wave[f"v(d{d})"][k] > vdd / 2)
    return codes


def dac_step(codes, levels):
    """DAC step from a straight line through VB against code at the strobes."""
    x = np.array([codes[b] for b in codes], dtype=float)
    y = np.array([levels[b] for b in codes])
    if np.ptp(x) < 2:
        raise SystemExit("too few distinct codes at the strobes to find the DAC step")
    step = np.polyfit(x, y, 1)[0]
    if not step > 0:
        raise SystemExit(f"VB does not rise with code (step {step * 1e3:.2f} mV)")
    return float(step)


def half_peak_gate_level(t, conductance, gate, start, periods):
    """Mean gate voltage at the instants that the conductance crosses half its peak."""
    grid, g = measure.resample(t, conductance, start, start + periods * T_LO, T_LO / 400)
    vg = np.interp(grid, t, gate)
    levels = []
    for k in range(periods):
        part = slice(k * 400, (k + 1) * 400 + 1)
        peak = g[part].max()
        above = g[part] > peak / 2
        edges = np.nonzero(above[1:] != above[:-1])[0] + k * 400
        levels.extend(vg[edges])
    if not levels:
        raise SystemExit("the conductance never crosses half its peak")
    return float(np.mean(levels))


if __name__ == "__main__":
    main()
