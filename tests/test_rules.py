"""LU.b and the wide-metal spacing rules of layout/rules.py on small GDS cases."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load(SCRIPT, "rules")
generator = load(ROOT / "tests" / "cases" / "make_rules_cases.py", "make_rules_cases")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return generator.write(tmp_path_factory.mktemp("rules"))


def found(path):
    """Counts of the figures that are not zero."""
    counts = rules.measure(path).counts
    assert list(counts) == rules.FIGURES
    return {name: count for name, count in counts.items() if count}


def run(*args, netlist=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


# substrate ties

@pytest.mark.parametrize("name, count", [
    ("lu_axis_19.9", 0),
    ("lu_axis_20.1", 1),
    ("lu_slant_19.9", 0),
    ("lu_slant_20.1", 1),
    ("lu_ring_19.9", 0),
    ("lu_ring_20.1", 1),
    ("lu_ring_center", 1),
    ("lu_nwell", 0),
    ("lu_pwell_block", 0),
    ("lu_nsd_block", 0),
    ("lu_digisub", 1),
    ("lu_tie_in_nwell", 1),
    ("lu_tie_nsd", 2),
])
def test_tie_distance(cases, name, count):
    assert found(cases[name]) == ({"lu_b": count} if count else {})


def test_far_part_of_strip(cases):
    # N+ from 10 to 30 um beyond the tie, of which the last 10 um fail
    result = rules.measure(cases["lu_strip"])
    assert result.counts["lu_b"] == 1
    region = result.regions["lu_b"][0]
    assert region.left == pytest.approx(21.0, abs=0.005)
    assert region.right == pytest.approx(31.0, abs=0.001)
    assert (region.bottom, region.top) == pytest.approx((0.0, 1.0), abs=0.001)


# wide lines

LIMITS = [
    # metal, wide line, space, run, figure that fails
    ("Metal1", 0.31, 0.23, 2.0, None),
    ("Metal1", 0.31, 0.21, 2.0, "metal1_wide_space"),
    ("Metal1", 0.30, 0.21, 2.0, None),
    ("Metal1", 0.31, 0.21, 0.9, None),
    ("Metal1", 0.31, 0.21, 1.1, "metal1_wide_space"),
    ("Metal1", 0.35, 0.21, 2.0, "metal1_wide_space"),
    ("Metal1", 0.40, 0.23, 2.0, None),
    ("Metal2", 0.35, 0.21, 2.0, None),
    ("TopMetal2", 5.01, 5.1, 60.0, None),
    ("TopMetal2", 5.01, 4.9, 60.0, "topmetal2_wide_space"),
    ("TopMetal2", 5.0, 4.9, 60.0, None),
    ("TopMetal2", 5.01, 4.9, 49.9, None),
    ("TopMetal2", 5.01, 4.9, 50.1, "topmetal2_wide_space"),
]
for metal in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]:
    figure = metal.lower() + "_wide10_space"
    LIMITS += [(metal, 10.01, 0.61, 11.0, None),
               (metal, 10.01, 0.59, 11.0, figure),
               (metal, 10.0, 0.59, 11.0, None),
               (metal, 10.01, 0.59, 9.9, None)]
for metal in ["Metal2", "Metal3", "Metal4", "Metal5"]:
    figure = metal.lower() + "_wide_space"
    LIMITS += [(metal, 0.40, 0.25, 2.0, None),
               (metal, 0.40, 0.23, 2.0, figure),
               (metal, 0.39, 0.23, 2.0, None),
               (metal, 0.40, 0.23, 0.9, None),
               (metal, 0.40, 0.23, 1.1, figure)]


@pytest.mark.parametrize("metal, width, space, run, figure", LIMITS,
                         ids=[generator.pair_name(*limit[:4]) for limit in LIMITS])
def test_wide_line_space(cases, metal, width, space, run, figure):
    assert found(cases[generator.pair_name(metal, width, space, run)]) == (
        {figure: 1} if figure else {})


def test_every_pair_is_tested():
    assert {tuple(limit[:4]) for limit in LIMITS} == set(generator.PAIRS)


def test_marker_spans_the_run(cases):
    result = rules.measure(cases[generator.pair_name("Metal2", 0.40, 0.23, 2.0)])
    region = result.regions["metal2_wide_space"][0]
    assert (region.left, region.right) == pytest.approx((0.40, 0.63), abs=0.001)
    assert region.height() == pytest.approx(2.0, abs=0.3)


def test_two_wide_lines(cases):
    # one space, seen from both lines, is one region
    assert found(cases["metal2_two_wide"]) == {"metal2_wide_space": 1}


def test_notch(cases):
    assert found(cases["metal2_notch"]) == {"metal2_wide_space": 1}


def test_inductor_lines_are_not_wide(cases):
    assert found(cases["topmetal2_inductor"]) == {}


# command line

def test_command_line_passing(cases):
    done = run(cases["lu_axis_19.9"])
    assert done.returncode == 0, done.stderr
    zeros = [f"{name} = 0" for name in rules.FIGURES] + ["violations = 0"]
    assert done.stdout.splitlines() == zeros
    assert done.stderr == ""


def test_command_line_violations(cases):
    done = run(cases["lu_tie_nsd"])
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "lu_b = 2"
    assert lines[-1] == "violations = 2"
    assert len(lines) == len(rules.FIGURES) + 1
    assert done.stderr.splitlines() == ["lu_b (LU.b): 0.000,0.000 to 1.000,1.000 um",
                                        "lu_b (LU.b): 6.000,0.000 to 7.000,1.000 um"]


@pytest.mark.parametrize("cell, count", [("first", 1), ("second", 0)])
def test_chosen_cell(cases, cell, count):
    done = run(cases["two_tops"], "--cell", cell)
    assert done.returncode == 0, done.stderr
    assert f"metal2_wide_space = {count}" in done.stdout.splitlines()


@pytest.mark.parametrize("text, code", [
    ("* extracted\n.subckt lu_axis_19.9 VDD VSS\n.ends lu_axis_19.9\n", 0),
    ("* extracted\n.subckt core VDD VSS\n.ends core\n", 1),
])
def test_cell_in_netlist(cases, tmp_path, text, code):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    done = run(cases["lu_axis_19.9"], netlist=netlist)
    assert done.returncode == code
    if code:
        assert done.stdout == ""
        assert "is not a subcircuit" in done.stderr


@pytest.mark.parametrize("name, extra, message", [
    ("missing", [], "no such file"),
    ("empty", [], "empty file"),
    ("truncated", [], "cannot read"),
    ("text", [], "cannot read"),
    ("no_shapes", [], "holds no shapes"),
    ("two_tops", [], "several top cells"),
    ("two_tops", ["--cell", "third"], "no cell named third"),
    ("coarse_grid", [], "not on the 0.01 um grid"),
])
def test_command_line_fails(cases, tmp_path, name, extra, message):
    path = cases.get(name, tmp_path / "missing.gds")
    done = run(path, *extra)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error: ")
    assert message in done.stderr
