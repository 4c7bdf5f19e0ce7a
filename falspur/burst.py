"""Burst and rate runs on the transistors, on a sign-off run's header and netlist."""

import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import benches, runner
from .errors import MeasureError
from .model import trace_pulses

RECORDS = runner.ROOT / "build" / "records"
IDLE = 60e-9
BURST_MHZ = 499.2
PULSES = 8
RATES_MHZ = (10, 50, 200, 499.2)
SETTLE = 40e-9
GRID_STEP = 10e-12
FIRST_EDGE = 5e-9
RECORD_PULSES = 32
# 45 ps, not 50, so that no breakpoint of the grid falls within 5 ps of a corner of the trigger,
# where ngspice would print two timepoints a fraction of a femtosecond apart as one time
GRID_BEFORE = 45e-12
GRID_AFTER = 950e-12


class Setup:
    pass


def record_setup(run_folder, name):
    # The decks run in a folder of their own, so signoff's output is left as it was.
    run_folder = Path(run_folder).resolve()
    for needed in ("header.spice", "cells.spice"):
        if not (run_folder / needed).exists():
            raise MeasureError(f"{run_folder}: no {needed}")
    setup = Setup()
    setup.folder = RECORDS / f"{run_folder.name}_{name}"
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / ".spiceinit").write_text(runner.spiceinit_above(run_folder))
    setup.header = run_folder / "header.spice"
    setup.netlist = run_folder / "cells.spice"
    return setup


def grid_lines(idle, period, pulses, step=GRID_STEP):
    """Breakpoints every step from GRID_BEFORE ahead of each edge of a burst to GRID_AFTER after
    it, or to the next window, as benches/grid_10ps.inc gives the 50 MHz decks."""
    if period <= GRID_BEFORE + 2 * step:
        raise MeasureError(f"a period of {period * 1e12:.0f} ps leaves no room for the grid")
    span = min(GRID_AFTER, period - GRID_BEFORE - step)
    count = int(span / step + GRID_BEFORE / step)
    times = [0]
    for index in range(pulses):
        start = round((idle + index * period - GRID_BEFORE) * 1e15)
        times += [start + round(point * step * 1e15) for point in range(count + 1)]
    points = [f"{time}f 0" for time in times]
    lines = ["vgrid grid 0 pwl("]
    lines += ["+ " + " ".join(points[index:index + 10]) for index in range(0, len(points), 10)]
    return "\n".join(lines + ["+ )", "rgrid grid 0 1meg"])


def burst_trace(setup, pulses=PULSES, code=runner.MIDDLE_CODE, rate=BURST_MHZ, idle=IDLE,
                tag=None):
    period = 1e-6 / rate
    extra = "\n".join([f".param idle={idle:.6g} period={period:.6g} pulses={pulses}",
                       grid_lines(idle, period, pulses)])
    return runner.simulate(setup, "benches/burst.sp", "burst.dat", code,
                           tag or f"burst{pulses}_code{code}", extra=extra)


def run_burst(setup, pulses=PULSES, code=runner.MIDDLE_CODE, rate=BURST_MHZ, idle=IDLE, tag=None):
    return benches.burst(burst_trace(setup, pulses, code, rate, idle, tag), pulses)


def memory(transistor_widths, model_widths):
    """Largest less smallest of the transistors' width less the model's, pulse by pulse.

    The model has the port's coupling and no other memory, so what moves here is the circuit's own."""
    if len(transistor_widths) != len(model_widths) or len(model_widths) < 2:
        raise MeasureError(f"{len(transistor_widths)} transistor and {len(model_widths)} model "
                           "pulses; a burst needs the same two or more of each")
    differences = [ours - model for ours, model in zip(transistor_widths, model_widths)]
    return max(differences) - min(differences)


def settled_periods(rate):
    """Period and the number of periods the port's coupling needs to settle at a rate."""
    period = 1e-6 / rate
    return period, math.ceil(SETTLE / period)


def rate_pulses(setup, rate, code, tag):
    """Mean width and peak of the last three pulses once the port's coupling has settled."""
    period, settle = settled_periods(rate)
    path = runner.simulate(setup, "benches/rate.sp", "rate.dat", code, tag,
                           extra=f".param period={period:.6g} triggers={settle + 3}\n"
                           + grid_lines(FIRST_EDGE, period, settle + 3))
    return trace_pulses(path, period, skip=settle)


def burst_widths(setup, blocks, code, pulses, tag):
    """Widths of a burst after an idle gap on the transistors and on the model at one code."""
    from . import model

    transistors = benches.burst_pulses(burst_trace(setup, pulses, code, tag=tag), pulses)
    path = model.model_trace(setup, blocks, code, f"{tag}_model", period=1e-6 / BURST_MHZ,
                             triggers=pulses, first=IDLE)
    modelled = benches.burst_pulses(path, pulses)
    return [pulse.width_ps for pulse in transistors], [pulse.width_ps for pulse in modelled]


