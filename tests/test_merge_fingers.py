# ==============================================================================
# test_merge_fingers.py   Tests of the finger merge of extracted netlists
# ==============================================================================

import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")
CASES = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers")


def read(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


def lines_by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith(("*", "."))}


def values(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


class MergeFingersTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, schematic, extracted):
        paths = []
        for name, text in (("schematic.spice", schematic), ("extracted.spice", extracted)):
            path = os.path.join(self.folder.name, name)
            with open(path, "w") as file:
                file.write(text)
            paths.append(path)
        output = os.path.join(self.folder.name, "merged.spice")
        result = subprocess.run([sys.executable, SCRIPT, *paths, output, "--cell", "pair"], capture_output=True, text=True)
        return result, output

    # Known answer
    def test_fingers_merge_under_schematic_names(self):
        text = merge_fingers.merge(read("schematic.spice"), read("extracted.spice"), "pair")
        lines = lines_by_name(text)
        self.assertTrue(text.startswith(".subckt pair vdd vss gp gn d1 d2\n"))
        self.assertEqual(lines["XM1"].split()[1:6], ["d1", "gp", "tail", "vss", "sky130_fd_pr__nfet_01v8"])
        first = values(lines["XM1"])
        self.assertEqual((first["W"], first["nf"], first["L"]), ("20", "2", "2"))
        second = values(lines["XM2"])
        self.assertEqual((second["W"], second["nf"]), ("10", "1"))
        self.assertEqual(lines["XR1"], "XR1 tail vss vss sky130_fd_pr__res_high_po W=0.69 L=20.05")
        self.assertEqual(lines["XC1"].split()[1:3], ["d1", "d2"])
        self.assertEqual(lines["Cw0"], "Cw0 d1 d2 1.5e-15")
        self.assertEqual(len([name for name in lines if name.startswith("Cw")]), 3)

    # A finger drawn source first gives its areas to the other side
    def test_areas_follow_drain_in_both_orders(self):
        first = values(lines_by_name(merge_fingers.merge(read("schematic.spice"), read("extracted.spice"), "pair"))["XM1"])
        self.assertAlmostEqual(float(first["ad"]), 2.9)
        self.assertAlmostEqual(float(first["as"]), 3.4)
        self.assertAlmostEqual(float(first["pd"]), 20.58)
        self.assertAlmostEqual(float(first["ps"]), 25.58)
        second = values(lines_by_name(merge_fingers.merge(read("schematic.spice"), read("extracted.spice"), "pair"))["XM2"])
        self.assertAlmostEqual(float(second["ad"]), 2.9)
        self.assertAlmostEqual(float(second["as"]), 0.7)

    # A dummy keeps its own columns, not the whole net's area
    def test_dummy_area_is_its_own(self):
        lines = lines_by_name(merge_fingers.merge(read("schematic.spice"), read("extracted.spice"), "pair"))
        dummy = values(lines["XDUMMY1"])
        self.assertEqual(lines["XDUMMY1"].split()[1:5], ["tail", "tail", "tail", "vss"])
        self.assertAlmostEqual(float(dummy["ad"]), 0.435 * 10 / 2)
        self.assertEqual(lines["XRDUMMY1"].split()[1:4], ["vss", "vss", "vss"])

    # A wrong layout is written with a warning, for LVS to judge
    def test_miswired_finger_is_kept_and_warned(self):
        wrong = read("extracted.spice").replace("X1 tail gp d1", "X1 tail gp d2")
        result, output = self.run_script(read("schematic.spice"), wrong)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("warning: X1 (tail gp d2 vss) is in the layout and not in the schematic", result.stderr)
        self.assertIn("warning: XM1 is 20 um wide in the schematic and 10 um in the layout", result.stderr)
        with open(output) as file:
            lines = lines_by_name(file.read())
        self.assertIn("XLAYOUT1", lines)
        self.assertEqual(values(lines["XM1"])["nf"], "1")

    # Missing and garbled input fail
    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(self.folder.name, "none.spice"),
                                 os.path.join(CASES, "extracted.spice"), os.path.join(self.folder.name, "out.spice"),
                                 "--cell", "pair"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "out.spice")))

    def test_garbled_capacitor_fails(self):
        garbled = read("extracted.spice").replace("C1 tail vss 3.25f", "C1 tail vss")
        result, output = self.run_script(read("schematic.spice"), garbled)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("capacitor without a value", result.stderr)
        self.assertFalse(os.path.exists(output))

    def test_garbled_width_fails(self):
        garbled = read("extracted.spice").replace("w=10 l=2\nX2", "w=ten l=2\nX2")
        result, _ = self.run_script(read("schematic.spice"), garbled)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_cell_fails(self):
        result, _ = self.run_script(read("schematic.spice"), read("extracted.spice").replace(".subckt pair", ".subckt other"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no .subckt pair", result.stderr)

    def test_schematic_with_wire_loads_fails(self):
        loaded = read("schematic.spice").replace(".ends", "C10 d1 vss 15f m=1\n.ends")
        result, _ = self.run_script(loaded, read("extracted.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("still holds 1 wiring capacitors", result.stderr)



class MergeCapacitorUnitsTest(unittest.TestCase):

    def setUp(self):
        self.schematic = read("mim_schematic.spice")
        self.extracted = read("mim_extracted.spice")

    def merge(self, extracted):
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            text = merge_fingers.merge(self.schematic, extracted, "coupling")
        return lines_by_name(text), errors.getvalue()

    # Known answer
    def test_units_merge_into_schematic_devices(self):
        lines, errors = self.merge(self.extracted)
        self.assertEqual(lines["XC1"], "XC1 gp inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4")
        self.assertEqual(lines["XC2"], "XC2 gn inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4")
        self.assertEqual(lines["XCDUMMY1"], "XCDUMMY1 vss vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4")
        self.assertEqual(values(lines["XM3"])["W"], "4")
        self.assertFalse([name for name in lines if name.startswith("XLAYOUT")])
        self.assertEqual(errors, "")

    def test_extra_unit_is_counted_and_warned(self):
        extra = self.extracted.replace("X11 vss vss", "X11 gp inp")
        lines, errors = self.merge(extra)
        self.assertIn("XC1 has 4 units in the schematic and 5 in the layout", errors)
        self.assertEqual(values(lines["XC1"])["MF"], "5")
        self.assertEqual(values(lines["XCDUMMY1"])["MF"], "3")

    def test_missing_unit_is_counted_and_warned(self):
        missing = self.extracted.replace("X9 gn inn sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n", "")
        lines, errors = self.merge(missing)
        self.assertIn("XC2 has 4 units in the schematic and 3 in the layout", errors)
        self.assertEqual(values(lines["XC2"])["MF"], "3")
        self.assertEqual(values(lines["XC2"])["m"], "3")

    def test_swapped_plates_are_kept_apart(self):
        swapped = self.extracted.replace("X8 gp inp", "X8 inp gp")
        lines, errors = self.merge(swapped)
        self.assertIn("X8 (inp gp) is a unit of XC1 with its plates swapped", errors)
        self.assertIn("XC1 has 4 units in the schematic and 3 in the layout", errors)
        self.assertEqual(lines["XLAYOUT8"].split()[1:3], ["inp", "gp"])

    def test_unit_of_another_size_is_warned(self):
        smaller = self.extracted.replace("X3 gp inp sky130_fd_pr__cap_mim_m3_1 l=30 w=30", "X3 gp inp sky130_fd_pr__cap_mim_m3_1 l=20 w=30")
        _, errors = self.merge(smaller)
        self.assertIn("XC1 has l = 30 in the schematic and 20 in unit X3", errors)


if __name__ == "__main__":
    unittest.main()
