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
    for model in vco_lib.junction_models(netlist):
        lines.append(f"altermod {model} rs = 0")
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
    for model in vco_lib.junction_models(netlist):
        lines.append(f"altermod {model} rs = 0")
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
# Pump output noise with both sources on
# ============================================================================
def pump_noise_deck(header, netlist, run_dir, vdd, trim, vctrl, out_path):
    """Pump at the locking trim with up and dn both held on and vctrl held;
    the current into the holding source read as a voltage for .noise."""
    deck = wrap(lambda: pump_lib.head("pump output noise with both sources on", header, netlist, run_dir))
    deck = deck.replace(f".option {pump_lib.SIM_OPTIONS}", ".option method=gear")
    deck += f"""* supplies, the bench buffers run from vdd_tb
Vdd      vdd      0        {vdd}
Vtb      vdd_tb   0        {vdd}

{wrap(lambda: pump_lib.codes(vdd, trim))}* switch drivers of the detector's output size, both on
Vup      up_s     0        {vdd}
Vdn      dn_s     0        {vdd}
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

* pump with vctrl held, its output current read as a voltage
{pump_lib.bias_block("")}Xcp      vdd 0 en preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl charge_pump
Vhold    vctrl    0        dc {vctrl:.4f} ac 1
Hsense   sense    0        Vhold 1

.control
set num_threads=1
set wr_singlescale
option numdgt=7
noise v(sense) vhold dec {PUMP_PER_DECADE} {PUMP_NOISE_LOW:g} {PUMP_NOISE_HIGH:g}
setplot previous
wrdata {out_path} onoise_spectrum
.endc
.end
"""
    return deck


def measure_pump_noise(run_dir, header, netlist, vdd, trim, vctrl):
    """[(freq, A^2/Hz)] of the pump's output current with both sources on."""
    os.makedirs(run_dir, exist_ok=True)
    out_path = os.path.join(run_dir, "pump_noise.txt")
    if os.path.exists(out_path):
        os.remove(out_path)
    deck_path = os.path.join(run_dir, "pump_noise.cir")
    with open(deck_path, "w") as out:
        out.write(pump_noise_deck(header, netlist, run_dir, vdd, trim, vctrl, out_path))
    wrap(lambda: pump_lib.run_ngspice(deck_path))
    freqs, (density,) = read_waves(out_path, 1)
    decades = math.log10(PUMP_NOISE_HIGH / PUMP_NOISE_LOW)
    if len(freqs) != int(round(decades * PUMP_PER_DECADE)) + 1:
        raise NoiseError(f"{out_path} holds {len(freqs)} frequencies")
    if min(density) <= 0:
        raise NoiseError(f"{out_path} holds a density of zero or less")
    return [(f, d * d) for f, d in zip(freqs, density)]


# ============================================================================
# Noise file for loopsim jitter
# ============================================================================
def format_noise(band, vtune, trim, oscillator, duty, pump):
    """The records loopsim jitter reads."""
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
             "", "# share of the reference period with both pump sources on",
             f"pump_duty     {values[3]:.6e}",
             "", "# freq_hz a2_per_hz, both sources on"]
    for freq, density in pump:
        lines.append(f"pump_noise    {number(freq, 'pump frequency'):.6e} {number(density, 'pump density'):.6e}")
    return "\n".join(lines) + "\n"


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

    # noise file
    pump = [(1e4, 4e-19), (1e8, 4e-22)]
    text = format_noise(7, 0.9, 9, {"white": 2.5, "flicker": 600.0}, 0.028, pump)
    check("vco_white     2.500000e+00" in text and text.count("pump_noise") == 2, "noise file records")
    raises(lambda: format_noise(7, 0.9, 9, {"white": 0.0, "flicker": 600.0}, 0.028, pump), "no white noise")
    raises(lambda: format_noise(7, 0.9, 9, {"white": 2.5, "flicker": 600.0}, 1.2, pump), "duty above 1")
    raises(lambda: format_noise(7, float("nan"), 9, {"white": 2.5, "flicker": 0.0}, 0.1, pump), "vtune nan")

    for what in failures:
        print("FAIL " + what)
    print(f"noise_lib self-test: {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(self_test())
