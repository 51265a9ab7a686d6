"""Waveform and small-signal measurements shared by the benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


# input checks

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length vectors of 2 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _window(t, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window {t0}..{t1}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0}..{t1} lies outside the data {t[0]}..{t[-1]}")


def resample(t, v, t0, t1, step):
    """Values on a uniform grid from t0 to t1 (both included)."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    count = int(round((t1 - t0) / step))
    if count < 2:
        raise MeasureError("window shorter than two steps")
    grid = np.linspace(t0, t1, count + 1)
    return grid, np.interp(grid, t, v)


# tones

def tone(t, v, freq, t0, t1, points_per_period=32):
    """Complex amplitude of one tone, from a DFT over a window of whole periods.

    The window must hold a whole number of periods of freq, so that every other
    tone on the same grid falls in a bin of its own.
    """
    if freq <= 0:
        raise MeasureError("tone frequency must be positive")
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"window of {(t1 - t0) * 1e9:g} ns is not whole periods of {freq:g} Hz")
    step = 1.0 / (freq * points_per_period)
    count = int(math.ceil((t1 - t0) / step))
    grid, values = resample(t, v, t0, t1, (t1 - t0) / count)
    # rectangle rule over [t0, t1): exact for a band-limited periodic signal
    phasor = np.exp(-2j * np.pi * freq * (grid[:-1] - t0))
    return 2.0 * np.mean(values[:-1] * phasor)


def gain_db(out_amplitude, in_amplitude):
    if abs(in_amplitude) == 0 or abs(out_amplitude) == 0:
        raise MeasureError("zero amplitude: no gain can be formed")
    return 20.0 * math.log10(abs(out_amplitude) / abs(in_amplitude))


