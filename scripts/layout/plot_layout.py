#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py: PNG picture of a drawn cell
# ==============================================================================

import argparse
import os
import sys

ROOT     = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP      = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

LONG_SIDE  = 800      # px
MARGIN     = 0.02     # of the long side, each edge
MAX_BYTES  = 200000

VIEW_CONFIG = {
    "background-color":      "#ffffff",
    "grid-visible":          "false",
    "grid-show-ruler":       "false",
    "text-visible":          "false",
    "guiding-shape-visible": "false",
    "drop-small-cells":      "false",
    "bitmap-oversampling":   "1",
}


def fail(message):
    print("plot_layout: %s" % message, file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a cell of a GDS file as a PNG picture")
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "layout", "wb_mdoa.gds"))
    parser.add_argument("--top", default="wb_mdoa", help="cell to draw")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "wb_mdoa_layout.png"))
    parser.add_argument("--lyp", default=LYP, help="layer properties of the kit")
    parser.add_argument("--size", type=int, default=LONG_SIDE, help="long side in px")
    arguments = parser.parse_args(argv)

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        return fail("the klayout Python module is not installed for %s" % sys.executable)

    for path, what in [(arguments.gds, "layout"), (arguments.lyp, "layer properties")]:
        if not os.path.isfile(path):
            return fail("no %s file %s" % (what, path))

    # layout and cell
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        return fail("cannot read %s: %s" % (arguments.gds, str(error).splitlines()[0]))
    cell = layout.cell(arguments.top)
    if cell is None:
        return fail("no cell %s in %s" % (arguments.top, arguments.gds))
    bbox = cell.dbbox()
    if bbox.empty() or bbox.width() <= 0 or bbox.height() <= 0:
        return fail("cell %s is empty" % arguments.top)

    # view
    view = lay.LayoutView()
    for key, value in VIEW_CONFIG.items():
        view.set_config(key, value)
    index = view.load_layout(arguments.gds, False)
    view.cellview(index).cell_name = arguments.top
    if not view.load_layer_props(arguments.lyp, False):
        return fail("cannot load layer properties %s" % arguments.lyp)
    view.max_hier()

    # Keep the aspect ratio of the cell and its margin.
    margin = MARGIN * max(bbox.width(), bbox.height())
    target = bbox.enlarged(margin, margin)
    scale = arguments.size / max(target.width(), target.height())
    width = max(1, int(round(target.width() * scale)))
    height = max(1, int(round(target.height() * scale)))

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    view.save_image_with_options(arguments.output, width, height, 0, 1, 0, target, False)

    if not os.path.isfile(arguments.output):
        return fail("no picture was written to %s" % arguments.output)
    size = os.path.getsize(arguments.output)
    print("plot_layout: %s, cell %s (%.1f x %.1f um), %d x %d px, %d bytes"
          % (arguments.output, arguments.top, bbox.width(), bbox.height(), width, height, size))
    if size > MAX_BYTES:
        return fail("%s is %d bytes, more than %d" % (arguments.output, size, MAX_BYTES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
