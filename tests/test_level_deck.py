"""The levels deck's own arithmetic, run in ngspice on a stand-in circuit of known levels."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The stand-in holds the nets that the deck reads, each a source of known level that follows the
# trigger: low levels of the line near the replica's 0.9 V.
STAND_IN = """* stand-in for the levels deck
rpkg vext VDD 1
rbias IBIAS 0 1k
rtrig trigsrc TRIG 50
xdut TRIG VDD dut
.subckt dut TRIG VDD
xcore TRIG core
brep rep 0 v=0.9
bvp vp 0 v=0.35
.ends
.subckt core TRIG
{sources}
.ends
"""

NETS = {0: ["n1p", "n2p", "n3p", "n4p", "lb"], 1: ["n1n", "n2n", "n3n", "n4n", "l"]}


def stand_in(offsets_mv):
    """Sources whose low level is 0.9 V plus the offset in mV while the trigger is at that level."""
    lines = []
    for level, nets in NETS.items():
        for net, offset in zip(nets, offsets_mv[level]):
            high = "v(trig) / 1.2" if level == 1 else "(1 - v(trig) / 1.2)"
            lines.append(f"b{net} {net} 0 v = {high} * {0.9 + offset / 1e3:.6f}"
                         f" + (1 - {high}) * 1.2")
    return STAND_IN.format(sources="\n".join(lines))


def run_deck(tmp_path, offsets_mv):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    body = (ROOT / "benches" / "levels.sp").read_text().splitlines()
    body = [line for line in body[1:] if not line.startswith(".include")]
    deck = tmp_path / "levels.sp"
    deck.write_text("* levels deck on a stand-in\n.param vdd=1.2\n" + stand_in(offsets_mv)
                    + "\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert {"level_offset_mv", "replica_swing_mv", "vp_mv"} <= set(figures), result.stdout
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("offsets_mv, worst", [
    # largest below the replica, trigger high
    ({0: [3.0, -2.0, 0.0, 1.0, -4.5], 1: [0.5, 1.0, -7.0, 2.0, 0.0]}, 7.0),
    # largest above the replica, trigger low
    ({0: [0.0, 6.0, 0.0, 1.0, -4.5], 1: [0.5, 1.0, -3.0, 2.0, 0.0]}, 6.0),
])
def test_level_offset_is_the_largest_distance_at_either_trigger_level(tmp_path, offsets_mv,
                                                                      worst):
    figures = run_deck(tmp_path, offsets_mv)
    assert figures["level_offset_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["replica_swing_mv"] == pytest.approx(300.0, abs=0.01)
    assert figures["vp_mv"] == pytest.approx(350.0, abs=0.01)
