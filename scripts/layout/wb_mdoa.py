#!/usr/bin/env python3
# ==============================================================================
# wb_mdoa.py: layout of the multi-differential op-amp wb_mdoa
# ==============================================================================

import sys

import klayout.db as db

from drawing import (FLIP_X, FLIP_Y, HEAD, MCON, MCON_SPACE, R0, R90, TAP, TURN, Art, Device, LayoutError, Row,
                     box, command, finish, frame, kit_cell, nm, rails, row_extent)

# ------------------------------------------------------------------------------
# Kit-drawn devices
# ------------------------------------------------------------------------------

def kit_cells(art, path):
    """The capacitor unit and the resistor that Magic drew, as cells of the layout."""
    capacitor = kit_cell(art, path, "sky130_fd_pr__cap_mim_m3_1_", "wb_mdoa_capacitor")
    resistor = kit_cell(art, path, "sky130_fd_pr__res_high_po_1p41_", "wb_mdoa_resistor")

    # The unit keeps its plates and the contacts of its top plate. The strip
    # that lifts its bottom plate to met4 is dropped, because the bottom plates
    # are joined on met3 and met4 carries the top plate alone.
    plate = db.Region(capacitor.shapes(art.index("capm")))
    if plate.count() != 1:
        raise LayoutError("the capacitor unit has no single capm plate")
    for name in ("via3", "met4"):
        shapes = capacitor.shapes(art.index(name))
        for shape in list(shapes.each()):
            if not plate.bbox().contains(shape.bbox().center()):
                shapes.erase(shape)
    capacitor.shapes(art.layout.layer(235, 4)).clear()
    return capacitor, resistor, plate.bbox()


def switch_cells(art, path):
    """The chopper switches that Magic drew, one cell for each kind."""
    names = ("switch_input_n", "switch_input_p", "switch_drain_n", "switch_mirror_p")
    return {name: kit_cell(art, path, name, f"wb_mdoa_{name}") for name in names}


# ------------------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------------------

# The input array is centred on the origin. Pair 1 sits in the top left and
# bottom right wells, pair 2 in the other two, and each well holds the two
# halves of its pair as P P N N between dummies. Each well feeds its own tail
# string, outside the deep n-well beyond its outer edge, so that the four
# source legs are mirror images of one another.
IN_WIDTH     = 22.0     # finger width of the input devices
IN_LENGTH    = 8.0
WELL_X       = 1.6      # half the space between the diffusions of side-by-side wells
WELL_Y       = 2.4      # half the space between the two rows of wells
TAIL_WIDTH   = 46.0     # width of each of the four tail strings
TAIL_LENGTH  = 0.9
TRACKS       = {"GP1": 1.5, "GN2": 0.5, "GN1": -0.5, "GP2": -1.5}   # gate tracks in the channel
TRACK_HALF   = 0.35
STUB         = 0.36

# vertical third-metal wires between the blocks
CHANNEL      = {"NBIAS": 56.6, "MIRROR": 57.8, "STAGE1": 59.0, "DP": 60.2, "DN": 61.4}
CHANNEL_HALF = 0.4

# mirror row above the input array
MIRROR_WIDTH   = 24.0
MIRROR_LENGTH  = 5.0
MIRROR_FINGERS = 20
CASCODE_WIDTH  = 15.0
CASCODE_LENGTH = 1.0
MIRROR_ORIGIN  = (-54.69, 41.70)

# output stage to the right of the input array, capacitors above it
DRIVER_WIDTH   = 50.0
DRIVER_LENGTH  = 1.0
DRIVER_FINGERS = 20
HEADER_LENGTH  = 0.5
HEADER_FINGERS = 8
SINK_WIDTH     = 39.0
SINK_LENGTH    = 4.0
SINK_FINGERS   = 4
OUTPUT_ORIGIN  = (61.36, -36.99)
CAPACITOR_ORIGIN = (69.70, 20.20)   # lower left capm corner of the array
CAPACITOR_GAP  = 1.6
RESISTOR_CENTRE = (78.0, 18.0)
STAGE1_LINE    = (17.4, 18.6)       # third-metal STAGE1 wire over the resistor


def track(name):
    centre = TRACKS[name]
    return nm(centre - TRACK_HALF), nm(centre + TRACK_HALF)


# ------------------------------------------------------------------------------
# Input array and tails
# ------------------------------------------------------------------------------

WELL_GATES   = ["tail", "a", "a", "b", "b", "tail"]
WELL_REGIONS = ["tail", "tail", "sa", "tail", "sb", "tail", "tail"]
WELL_HEADS   = ["top", "bottom", "bottom", "bottom", "bottom", "top"]
WELL_EXTENT  = row_extent(6, nm(IN_LENGTH), WELL_REGIONS)

STRING_GATES   = ["nbias"] * 8
STRING_REGIONS = ["tail"] + [None] * 7 + ["vss"]
STRING_EXTENT  = row_extent(8, nm(TAIL_LENGTH), STRING_REGIONS)

# inside each well, in the well's own frame
W = WELL_EXTENT
H = nm(IN_WIDTH)
WELL_RING  = box(-300, -740, W + 300, H + 750)       # inner edge of the p-tap ring
WELL_HOLE  = box(-960, -1400, W + 960, H + 1410)     # opening in the n-well
WELL_COMB  = box(15, H + 150, W - 15, H + 1600)      # first-metal TAIL comb, over the dummies' bars
BUS_A      = (2000, 6000)                            # DP bus over the diffusion
BUS_B      = (8000, 12000)                           # DN bus


