"""The Mixer class and the IF pole on synthetic block runs whose answers are known:
a law gds = k (V_GS - V_T) above V_T, a cosine gate wave, VB and S that step by
different amounts per code, and a capacitance with a kink at V_T."""

import math

import numpy as np
import pytest

from bunsub import measure, model
from bunsub.model import ModelError

F_LO = 1.21e9
SAMPLES = 2000
THETA = 2 * np.pi * np.arange(SAMPLES) / SAMPLES

# the switch law: threshold and slope of each switch (DN's switches half as wide)
V_T = 0.5
LAW_VGS = np.round(np.arange(-1.0, 2.0001, 0.001), 6)
SLOPE = {("DP", "GLO"): 0.10, ("DP", "GLOB"): 0.10, ("DN", "GLO"): 0.05, ("DN", "GLOB"): 0.05}

# VB and S per code: VB - S rises by 6 mV a code, VB alone by 10 mV
CODES = 32
CODE_WAVE = 10
VB = 1.20 + 0.010 * np.arange(CODES)
VS = 0.60 + 0.004 * np.arange(CODES)
SHIFT = 0.006

# the wave at CODE_WAVE: GLO = M + A cos, GLOB = M - A cos
M, A = 0.35, 0.35

# the RF node's capacitance with both gates at V_GS: C0 + C2 V + C1 (V - V_T)+
CAP_VGS = np.round(np.arange(-1.0, 2.0001, 0.1), 6)
C0, C1, C2 = 100e-15, 60e-15, 20e-15


def ideal_environment(amp_pole=None, r_source=50.0):
    freqs = np.logspace(6, 11, 600)
    ones = np.ones(freqs.size)
    amp = ones if amp_pole is None else 1 / (1 + 1j * freqs / amp_pole)
    return model.Environment(freqs, ones / r_source, ones / r_source, 0 * ones, ones, amp)


def mixer(env=None, cap_slopes=(C1, C2), **changes):
    c1, c2 = cap_slopes
    args = dict(law_vgs=LAW_VGS, law={key: k * np.maximum(LAW_VGS - V_T, 0) for key, k in SLOPE.items()},
                cap_vgs=CAP_VGS, cap=C0 + c2 * CAP_VGS + c1 * np.maximum(CAP_VGS - V_T, 0), vb=VB, vs=VS,
                wave={"GLO": M + A * np.cos(THETA), "GLOB": M - A * np.cos(THETA)}, code_wave=CODE_WAVE,
                env=env or ideal_environment(), temperature=27.0, f_lo=F_LO, harmonics=16)
    args.update(changes)
    return model.Mixer(**args)


def overdrive(code):
    """Mean V_GS minus V_T at a code: m in g = k (m + A cos)+."""
    return M + SHIFT * (code - CODE_WAVE) - V_T


def closed_duty(code):
    # above half the peak k (m + A) where cos = (A - m) / 2A, for 2 acos(.) of the LO's 2 pi
    m = overdrive(code)
    return 200 * math.acos((A - m) / (2 * A)) / math.pi


# the shift per code

def test_a_code_moves_the_wave_by_its_step_in_vb_minus_s():
    mix = mixer()
    for code in (0, CODE_WAVE, 31):
        for gate, wave in (("GLO", M + A * np.cos(THETA)), ("GLOB", M - A * np.cos(THETA))):
            assert mix.vgs(code, gate) == pytest.approx(wave + SHIFT * (code - CODE_WAVE), abs=1e-12)


# duty, R_on and the trains

def test_duty_per_code_against_the_closed_form():
    mix = mixer()
    for code in (0, CODE_WAVE, 31):
        for key, value in mix.duties(code).items():
            assert value == pytest.approx(closed_duty(code), abs=0.11), (code, key)
    expected = min(range(CODES), key=lambda code: abs(closed_duty(code) - 50))
    assert abs(closed_duty(expected) - 50) < 0.2 < abs(closed_duty(expected + 1) - 50)
    duties = {code: measure.worst_from_half(mix.duties(code).values()) for code in mix.codes()}
    assert model.nearest_code(duties) == expected
    # the fine duty of every switch agrees with the closed form to far below the 0.1 % grid
    for key, g in mix.switches(31).items():
        assert model.duty_fine(g) == pytest.approx(closed_duty(31), abs=0.005), key


def test_ron_is_the_weakest_switch_at_the_peak():
    mix = mixer()
    for code in (0, CODE_WAVE, 31):
        peak = overdrive(code) + A
        assert mix.ron(code) == pytest.approx(1 / (0.05 * peak), rel=1e-9)


def test_trains_sum_each_nodes_pair():
    mix = mixer()
    dp, dn = mix.trains(CODE_WAVE)
    glo = np.maximum(overdrive(CODE_WAVE) + A * np.cos(THETA), 0)
    glob = np.maximum(overdrive(CODE_WAVE) - A * np.cos(THETA), 0)
    assert dp == pytest.approx(0.10 * (glo + glob), abs=1e-12)
    assert dn == pytest.approx(0.05 * (glo + glob), abs=1e-12)


def test_pair_coefficient_of_a_clipped_cosine():
    # g = k A (cos - cos phi)+ with cos phi = -m / A: the classic conduction-angle terms;
    # the pair's 2LO terms add, so the pair has 2 a_2 over a mean of 2 a_0 / 2
    mix = mixer()
    for code in (0, CODE_WAVE, 31):
        phi = math.acos(-overdrive(code) / A)
        a2 = (A / math.pi) * (math.sin(phi) + math.sin(3 * phi) / 3 - math.cos(phi) * math.sin(2 * phi))
        mean = (A / math.pi) * (math.sin(phi) - phi * math.cos(phi))
        coefficients = mix.coefficients_2lo(code)
        for node, k in (("DP", 0.10), ("DN", 0.05)):
            assert coefficients[node][0] == pytest.approx(2 * k * a2, rel=1e-4)
            assert coefficients[node][1] == pytest.approx(a2 / mean, rel=1e-4)


