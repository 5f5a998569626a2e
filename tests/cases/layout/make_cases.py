#!/usr/bin/env python3
# ==============================================================================
# make_cases.py: synthetic layouts for the matching check
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and geometry (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "dnwell":     (64, 18),
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "polyres":    (66, 13),
    "licon1":     (66, 44),
    "li1":        (67, 20),
    "li1.label":  (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.label": (68, 5),
    "met1.pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2.label": (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4.label": (71, 5),
    "capm":       (89, 44),
}

WIDTH        = 4.0    # finger width, the height of every diffusion
SOURCE       = 1.0    # source and drain diffusion between gates
GAP          = 1.0    # between islands
REGION_GAP   = 4.0    # between device regions
POLY_END     = 0.5
CUT          = 0.2
STUB         = 0.4
PAD          = 0.8
STRAP        = 0.8
NARROW       = 0.72   # a leg strap 10 % narrower
TRACK_START  = 3.0
TRACK_PITCH  = 1.5
STRAP_MARGIN = 48.0   # strap reach beyond the islands on the left
WELL_STARTS  = {"TAIL1": -40.0, "TAIL2": -26.0}
WELL_SIZE    = 10.0
LOOSE_LABEL  = (-STRAP_MARGIN - 3.0, 0.0)
SHIFT        = 2.0    # vertical move of one input finger
LONGER       = 20.0   # reach of one drain strap beyond its twin

PAIR_LENGTH = 2.0
TAIL_LENGTH = 1.0
LOAD_LENGTH = 1.0
TAIL_STACK  = 4

PAIR_PITCH = 2 * SOURCE + PAIR_LENGTH + GAP
TAIL_PITCH = (TAIL_STACK + 1) * SOURCE + TAIL_STACK * TAIL_LENGTH + GAP
SWITCH_PITCH = 2 * SOURCE + LOAD_LENGTH + GAP

# Net tracks above (up) and below (down) the row. TAIL1 and TAIL2 take track 0
# on opposite sides, so that their stubs and straps are mirror images, and so
# do DP and DN, and DM1 and DM2.
TRACKS = {
    "TAIL1": ("up", 0),   "STAGE1": ("up", 1),   "GP1": ("up", 2),    "GN1": ("up", 3),
    "NBIAS": ("up", 4),   "CASCODE1": ("up", 5), "AVDD": ("up", 6),   "PCAS": ("up", 7),
    "OUT": ("up", 8),     "P1": ("up", 9),       "N1": ("up", 10),    "CHOPQ": ("up", 11),
    "DP": ("up", 12),     "DM1": ("up", 13),
    "TAIL2": ("down", 0), "MIRROR": ("down", 1), "GP2": ("down", 2),  "GN2": ("down", 3),
    "VSS": ("down", 4),   "CASCODE2": ("down", 5), "P2": ("down", 9), "N2": ("down", 10),
    "CHOPQ_N": ("down", 11), "DN": ("down", 12), "DM2": ("down", 13),
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

FINGERS = {
    # name              gate       diffusion
    "xp1":             ("GP1",     ["TAIL1", "DP"]),
    "xp1_wide":        ("GP1",     ["TAIL1", "DP"]),
    "xn1":             ("GN1",     ["TAIL1", "DN"]),
    "xp2":             ("GP2",     ["TAIL2", "DP"]),
    "xn2":             ("GN2",     ["TAIL2", "DN"]),
    "dummy1":          ("TAIL1",   ["TAIL1", "TAIL1"]),
    "dummy2":          ("TAIL2",   ["TAIL2", "TAIL2"]),
    "xmirror1":        ("MIRROR",  ["AVDD", "DM1"]),
    "xmirror2":        ("MIRROR",  ["AVDD", "DM2"]),
    "xcas1":           ("PCAS",    ["CASCODE1", "MIRROR"]),
    "xcas2":           ("PCAS",    ["CASCODE2", "STAGE1"]),
    "xsink":           ("NBIAS",   ["OUT", "VSS"]),
    "xch1_gp1_p1n":    ("CHOPQ_N", ["P1", "GP1"]),
    "xch1_gp1_n1n":    ("CHOPQ",   ["N1", "GP1"]),
    "xch1_gp1_p1p":    ("CHOPQ",   ["P1", "GP1"]),
    "xch1_gp1_n1p":    ("CHOPQ_N", ["N1", "GP1"]),
    "xch1_gn1_n1n":    ("CHOPQ_N", ["N1", "GN1"]),
    "xch1_gn1_p1n":    ("CHOPQ",   ["P1", "GN1"]),
    "xch1_gn1_n1p":    ("CHOPQ",   ["N1", "GN1"]),
    "xch1_gn1_p1p":    ("CHOPQ_N", ["P1", "GN1"]),
    "xch1_gp2_p2n":    ("CHOPQ_N", ["P2", "GP2"]),
    "xch1_gp2_n2n":    ("CHOPQ",   ["N2", "GP2"]),
    "xch1_gp2_p2p":    ("CHOPQ",   ["P2", "GP2"]),
    "xch1_gp2_n2p":    ("CHOPQ_N", ["N2", "GP2"]),
    "xch1_gn2_n2n":    ("CHOPQ_N", ["N2", "GN2"]),
    "xch1_gn2_p2n":    ("CHOPQ",   ["P2", "GN2"]),
    "xch1_gn2_n2p":    ("CHOPQ",   ["N2", "GN2"]),
    "xch1_gn2_p2p":    ("CHOPQ_N", ["P2", "GN2"]),
    "xch2_dp_stage1":  ("CHOPQ_N", ["DP", "STAGE1"]),
    "xch2_dp_mirror":  ("CHOPQ",   ["DP", "MIRROR"]),
    "xch2_dn_mirror":  ("CHOPQ_N", ["DN", "MIRROR"]),
    "xch2_dn_stage1":  ("CHOPQ",   ["DN", "STAGE1"]),
    "xch3_dm1_cas1":   ("CHOPQ",   ["DM1", "CASCODE1"]),
    "xch3_dm1_cas2":   ("CHOPQ_N", ["DM1", "CASCODE2"]),
    "xch3_dm2_cas2":   ("CHOPQ",   ["DM2", "CASCODE2"]),
    "xch3_dm2_cas1":   ("CHOPQ_N", ["DM2", "CASCODE1"]),
    "stack_dm1_cas1":  (["CHOPQ", "PCAS"],   ["DM1", None, "MIRROR"]),
    "stack_dm2_cas1":  (["CHOPQ_N", "PCAS"], ["DM2", None, "MIRROR"]),
    "stack_dm2_cas2":  (["CHOPQ", "PCAS"],   ["DM2", None, "STAGE1"]),
    "stack_dm1_cas2":  (["CHOPQ_N", "PCAS"], ["DM1", None, "STAGE1"]),
    "stray":           ("GP1",     ["TAIL1", "OUT"]),
    "wrong":           ("GP1",     ["DP", "OUT"]),
    "dead":            (["GP1", "GP1"], ["DP", None, "DP"]),
}

PAIR_DEVICES = {"xp1", "xp1_wide", "xn1", "xp2", "xn2", "dummy1", "dummy2"}
WIDE         = {"xp1_wide": 2.0}

PAIRS = ["xp1", "xn1", "xp2", "xn2", "xn2", "xp2", "xn1", "xp1",
         "xp1", "xn1", "xp2", "xn2", "xn2", "xp2", "xn1", "xp1"]
TAILS    = ["tail1", "tail2", "tail2", "tail1"]
MIRRORS  = ["xmirror1", "xmirror2", "xmirror2", "xmirror1"]
CASCODES = ["xcas1", "xcas2", "xcas2", "xcas1"]

# CH1 in four groups of four, pair 1 outside pair 2 in each; CH2 and CH3 in
# the order A B C D D C B A
INPUT_SWITCHES = ["xch1_gp1_p1n", "xch1_gp2_p2n", "xch1_gn2_n2n", "xch1_gn1_n1n",
                  "xch1_gp1_n1n", "xch1_gp2_n2n", "xch1_gn2_p2n", "xch1_gn1_p1n",
                  "xch1_gp1_p1p", "xch1_gp2_p2p", "xch1_gn2_n2p", "xch1_gn1_n1p",
                  "xch1_gp1_n1p", "xch1_gp2_n2p", "xch1_gn2_p2p", "xch1_gn1_p1p"]
DRAIN_SWITCHES = ["xch2_dp_stage1", "xch2_dp_mirror", "xch2_dn_mirror", "xch2_dn_stage1",
                  "xch2_dn_stage1", "xch2_dn_mirror", "xch2_dp_mirror", "xch2_dp_stage1"]
MIRROR_SWITCHES = ["xch3_dm1_cas1", "xch3_dm1_cas2", "xch3_dm2_cas2", "xch3_dm2_cas1",
                   "xch3_dm2_cas1", "xch3_dm2_cas2", "xch3_dm1_cas2", "xch3_dm1_cas1"]

# each CH3 switch sharing its diffusion with the cascode that it feeds
STACKS = ["stack_dm1_cas1", "stack_dm2_cas2", "stack_dm2_cas1", "stack_dm1_cas2",
          "stack_dm1_cas2", "stack_dm2_cas1", "stack_dm2_cas2", "stack_dm1_cas1"]

CASES = ["good", "good_hier", "stacked_load", "tail_contacts",
         "swap_pair", "swap_pair_reverse", "swap_tail", "swap_tail_reverse", "shift_y",
         "weighted", "missing_finger", "missing_finger_reverse",
         "swap_input_switches", "swap_drain_switches", "swap_mirror_switches",
         "legs_tail1", "legs_tail2", "vias_tail1", "vias_tail2", "long_dn", "narrow_dm1",
         "missing_label", "missing_chop_label", "loose_label", "short", "open", "well_short",
         "no_cascode", "stray_finger", "wrong_net", "dead_end"]


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawing:
    def __init__(self, name, hierarchical=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.hierarchical = hierarchical
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cells = 0

    def add(self, cell, layer, shape):
        cell.shapes(self.index[layer]).insert(shape)

    def text(self, cell, layer, string, x, y):
        self.add(cell, layer, db.DText(string, db.DTrans(db.DVector(x, y))))

    def island_cell(self, x):
        if not self.hierarchical:
            return self.top, x
        self.cells += 1
        cell = self.layout.create_cell("island_%d" % self.cells)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0.0))))
        return cell, 0.0


