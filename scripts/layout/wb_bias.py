#!/usr/bin/env python3
# ==============================================================================
# wb_bias.py: layout of the beta-multiplier reference wb_bias
# ==============================================================================

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from drawing import (CONTACTED, R0, TAP, Art, Device, LayoutError, Row, box, command, finish, frame, nm,
                     row_extent)

# ------------------------------------------------------------------------------
# Kit-drawn devices
# ------------------------------------------------------------------------------

def kit_instances(art, path, names):
    """The cells that Magic drew, each found by its instance name and copied in as wb_bias_NAME."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing; Magic writes it from the cell's devices script")
    source = db.Layout()
    source.read(str(path))
    found = {}
    for cell in source.each_cell():
        for instance in cell.each_inst():
            name = instance.property(61)
            if name in names:
                if name in found:
                    raise LayoutError(f"{path} holds two instances named {name}")
                found[name] = art.layout.create_cell(f"wb_bias_{name}")
                found[name].copy_tree(instance.cell)
    missing = sorted(set(names) - set(found))
    if missing:
        raise LayoutError(f"{path} has no instance named {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------

RISER     = 320     # first metal from a contact to a track, and its via landing
TRACK     = 400     # second-metal track
TRACK_GAP = 300
TRUNK     = 500     # third-metal trunk
PAD       = 700     # first-metal pad beside a gate bar, under a via stack


class Trunks:
    """Vertical third-metal lines, each as long as its vias need."""

    def __init__(self, art, places):
        self.art = art
        self.places = {key: nm(x) for key, x in places.items()}
        self.spans = defaultdict(list)

    def x(self, key):
        return self.places[key]

    def via(self, key, low, high):
        """Via2 onto the trunk from second metal between low and high."""
        x = self.places[key]
        self.art.via("via2", box(x - TRUNK // 2, low, x + TRUNK // 2, high))
        self.spans[key] += [low, high]

    def stack(self, key, bar, below=False):
        """Via1 and via2 onto the trunk from a gate bar, on a pad on the side away from the row."""
        x = self.places[key]
        if not bar.left + TRUNK // 2 <= x <= bar.right - TRUNK // 2:
            raise LayoutError(f"the {key} trunk misses the gate bar at {bar}")
        if below:
            pad = box(x - TRUNK // 2, bar.top - PAD, x + TRUNK // 2, bar.top)
            shape = box(pad.left, pad.bottom, pad.right, pad.bottom + TRUNK)
        else:
            pad = box(x - TRUNK // 2, bar.bottom, x + TRUNK // 2, bar.bottom + PAD)
            shape = box(pad.left, pad.top - TRUNK, pad.right, pad.top)
        self.art.rect("met1", pad)
        self.art.stack(("via1", "via2"), shape)
        self.spans[key] += [shape.bottom, shape.top]

    def draw(self):
        self.shapes = {}
        for key, ys in self.spans.items():
            x = self.places[key]
            self.shapes[key] = self.art.rect("met3", box(x - TRUNK // 2, min(ys), x + TRUNK // 2, max(ys)))


class Channel:
    """Second-metal tracks at fixed heights, each net on the level that its table gives it."""

    def __init__(self, art, name, levels, nets):
        self.art, self.name = art, name
        self.levels = [nm(y) for y in levels]
        self.nets = nets
        self.spans = defaultdict(list)

    def y(self, net):
        if net not in self.nets:
            raise LayoutError(f"channel {self.name} has no level for {net}")
        return self.levels[self.nets[net]]

    def land(self, net, x):
        """Via1 at x onto first metal that is already there."""
        y = self.y(net)
        self.art.via("via1", box(x - RISER // 2, y - RISER // 2, x + RISER // 2, y + RISER // 2))
        self.spans[net] += [x - RISER // 2, x + RISER // 2]

    def drop(self, net, contact):
        """A contact above the channel, down to its track."""
        x, y = contact.center().x, self.y(net)
        self.art.rect("met1", box(x - RISER // 2, y - RISER // 2, x + RISER // 2, contact.bottom + 100))
        self.land(net, x)

    def rise(self, net, contact):
        """A contact below the channel, up to its track."""
        x, y = contact.center().x, self.y(net)
        self.art.rect("met1", box(x - RISER // 2, contact.top - 100, x + RISER // 2, y + RISER // 2))
        self.land(net, x)

    def draw(self, trunks):
        for net in self.nets:
            if net in trunks.places:
                x, y = trunks.x(net), self.y(net)
                self.spans[net] += [x - TRUNK // 2, x + TRUNK // 2]
                trunks.via(net, y - TRACK // 2, y + TRACK // 2)
        tracks = []
        for net, xs in self.spans.items():
            y = self.y(net)
            shape = box(min(xs), y - TRACK // 2, max(xs), y + TRACK // 2)
            for other, placed in tracks:
                if placed.bottom == shape.bottom and placed.left < shape.right + TRACK_GAP \
                        and shape.left < placed.right + TRACK_GAP:
                    raise LayoutError(f"channel {self.name}: the {net} and {other} tracks meet")
            tracks.append((net, shape))
            self.art.rect("met2", shape)


# ------------------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------------------

# The origin is the inner corner of the p-tap ring round the cell. The
# resistors stand in a column at the left; the beta multiplier, a line of NMOS
# switches and the PMOS n-well are stacked to the right of them. Vertical nets
# run on third metal, each at its own x, and reach the devices through tracks
# of second metal.
WIDTH, HEIGHT    = 48.40, 66.96
RESISTOR_CENTRE  = (7.475, 33.58)
SEPARATOR        = 14.95            # p-tap strip right of the resistors
CENTRE_X         = 31.88            # common centroid of M1, M2 and M6

# multiplier rows, lower edge of each diffusion, and the p-tap strips
ROW_BOTTOM       = {"low": 5.11, "middle": 15.41, "high": 25.71}
TAP_STRIPS       = (3.90, 14.20, 24.50, 34.80)
UNIT_WIDTH       = 8.0
UNIT_LENGTH      = 1.0
ISLAND_GAP       = 0.70

# NMOS switches and PMOS n-well, lower edges of the diffusions
SWITCH_BOTTOM    = 38.00
BRIDGE           = (37.60, 37.90)   # first metal joining two neighbouring contacts
WELL             = (15.96, 46.30, 47.80, 63.86)
WELL_RING        = (16.62, 46.96, 47.14, 63.20)
SWITCH_P_BOTTOM  = 49.70
MIRROR_LENGTH    = 2.0
MIRROR_WIDTH     = 2.0
MIRROR_LOW       = (25.91, 55.70)
MIRROR_HIGH_Y    = 60.00
DETECTOR         = (17.20, 60.00)
RAIL_LOW         = (54.60, 55.00)   # AVDD under the lower mirror row
RAIL_HIGH        = (58.90, 59.30)   # AVDD under the upper rows

# capacitor over the resistors, X joined on third metal and AVDD on fourth
CAPACITOR_CENTRE = (7.475, 40.00)
X_LINK           = (39.60, 40.40)
AVDD_LINK        = (49.00, 51.00)

# second-metal levels of each channel, and the level of each net
CHANNELS = {
    "resistor":  ((1.90, 3.00), {"VL": 0, "SA2": 1, "SA": 1}),
    "lower":     ((35.90, 36.60, 37.30), {"BIASOK": 0, "NG": 0, "EN": 0, "NBIAS": 0, "PG": 1, "VL": 2}),
    "upper":     ((44.00, 44.70, 45.40), {"X": 0, "NBIAS": 0, "EN": 1, "PDN": 2}),
    "well_low":  ((47.60, 48.30, 49.00), {"X": 0, "PB": 0, "BIASOK": 0, "OS": 0, "NS": 0, "PG": 0, "EN": 0,
                                          "PCAS": 0, "NBIAS": 1}),
    "well_high": ((52.70, 53.40, 54.10), {"EN": 0, "PCAS": 0, "PDN": 1}),
    "top":       ((64.90,), {"SR": 0}),
}

# third-metal trunks; NG_LEFT and NG_RIGHT join the spines of the MA islands
# to the NG bus under them
TRUNK_X = {
    "X":        18.30,
    "NG_LEFT":  19.80,
    "PB":       20.70,
    "SA":       22.00,
    "BIASOK":   23.30,
    "OS":       27.20,
    "NS":       29.50,
    "PG":       31.30,
    "NG":       32.50,
    "VL":       34.00,
    "SR":       35.50,
    "EN":       37.00,
    "PDN":      38.50,
    "NBIAS":    40.00,
    "PCAS":     41.50,
    "NG_RIGHT": 43.20,
}


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# Seven units of l=60 side by side, each resistor of the netlist one unit, with
# a dummy at each end. RREF is in the middle and RA0 to RA3 sit two on each
# side, so that the string shares its centroid. Nets of the lower and upper
# ends, from left to right.
RESISTOR_BOTTOM = ["VSS", "VL", "SA2", "VL", "SA2", "SA", "VSS"]
RESISTOR_TOP    = ["VSS", "SA3", "SA3", "SR", "SA1", "SA1", "VSS"]


class Resistors:
    def __init__(self, art, cell):
        centre = db.Trans(db.Vector(nm(RESISTOR_CENTRE[0]), nm(RESISTOR_CENTRE[1])))
        art.cell.insert(db.CellInstArray(cell.cell_index(), centre))
        ends = sorted((centre * shape.bbox() for shape in cell.shapes(art.index("met1")).each()),
                      key=lambda shape: (shape.left, shape.bottom))
        if len(ends) != 2 * len(RESISTOR_BOTTOM):
            raise LayoutError("the resistor array has not two first-metal ends for each unit")
        self.ends = {"bottom": list(zip(ends[0::2], RESISTOR_BOTTOM)), "top": list(zip(ends[1::2], RESISTOR_TOP))}

        # dummies to the ring, links between neighbours
        for shape, net in self.ends["bottom"]:
            if net == "VSS":
                art.rect("met1", box(shape.left, -TAP, shape.right, shape.top))
        for shape, net in self.ends["top"]:
            if net == "VSS":
                art.rect("met1", box(shape.left, shape.bottom, shape.right, nm(HEIGHT) + TAP))
        for side in self.ends.values():
            for (left, one), (right, other) in zip(side, side[1:]):
                if one == other:
                    art.rect("met1", box(left.right - 100, left.bottom, right.left + 100, left.top))

    def wire(self, channels):
        for side, channel in (("bottom", channels["resistor"]), ("top", channels["top"])):
            for shape, net in self.ends[side]:
                if net in channel.nets:
                    channel.land(net, shape.center().x)


# ------------------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------------------

def heads(gates, spine):
    """Gates of the spine's net on the spine, the end dummies contacted below."""
    return ["spine" if gate == spine and 0 < index < len(gates) - 1 else "bottom"
            for index, gate in enumerate(gates)]


