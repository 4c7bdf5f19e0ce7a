import numpy as np
import pytest

from falspur import jitter
from falspur.errors import MeasureError

KELVIN = 300.0
TT_HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def decades(first, last, per_decade=20):
    count = int(round(np.log10(last / first) * per_decade)) + 1
    return np.logspace(np.log10(first), np.log10(last), count)


def write_spectrum(path, frequency, density):
    with open(path, "w") as handle:
        handle.write(" frequency       onoise_spectrum\n")
        for f, d in zip(frequency, density):
            handle.write(f" {f:.9e} {d:.9e}\n")
    return path


# spectra

def test_white_noise_over_a_band():
    f = decades(1e3, 1e10)
    density = np.full_like(f, 10e-9)
    expected = 10e-9 * np.sqrt(1e9 - 1e6)
    assert jitter.integrate_rms(f, density, 1e6, 1e9) == pytest.approx(expected, rel=1e-9)
    assert jitter.integrate_rms(f, density, 2e6, 3e8) == pytest.approx(
        10e-9 * np.sqrt(3e8 - 2e6), rel=1e-9)


def test_rc_noise_gives_kt_over_c():
    resistance, capacitance = 1e3, 1e-12
    pole = 1 / (2 * np.pi * resistance * capacitance)
    f = decades(pole / 1e4, pole * 1e4)
    density = np.sqrt(4 * jitter.BOLTZMANN * KELVIN * resistance / (1 + (f / pole) ** 2))
    rms = jitter.integrate_rms(f, density, f[0], f[-1])
    assert rms == pytest.approx(np.sqrt(jitter.BOLTZMANN * KELVIN / capacitance), rel=0.02)


def test_spectrum_short_of_the_band_fails():
    f = decades(1e6, 10e9)
    density = np.full_like(f, 1e-9)
    with pytest.raises(MeasureError, match="before the band's end"):
        jitter.integrate_rms(f, density, 1e6, 100e9)
    with pytest.raises(MeasureError, match="after the band's start"):
        jitter.integrate_rms(f, density, 1e5, 1e9)


def test_spectrum_file(tmp_path):
    f = decades(1e6, 100e9)
    path = write_spectrum(tmp_path / "noise.dat", f, np.full_like(f, 2e-9))
    rms = jitter.integrate_rms(*jitter.spectrum(path), *jitter.BAND)
    assert rms == pytest.approx(2e-9 * np.sqrt(100e9 - 1e6), rel=1e-6)


def test_missing_and_garbled_spectrum(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        jitter.spectrum(tmp_path / "absent.dat")
    f = decades(1e6, 1e8)
    path = write_spectrum(tmp_path / "noise.dat", f, np.full_like(f, 2e-9))
    lines = path.read_text().splitlines()
    lines[5] = " 1.2e6 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 6"):
        jitter.spectrum(path)


def test_resistor_error_picks_the_worst():
    ohms = 2500.0
    f = decades(1e6, 1e8, 1)
    expected = np.sqrt(4 * jitter.BOLTZMANN * KELVIN * ohms)
    for ratios in ([1.03, 1.0, 0.94], [0.94, 1.0, 1.03]):
        error, density = jitter.resistor_error(f, expected * np.array(ratios), ohms, KELVIN,
                                               1e6, 1e8)
        assert error == pytest.approx(-0.06)
        assert density == pytest.approx(6.4358e-9, rel=1e-4)
    silent, _ = jitter.resistor_error(f, np.zeros(3), ohms, KELVIN, 1e6, 1e8)
    assert silent == pytest.approx(-1.0)


def test_silent_resistor_is_a_failure(tmp_path):
    f = decades(1e6, 1e8)
    rppd = np.sqrt(4 * jitter.BOLTZMANN * (27 + jitter.ZERO_CELSIUS) * 2639.17)
    spectra = [write_spectrum(tmp_path / "rppd.dat", f, np.full_like(f, rppd)),
               write_spectrum(tmp_path / "rsil.dat", f, np.zeros_like(f))]
    values = tmp_path / "resistors.txt"
    values.write_text("r_rppd = 2.639170e+03\nr_rsil = 7.762745e+01\n")
    log = tmp_path / "resistors.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    figures, failures = jitter.resistor_figures(spectra, values, log)
    assert dict(figures)["rppd_error_pct"] == pytest.approx(0, abs=1e-4)
    assert failures == ["rsil noise is -100.0% off sqrt(4kTR)"]

    log.write_text("no temperature here\n")
    with pytest.raises(MeasureError, match="temperature"):
        jitter.resistor_figures(spectra, values, log)


