#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quadrature.py  --  quadrature phase spacing testbench
# ----------------------------------------------------------------------------
"""Sign-off testbench of the four 2.0 GHz phases (command benches quadrature and spacing)."""

import math
import os
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_lib  # noqa: E402
import vco_lib  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Tank at 4.0 GHz
# ============================================================================
# Differential peak amplitude and common mode at the tank nodes, div_quad and
# its loads attached, interpolated to 4.0 GHz between the nearest bands at
# mid control. Made by 'quadrature.py --tank' at each corner (schematic).
TANK = {
    "typical": {"amplitude": 0.909, "common": 1.796},
    "slow":    {"amplitude": 0.933, "common": 1.707},
    "fast":    {"amplitude": 0.906, "common": 1.887},
}
F_CLOCK    = 4.0e9
R_TANK     = 251.5          # half of R_p = Q w L = 503 ohm across the tank
DRIVE_GAIN = 1.04           # source over node amplitude, the divider's input load at 4 GHz
TANK_BANDS = range(0, 16, 3)

# ============================================================================
# Transient
# ============================================================================
T_STEP     = 5e-12          # 50 points a 4 GHz cycle
T_SETTLE   = 5e-9
CYCLES     = 21             # whole 2 GHz periods measured, 20 spacings at least
PERIOD     = 2 / F_CLOCK
T_STOP     = T_SETTLE + (CYCLES + 0.5) * PERIOD
MIN_CYCLES = 20


def log(message):
    print(message, file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise vco_lib.BenchError(f"{name} is not set")
    return value


# ============================================================================
# Deck
# ============================================================================
def load_cells(netlist, names):
    """Include lines for the load cells that the sign-off netlist does not hold."""
    text = Path(netlist).read_text().lower()
    lines = []
    for name in names:
        if f".subckt {name} " not in text:
            lines.append(f".include {ROOT / 'cells' / (name + '.spice')}")
    return lines


def bias_lines():
    """The bias cell with the outputs the bench does not use loaded like their consumers."""
    return ["* bias cell, enabled through a kit buffer",
            "Ven      en_src   0        {vdd}",
            "Xbuf_en  en_src   0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
            "Xbias    vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var bias",
            "XLvco    ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
            "XLcp     ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XLvar    vb_var 0 0 sky130_fd_pr__res_high_po w=0.35 l=150",
            ""]


def deck_text(title, header, netlist, kit, vdd, corner, lanes, wave):
    tank = TANK.get(corner)
    if tank is None:
        raise vco_lib.BenchError(f"no tank swing for corner {corner!r}")
    drive = DRIVE_GAIN * tank["amplitude"] / 2
    common = tank["common"]

    lines = [f"* {title}",
             f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}",
             f".include {kit}"]
    lines += load_cells(netlist, ["bias", "div_cml2", "div_tspc", "phase_buffer"])
    lines += ["",
              "* supplies, the phase buffers and lanes on their own sources for power",
              f"Vvdd     vdd      0        {vdd}",
              f"Vpb      vdd_pb   0        {vdd}",
              f"Vlane    vdd_lane 0        {vdd}",
              ""]
    lines += [line.replace("{vdd}", f"{vdd}") for line in bias_lines()]
    lines += ["* tank, a sine of its swing and common mode behind half its parallel resistance",
              f"Vtank_p  tank_p   0        sin({common:.4f} {drive:.4f} {F_CLOCK:g} 0 0 0)",
              f"Vtank_n  tank_n   0        sin({common:.4f} {-drive:.4f} {F_CLOCK:g} 0 0 0)",
              f"Rtank_p  tank_p   outp     {R_TANK}",
              f"Rtank_n  tank_n   outn     {R_TANK}",
              "",
              "* dividers and phase buffers as in pll",
              "Xquad    vdd 0 ib_dq outp outn ip in qp qn div_quad",
              "Xcml2    vdd 0 ib_d2 ip in div1g div_cml2",
              "Xdummy   vdd 0 ib_d2 qp qn dummy_out div_cml2",
              "Xtspc    vdd 0 div1g fb div_tspc",
              "Xph0     vdd_pb 0 ib_pb0 ip in ph0 phase_buffer",
              "Xph1     vdd_pb 0 ib_pb1 qp qn ph1 phase_buffer",
              "Xph2     vdd_pb 0 ib_pb2 in ip ph2 phase_buffer",
              "Xph3     vdd_pb 0 ib_pb3 qn qp ph3 phase_buffer",
              "Cfb      fb       0        12f",
              "",
              "* estimated wiring of pll",
              "Cw_tankp outp     0        15f",
              "Cw_tankn outn     0        15f",
              "Cw_ip    ip       0        20f",
              "Cw_in    in       0        20f",
              "Cw_qp    qp       0        20f",
              "Cw_qn    qn       0        20f",
              "Cw_div1g div1g    0        6f",
              "Cw_vbvar vb_var   0        20f",
              "Cw_ibvco ib_vco   0        20f",
              "Cw_ibdq  ib_dq    0        20f",
              "Cw_ibd2  ib_d2    0        20f",
              "Cw_ibcp  ib_cp    0        20f",
              "",
              "* lane spines"]
    for phase in range(4):
        lines += loop_lib.spine(phase, lanes)
    # An imbalance on I starts the divider at once in a mismatch-free run.
    lines += ["", ".ic v(ip)=1.4 v(in)=1.6", ""]

    saves = ["v(outp)", "v(outn)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]
    saves += [f"v(sp{phase}_3)" for phase in range(4)]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "option method=trap",
              f"save {' '.join(saves)} i(vpb) i(vlane) i(vvdd)",
              f"tran {T_STEP:g} {T_STOP:g} {T_SETTLE - PERIOD:g} {T_STEP:g}",
              f"meas tran i_pb avg i(vpb) from={T_SETTLE:g} to={T_SETTLE + CYCLES * PERIOD:g}",
              f"meas tran i_lane avg i(vlane) from={T_SETTLE:g} to={T_SETTLE + CYCLES * PERIOD:g}",
              f"meas tran i_core avg i(vvdd) from={T_SETTLE:g} to={T_SETTLE + CYCLES * PERIOD:g}",
              "echo \"SUPPLY 0 $&i_pb $&i_lane $&i_core\"",
              f"wrdata {wave} {' '.join(saves)}",
              "rusage traniter tranpoints trantime",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run_dir, title, vdd, corner, lanes):
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    kit = loop_lib.kit_cells(folder)
    wave = folder / "phases.txt"
    if wave.exists():
        wave.unlink()
    deck = folder / "quadrature.cir"
    deck.write_text(deck_text(title, header, netlist, kit, vdd, corner, lanes, wave))
    start = time.monotonic()
    text = vco_lib.run_ngspice(str(deck), str(folder / "quadrature.log"))
    log(f"transient of {T_STOP * 1e9:.1f} ns in {time.monotonic() - start:.1f} s")
    vco_lib.check_wave(str(wave), T_STOP)
    supply = vco_lib.read_echo(text, "SUPPLY", 1, keys=1, fields=3)[0]
    return str(wave), supply


