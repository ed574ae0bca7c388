#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# charge_pump.py   Drawn charge pump, written as GDS
# ---------------------------------------------------------------------------

# Each terminal drops on met3 into the channel under its row, where every net
# of that row has one met2 track. A net of several channels, and every port,
# also has one met4 column at the left edge.

import os
import sys

import gdstk

import shapes
from shapes import HEAD, box, label, mim, rect, resistor, rpm_group, wire


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def mos(kind, w, l, gate, drain, source, fingers=1, body=None, lvt=False):
    return {"kind": kind, "w": w, "l": l, "g": gate, "d": drain, "s": source,
            "nf": fingers, "body": body or ("vss" if kind == "n" else "vdd"), "lvt": lvt}


def nmos(*args, **keys):
    return mos("n", *args, **keys)


def pmos(*args, **keys):
    return mos("p", *args, **keys)


def inverter(a, y):
    return [nmos(0.42, 0.15, a, y, "vss")], [pmos(0.84, 0.15, a, y, "vdd")]


def nand(a, b, y, name):
    inner = name + "_x"
    return ([nmos(0.84, 0.15, a, y, inner), nmos(0.84, 0.15, b, inner, "vss")],
            [pmos(0.84, 0.15, a, y, "vdd"), pmos(0.84, 0.15, b, y, "vdd")])


# common-centroid order of the unit arrays, outer end to centre, mirrored:
# b base, 0 to 3 the trim bits, d the diode's own units, c the copy that
# feeds the NMOS diode
HALF_UP = ["b", "3", "b", "2", "b", "3", "b", "1", "b", "3", "b", "2", "b", "3", "c", "d"]
HALF_DOWN = ["b", "3", "b", "2", "b", "3", "b", "1", "b", "3", "b", "2", "b", "3", "d"]


def array_order(half):
    return half + ["0"] + half[::-1]


UP_UNIT = {"b": ("xp", "ubx", "runb"), "0": ("xp", "u0x", "selb0"), "1": ("xp", "u1x", "selb1"),
           "2": ("xp", "u2x", "selb2"), "3": ("xp", "u3x", "selb3"),
           "d": ("pd", "pdx", "vss"), "c": ("nd", "pcx", "vss")}
DOWN_UNIT = {"b": ("xn", "dbx", "run"), "0": ("xn", "d0x", "sel0"), "1": ("xn", "d1x", "sel1"),
             "2": ("xn", "d2x", "sel2"), "3": ("xn", "d3x", "sel3"), "d": ("nd", "ndx", "vdd")}


def source_array():
    units = [pmos(16, 1, "vdd", "vdd", "vdd")]
    for key in array_order(HALF_UP):
        drain, node, _ = UP_UNIT[key]
        units.append(pmos(16, 1, "pd", drain, node))
    return units + [pmos(16, 1, "vdd", "vdd", "vdd")]


def source_switches():
    units = [pmos(4, 0.15, "vdd", "vdd", "vdd")]
    for key in array_order(HALF_UP):
        _, node, gate = UP_UNIT[key]
        units.append(pmos(4, 0.15, gate, node, "vdd"))
    return units + [pmos(4, 0.15, "vdd", "vdd", "vdd")]


def sink_array():
    units = [nmos(5, 1, "vss", "vss", "vss")]
    for key in array_order(HALF_DOWN):
        drain, node, _ = DOWN_UNIT[key]
        units.append(nmos(5, 1, "nd", drain, node))
    return units + [nmos(5, 1, "vss", "vss", "vss")]


def sink_switches():
    units = [nmos(1.5, 0.15, "vss", "vss", "vss")]
    for key in array_order(HALF_DOWN):
        _, node, gate = DOWN_UNIT[key]
        units.append(nmos(1.5, 0.15, gate, node, "vss"))
    return units + [nmos(1.5, 0.15, "vss", "vss", "vss")]


