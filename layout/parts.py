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


# The kit's cut rules as its via_stack PCell applies them (sg13g2_tech.json): (cut, space, least
# enclosure of the metals either side). Via1 to Via4 keep 0.29 um in x once an array has more
# than 3 rows and 3 columns (V1.b1, Vn.b1: one direction only).
CUTS = {"Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
        "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5)}
WIDE_SPACE = 0.29
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_ABOVE = dict(zip(METALS, ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]))
LEAST = {"TopMetal1": 1.64, "TopMetal2": 2.0}   # least widths (TM1.a, TM2.a)


def fit(size, cut, space, enc):
    """Cuts of width `cut`, `space` apart, that fit in `size` with `enc` at both ends."""
    room = size - 2 * enc - cut
    return 0 if room < -1e-9 else int((room + 1e-9) // (cut + space)) + 1


def fill_counts(box, bottom, top):
    """The cut arrays that fill() draws in `box` from metal `bottom` up to `top`, without drawing
    them: ({cut layer: cuts}, the via_stack's parameters, turned). The stack is turned so that its
    denser direction runs along the box's longer side. Raises if a level gets no cut."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    turn = box.height() > box.width()
    along, across = (box.height(), box.width()) if turn else (box.width(), box.height())
    counts, params = {}, {}
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        size, space, enc = CUTS[cut]
        ny = fit(across, size, space, enc)
        nx = fit(along, size, space, enc)
        if cut.startswith("Via") and nx > 3 and ny > 3:
            wide = fit(along, size, WIDE_SPACE, enc)
            nx = wide if wide > 3 else 3
        if nx < 1 or ny < 1:
            raise ValueError(f"no {cut} fits in {box}")
        counts[cut] = nx * ny
        key = {"TopVia1": "vt1", "TopVia2": "vt2"}.get(cut, "vn")
        params[f"{key}_columns"], params[f"{key}_rows"] = nx, ny
    return counts, params, turn


def fill(cell, ly, box, bottom, top):
    """The kit's via stack from metal `bottom` up to `top` with as many cuts on each level as fit
    in `box` (um), and every metal from `bottom` to `top` drawn over the whole box
    (fill_counts()). Returns {cut layer: cuts}; raises if a level gets no cut or a metal's least
    width exceeds the box."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    counts, params, turn = fill_counts(box, bottom, top)
    for metal in levels:
        if min(box.width(), box.height()) < LEAST.get(metal, 0.0) - 1e-9:
            raise ValueError(f"{metal} is at least {LEAST[metal]} um wide: {box}")
        cell.shapes(layer(ly, metal)).insert(box)
    v = pcell(ly, "via_stack", b_layer=bottom, t_layer=top, **params)
    c = box.center()
    place(cell, v, c.x, c.y, rot=90 if turn else 0)
    return counts


def port(cell, ly, metal, x1, y1, x2, y2, text):
    """A port: the metal shape, its pin shape and its label, in the top cell."""
    box(cell, ly, metal, x1, y1, x2, y2)
    ln, _ = LAYERS[metal]
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(ly.layer(ln, PIN_DT)).insert(b)
    cell.shapes(ly.layer(ln, TEXT_DT)).insert(db.DText(text, db.DTrans(b.center().x, b.center().y)))
