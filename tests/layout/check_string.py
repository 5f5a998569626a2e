#!/usr/bin/env python3
# ==============================================================================
# check_string.py: centroid and series-link check of the gain string wb_feedback
# ==============================================================================

import argparse
import os
import sys
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)

from check_matching import (LAYERS, LayoutError, name_nets, need_net, polygon_area_centroid, read_layout,  # noqa: E402
                            top_labels)

# ------------------------------------------------------------------------------
# Resistances and limits
# ------------------------------------------------------------------------------

# Sheet resistance of each conductor in ohm a square, and resistance of one cut
# of each contact and via in ohm, from the extraction section of Magic's tech
# file $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, variant (hrhc), the
# kit's high-end corner: "resist (allli)/locali 17000", "(allm1) 145", "(allm2)
# 145", "(allm3) 56", "(allm4) 56" and "contact mcon 23000", "m2c 15000", "m3c
# 8000", "via3 8000", all in milliohms. The budget is set at ss, where the
# corner's resistances are high.
SHEETS = {"li1": 17.0, "met1": 0.145, "met2": 0.145, "met3": 0.056, "met4": 0.056}
CUTS   = {"mcon": ("li1", "met1", 23.0), "via": ("met1", "met2", 15.0),
          "via2": ("met2", "met3", 8.0), "via3": ("met3", "met4", 8.0)}

# Poly is no wire of the string: heads belong to their units, and a link on
# poly leaves the pin unconnected here, which fails.
CONDUCTORS = list(SHEETS)

# The largest cell of the resistance grid along either axis, in um. A straight
# strip gets its exact squares whatever the cell; corners and spreading come
# out within a few per cent.
CELL_UM = 0.5

UNITS, TAPS = 50, (1, 10)

# An array drawn exactly about unit 1 gives zero offset of units 2 to 10 on
# the 5 nm grid. Moving one of them by a unit pitch (several um) moves their
# centroid by a ninth of that, so 10 nm lies far below any misplacement and
# above rounding.
GROUP_LIMIT_UM = 0.010

# Fifty units on a grid cannot put one unit on their own centroid when a row
# holds an even number of them, so the nearest is half a pitch away along the
# row. The limit is half the unit pitch in each axis (plus rounding), which
# holds only while unit 1 is the unit nearest the centroid. A linear gradient
# of sheet resistance g moves the gain-100 ratio by g times this offset: even
# 1 % per mm across the array gives 0.003 % at 3 um, against the +-2 % row.
ROUNDING_UM = 0.010

# At gain 100 every ohm in series with unit 1 alone costs about 0.09 % of gain
# at ss; the links to the VCM pin and to where T1 is taken get 2 ohm together.
LINK_LIMIT_OHM = 2.0


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

