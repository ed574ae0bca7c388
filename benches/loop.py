#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py   Closed loop in its two runs, and the model on a step
# ---------------------------------------------------------------------------
# The whole transistor loop can't settle from a phase step to 5 ps within
# 30 minutes a corner in CI. A settling run with a fitted oscillator and
# divider gives the settled filter and phase, and the transistor loop runs
# from there with its lane cells; its last cycles give the lock figures.
import sys
from pathlib import Path

import model_lib
import vco_lib
from loop_lib import (F_REF, F_TARGET, N_DIV, BenchError, Runs, band_row, best_gain, code_values, compare,
                      cut_wave, dynamics_at, edges, env, figures, meas, measure_log, offset_at, read_records,
                      read_trace, rms_error_pct, run_deck, scale_pump, trace_rows, tuning_fit, tuning_voltage,
                      vtune_network)

# ---------------------------------------------------------------------------
# Plan of the runs
# ---------------------------------------------------------------------------
# The transistor runs keep a 7 ps step: at 10 ps the trapezoidal tank runs
# 0.28 % slow and the locked offsets move by 2 ps, and at 8 ps the phase
# buffers stop the transient with timestep too small.
#
# A shorter run follows the same path up to its end, so the run lengths were
# judged on full runs' traces cut short, and each is kept (signoff sim of the
# loop bench at the three corners, schematic with div_quad extracted,
# 2026-12-24). At 28 locked cycles drift_ps is 1.84 ps against 1.48 ps at
# typical and 2.45 ps against 1.98 ps at fast, because the transistor loop is
# still moving toward its own offset. An 18-cycle step run refits to a
# bandwidth_fit_error_pct of 5.03 % against 4.97 % at typical and 2.77 %
# against 2.59 % at fast. A 0.5 us settling run gives a settling_lock_error_ps
# of 7.31 ps against 7.18 ps at typical, and a 32 ns open-loop run times one
# fb period fewer and reads the oscillator 131 kHz higher, 0.9 mV of start
# state.
LOOP_STEP      = "7p"              # transistor loop, timed at the detector inputs
SETTLE_STEP    = "20p"             # settling run, no oscillator in it; edges within 0.4 ps of 10p
PRE_STOP       = 40e-9             # open-loop run that times fb
FB_SETTLED     = 10e-9             # first compared fb edge; judged offsets within 0.11 ps of a start at 27 ns
START_LEAD     = 0.70e-9           # step run: reference leads the first compared fb edge
SETTLE_LEAD    = 0.0               # settling run starts aligned
SETTLE         = 0.6e-6            # settling run, from the first compared edge
LOCKED_CYCLES  = 30
STEP_CYCLES    = 20              # through zero and most of the undershoot; 20, 24 and 28 fit within 0.2 %
CORRECTION_CYCLES = 5              # step run cycles that show the correcting move
LAST_CYCLES    = 20                # judged cycles of the locked and settling runs
PERIOD         = 1 / F_REF
REF_HALF_RISE  = 50e-12            # pulse start to mid level
LOOP_CHARGE_POINTS = 3             # net charge at both window ends and mid control


# ---------------------------------------------------------------------------
# Block measurements and the logic's choice
# ---------------------------------------------------------------------------
def nearest_band(work, header, netlist, vdd):
    """Band nearest the target at mid control from one short map, and that map
    as {(band, vtune): freq_hz}."""
    _, mid, _ = model_lib.window(vdd)
    points = [{"band": band, "vtune": mid} for band in range(16)]
    freqs = vco_lib.tuning_map(str(work / "premap"), header, netlist, vdd, points)
    if len(freqs) != len(points):
        raise BenchError(f"{len(freqs)} frequencies for {len(points)} premap points")
    premap = {(band, mid): freqs[band] for band in range(16)}
    return model_lib.nearest_band(premap, mid), premap


def locking_params(work, header, netlist, vdd, corner, temp, band, known):
    """Parameter file with the one band mapped over the lock region and
    measured for the step, every other band at mid control alone."""
    return model_lib.write_params(str(work / "model"), header, netlist, vdd, corner, temp, bands=[band],
                                  lag_points=1, known=known, charge_points=LOOP_CHARGE_POINTS, others_mid=True)


