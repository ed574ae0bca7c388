#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py  --  oscillator band map, gain, pushing and stress testbench
# ----------------------------------------------------------------------------
"""Sign-off testbench of the oscillator (command bench vco)."""

import math
import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_lib  # noqa: E402

TARGET_HZ = 4.0e9
WINDOW_MARGIN = 0.45
STEP = 0.05
LOCK_SPAN = 0.25
PUSH_BANDS = (0, 8, 15)
PUSH_DELTA = 0.05
PUSH_OFFSETS = (-0.25, 0.0, 0.25)
LOW_SUPPLY = 1.71
TEMPS = {"cold": -40.0, "hot": 125.0}
STRESS_BANDS = (0, 15)
INVERSION_BANDS = (0,)      # largest swing; at the temperature extremes, with the bands run there
TAP_SEEDS = tuple(range(1, 21))
ADMITTANCE_HZ = [m * 10 ** e for e in range(5, 8) for m in (1, 2, 5)] + [1e8]

# Every point of this bench is read from 1.0 to 2.0 ns, four cycles, where
# the tuning map's decks run to 2.5 ns. Against 2.5 ns every figure moved by
# under 1 % of its value or under 4 % of its margin to its row's limit, at
# typical and fast. The least inversion margins rose by up to 3.2 mV (fast at
# 125 C and 1.89 V, -0.0275 to -0.0243 V) and pushing at fast's own point fell
# from 4.11 to 3.96 MHz/V (signoff sim runs, 2026-12-24, schematic with
# div_quad extracted).
T_STOP = 2.0e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def pushing_points(band, vtunes, vdd):
    return [{"band": band, "vtune": v, "vdd": round(vdd + d, 4)}
            for v in vtunes for d in (-PUSH_DELTA, PUSH_DELTA)]


def window(supply):
    vhi = round(supply - WINDOW_MARGIN, 4)
    return WINDOW_MARGIN, round((WINDOW_MARGIN + vhi) / 2, 4), vhi