# capacitance (in farads, far below pytest.approx's default absolute tolerance, so abs=0)

def test_node_capacitance_is_the_mean_over_the_wave_less_the_gates_off_value():
    # each gate takes half the two-gate capacitance; the mean of (m + A cos)+ is
    # (m acos(-m / A) + sqrt(A^2 - m^2)) / pi, and the linear term averages to its mean V_GS
    mix = mixer()
    for code in (0, CODE_WAVE, 31):
        m = overdrive(code)
        kink = (m * math.acos(-m / A) + math.sqrt(A ** 2 - m ** 2)) / math.pi
        expected = C2 * (m + V_T) + C1 * kink
        assert mix.node_cap(code) == pytest.approx((expected, expected), rel=1e-4, abs=0)


def test_c_off_is_half_the_capacitance_at_the_trough():
    mix = mixer()
    for code in (0, CODE_WAVE, 31):
        trough = M + SHIFT * (code - CODE_WAVE) - A
        assert mix.c_off(code) == pytest.approx((C0 + C2 * trough) / 2, rel=1e-9, abs=0)


# saving and loading

def test_saved_mixer_reads_back_the_same(tmp_path):
    mix = mixer()
    mix.save(tmp_path / "data.npz", picked=CODE_WAVE)
    loaded, data = model.Mixer.load(tmp_path / "data.npz")
    assert int(data["picked"]) == CODE_WAVE
    assert loaded.duties(3) == mix.duties(3)
    assert loaded.gain_db(3, 20e6) == pytest.approx(mix.gain_db(3, 20e6), abs=1e-12)
    assert loaded.node_cap(3) == mix.node_cap(3)


# the IF pole

def first_order_3db(pole, reference):
    # |H(f)|^2 = 1 / (1 + (f / pole)^2), 3.0 dB below its value at the reference, as the
    # conversion bench's bw_mhz
    return pole * math.sqrt((1 + (reference / pole) ** 2) * 10 ** 0.3 - 1)


def test_if_pole_of_a_first_order_network():
    # ideal switches on a resistive source, so the IF is flat but for the amplifier's
    # single RC pole: the model's -3 dB frequency is known exactly
    pole = 60e6
    mix = mixer(env=ideal_environment(amp_pole=pole), cap_slopes=(0.0, 0.0))
    expected = first_order_3db(pole, 20e6)
    assert expected == pytest.approx(1.1032 * pole, rel=1e-4)     # not the pole itself: 20 MHz is the reference
    assert mix.if_pole(CODE_WAVE, 20e6) == pytest.approx(expected, rel=1e-4)
    assert mix.if_pole(31, 20e6) == pytest.approx(expected, rel=1e-4)


def test_minus_3db_search_on_a_known_function():
    pole = 150e6
    gain = lambda f: -10 * math.log10(1 + (f / pole) ** 2)  # noqa: E731
    found, reference = model.minus_3db_frequency(gain, 20e6, 600e6)
    assert reference == pytest.approx(gain(20e6))
    assert found == pytest.approx(first_order_3db(pole, 20e6), rel=1e-5)
    # a peak before the fall does not stop the search at the first rise
    peaked = lambda f: gain(f) + 2 * math.exp(-((f - 60e6) / 10e6) ** 2)  # noqa: E731
    assert model.minus_3db_frequency(peaked, 20e6, 600e6)[0] == pytest.approx(
        first_order_3db(pole, 20e6), rel=1e-5)


def test_if_pole_fails_where_it_cannot_be_found():
    flat = mixer()
    with pytest.raises(ModelError):
        flat.if_pole(CODE_WAVE, 20e6)
    with pytest.raises(ModelError):
        model.minus_3db_frequency(lambda f: 0.0, 20e6, 10e6)
    with pytest.raises(ModelError):
        model.minus_3db_frequency(lambda f: float("nan"), 20e6, 600e6)


# garbled block runs

def test_garbled_block_runs_fail():
    with pytest.raises(ModelError):
        mixer(vs=VS[:-1])
    with pytest.raises(ModelError):
        mixer(code_wave=CODES)
    bad = VS.copy()
    bad[4] = np.nan
    with pytest.raises(ModelError):
        mixer(vs=bad)
    with pytest.raises(ModelError):
        mixer(wave={"GLO": M + A * np.cos(THETA)})
    with pytest.raises(ModelError):
        mixer(wave={"GLO": M + A * np.cos(THETA), "GLOB": (M - A * np.cos(THETA))[:-1]})
    with pytest.raises(ModelError):
        mixer(cap_vgs=CAP_VGS[::-1])
    with pytest.raises(ModelError):
        mixer(cap=(C0 + 0 * CAP_VGS)[:-1])
    # a wave beyond the capacitance's range is not extrapolated
    # (the wave at CODE_WAVE spans 0 to 0.7 V)
    low = mixer(cap_vgs=np.array([-0.5, 0.6]), cap=np.array([C0, C0]))
    with pytest.raises(ModelError):
        low.node_cap(CODE_WAVE)
    assert low.c_off(CODE_WAVE) == pytest.approx(C0 / 2, rel=1e-9, abs=0)
    high = mixer(cap_vgs=np.array([0.05, 1.0]), cap=np.array([C0, C0]))
    with pytest.raises(ModelError):
        high.c_off(CODE_WAVE)
