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
import vco_lib

ROOT = Path(__file__).resolve().parent.parent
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


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def logic_input(name, value, vdd):
    """A static code or enable from a source through a kit buffer; value is 0, 1 or [(t, level)]."""
    if isinstance(value, list):
        points = []
        for when, level in value:
            if points:
                points.append((when, points[-1][1]))
            points.append((when + 50e-12 if points else when, level * vdd))
        source = pwl(points)
    else:
        source = f"{value * vdd}"
    return [f"Vset_{name} set_{name} 0 {source}",
            f"Xbuf_{name} set_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def reference(vdd, delay):
    return ["* reference through 50 ohm, 100 ps edges",
            f"Vref ref_src 0 pulse(0 {vdd} {delay:.6e} 100p 100p {0.5 / F_REF - 100e-12:.6e} {1 / F_REF:.6e})",
            "Rref ref_src ref 50"]


def codes_for(band, trim, **overrides):
    codes = {"en_bias": 1, "en_vco": 1, "en_pfd": 0, "en_cp": 1, "preset": 0}
    for bit in range(4):
        codes[f"band{bit}"] = (band >> bit) & 1
        codes[f"trim{bit}"] = (trim >> bit) & 1
    codes.update(overrides)
    return codes


def control_lines(junctions, saves, analyses, step_options):
    lines = [".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"option {step_options}"]
    # deep n-well junctions: a nano-ohm series resistance stalls the solver, zero drops the node
    lines += [f"altermod {model} rs = 0" for model in junctions]
    lines += [f"save {' '.join(saves)}"]
    lines += list(analyses)
    lines += ["rusage totiter traniter tranpoints trantime", "quit", ".endc", ".end", ""]
    return lines


# ---------------------------------------------------------------------------
# Whole transistor deck
# ---------------------------------------------------------------------------
def write_deck(folder, title, *, vdd, codes, vctrl, ref_delay, saves, analyses, lanes, drive_vctrl=False):
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    kit = kit_cells(folder)
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {kit}",
             f".include {ROOT / 'cells' / 'pll.spice'}",
             "",
             "* supplies",
             f"Vvdd vdd 0 {vdd}",
             f"Vlane vdd_lane 0 {vdd}",
             ""]
    lines += reference(vdd, ref_delay)
    lines += ["", "* codes and enables"]
    for name in ("en_bias", "en_vco", "en_pfd", "en_cp", "preset",
                 "band0", "band1", "band2", "band3", "trim0", "trim1", "trim2", "trim3"):
        lines += logic_input(name, codes[name], vdd)
    lines += ["",
              "* the IP",
              "Xpll vdd 0 ref en_bias en_vco en_pfd en_cp preset band0 band1 band2 band3 trim0 trim1 trim2 trim3",
              "+ ph0 ph1 ph2 ph3 fb fbc clk wide vctrl pll",
              "",
              "* lanes"]
    for phase in range(4):
        lines += spine(phase, lanes)
    if drive_vctrl:
        lines += ["", "* control voltage forced through 50 ohm, pump off", f"Vctrl vctrl_src 0 {vctrl:.4f}",
                  "Rctrl vctrl_src vctrl 50", "", "* tank kicked off balance"]
    else:
        lines += ["", "* preset control voltage, tank kicked off balance",
                  f".ic v(vctrl)={vctrl:.4f} v(xpll.vtune)={vctrl:.4f} v(xpll.xfilter.nz)={vctrl:.4f}"]
    lines += [f".ic v(xpll.outp)={vdd + 0.05:.3f} v(xpll.outn)={vdd - 0.05:.3f}", ""]
    # 1 Gohm on every node: without it the operating point fails at the fast corner
    junctions = [f"xpll.{model}" for model in vco_lib.junction_models(netlist)]
    lines += control_lines(junctions, list(saves) + ["i(vvdd)"], analyses, "method=trap klu rshunt=1e9")
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines))
    return deck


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


