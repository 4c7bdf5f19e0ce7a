"""The headroom deck's own arithmetic, run in ngspice on a stand-in of kit devices at set biases."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "headroom.sp"


def deck_devices():
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words[:2] == ["foreach", "dev"]:
            return words[2:]
    raise AssertionError("the headroom deck lists no devices")


def control_section():
    text = DECK.read_text()
    start, stop = text.index(".control"), text.index(".endc")
    return text[start:stop + len(".endc")]


def stand_in(devices, worst, worst_vds, off):
    """Every listed device in a subcircuit of its own name, saturated at VGS 0.6 V and VDS
    0.6 V, except `worst`, whose VDS follows the expression given, and `off`, held off in
    triode where its margin would be the lowest were it counted."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = [f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt", ".param code=7 trig=0",
             "vg g 0 0.6", "voff goff 0 0", "vsat dsat 0 0.6", f"bworst dworst 0 v = {worst_vds}",
             "vlow dlow 0 0.02"]
    for index, name in enumerate(devices):
        outer, inner = name.split(".")
        drain, gate = ("dworst", "g") if name == worst else ("dlow", "goff") if name == off \
            else ("dsat", "g")
        lines += [f".subckt stand{index} D G", f"{inner} D G 0 0 sg13_lv_nmos w=2u l=0.13u",
                  ".ends", f"{outer}_{index} {drain} {gate} stand{index}"]
    return kit, "\n".join(lines)


def run(tmp_path, worst_vds, devices=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    devices = devices or deck_devices()
    worst, off = devices[5], devices[9]
    kit, circuit = stand_in(devices, worst, worst_vds, off)
    osdi = kit / "osdi" / "psp103.osdi"
    if not osdi.exists():
        pytest.fail(f"{osdi} is missing")
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {osdi}\n")

    # the deck names devices as instance.device, so the stand-in's instances keep those names
    control = control_section()
    for index, name in enumerate(devices):
        outer, inner = name.split(".")
        control = re.sub(rf"(?<=\s){re.escape(name)}(?=\s)", f"{outer}_{index}.{inner}", control)
    probe = f"{worst.split('.')[0]}_{devices.index(worst)}.{worst.split('.')[1]}"
    deck = tmp_path / "headroom.sp"
    deck.write_text("* headroom deck on a stand-in\n" + circuit + "\n" + control.replace(
        ".endc", f"let vdss_worst = @n.{probe}.nsg13_lv_nmos[vdss]\n"
        "echo \"vdss_worst = $&vdss_worst\"\n.endc") + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert {"min_margin_mv", "margin_trig_low_mv", "margin_trig_high_mv", "vdss_worst"} <= \
        set(figures), result.stdout
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("low_vds, high_vds", [(0.30, 0.36), (0.36, 0.30)])
def test_least_margin_of_a_conducting_device_at_either_trigger_level(tmp_path, low_vds,
                                                                     high_vds):
    figures = run(tmp_path, f"{low_vds} + trig * {high_vds - low_vds}")

    # the off device's margin is lower still, and it is left out
    vdss = figures["vdss_worst"]
    assert 0.02 < vdss < 0.6
    worst = min(low_vds, high_vds)
    assert figures["min_margin_mv"] == pytest.approx((worst - vdss) * 1e3, abs=2.0)
    assert figures["margin_trig_low_mv"] == pytest.approx((low_vds - vdss) * 1e3, abs=2.0)
    assert figures["margin_trig_high_mv"] == pytest.approx((high_vds - vdss) * 1e3, abs=2.0)
    assert figures["margin_trig_low_mv"] != pytest.approx(figures["margin_trig_high_mv"],
                                                          abs=10.0)
