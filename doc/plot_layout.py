"""Layout plot of a GDS with the kit's layer colours"""

import os
import sys

import klayout.lay as lay

USAGE = "usage: plot_layout.py GDS PNG WIDTH HEIGHT"


def main(argv):
    if len(argv) != 5:
        sys.exit(USAGE)
    gds, png = argv[1], argv[2]
    try:
        width, height = int(argv[3]), int(argv[4])
    except ValueError:
        sys.exit(USAGE)
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing; build it first (make layout or make flow)")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"layer properties {layers} are missing")

    # Load the layout with the kit's colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Render the whole top cell
    view.save_image(png, width, height)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
