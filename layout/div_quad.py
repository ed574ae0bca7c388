#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# div_quad.py   Drawn CML quadrature divider, written as GDS
# ---------------------------------------------------------------------------

import os
import sys

import gdstk

# ---------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ---------------------------------------------------------------------------

LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}

PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

cell = gdstk.Cell("div_quad")
mirror = 1


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    # Every shape passes here, so the slave latch is drawn by flipping x.
    x0, x1 = mirror * x0, mirror * x1
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=number, datatype=kind))


def box(layer, xc, yc, width, height):
    # Centre on the grid first, so that a cut keeps its exact size.
    xc, yc = snap(xc), snap(yc)
    rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)


def label(metal, text, x, y, width=0.3, height=0.3):
    box_layer = PIN[metal]
    x = mirror * x
    cell.add(gdstk.rectangle((snap(x - width / 2), snap(y - height / 2)),
                             (snap(x + width / 2), snap(y + height / 2)),
                             layer=box_layer[0], datatype=box_layer[1]))
    cell.add(gdstk.Label(text, (snap(x), snap(y)),
                         layer=TEXT[metal][0], texttype=TEXT[metal][1]))


def cuts(layer, size, space, x0, y0, x1, y1):
    """Largest centred array of square cuts inside a window."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    xs = snap((x0 + x1) / 2 - (columns - 1) * pitch / 2)
    ys = snap((y0 + y1) / 2 - (rows - 1) * pitch / 2)
    for i in range(columns):
        for j in range(rows):
            box(layer, xs + i * pitch, ys + j * pitch, size, size)


# ---------------------------------------------------------------------------
# Via stacks
# ---------------------------------------------------------------------------

METALS = ["li", "met1", "met2", "met3", "met4"]
CUT = {0: ("mcon", 0.17), 1: ("via1", 0.15), 2: ("via2", 0.20), 3: ("via3", 0.20)}
PAD = {0: 0.33, 1: 0.40, 2: 0.40, 3: 0.50, 4: 0.50}


def stack(x, y, low, high):
    """Pads and single cuts from metal level low up to metal level high."""
    for level in range(low, high + 1):
        box(METALS[level], x, y, PAD[level], PAD[level])
    for level in range(low, high):
        name, size = CUT[level]
        box(name, x, y, size, size)


def wire(metal, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire between two centre points."""
    if abs(y1 - y0) < 1e-9:
        rect(metal, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
    else:
        rect(metal, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)


TRACK = 0.40   # met3 and met4 routing width
STRAP = 0.50   # met2 straps over a finger row


# ---------------------------------------------------------------------------
# Finger row
# ---------------------------------------------------------------------------

class Row:
    """Fingers of one width and length on a shared diffusion, left to right."""

    def __init__(self, x0, y0, w, l, sides, kind="n", lvt=False):
        self.x0, self.y0, self.w, self.l = x0, y0, w, l
        self.pitch = l + 0.33
        self.fingers = len(sides)
        self.x1 = x0 + 0.29 + self.fingers * self.pitch
        self.sides = sides
        self.reach = 0.285 if kind == "n" else 0.335
        top, bottom = y0 + w, y0

        # diffusion and implants
        rect("diff", x0, bottom, self.x1, top)
        rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, bottom - 0.125, self.x1 + 0.125, top + 0.125)
        if lvt:
            rect("lvtn", x0 - 0.18, bottom - 0.18, self.x1 + 0.18, top + 0.18)

        # source and drain columns
        count = int((w - 0.12) / 0.34 + 0.5)
        for column in range(self.fingers + 1):
            x = self.column(column)
            span = (2 * count - 1) * 0.17
            for k in range(count):
                box("licon", x, bottom + w / 2 - span / 2 + 0.085 + k * 0.34, 0.17, 0.17)
            rect("li", x - 0.085, bottom + w / 2 - span / 2 - 0.08, x + 0.085, bottom + w / 2 + span / 2 + 0.08)
            cuts("mcon", 0.17, 0.19, x - 0.085, bottom + 0.10, x + 0.085, top - 0.10)
            rect("met1", x - 0.13, bottom + 0.04, x + 0.13, top - 0.04)

        # gates, each joined to its bar above or below the diffusion
        for finger, side in enumerate(sides):
            x = self.gate(finger)
            y_low = bottom - self.reach - 0.165 if side == "bottom" else bottom - 0.13
            y_high = top + self.reach + 0.165 if side == "top" else top + 0.13
            rect("poly", x - l / 2, y_low, x + l / 2, y_high)
        for side in ("top", "bottom"):
            gates = [self.gate(f) for f, s in enumerate(sides) if s == side]
            if not gates:
                continue
            yc = self.bar(side)
            half = max(l / 2, 0.135)
            rect("poly", gates[0] - half, yc - 0.165, gates[-1] + half, yc + 0.165)
            rect("npc", gates[0] - 0.185, yc - 0.185, gates[-1] + 0.185, yc + 0.185)
            rect("li", gates[0] - 0.165, yc - 0.085, gates[-1] + 0.165, yc + 0.085)
            for x in gates:
                box("licon", x, yc, 0.17, 0.17)
                box("mcon", x, yc, 0.17, 0.17)
            rect("met1", gates[0] - 0.145, yc - 0.145, gates[-1] + 0.145, yc + 0.145)

    def column(self, index):
        return self.x0 + 0.145 + index * self.pitch

    def gate(self, index):
        return self.x0 + 0.145 + (index + 0.5) * self.pitch

    def bar(self, side):
        return self.y0 + self.w + self.reach if side == "top" else self.y0 - self.reach

    def band(self, which):
        if self.w >= 2:
            return self.y0 + (0.5 if which == "low" else self.w - 0.5)
        return self.y0 + (0.25 if which == "low" else self.w - 0.25)

    def strap(self, which, columns, x_from=None, x_to=None):
        """met2 strap along one band, with a via down to each listed column."""
        y = self.band(which)
        height = STRAP if self.w >= 2 else 0.30
        xs = [self.column(c) for c in columns]
        left = min(xs + ([x_from] if x_from is not None else [])) - 0.2
        right = max(xs + ([x_to] if x_to is not None else [])) + 0.2
        rect("met2", left, y - height / 2, right, y + height / 2)
        for x in xs:
            box("via1", x, y, 0.15, 0.15)

    def bar_extend(self, side, x_to):
        """Stretch a gate bar's met1 to a contact point."""
        gates = [self.gate(f) for f, s in enumerate(self.sides) if s == side]
        yc = self.bar(side)
        rect("met1", min(gates[0] - 0.145, x_to - 0.2), yc - 0.145, max(gates[-1] + 0.145, x_to + 0.2), yc + 0.145)


