"""Drawn cases for layout/rules.py: each is a few boxes on the kit's layers, drawn at test time
into a fresh layout (dbu 0.001 um, one cell CASE), and the rules it must fail (none: it passes)."""
import klayout.db as db

from layout.rules import LAYERS
from tests.cases import latchup, spacing

CASES = {**latchup.CASES, **spacing.CASES}


def draw(name, path):
    """Writes case `name` to the GDS `path`; returns the path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for layer, x1, y1, x2, y2 in CASES[name]["boxes"]:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path
