"""Crossings, frequency, duty, fundamental and envelope of sampled waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numeric: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("waveform holds a value that is not finite")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, cycles=None):
    """Mean frequency over whole cycles between rising crossings, the last ones if cycles is given."""
    edges = crossings(t, v, level, rising=True)
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings of {level}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def unwarp_trapezoidal(measured, steps):
    """Frequency of the continuous circuit whose trapezoidal solution on these steps runs at measured.

    A trapezoidal step of h turns a resonance at w by 2 atan(w h / 2) rather than w h, so the run's
    frequency reads low by about (w h)^2 / 12. The resonance that gives the measured turn over the
    same steps is found by bisection.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not np.all(steps > 0) or not np.isfinite(measured) or measured <= 0:
        raise MeasurementError("unwarping needs a positive frequency and positive steps")
    turn = 2 * np.pi * measured * steps.sum()
    low, high = 2 * np.pi * measured, 2 * np.pi * measured * 1.1
    if np.sum(2 * np.arctan(high * steps / 2)) < turn:
        raise MeasurementError("steps too long for the trapezoidal warping to be removed")
    for _ in range(80):
        middle = (low + high) / 2
        if np.sum(2 * np.arctan(middle * steps / 2)) < turn:
            low = middle
        else:
            high = middle
    return (low + high) / (4 * np.pi)


def window_phase(t, v, reference, low, high):
    """Phase of v's component at reference over whole cycles from low to high.

    Level and slope are fitted together with the sine, so a ramp of v's level, which a plain
    Fourier sum would take partly for the sine, leaves the phase alone.
    """
    cycles = round((high - low) * reference)
    grid = np.linspace(low, high, 64 * cycles, endpoint=False)
    if cycles < 1 or grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasurementError("window lies outside the waveform or holds no cycle")
    angle = 2 * math.pi * reference * grid
    basis = np.column_stack([np.ones_like(grid), (grid - low) / (high - low), np.cos(angle), np.sin(angle)])
    _, _, cosine, sine = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)[0]
    if cosine == 0 and sine == 0:
        raise MeasurementError(f"no component at {reference:.7g} Hz")
    return math.atan2(-sine, cosine)


