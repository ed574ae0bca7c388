# ----------------------------------------------------------------------------
# model_lib.py  --  block measurements and parameter file for loopsim
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_lib  # noqa: E402
import pump_lib  # noqa: E402
import spice  # noqa: E402
import startup_lib  # noqa: E402
import vco_lib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOPSIM = os.path.join(ROOT, "build", "bin", "loopsim")

# ============================================================================
# Plan of the measurements
# ============================================================================
F_REF           = 125e6
N_DIV           = 32
TARGET_HZ       = F_REF * N_DIV
WINDOW_MARGIN   = 0.45                 # pump compliance at each rail
MAP_STEP        = 0.05
MAP_SPAN        = 0.25                 # either side of mid control
ADMITTANCE_HZ   = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8)
PUMP_POINTS     = 9
COMPLIANCE      = (0.15, 0.30)         # pump points beyond each window end, where a pulse takes vctrl
TRIMS           = tuple(range(16))
CHARGE_TRIM     = 8
FILTER_HZ       = 3e6                  # design crossover
SETTLE_STOP     = 200e-9
STEP_AFTER      = 25e-9                # tuning step kept after the edge, about 7 gate time constants

BANDS           = tuple(range(16))
FINE_NEIGHBOURS = 0                    # bands either side of those reaching the target, also mapped finely
GAIN_HALF_SPAN  = 0.025                # loopsim's K_VCO is the secant over 50 mV about the judged point
DETECTOR_KEYS   = ("pfd_reset_s", "pfd_delay_s", "wide_sample_s")

TAPS_DECK       = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_taps.sp")
TAP_COUNT       = 3
TAP_FIT_HZ      = (10e3, 30e6)         # tap response fitted over this span; the 60 ns step covers the rest
TAP_TERMS       = 3
TAP_TAUS        = tuple(10 ** (-8.7 + 0.1 * k) for k in range(43))   # 2 ns to 30 us
TAP_SUM_SPREAD  = 0.2                  # summed tap gains against the map's slope
CHARGE_DECK     = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_charge.sp")
OFFSET_LEADS    = (0, 0, 0, 20e-12, -20e-12, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12,
                   500e-12, -500e-12, 1e-9, -1e-9)
OFFSET_ALIGNED  = 2                    # cycle of no offset, after two settling cycles
MIM_F_PER_UM2   = 2.02e-15             # cap_mim_m3_1 area density, perimeter included at 30 um sides
VCTRL_DECK      = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_vctrl.sp")
VCTRL_LOAD_MAX  = 2e-12                # the pump's output is well under C2 plus the vtune load
MODE_LEVELS     = {"125": (0, 0), "100": (1, 0), "250": (0, 1)}   # m100 and m250


BenchError = spice.BenchError


# ============================================================================
# Control window and sweep points
# ============================================================================
def window(vdd):
    """Low end, mid control and high end of the pump's window."""
    low = WINDOW_MARGIN
    high = round(vdd - WINDOW_MARGIN, 4)
    return low, round((low + high) / 2, 4), high


def map_points(vdd, bands=None, others_mid=False):
    """Every band at both window ends and mid control, the chosen bands also at
    50 mV steps over mid control +- 0.25 V. With others_mid the bands not
    chosen get mid control alone."""
    low, mid, high = window(vdd)
    fine = set(BANDS if bands is None else bands)
    if not fine or not fine <= set(BANDS):
        raise BenchError(f"bands must be a list out of 0..15, not {bands}")
    steps = int(round(MAP_SPAN / MAP_STEP))
    points = []
    for band in BANDS:
        vtunes = {mid} if others_mid and band not in fine else {low, mid, high}
        if band in fine:
            vtunes |= {round(mid + k * MAP_STEP, 4) for k in range(-steps, steps + 1)}
        points += [{"band": band, "vtune": vtune} for vtune in sorted(vtunes)]
    return points


def coarse_points(vdd):
    """Every band at both window ends, mid control and 25 mV either side of
    it, so that loopsim's secant K_VCO at mid control rests on measured points."""
    low, mid, high = window(vdd)
    vtunes = sorted({low, round(mid - GAIN_HALF_SPAN, 4), mid, round(mid + GAIN_HALF_SPAN, 4), high})
    return [{"band": band, "vtune": vtune} for band in BANDS for vtune in vtunes]


def reaching_bands(tuning, vdd, target=TARGET_HZ, neighbours=FINE_NEIGHBOURS):
    """Bands whose frequencies at the window ends bracket the target, and the
    given number of bands either side of each, from {(band, vtune): freq}."""
    low, _, high = window(vdd)
    reach = []
    for band in BANDS:
        if (band, low) not in tuning or (band, high) not in tuning:
            raise BenchError(f"band {band} has no frequency at a window end")
        ends = (tuning[(band, low)], tuning[(band, high)])
        if min(ends) <= target <= max(ends):
            reach.append(band)
    if not reach:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz over the window")
    chosen = {near for band in reach for near in range(band - neighbours, band + neighbours + 1)}
    return sorted(band for band in chosen if band in BANDS)


def pump_points(vdd, count=PUMP_POINTS):
    if count < 3:
        raise BenchError(f"{count} pump points, at least 3 to span the window")
    low, _, high = window(vdd)
    return [round(low + (high - low) * k / (count - 1), 4) for k in range(count)]


def compliance_points(vdd):
    """Pump points beyond the window, where a large lead's pulse takes vctrl."""
    low, _, high = window(vdd)
    return ([round(low - d, 4) for d in reversed(COMPLIANCE)] + [round(high + d, 4) for d in COMPLIANCE])


def nearest_band(tuning, vtune):
    """Band whose frequency at vtune is nearest the target, ties to the lower band."""
    readings = [(abs(freq - TARGET_HZ), band) for (band, point), freq in tuning.items()
                if abs(point - vtune) < 1e-6]
    if not readings:
        raise BenchError(f"no band measured at {vtune} V")
    return min(readings)[1]


def lookup(table, value, what):
    """Entry of a table keyed by control voltage, matched within 0.1 mV."""
    for key, entry in table.items():
        if abs(key - value) < 1e-4:
            return entry
    raise BenchError(f"no {what} at {value} V")


def step(what, action):
    """Run one measurement, log its wall time and give its errors this file's type."""
    start = time.time()
    try:
        result = action()
    except (vco_lib.BenchError, pump_lib.PumpError, noise_lib.NoiseError) as error:
        raise BenchError(f"{what}: {error}") from error
    print(f"{what}: {time.time() - start:.0f} s", file=sys.stderr, flush=True)
    return result


def subfolder(run_dir, name):
    folder = os.path.join(os.path.abspath(run_dir), name)
    os.makedirs(folder, exist_ok=True)
    return folder


# ============================================================================
# Loop filter values
# ============================================================================
def filter_deck(header, netlist, bias):
    """The cell alone with its output held, driven at vctrl."""
    return f"""* loop_filter values
.include {header}
.include {netlist}

Vctrl    vctrl    0        dc {bias:.4f} ac 1
Vtune    vtune    0        dc {bias:.4f}
Xfilter  vctrl    vtune    0        loop_filter

.control
set num_threads=1
ac lin 1 {FILTER_HZ:g} {FILTER_HZ:g}
let in_re   = real(-i(vctrl))
let in_im   = imag(-i(vctrl))
let out_re  = real(i(vtune))
let out_im  = imag(i(vtune))
let node_re = real(v(xfilter.nz))
let node_im = imag(v(xfilter.nz))
echo "FILTER $&in_re $&in_im $&out_re $&out_im $&node_re $&node_im"
quit
.endc
.end
"""


def filter_values(freq, y_in, y_out, node):
    """R1, C1, C2 and R3 from the drive admittance y_in at vctrl, the current
    y_out into the held vtune and the zero node's voltage, all per volt at vctrl.

    R3 carries y_out, R1 carries (1 - node) / R1 into C1, and C2 takes the rest
    of the drive current.
    """
    omega = 2 * math.pi * freq
    if node == 0 or y_out.real <= 0:
        raise BenchError(f"filter response is not a loop filter: y_out {y_out}, node {node}")
    r3 = 1 / y_out.real
    across = 1 - node
    conductance = y_in.real - y_out.real
    if conductance <= 0:
        raise BenchError(f"filter drive conductance {y_in.real:.4g} S is below the R3 path")
    r1 = across.real / conductance
    c1 = (1 / node).imag / omega / r1
    c2 = (y_in.imag - across.imag / r1) / omega
    values = (r1, c1, c2, r3)
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise BenchError(f"filter values out of range: R1 {r1:.4g} C1 {c1:.4g} C2 {c2:.4g} R3 {r3:.4g}")
    return values


