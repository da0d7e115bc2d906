"""Draw doc/plots/sequencer_layout.png from the sequencer's routed GDS (run with KLayout's Python)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# cell and routing metals, and the supply metals above them
SHOWN = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/sequencer_layout.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}; run python3 flow/run.py first")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    cells = sum(1 for _ in top.each_inst())
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2, {cells} instances")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    shown = set(SHOWN)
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