def local_tuning(records, band, vctrl):
    """Quadratic fit of the band's map through the three points nearest vctrl."""
    points = sorted(((v, f) for b, v, f in records["tuning"] if int(b) == band),
                    key=lambda point: abs(point[0] - vctrl))[:3]
    return tuning_fit(points)


def local_load(records, vctrl):
    """vtune network fitted at the admittance voltage nearest vctrl."""
    nearest = min({row[0] for row in records["admittance"]}, key=lambda v: abs(v - vctrl))
    return vtune_network(records["admittance"], nearest)


def slope(tuning, vctrl):
    centre, (_, a1, a2) = tuning
    return a1 + 2 * a2 * (vctrl - centre)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def open_loop(work, vdd, band, trim, vctrl):
    """Frequency and fb edges with the detector held; lane pins as capacitances."""
    folder = work / "open_loop"
    values = {"vdd": vdd, **code_values(band, trim), "vctrl": vctrl, "vtune": vctrl, "vzero": vctrl,
              "ref_delay": 2e-9, "t_step": LOOP_STEP, "t_start": 0, "t_stop": PRE_STOP}
    run_deck("loop_open.sp", folder, values)
    fb = [t for t in edges(folder, "v(fb)", vdd) if t > FB_SETTLED]
    if len(fb) < 3:
        raise BenchError("fb does not run in the open-loop run")
    return N_DIV * (len(fb) - 1) / (fb[-1] - fb[0]), fb[0]


def settling_run(work, vdd, trim, tuning, dynamics, load, vctrl):
    """Fitted oscillator and divider, every other block on transistors, started aligned at the preset.

    Returns its figures, the filter's state one nanosecond before its last
    reference edge, and the offset of that edge.
    """
    folder = work / "settling"
    # the fitted divider's fb rises at every whole reference period; compare from the second
    first_ref = 2 * PERIOD - SETTLE_LEAD
    tstop = first_ref + SETTLE
    last_ref = first_ref + (round(SETTLE / PERIOD) - 1) * PERIOD
    centre, (a0, a1, a2) = tuning
    share, tau = dynamics
    if not (0 < share <= 1 and tau > 0):
        raise BenchError(f"tuning dynamics a = {share}, tau = {tau} s out of range")
    flat = load["r_b"] is None
    values = {"vdd": vdd, **{f"trim{bit}": (trim >> bit) & 1 for bit in range(4)}, "vctrl": vctrl,
              "ref_delay": first_ref - REF_HALF_RISE, "t_detector": first_ref - 3e-9,
              "f_offset": a0 - F_TARGET, "gain": a1, "curvature": a2, "centre": centre,
              "share": share, "r_slow": tau / 1e-12, "c_a": load["c_a"],
              "r_b": 1e3 if flat else load["r_b"], "c_b": 0 if flat else load["c_b"],
              "t_step": SETTLE_STEP, "t_start": first_ref - 2e-9, "t_stop": tstop, "t_state": last_ref - 1e-9}
    log = run_deck("loop_settling.sp", folder, values, whole=False)
    trace = work / "settling_trace.txt"
    result = figures(meas("phase", "--file", str(folder / "wave.dat"), "--ref", "v(ref)", "--fb", "v(fb)",
                          "--level", f"{vdd / 2}", "--last", f"{LAST_CYCLES}", "--trace", str(trace)),
                     "start_error_ps", "lock_error_ps", "drift_ps")
    state = {"vctrl": measure_log(log, "state_vctrl"), "vtune": measure_log(log, "state_vtune"),
             "vzero": measure_log(log, "state_zero"), "offset": offset_at(trace, last_ref, PERIOD / 4)}
    return result, state


def start_values(vdd, band, trim, state, first_ref):
    """Deck values shared by the two transistor loop runs."""
    return {"vdd": vdd, **code_values(band, trim), "vctrl": state["vctrl"], "vtune": state["vtune"],
            "vzero": state["vzero"], "ref_delay": (first_ref - REF_HALF_RISE) % PERIOD,
            "t_detector": first_ref - 3e-9, "t_step": LOOP_STEP, "t_start": first_ref - 2.5e-9}


