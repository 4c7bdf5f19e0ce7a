"""Falspur core layout: kit PCells placed one at a time and wired by hand, written to build/gds/core.gds."""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CELLS = ROOT / "cells"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python"), str(HERE)]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
from replica_bias import draw_replica_bias

# GDS layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# pitches and widths, um
GAP = 0.3           # active to active inside a row
TRACK = 0.26        # Metal2 track
BAR_PITCH = 0.9     # gate bars of a row
PITCH = 0.6         # Metal2 lines of a band
SPREAD = 1.0        # Metal3 output connectors of a column
WIRE = 0.3          # Metal3 connector, Metal2 band line
RAIL = 0.78         # tap strip under a rail
RAIL_WIDTH = 1.5    # Metal1 rail over the tap strip
RESISTOR_SPACE = 0.85


# Netlist reading

def to_um(text):
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def snap(value):
    """To the 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 3)


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


class Device:
    """An instance line: its nets and model, and the size of a transistor or resistor."""

    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.w = to_um(params["w"]) if "w" in params else None
        self.l = to_um(params["l"]) if "l" in params else None
        self.ng = int(params.get("ng", "1"))

    def renamed(self, nets):
        """The same device on the parent's nets."""
        copy = Device(self.name, [nets.get(n, n) for n in self.nets], self.model, {})
        copy.w, copy.l, copy.ng = self.w, self.l, self.ng
        return copy


class Subcircuit:
    def __init__(self, ports):
        self.ports = ports
        self.devices = {}

    def nets(self, instance, prefix):
        """Port nets of an instance of this subcircuit, and its inner nets under a prefix."""
        mapping = dict(zip(self.ports, instance.nets))
        for device in self.devices.values():
            for net in device.nets:
                mapping.setdefault(net, f"{prefix}_{net}")
        return mapping


def read_cells(*names):
    """Subcircuits of CELLS/NAME.sp with their instance lines. Capacitors are left out."""
    cells = {}
    for name in names:
        lines = []
        for raw in (CELLS / f"{name}.sp").read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                current = cells[tokens[1]] = Subcircuit(tokens[2:])
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
                words = [t for t in tokens[1:] if "=" not in t]
                current.devices[head] = Device(head, words[:-1], words[-1], params)
    return cells


# Drawing helpers

class Canvas:
    """A cell and the few shapes that the wiring uses, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, spec, x0, y0, x1, y1):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*spec)).insert(shape)
        return shape

    def hwire(self, spec, x0, x1, y, width=TRACK):
        return self.box(spec, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, spec, x, y0, y1, width=WIRE):
        return self.box(spec, x - width / 2, y0, x + width / 2, y1)

    def square(self, spec, x, y, half):
        return self.box(spec, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.08)
        self.square(POLY, x, y, 0.15)
        self.square(METAL1, x, y, 0.13)

    def via1(self, x, y, height=TRACK):
        # pads kept inside a 0.16 um column and the Metal2 track, so that no notch appears
        self.square(VIA1, x, y, 0.095)
        self.box(METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box(METAL2, x - 0.145, y - height / 2, x + 0.145, y + height / 2)

    def via2(self, x, y, height=TRACK):
        self.square(VIA2, x, y, 0.095)
        self.box(METAL2, x - 0.145, y - height / 2, x + 0.145, y + height / 2)
        self.box(METAL3, x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def stack(self, x, y):
        # the Metal2 pad alone must meet the least area
        self.via1(x, y)
        self.via2(x, y)
        self.square(METAL2, x, y, 0.19)

    def label(self, spec, net, shape):
        self.cell.shapes(self.layout.layer(*PIN[spec])).insert(shape)
        text = db.DText(net, db.DTrans(shape.center().x, shape.center().y))
        self.cell.shapes(self.layout.layer(*TEXT[spec])).insert(text)

    def place(self, child, x=0.0, y=0.0, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans


class Kit:
    """PCells of SG13_dev, made one at a time and each size once."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.made[key]

    def boxes(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        found = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
                 for s in cell.shapes(index).each() if s.is_box()}
        return sorted(db.DBox(*b) for b in found)


# Transistor rows

class Unit:
    """One PCell of a row, ng fingers of the given width and length."""

    def __init__(self, finger, l, ng, gate, drain, source, dummy=False):
        self.finger, self.l, self.ng = snap(finger), l, ng
        self.gate, self.drain, self.source, self.dummy = gate, drain, source, dummy


def halves(device):
    drain, gate, source = device.nets[:3]
    finger = device.w / device.ng
    first = (device.ng + 1) // 2
    return [Unit(finger, device.l, n, gate, drain, source) for n in (first, device.ng - first) if n]


def dummy(unit, rail):
    return Unit(unit.finger, unit.l, 1, rail, rail, rail, dummy=True)


def abba(a, b, rail):
    """Two devices as A B B A between dummies. With an odd finger count the larger halves come first,
    so the centroids stay within half a finger of each other."""
    first, second = halves(a), halves(b)
    inner = first[:1] + second + first[1:]
    return [dummy(inner[0], rail)] + inner + [dummy(inner[0], rail)]


def unit_width(kit, kind, unit):
    pcell = kit.cell(kind, w=um(unit.finger * unit.ng), l=um(unit.l), ng=str(unit.ng))
    return max(b.width() for b in kit.boxes(pcell, ACTIV))


