"""Pulse, edge and window measurements on transient traces."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

LOOKBACK = 2e-9
WINDOW = 5e-9
MINIMUM = 0.075
NEAR_PEAK = 0.95


EDGE_LOW = 0.1
EDGE_HIGH = 0.9


@dataclass(frozen=True)
class Edges:
    rise_ps: float
    fall_ps: float
    swing_mv: float


@dataclass(frozen=True)
class Pulse:
    width_ps: float
    peak_mv: float
    peak_time: float
    delay_ps: float


def _crossing(t, v, index, level):
    """Time where v passes level between samples index and index + 1."""
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(t, v, level):
    """Interpolated times where v rises through level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    high = v >= level
    index = np.flatnonzero(~high[:-1] & high[1:])
    return _crossing(t, v, index, level)


def falling_edges(t, v, level):
    """Interpolated times where v falls through level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    high = v >= level
    index = np.flatnonzero(high[:-1] & ~high[1:])
    return _crossing(t, v, index, level)


def _fit_peak(t, d, top):
    """Parabola through the samples near the top, as (time, value)."""
    near = d >= NEAR_PEAK * d[top]
    first = top
    while first > 0 and near[first - 1]:
        first -= 1
    last = top
    while last < len(d) - 1 and near[last + 1]:
        last += 1
    if last - first < 2:
        first = min(max(top - 1, 0), len(d) - 3)
        last = first + 2

    # Fit in picoseconds around the top sample to keep the fit well conditioned.
    x = (t[first:last + 1] - t[top]) * 1e12
    a, b, c = np.polyfit(x, d[first:last + 1], 2)
    if a < 0:
        vertex = -b / (2 * a)
        if x[0] <= vertex <= x[-1]:
            return t[top] + vertex * 1e-12, c - b * b / (4 * a)
    return t[top], d[top]


def _baseline(t, v, t_edge, lookback, where):
    """Median of the trace over the lookback before a trigger edge."""
    if t_edge - lookback < t[0]:
        raise MeasureError(f"{where}: less than {lookback * 1e9:g} ns of trace before it")
    before = (t >= t_edge - lookback) & (t <= t_edge)
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"{where}: too few samples for a baseline")
    return np.median(v[before])


def measure_pulse(t, v, t_edge, window=WINDOW, lookback=LOOKBACK, minimum=MINIMUM):
    """Width, peak and delay of the pulse that follows a trigger edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    where = f"edge at {t_edge * 1e9:.4f} ns"

    baseline = _baseline(t, v, t_edge, lookback, where)

    # extremum in the window
    first = np.searchsorted(t, t_edge, side="left")
    last = np.searchsorted(t, t_edge + window, side="right")
    if last - first < 3:
        raise MeasureError(f"{where}: too few samples in the pulse window")
    t = t[first:last]
    d = v[first:last] - baseline
    top = int(np.argmax(np.abs(d)))
    if d[top] < 0 and -d[top] >= minimum:
        raise MeasureError(f"{where}: inverted pulse ({d[top] * 1e3:.1f} mV)")
    if d[top] < minimum:
        raise MeasureError(
            f"{where}: no pulse (largest excursion {d[top] * 1e3:.1f} mV, "
            f"needs {minimum * 1e3:g} mV)")

    peak_time, peak = _fit_peak(t, d, top)
    half = peak / 2

    # single excursion above half peak
    above = d >= half
    if above[0]:
        raise MeasureError(f"{where}: merged pulse (window starts above half peak)")
    if np.count_nonzero(~above[:-1] & above[1:]) > 1:
        raise MeasureError(f"{where}: merged pulse (two excursions above half peak)")

    # half-peak crossings
    left = np.flatnonzero(~above[:top])[-1]
    right = np.flatnonzero(~above[top:])
    if right.size == 0:
        raise MeasureError(f"{where}: pulse does not fall to half peak inside the window")
    right = top + right[0] - 1
    width = _crossing(t, d, right, half) - _crossing(t, d, left, half)

    return Pulse(
        width_ps=float(width * 1e12),
        peak_mv=float(peak * 1e3),
        peak_time=float(peak_time),
        delay_ps=float((peak_time - t_edge) * 1e12),
    )


def _checked(t, v, where):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{where}: time and trace differ in shape ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{where}: trace holds values that are not numbers")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{where}: time does not increase")
    return t, v