def decode():
    """Control decode and rail flag gates, as n and p lists."""
    gates = [inverter("en", "enb"), inverter("preset", "prb"),
             nand("en", "prb", "runb", "n_run"), inverter("runb", "run")]
    for bit in range(4):
        gates += [nand("run", f"trim{bit}", f"selb{bit}", f"n_t{bit}"), inverter(f"selb{bit}", f"sel{bit}")]
    gates += [nand("enb", "prb", "divon", "n_dv"), inverter("divon", "divonb"), inverter("m250", "m250b"),
              inverter("above", "above_b"), nand("below_b", "above_b", "outside", "n_out"),
              nand("en", "outside", "rail_b", "n_rl"), inverter("rail_b", "rail")]
    return [d for n, _ in gates for d in n], [d for _, p in gates for d in p]


def rows():
    logic_n, logic_p = decode()

    # Each steering pair sits between its two drivers, whose other halves
    # follow in the same row, so that every switch gate is a short track.
    steer_up = [
        pmos(8, 0.15, "up", "up_gate", "vdd"),
        pmos(12.5, 0.15, "up_gate", "vctrl", "xp", fingers=2),
        pmos(12.5, 0.15, "up_dummy_gate", "dummy", "xp", fingers=2),
        pmos(8, 0.15, "upb", "up_dummy_gate", "vdd"),
        nmos(6, 0.15, "up", "up_gate", "vss"),
        nmos(6, 0.15, "upb", "up_dummy_gate", "vss"),
    ]
    steer_down = [
        nmos(1.5, 0.15, "dnb", "down_gate", "vss"),
        nmos(12, 0.15, "down_gate", "vctrl", "xn"),
        nmos(12, 0.15, "down_dummy_gate", "dummy", "xn"),
        nmos(1.5, 0.15, "dn", "down_dummy_gate", "vss"),
        pmos(8, 0.15, "dnb", "down_gate", "vdd"),
        pmos(8, 0.15, "dn", "down_dummy_gate", "vdd"),
    ]

    # bias mirror, preset, divider and the m250 diode units
    analog_p = [
        pmos(16, 1, "vdd", "vdd", "vdd"),
        pmos(16, 1, "pbias", "pbias", "vdd"),
        pmos(16, 1, "pbias", "rs", "vdd"),
        pmos(16, 1, "pbias", "bs", "vdd", fingers=4),
        pmos(16, 1, "pbias", "dummy", "vdd", fingers=10),
        pmos(16, 1, "vdd", "vdd", "vdd"),
        pmos(12, 0.15, "prb", "ptop", "vdd"),
        pmos(8, 0.15, "prb", "vctrl", "pmid"),
        pmos(4, 0.15, "divonb", "dtop", "vdd"),
        pmos(0.42, 0.15, "divon", "pd", "vdd"),
        pmos(4, 0.15, "m250b", "phx", "vdd"),
        pmos(16, 1, "pd", "pd", "phx"),
        pmos(16, 1, "pd", "pd", "phx"),
        pmos(4, 0.15, "m250b", "phx", "vdd"),
        pmos(20, 0.5, "dummy", "ba", "bs", fingers=2, body="bs", lvt=True),
        pmos(20, 0.5, "vctrl", "x", "bs", fingers=2, body="bs", lvt=True),
        pmos(1, 1, "vctrl", "la", "ls", body="ls"),
        pmos(1, 1, "vlow", "lb", "ls", body="ls"),
        pmos(20, 0.5, "d1", "ra", "rs", body="rs"),
        pmos(20, 0.5, "vr", "rg", "rs", body="rs"),
    ]

    # buffer loads, rail comparators and the wells tied to their sources
    rail_p = [
        pmos(8, 1, "ca", "ca", "vdd", fingers=2, lvt=True),
        pmos(8, 1, "ca", "x", "vdd", fingers=2, lvt=True),
        pmos(8, 1, "cb", "cb", "vdd", fingers=2, lvt=True),
        pmos(8, 1, "cb", "cm", "vdd", fingers=2, lvt=True),
        pmos(4, 4, "pbias", "ve", "vdd"),
        pmos(4, 4, "pbias", "vlow", "vdd"),
        pmos(1, 4, "pbias", "ls", "vdd"),
        pmos(1, 4, "pbias", "below_b", "vdd"),
        pmos(4, 4, "ha", "ha", "vdd", lvt=True),
        pmos(4.4, 4, "hb", "ha", "vdd", lvt=True),
        pmos(4.4, 4, "ha", "hb", "vdd", lvt=True),
        pmos(4, 4, "hb", "hb", "vdd", lvt=True),
        pmos(8, 2, "ha", "above", "vdd", lvt=True),
    ]

    analog_n = [
        nmos(5, 1, "ib_cp", "ib_cp", "vss"),
        nmos(5, 1, "ib_cp", "pbias", "vss"),
        nmos(5, 1, "ib_cp", "cs", "vss", fingers=4),
        nmos(5, 1, "ba", "ba", "vss", fingers=2, lvt=True),
        nmos(5, 1, "ba", "x", "vss", fingers=2, lvt=True),
        nmos(5, 1, "cm", "cm", "vss", fingers=2, lvt=True),
        nmos(5, 1, "cm", "x", "vss", fingers=2, lvt=True),
        nmos(5, 1, "x", "dummy", "vss", fingers=10, lvt=True),
        nmos(10, 0.5, "dummy", "ca", "cs", fingers=2, lvt=True),
        nmos(10, 0.5, "vctrl", "cb", "cs", fingers=2, lvt=True),
        nmos(3, 1, "ra", "ra", "vss"),
        nmos(3, 1, "ra", "rg", "vss"),
        nmos(10, 0.5, "rg", "pd", "vr", lvt=True),
        nmos(0.42, 0.15, "divonb", "rg", "vss"),
        nmos(0.42, 0.15, "divonb", "nd", "vss"),
        nmos(8, 0.15, "m100", "vmx", "vss"),
        nmos(3, 0.15, "preset", "pbot", "vss"),
        nmos(4, 0.15, "preset", "vctrl", "pmid"),
        nmos(1, 1, "vctrl", "ha", "hs"),
        nmos(1, 1, "d3", "hb", "hs"),
    ]

    rail_n = [
        nmos(4, 4, "la", "la", "vss", lvt=True),
        nmos(4.4, 4, "lb", "la", "vss", lvt=True),
        nmos(4.4, 4, "la", "lb", "vss", lvt=True),
        nmos(4, 4, "lb", "lb", "vss", lvt=True),
        nmos(8, 2, "la", "below_b", "vss", lvt=True),
        nmos(0.5, 4, "ib_cp", "hs", "vss"),
        nmos(0.5, 4, "ib_cp", "above", "vss"),
    ]

    return [source_switches(), source_array(), steer_up + analog_p, steer_down + analog_n,
            sink_array(), sink_switches(), rail_p, logic_p, logic_n + rail_n]


