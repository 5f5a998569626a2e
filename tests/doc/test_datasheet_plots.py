#!/usr/bin/env python3
# ==============================================================================
# test_datasheet_plots.py: known-answer tests of the datasheet curve readers
# ==============================================================================

import math
import os
import shutil
import sys
import tempfile
import unittest

HERE  = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.abspath(os.path.join(HERE, "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
RUNS  = os.path.join(CASES, "runs")

sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots as dp  # noqa: E402


def garbled(name):
    return os.path.join(CASES, "garbled", name)


class Wrdata(unittest.TestCase):
    def test_columns_by_header(self):
        path = os.path.join(RUNS, "spec", "noise_density", "tt", "noise_density.txt")
        data = dp.read_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
        self.assertEqual(data["frequency"][3], 1e3)
        self.assertEqual(data["inoise_spectrum"][3], 5e-8)
        self.assertEqual(data["onoise_spectrum"][6], 3e-6)
        self.assertEqual(len(data["frequency"]), 7)

    def test_falling_scale_is_read(self):
        path = os.path.join(RUNS, "spec", "transfer", "tt", "transfer_g100_low.txt")
        data = dp.read_wrdata(path, ["v-sweep", "v(out)", "v(vcm)"])
        self.assertEqual(data["v-sweep"][-1], -9e-3)
        self.assertEqual(data["v(out)"][6], 0.3)

    def test_garbled_and_missing_files_fail(self):
        names = ["frequency", "common"]
        for case in ("not_a_number.txt", "short_row.txt", "other_header.txt", "scale_turns.txt",
                     "not_finite.txt", "one_point.txt", "empty.txt", "absent.txt"):
            with self.subTest(case=case):
                with self.assertRaises(dp.DataError):
                    dp.read_wrdata(garbled(case), names)

    def test_columns_in_another_order_fail(self):
        path = os.path.join(RUNS, "spec", "wakeup_trace", "tt", "wakeup_trace.txt")
        with self.assertRaises(dp.DataError):
            dp.read_wrdata(path, ["time", "v(ready)", "v(out)", "v(en)"])


class Figures(unittest.TestCase):
    def test_cmrr_known_answer(self):
        cmrr = dp.read_cmrr(RUNS, 26)
        self.assertAlmostEqual(cmrr["cmrr"][0], 20 * math.log10(2e5), places=9)
        self.assertAlmostEqual(cmrr["cmrr"][2], 100.0, places=9)
        self.assertAlmostEqual(cmrr["cmrr"][5], 40.0, places=9)
        self.assertAlmostEqual(cmrr["at_1k"], 100.0, places=9)

    def test_cmrr_ratio_and_its_sign(self):
        frequency = [1e2, 1e3]
        rejection = dp.cmrr_db((frequency, [10.0, 10.0]), (frequency, [1e-4, 2e-4]))
        self.assertAlmostEqual(rejection[0], 100.0, places=9)
        self.assertAlmostEqual(rejection[1], 100.0 - 20 * math.log10(2), places=9)
        swapped = dp.cmrr_db((frequency, [1e-4, 2e-4]), (frequency, [10.0, 10.0]))
        self.assertAlmostEqual(swapped[0], -100.0, places=9)

    def test_cmrr_sweeps_must_match(self):
        with self.assertRaises(dp.DataError):
            dp.cmrr_db(([1e2, 1e3], [10.0, 10.0]), ([1e2, 2e3], [1e-4, 1e-4]))
        with self.assertRaises(dp.DataError):
            dp.cmrr_db(([1e2, 1e3], [10.0, 10.0]), ([1e2], [1e-4]))
        with self.assertRaises(dp.DataError):
            dp.cmrr_db(([1e2, 1e3], [10.0, 10.0]), ([1e2, 1e3], [1e-4, 0.0]))

    def test_noise_at_1k_and_between_points(self):
        noise = dp.read_noise(RUNS)
        self.assertAlmostEqual(noise["at_1k"], 5e-8, delta=1e-15)
        # halfway in log frequency between 100 Hz and 1 kHz
        between = dp.value_at_log(noise["frequency"], noise["density"], math.sqrt(1e5))
        self.assertAlmostEqual(between, 7.5e-8, delta=1e-15)
        with self.assertRaises(dp.DataError):
            dp.value_at_log(noise["frequency"], noise["density"], 2e6)

    def test_swing_edges_known_answer_in_both_orders(self):
        transfer = dp.read_transfer(RUNS)
        self.assertEqual(len(transfer["curves"][100][0]), 19)
        low, high = transfer["swing"]
        self.assertAlmostEqual(low, 0.3, places=12)
        self.assertAlmostEqual(high, 1.5, places=12)
        vd, out = transfer["curves"][100]
        self.assertEqual(dp.swing_edges(vd[::-1], out[::-1]), (low, high))

    def test_swing_edges_fail_without_edges_or_gain(self):
        vd = [i * 1e-3 for i in range(-5, 6)]
        with self.assertRaises(dp.DataError):
            dp.swing_edges(vd, [0.9 + 100 * v for v in vd])
        with self.assertRaises(dp.DataError):
            dp.swing_edges(vd, [0.9 + 10 * v for v in vd])

    def test_join_needs_one_shared_point(self):
        low = ([0.0, -1e-3], [0.9, 0.8])
        high = ([0.0, 1e-3], [0.9, 1.0])
        self.assertEqual(dp.join_sweeps(low, high), ([-1e-3, 0.0, 1e-3], [0.8, 0.9, 1.0]))
        with self.assertRaises(dp.DataError):
            dp.join_sweeps(low, ([2e-3, 1e-3], [1.1, 1.0]))
        with self.assertRaises(dp.DataError):
            dp.join_sweeps(low, low)

    def test_wakeup_edges(self):
        wakeup = dp.read_wakeup(RUNS)
        self.assertAlmostEqual(wakeup["t_enable"], 2.005e-6, delta=1e-12)
        self.assertAlmostEqual(wakeup["t_ready"], 30.01e-6, delta=1e-12)

    def test_rise_ignores_a_fall(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(dp.first_rise(time, [1.8, 0.0, 0.0, 1.8, 1.8], 0.9), 2.5)
        with self.assertRaises(dp.DataError):
            dp.first_rise(time, [1.8, 1.8, 0.0, 0.0, 0.0], 0.9)


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.runs = os.path.join(self.folder, "runs")
        shutil.copytree(RUNS, self.runs)
        self.output = os.path.join(self.folder, "png")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def main(self):
        return dp.main(["--runs", self.runs, "--output", self.output])

    def test_corner_and_view(self):
        folder = dp.run_folder(self.runs, "transfer", "tt")
        self.assertEqual(dp.read_corner(folder), ("tt", 1.8, 25.0))
        self.assertEqual(dp.cell_view(self.runs, "wb_mdoa"), "extracted")
        self.assertEqual(dp.blocks_view(self.runs), "every analog block extracted from layout")
        netlists = os.path.join(self.runs, "netlists")
        os.rename(os.path.join(netlists, "wb_mdoa.spice"), os.path.join(netlists, "wb_mdoa.schematic.spice"))
        self.assertEqual(dp.cell_view(self.runs, "wb_mdoa"), "schematic")
        self.assertEqual(dp.blocks_view(self.runs),
                         "wb_feedback, wb_hold, wb_bias extracted from layout, the other blocks from their schematics")
        for cell in dp.DRAWN[1:]:
            os.rename(os.path.join(netlists, f"{cell}.spice"), os.path.join(netlists, f"{cell}.schematic.spice"))
        self.assertEqual(dp.blocks_view(self.runs), "every analog block from its schematic")

    def test_view_must_be_one_netlist(self):
        netlists = os.path.join(self.runs, "netlists")
        shutil.copy(os.path.join(netlists, "wb_hold.spice"), os.path.join(netlists, "wb_hold.schematic.spice"))
        with self.assertRaises(dp.DataError):
            dp.blocks_view(self.runs)
        os.remove(os.path.join(netlists, "wb_hold.spice"))
        os.remove(os.path.join(netlists, "wb_hold.schematic.spice"))
        with self.assertRaises(dp.DataError):
            dp.blocks_view(self.runs)
        shutil.rmtree(netlists)
        with self.assertRaises(dp.DataError):
            dp.cell_view(self.runs, "wb_mdoa")

    def test_garbled_corner_line_fails(self):
        path = os.path.join(self.runs, "spec", "noise_density", "tt", "run.sp")
        with open(path, "w") as handle:
            handle.write("* run at tt\n")
        with self.assertRaises(dp.DataError):
            dp.read_corner(os.path.dirname(path))

    def test_ready_before_enable_fails(self):
        path = os.path.join(self.runs, "spec", "wakeup_trace", "tt", "wakeup_trace.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        swapped = [lines[0]]
        for line in lines[1:]:
            time, enable, out, ready = line.split()
            swapped.append(f"{time} {ready} {out} {enable}")
        with open(path, "w") as handle:
            handle.write("\n".join(swapped) + "\n")
        with self.assertRaises(dp.DataError):
            dp.read_wakeup(self.runs)

    def test_every_missing_file_fails_before_any_plot(self):
        files = []
        for base, _, names in os.walk(self.runs):
            files += [os.path.join(base, name) for name in names]
        self.assertEqual(len(files), 15)
        for path in files:
            with self.subTest(path=os.path.relpath(path, self.runs)):
                keep = path + ".kept"
                os.rename(path, keep)
                try:
                    self.assertEqual(self.main(), 1)
                finally:
                    os.rename(keep, path)
                self.assertFalse(os.path.exists(self.output))

    def test_missing_matplotlib_fails(self):
        saved = sys.modules.get("matplotlib")
        sys.modules["matplotlib"] = None
        try:
            self.assertEqual(self.main(), 1)
        finally:
            if saved is None:
                del sys.modules["matplotlib"]
            else:
                sys.modules["matplotlib"] = saved
        self.assertFalse(os.path.exists(self.output))

    def test_last_sample_by_number(self):
        bench = os.path.join(self.runs, "spec", "cmrr_sweep")
        self.assertEqual(dp.last_sample(self.runs, "cmrr_sweep"), 26)
        shutil.copytree(os.path.join(bench, "tt_sample_26"), os.path.join(bench, "tt_sample_3"))
        os.mkdir(os.path.join(bench, "ss_sample_40"))
        self.assertEqual(dp.last_sample(self.runs, "cmrr_sweep"), 26)
        self.assertEqual(dp.read_cmrr(self.runs)["sample"], 26)
        shutil.copytree(os.path.join(bench, "tt_sample_3"), os.path.join(bench, "tt_sample_30"))
        self.assertEqual(dp.read_cmrr(self.runs)["sample"], 30)
        shutil.rmtree(bench)
        os.makedirs(os.path.join(bench, "tt"))
        with self.assertRaises(dp.DataError):
            dp.last_sample(self.runs, "cmrr_sweep")

    def test_another_sample_is_not_taken(self):
        self.assertEqual(dp.main(["--runs", self.runs, "--output", self.output, "--cmrr-sample", "3"]), 1)
        self.assertFalse(os.path.exists(self.output))


if __name__ == "__main__":
    unittest.main()
