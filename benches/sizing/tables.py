#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py  gm/ID, inverter delay and CML tables
# ----------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Each header matches the sign-off header of its corner line for line.
CORNER_SETTINGS = {
    "typical": ("tt", "nom", "typical", 27, "1.8"),
    "slow":    ("ss", "high", "high", 125, "1.71"),
    "fast":    ("ff", "low", "low", -40, "1.89"),
}
CORNERS = ["typical", "slow", "fast"]

MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors"]


def header_text(corner, pdk_root):
    process, level, rescap, temperature, vdd = CORNER_SETTINGS[corner]
    lib = pdk_root + "/sky130A/libs.tech/combined"
    lines = ["* " + corner]
    for name in ["MC_MM_SWITCH", "MC_PR_SWITCH"]:
        lines.append(".param %s=0" % name)
    for name in ["corner_factor", "process_mc_factor", "mismatch_factor"]:
        lines.append(".param %s=1" % name)
    lines.append(".include %s/continuous/parameters_fet_%s.spice" % (lib, process))
    lines.append(".include %s/continuous/parameters_res_%s.spice" % (lib, level))
    lines.append(".include %s/continuous/parameters_cap_%s.spice" % (lib, level))
    for name in MODEL_FILES:
        lines.append(".include %s/continuous/%s.spice" % (lib, name))
    lines.append(".include %s/corners/%s.spice" % (lib, process))
    lines.append(".include %s/corners/%s/specialized_cells.spice" % (lib, process))
    lines.append(".include %s/rescap/res_%s__cap_%s.spice" % (lib, rescap, rescap))
    lines.append(".include %s/rescap/res_%s__cap_%s__lin.spice" % (lib, rescap, rescap))
    lines.append(".option seed=1 ")
    lines.append(".temp %d" % temperature)
    lines.append(".param vdd=%s" % vdd)
    return "\n".join(lines) + "\n"


def corner_vdd(corner):
    return float(CORNER_SETTINGS[corner][4])

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

class TableError(Exception):
    pass


def run_deck(work, name, text):
    deck = os.path.join(work, name + ".cir")
    log = os.path.join(work, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=work,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=300)
    except subprocess.TimeoutExpired:
        raise TableError("%s: ngspice timed out" % name)
    output = result.stdout.decode(errors="replace")
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise TableError("%s: ngspice exit code %d (see %s)" % (name, result.returncode, log))
    for line in output.splitlines():
        if "error" in line.lower():
            raise TableError("%s: %s (see %s)" % (name, line.strip(), log))


def read_columns(path, count):
    # wrdata with wr_singlescale and wr_vecnames: one title row, then numbers.
    if not os.path.exists(path):
        raise TableError("%s was not written" % path)
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        if len(values) != count:
            raise TableError("%s: %d columns, expected %d" % (path, len(values), count))
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise TableError("%s: value not finite" % path)
        rows.append(values)
    if not rows:
        raise TableError("%s holds no data" % path)
    return rows


def deck_start(title, corner):
    return "%s\n.include header_%s.spice\n.options method=trap\n\n" % (title, corner)


def fet_line(name, drain, gate, source, bulk, device, width, length):
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return ("%s %s %s %s %s %s w=%g l=%g nf=1 ad=%.4g as=%.4g pd=%.4g ps=%.4g\n"
            % (name, drain, gate, source, bulk, device, width, length,
               junction, junction, perimeter, perimeter))


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")

# ----------------------------------------------------------------------------
# gm/ID sweeps
# ----------------------------------------------------------------------------

DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]
LENGTHS = [0.15, 0.18, 0.25, 0.5, 1.0]
SWEEP_WIDTH = 5.0
VGS_STEP = 0.025
QUANTITIES = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth"]


