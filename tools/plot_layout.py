"""Draw a layout plot from a GDS (run with KLayout's Python): the MDAC core that Magic writes by default, or
with --routing the sequencer's routed GDS from the flow."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers (GDS layer, datatype) of the devices and wiring, leaving out implants and markers
SHOWN = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (1, 0), (5, 0), (31, 0)]

# cell and routing metals, and the supply metals above them
ROUTING = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/mdac_core.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/mdac_core_layout.png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--routing", action="store_true", help="metals only and no labels, for a routed block")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}; run make layout or the flow first")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if args.routing else "true")
    view.load_layout(args.gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    shown = set(ROUTING if args.routing else SHOWN)
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        node.next()
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    height = int(args.width * box.height() / box.width())
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
