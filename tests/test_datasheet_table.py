# ==============================================================================
# test_datasheet_table.py   Tests of the datasheet results table
# ==============================================================================

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet_table")
DOCUMENT = f"# Datasheet\n\nThe table below holds the results.\n\n{datasheet_table.BEGIN}\nprevious table\n{datasheet_table.END}\n\nEnd.\n"


class DatasheetTableTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = os.path.join(self.folder.name, "spec")
        shutil.copytree(os.path.join(CASES, "spec"), self.spec)
        self.document = os.path.join(self.folder.name, "datasheet.md")
        with open(self.document, "w") as document:
            document.write(DOCUMENT)

    def tearDown(self):
        self.folder.cleanup()

    def run_table(self, sources=("sequencer=logic, Icarus",), extra=()):
        arguments = ["--spec", f"{self.spec}=run A", *extra, "--config", os.path.join(CASES, "limits.toml"),
                     "--config", os.path.join(CASES, "config.toml"), "--document", self.document]
        for source in sources:
            arguments += ["--source", source]
        messages = io.StringIO()
        with contextlib.redirect_stderr(messages):
            status = datasheet_table.main(arguments)
        self.messages = messages.getvalue()
        with open(self.document) as document:
            self.text = document.read()
        return status

    def line(self, start):
        return next(line for line in self.text.splitlines() if line.startswith(start))

    def rewrite_values(self, old, new):
        path = os.path.join(self.spec, "values.csv")
        with open(path) as table:
            text = table.read()
        self.assertIn(old, text)
        with open(path, "w") as table:
            table.write(text.replace(old, new))

    # Known answers
    def test_min_typ_max_over_corners(self):
        self.assertEqual(self.run_table(), 0)
        self.assertEqual(self.line("| Gain at 1 MHz |"),
                         "| Gain at 1 MHz | three corners | 30.2 | 30.5 | 30.6 | dB | 28.5 to 31.5 | extracted bba_gmr, other leaves schematic | run A |")

    def test_samples_and_moved_corners(self):
        self.assertEqual(self.run_table(), 0)
        self.assertIn("| HD3, mismatch samples | 3 samples | -66 |  | -64.5 | dBc | ≤ -55 | schematic | run A |", self.text)
        self.assertIn("| Gain at 1 MHz, hot at low supply | corners at 1.62 V, 85 C | 29.8 | 30.1 | 30.4 |", self.text)

    def test_rows_moved_by_other_settings(self):
        self.assertEqual(self.run_table(), 0)
        self.assertIn("| HD3, 24 dB code | three corners | -63 | -62 | -58 | dBc | ≤ -55 | schematic | run A |", self.text)
        self.assertIn("| HD3, 24 dB code, hot at low supply | corners at 1.62 V, 85 C | -59 | -59 | -56 | dBc |", self.text)

    def test_run_with_other_settings_left_out(self):
        path = os.path.join(self.spec, "values.csv")
        with open(path, "a") as table:
            table.write("hd3_code,tt gain_code=24 temp=85 vdd=1.62,-40.0,dBc,schematic\n")
        self.assertEqual(self.run_table(), 0)
        self.assertIn("| HD3, 24 dB code | three corners | -63 | -62 | -58 |", self.text)

    def test_garbled_settings_fail(self):
        for corner in ("tt", "ss_cold", "ff_hot"):
            self.rewrite_values(f"hd3_code,{corner} gain_code=24,", f"hd3_code,{corner} gain_code,")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("row hd3_code", self.messages)

    def test_every_leaf_extracted(self):
        for corner in ("tt", "ss_cold", "ff_hot", "tt_temp_85_vdd_1.62"):
            with open(os.path.join(self.spec, "ac", corner, "cells.spice"), "w") as cells:
                cells.write("* bba_gmr, extracted by the project\n.subckt bba_gmr a b\n.ends\n"
                            "* bba_ota, extracted by the project\n.subckt bba_ota a b\n.ends\n")
        self.assertEqual(self.run_table(), 0)
        self.assertIn("| 28.5 to 31.5 | extracted layout | run A |", self.line("| Gain at 1 MHz |"))

    def test_command_bench_takes_its_label(self):
        self.assertEqual(self.run_table(), 0)
        self.assertIn("| Outputs known after reset | tt | 0 | 0 | 0 |  | ≤ 0 | logic, Icarus | run A |", self.text)

    def test_stretch_rows_left_out_and_text_kept(self):
        self.assertEqual(self.run_table(), 0)
        self.assertNotIn("gain_stretch", self.text)
        self.assertNotIn("previous table", self.text)
        self.assertTrue(self.text.startswith("# Datasheet\n\nThe table below holds the results.\n\n"))
        self.assertTrue(self.text.endswith(f"{datasheet_table.END}\n\nEnd.\n"))

    def test_corner_order_does_not_matter(self):
        self.rewrite_values("gain_1mhz,ss_cold,30.60", "gain_1mhz,ss_cold,30.10")
        self.rewrite_values("gain_1mhz,ff_hot,30.20", "gain_1mhz,ff_hot,30.70")
        self.assertEqual(self.run_table(), 0)
        self.assertIn("| Gain at 1 MHz | three corners | 30.1 | 30.5 | 30.7 |", self.text)

    def test_row_taken_from_the_first_run_that_holds_it(self):
        later = os.path.join(self.folder.name, "later")
        shutil.copytree(self.spec, later)
        self.rewrite_values("reset,tt,0,,schematic\n", "")
        with open(os.path.join(later, "values.csv")) as table:
            text = table.read().replace("gain_1mhz,tt,30.50", "gain_1mhz,tt,29.00")
        with open(os.path.join(later, "values.csv"), "w") as table:
            table.write(text)
        self.assertEqual(self.run_table(extra=("--spec", f"{later}=run B")), 0)
        self.assertIn("| Gain at 1 MHz | three corners | 30.2 | 30.5 | 30.6 | dB | 28.5 to 31.5 | extracted bba_gmr, other leaves schematic | run A |",
                      self.text)
        self.assertIn("| Outputs known after reset | tt | 0 | 0 | 0 |  | ≤ 0 | logic, Icarus | run B |", self.text)

    def test_condition_replaces_the_corners(self):
        arguments = ["--condition", "sequencer=RTL in Icarus"]
        self.assertEqual(self.run_table(extra=arguments), 0)
        self.assertIn("| Outputs known after reset | RTL in Icarus | 0 | 0 | 0 |", self.text)

    # Broken inputs
    def test_missing_row_fails(self):
        self.rewrite_values("reset,tt,0,,schematic\n", "")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("row reset", self.messages)
        self.assertIn("previous table", self.text)

    def test_garbled_value_fails(self):
        self.rewrite_values("gain_1mhz,tt,30.50", "gain_1mhz,tt,thirty")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("not a number", self.messages)

    def test_missing_values_file_fails(self):
        os.remove(os.path.join(self.spec, "values.csv"))
        self.assertEqual(self.run_table(), 1)
        self.assertIn("missing", self.messages)

    def test_command_bench_without_label_fails(self):
        self.assertEqual(self.run_table(sources=()), 1)
        self.assertIn("bench sequencer", self.messages)

    def test_mixed_netlists_fail(self):
        with open(os.path.join(self.spec, "ac", "tt", "cells.spice"), "w") as cells:
            cells.write("* bba_gmr\n.subckt bba_gmr a b\n.ends\n")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("different extracted leaves", self.messages)

    def test_document_without_markers_fails(self):
        with open(self.document, "w") as document:
            document.write("# Datasheet\n")
        self.assertEqual(self.run_table(), 1)
        self.assertIn("markers", self.messages)


if __name__ == "__main__":
    unittest.main()