def track_y(net, straps):
    side, track = TRACKS[net]
    width = straps.get(net, STRAP)
    if side == "up":
        bottom = WIDTH + TRACK_START + track * TRACK_PITCH
        return side, bottom, bottom + width
    top = -TRACK_START - track * TRACK_PITCH
    return side, top - width, top


def stub(drawing, cell, x, start, net, straps):
    """li1 stub from a contact at (x, start) to the strap of net, with its mcon."""
    side, bottom, top = track_y(net, straps)
    if side == "up":
        drawing.add(cell, "li1", box(x - STUB / 2, start - STUB / 2, x + STUB / 2, top))
    else:
        drawing.add(cell, "li1", box(x - STUB / 2, bottom, x + STUB / 2, start + STUB / 2))
    middle = (bottom + top) / 2
    drawing.add(cell, "mcon", box(x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2))


def island(drawing, x, length, sides, gates, straps, shift=0.0, stray_text=None, height=WIDTH,
           extra=False):
    """Diffusion with len(gates) gates; a side net of None has no contact.

    extra adds a second contact and li1 on the first source or drain, all
    within the diffusion."""
    cell, origin = drawing.island_cell(x)
    count = len(gates)
    right = origin + (count + 1) * SOURCE + count * length
    drawing.add(cell, "diff", box(origin, shift, right, shift + height))

    for position, net in enumerate(sides):
        if net is None:
            continue
        centre = origin + position * (SOURCE + length) + SOURCE / 2
        middle = shift + height / 2
        drawing.add(cell, "licon1", box(centre - CUT / 2, middle - CUT / 2,
                                        centre + CUT / 2, middle + CUT / 2))
        stub(drawing, cell, centre, middle, net, straps)
        if extra and position == 0:
            drawing.add(cell, "licon1", box(centre - CUT / 2, middle + 1.0 - CUT / 2,
                                            centre + CUT / 2, middle + 1.0 + CUT / 2))
            drawing.add(cell, "li1", box(centre - STUB / 2, middle, centre + STUB / 2, middle + 1.2))
        if stray_text and position == 1:
            drawing.text(cell, "li1.label", stray_text, centre, middle)

    for position, net in enumerate(gates):
        left = origin + (position + 1) * SOURCE + position * length
        centre = left + length / 2
        side = TRACKS[net][0]
        if side == "up":
            pad = shift + height + 1.5
            contact = shift + height + 1.1
            drawing.add(cell, "poly", box(left, shift - POLY_END, left + length, pad))
        else:
            pad = shift - 1.5
            contact = shift - 1.1
            drawing.add(cell, "poly", box(left, pad, left + length, shift + height + POLY_END))
        drawing.add(cell, "licon1", box(centre - CUT / 2, contact - CUT / 2,
                                        centre + CUT / 2, contact + CUT / 2))
        stub(drawing, cell, centre, contact, net, straps)
    return right - origin


