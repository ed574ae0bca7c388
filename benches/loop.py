#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py   Closed transistor loop from preset codes
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import vco_lib

ROOT = Path.cwd()
MEAS = ROOT / "build" / "bin" / "swarq-meas"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_8")

# ---------------------------------------------------------------------------
# Plan of the run
# ---------------------------------------------------------------------------
F_REF       = 125e6
N_DIV       = 32
F_TARGET    = F_REF * N_DIV
WINDOW_LOW  = 0.45
STEP        = "5p"                 # band map, 50 steps a cycle at 4 GHz
LOOP_STEP   = "7p"                 # open and closed loop, timed at the detector inputs
LOOP_GAIN   = 140e6 * 470e-6       # K_VCO * I_CP of the filter design, Hz/V * A
MAP_STOP    = 4.5e-9               # each band-map point from its own operating point
MAP_FROM    = 2.5e-9               # after the oscillator has started
PRE_STOP    = 40e-9                # open-loop run that times fb
START_LEAD  = 0.70e-9              # reference leads fb by this at the first compared edge
SETTLE      = 0.54e-6              # from the first compared edge to the end of the run
LAST_CYCLES = 20


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def kit_cells(folder):
    """Copy the two kit cells the bench needs into the run folder."""
    text = KIT_CELLS.read_text()
    out = []
    for name in KIT_CELL_NAMES:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
        if not match:
            raise BenchError(f"{name} not found in {KIT_CELLS}")
        out.append(match.group(0))
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def spine(phase):
    """Estimated met4 spine of 90 fF and 30 ohm in three pi sections, four lanes at its end."""
    lines = [f"Cs{phase}_0 ph{phase} 0 15f"]
    previous = f"ph{phase}"
    for section in range(1, 4):
        node = f"sp{phase}_{section}"
        lines.append(f"Rs{phase}_{section} {previous} {node} 10")
        lines.append(f"Cs{phase}_{section} {node} 0 {'30f' if section < 3 else '15f'}")
        previous = node
    for lane in range(4):
        lines.append(f"Xlane{phase}_{lane} {previous} 0 0 vdd_lane vdd_lane lane{phase}_{lane} sky130_fd_sc_hd__clkinv_8")
        lines.append(f"Cl{phase}_{lane} lane{phase}_{lane} 0 10f")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def logic_input(name, value, vdd):
    """A static code or enable from a source through a kit buffer; value is 0, 1 or [(t, level)]."""
    if isinstance(value, list):
        points = []
        for time, level in value:
            if points:
                points.append((time, points[-1][1]))
            points.append((time + 50e-12 if points else time, level * vdd))
        source = pwl(points)
    else:
        source = f"{value * vdd}"
    return [f"Vset_{name} set_{name} 0 {source}",
            f"Xbuf_{name} set_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def write_deck(folder, title, *, vdd, codes, vctrl, ref_delay, saves, analyses, drive_vctrl=False):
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
             "",
             "* reference through 50 ohm, 100 ps edges",
             f"Vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {0.5 / F_REF - 100e-12:.6e} {1 / F_REF:.6e})",
             "Rref ref_src ref 50",
             "",
             "* codes and enables"]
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
        lines += spine(phase)
    if drive_vctrl:
        # band map only: the pump is off and the control voltage is forced
        lines += ["", "* control voltage forced through 50 ohm", f"Vctrl vctrl_src 0 {vctrl:.4f}",
                  "Rctrl vctrl_src vctrl 50", "", "* tank kicked off balance"]
    else:
        lines += ["", "* preset control voltage, tank kicked off balance",
                  f".ic v(vctrl)={vctrl:.4f} v(xpll.vtune)={vctrl:.4f} v(xpll.xfilter.nz)={vctrl:.4f}"]
    lines += [f".ic v(xpll.outp)={vdd + 0.05:.3f} v(xpll.outn)={vdd - 0.05:.3f}",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              # 1 Gohm on every node: without it the operating point fails at the fast corner
              "option method=trap klu rshunt=1e9"]
    # deep n-well junctions: a nano-ohm series resistance stalls the solver, zero drops the node
    lines += [f"altermod xpll.{model} rs = 0" for model in vco_lib.junction_models(netlist)]
    lines += [f"save {' '.join(saves)} i(vvdd)"]
    lines += list(analyses)
    lines += ["rusage totiter traniter tranpoints trantime", "quit", ".endc", ".end", ""]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines))
    return deck