def parse_filter(log):
    match = re.search(r"^FILTER((?:\s+\S+){6})\s*$", log, re.M)
    if not match:
        raise BenchError("filter measure missing")
    try:
        numbers = [float(word) for word in match.group(1).split()]
    except ValueError:
        raise BenchError("filter measure failed: " + match.group(1).strip())
    return complex(numbers[0], numbers[1]), complex(numbers[2], numbers[3]), complex(numbers[4], numbers[5])


def measure_filter(run_dir, header, netlist, vdd):
    """R1, C1, C2 and R3 of the loop_filter cell at this corner, biased at mid control."""
    folder = subfolder(run_dir, "filter")
    _, mid, _ = window(vdd)
    deck = os.path.join(folder, "filter.cir")
    with open(deck, "w") as out:
        out.write(filter_deck(os.path.abspath(header), os.path.abspath(netlist), mid))
    log = step("filter deck", lambda: vco_lib.run_ngspice(deck, os.path.join(folder, "filter.log")))
    return filter_values(FILTER_HZ, *parse_filter(log))


# ============================================================================
# Oscillator and pump
# ============================================================================
def map_run(run_dir, name, header, netlist, vdd, points, what):
    """{(band, vtune): freq_hz} of the given points, one ngspice process."""
    freqs = step(f"{what}, {len(points)} points",
                 lambda: vco_lib.tuning_map(subfolder(run_dir, name), header, netlist, vdd, points))
    if len(freqs) != len(points):
        raise BenchError(f"{len(freqs)} frequencies for {len(points)} map points")
    return {(p["band"], p["vtune"]): f for p, f in zip(points, freqs)}


def measure_tuning(run_dir, header, netlist, vdd, bands=None, known=None, others_mid=False):
    """{(band, vtune): freq_hz} over the map points.

    With a list of bands, one run maps those at 50 mV steps and the others at
    both window ends and mid control, leaving out the points in known, a
    {(band, vtune): freq_hz} of the same deck. Without one, a first run maps
    every band at the window ends, mid control and mid control +- 25 mV (the
    secant that loopsim's bandwidth at mid control reads), and a second maps
    at 50 mV steps the bands that reach the target over the window, the only
    ones that loopsim judges away from mid control.
    """
    if bands is not None:
        known = dict(known or {})
        points = [p for p in map_points(vdd, bands, others_mid) if (p["band"], p["vtune"]) not in known]
        return {**known, **map_run(run_dir, "map", header, netlist, vdd, points, "tuning map")}
    if known:
        raise BenchError("known map points serve a map of chosen bands only")
    coarse = map_run(run_dir, "map", header, netlist, vdd, coarse_points(vdd), "tuning map, every band")
    fine_bands = reaching_bands(coarse, vdd)
    extra = [p for p in map_points(vdd, fine_bands)
             if p["band"] in fine_bands and (p["band"], p["vtune"]) not in coarse]
    fine = map_run(run_dir, "map_fine", header, netlist, vdd, extra, f"tuning map, bands {fine_bands}")
    return {**coarse, **fine}


def measure_admittance(run_dir, header, netlist, vdd, band):
    """[(vtune, freq, G, C)] into vtune at both window ends and mid control."""
    vtunes = list(window(vdd))
    rows = step(f"vtune admittance, band {band}",
                lambda: vco_lib.vtune_admittance(subfolder(run_dir, "admittance"), header, netlist, vdd,
                                                 vtunes, list(ADMITTANCE_HZ), band=band))
    if len(rows) != len(vtunes) * len(ADMITTANCE_HZ):
        raise BenchError(f"{len(rows)} admittance points, {len(vtunes) * len(ADMITTANCE_HZ)} asked")
    return [tuple(row) for row in rows]


def measure_pump(run_dir, header, netlist, vdd, charge_points=PUMP_POINTS):
    """Pump currents at every trim, net charge at the mid trim and detector timing.

    The currents are taken over the window and beyond it, because a pulse at a
    large lead takes vctrl past the window's ends for a few hundred
    picoseconds, and loopsim reads the source's fall there from this table.
    The net charge takes one transient a point, so charge_points can be fewer
    than the current points, evenly spread over the window."""
    vctrls = sorted(pump_points(vdd) + compliance_points(vdd))
    currents = step("pump currents",
                    lambda: pump_lib.pump_currents(subfolder(run_dir, "pump"), header, netlist, vdd,
                                                   vctrls, list(TRIMS)))
    pump = {}
    for trim in TRIMS:
        row = {vctrl: up_down for (t, vctrl), up_down in currents.items() if t == trim}
        for vctrl in vctrls:
            pump[(trim, vctrl)] = lookup(row, vctrl, f"pump current at trim {trim}")
    charge_table = step("net charge",
                        lambda: pump_lib.net_charge(subfolder(run_dir, "charge"), header, netlist, vdd,
                                                    pump_points(vdd, charge_points), CHARGE_TRIM))
    charge = {vctrl: lookup(charge_table, vctrl, "net charge") for vctrl in pump_points(vdd, charge_points)}
    detector = step("detector timing",
                    lambda: pump_lib.detector_timing(subfolder(run_dir, "detector"), header, netlist, vdd))
    missing = [key for key in DETECTOR_KEYS if key not in detector]
    if missing:
        raise BenchError("detector timing lacks " + " ".join(missing))
    return pump, charge, {key: detector[key] for key in DETECTOR_KEYS}


def mode_ratio(means):
    """(R100, R250): the pump's mean current with m100 and with m250 over that with neither."""
    for mode in ("125", "100", "250"):
        value = number(means.get(mode), f"pump mean current of mode {mode}")
        if value <= 0:
            raise BenchError(f"pump mean current of mode {mode} is {value}")
    return means["100"] / means["125"], means["250"] / means["125"]


def measure_mode_ratio(run_dir, header, netlist, vdd, trim):
    """The pump's mode ratio at one trim and mid control, from its up and down currents."""
    _, mid, _ = window(vdd)
    means = {}
    for mode, levels in MODE_LEVELS.items():
        currents = step(f"pump currents of mode {mode}, trim {trim}",
                        lambda: pump_lib.pump_currents(subfolder(run_dir, f"pump_mode_{mode}"), header, netlist,
                                                       vdd, [mid], [trim], modes=levels))
        up, down = lookup({v: c for (t, v), c in currents.items() if t == trim}, mid,
                          f"pump current of mode {mode}")
        means[mode] = (up + down) / 2
    return mode_ratio(means)


def measure_dynamics(run_dir, header, netlist, vdd, band, points=3):
    """[(vtune, a, tau_s)] of the tuning gain after a small vtune step, at mid
    control and mid control +- 0.25 V, or at mid control alone."""
    _, mid, _ = window(vdd)
    if points == 3:
        vtunes = (round(mid - MAP_SPAN, 4), mid, round(mid + MAP_SPAN, 4))
    elif points == 1:
        vtunes = (mid,)
    else:
        raise BenchError(f"tuning step at {points} points: 1 or 3 only")
    rows = []
    for vtune in vtunes:
        # The gates settle in 3 to 4 ns. Refitting the 60 ns records of
        # typical and slow on their first 25 ns moved a by 3 % at most.
        lag = step(f"tuning step, band {band} at {vtune} V",
                   lambda: vco_lib.tuning_step(subfolder(run_dir, "step"), header, netlist, vdd, band, vtune,
                                               t_after=STEP_AFTER))
        rows.append((vtune, lag["a"], lag["tau_s"]))
    return rows


# ============================================================================
# Slow tap network
# ============================================================================
def band_levels(band, vdd):
    return {f"band{k}": vdd if (band >> k) & 1 else 0.0 for k in range(4)}


