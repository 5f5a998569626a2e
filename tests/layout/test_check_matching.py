#!/usr/bin/env python3
# ==============================================================================
# test_check_matching.py: tests of the matching check on synthetic layouts
# ==============================================================================

import os
import re
import subprocess
import sys
import unittest

HERE  = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.normpath(os.path.join(HERE, "..", ".."))
CHECK = os.path.join(HERE, "check_matching.py")
CASES = os.path.join(ROOT, "build", "layout_cases")

sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "layout"))

import make_cases  # noqa: E402

CENTROID = re.compile(r"^centroid (\S+)\s+offset\s+([\d.]+) um\s+dx\s+([+-][\d.]+)\s+"
                      r"dy\s+([+-][\d.]+) um\s+limit [\d.]+ um\s+(PASS|FAIL)$")
SIZE     = re.compile(r"^size\s+(\S+)\s+fingers\s+(\d+)/(\d+)\s+area\s+([\d.]+)/([\d.]+)\s+um2\s+"
                      r"difference\s+([\d.]+) %.*(PASS|FAIL)$")
LEG      = re.compile(r"^legs\s+(\S+)/(\S+) (\S+)\s+(area|count)\s+([\d.]+)/([\d.]+)\s.*"
                      r"difference\s+([\d.]+) %\s+limit [\d.]+ %\s+(PASS|FAIL)$")

TAILS   = ("TAIL1", "TAIL2")
DRAINS  = ("DP", "DN")
MIRRORS = ("DM1", "DM2")


def run_check(path, *options):
    result = subprocess.run([sys.executable, CHECK, path] + list(options),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True, timeout=300)
    return result.returncode, result.stdout


def parse(output):
    figures = {"centroid": {}, "size": {}, "legs": {}}
    for line in output.splitlines():
        match = CENTROID.match(line)
        if match:
            group, offset, dx, dy, verdict = match.groups()
            figures["centroid"][group] = (float(offset), float(dx), float(dy), verdict)
            continue
        match = SIZE.match(line)
        if match:
            group, first, second, area_first, area_second, difference, verdict = match.groups()
            figures["size"][group] = (int(first), int(second), float(area_first),
                                      float(area_second), float(difference), verdict)
            continue
        match = LEG.match(line)
        if match:
            net_first, net_second, layer, _, first, second, difference, verdict = match.groups()
            figures["legs"].setdefault((net_first, net_second), {})[layer] = (
                float(first), float(second), float(difference), verdict)
    return figures


