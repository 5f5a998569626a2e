#!/usr/bin/env python3
# ==============================================================================
# make_string_cases.py: synthetic gain strings for the string check
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from make_cases import Drawing  # noqa: E402  the matching cases' layers and cell

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------

# One unit: a poly body of 1 um by 4 um between two heads, each with two
# contacts, li and first metal. The check takes the box of a head's contacts
# as the unit's own.
BODY   = (0.5, 2.0)            # half width, half length
HEAD   = 1.0                   # poly beyond the body at each end
CUT    = 0.17
CUT_X  = 0.2                   # contact centres at +-CUT_X, at the middle of the head
METAL  = (0.4, 0.2)            # half width and half height of li and first metal on a head
END    = BODY[1] + HEAD / 2    # y of a head's middle
FOOT   = (CUT_X + CUT / 2, CUT / 2)   # half sizes of the box of a head's contacts

PITCH  = 20.8                  # between units along the row
SLOTS  = 52                    # a dummy at each end and 50 units
TRACK  = 0.4                   # second-metal link tracks and first-metal risers
TRACK_START, TRACK_PITCH = 3.5, 1.0

# Unit 1 in slot 25 of 1 to 50, half a pitch left of the units' centroid, and
# units 2 to 10 at slot offsets that sum to zero. Unit 2 sits beside unit 1 and
# is joined to it by a first-metal strap along the heads.
UNIT1 = 25
GROUP = [1, -1, 2, -2, 3, -3, 4, 5, -9]
STRAP = 0.4                    # the strap's width, the height of the heads
GAP   = PITCH - 2 * METAL[0]   # the strap's length between the two heads

# Range gates: a diffusion with its contact, reached by a thin first-metal
# branch that carries no current however long it is.
BRANCH       = 0.3
BRANCH_REACH = 33.0            # y of the gate pads, beyond every track
BRANCH_SIDE  = 2.1             # sideways step of a branch off its head

# VCM over a long thin first-metal strap, and over two vias to a second-metal pad
LONG   = (40.0, 0.5)           # length and width
LONG_LABEL = 0.1               # label this far inside the strap's end

CASES = ["good", "moved", "long_link", "vias", "t1_far", "tap_11", "no_vcm"]


def slots(case):
    """{unit: slot} for each case."""
    places = {1: UNIT1}
    for unit, offset in enumerate(GROUP, start=2):
        places[unit] = UNIT1 + offset
    free = [slot for slot in range(1, SLOTS - 1) if slot not in places.values()]
    for unit, slot in zip(range(11, 51), free):
        places[unit] = slot
    if case == "moved":
        places[3], places[11] = places[11], places[3]
    return places


def entry(unit):
    return "bottom" if unit % 2 else "top"


def exit_end(unit):
    return "top" if unit % 2 else "bottom"


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Sheet:
    """The top cell of a case, drawn in boxes of two corners."""

    def __init__(self):
        self.drawing = Drawing("wb_feedback")
        self.layout = self.drawing.layout

    def add(self, layer, x1, y1, x2, y2):
        self.drawing.add(self.drawing.top, layer, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, text, x, y):
        self.drawing.text(self.drawing.top, layer, text, x, y)


def head_y(side):
    return END if side == "top" else -END


def unit(drawing, x, short=False):
    drawing.add("poly", x - BODY[0], -BODY[1] - HEAD, x + BODY[0], BODY[1] + HEAD)
    drawing.add("polyres", x - BODY[0], -BODY[1], x + BODY[0], BODY[1])
    for y in (END, -END):
        for layer in ("li1", "met1"):
            drawing.add(layer, x - METAL[0], y - METAL[1], x + METAL[0], y + METAL[1])
        for cx in (x - CUT_X, x + CUT_X):
            for layer in ("licon1", "mcon"):
                drawing.add(layer, cx - CUT / 2, y - CUT / 2, cx + CUT / 2, y + CUT / 2)
    if short:
        drawing.add("met1", x - METAL[0], -END, x + METAL[0], END)