# crossing

def test_ramp_slopes_and_signs():
    t = np.arange(0, 200e-12, 1e-12)
    falling = -2e9 * (t - 80.5e-12)
    crossing, slope = jitter.crossing_slope(t, falling, 0, "falling")
    assert crossing == pytest.approx(80.5e-12, abs=1e-16)
    assert slope == pytest.approx(-2e9, rel=1e-9)
    _, slope = jitter.crossing_slope(t, 0.5e9 * (t - 120e-12), 0, "rising")
    assert slope == pytest.approx(0.5e9, rel=1e-9)


def test_first_crossing_after_the_edge_in_its_direction():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.sin(2 * np.pi * t / 400e-12)
    crossing, slope = jitter.crossing_slope(t, v, 0, "falling")
    assert crossing == pytest.approx(200e-12, abs=0.05e-12)
    assert slope == pytest.approx(-2 * np.pi / 400e-12, rel=1e-3)
    crossing, _ = jitter.crossing_slope(t, v, 450e-12, "rising")
    assert crossing == pytest.approx(800e-12, abs=0.05e-12)


def test_no_crossing_fails():
    t = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(MeasureError, match="no falling zero crossing"):
        jitter.crossing_slope(t, 0.1 + 1e9 * t, 0, "falling")
    with pytest.raises(MeasureError, match="no rising zero crossing"):
        jitter.crossing_slope(t, 1e9 * (t - 50e-12), 60e-12, "rising")


# ngspice printouts

