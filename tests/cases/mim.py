"""MIM.dev cases: a 10 x 10 um MIM at the origin and a device shape 2 x 2 um at its right edge,
either touching it (passes) or reaching one database unit (1 nm) under it (fails), for each of
Activ, GatPoly and PolyRes (the kit's mark of a poly resistor's body). The Activ is an N+ area
with a substrate tie beside it, so that LU.b passes."""

STEP = 0.001
MIM = [("MIM", 0, 0, 10, 10)]
TIE = [("Activ", 14, 2, 15, 3), ("pSD", 13.8, 1.8, 15.2, 3.2)]


def _device(layer, x1):
    return [(layer, x1, 4, 12, 6)] + (TIE if layer == "Activ" else [])


CASES = {}
for _layer in ("Activ", "GatPoly", "PolyRes"):
    _n = _layer.lower()
    CASES[f"mim_{_n}_touch"] = dict(
        shows=f"{_layer} touching the MIM's edge, no overlap",
        boxes=MIM + _device(_layer, 10), fails=set(), limit=("MIM.dev", _layer, "inside"))
    CASES[f"mim_{_n}_1nm"] = dict(
        shows=f"{_layer} 1 nm under the MIM's edge",
        boxes=MIM + _device(_layer, 10 - STEP), fails={"MIM.dev"},
        limit=("MIM.dev", _layer, "outside"))
CASES["mim_over_all"] = dict(
    shows="a MIM over Activ, GatPoly and PolyRes at once: three overlaps",
    boxes=MIM + [("Activ", 1, 1, 3, 3), ("GatPoly", 4, 1, 6, 3), ("PolyRes", 7, 1, 9, 3)] + TIE,
    fails={"MIM.dev"})
