# ==============================================================================
# test_records.py   Known-answer tests of the chirp record figures
# ==============================================================================

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402

STEP = 1e-9


def timeline(stop):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


class SpanTest(unittest.TestCase):

    def test_two_chirps(self):
        times = timeline(10e-6)
        enable = [1.0 if 1e-6 <= time < 4e-6 or 6e-6 <= time < 9e-6 else 0.0 for time in times]
        ready = [1.0 if 2e-6 <= time < 4e-6 or 7.5e-6 <= time < 9e-6 else 0.0 for time in times]
        spans = records.chirp_spans(times, enable, ready)
        self.assertEqual(len(spans), 2)
        for found, wanted in zip(spans, [(1e-6, 2e-6, 4e-6), (6e-6, 7.5e-6, 9e-6)]):
            for value, expected in zip(found, wanted):
                self.assertAlmostEqual(value, expected, delta=1.5 * STEP)

    def test_enable_without_ready_fails(self):
        times = timeline(2e-6)
        enable = [1.0 if time >= 1e-6 else 0.0 for time in times]
        with self.assertRaises(records.MeasureError):
            records.chirp_spans(times, enable, [0.0] * len(times))


class FigureTest(unittest.TestCase):

    def test_settle_time_of_an_exponential(self):
        times = timeline(3e-6)
        values = [0.9 * (1 - math.exp(-time / 100e-9)) for time in times]
        settled = records.settle_time(times, values, 0.0, 3e-6, 10e-3)
        self.assertAlmostEqual(settled, 100e-9 * math.log(0.9 / 10e-3), delta=2 * STEP)

    def test_worst_drop_in_either_order(self):
        self.assertAlmostEqual(records.worst_drop([30.0, 30.5], [29.5, 30.4]), 0.5)
        self.assertAlmostEqual(records.worst_drop([30.5, 30.0], [30.4, 29.5]), 0.5)
        self.assertAlmostEqual(records.worst_drop([30.0], [30.2]), -0.2)
        with self.assertRaises(records.MeasureError):
            records.worst_drop([30.0, 30.0], [30.0])

    def test_one_period_average_leaves_the_offset(self):
        values = [0.25 + math.sin(2 * math.pi * index / 100) for index in range(1000)]
        averaged = records.moving_average(values, 100)
        self.assertEqual(len(averaged), 901)
        for value in averaged:
            self.assertAlmostEqual(value, 0.25, places=9)


class SpectrumTest(unittest.TestCase):

    def test_fft_of_a_cosine(self):
        bins = records.fft([math.cos(2 * math.pi * 3 * index / 16) for index in range(16)])
        self.assertAlmostEqual(abs(bins[3]), 8.0, places=9)
        self.assertAlmostEqual(abs(bins[13]), 8.0, places=9)
        self.assertAlmostEqual(abs(bins[2]), 0.0, places=9)
        with self.assertRaises(records.MeasureError):
            records.fft([0.0] * 12)

    def test_tone_level_and_spur(self):
        times = timeline(20e-6)
        beat, spur = 1.3333333e6, 3.0e6
        values = [0.3 * math.sin(2 * math.pi * beat * time) + 0.003 * math.sin(2 * math.pi * spur * time)
                  for time in times]
        freqs, levels = records.spectrum(times, values, 0.0, times[-1], 4096)
        peak = max(levels)
        self.assertGreater(peak, 0.3 * 0.9)
        self.assertLess(peak, 0.3 * 1.02)
        found, dbc = records.largest_spur(freqs, levels, beat)
        self.assertAlmostEqual(found, spur, delta=2 * (freqs[1] - freqs[0]))
        self.assertAlmostEqual(dbc, -40.0, delta=1.0)

    def test_no_beat_fails(self):
        freqs = [index * 50e3 for index in range(200)]
        with self.assertRaises(records.MeasureError):
            records.largest_spur(freqs, [0.0] * 200, 1.3333333e6)


class CodeTermTest(unittest.TestCase):

    PARAMS = {"coupling_gain": 0.9, "coupling_tau_run": 8e-6, "filter_gain": 2.0, "filter_f0": 7e6, "filter_q": 0.7071,
              "gmr_gain_30": 20.0, "gmr_gain_24": 10.0, "gmr_gain_18": 5.0,
              "cubic_30": -0.01, "cubic_24": 0.02, "cubic_18": -0.08,
              "input_noise_30": 5.8e-9, "input_noise_24": 7.3e-9, "input_noise_18": 11.6e-9}

    def test_hd3_of_a_known_term(self):
        self.assertAlmostEqual(records.predicted_hd3(-0.01), 20 * math.log10(0.01 * 0.25 / 4), places=9)
        self.assertAlmostEqual(records.predicted_hd3(-0.01), -64.08, delta=0.01)
        self.assertAlmostEqual(records.predicted_hd3(0.02), -58.06, delta=0.01)
        with self.assertRaises(records.MeasureError):
            records.predicted_hd3(0.0)

    def test_terms_of_each_code(self):
        product = 2 * math.pi * 1e6 * 8e-6
        ratio = 1e6 / 7e6
        chain = 0.9 * product / math.hypot(1, product) * 2.0 / math.hypot(1 - ratio * ratio, ratio / 0.7071)
        rows = records.code_terms(self.PARAMS)
        self.assertEqual([row["code"] for row in rows], [30, 24, 18])
        for row, stage, hd3 in zip(rows, (20.0, 10.0, 5.0), (-64.08, -58.06, -46.02)):
            self.assertAlmostEqual(row["gain_db"], 20 * math.log10(chain * stage), places=9)
            self.assertAlmostEqual(row["hd3_dbc"], hd3, delta=0.01)
        self.assertAlmostEqual(rows[2]["noise_nv"], 11.6, places=9)

    def test_missing_code_fails(self):
        params = dict(self.PARAMS)
        del params["cubic_24"]
        with self.assertRaises(records.MeasureError):
            records.code_terms(params)

    def test_garbled_params_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            with open(path, "w") as out:
                out.write("cubic_30 = -0.0087\ncubic_24 = -0.02x\n")
            with self.assertRaises(records.MeasureError):
                records.read_params(path)


class MainTest(unittest.TestCase):

    def test_missing_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "none.txt")
            status = records.main(["--chirp", missing, "--clean", missing, "--quiet", missing, "--train", missing,
                                   "--params", missing, "--output", os.path.join(folder, "record.md"),
                                   "--spectrum", os.path.join(folder, "spectrum.txt"), "--corner", "tt",
                                   "--command", "make records", "--params-command", "signoff sim",
                                   "--beat-hz", "1.3333333e6", "--beat-vpp", "10e-3", "--leakage-hz", "5e3",
                                   "--train-chirp-us", "30", "--gap-us", "20"])
            self.assertEqual(status, 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "record.md")))


if __name__ == "__main__":
    unittest.main()
