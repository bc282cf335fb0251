"""Small drawing helpers for Pohreu's layout scripts (klayout.db, IHP SG13G2).

Devices and via stacks are the kit's own PCells (library SG13_dev); this module only places them,
draws plain boxes, and labels ports. Units are um; the database unit is 1 nm.
Call kit_env() once before the first PCell: it loads the kit's PCell library.
"""
import os
import sys

import klayout.db as db

DBU = 0.001

# (layer, datatype) of the kit's layer map (libs.tech/klayout/tech/sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "MIM": (36, 0), "Vmim": (129, 0),
}
# pin and label datatypes of the metals (drawing 0, pin 2, text 25)
PIN_DT, TEXT_DT = 2, 25


def kit_env():
    """Load the kit's PCell library (SG13_dev) as KLayout's own start-up macro does, so that a
    plain `python3 -m layout.X` can place its devices. Raises if the kit is not there."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    py = os.path.join(kit, "python")
    if not os.path.isdir(py):
        raise FileNotFoundError(f"no IHP SG13G2 KLayout library under {kit}")
    os.environ.setdefault("KLAYOUT_PATH", kit)
    if db.Library.library_by_name("SG13_dev") is None:
        for p in (py, os.path.join(py, "pycell4klayout-api", "source", "python")):
            if p not in sys.path:
                sys.path.append(p)
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load")
    return kit


def new_layout():
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = DBU
    return ly


def layer(ly, name, datatype=None):
    ln, dt = LAYERS[name]
    return ly.layer(ln, dt if datatype is None else datatype)


def pcell(ly, name, **params):
    """A variant of the kit's PCell `name`. Device sizes are strings ('4u'); via_stack's counts
    are ints (vn_columns, vn_rows, vt1_columns, ...). Raises if the kit returns no cell."""
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"the kit's PCell {name} {params} gave no geometry")
    return cell


def place(parent, child, x, y, rot=0, mirror=False):
    """Insert child with its origin at (x, y) um, turned by rot degrees (0, 90, 180, 270)."""
    t = db.DCplxTrans(1.0, rot, mirror, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), t))


def box(cell, ly, name, x1, y1, x2, y2):
    """A rectangle on a drawing layer, corners in um."""
    return cell.shapes(layer(ly, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, ly, x, y, bottom, top, cols=1, rows=1):
    """The kit's via_stack centred at (x, y), from layer `bottom` up to `top`."""
    v = pcell(ly, "via_stack", b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows)
    return place(cell, v, x, y)


def port(cell, ly, metal, x1, y1, x2, y2, text):
    """A port: the metal shape, its pin shape and its label, in the top cell."""
    box(cell, ly, metal, x1, y1, x2, y2)
    ln, _ = LAYERS[metal]
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(ly.layer(ln, PIN_DT)).insert(b)
    cell.shapes(ly.layer(ln, TEXT_DT)).insert(db.DText(text, db.DTrans(b.center().x, b.center().y)))