class MatchingCheck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.paths = make_cases.write_cases(CASES)
        cls.results = {}

    def check(self, case, *options):
        key = (case,) + options
        if key not in self.results:
            self.results[key] = run_check(self.paths.get(case, case), *options)
        return self.results[key]

    # --------------------------------------------------------------------------
    # Passing layouts
    # --------------------------------------------------------------------------

    def assert_passes(self, case):
        code, output = self.check(case)
        self.assertEqual(code, 0, output)
        self.assertIn("matching PASS: 42 checks", output)
        figures = parse(output)
        self.assertEqual(len(figures["centroid"]), 16, output)
        self.assertEqual(len(figures["size"]), 16, output)
        self.assertEqual(sorted(figures["legs"]), sorted([TAILS, DRAINS, MIRRORS]), output)
        for offset, _, _, verdict in figures["centroid"].values():
            self.assertEqual((offset, verdict), (0.0, "PASS"))
        return figures

    def test_good_known_sizes(self):
        figures = self.assert_passes("good")
        finger = make_cases.WIDTH * make_cases.PAIR_LENGTH
        self.assertEqual(figures["size"]["xp1/xn1"], (4, 4, 4 * finger, 4 * finger, 0.0, "PASS"))
        self.assertEqual(figures["size"]["pair1/pair2"][:4], (8, 8, 8 * finger, 8 * finger))
        gates = 2 * make_cases.TAIL_STACK
        tail = gates * make_cases.WIDTH * make_cases.TAIL_LENGTH
        self.assertEqual(figures["size"]["tail1/tail2"][:4], (gates, gates, tail, tail))

    def test_good_known_switch_sizes(self):
        figures = self.assert_passes("good")
        finger = make_cases.WIDTH * make_cases.LOAD_LENGTH
        for group in ("ch1_n_own1/ch1_n_own2", "ch1_p_other1/ch1_p_other2", "xch2_dp_stage1/xch2_dn_mirror",
                      "xch3_dm1_cas2/xch3_dm2_cas1"):
            self.assertEqual(figures["size"][group], (2, 2, 2 * finger, 2 * finger, 0.0, "PASS"), group)
        for group in ("ch2_chopq_n/ch2_chopq", "ch3_chopq/ch3_chopq_n"):
            self.assertEqual(figures["size"][group][:4], (4, 4, 4 * finger, 4 * finger), group)

    def test_good_known_legs(self):
        figures = self.assert_passes("good")
        # the strap and the pad of the second well tap
        legs = figures["legs"][TAILS]
        strap = make_cases.STRAP * make_cases.strap_length("good") + make_cases.PAD ** 2
        self.assertAlmostEqual(legs["met1"][0], strap, places=3)
        self.assertAlmostEqual(legs["met1"][1], strap, places=3)
        # eight sources, a dummy with three contacts and two well taps, and an
        # mcon more on each of the two tail drains, off the tail diffusion
        self.assertEqual(legs["licon1"][:2], (13.0, 13.0))
        self.assertEqual(legs["mcon"][:2], (15.0, 15.0))

    def test_good_known_switch_paths(self):
        figures = self.assert_passes("good")
        strap = make_cases.STRAP * make_cases.strap_length("good")
        # Every contact of these nets lies on the diffusion of a device at
        # the path's end, so only the stubs, their mcons and the strap count.
        for pair, contacts in ((DRAINS, 12.0), (MIRRORS, 6.0)):
            legs = figures["legs"][pair]
            self.assertNotIn("licon1", legs)
            self.assertEqual(legs["mcon"][:2], (contacts, contacts))
            self.assertAlmostEqual(legs["met1"][0], strap, places=3)
            self.assertAlmostEqual(legs["met1"][1], strap, places=3)

    def test_hierarchy_and_child_text(self):
        self.assert_passes("good_hier")

    def test_tail_diffusion_left_out(self):
        # tail2 has a second drain contact on each string, inside its diffusion
        figures = self.assert_passes("tail_contacts")
        self.assertEqual(figures["legs"][TAILS]["licon1"][:2], (13.0, 13.0))
        self.assertIn("off the diffusion of tail1, tail2 (4 islands, 144.000 um2)", self.check("tail_contacts")[1])

    def test_unlabelled_cascode_nodes(self):
        self.assert_passes("stacked_load")
        output = self.check("stacked_load")[1]
        self.assertIn("xcas1     gate PCAS   MIRROR    to CASCODE1*", output)
        self.assertIn("xch3_dm2_cas1 gate CHOPQ_N DM2       to CASCODE1*", output)

    # --------------------------------------------------------------------------
    # Finger order
    # --------------------------------------------------------------------------

    def assert_offset(self, case, group, dx, dy, passing=()):
        code, output = self.check(case)
        self.assertEqual(code, 1, output)
        figures = parse(output)
        offset, found_dx, found_dy, verdict = figures["centroid"][group]
        self.assertEqual(verdict, "FAIL", output)
        self.assertAlmostEqual(found_dx, dx, places=3)
        self.assertAlmostEqual(found_dy, dy, places=3)
        self.assertAlmostEqual(offset, (dx * dx + dy * dy) ** 0.5, places=3)
        for other in passing:
            self.assertEqual(figures["centroid"][other][3], "PASS", output)

    def test_swap_in_pair(self):
        # xp1 moves a quarter pitch right and xn1 as far left
        self.assert_offset("swap_pair", "xp1/xn1", -make_cases.PAIR_PITCH / 2, 0.0,
                           passing=("xp2/xn2", "pair1/pair2", "tail1/tail2"))

    def test_swap_in_pair_reverse(self):
        self.assert_offset("swap_pair_reverse", "xp1/xn1", make_cases.PAIR_PITCH / 2, 0.0,
                           passing=("xp2/xn2", "pair1/pair2"))

    def test_swap_of_tails(self):
        self.assert_offset("swap_tail", "tail1/tail2", -make_cases.TAIL_PITCH, 0.0,
                           passing=("xp1/xn1", "pair1/pair2"))

    def test_swap_of_tails_reverse(self):
        self.assert_offset("swap_tail_reverse", "tail1/tail2", make_cases.TAIL_PITCH, 0.0,
                           passing=("xp1/xn1", "pair1/pair2"))

    def test_vertical_offset(self):
        self.assert_offset("shift_y", "xp1/xn1", 0.0, -make_cases.SHIFT / 4)
        self.assert_offset("shift_y", "pair1/pair2", 0.0, -make_cases.SHIFT / 8)

    def test_area_weighting(self):
        # xp1 keeps the fingers at 0 and 7 and one of double width at 15, where
        # its centre sits one finger width higher; xn1 stays at 7.5 and y = W/2
        pitch = make_cases.PAIR_PITCH
        x_first = (0 * 1 + 7 * 1 + 15 * 2) / 4.0
        y_first = (1 * 1 + 1 * 1 + 2 * 2) / 4.0 * make_cases.WIDTH / 2
        self.assert_offset("weighted", "xp1/xn1", (7.5 - x_first) * pitch,
                           make_cases.WIDTH / 2 - y_first)
        sizes = parse(self.check("weighted")[1])["size"]["xp1/xn1"]
        self.assertEqual(sizes[:2], (3, 4))
        self.assertEqual(sizes[5], "PASS")

    def assert_size(self, case, first, second):
        code, output = self.check(case)
        self.assertEqual(code, 1, output)
        finger = make_cases.WIDTH * make_cases.PAIR_LENGTH
        sizes = parse(output)["size"]["xp1/xn1"]
        self.assertEqual(sizes[:4], (first, second, first * finger, second * finger))
        self.assertAlmostEqual(sizes[4], 25.0, places=2)
        self.assertEqual(sizes[5], "FAIL")

    def test_missing_finger(self):
        self.assert_size("missing_finger", 3, 4)

    def test_missing_finger_reverse(self):
        self.assert_size("missing_finger_reverse", 4, 3)

    def test_swap_of_input_switches(self):
        # the CH1 switches from P1 to GP1 and from P2 to GP2 change places
        self.assert_offset("swap_input_switches", "ch1_n_own1/ch1_n_own2", -make_cases.SWITCH_PITCH, 0.0,
                           passing=("ch1_n_other1/ch1_n_other2", "ch1_p_own1/ch1_p_own2",
                                    "ch1_p_other1/ch1_p_other2", "pair1/pair2"))

    def test_swap_of_drain_switches(self):
        half = make_cases.SWITCH_PITCH / 2
        self.assert_offset("swap_drain_switches", "xch2_dp_stage1/xch2_dn_mirror", -half, 0.0)
        self.assert_offset("swap_drain_switches", "xch2_dp_mirror/xch2_dn_stage1", half, 0.0)
        self.assert_offset("swap_drain_switches", "ch2_chopq_n/ch2_chopq", -half, 0.0,
                           passing=("ch3_chopq/ch3_chopq_n", "ch1_n_own1/ch1_n_own2"))

    def test_swap_of_mirror_switches(self):
        half = make_cases.SWITCH_PITCH / 2
        self.assert_offset("swap_mirror_switches", "xch3_dm1_cas1/xch3_dm2_cas2", half, 0.0)
        self.assert_offset("swap_mirror_switches", "ch3_chopq/ch3_chopq_n", half, 0.0,
                           passing=("ch2_chopq_n/ch2_chopq", "xcas1/xcas2"))

    def test_swaps_keep_legs(self):
        for case in ("swap_pair", "swap_tail_reverse", "swap_input_switches", "swap_drain_switches",
                     "swap_mirror_switches"):
            for pair, layers in parse(self.check(case)[1])["legs"].items():
                for layer, figures in layers.items():
                    self.assertEqual(figures[3], "PASS", (case, pair, layer))

    # --------------------------------------------------------------------------
    # Source legs
    # --------------------------------------------------------------------------

    def assert_leg(self, case, layer, first, second, pair=TAILS):
        code, output = self.check(case)
        self.assertEqual(code, 1, output)
        found_first, found_second, difference, verdict = parse(output)["legs"][pair][layer]
        self.assertEqual(verdict, "FAIL", output)
        self.assertAlmostEqual(found_first, first, places=3)
        self.assertAlmostEqual(found_second, second, places=3)
        self.assertAlmostEqual(difference, abs(first - second) / max(first, second) * 100, places=2)
        for offset, _, _, centroid in parse(output)["centroid"].values():
            self.assertEqual(centroid, "PASS", output)

    def test_narrow_tail1_strap(self):
        length = make_cases.strap_length("legs_tail1")
        pad = make_cases.PAD ** 2
        self.assert_leg("legs_tail1", "met1", make_cases.NARROW * length + pad,
                        make_cases.STRAP * length + pad)

    def test_narrow_tail2_strap(self):
        length = make_cases.strap_length("legs_tail2")
        pad = make_cases.PAD ** 2
        self.assert_leg("legs_tail2", "met1", make_cases.STRAP * length + pad,
                        make_cases.NARROW * length + pad)

    def test_fewer_vias_on_tail2(self):
        self.assert_leg("vias_tail1", "via", 4, 2)
        self.assertEqual(parse(self.check("vias_tail1")[1])["legs"][TAILS]["met2"][3], "PASS")

    def test_fewer_vias_on_tail1(self):
        self.assert_leg("vias_tail2", "via", 2, 4)

    def test_longer_dn_strap(self):
        length = make_cases.strap_length("long_dn")
        self.assert_leg("long_dn", "met1", make_cases.STRAP * length,
                        make_cases.STRAP * (length + make_cases.LONGER), pair=DRAINS)
        legs = parse(self.check("long_dn")[1])["legs"]
        self.assertEqual(legs[MIRRORS]["met1"][3], "PASS")
        self.assertEqual(legs[TAILS]["met1"][3], "PASS")

    def test_narrow_dm1_strap(self):
        length = make_cases.strap_length("narrow_dm1")
        self.assert_leg("narrow_dm1", "met1", make_cases.NARROW * length, make_cases.STRAP * length,
                        pair=MIRRORS)
        self.assertEqual(parse(self.check("narrow_dm1")[1])["legs"][DRAINS]["met1"][3], "PASS")

    # --------------------------------------------------------------------------
    # Inputs that cannot be checked
    # --------------------------------------------------------------------------

    def assert_error(self, case, message, *options):
        code, output = self.check(case, *options)
        self.assertEqual(code, 2, output)
        self.assertIn(message, output)
        self.assertIn("matching FAIL", output)
        self.assertNotIn("PASS", output)

    def test_missing_file(self):
        self.assert_error(os.path.join(CASES, "absent.gds"), "no layout file")

    def test_missing_top_cell(self):
        self.assert_error("good", "no cell wb_nothing", "--top", "wb_nothing")

    def test_not_gds(self):
        self.assert_error("not_gds", "is not a GDS file")

    def test_truncated_gds(self):
        self.assert_error("truncated", "cannot read")

    def test_missing_label(self):
        self.assert_error("missing_label", "no label TAIL2")

    def test_missing_switch_gate_label(self):
        self.assert_error("missing_chop_label", "no label CHOPQ_N, which device xch1_gp1_p1n needs")

    def test_label_off_metal(self):
        self.assert_error("loose_label", "label CASCODE2 at (%.3f, %.3f) um lies on no met1 shape"
                          % make_cases.LOOSE_LABEL)

    def test_short_between_tails(self):
        self.assert_error("short", "labels TAIL1, TAIL2 name one net")

    def test_well_tap_in_substrate(self):
        self.assert_error("well_short", "labels TAIL1, VSS name one net")

    def test_label_on_two_nets(self):
        self.assert_error("open", "label TAIL1 sits on 2 unconnected nets")

    def test_group_without_fingers(self):
        self.assert_error("no_cascode", "no fingers of xcas1")

    def test_finger_of_no_device(self):
        self.assert_error("stray_finger", "finger(s) of no device, 1 with gate GP1, the first")

    def test_string_with_open_end(self):
        self.assert_error("dead_end", "a string of xp1 (gate GP1) ends open")

    def test_finger_into_other_net(self):
        self.assert_error("wrong_net", "xp1 (gate GP1) runs from DP into OUT")


if __name__ == "__main__":
    unittest.main()
