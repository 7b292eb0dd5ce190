"""PNG of the left end of the storage row (end dummy, reset dummy and the first cells), for the documentation."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width-um", type=float, default=200.0, help="length of the row shown, from its left end")
    parser.add_argument("--pixels", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    whole = top.dbbox()
    shown = db.DBox(whole.left, whole.bottom, whole.left + args.width_um, whole.top)
    view.zoom_box(shown)
    height = int(args.pixels * shown.height() / shown.width())
    view.save_image(args.png, args.pixels, height)


if __name__ == "__main__":
    main()
