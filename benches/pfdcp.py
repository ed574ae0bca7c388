#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfdcp.py  --  detector and pump testbench, offset, spur and loop
# ----------------------------------------------------------------------------
"""Sign-off testbench of the detector and pump (command bench pfdcp, and pfdloop with loop)."""

import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pfdcp_lib  # noqa: E402
import vco_lib  # noqa: E402

WINDOW_MARGIN = 0.45
NAMES         = ("low", "mid", "high")
MIN_SLOPE     = 300e-6       # C/s, the charge line's slope is I_CP, 450 to 930 uA at tt
MAX_SLOPE     = 1.5e-3
GUESS_SLOPE   = 700e-6       # C/s, I_CP at trim 8 and typical
Q_TOLERANCE   = 0.5e-15      # net charge a cycle of the last steady run, 0.7 ps at 700 uA
Q_SHARE       = 0.01         # or this share of the charge with aligned edges, if more
MAX_STEADY    = 4
RAIL_MARGIN   = 0.1          # V, vtune this near a rail is not held

# The detector's delay run is shorter and coarser than pump_lib's default of
# five cycles at a 10 ps limit. The last three of four cycles read the delay
# within 0.002 ps of the last three of five, and a 40 ps limit moved it by at
# most 2.3 ps of the 4.27 ns loop delay, under 0.003 deg of phase margin, at
# -40, 27 and 125 C (pfdcp and pfdloop benches at typical, schematic with
# div_quad extracted, 2026-12-24).
DETECTOR_CYCLES   = 4
DETECTOR_MAX_STEP = 40e-12

# The pump's current ramps run at a 100 ns step limit, not pump_lib's 10 ns,
# which moved every current of every trim by less than 0.03 % (pump bench at
# typical and fast, schematic, 2026-12-24).
CURRENT_STEP      = 100e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def window(vdd):
    low, high = WINDOW_MARGIN, round(vdd - WINDOW_MARGIN, 4)
    return [low, round((low + high) / 2, 4), high]


def lock_search(run_dir, header, netlist, vdd, temp, corner, own):
    """Locking band and its 4.0 GHz point and K_VCO at one temperature.

    corner holds the band, band frequencies and mid-control K_VCO found at
    the corner's own temperature. own is true at that temperature, where
    they are reused as measured, and elsewhere they only seed the searches.
    """
    tag = vco_lib.temperature_tag(temp)
    folder = os.path.join(run_dir, f"loop_{tag}")
    low, mid, high = window(vdd)
    if own:
        band, freqs = corner["band"], corner["freqs"]
        known = (mid, freqs[band], corner["kvco"])
    else:
        # The corner's band first, then a code at a time toward the target
        header = vco_lib.temperature_header(folder, header, temp)
        band, freqs = pfdcp_lib.locking_band(os.path.join(folder, "premap"), header, netlist, vdd, mid,
                                             [corner["band"]])
        known = None
    start = mid + (pfdcp_lib.F_TARGET - freqs[band]) / corner["kvco"]

    vtune, kvco, _, rounds = pfdcp_lib.lock_gain(os.path.join(folder, "lock"), header, netlist, vdd, band,
                                                 low, high, start, known)
    vco_lib.check_temperature(folder, temp)
    return {"temp": temp, "tag": tag, "header": header, "band": band, "freqs": freqs, "freq": freqs[band],
            "vtune": vtune, "kvco": kvco, "rounds": len(rounds)}


