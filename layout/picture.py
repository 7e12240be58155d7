"""Layout picture of a drawn cell."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # load the cell with the kit's layer colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # keep the picture small: 640 pixels wide, no grid
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.save_image(png, 640, 480)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
