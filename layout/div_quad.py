#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# div_quad.py   Drawn CML quadrature divider, written as GDS
# ---------------------------------------------------------------------------

import os
import sys

import gdstk

import shapes
from shapes import (HEAD, PAD, TRACK, Row, bar_via, box, label, mim, ntap, ptap, rect, resistor,
                    rpm_group, stack, track_via, wire)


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
    shapes.mirror = 1
    master = latch({"inner": "ip", "outer": "in"})
    shapes.mirror = -1
    latch({"inner": "qp", "outer": "qn"})
    shapes.mirror = 1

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
    shapes.cell = gdstk.Cell("div_quad")
    draw()
    library = gdstk.Library("div_quad", unit=1e-6, precision=1e-9)
    library.add(shapes.cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