def temperature_sweep(run_dir, header, netlist, vdd, temp, supplies, guess, push_vtunes=()):
    """Gain ratio, inversion margin and pushing at one temperature for each supply.

    The bands that reach 4.0 GHz at the corner's own point are run at both
    ends of the lock region, and the next codes on either side until the
    bands that reach 4.0 GHz inside the lock region are known. Those are
    swept at 50 mV steps. Inversion is read at the top of each supply's
    window in band 0, whose tank swing is the largest, and in every band run.
    With push_vtunes, band 0 and the bands reaching 4.0 GHz at the corner's
    supply are also run at vdd +- 50 mV at those control voltages, in the
    same process as the fine sweep.
    """
    folder = os.path.join(run_dir, vco_lib.temperature_tag(temp))
    os.makedirs(folder, exist_ok=True)
    temp_header = vco_lib.temperature_header(folder, header, temp)
    table, gate, vth, checked = {}, {}, {}, {}
    pushing_rows = []

    def run(name, points):
        result = vco_lib.run_points(folder, name, temp_header, netlist, vdd, points, t_stop=T_STOP)
        for point, freq in zip(points, result["freq"]):
            if point.get("push"):
                pushing_rows.append((point["band"], point["vtune"], point["vdd"], freq))
            else:
                table[(point["vdd"], point["band"], point["vtune"])] = freq
        for (index, k), value in result["gate"].items():
            point = points[index]
            key = (point["vdd"], point["band"], k)
            gate[key], vth[key] = value, result["vth"][(index, k)]
            checked.setdefault(point["vdd"], set()).add(point["band"])
        return result

    names = [device["name"] for device in vco_lib.varactors(netlist)]

    def ends(supply):
        _, vmid, _ = window(supply)
        return round(vmid - LOCK_SPAN, 4), round(vmid + LOCK_SPAN, 4)

    def region_points(supply, bands):
        vhi = window(supply)[2]
        points = [{"band": band, "vtune": v, "vdd": supply} for band in bands for v in ends(supply)]
        points += [{"band": band, "vtune": vhi, "vdd": supply, "inversion": True}
                   for band in bands if band not in checked.get(supply, set())]
        return points

    # Ends of the lock region, widened a code at a time
    todo = {supply: sorted(set(guess)) for supply in supplies}
    first = [{"band": band, "vtune": window(supply)[2], "vdd": supply, "inversion": True}
             for supply in supplies for band in INVERSION_BANDS if band not in todo[supply]]
    reaching = {}
    for round_number in range(16):
        points = [p for supply in supplies for p in region_points(supply, todo.get(supply, []))]
        run(f"ends{round_number}", (first if round_number == 0 else []) + points)
        todo = {}
        for supply in supplies:
            low, high = ends(supply)
            found = {band: (freq_low, table[(supply, band, high)])
                     for (level, band, v), freq_low in table.items() if level == supply and v == low}
            reaching[supply], more = vco_lib.region_reach(found, TARGET_HZ)
            if more:
                todo[supply] = more
        if not todo:
            break
    else:
        raise vco_lib.BenchError(f"the lock region's reach at {temp:g} C did not close")

    fine_points = []
    for supply in supplies:
        if not reaching[supply]:
            raise vco_lib.BenchError(f"no band reaches 4.0 GHz in the lock region at {temp:g} C and {supply:g} V")
        _, vmid, _ = window(supply)
        fine_points += [{"band": band, "vtune": v, "vdd": supply} for band in reaching[supply]
                        for v in vco_lib.lock_region(vmid, LOCK_SPAN, STEP)
                        if (supply, band, v) not in table]
    push_bands = []
    if push_vtunes:
        if vdd not in supplies:
            raise vco_lib.BenchError(f"pushing at {temp:g} C needs the sweep at {vdd:g} V")
        push_bands = sorted({0} | set(reaching[vdd]))
        fine_points += [dict(point, push=True) for band in push_bands
                        for point in pushing_points(band, push_vtunes, vdd)]
    run("fine", fine_points)
    vco_lib.check_temperature(folder, temp)

    found = {}
    for supply in supplies:
        _, vmid, _ = window(supply)
        region = vco_lib.lock_region(vmid, LOCK_SPAN, STEP)
        bands = {(band, v): f for (level, band, v), f in table.items() if level == supply}
        ratios = {band: vco_lib.gain_ratio(vco_lib.local_gains(bands, band, region))
                  for band in reaching[supply]}
        keys = [key for key in gate if key[0] == supply]
        if not set(INVERSION_BANDS) <= checked.get(supply, set()):
            raise vco_lib.BenchError(f"inversion not read in bands {INVERSION_BANDS} at {temp:g} C and {supply:g} V")
        margins = {key: gate[key] + abs(vth[key]) for key in keys}
        tightest = min(margins, key=margins.get)
        ratio_band = max(ratios, key=ratios.get)
        found[supply] = {"reaching": reaching[supply], "kvco_ratio": ratios[ratio_band],
                         "ratio_band": ratio_band,
                         "inversion_margin_v": vco_lib.inversion_margin({k: gate[k] for k in keys},
                                                                         {k: vth[k] for k in keys}),
                         "margin_band": tightest[1],
                         "device_margins": vco_lib.device_margins({k: gate[k] for k in keys},
                                                                  {k: vth[k] for k in keys}, names)}
    return found, pushing_rows, push_bands


# ============================================================================
# Core alone
# ============================================================================
# The lowest and highest frequencies come from the largest and smallest
# bank at the ends of the control window. The deck holds the oscillator's
# own netlist, with the bias, coil and divider taken from their schematics
# where that netlist lacks them.
CORE_CELLS = ("bias", "coil", "div_quad")


