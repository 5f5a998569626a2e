#!/usr/bin/env python3
# ==============================================================================
# wb_feedback.py: layout of the gain string wb_feedback
# ==============================================================================

import sys

import klayout.db as db

from drawing import FLIP_Y, TAP, Art, LayoutError, Row, box, command, finish, kit_cell, nm

# ------------------------------------------------------------------------------
# The string, in um
# ------------------------------------------------------------------------------

# Each number is a unit of the string, counted from VCM, where it stands in the
# array: the top line is row 4, and each line runs from column 1 to column 10
# between the dummies of columns 0 and 11. Unit 1 stands at the centre, half a
# pitch left of the array's centroid, and the offsets of units 2 to 10 from it
# sum to zero in both axes: (0,1) (0,2) (1,2) (1,1) (1,0) (1,-1) (0,-2) (-2,-2)
# (-2,-1). The rest run in short serpentines.
ARRAY = """
    17 18 19 20  3  4 46 45 44 43
    16 23 22 21  2  5 47 38 39 42
    15 24 25 26  1  6 48 37 40 41
    14 11 10 27 50  7 49 36 35 34
    13 12  9 28  8 29 30 31 32 33
"""
ROWS, COLUMNS = 5, 12

# Each unit runs from its entry end to its exit end, and the next unit starts
# in the same channel between rows: side by side in a row through a bridge
# across the heads, one above the other through a strap across the channel,
# and elsewhere through a second-metal jumper on one of the channel's two
# tracks, named here by the unit that it leaves.
JUMPERS = {7: 0, 8: 1, 28: 0, 49: 1}

# Units whose exit ends carry the taps to the range gates
TAPS = {"T1": 1, "T10": 10}

PITCH_X = 6.21     # the kit generator's own pitch for side-by-side units
GAP     = 3.0      # between the first-metal heads of two rows: two tracks
TRACKS  = ((0.3, 1.3), (1.7, 2.7))   # second-metal tracks above a channel's lower edge
RISER   = 2.2      # width of a first-metal riser from a head to its track
MARGIN  = 1.0      # from the dummies and the outer tracks to the p-tap ring

# range gates: two rows of sixteen fingers on the left of the array
GATE_WIDTH  = 12.5
GATE_LENGTH = 0.15
GATE_ROWS   = {"n": (-28.0, 18.0), "p": (-28.0, 34.6)}   # lower left of each diffusion
# Regions from left to right, FB shared in the middle, and the gate net of each
# finger. The gates of each half are joined by a poly spine, which faces the
# other row: the PMOS row is drawn mirrored.
GATE_NETS   = {
    "n": (["fb", "t1"] * 4 + ["fb"] + ["t10", "fb"] * 4, ["g100"] * 8 + ["g100_n"] * 8),
    "p": (["fb", "t10"] * 4 + ["fb"] + ["t1", "fb"] * 4, ["g100"] * 8 + ["g100_n"] * 8),
}
GATE_BUSES = {"t1": (0.7, 3.7), "t10": (4.6, 7.6), "fb": (8.8, 11.8)}
VERTICALS  = {"fb": -31.5, "t1": -13.0, "t10": -9.5}   # third-metal lines, centre x
LINE_HALF  = 0.75


# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

def read_array():
    """{unit: (column, row)} from the picture, and each unit's entry end."""
    lines = [line.split() for line in ARRAY.strip().splitlines()]
    places = {}
    for line, numbers in enumerate(lines):
        for column, number in enumerate(numbers, start=1):
            places[int(number)] = (column, ROWS - 1 - line)
    if sorted(places) != list(range(1, 51)):
        raise LayoutError("the array does not hold units 1 to 50 once each")

    entry = {1: "bottom"}
    for unit in range(1, 50):
        exit_end = "top" if entry[unit] == "bottom" else "bottom"
        (c1, r1), (c2, r2) = places[unit], places[unit + 1]
        if r2 == r1:
            entry[unit + 1] = exit_end
        elif r2 - r1 == (1 if exit_end == "top" else -1):
            entry[unit + 1] = "bottom" if r2 > r1 else "top"
        else:
            raise LayoutError(f"units {unit} and {unit + 1} share no channel")
    return places, entry


