# ==============================================================================
# test_model.py   Known-answer tests of the real-number model in Icarus
# ==============================================================================

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import tone  # noqa: E402

SOURCES = [os.path.join(ROOT, path) for path in
           ("model/model_bench_tb.sv", "model/bosbeatamp_model.sv", "rtl/bba_sequencer.sv")]


def expected_db(gain, coupling=0.9, tau=8e-6, dc=2.0, f0=7e6, q=0.7071, freq=1e6):
    product = 2 * math.pi * freq * tau
    highpass = product / math.hypot(1, product)
    ratio = freq / f0
    lowpass = dc / math.hypot(1 - ratio * ratio, ratio / q)
    return 20 * math.log10(coupling * highpass * gain * lowpass)


class ModelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = os.path.join(cls.folder.name, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary] + SOURCES, check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, params, gain="10", amplitude=1e-3):
        wave = os.path.join(self.folder.name, "wave.txt")
        result = subprocess.run(["vvp", "-n", self.binary, f"+model_params={params}", f"+wave={wave}",
                                 f"+amplitude={amplitude:.9g}", f"+gain={gain}"], capture_output=True, text=True)
        return result, wave

    def gain_db(self, wave):
        times, columns = tone.read_wrdata(wave, 2)
        return tone.gain(times, columns[0], columns[1], 1e6, 10e-6, 8)

    def test_gain_of_each_code(self):
        for code, stage in (("10", 20.0), ("01", 10.0), ("00", 5.0)):
            result, wave = self.run_model(os.path.join(CASES, "params_known.txt"), code)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertAlmostEqual(self.gain_db(wave), expected_db(stage), delta=0.01)

    def test_cubic_term_of_each_code(self):
        # A linear output of 0.5 V peak gives a fundamental of A (1 + 3/4 c A^2)
        # and a third harmonic of |c| A^3 / 4, so a doubled or inverted term, or
        # the term of another code, misses both figures.
        swing = 0.5
        for code, stage, cubic in (("10", 20.0, -0.2), ("01", 10.0, 0.1), ("00", 5.0, -0.05)):
            linear = 10 ** (expected_db(stage) / 20)
            result, wave = self.run_model(os.path.join(CASES, "params_cubic.txt"), code, swing / linear)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            compression = 1 + 0.75 * cubic * swing ** 2
            self.assertAlmostEqual(self.gain_db(wave), expected_db(stage) + 20 * math.log10(compression), delta=0.01)
            times, columns = tone.read_wrdata(wave, 2)
            amplitudes, _ = tone.fit(times, columns[0], 1e6, 10e-6, 8)
            third = abs(cubic) * swing ** 2 / 4 / compression
            self.assertAlmostEqual(20 * math.log10(amplitudes[2] / amplitudes[0]), 20 * math.log10(third), delta=0.2)

    def test_missing_or_garbled_code_stops(self):
        result, _ = self.run_model(os.path.join(CASES, "params_missing_code.txt"), "01")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no cubic_24", result.stdout + result.stderr)
        result, _ = self.run_model(os.path.join(CASES, "params_garbled_code.txt"), "00")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("line 14: -0.05x is not a number", result.stdout + result.stderr)
        result, _ = self.run_model(os.path.join(CASES, "params_one_cubic.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown name cubic", result.stdout + result.stderr)

    def test_missing_key_stops(self):
        result, _ = self.run_model(os.path.join(CASES, "params_missing.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no filter_q", result.stdout + result.stderr)

    def test_garbled_value_stops(self):
        result, _ = self.run_model(os.path.join(CASES, "params_garbled.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stdout + result.stderr)

    def test_missing_file_stops(self):
        result, _ = self.run_model(os.path.join(CASES, "none.txt"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