def minus_3db(freqs, gains, reference_db):
    """Frequency where the gain first falls 3 dB below reference_db, interpolated
    linearly in dB against log frequency between the two tones that bracket it."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if freqs.size < 2 or freqs.shape != gains.shape or not np.all(np.isfinite(gains)):
        raise MeasureError("need matching frequency and gain lists of 2 or more finite points")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequencies must rise")
    level = reference_db - 3.0
    below = np.nonzero(gains < level)[0]
    if below.size == 0:
        raise MeasureError("gain never falls 3 dB below the reference within the tones")
    k = below[0]
    if k == 0:
        raise MeasureError("gain is already 3 dB down at the lowest tone")
    x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
    g0, g1 = gains[k - 1], gains[k]
    return math.exp(x0 + (level - g0) * (x1 - x0) / (g1 - g0))


def dbm_into(amplitude, resistance):
    """Power of a sine of this peak amplitude across a resistance, in dBm."""
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    if power <= 0:
        raise MeasureError("zero power has no dBm value")
    return 10.0 * math.log10(power / 1e-3)


# averages and settling

def period_average(t, v, period, step=None):
    """Running mean over one period, returned on a uniform grid starting one
    period after the first sample (so every point averages real data)."""
    t, v = _series(t, v)
    if period <= 0 or t[-1] - t[0] < period:
        raise MeasureError("record is shorter than one averaging period")
    step = step or period / 50.0
    grid, values = resample(t, v, t[0], t[-1], step)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    lag = int(round(period / step))
    mean = (integral[lag:] - integral[:-lag]) / (grid[lag:] - grid[:-lag])
    return grid[lag:], mean


def final_value(t, v, span):
    """Mean of the last span of a record."""
    t, v = _series(t, v)
    if t[-1] - t[0] < span:
        raise MeasureError("record is shorter than the final span")
    grid, values = resample(t, v, t[-1] - span, t[-1], span / 200.0)
    return float(np.trapezoid(values, grid) / span)


def last_entry(t, v, target, tolerance, start):
    """Time after start at which v last enters target +- tolerance and stays.

    Fails where v is outside the band at the end of the record."""
    t, v = _series(t, v)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    keep = t >= start
    if not np.any(keep):
        raise MeasureError("no data after the start time")
    t, v = t[keep], v[keep]
    outside = np.abs(v - target) > tolerance
    if outside[-1]:
        raise MeasureError("never settles: still outside the band at the end of the record")
    if not np.any(outside):
        return 0.0
    k = np.nonzero(outside)[0][-1]
    # interpolate the crossing between the last outside and first inside point
    edge = target + math.copysign(tolerance, v[k] - target)
    if v[k + 1] == v[k]:
        crossing = t[k + 1]
    else:
        crossing = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return float(crossing - start)


def trailing_mean(t, v, span, end, step):
    """Mean of v over the span before each point of a uniform grid ending at end.

    The step is trimmed to divide the span exactly, and the grid starts one span
    after the record does, so every point averages real data.
    """
    t, v = _series(t, v)
    if not 0 < step <= span:
        raise MeasureError("span and step must be positive, the step no longer than the span")
    if end > t[-1] + 1e-15:
        raise MeasureError(f"end {end} lies after the data, which ends at {t[-1]}")
    lag = int(round(span / step))
    step = span / lag
    count = int(math.floor((end - t[0]) / step + 1e-9))
    if count < lag:
        raise MeasureError("record before the end is shorter than one span")
    grid = end - step * np.arange(count, -1, -1)
    values = np.interp(grid, t, v)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * step)))
    return grid[lag:], (integral[lag:] - integral[:-lag]) / span


def trailing_settle(t, v, span, tolerance, start, end, step):
    """Settling time after start, and final value, of v's trailing mean over span.

    The final value is the mean over the span that ends at end, and the time is
    where the trailing mean last enters final +- tolerance. A ripple whose period
    divides the span drops out of both, so once v repeats neither moves with end.
    Each point averages the span before it, so the time can come out later than
    v's own settling but never earlier. Fails where the mean never leaves the
    band after start, since the entry then lies before the data can show it.
    """
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    grid, mean = trailing_mean(t, v, span, end, step)
    final = float(mean[-1])
    after = grid >= start
    if not np.any(after):
        raise MeasureError("the trailing mean ends before the start")
    if not np.any(np.abs(mean[after] - final) > tolerance):
        raise MeasureError("trailing mean is inside the band from its first point after the start")
    return last_entry(grid, mean, final, tolerance, start), final


def peak_to_peak(t, v, t0, t1):
    """Peak to peak of v from t0 to t1, the window's ends interpolated."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    inside = v[(t > t0) & (t < t1)]
    values = np.concatenate((inside, np.interp([t0, t1], t, v)))
    return float(values.max() - values.min())


def mean_ripple(t, v, period, t0, t1, step):
    """Peak to peak from t0 to t1 of v's trailing mean over one period."""
    grid, mean = trailing_mean(t, v, period, t1, step)
    return peak_to_peak(grid, mean, t0, t1)


def extremes(t, v, t0, t1):
    """Least and greatest value of v from t0 to t1, the window's ends interpolated."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    inside = v[(t > t0) & (t < t1)]
    values = np.concatenate((inside, np.interp([t0, t1], t, v)))
    return float(values.min()), float(values.max())


def largest(values):
    """Name and value of the largest of several named values."""
    if not values:
        raise MeasureError("no values given")
    try:
        numbers = {name: float(value) for name, value in values.items()}
    except (TypeError, ValueError):
        raise MeasureError(f"a value is not a number: {values}")
    if not all(math.isfinite(number) for number in numbers.values()):
        raise MeasureError("a value is a NaN or infinity")
    name = max(numbers, key=numbers.get)
    return name, numbers[name]


def latest(times):
    """Name and value of the latest of several named times."""
    if not times:
        raise MeasureError("no times given")
    try:
        values = {name: float(value) for name, value in times.items()}
    except (TypeError, ValueError):
        raise MeasureError(f"a time is not a number: {times}")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a time is a NaN or infinity")
    name = max(values, key=values.get)
    return name, values[name]


def cycle_swing(t, v, period, t0, t1):
    """Peak-to-peak of v in each period from t0 to t1; the list of swings."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    count = int(math.floor((t1 - t0) / period + 1e-9))
    if count < 1:
        raise MeasureError("window shorter than one period")
    swings = []
    for k in range(count):
        grid, values = resample(t, v, t0 + k * period, t0 + (k + 1) * period, period / 100.0)
        swings.append(float(values.max() - values.min()))
    return np.array(swings)


