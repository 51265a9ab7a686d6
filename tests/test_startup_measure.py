import math

import numpy as np
import pytest

from bunsub import measure
from bunsub.measure import MeasureError

T_LO = 1 / 1.21e9
T_CLK = 50e-9
SPAN = 100e-9
STEP = T_LO / 50


def fine_time(t1, seed=3):
    rng = np.random.default_rng(seed)
    count = int(t1 / 25e-12)
    steps = rng.uniform(0.5, 1.5, count)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t1 * t / t[-1]


def clk_ripple(t, amplitude):
    return amplitude * np.sin(2 * np.pi * t / T_CLK)


def lo_ripple(t, amplitude):
    return amplitude * np.sin(2 * np.pi * t / T_LO + 0.4)


# trailing mean

def test_trailing_mean_of_a_ramp_lags_half_a_span():
    t = np.linspace(0, 400e-9, 4001)
    grid, mean = measure.trailing_mean(t, 2.0 * t / 1e-6, SPAN, 350e-9, 1e-9)
    assert grid[-1] == pytest.approx(350e-9, abs=1e-15)
    assert grid[0] == pytest.approx(100e-9, abs=1e-12)
    assert np.allclose(mean, 2.0 * (grid - SPAN / 2) / 1e-6, atol=1e-9)


def test_trailing_mean_removes_lo_and_clk_ripple():
    t = fine_time(300e-9)
    v = 0.9 + lo_ripple(t, 0.3) + clk_ripple(t, 0.02)
    _, mean = measure.trailing_mean(t, v, SPAN, 290e-9, STEP)
    assert np.max(np.abs(mean - 0.9)) < 2e-4


