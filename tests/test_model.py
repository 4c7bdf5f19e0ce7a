"""Fits and spectrum of the model bench, on signals with known answers."""

import re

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
    level = np.mean([y[-50:].mean() for y in outputs])
    swing, found_gain, found_tau, rms = model.fit_stage("stage", inputs, outputs, level)
    assert swing == pytest.approx(0.3, rel=0.01)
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


def s2d_run(linear, tau, edges=(2e-9, 4e-9)):
    """A static transfer with a step sharper than its sweep, and a transistor run whose s2d
    output follows the same transfer with the given linear range behind one pole."""
    sweep = np.linspace(0, 1.2, 601)

    def transfer(x, width):
        return 0.02 + 0.75 * np.tanh((x - 0.62) / width) + 0.7 * (x - 0.62)

    static = transfer(sweep, 1e-5)
    t = np.arange(0, 6e-9, STEP)
    trigger = np.zeros_like(t)
    for edge in edges:
        trigger += 1.2 * np.clip((t - edge) / 100e-12, 0, 1)
    trigger -= 1.2 * np.clip((t - 3e-9) / 100e-12, 0, 1)
    output = model.first_order(transfer(trigger, linear), tau, transfer(0.0, linear))
    common = 0.6
    data = {"time": t, "v(trigsrc)": trigger, "v(xdut.a)": common + output / 2,
            "v(xdut.ab)": common - output / 2}
    transfer_data = {"v(trig)": sweep, "v(a)": common + static / 2, "v(ab)": common - static / 2}
    return transfer_data, data, np.array(edges)


def test_s2d_card_takes_linear_range_and_pole_from_the_transient():
    transfer, data, edges = s2d_run(0.12, 40e-12)
    (module, values), rms = model.s2d_card(transfer, data, edges[:1])
    assert module == "s2d"
    assert values["linear_v"] == pytest.approx(0.12, rel=0.05)
    assert values["pole_tau_s"] == pytest.approx(40e-12, rel=0.05)
    assert values["linear_v"] > 10 * model.LINEAR_FLOOR
    assert values["threshold_v"] == pytest.approx(0.62, abs=2e-3)

    # a slower pole with a sharper step, so that the two are not swapped
    transfer, data, edges = s2d_run(0.03, 90e-12)
    (_, values), _ = model.s2d_card(transfer, data, edges[:1])
    assert values["linear_v"] == pytest.approx(0.03, rel=0.1)
    assert values["pole_tau_s"] == pytest.approx(90e-12, rel=0.05)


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


def test_coupling_lines_read_the_extracted_driver(tmp_path):
    # as written by the extraction: lower-case inner nets, l before w, wire capacitance
    path = tmp_path / "cells.spice"
    path.write_text(".subckt driver Y YB PADP PADN VP VN IDRV VDD VSS\n"
                    "X1 VDD dp VSS rsil l=34.55u w=5u\n"
                    "X8 PADP dp cap_cmim l=66.6u w=66.6u\n"
                    "X9 PADN dn cap_cmim l=66.6u w=66.6u\n"
                    "Cw0 dp VSS 2.1e-14\n"
                    ".ends driver\n")
    assert model.coupling_lines(path) == ["X8 PADP dp cap_cmim l=66.6u w=66.6u",
                                          "X9 PADN dn cap_cmim l=66.6u w=66.6u"]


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


# whole fits on traces written from the model's own equations

def settled_first_order(target, tau):
    return model.first_order(target, tau, target[0])


def pair(difference, high, swing):
    low = high - swing
    return low + (swing + difference) / 2, low + (swing - difference) / 2


def synthetic_core():
    """Core nets of a 4 ns train from known cards, on a 1 ps grid."""
    t = np.arange(0, 13e-9, STEP)
    trigger = np.zeros_like(t)
    for edge in (1e-9, 5e-9, 9e-9):
        trigger += 1.2 * (np.clip((t - edge) / 100e-12 + 0.5, 0, 1)
                          - np.clip((t - edge - 2e-9) / 100e-12 + 0.5, 0, 1))
    data = {"time": t, "v(trigsrc)": trigger}
    a = settled_first_order(1.2 * np.tanh((trigger - 0.6) / 0.05), 30e-12)
    data["v(xdut.a)"], data["v(xdut.ab)"] = pair(a, 1.2, 1.2)

    def stage(x, swing, gain, tau):
        return settled_first_order(swing * np.tanh(gain * x / swing), tau)

    d = stage(a, 0.31, 0.6, 60e-12)
    data["v(xdut.xcore.d)"], data["v(xdut.xcore.db)"] = pair(d, 0.96, 0.31)
    x = stage(a, 0.32, 0.6, 54e-12)
    data["v(xdut.xcore.e)"], data["v(xdut.xcore.eb)"] = pair(x, 1.19, 0.32)
    for name in ("n1", "n2", "n3", "n4"):
        x = stage(x, 0.3, 2.4, 70e-12)
        data[f"v(xdut.xcore.{name}p)"], data[f"v(xdut.xcore.{name}n)"] = pair(x, 1.19, 0.3)
    x = stage(x, 0.29, 1.8, 110e-12)
    data["v(xdut.xcore.lb)"], data["v(xdut.xcore.l)"] = pair(x, 1.19, 0.29)

    upper = (1 + np.tanh(3.6 * -x / 0.26)) / 2
    lower = settled_first_order((1 + np.tanh(1.7 * d / 0.26)) / 2, 70e-12)
    y = settled_first_order(0.26 * (2 * upper * lower - 1), 90e-12)
    data["v(xdut.yb)"], data["v(xdut.y)"] = pair(y, 1.19, 0.26)
    return data