class Row:
    """Pins of a drawn row in the parent's coordinates."""

    def __init__(self, trans, gates, drains, source, dummies, box):
        self.gates = {net: b.transformed(trans) for net, b in gates.items()}
        self.drains = {net: b.transformed(trans) for net, b in drains.items()}
        self.source = source.transformed(trans)
        self.dummies = [b.transformed(trans) for b in dummies]
        self.box = box.transformed(trans)


def mos_row(kit, parent, name, kind, units, x, y, mirror=False, tracks=None, span=None, base=None):
    """A row of units, gate bars above the actives.

    Pair and load rows (tracks None) get their drain tracks on Metal2 over the actives, the source bar
    on Metal1 below, and each dummy tied by a strap below. Tail rows get a Metal2 source track over the
    actives, one drain track a net below the row in the order of tracks, over span if given, and
    dummies capped above. The gate bars start above base (the tallest finger if not given), so that
    rows of different fingers side by side have their straps level. A mirrored row faces the other
    way up."""
    layout = kit.layout
    row = Canvas(layout, layout.create_cell(name))
    cursor = 0.0
    placed = []
    previous = None
    for unit in units:
        if unit is None:
            cursor += unit_width(kit, kind, previous) + GAP
            continue
        pcell = kit.cell(kind, w=um(unit.finger * unit.ng), l=um(unit.l), ng=str(unit.ng))
        row.place(pcell, cursor, 0.0)
        shift = db.DVector(cursor, 0)
        columns = [b.moved(shift) for b in kit.boxes(pcell, METAL1)]
        fingers = [b.moved(shift) for b in kit.boxes(pcell, POLY)]
        placed.append((unit, columns, fingers))
        cursor += unit_width(kit, kind, unit) + GAP
        previous = unit
    width = cursor - GAP
    span = span or (0.0, width)
    tallest = base or max(u.finger for u, _, _ in placed)
    lowest = min(u.finger for u, _, _ in placed)
    real = [p for p in placed if not p[0].dummy]

    # gate bars, narrowest span nearest the actives
    spans = {}
    for unit, _, fingers in real:
        lo, hi = spans.get(unit.gate, (1e9, -1e9))
        spans[unit.gate] = (min(lo, fingers[0].left), max(hi, fingers[-1].right))
    order = sorted(spans, key=lambda net: spans[net][1] - spans[net][0])
    gates = {}
    for k, net in enumerate(order):
        bottom = tallest + 0.3 + k * BAR_PITCH
        middle = bottom + 0.18
        lo, hi = spans[net]
        for unit, _, fingers in real:
            if order.index(unit.gate) > k and lo < fingers[0].left < hi:
                raise ValueError(f"{name}: the gate bar of {net} crosses the fingers of {unit.gate}")
            if unit.gate == net:
                for f in fingers:
                    row.box(POLY, f.left, unit.finger, f.right, bottom + 0.05)
                    row.contact(f.center().x, middle)
        row.box(POLY, lo - 0.15, bottom, hi + 0.15, bottom + 0.36)
        gates[net] = row.box(METAL1, lo - 0.15, middle - 0.13, hi + 0.15, middle + 0.13)

    if tracks is None:
        nets = []
        for unit, _, _ in real:
            if unit.drain not in nets:
                nets.append(unit.drain)
        # Spread apart, because the coupling between complementary outputs counts twice in the delay.
        thick = lowest >= 1.0
        height, margin = (TRACK, 0.25) if thick else (0.2, 0.13)
        step = (lowest - 2 * margin) / max(1, len(nets) - 1)
        if len(nets) > 1 and step < height + 0.21:
            raise ValueError(f"{name}: {len(nets)} drain tracks do not fit a {lowest} um finger")
        levels = {net: snap(margin + j * step) if len(nets) > 1 else snap(lowest / 2) for j, net in enumerate(nets)}
    else:
        nets = tracks
        height = TRACK
        levels = {net: -0.55 - j * 0.5 for j, net in enumerate(nets)}

    # drains
    drains = {}
    for net in nets:
        xs = []
        for unit, columns, _ in real:
            if unit.drain == net:
                for c in columns[1::2]:
                    if tracks is not None:
                        row.box(METAL1, c.left, levels[net], c.right, 0.0)
                    row.via1(c.center().x, levels[net], height)
                    xs.append(c.center().x)
        if tracks is None:
            drains[net] = row.hwire(METAL2, min(xs) - 0.2, max(xs) + 0.2, levels[net], height)
        else:
            drains[net] = row.hwire(METAL2, span[0], span[1], levels[net])

    # sources and dummies
    dummies = []
    if tracks is None:
        sources = []
        for unit, columns, fingers in placed:
            if unit.dummy:
                for f in fingers:
                    row.box(POLY, f.left, 0.0, f.right, -0.9)
                    row.contact(f.center().x, -1.0)
                dummies.append(row.box(METAL1, columns[0].left, -1.3, columns[-1].right, 0.0))
            else:
                for c in columns[0::2]:
                    row.box(METAL1, c.left, -0.62, c.right, 0.0)
                    sources.append(c)
        source = row.box(METAL1, min(c.left for c in sources), -0.62, max(c.right for c in sources), -0.32)
    else:
        half = min(0.3, lowest / 2 - 0.2)
        for unit, columns, fingers in placed:
            taps = columns if unit.dummy else columns[0::2]
            for c in taps:
                row.via1(c.center().x, lowest / 2)
            if unit.dummy:
                middle = tallest + 0.48
                for f in fingers:
                    row.box(POLY, f.left, unit.finger, f.right, middle + 0.1)
                    row.contact(f.center().x, middle)
                dummies.append(row.box(METAL1, columns[0].left, 0.0, columns[-1].right, middle + 0.13))
        source = row.hwire(METAL2, span[0] - 0.6, span[1] + 0.6, lowest / 2, 2 * half)
    top = tallest + 0.3 + len(order) * BAR_PITCH
    bottom = -1.3 if tracks is None else levels[nets[-1]] - 0.2
    trans = parent.place(row.cell, x, y, mirror)
    return Row(trans, gates, drains, source, dummies, db.DBox(0, bottom, width, top))


