#!/usr/bin/env python3
# ==============================================================================
# test_noise_bands.py: known-answer tests of the sampled noise figures
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
RUNS = os.path.join(ROOT, "build", "tests", "noise_bands")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import noise_bands  # noqa: E402
from datasheet_plots import DataError  # noqa: E402

GRID = [0.1 * 10 ** (index / 20) for index in range(141)]   # 0.1 Hz to 1 MHz, 20 a decade
TOP = GRID[-1]


def white(level):
    return noise_bands.Spectrum(GRID, [level] * len(GRID))


def flicker(k):
    return noise_bands.Spectrum(GRID, [k / f for f in GRID])


def flicker_images(k, band, rate):
    """Images of K/f, each integrated in closed form."""
    low, high = band
    total, n = 0.0, 1
    while n * rate - high <= TOP:
        total += k * math.log((n * rate - low) / (n * rate - high))
        if n * rate + high <= TOP:
            total += k * math.log((n * rate + high) / (n * rate + low))
        n += 1
    return total


def write_spectrum(folder, rows, header="frequency inoise_spectrum onoise_spectrum"):
    folder = os.path.join(RUNS, folder)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, noise_bands.SPECTRUM_FILE), "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")
    return folder


def run_script(folder, *options):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_bands.py"), folder, *options],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

class Integration(unittest.TestCase):

    def test_white_band(self):
        # 10 nV/rtHz over 9.9 Hz
        self.assertAlmostEqual(white(1e-16).power(0.1, 10) / 9.9e-16, 1.0, places=9)

    def test_flicker_band(self):
        # K ln(100) for K/f between 0.1 and 10 Hz
        self.assertAlmostEqual(flicker(1e-12).power(0.1, 10) / (1e-12 * math.log(100)), 1.0, places=9)

    def test_band_between_grid_points(self):
        spectrum = flicker(1e-12)
        self.assertAlmostEqual(spectrum.power(0.15, 7.3) / (1e-12 * math.log(7.3 / 0.15)), 1.0, places=9)

    def test_swapped_band_fails(self):
        with self.assertRaises(DataError):
            white(1e-16).power(10, 0.1)

    def test_band_outside_spectrum_fails(self):
        with self.assertRaises(DataError):
            white(1e-16).power(0.01, 10)
        with self.assertRaises(DataError):
            white(1e-16).power(10, 2e6)

    def test_bad_spectra_fail(self):
        for frequency, density in (([1.0], [1e-16]), ([1.0, 1.0], [1e-16, 1e-16]), ([2.0, 1.0], [1e-16, 1e-16]),
                                   ([1.0, 2.0], [1e-16, 0.0]), ([1.0, 2.0], [1e-16, float("nan")]),
                                   ([1.0, 2.0], [1e-16])):
            with self.assertRaises(DataError):
                noise_bands.Spectrum(frequency, density)


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

class Folding(unittest.TestCase):

    def test_white_images(self):
        # every image pair adds 2 x 9.9 Hz of the level; 9,999 whole pairs
        # below 1 MHz, and the lower half of the last one
        expected = 1e-16 * 9.9 * (2 * 9999 + 1)
        found = noise_bands.images(white(1e-16), (0.1, 10), 100)
        self.assertAlmostEqual(found / expected, 1.0, places=6)

    def test_flicker_images(self):
        found = noise_bands.images(flicker(1e-12), (0.1, 10), 100)
        self.assertAlmostEqual(found / flicker_images(1e-12, (0.1, 10), 100), 1.0, places=6)

    def test_rate_matters(self):
        # half the rate folds twice the white power into the same band
        slow = noise_bands.images(white(1e-16), (0.1, 10), 50)
        fast = noise_bands.images(white(1e-16), (0.1, 10), 100)
        self.assertAlmostEqual(slow / fast, 2.0, places=3)

    def test_band_beyond_half_rate_fails(self):
        with self.assertRaises(DataError):
            noise_bands.images(white(1e-16), (0.1, 60), 100)
        with self.assertRaises(DataError):
            noise_bands.images(white(1e-16), (10, 0.1), 100)


# ------------------------------------------------------------------------------
# Figures and the script
# ------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_white_figures(self):
        # 10 nV/rtHz at the input, gain 100: 10 uV over 1 MHz, and the low band
        # holds its own 9.9 Hz plus the images
        inoise = [1e-8] * len(GRID)
        onoise = [1e-6] * len(GRID)
        found = noise_bands.figures(GRID, inoise, onoise, top=TOP)
        self.assertAlmostEqual(found["gain"], 100.0, places=6)
        self.assertAlmostEqual(found["sample_uv"], math.sqrt(1e-16 * (TOP - 0.1)) * 1e6, places=6)
        low = 1e-16 * 9.9 * (1 + 2 * 9999 + 1)
        self.assertAlmostEqual(found["lf_uv"], math.sqrt(low) * 1e6, places=5)

    def test_gain_from_in_band(self):
        # Above 10 kHz the gain falls as 1/f while the output density falls as
        # 1/sqrt(f), so the input density grows. The figures follow the output
        # over the in-band gain, not the input density.
        onoise = [1e-6 * min(1.0, math.sqrt(1e4 / f)) for f in GRID]
        inoise = [out / (100 * min(1.0, 1e4 / f)) for out, f in zip(onoise, GRID)]
        found = noise_bands.figures(GRID, inoise, onoise, top=TOP)
        self.assertAlmostEqual(found["gain"], 100.0, places=6)
        expected = 1e-16 * ((1e4 - 0.1) + 1e4 * math.log(TOP / 1e4))
        self.assertAlmostEqual(found["sample_uv"] / (math.sqrt(expected) * 1e6), 1.0, places=6)

    def test_script_prints_figures(self):
        rows = [(f, 1e-8, 1e-6) for f in GRID]
        code, output = run_script(write_spectrum("good", rows), "--top", str(TOP))
        self.assertEqual(code, 0, output)
        self.assertRegex(output, r"(?m)^sample_uv = (9\.9999|10\.0000)$")
        self.assertRegex(output, r"(?m)^lf_uv = 4\.4497$")

    def test_script_needs_the_whole_band(self):
        # the default band reaches 100 MHz, which a 1 MHz spectrum does not
        code, output = run_script(write_spectrum("short_band", [(f, 1e-8, 1e-6) for f in GRID]))
        self.assertNotEqual(code, 0, output)
        self.assertIn("outside the spectrum", output)

    def test_script_fails_on_bad_input(self):
        good = [(f, 1e-8, 1e-6) for f in GRID]
        cases = {
            "missing": None,
            "header": (good, "frequency onoise_spectrum inoise_spectrum"),
            "word": ([good[0], (GRID[1], "x", 1e-6)] + good[2:], None),
            "short": ([good[0], (GRID[1], 1e-8)] + good[2:], None),
            "narrow": ([row for row in good if row[0] < 5], None),
            "zero": ([(f, 0.0, 1e-6) for f in GRID], None),
        }
        for name, case in cases.items():
            if case is None:
                folder = os.path.join(RUNS, name)
                shutil.rmtree(folder, ignore_errors=True)
                os.makedirs(folder)
            else:
                rows, header = case
                folder = write_spectrum(name, rows, header or "frequency inoise_spectrum onoise_spectrum")
            code, output = run_script(folder, "--top", str(TOP))
            self.assertNotEqual(code, 0, f"{name}: {output}")
            self.assertIn("noise_bands.py:", output, name)


if __name__ == "__main__":
    unittest.main()
