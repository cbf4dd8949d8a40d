# ==============================================================================
# test_fit_params.py   Known-answer tests of the model parameter fits
# ==============================================================================

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit_params  # noqa: E402

AC = {
    "coupling_gain": 0.95, "coupling_corner_hz": 19000.0, "gmr_gain_30": 17.8, "gmr_gain_24": 9.1,
    "gmr_gain_18": 4.6, "gmr_droop_4mhz": 1.02, "filter_gain_1mhz": 1.99, "filter_f0_hz": 7e6,
    "filter_gain_at_f0": 1.42, "core_gain_db": 30.5, "input_noise_30": 5.7e-9,
    "input_noise_24": 7.2e-9, "input_noise_18": 1.15e-8,
}
WAKE = {
    "bias_delay": 3e-8, "bias_start": 4e-7, "output_cm_down": 0.0, "output_cm_run": 0.88,
    "output_cm_settle": 4e-7, "coupling_tau_settle": 2.8e-8, "release_step": -1e-9,
    "coupling_tau_run": 8.4e-6,
}


def biquad_gain(freq, dc, f0, q):
    return dc * fit_params.lowpass_gain(freq, f0, q)


# cubic term of each code, of its own size and sign
CUBIC = {30: -0.01, 24: 0.004, 18: -0.02}


def curve(a0, a1, a2, a3, span=0.048, count=201):
    points = []
    for index in range(count):
        x = -span / 2 + span * index / (count - 1)
        points.append((x, a0 + a1 * x + a2 * x * x + a3 * x ** 3))
    return points


def write_log(path, figures, garble=None):
    with open(path, "w") as log:
        log.write("Note: Simulation executed from .control section\n")
        for name, value in figures.items():
            text = "garbled" if name == garble else f"{value:.9e}"
            log.write(f"{name} = {text}\n")


def write_curve(path, points):
    with open(path, "w") as out:
        for x, y in points:
            out.write(f"{x:.9e} {x:.9e} {x:.9e} {y:.9e}\n")


def code_curve(code, cubic=None):
    """Transfer of a code at its .ac gain, over 1.7 times full scale."""
    dc, _ = fit_params.fit_filter(AC["filter_gain_1mhz"], 1e6, AC["filter_f0_hz"], AC["filter_gain_at_f0"])
    a1 = AC[f"gmr_gain_{code}"] * dc
    cubic = CUBIC[code] if cubic is None else cubic
    return curve(0.01, a1, 40.0, cubic * a1 ** 3, span=2 * 0.85 / a1)


def write_curves(folder, curves=None):
    for code in fit_params.CODES:
        write_curve(os.path.join(folder, f"cubic_curve_{code}.txt"), (curves or {}).get(code, code_curve(code)))


class FilterTest(unittest.TestCase):

    def test_known_biquads(self):
        for dc, f0, q in ((2.0, 7e6, 0.707), (1.5, 5e6, 1.2)):
            fitted_dc, fitted_q = fit_params.fit_filter(biquad_gain(1e6, dc, f0, q), 1e6, f0, dc * q)
            self.assertAlmostEqual(fitted_dc, dc, places=6)
            self.assertAlmostEqual(fitted_q, q, places=6)

    def test_f0_below_the_bench_frequency_fails(self):
        with self.assertRaises(fit_params.FitError):
            fit_params.fit_filter(2.0, 1e6, 0.5e6, 1.4)


class CubicTest(unittest.TestCase):

    def test_compressive_and_expansive(self):
        for cubic in (-0.01, 0.004):
            a1 = 35.0
            points = curve(0.02, a1, 150.0, cubic * a1 ** 3)
            gain, fitted = fit_params.fit_cubic(points)
            self.assertAlmostEqual(gain, a1, places=6)
            self.assertAlmostEqual(fitted, cubic, places=8)

    def test_inverting_stage_keeps_the_sign_of_the_cubic(self):
        a1 = -20.0
        gain, fitted = fit_params.fit_cubic(curve(0.0, a1, 0.0, -0.01 * a1 ** 3, span=0.096))
        self.assertAlmostEqual(gain, a1, places=6)
        self.assertAlmostEqual(fitted, -0.01, places=8)

    def test_one_sided_curve_fails(self):
        points = [(x, 35 * x) for x, _ in curve(0, 1, 0, 0) if x > 0]
        with self.assertRaises(fit_params.FitError):
            fit_params.fit_cubic(points)

    def test_too_few_points_fail(self):
        with self.assertRaises(fit_params.FitError):
            fit_params.fit_cubic(curve(0, 35, 0, 0, count=5))

    def test_curve_short_of_full_scale_fails(self):
        with self.assertRaises(fit_params.FitError):
            fit_params.fit_cubic(curve(0, 35, 0, -0.01 * 35 ** 3, span=0.024))

    def test_each_code_keeps_its_own_term(self):
        curves = {code: code_curve(code) for code in fit_params.CODES}
        fitted = fit_params.fit_codes(curves, AC, 2.0)
        for code in fit_params.CODES:
            self.assertAlmostEqual(fitted[code][1], CUBIC[code], places=8)

    def test_curves_of_swapped_codes_fail(self):
        curves = {code: code_curve(code) for code in fit_params.CODES}
        curves[24], curves[18] = curves[18], curves[24]
        with self.assertRaises(fit_params.FitError):
            fit_params.fit_codes(curves, AC, 2.0)

    def test_missing_code_fails(self):
        curves = {code: code_curve(code) for code in (30, 24)}
        with self.assertRaises(fit_params.FitError):
            fit_params.fit_codes(curves, AC, 2.0)


