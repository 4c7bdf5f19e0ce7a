"""The committed breakpoint grid of the benches."""

import importlib.util
import re
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_grid", BENCHES / "make_grid.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_grid_is_current():
    assert (BENCHES / "grid.inc").read_text() == load_generator().grid_text()


def test_grid_steps_and_repeat():
    text = load_generator().grid_text()
    times = [int(value) for value in re.findall(r"(\d+)p 0", text)]
    assert times == sorted(times)
    window = [time for time in times if 5000 <= time <= 6500]
    steps = {b - a for a, b in zip(window, window[1:])}
    assert steps == {2}
    # the window covers the pulse that follows the edge at 5.05 ns
    assert window[0] == 5000 and window[-1] == 6500
    assert times[-1] == 25000
    assert "r=5000p" in text


def test_benches_include_the_grid():
    for bench in ("pulses", "train", "ripple"):
        deck = (BENCHES / f"{bench}.sp").read_text()
        assert ".include benches/grid.inc" in deck
        assert re.search(r"^tran 2p \d+n 0 20p$", deck, re.MULTILINE)
