#!/usr/bin/env python3
# ==============================================================================
# test_check_string.py: tests of the string check on synthetic layouts
# ==============================================================================

import os
import re
import subprocess
import sys
import unittest

HERE  = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.normpath(os.path.join(HERE, "..", ".."))
CHECK = os.path.join(HERE, "check_string.py")
CASES = os.path.join(ROOT, "build", "layout_cases", "string")

sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "layout"))

import make_string_cases as cases  # noqa: E402

CENTROID = re.compile(r"^centroid (units 2-10|string)\s.*dx\s+([+-][\d.]+)\s+dy\s+([+-][\d.]+) um\s+"
                      r"limit ([\d.]+) ([\d.]+) um\s+(PASS|FAIL)$")
LINK     = re.compile(r"^link\s+(VCM|unit 1 to where the gates take T1)\D.*?:\s+([\d.]+) ohm")
LINKS    = re.compile(r"^links\s+in series with unit 1:\s+([\d.]+) ohm\s+limit ([\d.]+) ohm\s+(PASS|FAIL)$")

# met1 and via1 of the kit's high-end corner, as the check takes them from
# sky130A.tech, worked out here by hand
MET1_OHM_SQ = 0.145
VIA1_OHM    = 15.0


def run_check(path, *options):
    result = subprocess.run([sys.executable, CHECK, path] + list(options), stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, universal_newlines=True, timeout=300)
    return result.returncode, result.stdout


def parse(output):
    figures = {"centroid": {}, "link": {}, "links": None}
    for line in output.splitlines():
        match = CENTROID.match(line)
        if match:
            group, dx, dy, limit_x, limit_y, verdict = match.groups()
            figures["centroid"][group] = (float(dx), float(dy), float(limit_x), float(limit_y), verdict)
        match = LINK.match(line)
        if match:
            figures["link"]["VCM" if match.group(1) == "VCM" else "T1"] = float(match.group(2))
        match = LINKS.match(line)
        if match:
            figures["links"] = (float(match.group(1)), float(match.group(2)), match.group(3))
    return figures


class StringCheck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.paths = cases.write_cases(CASES)
        cls.results = {}

    def check(self, case, *options):
        key = (case,) + options
        if key not in self.results:
            self.results[key] = run_check(self.paths.get(case, case), *options)
        return self.results[key]

    def figures(self, case, code):
        found, output = self.check(case)
        self.assertEqual(found, code, output)
        self.assertIn("string PASS" if code == 0 else "string FAIL", output)
        return parse(output)

    # --------------------------------------------------------------------------
    # A good string
    # --------------------------------------------------------------------------

    def test_good(self):
        figures = self.figures("good", 0)
        self.assertEqual(figures["centroid"]["units 2-10"], (0.0, 0.0, 0.01, 0.01, "PASS"))
        # unit 1 sits half a pitch left of the fifty units' centroid, which
        # the limit of half a pitch (plus 10 nm) allows
        dx, dy, limit_x, limit_y, verdict = figures["centroid"]["string"]
        self.assertAlmostEqual(dx, cases.PITCH / 2, places=3)
        self.assertEqual((dy, verdict), (0.0, "PASS"))
        self.assertAlmostEqual(limit_x, cases.PITCH / 2 + 0.01, places=3)
        # the VCM label is on unit 1's contacts, and the gates' long branch
        # off unit 1 carries no current
        self.assertEqual(figures["link"], {"VCM": 0.0, "T1": 0.0})
        self.assertEqual(figures["links"], (0.0, 2.0, "PASS"))

    # --------------------------------------------------------------------------
    # Centroids
    # --------------------------------------------------------------------------

    def test_moved_unit(self):
        # unit 3 trades places with unit 11, from slot 24 to slot 1
        figures = self.figures("moved", 1)
        places = cases.slots("good")
        dx, dy, _, _, verdict = figures["centroid"]["units 2-10"]
        self.assertEqual(verdict, "FAIL")
        self.assertAlmostEqual(dx, (places[11] - places[3]) * cases.PITCH / 9, places=3)
        self.assertEqual(dy, 0.0)
        # the fifty units hold the same places, so the string's centroid stays
        self.assertEqual(figures["centroid"]["string"][4], "PASS")
        self.assertEqual(figures["links"][2], "PASS")

    # --------------------------------------------------------------------------
    # Links in series with unit 1
    # --------------------------------------------------------------------------

    def test_long_thin_vcm_link(self):
        # 40 um of met1 0.5 um wide: 80 squares, 11.6 ohm, less the quarter
        # of a square between the label and the strap's end
        figures = self.figures("long_link", 1)
        expected = cases.LONG[0] / cases.LONG[1] * MET1_OHM_SQ
        self.assertAlmostEqual(figures["link"]["VCM"] / expected, 1.0, delta=0.01)
        self.assertEqual(figures["links"][2], "FAIL")
        self.assertEqual(figures["centroid"]["units 2-10"][4], "PASS")

    def test_pin_over_two_vias(self):
        # two via1 cuts in parallel, 7.5 ohm, and a little of the met2 pad
        figures = self.figures("vias", 1)
        self.assertAlmostEqual(figures["link"]["VCM"] / (VIA1_OHM / 2), 1.0, delta=0.01)
        self.assertEqual(figures["links"][2], "FAIL")

    def test_t1_taken_beyond_the_strap(self):
        # the gates take T1 at unit 2, so the whole strap from unit 1 is in
        # series with it: 20 um between the heads and 0.115 um of each head
        # beyond its contacts, 0.4 um wide, is 50.6 squares or 7.33 ohm; the
        # current spreading from the contact rows adds under 1 %
        figures = self.figures("t1_far", 1)
        length = cases.GAP + 2 * (cases.METAL[0] - cases.FOOT[0])
        expected = length / cases.STRAP * MET1_OHM_SQ
        self.assertAlmostEqual(figures["link"]["T1"] / expected, 1.0, delta=0.02)
        self.assertEqual(figures["link"]["VCM"], 0.0)
        self.assertEqual(figures["links"][2], "FAIL")

    # --------------------------------------------------------------------------
    # Strings and inputs that cannot be checked
    # --------------------------------------------------------------------------

    def assert_error(self, case, message, *options):
        code, output = self.check(case, *options)
        self.assertEqual(code, 2, output)
        self.assertIn(message, output)
        self.assertIn("string FAIL", output)
        self.assertNotIn("PASS", output)

    def test_tap_on_the_wrong_unit(self):
        self.assert_error("tap_11", "the nets that reach the range gates follow units 1, 11, not 1 and 10")

    def test_missing_pin(self):
        self.assert_error("no_vcm", "no label VCM")

    def test_missing_file(self):
        self.assert_error(os.path.join(CASES, "absent.gds"), "no layout file")

    def test_missing_top_cell(self):
        self.assert_error("good", "no cell wb_nothing", "--top", "wb_nothing")

    def test_not_gds(self):
        self.assert_error("not_gds", "is not a GDS file")

    def test_truncated_gds(self):
        self.assert_error("truncated", "cannot read")


if __name__ == "__main__":
    unittest.main()
