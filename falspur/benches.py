"""Figures of the signoff benches, each from one wrdata file."""

import re

import numpy as np

from . import waves
from .errors import MeasureError
from .pulses import (WINDOW, count_pulses, measure_pulse, peak_to_peak, pulse_edges,
                     rising_edges, spread, time_mean, trigger_edges)

TRAIN_EDGES = 16
FINAL_SPAN = 100e-9
SETTLE_BAND = 0.05
BURST_LOOKBACK = 0.3e-9


def _train(path, names):
    data = waves.read(path, ["v(trigsrc)", "vdiff", *names])
    t = data["time"]
    edges = trigger_edges(path, t, data["v(trigsrc)"])
    if edges.size < TRAIN_EDGES:
        raise MeasureError(
            f"{path}: {edges.size} rising trigger edges, needs {TRAIN_EDGES}")
    edges = edges[-TRAIN_EDGES:]

    # count span
    period = (edges[-1] - edges[0]) / (TRAIN_EDGES - 1)
    start = edges[0] - period / 4
    stop = start + TRAIN_EDGES * period
    if stop > t[-1]:
        raise MeasureError(f"{path}: trace ends before the last period is complete")

    pulses = [measure_pulse(t, data["vdiff"], edge) for edge in edges]
    count = count_pulses(t, data["vdiff"], start, stop)
    return data, start, stop, pulses, count


def train(path):
    data, start, stop, pulses, count = _train(path, ["v(vdd)", "pext"])
    t = data["time"]
    return [
        ("pulses", count),
        ("supply_pp_mv", peak_to_peak(t, data["v(vdd)"], start, stop) * 1e3),
        ("power_mw", time_mean(t, data["pext"], start, stop) * 1e3),
        ("delay_pp_ps", spread([pulse.delay_ps for pulse in pulses])),
        ("width_ps", float(np.mean([pulse.width_ps for pulse in pulses]))),
        ("peak_mv", float(np.mean([pulse.peak_mv for pulse in pulses]))),
    ]


def ripple(path):
    _, _, _, pulses, count = _train(path, [])
    return [
        ("pulses", count),
        ("delay_pp_ps", spread([pulse.delay_ps for pulse in pulses])),
        ("width_pp_ps", spread([pulse.width_ps for pulse in pulses])),
    ]


def width(path):
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    t = data["time"]

    # The first edge can still be settling, so it is left out.
    edges = trigger_edges(path, t, data["v(trigsrc)"])[1:]
    if edges.size == 0:
        raise MeasureError(f"{path}: needs at least two rising trigger edges")
    pulses = [measure_pulse(t, data["vdiff"], edge) for edge in edges]
    widths = [pulse.width_ps for pulse in pulses]
    found = [pulse_edges(t, data["vdiff"], edge) for edge in edges]
    return [
        ("width_ps", float(np.mean(widths))),
        ("peak_mv", float(np.mean([pulse.peak_mv for pulse in pulses]))),
        ("width_spread_ps", spread(widths)),
        ("rise_ps", float(np.mean([edge.rise_ps for edge in found]))),
        ("fall_ps", float(np.mean([edge.fall_ps for edge in found]))),
    ]


def burst_pulses(path, pulses=None):
    """Every pulse of a burst in trigger order, each from a baseline just before its own edge."""
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    t = data["time"]
    edges = trigger_edges(path, t, data["v(trigsrc)"])
    if edges.size < 2:
        raise MeasureError(f"{path}: {edges.size} rising trigger edges, a burst needs two or more")
    if pulses is not None and edges.size != pulses:
        raise MeasureError(f"{path}: {edges.size} rising trigger edges, expected {pulses}")

    # The window must end before the next edge and the baseline must stay clear of the pulse
    # before, so both shrink with the period, as in the model's rate record.
    period = float(np.min(np.diff(edges)))
    window = min(WINDOW, 0.75 * period)
    lookback = min(BURST_LOOKBACK, 0.2 * period)
    if t[-1] < edges[-1] + window:
        raise MeasureError(f"{path}: trace ends before the last pulse window is complete")
    return [measure_pulse(t, data["vdiff"], edge, window=window, lookback=lookback)
            for edge in edges]


