"""Model bench: block parameters from the transistors at one corner, then the Verilog-A model."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import runner, waves
from .errors import MeasureError
from .pulses import measure_pulse, rising_edges

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("s2d", "scl_stage", "scl_nand", "driver")

# fit windows around each trigger edge, on a 1 ps grid
STEP = 1e-12
BEFORE = 0.1e-9
AFTER = 1.4e-9
SETTLED = 50
CROSSING_WEIGHT = 0.2
FIT_LIMIT = 0.25
# lowest s2d linear range that the transient fit may take, far below the one it finds
LINEAR_FLOOR = 1e-4

# model runs
PERIOD = 20e-9
FIRST_EDGE = 5e-9
TRIGGERS = 65
MODEL_STEP = 5e-12
SPECTRUM_PULSES = 64
SCAN_TRIGGERS = 4
POLE_EXPONENT = 0.75
TRIMMED_POLES = {**{f"stage{index}": ("pole_tau_s",) for index in range(1, 6)},
                 "nand_block": ("pole_tau_s", "lower_tau_s"),
                 "driver_block": ("first_tau_s", "second_tau_s")}
# 1 ps at 50 MHz, a fixed grid whatever the smallest step of the trace
SPECTRUM_POINTS = 20000
# Pulses far below the peak limit still give a peak, so that a weak driver reads as a
# figure; their width is left out.
PULSE_MINIMUM = 0.02
WIDTH_MINIMUM = 0.075
BLOCKS = "model_blocks.spice"
BAND_CODE = "band_code.txt"
BAND_BLOCKS = "band_blocks.spice"
BAND_TRANSISTOR_TRIGGERS = 65
RECORDS = ROOT / "build" / "records" / "work"

CORE = "v(xdut.xcore.{})"
DRIVER = "v(xdut.xdrv.{})"
LINE = [("xdut.a", "xdut.ab"), ("e", "eb"), ("n1p", "n1n"), ("n2p", "n2n"), ("n3p", "n3n"),
        ("n4p", "n4n"), ("lb", "l")]
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 200f, 1.5k or 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def port_load(path):
    """Resistance and capacitance of each pad, which must be alike on both pads."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() in ("rpadp", "rpadn", "cpadp", "cpadn"):
            values[words[0].lower()] = spice_number(words[3])
    if len(values) != 4:
        raise MeasureError(f"{path}: needs rpadp, rpadn, cpadp and cpadn, found {sorted(values)}")
    if values["rpadp"] != values["rpadn"] or values["cpadp"] != values["cpadn"]:
        raise MeasureError(f"{path}: the two pads are loaded differently")
    return values["rpadp"], values["cpadp"]


def coupling_lines(netlist):
    """The driver's cap_cmim lines between a drain and a pad, copied for the model deck."""
    lines = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "driver"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "cap_cmim" in (word.lower() for word in words):
            if {words[1].upper(), words[2].upper()} in ({"PADP", "DP"}, {"PADN", "DN"}):
                lines.append(line.strip())
    sides = {" ".join(sorted(word.upper() for word in line.split()[1:3])) for line in lines}
    if sides != {"DP PADP", "DN PADN"}:
        raise MeasureError(f"{netlist}: the driver has no cap_cmim from each drain to its pad")
    return lines


# First-order response and fits

def first_order(target, tau, start, step=STEP):
    """Response of y' = (target - y) / tau to a target sampled every step, held at midpoints."""
    if tau <= 0:
        raise MeasureError(f"time constant {tau} is not positive")
    target = np.asarray(target, dtype=float)
    decay = np.exp(-step / tau)
    middle = 0.5 * (target[1:] + target[:-1])
    response = np.empty_like(target)
    response[0] = start
    for index, value in enumerate(middle):
        response[index + 1] = value + (response[index] - value) * decay
    return response


def windows(t, columns, edges, before=BEFORE, after=AFTER, step=STEP):
    """Each column resampled on a uniform grid around each edge."""
    result = []
    for edge in edges:
        if edge - before < t[0] or edge + after > t[-1]:
            raise MeasureError(f"the trace does not cover {edge * 1e9:.3f} ns "
                               f"from {-before * 1e9:g} to {after * 1e9:g} ns")
        grid = np.arange(edge - before, edge + after, step)
        result.append([np.interp(grid, t, column) for column in columns])
    return result


def _check_moves(name, outputs):
    for y in outputs:
        if np.ptp(y) < 1e-3:
            raise MeasureError(f"{name}: the output does not move in a fit window")


def zero_crossings(y, step=STEP):
    """Times, from the window's start, where y changes sign."""
    y = np.asarray(y, dtype=float)
    index = np.flatnonzero(np.signbit(y[:-1]) != np.signbit(y[1:]))
    return (index + y[index] / (y[index] - y[index + 1])) * step


