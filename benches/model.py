#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  --  loop model testbench from block measurements
# ----------------------------------------------------------------------------
import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_lib  # noqa: E402

ANALYSE_FIGURES   = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "bw3db_min_mhz", "bw3db_max_mhz")
COLDSTART_FIGURES = ("lock_time_us", "band", "trim", "vctrl_v", "worst_phase")
PHASES            = 8        # divider start phases of the cold start, lock_time_us the latest
JITTER_FIGURES    = ("jitter_ps", "jitter_vco_ps", "jitter_pump_ps", "jitter_filter_ps", "jitter_ref_ps",
                     "jitter_loop_bw_mhz")
MAX_US            = 40
MODES             = ("100", "250")
RELOCK_FIGURES    = ("relock_time_us", "searched")
STANDBY_US        = 2
MODEL_CHARGE_POINTS = 3


def log(message):
    print(message, file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise model_lib.BenchError(f"{name} is not set")
    return value


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    run_dir = os.path.abspath(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()

    # ========================================================================
    # Block measurements
    # ========================================================================
    # The net charge sets only the static offset of the cold start, so three
    # points over the window serve. One tuning step at mid control: the
    # gates settle within 5 ns, and the lag differs little over the window.
    params = model_lib.write_params(run_dir, header, netlist, vdd, corner, temp, lag_points=1,
                                    charge_points=MODEL_CHARGE_POINTS)
    log(f"parameter file {params} written in {time.time() - start:.0f} s")

    # ========================================================================
    # Map settling at the band nearest the target
    # ========================================================================
    tuning = model_lib.read_params(params)["tuning"]
    _, mid, _ = model_lib.window(vdd)
    band = model_lib.nearest_band(tuning, mid)
    settle = model_lib.map_settling(run_dir, header, netlist, vdd, band, mid, tuning[(band, mid)])
    log(f"band {band} at {mid} V settled in {time.time() - start:.0f} s")

    # ========================================================================
    # Loop model
    # ========================================================================
    report = os.path.join(run_dir, "analyse.txt")
    figures = model_lib.loopsim("analyse", params, ANALYSE_FIGURES, "--report", report)
    if not os.path.isfile(report) or os.path.getsize(report) == 0:
        raise model_lib.BenchError(f"loopsim analyse wrote no report {report}")
    figures["map_settle_mhz"] = settle

    coldstart_error = None
    try:
        phase_figures = tuple(f"lock_time_us_phase_{k}" for k in range(PHASES))
        figures.update(model_lib.loopsim("coldstart", params, COLDSTART_FIGURES + phase_figures,
                                         "--trace", os.path.join(run_dir, "coldstart.txt"),
                                         "--max-us", str(MAX_US), "--phases", str(PHASES)))
    except model_lib.BenchError as error:
        coldstart_error = error
    log(f"loopsim done in {time.time() - start:.0f} s")

    # ========================================================================
    # Other reference modes and the wake from standby
    # ========================================================================
    # Every mode is judged from the one set of block measurements above,
    # with the pump's measured current ratio of that mode.
    if coldstart_error is None:
        for mode in MODES:
            analysed = model_lib.loopsim("analyse", params, ANALYSE_FIGURES[:3], "--mode", mode)
            started = model_lib.loopsim("coldstart", params, ("lock_time_us",), "--mode", mode,
                                        "--max-us", str(MAX_US), "--phases", str(PHASES))
            for name, value in list(analysed.items()) + list(started.items()):
                figures[f"{name}_{mode}"] = value
        for mode in ("125",) + MODES:
            woken = model_lib.loopsim("relock", params, RELOCK_FIGURES, "--mode", mode,
                                      "--standby-us", str(STANDBY_US), "--max-us", str(MAX_US))
            figures[f"relock_us_{mode}"] = woken["relock_time_us"]
            figures[f"relock_searched_{mode}"] = woken["searched"]
        figures["relock_us"] = max(figures[f"relock_us_{mode}"] for mode in ("125",) + MODES)
        log(f"modes done in {time.time() - start:.0f} s")

    # ========================================================================
    # Noise at the locking point and integrated jitter
    # ========================================================================
    if coldstart_error is None:
        reset_s = model_lib.read_params(params)["pfd_reset_s"]
        noise, oscillator = model_lib.measure_noise(run_dir, header, netlist, vdd, int(figures["band"]),
                                                    figures["vctrl_v"], int(figures["trim"]), reset_s)
        figures.update(oscillator)
        figures.update(model_lib.loopsim("jitter", params, JITTER_FIGURES, "--noise", noise,
                                         "--out", os.path.join(run_dir, "phase_noise.txt")))
        log(f"jitter estimate done in {time.time() - start:.0f} s")

    # ========================================================================
    # Figures
    # ========================================================================
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_time_us", "worst_phase") + tuple(
                 f"lock_time_us_phase_{k}" for k in range(PHASES)) + (
                 "bw3db_min_mhz", "bw3db_max_mhz", "map_settle_mhz") + JITTER_FIGURES + (
                 "isf_rms", "isf_dc", "q_max_fc", "tank_white_pa2_per_hz", "vco_flicker_corner_khz",
                 "vco_l1mhz_dbc", "pump_transfer_up", "pump_ratio_up", "pump_transfer_down", "pump_ratio_down",
                 "pump_transfer_out_up", "pump_ratio_out_up", "pump_transfer_out_down", "pump_ratio_out_down",
                 "pump_lead_ps", "pump_lead_charge_fc", "pump_tone_mean_na") + tuple(
                 f"{name}_{mode}" for mode in MODES
                 for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_time_us")) + tuple(
                 f"relock_{name}_{mode}" for mode in ("125",) + MODES for name in ("us", "searched")) + (
                 "relock_us",):
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")
    if coldstart_error:
        raise coldstart_error
    log(f"runtime {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
