import math

import numpy as np
import pytest

from bunsub import measure, model, spice, switches, variant
from bunsub.model import ModelError

SAMPLES = 4000


def pulse(width, centre=0.0, samples=SAMPLES):
    """A unit pulse of width (share of the period) about centre, one period long."""
    t = np.arange(samples) / samples
    distance = np.abs((t - centre + 0.5) % 1.0 - 0.5)
    return (distance < width / 2).astype(float)


# Fourier coefficients

def test_quarter_pulse_second_harmonic_is_one_over_pi():
    assert abs(model.one_sided(pulse(0.25), 2)) == pytest.approx(1 / math.pi, rel=0.01)
    assert model.one_sided(pulse(0.25), 2).real == pytest.approx(1 / math.pi, rel=0.01)


def test_inverted_quarter_pulse_keeps_its_phase():
    # a 75 % pulse has the same magnitude; the signed coefficient tells them apart
    inverted = 1.0 - pulse(0.25)
    assert model.one_sided(inverted, 2).real == pytest.approx(-1 / math.pi, rel=0.01)


def test_third_period_pulse():
    assert model.one_sided(pulse(1 / 3), 2).real == pytest.approx(math.sin(math.pi / 3) / math.pi, rel=0.01)
    assert model.one_sided(pulse(1 / 3), 2).real == pytest.approx(0.2757, abs=0.002)


def test_lo_and_lob_pair():
    pair = pulse(0.25) + pulse(0.25, centre=0.5)
    assert model.one_sided(pair, 2).real == pytest.approx(2 / math.pi, rel=0.01)
    assert abs(model.one_sided(pair, 1)) < 1e-9
    # one switch alone keeps its fundamental
    assert abs(model.one_sided(pulse(0.25), 1)) == pytest.approx(2 * math.sin(math.pi / 4) / math.pi, rel=0.01)


def test_delayed_pulse_turns_its_phase():
    # a quarter-period delay turns the 2nd harmonic by 180 degrees
    assert model.one_sided(pulse(0.25, centre=0.25), 2).real == pytest.approx(-1 / math.pi, rel=0.01)


def start_pulse(width, samples=SAMPLES):
    """A unit pulse from t = 0 to width (share of the period): not symmetric about t = 0."""
    return (np.arange(samples) < width * samples).astype(float)


def test_pulse_from_zero_against_its_closed_form():
    # c_k = (1 - exp(-j 2 pi k w)) / (j 2 pi k); the reversed kernel gives the conjugate
    width = 0.3
    for k in (1, 2, 3):
        expected = 2 * (1 - np.exp(-2j * np.pi * k * width)) / (2j * np.pi * k)
        assert model.one_sided(start_pulse(width), k) == pytest.approx(expected, abs=2e-3)
    # a quarter period: the 2nd harmonic is -j / pi, a sine about t = 0
    assert model.one_sided(start_pulse(0.25), 2).imag == pytest.approx(-1 / math.pi, rel=0.01)
    assert abs(model.one_sided(start_pulse(0.25), 2).real) < 2e-3


def test_ramp_against_its_closed_form():
    # g = t / T over one period: 2 c_k = j / (pi k)
    ramp = np.arange(SAMPLES) / SAMPLES
    for k in (1, 2):
        assert model.one_sided(ramp, k) == pytest.approx(1j / (math.pi * k), abs=1e-3)


def test_time_reversal_gives_the_conjugate():
    g = start_pulse(0.3) + 0.5 * np.arange(SAMPLES) / SAMPLES
    reversed_g = np.roll(g[::-1], 1)          # g(-t) on the same grid
    c, c_reversed = model.coefficients(g, 3), model.coefficients(reversed_g, 3)
    assert np.abs(c.imag[4:]).min() > 0.01    # not a symmetric wave, so the check means something
    assert c_reversed == pytest.approx(np.conj(c), abs=1e-12)


def test_delay_turns_each_harmonic_back():
    # g(t - tau) has c_k exp(-j k w tau)
    g = start_pulse(0.3)
    shift = SAMPLES // 8
    delayed = model.coefficients(np.roll(g, shift), 3)
    k = np.arange(-3, 4)
    assert delayed == pytest.approx(model.coefficients(g, 3) * np.exp(-2j * np.pi * k * shift / SAMPLES), abs=1e-12)


