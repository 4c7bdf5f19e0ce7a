"""Node table of the pulse path: 10-90% edges, swings and the capacitance that they imply."""

import sys
from pathlib import Path

import numpy as np

from . import waves
from .errors import MeasureError
from .pulses import pulse_edges, rising_edges, step_edge

TRACE = "reference_reference.dat"
CORE = "v(xdut.xcore.{})"
DRIVER = "v(xdut.xdrv.{})"

# node: (high side, low side during the pulse) and whether it steps or pulses
NODES = {
    "D": (CORE.format("d"), CORE.format("db"), "step"),
    "L": (CORE.format("lb"), CORE.format("l"), "step"),
    "Y": ("v(xdut.yb)", "v(xdut.y)", "pulse"),
    "B1": (DRIVER.format("b1b"), DRIVER.format("b1"), "pulse"),
    "B2": (DRIVER.format("b2b"), DRIVER.format("b2"), "pulse"),
    "DP, DN": (DRIVER.format("dp"), DRIVER.format("dn"), "pulse"),
    "port": ("v(padp)", "v(padn)", "pulse"),
}
IDLE = 1e-9
SINGLE_POLE = 2.2


def node_edges(path):
    """Edges and idle swing of every node, averaged over the pulses after the first trigger."""
    names = ["v(trigsrc)"] + sorted({name for high, low, _ in NODES.values() for name in (high, low)})
    data = waves.read(path, names)
    t = data["time"]
    triggers = rising_edges(t, data["v(trigsrc)"], float(np.max(data["v(trigsrc)"])) / 2)[1:]
    if triggers.size == 0:
        raise MeasureError(f"{path}: needs at least two rising trigger edges")
    table = {}
    for node, (high, low, kind) in NODES.items():
        diff = data[high] - data[low]
        idle = (t > triggers[-1] - IDLE) & (t < triggers[-1])
        swing = abs(float(np.median(diff[idle])))
        rises, falls = [], []
        for edge in triggers:
            if kind == "step":
                rises.append(step_edge(t, diff, edge))
            else:
                found = pulse_edges(t, diff, edge)
                rises.append(found.rise_ps)
                falls.append(found.fall_ps)
        table[node] = {"swing_mv": swing * 1e3, "rise_ps": float(np.mean(rises)),
                       "fall_ps": float(np.mean(falls)) if falls else None}
    return table


def markdown(table, currents):
    lines = ["| node | swing (mV) | I (uA) | R (ohm) | 10-90% rise (ps) | 10-90% fall (ps) | C (fF) |",
             "|---|---|---|---|---|---|---|"]
    for node, row in table.items():
        current = currents.get(node)
        edges = [row["rise_ps"]] + ([row["fall_ps"]] if row["fall_ps"] is not None else [])
        fall = f"{row['fall_ps']:.0f}" if row["fall_ps"] is not None else ""
        if current:
            resistance = row["swing_mv"] / current * 1e3
            capacitance = [edge / (SINGLE_POLE * resistance) * 1e3 for edge in edges]
            span = "-".join(f"{value:.0f}" for value in sorted(capacitance))
            lines.append(f"| {node} | {row['swing_mv']:.0f} | {current:g} | {resistance:.0f} | "
                         f"{row['rise_ps']:.0f} | {fall} | {span} |")
        else:
            lines.append(f"| {node} | {row['swing_mv']:.0f} | | | {row['rise_ps']:.0f} | {fall} | |")
    return "\n".join(lines)


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if not args:
        print("usage: python3 -m falspur.edges RUN_FOLDER [NODE=uA ...]", file=sys.stderr)
        return 1
    currents = {}
    try:
        for item in args[1:]:
            node, _, value = item.partition("=")
            if node not in NODES:
                raise MeasureError(f"unknown node '{node}', expected one of {', '.join(NODES)}")
            currents[node] = float(value)
        table = node_edges(Path(args[0]) / TRACE)
    except (MeasureError, ValueError) as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    print(markdown(table, currents))
    return 0


if __name__ == "__main__":
    sys.exit(main())
