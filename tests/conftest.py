"""Synthetic traces shared by the measurement tests."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

PERIOD = 20e-9
FIRST_EDGE = 2e-9
DELAY = 600e-12
FWHM = 250e-12
PEAK = 0.2
VDD = 1.2
DIP = 0.004
POWER = 0.010
POWER_BUMP = 0.020


def gaussian(t, center, fwhm=FWHM, peak=PEAK):
    sigma = fwhm / (2 * np.sqrt(2 * np.log(2)))
    return peak * np.exp(-0.5 * ((t - center) / sigma) ** 2)


def write_dat(path, columns):
    """Write columns in the ngspice-45 wrdata layout, complex ones as two columns."""
    names = []
    table = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(table), fmt="% .9e", delimiter=" ")
    return path


def train_columns(periods=18, shifts_ps=None, widths_ps=None, signs=None):
    """Trigger, pulse, supply and power traces of a 50 MHz pulse train.

    Samples are 1 ps around every rising edge and its pulse and 50 ps
    elsewhere, much like an ngspice run with breakpoints.
    """
    shifts_ps = np.zeros(periods) if shifts_ps is None else np.asarray(shifts_ps, dtype=float)
    widths_ps = np.full(periods, FWHM * 1e12) if widths_ps is None else np.asarray(widths_ps)
    signs = np.ones(periods) if signs is None else np.asarray(signs, dtype=float)
    edges_ps = np.round((FIRST_EDGE + PERIOD * np.arange(periods)) * 1e12).astype(int)

    # time grid in whole picoseconds
    stop_ps = int(round((FIRST_EDGE + PERIOD * periods) * 1e12))
    grid = [np.arange(0, stop_ps + 1, 50)]
    grid += [np.arange(edge - 100, edge + 1300) for edge in edges_ps]
    t = np.unique(np.concatenate(grid)) * 1e-12

    # trigger with 50 ps ramps, high for half a period
    trigger = np.zeros_like(t)
    for edge in edges_ps * 1e-12:
        rise = np.clip((t - edge + 25e-12) / 50e-12, 0, 1)
        fall = np.clip((t - edge - PERIOD / 2 + 25e-12) / 50e-12, 0, 1)
        trigger += VDD * (rise - fall)

    # pulses, supply dips and power bumps
    vdiff = np.full_like(t, -0.003)
    vdd = np.full_like(t, VDD)
    power = np.full_like(t, POWER)
    for edge, shift, width, sign in zip(edges_ps * 1e-12, shifts_ps, widths_ps, signs):
        center = edge + DELAY + shift * 1e-12
        vdiff += sign * gaussian(t, center, width * 1e-12)
        vdd -= gaussian(t, center, 400e-12, DIP)
        power += gaussian(t, center, FWHM, POWER_BUMP)
    return {"time": t, "v(trigsrc)": trigger, "vdiff": vdiff, "v(vdd)": vdd, "pext": power}


def bump_mean():
    """Expected time mean of the power trace over whole periods."""
    sigma = FWHM / (2 * np.sqrt(2 * np.log(2)))
    return POWER + POWER_BUMP * sigma * np.sqrt(2 * np.pi) / PERIOD


@pytest.fixture
def cases():
    return Path(__file__).parent / "cases"


@pytest.fixture
def synth():
    return SimpleNamespace(
        gaussian=gaussian,
        write_dat=write_dat,
        train_columns=train_columns,
        bump_mean=bump_mean,
        period=PERIOD,
        first_edge=FIRST_EDGE,
        delay=DELAY,
        dip=DIP,
    )