class InputArray:
    """Four isolated wells of input devices with their tail strings and rings."""

    def __init__(self, art):
        self.art = art
        origin = frame(R0, nm(-WELL_X) - W, nm(WELL_Y))
        self.wells = {
            "TL": (1, origin),
            "TR": (2, FLIP_X * origin),
            "BL": (2, FLIP_Y * origin),
            "BR": (1, TURN * origin),
        }
        self.hole_x = nm(WELL_X) + W + 960
        self.hole_y = nm(WELL_Y) + H + 1410
        self.nwell_x = self.hole_x + 1500
        self.nwell_y = self.hole_y + 1500
        self.string_y = self.nwell_y + 500
        self.ring_x = self.nwell_x + 400
        self.ring_y = self.string_y + STRING_EXTENT + 300
        self.combs, self.lines, self.stub_x = {}, {}, []
        self.draw_wells()
        self.draw_wells_rings()
        self.draw_strings()
        self.draw_gate_tracks()
        self.draw_lines()
        self.draw_tail_straps()

    def draw_wells(self):
        art = self.art
        for name, (pair, place) in self.wells.items():
            row = Row(art, place, "n", H, nm(IN_LENGTH), WELL_GATES, WELL_REGIONS, WELL_HEADS)
            for index, net in enumerate(WELL_REGIONS):
                if net == "tail":
                    row.extend(index, WELL_COMB.bottom)
            self.combs[name] = art.rect("met1", WELL_COMB, place)
            art.ring("p", WELL_RING, place, metal=("top",))
            row.tap_bus(2, *BUS_A)
            row.tap_bus(4, *BUS_B)
            self.draw_stubs(name, pair, row)

    def draw_stubs(self, name, pair, row):
        """Gate bars down or up to their tracks in the channel between the rows."""
        art = self.art
        for net, device in (("a", "P"), ("b", "N")):
            bar = row.placed(row.bar(net, "bottom"))
            low, high = track(f"G{device}{pair}")
            x = bar.left + 1000 if name in ("TL", "TR") else bar.right - 1000 - nm(STUB)
            art.rect("met1", box(x, min(bar.bottom, low), x + nm(STUB), max(bar.top, high)))
            art.via("via1", box(x, low, x + nm(STUB), high))
            self.stub_x.append(x)

    def draw_wells_rings(self):
        art = self.art
        dnwell = box(-(self.nwell_x - 400), -(self.nwell_y - 400), self.nwell_x - 400, self.nwell_y - 400)
        art.rect("dnwell", dnwell)
        nwell = db.Region(box(-self.nwell_x, -self.nwell_y, self.nwell_x, self.nwell_y))
        for pair, place in self.wells.values():
            nwell -= db.Region(place * WELL_HOLE)
        art.region("nwell", nwell)

        # n-tap ring of the deep n-well, tied to AVDD at the top centre
        tap_x, tap_y = self.hole_x + 450, self.hole_y + 450
        art.ring("n", box(-tap_x, -tap_y, tap_x, tap_y))
        self.avdd_pad = box(-3000, tap_y, 3000, tap_y + TAP)
        art.cuts("mcon", self.avdd_pad.enlarged(-120, -120), MCON, MCON_SPACE)
        art.rect("met1", self.avdd_pad)
        art.via("via1", self.avdd_pad)
        art.via("via2", self.avdd_pad)

        # p-tap ring on VSS outside the deep n-well and the tails
        inner = box(-self.ring_x, -self.ring_y, self.ring_x, self.ring_y)
        sides = art.ring("p", inner, metal=("bottom", "top", "left", "right"))
        self.rails = rails(art, sides)

    def draw_strings(self):
        """Four tail strings of eight gates, diagonal pairs on each tail."""
        art = self.art
        x = -nm(WELL_X) - W // 2 - nm(TAIL_WIDTH) // 2
        origin = frame(R90, x + nm(TAIL_WIDTH), self.string_y)
        strings = {"TL": origin, "TR": FLIP_X * origin, "BL": FLIP_Y * origin, "BR": TURN * origin}
        spans = {0: (0, nm(TAIL_WIDTH) - 450), 8: (0, nm(TAIL_WIDTH) - 450)}
        self.nbias_pads = {}
        for name, place in strings.items():
            row = Row(art, place, "n", nm(TAIL_WIDTH), nm(TAIL_LENGTH), STRING_GATES, STRING_REGIONS,
                      ["spine"] * 8, spans)
            comb = self.combs[name]
            drain = row.placed(row.strips[0])
            # The wide leg starts 0.3 um inside the comb, so that the drains
            # beside the comb keep the spacing of wide metal.
            if drain.center().y > 0:
                leg = box(drain.left, comb.bottom + 300, drain.right, drain.top)
            else:
                leg = box(drain.left, drain.bottom, drain.right, comb.top - 300)
            art.rect("met1", leg)
            source = row.placed(row.strips[8])
            rail = self.rails["top" if source.center().y > 0 else "bottom"]
            art.rect("met1", box(source.left, min(source.bottom, rail.bottom + 100), source.right,
                                 max(source.top, rail.top - 100)))
            spine = row.placed(row.bar("nbias", "spine"))
            middle = spine.center().y
            pad = box(spine.left - 50, middle - 700, spine.right + 50, middle + 700)
            art.rect("met1", pad)
            self.nbias_pads[name] = art.via("via1", pad)

    def draw_gate_tracks(self):
        art = self.art
        left = -(self.ring_x + TAP + 750) - 400
        right = max(self.stub_x) + nm(STUB) + 200
        self.tracks = {}
        for name in TRACKS:
            low, high = track(name)
            self.tracks[name] = art.rect("met2", box(left, low, right, high))

    def draw_tail_straps(self):
        """Each tail joined across its diagonal, TAIL1 round the left side and TAIL2 round the right.

        The straps carry only the difference of the two halves' currents. The
        bottom runs cross under the array at two heights, so the top jogs are
        set at the same two heights, which keeps the risers of equal length.
        """
        art = self.art
        side = self.hole_x + 200
        outer = W + nm(WELL_X)
        inner = nm(WELL_X)
        for upper, lower, sign, run in (("TL", "BR", -1, (50, 600)), ("TR", "BL", 1, (850, 1400))):
            top, bottom = self.combs[upper], self.combs[lower]
            x = sign * side
            jog = box(x + sign * 400, top.bottom + run[0], sign * (outer - 3500), top.bottom + run[1])
            art.rect("met2", jog)
            art.via("via1", box(sign * (outer - 2000), jog.bottom, sign * (outer - 3500), jog.top))
            art.via("via2", box(x - 400, jog.bottom, x + 400, jog.top))
            low, high = bottom.bottom + run[0], bottom.bottom + run[1]
            art.rect("met3", box(x - 400, low, x + 400, jog.top))
            art.via("via2", box(x - 400, low, x + 400, high))
            art.rect("met2", box(x + sign * 400, low, -sign * (inner + 1900), high))
            art.via("via1", box(-sign * (inner + 400), low, -sign * (inner + 1900), high))

    def draw_lines(self):
        """Second-metal DP, DN and NBIAS lines out to the channel.

        DP and DN both run on past the farther of their two risers, so that
        the two drain nets are drawn alike up to the drain chopper.
        """
        art = self.art
        start = -nm(WELL_X) - W + 100
        end = nm(max(CHANNEL["DP"], CHANNEL["DN"]) + CHANNEL_HALF) + 200
        for sign in (1, -1):
            for net, (low, high) in (("DP", BUS_A), ("DN", BUS_B)):
                y1, y2 = sign * (nm(WELL_Y) + low), sign * (nm(WELL_Y) + high)
                self.lines[net, sign] = art.rect("met2", box(start, y1, end, y2))
            pads = [pad for pad in self.nbias_pads.values() if (pad.center().y > 0) == (sign > 0)]
            low, high = pads[0].bottom, pads[0].top
            self.lines["NBIAS", sign] = art.rect("met2", box(min(pad.left for pad in pads), low,
                                                             nm(CHANNEL["NBIAS"] + CHANNEL_HALF), high))


# ------------------------------------------------------------------------------
# Chopper switches
# ------------------------------------------------------------------------------

