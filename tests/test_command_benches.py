"""Mismatch shift against the nominal run, the one-block mode and the progress lines."""

import pytest

from falspur import runner


class FakeSetup:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text("* sample\n.lib /kit/models.lib mos_tt_mismatch\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(".subckt core A B\nxm1 A B 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n")


def fake_widths(sample, nominal, calls):
    def width_at(setup, code, tag=None, header=None, netlist=None):
        calls.append((code, tag, header, netlist))
        return {"width_ps": nominal if tag == "nominal" else sample, "peak_mv": 200.0}
    return width_at


@pytest.mark.parametrize("sample, nominal", [(262.5, 250.0), (250.0, 262.5)])
def test_shift_is_the_distance_from_nominal_in_either_order(monkeypatch, tmp_path, sample,
                                                            nominal):
    calls = []
    monkeypatch.setattr(runner, "width_at", fake_widths(sample, nominal, calls))
    monkeypatch.delenv("FALSPUR_MISMATCH_BLOCK", raising=False)
    figures = dict(runner.mismatch(FakeSetup(tmp_path)))
    assert figures["shift_ps"] == pytest.approx(12.5)
    assert figures["width_ps"] == pytest.approx(sample)
    assert figures["width_nominal_ps"] == pytest.approx(nominal)

    # both runs at the middle code, the nominal one on the swapped header
    assert [call[0] for call in calls] == [runner.MIDDLE_CODE, runner.MIDDLE_CODE]
    nominal_header = calls[1][2]
    assert "mos_tt\n" in nominal_header.read_text()
    assert "mismatch" not in nominal_header.read_text()


def test_one_block_mode_gives_the_sample_width_alone(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(runner, "width_at", fake_widths(247.0, 250.0, calls))
    monkeypatch.setenv("FALSPUR_MISMATCH_BLOCK", "core")
    figures = runner.mismatch(FakeSetup(tmp_path))
    assert figures == [("width_ps", 247.0)]
    assert calls[0][3].name == "cells_core.spice"


def test_progress_lines_go_to_the_named_file(monkeypatch, tmp_path):
    path = tmp_path / "progress.log"
    monkeypatch.setenv("FALSPUR_PROGRESS", str(path))
    monkeypatch.setenv("FALSPUR_START", "1000")
    monkeypatch.setattr(runner.time, "time", lambda: 1012.5)
    runner.progress("width at code 4: 246.2 ps")
    runner.progress("train at code 4: started")
    assert path.read_text().splitlines() == ["[   12.5 s] width at code 4: 246.2 ps",
                                             "[   12.5 s] train at code 4: started"]


def test_progress_is_silent_without_a_file(monkeypatch, tmp_path):
    monkeypatch.delenv("FALSPUR_PROGRESS", raising=False)
    runner.progress("nothing")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("rise, fall", [(118.0, 131.0), (131.0, 118.0)])
def test_trim_gives_the_slower_port_edge_of_the_chosen_code(monkeypatch, tmp_path, rise, fall):
    measured = {4: {"width_ps": 262.0, "peak_mv": 210.0, "rise_ps": 150.0, "fall_ps": 160.0},
                5: {"width_ps": 249.0, "peak_mv": 205.0, "rise_ps": rise, "fall_ps": fall}}
    monkeypatch.setattr(runner, "search", lambda setup: (5, measured))
    figures = dict(runner.trim(FakeSetup(tmp_path)))
    assert figures["code"] == 5
    assert figures["width_ps"] == pytest.approx(249.0)
    assert figures["width_mid_ps"] == pytest.approx(262.0)
    assert figures["port_rise_ps"] == pytest.approx(rise)
    assert figures["port_fall_ps"] == pytest.approx(fall)
    assert figures["port_edge_ps"] == pytest.approx(131.0)
