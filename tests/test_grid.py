"""The committed breakpoint grids of the benches."""

import importlib.util
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_grid", BENCHES / "make_grid.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["grid.inc", "grid_10ps.inc"])
def test_committed_grid_is_current(name):
    assert (BENCHES / name).read_text() == load_generator().grid_text(name)


@pytest.mark.parametrize("name, step, last", [
    ("grid.inc", 2, 6500),
    ("grid_10ps.inc", 10, 6000),
])
def test_grid_steps_and_repeat(name, step, last):
    text = load_generator().grid_text(name)
    times = [int(value) for value in re.findall(r"(\d+)p 0", text)]
    assert times == sorted(times)
    window = [time for time in times if 5000 <= time <= last]
    assert {b - a for a, b in zip(window, window[1:])} == {step}
    # the window covers the pulse that follows the edge at 5.05 ns, about 0.3 to 0.8 ns after it
    assert window[0] == 5000 and window[-1] == last
    assert times[-1] == 25000 and times[-2] == last
    assert "r=5000p" in text


def test_pulse_benches_include_the_coarse_grid():
    for bench in ("pulses", "train", "ripple"):
        deck = (BENCHES / f"{bench}.sp").read_text()
        assert ".include benches/grid_10ps.inc" in deck
        assert re.search(r"^tran 2p \d+n 0 50p$", deck, re.MULTILINE)
