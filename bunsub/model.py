"""Resistive-mixer model: each switch is a periodic conductance g(t), and the
RF node is solved at every LO sideband with the Fourier coefficients of g(t)
(the conversion matrix of a shunt FET mixer)."""

import math

import numpy as np

from bunsub import measure

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """The model cannot be formed from the data it was given."""


# Fourier coefficients

def coefficients(samples, harmonics):
    """c_k for k = -harmonics..harmonics of one period sampled on a uniform grid
    (endpoint left out), with g(t) = sum c_k exp(j k w t) and t = 0 at the first sample."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 2 * harmonics + 1:
        raise ModelError(f"need at least {2 * harmonics + 1} samples a period, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ModelError("period holds a NaN or infinity")
    n = np.arange(x.size)
    k = np.arange(-harmonics, harmonics + 1)
    return (x[None, :] * np.exp(-2j * np.pi * np.outer(k, n) / x.size)).mean(axis=1)


def one_sided(samples, k):
    """Signed, phase-referenced amplitude of harmonic k: 2 c_k, whose real part is
    the cosine term about t = 0."""
    if k < 1:
        raise ModelError("one-sided amplitude needs a harmonic of 1 or more")
    return 2.0 * coefficients(samples, k)[-1]


# conductance train

def conductance(law_vgs, law_g, vgs):
    """Conductance of a switch at each instant, from its quasi-static law g(V_GS)."""
    law_vgs = np.asarray(law_vgs, dtype=float)
    law_g = np.asarray(law_g, dtype=float)
    if law_vgs.size < 2 or law_vgs.shape != law_g.shape or np.any(np.diff(law_vgs) <= 0):
        raise ModelError("the switch law needs rising V_GS points with one conductance each")
    if not (np.all(np.isfinite(law_g)) and np.all(law_g >= 0)):
        raise ModelError("the switch law holds a negative or non-finite conductance")
    vgs = np.asarray(vgs, dtype=float)
    if vgs.min() < law_vgs[0] or vgs.max() > law_vgs[-1]:
        raise ModelError(f"V_GS {vgs.min():.3f} to {vgs.max():.3f} V lies outside the law "
                         f"({law_vgs[0]:.3f} to {law_vgs[-1]:.3f} V)")
    return np.interp(vgs, law_vgs, law_g)


def duty(g, lo_period):
    """Duty of one switch's g over one LO period, as the calibration bench reads it:
    the time above half the peak over the 2LO period, in percent (on that bench's
    grid of 2000 points a period, so in steps of 0.1 %)."""
    g = np.asarray(g, dtype=float)
    t = np.arange(g.size + 1) * lo_period / g.size
    return measure.duty_from_conductance(t, np.append(g, g[0]), lo_period, 0.0, 1)


def duty_fine(g):
    """The same duty with no grid: g is joined linearly between its samples (as
    duty() joins them) and each crossing of half the peak is placed exactly, so
    two waves can be compared far below duty()'s 0.1 % step."""
    g = np.asarray(g, dtype=float)
    if g.ndim != 1 or g.size < 2 or not np.all(np.isfinite(g)):
        raise ModelError("a period of two or more finite samples is needed")
    if not g.max() > 0:
        raise ModelError("the switch never conducts")
    # each interval runs from a sample (a above the level) to the next (b)
    a = g - 0.5 * g.max()
    b = np.roll(a, -1)
    share = ((a > 0) & (b > 0)).astype(float)
    crossed = (a > 0) != (b > 0)
    meet = a[crossed] / (a[crossed] - b[crossed])        # where the line meets the level
    share[crossed] = np.where(a[crossed] > 0, meet, 1.0 - meet)
    return 100.0 * 2.0 * float(share.mean())