STRIP_HALF = 130      # first metal on a switch strip under via1
GATE_BAR   = 340      # height of a first-metal gate bar with via1 in it
GATE_LINE  = 400      # height of a second-metal gate line


def strip_via(art, strip, low, high):
    """Via1 cuts down a switch strip between low and high, on first metal wide enough for them."""
    centre = strip.center().x
    art.rect("met1", box(centre - STRIP_HALF, strip.bottom, centre + STRIP_HALF, strip.top))
    art.cuts("via1", box(centre - 75, low + 85, centre + 75, high - 85), 150, 170)


def bar_via(art, x, bar):
    """One via1 in a first-metal gate bar, centred on x."""
    art.cuts("via1", box(x - 75, bar.bottom + 95, x + 75, bar.top - 95), 150, 170)


def join_gates(art, device):
    """Gate contacts above and below joined round the left end; the bars above and below."""
    link_right = device.strips[0].center().x - STRIP_HALF - 170
    link_left = link_right - 300
    top = min(pad.bottom for pad in device.top)
    bottom = max(pad.top for pad in device.bottom)
    upper = art.rect("met1", box(link_left, top, max(pad.right for pad in device.top), top + GATE_BAR))
    lower = art.rect("met1", box(link_left, bottom - GATE_BAR, max(pad.right for pad in device.bottom), bottom))
    art.rect("met1", box(link_left, lower.bottom, link_right, upper.top))
    return {"top": upper, "bottom": lower, "x": (link_left + link_right) // 2}


def gate_line(bar, side):
    """The second-metal line over a gate bar, grown away from the diffusion."""
    if side == "top":
        return box(bar.left, bar.bottom, bar.right, bar.bottom + GATE_LINE)
    return box(bar.left, bar.top - GATE_LINE, bar.right, bar.top)


# ------------------------------------------------------------------------------
# Input chopper (CH1)
# ------------------------------------------------------------------------------

# The sixteen switches of CH1 sit in eight wells left of the input array, one
# p-well and one n-well for each gate net, each tied to its net. The cells form
# a quad about the channel as the input wells do, GP1 top left, GN2 top right,
# GP2 bottom left and GN1 bottom right, so that the switches of pair 1 mirror
# those of pair 2 about the array's centre line. The p-wells share a deep
# n-well on AVDD beside the channel, and the n-wells sit 4.5 um beyond it. In
# each cell the switch from the pair's own input is on the left and the one
# from the other input on the right, and every line runs out on second metal
# to the port column at the left edge.
CHOP_X       = -72700                 # centre of the quad
CELL_X       = 6110                   # cell centre from the quad centre
CELL_HALF    = (4800, 6100)           # half the inner size of a cell's tap ring
SWITCH_Y     = {"n": 7760, "p": 26960}                        # device centres from the channel
SWITCH_X     = {"n": (-1700, 1700), "p": (-2200, 2200)}       # own and other switch
CELL_BANDS   = {"G": (-4500, -3100), "LX": (-2600, -1200), "LY": (-700, 700),
                "RX": (1200, 2600), "RY": (3100, 4500)}       # from the device centre, outward
CELL_MARGIN  = 250                    # well beyond a cell's tap ring
RISER_X      = 3600                   # gate net riser from the cell centre
VSS_STRIP_Y  = 17700                  # substrate taps between the two kinds of well
CHOP_TOP     = 34120                  # inner edge of the quad's p-tap ring
PORT_X       = {"P1": -88000, "N1": -89000, "P2": -90000, "N2": -91000, "CHOPQ": -92000, "CHOPQ_N": -93000}
PORT_HALF    = 300
CHOP_AVDD_X  = -66000                 # riser from the deep n-well's ring to the mirror's ring

# gate net, own input, other input of each cell
QUAD = {
    ("left", 1):   ("GP1", "P1", "N1"),
    ("right", 1):  ("GN2", "N2", "P2"),
    ("left", -1):  ("GP2", "P2", "N2"),
    ("right", -1): ("GN1", "N1", "P1"),
}

# gates of the own and the other switch
CELL_GATES = {"n": ("CHOPQ_N", "CHOPQ"), "p": ("CHOPQ", "CHOPQ_N")}


class SwitchCell:
    """The two switches of one gate net and one kind, in a well tied to that net."""

    def __init__(self, art, cell, kind, column, sign):
        self.art, self.kind, self.column, self.sign = art, kind, column, sign
        self.gate, own, other = QUAD[column, sign]
        self.x = CHOP_X + (-CELL_X if column == "left" else CELL_X)
        self.y = sign * SWITCH_Y[kind]
        self.devices = [Device(art, cell, self.x + offset, self.y, anchor="centre") for offset in SWITCH_X[kind]]
        half_x, half_y = CELL_HALF
        inner = box(self.x - half_x, self.y - half_y, self.x + half_x, self.y + half_y)
        self.sides = art.ring("p" if kind == "n" else "n", inner, metal=("left", "right"))
        self.well = inner.enlarged(TAP + CELL_MARGIN, TAP + CELL_MARGIN)
        if kind == "p":
            art.rect("nwell", self.well)

        # lines that leave the cell: net, y range, right end
        self.lines = []
        outer, inner_side = ("top", "bottom") if sign > 0 else ("bottom", "top")
        letter = "L" if column == "left" else "R"
        for device, net, band, gate, side in ((self.devices[0], own, letter + "X", CELL_GATES[kind][0], outer),
                                              (self.devices[1], other, letter + "Y", CELL_GATES[kind][1], inner_side)):
            low, high = self.band(band)
            for index, strip in enumerate(device.strips):
                if index % 2:
                    strip_via(art, strip, low, high)
            self.lines.append((net, (low, high), device.strips[-1].right + 200))
            bars = join_gates(art, device)
            bar_via(art, bars["x"], bars[side])
            line = gate_line(bars[side], side)
            self.lines.append((gate, (line.bottom, line.top), bars["x"] + 200))

        # gate net on every outer strip, the ring and the riser
        low, high = self.band("G")
        for device in self.devices:
            for strip in device.strips[::2]:
                strip_via(art, strip, low, high)
        self.g_band = art.rect("met2", box(self.sides["left"].left, low, self.sides["right"].right, high))
        side = self.sides["right"]
        art.cuts("via1", box(side.left + 130, low + 85, side.right - 130, high - 85), 150, 170)
        self.riser_x = self.x + RISER_X

    def band(self, name):
        low, high = CELL_BANDS[name]
        if self.sign > 0:
            return self.y + low, self.y + high
        return self.y - high, self.y - low


class InputChopper:
    """CH1: the quad of switch cells, its wells and rings, and the port column."""

    def __init__(self, art, cells, inputs):
        self.art = art
        self.cells = [SwitchCell(art, cells[f"switch_input_{kind}"], kind, column, sign)
                      for kind in ("n", "p") for sign in (1, -1) for column in ("left", "right")]
        self.draw_wells()
        self.draw_lines()
        self.draw_risers(inputs)

    def draw_wells(self):
        art = self.art
        holes = [cell.well for cell in self.cells if cell.kind == "n"]
        left = min(hole.left for hole in holes)
        right = max(hole.right for hole in holes)
        top = max(hole.top for hole in holes)

        # deep n-well under the p-wells, with its n-tap ring on AVDD
        nwell = box(left - 1500, -top - 1500, right + 1500, top + 1500)
        art.rect("dnwell", nwell.enlarged(-400, -400))
        region = db.Region(nwell)
        for hole in holes:
            region -= db.Region(hole)
        art.region("nwell", region)
        ring = art.ring("n", box(left - 450, -top - 450, right + 450, top + 450), metal=("top",))
        self.avdd = ring["top"]

        # p-tap ring on VSS round the quad, with strips between the two kinds of well
        inner = box(nwell.left - 400, -CHOP_TOP, nwell.right + 400, CHOP_TOP)
        sides = art.ring("p", inner, metal=("bottom", "top", "left", "right"))
        self.rails = rails(art, sides)
        for sign in (1, -1):
            low = sign * VSS_STRIP_Y
            art.tap("p", box(inner.left, min(low, low + sign * TAP), inner.right, max(low, low + sign * TAP)))

    def draw_lines(self):
        """Second-metal lines from the cells to the port column, with one via2 each."""
        art = self.art
        spans = {}
        for cell in self.cells:
            for net, (low, high), end in cell.lines:
                key = (net, low, high)
                spans[key] = max(spans.get(key, end), end)
        reach = {net: [] for net in PORT_X}
        for (net, low, high), end in sorted(spans.items()):
            x = PORT_X[net]
            art.rect("met2", box(x - PORT_HALF, low, end, high))
            art.via("via2", box(x - PORT_HALF, low, x + PORT_HALF, high))
            reach[net] += [low, high]
        self.reach = {net: (min(values), max(values)) for net, values in reach.items()}

    def draw_risers(self, inputs):
        """Each gate net on third metal from its two cells down to its track."""
        art = self.art
        self.tracks = {}
        for cell in self.cells:
            if cell.kind != "n":
                continue
            partner = next(other for other in self.cells if other.kind == "p" and other.gate == cell.gate)
            low, high = track(cell.gate)
            x = cell.riser_x
            reach = partner.g_band
            riser = art.rect("met3", box(x - PORT_HALF, min(low, reach.bottom), x + PORT_HALF,
                                         max(high, reach.top)))
            for shape in (cell.g_band, partner.g_band):
                art.via("via2", box(riser.left, shape.bottom, riser.right, shape.top))
            art.via("via2", box(riser.left, low, riser.right, high))
            start = inputs.tracks[cell.gate].left
            self.tracks[cell.gate] = art.rect("met2", box(riser.left, low, start + 1000, high))

        # the quad's rails joined to the input array's, and AVDD up to the mirror's ring
        for side in ("top", "bottom"):
            rail = self.rails[side]
            art.rect("met1", box(rail.right - 100, rail.bottom, inputs.rails["left"].left + 100, rail.top))


# ------------------------------------------------------------------------------
# Mirror and cascodes
# ------------------------------------------------------------------------------

# Twenty fingers in the order A B B A repeated, A for xmirror1 and B for
# xmirror2, with each drain shared by two fingers of one device. The cascode
# islands follow in the order xcas1 xcas2 xcas2 xcas1, then the pull-up. CH3
# sits at the left end of the row in the same n-well, eight single fingers in
# the order A B C D D C B A, so that its four switches share one centroid and
# the drains DM1 and DM2 (d1 and d2) reach it on buses of the same length.
MIRROR_REGIONS = ["avdd" if index % 2 else ("d1" if index // 2 % 2 == 0 else "d2")
                  for index in range(MIRROR_FINGERS + 1)]
MIRROR_EXTENT  = row_extent(MIRROR_FINGERS, nm(MIRROR_LENGTH), MIRROR_REGIONS)
CASCODE_NETS   = [("c1", "mirror"), ("c2", "stage1"), ("c2", "stage1"), ("c1", "mirror")]
CASCODE_EXTENT = row_extent(2, nm(CASCODE_LENGTH), ["c1", "mirror", "c1"])
PULLUP_END     = 450
PULLUP_Y       = 16500
MIRROR_BUSES   = {"d1": (800, 3800), "d2": (4400, 7400), "c1": (800, 3800), "c2": (4400, 7400),
                  "mirror": (8000, 11000), "stage1": (11600, 14400)}
MIRROR_TOP     = nm(MIRROR_WIDTH) + 300      # inner edge of the top of the n-tap ring
MIRROR_LEFT    = -12300                      # inner edge of the left of the n-tap ring
ISLANDS_X      = MIRROR_EXTENT + 800

# CH3 switches: drain, cascode source, gate
MIRROR_SWITCHES = {
    "dm1_cas1": ("d1", "c1", "CHOPQ"),
    "dm1_cas2": ("d1", "c2", "CHOPQ_N"),
    "dm2_cas2": ("d2", "c2", "CHOPQ"),
    "dm2_cas1": ("d2", "c1", "CHOPQ_N"),
}
MIRROR_SWITCH_ORDER = ["dm1_cas1", "dm1_cas2", "dm2_cas2", "dm2_cas1",
                       "dm2_cas1", "dm2_cas2", "dm1_cas2", "dm1_cas1"]
SWITCH_PITCH   = 1400
SWITCH_RIGHT   = -1100                       # centre of the last switch
SWITCH_CENTRE  = 5550
CASCODE_LINES  = {"c1": (7900, 8900), "c2": (9300, 10300)}   # from CH3 to the islands


class Mirror:
    """The mirror row, the cascode islands, the pull-up and CH3 in one n-well."""

    def __init__(self, art, cells):
        self.art = art
        self.place = frame(R0, nm(MIRROR_ORIGIN[0]), nm(MIRROR_ORIGIN[1]))
        self.draw()
        self.draw_switches(cells["switch_mirror_p"])

    def at(self, x, y=0):
        return self.place * frame(R0, x, y)

    def frame_y(self, low, high):
        return self.place.disp.y + low, self.place.disp.y + high

    def draw(self):
        art = self.art
        mirror = Row(art, self.place, "p", nm(MIRROR_WIDTH), nm(MIRROR_LENGTH), ["mirror"] * MIRROR_FINGERS,
                     MIRROR_REGIONS, ["bottom"] * MIRROR_FINGERS)
        x = ISLANDS_X
        islands = []
        for source, drain in CASCODE_NETS:
            islands.append(Row(art, self.at(x), "p", nm(CASCODE_WIDTH), nm(CASCODE_LENGTH), ["pcas", "pcas"],
                               [source, drain, source], ["top", "top"]))
            x += CASCODE_EXTENT + 600
        x += 200
        pullup = Row(art, self.at(x, PULLUP_Y), "p", 1000, 500, ["pdn_n"], ["stage1", "avdd"], ["bottom"],
                     end=PULLUP_END)
        right = x + 2 * PULLUP_END + 500

        # n-well and its tap ring, first metal all round on AVDD
        art.rect("nwell", box(MIRROR_LEFT - 660, -1400, right + 960, MIRROR_TOP + 660), self.place)
        sides = art.ring("n", box(MIRROR_LEFT, -740, right + 300, MIRROR_TOP), self.place,
                         metal=("bottom", "top", "left", "right"))
        self.sides = sides
        self.rails = rails(art, {side: shape for side, shape in sides.items() if side != "bottom"})
        self.rails["bottom"] = rails(art, {"bottom": sides["bottom"]}, outward=100)["bottom"]
        for index, net in enumerate(MIRROR_REGIONS):
            if net == "avdd":
                mirror.extend(index, MIRROR_TOP)
        pullup.extend(1, MIRROR_TOP - PULLUP_Y)

        # MIRROR gates, joined to the drains of xcas1
        bar = mirror.placed(mirror.bar("mirror", "bottom"))
        for island in (islands[0], islands[3]):
            island.extend(1, -390)
        end = islands[3].placed(islands[3].strips[1])
        art.rect("met1", box(bar.left, bar.bottom, end.right, bar.top))

        # PCAS gates, joined over the islands and taken up on met2
        bars = [island.placed(island.bar("pcas", "top")) for island in islands]
        art.rect("met1", box(bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top))
        gate = islands[1].gate_x[0]
        top = islands[1].bar("pcas", "top").top
        pad = islands[1].placed(box(gate[0] + 200, nm(CASCODE_WIDTH) - 200, gate[1] - 200, top))
        art.rect("met1", pad)
        art.via("via1", pad)
        self.pcas = art.rect("met2", box(pad.left, pad.bottom, pad.right, self.rails["top"].top))

        # PDN_N gate of the pull-up, out to the right on met2
        gate = pullup.placed(pullup.bar("pdn_n", "bottom"))
        pad = box(gate.left - 20, gate.bottom - 250, gate.right + 20, gate.top)
        art.rect("met1", pad)
        self.pdn_n = art.via("via1", pad)

        # via1 from each strip to the bus of its net
        self.buses = {}
        pullup.extend(0, MIRROR_BUSES["stage1"][0] - PULLUP_Y)
        members = {net: [(mirror, index) for index, region in enumerate(MIRROR_REGIONS) if region == net]
                   for net in ("d1", "d2")}
        members.update({"c1": [], "c2": [], "mirror": [], "stage1": []})
        for island, (source, drain) in zip(islands, CASCODE_NETS):
            members[source] += [(island, 0), (island, 2)]
            members[drain].append((island, 1))
        self.strips = {}
        for net, (low, high) in MIRROR_BUSES.items():
            strips = []
            for row, index in members[net]:
                offset = row.frame.disp.y - self.place.disp.y
                row.tap_bus(index, low - offset, high - offset)
                strips.append(row.placed(row.strips[index]))
            if net == "stage1":
                strips.append(pullup.placed(pullup.strips[0]))
                pullup.tap_bus(0, low - PULLUP_Y, high - PULLUP_Y)
            self.strips[net] = strips

    def draw_switches(self, cell):
        """CH3 at the left end, its buses, and the cascode sources taken on to the islands."""
        art = self.art
        y = self.place.disp.y + SWITCH_CENTRE
        strips = {net: [] for net in ("d1", "d2", "c1", "c2")}
        gates = {"CHOPQ": [], "CHOPQ_N": []}
        for index, name in enumerate(MIRROR_SWITCH_ORDER):
            x = self.place.disp.x + SWITCH_RIGHT - (len(MIRROR_SWITCH_ORDER) - 1 - index) * SWITCH_PITCH
            device = Device(art, cell, x, y, anchor="centre")
            if len(device.strips) != 2 or len(device.top) != 1 or len(device.bottom) != 1:
                raise LayoutError(f"{cell.name} is not one finger with a gate contact above and below")
            drain, source, gate = MIRROR_SWITCHES[name]
            nets = (drain, source) if index < len(MIRROR_SWITCH_ORDER) // 2 else (source, drain)
            for net, strip in zip(nets, device.strips):
                low, high = MIRROR_BUSES[net] if net in ("d1", "d2") else CASCODE_LINES[net]
                strip_via(art, strip, *self.frame_y(low, high))
                strips[net].append(strip)

            # CHOPQ below, CHOPQ_N above; both contacts grow to a bar, since
            # the generator's contact alone is under the least metal area
            pad = device.top[0]
            upper = art.rect("met1", box(pad.left, pad.bottom, pad.right, pad.bottom + GATE_BAR))
            pad = device.bottom[0]
            lower = art.rect("met1", box(pad.left, pad.top - GATE_BAR, pad.right, pad.top))
            bar, side = (lower, "bottom") if gate == "CHOPQ" else (upper, "top")
            gates[gate].append(gate_line(bar, side))
            bar_via(art, bar.center().x, bar)

        start = min(strip.center().x for found in strips.values() for strip in found) - 300
        self.gate_lines = {}
        for net, shapes in gates.items():
            self.gate_lines[net] = (shapes[0].bottom, shapes[0].top, max(shape.right for shape in shapes) + 100)

        # DM1 and DM2 from the left end of CH3 to their last mirror strip
        for net in ("d1", "d2"):
            right = max(strip.right for strip in self.strips[net])
            low, high = self.frame_y(*MIRROR_BUSES[net])
            self.buses[net] = art.rect("met2", box(start, low, right, high))

        # CASCODE1 down to its bus at the first island, CASCODE2 over on third
        # metal to its bus at the second island
        island = self.place.disp.x + ISLANDS_X
        drops = {"c1": (island + 100, island + 700), "c2": (island + 1100, island + 1700)}
        for net in ("c1", "c2"):
            low, high = self.frame_y(*CASCODE_LINES[net])
            bus_low, bus_high = self.frame_y(*MIRROR_BUSES[net])
            left, right = drops[net]
            if net == "c1":
                art.rect("met2", box(start, low, right, high))
                art.via("via2", box(left, low, right, high))
            else:
                turn = self.place.disp.x + MIRROR_EXTENT + 100
                art.rect("met2", box(start, low, turn + 600, high))
                art.via("via2", box(turn, low, turn + 600, high))
                art.rect("met3", box(turn, low, right, high))
            art.rect("met3", box(left, bus_low, right, high))
            art.via("via2", box(left, bus_low, right, bus_high))
            ends = self.strips[net]
            self.buses[net] = art.rect("met2", box(left - 100, bus_low, max(strip.right for strip in ends),
                                                   bus_high))

        # MIRROR and STAGE1 buses, reaching the channel
        for net in ("mirror", "stage1"):
            strips_of = self.strips[net]
            left = min(min(strip.left for strip in strips_of), nm(CHANNEL[net.upper()] - CHANNEL_HALF))
            right = max(strip.right for strip in strips_of)
            low, high = self.frame_y(*MIRROR_BUSES[net])
            self.buses[net] = art.rect("met2", box(left, low, right, high))


# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

SINK_REGIONS   = ["vss", "out", "vss", "out", "vss"]
DRIVER_REGIONS = ["head" if index % 2 == 0 else "out" for index in range(DRIVER_FINGERS + 1)]
HEADER_REGIONS = ["head" if index % 2 == 0 else "avdd" for index in range(HEADER_FINGERS + 1)]
SINK_X, SINK_Y = 300, 11000
SINK_EXTENT    = row_extent(SINK_FINGERS, nm(SINK_LENGTH), SINK_REGIONS)
DRIVER_X       = 19820
DRIVER_EXTENT  = row_extent(DRIVER_FINGERS, nm(DRIVER_LENGTH), DRIVER_REGIONS)
SPLIT_X        = DRIVER_X + DRIVER_EXTENT + 300    # n-tap strip between driver and header
HEADER_X       = SPLIT_X + TAP + 300
HEADER_EXTENT  = row_extent(HEADER_FINGERS, nm(HEADER_LENGTH), HEADER_REGIONS)
OUTPUT_TOP     = nm(DRIVER_WIDTH) + 750          # inner edge of the top of the n-tap ring
OUTPUT_BUSES   = {"head": (1000, 24000), "out": (26000, 49000)}
STAGE1_GATES   = (1, 5)                          # driver gates that carry the STAGE1 stubs


class OutputStage:
    """Sink, driver and header inside a p-tap ring on VSS."""

    def __init__(self, art):
        self.art = art
        self.place = frame(R0, nm(OUTPUT_ORIGIN[0]), nm(OUTPUT_ORIGIN[1]))
        self.draw()

    def at(self, x, y=0):
        return self.place * frame(R0, x, y)

    def draw(self):
        art = self.art
        width = nm(DRIVER_WIDTH)
        sink = Row(art, self.at(SINK_X, SINK_Y), "n", nm(SINK_WIDTH), nm(SINK_LENGTH), ["nbias"] * SINK_FINGERS,
                   SINK_REGIONS, ["bottom"] * SINK_FINGERS)
        driver = Row(art, self.at(DRIVER_X), "p", width, nm(DRIVER_LENGTH), ["stage1"] * DRIVER_FINGERS,
                     DRIVER_REGIONS, ["top"] * DRIVER_FINGERS)
        header = Row(art, self.at(HEADER_X), "p", width, nm(HEADER_LENGTH), ["pdn"] * HEADER_FINGERS,
                     HEADER_REGIONS, ["bottom"] * HEADER_FINGERS)
        right = HEADER_X + HEADER_EXTENT + 300
        separator = SINK_X + SINK_EXTENT + 300

        # n-well with its tap ring, AVDD rail along the top
        art.rect("nwell", box(separator + TAP + 400, -1400, right + TAP + 250, OUTPUT_TOP + 660), self.place)
        art.ring("n", box(separator + TAP + 400 + 250 + TAP, -740, right, OUTPUT_TOP), self.place, metal=("top",))
        self.avdd = art.rect("met1", box(separator + TAP + 650, OUTPUT_TOP - 50, right + TAP, OUTPUT_TOP + 750),
                             self.place)
        for index, net in enumerate(HEADER_REGIONS):
            if net == "avdd":
                header.extend(index, OUTPUT_TOP - 50)

        # The middle of the driver is more than 15 um from the ring, so a tap
        # strip between driver and header keeps it within latch-up reach.
        art.tap("n", box(SPLIT_X, -740, SPLIT_X + TAP, OUTPUT_TOP), self.place)

        # p-tap ring and the strip between sink and n-well, all on VSS
        ring_right = right + TAP + 650
        ring_top = OUTPUT_TOP + 1060
        sides = art.ring("p", box(0, -1800, ring_right, ring_top), self.place, metal=("bottom", "top", "left", "right"))
        self.rails = rails(art, sides)
        art.tap("p", box(separator, -1800, separator + TAP, ring_top), self.place, metal=True)
        for index, net in enumerate(SINK_REGIONS):
            if net == "vss":
                sink.extend(index, ring_top + 50 - SINK_Y)

        # HEAD and OUT buses
        self.buses = {}
        for net, (low, high) in OUTPUT_BUSES.items():
            strips = []
            for row, regions, offset in ((sink, SINK_REGIONS, SINK_Y), (driver, DRIVER_REGIONS, 0),
                                         (header, HEADER_REGIONS, 0)):
                for index, region in enumerate(regions):
                    if region == net:
                        row.tap_bus(index, low - offset, high - offset)
                        strips.append(row.placed(row.strips[index]))
            shape = box(min(strip.left for strip in strips), low, max(strip.right for strip in strips), high)
            self.buses[net] = art.rect("met2", box(shape.left, self.place.disp.y + low, shape.right,
                                                   self.place.disp.y + high))

        # STAGE1 pads on the driver's gate bar
        self.stage1 = []
        for index in STAGE1_GATES:
            x1, x2 = driver.gate_x[index]
            pad = driver.placed(box(x1 + 200, width - 400, x2 - 200, driver.bar("stage1", "top").top))
            art.rect("met1", pad)
            self.stage1.append(art.via("via1", pad))

        # PDN under the header, NBIAS under the sink
        bar = header.placed(header.bar("pdn", "bottom"))
        pad = box(bar.right - 600, bar.top - 540, bar.right, bar.top)
        art.rect("met1", pad)
        self.pdn = art.via("via1", pad)
        x1, x2 = sink.gate_x[0]
        pad = sink.placed(box(x1 + 200, -700, x1 + 900, -160))
        art.rect("met1", pad)
        self.nbias = art.via("via1", pad)


# ------------------------------------------------------------------------------
# Drain chopper (CH2)
# ------------------------------------------------------------------------------

# CH2 sits on the substrate in the corner under the sink, inside the output
# stage's p-tap ring: eight two-finger switches in the order A B C D D C B A,
# DP or DN on each middle strip. DP and DN take the two middle bands, so that
# their bands and risers are drawn alike.
DRAIN_SWITCHES = {
    "dp_stage1": ("DP", "STAGE1", "CHOPQ_N"),
    "dp_mirror": ("DP", "MIRROR", "CHOPQ"),
    "dn_mirror": ("DN", "MIRROR", "CHOPQ_N"),
    "dn_stage1": ("DN", "STAGE1", "CHOPQ"),
}
DRAIN_SWITCH_ORDER = ["dp_stage1", "dp_mirror", "dn_mirror", "dn_stage1",
                      "dn_stage1", "dn_mirror", "dp_mirror", "dp_stage1"]
DRAIN_X      = 1900        # first switch centre in the output stage's frame
DRAIN_PITCH  = 2000
DRAIN_Y      = 4500
DRAIN_BANDS  = {"STAGE1": (2200, 3100), "DP": (3400, 4300), "DN": (4600, 5500), "MIRROR": (5800, 6700)}
DRAIN_DROP   = (16900, 17500)     # where CHOPQ and CHOPQ_N come down from fourth metal


class DrainChopper:
    """CH2 under the sink, with its bands out to the channel."""

    def __init__(self, art, cells, output):
        self.art = art
        place = output.place
        y = place.disp.y + DRAIN_Y
        strips = {net: [] for net in DRAIN_BANDS}
        gates = {"CHOPQ": [], "CHOPQ_N": []}
        for index, name in enumerate(DRAIN_SWITCH_ORDER):
            x = place.disp.x + DRAIN_X + index * DRAIN_PITCH
            device = Device(art, cells["switch_drain_n"], x, y, anchor="centre")
            if len(device.strips) != 3:
                raise LayoutError("the drain switch has no three strips")
            drain, load, gate = DRAIN_SWITCHES[name]
            for net, strip in zip((load, drain, load), device.strips):
                low, high = DRAIN_BANDS[net]
                strip_via(art, strip, place.disp.y + low, place.disp.y + high)
                strips[net].append(strip)

            # CHOPQ_N above, CHOPQ below
            bars = join_gates(art, device)
            side = "top" if gate == "CHOPQ_N" else "bottom"
            bar_via(art, bars["x"], bars[side])
            gates[gate].append((gate_line(bars[side], side), bars["x"]))

        self.right = max(strip.right for strip in strips["DP"] + strips["DN"] + strips["STAGE1"]) + 200
        self.bands = {}
        for net, (low, high) in DRAIN_BANDS.items():
            self.bands[net] = box(0, place.disp.y + low, self.right, place.disp.y + high)

        # gate lines over the row to the drops
        self.drops = {}
        for net, found in gates.items():
            line = found[0][0]
            left = min(x for _, x in found) - 200
            drop = place.disp.x + DRAIN_DROP[1]
            art.rect("met2", box(left, line.bottom, drop, line.top))
            middle = line.center().y
            self.drops[net] = art.stack(("via2", "via3"), box(place.disp.x + DRAIN_DROP[0], middle - 300,
                                                               drop, middle + 300))

    def draw_bands(self, starts):
        """Each band from its riser in the channel to the last switch."""
        for net, start in starts.items():
            band = self.bands[net]
            self.bands[net] = self.art.rect("met2", box(start, band.bottom, band.right, band.top))


# ------------------------------------------------------------------------------
# Compensation
# ------------------------------------------------------------------------------

class Compensation:
    """Four Miller capacitor units in a square and the zero resistor below it."""

    def __init__(self, art, capacitor, resistor, plate):
        self.art = art
        x0, y0 = nm(CAPACITOR_ORIGIN[0]), nm(CAPACITOR_ORIGIN[1])
        pitch = plate.width() + nm(CAPACITOR_GAP)
        bottoms = db.Region()
        self.plates = []
        for column in range(2):
            for line in range(2):
                x, y = x0 + column * pitch, y0 + line * pitch
                move = db.Trans(db.Vector(x - plate.left, y - plate.bottom))
                art.cell.insert(db.CellInstArray(capacitor.cell_index(), move))
                bottoms += db.Region(capacitor.shapes(art.index("met3"))).transformed(move)
                self.plates.append(box(x, y, x + plate.width(), y + plate.height()))
        self.bottom = art.rect("met3", bottoms.bbox())

        # top plates joined across the gaps
        inset = 195
        for line in range(2):
            y = self.plates[line].center().y
            art.rect("met4", box(self.plates[line].right - inset - 500, y - 3000,
                                 self.plates[2 + line].left + inset + 500, y + 3000))
        for column in range(2):
            x = self.plates[2 * column].center().x
            art.rect("met4", box(x - 3000, self.plates[2 * column].top - inset - 500,
                                 x + 3000, self.plates[2 * column + 1].bottom + inset + 500))

        # resistor along x, STAGE1 at its left end and ZERO at its right
        centre = db.Vector(nm(RESISTOR_CENTRE[0]), nm(RESISTOR_CENTRE[1]))
        turn = db.Trans(centre) * db.Trans(1, False, 0, 0)
        art.cell.insert(db.CellInstArray(resistor.cell_index(), turn))
        ends = sorted((turn * shape.bbox() for shape in resistor.shapes(art.index("met1")).each()),
                      key=lambda shape: shape.left)
        if len(ends) != 2:
            raise LayoutError("the resistor cell has no two first-metal ends")
        low, high = nm(STAGE1_LINE[0]), nm(STAGE1_LINE[1])
        self.stage1_end = art.stack(("via1", "via2"), box(ends[0].left, low, ends[0].right, high))
        self.zero_end = art.stack(("via1", "via2", "via3"), box(ends[1].left, low, ends[1].right, high))
        self.zero = art.rect("met4", box(ends[1].left, low, ends[1].right, self.plates[0].bottom + inset + 1000))


# ------------------------------------------------------------------------------
# Wiring between the blocks
# ------------------------------------------------------------------------------

AVDD_LINK = (108.0, 111.0, 35.0, 38.0, 64.0, 67.0)   # riser x, run y, drop x of the output stage feed
OUT_RISER = (97.0, 103.0)


def channel(name, low, high):
    centre = nm(CHANNEL[name])
    half = nm(CHANNEL_HALF)
    return box(centre - half, low, centre + half, high)


def wire(art, inputs, chopper, mirror, output, drain, compensation):
    wires = {}

    # NBIAS from the tail strings to the sink
    pad = output.nbias
    line = art.rect("met2", box(nm(CHANNEL["NBIAS"] - CHANNEL_HALF), pad.bottom, pad.right, pad.top))
    wires["NBIAS"] = art.rect("met3", channel("NBIAS", min(line.bottom, inputs.lines["NBIAS", -1].bottom),
                                              inputs.lines["NBIAS", 1].top))
    for shape in (line, inputs.lines["NBIAS", 1], inputs.lines["NBIAS", -1]):
        art.via("via2", wires["NBIAS"] & shape)

    # CH2 bands, DP and DN from the same start so that they match
    start = min(channel(net, 0, 0).left for net in ("DP", "DN")) - 200
    drain.draw_bands({"DP": start, "DN": start, "MIRROR": channel("MIRROR", 0, 0).left - 200,
                      "STAGE1": channel("STAGE1", 0, 0).left - 200})

    # DP and DN risers of one length, from both lines down to their bands
    low = min(drain.bands[net].bottom for net in ("DP", "DN"))
    high = max(inputs.lines[net, 1].top for net in ("DP", "DN"))
    for net in ("DP", "DN"):
        wires[net] = art.rect("met3", channel(net, low, high))
        for shape in (inputs.lines[net, 1], inputs.lines[net, -1], drain.bands[net]):
            art.via("via2", wires[net] & shape)

    # MIRROR and STAGE1 from CH2 up to the cascodes
    for net, bus in (("MIRROR", "mirror"), ("STAGE1", "stage1")):
        target = mirror.buses[bus]
        wires[net] = art.rect("met3", channel(net, drain.bands[net].bottom, target.top))
        for shape in (drain.bands[net], target):
            art.via("via2", wires[net] & shape)

    # STAGE1 on to the resistor and the driver gates
    low, high = nm(STAGE1_LINE[0]), nm(STAGE1_LINE[1])
    art.rect("met3", box(wires["STAGE1"].left, low, compensation.zero_end.left - 450, high))
    for pad in output.stage1:
        art.rect("met2", box(pad.left, pad.bottom, pad.right, high))
        art.via("via2", box(pad.left, low, pad.right, high))

    # OUT from the output stage up to the bottom plates
    out = output.buses["out"]
    riser = art.rect("met3", box(nm(OUT_RISER[0]), out.bottom, nm(OUT_RISER[1]), compensation.bottom.bottom + 1000))
    art.via("via2", riser & out)

    # AVDD: the deep n-wells and the output stage fed from the mirror's ring
    strip = mirror.sides["bottom"]
    tie = art.rect("met3", box(-1000, inputs.avdd_pad.bottom, 1000, strip.top))
    art.stack(("via1", "via2"), box(-1000, strip.bottom, 1000, strip.top))
    ring = chopper.avdd
    x = CHOP_AVDD_X
    art.rect("met3", box(x - PORT_HALF, ring.bottom, x + PORT_HALF, strip.top))
    for shape in (ring, strip):
        art.stack(("via1", "via2"), box(x - PORT_HALF, shape.bottom, x + PORT_HALF, shape.top))
    x1, x2, y1, y2, x3, x4 = (nm(value) for value in AVDD_LINK)
    rail = output.avdd
    art.via("via1", box(x1, rail.bottom + 100, x2, rail.top - 100))
    art.rect("met2", box(x1, rail.bottom + 100, x2, y2))
    art.rect("met2", box(x3, y1, x2, y2))
    art.rect("met2", box(x3, y1, x4, strip.top))
    art.via("via1", box(x3, strip.bottom, x4, strip.top))

    # VSS: the rings of the input array and of the output stage
    art.rect("met1", box(inputs.rails["right"].left, inputs.rails["bottom"].bottom,
                         output.rails["left"].right, inputs.rails["bottom"].top))

    # CHOPQ and CHOPQ_N from the port column to CH3 on second metal and to
    # CH2 on fourth metal, over the input array
    reach = dict(chopper.reach)
    for net in ("CHOPQ", "CHOPQ_N"):
        x = PORT_X[net]
        bottom, top, right = mirror.gate_lines[net]
        art.rect("met2", box(x - PORT_HALF, bottom, right, top))
        art.via("via2", box(x - PORT_HALF, bottom, x + PORT_HALF, top))
        drop = drain.drops[net]
        art.rect("met4", box(x - PORT_HALF, drop.bottom, drop.right, drop.top))
        art.via("via3", box(x - PORT_HALF, drop.bottom, x + PORT_HALF, drop.top))
        reach[net] = (min(reach[net][0], drop.bottom), max(reach[net][1], top))
    for net, x in PORT_X.items():
        wires[net] = art.rect("met3", box(x - PORT_HALF, reach[net][0], x + PORT_HALF, reach[net][1]))

    # PDN and PDN_N out to the right edge
    edge = compensation.bottom.right
    wires["PDN"] = art.rect("met2", box(output.pdn.left, output.pdn.bottom, edge, output.pdn.top))
    wires["PDN_N"] = art.rect("met2", box(mirror.pdn_n.left, mirror.pdn_n.bottom, edge, mirror.pdn_n.top))
    return wires


def label(art, inputs, chopper, mirror, output, compensation, wires):
    """Ports, and the internal nets that tell matched devices apart."""
    edge = wires["PDN"].right
    names = [
        ("met1", "AVDD",     mirror.rails["top"]),
        ("met1", "VSS",      inputs.rails["left"]),
        ("met2", "OUT",      output.buses["out"]),
        ("met3", "NBIAS",    wires["NBIAS"]),
        ("met2", "PCAS",     box(mirror.pcas.left, mirror.pcas.top - 600, mirror.pcas.right, mirror.pcas.top)),
        ("met2", "PDN",      box(edge - 1000, wires["PDN"].bottom, edge, wires["PDN"].top)),
        ("met2", "PDN_N",    box(edge - 1000, wires["PDN_N"].bottom, edge, wires["PDN_N"].top)),
        ("met1", "TAIL1",    inputs.combs["TL"]),
        ("met1", "TAIL2",    inputs.combs["TR"]),
        ("met3", "MIRROR",   wires["MIRROR"]),
        ("met3", "STAGE1",   wires["STAGE1"]),
        ("met3", "DP",       wires["DP"]),
        ("met3", "DN",       wires["DN"]),
        ("met2", "DM1",      mirror.buses["d1"]),
        ("met2", "DM2",      mirror.buses["d2"]),
        ("met2", "CASCODE1", mirror.buses["c1"]),
        ("met2", "CASCODE2", mirror.buses["c2"]),
        ("met2", "HEAD",     output.buses["head"]),
        ("met4", "ZERO",     compensation.zero),
    ]
    for name, shape in chopper.tracks.items():
        names.append(("met2", name, box(shape.right - 2000, shape.bottom, shape.right - 1000, shape.top)))
    for name in PORT_X:
        shape = wires[name]
        names.append(("met3", name, box(shape.left, shape.top - 1000, shape.right, shape.top)))
    for metal, text, shape in names:
        art.label(metal, text, shape)


# ------------------------------------------------------------------------------
# Implants and output
# ------------------------------------------------------------------------------

def build(devices):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wb_mdoa")
    art = Art(layout, top)
    capacitor, resistor, plate = kit_cells(art, devices)
    cells = switch_cells(art, devices)
    inputs = InputArray(art)
    chopper = InputChopper(art, cells, inputs)
    mirror = Mirror(art, cells)
    output = OutputStage(art)
    drain = DrainChopper(art, cells, output)
    compensation = Compensation(art, capacitor, resistor, plate)
    wires = wire(art, inputs, chopper, mirror, output, drain, compensation)
    label(art, inputs, chopper, mirror, output, compensation, wires)
    finish(art)
    return layout


if __name__ == "__main__":
    sys.exit(command("wb_mdoa", build))
