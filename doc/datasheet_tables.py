#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_tables.py   Datasheet result tables from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MISSING = "not in this run"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sources of the figures
# ---------------------------------------------------------------------------

# Keyed by bench or bench.figure. The kind says what was simulated: "model"
# is loopsim, "transistors" a schematic run (with any drawn cell extracted),
# "fitted" the loop bench's settling run.
SOURCES = {
    "vco":                  ("vco bench", "transistors"),
    "pump":                 ("pump bench", "transistors"),
    "startup":              ("start-up bench", "transistors"),
    "pumpcharge":           ("pumpcharge bench", "transistors"),
    "pfdcp":                ("pfdcp bench", "transistors"),
    "pfdloop":              ("pfdloop bench, closed form on transistor measurements", "transistors"),
    "pfdwide":              ("pfdwide bench", "transistors"),
    "quadrature":           ("quadrature bench, worst of the samples", "transistors"),
    "spacing":              ("spacing bench", "transistors"),
    "bias":                 ("bias bench", "transistors"),
    "divider":              ("divider bench", "transistors"),
    "standby":              ("standby bench, operating points", "transistors"),
    "model":                ("model bench, loopsim", "model"),
    "model.map_settle_mhz": ("model bench, band map", "transistors"),
    "model.jitter_ps":      ("model bench, loopsim, estimate from .noise and the ISF", "model"),
    "loop":                 ("loop bench", "transistors"),
    "loop.lock_error_ps":   ("loop bench, locked run", "transistors"),
    "loop.drift_ps":        ("loop bench, locked run", "transistors"),
    "loop.count_ok":        ("loop bench, locked run", "transistors"),
    "loop.power_mw":        ("loop bench, locked run", "transistors"),
    "loop.start_error_ps":  ("loop bench, step run", "transistors"),
    "loop.correction_ok":   ("loop bench, step run", "transistors"),
    "loop.settling_lock_error_ps": ("loop bench, settling run", "fitted"),
    "loop.settling_drift_ps":      ("loop bench, settling run", "fitted"),
    "loop.model_error_pct": ("loop bench, step run and loopsim", "transistors"),
    "loop.bandwidth_fit_error_pct": ("loop bench, step run and loopsim", "transistors"),
    "logic":                ("logic bench", "rtl"),
    "flow":                 ("flow bench", "flow"),
}

BENCH_TEXT = {
    "vco":        "The vco bench simulates the oscillator, coil and bias with the divider inputs as load.",
    "pump":       "The pump bench simulates the detector, pump, filter and bias.",
    "pumpcharge": "The pumpcharge bench runs locked cycles of the detector, pump, filter and bias at "
                  "fixed offsets and reads the net charge and the dummy node.",
    "pfdcp":      "The pfdcp bench simulates the detector, pump and filter at three control voltages "
                  "and takes K_VCO and the vtune load from the oscillator.",
    "pfdloop":    "The pfdloop bench finds the locking band at the corner and at -40 and 125 C, and gives "
                  "the closed-form crossover and phase margin from K_VCO, the loaded filter, the pump "
                  "current and the detector delay measured there, also for a band held through a "
                  "temperature swing.",
    "pfdwide":    "The pfdwide bench drives the detector's phase flag with fixed offsets.",
    "startup":    "The start-up bench starts bias and oscillator at the sequencer's timing, records the taps "
                  "with the tank at rest and counts the oscillator with the taps held at each count window's "
                  "mean, at the corner and at -40 and 125 C.",
    "quadrature": "The quadrature bench simulates the dividers and phase buffers with mismatch, with the "
                  "lane spines loaded by the lane inputs' pin capacitance, and "
                  "each corner gives the worst of its samples. The slow corner's samples run again at -40 C "
                  "for quadrature_cold.",
    "spacing":    "The spacing bench simulates the drawn divider alone with its next stages as loads.",
    "bias":       "The bias bench starts the bias from supply ramps and en steps with mismatch, and checks "
                  "the divider lines with en_div low.",
    "divider":    "The divider bench runs div_quad, div_cml2 with its dummy and div_tspc from a sine of "
                  "the tank's swing once at the corner (at -40 C at slow and 125 C at fast), then div_cml2 "
                  "with its dummy, div_tspc and both clk_pre in each mode at the corner and at -40 and "
                  "125 C, and counts missing and extra output edges.",
    "standby":    "The standby bench takes the supply current of the whole macro in standby against that "
                  "with every block on, from operating points.",
    "model":      "The model bench measures every block at the corner and runs loopsim, the "
                  "event-driven loop model around the Verilated control logic, on those measurements.",
    "loop":       "The loop bench runs the closed loop in three runs (settling, locked and step), and "
                  "each figure names its run.",
    "logic":      "The logic bench runs the RTL around loopsim and the Icarus reset test, with no "
                  "process corner.",
    "flow":       "The flow bench places and routes the control logic and times it at its own slow "
                  "and fast corners in one run.",
}

