#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py  --  charge pump window sweep testbench
# ----------------------------------------------------------------------------
"""Sign-off testbench of the charge pump (command bench pump, pumpcharge with charge, and
the pump's own configuration's match)."""

import os
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pfdcp_lib  # noqa: E402
import pump_lib  # noqa: E402
import spice  # noqa: E402

WINDOW_MARGIN = 0.45
POINTS        = 7
TRIM_MID      = 8      # 471 uA at tt
TRIMS         = range(16)
TRIM_DECK     = Path(__file__).resolve().parent / "pump_trim.sp"
TRIM_STOP     = 22e-9  # three reference edges, as in pump_trim.sp
TRIM_EDGE     = 2      # the cycle of the last edge is measured

# Shorter and coarser runs than pump_lib's defaults. The locked cycles run
# four reference cycles, not five: the fourth cycle's net charge was within
# 0.05 fC and its dummy error within 0.04 mV of the fifth's at every point of
# the window, at typical, slow and fast (three cycles reached 0.1 fC at
# slow). They share one process, which gave the same charges at typical and
# slow and moved one point at fast from 1.77 to 1.84 fC (net_charge, limit
# 7 fC). The current ramps run at a 100 ns step limit, not 10 ns, which
# moved every current of every trim by less than 0.03 % at typical and fast
# (pump and pumpcharge benches, schematic, 2026-12-24).
CHARGE_CYCLES  = 4
CURRENT_STEP   = 100e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def window(vdd):
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    return [round(low + k * (high - low) / (POINTS - 1), 4) for k in range(POINTS)]


def logic_trim_charge(run_dir, header, netlist, vdd, vctrl):
    """(trim, net charge) of a locked cycle at the trim the logic applies for 4.0 GHz."""
    with open(pfdcp_lib.DEFAULTS) as defaults, open(pfdcp_lib.REGISTERS) as registers:
        _, trim = pfdcp_lib.logic_trim(defaults.read(), registers.read())
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(pump_lib.stdcell_text())
    wave = folder / "trim.txt"
    if wave.exists():
        wave.unlink()
    values = {"supply": vdd, "vctrl": vctrl}
    values.update({f"bit{bit}": value for bit, value in enumerate(pump_lib.trim_bits(trim))})
    deck = spice.write_deck(TRIM_DECK, folder, values, header, netlist)
    spice.run(deck, folder / "pump_trim.log")
    times, waves = pfdcp_lib.read_wave(str(wave), ["i(vm)", "v(vtune)"], TRIM_STOP)
    pfdcp_lib.check_start([vctrl], [waves["v(vtune)"][0]])
    return trim, pfdcp_lib.cycle_charge(times, waves["i(vm)"], TRIM_EDGE)


