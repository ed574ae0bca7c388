# ----------------------------------------------------------------------------
# pfdcp_lib.py  --  detector and pump testbench decks and measurements
# ----------------------------------------------------------------------------
"""Decks and measurements of the detector and pump testbench (raise BenchError)."""

import math
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_lib  # noqa: E402
import pump_lib  # noqa: E402
import spice  # noqa: E402
import vco_lib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "build", "bin", "swarq-meas")
DEFAULTS = os.path.join(ROOT, "rtl", "pll_ctrl_defaults.svh")
REGISTERS = os.path.join(ROOT, "rtl", "apb_regs.sv")

F_REF       = 125e6
T_REF       = 1.0 / F_REF
F_TARGET    = 32 * F_REF
COUNT_BASE  = 256            # TYPICAL_COUNT holds the half-count less this

# ============================================================================
# Oscillator runs
# ============================================================================
KVCO_STEP     = 0.05         # tuning points either side of each control point
ADMITTANCE_HZ = (1e5, 1e6, 3e6, 1e7, 3e7, 1.25e8, 5e8)

# ============================================================================
# Detector and pump runs
# ============================================================================
# The charge a cycle is a small difference of two 0.15 pC pulses. Gear at a
# 10 ps limit read it 12 % low and trap at 5 ps agreed with trap at 20 ps
# under reltol 1e-4, so the runs use the latter. At 0.45 V and the fast
# corner the charge still moves with reltol (about -10 to +8 fC a cycle from
# 1e-4 to 1e-7) and no step limit settles it.
T_FIRST      = 2e-9          # first reference edge
T_EDGE       = 100e-12       # source edges, 10 to 90 % about 80 ps
R_SOURCE     = 50.0          # clock source impedance
T_STEP       = 5e-12
T_MAX        = 20e-12
SIM_OPTIONS  = "method=trap reltol=1e-4"
SEARCH_EDGES = 6             # reference edges of the search run
SEARCH_SPLIT = 3             # edges at the first offset, the rest at the second
SEARCH_STEP  = 10e-12        # second offset of the search run
STEADY_EDGES = 7             # reference edges of a steady run
STEADY_LAST  = 3             # cycles whose mean charge a steady run reports
OFFSET_LIMIT = 0.45 * T_REF  # the detector is linear to half a period
START_TOLERANCE = 1e-3     # V, vtune at t = 0 against its set control voltage
FFT_PERIODS  = 4             # even, as the charge alternates from cycle to cycle by about 0.15 fC

# ============================================================================
# Closed-form loop
# ============================================================================
N_DIV          = 32
LOOP_TEMPS     = (-40.0, 125.0)  # every corner, beside its own temperature
SWINGS         = ((-40.0, 125.0), (125.0, -40.0))  # band found at the first, held to the second
LOCK_TOLERANCE = 0.005           # V, last step of the lock-point search
LOCK_ROUNDS    = 5
AC_PER_DECADE  = 40
AC_START       = 1e4
AC_STOP        = 1e9


BenchError = spice.BenchError


# ============================================================================
# The logic's trim
# ============================================================================
def svh_table(text, name):
    """Entries of a packed localparam table, highest band first, as ints (band 0 last)."""
    match = re.search(rf"localparam\s+logic\s+\[\d+:0\]\s+{name}\s*=\s*\{{(.*?)\}};", text, re.S)
    if not match:
        raise BenchError(f"no {name} in the defaults")
    body = re.sub(r"//[^\n]*", "", match.group(1))
    values = [int(v) for v in re.findall(r"\d+'d(\d+)", body)]
    if len(values) != 16 or len(re.findall(r"'", body)) != 16:
        raise BenchError(f"{name} holds {len(values)} entries, 16 expected")
    return list(reversed(values))


def target_count(text):
    match = re.search(r"TARGET_RESET\s*=\s*9'd(\d+)\s*;", text)
    if not match:
        raise BenchError("no TARGET_RESET in the register block")
    return int(match.group(1))


def logic_trim(defaults_text, registers_text):
    """(entry, trim) the logic applies: the entry whose typical count is nearest the target.

    pll_ctrl scans the table from entry 0 and keeps the first strictly
    nearer entry, so the lower entry wins a tie.
    """
    trims = svh_table(defaults_text, "TRIM_TABLE_RESET")
    counts = svh_table(defaults_text, "TYPICAL_COUNT_RESET")
    target = target_count(registers_text)
    entry = min(range(16), key=lambda k: (abs(COUNT_BASE + counts[k] - target), k))
    return entry, trims[entry]


def next_bands(freqs, target=F_TARGET):
    """Bands still to measure at mid control, or [] once two adjacent ones straddle the target.

    freqs maps band to frequency, which must fall as the code rises.
    """
    bands = sorted(freqs)
    if any(freqs[b] >= freqs[a] for a, b in zip(bands, bands[1:])):
        raise BenchError("the band map does not fall with the band code")
    if freqs[bands[0]] < target:
        if bands[0] == 0:
            raise BenchError(f"band 0 runs below {target / 1e9:.3f} GHz at mid control")
        return [bands[0] - 1]
    if freqs[bands[-1]] > target:
        if bands[-1] == 15:
            raise BenchError(f"band 15 runs above {target / 1e9:.3f} GHz at mid control")
        return [bands[-1] + 1]
    low = max(b for b in bands if freqs[b] >= target)
    high = min(b for b in bands if freqs[b] < target)
    if high == low + 1:
        return []
    share = (freqs[low] - target) / (freqs[low] - freqs[high])
    below = min(max(low + int(share * (high - low)), low), high - 1)
    return [band for band in (below, below + 1) if band not in freqs]


def nearest_band(freqs, target=F_TARGET):
    """Band nearest the target of two adjacent bands that straddle it, the lower code on a tie."""
    if next_bands(freqs, target):
        raise BenchError("no two adjacent bands straddle the target")
    return min(freqs, key=lambda band: (abs(freqs[band] - target), band))


