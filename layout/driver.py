"""Falspur driver layout: kit PCells placed one at a time and wired by hand, written to build/gds/driver.gds."""

import math

import core
from core import (GAP, JOG, METAL1, METAL2, METAL3, ROOT, SHIELD_LOW, TAIL_PITCH, VP_Y, WIRE, Canvas,
                  Finger, Heights, abba, chain, db, draw_column, draw_row, drain_tracks, dummies, gate_bar, link,
                  read_cells, riser, snap, straps, ties, um)
from replica_bias import ACTIV, TOPMETAL1

METAL4, METAL5 = (50, 0), (67, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0)]
PIN = {**core.PIN, METAL4: (50, 2), METAL5: (67, 2), TOPMETAL1: (126, 2)}
TEXT = {**core.TEXT, METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# Cut arrays: Via1 to Via4 at the array spacing of V1.b1 to V4.b1, with the endcap enclosure all round
CUT, CUT_SPACE, ENCLOSURE = 0.19, 0.29, 0.05

# Output stage heights in um above the centre of its VSS rail
RAIL_HALF = 1.2
TAIL_BOTTOM = 2.0
CS_BUS = (8.3, 12.3)
PAIR_BOTTOM = 13.6
DN_BUS = (20.0, 23.5)
DP_BUS = (24.0, 27.5)
RING_TOP = 28.3
RSIL_BOTTOM = 31.5
CAP_BOTTOM = 30.5

RING = 0.78                 # ptap1 strip width
RSIL_GAP = 0.4              # each rsil from the centre line, for EXTBlock spacing
MIM_GAP = 2.0               # MIM to MIM in a column, so the top plates can be bridged
BRIDGE = 20.0               # TopMetal1 bridge and pad tab width, under the 30 um slit limit
RISE = 26.0                 # length of the via field where DP and DN rise to Metal5
PRE_TRACK = 0.62            # pre-stage output and source tracks, the widest that keeps M2.e to the VDD rail
PARALLEL = 2                # least risers and source jogs per pre-stage net
VIA_MAX = 0.4e-3            # a via2 cut
UNIT_MAX = 32e-6            # a VN tail unit at code 7
STRAP = 0.77                # output drain straps between the row and the buses, two Via2 across
FEED = 2.0                  # VDD feed line to the pre-stages


def label(canvas, spec, net, shape):
    canvas.cell.shapes(canvas.layout.layer(*PIN[spec])).insert(shape)
    text = db.DText(net, db.DTrans(shape.center().x, shape.center().y))
    canvas.cell.shapes(canvas.layout.layer(*TEXT[spec])).insert(text)


# Via fields

def cuts(canvas, level, x0, y0, x1, y1):
    """Via<level> cuts filling a box, with Metal<level> and Metal<level + 1> drawn over it. Returns the count."""
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    pitch = CUT + CUT_SPACE
    columns = int((x1 - x0 - 2 * ENCLOSURE - CUT) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * ENCLOSURE - CUT) / pitch + 1e-6) + 1
    if x1 - x0 < CUT + 2 * ENCLOSURE - 1e-6 or y1 - y0 < CUT + 2 * ENCLOSURE - 1e-6:
        raise ValueError(f"no room for Via{level} in {x0},{y0} {x1},{y1}")
    left = snap((x0 + x1 - (columns - 1) * pitch - CUT) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - CUT) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            canvas.box(CUTS[level - 1], x, y, x + CUT, y + CUT)
    canvas.box(METALS[level - 1], x0, y0, x1, y1)
    canvas.box(METALS[level], x0, y0, x1, y1)
    return columns * rows


def stack(canvas, low, high, x0, y0, x1, y1):
    """Via fields from Metal<low> up to Metal<high> over one box. Returns the cut count of each level."""
    return [cuts(canvas, level, x0, y0, x1, y1) for level in range(low, high)]


def column_cuts(canvas, box, y0, y1):
    """A line of Via1 on a source or drain column from y0 to y1, its Metal1 widened and a Metal2 strap over it."""
    xc = box.center().x
    return cuts(canvas, 1, xc - 0.145, y0, xc + 0.145, y1)


