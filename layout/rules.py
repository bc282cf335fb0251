"""The project's layout rules for IHP SG13G2, measured on a GDS with klayout.db: two of the kit's
rules (latch-up reach, spacing beside wide lines), no MIM over a device, and the drawn current
paths counted by their via cuts.

LU.b     every part of an N+ Activ area in PWell lies within 20 um of a substrate tie (a pSD Activ
         area in PWell): measured at the area's farthest point, not its nearest edge.
M1.e     Metal1: 0.22 um beside parts wider than 0.3 um over a parallel run above 1 um
M1.f     Metal1: 0.60 um beside parts wider than 10 um over a parallel run above 10 um
Mn.e     Metal2 to Metal5: 0.24 um beside parts wider than 0.39 um over a parallel run above 1 um
Mn.f     Metal2 to Metal5: 0.60 um beside parts wider than 10 um over a parallel run above 10 um
TM2.bR   TopMetal2: 5 um beside parts wider than 5 um over a parallel run above 50 um
MIM.dev  no MIM (36/0) overlaps Activ (1/0), GatPoly (5/0) or a poly resistor's body (PolyRes
         128/0, which the kit's rppd, rhigh and rsil PCells draw over the body): any overlap of
         area fails, shapes that only touch pass.
PATH.r   (with --paths) each listed path is 1.0 ohm or less, counting its via cuts alone at the
         kit's tech-LEF figures (a cut's RESISTANCE): metal is ideal, its sheet resistance is not
         counted.
PATH.i   (with --paths, paths marked "dc") with the stack current in at a and out at b, no cut
         carries more than half the LEF's DCCURRENTDENSITY AVERAGE of its layer (read as mA a
         cut).

    python3 -m layout.rules GDS [--cell TOP] [--paths FILE.json] [--lef FILE]

One line a rule, `RULE: N violations`, each violation's box below it, and a final line; with
--paths, one line a path (resistance, cuts by level, worst cut) under PATH.r.
Exit 0: no violation; 1: violations; 2: a rule that cannot be evaluated, or any error.

The paths file is the sidecar the layout script writes beside the GDS (pohreu_core.paths.json):
  {"cell": "pohreu_core", "stack_ma": 1.2,
   "paths": [{"name": "m1_source", "a": [["Metal1", x, y], ...], "b": [["Metal5", x, y]],
              "dc": true}, ...]}
A probe [metal, x, y] (um, in the cell's frame) selects the merged shape of that metal that holds
the point; the shapes of one terminal (a or b) are joined ideally. The conductor graph's nodes
are the merged shapes of Metal1 to TopMetal2; each cut of Via1 to TopVia2 (a merged cut shape)
joins the one shape below and the one above that it overlaps, with 1/RESISTANCE. The paths
cannot be evaluated (exit 2) when the file is missing or malformed, a probe hits no shape, a and b
are not connected, a cut overlaps two shapes of one metal, or a LEF figure cannot be read.
"""
import argparse
import json
import math
import os
import pathlib
import sys

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

# GDS layer and datatype, as in the kit's sg13g2.map and its deck's layers_def.drc
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0),
    "PWell.block": (46, 21), "DigiSub": (60, 0), "IND": (27, 0), "PolyRes": (128, 0),
    "MIM": (36, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0),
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

# the conductor graph: CUTS[k] joins METALS[k] below and METALS[k + 1] above
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
PATH_R_MAX = 1.0     # ohm, a path's budget (the project's path table)
PATH_I_SHARE = 0.5   # of the LEF's DC limit a cut, at the highest stack current
CARRIES = 1e-9       # a cut carrying less than this share of the path's current is not counted
TOLERANCE = 1e-9     # relative: a figure this close to its limit is at it, not over it
LEF = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


class Result:
    """One rule's outcome: boxes (x1, y1, x2, y2) in um, each with a text (may be empty);
    evaluated False if it could not be decided (then it fails); note says what was measured or
    why not; lines are printed under the rule's line (the paths' figures)."""

    def __init__(self, rule, boxes, note="", evaluated=True, texts=None, lines=()):
        self.rule, self.boxes, self.note, self.evaluated = rule, boxes, note, evaluated
        self.texts = list(texts) if texts is not None else [""] * len(boxes)
        self.lines = list(lines)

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


# ---- current paths ------------------------------------------------------------------------

