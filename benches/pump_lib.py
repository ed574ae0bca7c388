# ----------------------------------------------------------------------------
# pump_lib.py  --  charge pump and detector measurements
# ----------------------------------------------------------------------------
"""Pump and detector measurements on transistor decks (raise PumpError)."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import vco_lib  # noqa: E402

STDCELL_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1")
SIM_OPTIONS = "method=gear"

# ============================================================================
# Locked-cycle timing
# ============================================================================
F_REF       = 125e6
T_REF       = 1.0 / F_REF
T_EDGE      = 100e-12        # source edges, 10 to 90 % about 80 ps
R_SOURCE    = 50.0           # clock pin source impedance
T_FIRST     = 2e-9           # first reference edge
CYCLES      = 5              # the last one is measured
T_STEP      = 5e-12
T_MAX       = 10e-12
C3_SIDE     = 14.0           # 0.4 pF MIM square, stands for the vtune input
R_HOLD      = 1e4            # sets vctrl at DC, 240 ns with C1
HOLD_TOL    = 2e-3           # vctrl at the first edge against its set point

# ============================================================================
# Current sweep timing
# ============================================================================
T_CODE      = 1e-9           # code edges
T_SETTLE    = 200e-9         # mirrors settle after a code change
T_RAMP      = 4e-6           # vctrl ramp each way, 1 us reads 1 % low at the top
T_SEGMENT   = T_SETTLE + 2 * T_RAMP
T_MAX_RAMP  = 10e-9
SPAN_MARGIN = 0.01           # ramp beyond the outer vctrl points

# ============================================================================
# Rail flag ramp
# ============================================================================
RAIL_TEMPS  = (-40.0, 125.0)  # with the corner's own
RAIL_EDGE   = 0.45           # nominal thresholds, vdd - this at the top
RAIL_SPAN   = 0.09           # slow ramp either side of a nominal threshold
RAIL_RATE   = 5e3            # V/s, the flag's 0.4 us near threshold reads 2 mV late
RAIL_MOVE   = 0.2e-6         # fast moves between the slow parts
RAIL_START  = 2e-6           # held below the window first
RAIL_OFF    = 0.5e-6         # en falls this long before the end
RAIL_R      = 1e4            # ramp source impedance
RAIL_T_MAX  = 50e-9
# ============================================================================
# Reference modes, levels of m100 and m250 and I_CP against the 125 MHz mode
# ============================================================================
MODE_LEVELS = {"125": (0, 0), "100": (1, 0), "250": (0, 1)}
MODE_DESIGN = {"100": 1.25, "250": 0.5}      # N / 32

# The rail flag's supply is the sum of the PMOS currents from vdd into these
# nets. The devices are found by their nets, because the extracted pump
# renames them.
RAIL_DRAINS = ("ve", "vlow", "ls", "below_b", "ha", "hb", "above")


PumpError = spice.BenchError


# ============================================================================
# Deck pieces
# ============================================================================
def stdcell_text():
    """The kit cells the decks use, cut from the library of $PDK_ROOT."""
    return spice.kit_cells(STDCELL_NAMES) + "\n"


def trim_bits(trim):
    if not isinstance(trim, int) or not 0 <= trim <= 15:
        raise PumpError(f"trim {trim!r} is not a code 0..15")
    return [(trim >> bit) & 1 for bit in range(4)]


def head(title, header, netlist, run_dir):
    stdcells = os.path.join(run_dir, "stdcells.spice")
    with open(stdcells, "w") as out:
        out.write(stdcell_text())
    return (f"* {title}\n"
            f".include {os.path.abspath(header)}\n"
            f".include {os.path.abspath(netlist)}\n"
            f".include {stdcells}\n"
            f".option {SIM_OPTIONS}\n\n")


def codes(vdd, trim):
    """Static codes through kit buffers, en high and preset low."""
    text = ("* static codes through kit buffers\n"
            f"Ven      en_s     0        {vdd}\n"
            "Vpr      pr_s     0        0\n"
            "Xb_en    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2\n"
            "Xb_pr    pr_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2\n")
    for bit, value in enumerate(trim_bits(trim)):
        text += (f"Vt{bit}      t{bit}_s     0        {vdd * value}\n"
                 f"Xb_t{bit}    t{bit}_s  0 0 vdd_tb vdd_tb trim{bit}  sky130_fd_sc_hd__buf_2\n")
    return text + "\n"


def bias_block(tag, enable="en"):
    """The bias cell with its other outputs loaded like their consumers.

    enable drives en and en_div."""
    return (f"Xbias{tag} vdd 0 {enable} ib_vco{tag} ib_dq{tag} ib_d2{tag} ib_pb0{tag} ib_pb1{tag} "
            f"ib_pb2{tag} ib_pb3{tag} ib_cp{tag} vb_var{tag} {enable} bias\n"
            f"XLv{tag} ib_vco{tag} ib_vco{tag} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
            f"XLq{tag} ib_dq{tag} ib_dq{tag} 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58\n"
            f"XLd{tag} ib_d2{tag} ib_d2{tag} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
            + "".join(f"XLb{k}{tag} ib_pb{k}{tag} ib_pb{k}{tag} 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 "
                      f"ad=1.45 as=1.45 pd=10.58 ps=10.58\n" for k in range(4))
            + f"XLr{tag} vb_var{tag} 0 0 sky130_fd_pr__res_high_po w=0.35 l=150\n"
            f"Cw_ib{tag} ib_cp{tag} 0 20f\n")


def rail_load(tag):
    """rail's load where only the pump is judged: the synchroniser's D input
    (about 1 fF with its clock held) and its wire."""
    return f"Crail{tag}   rail{tag}  0 2f\n"


# ============================================================================
# Runner and readers
# ============================================================================
def run_ngspice(deck_path):
    """Run one deck in its own folder and return its log."""
    return spice.run(deck_path)


def read_columns(path, count):
    """A wrdata file of count vectors, as (x, [y1 .. ycount]) lists."""
    if not os.path.isfile(path):
        raise PumpError("missing " + path)
    xs, ys = [], [[] for _ in range(count)]
    with open(path) as data:
        for number, line in enumerate(data, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise PumpError(f"{path}:{number}: not a number row") from None
            if len(values) != 2 * count or not all(math.isfinite(v) for v in values):
                raise PumpError(f"{path}:{number}: {len(values)} columns, {2 * count} expected")
            xs.append(values[0])
            for k in range(count):
                ys[k].append(values[2 * k + 1])
    if len(xs) < 3:
        raise PumpError(f"{path}: {len(xs)} rows")
    # A transient can repeat a time point at a breakpoint, never go back.
    if any(b < a for a, b in zip(xs, xs[1:])) or xs[-1] <= xs[0]:
        raise PumpError(f"{path}: sweep not increasing")
    return xs, ys


def interpolate(xs, ys, x):
    if not xs[0] - 1e-9 <= x <= xs[-1] + 1e-9:
        raise PumpError(f"{x} outside {xs[0]}..{xs[-1]}")
    for k in range(1, len(xs)):
        if x <= xs[k] or k == len(xs) - 1:
            if xs[k] == xs[k - 1]:
                return ys[k]
            a = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + a * (ys[k] - ys[k - 1])
    raise PumpError("interpolation fell through")


def integral(ts, ys, start, stop):
    """Trapezoid integral of a sampled waveform from start to stop."""
    if not (ts[0] <= start < stop <= ts[-1]):
        raise PumpError(f"integral {start}..{stop} outside {ts[0]}..{ts[-1]}")
    points = [(start, interpolate(ts, ys, start))]
    points += [(t, y) for t, y in zip(ts, ys) if start < t < stop]
    points.append((stop, interpolate(ts, ys, stop)))
    return sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(points, points[1:]))


def crossings(ts, ys, level, rising):
    """Times at which the waveform crosses level in one direction."""
    out = []
    for k in range(1, len(ts)):
        a, b = ys[k - 1] - level, ys[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(ts[k - 1] + (ts[k] - ts[k - 1]) * a / (a - b))
    return out


def first_after(times, start, name):
    for t in times:
        if t >= start:
            return t
    raise PumpError(f"no {name} edge after {start:.3e} s")


def largest_magnitude(values):
    """The largest absolute value of a non-empty list."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise PumpError(f"no usable values in {values!r}")
    return max(abs(v) for v in values)


