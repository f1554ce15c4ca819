# Render a GDS layout to a small PNG with the kit's KLayout layer colours
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)

    # kit layer colours, where the kit has them
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)

    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
