#!/usr/bin/env python3
# ==============================================================================
# test_noise_bands.py: known-answer tests of the sampled noise figures
# ==============================================================================

import array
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
LOW_GRID = GRID[:47]                                          # 0.1 to 20 Hz, no image below 40 Hz
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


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


def turned(f):
    return math.sin(math.pi * f / 100) ** 2


def kept(f):
    return math.cos(math.pi * f / 100) ** 2


def sine_band(low, high):
    """Integral of sin^2(pi f / 100) from low to high."""
    return (high - low) / 2 - 100 / (4 * math.pi) * (math.sin(2 * math.pi * high / 100) - math.sin(2 * math.pi * low / 100))


def cosine_integral(x):
    """Ci(x) by its series, for x below a few units."""
    total, term, n = 0.5772156649015329 + math.log(x), 1.0, 1
    while abs(term) > 1e-18:
        term = (-x * x) ** n / (2 * n * math.factorial(2 * n))
        total += term
        n += 1
    return total


def sine_flicker(low, high):
    """Integral of sin^2(pi f / 100) / f from low to high."""
    c = 2 * math.pi / 100
    return 0.5 * (math.log(high / low) - cosine_integral(c * high) + cosine_integral(c * low))


def write_spectrum(folder, rows, header="frequency inoise_spectrum onoise_spectrum"):
    folder = os.path.join(RUNS, folder)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, noise_bands.SPECTRUM_FILE), "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")
    return folder


SCHEMATIC_CELL = f"""* wb_mdoa as drawn, cut down
.subckt wb_mdoa AVDD VSS P1 N1 P2 N2 OUT NBIAS PCAS
xp1      DP  P1     TAIL1 TAIL1 {NFET} w=88  l=8   $ 704 um2
xn1      DN  N1     TAIL1 TAIL1 {NFET} w=88  l=8   $ matches xp1
xp2      DP  P2     TAIL2 TAIL2 {NFET} w=88  l=8
xn2      DN  N2     TAIL2 TAIL2 {NFET} w=88  l=8
xtail1   TAIL1 NBIAS VSS  VSS   {NFET} w=46  l=0.9
xmirror1 DP  MIRROR AVDD  AVDD  {PFET} w=240 l=5
xmirror2 DN  MIRROR AVDD  AVDD  {PFET} w=240
+ l=5
xcas1    MIRROR PCAS DP   AVDD  {PFET} w=60  l=1
xzero    ZERO OUT VSS sky130_fd_pr__res_high_po w=1.41 l=28
.ends wb_mdoa
"""

EXTRACTED_CELL = f"""* NGSPICE file created from wb_mdoa.ext - technology: sky130A
.subckt wb_mdoa AVDD VSS P1 N1 P2 N2 OUT NBIAS PCAS
X0 a_120_40# P1 TAIL1 TAIL1 {NFET} ad=3.19 pd=22.29 as=3.19 ps=22.29 w=22 l=8
X1 TAIL1 N1 a_120_80# TAIL1 {NFET} ad=3.19 pd=22.29 as=3.19 ps=22.29 w=22 l=8
X2 TAIL1 TAIL1 TAIL1 TAIL1 {NFET} ad=3.19 pd=22.29 as=0 ps=0 w=22 l=8
X3 TAIL1 NBIAS VSS VSS {NFET} ad=6.9 pd=46.3 as=6.9 ps=46.3 w=46 l=0.9
X4 a_120_40# MIRROR AVDD AVDD {PFET} ad=3.48 pd=24.29
+ as=3.48 ps=24.29 w=24 l=5
X5 a_120_80# MIRROR AVDD AVDD {PFET} ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=5
X6 MIRROR PCAS a_120_40# AVDD {PFET} ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=1
X7 OUT ZERO VSS sky130_fd_pr__res_high_po_1p41 l=28
C0 MIRROR VSS 12.8f $ **FLOATING
.ends
"""

SCHEMATIC_DEVICES = ([("xp1", NFET), ("xn1", NFET), ("xp2", NFET), ("xn2", NFET), ("xmirror1", PFET),
                      ("xmirror2", PFET)], [("xtail1", NFET), ("xcas1", PFET)], "xzero")