def track_via(x, y):
    """met3 track onto a met2 strap."""
    box("via2", x, y, 0.2, 0.2)
    box("met2", x, y, 0.4, 0.4)


def bar_via(x, y):
    """met3 track onto a met1 gate bar."""
    box("via1", x, y, 0.15, 0.15)
    box("met2", x, y, 0.40, 0.37)
    box("via2", x, y, 0.2, 0.2)


def ptap(x0, x1, yc):
    """Substrate tap strip tied to vss on met1."""
    rect("tap", x0, yc - 0.205, x1, yc + 0.205)
    rect("psdm", x0 - 0.125, yc - 0.33, x1 + 0.125, yc + 0.33)
    rect("li", x0, yc - 0.165, x1, yc + 0.165)
    cuts("licon", 0.17, 0.17, x0 + 0.05, yc - 0.085, x1 - 0.05, yc + 0.085)
    cuts("mcon", 0.17, 0.19, x0 + 0.05, yc - 0.085, x1 - 0.05, yc + 0.085)
    rect("met1", x0, yc - 0.2, x1, yc + 0.2)


def ntap(x0, x1, yc):
    """n-well tap strip tied to vdd on met1."""
    rect("tap", x0, yc - 0.205, x1, yc + 0.205)
    rect("nsdm", x0 - 0.125, yc - 0.33, x1 + 0.125, yc + 0.33)
    rect("li", x0, yc - 0.165, x1, yc + 0.165)
    cuts("licon", 0.17, 0.17, x0 + 0.05, yc - 0.085, x1 - 0.05, yc + 0.085)
    cuts("mcon", 0.17, 0.19, x0 + 0.05, yc - 0.085, x1 - 0.05, yc + 0.085)
    rect("met1", x0, yc - 0.2, x1, yc + 0.2)


