import math

import numpy as np
import pytest

from bunsub import measure
from bunsub.measure import MeasureError


def uneven_time(t0, t1, count, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t0 + (t1 - t0) * t / t[-1]


# tones

def test_tone_amplitude_and_phase():
    t = uneven_time(0, 200e-9, 40000)
    v = 0.37 * np.sin(2 * np.pi * 20e6 * t) + 1.0 * np.cos(2 * np.pi * 35e6 * t) + 0.2
    a20 = measure.tone(t, v, 20e6, 0, 200e-9)
    a35 = measure.tone(t, v, 35e6, 0, 200e-9)
    assert abs(a20) == pytest.approx(0.37, rel=2e-3)
    assert abs(a35) == pytest.approx(1.0, rel=2e-3)
    # a sine lags a cosine by 90 degrees: catches a conjugated phasor
    assert np.angle(a20, deg=True) == pytest.approx(-90.0, abs=0.5)
    assert np.angle(a35, deg=True) == pytest.approx(0.0, abs=0.5)


def test_tone_window_must_be_whole_periods():
    t = np.linspace(0, 200e-9, 5001)
    v = np.sin(2 * np.pi * 20e6 * t)
    with pytest.raises(MeasureError):
        measure.tone(t, v, 20e6, 0, 190e-9 + 3e-9)


def test_tone_window_outside_data_fails():
    t = np.linspace(0, 100e-9, 5001)
    with pytest.raises(MeasureError):
        measure.tone(t, np.sin(2 * np.pi * 20e6 * t), 20e6, 0, 200e-9)


def test_tone_garbled_input_fails():
    t = np.linspace(0, 100e-9, 101)
    v = np.ones(101)
    v[50] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(t, v, 20e6, 0, 100e-9)
    with pytest.raises(MeasureError):
        measure.tone(t, v[:-1], 20e6, 0, 100e-9)


def test_gain_db():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.gain_db(1.0, 0.0)


def test_dbm_into():
    # 0 dBm available from 50 ohm: 0.632 V EMF amplitude, 0.316 V across a matched load
    assert measure.dbm_into(0.3162, 50.0) == pytest.approx(0.0, abs=0.01)
    assert measure.dbm_into(0.6325, 50.0) == pytest.approx(6.02, abs=0.01)


# bandwidth

def pole_gain(freqs, corner, dc_db=6.0):
    return dc_db - 10 * np.log10(1 + (np.asarray(freqs) / corner) ** 2)


def test_minus_3db_first_order_pole():
    freqs = np.array([10, 20, 35, 55, 85, 130, 185, 250, 335]) * 1e6
    gains = pole_gain(freqs, 150e6)
    ref = pole_gain([20e6], 150e6)[0]
    # 3 dB below the 20 MHz gain, which is itself 0.077 dB below DC: 152.3 MHz
    expected = 150e6 * math.sqrt(10 ** 0.3 * (1 + (20 / 150) ** 2) - 1)
    found = measure.minus_3db(freqs, gains, ref)
    # linear in dB against log f between 130 and 185 MHz reads 1.5 % low
    assert found == pytest.approx(expected, rel=0.02)
    assert 146e6 < found < 156e6


def test_minus_3db_never_falls_fails():
    freqs = np.array([10, 20, 50]) * 1e6
    with pytest.raises(MeasureError):
        measure.minus_3db(freqs, [6.0, 6.0, 5.0], 6.0)


def test_minus_3db_needs_rising_frequencies():
    with pytest.raises(MeasureError):
        measure.minus_3db([20e6, 10e6, 50e6], [6.0, 6.0, 1.0], 6.0)


# averages and settling

def test_period_average_removes_ripple():
    t = uneven_time(0, 50e-9, 20000)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * 1.21e9 * t)
    grid, mean = measure.period_average(t, v, 1 / 1.21e9)
    assert np.max(np.abs(mean - 0.9)) < 2e-3


def test_final_value():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t < 50e-9, 0.0, 1.25)
    assert measure.final_value(t, v, 40e-9) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        measure.final_value(t, v, 200e-9)


def test_last_entry_exponential():
    tau = 10e-9
    t = np.linspace(0, 200e-9, 20001)
    v = 1.0 - np.exp(-t / tau)
    found = measure.last_entry(t, v, 1.0, 0.01, 0.0)
    assert found == pytest.approx(tau * math.log(100), rel=1e-3)


def test_last_entry_falling_and_late_start():
    t = np.linspace(0, 200e-9, 20001)
    v = np.where(t < 20e-9, 2.0, 1.0 + np.exp(-(t - 20e-9) / 5e-9))
    found = measure.last_entry(t, v, 1.0, 0.01, 10e-9)
    assert found == pytest.approx(10e-9 + 5e-9 * math.log(100), rel=1e-3)


