"""LU.b cases: N+ Activ (Activ outside pSD) in PWell against a substrate tie (Activ in pSD).
The tie is 1 x 1 um at the origin unless said; distances are from the tie's edge to the N+
area's farthest point, along x, at the same height."""

TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2)]


def ring(inner):
    """A tie ring 1 um wide around the square (1, 1) - (1 + inner, 1 + inner)."""
    a, b = 1.0, 1.0 + inner
    out = [("Activ", 0, 0, b + 1, 1), ("Activ", 0, b, b + 1, b + 1),
           ("Activ", 0, 1, 1, b), ("Activ", b, 1, b + 1, b)]
    return out + [("pSD", -0.2, -0.2, b + 1.2, a + 0.2), ("pSD", -0.2, b - 0.2, b + 1.2, b + 1.2),
                  ("pSD", -0.2, -0.2, a + 0.2, b + 1.2), ("pSD", b - 0.2, -0.2, b + 1.2, b + 1.2)]


CASES = {
    "lu_tie_19p5": dict(shows="N+ 2 x 1 um, farthest point 19.5 um from the tie",
                        boxes=TIE + [("Activ", 18.5, 0, 20.5, 1)], fails=set()),
    "lu_tie_20p5": dict(shows="N+ 2 x 1 um, farthest point 20.5 um from the tie",
                        boxes=TIE + [("Activ", 19.5, 0, 21.5, 1)], fails={"LU.b"}),
    "lu_long_19p5": dict(shows="N+ 18.5 um long from 1 um to 19.5 um off the tie",
                         boxes=TIE + [("Activ", 2, 0, 20.5, 1)], fails=set()),
    "lu_long_21": dict(shows="N+ 20 um long, near end 1 um and far end 21 um off the tie",
                       boxes=TIE + [("Activ", 2, 0, 22, 1)], fails={"LU.b"}),
    "lu_nwell": dict(shows="N+ 30 um off the tie but in NWell (a well tie, not N+ in PWell)",
                     boxes=TIE + [("Activ", 30, 0, 32, 1), ("NWell", 29, -1, 33, 2)],
                     fails=set()),
    "lu_psd_not_tie": dict(shows="the only pSD Activ is in NWell: no substrate tie, N+ 5 um off",
                           boxes=[("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2),
                                  ("NWell", -1, -1, 2, 2), ("Activ", 5, 0, 7, 1)],
                           fails={"LU.b"}),
    "lu_ring_19p5": dict(shows="N+ 2 x 2 um in the middle of a tie ring, centre 19.5 um off it",
                         boxes=ring(39) + [("Activ", 19.5, 19.5, 21.5, 21.5)], fails=set()),
    "lu_ring_20p5": dict(shows="N+ 2 x 2 um in the middle of a tie ring, centre 20.5 um off it "
                               "(edges 19.5 um off)",
                         boxes=ring(41) + [("Activ", 20.5, 20.5, 22.5, 22.5)], fails={"LU.b"}),
}
