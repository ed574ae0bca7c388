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
import spice  # noqa: E402
import vco_lib  # noqa: E402

# ============================================================================
# Tank at 4.0 GHz
# ============================================================================
# Differential peak amplitude and common mode at the tank nodes, div_quad and
# its loads attached, interpolated to 4.0 GHz between the nearest bands at
# mid control. Made by 'quadrature.py --tank' at each corner: the locked
# corners from the schematic, the crossings (signoff/crossings) and the slow
# corner at -40 C with div_quad extracted.
TANK = {
    "typical":      {"amplitude": 0.909,  "common": 1.796},
    "slow":         {"amplitude": 0.933,  "common": 1.707},
    "fast":         {"amplitude": 0.906,  "common": 1.887},
    "slow_cold":    {"amplitude": 0.8609, "common": 1.7074},
    "fast_hot_low": {"amplitude": 0.9485, "common": 1.7060},
    "slow_low_rc":  {"amplitude": 1.1264, "common": 1.7059},
    "fast_high_rc": {"amplitude": 0.7005, "common": 1.8871},
}

# The slow corner runs its samples once more at -40 C with its own process,
# supply and passives, where slow devices meet the cold (error_cold_deg).
COLD_TEMP = -40.0
COLD_TANK = {
    "slow": {"amplitude": 0.7530, "common": 1.7075},
}
F_CLOCK    = 4.0e9
R_TANK     = 251.5          # half of R_p = Q w L = 503 ohm across the tank
DRIVE_GAIN = 1.04           # source over node amplitude, the divider's input load at 4 GHz
TANK_BANDS = range(0, 16, 3)

# ============================================================================
# Transient, as in quadrature.sp
# ============================================================================
T_SETTLE   = 5e-9
CYCLES     = 21             # whole 2 GHz periods measured, 20 spacings at least
PERIOD     = 2 / F_CLOCK
T_STOP     = T_SETTLE + (CYCLES + 0.5) * PERIOD
MIN_CYCLES = 20
TRAN       = "tran 5e-12 15.75e-9 4.5e-9 5e-12"
WAVES      = ["v(outp)", "v(outn)", "v(ip)", "v(in)", "v(qp)", "v(qn)",
              "v(sp0_3)", "v(sp1_3)", "v(sp2_3)", "v(sp3_3)"]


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
ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "benches" / "quadrature.sp"
CELLS = ("div_quad", "div_cml2", "div_tspc", "phase_buffer", "bias")


def load_cells(netlist):
    """Include lines for the load cells that the sign-off netlist does not hold;
    div_quad's own configuration lists the divider alone."""
    text = Path(netlist).read_text().lower()
    if ".subckt div_quad " not in text:
        raise vco_lib.BenchError(f"{netlist} has no div_quad")
    return "".join(f".include {ROOT / 'cells' / (name + '.spice')}\n" for name in CELLS
                   if f".subckt {name} " not in text)


def tank_swing(corner, table=TANK):
    tank = table.get(corner)
    if tank is None:
        raise vco_lib.BenchError(f"no tank swing for corner {corner!r}")
    if not all(tank.get(key, 0) > 0 for key in ("amplitude", "common")):
        raise vco_lib.BenchError(f"garbled tank swing for corner {corner!r}: {tank}")
    return tank


def drive_values(tank):
    return round(tank["common"], 4), round(DRIVE_GAIN * tank["amplitude"] / 2, 4)


def cold_control(tank, corner_temp, corner_tank, wave):
    """Control lines that run the deck at COLD_TEMP and then set the corner back.

    They go ahead of the corner's own transient. In that order the corner's
    waveform matched a run of its own byte for byte, while a cold run after it
    started its operating point from the end of the corner's transient."""
    lines = []
    for temp, swing, last in ((COLD_TEMP, tank, False), (corner_temp, corner_tank, True)):
        common, drive = drive_values(swing)
        lines += [f"option temp={temp:g}",
                  f"alter @vtank_p[sin] = [ {common:g} {drive:g} {F_CLOCK:g} 0 0 0 ]",
                  f"alter @vtank_n[sin] = [ {common:g} {-drive:g} {F_CLOCK:g} 0 0 0 ]"]
        if not last:
            lines += [TRAN, f"wrdata {wave} {' '.join(WAVES)}", "destroy all"]
    return lines


