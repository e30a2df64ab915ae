#!/usr/bin/env python3
import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import report  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(route="route_clean.json", slow="sta_slow.rpt", fast="sta_fast.rpt", sdc="sdc_flow.sdc"):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = report.main(["--route", case(route), "--slow", case(slow), "--fast", case(fast),
                              "--sdc", case(sdc)])
    return status, output.getvalue(), errors.getvalue()


class KnownAnswer(unittest.TestCase):
    def test_every_figure_in_place(self):
        status, output, _ = run()
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "route_violations = 0",
            "antenna_violations = 0",
            "setup_slack_slow_ns = 0.4321",
            "hold_slack_slow_ns = 0.1234",
            "setup_slack_fast_ns = 2.7500",
            "hold_slack_fast_ns = 0.0567",
            "derate_pct = 5.00",
        ])

    def test_negative_slack_keeps_its_sign(self):
        self.assertEqual(report.corner_slacks(case("sta_violated.rpt"), "ss"), (-0.3, -0.02))

    def test_swapped_corners_fail(self):
        status, _, errors = run(slow="sta_fast.rpt", fast="sta_slow.rpt")
        self.assertEqual(status, 1)
        self.assertIn("not an ss Liberty", errors)

    def test_violations_counted(self):
        self.assertEqual(report.route_counts(case("route_dirty.json")), (17, 3))

    def test_last_antenna_check_wins(self):
        self.assertEqual(report.route_counts(case("route_clean.json")), (0, 0))


class WorstOfTwo(unittest.TestCase):
    def test_antenna_takes_more_pins(self):
        self.assertEqual(report.route_counts(case("route_dirty.json"))[1], 3)

    def test_antenna_takes_more_nets(self):
        self.assertEqual(report.route_counts(case("route_more_nets.json"))[1], 4)

    def test_derate_late_wider(self):
        self.assertAlmostEqual(report.derate_percent(case("sdc_late_wider.sdc")), 5.0, places=6)

    def test_derate_early_wider(self):
        self.assertAlmostEqual(report.derate_percent(case("sdc_early_wider.sdc")), 5.0, places=6)

    def test_derate_split_by_kind_and_path(self):
        self.assertAlmostEqual(report.derate_percent(case("sdc_split.sdc")), 6.0, places=6)

    def test_instance_derate_counts(self):
        self.assertAlmostEqual(report.derate_percent(case("sdc_instance.sdc")), 2.0, places=6)

    def test_nets_not_derated(self):
        self.assertEqual(report.derate_percent(case("sdc_cells_only.sdc")), 0.0)

    def test_no_derate(self):
        self.assertEqual(report.derate_percent(case("sdc_none.sdc")), 0.0)


class BadInput(unittest.TestCase):
    def fails(self, **files):
        status, output, errors = run(**files)
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertTrue(errors.startswith("report.py: "))

    def test_missing_files(self):
        self.fails(route="absent.json")
        self.fails(slow="absent.rpt")
        self.fails(fast="absent.rpt")
        self.fails(sdc="absent.sdc")

    def test_garbled_route(self):
        self.fails(route="route_garbled.json")

    def test_route_without_count(self):
        self.fails(route="route_no_drc.json")

    def test_negative_count(self):
        self.fails(route="route_negative.json")

    def test_slack_missing(self):
        self.fails(slow="sta_no_hold.rpt")

    def test_slack_garbled(self):
        self.fails(slow="sta_garbled.rpt")

    def test_nothing_timed(self):
        self.fails(slow="sta_untimed.rpt")

    def test_liberty_unnamed(self):
        self.fails(slow="sta_no_liberty.rpt")

    def test_derate_garbled(self):
        self.fails(sdc="sdc_garbled.sdc")


if __name__ == "__main__":
    unittest.main()