# ---------------------------------------------------------------------------
# High-poly resistor and MIM capacitor
# ---------------------------------------------------------------------------

HEAD = 2.08


def resistor(xc, y0, w, length):
    """Vertical res_high_po from y0 upwards; returns the two head centres."""
    y1 = y0 + length + 2 * HEAD
    rect("poly", xc - w / 2, y0, xc + w / 2, y1)
    rect("polyres", xc - w / 2, y0 + HEAD, xc + w / 2, y1 - HEAD)
    rect("psdm", xc - w / 2 - 0.11, y0 - 0.11, xc + w / 2 + 0.11, y1 + 0.11)
    rect("npc", xc - w / 2 - 0.095, y0 - 0.095, xc + w / 2 + 0.095, y1 + 0.095)
    slots = 1 if w < 1 else int((w - 0.19) / 0.71) + 1
    for k in range(slots):
        x = xc + (k - (slots - 1) / 2) * 0.71
        rect("licon", x - 0.095, y0 + 0.08, x + 0.095, y0 + HEAD)
        rect("licon", x - 0.095, y1 - HEAD, x + 0.095, y1 - 0.08)
    for ya, yb in ((y0, y0 + HEAD + 0.08), (y1 - HEAD - 0.08, y1)):
        rect("li", xc - w / 2, ya, xc + w / 2, yb)
    inset = 0.125 if w < 1 else w / 2 - 0.02
    for ya, yb in ((y0 + 0.03, y0 + HEAD + 0.055), (y1 - HEAD - 0.055, y1 - 0.03)):
        rect("met1", xc - inset, ya, xc + inset, yb)
        cuts("mcon", 0.17, 0.19, xc - inset + 0.03, ya + 0.06, xc + inset - 0.03, yb - 0.06)
    return (xc, y0 + HEAD / 2), (xc, y1 - HEAD / 2)