class UnitArray:
    """Units and dummies, their links, and the p-tap ring on VSS."""

    def __init__(self, art, unit):
        self.art = art
        self.places, self.entry = read_array()
        heads = sorted((shape.bbox() for shape in unit.shapes(art.index("met1")).each()), key=lambda b: b.bottom)
        if len(heads) != 2:
            raise LayoutError("the unit cell has no two first-metal heads")
        self.head = {"bottom": heads[0], "top": heads[1]}
        self.pitch_y = self.head["top"].top - self.head["bottom"].bottom + nm(GAP)
        outline = unit.bbox()
        for row in range(ROWS):
            for column in range(COLUMNS):
                art.cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(self.centre(column, row))))
            # the unit's implants (rpm 86/20 and psdm) over a whole row as one
            # shape, as the kit's generator draws an array
            for layer in (art.layout.layer(86, 20), art.index("psdm")):
                found = db.Region(unit.shapes(layer)).bbox()
                art.cell.shapes(layer).insert(
                    box(found.left, found.bottom, found.right + (COLUMNS - 1) * nm(PITCH_X), found.top).moved(
                        self.centre(0, row)))
        self.draw_links()
        self.draw_ring(outline)

    def centre(self, column, row):
        return db.Vector(column * nm(PITCH_X), row * self.pitch_y)

    def end(self, unit, side):
        column, row = self.places[unit]
        return self.head[side].moved(self.centre(column, row))

    def exit(self, unit):
        return "top" if self.entry[unit] == "bottom" else "bottom"

    def channel(self, index):
        """Lower edge of channel index, under row index, where its tracks start."""
        return (index - 1) * self.pitch_y + self.head["top"].top

    def channel_of(self, unit, side):
        return self.channel(self.places[unit][1] + (side == "top"))

    def draw_links(self):
        art = self.art
        for unit in range(1, 50):
            first, second = self.end(unit, self.exit(unit)), self.end(unit + 1, self.entry[unit + 1])
            (c1, r1), (c2, r2) = self.places[unit], self.places[unit + 1]
            if r1 == r2 and abs(c1 - c2) == 1:
                art.rect("met1", box(min(first.right, second.right) - 100, first.bottom,
                                     max(first.left, second.left) + 100, first.top))
            elif c1 == c2:
                art.rect("met1", first + second)
            elif unit in JUMPERS:
                self.jumper(unit, first, second)
            else:
                raise LayoutError(f"units {unit} and {unit + 1} need a jumper, and JUMPERS gives none")

        # dummies: every head on VSS, strapped down each end column into the ring
        low, high = self.channel(0) - nm(MARGIN) - 200, self.channel(ROWS) + nm(GAP + MARGIN) + 200
        for column in (0, COLUMNS - 1):
            x = column * nm(PITCH_X)
            art.rect("met1", box(x + self.head["top"].left, low, x + self.head["top"].right, high))

    def jumper(self, unit, first, second):
        """Risers from both heads into the channel, joined on second metal."""
        art = self.art
        low = self.channel_of(unit, self.exit(unit))
        bottom, top = (low + nm(value) for value in TRACKS[JUMPERS[unit]])
        ends = []
        for head in (first, second):
            # a lower head's riser takes the left half, an upper head's the right
            middle = head.center().x
            if head.bottom < low:
                riser = box(middle - nm(RISER) - 400, head.bottom, middle - 400, top)
            else:
                riser = box(middle + 400, bottom, middle + 400 + nm(RISER), head.top)
            art.rect("met1", riser)
            ends.append(art.via("via1", box(riser.left, bottom, riser.right, top)))
        art.rect("met2", ends[0] + ends[1])

    def draw_ring(self, outline):
        art = self.art
        inner = box(outline.left - nm(MARGIN), self.channel(0) - nm(MARGIN),
                    (COLUMNS - 1) * nm(PITCH_X) + outline.right + nm(MARGIN), self.channel(ROWS) + nm(GAP + MARGIN))
        self.ring = art.ring("p", inner, metal=("bottom", "top", "left", "right"))

    def stack(self, unit, side):
        """Vias from a head up to a third-metal pad over it."""
        return self.art.stack(("via1", "via2"), self.end(unit, side))


# ------------------------------------------------------------------------------
# Range gates
# ------------------------------------------------------------------------------

