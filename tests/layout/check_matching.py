#!/usr/bin/env python3
# ==============================================================================
# check_matching.py: centroid and matched-path check of wb_mdoa
# ==============================================================================

import argparse
import math
import os
import sys
import traceback

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

# ------------------------------------------------------------------------------
# Layers and limits
# ------------------------------------------------------------------------------

LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon1":  (66, 44),
    "li1":     (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
}

# label and pin datatypes of each metal that carries net names
LABEL_LAYERS = {
    "li1":  [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
    "met4": [(71, 5), (71, 16)],
}

WIRING = ["licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3_metal", "met4"]
CUTS   = {"licon1", "mcon", "via", "via2", "via3_metal"}

# An array drawn exactly common-centroid on the 5 nm grid gives zero offset.
# Swapping two neighbouring fingers moves a centroid by pitch over finger count,
# 1 um or more in the input pairs and still 0.04 um for 32 tail fingers at
# 1.3 um pitch, so 10 nm lies far below any swap and above rounding.
CENTROID_LIMIT_UM = 0.010

# Matched devices are drawn from the same fingers, so their gate areas agree
# exactly. One finger in 32 is 3 %.
SIZE_LIMIT_PCT = 0.5

# Legs drawn as copies agree exactly. One via in 100, or a strap 1 % narrower
# or shorter, is far below the 10 Ohm that moves the gain by 0.3 %.
LEG_LIMIT_PCT = 1.0

# ------------------------------------------------------------------------------
# Devices and groups
# ------------------------------------------------------------------------------

# Each device is walked from its first net to its second through fingers with
# its gate, so stacks and strings are followed through their internal nets.
DEVICES = [
    # name            gate       from        to
    ("xp1",           "GP1",     "DP",       "TAIL1"),
    ("xn1",           "GN1",     "DN",       "TAIL1"),
    ("xp2",           "GP2",     "DP",       "TAIL2"),
    ("xn2",           "GN2",     "DN",       "TAIL2"),
    ("tail1",         "NBIAS",   "TAIL1",    "VSS"),
    ("tail2",         "NBIAS",   "TAIL2",    "VSS"),
    ("xsink",         "NBIAS",   "OUT",      "VSS"),
    ("xcas1",         "PCAS",    "MIRROR",   "CASCODE1"),
    ("xcas2",         "PCAS",    "STAGE1",   "CASCODE2"),
    ("xmirror1",      "MIRROR",  "DM1",      "AVDD"),
    ("xmirror2",      "MIRROR",  "DM2",      "AVDD"),
    ("xch1_gp1_p1n",  "CHOPQ_N", "P1",       "GP1"),
    ("xch1_gp1_n1n",  "CHOPQ",   "N1",       "GP1"),
    ("xch1_gp1_p1p",  "CHOPQ",   "P1",       "GP1"),
    ("xch1_gp1_n1p",  "CHOPQ_N", "N1",       "GP1"),
    ("xch1_gn1_n1n",  "CHOPQ_N", "N1",       "GN1"),
    ("xch1_gn1_p1n",  "CHOPQ",   "P1",       "GN1"),
    ("xch1_gn1_n1p",  "CHOPQ",   "N1",       "GN1"),
    ("xch1_gn1_p1p",  "CHOPQ_N", "P1",       "GN1"),
    ("xch1_gp2_p2n",  "CHOPQ_N", "P2",       "GP2"),
    ("xch1_gp2_n2n",  "CHOPQ",   "N2",       "GP2"),
    ("xch1_gp2_p2p",  "CHOPQ",   "P2",       "GP2"),
    ("xch1_gp2_n2p",  "CHOPQ_N", "N2",       "GP2"),
    ("xch1_gn2_n2n",  "CHOPQ_N", "N2",       "GN2"),
    ("xch1_gn2_p2n",  "CHOPQ",   "P2",       "GN2"),
    ("xch1_gn2_n2p",  "CHOPQ",   "N2",       "GN2"),
    ("xch1_gn2_p2p",  "CHOPQ_N", "P2",       "GN2"),
    ("xch2_dp_stage1", "CHOPQ_N", "DP",      "STAGE1"),
    ("xch2_dp_mirror", "CHOPQ",   "DP",      "MIRROR"),
    ("xch2_dn_mirror", "CHOPQ_N", "DN",      "MIRROR"),
    ("xch2_dn_stage1", "CHOPQ",   "DN",      "STAGE1"),
    ("xch3_dm1_cas1", "CHOPQ",   "DM1",      "CASCODE1"),
    ("xch3_dm1_cas2", "CHOPQ_N", "DM1",      "CASCODE2"),
    ("xch3_dm2_cas2", "CHOPQ",   "DM2",      "CASCODE2"),
    ("xch3_dm2_cas1", "CHOPQ_N", "DM2",      "CASCODE1"),
]

# A cascode may share one diffusion with the CH3 switches that feed it, where
# the node between them has no contact and so no label. The cascodes come
# before the switches above, so that the switches find that node.
DIFFUSION_NETS = {"CASCODE1", "CASCODE2"}

GROUPS = [
    # first                                  second
    (("xp1",),                               ("xn1",)),
    (("xp2",),                               ("xn2",)),
    (("xp1", "xn1"),                         ("xp2", "xn2")),
    (("tail1",),                             ("tail2",)),
    (("xmirror1",),                          ("xmirror2",)),
    (("xcas1",),                             ("xcas2",)),
    (("xch1_gp1_p1n", "xch1_gn1_n1n"),       ("xch1_gp2_p2n", "xch1_gn2_n2n")),
    (("xch1_gp1_n1n", "xch1_gn1_p1n"),       ("xch1_gp2_n2n", "xch1_gn2_p2n")),
    (("xch1_gp1_p1p", "xch1_gn1_n1p"),       ("xch1_gp2_p2p", "xch1_gn2_n2p")),
    (("xch1_gp1_n1p", "xch1_gn1_p1p"),       ("xch1_gp2_n2p", "xch1_gn2_p2p")),
    (("xch2_dp_stage1",),                    ("xch2_dn_mirror",)),
    (("xch2_dp_mirror",),                    ("xch2_dn_stage1",)),
    (("xch2_dp_stage1", "xch2_dn_mirror"),   ("xch2_dp_mirror", "xch2_dn_stage1")),
    (("xch3_dm1_cas1",),                     ("xch3_dm2_cas2",)),
    (("xch3_dm1_cas2",),                     ("xch3_dm2_cas1",)),
    (("xch3_dm1_cas1", "xch3_dm2_cas2"),     ("xch3_dm1_cas2", "xch3_dm2_cas1")),
]

GROUP_NAMES = {
    ("xp1", "xn1"):                          "pair1",
    ("xp2", "xn2"):                          "pair2",
    ("xch1_gp1_p1n", "xch1_gn1_n1n"):        "ch1_n_own1",
    ("xch1_gp2_p2n", "xch1_gn2_n2n"):        "ch1_n_own2",
    ("xch1_gp1_n1n", "xch1_gn1_p1n"):        "ch1_n_other1",
    ("xch1_gp2_n2n", "xch1_gn2_p2n"):        "ch1_n_other2",
    ("xch1_gp1_p1p", "xch1_gn1_n1p"):        "ch1_p_own1",
    ("xch1_gp2_p2p", "xch1_gn2_n2p"):        "ch1_p_own2",
    ("xch1_gp1_n1p", "xch1_gn1_p1p"):        "ch1_p_other1",
    ("xch1_gp2_n2p", "xch1_gn2_p2p"):        "ch1_p_other2",
    ("xch2_dp_stage1", "xch2_dn_mirror"):    "ch2_chopq_n",
    ("xch2_dp_mirror", "xch2_dn_stage1"):    "ch2_chopq",
    ("xch3_dm1_cas1", "xch3_dm2_cas2"):      "ch3_chopq",
    ("xch3_dm1_cas2", "xch3_dm2_cas1"):      "ch3_chopq_n",
}

# Paths drawn alike: two nets, and the devices at their ends whose own
# diffusion is left out of the comparison
LEGS = [
    (("TAIL1", "TAIL2"), ("tail1", "tail2")),
    (("DP", "DN"),       ("xp1", "xn1", "xp2", "xn2", "xch2_dp_stage1", "xch2_dp_mirror", "xch2_dn_mirror",
                          "xch2_dn_stage1")),
    (("DM1", "DM2"),     ("xmirror1", "xmirror2", "xch3_dm1_cas1", "xch3_dm1_cas2", "xch3_dm2_cas2",
                          "xch3_dm2_cas1")),
]


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_layout(db, path, top_name):
    if not os.path.isfile(path):
        raise LayoutError("no layout file %s" % path)
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise LayoutError("%s is not a GDS file (no HEADER record)" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("cannot read %s: %s" % (path, str(error).splitlines()[0]))

    top = layout.cell(top_name)
    if top is None:
        names = sorted(layout.cell(index).name for index in layout.each_top_cell())
        raise LayoutError("no cell %s in %s (top cells: %s)"
                          % (top_name, path, ", ".join(names) or "none"))
    return layout, top


def top_labels(layout, top):
    labels = []
    for metal, sources in LABEL_LAYERS.items():
        for number, datatype in sources:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    labels.append((text.string.strip(), metal, text.trans.disp))
    return labels


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

def extract(db, layout, top):
    # Labels are taken before flattening, so that texts in device cells never
    # name a net.
    labels = top_labels(layout, top)
    top.flatten(-1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {}
    for name, (number, datatype) in LAYERS.items():
        drawn[name] = l2n.make_layer(layout.layer(number, datatype), name)

    # derived layers
    layers = dict(drawn)
    derived = {
        "poly_wire":  drawn["poly"] - drawn["polyres"],
        "gate":       drawn["diff"] & drawn["poly"],
        "sd":         drawn["diff"] - drawn["poly"],
        "ntap":       drawn["tap"] & drawn["nwell"],
        "ptap_iso":   (drawn["tap"] - drawn["nwell"]) & drawn["dnwell"],
        "ptap_sub":   drawn["tap"] - drawn["nwell"] - drawn["dnwell"],
        "ipwell":     drawn["dnwell"] - drawn["nwell"],
        "via3_metal": drawn["via3"] - drawn["capm"],
        "via3_plate": drawn["via3"] & drawn["capm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
        layers[name] = region

    # Via3 over a MIM top plate lands on capm, not on the met3 bottom plate,
    # and the res_high_po body (66/13) is cut out of poly.
    for lower, upper in [("sd", "licon1"), ("poly_wire", "licon1"), ("ntap", "licon1"),
                         ("ptap_iso", "licon1"), ("ptap_sub", "licon1"),
                         ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"),
                         ("met1", "via"), ("via", "met2"), ("met2", "via2"),
                         ("via2", "met3"), ("met3", "via3_metal"), ("via3_metal", "met4"),
                         ("capm", "via3_plate"), ("via3_plate", "met4"),
                         ("nwell", "ntap"), ("nwell", "dnwell"), ("ipwell", "ptap_iso")]:
        l2n.connect(layers[lower])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect_global(layers["ptap_sub"], "SUBSTRATE")

    l2n.extract_netlist()
    return l2n, layers, labels


def name_nets(db, l2n, layers, labels, dbu):
    names = {}
    nets_of = {}
    for text, metal, position in labels:
        if not text:
            continue
        point = db.DPoint(position.x * dbu, position.y * dbu)
        net = l2n.probe_net(layers[metal], point)
        if net is None:
            raise LayoutError("label %s at (%.3f, %.3f) um lies on no %s shape"
                              % (text, point.x, point.y, metal))
        names.setdefault(net.cluster_id, set()).add(text)
        nets_of.setdefault(text, {})[net.cluster_id] = net

    for cluster, found in names.items():
        if len(found) > 1:
            raise LayoutError("labels %s name one net (short)" % ", ".join(sorted(found)))
    return {cluster: found.pop() for cluster, found in names.items()}, nets_of


def need_net(nets_of, name, purpose):
    if name not in nets_of:
        raise LayoutError("no label %s, which %s needs" % (name, purpose))
    found = nets_of[name]
    if len(found) > 1:
        raise LayoutError("label %s sits on %d unconnected nets (open)" % (name, len(found)))
    return next(iter(found.items()))


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def polygon_area_centroid(polygon, dbu):
    area = 0.0
    moment_x = 0.0
    moment_y = 0.0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for contour in contours:
        for index, start in enumerate(contour):
            end = contour[(index + 1) % len(contour)]
            cross = start.x * end.y - end.x * start.y
            area += cross
            moment_x += (start.x + end.x) * cross
            moment_y += (start.y + end.y) * cross
    if area == 0.0:
        return 0.0, 0.0, 0.0
    return (abs(area) / 2.0 * dbu * dbu,
            moment_x / (3.0 * area) * dbu,
            moment_y / (3.0 * area) * dbu)


def inner_point(db, polygon, dbu):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def find_fingers(db, l2n, layers, dbu):
    fingers = []
    for polygon in layers["gate"].each():
        area, x, y = polygon_area_centroid(polygon, dbu)
        gate = l2n.probe_net(layers["poly_wire"], inner_point(db, polygon, dbu))
        if gate is None:
            raise LayoutError("gate at (%.3f, %.3f) um has no poly net" % (x, y))

        # Each gate edge is probed one grid step outside, where it meets source
        # or drain diffusion. Edges facing field poly or tap find nothing.
        sides = {}
        for edge in polygon.each_edge():
            length = edge.length()
            if length == 0:
                continue
            normal_x = -(edge.p2.y - edge.p1.y) / length
            normal_y = (edge.p2.x - edge.p1.x) / length
            middle_x = (edge.p1.x + edge.p2.x) / 2.0
            middle_y = (edge.p1.y + edge.p2.y) / 2.0
            point = db.DPoint((middle_x + normal_x) * dbu, (middle_y + normal_y) * dbu)
            net = l2n.probe_net(layers["sd"], point)
            if net is not None:
                sides[net.cluster_id] = net
        fingers.append({"polygon": polygon, "area": area, "x": x, "y": y,
                        "gate": gate.cluster_id, "sides": set(sides), "device": None})
    return fingers


# ------------------------------------------------------------------------------
# Attribution
# ------------------------------------------------------------------------------

def describe(net, names):
    return names.get(net, "an unlabelled net")


def resolve(nets_of, diffusion, name, purpose):
    if name in nets_of:
        return {need_net(nets_of, name, purpose)[0]}
    if name in diffusion:
        return diffusion[name]
    return None


def walk(device, fingers, names, nets_of, diffusion):
    name, gate_name, start_name, end_name = device
    purpose = "device %s" % name
    gate, _ = need_net(nets_of, gate_name, purpose)
    start = resolve(nets_of, diffusion, start_name, purpose)
    if start is None:
        need_net(nets_of, start_name, purpose)
    end = resolve(nets_of, diffusion, end_name, purpose)
    if end is None and end_name not in DIFFUSION_NETS:
        need_net(nets_of, end_name, purpose)

    # A finger from a labelled net to another labelled net that some other
    # device joins with the same gate belongs to that device.
    foreign = {(other[1], frozenset(other[2:])) for other in DEVICES if other[0] != name}

    # An unlabelled diffusion net ends the walk after one finger, and the nets
    # found there start the next device of the stack.
    candidates = [finger for finger in fingers if finger["gate"] == gate and len(finger["sides"]) == 2]
    members = []
    frontier = sorted(start)
    reached = set(start)
    ends = set()
    neighbours = {}
    while frontier:
        net = frontier.pop()
        for finger in candidates:
            if net not in finger["sides"] or finger["device"] == name:
                continue
            other = next(iter(finger["sides"] - {net}))
            if net in names and other in names and (gate_name, frozenset((names[net], names[other]))) in foreign:
                continue
            if finger["device"] is not None:
                raise LayoutError("finger at (%.3f, %.3f) um belongs to both %s and %s"
                                  % (finger["x"], finger["y"], finger["device"], name))
            finger["device"] = name
            members.append(finger)
            neighbours.setdefault(net, set()).add(other)
            neighbours.setdefault(other, set()).add(net)
            if other in reached or (end is not None and other in end):
                continue
            if other in names:
                raise LayoutError("%s (gate %s) runs from %s into %s, not %s"
                                  % (name, gate_name, start_name, names[other], end_name))
            if end is None:
                ends.add(other)
                continue
            reached.add(other)
            frontier.append(other)

    if not members:
        raise LayoutError("no fingers of %s (gate %s from %s to %s)"
                          % (name, gate_name, start_name, end_name))
    if end is None:
        diffusion[end_name] = ends
    elif not end & set(neighbours):
        raise LayoutError("fingers of %s (gate %s) from %s never reach %s"
                          % (name, gate_name, start_name, end_name))

    # A node inside a string leads on to a second net, so fingers that only
    # return to the net they came from end open.
    for net in reached - start:
        if len(neighbours.get(net, ())) < 2:
            raise LayoutError("a string of %s (gate %s) ends open on an unlabelled net between "
                              "%s and %s" % (name, gate_name, start_name, end_name))
    return members


def attribute(fingers, names, nets_of):
    devices = {}
    diffusion = {}
    for device in DEVICES:
        devices[device[0]] = walk(device, fingers, names, nets_of, diffusion)

    gates = {need_net(nets_of, device[1], "device %s" % device[0])[0]: device[1]
             for device in DEVICES}
    stray = [finger for finger in fingers if finger["gate"] in gates and finger["device"] is None]
    if stray:
        counts = {}
        for finger in stray:
            counts[gates[finger["gate"]]] = counts.get(gates[finger["gate"]], 0) + 1
        finger = stray[0]
        sides = "/".join(sorted(describe(net, names) for net in finger["sides"])) or "no diffusion"
        raise LayoutError("finger(s) of no device, %s, the first with gate %s at (%.3f, %.3f) um "
                          "between %s" % (", ".join("%d with gate %s" % (counts[gate], gate)
                                                    for gate in sorted(counts)),
                                          gates[finger["gate"]], finger["x"], finger["y"], sides))
    return devices, diffusion


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def centroid(members):
    # rounded to 1e-6 um, which keeps -0.000 out of the report
    area = sum(finger["area"] for finger in members)
    x = sum(finger["area"] * finger["x"] for finger in members) / area
    y = sum(finger["area"] * finger["y"] for finger in members) / area
    return area, round(x, 6) + 0.0, round(y, 6) + 0.0


def verdict(passed):
    return "PASS" if passed else "FAIL"


def relative_pct(first, second):
    larger = max(abs(first), abs(second))
    return 0.0 if larger == 0.0 else abs(first - second) / larger * 100.0


def check_groups(devices, report):
    results = []
    for first, second in GROUPS:
        label_first = GROUP_NAMES.get(first, "+".join(first))
        label_second = GROUP_NAMES.get(second, "+".join(second))
        title = "%s/%s" % (label_first, label_second)
        members_first = [finger for name in first for finger in devices[name]]
        members_second = [finger for name in second for finger in devices[name]]
        area_first, x_first, y_first = centroid(members_first)
        area_second, x_second, y_second = centroid(members_second)

        difference = relative_pct(area_first, area_second)
        passed = difference <= SIZE_LIMIT_PCT
        report("size     %-20s fingers %3d/%-3d  area %9.2f/%-9.2f um2  difference %6.2f %%  "
               "limit %.2f %%  %s" % (title, len(members_first), len(members_second), area_first,
                                      area_second, difference, SIZE_LIMIT_PCT, verdict(passed)))
        results.append(passed)

        dx = round(x_second - x_first, 6) + 0.0
        dy = round(y_second - y_first, 6) + 0.0
        offset = math.hypot(dx, dy)
        passed = offset <= CENTROID_LIMIT_UM
        report("centroid %-20s offset %8.3f um  dx %+8.3f  dy %+8.3f um  limit %.3f um  %s"
               % (title, offset, dx, dy, CENTROID_LIMIT_UM, verdict(passed)))
        results.append(passed)
    return results


def own_diffusion(db, layers, devices, names):
    gates = db.Region()
    for name in names:
        for finger in devices[name]:
            gates.insert(finger["polygon"])
    return layers["diff"].interacting(gates).merged()


def check_legs(db, l2n, layers, devices, nets_of, dbu, report):
    # The paths end where they reach their devices' own diffusion, so the
    # contacts and strips of those devices, which may be drawn apart, are
    # left out.
    results = []
    for pair, ends in LEGS:
        first, second = pair
        skipped = own_diffusion(db, layers, devices, ends)
        report("legs     wiring of %s and %s on %s, off the diffusion of %s (%d islands, %.3f um2), "
               "diffusion and wells not compared"
               % (first, second, "/".join(layer.split("_")[0] for layer in WIRING), ", ".join(ends),
                  skipped.count(), skipped.area() * dbu * dbu))

        nets = [need_net(nets_of, name, "the path check")[1] for name in pair]
        found = []
        for layer in WIRING:
            shapes = [l2n.shapes_of_net(net, layers[layer], True) for net in nets]
            if layer in CUTS:
                counts = [region.not_inside(skipped).count() for region in shapes]
                if counts == [0, 0]:
                    continue
                difference = relative_pct(*counts)
                passed = difference <= LEG_LIMIT_PCT
                report("legs     %s/%s %-8s count %5d/%-5d  difference %6.2f %%  limit %.2f %%  %s"
                       % (first, second, layer.split("_")[0], counts[0], counts[1], difference,
                          LEG_LIMIT_PCT, verdict(passed)))
            else:
                clipped = [(region - skipped).merged() for region in shapes]
                areas = [region.area() * dbu * dbu for region in clipped]
                perimeters = [region.perimeter() * dbu for region in clipped]
                if areas == [0.0, 0.0]:
                    continue
                difference = max(relative_pct(*areas), relative_pct(*perimeters))
                passed = difference <= LEG_LIMIT_PCT
                report("legs     %s/%s %-8s area %9.3f/%-9.3f um2  perimeter %9.3f/%-9.3f um  "
                       "difference %6.2f %%  limit %.2f %%  %s"
                       % (first, second, layer.split("_")[0], areas[0], areas[1], perimeters[0],
                          perimeters[1], difference, LEG_LIMIT_PCT, verdict(passed)))
            found.append(passed)
        if not found:
            raise LayoutError("no wiring of %s or %s off their devices' diffusion" % pair)
        results += found
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(path, top_name, report):
    try:
        import klayout.db as db
    except ImportError:
        raise LayoutError("the klayout Python module is not installed for %s" % sys.executable)

    layout, top = read_layout(db, path, top_name)
    dbu = layout.dbu
    l2n, layers, labels = extract(db, layout, top)
    names, nets_of = name_nets(db, l2n, layers, labels, dbu)
    fingers = find_fingers(db, l2n, layers, dbu)
    devices, diffusion = attribute(fingers, names, nets_of)

    report("matching %s cell %s: %d fingers, %d labelled nets"
           % (path, top_name, len(fingers), len(names)))
    for name, gate, start, end in DEVICES:
        area, x, y = centroid(devices[name])
        report("device   %-9s gate %-6s %-9s to %-9s fingers %3d  area %9.2f um2  "
               "centroid (%9.3f, %9.3f) um"
               % (name, gate, start + "*" * (start in diffusion), end + "*" * (end in diffusion),
                  len(devices[name]), area, x, y))
    if diffusion:
        report("device   * unlabelled, taken as the diffusion between the two gates")

    results = check_groups(devices, report)
    results += check_legs(db, l2n, layers, devices, nets_of, dbu, report)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Matching check of the drawn op-amp")
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "wb_mdoa.gds"))
    parser.add_argument("--top", default="wb_mdoa", help="top cell name")
    arguments = parser.parse_args(argv)

    def report(line):
        print(line, flush=True)

    try:
        results = run(arguments.gds, arguments.top, report)
    except LayoutError as error:
        print("matching error: %s" % error, flush=True)
        print("matching FAIL", flush=True)
        return 2
    except Exception:
        traceback.print_exc()
        print("matching FAIL", flush=True)
        return 3

    failed = results.count(False)
    if failed:
        print("matching FAIL: %d of %d checks failed" % (failed, len(results)), flush=True)
        return 1
    print("matching PASS: %d checks" % len(results), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
