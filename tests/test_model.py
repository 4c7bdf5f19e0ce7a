"""Fits and spectrum of the model bench, on signals with known answers."""

import numpy as np
import pytest
from scipy.optimize import brentq

from falspur import model
from falspur.errors import MeasureError

STEP = model.STEP


def ramp_windows(count=2, points=1500, rise=100e-12, start=100e-12, swing=0.3, sign=1.0):
    """Differential inputs that swing from -swing to +swing with a linear edge."""
    t = np.arange(points) * STEP
    x = np.clip((t - start) / rise, 0.0, 1.0) * 2 * swing - swing
    return [sign * x for _ in range(count)]


def stage_outputs(inputs, swing, gain, tau):
    return [model.first_order(swing * np.tanh(gain * x / swing), tau, -swing) for x in inputs]


# first-order response

def test_first_order_step_reaches_63_percent_at_tau():
    tau = 40e-12
    target = np.ones(1000)
    y = model.first_order(target, tau, 0.0)
    assert y[40] == pytest.approx(1 - np.exp(-1), rel=5e-3)
    assert y[80] == pytest.approx(1 - np.exp(-2), rel=5e-3)


def test_first_order_rejects_a_negative_time_constant():
    with pytest.raises(MeasureError):
        model.first_order(np.ones(10), -1e-12, 0.0)


def test_zero_crossings_are_interpolated_in_both_directions():
    y = np.array([-2.0, -1.0, 1.0, 3.0, 1.0, -1.0])
    times = model.zero_crossings(y, step=1.0)
    assert times == pytest.approx([1.5, 4.5])


# block fits

@pytest.mark.parametrize("gain, tau", [(2.4, 70e-12), (1.5, 30e-12)])
def test_fit_stage_recovers_gain_and_pole(gain, tau):
    inputs = ramp_windows()
    outputs = stage_outputs(inputs, 0.3, gain, tau)
    found_gain, found_tau, rms = model.fit_stage("stage", inputs, outputs, 0.3)
    assert found_gain == pytest.approx(gain, rel=0.02)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert rms < 1e-4


def test_fit_stage_fails_on_an_inverted_output():
    inputs = ramp_windows()
    outputs = [-y for y in stage_outputs(inputs, 0.3, 2.0, 50e-12)]
    with pytest.raises(MeasureError):
        model.fit_stage("stage", inputs, outputs, 0.3)


def test_fit_stage_fails_on_a_flat_output():
    inputs = ramp_windows()
    with pytest.raises(MeasureError):
        model.fit_stage("stage", inputs, [np.full(1500, -0.3), np.full(1500, -0.3)], 0.3)


def test_fit_pole_recovers_tau():
    targets = [np.where(np.arange(1500) > 100, 0.5, -0.5) for _ in range(2)]
    outputs = [model.first_order(target, 55e-12, -0.5) for target in targets]
    tau, _ = model.fit_pole("pole", targets, outputs)
    assert tau == pytest.approx(55e-12, rel=0.01)


def test_fit_chain_reproduces_the_second_output():
    inputs = ramp_windows(sign=-1.0)
    first, second = (0.3, 1.6), (0.32, 1.5)
    middle = [model.first_order(0.3 * np.tanh(1.6 * x / 0.3), 40e-12, 0.3) for x in inputs]
    outputs = [model.first_order(0.32 * np.tanh(1.5 * m / 0.32), 90e-12, 0.32) for m in middle]
    tau1, tau2, rms = model.fit_chain("chain", inputs, outputs, first, second)
    assert rms < 2e-3
    assert tau1 + tau2 == pytest.approx(130e-12, rel=0.05)


def test_fit_nand_matches_the_pulse_edges():
    points = 1500
    t = np.arange(points) * STEP
    swing = 0.27
    lower = [np.clip((t - 100e-12) / 80e-12, 0, 1) * 0.6 - 0.3 for _ in range(2)]
    upper = [0.3 - np.clip((t - 400e-12) / 80e-12, 0, 1) * 0.6 for _ in range(2)]

    def nand(upper_gain, lower_gain, tau, lower_tau, u, l):
        a = (1 + np.tanh(upper_gain * u / swing)) / 2
        b = (1 + np.tanh(lower_gain * l / swing)) / 2
        b = model.first_order(b, lower_tau, b[0])
        return model.first_order(swing * (2 * a * b - 1), tau, -swing)

    outputs = [nand(3.0, 2.0, 60e-12, 40e-12, u, l) for u, l in zip(upper, lower)]
    *_, rms = model.fit_nand("nand", upper, lower, outputs, swing)
    assert rms < 3e-3


def test_fit_tanh_recovers_swing_and_gain_with_sign():
    x = np.linspace(-0.5, 0.5, 501)
    swing, gain, _, _, rms = model.fit_tanh("pair", x, -0.31 * np.tanh(1.5 * x / 0.31))
    assert swing == pytest.approx(-0.31, rel=1e-3)
    assert gain == pytest.approx(1.5, rel=1e-3)
    assert rms < 1e-6


def test_fit_tanh_fails_on_too_few_points():
    with pytest.raises(MeasureError):
        model.fit_tanh("pair", np.arange(5.0), np.arange(5.0))