def rpm_group(x0, y0, x1, y1):
    """One precision-implant window over a group of resistors."""
    rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def mim(x0, y0, w, l):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate."""
    rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    rect("capm", x0, y0, x0 + w, y0 + l)
    cuts("via3", 0.2, 0.2, x0 + 0.4, y0 + 0.4, x0 + w - 0.4, y0 + l - 0.4)
    rect("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)


# ---------------------------------------------------------------------------
# Latch (master drawn at x < 0, slave as its mirror image)
# ---------------------------------------------------------------------------

GAP = 2.0          # half width of the centre channel
DROP = 1.4         # centre-channel contact column
TRUNK = 0.5        # clock trunks
FINGER_W = 2.0     # every finger but the replica
Y_TAIL = [1.5, 5.0, 8.5]
Y_B, Y_C, Y_D = 13.5, 17.0, 20.5
Y_RES = 24.0
RES_L = 3.3

# track columns of the master (slave at the mirror x)
X_IP, X_MHOLD, X_IN, X_MTRACK, X_MTAIL, X_VTAIL, X_VSS, X_VDD = \
    -3.1, -3.9, -5.9, -6.7, -7.5, -8.5, -10.3, -12.9


def latch(n):
    """One CML latch; n maps the roles to this latch's nets (for labels only)."""
    pair = 12 * 0.48 + 0.29
    track_pair = 8 * 0.48 + 0.29
    tail_width = 12 * 0.83 + 0.29

    # finger rows
    tails = [Row(-GAP - tail_width, y, FINGER_W, 0.5, ["top"] * 12) for y in Y_TAIL]
    clock = Row(-GAP - pair, Y_B, FINGER_W, 0.15, ["top"] * 6 + ["bottom"] * 6, lvt=True)
    track = Row(-GAP - track_pair, Y_C, FINGER_W, 0.15, ["top"] * 4 + ["bottom"] * 4, lvt=True)
    hold = Row(-GAP - pair, Y_D, FINGER_W, 0.15, ["top"] * 6 + ["bottom"] * 6, lvt=True)

    # load resistors: outer one on the outer drains, inner one on the inner drains
    outer_low, outer_high = resistor(X_IN - 1.05, Y_RES, 2.85, RES_L)
    inner_low, inner_high = resistor(X_IP, Y_RES, 2.85, RES_L)
    rpm_group(X_IN - 1.05 - 1.425, Y_RES, X_IP + 1.425, Y_RES + RES_L + 2 * HEAD)

    # tail rows: sources to vss, drains to the tail node, gates to vtail
    for row in tails:
        row.strap("low", range(0, 13, 2), x_from=X_VSS)
        row.strap("high", range(1, 12, 2))
        row.bar_extend("top", X_VTAIL)
        track_via(X_VSS, row.band("low"))
        track_via(X_MTAIL, row.band("high"))
        bar_via(X_VTAIL, row.bar("top"))

    # clock pair: shared source on the tail node, track drains outside, hold drains inside
    clock.strap("low", range(0, 13, 2), x_from=X_MTAIL)
    clock.strap("high", [1, 3, 5])
    clock.strap("high", [7, 9, 11])
    track_via(X_MTAIL, clock.band("low"))
    track_via(X_MTRACK, clock.band("high"))
    track_via(X_MHOLD, clock.band("high"))
    clock.bar_extend("top", -DROP)
    clock.bar_extend("bottom", -DROP)

    # track pair
    track.strap("low", range(0, 9, 2), x_from=X_MTRACK)
    track.strap("high", [1, 3], x_from=X_IN)
    track.strap("high", [5, 7])
    track_via(X_MTRACK, track.band("low"))
    track_via(X_IN, track.band("high"))
    track_via(X_IP, track.band("high"))
    track.bar_extend("top", -DROP)
    track.bar_extend("bottom", -DROP)

    # cross-coupled hold pair: outer gates on the inner drains and back
    hold.strap("low", range(0, 13, 2))
    hold.strap("high", [1, 3, 5])
    hold.strap("high", [7, 9, 11])
    track_via(X_MHOLD, hold.band("low"))
    track_via(X_IN, hold.band("high"))
    track_via(X_IP, hold.band("high"))
    hold.bar_extend("top", X_IP)
    hold.bar_extend("bottom", X_IN)
    bar_via(X_IP, hold.bar("top"))
    bar_via(X_IN, hold.bar("bottom"))

    # resistor heads onto the output tracks
    for x, y in ((X_IN, outer_low[1]), (X_IP, inner_low[1])):
        stack(x, y, 1, 3)

    # vertical met3 tracks
    wire("met3", X_IP, inner_low[1], X_IP, track.band("low"), TRACK)
    wire("met3", X_IN, outer_low[1], X_IN, track.bar("bottom"), TRACK)
    wire("met3", X_MHOLD, hold.band("low"), X_MHOLD, clock.band("high"), TRACK)
    wire("met3", X_MTRACK, track.band("low"), X_MTRACK, clock.band("high"), TRACK)
    wire("met3", X_MTAIL, clock.band("low"), X_MTAIL, tails[0].band("high"), TRACK)
    wire("met3", X_VTAIL, tails[-1].bar("top"), X_VTAIL, -0.3, TRACK)
    wire("met3", X_VSS, 12.0, X_VSS, -0.3, TRACK)

    # substrate taps under and above the tail rows
    ptap(-GAP - tail_width, -GAP, 0.6)
    ptap(-GAP - tail_width, -GAP, 12.0)
    stack(X_VSS, 0.6, 1, 3)
    stack(X_VSS, 12.0, 1, 3)

    # output labels at the top of the output tracks
    label("met3", n["inner"], X_IP, inner_low[1] - 1.0)
    label("met3", n["outer"], X_IN, outer_low[1] - 1.0)

    return {"track": track, "clock": clock, "inner_high": inner_high, "outer_high": outer_high}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw():
    global mirror

    mirror = 1
    master = latch({"inner": "ip", "outer": "in"})
    mirror = -1
    latch({"inner": "qp", "outer": "qn"})
    mirror = 1

    track, clock = master["track"], master["clock"]

    # vdd rail over the top resistor heads
    y_vdd = master["inner_high"][1]
    rect("met1", X_IN - 2.6, y_vdd - 0.5, -X_VDD + 0.3, y_vdd + 0.5)
    label("met1", "vdd", 0.0, y_vdd)
    label("met1", "vss", -7.0, 0.6)

    # latch cross connections in the centre channel: master outputs to the
    # slave's track gates, slave outputs to the master's track gates
    y_top, y_bottom = track.bar("top"), track.bar("bottom")
    y_high, y_low = track.band("high"), track.band("low")
    # ip: master inner track to slave top bar
    box("via3", X_IP, y_high, 0.2, 0.2)
    wire("met4", X_IP, y_high, DROP, y_high, TRACK)
    stack(DROP, y_high, 3, 4)
    wire("met3", DROP, y_high, DROP, y_top, PAD[3])
    stack(DROP, y_top, 1, 3)
    # qp: slave inner track to master bottom bar
    box("via3", -X_IP, y_low, 0.2, 0.2)
    wire("met4", -X_IP, y_low, -DROP, y_low, TRACK)
    stack(-DROP, y_low, 3, 4)
    wire("met3", -DROP, y_low, -DROP, y_bottom, PAD[3])
    stack(-DROP, y_bottom, 1, 3)
    # qn: slave outer track to master top bar
    box("via3", -X_IN, y_top, 0.2, 0.2)
    wire("met4", -X_IN, y_top, -DROP, y_top, TRACK)
    stack(-DROP, y_top, 1, 4)
    # in: master outer track to slave bottom bar
    box("via3", X_IN, y_bottom, 0.2, 0.2)
    wire("met4", X_IN, y_bottom, DROP, y_bottom, TRACK)
    stack(DROP, y_bottom, 1, 4)

    # clock trunks: gclkp to the master's track gates (top bar) and the
    # slave's hold gates (bottom bar), gclkn the mirror image
    y_clock_top, y_clock_bottom = clock.bar("top"), clock.bar("bottom")
    for sign, net in ((-1, "gclkp"), (1, "gclkn")):
        x_trunk = sign * TRUNK
        wire("met3", x_trunk, Y_TRUNK_END, x_trunk, y_clock_top, TRACK)
        wire("met3", x_trunk, y_clock_top, sign * DROP, y_clock_top, TRACK)
        stack(sign * DROP, y_clock_top, 1, 3)
        y_cross = y_clock_bottom + (0.4 if sign < 0 else -0.4)
        box("via3", x_trunk, y_cross, 0.2, 0.2)
        wire("met4", x_trunk, y_cross, -sign * DROP, y_cross, TRACK)
        stack(-sign * DROP, y_cross, 3, 4)
        wire("met3", -sign * DROP, y_cross, -sign * DROP, y_clock_bottom, PAD[3])
        stack(-sign * DROP, y_clock_bottom, 1, 3)

    bias()


