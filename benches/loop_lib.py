# ---------------------------------------------------------------------------
# loop_lib.py   Loop bench decks, runs and measurements
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches"
MEAS = ROOT / "build" / "bin" / "swarq-meas"
KIT_CELL_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_8")

F_REF      = 125e6
N_DIV      = 32
F_TARGET   = F_REF * N_DIV
LANE_PIN   = "20.2f"               # clkinv_8 input, tt Liberty


BenchError = spice.BenchError


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ---------------------------------------------------------------------------
# Run record
# ---------------------------------------------------------------------------
class Runs:
    """Every simulation of the bench with its length and wall time, in runs.txt and on stderr."""

    def __init__(self, folder):
        self.path = Path(folder) / "runs.txt"
        self.path.write_text("# run  simulated_ns  wall_s  content\n")

    def run(self, name, about, simulated_s, action):
        start = time.monotonic()
        result = action()
        wall = time.monotonic() - start
        line = f"{name:<10} {simulated_s * 1e9:9.1f} {wall:8.1f}  {about}"
        with self.path.open("a") as record:
            record.write(line + "\n")
        print(f"# run {line}", file=sys.stderr)
        return result

    def figures(self, name, names):
        """Name the run that made each figure, on stderr and in runs.txt."""
        line = f"# {name} run: {', '.join(names)}"
        with self.path.open("a") as record:
            record.write(line + "\n")
        print(line, file=sys.stderr)


# ---------------------------------------------------------------------------
# Shared deck parts
# ---------------------------------------------------------------------------
def kit_cells(folder):
    """The two kit cells the bench needs, in the run folder."""
    path = folder / "kit_cells.spice"
    path.write_text(spice.kit_cells(KIT_CELL_NAMES))
    return path


def spine(phase, lanes):
    """Estimated met4 spine of 90 fF and 30 ohm in three pi sections, four lanes at its end."""
    lines = [f"Cs{phase}_0 ph{phase} 0 15f"]
    previous = f"ph{phase}"
    for section in range(1, 4):
        node = f"sp{phase}_{section}"
        lines.append(f"Rs{phase}_{section} {previous} {node} 10")
        lines.append(f"Cs{phase}_{section} {node} 0 {'30f' if section < 3 else '15f'}")
        previous = node
    for lane in range(4):
        if lanes == "cells":
            lines.append(f"Xlane{phase}_{lane} {previous} 0 0 vdd_lane vdd_lane lane{phase}_{lane} "
                         "sky130_fd_sc_hd__clkinv_8")
            lines.append(f"Cl{phase}_{lane} lane{phase}_{lane} 0 10f")
        else:
            lines.append(f"Cpin{phase}_{lane} {previous} 0 {LANE_PIN}")
    return lines


def code_values(band, trim):
    """Band and trim bits as the decks' .param values."""
    values = {}
    for bit in range(4):
        values[f"band{bit}"] = (band >> bit) & 1
        values[f"trim{bit}"] = (trim >> bit) & 1
    return values


# ---------------------------------------------------------------------------
# Plain decks
# ---------------------------------------------------------------------------
def run_deck(name, folder, values, whole=True):
    """Plain deck benches/name run in folder with its .params set; the log is returned.

    cells.spice gets the kit cells and, for a whole-loop deck, the top level.
    """
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    folder = Path(folder)
    deck = spice.write_deck(DECKS / name, folder, values, header, netlist, name="deck.sp")
    parts = [(folder / "cells.spice").read_text(), spice.kit_cells(KIT_CELL_NAMES)]
    if whole:
        parts.append(f".include {ROOT / 'cells' / 'pll.spice'}\n")
    (folder / "cells.spice").write_text("\n".join(parts))
    return ngspice(folder)


# ---------------------------------------------------------------------------
# Parameter file records the settling run takes
# ---------------------------------------------------------------------------
RECORD_FIELDS = {"tuning": 3, "admittance": 4, "tuning_dynamics": 3}