def device_island(name):
    if name.startswith("tail"):
        net = "TAIL1" if name == "tail1" else "TAIL2"
        return TAIL_LENGTH, [net] + [None] * (TAIL_STACK - 1) + ["VSS"], ["NBIAS"] * TAIL_STACK
    gates, sides = FINGERS[name]
    if isinstance(gates, str):
        gates = [gates]
    length = PAIR_LENGTH if name in PAIR_DEVICES else LOAD_LENGTH
    return length, sides, gates


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def swapped(order, first, second):
    order = list(order)
    order[first], order[second] = order[second], order[first]
    return order


def regions_of(case):
    pairs = PAIRS
    if case == "swap_pair":
        pairs = swapped(PAIRS, 0, 1)
    if case == "swap_pair_reverse":
        pairs = swapped(PAIRS, 14, 15)
    if case == "weighted":
        pairs = list(PAIRS)
        pairs[8] = "dummy1"
        pairs[15] = "xp1_wide"
    if case == "missing_finger":
        pairs = list(PAIRS)
        pairs[15] = "dummy1"
    if case == "missing_finger_reverse":
        pairs = list(PAIRS)
        pairs[14] = "dummy1"
    tails = TAILS
    if case == "swap_tail":
        tails = swapped(TAILS, 0, 1)
    if case == "swap_tail_reverse":
        tails = swapped(TAILS, 2, 3)
    inputs, drains, mirrors = INPUT_SWITCHES, DRAIN_SWITCHES, MIRROR_SWITCHES
    if case == "swap_input_switches":
        inputs = swapped(INPUT_SWITCHES, 0, 1)
    if case == "swap_drain_switches":
        drains = swapped(DRAIN_SWITCHES, 0, 1)
    if case == "swap_mirror_switches":
        mirrors = swapped(MIRROR_SWITCHES, 6, 7)
    loads = [MIRRORS, [] if case == "no_cascode" else CASCODES, mirrors]
    if case == "stacked_load":
        loads = [MIRRORS, STACKS]

    regions = [["dummy1"] + pairs + ["dummy2"], tails] + loads + [["xsink"], inputs, drains]
    if case == "stray_finger":
        regions.append(["stray"])
    if case == "wrong_net":
        regions.append(["wrong"])
    if case == "dead_end":
        regions.append(["dead"])
    return regions


