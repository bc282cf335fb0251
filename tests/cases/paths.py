"""PATH.r and PATH.i cases: metal plates joined by arrays of via cuts, and the paths file that
names the path's two ends. The kit's tech LEF gives a cut 20 ohm and 0.4 mA (Via1 to Via4),
4 ohm and 1.4 mA (TopVia1), 2.2 ohm and 10 mA (TopVia2); the budgets are 1 ohm a path and half
the LEF's current a cut. Metal is ideal, so the cuts between two plates share the current
evenly and a stack's resistance is the sum over its levels of R_cut / count.

Cut sizes and pitches are the kit's least (Via1 to Via4 0.19 um at 0.48 um, TopVia1 0.42 um at
0.84 um, TopVia2 0.9 um at 1.96 um); they matter to no rule here, only to the count."""
import math

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
PITCH = {"Via1": 0.48, "Via2": 0.48, "Via3": 0.48, "Via4": 0.48, "TopVia1": 0.84, "TopVia2": 1.96}


def cuts(layer, n, x0, y0, cols=None):
    """n cuts of `layer` in rows of `cols` (default: a square) from (x0, y0) up and right."""
    cols = cols or math.ceil(math.sqrt(n))
    s, p = SIZE[layer], PITCH[layer]
    return [(layer, round(x0 + (k % cols) * p, 6), round(y0 + (k // cols) * p, 6),
             round(x0 + (k % cols) * p + s, 6), round(y0 + (k // cols) * p + s, 6))
            for k in range(n)]


def stack(counts, plate=20.0):
    """Plates plate x plate um at the origin on every metal from below the lowest level in
    `counts` ({cut layer: count}) to above the highest, each level's cuts from (1, 1); the path
    file's ends on the lowest and the highest plate."""
    levels = sorted(CUTS.index(c) for c in counts)
    if levels != list(range(levels[0], levels[-1] + 1)):
        raise ValueError(f"a stack's levels are consecutive: {sorted(counts)}")
    metals = METALS[levels[0]:levels[-1] + 2]
    boxes = [(m, 0, 0, plate, plate) for m in metals]
    for c, n in counts.items():
        boxes += cuts(c, n, 1.0, 1.0)
    return boxes, [[metals[0], 0.5, 0.5]], [[metals[-1], 0.5, 0.5]]


def path_file(a, b, stack_ma=1.2, dc=True, name="p"):
    return {"cell": "CASE", "stack_ma": stack_ma, "paths": [{"name": name, "a": a, "b": b,
                                                             "dc": dc}]}


def stack_case(shows, counts, fails, limit=None, stack_ma=1.2, dc=True):
    boxes, a, b = stack(counts)
    out = dict(shows=shows, boxes=boxes, paths=path_file(a, b, stack_ma, dc), fails=fails)
    if limit:
        out["limit"] = limit
    return out


ALL100 = {"Via1": 100, "Via2": 100, "Via3": 100, "Via4": 100, "TopVia1": 25}

CASES = {
    # PATH.r: 1 ohm
    "path_r_0p9993": stack_case(
        "Metal1 to TopMetal2, 100 cuts at each of Via1 to Via4, 25 TopVia1, 56 TopVia2: "
        "0.8 + 0.16 + 0.0393 = 0.9993 ohm",
        {**ALL100, "TopVia2": 56}, set(), ("PATH.r", "1 ohm", "inside")),
    "path_r_1p0007": stack_case(
        "as path_r_0p9993 with 54 TopVia2: 0.8 + 0.16 + 0.0407 = 1.0007 ohm",
        {**ALL100, "TopVia2": 54}, {"PATH.r"}, ("PATH.r", "1 ohm", "outside")),
    "path_r_via1_20": stack_case(
        "20 Via1 cuts: 1.000 ohm, at the budget", {"Via1": 20}, set()),
    "path_r_via1_19": stack_case(
        "19 Via1 cuts: 1.053 ohm", {"Via1": 19}, {"PATH.r"}),
    # PATH.i: half the LEF's current a cut, at 24 mA
    "path_i_via1_121": stack_case(
        "24 mA through 121 Via1 cuts: 0.1983 mA a cut, under 0.2 mA",
        {"Via1": 121}, set(), ("PATH.i", "Via1", "inside"), stack_ma=24),
    "path_i_via1_119": stack_case(
        "24 mA through 119 Via1 cuts: 0.2017 mA a cut, over 0.2 mA",
        {"Via1": 119}, {"PATH.i"}, ("PATH.i", "Via1", "outside"), stack_ma=24),
    "path_i_via3_121": stack_case(
        "24 mA through Metal1 to Metal5, 121 cuts at each level: 0.1983 mA a cut",
        {"Via1": 121, "Via2": 121, "Via3": 121, "Via4": 121}, set(),
        ("PATH.i", "Via3", "inside"), stack_ma=24),
    "path_i_via3_119": stack_case(
        "24 mA through Metal1 to Metal5, 121 cuts at Via1, Via2, Via4 and 119 at Via3: "
        "only the Via3 cuts over 0.2 mA",
        {"Via1": 121, "Via2": 121, "Via3": 119, "Via4": 121}, {"PATH.i"},
        ("PATH.i", "Via3", "outside"), stack_ma=24),
    "path_i_topvia1_35": stack_case(
        "24 mA through 35 TopVia1 cuts: 0.686 mA a cut, under 0.7 mA",
        {"TopVia1": 35}, set(), ("PATH.i", "TopVia1", "inside"), stack_ma=24),
    "path_i_topvia1_34": stack_case(
        "24 mA through 34 TopVia1 cuts: 0.706 mA a cut, over 0.7 mA",
        {"TopVia1": 34}, {"PATH.i"}, ("PATH.i", "TopVia1", "outside"), stack_ma=24),
    "path_i_topvia2_5": stack_case(
        "24 mA through 5 TopVia2 cuts: 4.8 mA a cut, under 5 mA (0.44 ohm)",
        {"TopVia2": 5}, set(), ("PATH.i", "TopVia2", "inside"), stack_ma=24),
    "path_i_topvia2_4": stack_case(
        "24 mA through 4 TopVia2 cuts: 6 mA a cut, over 5 mA (0.55 ohm)",
        {"TopVia2": 4}, {"PATH.i"}, ("PATH.i", "TopVia2", "outside"), stack_ma=24),
    "path_i_not_dc": stack_case(
        "as path_i_via1_119 on a path not marked dc: PATH.i does not apply",
        {"Via1": 119}, set(), stack_ma=24, dc=False),
}

# Two Metal1 plates, both probed as a, each joined by 12 Via1 cuts to one Metal2 plate (b):
# 20/24 = 0.833 ohm; either plate alone would be 1.667 ohm.
CASES["path_r_two_probes"] = dict(
    shows="a on two Metal1 plates joined ideally, 12 Via1 cuts each to one Metal2 plate: "
          "0.833 ohm",
    boxes=[("Metal1", 0, 0, 6, 6), ("Metal1", 10, 0, 16, 6), ("Metal2", 0, 0, 16, 6)]
    + cuts("Via1", 12, 1, 1) + cuts("Via1", 12, 11, 1),
    paths=path_file([["Metal1", 0.5, 0.5], ["Metal1", 10.5, 0.5]], [["Metal2", 15.5, 5.5]]),
    fails=set())


def series(k):
    """Metal1 plate A, k Via1 cuts up to a Metal2 island, k cuts down to Metal1 plate J (b);
    a Metal2 stub over A on 5 cuts of its own leads nowhere and carries nothing."""
    boxes = [("Metal1", 0, 0, 12, 10), ("Metal2", 6, 0, 30, 10), ("Metal1", 24, 0, 40, 10),
             ("Metal2", 0, 0, 3, 10)]
    boxes += cuts("Via1", k, 6.5, 0.5) + cuts("Via1", k, 24.5, 0.5) + cuts("Via1", 5, 0.5, 0.5, 2)
    return boxes


CASES["path_r_series_41"] = dict(
    shows="41 Via1 cuts up to a Metal2 island and 41 down again, and a dead-end stub: "
          "40/41 = 0.976 ohm, 82 cuts on the path",
    boxes=series(41), paths=path_file([["Metal1", 1, 9]], [["Metal1", 39, 9]]), fails=set())
CASES["path_r_series_39"] = dict(
    shows="as path_r_series_41 with 39 cuts each way: 40/39 = 1.026 ohm",
    boxes=series(39), paths=path_file([["Metal1", 1, 9]], [["Metal1", 39, 9]]),
    fails={"PATH.r"})


def uneven():
    """Metal1 plate A (a) and a Metal2 U-shaped plate B (b) meet over one Via1 cut; beside it
    runs A -> Metal2 island -> Metal1 plate J -> B, 200 cuts at each hop (0.3 ohm). The lone cut
    carries 0.3 / 20.3 of the current, 1.5 %, against 0.5 % for each of the 200."""
    boxes = [("Metal1", 0, 0, 12, 10), ("Metal2", 6, 0, 30, 10), ("Metal1", 24, 0, 50, 10),
             ("Metal2", 44, 0, 50, 20), ("Metal2", 0, 15, 50, 20), ("Metal2", 0, 0, 3, 20)]
    boxes += cuts("Via1", 1, 1.0, 4.9)
    for x0 in (6.6, 24.6, 44.6):
        boxes += cuts("Via1", 200, x0, 0.2, cols=10)
    return boxes


CASES["path_i_uneven_12ma"] = dict(
    shows="12 mA: the lone cut beside a 0.3 ohm branch carries 0.177 mA, the branch's cuts "
          "0.059 mA (0.296 ohm)",
    boxes=uneven(), paths=path_file([["Metal1", 11, 9]], [["Metal2", 25, 18]], stack_ma=12),
    fails=set())
CASES["path_i_uneven_24ma"] = dict(
    shows="24 mA: the lone cut carries 0.355 mA, over 0.2 mA, though the mean a cut is 0.04 mA",
    boxes=uneven(), paths=path_file([["Metal1", 11, 9]], [["Metal2", 25, 18]], stack_ma=24),
    fails={"PATH.i"})
