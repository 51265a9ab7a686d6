"""Envelope of a periodic wave, one peak to peak a period, and its response to steps."""

import math
from dataclasses import dataclass

import numpy as np

from bunsub import measure
from bunsub.measure import MeasureError


def _vertex(t, v, k):
    """Value at the vertex of the parabola through samples k - 1, k and k + 1,
    kept between the outer two."""
    x0, x1, x2 = t[k - 1:k + 2]
    y0, y1, y2 = v[k - 1:k + 2]
    if not x0 < x1 < x2:
        return y1
    d0 = (y1 - y0) / (x1 - x0)
    a = ((y2 - y1) / (x2 - x1) - d0) / (x2 - x0)
    if a == 0:
        return y1
    x = min(max(0.5 * (x0 + x1) - d0 / (2 * a), x0), x2)
    return y0 + d0 * (x - x0) + a * (x - x0) * (x - x1)


def _extreme(t, v, k, sign):
    """Sample k, or the vertex through it and its neighbours where it is a
    local extreme of the record (sign +1 for a top, -1 for a bottom)."""
    if 0 < k < t.size - 1 and sign * v[k] >= sign * v[k - 1] and sign * v[k] >= sign * v[k + 1]:
        return sign * max(sign * v[k], sign * _vertex(t, v, k))
    return v[k]


def envelope(t, v, period, t0, t1):
    """Peak to peak of v in each whole period from t0 to t1, with the time at
    the end of each period.

    Each top and bottom is taken through a parabola on the simulator's own
    points around it, so that a smooth wave's peak between two time points is
    not cut off by the time step.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("time and value must be equal-length vectors of 3 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if not period > 0:
        raise MeasureError("the period must be positive")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or not t1 > t0:
        raise MeasureError(f"window {t0}..{t1} lies outside the data {t[0]}..{t[-1]}")
    count = int(math.floor((t1 - t0) / period + 1e-9))
    if count < 1:
        raise MeasureError("window shorter than one period")

    swings = np.empty(count)
    for k in range(count):
        start, end = t0 + k * period, t0 + (k + 1) * period
        inside = np.nonzero((t >= start) & (t < end))[0]
        if inside.size < 3:
            raise MeasureError("fewer than three time points in a period")
        top = _extreme(t, v, inside[np.argmax(v[inside])], 1)
        bottom = _extreme(t, v, inside[np.argmin(v[inside])], -1)
        edges = np.interp([start, end], t, v)
        swings[k] = max(top, edges.max()) - min(bottom, edges.min())
    return t0 + period * (np.arange(count) + 1), swings


def _samples(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError("envelope times and values must be equal-length vectors of 2 or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("envelope holds a NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("envelope times must rise")
    return times, values


def level(times, values, t0, t1):
    """Mean of the envelope samples that fall after t0 and up to t1."""
    times, values = _samples(times, values)
    inside = (times > t0) & (times <= t1 + 1e-15)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two envelope samples from {t0} to {t1}")
    return float(np.mean(values[inside]))


def change_pct(before, after):
    """Change from before to after, in percent of before."""
    before, after = float(before), float(after)
    if not (math.isfinite(before) and math.isfinite(after)) or before == 0:
        raise MeasureError("a change needs two finite levels and a level before that is not zero")
    return 100.0 * (after - before) / before


def farthest_from_zero(values):
    """Name and signed value of the named value farthest from zero."""
    if not values:
        raise MeasureError("no values given")
    try:
        numbers = {name: float(value) for name, value in values.items()}
    except (TypeError, ValueError):
        raise MeasureError(f"a value is not a number: {values}")
    if not all(math.isfinite(number) for number in numbers.values()):
        raise MeasureError("a value is a NaN or infinity")
    name = max(numbers, key=lambda key: abs(numbers[key]))
    return name, numbers[name]


def settle_time(times, values, final, fraction, start):
    """Time after start at which the envelope last enters final +- fraction of
    final. The envelope must lie outside that band at some point after start,
    or the entry lies before the data can show it."""
    times, values = _samples(times, values)
    band = fraction * abs(final)
    after = times >= start
    if not np.any(np.abs(values[after] - final) > band):
        raise MeasureError("envelope is inside the band from its first sample after the start")
    return measure.last_entry(times, values, final, band, start)


@dataclass
class StepResponse:
    first: float          # largest deviation from the final level on the side the step moved it to first
    overshoot_pct: float  # largest deviation on the other side after that, in percent of first
    half_cycles: int      # excursions past the band after the first, each on the other side of the last
    settle: float         # time from the step to the last entry into final +- band


def step_response(times, values, t_step, t_end, before, final, fraction=0.02, floor=0.0):
    """Excursions of an envelope after a step at t_step, up to t_end.

    The response starts at before, the level just ahead of the step, and ends at
    final. The first excursion is the deviation from final that the step makes
    first: the whole change for a step of the set level, the jump for a step
    that the loop then cancels. The overshoot is the largest deviation on the
    other side after it, in percent of it. The band is the fraction of the first
    excursion, or floor (the envelope's own ripple, say) where that is wider.
    """
    times, values = _samples(times, values)
    if not 0 < fraction < 1:
        raise MeasureError("the band must be a fraction between 0 and 1")
    inside = (times > t_step) & (times <= t_end + 1e-15)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two envelope samples from {t_step} to {t_end}")
    deviation = np.concatenate(([before - final], values[inside] - final))
    moment = np.concatenate(([t_step], times[inside]))
    if not np.all(np.isfinite(deviation)):
        raise MeasureError("a level is a NaN or infinity")

    # The first excursion is found where the deviation first passes half its
    # largest value, so that a loop's small residual ahead of a cancelled jump
    # is not taken for it.
    largest = float(np.max(np.abs(deviation)))
    if largest == 0:
        raise MeasureError("the envelope does not move after the step")
    start = int(np.nonzero(np.abs(deviation) >= 0.5 * largest)[0][0])
    side = math.copysign(1.0, deviation[start])
    crossed = start + np.nonzero(side * deviation[start:] < 0)[0]
    end = int(crossed[0]) if crossed.size else deviation.size
    first = float(np.max(side * deviation[start:end]))
    band = max(fraction * first, floor)
    if not first > 2 * band:
        raise MeasureError("the first excursion is lost in the envelope's ripple")

    rest = -side * deviation[end:]
    overshoot = 100.0 * max(0.0, float(np.max(rest))) / first if rest.size else 0.0
    half_cycles, current = 0, side
    for value in deviation[end:]:
        if -current * value > band:
            half_cycles += 1
            current = -current
    if abs(deviation[-1]) > band:
        raise MeasureError("never settles: the envelope is still outside the band at the end of the window")
    settle = measure.last_entry(moment, deviation, 0.0, band, t_step)
    return StepResponse(first, overshoot, half_cycles, settle)
