#!/usr/bin/env python3
# ==============================================================================
# test_plot_layout.py: tests of the layout picture on a synthetic cell
# ==============================================================================

import os
import struct
import subprocess
import sys
import unittest

HERE   = os.path.dirname(os.path.abspath(__file__))
ROOT   = os.path.normpath(os.path.join(HERE, "..", ".."))
PLOT   = os.path.join(ROOT, "scripts", "layout", "plot_layout.py")
CASES  = os.path.join(ROOT, "build", "layout_cases")

sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "layout"))

import make_cases  # noqa: E402


def plot(gds, output, *options):
    result = subprocess.run([sys.executable, PLOT, gds, "--output", output] + list(options),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True, timeout=300)
    return result.returncode, result.stdout


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        return None
    return struct.unpack(">II", head[16:24])


class LayoutPicture(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.paths = make_cases.write_cases(CASES)

    def test_picture_size_and_repeat(self):
        pictures = [os.path.join(CASES, "picture_%d.png" % run) for run in (1, 2)]
        for picture in pictures:
            if os.path.exists(picture):
                os.remove(picture)
            code, output = plot(self.paths["good_hier"], picture)
            self.assertEqual(code, 0, output)

        width, height = png_size(pictures[0])
        self.assertEqual(width, 800)
        self.assertTrue(100 < height < 400, height)
        self.assertLess(os.path.getsize(pictures[0]), 200000)
        with open(pictures[0], "rb") as first, open(pictures[1], "rb") as second:
            self.assertEqual(first.read(), second.read())

    def test_long_side_follows_size(self):
        picture = os.path.join(CASES, "picture_small.png")
        code, output = plot(self.paths["good"], picture, "--size", "400")
        self.assertEqual(code, 0, output)
        self.assertEqual(png_size(picture)[0], 400)

    def test_missing_cell(self):
        code, output = plot(self.paths["good"], os.path.join(CASES, "none.png"), "--top", "wb_nothing")
        self.assertNotEqual(code, 0)
        self.assertIn("no cell wb_nothing", output)

    def test_unreadable_input(self):
        for case in ("not_gds", "truncated"):
            code, output = plot(self.paths[case], os.path.join(CASES, "none.png"))
            self.assertNotEqual(code, 0, case)
            self.assertIn("cannot read", output)

    def test_missing_file(self):
        code, output = plot(os.path.join(CASES, "absent.gds"), os.path.join(CASES, "none.png"))
        self.assertNotEqual(code, 0)
        self.assertIn("no layout file", output)


if __name__ == "__main__":
    unittest.main()