def burst(path, pulses=None):
    found = burst_pulses(path, pulses)
    widths = [pulse.width_ps for pulse in found]
    figures = [("pulses", len(found))]
    figures += [(f"width_{index}_ps", width) for index, width in enumerate(widths, 1)]
    figures += [(f"peak_{index}_mv", pulse.peak_mv) for index, pulse in enumerate(found, 1)]
    figures += [
        ("width_spread_ps", spread(widths)),
        ("width_step_ps", widths[1] - widths[0]),
        ("peak_spread_mv", spread([pulse.peak_mv for pulse in found])),
    ]
    return figures


def startup(path):
    data = waves.read(path, ["v(vext)", "v(vdd)", "v(rep)"])
    t = data["time"]
    swing = data["v(vdd)"] - data["v(rep)"]

    # final swing
    if t[-1] - t[0] < FINAL_SPAN:
        raise MeasureError(f"{path}: trace is shorter than {FINAL_SPAN * 1e9:g} ns")
    final = time_mean(t, swing, t[-1] - FINAL_SPAN, t[-1])
    if final <= 0:
        raise MeasureError(f"{path}: final swing is {final * 1e3:.1f} mV")

    # supply at 90%
    supply = data["v(vext)"]
    if supply[-1] <= 0:
        raise MeasureError(f"{path}: external supply ends at {supply[-1]:.3f} V")
    target = 0.9 * supply[-1]
    if supply[0] >= target:
        t90 = t[0]
    else:
        t90 = rising_edges(t, supply, target)[0]

    # last exit from the band
    band = SETTLE_BAND * final
    deviation = swing - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasureError(
            f"{path}: swing ends {deviation[-1] * 1e3:.1f} mV from its final value, "
            f"outside the {SETTLE_BAND:.0%} band")
    if outside.any():
        index = np.flatnonzero(outside)[-1]
        edge = band if deviation[index] > 0 else -band
        settled = t[index] + (deviation[index] - edge) * (t[index + 1] - t[index]) / (
            deviation[index] - deviation[index + 1])
    else:
        settled = t[0]

    return [
        ("settle_ns", (settled - t90) * 1e9),
        ("swing_mv", final * 1e3),
    ]


def loop(path):
    data = waves.read(path, ["loopgain"])
    frequency = data["frequency"]
    gain = data["loopgain"]
    if not np.iscomplexobj(gain):
        raise MeasureError(f"{path}: loopgain is not a complex vector")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"{path}: |loopgain| starts at {magnitude[0]:.3g}, below 1")
    if gain[0].real <= 0:
        raise MeasureError(
            f"{path}: loopgain at the lowest frequency is not positive-real "
            f"(phase {np.degrees(np.angle(gain[0])):.1f} deg)")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"{path}: |loopgain| never falls to 1")

    # unity crossing, interpolated on log axes
    index = below[0] - 1
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = log_m[0] / (log_m[0] - log_m[1])
    ugf = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_ugf = phase[index] + share * (phase[index + 1] - phase[index])

    return [
        ("phase_margin_deg", 180 + phase_ugf),
        ("ugf_mhz", ugf / 1e6),
        ("dc_gain_db", 20 * np.log10(magnitude[0])),
    ]


def worst_loop(paths):
    """The loop figures of the run with the least phase margin, and the code it was run at."""
    if not paths:
        raise MeasureError("no loop gain files")
    runs = []
    for path in paths:
        figures = dict(loop(path))
        match = re.search(r"loop_code(\d+)\.dat$", str(path))
        if match:
            figures["code"] = int(match.group(1))
        runs.append(figures)
    worst = min(runs, key=lambda figures: figures["phase_margin_deg"])
    return list(worst.items())


BENCHES = {
    "train": train,
    "ripple": ripple,
    "width": width,
    "burst": burst,
    "startup": startup,
    "loop": loop,
}