def gmid_table(work, out, device, corner):
    vdd = corner_vdd(corner)
    short = device.replace("sky130_fd_pr__", "")
    name = "gmid_%s_%s" % (short, corner)
    points = int(math.floor(vdd / VGS_STEP + 1e-6))
    pmos = device.startswith("sky130_fd_pr__pfet")

    # The pfet sits with its source at ground and sees negative gate and drain.
    text = deck_start("* gm/ID sweep %s %s" % (short, corner), corner)
    if pmos:
        text += "vgate 0 g 0\nvdrain 0 d %g\n\n" % (vdd / 2)
    else:
        text += "vgate g 0 0\nvdrain d 0 %g\n\n" % (vdd / 2)
    vectors = []
    for index, length in enumerate(LENGTHS):
        text += fet_line("xm%d" % index, "d", "g", "0", "0", device, SWEEP_WIDTH, length)
        for quantity in QUANTITIES:
            vectors.append("@m.xm%d.m%s[%s]" % (index, device, quantity))
    text += "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    text += "save %s\n" % " ".join(vectors)
    text += "dc vgate 0 %.4f %g\n" % (points * VGS_STEP, VGS_STEP)
    text += "wrdata %s.dat %s\n.endc\n.end\n" % (name, " ".join(vectors))
    run_deck(work, name, text)

    rows = read_columns(os.path.join(work, name + ".dat"), 1 + len(vectors))
    if len(rows) != points + 1:
        raise TableError("%s: %d sweep points, expected %d" % (name, len(rows), points + 1))
    table = []
    lines = []
    for index, length in enumerate(LENGTHS):
        curve = []
        for row in rows:
            values = dict(zip(QUANTITIES, row[1 + index * len(QUANTITIES):]))
            current = abs(values["id"])
            gm = abs(values["gm"])
            gds = abs(values["gds"])
            cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
            if current <= 0 or gds <= 0 or cgg <= 0:
                raise TableError("%s: nonpositive current or conductance at L %g" % (name, length))
            point = {
                "vgs": abs(row[0]),
                "density": current / SWEEP_WIDTH,
                "gmid": gm / current,
                "intrinsic": gm / gds,
                "ft": gm / (2 * math.pi * cgg),
                "cgg": cgg / SWEEP_WIDTH,
                "vth": abs(values["vth"]),
            }
            curve.append(point)
            lines.append(["%g" % length, "%.3f" % point["vgs"], "%.5e" % point["density"],
                          "%.4f" % point["gmid"], "%.4f" % point["intrinsic"],
                          "%.5e" % point["ft"], "%.5e" % point["cgg"], "%.4f" % point["vth"]])
        table.append((length, curve))
    write_csv(os.path.join(out, name + ".csv"),
              ["l_um", "vgs_v", "id_per_w_a_per_um", "gm_over_id", "gm_over_gds",
               "ft_hz", "cgg_per_w_f_per_um", "vth_v"], lines)
    return table


def at_gmid(curve, target):
    # Walk down from full overdrive while gm/ID rises. The short pfet has a
    # hump below its peak and every device has a leakage floor near VGS = 0,
    # so a crossing beyond the first maximum is not a valid bias.
    for upper in range(len(curve) - 1, 0, -1):
        high = curve[upper]
        low = curve[upper - 1]
        if low["gmid"] < high["gmid"]:
            return None
        if high["gmid"] <= target <= low["gmid"]:
            fraction = (target - high["gmid"]) / (low["gmid"] - high["gmid"])
            density = math.exp(math.log(high["density"])
                               + fraction * (math.log(low["density"]) - math.log(high["density"])))
            ft = math.exp(math.log(high["ft"]) + fraction * (math.log(low["ft"]) - math.log(high["ft"])))
            return density, ft
    return None


def peak_gmid(curve):
    best = curve[-1]["gmid"]
    for upper in range(len(curve) - 1, 0, -1):
        if curve[upper - 1]["gmid"] < curve[upper]["gmid"]:
            break
        best = curve[upper - 1]["gmid"]
    return best

# ----------------------------------------------------------------------------
# Inverter delay
# ----------------------------------------------------------------------------

INVERTER_WIDTHS = [0.42, 0.84, 1.0, 2.0, 4.0]
FANOUTS = [1, 2, 4, 8]
EXTRA_LOADS = [0, 10, 50]
RAMP = 50e-12
EDGE_START = 0.2e-9
HALF_PERIOD = 2.5e-9


