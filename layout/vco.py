#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco.py   Drawn LC oscillator core with band bank, written as GDS
# ---------------------------------------------------------------------------

import math
import os
import sys

import gdstk

import shapes
from shapes import HEAD, Row, bar_via, box, label, rect, resistor, rpm_group, stack, wire

# Devices stand in rows, each row with a channel of met4 lanes above it,
# one lane for each net the row uses. Every terminal rises to its lane on a
# met3 stub, and a net used in more than one channel climbs a met3 riser in
# a spine beside the rows. The tank rows are drawn twice, the outn half as
# the mirror image of the outp half, with a spine on each side.

PITCH = 0.8        # stubs, risers and bias lanes
TANK_PITCH = 2.0   # tank lanes, wide against coupling into the bank
LANE = 0.4
GAP = 2.2          # between items, clears wells of other nets
SEGMENT = 40.0     # longest straight resistor piece
RES_PITCH = 1.2
MIM_GAP = 1.6
WIDE = 12.0        # wider fingers get a second tap above, within reach of every diffusion
# Sides of each bit's capacitor units. A bit that is off leaves its
# capacitor in series with about 15 fF of its own wiring and switch, a larger
# share of a small bit, so the low bits are larger (weights 1 : 2.4 : 5.0 : 9.9
# with equal units, vco bench at slow, extraction, 2026-12-24).
BANK_UNITS = (5.10, 4.865, 4.725, 4.66)
FIXED_HALF = 7.86  # side of each fixed capacitor half

MIRROR = {"outp": "outn", "outn": "outp"}
for _k in range(4):
    MIRROR[f"bp{_k}"], MIRROR[f"bn{_k}"] = f"bn{_k}", f"bp{_k}"
for _k in range(1, 4):
    MIRROR[f"gp{_k}"], MIRROR[f"gn{_k}"] = f"gn{_k}", f"gp{_k}"
RIGHT_SPINE = {"outn"} | {f"bn{k}" for k in range(4)} | {f"gn{k}" for k in range(1, 4)}

PORTS = ["vdd", "vss", "en", "precharge", "ib_vco", "vtune", "vb_var",
         "band0", "band1", "band2", "band3", "outp", "outn"]


# ---------------------------------------------------------------------------
# Items
# ---------------------------------------------------------------------------

def mos(kind, w, l, fingers, d, g, s, b, lvt=False):
    return {"type": "mos", "kind": kind, "w": w, "l": l, "n": fingers, "lvt": lvt,
            "nets": {"b": b, "s": s, "g": g, "d": d}}


def nmos(w, l, fingers, d, g, s, b="vss", lvt=False):
    return mos("n", w, l, fingers, d, g, s, b, lvt)


def pmos(w, l, fingers, d, g, s, b="vdd", lvt=False):
    return mos("p", w, l, fingers, d, g, s, b, lvt)


def res(length, a, b):
    return {"type": "res", "l": length, "nets": {"a": a, "b": b}}


def cap(w, count, top, bottom, columns=None):
    return {"type": "mim", "w": w, "n": count, "columns": columns or count,
            "nets": {"top": top, "bottom": bottom}}


def item_width(item):
    if item["type"] == "mos":
        pitch = item["l"] + 0.33
        return max(0.29 + item["n"] * pitch, 4 * PITCH)
    if item["type"] == "res":
        pieces = math.ceil(item["l"] / SEGMENT - 1e-9)
        return max((pieces - 1) * RES_PITCH + 1.3, 2 * PITCH + 0.4)
    return item["columns"] * (item["w"] + 0.4 + MIM_GAP) - MIM_GAP


def item_height(item):
    if item["type"] == "mos":
        return 1.8 + item["w"] + (2.1 if item["w"] > WIDE else 0.7)
    if item["type"] == "res":
        pieces = math.ceil(item["l"] / SEGMENT - 1e-9)
        return item["l"] / pieces + 2 * HEAD + 0.4
    rows = math.ceil(item["n"] / item["columns"])
    return rows * (item["w"] + 0.4 + MIM_GAP) - MIM_GAP + 2.2


# ---------------------------------------------------------------------------
# Item drawing; each returns its stubs as (net, x, y)
# ---------------------------------------------------------------------------