# Rails

def ptap_rail(kit, canvas, x0, x1, y):
    """Metal1 rail on a substrate tie strip, centred on y."""
    canvas.place(kit.cell("ptap1", w=um(x1 - x0), l=um(RAIL)), x0, y - RAIL / 2)
    return canvas.hwire(METAL1, x0, x1, y, RAIL_WIDTH)


def ntap_rail(kit, canvas, x0, x1, y):
    canvas.place(kit.cell("ntap1", w=um(x1 - x0), l=um(RAIL)), x0, y - RAIL / 2)
    return canvas.hwire(METAL1, x0, x1, y, RAIL_WIDTH)


# Columns of the upper part

class Levels:
    """Heights shared by every column, from the bottom of the pair actives."""

    def __init__(self, pair_finger, load_finger, low_finger):
        self.pair_top = pair_finger
        self.shield_low = pair_finger + 0.3 + 2 * BAR_PITCH + 0.3
        self.vp = self.shield_low + PITCH
        self.shield_high = self.vp + PITCH
        self.load_gate = self.shield_high + PITCH
        self.vdd = self.load_gate + 0.48 + load_finger + 1.6 + RAIL_WIDTH / 2
        self.low = -(low_finger + 2.5)
        self.vss = self.low - 1.6 - RAIL_WIDTH / 2


class Column:
    """A drawn column and what it leaves for the wiring around it."""

    def __init__(self, left, right, connectors, rows):
        self.left = left
        self.right = right
        self.connectors = connectors
        self.rows = rows


def connect(canvas, x, tracks):
    """A Metal3 connector at x through Metal2 tracks, each stretched to it."""
    for track in tracks:
        canvas.box(METAL2, min(track.left, x - 0.2), track.bottom, max(track.right, x + 0.2), track.top)
        canvas.via2(x, track.center().y, track.height())
    ys = [t.center().y for t in tracks]
    return canvas.vwire(METAL3, x, min(ys) - 0.2, max(ys) + 0.2)


def reach(canvas, strap, connector):
    """A gate strap stretched to a Metal3 connector, the connector stretched to the strap."""
    x, y = connector.center().x, strap.center().y
    canvas.box(METAL1, min(strap.left, x - 0.2), strap.bottom, max(strap.right, x + 0.2), strap.top)
    canvas.stack(x, y)
    if not connector.bottom < y < connector.top:
        canvas.vwire(METAL3, x, min(y - 0.2, connector.bottom), max(y + 0.2, connector.top))


def load_row(kit, canvas, name, x, levels, a, b, vdd):
    """PMOS loads on VP, mirrored so that their gate bar faces the VP line below."""
    units = abba(a, b, vdd)
    load = mos_row(kit, canvas, name, "pmos", units, x, levels.load_gate + 0.48 + units[1].finger, mirror=True)
    for strap in load.dummies + [load.source]:
        canvas.box(METAL1, strap.left, strap.bottom, strap.right, levels.vdd)
    strap = load.gates[a.nets[1]]
    for xv in (strap.left + 0.2, snap(strap.center().x)):
        canvas.vwire(METAL1, xv, levels.vp, strap.center().y, TRACK)
        canvas.via1(xv, levels.vp)
    return load


def tie_dummies(kit, canvas, row, below=None, rail=None):
    """Each dummy strap onto a substrate tie just under it, onto the dummy of the row below, or down
    to the VSS rail."""
    for k, strap in enumerate(row.dummies):
        if below is not None or rail is not None:
            bottom = below.dummies[k].top if below is not None else rail
            canvas.box(METAL1, strap.left, bottom, strap.right, strap.bottom)
            continue
        width = max(RAIL, snap(strap.width()))
        x0, y0 = snap(strap.center().x - width / 2), snap(strap.bottom - 0.15 - RAIL)
        canvas.place(kit.cell("ptap1", w=um(width), l=um(RAIL)), x0, y0)
        canvas.box(METAL1, strap.left, y0 + 0.1, strap.right, strap.bottom)


def tie_shields(canvas, row, levels):
    """The VSS lines beside VP tied to the right dummy of a pair row."""
    strap = row.dummies[-1]
    canvas.box(METAL1, strap.left, strap.top, strap.right, levels.shield_high + 0.15)
    for y in (levels.shield_low, levels.shield_high):
        canvas.via1(strap.center().x, y)