def island_width(name):
    length, _, gates = device_island(name)
    return (len(gates) + 1) * SOURCE + len(gates) * length


def strap_length(case):
    """Length of every net strap, from the label end to past the last island."""
    row = sum(sum(island_width(name) + GAP for name in region) + REGION_GAP
              for region in regions_of(case))
    return STRAP_MARGIN + row


def build(case):
    drawing = Drawing("wb_mdoa", hierarchical=(case == "good_hier"))
    straps = {}
    if case == "legs_tail1":
        straps["TAIL1"] = NARROW
    if case == "legs_tail2":
        straps["TAIL2"] = NARROW
    if case == "narrow_dm1":
        straps["DM1"] = NARROW
    omitted = {"CASCODE1", "CASCODE2"} if case == "stacked_load" else set()

    # device rows
    x = 0.0
    for number, region in enumerate(regions_of(case)):
        for position, name in enumerate(region):
            length, sides, gates = device_island(name)
            shift = SHIFT if case == "shift_y" and number == 0 and position == 1 else 0.0
            stray_text = "TAIL2" if drawing.hierarchical and name == "xp1" else None
            height = WIDTH * WIDE.get(name, 1.0)
            extra = case == "tail_contacts" and name == "tail2"
            x += island(drawing, x, length, sides, gates, straps, shift, stray_text, height,
                        extra) + GAP
        x += REGION_GAP
    left = -STRAP_MARGIN
    right = x

    # straps and labels
    for number, net in enumerate(sorted(TRACKS)):
        if net in omitted:
            continue
        _, bottom, top = track_y(net, straps)
        middle = (bottom + top) / 2
        if case in ("vias_tail1", "vias_tail2") and net in ("TAIL1", "TAIL2"):
            bridged(drawing, net, left, right, bottom, top, case)
        elif case == "long_dn" and net == "DN":
            drawing.add(drawing.top, "met1", box(left - LONGER, bottom, right, top))
        else:
            drawing.add(drawing.top, "met1", box(left, bottom, right, top))
        if net == "TAIL2" and case == "missing_label":
            continue
        if net == "CHOPQ_N" and case == "missing_chop_label":
            continue
        if net == "NBIAS":
            label_on_met2(drawing, net, left + 0.5, middle)
        else:
            layer = "met1.pin" if number % 2 else "met1.label"
            drawing.text(drawing.top, layer, net, left + 0.5, middle)

    compensation(drawing, right, straps)
    wells(drawing, straps, case)

    if case == "short":
        _, _, tail1_top = track_y("TAIL1", straps)
        tail2_bottom = track_y("TAIL2", straps)[1]
        drawing.add(drawing.top, "met2", box(left + 2.0, tail2_bottom, left + 2.4, tail1_top))
        for y in (tail1_top - STRAP / 2, tail2_bottom + STRAP / 2):
            drawing.add(drawing.top, "via", box(left + 2.1, y - CUT / 2, left + 2.3, y + CUT / 2))
    if case == "open":
        drawing.add(drawing.top, "met1", box(left, 40.0, left + 2.0, 41.0))
        drawing.text(drawing.top, "met1.label", "TAIL1", left + 1.0, 40.5)
    if case == "loose_label":
        drawing.text(drawing.top, "met1.label", "CASCODE2", LOOSE_LABEL[0], LOOSE_LABEL[1])
    return drawing.layout


