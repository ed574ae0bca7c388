#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_timing_test.py   Tests of the model's timing generator
# ---------------------------------------------------------------------------

import os
import stat
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import make_timing  # noqa: E402
from make_timing import TimingError  # noqa: E402

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

def params_text(corner, vdd=1.8, ratio=True):
    lines = ["# sample", f"corner {corner}", f"vdd {vdd}", "f_ref 1.25e8", "window 0.45 1.35"]
    for band in range(16):
        mid = 4.3e9 - band * 40e6
        if band == 15:
            lines.append(f"tuning 15 0.9 {mid:.6e}")
            continue
        for volts, offset in ((0.45, -60e6), (0.9, 0.0), (1.35, 70e6)):
            lines.append(f"tuning {band} {volts} {mid + offset:.6e}")
    if ratio:
        lines.append("pump_mode_ratio 1.24 0.51")
    return "\n".join(lines) + "\n"


HEADER = "# time_us vctrl_v vtune_v band trim en_cp preset wide locked fail error_ps"

# Preset at 1.6 us, pump on at 15.0 us, last wide sample at 16.0 us
TRACE = "\n".join([
    HEADER,
    "0.00000 0 0 0 0 0 0 0 0 0 nan",
    "1.60000 0.9 0.9 8 8 0 1 0 0 0 nan",
    "15.00000 0.9 0.9 7 9 1 0 1 0 0 -300.0",
    "16.00000 0.8 0.8 7 9 1 0 1 0 0 -60.0",
    "16.50000 0.8 0.8 7 9 1 0 0 0 0 -2.0",
]) + "\n"

# Stands in for loopsim: each command prints its figures and writes its trace
FAKE_LOOPSIM = r'''#!/usr/bin/env python3
import sys
words = sys.argv[1:]
option = dict(zip(words[1::2], words[2::2]))
mode = int(option.get("--mode", "125"))
shift = {125: 0.0, 100: 0.5, 250: -0.25}[mode]
if words[0] == "coldstart" and "unreachable" in option["--params"]:
    open(option["--trace"], "w").write(TRACE_HEAD + "16.30000 0.9 0.9 15 8 0 1 0 0 0 nan")
    sys.stderr.write("loopsim: fail rose at band 15, no lock\n")
    sys.exit(1)
if words[0] == "coldstart":
    open(option["--trace"], "w").write(TRACE)
    print(f"lock_time_us = {18.0 + shift:.3f}")
    print("lock_time_us_phase_0 = 17.000")
    print("band = 7")
elif words[0] == "relock" and not DROP_RELOCK:
    print(f"relock_time_us = {5.0 + shift:.3f}")
    print("searched = 0")
'''

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------


class ParamsTest(unittest.TestCase):

    def test_band_points(self):
        params = make_timing.read_params(params_text("typical"), "sample")
        bands = make_timing.band_points(params, "sample")
        self.assertEqual(bands[0], (4.24e9, 4.3e9, 4.37e9))
        self.assertEqual(bands[2], (4.16e9, 4.22e9, 4.29e9))
        self.assertEqual(bands[15], (3.7e9,) * 3)
        self.assertEqual(params["pump_mode_ratio"], (1.24, 0.51))

    def test_missing_window_point_fails(self):
        text = params_text("typical").replace("tuning 3 1.35", "tuning 3 1.30")
        params = make_timing.read_params(text, "sample")
        with self.assertRaisesRegex(TimingError, "band 3 has no point at 1.3500 V"):
            make_timing.band_points(params, "sample")

    def test_garbled_or_short_file_fails(self):
        with self.assertRaisesRegex(TimingError, "garbled"):
            make_timing.read_params(params_text("typical").replace("vdd 1.8", "vdd high"), "sample")
        with self.assertRaisesRegex(TimingError, "bands 0 to 15"):
            make_timing.read_params(params_text("typical").replace("tuning 15", "tuning 16"), "sample")
        with self.assertRaisesRegex(TimingError, "no window"):
            make_timing.read_params(params_text("typical").replace("window", "# window"), "sample")


