"""Timepoint counts of a transient run, inside the pulse windows and between them."""

import numpy as np
import pytest

from falspur import steps
from falspur.errors import MeasureError


def test_split_counts_steps_by_where_they_end():
    # 1 ps steps from 10 to 12 ns, 20 ps steps elsewhere, one edge at 10 ns
    t = np.unique(np.concatenate([np.arange(0, 10000, 20), np.arange(10000, 12001, 1),
                                  np.arange(12000, 20001, 20)])) * 1e-12
    inside, between = steps.split(t, [10e-9], window=1.5e-9)
    assert inside.size == 1500
    assert np.allclose(inside, 1e-12)
    assert between.size == t.size - 1 - 1500
    assert between.max() == pytest.approx(20e-12)


def test_split_takes_every_edge():
    t = np.arange(0, 40001, 10) * 1e-12
    inside, between = steps.split(t, [5e-9, 25e-9], window=1e-9)
    assert inside.size == 200
    assert between.size == 4000 - 200


def test_split_needs_rising_time():
    with pytest.raises(MeasureError):
        steps.split([0.0, 2e-12, 1e-12], [0.0])


def test_rusage_reads_the_counts(cases):
    found = steps.rusage(cases / "rusage.log")
    assert found["accepted"] == 8049
    assert found["rejected"] == 3
    assert found["iterations"] == 19029
    assert found["analysis_s"] == pytest.approx(86.0401)


def test_rusage_needs_every_count(cases):
    with pytest.raises(MeasureError):
        steps.rusage(cases / "rusage_no_rejected.log")


def test_figures_from_a_train(tmp_path, cases, synth):
    columns = synth.train_columns(periods=3)
    path = synth.write_dat(tmp_path / "train.dat", columns)
    # The synthetic trace has 1 ps samples from 100 ps before each edge to 1.3 ns after it,
    # and the window opens 45 ps before the edge.
    found = dict(steps.figures(path, cases / "rusage.log", window=1.2e-9))
    assert found["edges"] == 3
    assert found["step_window_max_ps"] == pytest.approx(1.0, abs=0.01)
    assert found["step_between_max_ps"] == pytest.approx(50.0, abs=0.01)
    assert found["points_window"] == pytest.approx(3 * 1200, abs=3)
    assert found["ms_per_point"] == pytest.approx(86.0401 / 8049 * 1e3)


def test_main_fails_on_a_garbled_window(cases, capsys):
    assert steps.main([str(cases / "tran_pulse.dat"), str(cases / "rusage.log"), "one"]) == 1
    assert capsys.readouterr().err.startswith("error:")
    assert steps.main([str(cases / "tran_pulse.dat")]) == 1