def resistor_pair(kit, canvas, a, b, x, y):
    """Two rppd resistors as A B B A between dummies, standing with their bodies from y up. Each is split
    into two of half the width in parallel where the kit's least width allows, else drawn whole as A B.
    Returns (device or None, lower head, upper head) for each, and the right edge."""
    split = min(a.w, b.w) / 2 >= 0.5
    plan = [None, a, b, b, a, None] if split else [None, a, b, None]
    cursor = x
    heads = []
    for device in plan:
        template = device or a
        width = template.w / 2 if split else template.w
        pcell = kit.cell("rppd", w=um(width), l=um(template.l), b="0")
        canvas.place(pcell, cursor, y)
        low, high = [h.moved(db.DVector(cursor, y)) for h in kit.boxes(pcell, METAL1)]
        if device is None:
            canvas.box(METAL1, low.left, low.bottom, low.left + 0.16, high.top)
        heads.append((device, low, high))
        cursor += width + 0.4 + RESISTOR_SPACE
    return heads, cursor - RESISTOR_SPACE


def draw_pullups(kit, canvas, resistors, x, levels, vdd):
    """Resistors from the outputs to VDD, standing above the VDD rail and outside the well. The lower
    heads take the outputs, so that the output wiring stays short, and the upper heads meet a VDD bar
    that comes down to the rail through the dummies. Returns a Metal2 track for each output, and the
    right edge."""
    outputs = {r.name: next(n for n in r.nets[:2] if n != vdd) for r in resistors}
    track_y = {net: snap(levels.vdd + RAIL_WIDTH / 2 + 0.45 + k * 0.8) for k, net in enumerate(outputs.values())}
    heads, right = resistor_pair(kit, canvas, *resistors, x, snap(max(track_y.values()) + 0.96))
    xs = {}
    for device, low, high in heads:
        if device is None:
            canvas.box(METAL1, low.left, low.top, low.right, levels.vdd)
            continue
        net = outputs[device.name]
        canvas.vwire(METAL1, low.center().x, track_y[net], low.top, 0.2)
        canvas.via1(low.center().x, track_y[net])
        xs.setdefault(net, []).append(low.center().x)
    canvas.box(METAL1, heads[0][2].left, heads[0][2].bottom, heads[-1][2].right, heads[0][2].top)
    return {net: canvas.hwire(METAL2, min(v) - 0.2, max(v) + 0.2, track_y[net]) for net, v in xs.items()}, right


def draw_stage(kit, canvas, cell, name, x, levels, nets):
    """An scl_buf: ABBA pair under ABBA loads, output connectors at its right side. Resistors in the
    cell, if any, are pull-ups from the outputs to VDD, drawn above the VDD rail."""
    parts = {key: device.renamed(nets) for key, device in cell.devices.items()}
    pair = mos_row(kit, canvas, f"{name}_pair", "nmos", abba(parts["xm1"], parts["xm2"], nets["VSS"]), x, 0.0,
                   base=levels.pair_top)
    load = load_row(kit, canvas, f"{name}_load", x, levels, parts["xl1"], parts["xl2"], nets["VDD"])
    tie_dummies(kit, canvas, pair)
    tie_shields(canvas, pair, levels)
    right = max(pair.box.right, load.box.right)
    outputs = [nets["OUTP"], nets["OUTN"]]
    tracks = {net: [pair.drains[net], load.drains[net]] for net in outputs}
    resistors = sorted((v for v in parts.values() if v.model == "rppd"), key=lambda v: v.name)
    if resistors:
        pullups, edge = draw_pullups(kit, canvas, resistors, x, levels, nets["VDD"])
        for net in outputs:
            tracks[net].append(pullups[net])
        right = max(right, edge)
    connectors = {net: connect(canvas, right + 0.6 + k * SPREAD, tracks[net]) for k, net in enumerate(outputs)}
    return Column(x, right + 0.6 + SPREAD, connectors, {"pair": pair, "load": load})


def draw_nand(kit, canvas, cell, name, x, levels, nets):
    """The stacked NAND: upper pair on L, lower pair on D below it, loads on top and pull-ups above
    the VDD rail if the cell has them."""
    parts = {key: device.renamed(nets) for key, device in cell.devices.items()}
    upper = mos_row(kit, canvas, f"{name}_upper", "nmos", abba(parts["xm1"], parts["xm2"], nets["VSS"]), x, 0.0,
                    base=levels.pair_top)
    lower = mos_row(kit, canvas, f"{name}_lower", "nmos", abba(parts["xm3"], parts["xm4"], nets["VSS"]), x,
                    levels.low)
    load = load_row(kit, canvas, f"{name}_load", x, levels, parts["xl1"], parts["xl2"], nets["VDD"])
    for above, below in zip(upper.dummies, lower.dummies):
        if abs(above.left - below.left) > 0.01 or abs(above.right - below.right) > 0.01:
            raise ValueError(f"{name}: the pair rows must have the same finger plan")
    tie_dummies(kit, canvas, lower, rail=levels.vss)
    tie_dummies(kit, canvas, upper, below=lower)
    tie_shields(canvas, upper, levels)

    # common node of the pairs
    middle = parts["xm1"].nets[2]
    xm = upper.source.center().x - 1.0
    canvas.stack(xm, upper.source.center().y)
    canvas.vwire(METAL3, xm, lower.drains[middle].bottom, upper.source.center().y)
    canvas.via2(xm, lower.drains[middle].center().y)

    right = max(upper.box.right, lower.box.right, load.box.right)
    y, yb = nets["Y"], nets["YB"]
    tracks = {y: [upper.drains[y], load.drains[y]], yb: [lower.drains[yb], upper.drains[yb], load.drains[yb]]}
    resistors = sorted((v for v in parts.values() if v.model == "rppd"), key=lambda v: v.name)
    if resistors:
        pullups, edge = draw_pullups(kit, canvas, resistors, x, levels, nets["VDD"])
        for net in (y, yb):
            tracks[net].append(pullups[net])
        right = max(right, edge)
    connectors = {net: connect(canvas, right + 0.6 + k * SPREAD, tracks[net]) for k, net in enumerate((y, yb))}
    return Column(x, right + 0.6 + SPREAD, connectors, {"pair": upper, "lower": lower, "load": load})


