# ==============================================================================
# test_flow_report.py   Known-answer tests of the flow figures
# ==============================================================================

import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run(slow="sta_slow.txt", fast="sta_fast.txt", route="route_clean.txt", drc="drc_clean.rpt",
        checks="checks_clean.txt"):
    out = io.StringIO()
    err = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = flow_report.main(["--sta", f"slow={case(slow)}", "--sta", f"fast={case(fast)}",
                                   "--route-log", case(route), "--drc-report", case(drc),
                                   "--checks", case(checks)])
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


class FlowReportTest(unittest.TestCase):

    # Known answers
    def test_clean_run(self):
        status, figures, _ = run()
        self.assertEqual(status, 0)
        self.assertEqual(figures["setup_slack_slow_ns"], 36.3939)
        self.assertEqual(figures["hold_slack_fast_ns"], 0.2077)
        self.assertEqual(figures["setup_slack_ns"], 36.3939)
        self.assertEqual(figures["hold_slack_ns"], 0.2077)
        self.assertEqual(figures["violations"], 0)
        self.assertEqual(figures["area_um2"], 831.0)

    def test_negative_slack_keeps_sign(self):
        status, figures, _ = run(fast="sta_negative.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["setup_slack_ns"], -1.25)
        self.assertEqual(figures["hold_slack_ns"], -0.03)

    def test_violations_add_up(self):
        status, figures, _ = run(route="route_dirty.txt", drc="drc_dirty.rpt", checks="checks_dirty.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["drc_violations"], 2)
        self.assertEqual(figures["antenna_nets"], 1)
        self.assertEqual(figures["antenna_violations"], 3)
        self.assertEqual(figures["violations"], 5)

    # Worst of two corners
    def test_worst_in_both_orders(self):
        for slow, fast in (("sta_slow.txt", "sta_fast.txt"), ("sta_fast.txt", "sta_slow.txt")):
            with self.subTest(slow=slow):
                status, figures, _ = run(slow=slow, fast=fast)
                self.assertEqual(status, 0)
                self.assertEqual(figures["setup_slack_ns"], 36.3939)
                self.assertEqual(figures["hold_slack_ns"], 0.2077)

    # Missing or garbled input
    def test_bad_input_fails(self):
        for name, arguments in (
                ("missing log", {"slow": "sta_absent.txt"}),
                ("infinite slack", {"fast": "sta_infinite.txt"}),
                ("no hold line", {"slow": "sta_no_hold.txt"}),
                ("OpenSTA error", {"slow": "sta_error.txt"}),
                ("unfinished routing", {"route": "route_unfinished.txt"}),
                ("markers disagree", {"drc": "drc_dirty.rpt"}),
                ("missing marker file", {"drc": "drc_absent.rpt"}),
                ("garbled antenna count", {"checks": "checks_garbled.txt"}),
                ("no area", {"checks": "checks_no_area.txt"})):
            with self.subTest(name):
                status, figures, error = run(**arguments)
                self.assertEqual(status, 1)
                self.assertNotIn("violations", figures)
                self.assertIn("flow_report:", error)


if __name__ == "__main__":
    unittest.main()
