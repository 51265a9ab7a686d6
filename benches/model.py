#!/usr/bin/env python3
"""Model bench: block runs at this corner, the conductance-train model at every
code, and one whole-circuit run of the transistors at the code the model picks."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunsub import deck, measure, model, spice, switch_law, switches, variant  # noqa: E402

F_LO = 1.21e9
T_LO = 1 / F_LO
F_2LO = 2 * F_LO
IF_BAND = [10e6 * k for k in range(1, 11)]
HARMONICS = 16
SAMPLES = 400
CODES = range(32)
CODE_WAVE = 16
# -40 dBm available a tone: 8.944 mV differential EMF, 4.472 mV a side
TONE = 4.472e-3
# The gate wave settles with the coupling capacitors' bias over some tens of ns
# (at ss -40 C its duty still falls by 0.4 % after 60 ns, design review LR-3), and
# with the swing loop's slow tail at ss 85 C a 120 ns run still moved the duty by
# 0.55 % between folds. It is read from the last ten LO periods of a 200 ns run,
# and the ten before must
# give every switch the same duty within FOLD_TOLERANCE_PCT, under a quarter of
# one code's duty step.
T_WAVE = 200e-9
FOLD_PERIODS = 10
FOLD_TOLERANCE_PCT = 0.1
T_HELD = 160e-9
WINDOW = (110e-9, 160e-9)
# the held run's direct duty: the last 60 LO periods (49.6 ns), the 20 MHz IF's
# period to within one 2LO period, so the duty's swing with the IF averages out
DIRECT_PERIODS = 60
CAP_VGS = np.round(np.arange(-0.4, 1.601, 0.1), 3)
EXPOSED = ["DP", "DN", "GLO", "GLOB"]

COMMON = """.include {header}
.include {netlist}
.include {top}
vdd vdd 0 {{vdd}}
"""

# the analog top with the code held by sources, comparator idle, LO as in every bench
TOP = """{bits}
vclk sclk 0 {clock}
rclk sclk clk 50
vcmp scmp 0 0
rcmp scmp cmp_en 50
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd 0 rfp rfn lop lon ifp ifn clk cmp_en d0 d1 d2 d3 d4 duty_hi dp dn glo glob bunsub_model
"""

LO = """vlop slop 0 sin(0 0.6325 {flo} 0 0 0)
vlon slon 0 sin(0 0.6325 {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50
"""

OP_DECK = """model: operating point at every code, LO at rest
""" + COMMON + TOP + """rlop lop 0 50
rlon lon 0 50
rsp rfp 0 50
rsn rfn 0 50
.control
set num_threads=1
option klu
{sweep}
.endc
.end
"""

WAVE_DECK = """model: gate wave at a fixed code, no RF
""" + COMMON + TOP + LO + """rsp rfp 0 50
rsn rfn 0 50
{control}"""

ENV_DECK = """model: RF environment of the RF nodes, switches held off
""" + COMMON + TOP + """rlop lop 0 50
rlon lon 0 50
vglo glo 0 {vs}
vglob glob 0 {vs}
* RF EMF, differential
vrfp srfp 0 dc 0 ac {{emf}}
vrfn srfn 0 dc 0 ac {{-emf}}
rsp srfp rfp 50
rsn srfn rfn 50
* IF drive from the mixer's IF source impedance (Norton form)
ridp dp s_ref {rif}
ridn dn s_ref {rif}
vsref s_ref 0 {vs}
iidp s_ref dp dc 0 ac {{drive}}
iidn s_ref dn dc 0 ac {{-drive}}
.param emf=1 drive=0
.control
set num_threads=1
set wr_singlescale
alter ridp = 1e12
alter ridn = 1e12
ac dec 100 5meg 25g
wrdata env_rf.txt v(dp) v(dn) v(rfp) v(rfn) v(ifp) v(ifn)
alterparam emf=0
alterparam drive=1
reset
alter ridp = {rif}
alter ridn = {rif}
ac dec 100 5meg 25g
wrdata env_if.txt v(dp) v(dn) v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
"""

HELD_DECK = """model: whole circuit with the code held, tones at 20 and 100 MHz IF
""" + COMMON + TOP + LO + """.param f2lo={f2lo} small={tone}
brfp srfp 0 v = small*(sin(2*pi*(f2lo+20e6)*time) + sin(2*pi*(f2lo+100e6)*time+1.3))
brfn srfn 0 v = -small*(sin(2*pi*(f2lo+20e6)*time) + sin(2*pi*(f2lo+100e6)*time+1.3))
rsp srfp rfp 50
rsn srfn rfn 50
{control}"""


def code_sources(code, vdd):
    return "\n".join(f"vd{k} sd{k} 0 {vdd if code >> k & 1 else 0}\nrd{k} sd{k} d{k} 50" for k in range(5))


def fold(t, v, t_end):
    """The FOLD_PERIODS LO periods before t_end averaged onto one."""
    return measure.fold_periods(t, v, T_LO, FOLD_PERIODS, t_end, SAMPLES)


def with_cost(control):
    """A transient's control block with ngspice's own cost printed after its tran."""
    lines = control.splitlines()
    trans = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(trans) != 1:
        raise SystemExit("the transient's control block holds no single tran line")
    return "\n".join(lines[:trans[0] + 1] + ["rusage all"] + lines[trans[0] + 1:]) + "\n"


COST = {"accepted_points": "Accepted timepoints", "rejected_points": "Rejected timepoints",
        "iterations": "Transient iterations", "cpu_s": "Transient analysis time"}


def cost(log):
    """ngspice's accepted and rejected time points, iterations and analysis time
    of the one transient in a log, from rusage all."""
    text = Path(log).read_text()
    found = {}
    for name, label in COST.items():
        values = re.findall(rf"^{label}(?: \(seconds\))? = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise SystemExit(f"{log}: rusage printed {label!r} {len(values)} times, expected once")
        found[name] = float(values[0])
    return found


def wave_duty(law_vgs, law, wave):
    """The model's duty of each switch from one folded wave, placed exactly
    (model.duty_fine), for comparing two folds."""
    return {key: model.duty_fine(model.conductance(law_vgs, g, wave[key[1]])) for key, g in law.items()}


def settled(early, late):
    """The largest change of a switch's duty from the earlier fold to the later;
    fails where it exceeds FOLD_TOLERANCE_PCT."""
    if not early or set(early) != set(late):
        raise SystemExit("the two folds' duties are not of the same switches")
    change = float(np.max([abs(early[key] - late[key]) for key in early]))  # a NaN stays a NaN
    if not change <= FOLD_TOLERANCE_PCT:
        end = T_WAVE * 1e9
        fold = FOLD_PERIODS * T_LO * 1e9
        raise SystemExit(f"the gate wave has not settled: a switch's duty at code {CODE_WAVE} moves by "
                         f"{change:.3f} % from the fold of {end - 2 * fold:.1f} to {end - fold:.1f} ns to that "
                         f"of {end - fold:.1f} to {end:.1f} ns, more than {FOLD_TOLERANCE_PCT} %; run the wave "
                         f"longer (T_WAVE)")
    return change


class Bench:
    def __init__(self):
        self.run = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        text = self.netlist.read_text()
        self.groups = switches.find_switches(text)
        top = (ROOT / "build" / "netlist" / "bunsub_top.spice").read_text()
        self.core = switches.instance_of(top, "core", "bunsub").lower()
        self.top = self.run / "top_model.spice"
        self.top.write_text(variant.expose_ports(top, "bunsub", "bunsub_model", EXPOSED))
        self.common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=self.netlist, top=self.top)

    def simulate(self, name, template, **values):
        (self.run / f"{name}.sp").write_text(template.format(**self.common, **values))
        return spice.run(f"{name}.sp", self.run)

    def switch_sizes(self):
        """(W, L) of every device of each switch, for the model's mismatch draws."""
        sizes = switches.device_sizes(self.netlist.read_text())
        return {key: [sizes[m] for m in members] for key, members in self.groups.items()}

    def gds_names(self, path):
        return switches.gds_vectors(self.groups, path)

    # block runs

    def operating_points(self):
        """VB and S at every code, from .op with the LO at rest."""
        steps = []
        for code in CODES:
            steps += [f"alter vd{k} dc = {self.vdd if code >> k & 1 else 0}" for k in range(5)]
            steps += ["op", f"echo code_{code}", "print v(xdut.vb) v(xdut.s)"]
        log = self.simulate("model_op", OP_DECK, bits=code_sources(0, self.vdd), clock=0,
                            sweep="\n".join(steps)).read_text()
        vb, vs = [], []
        for code in CODES:
            part = log.split(f"code_{code}\n", 1)
            if len(part) < 2:
                raise SystemExit(f"no operating point printed for code {code}")
            block = part[1].split("code_", 1)[0]
            vb.append(spice.printed_value(block, "v(xdut.vb)"))
            vs.append(spice.printed_value(block, "v(xdut.s)"))
        return np.array(vb), np.array(vs)

    def switch_law(self, vs):
        """Each switch's terminal conductance against V_GS (its current over 1 mV),
        and the RF node's capacitance against the gates' V_GS at 2.44 GHz."""
        sweep = []
        for vgs in CAP_VGS:
            sweep += [f"alter vglo dc = {vgs}", f"alter vglob dc = {vgs}",
                      f"ac lin 1 {F_2LO + 20e6} {F_2LO + 20e6}", "wrdata cap.txt i(vdp)"]
        law = switch_law.run(self.run, os.environ["SIGNOFF_HEADER"], self.netlist, self.groups, vs,
                             extra="set appendwrite\n" + "\n".join(sweep), name="model_law")
        freq, (current,) = spice.read_complex(self.run / "cap.txt", 1)
        if freq.size != CAP_VGS.size:
            raise SystemExit(f"cap.txt holds {freq.size} points, expected {CAP_VGS.size}")
        # the source's current flows out of DP, so the node's admittance is -i
        cap = -current.imag / (2 * math.pi * freq)
        return law, cap

    def direct_duties(self, law, t, wave, start, periods):
        """Each switch's duty from the terminal conductance that a run's gds gives."""
        names = self.gds_names(f"xdut.{self.core}")
        duties = {}
        for key, group in names.items():
            vgs = wave[f"v({key[1].lower()})"] - wave["v(xdut.s)"]
            conductance = law.terminal(key, sum(wave[n] for n in group), vgs)
            duties[key] = measure.duty_from_conductance(t, conductance, T_LO, start, periods)
        return duties

    def gate_wave(self, code, law):
        """V_GS of each phase over one LO period, folded from the last LO periods
        of the run and from those before them (the model takes the last), the
        duty that the same run gives over the last fold, and ngspice's cost."""
        names = self.gds_names(f"xdut.{self.core}")
        nodes = ["v(glo)", "v(glob)", "v(xdut.s)"]
        flat = [n for group in names.values() for n in group]
        saves = nodes + flat
        log = self.simulate("model_wave", WAVE_DECK, bits=code_sources(code, self.vdd), clock=0, flo=F_LO,
                            control=with_cost(deck.transient_control(" ".join(saves), T_WAVE, "wave.txt")))
        t, columns = spice.read_columns(self.run / "wave.txt", len(saves))
        wave = dict(zip(saves, columns))
        folds = []
        for end in (T_WAVE - FOLD_PERIODS * T_LO, T_WAVE):
            s = fold(t, wave["v(xdut.s)"], end)
            folds.append({"GLO": fold(t, wave["v(glo)"], end) - s, "GLOB": fold(t, wave["v(glob)"], end) - s})
        # the wave run has no RF, so the direct duty needs no whole IF period
        start = T_WAVE - FOLD_PERIODS * T_LO
        return folds, self.direct_duties(law, t, wave, start, FOLD_PERIODS), cost(log)

    def environment(self, vs, rif):
        self.simulate("model_env", ENV_DECK, bits=code_sources(CODE_WAVE, self.vdd), clock=0, vs=vs, rif=rif)
        freq, (dp_a, dn_a, rfp_a, rfn_a, _, _) = spice.read_complex(self.run / "env_rf.txt", 6)
        freq_b, (dp_b, dn_b, rfp_b, rfn_b, ifp_b, ifn_b) = spice.read_complex(self.run / "env_if.txt", 6)
        if freq.shape != freq_b.shape or np.any(freq != freq_b):
            raise SystemExit("the two environment runs have different frequencies")
        node_a, node_b = (dp_a - dn_a) / 2, (dp_b - dn_b) / 2
        y = 1 / node_b - 1 / rif
        beta = ((rfp_b - rfn_b) / 2) / node_b
        alpha = (rfp_a - rfn_a) / 2 - beta * node_a
        amp = (ifp_b - ifn_b) / (dp_b - dn_b)
        return freq, y, node_a * y, alpha, beta, amp

    def held(self, code, law):
        names = self.gds_names(f"xdut.{self.core}")
        nodes = ["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(glo)", "v(glob)", "v(xdut.s)"]
        flat = [n for group in names.values() for n in group]
        saves = nodes + flat
        log = self.simulate("model_held", HELD_DECK, bits=code_sources(code, self.vdd),
                            clock=f"pulse(0 {self.vdd} 0 1n 1n 24n 50n)", flo=F_LO, f2lo=F_2LO, tone=TONE,
                            control=with_cost(deck.transient_control(" ".join(saves), T_HELD, "held.txt")))
        t, columns = spice.read_columns(self.run / "held.txt", len(saves))
        wave = dict(zip(saves, columns))
        rf = wave["v(rfp)"] - wave["v(rfn)"]
        out = wave["v(ifp)"] - wave["v(ifn)"]
        gains = {f: measure.gain_db(measure.tone(t, out, f, *WINDOW), measure.tone(t, rf, F_2LO + f, *WINDOW))
                 for f in (20e6, 100e6)}
        # the RF is on here, so the direct duty is read over a whole IF period
        start = T_HELD - DIRECT_PERIODS * T_LO
        if start < WINDOW[0]:
            raise SystemExit("the held run's direct duty would start before its window")
        return gains, self.direct_duties(law, t, wave, start, DIRECT_PERIODS), cost(log)


def main():
    bench = Bench()

    # block runs
    vb, vs = bench.operating_points()
    if np.any(np.diff(vb - vs) <= 0):
        raise SystemExit("VB - S does not rise with every code")
    switch, cap = bench.switch_law(vs[CODE_WAVE])
    law_vgs, law = switch.vgs, switch.conductance
    (early, wave), direct_wave, wave_cost = bench.gate_wave(CODE_WAVE, switch)
    duty_early, duty_late = wave_duty(law_vgs, law, early), wave_duty(law_vgs, law, wave)
    print(f"wave_fold_early_duty_pct = {measure.worst_from_half(duty_early.values()):.3f}")
    print(f"wave_fold_late_duty_pct = {measure.worst_from_half(duty_late.values()):.3f}")
    print(f"wave_fold_change_mv = {max(np.abs(early[g] - wave[g]).max() for g in wave) * 1e3:.2f}")
    print(f"wave_fold_change_pct = {settled(duty_early, duty_late):.3f}")
    rif = 1 / np.mean(model.conductance(law_vgs, law[("DP", "GLO")], wave["GLO"])
                      + model.conductance(law_vgs, law[("DP", "GLOB")], wave["GLOB"]))
    freq, y, norton, alpha, beta, amp = bench.environment(vs[CODE_WAVE], rif)
    # the gates were held at V_GS = 0, where the switches still leak a little
    off = np.interp(0.0, law_vgs, law[("DP", "GLO")]) + np.interp(0.0, law_vgs, law[("DP", "GLOB")])
    env = model.Environment(freq, y - off, norton, alpha, beta, amp)
    mixer = model.Mixer(law_vgs, law, CAP_VGS, cap, vb, vs, wave, CODE_WAVE, env, bench.temp, F_LO, HARMONICS)

    # every code; gains are the differential IF output over the differential RF
    # at the pins, and g2lo is each RF node's pair at 2LO, one-sided and over its mean
    duties = {}
    print(f"{'code':>4} {'vb_minus_s_v':>12} {'duty_pct':>9} {'ron_ohm':>8} {'c_off_ff':>8} "
          f"{'gain_20mhz_db':>13} {'gain_10_100mhz_db':>17} {'g2lo_dp_ms':>10} {'g2lo_dn_ms':>10} "
          f"{'g2lo_dp_over_mean':>17} {'g2lo_dn_over_mean':>17}")
    for code in mixer.codes():
        duties[code] = measure.worst_from_half(mixer.duties(code).values())
        band = min(mixer.gain_db(code, f) for f in IF_BAND)
        g2lo = mixer.coefficients_2lo(code)
        print(f"{code:>4} {vb[code] - vs[code]:>12.4f} {duties[code]:>9.3f} {mixer.ron(code):>8.2f} "
              f"{mixer.c_off(code) * 1e15:>8.1f} {mixer.gain_db(code, 20e6):>13.3f} {band:>17.3f} "
              f"{g2lo['DP'][0] * 1e3:>10.3f} {g2lo['DN'][0] * 1e3:>10.3f} "
              f"{g2lo['DP'][1]:>17.4f} {g2lo['DN'][1]:>17.4f}")
    picked = model.nearest_code(duties)
    sizes = bench.switch_sizes()
    mixer.save(bench.run / "model_data.npz", picked=picked,
               **{f"sizes_{rf}_{gate}": np.array(value) for (rf, gate), value in sizes.items()})

    # transistors at the picked code
    gains, direct_held, held_cost = bench.held(picked, switch)
    model_20 = mixer.gain_db(picked, 20e6)
    model_100 = mixer.gain_db(picked, 100e6)
    g2lo = mixer.coefficients_2lo(picked)

    print(f"code = {picked}")
    print(f"cg_model_db = {model_20:.3f}")
    print(f"cg_transistor_db = {gains[20e6]:.3f}")
    print(f"cg_error_db = {abs(model_20 - gains[20e6]):.3f}")
    print(f"cg_100mhz_model_db = {model_100:.3f}")
    print(f"cg_100mhz_transistor_db = {gains[100e6]:.3f}")
    print(f"cg_100mhz_error_db = {abs(model_100 - gains[100e6]):.3f}")
    print(f"band_gain_model_db = {min(mixer.gain_db(picked, f) for f in IF_BAND):.3f}")
    # 3 dB below the model's gain at 20 MHz, from the RF pins to the IF output,
    # as the conversion bench reads bw_mhz from the transistors
    try:
        pole = mixer.if_pole(picked, 20e6)
    except model.ModelError as error:
        raise SystemExit(f"the model's IF pole at code {picked}: {error}")
    print(f"if_pole_mhz = {pole / 1e6:.2f}")
    for node in ("DP", "DN"):
        print(f"g2lo_{node.lower()}_ms = {g2lo[node][0] * 1e3:.3f}")
        print(f"g2lo_{node.lower()}_over_mean = {g2lo[node][1]:.4f}")
    print(f"duty_model_pct = {duties[picked]:.3f}")
    print(f"duty_direct_pct = {measure.worst_from_half(direct_held.values()):.3f}")
    print(f"duty_wave_code_model_pct = {duties[CODE_WAVE]:.3f}")
    print(f"duty_wave_code_direct_pct = {measure.worst_from_half(direct_wave.values()):.3f}")
    print(f"ron_ohm = {mixer.ron(picked):.2f}")
    print(f"gate_peak_vgs_v = {max(mixer.vgs(picked, gate).max() for gate in wave):.4f}")
    print(f"c_off_ff = {mixer.c_off(picked) * 1e15:.2f}")
    print(f"node_cap_extra_ff = {mixer.node_cap(picked)[0] * 1e15:.2f}")
    print(f"if_source_ohm = {rif:.2f}")
    print(f"amp_gain_20mhz_db = {20 * math.log10(abs(env.at('amp', 20e6))):.3f}")
    print(f"amp_gain_100mhz_db = {20 * math.log10(abs(env.at('amp', 100e6))):.3f}")
    print(f"switch_noise_nv_rthz = {math.sqrt(mixer.noise(picked, 20e6)) * 1e9:.3f}")

    # ngspice's own cost of the two transients, and the CPU of the whole bench
    for run, figures in (("wave", wave_cost), ("held", held_cost)):
        print(f"{run}_accepted_points = {figures['accepted_points']:.0f}")
        print(f"{run}_rejected_points = {figures['rejected_points']:.0f}")
        print(f"{run}_iterations = {figures['iterations']:.0f}")
        print(f"{run}_tran_cpu_s = {figures['cpu_s']:.1f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(u.ru_utime + u.ru_stime for u in used):.1f}")


if __name__ == "__main__":
    main()
