"""Pohreu's bias block: every device of pohreu_bias but XM1R, XM2R and XMD, which the core draws
beside M1 and M2, and the 1 pF MIMs XCV1 and XCV2, which the core draws in its empty middle, clear
of every device (layout/pohreu_core.py places this cell and wires its pins).

    python3 -m layout.pohreu_bias OUT.gds [--top NAME]

writes a GDS whose top cell holds the bias cell and labels VDD VSS EN VB1 VB2 TR on its pins.

Floorplan, bottom to top: substrate tie; XMSWA (the 100 um start-up pull-down); the NMOS row
(dummy, XMNB1-4, XMNA, XMNB5-8, dummy: the beta multiplier in common centroid; then the CTAT pair,
the enable and start-up logic, the kicks); two rows of PMOS mirror units (8u/1u), rails A and C
spread evenly through each row, the rail diodes and their 1:1 copies in the middle of row 1, the
VB2 feeds in the middle of row 2, a dummy at each end; an NWell tie between the rows; the rppd
resistors beside the PMOS rows; XMSWC; substrate tie.

Wiring: every source, drain and gate leaves on Metal1 straight up or down into a channel beside
its row, where each net has a Metal2 track; Metal3 spines join a net's tracks across channels and
end in the pins (Metal3, VDD VSS EN at the bottom edge, VB1 VB2 TR at the top). Sizes are read
from circuits/pohreu_bias.spice.
"""
import argparse
import pathlib
import sys

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from layout import parts  # noqa: E402
from pohreu import netlist  # noqa: E402

CIRCUIT = netlist.CIRCUITS / "pohreu_bias.spice"
NAME = "pohreu_bias"
PINS = {"VSS": "bottom", "VDD": "bottom", "EN": "bottom", "VB1": "top", "VB2": "top", "TR": "top"}
PIN_METAL = "Metal3"
CHANNELS = ["sd0", "g0", "sd1", "g1", "sd2", "g2"]   # bottom to top

PITCH = 0.5        # Metal2 tracks: 0.2 wide, 0.3 apart
SLOT = 0.6         # Metal3 spine grid
ROW_GAP = 0.7      # a row's Activ to its channel
TIE = 1.0          # ptap1 and ntap1 strips are 1 um high (NBL.a)
RES_SEG = 25.0     # longest rppd segment, um: about the height of the two PMOS rows
RES_GAP = 0.6      # poly space between rppd segments
UNIT_GAP = 0.42    # Activ space between PMOS units


def size(value):
    """SI metres to a PCell size string ('4u')."""
    return f"{round(value * 1e6, 4):g}u"


def snap(x):
    return round(x / 0.005) * 0.005


def boxes(cell, ly, name):
    """Merged boxes of one layer of a cell, left to right, bottom to top."""
    reg = db.Region(cell.begin_shapes_rec(parts.layer(ly, name))).merged()
    return sorted((p.bbox().to_dtype(ly.dbu) for p in reg.each()), key=lambda b: (b.left, b.bottom))


class Mos:
    """A one-finger MOS PCell: its Metal1 strips (left, right), gate and channel edges, read from
    its own geometry."""

    def __init__(self, ly, kind, w, l):
        self.cell = parts.pcell(ly, kind, w=size(w), l=size(l), ng="1")
        self.left, self.right = boxes(self.cell, ly, "Metal1")
        self.gate = boxes(self.cell, ly, "GatPoly")[0]
        self.activ = self.cell.dbbox_per_layer(parts.layer(ly, "Activ"))
        self.bottom, self.top = self.gate.bottom + 0.18, self.gate.top - 0.18   # under the gate


