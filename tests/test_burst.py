import numpy as np
import pytest

from falspur import benches, burst
from falspur.errors import MeasureError

PERIOD = 1 / 499.2e6
IDLE = 3e-9
VDD = 1.2


def burst_columns(synth, widths_ps, peaks_mv, step=1e-12):
    """A 499.2 MHz burst after an idle gap, each pulse 600 ps after its edge on a -3 mV baseline."""
    count = len(widths_ps)
    t = np.arange(0, IDLE + count * PERIOD, step)
    trigger = np.zeros_like(t)
    vdiff = np.full_like(t, -0.003)
    for index, (width, peak) in enumerate(zip(widths_ps, peaks_mv)):
        edge = IDLE + index * PERIOD
        trigger += VDD * (np.clip((t - edge + 50e-12) / 100e-12, 0, 1)
                          - np.clip((t - edge - PERIOD / 2 + 50e-12) / 100e-12, 0, 1))
        vdiff += synth.gaussian(t, edge + 600e-12, width * 1e-12, peak * 1e-3)
    return {"time": t, "v(trigsrc)": trigger, "vdiff": vdiff}


WIDTHS = [243.0, 262.0, 270.0, 251.0]
PEAKS = [209.0, 231.0, 190.0, 236.0]


@pytest.mark.parametrize("order", [1, -1])
def test_each_pulse_in_order(tmp_path, synth, order):
    widths, peaks = WIDTHS[::order], PEAKS[::order]
    path = synth.write_dat(tmp_path / "burst.dat", burst_columns(synth, widths, peaks))
    found = benches.burst_pulses(path, pulses=4)
    assert [pulse.width_ps for pulse in found] == pytest.approx(widths, abs=1.5)
    assert [pulse.peak_mv for pulse in found] == pytest.approx(peaks, rel=0.01)
    assert [pulse.delay_ps for pulse in found] == pytest.approx([600] * 4, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_figures(tmp_path, synth, order):
    widths, peaks = WIDTHS[::order], PEAKS[::order]
    path = synth.write_dat(tmp_path / "burst.dat", burst_columns(synth, widths, peaks))
    figures = dict(benches.burst(path))
    assert figures["pulses"] == 4
    assert figures["width_1_ps"] == pytest.approx(widths[0], abs=1.5)
    assert figures["width_4_ps"] == pytest.approx(widths[3], abs=1.5)
    assert figures["peak_3_mv"] == pytest.approx(peaks[2], rel=0.01)
    assert figures["width_spread_ps"] == pytest.approx(27, abs=2)
    assert figures["width_step_ps"] == pytest.approx(widths[1] - widths[0], abs=2)
    assert figures["peak_spread_mv"] == pytest.approx(46, rel=0.02)


def test_wrong_count(tmp_path, synth):
    path = synth.write_dat(tmp_path / "burst.dat", burst_columns(synth, WIDTHS, PEAKS))
    with pytest.raises(MeasureError, match="expected 8"):
        benches.burst(path, pulses=8)


def test_inverted_pulse(tmp_path, synth):
    columns = burst_columns(synth, WIDTHS, PEAKS)
    columns["vdiff"] = -columns["vdiff"]
    path = synth.write_dat(tmp_path / "burst.dat", columns)
    with pytest.raises(MeasureError, match="inverted"):
        benches.burst(path)


def test_missing_column(cases):
    with pytest.raises(MeasureError, match="no column 'vdiff'"):
        benches.burst(cases / "burst_no_vdiff.dat")


def test_cut_inside_last_pulse(cases):
    with pytest.raises(MeasureError, match="trace ends"):
        benches.burst(cases / "burst_cut.dat")


def test_cut_inside_a_row(tmp_path, cases):
    text = (cases / "burst_cut.dat").read_text()
    path = tmp_path / "burst.dat"
    path.write_text(text[:-20])
    with pytest.raises(MeasureError, match="values"):
        benches.burst(path)


def test_memory_is_the_spread_of_the_difference_pulse_by_pulse():
    # the port's pedestal widens both alike, and the circuit adds 3 ps to the first pulse only
    model_widths = [245.0, 249.0, 250.5, 251.0]
    widths = [model_widths[0] - 3.0] + [width + 1.0 for width in model_widths[1:]]
    assert burst.memory(widths, model_widths) == pytest.approx(4.0)
    assert burst.memory(model_widths, widths) == pytest.approx(4.0)
    assert burst.memory(model_widths, model_widths) == pytest.approx(0.0)


@pytest.mark.parametrize("widths, model_widths", [([250.0, 251.0], [250.0]), ([250.0], [250.0])])
def test_memory_needs_matching_bursts(widths, model_widths):
    with pytest.raises(MeasureError):
        burst.memory(widths, model_widths)


def test_grid_covers_each_pulse_and_leaves_the_gaps():
    text = burst.grid_lines(60e-9, 1e-6 / 499.2, 3)
    times = [float(word[:-1]) * 1e-15 for word in text.split()
             if word.endswith("f") and word[:-1].isdigit()]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert times[1] == pytest.approx(60e-9 - 45e-12)
    steps = np.diff(times[1:])
    assert np.min(steps) == pytest.approx(10e-12, rel=1e-6)
    # one gap a pulse, between the windows
    assert np.sum(steps > 20e-12) == 2
    assert times[-1] < 60e-9 + 2 * 1e-6 / 499.2 + 1e-9


def test_grid_needs_room_between_edges():
    with pytest.raises(MeasureError):
        burst.grid_lines(60e-9, 60e-12, 3)


def test_record_text_gives_each_difference_and_the_burst_memory():
    table = {"tt": {"code": 4, "rates": {10.0: ((250.5, 230.0), (250.0, 231.0)),
                                         499.2: ((255.0, 240.0), (253.5, 239.0))},
                    "burst": ([250.0, 254.0, 255.0], [251.0, 253.0, 254.5])}}
    text = burst.record_text(table)
    assert "| tt | 4 | 10 | 250.50 | 250.00 | +0.50 |" in text
    assert "| tt | 4 | 499.2 | 255.00 | 253.50 | +1.50 |" in text
    # differences -1.0, +1.0, +0.5
    assert "| -1.00 to +1.00 | 2.00 |" in text