def read_records(path):
    """tuning, admittance and tuning_dynamics rows of a loopsim parameter file, as tuples of numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    records = {key: [] for key in RECORD_FIELDS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words or words[0] not in RECORD_FIELDS:
            continue
        if len(words) != RECORD_FIELDS[words[0]] + 1:
            raise BenchError(f"{path}:{number}: {words[0]} needs {RECORD_FIELDS[words[0]]} fields")
        try:
            values = tuple(float(word) for word in words[1:])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        records[words[0]].append(values)
    missing = [key for key, rows in records.items() if not rows]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)} record")
    return records


def dynamics_at(rows, vtune):
    """(a, tau) of the tuning dynamics, linear in vtune between records and held beyond them."""
    rows = sorted(rows)
    if vtune <= rows[0][0]:
        return rows[0][1], rows[0][2]
    if vtune >= rows[-1][0]:
        return rows[-1][1], rows[-1][2]
    for (v0, a0, tau0), (v1, a1, tau1) in zip(rows, rows[1:]):
        if v0 <= vtune <= v1:
            share = (vtune - v0) / (v1 - v0)
            return a0 + share * (a1 - a0), tau0 + share * (tau1 - tau0)
    raise BenchError("tuning dynamics records out of order")


# ---------------------------------------------------------------------------
# Settling deck: transistor detector, pump, filter and bias
# ---------------------------------------------------------------------------
def tuning_fit(points):
    """Quadratic f(v) through three (vtune, frequency) points, as (a0, a1, a2) about the middle one."""
    if len(points) != 3:
        raise BenchError(f"{len(points)} tuning points, 3 needed")
    (v0, f0), (v1, f1), (v2, f2) = sorted(points)
    if not (v0 < v1 < v2):
        raise BenchError("tuning points share a control voltage")
    slope_low = (f1 - f0) / (v1 - v0)
    slope_high = (f2 - f1) / (v2 - v1)
    a2 = (slope_high - slope_low) / (v2 - v0)
    a1 = slope_low + a2 * (v1 - v0)
    return v1, (f1, a1, a2)


def tuning_voltage(centre, coefficients, target):
    """Control voltage nearest the centre at which the fit gives the target."""
    a0, a1, a2 = coefficients
    if a1 == 0:
        raise BenchError("flat tuning curve")
    c = a0 - target
    if abs(a2) < 1e-30:
        return centre - c / a1
    root = a1 * a1 - 4 * a2 * c
    if root < 0:
        raise BenchError("the tuning fit never reaches the target")
    # the root with the smaller step, written to avoid cancellation
    return centre - 2 * c / (a1 + math.copysign(math.sqrt(root), a1))


def vtune_network(rows, vtune):
    """C_a in parallel with a series R_b, C_b, fitted to the admittance rows (vtune, f, G, C) at one voltage.

    The branch is fitted to the capacitance at the lowest, the highest and the
    middle frequency; a load that changes by under 2 % is one capacitor.
    """
    at = sorted((f, c) for v, f, g, c in rows if abs(v - vtune) < 1e-6)
    if len(at) < 3 or any(c <= 0 for f, c in at):
        raise BenchError(f"vtune admittance at {vtune:.3f} V is missing or not capacitive")
    (f_low, c_low), (f_high, c_high) = at[0], at[-1]
    if c_low - c_high <= 0.02 * c_high:
        return {"c_a": c_high, "r_b": None, "c_b": None}

    # the middle point is the one nearest half way, refined with the corner frequency
    f_mid, c_mid = min(at[1:-1], key=lambda fc: abs(fc[1] - (c_low + c_high) / 2))
    c_a, c_b, r_b = c_high, c_low - c_high, None
    for _ in range(100):
        share = (c_mid - c_a) / c_b
        if not 0 < share < 1:
            raise BenchError(f"vtune admittance at {vtune:.3f} V does not fit one R-C branch")
        r_b_new = math.sqrt(1 / share - 1) / (2 * math.pi * f_mid * c_b)
        low = 1 / (1 + (2 * math.pi * f_low * r_b_new * c_b) ** 2)
        high = 1 / (1 + (2 * math.pi * f_high * r_b_new * c_b) ** 2)
        c_b = (c_low - c_high) / (low - high)
        c_a = c_high - c_b * high
        if r_b is not None and abs(r_b_new - r_b) < 1e-6 * r_b:
            return {"c_a": c_a, "r_b": r_b_new, "c_b": c_b}
        r_b = r_b_new
    raise BenchError(f"vtune network fit at {vtune:.3f} V did not converge")


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------
def ngspice(folder, output="wave.dat"):
    log = spice.run(folder / "deck.sp", folder / "ngspice.log")
    if not (folder / output).is_file():
        raise BenchError(f"no waveform in {folder}")
    return log


def meas(*args):
    if not MEAS.is_file():
        raise BenchError(f"{MEAS} is missing; run make meas")
    result = subprocess.run([str(MEAS), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"swarq-meas {args[0]} failed: {result.stderr.strip()}")
    return result.stdout


def compare(transistor, model, cycles):
    loopsim = ROOT / "build" / "bin" / "loopsim"
    if not loopsim.is_file():
        raise BenchError(f"{loopsim} is missing; run make model")
    result = subprocess.run([str(loopsim), "compare", "--transistor", str(transistor), "--model", str(model),
                             "--cycles", f"{cycles}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"loopsim compare failed: {result.stderr.strip()}")
    return result.stdout


def figures(text, *names):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return values


def measure_log(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if not match:
        raise BenchError(f"measure {name} failed")
    return float(match.group(1))


def cut_wave(source, target, end):
    """Copy of a wrdata file up to the time end; a record that stops short fails."""
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no waveform {source}: {error}")
    if len(lines) < 2 or not lines[0].split() or lines[0].split()[0] != "time":
        raise BenchError(f"{source} has no wrdata header")
    kept = [lines[0]]
    for line in lines[1:]:
        try:
            time = float(line.split()[0])
        except (IndexError, ValueError):
            raise BenchError(f"{source}: unparsed line '{line}'")
        if time > end:
            Path(target).write_text("\n".join(kept) + "\n")
            return target
        kept.append(line)
    raise BenchError(f"{source} ends before {end:.6e} s")


def edges(folder, signal, vdd):
    text = meas("edges", "--file", str(folder / "wave.dat"), "--signal", signal,
                "--level", f"{vdd / 2}", "--edge", "rise")
    return [float(line) for line in text.split()]


# ---------------------------------------------------------------------------
# Loop gain fitted to the transistor step
# ---------------------------------------------------------------------------
GAIN_GRID      = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.6, 1.8, 2.0)
GAIN_REFINE    = 24                # golden-section steps about the best grid point


def trace_rows(path):
    """(cycle, reference time, error) rows of a step trace; '#' lines are comments."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no trace {path}: {error}")
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            row = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path}: unparsed trace line '{line}'")
        if not all(math.isfinite(value) for value in row[1:]):
            raise BenchError(f"{path}: not finite in '{line}'")
        rows.append(row)
    return rows


