#!/usr/bin/env python3
"""Block run of the LO drive, its swing loop and the duty sensor: calibration from reset at the
locked corners, at the crossings of the specification's ranges, and with the held swing moved."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunsub import measure, spice, switch_law, switches, variant  # noqa: E402
from bunsub.sar_timing import RST_RISE, STROBES, T_END  # noqa: E402

F_LO = 1.21e9
T_LO = 1 / F_LO
CELLS = ["lo_buf", "lo_drv", "swing_ctl", "core", "duty_sensor", "bias_dac"]

# name: process, vdd, temp, res and cap corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typ"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ss_hot": ("ss", 1.71, 85, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
    "ff_hot": ("ff", 1.89, 85, "low"),
    "ss_cold_rclow": ("ss", 1.71, -40, "low"),
    "ff_hot_lowv": ("ff", 1.71, 85, "low"),
    "ff_cold_rchigh": ("ff", 1.89, -40, "high"),
    "ff_hot_lowv_rchigh": ("ff", 1.71, 85, "high"),
    "ss_cold_highv_rclow": ("ss", 1.89, -40, "low"),
}
# case: corner, scale of the swing loop's target
CASES = {
    "tt": ("tt", 1.0),
    "tt_swing_m20": ("tt", 0.69),
    "tt_swing_p20": ("tt", 1.8),
    "ss_cold_rclow": ("ss_cold_rclow", 1.0),
    "ff_hot_lowv": ("ff_hot_lowv", 1.0),
    "ff_cold_rchigh": ("ff_cold_rchigh", 1.0),
    "ff_hot_lowv_rchigh": ("ff_hot_lowv_rchigh", 1.0),
    "ss_cold_highv_rclow": ("ss_cold_highv_rclow", 1.0),
    "ss_cold": ("ss_cold", 1.0),
    "ss_hot": ("ss_hot", 1.0),
    "ff_cold": ("ff_cold", 1.0),
    "ff_hot": ("ff_hot", 1.0),
}

# nets of the block run; a port not named here takes its own name in lower case
JOINS = {
    "lo_buf": {"LBA": "lia", "LBB": "lib"},
    "lo_drv": {"FA": "ia", "FB": "ib"},
    "swing_ctl": {"CTLI": "ctlo"},
}

NFET = ("sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18 ad='int((nf+1)/2) * W/nf * 0.29' "
        "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
        "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


def model_lines(corner, seed=None):
    """The kit's section for a corner, with its resistor and capacitor corner swapped in,
    as signoff builds it."""
    process, vdd, temp, passive = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(_section(library, process + ("_mm" if seed else "")))
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return f"{text}\n.option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n"


def _section(path, name):
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def ports(text, cell):
    found = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    if not found:
        raise SystemExit(f"no .subckt {cell}")
    return found[1].split()


def instance(name, cell, text):
    nets = []
    for port in ports(text, cell):
        net = JOINS.get(cell, {}).get(port, port.lower())
        nets.append("0" if net == "vss" else net)
    return f"{name} {' '.join(nets)} {cell}"


def scaled_target(text, scale):
    """swing_ctl with the reference step of its VDD divider (VDET to VREF) scaled in length,
    and the top resistor shortened by as much, so that VDET stays where it is."""
    try:
        return variant.move_tap(text, "swing_ctl", "sky130_fd_pr__res_high_po", ("VREF", "VDET"),
                                ("VDD", "VREF"), scale)
    except variant.VariantError as error:
        raise SystemExit(f"swing target: {error}")


def deck(case, folder, netlists):
    corner, scale = CASES[case]
    texts = {cell: (netlists / f"{cell}.spice").read_text() for cell in CELLS}
    (folder / "swing_ctl.spice").write_text(scaled_target(texts["swing_ctl"], scale))
    drive = (ROOT / "benches" / "drive.inc").read_text().replace("$ROOT/build/rtl/sar_cal.vvp", "./sar_cal.vvp")
    gds = [f"@m.xcore.xm{k}.msky130_fd_pr__nfet_01v8[gds]" for k in range(1, 9)]
    nodes = ["v(glo)", "v(glob)", "v(vb)", "v(s)", "v(rx)", "v(rr)", "v(xsen.vf)", "v(xsen.vt)",
             "v(xcore.rga)", "v(xdac.t0)", "v(done)", "v(duty_hi)"] + [f"v(d{k})" for k in range(4, -1, -1)]
    saves = nodes + gds
    includes = "\n".join(f".include {folder / 'swing_ctl.spice' if cell == 'swing_ctl' else netlists / (cell + '.spice')}"
                         for cell in CELLS)
    body = f"""drive and sensor block run, {case}
{model_lines(corner)}
{includes}
.param rst_rise={RST_RISE} flo={F_LO} lo_amp=0.6325
{drive}
vdd vdd 0 {{vdd}}

* channel node held at mid-rail in place of the VCM buffer
vsref sref 0 {{vdd/2}}
rsref sref s 10

* RF nodes through C_AC to the 50 ohm source
cacp dp rfp 5p
cacn dn rfn 5p
rsp rfp 0 50
rsn rfn 0 50