def drop(canvas, bar, tracks, offset=0.0):
    """A source bar down to the drain tracks of its tail on Metal3."""
    x = snap(bar.center().x + offset)
    for track in tracks:
        if not track.left + 0.2 < x < track.right - 0.2:
            raise ValueError("a tail node lies outside its tail's drain track")
        canvas.via2(x, track.center().y, track.height())
    canvas.stack(x, bar.center().y)
    canvas.vwire(METAL3, x, min(t.center().y for t in tracks) - 0.15, bar.center().y)


def draw_ingate(kit, canvas, cell, name, x, levels, nets):
    """Input gate: the shifted pair on rppd loads under the shift resistor, then the unshifted pair on
    pull-ups above the VDD rail, both ABBA rows on A and AB. Their VNF tails share one row in the lower
    rows, the larger split around the smaller."""
    parts = {key: device.renamed(nets) for key, device in cell.devices.items()}
    vdd, vss, gates = nets["VDD"], nets["VSS"], (nets["A"], nets["AB"])

    # roles from the netlist
    pairs, tails = {}, []
    for device in parts.values():
        if device.model != "sg13_lv_nmos":
            continue
        if device.nets[1] in gates:
            pairs.setdefault(device.nets[2], [None, None])[gates.index(device.nets[1])] = device
        else:
            tails.append(device)
    resistors = [v for v in parts.values() if v.model == "rppd"]
    outputs = {p.nets[0] for pair in pairs.values() for p in pair}
    pullups = sorted((r for r in resistors if vdd in r.nets[:2] and set(r.nets[:2]) & outputs), key=lambda r: r.name)
    shift = next(r for r in resistors if vdd in r.nets[:2] and r not in pullups)
    common = next(n for n in shift.nets[:2] if n != vdd)
    loads = sorted((r for r in resistors if common in r.nets[:2] and r is not shift), key=lambda r: r.name)
    shifted = next(s for s, p in pairs.items() if p[0].nets[0] in {n for r in loads for n in r.nets[:2]})
    plain = next(s for s in pairs if s != shifted)

    # shifted pair on its rppd loads
    pcell = kit.cell("rppd", w=um(shift.w), l=um(shift.l), b="0")
    x_vdd = snap(x + 0.3)
    finger = snap(pairs[shifted][0].w / pairs[shifted][0].ng)
    heads, edge = resistor_pair(kit, canvas, *loads, x_vdd + 0.6 + shift.w + 0.4 + RESISTOR_SPACE, snap(finger + 0.6))
    pair = mos_row(kit, canvas, f"{name}_shifted", "nmos", abba(*pairs[shifted], vss), snap(edge + 1.0), 0.0,
                   base=levels.pair_top)
    for device, low, high in heads:
        if device is not None:
            track = pair.drains[next(n for n in device.nets[:2] if n != common)]
            canvas.box(METAL2, low.center().x - 0.2, track.bottom, track.left, track.top)
            canvas.vwire(METAL1, low.center().x, track.center().y, low.top, 0.2)
            canvas.via1(low.center().x, track.center().y)
    y_shift = snap(heads[0][2].bottom - (shift.l + 0.13))
    canvas.place(pcell, x_vdd + 0.6, y_shift)
    low, high = [b.moved(db.DVector(x_vdd + 0.6, y_shift)) for b in kit.boxes(pcell, METAL1)]
    canvas.box(METAL1, high.left, high.bottom, heads[-1][2].right, high.top)
    canvas.box(METAL1, x_vdd - 0.15, low.bottom, low.right, low.top)
    canvas.vwire(METAL1, x_vdd, low.bottom, levels.vdd)
    tie_dummies(kit, canvas, pair)
    connectors = {}
    right = pair.box.right
    for k, device in enumerate(pairs[shifted]):
        connectors[device.nets[0]] = connect(canvas, right + 0.6 + k * SPREAD, [pair.drains[device.nets[0]]])

    # unshifted pair on pull-ups
    x_plain = snap(right + 0.6 + SPREAD + 1.0)
    second = mos_row(kit, canvas, f"{name}_plain", "nmos", abba(*pairs[plain], vss), x_plain, 0.0,
                     base=levels.pair_top)
    tie_dummies(kit, canvas, second)
    for net in gates:
        a, b = pair.gates[net], second.gates[net]
        canvas.box(METAL1, a.left, a.bottom, b.right, a.top)
    right = second.box.right
    pulls, edge = draw_pullups(kit, canvas, pullups, x_plain, levels, vdd)
    right = max(right, edge)
    for k, device in enumerate(pairs[plain]):
        net = device.nets[0]
        connectors[net] = connect(canvas, right + 0.6 + k * SPREAD, [second.drains[net], pulls[net]])

    # VNF tails in the lower rows
    big, small = sorted(tails, key=lambda t: -t.ng)
    units = halves(big)
    middle = Unit(small.w / small.ng, small.l, small.ng, small.nets[1], small.nets[0], small.nets[2])
    units = units[:1] + [middle] + units[1:]
    units = [dummy(units[0], vss)] + units + [dummy(units[0], vss)]
    centre = sum(unit_width(kit, "nmos", u) + GAP for u in units[:2]) + unit_width(kit, "nmos", units[2]) / 2
    x_tail = snap(second.source.center().x - centre)
    lower = mos_row(kit, canvas, f"{name}_tails", "nmos", units, x_tail, levels.low)
    tie_dummies(kit, canvas, lower, rail=levels.vss)
    canvas.box(METAL1, lower.source.left, lower.source.bottom, lower.source.right, levels.vss)
    drop(canvas, pair.source, [lower.drains[big.nets[0]]])
    drop(canvas, second.source, [lower.drains[small.nets[0]]])
    return Column(x, right + 0.6 + SPREAD, connectors, {"pair": pair, "plain": second, "tail": lower})


