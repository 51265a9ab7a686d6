#!/usr/bin/env python3
"""Block run of the LO drive with the duty sensor: calibration from reset at each corner and
with the drive's tau moved by -30 % and +30 %."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunsub import measure, spice  # noqa: E402
from bunsub.sar_timing import RST_RISE, STROBES, T_END  # noqa: E402

F_LO = 1.21e9
T_LO = 1 / F_LO
CELLS = ["lo_buf", "lo_drv", "core", "duty_sensor", "bias_dac"]

# name: process, vdd, temp, res and cap corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typ"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ss_hot": ("ss", 1.71, 85, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
    "ff_hot": ("ff", 1.89, 85, "low"),
}
# case: corner, scale of the drive's series resistor R_S
CASES = {
    "tt": ("tt", 1.0),
    "ss_cold": ("ss_cold", 1.0),
    "ss_hot": ("ss_hot", 1.0),
    "ff_cold": ("ff_cold", 1.0),
    "ff_hot": ("ff_hot", 1.0),
    "tt_tau_m30": ("tt", 0.7),
    "tt_tau_p30": ("tt", 1.3),
}

# nets of the block run; a port not named here takes its own name in lower case
JOINS = {
    "lo_buf": {"LBA": "lia", "LBB": "lib"},
    "lo_drv": {"FA": "ia", "FB": "ib"},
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


def scaled_drive(text, scale):
    """lo_drv with R_S (the res_high_po between the inverter output and Cc) scaled in length."""
    lines = text.splitlines()
    caps = set()
    for line in lines:
        words = line.split()
        if words and "cap_mim" in line and len(words) > 2:
            caps.update(words[1:3])
    count = 0
    for k, line in enumerate(lines):
        words = line.split()
        if words and "res_high_po" in line and (words[1] in caps or words[2] in caps):
            if "GLO" in (words[1], words[2]) or "GLOB" in (words[1], words[2]):
                continue
            length = float(re.search(r"\bL=([0-9.]+)", line)[1])
            lines[k] = re.sub(r"\bL=[0-9.]+", f"L={length * scale:.4g}", line)
            count += 1
    if count != 2:
        raise SystemExit(f"found {count} series resistors in lo_drv, expected 2")
    return "\n".join(lines) + "\n"


def deck(case, folder, netlists):
    corner, scale = CASES[case]
    texts = {cell: (netlists / f"{cell}.spice").read_text() for cell in CELLS}
    (folder / "lo_drv.spice").write_text(scaled_drive(texts["lo_drv"], scale))
    drive = (ROOT / "benches" / "drive.inc").read_text().replace("$ROOT/build/rtl/sar_cal.vvp", "./sar_cal.vvp")
    gds = [f"@m.xcore.xm{k}.msky130_fd_pr__nfet_01v8[gds]" for k in range(1, 5)]
    nodes = ["v(glo)", "v(glob)", "v(vb)", "v(s)", "v(rx)", "v(rr)", "v(xsen.vf)", "v(xsen.vt)",
             "v(xcore.rga)", "v(xdac.t0)", "v(done)", "v(duty_hi)"] + [f"v(d{k})" for k in range(4, -1, -1)]
    saves = nodes + gds
    includes = "\n".join(f".include {folder / 'lo_drv.spice' if cell == 'lo_drv' else netlists / (cell + '.spice')}"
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

.control
set num_threads=1
set wr_singlescale
save {" ".join(saves)}
option klu
tran 20p {T_END} 0 20p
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


def threshold(folder, vdd):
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
    return measure_case(case, folder, saves)


def measure_case(case, folder, saves):
    vdd = CORNERS[CASES[case][0]][1]
    t, columns = spice.read_columns(folder / "drive_sensor.txt", len(saves))
    wave = dict(zip(saves, columns))
    high = np.nonzero(wave["v(done)"] > vdd / 2)[0]
    if high.size == 0:
        raise SystemExit(f"{case}: DONE never rose")
    t_done = t[high[0]]
    code = sum(1 << k for k in range(5) if wave[f"v(d{k})"][-1] > vdd / 2)

    # duty of each switch, 10 LO periods from 50 ns after DONE
    start = t_done + 50e-9
    gds = [wave[f"@m.xcore.xm{k}.msky130_fd_pr__nfet_01v8[gds]"] for k in range(1, 5)]
    duties = [measure.duty_from_gds(t, g, T_LO, start, 10) for g in gds]

    def mean(name, t0, t1):
        part = (t >= t0) & (t <= t1)
        return float(np.mean(wave[name][part]))

    window = (start, start + 10 * T_LO)
    node_s = mean("v(s)", *window)
    vb = mean("v(vb)", *window)
    foot = mean("v(xdac.t0)", *window)
    vth = threshold(folder, vdd) - vdd / 2 + node_s
    swing = measure.cycle_swing(t, wave["v(glo)"], T_LO, *window)
    swing_ref = measure.cycle_swing(t, wave["v(xcore.rga)"], T_LO, *window)

    # sensor gain: VF - VT against duty, each averaged over the 10 LO periods ahead of the
    # strobes of bits 2, 1 and 0, whose codes lie near the trip
    points = []
    for bit, at in STROBES.items():
        if bit > 2:
            continue
        t0 = at - 10 * T_LO - 0.5e-9
        duty = np.mean([measure.duty_from_gds(t, g, T_LO, t0, 10) for g in gds[:2]])
        diff = mean("v(xsen.vf)", t0, t0 + 10 * T_LO) - mean("v(xsen.vt)", t0, t0 + 10 * T_LO)
        points.append((duty, diff))
    duty_points, diff_points = np.array(points).T
    gain = np.polyfit(duty_points, diff_points, 1)[0] if np.ptp(duty_points) > 0.5 else float("nan")

    return {
        "case": case, "code": code, "duties": duties, "vb": vb, "vth": vth, "foot": foot,
        "swing": float(np.mean(swing)), "k": float(np.mean(swing_ref) / np.mean(swing)),
        "rx": mean("v(rx)", *window) - node_s, "rr": mean("v(rr)", *window) - node_s,
        "gain": gain * 1e3, "done_ns": (t_done - RST_RISE) * 1e9,
    }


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

    print("| case | code | duty M1 | duty M2 | duty M3 | duty M4 | worst from 50 | VB - Vth (mV) "
          "| DAC foot - Vth (mV) | GLO pp (V) | k | RX - S (mV) | RR - S (mV) | gain (mV/%) |")
    print("|---" * 14 + "|")
    for r in results:
        worst = max(r["duties"], key=lambda d: abs(d - 50))
        print(f"| {r['case']} | {r['code']} | " + " | ".join(f"{d:.2f}" for d in r["duties"])
              + f" | {worst:.2f} | {(r['vb'] - r['vth']) * 1e3:.1f} | {(r['foot'] - r['vth']) * 1e3:.1f}"
              + f" | {r['swing']:.3f} | {r['k']:.3f} | {r['rx'] * 1e3:.1f} | {r['rr'] * 1e3:.1f} | {r['gain']:.2f} |")


if __name__ == "__main__":
    main()
