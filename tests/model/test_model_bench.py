#!/usr/bin/env python3
# ==============================================================================
# test_model_bench.py: known-answer tests of the model bench's measurements
# ==============================================================================

import contextlib
import io
import math
import os
import shutil
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "model")
RUNS = os.path.join(ROOT, "build", "tests", "model")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


# ------------------------------------------------------------------------------
# Synthetic wake-ups
# ------------------------------------------------------------------------------

STEP_US = 0.002
EN_AT = 2.0
YA_START_AT = 3.0
PULL_FALL = 24.5
CONNECT_AT = 25.5
STOP = 37.0


def wake_up(final, ya_tau=1.0, out_tau=0.2, ya_start=0.02, vcm=0.9, stop=STOP, pull_fall=PULL_FALL):
    """YA leaves ya_start at 3 us towards final; OUT is held at VCM until
    25.5 us and then follows towards final."""
    rows = []
    count = int(round(stop / STEP_US))
    for index in range(count + 1):
        time = index * STEP_US
        if time < YA_START_AT:
            ya = vcm
        else:
            ya = final + (ya_start - final) * math.exp(-(time - YA_START_AT) / ya_tau)
        if time < CONNECT_AT:
            out = vcm
        else:
            out = final + (vcm - final) * math.exp(-(time - CONNECT_AT) / out_tau)
        pull = 1 if time < pull_fall else 0
        rows.append([time, ya, out, vcm, pull, 1 - pull, 0])
    return rows


def expected_times(final, ya_tau=1.0, out_tau=0.2, ya_start=0.02, vcm=0.9):
    band = 1e-3 * abs(final - vcm)
    ya = YA_START_AT + ya_tau * math.log(abs(ya_start - final) / band) - EN_AT
    out = CONNECT_AT + out_tau * math.log(abs(vcm - final) / band) - EN_AT
    return ya, out


