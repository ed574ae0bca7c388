#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  logic bench, reset test and loop cases
# ----------------------------------------------------------------------------
"""Sign-off testbench of the logic (command bench logic)."""

import os
import re
import subprocess
import sys

CASES = "build/bin/logic-cases"


def log(message):
    print(message, file=sys.stderr, flush=True)


def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def save(run_dir, name, text):
    if run_dir:
        with open(os.path.join(run_dir, name), "w") as handle:
            handle.write(text)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"logic-cases printed {len(found)} '{name}' lines")
    return int(found[0])


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", "")
    if run_dir:
        os.makedirs(run_dir, exist_ok=True)

    # Icarus reset test, one case; a missing target counts as its failure
    status, output = run(["make", "--no-print-directory", "tb-reset"])
    save(run_dir, "tb-reset.log", output)
    reset_ok = status == 0
    log(f"{'pass' if reset_ok else 'MISS'}  Icarus reset test (make tb-reset, exit {status})")
    if not reset_ok:
        log(output[-2000:])

    # Loop cases around the Verilated logic
    status, output = run(["make", "--no-print-directory", CASES])
    if status != 0:
        log(output[-4000:])
        raise SystemExit("logic-cases did not build")
    status, output = run([CASES])
    save(run_dir, "logic-cases.log", output)
    if status != 0:
        log(output[-4000:])
        raise SystemExit(f"logic-cases exited with {status}")

    cases = figure(output, "cases")
    failures = figure(output, "failures")
    lines = [line for line in output.splitlines() if re.match(r"^(pass|MISS)  ", line)]
    misses = [line for line in lines if line.startswith("MISS")]
    if cases < 1 or len(lines) != cases or len(misses) != failures:
        raise SystemExit(f"logic-cases output does not add up: {cases} cases, {len(lines)} results, "
                         f"{failures} failures, {len(misses)} misses")
    for line in lines:
        log(line)

    print(f"cases = {cases + 1}")
    print(f"failures = {failures + (0 if reset_ok else 1)}")


if __name__ == "__main__":
    main()
