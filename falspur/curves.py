"""Datasheet curves from the extracted core: pulse-corners and width-temperature."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import runner, waves
from .errors import MeasureError
from .pulses import Pulse, measure_pulse, trigger_edges

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
TEMPERATURES = (-40, -15, 10, 35, 60, 85)
JOBS = 2

# command.log holds figures printed to six significant digits
LOG_TOLERANCE_PS = 0.05
SHOWN_BEFORE = 0.5e-9
SHOWN_AFTER = 2.0e-9

FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)


@dataclass(frozen=True)
class Trace:
    corner: str
    code: int
    pulse: Pulse
    time: np.ndarray
    vdiff: np.ndarray


# trim folder

def read_log(folder):
    """The figures that the trim command printed, by name."""
    log = Path(folder) / "command.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{log}: no such file") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{log}: line {number} is not 'name = number': '{line.strip()}'")
        if match[1] in figures:
            raise MeasureError(f"{log}: line {number} gives {match[1]} a second time")
        figures[match[1]] = match[2]
    return figures


def best_code(folder):
    """The code that the trim search chose, and its width file."""
    folder = Path(folder)
    figures = read_log(folder)
    if "code" not in figures:
        raise MeasureError(f"{folder / 'command.log'}: no code line")
    text = figures["code"]
    if not text.isdigit() or int(text) not in runner.CODES:
        raise MeasureError(f"{folder / 'command.log'}: code '{text}' is not one of 0 to 7")
    code = int(text)
    path = folder / f"width_code{code}.dat"
    if not path.exists():
        raise MeasureError(f"{path}: no such file, though command.log gives code {code}")
    return code, path


def second_pulse(path):
    """The trace and the pulse around the second rising trigger edge of a width run."""
    data = waves.read(path, ["v(trigsrc)", "vdiff"])
    t = data["time"]
    edges = trigger_edges(path, t, data["v(trigsrc)"])
    if edges.size < 2:
        raise MeasureError(f"{path}: needs two rising trigger edges, has {edges.size}")
    edge = edges[1]
    pulse = measure_pulse(t, data["vdiff"], edge)
    shown = (t >= edge - SHOWN_BEFORE) & (t <= edge + SHOWN_AFTER)
    return pulse, t[shown] - edge, data["vdiff"][shown]


def trimmed_trace(folder, corner):
    folder = Path(folder)
    code, path = best_code(folder)
    pulse, time, vdiff = second_pulse(path)

    # The width must agree with the one the search printed, or the file is from another run.
    logged = read_log(folder).get("width_ps")
    if logged is None:
        raise MeasureError(f"{folder / 'command.log'}: no width_ps line")
    if abs(float(logged) - pulse.width_ps) > LOG_TOLERANCE_PS:
        raise MeasureError(f"{path}: width {pulse.width_ps:.3f} ps, but command.log gives "
                           f"{logged} ps")
    return Trace(corner, code, pulse, time, vdiff)


def corner_traces(trim_folder, corners=CORNERS):
    return [trimmed_trace(Path(trim_folder) / corner, corner) for corner in corners]


# temperature sweep

def temperature_header(source, temperature, target):
    """A copy of a corner header with its .temp line set to temperature."""
    source = Path(source)
    try:
        lines = source.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{source}: no such file") from None
    found = [index for index, line in enumerate(lines) if TEMP_LINE.match(line)]
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temperature:g}"
    target = Path(target)
    target.write_text("\n".join(lines) + "\n")
    return target


def width_at_temperature(tt_folder, work, temperature):
    tt_folder = Path(tt_folder).resolve()
    netlist = tt_folder / "cells.spice"
    if not netlist.exists():
        raise MeasureError(f"{netlist}: no such file")
    folder = Path(work).resolve() / f"temp{temperature:+d}"
    folder.mkdir(parents=True, exist_ok=True)

    # The decks need the kit's OSDI models and the project root as a source path, as the
    # sign-off run had them, so its .spiceinit goes into each deck's folder.
    (folder / ".spiceinit").write_text(runner.spiceinit_above(tt_folder))
    header = temperature_header(tt_folder / "header.spice", temperature, folder / "header.spice")
    setup = SimpleNamespace(folder=folder, header=header, netlist=netlist)
    figures = runner.width_at(setup, runner.MIDDLE_CODE, f"code{runner.MIDDLE_CODE}")
    return temperature, figures["width_ps"], figures["peak_mv"]


def temperature_sweep(tt_folder, work, temperatures=TEMPERATURES, jobs=JOBS):
    """Width and peak at the middle code for each temperature, two decks at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda temperature: width_at_temperature(tt_folder, work, temperature),
                             temperatures))
    return sorted(rows)


# plots

def plot_corners(traces, target):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for trace in traces:
        axis.plot(trace.time * 1e9, trace.vdiff * 1e3,
                  label=f"{trace.corner}, code {trace.code}: {trace.pulse.width_ps:.0f} ps, "
                        f"{trace.pulse.peak_mv:.0f} mV")
    axis.set_xlabel("time after trigger edge (ns)")
    axis.set_ylabel("v(PADP) - v(PADN) (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_temperature(rows, target):
    temperature, width, peak = (np.array(column, dtype=float) for column in zip(*rows))
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(temperature, width, "o-", color="tab:blue")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("width (ps)", color="tab:blue")
    axis.grid(alpha=0.3)
    other = axis.twinx()
    other.plot(temperature, peak, "s--", color="tab:orange")
    other.set_ylabel("peak (mV)", color="tab:orange")
    axis.set_title(f"code {runner.MIDDLE_CODE}, tt, 1.2 V", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# tables

def corner_table(traces):
    lines = ["| corner | code | width (ps) | peak (mV) |", "|---|---|---|---|"]
    lines += [f"| {trace.corner} | {trace.code} | {trace.pulse.width_ps:.1f} | "
              f"{trace.pulse.peak_mv:.1f} |" for trace in traces]
    return "\n".join(lines)


def temperature_table(rows):
    lines = ["| temperature (C) | width (ps) | peak (mV) |", "|---|---|---|"]
    lines += [f"| {temperature} | {width:.1f} | {peak:.1f} |" for temperature, width, peak in rows]
    return "\n".join(lines)


# command line

def pulse_corners(trim_folder, target):
    traces = corner_traces(trim_folder)
    plot_corners(traces, target)
    return corner_table(traces)


def width_temperature(tt_folder, work, target):
    rows = temperature_sweep(tt_folder, work)
    plot_temperature(rows, target)
    return temperature_table(rows)


COMMANDS = {"pulse-corners": (pulse_corners, 2), "width-temperature": (width_temperature, 3)}
USAGE = ("usage: python3 -m falspur.curves pulse-corners TRIM_FOLDER OUT.png, or "
         "python3 -m falspur.curves width-temperature TT_FOLDER WORK_FOLDER OUT.png")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if not args or args[0] not in COMMANDS or len(args) - 1 != COMMANDS[args[0]][1]:
        print("error: " + USAGE, file=sys.stderr)
        return 1
    command, _ = COMMANDS[args[0]]
    try:
        table = command(*args[1:])
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
