#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py  --  divider chain missing and extra edges testbench
# ----------------------------------------------------------------------------
"""Sign-off testbench of the divider chain and clk_pre in every mode (command bench divider)."""

import os
import re
import resource
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_lib  # noqa: E402
import quadrature  # noqa: E402
import spice  # noqa: E402
import vco_lib  # noqa: E402

BenchError = spice.BenchError

# ============================================================================
# Modes and runs
# ============================================================================
# name, div_tspc ratio, m100, m250, reference, clk_pre ratio
MODES = [
    ("125", 8,  False, False, 125e6, 2),
    ("100", 10, True,  False, 100e6, 2),
    ("250", 4,  False, True,  250e6, 4),
]
TEMPS    = (-40.0, 125.0)
F_IN     = 1.0e9
T_SETTLE = 40e-9            # en_div at 0.2 ns, div1g from 11.6 ns at ss and 125 C
CYCLES   = 64               # output periods counted in each mode
SPARE    = 2                # periods run past the count window

# A 40 ps step limit moved the fb edge by 8 ps against a 10 ps limit (178.0
# against 170.6 ps after div1g in a 60 ns run at typical).
STEP_CHAIN     = 40e-12
STEP_REFERENCE = 100e-12

# The mode runs take the kit's mismatch with a fixed seed. The chain from the
# tank runs without it, so there div_cml2 must leave its balanced state by
# its own gain.
SEED = 1

# ============================================================================
# Chain from the tank
# ============================================================================
# Each corner runs div_quad, div_cml2 with its dummy and div_tspc by 8 from
# the tank once, at the end of the temperature range where its process and
# temperature add up. Differential peak amplitude and common mode at the tank
# nodes at 4.0 GHz, with the oscillator and div_quad extracted, typed in from
# 'signoff sim signoff/crossings/tank.toml tank' at each condition (runs of
# 2026-12-25).
TANK = {
    "typical": {"temp": 27.0,  "amplitude": 0.8255, "common": 1.7962},
    "slow":    {"temp": -40.0, "amplitude": 0.669,  "common": 1.7065},
    "fast":    {"temp": 125.0, "amplitude": 1.0352, "common": 1.8855},
}
QUAD_DIVIDE  = 16            # 2 GHz I clock to fb in the 125 MHz mode
QUAD_SETTLE  = 60e-9         # en_div at 0.2 ns, div1g runs from 31 ns at ss and -40 C
F_CLOCK      = 4.0e9         # tank
QUAD_PERIOD  = QUAD_DIVIDE * 2 / F_CLOCK
STEP_QUAD    = 10e-12

# Both chain decks raise en_div 200 ps into the transient, so that the
# dividers are off in the operating point. With them biased they ran free in
# ngspice's transient operating point, which took up to 12 minutes a run of
# the mode deck at ff and -40 C and had not finished the tank deck after 43.
# The transient operating point stops after 1 us of 10 ns steps, where the
# bias has settled (its pg node within 0.15 mV at ss and -40 C and at ff and
# 125 C), in place of ngspice's 10 us, which took 300,000 iterations at ff
# and 125 C. The first three entries keep source stepping alone.
OPTRAN = "optran 0 0 1 10n 1u 0"

# I clock of div_cml2 and the phase buffers, differential, and its inverse.
# An output edge that falls near a clock edge can be counted on either side
# of it, one extra and one missing edge (div1g at ss, 1.89 V and -40 C came
# 484 to 500 ps after the I clock), so each output is counted against the
# one of the two whose edges lie farther from its own.
CLOCK    = "iclk"
INVERTED = "ibclk"

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.sp"
DECK_REF = ROOT / "benches" / "divider_ref.sp"
DECK_QUAD = ROOT / "benches" / "divider_quad.sp"
BIAS_NETS = {"vdd": "vdd", "vss": "0", "en": "en", "en_div": "en_div", "m100": "m100", "m250": "m250"}


