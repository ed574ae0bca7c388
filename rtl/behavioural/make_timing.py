#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_timing.py   Timing include of the behavioural SWARQ model
# ---------------------------------------------------------------------------
"""Writes rtl/behavioural/swarq_ip_timing.svh from the model bench's
parameter files, one a corner, by running loopsim on each.

usage: make_timing.py --run NAME [--loopsim PATH] [--out FILE]
                      [--design-ratio] typical=PARAMS slow=PARAMS fast=PARAMS

NAME names the run that wrote the parameter files, and goes into the
include's header. With --design-ratio a file without a pump_mode_ratio line
is run in the 100 and 250 MHz modes with the design ratios (1.25 and 0.5),
and the header says so.
"""

import argparse
import os
import subprocess
import sys
import tempfile
import textwrap

CORNERS       = ("typical", "slow", "fast")
MODES         = (125, 100, 250)
PHASES        = 8
MAX_US        = 40
FAIL_MAX_US   = 80
STANDBY_US    = 2
DESIGN_RATIO  = (1.25, 0.5)
UNREACHABLE   = 100e6
VOLT_MATCH    = 1e-6
TRACE_COLUMNS = ("time_us", "en_cp", "preset", "wide")


class TimingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def read_params(text, source):
    """Supply, window, reference and each band's tuning points of one file."""
    found = {"tuning": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] in ("vdd", "f_ref"):
                found[words[0]] = float(words[1])
            elif words[0] == "corner":
                found["corner"] = words[1]
            elif words[0] == "window":
                found["window"] = (float(words[1]), float(words[2]))
            elif words[0] == "pump_mode_ratio":
                found["pump_mode_ratio"] = (float(words[1]), float(words[2]))
            elif words[0] == "tuning":
                band, volts, freq = int(words[1]), float(words[2]), float(words[3])
                found["tuning"].setdefault(band, []).append((volts, freq))
        except (IndexError, ValueError):
            raise TimingError(f"{source}:{number}: garbled line '{line.strip()}'")
    for key in ("corner", "vdd", "f_ref", "window"):
        if key not in found:
            raise TimingError(f"{source}: no {key} line")
    if sorted(found["tuning"]) != list(range(16)):
        raise TimingError(f"{source}: tuning lines do not cover bands 0 to 15")
    return found


def band_points(params, source):
    """Each band's frequency at the window's bottom, mid control and top.

    A band mapped at mid control alone has one point, which loopsim holds
    over the whole window, and so does this table."""
    low, high = params["window"]
    table = []
    for band in range(16):
        points = sorted(params["tuning"][band])
        if len(points) == 1:
            table.append((points[0][1],) * 3)
            continue
        row = []
        for volts in (low, (low + high) / 2, high):
            match = [freq for v, freq in points if abs(v - volts) < VOLT_MATCH]
            if not match:
                raise TimingError(f"{source}: band {band} has no point at {volts:.4f} V")
            row.append(match[0])
        table.append(tuple(row))
    return table


# ---------------------------------------------------------------------------
# loopsim output
# ---------------------------------------------------------------------------