# ============================================================================
# Measurements
# ============================================================================
def phase_figures(wave, names, minus, level):
    args = ["phases", "--file", wave, "--phases", ",".join(names), "--level", f"{level:g}",
            "--period", f"{PERIOD:g}", "--from", f"{T_SETTLE:g}", "--cycles", str(MIN_CYCLES)]
    if minus:
        args += ["--minus", ",".join(minus)]
    return vco_lib.swarq_meas(args)


def tank_amplitude(wave):
    times, outp, outn = vco_lib.read_columns(wave, ["time", "v(outp)", "v(outn)"])
    span = [p - n for t, p, n in zip(times, outp, outn) if t >= T_SETTLE]
    if len(span) < 100:
        raise vco_lib.BenchError(f"{wave}: {len(span)} tank points after settling")
    return (max(span) - min(span)) / 2


def buffer_delays(wave, vdd):
    """Each buffer's delay from its differential input to its lane inputs."""
    inputs = [("ip", "in"), ("qp", "qn"), ("in", "ip"), ("qn", "qp")]
    delays = []
    for phase, (plus, minus) in enumerate(inputs):
        figures = vco_lib.swarq_meas(
            ["delay", "--file", wave, "--input", f"v({plus})", "--input-minus", f"v({minus})",
             "--input-level", "0", "--edge", "rise", "--output", f"v(sp{phase}_3)", "--level", f"{vdd / 2:g}",
             "--period", f"{PERIOD:g}", "--from", f"{T_SETTLE:g}", "--cycles", str(MIN_CYCLES)])
        if "delay_ps" not in figures:
            raise vco_lib.BenchError(f"no delay of phase {phase}")
        delays.append(figures["delay_ps"])
    return delays


def print_figures(figures, names):
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise vco_lib.BenchError(f"no {name}")
        print(f"{name} = {figures[name]:.4f}")