def draw_mos(item, x0, yr):
    w, l, n = item["w"], item["l"], item["n"]
    nets = item["nets"]
    y0 = yr + 1.8
    top = y0 + w
    row = Row(x0, y0, w, l, ["top"] * n, kind=item["kind"], lvt=item["lvt"])
    x1 = x0 + item_width(item)
    x_stub = {key: x0 + 0.4 + k * PITCH for k, key in enumerate(("b", "s", "g", "d"))}

    # body tap strip under the device
    y_tap = yr + 0.6
    y_taps = [y_tap] + ([row.bar("top") + 0.9] if w > WIDE else [])
    for y in y_taps:
        (shapes.ptap if item["kind"] == "n" else shapes.ntap)(x0, x1, y)
        stack(x_stub["b"], y, 1, 3)
    if item["kind"] == "p":
        rect("nwell", x0 - 0.4, yr + 0.1, x1 + 0.4, (y_taps[-1] if w > WIDE else top) + 0.7)

    # sources below the diffusion
    y_s = y0 - 0.45
    source_columns = list(range(0, n + 1, 2))
    for c in range(n + 1):
        x = row.column(c)
        rect("li", x - 0.085, y0 + 0.1, x + 0.085, top - 0.1)
    for c in source_columns:
        x = row.column(c)
        rect("met1", x - 0.13, y0 - 0.61, x + 0.13, y0 + 0.1)
        box("via1", x, y_s, 0.15, 0.15)
    xs = [row.column(c) for c in source_columns] + [x_stub["s"]]
    rect("met2", min(xs) - 0.2, y_s - 0.15, max(xs) + 0.2, y_s + 0.15)

    # drains on a strap inside the diffusion
    y_d = top - 0.5 if w >= 2 else y0 + w / 2
    height = 0.5 if w >= 2 else 0.3
    drain_columns = list(range(1, n + 1, 2))
    for c in drain_columns:
        box("via1", row.column(c), y_d, 0.15, 0.15)
    xs = [row.column(c) for c in drain_columns] + [x_stub["d"]]
    rect("met2", min(xs) - 0.2, y_d - height / 2, max(xs) + 0.2, y_d + height / 2)

    # gate bar out to its stub
    y_g = row.bar("top")
    row.bar_extend("top", x_stub["g"])
    bar_via(x_stub["g"], y_g)

    for key in ("s", "d"):
        box("via2", x_stub[key], y_s if key == "s" else y_d, 0.2, 0.2)
    return [(nets["b"], x_stub["b"], y_tap), (nets["s"], x_stub["s"], y_s),
            (nets["g"], x_stub["g"], y_g), (nets["d"], x_stub["d"], y_d)]


def draw_res(item, x0, yr):
    pieces = math.ceil(item["l"] / SEGMENT - 1e-9)
    length = round(item["l"] / pieces, 3)
    xs = [x0 + 0.65 + k * RES_PITCH for k in range(pieces)]
    heads = [resistor(x, yr, 0.35, length) for x in xs]
    rpm_group(min(xs[0] - 0.175, xs[-1] - 0.44), yr, max(xs[-1] + 0.175, xs[0] + 0.44), yr + length + 2 * HEAD)

    # pieces joined alternately at the top and the bottom
    for k in range(pieces - 1):
        end = 1 if k % 2 == 0 else 0
        y = heads[k][end][1]
        rect("met1", xs[k] - 0.125, y - 0.5, xs[k + 1] + 0.125, y + 0.5)

    # the two ends step aside onto their stubs
    first = heads[0][0]
    last = heads[-1][0] if pieces % 2 == 0 else heads[-1][1]
    ends = []
    for net, (x, y), step in ((item["nets"]["a"], first, -0.45), (item["nets"]["b"], last, 0.45)):
        x_stub = x + step
        rect("met1", min(x, x_stub) - 0.2, y - 0.2, max(x, x_stub) + 0.2, y + 0.2)
        bar_via(x_stub, y)
        ends.append((net, x_stub, y))
    return ends


