#!/usr/bin/env python3
# ==============================================================================
# wb_hold.py: layout of the output hold wb_hold
# ==============================================================================

import sys

import klayout.db as db

from drawing import TAP, Art, Device, LayoutError, box, command, finish, kit_cell

# ------------------------------------------------------------------------------
# Floorplan, in nm
# ------------------------------------------------------------------------------

# Both series devices are centred on y = 0 and share two second-metal buses,
# IN over their upper halves and OUT over their lower halves, which run on
# into the pull gate. The body ties sit in a row above each device, and
# third-metal tracks along the top carry the controls and the bodies across.
BUS         = (300, 4800)             # IN from 300 to 4800, OUT mirrored below
TIE_Y       = 6850                    # centre of the tie diffusions
TIE_X       = 2300                    # ties left and right of a series device
RING_Y      = (-5900, 8300)           # inner edges of the rings of both series wells
RING_X      = {"n": 3300, "p": 4500}  # half the inner width of each ring
SERIES_N_X  = 0
SERIES_P_X  = 14720                   # 4.5 um of deep n-well spacing to the n-well
VSS_STRIPS  = (7300, 20280)           # left edges of the substrate tap strips
PULL_N_X    = 21575                   # XMPN with XMBNR above it
PULL_P_X    = 23975                   # XMPP with XMBPR above it, in the AVDD well
AVDD_WELL   = 22775                   # left edge of the AVDD well
JOG_Y       = (8100, 8430)            # first metal from a rail tie's gate to its riser
RISER       = 200                     # half the width of a second-metal riser
TRACK       = 500
TRACKS      = {"AVDD": 9000, "BN": 9800, "BP": 10600, "CONNECT": 11400, "CONNECT_N": 12200}

# isolated p-well and deep n-well around the series NMOS
HOLE        = 250                     # p-well opening beyond its tap ring
DEEP_TAP    = 450                     # n-tap ring inside the n-well, from the opening
DEEP_NWELL  = 1500                    # n-well beyond the opening
DEEP_INSIDE = 400                     # deep n-well inside the outer edge of its n-well
WELL_MARGIN = 250                     # n-well beyond an n-tap
SUBSTRATE   = 400                     # outer ring from the n-wells

STRIP_HALF  = 130                     # first metal on a strip under via1
GATE_BAR    = 330                     # height of a first-metal bar with via1 in it


# ------------------------------------------------------------------------------
# Kit-drawn devices
# ------------------------------------------------------------------------------

def transistor(art, cell, x, y, fingers):
    """A kit transistor centred on (x, y), with one strip more than its fingers."""
    placed = Device(art, cell, x, y, anchor="centre")
    if len(placed.strips) != fingers + 1:
        raise LayoutError(f"{cell.name} has {len(placed.strips)} source and drain strips, not {fingers + 1}")
    return placed


def strip_via(art, strip, low, high):
    """Via1 cuts down a strip between low and high, on first metal wide enough for them."""
    centre = strip.center().x
    art.rect("met1", box(centre - STRIP_HALF, strip.bottom, centre + STRIP_HALF, strip.top))
    art.cuts("via1", box(centre - 75, low + 85, centre + 75, high - 85), 150, 170)


def riser(art, x, start, track):
    """Second metal from the span of start up or down to a track, joined to it by via2."""
    bottom, top = TRACKS[track], TRACKS[track] + TRACK
    art.rect("met2", box(x - RISER, min(start.bottom, bottom), x + RISER, max(start.top, top)))
    art.via("via2", box(x - RISER, bottom, x + RISER, top))


def bar_via(art, x, bar):
    """One via1 in a first-metal bar, under a riser at x."""
    art.cuts("via1", box(x - 75, bar.bottom + 90, x + 75, bar.top - 90), 150, 170)


# ------------------------------------------------------------------------------
# Series devices with their ties
# ------------------------------------------------------------------------------

