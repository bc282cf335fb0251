"""Spacing beside wide lines: a wide line from x = 0 and a neighbour at space s to its right,
both along y over the run. Widths, spaces and runs are in um."""


def pair(layer, width, space, run, other=0.3, wide_run=None):
    """A line `width` wide and `wide_run` long (default: the run) at x = 0, and a neighbour
    `other` wide at `space` beside it over `run`."""
    return [(layer, 0, 0, width, wide_run or run),
            (layer, width + space, 0, width + space + other, run)]


CASES = {
    "m1_wide_022": dict(shows="Metal1 0.31 um wide, run 1.2 um, neighbour at 0.22 um",
                        boxes=pair("Metal1", 0.31, 0.22, 1.2, 0.16), fails=set()),
    "m1_wide_021": dict(shows="Metal1 0.31 um wide, run 1.2 um, neighbour at 0.21 um",
                        boxes=pair("Metal1", 0.31, 0.21, 1.2, 0.16), fails={"M1.e"}),
    "m1_run_1p0": dict(shows="Metal1 0.31 um wide, neighbour at 0.21 um over a run of only 1.0 um",
                       boxes=pair("Metal1", 0.31, 0.21, 1.0, 0.16, wide_run=3), fails=set()),
    "m1_narrow_018": dict(shows="Metal1 0.29 um wide (not wide), neighbour at 0.18 um, run 1.2 um",
                          boxes=pair("Metal1", 0.29, 0.18, 1.2, 0.16), fails=set()),
    "m1_10um_060": dict(shows="Metal1 10.2 um wide, run 11 um, neighbour at 0.60 um",
                        boxes=pair("Metal1", 10.2, 0.60, 11), fails=set()),
    "m1_10um_059": dict(shows="Metal1 10.2 um wide, run 11 um, neighbour at 0.59 um",
                        boxes=pair("Metal1", 10.2, 0.59, 11), fails={"M1.f"}),
    "tm2_run51_500": dict(shows="TopMetal2 5.1 um wide, run 51 um, neighbour at 5.0 um",
                          boxes=pair("TopMetal2", 5.1, 5.0, 51, 2.0), fails=set()),
    "tm2_run51_490": dict(shows="TopMetal2 5.1 um wide, run 51 um, neighbour at 4.9 um",
                          boxes=pair("TopMetal2", 5.1, 4.9, 51, 2.0), fails={"TM2.bR"}),
    "tm2_run49_490": dict(shows="TopMetal2 5.1 um wide, run 49 um, neighbour at 4.9 um",
                          boxes=pair("TopMetal2", 5.1, 4.9, 49, 2.0), fails=set()),
    "tm2_ind_490": dict(shows="as tm2_run51_490, under the inductor marker IND (the kit "
                              "exempts inductors)",
                        boxes=pair("TopMetal2", 5.1, 4.9, 51, 2.0) + [("IND", -1, -1, 13, 52)],
                        fails=set()),
}

for n in range(2, 6):
    m = f"Metal{n}"
    CASES.update({
        f"m{n}_wide_024": dict(shows=f"{m} 0.40 um wide, run 1.2 um, neighbour at 0.24 um",
                               boxes=pair(m, 0.40, 0.24, 1.2, 0.2), fails=set()),
        f"m{n}_wide_023": dict(shows=f"{m} 0.40 um wide, run 1.2 um, neighbour at 0.23 um",
                               boxes=pair(m, 0.40, 0.23, 1.2, 0.2), fails={f"M{n}.e"}),
        f"m{n}_narrow_021": dict(shows=f"{m} 0.39 um wide (not wide), neighbour at 0.21 um",
                                 boxes=pair(m, 0.39, 0.21, 1.2, 0.2), fails=set()),
        f"m{n}_10um_060": dict(shows=f"{m} 10.2 um wide, run 11 um, neighbour at 0.60 um",
                               boxes=pair(m, 10.2, 0.60, 11), fails=set()),
        f"m{n}_10um_059": dict(shows=f"{m} 10.2 um wide, run 11 um, neighbour at 0.59 um",
                               boxes=pair(m, 10.2, 0.59, 11), fails={f"M{n}.f"}),
        f"m{n}_10um_run10": dict(shows=f"{m} 10.2 um wide, neighbour at 0.59 um over a run "
                                       f"of only 10 um", boxes=pair(m, 10.2, 0.59, 10, wide_run=20),
                                 fails=set()),
    })
