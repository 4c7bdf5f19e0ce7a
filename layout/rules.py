"""Substrate-tie distance (LU.b) and wide-metal spacing of IHP SG13G2, measured on a flat GDS."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# layers of the kit's layer map (sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0
DISK_SIDES = 256


class RuleError(Exception):
    """A layout that cannot be measured."""


@dataclass(frozen=True)
class WideRule:
    name: str
    rule: str
    layer: tuple
    width: float
    run: float
    space: float
    never_wide: tuple = ()


# The kit's decks (5_16_metal1.drc, 5_17_metaln.drc) give Metal1 the same 1 um run
# as Metal2 to Metal5 (M1.e) and a 10 um case of its own (M1.f), and both are kept.
WIDE_RULES = [WideRule("metal1_wide_space", "M1.e", METAL1, 0.3, 1.0, 0.22),
              WideRule("metal1_wide10_space", "M1.f", METAL1, 10.0, 10.0, 0.6)]
for number, layer in enumerate([METAL2, METAL3, METAL4, METAL5], start=2):
    WIDE_RULES += [WideRule(f"metal{number}_wide_space", f"M{number}.e", layer, 0.39, 1.0, 0.24),
                   WideRule(f"metal{number}_wide10_space", f"M{number}.f", layer, 10.0, 10.0, 0.6)]

# TopMetal2 under IND (inductors) is never counted as a wide line, as in the deck.
WIDE_RULES.append(WideRule("topmetal2_wide_space", "TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, (IND,)))

FIGURES = ["lu_b"] + [rule.name for rule in WIDE_RULES]
KIT_RULES = {"lu_b": "LU.b"} | {rule.name: rule.rule for rule in WIDE_RULES}


@dataclass
class Result:
    cell: str
    counts: dict = field(default_factory=dict)
    regions: dict = field(default_factory=dict)

    @property
    def violations(self):
        return sum(self.counts.values())


def load(path, cell=None):
    """Read a GDS and return its layout and the cell to measure."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read: {error}") from None

    # top cell
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path}: no cell named {cell}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RuleError(f"{path}: several top cells ({names}), choose one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


class Layers:
    """Flat, merged regions of one cell, in database units."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.cache = {}

    def __getitem__(self, layer):
        if layer not in self.cache:
            index = self.layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.cache[layer] = region.merged()
        return self.cache[layer]

    def units(self, microns):
        value = microns / self.dbu
        if abs(value - round(value)) > 1e-6:
            raise RuleError(f"{microns} um is not on the {self.dbu} um grid of the layout")
        return int(round(value))


def disk(radius):
    """A polygon that holds the circle of the given radius and reaches 4 dbu beyond it at most."""
    # Its sides face the axes 1 dbu out, so that rounding the corners to the grid never
    # cuts into the circle.
    outer = radius / math.cos(math.pi / DISK_SIDES) + 1
    angles = [math.pi * (2 * step + 1) / DISK_SIDES for step in range(DISK_SIDES)]
    return db.Polygon([db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle)))
                       for angle in angles])


def substrate_ties(layers):
    """N+ active in the PWell and the substrate ties (ptap), derived as in the kit's deck."""
    # The deck cuts the PWell along a 1 nm border inside DigiSub.
    digisub = layers[DIGISUB]
    digisub_border = digisub - digisub.sized(-1)
    outside_pwell = layers[NWELL] + layers[PWELL_BLOCK] + digisub_border

    # Activ without pSD (and not blocked from nSD) is N+
    activ = layers[ACTIV]
    nplus = activ - layers[PSD] - layers[NSD_BLOCK]
    pplus = activ & layers[PSD]
    return nplus - outside_pwell, pplus - outside_pwell


def latchup(layers):
    """Parts of N+ active in the PWell farther than 20 um from every substrate tie.

    The kit's deck grows the ties in octagon steps and flags only N+ shapes
    that touch none of the grown ties. We flag every part beyond the Euclidean
    distance, so a long N+ strip that begins near a tie can still fail.
    """
    nplus, ties = substrate_ties(layers)
    reach = ties.minkowski_sum(disk(layers.units(TIE_DISTANCE)))
    return (nplus - reach).merged()


def wide_space(layers, rule):
    """Spaces under the rule's limit beside lines wider than its width, over a longer run.

    Wide lines are what survives shrinking and regrowing by half the width,
    and the run is the length over which two facing edges overlap, both as in the kit's deck.
    """
    metal = layers[rule.layer]
    lines = metal
    for layer in rule.never_wide:
        lines = lines - layers[layer]
    half = layers.units(rule.width / 2)
    wide = lines.sized(-half).sized(half)

    # The kit's deck checks all of the metal against the wide lines, where the drawn edge of
    # a wide line shields it from its wide neighbour. We check the wide lines against each
    # other and against the rest of the metal, so two wide lines are seen too.
    space = layers.units(rule.space)
    run = layers.units(rule.run) + 1
    pairs = wide.space_check(space, False, db.Region.Euclidian, None, run, None)
    pairs += (metal - wide).separation_check(wide, space, False, db.Region.Euclidian,
                                             None, run, None)
    return pairs.polygons().merged()


def measure(path, cell=None):
    layout, top = load(path, cell)
    layers = Layers(layout, top)
    result = Result(top.name)

    found = {"lu_b": latchup(layers)}
    for rule in WIDE_RULES:
        found[rule.name] = wide_space(layers, rule)

    for name in FIGURES:
        boxes = [polygon.bbox().to_dtype(layers.dbu) for polygon in found[name].each()]
        result.regions[name] = sorted(boxes, key=lambda box: (box.left, box.bottom))
        result.counts[name] = len(boxes)
    return result


def check_netlist(cell, path):
    """Fail unless the cell is a subcircuit of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))
    if cell.lower() not in (name.lower() for name in names):
        raise RuleError(f"cell {cell} is not a subcircuit of {path}, the circuit judged")


def describe(name, box):
    return (f"{name} ({KIT_RULES[name]}): {box.left:.3f},{box.bottom:.3f} "
            f"to {box.right:.3f},{box.top:.3f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds", help="layout to measure, flattened from its top cell")
    parser.add_argument("--cell", help="cell to measure, when the file has several top cells")
    args = parser.parse_args(argv)

    # Under signoff, the measured cell must be a subcircuit of the bench's netlist, so that
    # the figures belong to the circuit judged.
    try:
        result = measure(args.gds, args.cell)
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(result.cell, os.environ["SIGNOFF_NETLIST"])
    except (RuleError, RuntimeError) as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1

    # regions to stderr, figures to stdout
    for name in FIGURES:
        for box in result.regions[name]:
            print(describe(name, box), file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {result.counts[name]}")
    print(f"violations = {result.violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