def read_trace(path):
    """Cycle and error columns of a step trace."""
    rows = {cycle: error for cycle, _, error in trace_rows(path)}
    if 0 not in rows:
        raise BenchError(f"{path}: no cycle 0")
    return rows


def offset_at(path, when, within):
    """Error of the trace's reference edge nearest when; none within 'within' seconds fails."""
    rows = trace_rows(path)
    if not rows:
        raise BenchError(f"{path}: no paired edge")
    _, time, error = min(rows, key=lambda row: abs(row[1] - when))
    if abs(time - when) > within:
        raise BenchError(f"{path}: no reference edge within {within:.3e} s of {when:.6e} s")
    return error


def rms_error_pct(transistor, model, cycles):
    """RMS difference of the two step errors over the shared cycles, in % of the transistor's first error."""
    start = abs(transistor.get(0, 0.0))
    if not start > 0:
        raise BenchError("the transistor step starts at zero error, so nothing scales the fit")
    shared = [cycle for cycle in transistor if 0 <= cycle < cycles and cycle in model]
    if len(shared) < 4:
        raise BenchError(f"the traces share {len(shared)} cycles, at least 4 needed")
    total = sum((transistor[cycle] - model[cycle]) ** 2 for cycle in shared)
    return math.sqrt(total / len(shared)) / start * 100


def scale_pump(text, gain):
    """Parameter file text with every pump current and the charge against
    phase offset scaled by gain, the loop gain with them."""
    if not gain > 0:
        raise BenchError(f"pump scale {gain} is not positive")
    lines, scaled = [], {"pump": 0, "pump_offset": 0}
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] in scaled:
            key = fields[0]
            if len(fields) != {"pump": 5, "pump_offset": 3}[key]:
                raise BenchError(f"unparsed {key} line '{line}'")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise BenchError(f"unparsed {key} line '{line}'")
            if key == "pump":
                line = f"pump {fields[1]:>11} {fields[2]} {values[2] * gain:.6e} {values[3] * gain:.6e}"
            else:
                line = f"pump_offset   {values[0]:.4e} {values[1] * gain:.6e}"
            scaled[key] += 1
        lines.append(line)
    missing = [key for key, count in scaled.items() if not count]
    if missing:
        raise BenchError("the parameter file has no " + " or ".join(missing) + " line")
    return "\n".join(lines) + "\n"


def best_gain(misfit, grid=GAIN_GRID, refine=GAIN_REFINE):
    """Gain of least misfit: the best grid point, then golden sections between its neighbours."""
    values = [misfit(gain) for gain in grid]
    best = min(range(len(grid)), key=values.__getitem__)
    if best in (0, len(grid) - 1):
        raise BenchError(f"the fitted loop gain lies at the grid's end ({grid[best]}), outside the fit")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    value_low, value_high = misfit(math.exp(inner_low)), misfit(math.exp(inner_high))
    for _ in range(refine):
        if value_low < value_high:
            high, inner_high, value_high = inner_high, inner_low, value_low
            inner_low = high - ratio * (high - low)
            value_low = misfit(math.exp(inner_low))
        else:
            low, inner_low, value_low = inner_low, inner_high, value_high
            inner_high = low + ratio * (high - low)
            value_high = misfit(math.exp(inner_high))
    gain = math.exp((low + high) / 2)
    return gain, misfit(gain)


def band_row(report, band, vctrl):
    """Open-loop and closed-loop -3 dB bandwidths of the analyse report's row for band nearest vctrl."""
    best = None
    try:
        lines = Path(report).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no analyse report {report}: {error}")
    for line in lines:
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        try:
            values = dict(zip(fields[0::2], fields[1::2]))
            row_band, vtune = int(values["band"]), float(values["vtune"])
            bandwidths = {"bw_mhz": float(values["bw_mhz"]), "bw3db_mhz": float(values["bw3db_mhz"])}
        except (KeyError, ValueError):
            raise BenchError(f"{report}: unparsed line '{line}'")
        if row_band == band and (best is None or abs(vtune - vctrl) < abs(best[0] - vctrl)):
            best = (vtune, bandwidths)
    if best is None:
        raise BenchError(f"{report} has no row for band {band}")
    return best[1]