def fold_periods(t, v, period, periods, t_end, samples):
    """The last periods of a periodic record before t_end, averaged onto one
    period of samples points (the period's end left out)."""
    if periods < 1 or samples < 2:
        raise MeasureError("need at least one period of two samples")
    grid, values = resample(t, v, t_end - periods * period, t_end, period / samples)
    if values.size != periods * samples + 1:
        raise MeasureError("the folded window does not hold whole periods")
    return values[:-1].reshape(periods, samples).mean(axis=0)


# duty

def duty_from_conductance(t, conductance, lo_period, t0, periods):
    """Share of the 2LO period in which a switch's conductance exceeds half its peak.

    A switch pumped at the LO conducts once per LO period. In each LO period from
    t0, the time above half of that period's peak is divided by half the LO
    period (the 2LO period); the result is the mean over the periods, in percent.
    """
    t, conductance = _series(t, conductance)
    _window(t, t0, t0 + periods * lo_period)
    shares = []
    for k in range(periods):
        grid, values = resample(t, conductance, t0 + k * lo_period, t0 + (k + 1) * lo_period,
                                lo_period / 2000.0)
        peak = values.max()
        if not peak > 0:
            raise MeasureError("switch never conducts in an LO period")
        above = values[:-1] > 0.5 * peak
        shares.append(above.mean() * lo_period / (0.5 * lo_period))
    return 100.0 * float(np.mean(shares))


def terminal_conductance(gds, vgs, law_vgs, law_conductance, law_gds, floor=0.01):
    """A switch's terminal conductance at each instant, from its channel gds and V_GS.

    The kit's gds is the channel's alone, and the source and drain resistances
    sit in series with it, so gds reads high, most of all near the peak. Their sum
    R = 1/G - 1/gds is taken against V_GS from a DC law of the same switch (G is
    its current over a small drain-source voltage) wherever G is at least floor
    times its largest value, and held at that range's ends outside it, where
    gds R is negligible. Applied to the law's own gds, this gives back G.
    """
    law_vgs, law_conductance = _series(law_vgs, law_conductance)
    _, law_gds = _series(law_vgs, law_gds)
    if np.any(np.diff(law_vgs) <= 0):
        raise MeasureError("the law's V_GS must rise")
    if not 0 < floor < 1:
        raise MeasureError("floor must lie between 0 and 1")
    used = law_conductance >= floor * law_conductance.max()
    if not law_conductance.max() > 0 or np.count_nonzero(used) < 2 or np.any(law_gds[used] <= 0):
        raise MeasureError("the law has too few conducting points, or a gds of zero or less where it conducts")
    series = 1.0 / law_conductance[used] - 1.0 / law_gds[used]
    gds = np.asarray(gds, dtype=float)
    vgs = np.asarray(vgs, dtype=float)
    if gds.shape != vgs.shape or gds.ndim != 1 or not (np.all(np.isfinite(gds)) and np.all(np.isfinite(vgs))):
        raise MeasureError("gds and V_GS must be finite vectors of equal length")
    if np.any(gds < 0):
        raise MeasureError("gds is negative")
    resistance = np.interp(vgs, law_vgs[used], series)
    denominator = 1.0 + gds * resistance
    if np.any(denominator <= 0):
        raise MeasureError("the law's series resistance would make the conductance negative")
    return gds / denominator


def worst_from_half(duties):
    """The duty farthest from 50 %, with its sign kept."""
    values = [float(d) for d in duties]
    if not values:
        raise MeasureError("no duties given")
    return max(values, key=lambda d: abs(d - 50.0))


