"""Picture of a drawn GDS with the kit's layer colours."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--layers", required=True, help="the kit's .lyp file")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{args.png}: {args.width} x {height}, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
