import math

import numpy as np
import pytest

from bunsub import envelope
from bunsub.measure import MeasureError

PERIOD = 1 / 1.21e9


def coarse_time(t1, step, seed=3):
    # time points about as far apart as a 20 ps step limit leaves them, unevenly
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6, 1.0, int(t1 / step / 0.6) + 10) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t1]


def second_order(t, zeta, omega):
    """Unit step response of a second-order loop without zeros."""
    root = math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    return 1 - np.exp(-zeta * omega * t) * np.sin(omega * root * t + phase) / root


def overshoot_of(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# envelope per period

def test_envelope_of_a_coarsely_sampled_sine():
    t = coarse_time(40 * PERIOD, 20e-12)
    v = 1.1 + 0.55 * np.sin(2 * np.pi * t / PERIOD + 0.3)
    ends, swings = envelope.envelope(t, v, PERIOD, 2 * PERIOD, 32 * PERIOD)
    assert swings.size == 30
    assert ends[0] == pytest.approx(3 * PERIOD)
    # 33 points a period: the bare samples fall short by up to 0.5 %
    assert np.allclose(swings, 1.1, rtol=5e-4)


def test_envelope_step_lands_in_its_own_period():
    t = np.linspace(0, 20 * PERIOD, 20 * 400 + 1)
    amplitude = np.where(t < 10 * PERIOD, 0.5, 0.6)
    v = amplitude * np.sin(2 * np.pi * t / PERIOD)
    ends, swings = envelope.envelope(t, v, PERIOD, 0, 20 * PERIOD)
    assert swings[9] == pytest.approx(1.0, rel=1e-4)
    assert swings[10] == pytest.approx(1.2, rel=1e-4)
    # the sample is stamped at its period's end, not its start
    assert ends[10] == pytest.approx(11 * PERIOD)


def test_envelope_garbled_or_short_input_fails():
    t = np.linspace(0, 10 * PERIOD, 2001)
    v = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(MeasureError):
        envelope.envelope(t, v, PERIOD, 0, 12 * PERIOD)
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        envelope.envelope(t, bad, PERIOD, 0, 10 * PERIOD)
    with pytest.raises(MeasureError):
        envelope.envelope(t[::1000], v[::1000], PERIOD, 0, 10 * PERIOD)
    with pytest.raises(MeasureError):
        envelope.envelope(t, v[:-1], PERIOD, 0, 10 * PERIOD)


# levels and changes

def test_level_and_change():
    times = np.arange(1, 101) * 1e-9
    values = np.where(times < 50.5e-9, 1.0, 1.1)
    assert envelope.level(times, values, 0, 50.5e-9) == pytest.approx(1.0)
    assert envelope.level(times, values, 50.5e-9, 100e-9) == pytest.approx(1.1)
    assert envelope.change_pct(1.0, 1.1) == pytest.approx(10.0)
    assert envelope.change_pct(1.1, 1.0) == pytest.approx(-9.0909, abs=1e-3)
    with pytest.raises(MeasureError):
        envelope.level(times, values, 200e-9, 300e-9)
    with pytest.raises(MeasureError):
        envelope.change_pct(0.0, 1.0)
    with pytest.raises(MeasureError):
        envelope.change_pct(1.0, float("nan"))


def test_farthest_from_zero_both_orders():
    assert envelope.farthest_from_zero({"glo": 0.12, "glob": -0.31}) == ("glob", -0.31)
    assert envelope.farthest_from_zero({"glob": -0.31, "glo": 0.12}) == ("glob", -0.31)
    assert envelope.farthest_from_zero({"glo": 0.31, "glob": -0.12}) == ("glo", 0.31)
    assert envelope.farthest_from_zero({"glob": -0.12, "glo": 0.31}) == ("glo", 0.31)
    with pytest.raises(MeasureError):
        envelope.farthest_from_zero({})
    with pytest.raises(MeasureError):
        envelope.farthest_from_zero({"glo": float("nan")})
    with pytest.raises(MeasureError):
        envelope.farthest_from_zero({"glo": "small"})


# settling from the start

def test_settle_time_of_an_exponential_start():
    times = np.arange(1, 400) * PERIOD
    values = 1.08 * (1 - np.exp(-times / 20e-9))
    # 2 % of the final value is reached at 20 ns times ln 50
    settle = envelope.settle_time(times, values, 1.08, 0.02, 0.0)
    assert settle == pytest.approx(20e-9 * math.log(50), abs=0.5e-9)


def test_settle_time_from_above():
    times = np.arange(1, 400) * PERIOD
    values = 1.08 * (1 + 0.3 * np.exp(-times / 10e-9))
    assert envelope.settle_time(times, values, 1.08, 0.02, 0.0) == pytest.approx(
        10e-9 * math.log(15), abs=0.5e-9)


def test_settle_time_never_outside_or_never_inside_fails():
    times = np.arange(1, 400) * PERIOD
    with pytest.raises(MeasureError):
        envelope.settle_time(times, np.full(times.size, 1.08), 1.08, 0.02, 0.0)
    with pytest.raises(MeasureError):
        envelope.settle_time(times, np.full(times.size, 1.2), 1.08, 0.02, 0.0)


# step responses

@pytest.mark.parametrize("zeta", [0.4, 0.6])
@pytest.mark.parametrize("before, final", [(1.0, 1.1), (1.1, 1.0)])
def test_set_level_step(zeta, before, final):
    times = np.arange(1, 600) * PERIOD
    t_step = 100e-9
    after = np.clip(times - t_step, 0, None)
    values = before + (final - before) * second_order(after, zeta, 2 * np.pi * 8e6)
    response = envelope.step_response(times, values, t_step, times[-1], before, final)
    assert response.first == pytest.approx(0.1, rel=1e-6)
    assert response.overshoot_pct == pytest.approx(overshoot_of(zeta), abs=0.3)


@pytest.mark.parametrize("jump", [0.1, -0.1])
def test_cancelled_step(jump):
    # a jump that the loop cancels: the deviation is one minus the loop's own step response
    times = np.arange(1, 600) * PERIOD
    t_step = 100e-9
    after = times - t_step
    values = 1.08 + jump * np.where(after > 0, 1 - second_order(np.clip(after, 0, None), 0.4, 2 * np.pi * 8e6), 0)
    response = envelope.step_response(times, values, t_step, times[-1], 1.08, 1.08)
    assert response.first == pytest.approx(abs(jump), rel=1e-3)
    assert response.overshoot_pct == pytest.approx(overshoot_of(0.4), abs=0.3)


def test_cancelled_step_with_a_residual_against_it():
    # the loop ends 2.3 mV below where it started, on the far side from a 64 mV rise
    times = np.arange(1, 600) * PERIOD
    t_step = 100e-9
    after = np.clip(times - t_step, 0, None)
    shape = np.where(times > t_step, 1 - second_order(after, 0.5, 2 * np.pi * 8e6), 0)
    values = 1.0795 + 0.0023 * np.where(times > t_step, 0, 1) + 0.064 * shape
    response = envelope.step_response(times, values, t_step, times[-1], 1.0818, 1.0795)
    assert response.first == pytest.approx(0.064, rel=2e-3)
    assert response.overshoot_pct == pytest.approx(overshoot_of(0.5), abs=0.3)


def test_ringing_half_cycles_and_settling():
    # zeta 0.4: the peaks after the first are 25.4 %, 6.5 % and 1.6 % of it
    times = np.arange(1, 800) * PERIOD
    omega = 2 * np.pi * 8e6
    values = 1.0 + 0.1 * second_order(times, 0.4, omega)
    response = envelope.step_response(times, values, 0.0, times[-1], 1.0, 1.1)
    assert response.half_cycles == 2
    # the 2 % band is entered for good after the second peak and before the third
    period = 2 * np.pi / (omega * math.sqrt(1 - 0.4 ** 2))
    assert period < response.settle < 1.5 * period
    lighter = envelope.step_response(times, 1.0 + 0.1 * second_order(times, 0.2, omega), 0.0,
                                     times[-1], 1.0, 1.1)
    assert lighter.half_cycles > response.half_cycles
    assert lighter.settle > response.settle


def test_overdamped_step_has_no_overshoot():
    times = np.arange(1, 400) * PERIOD
    values = 1.0 + 0.1 * (1 - np.exp(-times / 15e-9))
    response = envelope.step_response(times, values, 0.0, times[-1], 1.0, 1.1)
    assert response.overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert response.half_cycles == 0
    assert response.settle == pytest.approx(15e-9 * math.log(50), abs=PERIOD)


def test_step_floor_widens_the_band():
    times = np.arange(1, 800) * PERIOD
    values = 1.0 + 0.1 * second_order(times, 0.4, 2 * np.pi * 8e6)
    # a ripple of 8 mV hides the second ringing peak (6.5 mV)
    response = envelope.step_response(times, values, 0.0, times[-1], 1.0, 1.1, floor=0.008)
    assert response.half_cycles == 1


def test_step_lost_unsettled_or_garbled_fails():
    times = np.arange(1, 400) * PERIOD
    flat = np.full(times.size, 1.08)
    with pytest.raises(MeasureError):
        envelope.step_response(times, flat, 100e-9, times[-1], 1.08, 1.08)
    with pytest.raises(MeasureError):
        envelope.step_response(times, flat + 1e-4 * np.sin(times / 5e-9), 100e-9, times[-1], 1.08, 1.08,
                               floor=1e-3)
    ringing = 1.0 + 0.1 * second_order(times, 0.05, 2 * np.pi * 8e6)
    with pytest.raises(MeasureError):
        envelope.step_response(times, ringing, 0.0, times[-1], 1.0, 1.1)
    garbled = 1.0 + 0.1 * second_order(times, 0.4, 2 * np.pi * 8e6)
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        envelope.step_response(times, garbled, 0.0, times[-1], 1.0, 1.1)
    with pytest.raises(MeasureError):
        envelope.step_response(times, garbled[:-1], 0.0, times[-1], 1.0, 1.1)
