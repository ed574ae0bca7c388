#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pll_ctrl_flow.py   ORFS run of pll_ctrl and its routed figures
# ---------------------------------------------------------------------------
"""Runs the stock flow on pll_ctrl (command bench flow) and prints its figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import time

FLOW_DIR   = os.path.dirname(os.path.abspath(__file__))
ROOT       = os.path.dirname(FLOW_DIR)
WORK_HOME  = os.path.join(ROOT, "build", "flow")
FLOW_HOME  = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT   = os.environ.get("PDK_ROOT", "")
STAGE_PATH = os.path.join("sky130hd", "pll_ctrl", "base")
CORNERS    = ("slow", "fast")
DERATES    = {"early": 0.95, "late": 1.05}
NUMBER     = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def final_slacks(metrics_text, report_text):
    """Worst setup and hold slack in ns over every corner of the final report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON ({error})")
    slacks = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"final metrics have no number for {key}")
        slacks.append(float(value))

    # The text report rounds to 10 ps and must tell the same setup slack
    section = re.search(r"^finish report_worst_slack\n-+\n(.*?)(?:\n=|\Z)", report_text,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError("final report has no report_worst_slack section")
    found = re.findall(rf"^worst slack max ({NUMBER})$", section.group(1), re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"final report_worst_slack has {len(found)} 'worst slack max' lines")
    if abs(float(found[0]) - slacks[0]) > 0.006:
        raise FlowError(f"final report's setup slack {found[0]} ns differs from the metrics' {slacks[0]:.3f} ns")

    # Both corners must have been loaded in the final session
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}$", report_text, re.MULTILINE):
            raise FlowError(f"final report has no section for corner {corner}")
    return slacks[0], slacks[1]


def route_violations(log_text, drc_text):
    """Violations left after the detailed router's last iteration."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("detailed routing log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"router counts {count} violations and its report lists {listed}")
    return count


def derates_in_force(sdc_text):
    """The final SDC must keep the 5 % derate on both sides."""
    for side, expected in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{side} ({NUMBER})\s*$", sdc_text, re.MULTILINE)
        if len(found) != 1 or abs(float(found[0]) - expected) > 1e-6:
            raise FlowError(f"final SDC does not set a {side} derate of {expected}")


def total_power_mw(report_text):
    """Total of OpenSTA's report_power, in mW."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%",
                       report_text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"power report has {len(found)} Total lines")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError("power report's Total line does not add up")
    return total * 1e3


def routed_figures(results, reports, logs):
    """Setup slack, hold slack and route violations of a finished run."""
    derates_in_force(read(os.path.join(results, "6_final.sdc")))
    setup, hold = final_slacks(read(os.path.join(logs, "6_report.json")),
                               read(os.path.join(reports, "6_finish.rpt")))
    violations = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                  read(os.path.join(reports, "5_route_drc.rpt")))
    return setup, hold, violations


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def run_logged(command, log_path, env=None):
    with open(log_path, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        with open(log_path) as handle:
            log(handle.read()[-4000:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def run_flow(flow_log):
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(os.path.join(WORK_HOME, folder), ignore_errors=True)
    os.makedirs(WORK_HOME, exist_ok=True)
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={FLOW_DIR}/config.mk",
               f"WORK_HOME={WORK_HOME}", "finish"]
    run_logged(command, flow_log)


def typical_power(results_dir, power_log):
    if not PDK_ROOT:
        raise FlowError("PDK_ROOT is not set")
    env = dict(os.environ)
    env["RESULTS_DIR"] = results_dir
    env["TYPICAL_LIB"] = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                                      "sky130_fd_sc_hd__tt_025C_1v80.lib")
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW_DIR, "power.tcl")],
               power_log, env)
    return total_power_mw(read(power_log))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or WORK_HOME
    os.makedirs(run_dir, exist_ok=True)
    results = os.path.join(WORK_HOME, "results", STAGE_PATH)
    reports = os.path.join(WORK_HOME, "reports", STAGE_PATH)
    logs = os.path.join(WORK_HOME, "logs", STAGE_PATH)

    try:
        start = time.monotonic()
        run_flow(os.path.join(run_dir, "flow.log"))
        log(f"flow finished in {(time.monotonic() - start) / 60:.1f} min")

        setup, hold, violations = routed_figures(results, reports, logs)
        power = typical_power(results, os.path.join(run_dir, "power.log"))
    except FlowError as error:
        raise SystemExit(f"flow: {error}")

    log("slack over corners slow and fast with the 5% derate, routed and extracted")
    log("power at tt_025C_1v80 with clk and fbc running at their SDC periods")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    main()