def paired(trace, needed, run):
    rows = trace_rows(trace)
    if len(rows) < needed:
        raise BenchError(f"the {run} run paired {len(rows)} reference edges, {needed} needed")
    return rows


def locked_run(work, vdd, band, trim, state, first_fb):
    """Transistor loop with the real lane cells from the settled state, its last cycles judged."""
    folder = work / "locked"
    first_ref = first_fb - state["offset"]
    end = first_ref + LOCKED_CYCLES * PERIOD
    tstop = end + 1e-9
    judged = end - LAST_CYCLES * PERIOD
    values = {**start_values(vdd, band, trim, state, first_ref), "t_stop": tstop,
              "t_from": judged, "t_to": end}
    log = run_deck("loop_locked.sp", folder, values)
    wave = str(folder / "wave.dat")
    trace = work / "locked_trace.txt"
    phase = figures(meas("phase", "--file", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", f"{vdd / 2}",
                         "--last", f"{LAST_CYCLES}", "--trace", str(trace)),
                    "start_error_ps", "lock_error_ps", "mean_error_ps", "drift_ps")
    paired(trace, LOCKED_CYCLES + 1, "locked")
    count = figures(meas("count", "--file", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", f"{vdd / 2}",
                         "--clock", "v(xpll.outp)", "--minus", "v(xpll.outn)", "--clock-level", "0",
                         "--divide", f"{N_DIV}", "--from", f"{first_ref - PERIOD / 2:.6e}", "--to", f"{tstop:.6e}"),
                    "count_ok", "ref_edges", "fb_edges", "cycles_min", "cycles_max")
    power = -measure_log(log, "supply_current") * vdd * 1e3
    return phase, count, power


def step_run(work, vdd, band, trim, state, first_fb, gain_sign):
    """Phase step on transistors from the settled state, lane pins as capacitances; per-cycle trace."""
    folder = work / "step"
    first_ref = first_fb - START_LEAD
    tstop = first_ref + STEP_CYCLES * PERIOD + 1e-9
    run_deck("loop_step.sp", folder, {**start_values(vdd, band, trim, state, first_ref), "t_stop": tstop})
    wave = str(folder / "wave.dat")
    trace = work / "step_trace.txt"
    meas("phase", "--file", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", f"{vdd / 2}", "--last", "1",
         "--trace", str(trace))
    rows = paired(trace, STEP_CYCLES, "step")
    # Past its peak the control falls back to where it started, so the
    # correcting move is read over the first cycles alone.
    early = cut_wave(wave, folder / "early.dat", first_ref + CORRECTION_CYCLES * PERIOD + 1e-9)
    correction = figures(meas("correction", "--file", str(early), "--ref", "v(ref)", "--fb", "v(fb)",
                              "--level", f"{vdd / 2}", "--control", "v(vctrl)", "--gain", f"{gain_sign}"),
                         "correction_ok", "first_error_ps", "last_error_ps", "control_move_mv")
    return trace, rows[0][2], len(rows), correction


