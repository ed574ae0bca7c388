# ----------------------------------------------------------------------------
# noise_lib.py  --  noise sources of the loop for the jitter estimate
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pump_lib  # noqa: E402
import spice  # noqa: E402
import vco_lib  # noqa: E402

# ============================================================================
# Oscillator kicks
# ============================================================================
STEPS_PER_CYCLE = 200
KICKS           = 20
KICK_SPACING    = 3                    # whole cycles between kicks, before the phase offset
KICK_STRIDE     = 7                    # kick k lands at phase k * 7 / 20 of a cycle
KICK_CAP        = 2e-15                # coupling capacitor at each tank node
KICK_VOLTS      = 1.0                  # step at each coupling capacitor, 2 fC a kick
KICK_RAMP       = 2e-12
KICK_START      = 2.5e-9               # start-up settled
WAVE_FROM       = 1.5e-9

# The phase comes within 0.4 % of its final shift two cycles after a kick,
# so one crossing, the last before the next kick, is read.
SETTLED_CYCLES  = 1

# ============================================================================
# Noise at the cycle's bias points
# ============================================================================
BIAS_POINTS     = 12
FLICKER_LOW     = 1e3
FLICKER_HIGH    = 1e5

# ============================================================================
# Pump noise
# ============================================================================
PUMP_NOISE_LOW  = 1e4
PUMP_NOISE_HIGH = 1e8
PUMP_PER_DECADE = 5


class NoiseError(RuntimeError):
    pass


def wrap(action):
    """Run a step of another bench library and give its errors this file's type."""
    try:
        return action()
    except (vco_lib.BenchError, pump_lib.PumpError) as error:
        raise NoiseError(str(error)) from error


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise NoiseError(f"{what} is {value}")
    return value


# ============================================================================
# Waveform helpers
# ============================================================================
def read_waves(path, count):
    """Times and count columns of a wrdata file written with wr_singlescale."""
    if not os.path.isfile(path):
        raise NoiseError("missing " + path)
    times, columns = [], [[] for _ in range(count)]
    with open(path) as data:
        for row, line in enumerate(data, 1):
            words = line.split()
            if not words or not re.match(r"^[-+0-9.]", words[0]):
                continue
            if len(words) != count + 1:
                raise NoiseError(f"{path}:{row}: {len(words)} columns, {count + 1} expected")
            values = [number(word, f"{path}:{row}") for word in words]
            if times and values[0] < times[-1]:
                raise NoiseError(f"{path}:{row}: time goes back")
            times.append(values[0])
            for k in range(count):
                columns[k].append(values[k + 1])
    if len(times) < 4:
        raise NoiseError(f"{path} holds {len(times)} rows")
    return times, columns


def rising_crossings(times, values):
    """Rising zero crossings, each placed by a cubic through four samples."""
    found = []
    for k in range(1, len(times) - 2):
        if values[k] < 0 <= values[k + 1] and times[k + 1] > times[k]:
            found.append(cubic_root(times[k - 1:k + 3], values[k - 1:k + 3]))
    return found


def cubic_root(ts, vs):
    """Zero of the Lagrange cubic through four points, between the middle two."""
    def value(t):
        total = 0.0
        for i in range(4):
            term = vs[i]
            for j in range(4):
                if j != i:
                    term *= (t - ts[j]) / (ts[i] - ts[j])
            total += term
        return total
    low, high = ts[1], ts[2]
    if len(set(ts)) < 4:
        return low + (high - low) * vs[1] / (vs[1] - vs[2])
    f_low = value(low)
    for _ in range(60):
        mid = 0.5 * (low + high)
        f_mid = value(mid)
        if (f_mid < 0) == (f_low < 0):
            low, f_low = mid, f_mid
        else:
            high = mid
    return 0.5 * (low + high)


def sample(times, values, at):
    """Linear interpolation of a sampled wave."""
    if not times[0] <= at <= times[-1]:
        raise NoiseError(f"{at:.4e} s outside the wave")
    low, high = 0, len(times) - 1
    while high - low > 1:
        mid = (low + high) // 2
        if times[mid] <= at:
            low = mid
        else:
            high = mid
    if times[high] == times[low]:
        return values[high]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def periodic_mean(phases, values):
    """Mean over one cycle of a function sampled at phases in [0, 1), by
    trapezoids on the sorted samples, closed around the cycle."""
    if len(phases) < 3:
        raise NoiseError(f"{len(phases)} samples of a cycle")
    pairs = sorted(zip(phases, values))
    total = 0.0
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:] + [(pairs[0][0] + 1.0, pairs[0][1])]):
        total += 0.5 * (y0 + y1) * (x1 - x0)
    return total


def periodic_value(phases, values, at):
    """Linear interpolation around the cycle."""
    pairs = sorted(zip(phases, values))
    at = at % 1.0
    extended = [(pairs[-1][0] - 1.0, pairs[-1][1])] + pairs + [(pairs[0][0] + 1.0, pairs[0][1])]
    for (x0, y0), (x1, y1) in zip(extended, extended[1:]):
        if x0 <= at <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise NoiseError(f"phase {at} not bracketed")


# ============================================================================
# Impulse sensitivity function
# ============================================================================
def kick_times(period, count=KICKS, spacing=KICK_SPACING, stride=KICK_STRIDE, start=KICK_START):
    """Start of every kick, spread over the phases of the cycle."""
    gap = (spacing + stride / count) * period
    return [start + k * gap for k in range(count)]


def kick_signs(count=KICKS):
    """Kicks alternate in sign, so the kick sources step up and back down."""
    return [1 if k % 2 == 0 else -1 for k in range(count)]


def kick_source(times, signs, volts=KICK_VOLTS, ramp=KICK_RAMP):
    """PWL points of the staircase that drives the coupling capacitor at outp."""
    level, points = 0.0, [(0.0, 0.0)]
    for at, sign in zip(times, signs):
        points += [(at, level), (at + ramp, level + sign * volts)]
        level += sign * volts
    return points


def phase_errors(reference, kicked, period):
    """Phase of the kicked run against the reference at every reference
    crossing, in radians, positive when the kicked run leads."""
    if len(kicked) < len(reference) - 1:
        raise NoiseError(f"kicked run has {len(kicked)} crossings, reference {len(reference)}")
    errors = []
    for t_ref in reference:
        nearest = min(kicked, key=lambda t: abs(t - t_ref))
        if abs(nearest - t_ref) > 0.25 * period:
            raise NoiseError(f"no kicked crossing near {t_ref:.4e} s")
        errors.append((t_ref, 2 * math.pi * (t_ref - nearest) / period))
    return errors


def isf_points(reference, kicked, times, charge, settled=SETTLED_CYCLES):
    """(phase, dphi/dq) of every kick, phase in cycles after the reference's
    rising crossing. The shift is the settled phase before the next kick
    (or the end of the run) less the settled phase before this one."""
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    errors = phase_errors(reference, kicked, period)
    bounds = list(times) + [reference[-1] + 0.5 * period]
    points = []
    for k, at in enumerate(times):
        before = [(t, e) for t, e in errors if t < at][-settled:]
        after = [(t, e) for t, e in errors if at < t < bounds[k + 1]][-settled:]
        if len(before) < settled or len(after) < settled:
            raise NoiseError(f"kick {k} at {at:.4e} s has too few settled crossings")
        last = max(t for t in reference if t <= at)
        phase = ((at + 0.5 * KICK_RAMP - last) / period) % 1.0
        shift = sum(e for _, e in after) / settled - sum(e for _, e in before) / settled
        points.append((phase, shift / charge[k]))
    return period, points


