# ==============================================================================
# test_swing_table.py   Tests of the HD3 against swing record
# ==============================================================================

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import swing_table  # noqa: E402

SWINGS = [0.2, 0.4, 0.8, 1.2]


def cubic_law(swing, at_limit):
    """HD3 of a cubic term rises 40 dB a decade and reaches -55 dBc at at_limit."""
    return -55.0 + 40.0 * math.log10(swing / at_limit)


class SwingTableTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = self.folder.name
        self.output = os.path.join(self.root, "record.md")

    def tearDown(self):
        self.folder.cleanup()

    def write_run(self, code, corner, swing, text, moved=""):
        folder = os.path.join(self.root, f"code{code}", "spec", "hd3", f"{corner}_gain_code_{code}.0_swing_{swing}{moved}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "post.log"), "w") as log:
            log.write(text)

    def write_curve(self, code, corner, at_limit, moved="", swings=SWINGS):
        for swing in swings:
            self.write_run(code, corner, swing, f"hd3_dbc = {cubic_law(swing, at_limit):.4f}\noutput_vpp = {swing}\n", moved)

    def run_table(self, codes="30", corners="tt"):
        messages = io.StringIO()
        with contextlib.redirect_stderr(messages):
            status = swing_table.main([self.root, "--codes", codes, "--corners", corners,
                                       "--swings", ",".join(f"{swing:g}" for swing in SWINGS),
                                       "--output", self.output, "--csv", os.path.join(self.root, "table.csv")])
        self.messages = messages.getvalue()
        return status

    def table_rows(self):
        with open(self.output) as record:
            return [line for line in record if line.startswith("| ") and not line.startswith("| Corner")]

    # Known answers
    def test_swing_at_limit_of_cubic_law(self):
        self.write_curve(30, "tt", 0.5)
        self.assertEqual(self.run_table(), 0)
        row = self.table_rows()[0]
        self.assertIn("| 0.50 Vpp |", row)
        self.assertIn("| tt | -70.9 | -58.9 |", row)

    def test_swing_found_between_other_points(self):
        curve = [(swing, cubic_law(swing, 0.3)) for swing in SWINGS]
        swing, relation = swing_table.swing_at(curve, -55.0)
        self.assertEqual(relation, "=")
        self.assertAlmostEqual(swing, 0.3, places=6)

    def test_point_order_does_not_matter(self):
        curve = [(swing, cubic_law(swing, 0.7)) for swing in SWINGS]
        forward = swing_table.swing_at(curve, -55.0)
        backward = swing_table.swing_at(list(reversed(curve)), -55.0)
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward[0], 0.7, places=6)

    def test_first_crossing_is_taken(self):
        curve = [(0.2, -70.0), (0.4, -50.0), (0.8, -60.0), (1.2, -45.0)]
        swing, relation = swing_table.swing_at(curve, -55.0)
        self.assertEqual(relation, "=")
        self.assertLess(swing, 0.4)
        self.assertGreater(swing, 0.2)

    def test_limit_outside_the_sweep(self):
        self.assertEqual(swing_table.swing_at([(0.2, -50.0), (0.4, -45.0)], -55.0), (0.2, "<"))
        self.assertEqual(swing_table.swing_at([(0.2, -80.0), (0.4, -75.0)], -55.0), (0.4, ">"))

    def test_moved_corner_gets_its_own_row(self):
        self.write_curve(30, "tt", 0.5)
        self.write_curve(30, "tt", 0.25, moved="_temp_85_vdd_1.62")
        self.assertEqual(self.run_table(), 0)
        rows = self.table_rows()
        self.assertEqual(len(rows), 2)
        self.assertTrue(rows[0].startswith("| tt |"))
        self.assertTrue(rows[1].startswith("| tt at 1.62 V, 85 C |"))
        self.assertIn("| 0.25 Vpp |", rows[1])

    # Broken inputs
    def test_missing_swing_fails(self):
        self.write_curve(30, "tt", 0.5, swings=SWINGS[:-1])
        self.assertEqual(self.run_table(), 1)
        self.assertIn("no run at 1.2", self.messages)

    def test_missing_corner_fails(self):
        self.write_curve(30, "tt", 0.5)
        self.assertEqual(self.run_table(corners="tt ss_cold"), 1)
        self.assertIn("ss_cold", self.messages)

    def test_missing_figure_fails(self):
        self.write_curve(30, "tt", 0.5)
        self.write_run(30, "tt", 0.4, "output_vpp = 0.4\n")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("no hd3_dbc", self.messages)

    def test_garbled_figure_fails(self):
        self.write_curve(30, "tt", 0.5)
        self.write_run(30, "tt", 0.8, "hd3_dbc = nan\noutput_vpp = 0.8\n")
        self.assertEqual(self.run_table(), 1)
        self.write_run(30, "tt", 0.8, "hd3 was not measured\n")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("unparsed", self.messages)

    def test_missing_post_log_fails(self):
        self.write_curve(30, "tt", 0.5)
        os.remove(os.path.join(self.root, "code30", "spec", "hd3", "tt_gain_code_30.0_swing_0.4", "post.log"))
        self.assertEqual(self.run_table(), 1)
        self.assertIn("missing", self.messages)


if __name__ == "__main__":
    unittest.main()
