"""Waveform and impedance measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def crystal_fs(lm, cm):
    """Series resonance of the motional arm, in Hz."""
    if lm <= 0 or cm <= 0:
        raise MeasureError(f"motional L and C must be positive (Lm {lm}, Cm {cm})")
    return 1.0 / (2.0 * math.pi * math.sqrt(lm * cm))


def load_frequency(fs, cm, c0, cl):
    """Crystal frequency with load capacitance CL across its pins."""
    return fs * (1.0 + cm / (2.0 * (c0 + cl)))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into an array of `columns` columns.

    wrdata repeats the scale before every vector, so a complex vector gives
    three columns (scale, real, imaginary) and a real one two.
    """
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number row: {line.strip()!r}") from None
                if len(values) != columns:
                    raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
                rows.append(values)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return data


def impedance_at(freq, z, f0):
    """Complex impedance at f0, interpolated linearly between .ac points."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.shape != z.shape or freq.size < 2:
        raise MeasureError("impedance needs matching frequency and value arrays of two or more points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep {freq[0]:g}-{freq[-1]:g} Hz")
    return complex(np.interp(f0, freq, z.real), np.interp(f0, freq, z.imag))


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings need matching time and value arrays")
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(edges):
    """Mean frequency from a train of like edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"frequency needs three edges or more, got {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def trapezoidal_frequency(t, edges):
    """Frequency of a resonance from a train of its like edges in a run of trapezoidal steps at times t.

    A trapezoidal step h turns a resonance at w through 2 atan(w h / 2), not w h, so its edges come
    late, and the frequency that they give is low by about (w h)^2 / 12. Every reactance of the run
    is integrated the same way, so the frequency is the w whose turns over the steps between the
    first and the last edge add up to the whole cycles between them.
    """
    t = np.asarray(t, dtype=float)
    raw = frequency(edges)
    edges = np.asarray(edges, dtype=float)
    first, last = edges[0], edges[-1]
    if t.size < 2 or first < t[0] or last > t[-1] or np.any(np.diff(t) < 0):
        raise MeasureError("the times must not fall and must span the edges")
    # the steps that hold the edges, and the share of each that lies between them, since an edge is
    # interpolated along its step
    start = int(np.searchsorted(t, first, side="right")) - 1
    stop = int(np.searchsorted(t, last, side="left"))
    start, stop = max(start, 0), max(stop, start + 1)
    steps = np.diff(t[start:stop + 1])
    share = np.ones_like(steps)
    share[0] -= (first - t[start]) / steps[0]
    share[-1] -= (t[stop] - last) / steps[-1]
    turns = 2 * math.pi * (edges.size - 1)
    w = 2 * math.pi * raw
    for _ in range(20):
        error = np.sum(share * 2 * np.arctan(w * steps / 2)) - turns
        change = error / np.sum(share * steps / (1 + (w * steps / 2) ** 2))
        w -= change
        if abs(change) < 1e-13 * w:
            return w / (2 * math.pi)
    raise MeasureError("the trapezoidal frequency did not converge")


def duty(rising, falling):
    """Share of each whole period spent high, from rising to falling edges."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size < 2:
        raise MeasureError("duty needs two rising edges or more")
    high = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between rising edges at {start:.6g} s and {end:.6g} s")
        high.append((inside[0] - start) / (end - start))
    return float(np.mean(high))


def _vertex(t, y, index):
    """Extremum of the parabola through the three samples around index."""
    index = min(max(index, 1), t.size - 2)
    t3, y3 = t[index - 1:index + 2], y[index - 1:index + 2]
    a, b, c = np.polyfit(t3 - t3[1], y3, 2)
    if a == 0:
        return y3[1]
    offset = -b / (2 * a)
    if abs(offset) > t3[2] - t3[0]:
        return y3[1]
    return c - b * b / (4 * a)


def local_mean(t, v, span):
    """Mean of v over a window of `span` seconds centred on each sample."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    low = np.clip(t - span / 2, t[0], t[-1])
    high = np.clip(t + span / 2, t[0], t[-1])
    width = high - low
    return (np.interp(high, t, area) - np.interp(low, t, area)) / width


