"""IDAC layout plot"""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/idac.gds"
PNG = "doc/idac_layout.png"
WIDTH = 1200
HEIGHT = 920


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"layer properties {layers} are missing")

    # Load the layout with the kit's colours
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Render the whole cell
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