class Row:
    """Devices side by side; sources and drains go to channel `sd`, gates to channel `g`. x is
    relative to the row's start `x0`; y, the devices' origin, is set when the rows are stacked."""

    def __init__(self, sd, g, x0=1.0):
        self.sd, self.g, self.x0, self.items, self.x, self.y = sd, g, x0, [], 0.0, None

    def add(self, mos, nets, gap=0.5):
        """`mos` after the last device, `gap` um of Activ apart; nets = (left, gate, right)."""
        if self.items:
            self.x += gap
        self.items.append([mos, self.x - mos.activ.left, nets, mos.gate.center().x])
        self.x += mos.activ.width()

    def span(self):
        return min(m.activ.bottom for m, *_ in self.items), max(m.activ.top for m, *_ in self.items)

    def stubs(self):
        """(channel, x, net, row, item, terminal) of every terminal."""
        for item in self.items:
            mos, x, nets, gx = item
            ox = self.x0 + x
            yield self.sd, snap(ox + mos.left.center().x), nets[0], self, item, "left"
            yield self.g, snap(ox + gx), nets[1], self, item, "gate"
            yield self.sd, snap(ox + mos.right.center().x), nets[2], self, item, "right"


class Channel:
    """Metal2 tracks, one a net (nets with spans 1 um apart share one); y0 is its bottom edge."""

    def __init__(self, name):
        self.name, self.y0, self.spans, self.track, self.tracks = name, None, {}, {}, 0

    def use(self, net, x):
        lo, hi = self.spans.get(net, (x, x))
        self.spans[net] = (min(lo, x), max(hi, x))

    def assign(self):
        ends = []
        for net, (lo, hi) in sorted(self.spans.items(), key=lambda kv: kv[1]):
            free = [i for i, end in enumerate(ends) if lo - end >= 1.0]
            if free:
                self.track[net] = free[0]
                ends[free[0]] = hi
            else:
                self.track[net] = len(ends)
                ends.append(hi)
        self.tracks = len(ends)

    def height(self):
        return 0.6 + max(self.tracks - 1, 0) * PITCH

    def y(self, net):
        return self.y0 + 0.3 + self.track[net] * PITCH


def spread(n, a, c):
    """n units popped from the lists a and c, this row's share of c spread evenly: as (left,
    right), the units left and right of the row's middle, placed in mirrored pairs outward from
    the middle (an odd one last on the right)."""
    nc = round(n * len(c) / max(len(a) + len(c), 1))
    pairs, cpairs = n // 2, nc // 2
    left, right = [], []
    for k in range(pairs):
        want_c = int((k + 1) * cpairs / pairs + 0.5) > int(k * cpairs / pairs + 0.5)
        src = c if (want_c and len(c) >= 2) or len(a) < 2 else a
        left.append(src.pop())
        right.append(src.pop())
    if n % 2:
        right.append((c if (nc % 2 and c) or not a else a).pop())
    return left[::-1], right


