#!/usr/bin/env python3
# ==============================================================================
# test_crossings_table.py: known-answer tests of scripts/crossings_table.py
# ==============================================================================

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings_table as ct  # noqa: E402
from test_results_table import read, write  # noqa: E402

CORNERS = """
[[corner]]
name = "hot"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "cold"
process = "ff"
vdd = 1.71
temp = -20
res = "low"
cap = "low"
"""

SPEC = """
[[spec]]
name = "margin"
figure = "wakeup.ready_margin_us"
min = 0
unit = "us"

[[spec]]
name = "settle"
figure = "wakeup.settle_us"
max = 40
unit = "us"

[[spec]]
name = "hot_only"
figure = "wakeup.ready_margin_us"
min = 0
at = {temp = 85}

[[spec]]
name = "absent"
figure = "model.error_pct"
min = -15
max = 15
"""


class Crossings(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.corners = write(self.folder, "corners.toml", CORNERS)
        self.spec = write(self.folder, "spec.toml", SPEC)
        self.output = os.path.join(self.folder, "crossings.rst")

    def run_with(self, values_text, extra=()):
        values = write(self.folder, "values.csv", "row,where,value,unit,netlist\n" + values_text)
        return ct.main(["--corners", self.corners, "--part", "channel", self.spec, values,
                        "--command", "make crossings", "--output", self.output, *extra])

    def cells(self, text, row):
        lines = text.splitlines()
        start = lines.index(f"   * - {row}")
        return [line.split("- ", 1)[1] for line in lines[start + 1:start + 4]]

    def test_known_table_and_worst_of_settings_in_both_orders(self):
        first, second = "margin,hot,0.9\n", "margin,hot temp=85,0.3\n"
        for order in (first + second, second + first):
            self.assertEqual(self.run_with(order + "margin,cold,1.2\nsettle,hot,23.1\n"
                                           "hot_only,hot temp=85,0.2\n"), 0)
            text = read(self.output)
            self.assertEqual(self.cells(text, "margin"), ["0 us or more", "0.3", "1.2"])
            self.assertEqual(self.cells(text, "settle"), ["40 us or less", "23.1", "-"])
            self.assertNotIn("absent", text)
            self.assertEqual(self.cells(text, "hot_only"), ["0 or more", "0.2", "n/a"])
            self.assertIn("ss, 1.71 V, 85 C, R and C typical", text)
            self.assertIn("ff, 1.71 V, -20 C, R low, C low", text)
            self.assertIn("- none", text)

    def test_value_outside_is_marked_and_listed(self):
        self.assertEqual(self.run_with("margin,hot,-0.2\nmargin,cold,0.5\n"), 0)
        text = read(self.output)
        self.assertEqual(self.cells(text, "margin")[1], "-0.2 miss")
        self.assertIn("- channel: margin at hot: not yet mended", text)
        self.assertEqual(self.run_with("margin,hot,-0.2\n", ["--listed", "margin=limit set at tt"]), 0)
        self.assertIn("- channel: margin at hot: limit set at tt", read(self.output))
        self.assertEqual(self.run_with("margin,hot,-0.2\n", ["--listed", "margin"]), 1)

    def test_missing_and_garbled_inputs_fail(self):
        self.assertEqual(ct.main(["--corners", self.corners, "--part", "channel", self.spec,
                                  os.path.join(self.folder, "none.csv"), "--command", "x",
                                  "--output", self.output]), 1)
        self.assertFalse(os.path.exists(self.output))
        self.assertEqual(self.run_with("margin,hot,fast\n"), 1)
        self.assertEqual(self.run_with("absent2,hot,1\n"), 1)  # no row of the table has a value
        write(self.folder, "corners.toml", "[corner\n")
        self.assertEqual(self.run_with("margin,hot,1\n"), 1)


if __name__ == "__main__":
    unittest.main()
