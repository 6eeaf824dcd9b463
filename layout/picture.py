"""Picture of a drawn layout, in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(gds, png, width=1200):
    if not Path(gds).is_file():
        sys.exit(f"picture: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # keep the layout's aspect ratio, with a small margin
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / box.width() * 1.06))
    view.save_image(str(png), width, height)
    print(f"picture: wrote {png}, {width} by {height} pixels")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