def current_mismatch(currents, trim, vctrls):
    """(largest |i_up - i_dn|, its vctrl) of one trim over the given points.

    currents is pump_currents' result; both currents must be positive.
    """
    vctrls = list(vctrls)
    if not vctrls:
        raise PumpError("no vctrl to judge the mismatch at")
    worst = None
    for vctrl in vctrls:
        pair = currents.get((trim, vctrl))
        if pair is None or len(pair) != 2 or None in pair:
            raise PumpError(f"no up and down current at trim {trim}, {vctrl} V")
        i_up, i_dn = pair
        if not (math.isfinite(i_up) and math.isfinite(i_dn)) or i_up <= 0 or i_dn <= 0:
            raise PumpError(f"unusable currents {pair!r} at trim {trim}, {vctrl} V")
        if worst is None or abs(i_up - i_dn) > worst[0]:
            worst = (abs(i_up - i_dn), vctrl)
    return worst


def mode_ratio_error(means):
    """({mode: ratio}, largest |ratio / design - 1|) from the mean current of each mode."""
    for mode in MODE_LEVELS:
        value = means.get(mode)
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise PumpError(f"mean pump current of mode {mode} is {value!r}")
    ratios = {mode: means[mode] / means["125"] for mode in MODE_DESIGN}
    return ratios, max(abs(ratios[mode] / MODE_DESIGN[mode] - 1) for mode in MODE_DESIGN)