def read_lef(path):
    """{cut layer: (ohm a cut, mA a cut)} from the LAYER blocks of the tech LEF: one RESISTANCE
    and one DCCURRENTDENSITY AVERAGE line in each of Via1 to TopVia2 (comments dropped). Raises
    ValueError if a block or a figure is missing, doubled or unread."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no tech LEF at {path}")
    lines = [ln.split("#", 1)[0].split() for ln in path.read_text().splitlines()]
    out = {}
    for cut in CUTS:
        starts = [i for i, t in enumerate(lines) if t == ["LAYER", cut]]
        if len(starts) != 1:
            raise ValueError(f"{path}: {len(starts)} LAYER {cut} blocks, one expected")
        end = next((i for i in range(starts[0] + 1, len(lines)) if lines[i] == ["END", cut]), None)
        if end is None:
            raise ValueError(f"{path}: LAYER {cut} has no END {cut}")
        block = lines[starts[0] + 1:end]
        if ["TYPE", "CUT", ";"] not in block:
            raise ValueError(f"{path}: LAYER {cut} is not TYPE CUT")
        res = [t for t in block if t[:1] == ["RESISTANCE"]]
        dc = [t for t in block if t[:2] == ["DCCURRENTDENSITY", "AVERAGE"]]
        if len(res) != 1 or len(dc) != 1:
            raise ValueError(f"{path}: LAYER {cut} has {len(res)} RESISTANCE and {len(dc)} "
                             f"DCCURRENTDENSITY AVERAGE lines, one of each expected")
        if len(res[0]) != 3 or res[0][2] != ";" or len(dc[0]) != 4 or dc[0][3] != ";":
            raise ValueError(f"{path}: LAYER {cut}: unread line "
                             f"'{' '.join(res[0])}' or '{' '.join(dc[0])}'")
        try:
            ohm, ma = float(res[0][1]), float(dc[0][2])
        except ValueError:
            raise ValueError(f"{path}: LAYER {cut}: a figure is not a number") from None
        if not (math.isfinite(ohm) and math.isfinite(ma) and ohm > 0 and ma > 0):
            raise ValueError(f"{path}: LAYER {cut}: {ohm} ohm, {ma} mA is not a cut's figure")
        out[cut] = (ohm, ma)
    return out


def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def read_paths(path):
    """The paths file, checked: exactly the keys cell, stack_ma and paths; each path exactly
    name (unique), a, b (lists of [metal, x, y]) and dc (true or false). Raises ValueError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no paths file at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not JSON ({e})") from None

    def bad(why):
        return ValueError(f"{path}: {why}")

    if not isinstance(data, dict) or set(data) != {"cell", "stack_ma", "paths"}:
        raise bad("the keys are cell, stack_ma and paths, no others")
    if not isinstance(data["cell"], str) or not data["cell"]:
        raise bad("cell is not a name")
    if not _number(data["stack_ma"]) or data["stack_ma"] <= 0:
        raise bad(f"stack_ma {data['stack_ma']!r} is not a positive number")
    if not isinstance(data["paths"], list) or not data["paths"]:
        raise bad("paths is not a list of paths")
    names = set()
    for p in data["paths"]:
        if not isinstance(p, dict) or set(p) != {"name", "a", "b", "dc"}:
            raise bad(f"a path's keys are name, a, b and dc, no others: {p!r}")
        if not isinstance(p["name"], str) or not p["name"] or p["name"] in names:
            raise bad(f"path name {p['name']!r} is empty, not a string, or used twice")
        names.add(p["name"])
        if not isinstance(p["dc"], bool):
            raise bad(f"path {p['name']}: dc is not true or false")
        for end in ("a", "b"):
            probes = p[end]
            if not isinstance(probes, list) or not probes:
                raise bad(f"path {p['name']}: {end} is not a list of probes")
            for q in probes:
                if not (isinstance(q, list) and len(q) == 3 and q[0] in METALS
                        and _number(q[1]) and _number(q[2])):
                    raise bad(f"path {p['name']}: probe {q!r} is not [metal, x, y] with a "
                              f"metal of {', '.join(METALS)}")
    return data


