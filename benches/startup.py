#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py  --  varactor taps and count-window error from en_vco
# ----------------------------------------------------------------------------
"""Sign-off testbench of the oscillator's start-up (command bench startup)."""

import math
import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import startup_lib  # noqa: E402
import vco_lib      # noqa: E402

TEMPS = (-40.0, 125.0)
TAPS  = ("vt1", "vt2", "vt3")

# The taps' run keeps the tank at rest, since a 15 us oscillating run would
# take hours. This is faithful because the swing reaches the taps only
# through the coupling capacitors and the varactor gates, which pass no DC
# current, so the 2 to 10 kohm gate resistors carry none and each tap's DC
# is the same with the tank at rest or swinging. The regulator, replica and
# string see the tank only through vdd, which the deck holds.


def log(message):
    print(message, file=sys.stderr, flush=True)


def condition(run_dir, header, netlist, vdd, temp):
    """Taps, window means and window errors at one temperature."""
    tag = vco_lib.temperature_tag(temp)
    folder = os.path.join(run_dir, tag)
    temp_header = vco_lib.temperature_header(folder, header, temp)
    record = startup_lib.run_taps(os.path.join(folder, "taps"), temp_header, netlist, vdd)
    means = startup_lib.window_means(record)
    freqs = startup_lib.run_points(os.path.join(folder, "windows"), temp_header, netlist, vdd,
                                   means + [record["settled"]])
    vco_lib.check_temperature(folder, temp)
    errors = startup_lib.window_errors(freqs[:-1], freqs[-1])
    opening = startup_lib.windows()[0][0]
    distance = {net: startup_lib.value_at(record["time"], record["taps"][net], opening)
                - record["settled"][net] for net in startup_lib.NETS}
    return {"tag": tag, "temp": temp, "settled": record["settled"], "means": means, "freqs": freqs,
            "errors": errors, "worst": startup_lib.largest_error(errors), "distance": distance,
            "rest": record["rest"]}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    own = float(os.environ["SIGNOFF_TEMP"])
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()

    found = []
    for temp in sorted(set(TEMPS) | {own}):
        found.append(condition(run_dir, header, netlist, vdd, temp))
        log(f"{temp:g} C done in {time.time() - start:.0f} s")

    # ========================================================================
    # Report
    # ========================================================================
    with open(os.path.join(run_dir, "summary.txt"), "w") as out:
        out.write(f"corner {corner} vdd {vdd} band 8 at mid control, windows after en_vco (us): "
                  + ", ".join(f"{a * 1e6:.3f}-{b * 1e6:.3f}" for a, b in startup_lib.windows()) + "\n")
        for c in found:
            s = c["settled"]
            out.write(f"{c['temp']:g} C: settled vt1 {s['vt1']:.4f} vt2 {s['vt2']:.4f} vt3 {s['vt3']:.4f}"
                      f" vb_var {s['vb_var']:.4f} V, {c['freqs'][-1] / 1e9:.5f} GHz, tank at rest within"
                      f" {c['rest'] * 1e3:.3f} mV\n")
            out.write("  at the first window's opening, mV: "
                      + " ".join(f"{net} {c['distance'][net] * 1e3:+.2f}" for net in startup_lib.NETS) + "\n")
            for k, (mean, error) in enumerate(zip(c["means"], c["errors"])):
                out.write(f"  window {k + 1}: mean " + " ".join(f"{net} {mean[net]:.4f}" for net in startup_lib.NETS)
                          + f" V, error {error / 1e6:+.3f} MHz\n")
        out.write(f"runtime {time.time() - start:.0f} s\n")

    figures = []
    for c in found:
        figures.append(("window_error_mhz", abs(c["worst"]) / 1e6))
    for c in found:
        tag = c["tag"]
        figures.append((f"window_error_{tag}_mhz", c["worst"] / 1e6))
        for k, error in enumerate(c["errors"]):
            figures.append((f"window{k + 1}_error_{tag}_mhz", error / 1e6))
        for net in TAPS:
            figures.append((f"{net}_distance_{tag}_mv", c["distance"][net] * 1e3))
            figures.append((f"{net}_{tag}_v", c["settled"][net]))
        figures.append((f"settled_{tag}_ghz", c["freqs"][-1] / 1e9))
    for name, value in figures:
        if not math.isfinite(value):
            raise startup_lib.BenchError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    log(f"runtime {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (startup_lib.BenchError, KeyError, ValueError, OSError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