def bridged(drawing, net, left, right, bottom, top, case):
    """Strap cut at the left and joined on met2, with one or two vias a side."""
    gap_left = left + 2.5
    gap_right = left + 3.5
    drawing.add(drawing.top, "met1", box(left, bottom, gap_left, top))
    drawing.add(drawing.top, "met1", box(gap_right, bottom, right, top))
    drawing.add(drawing.top, "met2", box(gap_left - 1.0, bottom, gap_right + 1.0, top))
    doubled = (case == "vias_tail1") == (net == "TAIL1")
    offsets = [0.3, 0.7] if doubled else [0.5]
    middle = (bottom + top) / 2
    for offset in offsets:
        for x in (gap_left - offset, gap_right + offset):
            drawing.add(drawing.top, "via", box(x - CUT / 2, middle - CUT / 2,
                                                x + CUT / 2, middle + CUT / 2))


def tap(drawing, x, net, straps, pad=False, label=True):
    """Tap at the row centre, wired to the strap of net or to a pad of its own."""
    middle = WIDTH / 2
    drawing.add(drawing.top, "tap", box(x - 0.5, middle - 0.5, x + 0.5, middle + 0.5))
    drawing.add(drawing.top, "licon1", box(x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2))
    if not pad:
        stub(drawing, drawing.top, x, middle, net, straps)
        return
    drawing.add(drawing.top, "li1", box(x - PAD / 2, middle - PAD / 2, x + PAD / 2, middle + PAD / 2))
    drawing.add(drawing.top, "mcon", box(x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2))
    drawing.add(drawing.top, "met1", box(x - PAD / 2, middle - PAD / 2, x + PAD / 2, middle + PAD / 2))
    if label:
        drawing.text(drawing.top, "met1.label", net, x, middle)


