#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py   Closed loop in its two runs, and the model on a step
# ---------------------------------------------------------------------------
# The whole transistor loop can't settle to 5 ps within 30 minutes a corner
# in CI, so this is the two-run form: a settling run with a fitted oscillator
# and divider, and ten reference cycles on transistors started in lock.
import sys
from pathlib import Path

import model_lib
import vco_lib
from loop_lib import (F_REF, F_TARGET, N_DIV, BenchError, Runs, band_row, best_gain, codes_for, compare,
                      dynamics_at, edges, env, figures, meas, measure_log, ngspice, read_records, read_trace,
                      rms_error_pct, scale_pump, tuning_fit, tuning_voltage, vtune_network, write_deck,
                      write_settling_deck)

# ---------------------------------------------------------------------------
# Plan of the runs
# ---------------------------------------------------------------------------
LOOP_STEP      = "7p"              # transistor loop, timed at the detector inputs
SETTLE_STEP    = "20p"             # settling run, no oscillator in it; edges within 0.4 ps of 10p
PRE_STOP       = 40e-9             # open-loop run that times fb
START_LEAD     = 0.70e-9           # reference leads the first compared fb edge
SETTLE         = 1.2e-6            # settling run, from the first compared edge
LOCKED_LEAD    = 0.10e-9           # deliberate offset of the locked run
LOCKED_CYCLES  = 10
STEP_CYCLES    = 28
LAST_CYCLES    = 20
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
    """Frequency and first fb edge with the detector held; lane pins as capacitances."""
    folder = work / "open_loop"
    folder.mkdir(exist_ok=True)
    write_deck(folder, "SWARQ open loop, detector held", vdd=vdd, codes=codes_for(band, trim), vctrl=vctrl,
               ref_delay=2e-9, saves=["v(fb)", "v(ref)"], lanes="pins",
               analyses=[f"tran {LOOP_STEP} {PRE_STOP:.6e} 0 {LOOP_STEP}", "wrdata wave.dat v(fb) v(ref)"])
    ngspice(folder)
    fb = [t for t in edges(folder, "v(fb)", vdd) if t > 12e-9]
    if len(fb) < 3:
        raise BenchError("fb does not run in the open-loop run")
    return N_DIV * (len(fb) - 1) / (fb[-1] - fb[0]), fb[1]


def settling_run(work, vdd, trim, tuning, dynamics, load, vctrl):
    """Fitted oscillator and divider, every other block on transistors, from the phase step."""
    folder = work / "settling"
    folder.mkdir(exist_ok=True)
    # the fitted divider's fb rises at every whole reference period; compare from the second
    first_ref = 2 * PERIOD - START_LEAD
    tstop = first_ref + SETTLE
    write_settling_deck(folder, "SWARQ settling run, fitted oscillator and divider", vdd=vdd, trim=trim,
                        vctrl=vctrl, tuning=tuning, dynamics=dynamics, load=load, ref_delay=first_ref - REF_HALF_RISE,
                        detector_on=first_ref - 3e-9, saves=["v(fb)", "v(ref)", "v(vctrl)"],
                        analyses=[f"tran {SETTLE_STEP} {tstop:.6e} {first_ref - 2e-9:.6e} {SETTLE_STEP}",
                                  "wrdata wave.dat v(fb) v(ref) v(vctrl)"])
    ngspice(folder)
    return figures(meas("phase", "--file", str(folder / "wave.dat"), "--ref", "v(ref)", "--fb", "v(fb)",
                        "--level", f"{vdd / 2}", "--last", f"{LAST_CYCLES}",
                        "--trace", str(work / "settling_trace.txt")),
                   "start_error_ps", "lock_error_ps", "drift_ps")


def locked_run(work, vdd, band, trim, vctrl, first_fb, gain_sign):
    """Ten reference cycles on transistors with the real lane cells, started in lock with the reference early."""
    folder = work / "locked"
    folder.mkdir(exist_ok=True)
    first_ref = first_fb - LOCKED_LEAD
    tstop = first_ref + LOCKED_CYCLES * PERIOD + 1e-9
    saves = ["v(fb)", "v(ref)", "v(vctrl)", "v(xpll.outp)", "v(xpll.outn)"]
    write_deck(folder, "SWARQ locked run on transistors", vdd=vdd,
               codes=codes_for(band, trim, en_pfd=[(0, 0), (first_ref - 3e-9, 1)]), vctrl=vctrl,
               ref_delay=(first_ref - REF_HALF_RISE) % PERIOD, saves=saves, lanes="cells",
               analyses=[f"tran {LOOP_STEP} {tstop:.6e} {first_ref - 2.5e-9:.6e} {LOOP_STEP}",
                         "wrdata wave.dat " + " ".join(saves),
                         f"meas tran supply_current avg i(vvdd) from={first_ref:.6e} "
                         f"to={first_ref + LOCKED_CYCLES * PERIOD:.6e}"])
    log = ngspice(folder)
    wave = str(folder / "wave.dat")
    count = figures(meas("count", "--file", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--level", f"{vdd / 2}",
                         "--clock", "v(xpll.outp)", "--minus", "v(xpll.outn)", "--clock-level", "0",
                         "--divide", f"{N_DIV}", "--from", f"{first_ref - PERIOD / 2:.6e}", "--to", f"{tstop:.6e}"),
                    "count_ok", "ref_edges", "fb_edges", "cycles_min", "cycles_max")
    correction = figures(meas("correction", "--file", wave, "--ref", "v(ref)", "--fb", "v(fb)",
                              "--level", f"{vdd / 2}", "--control", "v(vctrl)", "--gain", f"{gain_sign}"),
                         "correction_ok", "first_error_ps", "last_error_ps", "control_move_mv")
    power = -measure_log(log, "supply_current") * vdd * 1e3
    return count, correction, power


