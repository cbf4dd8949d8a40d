# ==============================================================================
# test_leakage_sweep.py   Tests of the leakage amplitude record
# ==============================================================================

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import leakage_sweep  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "leakage_sweep")
AMPLITUDES = "40,80,160"


class LeakageSweepTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = os.path.join(self.folder.name, "runs")
        shutil.copytree(os.path.join(CASES, "runs"), self.root)
        self.output = os.path.join(self.folder.name, "record.md")

    def tearDown(self):
        self.folder.cleanup()

    def run_record(self, corners="tt,ss_cold", amplitudes=AMPLITUDES):
        messages = io.StringIO()
        with contextlib.redirect_stdout(messages), contextlib.redirect_stderr(messages):
            status = leakage_sweep.main([self.root, "--corners", corners, "--amplitudes", amplitudes,
                                         "--output", self.output])
        self.messages = messages.getvalue()
        return status

    def record(self):
        with open(self.output) as record:
            return record.read()

    def row(self, start):
        return next(line for line in self.record().splitlines() if line.startswith(start))

    def replace_run(self, name, case):
        shutil.copy(os.path.join(CASES, case), os.path.join(self.root, "spec", "leakage", name, "post.log"))

    # Known answers
    def test_interpolated_amplitudes(self):
        self.assertEqual(self.run_record(), 0, self.messages)
        self.assertEqual(self.row("| tt |"), "| tt | 120.0 mVpp | 86.7 mVpp |")
        self.assertEqual(self.row("| ss_cold |"), "| ss_cold | 97.8 mVpp | 65.5 mVpp |")
        self.assertIn("| ss_cold | full-scale beat | 0.300 | 1.400 | 5.000 |", self.record())

    def test_linear_interpolation_between_bracketing_points(self):
        points = [(40.0, 0.25), (80.0, 0.75), (160.0, 1.75)]
        self.assertEqual(leakage_sweep.amplitude_at(points), (100.0, "="))
        self.assertEqual(leakage_sweep.amplitude_at(list(reversed(points))), (100.0, "="))

    def test_first_rise_through_the_limit(self):
        points = [(20.0, 0.5), (40.0, 1.5), (80.0, 0.9), (160.0, 2.0)]
        amplitude, relation = leakage_sweep.amplitude_at(points)
        self.assertEqual(relation, "=")
        self.assertAlmostEqual(amplitude, 30.0, places=9)

    def test_limit_outside_the_sweep(self):
        self.assertEqual(leakage_sweep.amplitude_at([(40.0, 0.1), (80.0, 0.4)]), (80.0, ">"))
        self.assertEqual(leakage_sweep.amplitude_at([(40.0, 1.2), (80.0, 3.0)]), (40.0, "<"))

    def test_record_says_above_the_largest_amplitude(self):
        self.assertEqual(self.run_record(amplitudes="40,80"), 0, self.messages)
        above = "above 80 mVpp, the largest amplitude swept"
        self.assertEqual(self.row("| tt |"), f"| tt | {above} | {above} |")
        self.assertEqual(self.row("| ss_cold |"), f"| ss_cold | {above} | 65.5 mVpp |")

    # Worst of several, in both orders
    def test_lowest_amplitude_in_either_corner_order(self):
        for corners in ("tt,ss_cold", "ss_cold,tt"):
            self.assertEqual(self.run_record(corners), 0, self.messages)
            self.assertIn("The lowest amplitude found is 65.5 mVpp, for the full-scale beat at ss_cold.", self.record())

    def test_lowest_of_results_in_either_order(self):
        results = [("tt", "small", 120.0, "="), ("tt", "full", 86.7, "="), ("ss_cold", "small", 97.8, "="),
                   ("ss_cold", "full", 65.5, "="), ("ff_hot", "full", 200.0, ">")]
        self.assertEqual(leakage_sweep.lowest(results), ("ss_cold", "full", 65.5, "="))
        self.assertEqual(leakage_sweep.lowest(list(reversed(results))), ("ss_cold", "full", 65.5, "="))

    def test_small_beat_worse_than_full_scale(self):
        drops = leakage_sweep.read_drops(os.path.join(CASES, "runs", "spec", "leakage", "tt_leakage_mvpp_40.0",
                                                      "post.log"))
        self.assertEqual(drops, {"small": 0.1, "full": 0.2})
        path = os.path.join(self.folder.name, "post.log")
        with open(path, "w") as log:
            log.write("group0_drop_db = 0.5000\ngroup1_drop_db = 0.2000\ngain_drop_db = 0.5000\n")
        self.assertEqual(leakage_sweep.read_drops(path), {"small": 0.5, "full": 0.2})

    # Missing and garbled runs
    def test_missing_run_is_recorded_and_fails(self):
        shutil.rmtree(os.path.join(self.root, "spec", "leakage", "tt_leakage_mvpp_80.0"))
        self.assertEqual(self.run_record(), 1)
        self.assertIn("| tt | 2 mVpp beat | 0.100 | failed | 1.600 |", self.record())
        self.assertIn("| tt | not found, the run at 80 mVpp failed | not found, the run at 80 mVpp failed |",
                      self.record())
        self.assertIn("| tt | 80 | no run folder |", self.record())
        self.assertIn("tt at 80 mVpp failed", self.messages)

    def test_garbled_runs_fail(self):
        for case in ("post_garbled.log", "post_no_full.log", "post_wrong_worst.log", "post_tone_error.log"):
            self.replace_run("ss_cold_leakage_mvpp_160.0", case)
            self.assertEqual(self.run_record(), 1, case)
            self.assertIn("| ss_cold | 2 mVpp beat | 0.150 | 0.600 | failed |", self.record())
            self.assertIn("| ss_cold | 160 |", self.record())

    def test_failed_run_past_the_crossing_keeps_the_amplitude(self):
        self.replace_run("ss_cold_leakage_mvpp_160.0", "post_garbled.log")
        self.run_record()
        self.assertIn("| ss_cold | not found, the run at 160 mVpp failed | 65.5 mVpp |", self.record())

    def test_unknown_corner_fails(self):
        self.assertEqual(self.run_record("tt,ff_hot"), 1)
        self.assertIn("| ff_hot | 40 | no run folder |", self.record())
        self.assertEqual(self.run_record("ff_hot"), 1)
        self.assertIn("No amplitude for a 1 dB drop was found, because runs failed below it.", self.record())

    def test_garbled_amplitudes_fail(self):
        self.assertEqual(self.run_record(amplitudes="40,eighty"), 1)
        self.assertEqual(self.run_record(amplitudes="40,40"), 1)
        self.assertFalse(os.path.exists(self.output))


if __name__ == "__main__":
    unittest.main()