def coefficient_2lo(g):
    """The 2LO term of a pair's train (one LO period of samples): its one-sided
    amplitude |2 c_2| in siemens, and that over the mean conductance c_0. An
    ideal pair of 25 % pulses of g_on gives 2 g_on / pi and 4 / pi."""
    c = coefficients(g, 2)
    mean, amplitude = c[2].real, 2.0 * abs(c[4])
    if not mean > 0:
        raise ModelError("the train never conducts")
    return amplitude, amplitude / mean


# the RF environment of one RF node

class Environment:
    """Everything at one RF node but the switch conductances, from .ac runs.

    freqs are positive; y is the node's admittance to the channel node, norton
    the current that one volt of RF EMF drives into the shorted node, alpha and
    beta give the RF pin voltage as alpha + beta * v(node) per volt of EMF, and
    amp the differential IF output per differential volt across the RF nodes."""

    def __init__(self, freqs, y, norton, alpha, beta, amp):
        self.freqs = np.asarray(freqs, dtype=float)
        arrays = [np.asarray(a, dtype=complex) for a in (y, norton, alpha, beta, amp)]
        if self.freqs.ndim != 1 or self.freqs.size < 2 or np.any(np.diff(self.freqs) <= 0):
            raise ModelError("environment frequencies must rise")
        if any(a.shape != self.freqs.shape for a in arrays) or not all(np.all(np.isfinite(a)) for a in arrays):
            raise ModelError("environment arrays must match the frequencies and be finite")
        self.y, self.norton, self.alpha, self.beta, self.amp = arrays

    def at(self, name, freq):
        """A quantity at a frequency of either sign; a negative one is the conjugate."""
        values = getattr(self, name)
        f = abs(freq)
        if f < self.freqs[0] * (1 - 1e-9) or f > self.freqs[-1] * (1 + 1e-9):
            raise ModelError(f"{f:.4g} Hz lies outside the environment's "
                             f"{self.freqs[0]:.4g} to {self.freqs[-1]:.4g} Hz")
        x = np.log(self.freqs)
        value = np.interp(math.log(f), x, values.real) + 1j * np.interp(math.log(f), x, values.imag)
        return value if freq >= 0 else np.conj(value)


def sidebands(f_if, f_lo, harmonics):
    """Frequencies f_IF + n f_LO for n = -harmonics..harmonics."""
    return f_if + np.arange(-harmonics, harmonics + 1) * f_lo


def conversion_matrix(c, harmonics):
    """G[n, m] = c_(n-m) over sidebands -harmonics..harmonics, from c_k for
    k = -2 harmonics..2 harmonics."""
    c = np.asarray(c, dtype=complex)
    if c.size != 4 * harmonics + 1:
        raise ModelError(f"need {4 * harmonics + 1} coefficients for {harmonics} sidebands")
    n = np.arange(-harmonics, harmonics + 1)
    return c[(n[:, None] - n[None, :]) + 2 * harmonics]


def node_impedance(g, env, f_if, f_lo, harmonics, extra_c=0.0):
    """Z = (Y_env + j w C_extra + G)^-1 over the sidebands, for one RF node whose
    switches sum to g (one LO period, uniform samples)."""
    freqs = sidebands(f_if, f_lo, harmonics)
    y = np.array([env.at("y", f) for f in freqs]) + 2j * np.pi * freqs * extra_c
    matrix = np.diag(y) + conversion_matrix(coefficients(g, 2 * harmonics), harmonics)
    return np.linalg.inv(matrix)


def node_voltages(g, env, f_if, f_lo, harmonics, rf_sideband=2, extra_c=0.0):
    """Sideband voltages of one RF node for one volt of EMF at f_IF + rf_sideband f_LO."""
    z = node_impedance(g, env, f_if, f_lo, harmonics, extra_c)
    drive = np.zeros(2 * harmonics + 1, dtype=complex)
    drive[harmonics + rf_sideband] = env.at("norton", f_if + rf_sideband * f_lo)
    return z @ drive