class SeriesWell:
    """One series device, its two ties above it and the tap ring of its well.

    Every other strip of the series device is IN, from the left, and the rest
    OUT. The ties take IN on their inner strips. The left tie drives BN and
    the right tie BP, and the one whose net is the ring's own joins it on
    first metal. The gates of all three are joined on first metal.
    """

    def __init__(self, art, cells, kind, x, fingers):
        self.art, self.x = art, x
        self.device = transistor(art, cells[f"series_{kind}"], x, 0, fingers)
        self.ties = [transistor(art, cells[f"tie_{kind}"], x + side * TIE_X, TIE_Y, 1) for side in (-1, 1)]
        half = RING_X[kind]
        inner = box(x - half, RING_Y[0], x + half, RING_Y[1])
        self.sides = art.ring("p" if kind == "n" else "n", inner, metal=("bottom", "top", "left", "right"))
        self.draw_buses()
        self.draw_gates()
        self.draw_ties()

    def draw_buses(self):
        art = self.art
        self.columns = {"IN": [], "OUT": []}
        for index, strip in enumerate(self.device.strips):
            net = "IN" if index % 2 == 0 else "OUT"
            low, high = BUS if net == "IN" else (-BUS[1], -BUS[0])
            strip_via(art, strip, low, high)
            self.columns[net].append(strip)

    def draw_gates(self):
        """Top and bottom gate contacts joined round the left end, and up to the ties' gates."""
        art, device = self.art, self.device
        link_right = device.strips[0].center().x - STRIP_HALF - 170
        link_left = link_right - 300
        top = device.top[0]
        bottom = device.bottom[0]
        art.rect("met1", box(link_left, top.bottom, max(shape.right for shape in device.top), top.top))
        art.rect("met1", box(link_left, bottom.bottom, max(shape.right for shape in device.bottom), bottom.top))
        art.rect("met1", box(link_left, bottom.bottom, link_right, top.top))

        pads = [tie.top[0] for tie in self.ties]
        self.gate_bar = art.rect("met1", box(pads[0].left, pads[0].bottom, pads[1].right, pads[0].bottom + GATE_BAR))
        art.rect("met1", box(self.x - 150, top.bottom, self.x + 150, self.gate_bar.top))
        bar_via(art, self.x, self.gate_bar)

    def draw_ties(self):
        art = self.art
        left, right = self.ties
        for inner in (left.strips[1], right.strips[0]):
            strip_via(art, inner, inner.bottom, inner.top)
            centre = inner.center().x
            art.rect("met2", box(centre - RISER, BUS[1] - 500, centre + RISER, inner.top))
        self.outer = {"BN": left.strips[0], "BP": right.strips[1]}

    def join_ring(self, net):
        """First metal from the outer strip of the tie whose net is the ring's."""
        strip = self.outer[net]
        if net == "BN":
            self.art.rect("met1", box(self.sides["left"].right - 100, strip.bottom, strip.center().x, strip.top))
        else:
            self.art.rect("met1", box(strip.center().x, strip.bottom, self.sides["right"].left + 100, strip.top))

    def lift_tie(self, net):
        """The outer strip of the tie whose net is the other well's, up to its track."""
        strip = self.outer[net]
        strip_via(self.art, strip, strip.bottom, strip.top)
        riser(self.art, strip.center().x, strip, net)

    def lift_ring(self, net, x):
        ring = self.sides["top"]
        self.art.cuts("via1", box(x - RISER + 85, ring.bottom + 85, x + RISER - 85, ring.top - 85), 150, 170)
        riser(self.art, x, ring, net)


