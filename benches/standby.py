#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standby.py  --  supply current running, in standby and off
# ----------------------------------------------------------------------------
"""Sign-off testbench of the macro's supply current in its power states (command bench standby)."""

import math
import os
import re
import sys
import tempfile
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from bias_lib import logical_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "standby.sp"
KIT_CELL_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_8")

# ============================================================================
# Power states
# ============================================================================
# Levels of the enables in each state; the codes keep the deck's levels.
# Standby is what pll_ctrl drives with the standby bit set: the bias runs
# and every other block is off.
STATES = {
    "running": {"en_bias": 1, "en_vco": 1, "en_pfd": 1, "en_cp": 1, "en_div": 1},
    "standby": {"en_bias": 1, "en_vco": 0, "en_pfd": 0, "en_cp": 0, "en_div": 0},
    "off":     {"en_bias": 0, "en_vco": 0, "en_pfd": 0, "en_cp": 0, "en_div": 0},
}
MARK = "standby bench state"
RSHUNT = "1g"
SOURCED_LIMIT = 1e-6      # a block may return this much to vdd through leakage, no more
FALLBACK = "Transient op"   # ngspice's note when stepping fails

BenchError = spice.BenchError


def log(message):
    print(message, file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ============================================================================
# Deck
# ============================================================================
def split_supplies(pll_text):
    """pll as pll_split, each block's vdd through a zero-volt source, and the block instances."""
    ports, body, inside = None, [], False
    for line in logical_lines(pll_text):
        words = line.split()
        if words[:2] == [".subckt", "pll"]:
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if ports is None or inside:
        raise BenchError("no complete subcircuit pll")
    if "vdd" not in ports:
        raise BenchError("pll has no port vdd")
    lines, blocks = [".subckt pll_split " + " ".join(ports)], []
    for words in body:
        if words[0].startswith("x") and "vdd" in words[1:-1]:
            name = words[0]
            lines.append(" ".join([name] + [f"vdd_{name}" if net == "vdd" else net for net in words[1:-1]]
                                  + [words[-1]]))
            lines.append(f"vam_{name} vdd vdd_{name} 0")
            blocks.append(name)
        else:
            lines.append(" ".join(words))
    if not blocks:
        raise BenchError("no block of pll is on vdd")
    return "\n".join(lines + [".ends pll_split", ""]), blocks


def control(blocks, vdd):
    """An operating point of each state, printing the supply and each block's current."""
    vectors = ["i(vvdd)"] + [f"i(v.xpll.vam_{block})" for block in blocks]
    # The held dynamic nodes and latches leave gmin and source stepping
    # without a solution at ff and -40 C, and ngspice's fallback, a pseudo
    # transient, then gave block currents of either sign near 100 uA, or
    # ran for over 10 minutes. A 1 Gohm shunt on every node lets source
    # stepping converge and takes a few uA in all, which the off state
    # shows. figures still rejects a block that returns current to vdd and
    # blocks that do not add up to the supply.
    lines = [".control", "set num_threads=1", f"option rshunt={RSHUNT}"]
    for state, levels in STATES.items():
        lines += [f"alter vset_{net} = {vdd * level:g}" for net, level in levels.items()]
        lines += ["op", f"echo {MARK} {state}"] + [f"print {vector}" for vector in vectors] + ["destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def write(folder, header, netlist, vdd):
    """The deck of every state in folder, and the blocks it measures."""
    split, blocks = split_supplies((ROOT / "cells" / "pll.spice").read_text())
    deck = spice.write_deck(DECK, folder, {"vdd": vdd}, header, netlist, name="deck.sp")
    cells = folder / "cells.spice"
    cells.write_text("\n".join([cells.read_text(), spice.kit_cells(KIT_CELL_NAMES), split]))
    if any(line.split()[:1] in ([".control"], [".end"]) for line in deck.read_text().splitlines()):
        raise BenchError(f"{DECK} has a control section or an end of its own")
    with open(deck, "a") as out:
        out.write("\n" + control(blocks, vdd))
    return deck, blocks


# ============================================================================
# Measurements
# ============================================================================
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, blocks):
    """{state: {"vdd": A, block: A}} from the log; currents into the macro are positive.

    ngspice gives a source's current from its + node through it, so the
    supply's own reading is negated, and each block's source runs from vdd
    into the block."""
    states, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(MARK):
            current = words[-1]
            if current not in STATES or current in states:
                raise BenchError(f"unexpected state '{current}' in the log")
            states[current] = {}
            continue
        match = re.match(rf"^i\((\S+)\)\s*=\s*({NUMBER})\s*$", line.strip())
        if not match:
            continue
        if current is None:
            raise BenchError(f"a current before any state: {line.strip()}")
        name, value = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite in {current}")
        if name == "vvdd":
            states[current]["vdd"] = -value
        elif name.startswith("v.xpll.vam_"):
            states[current][name[len("v.xpll.vam_"):]] = value
    for state in STATES:
        if state not in states:
            raise BenchError(f"no operating point of {state} in the log")
        missing = [name for name in ["vdd"] + blocks if name not in states[state]]
        if missing:
            raise BenchError(f"{state} lacks " + " ".join(missing))
    return states


def figures(states, blocks):
    """Figures of the three states; the blocks must add up to the supply."""
    for state, currents in states.items():
        sourced = [block for block in blocks if currents[block] < -SOURCED_LIMIT]
        if sourced:
            raise BenchError(f"{state}: " + " ".join(sourced) + " return current to vdd, no physical solution")
        total = sum(currents[block] for block in blocks)
        if abs(total - currents["vdd"]) > 1e-3 * abs(currents["vdd"]) + 1e-9:
            raise BenchError(f"{state}: the blocks draw {total:.4g} A, the supply {currents['vdd']:.4g} A")
    running = states["running"]["vdd"]
    if not running > 0:
        raise BenchError(f"the running supply current is {running:.4g} A")
    result = {"standby_supply_pct": 100 * states["standby"]["vdd"] / running,
              "running_ma": running * 1e3,
              "standby_ma": states["standby"]["vdd"] * 1e3,
              "off_ua": states["off"]["vdd"] * 1e6}
    for block in blocks:
        result[f"standby_{block[1:]}_ua"] = states["standby"][block] * 1e6
    return result


# ============================================================================
# Bench
# ============================================================================
def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    run_dir = Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    start = time.monotonic()

    folder = run_dir / "standby"
    deck, blocks = write(folder, header, netlist, vdd)
    text = spice.run(deck, folder / "ngspice.log")
    fallbacks = (folder / "ngspice.err").read_text(errors="replace").count(f"Note: {FALLBACK} started")
    states = parse(text, blocks)
    values = figures(states, blocks)

    with open(run_dir / "summary.txt", "w") as out:
        out.write(f"corner {os.environ.get('SIGNOFF_CORNER', '')} vdd {vdd}, operating points\n")
        out.write("block        " + " ".join(f"{state:>12}" for state in STATES) + "  (uA)\n")
        for name in ["vdd"] + blocks:
            out.write(f"{name:<12} " + " ".join(f"{states[state][name] * 1e6:12.3f}" for state in STATES) + "\n")
        out.write(f"standby {values['standby_supply_pct']:.2f} % of running\n")
        out.write(f"{fallbacks} operating points took ngspice's pseudo-transient fallback\n")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    log(f"runtime {time.monotonic() - start:.1f} s")
    return 0


# ============================================================================
# Self-test
# ============================================================================
def _expect_error(function, *args):
    try:
        function(*args)
    except BenchError:
        return
    raise AssertionError(f"{function.__name__} did not fail")


def self_test():
    pll = """.subckt pll vdd vss ref en
+ out
xa vdd vss en ib a_cell
xb vss out b_cell $ no supply
xc out x vdd vss c_cell
cw out vss 5f
.ends pll
"""
    split, blocks = split_supplies(pll)
    assert blocks == ["xa", "xc"], blocks
    assert ".subckt pll_split vdd vss ref en out" in split
    assert "xa vdd_xa vss en ib a_cell" in split and "vam_xa vdd vdd_xa 0" in split
    assert "xc out x vdd_xc vss c_cell" in split and "xb vss out b_cell" in split
    _expect_error(split_supplies, pll.replace(".ends pll", ""))
    _expect_error(split_supplies, pll.replace("pll vdd vss", "pll vcc vss"))
    _expect_error(split_supplies, pll.replace("xa vdd", "xa vcc").replace("x vdd", "x vcc"))

    # a log with 10 mA running, 0.4 mA in standby and 20 uA off
    def block_log(values):
        lines = []
        for state, (supply, a, c) in values.items():
            lines += [f"{MARK} {state}", f"i(vvdd) = {-supply:e}",
                      f"i(v.xpll.vam_xa) = {a:e}", f"i(v.xpll.vam_xc) = {c:e}", ""]
        return "\n".join(lines)

    good = {"running": (10e-3, 6e-3, 4e-3), "standby": (0.4e-3, 0.1e-3, 0.3e-3), "off": (20e-6, 0, 20e-6)}
    values = figures(parse(block_log(good), blocks), blocks)
    assert abs(values["standby_supply_pct"] - 4.0) < 1e-9, values
    assert abs(values["running_ma"] - 10) < 1e-9 and abs(values["off_ua"] - 20) < 1e-9
    assert abs(values["standby_c_ua"] - 300) < 1e-6 and abs(values["standby_a_ua"] - 100) < 1e-6
    swapped = dict(good, running=good["standby"], standby=good["running"])
    assert abs(figures(parse(block_log(swapped), blocks), blocks)["standby_supply_pct"] - 2500) < 1e-6

    # a supply read with the wrong sign, blocks that miss part of it, missing or garbled lines
    _expect_error(figures, parse(block_log(dict(good, running=(-10e-3, -6e-3, -4e-3))), blocks), blocks)
    _expect_error(figures, parse(block_log(dict(good, standby=(0.8e-3, 0.1e-3, 0.3e-3))), blocks), blocks)
    _expect_error(parse, block_log({k: v for k, v in good.items() if k != "off"}), blocks)
    _expect_error(parse, block_log(good).replace("i(v.xpll.vam_xc)", "i(v.xpll.vam_xd)"), blocks)
    _expect_error(parse, block_log(good).replace(f"{MARK} off", f"{MARK} running"), blocks)
    _expect_error(parse, block_log(good).replace(f"{MARK} running\n", ""), blocks)
    _expect_error(parse, block_log(good).replace("i(vvdd) = -4.000000e-04", "i(vvdd) = -4.0e-0x"), blocks)
    _expect_error(figures, parse(block_log(dict(good, standby=(0.4e-3, 0.5e-3, -0.1e-3))), blocks), blocks)
    print("standby self-test passed")


if __name__ == "__main__":
    if sys.argv[1:] == ["--self-test"]:
        self_test()
        sys.exit(0)
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"standby bench: {error}", file=sys.stderr)
        sys.exit(1)