def core_mode():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()

    text = open(netlist).read().lower()
    if ".subckt vco " not in text:
        raise vco_lib.BenchError(f"{netlist} has no vco")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    combined = os.path.join(run_dir, "core_cells.spice")
    with open(combined, "w") as out:
        out.write(f".include {os.path.abspath(netlist)}\n")
        for name in CORE_CELLS:
            if f".subckt {name} " not in text:
                out.write(f".include {os.path.join(root, 'cells', name + '.spice')}\n")

    vlo, _, vhi = window(vdd)
    points = [{"band": band, "vtune": v} for band in (0, 15) for v in (vlo, vhi)]
    result = vco_lib.run_points(run_dir, "core", header, combined, vdd, points, t_stop=T_STOP, blocks="core")
    margin, fmin, fmax = vco_lib.range_margin(result["freq"])
    figures = {"range_margin_pct": margin, "fmin_ghz": fmin * 1e-9, "fmax_ghz": fmax * 1e-9}
    for point, freq in zip(points, result["freq"]):
        log(f"band {point['band']:2d} vtune {point['vtune']:.3f} V: {freq * 1e-9:.4f} GHz")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    log(f"runtime {time.time() - start:.0f} s")
    return 0


def main():
    if sys.argv[1:] == ["--core"]:
        return core_mode()
    if sys.argv[1:]:
        raise vco_lib.BenchError(f"unknown arguments {sys.argv[1:]}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    own_temperature = float(os.environ["SIGNOFF_TEMP"])
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()

    vlo = WINDOW_MARGIN
    vhi = round(vdd - WINDOW_MARGIN, 4)
    vmid = round((vlo + vhi) / 2, 4)
    pairs = vco_lib.stress_pairs(netlist)

    # ========================================================================
    # Coarse map, pushing, stress and inversion
    # ========================================================================
    # The least gate-to-well voltage comes at the top of the window, where
    # every band is checked because the swing differs from band to band.
    points = []
    for band in range(16):
        for vtune in (vlo, vmid, vhi):
            stress = band in STRESS_BANDS and vtune != vmid
            points.append({"band": band, "vtune": vtune, "stress": stress,
                           "inversion": vtune == vhi})
    push_vtunes = sorted({vlo, vhi} | {round(vmid + d, 4) for d in PUSH_OFFSETS})
    for band in PUSH_BANDS:
        points += pushing_points(band, push_vtunes, vdd)

    coarse = vco_lib.run_points(run_dir, "coarse", header, netlist, vdd, points, pairs=list(pairs), t_stop=T_STOP)
    log(f"coarse map done in {time.time() - start:.0f} s")

    table = {}
    pushing_rows = []
    for point, freq in zip(points, coarse["freq"]):
        if "vdd" in point:
            pushing_rows.append((point["band"], point["vtune"], point["vdd"], freq))
        else:
            table[(point["band"], point["vtune"])] = freq
    cold_band = vco_lib.cold_start_band({band: table[(band, vmid)] for band in range(16)})

    # ========================================================================
    # Lock region of the bands that reach the target
    # ========================================================================
    reaching = vco_lib.reaching_bands(table, (vlo, vmid, vhi), TARGET_HZ)
    if not reaching:
        raise vco_lib.BenchError("no band reaches 4.0 GHz")

    grid = vco_lib.lock_region(vmid, LOCK_SPAN, STEP)
    fine_points = [{"band": band, "vtune": v} for band in reaching for v in grid
                   if (band, v) not in table]
    if cold_band not in PUSH_BANDS:
        fine_points += pushing_points(cold_band, push_vtunes, vdd)
    fine = vco_lib.run_points(run_dir, "fine", header, netlist, vdd, fine_points, t_stop=T_STOP)
    for point, freq in zip(fine_points, fine["freq"]):
        if "vdd" in point:
            pushing_rows.append((point["band"], point["vtune"], point["vdd"], freq))
        else:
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
        out.write("# band vtune_v vdd_v freq_hz\n")
        for band, vtune, supply, freq in sorted(pushing_rows):
            out.write(f"{band} {vtune:.4f} {supply:.4f} {freq:.6e}\n")

    figures = vco_lib.swarq_meas(["bandmap", "--file", bandmap_path,
                                  "--vlo", f"{vlo:g}", "--vhi", f"{vhi:g}"])
    figures.pop("kvco_flatness_pct", None)
    push = vco_lib.swarq_meas(["pushing", "--file", pushing_path])
    figures["pushing_mhz_per_v"] = push["pushing_mhz_per_v"]
    push_slopes = vco_lib.pushing_slopes(pushing_rows)
    figures["cold_start_band"] = cold_band
    pick = vco_lib.swarq_meas(["pickband", "--file", bandmap_path, "--target", f"{TARGET_HZ:g}",
                               "--vlo", f"{vlo:g}", "--vhi", f"{vhi:g}"])
    lock_band = int(pick["band"])
    figures["kvco_4ghz_mhz_per_v"] = pick["kvco_mhz_per_v"]

    region = vco_lib.lock_region(vmid, LOCK_SPAN, STEP)
    ratios = {band: vco_lib.gain_ratio(vco_lib.local_gains(table, band, region))
              for band in reaching}
    worst_band = max(ratios, key=ratios.get)
    figures["kvco_ratio"] = ratios[worst_band]
    own_ratio = ratios[worst_band]
    lock_gains = vco_lib.local_gains(table, lock_band, region)
    figures["kvco_mean_mhz_per_v"] = sum(lock_gains) / len(lock_gains) * 1e-6

    pair_list = list(pairs)
    worst = max(coarse["stress"].items(), key=lambda item: item[1])
    (index, k), stress = worst
    a, b = pair_list[k]
    figures["stress_v"] = stress

    margins = {key: coarse["gate"][key] + abs(coarse["vth"][key]) for key in coarse["gate"]}
    figures["inversion_margin_v"] = vco_lib.inversion_margin(coarse["gate"], coarse["vth"])
    own_margin = figures["inversion_margin_v"]
    tightest = min(margins, key=margins.get)

    # ========================================================================
    # Gain flatness, inversion and pushing at the temperature extremes
    # ========================================================================
    # A condition that is the corner's own point (slow at 125 C and 1.71 V,
    # fast at -40 C and its own supply) takes the figures above, which come
    # from the same circuit, temperature and sweep.
    # Pushing at vdd +- 50 mV shares no point with the sweeps, which run at
    # 1.71 V and vdd, so its points are run in the fine sweep's process.
    # The sweeps start from the bands that reach 4.0 GHz inside the lock region here
    region_bands, _ = vco_lib.region_reach({band: (table[(band, region[0])], table[(band, region[-1])])
                                            for band in reaching}, TARGET_HZ)
    supplies = {"low": LOW_SUPPLY, "own": vdd}
    varactor_names = [device["name"] for device in coarse["varactors"]]
    own_point = {"reaching": reaching, "kvco_ratio": own_ratio, "ratio_band": worst_band,
                 "inversion_margin_v": own_margin, "margin_band": points[tightest[0]]["band"],
                 "device_margins": vco_lib.device_margins(coarse["gate"], coarse["vth"], varactor_names)}
    own_push = {"figure": push["pushing_mhz_per_v"], "signed": push["pushing_signed_mhz_per_v"],
                "band": int(push["pushing_band"]), "vtune": push["pushing_vtune_v"],
                "bands": sorted({row[0] for row in pushing_rows})}
    conditions = {}
    pushing = {"corner": own_push}
    for heat, temp in TEMPS.items():
        own_temp = temp == own_temperature
        needed = sorted({s for s in supplies.values() if not (own_temp and s == vdd)})
        found = {}
        if needed:
            found, rows, push_bands = temperature_sweep(run_dir, header, netlist, vdd, temp, needed,
                                                        region_bands or reaching,
                                                        () if own_temp else push_vtunes)
            log(f"{heat} sweep at {temp:g} C done in {time.time() - start:.0f} s")
        if own_temp:
            found[vdd] = own_point
            pushing[heat] = own_push
        else:
            path = os.path.join(run_dir, f"pushing_{vco_lib.temperature_tag(temp)}.txt")
            with open(path, "w") as out:
                out.write(f"# band vtune_v vdd_v freq_hz at {temp:g} C\n")
                for band, vtune, supply, freq in sorted(rows):
                    out.write(f"{band} {vtune:.4f} {supply:.4f} {freq:.6e}\n")
            worst_push = vco_lib.swarq_meas(["pushing", "--file", path])
            pushing[heat] = {"figure": worst_push["pushing_mhz_per_v"],
                             "signed": worst_push["pushing_signed_mhz_per_v"],
                             "band": int(worst_push["pushing_band"]), "vtune": worst_push["pushing_vtune_v"],
                             "bands": push_bands}
        for level, supply in supplies.items():
            conditions[(heat, level)] = found[supply]
    for (heat, level), found in conditions.items():
        figures[f"kvco_ratio_{heat}_{level}"] = found["kvco_ratio"]
    figures["kvco_ratio"] = max([own_ratio] + [c["kvco_ratio"] for c in conditions.values()])
    for heat, found in pushing.items():
        figures[f"pushing_mhz_per_v_{heat}"] = found["figure"]
    push_worst, figures["pushing_mhz_per_v"] = vco_lib.largest({heat: c["figure"] for heat, c in pushing.items()})

    # ========================================================================
    # Tap operating points under mismatch
    # ========================================================================
    # Each condition's least inversion margin is taken again with every
    # varactor gate moved by its shift in each sample, and the sample that
    # leaves the least margin is the condition's figure.
    # Every deck starts from the nominal operating point. On the extracted
    # oscillator, source stepping failed once in a sample (seed 20 at
    # typical), and the transient operating point that ngspice then ran had
    # not finished after 15 minutes.
    taps_dir = os.path.join(run_dir, "taps")
    tap_conditions = sorted({(own_temperature, vdd)} | {(TEMPS[heat], supplies[level])
                                                         for heat, level in conditions})
    tap_seed = vco_lib.operating_seed(taps_dir, header, netlist, vdd, {"band": 0, "vtune": vhi}, blocks="taps")
    nominal = vco_lib.tap_operating_points(taps_dir, "nominal", header, netlist, vdd, tap_conditions, tap_seed)
    sampled = {}
    for seed in TAP_SEEDS:
        seeded = vco_lib.mismatch_header(taps_dir, header, seed)
        sampled[seed] = vco_lib.tap_operating_points(taps_dir, f"seed{seed:02d}", seeded, netlist, vdd,
                                                     tap_conditions, tap_seed)
    log(f"tap operating points of {len(TAP_SEEDS)} samples done in {time.time() - start:.0f} s")

    spreads = {}
    for index, condition in enumerate(tap_conditions):
        spreads[condition] = vco_lib.tap_spread(nominal[index], {seed: sampled[seed][index] for seed in TAP_SEEDS},
                                                vco_lib.TAPS + ("vb_var",))
    for tap in vco_lib.TAPS:
        figures[f"tap_spread_{tap}_mv"] = max(s[tap]["largest"] for s in spreads.values()) * 1e3
        figures[f"tap_sigma_{tap}_mv"] = max(s[tap]["sigma"] for s in spreads.values()) * 1e3
    figures["tap_spread_mv"] = max(figures[f"tap_spread_{tap}_mv"] for tap in vco_lib.TAPS)
    figures["vb_var_spread_mv"] = max(s["vb_var"]["largest"] for s in spreads.values()) * 1e3
    figures["vb_var_sigma_mv"] = max(s["vb_var"]["sigma"] for s in spreads.values()) * 1e3

    def sampled_margin(found, temp, supply):
        index = tap_conditions.index((temp, supply))
        return vco_lib.worst_sample_margin(found["device_margins"], nominal[index],
                                           {seed: sampled[seed][index] for seed in TAP_SEEDS})

    own_point["sampled"] = sampled_margin(own_point, own_temperature, vdd)
    for (heat, level), found in conditions.items():
        if "sampled" not in found:
            found["sampled"] = sampled_margin(found, TEMPS[heat], supplies[level])
        figures[f"inversion_margin_v_{heat}_{level}"] = found["sampled"][0]
    figures["inversion_margin_v_corner"] = own_point["sampled"][0]
    figures["inversion_margin_v_nominal"] = min([own_margin] + [c["inversion_margin_v"] for c in conditions.values()])
    figures["inversion_margin_v"] = min([own_point["sampled"][0]]
                                        + [c["sampled"][0] for c in conditions.values()])

    # ========================================================================
    # Control input admittance
    # ========================================================================
    rows = vco_lib.vtune_admittance(run_dir, header, netlist, vdd, [vlo, vmid, vhi],
                                    ADMITTANCE_HZ, band=lock_band)
    with open(os.path.join(run_dir, "admittance.txt"), "w") as out:
        out.write(f"# vtune_v freq_hz g_s c_f  band {lock_band}, tank at rest\n")
        for vtune, freq, conductance, capacitance in rows:
            out.write(f"{vtune:.4f} {freq:.6e} {conductance:.6e} {capacitance:.6e}\n")
    capacitance = {(vtune, freq): c for vtune, freq, _, c in rows}
    # The low and high figures are 10 MHz readings, above the corners of the
    # gate bias networks, so they miss the slow part of the load.
    figures["vtune_cap_low_pf"] = capacitance[(vlo, 1e7)] * 1e12
    figures["vtune_cap_high_pf"] = capacitance[(vhi, 1e7)] * 1e12
    figures["vtune_cap_1mhz_pf"] = capacitance[(vmid, 1e6)] * 1e12
    log(f"admittance done in {time.time() - start:.0f} s")

    # ========================================================================
    # Report
    # ========================================================================
    with open(os.path.join(run_dir, "summary.txt"), "w") as out:
        out.write(f"corner {corner} vdd {vdd} window {vlo} to {vhi} V\n")
        out.write("band  f_lo_ghz  f_mid_ghz  f_hi_ghz\n")
        for band in range(16):
            out.write(f"{band:4d}  {table[(band, vlo)] / 1e9:8.4f}  {table[(band, vmid)] / 1e9:9.4f}"
                      f"  {table[(band, vhi)] / 1e9:8.4f}\n")
        out.write(f"bands reaching 4.0 GHz: {reaching}, 4.0 GHz in band {lock_band}"
                  f" at {pick['vtune_v']:.3f} V\n")
        out.write(f"K_VCO over {region[0]:.3f} to {region[-1]:.3f} V, MHz/V\n")
        for band in reaching:
            gains = vco_lib.local_gains(table, band, region)
            out.write(f"  band {band:2d} ratio {ratios[band]:.3f} "
                      + " ".join(f"{k * 1e-6:.1f}" for k in gains) + "\n")
        point, device = tightest
        name = coarse["varactors"][device]["name"]
        out.write(f"least inversion margin {margins[tightest]:.3f} V at {name}, band"
                  f" {points[point]['band']}, gate-to-well {coarse['gate'][tightest]:.3f} V,"
                  f" threshold {abs(coarse['vth'][tightest]):.3f} V\n")
        out.write(f"worst stress {stress:.3f} V across {a} and {b} ({pairs[(a, b)]}),"
                  f" point {points[index]}\n")
        by_device = {}
        for (i, k), value in coarse["stress"].items():
            name = pairs[pair_list[k]]
            by_device[name] = max(by_device.get(name, 0.0), value)
        for name in sorted(by_device):
            out.write(f"  stress {name:<10} {by_device[name]:.3f} V\n")
        out.write(f"cold start keeps band {cold_band} at {vmid:.3f} V\n")
        out.write("supply pushing, MHz/V\n")
        out.write("band  vtune_v  pushing\n")
        for (band, vtune), value in sorted(push_slopes.items()):
            out.write(f"{band:4d}  {vtune:7.4f}  {value * 1e-6:7.2f}\n")
        out.write(f"worst pushing {push['pushing_signed_mhz_per_v']:.2f} MHz/V in band"
                  f" {push['pushing_band']:.0f} at {push['pushing_vtune_v']:.3f} V\n")
        out.write("pushing by temperature at the corner's supply, MHz/V\n")
        out.write("condition  bands           worst_mhz_per_v  band  vtune_v\n")
        for heat, found in pushing.items():
            out.write(f"{heat:<9}  {str(found['bands']):<14}  {found['signed']:15.2f}  {found['band']:4d}"
                      f"  {found['vtune']:7.3f}\n")
        out.write(f"largest pushing {figures['pushing_mhz_per_v']:.2f} MHz/V, {push_worst} condition\n")
        out.write(f"tap operating points, tank at rest, {len(TAP_SEEDS)} mismatch samples against none, mV\n")
        nodes = vco_lib.TAPS + ("vb_var",)
        out.write("temperature  vdd_v  " + "  ".join(f"{node}_v  {node}_largest  {node}_sigma" for node in nodes)
                  + "\n")
        for index, condition in enumerate(tap_conditions):
            temp, supply = condition
            out.write(f"{temp:11g}  {supply:5.3f}  " + "  ".join(
                f"{nominal[index][node]:5.3f}  {spreads[condition][node]['largest'] * 1e3:11.2f}"
                f"  {spreads[condition][node]['sigma'] * 1e3:9.2f}" for node in nodes) + "\n")
        out.write("temperature  vdd_v  reaching        kvco_ratio  worst_band  inversion_margin_v  band"
                  "  sampled_margin_v  seed  varactor\n")
        rows = {(own_temperature, vdd): own_point}
        rows.update({(TEMPS[heat], supplies[level]): found for (heat, level), found in conditions.items()})
        for (temp, supply), found in sorted(rows.items()):
            source = "  corner's own point" if found is own_point else ""
            margin, seed, device = found["sampled"]
            out.write(f"{temp:11g}  {supply:5.3f}  {str(found['reaching']):<14}"
                      f"  {found['kvco_ratio']:10.3f}  {found['ratio_band']:10d}"
                      f"  {found['inversion_margin_v']:18.3f}  {found['margin_band']:4d}"
                      f"  {margin:16.3f}  {seed:4d}  {device}{source}\n")
        out.write(f"runtime {time.time() - start:.0f} s\n")

    names = ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "pushing_mhz_per_v", "stress_v",
             "kvco_ratio", "inversion_margin_v", "kvco_min_mhz_per_v", "kvco_mean_mhz_per_v",
             "kvco_4ghz_mhz_per_v", "vtune_cap_low_pf", "vtune_cap_high_pf", "vtune_cap_1mhz_pf",
             "cold_start_band", "inversion_margin_v_corner", "inversion_margin_v_nominal",
             "pushing_mhz_per_v_corner", "tap_spread_mv", "vb_var_spread_mv", "vb_var_sigma_mv")
    names += tuple(f"{kind}_{heat}_{level}" for kind in ("kvco_ratio", "inversion_margin_v")
                   for heat in TEMPS for level in ("low", "own"))
    names += tuple(f"pushing_mhz_per_v_{heat}" for heat in TEMPS)
    names += tuple(f"tap_{kind}_{tap}_mv" for kind in ("spread", "sigma") for tap in vco_lib.TAPS)
    for name in names:
        if name not in figures:
            raise vco_lib.BenchError("no figure " + name)
    for name in names:
        print(f"{name} = {figures[name]:.4g}")
    log(f"runtime {time.time() - start:.0f} s")
    for name in names:
        if not math.isfinite(figures[name]):
            raise vco_lib.BenchError(f"{name} is not finite")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (vco_lib.BenchError, KeyError, OSError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