def add_cold_run(text, lines):
    """The deck with the cold run's lines after its save line."""
    marks = [k for k, line in enumerate(text.splitlines()) if line.startswith("save ")]
    if len(marks) != 1:
        raise vco_lib.BenchError(f"the deck has {len(marks)} save lines, one needed for the cold run")
    if sum(line == TRAN for line in text.splitlines()) != 1:
        raise vco_lib.BenchError(f"the deck has no single '{TRAN}' line")
    deck = text.splitlines()
    return "\n".join(deck[:marks[0] + 1] + lines + deck[marks[0] + 1:]) + "\n"


def simulate(run_dir, vdd, tank, header, cold=None):
    """The deck at the corner, and first at COLD_TEMP with the cold tank swing
    in the same ngspice process where cold is given."""
    netlist = env("SIGNOFF_NETLIST")
    corner_temp = float(env("SIGNOFF_TEMP"))
    folder = Path(run_dir) / "deck"
    folder.mkdir(parents=True, exist_ok=True)
    loop_lib.kit_cells(folder)
    wave = folder / "phases.txt"
    cold_wave = folder / f"phases_{vco_lib.temperature_tag(COLD_TEMP)}.txt"
    for old in (wave, cold_wave):
        if old.exists():
            old.unlink()
    common, drive = drive_values(tank)
    deck = spice.write_deck(DECK, folder, {"supply": vdd, "common": common, "drive": drive}, header, netlist)
    if cold:
        deck.write_text(add_cold_run(deck.read_text(), cold_control(cold, corner_temp, tank, cold_wave.name)))
    with open(folder / "cells.spice", "a") as cells:
        cells.write(load_cells(netlist))
    start = time.monotonic()
    text = spice.run(deck, folder / "quadrature.log")
    runs = f"transients at {COLD_TEMP:g} C and at the corner" if cold else "transient"
    log(f"{runs} of {T_STOP * 1e9:.2f} ns in {time.monotonic() - start:.1f} s")
    vco_lib.check_analysis_order(text, [COLD_TEMP, corner_temp] if cold else [corner_temp], str(deck))
    vco_lib.check_wave(str(wave), T_STOP)
    supply = vco_lib.read_echo(text, "SUPPLY", 1, keys=1, fields=2)[0]
    if not cold:
        return str(wave), supply, None
    vco_lib.check_wave(str(cold_wave), T_STOP)
    return str(wave), supply, str(cold_wave)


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
    cold = tank_swing(corner, COLD_TANK) if corner in COLD_TANK else None
    wave, (i_pb, i_core), cold_wave = simulate(run_dir, vdd, tank_swing(corner), env("SIGNOFF_HEADER"), cold)
    figures = lane_figures(wave, vdd)
    figures["tank_amplitude_v"] = tank_amplitude(wave)
    figures["buffer_power_mw"] = -i_pb * vdd * 1e3
    figures["core_power_mw"] = -i_core * vdd * 1e3
    print_figures(figures, ["error_deg"] + SPACINGS + DUTIES + ["cycles", "divider_error_deg", "tank_amplitude_v"]
                  + [f"delay_ph{phase}_ps" for phase in range(4)]
                  + ["buffer_power_mw", "core_power_mw"])
    if cold_wave:
        cold_figures(cold_wave, vdd)


def lane_figures(wave, vdd):
    lanes = [f"v(sp{phase}_3)" for phase in range(4)]
    figures = phase_figures(wave, lanes, None, vdd / 2)
    figures["divider_error_deg"] = divider_figures(wave)["error_deg"]
    for phase, delay in enumerate(buffer_delays(wave, vdd)):
        figures[f"delay_ph{phase}_ps"] = delay
    return figures


