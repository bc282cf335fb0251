"""Drawn cases for layout/rules.py: each is a few boxes on the kit's layers, drawn at test time
into a fresh layout (dbu 0.001 um, one cell CASE), and the rules it must fail (none: it passes).
A case with `paths` has a paths file too, written beside its GDS; a case with `limit`
(rule, number, side) sits just inside or just outside that number of that rule."""
import json

import klayout.db as db

from layout.rules import LAYERS
from tests.cases import edges, latchup, mim, paths, spacing

CASES = {}
for _module in (latchup, spacing, edges, mim, paths):
    for _name, _case in _module.CASES.items():
        if _name in CASES:
            raise ValueError(f"case {_name} is drawn twice")
        CASES[_name] = _case


def paths_file(gds):
    """The paths file beside `gds` (NAME.gds -> NAME.paths.json)."""
    return gds.with_name(gds.stem + ".paths.json")


def draw(name, path):
    """Writes case `name` to the GDS `path` (a pathlib.Path), and its paths file beside it if it
    has one; returns the command line's arguments for the rule script."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for layer, x1, y1, x2, y2 in CASES[name]["boxes"]:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    if "paths" not in CASES[name]:
        return [str(path)]
    paths_file(path).write_text(json.dumps(CASES[name]["paths"]))
    return [str(path), "--paths", str(paths_file(path))]