class InputTest(unittest.TestCase):

    def test_figures_last_value_wins(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as log:
                log.write("gain = 1.0\nother line\n  gain   =  2.5e+00\n")
            self.assertEqual(fit_params.read_figures(path, ["gain"]), {"gain": 2.5})

    def test_missing_and_garbled_figures_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.log")
            write_log(path, {name: value for name, value in AC.items() if name != "filter_f0_hz"})
            with self.assertRaises(fit_params.FitError):
                fit_params.read_figures(path, fit_params.AC_FIGURES)
            write_log(path, AC, garble="gmr_gain_24")
            with self.assertRaises(fit_params.FitError):
                fit_params.read_figures(path, fit_params.AC_FIGURES)
            with self.assertRaises(fit_params.FitError):
                fit_params.read_figures(os.path.join(folder, "none.log"), ["gain"])

    def test_garbled_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "curve.txt")
            with open(path, "w") as out:
                out.write("1e-3 1e-3 1e-3 0.035\n1e-3 1e-3 0.035\n")
            with self.assertRaises(fit_params.FitError):
                fit_params.read_curve(path)


class MainTest(unittest.TestCase):

    def read_params(self, path):
        values = {}
        with open(path) as source:
            for line in source:
                if line.startswith("#"):
                    continue
                name, value = line.split("=")
                values[name.strip()] = float(value)
        return values

    def test_writes_every_parameter(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(os.path.join(folder, "ac.log"), AC)
            write_log(os.path.join(folder, "wake.log"), WAKE)
            write_curves(folder)
            self.assertEqual(fit_params.main([folder, "--corner", "tt"]), 0)
            values = self.read_params(os.path.join(folder, "model_params.txt"))
        self.assertEqual(len(values), 21)
        passband = 2 * math.pi * 1e6 * WAKE["coupling_tau_run"]
        self.assertAlmostEqual(values["coupling_gain"], 0.95 * math.hypot(1, passband) / passband, places=8)
        self.assertAlmostEqual(values["gmr_gain_24"], 9.1)
        self.assertAlmostEqual(values["cubic_30"], -0.01, places=8)
        self.assertAlmostEqual(values["cubic_24"], 0.004, places=8)
        self.assertAlmostEqual(values["cubic_18"], -0.02, places=8)
        self.assertNotIn("cubic", values)
        self.assertAlmostEqual(values["filter_q"] * values["filter_gain"], 1.42, places=6)
        self.assertEqual(values["coupling_tau_settle"], 2.8e-8)

    def test_missing_log_or_bad_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(os.path.join(folder, "ac.log"), AC)
            write_curves(folder)
            self.assertEqual(fit_params.main([folder]), 1)
            write_log(os.path.join(folder, "wake.log"), dict(WAKE, bias_start=1e-8))
            self.assertEqual(fit_params.main([folder]), 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "model_params.txt")))

    def test_missing_or_garbled_curve_of_a_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(os.path.join(folder, "ac.log"), AC)
            write_log(os.path.join(folder, "wake.log"), WAKE)
            write_curves(folder)
            os.remove(os.path.join(folder, "cubic_curve_24.txt"))
            self.assertEqual(fit_params.main([folder]), 1)
            write_curves(folder)
            with open(os.path.join(folder, "cubic_curve_18.txt"), "a") as out:
                out.write("1e-3 1e-3 1e-3 garbled\n")
            self.assertEqual(fit_params.main([folder]), 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "model_params.txt")))


if __name__ == "__main__":
    unittest.main()