def isolate(art, well):
    """Deep n-well under the NMOS well, with its n-well ring and n-tap ring on AVDD."""
    outer = well.sides["top"]
    hole = box(outer.left - HOLE, well.sides["bottom"].bottom - HOLE, outer.right + HOLE, outer.top + HOLE)
    nwell = hole.enlarged(DEEP_NWELL, DEEP_NWELL)
    art.rect("dnwell", nwell.enlarged(-DEEP_INSIDE, -DEEP_INSIDE))
    art.region("nwell", db.Region(nwell) - db.Region(hole))
    sides = art.ring("n", hole.enlarged(DEEP_TAP, DEEP_TAP), metal=("bottom", "top", "left", "right"))
    return nwell, sides


def n_well(art, well):
    """The n-well of the PMOS, just beyond its tap ring."""
    outer = box(well.sides["left"].left, well.sides["bottom"].bottom, well.sides["right"].right, well.sides["top"].top)
    shape = outer.enlarged(WELL_MARGIN, WELL_MARGIN)
    art.rect("nwell", shape)


# ------------------------------------------------------------------------------
# Pull gate and rail ties
# ------------------------------------------------------------------------------

class PullGate:
    """XMPN with XMBNR above it in the substrate, XMPP with XMBPR above it in a well on AVDD."""

    def __init__(self, art, cells):
        self.art = art
        self.n = transistor(art, cells["pull_n"], PULL_N_X, 0, 1)
        self.p = transistor(art, cells["pull_p"], PULL_P_X, 0, 1)
        self.tie_n = transistor(art, cells["tie_n"], PULL_N_X, TIE_Y, 1)
        self.tie_p = transistor(art, cells["tie_p"], PULL_P_X, TIE_Y, 1)

        # OUT on the outer strips, VCM on the inner ones
        self.columns = {"OUT": [self.n.strips[0], self.p.strips[1]], "VCM": [self.n.strips[1], self.p.strips[0]]}
        for strip in self.columns["OUT"]:
            strip_via(art, strip, -BUS[1], -BUS[0])
        for strip in self.columns["VCM"]:
            strip_via(art, strip, *BUS)

        # AVDD well with an n-tap strip down its right side
        tap_left = PULL_P_X + 1400
        self.tap = box(tap_left, RING_Y[0], tap_left + TAP, RING_Y[1])
        art.tap("n", self.tap, metal=True)
        self.well = box(AVDD_WELL, RING_Y[0] - 660, self.tap.right + WELL_MARGIN, RING_Y[1] + 660)
        art.rect("nwell", self.well)

        self.gates = {}
        for name, device in (("PULL", self.n), ("PULL_N", self.p)):
            pad = device.bottom[0]
            centre = pad.center().x
            art.rect("met1", box(centre - STRIP_HALF, pad.bottom - 200, centre + STRIP_HALF, pad.top))
            art.cuts("via1", box(centre - 75, pad.bottom - 200 + 85, centre + 75, pad.top - 85), 150, 170)
            self.gates[name] = box(centre - RISER, pad.bottom - 200, centre + RISER, pad.top)

    def draw_ties(self, vss_strip):
        """XMBNR from BN to VSS on CONNECT_N, XMBPR from BP to AVDD on CONNECT."""
        art = self.art
        source = self.tie_n.strips[0]
        art.rect("met1", box(vss_strip.right - 100, source.bottom, source.center().x, source.top))
        source = self.tie_p.strips[1]
        art.rect("met1", box(source.center().x, source.bottom, self.tap.left + 100, source.top))

        for drain, net in ((self.tie_n.strips[1], "BN"), (self.tie_p.strips[0], "BP")):
            strip_via(art, drain, drain.bottom, drain.top)
            riser(art, drain.center().x, drain, net)

        # The gate rises on first metal and turns right, clear of the drain's
        # riser, before it drops its via.
        for tie, reach, net in ((self.tie_n, 1200, "CONNECT_N"), (self.tie_p, 900, "CONNECT")):
            pad = tie.top[0]
            art.rect("met1", box(pad.left, pad.bottom, pad.right, JOG_Y[1]))
            jog = art.rect("met1", box(pad.left, JOG_Y[0], tie.x + reach, JOG_Y[1]))
            x = tie.x + reach - RISER
            bar_via(art, x, jog)
            riser(art, x, jog, net)

        # AVDD from the top of the tap strip
        x = self.tap.center().x
        end = box(x - RISER, self.tap.top - 400, x + RISER, self.tap.top)
        art.cuts("via1", end.enlarged(-85, -85), 150, 170)
        riser(art, x, end, "AVDD")


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(devices):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wb_hold")
    art = Art(layout, top)
    cells = {name: kit_cell(art, devices, name, f"wb_hold_{name}")
             for name in ("series_n", "series_p", "tie_n", "tie_p", "pull_n", "pull_p")}

    # series NMOS in its isolated p-well (BN), series PMOS in its n-well (BP)
    series_n = SeriesWell(art, cells, "n", SERIES_N_X, 5)
    series_p = SeriesWell(art, cells, "p", SERIES_P_X, 15)
    deep_nwell, deep_sides = isolate(art, series_n)
    n_well(art, series_p)
    series_n.join_ring("BN")
    series_n.lift_tie("BP")
    series_n.lift_ring("BN", SERIES_N_X - 1000)
    series_p.join_ring("BP")
    series_p.lift_tie("BN")
    series_p.lift_ring("BP", SERIES_P_X + 1000)
    for well, net in ((series_n, "CONNECT"), (series_p, "CONNECT_N")):
        riser(art, well.x, well.gate_bar, net)

    # AVDD on the deep n-well's tap ring
    ring = deep_sides["top"]
    x = ring.left + 1000
    art.cuts("via1", box(x - RISER + 85, ring.bottom + 85, x + RISER - 85, ring.top - 85), 150, 170)
    riser(art, x, ring, "AVDD")

    pull = PullGate(art, cells)

    # substrate: an outer ring and two strips between the wells, all on VSS
    inner = box(deep_nwell.left - SUBSTRATE, deep_nwell.bottom - SUBSTRATE,
                pull.well.right + SUBSTRATE, deep_nwell.top + SUBSTRATE)
    outer = art.ring("p", inner, metal=("bottom", "top", "left", "right"))
    strips = [box(left, inner.bottom, left + TAP, inner.top) for left in VSS_STRIPS]
    for strip in strips:
        art.tap("p", strip, metal=True)
    pull.draw_ties(strips[1])

    # second-metal buses and third-metal tracks
    left, right = outer["left"].left, outer["right"].right
    columns = series_n.columns["IN"] + series_p.columns["IN"]
    buses = {
        "IN":  art.rect("met2", box(left, BUS[0], max(strip.right for strip in columns) + 200, BUS[1])),
        "OUT": art.rect("met2", box(min(strip.left for strip in series_n.columns["OUT"]) - 200, -BUS[1], right,
                                    -BUS[0])),
        "VCM": art.rect("met2", box(min(strip.left for strip in pull.columns["VCM"]) - 200, BUS[0], right, BUS[1])),
    }
    tracks = {net: art.rect("met3", box(left, low, right, low + TRACK)) for net, low in TRACKS.items()}
    for name, gate in pull.gates.items():
        buses[name] = art.rect("met2", box(gate.left, outer["bottom"].bottom, gate.right, gate.top))

    # ports and the two bodies
    end = 1000
    for net, shape in buses.items():
        if net == "IN":
            place = box(shape.left, shape.bottom, shape.left + end, shape.top)
        elif net in ("OUT", "VCM"):
            place = box(shape.right - end, shape.bottom, shape.right, shape.top)
        else:
            place = box(shape.left, shape.bottom, shape.right, shape.bottom + end)
        art.label("met2", net, place)
    for net, shape in tracks.items():
        art.label("met3", net, box(shape.left, shape.bottom, shape.left + end, shape.top))
    art.label("met1", "VSS", outer["bottom"])

    finish(art)
    return layout


if __name__ == "__main__":
    sys.exit(command("wb_hold", build))