def test_last_entry_never_settles_fails():
    t = np.linspace(0, 100e-9, 1001)
    v = t / 100e-9
    with pytest.raises(MeasureError):
        measure.last_entry(t, v, 0.5, 0.01, 0.0)


def test_cycle_swing():
    period = 1 / 1.21e9
    t = uneven_time(0, 20 * period, 20000)
    v = 1.3 + 0.7 * np.sin(2 * np.pi * t / period)
    swings = measure.cycle_swing(t, v, period, 2 * period, 12 * period)
    assert len(swings) == 10
    assert np.allclose(swings, 1.4, rtol=1e-3)


# duty

def raised_pulse(t, period, floor):
    return np.maximum(0.0, np.cos(2 * np.pi * t / period) - floor)


@pytest.mark.parametrize("floor, expected", [
    (math.sqrt(2) - 1, 50.0),                     # half peak at 45 degrees
    (0.0, 200.0 / 3.0),                           # half peak at 60 degrees
])
def test_duty_from_conductance_known_pulses(floor, expected):
    period = 1 / 1.21e9
    t = uneven_time(0, 12 * period, 60000)
    duty = measure.duty_from_conductance(t, raised_pulse(t, period, floor), period, 1 * period, 10)
    assert duty == pytest.approx(expected, abs=0.1)


def test_duty_of_a_narrow_pulse_is_below_half():
    period = 1 / 1.21e9
    t = np.linspace(0, 12 * period, 60001)
    duty = measure.duty_from_conductance(t, raised_pulse(t, period, 0.8), period, period, 10)
    # half peak at acos(0.9) = 25.84 degrees
    assert duty == pytest.approx(2 * 25.84 / 180 * 100, abs=0.1)


def test_duty_switch_never_on_fails():
    period = 1 / 1.21e9
    t = np.linspace(0, 12 * period, 6001)
    with pytest.raises(MeasureError):
        measure.duty_from_conductance(t, np.zeros_like(t), period, period, 10)


def test_worst_from_half_both_orders():
    assert measure.worst_from_half([49.0, 53.5, 47.0]) == 53.5
    assert measure.worst_from_half([53.5, 49.0, 47.0]) == 53.5
    assert measure.worst_from_half([46.2, 52.0]) == 46.2
    assert measure.worst_from_half([52.0, 46.2]) == 46.2
    with pytest.raises(MeasureError):
        measure.worst_from_half([])


def test_crossing_slope_triangle():
    # rises 1 V in 0.2 ns, falls in 0.4 ns
    t = np.array([0, 0.2, 0.6, 0.8, 1.2, 1.4, 1.8]) * 1e-9
    v = np.array([0, 1, 0, 1, 0, 1, 0.0])
    rising, falling, n_rise, n_fall = measure.crossing_slope(t, v, 0.5, 0, 1.8e-9)
    assert rising == pytest.approx(5e9, rel=1e-3)
    assert falling == pytest.approx(2.5e9, rel=1e-3)
    assert (n_rise, n_fall) == (3, 3)


# loop gain

def two_pole(freqs, dc, p1, p2):
    s = 1j * np.asarray(freqs)
    return dc / ((1 + s / p1) * (1 + s / p2))


def analytic_margin(dc, p1, p2):
    from scipy.optimize import brentq
    f = brentq(lambda x: abs(two_pole([x], dc, p1, p2)[0]) - 1, p1 / 10, p2 * 100)
    return 180 + math.degrees(np.angle(two_pole([f], dc, p1, p2)[0])), f


def test_phase_margin_two_pole():
    freqs = np.logspace(3, 10, 400)
    loop = two_pole(freqs, 90.909, 1e6, 50e6)
    margin, crossover = measure.phase_margin(freqs, loop)
    expected, f_expected = analytic_margin(90.909, 1e6, 50e6)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(f_expected, rel=0.01)


