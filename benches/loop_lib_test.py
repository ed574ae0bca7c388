#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_lib_test.py   Tests of the loop bench fits
# ---------------------------------------------------------------------------
import math
import sys

import tempfile
from pathlib import Path

from loop_lib import (BenchError, band_row, best_gain, code_values, cut_wave,
                      dynamics_at, offset_at, read_records, read_trace, rms_error_pct, scale_pump, tuning_fit,
                      tuning_voltage, vtune_network)

passed = 0
failed = 0


def check(condition, what):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {what}")


def near(actual, expected, tolerance, what):
    check(abs(actual - expected) <= tolerance, f"{what} (got {actual:.9g}, expected {expected:.9g})")


def fails(action, what):
    try:
        action()
    except BenchError:
        check(True, what)
        return
    check(False, f"{what} (did not fail)")


# ---------------------------------------------------------------------------
# Oscillator fit
# ---------------------------------------------------------------------------
def curve(v):
    return 4.0e9 + 2.0e8 * (v - 0.9) - 6.0e7 * (v - 0.9) ** 2


centre, (a0, a1, a2) = tuning_fit([(1.0, curve(1.0)), (0.8, curve(0.8)), (0.9, curve(0.9))])
near(centre, 0.9, 1e-12, "fit: centre is the middle point")
near(a0, 4.0e9, 1e-3, "fit: frequency at the centre")
near(a1, 2.0e8, 1e-3, "fit: slope")
near(a2, -6.0e7, 1e-2, "fit: curvature")

shifted = tuning_fit([(0.85, curve(0.85)), (0.95, curve(0.95)), (1.05, curve(1.05))])
near(shifted[1][1], 2.0e8 - 2 * 6.0e7 * 0.05, 1e-3, "fit: slope away from 0.9 V")

fails(lambda: tuning_fit([(0.8, 4.0e9), (0.9, 4.1e9)]), "fit: two points fail")
fails(lambda: tuning_fit([(0.8, 4.0e9), (0.8, 4.1e9), (0.9, 4.2e9)]), "fit: repeated voltage fails")

# Target voltage, rising and falling tuning curves
target = curve(0.93)
near(tuning_voltage(centre, (a0, a1, a2), target), 0.93, 1e-9, "target: rising curve")
near(tuning_voltage(centre, (a0, -a1, a2), a0 - 2.0e8 * 0.04 - 6.0e7 * 0.04 ** 2), 0.94, 1e-9,
     "target: falling curve")
near(tuning_voltage(centre, (a0, a1, 0.0), a0 + 1.0e7), 0.95, 1e-12, "target: straight line")
fails(lambda: tuning_voltage(centre, (a0, a1, -6.0e9), 5.0e9), "target: out of reach fails")
fails(lambda: tuning_voltage(centre, (a0, 0.0, 0.0), 5.0e9), "target: flat curve fails")


# ---------------------------------------------------------------------------
# vtune network
# ---------------------------------------------------------------------------
def admittance(vtune, c_a, r_b, c_b, freqs=(1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8)):
    rows = []
    for freq in freqs:
        s = 2j * math.pi * freq
        y = s * c_a + 1 / (r_b + 1 / (s * c_b))
        rows.append((vtune, freq, y.real, y.imag / (2 * math.pi * freq)))
    return rows


rows = admittance(0.45, 0.5e-12, 70e3, 0.6e-12) + admittance(0.9, 0.6e-12, 20e3, 0.3e-12)
low = vtune_network(rows, 0.45)
mid = vtune_network(rows, 0.9)
near(low["c_a"], 0.5e-12, 0.01e-12, "load: C_a at 0.45 V")
near(low["c_b"], 0.6e-12, 0.01e-12, "load: C_b at 0.45 V")
near(low["r_b"], 70e3, 2e3, "load: R_b at 0.45 V")
near(mid["c_a"], 0.6e-12, 0.01e-12, "load: C_a at 0.9 V")
near(mid["r_b"], 20e3, 1e3, "load: R_b at 0.9 V")

flat = vtune_network(admittance(0.9, 0.6e-12, 1e3, 1e-18), 0.9)
check(flat["r_b"] is None and abs(flat["c_a"] - 0.6e-12) < 1e-15, "load: flat admittance is one capacitor")
fails(lambda: vtune_network(rows, 1.35), "load: voltage not measured fails")
fails(lambda: vtune_network([(0.9, f, 0, -1e-13) for f in (1e5, 1e6, 1e7)], 0.9), "load: inductive fails")


# ---------------------------------------------------------------------------
# Parameter file records
# ---------------------------------------------------------------------------
PARAMS = """# test file
corner        typical
tuning         7 0.8500 4.0018e9
tuning         7 0.9000 4.0128e9   # mid
admittance    0.9000 1.0e5 1.0e-9 1.1e-12
tuning_dynamics 0.65 0.70 4.0e-8
tuning_dynamics 1.15 0.80 2.0e-8
filter        9.5e3 24e-12 1e-12 4e3
"""

