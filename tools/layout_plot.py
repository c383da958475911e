"""Render the routed layout of patap_ctrl (the OpenROAD flow's 6_final.gds) to a PNG, for the project's docs.

Usage: $PYTHON_EXE tools/layout_plot.py --gds G --out doc/plots/ctrl_layout.png [--lyp L] [--width PX]

Runs on the klayout Python module (as in /opt/eda/bin/python3, the flow's PYTHON_EXE), headless. The layers come
from the platform's KLayout layer properties ($FLOW_HOME/platforms/asap7/KLayout/asap7.lyp, when it is there):
their names, stipples and order. Only the routing is shown (M1 to M7 and the vias V1 to V6) with the die's
outline: the cells' own layers (wells, fins, gates, selects, local interconnect) fill the whole core and hide the
wiring. The kit's file gives every layer a near-white tint that no eye tells apart, so each metal gets a colour
of its own here. A title line naming the block and its size is drawn as layout text above the die, since the
module has no other way to write on the picture.
The image is kept narrow (default 900 px) so that the committed PNG stays small (a few hundred kB at most).
Exits non-zero, writing nothing, on a missing or unreadable GDS or a layout with no drawn geometry.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# a layer of its own for the title, far from the kit's layer numbers
TITLE_LAYER = db.LayerInfo(10000, 0, "title")

# ASAP7's GDS numbers (layer, datatype) of the routing, with the colour that each gets
METALS = {(19, 0): 0x4A90D9, (20, 0): 0xE74C3C, (30, 0): 0x2ECC71, (40, 0): 0xF1C40F, (50, 0): 0xB06CD6,
          (60, 0): 0x1ABC9C, (70, 0): 0xE67E22}
VIAS = {(21, 0), (25, 0), (35, 0), (45, 0), (55, 0), (65, 0)}
VIA_COLOUR = 0xFFFFFF
# the die area as the flow streams it out
DIE = {(235, 0), (235, 5)}
DIE_COLOUR = 0x9E9E9E


def default_lyp():
    """The platform's layer properties, or None where the flow's folder or the file is not there."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    path = os.path.join(flow_home, "platforms", "asap7", "KLayout", "asap7.lyp")
    return path if os.path.isfile(path) else None


def style_layers(view):
    """Shows the routing and the die outline only, each metal in a colour of its own; returns how many."""
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        if node.has_children():
            pass  # a group: its members are set one by one
        elif key in METALS:
            node.visible = True
            node.fill_color = node.frame_color = METALS[key]
            node.transparent = True
            shown += 1
        elif key in VIAS:
            node.visible = True
            node.fill_color = node.frame_color = VIA_COLOUR
            node.dither_pattern = 0
            shown += 1
        elif key in DIE:
            node.visible = True
            node.frame_color = DIE_COLOUR
            node.dither_pattern = 1   # hollow: the outline alone
        else:
            node.visible = False
        it.next()
    return shown


def render(gds, out, lyp, width, block):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_plot: no GDS at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")   # the cells' pin labels would crowd the picture
    try:
        cv_index = view.load_layout(gds, True)
    except RuntimeError as err:
        raise SystemExit(f"layout_plot: cannot read {gds}: {err}")
    cv = view.cellview(cv_index)
    layout = cv.layout()
    top = layout.top_cell() if layout.cells() else None
    if top is None or top.bbox().empty():
        raise SystemExit(f"layout_plot: {gds} holds no drawn geometry")
    if lyp:
        view.load_layer_props(lyp, True)   # True: add the layers the file does not list
    shown = style_layers(view)
    if not shown:
        raise SystemExit(f"layout_plot: {gds} has none of ASAP7's routing layers")
    box = top.dbbox()

    # the title: one line of text geometry above the die, as wide as the die at most and 6 % of it high at most
    title = f"{block}: routed layout, ASAP7, {box.width():.1f} x {box.height():.1f} um"
    gen = db.TextGenerator.default_generator()
    probe = gen.text(title, layout.dbu, 1.0).bbox()
    scale = min(box.width() / (probe.width() * layout.dbu), 0.06 * box.height() / (probe.height() * layout.dbu))
    region = gen.text(title, layout.dbu, scale)
    text_box = region.bbox()
    dx = int(round(box.left / layout.dbu)) - text_box.left
    dy = int(round(box.top / layout.dbu)) + text_box.height() // 2 - text_box.bottom
    layer = layout.layer(TITLE_LAYER)
    top.shapes(layer).insert(region.moved(dx, dy))
    node = lay.LayerPropertiesNode()
    node.source = f"{TITLE_LAYER.layer}/{TITLE_LAYER.datatype}@{cv_index + 1}"
    node.name = "title"
    node.fill_color = 0xFFFFFF
    node.frame_color = 0xFFFFFF
    node.dither_pattern = 0   # solid
    view.insert_layer(view.end_layers(), node)

    view.max_hier()
    full = top.dbbox()
    margin = 0.03 * max(full.width(), full.height())
    target = full.enlarged(margin, margin)
    height_px = int(round(width * target.height() / target.width()))
    out_dir = os.path.dirname(os.path.abspath(out))
    os.makedirs(out_dir, exist_ok=True)
    # width, height, line width 1, oversampling 1 (no smoothing: smaller file), default resolution
    view.save_image_with_options(out, width, height_px, 1, 1, 0.0, target, False)
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        raise SystemExit(f"layout_plot: no image written at {out}")
    return os.path.getsize(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True, help="the routed GDS (results/asap7/patap_ctrl/base/6_final.gds)")
    parser.add_argument("--out", required=True, help="the PNG to write")
    parser.add_argument("--lyp", default=None, help="layer properties (default: the platform's asap7.lyp)")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--block", default="patap_ctrl", help="the block's name for the title")
    args = parser.parse_args(argv)
    lyp = args.lyp if args.lyp else default_lyp()
    if args.lyp and not os.path.isfile(args.lyp):
        raise SystemExit(f"layout_plot: no layer properties at {args.lyp}")
    size = render(args.gds, args.out, lyp, args.width, args.block)
    print(f"layout_plot: wrote {args.out} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