# Tail array

def centroid_plan(counts):
    """Slots of a two-row array of single-finger tail units, as {(row, column): net}.

    Slot (0, c) pairs with (1, n - 1 - c), its mirror through the centre, and each pair goes to one
    tail, dealt in turn along the row so that every tail spreads over the whole array. The last unit
    of a tail with an odd count goes to a pair next to the centre, which it shares with another odd
    tail, or with an empty slot."""
    total = sum(counts.values())
    columns = (total + 1) // 2
    odd = [net for net, n in counts.items() if n % 2]
    if len(odd) % 2:
        odd.append(None)
    by_distance = sorted(range(columns), key=lambda c: (abs(c - (columns - 1) / 2), c))
    centre = sorted(by_distance[: len(odd) // 2])
    plan = {}
    for c, a, b in zip(centre, odd[0::2], odd[1::2]):
        plan[(0, c)], plan[(1, columns - 1 - c)] = a, b
    need = {net: n // 2 for net, n in counts.items()}
    given = dict.fromkeys(counts, 0)
    rest = [c for c in range(columns) if c not in centre]
    for step, c in enumerate(rest, 1):
        net = max(need, key=lambda k: need[k] * step / len(rest) - given[k])
        given[net] += 1
        plan[(0, c)] = plan[(1, columns - 1 - c)] = net
    return columns, plan


class Array:
    def __init__(self, rows, vn, shields, box):
        self.rows = rows
        self.vn = vn
        self.shields = shields
        self.box = box


def draw_tails(kit, canvas, tails, reach_x, top, vss):
    """Every VN tail in one common-centroid array of two rows below y = top, drain tracks outside,
    gate bars facing the VN line between the rows. tails is {drain net: device}, and the drain tracks
    cover reach_x, where the tail nodes come down. VN leaves at the left end between its shields."""
    columns, plan = centroid_plan({net: device.ng for net, device in tails.items()})
    nets = list(tails)
    template = next(iter(tails.values()))
    gate = template.nets[1]
    unit = Unit(template.w / template.ng, template.l, 1, gate, vss, vss)
    width = (columns + 2) * (unit_width(kit, "nmos", unit) + GAP) - GAP
    x = snap((reach_x[0] + reach_x[1] - width) / 2)
    span = (min(0.0, snap(reach_x[0] - x - 0.3)), max(width, snap(reach_x[1] - x + 0.3)))
    rows = []
    for r in (0, 1):
        units = []
        for c in range(columns):
            net = plan[(r, c)]
            device = tails.get(net)
            units.append(Unit(device.w / device.ng, device.l, 1, gate, net, vss) if device else None)
        end = dummy(Unit(template.w / template.ng, template.l, 1, gate, vss, vss), vss)
        rows.append([end] + units + [end])

    finger = max(u.finger for row in rows for u in row if u)
    reach_out = 0.55 + (len(nets) - 1) * 0.5 + 0.13
    y1 = snap(top - 0.4 - reach_out)
    strap1 = y1 - finger - 0.48
    strap0 = strap1 - 4 * PITCH
    y0 = strap0 - finger - 0.48
    upper = mos_row(kit, canvas, "tails_upper", "nmos", rows[1], x, y1, mirror=True, tracks=nets, span=span)
    lower = mos_row(kit, canvas, "tails_lower", "nmos", rows[0], x, y0, tracks=nets, span=span)

    # VN line and VSS shields
    y_vn = strap1 - 2 * PITCH
    vn = canvas.hwire(METAL2, x, x + width, y_vn, WIRE)
    left, right = x + span[0] - 0.9, x + span[1] + 0.9
    shields = [canvas.hwire(METAL2, left - 0.4, right + 0.4, y, WIRE) for y in (y_vn - PITCH, y_vn + PITCH)]
    bar = lower.gates[gate]
    for xv in [bar.left + 0.3 + k * 10.0 for k in range(int((bar.width() - 0.6) / 10.0) + 1)] + [bar.right - 0.3]:
        canvas.vwire(METAL1, xv, strap0, strap1, TRACK)
        canvas.via1(xv, y_vn)
    bottom = y0 - reach_out - 0.4 - RAIL_WIDTH / 2
    ptap_rail(kit, canvas, left - 1.0, right + 1.0, bottom)
    ends = [(right, bottom, top + RAIL_WIDTH / 2), (left, bottom, y_vn - PITCH),
            (left, y_vn + PITCH, top + RAIL_WIDTH / 2)]
    for xe, ya, yb in ends:
        canvas.vwire(METAL2, xe, ya, yb, 0.8)
    for xe, y in ((left, bottom), (right, bottom), (left, top + 0.45), (right, top + 0.45)):
        canvas.via1(xe, y)
    return Array({"upper": upper, "lower": lower}, vn, shields,
                 db.DBox(left - 1.0, bottom - RAIL_WIDTH / 2, right + 1.0, top))


def shielded(canvas, points, width, offset):
    """A Metal2 line along a path of right angles, with a VSS line on each side at offset."""
    points = [db.DPoint(*p) for p in points]
    normals = []
    for a, b in zip(points, points[1:]):
        d = b - a
        normals.append(db.DVector(-d.y / d.length(), d.x / d.length()))
    layer = canvas.layout.layer(*METAL2)
    canvas.cell.shapes(layer).insert(db.DPath(points, width).polygon())
    for side in (offset, -offset):
        moved = [points[0] + normals[0] * side]
        moved += [points[k] + (normals[k - 1] + normals[k]) * side for k in range(1, len(points) - 1)]
        moved.append(points[-1] + normals[-1] * side)
        canvas.cell.shapes(layer).insert(db.DPath(moved, width).polygon())


# Core

def draw_columns(kit, canvas, cells, levels):
    """Replicas, input gate, delay line and NAND from left to right. Returns the columns by instance,
    the tails with the points where their nodes come down, and the core ports found on the way."""
    instances = cells["core"].devices
    by_model = {}
    for instance in sorted(instances.values(), key=lambda i: i.name):
        by_model.setdefault(instance.model, []).append(instance)
    supplies = ("VDD", "VSS")
    replicas = [i for i in by_model["scl_buf"] if i.nets[0] in supplies]
    line = [i for i in by_model["scl_buf"] if i.nets[0] not in supplies]
    ingate, nand = by_model["ingate"][0], by_model["scl_nand"][0]
    order = replicas + [ingate] + line + [nand]

    x = 0.0
    columns, tails, drops, ports = {}, {}, {}, {}
    previous = None
    for instance in order:
        cell = cells[instance.model]
        name = instance.name[1:]
        nets = cell.nets(instance, name)
        if instance is ingate:
            column = draw_ingate(kit, canvas, cell, name, x, levels, nets)
            for port in ("A", "AB"):
                ports[nets[port]] = (METAL1, column.rows["pair"].gates[nets[port]])
        elif instance is nand:
            column = draw_nand(kit, canvas, cell, name, x, levels, nets)
            for port in ("L", "LB"):
                reach(canvas, column.rows["pair"].gates[nets[port]], previous.connectors[nets[port]])
            for port in ("Y", "YB"):
                ports[nets[port]] = (METAL3, column.connectors[nets[port]])
            drops[nets["CS"]] = column.rows["lower"].source, 1.0
        else:
            column = draw_stage(kit, canvas, cell, name, x, levels, nets)
            pair = column.rows["pair"]
            if instance in line:
                for port in ("INP", "INN"):
                    reach(canvas, pair.gates[nets[port]], previous.connectors[nets[port]])
            else:
                # replica inputs held at the rails
                for port, rail_y in (("INP", levels.vdd), ("INN", levels.vss)):
                    strap = pair.gates[nets[port]]
                    xt = strap.left + 0.3
                    canvas.stack(xt, strap.center().y)
                    canvas.vwire(METAL3, xt, strap.center().y, rail_y)
                    canvas.stack(xt, rail_y)
            drops[nets["CS"]] = pair.source, 0.0
        if "xt" in cell.devices and instance is not ingate:
            tails[nets["CS"]] = cell.devices["xt"].renamed(nets)
        columns[instance.name] = column
        previous = column
        x = column.right + 1.0
    return order, columns, tails, drops, ports


def place_bias(layout, canvas, east, y_vn):
    """The replica_bias cell with its east edge at x = east and its VN port level with y_vn.
    Returns its ports as (layer, DBox) in the core's coordinates."""
    cell, found = draw_replica_bias(layout)
    ports = {}
    for net, (spec, box) in found.items():
        ports[net] = (tuple(spec), box.to_dtype(layout.dbu) if isinstance(box, db.Box) else box)
    dx = snap(east - max(b.right for _, b in ports.values()))
    dy = snap(y_vn - ports["VN"][1].center().y)
    canvas.place(cell, dx, dy)
    return {net: (spec, box.moved(db.DVector(dx, dy))) for net, (spec, box) in ports.items()}


def draw_core(layout):
    kit = Kit(layout)
    canvas = Canvas(layout, layout.create_cell("core"))
    cells = read_cells("core", "ingate", "scl_buf", "scl_nand")

    def finger(model, name):
        device = cells[model].devices[name]
        return snap(device.w / device.ng)

    levels = Levels(max(finger("scl_buf", "xm1"), finger("scl_nand", "xm1"), finger("ingate", "xm1")),
                    max(finger("scl_buf", "xl1"), finger("scl_nand", "xl1")),
                    max(finger("scl_nand", "xm3"), finger("ingate", "xt")))
    order, columns, tails, drops, ports = draw_columns(kit, canvas, cells, levels)
    ingate = next(i for i in order if i.model == "ingate")
    nand = order[-1]
    replicas = [i for i in order if i.model == "scl_buf" and i.nets[0] == "VDD"]
    gate_nets = cells["ingate"].nets(ingate, "in")
    left = columns[order[0].name].rows["pair"].box.left
    right = columns[nand.name].right

    # D and DB to the NAND lower pair
    lower = columns[nand.name].rows["lower"]
    for net in nand.nets[2:4]:
        strap = lower.gates[net]
        connector = columns[ingate.name].connectors[net]
        x, y = connector.center().x, strap.center().y
        canvas.vwire(METAL3, x, y - 0.2, connector.top)
        canvas.via2(x, y)
        canvas.hwire(METAL2, x - 0.2, strap.left + 0.35, y)
        canvas.via1(strap.left + 0.2, y)

    # The well stops short of the input gate, whose rppd must lie on the substrate.
    apart = columns[ingate.name]
    for x0, x1 in ((left, apart.left - 2.0), (apart.right + 1.0, right)):
        canvas.box(NWELL, x0 - 1.0, levels.load_gate - 0.2, x1 + 1.0, levels.vdd)

    # tail array
    points = [bar.center().x + offset for bar, offset in drops.values()]
    array = draw_tails(kit, canvas, tails, (min(points), max(points)), levels.vss - RAIL_WIDTH / 2, "VSS")
    for net, (bar, offset) in drops.items():
        drop(canvas, bar, [array.rows["upper"].drains[net], array.rows["lower"].drains[net]], offset)

    # bias block
    y_vn = array.vn.center().y
    vp_x = snap(min(left, array.box.left) - 2.0)
    east = vp_x - 5.0
    bias = place_bias(layout, canvas, east, y_vn)

    # shielded VN and VP
    canvas.hwire(METAL2, east - 0.5, array.vn.left + 0.2, y_vn, WIRE)
    for shield in array.shields:
        canvas.box(METAL2, east + 0.3, shield.bottom, shield.left + 0.2, shield.top)
    y_vss = bias["VSS"][1].center().y
    y_shield = min((s.center().y for s in array.shields), key=lambda y: abs(y - y_vss))
    canvas.hwire(METAL2, east - 0.5, east + 0.6, y_vss, WIRE)
    canvas.vwire(METAL2, east + 0.45, min(y_vss, y_shield) - 0.15, max(y_vss, y_shield) + 0.15)
    y_vp = bias["VP"][1].center().y
    canvas.hwire(METAL2, east - 0.5, east + 0.5, y_vp, WIRE)
    shielded(canvas, [(east + 0.3, y_vp), (vp_x, y_vp), (vp_x, levels.vp), (right, levels.vp)], WIRE, PITCH)

    # VDD, VNF and REP rise on Metal3 beside the VP line and cross it.
    vnf_strap = columns[ingate.name].rows["tail"].gates[gate_nets["VNF"]]
    rep = replicas[0].nets[3]
    y_rep = levels.low + 0.6
    if vnf_strap.center().y < y_rep + 0.6:
        raise ValueError("VNF must cross the channel above REP")
    reps = [columns[i.name].connectors[rep] for i in replicas]
    targets = {"VDD": levels.vdd, "VNF": vnf_strap.center().y, "REP": y_rep}
    x_join = vp_x + 1.4
    for k, (net, y_to) in enumerate(targets.items()):
        x_rise = east + 0.8 + k
        y_from = bias[net][1].center().y
        canvas.hwire(METAL2, east - 0.5, x_rise + 0.2, y_from)
        canvas.via2(x_rise, y_from)
        canvas.vwire(METAL3, x_rise, y_from - 0.2, y_to + 0.15)
        if net == "VDD":
            canvas.stack(x_rise, y_to)
            continue
        canvas.hwire(METAL3, x_rise - 0.15, x_join + 0.15, y_to, WIRE)
        canvas.via2(x_join, y_to)
    canvas.hwire(METAL2, x_join - 0.2, vnf_strap.left + 0.35, targets["VNF"])
    canvas.via1(vnf_strap.left + 0.2, targets["VNF"])
    canvas.hwire(METAL2, x_join - 0.2, reps[-1].center().x + 0.2, y_rep)
    for connector in reps:
        canvas.vwire(METAL3, connector.center().x, y_rep - 0.2, connector.top)
        canvas.via2(connector.center().x, y_rep)

    # rails
    x_end = max(right, array.box.right) + 1.0
    vdd = ntap_rail(kit, canvas, east + 0.3, x_end, levels.vdd)
    vss = ptap_rail(kit, canvas, east + 0.3, x_end, levels.vss)

    # port labels
    for net in ("IBIAS", "TRIM2", "TRIM1", "TRIM0", "IDRV"):
        ports[net] = bias[net]
    ports["VP"] = (METAL2, db.DBox(right - 1.0, levels.vp - 0.15, right, levels.vp + 0.15))
    ports["VN"] = (METAL2, array.vn)
    ports["VDD"] = (METAL1, vdd)
    ports["VSS"] = (METAL1, vss)
    for net, (spec, box) in ports.items():
        canvas.box(spec, box.left, box.bottom, box.right, box.top)
        canvas.label(spec, net, box)
    return canvas.cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core(layout)
    target = ROOT / "build" / "gds" / "core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = cell.dbbox()
    print(f"wrote {target.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
