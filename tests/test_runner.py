"""Trim search and mismatch header of the command benches."""

import pytest

from falspur import runner
from falspur.errors import MeasureError


class FakeSetup:
    def __init__(self, folder, header_text="* h\n"):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text(header_text)
        self.netlist = folder / "cells.spice"


def widths_for(table, calls):
    def width_at(setup, code, tag=None, header=None):
        calls.append(code)
        return {"width_ps": table[code], "peak_mv": 200.0}
    return width_at


def run_search(monkeypatch, tmp_path, table):
    calls = []
    monkeypatch.setattr(runner, "width_at", widths_for(table, calls))
    best, measured = runner.search(FakeSetup(tmp_path))
    return best, calls


# width falls as the code rises, as on the circuit
def falling(middle):
    return {code: middle * 16 / (12 + code) for code in range(8)}


@pytest.mark.parametrize("middle, expected", [
    (250.0, 4),   # already at target
    (280.0, 6),   # 280 * 16/18 = 248.9
    (300.0, 7),   # 300 * 16/19 = 252.6
    (220.0, 2),   # 220 * 16/14 = 251.4
    (200.0, 1),   # 200 * 16/13 = 246.2, nearer than code 0 at 266.7
])
def test_search_finds_nearest_code(monkeypatch, tmp_path, middle, expected):
    table = falling(middle)
    best, calls = run_search(monkeypatch, tmp_path, table)
    nearest = min(range(8), key=lambda code: abs(table[code] - 250))
    assert best == expected == nearest
    assert calls[0] == runner.MIDDLE_CODE
    assert len(calls) <= 4


def test_search_ties_and_order(monkeypatch, tmp_path):
    # unequal errors on either side, in both orders
    # the code above the middle is nearer
    table = {0: 320.0, 1: 300.0, 2: 285.0, 3: 272.0, 4: 262.0, 5: 249.0, 6: 240.0, 7: 230.0}
    best, _ = run_search(monkeypatch, tmp_path, table)
    assert best == 5

    # the middle code is nearer
    table.update({4: 256.0, 5: 243.0, 6: 232.0, 7: 222.0})
    best, _ = run_search(monkeypatch, tmp_path, table)
    assert best == 4


def test_nominal_header_swaps_mismatch_sections(tmp_path):
    setup = FakeSetup(tmp_path, ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                                ".lib /kit/cornerRES.lib res_typ_mismatch\n"
                                ".option seed=3\n")
    text = runner.nominal_header(setup).read_text()
    assert "mos_tt\n" in text and "res_typ\n" in text
    assert "_mismatch" not in text
    assert ".option seed=3" in text


def test_nominal_header_needs_a_mismatch_section(tmp_path):
    setup = FakeSetup(tmp_path, ".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(MeasureError):
        runner.nominal_header(setup)


def test_setup_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        runner.Setup()


def test_main_fails_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runner.main(["trim"]) == 1
    assert capsys.readouterr().err.startswith("error:")
    assert runner.main(["nobench"]) == 1