@pytest.fixture(scope="module")
def core_fit():
    data = synthetic_core()
    edges = model._edges("synthetic", data)
    return model.core_cards(data, edges)


def test_core_cards_recover_the_line(core_fit):
    cards, fits, levels = core_fit
    for label in ("stage2", "stage3", "stage4"):
        values = cards[label][1]
        assert values["swing_v"] == pytest.approx(0.3, rel=0.01)
        assert values["gain"] == pytest.approx(2.4, rel=0.03)
        assert values["pole_tau_s"] == pytest.approx(70e-12, rel=0.03)
        assert values["high_v"] == pytest.approx(1.19, abs=2e-3)
    assert cards["stage5"][1]["pole_tau_s"] == pytest.approx(110e-12, rel=0.03)
    assert cards["input_line"][1]["pole_tau_s"] == pytest.approx(54e-12, rel=0.05)
    assert max(fits.values()) < 3e-3
    assert levels["stage3"] == pytest.approx(0.3 * np.tanh(2.4 * levels["stage2"] / 0.3), rel=1e-3)


def test_core_cards_recover_the_nand(core_fit):
    values = core_fit[0]["nand_block"][1]
    assert values["swing_v"] == pytest.approx(0.26, rel=0.01)
    assert values["pole_tau_s"] == pytest.approx(90e-12, rel=0.1)
    assert values["lower_tau_s"] == pytest.approx(70e-12, rel=0.15)
    assert core_fit[1]["nand_block"] < 3e-3


def synthetic_driver(tail, pullup, drain_cap, pad=(50.0, 200e-15)):
    """Driver sweep and whole-run nets from known cards."""
    first, second, linear = (0.31, 1.56), (0.32, 1.54), 0.27
    swing = tail * pullup

    def static(x, card):
        return card[0] * np.tanh(card[1] * x / card[0])

    xd = np.linspace(-0.5, 0.5, 1001)
    b1, b2 = static(xd, first), static(static(xd, first), second)
    dp, dn = pair(-swing * np.tanh(b2 / linear), 1.19, 2 * swing)
    transfer = {"v(xd)": xd, "v(xdrv.b1)": b1 / 2, "v(xdrv.b1b)": -b1 / 2,
                "v(xdrv.b2)": b2 / 2, "v(xdrv.b2b)": -b2 / 2, "v(xdrv.dp)": dp,
                "v(xdrv.dn)": dn}

    t = np.arange(0, 13e-9, STEP)
    trigger = np.zeros_like(t)
    y = np.full_like(t, 0.26)
    for edge in (1e-9, 5e-9, 9e-9):
        trigger += 1.2 * (np.clip((t - edge) / 100e-12 + 0.5, 0, 1)
                          - np.clip((t - edge - 2e-9) / 100e-12 + 0.5, 0, 1))
        y -= 0.45 * np.exp(-0.5 * ((t - edge - 0.4e-9) / 100e-12) ** 2)
    middle = model.first_order(static(y, first), 45e-12, static(y[:1], first)[0])
    steer = np.tanh(model.first_order(static(middle, second), 95e-12,
                                      static(middle[:1], second)[0]) / linear)
    b2_run = model.first_order(static(middle, second), 95e-12, static(middle[:1], second)[0])

    # drain difference into the coupling capacitor and the pad's resistor and capacitor
    resistance, capacitance = pad
    coupling = 20e-12
    share = coupling / (coupling + capacitance)
    pads = np.zeros_like(t)
    drains = np.empty_like(t)
    drains[0] = -swing * steer[0]
    for index in range(t.size - 1):
        vd, vp = drains[index], pads[index]
        for _ in range(20):
            i_resistor = vp / resistance
            vd_slope = ((-(vd + swing * steer[index]) / pullup - i_resistor * share)
                        / (drain_cap + capacitance * share))
            vp_slope = share * vd_slope - i_resistor / (coupling + capacitance)
            vd += vd_slope * STEP / 20
            vp += vp_slope * STEP / 20
        drains[index + 1], pads[index + 1] = vd, vp
    data = {"time": t, "v(trigsrc)": trigger, "v(xdut.y)": 1.06 + y / 2,
            "v(xdut.yb)": 1.06 - y / 2, "v(xdut.xdrv.b2)": 0.9 + b2_run / 2,
            "v(xdut.xdrv.b2b)": 0.9 - b2_run / 2, "v(xdut.xdrv.dp)": 1.0 + drains / 2,
            "v(xdut.xdrv.dn)": 1.0 - drains / 2, "v(padp)": pads / 2, "v(padn)": -pads / 2}
    return transfer, data