with tempfile.TemporaryDirectory() as folder:
    def params(text, name="params.txt"):
        path = Path(folder) / name
        path.write_text(text)
        return path

    records = read_records(params(PARAMS))
    check(records["tuning"] == [(7.0, 0.85, 4.0018e9), (7.0, 0.9, 4.0128e9)], "records: two tuning rows")
    check(records["admittance"] == [(0.9, 1.0e5, 1.0e-9, 1.1e-12)], "records: admittance row")
    check(len(records["tuning_dynamics"]) == 2, "records: two dynamics rows")
    fails(lambda: read_records(params(PARAMS.replace("4.0128e9", "4.01x8e9"), "bad.txt")), "records: garbled number")
    fails(lambda: read_records(params(PARAMS.replace(" 2.0e-8", ""), "short.txt")), "records: short row")
    fails(lambda: read_records(params(PARAMS.replace("tuning_dynamics", "# none"), "none.txt")),
          "records: no dynamics record")
    fails(lambda: read_records(params(PARAMS.replace("1.1e-12", "nan"), "nan.txt")), "records: not finite")
    fails(lambda: read_records(Path(folder) / "absent.txt"), "records: missing file")

rows = [(1.15, 0.80, 20e-9), (0.65, 0.70, 40e-9)]
a, tau = dynamics_at(rows, 0.9)
near(a, 0.75, 1e-12, "dynamics: a half way")
near(tau, 30e-9, 1e-18, "dynamics: tau half way")
near(dynamics_at(rows, 0.7)[0], 0.71, 1e-12, "dynamics: a near the low record")
near(dynamics_at(rows, 1.4)[1], 20e-9, 1e-18, "dynamics: held above the last record")
near(dynamics_at(rows, 0.3)[1], 40e-9, 1e-18, "dynamics: held below the first record")


# ---------------------------------------------------------------------------
# Loop gain fit
# ---------------------------------------------------------------------------
transistor = {0: 700e-12, 1: 600e-12, 2: 500e-12, 3: 400e-12, 4: 300e-12}
model = {0: 700e-12, 1: 600e-12, 2: 507e-12, 3: 393e-12, 4: 300e-12, 9: 1e-9}
near(rms_error_pct(transistor, model, 5), 100 * math.sqrt(98e-24 / 5) / 700e-12, 1e-9, "fit: rms misfit")
near(rms_error_pct(transistor, model, 4), 100 * math.sqrt(98e-24 / 4) / 700e-12, 1e-9,
     "fit: cycles limit the misfit")
fails(lambda: rms_error_pct({0: 0.0, 1: 1e-12, 2: 0, 3: 0}, model, 4), "fit: zero first error fails")
fails(lambda: rms_error_pct(transistor, {0: 1e-12, 9: 1e-12}, 4), "fit: too few shared cycles fails")

near(best_gain(lambda gain: (math.log(gain) - math.log(1.3)) ** 2)[0], 1.3, 1e-4, "fit: minimum above one")
near(best_gain(lambda gain: (math.log(gain) - math.log(0.77)) ** 2)[0], 0.77, 1e-4, "fit: minimum below one")
fails(lambda: best_gain(lambda gain: gain), "fit: minimum at the grid end fails")

PUMP = ("corner typical\npump           0 0.4500 4.000000e-04 5.000000e-04\nfilter 1 2 3 4\n"
        "pump_offset   1.0000e-09 6.500000e-13\npump_offset   -2.0000e-11 -1.450000e-14\n")
scaled = scale_pump(PUMP, 0.5).splitlines()
check(scaled[1].split()[3:] == ["2.000000e-04", "2.500000e-04"], "pump scale: up and down halved")
check(scaled[0] == "corner typical" and scaled[2] == "filter 1 2 3 4", "pump scale: other lines kept")
check(scaled[3] == "pump_offset   1.0000e-09 3.250000e-13", "pump scale: offset charge halved")
check(scaled[4] == "pump_offset   -2.0000e-11 -7.250000e-15", "pump scale: offset charge behind keeps its sign")
fails(lambda: scale_pump("corner typical\n", 1.0), "pump scale: no pump line fails")
fails(lambda: scale_pump(PUMP.replace("pump_offset", "pump_offsets"), 1.0), "pump scale: no offset line fails")
fails(lambda: scale_pump(PUMP.replace("1.0000e-09 6", "1.0000e-09"), 1.0), "pump scale: short offset line fails")
fails(lambda: scale_pump(PUMP.replace("5.000000e-04", "5.0x0e-04"), 1.0), "pump scale: garbled fails")
fails(lambda: scale_pump(PUMP, 0.0), "pump scale: zero scale fails")

