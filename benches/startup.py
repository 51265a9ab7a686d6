#!/usr/bin/env python3
"""Start-up, bias ripple and gate stress from the supply-ramp run, and the code it then calibrates to."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunsub import deck, measure, netlist, rawfile, spice, stress  # noqa: E402

T_LO = 1 / 1.21e9
# The circuit repeats every 100 ns (121 LO periods, two CLK periods), so a mean
# over it holds neither the LO nor the comparator's kickback at the CLK rate.
PERIOD = 100e-9
STEP = T_LO / 50
# end values that a good start must reach, besides settling
CM_TOLERANCE = 0.020
SELF_BIAS_TOLERANCE = 0.050
# the gate swing that swing_ctl holds, as lo_drv's gate_swing row bounds it
SWING_PP = (0.90, 1.35)
VB_RANGE = (0.75, 1.00)
DIODE_RANGE = (0.45, 0.95)
# supply ramp start and reset release, as the deck states them
T_RAMP = "5n"
RST_RISE = "525n"
# outputs of lo_drv's last stages, for the self-bias check
DRIVE_OUTPUTS = ("xdut.xdrv.ya", "xdut.xdrv.yb")
# The DAC's foot diode has its gate on a string tap above the foot T0; its gate, taken
# from the netlist, is the node that sits one threshold above S.
DAC_DIODE = "xdut.xdac.xmd"
# the bench's own nodes, saved with every MOSFET terminal
BENCH_NODES = ["xdut.lia", "xdut.lib", "xdut.xbuf.x1a", "xdut.xbuf.x1b", "xdut.vb", "xdut.s", "ifp",
               "ifn", "xdut.glo", "xdut.glob", "d4", "d3", "d2", "d1", "d0", "done", "xdut.ia",
               "xdut.ib", *DRIVE_OUTPUTS, "xdut.xdac.t0"]
# signoff gives the bench 40 minutes
TIMEOUT = 2400

CIRCUIT = """bunsub startup: supply ramp with the LO running, then calibration at the least reset time
.include {header}
.include {netlist}
.include {top}

* supply ramps 0 to vdd in 20 ns from t_ramp; reset released 500 ns after 90 % at a falling clock edge
* The run ends 335 ns after reset release, long enough for the calibration, so
* that moving rst_rise (signoff sim --at) moves the end with it.
.param t_ramp={t_ramp} rst_rise={rst_rise} tend={{rst_rise+335n}}
.csparam tend={{tend}}
.param flo=1.21g lo_amp=0.6325
{drive}
vdd vdd 0 pwl(0 0 {{t_ramp}} 0 {{t_ramp+20n}} {{vdd}})
rsp rfp 0 50
rsn rfn 0 50
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd 0 rfp rfn lop lon ifp ifn clk cmp_en d0 d1 d2 d3 d4 duty_hi bunsub
"""

CONTROL = """.control
set num_threads=1
set filetype=binary
option klu
tran 20p $&tend 0 20p uic
write startup.raw
.endc
.end
"""


def reset_time():
    """Reset release as the deck states it: signoff's --at rst_rise, or the bench's own."""
    text = os.environ.get("SIGNOFF_RST_RISE", "").strip()
    if text == "":
        return RST_RISE
    try:
        deck.number(text)
    except deck.DeckError:
        raise SystemExit(f"rst_rise = {text!r} is not a SPICE number")
    return text


def drive_lines(run):
    """LO, clock, reset and logic of every whole-circuit bench, with the logic linked into run."""
    # ngspice lowercases the d_cosim path, so the logic goes into the run folder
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
    return drive


def save_lines(nodes, per_line=8):
    lines = []
    for start in range(0, len(nodes), per_line):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + per_line]))
    return "\n".join(lines) + "\n"


def write_deck(path, circuit, own_nodes):
    """Write the deck at path, saving the own nodes and every MOSFET terminal
    of the circuit; gives the devices and the saved nodes."""
    # the circuit alone first, so that its devices are read as ngspice will expand them
    path = Path(path)
    path.write_text(circuit + ".end\n")
    devices = netlist.transistors(path)
    if not devices:
        raise SystemExit(f"{path} holds no MOSFET")
    saved = list(dict.fromkeys(list(own_nodes) + stress.needed_nodes(devices)))
    path.write_text(circuit + save_lines(saved) + CONTROL)
    return devices, saved


def diode_gate(devices):
    """The gate node of the DAC's foot diode, found among the netlist's devices."""
    found = [d for d in devices if d.name.startswith(DAC_DIODE + ".")]
    if len(found) != 1:
        raise SystemExit(f"{len(found)} devices under {DAC_DIODE}, not one")
    return found[0].gate


def read_waves(path, nodes):
    """Time and the saved nodes' voltages from the run's raw file; a node that
    is not in it fails."""
    raw = rawfile.Raw(path)
    return raw.time, dict(zip(nodes, raw.vectors(nodes)))


def describe(worst):
    shared = f", with {worst.sharing - 1} more on the same nodes" if worst.sharing > 1 else ""
    return (f"{worst.volts:.3f} V on {worst.device}, gate ({worst.gate}) to {worst.terminal} "
            f"({worst.node}) at {worst.time * 1e9:.2f} ns{shared}")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rst_text = reset_time()
    t_ramp, rst_rise = deck.number(T_RAMP), deck.number(rst_text)
    t90 = t_ramp + 0.9 * 20e-9

    # deck, its save list and the run
    circuit = CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                             top=ROOT / "build" / "netlist" / "bunsub_top.spice", t_ramp=T_RAMP,
                             rst_rise=rst_text, drive=drive_lines(run))
    devices, saved = write_deck(run / "startup.sp", circuit, BENCH_NODES)
    print(f"saved_nodes = {len(saved)}")
    spice.run("startup.sp", run, timeout=TIMEOUT)

    # one pass over the raw file for the figures and every MOSFET terminal
    t, waves = read_waves(run / "startup.raw", saved)
    lia, lib, out_a, out_b, vb, node_s, ifp, ifn, glo, glob = (waves[name] for name in BENCH_NODES[:10])
    bits = [waves[name] for name in ("d4", "d3", "d2", "d1", "d0")]
    done = waves["done"]
    drive_in = {"ia": waves["xdut.ia"], "ib": waves["xdut.ib"]}
    drive_out = dict(zip(("ia", "ib"), (waves[name] for name in DRIVE_OUTPUTS)))
    dac_foot = waves["xdut.xdac.t0"]
    dac_gate = waves[diode_gate(devices)]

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
              "ia": drive_in["ia"], "ib": drive_in["ib"], "dac_foot": dac_foot, "dac_gate": dac_gate}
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
    # the DAC's foot diode's gate sits about one threshold above S
    diode = finals["dac_gate"] - finals["s"]
    if not DIODE_RANGE[0] <= diode <= DIODE_RANGE[1]:
        faults.append(f"DAC diode's gate ends {diode:.3f} V above S, outside {DIODE_RANGE}")

    for name in biases:
        print(f"final_{name}_v = {finals[name]:.4f}")
    drift = max(abs(finals[name] - stage_out[name]) for name in ("ia", "ib"))
    print(f"drv_self_bias_mv = {drift * 1e3:.2f}")
    print(f"dac_foot_above_s_v = {finals['dac_foot'] - finals['s']:.4f}")
    print(f"dac_diode_vgs_v = {diode:.4f}")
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