def draw_mim(item, x0, yr):
    w = item["w"]
    unit = w + 0.4 + MIM_GAP
    columns = item["columns"]
    rows = math.ceil(item["n"] / columns)
    y_top = yr + rows * unit - MIM_GAP
    origins = []
    for k in range(item["n"]):
        i, j = k % columns, k // columns
        origins.append((x0 + 0.2 + i * unit, y_top - 0.2 - w - j * unit))
    for x, y in origins:
        shapes.mim(x, y, w, w)

    # one bottom plate under every unit, top plates joined in met4
    rect("met3", x0, y_top - rows * unit + MIM_GAP, x0 + min(columns, item["n"]) * unit - MIM_GAP, y_top)
    for k, (x, y) in enumerate(origins):
        i = k % columns
        if i + 1 < columns and k + 1 < item["n"]:
            rect("met4", x + w - 1.0, y + w / 2 - 0.6, x + unit + 1.0, y + w / 2 + 0.6)
        if i == 0 and k + columns < item["n"]:
            rect("met4", x + w / 2 - 0.6, y - unit + w - 1.0, x + w / 2 + 0.6, y + 1.0)

    # stubs: bottom plate straight up, top plate through a met4 tab
    x_first, y_first = origins[0]
    x_bottom = x0 + 0.4
    x_top = x_first + w - 0.4
    rect("met4", x_top - 0.25, y_first + w - 1.0, x_top + 0.25, y_top + 1.85)
    stack(x_top, y_top + 1.6, 3, 4)
    return [(item["nets"]["bottom"], x_bottom, y_top - 0.2), (item["nets"]["top"], x_top, y_top + 1.6)]


DRAW = {"mos": draw_mos, "res": draw_res, "mim": draw_mim}


# ---------------------------------------------------------------------------
# Rows, channels and spines
# ---------------------------------------------------------------------------

class Layout:
    def __init__(self):
        self.stubs = []        # (net, x, y_from, channel index)
        self.channels = []     # {net: lane y} of each channel
        self.y = 0.0
        self.x_left = 0.0
        self.x_right = 0.0
        self.pitch = PITCH
        self.risers = {}       # net -> x of a riser outside the spines

    def place(self, item, x0, yr, mirrored):
        shapes.mirror = -1 if mirrored else 1
        ends = DRAW[item["type"]](item, x0, yr)
        shapes.mirror = 1
        sign = -1 if mirrored else 1
        edges = (sign * x0, sign * (x0 + item_width(item)))
        self.x_left = min(self.x_left, *edges)
        self.x_right = max(self.x_right, *edges)
        return [(net, sign * x, y) for net, x, y in ends]

    def row(self, left=(), centre=(), start=None):
        """Items left of the axis (listed outward) with their mirror images, and centred items.

        With start, the items are placed left to right from there, unmirrored.
        """
        height = max(item_height(i) for i in list(left) + list(centre))
        yr = self.y
        ends = []
        if start is not None:
            x = start
            for item in left:
                ends += self.place(item, x, yr, False)
                x += item_width(item) + GAP
        else:
            span = sum(item_width(i) for i in centre) + GAP * (len(centre) - 1) if centre else -GAP
            x = -span / 2
            for item in centre:
                ends += self.place(item, x, yr, False)
                x += item_width(item) + GAP
            x = -span / 2 - GAP
            for item in left:
                x -= item_width(item)
                ends += self.place(item, x, yr, False)
                ends += self.place(mirror_item(item), x, yr, True)
                x -= GAP
        self.y = yr + height
        self.channel(ends)

    def channel(self, ends):
        """Lanes above a row; a tank net and its mirror share a lane when each keeps to its own half."""
        sides, nets = {}, []
        for net, x, _ in ends:
            sides.setdefault(net, set()).add(x < 0)
            if net not in nets:
                nets.append(net)
        y0 = self.y + 0.8
        lanes, shared, count = {}, set(), 0
        for net in nets:
            partner = MIRROR.get(net)
            left = net not in RIGHT_SPINE
            if (partner in lanes and partner not in shared and sides[net] == {left}
                    and sides[partner] == {not left}):
                lanes[net] = lanes[partner]
                shared |= {net, partner}
                continue
            lanes[net] = y0 + count * self.pitch
            count += 1
        index = len(self.channels)
        self.channels.append(lanes)
        for net, x, y in ends:
            self.stubs.append((net, x, y, index))
        self.y = y0 + (count - 1) * self.pitch + 1.4

    def gap(self, height):
        self.y += height


def mirror_item(item):
    other = dict(item)
    other["nets"] = {k: MIRROR.get(v, v) for k, v in item["nets"].items()}
    return other