def inverter_subckt(width):
    label = ("%g" % width).replace(".", "p")
    text = ".subckt inverter_%s a y vdd\n" % label
    text += fet_line("xn", "y", "a", "0", "0", "sky130_fd_pr__nfet_01v8", width, 0.15)
    text += fet_line("xp", "y", "a", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", 2 * width, 0.15)
    text += ".ends\n\n"
    return "inverter_" + label, text


def crossing(times, values, level, start, rising):
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before = values[index - 1]
        after = values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def delay_table(work, out, corner):
    vdd = corner_vdd(corner)
    name = "delay_inverter_%s" % corner
    fall_start = EDGE_START + HALF_PERIOD
    stop = EDGE_START + 2 * HALF_PERIOD

    text = deck_start("* inverter delay %s" % corner, corner)
    cells = {}
    for width in INVERTER_WIDTHS:
        cell, body = inverter_subckt(width)
        cells[width] = cell
        text += body
    text += "vsupply vdd 0 %g\n" % vdd
    text += ("vin in 0 pwl(0 0 %g 0 %g %g %g %g %g 0)\n\n"
             % (EDGE_START, EDGE_START + RAMP, vdd, fall_start, vdd, fall_start + RAMP))
    cases = []
    for width in INVERTER_WIDTHS:
        for fanout in FANOUTS:
            for extra in EXTRA_LOADS:
                index = len(cases)
                node = "out%d" % index
                text += "xdut%d in %s vdd %s\n" % (index, node, cells[width])
                for load in range(fanout):
                    text += "xload%d_%d %s nc%d_%d vdd %s\n" % (index, load, node, index, load, cells[width])
                if extra:
                    text += "cextra%d %s 0 %df\n" % (index, node, extra)
                cases.append((width, fanout, extra, node))
    nodes = ["v(in)"] + ["v(%s)" % case[3] for case in cases]
    text += "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    text += "save %s\n" % " ".join(nodes)
    text += "tran 1p %g 0 2p\n" % stop
    text += "wrdata %s.dat %s\n.endc\n.end\n" % (name, " ".join(nodes))
    run_deck(work, name, text)

    rows = read_columns(os.path.join(work, name + ".dat"), 1 + len(nodes))
    times = [row[0] for row in rows]
    source = [row[1] for row in rows]
    input_rise = crossing(times, source, vdd / 2, 0, True)
    input_fall = crossing(times, source, vdd / 2, fall_start, False)
    if input_rise is None or input_fall is None:
        raise TableError("%s: input edges not found" % name)
    lines = []
    for position, (width, fanout, extra, node) in enumerate(cases):
        wave = [row[2 + position] for row in rows]
        marks = [crossing(times, wave, vdd / 2, input_rise, False),
                 crossing(times, wave, 0.8 * vdd, input_rise - RAMP, False),
                 crossing(times, wave, 0.2 * vdd, input_rise - RAMP, False),
                 crossing(times, wave, vdd / 2, input_fall, True),
                 crossing(times, wave, 0.2 * vdd, input_fall - RAMP, True),
                 crossing(times, wave, 0.8 * vdd, input_fall - RAMP, True)]
        if None in marks or marks[3] > stop or marks[0] > fall_start:
            raise TableError("%s: output %s does not switch within the window" % (name, node))
        tphl = marks[0] - input_rise
        tplh = marks[3] - input_fall
        slew = 0.5 * ((marks[2] - marks[1]) + (marks[5] - marks[4]))
        lines.append(["%g" % width, "fo%d+%df" % (fanout, extra),
                      "%.2f" % (tphl * 1e12), "%.2f" % (tplh * 1e12), "%.2f" % (slew * 1e12)])
    write_csv(os.path.join(out, name + ".csv"),
              ["wn_um", "load", "tphl_ps", "tplh_ps", "slew_ps"], lines)

# ----------------------------------------------------------------------------
# CML pair
# ----------------------------------------------------------------------------

PAIR_WIDTHS = [2.0, 4.0, 8.0, 16.0]
TAIL_CURRENTS = [0.25e-3, 0.5e-3, 1.0e-3, 2.0e-3]
SWING = 0.4
# Kit widths of res_high_po, chosen per tail current so the length stays near 2 to 6 um.
RESISTOR_WIDTHS = {0.25e-3: 1.41, 0.5e-3: 2.85, 1.0e-3: 5.73, 2.0e-3: 5.73}
PROBE_LENGTHS = [2.0, 10.0]


def resistor_lengths(work):
    # Sized once at the typical corner and kept at the others, so the table
    # shows the swing that a fixed load gives across corners.
    name = "cml_resistor_typical"
    widths = sorted(set(RESISTOR_WIDTHS.values()))
    text = deck_start("* res_high_po calibration", "typical")
    text += "vprobe top 0 1\n"
    vectors = []
    for index, width in enumerate(widths):
        for step, length in enumerate(PROBE_LENGTHS):
            label = "%d_%d" % (index, step)
            text += "vsense%s top r%s 0\n" % (label, label)
            text += "xr%s r%s 0 0 sky130_fd_pr__res_high_po w=%g l=%g\n" % (label, label, width, length)
            vectors.append("i(vsense%s)" % label)
    text += "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    text += "op\nwrdata %s.dat %s\n.endc\n.end\n" % (name, " ".join(vectors))
    run_deck(work, name, text)

    row = read_columns(os.path.join(work, name + ".dat"), 1 + len(vectors))[0]
    lengths = {}
    for current, width in RESISTOR_WIDTHS.items():
        index = widths.index(width)
        short = 1 / row[1 + 2 * index]
        long = 1 / row[2 + 2 * index]
        slope = (long - short) / (PROBE_LENGTHS[1] - PROBE_LENGTHS[0])
        length = PROBE_LENGTHS[0] + (SWING / current - short) / slope
        if length < 0.5:
            raise TableError("res_high_po w=%g cannot reach %g ohm" % (width, SWING / current))
        lengths[current] = round(length, 2)
    return lengths


def pair_lines(prefix, inp, inn, outp, outn, width, current, resistor):
    text = fet_line("xm%sa" % prefix, outn, inp, "tail" + prefix, "0",
                    "sky130_fd_pr__nfet_01v8_lvt", width, 0.15)
    text += fet_line("xm%sb" % prefix, outp, inn, "tail" + prefix, "0",
                     "sky130_fd_pr__nfet_01v8_lvt", width, 0.15)
    text += "xr%sa vdd %s 0 sky130_fd_pr__res_high_po w=%g l=%g\n" % (prefix, outn, resistor[0], resistor[1])
    text += "xr%sb vdd %s 0 sky130_fd_pr__res_high_po w=%g l=%g\n" % (prefix, outp, resistor[0], resistor[1])
    text += "itail%s tail%s 0 %g\n" % (prefix, prefix, current)
    return text


def cml_table(work, out, corner, lengths):
    vdd = corner_vdd(corner)
    name = "cml_%s" % corner

    # Each input common mode comes from a replica load carrying half the tail
    # current, so it tracks the resistor at every corner.
    text = deck_start("* CML pair %s" % corner, corner)
    text += "vsupply vdd 0 %g\n\n" % vdd
    cases = []
    for width in PAIR_WIDTHS:
        for current in TAIL_CURRENTS:
            index = len(cases)
            resistor = (RESISTOR_WIDTHS[current], lengths[current])
            text += "xrr%d vdd cm%d 0 sky130_fd_pr__res_high_po w=%g l=%g\n" % (index, index, resistor[0], resistor[1])
            text += "ireplica%d cm%d 0 %g\n" % (index, index, current / 2)
            text += "vinp%d inp%d cm%d dc 0 ac 0.5\n" % (index, index, index)
            text += "vinn%d inn%d cm%d dc 0 ac 0.5 180\n" % (index, index, index)
            text += pair_lines("d%d" % index, "inp%d" % index, "inn%d" % index,
                               "outp%d" % index, "outn%d" % index, width, current, resistor)
            text += pair_lines("f%d" % index, "outp%d" % index, "outn%d" % index,
                               "nfp%d" % index, "nfn%d" % index, width, current, resistor)
            text += "\n"
            cases.append((width, current, resistor))
    count = len(cases)
    text += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    text += "op\n"
    text += "wrdata %s_op.dat %s\n" % (name, " ".join("v(cm%d)" % index for index in range(count)))
    text += "ac dec 40 1e6 1e12\n"
    for index in range(count):
        text += "let gain%d = mag(v(outp%d) - v(outn%d))\n" % (index, index, index)
    text += "wrdata %s_ac.dat %s\n.endc\n.end\n" % (name, " ".join("gain%d" % index for index in range(count)))
    run_deck(work, name, text)

    levels = read_columns(os.path.join(work, name + "_op.dat"), 1 + count)[0][1:]
    rows = read_columns(os.path.join(work, name + "_ac.dat"), 1 + count)
    frequencies = [row[0] for row in rows]
    lines = []
    for position, (width, current, resistor) in enumerate(cases):
        magnitude = [row[1 + position] for row in rows]
        gain = magnitude[0]
        corner_frequency = None
        target = gain / math.sqrt(2)
        for index in range(1, len(magnitude)):
            if magnitude[index] < target <= magnitude[index - 1]:
                fraction = ((math.log(magnitude[index - 1]) - math.log(target))
                            / (math.log(magnitude[index - 1]) - math.log(magnitude[index])))
                corner_frequency = math.exp(math.log(frequencies[index - 1]) + fraction
                                            * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
                break
        # Below unity gain the gate-drain feedthrough can hold the response
        # above -3 dB up to the end of the sweep; such a pair is no CML stage
        # and gets an empty bandwidth.
        if corner_frequency is None and gain >= 1:
            raise TableError("%s: no -3 dB point for W %g at %g A" % (name, width, current))
        load = 2 * (vdd - levels[position]) / current
        lines.append(["%g" % width, "%g" % (current * 1e3), "%g" % resistor[0], "%g" % resistor[1],
                      "%.1f" % load, "%.4f" % (load * current), "%.4f" % gain,
                      "%.4f" % (20 * math.log10(gain)),
                      "" if corner_frequency is None else "%.4e" % corner_frequency])
    write_csv(os.path.join(out, name + ".csv"),
              ["w_um", "itail_ma", "res_w_um", "res_l_um", "r_load_ohm", "swing_v",
               "gain_v_per_v", "gain_db", "bw_3db_hz"], lines)

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

SUMMARY_LENGTHS = [0.15, 0.5]
SUMMARY_TARGETS = [8, 12, 16]


def summary(out, tables):
    lines = ["Current density and fT against gm/ID, W 5 um, VDS = vdd/2 (kit models, schematic).",
             "Generated by benches/sizing/tables.py from the gm/ID sweeps in this folder.", ""]
    title = "%-30s %-8s %5s %6s %13s %9s" % ("device", "corner", "L um", "gm/ID", "ID/W A/um", "fT GHz")
    lines.append(title)
    lines.append("-" * len(title))
    for device in DEVICES:
        for corner in CORNERS:
            for length, curve in tables[(device, corner)]:
                if length not in SUMMARY_LENGTHS:
                    continue
                for target in SUMMARY_TARGETS:
                    found = at_gmid(curve, target)
                    if found is None:
                        lines.append("%-30s %-8s %5.2f %6d   not reached (peak %.1f)"
                                     % (device, corner, length, target, peak_gmid(curve)))
                    else:
                        lines.append("%-30s %-8s %5.2f %6d %13.3e %9.2f"
                                     % (device, corner, length, target, found[0], found[1] / 1e9))
    with open(os.path.join(out, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Generate sizing tables from the kit.")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--work", default="build/sizing_runs")
    parser.add_argument("--only", choices=["gmid", "delay", "cml"], action="append")
    arguments = parser.parse_args()
    parts = arguments.only or ["gmid", "delay", "cml"]

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("tables: PDK_ROOT is not set", file=sys.stderr)
        return 1
    os.makedirs(arguments.out, exist_ok=True)
    os.makedirs(arguments.work, exist_ok=True)
    for corner in CORNERS:
        with open(os.path.join(arguments.work, "header_%s.spice" % corner), "w") as handle:
            handle.write(header_text(corner, pdk_root))

    try:
        if "gmid" in parts:
            tables = {}
            for device in DEVICES:
                for corner in CORNERS:
                    tables[(device, corner)] = gmid_table(arguments.work, arguments.out, device, corner)
                    print("tables: gmid %s %s" % (device, corner), flush=True)
            summary(arguments.out, tables)
        if "delay" in parts:
            for corner in CORNERS:
                delay_table(arguments.work, arguments.out, corner)
                print("tables: delay %s" % corner, flush=True)
        if "cml" in parts:
            lengths = resistor_lengths(arguments.work)
            for corner in CORNERS:
                cml_table(arguments.work, arguments.out, corner, lengths)
                print("tables: cml %s" % corner, flush=True)
    except TableError as problem:
        print("tables: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