def rate_job(job):
    setup, rate, code = job
    return rate_pulses(setup, rate, code, f"rate{rate:g}_code{code}")


def run_rates(setup, rates=RATES_MHZ, code=runner.MIDDLE_CODE, jobs=1):
    # Each rate writes its own deck, but ngspice's rate.dat is renamed after the run, so the
    # rates get folders of their own.
    work = [(own_folder(setup, f"rate{rate:g}"), rate, code) for rate in rates]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(rates, pool.map(rate_job, work)))


def own_folder(setup, name):
    """A copy of the setup in a subfolder, since ngspice's output file is renamed after each run."""
    own = Setup()
    own.__dict__.update(setup.__dict__)
    own.folder = setup.folder / name
    own.folder.mkdir(exist_ok=True)
    (own.folder / ".spiceinit").write_text((setup.folder / ".spiceinit").read_text())
    return own


def record_job(job):
    """One rate, or the long burst, on the transistors and on the model at the band code."""
    from . import model

    run_folder, item = job
    code = model.read_band_code(run_folder)
    supply, cards, coupling = model.read_blocks(Path(run_folder) / model.BAND_BLOCKS)
    blocks = model.block_text(cards, coupling, supply)
    setup = own_folder(record_setup(run_folder, "record"), str(item))
    if item == "burst":
        return burst_widths(setup, blocks, code, RECORD_PULSES, "transistors")
    period, settle = settled_periods(item)
    path_model = model.model_trace(setup, blocks, code, "model", period=period,
                                   triggers=settle + 3)
    return (rate_pulses(setup, item, code, "transistors"),
            trace_pulses(path_model, period, skip=settle))


def record(run_folders, rates=RATES_MHZ, jobs=1):
    """Width against rate and over a long burst, transistors beside the model, at each corner.

    Returns {corner: {"code": code, "rates": {rate: (transistors, model)}, "burst": (widths,
    model widths)}}, where each rate's entries are (width, peak)."""
    from . import model

    work = [(folder, item) for folder in run_folders for item in (*rates, "burst")]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(record_job, work))
    table = {}
    for (folder, item), result in zip(work, results):
        entry = table.setdefault(Path(folder).name, {"code": model.read_band_code(folder),
                                                     "rates": {}})
        if item == "burst":
            entry["burst"] = result
        else:
            entry["rates"][item] = result
    return table


def record_text(table):
    lines = ["| corner | code | rate (MHz) | transistors (ps) | model (ps) | transistors less model "
             "(ps) |", "|---|---|---|---|---|---|"]
    for corner, entry in table.items():
        for rate, ((width, _), (model_width, _)) in entry["rates"].items():
            lines.append(f"| {corner} | {entry['code']} | {rate:g} | {width:.2f} | "
                         f"{model_width:.2f} | {width - model_width:+.2f} |")
    lines += ["", f"| corner | burst of {RECORD_PULSES} at {BURST_MHZ:g} MHz after {IDLE * 1e9:g} ns "
              "| transistors, first to last (ps) | transistors less model, least to most (ps) "
              "| memory (ps) |", "|---|---|---|---|---|"]
    for corner, entry in table.items():
        widths, model_widths = entry["burst"]
        differences = [ours - theirs for ours, theirs in zip(widths, model_widths)]
        lines.append(f"| {corner} | code {entry['code']} | {widths[0]:.2f} to {widths[-1]:.2f} | "
                     f"{min(differences):+.2f} to {max(differences):+.2f} | "
                     f"{memory(widths, model_widths):.2f} |")
    return "\n".join(lines)


USAGE = ("usage: python3 -m falspur.burst [burst RUN [PULSES] | rates RUN [MHZ ...] | "
         "record OUT.png RUN...]; "
         "with no arguments, the burst on signoff's run")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    try:
        if not args:
            pulses = int(os.environ.get("FALSPUR_BURST_PULSES", PULSES))
            figures = run_burst(runner.Setup(), pulses)
        elif args[0] == "burst" and len(args) in (2, 3):
            pulses = int(args[2]) if len(args) == 3 else PULSES
            figures = run_burst(record_setup(args[1], "burst"), pulses)
        elif args[0] == "rates" and len(args) >= 2:
            rates = tuple(float(arg) for arg in args[2:]) or RATES_MHZ
            jobs = int(os.environ.get("FALSPUR_JOBS", 1))
            table = run_rates(record_setup(args[1], "rates"), rates, jobs=jobs)
            figures = []
            for rate, (width, peak) in table.items():
                figures += [(f"width_{rate:g}mhz_ps", width), (f"peak_{rate:g}mhz_mv", peak)]
        elif args[0] == "record" and len(args) >= 3:
            from .plot import plot_rate_record

            table = record(args[2:], jobs=int(os.environ.get("FALSPUR_JOBS", 1)))
            print(record_text(table))
            plot_rate_record(table, args[1])
            return 0
        else:
            print("error: " + USAGE, file=sys.stderr)
            return 1
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    runner.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