def locking_band(run_dir, header, netlist, vdd, vmid, first=(0, 8, 15), rounds=4):
    """Band that runs nearest the target at mid control, from a few map points.

    Returns (band, {band: frequency}) of every band measured.
    """
    freqs, batch = {}, list(first)
    for count in range(rounds):
        points = [{"band": band, "vtune": vmid} for band in batch]
        try:
            found = vco_lib.tuning_map(os.path.join(run_dir, f"premap_{count}"), header, netlist, vdd, points)
        except vco_lib.BenchError as error:
            raise BenchError(str(error)) from None
        freqs.update(zip(batch, found))
        batch = next_bands(freqs)
        if not batch:
            return nearest_band(freqs), freqs
    raise BenchError(f"no two adjacent bands straddle the target after {rounds} map runs")


# ============================================================================
# Oscillator: locking band's gain and vtune load, one ngspice process
# ============================================================================
def gain_and_load(run_dir, header, netlist, vdd, band, vtunes):
    """Local K_VCO at each vtune and the fitted vtune network there.

    K_VCO is the slope between vtune - 25 mV and vtune + 25 mV, read as in the
    oscillator testbench. The admittance is an .ac at each vtune.
    Returns ({vtune: kvco_hz_per_v}, {vtune: network}, rows).
    """
    run_dir = os.path.abspath(run_dir)
    points = [(v, round(v + side * KVCO_STEP / 2, 4)) for v in vtunes for side in (-1, 1)]
    control, waves = [], []
    for index, (_, vtune) in enumerate(points):
        wave = os.path.join(run_dir, f"gain_{index:02d}.txt")
        waves.append(wave)
        control += [f"* gain point {index}: band {band} vtune {vtune:.4f}"]
        control += vco_lib.set_point({"band": band, "vtune": vtune}, vdd)
        control += [f"tran {vco_lib.T_STEP:g} {vco_lib.T_STOP:g} {vco_lib.T_FROM - 0.1e-9:g} {vco_lib.T_STEP:g}",
                    f"wrdata {wave} v(outp) v(outn)", "destroy all"]
    for i, vtune in enumerate(vtunes):
        control += vco_lib.set_point({"band": band, "vtune": vtune}, vdd)
        for j, freq in enumerate(ADMITTANCE_HZ):
            control += [f"ac lin 1 {freq:g} {freq:g}",
                        "let admittance = -i(vtune) / v(vtune)",
                        "let conductance = real(admittance)",
                        f"let capacitance = imag(admittance) / (2 * 3.14159265358979 * {freq:g})",
                        f"echo \"ADMITTANCE {i} {j} $&conductance $&capacitance\"", "destroy all"]
    try:
        log = vco_lib.write_deck(run_dir, "gain_load", header, netlist, vdd, control)
        freqs = []
        for wave in waves:
            vco_lib.check_wave(wave, vco_lib.T_STOP)
            freqs.append(vco_lib.frequency(wave))
        found = vco_lib.read_echo(log, "ADMITTANCE", len(vtunes) * len(ADMITTANCE_HZ), fields=2)
    except vco_lib.BenchError as error:
        raise BenchError(str(error)) from None

    gains = {}
    for k, vtune in enumerate(vtunes):
        (_, low), (_, high) = points[2 * k], points[2 * k + 1]
        gains[vtune] = (freqs[2 * k + 1] - freqs[2 * k]) / (high - low)
    rows = [(vtune, freq) + tuple(found[(i, j)])
            for i, vtune in enumerate(vtunes) for j, freq in enumerate(ADMITTANCE_HZ)]
    networks = {}
    for vtune in vtunes:
        try:
            networks[vtune] = loop_lib.vtune_network(rows, vtune)
        except loop_lib.BenchError as error:
            raise BenchError(str(error)) from None
    return gains, networks, rows


def network_capacitance(network, freq):
    """Capacitance that the fitted network shows at freq (imaginary part of Y over 2 pi f)."""
    c = network["c_a"]
    if network["r_b"] is not None:
        wrc = 2 * math.pi * freq * network["r_b"] * network["c_b"]
        c += network["c_b"] / (1 + wrc * wrc)
    return c


# ============================================================================
# Closed-form loop: temperature, lock point, loaded filter and loop gain
# ============================================================================
class OutOfWindow(BenchError):
    """The band does not reach the target anywhere in the control window.

    edge is the window end nearer the target and freq the band's frequency
    measured there.
    """

    def __init__(self, edge, freq, target=F_TARGET):
        self.edge, self.freq = edge, freq
        super().__init__(f"the band runs {freq / 1e9:.4f} GHz at {edge} V, the end of the control window "
                         f"nearer {target / 1e9:.3f} GHz")


def lock_point(measure, start, low, high, known=None, target=F_TARGET, tolerance=LOCK_TOLERANCE,
               rounds=LOCK_ROUNDS):
    """(vtune, kvco, freq) where the band runs at the target, by secant steps.

    measure(v_low, v_high) returns the frequencies at two control voltages.
    Each round reads the slope over KVCO_STEP about the present guess, held
    inside the window [low, high], and steps to the target along it. The
    search ends when a step is within tolerance, and K_VCO is the slope of
    that last round. known is (vtune, freq, kvco) already measured at this
    temperature, which stands for the first round; without it the search
    starts at start.

    A step that leaves the window is held at the window's end, and only a
    frequency measured at that end which still falls short of the target
    raises OutOfWindow, because the slope can bend between.
    """
    vtune = min(max(start, low), high)
    if known is not None:
        vtune, freq, kvco = known
        if not (math.isfinite(freq) and math.isfinite(kvco) and kvco > 0):
            raise BenchError(f"known point {known} holds no positive K_VCO")
        goal = vtune + (target - freq) / kvco
        if abs(goal - vtune) <= tolerance and low <= goal <= high:
            return round(goal, 4), kvco, target
        vtune = min(max(goal, low), high)

    for _ in range(rounds):
        vtune = round(vtune, 4)
        v_low = round(max(low, vtune - KVCO_STEP / 2), 4)
        v_high = round(min(high, vtune + KVCO_STEP / 2), 4)
        f_low, f_high = measure(v_low, v_high)
        if not (math.isfinite(f_low) and math.isfinite(f_high)):
            raise BenchError(f"no frequency at {v_low} or {v_high} V")
        kvco = (f_high - f_low) / (v_high - v_low)
        if not kvco > 0:
            raise BenchError(f"K_VCO {kvco:.3e} Hz/V between {v_low} and {v_high} V is not positive")
        if v_high == high and f_high < target:
            raise OutOfWindow(high, f_high, target)
        if v_low == low and f_low > target:
            raise OutOfWindow(low, f_low, target)
        freq = f_low + kvco * (vtune - v_low)
        goal = vtune + (target - freq) / kvco
        if abs(goal - vtune) <= tolerance and low <= goal <= high:
            return round(goal, 4), kvco, target
        vtune = min(max(goal, low), high)
    raise BenchError(f"no lock point within {tolerance * 1e3:.0f} mV after {rounds} rounds")