class Network:
    """The cell's conductor graph: node i is a merged metal shape (self.shapes[i] = (metal,
    polygon)); edge j a via cut between nodes lo[j] and hi[j] with conductance g[j] (1/ohm),
    its layer level[j] (index in CUTS) and its box in um."""

    def __init__(self, layout, top, lef):
        self.dbu = layout.dbu
        self.shapes, self.trees = [], {}
        for metal in METALS:
            tree = db.Shapes()
            for poly in region(layout, top, metal).each():
                self.shapes.append((metal, poly))
                tree.insert(poly, len(self.shapes))  # property id: node index + 1
            self.trees[metal] = tree
        lo, hi, g, level, boxes = [], [], [], [], []
        self.dangling = 0
        for k, cut in enumerate(CUTS):
            for poly in region(layout, top, cut).each():
                below, above = self._owners(METALS[k], poly), self._owners(METALS[k + 1], poly)
                if len(below) > 1 or len(above) > 1:
                    b = um_box(poly.bbox(), self.dbu)
                    raise ValueError(f"the {cut} cut at ({b[0]:.3f}, {b[1]:.3f}) um overlaps "
                                     f"{len(below)} {METALS[k]} and {len(above)} "
                                     f"{METALS[k + 1]} shapes")
                if not below or not above:
                    self.dangling += 1
                    continue
                lo.append(below[0])
                hi.append(above[0])
                g.append(1.0 / lef[cut][0])
                level.append(k)
                boxes.append(um_box(poly.bbox(), self.dbu))
        self.lo, self.hi = np.array(lo, dtype=int), np.array(hi, dtype=int)
        self.g, self.level = np.array(g, dtype=float), np.array(level, dtype=int)
        self.boxes = boxes

    def _owners(self, metal, poly):
        """Indices of the merged `metal` shapes that `poly` overlaps with area."""
        out = []
        for s in self.trees[metal].each_overlapping(poly.bbox()):
            i = s.prop_id - 1
            shape = self.shapes[i][1]
            if (shape.is_box() and poly.is_box()) or \
                    not (db.Region(shape) & db.Region(poly)).is_empty():
                out.append(i)
        return out

    def probe(self, metal, x, y):
        """Indices of the merged `metal` shapes holding the point (x, y) um."""
        p = db.Point(round(x / self.dbu), round(y / self.dbu))
        return [s.prop_id - 1 for s in self.trees[metal].each_touching(db.Box(p, p))
                if self.shapes[s.prop_id - 1][1].inside(p)]

    def solve(self, a, b):
        """(resistance in ohm, each cut's share of the current) between the node sets a and b,
        each joined into one node; None if they are not connected. The graph Laplacian of a's
        component, b grounded, 1 A into a: R is a's potential, a cut's share g (Vlo - Vhi)."""
        n, share = len(self.shapes), np.zeros(len(self.g))
        if set(a) & set(b):
            return 0.0, share
        a0, b0 = min(a), min(b)
        label = np.arange(n)
        label[list(a)], label[list(b)] = a0, b0
        lo, hi = label[self.lo], label[self.hi]
        live = lo != hi
        adj = sparse.coo_matrix((np.ones(live.sum()), (lo[live], hi[live])), shape=(n, n))
        _, comp = csgraph.connected_components(adj, directed=False)
        if comp[a0] != comp[b0]:
            return None
        nodes = np.flatnonzero(comp == comp[a0])
        free = nodes[nodes != b0]
        index = np.full(n, -1)
        index[free] = np.arange(len(free))
        e = live & (comp[lo] == comp[a0])
        i, j, g = index[lo[e]], index[hi[e]], self.g[e]
        m = len(free)
        diag = np.zeros(m)
        np.add.at(diag, i[i >= 0], g[i >= 0])
        np.add.at(diag, j[j >= 0], g[j >= 0])
        both = (i >= 0) & (j >= 0)
        rows = np.concatenate([np.arange(m), i[both], j[both]])
        cols = np.concatenate([np.arange(m), j[both], i[both]])
        vals = np.concatenate([diag, -g[both], -g[both]])
        lap = sparse.csc_matrix((vals, (rows, cols)), shape=(m, m))
        rhs = np.zeros(m)
        rhs[index[a0]] = 1.0
        v = np.zeros(n)
        v[free] = np.atleast_1d(spsolve(lap, rhs))
        share[e] = g * (v[lo[e]] - v[hi[e]])
        return float(v[a0]), share