@pytest.mark.parametrize("tail, pullup", [(6e-3, 48.0), (12e-3, 24.0)])
def test_driver_card_recovers_tail_and_pullup(tail, pullup):
    transfer, data = synthetic_driver(tail, pullup, 190e-15)
    edges = model._edges("synthetic", data)
    (_, values), _ = model.driver_card(transfer, data, edges, (50.0, 200e-15))
    assert values["pullup_ohm"] == pytest.approx(pullup, rel=0.03)
    assert values["tail_a"] == pytest.approx(tail, rel=0.03)
    assert values["drain_cap_f"] == pytest.approx(190e-15, rel=0.1)
    assert values["first_gain"] == pytest.approx(1.56, rel=0.01)
    assert values["second_tau_s"] + values["first_tau_s"] == pytest.approx(140e-12, rel=0.05)


# figures

@pytest.mark.parametrize("transistor, modelled, error", [
    ((240.0, 220.0), (228.0, 209.0), 5.0),
    ((228.0, 209.0), (240.0, 220.0), 100 * 12 / 228),
])
def test_figures_take_the_error_against_the_transistors_in_both_orders(transistor, modelled,
                                                                       error):
    found = dict(model.figures(transistor, modelled, (2.3e9, 0.05e9, 2.35e9)))
    assert found["width_error_pct"] == pytest.approx(error)
    assert found["width_ps"] == modelled[0]
    assert found["transistor_width_ps"] == transistor[0]
    assert found["peak_mv"] == modelled[1]
    assert found["peak_error_pct"] == pytest.approx(abs(modelled[1] - transistor[1])
                                                    / transistor[1] * 100)
    assert found["bw10_ghz"] == pytest.approx(2.3)


def test_figures_leave_out_the_width_of_a_small_pulse():
    found = dict(model.figures((None, 50.6), (None, 50.1), (2.4e9, 0.05e9, 2.45e9)))
    assert "width_error_pct" not in found and "width_ps" not in found
    assert found["peak_mv"] == pytest.approx(50.1)


def test_figures_leave_out_the_band_when_no_code_gives_a_width():
    found = dict(model.figures((None, 20.3), (None, 19.8), None))
    assert not any(name.startswith("bw10") for name in found)
    assert found["peak_mv"] == pytest.approx(19.8)
    assert found["transistor_peak_mv"] == pytest.approx(20.3)


def test_band_at_trim_gives_nothing_when_every_scan_pulse_is_small(monkeypatch):
    tried = []

    def small(setup, blocks, code, tag, triggers=model.SCAN_TRIGGERS):
        tried.append(code)
        return None

    monkeypatch.setattr(model, "model_width", small)
    monkeypatch.setattr(model, "carried_cards", lambda cards, code: cards)
    monkeypatch.setattr(model, "block_text", lambda cards, coupling, supply: "")
    found = {"cards": {}, "supply": 1.2}
    assert model.band_at_trim(None, found, []) is None
    assert sorted(tried) == list(model.runner.CODES)


def test_pulse_figures_give_no_width_below_75_mv():
    from conftest import train_columns

    columns = train_columns(periods=3)
    data = {"time": columns["time"], "vdiff": columns["vdiff"] * 0.25 + 0.00075}
    edges = model.rising_edges(columns["time"], columns["v(trigsrc)"], 0.6)[1:]
    width, peak = model.pulse_figures("synthetic", data, edges)
    assert width is None
    assert peak == pytest.approx(50.0, abs=1.0)


def test_spectrum_grid_does_not_follow_a_tiny_step():
    t, v, _ = gaussian_train(250e-12)
    t = np.insert(t, 1000, t[999] + 1e-14)
    v = np.insert(v, 1000, v[999])
    frequency, level = model.line_spectrum(t, v, 20e-9)
    assert frequency.size == 64 * model.SPECTRUM_POINTS // 64 // 2 + 1


def test_edges_leave_out_the_first_trigger():
    data = synthetic_core()
    assert model._edges("synthetic", data) == pytest.approx([5e-9, 9e-9], abs=1e-12)