BENCH_ORDER = ["vco", "startup", "pump", "pumpcharge", "pfdcp", "pfdloop", "pfdwide", "quadrature", "spacing", "divider", "bias", "standby", "model", "loop", "logic", "flow"]

# Figures printed beside the rows, shown with no limit
UNJUDGED = {
    "vco": [
        ("kvco_4ghz_mhz_per_v", "K_VCO at 4.0 GHz", "MHz/V"),
        ("vtune_cap_1mhz_pf",   "vtune load at mid control, 1 MHz", "pF"),
    ],
    "pump": [
        ("icp_min_ua", "I_CP at mid control, trim 0", "uA"),
        ("icp_mid_ua", "I_CP at mid control, trim 8", "uA"),
        ("icp_max_ua", "I_CP at mid control, trim 15", "uA"),
    ],
    "model": [
        ("bw3db_min_mhz",    "Closed-loop -3 dB bandwidth, least over bands", "MHz"),
        ("bw3db_max_mhz",    "Closed-loop -3 dB bandwidth, greatest over bands", "MHz"),
        ("map_settle_mhz",   "Band map against a 200 ns run", "MHz"),
        ("jitter_vco_ps",    "Integrated jitter from the oscillator, estimate", "ps"),
        ("jitter_pump_ps",   "Integrated jitter from the pump, scaled by its measured transfer in lock, estimate", "ps"),
        ("jitter_filter_ps", "Integrated jitter from the filter resistors, estimate", "ps"),
        ("jitter_ref_ps",    "Integrated jitter from the reference, estimate", "ps"),
    ],
    "loop": [
        ("settling_lock_error_ps", "Largest offset over the last 20 cycles of the fitted settling run", "ps"),
        ("settling_drift_ps",      "Change of offset over the last 20 cycles of the fitted settling run", "ps"),
    ],
    "flow": [
        ("power_mw", "Power of the routed control logic", "mW"),
    ],
}

# Plan budgets (architecture plan, section 5)
JITTER_BUDGET = [
    ("Oscillator (devices, tail, varactor bias resistors)", "0.6", ["jitter_vco_ps"]),
    ("Pump, filter resistors, detector and dividers", "0.6", ["jitter_pump_ps", "jitter_filter_ps"]),
    ("Reference", "0.5", ["jitter_ref_ps"]),
    ("Total, root sum of squares", "0.98", ["jitter_ps"]),
]

POWER_BUDGET = [
    ("vco core", "4.5"),
    ("div_quad, div_cml2 and its dummy, div_tspc, clk_pre", "6.2"),
    ("phase_buffer x4 with lane loads", "9.0"),
    ("pfd, charge_pump, bias", "3.2"),
]

LOCK_BUDGET = [
    ("Bias start-up, to preset", "0.5"),
    ("Oscillator start-up and band search, to pump enable", "13.75"),
    ("Acquisition and lock detection, to the locked flag", "3.0"),
    ("Total, cold start to lock", "17.3"),
]


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------

def number(text, where):
    try:
        value = Decimal(text.strip())
    except InvalidOperation:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not value.is_finite():
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or next(csv.reader([lines[0]])) != VALUES_HEADER:
        raise InputError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for index, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{path}, line {index}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise InputError(f"{where}: expected {len(VALUES_HEADER)} fields, read {fields}")
        row, place, text, unit, netlist = fields
        corner = place.split()[0]
        values.setdefault((row, corner), []).append((number(text, where), netlist))
    return values


def read_figures(folder):
    figures = {}
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = Decimal(match.group(2))
    return figures


def bench_figures(spec, bench, corners):
    # A bench with no corners runs once, in a folder named after the first corner
    found = {}
    for corner in corners:
        folder = spec / bench / corner
        if folder.is_dir():
            found[corner] = read_figures(folder)
    return found