Y_TRUNK_END = -6.3
Y_CCOUPLE_TOP = -7.0     # coupling capacitors, top edge of capm
Y_CDEC_TOP = -18.9       # decoupling capacitors, top edge of capm
Y_VSS_VIA = -18.0        # vss onto the decoupling capacitors' bottom plates


def bias():
    """Tail mirror, clock-gate bias, coupling and decoupling capacitors."""
    y_strip = -3.5
    y_head = -5.2

    # vtail bus from both latches, and the vss tracks onto met2
    wire("met2", X_VTAIL, -0.3, -X_VTAIL, -0.3, TRACK)
    for sign in (1, -1):
        track_via(sign * X_VTAIL, -0.3)
        wire("met3", sign * X_VSS, -0.3, sign * X_VSS, -5.3, TRACK)
        track_via(sign * X_VSS, -5.3)
        wire("met2", sign * X_VSS, -5.3, sign * X_VSS, Y_VSS_VIA, 0.3)
        track_via(sign * X_VSS, Y_VSS_VIA)

    # diode and sink: vsink | vss | ib_dq | vss, gates on ib_dq
    sink = Row(-8.0, y_strip, FINGER_W, 0.5, ["top"] * 3)
    sink.strap("low", [1, 3], x_from=X_VSS)
    track_via(X_VSS, sink.band("low"))
    sink.strap("high", [0], x_from=-8.6)
    sink.strap("high", [2], x_to=-4.7)
    sink.bar_extend("top", -4.7)
    x_ib = -4.7
    wire("met1", x_ib, sink.bar("top"), x_ib, -6.24, 0.3)
    box("via1", x_ib, sink.band("high"), 0.15, 0.15)
    label("met1", "ib_dq", x_ib, -4.0)

    # pfet mirror: vdd | vclk | vdd | vsink | vdd, gates on vsink
    mirror_row = Row(5.0, y_strip, FINGER_W, 0.5, ["top"] * 4, kind="p")
    mirror_row.strap("low", [0, 2, 4], x_to=-X_VDD)
    mirror_row.strap("high", [1], x_from=3.0)
    mirror_row.strap("high", [3], x_to=9.2)
    mirror_row.bar_extend("top", 9.2)
    rect("nwell", 4.6, -4.8, 9.0, -0.8)
    ntap(5.0, 8.6, -4.3)
    x_last = mirror_row.column(4)
    rect("met1", x_last - 0.13, -4.3, x_last + 0.13, y_strip + 0.04)

    # vdd from the rail down the slave's outer edge to the pfet sources
    y_vdd = Y_RES + RES_L + 1.5 * HEAD
    wire("met3", -X_VDD, y_vdd, -X_VDD, mirror_row.band("low"), TRACK)
    track_via(-X_VDD, mirror_row.band("low"))
    stack(-X_VDD, y_vdd, 1, 3)

    # vsink from the sink drain, under the strip, to the pfet gates and diode drain
    wire("met3", -8.6, sink.band("high"), -8.6, -4.5, TRACK)
    track_via(-8.6, sink.band("high"))
    track_via(-8.6, -4.5)
    wire("met2", -8.6, -4.5, 9.2, -4.5, 0.3)
    wire("met3", 9.2, mirror_row.bar("top"), 9.2, -4.5, TRACK)
    bar_via(9.2, mirror_row.bar("top"))
    track_via(9.2, mirror_row.band("high"))
    track_via(9.2, -4.5)

    # replica: vrep | vclk, gate on vclk, drain under the vclk track
    x_vclk = 3.0
    replica = Row(x_vclk - 0.625, -3.0, 1.0, 0.15, ["top"], lvt=True)
    replica.strap("high", [1])
    replica.bar_extend("top", x_vclk)
    bar_via(x_vclk, replica.bar("top"))
    x_rep = replica.column(0)
    rect("met1", x_rep - 0.13, -6.24, x_rep + 0.13, -3.0 + 0.04)

    # centre resistors: tail bias, clock-gate bias and the replica's lift
    def hanging(xc, length):
        return resistor(xc, y_head - length - 2 * HEAD, 0.35, length)

    rtail_bottom, rtail_top = hanging(-2.4, 10.0)
    rlift_bottom, rlift_top = hanging(2.4, 11.5)
    rbp_bottom, rbp_top = hanging(-0.8, 19.0)
    rbn_bottom, rbn_top = hanging(0.8, 19.0)
    rpm_group(-2.4 - 0.175, y_head - 19.0 - 2 * HEAD, 2.4 + 0.175, y_head)

    # ib_dq onto the top of rtail
    wire("met1", x_ib, rtail_top[1], rtail_top[0], rtail_top[1], 0.3)

    # vrep onto the top of rlift
    wire("met1", x_rep, rlift_top[1], rlift_top[0], rlift_top[1], 0.3)

    # clock-gate bias resistors onto the trunks
    for head in (rbp_top, rbn_top):
        stack(head[0], head[1], 1, 3)

    # vtail down to rtail and the tail decoupling capacitor
    x_vtail = -3.0
    track_via(x_vtail, -0.3)
    wire("met3", x_vtail, -0.3, x_vtail, rtail_bottom[1], TRACK)
    stack(x_vtail, rtail_bottom[1], 1, 4)
    wire("met1", x_vtail, rtail_bottom[1], rtail_bottom[0], rtail_bottom[1], 0.3)
    wire("met4", x_vtail, rtail_bottom[1], -6.0, rtail_bottom[1], TRACK)
    wire("met4", -6.0, rtail_bottom[1], -6.0, Y_CDEC_TOP - 0.7, TRACK)

    # vclk down to the clock-gate resistors and the clock-gate decoupling capacitor
    wire("met3", x_vclk, replica.bar("top"), x_vclk, rbp_bottom[1], TRACK)
    stack(x_vclk, rtail_bottom[1], 3, 4)
    wire("met4", x_vclk, rtail_bottom[1], 6.0, rtail_bottom[1], TRACK)
    wire("met4", 6.0, rtail_bottom[1], 6.0, Y_CDEC_TOP - 0.7, TRACK)
    stack(x_vclk, rbp_bottom[1], 1, 3)
    wire("met1", rbp_bottom[0], rbp_bottom[1], x_vclk, rbp_bottom[1], 0.3)

    # capacitors: coupling pair below the strip, decoupling pair below them
    for sign, net in ((-1, "clkp"), (1, "clkn")):
        mim_at(sign, 5.0, Y_CCOUPLE_TOP - 9.0, 9.0, 9.0)
        label("met3", net, sign * 9.5, Y_CCOUPLE_TOP - 4.5)
        box("via3", sign * TRUNK, Y_TRUNK_END, 0.2, 0.2)
        box("met4", sign * TRUNK, Y_TRUNK_END, 0.5, 0.5)
        wire("met4", sign * TRUNK, Y_TRUNK_END, sign * 5.5, Y_TRUNK_END, TRACK)
        wire("met4", sign * 5.5, Y_TRUNK_END, sign * 5.5, Y_CCOUPLE_TOP - 0.7, TRACK)
        mim_at(sign, 5.0, Y_CDEC_TOP - 14.0, 14.0, 14.0)
        rect("met3", sign * 19.2, Y_CDEC_TOP, sign * 4.8, Y_VSS_VIA + 0.4)

    # vss: plates of the decoupling pair joined under the centre, rlift to them
    rect("met3", -4.9, Y_CDEC_TOP - 14.2, 4.9, Y_CDEC_TOP - 13.4)
    stack(rlift_bottom[0], rlift_bottom[1], 1, 2)
    wire("met2", rlift_bottom[0], rlift_bottom[1], rlift_bottom[0], Y_CDEC_TOP - 13.8, 0.3)
    track_via(rlift_bottom[0], Y_CDEC_TOP - 13.8)


def mim_at(sign, inset, y0, w, l):
    """MIM starting inset from the centre line, on the side of sign."""
    mim(inset if sign > 0 else -inset - w, y0, w, l)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/div_quad.gds"
    draw()
    library = gdstk.Library("div_quad", unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