def finish(layout):
    """Stubs, lanes and risers."""
    channels_of = {}
    for net, x, y, index in layout.stubs:
        channels_of.setdefault(net, set()).add(index)
    climbing = sorted((n for n, c in channels_of.items() if len(c) > 1 or n in PORTS),
                      key=lambda n: (n in RIGHT_SPINE, PORTS.index(n) if n in PORTS else 99, n))
    spine = {}
    for net, x in layout.risers.items():
        # step towards the axis until no stub runs beside the riser
        y_low = min(layout.channels[i][net] for i in channels_of[net])
        while any(abs(x - xs) < PITCH and max(ys, layout.channels[i][n]) >= y_low
                  for n, xs, ys, i in layout.stubs):
            x -= math.copysign(0.1, x)
        spine[net] = x
    left = [n for n in climbing if n not in RIGHT_SPINE and n not in spine]
    right = [n for n in climbing if n in RIGHT_SPINE and n not in spine]
    for k, net in enumerate(left):
        spine[net] = layout.x_left - 2.0 - k * PITCH
    for k, net in enumerate(right):
        spine[net] = layout.x_right + 2.0 + k * PITCH

    extent = {}
    for net, x, y, index in layout.stubs:
        y_lane = layout.channels[index][net]
        wire("met3", x, y, x, y_lane, LANE)
        box("via3", x, y_lane, 0.2, 0.2)
        low, high = extent.get((net, index), (x, x))
        extent[(net, index)] = (min(low, x), max(high, x))
    for (net, index), (low, high) in extent.items():
        y_lane = layout.channels[index][net]
        if net in spine:
            low, high = min(low, spine[net]), max(high, spine[net])
            box("via3", spine[net], y_lane, 0.2, 0.2)
        wire("met4", low, y_lane, high, y_lane, LANE)

    for net, x in spine.items():
        ys = [layout.channels[i][net] for i in channels_of[net]]
        y_high = max(ys) if net not in PORTS else layout.y + 1.0
        wire("met3", x, min(ys), x, y_high, LANE)
        if net in PORTS:
            label("met3", net, x, y_high - 0.3)
    return spine


# ---------------------------------------------------------------------------
# Cross-coupled pair in its deep n-well
# ---------------------------------------------------------------------------

def deep_well(x0, y0, x1, y1):
    """Deep n-well with its n-well ring, tapped to vdd along the top."""
    rect("dnwell", x0, y0, x1, y1)
    for a in ((x0 - 0.4, y0 - 0.4, x1 + 0.4, y0 + 1.03), (x0 - 0.4, y1 - 1.03, x1 + 0.4, y1 + 0.4),
              (x0 - 0.4, y0 - 0.4, x0 + 1.03, y1 + 0.4), (x1 - 1.03, y0 - 0.4, x1 + 0.4, y1 + 0.4)):
        rect("nwell", *a)
    y_tap = y1 - 0.3
    shapes.ntap(x0 + 0.5, x1 - 0.5, y_tap)
    return y_tap


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def tank(layout):
    layout.pitch = TANK_PITCH
    # varactor pairs, wells and channels on vtune
    layout.row(left=[pmos(20, 0.5, 23, "vtune", "gp3", "vtune", "vtune"),
                     pmos(12, 0.5, 2, "vtune", "gp2", "vtune", "vtune"),
                     pmos(16, 0.5, 4, "vtune", "gp1", "vtune", "vtune")])

    # gate and bank bias resistors
    layout.row(left=[res(2.05, "vt3", "gp3"), res(8.9, "vt2", "gp2"), res(4.62, "vt1", "gp1"),
                     res(86.3, "vb_var", "bp0"), res(86.3, "vb_var", "bp1"),
                     res(86.3, "vb_var", "bp2"), res(86.3, "vb_var", "bp3")])

    # band switches on the axis, pull-downs beside them
    for k, fingers in ((0, 1), (1, 2), (2, 4), (3, 8)):
        layout.row(left=[nmos(0.42, 0.15, 1, f"bp{k}", f"band{k}", "vss")],
                   centre=[nmos(10, 0.15, fingers, f"bn{k}", f"band{k}", f"bp{k}", lvt=True)])

    # bank and coupling capacitors, top plates on the tank
    layout.row(left=[cap(BANK_UNITS[0], 1, "outp", "bp0"), cap(BANK_UNITS[1], 2, "outp", "bp1", columns=1),
                     cap(BANK_UNITS[2], 4, "outp", "bp2", columns=2), cap(BANK_UNITS[3], 8, "outp", "bp3", columns=4),
                     cap(9.58, 1, "outp", "gp1"), cap(13.93, 1, "outp", "gp2"),
                     cap(10.24, 1, "outp", "gp3")])

    # pair and the fixed capacitor halves
    layout.gap(3.0)
    yr = layout.y
    pair = nmos(5, 0.15, 12, "outp", "outn", "cs", "cs")
    width = item_width(pair)
    x_pair = -3.0 - width
    ends = layout.place(pair, x_pair, yr, False)
    ends += layout.place(mirror_item(pair), x_pair, yr, True)
    y_dnw_top = yr + item_height(pair) + 1.0
    y_ring_tap = deep_well(x_pair - 2.5, yr - 2.5, -x_pair + 2.5, y_dnw_top)
    stack(0.0, y_ring_tap, 1, 3)
    ends.append(("vdd", 0.0, y_ring_tap))
    fixed = cap(FIXED_HALF, 1, "outp", "outn")
    x_fixed = x_pair - 2.5 - 6.0 - item_width(fixed)
    ends += layout.place(fixed, x_fixed, yr, False)
    ends += layout.place(mirror_item(fixed), x_fixed, yr, True)

    # outp and outn climb between the fixed capacitor and the ring, so that
    # no other riser runs beside them
    x_riser = (x_fixed + item_width(fixed) + x_pair - 2.9) / 2
    layout.risers.update({"outp": x_riser, "outn": -x_riser})
    layout.y = max(y_dnw_top + 0.4, yr + item_height(fixed))
    layout.channel(ends)


