#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py  --  bias start-up testbench
# ----------------------------------------------------------------------------
"""Sign-off testbench of the bias start-up (command bench bias)."""

import math
import os
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias_lib  # noqa: E402


def log(message):
    print(message, file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise bias_lib.BenchError(f"{name} is not set")
    return value


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    run_dir = Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    corner_temp = float(env("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    run_dir.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # ========================================================================
    # One process for every stimulus and temperature of the sample
    # ========================================================================
    buffer = bias_lib.kit_buffer(run_dir)
    prefix = "wave"
    for old in run_dir.glob(f"{prefix}_*.txt"):
        old.unlink()
    deck = run_dir / "bias.cir"
    deck.write_text(bias_lib.circuit(header, netlist, buffer, vdd) + "\n"
                    + bias_lib.control(netlist, vdd, corner_temp, prefix))
    bias_lib.run_ngspice(deck, run_dir / "bias.log")
    log(f"ngspice done in {time.monotonic() - start:.1f} s")

    # ========================================================================
    # Failed runs, start times and overshoot
    # ========================================================================
    rows = []
    failures = {}
    worst = (math.inf, None)
    peak = (0.0, None)
    start_times = {name: 0.0 for name in bias_lib.STIMULI}
    en_starts = {"currents": 0.0, "vb_var": 0.0}
    park = {}
    settled_by_temp = {}
    for temp in bias_lib.TEMPERATURES:
        waves = {}
        for name in bias_lib.STIMULI:
            length = bias_lib.stimulus(name, vdd)[3]
            waves[name] = bias_lib.read_wave(run_dir / f"{prefix}_{name}_{temp}.txt", length,
                                             gates=(name == "en_step"))
        en_wave = waves["en_step"]
        t_settled = bias_lib.T_EN + bias_lib.T_SETTLED
        settled = {output: bias_lib.value_at(en_wave["time"], en_wave[output], t_settled)
                   for output in bias_lib.OUTPUTS}
        settled_by_temp[temp] = settled
        reference = bias_lib.reference_values(settled)
        for name in bias_lib.STIMULI:
            wave = waves[name]
            end = bias_lib.stimulus(name, vdd)[2]
            t_check = end + bias_lib.T_CHECK
            failed, ratios = bias_lib.judge(wave, t_check, reference)
            failures[(name, temp)] = int(failed)
            low = min(ratios, key=ratios.get)
            if ratios[low] < worst[0]:
                worst = (ratios[low], f"{low} {name} {temp} C")
            times = {output: bias_lib.start_time(wave, output, end, t_check, reference[output])
                     for output in bias_lib.OUTPUTS}
            slowest = max(times, key=times.get)
            start_times[name] = max(start_times[name], times[slowest])
            if name == "en_step":
                en_starts["vb_var"] = max(en_starts["vb_var"], times["vb_var"])
                en_starts["currents"] = max([en_starts["currents"]]
                                            + [times[n] for n in bias_lib.CURRENTS])
            peaks = {output: bias_lib.peak_ratio(wave, output, t_check, reference[output])
                     for output in bias_lib.OUTPUTS}
            high = max(peaks, key=peaks.get)
            if peaks[high] > peak[0]:
                peak = (peaks[high], f"{high} {name} {temp} C")
            rows.append((temp, name, failed, ratios, slowest, times[slowest], high, peaks[high]))

        # A bias that never started after the en step has no park time, so it
        # is given the whole record, the worst the figure can show.
        if failures[("en_step", temp)]:
            park[temp] = bias_lib.T_PARK
        else:
            park[temp] = bias_lib.park_time(en_wave, bias_lib.T_OFF, vdd)

    # ========================================================================
    # Supply points at the corner's own temperature
    # ========================================================================
    length = bias_lib.stimulus("points", vdd)[3]
    points, sensitivity = bias_lib.supply_points(bias_lib.read_wave(run_dir / f"{prefix}_points.txt", length))
    nominal = points[0]

    # ========================================================================
    # Divider enable, both extremes and the corner's own
    # ========================================================================
    length = bias_lib.stimulus("gating", vdd)[3]
    gating = {}
    for label in bias_lib.GATE_TEMPERATURES:
        wave = bias_lib.read_wave(run_dir / f"{prefix}_gating_{label}.txt", length)
        gating[label] = bias_lib.gate_figures(bias_lib.gate_readings(wave))

    # ========================================================================
    # Report
    # ========================================================================
    with open(run_dir / "summary.txt", "w") as out:
        out.write(f"corner {corner} vdd {vdd} seed {os.environ.get('SIGNOFF_SEED', '')}\n")
        for temp, settled in settled_by_temp.items():
            out.write(f"settled at {temp} C, {bias_lib.T_SETTLED * 1e6:g} us after the en step: "
                      + " ".join(f"{n} {settled[n] * (1 if n == 'vb_var' else 1e6):.4g}"
                                 for n in bias_lib.OUTPUTS) + " (uA, V)\n")
        out.write("temp  stimulus   failed  ratios at the check (" + " ".join(bias_lib.OUTPUTS)
                  + ")  slowest to 90 %  peak\n")
        for temp, name, failed, ratios, slowest, t_start, high, top in rows:
            out.write(f"{temp:4d}  {name:<9}  {int(failed):6d}  "
                      + " ".join(f"{ratios[n]:.3f}" for n in bias_lib.OUTPUTS)
                      + f"  {slowest} {t_start * 1e6:.3f} us  {high} {top:.3f}\n")
        for temp, t_park in park.items():
            out.write(f"every gate parked {t_park * 1e9:.1f} ns after en falls at {temp} C\n")
        out.write(f"settled at {corner_temp:g} C: "
                  + " ".join(f"{n} {nominal[n] * (1 if n == 'vb_var' else 1e6):.4g}"
                             for n in bias_lib.OUTPUTS)
                  + f", vb_var supply sensitivity {sensitivity:.4f} V/V\n")
        out.write(f"lowest ratio {worst[0]:.3f} ({worst[1]}), highest {peak[0]:.3f} ({peak[1]})\n")
        for label, result in gating.items():
            out.write(f"en_div low {label}: gated {result['gated'] * 1e6:.4f} uA,"
                      f" largest move of the held outputs {result['moved'] * 100:.3f} %\n")
        out.write(f"runtime {time.monotonic() - start:.1f} s\n")

    figures = {
        "bias_start": sum(failures.values()),
        "worst_ratio": worst[0],
        "peak_ratio": peak[0],
        "start_time_en_us": start_times["en_step"] * 1e6,
        "start_time_ramp_us": start_times["ramp_1us"] * 1e6,
        "start_time_en_currents_us": en_starts["currents"] * 1e6,
        "start_time_en_vb_var_us": en_starts["vb_var"] * 1e6,
        "vb_var_v": nominal["vb_var"],
        "vb_var_supply_v_per_v": sensitivity,
        "park_time_ns": max(park.values()) * 1e9,
        "gated_current_ua": max(result["gated"] for result in gating.values()) * 1e6,
        "gate_held_move_pct": max(result["moved"] for result in gating.values()) * 100,
    }
    for (name, temp), failed in failures.items():
        figures[f"bias_start_{name}_{'cold' if temp < 0 else 'hot'}"] = failed
    for name in bias_lib.CURRENTS:
        figures[f"{name}_ua"] = nominal[name] * 1e6
    for name, value in figures.items():
        if not math.isfinite(value):
            raise bias_lib.BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    log(f"lowest ratio {worst[0]:.3f} ({worst[1]}), highest {peak[0]:.3f} ({peak[1]})")
    log(f"runtime {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bias_lib.BenchError, KeyError, OSError, ValueError) as error:
        print(f"bias bench: {error}", file=sys.stderr)
        sys.exit(1)
