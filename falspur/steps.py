"""Where a transient run spends its timepoints: inside the pulse windows or between them."""

import re
import sys
from pathlib import Path

import numpy as np

from . import runner, waves
from .errors import MeasureError
from .pulses import trigger_edges

WINDOW = 1.5e-9
RUSAGE = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Transient analysis time",
}


def split(t, edges, window=WINDOW):
    """Steps that end inside [edge, edge + window] of any edge, and the others."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    ends = t[1:]
    steps = np.diff(t)
    inside = np.zeros(ends.size, dtype=bool)
    for edge in edges:
        inside |= (ends > edge) & (ends <= edge + window)
    return steps[inside], steps[~inside]


def rusage(log):
    """Counts and times that ngspice's `rusage all` wrote into a log."""
    text = Path(log).read_text(errors="replace")
    found = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"^{label}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{log}: no '{label}' line (was rusage all run?)")
        found[key] = float(match.group(1))
    return found


def figures(path, log, window=WINDOW):
    data = waves.read(path, ["v(trigsrc)"])
    t = data["time"]
    edges = trigger_edges(path, t, data["v(trigsrc)"])
    if edges.size == 0:
        raise MeasureError(f"{path}: no rising trigger edge")

    # The grid opens 50 ps ahead of the trigger's mid-point. Steps before the first edge are the
    # start-up, counted with those between pulses.
    inside, between = split(t, edges - 45e-12, window)
    counts = rusage(log)
    return [
        ("edges", int(edges.size)),
        ("points_window", int(inside.size)),
        ("points_between", int(between.size)),
        ("step_window_max_ps", float(inside.max()) * 1e12),
        ("step_between_median_ps", float(np.median(between)) * 1e12),
        ("step_between_max_ps", float(between.max()) * 1e12),
        ("accepted", int(counts["accepted"])),
        ("rejected", int(counts["rejected"])),
        ("iterations", int(counts["iterations"])),
        ("analysis_s", counts["analysis_s"]),
        ("ms_per_point", counts["analysis_s"] / counts["accepted"] * 1e3),
    ]


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) not in (2, 3):
        print("error: usage: python3 -m falspur.steps DATA LOG [WINDOW_NS]", file=sys.stderr)
        return 1
    try:
        window = float(args[2]) * 1e-9 if len(args) == 3 else WINDOW
        found = figures(args[0], args[1], window)
    except (MeasureError, ValueError) as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    runner.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
