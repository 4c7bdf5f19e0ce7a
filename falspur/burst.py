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


def run_burst(setup, pulses=PULSES, code=runner.MIDDLE_CODE, rate=BURST_MHZ, idle=IDLE, tag=None):
    extra = f".param idle={idle:.6g} period={1e-6 / rate:.6g} pulses={pulses}"
    path = runner.simulate(setup, "benches/burst.sp", "burst.dat", code,
                           tag or f"burst{pulses}_code{code}", extra=extra)
    return benches.burst(path, pulses)


def rate_job(job):
    """Mean width and peak of the last three pulses once the port's coupling has settled."""
    setup, rate, code = job
    period = 1e-6 / rate
    settle = math.ceil(SETTLE / period)
    path = runner.simulate(setup, "benches/rate.sp", "rate.dat", code, f"rate{rate:g}_code{code}",
                           extra=f".param period={period:.6g} triggers={settle + 3}")
    return trace_pulses(path, period, skip=settle)


def run_rates(setup, rates=RATES_MHZ, code=runner.MIDDLE_CODE, jobs=1):
    # Each rate writes its own deck, but ngspice's rate.dat is renamed after the run, so the
    # rates get folders of their own.
    work = []
    for rate in rates:
        own = Setup()
        own.__dict__.update(setup.__dict__)
        own.folder = setup.folder / f"rate{rate:g}"
        own.folder.mkdir(exist_ok=True)
        (own.folder / ".spiceinit").write_text((setup.folder / ".spiceinit").read_text())
        work.append((own, rate, code))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(rates, pool.map(rate_job, work)))


USAGE = ("usage: python3 -m falspur.burst [burst RUN [PULSES] | rates RUN [MHZ ...]]; "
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
        else:
            print("error: " + USAGE, file=sys.stderr)
            return 1
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
