import numpy as np
import pytest

from falspur import waves
from falspur.errors import MeasureError
from falspur.pulses import (count_pulses, falling_edges, measure_pulse, peak_to_peak,
                            rising_edges, spread, time_mean)

EDGE = 3e-9
CENTER = 3.6e-9
OFFSET = 0.03


def even_time():
    return np.arange(0, 8001) * 1e-12


def uneven_time():
    steps = np.random.default_rng(7).uniform(0.2e-12, 2e-12, 6000)
    return np.concatenate([[0.0], np.cumsum(steps)])


def raised_cosine(t, center, fwhm=250e-12, peak=0.2):
    phase = np.clip((t - center) / fwhm, -1, 1)
    return peak * 0.5 * (1 + np.cos(np.pi * phase))


def two_sided(t, center, rise, fall, peak=0.2):
    """Half Gaussians of different half widths at half maximum."""
    half = np.where(t < center, rise, fall)
    return peak * np.exp(-np.log(2) * ((t - center) / half) ** 2)


@pytest.fixture(params=["even", "uneven"])
def time(request):
    return even_time() if request.param == "even" else uneven_time()


def test_gaussian(time, synth):
    pulse = measure_pulse(time, OFFSET + synth.gaussian(time, CENTER), EDGE)
    assert pulse.width_ps == pytest.approx(250, abs=2)
    assert pulse.peak_mv == pytest.approx(200, rel=0.01)
    assert pulse.peak_time == pytest.approx(CENTER, abs=0.5e-12)
    assert pulse.delay_ps == pytest.approx(600, abs=0.5)


def test_raised_cosine(time):
    pulse = measure_pulse(time, OFFSET + raised_cosine(time, CENTER), EDGE)
    assert pulse.width_ps == pytest.approx(250, abs=2)
    assert pulse.peak_mv == pytest.approx(200, rel=0.01)


def test_asymmetric(time):
    # 60 ps to half peak on the rising side and 190 ps on the falling side
    pulse = measure_pulse(time, OFFSET + two_sided(time, CENTER, 60e-12, 190e-12), EDGE)
    assert pulse.width_ps == pytest.approx(250, abs=2)
    assert pulse.peak_mv == pytest.approx(200, rel=0.01)


def test_wider_pulse(time, synth):
    pulse = measure_pulse(time, synth.gaussian(time, CENTER, 500e-12), EDGE)
    assert pulse.width_ps == pytest.approx(500, abs=2)


def test_peak_time_shift(time, synth):
    early = measure_pulse(time, synth.gaussian(time, CENTER), EDGE)
    late = measure_pulse(time, synth.gaussian(time, CENTER + 7e-12), EDGE)
    assert late.delay_ps - early.delay_ps == pytest.approx(7, abs=0.5)


@pytest.mark.parametrize("shifts", [[0, 9, 3], [9, 0, 3], [3, 0, 9]])
def test_delay_spread(synth, shifts):
    edges = 3e-9 + 20e-9 * np.arange(len(shifts))
    t = np.arange(0, int(edges[-1] * 1e12) + 5000) * 1e-12
    v = sum(synth.gaussian(t, edge + 600e-12 + shift * 1e-12)
            for edge, shift in zip(edges, shifts))
    delays = [measure_pulse(t, v, edge).delay_ps for edge in edges]
    assert spread(delays) == pytest.approx(9, abs=0.5)


def test_ngspice_case(cases):
    data = waves.read(cases / "tran_pulse.dat", ["v(trigsrc)", "vdiff"])
    t = data["time"]
    edges = rising_edges(t, data["v(trigsrc)"], 0.6)
    assert edges == pytest.approx([2.01e-9], abs=1e-13)
    pulse = measure_pulse(t, data["vdiff"], edges[0])
    assert pulse.width_ps == pytest.approx(250.1, abs=2)
    assert pulse.peak_mv == pytest.approx(200, rel=0.01)
    assert pulse.delay_ps == pytest.approx(490, abs=1)


@pytest.mark.parametrize("shape, message", [
    (lambda t, g: OFFSET - g(t, CENTER), "inverted pulse"),
    (lambda t, g: np.full_like(t, OFFSET), "no pulse"),
    (lambda t, g: OFFSET + g(t, CENTER, peak=0.05), "no pulse"),
    (lambda t, g: OFFSET + g(t, CENTER) + g(t, CENTER + 600e-12), "merged pulse"),
    (lambda t, g: OFFSET + g(t, EDGE + 50e-12), "merged pulse"),
    (lambda t, g: OFFSET + 0.2 * (t > CENTER), "does not fall to half peak"),
])
def test_bad_pulse(synth, shape, message):
    t = even_time()
    with pytest.raises(MeasureError, match=message):
        measure_pulse(t, shape(t, synth.gaussian), EDGE)


def test_edge_too_early(synth):
    t = even_time()
    with pytest.raises(MeasureError, match="before it"):
        measure_pulse(t, synth.gaussian(t, 1.6e-9), 1e-9)


def test_edges():
    t = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    v = np.array([0, 0, 1.2, 1.2, 0, 0, 0.6])
    assert rising_edges(t, v, 0.6) == pytest.approx([1.5e-9, 6e-9])
    assert falling_edges(t, v, 0.6) == pytest.approx([3.5e-9])
    assert rising_edges(t, v, 0.3) == pytest.approx([1.25e-9, 5.5e-9])


def train(synth, signs):
    columns = synth.train_columns(periods=16, signs=signs)
    start = synth.first_edge - synth.period / 4
    return columns["time"], columns["vdiff"], start, start + 16 * synth.period


def test_count_sixteen(synth):
    t, v, start, stop = train(synth, np.ones(16))
    assert count_pulses(t, v, start, stop) == 16
    assert count_pulses(t, v + 0.5, start, stop, baseline=0.5) == 16
    assert count_pulses(t, v, start, stop, threshold=0.25) == 0


def test_count_missing(synth):
    signs = np.ones(16)
    signs[6] = 0
    t, v, start, stop = train(synth, signs)
    assert count_pulses(t, v, start, stop) == 15


def test_count_rearm(synth):
    t = even_time()
    double = synth.gaussian(t, 3e-9) + synth.gaussian(t, 3.3e-9)
    middle = double[3150]

    def notch(depth):
        return double - np.interp(t, [0, 3.1e-9, 3.15e-9, 3.2e-9, 1], [0, 0, depth, 0, 0])

    shallow = notch(middle - 0.05)
    deep = notch(middle - 0.02)
    assert 0.075 / 2 < shallow[2900:3400].min() < 0.075
    assert deep[2900:3400].min() < 0.075 / 2
    assert count_pulses(t, shallow, 0, 8e-9) == 1
    assert count_pulses(t, deep, 0, 8e-9) == 2


def test_time_mean_uneven():
    t = np.concatenate([np.linspace(0, 0.5, 1000, endpoint=False), np.linspace(0.5, 1, 11)])
    v = 2 * t
    assert np.mean(v) < 0.6
    assert time_mean(t, v, 0, 1) == pytest.approx(1.0)
    assert time_mean(t, v, 0.1, 0.7) == pytest.approx(0.8)


def test_peak_to_peak():
    t = np.linspace(0, 1, 101)
    v = np.sin(2 * np.pi * t)
    assert peak_to_peak(t, v, 0, 1) == pytest.approx(2)
    assert peak_to_peak(t, v, 0, 0.125) == pytest.approx(np.sin(np.pi / 4), rel=1e-3)


def test_span_outside_trace():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside the trace"):
        time_mean(t, t, 0.5, 1.5)
