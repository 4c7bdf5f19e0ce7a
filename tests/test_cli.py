import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from falspur.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e[-+][0-9]+)?)$")


def run(capsys, *args):
    code = main(list(args))
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    result = {}
    for line in out.splitlines():
        match = LINE.match(line)
        assert match, f"bad output line {line!r}"
        result[match[1]] = float(match[2])
    return result


def measured(capsys, *args):
    code, out, err = run(capsys, *args)
    assert code == 0, err
    assert err == ""
    return figures(out)


def failed(capsys, *args):
    code, out, err = run(capsys, *args)
    assert code == 1
    assert out == ""
    assert err.startswith("error: ")
    assert err.count("\n") == 1
    return err


# pulse trains

SHIFTS = [40, 0, 0, 9, 0, 0, 0, 0, 0, 3, 0, 0, 0, 0, 0, 0, 0, 0]


def test_train(tmp_path, capsys, synth):
    path = synth.write_dat(tmp_path / "train.dat", synth.train_columns(shifts_ps=SHIFTS))
    result = measured(capsys, "train", str(path))
    assert list(result) == ["pulses", "supply_pp_mv", "power_mw", "delay_pp_ps",
                            "width_ps", "peak_mv"]
    assert result["pulses"] == 16
    assert result["delay_pp_ps"] == pytest.approx(9, abs=0.5)
    assert result["supply_pp_mv"] == pytest.approx(synth.dip * 1e3, rel=0.01)
    assert result["power_mw"] == pytest.approx(synth.bump_mean() * 1e3, rel=1e-3)
    assert result["width_ps"] == pytest.approx(250, abs=2)
    assert result["peak_mv"] == pytest.approx(200, rel=0.01)


def test_train_from_signoff_dir(tmp_path, capsys, monkeypatch, synth):
    synth.write_dat(tmp_path / "train.dat", synth.train_columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measured(capsys, "train")["pulses"] == 16


def test_train_inverted_pulse(tmp_path, capsys, synth):
    signs = np.ones(18)
    signs[10] = -1
    path = synth.write_dat(tmp_path / "train.dat", synth.train_columns(signs=signs))
    assert "inverted pulse" in failed(capsys, "train", str(path))


def test_train_missing_pulse(tmp_path, capsys, synth):
    signs = np.ones(18)
    signs[12] = 0
    path = synth.write_dat(tmp_path / "train.dat", synth.train_columns(signs=signs))
    assert "no pulse" in failed(capsys, "train", str(path))


def test_train_too_few_edges(tmp_path, capsys, synth):
    path = synth.write_dat(tmp_path / "train.dat", synth.train_columns(periods=15))
    assert "15 rising trigger edges" in failed(capsys, "train", str(path))


def test_ripple(tmp_path, capsys, synth):
    widths = np.full(18, 250.0)
    widths[4] = 260
    widths[0] = 400
    columns = synth.train_columns(shifts_ps=SHIFTS[::-1], widths_ps=widths)
    path = synth.write_dat(tmp_path / "ripple.dat", columns)
    result = measured(capsys, "ripple", str(path))
    assert list(result) == ["pulses", "delay_pp_ps", "width_pp_ps"]
    assert result["pulses"] == 16
    assert result["delay_pp_ps"] == pytest.approx(40, abs=0.5)
    assert result["width_pp_ps"] == pytest.approx(10, abs=1)


def test_width(tmp_path, capsys, synth):
    columns = synth.train_columns(periods=4, widths_ps=[400, 250, 254, 250])
    del columns["v(vdd)"], columns["pext"]
    path = synth.write_dat(tmp_path / "width.dat", columns)
    result = measured(capsys, "width", str(path))
    assert list(result) == ["width_ps", "peak_mv", "width_spread_ps", "rise_ps", "fall_ps"]
    assert result["width_ps"] == pytest.approx(251.33, abs=1)

    # 10-90% of a Gaussian is 1.687 sigma, 0.7164 of its width at half peak, on both edges
    assert result["rise_ps"] == pytest.approx(0.7164 * 251.33, abs=1)
    assert result["fall_ps"] == pytest.approx(0.7164 * 251.33, abs=1)
    assert result["width_spread_ps"] == pytest.approx(4, abs=0.5)
    assert result["peak_mv"] == pytest.approx(200, rel=0.01)


# start-up

def startup_columns(ramp, tau=60e-9, delay=50e-9, stop=2e-6):
    t = np.arange(0, stop + 0.25e-9, 0.5e-9)
    supply = 1.2 * np.clip(t / ramp, 0, 1)
    swing = 0.4 * (1 - np.exp(-np.clip(t - delay, 0, None) / tau))
    vdd = 0.98 * supply
    return {"time": t, "v(vext)": supply, "v(vdd)": vdd, "v(rep)": vdd - swing}


def test_startup(tmp_path, capsys, synth):
    path = synth.write_dat(tmp_path / "startup.dat", startup_columns(ramp=100e-9))
    result = measured(capsys, "startup", str(path))
    assert list(result) == ["settle_ns", "swing_mv"]
    assert result["settle_ns"] == pytest.approx(50 + 60 * np.log(20) - 90, abs=0.5)
    assert result["swing_mv"] == pytest.approx(400, rel=1e-3)


def test_startup_settles_before_supply(tmp_path, capsys, synth):
    path = synth.write_dat(tmp_path / "startup.dat", startup_columns(ramp=1e-6))
    result = measured(capsys, "startup", str(path))
    assert result["settle_ns"] == pytest.approx(50 + 60 * np.log(20) - 900, abs=0.5)


def test_startup_not_settled(tmp_path, capsys, synth):
    columns = startup_columns(ramp=100e-9)
    columns["v(rep)"] = columns["v(rep)"] + 0.2 * (columns["time"] > 1.98e-6)
    path = synth.write_dat(tmp_path / "startup.dat", columns)
    assert "outside the 5% band" in failed(capsys, "startup", str(path))


# loop gain

FREQUENCY = np.logspace(3, 11, 161)


def one_pole(frequency, gain=1000, pole=1e6):
    return gain / (1 + 1j * frequency / pole)


def two_pole(frequency, gain=1000, unity=100e6):
    # The second pole sits exactly at the unity-gain frequency.
    first = unity / np.sqrt(gain ** 2 / 2 - 1)
    return one_pole(frequency, gain, first) / (1 + 1j * frequency / unity)


def loop(tmp_path, capsys, synth, gain):
    path = synth.write_dat(tmp_path / "loop.dat", {"frequency": FREQUENCY, "loopgain": gain})
    return measured(capsys, "loop", str(path))


def test_loop_one_pole(tmp_path, capsys, synth):
    result = loop(tmp_path, capsys, synth, one_pole(FREQUENCY))
    assert list(result) == ["phase_margin_deg", "ugf_mhz", "dc_gain_db"]
    assert result["phase_margin_deg"] == pytest.approx(90, abs=0.5)
    assert result["ugf_mhz"] == pytest.approx(1000, rel=0.01)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_loop_two_pole(tmp_path, capsys, synth):
    result = loop(tmp_path, capsys, synth, two_pole(FREQUENCY))
    assert result["phase_margin_deg"] == pytest.approx(45, abs=0.5)
    assert result["ugf_mhz"] == pytest.approx(100, rel=0.01)


def test_loop_ngspice_case(capsys, cases):
    first = 1 / (2 * np.pi * 1e3 * 159.155e-12)
    second = 1 / (2 * np.pi * 1e3 * 159.155e-15)

    def gain(frequency):
        return 1000 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))

    unity = brentq(lambda frequency: abs(gain(frequency)) - 1, 1e6, 1e10)
    margin = 180 + np.degrees(np.angle(gain(unity)))
    result = measured(capsys, "loop", str(cases / "ac_loopgain.dat"))
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(abs(gain(1e5))), abs=0.01)


