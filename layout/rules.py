"""Two of the IHP SG13G2 kit's layout rules and the project's own MIM rule, measured on a GDS
with klayout.db.

LU.b    every part of an N+ Activ area in PWell lies within 20 um of a substrate tie (a pSD Activ
        area in PWell): measured at the area's farthest point, not its nearest edge.
M1.e    Metal1: 0.22 um beside parts wider than 0.3 um over a parallel run above 1 um
M1.f    Metal1: 0.60 um beside parts wider than 10 um over a parallel run above 10 um
Mn.e    Metal2 to Metal5: 0.24 um beside parts wider than 0.39 um over a parallel run above 1 um
Mn.f    Metal2 to Metal5: 0.60 um beside parts wider than 10 um over a parallel run above 10 um
TM2.bR  TopMetal2: 5 um beside parts wider than 5 um over a parallel run above 50 um
MIM.dev no MIM (36/0) overlaps Activ (1/0), GatPoly (5/0) or a poly resistor's body (PolyRes
        128/0, which the kit's rppd, rhigh and rsil PCells draw over the body): any overlap of
        area fails, shapes that only touch pass.

    python3 -m layout.rules GDS [--cell TOP]

One line a rule, `RULE: N violations`, each violation's box below it, and a final line.
Exit 0: no violation; 1: violations; 2: a rule that cannot be evaluated, or any error.
"""
import argparse
import math
import pathlib
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's sg13g2.map and its deck's layers_def.drc
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0),
    "PWell.block": (46, 21), "DigiSub": (60, 0), "IND": (27, 0), "PolyRes": (128, 0),
    "MIM": (36, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0  # um, the kit's LU_b
CIRCLE_POINTS = 64  # the tie's reach is drawn with a 64-gon inside a 20 um circle

# (rule, layer, least space, width exceeded, parallel run exceeded), um; the kit's
# sg13g2_tech_default.json values (M1_e, Mn_e, Mn_f, TM2_bR and their _w, _cr)
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
]
for _n in range(2, 6):
    SPACING += [
        (f"M{_n}.e", f"Metal{_n}", 0.24, 0.39, 1.0),
        (f"M{_n}.f", f"Metal{_n}", 0.60, 10.0, 10.0),
    ]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]

MIM_DEVICES = ["Activ", "GatPoly", "PolyRes"]  # what no MIM may overlap


class Result:
    """One rule's outcome: boxes (x1, y1, x2, y2) in um, each with a text (may be empty);
    evaluated False if it could not be decided (then it fails); note says what was measured or
    why not."""

    def __init__(self, rule, boxes, note="", evaluated=True, texts=None):
        self.rule, self.boxes, self.note, self.evaluated = rule, boxes, note, evaluated
        self.texts = list(texts) if texts is not None else [""] * len(boxes)

    @property
    def passed(self):
        return self.evaluated and not self.boxes


def load(path, cell=None):
    """The layout and its cell `cell` (default: the only top cell)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells; name one with --cell")
        return layout, tops[0]
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path}: no cell {cell}")
    return layout, top


def region(layout, top, name):
    """The named layer of `top`, flattened and merged (empty if the layout lacks it)."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um_box(box, dbu):
    return tuple(round(v * dbu, 6) for v in (box.left, box.bottom, box.right, box.top))


def boxes_um(shapes, dbu):
    """Each polygon's or edge pair's bounding box in um."""
    return sorted(um_box(s.bbox(), dbu) for s in shapes.each())