def test_trailing_mean_bad_input_fails():
    t = np.linspace(0, 200e-9, 2001)
    v = np.ones_like(t)
    with pytest.raises(MeasureError):
        measure.trailing_mean(t, v, SPAN, 250e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.trailing_mean(t, v, SPAN, 80e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.trailing_mean(t, v, SPAN, 200e-9, 0.0)
    v[700] = np.nan
    with pytest.raises(MeasureError):
        measure.trailing_mean(t, v, SPAN, 200e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.trailing_mean(t[:-1], v[1:], SPAN, 150e-9, 1e-9)


# settling of the trailing mean

@pytest.mark.parametrize("low, high", [(0.0, 1.0), (1.0, 0.0)])
def test_step_with_clk_ripple_settles_a_span_after_the_step(low, high):
    # the mean ramps from low to high over the span after the step and enters
    # the 1 % band 99 ns after it, whatever the ripple
    t = fine_time(700e-9)
    v = np.where(t < 200e-9, low, high) + clk_ripple(t, 0.02) + lo_ripple(t, 0.3)
    for end in (500e-9, 675e-9):
        settle, final = measure.trailing_settle(t, v, SPAN, 0.01, 23e-9, end, STEP)
        assert final == pytest.approx(high, abs=2e-4)
        assert settle == pytest.approx(299e-9 - 23e-9, abs=0.2e-9)
    # the raw wave never settles: the ripple is wider than the band
    with pytest.raises(MeasureError):
        measure.last_entry(t, v, high, 0.01, 23e-9)


def test_late_raw_crossing_with_early_trailing_mean():
    # An exponential settle (10 ns) under a CLK ripple just wider than the band
    # until 450 ns: the raw wave last enters the band after 430 ns, and its
    # 100 ns trailing mean at 100 + 10 ln 10 = 123.0 ns.
    tau = 10e-9
    t = fine_time(650e-9)
    amplitude = np.where(t < 450e-9, 0.012, 0.008)
    v = 1.0 - np.exp(-t / tau) + amplitude * np.sin(2 * np.pi * t / T_CLK)
    raw = measure.last_entry(t, v, 1.0, 0.01, 0.0)
    assert raw > 430e-9
    settle, final = measure.trailing_settle(t, v, SPAN, 0.01, 0.0, 600e-9, STEP)
    expected = SPAN + tau * math.log(10 * (1 - math.exp(-SPAN / tau)))
    assert final == pytest.approx(1.0, abs=1e-3)
    assert settle == pytest.approx(expected, abs=0.3e-9)


def test_trailing_settle_fails_without_an_entry():
    t = fine_time(400e-9)
    flat = 0.9 + clk_ripple(t, 0.02)
    with pytest.raises(MeasureError):
        measure.trailing_settle(t, flat, SPAN, 0.01, 23e-9, 400e-9, STEP)
    step = np.where(t < 200e-9, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.trailing_settle(t, step, SPAN, 0.0, 23e-9, 400e-9, STEP)
    with pytest.raises(MeasureError):
        measure.trailing_settle(t, step, SPAN, 0.01, 23e-9, 450e-9, STEP)
    with pytest.raises(MeasureError):
        measure.trailing_settle(t, step, SPAN, 0.01, 390e-9, 350e-9, STEP)
    step[10] = np.inf
    with pytest.raises(MeasureError):
        measure.trailing_settle(t, step, SPAN, 0.01, 23e-9, 400e-9, STEP)


# CLK-rate ripple

def test_clk_ripple_of_the_lo_period_mean():
    t = fine_time(400e-9)
    v = 0.9 + lo_ripple(t, 0.3) + clk_ripple(t, 0.02)
    grid, mean = measure.trailing_mean(t, v, T_LO, 400e-9, STEP)
    ripple = measure.peak_to_peak(grid, mean, 300e-9, 400e-9)
    assert ripple == pytest.approx(0.04, rel=0.01)


def test_peak_to_peak_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 4.0, 6.0, 8.0])
    assert measure.peak_to_peak(t, v, 0.5, 2.25) == pytest.approx(3.5)
    assert measure.peak_to_peak(t, -v, 0.5, 2.25) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(t, v, 2.0, 5.0)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(t, v, 2.0, 2.0)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(t[::-1], v, 0.5, 2.0)


# the latest settling time

def test_latest_both_orders():
    assert measure.latest({"s": 120e-9, "if_cm": 154e-9}) == ("if_cm", 154e-9)
    assert measure.latest({"if_cm": 154e-9, "s": 120e-9}) == ("if_cm", 154e-9)
    assert measure.latest({"vb": 90e-9, "glo": 60e-9}) == ("vb", 90e-9)
    assert measure.latest({"glo": 60e-9, "vb": 90e-9}) == ("vb", 90e-9)


def test_latest_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        measure.latest({})
    with pytest.raises(MeasureError):
        measure.latest({"s": 120e-9, "if_cm": float("nan")})
    with pytest.raises(MeasureError):
        measure.latest({"s": "late"})
    with pytest.raises(MeasureError):
        measure.latest({"s": None})


# ripple of every bias after start-up

def test_ripple_at_20_mhz_is_read_in_full():
    # The review's case: 20 MHz at +-150 mV on a bias. Its period divides the
    # 100 ns trailing mean, which reads it as settled, so the ripple must not.
    t = fine_time(700e-9)
    v = 0.9 + lo_ripple(t, 0.3) + 0.15 * np.sin(2 * np.pi * 20e6 * t)
    settle, final = measure.trailing_settle(t, v + np.where(t < 200e-9, -0.5, 0.0), SPAN, 0.018,
                                            23e-9, 600e-9, STEP)
    assert final == pytest.approx(0.9, abs=1e-3)
    assert settle == pytest.approx(296.4e-9 - 23e-9, abs=0.3e-9)
    ripple = measure.mean_ripple(t, v, T_LO, 500e-9, 600e-9, STEP)
    assert ripple == pytest.approx(0.300, rel=0.01)
    assert ripple > 0.045


def test_ripple_at_60_mhz():
    t = fine_time(700e-9)
    v = 0.9 + lo_ripple(t, 0.3) + 0.3 * np.sin(2 * np.pi * 60e6 * t + 1.0)
    assert measure.mean_ripple(t, v, T_LO, 500e-9, 600e-9, STEP) == pytest.approx(0.600, rel=0.01)


def test_clean_bias_has_no_ripple():
    t = fine_time(700e-9)
    v = 0.9 + lo_ripple(t, 0.3)
    assert measure.mean_ripple(t, v, T_LO, 500e-9, 600e-9, STEP) < 1e-3


def test_ripple_window_is_the_span_before_release():
    # a 40 mV step at 450 ns lies outside a window from 500 ns
    t = fine_time(700e-9)
    v = 0.9 + lo_ripple(t, 0.3) + np.where(t < 450e-9, 0.04, 0.0)
    assert measure.mean_ripple(t, v, T_LO, 500e-9, 600e-9, STEP) < 1e-3
    assert measure.mean_ripple(t, v, T_LO, 400e-9, 500e-9, STEP) == pytest.approx(0.04, rel=0.01)


def test_ripple_bad_input_fails():
    t = fine_time(400e-9)
    v = 0.9 + lo_ripple(t, 0.3)
    with pytest.raises(MeasureError):
        measure.mean_ripple(t, v, T_LO, 300e-9, 450e-9, STEP)
    with pytest.raises(MeasureError):
        measure.mean_ripple(t, v, T_LO, 300e-9, 300e-9, STEP)
    with pytest.raises(MeasureError):
        measure.mean_ripple(t[:-1], v, T_LO, 300e-9, 400e-9, STEP)
    v[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.mean_ripple(t, v, T_LO, 300e-9, 400e-9, STEP)


def test_largest_ripple_both_orders():
    assert measure.largest({"vb": 0.004, "if_cm": 0.040}) == ("if_cm", 0.040)
    assert measure.largest({"if_cm": 0.040, "vb": 0.004}) == ("if_cm", 0.040)
    assert measure.largest({"s": 0.009, "dac_foot": 0.300}) == ("dac_foot", 0.300)
    assert measure.largest({"dac_foot": 0.300, "s": 0.009}) == ("dac_foot", 0.300)


def test_largest_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        measure.largest({})
    with pytest.raises(MeasureError):
        measure.largest({"s": 0.01, "vb": float("nan")})
    with pytest.raises(MeasureError):
        measure.largest({"s": "large"})
    with pytest.raises(MeasureError):
        measure.largest({"s": None})


# extremes of lo_drv's inputs

def test_extremes_in_a_window():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.9 + 0.3 * np.sin(2 * np.pi * t / 40e-9)
    v[150] = -0.34
    low, high = measure.extremes(t, v, 10e-9, 100e-9)
    assert low == pytest.approx(-0.34)
    assert high == pytest.approx(1.2, abs=1e-4)
    low, high = measure.extremes(t, v, 20e-9, 100e-9)
    assert low == pytest.approx(0.6, abs=1e-4)
    low, high = measure.extremes(t, -v, 10e-9, 100e-9)
    assert (low, high) == (pytest.approx(-1.2, abs=1e-4), pytest.approx(0.34))


def test_extremes_bad_input_fails():
    t = np.linspace(0, 100e-9, 1001)
    v = np.ones_like(t)
    with pytest.raises(MeasureError):
        measure.extremes(t, v, 50e-9, 120e-9)
    with pytest.raises(MeasureError):
        measure.extremes(t, v, 50e-9, 40e-9)
    v[3] = np.inf
    with pytest.raises(MeasureError):
        measure.extremes(t, v, 0.0, 100e-9)