# resistors: (first net, last net, width, segment length, segments)
# Rla and Rlb share one segment length, so that their ratio keeps its
# contact share.
RESISTORS = [
    ("dtop", "d3", 0.69, 42.5, 2),
    ("d3", "d2", 0.69, 42.5, 2),
    ("d2", "d1", 0.69, 42.5, 2),
    ("d1", "vss", 0.69, 42.5, 2),
    ("ve", "vlow", 0.69, 40.0, 24),
    ("vlow", "vss", 0.69, 40.0, 15),
    ("vr", "vss", 1.41, 28.57, 1),
    ("vr", "vmx", 1.41, 28.57, 4),
    ("ptop", "pmid", 1.41, 16.16, 1),
    ("pmid", "pbot", 1.41, 16.16, 1),
    ("x", "xz", 1.41, 3.1, 1),
]

# MIM capacitors: (top plate, bottom plate, side), two rows
MIMS = [[("pd", "vdd", 31.47), ("nd", "vss", 31.47), ("xz", "dummy", 31.47)],
        [("dummy", "vss", 31.47), ("rg", "vss", 15.7), ("vlow", "vss", 15.7)]]

PORTS = ["vdd", "vss", "en", "preset", "trim0", "trim1", "trim2", "trim3",
         "up", "upb", "dn", "dnb", "ib_cp", "vctrl", "rail", "m100", "m250"]