def parse_taps(log):
    """{case: (vt1, vt2, vt3)} of the four TAPS lines of a tap deck's log."""
    found = vco_lib.read_echo(log, "TAPS", TAP_COUNT + 1, keys=1, fields=TAP_COUNT)
    return {case: tuple(values) for case, values in found.items()}


def tap_gains(taps, freqs):
    """Pull of each tap on the frequency, Hz/V, from the operating points and
    frequencies of the unpulled case 0 and one pull a tap (cases 1 to 3).

    Each pull moves every tap a little through the ladder, so the gains solve
    freq_j - freq_0 = -sum_i K_i (tap_ij - tap_i0) for the three pulls.
    """
    if sorted(taps) != list(range(TAP_COUNT + 1)) or len(freqs) != TAP_COUNT + 1:
        raise BenchError("tap pulls need cases 0 to 3 with a frequency each")
    moves = [[taps[j][i] - taps[0][i] for i in range(TAP_COUNT)] for j in range(1, TAP_COUNT + 1)]
    shifts = [-(freqs[j] - freqs[0]) for j in range(1, TAP_COUNT + 1)]
    for j, move in enumerate(moves, 1):
        if abs(move[j - 1]) < 5e-3:
            raise BenchError(f"pull {j} moved its tap by {move[j - 1] * 1e3:.2f} mV only")
    return vco_lib.solve(moves, shifts)


def tap_response(rows, gains):
    """[(freq, deficit)]: the share of the DC tuning gain that the taps take back
    at each frequency, sum K_i T_i(f) over sum K_i, with T_i the complex
    transfer from vtune to tap i."""
    total = sum(gains)
    if not total > 0:
        raise BenchError(f"tap gains {gains} do not add to a positive K_VCO")
    out = []
    for freq, *parts in rows:
        if len(parts) != 2 * TAP_COUNT:
            raise BenchError("tap transfer row without its three taps")
        deficit = sum(k * complex(parts[2 * i], parts[2 * i + 1]) for i, k in enumerate(gains)) / total
        out.append((freq, deficit))
    return out


def fit_taps(response, taus=TAP_TAUS, terms=TAP_TERMS):
    """[(share, tau)] of sum share s tau / (1 + s tau) nearest the complex
    deficit in least squares over the grid of time constants, and the rms
    misfit over the largest |deficit|."""
    import itertools
    if len(response) < 2 * terms:
        raise BenchError(f"{len(response)} tap response points for {terms} terms")
    largest = max(abs(d) for _, d in response)
    if not largest > 0:
        raise BenchError("the taps do not follow vtune at all")
    best = None
    columns = {}
    for tau in taus:
        column = [2j * math.pi * f * tau / (1 + 2j * math.pi * f * tau) for f, _ in response]
        columns[tau] = [c.real for c in column] + [c.imag for c in column]
    target = [d.real for _, d in response] + [d.imag for _, d in response]
    for chosen in itertools.combinations(taus, terms):
        try:
            shares, residual = vco_lib.least_squares([columns[tau] for tau in chosen], target)
        except vco_lib.BenchError:
            continue
        if best is None or residual < best[0]:
            best = (residual, list(zip(shares, chosen)))
    if best is None:
        raise BenchError("no tap fit")
    misfit = math.sqrt(best[0] / len(response)) / largest
    return best[1], misfit


def measure_taps(run_dir, header, netlist, vdd, band, vtune):
    """Tap network of one band at one control voltage: each tap's pull on the
    frequency, the taps' .ac transfer from vtune, and the fitted terms."""
    folder = subfolder(run_dir, f"taps_{vtune:.3f}")
    with open(os.path.join(folder, "kit_cells.spice"), "w") as out:
        out.write(spice.kit_cells(("sky130_fd_sc_hd__buf_2",)))
    values = {"vdd": vdd, "vtune": round(vtune, 4), "t_stop": vco_lib.T_STOP, **band_levels(band, vdd)}
    deck = spice.write_deck(TAPS_DECK, folder, values, header, netlist)
    log = step(f"tap network, band {band} at {vtune:.3f} V", lambda: vco_lib.run_ngspice(deck, deck.with_suffix(".log")))
    taps = parse_taps(log)
    freqs = []
    for case in range(TAP_COUNT + 1):
        wave = os.path.join(folder, f"pull_{case}.txt")
        vco_lib.check_wave(wave, vco_lib.T_STOP)
        freqs.append(vco_lib.frequency(wave))
    gains = tap_gains(taps, freqs)
    columns = vco_lib.read_columns(os.path.join(folder, "taps_ac.txt"),
                                   ["frequency"] + [f"t{i}_{p}" for i in range(1, 4) for p in ("re", "im")])
    rows = [row for row in zip(*columns) if TAP_FIT_HZ[0] * 0.999 <= row[0] <= TAP_FIT_HZ[1] * 1.001]
    if not rows or rows[0][0] > 16e3:
        raise BenchError("the tap transfer does not reach down to 16 kHz")
    terms, misfit = fit_taps(tap_response(rows, gains))
    return {"vtune": round(vtune, 4), "gains": gains, "terms": terms, "misfit": misfit}