def read_config(path, root):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include")
    if included:
        with open(root / included, "rb") as handle:
            base = tomllib.load(handle)
        for key in ("corner", "spec", "bench", "cell"):
            config[key] = base.get(key, []) + config.get(key, [])
    config.setdefault("name", path.stem)
    return config


def read_pending(path):
    items = []
    if not path.is_file():
        raise InputError(f"{path}: missing")
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        items.append((key, reason.strip()))
    return items


# ---------------------------------------------------------------------------
# Rows and margins
# ---------------------------------------------------------------------------

def plain(value):
    if value == value.to_integral_value() and abs(value) < Decimal("1e6"):
        return str(int(value))
    return str(value)


def worst(values, row):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return min(values, key=lambda value: margin_of(value, row))


def margin_of(value, row):
    margins = []
    if "max" in row:
        margins.append(Decimal(str(row["max"])) - value)
    if "min" in row:
        margins.append(value - Decimal(str(row["min"])))
    return min(margins)


def limit_text(row, corners):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    text = " and ".join(parts)
    notes = []
    if row.get("corners") and list(row["corners"]) != list(corners):
        notes.append(", ".join(row["corners"]) + " only")
    if row.get("stretch"):
        notes.append("stretch")
    return text + (f" ({', '.join(notes)})" if notes else "")


def source_text(bench, figure, cells, drawn, netlists):
    label, kind = SOURCES.get(f"{bench}.{figure}", SOURCES.get(bench, (f"{bench} bench", "")))
    if kind == "model":
        return f"{label}, model"
    if kind == "rtl":
        return f"{label}, RTL"
    if kind == "flow":
        return f"{label}, routed netlist"
    if kind == "fitted":
        return f"{label}, fitted oscillator and divider, other blocks schematic"
    if netlists and all(netlist == "layout" for netlist in netlists):
        return f"{label}, extracted layout"
    held = [cell for cell in drawn if cell in cells]
    if kind == "transistors" and held:
        return f"{label}, schematic with {' and '.join(held)} extracted"
    if kind == "transistors":
        return f"{label}, schematic"
    return f"{label}, " + (", ".join(sorted(set(netlists))) or "source not recorded")


class Run:
    def __init__(self, signoff, configs, root):
        self.root = root
        self.missing = []
        self.tables = []
        self.figures = {}
        self.corners = None
        self.rows = {}
        self.summary = {}
        for path in configs:
            self.read(signoff, path)

    def read(self, signoff, path):
        config = read_config(path, self.root)
        name = config["name"]
        corners = [corner["name"] for corner in config.get("corner", [])]
        if self.corners is None:
            self.corners = corners
        spec = signoff / name / "spec"
        values = read_values(spec / "values.csv")
        benches = {bench["name"]: bench for bench in config.get("bench", [])}
        drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
        if config.get("library", {}).get("layout"):
            drawn += list(config["library"].get("cells", []))
        groups = {}
        for row in config.get("spec", []):
            bench = row["figure"].split(".")[0]
            groups.setdefault(bench, []).append(row)
        for bench in list(benches) + list(UNJUDGED):
            if bench in benches or bench in groups:
                groups.setdefault(bench, [])
        order = [bench for bench in BENCH_ORDER if bench in groups]
        order += [bench for bench in groups if bench not in order]
        for bench in order:
            self.figures[bench] = bench_figures(spec, bench, corners)
            table = self.bench_table(name, bench, groups[bench], benches.get(bench, {}), corners, values, drawn)
            self.tables.append((bench, table))

    def bench_table(self, name, bench, rows, entry, corners, values, drawn):
        cells = entry.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        printed = self.figures[bench]
        lines = []
        for row in rows:
            figure = row["figure"].split(".", 1)[1]
            judged = list(row.get("corners") or corners)
            cells_out, worst_values, netlists, absent = [], [], [], False
            for corner in corners:
                found = values.get((row["name"], corner))
                if corner in judged and found:
                    value = worst([item[0] for item in found], row)
                    worst_values.append(value)
                    netlists += [item[1] for item in found]
                    cells_out.append(plain(value))
                elif corner in judged:
                    absent = True
                    cells_out.append(MISSING)
                    self.missing.append(f"{name}:spec:{row['name']} at {corner} ({row['figure']})")
                elif figure in printed.get(corner, {}):
                    cells_out.append(plain(printed[corner][figure]))
                else:
                    cells_out.append("-")
            if worst_values and not absent:
                margin = min(margin_of(value, row) for value in worst_values)
                status = "met" if margin >= 0 else "missed"
                margin_cell = ("+" if margin > 0 else "") + plain(margin)
            else:
                margin, status, margin_cell = None, MISSING, "-"
            if row.get("stretch") and margin is not None:
                status += " (stretch)"
            self.rows[f"{name}:spec:{row['name']}"] = (row, worst_values, margin)
            self.summary[row["name"]] = {
                "limit": limit_text(row, corners), "cells": cells_out, "margin": margin_cell, "status": status,
                "worst": plain(worst(worst_values, row)) if worst_values and not absent else "-",
                "source": source_text(bench, figure, cells, drawn, netlists)}
            lines.append([
                f"``{row['name']}``",
                escape(strip_kind(row.get("about", ""))),
                limit_text(row, corners),
                *cells_out,
                margin_cell,
                status,
                source_text(bench, figure, cells, drawn, netlists),
            ])
        once = entry.get("no_corners") or not entry
        for figure, label, unit in UNJUDGED.get(bench, []):
            cells_out = []
            for corner in corners:
                if figure in printed.get(corner, {}):
                    cells_out.append(plain(printed[corner][figure]))
                elif once and corner != corners[0]:
                    cells_out.append("-")
                else:
                    cells_out.append(MISSING)
                    self.missing.append(f"{bench}.{figure} at {corner}")
            lines.append(["", f"{escape(label)} ({unit})", "none", *cells_out, "-", "-",
                          source_text(bench, figure, cells, drawn, [])])
        return lines

    def value(self, bench, figure, corner):
        return self.figures.get(bench, {}).get(corner, {}).get(figure)


