# ==============================================================================
# drawing.py: sky130 layers and drawing helpers for the layout scripts
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "dnwell": (64, 18),
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
}

TEXT = {
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# ------------------------------------------------------------------------------
# Rules and drawing sizes, in nm
# ------------------------------------------------------------------------------

CONTACTED   = 290                    # diffusion between a gate and a contact, and at a contacted end
STACKED     = 300                    # diffusion between two gates with no contact
HEAD        = {"n": 440, "p": 485}   # poly beyond the diffusion at a gate contact
POLY_CUT    = {"n": 190, "p": 235}   # diffusion to the first poly contact
ENDCAP      = 150                    # poly beyond the diffusion elsewhere
SPINE       = 100                    # diffusion to a poly bar that joins gates
IMPLANT     = 125                    # select implant beyond diffusion and tap
IMPLANT_GAP = 190                    # half the least space of an implant, closed when drawn
NPC_GAP     = 140                    # half the least space of npc, closed when drawn
TAP         = 410                    # width of a tap strip
STRIP       = 260                    # width of the first metal on a source or drain
LICON       = 170
LICON_SPACE = 170
MCON        = 170
MCON_SPACE  = 190

# cut, lower layer, upper layer, cut size, cut space, margin inside the metal
VIAS = {
    "mcon": ("mcon", "li",   "met1", MCON, MCON_SPACE, 60),
    "via1": ("via1", "met1", "met2", 150,  170,        85),
    "via2": ("via2", "met2", "met3", 200,  200,        100),
    "via3": ("via3", "met3", "met4", 200,  200,        100),
}

IDENTITY = db.Trans()
FLIP_X   = db.Trans(2, True, 0, 0)    # mirror at the y axis
FLIP_Y   = db.Trans(0, True, 0, 0)    # mirror at the x axis
TURN     = db.Trans(2, False, 0, 0)   # half a turn about the origin


def nm(value):
    """Microns to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def box(x1, y1, x2, y2):
    """A box from two corners in nm."""
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def fit(low, high, size, space):
    """Starts of as many cuts as fit between low and high, centred on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no cut of {size} nm fits between {low} and {high}")
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 10 * 5
    return [start + index * (size + space) for index in range(count)]


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

class Art:
    """The top cell, with the layers that are merged before writing."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.active = {"n": db.Region(), "p": db.Region()}
        self.npc = db.Region()

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, shape, frame=IDENTITY):
        placed = frame * shape
        self.cell.shapes(self.index(name)).insert(placed)
        return placed

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def cuts(self, name, shape, size, space, frame=IDENTITY):
        for x in fit(shape.left, shape.right, size, space):
            for y in fit(shape.bottom, shape.top, size, space):
                self.rect(name, box(x, y, x + size, y + size), frame)

    def via(self, kind, shape, frame=IDENTITY):
        """A cut array with both metals over the whole shape."""
        cut, lower, upper, size, space, margin = VIAS[kind]
        self.rect(lower, shape, frame)
        self.rect(upper, shape, frame)
        self.cuts(cut, shape.enlarged(-margin, -margin), size, space, frame)
        return frame * shape

    def stack(self, kinds, shape, frame=IDENTITY):
        for kind in kinds:
            self.via(kind, shape, frame)
        return frame * shape

    def label(self, metal, text, shape):
        """A net name at the centre of a metal shape in the top cell."""
        centre = shape.center()
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(centre.x, centre.y)))

    def tap(self, kind, shape, frame=IDENTITY, metal=False):
        """A tap strip with its contacts and li, and mcons with first metal when asked."""
        self.rect("tap", shape, frame)
        self.active[kind].insert(frame * shape)
        self.cuts("licon", shape.enlarged(-120, -120), LICON, LICON_SPACE, frame)
        self.rect("li", shape, frame)
        if metal:
            self.cuts("mcon", shape.enlarged(-120, -120), MCON, MCON_SPACE, frame)
            self.rect("met1", shape, frame)

    def ring(self, kind, inner, frame=IDENTITY, metal=()):
        """A tap ring just outside inner, with mcons and first metal on the sides named."""
        left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
        sides = {
            "bottom": box(left - TAP, bottom - TAP, right + TAP, bottom),
            "top":    box(left - TAP, top, right + TAP, top + TAP),
            "left":   box(left - TAP, bottom, left, top),
            "right":  box(right, bottom, right + TAP, top),
        }
        for side, shape in sides.items():
            self.tap(kind, shape, frame, side in metal)
        return {side: frame * shape for side, shape in sides.items()}


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

class Row:
    """A row of gates on one diffusion, drawn in its own frame.

    The diffusion runs from x = 0 along the row and from y = 0 to the width.
    regions holds a net for each contacted source or drain and None where two
    gates share uncontacted diffusion. heads puts each gate contact at the
    bottom, at the top, or on a poly spine along the top that joins the gates.
    """

    def __init__(self, art, frame, kind, width, length, gates, regions, heads, spans=None, end=CONTACTED):
        if len(regions) != len(gates) + 1 or len(heads) != len(gates):
            raise LayoutError("a row needs one region more than it has gates, and a head for each gate")
        self.art, self.frame, self.kind = art, frame, kind
        self.width, self.length = width, length
        self.gates, self.regions = gates, regions
        self.spaces, self.gate_x, x = [], [], 0
        for index, net in enumerate(regions):
            if index in (0, len(gates)):
                span = end
            else:
                span = CONTACTED if net is not None else STACKED
            self.spaces.append((x, x + span))
            x += span
            if index < len(gates):
                self.gate_x.append((x, x + length))
                x += length
        self.extent = x
        self.strips, self.bars = {}, []

        diffusion = box(0, 0, self.extent, width)
        art.rect("diff", diffusion, frame)
        art.active[kind].insert(frame * diffusion)
        self.draw_gates(heads)
        for index, net in enumerate(regions):
            if net is not None:
                self.contact(index, (spans or {}).get(index, (0, width)))

    def draw_gates(self, heads):
        width = self.width
        reach, near = HEAD[self.kind], POLY_CUT[self.kind]
        for (x1, x2), head in zip(self.gate_x, heads):
            low = -reach if head == "bottom" else -ENDCAP
            high = width + reach if head in ("top", "spine") else width + ENDCAP
            self.art.rect("poly", box(x1, low, x2, high), self.frame)

        # consecutive gates of one net and side share their contact bar
        groups = []
        for index, head in enumerate(heads):
            key = (self.gates[index], head)
            if groups and groups[-1][0] == key and (head == "spine" or index == groups[-1][1][-1] + 1):
                groups[-1][1].append(index)
            else:
                groups.append((key, [index]))

        for (net, head), members in groups:
            if head == "bottom":
                low, high = -near - LICON, -near
            else:
                low, high = width + near, width + near + LICON
            left, right = self.gate_x[members[0]][0], self.gate_x[members[-1]][1]
            if head == "spine":
                self.art.rect("poly", box(left, width + SPINE, right, width + reach), self.frame)
                cuts = [box(x, low, x + LICON, high) for x in fit(left + 50, right - 50, LICON, LICON_SPACE)]
            else:
                cuts = [box(x, low, x + LICON, high) for index in members
                        for x in fit(self.gate_x[index][0] + 50, self.gate_x[index][1] - 50, LICON, LICON_SPACE)]
            for cut in cuts:
                self.art.rect("licon", cut, self.frame)
            first, last = cuts[0].left, cuts[-1].right
            self.art.npc.insert(self.frame * box(first - 100, low - 100, last + 100, high + 100))
            li = box(first - 80, low, last + 80, high)
            self.art.rect("li", li, self.frame)
            mcons = fit(li.left, li.right, MCON, MCON_SPACE)
            for x in mcons:
                self.art.rect("mcon", box(x, low, x + MCON, high), self.frame)
            bar = box(mcons[0] - 60, low - 30, mcons[-1] + MCON + 60, high + 30)
            self.art.rect("met1", bar, self.frame)
            self.bars.append((net, head, bar))

    def contact(self, index, span):
        x1, x2 = self.spaces[index]
        centre = (x1 + x2) // 2
        licons = fit(span[0] + 60, span[1] - 60, LICON, LICON_SPACE)
        for y in licons:
            self.art.rect("licon", box(centre - 85, y, centre + 85, y + LICON), self.frame)
        li = box(centre - 85, licons[0] - 80, centre + 85, licons[-1] + LICON + 80)
        self.art.rect("li", li, self.frame)
        # mcons stay 80 nm inside the li, so that the strip ends inside the
        # diffusion and clears the gate bars beside it
        mcons = fit(li.bottom + 80, li.top - 80, MCON, MCON_SPACE)
        for y in mcons:
            self.art.rect("mcon", box(centre - 85, y, centre + 85, y + MCON), self.frame)
        strip = box(centre - STRIP // 2, mcons[0] - 60, centre + STRIP // 2, mcons[-1] + MCON + 60)
        self.art.rect("met1", strip, self.frame)
        self.strips[index] = strip

    def extend(self, index, y):
        """First metal from a strip to y, in the row's frame."""
        strip = self.strips[index]
        self.strips[index] = box(strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))
        return self.art.rect("met1", self.strips[index], self.frame)

    def tap_bus(self, index, low, high):
        """Via1 cuts on a strip between low and high, under a second-metal bus."""
        strip = self.strips[index]
        if low < strip.bottom or high > strip.top:
            raise LayoutError(f"a bus at {low} to {high} misses the strip of region {index}")
        self.art.cuts("via1", box(strip.left + 55, low + 85, strip.right - 55, high - 85), 150, 170, self.frame)

    def bar(self, net, head):
        found = [shape for name, side, shape in self.bars if name == net and side == head]
        if len(found) != 1:
            raise LayoutError(f"expected one {head} bar of {net}, found {len(found)}")
        return found[0]

    def placed(self, shape):
        return self.frame * shape