def step_run(work, vdd, band, trim, vctrl, first_fb):
    """Phase step on transistors with the lane pins as capacitances; per-cycle trace for the model."""
    folder = work / "step"
    folder.mkdir(exist_ok=True)
    first_ref = first_fb - START_LEAD
    tstop = first_ref + STEP_CYCLES * PERIOD + 1e-9
    write_deck(folder, "SWARQ phase step on transistors", vdd=vdd,
               codes=codes_for(band, trim, en_pfd=[(0, 0), (first_ref - 3e-9, 1)]), vctrl=vctrl,
               ref_delay=(first_ref - REF_HALF_RISE) % PERIOD, saves=["v(fb)", "v(ref)", "v(vctrl)"],
               lanes="pins",
               analyses=[f"tran {LOOP_STEP} {tstop:.6e} {first_ref - 2e-9:.6e} {LOOP_STEP}",
                         "wrdata wave.dat v(fb) v(ref) v(vctrl)"])
    ngspice(folder)
    trace = work / "step_trace.txt"
    meas("phase", "--file", str(folder / "wave.dat"), "--ref", "v(ref)", "--fb", "v(fb)",
         "--level", f"{vdd / 2}", "--last", "1", "--trace", str(trace))
    rows = [line.split() for line in trace.read_text().splitlines()]
    if len(rows) < STEP_CYCLES:
        raise BenchError(f"the step run paired {len(rows)} reference edges, {STEP_CYCLES} needed")
    return trace, float(rows[0][2]), len(rows)


def fitted_bandwidth(work, params, band, trim, vctrl, lead, cycles, transistor):
    """Loop gain that makes loopsim's step best fit the transistor step, and the closed-loop bandwidths."""
    folder = work / "fit"
    folder.mkdir(exist_ok=True)
    text = Path(params).read_text()
    measured = read_trace(transistor)

    def model_step(gain, name):
        scaled = folder / f"{name}_params.txt"
        scaled.write_text(model_lib.scale_offset(scale_pump(text, gain), gain))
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

    # settling run
    settle = runs.run("settling", "fitted oscillator and divider, detector, pump, filter and bias on transistors",
                      2 * PERIOD - START_LEAD + SETTLE,
                      lambda: settling_run(work, vdd, trim, tuning, dynamics, load, settle_vctrl))

    # transistor runs, preset trimmed on the transistor oscillator's own frequency
    f_open, fb_open = runs.run("open", "open loop with the detector held, transistors, lane pins", PRE_STOP,
                               lambda: open_loop(work, vdd, band, trim, settle_vctrl))
    locked_vctrl = settle_vctrl + (F_TARGET - f_open) / kvco
    first_fb = fb_open * f_open / F_TARGET
    print(f"# open loop: {f_open / 1e9:.6f} GHz at {settle_vctrl:.4f} V, preset {locked_vctrl:.4f} V",
          file=sys.stderr)
    count, correction, power = runs.run(
        "locked", "ten reference cycles on transistors with the lane cells, started in lock",
        first_fb - LOCKED_LEAD + LOCKED_CYCLES * PERIOD + 1e-9,
        lambda: locked_run(work, vdd, band, trim, locked_vctrl, first_fb, 1 if kvco > 0 else -1))
    print(f"# locked run: {count['ref_edges']:.0f} ref and {count['fb_edges']:.0f} fb edges, "
          f"{count['cycles_min']:.0f} to {count['cycles_max']:.0f} oscillator cycles a fb period; "
          f"offset {correction['first_error_ps']:.1f} ps to {correction['last_error_ps']:.1f} ps, "
          f"vctrl moved {correction['control_move_mv']:.2f} mV", file=sys.stderr)

    # phase step on transistors and in the model
    transistor, lead, cycles = runs.run("step", "phase step on transistors, lane pins",
                                        first_fb - START_LEAD + STEP_CYCLES * PERIOD + 1e-9,
                                        lambda: step_run(work, vdd, band, trim, locked_vctrl, first_fb))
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

    runs.figures("settling", ["lock_error_ps", "start_error_ps", "drift_ps"])
    print(f"lock_error_ps = {settle['lock_error_ps']:.2f}")
    print(f"start_error_ps = {settle['start_error_ps']:.2f}")
    print(f"drift_ps = {settle['drift_ps']:.2f}")
    runs.figures("locked", ["power_mw", "count_ok", "correction_ok"])
    print(f"power_mw = {power:.3f}")
    print(f"count_ok = {count['count_ok']:.0f}")
    print(f"correction_ok = {correction['correction_ok']:.0f}")
    runs.figures("step", ["model_error_pct (against loopsim step)"])
    print(f"model_error_pct = {agreement['model_error_pct']:.2f}")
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