def parse_figures(text, names, what):
    """The figures named, from 'name = value' lines; a missing one fails."""
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        if sep:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise TimingError(f"{what}: unreadable figure line '{line.strip()}'")
    missing = [name for name in names if name not in figures]
    if missing:
        raise TimingError(f"{what} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_trace(text, what):
    """Rows of a coldstart trace as dicts of the columns the model needs."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TimingError(f"{what}: trace has no header")
    header = lines[0].lstrip("#").split()
    missing = [name for name in TRACE_COLUMNS if name not in header]
    if missing:
        raise TimingError(f"{what}: trace has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        # loopsim's own message may follow the last row on the same line
        words = line.split("loopsim:")[0].split()
        if not words:
            continue
        if len(words) != len(header):
            raise TimingError(f"{what}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            rows.append({name: float(words[header.index(name)]) for name in TRACE_COLUMNS})
        except ValueError:
            raise TimingError(f"{what}:{number}: garbled row")
    if not rows:
        raise TimingError(f"{what}: trace has no rows")
    return rows


def first_time(rows, column, what):
    for row in rows:
        if row[column] == 1:
            return row["time_us"]
    raise TimingError(f"{what}: {column} never rose in the trace")


def last_time(rows, column, what):
    for row in reversed(rows):
        if row[column] == 1:
            return row["time_us"]
    raise TimingError(f"{what}: {column} never rose in the trace")


def acquisition(figures, rows, what):
    """Pump-on time, the time the model holds wide after it, and the lock
    detector's delay from the last wide sample to locked.

    The trace is that of divider phase 0. The detector's delay is left to
    pll_ctrl, so the model's wide falls that much ahead of the latest lock
    over the phases, which is the figure it must reach."""
    pump = first_time(rows, "en_cp", what)
    last_wide = last_time(rows, "wide", what)
    traced = figures["lock_time_us_phase_0"]
    detect = traced - last_wide
    if not 0 < detect < traced - pump:
        raise TimingError(f"{what}: last wide sample at {last_wide:.3f} us does not lie between "
                          f"the pump's start at {pump:.3f} us and lock at {traced:.3f} us")
    return pump, figures["lock_time_us"] - detect - pump, detect


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_loopsim(loopsim, words, what, expect_failure=False):
    result = subprocess.run([loopsim, *words], capture_output=True, text=True)
    failed = result.returncode != 0
    if failed != expect_failure:
        reason = (result.stderr.strip() or result.stdout.strip() or "no message").splitlines()[-1]
        raise TimingError(f"{what}: loopsim exit {result.returncode}: {reason}")
    return result.stdout


def mode_params(path, params, mode, design_ratio, folder):
    """The file to run in a mode, with the design ratios added if asked."""
    if mode == 125 or "pump_mode_ratio" in params:
        return path
    if not design_ratio:
        raise TimingError(f"{path} has no pump_mode_ratio line for the {mode} MHz mode")
    copy = os.path.join(folder, f"{params['corner']}_design_ratio.txt")
    if not os.path.exists(copy):
        with open(path) as source, open(copy, "w") as out:
            out.write(source.read())
            out.write(f"\npump_mode_ratio {DESIGN_RATIO[0]} {DESIGN_RATIO[1]}\n")
    return copy


def coldstart(loopsim, path, mode, folder):
    what = f"coldstart {path} --mode {mode}"
    trace = os.path.join(folder, f"coldstart_{mode}.txt")
    names = ["lock_time_us", "lock_time_us_phase_0"]
    out = run_loopsim(loopsim, ["coldstart", "--params", path, "--mode", str(mode), "--max-us", str(MAX_US),
                                "--phases", str(PHASES), "--trace", trace], what)
    figures = parse_figures(out, names, what)
    with open(trace) as source:
        rows = read_trace(source.read(), what)
    pump, settle, detect = acquisition(figures, rows, what)
    return {"lock": figures["lock_time_us"], "preset": first_time(rows, "preset", what),
            "settle": settle, "detect": detect}


def relock(loopsim, path, mode):
    what = f"relock {path} --mode {mode}"
    out = run_loopsim(loopsim, ["relock", "--params", path, "--mode", str(mode), "--max-us", str(MAX_US),
                                "--standby-us", str(STANDBY_US)], what)
    figures = parse_figures(out, ["relock_time_us", "searched"], what)
    if figures["searched"] not in (0, 1):
        raise TimingError(f"{what}: searched = {figures['searched']}, not 0 or 1")
    return {"relock": figures["relock_time_us"], "searched": int(figures["searched"])}


def unreachable(loopsim, path, params, folder):
    """Fail time with a 100 MHz reference in the 125 MHz mode.

    loopsim stops at the first event after fail rises, so fail rose after
    the trace's last reference edge and before the next."""
    what = f"coldstart {path} with a {UNREACHABLE / 1e6:.0f} MHz reference"
    copy = os.path.join(folder, f"{params['corner']}_unreachable.txt")
    with open(path) as source, open(copy, "w") as out:
        for line in source:
            out.write(f"f_ref {UNREACHABLE:.6e}\n" if line.split()[:1] == ["f_ref"] else line)
    trace = os.path.join(folder, "unreachable.txt")
    run_loopsim(loopsim, ["coldstart", "--params", copy, "--max-us", str(FAIL_MAX_US), "--trace", trace], what,
                expect_failure=True)
    with open(trace) as source:
        rows = read_trace(source.read(), what)
    return rows[-1]["time_us"] + 1e6 / UNREACHABLE


def corner_timing(loopsim, path, design_ratio):
    with open(path) as source:
        text = source.read()
    params = read_params(text, path)
    timing = {"params": params, "bands": band_points(params, path), "modes": {}}
    with tempfile.TemporaryDirectory() as folder:
        for mode in MODES:
            run = mode_params(path, params, mode, design_ratio, folder)
            timing["modes"][mode] = coldstart(loopsim, run, mode, folder)
            timing["modes"][mode].update(relock(loopsim, run, mode))
        timing["fail"] = unreachable(loopsim, path, params, folder)
    return timing


# ---------------------------------------------------------------------------
# Include
# ---------------------------------------------------------------------------

def mode_function(name, about, timings, key, kind="real"):
    lines = [f"// {about}",
             f"function automatic {kind} {name}(input int corner, input int mode);",
             "  case (corner * 3 + mode)"]
    for index, corner in enumerate(CORNERS):
        for slot, mode in enumerate(MODES):
            value = timings[corner]["modes"][mode][key]
            text = f"{value:8.3f}" if kind == "real" else f"{value:d}"
            lines.append(f"    {index * 3 + slot}:       return {text};   // {corner} {mode} MHz")
    lines += ["    default: return " + ("  -1.000;" if kind == "real" else "-1;"), "  endcase", "endfunction", ""]
    return lines


def format_include(timings, run, design_ratio_corners):
    notice = (f"Generated by rtl/behavioural/make_timing.py from the model bench's parameter files of the {run}; "
              "do not edit.")
    out = ["// " + line for line in textwrap.wrap(notice, 96, break_on_hyphens=False)]
    out += ["// " + "-" * 75,
            "// swarq_ip_timing.svh   Corner timing and band map of the SWARQ model",
            "// " + "-" * 75]
    about = (f"Cold starts are loopsim coldstart over {PHASES} divider phases (the latest), relocks loopsim relock "
             f"after {STANDBY_US} us of standby, and the fail time loopsim coldstart with a "
             f"{UNREACHABLE / 1e6:.0f} MHz reference in the 125 MHz mode.")
    if design_ratio_corners:
        where = "every corner" if len(design_ratio_corners) == len(CORNERS) else \
                "the " + " and ".join(design_ratio_corners) + " corner" + ("s" if len(design_ratio_corners) > 1 else "")
        about += (f" At {where} the 100 and 250 MHz modes ran with the design pump ratios {DESIGN_RATIO[0]} and "
                  f"{DESIGN_RATIO[1]}, not measured ones.")
    out += ["// " + line for line in textwrap.wrap(about, 96, break_on_hyphens=False)]
    out += ["", "localparam int CORNER_TYPICAL = 0;", "localparam int CORNER_SLOW    = 1;",
            "localparam int CORNER_FAST    = 2;", "localparam int MODE_125       = 0;",
            "localparam int MODE_100       = 1;", "localparam int MODE_250       = 2;", ""]

    out += ["// " + "=" * 75, "// Supply and control window, V", "// " + "=" * 75, "",
            "function automatic real corner_vdd(input int corner);", "  case (corner)"]
    for index, corner in enumerate(CORNERS):
        out.append(f"    {index}:       return {timings[corner]['params']['vdd']:.4f};   // {corner}")
    out += ["    default: return 0.0000;", "  endcase", "endfunction", "",
            "function automatic real window_v(input int corner, input int top);", "  case (corner * 2 + top)"]
    for index, corner in enumerate(CORNERS):
        low, high = timings[corner]["params"]["window"]
        out.append(f"    {index * 2}:       return {low:.4f};   // {corner} bottom")
        out.append(f"    {index * 2 + 1}:       return {high:.4f};   // {corner} top")
    out += ["    default: return 0.0000;", "  endcase", "endfunction", ""]

    out += ["// " + "=" * 75, "// Band map, Hz at the window's bottom (point 0), mid control (1) and top (2)",
            "// " + "=" * 75, "",
            "function automatic real band_hz(input int corner, input int band, input int point);",
            "  real bottom;", "  real middle;", "  real top;", "", "  case (corner * 16 + band)"]
    for index, corner in enumerate(CORNERS):
        for band, (low, mid, high) in enumerate(timings[corner]["bands"]):
            out.append(f"    {index * 16 + band:2d}: begin bottom = {low:.6e}; middle = {mid:.6e}; "
                       f"top = {high:.6e}; end   // {corner} {band}")
    out += ["    default: begin bottom = 0.0; middle = 0.0; top = 0.0; end", "  endcase", "",
            "  return point == 0 ? bottom : point == 1 ? middle : top;", "endfunction", ""]

    out += ["// " + "=" * 75, "// Times, us from reset release, or from wake for the relock", "// " + "=" * 75, ""]
    for name, about, key in (
            ("lock_us", "Cold start to locked", "lock"),
            ("preset_us", "Cold start to preset, where a search after a loss of lock starts", "preset"),
            ("settle_us", "Pump on to the last wide sample of a cold start, ahead of lock", "settle"),
            ("detect_us", "Last wide sample to locked", "detect"),
            ("relock_us", "Wake (the write that clears standby) to locked", "relock"),
            ("searched", "Whether the wake searched (1) or kept its band (0)", "searched")):
        out += mode_function(name, about, timings, key, "int" if key == "searched" else "real")
    out += ["// Reset release to fail with an unreachable reference",
            "function automatic real fail_us(input int corner);", "  case (corner)"]
    for index, corner in enumerate(CORNERS):
        out.append(f"    {index}:       return {timings[corner]['fail']:8.3f};   // {corner}")
    out += ["    default: return   -1.000;", "  endcase", "endfunction"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True)
    parser.add_argument("--loopsim", default="build/bin/loopsim")
    parser.add_argument("--out", default="rtl/behavioural/swarq_ip_timing.svh")
    parser.add_argument("--design-ratio", action="store_true")
    parser.add_argument("files", nargs="+", metavar="CORNER=PARAMS")
    args = parser.parse_args(argv)

    paths = {}
    for item in args.files:
        corner, sep, path = item.partition("=")
        if not sep or corner not in CORNERS or corner in paths:
            raise TimingError(f"'{item}' is not one of {', '.join(CORNERS)} given once as CORNER=PARAMS")
        paths[corner] = path
    if sorted(paths) != sorted(CORNERS):
        raise TimingError(f"every corner needs a file: {', '.join(c for c in CORNERS if c not in paths)} missing")
    if not os.path.isfile(args.loopsim):
        raise TimingError(f"{args.loopsim} is missing; run make model")

    timings, design_ratio_corners = {}, []
    for corner in CORNERS:
        timings[corner] = corner_timing(args.loopsim, paths[corner], args.design_ratio)
        if timings[corner]["params"]["corner"] != corner:
            raise TimingError(f"{paths[corner]} is the {timings[corner]['params']['corner']} corner, not {corner}")
        if "pump_mode_ratio" not in timings[corner]["params"]:
            design_ratio_corners.append(corner)
        print(f"{corner}: " + ", ".join(f"{mode} MHz lock {t['lock']:.3f} us relock {t['relock']:.3f} us"
                                        for mode, t in timings[corner]["modes"].items())
              + f", fail {timings[corner]['fail']:.3f} us")

    with open(args.out, "w") as out:
        out.write(format_include(timings, args.run, design_ratio_corners))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TimingError as error:
        print(f"make_timing: {error}", file=sys.stderr)
        sys.exit(1)