def fitted_bandwidth(work, params, band, trim, vctrl, lead, cycles, transistor):
    """Loop gain that makes loopsim's step best fit the transistor step, and the closed-loop bandwidths."""
    folder = work / "fit"
    folder.mkdir(exist_ok=True)
    text = Path(params).read_text()
    measured = read_trace(transistor)

    def model_step(gain, name):
        scaled = folder / f"{name}_params.txt"
        scaled.write_text(scale_pump(text, gain))
        trace = folder / f"{name}_trace.txt"
        model_lib.loopsim("step", str(scaled), ["first_error_ps"], "--band", f"{band}", "--trim", f"{trim}",
                          "--vctrl", f"{vctrl:.4f}", "--lead", f"{lead:.6e}", "--cycles", f"{cycles}",
                          "--out", str(trace))
        return scaled, trace

    def misfit(gain):
        _, trace = model_step(gain, "try")
        return rms_error_pct(measured, read_trace(trace), cycles)

    gain, residual = best_gain(misfit)
    bandwidths = {}
    for name, scale in (("model", 1.0), ("fitted", gain)):
        scaled, _ = model_step(scale, name)
        report = folder / f"{name}_analyse.txt"
        model_lib.loopsim("analyse", str(scaled), ["bw_min_mhz"], "--report", str(report))
        bandwidths[name] = band_row(report, band, vctrl)
    return gain, residual, bandwidths


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    temp = float(env("SIGNOFF_TEMP"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    runs = Runs(work)

    # block measurements at this corner, and the logic's band and trim
    nearest, premap = runs.run("premap", "16 bands at mid control, vco bench deck", 16 * vco_lib.T_STOP,
                               lambda: nearest_band(work, header, netlist, vdd))
    # Only the band nearest the target is mapped over the lock region and
    # measured for the step. The others keep their premap point, which is all
    # that loopsim's band search reads. The tuning step is taken at mid
    # control alone, against three points in the model bench.
    params = runs.run("params", f"parameter file, band {nearest} over the lock region, the others at mid "
                      f"control, tuning step, tap network and offset charge at the lock point, net charge at "
                      f"{LOOP_CHARGE_POINTS} points", 0,
                      lambda: locking_params(work, header, netlist, vdd, corner, temp, nearest, premap))
    pick = runs.run("coldstart", "loopsim cold start around the logic", 0,
                    lambda: model_lib.loopsim("coldstart", params, ["band", "trim", "vctrl_v", "lock_time_us"]))
    band, trim, model_vctrl = int(pick["band"]), int(pick["trim"]), pick["vctrl_v"]
    if band != nearest:
        raise BenchError(f"the logic kept band {band}, but band {nearest} was measured as the nearest")
    records = read_records(params)
    tuning = local_tuning(records, band, model_vctrl)
    load = local_load(records, model_vctrl)
    settle_vctrl = tuning_voltage(*tuning, F_TARGET)
    dynamics = dynamics_at(records["tuning_dynamics"], settle_vctrl)
    kvco = slope(tuning, settle_vctrl)
    note = (f"band {band}, trim {trim}, vctrl {model_vctrl:.4f} V (loopsim coldstart); "
            f"fit f = {tuning[1][0]:.6e} + {tuning[1][1]:.4e} dv + {tuning[1][2]:.4e} dv^2 about {tuning[0]:.4f} V, "
            f"target at {settle_vctrl:.4f} V, K_VCO {kvco / 1e6:.1f} MHz/V, a {dynamics[0]:.3f}, "
            f"tau {dynamics[1] * 1e9:.1f} ns; vtune load C_a {load['c_a']:.3e} F, "
            f"R_b {load['r_b'] or 0:.3e} ohm, C_b {load['c_b'] or 0:.3e} F")
    (work / "pick.txt").write_text(note + "\n")
    print(f"# {note}", file=sys.stderr)

    # settling run, fitted oscillator and divider
    settle, state = runs.run("settling", "fitted oscillator and divider, detector, pump, filter and bias on "
                             "transistors", 2 * PERIOD - SETTLE_LEAD + SETTLE,
                             lambda: settling_run(work, vdd, trim, tuning, dynamics, load, settle_vctrl))

    # transistor runs from the settled state, shifted for the transistor oscillator's own frequency
    f_open, fb_open = runs.run("open", "open loop with the detector held, transistors, lane pins", PRE_STOP,
                               lambda: open_loop(work, vdd, band, trim, settle_vctrl))
    shift = (F_TARGET - f_open) / kvco
    start = {**state, **{node: state[node] + shift for node in ("vctrl", "vtune", "vzero")}}
    first_fb = fb_open * f_open / F_TARGET
    print(f"# open loop: {f_open / 1e9:.6f} GHz at {settle_vctrl:.4f} V; settled state vctrl {state['vctrl']:.4f} V, "
          f"vtune {state['vtune']:.4f} V, zero node {state['vzero']:.4f} V, offset {state['offset'] * 1e12:.2f} ps, "
          f"shifted by {shift * 1e3:.2f} mV", file=sys.stderr)
    phase, count, power = runs.run(
        "locked", f"{LOCKED_CYCLES} reference cycles on transistors with the lane cells, from the settled state",
        first_fb - state["offset"] + LOCKED_CYCLES * PERIOD + 1e-9,
        lambda: locked_run(work, vdd, band, trim, start, first_fb))
    print(f"# locked run: {count['ref_edges']:.0f} ref and {count['fb_edges']:.0f} fb edges, "
          f"{count['cycles_min']:.0f} to {count['cycles_max']:.0f} oscillator cycles a fb period; first offset "
          f"{phase['start_error_ps']:.2f} ps (magnitude), mean {phase['mean_error_ps']:.2f} ps over the last "
          f"{LAST_CYCLES}", file=sys.stderr)

    # phase step on transistors and in the model
    transistor, lead, cycles, correction = runs.run(
        "step", "phase step on transistors from the settled state, lane pins",
        first_fb - START_LEAD + STEP_CYCLES * PERIOD + 1e-9,
        lambda: step_run(work, vdd, band, trim, start, first_fb, 1 if kvco > 0 else -1))
    print(f"# step run: offset {correction['first_error_ps']:.1f} ps to {correction['last_error_ps']:.1f} ps, "
          f"vctrl moved {correction['control_move_mv']:.2f} mV", file=sys.stderr)
    model = work / "model_step_trace.txt"
    model_lib.loopsim("step", params, ["first_error_ps"], "--band", f"{band}", "--trim", f"{trim}",
                      "--vctrl", f"{model_vctrl:.4f}", "--lead", f"{lead:.6e}", "--cycles", f"{cycles}",
                      "--out", str(model))
    agreement = figures(compare(transistor, model, cycles), "model_error_pct")
    gain, residual, bandwidths = runs.run(
        "fit", "loopsim steps with the pump scaled, fitted to the transistor step", 0,
        lambda: fitted_bandwidth(work, params, band, trim, model_vctrl, lead, cycles, transistor))
    fitted, modelled = bandwidths["fitted"], bandwidths["model"]
    fit_error = (fitted["bw3db_mhz"] / modelled["bw3db_mhz"] - 1) * 100
    print(f"# fit: loop gain {gain:.3f} of the model's, rms misfit {residual:.2f} %, band {band}: closed-loop "
          f"-3 dB {fitted['bw3db_mhz']:.3f} MHz against the model's {modelled['bw3db_mhz']:.3f} MHz, "
          f"open-loop {fitted['bw_mhz']:.3f} MHz against {modelled['bw_mhz']:.3f} MHz", file=sys.stderr)

    runs.figures(f"locked (transistors, lane cells, last {LAST_CYCLES} of {LOCKED_CYCLES} cycles)",
                 ["lock_error_ps", "drift_ps", "power_mw", "count_ok"])
    print(f"lock_error_ps = {phase['lock_error_ps']:.2f}")
    print(f"drift_ps = {phase['drift_ps']:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"count_ok = {count['count_ok']:.0f}")
    runs.figures(f"step (transistors, lane pins, correction over its first {CORRECTION_CYCLES} cycles)",
                 ["start_error_ps", "correction_ok", "model_error_pct (against loopsim step)"])
    print(f"start_error_ps = {abs(lead) * 1e12:.2f}")
    print(f"correction_ok = {correction['correction_ok']:.0f}")
    print(f"model_error_pct = {agreement['model_error_pct']:.2f}")
    runs.figures("settling (fitted oscillator and divider)",
                 ["settling_lock_error_ps", "settling_start_error_ps", "settling_drift_ps"])
    print(f"settling_lock_error_ps = {settle['lock_error_ps']:.2f}")
    print(f"settling_start_error_ps = {settle['start_error_ps']:.2f}")
    print(f"settling_drift_ps = {settle['drift_ps']:.2f}")
    runs.figures("fit", ["bw3db_fit_mhz, bw3db_model_mhz, bw_fit_mhz, bw_model_mhz, loop_gain_fit, "
                         "bandwidth_fit_error_pct (step run against loopsim)"])
    print(f"bw3db_fit_mhz = {fitted['bw3db_mhz']:.4g}")
    print(f"bw3db_model_mhz = {modelled['bw3db_mhz']:.4g}")
    print(f"bw_fit_mhz = {fitted['bw_mhz']:.4g}")
    print(f"bw_model_mhz = {modelled['bw_mhz']:.4g}")
    print(f"loop_gain_fit = {gain:.4g}")
    print(f"bandwidth_fit_error_pct = {fit_error:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, vco_lib.BenchError, model_lib.BenchError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