def envelope(t, v):
    """Half the peak-to-peak swing of each cycle of v, refined by parabolas.

    A slow drift of the DC level (a bias loop settling) does not move the
    result, because each cycle is taken about a one-period running mean.
    Returns the mid-cycle times and the amplitudes.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 5:
        raise MeasureError("an envelope needs matching time and value arrays")
    trend = np.polyval(np.polyfit(t - t[0], v, 1), t - t[0])
    first = crossings(t, v - trend, 0.0, rising=True)
    if first.size < 4:
        raise MeasureError(f"an envelope needs three cycles or more, found {max(first.size - 1, 0)}")
    period = float(np.median(np.diff(first)))
    centre = v - local_mean(t, v, period)
    starts = crossings(t, centre, 0.0, rising=True)
    starts = starts[(starts >= t[0] + period / 2) & (starts <= t[-1] - period / 2)]
    if starts.size < 4:
        raise MeasureError(f"an envelope needs three cycles or more, found {max(starts.size - 1, 0)}")
    times, amplitudes = [], []
    for start, end in zip(starts[:-1], starts[1:]):
        inside = np.nonzero((t >= start) & (t < end))[0]
        if inside.size < 5:
            raise MeasureError(f"fewer than five samples in the cycle at {start:.6g} s")
        top = _vertex(t, v, inside[np.argmax(v[inside])])
        bottom = _vertex(t, v, inside[np.argmin(v[inside])])
        times.append(0.5 * (start + end))
        amplitudes.append(0.5 * (top - bottom))
    return np.array(times), np.array(amplitudes)


def growth_rate(times, peaks):
    """Envelope growth rate sigma in 1/s, from a fit of ln(peak) against time."""
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if times.size < 3 or times.shape != peaks.shape:
        raise MeasureError("a growth rate needs three envelope points or more")
    if np.any(peaks <= 0):
        raise MeasureError("envelope points must be positive")
    slope, _ = np.polyfit(times - times[0], np.log(peaks), 1)
    return float(slope)


def rate_bracket(amplitudes, rates):
    """Neighbouring amplitudes between which the growth rate falls through zero.

    The points may come in any order. The rate must fall through zero as the
    amplitude rises (a stable settled point); the bracket nearest the lowest
    amplitude is taken. Returns (low amplitude, low rate, high amplitude, high rate).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if amplitudes.size < 2 or amplitudes.shape != rates.shape:
        raise MeasureError("the zero of the rate needs two points or more")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(rates))):
        raise MeasureError("the rate points must be finite")
    order = np.argsort(amplitudes)
    amplitudes, rates = amplitudes[order], rates[order]
    if np.any(np.diff(amplitudes) == 0):
        raise MeasureError("two rate points share one amplitude")
    for index in range(amplitudes.size - 1):
        low, high = rates[index], rates[index + 1]
        if low > 0 >= high:
            return float(amplitudes[index]), float(low), float(amplitudes[index + 1]), float(high)
    raise MeasureError("the growth rate never falls through zero over the amplitudes run")


def secant_zero(low, low_rate, high, high_rate):
    """Zero of the straight line through (low, low_rate) and (high, high_rate)."""
    return low + low_rate / (low_rate - high_rate) * (high - low)


def zero_of_rate(amplitudes, rates):
    """Amplitude at which the growth rate falls through zero, interpolated in its bracket."""
    return secant_zero(*rate_bracket(amplitudes, rates))


def time_mean(t, v):
    """Mean of v over time, for unevenly spaced transient points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or t[-1] <= t[0]:
        raise MeasureError("a time mean needs two points or more over a rising time")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def cycle_starts(t, v):
    """Rising crossings of v through its own time mean, one a cycle."""
    return crossings(t, np.asarray(v, dtype=float) - time_mean(t, v), 0.0, rising=True)