def test_edges_need_two_triggers():
    data = synthetic_core()
    data["v(trigsrc)"] = np.where(data["time"] < 3e-9, data["v(trigsrc)"], 0.0)
    with pytest.raises(MeasureError):
        model._edges("synthetic", data)


@pytest.mark.parametrize("path", sorted((model.ROOT / "model").glob("*.va")))
def test_modules_are_continuous_in_time(path):
    # OpenVAF compiles these event functions but gets them wrong
    text = path.read_text()
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert not re.search(rf"(?<![a-z_]){re.escape(word)}\s*\(" if word != "@" else "@", text)


def test_every_module_is_compiled_by_the_bench():
    assert sorted(path.stem for path in (model.ROOT / "model").glob("*.va")) == \
        sorted(model.MODULES)


# band at the trimmed code

def full_cards():
    cards = {f"stage{index}": ("scl_stage", dict(CARDS["stage1"][1])) for index in range(1, 6)}
    cards.update({label: (module, dict(values)) for label, (module, values) in CARDS.items()
                  if label != "stage1"})
    return cards


def test_carried_cards_scale_the_trimmed_poles_by_the_tail_law():
    cards = full_cards()

    # code 0 has 7/11 of the middle code's tail current
    carried = model.carried_cards(cards, 0)
    factor = (11 / 7) ** 0.75
    assert carried["stage3"][1]["pole_tau_s"] == pytest.approx(70e-12 * factor)
    assert carried["nand_block"][1]["lower_tau_s"] == pytest.approx(70e-12 * factor)
    assert carried["driver_block"][1]["second_tau_s"] == pytest.approx(94e-12 * factor)

    # faster at the top code, and the fixed parts stay
    carried = model.carried_cards(cards, 7)
    assert carried["stage1"][1]["pole_tau_s"] == pytest.approx(70e-12 * (11 / 14) ** 0.75)
    assert carried["input_line"][1]["pole_tau_s"] == pytest.approx(54e-12)
    assert carried["stage1"][1]["gain"] == pytest.approx(2.4)
    assert cards["stage1"][1]["pole_tau_s"] == pytest.approx(70e-12)


def test_carried_cards_at_the_fitted_code_are_unchanged():
    cards = full_cards()
    carried = model.carried_cards(cards, 2, fitted_code=2)
    assert carried["nand_block"][1]["pole_tau_s"] == pytest.approx(90e-12)


@pytest.mark.parametrize("label, key", [("stage4", None), ("nand_block", "lower_tau_s")])
def test_carried_cards_need_every_trimmed_pole(label, key):
    cards = full_cards()
    if key is None:
        del cards[label]
    else:
        del cards[label][1][key]
    with pytest.raises(MeasureError):
        model.carried_cards(cards, 3)


def test_nearest_code_picks_the_width_nearest_250_ps():
    assert model.nearest_code({3: 262.0, 4: 247.0, 5: 236.0}) == 4
    assert model.nearest_code({3: 252.0, 4: 240.0}) == 3
    assert model.nearest_code({4: 240.0, 3: 252.0}) == 3


def test_nearest_code_takes_the_lower_code_on_a_tie_and_skips_small_pulses():
    assert model.nearest_code({5: 245.0, 4: 255.0}) == 4
    assert model.nearest_code({4: 255.0, 5: 245.0}) == 4
    assert model.nearest_code({0: None, 1: 290.0, 2: 270.0}) == 2


def test_nearest_code_fails_without_a_width():
    with pytest.raises(MeasureError):
        model.nearest_code({0: None, 1: None})
    with pytest.raises(MeasureError):
        model.nearest_code({})


def test_neighbour_to_try_moves_against_the_error():
    scan = {2: 270.0, 3: 258.0, 4: 246.0, 5: 234.0}

    # a fitted width above the target asks for a higher code, below it for a lower one
    assert model.neighbour_to_try(257.0, scan, 3) == 4
    assert model.neighbour_to_try(241.0, scan, 4) == 3

    # no neighbour when the guess is no nearer, or the neighbour is out of the scan
    assert model.neighbour_to_try(252.0, scan, 3) is None
    assert model.neighbour_to_try(280.0, scan, 5) is None
    assert model.neighbour_to_try(200.0, {2: 270.0, 3: None}, 2) is None


@pytest.mark.parametrize("text", ["9\n", "four\n", "\n"])
def test_band_code_must_be_a_trim_code(tmp_path, text):
    (tmp_path / model.BAND_CODE).write_text(text)
    with pytest.raises(MeasureError):
        model.read_band_code(tmp_path)


def test_band_code_is_read_and_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_band_code(tmp_path)
    (tmp_path / model.BAND_CODE).write_text("3\n")
    assert model.read_band_code(tmp_path) == 3
