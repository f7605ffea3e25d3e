"""Stock flow report tests"""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "flow"))
import flow  # noqa: E402

CASES = os.path.join(here, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reversed_endpoints(report):
    """The same report with the endpoint lines of every group in reverse order."""
    lines = report.splitlines()
    start = 0
    while start < len(lines):
        if "(MET)" in lines[start] or "(VIOLATED)" in lines[start]:
            end = start
            while end < len(lines) and ("(MET)" in lines[end] or "(VIOLATED)" in lines[end]):
                end += 1
            lines[start:end] = lines[start:end][::-1]
            start = end
        start += 1
    return "\n".join(lines) + "\n"


class Slack(unittest.TestCase):
    def test_negative_setup_in_ns(self):
        self.assertAlmostEqual(flow.worst_slack(case("flow_timing_ns.rpt"), "setup"), -0.125, places=6)

    def test_hold_in_ns(self):
        self.assertAlmostEqual(flow.worst_slack(case("flow_timing_ns.rpt"), "hold"), 0.25, places=6)

    def test_picoseconds_are_scaled(self):
        report = case("flow_timing_ps.rpt")
        self.assertAlmostEqual(flow.worst_slack(report, "setup"), 1.25, places=6)
        self.assertAlmostEqual(flow.worst_slack(report, "hold"), -0.05, places=6)

    def test_worst_in_both_orders(self):
        report = case("flow_timing_ns.rpt")
        turned = reversed_endpoints(report)
        self.assertNotEqual(report, turned)
        for text in (report, turned):
            self.assertAlmostEqual(flow.worst_slack(text, "setup"), -0.125, places=6)
            self.assertAlmostEqual(flow.worst_slack(text, "hold"), 0.25, places=6)

    def test_electrical_count(self):
        self.assertEqual(flow.electrical_violations(case("flow_timing_ns.rpt")), 3)

    def test_merged_columns_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(case("flow_timing_garbled.rpt"), "setup")

    def test_status_against_sign_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(case("flow_timing_garbled.rpt"), "hold")

    def test_truncated_report_fails(self):
        report = case("flow_timing_truncated.rpt")
        for name in ("setup", "hold"):
            with self.assertRaises(flow.FlowError):
                flow.worst_slack(report, name)
        with self.assertRaises(flow.FlowError):
            flow.electrical_violations(report)

    def test_missing_unit_fails(self):
        report = case("flow_timing_ns.rpt").replace(" time 1ns\n", "")
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(report, "setup")

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read(flow.Path(CASES) / "no_such_timing.rpt")


class Violations(unittest.TestCase):
    def test_route_markers(self):
        self.assertEqual(flow.route_violations(case("flow_route_drc.rpt")), 2)

    def test_clean_route(self):
        self.assertEqual(flow.route_violations(""), 0)

    def test_garbled_route_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("flow_route_garbled.rpt"))

    def test_last_antenna_check(self):
        self.assertEqual(flow.antenna_violations(case("flow_route.log")), 1)

    def test_missing_antenna_check_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")

    def test_klayout_items(self):
        self.assertEqual(flow.klayout_violations(case("flow_drc.lyrdb")), 1)

    def test_truncated_klayout_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.klayout_violations(case("flow_drc_truncated.lyrdb"))


if __name__ == "__main__":
    unittest.main()
