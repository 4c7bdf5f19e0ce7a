"""Generator of the small GDS cases of tests/test_rules.py, written into the folder given."""

import math
import sys
from pathlib import Path

import klayout.db as db

# layers of the kit's layer map, written out apart from layout/rules.py
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# least widths of the neighbour lines (M1.a, Mn.a, TM2.a)
NEIGHBOUR = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal2": 2.0}

# wide line, space and run of each line pair, on either side of the limits
PAIRS = []
for metal in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]:
    wide, narrow = (0.31, 0.30) if metal == "Metal1" else (0.40, 0.39)
    inside, under = (0.23, 0.21) if metal == "Metal1" else (0.25, 0.23)
    PAIRS += [(metal, wide, inside, 2.0), (metal, wide, under, 2.0), (metal, narrow, under, 2.0),
              (metal, wide, under, 0.9), (metal, wide, under, 1.1),
              (metal, 10.01, 0.61, 11.0), (metal, 10.01, 0.59, 11.0),
              (metal, 10.0, 0.59, 11.0), (metal, 10.01, 0.59, 9.9)]
PAIRS += [("Metal1", 0.40, 0.23, 2.0), ("Metal2", 0.35, 0.21, 2.0), ("Metal1", 0.35, 0.21, 2.0),
          ("TopMetal2", 5.01, 5.1, 60.0), ("TopMetal2", 5.01, 4.9, 60.0),
          ("TopMetal2", 5.0, 4.9, 60.0), ("TopMetal2", 5.01, 4.9, 49.9),
          ("TopMetal2", 5.01, 4.9, 50.1)]


def pair_name(metal, width, space, run):
    return f"{metal.lower()}_w{width:g}_s{space:g}_r{run:g}"