def ptap(canvas, x0, y0, x1, y1):
    canvas.place(canvas.pcell("ptap1", w=um(snap(x1 - x0)), l=um(snap(y1 - y0))), x0, y0)


# Output stage

def row_width(canvas, kind, segments, finger, length):
    width = 0.0
    for _, fingers in segments:
        cell = canvas.pcell(kind, w=um(finger * len(fingers)), l=um(length), ng=str(len(fingers)))
        width += canvas.boxes(cell, ACTIV, 0.0, 0.0)[-1].right + GAP
    return width - GAP


def centred_row(canvas, segments, y_top, device):
    width = row_width(canvas, "nmos", segments, device.finger, device.l)
    return draw_row(canvas, "nmos", segments, snap(-width / 2), y_top, device.finger, device.l)


def output_tail(canvas, xt, xd, base):
    """The tail mirror as one row with the IDRV diode in its middle, gate bar above and sources on the rail."""
    left = xt.ng // 2
    fingers = [Finger(*xt.nets[:3])] * left + [Finger(*xd.nets[:3])] + [Finger(*xt.nets[:3])] * (xt.ng - left)
    if xd.finger != xt.finger or xd.l != xt.l:
        raise ValueError("the IDRV diode must match the tail fingers")
    row = centred_row(canvas, chain(fingers), base + TAIL_BOTTOM + xt.finger, xt)
    vss, drive = xt.nets[2], xt.nets[1]
    straps(canvas, row, vss, base + RAIL_HALF)
    bar = gate_bar(canvas, row, drive, 1)
    straps(canvas, row, xd.nets[0], bar.center().y)
    dummies(canvas, row, xt.l, row.bottom - 0.4, base)
    middle = base + sum(CS_BUS) / 2
    for box in row.of(xt.nets[0]):
        column_cuts(canvas, box, row.bottom + 0.05, row.top - 0.05)
        xc = box.center().x
        canvas.box(METAL2, xc - 0.145, row.top - 0.1, xc + 0.145, middle - 0.15)
        cuts(canvas, 2, xc - 0.145, base + CS_BUS[0], xc + 0.145, middle - 0.15)
    return row, bar


def landings(row, a, b):
    """Where the lower and the upper gate bar of the output pair take their lines: a drain column left of
    the centre and the next source column right of it."""
    sources = sorted((box.center().x for box in row.of(a.nets[2])), key=abs)
    drains = sorted((box.center().x for box in row.of(a.nets[0]) + row.of(b.nets[0])), key=abs)
    low = next(x for x in drains if x < -0.4)
    return low, next(x for x in sources if x > low + 0.9)


def output_pair(canvas, a, b, base, shared):
    """The output pair as one A B B A row: drains up to the DN and DP buses, sources down to the CS bus,
    and a Metal1 strap on each gate bar so that no finger is fed through the poly alone. Drains of b within
    the span shared reach their bus through the pull-up's own via field instead."""
    row = centred_row(canvas, chain(abba(a, b)), base + PAIR_BOTTOM + a.finger, a)
    upper = gate_bar(canvas, row, b.nets[1], 1)
    lower = gate_bar(canvas, row, a.nets[1], -1, 0.4)
    dummies(canvas, row, a.l, row.top + 1.1, base + RING_TOP + 0.4)
    middle = base + sum(CS_BUS) / 2
    high = landings(row, a, b)[1]
    ends = {a.nets[0]: base + DP_BUS[1], b.nets[0]: base + DN_BUS[1]}
    buses = {a.nets[0]: DP_BUS, b.nets[0]: DN_BUS}
    for box, net in row.columns:
        column_cuts(canvas, box, row.bottom + 0.05, row.top - 0.05)
        xc = box.center().x
        if net in ends:
            # beside the upper gate's landing the strap widens only above its pad
            start = upper.top + 0.4 if abs(xc - high) < 1.0 else row.top + 0.2
            canvas.box(METAL2, xc - 0.145, row.bottom + 0.1, xc + 0.145, start + 0.05)
            canvas.box(METAL2, xc - STRAP / 2, start, xc + STRAP / 2, ends[net])
            if net == a.nets[0] or not shared[0] - 0.3 < xc < shared[1] + 0.3:
                cuts(canvas, 2, xc - STRAP / 2, base + buses[net][0], xc + STRAP / 2, base + buses[net][1])
        else:
            canvas.box(METAL2, xc - 0.145, middle + 0.15, xc + 0.145, row.top - 0.1)
            cuts(canvas, 2, xc - 0.145, middle + 0.15, xc + 0.145, base + CS_BUS[1])
    return row, upper, lower