def conversion_gain(g_p, g_n, env, f_if, f_lo, harmonics, rf_sideband=2, extra_c=(0.0, 0.0)):
    """Differential IF output over differential RF at the pins, for a differential
    EMF, with the two RF nodes' own conductance trains (the channel node is the
    differential ground). Returns the complex ratio."""
    f_rf = f_if + rf_sideband * f_lo
    v_p = node_voltages(g_p, env, f_if, f_lo, harmonics, rf_sideband, extra_c[0])
    v_n = node_voltages(g_n, env, f_if, f_lo, harmonics, rf_sideband, extra_c[1])
    out = env.at("amp", f_if) * (v_p[harmonics] + v_n[harmonics])
    pins = 2 * env.at("alpha", f_rf) + env.at("beta", f_rf) * (v_p[harmonics + rf_sideband]
                                                                + v_n[harmonics + rf_sideband])
    if abs(pins) == 0:
        raise ModelError("no RF at the pins")
    return out / pins


def switch_noise(g_p, g_n, env, f_if, f_lo, harmonics, temperature, extra_c=(0.0, 0.0)):
    """Output noise (V^2/Hz, one-sided) at f_IF from the switches' thermal noise.

    A conductance g(t) in equilibrium makes a cyclostationary current whose
    sideband correlation is 4kT c_(n-m); each node maps it to its IF voltage
    through the row of Z at the IF sideband, and the amplifier takes the
    difference of the two uncorrelated nodes."""
    total = 0.0
    for g, c_extra in zip((g_p, g_n), extra_c):
        z = node_impedance(g, env, f_if, f_lo, harmonics, c_extra)
        correlation = 4 * BOLTZMANN * temperature * conversion_matrix(coefficients(g, 2 * harmonics), harmonics)
        row = z[harmonics]
        total += float(np.real(row @ correlation @ np.conj(row)))
    return abs(env.at("amp", f_if)) ** 2 * total


def minus_3db_frequency(gain_db, f_ref, f_max, steps_per_octave=8, tolerance=1e-6):
    """Lowest frequency above f_ref at which gain_db(f) first falls 3 dB below
    gain_db(f_ref), as the conversion bench reads its bandwidth: a scan upward in
    steps of 1/steps_per_octave of an octave brackets the first tone below the
    level, and bisection in log f finds the crossing to a relative tolerance.
    Returns the frequency and the reference gain."""
    if not 0 < f_ref < f_max:
        raise ModelError(f"need 0 < f_ref < f_max, got {f_ref:g} and {f_max:g} Hz")

    def at(f):
        value = float(gain_db(f))
        if not math.isfinite(value):
            raise ModelError(f"gain at {f:.4g} Hz is not finite")
        return value

    reference = at(f_ref)
    level = reference - 3.0
    low = f_ref
    while True:
        high = min(low * 2 ** (1 / steps_per_octave), f_max)
        if at(high) < level:
            break
        if high >= f_max:
            raise ModelError(f"gain stays within 3 dB of {reference:.3f} dB up to {f_max:.4g} Hz")
        low = high
    while high / low - 1 > tolerance:
        middle = math.sqrt(low * high)
        if at(middle) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), reference


# mismatch

def threshold_sigma(width, length, slope=3.356e-3):
    """Standard deviation (V) of one kit nfet_01v8's threshold, from the kit's
    matching constant and its width and length corrections (um)."""
    if not (width > 0 and length > 0):
        raise ModelError("width and length must be positive")
    shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return slope * shape / math.sqrt(width * length)


# the model at one corner