def charge_part(run_dir, header, netlist, vdd, vctrls, start):
    """Locked cycles over the window and at the logic's trim (bench pumpcharge)."""
    vmid = vctrls[POINTS // 2]

    # ========================================================================
    # Locked cycle, net charge and dummy error
    # ========================================================================
    dummy = {}
    charge = pump_lib.net_charge(os.path.join(run_dir, "charge"), header, netlist,
                                 vdd, vctrls, TRIM_MID, dummy, CHARGE_CYCLES, batch=True)
    for vctrl in vctrls:
        log(f"vctrl {vctrl:.3f} V  charge {charge[vctrl] * 1e15:6.2f} fC  dummy error "
            f"{dummy[vctrl]['static_v'] * 1e3:5.1f} mV static, "
            f"{dummy[vctrl]['locked_v'] * 1e3:5.1f} mV locked")
    log(f"locked cycles done in {time.time() - start:.0f} s")

    # The loop runs at the reset table's entry for 4.0 GHz, so a locked cycle
    # at mid control is run at that trim too and counts in the figure. Its
    # vctrl is held by an initial condition, not through a resistor, so that
    # a current that reaches vctrl at DC shows as net charge.
    logic_trim, logic_charge = logic_trim_charge(os.path.join(run_dir, "logic_trim"), header, netlist,
                                                 vdd, vmid)
    log(f"trim {logic_trim} at {vmid:.3f} V  charge {logic_charge * 1e15:6.2f} fC, "
        f"{time.time() - start:.0f} s")

    dummy_error = pump_lib.largest_magnitude(
        [d["static_v"] for d in dummy.values()] + [d["locked_v"] for d in dummy.values()])
    worst_charge = pump_lib.largest_magnitude(list(charge.values()) + [logic_charge])
    print(f"dummy_error_mv = {dummy_error * 1e3:.2f}")
    print(f"net_charge_fc = {worst_charge * 1e15:.2f}")
    print(f"net_charge_logic_trim_fc = {logic_charge * 1e15:.2f}")
    return 0


LOAD_CELLS = ("bias", "pfd")


def with_loads(run_dir, netlist):
    """The netlist with the bias and detector cells that the pump's own
    configuration does not list, from their schematics."""
    text = Path(netlist).read_text().lower()
    if ".subckt charge_pump " not in text:
        raise pump_lib.PumpError(f"{netlist} has no charge_pump")
    root = Path(__file__).resolve().parent.parent
    lines = [f".include {Path(netlist).resolve()}"]
    lines += [f".include {root / 'cells' / (name + '.spice')}" for name in LOAD_CELLS
              if f".subckt {name} " not in text]
    path = Path(run_dir) / "netlist_with_loads.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def match_part(run_dir, header, netlist, vdd, vctrls):
    """Largest up-down current mismatch over the window at the logic's trim (bench match)."""
    with open(pfdcp_lib.DEFAULTS) as defaults, open(pfdcp_lib.REGISTERS) as registers:
        _, trim = pfdcp_lib.logic_trim(defaults.read(), registers.read())
    netlist = with_loads(run_dir, netlist)
    currents = pump_lib.pump_currents(os.path.join(run_dir, "match"), header, netlist,
                                      vdd, vctrls, [trim], CURRENT_STEP)
    for vctrl in vctrls:
        i_up, i_dn = currents[(trim, vctrl)]
        log(f"trim {trim}  {vctrl:.3f} V  up {i_up * 1e6:6.1f} uA  down {i_dn * 1e6:6.1f} uA")
    worst, at = pump_lib.current_mismatch(currents, trim, vctrls)
    print(f"mismatch_ua = {worst * 1e6:.2f}")
    print(f"mismatch_vctrl_v = {at:.4f}")
    print(f"mismatch_trim = {trim}")
    return 0


def main(part):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    os.makedirs(run_dir, exist_ok=True)
    start = time.time()

    pump_lib.self_test(os.path.join(run_dir, "selftest"))
    vctrls = window(vdd)
    vmid = vctrls[POINTS // 2]
    if part == "charge":
        return charge_part(run_dir, header, netlist, vdd, vctrls, start)
    if part == "match":
        return match_part(run_dir, header, netlist, vdd, vctrls)

    # ========================================================================
    # Currents, every trim over the window
    # ========================================================================
    currents = pump_lib.pump_currents(os.path.join(run_dir, "currents"), header, netlist,
                                      vdd, vctrls, TRIMS, CURRENT_STEP)
    with open(os.path.join(run_dir, "pump_currents.txt"), "w") as table:
        table.write("# trim vctrl_v i_up_a i_dn_a\n")
        for (trim, vctrl), (i_up, i_dn) in sorted(currents.items()):
            table.write(f"{trim:2d} {vctrl:.4f} {i_up:.4e} {i_dn:.4e}\n")
    for trim in TRIMS:
        i_up, i_dn = currents[(trim, vmid)]
        log(f"trim {trim:2d}  up {i_up * 1e6:6.1f} uA  down {i_dn * 1e6:6.1f} uA at {vmid} V")
    log(f"currents done in {time.time() - start:.0f} s")

    # ========================================================================
    # Rail flag, both temperature ends and the corner's own
    # ========================================================================
    temps = sorted(set(pump_lib.RAIL_TEMPS) | {corner_temp})
    rail = pump_lib.rail_thresholds(os.path.join(run_dir, "rail"), header, netlist, vdd, temps, TRIM_MID)
    for temp in temps:
        points = rail[temp]
        log(f"rail at {temp:g} C: bottom {points['low_falling']:.4f} / {points['low_rising']:.4f} V, "
            f"top {points['high_falling']:.4f} / {points['high_rising']:.4f} V falling / rising, "
            f"supply {points['supply'] * 1e6:.2f} uA")
    log(f"rail flag done in {time.time() - start:.0f} s")

    # ========================================================================
    # Reference modes at the logic's trim and mid control
    # ========================================================================
    with open(pfdcp_lib.DEFAULTS) as defaults, open(pfdcp_lib.REGISTERS) as registers:
        _, logic_trim = pfdcp_lib.logic_trim(defaults.read(), registers.read())
    means = {temp: {} for temp in temps}
    for mode, levels in pump_lib.MODE_LEVELS.items():
        results = pump_lib.pump_currents_at(os.path.join(run_dir, f"mode_{mode}"), header, netlist, vdd,
                                            [(temp, [vmid]) for temp in temps], [logic_trim],
                                            CURRENT_STEP, levels)
        for temp, result in zip(temps, results):
            means[temp][mode] = sum(result[(logic_trim, vmid)]) / 2
    modes = {temp: pump_lib.mode_ratio_error(means[temp]) for temp in temps}
    for temp, (ratios, error) in modes.items():
        log(f"modes at {temp:g} C, trim {logic_trim}: I_CP {means[temp]['125'] * 1e6:.1f} uA, ratio "
            + " ".join(f"{mode} {ratio:.4f}" for mode, ratio in ratios.items()) + f", error {error * 100:.3f} %")
    log(f"modes done in {time.time() - start:.0f} s")

    # ========================================================================
    # Figures
    # ========================================================================
    print(f"icp_mid_ua = {currents[(TRIM_MID, vmid)][0] * 1e6:.1f}")
    print(f"icp_min_ua = {currents[(TRIMS[0], vmid)][0] * 1e6:.1f}")
    print(f"icp_max_ua = {currents[(TRIMS[-1], vmid)][0] * 1e6:.1f}")
    for name, value in pump_lib.rail_figures(vdd, rail):
        print(f"{name} = {value:.4f}")
    print(f"cp_ratio_error_pct = {max(error for _, error in modes.values()) * 100:.3f}")
    for temp, (ratios, _) in modes.items():
        for mode, ratio in ratios.items():
            print(f"cp_ratio_{mode}_{pump_lib.vco_lib.temperature_tag(temp)} = {ratio:.5f}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["charge"], ["match"]):
            raise pump_lib.PumpError(f"unknown part {' '.join(sys.argv[1:])}, none, charge or match expected")
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "pump"))
    except (pump_lib.PumpError, AssertionError, KeyError, ValueError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