def held_search(run_dir, netlist, vdd, start, end):
    """4.0 GHz point of the band found at one temperature, held to another.

    start and end are lock_search's results at the two temperatures. Where
    the end temperature finds the same band its loop is the held one, and
    nothing runs. Otherwise the held band's 4.0 GHz point and K_VCO are
    measured at the end temperature. Returns reach False where the band
    cannot reach 4.0 GHz inside the control window.
    """
    band = start["band"]
    held = {"tag": pfdcp_lib.swing_tag(start["temp"], end["temp"]), "first": start["temp"],
            "last": end["temp"], "band": band, "reach": True, "reused": band == end["band"]}
    if held["reused"]:
        return held

    folder = os.path.join(run_dir, f"held_{held['tag']}")
    low, mid, high = window(vdd)
    seed = pfdcp_lib.held_seed(band, start["freqs"], end["freqs"])
    guess = mid + (pfdcp_lib.F_TARGET - seed) / end["kvco"]
    try:
        held["vtune"], held["kvco"], _, _ = pfdcp_lib.lock_gain(os.path.join(folder, "lock"), end["header"],
                                                                netlist, vdd, band, low, high, guess)
    except pfdcp_lib.OutOfWindow as error:
        held.update({"reach": False, "edge": error.edge, "edge_freq": error.freq})
    vco_lib.check_temperature(folder, end["temp"])
    return held


def loop_runs(run_dir, header, netlist, vdd, trim, loops, swings):
    """Loaded filter, pump currents and detector delay of every loop and held band.

    Each kind of run takes one process over every temperature, and loops and
    swings gain crossover, margin, currents and delay in place.
    """
    measured = [held for held in swings if held["reach"] and not held["reused"]]
    cases = ([(loop["temp"], loop["band"], loop["vtune"]) for loop in loops]
             + [(held["last"], held["band"], held["vtune"]) for held in measured])
    tables = pfdcp_lib.filter_impedances(os.path.join(run_dir, "filter"), header, netlist, vdd, cases)
    currents = pfdcp_lib.pump_lib.pump_currents_at(os.path.join(run_dir, "pump"), header, netlist, vdd,
                                                   [(temp, [vtune]) for temp, _, vtune in cases], [trim],
                                                   CURRENT_STEP)
    timing = pfdcp_lib.pump_lib.detector_timings(os.path.join(run_dir, "detector"), header, netlist, vdd, trim,
                                                 [loop["temp"] for loop in loops], DETECTOR_CYCLES,
                                                 DETECTOR_MAX_STEP)
    by_temp = {loop["temp"]: loop for loop in loops}
    for entry, table, current, (temp, _, vtune) in zip(loops + measured, tables, currents, cases):
        up, down = current[(trim, vtune)]
        # Detector delay as loopsim takes it: half a period of sampling and the pins to the pump
        delay = pfdcp_lib.T_REF / 2 + timing[temp]["pfd_delay_s"]
        icp = (up + down) / 2
        crossover, margin = pfdcp_lib.loop_figures(table, entry["kvco"], icp, delay)
        entry.update({"up": up, "down": down, "icp": icp, "delay": delay, "crossover": crossover,
                      "margin": margin})
    for held in swings:
        if held["reused"]:
            end = by_temp[held["last"]]
            held.update({key: end[key] for key in ("vtune", "kvco", "up", "down", "icp", "delay", "crossover",
                                                    "margin")})