def wells(drawing, straps, case):
    """An isolated p-well for each tail in an n-well ring on AVDD, and a VSS tap.

    Each well has a second tap that reaches its tail only through the well,
    where a label of the tail sits."""
    for net, start in sorted(WELL_STARTS.items()):
        inner = box(start, -2.0, start + WELL_SIZE, WIDTH + 2.0)
        outer = inner.enlarged(1.0, 1.0)
        if not (case == "well_short" and net == "TAIL1"):
            drawing.add(drawing.top, "dnwell", inner.enlarged(0.5, 0.5))
        ring = db.Region(db.Box.from_dbox(outer * (1 / drawing.layout.dbu))) - \
            db.Region(db.Box.from_dbox(inner * (1 / drawing.layout.dbu)))
        drawing.top.shapes(drawing.index["nwell"]).insert(ring)
        tap(drawing, start - 0.5, "AVDD", straps)
        tap(drawing, start + 3.0, net, straps)
        labelled = not (case == "missing_label" and net == "TAIL2")
        tap(drawing, start + 7.0, net, straps, pad=True, label=labelled)
    tap(drawing, -STRAP_MARGIN + 5.0, "VSS", straps)


def label_on_met2(drawing, net, x, y):
    drawing.add(drawing.top, "via", box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))
    drawing.add(drawing.top, "met2", box(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
    drawing.text(drawing.top, "met2.label", net, x, y)


def compensation(drawing, right, straps):
    """A MIM plate pair on OUT and ZERO, and a poly resistor from ZERO to STAGE1."""
    _, out_bottom, out_top = track_y("OUT", straps)
    base = out_top + 4.0
    x = right + 2.0

    # bottom plate from the OUT strap
    out_middle = (out_bottom + out_top) / 2
    drawing.add(drawing.top, "met1", box(right - 1.0, out_bottom, x + 1.0, out_top))
    drawing.add(drawing.top, "via", box(x - CUT / 2, out_middle - CUT / 2,
                                        x + CUT / 2, out_middle + CUT / 2))
    drawing.add(drawing.top, "met2", box(x - 0.4, out_middle - 0.4, x + 0.4, base + 1.0))
    drawing.add(drawing.top, "via2", box(x - CUT / 2, base + 0.5 - CUT / 2,
                                         x + CUT / 2, base + 0.5 + CUT / 2))
    drawing.add(drawing.top, "met3", box(x - 1.0, base, x + 10.0, base + 10.0))

    # top plate, with via3 on capm only
    drawing.add(drawing.top, "capm", box(x + 1.0, base + 1.0, x + 9.0, base + 9.0))
    for row in range(3):
        for column in range(3):
            cx = x + 3.0 + 2.0 * column
            cy = base + 3.0 + 2.0 * row
            drawing.add(drawing.top, "via3", box(cx - CUT / 2, cy - CUT / 2,
                                                 cx + CUT / 2, cy + CUT / 2))
    drawing.add(drawing.top, "met4", box(x + 1.0, base + 1.0, x + 20.0, base + 9.0))
    drawing.text(drawing.top, "met4.label", "ZERO", x + 5.0, base + 5.0)

    # ZERO down to li1 through its own met3 pad
    pad = x + 18.0
    drawing.add(drawing.top, "met3", box(pad - 1.0, base + 1.0, pad + 1.0, base + 3.0))
    drawing.add(drawing.top, "via3", box(pad - CUT / 2, base + 2.0 - CUT / 2,
                                         pad + CUT / 2, base + 2.0 + CUT / 2))
    drawing.add(drawing.top, "via2", box(pad - CUT / 2, base + 2.0 - CUT / 2,
                                         pad + CUT / 2, base + 2.0 + CUT / 2))
    drawing.add(drawing.top, "met2", box(pad - 0.5, base + 1.5, pad + 0.5, base + 2.5))
    drawing.add(drawing.top, "via", box(pad - CUT / 2, base + 2.0 - CUT / 2,
                                        pad + CUT / 2, base + 2.0 + CUT / 2))
    drawing.add(drawing.top, "met1", box(pad - 0.5, base + 1.5, pad + 0.5, base + 2.5))
    drawing.add(drawing.top, "mcon", box(pad - CUT / 2, base + 2.0 - CUT / 2,
                                         pad + CUT / 2, base + 2.0 + CUT / 2))
    drawing.add(drawing.top, "li1", box(pad - 0.5, base + 1.5, pad + 0.5, base + 2.5))

    # resistor from the ZERO pad down to an arm of the STAGE1 strap
    _, stage_bottom, stage_top = track_y("STAGE1", straps)
    drawing.add(drawing.top, "poly", box(pad - 0.5, stage_bottom - 1.0, pad + 0.5, base + 2.5))
    drawing.add(drawing.top, "polyres", box(pad - 0.5, stage_top + 1.0, pad + 0.5, base + 1.0))
    drawing.add(drawing.top, "licon1", box(pad - CUT / 2, base + 2.0 - CUT / 2,
                                           pad + CUT / 2, base + 2.0 + CUT / 2))
    stage_middle = (stage_bottom + stage_top) / 2
    drawing.add(drawing.top, "licon1", box(pad - CUT / 2, stage_middle - CUT / 2,
                                           pad + CUT / 2, stage_middle + CUT / 2))
    drawing.add(drawing.top, "li1", box(pad - 0.5, stage_bottom, pad + 0.5, stage_top))
    drawing.add(drawing.top, "mcon", box(pad - CUT / 2, stage_middle - CUT / 2,
                                         pad + CUT / 2, stage_middle + CUT / 2))
    drawing.add(drawing.top, "met1", box(right - 1.0, stage_bottom, pad + 0.5, stage_top))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_cases(folder):
    os.makedirs(folder, exist_ok=True)
    paths = {}
    for case in CASES:
        path = os.path.join(folder, case + ".gds")
        build(case).write(path)
        paths[case] = path

    good = paths["good"]
    with open(good, "rb") as stream:
        data = stream.read()
    paths["truncated"] = os.path.join(folder, "truncated.gds")
    with open(paths["truncated"], "wb") as stream:
        stream.write(data[: len(data) // 2])
    paths["not_gds"] = os.path.join(folder, "not_gds.gds")
    with open(paths["not_gds"], "w") as stream:
        stream.write("wb_mdoa layout\n")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the synthetic matching cases")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    for case, path in sorted(write_cases(arguments.folder).items()):
        print("%-18s %s" % (case, path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
