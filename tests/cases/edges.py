"""Cases each side of every number the spacing rules and LU.b use: a case at the number passes
(the rules fail only what is under a space, or over a width, run or reach) and a case one
database unit (1 nm) past it fails. Each case sits at one number with the rule's other two
numbers well on their failing side, so it is that number alone that decides it.

KIT holds the kit's figures as its rule deck reads them (sg13g2_tech_default.json: M1_e, M1_e_w,
M1_e_cr and the like, LU_b), written here apart from layout/rules.py so that a slip in either
shows; tests/test_rules.py checks both against the kit's files."""
from tests.cases.spacing import pair

STEP = 0.001  # um, one database unit

# rule: (layer, space, width, run), um
KIT = {"M1.e": ("Metal1", 0.22, 0.30, 1.0), "M1.f": ("Metal1", 0.60, 10.0, 10.0)}
for _n in range(2, 6):
    KIT[f"M{_n}.e"] = (f"Metal{_n}", 0.24, 0.39, 1.0)
    KIT[f"M{_n}.f"] = (f"Metal{_n}", 0.60, 10.0, 10.0)
KIT["TM2.bR"] = ("TopMetal2", 5.0, 5.0, 50.0)
LU_B = 20.0  # um

# a neighbour too narrow to be wide itself; a margin that puts a number well on its failing side
NEIGHBOUR = {"Metal1": 0.16, "TopMetal2": 2.0}
MARGIN = {"space": 0.02, "width": 0.1, "run": 0.5}
BIG_MARGIN = {"space": 0.02, "width": 0.5, "run": 1.0}  # the 10 um and TopMetal2 rules


def spacing_cases(rule, layer, space, width, run):
    m = BIG_MARGIN if width >= 5 else MARGIN
    base = dict(space=round(space - m["space"], 6), width=round(width + m["width"], 6),
                run=round(run + m["run"], 6))
    other = NEIGHBOUR.get(layer, 0.2)
    out = {}
    for number, limit, outside in (("space", space, space - STEP), ("width", width, width + STEP),
                                   ("run", run, run + STEP)):
        for side, value in (("inside", limit), ("outside", round(outside, 6))):
            d = dict(base, **{number: value})
            name = f"{rule.lower().replace('.', '_')}_{number}_{side}"
            out[name] = dict(
                shows=f"{layer} {d['width']:g} um wide, neighbour at {d['space']:g} um over a "
                      f"run of {d['run']:g} um: {number} {side} {rule}'s {limit:g} um",
                boxes=pair(layer, d["width"], d["space"], d["run"], other,
                           wide_run=d["run"] + 2 * m["run"]),
                fails={rule} if side == "outside" else set(),
                limit=(rule, number, side))
    return out


CASES = {}
for _rule, (_layer, _space, _width, _run) in KIT.items():
    CASES.update(spacing_cases(_rule, _layer, _space, _width, _run))

# LU.b: the 1 x 1 um tie at the origin, N+ 2 x 1 um at its height, farthest point at the reach
_TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2)]
CASES["lu_b_reach_inside"] = dict(
    shows=f"N+ 2 x 1 um, farthest point {LU_B:g} um from the tie's edge (at the reach)",
    boxes=_TIE + [("Activ", LU_B - 1, 0, LU_B + 1, 1)], fails=set(),
    limit=("LU.b", "reach", "inside"))
CASES["lu_b_reach_outside"] = dict(
    shows=f"N+ 2 x 1 um, farthest point {LU_B + STEP:g} um from the tie's edge (1 nm past)",
    boxes=_TIE + [("Activ", LU_B - 1 + STEP, 0, LU_B + 1 + STEP, 1)], fails={"LU.b"},
    limit=("LU.b", "reach", "outside"))