def test_fit_s2d_recovers_step_and_pass():
    x = np.linspace(0, 1.2, 601)
    y = 0.02 + 0.75 * np.tanh((x - 0.62) / 0.01) + 0.7 * (x - 0.62)
    (swing, pass_gain, threshold, linear, offset), rms = model.fit_s2d(x, y)
    assert swing == pytest.approx(0.75, rel=0.01)
    assert pass_gain == pytest.approx(0.7, rel=0.01)
    assert threshold == pytest.approx(0.62, abs=1e-3)
    assert offset == pytest.approx(0.02, abs=2e-3)


def test_fit_s2d_fails_when_the_output_falls():
    x = np.linspace(0, 1.2, 601)
    with pytest.raises(MeasureError):
        model.fit_s2d(x, -np.tanh((x - 0.6) / 0.01))


def test_fit_drain_recovers_capacitance_and_pullup():
    capacitance, resistance, swing = 190e-15, 47.0, 0.36
    t = np.arange(3000) * STEP
    steer = -np.tanh(np.sin(2 * np.pi * t / 1e-9) * 3)
    pad_current = 1e-3 * np.cos(2 * np.pi * t / 0.7e-9)
    vd = np.empty_like(t)
    vd[0] = -swing * steer[0]
    for index in range(t.size - 1):
        slope = (-(vd[index] + swing * steer[index]) / resistance - pad_current[index]) / capacitance
        vd[index + 1] = vd[index] + slope * STEP / 20
        for _ in range(19):
            slope = (-(vd[index + 1] + swing * steer[index]) / resistance
                     - pad_current[index]) / capacitance
            vd[index + 1] += slope * STEP / 20
    found_c, found_r, _ = model.fit_drain([vd], [steer], [pad_current], swing)
    assert found_c == pytest.approx(capacitance, rel=0.03)
    assert found_r == pytest.approx(resistance, rel=0.01)


# spectrum

def gaussian_train(fwhm, period=20e-9, pulses=66, step=1e-12, derivative=False):
    sigma = fwhm / (2 * np.sqrt(2 * np.log(2)))
    t = np.arange(0, pulses * period, step)
    phase = (t % period) - period / 2
    v = np.exp(-0.5 * (phase / sigma) ** 2)
    if derivative:
        v = -phase / sigma * v
    return t, v, sigma


@pytest.mark.parametrize("fwhm", [250e-12, 125e-12])
def test_bandwidth_of_a_gaussian_train(fwhm):
    t, v, sigma = gaussian_train(fwhm)
    band, lower, upper = model.bandwidth(t, v, 20e-9)

    # |V(f)| falls as exp(-2 pi^2 sigma^2 f^2), 10 dB down at sqrt(ln 10) / (2 pi sigma)
    expected = np.sqrt(np.log(10)) / (2 * np.pi * sigma)
    assert upper == pytest.approx(expected, rel=0.02)
    assert lower == pytest.approx(50e6, rel=1e-6)
    assert band == pytest.approx(expected - 50e6, rel=0.02)


def test_bandwidth_of_a_monocycle_has_both_edges():
    t, v, sigma = gaussian_train(250e-12, derivative=True)
    band, lower, upper = model.bandwidth(t, v, 20e-9)

    # |V(f)| ~ f exp(-2 pi^2 sigma^2 f^2), largest at f0 = 1 / (2 pi sigma)
    f0 = 1 / (2 * np.pi * sigma)
    level = lambda f: np.log10(f / f0) - (f * f - f0 * f0) / (2 * f0 * f0) / np.log(10) + 0.5
    assert lower == pytest.approx(brentq(level, 1e6, f0), rel=0.03)
    assert upper == pytest.approx(brentq(level, f0, 10 * f0), rel=0.02)
    assert band == pytest.approx(upper - lower)


def test_bandwidth_needs_64_periods():
    t, v, _ = gaussian_train(250e-12, pulses=40)
    with pytest.raises(MeasureError):
        model.bandwidth(t, v, 20e-9)


# files

@pytest.mark.parametrize("text, value", [
    ("200f", 200e-15), ("50", 50.0), ("1.5k", 1500.0), ("2meg", 2e6), ("66.6u", 66.6e-6),
    ("1e-3", 1e-3), ("10pF", 10e-12),
])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "k5"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(MeasureError):
        model.spice_number(text)


PORT = "rtrig trigsrc TRIG 50\nrpadp PADP 0 50\ncpadp PADP 0 200f\nrpadn PADN 0 50\ncpadn PADN 0 200f\n"


def test_port_load(tmp_path):
    path = tmp_path / "port.inc"
    path.write_text(PORT)
    assert model.port_load(path) == pytest.approx((50.0, 200e-15))


@pytest.mark.parametrize("text", [
    PORT.replace("cpadn PADN 0 200f\n", ""),
    PORT.replace("rpadn PADN 0 50", "rpadn PADN 0 51"),
])
def test_port_load_fails_on_a_missing_or_uneven_pad(tmp_path, text):
    path = tmp_path / "port.inc"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.port_load(path)


