#!/usr/bin/env python3
# ==============================================================================
# test_results_table.py: known-answer tests of scripts/results_table.py
# ==============================================================================

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import results_table as rt  # noqa: E402

SPEC = """
[[spec]]
name = "gain"
figure = "gain.error_pct"
min = -1.0
max = 1.0
unit = "%"

[[spec]]
name = "swing"
figure = "swing.high_v"
min = 1.55
unit = "V"

[[spec]]
name = "noise"
figure = "noise.nv"
max = 80
unit = "nV/rtHz"
corners = ["tt", "ff"]

[[spec]]
name = "leak"
figure = "supply.leak_na"
unit = "nA"

[[spec]]
name = "later"
figure = "model.error_pct"
min = -15
max = 15
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def read(path):
    with open(path) as handle:
        return handle.read()


def row_of(text, name):
    for line in text.splitlines():
        if line.startswith(f"| {name} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name}")


class Worst(unittest.TestCase):
    def test_two_sided_picks_least_margin_in_both_orders(self):
        spec = {"min": -1.0, "max": 1.0}
        points = [("tt", 0.5), ("ss", -0.8)]
        self.assertEqual(rt.worst(spec, points), ("ss", -0.8))
        self.assertEqual(rt.worst(spec, list(reversed(points))), ("ss", -0.8))

    def test_lower_limit_picks_smallest_and_upper_picks_largest(self):
        points = [("tt", 1.60), ("ff", 1.56)]
        self.assertEqual(rt.worst({"min": 1.55}, points), ("ff", 1.56))
        self.assertEqual(rt.worst({"min": 1.55}, points[::-1]), ("ff", 1.56))
        self.assertEqual(rt.worst({"max": 80}, points), ("tt", 1.60))
        self.assertEqual(rt.worst({"max": 80}, points[::-1]), ("tt", 1.60))

    def test_a_value_outside_is_worse_than_one_inside(self):
        spec = {"min": 0.0}
        self.assertEqual(rt.worst(spec, [("tt", 0.2), ("ss", -0.1)]), ("ss", -0.1))

    def test_no_limit_gives_no_worst(self):
        self.assertIsNone(rt.worst({}, [("tt", 1.0)]))


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.spec = write(self.folder, "spec.toml", SPEC)
        self.sch = write(self.folder, "sch.csv",
                         "row,where,value,unit,netlist\n"
                         "gain,tt,-0.10,%,schematic\n"
                         "gain,ss,-0.50,%,schematic\n"
                         "gain,ff,0.20,%,schematic\n"
                         "swing,ff vdd=1.71,1.60,V,schematic\n"
                         "noise,tt,50,nV/rtHz,schematic\n"
                         "noise,ss,70,nV/rtHz,schematic\n"
                         "leak,ff,6.0,nA,schematic\n"
                         "later,tt,,%,schematic\n")
        self.ext = write(self.folder, "ext.csv",
                         "row,where,value,unit,netlist\n"
                         "gain,tt,-0.20,%,schematic\n"
                         "gain,ss sample 3,-0.70,%,schematic\n"
                         "swing,ff vdd=1.71,1.57,V,schematic\n"
                         "noise,tt,52,nV/rtHz,schematic\n"
                         "leak,ff,7.0,nA,schematic\n")

    def run_table(self):
        return rt.table(rt.read_rows([self.spec]), rt.read_values(self.sch), rt.read_values(self.ext))

    def test_known_rows(self):
        text = self.run_table()
        gain = row_of(text, "gain")
        self.assertEqual(gain[2], "-1 to 1 %")
        self.assertEqual(gain[3], "extracted")
        self.assertEqual(gain[4:7], ["-0.1 (tt)", "-0.2 (tt)", "-0.1"])
        # a sample on either side: the change is that of the margin
        self.assertEqual(gain[7:10], ["-0.5 (ss)", "-0.7 (ss sample 3)", "margin -0.2"])
        swing = row_of(text, "swing")
        self.assertEqual(swing[2], "1.55 V or more")
        self.assertEqual(swing[9], "-0.03")

    def test_sample_change_is_margin_change_of_either_sign(self):
        spec = {"min": -1.0, "max": 1.0}
        self.assertEqual(rt.change(spec, [("tt sample 1", -0.4)], [("tt sample 2", 0.3)]), "margin +0.1")
        self.assertEqual(rt.change(spec, [("tt sample 2", 0.3)], [("tt sample 1", -0.4)]), "margin -0.1")
        self.assertEqual(rt.change(spec, [("tt", 0.3)], [("tt", -0.4)]), "-0.7")

    def test_corners_outside_the_row_are_left_out(self):
        noise = row_of(self.run_table(), "noise")
        self.assertEqual(noise[7], "50 (tt)")  # ss is not a corner of the row

    def test_unlimited_row_shows_range_and_unbuilt_row_says_so(self):
        text = self.run_table()
        self.assertEqual(row_of(text, "leak")[2], "reported")
        self.assertEqual(row_of(text, "leak")[8], "7")
        self.assertEqual(row_of(text, "later")[4], "not built")

    def test_views_by_bench(self):
        rows = rt.read_rows([self.spec])
        text = rt.table(rows, rt.read_values(self.sch), rt.read_values(self.ext),
                        rt.parse_views(["noise=model", "gain=routed layout"]))
        self.assertEqual(row_of(text, "noise")[3], "model")
        self.assertEqual(row_of(text, "gain")[3], "routed layout")
        self.assertEqual(row_of(text, "swing")[3], "extracted")
        for garbled in (["noise"], ["=model"], ["noise="]):
            with self.assertRaises(rt.TableError):
                rt.parse_views(garbled)

    def test_missing_file_fails(self):
        with self.assertRaises(rt.TableError):
            rt.read_values(os.path.join(self.folder, "none.csv"))
        self.assertEqual(rt.main(["--spec", self.spec, "--schematic", self.sch,
                                  "--extracted", os.path.join(self.folder, "none.csv")]), 1)

    def test_several_values_files_join(self):
        other = write(self.folder, "other.csv", "row,where,value\nlater,tt,4.5\nlater,ss,-7.25\n")
        merged = rt.read_all_values([self.sch, other])
        self.assertEqual(merged["later"], [("tt", 4.5), ("ss", -7.25)])
        self.assertIn("gain", merged)
        self.assertEqual(rt.main(["--spec", self.spec, "--schematic", self.sch, other,
                                  "--extracted", self.ext, other]), 0)

    def test_row_in_two_values_files_fails(self):
        with self.assertRaises(rt.TableError):
            rt.read_all_values([self.sch, self.sch])
        self.assertEqual(rt.main(["--spec", self.spec, "--schematic", self.sch, self.sch,
                                  "--extracted", self.ext]), 1)

    def test_garbled_value_and_header_fail(self):
        bad = write(self.folder, "bad.csv", "row,where,value\ngain,tt,-0.1x\n")
        with self.assertRaises(rt.TableError):
            rt.read_values(bad)
        headless = write(self.folder, "headless.csv", "gain;tt;-0.1\n")
        with self.assertRaises(rt.TableError):
            rt.read_values(headless)
        nan = write(self.folder, "nan.csv", "row,where,value\ngain,tt,nan\n")
        with self.assertRaises(rt.TableError):
            rt.read_values(nan)

    def test_readme_markers(self):
        readme = write(self.folder, "README.md", f"head\n{rt.BEGIN}\nold\n{rt.END}\ntail\n")
        self.assertEqual(rt.main(["--spec", self.spec, "--schematic", self.sch,
                                  "--extracted", self.ext, "--readme", readme]), 0)
        text = read(readme)
        self.assertNotIn("old", text)
        self.assertTrue(text.startswith("head\n") and text.endswith("tail\n"))
        broken = write(self.folder, "broken.md", "no markers\n")
        self.assertEqual(rt.main(["--spec", self.spec, "--schematic", self.sch,
                                  "--extracted", self.ext, "--readme", broken]), 1)
        self.assertEqual(read(broken), "no markers\n")


if __name__ == "__main__":
    unittest.main()
