#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_tuning.py  oscillator tuning tables over temperature and supply
# ----------------------------------------------------------------------------
"""Tuning tables of the held-band cases, from the model bench's oscillator map.

    python3 tests/cases/logic/make_tuning.py measure
        command bench 'tuning' of signoff/crossings/tuning.toml; writes
        $SIGNOFF_DIR/tuning.txt and prints its figures
    python3 tests/cases/logic/make_tuning.py write RUN_ROOT
        copies RUN_ROOT/CORNER/spec/tuning/CORNER/tuning.txt of every corner
        into tests/cases/logic/tuning_CORNER.txt
    python3 tests/cases/logic/make_tuning.py budget
        prints the held band's drift budget from the committed tables
    python3 tests/cases/logic/make_tuning.py test
"""

import datetime
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))
import model_lib  # noqa: E402

CORNERS   = ("cold", "hot", "low_supply", "high_supply")
MARGIN    = 0.45
TARGET_HZ = 4.0e9
VDD_LOW   = 1.71


class TableError(RuntimeError):
    pass


# ============================================================================
# Table text
# ============================================================================
def format_table(process, vdd, temp, tuning):
    lines = [f"# process {process} vdd {vdd:.4f} temp {temp:g}", "# band vtune_v freq_hz"]
    lines += [f"{band} {vtune:.4f} {tuning[(band, vtune)]:.7e}" for band, vtune in sorted(tuning)]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Conditions and {(band, vtune): freq} of a table, every band over the whole window."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    conditions, tuning = None, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if raw.startswith("# process "):
            if len(words) != 7 or words[3] != "vdd" or words[5] != "temp":
                raise TableError(f"{path}:{number}: unreadable conditions '{raw}'")
            try:
                conditions = (words[2], float(words[4]), float(words[6]))
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable conditions '{raw}'")
            continue
        body = raw.split("#", 1)[0].split()
        if not body:
            continue
        if len(body) != 3:
            raise TableError(f"{path}:{number}: expected 'band vtune_v freq_hz'")
        try:
            band, vtune, freq = int(body[0]), float(body[1]), float(body[2])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number")
        if not 0 <= band <= 15 or not freq > 0:
            raise TableError(f"{path}:{number}: band or frequency out of range")
        tuning[(band, vtune)] = freq
    if conditions is None:
        raise TableError(f"{path}: no '# process' line")

    top = round(conditions[1] - MARGIN, 4)
    for band in range(16):
        volts = sorted(v for b, v in tuning if b == band)
        if len(volts) < 3:
            raise TableError(f"{path}: band {band} has {len(volts)} points, needs at least 3")
        if abs(volts[0] - MARGIN) > 1e-3 or abs(volts[-1] - top) > 1e-3:
            raise TableError(f"{path}: band {band} does not span {MARGIN} to {top} V")
    return conditions, tuning