def draw(ly):
    """The bias cell and its pins: (cell, {net: (metal, DBox in the cell's um)})."""
    inst = netlist.instances(CIRCUIT, NAME)
    cell = ly.create_cell(NAME)
    made = {}

    def mos(name):
        i = inst[name]
        kind = "pmos" if "pmos" in i.model else "nmos"
        key = (kind, i.params["w"] / i.params.get("ng", 1), i.params["l"])
        if key not in made:
            made[key] = Mos(ly, *key)
        return made[key]

    def nets(name, swap=False):
        """(left, gate, right): source left, drain right (swap: drain left)."""
        d, g, s, _ = inst[name].nodes
        return (d, g, s) if swap else (s, g, d)

    ch = {n: Channel(n) for n in CHANNELS}
    rank = {n: k for k, n in enumerate(CHANNELS)}
    TOP = len(CHANNELS)                      # rank of the top edge; the bottom edge is -1
    r0 = Row(ch["sd0"], ch["g0"])            # NMOS
    p1 = Row(ch["sd1"], ch["g1"])            # PMOS units
    p2 = Row(ch["sd2"], ch["g2"])
    l1 = Row(ch["sd0"], ch["sd0"])           # 100 um pull-downs: XMSWA under the NMOS row,
    l2 = Row(ch["g2"], ch["g2"])             # XMSWC over the PMOS rows

    # ---- NMOS row ---------------------------------------------------------------------------------
    # beta multiplier: XMNA in the middle of the eight XMNB, a dummy (all at VSS; LVS drops it) at
    # each end; the units right of XMNA mirrored (drain left)
    unit = mos("XMNA")
    r0.add(unit, ("VSS", "VSS", "VSS"))
    for k in range(1, 5):
        r0.add(unit, nets(f"XMNB{k}"))
    r0.add(unit, nets("XMNA"))
    for k in range(5, 9):
        r0.add(unit, nets(f"XMNB{k}", swap=True))
    r0.add(unit, ("VSS", "VSS", "VSS"))
    r0.add(mos("XMC1"), nets("XMC1"), gap=1.0)
    r0.add(mos("XMC2"), nets("XMC2", swap=True))
    for name in ("XMEB", "XMED", "XMEV1", "XMEV2", "XMIN", "XMS3", "XMS4", "XMKA2", "XMKC2"):
        r0.add(mos(name), nets(name, swap=name == "XMS3"))

    # ---- start-up kicks XMKA, XMKC: one device each; their wires follow from their terminals --
    r0.add(mos("XMKA"), nets("XMKA"))
    r0.add(mos("XMKC"), nets("XMKC"))
    # ---------------------------------------------------------------------------------------------

    # ---- PMOS rows --------------------------------------------------------------------------------
    A = ["XMRA"] * int(inst["XMRA"].params.get("ng", 1))
    C = ["XMRC"] * int(inst["XMRC"].params.get("ng", 1))
    middles = (["XMPB", "XMPA", "XMPC2", "XMPC1"], ["XMBA", "XMBC"])
    n1 = (len(A) + len(C) + 6) // 2 - len(middles[0])
    pu = mos("XMPA")
    for row, middle, n in ((p1, middles[0], n1), (p2, middles[1], len(A) + len(C) - n1)):
        if row is p2:   # the enable and NAND PMOS at the start of row 2, in the same NWell
            for name in ("XMIP", "XMEA", "XMEC", "XMS1", "XMS2"):
                row.add(mos(name), nets(name))
            row.x += 1.0
        left, right = spread(n, A, C)
        row.add(pu, ("VDD", "VDD", "VDD"))
        for name in left + middle[: len(middle) // 2]:
            row.add(mos(name), nets(name, swap=True), gap=UNIT_GAP)
        for name in middle[len(middle) // 2:] + right:
            row.add(mos(name), nets(name), gap=UNIT_GAP)
        row.add(pu, ("VDD", "VDD", "VDD"), gap=UNIT_GAP)
        if row is p1:   # the start-up's half units
            row.add(mos("XMSA"), nets("XMSA"), gap=0.6)
            row.add(mos("XMSC"), nets("XMSC"))
    l1.add(mos("XMSWA"), nets("XMSWA"))
    l2.add(mos("XMSWC"), nets("XMSWC"))

    # ---- resistors beside the PMOS rows: each a chain of equal rppd segments in series, joined
    # by Metal1 at alternate ends (LVS merges series resistors: each compares as the circuit's one)
    x0 = r0.x0
    pw = max(p1.x, p2.x)
    chains, x = [], x0 + pw + 3.0
    for name in ("XRBM", "XRC", "XRT"):
        i = inst[name]
        w, l = i.params["w"] * 1e6, i.params["l"] * 1e6
        n = 2 * max(1, -int(-l // (2 * RES_SEG)))   # even: both ends at the bottom
        while round(l * 100) % n:                     # equal segments on the 10 nm grid
            n += 2
        seg = parts.pcell(ly, "rppd", w=size(w * 1e-6), l=size(l / n * 1e-6))
        xs = [x + k * (w + RES_GAP) for k in range(n)]
        chains.append((w, seg, xs, i.nodes[0], i.nodes[1]))
        x = xs[-1] + w + 1.5

    # ---- VSS's spine along the left edge: the core's VSS port and M1's ring strap meet it there
    fixed = {"VSS": [snap(x0 + 0.3)]}

    # ---- stubs; the pull-downs' ends and gate contacts clear of the NMOS and PMOS rows' stubs --
    def clear(c, x, others):
        return all(abs(x - o) >= 0.6 for cc, o, *_ in others if cc is c)

    stubs = []
    for row in (r0, p1, p2):
        stubs += list(row.stubs())
    for row in (l1, l2):
        item = row.items[0]
        gx = item[3]
        while not all(clear(row.sd, s[1], stubs) for s in row.stubs() if s[5] != "gate"):
            row.x0 += 0.1
        for d in range(1000):   # the gate contact: nearest the gate's middle, clear of the rest
            item[3] = gx + (d // 2) * 0.1 * (-1) ** d
            if clear(row.g, snap(row.x0 + item[3]), stubs):
                break
        stubs += list(row.stubs())
    for w, seg, xs, a, b in chains:   # from the bottom heads of the chain's ends
        head = boxes(seg, ly, "Metal1")[0]
        stubs += [(ch["sd1"], snap(xs[0] + head.center().x), a, None, head, "res"),
                  (ch["sd1"], snap(xs[-1] + head.center().x), b, None, head, "res")]

    # ---- spines: Metal3, one x a net, over the ranks of the channels it joins -----------------
    used = {}
    for c, x, net, *_ in stubs:
        used.setdefault(net, set()).add(rank[c.name])
    spans = {}
    for net, ranks in used.items():
        lo, hi = min(ranks), max(ranks)
        lo = -1 if PINS.get(net) == "bottom" or net == "VSS" else lo   # the bottom substrate tie
        hi = TOP if PINS.get(net) == "top" or net == "VSS" else hi      # the top one
        if lo != hi or net in PINS or net in fixed:
            spans[net] = (lo, hi)

    def half(net):
        return 0.19 if net in ("VDD", "VSS") else 0.1   # supply spines 0.38 um (under Mn.e's 0.39)

    taken, spines = [], {}     # taken: (x, lo, hi, half width, pin edge)
    for net, xs in fixed.items():
        spines[net] = xs
        taken += [(x, *spans[net], half(net), PINS.get(net)) for x in xs]
    longest = sorted(set(spans) - set(fixed),
                     key=lambda n: (n not in PINS, spans[n][0] - spans[n][1], n))
    for net in longest:
        lo, hi = spans[net]
        xs = sorted(x for c, x, n, *_ in stubs if n == net)
        k0 = round(xs[len(xs) // 2] / SLOT)
        for k in (k0 + (d // 2) * (-1) ** d for d in range(2000)):
            x = k * SLOT
            if x > 0.5 and all(abs(x - tx) >= half(net) + thw + 0.3 or hi < tlo or lo > thi
                               for tx, tlo, thi, thw, _ in taken) \
                    and all(abs(x - tx) >= 1.6 for tx, *_, e in taken if e and e == PINS.get(net)):
                break
        spines[net] = [x]
        taken.append((x, lo, hi, half(net), PINS.get(net)))

    for c, x, net, *_ in stubs:
        c.use(net, x)
    for net, xs in spines.items():
        for c in ch.values():
            if net in c.spans:
                for x in xs:
                    c.use(net, x)
    for c in ch.values():
        c.assign()

    # ---- vertical placement, bottom to top -----------------------------------------------------
    ties = []                                 # (kind, net, y, rank among the channels)
    y = 1.2                                   # the bottom pins below the tie
    ties.append(["ptap1", "VSS", y, -1])
    y += TIE + 0.8
    l1.y = y - l1.span()[0]
    y = l1.y + l1.span()[1] + ROW_GAP
    ch["sd0"].y0 = y
    y += ch["sd0"].height() + ROW_GAP
    r0.y = y - r0.span()[0]
    y = r0.y + r0.span()[1] + ROW_GAP
    ch["g0"].y0 = y
    y += ch["g0"].height() + 0.3
    ch["sd1"].y0 = y
    y += ch["sd1"].height() + ROW_GAP
    p1.y = y - p1.span()[0]
    y = p1.y + p1.span()[1] + ROW_GAP
    ch["g1"].y0 = y
    y += ch["g1"].height() + 0.6
    ties.append(["ntap1", "VDD", y, rank["g1"] + 0.5])
    y += TIE + 0.6
    ch["sd2"].y0 = y
    y += ch["sd2"].height() + ROW_GAP
    p2.y = y - p2.span()[0]
    y = p2.y + p2.span()[1] + ROW_GAP
    nwell = db.DBox(x0 - 0.9, p1.y + p1.span()[0] - 0.6, x0 + pw + 0.9, p2.y + p2.span()[1] + 0.6)
    ch["g2"].y0 = y
    y += ch["g2"].height()
    res_y = p1.y + 0.5                        # resistor bodies start here, heads below
    y = max(y + ROW_GAP, res_y + max(c[1].dbbox().top for c in chains) + 0.5)
    l2.y = y - l2.span()[0]
    y = l2.y + l2.span()[1] + 0.8
    ties.append(["ptap1", "VSS", y, TOP])
    top = y + TIE + 1.2                       # the top pins above the tie
    width = max(r.x0 + r.x for r in (r0, p1, p2, l1, l2)) - x0
    width = max(width, chains[-1][2][-1] + chains[-1][0] - x0)
    ties = [(kind, net, x0, ty, pw if kind == "ntap1" else width, r) for kind, net, ty, r in ties]

    # ---- drawing ---------------------------------------------------------------------------------
    def stub(x, y1, y2, w=0.16):
        parts.box(cell, ly, "Metal1", x - w / 2, y1, x + w / 2, y2)

    for row in (r0, p1, p2, l1, l2):
        for mos_, x, _, _ in row.items:
            parts.place(cell, mos_.cell, row.x0 + x, row.y)
    for row in (p1, p2):   # one pSD over each PMOS row (pSD.b between units)
        lo, hi = row.span()
        parts.box(cell, ly, "pSD", row.x0 - 0.18, row.y + lo - 0.3, row.x0 + row.x + 0.18,
                  row.y + hi + 0.3)
    parts.box(cell, ly, "NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)

    m1 = {}   # channel -> [(x1, x2, y1, y2, net)] of Metal1 in it, for the check below
    for c, x, net, row, item, term in stubs:
        ty = c.y(net)
        if term == "res":
            y1 = res_y + item.center().y
        elif term == "gate":
            mos_, dx, _, gx = item
            ox, oy = row.x0 + dx, row.y
            down = ty < oy
            cy = oy + (mos_.bottom - 0.3 if down else mos_.top + 0.3)
            gy = oy + (mos_.gate.bottom if down else mos_.gate.top)
            hw = min(mos_.gate.width(), 0.5) / 2
            parts.box(cell, ly, "GatPoly", x - hw, gy, x + hw, cy)
            parts.via(cell, ly, x, cy, "GatPoly", "Metal1")
            y1 = cy
        else:
            s = item[0].left if term == "left" else item[0].right
            y1 = row.y + (s.bottom if ty < row.y else s.top)
        stub(x, min(y1, ty), max(y1, ty))
        parts.via(cell, ly, x, ty, "Metal1", "Metal2")
        m1.setdefault(c.name, []).append((x - 0.145, x + 0.145, min(y1, ty) - 0.105,
                                          max(y1, ty) + 0.105, net))
    for name, feats in m1.items():   # stubs from both sides of a channel must not meet
        for k, (a1, a2, b1, b2, n) in enumerate(feats):
            for c1, c2, d1, d2, o in feats[k + 1:]:
                if n != o and a1 < c2 + 0.18 and c1 < a2 + 0.18 and b1 < d2 + 0.18 and d1 < b2 + 0.18:
                    raise RuntimeError(f"channel {name}: Metal1 of {n} and {o} meet near x={a1:.2f}")

    for w, seg, xs, a, b in chains:
        for k, x in enumerate(xs):
            parts.place(cell, seg, x, res_y)
        head = boxes(seg, ly, "Metal1")
        for k in range(len(xs) - 1):   # tops of segments 0-1, 2-3, ...; bottoms of 1-2, 3-4, ...
            h = head[1 - k % 2]
            parts.box(cell, ly, "Metal1", xs[k] + h.left, res_y + h.bottom, xs[k + 1] + h.right,
                      res_y + h.top)
        for lname in ("pSD", "EXTBlock", "SalBlock"):   # one over the chain, as over one segment
            b_ = seg.dbbox_per_layer(parts.layer(ly, lname))
            parts.box(cell, ly, lname, xs[0] + b_.left, res_y + b_.bottom, xs[-1] + w - b_.left,
                      res_y + b_.top)

    for c in ch.values():
        for net, (lo, hi) in c.spans.items():
            yy = c.y(net)
            lo, hi = lo - 0.2, hi + 0.2
            if hi - lo < 1.0:   # Metal2's least area
                mid = snap((lo + hi) / 2)
                lo, hi = mid - 0.5, mid + 0.5
            parts.box(cell, ly, "Metal2", lo, yy - 0.1, hi, yy + 0.1)

    for kind, net, tx, ty, tl, _ in ties:
        parts.place(cell, parts.pcell(ly, kind, w=size(tl * 1e-6), l=size(TIE * 1e-6)), tx, ty)

    # spines, their vias to the tracks and ties, and the pins
    pins, tied = {}, set()
    for net, xs in spines.items():
        lo, hi = spans[net]
        for k, x in enumerate(xs):
            ys = [c.y(net) for c in ch.values() if net in c.spans]
            hits = [t for t in ties if t[1] == net and t[2] < x < t[2] + t[4] and lo <= t[5] <= hi]
            ys += [t[3] + TIE / 2 for t in hits]
            if k == 0 and net in PINS:
                ys.append(0.0 if PINS[net] == "bottom" else top)
            parts.box(cell, ly, "Metal3", x - half(net), min(ys), x + half(net), max(ys))
            for c in ch.values():
                if net in c.spans:
                    parts.via(cell, ly, x, c.y(net), "Metal2", "Metal3")
            for t in hits:
                parts.via(cell, ly, x, t[3] + TIE / 2, "Metal1", "Metal3", cols=1, rows=3)
                tied.add(t[3])
        if net in PINS:
            x = xs[0]
            yb = 0.0 if PINS[net] == "bottom" else top - 1.0
            pins[net] = (PIN_METAL, db.DBox(x - 0.5, yb, x + 0.5, yb + 1.0))
            parts.box(cell, ly, PIN_METAL, x - 0.5, yb, x + 0.5, yb + 1.0)
    if len(tied) != len(ties) or set(pins) != set(PINS):
        raise RuntimeError(f"ties reached {len(tied)} of {len(ties)}; pins {sorted(pins)}")
    return cell, pins


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.pohreu_bias",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--top", help="the top cell's name (default: the file's name)")
    args = ap.parse_args(argv)
    parts.kit_env()
    ly = parts.new_layout()
    cell, pins = draw(ly)
    name = args.top or pathlib.Path(args.gds).stem
    top = ly.create_cell(name + "_top" if name == NAME else name)
    parts.place(top, cell, 0, 0)
    for net, (metal, b) in pins.items():
        parts.port(top, ly, metal, b.left, b.bottom, b.right, b.top, net)
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(args.gds)
    bb = cell.dbbox()
    print(f"{args.gds}: {top.name} holds {NAME}, {bb.width():.2f} x {bb.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