def via(drawing, x, y):
    drawing.add("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def link(drawing, number, first, second, side):
    """Risers from both heads to a second-metal track of the link's own."""
    sign = 1 if side == "top" else -1
    y = sign * (TRACK_START + number // 2 * TRACK_PITCH)
    for x in (first, second):
        drawing.add("met1", x - TRACK / 2, sign * END, x + TRACK / 2, y + sign * TRACK / 2)
        via(drawing, x, y)
    drawing.add("met2", min(first, second) - TRACK / 2, y - TRACK / 2, max(first, second) + TRACK / 2, y + TRACK / 2)


def gate(drawing, x, side, step):
    """A branch off a head, sideways by step and out beyond the tracks, to a contacted diffusion."""
    sign = 1 if side == "top" else -1
    y = sign * END
    end = sign * BRANCH_REACH
    drawing.add("met1", x, y - BRANCH / 2, x + step, y + BRANCH / 2)
    drawing.add("met1", x + step - BRANCH / 2, y, x + step + BRANCH / 2, end)
    pad = (x + step, end + sign * 0.5)
    drawing.add("met1", pad[0] - 0.5, end, pad[0] + 0.5, end + sign)
    drawing.add("li1", pad[0] - 0.5, end, pad[0] + 0.5, end + sign)
    drawing.add("diff", pad[0] - 0.5, end, pad[0] + 0.5, end + sign)
    for layer in ("licon1", "mcon"):
        drawing.add(layer, pad[0] - CUT / 2, pad[1] - CUT / 2, pad[0] + CUT / 2, pad[1] + CUT / 2)


def build(case):
    drawing = Sheet()
    places = slots(case)
    x = {number: slot * PITCH for number, slot in places.items()}
    for slot in (0, SLOTS - 1):
        unit(drawing, slot * PITCH, short=True)
    for number in range(1, 51):
        unit(drawing, x[number])

    # links: unit 1 to unit 2 by a strap along the heads, the rest on tracks
    for number in range(1, 50):
        side = exit_end(number)
        if number == 1:
            low, high = sorted((x[1], x[2]))
            drawing.add("met1", low + METAL[0], END - STRAP / 2, high - METAL[0], END + STRAP / 2)
        else:
            link(drawing, number, x[number], x[number + 1], side)

    # range gates, T1 off the side of its head away from the strap, T10 to the right
    t1 = 2 if case == "t1_far" else 1
    t10 = 11 if case == "tap_11" else 10
    other = x[2] if t1 == 1 else x[1]
    gate(drawing, x[t1], "top", -BRANCH_SIDE if other > x[t1] else BRANCH_SIDE)
    gate(drawing, x[t10], exit_end(t10), BRANCH_SIDE)

    # pins
    low = -END - METAL[1]
    if case == "long_link":
        drawing.add("met1", x[1] - LONG[1] / 2, low - LONG[0], x[1] + LONG[1] / 2, low)
        drawing.text("met1.label", "VCM", x[1], low - LONG[0] + LONG_LABEL)
    elif case == "vias":
        drawing.add("met2", x[1] - METAL[0], -END - METAL[1], x[1] + METAL[0], -END + METAL[1])
        for cx in (x[1] - CUT_X, x[1] + CUT_X):
            via(drawing, cx, -END)
        drawing.text("met2.label", "VCM", x[1], -END)
    elif case != "no_vcm":
        drawing.text("met1.label", "VCM", x[1], -END)
    drawing.text("met1.label", "TOP", x[50], head_y(exit_end(50)))
    return drawing.layout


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

    with open(paths["good"], "rb") as stream:
        data = stream.read()
    paths["truncated"] = os.path.join(folder, "truncated.gds")
    with open(paths["truncated"], "wb") as stream:
        stream.write(data[: len(data) // 2])
    paths["not_gds"] = os.path.join(folder, "not_gds.gds")
    with open(paths["not_gds"], "w") as stream:
        stream.write("wb_feedback layout\n")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the synthetic string cases")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    for case, path in sorted(write_cases(arguments.folder).items()):
        print("%-10s %s" % (case, path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