def lock_gain(run_dir, header, netlist, vdd, band, low, high, start, known=None):
    """Lock point and K_VCO of a band from oscillator runs, one process a round."""
    rounds = []

    def measure(v_low, v_high):
        folder = os.path.join(run_dir, f"round_{len(rounds)}")
        points = [{"band": band, "vtune": v_low}, {"band": band, "vtune": v_high}]
        try:
            found = vco_lib.tuning_map(folder, header, netlist, vdd, points)
        except vco_lib.BenchError as error:
            raise BenchError(str(error)) from None
        rounds.append((v_low, v_high, found))
        return found[0], found[1]

    vtune, kvco, freq = lock_point(measure, start, low, high, known)
    return vtune, kvco, freq, rounds


def swing_tag(first, last):
    """Name part for a swing: -40 to 125 C is m40c_125c."""
    try:
        return f"{vco_lib.temperature_tag(first)}_{vco_lib.temperature_tag(last)}"
    except vco_lib.BenchError as error:
        raise BenchError(str(error)) from None


def held_seed(band, start_freqs, end_freqs):
    """Mid-control frequency of a held band at the end temperature, to start its lock-point search.

    start_freqs and end_freqs map band to the frequency measured at mid
    control at the start and end temperature. The end's own reading is taken
    where there is one, else the start's reading moved by the mean shift of
    the bands measured at both.
    """
    for freqs in (start_freqs, end_freqs):
        if not all(math.isfinite(f) and f > 0 for f in freqs.values()):
            raise BenchError(f"band map {freqs!r} holds a frequency that is not positive")
    if band in end_freqs:
        return end_freqs[band]
    if band not in start_freqs:
        raise BenchError(f"band {band} was not measured at the start temperature")
    common = sorted(set(start_freqs) & set(end_freqs))
    if not common:
        raise BenchError("no band was measured at both temperatures")
    shift = sum(end_freqs[b] - start_freqs[b] for b in common) / len(common)
    return start_freqs[band] + shift


def held_figures(swings):
    """Printed lines of the held band's figures, one swing after another.

    Every swing that reaches adds its value to held_crossover_mhz and
    held_phase_margin_deg, and held_unreachable counts those that do not.
    Each swing is a dict of held_loop's, with tag, band and reach, and then
    crossover (Hz), margin (deg), vtune, kvco and icp, or edge and edge_freq.
    """
    def number(held, key):
        value = held.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"swing {held.get('tag')!r} holds no {key}")
        return value

    swings = list(swings)
    if not swings:
        raise BenchError("no swing to print")
    for held in swings:
        if held.get("reach") not in (True, False) or not isinstance(held.get("tag"), str):
            raise BenchError(f"swing {held!r} says neither that it reaches nor that it does not")
    lines = []
    for held in swings:
        if held["reach"]:
            lines += [f"held_crossover_mhz = {number(held, 'crossover') / 1e6:.4f}",
                      f"held_phase_margin_deg = {number(held, 'margin'):.3f}"]
    lines.append(f"held_unreachable = {sum(1 for held in swings if not held['reach'])}")
    for held in swings:
        tag = held["tag"]
        lines.append(f"held_band_{tag} = {int(number(held, 'band'))}")
        if held["reach"]:
            lines += [f"held_crossover_{tag}_mhz = {number(held, 'crossover') / 1e6:.4f}",
                      f"held_phase_margin_{tag}_deg = {number(held, 'margin'):.3f}",
                      f"held_vtune_{tag}_v = {number(held, 'vtune'):.4f}",
                      f"held_kvco_{tag}_mhz_per_v = {number(held, 'kvco') / 1e6:.2f}",
                      f"held_icp_{tag}_ua = {number(held, 'icp') * 1e6:.2f}"]
        else:
            lines += [f"held_edge_{tag}_v = {number(held, 'edge'):.4f}",
                      f"held_edge_{tag}_ghz = {number(held, 'edge_freq') / 1e9:.4f}"]
    return lines


# The oscillator's own vtune input loads the filter, so the control source
# drives vctrl and the filter cell stands where the source resistance was.
CONTROL_SOURCE = "Vtune    vtune_src 0       dc 0.9 ac 1\nRtune    vtune_src vtune   4k\n"
FILTER_DRIVE   = "Vtune    vctrl    0        dc 0.9 ac 1\nXlf      vctrl    vtune    vss      loop_filter\n"


def filter_impedance(run_dir, header, netlist, vdd, band, vtune):
    """Table of v(vtune) / i(vctrl) of loop_filter loaded by the oscillator, by .ac.

    Returns the path of a wrdata file with frequency, zr and zi.
    """
    return filter_impedances(run_dir, header, netlist, vdd, [(None, band, vtune)])[0]