def test_phase_margin_positive_loop_fails():
    freqs = np.logspace(3, 10, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(freqs, -two_pole(freqs, 50, 1e6, 50e6))


def test_phase_margin_no_crossing_fails():
    freqs = np.logspace(3, 6, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(freqs, two_pole(freqs, 1000, 1e9, 2e9))


def band_loop(freqs, gain, low, p1, p2):
    s = 1j * np.asarray(freqs)
    return gain * (0.01 + s / low) / (1 + s / low) / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_falling_band_loop():
    freqs = np.logspace(3, 11, 800)
    loop = band_loop(freqs, 50, 1e6, 300e6, 2e9)
    assert abs(loop[0]) < 1
    margin, crossover = measure.phase_margin_falling(freqs, loop)
    from scipy.optimize import brentq
    f = brentq(lambda x: abs(band_loop([x], 50, 1e6, 300e6, 2e9)[0]) - 1, 1e8, 1e11)
    truth = 180 + math.degrees(np.angle(band_loop([f], 50, 1e6, 300e6, 2e9)[0]))
    assert margin == pytest.approx(truth, abs=0.3)
    assert crossover == pytest.approx(f, rel=0.01)


def test_phase_margin_falling_a_turn_away():
    # a 360 degree lead ahead of the crossing, as unwrapping a sparse sweep can give
    freqs = np.logspace(3, 11, 800)
    loop = band_loop(freqs, 50, 1e6, 300e6, 2e9)
    turned = loop * np.exp(1j * 2 * np.pi * np.clip((np.log10(freqs) - 3) / 2, 0, 1))
    expected, _ = measure.phase_margin_falling(freqs, loop)
    margin, _ = measure.phase_margin_falling(freqs, turned)
    assert margin == pytest.approx(expected, abs=0.5)
    assert -180 < margin <= 180


def test_phase_margin_falling_needs_a_falling_crossing():
    freqs = np.logspace(3, 6, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin_falling(freqs, band_loop(freqs, 0.5, 1e6, 300e6, 2e9))


def test_worst_both_orders():
    assert measure.worst([62.0, 48.5]) == 48.5
    assert measure.worst([48.5, 62.0]) == 48.5
    with pytest.raises(MeasureError):
        measure.worst([])


# terminal conductance

def linear_law(series, vt=0.5, slope=0.1):
    """A law with gds = slope (V_GS - vt) above vt and fixed source and drain resistance."""
    vgs = np.arange(-0.4, 1.6001, 0.005)
    gds = slope * np.maximum(vgs - vt, 0.0) + 1e-12
    return vgs, gds / (1 + gds * series), gds


def triangle_run(period, half_width, vt=0.5, slope=0.1, peak_gds=0.1):
    """gds and V_GS of a switch whose gds is a triangle of the given half-width about
    each LO period's middle, peak_gds at its top, on the linear law."""
    t = uneven_time(0, 12 * period, 120000)
    phase = np.mod(t, period) - period / 2
    gds = peak_gds * np.maximum(1 - np.abs(phase) / half_width, 0.0)
    vgs = vt + gds / slope - 0.05 * (gds == 0)
    return t, gds + 1e-12 * (gds == 0), vgs


def test_terminal_duty_of_a_triangle_known_answer():
    # peak gds times R is 1, so the terminal peak is half gds's and its half
    # lies at a third of the gds peak: 4/3 of the time above half gds's peak
    period = 1 / 1.21e9
    half_width = 0.375 * period / 2
    law_vgs, law_g, law_gds = linear_law(series=10.0)
    t, gds, vgs = triangle_run(period, half_width)
    terminal = measure.terminal_conductance(gds, vgs, law_vgs, law_g, law_gds)
    assert terminal.max() == pytest.approx(0.05, rel=1e-3)
    duty = measure.duty_from_conductance(t, terminal, period, period, 10)
    assert duty == pytest.approx(50.0, abs=0.15)
    # gds alone reads 37.5 %, which the terminal reading must not give
    assert measure.duty_from_conductance(t, gds, period, period, 10) == pytest.approx(37.5, abs=0.15)


def test_terminal_conductance_gives_back_the_law():
    # a law whose series resistance moves with V_GS, read at its own points
    vgs = np.arange(-0.4, 1.6001, 0.005)
    gds = 0.08 * np.logaddexp(0.0, (vgs - 0.6) / 0.05) * 0.05
    series = 1.2 + 0.2 * np.clip(vgs - 0.6, 0, 1)
    law_g = gds / (1 + gds * series)
    conducting = law_g > 0.01 * law_g.max()
    terminal = measure.terminal_conductance(gds, vgs, vgs, law_g, gds)
    assert np.allclose(terminal[conducting], law_g[conducting], rtol=1e-9)


def test_terminal_conductance_without_series_resistance_is_gds():
    law_vgs, law_g, law_gds = linear_law(series=0.0)
    period = 1 / 1.21e9
    _, gds, vgs = triangle_run(period, 0.2 * period)
    assert np.allclose(measure.terminal_conductance(gds, vgs, law_vgs, law_g, law_gds), gds, rtol=1e-9)


@pytest.mark.parametrize("garble", ["negative_gds", "short_gds", "nan_vgs", "falling_law", "dead_law"])
def test_terminal_conductance_garbled_input_fails(garble):
    law_vgs, law_g, law_gds = linear_law(series=1.0)
    gds = np.array([0.01, 0.05, 0.02])
    vgs = np.array([0.6, 1.0, 0.7])
    if garble == "negative_gds":
        gds = -gds
    elif garble == "short_gds":
        gds = gds[:2]
    elif garble == "nan_vgs":
        vgs = np.array([0.6, np.nan, 0.7])
    elif garble == "falling_law":
        law_vgs = law_vgs[::-1].copy()
    elif garble == "dead_law":
        law_g = np.zeros_like(law_g)
    with pytest.raises(MeasureError):
        measure.terminal_conductance(gds, vgs, law_vgs, law_g, law_gds)