{instance("xbuf", "lo_buf", texts["lo_buf"])}
{instance("xdrv", "lo_drv", texts["lo_drv"])}
{instance("xctl", "swing_ctl", texts["swing_ctl"])}
{instance("xcore", "core", texts["core"])}
{instance("xsen", "duty_sensor", texts["duty_sensor"])}
{instance("xdac", "bias_dac", texts["bias_dac"])}

* top-level wire loads
cw1 vb 0 20f
cw2 s 0 30f
cw3 rx 0 20f
cw4 da 0 20f
cw5 db 0 20f
cw6 rr 0 20f
cw10 nb 0 10f

.control
set num_threads=1
set wr_singlescale
save {" ".join(saves)}
option klu
tran 20p {T_END} 0 20p
rusage all
wrdata drive_sensor.txt {" ".join(saves)}
.endc
.end
"""
    (folder / "drive_sensor.sp").write_text(body)
    (folder / "threshold.sp").write_text(f"""threshold of a switch, {case}
{model_lines(corner)}
* maximum-slope extrapolation of gds at 10 mV, source and body at VDD/2
vs s 0 {{vdd/2}}
vd d s 0.01
vg g 0 0
xth d g s s {NFET}
.control
set num_threads=1
set wr_singlescale
dc vg 0.8 2.2 2m
wrdata threshold.txt i(vd)
.endc
.end
""")
    return saves


def threshold(folder):
    data = np.loadtxt(folder / "threshold.txt", ndmin=2)
    gate, conductance = data[:, 0], -data[:, 1] / 0.01
    slope = np.gradient(conductance, gate)
    k = int(np.argmax(slope))
    return gate[k] - conductance[k] / slope[k]


def run_case(case, netlists):
    folder = ROOT / "build" / "drive_sensor" / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    link = folder / "sar_cal.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build" / "rtl" / "sar_cal.vvp")
    saves = deck(case, folder, netlists)
    spice.run("threshold.sp", folder)
    spice.run("drive_sensor.sp", folder, timeout=7200)
    (folder / "header.spice").write_text(model_lines(CASES[case][0]))
    core = netlists / "core.spice"
    law = switch_law.run(folder, folder / "header.spice", core, switches.find_switches(core.read_text()),
                         CORNERS[CASES[case][0]][1] / 2)
    return measure_case(case, folder, saves, law)


def peak_ratio_points(t, pair, vdd):
    """Duty and the pair's mean conductance over its peak, in the 10 LO periods ahead of each
    strobe: the figure that a trip referenced to the wave's own peak would compare."""
    points = []
    for at in STROBES.values():
        t0 = at - 10 * T_LO - 0.5e-9
        duty = np.mean([measure.duty_from_conductance(t, g, T_LO, t0, 10) for g in pair])
        grid, total = measure.resample(t, pair[0] + pair[1], t0, t0 + 10 * T_LO, T_LO / 400)
        points.append((duty, float(np.mean(total) / np.max(total))))
    return sorted(points)


def pair_ratio_points(t, pair, sensor):
    """Duty and the replica pair's mean conductance over the reference pair's, ahead of each
    strobe: the sensor's own comparison without its loads, filters and comparator."""
    points = []
    for at in STROBES.values():
        t0 = at - 10 * T_LO - 0.5e-9
        duty = np.mean([measure.duty_from_conductance(t, g, T_LO, t0, 10) for g in pair])
        part = (t >= t0) & (t <= t0 + 10 * T_LO)
        replica = np.trapezoid(sensor[0][part] + sensor[1][part], t[part])
        reference = np.trapezoid(sensor[2][part] + sensor[3][part], t[part])
        points.append((duty, float(replica / reference)))
    return sorted(points)