def filter_impedances(run_dir, header, netlist, vdd, cases):
    """filter_impedance for each case of (temperature, band, vtune), one process.

    A temperature of None keeps the header's. Returns the tables' paths.
    """
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    cases = list(cases)
    if not cases:
        raise BenchError("no filter case to run")
    temps = [temp for temp, _, _ in cases]
    if None in temps and len(cases) > 1:
        raise BenchError("a case at the header's temperature must run alone")
    try:
        stdcells = os.path.join(run_dir, "stdcells.spice")
        with open(stdcells, "w") as out:
            out.write(vco_lib.stdcell_text())
        circuit = vco_lib.circuit(os.path.abspath(header), os.path.abspath(netlist), stdcells, vdd)
    except vco_lib.BenchError as error:
        raise BenchError(str(error)) from None
    if circuit.count(CONTROL_SOURCE) != 1:
        raise BenchError("the oscillator deck's control source is not where it was")
    circuit = circuit.replace(CONTROL_SOURCE, FILTER_DRIVE)

    names = ["impedance"] if len(cases) == 1 else [f"impedance_{k}" for k in range(len(cases))]
    tables = [os.path.join(run_dir, name + ".txt") for name in names]
    points = round(AC_PER_DECADE * math.log10(AC_STOP / AC_START)) + 1
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for (temp, band, vtune), table in zip(cases, tables):
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        lines += vco_lib.set_point({"band": band, "vtune": vtune}, vdd)
        lines += [f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                  "let zr = real(v(vtune) / (-i(vtune)))",
                  "let zi = imag(v(vtune) / (-i(vtune)))",
                  f"wrdata {table} zr zi", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = os.path.join(run_dir, "impedance.cir")
    with open(deck, "w") as out:
        out.write(circuit + "\n" + "\n".join(lines) + "\n")
    for table in tables:
        if os.path.exists(table):
            os.remove(table)
    try:
        log = vco_lib.run_ngspice(deck, os.path.join(run_dir, "impedance.log"))
        if None not in temps:
            vco_lib.check_analysis_order(log, temps, deck)
        for table in tables:
            columns = vco_lib.read_columns(table, ["frequency", "zr", "zi"])
            if len(columns[0]) != points:
                raise BenchError(f"{table} holds {len(columns[0])} frequencies, {points} asked")
    except vco_lib.BenchError as error:
        raise BenchError(str(error)) from None
    return tables


def loop_figures(table, kvco, icp, delay, divide=N_DIV):
    """(crossover_hz, margin_deg) from swarq-meas loopgain."""
    if not os.path.isfile(MEAS):
        raise BenchError(f"{MEAS} is missing; run make meas")
    result = subprocess.run([MEAS, "loopgain", "--file", table, "--real", "zr", "--imag", "zi",
                             "--kvco", f"{kvco:.9e}", "--icp", f"{icp:.9e}", "--divide", f"{divide:g}",
                             "--delay", f"{delay:.9e}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"swarq-meas loopgain: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for key in ("crossover_mhz", "phase_margin_deg"):
        if key not in figures or not math.isfinite(figures[key]):
            raise BenchError(f"swarq-meas loopgain printed no {key}")
    return figures["crossover_mhz"] * 1e6, figures["phase_margin_deg"]


# ============================================================================
# Detector, pump and filter deck
# ============================================================================
def edge_source(name, node, vdd, offsets):
    """Clock source whose edge k rises offsets[k] after the reference's edge k."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = T_FIRST + k * T_REF + offset
        if rise <= points[-1][0]:
            raise BenchError(f"offset {offset:.3e} s of edge {k} overlaps the edge before")
        points += [(rise, 0.0), (rise + T_EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + T_EDGE, 0.0)]
    pairs = [f"{t:.9e} {v:.4f}" for t, v in points]
    lines = ["  ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")\n"


# Every copy has its own buffer on each code net, as pll has its own enable
# for each block. With the detector and pump on one enable the reset gate's
# kickback reached the pump's decode: at 0.45 V and the fast corner one copy
# read -42 fC a cycle that way and -10 fC with buffers of its own.
CODE_NETS = [("en_bias", "en_s"), ("en_pfd", "en_s"), ("en_cp", "en_s"), ("preset", "pr_s")] + [
    (f"trim{bit}", f"t{bit}_s") for bit in range(4)]


def code_sources(vdd, trim):
    """Static code levels for the copies' buffers, enables high and preset low."""
    text = f"* static code levels\nVen      en_s     0        {vdd}\nVpr      pr_s     0        0\n"
    for bit, value in enumerate(pump_lib.trim_bits(trim)):
        text += f"Vt{bit}      t{bit}_s     0        {vdd * value}\n"
    return text + "\n"


def copy_text(tag, vdd, vctrl, offsets, network):
    """Detector, pump, filter and bias of one window point, loaded as in pll."""
    bias = pump_lib.bias_block(tag, enable=f"en_bias{tag}")
    codes = "".join(f"Xb_{net}{tag} {source} 0 0 vdd_tb vdd_tb {net}{tag} sky130_fd_sc_hd__buf_2\n"
                    for net, source in CODE_NETS)
    trims = " ".join(f"trim{bit}{tag}" for bit in range(4))
    text = f"""
* ----------------------------------------------------------------------------
* copy {tag}, vctrl {vctrl:.4f} V, fb {' '.join(f'{x * 1e12:+.3f}' for x in offsets)} ps after ref
* ----------------------------------------------------------------------------
{codes}Rref{tag}    ref_s       ref{tag}     {R_SOURCE}
{edge_source(f"Vfb{tag}", f"fb_s{tag}", vdd, offsets)}Rfb{tag}     fb_s{tag}   fb{tag}      {R_SOURCE}
{bias}Xpfd{tag}    vdd 0 en_pfd{tag} ref{tag} fb{tag} up{tag} upb{tag} dn{tag} dnb{tag} wide{tag} pfd
Xcp{tag}     vdd 0 en_cp{tag} preset{tag} {trims} up{tag} upb{tag} dn{tag} dnb{tag} ib_cp{tag} pump{tag} rail{tag} 0 0 charge_pump
Crail{tag}   rail{tag}   0            2f
Vm{tag}      pump{tag}   vctrl{tag}   0
Xlf{tag}     vctrl{tag}  vtune{tag}   0 loop_filter
Xclk{tag}    vdd 0 ref{tag} clk{tag} 0 clk_pre
Xfbc{tag}    vdd 0 fb{tag} fbc{tag} 0 clk_pre
Xwl{tag}     wide{tag} 0 0 vdd_tb vdd_tb wide_l{tag} sky130_fd_sc_hd__inv_1
Cw_ref{tag}  ref{tag}    0 15f
Cw_fb{tag}   fb{tag}     0 12f
Cw_up{tag}   up{tag}     0 4f
Cw_upb{tag}  upb{tag}    0 4f
Cw_dn{tag}   dn{tag}     0 4f
Cw_dnb{tag}  dnb{tag}    0 4f
Cw_vc{tag}   vctrl{tag}  0 10f
Cw_clk{tag}  clk{tag}    0 5f
Cw_fbc{tag}  fbc{tag}    0 5f
Cvt_a{tag}   vtune{tag}  0 {network['c_a']:.4e}
"""
    # The detector's flop outputs bu and bd are dynamic nodes with no DC path
    # while ref and fb are low, so the operating point is held at the reset
    # state (both high, no up and no dn). Without that, the operating point
    # failed at the fast corner and ngspice's transient fallback dropped
    # every .ic, so vctrl started near 0.3 V in all three copies.
    ics = [f"v(vctrl{tag})={vctrl:.4f}", f"v(vtune{tag})={vctrl:.4f}", f"v(xlf{tag}.nz)={vctrl:.4f}",
           f"v(xpfd{tag}.bu)={vdd:.4f}", f"v(xpfd{tag}.bd)={vdd:.4f}"]
    if network["r_b"] is not None:
        text += (f"Rvt_b{tag}   vtune{tag}  vt_b{tag}   {network['r_b']:.4e}\n"
                 f"Cvt_b{tag}   vt_b{tag}   0 {network['c_b']:.4e}\n")
        ics.append(f"v(vt_b{tag})={vctrl:.4f}")
    return text + ".ic " + " ".join(ics) + "\n"


def pump_run(run_dir, name, header, netlist, vdd, trim, copies):
    """One transient of every copy from its preset control voltage.

    copies is a list of (vctrl, offsets, network), one offset for each
    reference edge. Returns the wave file, with time, i(vm<k>), v(vtune<k>),
    v(ref<k>) and v(fb<k>) of every copy, and the stop time.
    """
    os.makedirs(run_dir, exist_ok=True)
    edges = len(copies[0][1])
    if edges < 2 or any(len(offsets) != edges for _, offsets, _ in copies):
        raise BenchError("every copy needs the same number of edges, at least two")
    t_stop = T_FIRST + (edges - 0.5) * T_REF
    stdcells = os.path.join(run_dir, "stdcells.spice")
    try:
        with open(stdcells, "w") as out:
            out.write(pump_lib.stdcell_text())
    except pump_lib.PumpError as error:
        raise BenchError(str(error)) from None
    deck = f"""* detector, pump and filter at set feedback offsets
.include {os.path.abspath(header)}
.include {os.path.abspath(netlist)}
.include {stdcells}
.option {SIM_OPTIONS}

* supplies, the bench buffers run from vdd_tb
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}

{code_sources(vdd, trim)}* reference through {R_SOURCE:.0f} ohm, {T_EDGE * 1e12:.0f} ps edges
{edge_source("Vref", "ref_s", vdd, [0.0] * edges)}"""
    for tag, (vctrl, offsets, network) in enumerate(copies):
        deck += copy_text(tag, vdd, vctrl, offsets, network)
    vectors = []
    for tag in range(len(copies)):
        vectors += [f"i(vm{tag})", f"v(vtune{tag})", f"v(ref{tag})", f"v(fb{tag})"]
    wave = os.path.join(run_dir, name + ".txt")
    deck += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {' '.join(vectors)}
tran {T_STEP} {t_stop + 1e-12:.6e} 0 {T_MAX}
wrdata {wave} {' '.join(vectors)}
rusage totiter traniter tranpoints trantime
.endc
.end
"""
    deck_path = os.path.join(run_dir, name + ".cir")
    with open(deck_path, "w") as out:
        out.write(deck)
    if os.path.exists(wave):
        os.remove(wave)
    try:
        pump_lib.run_ngspice(deck_path)
    except pump_lib.PumpError as error:
        raise BenchError(str(error)) from None
    return wave, t_stop


# ============================================================================
# Waveform arithmetic
# ============================================================================
def read_wave(path, names, t_stop):
    try:
        columns = vco_lib.read_columns(path, ["time"] + list(names))
    except vco_lib.BenchError as error:
        raise BenchError(str(error)) from None
    times = columns[0]
    if times[-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {times[-1]:.3e} s, {t_stop:.3e} s asked")
    if any(b < a for a, b in zip(times, times[1:])):
        raise BenchError(f"{path}: time goes back")
    return times, dict(zip(names, columns[1:]))


def check_start(vtunes, starts, tolerance=START_TOLERANCE):
    """Fail unless every copy's vtune starts at its set control voltage.

    vtunes are the set voltages and starts the first sample of each copy's
    v(vtune). A run whose operating point fell back to a transient drops the
    .ic lines and starts elsewhere, and its figures would belong to another
    control voltage.
    """
    vtunes, starts = list(vtunes), list(starts)
    if not vtunes or len(vtunes) != len(starts):
        raise BenchError(f"{len(starts)} starting values for {len(vtunes)} copies")
    for vtune, start in zip(vtunes, starts):
        if not (math.isfinite(start) and abs(start - vtune) <= tolerance):
            raise BenchError(f"vtune set to {vtune} V started at {start:.4f} V: the operating point "
                             "did not hold the initial conditions")


def cycle_charge(times, current, edge):
    """Net charge of the reference cycle of an edge, window centred on the edge."""
    start = T_FIRST + (edge - 0.5) * T_REF
    try:
        return pump_lib.integral(times, current, start, min(start + T_REF, times[-1]))
    except pump_lib.PumpError as error:
        raise BenchError(str(error)) from None


def pin_offset(times, ref, fb, level, edge):
    """fb minus ref rising crossing at the detector pins at one edge."""
    mark = T_FIRST + edge * T_REF
    near_ref = [t for t in pump_lib.crossings(times, ref, level, True) if abs(t - mark) < T_REF / 2]
    near_fb = [t for t in pump_lib.crossings(times, fb, level, True) if abs(t - mark) < T_REF / 2]
    if len(near_ref) != 1 or len(near_fb) != 1:
        raise BenchError(f"{len(near_ref)} ref and {len(near_fb)} fb edges near {mark:.3e} s")
    return near_fb[0] - near_ref[0]


def next_offset(points, slope):
    """Offset toward zero charge from (offset, charge) points, the newest last.

    The secant through the two newest points is used where it is defined and
    rising, else the newest point with the given slope; the result is held
    within the detector's linear range.
    """
    if not points or not slope > 0:
        raise BenchError("no point or no rising slope to search from")
    x1, q1 = points[-1]
    if len(points) > 1:
        x0, q0 = points[-2]
        if x1 != x0 and (q1 - q0) / (x1 - x0) > 0:
            slope = (q1 - q0) / (x1 - x0)
    return max(-OFFSET_LIMIT, min(OFFSET_LIMIT, x1 - q1 / slope))


# ============================================================================
# Spur measurement
# ============================================================================
def spur(wave, signal, start, periods, kvco):
    """A1 (V) and the sideband (dBc) from swarq-meas spur."""
    if not os.path.isfile(MEAS):
        raise BenchError(f"{MEAS} is missing; run make meas")
    result = subprocess.run([MEAS, "spur", "--file", wave, "--signal", signal, "--from", f"{start:.9e}",
                             "--periods", f"{periods}", "--fref", f"{F_REF:g}", "--kvco", f"{kvco:.6e}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"swarq-meas spur: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for key in ("amplitude_v", "spur_dbc"):
        if key not in figures or not math.isfinite(figures[key]):
            raise BenchError(f"swarq-meas spur printed no {key}")
    return figures["amplitude_v"], figures["spur_dbc"]


def highest(values):
    """The highest of a non-empty list of finite levels."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise BenchError(f"no usable levels in {values!r}")
    return max(values)


# ============================================================================
# Self-test
# ============================================================================
def _expect_error(function, *args):
    try:
        function(*args)
    except BenchError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def self_test():
    """Known-answer checks of the table reader, the band choice and the waveform arithmetic."""
    lines = ["localparam logic [63:0] TRIM_TABLE_RESET = {"]
    lines += [f"  4'd{band if band != 9 else 2},   // band {band}" for band in range(15, -1, -1)]
    lines += ["};", "localparam logic [127:0] TYPICAL_COUNT_RESET = {"]
    lines += [f"  8'd{100 - 4 * band},  // band {band}" for band in range(15, -1, -1)]
    lines += ["};"]
    text = "\n".join(lines)
    trims = svh_table(text, "TRIM_TABLE_RESET")
    assert trims[0] == 0 and trims[15] == 15 and trims[9] == 2, trims
    counts = svh_table(text, "TYPICAL_COUNT_RESET")
    assert counts[0] == 100 and counts[15] == 40, counts

    # target 320 is entry 9 (count 64) exactly, ties take the lower entry
    registers = "localparam logic [8:0] TARGET_RESET        = 9'd320;"
    assert target_count(registers) == 320
    assert logic_trim(text, registers) == (9, 2)
    assert logic_trim(text, registers.replace("320", "318")) == (9, 2)
    assert logic_trim(text, registers.replace("320", "354")) == (0, 0)
    assert logic_trim(text, registers.replace("320", "296")) == (15, 15)
    _expect_error(target_count, "TARGET = 1;")
    _expect_error(svh_table, text.replace("  4'd2,", ""), "TRIM_TABLE_RESET")
    _expect_error(svh_table, text, "ABSENT_TABLE")

    # bands to measure and the nearest band, on a map falling 50 MHz a code
    line = {band: 4.42e9 - 0.05e9 * band for band in range(16)}
    assert next_bands({b: line[b] for b in (0, 8, 15)}) == [9]
    assert next_bands({b: line[b] for b in (0, 8, 9, 15)}) == []
    assert nearest_band({b: line[b] for b in (0, 8, 9, 15)}) == 8
    shifted = {band: f + 0.03e9 for band, f in line.items()}
    assert next_bands({b: shifted[b] for b in (0, 8, 9, 15)}) == [10]
    assert nearest_band({b: shifted[b] for b in (0, 8, 9, 10, 15)}) == 9
    assert next_bands({b: line[b] for b in (0, 15)}) == [8, 9]
    assert next_bands({b: line[b] for b in (9, 10)}) == [8]
    assert next_bands({b: line[b] for b in (3, 4)}) == [5]
    assert next_bands({8: line[8]}) == [9] and next_bands({9: line[9]}) == [8]
    _expect_error(next_bands, {0: 4.2e9, 15: 4.1e9})
    _expect_error(next_bands, {0: 3.9e9, 15: 3.6e9})
    _expect_error(next_bands, {0: 4.2e9, 8: 4.3e9, 15: 3.8e9})
    _expect_error(nearest_band, {b: line[b] for b in (0, 15)})

    # charge windows and the pin offset on a made-up record
    times = [k * 1e-12 for k in range(int((T_FIRST + 2.5 * T_REF) / 1e-12) + 1)]
    current = [1e-3 if any(0 <= t - (T_FIRST + k * T_REF) < 1e-10 for k in range(3)) else 0.0 for t in times]
    current = [-c if t > T_FIRST + 1.5 * T_REF else c for t, c in zip(times, current)]
    assert abs(cycle_charge(times, current, 1) - 1e-13) < 2e-15
    assert abs(cycle_charge(times, current, 2) + 1e-13) < 2e-15
    ref = [1.0 if any(0 <= t - (T_FIRST + k * T_REF) < T_REF / 2 for k in range(3)) else 0.0 for t in times]
    fb = [1.0 if any(0 <= t - (T_FIRST + k * T_REF + 20e-12) < T_REF / 2 for k in range(3)) else 0.0 for t in times]
    assert abs(pin_offset(times, ref, fb, 0.5, 1) - 20e-12) < 1.5e-12
    assert abs(pin_offset(times, fb, ref, 0.5, 2) + 20e-12) < 1.5e-12
    _expect_error(pin_offset, times, ref, [0.0] * len(times), 0.5, 1)

    # next offset on a line with a different slope either side of zero
    charge = lambda x: (700e-6 if x > -3e-12 else 500e-6) * (x + 3e-12)  # noqa: E731
    assert abs(next_offset([(0.0, charge(0.0))], 700e-6) + 3e-12) < 1e-18
    step = next_offset([(0.0, charge(0.0)), (-1e-9, charge(-1e-9))], 700e-6)
    assert abs(step - (-1e-9 - charge(-1e-9) * (1e-9 / (charge(0.0) - charge(-1e-9))))) < 1e-18
    assert abs(next_offset([(-1e-9, charge(-1e-9)), (-2e-9, charge(-2e-9))], 700e-6) + 3e-12) < 1e-16
    assert next_offset([(0.0, 1e-12)], 1e-4) == -OFFSET_LIMIT
    assert next_offset([(0.0, -1e-12)], 1e-4) == OFFSET_LIMIT
    assert next_offset([(0.0, 1e-15), (1e-12, 1e-15)], 500e-6) == 1e-12 - 2e-12
    _expect_error(next_offset, [], 1e-3)
    _expect_error(next_offset, [(0.0, 1e-15)], -1e-3)

    # clock source edges, and an offset that runs into the edge before
    text = edge_source("Vx", "x", 1.8, [0.0, 10e-12])
    assert "2.000000000e-09 0.0000" in text and "1.001000000e-08 0.0000  1.011000000e-08 1.8000" in text, text
    _expect_error(edge_source, "Vx", "x", 1.8, [0.0, -T_REF])

    # worst level and largest offset, unequal values in both orders
    assert highest([-92.0, -61.5, -80.0]) == -61.5 and highest([-80.0, -61.5, -92.0]) == -61.5
    _expect_error(highest, [])
    _expect_error(highest, [-60.0, float("-inf")])
    assert pump_lib.largest_magnitude([-7.6e-12, 5.9e-12]) == 7.6e-12
    assert pump_lib.largest_magnitude([5.9e-12, -7.6e-12]) == 7.6e-12

    # start check: held, off by 5 mV either way, missing or garbled
    check_start([0.45, 0.9], [0.4502, 0.8999])
    _expect_error(check_start, [0.45, 0.9], [0.4502, 0.905])
    _expect_error(check_start, [0.45, 0.9], [0.445, 0.9])
    _expect_error(check_start, [0.45, 0.9], [0.45])
    _expect_error(check_start, [0.45], [float("nan")])
    _expect_error(check_start, [], [])

    # filter batches refused before any deck is written
    with tempfile.TemporaryDirectory() as scratch:
        _expect_error(filter_impedances, scratch, "h", "n", 1.8, [])
        _expect_error(filter_impedances, scratch, "h", "n", 1.8, [(None, 7, 0.9), (125.0, 7, 0.9)])

    # network capacitance at both ends
    network = {"c_a": 1e-12, "r_b": 1e4, "c_b": 2e-12}
    assert abs(network_capacitance(network, 1.0) - 3e-12) < 1e-18
    assert abs(network_capacitance(network, 1e12) - 1e-12) < 1e-15

    closed_form_test()
    held_test()


def closed_form_test():
    """Known answers and refusals of the closed-form loop's pieces."""
    # lock point on a curved band: 4.0 GHz at 0.93 V, where the slope is 140 MHz/V
    band = lambda v: F_TARGET + 140e6 * (v - 0.93) + 100e6 * (v - 0.93) ** 2  # noqa: E731
    vtune, kvco, freq = lock_point(lambda a, b: (band(a), band(b)), 0.9, 0.45, 1.35)
    assert abs(vtune - 0.93) < 1e-3 and abs(kvco - 140e6) < 0.5e6 and abs(freq - F_TARGET) < 0.2e6, (vtune, kvco)
    falling = lambda v: F_TARGET - 140e6 * (v - 0.93)  # noqa: E731
    _expect_error(lock_point, lambda a, b: (falling(a), falling(b)), 0.9, 0.45, 1.35)
    high = lambda v: F_TARGET + 200e6 + 140e6 * (v - 0.9)  # noqa: E731
    _expect_error(lock_point, lambda a, b: (high(a), high(b)), 0.9, 0.45, 1.35)
    _expect_error(lock_point, lambda a, b: (band(a), float("nan")), 0.9, 0.45, 1.35)
    # the secant held inside the window at its lower end
    edge = lambda v: F_TARGET + 100e6 * (v - 0.46)  # noqa: E731
    vtune, kvco, _ = lock_point(lambda a, b: (edge(a), edge(b)), 0.6, 0.45, 1.35)
    assert abs(vtune - 0.46) < 1e-3 and abs(kvco - 100e6) < 1e3, (vtune, kvco)

    # a known point near the target needs no run, one further off takes one round more
    calls = []
    counted = lambda a, b: calls.append((a, b)) or (band(a), band(b))  # noqa: E731
    vtune, kvco, _ = lock_point(counted, 0.9, 0.45, 1.35, known=(0.928, band(0.928), 140e6))
    assert not calls and abs(vtune - 0.93) < 1e-3 and kvco == 140e6, (calls, vtune)
    vtune, kvco, _ = lock_point(counted, 0.9, 0.45, 1.35, known=(0.9, band(0.9), 134e6))
    assert len(calls) == 1 and abs(vtune - 0.93) < 1e-3 and abs(kvco - 140e6) < 0.5e6, (calls, vtune, kvco)
    _expect_error(lock_point, counted, 0.9, 0.45, 1.35, (0.9, band(0.9), -140e6))
    _expect_error(lock_point, counted, 0.9, 0.45, 1.35, (0.9, float("nan"), 140e6))

    # the oscillator deck still has the control source the filter replaces
    assert vco_lib.circuit("h.spice", "n.spice", "s.spice", 1.8).count(CONTROL_SOURCE) == 1

    # loop figures on a second-order table: 3 MHz and atan(3) less 4.32 deg of delay
    if not os.path.isfile(MEAS):
        raise BenchError(f"{MEAS} is missing; run make meas")
    r, wc, icp = 10e3, 2 * math.pi * 3e6, 500e-6
    c = 3 / (wc * r)
    gain = 3 * wc * N_DIV / (r * math.sqrt(10) * icp)
    with tempfile.TemporaryDirectory() as scratch:
        table = os.path.join(scratch, "impedance.txt")
        rows = [" frequency zr zi"]
        for k in range(201):
            f = AC_START * 10 ** (k / AC_PER_DECADE)
            rows.append(f" {f:.10e} {r:.10e} {-1 / (2 * math.pi * f * c):.10e}")
        with open(table, "w") as out:
            out.write("\n".join(rows) + "\n")
        crossover, margin = loop_figures(table, gain, icp, 4e-9)
        assert abs(crossover / 3e6 - 1) < 1e-3 and abs(margin - (math.degrees(math.atan(3)) - 4.32)) < 0.05, \
            (crossover, margin)
        _expect_error(loop_figures, table, gain, -icp, 4e-9)
        _expect_error(loop_figures, os.path.join(scratch, "absent.txt"), gain, icp, 4e-9)
        with open(table, "w") as out:
            out.write("\n".join(rows[:50] + [" 1.x 2 3"] + rows[50:]) + "\n")
        _expect_error(loop_figures, table, gain, icp, 4e-9)


def _out_of_window(function, *args):
    try:
        function(*args)
    except OutOfWindow as error:
        return error
    raise AssertionError(f"{function.__name__} did not find the target out of the window")


def held_test():
    """Known answers and refusals of the held band's pieces."""
    # a band 5 MHz short at the top, and one 8 MHz over at the bottom
    short = lambda v: F_TARGET - 50e6 + 100e6 * (v - 0.9)  # noqa: E731
    error = _out_of_window(lock_point, lambda a, b: (short(a), short(b)), 0.9, 0.45, 1.35)
    assert error.edge == 1.35 and abs(error.freq - (F_TARGET - 5e6)) < 1e3, (error.edge, error.freq)
    over = lambda v: F_TARGET + 53e6 + 100e6 * (v - 0.9)  # noqa: E731
    error = _out_of_window(lock_point, lambda a, b: (over(a), over(b)), 0.9, 0.45, 1.35)
    assert error.edge == 0.45 and abs(error.freq - (F_TARGET + 8e6)) < 1e3, (error.edge, error.freq)

    # a known point whose secant leaves the window is measured at the end first
    calls = []
    counted = lambda a, b: calls.append((a, b)) or (short(a), short(b))  # noqa: E731
    error = _out_of_window(lock_point, counted, 0.9, 0.45, 1.35, (0.9, short(0.9), 100e6))
    assert calls == [(1.325, 1.35)] and error.edge == 1.35, calls

    # a secant from mid control that leaves the window, on a band that bends up and reaches near 1.25 V
    bend = lambda v: F_TARGET - 40e6 + 60e6 * (v - 0.9) + 2e9 * max(0.0, v - 1.15) ** 2  # noqa: E731
    root = 1.15 + (-(60e6) + math.sqrt(60e6 ** 2 + 4 * 2e9 * (40e6 - 60e6 * 0.25))) / (2 * 2e9)
    assert abs(bend(root) - F_TARGET) < 1.0
    vtune, kvco, _ = lock_point(lambda a, b: (bend(a), bend(b)), 0.9, 0.45, 1.35)
    slope = 60e6 + 4e9 * (root - 1.15)
    assert abs(vtune - root) < LOCK_TOLERANCE and abs(kvco / slope - 1) < 0.05, (vtune, root, kvco)

    # swing names, either way round
    assert swing_tag(-40.0, 125.0) == "m40c_125c" and swing_tag(125.0, -40.0) == "125c_m40c"
    _expect_error(swing_tag, float("nan"), 125.0)

    # the held band's seed: the end's own reading, else the start's moved by the mean shift
    start = {6: 4.05e9, 7: 4.00e9, 8: 3.95e9}
    end = {7: 4.03e9, 8: 4.00e9, 9: 3.94e9}
    assert held_seed(7, start, end) == 4.03e9
    assert abs(held_seed(6, start, end) - 4.09e9) < 1.0
    assert abs(held_seed(9, end, start) - (3.94e9 - 40e6)) < 1.0
    _expect_error(held_seed, 5, start, end)
    _expect_error(held_seed, 6, start, {9: 3.94e9})
    _expect_error(held_seed, 6, start, {7: float("nan"), 8: 4.0e9})
    _expect_error(held_seed, 6, {6: -4.05e9, 7: 4.0e9}, end)

    # printed figures: reached swings only, in order, and the count of the rest
    reached = {"tag": "m40c_125c", "band": 7, "reach": True, "crossover": 2.61e6, "margin": 55.25,
               "vtune": 1.21, "kvco": 104e6, "icp": 705e-6}
    lost = {"tag": "125c_m40c", "band": 6, "reach": False, "edge": 0.45, "edge_freq": 4.0125e9}
    lines = held_figures([reached, lost])
    assert lines[:3] == ["held_crossover_mhz = 2.6100", "held_phase_margin_deg = 55.250", "held_unreachable = 1"], \
        lines
    assert "held_edge_125c_m40c_ghz = 4.0125" in lines and "held_vtune_m40c_125c_v = 1.2100" in lines, lines
    other = dict(reached, tag="125c_m40c", crossover=3.02e6, margin=61.5)
    lines = held_figures([other, reached])
    assert lines[:5] == ["held_crossover_mhz = 3.0200", "held_phase_margin_deg = 61.500",
                         "held_crossover_mhz = 2.6100", "held_phase_margin_deg = 55.250", "held_unreachable = 0"], lines
    lines = held_figures([lost, dict(lost, tag="m40c_125c", edge=1.35, edge_freq=3.99e9)])
    assert lines[0] == "held_unreachable = 2" and not any("crossover" in line for line in lines), lines
    _expect_error(held_figures, [])
    _expect_error(held_figures, [dict(reached, margin=float("nan"))])
    _expect_error(held_figures, [{k: v for k, v in reached.items() if k != "crossover"}])
    _expect_error(held_figures, [dict(lost, edge_freq=None)])
    _expect_error(held_figures, [dict(reached, reach="yes")])


if __name__ == "__main__":
    self_test()
    print("pfdcp_lib self-test passed")