# ============================================================================
# Pump charge against phase offset
# ============================================================================
def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 of the given capacitance, um."""
    if not capacitance > 0:
        raise BenchError(f"no capacitance for the vtune load: {capacitance!r}")
    return math.sqrt(capacitance / MIM_F_PER_UM2)


def parse_offset_charge(log, leads=OFFSET_LEADS, aligned=OFFSET_ALIGNED):
    """[(lead, charge less the aligned cycle's)] from the CHARGE lines."""
    measured = range(aligned, len(leads))
    found = vco_lib.read_echo(log, "CHARGE", len(measured), keys=1)
    if sorted(found) != list(measured):
        raise BenchError("charge cycles missing from the log")
    base = found[aligned]
    rows = [(leads[k], found[k] - base) for k in measured if leads[k] != 0]
    for lead, charge in rows:
        if charge * lead <= 0:
            raise BenchError(f"a lead of {lead * 1e12:.0f} ps delivered {charge:.3e} C, the wrong way")
    return rows


def measure_offset_charge(run_dir, header, netlist, vdd, vctrl, trim, capacitance):
    """Charge of detector, pump and filter for each lead of the reference, at
    one trim and vctrl, with the oscillator's vtune capacitance as C3."""
    folder = subfolder(run_dir, "offset_charge")
    with open(os.path.join(folder, "kit_cells.spice"), "w") as out:
        out.write(spice.kit_cells(("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")))
    values = {"vdd": vdd, "vctrl": round(vctrl, 4), "c3side": round(mim_side(capacitance), 2)}
    values.update({f"trim{k}": vdd if (trim >> k) & 1 else 0.0 for k in range(4)})
    values.update({f"lead{k}": f"{lead * 1e12:g}p" for k, lead in enumerate(OFFSET_LEADS)})
    deck = spice.write_deck(CHARGE_DECK, folder, values, header, netlist)
    log = step(f"charge against phase offset, trim {trim} at {vctrl:.3f} V",
               lambda: vco_lib.run_ngspice(deck, deck.with_suffix(".log")))
    match = re.search(r"^START (\S+)$", log, re.M)
    try:
        start = float(match.group(1))
    except (AttributeError, ValueError):
        raise BenchError("no vctrl at the first edge in the offset charge log")
    if abs(start - vctrl) > pump_lib.HOLD_TOL:
        raise BenchError(f"vctrl {start:.4f} V at the first edge, {vctrl:.4f} V set")
    return {"trim": trim, "vctrl": round(vctrl, 4), "rows": parse_offset_charge(log)}


def parse_vctrl_load(log):
    """Capacitance in farads from the vctrl load deck's line."""
    match = re.search(r"^VCTRL_LOAD (\S+) (\S+)$", log, re.M)
    if not match:
        raise BenchError("vctrl load line missing")
    try:
        capacitance = float(match.group(1))
    except ValueError:
        raise BenchError("vctrl load not a number: " + match.group(1))
    if not 0 < capacitance < VCTRL_LOAD_MAX:
        raise BenchError(f"vctrl load {capacitance:.3e} F out of range")
    return capacitance


def measure_vctrl_load(run_dir, header, netlist, vdd, vctrl, trim):
    """Capacitance on vctrl besides the filter, with the pump's switches open, at 1 GHz."""
    folder = subfolder(run_dir, "vctrl_load")
    with open(os.path.join(folder, "kit_cells.spice"), "w") as out:
        out.write(spice.kit_cells(("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")))
    values = {"vdd": vdd, "vctrl": round(vctrl, 4)}
    values.update({f"trim{k}": vdd if (trim >> k) & 1 else 0.0 for k in range(4)})
    deck = spice.write_deck(VCTRL_DECK, folder, values, header, netlist)
    log = step(f"vctrl load, trim {trim} at {vctrl:.3f} V",
               lambda: vco_lib.run_ngspice(deck, deck.with_suffix(".log")))
    return parse_vctrl_load(log)


def settled_difference(settled_hz, map_hz):
    """Settled minus mapped frequency, MHz."""
    if not (settled_hz > 0 and map_hz > 0):
        raise BenchError(f"frequency reading missing: settled {settled_hz}, map {map_hz}")
    return (settled_hz - map_hz) / 1e6


def map_settling(run_dir, header, netlist, vdd, band, vtune, map_freq):
    """A long run of one map point against its short reading, MHz."""
    settled = step(f"settled frequency, band {band} at {vtune} V",
                   lambda: vco_lib.settled_frequency(subfolder(run_dir, "settling"), header, netlist, vdd,
                                                     band, vtune, t_stop=SETTLE_STOP))
    return settled_difference(settled, map_freq)


# ============================================================================
# Parameter file
# ============================================================================
def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite")
    return value


def format_params(corner, vdd, temp, tuning, admittance, pump, charge, filter_rc, vctrl_load, detector,
                  locking, dynamics, taps, offset, startup, modes):
    """Text of the parameter file, checked for completeness."""
    low, mid, high = window(vdd)
    for band in BANDS:
        count = sum(1 for b, _ in tuning if b == band)
        mid_only = count == 1 and any(b == band and abs(v - mid) < 1e-4 for b, v in tuning)
        if count < 3 and not mid_only:
            raise BenchError(f"band {band} has {count} tuning points")
    for trim in TRIMS:
        count = sum(1 for t, _ in pump if t == trim)
        if count < 7:
            raise BenchError(f"trim {trim} has {count} pump points")
    load = number(vctrl_load, "vctrl load")
    if not 0 < load < VCTRL_LOAD_MAX:
        raise BenchError(f"vctrl load {load:.3e} F out of range")
    if len({round(v, 4) for v, *_ in admittance}) < 3:
        raise BenchError("admittance needs three control voltages")
    if len(charge) < 3:
        raise BenchError(f"net charge has {len(charge)} points")
    missing = [key for key in DETECTOR_KEYS if key not in detector]
    if missing:
        raise BenchError("detector timing lacks " + " ".join(missing))
    if not dynamics:
        raise BenchError("no tuning dynamics")

    lines = ["# Generated by benches/model_lib.py (write_params); do not edit.",
             f"# Block measurements at the {corner} corner for loopsim.",
             f"corner        {corner}",
             f"vdd           {number(vdd, 'vdd'):.4f}",
             f"temp          {number(temp, 'temp'):g}",
             f"f_ref         {F_REF:.6e}",
             f"n_div         {N_DIV}",
             f"window        {low:.4f} {high:.4f}",
             "",
             "# band vtune_v freq_hz"]
    for (band, vtune) in sorted(tuning):
        freq = number(tuning[(band, vtune)], f"frequency of band {band} at {vtune} V")
        if freq <= 0:
            raise BenchError(f"band {band} at {vtune} V has no frequency")
        lines.append(f"tuning        {band:2d} {vtune:.4f} {freq:.7e}")
    lines += ["", f"# vtune_v freq_hz g_s c_f, oscillator in band {locking}"]
    for vtune, freq, g, c in sorted(admittance):
        lines.append(f"admittance    {number(vtune, 'admittance vtune'):.4f} "
                     f"{number(freq, 'admittance frequency'):.4e} "
                     f"{number(g, 'admittance G'):.6e} {number(c, 'admittance C'):.6e}")
    lines += ["", "# trim vctrl_v i_up_a i_dn_a"]
    for (trim, vctrl) in sorted(pump):
        up, down = pump[(trim, vctrl)]
        up, down = number(up, "up current"), number(down, "down current")
        if up <= 0 or down <= 0:
            raise BenchError(f"pump current not positive at trim {trim}, {vctrl} V: {up} {down}")
        lines.append(f"pump          {trim:2d} {vctrl:.4f} {up:.6e} {down:.6e}")
    if len(modes) != 2:
        raise BenchError(f"the pump mode ratio has {len(modes)} values")
    r100, r250 = (number(value, "pump mode ratio") for value in modes)
    if r100 <= 0 or r250 <= 0:
        raise BenchError(f"pump mode ratio {r100} {r250} not positive")
    lines += ["", "# mean of up and down with m100 (N 40) and m250 (N 16) over neither, at the logic's trim, mid control",
              f"pump_mode_ratio {r100:.6f} {r250:.6f}"]
    lines += ["", f"# vctrl_v q_c, trim {CHARGE_TRIM}, + into vctrl"]
    for vctrl in sorted(charge):
        lines.append(f"pump_charge   {vctrl:.4f} {number(charge[vctrl], 'net charge'):.6e}")
    r1, c1, c2, r3 = (number(v, "filter value") for v in filter_rc)
    lines += ["", "# r1_ohm c1_f c2_f r3_ohm",
              f"filter        {r1:.6e} {c1:.6e} {c2:.6e} {r3:.6e}", "",
              "# c_f, the pump's output between pulses and its wire, beside C2 (model_vctrl.sp)",
              f"vctrl_load    {load:.6e}", ""]
    for key in DETECTOR_KEYS:
        value = number(detector[key], key)
        if value <= 0:
            raise BenchError(f"{key} is {value}")
        lines.append(f"{key:<13} {value:.6e}")
    lines += ["", f"# vtune_v a tau_s, band {locking} after a 20 mV step"]
    for vtune, share, tau in sorted(dynamics):
        share, tau = number(share, "tuning step a"), number(tau, "tuning step tau")
        if not (0 < share <= 1 and tau > 0):
            raise BenchError(f"tuning step at {vtune} V gives a = {share}, tau = {tau} s")
        lines.append(f"tuning_dynamics {vtune:.4f} {share:.6f} {tau:.6e}")
    if not taps or not all(network.get("terms") for network in taps):
        raise BenchError("no tap network")
    for network in taps:
        lines += ["", f"# vtune_v share tau_s, band {locking}, taps' slow networks, gains "
                  + " ".join(f"{number(k, 'tap gain') / 1e6:.2f}" for k in network["gains"]) + " MHz/V, "
                  f"fit misfit {network['misfit'] * 100:.1f} %"]
        for share, tau in network["terms"]:
            share, tau = number(share, "tap share"), number(tau, "tap time constant")
            if not (abs(share) < 0.5 and tau > 0):
                raise BenchError(f"tap term share {share}, tau {tau} s")
            lines.append(f"tap_network   {network['vtune']:.4f} {share:.6f} {tau:.6e}")
    rows = offset.get("rows") if offset else None
    if not rows or sum(1 for lead, _ in rows if lead > 0) < 2 or sum(1 for lead, _ in rows if lead < 0) < 2:
        raise BenchError("the offset charge needs two leads of each sign")
    lines += ["", "# trim vctrl_v, then lead_s q_c less the aligned cycle's, + into vctrl",
              f"pump_offset_at {int(offset['trim'])} {number(offset['vctrl'], 'offset vctrl'):.4f}"]
    for lead, q in sorted(rows):
        lead, q = number(lead, "lead"), number(q, "offset charge")
        if lead * q <= 0:
            raise BenchError(f"lead {lead} s delivered {q} C")
        lines.append(f"pump_offset   {lead:.4e} {q:.6e}")
    if len(startup) < 2:
        raise BenchError(f"the start-up record has {len(startup)} points")
    lines += ["", "# s after en_vco, (f - f_settled) / f_settled of band 8 at mid control while the taps settle"]
    last = None
    for time_s, error in startup:
        time_s, error = number(time_s, "start-up time"), number(error, "start-up error")
        if time_s < 0 or (last is not None and time_s <= last) or not abs(error) < 0.5:
            raise BenchError(f"start-up record point {time_s} s, {error} out of order or range")
        last = time_s
        lines.append(f"startup_error {time_s:.4e} {error:.6e}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """The records of a parameter file, as written by format_params."""
    params = {"tuning": {}, "admittance": [], "pump": {}, "pump_charge": {}, "tuning_dynamics": [],
              "tap_network": [], "pump_offset": [], "startup_error": []}
    sizes = {"corner": 1, "vdd": 1, "temp": 1, "f_ref": 1, "n_div": 1, "window": 2,
             "tuning": 3, "admittance": 4, "pump": 4, "pump_charge": 2, "filter": 4, "vctrl_load": 1,
             "pfd_reset_s": 1, "pfd_delay_s": 1, "wide_sample_s": 1, "tuning_dynamics": 3,
             "tap_network": 3, "pump_offset_at": 2, "pump_offset": 2, "startup_error": 2,
             "pump_mode_ratio": 2}
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as source:
        for count, line in enumerate(source, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            key, fields = words[0], words[1:]
            if key not in sizes or len(fields) != sizes[key]:
                raise BenchError(f"{path}:{count}: bad record '{line.strip()}'")
            if key == "corner":
                params[key] = fields[0]
                continue
            values = [number(field, f"{path}:{count}") for field in fields]
            if key == "tuning":
                params[key][(int(values[0]), values[1])] = values[2]
            elif key in ("admittance", "tuning_dynamics", "tap_network", "pump_offset", "startup_error"):
                params[key].append(tuple(values))
            elif key == "pump":
                params[key][(int(values[0]), values[1])] = (values[2], values[3])
            elif key == "pump_charge":
                params[key][values[0]] = values[1]
            else:
                params[key] = values[0] if len(values) == 1 else tuple(values)
    missing = [key for key in sizes if key not in params or params[key] in ({}, [])]
    if missing:
        raise BenchError(f"{path} lacks " + " ".join(missing))
    return params


def target_vtune(tuning, band, vdd, target=TARGET_HZ):
    """Control voltage at which a band's map crosses the target, between the
    two points that bracket it inside mid control +- 0.25 V, or mid control
    when the band does not reach it there."""
    _, mid, _ = window(vdd)
    points = sorted((v, f) for (b, v), f in tuning.items() if b == band and abs(v - mid) <= MAP_SPAN + 1e-6)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return round(v0 + (target - f0) * (v1 - v0) / (f1 - f0), 4)
    return mid


def load_capacitance(admittance, vtune, freq=1e6):
    """vtune capacitance at the admittance voltage nearest vtune, at freq."""
    if not admittance:
        raise BenchError("no admittance rows")
    nearest = min({row[0] for row in admittance}, key=lambda v: abs(v - vtune))
    rows = [row for row in admittance if row[0] == nearest]
    return min(rows, key=lambda row: abs(math.log(row[1] / freq)))[3]


def tap_check(tuning, band, vtune, gains):
    """The taps' summed pull against the map's secant about vtune, as a ratio."""
    points = sorted((v, f) for (b, v), f in tuning.items() if b == band)
    below = [p for p in points if p[0] <= vtune + 1e-6]
    above = [p for p in points if p[0] > vtune + 1e-6]
    if not below or not above:
        raise BenchError(f"band {band} has no map points either side of {vtune} V")
    (v0, f0), (v1, f1) = below[-1], above[0]
    slope = (f1 - f0) / (v1 - v0)
    ratio = sum(gains) / slope
    if abs(ratio - 1) > TAP_SUM_SPREAD:
        raise BenchError(f"tap pulls add to {sum(gains) / 1e6:.1f} MHz/V against the map's {slope / 1e6:.1f} MHz/V")
    return ratio


def logic_trim():
    """Trim entry the logic applies after its search, read from loopsim's Verilated logic."""
    if not os.path.isfile(LOOPSIM):
        raise BenchError(f"{LOOPSIM} is missing; run make model")
    result = subprocess.run([LOOPSIM, "trim"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("loopsim trim: " + (result.stderr.strip() or "no message"))
    trim = parse_figures(result.stdout, ["trim"])["trim"]
    if trim != int(trim) or not 0 <= trim <= 15:
        raise BenchError(f"loopsim trim gave {trim}")
    return int(trim)


def write_params(run_dir, header, netlist, vdd, corner, temp, bands=None, lag_points=3, known=None,
                 charge_points=PUMP_POINTS, others_mid=False):
    """Measure every block loopsim takes at this corner and write params.txt.

    bands selects the bands mapped at 50 mV steps, and the others get both
    window ends and mid control only; by default the bands that reach the
    target get the steps, and every band mid control
    +- 25 mV as well (measure_tuning). known holds map points already
    measured on the same deck. lag_points is 3 for the tuning step at mid
    control and mid control +- 0.25 V, or 1 for mid control alone.
    charge_points sets the net charge's points over the window. The tap
    network and the charge against phase offset are taken in the locking
    band at its target voltage, the latter at the trim the logic applies.
    The start-up record is taken at the sequencer's timing in band 8.
    With others_mid the bands not in bands keep their mid-control point from
    known alone, which serves loopsim's band search and nothing else.
    """
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    _, mid, _ = window(vdd)

    tuning = measure_tuning(run_dir, header, netlist, vdd, bands, known, others_mid)
    locking = nearest_band(tuning, mid)
    if others_mid and locking not in bands:
        raise BenchError(f"band {locking} is nearest the target but was mapped at mid control only")
    lock_vtune = target_vtune(tuning, locking, vdd)
    admittance = measure_admittance(run_dir, header, netlist, vdd, locking)
    pump, charge, detector = measure_pump(run_dir, header, netlist, vdd, charge_points)
    filter_rc = measure_filter(run_dir, header, netlist, vdd)
    dynamics = measure_dynamics(run_dir, header, netlist, vdd, locking, lag_points)
    taps = measure_taps(run_dir, header, netlist, vdd, locking, lock_vtune)
    ratio = tap_check(tuning, locking, lock_vtune, taps["gains"])
    print(f"tap pulls add to {ratio:.3f} of the map's slope, fit misfit {taps['misfit'] * 100:.1f} %",
          file=sys.stderr, flush=True)
    trim = logic_trim()
    offset = measure_offset_charge(run_dir, header, netlist, vdd, lock_vtune, trim,
                                   load_capacitance(admittance, lock_vtune))
    vctrl_load = measure_vctrl_load(run_dir, header, netlist, vdd, lock_vtune, trim)
    modes = measure_mode_ratio(run_dir, header, netlist, vdd, trim)
    startup = startup_lib.error_record(subfolder(run_dir, "startup"), header, netlist, vdd)

    text = format_params(corner, vdd, temp, tuning, admittance, pump, charge, filter_rc, vctrl_load,
                         detector, locking, dynamics, [taps], offset, startup, modes)
    path = os.path.join(run_dir, "params.txt")
    with open(path, "w") as out:
        out.write(text)
    return path


# ============================================================================
# Noise sources at the locking point
# ============================================================================
def measure_noise(run_dir, header, netlist, vdd, band, vtune, trim, reset_s):
    """Oscillator, tank and pump noise at the point the loop locks at, written
    to noise.txt for loopsim jitter. Returns its path, the oscillator's own
    figures and the pump's transfers."""
    folder = subfolder(run_dir, "noise")
    vtune = round(vtune, 4)
    summary = step(f"oscillator kicks, band {band} at {vtune} V",
                   lambda: noise_lib.measure_isf(folder, header, netlist, vdd, band, vtune, TARGET_HZ))
    densities = step("tank noise",
                     lambda: noise_lib.measure_tank_noise(folder, header, netlist, vdd, band, vtune, summary))
    pump, pump_figures = step(f"pump noise in lock, trim {trim}",
                              lambda: noise_lib.measure_pump_lock(folder, header, netlist, vdd, trim, vtune,
                                                                  reset_s * F_REF))
    oscillator = noise_lib.oscillator_noise(summary, densities)
    path = os.path.join(run_dir, "noise.txt")
    with open(path, "w") as out:
        out.write(noise_lib.format_noise(band, vtune, trim, oscillator, reset_s * F_REF, pump))
    return path, {**noise_lib.oscillator_figures(summary, densities, oscillator), **pump_figures}


# ============================================================================
# loopsim
# ============================================================================
def parse_figures(text, names):
    """'name = value' lines; every name asked for must be there and numeric."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = match.group(2)
    out = {}
    for name in names:
        if name not in figures:
            raise BenchError(f"no figure {name}")
        out[name] = number(figures[name], name)
    return out


def loopsim(command, params, names, *options):
    """Run one loopsim command and return the figures named."""
    if not os.path.isfile(LOOPSIM):
        raise BenchError(f"{LOOPSIM} is missing; run make model")
    args = [LOOPSIM, command, "--params", params, *options]
    result = subprocess.run(args, capture_output=True, text=True)
    if result.returncode != 0:
        reason = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise BenchError(f"loopsim {command} exit {result.returncode}: "
                         + (reason[-1] if reason else "no message"))
    return parse_figures(result.stdout, names)


# ============================================================================
# Self-test
# ============================================================================
def ideal_filter_response(freq, r1, c1, c2, r3):
    """y_in, y_out and node of an ideal network, for the self-test."""
    s = 2j * math.pi * freq
    node = 1 / (1 + s * r1 * c1)
    y_out = 1 / r3
    y_in = y_out + s * c2 + (1 - node) / r1
    return y_in, complex(y_out), node


def self_test():
    """Known answers for the measurements this file makes."""
    import tempfile
    failures = []

    def check(condition, what):
        if not condition:
            failures.append(what)

    def raises(action, what):
        try:
            action()
        except BenchError:
            return
        failures.append(what + " did not fail")

    def near(actual, expected, what, tolerance=1e-3):
        check(abs(actual - expected) <= tolerance * abs(expected), f"{what}: {actual:.6g} against {expected:.6g}")

    # filter values from an ideal network, and with C1 doubled
    design = (9.5e3, 24e-12, 1.0e-12, 4.0e3)
    for values in (design, (9.5e3, 48e-12, 1.0e-12, 4.0e3), (4.75e3, 24e-12, 2.0e-12, 8.0e3)):
        got = filter_values(FILTER_HZ, *ideal_filter_response(FILTER_HZ, *values))
        for name, a, b in zip(("R1", "C1", "C2", "R3"), got, values):
            near(a, b, f"filter {name}")
    y_in, y_out, node = ideal_filter_response(FILTER_HZ, *design)
    raises(lambda: filter_values(FILTER_HZ, -y_in, -y_out, node), "filter with swapped current sign")
    raises(lambda: parse_filter("FILTER 1 2 3 4 5\n"), "filter line with five fields")
    raises(lambda: parse_filter("FILTER 1 2 3 4 5 $&node_im\n"), "filter line with a failed measure")
    raises(lambda: parse_filter(""), "missing filter line")

    # the filter deck through ngspice on an ideal network of known values
    with tempfile.TemporaryDirectory() as folder:
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        with open(header, "w") as out:
            out.write("* empty header\n")
        with open(netlist, "w") as out:
            out.write(".subckt loop_filter vctrl vtune vss\nR1 vctrl nz 9.5k\nC1 nz vss 24p\n"
                      "C2 vctrl vss 1.5p\nR3 vctrl vtune 4k\n.ends\n")
        got = measure_filter(folder, header, netlist, 1.8)
        for name, a, b in zip(("R1", "C1", "C2", "R3"), got, (9.5e3, 24e-12, 1.5e-12, 4.0e3)):
            near(a, b, f"ngspice filter {name}", 1e-3)
        with open(netlist, "w") as out:
            out.write(".subckt loop_filter vctrl vtune vss\nR1 vctrl nx 9.5k\nC1 nx vss 24p\n.ends\n")
        raises(lambda: measure_filter(folder, header, netlist, 1.8), "filter cell without its zero node")

    # band nearest the target, unequal values in both orders
    check(nearest_band({(7, 0.9): 4.03e9, (8, 0.9): 3.98e9}, 0.9) == 8, "nearest band, lower above")
    check(nearest_band({(7, 0.9): 3.98e9, (8, 0.9): 4.03e9}, 0.9) == 7, "nearest band, lower below")
    check(nearest_band({(7, 0.9): 4.01e9, (8, 0.9): 3.99e9}, 0.9) == 7, "nearest band tie")
    check(nearest_band({(7, 0.9): 4.5e9, (7, 0.65): 4.0e9, (8, 0.9): 3.7e9}, 0.9) == 8,
          "nearest band reads mid control only")
    raises(lambda: nearest_band({(7, 0.45): 4.0e9}, 0.9), "nearest band with no mid point")

    # map points and window
    points = map_points(1.8)
    check(len(points) == 16 * 13, f"full map has {len(points)} points")
    check({p["vtune"] for p in points if p["band"] == 3} ==
          {0.45, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.35}, "map grid")
    points = map_points(1.71, [7])
    check(len(points) == 15 * 3 + 13, "map with one fine band")
    points = map_points(1.8, [7], others_mid=True)
    check(len(points) == 15 + 13 and all(p["vtune"] == 0.9 for p in points if p["band"] != 7),
          "others at mid control only")
    check(window(1.71) == (0.45, 0.855, 1.26), "window at 1.71 V")
    points = coarse_points(1.8)
    check(len(points) == 16 * 5, f"coarse map has {len(points)} points")
    check({p["vtune"] for p in points if p["band"] == 0} == {0.45, 0.875, 0.9, 0.925, 1.35}, "coarse grid")

    # bands reaching 4.0 GHz: each band covers 100 MHz over the window and
    # sits 40 MHz below the one before, so bands 9, 10 and 11 bracket it
    def ramp(top, slope, vdd=1.8, rising=True):
        low, _, high = window(vdd)
        table = {}
        for band in BANDS:
            f_low, f_high = top - slope * band, top - slope * band + 100e6
            table[(band, low)], table[(band, high)] = (f_low, f_high) if rising else (f_high, f_low)
        return table
    check(reaching_bands(ramp(4.35e9, 40e6), 1.8, neighbours=1) == [8, 9, 10, 11, 12], "reaching bands and neighbours")
    check(reaching_bands(ramp(4.35e9, 40e6, rising=False), 1.8) == [9, 10, 11], "falling tuning")
    check(reaching_bands(ramp(4.35e9, 40e6), 1.8) == [9, 10, 11], "no neighbours by default")
    check(reaching_bands(ramp(3.95e9, 40e6), 1.8, neighbours=1) == [0, 1, 2], "edge band keeps to 0..15")
    raises(lambda: reaching_bands(ramp(3.8e9, 40e6), 1.8), "no band reaches the target")
    raises(lambda: reaching_bands({(0, 0.45): 4.0e9}, 1.8), "band without a window end")
    check(pump_points(1.8, 3) == [0.45, 0.9, 1.35], "three charge points span the window")
    check(len(pump_points(1.8)) == PUMP_POINTS and pump_points(1.8)[-1] == 1.35, "pump points")
    raises(lambda: pump_points(1.8, 2), "two pump points")
    raises(lambda: measure_tuning("unused", "h", "n", 1.8, None, {(0, 0.9): 4e9}), "known points without bands")
    raises(lambda: map_points(1.8, [16]), "band 16")
    raises(lambda: map_points(1.8, []), "no band")

    # settling difference keeps its sign
    near(settled_difference(4.012e9, 4.0e9), 12.0, "settled above map")
    near(settled_difference(3.988e9, 4.0e9), -12.0, "settled below map")
    raises(lambda: settled_difference(0.0, 4.0e9), "no settled frequency")

    # parameter file round trip
    tuning = {(b, v): 4.4e9 - b * 5e7 + (v - 0.9) * 1.4e8 for b in BANDS for v in window(1.8)}
    vctrls = pump_points(1.8)
    pump = {(t, v): (350e-6 + t * 25e-6, 352e-6 + t * 25e-6) for t in TRIMS for v in vctrls}
    charge = {v: (v - 0.9) * 1e-15 for v in vctrls}
    admittance = [(v, f, 1e-6 * f / 1e8, 0.8e-12) for v in window(1.8) for f in ADMITTANCE_HZ]
    detector = {"pfd_reset_s": 2.2e-10, "pfd_delay_s": 2.7e-10, "wide_sample_s": 5e-10}
    dynamics = [(0.65, 0.72, 3.1e-8), (0.9, 0.78, 2.4e-8), (1.15, 0.85, 1.8e-8)]
    taps = [{"vtune": 0.9, "gains": [1e7, 7e7, 6e7], "terms": [(0.02, 2e-6), (-0.01, 4e-9)], "misfit": 0.02}]
    offset = {"trim": 9, "vctrl": 0.9, "rows": [(2e-11, 1.4e-14), (-2e-11, -1.45e-14), (1e-9, 6.5e-13),
                                                (-1e-9, -6.3e-13)]}
    startup = [(0.0, 2e-3), (0.45e-6, -4e-4), (14e-6, 1e-5)]
    args = ("typical", 1.8, 27, tuning, admittance, pump, charge, design, 0.13e-12, detector, 8, dynamics, taps,
            offset, startup, (1.25, 0.5))
    three = {v: charge[v] for v in pump_points(1.8, 3)} if set(pump_points(1.8, 3)) <= set(charge) else None
    check(three is not None and "pump_charge" in format_params(*args[:6], three, *args[7:]), "three charge points")
    two = dict(list(charge.items())[:2])
    raises(lambda: format_params(*args[:6], two, *args[7:]), "two charge points")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "params.txt")
        with open(path, "w") as out:
            out.write(format_params(*args))
        params = read_params(path)
        check(params["corner"] == "typical", "corner read back")
        check(params["window"] == (0.45, 1.35), "window read back")
        near(params["tuning"][(15, 1.35)], tuning[(15, 1.35)], "tuning read back", 1e-7)
        check(params["pump"][(3, 0.45)] == (425e-6, 427e-6), "pump order up then down")
        near(params["filter"][1], 24e-12, "C1 read back", 1e-6)
        near(params["vctrl_load"], 0.13e-12, "vctrl load read back", 1e-6)
        near(params["pump_charge"][1.35], 0.45e-15, "charge sign", 1e-6)
        check(params["tuning_dynamics"][0] == (0.65, 0.72, 3.1e-8), "dynamics order vtune, a, tau")
        check(params["startup_error"] == startup, "start-up record read back in order with its sign")
        check(params["pump_mode_ratio"] == (1.25, 0.5), "mode ratio read back, 100 MHz first")
        with open(path, "w") as out:
            out.write("\n".join(line for line in format_params(*args).splitlines()
                                if not line.startswith("pump_mode_ratio")))
        raises(lambda: read_params(path), "file without a mode ratio")
        with open(path, "w") as out:
            out.write(format_params(*args).replace("pump_mode_ratio 1.250000 0.500000", "pump_mode_ratio 1.25"))
        raises(lambda: read_params(path), "mode ratio with one value")
        with open(path, "w") as out:
            out.write("\n".join(line for line in format_params(*args).splitlines()
                                if not line.startswith("startup_error")))
        raises(lambda: read_params(path), "file without a start-up record")
        with open(path, "a") as out:
            out.write("tuning 3 0.9\n")
        raises(lambda: read_params(path), "short tuning record")
        with open(path, "w") as out:
            out.write(format_params(*args).replace("pfd_delay_s", "pfd_delay"))
        raises(lambda: read_params(path), "unknown key")
        with open(path, "w") as out:
            out.write(format_params(*args).replace("2.700000e-10", "2.7e-1O"))
        raises(lambda: read_params(path), "garbled number")
        with open(path, "w") as out:
            out.write("\n".join(line for line in format_params(*args).splitlines()
                                if not line.startswith("filter")))
        raises(lambda: read_params(path), "file without filter")
        with open(path, "w") as out:
            out.write("\n".join(line for line in format_params(*args).splitlines()
                                if not line.startswith("tuning_dynamics")))
        raises(lambda: read_params(path), "file without tuning dynamics")
        raises(lambda: read_params(os.path.join(folder, "none.txt")), "missing file")
    raises(lambda: format_params(*args[:15], (1.25,)), "one mode ratio")
    raises(lambda: format_params(*args[:15], (1.25, -0.5)), "negative mode ratio")

    # mode ratio: known answer, each mode in its place, missing or dead modes fail
    r100, r250 = mode_ratio({"125": 700e-6, "100": 875e-6, "250": 350e-6})
    near(r100, 1.25, "R100 of an exact pump")
    near(r250, 0.5, "R250 of an exact pump")
    r100, r250 = mode_ratio({"125": 700e-6, "100": 350e-6, "250": 875e-6})
    check(r100 < 1 < r250, "swapped modes stay swapped")
    raises(lambda: mode_ratio({"125": 700e-6, "100": 875e-6}), "no 250 MHz mode")
    raises(lambda: mode_ratio({"125": 0.0, "100": 875e-6, "250": 350e-6}), "no current with neither mode")
    raises(lambda: mode_ratio({"125": 700e-6, "100": float("nan"), "250": 350e-6}), "garbled current")

    short = dict(tuning)
    del short[(5, 0.45)]
    raises(lambda: format_params("typical", 1.8, 27, short, *args[4:]), "band with two points")
    lone = {k: v for k, v in tuning.items() if k[0] != 5 or k[1] == 0.9}
    check(sum(1 for line in format_params("typical", 1.8, 27, lone, *args[4:]).splitlines()
              if line.split()[:2] == ["tuning", "5"]) == 1, "band at mid control alone")
    edge = {k: v for k, v in tuning.items() if k[0] != 5 or k[1] == 0.45}
    raises(lambda: format_params("typical", 1.8, 27, edge, *args[4:]), "band at a window end alone")
    raises(lambda: format_params("typical", 1.8, 27, tuning, admittance,
                                 {k: v for k, v in pump.items() if k[0] != 4}, *args[6:]), "missing trim")
    raises(lambda: format_params(*args[:5], {**pump, (2, 0.45): (-1e-4, 1e-4)}, *args[6:]),
           "negative up current")
    raises(lambda: format_params(*args[:8], 0.0, *args[9:]), "no vctrl load")
    raises(lambda: format_params(*args[:8], 5e-12, *args[9:]), "vctrl load above C2 and the vtune load")

    # vctrl load line: known answer, missing and garbled
    near(parse_vctrl_load("x\nVCTRL_LOAD 1.325e-13 2.1e-05\n"), 1.325e-13, "vctrl load from its line", 1e-9)
    raises(lambda: parse_vctrl_load("VCTRL_LOAD\n"), "vctrl load line without values")
    raises(lambda: parse_vctrl_load("VCTRL_LOAD 1.3e-1x 2e-5\n"), "garbled vctrl load")
    raises(lambda: parse_vctrl_load("VCTRL_LOAD -1.3e-13 2e-5\n"), "negative vctrl load")
    raises(lambda: parse_vctrl_load(""), "missing vctrl load line")
    check(compliance_points(1.8) == [0.15, 0.3, 1.5, 1.65], "pump points beyond the window at 1.8 V")
    check(compliance_points(1.71) == [0.15, 0.3, 1.41, 1.56], "pump points beyond the window at 1.71 V")
    raises(lambda: format_params(*args[:9], {"pfd_reset_s": 2e-10, "pfd_delay_s": 3e-10}, 8, dynamics, taps, offset,
                                 startup, args[15]),
           "missing wide sample")
    raises(lambda: format_params(*args[:11], [], *args[12:]), "no tuning dynamics")
    raises(lambda: format_params(*args[:11], [(0.9, 1.3, 2.4e-8)], *args[12:]), "tuning step a above 1")
    raises(lambda: format_params(*args[:11], [(0.9, 0.78, -2.4e-8)], *args[12:]), "negative tuning step tau")
    raises(lambda: format_params(*args[:12], [], offset, startup, args[15]), "no tap network")
    raises(lambda: format_params(*args[:13], {**offset, "rows": offset["rows"][:3]}, startup, args[15]), "one lead behind only")
    raises(lambda: format_params(*args[:13], {**offset, "rows": [(2e-11, -1e-14)] + offset["rows"]}, startup,
                                 args[15]),
           "charge against its lead")
    raises(lambda: format_params(*args[:14], startup[:1], args[15]), "start-up record of one point")
    raises(lambda: format_params(*args[:14], [startup[1], startup[0]], args[15]), "start-up record out of order")
    raises(lambda: format_params(*args[:14], [(-1e-9, 0.0), (1e-6, 0.0)], args[15]), "start-up record before en_vco")
    raises(lambda: format_params(*args[:14], [(0.0, 0.7), (1e-6, 0.0)], args[15]), "start-up error of 70 %")
    raises(lambda: format_params(*args[:14], [(0.0, float("nan")), (1e-6, 0.0)], args[15]), "start-up error not a number")


    # tap pulls: known gains back from moves that spill into the other taps
    gains = [1.1e7, 7.4e7, 5.8e7]
    taps_at = {0: (1.6, 1.2, 0.8), 1: (1.55, 1.145, 0.745), 2: (1.6, 1.26, 0.82), 3: (1.6, 1.22, 0.84)}
    freqs = [4.0e9 - sum(k * (taps_at[j][i] - taps_at[0][i]) for i, k in enumerate(gains)) for j in range(4)]
    for got, want in zip(tap_gains(taps_at, freqs), gains):
        near(got, want, "tap gain", 1e-6)
    flipped = [2 * freqs[0] - f for f in freqs]
    check(all(g < 0 for g in tap_gains(taps_at, flipped)), "tap gains keep their sign")
    raises(lambda: tap_gains({**taps_at, 2: (1.6, 1.2001, 0.8)}, freqs), "pull that moves nothing")
    raises(lambda: tap_gains({k: v for k, v in taps_at.items() if k != 3}, freqs[:3]), "missing pull")
    raises(lambda: parse_taps("TAPS 0 1.6 1.2 0.8\nTAPS 1 1.5 1.1 0.7\nTAPS 2 1.6 1.2 0.8\n"), "three TAPS lines")
    raises(lambda: parse_taps("TAPS 0 1.6 1.2 0.8\nTAPS 1 1.5 1.1 0.7\nTAPS 2 1.6 1.2 0.8\nTAPS 3 1.6 $&tap2 0.8\n"),
           "failed tap measure")
    check(parse_taps("TAPS 0 1.6 1.2 0.8\nTAPS 1 1.5 1.1 0.7\nTAPS 2 1.6 1.3 0.8\nTAPS 3 1.6 1.2 0.9\n")[2][1] == 1.3,
          "tap lines read")

    # tap response: a tap that follows vtune by 3 % takes back its gain's share
    rows = [(1e6, 0.0, 0.0, 0.0, 0.0, 0.03, 0.0)]
    near(tap_response(rows, [1e7, 7e7, 6e7])[0][1].real, 0.03 * 6e7 / 1.4e8, "tap response share", 1e-9)
    raises(lambda: tap_response(rows, [0.0, 0.0, 0.0]), "no tap gain")

    # tap fit: two known terms back from their complex response
    terms = [(0.025, 1.6e-6), (-0.015, 5e-9)]
    grid = tuple(sorted({t for _, t in terms} | {1e-7, 2e-8, 3e-5}))
    response = [(f, sum(d * 2j * math.pi * f * t / (1 + 2j * math.pi * f * t) for d, t in terms))
                for f in (1e4 * 10 ** (k / 10) for k in range(36))]
    fitted, misfit = fit_taps(response, grid, terms=2)
    check(misfit < 1e-6, f"tap fit misfit {misfit}")
    for (share, tau), (want_share, want_tau) in zip(sorted(fitted, key=lambda t: t[1]), sorted(terms, key=lambda t: t[1])):
        near(share, want_share, "tap share", 1e-6)
        check(tau == want_tau, "tap time constant")
    raises(lambda: fit_taps(response[:3], grid, terms=2), "too few tap points")
    raises(lambda: fit_taps([(f, 0j) for f, _ in response], grid, terms=2), "taps that do not move")

    # charge against offset, each lead less the aligned cycle's
    log = "".join(f"CHARGE {k} {3e-15 + 7e-4 * lead:.6e}\n" for k, lead in enumerate(OFFSET_LEADS) if k >= 2)
    rows = dict(parse_offset_charge(log))
    near(rows[1e-10], 7e-14, "offset charge ahead", 1e-6)
    near(rows[-2e-11], -1.4e-14, "offset charge behind", 1e-6)
    check(0 not in rows and len(rows) == 12, "offset rows leave out the aligned cycles")
    raises(lambda: parse_offset_charge(log.replace("CHARGE 7 ", "CHARGE 7 -")), "charge against its lead")
    raises(lambda: parse_offset_charge("\n".join(log.splitlines()[:-1])), "missing charge cycle")
    raises(lambda: parse_offset_charge(log.replace("CHARGE 5 ", "CHARGE 5 $&charge5 ")), "garbled charge")
    near(mim_side(2.02e-12), 31.62, "MIM side", 1e-3)
    raises(lambda: mim_side(0.0), "no capacitance")

    # target voltage of a rising and a falling band
    rising = {(3, 0.85): 3.99e9, (3, 0.9): 4.01e9, (3, 0.45): 3.9e9, (3, 1.35): 4.1e9}
    near(target_vtune(rising, 3, 1.8), 0.875, "target voltage, rising")
    falling = {(3, 0.85): 4.01e9, (3, 0.9): 3.97e9}
    near(target_vtune(falling, 3, 1.8), 0.8625, "target voltage, falling")
    check(target_vtune({(3, 0.9): 3.9e9, (3, 0.85): 3.8e9}, 3, 1.8) == 0.9, "no crossing keeps mid control")
    near(load_capacitance([(0.9, 1e5, 0, 3e-12), (0.9, 1e6, 0, 2.5e-12), (1.35, 1e6, 0, 2e-12)], 1.0), 2.5e-12,
         "load capacitance at the nearest voltage")
    near(tap_check(rising, 3, 0.875, [2e8, 1e8, 1e8]), 1.0, "tap sum against the map")
    raises(lambda: tap_check(rising, 3, 0.875, [1e8, 1e8, 1e8]), "tap sum 25 % low")
    raises(lambda: format_params(*args[:3], {**tuning, (2, 0.9): float("nan")}, *args[4:]),
           "frequency not a number")

    # loopsim figures
    check(parse_figures("bw_min_mhz = 2.5\npm_min_deg = 55.1\n", ["pm_min_deg"]) == {"pm_min_deg": 55.1},
          "figures read")
    raises(lambda: parse_figures("bw_min_mhz = 2.5\n", ["bw_min_mhz", "bw_max_mhz"]), "missing figure")
    raises(lambda: parse_figures("bw_min_mhz = nan\n", ["bw_min_mhz"]), "figure nan")
    raises(lambda: parse_figures("bw_min_mhz = 2,5\n", ["bw_min_mhz"]), "garbled figure")

    # loopsim runs through a stand-in program
    global LOOPSIM
    installed = LOOPSIM
    with tempfile.TemporaryDirectory() as folder:
        LOOPSIM = os.path.join(folder, "loopsim")
        raises(lambda: loopsim("analyse", "p.txt", ["bw_min_mhz"]), "missing loopsim")
        for body, works in (("echo lock_time_us = 12.5", True),
                            ("echo 'no lock within 40 us' >&2; exit 1", False),
                            ("echo band = 7", False)):
            with open(LOOPSIM, "w") as out:
                out.write("#!/bin/sh\n" + body + "\n")
            os.chmod(LOOPSIM, 0o755)
            if works:
                check(loopsim("coldstart", "p.txt", ["lock_time_us"]) == {"lock_time_us": 12.5},
                      "loopsim figure read")
            else:
                raises(lambda: loopsim("coldstart", "p.txt", ["lock_time_us"]), f"loopsim '{body}'")
    LOOPSIM = installed

    for what in failures:
        print("FAIL " + what)
    print(f"model_lib self-test: {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    if sys.argv[1:] != ["test"]:
        print("usage: model_lib.py test", file=sys.stderr)
        sys.exit(2)
    sys.exit(max(self_test(), noise_lib.self_test()))