# ============================================================================
# Pump currents with the outputs held
# ============================================================================
def pwl(points):
    """A PWL source value from (time, value) pairs, four pairs a line."""
    pairs = [f"{t:.6e} {v:.4f}" for t, v in points]
    lines = ["  ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def ramp_times(k, fraction):
    """Times at which segment k's ramp up and ramp down pass a fraction of the span."""
    t0 = k * T_SEGMENT
    return (t0 + T_SETTLE + fraction * T_RAMP,
            t0 + T_SETTLE + (2.0 - fraction) * T_RAMP)


def pump_currents(run_dir, header, netlist, vdd, vctrls, trims, max_step=T_MAX_RAMP, modes=None):
    """Up and down current at every trim and held vctrl, both positive.

    The pump is enabled with preset low and its switches are driven by
    inverters of the detector's output size. One transient holds every trim
    with up on, then with dn on, for one segment each. In each segment vctrl
    ramps up across the span and back, and the two currents at the same
    vctrl are averaged, which cancels the ramp's capacitive current.
    With modes, a pair of levels (0 or 1) of m100 and m250, the pump's mode
    lines are driven through kit buffers; without, they are tied low.
    Returns {(trim, vctrl): (i_up_a, i_dn_a)}.
    """
    return pump_currents_at(run_dir, header, netlist, vdd, [(None, vctrls)], trims, max_step, modes)[0]


def hold_ramp(vdd, vctrls, segments):
    """Span and PWL points of vctrl's ramp over every segment."""
    vctrls = list(vctrls)
    if not vctrls:
        raise PumpError("no vctrl to sweep")
    low, high = min(vctrls) - SPAN_MARGIN, max(vctrls) + SPAN_MARGIN
    if low < 0 or high > vdd:
        raise PumpError(f"vctrl {min(vctrls)}..{max(vctrls)} outside the supply")
    hold = []
    for k in range(segments):
        t0 = k * T_SEGMENT
        hold += [(t0, low), (t0 + T_SETTLE, low), (t0 + T_SETTLE + T_RAMP, high),
                 (t0 + T_SEGMENT, low)]
    return low, high, hold


def pump_currents_at(run_dir, header, netlist, vdd, cases, trims, max_step=T_MAX_RAMP, modes=None):
    """pump_currents for each case of (temperature, vctrls), one process.

    A temperature of None keeps the header's. Each case is a transient of
    its own with its own ramp. Returns one pump_currents result a case.
    """
    # A .dc sweep is not used. Under ngbehavior=hsa the bias cell needs gmin
    # stepping at every sweep point, and one sweep took about a minute.
    os.makedirs(run_dir, exist_ok=True)
    cases = [(temp, list(vctrls)) for temp, vctrls in cases]
    trims = list(trims)
    if not cases or not trims:
        raise PumpError("no case or no trim to sweep")
    if (None in [temp for temp, _ in cases]) and len(cases) > 1:
        raise PumpError("a case at the header's temperature must run alone")
    if modes is not None and (len(modes) != 2 or any(level not in (0, 1) for level in modes) or sum(modes) > 1):
        raise PumpError(f"mode levels {modes!r} are not one of (0, 0), (1, 0) and (0, 1)")
    segments = [(trim, side) for trim in trims for side in ("up", "dn")]
    t_stop = len(segments) * T_SEGMENT
    ramps = [hold_ramp(vdd, vctrls, len(segments)) for _, vctrls in cases]

    # sources, one segment after another
    bits = [[(0.0, vdd * trim_bits(trims[0])[bit])] for bit in range(4)]
    drive = {"up": [(0.0, vdd if segments[0][1] == "up" else 0.0)],
             "dn": [(0.0, vdd if segments[0][1] == "dn" else 0.0)]}
    for k, (trim, side) in enumerate(segments):
        t0 = k * T_SEGMENT
        for bit, value in enumerate(trim_bits(trim)):
            bits[bit] += [(t0, bits[bit][-1][1]), (t0 + T_CODE, vdd * value)]
        for name in drive:
            drive[name] += [(t0, drive[name][-1][1]), (t0 + T_CODE, vdd if side == name else 0.0)]

    deck = head("pump currents with the outputs held", header, netlist, run_dir)
    deck += f"""* supplies, the bench buffers run from vdd_tb
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}

* static codes through kit buffers, en high and preset low
Ven      en_s     0        {vdd}
Vpr      pr_s     0        0
Xb_en    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2
Xb_pr    pr_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2
"""
    mode_nets = "0 0"
    if modes is not None:
        mode_nets = "m100 m250"
        for net, level in zip(("m100", "m250"), modes):
            deck += (f"V{net}    {net}_s   0        {vdd * level}\n"
                     f"Xb_{net}  {net}_s 0 0 vdd_tb vdd_tb {net}   sky130_fd_sc_hd__buf_2\n")
    for bit in range(4):
        deck += (f"Vt{bit}      t{bit}_s     0        {pwl(bits[bit])}\n"
                 f"Xb_t{bit}    t{bit}_s  0 0 vdd_tb vdd_tb trim{bit}  sky130_fd_sc_hd__buf_2\n")
    deck += f"""
* switch drivers of the detector's output size
Vup      up_s     0        {pwl(drive["up"])}
Vdn      dn_s     0        {pwl(drive["dn"])}
Xb_up    up_s  0 0 vdd_tb vdd_tb up_a  sky130_fd_sc_hd__buf_2
Xb_dn    dn_s  0 0 vdd_tb vdd_tb dn_a  sky130_fd_sc_hd__buf_2
Xi_up1   up_a   up_m   vdd 0 pfd_inv wn=1.68 wp=3.36
Xi_up2   up_m   up     vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_upb   up_a   upb    vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_dn1   dn_a   dn_m   vdd 0 pfd_inv wn=1.68 wp=3.36
Xi_dn2   dn_m   dn     vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_dnb   dn_a   dnb    vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_upd   upb    up_x   vdd 0 pfd_inv wn=2.0 wp=4.0
Xi_dnd   dnb    dn_x   vdd 0 pfd_inv wn=2.0 wp=4.0

* pump with vctrl held
{bias_block("")}Xcp      vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail {mode_nets} charge_pump
{rail_load("")}Vhold    vctrl    0        {pwl(ramps[0][2])}
"""
    names = ["currents"] if len(cases) == 1 else [f"currents_{k}" for k in range(len(cases))]
    paths = [os.path.join(run_dir, name + ".txt") for name in names]
    deck += "\n.control\nset num_threads=1\nsave i(vhold)\n"
    for k, ((temp, _), path) in enumerate(zip(cases, paths)):
        if temp is not None:
            deck += f"option temp={temp:g}\n"
        if k:
            points = " ".join(f"{t:.6e} {v:.4f}" for t, v in ramps[k][2])
            deck += f"alter @vhold[pwl] = [ {points} ]\n"
        deck += (f"tran {T_CODE} {t_stop} 0 {max_step}\n"
                 f"wrdata {path} i(vhold)\n"
                 "destroy all\n")
    deck += "rusage totiter traniter tranpoints trantime\n.endc\n.end\n"
    deck_path = os.path.join(run_dir, "currents.cir")
    with open(deck_path, "w") as out:
        out.write(deck)
    for path in paths:
        if os.path.exists(path):
            os.remove(path)
    log = run_ngspice(deck_path)
    asked = [temp for temp, _ in cases]
    if None not in asked:
        vco_lib.check_analysis_order(log, asked, deck_path)

    results = []
    for (_, vctrls), (low, high, _), path in zip(cases, ramps, paths):
        times, (current,) = read_columns(path, 1)
        if times[-1] < t_stop * (1 - 1e-6):
            raise PumpError(f"{path} ends at {times[-1]:.3e} s")
        result = {}
        for k, (trim, side) in enumerate(segments):
            sign = 1.0 if side == "up" else -1.0
            for vctrl in vctrls:
                rising, falling = ramp_times(k, (vctrl - low) / (high - low))
                value = sign * (interpolate(times, current, rising) + interpolate(times, current, falling)) / 2
                up, down = result.get((trim, vctrl), (None, None))
                result[(trim, vctrl)] = (value, down) if side == "up" else (up, value)
        results.append(result)
    return results


# ============================================================================
# Detector, pump and filter with aligned clocks
# ============================================================================
def clock_sources(vdd, lead=0.0):
    """Reference and feedback sources, the reference lead seconds ahead (negative: behind)."""
    period = T_REF
    high = period / 2 - T_EDGE
    ref_at, fb_at = T_FIRST - max(lead, 0.0), T_FIRST + min(lead, 0.0)
    return (f"Vref     ref_s    0        pulse(0 {vdd} {ref_at:g} {T_EDGE} {T_EDGE} {high} {period})\n"
            f"Vfb      fb_s     0        pulse(0 {vdd} {fb_at:g} {T_EDGE} {T_EDGE} {high} {period})\n")


def locked_copy(tag, vctrl):
    """Detector, pump and filter, vctrl set through 10 kohm, clocks through 50 ohm."""
    return f"""
* copy {tag}, vctrl {vctrl:.4f} V
Rref{tag}   ref_s    ref{tag}   {R_SOURCE}
Rfb{tag}    fb_s     fb{tag}    {R_SOURCE}
{bias_block(tag)}Xpfd{tag}   vdd 0 en ref{tag} fb{tag} up{tag} upb{tag} dn{tag} dnb{tag} wide{tag} pfd
Xcp{tag}    vdd 0 en preset trim0 trim1 trim2 trim3 up{tag} upb{tag} dn{tag} dnb{tag} ib_cp{tag} pump{tag} rail{tag} 0 0 charge_pump
Vm{tag}     pump{tag}  vctrl{tag}  0
Xlf{tag}    vctrl{tag} vtune{tag} 0 loop_filter
XC3{tag}    vtune{tag} 0 sky130_fd_pr__cap_mim_m3_1 w={C3_SIDE} l={C3_SIDE}
Xwl{tag}    wide{tag} 0 0 vdd_tb vdd_tb wide_l{tag} sky130_fd_sc_hd__inv_1
{rail_load(tag)}Vhold{tag}  hold{tag}  0 {vctrl}
Rhold{tag}  hold{tag}  vctrl{tag} {R_HOLD}
"""


def locked_deck(title, header, netlist, vdd, vctrl, trim, lead, run_dir):
    """Deck text of the locked copy up to its control block."""
    deck = head(f"detector, pump and filter with {title}", header, netlist, run_dir)
    deck += f"""* supplies, the bench buffers run from vdd_tb
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}

{codes(vdd, trim)}* clocks through {R_SOURCE:.0f} ohm, {T_EDGE * 1e12:.0f} ps edges
{clock_sources(vdd, lead)}{locked_copy(0, vctrl)}"""
    return deck


def locked_run(run_dir, name, header, netlist, vdd, vctrl, trim, vectors, lead=0.0, cycles=CYCLES):
    """One transient of the locked copy, the reference lead seconds ahead of
    the feedback. Returns (times, {vector: samples})."""
    os.makedirs(run_dir, exist_ok=True)
    t_stop = T_FIRST + cycles * T_REF
    title = "aligned clocks" if lead == 0 else f"the reference {lead * 1e9:g} ns ahead"
    deck = locked_deck(title, header, netlist, vdd, vctrl, trim, lead, run_dir)
    path = os.path.join(run_dir, name + ".txt")
    deck += f"""
.control
set num_threads=1
save {' '.join(vectors)}
tran {T_STEP} {t_stop} 0 {T_MAX}
wrdata {path} {' '.join(vectors)}
rusage totiter traniter tranpoints trantime
.endc
.end
"""
    deck_path = os.path.join(run_dir, name + ".cir")
    with open(deck_path, "w") as out:
        out.write(deck)
    if os.path.exists(path):
        os.remove(path)
    run_ngspice(deck_path)
    times, columns = read_columns(path, len(vectors))
    if times[-1] < t_stop * (1 - 1e-6):
        raise PumpError(f"{path} ends at {times[-1]:.3e} s")
    return times, dict(zip(vectors, columns))


def locked_runs(run_dir, name, header, netlist, vdd, vctrls, trim, vectors, cycles=CYCLES):
    """Transients of the locked copy with aligned clocks at each held vctrl, in one process.

    The hold source is altered between runs, and each transient computes
    its own operating point.
    Returns [(times, {vector: samples})] in the order of vctrls.
    """
    vctrls = list(vctrls)
    if not vctrls:
        raise PumpError("no vctrl to run")
    if not isinstance(cycles, int) or cycles < 2:
        raise PumpError(f"{cycles!r} cycles, at least two needed")
    os.makedirs(run_dir, exist_ok=True)
    t_stop = T_FIRST + cycles * T_REF
    deck = locked_deck("aligned clocks", header, netlist, vdd, vctrls[0], trim, 0.0, run_dir)
    paths = [os.path.join(run_dir, f"{name}_{k}.txt") for k in range(len(vctrls))]
    deck += f"\n.control\nset num_threads=1\nsave {' '.join(vectors)}\n"
    for k, (vctrl, path) in enumerate(zip(vctrls, paths)):
        if k:
            deck += f"alter vhold0 dc = {vctrl}\n"
        deck += (f"tran {T_STEP} {t_stop} 0 {T_MAX}\n"
                 f"wrdata {path} {' '.join(vectors)}\n"
                 "destroy all\n")
    deck += "rusage totiter traniter tranpoints trantime\n.endc\n.end\n"
    deck_path = os.path.join(run_dir, name + ".cir")
    with open(deck_path, "w") as out:
        out.write(deck)
    for path in paths:
        if os.path.exists(path):
            os.remove(path)
    log = run_ngspice(deck_path)
    ran = len(re.findall(r"Doing analysis at TEMP", log))
    if ran != len(vctrls):
        raise PumpError(f"{ran} analyses in {deck_path}, {len(vctrls)} asked")
    runs = []
    for path in paths:
        times, columns = read_columns(path, len(vectors))
        if times[-1] < t_stop * (1 - 1e-6):
            raise PumpError(f"{path} ends at {times[-1]:.3e} s")
        runs.append((times, dict(zip(vectors, columns))))
    return runs


def delivered_current(charge, lead):
    """Mean pump current over a phase offset: the cycle's charge over the offset, signed like it."""
    for name, value in (("charge", charge), ("lead", lead)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PumpError(f"no usable {name}: {value!r}")
    if lead == 0:
        raise PumpError("a lead of zero delivers no mean current")
    return charge / lead


def net_charge(run_dir, header, netlist, vdd, vctrls, trim, report=None, cycles=CYCLES, batch=False):
    """Net pump charge into vctrl over the last reference cycle, signed.

    Each vctrl is one transient of detector, pump, filter and bias, held by
    C1 and set at DC through 10 kohm, a process each or, with batch, all in
    one process. Returns {vctrl: q_c}.
    When report is a dict it also gets, for every vctrl, the largest
    |dummy - vctrl| before the first edge ("static_v") and over the last
    cycle ("locked_v").
    """
    vctrls = list(vctrls)
    if not vctrls:
        raise PumpError("no vctrl to run")
    vectors = ["i(vm0)", "v(xcp0.dummy)", "v(vctrl0)"]

    # last cycle, opened half a period after the previous edge
    start = T_FIRST + (cycles - 1.5) * T_REF
    stop = start + T_REF
    result = {}
    if batch:
        runs = locked_runs(run_dir, "charge", header, netlist, vdd, vctrls, trim, vectors, cycles)
    else:
        runs = [locked_run(run_dir, f"charge_{k}", header, netlist, vdd, vctrl, trim, vectors, cycles=cycles)
                for k, vctrl in enumerate(vctrls)]
    for vctrl, (times, waves) in zip(vctrls, runs):
        held = interpolate(times, waves["v(vctrl0)"], T_FIRST)
        if abs(held - vctrl) > HOLD_TOL:
            raise PumpError(f"vctrl {held:.4f} V at the first edge, {vctrl:.4f} V set")
        result[vctrl] = integral(times, waves["i(vm0)"], start, stop)
        if report is not None:
            error = [abs(d - v) for d, v in zip(waves["v(xcp0.dummy)"], waves["v(vctrl0)"])]
            static = [e for t, e in zip(times, error) if t < T_FIRST]
            locked = [e for t, e in zip(times, error) if start <= t <= stop]
            if not static or not locked:
                raise PumpError("no samples for the dummy error")
            report[vctrl] = {"static_v": max(static), "locked_v": max(locked)}
    return result


# ============================================================================
# Detector timing
# ============================================================================
def detector_timing(run_dir, header, netlist, vdd, trim=8, cycles=CYCLES):
    """Reset pulse, pin-to-output delay and flag sampling delay of pfd.

    pfd_reset_s is the overlap of up and dn with aligned inputs.
    pfd_delay_s is the mean of ref pin to up and fb pin to dn, rising.
    wide_sample_s is the flag flop's sampling edge (its master gate closing)
    after the up edge, the mean of the reference and feedback sides.
    All at vdd/2 crossings, averaged over the last three of cycles.
    """
    if not isinstance(cycles, int) or cycles < 4:
        raise PumpError(f"{cycles!r} cycles, at least four needed")
    vctrl = round(vdd / 2, 4)
    vectors = ["v(ref0)", "v(fb0)", "v(up0)", "v(dn0)", "v(xpfd0.xwr.ckb)", "v(xpfd0.xwf.ckb)"]
    times, waves = locked_run(run_dir, "timing", header, netlist, vdd, vctrl, trim, vectors, cycles=cycles)
    return edge_timing(times, waves, vdd, cycles)


def detector_timings(run_dir, header, netlist, vdd, trim, temps, cycles=CYCLES, max_step=T_MAX):
    """detector_timing at each temperature, one process: {temp: timing}."""
    temps = [float(t) for t in temps]
    if not temps or len(set(temps)) != len(temps):
        raise PumpError(f"temperatures {temps!r} empty or repeated")
    if not isinstance(cycles, int) or cycles < 4:
        raise PumpError(f"{cycles!r} cycles, at least four needed")
    os.makedirs(run_dir, exist_ok=True)
    vectors = ["v(ref0)", "v(fb0)", "v(up0)", "v(dn0)", "v(xpfd0.xwr.ckb)", "v(xpfd0.xwf.ckb)"]
    t_stop = T_FIRST + cycles * T_REF
    deck = locked_deck("aligned clocks", header, netlist, vdd, round(vdd / 2, 4), trim, 0.0, run_dir)
    paths = [os.path.join(run_dir, f"timing_{vco_lib.temperature_tag(temp)}.txt") for temp in temps]

    # The flop outputs bu and bd have no DC path with both clocks low, and are
    # held at the reset state for the operating point, as in the pfdcp deck.
    # That took 45 % fewer operating-point iterations and moved every delay by
    # under 0.02 ps (pfdloop bench at typical, schematic, 2026-12-24).
    deck += f"\n.ic v(xpfd0.bu)={vdd:.4f} v(xpfd0.bd)={vdd:.4f}\n"
    deck += f"\n.control\nset num_threads=1\nsave {' '.join(vectors)}\n"
    for temp, path in zip(temps, paths):
        deck += (f"option temp={temp:g}\n"
                 f"tran {T_STEP} {t_stop} 0 {max_step}\n"
                 f"wrdata {path} {' '.join(vectors)}\n"
                 "destroy all\n")
    deck += "rusage totiter traniter tranpoints trantime\n.endc\n.end\n"
    deck_path = os.path.join(run_dir, "timing.cir")
    with open(deck_path, "w") as out:
        out.write(deck)
    for path in paths:
        if os.path.exists(path):
            os.remove(path)
    log = run_ngspice(deck_path)
    vco_lib.check_analysis_order(log, temps, deck_path)
    result = {}
    for temp, path in zip(temps, paths):
        times, columns = read_columns(path, len(vectors))
        if times[-1] < t_stop * (1 - 1e-6):
            raise PumpError(f"{path} ends at {times[-1]:.3e} s")
        result[temp] = edge_timing(times, dict(zip(vectors, columns)), vdd, cycles)
    return result


def edge_timing(times, waves, vdd, cycles):
    """detector_timing's figures from a locked run of that many cycles."""
    level = vdd / 2

    def edges(vector, rising):
        return crossings(times, waves[vector], level, rising)

    ref_up, fb_up = edges("v(ref0)", True), edges("v(fb0)", True)
    up_up, up_down = edges("v(up0)", True), edges("v(up0)", False)
    dn_up, dn_down = edges("v(dn0)", True), edges("v(dn0)", False)
    ref_sample = edges("v(xpfd0.xwr.ckb)", False)
    fb_sample = edges("v(xpfd0.xwf.ckb)", False)

    resets, delays, samples = [], [], []
    for cycle in range(cycles - 3, cycles):
        edge = T_FIRST + cycle * T_REF - T_EDGE
        t_ref = first_after(ref_up, edge, "ref")
        t_fb = first_after(fb_up, edge, "fb")
        t_up = first_after(up_up, t_ref, "up rising")
        t_dn = first_after(dn_up, t_fb, "dn rising")
        t_up_end = first_after(up_down, t_up, "up falling")
        t_dn_end = first_after(dn_down, t_dn, "dn falling")
        overlap = min(t_up_end, t_dn_end) - max(t_up, t_dn)
        if overlap <= 0:
            raise PumpError(f"up and dn do not overlap in cycle {cycle}")
        resets.append(overlap)
        delays += [t_up - t_ref, t_dn - t_fb]
        samples += [first_after(ref_sample, t_ref, "flag sample") - t_up,
                    first_after(fb_sample, t_fb, "flag sample") - t_dn]
    for name, values in (("delay", delays), ("sample", samples)):
        if min(values) <= 0 or max(values) > T_REF / 2:
            raise PumpError(f"{name} {min(values):.3e}..{max(values):.3e} s out of range")
    return {"pfd_reset_s": sum(resets) / len(resets),
            "pfd_delay_s": sum(delays) / len(delays),
            "wide_sample_s": sum(samples) / len(samples)}


# ============================================================================
# Rail flag thresholds
# ============================================================================
def rail_ramp(vdd):
    """vctrl's ramp as (time, volts) points, slow across each nominal threshold:
    up across the bottom and the top of the window, down across both."""
    low, high = RAIL_EDGE, round(vdd - RAIL_EDGE, 4)
    if high - low < 4 * RAIL_SPAN:
        raise PumpError(f"window {low}..{high} V too narrow for the ramp at vdd {vdd}")
    points = [(0.0, low - RAIL_SPAN), (RAIL_START, low - RAIL_SPAN)]
    legs = [(low + RAIL_SPAN, True), (high - RAIL_SPAN, False), (high + RAIL_SPAN, True),
            (high - RAIL_SPAN, True), (low + RAIL_SPAN, False), (low - RAIL_SPAN, True)]
    for volts, slow in legs:
        t, v = points[-1]
        points.append((t + (abs(volts - v) / RAIL_RATE if slow else RAIL_MOVE), volts))
    return points


def rail_switching(times, vctrl, rail, vdd):
    """vctrl at each switch of rail over one ramp, absolute volts.

    rail must start and end high (vctrl below the window) and switch exactly
    four times: down as vctrl rises past the bottom ("low_rising"), up at the
    top ("high_rising"), down as vctrl falls past the top ("high_falling")
    and up at the bottom ("low_falling"). Any other count is chatter or a
    missing switch and fails.
    """
    if not (len(times) == len(vctrl) == len(rail)) or len(times) < 3:
        raise PumpError("rail ramp vectors of unequal or too short length")
    level = vdd / 2
    if rail[0] < level or rail[-1] < level:
        raise PumpError(f"rail {rail[0]:.3f} V at the start and {rail[-1]:.3f} V at the end, high expected")
    edges = sorted([(t, "fall") for t in crossings(times, rail, level, False)]
                   + [(t, "rise") for t in crossings(times, rail, level, True)])
    kinds = [kind for _, kind in edges]
    if kinds != ["fall", "rise", "fall", "rise"]:
        raise PumpError(f"rail switched {kinds} over the ramp, fall rise fall rise expected")
    names = ("low_rising", "high_rising", "high_falling", "low_falling")
    return {name: interpolate(times, vctrl, t) for name, (t, _) in zip(names, edges)}


def rail_supply_devices(text):
    """(instance, model) of every PMOS of charge_pump between vdd and a rail
    comparator net, read from a netlist's text."""
    lines = spice.joined_lines(text)
    inside, found, reached = False, [], set()
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "charge_pump"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) >= 6:
            model = words[5]
            if model not in ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"):
                continue
            ends = {words[1], words[3]}
            if "vdd" in ends and ends & set(RAIL_DRAINS):
                found.append((words[0], model))
                reached |= ends & set(RAIL_DRAINS)
    missing = sorted(set(RAIL_DRAINS) - reached)
    if missing:
        raise PumpError(f"no rail comparator PMOS from vdd into {' '.join(missing)} in charge_pump")
    return found


def read_rail_supply(path):
    """The rail flag's supply current from its one-value file, in amperes."""
    if not os.path.isfile(path):
        raise PumpError("missing " + path)
    with open(path) as data:
        words = data.read().split()
    try:
        value = float(words[-1])
    except (IndexError, ValueError):
        raise PumpError(f"{path}: no supply value") from None
    if not math.isfinite(value) or not 0 < value < 1e-3:
        raise PumpError(f"{path}: supply {value!r} A out of range")
    return value


def rail_thresholds(run_dir, header, netlist, vdd, temps, trim=8):
    """Switching points of the rail flag and its supply at each temperature.

    One ngspice process holds every temperature. vctrl is ramped through
    10 kohm with the pump enabled and its switches off, and rail drives the
    synchroniser's first flop and 1 fF of wire. At each temperature an
    operating point with vctrl at mid control gives the supply current of
    the reference and the comparators, and en falls after the ramp, which
    must take rail low.
    Returns {temp: {"low_rising", "low_falling", "high_rising",
    "high_falling": volts, "supply": amperes}}.
    """
    os.makedirs(run_dir, exist_ok=True)
    temps = [float(t) for t in temps]
    if not temps or len(set(temps)) != len(temps):
        raise PumpError(f"temperatures {temps!r} empty or repeated")
    points = rail_ramp(vdd)
    t_stop = points[-1][0] + 2 * RAIL_OFF
    t_off = t_stop - RAIL_OFF
    mid = round(vdd / 2, 4)
    tags = [vco_lib.temperature_tag(t) for t in temps]

    deck = head("rail flag thresholds on a slow vctrl ramp", header, netlist, run_dir)
    deck += f"""* supplies, the bench buffers run from vdd_tb
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}

* codes through kit buffers, en falls at the end, switches off
Ven      en_s     0        pwl(0 {vdd} {t_off:.6e} {vdd} {t_off + T_CODE:.6e} 0)
Xb_en    en_s  0 0 vdd_tb vdd_tb en     sky130_fd_sc_hd__buf_2
Vlow     low_s    0        0
Vhigh    high_s   0        {vdd}
Xb_pr    low_s  0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2
"""
    for bit, value in enumerate(trim_bits(trim)):
        deck += f"Xb_t{bit}    {'high_s' if value else 'low_s'} 0 0 vdd_tb vdd_tb trim{bit} sky130_fd_sc_hd__buf_2\n"
    deck += f"""Xb_up    low_s  0 0 vdd_tb vdd_tb up     sky130_fd_sc_hd__buf_2
Xb_upb   high_s 0 0 vdd_tb vdd_tb upb    sky130_fd_sc_hd__buf_2
Xb_dn    low_s  0 0 vdd_tb vdd_tb dn     sky130_fd_sc_hd__buf_2
Xb_dnb   high_s 0 0 vdd_tb vdd_tb dnb    sky130_fd_sc_hd__buf_2

* pump, vctrl ramped through {RAIL_R / 1e3:g} kohm
{bias_block("")}Xcp      vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl rail 0 0 charge_pump
Xsync    0 rail vdd_tb 0 0 vdd_tb vdd_tb sync sky130_fd_sc_hd__dfrtp_1
Cw_rail  rail     0        1f
Vramp    ramp_s   0        dc {mid} {pwl(points)}
Rramp    ramp_s   vctrl    {RAIL_R:g}
"""
    with open(netlist) as text:
        devices = rail_supply_devices(text.read())
    supply = " + ".join(f"abs(@m.xcp.{name}.m{model}[id])" for name, model in devices)
    paths = {}
    deck += ".control\nset num_threads=1\n"
    for temp, tag in zip(temps, tags):
        wave = os.path.join(run_dir, f"rail_{tag}.txt")
        current = os.path.join(run_dir, f"rail_supply_{tag}.txt")
        paths[temp] = (wave, current)
        deck += f"""option temp={temp:g}
op
let supply = {supply}
wrdata {current} supply
tran {T_CODE} {t_stop:.6e} 0 {RAIL_T_MAX}
wrdata {wave} v(vctrl) v(rail)
"""
    deck += ".endc\n.end\n"
    deck_path = os.path.join(run_dir, "rail.cir")
    with open(deck_path, "w") as out:
        out.write(deck)
    for wave, current in paths.values():
        for path in (wave, current):
            if os.path.exists(path):
                os.remove(path)
    log = run_ngspice(deck_path)

    ran = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if sorted(set(ran)) != sorted(temps):
        raise PumpError(f"analyses at {sorted(set(ran))} C, {temps} asked")
    result = {}
    for temp in temps:
        wave, current = paths[temp]
        times, (vctrl, rail) = read_columns(wave, 2)
        if times[-1] < t_stop * (1 - 1e-6):
            raise PumpError(f"{wave} ends at {times[-1]:.3e} s")
        ramp = [k for k, t in enumerate(times) if t <= t_off]
        found = rail_switching([times[k] for k in ramp], [vctrl[k] for k in ramp], [rail[k] for k in ramp], vdd)
        if rail[-1] > 0.1 * vdd:
            raise PumpError(f"rail {rail[-1]:.3f} V with en low at {temp:g} C")
        found["supply"] = read_rail_supply(current)
        result[temp] = found
    return result


def rail_figures(vdd, rail):
    """The bench's figures of rail_thresholds' result, in printing order.

    rail_low_v and rail_high_v are printed once for each switching point,
    every temperature in order, and are judged; the top of the window is
    given as its distance below vdd. The tagged copies, the hysteresis and
    the supply follow for the record.
    """
    temps = sorted(rail)
    if not temps:
        raise PumpError("no rail thresholds")
    figures = []
    for temp in temps:
        for edge in ("rising", "falling"):
            figures.append(("rail_low_v", rail[temp]["low_" + edge]))
            figures.append(("rail_high_v", vdd - rail[temp]["high_" + edge]))
    for temp in temps:
        tag = vco_lib.temperature_tag(temp)
        points = rail[temp]
        for edge in ("rising", "falling"):
            figures.append((f"rail_low_{edge}_{tag}_v", points["low_" + edge]))
            figures.append((f"rail_high_{edge}_{tag}_v", vdd - points["high_" + edge]))
        figures.append((f"rail_low_hysteresis_{tag}_mv", (points["low_rising"] - points["low_falling"]) * 1e3))
        figures.append((f"rail_high_hysteresis_{tag}_mv", (points["high_rising"] - points["high_falling"]) * 1e3))
        figures.append((f"rail_supply_{tag}_ua", points["supply"] * 1e6))
    if not all(math.isfinite(value) for _, value in figures):
        raise PumpError(f"rail figures not all numbers: {figures!r}")
    return figures


# ============================================================================
# Self-tests
# ============================================================================
def _expect_error(function, *args):
    try:
        function(*args)
    except PumpError:
        return
    raise AssertionError(f"{function.__name__}{args!r} did not fail")


def self_test(scratch):
    """Known-answer checks of the readers and the waveform arithmetic."""
    os.makedirs(scratch, exist_ok=True)

    # integral of a 1 mA pulse 1 ns long, and of its negative
    ts = [0.0, 1e-9, 1.001e-9, 2.0e-9, 2.001e-9, 4e-9]
    pulse = [0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0]
    q = integral(ts, pulse, 0.5e-9, 3.5e-9)
    assert abs(q - 1.0e-12) < 0.002e-12, q
    q = integral(ts, [-y for y in pulse], 0.5e-9, 3.5e-9)
    assert abs(q + 1.0e-12) < 0.002e-12, q
    assert abs(integral(ts, pulse, 1.5e-9, 3.5e-9) - 0.5e-12) < 0.002e-12
    _expect_error(integral, ts, pulse, 3e-9, 5e-9)

    # mean current of a lead: 0.7 pC over 1 ns is 700 uA, behind gives the sign back
    assert abs(delivered_current(0.7e-12, 1e-9) - 700e-6) < 1e-9
    assert abs(delivered_current(-0.35e-12, -1e-9) - 350e-6) < 1e-9
    assert delivered_current(-0.7e-12, 1e-9) < 0
    _expect_error(delivered_current, 0.7e-12, 0.0)
    _expect_error(delivered_current, float("nan"), 1e-9)
    _expect_error(delivered_current, None, 1e-9)

    # sources with a lead: the leading clock starts early, the other on time
    ahead = clock_sources(1.8, 1e-9).splitlines()
    assert f"pulse(0 1.8 {T_FIRST - 1e-9:g} " in ahead[0] and f"pulse(0 1.8 {T_FIRST:g} " in ahead[1]
    behind = clock_sources(1.8, -1e-9).splitlines()
    assert f"pulse(0 1.8 {T_FIRST:g} " in behind[0] and f"pulse(0 1.8 {T_FIRST - 1e-9:g} " in behind[1]

    # crossings of a ramp up then down, each direction on its own
    ts = [0.0, 1.0, 2.0, 3.0]
    ys = [0.0, 1.0, 0.0, 0.0]
    assert crossings(ts, ys, 0.25, True) == [0.25]
    assert crossings(ts, ys, 0.25, False) == [1.75]
    assert first_after([1.0, 3.0], 2.0, "x") == 3.0
    _expect_error(first_after, [1.0], 2.0, "x")

    # interpolation inside and outside the sweep
    assert abs(interpolate([0.4, 0.5], [1.0, 3.0], 0.45) - 2.0) < 1e-12
    _expect_error(interpolate, [0.4, 0.5], [1.0, 3.0], 0.6)

    # wrdata files: good, garbled, short, missing
    good = os.path.join(scratch, "good.txt")
    with open(good, "w") as out:
        out.write(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n 2.0 1.0 2.0 3.0\n")
    xs, (first, second) = read_columns(good, 2)
    assert xs == [0.0, 1.0, 2.0] and first[1] == 1.5 and second[2] == 3.0
    garbled = os.path.join(scratch, "garbled.txt")
    with open(garbled, "w") as out:
        out.write(" 0.0 1.0\n 1.0 nan\n 2.0 1.0\n")
    _expect_error(read_columns, garbled, 1)
    with open(garbled, "w") as out:
        out.write(" 0.0 1.0\n 1.0 x\n 2.0 1.0\n")
    _expect_error(read_columns, garbled, 1)
    _expect_error(read_columns, good, 1)
    repeated = os.path.join(scratch, "repeated.txt")
    with open(repeated, "w") as out:
        out.write(" 0.0 1.0\n 1.0 2.0\n 1.0 4.0\n 2.0 4.0\n")
    xs, (values,) = read_columns(repeated, 1)
    assert interpolate(xs, values, 0.5) == 1.5 and interpolate(xs, values, 1.5) == 4.0
    assert abs(integral(xs, values, 0.0, 2.0) - 5.5) < 1e-12
    with open(repeated, "w") as out:
        out.write(" 0.0 1.0\n 2.0 2.0\n 1.0 4.0\n")
    _expect_error(read_columns, repeated, 1)
    _expect_error(read_columns, os.path.join(scratch, "absent.txt"), 1)

    # worst of unequal values in both orders, and of a negative one
    assert largest_magnitude([1.0, -3.0, 2.0]) == 3.0
    assert largest_magnitude([2.0, -3.0, 1.0][::-1]) == 3.0
    assert largest_magnitude([4.0, 3.0]) == largest_magnitude([3.0, 4.0]) == 4.0
    _expect_error(largest_magnitude, [])
    _expect_error(largest_magnitude, [1.0, float("nan")])

    # ramp sample times, segment 2 at a quarter of the span
    rising, falling = ramp_times(2, 0.25)
    assert abs(rising - (2 * T_SEGMENT + T_SETTLE + 0.25 * T_RAMP)) < 1e-15
    assert abs(falling - (3 * T_SEGMENT - 0.25 * T_RAMP)) < 1e-15
    assert pwl([(0.0, 0.0), (1e-9, 1.8)]) == "pwl(0.000000e+00 0.0000  1.000000e-09 1.8000)"

    # rail ramp: slow legs of 0.18 V at 5 mV/us, two fast moves, back to the start
    ramp = rail_ramp(1.8)
    assert ramp[0] == (0.0, 0.36) and ramp[1] == (RAIL_START, 0.36)
    assert [round(v, 4) for _, v in ramp[2:]] == [0.54, 1.26, 1.44, 1.26, 0.54, 0.36]
    assert abs(ramp[-1][0] - (RAIL_START + 4 * 36e-6 + 2 * RAIL_MOVE)) < 1e-12, ramp[-1]
    _expect_error(rail_ramp, 1.2)

    # rail switching on a triangle: rail high below 0.44 / 0.46 and above 1.34 / 1.36
    def flag(vctrls, low_fall, low_rise, high_rise, high_fall):
        state, out = True, []
        for k, v in enumerate(vctrls):
            rising = k == 0 or v >= vctrls[k - 1]
            if state and ((rising and low_rise <= v <= 1.0) or (not rising and v <= high_fall and v > 1.0)):
                state = False
            elif not state and ((rising and v >= high_rise) or (not rising and v <= low_fall)):
                state = True
            out.append(1.8 if state else 0.0)
        return out
    ts = [k * 1e-3 for k in range(2001)]
    vs = [0.3 + 1.2 * min(t, 2.0 - t) for t in ts]
    found = rail_switching(ts, vs, flag(vs, 0.44, 0.46, 1.36, 1.34), 1.8)
    expected = {"low_rising": 0.46, "high_rising": 1.36, "high_falling": 1.34, "low_falling": 0.44}
    assert set(found) == set(expected), found
    assert all(abs(found[key] - value) < 2e-3 for key, value in expected.items()), found
    found = rail_switching(ts, vs, flag(vs, 0.42, 0.47, 1.39, 1.31), 1.8)
    assert abs(found["low_rising"] - 0.47) < 2e-3 and abs(found["low_falling"] - 0.42) < 2e-3, found
    assert abs(found["high_rising"] - 1.39) < 2e-3 and abs(found["high_falling"] - 1.31) < 2e-3, found
    good = flag(vs, 0.44, 0.46, 1.36, 1.34)
    chatter = list(good)
    middle = vs.index(max(v for v in vs if v < 1.0))
    chatter[middle] = 1.8
    _expect_error(rail_switching, ts, vs, chatter, 1.8)
    stuck = [1.8 if v < 0.45 and t < 1.0 else 0.0 for t, v in zip(ts, vs)]
    _expect_error(rail_switching, ts, vs, stuck, 1.8)
    _expect_error(rail_switching, ts, vs, [1.8 - y for y in good], 1.8)
    _expect_error(rail_switching, ts, vs[:-1], good, 1.8)

    # rail figures: both ends at every temperature, the top below vdd
    points = {"low_rising": 0.46, "low_falling": 0.44, "high_rising": 1.36, "high_falling": 1.34,
              "supply": 3.5e-6}
    figures = rail_figures(1.8, {125.0: dict(points, low_rising=0.47), -40.0: points})
    judged = [(name, round(value, 6)) for name, value in figures if name in ("rail_low_v", "rail_high_v")]
    assert judged == [("rail_low_v", 0.46), ("rail_high_v", 0.44), ("rail_low_v", 0.44), ("rail_high_v", 0.46),
                      ("rail_low_v", 0.47), ("rail_high_v", 0.44), ("rail_low_v", 0.44),
                      ("rail_high_v", 0.46)], judged
    named = dict(figures)
    assert abs(named["rail_low_hysteresis_125c_mv"] - 30.0) < 1e-9
    assert abs(named["rail_high_hysteresis_m40c_mv"] - 20.0) < 1e-9
    assert abs(named["rail_supply_m40c_ua"] - 3.5) < 1e-9
    _expect_error(rail_figures, 1.8, {})
    _expect_error(rail_figures, 1.8, {27.0: dict(points, supply=float("nan"))})

    # rail supply devices by their nets, from the schematic's own lines and
    # from an extraction that renames them and swaps drain and source
    schematic = """.subckt charge_pump vdd vss
XMlr1   ve      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XMlr2   vlow    pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XMlt    ls      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XMl1    la      vctrl   ls      ls  sky130_fd_pr__pfet_01v8 w=1 l=1
XMl8    below_b pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XMh3    ha      ha      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMh5    hb      ha      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=4
XMh7    above   ha      vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XMh8    above   ib_cp   vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=4
Xi_ab   above   above_b vdd vss cp_inv
.ends charge_pump
.subckt other vdd
XMz     ve      pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=4 l=4
.ends other
"""
    names = [name for name, _ in rail_supply_devices(schematic)]
    assert names == ["xmlr1", "xmlr2", "xmlt", "xml8", "xmh3", "xmh5", "xmh7"], names
    extracted = schematic.replace("XMh7    above   ha      vdd", "X17 vdd ha\n+ above")
    assert ("x17", "sky130_fd_pr__pfet_01v8_lvt") in rail_supply_devices(extracted)
    _expect_error(rail_supply_devices, schematic.replace("XMh7    above", "XMh7    other"))
    _expect_error(rail_supply_devices, schematic.replace(".subckt charge_pump", ".subckt charge_pump2"))
    _expect_error(rail_supply_devices, "")

    # supply file: good, garbled, empty, out of range, missing
    supply = os.path.join(scratch, "supply.txt")
    with open(supply, "w") as out:
        out.write(" 0.00000000e+00  3.25e-06\n")
    assert abs(read_rail_supply(supply) - 3.25e-6) < 1e-15
    for text in (" 0 x\n", "", " 0 -3e-06\n", " 0 0.2\n"):
        with open(supply, "w") as out:
            out.write(text)
        _expect_error(read_rail_supply, supply)
    _expect_error(read_rail_supply, os.path.join(scratch, "absent_supply.txt"))

    # codes
    assert trim_bits(5) == [1, 0, 1, 0] and trim_bits(8) == [0, 0, 0, 1]
    _expect_error(trim_bits, 16)

    # hold ramp of two points over two segments, and a span past the supply
    low, high, hold = hold_ramp(1.8, [0.9, 0.45], 2)
    assert (round(low, 6), round(high, 6)) == (0.44, 0.91) and len(hold) == 8, (low, high, hold)
    assert hold[2] == (T_SETTLE + T_RAMP, high) and hold[-1] == (2 * T_SEGMENT, low), hold
    _expect_error(hold_ramp, 1.8, [], 2)
    _expect_error(hold_ramp, 1.8, [0.45, 1.8], 2)

    # refused batches, before any deck is written
    _expect_error(pump_currents_at, scratch, "h", "n", 1.8, [], [8])
    _expect_error(pump_currents_at, scratch, "h", "n", 1.8, [(None, [0.9]), (125.0, [0.9])], [8])
    _expect_error(pump_currents_at, scratch, "h", "n", 1.8, [(27.0, [0.9])], [])
    _expect_error(detector_timings, scratch, "h", "n", 1.8, 8, [27.0, 27.0])
    _expect_error(detector_timings, scratch, "h", "n", 1.8, 8, [27.0], 3)
    _expect_error(detector_timings, scratch, "h", "n", 1.8, 8, [])
    _expect_error(locked_runs, scratch, "x", "h", "n", 1.8, [], 8, ["v(vctrl0)"])
    _expect_error(locked_runs, scratch, "x", "h", "n", 1.8, [0.9], 8, ["v(vctrl0)"], 1)

    # detector timing on made-up edges: up 250 ps and dn 260 ps after their
    # pins, both ending 500 ps after them, the flag flops sampling 300 and
    # 320 ps after up and dn; reset 240 ps, delay 255 ps, sample 310 ps
    def square(edges, t):
        level = 0.0
        for rise, fall in edges:
            for at, high in ((rise, True), (fall, False)):
                share = min(max((t - at) / 20e-12 + 0.5, 0.0), 1.0)
                if t >= at - 10e-12:
                    level = 1.8 * (share if high else 1.0 - share)
        return level
    marks = [T_FIRST + k * T_REF for k in range(4)]
    shapes = {"v(ref0)": [(m, m + T_REF / 2) for m in marks], "v(fb0)": [(m, m + T_REF / 2) for m in marks],
              "v(up0)": [(m + 250e-12, m + 500e-12) for m in marks],
              "v(dn0)": [(m + 260e-12, m + 500e-12) for m in marks],
              "v(xpfd0.xwr.ckb)": [(m - 1e-9, m + 550e-12) for m in marks],
              "v(xpfd0.xwf.ckb)": [(m - 1e-9, m + 580e-12) for m in marks]}
    times = [k * 2e-12 for k in range(int((T_FIRST + 4 * T_REF) / 2e-12) + 1)]
    waves = {name: [square(edges, t) for t in times] for name, edges in shapes.items()}
    timing = edge_timing(times, waves, 1.8, 4)
    expected = {"pfd_reset_s": 240e-12, "pfd_delay_s": 255e-12, "wide_sample_s": 310e-12}
    assert all(abs(timing[key] - value) < 0.5e-12 for key, value in expected.items()), timing
    late = dict(waves, **{"v(up0)": waves["v(dn0)"], "v(dn0)": waves["v(up0)"]})
    assert abs(edge_timing(times, late, 1.8, 4)["pfd_delay_s"] - 255e-12) < 0.5e-12
    _expect_error(edge_timing, times, dict(waves, **{"v(dn0)": [0.0] * len(times)}), 1.8, 4)

    # up-down mismatch: 15 uA at 0.9 V wins in either order and either sign
    held = {(9, 0.45): (700e-6, 690e-6), (9, 0.9): (700e-6, 715e-6), (9, 1.35): (680e-6, 684e-6)}
    worst = current_mismatch(held, 9, [0.45, 0.9, 1.35])
    assert abs(worst[0] - 15e-6) < 1e-12 and worst[1] == 0.9, worst
    assert current_mismatch(held, 9, [1.35, 0.9, 0.45]) == worst
    swapped = {key: (dn, up) for key, (up, dn) in held.items()}
    assert abs(current_mismatch(swapped, 9, [0.45, 0.9, 1.35])[0] - 15e-6) < 1e-12
    first = {**held, (9, 0.45): (700e-6, 730e-6)}
    assert current_mismatch(first, 9, [0.45, 0.9, 1.35])[1] == 0.45
    _expect_error(current_mismatch, held, 9, [0.45, 0.9, 1.2])
    _expect_error(current_mismatch, held, 8, [0.45])
    _expect_error(current_mismatch, held, 9, [])
    _expect_error(current_mismatch, {**held, (9, 0.9): (700e-6, -715e-6)}, 9, [0.9])
    _expect_error(current_mismatch, {**held, (9, 0.9): (float("nan"), 715e-6)}, 9, [0.9])
    _expect_error(current_mismatch, {**held, (9, 0.9): (700e-6,)}, 9, [0.9])

    # mode ratios: an exact pump, the worst mode either way, swapped modes, missing ones
    ratios, error = mode_ratio_error({"125": 700e-6, "100": 875e-6, "250": 350e-6})
    assert abs(ratios["100"] - 1.25) < 1e-12 and abs(ratios["250"] - 0.5) < 1e-12 and error < 1e-12
    assert abs(mode_ratio_error({"125": 700e-6, "100": 840e-6, "250": 357e-6})[1] - 0.04) < 1e-9
    assert abs(mode_ratio_error({"125": 700e-6, "100": 882e-6, "250": 315e-6})[1] - 0.1) < 1e-9
    assert abs(mode_ratio_error({"125": 700e-6, "100": 700e-6, "250": 700e-6})[1] - 1.0) < 1e-9
    assert mode_ratio_error({"125": 700e-6, "100": 350e-6, "250": 875e-6})[1] > 1.4
    _expect_error(mode_ratio_error, {"125": 700e-6, "100": 875e-6})
    _expect_error(mode_ratio_error, {"125": 0.0, "100": 875e-6, "250": 350e-6})
    _expect_error(mode_ratio_error, {"125": 700e-6, "100": float("nan"), "250": 350e-6})
    _expect_error(pump_currents_at, scratch, "h", "n", 1.8, [(27.0, [0.9])], [8], T_MAX_RAMP, (1, 1))

    # a deck that fails to simulate
    bad = os.path.join(scratch, "bad.cir")
    with open(bad, "w") as out:
        out.write("* bad\nR1 a 0 1k\nXnone a 0 nokit_cell\n.control\nop\n.endc\n.end\n")
    _expect_error(run_ngspice, bad)


if __name__ == "__main__":
    self_test(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "pump_selftest"))
    print("pump_lib self-test passed")
