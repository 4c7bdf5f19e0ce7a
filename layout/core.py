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
from replica_bias import (ACTIV, CONT, EAST_PORTS, METAL1, METAL2, METAL3, NWELL, PORT_PITCH,
                          VIA1, VIA2, draw_replica_bias, snap, to_um)
from replica_bias import GATPOLY as POLY

# pin and text layers
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Heights in um from the top of the pair actives, which every column shares
SHIELD_LOW, VP_Y = 2.2, 2.8         # VP line with a VSS line 0.6 um to each side
LOAD_BOTTOM = 4.56                  # PMOS load actives
LOW_TRACK = 4.35                    # load track under the load actives
RES_BOTTOM = 5.84                   # rppd bodies
SOURCE_DEPTH = 1.1                  # source track of a pair under its lower bar
TRACK = 0.26
WIRE = 0.3
GAP = 0.3                           # active to active between PCells of a row
JOG = 0.6                           # Metal3 jogs between columns
RES_GAP = 0.36                      # rppd to rppd, their implants merge
DUMMY_GAP = 0.4                     # rppd to its end stripes
TAIL_PITCH = 0.75                   # tail drain tracks


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# Netlist reading

class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model = name, nets, model
        self.w = to_um(params["w"]) if "w" in params else None
        self.l = to_um(params["l"]) if "l" in params else None
        self.ng = int(params.get("ng", "1"))

    def renamed(self, mapping):
        copy = Device(self.name, [mapping.get(n, n) for n in self.nets], self.model, {})
        copy.w, copy.l, copy.ng = self.w, self.l, self.ng
        return copy

    @property
    def finger(self):
        return snap(self.w / self.ng)


