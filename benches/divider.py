#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py  --  divider chain missing and extra edges testbench
# ----------------------------------------------------------------------------
"""Sign-off testbench of div_tspc and clk_pre in every mode (command bench divider)."""

import os
import re
import resource
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_lib  # noqa: E402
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
T_SETTLE = 10e-9
CYCLES   = 64               # output periods counted in each mode
SPARE    = 2                # periods run past the count window

# A 40 ps step limit moved the fb edge by 8 ps against a 10 ps limit (178.0
# against 170.6 ps after div1g in a 60 ns run at typical).
STEP_CHAIN     = 40e-12
STEP_REFERENCE = 100e-12

# div_cml2's latches are symmetric, and without mismatch the chain at
# typical and 125 C stayed balanced for 500 ns. The kit's mismatch with a
# fixed seed breaks the symmetry, as noise and mismatch do on silicon. An .ic
# on the latch does not hold, because ngspice drops it when the operating
# point falls back to its transient method.
SEED = 1

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.sp"
DECK_REF = ROOT / "benches" / "divider_ref.sp"
BIAS_NETS = {"vdd": "vdd", "vss": "0", "en": "en", "en_div": "en", "m100": "m100", "m250": "m250"}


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


def bias_line(ports):
    """The bias instance for the cell's own ports; a mode or enable port it has
    gets the bench's mode line or enable, every other port its own net."""
    nets = []
    for port in ports:
        if port in BIAS_NETS:
            nets.append(BIAS_NETS[port])
        elif re.fullmatch(r"ib_\w+|vb_var", port):
            nets.append(port)
        else:
            raise BenchError(f"bias port {port} has no net in the divider bench")
    for needed in ("vdd", "vss", "en", "ib_d2"):
        if needed not in ports:
            raise BenchError(f"bias has no {needed} port")
    return f"Xbias    {' '.join(nets)} bias\n"


def control(vdd, runs, step, waves):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", "option method=trap", "option klu", "option itl1=300",
             "option noopiter gminsteps=0"]
    for run in runs:
        lines += [f"option temp={run['temp']:g}"]
        if "m100" in run:
            lines += [f"alter vm100 dc = {vdd if run['m100'] else 0:g}"]
        lines += [f"alter vm250 dc = {vdd if run['m250'] else 0:g}"]
        if "fref" in run:
            period = 1 / run["fref"]
            lines += [f"alter @vref[pulse] = [ 0 {vdd:g} 1e-09 1e-10 1e-10 {period / 2 - 1e-10:.6g} {period:.6g} ]"]
        lines += [f"tran 5e-12 {run['stop']:.6g} 0 {step:g}",
                  f"wrdata {run['wave']} {' '.join(waves)}",
                  "destroy all"]
    lines += ["rusage totiter traniter tranpoints trantime", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_deck(template, folder, values, header, netlist, control_text, bias=False):
    deck = spice.write_deck(template, folder, values, header, netlist)
    text = deck.read_text()
    if bias:
        mark = "* divider.py writes the bias instance here, for the bias cell's own ports.\n"
        if text.count(mark) != 1:
            raise BenchError(f"{template} has no single place for the bias instance")
        text = text.replace(mark, mark + bias_line(subckt_ports(Path(netlist).read_text(), "bias")))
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


# ============================================================================
# Edge counts
# ============================================================================
def edge_count(wave, clock, output, divide, vdd, stop, cycles):
    figures = vco_lib.swarq_meas(
        ["edgecount", "--file", wave, "--clock", clock, "--clock-level", f"{vdd / 2:g}", "--output", output,
         "--level", f"{vdd / 2:g}", "--divide", str(divide), "--from", f"{T_SETTLE:g}", "--to", f"{stop:g}",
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


def simulate(name, template, folder, values, header, netlist, runs, step, waves, bias=False):
    folder.mkdir(parents=True, exist_ok=True)
    loop_lib.kit_cells(folder)
    for run in runs:
        if os.path.exists(run["path"]):
            os.unlink(run["path"])
    deck = write_deck(template, folder, values, header, netlist, control(values["supply"], runs, step, waves), bias)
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
    seeded = vco_lib.mismatch_header(run_dir / "chain", header, SEED)
    simulate("chain", DECK, run_dir / "chain", {"supply": vdd}, seeded, netlist, chain, STEP_CHAIN,
             ["v(div1g)", "v(fb)", "v(fbc)"], bias=True)
    simulate("reference", DECK_REF, run_dir / "reference", {"supply": vdd}, header, netlist, reference,
             STEP_REFERENCE, ["v(ref)", "v(clk)"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"processor time of the simulations and counts {(used.ru_utime + used.ru_stime) / 60:.2f} minutes")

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
    if abs(stop_time(10e-9) - 670e-9) > 1e-15 or abs(stop_time(16e-9) - 1066e-9) > 1e-15:
        failures.append(f"stop_time gave {stop_time(10e-9)} and {stop_time(16e-9)}")
    chain, reference = plan(Path("run"), 27.0)
    if [(c["temp"], c["ratio"], c["m100"], c["m250"]) for c in chain[:3]] != \
            [(-40.0, 8, False, False), (-40.0, 10, True, False), (-40.0, 4, False, True)] or len(chain) != 9:
        failures.append("plan gave the wrong chain runs")
    if [(r["prescale"], r["fref"]) for r in reference[:3]] != [(2, 125e6), (2, 100e6), (4, 250e6)] \
            or abs(reference[2]["stop"] - 1066e-9) > 1e-15 or reference[8]["temp"] != 27.0:
        failures.append("plan gave the wrong reference runs")

    old = ".subckt bias vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var\n.ends\n"
    new = ".subckt bias vdd vss en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var\n+ en_div m100 m250\n.ends\n"
    if bias_line(subckt_ports(old, "bias")) != "Xbias    vdd 0 en ib_vco ib_dq ib_d2 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_cp vb_var bias\n":
        failures.append("bias_line of the present bias cell")
    if not bias_line(subckt_ports(new, "bias")).endswith(" vb_var en m100 m250 bias\n"):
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
