#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py  --  oscillator band map, pushing and stress testbench
# ----------------------------------------------------------------------------
"""Sign-off testbench of the oscillator (command bench vco)."""

import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_lib  # noqa: E402

TARGET_HZ = 4.0e9
WINDOW_MARGIN = 0.45
STEP = 0.05
PUSH_BANDS = (0, 8, 15)
PUSH_DELTA = 0.05
STRESS_BANDS = (0, 15)
CAP_BAND = 8


def log(message):
    print(message, file=sys.stderr, flush=True)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()

    vlo = WINDOW_MARGIN
    vhi = round(vdd - WINDOW_MARGIN, 4)
    vmid = round((vlo + vhi) / 2, 4)
    pairs = vco_lib.stress_pairs(netlist)

    # ========================================================================
    # Coarse map, pushing, stress and vtune capacitance
    # ========================================================================
    points = []
    for band in range(16):
        for vtune in (vlo, vmid, vhi):
            stress = band in STRESS_BANDS and vtune != vmid
            points.append({"band": band, "vtune": vtune, "stress": stress})
    for band in PUSH_BANDS:
        for delta in (-PUSH_DELTA, PUSH_DELTA):
            points.append({"band": band, "vtune": vmid, "vdd": round(vdd + delta, 4)})
    # The vtune capacitance is taken by .ac at the operating point, with the
    # tank at rest, at both ends of the window.
    cap_points = [{"band": CAP_BAND, "vtune": vlo}, {"band": CAP_BAND, "vtune": vhi}]

    coarse = vco_lib.run_points(run_dir, "coarse", header, netlist, vdd, points,
                                pairs=list(pairs), cap_points=cap_points)
    log(f"coarse map done in {time.time() - start:.0f} s")

    table = {}
    pushing_rows = []
    for point, freq in zip(points, coarse["freq"]):
        if "vdd" in point:
            pushing_rows.append((point["band"], point["vdd"], freq))
        else:
            table[(point["band"], point["vtune"])] = freq

    # ========================================================================
    # Fine sweep of the bands that reach the target
    # ========================================================================
    reaching = []
    for band in range(16):
        freqs = [table[(band, v)] for v in (vlo, vmid, vhi)]
        if min(freqs) <= TARGET_HZ <= max(freqs):
            reaching.append(band)
    if not reaching:
        raise vco_lib.BenchError("no band reaches 4.0 GHz")

    grid = []
    count = int((vhi - vlo) / STEP + 1e-6)
    for k in range(count + 1):
        grid.append(round(vlo + k * STEP, 4))
    fine_points = [{"band": band, "vtune": v} for band in reaching for v in grid
                   if (band, v) not in table]
    fine = vco_lib.run_points(run_dir, "fine", header, netlist, vdd, fine_points)
    for point, freq in zip(fine_points, fine["freq"]):
        table[(point["band"], point["vtune"])] = freq
    log(f"fine sweep of bands {reaching} done in {time.time() - start:.0f} s")

    # ========================================================================
    # Figures
    # ========================================================================
    bandmap_path = os.path.join(run_dir, "bandmap.txt")
    with open(bandmap_path, "w") as out:
        out.write("# band vtune_v freq_hz\n")
        for (band, vtune) in sorted(table):
            out.write(f"{band} {vtune:.4f} {table[(band, vtune)]:.6e}\n")
    pushing_path = os.path.join(run_dir, "pushing.txt")
    with open(pushing_path, "w") as out:
        out.write("# band vdd_v freq_hz\n")
        for band, supply, freq in sorted(pushing_rows):
            out.write(f"{band} {supply:.4f} {freq:.6e}\n")

    figures = vco_lib.swarq_meas(["bandmap", "--file", bandmap_path,
                                  "--vlo", f"{vlo:g}", "--vhi", f"{vhi:g}"])
    figures.update(vco_lib.swarq_meas(["pushing", "--file", pushing_path]))

    pair_list = list(pairs)
    worst = max(coarse["stress"].items(), key=lambda item: item[1])
    (index, k), stress = worst
    a, b = pair_list[k]
    figures["stress_v"] = stress
    figures["vtune_cap_low_pf"] = coarse["cap"][0] * 1e12
    figures["vtune_cap_high_pf"] = coarse["cap"][1] * 1e12

    # ========================================================================
    # Report
    # ========================================================================
    with open(os.path.join(run_dir, "summary.txt"), "w") as out:
        out.write(f"corner {corner} vdd {vdd} window {vlo} to {vhi} V\n")
        out.write("band  f_lo_ghz  f_mid_ghz  f_hi_ghz\n")
        for band in range(16):
            out.write(f"{band:4d}  {table[(band, vlo)] / 1e9:8.4f}  {table[(band, vmid)] / 1e9:9.4f}"
                      f"  {table[(band, vhi)] / 1e9:8.4f}\n")
        out.write(f"bands reaching 4.0 GHz: {reaching}\n")
        out.write(f"worst stress {stress:.3f} V across {a} and {b} ({pairs[(a, b)]}),"
                  f" point {points[index]}\n")
        by_device = {}
        for (i, k), value in coarse["stress"].items():
            name = pairs[pair_list[k]]
            by_device[name] = max(by_device.get(name, 0.0), value)
        for name in sorted(by_device):
            out.write(f"  stress {name:<10} {by_device[name]:.3f} V\n")
        out.write(f"runtime {time.time() - start:.0f} s\n")

    names = ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "pushing_mhz_per_v", "stress_v",
             "kvco_min_mhz_per_v", "kvco_flatness_pct", "vtune_cap_low_pf", "vtune_cap_high_pf")
    for name in names:
        if name not in figures:
            raise vco_lib.BenchError("no figure " + name)
    for name in names:
        print(f"{name} = {figures[name]:.4g}")
    log(f"runtime {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (vco_lib.BenchError, KeyError, OSError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