class Mixer:
    """The mixer at one corner, from its block runs: the switch laws g(V_GS) (terminal conductance),
    the RF node's capacitance against V_GS, VB and S at every code, the gate
    wave of each phase at one code, and the RF environment."""

    def __init__(self, law_vgs, law, cap_vgs, cap, vb, vs, wave, code_wave, env, temperature,
                 f_lo, harmonics):
        self.law_vgs, self.law = np.asarray(law_vgs, dtype=float), law
        self.cap_vgs, self.cap = np.asarray(cap_vgs, dtype=float), np.asarray(cap, dtype=float)
        self.vb, self.vs = np.asarray(vb, dtype=float), np.asarray(vs, dtype=float)
        self.wave, self.code_wave, self.env = wave, code_wave, env
        self.temperature, self.f_lo, self.harmonics = temperature, f_lo, harmonics
        if self.vb.ndim != 1 or self.vb.shape != self.vs.shape or not 0 <= code_wave < self.vb.size:
            raise ModelError("VB and S must be given at every code, the wave's code among them")
        if not (np.all(np.isfinite(self.vb)) and np.all(np.isfinite(self.vs))):
            raise ModelError("VB or S holds a NaN or infinity")
        if set(wave) != set(gate for _, gate in law):
            raise ModelError("every gate in the switch laws needs its wave")
        waves = [np.asarray(w, dtype=float) for w in wave.values()]
        if len({w.shape for w in waves}) != 1 or waves[0].ndim != 1 or not all(np.all(np.isfinite(w)) for w in waves):
            raise ModelError("the gates' waves must be finite periods of one length")
        if (self.cap_vgs.ndim != 1 or self.cap_vgs.size < 2 or self.cap.shape != self.cap_vgs.shape
                or np.any(np.diff(self.cap_vgs) <= 0) or not np.all(np.isfinite(self.cap))):
            raise ModelError("the capacitance needs rising V_GS points with one finite value each")

    def codes(self):
        return range(self.vb.size)

    def vgs(self, code, gate):
        """The wave's V_GS moved by the code's step in VB - S from the wave's own code."""
        shift = (self.vb[code] - self.vs[code]) - (self.vb[self.code_wave] - self.vs[self.code_wave])
        return self.wave[gate] + shift

    def switches(self, code, thresholds=None):
        """g(t) of each switch; thresholds moves a switch's threshold by a voltage."""
        thresholds = thresholds or {}
        return {key: conductance(self.law_vgs, self.law[key], self.vgs(code, key[1]) - thresholds.get(key, 0.0))
                for key in self.law}

    def trains(self, code, thresholds=None):
        """Summed conductance of the two switches on each RF node, (DP, DN)."""
        g = self.switches(code, thresholds)
        nodes = sorted({rf for rf, _ in self.law})
        if nodes != ["DN", "DP"]:
            raise ModelError(f"expected switches on DP and DN, got {nodes}")
        return tuple(sum(value for (rf, _), value in g.items() if rf == node) for node in ("DP", "DN"))

    def capacitance(self, vgs):
        """The RF node's capacitance with both gates of DP at vgs (read, not extrapolated)."""
        vgs = np.asarray(vgs, dtype=float)
        if vgs.min() < self.cap_vgs[0] or vgs.max() > self.cap_vgs[-1]:
            raise ModelError(f"V_GS {vgs.min():.3f} to {vgs.max():.3f} V lies outside the capacitance's "
                             f"{self.cap_vgs[0]:.3f} to {self.cap_vgs[-1]:.3f} V")
        return np.interp(vgs, self.cap_vgs, self.cap)

    def node_cap(self, code):
        """Mean extra capacitance at an RF node over the LO period, against the
        environment's switches held at V_GS = 0. The capacitance was read with
        both gates of DP together, so each gate's wave takes half of it."""
        gates = sorted(self.wave)
        samples = [self.capacitance(self.vgs(code, gate)) / 2 for gate in gates]
        extra = float(np.mean(sum(samples)) - self.capacitance(0.0))
        return extra, extra

    def duties(self, code, thresholds=None):
        period = 1 / self.f_lo
        return {key: duty(g, period) for key, g in self.switches(code, thresholds).items()}

    def gain(self, code, f_if, thresholds=None):
        g_p, g_n = self.trains(code, thresholds)
        return conversion_gain(g_p, g_n, self.env, f_if, self.f_lo, self.harmonics, extra_c=self.node_cap(code))

    def gain_db(self, code, f_if, thresholds=None):
        return 20 * math.log10(abs(self.gain(code, f_if, thresholds)))

    def noise(self, code, f_if):
        g_p, g_n = self.trains(code)
        return switch_noise(g_p, g_n, self.env, f_if, self.f_lo, self.harmonics, self.temperature + 273.15,
                            extra_c=self.node_cap(code))

    def coefficients_2lo(self, code):
        """The 2LO term of each RF node's pair, {node: (|2 c_2| in S, |2 c_2| / c_0)}."""
        return dict(zip(("DP", "DN"), (coefficient_2lo(g) for g in self.trains(code))))

    def if_pole(self, code, f_ref=20e6, f_max=None):
        """The model's own IF -3 dB frequency: where the gain from the differential
        RF at the pins to the differential IF output first falls 3 dB below its
        value at f_ref, searched up to f_max (by default 0.45 f_LO, below f_LO / 2,
        where the IF meets the mirror of its neighbour sideband f_IF - f_LO)."""
        f_max = 0.45 * self.f_lo if f_max is None else f_max
        return minus_3db_frequency(lambda f: self.gain_db(code, f), f_ref, f_max)[0]

    def ron(self, code):
        """On-resistance at the conductance peak, the highest of the switches."""
        return max(1 / g.max() for g in self.switches(code).values())

    def c_off(self, code):
        """Half the RF node's capacitance with both switches at the wave's trough."""
        trough = min(self.vgs(code, gate).min() for gate in self.wave)
        return float(self.capacitance(trough)) / 2

    # saving and loading the block-run data

    def save(self, path, **extra):
        np.savez(path, law_vgs=self.law_vgs, cap_vgs=self.cap_vgs, cap=self.cap, vb=self.vb, vs=self.vs,
                 code_wave=self.code_wave, temperature=self.temperature, f_lo=self.f_lo,
                 harmonics=self.harmonics, env_freqs=self.env.freqs, env_y=self.env.y,
                 env_norton=self.env.norton, env_alpha=self.env.alpha, env_beta=self.env.beta,
                 env_amp=self.env.amp, laws=np.array([f"{rf}_{gate}" for rf, gate in self.law]),
                 **{f"law_{rf}_{gate}": g for (rf, gate), g in self.law.items()},
                 **{f"wave_{gate}": w for gate, w in self.wave.items()}, **extra)

    @classmethod
    def load(cls, path):
        try:
            data = np.load(path)
            env = Environment(data["env_freqs"], data["env_y"], data["env_norton"], data["env_alpha"],
                              data["env_beta"], data["env_amp"])
            law = {tuple(name.split("_")): data[f"law_{name}"] for name in data["laws"]}
            wave = {gate: data[f"wave_{gate}"] for _, gate in law}
            return cls(data["law_vgs"], law, data["cap_vgs"], data["cap"], data["vb"], data["vs"], wave,
                       int(data["code_wave"]), env, float(data["temperature"]), float(data["f_lo"]),
                       int(data["harmonics"])), data
        except (OSError, KeyError, ValueError) as error:
            raise ModelError(f"cannot read the model's data from {path}: {error}")


def nearest_code(duties):
    """The code whose duty is nearest 50 %, from {code: duty}; ties go to the lower code."""
    if not duties:
        raise ModelError("no duties given")
    return min(sorted(duties), key=lambda code: abs(duties[code] - 50.0))


def switch_thresholds(sizes, rng):
    """One draw of each switch's threshold shift, from its devices' own draws
    weighted by width: {switch: [(w, l), ...]} -> {switch: volts}."""
    shifts = {}
    for key in sorted(sizes):
        fingers = sizes[key]
        if not fingers:
            raise ModelError(f"switch {key} has no devices")
        draws = [rng.normal(0.0, threshold_sigma(w, l)) for w, l in fingers]
        widths = [w for w, _ in fingers]
        shifts[key] = float(np.dot(draws, widths) / sum(widths))
    return shifts