def test_device_noise_sums_each_device_from_its_sources(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(
        "inoise_total = 1.0e-02\n"
        "onoise_total = 5.0e-03\n"
        "onoise_total_n.xcore.x1.nsg13_lv_nmos = 9.9e-03\n"
        "onoise_total_n.xcore.x1.nsg13_lv_nmos_flicker = 0.0e+00\n"
        "onoise_total_n.xcore.x1.nsg13_lv_nmos_flicker = 3.0e-03\n"
        "onoise_total_n.xcore.x1.nsg13_lv_nmos_idid = 0.0e+00\n"
        "onoise_total_n.xcore.x2.nr1 = 1.0e-09\n"
        "onoise_total_n.xcore.x2.nr1_body thermal noise = 4.0e-03\n"
        "onoise_total_rpkg = 0.0e+00\n")
    total, devices = jitter.device_noise(path)
    assert total == 5e-3
    assert devices == pytest.approx({"n.xcore.x1.nsg13_lv_nmos": 3e-3, "n.xcore.x2.nr1": 4e-3,
                                     "rpkg": 0.0})
    parts = jitter.shares(devices)
    assert parts["resistor"] == pytest.approx(0.64)
    assert parts["mos"] == pytest.approx(0.36)

    path.write_text(path.read_text().replace("onoise_total = 5.0e-03", "onoise_total = 9.0e-03"))
    with pytest.raises(MeasureError, match="add up"):
        jitter.device_noise(path)
    path.write_text("onoise_total = 5.0e-03\nonoise_total_n.xcore.x2.nr1 5.0e-03\n")
    with pytest.raises(MeasureError, match="line 2"):
        jitter.device_noise(path)


def test_read_figures(tmp_path):
    path = tmp_path / "balance.txt"
    path.write_text("balance_e = 1.5e-03\nbalance_l = -2.0e-04\n")
    assert jitter.read_figures(path, ["balance_l", "balance_e"]) == {
        "balance_e": 1.5e-3, "balance_l": -2e-4}
    with pytest.raises(MeasureError, match="no balance_d"):
        jitter.read_figures(path, ["balance_d"])
    path.write_text("balance_e = 1.5e-0x\n")
    with pytest.raises(MeasureError, match="not a number"):
        jitter.read_figures(path, ["balance_e"])
    with pytest.raises(MeasureError, match="no such file"):
        jitter.read_figures(tmp_path / "absent.txt", ["balance_e"])


def test_balance_names_every_stage_off(tmp_path):
    path = tmp_path / "balance.txt"
    names = list(jitter.BALANCES)
    for off in (names[0], names[-1]):
        path.write_text("".join(f"{name} = {3e-3 if name == off else 1e-12}\n" for name in names))
        with pytest.raises(MeasureError, match=f"{off} = 3.00 mV"):
            jitter.check_balance(path)
    path.write_text("".join(f"{name} = -1.5e-03\n" for name in names))
    assert jitter.check_balance(path)["balance_l"] == -1.5e-3


def test_stage_devices_and_own_noise(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt core A B VDD VSS\n"
        "X1 n3p n2n xs3_cs VSS sg13_lv_nmos w=2u l=0.13u\n"
        "X2 xs4_cs n3p n4n VSS sg13_lv_nmos w=2u l=0.13u\n"
        "X3 VDD n3n VSS rppd l=17u w=0.665u b=0\n"
        "X4 VSS VN xs3_cs\n+ VSS sg13_lv_nmos w=7.5u l=1u\n"
        "X5 n3p VP VDD VDD sg13_lv_pmos w=3.3u l=0.26u\n"
        "C1 n3p VSS 1f\n"
        ".ends core\n"
        ".subckt driver n3p VSS\n"
        "X9 n3p VSS VSS VSS sg13_lv_nmos w=1u l=1u\n"
        ".ends driver\n")
    instances = jitter.stage_devices(netlist, ["n3p", "n3n", "xs3_cs"])
    assert instances == {"x1", "x3", "x4", "x5"}
    devices = {"n.xcore.x1.nsg13_lv_nmos": 3e-3, "n.xcore.x2.nsg13_lv_nmos": 1.0,
               "n.xcore.x3.nr1": 4e-3, "n.xcore.x11.nr1": 1.0}
    assert jitter.own_noise(devices, instances) == pytest.approx(5e-3)
    with pytest.raises(MeasureError):
        jitter.stage_devices(netlist, ["n9p"])


# corners and table

def test_corner_header(tmp_path):
    base = tmp_path / "header.spice"
    base.write_text(TT_HEADER)
    text = jitter.corner_header(base, "ss_hot", tmp_path / "ss_hot.spice").read_text()
    lines = text.splitlines()
    assert lines[0] == "* ss_hot"
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    assert ".temp 85" in lines and ".param vdd=1.08" in lines
    cold = jitter.corner_header(base, "ff_cold", tmp_path / "ff_cold.spice").read_text()
    assert ".temp -40" in cold and "cap_bcs" in cold and ".param vdd=1.32" in cold
    assert jitter.corner_header(base, "tt", tmp_path / "tt.spice").read_text() == TT_HEADER

    with pytest.raises(MeasureError, match="no corner nocorner"):
        jitter.corner_header(base, "nocorner", tmp_path / "x.spice")
    base.write_text(TT_HEADER.replace("cornerDIO.lib dio_tt", "nokit.lib dio_tt"))
    with pytest.raises(MeasureError, match="unknown library line"):
        jitter.corner_header(base, "tt", tmp_path / "x.spice")


def test_table_and_command_line(tmp_path, capsys):
    values = dict(zip(jitter.FIGURES, (3.9, 27.3, 72.7, -1.95, 2012.9, 0.66, 3.15, 209.2)))
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "jitter.txt").write_text(
        "".join(f"{key} = {value}\n" for key, value in values.items()))
    rows = jitter.table(tmp_path, ["tt"])
    assert rows[2] == "| tt | 3.90 | 27 | 73 | -1.95 | 2013 | 209 |"

    assert jitter.main(["table", str(tmp_path), "tt", "ss_hot"]) == 1
    assert "ss_hot/jitter.txt: no such file" in capsys.readouterr().err
    assert jitter.main(["corner", "tt"]) == 1
    assert jitter.main(["resistors", str(tmp_path / "absent")]) == 1
    assert "does not exist" in capsys.readouterr().err