class OutputTest(unittest.TestCase):

    def test_figures(self):
        figures = make_timing.parse_figures("lock_time_us = 18.560\nband = 7\n", ["lock_time_us", "band"], "run")
        self.assertEqual(figures, {"lock_time_us": 18.56, "band": 7.0})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(TimingError, "printed no relock_time_us"):
            make_timing.parse_figures("searched = 0\n", ["relock_time_us", "searched"], "run")
        with self.assertRaisesRegex(TimingError, "unreadable"):
            make_timing.parse_figures("lock_time_us = soon\n", ["lock_time_us"], "run")

    def test_acquisition(self):
        rows = make_timing.read_trace(TRACE, "trace")
        figures = {"lock_time_us": 18.0, "lock_time_us_phase_0": 17.0}
        pump, settle, detect = make_timing.acquisition(figures, rows, "trace")
        self.assertAlmostEqual(pump, 15.0)
        self.assertAlmostEqual(detect, 1.0)
        self.assertAlmostEqual(settle, 2.0)
        self.assertAlmostEqual(make_timing.first_time(rows, "preset", "trace"), 1.6)

    def test_wide_after_lock_fails(self):
        rows = make_timing.read_trace(TRACE, "trace")
        with self.assertRaisesRegex(TimingError, "does not lie between"):
            make_timing.acquisition({"lock_time_us": 16.0, "lock_time_us_phase_0": 15.9}, rows, "trace")

    def test_garbled_trace_fails(self):
        with self.assertRaisesRegex(TimingError, "no column wide"):
            make_timing.read_trace(TRACE.replace(" wide ", " flag "), "trace")
        with self.assertRaisesRegex(TimingError, "garbled row"):
            make_timing.read_trace(TRACE.replace("16.50000", "later"), "trace")
        with self.assertRaisesRegex(TimingError, "no rows"):
            make_timing.read_trace(HEADER + "\n", "trace")


class GeneratorTest(unittest.TestCase):

    def run_generator(self, folder, drop_relock=False, ratio=True):
        loopsim = os.path.join(folder, "loopsim")
        with open(loopsim, "w") as out:
            out.write(FAKE_LOOPSIM.replace("TRACE_HEAD", repr(HEADER + "\n"))
                      .replace("TRACE)", repr(TRACE) + ")").replace("DROP_RELOCK", str(drop_relock)))
        os.chmod(loopsim, os.stat(loopsim).st_mode | stat.S_IEXEC)
        files = []
        for corner, vdd in (("typical", 1.8), ("slow", 1.71), ("fast", 1.89)):
            path = os.path.join(folder, f"{corner}.txt")
            with open(path, "w") as out:
                out.write(params_text(corner, vdd, ratio))
            files.append(f"{corner}={path}")
        out = os.path.join(folder, "timing.svh")
        make_timing.main(["--run", "sample run", "--loopsim", loopsim, "--out", out] + files)
        with open(out) as source:
            return source.read()

    def test_known_include(self):
        with tempfile.TemporaryDirectory() as folder:
            text = self.run_generator(folder)
        self.assertTrue(text.startswith("// Generated by rtl/behavioural/make_timing.py"))
        self.assertIn("    1:       return   18.500;   // typical 100 MHz", text)
        self.assertIn("    5:       return   17.750;   // slow 250 MHz", text)
        self.assertIn("    6:       return    2.000;   // fast 125 MHz", text)
        self.assertIn("    2:       return    4.750;   // typical 250 MHz", text)
        self.assertIn("    2:       return   16.310;   // fast", text)
        self.assertIn("    1:       return 1.7100;   // slow", text)
        self.assertIn("17: begin bottom = 4.200000e+09; middle = 4.260000e+09; top = 4.330000e+09; end", text)
        self.assertNotIn("design pump ratios", text)

    def test_missing_relock_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(TimingError, "printed no relock_time_us"):
                self.run_generator(folder, drop_relock=True)

    def test_missing_ratio_fails_unless_asked(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(TimingError, "no pump_mode_ratio line for the 100 MHz mode"):
                self.run_generator(folder, ratio=False)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(TimingError, "fast missing"):
            make_timing.main(["--run", "sample", "typical=a.txt", "slow=b.txt"])


if __name__ == "__main__":
    unittest.main(verbosity=1)