def phase_frequency(t, v, reference, start, window):
    """Frequency of v from the phase of its component near reference, over windows of whole cycles.

    A straight line through the windows' phases gives the offset from reference, so a drift of v's
    level or amplitude, as the loops settle, hardly moves it. The sine's image at minus its
    frequency reads an offset of 720 ppm about 0.25 ppm low, so a second pass runs at the first
    estimate.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    estimate = reference
    for _ in range(2):
        period = 1.0 / estimate
        count = math.floor((t[-1] - start) / (window * period) + 1e-9)
        if count < 3:
            raise MeasurementError(f"only {count} windows of {window} cycles after {start:.4g} s")
        centres, phases = [], []
        for k in range(count):
            low = start + k * window * period
            centres.append(low + window * period / 2)
            phases.append(window_phase(t, v, estimate, low, low + window * period))
        estimate += np.polyfit(centres, np.unwrap(phases), 1)[0] / (2 * math.pi)
    return estimate


def duty_cycle(t, v, level, cycles=None):
    """High time over period in percent, over whole cycles from rising edge to rising edge."""
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    if cycles is not None:
        rise = rise[-(cycles + 1):]
    if rise.size < 3:
        raise MeasurementError(f"only {rise.size} rising crossings of {level}")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise MeasurementError("rising and falling crossings do not alternate")
    high = np.sum(fall - rise[:-1])
    return 100.0 * high / (rise[-1] - rise[0])


def fundamental(t, v, freq, start=None, stop=None):
    """Complex amplitude of the component at freq, so v ~ Re(a * exp(j w t)), over whole cycles."""
    t, v = _check(t, v)
    if freq <= 0:
        raise MeasurementError("frequency must be positive")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    period = 1.0 / freq
    cycles = math.floor((stop - start) / period + 1e-9)
    if cycles < 1:
        raise MeasurementError("window holds less than one cycle")
    stop = start + cycles * period
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasurementError("window lies outside the waveform")
    sample = np.interp(grid, t, v)
    return 2.0 * np.mean(sample * np.exp(-2j * math.pi * freq * grid))


def cycle_swings(t, v, freq, start=None):
    """Peak-to-peak value of each whole cycle from start on."""
    t, v = _check(t, v)
    start = t[0] if start is None else start
    period = 1.0 / freq
    count = math.floor((t[-1] - start) / period + 1e-9)
    if count < 1:
        raise MeasurementError("waveform holds less than one cycle")
    swings = []
    for k in range(count):
        low = start + k * period
        grid = np.linspace(low, low + period, 64, endpoint=False)
        sample = np.interp(grid, t, v)
        swings.append(sample.max() - sample.min())
    return np.array(swings)


def _vertex(t, v, index):
    """Extreme value of the parabola through sample index and its two neighbours.

    A sample at either end, or a parabola whose vertex lies outside its three samples, gives the
    sample itself.
    """
    if index == 0 or index == t.size - 1:
        return float(v[index])
    x = t[index - 1:index + 2] - t[index]
    y = v[index - 1:index + 2]
    curve, slope, value = np.polyfit(x, y, 2)
    if curve == 0:
        return float(y[1])
    top = -slope / (2 * curve)
    if not x[0] <= top <= x[2]:
        return float(y[1])
    return float(value - slope * slope / (4 * curve))


def peak_to_peak(t, v):
    """Highest minus lowest value, each the vertex of a parabola through the extreme sample and its neighbours.

    The bare samples of a sine at n points a cycle read low by up to (pi/n)^2/2 of its amplitude at
    each end, 1.2% at 20 points. The parabolas take that to 0.04% at 20 points.
    """
    t, v = _check(t, v)
    if t.size < 3:
        raise MeasurementError("peak-to-peak needs three or more samples")
    return _vertex(t, v, int(np.argmax(v))) - _vertex(t, v, int(np.argmin(v)))


def envelope_drift(swings, window):
    """Relative change of the mean swing between the first and last tenth of the last window cycles."""
    swings = np.asarray(swings, dtype=float)
    if swings.size < window or window < 20:
        raise MeasurementError(f"need at least {max(window, 20)} cycles, have {swings.size}")
    tail = swings[-window:]
    tenth = window // 10
    first = tail[:tenth].mean()
    last = tail[-tenth:].mean()
    if first <= 0:
        raise MeasurementError("envelope is zero")
    return (last - first) / first


def interpolate_where(xs, ys, target):
    """The x at which the piecewise-linear ys(xs) first reaches target."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.size != ys.size or xs.size < 2:
        raise MeasurementError("need two or more points of equal count")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasurementError("points hold a value that is not finite")
    for k in range(xs.size - 1):
        y0, y1 = ys[k], ys[k + 1]
        if (y0 - target) * (y1 - target) <= 0 and y0 != y1:
            return xs[k] + (target - y0) * (xs[k + 1] - xs[k]) / (y1 - y0)
    raise MeasurementError(f"target {target} is not bracketed by {ys.tolist()}")


def farthest_from(values, center):
    """The value farthest from center, the first one on a tie."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values")
    return max(values, key=lambda value: abs(value - center))


def settle_time(t, v, start, band, flat):
    """Time from start until v stays within band of its final value, the mean of the last flat seconds."""
    t, v = _check(t, v)
    tail = t >= t[-1] - flat
    if t[-1] - flat <= start or np.count_nonzero(tail) < 3:
        raise MeasurementError("waveform ends before its final window")
    final = v[tail].mean()
    if np.ptp(v[tail]) > band / 2:
        raise MeasurementError(f"not settled: moves {np.ptp(v[tail]):.4g} over the final window")
    outside = np.nonzero((t >= start) & (np.abs(v - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasurementError("never settles")
    return t[last + 1] - start