def loop_part(run_dir, header, netlist, vdd, corner_temp, band, freqs, trim, notes, start):
    """Closed-form loops and held bands, the bench's second part (pfdloop)."""
    points = window(vdd)

    # Mid-control K_VCO read as the first part reads it, which seeds the
    # corner's own lock point
    gains, _, _ = pfdcp_lib.gain_and_load(os.path.join(run_dir, "oscillator"), header, netlist, vdd, band,
                                          [points[1]])
    notes.append(f"mid {points[1]} V: K_VCO {gains[points[1]] / 1e6:.1f} MHz/V")
    log(notes[-1] + f", {time.time() - start:.0f} s")
    if gains[points[1]] <= 0:
        raise pfdcp_lib.BenchError(f"K_VCO {gains[points[1]]:.3e} Hz/V at {points[1]} V")

    # ========================================================================
    # Closed-form loop at both temperature ends and the corner's own
    # ========================================================================
    # Every temperature finds its own locking band and 4.0 GHz point, K_VCO
    # there, the pump's DC current at the logic's trim, the detector's delay
    # and the filter's transimpedance loaded by the oscillator's vtune input.
    corner = {"band": band, "freqs": freqs, "kvco": gains[points[1]]}
    loops = [lock_search(run_dir, header, netlist, vdd, temp, corner, temp == corner_temp)
             for temp in sorted(set(pfdcp_lib.LOOP_TEMPS) | {corner_temp})]
    by_temp = {loop["temp"]: loop for loop in loops}
    swings = [held_search(run_dir, netlist, vdd, by_temp[first], by_temp[last])
              for first, last in pfdcp_lib.SWINGS]
    log(f"lock points done in {time.time() - start:.0f} s")
    loop_runs(run_dir, header, netlist, vdd, trim, loops, swings)
    for loop in loops:
        temp = loop["temp"]
        notes.append(f"loop at {temp:g} C: band {loop['band']} ({loop['freq'] / 1e9:.4f} GHz at {points[1]} V), "
                     f"4.0 GHz at {loop['vtune']:.4f} V, K_VCO {loop['kvco'] / 1e6:.1f} MHz/V, I_CP "
                     f"{loop['icp'] * 1e6:.1f} uA (up {loop['up'] * 1e6:.1f}, down {loop['down'] * 1e6:.1f}), "
                     f"delay {loop['delay'] * 1e9:.3f} ns, crossover {loop['crossover'] / 1e6:.3f} MHz, "
                     f"phase margin {loop['margin']:.2f} deg")
        log(notes[-1] + f", {time.time() - start:.0f} s")

    # ========================================================================
    # Held band after a temperature swing
    # ========================================================================
    # The band found at the first temperature is held to the second with the
    # trim applied at the first, which the logic keeps while locked.
    for held in swings:
        first, last = held["first"], held["last"]
        where = f"held band {held['band']} from {first:g} to {last:g} C"
        if not held["reach"]:
            notes.append(f"{where}: cannot reach 4.0 GHz inside {points[0]}..{points[2]} V, "
                         f"{held['edge_freq'] / 1e9:.4f} GHz at {held['edge']} V; the loop must relock there, "
                         "which pll_ctrl does on loss of lock, at once with auto_relock and after the "
                         "acquisition time-out without it, and raises fail if that search times out as well")
        else:
            notes.append(f"{where}: 4.0 GHz at {held['vtune']:.4f} V, K_VCO {held['kvco'] / 1e6:.1f} MHz/V, "
                         f"I_CP {held['icp'] * 1e6:.1f} uA (up {held['up'] * 1e6:.1f}, down "
                         f"{held['down'] * 1e6:.1f}), crossover {held['crossover'] / 1e6:.3f} MHz, phase margin "
                         f"{held['margin']:.2f} deg" + (" (the band found there)" if held["reused"] else ""))
        log(notes[-1] + f", {time.time() - start:.0f} s")
    held_lines = pfdcp_lib.held_figures(swings)
    with open(os.path.join(run_dir, "summary.txt"), "w") as summary:
        summary.write("\n".join(notes) + "\n")
    log(f"done in {time.time() - start:.0f} s")

    print(f"band = {band}")
    print(f"trim = {trim}")
    # One crossover and one margin for each temperature, every one judged
    for loop in loops:
        print(f"crossover_mhz = {loop['crossover'] / 1e6:.4f}")
        print(f"phase_margin_deg = {loop['margin']:.3f}")
    for loop in loops:
        tag = loop["tag"]
        print(f"crossover_{tag}_mhz = {loop['crossover'] / 1e6:.4f}")
        print(f"phase_margin_{tag}_deg = {loop['margin']:.3f}")
        print(f"loop_band_{tag} = {loop['band']}")
        print(f"lock_vtune_{tag}_v = {loop['vtune']:.4f}")
        print(f"lock_kvco_{tag}_mhz_per_v = {loop['kvco'] / 1e6:.2f}")
        print(f"lock_icp_{tag}_ua = {loop['icp'] * 1e6:.2f}")
        print(f"loop_delay_{tag}_ns = {loop['delay'] * 1e9:.4f}")

    # One held crossover and margin for each swing that reaches 4.0 GHz
    for line in held_lines:
        print(line)
    return 0