def git_blob(path):
    result = subprocess.run(["git", "hash-object", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"cannot hash {path}: {result.stderr.strip()}")
    return result.stdout.strip()


# ============================================================================
# Modes
# ============================================================================
def measure():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TableError(" ".join(missing) + " not set")
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    os.makedirs(run_dir, exist_ok=True)

    tuning = model_lib.measure_tuning(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    path = Path(run_dir) / "tuning.txt"
    path.write_text(format_table(os.environ["SIGNOFF_PROCESS"], vdd, temp, tuning))
    read_table(path)

    _, mid, _ = model_lib.window(vdd)
    band = model_lib.nearest_band(tuning, mid)
    print(f"points = {len(tuning)}")
    print(f"mid_band = {band}")
    print(f"mid_freq_ghz = {tuning[(band, mid)] / 1e9:.5f}")


def write(run_root, out_dir=None, date=None):
    run_root = Path(run_root).resolve()
    out_dir = Path(out_dir) if out_dir else Path(__file__).parent
    date = date or datetime.date.today().isoformat()
    blob = git_blob(ROOT / "cells" / "vco.spice")
    for corner in CORNERS:
        source = run_root / corner / "spec" / "tuning" / corner / "tuning.txt"
        (process, vdd, temp), tuning = read_table(source)
        lines = [f"# Tuning table at {process}, {vdd:.2f} V and {temp:g} C for the held-band logic cases.",
                 "# Generated by tests/cases/logic/make_tuning.py (make tuning-tables), do not edit.",
                 f"# Source: bench tuning of signoff/crossings/tuning.toml, corner {corner}, make tuning-tables",
                 f"# run of {date}, div_quad extracted, the other blocks schematic,",
                 f"# cells/vco.spice blob {blob}."]
        (out_dir / f"tuning_{corner}.txt").write_text("\n".join(lines) + "\n" + format_table(process, vdd, temp, tuning))


# ============================================================================
# Drift budget
# ============================================================================
def band_curve(tuning, band):
    return sorted((v, f) for (b, v), f in tuning.items() if b == band)


def frequency_at(curve, vtune):
    """Linear between the points, extended with the end slopes outside them."""
    index = 0
    while index < len(curve) - 2 and vtune > curve[index + 1][0]:
        index += 1
    (v0, f0), (v1, f1) = curve[index], curve[index + 1]
    return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)


def control_for(curve, freq):
    """Control voltage of a frequency on a rising curve, extended outside it."""
    if any(f1 <= f0 for (_, f0), (_, f1) in zip(curve, curve[1:])):
        raise TableError("tuning curve does not rise with control voltage")
    index = 0
    while index < len(curve) - 2 and freq > curve[index + 1][1]:
        index += 1
    (v0, f0), (v1, f1) = curve[index], curve[index + 1]
    return v0 + (v1 - v0) * (freq - f0) / (f1 - f0)


def searched_band(tuning, vdd):
    """Band nearest the target at mid control, ties to the lower band."""
    mid = round((MARGIN + vdd - MARGIN) / 2, 4)
    return min(range(16), key=lambda band: (abs(frequency_at(band_curve(tuning, band), mid) - TARGET_HZ), band))


def drift_rows(tables):
    """One row a search temperature: band, lock voltage, drifts and room."""
    rows = []
    supply_low, supply_high = tables["low_supply"][1], tables["high_supply"][1]
    for searched, held in (("cold", "hot"), ("hot", "cold")):
        (_, vdd, temp), tuning = tables[searched]
        held_temp = tables[held][0][2]
        band = searched_band(tuning, vdd)
        curve = band_curve(tuning, band)
        lock = control_for(curve, TARGET_HZ)
        gain = (frequency_at(curve, lock + 0.025) - frequency_at(curve, lock - 0.025)) / 0.05
        held_curve = band_curve(tables[held][1], band)
        temp_hz = frequency_at(held_curve, lock) - TARGET_HZ
        temp_v = control_for(held_curve, TARGET_HZ) - lock
        supply_hz = (frequency_at(band_curve(supply_high, band), lock)
                     - frequency_at(band_curve(supply_low, band), lock))
        supply_v = abs(supply_hz) / gain
        total = abs(temp_v) + supply_v
        if temp_v >= 0:
            room, room_low = vdd - MARGIN - lock, VDD_LOW - MARGIN - lock
        else:
            room = room_low = lock - MARGIN
        rows.append({"searched": temp, "held": held_temp, "band": band, "lock": lock, "gain": gain,
                     "temp_hz": temp_hz, "temp_v": temp_v, "supply_hz": supply_hz, "supply_v": supply_v,
                     "total": total, "room": room, "room_low": room_low})
    return rows


def budget(folder=None):
    folder = Path(folder) if folder else Path(__file__).parent
    tables = {corner: read_table(folder / f"tuning_{corner}.txt") for corner in CORNERS}
    header = ("search", "hold", "band", "lock_v", "kvco_mhz_v", "temp_mhz", "temp_v",
              "supply_mhz", "supply_v", "total_v", "room_v", "room_1v71_v")
    print(" ".join(f"{name:>11}" for name in header))
    for row in drift_rows(tables):
        values = (f"{row['searched']:g} C", f"{row['held']:g} C", f"{row['band']}", f"{row['lock']:.3f}",
                  f"{row['gain'] / 1e6:.1f}", f"{row['temp_hz'] / 1e6:+.1f}", f"{row['temp_v']:+.3f}",
                  f"{row['supply_hz'] / 1e6:+.1f}", f"{row['supply_v']:.3f}", f"{row['total']:.3f}",
                  f"{row['room']:.3f}", f"{row['room_low']:.3f}")
        print(" ".join(f"{value:>11}" for value in values))


# ============================================================================
# Self-test
# ============================================================================
def self_test():
    failures = []
    checks = [0]

    def check(condition, what):
        checks[0] += 1
        if not condition:
            failures.append(what)

    def raises(action, what):
        checks[0] += 1
        try:
            action()
        except TableError:
            return
        failures.append(what + " did not fail")

    tuning = {(band, v): 4.0e9 + 50e6 * (8 - band) + 100e6 * (v - 0.9)
              for band in range(16) for v in (0.45, 0.9, 1.35)}
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "table.txt"
        path.write_text(format_table("tt", 1.80, -40, tuning))
        conditions, back = read_table(path)
        check(conditions == ("tt", 1.80, -40.0), f"conditions read back as {conditions}")
        check(back == {key: float(f"{value:.7e}") for key, value in tuning.items()}, "table read back differs")

        text = path.read_text()
        path.write_text(text.replace("vdd 1.8000", "vdd 1.7100"))
        raises(lambda: read_table(path), "a window ending 0.09 V past vdd - 0.45 V")
        path.write_text(text.replace("\n5 1.3500", "\n5 1.2000"))
        raises(lambda: read_table(path), "a band short of the window top")
        path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("# process")))
        raises(lambda: read_table(path), "a table without conditions")
        path.write_text(text.replace("\n3 0.9000 ", "\n3 0.9000 x"))
        raises(lambda: read_table(path), "a garbled frequency")
        path.write_text(text.replace("\n15 0.4500", "\n16 0.4500"))
        raises(lambda: read_table(path), "band 16")
        raises(lambda: read_table(Path(folder) / "none.txt"), "a missing table")

        root = Path(folder) / "runs"
        for corner in CORNERS:
            run = root / corner / "spec" / "tuning" / corner
            run.mkdir(parents=True)
            (run / "tuning.txt").write_text(text)
        out = Path(folder) / "out"
        out.mkdir()
        write(root, out, "2000-01-01")
        written = (out / "tuning_hot.txt").read_text().splitlines()
        check(written[0].startswith("# Tuning table at tt, 1.80 V and -40 C"), f"first line '{written[0]}'")
        check(read_table(out / "tuning_hot.txt")[1] == back, "written table differs")
        (root / "hot" / "spec" / "tuning" / "hot" / "tuning.txt").unlink()
        raises(lambda: write(root, out, "2000-01-01"), "a missing corner run")

        # Band 8 reaches 4.0 GHz at 0.9 V when cold and 20 MHz lower when hot,
        # 100 MHz/V, so the hot loop needs 0.2 V more; supply moves it 5 MHz.
        def table(shift, vdd):
            top = round(vdd - MARGIN, 4)
            return {(band, v): 4.0e9 + 50e6 * (8 - band) + 100e6 * (v - 0.9) + shift
                    for band in range(16) for v in (0.45, 0.9, top)}
        for corner, shift, vdd, temp in (("cold", 0, 1.80, -40), ("hot", -20e6, 1.80, 125),
                                         ("low_supply", -10e6, 1.71, 27), ("high_supply", -5e6, 1.89, 27)):
            (out / f"tuning_{corner}.txt").write_text(format_table("tt", vdd, temp, table(shift, vdd)))
        rows = drift_rows({corner: read_table(out / f"tuning_{corner}.txt") for corner in CORNERS})
        cold, hot = rows
        check(cold["band"] == 8 and abs(cold["lock"] - 0.9) < 1e-6, f"cold search band {cold['band']} at {cold['lock']}")
        check(abs(cold["temp_v"] - 0.2) < 1e-6 and abs(cold["temp_hz"] + 20e6) < 1, f"cold to hot {cold['temp_v']} V")
        check(abs(cold["supply_v"] - 0.05) < 1e-6, f"supply drift {cold['supply_v']} V")
        check(abs(cold["room"] - 0.45) < 1e-6 and abs(cold["room_low"] - 0.36) < 1e-6, "room above the lock")
        check(abs(hot["lock"] - 1.1) < 1e-6 and abs(hot["temp_v"] + 0.2) < 1e-6, f"hot to cold {hot['temp_v']} V")
        check(abs(hot["room"] - 0.65) < 1e-6, f"room below the lock {hot['room']}")
        check(abs(control_for([(0.45, 1.0), (0.9, 2.0)], 2.5) - 1.125) < 1e-9, "control voltage past the curve")
        raises(lambda: control_for([(0.45, 2.0), (0.9, 1.0)], 1.5), "a falling curve")

    for failure in failures:
        print(f"FAIL  {failure}")
    print(f"{checks[0] - len(failures)} passed, {len(failures)} failed")
    return 1 if failures else 0


def main():
    mode = sys.argv[1:2]
    if mode == ["measure"] and len(sys.argv) == 2:
        measure()
    elif mode == ["write"] and len(sys.argv) == 3:
        write(sys.argv[2])
    elif mode == ["budget"] and len(sys.argv) == 2:
        budget()
    elif mode == ["test"] and len(sys.argv) == 2:
        return self_test()
    else:
        raise TableError(__doc__)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, model_lib.BenchError, OSError, ValueError) as error:
        print(f"make_tuning: {error}", file=sys.stderr)
        sys.exit(1)