def log(message):
    print(message, file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def stop_time(period):
    """Settling, the counted output periods and the spare ones."""
    return T_SETTLE + (CYCLES + SPARE) * period


def temperatures(corner_temp):
    """-40 and 125 C, and the corner's own temperature last."""
    return [t for t in TEMPS if abs(t - corner_temp) > 1e-6] + [corner_temp]


# ============================================================================
# Deck
# ============================================================================
def subckt_ports(netlist_text, name):
    lines = spice.joined_lines(netlist_text)
    found = [line.split()[2:] for line in lines
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} definitions of {name} in the netlist, one needed")
    return [port.lower() for port in found[0] if "=" not in port]


def bias_line(ports, nets_of=BIAS_NETS):
    """The bias instance for the cell's own ports; a mode or enable port it has
    gets the bench's mode line or enable, every other port its own net."""
    nets = []
    for port in ports:
        if port in nets_of:
            nets.append(nets_of[port])
        elif re.fullmatch(r"ib_\w+|vb_var", port):
            nets.append(port)
        else:
            raise BenchError(f"bias port {port} has no net in the divider bench")
    for needed in ("vdd", "vss", "en", "ib_d2"):
        if needed not in ports:
            raise BenchError(f"bias has no {needed} port")
    return f"Xbias    {' '.join(nets)} bias\n"


def control(vdd, runs, step, waves, operating_point=()):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", "option method=trap", "option klu", "option itl1=300",
             "option noopiter gminsteps=0"] + list(operating_point)
    for run in runs:
        lines += [f"option temp={run['temp']:g}"]
        if "m100" in run:
            lines += [f"alter vm100 dc = {vdd if run['m100'] else 0:g}"]
        if "m250" in run:
            lines += [f"alter vm250 dc = {vdd if run['m250'] else 0:g}"]
        if "fref" in run:
            period = 1 / run["fref"]
            lines += [f"alter @vref[pulse] = [ 0 {vdd:g} 1e-09 1e-10 1e-10 {period / 2 - 1e-10:.6g} {period:.6g} ]"]
        lines += [f"tran 5e-12 {run['stop']:.6g} 0 {step:g}"]
        if CLOCK in waves:
            lines += [f"let {CLOCK} = v(ip) - v(in)"]
        if INVERTED in waves:
            lines += [f"let {INVERTED} = v(in) - v(ip)"]
        lines += [f"wrdata {run['wave']} {' '.join(waves)}",
                  "destroy all"]
    lines += ["rusage totiter traniter tranpoints trantime", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_deck(template, folder, values, header, netlist, control_text, bias=None):
    deck = spice.write_deck(template, folder, values, header, netlist)
    text = deck.read_text()
    if bias:
        mark = "* divider.py writes the bias instance here, for the bias cell's own ports.\n"
        if text.count(mark) != 1:
            raise BenchError(f"{template} has no single place for the bias instance")
        text = text.replace(mark, mark + bias_line(subckt_ports(Path(netlist).read_text(), "bias"), bias))
    if re.search(r"(?im)^\.(control|end)\b", text):
        raise BenchError(f"{template} holds its own control block")
    deck.write_text(text + control_text)
    return deck


def plan(folder, corner_temp):
    """Runs of the chain deck and of the reference deck, in their order."""
    chain, reference = [], []
    for temp in temperatures(corner_temp):
        tag = vco_lib.temperature_tag(temp)
        for name, ratio, m100, m250, fref, prescale in MODES:
            wave = f"chain_{tag}_{name}.txt"
            chain.append({"temp": temp, "mode": name, "ratio": ratio, "m100": m100, "m250": m250,
                          "prescale": prescale, "stop": stop_time(ratio / F_IN),
                          "wave": wave, "path": str(Path(folder) / "chain" / wave)})
            wave = f"reference_{tag}_{name}.txt"
            reference.append({"temp": temp, "mode": name, "m250": m250, "fref": fref, "prescale": prescale,
                              "stop": stop_time(prescale / fref),
                              "wave": wave, "path": str(Path(folder) / "reference" / wave)})
    return chain, reference


def quad_run(folder, corner):
    """The run of the chain from the tank at the corner, and its tank drive."""
    tank = TANK.get(corner)
    if tank is None:
        raise BenchError(f"no tank swing for corner {corner!r}")
    common, drive = quadrature.drive_values(quadrature.tank_swing(corner, TANK))
    wave = f"quad_{vco_lib.temperature_tag(tank['temp'])}.txt"
    return {"temp": tank["temp"], "stop": QUAD_SETTLE + (CYCLES + SPARE) * QUAD_PERIOD,
            "wave": wave, "path": str(Path(folder) / "quad" / wave)}, {"common": common, "drive": drive}


# ============================================================================
# Edge counts
# ============================================================================
def edge_count(wave, clock, output, divide, vdd, stop, cycles, clock_level=None, start=T_SETTLE):
    level = vdd / 2 if clock_level is None else clock_level
    figures = vco_lib.swarq_meas(
        ["edgecount", "--file", wave, "--clock", clock, "--clock-level", f"{level:g}", "--output", output,
         "--level", f"{vdd / 2:g}", "--divide", str(divide), "--from", f"{start:g}", "--to", f"{stop:g}",
         "--cycles", str(cycles)])
    for name in ("periods", "missing_edges", "extra_edges"):
        if name not in figures:
            raise BenchError(f"no {name} from {wave}")
    return figures


def judge(chain, reference, vdd):
    """Missing plus extra edges of div_tspc and of both clk_pre in one mode."""
    wave, stop = chain["path"], chain["stop"]
    divider = edge_count(wave, "v(div1g)", "v(fb)", chain["ratio"], vdd, stop, CYCLES)
    feedback = edge_count(wave, "v(fb)", "v(fbc)", chain["prescale"], vdd, stop, CYCLES // chain["prescale"])
    clock = edge_count(reference["path"], "v(ref)", "v(clk)", reference["prescale"], vdd, reference["stop"], CYCLES)
    log(f"{chain['temp']:6g} C  mode {chain['mode']:>3}   div_tspc /{chain['ratio']:<2d} {divider['periods']:3.0f} periods "
        f"{divider['missing_edges']:.0f} missing {divider['extra_edges']:.0f} extra   "
        f"clk_pre /{chain['prescale']} fbc {feedback['periods']:3.0f} periods {feedback['missing_edges']:.0f} missing "
        f"{feedback['extra_edges']:.0f} extra, clk {clock['periods']:3.0f} periods {clock['missing_edges']:.0f} missing "
        f"{clock['extra_edges']:.0f} extra")
    return {"divider": divider["missing_edges"] + divider["extra_edges"],
            "prescaler": sum(f["missing_edges"] + f["extra_edges"] for f in (feedback, clock)),
            "periods": divider["periods"], "clock_periods": clock["periods"]}


def judge_quad(run, vdd):
    """Missing plus extra fb and div1g edges against div_quad's I output, and
    the swing of that output a side."""
    wave, stop = run["path"], run["stop"]
    columns = dict(zip(["time", CLOCK, "v(div1g)", "v(fb)", "v(ip)"],
                       vco_lib.read_columns(wave, ["time", CLOCK, "v(div1g)", "v(fb)", "v(ip)"])))
    counts = {}
    for output, divide, cycles in (("v(fb)", QUAD_DIVIDE, CYCLES), ("v(div1g)", 2, CYCLES * QUAD_DIVIDE // 2)):
        clock = quiet_clock(columns["time"], columns[CLOCK], columns[output], vdd / 2, 2 / F_CLOCK, QUAD_SETTLE)
        counts[output] = edge_count(wave, clock, output, divide, vdd, stop, cycles, clock_level=0, start=QUAD_SETTLE)
        counts[output]["clock"] = clock
    chain, first = counts["v(fb)"], counts["v(div1g)"]
    swing = median_swing(columns["time"], columns["v(ip)"], QUAD_SETTLE, 2 / F_CLOCK)
    log(f"{run['temp']:6g} C  from the tank   fb /{QUAD_DIVIDE} on {chain['clock']} {chain['periods']:3.0f} periods "
        f"{chain['missing_edges']:.0f} missing {chain['extra_edges']:.0f} extra   div1g /2 on {first['clock']} "
        f"{first['periods']:3.0f} periods {first['missing_edges']:.0f} missing {first['extra_edges']:.0f} extra   "
        f"I swing {swing:.3f} V")
    return {"chain": chain["missing_edges"] + chain["extra_edges"], "periods": chain["periods"], "swing": swing}


def rising_edges(times, values, level):
    return [t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]) if v0 <= level < v1]


def quiet_clock(times, clock, output, level, period, start):
    """CLOCK, or INVERTED where the output's median delay after the last
    rising edge of CLOCK lies within a quarter period of an edge. An output
    with no edge is counted against CLOCK, where all its edges are missing."""
    clock_edges = [t for t in rising_edges(times, clock, 0.0) if t >= start]
    if not clock_edges:
        raise BenchError(f"no clock edge from {start:g} s")
    delays = []
    for t in rising_edges(times, output, level):
        before = [c for c in clock_edges if c <= t]
        if before:
            delays.append((t - before[-1]) % period)
    if not delays:
        return CLOCK
    delays.sort()
    delay = delays[len(delays) // 2]
    return CLOCK if period / 4 <= delay <= 3 * period / 4 else INVERTED


def median_swing(times, values, start, period):
    """Median of the peak-to-peak values over whole periods from start."""
    spans, window = [], []
    edge = start + period
    for t, v in zip(times, values):
        if t < start:
            continue
        if t >= edge:
            if window:
                spans.append(max(window) - min(window))
            window, edge = [], edge + period
        window.append(v)
    if not spans:
        raise BenchError(f"no whole period of {period:g} s after {start:g} s")
    spans.sort()
    middle = len(spans) // 2
    return spans[middle] if len(spans) % 2 else (spans[middle - 1] + spans[middle]) / 2


def simulate(name, template, folder, values, header, netlist, runs, step, waves, bias=None, operating_point=()):
    folder.mkdir(parents=True, exist_ok=True)
    loop_lib.kit_cells(folder)
    for run in runs:
        if os.path.exists(run["path"]):
            os.unlink(run["path"])
    deck = write_deck(template, folder, values, header, netlist,
                      control(values["supply"], runs, step, waves, operating_point), bias)
    start = time.monotonic()
    text = spice.run(deck, folder / f"{name}.log")
    log(f"{name}: {len(runs)} transients in {time.monotonic() - start:.1f} s")
    vco_lib.check_analysis_order(text, [run["temp"] for run in runs], str(deck))
    for run in runs:
        spice.check_wave(run["path"], run["stop"])


def main_bench():
    run_dir = Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    corner_temp = float(env("SIGNOFF_TEMP"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    chain, reference = plan(run_dir, corner_temp)
    quad, tank = quad_run(run_dir, env("SIGNOFF_CORNER"))
    simulate("quad", DECK_QUAD, run_dir / "quad", {"supply": vdd, **tank}, header, netlist, [quad], STEP_QUAD,
             [CLOCK, INVERTED, "v(ip)", "v(div1g)", "v(fb)", "v(fbc)"], bias=BIAS_NETS,
             operating_point=[OPTRAN])
    seeded = vco_lib.mismatch_header(run_dir / "chain", header, SEED)
    simulate("chain", DECK, run_dir / "chain", {"supply": vdd}, seeded, netlist, chain, STEP_CHAIN,
             ["v(div1g)", "v(fb)", "v(fbc)"], bias=BIAS_NETS, operating_point=[OPTRAN])
    simulate("reference", DECK_REF, run_dir / "reference", {"supply": vdd}, header, netlist, reference,
             STEP_REFERENCE, ["v(ref)", "v(clk)"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"processor time of the simulations and counts {(used.ru_utime + used.ru_stime) / 60:.2f} minutes")

    counts = judge_quad(quad, vdd)
    print(f"chain_edges = {counts['chain']:.0f}")
    print(f"chain_periods = {counts['periods']:.0f}")
    print(f"quad_swing_v = {counts['swing']:.4f}")
    for temp in temperatures(corner_temp):
        counts = [judge(c, r, vdd) for c, r in zip(chain, reference) if c["temp"] == temp]
        tag = vco_lib.temperature_tag(temp)
        print(f"divider_edges = {sum(c['divider'] for c in counts):.0f}")
        print(f"prescaler_edges = {sum(c['prescaler'] for c in counts):.0f}")
        print(f"divider_periods_{tag} = {min(c['periods'] for c in counts):.0f}")
        print(f"prescaler_periods_{tag} = {min(c['clock_periods'] for c in counts):.0f}")


# ============================================================================
# Self-test
# ============================================================================
def self_test():
    failures = []

    def refused(call, what):
        try:
            call()
        except BenchError:
            return
        failures.append(f"{what} passed")

    if temperatures(27.0) != [-40.0, 125.0, 27.0] or temperatures(125.0) != [-40.0, 125.0] \
            or temperatures(-40.0) != [125.0, -40.0]:
        failures.append("temperatures gave the wrong runs")
    if abs(stop_time(10e-9) - 700e-9) > 1e-15 or abs(stop_time(16e-9) - 1096e-9) > 1e-15:
        failures.append(f"stop_time gave {stop_time(10e-9)} and {stop_time(16e-9)}")
    chain, reference = plan(Path("run"), 27.0)
    if [(c["temp"], c["ratio"], c["m100"], c["m250"]) for c in chain[:3]] != \
            [(-40.0, 8, False, False), (-40.0, 10, True, False), (-40.0, 4, False, True)] or len(chain) != 9:
        failures.append("plan gave the wrong chain runs")
    if [(r["prescale"], r["fref"]) for r in reference[:3]] != [(2, 125e6), (2, 100e6), (4, 250e6)] \
            or abs(reference[2]["stop"] - 1096e-9) > 1e-15 or reference[8]["temp"] != 27.0:
        failures.append("plan gave the wrong reference runs")

    old = ".subckt bias vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var\n.ends\n"
    new = ".subckt bias vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var\n+ en_div m100 m250\n.ends\n"
    if bias_line(subckt_ports(old, "bias")) != "Xbias    vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var bias\n":
        failures.append("bias_line of the present bias cell")
    if not bias_line(subckt_ports(new, "bias")).endswith(" vb_var en_div m100 m250 bias\n"):
        failures.append("bias_line of the bias cell with mode ports")
    refused(lambda: bias_line(["vdd", "vss", "en", "ib_d2", "trim0"]), "a bias port without a net")
    refused(lambda: bias_line(["vdd", "vss", "ib_d2"]), "a bias cell without en")
    refused(lambda: subckt_ports(old + old, "bias"), "two bias definitions")
    refused(lambda: subckt_ports("", "bias"), "no bias definition")

    lines = control(1.8, [{"temp": -40.0, "m100": True, "m250": False, "stop": 670e-9, "wave": "w.txt"}],
                    STEP_CHAIN, ["v(div1g)", "v(fb)"]).splitlines()
    expected = ["option temp=-40", "alter vm100 dc = 1.8", "alter vm250 dc = 0", "tran 5e-12 6.7e-07 0 4e-11",
                "wrdata w.txt v(div1g) v(fb)", "destroy all"]
    if lines[9:15] != expected:
        failures.append(f"control gave {lines[9:15]}")
    lines = control(1.8, [{"temp": 125.0, "m250": True, "fref": 250e6, "stop": 1066e-9, "wave": "r.txt"}],
                    STEP_REFERENCE, ["v(ref)", "v(clk)"]).splitlines()
    expected = ["option temp=125", "alter vm250 dc = 1.8",
                "alter @vref[pulse] = [ 0 1.8 1e-09 1e-10 1e-10 1.9e-09 4e-09 ]", "tran 5e-12 1.066e-06 0 1e-10"]
    if lines[9:13] != expected:
        failures.append(f"reference control gave {lines[9:13]}")

    run, tank = quad_run(Path("run"), "slow")
    if run["temp"] != -40.0 or abs(run["stop"] - 588e-9) > 1e-15 or run["wave"] != "quad_m40c.txt" \
            or tank != {"common": 1.7065, "drive": 0.3479}:
        failures.append(f"quad_run gave {run} and {tank}")
    if quad_run(Path("run"), "fast")[0]["temp"] != 125.0:
        failures.append("quad_run ran the fast corner cold")
    refused(lambda: quad_run(Path("run"), "nokit"), "a corner without a tank swing")
    lines = control(1.71, [run], STEP_QUAD, [CLOCK, "v(fb)"], [OPTRAN]).splitlines()
    expected = ["option noopiter gminsteps=0", OPTRAN, "option temp=-40", "tran 5e-12 5.88e-07 0 1e-11",
                "let iclk = v(ip) - v(in)", "wrdata quad_m40c.txt iclk v(fb)", "destroy all"]
    if lines[8:15] != expected:
        failures.append(f"quad control gave {lines[8:15]}")
    times = [k * 1e-12 for k in range(3000)]
    square = [1.7 if (k // 250) % 2 else 1.3 for k in range(3000)]
    square[1700] = 2.5
    if abs(median_swing(times, square, 1e-9, 500e-12) - 0.4) > 1e-9:
        failures.append(f"median_swing gave {median_swing(times, square, 1e-9, 500e-12)} for a 0.4 V square")
    if abs(median_swing(times, [v / 2 for v in square], 0, 500e-12) - 0.2) > 1e-9:
        failures.append("median_swing of a halved square")
    refused(lambda: median_swing(times, square, 3e-9, 500e-12), "a swing after the record")

    clock = [0.2 if (k // 250) % 2 == 0 else -0.2 for k in range(3000)]
    for delay, wanted in ((200, CLOCK), (490, INVERTED), (20, INVERTED), (330, CLOCK)):
        output = [1.8 if ((k - delay) // 500) % 2 == 0 and k >= delay else 0.0 for k in range(3000)]
        if quiet_clock(times, clock, output, 0.9, 500e-12, 0) != wanted:
            failures.append(f"quiet_clock with the output {delay} ps after the clock")
    if quiet_clock(times, clock, [0.0] * 3000, 0.9, 500e-12, 0) != CLOCK:
        failures.append("quiet_clock with an output that never rises")
    refused(lambda: quiet_clock(times, [0.0] * 3000, clock, 0.0, 500e-12, 0), "a clock without an edge")
    if [round(t * 1e12, 3) for t in rising_edges([0, 1e-12, 2e-12], [0.0, 1.0, 2.0], 1.5)] != [1.5]:
        failures.append("rising_edges between two points")
    if failures:
        raise SystemExit("divider self-test failed: " + "; ".join(failures))
    print("divider self-test passed")


def main():
    if sys.argv[1:] == ["--self-test"]:
        self_test()
        return 0
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}")
    main_bench()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