def test_pair_coefficient_of_ideal_pulses():
    # an LO and LOb pair of 25 % pulses of 1 S: 2 / pi at 2LO over a mean of 1 / 2
    amplitude, ratio = model.coefficient_2lo(pulse(0.25) + pulse(0.25, centre=0.5))
    assert amplitude == pytest.approx(2 / math.pi, rel=0.01)
    assert ratio == pytest.approx(4 / math.pi, rel=0.01)
    # it does not hang on the phase: the same pair started at t = 0
    assert model.coefficient_2lo(start_pulse(0.25) + np.roll(start_pulse(0.25), SAMPLES // 2))[0] == \
        pytest.approx(amplitude, rel=1e-3)
    with pytest.raises(ModelError):
        model.coefficient_2lo(np.zeros(64))


def test_coefficients_garbled_input_fails():
    bad = pulse(0.25)
    bad[10] = np.nan
    with pytest.raises(ModelError):
        model.coefficients(bad, 2)
    with pytest.raises(ModelError):
        model.coefficients(np.ones(4), 3)
    with pytest.raises(ModelError):
        model.one_sided(pulse(0.25), 0)


# duty and the switch law

def test_duty_of_a_triangle():
    # g above half its peak for half of the LO period: 100 % of the 2LO period
    t = np.arange(SAMPLES) / SAMPLES
    triangle = 1 - np.abs(2 * t - 1)
    assert model.duty(triangle, 1 / 1.21e9) == pytest.approx(100.0, abs=0.1)
    assert model.duty(pulse(0.25), 1 / 1.21e9) == pytest.approx(50.0, abs=0.2)
    assert model.duty(pulse(0.2), 1 / 1.21e9) == pytest.approx(40.0, abs=0.2)


def test_fine_duty_resolves_below_the_grid():
    # a cosine above half its peak for a third of the LO period: two thirds of the 2LO period;
    # a narrower one for acos(0.7) / pi of it
    theta = 2 * np.pi * np.arange(2000) / 2000
    assert model.duty_fine(np.cos(theta) + 1e-12) == pytest.approx(200 / 3, abs=1e-3)
    g = np.maximum(np.cos(theta) - 0.4, 0)
    expected = 200 * math.acos(0.7) / math.pi
    assert model.duty_fine(g) == pytest.approx(expected, abs=1e-3)
    assert model.duty(g, 1 / 1.21e9) == pytest.approx(expected, abs=0.1)
    with pytest.raises(ModelError):
        model.duty_fine(np.zeros(10))
    with pytest.raises(ModelError):
        model.duty_fine(np.array([1.0, np.nan, 0.0]))


def test_conductance_follows_the_law():
    law_v = np.array([0.0, 0.5, 1.0])
    law_g = np.array([0.0, 0.01, 0.03])
    assert model.conductance(law_v, law_g, [0.25, 0.75]) == pytest.approx([0.005, 0.02])


def test_conductance_rejects_a_bad_law():
    with pytest.raises(ModelError):
        model.conductance([0.0, 1.0], [0.0, 0.01], [1.2])
    with pytest.raises(ModelError):
        model.conductance([1.0, 0.0], [0.0, 0.01], [0.5])
    with pytest.raises(ModelError):
        model.conductance([0.0, 1.0], [0.0, -0.01], [0.5])
    with pytest.raises(ModelError):
        model.conductance([0.0, 1.0], [0.0, np.nan], [0.5])


# the mixer with ideal switches

def ideal_environment(c_ac=None, r_source=50.0):
    freqs = np.logspace(6, 12, 400)
    if c_ac is None:
        z_c = np.zeros_like(freqs, dtype=complex)
    else:
        z_c = 1 / (2j * np.pi * freqs * c_ac)
    series = r_source + z_c
    return model.Environment(freqs, 1 / series, 1 / series, z_c / series, r_source / series,
                             np.ones_like(freqs))


def test_ideal_switches_against_the_closed_form():
    # R_on = 10 ohm behind 50 ohm: IF (1 - a)/pi against RF (1 + a)/2 at the node
    r_on, r_source = 10.0, 50.0
    a = r_on / (r_source + r_on)
    expected = 2 * (1 - a) / (math.pi * (1 + a))
    g = (pulse(0.25) + pulse(0.25, centre=0.5)) / r_on
    ratio = model.conversion_gain(g, g, ideal_environment(), 20e6, 1.21e9, 200)
    assert 20 * math.log10(abs(ratio)) == pytest.approx(20 * math.log10(expected), abs=0.05)


def test_mismatched_nodes_average():
    # one node's switches twice as wide: the gain lies between the two matched cases
    g = (pulse(0.25) + pulse(0.25, centre=0.5)) / 10.0
    env = ideal_environment()
    low = abs(model.conversion_gain(g, g, env, 20e6, 1.21e9, 100))
    high = abs(model.conversion_gain(2 * g, 2 * g, env, 20e6, 1.21e9, 100))
    mixed = abs(model.conversion_gain(g, 2 * g, env, 20e6, 1.21e9, 100))
    assert low < mixed < high
    assert abs(model.conversion_gain(2 * g, g, env, 20e6, 1.21e9, 100)) == pytest.approx(mixed, rel=1e-9)


def test_environment_conjugates_negative_frequencies():
    env = ideal_environment(c_ac=5e-12)
    assert env.at("y", -2.4e9) == pytest.approx(np.conj(env.at("y", 2.4e9)))
    with pytest.raises(ModelError):
        env.at("y", 5e12)


def test_environment_rejects_garbled_arrays():
    freqs = np.logspace(6, 9, 10)
    ones = np.ones(10)
    with pytest.raises(ModelError):
        model.Environment(freqs[::-1], ones, ones, ones, ones, ones)
    with pytest.raises(ModelError):
        model.Environment(freqs, ones[:-1], ones, ones, ones, ones)
    bad = ones.copy()
    bad[3] = np.nan
    with pytest.raises(ModelError):
        model.Environment(freqs, ones, bad, ones, ones, ones)


def test_switch_noise_of_a_steady_resistor():
    # a switch that never opens is a plain resistor across the node: its noise
    # is 4kT R_par with R_par = R_on parallel R_source, on each of two nodes
    r_on, r_source, temperature = 20.0, 50.0, 300.0
    g = np.full(64, 1 / r_on)
    noise = model.switch_noise(g, g, ideal_environment(), 20e6, 1.21e9, 8, temperature)
    r_par = r_on * r_source / (r_on + r_source)
    expected = 2 * 4 * model.BOLTZMANN * temperature * r_on * (r_par / r_on) ** 2
    assert noise == pytest.approx(expected, rel=1e-6, abs=0)  # V^2/Hz: no absolute floor


# picking the code

def test_nearest_code_in_both_orders():
    assert model.nearest_code({3: 48.0, 4: 50.6, 5: 53.0}) == 4
    assert model.nearest_code({5: 53.0, 4: 50.6, 3: 48.0}) == 4
    assert model.nearest_code({7: 49.4, 8: 52.0}) == 7
    assert model.nearest_code({8: 52.0, 7: 49.4}) == 7
    with pytest.raises(ModelError):
        model.nearest_code({})


# mismatch

def test_threshold_sigma_of_a_finger():
    # the kit's constant 3.356 mV um over sqrt(5 * 0.15), times 1.419 * 1.014 * 1.074
    assert model.threshold_sigma(5, 0.15) == pytest.approx(5.99e-3, rel=0.01)
    assert model.threshold_sigma(20, 0.6) < model.threshold_sigma(5, 0.15) / 3
    with pytest.raises(ModelError):
        model.threshold_sigma(0, 0.15)


def test_switch_thresholds_average_their_fingers():
    rng = np.random.default_rng(1)
    one = [model.switch_thresholds({"a": [(5, 0.15)]}, rng)["a"] for _ in range(2000)]
    rng = np.random.default_rng(1)
    many = [model.switch_thresholds({"a": [(5, 0.15)] * 16}, rng)["a"] for _ in range(2000)]
    assert np.std(one) == pytest.approx(5.99e-3, rel=0.08)
    assert np.std(many) == pytest.approx(5.99e-3 / 4, rel=0.08)
    with pytest.raises(ModelError):
        model.switch_thresholds({"a": []}, rng)


# the bench's netlist and waveform helpers

def test_fold_periods_averages_a_periodic_record():
    t = np.linspace(0, 10e-9, 20001)
    period = 1e-9
    v = np.sin(2 * np.pi * t / period) + 0.01 * np.cos(2 * np.pi * t / 3.3e-9)
    folded = measure.fold_periods(t, v, period, 6, 10e-9, 100)
    assert folded.size == 100
    expected = np.sin(2 * np.pi * np.arange(100) / 100)
    assert np.max(np.abs(folded - expected)) < 0.01
    with pytest.raises(measure.MeasureError):
        measure.fold_periods(t, v, period, 12, 10e-9, 100)


def test_expose_ports():
    text = ".subckt top A B\nx1 A N1 cell\nx2 N1 B cell\n.ends\n"
    out = variant.expose_ports(text, "top", "top_model", ["N1"])
    assert out.splitlines()[0] == ".subckt top_model A B N1"
    with pytest.raises(variant.VariantError):
        variant.expose_ports(text, "top", "top_model", ["A"])
    with pytest.raises(variant.VariantError):
        variant.expose_ports(text, "top", "top_model", ["N2"])
    with pytest.raises(variant.VariantError):
        variant.expose_ports(text, "other", "top_model", ["N1"])


def test_printed_value():
    log = "v(xdut.vb) = 1.5065e+00\nv(xdut.s) = 9.0172e-01\n"
    assert spice.printed_value(log, "v(xdut.s)") == pytest.approx(0.90172)
    with pytest.raises(spice.SimulationError):
        spice.printed_value(log, "v(xdut.glo)")
    with pytest.raises(spice.SimulationError):
        spice.printed_value(log + log, "v(xdut.s)")
    with pytest.raises(spice.SimulationError):
        spice.printed_value("v(xdut.s) = nope\n", "v(xdut.s)")


def test_device_sizes():
    text = (".subckt core DP DN S RX RR GLO GLOB VSS\n"
            "XM1 DP GLO S S sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18 ad='x' mult=1 m=1\n"
            "X4 S GLO DP S sky130_fd_pr__nfet_01v8 ad=0.825 w=5 l=0.15\n.ends\n")
    sizes = switches.device_sizes(text)
    assert sizes == {"XM1": (90.0, 0.15), "X4": (5.0, 0.15)}
