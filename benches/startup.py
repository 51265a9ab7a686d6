#!/usr/bin/env python3
"""Start-up, bias ripple and gate stress from the supply-ramp run, and the code it then calibrates to."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bunsub import deck, measure, netlist, rawfile, stress  # noqa: E402

T_LO = 1 / 1.21e9
# The circuit repeats every 100 ns (121 LO periods, two CLK periods), so a mean
# over it holds neither the LO nor the comparator's kickback at the CLK rate.
PERIOD = 100e-9
STEP = T_LO / 50
# end values that a good start must reach, besides settling
CM_TOLERANCE = 0.020
SELF_BIAS_TOLERANCE = 0.050
SWING_PP = (0.40, 1.00)
VB_RANGE = (0.75, 1.00)
FOOT_RANGE = (0.45, 0.95)
# the bench's own nodes, read with every MOSFET terminal
BENCH_NODES = ["xdut.lia", "xdut.lib", "xdut.xbuf.x1a", "xdut.xbuf.x1b", "xdut.vb", "xdut.s", "ifp",
               "ifn", "xdut.glo", "xdut.glob", "d4", "d3", "d2", "d1", "d0", "done", "xdut.ia",
               "xdut.ib", "xdut.xdrv.xa", "xdut.xdrv.xb", "xdut.xdac.t0"]


def describe(worst):
    shared = f", with {worst.sharing - 1} more on the same nodes" if worst.sharing > 1 else ""
    return (f"{worst.volts:.3f} V on {worst.device}, gate ({worst.gate}) to {worst.terminal} "
            f"({worst.node}) at {worst.time * 1e9:.2f} ns{shared}")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = deck.params(run / "run.sp")
    t_ramp, rst_rise = deck.need(plan, "t_ramp", "rst_rise")
    t90 = t_ramp + 0.9 * 20e-9

    # one pass over the raw file for the figures and every MOSFET terminal
    devices = netlist.transistors(run / "run.sp")
    nodes = stress.needed_nodes(devices)
    raw = rawfile.Raw(run / "startup.raw")
    t = raw.time
    waves = dict(zip(BENCH_NODES + nodes, raw.vectors(BENCH_NODES + nodes)))
    lia, lib, out_a, out_b, vb, node_s, ifp, ifn, glo, glob = (waves[name] for name in BENCH_NODES[:10])
    bits = [waves[name] for name in ("d4", "d3", "d2", "d1", "d0")]
    done = waves["done"]
    drive_in = {"ia": waves["xdut.ia"], "ib": waves["xdut.ib"]}
    drive_out = {"ia": waves["xdut.xdrv.xa"], "ib": waves["xdut.xdrv.xb"]}
    dac_foot = waves["xdut.xdac.t0"]

    # gate stress of every MOSFET of the simulated netlist, over the whole run
    worst = stress.worst(devices, t, waves)
    print(f"gate_stress_devices = {len(devices)}")
    print(f"gate_stress_v = {worst.volts:.4f}")
    print(f"gate stress: {describe(worst)}")
    for block, members in stress.by_block(devices).items():
        print(f"gate stress in {block}: {describe(stress.worst(members, t, waves))}")

    # lo_drv's inputs once the supply is up
    spans = [measure.extremes(t, wave, t90, t[-1]) for wave in drive_in.values()]
    print(f"drv_input_min_v = {min(low for low, _ in spans):.4f}")
    print(f"drv_input_max_v = {max(high for _, high in spans):.4f}")

    # The start-up ends where reset is released. Each bias settles as its mean
    # over the 100 ns before, and its final value is that mean at reset release.
    if t[-1] < rst_rise - 1e-12:
        raise SystemExit(f"run ends at {t[-1] * 1e9:.1f} ns, before reset release")
    if_cm = 0.5 * (ifp + ifn)
    biases = {"lia": lia, "lib": lib, "vb": vb, "s": node_s, "if_cm": if_cm,
              "ia": drive_in["ia"], "ib": drive_in["ib"], "dac_foot": dac_foot}
    times, finals = {}, {}
    for name, wave in biases.items():
        times[name], finals[name] = measure.trailing_settle(t, wave, PERIOD, 0.01 * vdd, t90,
                                                            rst_rise, STEP)
    stage_out = {name: measure.trailing_mean(t, wave, PERIOD, rst_rise, STEP)[1][-1]
                 for name, wave in (("lia", out_a), ("lib", out_b), ("ia", drive_out["ia"]),
                                    ("ib", drive_out["ib"]))}

    # Gate swings, one value at the end of each LO period. They are taken from
    # the start of the run, so that the first 100 ns mean holds the ramp.
    for name, wave in (("glo", glo), ("glob", glob)):
        count = int(math.floor((rst_rise - t[0]) / T_LO))
        starts = rst_rise - count * T_LO
        swings = measure.cycle_swing(t, wave, T_LO, starts, rst_rise)
        ends = starts + (np.arange(count) + 1) * T_LO
        final = measure.trailing_mean(ends, swings, PERIOD, rst_rise, T_LO)[1][-1]
        times[name], finals[name] = measure.trailing_settle(ends, swings, PERIOD, 0.05 * final,
                                                            t90, rst_rise, T_LO)

    # Ripple left on each bias once the LO is averaged out, over the last span
    # before reset release. The trailing 100 ns mean hides any ripple whose
    # period divides it, so this is read on the one-LO-period mean.
    ripples = {name: measure.mean_ripple(t, wave, T_LO, rst_rise - PERIOD, rst_rise, STEP)
               for name, wave in biases.items()}

    # a start that settles in a wrong state fails here
    faults = []
    for name in ("s", "if_cm"):
        if abs(finals[name] - vdd / 2) > CM_TOLERANCE:
            faults.append(f"{name} ends at {finals[name]:.3f} V, not within 20 mV of VDD/2")
    for name in ("glo", "glob"):
        if not SWING_PP[0] <= finals[name] <= SWING_PP[1]:
            faults.append(f"{name} swing ends at {finals[name]:.3f} V peak to peak")
    if not VB_RANGE[0] * vdd <= finals["vb"] <= VB_RANGE[1] * vdd:
        faults.append(f"vb ends at {finals['vb']:.3f} V, outside the DAC range")
    # each self-biased LO stage must sit at its own trip point: input equal to output
    for name in ("lia", "lib", "ia", "ib"):
        if abs(finals[name] - stage_out[name]) > SELF_BIAS_TOLERANCE:
            faults.append(f"LO stage {name} ends {finals[name] - stage_out[name]:+.3f} V from its output")
    # the DAC's foot diode sits about one threshold above S
    foot = finals["dac_foot"] - finals["s"]
    if not FOOT_RANGE[0] <= foot <= FOOT_RANGE[1]:
        faults.append(f"DAC foot ends {foot:.3f} V above S, outside {FOOT_RANGE}")

    for name in biases:
        print(f"final_{name}_v = {finals[name]:.4f}")
    drift = max(abs(finals[name] - stage_out[name]) for name in ("ia", "ib"))
    print(f"drv_self_bias_mv = {drift * 1e3:.2f}")
    print(f"dac_foot_above_s_v = {foot:.4f}")
    for name in ("glo", "glob"):
        print(f"final_{name}_pp_v = {finals[name]:.4f}")
        print(f"settle_{name}_ns = {times[name] * 1e9:.2f}")
    for name in biases:
        print(f"settle_{name}_ns = {times[name] * 1e9:.2f}")
    for name in ("s", "if_cm"):
        print(f"{name}_clk_ripple_mv = {ripples[name] * 1e3:.2f}")
    for name in biases:
        print(f"{name}_ripple_mv = {ripples[name] * 1e3:.2f}")
    name, largest = measure.largest(ripples)
    print(f"bias_ripple_mv = {largest * 1e3:.2f}")
    print(f"largest bias ripple: {name}")
    if faults:
        for fault in faults:
            print(f"start-up fault: {fault}", file=sys.stderr)
        raise SystemExit("start-up ended in a wrong state: " + "; ".join(faults))
    print(f"startup_ns = {measure.latest(times)[1] * 1e9:.2f}")

    # calibration from the ramp at the least reset time
    high = np.nonzero(done > vdd / 2)[0]
    if high.size == 0:
        raise SystemExit("calibration after the ramp never finished")
    code = sum(1 << (4 - k) for k, b in enumerate(bits) if b[-1] > vdd / 2)
    print(f"ramp_code = {code}")
    print(f"ramp_done_ns = {(t[high[0]] - rst_rise) * 1e9:.1f}")


if __name__ == "__main__":
    main()