class Subcircuit:
    def __init__(self, ports):
        self.ports = ports
        self.devices = {}

    def parts(self, instance):
        """Devices of an instance on the parent's nets, inner nets prefixed by the instance name."""
        prefix = instance.name[1:]
        mapping = dict(zip(self.ports, instance.nets))
        for device in self.devices.values():
            for net in device.nets:
                mapping.setdefault(net, f"{prefix}_{net}")
        return {key: device.renamed(mapping) for key, device in self.devices.items()}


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
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.made = {}

    def box(self, spec, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*spec)).insert(shape)
        return shape

    def hwire(self, spec, x0, x1, y, width=TRACK):
        return self.box(spec, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, spec, x, y0, y1, width=WIRE):
        return self.box(spec, x - width / 2, y0, x + width / 2, y1)

    def square(self, spec, x, y, half):
        x, y = snap(x), snap(y)
        return self.box(spec, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.08)
        self.square(POLY, x, y, 0.15)
        self.square(METAL1, x, y, 0.13)

    def via1(self, x, y, height=TRACK):
        x, y = snap(x), snap(y)
        self.square(VIA1, x, y, 0.095)
        self.box(METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box(METAL2, x - 0.145, y - height / 2, x + 0.145, y + height / 2)

    def via2(self, x, y, height=TRACK):
        x, y = snap(x), snap(y)
        self.square(VIA2, x, y, 0.095)
        self.box(METAL2, x - 0.145, y - height / 2, x + 0.145, y + height / 2)
        self.box(METAL3, x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def stack(self, x, y):
        # the Metal2 pad alone must meet the least area
        self.via1(x, y)
        self.via2(x, y)
        self.square(METAL2, x, y, 0.19)

    def jog(self, x, y0, y1, low="via2", high="via2", width=WIRE):
        """A Metal3 line at x from y0 to y1, ending in a via2 or a via stack."""
        for y, end in ((y0, low), (y1, high)):
            self.stack(x, y) if end == "stack" else self.via2(x, y)
        return self.vwire(METAL3, x, min(y0, y1) - 0.145, max(y0, y1) + 0.145, width)

    def label(self, spec, net, shape):
        self.cell.shapes(self.layout.layer(*PIN[spec])).insert(shape)
        text = db.DText(net, db.DTrans(shape.center().x, shape.center().y))
        self.cell.shapes(self.layout.layer(*TEXT[spec])).insert(text)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.made[key]

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    def boxes(self, child, spec, x, y):
        index = self.layout.find_layer(*spec)
        found = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
                 for s in child.shapes(index).each() if s.is_box()}
        return sorted(db.DBox(*b).moved(db.DVector(x, y)) for b in found)


class Heights:
    """The load track over the load actives and the VDD rail, set by the tallest load finger."""

    def __init__(self, finger):
        self.tracks = (LOW_TRACK, snap(LOAD_BOTTOM + finger + 0.19))
        self.vdd = snap(self.tracks[1] + 0.8)


# Transistor rows

class Finger:
    def __init__(self, drain, gate, source):
        self.drain, self.gate, self.source = drain, gate, source


def abba(a, b):
    """Fingers of two devices as A B B A; with an odd count the larger halves go first."""
    def halves(device):
        first = (device.ng + 1) // 2
        finger = Finger(*device.nets[:3])
        return [finger] * first, [finger] * (device.ng - first)
    a1, a2 = halves(a)
    b1, b2 = halves(b)
    return a1 + b1 + b2 + a2


def interleave(a, b):
    """Fingers of two devices as A BB AA BB ... with a single finger at each end. The centroids are equal for
    even counts and 1/n of a finger pitch apart for odd counts n, which is the least any single row allows."""
    fingers = {a: Finger(*a.nets[:3]), b: Finger(*b.nets[:3])}
    left = {a: a.ng, b: b.ng}
    order, device, run = [], a, 1
    while left[a] or left[b]:
        take = min(run, left[device])
        order += [fingers[device]] * take
        left[device] -= take
        device, run = (b if device is a else a), 2
    return order


def chain(fingers):
    """Diffusion segments [(column nets, fingers)]: neighbours share a column where their nets allow it."""
    def grow(start, first):
        columns = [start, first.drain if start == first.source else first.source]
        for finger in fingers[len(done) + 1:]:
            if columns[-1] not in (finger.source, finger.drain):
                break
            columns.append(finger.drain if columns[-1] == finger.source else finger.source)
        return columns

    segments, done = [], []
    while len(done) < len(fingers):
        first = fingers[len(done)]
        columns = max((grow(first.source, first), grow(first.drain, first)), key=len)
        taken = fingers[len(done):len(done) + len(columns) - 1]
        segments.append((columns, taken))
        done += taken
    return segments


class Row:
    """A drawn row: its columns as (Metal1 box, net), its fingers as (poly box, gate net), its active span."""

    def __init__(self):
        self.columns, self.fingers = [], []
        self.x0 = self.x1 = None
        self.bottom = self.top = None

    def of(self, net):
        return [box for box, n in self.columns if n == net]


def draw_row(canvas, kind, segments, x, top, finger, length):
    """Segments left to right with the tops of their actives at y = top."""
    row = Row()
    row.x0, row.top, row.bottom = x, top, snap(top - finger)
    for columns, fingers in segments:
        ng = len(fingers)
        pcell = canvas.pcell(kind, w=um(finger * ng), l=um(length), ng=str(ng))
        metal = [b for b in canvas.boxes(pcell, METAL1, x, row.bottom) if b.height() >= finger - 0.01]
        poly = canvas.boxes(pcell, POLY, x, row.bottom)
        if len(metal) != ng + 1 or len(poly) != ng:
            raise RuntimeError(f"unexpected {kind} PCell for {ng} fingers")
        canvas.place(pcell, x, row.bottom)
        row.columns += list(zip(metal, columns))
        row.fingers += [(p, f.gate) for p, f in zip(poly, fingers)]
        x = max(b.right for b in canvas.boxes(pcell, ACTIV, x, 0.0))
        row.x1 = x
        x += GAP
    return row


def gate_bar(canvas, row, net, side, gap=0.3, ends=False):
    """A poly bar joining the fingers of a gate net, gap above (side +1) or below (side -1) the row. It gets
    a Metal1 strap over its contacts, or with ends a contact beyond each end of the row only, so that
    Metal1 can cross it. Returns the strap, or the two end pads."""
    edge = row.top if side > 0 else row.bottom
    near = edge + side * gap
    far, middle = near + side * 0.36, near + side * 0.18
    fingers = [poly for poly, gate in row.fingers if gate == net]
    for poly in fingers:
        canvas.box(POLY, poly.left, poly.top if side > 0 else poly.bottom, poly.right, near)
    if ends:
        xs = (row.x0 - 0.45, row.x1 + 0.45)
        canvas.box(POLY, xs[0] - 0.15, near, xs[1] + 0.15, far)
        pads = []
        for xc in xs:
            canvas.contact(xc, middle)
            pads.append(canvas.box(METAL1, xc - 0.13, middle - 0.18, xc + 0.13, middle + 0.18))
        return pads
    for poly in fingers:
        canvas.contact(poly.center().x, middle)
    canvas.box(POLY, fingers[0].left, near, fingers[-1].right, far)
    return canvas.hwire(METAL1, fingers[0].left - 0.08, fingers[-1].right + 0.08, middle)


def drain_tracks(canvas, row, levels, width=TRACK):
    """A Metal2 track at each level {net: y} over the row, with a via on every column of the net."""
    tracks = {}
    for net, y in levels.items():
        xs = [box.center().x for box in row.of(net)]
        for xc in xs:
            canvas.via1(xc, y)
        tracks[net] = canvas.hwire(METAL2, min(xs) - 0.2, max(xs) + 0.2, y, width)
    return tracks


def straps(canvas, row, net, y):
    """Every column of a net in Metal1 up or down to y."""
    for box in row.of(net):
        canvas.box(METAL1, box.left, box.bottom if y < box.bottom else box.top, box.right, y)


def dummies(canvas, row, length, pad, end, via=False):
    """A poly stripe beside each end of the row, with no active under it, contacted at y = pad and tied on
    Metal1 to y = end, through a via there if via. Magic extracts these as wire, so they cost the
    simulation nothing."""
    for inner, outward in ((row.x0 - 0.07, -1), (row.x1 + 0.07, 1)):
        outer = inner + outward * length
        canvas.box(POLY, inner, min(row.bottom, pad - 0.15), outer, max(row.top, pad + 0.15))
        middle = outer + outward * 0.2
        canvas.box(POLY, inner, pad - 0.15, middle + outward * 0.15, pad + 0.15)
        canvas.square(CONT, middle, pad, 0.08)
        canvas.box(METAL1, middle - 0.13, min(pad, end) - 0.13, middle + 0.13, max(pad, end) + 0.13)
        if via:
            canvas.via1(middle, end)


# Resistors

def resistors(canvas, devices, x, bottom):
    """rppd standing from y = bottom with the upper heads joined on Metal1. A matched pair is drawn as
    A B B A halves where the kit's width allows, between poly stripes tied to the upper heads.
    Returns the lower heads as (net, box), the upper bar and the right edge."""
    if len(devices) == 2 and min(d.w for d in devices) / 2 >= 0.5:
        a, b = devices
        plan = [(a, a.w / 2), (b, b.w / 2), (b, b.w / 2), (a, a.w / 2)]
    else:
        plan = [(d, d.w) for d in devices]
    ends = len(devices) == 2
    top = bottom + plan[0][0].l
    side = plan[0][1]
    cursor = x + (side + DUMMY_GAP if ends else 0.0)
    heads = []
    for device, width in plan:
        pcell = canvas.pcell("rppd", w=um(width), l=um(device.l), b="0")
        canvas.place(pcell, cursor, bottom)
        low = min(canvas.boxes(pcell, METAL1, cursor, bottom), key=lambda b: b.bottom)
        heads.append((device.nets[1], low))
        cursor += width + RES_GAP
    right = cursor - RES_GAP
    centres = [x + side / 2, right + DUMMY_GAP + side / 2] if ends else []
    for xc in centres:
        canvas.box(POLY, xc - side / 2, bottom, xc + side / 2, top + 0.43)
        canvas.contact(xc, top + 0.28)
    left = centres[0] if ends else heads[0][1].center().x
    end = centres[-1] if ends else heads[-1][1].center().x
    bar = canvas.box(METAL1, min(left - 0.13, heads[0][1].left), top + 0.13, max(end + 0.13, heads[-1][1].right),
                     top + 0.43)
    return heads, bar, right + (DUMMY_GAP + side if ends else 0.0)


# Columns

class Column:
    def __init__(self, **parts):
        self.__dict__.update(parts)


def pair(canvas, a, b, x, order, width=TRACK):
    """An ABBA pair under y = 0, the inner fingers' bar above it and the outer fingers' bar below it, so that
    neither gate runs far over the field. order names the outputs on the upper and the lower Metal2 track.
    The sources are joined on Metal2 under the lower bar. Returns the row, the gate pads by net, the
    tracks and the source track."""
    row = draw_row(canvas, "nmos", chain(abba(a, b)), x, 0.0, a.finger, a.l)
    bars = {b.nets[1]: [gate_bar(canvas, row, b.nets[1], 1)],
            a.nets[1]: gate_bar(canvas, row, a.nets[1], -1, 0.4, ends=True)}
    tracks = drain_tracks(canvas, row, {order[0]: -0.25, order[1]: snap(0.25 - a.finger)}, width)
    y = snap(row.bottom - SOURCE_DEPTH)
    sources = row.of(a.nets[2])
    straps(canvas, row, a.nets[2], y - 0.105)
    for box in sources:
        canvas.via1(box.center().x, y)
    source = canvas.hwire(METAL2, sources[0].center().x - 0.2, sources[-1].center().x + 0.2, y, width)
    dummies(canvas, row, a.l, SHIELD_LOW - 0.3, SHIELD_LOW, via=True)
    return row, bars, tracks, source


def loads(canvas, pmos, rppd, x, outputs, heights, width=TRACK, pattern=abba):
    """PMOS loads on VP, if any, and rppd beside them, with the outputs on Metal2 at the load track
    heights. Returns the tracks by net, the lower heads, the resistors' upper bar and the right edge."""
    levels = dict(zip(outputs, heights.tracks))
    vdd = heights.vdd
    xs = {net: [] for net in outputs}
    right = x
    if pmos:
        a, b = pmos
        row = draw_row(canvas, "pmos", chain(pattern(a, b)), x + 0.75, LOAD_BOTTOM + a.finger, a.finger, a.l)
        gate = gate_bar(canvas, row, a.nets[1], -1, 0.6)
        for xv in (gate.left + 0.2, gate.right - 0.2):
            canvas.vwire(METAL1, xv, VP_Y, gate.center().y, TRACK)
            canvas.via1(xv, VP_Y)
        straps(canvas, row, "VDD", vdd - 0.5)
        for net in outputs:
            straps(canvas, row, net, levels[net] + (0.105 if levels[net] > LOAD_BOTTOM else -0.105))
            for box in row.of(net):
                canvas.via1(box.center().x, levels[net])
                xs[net].append(box.center().x)
        dummies(canvas, row, a.l, vdd - 0.62, vdd - 0.4)
        well = (x, row.x1 + 0.75)
        canvas.box(NWELL, well[0], VP_Y + 0.65, well[1], vdd + 0.75)
        canvas.place(canvas.pcell("ntap1", w=um(snap(well[1] - well[0] - 0.6)), l="0.78u"), well[0] + 0.3,
                     vdd - 0.39)
        right = well[1] + 0.6
    heads, bar, edge = resistors(canvas, rppd, right, RES_BOTTOM)
    for net, low in heads:
        if net in levels:
            canvas.box(METAL1, low.center().x - 0.1, min(levels[net] - 0.105, low.bottom), low.center().x + 0.1,
                       max(levels[net] + 0.105, low.top))
            canvas.via1(low.center().x, levels[net])
            xs[net].append(low.center().x)
    tracks = {net: canvas.hwire(METAL2, min(v) - 0.2, max(v) + 0.2, levels[net], width) for net, v in xs.items()}
    return tracks, heads, bar, edge


def vdd_tie(canvas, bar, x, vdd):
    """Upper resistor heads down to the VDD rail at y = vdd on Metal2 at x."""
    canvas.box(METAL1, bar.left, bar.bottom, x + 0.2, bar.top)
    canvas.via1(x, bar.center().y)
    canvas.vwire(METAL2, x, vdd, bar.center().y)
    canvas.via1(x, vdd)


def draw_column(canvas, a, b, pmos, rppd, x, order, heights, width=TRACK, levels=None):
    """A pair with its loads above, as in scl_buf and in each half of the input gate. width is that of the
    output and source tracks."""
    row, bars, tracks, source = pair(canvas, a, b, x, order, width)
    load_tracks, _, bar, edge = loads(canvas, pmos, rppd, x, levels or order, heights, width)
    right = max(row.x1, edge)
    if rppd[0].nets[0] == "VDD":
        vdd_tie(canvas, bar, right + 0.3, heights.vdd)
        right += 0.6
    return Column(x0=x, right=right, row=row, bars=bars, tracks=tracks, loads=load_tracks, top=bar, source=source)


def riser(canvas, x, pair_track, load_track, width=WIRE):
    """An output from its pair track up to its load track on Metal3."""
    for track in (pair_track, load_track):
        canvas.box(METAL2, min(track.left, x - 0.2), track.bottom, max(track.right, x + 0.2), track.top)
    return canvas.jog(x, pair_track.center().y, load_track.center().y, width=width)


def reach(canvas, pads, x):
    """The gate pad nearest to x stretched to x on Metal1."""
    pad = min(pads, key=lambda p: abs(p.center().x - x))
    canvas.box(METAL1, min(pad.left, x - 0.2), pad.bottom, max(pad.right, x + 0.2), pad.top)
    return pad.center().y


def link(canvas, tracks, bars, order, x):
    """Outputs to the gates of the neighbouring column in the gap between them: order names the nets for
    the inner and the outer fingers, whose jogs go at x and at x + JOG."""
    for k, net in enumerate(order):
        xj = snap(x + k * JOG)
        track = tracks[net]
        canvas.box(METAL2, min(track.left, xj - 0.2), track.bottom, max(track.right, xj + 0.2), track.top)
        canvas.jog(xj, track.center().y, reach(canvas, bars[net], xj), high="stack")


def ties(canvas, bars, order, x, levels, rail):
    """Gates to fixed levels {net: y} on Metal3, the inner fingers' jog at x and the outer's at x + JOG.
    A jog ends on a Metal1 rail if rail is true, else on a Metal2 line."""
    for k, net in enumerate(order):
        xj = snap(x + k * JOG)
        canvas.jog(xj, reach(canvas, bars[net], xj), levels[net], low="stack", high="stack" if rail else "via2")


def draw_bleed(canvas, device, x, drain_y, rail):
    """The CU bleed between the two pairs: its drain down to the CU track at y = drain_y, its sources down
    to the VSS rail and its gate bar above. Returns the row and the gate strap."""
    drain, gate, source = device.nets[:3]
    row = draw_row(canvas, "nmos", chain([Finger(drain, gate, source)] * device.ng), x, 0.0, device.finger,
                   device.l)
    strap = gate_bar(canvas, row, gate, 1)
    straps(canvas, row, drain, drain_y - 0.105)
    for box in row.of(drain):
        canvas.via1(box.center().x, drain_y)
    straps(canvas, row, source, rail)
    return row, strap


def draw_nand(canvas, parts, x, heights, rail):
    """The NAND as its upper pair (on L) and its lower pair (on D) side by side, loads above both, and the
    CU bleed between the pairs. The bleed's gate waits for VN at the returned point."""
    y, yb, cu = parts["xm1"].nets[0], parts["xm2"].nets[0], parts["xm1"].nets[2]
    upper, bars, tracks, source = pair(canvas, parts["xm1"], parts["xm2"], x, (yb, y))
    bleed, strap = draw_bleed(canvas, parts["xb"], snap(upper.x1 + 1.2), source.center().y, rail)
    xj = snap(bleed.x1 + 0.9)
    lower, lower_bars, lower_tracks, lower_source = pair(canvas, parts["xm3"], parts["xm4"], xj + JOG, (yb, cu))
    # common node of the pairs
    canvas.box(METAL2, source.left, source.bottom, xj + 0.2, source.top)
    canvas.box(METAL2, xj - 0.2, lower_tracks[cu].bottom, lower_tracks[cu].right, lower_tracks[cu].top)
    canvas.jog(xj, source.center().y, lower_tracks[cu].center().y)
    canvas.box(METAL2, tracks[yb].left, tracks[yb].bottom, lower_tracks[yb].right, tracks[yb].top)

    # Y takes the upper load track and the longer riser, and YB rises at the upper pair's right end,
    # because YB already carries the lower pair's drains.
    load_tracks, _, bar, edge = loads(canvas, [parts["xl1"], parts["xl2"]], [parts["xr1"], parts["xr2"]], x,
                                      (yb, y), heights, pattern=interleave)
    right = max(lower.x1, edge)
    vdd_tie(canvas, bar, right + 0.3, heights.vdd)
    outputs = {y: riser(canvas, x + 0.25, tracks[y], load_tracks[y]),
               yb: riser(canvas, upper.x1 - 0.25, tracks[yb], load_tracks[yb])}
    return Column(x0=x, right=right + 0.6, bars=bars, lower_bars=lower_bars, outputs=outputs,
                  sources={parts["xm3"].nets[2]: lower_source},
                  bleed_gate=(snap((bleed.x0 + bleed.x1) / 2), strap.center().y))


# Tail row

def mirror_plan(counts):
    """Slots of a row of single tail fingers, mirror-symmetric about its centre: each tail takes pairs of
    slots dealt in turn from the ends inwards, and a tail with an odd count takes the centre."""
    total = sum(counts.values())
    odd = [net for net, n in counts.items() if n % 2]
    if len(odd) != total % 2:
        raise ValueError("only one tail may have an odd finger count")
    slots = [None] * total
    if odd:
        slots[total // 2] = odd[0]
    need = {net: n // 2 for net, n in counts.items()}
    given = dict.fromkeys(counts, 0)
    half = total // 2
    for step in range(1, half + 1):
        net = max(need, key=lambda k: need[k] * step / half - given[k])
        given[net] += 1
        slots[step - 1] = slots[total - step] = net
    return slots


def tail_segments(slots, gate):
    """Neighbouring fingers share their source in pairs from the centre outwards, mirrored about the centre,
    whose finger stands alone if the count is odd."""
    total, half = len(slots), len(slots) // 2
    cuts = ([0] if half % 2 else []) + list(range(half % 2, half, 2))
    cuts += [half] if total % 2 else []
    cuts += list(range(total - half, total - half % 2, 2)) + ([total - 1] if half % 2 else [])
    segments = []
    for start, stop in zip(cuts, cuts[1:] + [total]):
        group = slots[start:stop]
        columns = ["VSS"] + group if len(group) == 1 and start > half else [group[0], "VSS"] + group[1:]
        segments.append((columns, [Finger(net, gate, "VSS") for net in group]))
    return segments


def draw_tails(canvas, tails, drops, x, rail):
    """The tail row under the line: the input gate's two VNF tails at its ends and every VN tail between
    them in one mirror-symmetric group. tails is {drain net: device} in the order left VNF, VN tails,
    right VNF; drops is {drain net: (x, y)} where each tail node comes down. Returns the VN and VNF
    line heights and the three groups."""
    top = snap(rail - 0.8)
    devices = list(tails.values())
    vnf = [devices[0], devices[-1]]
    vn = devices[1:-1]
    groups = []
    first = vnf[0]
    groups.append(draw_row(canvas, "nmos", chain([Finger(*first.nets[:3])] * first.ng), x, top, first.finger,
                           first.l))
    slots = mirror_plan({d.nets[0]: d.ng for d in vn})
    x = groups[-1].x1 + 3.0
    groups.append(draw_row(canvas, "nmos", tail_segments(slots, vn[0].nets[1]), x, top, vn[0].finger, vn[0].l))
    last = vnf[1]
    groups.append(draw_row(canvas, "nmos", chain([Finger(*last.nets[:3])] * last.ng), groups[-1].x1 + 3.0, top,
                           last.finger, last.l))

    gates = []
    for row, device in zip(groups, (first, vn[0], last)):
        straps(canvas, row, "VSS", rail - 0.5)
        dummies(canvas, row, device.l, rail - 0.62, rail - 0.4)
        gates.append(gate_bar(canvas, row, device.nets[1], -1))
    vn_y = snap(gates[1].center().y - 1.4)
    vnf_y = vn_y - 1.2

    # drain tracks, the input gate's two sharing the first level
    levels = {net: top - 0.4 - TAIL_PITCH * (k + 1) for k, net in enumerate(d.nets[0] for d in vn)}
    tracks = drain_tracks(canvas, groups[1], levels)
    for row, device in ((groups[0], first), (groups[2], last)):
        tracks.update(drain_tracks(canvas, row, {device.nets[0]: top - 0.4}))
    for net, (xd, yd) in drops.items():
        track = tracks[net]
        canvas.box(METAL2, min(track.left, xd - 0.2), track.bottom, max(track.right, xd + 0.2), track.top)
        canvas.jog(xd, yd, track.center().y)

    # gate lines
    strap = gates[1]
    for xv in [strap.left + 0.3 + 10.0 * k for k in range(int(strap.width() / 10.0) + 1)] + [strap.right - 0.3]:
        canvas.vwire(METAL1, xv, vn_y, strap.center().y, TRACK)
        canvas.via1(xv, vn_y)
    for strap in (gates[0], gates[2]):
        canvas.vwire(METAL1, strap.center().x, vnf_y, strap.center().y, TRACK)
        canvas.via1(strap.center().x, vnf_y)
    return vn_y, vnf_y, groups


# Bias block and core

def place_bias(layout, canvas, west, top):
    """The replica_bias cell turned by 180 degrees, so that its port edge faces west at x = west, with its
    top at y = top. Returns its ports as {net: (layer, DBox)} and the height of every port of that edge."""
    cell, found = draw_replica_bias(layout)
    ports = {net: (tuple(spec), box.to_dtype(layout.dbu)) for net, (spec, box) in found.items()}
    frame = cell.dbbox()
    trans = db.DTrans(db.DTrans.R180, db.DVector(snap(west + frame.right), snap(top + frame.bottom)))
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    ports = {net: (spec, box.transformed(trans)) for net, (spec, box) in ports.items()}
    base = ports["VN"][1].center().y + EAST_PORTS.index("VN") * PORT_PITCH
    return ports, [(net, snap(base - k * PORT_PITCH)) for k, net in enumerate(EAST_PORTS)]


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


def draw_core(layout):
    """Replicas, the plain half of the input gate, the delay line, the NAND and the shifted half of the
    input gate from left to right, the tail row under them and replica_bias under that."""
    canvas = Canvas(layout, layout.create_cell("core"))
    cells = read_cells("core", "ingate", "scl_buf", "scl_nand")
    instances = cells["core"].devices
    parts = {name: cells[i.model].parts(i) for name, i in instances.items() if i.model in cells}
    kinds = {model: [n for n, i in instances.items() if i.model == model] for model in cells}
    replicas = [n for n in kinds["scl_buf"] if instances[n].nets[0] in ("VDD", "VSS")]
    stages = [n for n in kinds["scl_buf"] if n not in replicas]
    gate, nand = parts[kinds["ingate"][0]], parts[kinds["scl_nand"][0]]
    rail = snap(-max(d.finger for p in parts.values() for k, d in p.items() if k.startswith("xm")) - 1.9)
    heights = Heights(max(d.finger for p in parts.values() for k, d in p.items() if k.startswith("xl")))
    vdd_y = heights.vdd

    # channel left of the line, from the bias ports at x = 7 outwards
    x_vdd, x_vss, x_vnf, x_vn, x_vp, x_rep = 6.4, 5.6, 4.8, 3.6, 1.8, 0.3

    # replicas, inputs held at the rails
    x = 7.0
    drops, reps = {}, []
    for name in replicas:
        p = parts[name]
        a, b = p["xm1"], p["xm2"]
        out = (a.nets[0], b.nets[0])
        column = draw_column(canvas, a, b, [p["xl1"], p["xl2"]], [p["xr1"], p["xr2"]], x + 1.65, out, heights)
        ties(canvas, column.bars, (b.nets[1], a.nets[1]), x + 0.45, {"VSS": rail, "VDD": vdd_y}, True)
        riser(canvas, column.x0 + 0.25, column.tracks[out[0]], column.loads[out[0]])
        riser(canvas, column.row.x1 - 0.25, column.tracks[out[1]], column.loads[out[1]])
        reps.append(column)
        drops[a.nets[2]] = column.source
        x = column.right
    rep = canvas.hwire(METAL2, x_rep - 0.2, reps[-1].loads[out[0]].left + 0.2, LOW_TRACK)

    # plain half of the input gate, the line, and the NAND's upper pair
    sequence = [(gate["xm3"], gate["xm4"], [], [gate["xr3"], gate["xr4"]])]
    sequence += [tuple(parts[n][k] for k in ("xm1", "xm2")) + ([parts[n]["xl1"], parts[n]["xl2"]],
                                                             [parts[n]["xr1"], parts[n]["xr2"]]) for n in stages]
    sequence.append((nand["xm1"], nand["xm2"]))
    columns = []
    # Stages 2 and 4 are mirrored (xm2 outermost), so that the output that feeds the next pair's outer
    # fingers is always an outer drain. It takes the lower load track and the rppd end heads, and the
    # other output takes the PMOS end columns, which leaves the two outputs within 0.1 fF of wire.
    # Stage 5 gives its rppd end heads to LB instead, to offset the NAND's long outer gate bar on L.
    line = []
    for k, (a, b, pmos, rppd) in enumerate(sequence[:-1]):
        if k in (2, 4):
            a, b = b, a
        pmos = sorted(pmos, key=lambda device: device.nets[0] != b.nets[0])
        ends = b if k == len(sequence) - 2 else a
        rppd = sorted(rppd, key=lambda device: device.nets[1] != ends.nets[0])
        line.append((a, b, pmos, rppd))
    sequence = line + sequence[-1:]
    for (a, b, pmos, rppd), after in zip(sequence, sequence[1:]):
        drive = {a.nets[0], b.nets[0]}
        order = (next(n for n in drive if n == after[1].nets[1]), next(n for n in drive if n == after[0].nets[1]))
        column = draw_column(canvas, a, b, pmos, rppd, x + 1.65, order, heights, levels=order[::-1])
        column.order = order
        if columns:
            before = columns[-1]
            link(canvas, before.tracks, column.bars, before.order, x + 0.45)
            riser(canvas, x + 0.45 + JOG, before.tracks[before.order[1]], before.loads[before.order[1]])
        riser(canvas, column.x0 + 0.25, column.tracks[order[0]], column.loads[order[0]])
        drops[a.nets[2]] = column.source
        columns.append(column)
        x = column.right
    plain_x = columns[0].x0 - 1.65
    nand_column = draw_nand(canvas, nand, x + 1.65, heights, rail)
    before = columns[-1]
    link(canvas, before.tracks, nand_column.bars, before.order, x + 0.45)
    riser(canvas, x + 0.45 + JOG, before.tracks[before.order[1]], before.loads[before.order[1]])
    drops.update(nand_column.sources)
    x = nand_column.right

    # shifted half of the input gate, driving the NAND's lower pair from the right
    a, b = gate["xm1"], gate["xm2"]
    order = (nand["xm4"].nets[1], nand["xm3"].nets[1])
    shifted = draw_column(canvas, a, b, [], [gate["xr1"], gate["xr2"]], x + 1.65, order, heights,
                          levels=order[::-1])
    link(canvas, shifted.tracks, nand_column.lower_bars, order, x + 0.45)
    riser(canvas, x + 0.45 + JOG, shifted.tracks[order[1]], shifted.loads[order[1]])
    riser(canvas, shifted.row.x1 - 0.25, shifted.tracks[order[0]], shifted.loads[order[0]])
    drops[a.nets[2]] = shifted.source

    # shift resistor from VDD to the common node of the loads
    heads, bar, edge = resistors(canvas, [gate["xrs"]], shifted.right + 0.8, RES_BOTTOM)
    low, common = heads[0][1], shifted.top
    canvas.box(METAL1, common.left, common.bottom, low.center().x + 0.2, common.top)
    canvas.via1(low.center().x, low.center().y)
    canvas.via1(low.center().x, common.center().y)
    canvas.vwire(METAL2, low.center().x, low.center().y, common.center().y)
    vdd_tie(canvas, bar, edge + 0.3, vdd_y)
    x = edge + 0.6

    # tail row
    tails = {gate["xt2"].nets[0]: gate["xt2"]}
    tails.update({parts[n]["xt"].nets[0]: parts[n]["xt"] for n in replicas + stages})
    tails[nand["xt"].nets[0]] = nand["xt"]
    tails[gate["xt"].nets[0]] = gate["xt"]
    points = {net: (track.center().x, track.center().y) for net, track in drops.items()}
    vn_y, vnf_y, groups = draw_tails(canvas, tails, points, reps[0].x0, rail)
    x_end = snap(max(x + 2.0, groups[-1].x1 + 2.0))

    # input lines under the tail row
    # A VSS line runs between VNF and AB. Without it AB's edges coupled about 10 fF onto VNF over
    # the core's length and raised VNF by 3 mV over a burst.
    inputs = (gate["xm4"].nets[1], gate["xm3"].nets[1])
    levels = dict(zip(inputs, (vnf_y - 1.2, vnf_y - 1.8)))
    ties(canvas, columns[0].bars, inputs, plain_x + 0.45, levels, False)
    ties(canvas, shifted.bars, inputs, x + 0.45, levels, False)
    lines = {net: canvas.hwire(METAL2, plain_x + 0.25, x + 0.45 + JOG + 0.2, y) for net, y in levels.items()}

    # bias block under the line, its ports facing the channel
    bias, east_ports = place_bias(layout, canvas, 7.0, snap(min(levels.values()) - 1.5))
    ports_y = {}
    for net, y in east_ports:
        ports_y.setdefault(net, []).append(y)
    for y in ports_y["VSS"]:
        canvas.hwire(METAL2, x_vss - 0.2, 7.5, y, WIRE)
        canvas.via2(x_vss, y)
    canvas.vwire(METAL3, x_vss, min(ports_y["VSS"]) - 0.15, rail)
    canvas.stack(x_vss, rail)
    for net, x_line, y_to in (("VDD", x_vdd, vdd_y), ("VNF", x_vnf, vnf_y), ("REP", x_rep, rep.center().y)):
        canvas.hwire(METAL2, x_line - 0.2, 7.5, ports_y[net][0])
        canvas.jog(x_line, ports_y[net][0], y_to, high="stack" if net == "VDD" else "via2")
    canvas.hwire(METAL2, x_vnf - 0.2, groups[2].x1, vnf_y, WIRE)
    canvas.hwire(METAL2, x_vss - 0.2, max(groups[2].x1, lines[inputs[0]].right), vnf_y - 0.6)
    canvas.via2(x_vss, vnf_y - 0.6)
    # VN and VP on Metal2 between VSS lines, tied where they cross the VSS spine
    for net, x_line, y_to, x_to in (("VN", x_vn, vn_y, groups[1].x1 + 1.0), ("VP", x_vp, VP_Y, x_end)):
        y_port = ports_y[net][0]
        canvas.hwire(METAL2, 6.8, 7.5, y_port, WIRE)
        shielded(canvas, [(6.8, y_port), (x_line, y_port), (x_line, y_to), (x_to, y_to)], WIRE, 0.6)
        for y in (y_port - 0.6, y_port + 0.6):
            canvas.via2(x_vss, y)
    vn = canvas.hwire(METAL2, groups[1].x1, groups[1].x1 + 1.0, vn_y, WIRE)

    # VN up to the NAND's bleed
    x_bleed, y_bleed = nand_column.bleed_gate
    canvas.jog(x_bleed, vn_y, y_bleed, high="stack")

    # rails
    vss = canvas.hwire(METAL1, x_vss - 0.2, x_end, rail, 1.0)
    canvas.place(canvas.pcell("ptap1", w=um(snap(x_end - x_vss)), l="0.78u"), x_vss, rail - 0.39)
    vdd = canvas.hwire(METAL1, x_vdd - 0.2, x_end, vdd_y, 1.0)

    # port labels
    ports = {net: bias[net] for net in ("IBIAS", "TRIM2", "TRIM1", "TRIM0", "IDRV")}
    ports.update({net: (METAL3, box) for net, box in nand_column.outputs.items()})
    ports.update({net: (METAL2, box) for net, box in lines.items()})
    ports["VP"] = (METAL2, canvas.hwire(METAL2, x_end - 1.0, x_end, VP_Y, WIRE))
    ports["VN"] = (METAL2, vn)
    ports["REP"] = (METAL2, rep)
    ports["VDD"] = (METAL1, vdd)
    ports["VSS"] = (METAL1, vss)
    for net, (spec, box) in ports.items():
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