def tank_capacitance(times, diff_ref, diff_kick, kicks, charge, ramp=KICK_RAMP):
    """Differential capacitance from the jump each kick makes in the tank
    voltage, the mean over the kicks."""
    values = []
    for at, q in zip(kicks, charge):
        end = at + ramp
        step_volts = (sample(times[1], diff_kick, end) - sample(times[0], diff_ref, end)
                      - sample(times[1], diff_kick, at) + sample(times[0], diff_ref, at))
        if step_volts == 0 or (step_volts > 0) != (q > 0):
            raise NoiseError(f"kick at {at:.4e} s moved the tank by {step_volts:.3e} V against its sign")
        values.append(q / step_volts)
    return sum(values) / len(values)


def isf_summary(points, q_max):
    """Gamma at every kick and its rms and dc values."""
    phases = [p for p, _ in points]
    gammas = [s * q_max for _, s in points]
    rms = math.sqrt(periodic_mean(phases, [g * g for g in gammas]))
    dc = periodic_mean(phases, gammas)
    return {"phases": phases, "gammas": gammas, "rms": rms, "dc": dc}


def oscillator_deck(header, netlist, stdcells, vdd, band, vtune, period, kicks, signs):
    """The oscillator bench with the kick network, run unkicked and then kicked."""
    circuit = vco_lib.circuit(os.path.abspath(header), os.path.abspath(netlist), stdcells, vdd)
    staircase = kick_source(kicks, signs)
    pwl_text = pump_lib.pwl(staircase)
    circuit += f"""
* ============================================================================
* Charge kicks through {KICK_CAP * 1e15:.0f} fF at each tank node
* ============================================================================
* The kicks are switched off by kick_on rather than left out, so both runs
* keep the same breakpoints and time steps.
Vkick    kick_src 0        {pwl_text}
Vscale   kick_on  0        dc 0
Bkickp   kickp    0        v = v(kick_src) * v(kick_on)
Bkickn   kickn    0        v = -v(kick_src) * v(kick_on)
Ckickp   kickp    outp     {KICK_CAP:g}
Ckickn   kickn    outn     {KICK_CAP:g}
"""
    step = period / STEPS_PER_CYCLE
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    lines = [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=9"]
    lines += vco_lib.set_point({"band": band, "vtune": vtune}, vdd)
    for name, on in (("reference", 0), ("kicked", 1)):
        lines += [f"alter vscale dc = {on}",
                  f"tran {step:.4e} {stop:.4e} {WAVE_FROM:.4e} {step:.4e}",
                  f"wrdata {name}.txt v(outp) v(outn) v(outp)-v(outn)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return circuit + "\n" + "\n".join(lines) + "\n", stop


def measure_isf(run_dir, header, netlist, vdd, band, vtune, freq):
    """Gamma of the tank from one unkicked and one kicked transient."""
    os.makedirs(run_dir, exist_ok=True)
    period = 1.0 / freq
    kicks = kick_times(period)
    signs = kick_signs()
    stdcells = os.path.join(run_dir, "stdcells.spice")
    with open(stdcells, "w") as out:
        out.write(wrap(lambda: vco_lib.stdcell_text()))
    deck, stop = oscillator_deck(header, netlist, stdcells, vdd, band, vtune, period, kicks, signs)
    deck_path = os.path.join(run_dir, "kicks.cir")
    with open(deck_path, "w") as out:
        out.write(deck)
    for name in ("reference.txt", "kicked.txt"):
        if os.path.exists(os.path.join(run_dir, name)):
            os.remove(os.path.join(run_dir, name))
    wrap(lambda: vco_lib.run_ngspice(deck_path, os.path.join(run_dir, "kicks.log")))
    summary = isf_from_waves(os.path.join(run_dir, "reference.txt"), os.path.join(run_dir, "kicked.txt"),
                             kicks, signs, stop)
    check_orientation(summary)
    return summary


def check_orientation(summary):
    """Charge added as the tank voltage rises through zero must advance the
    phase, so Gamma leans on cos(2 pi x). A reversed kick or crossing fails here."""
    lean = sum(g * math.cos(2 * math.pi * x) for x, g in zip(summary["phases"], summary["gammas"]))
    if lean <= 0.25 * summary["rms"] * len(summary["phases"]):
        raise NoiseError(f"Gamma does not follow the tank voltage (projection {lean:.3g})")


def isf_from_waves(reference_path, kicked_path, kicks, signs, stop):
    """Gamma, q_max and the reference cycle from the two runs' wave files."""
    ref_times, (ref_p, ref_n, ref_d) = read_waves(reference_path, 3)
    kicked_times, (_, _, kick_d) = read_waves(kicked_path, 3)
    for times, path in ((ref_times, reference_path), (kicked_times, kicked_path)):
        if times[-1] < stop * (1 - 1e-4):
            raise NoiseError(f"{path} ends at {times[-1]:.4e} s")
    charge = [sign * KICK_CAP * KICK_VOLTS for sign in signs]
    reference = rising_crossings(ref_times, ref_d)
    kicked = rising_crossings(kicked_times, kick_d)
    period, points = isf_points(reference, kicked, kicks, charge)

    capacitance = tank_capacitance((ref_times, kicked_times), ref_d, kick_d, kicks, charge)
    last = [t for t in reference if t < kicks[0]]
    start, end = last[-2], last[-1]
    swing = max(abs(v) for t, v in zip(ref_times, ref_d) if start <= t <= end)
    q_max = capacitance * swing
    summary = isf_summary(points, q_max)
    summary.update({"q_max": q_max, "capacitance": capacitance, "amplitude": swing, "period": period,
                    "cycle": (start, end), "waves": (ref_times, ref_p, ref_n)})
    return summary


# ============================================================================
# Noise into the held tank
# ============================================================================
def bias_points(summary, count=BIAS_POINTS):
    """(phase, v(outp), v(outn)) at evenly spaced phases of the reference
    cycle before the first kick."""
    start, end = summary["cycle"]
    times, outp, outn = summary["waves"]
    return [(j / count,
             sample(times, outp, start + (end - start) * j / count),
             sample(times, outn, start + (end - start) * j / count)) for j in range(count)]


def held_tank_deck(header, netlist, stdcells, vdd, band, vtune, points, freq):
    """The oscillator bench with both tank nodes held, and the differential
    current into the holding sources as a voltage for .noise."""
    # KLU breaks .noise, so the kit's default solver is used here.
    circuit = vco_lib.circuit(os.path.abspath(header), os.path.abspath(netlist), stdcells, vdd)
    circuit = circuit.replace(".option method=trap klu", ".option method=trap")
    circuit += """
* ============================================================================
* Tank held, (i_p - i_n) / 2 read as a voltage
* ============================================================================
Vholdp   outp     0        dc 0 ac 1
Vholdn   outn     0        dc 0
Hsensep  sense    sense_m  Vholdp 0.5
Hsensen  sense_m  0        Vholdn -0.5
"""
    lines = [".control", "set num_threads=1"]
    lines += vco_lib.set_point({"band": band, "vtune": vtune}, vdd)
    for j, (_, outp, outn) in enumerate(points):
        lines += [f"alter vholdp dc = {outp:.5f}", f"alter vholdn dc = {outn:.5f}"]
        for tag, low, high in (("FLICKER", FLICKER_LOW, FLICKER_HIGH), ("WHITE", freq, 1.001 * freq)):
            lines += [f"noise v(sense) vholdp lin 2 {low:.6e} {high:.6e}",
                      "setplot previous",
                      "let density_low = onoise_spectrum[0]",
                      "let density_high = onoise_spectrum[1]",
                      f'echo "{tag} {j} $&density_low $&density_high"',
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return circuit + "\n" + "\n".join(lines) + "\n"


def read_densities(log, tag, count):
    """{point: (low, high)} from 'TAG point low high' lines, in A/sqrt(Hz)."""
    found = {}
    for match in re.finditer(rf"^{tag} (.*)$", log, re.M):
        words = match.group(1).split()
        if len(words) != 3:
            raise NoiseError(f"garbled {tag} line: {match.group(0)}")
        try:
            point = int(words[0])
        except ValueError:
            raise NoiseError(f"garbled {tag} line: {match.group(0)}") from None
        low, high = (number(w, f"{tag} point {point}") for w in words[1:])
        if low <= 0 or high <= 0:
            raise NoiseError(f"{tag} point {point} has a density of zero or less")
        found[point] = (low, high)
    if sorted(found) != list(range(count)):
        raise NoiseError(f"{len(found)} of {count} {tag} lines found")
    return found


def flicker_coefficient(density_low, density_high, low=FLICKER_LOW, high=FLICKER_HIGH):
    """B of S(f) = A + B / f from two current densities in A/sqrt(Hz)."""
    excess = density_low ** 2 - density_high ** 2
    return max(excess, 0.0) / (1 / low - 1 / high)


def measure_tank_noise(run_dir, header, netlist, vdd, band, vtune, summary):
    """White density at the carrier and flicker coefficient at each bias point."""
    points = bias_points(summary)
    freq = 1.0 / summary["period"]
    stdcells = os.path.join(run_dir, "stdcells.spice")
    deck_path = os.path.join(run_dir, "tank_noise.cir")
    with open(deck_path, "w") as out:
        out.write(held_tank_deck(header, netlist, stdcells, vdd, band, vtune, points, freq))
    log = wrap(lambda: vco_lib.run_ngspice(deck_path, os.path.join(run_dir, "tank_noise.log")))
    flicker = read_densities(log, "FLICKER", len(points))
    white = read_densities(log, "WHITE", len(points))
    return [{"phase": phase, "white": white[j][0] ** 2,
             "flicker": flicker_coefficient(*flicker[j])} for j, (phase, _, _) in enumerate(points)]


def oscillator_noise(summary, densities):
    """Coefficients of L(f) = white / f^2 + flicker / f^3 of the free-running
    oscillator, from Gamma / q_max and the densities along the cycle.

    White noise enters as the cycle mean of (Gamma / q_max)^2 S, flicker as
    the square of the cycle mean of (Gamma / q_max) sqrt(B). Both are single
    sideband, so L = S_phi / 2 with S_phi = (...) / (2 pi f)^2.
    """
    phases, gammas, q_max = summary["phases"], summary["gammas"], summary["q_max"]
    noise_phases = [d["phase"] for d in densities]
    white = [periodic_value(noise_phases, [d["white"] for d in densities], x) for x in phases]
    flicker = [periodic_value(noise_phases, [d["flicker"] for d in densities], x) for x in phases]
    white_rate = periodic_mean(phases, [(g / q_max) ** 2 * s for g, s in zip(gammas, white)])
    flicker_rate = periodic_mean(phases, [g / q_max * math.sqrt(b) for g, b in zip(gammas, flicker)]) ** 2
    scale = 1.0 / (2 * (2 * math.pi) ** 2)
    return {"white": white_rate * scale, "flicker": flicker_rate * scale}


# ============================================================================
# Pump noise in lock
# ============================================================================
# The pump steers its currents, so its gate lines and legs carry noise all
# the time but reach vctrl only while a source is switched to it. Noise far
# below the reference rate arrives as the on-time times n(t) each cycle, so
# its power scales with the square of the on-time, and only noise wider than
# the on-time keeps a share in proportion to it. Each noise entry is scaled by
# its own transfer, measured with a current tone in the locked deck.
def entry_members(text, entries=None):
    """{device: entry} of charge_pump's noisy devices whose drain, source or
    resistor end lies on an entry's nets, read from a netlist's text. The
    devices are found by their nets, because the extracted pump renames
    them."""
    entries = PUMP_ENTRIES if entries is None else entries
    lines = spice.joined_lines(text)
    inside, members, resistors, uses = False, {}, {}, {}
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "charge_pump"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x"):
            continue
        pins = [word for word in words[1:] if "=" not in word][:-1]
        for net in pins:
            uses[net] = uses.get(net, 0) + 1
        models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        model = words[models[0]]
        if "fet" in model and models[0] >= 5:
            ends = {words[1], words[3]}
        elif "res_" in model and models[0] >= 3:
            ends = {words[1], words[2]}
            resistors["xcp." + words[0]] = ends
        else:
            continue
        found = [name for name, _, _, nets in entries if ends & set(nets)]
        if len(found) > 1:
            raise NoiseError(f"{words[0]} lies on the nets of {' and '.join(found)}")
        if found:
            members["xcp." + words[0]] = found[0]

    # A resistor drawn in segments joins its entry through the nodes between
    # them, which carry two resistor ends and nothing else.
    grown = True
    while grown:
        grown = False
        for device, ends in resistors.items():
            if device in members:
                continue
            for other, other_ends in resistors.items():
                shared = ends & other_ends
                if other in members and any(uses.get(net) == 2 for net in shared):
                    members[device] = members[other]
                    grown = True
                    break
    empty = [name for name, *_ in entries if name not in members.values()]
    if empty:
        raise NoiseError(f"no charge_pump device on the nets of {' '.join(empty)}")
    return members


# Each entry is the node its devices' noise enters: the up and down mirror
# gate lines (the up line with the reference and divider that drive it) and
# the common drains of the up sources and down sinks, each named by the nets
# that its devices' channels touch. Its tone is pushed into that node. The up
# line's tone is the largest, because up and dn cancel most of what enters
# there and its answer must stand well clear of the settling tail.
#                 name        tone Hz  tone A   nets
PUMP_ENTRIES = (("up",       1e6,     300e-9,  ("pd", "pdx", "rg", "ra", "rs", "vr", "dtop", "d3", "d2", "d1")),
                ("down",     3e6,     100e-9,  ("nd", "ndx", "pcx")),
                ("out_up",   5e6,     1e-6,    ("xp", "ubx", "u0x", "u1x", "u2x", "u3x")),
                ("out_down", 7e6,     1e-6,    ("xn", "dbx", "d0x", "d1x", "d2x", "d3x")))
PUMP_GROUPS     = tuple(entry[0] for entry in PUMP_ENTRIES) + ("other",)
WIDE_GROUPS     = ("out_up", "out_down")   # thermal noise wider than the on-time
TONE_FIRST      = 2e-9
TONE_PHASE      = 4e-9                     # cycles cut halfway between detector pulses
TONE_SETTLE     = 40                       # reference cycles before the window
TONE_CYCLES     = 125                      # 1 us, whole periods of every tone
# At 100 ps the down line's and output legs' transfers read 6 to 10 % under
# a 10 ps run at the fast corner; 50 ps reads within 4 % of it, at the same
# run time.
TONE_MAX_STEP   = 50e-12
LEAD_CYCLES     = 4                        # cycles of each run that finds the lead
LEAD_RUNS       = 5
LEAD_PROBE      = 4e-12                    # second lead of the search, toward zero charge
# ngspice leaves part of the .noise total out of the device vectors near
# 10 MHz (6 % at the slow corner). That part goes to the rest of the pump,
# and the check only guards the reading of the device vectors.
SUM_TOLERANCE   = 0.15
HERE            = os.path.dirname(os.path.abspath(__file__))


def code_params(trim):
    return {f"code{bit}": value for bit, value in enumerate(wrap(lambda: pump_lib.trim_bits(trim)))}


def kit_cells(folder):
    with open(os.path.join(folder, "kit_cells.spice"), "w") as out:
        out.write(wrap(pump_lib.stdcell_text))


def noise_grid():
    count = int(round(math.log10(PUMP_NOISE_HIGH / PUMP_NOISE_LOW) * PUMP_PER_DECADE)) + 1
    return [PUMP_NOISE_LOW * 10 ** (k / PUMP_PER_DECADE) for k in range(count)]


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_raw(path):
    """(names, columns) of an ascii rawfile of real vectors."""
    if not os.path.isfile(path):
        raise NoiseError("missing " + path)
    with open(path) as raw:
        lines = raw.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ascii rawfile") from None
    names = [line.split()[1] for line in lines[start + 1:start + 1 + count] if len(line.split()) >= 2]
    words = " ".join(lines[values + 1:]).split()
    if len(names) != count or len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    columns = [[] for _ in range(count)]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise NoiseError(f"{path}: point {point} is numbered {row[0]}")
        for k, word in enumerate(row[1:]):
            columns[k].append(number(word, f"{path}: {names[k]}"))
    return names, columns


def read_transfer(path, freqs):
    """Complex transfer at each of freqs from a wrdata file of one complex vector."""
    if not os.path.isfile(path):
        raise NoiseError("missing " + path)
    found = []
    with open(path) as data:
        for row, line in enumerate(data, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise NoiseError(f"{path}:{row}: {len(words)} columns, 3 expected")
            freq, real, imag = (number(word, f"{path}:{row}") for word in words)
            found.append((freq, complex(real, imag)))
    if len(found) != len(freqs) or any(abs(f - g) > 1e-6 * g for (f, _), g in zip(found, freqs)):
        raise NoiseError(f"{path} holds {len(found)} frequencies, {len(freqs)} expected")
    values = [value for _, value in found]
    if any(value == 0 for value in values):
        raise NoiseError(f"{path} holds a transfer of zero")
    return values


# ----------------------------------------------------------------------------
# Static noise by entry
# ----------------------------------------------------------------------------
def device_noise(names, columns):
    """{device: (total, flicker)} from the .noise vectors, and the total.
    A vector is a generator of a device when its name extends another
    vector's name by one dotted or underscored word. Vectors of one device,
    such as a resistor's body and heads, add up."""
    vectors = {name: column for name, column in zip(names, columns)
               if name.startswith("onoise") and name != "onoise_spectrum"}
    if "onoise_spectrum" not in names:
        raise NoiseError("no onoise_spectrum in the noise run")
    total = columns[names.index("onoise_spectrum")]
    generators = set()
    for name in vectors:
        for mark in (".", "_"):
            parent = name.rsplit(mark, 1)[0]
            if parent != name and parent in vectors:
                generators.add(name)
    devices = {}
    for name in vectors:
        if name in generators:
            continue
        match = re.match(r"^onoise[._][a-z]\.(.+)\.[^.]+$", name)
        if not match:
            raise NoiseError(f"noise vector {name} names no device")
        flicker = vectors.get(name + ".1overf", vectors.get(name + "_1overf", [0.0] * len(total)))
        density, known = vectors[name], devices.get(match.group(1))
        if known:
            density = [a + b for a, b in zip(known[0], density)]
            flicker = [a + b for a, b in zip(known[1], flicker)]
        devices[match.group(1)] = (density, flicker)
    if not devices:
        raise NoiseError("the noise run holds no device contributions")
    return devices, total


def entry_noise(devices, total, members):
    """{group: (white, flicker)} lists over frequency, members from
    entry_members. 'other' holds what no entry takes, as the total less the
    entries, and has no split."""
    points = len(total)
    groups = {name: ([0.0] * points, [0.0] * points) for name, *_ in PUMP_ENTRIES}

    # A kit resistor of fixed width wraps the generic one, so its noise is
    # named one level below the instance.
    def member(device):
        while device and device not in members:
            device = device.rsplit(".", 1)[0] if "." in device else ""
        return device

    owners = {device: member(device) for device in devices}
    missing = sorted(set(members) - set(owners.values()))
    if missing:
        raise NoiseError("no noise from " + " ".join(missing))
    for device, (density, flicker) in devices.items():
        if not owners[device]:
            continue
        white, flick = groups[members[owners[device]]]
        for k in range(points):
            if density[k] < 0 or flicker[k] < 0 or flicker[k] > density[k] * (1 + 1e-9):
                raise NoiseError(f"noise of {device} out of range at point {k}")
            white[k] += density[k] - flicker[k]
            flick[k] += flicker[k]
    summed = [sum(d[k] for d, _ in devices.values()) for k in range(points)]
    other = []
    for k in range(points):
        if total[k] <= 0 or abs(summed[k] - total[k]) > SUM_TOLERANCE * total[k]:
            raise NoiseError(f"devices sum to {summed[k]:.4g} against a total of {total[k]:.4g}")
        rest = total[k] - sum(w[k] + f[k] for w, f in groups.values())
        other.append(max(rest, 0.0))
    groups["other"] = (other, [0.0] * points)
    return groups


def static_pump(run_dir, header, netlist, vdd, trim, vctrl):
    """Noise by entry on the noise grid, and each entry's static transfer on
    the grid and at its tone, with both sources on."""
    folder = os.path.join(run_dir, "pump_noise")
    os.makedirs(folder, exist_ok=True)
    kit_cells(folder)
    for name in os.listdir(folder):
        if name.endswith(".raw") or name.startswith(("grid_", "mhz_")):
            os.remove(os.path.join(folder, name))
    deck = wrap(lambda: spice.write_deck(os.path.join(HERE, "pump_noise.sp"), folder,
                                         {"vdd": vdd, "vctrl": round(vctrl, 4), **code_params(trim)},
                                         header, netlist))
    wrap(lambda: spice.run(deck))
    names, columns = read_raw(os.path.join(folder, "pump_noise.raw"))
    grid = noise_grid()
    freqs = columns[names.index("frequency")] if "frequency" in names else []
    if len(freqs) != len(grid) or any(abs(f - g) > 1e-6 * g for f, g in zip(freqs, grid)):
        raise NoiseError(f"the noise run holds {len(freqs)} frequencies, {len(grid)} expected")
    devices, total = device_noise(names, columns)
    with open(netlist) as text:
        members = entry_members(text.read())
    mhz = [k * 1e6 for k in range(1, 8)]
    transfers = {}
    for name, tone_hz, _, _ in PUMP_ENTRIES:
        on_grid = read_transfer(os.path.join(folder, "grid_i" + name), grid)
        at_mhz = read_transfer(os.path.join(folder, "mhz_i" + name), mhz)
        transfers[name] = (on_grid, at_mhz[int(round(tone_hz / 1e6)) - 1])
    return {"freqs": grid, "groups": entry_noise(devices, total, members), "transfers": transfers}


# ----------------------------------------------------------------------------
# Tone transfers in lock
# ----------------------------------------------------------------------------
def cycle_means(times, current, first, period, phase):
    """(centre, mean current) of every whole reference cycle, each cut at
    first + phase + k * period."""
    charge = [0.0]
    for k in range(1, len(times)):
        charge.append(charge[-1] + 0.5 * (current[k] + current[k - 1]) * (times[k] - times[k - 1]))
    count = int((times[-1] - first - phase) / period + 1e-6)
    edges = [min(first + phase + k * period, times[-1]) for k in range(count + 1)]
    cut = [sample(times, charge, at) for at in edges]
    return [(0.5 * (a + b), (q1 - q0) / period) for a, b, q0, q1 in zip(edges, edges[1:], cut, cut[1:])]


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise NoiseError("tone fit is singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    out = [0.0] * size
    for r in reversed(range(size)):
        out[r] = (rows[r][size] - sum(rows[r][c] * out[c] for c in range(r + 1, size))) / rows[r][r]
    return out


def tone_amplitudes(means, freqs, period):
    """{freq: complex amplitude} of the cycle means, in the phasor of a sine
    tone (a sin + b cos gives a + jb). The fit also takes an offset and a
    drift to second order, because the start settles with a time constant of
    about 20 cycles and its tail would leak into the lowest tone. Each cycle
    mean is the tone averaged over one period, which the sinc undoes."""
    if len(means) < 2 * len(freqs) + 6:
        raise NoiseError(f"{len(means)} cycles for {len(freqs)} tones")
    centre = sum(t for t, _ in means) / len(means)
    span = means[-1][0] - means[0][0]
    basis = []
    for t, _ in means:
        row = [1.0, (t - centre) / span, ((t - centre) / span) ** 2]
        for freq in freqs:
            row += [math.sin(2 * math.pi * freq * t), math.cos(2 * math.pi * freq * t)]
        basis.append(row)
    size = len(basis[0])
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, (_, value) in zip(basis, means)) for i in range(size)]
    fit = solve(normal, right)
    out = {}
    for k, freq in enumerate(freqs):
        x = math.pi * freq * period
        out[freq] = complex(fit[3 + 2 * k], fit[4 + 2 * k]) * x / math.sin(x)
    return out


def tone_run(folder, header, netlist, vdd, trim, vctrl, lead, cycles, scale):
    """Times and current into the held vctrl of the locked deck, with the
    tones scaled by scale, over the given count of reference cycles."""
    os.makedirs(folder, exist_ok=True)
    kit_cells(folder)
    wave = os.path.join(folder, "pump_tone.txt")
    if os.path.exists(wave):
        os.remove(wave)
    stop = TONE_FIRST + TONE_PHASE + cycles * pump_lib.T_REF
    values = {"vdd": vdd, "vctrl": round(vctrl, 4), "lead": lead, **code_params(trim),
              "t_first": TONE_FIRST, "t_stop": stop, "t_max": TONE_MAX_STEP}
    for name, tone_hz, amplitude, _ in PUMP_ENTRIES:
        values["tone_" + name] = amplitude * scale
        values["freq_" + name] = tone_hz
    deck = wrap(lambda: spice.write_deck(os.path.join(HERE, "pump_tone.sp"), folder, values, header, netlist))
    wrap(lambda: spice.run(deck))
    wrap(lambda: spice.check_wave(wave, stop))
    times, (current,) = read_waves(wave, 1)
    return times, current


def net_charge(folder, header, netlist, vdd, trim, vctrl, lead):
    """Net charge into vctrl a cycle, the mean of cycles 2 to 4 with no tone."""
    times, current = tone_run(folder, header, netlist, vdd, trim, vctrl, lead, LEAD_CYCLES, 0.0)
    means = cycle_means(times, current, TONE_FIRST, pump_lib.T_REF, TONE_PHASE)[1:LEAD_CYCLES]
    if len(means) != LEAD_CYCLES - 1:
        raise NoiseError(f"{len(means)} whole cycles in the lead run")
    return sum(value for _, value in means) / len(means) * pump_lib.T_REF


def next_lead(points):
    """Next lead toward zero net charge from the (lead, charge) points so far:
    on the secant through the nearest point each side of zero once zero is
    bracketed, or through the last two points before that."""
    above = [p for p in points if p[1] > 0]
    below = [p for p in points if p[1] < 0]
    if above and below:
        first, second = min(above, key=lambda p: p[1]), max(below, key=lambda p: p[1])
    elif len(points) >= 2:
        first, second = points[-2], points[-1]
    else:
        raise NoiseError("one point gives no secant")
    (lead_a, charge_a), (lead_b, charge_b) = first, second
    if lead_a == lead_b or (charge_a - charge_b) / (lead_a - lead_b) <= 0:
        raise NoiseError(f"net charge does not rise with the lead: {first}, {second}")
    return lead_b - charge_b * (lead_b - lead_a) / (charge_b - charge_a)


def zero_charge_lead(run_dir, header, netlist, vdd, trim, vctrl):
    """(lead, charge) of the run nearest zero net charge, out of LEAD_RUNS
    short runs that start from aligned clocks and a point LEAD_PROBE toward
    zero. The charge falls steeply within a few ps of zero, so the search
    keeps to a bracket once it has one."""
    folder = os.path.join(run_dir, "pump_lead")
    points = [(0.0, net_charge(folder, header, netlist, vdd, trim, vctrl, 0.0))]
    if points[0][1] == 0:
        return points[0]
    lead = -math.copysign(LEAD_PROBE, points[0][1])
    for run in range(1, LEAD_RUNS):
        points.append((lead, net_charge(folder, header, netlist, vdd, trim, vctrl, lead)))
        if run < LEAD_RUNS - 1:
            lead = next_lead(points)
    return min(points, key=lambda p: abs(p[1]))


def locked_transfers(run_dir, header, netlist, vdd, trim, vctrl, lead, scale=1.0):
    """{entry: complex transfer} of each tone into the held vctrl, and the
    mean current over the window."""
    times, current = tone_run(os.path.join(run_dir, "pump_tone"), header, netlist, vdd, trim, vctrl, lead,
                              TONE_SETTLE + TONE_CYCLES, scale)
    return transfers_from_wave(times, current, scale)


def transfers_from_wave(times, current, scale=1.0):
    period = pump_lib.T_REF
    means = cycle_means(times, current, TONE_FIRST, period, TONE_PHASE)[TONE_SETTLE:TONE_SETTLE + TONE_CYCLES]
    if len(means) != TONE_CYCLES:
        raise NoiseError(f"{len(means)} whole cycles after the settling, {TONE_CYCLES} expected")
    amplitudes = tone_amplitudes(means, [entry[1] for entry in PUMP_ENTRIES], period)
    transfers = {name: amplitudes[tone_hz] / (amplitude * scale) for name, tone_hz, amplitude, _ in PUMP_ENTRIES}
    return transfers, sum(value for _, value in means) / len(means)


# ----------------------------------------------------------------------------
# Scaling to lock
# ----------------------------------------------------------------------------
def locked_noise(static, transfers, duty):
    """{group: [A^2/Hz]} in lock, on the noise grid.

    Each entry's static density is referred to its node through the static
    transfer and brought back out through the locked one, which is read at
    the tone only. Where the static transfer falls below its value at the
    tone, the locked transfer is held at its measured value. The up line
    needs this, because up and dn both follow it, so its static transfer
    falls to a null at DC while the locked one, set by the two pulses'
    different widths, does not. Thermal noise of the output legs is wider
    than the on-time and is scaled by the measured share once, not squared.
    What no entry takes is scaled by the on-time, which bounds it from above."""
    out = {}
    for name, *_ in PUMP_ENTRIES:
        grid, at_tone = static["transfers"][name]
        ratio = abs(transfers[name]) / abs(at_tone)
        white, flicker = static["groups"][name]
        values = []
        for k, transfer in enumerate(grid):
            held = max(1.0, abs(at_tone) / abs(transfer)) ** 2
            narrow = flicker[k] + (0.0 if name in WIDE_GROUPS else white[k])
            wide = white[k] if name in WIDE_GROUPS else 0.0
            values.append(held * (ratio ** 2 * narrow + ratio * wide))
        out[name] = values
    out["other"] = [duty * value for value in static["groups"]["other"][0]]
    return out


def measure_pump_lock(run_dir, header, netlist, vdd, trim, vctrl, duty):
    """Pump noise at vctrl in lock by entry, for format_noise, and the figures
    of its transfers."""
    static = static_pump(run_dir, header, netlist, vdd, trim, vctrl)
    lead, charge = zero_charge_lead(run_dir, header, netlist, vdd, trim, vctrl)
    transfers, mean = locked_transfers(run_dir, header, netlist, vdd, trim, vctrl, lead)
    pump = {"freqs": static["freqs"], "locked": locked_noise(static, transfers, duty),
            "transfers": {name: (transfers[name], static["transfers"][name][1]) for name, *_ in PUMP_ENTRIES}}
    figures = pump_figures(transfers, static)
    figures["pump_tone_mean_na"] = mean * 1e9
    figures["pump_lead_ps"] = lead * 1e12
    figures["pump_lead_charge_fc"] = charge * 1e15
    return pump, figures


# ============================================================================
# Noise file for loopsim jitter
# ============================================================================
def format_noise(band, vtune, trim, oscillator, duty, pump):
    """The records loopsim jitter reads. pump holds the noise grid (freqs),
    the locked densities by group (locked) and, for each entry, its locked
    and static transfers at its tone (transfers)."""
    values = [number(v, what) for v, what in ((vtune, "vtune"), (oscillator["white"], "oscillator white"),
                                             (oscillator["flicker"], "oscillator flicker"), (duty, "pump duty"))]
    if values[1] <= 0 or values[2] < 0 or not 0 < values[3] < 1:
        raise NoiseError(f"noise out of range: {oscillator}, duty {duty}")
    lines = ["# Generated by benches/noise_lib.py (format_noise) for loopsim jitter; do not edit.",
             f"band          {int(band)}",
             f"vtune         {values[0]:.4f}",
             f"trim          {int(trim)}",
             "", "# free-running L(f) = vco_white / f^2 + vco_flicker / f^3",
             f"vco_white     {values[1]:.6e}",
             f"vco_flicker   {values[2]:.6e}",
             "",
             "# Pump noise at vctrl in lock. The .noise run holds both sources on, and each",
             "# device's noise is grouped by the node it enters. A current tone at that node",
             "# in the locked detector and pump deck gives the locked transfer, and .ac in the",
             "# static deck the static one. Each group is scaled by (locked / static)^2 at its",
             "# tone, held at the tone's locked transfer where the static one falls below its",
             "# value there, the output legs' thermal noise by locked / static once, and the",
             f"# rest of the pump by the on-time {values[3]:.4f}.",
             "# entry      tone_hz      locked_re     locked_im     static_re     static_im"]
    for name, tone_hz, _, _ in PUMP_ENTRIES:
        locked, static = pump["transfers"][name]
        lines.append(f"# {name:<9}  {tone_hz:.3e}  {locked.real:+.5e}  {locked.imag:+.5e}  "
                     f"{static.real:+.5e}  {static.imag:+.5e}")
    lines.append("# freq_hz a2_per_hz: " + " ".join(PUMP_GROUPS))
    rows = 0
    for k, freq in enumerate(pump["freqs"]):
        densities = [number(pump["locked"][group][k], f"pump {group} density") for group in PUMP_GROUPS]
        if min(densities) < 0 or sum(densities) <= 0:
            raise NoiseError(f"pump density out of range at {freq:.4g} Hz: {densities}")
        lines.append(f"pump_noise    {number(freq, 'pump frequency'):.6e} "
                     + " ".join(f"{d:.6e}" for d in densities))
        rows += 1
    if rows < 2:
        raise NoiseError(f"{rows} pump noise rows")
    return "\n".join(lines) + "\n"


def pump_figures(transfers, static):
    """Locked transfer of each entry, signed by its in-phase part, and its
    ratio to the static transfer at the tone."""
    out = {}
    for name, *_ in PUMP_ENTRIES:
        locked, at_tone = transfers[name], static["transfers"][name][1]
        out[f"pump_transfer_{name}"] = math.copysign(abs(locked), locked.real)
        out[f"pump_ratio_{name}"] = abs(locked) / abs(at_tone)
    return out


def oscillator_figures(summary, densities, oscillator):
    """Extra figures of the free-running oscillator for the log."""
    white = sum(d["white"] for d in densities) / len(densities)
    corner = oscillator["flicker"] / oscillator["white"]
    return {"isf_rms": summary["rms"], "isf_dc": summary["dc"], "q_max_fc": summary["q_max"] * 1e15,
            "tank_white_pa2_per_hz": white * 1e24, "vco_flicker_corner_khz": corner * 1e-3,
            "vco_l1mhz_dbc": 10 * math.log10(oscillator["white"] / 1e12 + oscillator["flicker"] / 1e18)}


# ============================================================================
# Self-test
# ============================================================================
def self_test():
    """Known answers for the measurements this file makes."""
    import tempfile
    failures = []

    def check(condition, what):
        if not condition:
            failures.append(what)

    def near(actual, expected, what, tolerance=1e-3):
        check(abs(actual - expected) <= tolerance * abs(expected), f"{what}: {actual:.6g} against {expected:.6g}")

    def raises(action, what):
        try:
            action()
        except NoiseError:
            return
        failures.append(what + " did not fail")

    # crossings of a sampled sine
    period = 250e-12
    times = [k * period / 200 for k in range(2001)]
    wave = [math.sin(2 * math.pi * (t - 3e-12) / period) for t in times]
    found = rising_crossings(times, wave)
    check(len(found) == 10, f"{len(found)} crossings of ten cycles")
    near(found[4], 3e-12 + 4 * period, "fifth crossing", 1e-6)

    # synthetic kicks: Gamma(x) = cos(2 pi x) + 0.2, q_max 500 fC, tank 0.7 pF
    q_max, capacitance = 500e-15, 0.7e-12

    def gamma(x):
        return math.cos(2 * math.pi * x) + 0.2

    kicks = kick_times(period)
    signs = kick_signs()
    charge = [sign * KICK_CAP * KICK_VOLTS for sign in signs]
    reference = [k * period for k in range(1, int(kicks[-1] / period) + KICK_SPACING + 2)]
    kicked, shift = [], 0.0
    for t in reference:
        for at, q in zip(kicks, charge):
            if t - period < at + 0.5 * KICK_RAMP <= t:
                shift += gamma(((at + 0.5 * KICK_RAMP) % period) / period) * q / q_max
        kicked.append(t - shift * period / (2 * math.pi))
    _, points = isf_points(reference, kicked, kicks, charge)
    summary = isf_summary(points, q_max)
    for x, g in zip(summary["phases"], summary["gammas"]):
        near(g, gamma(x), f"Gamma at phase {x:.3f}", 1e-6)
    near(summary["dc"], 0.2, "Gamma dc", 2e-2)
    near(summary["rms"], math.sqrt(0.5 + 0.04), "Gamma rms", 2e-2)
    summary["cycle"] = (0.0, period)
    check_orientation(summary)
    flipped = dict(summary, gammas=[-g for g in summary["gammas"]])
    raises(lambda: check_orientation(flipped), "Gamma of a reversed kick")
    raises(lambda: isf_points(reference, kicked[:len(kicked) // 2], kicks, charge), "kicked run cut short")

    # tank capacitance from the jump of each kick, and its sign
    grid = [k * 0.5e-12 for k in range(int((kicks[-1] + 10e-12) / 0.5e-12))]
    plain = [0.8 * math.sin(2 * math.pi * t / period) for t in grid]
    jumped = list(plain)
    for at, q in zip(kicks, charge):
        for k, t in enumerate(grid):
            if t >= at + KICK_RAMP:
                jumped[k] += q / capacitance
            elif t > at:
                jumped[k] += q / capacitance * (t - at) / KICK_RAMP
    near(tank_capacitance((grid, grid), plain, jumped, kicks, charge), capacitance, "tank capacitance", 1e-6)
    raises(lambda: tank_capacitance((grid, grid), plain, jumped, kicks, [-q for q in charge]),
           "kick against its charge")

    # the oscillator's L(f) from Gamma and flat densities
    phases = [k / 20 for k in range(20)]
    flat = [{"phase": k / 12, "white": 2e-22, "flicker": 4e-14} for k in range(12)]
    shaped = {"phases": phases, "gammas": [math.sqrt(2) * math.cos(2 * math.pi * x) + 0.3 for x in phases],
              "q_max": q_max}
    result = oscillator_noise(shaped, flat)
    scale = 1 / (2 * (2 * math.pi) ** 2)
    near(result["white"], (1.0 + 0.09) / q_max ** 2 * 2e-22 * scale, "oscillator white", 2e-3)
    near(result["flicker"], 0.09 / q_max ** 2 * 4e-14 * scale, "oscillator flicker", 2e-3)
    doubled = oscillator_noise(dict(shaped, q_max=2 * q_max), flat)
    near(doubled["white"], result["white"] / 4, "white with q_max doubled", 1e-9)

    # flicker from two densities, S = A + B / f
    near(flicker_coefficient(math.sqrt(1e-22 + 3e-14 / 1e3), math.sqrt(1e-22 + 3e-14 / 1e5)), 3e-14,
         "flicker coefficient", 1e-9)
    check(flicker_coefficient(1e-11, 1e-11) == 0.0, "flat density has no flicker")

    # echoed densities and wave files
    lines = "\n".join(f"WHITE {j} 1.4e-11 1.4e-11" for j in range(3))
    check(read_densities(lines, "WHITE", 3)[2] == (1.4e-11, 1.4e-11), "densities read")
    raises(lambda: read_densities(lines, "WHITE", 4), "missing density")
    raises(lambda: read_densities("WHITE 0 $&density_low 1e-11", "WHITE", 1), "failed measure")
    raises(lambda: read_densities("WHITE 0 1e-11", "WHITE", 1), "short density line")
    raises(lambda: read_densities("WHITE 0 0 1e-11", "WHITE", 1), "zero density")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "wave.txt")
        with open(path, "w") as out:
            out.write("".join(f"{k}e-12 {k}.0 1.0 2.0\n" for k in range(6)))
        check(read_waves(path, 3)[1][0][5] == 5.0, "wave read")
        with open(path, "a") as out:
            out.write("6e-12 1.0 2.O 3.0\n")
        raises(lambda: read_waves(path, 3), "garbled wave")
        with open(path, "w") as out:
            out.write("".join(f"{k}e-12 1.0 2.0\n" for k in range(6)))
        raises(lambda: read_waves(path, 3), "wave with a column missing")
        raises(lambda: read_waves(os.path.join(folder, "none.txt"), 3), "missing wave")

    # tone transfers from a synthetic locked wave: the same pulses every
    # cycle, a settling offset, a drift and the four tones
    period = pump_lib.T_REF
    expected = {"up": complex(-0.022, -0.027), "down": complex(-0.314, 0.031),
                "out_up": complex(0.0314, 0.0012), "out_down": complex(0.028, -0.0012)}
    stop = TONE_FIRST + TONE_PHASE + (TONE_SETTLE + TONE_CYCLES) * period
    times, current = [], []
    step = 40e-12
    for k in range(int(stop / step) + 1):
        t = k * step
        phase = (t - TONE_FIRST - 20e-12) % period
        value = 7e-4 if phase < 200e-12 else (-7.02e-4 if phase < 400e-12 else 0.0)
        value += 3e-8 * math.exp(-t / 50e-9) + 2e-9 * t / stop
        for name, tone_hz, amplitude, _ in PUMP_ENTRIES:
            transfer = expected[name]
            angle = 2 * math.pi * tone_hz * t
            value += amplitude * (transfer.real * math.sin(angle) + transfer.imag * math.cos(angle))
        times.append(t)
        current.append(value)
    found, mean = transfers_from_wave(times, current)
    for name, value in expected.items():
        check(abs(found[name] - value) < 5e-3 * abs(value), f"tone transfer {name}: {found[name]:.5f} against {value:.5f}")
    doubled, _ = transfers_from_wave(times, [2 * i for i in current], 2.0)
    check(abs(doubled["down"] - expected["down"]) < 2e-3 * abs(expected["down"]), "tone doubled with its wave")
    flipped, _ = transfers_from_wave(times, [-i for i in current])
    check(abs(flipped["out_up"] + expected["out_up"]) < 2e-3 * abs(expected["out_up"]), "tone sign follows the wave")
    near(mean, (7e-4 - 7.02e-4) * 200e-12 / period, "mean current over the window", 0.05)
    raises(lambda: transfers_from_wave(times[:len(times) // 2], current[:len(times) // 2]), "tone wave cut short")

    # lead of zero charge on a curve that steepens near zero, as the pump's does
    def charge(lead):
        return 4e-15 + 0.8e-3 * lead if lead > -3.6e-12 else 4e-15 + 0.8e-3 * lead + 5e-3 * (lead + 3.6e-12)

    points = [(0.0, charge(0.0)), (-4e-12, charge(-4e-12))]
    for _ in range(LEAD_RUNS - 2):
        points.append((next_lead(points), charge(next_lead(points))))
    check(abs(points[-1][1]) < 0.02e-15, f"lead search ends {points[-1][1]:.3g} C from zero charge")
    near(next_lead([(0.0, 4e-15), (-4e-12, -1e-15)]), -3.2e-12, "secant lead")
    near(next_lead([(-4e-12, -1e-15), (0.0, 4e-15)]), -3.2e-12, "secant lead, points swapped")
    near(next_lead([(0.0, -2e-15), (4e-12, -1e-15)]), 8e-12, "secant lead ahead, before a bracket")
    raises(lambda: next_lead([(0.0, 4e-15), (-4e-12, 6e-15)]), "charge falling with the lead")
    raises(lambda: next_lead([(0.0, 4e-15)]), "one point")

    # pump devices by the nets of their channels, from schematic lines and
    # from extracted ones that rename them and swap drain and source
    schematic = """* pump
.subckt charge_pump vdd vss
XMpd    pd      pd      pdx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2
XRref   vr      vss     vss     sky130_fd_pr__res_high_po w=1.41 l=28.57
XMnd    nd      nd      ndx     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=2
XMpc    nd      pd      pcx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2
XMub    xp      pd      ubx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=14
XMsu    vctrl   up_gate xp      vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 m=2
XMdb    xn      nd      dbx     vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=14
XMbpd   pbias   pbias   vdd     vdd sky130_fd_pr__pfet_01v8 w=16 l=1
XCpd    pd      vdd     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xi_en   en      enb     vdd vss cp_inv
XRz     x       xz      vss     sky130_fd_pr__res_high_po w=1.41 l=3.1
.ends charge_pump
.subckt other vdd
XMz     xp      pd      ubx     vdd sky130_fd_pr__pfet_01v8 w=16 l=1
.ends other
"""
    members = entry_members(schematic)
    check(members == {"xcp.xmpd": "up", "xcp.xrref": "up", "xcp.xmnd": "down", "xcp.xmpc": "down",
                      "xcp.xmub": "out_up", "xcp.xmsu": "out_up", "xcp.xmdb": "out_down"}, f"members {members}")
    extracted = schematic.replace("XMdb    xn      nd      dbx", "X41 dbx nd\n+ xn").replace("XMpd", "X7")
    check(entry_members(extracted).get("xcp.x41") == "out_down", "renamed device, drain and source swapped")
    check(entry_members(extracted).get("xcp.x7") == "up", "renamed diode")
    raises(lambda: entry_members(schematic.replace("XMpc    nd      pd      pcx", "XMpc    nd      pd      xp")),
           "device on two entries' nets")
    raises(lambda: entry_members(schematic.replace("XMnd    nd      nd      ndx",
                                                   "XMnd    nx      nd      vss").replace(
                                                   "XMpc    nd      pd      pcx", "XMpc    nx      pd      vdd")),
           "entry with no device")
    raises(lambda: entry_members(""), "no charge_pump")
    segmented = schematic.replace("XRref   vr      vss", "XR1 vr n1").replace(
        ".ends charge_pump", "XR2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=10\n"
        "XR3 n2 vss vss sky130_fd_pr__res_high_po_1p41 l=10\n.ends charge_pump")
    grown = entry_members(segmented)
    check(grown.get("xcp.xr2") == "up" and grown.get("xcp.xr3") == "up", "segments of a resistor joined")
    check("xcp.xrz" not in grown, "a resistor on a capacitor's node stays out")

    # noise by device, grouped by the node it enters
    grid = [1e4, 1e6]
    names, columns = ["frequency"], [grid]
    for device in members:
        base = f"onoise.m.{device}.msky130_fd_pr__nfet_01v8"
        names += [base, base + ".1overf", base + ".id"]
        columns += [[3e-24, 1e-24], [2e-24, 0.5e-24], [1e-24, 0.5e-24]]
    names += ["onoise_r.xcp.xrz.rbody", "onoise_r.xcp.xrz.rbody_thermal"]
    columns += [[5e-24, 5e-24], [5e-24, 5e-24]]
    names += ["onoise_r.xcp.xrref.x0.rhead", "onoise_r.xcp.xrref.x0.rhead_thermal"]
    columns += [[1e-24, 1e-24], [1e-24, 1e-24]]
    counts = {name: list(members.values()).count(name) for name, *_ in PUMP_ENTRIES}
    names.append("onoise_spectrum")
    columns.append([3e-24 * sum(counts.values()) + 6e-24, 1e-24 * sum(counts.values()) + 6e-24])
    devices, total = device_noise(names, columns)
    check(devices["xcp.xrz"] == ([5e-24, 5e-24], [0.0, 0.0]), "resistor noise without flicker")
    body = ["onoise_r.xcp.xrz.rhead", "onoise_r.xcp.xrz.rhead_thermal"]
    both, _ = device_noise(names + body, columns + [[2e-24, 1e-24], [2e-24, 1e-24]])
    near(both["xcp.xrz"][0][0], 7e-24, "a resistor's body and heads add up")
    groups = entry_noise(devices, total, members)
    near(groups["down"][1][0], 2e-24 * counts["down"], "flicker of the down line")
    near(groups["up"][0][1], 0.5e-24 * counts["up"] + 1e-24, "white of the up line with a wrapped resistor")
    near(groups["other"][0][0], 5e-24, "the rest of the pump")
    kept = [k for k, name in enumerate(names) if ".xcp.xmdb." not in name]
    less = 3e-24, 1e-24
    short_names = [names[k] for k in kept]
    short_columns = [columns[k] for k in kept[:-1]] + [[t - d for t, d in zip(columns[-1], less)]]
    raises(lambda: entry_noise(*device_noise(short_names, short_columns), members), "entry device missing")
    short = list(columns)
    short[-1] = [2 * v for v in columns[-1]]
    raises(lambda: entry_noise(*device_noise(names, short), members), "devices short of the total")

    # scaling to lock: squared for narrow noise, once for the legs' thermal noise
    static = {"groups": groups, "transfers": {name: ([complex(-11.0, 0.0), complex(-11.0, -1.0)], complex(-11.0, -1.0))
                                              for name, *_ in PUMP_ENTRIES}}
    static["transfers"]["up"] = ([complex(0.04, 0.0), complex(-0.004, -0.4)], complex(-0.004, -0.4))
    locked = {name: 0.05 * abs(at_tone) * (1 if name != "down" else -1)
              for name, (_, at_tone) in static["transfers"].items()}
    scaled = locked_noise(static, locked, 0.028)
    down_white, down_flicker = groups["down"]
    near(scaled["down"][1], 0.05 ** 2 * (down_white[1] + down_flicker[1]), "down line scaled by the square")
    held = (abs(complex(-11.0, -1.0)) / 11.0) ** 2
    near(scaled["down"][0], held * 0.05 ** 2 * (down_white[0] + down_flicker[0]), "down line held below its tone")
    out_white, out_flicker = groups["out_up"]
    near(scaled["out_up"][1], 0.05 ** 2 * out_flicker[1] + 0.05 * out_white[1], "output thermal noise once")
    up_white, up_flicker = groups["up"]
    near(scaled["up"][0], (abs(complex(-0.004, -0.4)) / 0.04) ** 2 * 0.05 ** 2 * (up_white[0] + up_flicker[0]),
         "up line held at its tone over the null at DC")
    near(scaled["other"][0], 0.028 * 5e-24, "the rest scaled by the on-time")

    # rawfile and transfer readers
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "noise.raw")
        body = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
                "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n"
                "\t1\tonoise_spectrum\tvoltage^2-density\nValues:\n 0\t1.0e+04\n\t2.0e-20\n"
                " 1\t1.0e+06\n\t3.0e-22\n")
        with open(raw, "w") as out:
            out.write(body)
        read_names, read_columns = read_raw(raw)
        check(read_names == ["frequency", "onoise_spectrum"] and read_columns[1][1] == 3e-22, "rawfile read")
        with open(raw, "w") as out:
            out.write(body.replace("3.0e-22", "3.0e-2Z"))
        raises(lambda: read_raw(raw), "garbled rawfile")
        with open(raw, "w") as out:
            out.write(body.replace(" 1\t1.0e+06\n\t3.0e-22\n", ""))
        raises(lambda: read_raw(raw), "rawfile short of its points")
        raises(lambda: read_raw(os.path.join(folder, "none.raw")), "missing rawfile")
        path = os.path.join(folder, "grid_iup")
        with open(path, "w") as out:
            out.write(" 1.0e+04 4.5e-02 -4.1e-03\n 1.0e+06 -4.2e-03 -4.1e-01\n")
        check(read_transfer(path, [1e4, 1e6])[1] == complex(-4.2e-3, -0.41), "transfer read")
        raises(lambda: read_transfer(path, [1e4, 1e6, 1e8]), "transfer short of the grid")
        with open(path, "w") as out:
            out.write(" 1.0e+04 4.5e-02\n 1.0e+06 -4.2e-03 -4.1e-01\n")
        raises(lambda: read_transfer(path, [1e4, 1e6]), "transfer with a column missing")
        with open(path, "w") as out:
            out.write(" 1.0e+04 0 0\n 1.0e+06 -4.2e-03 -4.1e-01\n")
        raises(lambda: read_transfer(path, [1e4, 1e6]), "transfer of zero")

    # noise file
    pump = {"freqs": [1e4, 1e8], "locked": {group: [4e-22, 4e-25] for group in PUMP_GROUPS},
            "transfers": {name: (complex(0.03, 0.001), complex(1.0, 0.0)) for name, *_ in PUMP_ENTRIES}}
    text = format_noise(7, 0.9, 9, {"white": 2.5, "flicker": 600.0}, 0.028, pump)
    check("vco_white     2.500000e+00" in text and text.count("\npump_noise") == 2, "noise file records")
    check("pump_noise    1.000000e+04 4.000000e-22 4.000000e-22 4.000000e-22 4.000000e-22 4.000000e-22" in text,
          "pump record holds every group")
    raises(lambda: format_noise(7, 0.9, 9, {"white": 0.0, "flicker": 600.0}, 0.028, pump), "no white noise")
    raises(lambda: format_noise(7, 0.9, 9, {"white": 2.5, "flicker": 600.0}, 1.2, pump), "duty above 1")
    raises(lambda: format_noise(7, float("nan"), 9, {"white": 2.5, "flicker": 0.0}, 0.1, pump), "vtune nan")
    negative = dict(pump, locked=dict(pump["locked"], down=[-4e-22, 4e-25]))
    raises(lambda: format_noise(7, 0.9, 9, {"white": 2.5, "flicker": 600.0}, 0.028, negative), "negative group")

    for what in failures:
        print("FAIL " + what)
    print(f"noise_lib self-test: {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(self_test())