class Case:
    def __init__(self, name, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_libname = "make_rules_cases"
        self.layout.write(str(path), options)


# substrate ties and N+ active

def tie(case, x, y, implant="pSD"):
    case.box("Activ", x, y, x + 1, y + 1)
    case.box(implant, x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def nplus(case, x, y, length=1.0):
    case.box("Activ", x, y, x + length, y + 1)
    case.box("nSD", x - 0.2, y - 0.2, x + length + 0.2, y + 1.2)


def tie_ring(case):
    """Ties 10 um wide around a hole of 60 um by 60 um."""
    for left, bottom, right, top in [(-40, -40, 40, -30), (-40, 30, 40, 40),
                                     (-40, -30, -30, 30), (30, -30, 40, 30)]:
        case.box("Activ", left, bottom, right, top)
        case.box("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def line_pair(case, metal, width, space, run):
    """A wide line and a narrower neighbour that faces it over the run."""
    length = run + 4
    case.box(metal, 0, 0, width, length)
    left = width + space
    case.box(metal, left, 2, left + NEIGHBOUR[metal], 2 + run)


def latchup_cases():
    cases = {}

    # N+ whose far corner is 19.9 or 20.1 um away, along an axis and at 22.5 degrees,
    # where square and octagon sizing reach farthest
    for distance in (19.9, 20.1):
        case = cases[f"lu_axis_{distance:g}"] = Case(f"lu_axis_{distance:g}")
        tie(case, 0, 0)
        nplus(case, distance, 0)

        case = cases[f"lu_slant_{distance:g}"] = Case(f"lu_slant_{distance:g}")
        tie(case, 0, 0)
        angle = math.radians(22.5)
        nplus(case, distance * math.cos(angle), distance * math.sin(angle))

    # N+ strip from 10 to 30 um beyond the tie
    case = cases["lu_strip"] = Case("lu_strip")
    tie(case, 0, 0)
    nplus(case, 11, 0, length=20)

    # N+ 30 um away, inside NWell or under PWell.block
    case = cases["lu_nwell"] = Case("lu_nwell")
    tie(case, 0, 0)
    nplus(case, 31, 0)
    case.box("NWell", 29, -3, 35, 4)

    case = cases["lu_pwell_block"] = Case("lu_pwell_block")
    tie(case, 0, 0)
    nplus(case, 31, 0)
    case.box("PWell.block", 29, -3, 35, 4)

    # Activ under nSD.block is neither N+ nor a tie
    case = cases["lu_nsd_block"] = Case("lu_nsd_block")
    tie(case, 0, 0)
    case.box("Activ", 31, 0, 32, 1)
    case.box("nSD.block", 30.8, -0.2, 32.2, 1.2)

    # N+ across the edge of DigiSub and well inside it
    case = cases["lu_digisub"] = Case("lu_digisub")
    tie(case, 0, 0)
    case.box("DigiSub", 5, -3, 40, 4)
    nplus(case, 4.5, 0)
    nplus(case, 25, 0)

    # P+ inside NWell, and a tie drawn with nSD, are no substrate ties
    case = cases["lu_tie_in_nwell"] = Case("lu_tie_in_nwell")
    tie(case, 0, 0)
    case.box("NWell", -3, -3, 4, 4)
    nplus(case, 6, 0)

    case = cases["lu_tie_nsd"] = Case("lu_tie_nsd")
    tie(case, 0, 0, implant="nSD")
    nplus(case, 6, 0)

    # ring of ties around N+ whose far edge is 19.9 or 20.1 um from the near side
    for distance in (19.9, 20.1):
        case = cases[f"lu_ring_{distance:g}"] = Case(f"lu_ring_{distance:g}")
        tie_ring(case)
        nplus(case, -31 + distance, -0.5)

    case = cases["lu_ring_center"] = Case("lu_ring_center")
    tie_ring(case)
    nplus(case, -0.5, -0.5)
    return cases


def metal_cases():
    cases = {}
    for metal, width, space, run in PAIRS:
        name = pair_name(metal, width, space, run)
        case = cases[name] = Case(name)
        line_pair(case, metal, width, space, run)

    # two wide lines, whose space is seen from both sides
    case = cases["metal2_two_wide"] = Case("metal2_two_wide")
    case.box("Metal2", 0, 0, 0.4, 4)
    case.box("Metal2", 0.61, 0, 1.01, 4)

    # notch between a wide and a narrow arm of one shape
    case = cases["metal2_notch"] = Case("metal2_notch")
    case.box("Metal2", 0, 0, 0.5, 4)
    case.box("Metal2", 0.72, 0, 0.92, 4)
    case.box("Metal2", 0, 0, 0.92, 0.3)

    # wide TopMetal2 line under IND
    case = cases["topmetal2_inductor"] = Case("topmetal2_inductor")
    line_pair(case, "TopMetal2", 5.01, 4.9, 60)
    case.box("IND", -1, -1, 6, 65)
    return cases


def loading_cases():
    cases = {}
    case = cases["two_tops"] = Case("first")
    case.box("Metal2", 0, 0, 0.4, 4)
    case.box("Metal2", 0.61, 0, 0.81, 4)
    second = case.layout.create_cell("second")
    case.box("Metal1", 0, 0, 1, 1, cell=second)

    cases["no_shapes"] = Case("no_shapes")

    # half widths such as 0.195 um are off a 10 nm grid
    case = cases["coarse_grid"] = Case("coarse_grid", dbu=0.01)
    case.box("Metal2", 0, 0, 0.4, 4)
    return cases


def write(folder):
    """Write every case into the folder and return their paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, case in {**latchup_cases(), **metal_cases(), **loading_cases()}.items():
        path = paths[name] = folder / f"{name}.gds"
        case.write(path)

    # files that are no layout
    whole = paths["lu_strip"].read_bytes()
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(whole[:len(whole) // 2])
    paths["text"] = folder / "text.gds"
    paths["text"].write_text("Metal1 0 0 1 1\n")
    paths["empty"] = folder / "empty.gds"
    paths["empty"].write_bytes(b"")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_rules_cases.py FOLDER")
    for path in write(sys.argv[1]).values():
        print(path)
