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


# width falls as the code rises, as on the circuit, I = Iu (7 + code)
def falling(middle):
    return {code: middle * 11 / (7 + code) for code in range(8)}


@pytest.mark.parametrize("middle, expected", [
    (250.0, 4),   # already at target
    (280.0, 5),   # 280 * 11/12 = 256.7, nearer than code 6 at 236.9
    (300.0, 6),   # 300 * 11/13 = 253.8
    (330.0, 7),   # 330 * 11/14 = 259.3
    (220.0, 3),   # 220 * 11/10 = 242.0
    (200.0, 2),   # 200 * 11/9 = 244.4
    (170.0, 1),   # 170 * 11/8 = 233.8, nearer than code 0 at 267.1
    (165.0, 0),   # 165 * 11/7 = 259.3, nearer than code 1 at 226.9
])
def test_search_finds_nearest_code(monkeypatch, tmp_path, middle, expected):
    table = falling(middle)
    best, calls = run_search(monkeypatch, tmp_path, table)
    nearest = min(range(8), key=lambda code: abs(table[code] - 250))
    assert best == expected == nearest
    assert calls[0] == runner.MIDDLE_CODE
    assert len(calls) <= 4


def test_law_width():
    assert runner.law_width(240.0, 4, 4) == 240.0
    # 240 * (11/10)^0.7, wider at the lower code
    assert runner.law_width(240.0, 4, 3) == pytest.approx(256.56, abs=0.01)
    assert runner.law_width(256.56, 3, 4) == pytest.approx(240.0, abs=0.01)


# middle-code widths of the transistor table in the model notes, and the code nearest 250 ps
MODEL_TABLE = {
    "tt": {0: 319.3, 1: 293.8, 2: 272.9, 3: 255.4, 4: 240.3, 5: 227.1, 6: 215.5, 7: 205.2},
    "ss_hot": {0: 359.8, 1: 327.6, 2: 302.1, 3: 281.1, 4: 263.3, 5: 248.0, 6: 234.5, 7: 222.7},
    "ff_cold": {0: 284.6, 1: 263.3, 2: 245.5, 3: 230.3, 4: 217.1, 5: 205.5, 6: 195.2, 7: 186.0},
    "ss_cold": {0: 362.9, 1: 324.0, 2: 294.3, 3: 270.6, 4: 251.1, 5: 234.6, 6: 220.4, 7: 207.9},
}
MODEL_CODES = {"tt": 3, "ss_hot": 5, "ff_cold": 2, "ss_cold": 4}


@pytest.mark.parametrize("middle, expected", [
    (250.0, 4),
    (240.3, 3),   # law 256.5 at code 3, nearer than 240.3
    (263.3, 5),
    (217.1, 2),   # law 249.1 at code 2
    (251.1, 4),
    (400.0, 7),
    (150.0, 0),
])
def test_predicted_code(middle, expected):
    assert runner.predicted_code(middle) == expected


@pytest.mark.parametrize("corner", MODEL_TABLE)
def test_search_on_the_model_table_takes_two_runs(monkeypatch, tmp_path, corner):
    best, calls = run_search(monkeypatch, tmp_path, MODEL_TABLE[corner])
    assert best == MODEL_CODES[corner]
    assert calls[0] == runner.MIDDLE_CODE
    assert len(calls) <= 2


@pytest.mark.parametrize("exponent", [0.45, 0.7, 1.0])
def test_search_matches_every_code_under_another_law(monkeypatch, tmp_path, exponent):
    # the true law may be weaker or stronger than the one the search predicts with
    for middle in range(150, 401, 3):
        table = {code: middle * (11 / (7 + code)) ** exponent for code in range(8)}
        best, calls = run_search(monkeypatch, tmp_path, table)
        nearest = min(range(8), key=lambda code: (abs(table[code] - 250), code))
        assert best == nearest, middle
        assert len(calls) == len(set(calls))


@pytest.mark.parametrize("table, expected", [
    # 262 and 238 ps lie 12 ps either side, from the middle code upward and downward
    ({0: 330.0, 1: 310.0, 2: 290.0, 3: 275.0, 4: 262.0, 5: 238.0, 6: 225.0, 7: 215.0}, 4),
    ({0: 320.0, 1: 300.0, 2: 285.0, 3: 262.0, 4: 238.0, 5: 225.0, 6: 215.0, 7: 205.0}, 3),
])
def test_search_tie_picks_the_lower_code(monkeypatch, tmp_path, table, expected):
    best, calls = run_search(monkeypatch, tmp_path, table)
    assert best == expected
    assert sorted(calls) == [expected, expected + 1]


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


NETLIST = """* cells
.subckt scl_buf INP INN OUTP OUTN VP VN VDD VSS
xm1 OUTN INP CS VSS sg13_lv_nmos w=14u l=0.13u ng=8
xr1 VDD OUTN VSS rppd w=1u l=17u b=0
cw1 OUTN VSS 4f
.ends scl_buf

.subckt driver Y YB PADP PADN VP VN IDRV VDD VSS
xo1 DP B2 TO VSS sg13_lv_nmos w=120u l=0.13u ng=24
xrp DP VDD VSS rsil w=5u l=34.55u b=0
xcp1 PADP DP cap_cmim w=66.6u l=66.6u
.ends driver
"""


def block_lines(tmp_path, block):
    setup = FakeSetup(tmp_path)
    setup.netlist.write_text(NETLIST)
    return runner.block_netlist(setup, block).read_text().splitlines()


@pytest.mark.parametrize("block, kept, nominal", [
    ("driver", ["xo1", "xrp"], ["xm1", "xr1"]),
    ("scl_buf", ["xm1", "xr1"], ["xo1", "xrp"]),
])
def test_block_netlist_keeps_one_block(tmp_path, block, kept, nominal):
    lines = {line.split()[0]: line for line in block_lines(tmp_path, block) if line and line[0] in "xc"}
    for name in kept:
        assert "mm_ok" not in lines[name]
    for name in nominal:
        assert lines[name].endswith(" mm_ok=0")
    # capacitors and wire loads have no mismatch parameter
    assert "mm_ok" not in lines["xcp1"] and "mm_ok" not in lines["cw1"]


def test_block_netlist_needs_the_block(tmp_path):
    with pytest.raises(MeasureError):
        block_lines(tmp_path, "scl_nand")


LEAVES = """* cells
.subckt driver_out INP INN DP DN IDRV VDD VSS
xm1 DP INP CS VSS sg13_lv_nmos w=120u l=0.13u ng=24
.ends driver_out

.subckt scl_buf INP INN OUTP OUTN VP VN VDD VSS
xm1 OUTN INP CS VSS sg13_lv_nmos w=14u l=0.13u ng=8
.ends scl_buf

.subckt driver Y YB PADP PADN VP VN IDRV VDD VSS
xout B2 B2B DP DN IDRV VDD VSS driver_out
xcp1 PADP DP cap_cmim w=66.6u l=66.6u
.ends driver
"""


def test_block_netlist_keeps_the_leaves_of_a_block(tmp_path):
    setup = FakeSetup(tmp_path)
    setup.netlist.write_text(LEAVES)
    lines = runner.block_netlist(setup, "driver").read_text().splitlines()
    body = {}
    current = None
    for line in lines:
        if line.startswith(".subckt"):
            current = line.split()[1]
        elif line.startswith("xm1"):
            body[current] = line
    assert "mm_ok" not in body["driver_out"]
    assert body["scl_buf"].endswith(" mm_ok=0")