def crossing_slope(t, v, level, t0, t1):
    """Mean absolute slope of v (V/s) where it crosses level, rising and falling,
    and the count of each."""
    t, v = _series(t, v)
    _window(t, t0, t1)
    grid, values = resample(t, v, t0, t1, (t1 - t0) / 20000.0)
    above = values > level
    rising, falling = [], []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        slope = (values[k + 1] - values[k]) / (grid[k + 1] - grid[k])
        (rising if slope > 0 else falling).append(abs(slope))
    if not rising or not falling:
        raise MeasureError("level is not crossed both ways in the window")
    return float(np.mean(rising)), float(np.mean(falling)), len(rising), len(falling)


# loop gain

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasureError("voltage and current ratios must be matching arrays")
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def probe_loop_gain(v_run, i_run):
    """Loop gain at a break probed as in tests/cases/rc_loop.sp.

    The probe is a series source from the loop input x to the driver node y
    (Vinj x y) and a current source into y. v_run and i_run each hold complex
    arrays (vx, vy, ivinj) from the run with the voltage and with the current
    injection of unit size. Tv is -vy/vx. In the current run the loop input
    takes -ivinj and the driver side takes 1 + ivinj, and Ti is their ratio.
    """
    vx, vy, _ = (np.asarray(a, dtype=complex) for a in v_run)
    _, _, ivinj = (np.asarray(a, dtype=complex) for a in i_run)
    if np.any(vx == 0) or np.any(ivinj == 0):
        raise MeasureError("probe reads zero: the break is not in the loop")
    return middlebrook(-vy / vx, -(1.0 + ivinj) / ivinj)


def _loop_arrays(freqs, loop_gain):
    freqs = np.asarray(freqs, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freqs.size < 2 or freqs.shape != loop_gain.shape:
        raise MeasureError("need matching frequency and loop-gain arrays")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain holds a NaN or infinity")
    if abs(np.angle(loop_gain[0], deg=True)) > 45.0:
        raise MeasureError("loop gain is not positive at low frequency: wrong sign or a positive loop")
    return freqs, loop_gain, np.abs(loop_gain)


def _margin_at(freqs, loop_gain, magnitude, k):
    """Margin and frequency at the unity crossing between points k-1 and k,
    interpolated in log magnitude against log frequency."""
    phase = np.unwrap(np.angle(loop_gain))
    x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
    m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = (0.0 - m0) / (m1 - m0)
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # a loop whose phase first rises can unwrap a whole turn away
    margin = (180.0 + math.degrees(phase_at) + 180.0) % 360.0 - 180.0
    return margin, math.exp(x0 + share * (x1 - x0))


def phase_margin(freqs, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T|.

    T is the loop gain of a negative-feedback loop, positive and real at low
    frequency; its phase is unwrapped from there.
    """
    freqs, loop_gain, magnitude = _loop_arrays(freqs, loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    crossing = np.nonzero(magnitude <= 1.0)[0]
    if crossing.size == 0:
        raise MeasureError("loop gain never falls to unity within the sweep")
    return _margin_at(freqs, loop_gain, magnitude, crossing[0])


def phase_margin_falling(freqs, loop_gain):
    """Phase margin at the last unity crossing where |T| falls, for a loop whose
    gain may start below unity and rise above it (a band-pass loop)."""
    freqs, loop_gain, magnitude = _loop_arrays(freqs, loop_gain)
    falling = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if falling.size == 0:
        raise MeasureError("loop gain never falls through unity within the sweep")
    if magnitude[-1] > 1.0:
        raise MeasureError("loop gain is above unity at the highest frequency")
    return _margin_at(freqs, loop_gain, magnitude, falling[-1] + 1)


def worst(values):
    """Smallest of several margins; fails on an empty list."""
    values = [float(x) for x in values]
    if not values:
        raise MeasureError("no values given")
    return min(values)
