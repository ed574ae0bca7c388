#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# acquisition.py  --  pump current with a phase lead, outside CI
# ----------------------------------------------------------------------------
"""Mean pump current over a 1 ns phase lead (command bench acquisition)."""

import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_lib  # noqa: E402
import pump_lib  # noqa: E402

LEAD = 1e-9
TRIM = 9          # the logic's entry for the band at 4.0 GHz


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    os.makedirs(run_dir, exist_ok=True)
    window = model_lib.window(vdd)

    # DC currents at the same trim and control voltages
    dc = pump_lib.pump_currents(os.path.join(run_dir, "dc"), header, netlist, vdd, list(window), [TRIM])

    # one cycle's charge with the reference ahead (up) and behind (down)
    start = pump_lib.T_FIRST + (pump_lib.CYCLES - 1.5) * pump_lib.T_REF
    stop = start + pump_lib.T_REF
    figures = {}
    for name, vctrl in zip(("low", "mid", "high"), window):
        for side, lead in (("up", LEAD), ("down", -LEAD)):
            times, waves = pump_lib.locked_run(run_dir, f"{side}_{name}", header, netlist, vdd, vctrl, TRIM,
                                               ["i(vm0)"], lead)
            charge = pump_lib.integral(times, waves["i(vm0)"], start, stop)
            current = pump_lib.delivered_current(charge, lead)
            figures[f"{side}_{name}_ua"] = current * 1e6
            figures[f"{side}_{name}_dc_ua"] = dc[(TRIM, vctrl)][0 if side == "up" else 1] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (pump_lib.PumpError, model_lib.BenchError, KeyError, OSError) as error:
        print(f"acquisition bench: {error}", file=sys.stderr)
        sys.exit(1)