def pulse_edges(t, v, t_edge, window=WINDOW, lookback=LOOKBACK, minimum=MINIMUM):
    """10-90% rise and fall of the positive pulse that follows a trigger edge.

    Both edges are taken between the baseline before the edge and the pulse's peak."""
    where = f"edge at {t_edge * 1e9:.4f} ns"
    t, v = _checked(t, v, where)
    baseline = _baseline(t, v, t_edge, lookback, where)

    inside = (t >= t_edge) & (t <= t_edge + window)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{where}: too few samples in the pulse window")
    t, d = t[inside], v[inside] - baseline
    top = int(np.argmax(d))
    if d[top] < minimum:
        raise MeasureError(
            f"{where}: no pulse (largest rise {d[top] * 1e3:.1f} mV, needs {minimum * 1e3:g} mV)")
    # The largest sample, not the parabola, which overshoots a flat top.
    peak = d[top]
    low, high = EDGE_LOW * peak, EDGE_HIGH * peak

    # leading edge, the last passes upward before the peak
    below_high = np.flatnonzero(d[:top] < high)
    below_low = np.flatnonzero(d[:top] < low)
    if below_low.size == 0:
        raise MeasureError(f"{where}: window starts above {EDGE_LOW:.0%} of the peak")
    start = _crossing(t, d, below_low[-1], low)
    end = _crossing(t, d, below_high[-1], high)

    # trailing edge, the first passes downward after the peak
    under_high = np.flatnonzero(d[top:] < high)
    under_low = np.flatnonzero(d[top:] < low)
    if under_low.size == 0:
        raise MeasureError(f"{where}: pulse does not fall to {EDGE_LOW:.0%} of its peak inside the window")
    leave = _crossing(t, d, top + under_high[0] - 1, high)
    finish = _crossing(t, d, top + under_low[0] - 1, low)

    return Edges(rise_ps=float((end - start) * 1e12), fall_ps=float((finish - leave) * 1e12),
                 swing_mv=float(peak * 1e3))


def step_edge(t, v, t_edge, window=WINDOW, lookback=LOOKBACK, minimum=MINIMUM):
    """10-90% time of the single step, up or down, that follows a trigger edge.

    The levels are the median of the lookback before the edge and of the last tenth of the window."""
    where = f"edge at {t_edge * 1e9:.4f} ns"
    t, v = _checked(t, v, where)
    if t_edge - lookback < t[0] or t_edge + window > t[-1]:
        raise MeasureError(f"{where}: trace does not cover {lookback * 1e9:g} ns before and "
                           f"{window * 1e9:g} ns after it")
    before = v[(t >= t_edge - lookback) & (t <= t_edge)]
    after = v[(t >= t_edge + 0.9 * window) & (t <= t_edge + window)]
    if before.size < 2 or after.size < 2:
        raise MeasureError(f"{where}: too few samples for the levels")
    first, last = np.median(before), np.median(after)
    step = last - first
    if abs(step) < minimum:
        raise MeasureError(f"{where}: no step ({step * 1e3:.1f} mV, needs {minimum * 1e3:g} mV)")

    inside = (t >= t_edge) & (t <= t_edge + window)
    t, d = t[inside], (v[inside] - first) / step
    above_high = np.flatnonzero(d >= EDGE_HIGH)
    end_index = above_high[0] - 1
    if end_index < 0:
        raise MeasureError(f"{where}: already past {EDGE_HIGH:.0%} at the edge")
    below_low = np.flatnonzero(d[:end_index + 1] < EDGE_LOW)
    if below_low.size == 0:
        raise MeasureError(f"{where}: window starts past {EDGE_LOW:.0%} of the step")
    start = _crossing(t, d, below_low[-1], EDGE_LOW)
    end = _crossing(t, d, end_index, EDGE_HIGH)
    return float((end - start) * 1e12)


def spread(values):
    """Maximum minus minimum."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take a spread of")
    return float(values.max() - values.min())


def count_pulses(t, v, t_start, t_stop, threshold=MINIMUM, baseline=0.0):
    """Positive excursions above threshold, re-armed below half the threshold."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if not inside.any():
        raise MeasureError(
            f"no samples between {t_start * 1e9:.4f} ns and {t_stop * 1e9:.4f} ns")
    d = v[inside] - baseline

    # Drop the samples inside the hysteresis band, then count low-to-high steps.
    # An excursion already above threshold at the start is not counted.
    state = np.where(d >= threshold, 1, np.where(d < threshold / 2, 0, -1))
    state = state[state >= 0]
    state = np.concatenate([[1 if d[0] >= threshold else 0], state])
    return int(np.count_nonzero((state[:-1] == 0) & (state[1:] == 1)))


def _span(t, v, t0, t1):
    """Samples strictly inside (t0, t1) with interpolated end points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t1 > t0:
        raise MeasureError(f"empty span {t0 * 1e9:.4f} ns to {t1 * 1e9:.4f} ns")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"span {t0 * 1e9:.4f} ns to {t1 * 1e9:.4f} ns is outside the trace "
            f"({t[0] * 1e9:.4f} ns to {t[-1] * 1e9:.4f} ns)")
    inner = (t > t0) & (t < t1)
    ends = np.interp([t0, t1], t, v)
    return (np.concatenate([[t0], t[inner], [t1]]),
            np.concatenate([[ends[0]], v[inner], [ends[1]]]))


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1]."""
    _, values = _span(t, v, t0, t1)
    return float(values.max() - values.min())


def time_mean(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoidal rule."""
    times, values = _span(t, v, t0, t1)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def trigger_edges(path, t, trigger):
    """Rising edges of a trigger trace at half its top level."""
    top = float(np.max(trigger))
    if top <= 0:
        raise MeasureError(f"{path}: trigger never goes positive")
    return rising_edges(t, trigger, top / 2)