def main(part):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()
    pfdcp_lib.self_test()
    points = window(vdd)
    notes = []

    # ========================================================================
    # Band, trim, K_VCO and vtune load
    # ========================================================================
    # The band is the one that runs nearest 4.0 GHz at mid control at this
    # corner, where the band search leaves the loop. The trim is the reset
    # table's entry that pll_ctrl applies, the one for the band whose typical
    # count is nearest the target, so it is the same at every corner.
    band, freqs = pfdcp_lib.locking_band(os.path.join(run_dir, "premap"), header, netlist, vdd, points[1])
    with open(pfdcp_lib.DEFAULTS) as defaults, open(pfdcp_lib.REGISTERS) as registers:
        entry, trim = pfdcp_lib.logic_trim(defaults.read(), registers.read())
    notes.append(f"band {band} ({freqs[band] / 1e9:.4f} GHz at {points[1]} V), trim {trim} (entry {entry} "
                 "of the reset table); bands at mid control " + ", ".join(
                     f"{b} {f / 1e9:.4f}" for b, f in sorted(freqs.items())) + " GHz")
    log(notes[-1] + f", {time.time() - start:.0f} s")
    if part == "loop":
        return loop_part(run_dir, header, netlist, vdd, corner_temp, band, freqs, trim, notes, start)

    gains, networks, rows = pfdcp_lib.gain_and_load(os.path.join(run_dir, "oscillator"), header, netlist,
                                                    vdd, band, points)
    with open(os.path.join(run_dir, "admittance.txt"), "w") as table:
        table.write("# vtune_v freq_hz conductance_s capacitance_f\n")
        for row in rows:
            table.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    for name, vtune in zip(NAMES, points):
        network = networks[vtune]
        measured = [c for v, f, g, c in rows if v == vtune and f == pfdcp_lib.F_REF][0]
        fitted = pfdcp_lib.network_capacitance(network, pfdcp_lib.F_REF)
        notes.append(f"{name} {vtune} V: K_VCO {gains[vtune] / 1e6:.1f} MHz/V, vtune load C_a "
                     f"{network['c_a']:.3e} F, R_b {network['r_b'] or 0:.3e} ohm, C_b {network['c_b'] or 0:.3e} F "
                     f"({fitted / measured - 1:+.1%} against the .ac reading at f_ref)")
        log(notes[-1])
        if gains[vtune] <= 0:
            raise pfdcp_lib.BenchError(f"K_VCO {gains[vtune]:.3e} Hz/V at {vtune} V")
    log(f"oscillator done in {time.time() - start:.0f} s")

    # ========================================================================
    # Offset search
    # ========================================================================
    # One run holds each copy at a first offset for three edges and at a second
    # for three; the last cycle of each gives a point of the charge line.
    wave_names = [f"{kind}{tag})" for tag in range(len(points)) for kind in ("i(vm", "v(vtune", "v(ref", "v(fb")]
    split, edges, step = pfdcp_lib.SEARCH_SPLIT, pfdcp_lib.SEARCH_EDGES, pfdcp_lib.SEARCH_STEP
    search = [0.0] * split + [step] * (edges - split)
    copies = [(vtune, search, networks[vtune]) for vtune in points]
    wave, t_stop = pfdcp_lib.pump_run(os.path.join(run_dir, "pump"), "search", header, netlist, vdd, trim, copies)
    times, waves = pfdcp_lib.read_wave(wave, wave_names, t_stop)
    pfdcp_lib.check_start(points, [waves[f"v(vtune{tag})"][0] for tag in range(len(points))])
    slopes, offsets, lines, tolerance, staircase = {}, {}, {}, {}, {}
    for tag, vtune in enumerate(points):
        charges = {edge: pfdcp_lib.cycle_charge(times, waves[f"i(vm{tag})"], edge) for edge in range(1, edges)}
        lines[vtune] = [(search[split - 1], charges[split - 1]), (search[-1], charges[edges - 1])]
        tolerance[vtune] = max(Q_TOLERANCE, Q_SHARE * abs(charges[split - 1]))

        # vtune's f_ref part per unit of net charge, from the aligned edges
        aligned = [charges[edge] for edge in range(1, split)]
        amplitude, _ = pfdcp_lib.spur(wave, f"v(vtune{tag})", pfdcp_lib.T_FIRST + 0.5 * pfdcp_lib.T_REF,
                                      split - 1, gains[vtune])
        staircase[vtune] = amplitude / max(abs(sum(aligned) / len(aligned)), 1e-18)
        slopes[vtune] = (lines[vtune][1][1] - lines[vtune][0][1]) / (lines[vtune][1][0] - lines[vtune][0][0])
        # A large net charge moves vctrl within the run, and the slope is then
        # replaced by a typical pump current for the first step.
        if not MIN_SLOPE < slopes[vtune] < MAX_SLOPE:
            log(f"search {vtune:.3f} V: slope {slopes[vtune]:.3e} C/s is not a pump current, "
                f"{GUESS_SLOPE * 1e6:.0f} uA taken")
            slopes[vtune] = GUESS_SLOPE
            lines[vtune] = lines[vtune][:1]
        offsets[vtune] = pfdcp_lib.next_offset(lines[vtune], slopes[vtune])
        log(f"search {vtune:.3f} V: net charge " + " ".join(f"{q * 1e15:+.3f}" for q in charges.values())
            + f" fC, slope {slopes[vtune] * 1e6:.1f} uA, next {offsets[vtune] * 1e12:+.3f} ps")
    log(f"search done in {time.time() - start:.0f} s")

    # ========================================================================
    # Steady runs at the zero-charge offset
    # ========================================================================
    # Edge 0 stays aligned so that a large offset still leaves the first
    # feedback edge inside the run; the charge is read over the last cycles.
    final = None
    last = range(pfdcp_lib.STEADY_EDGES - pfdcp_lib.STEADY_LAST, pfdcp_lib.STEADY_EDGES)
    for run in range(MAX_STEADY):
        copies = [(vtune, [0.0] + [offsets[vtune]] * (pfdcp_lib.STEADY_EDGES - 1), networks[vtune])
                  for vtune in points]
        wave, t_stop = pfdcp_lib.pump_run(os.path.join(run_dir, "pump"), f"steady_{run}", header, netlist,
                                          vdd, trim, copies)
        times, waves = pfdcp_lib.read_wave(wave, wave_names, t_stop)
        pfdcp_lib.check_start(points, [waves[f"v(vtune{tag})"][0] for tag in range(len(points))])
        result = {}
        for tag, vtune in enumerate(points):
            charges = [pfdcp_lib.cycle_charge(times, waves[f"i(vm{tag})"], edge) for edge in last]
            pins = [pfdcp_lib.pin_offset(times, waves[f"v(ref{tag})"], waves[f"v(fb{tag})"], vdd / 2, edge)
                    for edge in last]
            charge = sum(charges) / len(charges)
            pin = sum(pins) / len(pins)
            held = [v for t, v in zip(times, waves[f"v(vtune{tag})"]) if t >= pfdcp_lib.T_FIRST + (last[0] - 0.5) *
                    pfdcp_lib.T_REF]
            if min(held) < RAIL_MARGIN or max(held) > vdd - RAIL_MARGIN:
                raise pfdcp_lib.BenchError(f"vtune set to {vtune} V ran to {min(held):.3f}..{max(held):.3f} V, "
                                           "the pump does not hold it")
            result[vtune] = {"charge": charge, "pin": pin, "offset": pin - charge / slopes[vtune]}
            lines[vtune].append((offsets[vtune], charge))
            log(f"steady {run} {vtune:.3f} V: fb {offsets[vtune] * 1e12:+.3f} ps at the source, "
                f"{pin * 1e12:+.3f} ps at the pins, net charge " + " ".join(f"{q * 1e15:+.3f}" for q in charges)
                + " fC")
        log(f"steady {run} done in {time.time() - start:.0f} s")
        if all(abs(result[vtune]["charge"]) < tolerance[vtune] for vtune in points):
            final = (wave, result)
            break
        for vtune in points:
            offsets[vtune] = pfdcp_lib.next_offset(lines[vtune], slopes[vtune])
    if final is None:
        raise pfdcp_lib.BenchError(f"net charge not within tolerance after {MAX_STEADY} steady runs")

    # ========================================================================
    # Ripple and reference sideband
    # ========================================================================
    # Narrowband FM from vtune's component at f_ref alone, harmonics left out:
    # beta = K_VCO * A1 / f_ref, level 20 log10(beta / 2). K_VCO is the static
    # slope, although the varactor gates follow vtune at f_ref only in part.
    # A residual net charge adds a staircase to vtune whose f_ref part counts
    # in A1, which is why the steady runs first bring it under 0.5 fC, or
    # under 1 % of the charge with aligned edges where a leak makes that large.
    wave, result = final
    fft_start = pfdcp_lib.T_FIRST + (pfdcp_lib.STEADY_EDGES - 0.5 - pfdcp_lib.FFT_PERIODS) * pfdcp_lib.T_REF
    figures = {}
    for tag, (name, vtune) in enumerate(zip(NAMES, points)):
        amplitude, level = pfdcp_lib.spur(wave, f"v(vtune{tag})", fft_start, pfdcp_lib.FFT_PERIODS, gains[vtune])
        floor = staircase[vtune] * abs(result[vtune]["charge"])
        figures[name] = {"spur": level, "ripple": amplitude, "offset": result[vtune]["offset"],
                         "charge": result[vtune]["charge"], "kvco": gains[vtune], "floor": floor}
        notes.append(f"{name} {vtune} V: static offset {result[vtune]['offset'] * 1e12:+.2f} ps, net charge "
                     f"{result[vtune]['charge'] * 1e15:+.3f} fC, vtune A1 {amplitude * 1e6:.2f} uV "
                     f"(about {floor * 1e6:.2f} uV of it from the residual charge), sideband {level:.1f} dBc")
        log(notes[-1])

    with open(os.path.join(run_dir, "summary.txt"), "w") as summary:
        summary.write("\n".join(notes) + "\n")
    log(f"done in {time.time() - start:.0f} s")

    # ========================================================================
    # Figures
    # ========================================================================
    spur = pfdcp_lib.highest(f["spur"] for f in figures.values())
    offset = pfdcp_lib.pump_lib.largest_magnitude(f["offset"] for f in figures.values())
    print(f"spur_dbc = {spur:.2f}")
    print(f"static_phase_error_ps = {offset * 1e12:.2f}")
    for name, f in figures.items():
        print(f"spur_{name}_dbc = {f['spur']:.2f}")
        print(f"offset_{name}_ps = {f['offset'] * 1e12:.3f}")
        print(f"ripple_{name}_uv = {f['ripple'] * 1e6:.3f}")
        print(f"residual_ripple_{name}_uv = {f['floor'] * 1e6:.3f}")
        print(f"charge_{name}_fc = {f['charge'] * 1e15:.4f}")
        print(f"kvco_{name}_mhz_per_v = {f['kvco'] / 1e6:.2f}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["loop"]):
            raise pfdcp_lib.BenchError(f"unknown part {' '.join(sys.argv[1:])}, none or loop expected")
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "pump"))
    except (pfdcp_lib.BenchError, pfdcp_lib.pump_lib.PumpError, vco_lib.BenchError, AssertionError, KeyError,
            ValueError, OSError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