def write_settling_deck(folder, title, *, vdd, trim, vctrl, tuning, dynamics, load, ref_delay, detector_on,
                        saves, analyses):
    """Transistor detector, pump, filter and bias around a fitted oscillator and divider."""
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    kit = kit_cells(folder)
    centre, (a0, a1, a2) = tuning
    share, tau = dynamics
    if not (0 < share <= 1 and tau > 0):
        raise BenchError(f"tuning dynamics a = {share}, tau = {tau} s out of range")
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {kit}",
             "",
             "* supplies",
             f"Vvdd vdd 0 {vdd}",
             ""]
    lines += reference(vdd, ref_delay)
    lines += ["", "* codes and enables"]
    codes = codes_for(0, trim, en_pfd=[(0, 0), (detector_on, 1)])
    for name in ("en_bias", "en_pfd", "en_cp", "preset", "trim0", "trim1", "trim2", "trim3"):
        lines += logic_input(name, codes[name], vdd)
    lines += ["",
              "* transistor blocks, wired as in pll",
              "Xbias vdd 0 en_bias ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var bias",
              "Xpfd vdd 0 en_pfd ref fb up upb dn dnb wide pfd",
              "Xpump vdd 0 en_cp preset trim0 trim1 trim2 trim3 up upb dn dnb ib_cp vctrl charge_pump",
              "Xfilter vctrl vtune 0 loop_filter",
              "Xfbc vdd 0 fb fbc clk_div2",
              "Xclk vdd 0 ref clk clk_div2",
              "",
              "* wiring, as in pll",
              "Cw_fb fb 0 12f",
              "Cw_ref ref 0 15f",
              "Cw_up up 0 4f",
              "Cw_upb upb 0 4f",
              "Cw_dn dn 0 4f",
              "Cw_dnb dnb 0 4f",
              "Cw_vctrl vctrl 0 10f",
              "Cw_ibcp ib_cp 0 20f",
              "",
              "* bias consumers as their input diodes",
              "XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16",
              "XDdq ib_dq ib_dq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "XDd2 ib_d2 ib_d2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"]
    for buffer in range(4):
        lines.append(f"XDpb{buffer} ib_pb{buffer} ib_pb{buffer} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 "
                     "ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines += ["XRvar vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150",
              "Cw_loads fbc 0 5f",
              "Cw_clk clk 0 5f",
              "Cw_wide wide 0 5f",
              "",
              "* oscillator's vtune input, fitted to its admittance",
              f"Cvt_a vtune 0 {load['c_a']:.4e}"]
    if load["r_b"] is not None:
        lines += [f"Rvt_b vtune vt_b {load['r_b']:.4e}", f"Cvt_b vt_b 0 {load['c_b']:.4e}"]
    lines += ["",
              "* control seen by the varactors: a share at once, the rest through their bias network",
              "Bslow slow_src 0 v=v(vtune)",
              f"Rslow slow_src slow {tau / 1e-12:.4e}",
              "Cslow slow 0 1p",
              f"Beff effective 0 v={{{share:.5f}*v(vtune) + {1 - share:.5f}*v(slow)}}",
              "",
              "* oscillator excess phase in cycles, fitted to the band map",
              f"Bvco 0 excess i={{1e-9*({a0 - F_TARGET:.6e} + {a1:.6e}*(v(effective)-{centre:.4f})"
              f" + {a2:.6e}*(v(effective)-{centre:.4f})^2)}}",
              "Cvco excess 0 1n",
              "",
              "* divider by 32 on the total phase, fb through 50 ohm",
              f"Bfb fb_src 0 v={{{vdd / 2}*(1+tanh(30*sin(2*pi*({F_REF:.6e}*time + v(excess)/{N_DIV}))))}}",
              "Rfb fb_src fb 50",
              "",
              f".ic v(vctrl)={vctrl:.4f} v(vtune)={vctrl:.4f} v(xfilter.nz)={vctrl:.4f} v(slow)={vctrl:.4f} v(excess)=0"]
    if load["r_b"] is not None:
        lines.append(f".ic v(vt_b)={vctrl:.4f}")
    lines += [""]
    lines += control_lines([], saves, analyses, "method=trap klu rshunt=1e9")
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines))
    return deck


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


def edges(folder, signal, vdd):
    text = meas("edges", "--file", str(folder / "wave.dat"), "--signal", signal,
                "--level", f"{vdd / 2}", "--edge", "rise")
    return [float(line) for line in text.split()]


# ---------------------------------------------------------------------------
# Loop gain fitted to the transistor step
# ---------------------------------------------------------------------------
GAIN_GRID      = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.6, 1.8, 2.0)
GAIN_REFINE    = 24                # golden-section steps about the best grid point


def read_trace(path):
    """Cycle and error columns of a step trace; '#' lines are comments."""
    rows = {}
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
            cycle, error = int(fields[0]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path}: unparsed trace line '{line}'")
        if not math.isfinite(error):
            raise BenchError(f"{path}: error is not finite in '{line}'")
        rows[cycle] = error
    if 0 not in rows:
        raise BenchError(f"{path}: no cycle 0")
    return rows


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
    """Parameter file text with every pump current scaled by gain, the loop gain with it."""
    if not gain > 0:
        raise BenchError(f"pump scale {gain} is not positive")
    lines, scaled = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "pump":
            if len(fields) != 5:
                raise BenchError(f"unparsed pump line '{line}'")
            try:
                up, down = float(fields[3]) * gain, float(fields[4]) * gain
            except ValueError:
                raise BenchError(f"unparsed pump line '{line}'")
            line = f"pump {fields[1]:>11} {fields[2]} {up:.6e} {down:.6e}"
            scaled += 1
        lines.append(line)
    if not scaled:
        raise BenchError("the parameter file has no pump line")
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