class Gates:
    """The four range gates in two rows, each in a tap ring of its own."""

    def __init__(self, art):
        self.art = art
        self.rows, self.rings = {}, {}
        for kind, (x, y) in GATE_ROWS.items():
            regions, gates = GATE_NETS[kind]
            place = db.Trans(db.Vector(nm(x), nm(y)))
            if kind == "p":
                place = db.Trans(db.Vector(nm(x), nm(y + GATE_WIDTH))) * FLIP_Y
            row = Row(art, place, kind, nm(GATE_WIDTH), nm(GATE_LENGTH), gates, regions, ["spine"] * len(gates))
            inner = box(-300, -740, row.extent + 300, nm(GATE_WIDTH) + 750)
            if kind == "p":
                art.rect("nwell", inner.enlarged(TAP + 250, TAP + 250), place)
            # first metal on the side away from the other row, the row frame's bottom
            tap = "p" if kind == "n" else "n"
            self.rings[kind] = art.ring(tap, inner, place, metal=("bottom",))
            self.rows[kind] = row
        self.draw_buses()
        self.draw_gate_lines()

    def draw_buses(self):
        art = self.art
        self.buses = {}
        for kind, row in self.rows.items():
            regions = GATE_NETS[kind][0]
            for net, (low, high) in GATE_BUSES.items():
                strips = []
                for index, region in enumerate(regions):
                    if region == net:
                        row.tap_bus(index, nm(low), nm(high))
                        strips.append(row.placed(row.strips[index]))
                centre = nm(VERTICALS[net])
                left = min(centre - nm(LINE_HALF), min(strip.left for strip in strips))
                right = max(centre + nm(LINE_HALF), max(strip.right for strip in strips))
                band = row.placed(box(0, nm(low), 1, nm(high)))
                self.buses[kind, net] = art.rect("met2", box(left, band.bottom, right, band.top))

    def draw_gate_lines(self):
        """Each gate bar of the lower row joined straight up to the same net's bar in the upper row."""
        art = self.art
        self.gate_lines = {}
        lower, upper = self.rows["n"], self.rows["p"]
        for net in ("g100", "g100_n"):
            bars = [lower.placed(lower.bar(net, "spine")), upper.placed(upper.bar(net, "spine"))]
            pads = [art.via("via1", box(bars[0].left, bars[0].bottom, bars[0].right, bars[0].top + 250)),
                    art.via("via1", box(bars[1].left, bars[1].bottom - 250, bars[1].right, bars[1].top))]
            self.gate_lines[net] = art.rect("met2", box(pads[0].left, pads[0].bottom, pads[0].right, pads[1].top))

    def line(self, net, reach=None):
        """A third-metal line at the net's x, with vias to both rows' buses, and on to reach."""
        centre = nm(VERTICALS[net])
        buses = [self.buses[kind, net] for kind in ("n", "p")]
        span = buses + ([reach] if reach else [])
        shape = box(centre - nm(LINE_HALF), min(part.bottom for part in span),
                    centre + nm(LINE_HALF), max(part.top for part in span))
        for bus in buses:
            self.art.via("via2", box(shape.left, bus.bottom, shape.right, bus.top))
        return self.art.rect("met3", shape)


# ------------------------------------------------------------------------------
# Wiring and pins
# ------------------------------------------------------------------------------

def wire(art, array, gates):
    labels = []

    # VCM on unit 1's own entry contact
    vcm = array.stack(1, array.entry[1])
    labels.append(("met3", "VCM", vcm))

    # each tap from its unit's exit contact, along the heads to its line
    for name, unit in TAPS.items():
        pad = array.stack(unit, array.exit(unit))
        net = name.lower()
        line = gates.line(net, pad)
        art.rect("met3", box(line.left, pad.bottom, pad.right, pad.top))

    # TOP from the last unit's exit contact, out past the ring on the right
    pad = array.stack(50, array.exit(50))
    edge = array.ring["right"].right + 2000
    top = art.rect("met3", box(pad.left, pad.bottom, edge, pad.top))
    labels.append(("met3", "TOP", box(edge - 2000, top.bottom, edge, top.top)))

    # FB from both rows to its line on the left
    fb = gates.line("fb")
    labels.append(("met3", "FB", fb))

    # VSS: the gates' p-tap ring to the array's
    strip = gates.rings["n"]["bottom"]
    art.rect("met1", box(strip.left, strip.bottom, array.ring["left"].right, strip.top))
    labels.append(("met1", "VSS", array.ring["bottom"]))
    labels.append(("met1", "AVDD", gates.rings["p"]["bottom"]))
    labels.append(("met2", "G100", gates.gate_lines["g100"]))
    labels.append(("met2", "G100_N", gates.gate_lines["g100_n"]))
    for metal, text, shape in labels:
        art.label(metal, text, shape)


def build(devices):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wb_feedback")
    art = Art(layout, top)
    unit = kit_cell(art, devices, "sky130_fd_pr__res_high_po_5p73_", "wb_feedback_unit")
    array = UnitArray(art, unit)
    gates = Gates(art)
    wire(art, array, gates)
    finish(art)
    return layout


if __name__ == "__main__":
    sys.exit(command("wb_feedback", build))