def _fit(name, response, outputs, start, lower, upper, scale, check=True):
    """Least squares of the waveform windows, with each zero crossing weighted heavily.

    An offset turns into time through the edge's slope, so the crossings carry the delay that
    the width is made of; the rest of the waveform sets the shape."""
    _check_moves(name, outputs)
    measured = [zero_crossings(y) for y in outputs]
    if not any(times.size for times in measured):
        raise MeasureError(f"{name}: the output never crosses zero in a fit window")

    def residual(point):
        parts = []
        for index, (y, times) in enumerate(zip(outputs, measured)):
            modelled = response(point, index)
            found = zero_crossings(modelled)
            if found.size == 0:
                found = np.array([len(y) * STEP])
            nearest = found[np.argmin(np.abs(found[None, :] - times[:, None]), axis=1)]
            parts.append(modelled - y)
            parts.append((nearest - times) / 1e-12 * CROSSING_WEIGHT)
        return np.concatenate(parts)

    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    waveform = np.concatenate([response(result.x, index) - y for index, y in enumerate(outputs)])
    rms = _rms(waveform)
    return result.x, _checked(name, rms, scale) if check else rms


def _checked(name, rms, scale):
    """A fit whose error is a large part of the block's swing has the wrong form or sign."""
    if not rms <= FIT_LIMIT * abs(scale):
        raise MeasureError(f"{name}: the fit misses the waveform by {rms * 1e3:.1f} mV rms, "
                           f"over {FIT_LIMIT:.0%} of {abs(scale) * 1e3:.1f} mV")
    return rms


def fit_stage(name, inputs, outputs, level):
    """Swing, gain and pole of swing tanh(gain x / swing) behind one pole, from waveform windows.

    level is the settled output, which a finite gain leaves a little below the swing, so the
    swing is fitted near it rather than set to it."""
    def response(point, index):
        swing, gain, tau_ps = point
        return first_order(swing * np.tanh(gain * inputs[index] / swing), tau_ps * 1e-12,
                           outputs[index][0])

    # The input gate's pairs see a rail-to-rail input that saturates the tanh at almost any
    # gain, so the fit starts from several gains and keeps the best.
    fits = [_fit(name, response, outputs, [level, gain, 30.0], [0.8 * level, 0.05, 0.2],
                 [1.5 * level, 50.0, 2000.0], level, check=False) for gain in (0.5, 2.0, 8.0)]
    (swing, gain, tau_ps), rms = min(fits, key=lambda fit: fit[1])
    return swing, gain, tau_ps * 1e-12, _checked(name, rms, level)


def fit_pole(name, targets, outputs):
    """Pole alone, where the static transfer comes from a bench of its own."""
    def response(point, index):
        return first_order(targets[index], point[0] * 1e-12, outputs[index][0])

    (tau_ps,), rms = _fit(name, response, outputs, [30.0], [0.2], [2000.0],
                          np.ptp(np.concatenate(targets)) / 2)
    return tau_ps * 1e-12, rms


def fit_chain(name, inputs, outputs, first, second):
    """Poles of two stages in a row, fitted together on the second stage's output.

    A partly switched pulse goes through both, and B2 alone steers the output pair, so the
    pair of poles that gives B2's shape is kept, whichever way it splits between them."""
    _check_moves(name, outputs)
    (first_swing, first_gain), (second_swing, second_gain) = first, second

    def response(point, index):
        middle = first_order(first_swing * np.tanh(first_gain * inputs[index] / first_swing),
                             point[0] * 1e-12, first_swing * np.sign(inputs[index][0]))
        return first_order(second_swing * np.tanh(second_gain * middle / second_swing),
                           point[1] * 1e-12, outputs[index][0])

    result = least_squares(lambda point: np.concatenate(
        [response(point, index) - y for index, y in enumerate(outputs)]),
        [50.0, 50.0], bounds=([0.2, 0.2], [2000.0, 2000.0]))
    return result.x[0] * 1e-12, result.x[1] * 1e-12, _checked(name, _rms(result.fun), second_swing)


def fit_nand(name, uppers, lowers, outputs, level):
    """Swing, gains of both pairs, the output pole and the pole of the lower pair's steering.

    The lower pair must first move the stacked pair's common node, so its steering term
    lags on its own before the product. level is the idle output's size."""
    def response(point, index):
        swing, upper_gain, lower_gain, tau_ps, lower_tau_ps = point
        upper = (1 + np.tanh(upper_gain * uppers[index] / swing)) / 2
        lower = (1 + np.tanh(lower_gain * lowers[index] / swing)) / 2
        lower = first_order(lower, lower_tau_ps * 1e-12, lower[0])
        return first_order(swing * (2 * upper * lower - 1), tau_ps * 1e-12, outputs[index][0])

    point, rms = _fit(name, response, outputs, [level, 2.0, 2.0, 30.0, 10.0],
                      [0.8 * level, 0.05, 0.05, 0.2, 0.2],
                      [1.5 * level, 50.0, 50.0, 2000.0, 2000.0], level)
    swing, upper_gain, lower_gain, tau_ps, lower_tau_ps = point
    return swing, upper_gain, lower_gain, tau_ps * 1e-12, lower_tau_ps * 1e-12, rms


