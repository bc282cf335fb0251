"""A small picture of a drawn cell, with the kit's layer colours.

    python3 -m layout.picture GDS PNG [--width 600] [--beside GDS2 --png-gds TMP.gds]

Draws the GDS's top cell, every level of hierarchy, with $PDK_ROOT's sg13g2.lyp, onto a white
background. With --beside, GDS2's top cell is placed right of it, a gap of GAP um between them and
their centres level (a picture only: the chip's floorplan places the pads), through a merged GDS
written to --png-gds. A missing GDS or layer file is an error.
"""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 20.0   # um between the two cells of a --beside picture


def side_by_side(first, second, out):
    """A GDS at `out` whose top cell holds `first`'s top cell and `second`'s right of it."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("picture")
    x = 0.0
    boxes = []
    for gds in (first, second):
        src = db.Layout()
        src.read(str(gds))
        cell = ly.create_cell(src.top_cell().name)
        cell.copy_tree(src.top_cell())
        boxes.append((cell, cell.dbbox()))
    (c1, b1), (c2, b2) = boxes
    top.insert(db.DCellInstArray(c1.cell_index(), db.DTrans(-b1.left, -b1.bottom)))
    dy = b1.height() / 2 - b2.height() / 2
    top.insert(db.DCellInstArray(c2.cell_index(),
                                 db.DTrans(b1.width() + GAP - b2.left, dy - b2.bottom)))
    ly.write(str(out))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.picture")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=600)
    ap.add_argument("--beside", help="a second GDS, drawn right of the first")
    ap.add_argument("--png-gds", help="where the merged GDS of --beside is written")
    args = ap.parse_args(argv)
    if args.beside and not args.png_gds:
        ap.error("--beside needs --png-gds")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lyp = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for f in [pathlib.Path(args.gds), lyp] + ([pathlib.Path(args.beside)] if args.beside else []):
        if not f.is_file():
            raise FileNotFoundError(f)
    gds = side_by_side(args.gds, args.beside, args.png_gds) if args.beside else args.gds
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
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
