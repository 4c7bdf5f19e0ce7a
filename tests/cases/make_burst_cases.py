"""Writes the burst cases that must fail: burst_no_vdiff.dat and burst_cut.dat."""

import sys
from pathlib import Path

import numpy as np

PERIOD = 1 / 499.2e6
FIRST_EDGE = 0.5e-9
VDD = 1.2


def trace(pulses=2, step=10e-12):
    t = np.arange(0, FIRST_EDGE + pulses * PERIOD, step)
    trigger = np.zeros_like(t)
    vdiff = np.zeros_like(t)
    sigma = 250e-12 / (2 * np.sqrt(2 * np.log(2)))
    for index in range(pulses):
        edge = FIRST_EDGE + index * PERIOD
        trigger += VDD * (np.clip((t - edge + 50e-12) / 100e-12, 0, 1)
                          - np.clip((t - edge - PERIOD / 2 + 50e-12) / 100e-12, 0, 1))
        vdiff += 0.2 * np.exp(-0.5 * ((t - edge - 600e-12) / sigma) ** 2)
    return t, trigger, vdiff


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .9e", delimiter=" ")


def main(folder):
    t, trigger, vdiff = trace()
    write(folder / "burst_no_vdiff.dat", ["time", "v(trigsrc)"], [t, trigger])

    # cut at the top of the second pulse
    keep = t < FIRST_EDGE + PERIOD + 600e-12
    write(folder / "burst_cut.dat", ["time", "v(trigsrc)", "vdiff"],
          [t[keep], trigger[keep], vdiff[keep]])


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent)
