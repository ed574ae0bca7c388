# ---------------------------------------------------------------------------
# shapes.py   Drawing primitives shared by the layout scripts
# ---------------------------------------------------------------------------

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

# The script being drawn sets cell, and mirror to -1 to draw in x mirrored.
cell = None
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


def text(metal, name, x, y):
    # A label with no pin shape names an internal net and makes no port.
    cell.add(gdstk.Label(name, (snap(mirror * x), snap(y)),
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