def lu_b(layout, top):
    """LU.b, derived as the kit's ihp-sg13g2.drc does (nactiv, pwell, ptap, nact_fet):
    N+ Activ is Activ outside pSD and nSD.block; PWell is the cell's extent outside PWell.block,
    NWell and DigiSub's boundary; a tie is Activ in pSD in PWell. The kit's deck flags only N+
    areas that do not touch the sized ties (nearest edge); here any part of an N+ area beyond
    the reach fails. The reach is the ties' Minkowski sum with a 64-gon inscribed in a 20 um
    circle: exact along the axes, up to 24 nm short between them (on the safe side)."""
    L = {n: region(layout, top, n) for n in ("Activ", "pSD", "nSD.block", "NWell",
                                              "PWell.block", "DigiSub")}
    dbu = layout.dbu
    pwell = db.Region(top.bbox()) - L["PWell.block"] - L["NWell"]
    pwell -= L["DigiSub"] - L["DigiSub"].sized(-1)
    nplus = (L["Activ"] - L["pSD"] - L["nSD.block"]) & pwell
    ties = L["Activ"] & L["pSD"] & pwell
    if nplus.is_empty():
        return Result("LU.b", [], "no N+ Activ in PWell")
    if L["pSD"].is_empty():
        return Result("LU.b", [], "N+ Activ but no pSD: a tie cannot be told", evaluated=False)
    r = LU_B_REACH / dbu
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged() + ties
    far = (nplus - reach).merged()
    return Result("LU.b", boxes_um(far, dbu),
                  f"{nplus.count()} N+ areas, {ties.count()} ties")


def wide_space(layout, top, rule, layer, space, width, run):
    """The kit's derivation (5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc): the wide
    parts are the layer opened and closed by half the width (what is left of parts wider than
    `width`); every edge of the layer closer than `space` to a wide part's edge fails where
    their projections on each other exceed `run` (the kit adds 1 nm; here one database unit).
    TopMetal2 under the inductor marker IND makes no wide part, as in the kit. The kit runs
    TM2.bR as a recommended rule; it is required here."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return Result(rule, [], f"no {layer}")
    grown = metal - region(layout, top, "IND") if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = grown.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                   None, round(run / dbu) + 1, None)
    return Result(rule, boxes_um(pairs, dbu), f"{wide.count()} wide parts")


def mim_dev(layout, top):
    """MIM.dev: the project keeps every MIM off its transistors and resistors (architecture,
    'Grounds and plates'). The overlap of MIM with Activ, GatPoly and PolyRes (the kit's mark of
    a poly resistor's body: rppd_code.py and rhigh_code.py draw the body on PolyRes, which the
    LVS deck's res_derivations.lvs reads) fails; one box a merged overlap."""
    mim = region(layout, top, "MIM")
    if mim.is_empty():
        return Result("MIM.dev", [], "no MIM")
    found = []
    for name in MIM_DEVICES:
        for poly in (mim & region(layout, top, name)).merged().each():
            found.append((um_box(poly.bbox(), layout.dbu), f"MIM over {name}"))
    found.sort()
    return Result("MIM.dev", [b for b, _ in found], f"{mim.count()} MIMs",
                  texts=[t for _, t in found])


def check(path, cell=None):
    """Every rule's Result on the cell; raises if the GDS or cell cannot be read, or if the
    cell holds none of the layers the rules read."""
    layout, top = load(path, cell)
    if all(region(layout, top, n).is_empty() for n in LAYERS):
        raise ValueError(f"{path}: cell {top.name} has no shapes on the kit's layers")
    return [lu_b(layout, top)] + [wide_space(layout, top, *s) for s in SPACING] + \
        [mim_dev(layout, top)]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.rules", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", help="the cell to check (default: the only top cell)")
    args = ap.parse_args(argv)
    try:
        results = check(args.gds, args.cell)
    except Exception as e:  # a rule that cannot run fails
        print(f"rules: cannot evaluate: {e}")
        return 2
    for r in results:
        state = f"{len(r.boxes)} violations" if r.evaluated else "not evaluated"
        print(f"{r.rule}: {state}" + (f" ({r.note})" if r.note else ""))
        for b, t in zip(r.boxes, r.texts):
            print(f"  {r.rule} at ({b[0]:.3f}, {b[1]:.3f}) - ({b[2]:.3f}, {b[3]:.3f}) um"
                  + (f": {t}" if t else ""))
    bad = [r for r in results if not r.passed]
    total = sum(len(r.boxes) for r in results)
    if any(not r.evaluated for r in results):
        print(f"rules: FAIL, {sum(not r.evaluated for r in results)} rules not evaluated")
        return 2
    print(f"rules: {'FAIL' if bad else 'PASS'}, {total} violations in {len(bad)} of "
          f"{len(results)} rules")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
