# ==============================================================================
# test_tone.py   Known-answer tests of the tone measurements
# ==============================================================================

import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tone  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "tone.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQ = 1e6


def signal(amplitude, third=0.0, offset=0.0, drift=0.0, phase=0.0):
    def value(time):
        angle = 2 * math.pi * FREQ * time + phase
        return offset + drift * time + amplitude * math.sin(angle) + third * math.sin(3 * angle)
    return value


def write(path, functions, stop=10e-6, step=2e-9):
    with open(path, "w") as out:
        for index in range(int(stop / step) + 1):
            time = index * step
            out.write(" ".join(f"{time:.12e} {function(time):.12e}" for function in functions) + "\n")


def write_steady(path, tested, reference):
    with open(path, "w") as out:
        out.write(f"{FREQ:.8e} {tested:.8e} {FREQ:.8e} {reference:.8e}\n")


class ToneTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "wave.txt")
        self.steady = os.path.join(self.folder.name, "steady.txt")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *words):
        return subprocess.run([sys.executable, SCRIPT, *words], capture_output=True, text=True)

    # Known answers
    def test_hd3_of_known_third(self):
        write(self.path, [signal(0.5, third=0.5e-3, offset=0.9, drift=2e3)])
        times, (values,) = tone.read_wrdata(self.path, 1)
        ratio, swing = tone.hd3(times, values, FREQ, 2e-6, 5)
        self.assertAlmostEqual(ratio, -60.0, delta=0.05)
        self.assertAlmostEqual(swing, 1.0, delta=1e-3)

    def test_gain_is_ratio_not_power(self):
        write(self.path, [signal(0.3162, phase=1.0), signal(0.01)])
        times, columns = tone.read_wrdata(self.path, 2)
        self.assertAlmostEqual(tone.gain(times, columns[0], columns[1], FREQ, 1e-6, 4), 30.0, delta=0.01)

    def test_gain_sign_follows_attenuation(self):
        write(self.path, [signal(0.005), signal(0.01)])
        times, columns = tone.read_wrdata(self.path, 2)
        self.assertAlmostEqual(tone.gain(times, columns[0], columns[1], FREQ, 1e-6, 4), -6.02, delta=0.01)

    def test_drift_does_not_leak_into_tone(self):
        write(self.path, [signal(0.01, offset=0.2, drift=-2e4)])
        times, (values,) = tone.read_wrdata(self.path, 1)
        self.assertAlmostEqual(tone.amplitude(times, values, FREQ, 3e-6, 1), 0.01, delta=1e-5)

    # Worst of several, in both orders
    def test_drop_takes_the_larger_fall_in_either_order(self):
        reference, small, large = signal(0.3), signal(0.29), signal(0.25)
        source = signal(0.01)
        for order in ([small, large], [large, small]):
            write(self.path, [reference, source, order[0], source, order[1], source])
            times, columns = tone.read_wrdata(self.path, 6)
            drop = tone.worst_drop(times, columns, FREQ, [(1e-6, 2), (4e-6, 2)])
            self.assertAlmostEqual(drop, 20 * math.log10(0.3 / 0.25), delta=0.01)

    def test_drop_over_windows_in_either_order(self):
        def late_sag(time):
            return (0.27 if time > 5e-6 else 0.3) * math.sin(2 * math.pi * FREQ * time)
        for windows in ([(1e-6, 2), (6e-6, 2)], [(6e-6, 2), (1e-6, 2)]):
            write(self.path, [signal(0.3), signal(0.01), late_sag, signal(0.01)])
            times, columns = tone.read_wrdata(self.path, 4)
            self.assertAlmostEqual(tone.worst_drop(times, columns, FREQ, windows), 20 * math.log10(0.3 / 0.27), delta=0.01)

    def test_drop_groups_report_the_worse_group_in_either_order(self):
        mild = [signal(0.3), signal(0.01), signal(0.29), signal(0.01)]
        harsh = [signal(0.3), signal(0.01), signal(0.2), signal(0.01)]
        for groups in ((mild, harsh), (harsh, mild)):
            write(self.path, groups[0] + groups[1])
            result = self.run_script("drop", self.path, "--freq", "1e6", "--pairs", "4", "--groups", "2", "--window", "1e-6", "2")
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["gain_drop_db"]), 20 * math.log10(0.3 / 0.2), delta=0.01)

    def test_drop_rejects_uneven_groups(self):
        write(self.path, [signal(0.3), signal(0.01)] * 3)
        result = self.run_script("drop", self.path, "--freq", "1e6", "--pairs", "3", "--groups", "2", "--window", "1e-6", "2")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_settle_reads_a_low_early_gain_in_either_order(self):
        def settling(time):
            return (0.18 if time < 2e-6 else 0.2) * math.sin(2 * math.pi * FREQ * time)
        for order in ((settling, signal(0.25)), (signal(0.25), settling)):
            steady = (0.2, 0.25) if order[0] is settling else (0.25, 0.2)
            write(self.path, list(order))
            write_steady(self.steady, *steady)
            result = self.run_script("settle", self.path, "--freq", "1e6", "--window", "1e-6", "1", "--steady", self.steady)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(float(result.stdout.split(" = ")[1]), 20 * math.log10(0.2 / 0.18), delta=0.01)

    def test_settle_is_amplitude_not_power(self):
        write(self.path, [signal(0.2), signal(0.2)])
        times, (tested, reference) = tone.read_wrdata(self.path, 2)
        self.assertAlmostEqual(tone.settling_error(times, tested, reference, FREQ, (1e-6, 1), (1.0, 2.0)), 6.02, delta=0.01)

    def test_settle_ignores_a_static_gain_difference(self):
        write(self.path, [signal(0.22), signal(0.2)])
        times, (tested, reference) = tone.read_wrdata(self.path, 2)
        self.assertAlmostEqual(tone.settling_error(times, tested, reference, FREQ, (1e-6, 1), (22.0, 20.0)), 0.0, delta=0.001)

    def test_settle_takes_off_the_tone_start_of_the_reference(self):
        def late_start(scale):
            def value(time):
                return (scale * 0.8 if time < 2e-6 else scale) * math.sin(2 * math.pi * FREQ * time)
            return value
        write(self.path, [late_start(0.3), late_start(0.2)])
        times, (tested, reference) = tone.read_wrdata(self.path, 2)
        self.assertAlmostEqual(tone.settling_error(times, tested, reference, FREQ, (1e-6, 1), (30.0, 20.0)), 0.0, delta=0.001)

    def test_steady_gains_from_an_ac_point(self):
        self.assertEqual(tone.read_steady(os.path.join(CASES, "steady_good.txt"), FREQ), (31.6, 31.2))

    def test_gain_command_prints_output_over_source(self):
        write(self.path, [signal(0.3162), signal(0.01)])
        result = self.run_script("gain", self.path, "--freq", "1e6", "--start", "1e-6", "--periods", "4")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(float(result.stdout.split(" = ")[1]), 30.0, delta=0.01)

    # Missing or garbled input
    def test_missing_file_fails(self):
        result = self.run_script("hd3", os.path.join(self.folder.name, "absent.txt"), "--freq", "1e6", "--start", "0", "--periods", "2")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_line_fails(self):
        write(self.path, [signal(0.5)])
        with open(self.path, "a") as out:
            out.write("1.0e-5 abc\n")
        result = self.run_script("hd3", self.path, "--freq", "1e6", "--start", "1e-6", "--periods", "2")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_wrong_column_count_fails(self):
        write(self.path, [signal(0.5)])
        with self.assertRaises(tone.MeasureError):
            tone.read_wrdata(self.path, 2)

    def test_window_outside_run_fails(self):
        write(self.path, [signal(0.5)], stop=3e-6)
        times, (values,) = tone.read_wrdata(self.path, 1)
        with self.assertRaises(tone.MeasureError):
            tone.hd3(times, values, FREQ, 2e-6, 5)

    def test_empty_file_fails(self):
        open(self.path, "w").close()
        with self.assertRaises(tone.MeasureError):
            tone.read_wrdata(self.path, 1)

    def test_nan_fails(self):
        write(self.path, [lambda time: float("nan")])
        with self.assertRaises(tone.MeasureError):
            tone.read_wrdata(self.path, 1)

    def test_bad_steady_files_fail(self):
        for name in ("steady_two_points.txt", "steady_other_freq.txt", "steady_garbled.txt", "steady_zero.txt", "absent.txt"):
            with self.assertRaises(tone.MeasureError, msg=name):
                tone.read_steady(os.path.join(CASES, name), FREQ)

    def test_settle_without_steady_fails(self):
        write(self.path, [signal(0.2), signal(0.2)])
        result = self.run_script("settle", self.path, "--freq", "1e6", "--window", "1e-6", "1")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_silent_output_fails(self):
        write(self.path, [lambda time: 0.0, signal(0.01)])
        times, columns = tone.read_wrdata(self.path, 2)
        with self.assertRaises(tone.MeasureError):
            tone.gain(times, columns[0], columns[1], FREQ, 1e-6, 2)


if __name__ == "__main__":
    unittest.main()