EXTRACTED_DEVICES = ([("x0", NFET), ("x1", NFET), ("x2", NFET), ("x4", PFET), ("x5", PFET)],
                     [("x3", NFET), ("x6", PFET)], "x7")

DECK = """* run at tt, 1.8 V, 25 C
.include /opt/pdk/sky130A/libs.tech/combined/models_fet.spice
.include cells.spice
.subckt wb_channel AVDD VSS INP INN OUT
xa AVDD VSS INP INN VCM YB YA NBIAS PCAS wb_mdoa
xb AVDD VSS INN INP FB  YB YB NBIAS PCAS wb_mdoa
rfb YA FB 10k
.ends wb_channel
vavdd avdd 0 1.8
xdut avdd 0 inp inn out wb_channel
rload out 0 100k
.control
set num_threads=1
noise v(out) vdiff dec 20 0.1 100meg 1
.endc
.end
"""


def first_power(f):
    return 1e-10 / f + 1e-14


def other_power(f):
    return 1e-15 * (1 + f / 1e4)


def write_raw(path, vectors, names=None):
    names = names or list(vectors)
    points = len(vectors["frequency"])
    lines = ["Title: * run at tt, 1.8 v, 25 c", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    values = array.array("d", [vectors[name][point] for point in range(points) for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(values.tobytes())


def write_run(folder, cell=SCHEMATIC_CELL, devices=SCHEMATIC_DEVICES, first=first_power, other=other_power,
              drop=(), add=()):
    """A run folder: deck, cells, spectrum and device noise with first(f) from the op-amps' first stages."""
    folder = os.path.join(RUNS, folder)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cell)

    # each op-amp's first stage holds half of first(f), every other source a share of other(f)
    stage, rest, resistor = devices
    shares = 2 * len(rest) + 4
    vectors = {"frequency": GRID}
    for opamp in ("xa", "xb"):
        for name, model in stage:
            vector = f"onoise.m.xdut.{opamp}.{name}.m{model}"
            vectors[vector] = [math.sqrt(first(f) / (2 * len(stage))) for f in GRID]
            vectors[vector + ".id"] = vectors[vector]
        for name, model in rest:
            vector = f"onoise.m.xdut.{opamp}.{name}.m{model}"
            vectors[vector] = [math.sqrt(other(f) / shares) for f in GRID]
            vectors[vector + ".1overf"] = vectors[vector]
        vectors[f"onoise_r.xdut.{opamp}.{resistor}.rbody"] = [math.sqrt(other(f) / shares) for f in GRID]
    vectors["onoise_r.xdut.rfb"] = [math.sqrt(other(f) / shares) for f in GRID]
    vectors["onoise_rload"] = vectors["onoise_r.xdut.rfb"]
    vectors["onoise_rload_thermal"] = vectors["onoise_rload"]
    vectors["onoise_spectrum"] = [math.sqrt(first(f) + other(f)) for f in GRID]
    vectors["inoise_spectrum"] = [value / 100 for value in vectors["onoise_spectrum"]]
    for vector, values in add:
        vectors[vector] = values
    kept_names = [name for name in vectors if not any(part in name for part in drop)]
    write_raw(os.path.join(folder, noise_bands.DEVICES_FILE), vectors, kept_names)

    with open(os.path.join(folder, noise_bands.SPECTRUM_FILE), "w") as handle:
        handle.write("frequency inoise_spectrum onoise_spectrum\n")
        for row in zip(GRID, vectors["inoise_spectrum"], vectors["onoise_spectrum"]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return folder


def write_schematic(name, text=SCHEMATIC_CELL):
    os.makedirs(RUNS, exist_ok=True)
    path = os.path.join(RUNS, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def group(folder, schematic=None):
    """First-stage power and devices found, as the script finds them."""
    schematic = schematic or write_schematic("schematic.spice")
    vectors = noise_bands.read_raw(os.path.join(folder, noise_bands.DEVICES_FILE))
    netlist = noise_bands.Netlist(os.path.join(folder, "run.sp"))
    onoise = [math.sqrt(first_power(f) + other_power(f)) for f in GRID]
    return noise_bands.first_stage_power(vectors, netlist, noise_bands.first_stage_keys(schematic), GRID, onoise)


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

    def test_weighted_band_outside_spectrum_fails(self):
        with self.assertRaises(DataError):
            white(1e-16).weighted(0.01, 10, lambda f: 1.0)
        with self.assertRaises(DataError):
            white(1e-16).weighted(10, 2e6, lambda f: 1.0)

    def test_weighted_white_band(self):
        self.assertAlmostEqual(white(1e-16).weighted(0.1, 10, turned) / (1e-16 * sine_band(0.1, 10)), 1.0, places=9)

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
        # white at the output, 1e-12 V^2/Hz, four fifths of it from the first
        # stages; chopping leaves white noise as it is
        folder = write_run("good", first=lambda f: 0.8e-12, other=lambda f: 0.2e-12)
        code, output = run_script(folder, "--top", str(TOP), "--schematic", write_schematic("schematic.spice"))
        self.assertEqual(code, 0, output)
        self.assertRegex(output, r"(?m)^sample_uv = (9\.9999|10\.0000)$")
        self.assertRegex(output, r"(?m)^lf_uv = 4\.4497$")
        self.assertRegex(output, r"(?m)^lf_chopped_uv = 4\.4497$")
        self.assertIn("xdut.xa 6, xdut.xb 6", output)

    def test_script_fails_without_device_noise(self):
        schematic = write_schematic("schematic.spice")
        for name, missing in (("no_devices", noise_bands.DEVICES_FILE), ("no_deck", "run.sp")):
            folder = write_run(name)
            os.remove(os.path.join(folder, missing))
            code, output = run_script(folder, "--top", str(TOP), "--schematic", schematic)
            self.assertNotEqual(code, 0, output)
            self.assertIn(missing, output)
            self.assertNotIn("lf_chopped_uv =", output)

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



# ------------------------------------------------------------------------------
# Chopped weighting
# ------------------------------------------------------------------------------

def chopped_uv(frequency, first, other):
    """lf_chopped_uv at gain 100 for first-stage and other output power densities."""
    onoise = [math.sqrt(a + b) for a, b in zip(first, other)]
    return noise_bands.chopped(frequency, onoise, first, 100.0)["lf_chopped_uv"]


class Weighting(unittest.TestCase):

    def test_white_in_band(self):
        # a white 1e-12 V^2/Hz at the output up to 20 Hz has no image, so the
        # first stage alone gives the sine weight's integral and the rest the
        # cosine's; at gain 100 that is 1e-16 V^2/Hz at the input
        level = [1e-12] * len(LOW_GRID)
        faint = [1e-12 * 1e-9] * len(LOW_GRID)
        turned_power = 1e-16 * sine_band(0.1, 10)
        kept_power = 1e-16 * (9.9 - sine_band(0.1, 10))
        self.assertAlmostEqual(chopped_uv(LOW_GRID, level, faint) / (math.sqrt(turned_power) * 1e6), 1.0, places=6)
        self.assertAlmostEqual(chopped_uv(LOW_GRID, faint, level) / (math.sqrt(kept_power) * 1e6), 1.0, places=6)

    def test_flicker_in_band(self):
        # K/f from the first stage alone, and from the rest alone
        level = [1e-10 / f for f in LOW_GRID]
        faint = [1e-19 / f for f in LOW_GRID]
        turned_power = 1e-14 * sine_flicker(0.1, 10)
        kept_power = 1e-14 * (math.log(100) - sine_flicker(0.1, 10))
        self.assertAlmostEqual(chopped_uv(LOW_GRID, level, faint) / (math.sqrt(turned_power) * 1e6), 1.0, places=6)
        self.assertAlmostEqual(chopped_uv(LOW_GRID, faint, level) / (math.sqrt(kept_power) * 1e6), 1.0, places=6)

    def test_white_folded_in_pairs(self):
        # Averages of pairs are samples at 50 Hz, and the weights trade places
        # at odd multiples of 50 Hz. Up to 1 MHz the band and 19,999 whole image
        # pairs and the lower half of the last add up to 20,000 x 9.9 Hz with
        # either weight, as for lf_uv, so chopping leaves white noise as it is.
        level = [1e-12] * len(GRID)
        faint = [1e-21] * len(GRID)
        expected = math.sqrt(1e-16 * 9.9 * 20000) * 1e6
        self.assertAlmostEqual(chopped_uv(GRID, level, faint) / expected, 1.0, places=6)
        self.assertAlmostEqual(chopped_uv(GRID, faint, level) / expected, 1.0, places=6)

    def test_far_images_match_one_by_one(self):
        spectrum = noise_bands.Spectrum(GRID, [1e-14 / f + 1e-16 / (1 + (f / 1e4) ** 2) for f in GRID])
        for weight in (turned, kept):
            expected = spectrum.weighted(0.1, 10, weight) + sum(
                spectrum.weighted(a, b, weight) for a, b in noise_bands.image_bands((0.1, 10), 50, TOP, 1))
            found = noise_bands.band_power(spectrum, (0.1, 10), 50, weight, 2)
            self.assertAlmostEqual(found / expected, 1.0, places=6)

    def test_weight_one_is_lf(self):
        # with weight one and images at the burst rate the sum is lf_uv's
        for density in ([1e-16] * len(GRID), [1e-14 / f + 1e-16 for f in GRID]):
            spectrum = noise_bands.Spectrum(GRID, density)
            expected = spectrum.power(0.1, 10) + noise_bands.images(spectrum, (0.1, 10), 100)
            self.assertAlmostEqual(noise_bands.band_power(spectrum, (0.1, 10), 100) / expected, 1.0, places=7)

    def test_without_chopping_pairs_are_averaged(self):
        # a first stage too faint to count leaves the average of unchopped pairs
        first = [1e-24 / f for f in GRID]
        other = [1e-10 / f + 1e-14 for f in GRID]
        onoise = [math.sqrt(a + b) for a, b in zip(first, other)]
        found = noise_bands.chopped(GRID, onoise, first, 100.0)
        self.assertAlmostEqual(found["lf_chopped_uv"] / found["averaged_uv"], 1.0, places=9)
        spectrum = noise_bands.Spectrum(GRID, [value / 1e4 for value in other])
        averaged = noise_bands.band_power(spectrum, (0.1, 10), 50, kept, 2)
        self.assertAlmostEqual(found["averaged_uv"] / (math.sqrt(averaged) * 1e6), 1.0, places=6)

    def test_flicker_near_half_the_rate(self):
        # Up to 63 Hz the band has one image pair, 40 to 49.9 and 50.1 to 60 Hz,
        # where the sine weight is near one, so K/f of the first stage folds in
        # from there.
        grid = GRID[:57]
        level = [1e-10 / f for f in grid]
        faint = [1e-19 / f for f in grid]
        expected = 1e-14 * (sine_flicker(0.1, 10) + sine_flicker(40, 49.9) + sine_flicker(50.1, 60))
        self.assertAlmostEqual(chopped_uv(grid, level, faint) / (math.sqrt(expected) * 1e6), 1.0, places=6)

    def test_weight_must_repeat(self):
        with self.assertRaises(DataError):
            noise_bands.band_power(white(1e-16), (0.1, 10), 50, turned, 3)
        with self.assertRaises(DataError):
            noise_bands.band_power(white(1e-16), (0.1, 30), 50, turned, 2)


# ------------------------------------------------------------------------------
# First-stage devices
# ------------------------------------------------------------------------------

class Devices(unittest.TestCase):

    def assertFirstStage(self, stage):
        for f, found in zip(GRID, stage):
            self.assertAlmostEqual(found / first_power(f), 1.0, places=9)

    def test_project_schematic(self):
        keys = noise_bands.first_stage_keys()
        self.assertEqual(sorted(model for model, _ in keys), [NFET, PFET])

    def test_schematic_names(self):
        stage, found = group(write_run("schematic"))
        self.assertFirstStage(stage)
        self.assertEqual(found, {opamp: {(NFET, "8"): 4, (PFET, "5"): 2} for opamp in ("xdut.xa", "xdut.xb")})

    def test_extracted_names(self):
        # renumbered and split into fingers, one a dummy
        stage, found = group(write_run("extracted", EXTRACTED_CELL, EXTRACTED_DEVICES))
        self.assertFirstStage(stage)
        self.assertEqual(found, {opamp: {(NFET, "8"): 3, (PFET, "5"): 2} for opamp in ("xdut.xa", "xdut.xb")})

    def test_missing_group_fails(self):
        folder = write_run("no_mirror", drop=("xdut.xb.xmirror",))
        with self.assertRaisesRegex(DataError, r"xdut\.xb: no .*pfet_01v8 of l=5"):
            group(folder)

    def test_no_first_stage_fails(self):
        folder = write_run("no_stage", drop=("xp", "xn", "xmirror"))
        with self.assertRaisesRegex(DataError, "xdut.xa: no"):
            group(folder)

    def test_bad_variable_line_fails(self):
        folder = write_run("bad_line")
        path = os.path.join(folder, noise_bands.DEVICES_FILE)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data.replace(b"\t3\t", b"\tthree ", 1))
        with self.assertRaisesRegex(DataError, r"noise_devices\.raw:\d+: .* is not variable 3"):
            group(folder)

    def test_garbled_raw_fails(self):
        folder = write_run("garbled")
        path = os.path.join(folder, noise_bands.DEVICES_FILE)
        with open(path, "rb") as handle:
            data = handle.read()
        cases = {"truncated": (data[:-8], "values, expected"),
                 "ascii": (data.replace(b"Binary:", b"Values:"), "not a binary raw file"),
                 "complex": (data.replace(b"Flags: real", b"Flags: complex"), "not real"),
                 "header": (data.replace(b"Plotname: ", b"Plotname "), "not a header line")}
        for name, (text, message) in cases.items():
            with open(path, "wb") as handle:
                handle.write(text)
            with self.assertRaisesRegex(DataError, message, msg=name):
                group(folder)
        os.remove(path)
        with self.assertRaisesRegex(DataError, "noise_devices.raw"):
            group(folder)

    def test_device_outside_the_deck_fails(self):
        folder = write_run("stranger", add=[(f"onoise.m.xdut.xc.xp1.m{NFET}", [1e-20] * len(GRID))])
        with self.assertRaisesRegex(DataError, "no instance xc"):
            group(folder)

    def test_totals_must_add_up(self):
        # a generator counted as a device, or a device missing, moves the sum
        folder = write_run("extra", add=[("onoise_rstray", [math.sqrt(0.1 * first_power(f)) for f in GRID])])
        with self.assertRaisesRegex(DataError, "device totals hold"):
            group(folder)

    def test_other_run_fails(self):
        folder = write_run("other_run")
        vectors = noise_bands.read_raw(os.path.join(folder, noise_bands.DEVICES_FILE))
        netlist = noise_bands.Netlist(os.path.join(folder, "run.sp"))
        keys = noise_bands.first_stage_keys(write_schematic("schematic.spice"))
        onoise = [2 * math.sqrt(first_power(f) + other_power(f)) for f in GRID]
        with self.assertRaisesRegex(DataError, "not of the same run"):
            noise_bands.first_stage_power(vectors, netlist, keys, GRID, onoise)

    def test_schematic_must_tell_the_stage_apart(self):
        folder = write_run("ambiguous")
        tail_like_pair = SCHEMATIC_CELL.replace("w=46  l=0.9", "w=46  l=8")
        with self.assertRaisesRegex(DataError, "xtail1 has the type and length of the first stage"):
            group(folder, write_schematic("ambiguous.spice", tail_like_pair))
        no_mirror = SCHEMATIC_CELL.replace("xmirror2", "xmirror3")
        with self.assertRaisesRegex(DataError, "no device xmirror2"):
            group(folder, write_schematic("no_mirror.spice", no_mirror))


if __name__ == "__main__":
    unittest.main()
