"""Replica bias layout: kit PCells placed one at a time and wired by hand, sizes read from cells/replica_bias.sp."""

import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
for folder in (KIT, KIT / "pycell4klayout-api/source/python"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

SCHEMATIC = HERE.parent / "cells" / "replica_bias.sp"
WEST_PORTS = ["IBIAS", "TRIM2", "TRIM1", "TRIM0"]
EAST_PORTS = ["VDD", "VSS", "VN", "VSS", "VP", "VSS", "REP", "VNF", "IDRV"]
SHIELDED = ["VN", "VP"]

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

# pitches and sizes, um
TRACK = 0.6          # Metal2 tracks of a band
SPINE = 0.6          # Metal3 spines of the channel
WIRE = 0.3           # width of tracks and spines
RAIL = 1.4           # Metal1 rail with its ties
TIE_PITCH = 8.0
INSTANCE_GAP = 0.7   # active to active between PCells of a row
DUMMY_SPACE = 0.07   # dummy poly stripe to its active
ROW_GAP = 0.6
WELL_GAP = 1.2
ROW_LENGTH = 96.0    # longest transistor row before it is split
CAP_GAP = 4.0        # between Metal5 plates, room for a top-plate via stack
PORT_PITCH = 1.2
PORT_WIDTH = 0.5
LOCAL_REACH = 40.0   # a net whose taps all end this far west of the channel gets a spine of its own there
LATCH_REACH = 18.0   # farthest N+ from a substrate tie, under the 20 um of LU.b


# Netlist reading

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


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
    return f"{snap(value):.3f}".rstrip("0").rstrip(".") + "u"


class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.pcell = MODELS[model]
        self.w = to_um(params["w"])
        self.l = to_um(params["l"])
        self.ng = int(params.get("ng", "1"))
        self.b = int(params.get("b", "0"))

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def finger(self):
        return snap(self.w / self.ng)


def read_schematic(path=SCHEMATIC, name="replica_bias"):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == name
        elif key == ".ends":
            inside = False
        elif inside:
            models = [i for i, word in enumerate(words) if word.lower() in MODELS]
            if not key.startswith("x") or not models:
                raise ValueError(f"{path}: no drawing for '{line}'")
            at = models[0]
            params = dict(word.split("=", 1) for word in words[at + 1:])
            devices[words[0]] = Device(words[0], words[1:at], words[at].lower(), params)
    if not devices:
        raise ValueError(f"{path}: no subcircuit {name}")
    return devices


def sort_devices(devices):
    """Groups by the nets that make each part of the block, so that renamed or added units still land."""
    groups = {}
    left = dict(devices)

    def take(group, test):
        chosen = [device for device in left.values() if test(device)]
        for device in chosen:
            del left[device.name]
        groups[group] = chosen

    take("units", lambda d: d.pcell == "nmos" and d.gate == "IBIAS")
    take("switches", lambda d: d.pcell == "nmos" and d.drain == "TSUM")
    take("pair", lambda d: d.pcell == "nmos" and d.gate in ("REP", "SREF"))
    take("mirror", lambda d: d.pcell == "nmos" and d.gate == "D3")
    take("diodes", lambda d: d.pcell == "nmos" and d.gate == d.drain)
    take("turn", lambda d: d.pcell == "pmos" and d.gate == "TSUM")
    take("fixed", lambda d: d.pcell == "pmos" and d.gate == "PFIX")
    take("loads", lambda d: d.pcell == "pmos" and d.gate in ("D1", "D2"))
    take("resistors", lambda d: d.pcell == "rppd")
    take("caps", lambda d: d.pcell == "cmim")
    if left:
        raise ValueError(f"no place in the layout for {', '.join(left)}")
    if len(groups["pair"]) != 2 or len(groups["resistors"]) != 1:
        raise ValueError("expected one input pair and one swing resistor")
    return groups


# Drawing

class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.dbu = layout.dbu

    def dbu_of(self, value):
        return int(round(value / self.dbu))

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(self.dbu_of(snap(min(x1, x2))), self.dbu_of(snap(min(y1, y2))),
                       self.dbu_of(snap(max(x1, x2))), self.dbu_of(snap(max(y1, y2))))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the SG13_dev library has no {name}")
        return cell

    def insert(self, cell, x, y, rotation=0):
        trans = db.Trans(rotation, False, self.dbu_of(x), self.dbu_of(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def place(self, name, params, x, y, rotation=0):
        return self.insert(self.pcell(name, params), x, y, rotation)

    def width(self, cell, layer):
        return cell.bbox_per_layer(self.layout.layer(*layer)).width() * self.dbu

    def shapes(self, part, layer):
        """Boxes of one layer of a placed PCell, in um, left to right."""
        cell, trans = part
        found = set()
        for shape in cell.shapes(self.layout.layer(*layer)).each():
            if shape.is_box():
                box = shape.box.transformed(trans)
                found.add((box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu))
        return sorted((round(a, 3), round(b, 3), round(c, 3), round(d, 3)) for a, b, c, d in found)

    def via1(self, x, y):
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, name, layer, box):
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(box)
        text = db.Text(name, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(text)


class Bus:
    """A Metal2 track of a row, tapped at xs."""

    def __init__(self, net, y, xs=None):
        self.net = net
        self.y = y
        self.xs = list(xs or [])


def bus_span(bus, spines, left):
    """West and east ends of a bus once it is drawn."""
    x1 = 0.0 if bus.net in WEST_PORTS else min(bus.xs, default=left) - 0.2
    x2 = max(spines[bus.net]) + 0.2 if bus.net in spines else max(bus.xs) + 0.2
    return (left if bus.net == "VSS" else x1), x2


class Row:
    def __init__(self, left, right, bottom, top, buses, rail=None, pmos=False):
        self.left = left
        self.right = right
        self.bottom = bottom
        self.top = top
        self.buses = buses
        self.rail = rail
        self.pmos = pmos


def shielded(nets):
    """Track order with a VSS track on each side of VP and VN."""
    order = []
    for net in [n for n in nets if n in SHIELDED] + [n for n in nets if n not in SHIELDED]:
        if net in SHIELDED:
            if not order or order[-1] != "VSS":
                order.append("VSS")
            order += [net, "VSS"]
        else:
            order.append(net)
    return order


def tracks(nets, y, step):
    buses = [Bus(net, y + step * i) for i, net in enumerate(nets)]
    first = {}
    for bus in buses:
        first.setdefault(bus.net, bus)
    return buses, first


def centroid(counts):
    """Mirror-symmetric order of counts [(key, n)]: each half interleaves the keys evenly, odd ones in the middle."""
    halves = [(key, n // 2) for key, n in counts if n // 2]
    length = sum(n for _, n in halves)
    placed = {key: 0 for key, _ in halves}

    def lag(item, position):
        key, n = item
        return n * (position + 1) / length - placed[key] if placed[key] < n else -1.0

    half = []
    for position in range(length):
        key = max(halves, key=lambda item: lag(item, position))[0]
        placed[key] += 1
        half.append(key)
    middle = [key for key, n in counts if n % 2]
    return half + middle + half[::-1]


# Transistor rows

class Finger:
    def __init__(self, device, left, right, dummy=False, rail=None):
        self.left = left
        self.right = right
        self.dummy = dummy
        self.gate = rail if dummy else device.gate
        self.width = device.finger
        self.length = snap(device.l)
        self.pcell = device.pcell

    def size(self):
        return (self.pcell, self.width, self.length)


def fingers_of(slots, rail):
    """Fingers of slots [(device, count, dummy)], each slot turned so that it shares its first stripe if it can."""
    fingers = []
    for index, (device, count, dummy) in enumerate(slots):
        source, drain = (rail, rail) if dummy else (device.source, device.drain)
        previous = fingers[-1] if fingers else None
        sharing = previous is not None and previous.size() == (device.pcell, device.finger, snap(device.l))
        if sharing and previous.right == source:
            start = source
        elif sharing and previous.right == drain:
            start = drain
        else:
            start = source
            following = slots[index + 1] if index + 1 < len(slots) else None
            if count % 2 and following and not following[2] and following[0].source == source:
                start = drain
        other = drain if start == source else source
        for k in range(count):
            ends = (start, other) if k % 2 == 0 else (other, start)
            fingers.append(Finger(device, ends[0], ends[1], dummy, rail))
    return fingers


def matched_slots(devices, pair_counts, odd=True):
    """Two-finger slots in common-centroid order, a leftover odd finger in the middle, dummies at the ends."""
    by_name = {device.name: device for device in devices}
    slots = [(by_name[name], 2, False) for name in centroid(pair_counts)]
    middle = len(slots) // 2
    slots[middle:middle] = [(device, 1, False) for device in devices if device.ng % 2 and odd]
    if slots:
        slots = [(slots[0][0], 1, True)] + slots + [(slots[-1][0], 1, True)]
    return slots


def finger_groups(canvas, fingers, split=None):
    """Runs of fingers that share diffusion, each with its PCell: [(fingers, cell, params)]. A dummy is a
    group of its own with no PCell: it is drawn as a poly stripe beside the diffusion it guards."""
    groups = []
    for index, finger in enumerate(fingers):
        last = groups[-1][-1] if groups else None
        if last and last.size() == finger.size() and last.right == finger.left and index != split \
                and not (finger.dummy or last.dummy):
            groups[-1].append(finger)
        else:
            groups.append([finger])
    made = []
    for group in groups:
        first = group[0]
        if first.dummy:
            made.append((group, None, None))
            continue
        params = {"w": um(first.width * len(group)), "l": um(first.length), "ng": str(len(group))}
        made.append((group, canvas.pcell(first.pcell, params), params))
    return made


def trailing(groups, index):
    """Whether the dummy group at index guards the group before it rather than the one after it."""
    before = groups[index - 1][0][0] if index else None
    return before is not None and not before.dummy and before.size() == groups[index][0][0].size()


def spans(canvas, groups):
    """Width of each group and the space before it: a dummy stripe sits DUMMY_SPACE from its diffusion, with
    its contact outside, and other groups are INSTANCE_GAP apart."""
    out = []
    for index, (group, cell, _) in enumerate(groups):
        if cell is None:
            width, gap = DUMMY_SPACE + group[0].length + 0.35, 0.0 if trailing(groups, index) else INSTANCE_GAP
        else:
            leading = index and groups[index - 1][1] is None and not trailing(groups, index - 1)
            width, gap = canvas.width(cell, ACTIV), 0.0 if leading else INSTANCE_GAP
        out.append((width, gap if index else 0.0))
    return out


def row_end(canvas, fingers, x0):
    return x0 + sum(width + gap for width, gap in spans(canvas, finger_groups(canvas, fingers)))


def finger_row(canvas, fingers, x0, bottom, rail, tie, flush=0, east=None):
    """One row of fingers on a shared gate level: gate tracks below, source and drain tracks above, rail on top.

    The last flush fingers are moved east so that they end at east, when that is past their own place.
    """
    split = len(fingers) - flush if flush else None
    groups = finger_groups(canvas, fingers, split)

    gate_nets = []
    for finger in fingers:
        if not finger.dummy and finger.gate not in gate_nets:
            gate_nets.append(finger.gate)
    stripe_nets = []
    for finger in fingers:
        for net in (finger.left, finger.right):
            if net != rail and net not in stripe_nets:
                stripe_nets.append(net)
    gate_order = shielded(gate_nets)
    stripe_order = shielded(stripe_nets)

    y0 = bottom + 0.45 + TRACK * (len(gate_order) - 1) + 1.3
    tallest = max(finger.width for finger in fingers)
    gate_buses, gate_track = tracks(gate_order, y0 - 1.3, -TRACK)
    stripe_buses, stripe_track = tracks(stripe_order, y0 + tallest + 0.75, TRACK)
    rail_bottom = (stripe_buses[-1].y if stripe_buses else y0 + tallest) + 0.6
    rail_top = rail_bottom + RAIL

    # PCells
    stripes = []
    polys = []
    x = x0
    shift = 0.0
    sizes = spans(canvas, groups)
    if flush and east is not None:
        tail = [k for k, g in enumerate(groups) if g[0][0] in fingers[split:]]
        start = east - sum(sizes[k][0] + sizes[k][1] for k in tail) + sizes[tail[0]][1]
        shift = max(0.0, start - (row_end(canvas, fingers[:split], x0) + INSTANCE_GAP))
    x -= sizes[0][1]
    for (group, cell, params), (width, gap) in zip(groups, sizes):
        first = group[0]
        x += gap
        if flush and first is fingers[split]:
            x = snap(x + shift)
        if cell is None:
            # dummy stripe, contacted outside it and tied up to the rail
            outward = 1 if trailing(groups, groups.index((group, cell, params))) else -1
            x1 = x + DUMMY_SPACE if outward > 0 else x + 0.35
            x2 = x1 + first.length
            pad = (x2 + 0.2) if outward > 0 else (x1 - 0.2)
            canvas.box(GATPOLY, x1, y0 - 0.6, x2, y0 + first.width + 0.18)
            canvas.box(GATPOLY, min(x1, pad - 0.15), y0 - 0.6, max(x2, pad + 0.15), y0 - 0.3)
            canvas.box(CONT, pad - 0.08, y0 - 0.53, pad + 0.08, y0 - 0.37)
            canvas.box(METAL1, pad - 0.13, y0 - 0.58, pad + 0.13, rail_bottom + 0.5)
            x += width
            continue
        part = canvas.insert(cell, x, y0)
        active = canvas.shapes(part, ACTIV)
        right = max(box[2] for box in active)
        columns = [box for box in canvas.shapes(part, METAL1)
                   if box[1] <= y0 + 0.001 and box[3] >= y0 + first.width - 0.001]
        gates = canvas.shapes(part, GATPOLY)
        if len(columns) != len(group) + 1 or len(gates) != len(group):
            raise RuntimeError(f"unexpected {first.pcell} PCell for {params}")
        nets = [group[0].left] + [finger.right for finger in group]
        for column, net in zip(columns, nets):
            stripes.append((column, net))
        polys += zip(gates, group)
        x = right
    x_end = x

    # gates
    runs = []
    for gate, finger in polys:
        last = runs[-1] if runs else None
        if last and last["finger"].gate == finger.gate:
            last["x2"] = gate[2]
        else:
            runs.append({"x1": gate[0], "x2": gate[2], "finger": finger})
    for run in runs:
        x1, x2 = run["x1"], run["x2"]
        middle = (x1 + x2) / 2
        x1, x2 = min(x1, middle - 0.15), max(x2, middle + 0.15)
        canvas.box(GATPOLY, x1, y0 - 0.62, x2, y0 - 0.15)
        count = max(1, round((x2 - x1) / 8))
        for i in range(count):
            px = snap(x1 + (x2 - x1) * (i + 0.5) / count)
            canvas.box(CONT, px - 0.08, y0 - 0.53, px + 0.08, y0 - 0.37)
            canvas.box(METAL1, px - 0.13, y0 - 0.58, px + 0.13, y0 - 0.32)
            bus = gate_track[run["finger"].gate]
            canvas.box(METAL1, px - 0.13, bus.y - 0.145, px + 0.13, y0 - 0.32)
            canvas.via1(px, bus.y)
            bus.xs.append(px)

    # sources and drains
    for (x1, y1, x2, y2), net in stripes:
        if net == rail:
            canvas.box(METAL1, x1, y2, x2, rail_bottom + 0.5)
        else:
            bus = stripe_track[net]
            canvas.box(METAL1, x1, y2, x2, bus.y + 0.145)
            canvas.via1((x1 + x2) / 2, bus.y)
            bus.xs.append((x1 + x2) / 2)

    # rail and ties
    canvas.box(METAL1, x0 - 0.3, rail_bottom, x_end + 0.3, rail_top)
    count = max(2, math.ceil((x_end - x0) / TIE_PITCH) + 1)
    for i in range(count):
        tx = snap(x0 + (x_end - x0 - 1.0) * i / (count - 1))
        canvas.place(tie, {"w": "1u", "l": "1u"}, tx, (rail_bottom + rail_top) / 2 - 0.5)

    pmos = fingers[0].pcell == "pmos"
    if pmos:
        canvas.box(PSD, x0 - 0.18, y0 - 0.3, x_end + 0.18, y0 + tallest + 0.3)
    reach = rail_bottom + 0.2 - y0
    if not pmos and reach > LATCH_REACH:
        raise ValueError(f"row at y={y0:.2f} reaches {reach:.1f} um from its ties")
    return Row(x0 - 0.3, x_end + 0.3, bottom, rail_top, gate_buses + stripe_buses,
               (rail, rail_bottom, rail_top), pmos)


def unit_row(canvas, units, x0, bottom):
    """The long mirror units, turned so that one poly plate is the IBIAS gate of every unit; dummies at the ends."""
    length = snap(units[0].l)
    if any(snap(unit.l) != length for unit in units):
        raise ValueError("the IBIAS mirror units need one length")
    y0 = bottom + 1.9
    top_of_active = y0 + length + 0.68
    if top_of_active - (bottom + 0.3) > LATCH_REACH:
        raise ValueError(f"mirror units of {length} um reach too far from their ties")

    nets = []
    for unit in units:
        if unit.drain not in nets and unit.drain != "IBIAS":
            nets.append(unit.drain)
    nets.append("IBIAS")
    buses, track = tracks(nets, top_of_active + 0.6, TRACK)

    def place_unit(device, cursor):
        """A unit whose poly starts at cursor; returns the poly's right edge and the active's x span."""
        finger = device.finger
        part = canvas.place("nmos", {"w": um(finger), "l": um(length), "ng": "1"}, cursor + finger + 0.18, y0, 1)
        poly = canvas.shapes(part, GATPOLY)[0]
        active = canvas.shapes(part, ACTIV)
        return poly[2], (min(b[0] for b in active), max(b[2] for b in active))

    def gate_tap(x1):
        """A 0.75 um poly tab with a column of contacts, at x1."""
        canvas.box(GATPOLY, x1, y0 + 0.34, x1 + 0.75, y0 + length + 0.34)
        cx = x1 + 0.375
        y = y0 + 0.6
        while y + 0.16 <= y0 + length + 0.1:
            canvas.box(CONT, cx - 0.08, y, cx + 0.08, y + 0.16)
            y += 0.5
        return cx

    def dummy(cursor, west):
        """A poly plate of a unit's size with no active under it, its gate tab on the outer side strapped to the
        VSS rail; returns its far edge."""
        edge = cursor + 0.75 + units[0].finger + 0.36
        cx = gate_tap(cursor if west else edge - 0.75)
        canvas.box(GATPOLY, cursor, y0 + 0.34, edge, y0 + length + 0.34)
        canvas.box(METAL1, cx - 0.13, bottom, cx + 0.13, y0 + length + 0.61)
        return edge

    plate_left = dummy(x0, True) + 0.3
    taps = [gate_tap(plate_left)]
    cursor = plate_left + 0.75
    for unit in units:
        poly_right, (left, right) = place_unit(unit, cursor)
        cx = (left + right) / 2
        bus = track[unit.drain]
        canvas.box(METAL1, cx - 0.15, y0 + length + 0.45, cx + 0.15, bus.y + 0.145)
        canvas.via1(cx, bus.y)
        bus.xs.append(cx)
        cursor = poly_right
    taps.append(gate_tap(cursor))
    cursor += 0.75
    canvas.box(GATPOLY, plate_left, y0 + 0.34, cursor, y0 + length + 0.34)
    for cx in taps:
        bus = track["IBIAS"]
        canvas.box(METAL1, cx - 0.13, y0 + 0.55, cx + 0.13, bus.y + 0.145)
        canvas.via1(cx, bus.y)
        bus.xs.append(cx)
    x_end = dummy(cursor + 0.3, False)

    # sources on a VSS rail over a row of substrate ties
    rail_top = y0 + 0.23
    canvas.box(METAL1, x0 - 0.3, bottom, x_end + 0.3, rail_top)
    count = max(2, math.ceil((x_end - x0) / TIE_PITCH) + 1)
    for i in range(count):
        tx = snap(x0 + (x_end - x0 - 1.0) * i / (count - 1))
        canvas.place("ptap1", {"w": "1u", "l": "1u"}, tx, bottom + 0.3)
    return Row(x0 - 0.3, x_end + 0.3, bottom, buses[-1].y + 0.5, buses, ("VSS", bottom, rail_top))


def resistor_row(canvas, device, x0, bottom):
    """The swing resistor, straight and lying along the row."""
    width, length = snap(device.w), snap(device.l)
    y0 = bottom + 0.3
    part = canvas.place("rppd", {"w": um(width), "l": um(length), "b": str(device.b)}, x0 + 0.7 + length, y0, 1)
    ends = canvas.shapes(part, METAL1)
    if len(ends) != 2:
        raise RuntimeError("unexpected rppd PCell")
    west_net, east_net = device.nets[:2]
    if west_net == "VDD":
        west_net, east_net = east_net, west_net

    west, east = ends
    track_y = y0 + width + 0.75
    wx = (west[0] + west[2]) / 2
    canvas.box(METAL1, west[0], west[1], west[2], track_y + 0.145)
    canvas.via1(wx, track_y)
    ex = (east[0] + east[2]) / 2
    middle = y0 + width / 2
    for dy in (-0.3, 0.3):
        canvas.via1(ex, middle + dy)
    canvas.box(METAL2, ex - 0.145, middle - 0.45, ex + 0.145, middle + 0.45)
    buses = [Bus(west_net, track_y, [wx]), Bus(east_net, middle, [ex])]
    return Row(x0, east[2], bottom, track_y + 0.5, buses)


# Caps

# Lower-left corner of each MIM. The IBIAS unit row, the switches, the OTA cross-quad and the VN diode
# are kept clear of every MIM, and the VP cap covers the NMOS mirror and every PMOS row whole. A plate
# edge across a matched row stresses its units unequally, which common centroid does not cancel.
CAP_CORNERS = {"xcvp": (1.1, 66.3), "xcvn": (76.3, 80.3), "xcsref": (36.1, 27.8), "xcvnf": (66.3, 27.8)}


def place_caps(canvas, caps):
    placed = []
    for device in caps:
        if device.name not in CAP_CORNERS:
            raise ValueError(f"{device.name}: no place for the cap")
        part = canvas.place("cmim", {"w": um(device.w), "l": um(device.l)}, *CAP_CORNERS[device.name])
        placed.append({"device": device, "plate": canvas.shapes(part, METAL5)[0],
                       "top": canvas.shapes(part, TOPMETAL1)[0]})
    return placed


def connect_top(canvas, cap, placed, buses, rails, used, channel):
    """Top plate through a via stack beside the cap and a Metal3 drop onto the nearest bus of its net.

    The stack goes to the first place east of the cap, or else west of it, where its TopMetal1 pad keeps clear of
    the other caps and its Metal3 clear of the spines and the other drops.
    """
    net = cap["device"].nets[0]
    plate, top = cap["plate"], cap["top"]
    middle = (top[1] + top[3]) / 2
    candidates = [bus for bus in buses if bus.net == net]
    if not candidates:
        raise ValueError(f"{cap['device'].name}: no {net} track")
    bus = min(candidates, key=lambda b: abs(b.y - middle))
    y = snap(min(max(bus.y, top[1] + 1.0), top[3] - 1.0))
    low, high = min(y, bus.y) - 0.5, max(y, bus.y) + 0.5
    beside = [other["plate"] for other in placed if other is not cap and other["plate"][1] < y + 2.5
              and y - 2.5 < other["plate"][3]]
    east = min([other[0] for other in beside if other[0] > plate[2]] + [channel + 0.3]) - 1.35
    west = max([other[2] for other in beside if other[2] < plate[0]] + [-1.0]) + 1.35
    spots = [plate[2] + 1.4 + 0.4 * k for k in range(int((east - plate[2] - 1.4) / 0.4) + 1)]
    spots += [plate[0] - 1.4 - 0.4 * k for k in range(int((plate[0] - 1.4 - west) / 0.4) + 1)]
    shield = net in SHIELDED and abs(y - bus.y) > 2.0
    clearance = 1.7 if shield else 0.9
    for x in spots:
        x = snap(x)
        if not any(abs(x - ux) < clearance and low < uy2 and uy1 < high for ux, uy1, uy2 in used):
            break
    else:
        raise ValueError(f"{cap['device'].name}: no room for its top-plate drop")
    used.append((x, low, high))
    bus.xs.append(x)
    if shield:
        # A long VP or VN drop gets a VSS Metal3 line on each side, tied down to the VSS tracks and rails it crosses.
        for side in (x - 0.8, x + 0.8):
            used.append((side, low, high))
            canvas.box(METAL3, side - WIRE / 2, low, side + WIRE / 2, high)
            ties = 0
            for other in buses:
                if other.net == "VSS" and low + 0.2 <= other.y <= high - 0.2:
                    canvas.via2(side, other.y)
                    other.xs.append(side)
                    ties += 1
            for rail in rails:
                middle = (rail[1] + rail[2]) / 2
                if rail[0] == "VSS" and low + 0.6 <= middle <= high - 0.6:
                    canvas.box(METAL2, side - 0.15, middle - 0.45, side + 0.15, middle + 0.45)
                    for dy in (-0.25, 0.25):
                        canvas.via1(side, middle + dy)
                        canvas.via2(side, middle + dy)
                    ties += 1
            if not ties:
                raise ValueError(f"{cap['device'].name}: no VSS to tie the shield of its drop to")
    canvas.place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                               "vt1_columns": 1, "vt1_rows": 1}, x, y)
    edge = top[2] - 1.0 if x > plate[2] else top[0] + 1.0
    canvas.box(TOPMETAL1, edge, y - 0.82, x + (0.82 if x > plate[2] else -0.82), y + 0.82)
    canvas.box(METAL3, x - WIRE / 2, min(y, bus.y) - 0.145, x + WIRE / 2, max(y, bus.y) + 0.145)
    canvas.via2(x, bus.y)


def connect_bottom(canvas, cap, rows, buses, spines, channel, avoid):
    """Bottom plate through via stacks onto the rails of its net under it, or onto its Metal2 tracks there."""
    net = cap["device"].nets[1]
    plate = cap["plate"]
    inside = (plate[1] + 0.8, plate[3] - 0.8)
    west, east = plate[0] + 1.5, min(plate[2], channel) - 1.5
    left = min(row.left for row in rows)
    spots = []
    for row in rows:
        if row.rail and row.rail[0] == net and inside[0] <= (row.rail[1] + row.rail[2]) / 2 <= inside[1]:
            spots.append(("Metal1", max(west, row.left + 1.0), east, (row.rail[1] + row.rail[2]) / 2, None))
    if not spots:
        for bus in buses:
            if bus.net == net and inside[0] <= bus.y <= inside[1] and all(abs(bus.y - s[3]) > 2.0 for s in spots):
                x1, x2 = bus_span(bus, spines, left)
                spots.append(("Metal3", max(west, x1 + 0.5), min(east, x2 - 0.5), bus.y, bus))
    landed = 0
    for layer, x1, x2, y, bus in spots:
        for i in range(3):
            x = snap(x1 + (x2 - x1) * i / 2)
            while any(abs(x - other) < 1.2 for other in avoid) and x1 <= x <= x2:
                x = snap(x + (0.5 if i < 2 else -0.5))
            if not x1 <= x <= x2:
                continue
            canvas.place("via_stack", {"b_layer": layer, "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, x, y)
            if bus:
                canvas.via2(x, y)
                bus.xs.append(x)
            landed += 1
    if not landed:
        raise ValueError(f"{cap['device'].name}: no {net} rail or track under the cap")


def draw_caps(canvas, placed, rows, spines, channel):
    rails = [row.rail for row in rows if row.rail]
    buses = [bus for row in rows for bus in row.buses]
    used = [(x, -1e9, 1e9) for xs in spines.values() for x in xs]
    for cap in placed:
        connect_top(canvas, cap, placed, buses, rails, used, channel)
    avoid = [x for x, _, _ in used]
    for cap in placed:
        connect_bottom(canvas, cap, rows, buses, spines, channel, avoid)


# Block

def draw_rows(canvas, groups, x0, bottom):
    """Every transistor row and the resistor, from the mirror array at the bottom to the resistor at the top."""
    by_name = {device.name: device for device in groups["units"]}
    units = [by_name[name] for name in centroid([(device.name, device.ng) for device in groups["units"]])]
    rows = [unit_row(canvas, units, x0, bottom)]

    # PMOS rows, planned first because the widest row sets where the VN diode ends
    # The OTA loads come first, next to the input pair and the NMOS mirror below them.
    pmos_rows = []
    turn = groups["turn"]
    span = sum(device.ng * (device.l + 0.38) for device in turn)
    parts = max(1, math.ceil(span / ROW_LENGTH))
    for part in range(parts):
        counts = []
        for device in turn:
            pairs = device.ng // 2
            counts.append((device.name, pairs // parts + (1 if part < pairs % parts else 0)))
        pmos_rows.append(fingers_of(matched_slots(turn, counts, part == 0), "VDD"))
    for group in ("fixed", "loads"):
        devices = groups[group]
        pmos_rows.append(fingers_of(matched_slots(devices, [(d.name, d.ng // 2) for d in devices]), "VDD"))
    pmos_rows.insert(0, pmos_rows.pop())
    resistor = groups["resistors"][0]
    east = max([rows[0].right - 0.3, x0 + 0.7 + snap(resistor.l) + 0.43] +
               [row_end(canvas, fingers, x0) for fingers in pmos_rows])

    # trim switches
    nmos_rows = []
    switches = sorted(groups["switches"], key=lambda d: -d.w)
    nmos_rows.append((fingers_of([(device, device.ng, False) for device in switches], "VSS"), 0))

    # input pair as a cross-quad, A B over B A
    first, second = groups["pair"]
    halves = {device.name: (device.ng - device.ng // 2, device.ng // 2) for device in (first, second)}
    for level, (west, east_device) in enumerate(((first, second), (second, first))):
        slots = [(west, 1, True), (west, halves[west.name][level], False),
                 (east_device, halves[east_device.name][level], False), (east_device, 1, True)]
        nmos_rows.append((fingers_of(slots, "VSS"), 0))

    # NMOS mirror and line diodes
    # The VN diode ends the row at the east side, next to the tail array of the core.
    mirror = groups["mirror"]
    slots = matched_slots(mirror, [(device.name, device.ng // 2) for device in mirror])
    diodes = sorted(groups["diodes"], key=lambda d: d.gate == "VN")
    for device in diodes:
        # A whole-tail diode gets dummies like a tail; a diode of a few fingers does without.
        if device.ng > 4:
            slots += [(device, 1, True), (device, device.ng, False), (device, 1, True)]
        else:
            slots.append((device, device.ng, False))
    flush = diodes[-1].ng + (2 if diodes[-1].ng > 4 else 0)
    nmos_rows.append((fingers_of(slots, "VSS"), flush))
    for fingers, flush in nmos_rows:
        rows.append(finger_row(canvas, fingers, x0, rows[-1].top + ROW_GAP, "VSS", "ptap1", flush, east))

    # PMOS rows in one well
    for index, fingers in enumerate(pmos_rows):
        bottom = rows[-1].top + (ROW_GAP if index else WELL_GAP)
        rows.append(finger_row(canvas, fingers, x0, bottom, "VDD", "ntap1"))
    well = [row for row in rows if row.pmos]
    canvas.box(NWELL, min(r.left for r in well) - 0.5, well[0].bottom - 0.3,
               max(r.right for r in well) + 0.5, well[-1].top + 0.4)

    rows.append(resistor_row(canvas, resistor, x0, rows[-1].top + WELL_GAP))
    return rows


def plan_spines(rows, channel):
    """Metal3 spine positions {net: [x]}: one a net in the channel east of the rows, VN and VP between VSS spines.

    A net that stays in the west part of the block, such as the OTA mirror nodes, gets its spine just east of its
    own taps instead, so that it does not run to the channel and back.
    """
    buses = [bus for row in rows for bus in row.buses]
    uses, reach = {}, {}
    for bus in buses:
        uses[bus.net] = uses.get(bus.net, 0) + 1
        reach[bus.net] = max([reach.get(bus.net, 0.0)] + bus.xs)
    inner = [net for net in uses if uses[net] > 1 and net not in EAST_PORTS and net not in WEST_PORTS]
    local = [net for net in inner if reach[net] < channel - LOCAL_REACH]
    spines = {}
    x = 0.0
    for net in sorted(local, key=lambda n: reach[n]):
        x = snap(max(reach[net] + 1.5, x + SPINE))
        spines[net] = [x]
    for i, net in enumerate([net for net in inner if net not in local] + EAST_PORTS):
        spines.setdefault(net, []).append(channel + SPINE * i)
    edge = channel + SPINE * (len(inner) - len(local) + len(EAST_PORTS)) + 1.5
    return spines, edge


def draw_channel(canvas, rows, spines, edge):
    """Tracks, rails and spines, and the ports."""
    buses = [bus for row in rows for bus in row.buses]
    reach = {net: [] for net in spines}

    # tracks
    left = min(row.left for row in rows)
    for bus in buses:
        x1, x2 = bus_span(bus, spines, left)
        canvas.box(METAL2, x1, bus.y - WIRE / 2, x2, bus.y + WIRE / 2)
        for x in spines.get(bus.net, []):
            canvas.via2(x, bus.y)
            reach[bus.net].append(bus.y)

    # rails
    for row in rows:
        if not row.rail:
            continue
        net, y1, y2 = row.rail
        canvas.box(METAL1, row.left, y1, max(spines[net]) + 0.4, y2)
        middle = (y1 + y2) / 2
        for x in spines[net]:
            canvas.box(METAL2, x - 0.15, middle - 0.55, x + 0.15, middle + 0.55)
            for dy in (-0.3, 0.3):
                canvas.via1(x, middle + dy)
                canvas.via2(x, middle + dy)
            reach[net].append(middle)

    # east ports below the rows
    ports = {}
    for i, net in enumerate(EAST_PORTS):
        y = 1.0 + PORT_PITCH * i
        box = canvas.box(METAL2, min(spines[net]) - 0.25, y - PORT_WIDTH / 2, edge, y + PORT_WIDTH / 2)
        for x in spines[net]:
            canvas.via2(x, y)
        reach[net].append(y)
        if net not in ports:
            ports[net] = (METAL2, db.Box(canvas.dbu_of(edge - 1.0), box.bottom, box.right, box.top))

    # spines
    shield = [y for net in ["VSS"] + SHIELDED for y in reach[net]]
    for net, xs in spines.items():
        ys = shield if net == "VSS" else reach[net]
        for x in xs:
            canvas.box(METAL3, x - WIRE / 2, min(ys) - 0.3, x + WIRE / 2, max(ys) + 0.3)

    # west ports at the ends of their tracks
    for net in WEST_PORTS:
        y = [bus.y for bus in buses if bus.net == net][0]
        ports[net] = (METAL2, db.Box(0, canvas.dbu_of(y - WIRE / 2), canvas.dbu_of(1.0), canvas.dbu_of(y + WIRE / 2)))
    return ports


def draw_replica_bias(layout, schematic=SCHEMATIC):
    """Draws the replica_bias cell into layout and returns it with its ports: {name: ((layer, datatype), Box in dbu)}.

    Signal ports are Metal2 boxes at the west edge (IBIAS, TRIM2 to TRIM0) and at the east edge (the others),
    and VDD and VSS are Metal2 stubs at the east edge too.
    """
    groups = sort_devices(read_schematic(schematic))
    canvas = Canvas(layout, "replica_bias")
    x0 = 1.0
    rows = draw_rows(canvas, groups, x0, 1.0 + PORT_PITCH * len(EAST_PORTS) + 0.5)
    caps = place_caps(canvas, groups["caps"])
    channel = max([row.right + 1.5 for row in rows] + [cap["plate"][2] + CAP_GAP for cap in caps])
    spines, edge = plan_spines(rows, channel)
    draw_caps(canvas, caps, rows, spines, channel)
    ports = draw_channel(canvas, rows, spines, edge)
    for net, (layer, box) in ports.items():
        canvas.label(net, layer, box)
    return canvas.cell, ports


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: replica_bias.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw_replica_bias(layout)
    layout.write(sys.argv[1])
    box = cell.bbox()
    print(f"replica_bias {box.width() * layout.dbu:.1f} x {box.height() * layout.dbu:.1f} um, "
          f"ports {' '.join(sorted(ports))}")
