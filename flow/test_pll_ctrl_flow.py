#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_pll_ctrl_flow.py   Tests of the flow report parsing
# ---------------------------------------------------------------------------

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pll_ctrl_flow import (FlowError, derates_in_force, final_slacks,  # noqa: E402
                           route_violations, routed_figures, run_logged, total_power_mw)

# ---------------------------------------------------------------------------
# Report samples
# ---------------------------------------------------------------------------

FINISH_REPORT = """
==========================================================================
finish report_tns
--------------------------------------------------------------------------
tns max 0.00

==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max {setup}

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Total                  1.02e-03   3.05e-04   1.54e-05   1.34e-03 100.0%
Corner: fast
Total                  1.47e-03   4.63e-04   1.52e-06   1.93e-03 100.0%
"""

ROUTE_LOG = """[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 540.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 79.
[INFO DRT-0195] Start 4th optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
    srcs: net:_0415_ net:_1593_
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""

POWER_REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-03   5.67e-05   4.50e-09   1.06e-03  40.3%
Clock                  5.62e-04   4.04e-04   6.59e-10   9.66e-04  36.8%
----------------------------------------------------------------
Total                  1.82e-03   8.08e-04   1.16e-08   2.62e-03 100.0%
                          69.2%      30.8%       0.0%
"""

FINAL_SDC = """create_clock -name clk -period 16.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def metrics(setup, hold):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

class SlackTest(unittest.TestCase):

    def test_known_report(self):
        setup, hold = final_slacks(metrics(0.637272, 0.105806), FINISH_REPORT.format(setup="0.64"))
        self.assertAlmostEqual(setup, 0.637272)
        self.assertAlmostEqual(hold, 0.105806)

    def test_setup_and_hold_are_not_swapped(self):
        setup, hold = final_slacks(metrics(0.1, 2.5), FINISH_REPORT.format(setup="0.10"))
        self.assertEqual((setup, hold), (0.1, 2.5))
        setup, hold = final_slacks(metrics(2.5, 0.1), FINISH_REPORT.format(setup="2.50"))
        self.assertEqual((setup, hold), (2.5, 0.1))

    def test_negative_slack_keeps_its_sign(self):
        setup, _ = final_slacks(metrics(-0.249377, 0.09), FINISH_REPORT.format(setup="-0.25"))
        self.assertLess(setup, 0)

    def test_report_and_metrics_disagree(self):
        with self.assertRaises(FlowError):
            final_slacks(metrics(0.637, 0.1), FINISH_REPORT.format(setup="-0.64"))

    def test_missing_hold_metric(self):
        text = json.dumps({"finish__timing__setup__ws": 0.6})
        with self.assertRaises(FlowError):
            final_slacks(text, FINISH_REPORT.format(setup="0.60"))

    def test_garbled_metrics(self):
        with self.assertRaises(FlowError):
            final_slacks('{"finish__timing__setup__ws": 0.6,', FINISH_REPORT.format(setup="0.60"))
        with self.assertRaises(FlowError):
            final_slacks(metrics("0.6", 0.1), FINISH_REPORT.format(setup="0.60"))

    def test_garbled_report(self):
        with self.assertRaises(FlowError):
            final_slacks(metrics(0.6, 0.1), FINISH_REPORT.format(setup="n/a"))

    def test_one_corner_missing(self):
        report = FINISH_REPORT.format(setup="0.60").replace("Corner: fast", "Corner: typical")
        with self.assertRaises(FlowError):
            final_slacks(metrics(0.6, 0.1), report)


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

class RouteTest(unittest.TestCase):

    def test_clean_route(self):
        self.assertEqual(route_violations(ROUTE_LOG.format(last=0), ""), 0)

    def test_last_iteration_counts(self):
        self.assertEqual(route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY * 2), 2)

    def test_report_disagrees_with_log(self):
        with self.assertRaises(FlowError):
            route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)
        with self.assertRaises(FlowError):
            route_violations(ROUTE_LOG.format(last=3), DRC_ENTRY)

    def test_unfinished_route(self):
        log_text = ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
        with self.assertRaises(FlowError):
            route_violations(log_text, "")

    def test_garbled_log(self):
        with self.assertRaises(FlowError):
            route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ---------------------------------------------------------------------------
# Derate and power
# ---------------------------------------------------------------------------

class DerateTest(unittest.TestCase):

    def test_derate_present(self):
        derates_in_force(FINAL_SDC)

    def test_derate_missing_or_wrong(self):
        with self.assertRaises(FlowError):
            derates_in_force(FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""))
        with self.assertRaises(FlowError):
            derates_in_force(FINAL_SDC.replace("-early 0.9500", "-early 1.0500"))


class PowerTest(unittest.TestCase):

    def test_known_report_in_mw(self):
        self.assertAlmostEqual(total_power_mw(POWER_REPORT), 2.62)

    def test_total_that_does_not_add_up(self):
        with self.assertRaises(FlowError):
            total_power_mw(POWER_REPORT.replace("2.62e-03 100.0%", "5.24e-03 100.0%"))

    def test_garbled_or_doubled_report(self):
        with self.assertRaises(FlowError):
            total_power_mw(POWER_REPORT.replace("Total ", "Totl "))
        with self.assertRaises(FlowError):
            total_power_mw(POWER_REPORT + POWER_REPORT)


# ---------------------------------------------------------------------------
# Finished run
# ---------------------------------------------------------------------------

class RunFolderTest(unittest.TestCase):

    SAMPLES = {
        "6_final.sdc":     FINAL_SDC,
        "6_report.json":   metrics(0.637272, 0.105806),
        "6_finish.rpt":    FINISH_REPORT.format(setup="0.64"),
        "5_2_route.log":   ROUTE_LOG.format(last=0),
        "5_route_drc.rpt": "",
    }

    def write_samples(self, folder, left_out=None):
        for name, text in self.SAMPLES.items():
            if name != left_out:
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(text)

    def test_complete_run(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_samples(folder)
            setup, hold, violations = routed_figures(folder, folder, folder)
        self.assertAlmostEqual(setup, 0.637272)
        self.assertAlmostEqual(hold, 0.105806)
        self.assertEqual(violations, 0)

    def test_each_missing_file(self):
        for name in self.SAMPLES:
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                self.write_samples(folder, left_out=name)
                with self.assertRaises(FlowError):
                    routed_figures(folder, folder, folder)

    def test_failed_step(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                run_logged([sys.executable, "-c", "import sys; sys.exit(2)"],
                           os.path.join(folder, "step.log"))


if __name__ == "__main__":
    unittest.main()