REPORT = """# loopsim analyse
band  7  vtune 0.900  count 320  bw_mhz 3.100  pm_deg 60.0  bw3db_mhz 5.300
band  7  vtune 0.650  count 317  bw_mhz 2.900  pm_deg 55.0  bw3db_mhz 5.000
band  8  vtune 0.900  count 316  bw_mhz 3.000  pm_deg 59.0  bw3db_mhz 5.200
"""
with tempfile.TemporaryDirectory() as folder:
    report = Path(folder) / "analyse.txt"
    report.write_text(REPORT)
    check(band_row(report, 7, 0.70) == {"bw_mhz": 2.9, "bw3db_mhz": 5.0}, "report: nearest row below mid")
    check(band_row(report, 7, 0.85) == {"bw_mhz": 3.1, "bw3db_mhz": 5.3}, "report: nearest row at mid")
    check(band_row(report, 8, 0.70)["bw3db_mhz"] == 5.2, "report: other band")
    fails(lambda: band_row(report, 9, 0.9), "report: band absent fails")
    report.write_text(REPORT.replace("bw3db_mhz 5.000", "bw3db_mhz x"))
    fails(lambda: band_row(report, 7, 0.9), "report: garbled fails")
    fails(lambda: band_row(Path(folder) / "absent.txt", 7, 0.9), "report: missing file fails")

    trace = Path(folder) / "trace.txt"
    trace.write_text("# cycle ref_time_s error_s\n0 2e-9 7e-10\n1 1e-8 6e-10\n")
    check(read_trace(trace) == {0: 7e-10, 1: 6e-10}, "trace: two cycles")
    trace.write_text("0 2e-9 7e-10\n1 1e-8\n")
    fails(lambda: read_trace(trace), "trace: short line fails")
    trace.write_text("1 1e-8 6e-10\n")
    fails(lambda: read_trace(trace), "trace: no cycle 0 fails")
    fails(lambda: read_trace(Path(folder) / "absent.txt"), "trace: missing file fails")

    # waveform cut at a time
    wave = Path(folder) / "wave.dat"
    wave.write_text(" time v(fb)\n 1.0e-9 0.1\n 2.0e-9 0.2\n 3.0e-9 0.3\n")
    cut = Path(folder) / "cut.dat"
    cut_wave(wave, cut, 2.5e-9)
    check(cut.read_text().splitlines() == [" time v(fb)", " 1.0e-9 0.1", " 2.0e-9 0.2"], "cut: rows up to the time")
    fails(lambda: cut_wave(wave, cut, 3.5e-9), "cut: record that stops short fails")
    wave.write_text(" time v(fb)\n 1.0e-9 0.1\n 2.0e-9x 0.2\n 3.0e-9 0.3\n")
    fails(lambda: cut_wave(wave, cut, 2.5e-9), "cut: garbled time fails")
    wave.write_text(" 1.0e-9 0.1\n 2.0e-9 0.2\n")
    fails(lambda: cut_wave(wave, cut, 1.5e-9), "cut: no header fails")
    fails(lambda: cut_wave(Path(folder) / "absent.dat", cut, 1.5e-9), "cut: missing file fails")

    # settled offset at the last reference edge
    trace.write_text("0 2.0e-9 4.0e-12\n1 1.0e-8 -3.0e-12\n2 1.8e-8 1.5e-12\n")
    near(offset_at(trace, 1.03e-8, 2e-9), -3.0e-12, 1e-18, "offset: edge nearest the time")
    near(offset_at(trace, 1.75e-8, 2e-9), 1.5e-12, 1e-18, "offset: last edge")
    fails(lambda: offset_at(trace, 2.6e-8, 2e-9), "offset: no edge near the time fails")
    trace.write_text("0 2.0e-9 4.0e-12\n1 1.0e-8 x\n")
    fails(lambda: offset_at(trace, 1.0e-8, 2e-9), "offset: garbled trace fails")
    trace.write_text("# cycle ref_time_s error_s\n")
    fails(lambda: offset_at(trace, 1.0e-8, 2e-9), "offset: empty trace fails")
    fails(lambda: offset_at(Path(folder) / "absent.txt", 1.0e-8, 2e-9), "offset: missing trace fails")


# ---------------------------------------------------------------------------
# Deck values
# ---------------------------------------------------------------------------
codes = code_values(9, 6)
check([codes[f"band{bit}"] for bit in range(4)] == [1, 0, 0, 1], "codes: band 9 is bits 0 and 3")
check([codes[f"trim{bit}"] for bit in range(4)] == [0, 1, 1, 0], "codes: trim 6 is bits 1 and 2")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
