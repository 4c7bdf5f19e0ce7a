import re

import numpy as np
import pytest

import falspur
from falspur import waves
from falspur.errors import MeasureError


def loop_gain(frequency):
    """Return ratio of the ac_loopgain.sp netlist."""
    first = 1 / (2 * np.pi * 1e3 * 159.155e-12)
    second = 1 / (2 * np.pi * 1e3 * 159.155e-15)
    return 1000 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)
    assert falspur.MeasureError is MeasureError
    assert waves.MeasureError is MeasureError


def test_transient_case(cases):
    data = waves.read(cases / "tran_pulse.dat", ["v(trigsrc)", "vdiff"])
    assert set(data) == {"time", "v(trigsrc)", "vdiff"}
    assert len(data["time"]) == 414
    assert np.all(np.diff(data["time"]) > 0)
    assert data["vdiff"][0] == pytest.approx(-0.01)
    assert data["v(trigsrc)"].max() == pytest.approx(1.2)


def test_round_trip(tmp_path, synth):
    t = np.linspace(0, 1e-9, 101)
    columns = {"time": t, "v(vdd)": 1.2 + 0.01 * np.sin(t * 1e10), "pext": np.cos(t * 1e10)}
    path = synth.write_dat(tmp_path / "trace.dat", columns)
    data = waves.read(path, ["pext", "v(vdd)"])
    for name in columns:
        assert np.allclose(data[name], columns[name], rtol=1e-8, atol=0)


def test_names_match_any_case(tmp_path, synth):
    path = synth.write_dat(tmp_path / "trace.dat", {"time": [0.0, 1.0], "v(vdd)": [1.0, 2.0]})
    assert list(waves.read(path, ["V(VDD)"])["V(VDD)"]) == [1.0, 2.0]


def test_complex_named_twice(cases):
    data = waves.read(cases / "ac_loopgain.dat", ["loopgain"])
    gain = data["loopgain"]
    assert np.iscomplexobj(gain)
    assert len(gain) == len(data["frequency"]) == 61
    assert np.allclose(gain, loop_gain(data["frequency"]), rtol=1e-5, atol=1e-6)


def test_complex_named_once(cases):
    once = waves.read(cases / "ac_single_name.dat", ["loopgain"])
    twice = waves.read(cases / "ac_loopgain.dat", ["loopgain"])
    assert np.array_equal(once["loopgain"], twice["loopgain"][:5])
    assert np.array_equal(once["frequency"], twice["frequency"][:5])


def test_real_and_complex_in_ac(tmp_path, synth):
    frequency = np.logspace(3, 6, 4)
    gain = 10 / (1 + 1j * frequency / 1e4)
    path = synth.write_dat(tmp_path / "ac.dat",
                           {"frequency": frequency, "mag": np.abs(gain), "loopgain": gain})
    data = waves.read(path, ["mag", "loopgain"])
    assert not np.iscomplexobj(data["mag"])
    assert np.allclose(data["loopgain"], gain, rtol=1e-8)


def test_scale_per_vector(tmp_path):
    # Without wr_singlescale every vector carries its own scale column.
    path = tmp_path / "scales.dat"
    path.write_text(" time v(a) time v(b)\n 0 1 0 3\n 1e-9 2 1e-9 4\n")
    data = waves.read(path, ["v(a)", "v(b)"])
    assert list(data["v(b)"]) == [3, 4]


def write(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, names, message", [
    ("", ["vdiff"], "empty file"),
    ("\n  \n", ["vdiff"], "empty file"),
    (" time vdiff\n 0 1\n", ["vdiff"], "fewer than two"),
    (" index vdiff\n 0 1\n 1 2\n", ["vdiff"], "expected time, frequency or v-sweep"),
    (" time vdiff\n 0 1\n 1 2\n", ["v(vdd)"], "no column 'v(vdd)'"),
    (" time vdiff\n 0 1\n 1 nan\n 2 3\n", ["vdiff"], "line 3: 'vdiff' is not finite"),
    (" time vdiff\n 0 1\n 1 2\n 1 3\n", ["vdiff"], "line 4: time does not increase"),
    (" time vdiff\n 0 1\n 2 2\n 1 3\n", ["vdiff"], "line 4: time does not increase"),
    (" time vdiff\n 0 1 5\n 1 2 5\n", ["vdiff"], "header names 2 columns"),
    (" time vdiff\n 0 1\n 1 2 5\n", ["vdiff"], "line 3 has 3 values"),
    (" frequency m loopgain\n 1 1 2 3\n 2 1 2 3\n", ["loopgain"], "header names 3 columns"),
    (" time v(a) time v(b)\n 0 1 0 3\n 1 2 2 4\n", ["v(a)"], "time columns do not agree"),
])
def test_bad_text(tmp_path, text, names, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        waves.read(write(tmp_path, text), names)


@pytest.mark.parametrize("case, message", [
    ("garbled_row.dat", r"line 4: '0.000000#0e\+00' is not a number"),
    ("short_row.dat", "line 4 has 2 values, expected 3"),
    ("wrong_header.dat", r"no column 'v\(trigsrc\)'"),
])
def test_bad_cases(cases, case, message):
    with pytest.raises(MeasureError, match=message):
        waves.read(cases / case, ["v(trigsrc)", "vdiff"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        waves.read(tmp_path / "absent.dat", ["vdiff"])
