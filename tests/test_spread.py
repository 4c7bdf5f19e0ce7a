"""Spread of a printed figure over mismatch samples."""

import numpy as np
import pytest

from falspur import spread
from falspur.errors import MeasureError


def write_samples(folder, values):
    for index, value in enumerate(values, start=1):
        sample = folder / f"tt_sample_{index}"
        sample.mkdir()
        (sample / "command.log").write_text(f"width_ps = {value}\n")


def test_known_spread(tmp_path):
    write_samples(tmp_path, [240.0, 250.0, 260.0, 250.0])
    result = spread.spread(spread.read_samples(tmp_path))
    assert result["samples"] == 4
    assert result["mean"] == pytest.approx(250.0)
    assert result["sigma"] == pytest.approx(np.std([240, 250, 260, 250], ddof=1))
    assert result["sigma"] == pytest.approx(8.165, abs=1e-3)


@pytest.mark.parametrize("values, worst", [
    ([250.0, 262.0, 244.0], 10.0),     # the high one is further
    ([250.0, 238.0, 256.0], -10.0),    # the low one is further
])
def test_worst_keeps_its_sign(tmp_path, values, worst):
    write_samples(tmp_path, values)
    assert spread.spread(spread.read_samples(tmp_path))["worst"] == pytest.approx(worst)


def test_missing_and_garbled_samples_fail(tmp_path):
    with pytest.raises(MeasureError):
        spread.read_samples(tmp_path)
    write_samples(tmp_path, [250.0, "nan-ish"])
    with pytest.raises(MeasureError):
        spread.read_samples(tmp_path)


def test_sample_without_the_figure_fails(tmp_path):
    write_samples(tmp_path, [250.0])
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "command.log").write_text("shift_ps = 3\n")
    with pytest.raises(MeasureError):
        spread.read_samples(tmp_path)


def test_one_sample_has_no_spread():
    with pytest.raises(MeasureError):
        spread.spread(np.array([250.0]))