DRIVER = """.subckt driver Y YB PADP PADN VP VN IDRV VDD VSS
xrp DP VDD VSS rsil w=5u l=34.55u b=0
xcp1 PADP DP cap_cmim w=66.6u l=66.6u
xcn1 PADN DN cap_cmim w=66.6u l=66.6u
.ends driver
.subckt other A B
xc1 PADP DP cap_cmim w=1u l=1u
.ends other
"""


def test_coupling_lines_come_from_the_driver_only(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DRIVER)
    assert model.coupling_lines(path) == ["xcp1 PADP DP cap_cmim w=66.6u l=66.6u",
                                          "xcn1 PADN DN cap_cmim w=66.6u l=66.6u"]


def test_coupling_lines_fail_without_one_side(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DRIVER.replace("xcn1 PADN DN cap_cmim w=66.6u l=66.6u\n", ""))
    with pytest.raises(MeasureError):
        model.coupling_lines(path)


def test_windows_fail_beyond_the_trace():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        model.windows(t, [t], [1.5e-9])


# records

CARDS = {
    "stage1": ("scl_stage", {"swing_v": 0.3, "gain": 2.4, "pole_tau_s": 70e-12, "high_v": 1.19}),
    "nand_block": ("scl_nand", {"swing_v": 0.26, "upper_gain": 3.6, "lower_gain": 1.7,
                                "pole_tau_s": 90e-12, "lower_tau_s": 70e-12, "high_v": 1.19}),
    "input_line": ("scl_stage", {"swing_v": 0.32, "gain": 0.6, "pole_tau_s": 54e-12,
                                 "high_v": 1.19}),
    "driver_block": ("driver", {"first_swing_v": 0.31, "first_gain": 1.56, "first_tau_s": 47e-12,
                                "second_swing_v": 0.32, "second_gain": 1.54,
                                "second_tau_s": 94e-12, "output_linear_v": 0.27,
                                "tail_a": 7.9e-3, "pullup_ohm": 46.3, "drain_cap_f": 190e-15}),
}


def test_trimmed_keeps_the_middle_code():
    assert model.trimmed(CARDS, 4) == CARDS


@pytest.mark.parametrize("code", [0, 7])
def test_trimmed_scales_the_trimmed_blocks_only(code):
    ratio = 11 / (7 + code)
    cards = model.trimmed(CARDS, code)
    assert cards["stage1"][1]["pole_tau_s"] == pytest.approx(70e-12 * ratio)
    assert cards["stage1"][1]["gain"] == pytest.approx(2.4 * np.sqrt(ratio))
    assert cards["stage1"][1]["swing_v"] == 0.3
    assert cards["nand_block"][1]["lower_tau_s"] == pytest.approx(70e-12 * ratio)
    assert cards["driver_block"][1]["second_tau_s"] == pytest.approx(94e-12 * ratio)
    assert cards["driver_block"][1]["drain_cap_f"] == 190e-15
    assert cards["input_line"] == CARDS["input_line"]
    assert CARDS["stage1"][1]["pole_tau_s"] == 70e-12


def test_read_blocks_round_trip(tmp_path):
    coupling = ["xcp1 PADP DP cap_cmim w=66.6u l=66.6u", "xcn1 PADN DN cap_cmim w=66.6u l=66.6u"]
    path = tmp_path / "model_blocks.spice"
    path.write_text("* blocks\n" + model.block_text(CARDS, coupling, 1.1948) + "\n* fit errors\n")
    supply, cards, lines = model.read_blocks(path)
    assert supply == pytest.approx(1.1948)
    assert lines == coupling
    assert cards["driver_block"][1]["pullup_ohm"] == pytest.approx(46.3)
    assert set(cards) == set(CARDS)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".param supply=1.1948\n", ""),
    lambda text: text.replace("gain=2.4", "gain=two"),
    lambda text: text + "something else\n",
])
def test_read_blocks_fails_on_garbled_files(tmp_path, change):
    coupling = ["xcp1 PADP DP cap_cmim w=66.6u l=66.6u"]
    path = tmp_path / "model_blocks.spice"
    path.write_text(change(model.block_text(CARDS, coupling, 1.1948) + "\n"))
    with pytest.raises(MeasureError):
        model.read_blocks(path)


def test_read_blocks_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.read_blocks(tmp_path / "model_blocks.spice")


def test_trim_widths_reads_each_code(tmp_path):
    from conftest import train_columns, write_dat

    folder = tmp_path / "tt"
    folder.mkdir()
    for code, width_ps in ((3, 255.0), (4, 240.0)):
        columns = train_columns(periods=2, widths_ps=[width_ps, width_ps])
        write_dat(folder / f"width_code{code}.dat",
                  {"time": columns["time"], "v(trigsrc)": columns["v(trigsrc)"],
                   "vdiff": columns["vdiff"]})
    measured = model.trim_widths(tmp_path, ["tt"])
    assert measured["tt"][3] == pytest.approx(255.0, abs=2.0)
    assert measured["tt"][4] == pytest.approx(240.0, abs=2.0)


def test_trim_widths_fail_without_files(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError):
        model.trim_widths(tmp_path, ["tt"])