def strip_kind(about):
    return re.sub(r"\s*\((transistors|model)\)\s*$", "", about)


def escape(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def glue(words):
    out = []
    for word in words:
        if out and re.fullmatch(r"[-+]+", word):
            out[-1] += " " + word
        else:
            out.append(word)
    return out


def fit(widths, rows):
    widths = list(widths)
    for cells in rows:
        for column, cell in enumerate(cells):
            longest = max((len(word) for word in glue(cell.split())), default=0)
            widths[column] = max(widths[column], longest)
    return widths


def grid(header, rows, widths):
    def wrap(text, width):
        # A line may not start with a lone dash, which would read as a list item
        lines = []
        for word in glue(text.split()):
            if lines and len(lines[-1]) + 1 + len(word) <= width:
                lines[-1] += " " + word
            else:
                lines.append(word)
        return lines or [""]

    def border(char):
        return "+" + "+".join(char * (width + 2) for width in widths) + "+"

    # A lone dash in a cell is escaped, so it is not read as an empty list item
    def lines_of(cells):
        wrapped = [wrap("\\-" if cell == "-" else cell, width) for cell, width in zip(cells, widths)]
        height = max(len(cell) for cell in wrapped)
        out = []
        for index in range(height):
            parts = [(cell[index] if index < len(cell) else "").ljust(width) for cell, width in zip(wrapped, widths)]
            out.append("| " + " | ".join(parts) + " |")
        return out

    widths = fit(widths, [header] + rows)
    out = [border("-")] + lines_of(header) + [border("=")]
    for cells in rows:
        out += lines_of(cells) + [border("-")]
    return "\n".join(out)


def results_block(run, name):
    out = [f"Every figure in the following tables comes from the {name}. The margin is taken at the "
           "worst judged corner and is positive where the limit is met. A dash marks a corner that "
           "the row does not judge and the bench did not print."]
    header = ["Row", "Description", "Limit", *run.corners, "Margin", "Status", "Source"]
    widths = [18, 34, 16] + [8] * len(run.corners) + [8, 10, 26]
    widths = fit(widths, [row for _, table in run.tables for row in table])
    for bench, table in run.tables:
        if not table:
            continue
        out.append(BENCH_TEXT.get(bench, f"The following rows come from the {bench} bench."))
        out.append(grid(header, table, widths))
    return "\n\n".join(out)


def budget_blocks(run, name):
    corners = run.corners
    out = []

    # jitter
    rows = []
    for label, budget, figures in JITTER_BUDGET:
        cells = []
        for corner in corners:
            found = [run.value("model", figure, corner) for figure in figures]
            if any(value is None for value in found):
                cells.append(MISSING)
            else:
                total = math.sqrt(sum(float(value) ** 2 for value in found))
                cells.append(f"{total:.3f}" if len(found) > 1 else plain(found[0]))
        rows.append([label, budget, *cells])
    out.append(f"The jitter budget of the plan is set against the model bench's estimates from the {name} "
               "in the following table (ps rms, 10 kHz to 62.5 MHz). Every figure is an estimate from "
               "the model, built from .noise and the impulse sensitivity function, because ngspice "
               "has no periodic noise analysis.")
    out.append(grid(["Source", "Budget", *corners], rows, [40, 8] + [15] * len(corners)))

    # power
    typical = corners[0]
    loop_power = run.value("loop", "power_mw", typical)
    flow_power = run.value("flow", "power_mw", typical)
    rows = [[label, budget, "not measured by block"] for label, budget in POWER_BUDGET]
    analog_budget = sum(Decimal(budget) for _, budget in POWER_BUDGET)
    rows.append(["Analog blocks, lane loads included", plain(analog_budget),
                 plain(loop_power) if loop_power is not None else MISSING])
    rows.append(["pll_ctrl", "0.5", plain(flow_power) if flow_power is not None else MISSING])
    total = MISSING
    if loop_power is not None and flow_power is not None:
        total = plain(loop_power + flow_power)
    rows.append(["Total", plain(analog_budget + Decimal("0.5")), total])
    out.append(f"The power budget of the plan at the {typical} corner is set against the {name} in the "
               "following table (mW). The analog figure is the supply power of the loop bench's locked "
               "run (transistors, div_quad extracted), and the pll_ctrl figure is the flow bench's "
               "power report. No bench splits the supply current by block.")
    out.append(grid(["Block", "Budget", f"{typical}"], rows, [52, 8, 22]))

    # lock time
    steps = {corner: lock_steps(run, corner) for corner in corners}
    rows = []
    for index, (label, budget) in enumerate(LOCK_BUDGET):
        rows.append([label, budget, *[steps[corner][index] for corner in corners]])
    out.append(f"The lock-time budget of the plan is set against the model bench's cold start from the "
               f"{name} in the following table (us). The steps are read from loopsim's trace of the "
               "control outputs, so the band search includes the oscillator start-up.")
    out.append(grid(["Step", "Budget", *corners], rows, [52, 8] + [9] * len(corners)))
    return "\n\n".join(out[:2]), "\n\n".join(out[2:4]), "\n\n".join(out[4:])


def lock_steps(run, corner):
    lock_time = run.value("model", "lock_time_us", corner)
    path = run.spec / "model" / corner / "coldstart.txt"
    if lock_time is None or not path.is_file():
        run.missing.append(f"model cold start trace at {corner}")
        return [MISSING] * 4
    lines = path.read_text().splitlines()
    names = lines[0].lstrip("#").split()
    try:
        time, preset, pump = names.index("time_us"), names.index("preset"), names.index("en_cp")
    except ValueError:
        raise InputError(f"{path}: no time_us, preset and en_cp columns") from None
    preset_at = pump_at = None
    for number_line, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise InputError(f"{path}, line {number_line}: {len(words)} columns, expected {len(names)}")
        if preset_at is None and float(words[preset]) > 0.5:
            preset_at = Decimal(words[time])
        if pump_at is None and float(words[pump]) > 0.5:
            pump_at = Decimal(words[time])
    if preset_at is None or pump_at is None:
        raise InputError(f"{path}: preset or the pump enable never rises")
    return [f"{preset_at:.2f}", f"{pump_at - preset_at:.2f}", f"{lock_time - pump_at:.2f}", plain(lock_time)]


def band_map_block(run, name):
    corners = run.corners
    bands = {}
    for corner in corners:
        path = run.spec / "vco" / corner / "bandmap.txt"
        if not path.is_file():
            run.missing.append(f"vco band map at {corner}")
            continue
        points = {}
        for index, line in enumerate(path.read_text().splitlines(), start=1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 3:
                raise InputError(f"{path}, line {index}: expected band, vtune and frequency")
            points.setdefault(int(words[0]), []).append((float(words[1]), float(words[2])))
        for band, curve in points.items():
            curve.sort()
            middle = min(curve, key=lambda point: abs(point[0] - (curve[0][0] + curve[-1][0]) / 2))
            bands.setdefault(band, {})[corner] = (curve[0][1], middle[1], curve[-1][1])
    rows = []
    for band in sorted(bands):
        cells = [str(band)]
        for corner in corners:
            found = bands[band].get(corner)
            cells += [f"{value / 1e9:.3f}" for value in found] if found else [MISSING, "", ""]
        rows.append(cells)
    picks = []
    for corner in corners:
        pick = cold_start_pick(run, corner)
        picks.append(f"{corner} {pick}")
    text = (f"The band map of every corner is given in the following table, from the vco bench of the "
            f"{name} (schematic with div_quad extracted). Each corner gives the frequency at the low "
            "end, the middle and the high end of the control window in GHz. Band 0 has the least "
            "capacitance. The cold start of the model bench picked " + "; ".join(picks) + ".")
    return text + "\n\n" + simple_band_table(corners, rows)


def cold_start_pick(run, corner):
    path = run.spec / "model" / corner / "coldstart.txt"
    if not path.is_file():
        return MISSING
    lines = path.read_text().splitlines()
    names = lines[0].lstrip("#").split()
    last = lines[-1].split()
    try:
        return f"band {last[names.index('band')]} with trim {last[names.index('trim')]}"
    except (ValueError, IndexError):
        raise InputError(f"{path}: no band and trim columns") from None


def simple_band_table(corners, rows):
    widths = [4] + [6] * (3 * len(corners))
    span = 3 * 6 + 2 * 2

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    rule = "  ".join("=" * width for width in widths)
    top = "  ".join(["Band".ljust(4)] + [corner.ljust(span) for corner in corners]).rstrip()
    under = "  ".join(["-" * 4] + ["-" * span] * len(corners))
    sub = line([""] + ["low", "middle", "high"] * len(corners))
    body = [line(cells) for cells in rows]
    return "\n".join([rule, top, under, sub, rule] + body + [rule])


def loop_block(run, name):
    corners = run.corners
    specs = [
        ("K_VCO at 4.0 GHz (MHz/V)", "vco", "kvco_4ghz_mhz_per_v"),
        ("I_CP at mid control, trim 0 (uA)", "pump", "icp_min_ua"),
        ("I_CP at mid control, trim 15 (uA)", "pump", "icp_max_ua"),
        ("Loop bandwidth, least over bands (MHz)", "model", "bw_min_mhz"),
        ("Loop bandwidth, greatest over bands (MHz)", "model", "bw_max_mhz"),
        ("Phase margin, least over bands (deg)", "model", "pm_min_deg"),
        ("Closed-loop -3 dB bandwidth, least (MHz)", "model", "bw3db_min_mhz"),
        ("Closed-loop -3 dB bandwidth, greatest (MHz)", "model", "bw3db_max_mhz"),
    ]
    rows = [["Division ratio N", *["32"] * len(corners)]]
    for label, bench, figure in specs:
        cells = []
        for corner in corners:
            value = run.value(bench, figure, corner)
            cells.append(plain(value) if value is not None else MISSING)
        rows.append([label, *cells])
    rows.append(["Band and trim of the cold start", *[cold_start_pick(run, corner) for corner in corners]])
    text = (f"The loop parameters of every corner are given in the following table, from the {name}. "
            "K_VCO comes from the vco bench, I_CP from the pump bench (transistors), and the "
            "bandwidths and phase margin from loopsim on the measured blocks (model).")
    return text + "\n\n" + grid(["Parameter", *corners], rows, [44] + [19] * len(corners))


def pending_block(run, items):
    rows = []
    listed = set()
    for key, reason in items:
        listed.add(key)
        found = run.rows.get(key)
        figure = "-"
        if found:
            row, values, margin = found
            unit = f" {row['unit']}" if row.get("unit") else ""
            figure = f"{plain(worst(values, row))}{unit}" if values else MISSING
        rows.append([f"``{key}``", figure, escape(reason)])
    for key, (row, values, margin) in run.rows.items():
        if key in listed or row.get("stretch"):
            continue
        if margin is None or margin < 0:
            unit = f" {row['unit']}" if row.get("unit") else ""
            figure = f"{plain(worst(values, row))}{unit}" if values and margin is not None else MISSING
            rows.append([f"``{key}``", figure, "missed in this run and not on the pending list"])
    text = ("Every row and part that is not met or not built yet is listed in the following table with "
            "its worst figure in this run, where a row has one.")
    return text + "\n\n" + grid(["Item", "Worst figure", "Reason"], rows, [34, 15, 70])


def layout_block(run, signoff, names, name):
    rows = []
    for config in names:
        path = signoff / config / "report.json"
        if not path.is_file():
            run.missing.append(f"{path}")
            continue
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise InputError(f"{path}: {error}") from None
        for check in ("drc", "lvs", "pex"):
            for item in report.get("checks", {}).get(check, {}).get("items", []):
                rows.append([check.upper() if check != "pex" else "extraction", item.get("name", ""),
                             item.get("status", ""), escape(item.get("text", ""))])
        for figure, value in report.get("figures", {}).items():
            if figure.endswith(".area_um2"):
                rows.append(["area", figure.split(".")[0], "-", f"{value:.0f} um2"])
    if not rows:
        return "No drawn block was checked in this run."
    text = f"The checks of the drawn blocks in the {name} are given in the following table."
    return text + "\n\n" + grid(["Check", "Cell", "Status", "Result"], rows, [10, 10, 6, 60])


def views_block(configs, root):
    main = configs[0]
    cells = list(main.get("library", {}).get("cells", []))
    drawn = {cell["name"] for cell in main.get("cell", []) if cell.get("layout")}
    for config in configs[1:]:
        if config.get("library", {}).get("layout"):
            drawn |= set(config["library"].get("cells", []))
    benches = {}
    for bench in main.get("bench", []):
        held = bench.get("cell", [])
        for cell in [held] if isinstance(held, str) else held:
            benches.setdefault(cell, []).append(bench["name"])
    rows = []
    for cell in cells:
        schematic = f"cells/{cell}.spice"
        if not (root / schematic).is_file():
            raise InputError(f"{schematic}: missing")
        if cell in drawn:
            script = f"layout/{cell}.py"
            if not (root / script).is_file():
                raise InputError(f"{script}: missing for drawn cell {cell}")
            views = [script, "Magic, capacitance only", f"build/lef/{cell}.lef", "extraction"]
        else:
            views = ["not drawn", "-", "-", "schematic"]
        rows.append([cell, schematic] + views[:3] + [" ".join(benches.get(cell, [])) or "none", views[3]])
    text = ("The views of every block are given in the following table, with the benches that hold it and "
            "the view those benches simulate. A drawn block's GDS comes from its script (make layout), its "
            "extraction from signoff, and its abstract from Magic (make lef).")
    return text + "\n\n" + grid(["Block", "Schematic", "Layout", "Extraction", "Abstract", "Benches", "Simulated"],
                                  rows, [12, 24, 20, 12, 24, 36, 10])


def phase_noise_block(run):
    if all((run.spec / "model" / corner / "phase_noise.txt").is_file() for corner in run.corners):
        return (".. figure:: plots/phase_noise.png\n   :width: 100%\n\n"
                "   Closed-loop phase noise by source at the three corners, an estimate of the model bench "
                "from .noise and the impulse sensitivity function (model).")
    return "The model bench of this run wrote no phase noise by source, so none is plotted."


def crossings_block(path, section):
    # The page is copied in, not included, because its own title and numbers
    # would stand beside the datasheet's sections.
    if not path.is_file():
        print(f"datasheet_tables: {path} is not there, so the crossings are left out", file=sys.stderr)
        return "No crossing runs are recorded."
    lines = path.read_text().splitlines()
    body = []
    index = 0
    while index < len(lines) and (lines[index].startswith("..") or not lines[index].strip()):
        index += 1
    if index + 1 < len(lines) and re.fullmatch(r"=+", lines[index + 1].strip()):
        index += 2
    while index < len(lines):
        line = lines[index]
        heading = re.fullmatch(r"(\d+) (.+)", line)
        below = lines[index + 1] if index + 1 < len(lines) else ""
        if heading and re.fullmatch(r"-+", below) and len(below) == len(line):
            title = f"{section}.{heading.group(1)} {heading.group(2)}"
            body += [title, "-" * len(title)]
            index += 2
            continue
        body.append(line)
        index += 1
    return "\n".join(body).strip()


# ---------------------------------------------------------------------------
# README results
# ---------------------------------------------------------------------------

README_BEGIN = "<!-- begin results: generated by doc/datasheet_tables.py --readme; do not edit -->"
README_END = "<!-- end results -->"


def locked_rows(config_path, root):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    if not config.get("include"):
        raise InputError(f"{config_path}: no locked limits included")
    with open(root / config["include"], "rb") as handle:
        return [row["name"] for row in tomllib.load(handle).get("spec", [])]


def readme_block(run, name, names):
    out = [f"The following table gives every row of the specification at the three corners, from the {name}. "
           "The margin is taken at the worst judged corner and is positive where the limit is met, "
           "and a dash marks a corner that the row does not judge.", "",
           "| Row | Limit | " + " | ".join(run.corners) + " | Worst | Margin | Status | Source |",
           "|---|---|" + "---|" * len(run.corners) + "---|---|---|---|"]
    for row in names:
        if row not in run.summary:
            raise InputError(f"row {row} of the specification is not in the configuration's benches")
        item = run.summary[row]
        out.append("| " + " | ".join([f"`{row}`", item["limit"], *item["cells"], item["worst"], item["margin"], item["status"],
                                      item["source"]]).replace("\n", " ") + " |")
    return "\n".join(out)


def write_readme(path, text):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    old = path.read_text()
    if old.count(README_BEGIN) != 1 or old.count(README_END) != 1 or old.index(README_BEGIN) > old.index(README_END):
        raise InputError(f"{path}: no single results block between its markers")
    head, rest = old.split(README_BEGIN)
    _, tail = rest.split(README_END)
    path.write_text(f"{head}{README_BEGIN}\n{text}\n{README_END}{tail}")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def block(name, text):
    return f".. begin {name}\n\n{text}\n\n.. end {name}\n"


def generate(args):
    root = Path(args.root)
    signoff = root / args.signoff
    if args.config:
        configs = [root / config for config in args.config]
    else:
        # The configuration that includes the locked limits is the main one
        found = [path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")]
        configs = sorted(found, key=lambda path: ("include" not in read_config(path, root), path.name))
    names = [read_config(path, root)["name"] for path in configs]
    run = Run(signoff, configs, root)
    run.spec = signoff / names[0] / "spec"
    name = args.run

    # blocks
    jitter, power, lock = budget_blocks(run, name)
    blocks = [
        block("results", results_block(run, name)),
        block("band-map", band_map_block(run, name)),
        block("loop", loop_block(run, name)),
        block("jitter-budget", jitter),
        block("power-budget", power),
        block("phase-noise", phase_noise_block(run)),
        block("lock-budget", lock),
        block("layout", layout_block(run, signoff, names, name)),
        block("views", views_block([read_config(path, root) for path in configs], root)),
        block("crossings", crossings_block(root / args.crossings, args.crossings_section)),
        block("unmet", pending_block(run, read_pending(root / args.pending))),
    ]
    missing = sorted(set(run.missing))

    # header
    header = [
        ".. Generated by doc/datasheet_tables.py; do not edit.",
        f".. Run: {name}.",
    ]
    if missing:
        header.append(f".. Draft: {len(missing)} figures are not in this run.")
    if args.draft or not missing:
        (root / args.out).write_text("\n".join(header + [""] + blocks))
        if args.readme:
            write_readme(root / args.readme, readme_block(run, name, locked_rows(configs[0], root)))
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("--run", required=True, help='the run, e.g. "clean-clone CI run of commit abc1234, 2026-12-22"')
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--config", action="append", help="sign-off configuration, the main one first")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--crossings", default="doc/crossings.rst")
    parser.add_argument("--crossings-section", default="9", help="the datasheet section that holds the crossings")
    parser.add_argument("--out", default="doc/datasheet_results.rst")
    parser.add_argument("--readme", help="also write the specification's rows into this file's results block")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--draft", action="store_true", help="write figures missing from the run and exit 0")
    args = parser.parse_args(argv)
    try:
        missing = generate(args)
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    for item in missing:
        print(f"datasheet_tables: {MISSING}: {item}", file=sys.stderr)
    if missing and not args.draft:
        print(f"datasheet_tables: {len(missing)} figures missing, nothing written; --draft writes the tables anyway",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