def paths_rules(layout, top, paths_file, lef_file):
    """PATH.r and PATH.i on the paths of `paths_file`; both not evaluated if the file, the LEF
    or the graph cannot be read, or any path cannot be solved."""
    def undecided(why, lines=()):
        return [Result(r, [], why, evaluated=False, lines=lines) for r in ("PATH.r", "PATH.i")]

    try:
        spec = read_paths(paths_file)
        if spec["cell"] != top.name:
            raise ValueError(f"{paths_file} is for cell {spec['cell']}, the check runs on "
                             f"{top.name}")
        lef = read_lef(lef_file)
        net = Network(layout, top, lef)
    except ValueError as e:
        return undecided(str(e))
    stack = float(spec["stack_ma"])
    half = np.array([PATH_I_SHARE * lef[c][1] for c in CUTS])
    r_boxes, r_texts, i_boxes, i_texts, lines, why = [], [], [], [], [], []
    for p in spec["paths"]:
        ends, missed = {"a": set(), "b": set()}, []
        for end in ("a", "b"):
            for metal, x, y in p[end]:
                hit = net.probe(metal, x, y)
                if len(hit) != 1:
                    missed.append(f"path {p['name']}: probe {end} [{metal}, {x}, {y}] hits "
                                  f"{len(hit) or 'no'} {metal} shape{'s' * (len(hit) != 1)}")
                ends[end].update(hit)
        if missed:
            why += missed
            continue
        solved = net.solve(sorted(ends["a"]), sorted(ends["b"]))
        if solved is None:
            why.append(f"path {p['name']}: a and b are not connected")
            continue
        ohm, share = solved
        if not (math.isfinite(ohm) and np.all(np.isfinite(share))):
            why.append(f"path {p['name']}: the network's solution is not finite")
            continue
        ma = np.abs(share) * stack
        used = np.abs(share) > CARRIES
        counts = ", ".join(f"{c} {int(np.sum(used & (net.level == k)))}"
                           for k, c in enumerate(CUTS))
        r_fail = ohm > PATH_R_MAX * (1 + TOLERANCE)
        if r_fail:
            ub = [net.boxes[k] for k in np.flatnonzero(used)] or \
                 [um_box(net.shapes[k][1].bbox(), net.dbu) for k in ends["a"] | ends["b"]]
            r_boxes.append((min(b[0] for b in ub), min(b[1] for b in ub),
                            max(b[2] for b in ub), max(b[3] for b in ub)))
            r_texts.append(f"{p['name']}: {ohm:.4f} ohm over {PATH_R_MAX:.3f} ohm")
        text = (f"path {p['name']}: {ohm:.4f} ohm (PATH.r {'FAIL' if r_fail else 'pass'}, "
                f"limit {PATH_R_MAX:.3f} ohm); cuts {counts}")
        if used.any():
            limit = half[net.level]
            w = int(np.argmax(ma / limit))
            lv = CUTS[net.level[w]]
            over = np.flatnonzero(ma > limit * (1 + TOLERANCE)) if p["dc"] else []
            for k in over:
                i_boxes.append(net.boxes[k])
                i_texts.append(f"{p['name']}: {CUTS[net.level[k]]} cut {ma[k]:.4f} mA over "
                               f"{limit[k]:.4f} mA")
            verdict = ("PATH.i FAIL" if len(over) else "PATH.i pass") if p["dc"] else \
                "not a dc path"
            text += (f"; worst cut {lv} at ({net.boxes[w][0]:.3f}, {net.boxes[w][1]:.3f}) um "
                     f"{ma[w]:.4f} mA of {stack:g} mA ({verdict}, limit {limit[w]:.4f} mA)")
        else:
            text += "; no cut on the path"
        lines.append(text)
    if why:
        return undecided("; ".join(why), lines)
    lef_text = ", ".join(f"{c} {lef[c][0]:g} ohm" for c in CUTS)
    ndc = sum(p["dc"] for p in spec["paths"])
    order = sorted(range(len(i_boxes)), key=lambda k: i_boxes[k])
    return [Result("PATH.r", r_boxes, f"{len(spec['paths'])} paths; cuts alone at the LEF's "
                   f"{lef_text}; metal sheet resistance not counted; {net.dangling} cuts join "
                   f"nothing", texts=r_texts, lines=lines),
            Result("PATH.i", [i_boxes[k] for k in order],
                   f"{ndc} dc paths at {stack:g} mA; limit a cut half the LEF's DC figure: " +
                   ", ".join(f"{c} {h:g} mA" for c, h in zip(CUTS, half)),
                   texts=[i_texts[k] for k in order])]


def check(path, cell=None, paths=None, lef=None):
    """Every rule's Result on the cell; with `paths` (a paths file), PATH.r and PATH.i too.
    Raises if the GDS or cell cannot be read, or if the cell holds none of the layers the rules
    read. Without --cell, a readable paths file names the cell."""
    if paths is not None and cell is None:
        try:
            cell = read_paths(paths)["cell"]
        except ValueError:
            pass  # reported as the paths rules' reason below
    layout, top = load(path, cell)
    if all(region(layout, top, n).is_empty() for n in LAYERS):
        raise ValueError(f"{path}: cell {top.name} has no shapes on the kit's layers")
    out = [lu_b(layout, top)] + [wide_space(layout, top, *s) for s in SPACING]
    out.append(mim_dev(layout, top))
    if paths is not None:
        out += paths_rules(layout, top, paths, LEF if lef is None else lef)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.rules",
                                 description=" ".join(__doc__.split("\n\n")[0].split()))
    ap.add_argument("gds")
    ap.add_argument("--cell", help="the cell to check (default: the only top cell)")
    ap.add_argument("--paths", help="the current paths to measure (JSON, beside the GDS)")
    ap.add_argument("--lef", help=f"the tech LEF for the cuts' figures (default {LEF})")
    args = ap.parse_args(argv)
    try:
        results = check(args.gds, args.cell, args.paths, args.lef)
    except Exception as e:  # a rule that cannot run fails
        print(f"rules: cannot evaluate: {e}")
        return 2
    for r in results:
        state = f"{len(r.boxes)} violations" if r.evaluated else "not evaluated"
        print(f"{r.rule}: {state}" + (f" ({r.note})" if r.note else ""))
        for ln in r.lines:
            print(f"  {ln}")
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
