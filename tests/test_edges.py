import numpy as np
import pytest

from falspur import waves
from falspur.errors import MeasureError
from falspur.pulses import pulse_edges, step_edge

CASES = __import__("pathlib").Path(__file__).parent / "cases"
EDGE = 3e-9
START = 3.2e-9


def trapezoid(t, up, down, flat=150e-12, top=0.3, start=START):
    """Linear ramps of up and down seconds from 0 to 100% around a flat top."""
    corners = [start, start + up, start + up + flat, start + up + flat + down]
    return np.interp(t, corners, [0.0, top, top, 0.0], left=0.0, right=0.0)


def time():
    return np.arange(0, 8001) * 1e-12


# known edges, 10-90% of a linear ramp is 0.8 of it

def test_trapezoid_file():
    # 125 ps up and 200 ps down on a 20 mV baseline
    data = waves.read(CASES / "edge_trapezoid.dat", ["v(trigsrc)", "vdiff"])
    edges = pulse_edges(data["time"], data["vdiff"], EDGE)
    assert edges.rise_ps == pytest.approx(100, abs=1)
    assert edges.fall_ps == pytest.approx(160, abs=1)
    assert edges.swing_mv == pytest.approx(300, abs=1)


@pytest.mark.parametrize("up, down", [(100e-12, 175e-12), (175e-12, 100e-12)])
def test_unequal_edges_both_orders(up, down):
    t = time()
    edges = pulse_edges(t, 0.05 + trapezoid(t, up, down), EDGE)
    assert edges.rise_ps == pytest.approx(0.8 * up * 1e12, abs=0.5)
    assert edges.fall_ps == pytest.approx(0.8 * down * 1e12, abs=0.5)


def test_uneven_steps():
    steps = np.random.default_rng(11).uniform(0.3e-12, 3e-12, 4000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    edges = pulse_edges(t, trapezoid(t, 150e-12, 90e-12), EDGE)
    assert edges.rise_ps == pytest.approx(120, abs=1)
    assert edges.fall_ps == pytest.approx(72, abs=1)


def test_single_pole_edge():
    # 10-90% of a single pole is 2.2 tau
    t = time()
    tau = 50e-12
    v = 0.3 * np.where(t > START, 1 - np.exp(-(t - START) / tau), 0.0)
    v = np.where(t > START + 2e-9, v * np.exp(-(t - START - 2e-9) / tau), v)
    edges = pulse_edges(t, v, EDGE)
    assert edges.rise_ps == pytest.approx(2.197 * tau * 1e12, abs=0.5)
    assert edges.fall_ps == pytest.approx(2.197 * tau * 1e12, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_up_and_down(sign):
    t = time()
    v = 0.6 + sign * 0.3 * np.clip((t - START) / 250e-12, 0, 1)
    assert step_edge(t, v, EDGE) == pytest.approx(200, abs=0.5)


# inputs that must fail

def test_missing_file():
    with pytest.raises(MeasureError):
        waves.read(CASES / "no_such_trace.dat", ["v(trigsrc)", "vdiff"])


def test_garbled_file():
    with pytest.raises(MeasureError):
        waves.read(CASES / "garbled_row.dat", ["v(trigsrc)", "vdiff"])


def test_not_a_number():
    t = time()
    v = trapezoid(t, 100e-12, 100e-12)
    v[3500] = np.nan
    with pytest.raises(MeasureError):
        pulse_edges(t, v, EDGE)


def test_shapes_differ():
    t = time()
    with pytest.raises(MeasureError):
        pulse_edges(t, trapezoid(t, 100e-12, 100e-12)[:-1], EDGE)


def test_time_out_of_order():
    t = time()
    v = trapezoid(t, 100e-12, 100e-12)
    t[4000], t[4001] = t[4001], t[4000]
    with pytest.raises(MeasureError):
        pulse_edges(t, v, EDGE)


def test_no_pulse():
    t = time()
    with pytest.raises(MeasureError):
        pulse_edges(t, 0.01 * trapezoid(t, 100e-12, 100e-12), EDGE)


def test_negative_pulse():
    t = time()
    with pytest.raises(MeasureError):
        pulse_edges(t, -trapezoid(t, 100e-12, 100e-12), EDGE)


def test_pulse_without_end():
    t = time()
    with pytest.raises(MeasureError):
        pulse_edges(t, trapezoid(t, 100e-12, 100e-12, flat=6e-9), EDGE)


def test_no_step():
    t = time()
    with pytest.raises(MeasureError):
        step_edge(t, 0.6 + 0.01 * np.clip((t - START) / 250e-12, 0, 1), EDGE)