# nets whose columns sit next to the rows, to keep their tracks short
NEAR = ["xp", "xn", "vctrl", "up_gate", "up_dummy_gate", "down_gate", "down_dummy_gate"]

# internal nets that benches probe, named in the extraction without LVS
PROBED = ["dummy", "xp", "xn", "pd", "nd", "vr", "rg"]

WIDE = {"vdd": 2.0, "vss": 2.0, "xp": 0.6, "xn": 0.6}


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

STUB = 0.40        # met3 drop width
TILE_W = 2.3       # least tile width, room for three drops
GAP = 0.8          # between tiles
S_DROP = 0.45      # source strap below the diffusion
D_DROP = 1.0       # drain strap below the diffusion
X_DEVICES = 0.0    # left edge of the rows

drops = []         # (net, x, y_from, channel)


def via12(x, y):
    """met1 to met3 at one point."""
    box("met1", x, y, 0.3, 0.36)
    box("via1", x, y, 0.15, 0.15)
    box("met2", x, y, 0.40, 0.37)
    box("via2", x, y, 0.2, 0.2)
    box("met3", x, y, STUB, 0.4)


def tile_width(device):
    return max(0.29 + device["nf"] * (device["l"] + 0.33), TILE_W)


def draw_mos(device, x0, y0, channel):
    """One tile; queues its three drops and returns its top edge."""
    w, l, nf = device["w"], device["l"], device["nf"]
    kind = device["kind"]
    pitch = l + 0.33
    x1 = x0 + 0.29 + nf * pitch
    top = y0 + w
    reach = 0.285 if kind == "n" else 0.335

    # diffusion and implants
    rect("diff", x0, y0, x1, top)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)
    if device["lvt"]:
        rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, top + reach + 0.2)

    # source and drain columns, sources on even columns
    count = max(1, int((w - 0.12) / 0.34 + 0.5))
    span = (2 * count - 1) * 0.17
    y_source, y_drain = y0 - S_DROP, y0 - D_DROP
    columns = [x0 + 0.145 + k * pitch for k in range(nf + 1)]
    for k, x in enumerate(columns):
        for j in range(count):
            box("licon", x, y0 + w / 2 - span / 2 + 0.085 + j * 0.34, 0.17, 0.17)
        li_low, li_high = y0 + w / 2 - span / 2 - 0.08, y0 + w / 2 + span / 2 + 0.08
        rect("li", x - 0.085, li_low, x + 0.085, li_high)
        shapes.cuts("mcon", 0.17, 0.19, x - 0.085, max(y0 + 0.10, li_low), x + 0.085,
                    max(min(top - 0.10, li_high), y0 + 0.27))
        bottom = (y_source if k % 2 == 0 else y_drain) - 0.16
        rect("met1", x - 0.13, bottom, x + 0.13, max(top - 0.04, y0 + 0.38))
        box("via1", x, y_source if k % 2 == 0 else y_drain, 0.15, 0.15)

    # gates and their bar above the diffusion
    gates = [x0 + 0.145 + (k + 0.5) * pitch for k in range(nf)]
    y_bar = top + reach
    for x in gates:
        rect("poly", x - l / 2, y0 - 0.13, x + l / 2, y_bar + 0.165)
    half = max(l / 2, 0.135)
    rect("poly", gates[0] - half, y_bar - 0.165, gates[-1] + half, y_bar + 0.165)
    rect("npc", gates[0] - 0.185, y_bar - 0.185, gates[-1] + 0.185, y_bar + 0.185)
    rect("li", gates[0] - 0.165, y_bar - 0.085, gates[-1] + 0.165, y_bar + 0.085)
    for x in gates:
        box("licon", x, y_bar, 0.17, 0.17)
        box("mcon", x, y_bar, 0.17, 0.17)

    # drops: source, gate and drain, left to right
    x_source, x_gate, x_drain = x0 + 0.3, x0 + 1.1, x0 + 1.9
    rect("met1", min(gates[0] - 0.145, x_gate - 0.15), y_bar - 0.145,
         max(gates[-1] + 0.145, x_gate + 0.15), y_bar + 0.145)
    via12(x_gate, y_bar)
    sources, drains = columns[0::2], columns[1::2]
    rect("met2", min(sources + [x_source]) - 0.2, y_source - 0.15, max(sources + [x_source]) + 0.2, y_source + 0.15)
    rect("met2", min(drains + [x_drain]) - 0.2, y_drain - 0.15, max(drains + [x_drain]) + 0.2, y_drain + 0.15)
    box("via2", x_source, y_source, 0.2, 0.2)
    box("via2", x_drain, y_drain, 0.2, 0.2)
    drops.append((device["s"], x_source, y_source, channel))
    drops.append((device["g"], x_gate, y_bar, channel))
    drops.append((device["d"], x_drain, y_drain, channel))
    return y_bar + 0.185