class SettlingTest(unittest.TestCase):

    def test_rising_output(self):
        ya, out = model_bench.settling_times(wake_up(1.4))
        expected_ya, expected_out = expected_times(1.4)
        self.assertAlmostEqual(ya, expected_ya, delta=0.01)
        self.assertAlmostEqual(out, expected_out, delta=0.01)
        self.assertAlmostEqual(expected_ya, 8.923, delta=0.001)

    def test_falling_output(self):
        # negative input: both finals below VCM, the band taken from VCM
        ya, out = model_bench.settling_times(wake_up(0.4, ya_start=1.6))
        expected_ya, expected_out = expected_times(0.4, ya_start=1.6)
        self.assertAlmostEqual(ya, expected_ya, delta=0.01)
        self.assertAlmostEqual(out, expected_out, delta=0.01)

    def test_time_constants_scale(self):
        # half as fast again and twice as slow: each settling follows its own
        ya, out = model_bench.settling_times(wake_up(1.4, ya_tau=1.5, out_tau=0.4))
        expected_ya, expected_out = expected_times(1.4, ya_tau=1.5, out_tau=0.4)
        self.assertAlmostEqual(ya, expected_ya, delta=0.02)
        self.assertAlmostEqual(out, expected_out, delta=0.02)
        self.assertGreater(ya - 1.0, 1.45 * (expected_times(1.4)[0] - 1.0))

    def test_late_exit_wins(self):
        # a kick on YA after it settled moves its settling to the kick's end
        rows = wake_up(1.4)
        for row in rows:
            if 15.0 <= row[0] <= 15.1:
                row[1] += 0.01
        ya, _ = model_bench.settling_times(rows)
        self.assertAlmostEqual(ya, 15.1 - EN_AT, delta=0.01)

    def test_no_pull_fall(self):
        with self.assertRaisesRegex(BenchError, "PULL never fell"):
            model_bench.settling_times(wake_up(1.4, pull_fall=STOP + 1))

    def test_unsettled_output(self):
        with self.assertRaisesRegex(BenchError, "still"):
            model_bench.settling_times(wake_up(1.4, out_tau=3.0))

    def test_outside_at_the_end(self):
        # inside at first, then out for good: unsettled, not "never left"
        with self.assertRaisesRegex(BenchError, "still outside"):
            model_bench.last_exit([0.0, 1.0, 2.0], [1.0, 1.0, 2.0], 1.0, 0.01, 2.0)

    def test_never_left_band(self):
        with self.assertRaisesRegex(BenchError, "never left"):
            model_bench.last_exit([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 0.01, 2.0)


# ------------------------------------------------------------------------------
# Figures, parameters and the worst error
# ------------------------------------------------------------------------------

class FiguresTest(unittest.TestCase):

    def read(self, name, figures):
        with open(os.path.join(CASES, name)) as log:
            return model_bench.read_figures(log.read(), figures, name)

    def test_last_value_taken(self):
        figures = self.read("figures.txt", ["pm_deg", "ugf_mhz"])
        self.assertEqual(figures, {"pm_deg": 63.3299, "ugf_mhz": 4.2})

    def test_missing_figure(self):
        with self.assertRaisesRegex(BenchError, "no figure slew_up"):
            self.read("figures.txt", ["pm_deg", "slew_up"])

    def test_garbled_figure(self):
        with self.assertRaisesRegex(BenchError, "not a number"):
            self.read("garbled_figures.txt", ["pm_deg", "ugf_mhz"])

    def test_nan_figure(self):
        with self.assertRaisesRegex(BenchError, "pm_deg is nan"):
            self.read("nan_figures.txt", ["pm_deg", "ugf_mhz"])


class TwoPoleTest(unittest.TestCase):

    def test_margin_45(self):
        self.assertAlmostEqual(model_bench.two_pole(4.0, 45.0), 4.0 / math.sqrt(2), places=9)

    def test_second_pole_twice_crossing(self):
        p2 = model_bench.two_pole(4.0, 90 - math.degrees(math.atan(0.5)))
        self.assertAlmostEqual(p2, 2 * 4.0 / math.sqrt(1.25), places=9)

    def test_margin_recovered(self):
        # the follower built from the answer crosses unity with the margin given
        gbw = 4.47
        p2 = model_bench.two_pole(gbw, 63.3)
        low, high = 0.01, 100.0
        for _ in range(200):
            middle = math.sqrt(low * high)
            if gbw / (middle * math.sqrt(1 + (middle / p2) ** 2)) > 1:
                low = middle
            else:
                high = middle
        self.assertAlmostEqual(90 - math.degrees(math.atan(low / p2)), 63.3, places=6)

    def test_margin_out_of_range(self):
        for margin in (0.0, 90.0, -10.0, 120.0):
            with self.assertRaises(BenchError):
                model_bench.two_pole(4.0, margin)
        with self.assertRaises(BenchError):
            model_bench.two_pole(-4.0, 60.0)


class ErrorTest(unittest.TestCase):

    def test_error_sign(self):
        self.assertAlmostEqual(model_bench.error_pct(11.0, 10.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(9.0, 10.0), -10.0)
        self.assertAlmostEqual(model_bench.error_pct(20.0, 10.0), 100.0)

    def test_error_without_reference(self):
        with self.assertRaises(BenchError):
            model_bench.error_pct(1.0, 0.0)

    def test_worst_both_orders(self):
        self.assertEqual(model_bench.worst({"ya_g10": 3.0, "out_g10": -5.0}), ("out_g10", -5.0))
        self.assertEqual(model_bench.worst({"ya_g10": -5.0, "out_g10": 3.0}), ("ya_g10", -5.0))
        self.assertEqual(model_bench.worst({"ya_g10": 7.0, "out_g10": -5.0}), ("ya_g10", 7.0))
        self.assertEqual(model_bench.worst({"ya_g10": -5.0, "out_g10": 7.0}), ("out_g10", 7.0))

    def test_worst_of_nothing(self):
        with self.assertRaises(BenchError):
            model_bench.worst({})


class ParameterTest(unittest.TestCase):

    def blocks(self):
        wake = {"biasok_us": 0.13, "biased_us": 1.9, "start_a_v": 0.02, "awake_a_us": 2.3,
                "slew_up_a": 2.3, "slew_down_a": 2.8, "start_b_v": 0.0, "awake_b_us": 1.7,
                "slew_up_b": 2.4, "slew_down_b": 3.7}
        loop = {"pm_deg": 45.0, "gbw_mhz": 4.0}
        dc = {"error_g10": -0.001, "error_g100": -0.005, "offset_v": 1e-5, "series_ohm": 50.0,
              "pull_ohm": 800.0, "active_ua": 372.0, "waking_ua": 367.0, "off_na": -0.1}
        return {"wake": wake, "loop_xa": dict(loop), "loop_xb": dict(loop, pm_deg=63.4),
                "output": {"out_ohm": 836.0}, "dc": dc}

    def test_known_parameters(self):
        parameters = model_bench.model_parameters(self.blocks(), 1.71)
        self.assertAlmostEqual(parameters["wb_xa_lag_us"], 0.4)
        # XB wakes before the bias reaches 90 %, so its lag is held at zero
        self.assertEqual(parameters["wb_xb_lag_us"], 0.0)
        self.assertAlmostEqual(parameters["wb_xa_p2_mhz"], 4.0 / math.sqrt(2))
        self.assertEqual(parameters["wb_xa_gbw_mhz"], 4.0)
        self.assertEqual(parameters["wb_avdd"], 1.71)
        self.assertEqual(parameters["wb_off_na"], 0.0)
        self.assertEqual(parameters["wb_error_g100"], -0.005)

    def test_offset_doubled_onto_xa(self):
        parameters = model_bench.model_parameters(self.blocks(), 1.8)
        self.assertAlmostEqual(parameters["wb_xa_offset_v"], 2e-5, places=15)
        self.assertNotIn("wb_xb_offset_v", parameters)

    def test_negative_figures_fail(self):
        for block, name in (("wake", "slew_up_b"), ("dc", "series_ohm"), ("output", "out_ohm")):
            blocks = self.blocks()
            blocks[block][name] = -1.0
            with self.assertRaisesRegex(BenchError, name):
                model_bench.model_parameters(blocks, 1.8)


class ChoppedOffsetTest(unittest.TestCase):

    LOG = """bursts of 100 at 100.000 Hz
burst_us = 29.5000
average_current_ua = 1.096234
offsets below are the host's arithmetic on the model's offset parameters, not a residual of the circuit
offset_chop0_uv = {chop0}
offset_chop1_uv = {chop1}
chopped_offset_uv = 0.0000
"""

    def model(self, chop0, chop1):
        return model_bench.read_figures(self.LOG.format(chop0=chop0, chop1=chop1),
                                        model_bench.MODEL_FIGURES, "model run")

    def test_known_offsets(self):
        model = self.model("-12.3400", "12.3400")
        self.assertEqual(model["chopped_offset_uv"], 0.0)
        model_bench.check_offsets(model, -12.34e-6)

    def test_sign_not_applied(self):
        with self.assertRaisesRegex(BenchError, "offset_chop1_uv"):
            model_bench.check_offsets(self.model("-12.3400", "-12.3400"), -12.34e-6)

    def test_polarities_swapped(self):
        with self.assertRaisesRegex(BenchError, "offset_chop0_uv"):
            model_bench.check_offsets(self.model("12.3400", "-12.3400"), -12.34e-6)

    def test_offset_halved(self):
        with self.assertRaisesRegex(BenchError, "offset_chop0_uv"):
            model_bench.check_offsets(self.model("-6.1700", "6.1700"), -12.34e-6)

    def test_missing_chopped_figure(self):
        text = self.LOG.format(chop0="1.0", chop1="-1.0").replace("chopped_offset_uv = 0.0000\n", "")
        with self.assertRaisesRegex(BenchError, "no figure chopped_offset_uv"):
            model_bench.read_figures(text, model_bench.MODEL_FIGURES, "model run")

    def test_unpaired_offset_is_nan(self):
        with self.assertRaisesRegex(BenchError, "offset_chop1_uv is nan"):
            self.model("1.0", "nan")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

class FileTest(unittest.TestCase):

    def test_garbled_wave(self):
        with self.assertRaisesRegex(BenchError, "garbled"):
            model_bench.read_wave(os.path.join(CASES, "garbled_wave.txt"))

    def test_short_wave_line(self):
        with self.assertRaisesRegex(BenchError, "6 fields"):
            model_bench.read_wave(os.path.join(CASES, "short_wave.txt"))

    def test_missing_wave(self):
        with self.assertRaisesRegex(BenchError, "cannot read"):
            model_bench.read_wave(os.path.join(CASES, "no_such_wave.txt"))

    def test_flatten_includes(self):
        lines = model_bench.flatten(os.path.join(CASES, "deck_top.sp"), ROOT)
        self.assertEqual(lines[0], "title of the case deck")
        self.assertEqual([line for line in lines if line.startswith("r")],
                         ["r2 a b {1k}", "r3 b 0 2k", "r1 a 0 1k"])
        self.assertIn(f'echo "{ROOT}"', lines)
        self.assertNotIn(".end", lines)

    def test_flatten_missing_include(self):
        with self.assertRaisesRegex(BenchError, "no_such_part"):
            model_bench.flatten(os.path.join(CASES, "deck_missing.sp"), ROOT)

    def test_deck_with_corner(self):
        folder = os.path.join(RUNS, "deck")
        shutil.rmtree(folder, ignore_errors=True)
        path = model_bench.write_deck("tests/cases/model/deck_top.sp", "/corner/header.spice",
                                      "/corner/cells.spice", ROOT, model_bench.Path(folder))
        lines = path.read_text().splitlines()
        self.assertEqual(lines[:3], ["title of the case deck", ".include /corner/header.spice",
                                     ".include /corner/cells.spice"])
        self.assertEqual(lines[-1], ".end")

    def test_kit_cells_added(self):
        lines = ["xhost ready dvdd 0 y sky130_fd_sc_hd__inv_1",
                 "xgate a b 0 0 dvdd dvdd y sky130_fd_sc_hd__nand2_1",
                 ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y", ".ends"]
        cells = model_bench.kit_cells(lines, os.path.join(CASES, "kit_cells.spice"))
        self.assertEqual(cells[0], ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y")
        self.assertEqual(cells[-1], ".ends")
        self.assertEqual(len(cells), 4)

    def test_kit_cells_bring_their_own(self):
        cells = model_bench.kit_cells(["xbuf a 0 0 dvdd dvdd y sky130_fd_sc_hd__buf_1"],
                                      os.path.join(CASES, "kit_cells.spice"))
        heads = [line for line in cells if line.startswith(".subckt")]
        self.assertEqual(sorted(head.split()[1] for head in heads),
                         ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])

    def test_kit_cell_missing(self):
        with self.assertRaisesRegex(BenchError, "sky130_fd_sc_hd__nor2_1"):
            model_bench.kit_cells(["x1 a b y sky130_fd_sc_hd__nor2_1"], os.path.join(CASES, "kit_cells.spice"))

    def test_outside_signoff(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(model_bench.main([]), 1)
            self.assertIn("run this bench through signoff", errors.getvalue())
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