SPACINGS = ["spacing_iq_deg", "spacing_qib_deg", "spacing_ibqb_deg", "spacing_qbi_deg"]
DUTIES = ["duty_i_pct", "duty_q_pct", "duty_ib_pct", "duty_qb_pct"]


def lanes_mode(run_dir, vdd, corner):
    wave, (i_pb, i_lane, i_core) = simulate(run_dir, "quadrature at the lane inputs", vdd, corner, "cells")
    lanes = [f"v(sp{phase}_3)" for phase in range(4)]
    figures = phase_figures(wave, lanes, None, vdd / 2)
    delays = buffer_delays(wave, vdd)
    divider = divider_figures(wave)
    figures["divider_error_deg"] = divider["error_deg"]
    figures["tank_amplitude_v"] = tank_amplitude(wave)
    for phase, delay in enumerate(delays):
        figures[f"delay_ph{phase}_ps"] = delay
    figures["buffer_power_mw"] = -i_pb * vdd * 1e3
    figures["lane_power_mw"] = -i_lane * vdd * 1e3
    figures["core_power_mw"] = -i_core * vdd * 1e3
    print_figures(figures, ["error_deg"] + SPACINGS + DUTIES + ["cycles", "divider_error_deg", "tank_amplitude_v"]
                  + [f"delay_ph{phase}_ps" for phase in range(4)]
                  + ["buffer_power_mw", "lane_power_mw", "core_power_mw"])


def divider_figures(wave):
    """Spacing of the differential divider outputs, I = ip - in and Q = qp - qn."""
    return phase_figures(wave, ["v(ip)", "v(qp)", "v(in)", "v(qn)"], ["v(in)", "v(qn)", "v(ip)", "v(qp)"], 0)


def divider_mode(run_dir, vdd, corner):
    wave, _ = simulate(run_dir, "quadrature at the divider outputs", vdd, corner, "pins")
    figures = divider_figures(wave)
    figures["tank_amplitude_v"] = tank_amplitude(wave)
    print_figures(figures, ["error_deg"] + SPACINGS + ["cycles", "tank_amplitude_v"])


# ============================================================================
# Tank swing from the oscillator testbench
# ============================================================================
def tank_mode(run_dir, vdd):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vmid = round(vdd / 2, 4)
    control, waves = [], []
    for band in TANK_BANDS:
        wave = os.path.join(run_dir, f"tank_b{band}.txt")
        waves.append(wave)
        control += vco_lib.set_point({"band": band, "vtune": vmid}, vdd)
        control += ["tran 5p 8n 5.9n 5p", f"wrdata {wave} v(outp) v(outn)", "destroy all"]
    vco_lib.write_deck(run_dir, "tank", header, netlist, vdd, control)

    points = []
    for band, wave in zip(TANK_BANDS, waves):
        vco_lib.check_wave(wave, 8e-9)
        times, outp, outn = vco_lib.read_columns(wave, ["time", "v(outp)", "v(outn)"])
        kept = [(t, p, n) for t, p, n in zip(times, outp, outn) if t >= 6e-9]
        span = [p - n for _, p, n in kept]
        common = sum((p + n) / 2 for _, p, n in kept) / len(kept)
        hertz = vco_lib.frequency(wave, 6e-9, 8e-9)
        points.append((hertz, (max(span) - min(span)) / 2, common))
        log(f"band {band:2d}  {hertz / 1e9:.4f} GHz  amplitude {points[-1][1]:.4f} V  common {common:.4f} V")
    points.sort()
    for (f0, a0, c0), (f1, a1, c1) in zip(points, points[1:]):
        if f0 <= F_CLOCK <= f1:
            share = (F_CLOCK - f0) / (f1 - f0)
            print(f"amplitude_v = {a0 + share * (a1 - a0):.4f}")
            print(f"common_v = {c0 + share * (c1 - c0):.4f}")
            return
    raise vco_lib.BenchError("no pair of bands spans 4.0 GHz")


def main():
    run_dir = os.path.abspath(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    os.makedirs(run_dir, exist_ok=True)
    # --divider reads the spacing at div_quad's own outputs, with the lane
    # cells replaced by their pin capacitance to keep the run short.
    mode = sys.argv[1:]
    if mode == ["--tank"]:
        tank_mode(run_dir, vdd)
    elif mode == ["--divider"]:
        divider_mode(run_dir, vdd, corner)
    elif not mode:
        lanes_mode(run_dir, vdd, corner)
    else:
        raise vco_lib.BenchError(f"unknown arguments {' '.join(mode)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (vco_lib.BenchError, loop_lib.BenchError, OSError, ValueError, KeyError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