def extract(db, layout, top):
    labels = top_labels(layout, top)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    derived = {
        "body":      layers["poly"] & layers["polyres"],
        "poly_wire": layers["poly"] - layers["polyres"],
        "sd":        layers["diff"] - layers["poly"],
        "ntap":      layers["tap"] & layers["nwell"],
        "ptap":      layers["tap"] - layers["nwell"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
        layers[name] = region
    for lower, upper in [("sd", "licon1"), ("poly_wire", "licon1"), ("ntap", "licon1"), ("ptap", "licon1"),
                         ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                         ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
                         ("nwell", "ntap")]:
        l2n.connect(layers[lower])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect_global(layers["ptap"], "SUBSTRATE")
    l2n.extract_netlist()
    return l2n, layers, labels


def find_units(db, l2n, layers, dbu):
    """Each resistor body with its two heads: net, and the box of the head's contacts."""
    units = []
    heads = layers["poly_wire"].merged()
    for polygon in layers["body"].merged().each():
        area, x, y = polygon_area_centroid(polygon, dbu)
        ends = []
        for head in heads.interacting(db.Region(polygon)).each():
            cuts = layers["licon1"] & db.Region(head)
            if cuts.is_empty():
                raise LayoutError("a head of the resistor at (%.3f, %.3f) um has no contact" % (x, y))
            net = l2n.probe_net(layers["poly_wire"], cuts.bbox().center().to_dtype(dbu))
            ends.append((net.cluster_id, cuts.bbox()))
        if len(ends) != 2:
            raise LayoutError("the resistor at (%.3f, %.3f) um has %d heads, not two" % (x, y, len(ends)))
        units.append({"x": x, "y": y, "area": area, "ends": ends})
    return units


def walk_string(l2n, layers, units, nets_of):
    """The units from VCM to TOP in order, each as (unit, entry end, exit end)."""
    vcm = need_net(nets_of, "VCM", "the string")[0]
    top = need_net(nets_of, "TOP", "the string")[0]
    users = {}
    for index, unit in enumerate(units):
        first, second = unit["ends"]
        if first[0] == second[0]:
            continue                     # a dummy, shorted
        for side in (0, 1):
            users.setdefault(unit["ends"][side][0], []).append((index, side))

    chain, net, seen = [], vcm, set()
    while net != top:
        found = [user for user in users.get(net, []) if user[0] not in seen]
        if len(found) != 1:
            raise LayoutError("the string from VCM branches or ends after %d units (%d resistors on the next net)"
                              % (len(chain), len(found)))
        index, side = found[0]
        seen.add(index)
        chain.append((index, side, 1 - side))
        net = units[index]["ends"][1 - side][0]
        if len(chain) > len(units):
            raise LayoutError("the string from VCM loops")
    if len(chain) != UNITS:
        raise LayoutError("the string from VCM to TOP has %d units, not %d" % (len(chain), UNITS))
    stray = [index for nets in users.values() for index, _ in nets if index not in seen]
    if stray:
        unit = units[stray[0]]
        raise LayoutError("%d resistors lie outside the string and are no shorted dummies, the first at "
                          "(%.3f, %.3f) um" % (len(set(stray)), unit["x"], unit["y"]))

    # the range gates: the nets of the string that reach diffusion
    taps = []
    for position, (index, _, exit_side) in enumerate(chain[:-1], start=1):
        cluster = units[index]["ends"][exit_side][0]
        if not tap_shapes(l2n, layers, cluster).is_empty():
            taps.append(position)
    if tuple(taps) != TAPS:
        raise LayoutError("the nets that reach the range gates follow units %s, not %s"
                          % (", ".join(map(str, taps)) or "none", " and ".join(map(str, TAPS))))
    return chain


def net_by_cluster(l2n, cluster):
    circuit = next(l2n.netlist().each_circuit_top_down())
    return circuit.net_by_cluster_id(cluster)


def tap_shapes(l2n, layers, cluster):
    """Contacts of a net on source or drain diffusion: where the range gates take it."""
    net = net_by_cluster(l2n, cluster)
    return l2n.shapes_of_net(net, layers["licon1"], True) & layers["sd"]


# ------------------------------------------------------------------------------
# Resistance of a net's wiring
# ------------------------------------------------------------------------------

class Grid:
    """A net's li and metal as cells on a grid of their own edges, with cuts between layers.

    Cells inside a terminal box on li1 and met1 are one node: the unit's own
    contact row, which every unit has alike. Every other cell is a node of the
    conductance network.
    """

    def __init__(self, db, np, l2n, layers, cluster, terminals, dbu):
        self.db, self.np, self.dbu = db, np, dbu
        net = net_by_cluster(l2n, cluster)
        self.terminals = terminals
        self.node_count = len(terminals)
        self.maps, self.edges = {}, []
        for name in CONDUCTORS:
            region = l2n.shapes_of_net(net, layers[name], True).merged()
            if not region.is_empty():
                self.raster(name, region, terminals if name in ("li1", "met1") else [])
        for cut, (lower, upper, ohm) in CUTS.items():
            for shape in l2n.shapes_of_net(net, layers[cut], True).each():
                point = shape.bbox().center()
                ends = [self.node(lower, point), self.node(upper, point)]
                if None not in ends and ends[0] != ends[1]:
                    self.edges.append((ends[0], ends[1], 1.0 / ohm, cut))

    def raster(self, name, region, terminals):
        np = self.np
        boxes = []
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids():
                if not piece.is_box():
                    raise LayoutError("%s of the net is not Manhattan near (%.3f, %.3f) um"
                                      % (name, piece.bbox().left * self.dbu, piece.bbox().bottom * self.dbu))
                boxes.append(piece.bbox())
        step = int(round(CELL_UM / self.dbu))
        axes = []
        for low, high in ((lambda b: b.left, lambda b: b.right), (lambda b: b.bottom, lambda b: b.top)):
            edges = sorted({low(b) for b in boxes + terminals} | {high(b) for b in boxes + terminals})
            fine = []
            for start, end in zip(edges, edges[1:]):
                parts = max(1, -(-(end - start) // step))
                fine += [start + (end - start) * part // parts for part in range(parts)]
            axes.append(np.array(fine + [edges[-1]], dtype=np.int64))
        xs, ys = axes
        filled = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
        for b in boxes:
            filled[np.searchsorted(xs, b.left):np.searchsorted(xs, b.right),
                   np.searchsorted(ys, b.bottom):np.searchsorted(ys, b.top)] = True
        ids = np.full(filled.shape, -1, dtype=np.int64)
        centres = ((xs[:-1] + xs[1:]) / 2.0, (ys[:-1] + ys[1:]) / 2.0)
        for number, b in enumerate(terminals):
            inside = np.outer((centres[0] > b.left) & (centres[0] < b.right),
                              (centres[1] > b.bottom) & (centres[1] < b.top))
            ids[inside & filled] = number
        free = filled & (ids < 0)
        ids[free] = self.node_count + np.arange(int(free.sum()))
        self.node_count += int(free.sum())
        self.maps[name] = (xs, ys, ids)

        # Neighbouring cells meet through half of each; a terminal is one
        # potential up to its edge, so its half counts nothing.
        sheet = SHEETS[name]
        half = np.outer(np.diff(xs) / 2.0, np.ones(len(ys) - 1)), np.outer(np.ones(len(xs) - 1), np.diff(ys) / 2.0)
        for axis in (0, 1):
            length = np.where(ids >= len(self.terminals), half[axis], 0.0)
            width = 2.0 * half[1 - axis]
            if axis == 0:
                first, second, squares = ids[:-1, :], ids[1:, :], (length[:-1, :] + length[1:, :]) / width[:-1, :]
            else:
                first, second, squares = ids[:, :-1], ids[:, 1:], (length[:, :-1] + length[:, 1:]) / width[:, :-1]
            keep = (first >= 0) & (second >= 0) & (first != second)
            for a, b, s in zip(first[keep], second[keep], squares[keep]):
                self.edges.append((int(a), int(b), 1.0 / (sheet * s), name))

    def node(self, name, point):
        if name not in self.maps:
            return None
        xs, ys, ids = self.maps[name]
        i = int(self.np.searchsorted(xs, point.x, side="right")) - 1
        j = int(self.np.searchsorted(ys, point.y, side="right")) - 1
        if 0 <= i < ids.shape[0] and 0 <= j < ids.shape[1] and ids[i, j] >= 0:
            return int(ids[i, j])
        return None

    def solve(self, source, sink):
        """Potentials with 1 A from source to sink, sink at 0 V; None for nodes not reached."""
        np = self.np
        neighbours = {}
        for a, b, _, _ in self.edges:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
        reached, stack = {source}, [source]
        while stack:
            for other in neighbours.get(stack.pop(), []):
                if other not in reached:
                    reached.add(other)
                    stack.append(other)
        if sink not in reached:
            return None
        order = sorted(reached - {sink})
        index = {node: number for number, node in enumerate(order)}
        matrix = np.zeros((len(order), len(order)))
        for a, b, g, _ in self.edges:
            if a not in reached:
                continue
            for node, other in ((a, b), (b, a)):
                if node in index:
                    matrix[index[node], index[node]] += g
                    if other in index:
                        matrix[index[node], index[other]] -= g
        current = np.zeros(len(order))
        current[index[source]] = 1.0
        values = np.linalg.solve(matrix, current)
        potentials = {node: float(values[index[node]]) for node in order}
        potentials[sink] = 0.0
        return potentials

    def shares(self, potentials):
        """Power in each layer and cut type at 1 A, which adds up to the resistance."""
        found = {}
        for a, b, g, kind in self.edges:
            if a in potentials and b in potentials:
                found[kind] = found.get(kind, 0.0) + g * (potentials[a] - potentials[b]) ** 2
        return found


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def verdict(passed):
    return "PASS" if passed else "FAIL"


def pitch(values):
    steps = sorted({round(abs(a - b), 3) for a in values for b in values} - {0.0})
    return steps[0] if steps else 0.0


def check_centroids(units, chain, report):
    places = [(units[index]["x"], units[index]["y"]) for index, _, _ in chain]
    x1, y1 = places[0]
    offsets = [(round(x - x1, 6) + 0.0, round(y - y1, 6) + 0.0) for x, y in places]
    report("unit     1 at (%.3f, %.3f) um; units 2 to 10 at offsets %s um"
           % (x1, y1, " ".join("(%+.3f, %+.3f)" % offset for offset in offsets[1:10])))
    results = []

    dx = round(sum(o[0] for o in offsets[1:10]) / 9.0, 6) + 0.0
    dy = round(sum(o[1] for o in offsets[1:10]) / 9.0, 6) + 0.0
    passed = abs(dx) <= GROUP_LIMIT_UM and abs(dy) <= GROUP_LIMIT_UM
    report("centroid units 2-10 against unit 1   dx %+8.3f  dy %+8.3f um  limit %.3f %.3f um  %s"
           % (dx, dy, GROUP_LIMIT_UM, GROUP_LIMIT_UM, verdict(passed)))
    results.append(passed)

    dx = round(sum(o[0] for o in offsets) / len(offsets), 6) + 0.0
    dy = round(sum(o[1] for o in offsets) / len(offsets), 6) + 0.0
    limits = [pitch([place[axis] for place in places]) / 2.0 + ROUNDING_UM for axis in (0, 1)]
    passed = abs(dx) <= limits[0] and abs(dy) <= limits[1]
    report("centroid string against unit 1       dx %+8.3f  dy %+8.3f um  limit %.3f %.3f um  %s"
           % (dx, dy, limits[0], limits[1], verdict(passed)))
    results.append(passed)
    return results


def link_shares(shares):
    return ", ".join("%s %.3f" % (kind, shares.get(kind, 0.0)) for kind in CONDUCTORS + list(CUTS)
                     if shares.get(kind, 0.0) >= 0.0005) or "none"


def check_links(db, np, l2n, layers, units, chain, nets_of, labels, dbu, report):
    first, entry, exit_side = chain[0]
    second, entry_2, _ = chain[1]
    vcm_cluster, vcm_end = units[first]["ends"][entry]
    t1_cluster, t1_end = units[first]["ends"][exit_side]

    # VCM: from the pin label to unit 1's own contacts
    pins = [(metal, position) for text, metal, position in labels if text == "VCM"]
    if len(pins) != 1:
        raise LayoutError("%d VCM labels, not one" % len(pins))
    metal, position = pins[0]
    if metal not in SHEETS:
        raise LayoutError("the VCM label is on %s, which the link check does not model" % metal)
    grid = Grid(db, np, l2n, layers, vcm_cluster, [vcm_end], dbu)
    pin = grid.node(metal, position)
    if pin is None:
        raise LayoutError("the VCM label at (%.3f, %.3f) um lies on no %s of the string's VCM net"
                          % (position.x * dbu, position.y * dbu, metal))
    potentials = grid.solve(pin, 0) if pin != 0 else {0: 0.0}
    if potentials is None:
        raise LayoutError("no li or metal path from the VCM label to unit 1")
    vcm_ohm = potentials[pin]
    report("link     VCM pin (%s at %.3f, %.3f um) to unit 1: %8.3f ohm (%s)"
           % (metal, position.x * dbu, position.y * dbu, vcm_ohm, link_shares(grid.shares(potentials))))

    # T1: unit 1 to unit 2 carries the current; the gates take T1 with none
    unit2_end = units[second]["ends"][entry_2][1]
    grid = Grid(db, np, l2n, layers, t1_cluster, [t1_end, unit2_end], dbu)
    potentials = grid.solve(0, 1)
    if potentials is None:
        raise LayoutError("no li or metal path from unit 1 to unit 2")
    takes = []
    for shape in tap_shapes(l2n, layers, t1_cluster).each():
        node = grid.node("li1", shape.bbox().center())
        if node is None or node not in potentials:
            raise LayoutError("the range gate contact at (%.3f, %.3f) um has no li path to the string"
                              % (shape.bbox().center().x * dbu, shape.bbox().center().y * dbu))
        takes.append(potentials[0] - potentials[node])
    t1_ohm = max(takes)
    report("link     unit 1 to where the gates take T1 (%d contacts): %8.3f ohm; unit 1 to unit 2 %.3f ohm"
           % (len(takes), t1_ohm, potentials[0]))

    total = vcm_ohm + t1_ohm
    passed = total <= LINK_LIMIT_OHM
    report("links    in series with unit 1: %8.3f ohm  limit %.3f ohm  %s" % (total, LINK_LIMIT_OHM, verdict(passed)))
    return [passed]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(path, top_name, report):
    try:
        import klayout.db as db
        import numpy as np
    except ImportError as error:
        raise LayoutError("%s is not installed for %s" % (error.name, sys.executable))

    layout, top = read_layout(db, path, top_name)
    dbu = layout.dbu
    l2n, layers, labels = extract(db, layout, top)
    names, nets_of = name_nets(db, l2n, layers, labels, dbu)
    units = find_units(db, l2n, layers, dbu)
    chain = walk_string(l2n, layers, units, nets_of)
    report("string   %s cell %s: %d units from VCM to TOP, %d shorted dummies, taps after units %s"
           % (path, top_name, len(chain), len(units) - len(chain), " and ".join(map(str, TAPS))))
    results = check_centroids(units, chain, report)
    results += check_links(db, np, l2n, layers, units, chain, nets_of, labels, dbu, report)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid and series-link check of the drawn gain string")
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "wb_feedback.gds"))
    parser.add_argument("--top", default="wb_feedback", help="top cell name")
    arguments = parser.parse_args(argv)

    def report(line):
        print(line, flush=True)

    try:
        results = run(arguments.gds, arguments.top, report)
    except LayoutError as error:
        print("string FAIL: %s" % error, flush=True)
        return 2
    except Exception:
        traceback.print_exc()
        print("string FAIL: the check stopped on an error", flush=True)
        return 3

    failed = results.count(False)
    if failed:
        print("string FAIL: %d of %d checks failed" % (failed, len(results)), flush=True)
        return 1
    print("string PASS: %d checks" % len(results), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