def cold_figures(wave, vdd):
    """The sample's figures at COLD_TEMP, printed with _cold in their names."""
    figures = lane_figures(wave, vdd)
    cold = {"error_cold_deg": figures["error_deg"], "divider_error_cold_deg": figures["divider_error_deg"],
            "duty_cold_min_pct": min(figures[name] for name in DUTIES),
            "duty_cold_max_pct": max(figures[name] for name in DUTIES)}
    print_figures(cold, list(cold))


def divider_figures(wave):
    """Spacing of the differential divider outputs, I = ip - in and Q = qp - qn."""
    return phase_figures(wave, ["v(ip)", "v(qp)", "v(in)", "v(qn)"], ["v(in)", "v(qn)", "v(ip)", "v(qp)"], 0)


def divider_mode(run_dir, vdd, corner):
    wave, _, _ = simulate(run_dir, vdd, tank_swing(corner), env("SIGNOFF_HEADER"))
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


# ============================================================================
# Self-test
# ============================================================================
def self_test():
    import tomllib
    failures = []

    def refused(call, what):
        try:
            call()
        except vco_lib.BenchError:
            return
        failures.append(f"{what} passed")

    tank = tank_swing("slow_cold")
    if (tank["amplitude"], tank["common"]) != (0.8609, 1.7074):
        failures.append(f"tank_swing slow_cold gave {tank}")
    refused(lambda: tank_swing("nokit_corner"), "a corner without a tank swing")
    refused(lambda: tank_swing("slow", {"slow": {"amplitude": 0.9}}), "a tank swing without a common mode")
    refused(lambda: tank_swing("slow", {"slow": {"amplitude": -0.9, "common": 1.7}}), "a negative tank swing")
    for config in ("signoff/swarq.toml", "signoff/crossings/crossings.toml", "signoff/swarq.limits.toml"):
        path = ROOT / config
        if not path.is_file():
            continue
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            if corner["name"] not in TANK:
                failures.append(f"no tank swing for {corner['name']} of {config}")
    for corner in COLD_TANK:
        if corner not in TANK:
            failures.append(f"cold run at {corner}, which has no tank swing of its own")
        tank_swing(corner, COLD_TANK)

    lines = cold_control(COLD_TANK["slow"], 125.0, TANK["slow"], "cold.txt")
    expected = ["option temp=-40", "alter @vtank_p[sin] = [ 1.7075 0.3916 4e+09 0 0 0 ]",
                "alter @vtank_n[sin] = [ 1.7075 -0.3916 4e+09 0 0 0 ]", TRAN,
                "wrdata cold.txt " + " ".join(WAVES), "destroy all", "option temp=125",
                "alter @vtank_p[sin] = [ 1.707 0.4852 4e+09 0 0 0 ]",
                "alter @vtank_n[sin] = [ 1.707 -0.4852 4e+09 0 0 0 ]"]
    if lines != expected:
        failures.append(f"cold_control gave {lines}")
    deck = add_cold_run(DECK.read_text(), lines).splitlines()
    saves = [k for k, line in enumerate(deck) if line.startswith("save ")]
    trans = [k for k, line in enumerate(deck) if line == TRAN]
    if len(saves) != 1 or len(trans) != 2 or trans[0] != saves[0] + 4 or deck[saves[0] + 1] != lines[0]:
        failures.append("add_cold_run did not put the cold run between the save line and the corner's transient")
    refused(lambda: add_cold_run("save v(a)\nsave v(b)\n" + TRAN + "\n", lines), "a deck with two save lines")
    refused(lambda: add_cold_run("save v(a)\n", lines), "a deck without its transient")
    if failures:
        raise SystemExit("quadrature self-test failed: " + "; ".join(failures))
    print("quadrature self-test passed")


def main():
    if sys.argv[1:] == ["--self-test"]:
        self_test()
        return 0
    run_dir = os.path.abspath(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    os.makedirs(run_dir, exist_ok=True)
    # --divider reads the spacing at div_quad's own outputs.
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