def row_extent(count, length, regions, end=CONTACTED):
    inner = sum(CONTACTED if net is not None else STACKED for net in regions[1:-1])
    return 2 * end + count * length + inner


def frame(quarters, x, y):
    """Quarter turns counterclockwise, then a move to (x, y) in nm."""
    return db.Trans(db.Vector(x, y)) * db.Trans(quarters, False, 0, 0)


R0, R90 = 0, 1


def rails(art, sides, inward=50, outward=750):
    """First-metal rails over the sides of a tap ring, grown outward."""
    grow = {"bottom": (outward, outward, outward, inward), "top": (outward, inward, outward, outward),
            "left": (outward, 0, inward, 0), "right": (inward, 0, outward, 0)}
    found = {}
    for side, shape in sides.items():
        left, bottom, right, top = grow[side]
        found[side] = art.rect("met1", box(shape.left - left, shape.bottom - bottom,
                                           shape.right + right, shape.top + top))
    return found

# ------------------------------------------------------------------------------
# Kit-drawn devices
# ------------------------------------------------------------------------------

def kit_cell(art, path, prefix, name):
    """The one cell of a Magic-written GDS whose name starts with prefix, copied in as name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing; Magic writes it from the cell's devices script")
    source = db.Layout()
    source.read(str(path))
    matches = [cell for cell in source.each_cell() if cell.name.startswith(prefix)]
    if len(matches) != 1:
        raise LayoutError(f"{path} holds {len(matches)} cells named {prefix}*, not one")
    cell = art.layout.create_cell(name)
    cell.copy_tree(matches[0])
    return cell


class Device:
    """A kit-drawn transistor placed by its diffusion's centre or lower left corner.

    strips holds its first-metal source and drain contacts from left to right,
    top and bottom its gate contacts above and below the diffusion.
    """

    def __init__(self, art, cell, x, y, anchor="corner"):
        diffusion = db.Region(cell.shapes(art.index("diff"))).bbox()
        if diffusion.empty():
            raise LayoutError(f"{cell.name} has no diffusion")
        origin = diffusion.center() if anchor == "centre" else diffusion.p1
        place = db.Trans(db.Vector(x - origin.x, y - origin.y))
        art.cell.insert(db.CellInstArray(cell.cell_index(), place))
        self.x = x
        self.diffusion = inside = place * diffusion
        metal = sorted((place * shape.bbox() for shape in cell.shapes(art.index("met1")).each()),
                       key=lambda shape: shape.left)
        self.strips = [shape for shape in metal if shape.bottom >= inside.bottom and shape.top <= inside.top]
        self.top = [shape for shape in metal if shape.bottom >= inside.top]
        self.bottom = [shape for shape in metal if shape.top <= inside.bottom]
        if len(self.strips) < 2 or len(self.strips) + len(self.top) + len(self.bottom) != len(metal):
            raise LayoutError(f"{cell.name} has first metal that is neither a contact strip nor a gate contact")


# ------------------------------------------------------------------------------
# Implants and output
# ------------------------------------------------------------------------------

def finish(art):
    """Select implants and npc from what was drawn, closed over small gaps."""
    grown = {}
    for kind, layer in (("n", "nsdm"), ("p", "psdm")):
        grown[kind] = art.active[kind].merged().sized(IMPLANT).sized(IMPLANT_GAP).sized(-IMPLANT_GAP)
        art.region(layer, grown[kind])
    clash = grown["n"] & grown["p"]
    if not clash.is_empty():
        raise LayoutError(f"n and p implants overlap at {clash.bbox().to_dtype(0.001)}")
    art.region("npc", art.npc.merged().sized(NPC_GAP).sized(-NPC_GAP))


def command(name, build):
    """The command line of a layout script: the kit devices' GDS in, the cell's GDS out."""
    parser = argparse.ArgumentParser(description=f"Draw the layout of {name}.")
    parser.add_argument("devices", type=Path, help="GDS of the kit-drawn devices")
    parser.add_argument("output", type=Path, help="GDS to write")
    args = parser.parse_args()
    try:
        layout = build(args.devices)
    except LayoutError as error:
        print(f"{name}.py: {error}", file=sys.stderr)
        return 1
    write(layout, args.output)
    return 0


def write(layout, path):
    """GDS without time stamps, so that a rebuild gives the same bytes."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
