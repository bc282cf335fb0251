"""A small picture of a drawn cell, with the kit's layer colours.

    python3 -m layout.picture GDS PNG [--width 600]

Draws the GDS's top cell, every level of hierarchy, with $PDK_ROOT's sg13g2.lyp, onto a white
background. A missing GDS or layer file is an error.
"""
import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.picture")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=600)
    args = ap.parse_args(argv)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lyp = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for f in (pathlib.Path(args.gds), lyp):
        if not f.is_file():
            raise FileNotFoundError(f)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * bbox.height() / max(bbox.width(), 1e-9)))
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {args.width} x {height} px, cell {bbox.width():.1f} x {bbox.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