def gate_landing(canvas, x, y, bottom):
    """A gate net from a Metal4 line at x coming up from y = bottom onto a Metal1 bar strap at y."""
    canvas.box(METAL1, x - 0.145, y - 0.13, x + 0.145, y + 0.13)
    canvas.box(METAL2, x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    canvas.square(CUTS[0], x, y, 0.095)
    canvas.box(METAL3, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    canvas.square(CUTS[1], x, y, 0.095)
    canvas.square(CUTS[2], x, y, 0.095)
    return canvas.box(METAL4, x - 0.15, bottom, x + 0.15, y + 0.2)


def via3(canvas, x, y):
    canvas.box(METAL3, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    canvas.square(CUTS[2], x, y, 0.095)
    canvas.box(METAL4, x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def via4(canvas, x, y):
    canvas.box(METAL4, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    canvas.square(CUTS[3], x, y, 0.095)
    canvas.box(METAL5, x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def pull_ups(canvas, xrp, xrn, base):
    """The two rsil standing side by side across the centre line, their upper heads joined on a VDD bar."""
    if (xrp.w, xrp.l) != (xrn.w, xrn.l):
        raise ValueError("the pull-ups must be identical")
    cell = canvas.pcell("rsil", w=um(xrp.w), l=um(xrp.l), b="0")
    y = base + RSIL_BOTTOM
    heads = {}
    for device, x in ((xrp, -RSIL_GAP - xrp.w), (xrn, RSIL_GAP)):
        canvas.place(cell, x, y)
        low, high = sorted(canvas.boxes(cell, METAL1, x, y), key=lambda b: b.bottom)
        heads[device.nets[0]] = (low, cuts(canvas, 1, low.left, y - 1.9, low.right, low.top))
        heads["VDD"] = (high, cuts(canvas, 1, high.left, high.bottom, high.right, high.bottom + 2.0))
    top = heads["VDD"][0]
    hub = db.DBox(-RSIL_GAP - xrp.w, top.bottom, RSIL_GAP + xrn.w, top.bottom + 2.0)
    heads["hub"] = stack(canvas, 2, 4, hub.left, hub.bottom, hub.right, hub.top)
    return heads, hub


# MIM couplings

def couplings(canvas, caps, base, inner):
    """Three MIMs a side in two columns mirrored about x = 0, bottom plates joined on Metal5 and top plates
    bridged on TopMetal1. Returns the pad tabs by net."""
    sides = {}
    for device in caps:
        sides.setdefault(device.nets[1], []).append(device)
    if len(sides) != 2 or len({len(v) for v in sides.values()}) != 1:
        raise ValueError("expected the same number of MIMs on each drain")
    tabs = {}
    for (net, devices), side in zip(sides.items(), (-1, 1)):
        device = devices[0]
        cell = canvas.pcell("cmim", w=um(device.w), l=um(device.l))
        x = inner if side > 0 else -inner - device.w
        y = base + CAP_BOTTOM
        tops = []
        for device in devices:
            canvas.place(cell, x, y)
            tops.append(canvas.boxes(cell, TOPMETAL1, x, y)[0])
            y += device.l + MIM_GAP
        plate = db.DBox(x - 0.6, base + CAP_BOTTOM - 0.6, x + device.w + 0.6, y - MIM_GAP + 0.6)
        canvas.box(METAL5, plate.left, plate.bottom, plate.right, plate.top)
        xc = plate.center().x
        for below, above in zip(tops, tops[1:]):
            canvas.box(TOPMETAL1, xc - BRIDGE / 2, below.top - 1.0, xc + BRIDGE / 2, above.bottom + 1.0)
        tab = canvas.box(TOPMETAL1, xc - BRIDGE / 2, tops[-1].top - 1.0, xc + BRIDGE / 2, plate.top + 3.0)
        tabs[devices[0].nets[0]] = tab
    return tabs


# Pre-stages

def spread(left, right, taken, count=PARALLEL - 1):
    """count places between left and right, near even spacing and at least a jog pitch from every place in
    taken. The new places are added to taken."""
    places = []
    for k in range(count):
        target = left + (right - left) * (k + 1) / (count + 1)
        steps = [snap(target + sign * 0.05 * n) for n in range(200) for sign in (1, -1)]
        x = next((x for x in steps if left <= x <= right and all(abs(x - t) >= JOG for t in taken)), None)
        if x is None:
            raise ValueError(f"no room for another jog between {left} and {right}")
        taken.append(x)
        places.append(x)
    return places


def jog_count(stage):
    """Risers and source jogs for a pre-stage, so that no via2 cut carries more than VIA_MAX of its tail."""
    return max(PARALLEL, math.ceil(stage["xt"].ng * UNIT_MAX / VIA_MAX))


def extra_risers(canvas, column, taken, count):
    """More risers for each output of a column, each within the span that its pair and load tracks share."""
    for net in column.order:
        low, high = column.tracks[net], column.loads[net]
        left, right = max(low.left, high.left) + 0.3, min(low.right, high.right) - 0.3
        for x in spread(left, right, taken, count - 1):
            riser(canvas, x, low, high)


def second_tie(canvas, column, vdd):
    """A second via at each end of the column's tie from its resistor heads down to VDD, beside the first,
    so that the current of both resistors never passes a single cut."""
    x = column.right - 0.3 - 0.48
    for y in (column.top.center().y, vdd):
        canvas.via1(x, y)
    canvas.box(METAL2, x - 0.145, vdd - 0.13, x + 0.48 + 0.145, column.top.center().y + 0.13)


def pre_stages(canvas, pre1, pre2, x):
    """The two SCL pre-stages as core columns side by side with the pair tops at y = 0, their tails in one
    row under the VSS rail. x is where the first column's input jogs begin."""
    parts = [pre1, pre2]
    heights = Heights(max(p[k].finger for p in parts for k in ("xl1", "xl2")))
    rail = snap(-max(p[k].finger for p in parts for k in ("xm1", "xm2")) - 1.9)

    columns = []
    x = x - 0.45
    for p, after in ((pre1, pre2), (pre2, None)):
        a, b = p["xm1"], p["xm2"]
        drive = {a.nets[0], b.nets[0]}
        if after:
            order = (next(n for n in drive if n == after["xm2"].nets[1]),
                     next(n for n in drive if n == after["xm1"].nets[1]))
        else:
            order = (a.nets[0], b.nets[0])
        column = draw_column(canvas, a, b, [p["xl1"], p["xl2"]], [p["xr1"], p["xr2"]], x + 1.65, order, heights,
                             PRE_TRACK)
        column.order = order
        if columns:
            before = columns[-1]
            link(canvas, before.tracks, column.bars, before.order, x + 0.45)
            riser(canvas, x + 0.45 + JOG, before.tracks[before.order[1]], before.loads[before.order[1]])
        columns.append(column)
        x = column.right
    first, last = columns
    riser(canvas, first.x0 + 0.25, first.tracks[first.order[0]], first.loads[first.order[0]])

    outputs = {last.order[0]: riser(canvas, last.x0 + 0.25, last.tracks[last.order[0]], last.loads[last.order[0]]),
               last.order[1]: riser(canvas, last.row.x1 - 0.25, last.tracks[last.order[1]],
                                    last.loads[last.order[1]])}
    taken = [first.x0 + 0.25] + [box.center().x for box in outputs.values()]
    for p, column in zip(parts, columns):
        extra_risers(canvas, column, taken, jog_count(p))

    # tails under the rail
    top = snap(rail - 0.8)
    rows, gates = [], []
    tx = first.x0
    for p, column in zip(parts, columns):
        tail = p["xt"]
        row = draw_row(canvas, "nmos", chain([Finger(*tail.nets[:3])] * tail.ng), tx, top, tail.finger, tail.l)
        straps(canvas, row, "VSS", rail - 0.5)
        dummies(canvas, row, tail.l, rail - 0.62, rail - 0.4)
        gates.append(gate_bar(canvas, row, tail.nets[1], -1))
        track = drain_tracks(canvas, row, {tail.nets[0]: top - 0.4 - TAIL_PITCH}, PRE_TRACK)[tail.nets[0]]
        xd = column.source.center().x
        canvas.box(METAL2, min(track.left, xd - 0.2), track.bottom, max(track.right, xd + 0.2), track.top)
        canvas.jog(xd, column.source.center().y, track.center().y)
        left, right = max(track.left, column.source.left) + 0.5, min(track.right, column.source.right) - 0.5
        for xj in spread(left, right, [xd], jog_count(p) - 1):
            canvas.jog(xj, column.source.center().y, track.center().y)
        rows.append(row)
        tx = row.x1 + 3.4
    vn_y = snap(min(g.center().y for g in gates) - 1.4)
    for strap in gates:
        taps = [strap.left + 0.3 + 10.0 * k for k in range(int((strap.width() - 1.6) / 10.0) + 1)]
        for xv in taps + [strap.right - 0.3]:
            canvas.vwire(METAL1, xv, vn_y, strap.center().y, core.TRACK)
            canvas.via1(xv, vn_y)
    return core.Column(columns=columns, rows=rows, rail=rail, heights=heights, vn_y=vn_y, outputs=outputs,
                       right=max(x, rows[-1].x1 + 2.5))


# Block

def draw_driver(layout):
    """Pre-stages at the bottom, the output tail, pair and pull-ups above them and the MIM columns on top.
    Returns the cell and the cut counts of the output stage paths."""
    cells = read_cells("driver", "driver_pre1", "driver_pre2", "driver_out")
    instances = cells["driver"].devices
    parts = {name: cells[i.model].parts(i) for name, i in instances.items() if i.model in cells}
    kinds = {model: [n for n, i in instances.items() if i.model == model] for model in cells}
    pre1 = parts[kinds["driver_pre1"][0]]
    pre2 = parts[kinds["driver_pre2"][0]]
    out = parts[kinds["driver_out"][0]]
    caps = [i for i in instances.values() if i.model == "cap_cmim"]
    canvas = Canvas(layout, layout.create_cell("driver"))
    inner = snap(RSIL_GAP + out["xrp"].w + 2.0)
    shared = (RSIL_GAP - 0.2, RSIL_GAP + out["xrn"].w + 0.4)
    edge = snap(inner + max(c.w for c in caps) + 0.6)
    x_vss = snap(-edge + 1.0)

    # pre-stages, with their tops setting where the output stage begins
    pre = pre_stages(canvas, pre1, pre2, x_vss + 1.0)
    base = snap(canvas.cell.dbbox().top + 5.0)
    band_left, band_right = x_vss - 0.2, snap(pre.right)

    # output stage
    a, b, xt, xd = out["xm1"], out["xm2"], out["xt"], out["xd"]
    dp, dn, cs, vss, vdd, idrv = a.nets[0], b.nets[0], a.nets[2], xt.nets[2], out["xrp"].nets[1], xd.nets[0]
    tail, tail_bar = output_tail(canvas, xt, xd, base)
    pair_row, upper, lower = output_pair(canvas, a, b, base, shared)
    ring = snap(max(-tail.x0, tail.x1) + 2.0)
    canvas.box(METAL3, -ring + 1.0, base + CS_BUS[0], ring - 1.0, base + CS_BUS[1])

    # drains up to the bottom plates
    near, far = snap(pair_row.x1 + 1.5), snap(pair_row.x1 + 1.5 + RISE)
    dp_bus = canvas.box(METAL3, -far, base + DP_BUS[0], max(c.right for c in pair_row.of(dp)) + 0.2,
                        base + DP_BUS[1])
    dn_bus = canvas.box(METAL3, min(c.left for c in pair_row.of(dn)) - 0.2, base + DN_BUS[0], far,
                        base + DN_BUS[1])
    counts = {}
    for net, bus, side in ((dp, dp_bus, -1), (dn, dn_bus, 1)):
        x0, x1 = sorted((side * near, side * far))
        counts[f"{net} Via3, Via4"] = stack(canvas, 3, 5, x0, bus.bottom, x1, bus.top)
        canvas.box(METAL5, x0, bus.bottom, x1, base + CAP_BOTTOM)
        rest = (-near + 0.5, bus.right) if side < 0 else (bus.left, near - 0.5)
        counts[f"{net} bus Via3"] = cuts(canvas, 3, rest[0], bus.bottom, rest[1], bus.top)
        canvas.box(METAL4, bus.left, bus.bottom, bus.right, bus.top)

    # pull-ups, each lower head down onto its drain bus
    heads, hub = pull_ups(canvas, out["xrp"], out["xrn"], base)
    for net, bus, side in ((dp, dp_bus, -1), (dn, dn_bus, 1)):
        head = heads[net][0]
        x0, x1 = sorted((side * shared[0], side * shared[1]))
        canvas.box(METAL2, x0, bus.bottom + 0.1, x1, head.top - 0.1)
        counts[f"{net} head Via1"] = heads[net][1]
        counts[f"{net} head Via2"] = cuts(canvas, 2, x0, bus.bottom + 0.1, x1, bus.top - 0.1)
    counts["VDD head Via1"] = heads["VDD"][1]

    # gates from the second pre-stage, on Metal4 with the B2B crossing on Metal5
    x_low, x_high = landings(pair_row, a, b)
    lands = {a.nets[1]: (x_low, lower.center().y, snap(base - 3.4)),
             b.nets[1]: (x_high, upper.center().y, snap(base - 2.4))}
    for net, (x, y, y_h) in lands.items():
        gate_landing(canvas, x, y, y_h - 0.2)
        start = pre.outputs[net]
        xs = start.center().x
        via3(canvas, xs, start.top - 0.2)
        canvas.box(METAL4, xs - 0.15, start.top - 0.4, xs + 0.15, y_h + 0.2)
        if net == b.nets[1]:
            via4(canvas, xs, y_h)
            via4(canvas, x, y_h)
            canvas.box(METAL5, xs - 0.15, y_h - 0.2, x + 0.15, y_h + 0.2)
        else:
            canvas.box(METAL4, xs - 0.15, y_h - 0.2, x + 0.15, y_h + 0.2)

    # output rail and ring
    counts["VSS rail Via1, Via2"] = stack(canvas, 1, 3, -edge, base - RAIL_HALF, edge, base + RAIL_HALF)
    ptap(canvas, -ring - RING, base - 0.8, ring + RING, base + 0.8)
    ptap(canvas, -ring - RING, base + RING_TOP, ring + RING, base + RING_TOP + RING)
    for x in (-ring - RING, ring):
        ptap(canvas, x, base + 0.8, x + RING, base + RING_TOP)
        canvas.box(METAL1, x, base, x + RING, base + RING_TOP + RING)
    canvas.box(METAL1, -ring - RING, base + RING_TOP, ring + RING, base + RING_TOP + RING)

    # IDRV out to the west edge
    strap_y = tail_bar.center().y
    canvas.box(METAL1, -ring + 1.0, strap_y - 0.13, tail_bar.left, strap_y + 0.13)
    canvas.via1(-ring + 1.2, strap_y)
    idrv_line = canvas.hwire(METAL2, -edge, -ring + 1.35, strap_y, WIRE)

    # pre-stage rails, lines and ties
    vdd_y = pre.heights.vdd
    x_vdd = snap(hub.right - 2.0)
    canvas.hwire(METAL1, band_left, x_vdd + 1.0, vdd_y, 1.0)
    canvas.hwire(METAL1, band_left, band_right, pre.rail, 1.0)

    # Metal2 on both rails for the 1.3 mA of the pre-stages, clear of the load and source tracks
    ends = [band_left + 0.1]
    for column in pre.columns:
        ends += [column.right - 1.3, column.right + 0.3]
        second_tie(canvas, column, vdd_y)
    ends.append(x_vdd - FEED / 2 - 0.3)
    counts["VDD band Via1"] = sum(cuts(canvas, 1, x0, vdd_y - 0.25, x1, vdd_y + 0.5)
                                  for x0, x1 in zip(ends[::2], ends[1::2]))
    counts["VSS band Via1"] = cuts(canvas, 1, x_vss + 0.8, pre.rail - 0.5, band_right - 0.1, pre.rail + 0.15)
    canvas.place(canvas.pcell("ptap1", w=um(snap(band_right - band_left)), l="0.78u"), band_left, pre.rail - 0.39)
    shields = [canvas.hwire(METAL2, x_vss - 0.2, band_right, y, WIRE) for y in (SHIELD_LOW, 2 * VP_Y - SHIELD_LOW)]
    vp_line = canvas.hwire(METAL2, -edge, band_right, VP_Y, WIRE)
    vn_line = canvas.hwire(METAL2, -edge, band_right, pre.vn_y, WIRE)
    first = pre.columns[0]
    inputs = (pre1["xm2"].nets[1], pre1["xm1"].nets[1])
    levels = dict(zip(inputs, (pre.vn_y - 0.8, pre.vn_y - 1.4)))
    ties(canvas, first.bars, inputs, first.x0 - 1.2, levels, False)
    lines = {net: canvas.hwire(METAL2, -edge, first.x0 - 1.2 + JOG + 0.2, y) for net, y in levels.items()}
    bottom = snap(pre.vn_y - 2.6)
    ptap(canvas, band_left, bottom - RING, band_right, bottom)
    for x in (band_left, band_right - RING):
        ptap(canvas, x, bottom, x + RING, pre.rail - 0.39)
        canvas.box(METAL1, x, bottom - RING, x + RING, pre.rail)
    canvas.box(METAL1, band_left, bottom - RING, band_right, bottom)

    # VSS spine from the band's ties up to the output rail
    canvas.vwire(METAL3, x_vss, bottom - RING + 0.1, base, 1.0)
    canvas.stack(x_vss, bottom - RING / 2)
    counts["VSS band Via1, Via2"] = stack(canvas, 1, 3, x_vss - 0.5, pre.rail - 0.5, x_vss + 0.5, pre.rail + 0.5)
    for shield in shields:
        canvas.via2(x_vss, shield.center().y)

    # VDD from the hub down to the band's rail
    counts["VDD hub Via2, Via3"] = heads["hub"]
    drop = (pair_row.bottom, pair_row.top)
    for side in (-1, 1):
        x0, x1 = sorted((side * (x_vdd - FEED / 2), side * (x_vdd + FEED / 2)))
        counts[f"VDD hub Via4 {side:+d}"] = cuts(canvas, 4, x0, hub.bottom, x1, hub.top)
        canvas.box(METAL5, x0, drop[0], x1, hub.top)
    counts["VDD feed Via4"] = cuts(canvas, 4, x_vdd - FEED / 2, drop[0], x_vdd + FEED / 2, drop[1])
    canvas.box(METAL4, x_vdd - FEED / 2, vdd_y - 0.5, x_vdd + FEED / 2, drop[1])
    counts["VDD rail Via1, Via2, Via3"] = stack(canvas, 1, 4, x_vdd - FEED / 2, vdd_y - 0.5, x_vdd + FEED / 2,
                                                vdd_y + 0.5)

    tabs = couplings(canvas, caps, base, inner)

    # labels
    found = {net: (METAL2, box) for net, box in lines.items()}
    found[pre1["xl1"].nets[1]] = (METAL2, vp_line)
    found[pre1["xt"].nets[1]] = (METAL2, vn_line)
    found[idrv] = (METAL2, idrv_line)
    found[vdd] = (METAL2, hub)
    found[vss] = (METAL3, canvas.box(METAL3, -2.0, base - RAIL_HALF, 2.0, base + RAIL_HALF))
    found.update({net: (TOPMETAL1, tab) for net, tab in tabs.items()})
    for column in pre.columns:
        found.update({net: (METAL2, track) for net, track in column.tracks.items()})
    found[dp] = (METAL3, dp_bus)
    found[dn] = (METAL3, dn_bus)
    missing = [n for n in cells["driver"].ports if n not in found]
    if missing:
        raise ValueError(f"no label for {' '.join(missing)}")
    for net, (spec, box) in found.items():
        label(canvas, spec, net, box)
    return canvas.cell, counts


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell, counts = draw_driver(layout)
    target = ROOT / "build" / "gds" / "driver.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = cell.dbbox()
    print(f"wrote {target.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")
    for path, count in counts.items():
        print(f"  {path}: {count}")


if __name__ == "__main__":
    main()
