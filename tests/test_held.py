# ==============================================================================
# test_held.py   Known-answer tests of the held-value measurement
# ==============================================================================

import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import held  # noqa: E402
import tone  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "held.py")
FREQ = 1e6
VDD = 1.8
TRACK = 25e-9
HOLD = 25e-9
EDGE = 0.15e-9
GAP = 1e-9
WINDOW = ("--freq", "1e6", "--start", "6e-6", "--length", "3e-6")


def tone_of(amplitude, third=0.0, phase=0.0):
    def value(time):
        angle = 2 * math.pi * FREQ * time + phase
        return amplitude * math.sin(angle) + third * math.sin(3 * angle)
    return value


def flat(level):
    return lambda time: level


class Record:
    """ADC record as the bench writes it, with the clock and phases of adc_clock."""

    def __init__(self, output, source, track=TRACK, kick=0.0, output_cm=flat(0.9),
                 ota_input=flat(0.0), stop=9.2e-6, short=()):
        self.output, self.source, self.track, self.kick = output, source, track, kick
        self.output_cm, self.ota_input, self.stop, self.short = output_cm, ota_input, stop, short
        self.period = track + HOLD

    # whole picoseconds, so that no edge is lost to rounding
    def phase_of(self, time):
        period = round(self.period * 1e12)
        cycle = round(time * 1e12) // period
        track = self.track - (5e-9 if cycle in self.short else 0.0)
        return cycle, cycle * period * 1e-12, track

    def clock(self, time):
        _, base, track = self.phase_of(time)
        offset = time - base
        if offset < track:
            return VDD
        if offset < track + EDGE:
            return VDD * (1 - (offset - track) / EDGE)
        if offset < self.period:
            return 0.0
        return VDD

    # The side follows the output during track, with a kick that decays in 2 ns,
    # holds from the start of the falling edge, and sits at vdd/2 from reset
    def side(self, time, sign):
        cycle, base, track = self.phase_of(time)
        offset = time - base
        if offset <= track:
            settle = math.exp(-offset / 2e-9) if cycle > 0 else 0.0
            value = self.output(time) * (1 - self.kick * settle)
            return self.output_cm(time) + sign * value / 2
        held_at = base + track
        reset_at = track + EDGE + GAP
        if offset < reset_at:
            return self.output_cm(held_at) + sign * self.output(held_at) / 2
        return VDD / 2

    def times(self):
        points = set()
        period, stop = round(self.period * 1e12), round(self.stop * 1e12)
        for base in range(0, stop + 1, period):
            _, _, track = self.phase_of(base * 1e-12)
            for offset in (-EDGE, 0.0, 0.3e-9, 1e-9, 2e-9, track, track + EDGE, track + EDGE + GAP):
                points.add(base + round(offset * 1e12))
            points.update(range(base, base + period, 2000))
        return [point * 1e-12 for point in sorted(points) if 0 <= point <= stop]

    def write(self, path):
        with open(path, "w") as out:
            for time in self.times():
                values = (self.side(time, 1), self.side(time, -1), self.clock(time),
                          self.output_cm(time), self.ota_input(time), self.source(time))
                out.write(" ".join(f"{time:.12e} {value:.12e}" for value in values) + "\n")


class HeldTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "adc_load_wave.txt")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *words):
        return subprocess.run([sys.executable, SCRIPT, *words], capture_output=True, text=True)

    def figures(self, *words):
        result = self.run_script(self.path, *words)
        self.assertEqual(result.returncode, 0, result.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    def assert_fails(self, *words):
        result = self.run_script(self.path, *words)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        return result.stderr

    # Known answers
    def test_known_third_and_gain(self):
        Record(tone_of(0.5, third=-0.5e-3, phase=0.3), tone_of(0.5 / 10 ** 1.5)).write(self.path)
        figures = self.figures(*WINDOW)
        self.assertAlmostEqual(figures["hd3_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(figures["gain_db"], 30.0, delta=0.01)
        self.assertAlmostEqual(figures["held_vpp"], 1.0, delta=1e-3)
        self.assertEqual(figures["held_samples"], 60)

    def test_gain_follows_an_attenuation(self):
        Record(tone_of(0.05), tone_of(0.1)).write(self.path)
        self.assertAlmostEqual(self.figures(*WINDOW)["gain_db"], -6.02, delta=0.01)

    def test_longer_track_changes_the_period(self):
        Record(tone_of(0.5, third=1.5e-3), tone_of(0.5 / 10 ** 1.5), track=50e-9).write(self.path)
        figures = self.figures(*WINDOW)
        self.assertAlmostEqual(figures["hd3_dbc"], -50.46, delta=0.05)
        self.assertEqual(figures["held_samples"], 40)

    def test_value_taken_where_the_switch_opens(self):
        # The side starts each track phase at vdd/2 and is kicked to 40% of the
        # output, so a read at the track start or early in track is far off.
        Record(tone_of(0.5, third=0.5e-3), tone_of(0.5 / 10 ** 1.5), kick=0.6).write(self.path)
        figures = self.figures(*WINDOW)
        self.assertAlmostEqual(figures["hd3_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(figures["gain_db"], 30.0, delta=0.01)

    def test_common_mode_excursion_is_peak_to_peak(self):
        Record(tone_of(0.5), tone_of(0.01), output_cm=lambda time: 0.9 + 0.03 * math.sin(2 * math.pi * 2e6 * time)).write(self.path)
        self.assertAlmostEqual(self.figures(*WINDOW)["cm_excursion_mv"], 60.0, delta=0.1)

    # Worst of several, in both orders
    def test_largest_input_step_in_either_order(self):
        for first, second in ((-0.21, 0.08), (0.08, -0.21)):
            def ota_input(time, first=first, second=second):
                for start, size in ((6.5e-6, first), (7.5e-6, second)):
                    if -1e-15 <= time - start <= 3e-9:
                        return size * math.exp(-(time - start) / 1e-9)
                return 0.002
            Record(tone_of(0.5), tone_of(0.01), ota_input=ota_input).write(self.path)
            self.assertAlmostEqual(self.figures(*WINDOW)["input_step_mv"], 212.0, delta=0.5)

    def test_step_is_read_from_the_level_before_the_switch_closes(self):
        def ota_input(time):
            return 0.05 if (time % 50e-9) < 10e-9 else -0.05
        Record(tone_of(0.5), tone_of(0.01), ota_input=ota_input).write(self.path)
        self.assertAlmostEqual(self.figures(*WINDOW)["input_step_mv"], 100.0, delta=0.5)

    # Missing, garbled or broken input
    def test_missing_file_fails(self):
        self.assert_fails(*WINDOW)

    def test_garbled_line_fails(self):
        Record(tone_of(0.5), tone_of(0.01)).write(self.path)
        with open(self.path) as source:
            lines = source.readlines()
        lines[5000] = lines[5000].replace("e-", "x-", 1)
        with open(self.path, "w") as out:
            out.writelines(lines)
        self.assertIn("not a number", self.assert_fails(*WINDOW))

    def test_short_line_fails(self):
        Record(tone_of(0.5), tone_of(0.01)).write(self.path)
        with open(self.path, "a") as out:
            out.write("9.3e-6 0.9 9.3e-6 0.9\n")
        self.assert_fails(*WINDOW)

    def test_clock_without_edges_fails(self):
        record = Record(tone_of(0.5), tone_of(0.01))
        record.clock = flat(VDD)
        record.write(self.path)
        self.assertIn("no edges", self.assert_fails(*WINDOW))

    def test_track_phase_cut_short_fails(self):
        Record(tone_of(0.5), tone_of(0.01), short=(150,)).write(self.path)
        self.assertIn("lasts", self.assert_fails(*WINDOW))

    def test_run_shorter_than_the_window_fails(self):
        Record(tone_of(0.5), tone_of(0.01), stop=8.5e-6).write(self.path)
        self.assert_fails(*WINDOW)

    def test_window_with_too_few_samples_fails(self):
        Record(tone_of(0.5), tone_of(0.01)).write(self.path)
        self.assertIn("three periods", self.assert_fails("--freq", "1e6", "--start", "6e-6", "--length", "0.5e-6"))

    def test_sparse_samples_fail(self):
        Record(tone_of(0.5), tone_of(0.01), track=500e-9).write(self.path)
        self.assertIn("fewer than", self.assert_fails(*WINDOW))

    def test_silent_held_values_fail(self):
        Record(flat(0.0), tone_of(0.01)).write(self.path)
        self.assert_fails(*WINDOW)

    def test_crossings_are_interpolated(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.8, 1.8, 0.0]
        self.assertEqual(held.crossings(times, values, 0.9, True), [0.5])
        self.assertEqual(held.crossings(times, values, 0.18, False), [2.9])

    def test_value_outside_the_run_fails(self):
        with self.assertRaises(tone.MeasureError):
            held.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


if __name__ == "__main__":
    unittest.main()
