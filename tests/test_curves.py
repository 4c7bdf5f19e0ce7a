"""Best-code files, second pulse, temperature headers and plots of the datasheet curves."""

import subprocess
import sys

import numpy as np
import pytest

from falspur import curves, runner
from falspur.errors import MeasureError

from conftest import ROOT, gaussian, write_dat

EDGES = (5e-9, 25e-9)
DELAY = 600e-12
HEADER = """* tt
.lib /models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def width_columns(first_ps=300.0, first_mv=150.0, second_ps=250.0, second_mv=200.0):
    """Two-trigger width run with unlike pulses, 1 ps steps around each pulse."""
    grid = [np.arange(0, 31000, 50)] + [np.arange(edge - 100, edge + 1500)
                                        for edge in (5000, 25000)]
    t = np.unique(np.concatenate(grid)) * 1e-12
    trigger = np.zeros_like(t)
    for edge in EDGES:
        trigger += 1.2 * np.clip((t - edge + 50e-12) / 100e-12, 0, 1)
        trigger -= 1.2 * np.clip((t - edge - 10e-9 + 50e-12) / 100e-12, 0, 1)
    vdiff = (gaussian(t, EDGES[0] + DELAY, first_ps * 1e-12, first_mv * 1e-3)
             + gaussian(t, EDGES[1] + DELAY, second_ps * 1e-12, second_mv * 1e-3))
    return {"time": t, "v(trigsrc)": trigger, "vdiff": vdiff}


def trim_folder(folder, code, width_ps=250.0, peak_mv=200.0, log=None):
    """A corner folder as the trim search leaves it, with the best and two other codes."""
    folder.mkdir(parents=True, exist_ok=True)
    for other in {code, 4, 7 - code}:
        if other == code:
            columns = width_columns(second_ps=width_ps, second_mv=peak_mv)
        else:
            columns = width_columns(second_ps=width_ps + 60, second_mv=peak_mv - 40)
        write_dat(folder / f"width_code{other}.dat", columns)
    if log is None:
        log = (f"width_ps = {width_ps:.6g}\ncode = {code}\npeak_mv = {peak_mv:.6g}\n"
               "width_mid_ps = 240.296\n")
    (folder / "command.log").write_text(log)
    return folder


# best code

@pytest.mark.parametrize("code", [2, 5])
def test_best_code_follows_the_log(tmp_path, code):
    folder = trim_folder(tmp_path / "tt", code)
    found, path = curves.best_code(folder)
    assert found == code
    assert path == folder / f"width_code{code}.dat"


@pytest.mark.parametrize("log, message", [
    ("width_ps = 250\npeak_mv = 200\n", "no code line"),
    ("width_ps = 250\ncode = 3\ncode = 4\n", "second time"),
    ("width_ps = 250\ncode = three\n", "not 'name = number'"),
    ("width_ps = 250\ncode = 9\n", "not one of 0 to 7"),
    ("width_ps = 250\ncode = 2.5\n", "not one of 0 to 7"),
    ("Traceback (most recent call last):\n", "not 'name = number'"),
])
def test_garbled_log_fails(tmp_path, log, message):
    folder = trim_folder(tmp_path / "tt", 3, log=log)
    with pytest.raises(MeasureError, match=message):
        curves.best_code(folder)


def test_missing_log_or_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="command.log: no such file"):
        curves.best_code(tmp_path)
    folder = trim_folder(tmp_path / "tt", 3)
    (folder / "width_code3.dat").unlink()
    with pytest.raises(MeasureError, match="width_code3.dat: no such file"):
        curves.best_code(folder)


# second pulse

def test_trace_is_the_second_pulse(tmp_path):
    folder = trim_folder(tmp_path / "ss_hot", 5, width_ps=250.0, peak_mv=200.0)
    trace = curves.trimmed_trace(folder, "ss_hot")
    assert (trace.corner, trace.code) == ("ss_hot", 5)
    assert trace.pulse.width_ps == pytest.approx(250.0, abs=0.5)
    assert trace.pulse.peak_mv == pytest.approx(200.0, abs=0.5)
    assert trace.pulse.delay_ps == pytest.approx(DELAY * 1e12, abs=1.0)

    # time runs from the second edge, and the peak is in the shown trace
    top = np.argmax(trace.vdiff)
    assert trace.time[top] == pytest.approx(DELAY, abs=2e-12)
    assert trace.time[0] == pytest.approx(-curves.SHOWN_BEFORE, abs=50e-12)
    assert trace.vdiff[top] == pytest.approx(0.2, abs=1e-3)


def test_width_unlike_the_log_fails(tmp_path):
    log = "width_ps = 310\ncode = 3\npeak_mv = 200\n"
    folder = trim_folder(tmp_path / "tt", 3, width_ps=250.0, log=log)
    with pytest.raises(MeasureError, match="command.log gives 310"):
        curves.trimmed_trace(folder, "tt")


def test_one_trigger_edge_fails(tmp_path):
    folder = trim_folder(tmp_path / "tt", 3)
    columns = width_columns()
    columns["v(trigsrc)"] = np.where(columns["time"] < 15e-9, columns["v(trigsrc)"], 0.0)
    write_dat(folder / "width_code3.dat", columns)
    with pytest.raises(MeasureError, match="needs two rising trigger edges, has 1"):
        curves.trimmed_trace(folder, "tt")


def test_missing_corner_fails(tmp_path):
    for corner in curves.CORNERS[:3]:
        trim_folder(tmp_path / corner, 4)
    with pytest.raises(MeasureError, match="ss_cold"):
        curves.corner_traces(tmp_path)


# temperature header

@pytest.mark.parametrize("temperature", [-40, 85])
def test_temperature_header(tmp_path, temperature):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    target = curves.temperature_header(source, temperature, tmp_path / "new.spice")
    lines = target.read_text().splitlines()
    assert lines == [line if line != ".temp 27" else f".temp {temperature}"
                     for line in HEADER.splitlines()]
    assert source.read_text() == HEADER


@pytest.mark.parametrize("text, count", [
    (HEADER.replace(".temp 27\n", ""), 0),
    (HEADER + ".TEMP 50\n", 2),
])
def test_header_without_one_temp_line_fails(tmp_path, text, count):
    source = tmp_path / "header.spice"
    source.write_text(text)
    with pytest.raises(MeasureError, match=f"{count} .temp lines"):
        curves.temperature_header(source, 10, tmp_path / "new.spice")


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        curves.temperature_header(tmp_path / "header.spice", 10, tmp_path / "new.spice")


def signoff_folder(tmp_path):
    """A sign-off --out folder with its .spiceinit and the tt trim folder."""
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    tt = tmp_path / "spec" / "trim" / "tt"
    tt.mkdir(parents=True)
    (tt / "header.spice").write_text(HEADER)
    (tt / "cells.spice").write_text("* cells\n")
    return tt


def test_sweep_reads_each_header(monkeypatch, tmp_path):
    # The stand-in width rises 1 ps a degree from the .temp line that each deck would read.
    def width_at(setup, code, tag=None, header=None, netlist=None):
        assert code == runner.MIDDLE_CODE
        assert (setup.folder / ".spiceinit").read_text() == "set num_threads=1\n"
        temperature = next(float(line.split()[1]) for line in setup.header.read_text().splitlines()
                           if line.startswith(".temp"))
        return {"width_ps": 250.0 + temperature, "peak_mv": 200.0 - temperature / 10}

    monkeypatch.setattr(runner, "width_at", width_at)
    tt = signoff_folder(tmp_path)
    rows = curves.temperature_sweep(tt, tmp_path / "work", temperatures=(85, -40, 10))
    assert rows == [(-40, 210.0, 204.0), (10, 260.0, 199.0), (85, 335.0, 191.5)]


def test_sweep_without_spiceinit_fails(tmp_path):
    tt = signoff_folder(tmp_path)
    (tmp_path / "spice" / ".spiceinit").unlink()
    with pytest.raises(MeasureError, match="no spice/.spiceinit above it"):
        curves.temperature_sweep(tt, tmp_path / "work", temperatures=(10,))


# plots and command line

def test_plots_are_written(tmp_path):
    for code, corner in enumerate(curves.CORNERS, 2):
        trim_folder(tmp_path / "trim" / corner, code, width_ps=240.0 + 5 * code)
    target = tmp_path / "corners.png"
    table = curves.pulse_corners(tmp_path / "trim", target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "| ss_cold | 5 | 265.0 | 200.0 |" in table.splitlines()

    target = tmp_path / "temperature.png"
    curves.plot_temperature([(-40, 230.0, 210.0), (85, 270.0, 190.0)], target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_line_fails_on_missing_folder(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "falspur.curves", "pulse-corners", str(tmp_path / "none"),
         str(tmp_path / "out.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "command.log: no such file" in result.stderr
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("args", [[], ["pulse-corners"], ["width-temperature", "a", "b"],
                                  ["corners", "a", "b"]])
def test_command_line_usage(capsys, args):
    assert curves.main(args) == 1
    assert "usage" in capsys.readouterr().err