@pytest.mark.parametrize("gain, message", [
    (one_pole(FREQUENCY, gain=0.5), "below 1"),
    (one_pole(FREQUENCY, pole=1e12), "never falls to 1"),
    (-one_pole(FREQUENCY), "not positive-real"),
    (np.abs(one_pole(FREQUENCY)), "not a complex vector"),
])
def test_loop_errors(tmp_path, capsys, synth, gain, message):
    path = synth.write_dat(tmp_path / "loop.dat", {"frequency": FREQUENCY, "loopgain": gain})
    assert message in failed(capsys, "loop", str(path))


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_loop_worst_code_in_either_order(tmp_path, capsys, synth, order):
    # code 0 has 45 degrees, code 7 about 90, whichever file comes first
    gains = {0: two_pole(FREQUENCY), 7: one_pole(FREQUENCY)}
    paths = [str(synth.write_dat(tmp_path / f"loop_code{code}.dat",
                                 {"frequency": FREQUENCY, "loopgain": gains[code]}))
             for code in order]
    result = measured(capsys, "loop", *paths)
    assert result["code"] == 0
    assert result["phase_margin_deg"] == pytest.approx(45, abs=0.5)


def test_loop_default_files(tmp_path, capsys, synth, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert "no loop_code" in failed(capsys, "loop")
    synth.write_dat(tmp_path / "loop_code4.dat", {"frequency": FREQUENCY,
                                                  "loopgain": one_pole(FREQUENCY)})
    assert measured(capsys, "loop")["code"] == 4
    # one bad file fails the whole bench
    synth.write_dat(tmp_path / "loop_code7.dat", {"frequency": FREQUENCY,
                                                  "loopgain": one_pole(FREQUENCY, gain=0.5)})
    assert "below 1" in failed(capsys, "loop")


# command line

@pytest.mark.parametrize("args, message", [
    ((), "usage"),
    (("train", "a.dat", "b.dat"), "usage"),
    (("eye",), "unknown bench 'eye'"),
    (("width", "/nonexistent/width.dat"), "no such file"),
])
def test_arguments(capsys, args, message):
    assert message in failed(capsys, *args)


def test_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR" in failed(capsys, "startup")


def test_module_entry(cases, tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "falspur"]
    good = subprocess.run([*command, "loop", str(cases / "ac_loopgain.dat")],
                          capture_output=True, text=True, env=env, cwd=tmp_path)
    assert good.returncode == 0, good.stderr
    assert [line.split(" = ")[0] for line in good.stdout.splitlines()] == [
        "phase_margin_deg", "ugf_mhz", "dc_gain_db"]
    bad = subprocess.run([*command, "train", str(cases / "short_row.dat")],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert re.fullmatch(r"error: .*line 4 has 2 values, expected 3\n", bad.stderr)