def fit_tanh(name, x, y, offset=False):
    """Swing, gain (or linear range) and centre of y = swing tanh((x - centre) gain / swing)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 10 or np.ptp(y) < 1e-3:
        raise MeasureError(f"{name}: the transfer curve has {x.size} points and "
                           f"{np.ptp(y) * 1e3:.2f} mV of range")
    swing0 = np.ptp(y) / 2
    centre0 = x[np.argmin(np.abs(y - np.mean([y.min(), y.max()])))] if offset else 0.0
    slope = np.gradient(y, x)
    gain0 = max(abs(slope).max(), 0.1)
    sign = 1.0 if y[-1] > y[0] else -1.0

    def model(point):
        swing, gain, centre, middle = point
        return middle + sign * swing * np.tanh((x - centre) * gain / swing)

    start = [swing0, gain0, centre0, np.mean([y.min(), y.max()])]
    if not offset:
        result = least_squares(lambda p: model([p[0], p[1], 0.0, 0.0]) - y, start[:2],
                               bounds=([1e-4, 1e-3], [10.0, 1e4]))
        swing, gain = result.x
        return sign * swing, gain, 0.0, 0.0, _checked(name, _rms(result.fun), swing)
    result = least_squares(lambda p: model(p) - y, start,
                           bounds=([1e-4, 1e-3, x.min(), -10.0], [10.0, 1e4, x.max(), 10.0]))
    swing, gain, centre, middle = result.x
    return sign * swing, gain, centre, middle, _checked(name, _rms(result.fun), swing)


def fit_drain(drains, steering, pad_current, drain_swing, step=STEP):
    """Drain capacitance and pull-up resistance from the balance of the drains' difference.

    C dVd/dt = -(Vd + drain_swing s) / R - i_pad, with Vd = V(DP) - V(DN), s the pair's
    steering (-1 to 1) and i_pad the difference of the pad currents, is linear in C and 1/R."""
    columns = np.column_stack([
        np.concatenate([np.gradient(vd, step) for vd in drains]),
        np.concatenate([vd + drain_swing * steer for vd, steer in zip(drains, steering)])])
    target = -np.concatenate(pad_current)
    (capacitance, conductance), *_ = np.linalg.lstsq(columns, target, rcond=None)
    if capacitance <= 0 or conductance <= 0:
        raise MeasureError(f"drain fit gives {capacitance:.3g} F and {conductance:.3g} S")
    residual = columns @ [capacitance, conductance] - target
    return capacitance, 1 / conductance, _checked("drain balance", _rms(residual),
                                                  np.ptp(target) / 2)


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# Spectrum

def line_spectrum(t, v, period, pulses=SPECTRUM_PULSES):
    """Frequencies and levels (dB from the strongest) of the lines of a pulse train.

    The record is the last `pulses` periods, so the spectrum has one line a period's frequency.
    The port is AC coupled, so the DC line is left out."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    span = pulses * period
    if t.size < 2 or t[-1] - t[0] < span:
        raise MeasureError(f"the trace holds {(t[-1] - t[0]) / period:.1f} periods, "
                           f"needs {pulses}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    points = pulses * SPECTRUM_POINTS
    grid = t[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, t, v)
    lines = np.abs(np.fft.rfft(samples - samples.mean()))[::pulses]
    lines[0] = 0.0
    if lines.size < 4 or lines.max() <= 0:
        raise MeasureError("the spectrum has no lines")
    frequency = np.arange(lines.size) / period
    return frequency, 20 * np.log10(np.maximum(lines, 1e-300) / lines.max())


def bandwidth(t, v, period, pulses=SPECTRUM_PULSES, level_db=-10.0):
    """Band around the strongest line of a pulse train where the lines stay within level_db,
    from the first line up where the strongest is the first."""
    frequency, level = line_spectrum(t, v, period, pulses)
    top = int(np.argmax(level))

    # walk out from the strongest line to the first line below the level, on each side
    high = top
    while high + 1 < level.size and level[high + 1] >= level_db:
        high += 1
    if high + 1 >= level.size:
        raise MeasureError("the spectrum stays above the level up to the sampling limit")
    upper = _between(frequency[high], frequency[high + 1], level[high], level[high + 1], level_db)
    low = top
    while low - 1 >= 1 and level[low - 1] >= level_db:
        low -= 1
    lower = frequency[1] if low == 1 else _between(frequency[low - 1], frequency[low],
                                                   level[low - 1], level[low], level_db)
    return upper - lower, lower, upper


def _between(f0, f1, d0, d1, level):
    return f0 + (level - d0) * (f1 - f0) / (d1 - d0)


# Runs

def compile_modules(folder):
    """Compile every module with OpenVAF into folder."""
    if not shutil.which("openvaf"):
        raise MeasureError("openvaf is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    built = []
    for module in MODULES:
        source = ROOT / "model" / f"{module}.va"
        target = folder / f"{module}.osdi"
        status = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                capture_output=True, text=True)
        if status.returncode != 0 or not target.exists():
            raise MeasureError(f"openvaf failed on {source}: {status.stderr.strip()[-400:]}")
        built.append(target)
    return built


def _edges(path, data):
    edges = rising_edges(data["time"], data["v(trigsrc)"], np.max(data["v(trigsrc)"]) / 2)[1:]
    if edges.size == 0:
        raise MeasureError(f"{path}: needs at least two rising trigger edges")
    return edges


def _level(data, name, when):
    return float(np.interp(when, data["time"], data[name]))


def reference_names():
    names = ["v(trigsrc)", "v(vdd)", "vdiff", "v(padp)", "v(padn)", "v(xdut.a)", "v(xdut.ab)",
             "v(xdut.y)", "v(xdut.yb)", "v(xdut.vp)", "v(xdut.vn)", "v(xdut.idrv)"]
    names += [CORE.format(net) for net in ("d", "db", "e", "eb", "n1p", "n1n", "n2p", "n2n",
                                            "n3p", "n3n", "n4p", "n4n", "l", "lb")]
    names += [DRIVER.format(net) for net in ("b1", "b1b", "b2", "b2b", "dp", "dn")]
    return names


def _net(name):
    return f"v({name})" if name.startswith("xdut.") else CORE.format(name)


def pulse_figures(path, data, edges):
    """Mean width and peak of the pulses after the given edges, down to PULSE_MINIMUM.

    A width below WIDTH_MINIMUM of peak is returned as None, because the pulse is then too
    small for its width to mean what the specification means by it."""
    pulses = [measure_pulse(data["time"], data["vdiff"], edge, minimum=PULSE_MINIMUM)
              for edge in edges]
    peak = float(np.mean([pulse.peak_mv for pulse in pulses]))
    if min(pulse.peak_mv for pulse in pulses) < WIDTH_MINIMUM * 1e3:
        return None, peak
    return float(np.mean([pulse.width_ps for pulse in pulses])), peak


def core_cards(data, edges):
    """Cards of the drawn blocks from the core's own nets in the transistor run."""
    t = data["time"]
    cards = {}
    fits = {}
    levels = {}

    def stage(label, source, target):
        columns = [data[_net(source[0])], data[_net(source[1])],
                   data[_net(target[0])], data[_net(target[1])]]
        parts = windows(t, columns, edges)
        inputs = [part[0] - part[1] for part in parts]
        outputs = [part[2] - part[3] for part in parts]
        level = float(np.mean([abs(y[-SETTLED:].mean() - y[:SETTLED].mean()) / 2
                               for y in outputs]))
        high = float(np.mean([max(part[2][:SETTLED].mean(), part[3][:SETTLED].mean())
                              for part in parts]))
        swing, gain, tau, rms = fit_stage(label, inputs, outputs, level)
        levels[label] = level

        # the settled high output sits half the unreached swing below the module's high level
        cards[label] = ("scl_stage", {"swing_v": swing, "gain": gain, "pole_tau_s": tau,
                                      "high_v": high + (swing - level) / 2})
        fits[label] = rms

    stage("input_direct", LINE[0], ("d", "db"))
    stage("input_line", LINE[0], LINE[1])
    for index in range(1, 6):
        stage(f"stage{index}", LINE[index], LINE[index + 1])

    # NAND, settled only while idle
    columns = [data[_net(net)] for net in ("l", "lb", "d", "db", "xdut.yb", "xdut.y")]
    parts = windows(t, columns, edges)
    outputs = [part[4] - part[5] for part in parts]
    level = float(np.mean([-y[:SETTLED].mean() for y in outputs]))
    if level <= 0:
        raise MeasureError(f"NAND output idles at +{-level * 1e3:.1f} mV, expected negative")
    high = float(np.mean([part[5][:SETTLED].mean() for part in parts]))
    swing, upper_gain, lower_gain, tau, lower_tau, rms = fit_nand(
        "nand", [part[0] - part[1] for part in parts], [part[2] - part[3] for part in parts],
        outputs, level)
    cards["nand_block"] = ("scl_nand", {"swing_v": swing, "upper_gain": upper_gain,
                                        "lower_gain": lower_gain, "pole_tau_s": tau,
                                        "lower_tau_s": lower_tau,
                                        "high_v": high + (swing - level) / 2})
    fits["nand_block"] = rms
    levels["nand_block"] = level
    return cards, fits, levels


def fit_s2d(x, y):
    """offset + swing tanh((x - threshold) / linear) + pass_gain (x - threshold) on the static
    transfer.

    The inverter makes the step and the transmission gate passes the trigger straight on."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 10 or np.ptp(y) < 1e-3:
        raise MeasureError(f"s2d transfer: {x.size} points and {np.ptp(y) * 1e3:.2f} mV of range")
    if y[-1] <= y[0]:
        raise MeasureError("s2d transfer: A - AB falls as the trigger rises")

    def model(point):
        swing, pass_gain, threshold, linear, offset = point
        return offset + swing * np.tanh((x - threshold) / linear) + pass_gain * (x - threshold)

    # The cross-coupled pair makes the inverter's step sharper than the sweep can resolve, so
    # the linear range stops at half the sweep step.
    finest = np.min(np.diff(x)) / 2
    if finest <= 0:
        raise MeasureError("s2d transfer: the sweep does not rise")
    start = [np.ptp(y) / 4, 1.0, x[np.argmin(np.abs(y - np.mean([y.min(), y.max()])))],
             max(np.ptp(x) / 50, 2 * finest), 0.0]
    result = least_squares(lambda point: model(point) - y, start,
                           bounds=([1e-3, 0.0, x.min(), finest, -1.0],
                                   [10.0, 10.0, x.max(), np.ptp(x), 1.0]))
    return result.x, _checked("s2d transfer", _rms(result.fun), np.ptp(y) / 2)


def s2d_card(transfer, data, edges):
    """Swing, pass gain, threshold and offset from the s2d's own static bench; linear range and
    pole together from the transistor run.

    The cross-coupled pair makes the static step sharper than any sweep resolves, so the static
    fit leaves the linear range on its bound. The regeneration is a matter of time, and the
    transistor run's edges set the range that goes with the pole."""
    (swing, pass_gain, threshold, _, offset), static_rms = fit_s2d(
        transfer["v(trig)"], transfer["v(a)"] - transfer["v(ab)"])
    middle = float(np.mean((transfer["v(a)"] + transfer["v(ab)"]) / 2))

    parts = windows(data["time"], [data["v(trigsrc)"], data["v(xdut.a)"], data["v(xdut.ab)"]],
                    edges)
    outputs = [part[1] - part[2] for part in parts]

    def response(point, index):
        linear, tau_ps = point
        target = (offset + swing * np.tanh((parts[index][0] - threshold) / linear)
                  + pass_gain * (parts[index][0] - threshold))
        return first_order(target, tau_ps * 1e-12, outputs[index][0])

    sweep = float(np.ptp(transfer["v(trig)"]))
    (linear, tau_ps), rms = _fit("s2d", response, outputs, [sweep / 10, 30.0],
                                 [LINEAR_FLOOR, 0.2], [sweep, 2000.0], swing)
    return ("s2d", {"swing_v": swing, "pass_gain": pass_gain, "threshold_v": threshold,
                    "linear_v": linear, "offset_v": offset, "pole_tau_s": tau_ps * 1e-12,
                    "middle_v": middle}), max(rms, static_rms)


def driver_card(transfer, data, edges, pad):
    """Static transfer of each stage from the driver's own bench; poles, drain capacitance and
    pull-up from the transistor run."""
    x = transfer["v(xd)"]
    first = transfer["v(xdrv.b1)"] - transfer["v(xdrv.b1b)"]
    second = transfer["v(xdrv.b2)"] - transfer["v(xdrv.b2b)"]
    drains = transfer["v(xdrv.dp)"] - transfer["v(xdrv.dn)"]
    first_swing, first_gain, *_ = fit_tanh("driver first stage", x, first)
    second_swing, second_gain, *_ = fit_tanh("driver second stage", first, second)
    if first_swing <= 0 or second_swing <= 0:
        raise MeasureError("driver: a pre-stage's transfer has the wrong sign")

    # The port is differential, so only DP - DN is modelled: the pair's full-scale
    # difference current is tail_a, which need not be the tail's own current.
    drain_swing, output_gain, _, _, output_rms = fit_tanh("driver output pair", second, drains)
    if drain_swing >= 0:
        raise MeasureError("driver: DP - DN rises with B2 - B2B")
    drain_swing = -drain_swing
    output_linear = drain_swing / output_gain

    t = data["time"]
    names = ["v(xdut.y)", "v(xdut.yb)"] + [DRIVER.format(net) for net in
                                           ("b2", "b2b", "dp", "dn")]
    names += ["v(padp)", "v(padn)"]
    parts = windows(t, [data[name] for name in names], edges)
    first_tau, second_tau, chain_rms = fit_chain(
        "driver pre-stages", [part[0] - part[1] for part in parts],
        [part[2] - part[3] for part in parts], (first_swing, first_gain),
        (second_swing, second_gain))

    # drain node balance
    resistance, capacitance = pad
    drains_t, steering, pad_current = [], [], []
    for part in parts:
        pads = part[6] - part[7]
        drains_t.append(part[4] - part[5])
        steering.append(np.tanh((part[2] - part[3]) / output_linear))
        pad_current.append(pads / resistance + capacitance * np.gradient(pads, STEP))
    drain_cap, pullup, drain_rms = fit_drain(drains_t, steering, pad_current, drain_swing)
    card = ("driver", {"first_swing_v": first_swing, "first_gain": first_gain,
                       "first_tau_s": first_tau, "second_swing_v": second_swing,
                       "second_gain": second_gain, "second_tau_s": second_tau,
                       "output_linear_v": output_linear, "tail_a": drain_swing / pullup,
                       "pullup_ohm": pullup, "drain_cap_f": drain_cap})
    return card, {"pre-stages": chain_rms, "output": output_rms,
                  "drain": drain_rms * pullup}


def card_text(cards):
    lines = []
    for label, (module, values) in cards.items():
        terms = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        lines.append(f".model {label} {module} {terms}")
    return "\n".join(lines)


def model_trace(setup, blocks, code, tag, period=PERIOD, triggers=TRIGGERS, step=MODEL_STEP,
                first=FIRST_EDGE):
    """Run the model deck with the block text (supply, cards, coupling) and return its trace."""
    compile_modules(setup.folder)
    extra = "\n".join([f".param period={period:.6g} triggers={triggers} step={step:.6g} "
                       f"first={first:.6g}", blocks])
    return runner.simulate(setup, "benches/model.sp", "model.dat", code, tag, extra=extra)


def block_text(cards, coupling, supply):
    return "\n".join([f".param supply={supply:.6g}", card_text(cards), *coupling])


def parameters(setup, code=runner.MIDDLE_CODE, suffix=""):
    """Transistor run and short benches at one corner; returns the cards and the reference.

    suffix keeps the traces of another code apart from the middle code's, which the records read."""
    reference = runner.simulate(setup, "benches/model_reference.sp", "reference.dat", code,
                                f"reference{suffix}")
    data = waves.read(reference, reference_names())
    edges = _edges(reference, data)
    width_ps, peak_mv = pulse_figures(reference, data, edges)

    # bias of the short benches, just before the last trigger edge
    idle = edges[-1] - BEFORE
    supply = _level(data, "v(vdd)", idle)
    bias = {"supply": supply, "vp": _level(data, "v(xdut.vp)", idle),
            "vn": _level(data, "v(xdut.vn)", idle), "idrv": _level(data, "v(xdut.idrv)", idle),
            "common": (_level(data, "v(xdut.y)", idle) + _level(data, "v(xdut.yb)", idle)) / 2}
    terms = " ".join(f"{key}={value:.6g}" for key, value in bias.items())
    s2d_path = runner.simulate(setup, "benches/model_s2d.sp", "s2d.dat", code, f"s2d{suffix}",
                               extra=f".param {terms}")
    driver_path = runner.simulate(setup, "benches/model_driver.sp", "driver.dat", code,
                                  f"driver{suffix}", extra=f".param {terms}")
    s2d_transfer = waves.read(s2d_path, ["v(trig)", "v(a)", "v(ab)"])
    driver_transfer = waves.read(driver_path, ["v(xd)", "v(xdrv.b1)", "v(xdrv.b1b)",
                                               "v(xdrv.b2)", "v(xdrv.b2b)", "v(xdrv.dp)",
                                               "v(xdrv.dn)"])

    cards, fits, levels = core_cards(data, edges)
    cards["s2d_block"], fits["s2d_block"] = s2d_card(s2d_transfer, data, edges)
    cards["driver_block"], driver_fits = driver_card(
        driver_transfer, data, edges, port_load(ROOT / "benches" / "port.inc"))
    fits.update({f"driver_{key}": value for key, value in driver_fits.items()})
    return {"cards": cards, "fits": fits, "levels": levels, "supply": supply,
            "width_ps": width_ps, "peak_mv": peak_mv}


def figures(transistor, modelled, band):
    """The bench's figures from (width, peak) of the transistors and of the model.

    Width figures are left out where either width is missing, and the band where no code gives
    the model a width to take it at, so that their rows read as not measured."""
    (width, peak), (model_width, model_peak) = transistor, modelled
    result = [("peak_mv", model_peak),
              ("peak_error_pct", abs(model_peak - peak) / peak * 100),
              ("transistor_peak_mv", peak)]
    if width is not None and model_width is not None:
        result += [("width_error_pct", abs(model_width - width) / width * 100),
                   ("width_ps", model_width),
                   ("transistor_width_ps", width)]
    if band is not None:
        bandwidth_hz, lower, upper = band
        result += [("bw10_ghz", bandwidth_hz / 1e9), ("bw10_low_ghz", lower / 1e9),
                   ("bw10_high_ghz", upper / 1e9)]
    return result


def carried_cards(cards, code, fitted_code=runner.MIDDLE_CODE):
    """The cards of one code carried to another by the trim law, for a first guess of its width.

    Only the poles of the blocks on VN move: fits at codes 0 and 7 moved them as about I^-0.75
    with the gains nearly fixed."""
    factor = ((7 + fitted_code) / (7 + code)) ** POLE_EXPONENT
    carried = {}
    for label, (module, values) in cards.items():
        values = dict(values)
        for key in TRIMMED_POLES.get(label, ()):
            if key not in values:
                raise MeasureError(f"card {label} has no {key}")
            values[key] *= factor
        carried[label] = (module, values)
    missing = sorted(set(TRIMMED_POLES) - set(cards))
    if missing:
        raise MeasureError("no card for " + ", ".join(missing))
    return carried


def nearest_code(widths, target=runner.TARGET_PS):
    """The code whose width is nearest the target, the lower code on a tie."""
    known = {code: width for code, width in widths.items() if width is not None}
    if not known:
        raise MeasureError("no code gives a pulse large enough for its width")
    return min(known, key=lambda code: (abs(known[code] - target), code))


def neighbour_to_try(fitted, scan, code, target=runner.TARGET_PS):
    """The next code to fit, or None, when the fitted width at `code` misses the target.

    The width falls as the code rises. The neighbour's width is guessed from the fitted one and
    the scan's step, and it is fitted only when that guess lies nearer the target."""
    neighbour = code + 1 if fitted > target else code - 1
    if neighbour not in scan or scan[neighbour] is None or scan[code] is None:
        return None
    guess = fitted + scan[neighbour] - scan[code]
    return neighbour if abs(guess - target) < abs(fitted - target) else None


def model_width(setup, blocks, code, tag, triggers=SCAN_TRIGGERS):
    path = model_trace(setup, blocks, code, tag, triggers=triggers)
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    return pulse_figures(path, data, _edges(path, data))[0]


def band_at_trim(setup, found, coupling):
    """Model band at the code whose model width is nearest the target.

    A scan with the middle code's cards carried to every code picks a code, the blocks are fitted
    again at that code (and at a neighbour that may be nearer), and 64 model pulses at the
    chosen code give the band. Returns None when the model's pulse is too small for a width at
    every code of the scan."""
    middle = runner.MIDDLE_CODE
    scan = {code: model_width(setup, block_text(carried_cards(found["cards"], code), coupling,
                                                found["supply"]), code, f"scan{code}")
            for code in runner.CODES}
    if all(width is None for width in scan.values()):
        return None
    fitted = {middle: found}
    widths = {}
    code = nearest_code(scan)
    while code is not None and code not in widths:
        if code not in fitted:
            fitted[code] = parameters(setup, code, f"_code{code}")
        blocks = block_text(fitted[code]["cards"], coupling, fitted[code]["supply"])
        widths[code] = model_width(setup, blocks, code, f"fitted{code}")
        if widths[code] is None:
            break
        code = neighbour_to_try(widths[code], scan, code)
    chosen = nearest_code(widths)
    blocks = block_text(fitted[chosen]["cards"], coupling, fitted[chosen]["supply"])
    path = model_trace(setup, blocks, chosen, "band")
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    band = bandwidth(data["time"], data["vdiff"], PERIOD)
    (setup.folder / BAND_CODE).write_text(f"{chosen}\n")
    (setup.folder / BAND_BLOCKS).write_text(f"* Model blocks at code {chosen}, written by the model "
                                            f"bench\n{blocks}\n")
    return band, chosen, widths[chosen], blocks


def burst_figures(setup, blocks, code):
    """A burst after an idle gap on the transistors and on the model at one code.

    The model keeps the port's coupling and no other memory, so the spread of the transistors'
    width less the model's, pulse by pulse, is the memory inside the circuit."""
    from . import burst

    widths, model_widths = burst.burst_widths(setup, blocks, code, burst.PULSES, "burst")
    return [
        ("burst_memory_ps", burst.memory(widths, model_widths)),
        ("burst_spread_ps", max(widths) - min(widths)),
        ("burst_model_spread_ps", max(model_widths) - min(model_widths)),
        ("burst_first_ps", widths[0]),
        ("burst_last_ps", widths[-1]),
    ]


def run(setup):
    found = parameters(setup)
    coupling = coupling_lines(setup.netlist)
    blocks = block_text(found["cards"], coupling, found["supply"])
    path = model_trace(setup, blocks, runner.MIDDLE_CODE, "model")
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    modelled = pulse_figures(path, data, _edges(path, data))
    # With no model width at any code there is no band code, and the band and burst rows go
    # unmeasured while the peak rows are still judged.
    at_trim = band_at_trim(setup, found, coupling)
    band, at_band = None, []
    if at_trim is not None:
        band, band_code, band_width, band_blocks = at_trim
        at_band = [("band_code", band_code), ("band_width_ps", band_width),
                   *burst_figures(setup, band_blocks, band_code)]

    # blocks and fit errors, for the records that rerun the model
    fits = [f"* {label}: {rms * 1e3:.2f} mV rms" for label, rms in found["fits"].items()]
    (setup.folder / BLOCKS).write_text(
        f"* Model blocks at {os.environ.get('SIGNOFF_CORNER', 'one corner')}, written by the "
        "model bench\n" + blocks + "\n* fit errors\n" + "\n".join(fits) + "\n")

    stages = [f"stage{index}" for index in range(1, 6)]
    return figures((found["width_ps"], found["peak_mv"]), modelled, band) + at_band + [
        ("stage_swing_mv", float(np.mean([found["levels"][label] for label in stages])) * 1e3),
        ("stage_tau_ps", float(np.mean([found["cards"][label][1]["pole_tau_s"]
                                        for label in stages])) * 1e12),
        ("pullup_ohm", found["cards"]["driver_block"][1]["pullup_ohm"]),
    ]


# Records from the model, outside CI



def read_blocks(path):
    """Supply, cards and coupling lines of a model_blocks.spice file."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file; run the model bench first")
    supply, cards, coupling = None, {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".param" and len(words) == 2 and words[1].startswith("supply="):
            supply = float(words[1].split("=", 1)[1])
        elif words[0] == ".model" and len(words) >= 4:
            try:
                values = {key: float(value) for key, value in
                          (term.split("=", 1) for term in words[3:])}
            except ValueError:
                raise MeasureError(f"{path}: cannot read '{line}'") from None
            cards[words[1]] = (words[2], values)
        elif "cap_cmim" in words:
            coupling.append(line.strip())
        else:
            raise MeasureError(f"{path}: cannot read '{line}'")
    if supply is None or not cards or not coupling:
        raise MeasureError(f"{path}: needs a supply, the cards and the coupling lines")
    return supply, cards, coupling


def record_setup(run_folder, name):
    """A record folder for a model bench run, with the run's header, netlist and .spiceinit.

    It lies outside signoff's output, which signoff will not reuse once it holds other files."""
    run_folder = Path(run_folder)
    folder = RECORDS / f"{run_folder.name}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    for needed in ("header.spice", "cells.spice"):
        if not (run_folder / needed).exists():
            raise MeasureError(f"{run_folder}: no {needed}; run the model bench there first")
    (folder / ".spiceinit").write_text(runner.spiceinit_above(run_folder))

    class Setup:
        pass

    setup = Setup()
    setup.folder = folder
    setup.header = run_folder / "header.spice"
    setup.netlist = run_folder / "cells.spice"
    return setup


def trace_pulses(path, period=PERIOD, skip=1):
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    edges = rising_edges(data["time"], data["v(trigsrc)"], np.max(data["v(trigsrc)"]) / 2)[skip:]
    if edges.size == 0:
        raise MeasureError(f"{path}: no trigger edge after the settling ones")
    pulses = [measure_pulse(data["time"], data["vdiff"], edge, window=min(1.5e-9, 0.75 * period),
                            lookback=min(0.3e-9, 0.2 * period), minimum=PULSE_MINIMUM)
              for edge in edges]
    return (float(np.mean([pulse.width_ps for pulse in pulses])),
            float(np.mean([pulse.peak_mv for pulse in pulses])))


def code_job(job):
    """Fit the blocks at one code and corner, then run the model there: (transistors, model)."""
    run_folder, code = job
    setup = record_setup(run_folder, f"code{code}")
    found = parameters(setup, code)
    blocks = block_text(found["cards"], coupling_lines(setup.netlist), found["supply"])
    path = model_trace(setup, blocks, code, "model", triggers=4)
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    return found["width_ps"], pulse_figures(path, data, _edges(path, data))[0]


def record_codes(run_folders, jobs=1):
    """Transistor and model widths at every code and corner, the model fitted at each code.

    Each code gets its own fit, because the poles and gains do not follow the trim law closely
    enough to carry the middle code's cards to the ends of the range."""
    work = [(run_folder, code) for run_folder in run_folders for code in range(8)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(code_job, work))
    table = {}
    for (run_folder, code), widths in zip(work, results):
        table.setdefault(Path(run_folder).name, {})[code] = widths
    return table


def read_band_code(run_folder):
    path = Path(run_folder) / BAND_CODE
    if not path.exists():
        raise MeasureError(f"{path}: no such file; run the model bench first")
    text = path.read_text().strip()
    if not text.isdigit() or int(text) not in runner.CODES:
        raise MeasureError(f"{path}: '{text}' is not a trim code")
    return int(text)


def record_band(run_folder):
    """Band of 64 transistor pulses at the model bench's band code, beside the model's band."""
    code = read_band_code(run_folder)
    model_path = Path(run_folder) / "model_band.dat"
    data = waves.read(model_path, ["vdiff"])
    modelled = bandwidth(data["time"], data["vdiff"], PERIOD)
    setup = record_setup(run_folder, "band")
    path = runner.simulate(setup, "benches/band.sp", "band.dat", code, "transistors")
    data = waves.read(path, ["vdiff"])
    return code, bandwidth(data["time"], data["vdiff"], PERIOD), modelled


def _table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


USAGE = ("usage: python3 -m falspur.model compile FOLDER | codes OUT.png RUN... | "
         "spectrum OUT.png RUN | band RUN")


def main(argv=None):
    from . import plot

    args = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(args) == 2 and args[0] == "compile":
            for path in compile_modules(args[1]):
                print(path)
        elif len(args) >= 3 and args[0] == "codes":
            table = record_codes(args[2:], int(os.environ.get("FALSPUR_JOBS", "1")))
            corners = list(table)
            rows = [[str(code)] + [f"{table[corner][code][0]:.1f}, {table[corner][code][1]:.1f}"
                                   for corner in corners] for code in range(8)]
            print(_table(rows, ["code"] + [f"{corner}: transistors, model (ps)"
                                           for corner in corners]))
            plot.plot_codes(table, args[1])
        elif len(args) == 3 and args[0] == "spectrum":
            path = Path(args[2]) / "model_band.dat"
            data = waves.read(path, ["vdiff"])
            frequency, level = line_spectrum(data["time"], data["vdiff"], PERIOD)
            band, lower, upper = bandwidth(data["time"], data["vdiff"], PERIOD)
            print(f"-10 dB band {lower / 1e9:.3f} to {upper / 1e9:.3f} GHz, "
                  f"{band / 1e9:.3f} GHz wide")
            plot.plot_spectrum(frequency, level, lower, upper, args[1])
        elif len(args) == 2 and args[0] == "band":
            code, transistors, modelled = record_band(args[1])
            rows = [[name, f"{lower / 1e9:.3f}", f"{upper / 1e9:.3f}", f"{band / 1e9:.3f}"]
                    for name, (band, lower, upper) in (("transistors", transistors),
                                                       ("model", modelled))]
            print(f"code {code}, 64 pulses at 50 MHz")
            print(_table(rows, ["pulses", "lower (GHz)", "upper (GHz)", "band (GHz)"]))
            print(f"transistors less model: "
                  f"{(transistors[0] / modelled[0] - 1) * 100:+.1f}% of the model's band")
        else:
            print(f"error: {USAGE}", file=sys.stderr)
            return 1
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