def ngspice(folder, output="wave.dat"):
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log, re.M):
        raise BenchError(f"ngspice failed in {folder}")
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


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def measure_log(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if not match:
        raise BenchError(f"measure {name} failed")
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------
def codes_for(band, trim, **overrides):
    codes = {"en_bias": 1, "en_vco": 1, "en_pfd": 0, "en_cp": 1, "preset": 0}
    for bit in range(4):
        codes[f"band{bit}"] = (band >> bit) & 1
        codes[f"trim{bit}"] = (trim >> bit) & 1
    codes.update(overrides)
    return codes


def map_run(work, name, vdd, points):
    """(band, vctrl) points with the pump off, each from its own operating point, in one ngspice process."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    saves = ["v(xpll.outp)", "v(xpll.outn)"]
    analyses = []
    for index, (band, vctrl) in enumerate(points):
        for bit in range(4):
            analyses.append(f"alter vset_band{bit} dc={vdd * ((band >> bit) & 1)}")
        analyses += [f"alter vctrl dc={vctrl:.4f}",
                     f"tran {STEP} {MAP_STOP:.6e} 0 {STEP}",
                     f"wrdata point{index:02d}.dat " + " ".join(saves),
                     "destroy all"]
    write_deck(folder, f"SWARQ band map, {name}", vdd=vdd, codes=codes_for(points[0][0], 8, en_cp=0),
               vctrl=points[0][1], ref_delay=2e-9, saves=saves, analyses=analyses, drive_vctrl=True)
    ngspice(folder, "point00.dat")
    freqs = []
    for index in range(len(points)):
        out = figures(meas("freq", "--file", str(folder / f"point{index:02d}.dat"), "--signal", "v(xpll.outp)",
                           "--minus", "v(xpll.outn)", "--level", "0",
                           "--from", f"{MAP_FROM:.6e}", "--to", f"{MAP_STOP:.6e}"))
        freqs.append(out["frequency_hz"])
    return freqs


def band_map(work, vdd):
    high = vdd - WINDOW_LOW
    mid = (WINDOW_LOW + high) / 2
    at_mid = dict(zip(range(16), map_run(work, "map_mid", vdd, [(band, mid) for band in range(16)])))
    nearest = min(at_mid, key=lambda band: abs(at_mid[band] - F_TARGET))
    sides = [(nearest, mid - 0.15), (nearest, mid + 0.15)]
    rows = [(band, mid, freq) for band, freq in at_mid.items()]
    rows += [(band, vctrl, freq) for (band, vctrl), freq in zip(sides, map_run(work, "map_sides", vdd, sides))]
    table = work / "bandmap.txt"
    table.write_text("# band vtune_v freq_hz, loop bench at this corner\n" +
                     "".join(f"{b} {v:.4f} {f:.6e}\n" for b, v, f in sorted(rows)))
    return table, mid, high


def trim_for(kvco_hz_per_v):
    icp = LOOP_GAIN / kvco_hz_per_v
    return max(0, min(15, round((icp - 350e-6) / 25e-6)))


def fb_edges(folder, vdd):
    text = meas("edges", "--file", str(folder / "wave.dat"), "--signal", "v(fb)",
                "--level", f"{vdd / 2}", "--edge", "rise")
    return [float(line) for line in text.split()]


def main():
    vdd = float(env("SIGNOFF_VDD"))
    work = Path(env("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)

    # band and trim
    table, mid, high = band_map(work, vdd)
    pick = figures(meas("pickband", "--file", str(table), "--target", f"{F_TARGET}",
                        "--vlo", f"{WINDOW_LOW}", "--vhi", f"{high}"))
    band = int(pick["band"])
    vctrl = pick["vtune_v"]
    kvco = pick["kvco_mhz_per_v"] * 1e6
    trim = trim_for(kvco)
    note = f"band {band}, trim {trim}, vctrl preset {vctrl:.4f} V, K_VCO {kvco / 1e6:.1f} MHz/V"
    (work / "pick.txt").write_text(note + "\n")
    print(f"# {note}", file=sys.stderr)

    # open loop: time fb and trim the preset on its frequency
    pre = work / "open_loop"
    pre.mkdir(exist_ok=True)
    write_deck(pre, "SWARQ open loop, detector held", vdd=vdd, codes=codes_for(band, trim), vctrl=vctrl,
               ref_delay=2e-9, saves=["v(fb)", "v(ref)"],
               analyses=[f"tran {LOOP_STEP} {PRE_STOP:.6e} 0 {LOOP_STEP}", "wrdata wave.dat v(fb) v(ref)"])
    ngspice(pre)
    edges = [t for t in fb_edges(pre, vdd) if t > 12e-9]
    if len(edges) < 3:
        raise BenchError("fb does not run in the open-loop run")
    f_open = N_DIV * (len(edges) - 1) / (edges[-1] - edges[0])
    vctrl += (F_TARGET - f_open) / kvco
    # the corrected preset runs at the target from the start, so fb comes earlier by that share
    first_fb = edges[1] * f_open / F_TARGET

    # closed loop: the reference leads the first compared fb edge
    first_ref = first_fb - START_LEAD
    ref_delay = first_ref % (1 / F_REF)
    detector_on = first_ref - 3e-9
    tstop = first_ref + SETTLE
    last_from = tstop - LAST_CYCLES / F_REF - 1e-9
    loop = work / "closed_loop"
    loop.mkdir(exist_ok=True)
    write_deck(loop, "SWARQ closed loop on transistors", vdd=vdd,
               codes=codes_for(band, trim, en_pfd=[(0, 0), (detector_on, 1)]), vctrl=vctrl,
               ref_delay=ref_delay, saves=["v(fb)", "v(ref)", "v(vctrl)"],
               analyses=[f"tran {LOOP_STEP} {tstop:.6e} {first_ref - 2e-9:.6e} {LOOP_STEP}",
                         "wrdata wave.dat v(fb) v(ref) v(vctrl)",
                         f"meas tran supply_current avg i(vvdd) from={last_from:.6e} to={tstop:.6e}"])
    log = ngspice(loop)
    phase = figures(meas("phase", "--file", str(loop / "wave.dat"), "--ref", "v(ref)", "--fb", "v(fb)",
                         "--level", f"{vdd / 2}", "--last", f"{LAST_CYCLES}"))
    current = measure_log(log, "supply_current")

    print(f"lock_error_ps = {phase['lock_error_ps']:.2f}")
    print(f"start_error_ps = {phase['start_error_ps']:.2f}")
    print(f"power_mw = {-current * vdd * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
