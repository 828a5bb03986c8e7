import json
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402


def slack_lines(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"corner slow setup_slack_ns {slow_setup}\ncorner slow hold_slack_ns {slow_hold}\n"
            f"corner fast setup_slack_ns {fast_setup}\ncorner fast hold_slack_ns {fast_hold}\n")


class WorstSlacks(unittest.TestCase):
    def test_known_report(self):
        slacks = flow_report.worst_slacks((CASES / "flow_report.log").read_text())
        self.assertAlmostEqual(slacks["setup"], 739999.3110)
        self.assertAlmostEqual(slacks["hold"], 0.1592)

    def test_worst_corner_in_either_order(self):
        for text in (slack_lines(5.0, 0.2, 7.0, 0.3), slack_lines(7.0, 0.3, 5.0, 0.2)):
            slacks = flow_report.worst_slacks(text)
            self.assertEqual(slacks, {"setup": 5.0, "hold": 0.2})

    def test_negative_slack_is_kept(self):
        self.assertEqual(flow_report.worst_slacks(slack_lines(1.0, -0.05, 2.0, 0.1))["hold"], -0.05)

    def test_missing_corner_fails(self):
        text = "corner slow setup_slack_ns 1.0\ncorner slow hold_slack_ns 0.1\n"
        with self.assertRaises(ValueError):
            flow_report.worst_slacks(text)

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            flow_report.worst_slacks(slack_lines(1.0, "0.1x", 2.0, 0.1))

    def test_untimed_design_fails(self):
        # OpenSTA reports an infinite slack when no path is constrained.
        with self.assertRaises(ValueError):
            flow_report.worst_slacks(slack_lines("inf", 0.1, 2.0, 0.1))

    def test_empty_report_fails(self):
        with self.assertRaises(ValueError):
            flow_report.worst_slacks("")


class RouteViolations(unittest.TestCase):
    def test_known_metrics(self):
        metrics = json.loads((CASES / "flow_route.json").read_text())
        self.assertEqual(flow_report.route_violations(metrics), 0)

    def test_both_counts_are_added(self):
        metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
        self.assertEqual(flow_report.route_violations(metrics), 5)

    def test_missing_count_fails(self):
        with self.assertRaises(ValueError):
            flow_report.route_violations({"detailedroute__route__drc_errors__iter:0": 3,
                                          "detailedroute__antenna__violating__nets": 0})
        with self.assertRaises(ValueError):
            flow_report.route_violations({"detailedroute__route__drc_errors": 0})

    def test_garbled_count_fails(self):
        with self.assertRaises(ValueError):
            flow_report.route_violations({"detailedroute__route__drc_errors": "none",
                                          "detailedroute__antenna__violating__nets": 0})


class CommandLine(unittest.TestCase):
    def test_missing_file_fails(self):
        self.assertEqual(flow_report.main([str(CASES / "no_such.log"), str(CASES / "flow_route.json")]), 1)

    def test_garbled_json_fails(self):
        self.assertEqual(flow_report.main([str(CASES / "flow_report.log"), str(CASES / "flow_report.log")]), 1)


if __name__ == "__main__":
    unittest.main()