def measure_case(case, folder, saves, law):
    vdd = CORNERS[CASES[case][0]][1]
    t, columns = spice.read_columns(folder / "drive_sensor.txt", len(saves))
    wave = dict(zip(saves, columns))
    high = np.nonzero(wave["v(done)"] > vdd / 2)[0]
    if high.size == 0:
        raise SystemExit(f"{case}: DONE never rose")
    t_done = t[high[0]]
    code = sum(1 << k for k in range(5) if wave[f"v(d{k})"][-1] > vdd / 2)

    # duty of each switch from its terminal conductance, 10 LO periods from 50 ns after DONE
    start = t_done + 50e-9
    switch = []
    for k, key in enumerate((("DP", "GLO"), ("DP", "GLOB"), ("DN", "GLO"), ("DN", "GLOB")), start=1):
        vgs = wave[f"v({key[1].lower()})"] - wave["v(s)"]
        switch.append(law.terminal(key, wave[f"@m.xcore.xm{k}.msky130_fd_pr__nfet_01v8[gds]"], vgs))
    duties = [measure.duty_from_conductance(t, g, T_LO, start, 10) for g in switch]
    # the replica and reference pairs' own gds, for the sensor's comparison
    sensor = [wave[f"@m.xcore.xm{k}.msky130_fd_pr__nfet_01v8[gds]"] for k in range(5, 9)]

    def mean(name, t0, t1):
        part = (t >= t0) & (t <= t1)
        return float(np.mean(wave[name][part]))

    window = (start, start + 10 * T_LO)
    node_s = mean("v(s)", *window)
    vb = mean("v(vb)", *window)
    vth = threshold(folder) - vdd / 2 + node_s
    swing = float(np.mean(measure.cycle_swing(t, wave["v(glo)"], T_LO, *window)))
    swing_b = float(np.mean(measure.cycle_swing(t, wave["v(glob)"], T_LO, *window)))
    # k: the reference pair's gate swing over the switches'
    k = float(np.mean(measure.cycle_swing(t, wave["v(xcore.rga)"], T_LO, *window))) / swing
    grid, conductance = measure.resample(t, switch[0], *window, T_LO / 400)
    ron = 1 / float(np.max(conductance))

    # sensor gain: VF - VT against duty, each averaged over the 10 LO periods ahead of the
    # strobes of bits 2, 1 and 0, whose codes lie near the trip
    points = []
    for bit, at in STROBES.items():
        if bit > 2:
            continue
        t0 = at - 10 * T_LO - 0.5e-9
        duty = np.mean([measure.duty_from_conductance(t, g, T_LO, t0, 10) for g in switch[:2]])
        diff = mean("v(xsen.vf)", t0, t0 + 10 * T_LO) - mean("v(xsen.vt)", t0, t0 + 10 * T_LO)
        points.append((duty, diff))
    duty_points, diff_points = np.array(points).T
    gain = np.polyfit(duty_points, diff_points, 1)[0] if np.ptp(duty_points) > 0.5 else float("nan")

    return {
        "case": case, "vdd": vdd, "code": code, "duties": duties, "vb": vb, "vth": vth,
        "swing": swing, "swing_b": swing_b, "k": k, "ron": ron,
        "rx": mean("v(rx)", *window) - node_s, "rr": mean("v(rr)", *window) - node_s,
        "gain": gain * 1e3, "done_ns": (t_done - RST_RISE) * 1e9,
        "peak_points": peak_ratio_points(t, switch[:2], vdd),
        "pair_points": pair_ratio_points(t, switch[:2], sensor),
    }


def peak_referenced_duty(points, ratio):
    """Duty at which the pair's mean-to-peak conductance ratio equals the given ratio,
    interpolated between the strobe windows that bracket it."""
    duty, value = np.array(points).T
    order = np.argsort(value)
    duty, value = duty[order], value[order]
    if value[0] <= ratio <= value[-1]:
        return float(np.interp(ratio, value, duty))
    # beyond the strobe windows, along the line through the two nearest
    near = slice(0, 2) if ratio < value[0] else slice(-2, None)
    slope = np.polyfit(value[near], duty[near], 1)
    return float(np.polyval(slope, ratio))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", default=list(CASES), help="cases to run (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"), help="folder of the cell netlists")
    args = parser.parse_args()
    unknown = [case for case in args.cases if case not in CASES]
    if unknown:
        raise SystemExit(f"unknown case {', '.join(unknown)}; cases are {', '.join(CASES)}")
    if not (ROOT / "build" / "rtl" / "sar_cal.vvp").exists():
        raise SystemExit("build/rtl/sar_cal.vvp is missing: run make rtl")
    netlists = Path(args.netlists)
    with ThreadPoolExecutor(max_workers=min(args.jobs, 3)) as pool:
        results = list(pool.map(lambda case: run_case(case, netlists), args.cases))

    # both comparisons are centred at tt, as the sensor's own trip is
    reference = next((r for r in results if r["case"] == "tt"), None)
    ratio = {}
    if reference is not None:
        for key in ("peak_points", "pair_points"):
            duty, value = np.array(reference[key]).T
            order = np.argsort(duty)
            ratio[key] = float(np.interp(50.0, duty[order], value[order]))

    print("| case | code | duty M1 | duty M2 | duty M3 | duty M4 | worst from 50 | replica over reference "
          "| peak-referenced trip "
          "| VB - Vth (mV) | GLO pp (V) | GLOB pp (V) | pp / VDD | k | R_on at peak (ohm) | RX - S (mV) "
          "| RR - S (mV) | gain (mV/%) |")
    print("|---" * 18 + "|")
    for r in results:
        worst = max(r["duties"], key=lambda d: abs(d - 50))
        trips = [peak_referenced_duty(r[key], ratio[key]) if key in ratio else float("nan")
                 for key in ("pair_points", "peak_points")]
        print(f"| {r['case']} | {r['code']} | " + " | ".join(f"{d:.2f}" for d in r["duties"])
              + f" | {worst:.2f} | {trips[0]:.2f} | {trips[1]:.2f} | {(r['vb'] - r['vth']) * 1e3:.1f} | {r['swing']:.3f}"
              + f" | {r['swing_b']:.3f} | {r['swing'] / r['vdd']:.3f} | {r['k']:.3f} | {r['ron']:.1f}"
              + f" | {r['rx'] * 1e3:.1f} | {r['rr'] * 1e3:.1f} | {r['gain']:.2f} |")


if __name__ == "__main__":
    main()