def tie_dummies(art, row):
    """The bar of each end dummy joined to the contact beside it. Returns the placed bars."""
    bars = sorted((bar for net, head, bar in row.bars if head == "bottom"), key=lambda shape: shape.left)
    if len(bars) != 2:
        raise LayoutError("a row needs a dummy at each end")
    for index, bar in ((0, bars[0]), (len(row.regions) - 1, bars[1])):
        row.extend(index, bar.bottom)
        strip = row.strips[index]
        art.rect("met1", box(min(strip.left, bar.left), bar.bottom, max(strip.right, bar.right), bar.top),
                 row.frame)
    return [row.placed(bar) for bar in bars]


def bus_vias(row, buses):
    """Via1 from each contact to the second-metal bus of its net over the row."""
    for net, (low, high) in buses.items():
        for index, region in enumerate(row.regions):
            if region == net:
                row.tap_bus(index, nm(low), nm(high))


def centroids(rows):
    """Centroid of the gates of each device, from rows given with the device of each gate."""
    points = defaultdict(list)
    for row, devices in rows:
        for (x1, x2), device in zip(row.gate_x, devices):
            points[device].append(row.frame * db.Point((x1 + x2) // 2, row.width // 2))
    return {device: (sum(point.x for point in found) / len(found), sum(point.y for point in found) / len(found))
            for device, found in points.items()}


def check_centroids(found, devices):
    """Matched devices must share one centroid to within the 5 nm grid."""
    first = found[devices[0]]
    for device in devices[1:]:
        if max(abs(a - b) for a, b in zip(found[device], first)) > 5:
            raise LayoutError(f"{device} and {devices[0]} do not share a centroid: {found[device]} against {first}")


# ------------------------------------------------------------------------------
# Beta multiplier
# ------------------------------------------------------------------------------

# M2 in two rows of sixteen fingers, above and below a middle row that holds M1
# and M6 interdigitated about the centre, MC beside them, and MA in two islands
# at its ends. Every row ends in dummies whose gate and diffusion sit on the net
# of the neighbouring contact, so that extraction drops them. All fingers point
# the same way and are joined on a poly spine along their tops.
M2_DEVICES   = ["dummy"] + ["M2"] * 16 + ["dummy"]
M2_GATES     = ["SR"] + ["NG"] * 16 + ["SR"]
M2_REGIONS   = ["SR"] + ["SR" if index % 2 else "PG" for index in range(1, 18)] + ["SR"]
CORE_DEVICES = ["dummy", "M6", "M6", "M1", "M1", "M1", "M1", "M6", "M6", "MC", "dummy"]
CORE_GATES   = ["VL"] + ["NG"] * 9 + ["X"]
CORE_REGIONS = ["VL", "VL", "PCAS", "VL", "NG", "VL", "NG", "VL", "PCAS", "VL", "X", "X"]
CORE_CENTRE  = 5                    # contact between the second and third M1 fingers
MA_DEVICES   = ["dummy", "MA", "MA", "dummy"]
MA_GATES     = ["SA", "NG", "NG", "SA"]
MA_REGIONS   = ["SA", "SA", "PB", "SA", "SA"]

# second-metal buses over the rows, in um from the lower edge of the diffusion
M2_BUSES     = {"PG": (1.5, 3.0), "SR": (5.0, 6.5)}
MIDDLE_BUSES = {"SA": (0.3, 1.1), "PB": (1.55, 2.35), "VL": (2.8, 3.6), "NG": (4.05, 4.85),
                "PCAS": (5.3, 6.1), "X": (6.55, 7.35)}


class Multiplier:
    """The rows of NG-gated fingers and the p-tap strips between them."""

    def __init__(self, art):
        length, width = nm(UNIT_LENGTH), nm(UNIT_WIDTH)
        centre = nm(CENTRE_X)
        pitch = length + CONTACTED
        self.buses, self.spines, rows = {}, {}, []

        # M2 below and above
        left = centre - len(M2_GATES) // 2 * pitch - CONTACTED // 2
        right = left + row_extent(len(M2_GATES), length, M2_REGIONS)
        for name in ("low", "high"):
            bottom = nm(ROW_BOTTOM[name])
            row = Row(art, frame(R0, left, bottom), "n", width, length, M2_GATES, M2_REGIONS,
                      heads(M2_GATES, "NG"))
            tie_dummies(art, row)
            bus_vias(row, M2_BUSES)
            self.buses[name] = {net: art.rect("met2", box(left, bottom + nm(low), right, bottom + nm(high)))
                                for net, (low, high) in M2_BUSES.items()}
            self.spines[name] = row.placed(row.bar("NG", "spine"))
            rows.append((row, M2_DEVICES))

        # middle row: MA, the M1 and M6 core with MC, MA
        bottom = nm(ROW_BOTTOM["middle"])
        core = centre - CORE_CENTRE * pitch - CONTACTED // 2
        island = row_extent(len(MA_GATES), length, MA_REGIONS)
        reach = core + row_extent(len(CORE_GATES), length, CORE_REGIONS) - centre + nm(ISLAND_GAP)
        parts = {"core": (core, CORE_DEVICES, CORE_GATES, CORE_REGIONS),
                 "ma_left": (centre - reach - island, MA_DEVICES, MA_GATES, MA_REGIONS),
                 "ma_right": (centre + reach, MA_DEVICES, MA_GATES, MA_REGIONS)}
        for name, (x, devices, gates, regions) in parts.items():
            row = Row(art, frame(R0, x, bottom), "n", width, length, gates, regions, heads(gates, "NG"))
            tie_dummies(art, row)
            bus_vias(row, MIDDLE_BUSES)
            self.spines[name] = row.placed(row.bar("NG", "spine"))
            rows.append((row, devices))
        left, right = centre - reach - island, centre + reach + island
        self.buses["middle"] = {net: art.rect("met2", box(left, bottom + nm(low), right, bottom + nm(high)))
                                for net, (low, high) in MIDDLE_BUSES.items()}
        check_centroids(centroids(rows), ["M2", "M1", "M6"])

        # p-tap strips between the rows, abutting the separator and the ring
        for y in TAP_STRIPS:
            art.tap("p", box(nm(SEPARATOR) + TAP, nm(y), nm(WIDTH), nm(y) + TAP), metal=True)
        self.rail = nm(TAP_STRIPS[-1]) + TAP

    def wire(self, trunks):
        for name in ("low", "high"):
            for net, bus in self.buses[name].items():
                trunks.via(net, bus.bottom, bus.top)
            trunks.stack("NG", self.spines[name])
        for net, bus in self.buses["middle"].items():
            trunks.via(net, bus.bottom, bus.top)
        trunks.stack("NG", self.spines["core"])
        bus = self.buses["middle"]["NG"]
        for name, key in (("ma_left", "NG_LEFT"), ("ma_right", "NG_RIGHT")):
            trunks.stack(key, self.spines[name])
            trunks.via(key, bus.bottom, bus.top)


# ------------------------------------------------------------------------------
# PMOS mirror and detector
# ------------------------------------------------------------------------------

# Unit fingers of w=2 l=2. The lower row holds ML and the pairs M4 M3 M5, the
# upper row the pairs M5 M3 M4 one pitch to the right, so that M3, M4 and M5
# share one centroid. MPB and MB share their source at the left of the upper
# line.
LOW_DEVICES    = ["dummy", "ML", "M4", "M4", "M3", "M3", "M5", "M5", "dummy"]
LOW_GATES      = ["OS"] + ["PG"] * 7 + ["AVDD"]
LOW_REGIONS    = ["OS", "OS", "AVDD", "PG", "AVDD", "NG", "AVDD", "NS", "AVDD", "AVDD"]
HIGH_DEVICES   = ["dummy", "M5", "M5", "M3", "M3", "M4", "M4", "dummy"]
HIGH_GATES     = ["AVDD"] + ["PG"] * 6 + ["AVDD"]
HIGH_REGIONS   = ["AVDD", "AVDD", "NS", "AVDD", "NG", "AVDD", "PG", "AVDD", "AVDD"]
DETECT_GATES   = ["PB", "PB", "PB", "X"]
DETECT_REGIONS = ["PB", "PB", "AVDD", "X", "X"]
MIRROR_BUSES   = {"NS": (0.2, 0.6), "NG": (0.8, 1.2), "PG": (1.4, 1.8)}
DETECT_BUSES   = {"PB": (0.2, 0.6), "X": (1.4, 1.8)}


class Mirror:
    """The mirror and detector rows in the n-well, with its tap ring and AVDD rails."""

    def __init__(self, art):
        length, width = nm(MIRROR_LENGTH), nm(MIRROR_WIDTH)
        low_x, low_y = nm(MIRROR_LOW[0]), nm(MIRROR_LOW[1])
        lines = {
            "low": (low_x, low_y, LOW_GATES, LOW_REGIONS, MIRROR_BUSES, "PG", RAIL_LOW),
            "high": (low_x + length + CONTACTED, nm(MIRROR_HIGH_Y), HIGH_GATES, HIGH_REGIONS, MIRROR_BUSES, "PG",
                     RAIL_HIGH),
            "detector": (nm(DETECTOR[0]), nm(DETECTOR[1]), DETECT_GATES, DETECT_REGIONS, DETECT_BUSES, "PB",
                         RAIL_HIGH),
        }
        self.buses, self.spines, rows = {}, {}, {}
        for name, (left, bottom, gates, regions, buses, spine, rail) in lines.items():
            right = left + row_extent(len(gates), length, regions)
            row = Row(art, frame(R0, left, bottom), "p", width, length, gates, regions, heads(gates, spine))
            bars = tie_dummies(art, row)
            bus_vias(row, buses)
            self.buses[name] = {net: art.rect("met2", box(left, bottom + nm(low), right, bottom + nm(high)))
                                for net, (low, high) in buses.items()}
            self.spines[name] = row.placed(row.bar(spine, "spine"))
            for index, net in enumerate(regions):
                if net == "AVDD":
                    row.extend(index, nm(rail[0]) - bottom + 100)
            rows[name] = row, bars
        check_centroids(centroids([(rows["low"][0], LOW_DEVICES), (rows["high"][0], HIGH_DEVICES)]),
                        ["M3", "M4", "M5"])

        # ML's drain: both OS contacts on the bar of the dummy between them
        row, bars = rows["low"]
        bar = min((bar for net, head, bar in row.bars if head == "bottom"), key=lambda shape: shape.left)
        row.extend(1, bar.bottom)
        art.rect("met1", box(bar.left, bar.bottom, row.strips[1].right, bar.top), row.frame)
        self.os_bar = bars[0]

        # n-well, its tap ring and the AVDD rails
        art.rect("nwell", box(*(nm(value) for value in WELL)))
        inner = box(*(nm(value) for value in WELL_RING))
        self.ring = art.ring("n", inner, metal=("bottom", "top", "left", "right"))
        source = row.placed(row.strips[LOW_REGIONS.index("AVDD")])
        art.rect("met1", box(source.left - 100, nm(RAIL_LOW[0]), inner.right + TAP, nm(RAIL_LOW[1])))
        art.rect("met1", box(inner.left - TAP, nm(RAIL_HIGH[0]), inner.right + TAP, nm(RAIL_HIGH[1])))

    def wire(self, trunks):
        for name in ("low", "high"):
            trunks.stack("PG", self.spines[name])
        for buses in self.buses.values():
            for net, bus in buses.items():
                trunks.via(net, bus.bottom, bus.top)
        trunks.stack("PB", self.spines["detector"])
        trunks.stack("OS", self.os_bar, below=True)


# ------------------------------------------------------------------------------
# Switches, start-up and the enable inverter
# ------------------------------------------------------------------------------

# name, kit cell, left edge of the diffusion in um, nets of the contacts from
# left to right, of the gate contacts on top and of those below. Contacts leave
# downwards and gate contacts towards their side. A net with a leading ^ leaves
# upwards, one with a leading = is bridged to the other contact of its name,
# and None is left open.
NMOS = [
    ("MO MPDOK",  "biasok_pulls", 19.50, ["VSS", "BIASOK", "VSS"], ["X", "PDN"], []),
    ("MST",       "kick",         23.80, ["PG", "=STS"],           ["X"],        []),
    ("MSTSW",     "kick_switch",  27.10, ["=STS", "VL"],           ["EN"],       []),
    ("MPDNG",     "ng_pull",      29.30, ["VL", "NG"],             ["PDN"],      []),
    ("MFOOT",     "foot",         33.20, ["VSS", "VL", "VSS"],     ["EN", "EN"], []),
    ("MIN1 MIN2", "inverter_n",   36.30, ["^PDN", None, "VSS"],    ["EN"],       ["EN"]),
    ("MPDNB",     "nbias_pull",   38.80, ["VSS", "NBIAS"],         ["PDN"],      []),
    ("MNB",       "sink",         41.00, ["NBIAS", "VSS"],         ["NBIAS"],    []),
]

PMOS = [
    ("MPUX",      "switch",       17.20, ["AVDD", "X"],            ["EN"],       []),
    ("MPUPB",     "switch",       19.30, ["AVDD", "PB"],           ["EN"],       []),
    ("MOSW",      "switch",       24.00, ["BIASOK", "OS"],         ["PDN"],      []),
    ("MNSW",      "switch_wide",  28.50, ["NBIAS", "NS"],          ["PDN"],      []),
    ("MPUPG",     "switch",       30.80, ["AVDD", "PG"],           ["EN"],       []),
    ("MIP1 MIP2", "inverter_p",   33.50, ["^PDN", None, "AVDD"],   ["EN"],       ["EN"]),
    ("MPUPC",     "switch_wide",  39.50, ["AVDD", "PCAS"],         ["EN"],       []),
    ("MPC",       "pcas_diode",   42.00, ["PCAS", "AVDD"],         ["PCAS"],     []),
]


def switches(art, cells, table, bottom, lower, upper, rail, rail_net):
    """A line of kit-drawn transistors, each contact joined to its channel or to the rail below."""
    bridged = defaultdict(list)
    for name, kind, x, strips, tops, bottoms in table:
        device = Device(art, cells[kind], nm(x), nm(bottom))
        if [len(device.strips), len(device.top), len(device.bottom)] != [len(strips), len(tops), len(bottoms)]:
            raise LayoutError(f"{name}: the {kind} cell has not the contacts that the table lists")
        for contact, net in zip(device.strips, strips):
            if net is None:
                continue
            if net == rail_net:
                art.rect("met1", box(contact.left, rail - 100, contact.right, contact.bottom + 100))
            elif net[0] == "^":
                upper.rise(net[1:], contact)
            elif net[0] == "=":
                bridged[net[1:]].append(contact)
            else:
                lower.drop(net, contact)
        for contact, net in zip(device.top, tops):
            upper.rise(net, contact)
        for contact, net in zip(device.bottom, bottoms):
            lower.drop(net, contact)

    low, high = nm(BRIDGE[0]), nm(BRIDGE[1])
    for net, contacts in bridged.items():
        if len(contacts) != 2:
            raise LayoutError(f"{net} bridges {len(contacts)} contacts, not two")
        for contact in contacts:
            art.rect("met1", box(contact.left, low, contact.right, contact.bottom + 100))
        art.rect("met1", box(contacts[0].left, low, contacts[1].right, high))


# ------------------------------------------------------------------------------
# Capacitor
# ------------------------------------------------------------------------------

def capacitor(art, cell, trunks):
    """The MIM unit over the resistors, X on its third-metal plate and AVDD on its top plate."""
    # The strip that lifts the bottom plate to met4 is dropped, because X
    # leaves on met3 and met4 carries AVDD alone.
    plate = db.Region(cell.shapes(art.index("capm"))).bbox()
    for name in ("via3", "met4"):
        shapes = cell.shapes(art.index(name))
        for shape in list(shapes.each()):
            if not plate.contains(shape.bbox().center()):
                shapes.erase(shape)
    cell.shapes(art.layout.layer(235, 4)).clear()
    move = db.Trans(db.Vector(nm(CAPACITOR_CENTRE[0]), nm(CAPACITOR_CENTRE[1])))
    art.cell.insert(db.CellInstArray(cell.cell_index(), move))
    bottom = move * db.Region(cell.shapes(art.index("met3"))).bbox()
    top = move * db.Region(cell.shapes(art.index("met4"))).bbox()

    # The X link runs on the trunks' own layer, so the X trunk stays the
    # leftmost of them.
    low, high = nm(X_LINK[0]), nm(X_LINK[1])
    art.rect("met3", box(bottom.right - 1000, low, trunks.x("X"), high))
    trunks.spans["X"] += [low, high]

    # AVDD up to the left side of the n-well's ring
    low, high = nm(AVDD_LINK[0]), nm(AVDD_LINK[1])
    ring, middle = nm(WELL_RING[0]), top.center().x
    art.rect("met4", box(middle - 1000, top.top - 1000, middle + 1000, high))
    art.rect("met4", box(middle - 1000, low, ring, high))
    art.stack(("via1", "via2", "via3"), box(ring - TAP, low, ring, high))


# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------

PORTS    = ["EN", "NBIAS", "PCAS", "PDN", "BIASOK"]
INTERNAL = ["NG", "PG", "X", "VL", "SR", "SA", "PB", "NS", "OS"]


def label(art, trunks, mirror):
    art.label("met1", "AVDD", mirror.ring["top"])
    art.label("met1", "VSS", box(0, -TAP, nm(WIDTH), 0))
    for net in PORTS + INTERNAL:
        shape = trunks.shapes[net]
        art.label("met3", net, box(shape.left, shape.top - 1000, shape.right, shape.top))


def build(devices):
    layout = db.Layout()
    layout.dbu = 0.001
    art = Art(layout, layout.create_cell("wb_bias"))
    names = {kind for table in (NMOS, PMOS) for _, kind, *_ in table} | {"resistors", "capacitor"}
    cells = kit_instances(art, devices, names)

    # p-tap ring and the strip right of the resistors, on VSS
    art.ring("p", box(0, 0, nm(WIDTH), nm(HEIGHT)), metal=("bottom", "top", "left", "right"))
    art.tap("p", box(nm(SEPARATOR), 0, nm(SEPARATOR) + TAP, nm(HEIGHT)), metal=True)

    trunks = Trunks(art, TRUNK_X)
    channels = {name: Channel(art, name, levels, nets) for name, (levels, nets) in CHANNELS.items()}
    resistors = Resistors(art, cells["resistors"])
    multiplier = Multiplier(art)
    mirror = Mirror(art)
    switches(art, cells, NMOS, SWITCH_BOTTOM, channels["lower"], channels["upper"], multiplier.rail, "VSS")
    switches(art, cells, PMOS, SWITCH_P_BOTTOM, channels["well_low"], channels["well_high"],
             nm(WELL_RING[1]), "AVDD")
    capacitor(art, cells["capacitor"], trunks)

    resistors.wire(channels)
    multiplier.wire(trunks)
    mirror.wire(trunks)
    for channel in channels.values():
        channel.draw(trunks)
    trunks.draw()
    label(art, trunks, mirror)
    finish(art)
    return layout


if __name__ == "__main__":
    sys.exit(command("wb_bias", build))