def bias(layout, start):
    # tail mirror, enable and the regulator's devices
    layout.row(start=start, left=[
        nmos(5, 0.5, 2, "ib_vco", "ib_vco", "vss"),
        nmos(5, 0.5, 50, "cs", "tg", "vss"),
        nmos(1, 0.15, 1, "ib_vco", "en", "tg"),
        nmos(1, 0.15, 1, "tg", "enb", "vss"),
        pmos(1, 0.15, 1, "enb", "en", "vdd"),
        nmos(0.5, 0.15, 1, "enb", "en", "vss"),
        nmos(0.42, 0.5, 1, "rtail", "ib_vco", "vss"),
        nmos(2, 1, 1, "ro", "rref", "rtail"),
        nmos(2, 1, 1, "rob", "rfb", "rtail"),
        pmos(8, 1, 2, "ro", "rob", "vdd"),
        pmos(8, 1, 2, "rob", "rob", "vdd"),
        pmos(0.42, 0.15, 1, "ro", "en", "vdd"),
        pmos(16, 1, 8, "vt1", "ro", "vdd"),
    ])

    # replica, tap string, string gates and the precharge logic
    layout.row(start=start, left=[
        pmos(4, 0.5, 1, "rg", "rg", "vt1", "vt1"),
        nmos(1.7, 0.5, 1, "rg", "ib_vco", "vss"),
        nmos(0.42, 0.8, 1, "cd", "ib_vco", "vss"),
        pmos(4, 2, 1, "cd", "cd", "vt1", "vt1"),
        pmos(4, 2, 1, "vt3s", "cd", "vt1", "vt1"),
        nmos(2, 0.15, 1, "vt2s", "pcb", "vt2"),
        pmos(2, 0.15, 1, "vt2s", "pc", "vt2"),
        nmos(2, 0.15, 1, "vt3s", "pcb", "vt3"),
        pmos(2, 0.15, 1, "vt3s", "pc", "vt3"),
        pmos(1, 0.15, 1, "pc", "pcb", "vdd"),
        nmos(0.5, 0.15, 1, "pc", "pcb", "vss"),
        pmos(0.42, 0.15, 1, "sr", "enb", "vdd"),
        nmos(0.42, 0.15, 1, "st", "enb", "vss"),
        pmos(0.42, 1, 1, "sl", "st", "vdd"),
        nmos(0.42, 1, 1, "sl", "st", "vss"),
        pmos(1, 0.15, 1, "pa", "precharge", "vdd"),
        pmos(1, 0.15, 1, "pcb", "en", "pa"),
        pmos(1, 0.15, 1, "pcb", "sl", "pa"),
        nmos(0.5, 0.15, 1, "pcb", "precharge", "vss"),
        nmos(0.5, 0.15, 1, "pcb", "en", "an"),
        nmos(0.5, 0.15, 1, "an", "sl", "vss"),
        nmos(8, 1, 2, "ro", "rref", "ra2s", lvt=True),
        nmos(8, 1, 2, "rob", "rfb", "rb2s", lvt=True),
        nmos(4, 0.15, 1, "rt2", "pc", "rbt"),
        nmos(0.42, 0.5, 16, "rbt", "ib_vco", "vss"),
    ])

    # pfet bias units and the vt3 follower
    layout.row(start=start, left=[
        nmos(0.9, 2, 1, "pbs", "ib_vco", "vss"),
        nmos(1, 0.15, 1, "pp", "pc", "pbs"),
        pmos(4, 1, 1, "pp", "pp", "vdd"),
        pmos(0.42, 0.15, 1, "pp", "pc", "vdd"),
        nmos(0.9, 2, 1, "p3s", "ib_vco", "vss"),
        nmos(1, 0.15, 1, "pp3", "pc", "p3s"),
        pmos(8, 1, 1, "pp3", "pp3", "vdd"),
        pmos(0.42, 0.15, 1, "pp3", "pc", "vdd"),
        pmos(8, 1, 1, "x3", "pp3", "vdd"),
        pmos(2, 0.15, 1, "d3d", "pcb", "x3"),
        pmos(0.42, 0.15, 1, "d3d", "pc", "vdd"),
        nmos(2, 0.5, 4, "d3d", "x3", "vt3s", lvt=True),
        nmos(0.9, 2, 1, "c3s", "ib_vco", "vss"),
        nmos(1, 0.15, 1, "vt3s", "pc", "c3s"),
        nmos(2, 0.5, 64, "vdd", "x3", "vt3", lvt=True),
        nmos(0.9, 2, 16, "b3s", "ib_vco", "vss"),
        nmos(5, 0.15, 1, "vt3", "pc", "b3s"),
        nmos(0.42, 0.15, 1, "x3", "pcb", "vss"),
    ])

    # vt2 follower
    layout.row(start=start, left=[
        pmos(2, 1, 1, "d2d", "g2", "vt2s", "vt2s", lvt=True),
        nmos(2, 0.15, 1, "d2d", "pc", "g2"),
        nmos(0.42, 0.15, 1, "d2d", "pcb", "vss"),
        nmos(0.9, 2, 1, "g2s", "ib_vco", "vss"),
        nmos(1, 0.15, 1, "g2", "pc", "g2s"),
        pmos(4, 1, 1, "vt2s", "pp", "vdd"),
        pmos(2, 1, 13, "vss", "g2", "vt2", "vt2", lvt=True),
        pmos(4, 1, 14, "vt2", "pp", "vdd"),
        pmos(0.42, 0.15, 1, "g2", "pc", "vdd"),
    ])

    # resistors
    layout.row(start=start, left=[
        res(151.2, "vt1", "rfb"), res(194.4, "rfb", "vss"),
        res(64.79, "vb_var", "rref"), res(194.4, "rref", "vss"),
        res(87.18, "vt1", "vt2s"), res(85.43, "vt2s", "vt3s"), res(39.17, "vt3s", "rg"),
        res(677.59, "sr", "st"), res(3.76, "ra2s", "rt2"), res(3.76, "rb2s", "rt2"),
    ])

    # capacitors
    layout.row(start=start, left=[
        cap(38.5, 1, "ro", "vt1"), cap(38.5, 1, "st", "vss"), cap(16, 1, "tg", "vss"),
        cap(31.47, 5, "vt1", "vss", columns=2),
    ])
    layout.row(start=start, left=[cap(31.47, 5, "vt2", "vss", columns=2),
                                  cap(31.47, 20, "vt3", "vss", columns=5)])


def draw():
    shapes.LAYER["dnwell"] = (64, 18)
    layout = Layout()
    bias(layout, -120.0)
    layout.gap(3.0)
    tank(layout)
    finish(layout)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco.gds"
    shapes.cell = gdstk.Cell("vco")
    draw()
    library = gdstk.Library("vco", unit=1e-6, precision=1e-9)
    library.add(shapes.cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