def draw_row(devices, y0, channel):
    """Devices left to right in groups of one kind and body net; returns the row's top."""
    groups = []
    for device in devices:
        key = (device["kind"], device["body"])
        if groups and groups[-1][0] == key:
            groups[-1][1].append(device)
        else:
            groups.append((key, [device]))

    x = X_DEVICES
    top = y0
    spans = []
    for (kind, body), members in groups:
        x_group = x
        x += 1.0
        for device in members:
            top = max(top, draw_mos(device, x, y0, channel))
            x += tile_width(device) + GAP
        spans.append((x_group, x - GAP, kind, body))
        x += 3.4 - GAP

    # taps above the bars and under the straps, two strips a group
    y_tap, y_low = top + 0.6, y0 - D_DROP - 0.6
    for x_group, x_end, kind, body in spans:
        strip = shapes.ptap if kind == "n" else shapes.ntap
        strip(x_group - 0.3, x_end, y_tap)
        strip(x_group - 0.3, x_end, y_low)
        if kind == "p":
            rect("nwell", x_group - 0.6, y_low - 0.45, x_end + 0.4, y_tap + 0.45)
        via12(x_group, y_tap)
        via12(x_group, y_low)
        drops.append((body, x_group, y_tap, channel))
    return y_tap + 0.5


def draw_resistors(y0, channel):
    """Resistors, split into equal segments in series; returns the top."""
    x = X_DEVICES + 1.0
    top = y0
    x_first = x
    for first, last, w, length, segments in RESISTORS:
        pitch = w + 1.2
        heads = []
        for k in range(segments):
            heads.append(resistor(x + k * pitch, y0, w, length))
        top = max(top, heads[0][1][1] + HEAD / 2)
        for k in range(segments - 1):
            end = 1 if k % 2 == 0 else 0
            wire("met1", heads[k][end][0], heads[k][end][1], heads[k + 1][end][0], heads[k + 1][end][1], 0.3)
        bottom_head = heads[0][0]
        via12(bottom_head[0], bottom_head[1])
        drops.append((first, bottom_head[0], bottom_head[1], channel))
        free = heads[-1][1] if segments % 2 == 1 else heads[-1][0]
        if segments % 2 == 1:
            x_jog = free[0] + w / 2 + 0.55
            wire("met1", free[0], free[1], x_jog, free[1], 0.3)
            via12(x_jog, free[1])
            drops.append((last, x_jog, free[1], channel))
        else:
            via12(free[0], free[1])
            drops.append((last, free[0], free[1], channel))
        x += segments * pitch + 1.0
    rpm_group(x_first - 1.0, y0, x - 0.6, top)

    pnp(x + 1.0, y0, channel)
    return max(top, y0 + 6.7) + 0.5


PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"


def pnp(x0, y0, channel):
    """Vertical pnp copied from the kit's own cell, base and collector on vss."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_pr", "gds",
                        "sky130_fd_pr.gds")
    if not os.path.isfile(path):
        raise SystemExit(f"no kit library {path}")

    # gdstk warns once for every NODE record of the kit's file, so its
    # stderr is muted while the file is read.
    saved = os.dup(2)
    with open(os.devnull, "w") as null:
        os.dup2(null.fileno(), 2)
        try:
            library = gdstk.read_gds(path)
        finally:
            os.dup2(saved, 2)
            os.close(saved)
    found = [c for c in library.cells if c.name == PNP]
    if not found:
        raise SystemExit(f"the kit has no {PNP}")
    for polygon in found[0].polygons:
        if (polygon.layer, polygon.datatype) != (236, 0):
            shapes.cell.add(polygon.copy().translate(x0, y0))

    rect("li", x0 + 2.0, y0 + 0.3, x0 + 4.7, y0 + 1.2)
    box("mcon", x0 + 1.0, y0 + 0.38, 0.17, 0.17)
    via12(x0 + 1.0, y0 + 0.38)
    via12(x0 + 3.35, y0 + 3.35)
    drops.append(("vss", x0 + 1.0, y0 + 0.38, channel))
    drops.append(("ve", x0 + 3.35, y0 + 3.35, channel))


# ---------------------------------------------------------------------------
# MIM capacitors, their drops rise into the channel above
# ---------------------------------------------------------------------------

def draw_mims(capacitors, y_top, channel):
    """One row of MIMs hanging from y_top; returns the bottom."""
    x = X_DEVICES + 1.0
    bottom = y_top
    for top_net, bottom_net, side in capacitors:
        y0 = y_top - side
        mim(x, y0, side, side)
        y_plate = y0 + side + 0.2
        wire("met3", x + 0.6, y_plate - 0.5, x + 0.6, y_plate + 0.2, STUB)
        drops.append((bottom_net, x + 0.6, y_plate, channel))
        x_top = x + side - 0.8
        y_land = y_plate + 1.8
        wire("met4", x_top, y0 + side - 1.0, x_top, y_land, STUB)
        box("via3", x_top, y_land, 0.2, 0.2)
        box("met3", x_top, y_land, STUB, 0.4)
        drops.append((top_net, x_top, y_land, channel))
        x += side + 3.0
        bottom = min(bottom, y0 - 0.2)
    return bottom


# ---------------------------------------------------------------------------
# Channels and columns
# ---------------------------------------------------------------------------

def track_width(net):
    return WIDE.get(net, 0.3)


def column_width(net):
    return max(track_width(net), 0.4)


def channel_tracks(nets, y_top):
    """y of each net's track, top down; returns them and the channel's bottom."""
    tracks = {}
    y = y_top - 0.3
    for net in nets:
        width = track_width(net)
        y -= width / 2
        tracks[net] = y
        y -= width / 2 + 0.4
    return tracks, y - 0.3


def row_nets(devices):
    nets = []
    for device in devices:
        for net in (device["body"], device["s"], device["g"], device["d"]):
            if net not in nets:
                nets.append(net)
    return nets


def bar_height(devices):
    return max(d["w"] + (0.285 if d["kind"] == "n" else 0.335) + 0.185 for d in devices) + 1.1


def draw():
    drops.clear()
    channels = {}
    y = 0.0

    # transistor rows top down, each over its own channel
    for index, devices in enumerate(rows()):
        name = f"row{index}"
        y0 = y - bar_height(devices)
        draw_row(devices, y0, name)
        channels[name] = channel_tracks(row_nets(devices), y0 - D_DROP - 1.2)
        y = channels[name][1] - 0.5

    # resistors and the pnp, whose channel the first MIM row shares
    tallest = max(length + 2 * HEAD for _, _, _, length, _ in RESISTORS)
    y0 = y - tallest - 0.5
    draw_resistors(y0, "resistors")
    nets = ["vss", "ve"]
    for first, last, *_ in RESISTORS:
        nets += [n for n in (first, last) if n not in nets]
    nets += [n for top, bottom, _ in MIMS[0] for n in (top, bottom) if n not in nets]
    channels["resistors"] = channel_tracks(nets, y0 - 0.6)
    bottom = draw_mims(MIMS[0], channels["resistors"][1] - 2.6, "resistors")
    nets = []
    for top_net, bottom_net, _ in MIMS[1]:
        nets += [n for n in (top_net, bottom_net) if n not in nets]
    channels["mims"] = channel_tracks(nets, bottom - 1.6)
    draw_mims(MIMS[1], channels["mims"][1] - 2.6, "mims")

    wiring(channels)


def wiring(channels):
    # which channels each net reaches
    reach = {}
    for net, x, y_from, channel in drops:
        if net not in channels[channel][0]:
            raise SystemExit(f"{net} has no track in {channel}")
        reach.setdefault(net, set()).add(channel)

    # columns for nets in two channels or more, and for ports
    column = {}
    x = X_DEVICES - 1.5
    for net in sorted(reach, key=lambda n: (n not in NEAR, n not in PORTS, n)):
        if len(reach[net]) > 1 or net in PORTS:
            width = column_width(net)
            x -= width / 2
            column[net] = (x, width)
            x -= width / 2 + 0.5
    missing = [p for p in PORTS if p not in reach]
    if missing:
        raise SystemExit(f"ports with no device: {missing}")

    # drops onto their tracks
    spans = {}
    for net, x, y_from, channel in drops:
        y_track = channels[channel][0][net]
        wire("met3", x, y_from, x, y_track, STUB)
        box("met3", x, y_track, STUB, 0.4)
        box("via2", x, y_track, 0.2, 0.2)
        low, high = spans.get((channel, net), (x, x))
        spans[(channel, net)] = (min(low, x), max(high, x))

    # tracks, out to the column where there is one
    for (channel, net), (low, high) in spans.items():
        y_track = channels[channel][0][net]
        width = track_width(net)
        if net in column:
            x_column, col_width = column[net]
            low = min(low, x_column)
            high = max(high, x_column)
            low = min(low, x_column - col_width / 2 + 0.3)
            pad_x, pad_y = max(col_width, 0.7) / 2, max(width, 0.4) / 2
            rect("met3", x_column - pad_x, y_track - pad_y, x_column + pad_x, y_track + pad_y)
            cut_x, cut_y = max(col_width / 2 - 0.1, 0.1), max(width / 2 - 0.1, 0.1)
            shapes.cuts("via2", 0.2, 0.2, x_column - cut_x, y_track - cut_y, x_column + cut_x, y_track + cut_y)
            shapes.cuts("via3", 0.2, 0.2, x_column - cut_x, y_track - cut_y, x_column + cut_x, y_track + cut_y)
        rect("met2", low - 0.3, y_track - width / 2, high + 0.3, y_track + width / 2)

    # names of the probed nets, one on a track of each
    for net in PROBED:
        channel = min(c for c, n in spans if n == net)
        low, high = spans[(channel, net)]
        shapes.text("met2", net, (low + high) / 2, channels[channel][0][net])

    # columns, with the port pins at their top ends
    for net, (x_column, width) in column.items():
        ys = [channels[c][0][net] for c in reach[net]]
        reach_y = max(track_width(net) / 2, 0.2) + 0.1
        rect("met4", x_column - width / 2, min(ys) - reach_y, x_column + width / 2, max(ys) + reach_y)
        if net in PORTS:
            label("met4", net, x_column, max(ys), width, track_width(net))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/charge_pump.gds"
    shapes.cell = gdstk.Cell("charge_pump")
    draw()
    library = gdstk.Library("charge_pump", unit=1e-6, precision=1e-9)
    library.add(shapes.cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
