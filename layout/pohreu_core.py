"""Draw Pohreu's core with klayout.db: the kit's PCells, wired by hand. One script draws either
core from its circuit file: pohreu_core (the 2.45 GHz LNA, circuits/pohreu_core.spice) or
pohreu5_core (the 5 GHz variant, circuits/pohreu5_core.spice), both with circuits/pohreu_bias.spice.

    python3 -m layout.pohreu_core build/gds/pohreu_core.gds
    python3 -m layout.pohreu_core build/gds/pohreu5_core.gds --cell pohreu5_core

The top cell is named after the core. Also writes OUT.paths.json beside the GDS: the current paths
whose via cuts are counted (each end a set of probe points [metal, x, y] in um inside that end's
shape; "dc" on the stack's paths).

Sizes come from the circuit files (pohreu.netlist.core(cell)); the placement is this script's and
follows the sizes: the top band is placed left to right, each part from the one before it (CIN,
CM, M1's row, CC, M2's row, CB1, CB2); MIMs hang from fixed edges and their straps and ports
follow their plates; the bus heights grow until their cut arrays meet their budgets by count;
M2's row drops where it is short, so that D2's strap passes under CB; a tall CT lifts the top
edge. Where a part cannot fit (the top band past 300 um) the script stops with the reason.
Floorplan of the 2.45 GHz core, 300 x 240 um (x right, y up):
  bottom   VSS rail (Metal5) and VDD rail (TopMetal2) along the edge, the VDD, VSS and EN ports;
           the bias block (layout/pohreu_bias.py) above them on the left; CDEC1, CDEC2 on the
           right, their bottom plates on the VSS rail, their top plates under VDD (TopMetal2)
  middle   XCV1 and XCV2 (the bias's 1 pF MIMs) over no device, on M1's ring strap; RM below M2's
           row, between the D2 pad and the VDD pad, whose TopMetal2 trunk runs down to the rail
  top left CIN at the left edge (IN port), the SRC port below it; CM; M1's row (dummy, M1, M1R,
           dummy) in a ptap ring, the TANK port straight over its drain bus; CC beside it. M1's
           ring has its own Metal5 strap, below SRC and down the left edge to the VSS port. The
           ESD clamps at G1 (XCL1 to XCL3) between CM and the ring, under G1's TopMetal1 strap,
           their VSS into the ring's strap
  top      M2's row turned upright between CC and CB1: its gate bus faces CC's top plate, its
           source bus faces CB1's; M2R and MD at its top end, next to M1R. CB1, CB2 in the top
           right corner, the TAP port on CB1; CT and RT between the TANK and TAP ports
  right    COUT at the RFOUT edge, its top plate on TopMetal2 from the D2 pad; the ESD clamps at
           D2 (XCL4, XCL5) under that strap beside the D2 pad, VDD from the VDD pad, VSS into
           CB1's bottom plate
A row's fingers are vertical, every finger's gate contacted at both ends (a poly bar at each end,
their Metal1 bars joined by straps beside the device). Source and drain strips carry a Via1
column their whole length; the inner bus is on Metal2, the outer on Metal3. M1's and M2's current
paths and gate buses are via arrays filling their buses and pads (parts.fill), at most 1 ohm a
path by the kit's per-cut resistance. The bias nets run across on Metal3 and up on Metal4. The
ESD clamps' wiring is counted against their strike's current (esd_ma) and printed.
"""
import argparse
import json
import pathlib
import sys

import klayout.db as db

from layout import parts as P
from layout.pohreu_pad import budget
from layout.rules import LEF as LEF_PATH, read_lef
from pohreu import netlist

WIDTH, TOP = 300.0, 240.0   # the core, um: x from 0, y from 0 to TOP (a tall CT or CM lifts it)
CORE_MAX = 300.0           # the core's side, um, at the most (the architecture's 300 x 300)
GAP = 1.3                  # Activ gap between neighbours in a row: room for a gate strap each
STRAP_W, STRAP_S = 0.3, 0.22   # the gate frame's Metal1 straps: width, space to the strips (M1.e)
RING_W, RING_GAP = 0.8, 0.6   # ptap ring bars, and their clearance inside the ring
RAIL_VSS = (0.0, 6.0)      # Metal5, y
RAIL_VDD = (7.0, 11.0)     # TopMetal2, y
BIAS_ORIGIN = (0.0, 13.0)  # the bias block's lower-left corner
BIAS_MAX = (150.0, 120.0)
M1_ROW_Y = TOP - 34.0      # M1's row cell's origin, y
RT_FLOOR = TOP - 18.0      # RT's centre line, y, at the lowest
RISER_GAP = 1.2            # a corridor's Metal4 from a bias pin's riser, x, at the least
D2_PAD = (5.5, 0.5)        # D2's pad below and above the end of M2's drain bus, y
D2_UNDER_CB = 4.67         # D2's pad top under CB1's bottom plate, at the least (M2's row's drop)
SWAP_OHM = 0.8             # M1's drain path on the outer bus by count, at most (else inner)
PAD_OHM = 0.3              # the TANK pad's cut arrays (M1's drain on the inner bus), at most
GATE_OHM = 0.5             # a gate bus's cut arrays by count, at most (half of the 1 ohm path)
LEF = read_lef(LEF_PATH)   # {cut: (ohm, mA)} a cut, the kit's tech LEF
STACK_MA = 1.2             # the stack's highest corner current with margin, for the paths' cut count
CELLS = ("pohreu_core", "pohreu5_core")   # the cores drawn: the 2.45 GHz LNA's, the 5 GHz variant's
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def um(value):
    """A size in metres to um, on the 5 nm grid."""
    return round(value * 1e6 / 0.005) * 0.005


def s(value):
    """A PCell parameter string from um ('4u')."""
    return f"{value:g}u"


def wire(cell, ly, metal, points, width=0.6):
    """A Manhattan path of `width` through `points` (um), square ends."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(P.layer(ly, metal)).insert(path.polygon())


def stack(cell, ly, x, y, bottom, top, cols=2, rows=2, tcols=1, trows=1):
    """The kit's via stack from metal `bottom` up to `top`, centred at (x, y)."""
    v = P.pcell(ly, "via_stack", b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows,
                vt1_columns=tcols, vt1_rows=trows, vt2_columns=tcols, vt2_rows=trows)
    P.place(cell, v, x, y)


def join(cell, ly, x, y, a, b):
    """A via stack between metals a and b in either order (nothing if they are the same)."""
    if a != b:
        stack(cell, ly, x, y, *sorted((a, b), key=METALS.index))


def boxes(cell, ly, name):
    """The boxes of one layer of a cell (um), left to right."""
    return sorted((sh.dbbox() for sh in cell.shapes(P.layer(ly, name)).each() if not sh.is_text()),
                  key=lambda b: (b.left, b.bottom))


def mim(cell, ly, inst, x, y):
    """cap_cmim `inst` with its MIM's lower-left corner at (x, y); its MIM and Metal5 boxes. The
    first pin of a cap_cmim is its top plate (TopMetal1), the second its bottom plate (Metal5)."""
    w, l = um(inst.params["w"]), um(inst.params["l"])
    P.place(cell, P.pcell(ly, "cmim", w=s(w), l=s(l)), x, y)
    box = db.DBox(x, y, x + w, y + l)
    return {"mim": box, "m5": box.enlarged(0.6, 0.6)}


def tv2(cell, ly, box):
    """TopVia2 over `box`, joining a top plate (TopMetal1) to TopMetal2."""
    n = lambda size: max(1, int((size - 1.0 + 1.06) // 1.96))
    stack(cell, ly, box.center().x, box.center().y, "TopMetal1", "TopMetal2",
          tcols=n(box.width()), trows=n(box.height()))


def resistor(cell, ly, kind, inst, at, rot=0, pad=0):
    """rppd or rhigh `inst` turned by rot, with the centre of its contact pad `pad` (0: the lower
    one before turning, 1: the upper) at `at`; returns both pads' Metal1 boxes in that order."""
    c = P.pcell(ly, kind, w=s(um(inst.params["w"])), l=s(um(inst.params["l"])))
    r = db.DCplxTrans(1.0, rot, False, 0.0, 0.0)
    pads = [r * b for b in sorted(boxes(c, ly, "Metal1"), key=lambda b: b.bottom)]
    dx, dy = at[0] - pads[pad].center().x, at[1] - pads[pad].center().y
    cell.insert(db.DCellInstArray(c.cell_index(), db.DCplxTrans(dx, dy) * r))
    return [b.moved(dx, dy) for b in pads]


# --- transistor rows ----------------------------------------------------------------------------

class Device:
    """A device of a row: nmos fingers of width wf and length l, ng of them. A dummy has its
    gate, source and drain tied to the ring. diode: drain strips joined to the gate bar on
    Metal1. exits: {terminal ('g', 's', 'd'): way} runs that terminal's bus out of the ring on
    its own metal, way 'left', 'right' or 'up' (across the ring's far bar), or (way, metal) to
    leave on another metal from a via stack at the bus's centre. to_ring: buses strapped to the
    ring where they cross its bar. join_gate: gate bar joined to the next device's. stacks:
    {terminal: metal} fills the gate bus ('g') or the outer bus with a via array up to that metal
    (the device's current path by count)."""

    def __init__(self, name, wf, l, ng, dummy=False, exits=None, diode=False, to_ring=(),
                 join_gate=False, stacks=None):
        self.name, self.wf, self.l, self.ng, self.dummy = name, wf, l, ng, dummy
        self.exits, self.diode, self.to_ring = exits or {}, diode, to_ring
        self.join_gate, self.stacks = join_gate, stacks or {}
        self.boxes, self.strips, self.cuts = {}, {}, {}


def fill_ohm(box, bottom, top):
    """The series resistance of the cut arrays that parts.fill draws in `box`, by count at the
    tech LEF's figure a cut (layout.rules reads them; metal taken as ideal)."""
    counts, _, _ = P.fill_counts(box, bottom, top)
    return sum(LEF[cut][0] / n for cut, n in counts.items())


def bus_width(ly, *devices):
    """The width of the last device's buses (its gate frame's), from its PCell's strips; the
    devices' PCells are made in the order given (the order in which their row makes them)."""
    for d in devices:
        m = P.pcell(ly, "nmos", w=s(d.wf * d.ng), l=s(d.l), ng=str(d.ng))
    st = boxes(m, ly, "Metal1")
    return st[-1].center().x - st[0].center().x + 2 * (0.105 + STRAP_S + STRAP_W)


def row(ly, name, devices, outer, outer_h=1.0, gate_h=1.0, gate_ohm=None):
    """A cell with `devices` side by side, left to right, in one ptap ring; `outer` ('s' or 'd')
    is the terminal on the outer bus. Every finger's gate is contacted at both ends: a poly bar
    with contacts below the fingers and one above, their Metal1 bars joined by a Metal1 strap at
    each end of the device (the RF model's ngcon = 2). The bar below is the gate bus: Metal1 and
    Metal2, or, for a device with stacks['g'], gate_h tall and filled with vias up to that metal:
    with gate_ohm, taller where needed (0.5 um steps) so that its cuts count gate_ohm or less.
    Every source and drain strip carries a full column of Via1 (and Via2 to Metal3 for the outer
    terminal) to a 0.2 um strip up to its bus: the inner bus on Metal2, the outer bus on Metal3
    (outer_h tall, filled up to stacks[outer] where given).
    Returns the cell and {(device, terminal): (metal, box)} in its own coordinates, with
    ('ring', 'box') and ('ring', 'bottom') for the ring; each device's strips ({terminal: [Metal1
    boxes]}) and cuts ({terminal: {cut layer: count}}) stay on the Device."""
    cell = ly.create_cell(name)
    add = lambda metal, box: cell.shapes(P.layer(ly, metal)).insert(box)
    wf_row = max(d.wf for d in devices)
    for d in devices:   # the PCells in the row's order; a gate bus's height
        width = bus_width(ly, d)
        if gate_ohm is not None and "g" in d.stacks:
            while fill_ohm(db.DBox(0.0, 0.0, width, gate_h), "Metal1", d.stacks["g"]) > gate_ohm:
                gate_h += 0.5
    gate_y = (-0.25 - gate_h, -0.25)
    inner_y = (wf_row + 1.0, wf_row + 2.0)
    outer_y = (inner_y[1] + 0.45, inner_y[1] + 0.45 + outer_h)
    x = 0.0
    for d in devices:
        m = P.pcell(ly, "nmos", w=s(d.wf * d.ng), l=s(d.l), ng=str(d.ng))
        P.place(cell, m, x, 0.0)
        strips = [b.moved(x, 0) for b in boxes(m, ly, "Metal1")]
        polys = [b.moved(x, 0) for b in boxes(m, ly, "GatPoly")]
        x = strips[-1].right + 0.07 + GAP
        if d.dummy:  # gate, source and drain tied on Metal1 above the Activ, then to the ring
            for p in polys:
                P.box(cell, ly, "GatPoly", p.left, p.top, p.right, d.wf + 0.35)
                stack(cell, ly, p.center().x, d.wf + 0.5, "GatPoly", "Metal1", 1, 1)
            for st in strips:
                P.box(cell, ly, "Metal1", st.left, st.top, st.right, d.wf + 0.7)
            d.tie = db.DBox(strips[0].left, d.wf + 0.3, strips[-1].right, d.wf + 0.7)
            add("Metal1", d.tie)
            continue
        # gate: a contacted poly bar at each end of the fingers; their Metal1 bars and the two
        # straps beside the outer strips make a frame (the straps clear the strips' Via1 Metal1)
        g0, g1 = polys[0].left, polys[-1].right
        nc = max(1, int((g1 - g0 + 0.04) // 0.34))
        x_l = strips[0].center().x - 0.105 - STRAP_S - STRAP_W
        x_r = strips[-1].center().x + 0.105 + STRAP_S + STRAP_W
        top_bar = db.DBox(x_l, d.wf + 0.25, x_r, d.wf + 0.75)
        for y0 in (-0.48, d.wf + 0.18):
            P.box(cell, ly, "GatPoly", g0, y0, g1, y0 + 0.3)
            stack(cell, ly, (g0 + g1) / 2, y0 + 0.15, "GatPoly", "Metal1", nc, 1)
        add("Metal1", top_bar)
        for xs in (x_l, x_r - STRAP_W):
            add("Metal1", db.DBox(xs, gate_y[1], xs + STRAP_W, top_bar.top))
        if "g" in d.stacks:
            gate = db.DBox(x_l, gate_y[0], x_r, gate_y[1])
            d.cuts["g"] = P.fill(cell, ly, gate, "Metal1", d.stacks["g"])
            d.boxes["g"] = (d.stacks["g"], gate)
        else:
            gate = db.DBox(x_l, -1.25, x_r, gate_y[1])
            add("Metal1", gate)
            add("Metal2", gate)
            nv = max(1, int((gate.width() + 0.12) // 0.41))
            stack(cell, ly, gate.center().x, gate.center().y, "Metal1", "Metal2", nv, 2)
            d.boxes["g"] = ("Metal2", gate)
        d.gate_m1 = gate
        if d.diode:
            for st in strips[1::2]:
                P.box(cell, ly, "Metal1", st.left, gate_y[1], st.right, st.bottom)
        # source (even strips) and drain (odd strips): a Via1 column the strip's length, and a
        # Via2 column over it for the outer terminal; a 0.2 um strip up to the bus
        rows_v = P.fit(d.wf, 0.19, 0.22, 0.05)
        vy = d.wf / 2
        pad_top = vy + (rows_v * 0.41 - 0.22) / 2 + 0.05
        for term, picked in (("s", strips[0::2]), ("d", strips[1::2])):
            if term == "d" and d.diode:
                continue
            metal, by = ("Metal3", outer_y) if term == outer else ("Metal2", inner_y)
            for st in picked:
                cx = st.center().x
                stack(cell, ly, cx, vy, "Metal1", metal, 1, rows_v)
                P.box(cell, ly, metal, cx - 0.1, vy, cx + 0.1, by[1])
                if metal == "Metal3":  # its Metal2 landing pad at least 0.75 um long (M2.d),
                    # clear of the gate bus's Metal2 on a short finger
                    y0 = max(pad_top - 0.75, gate_y[1] + 0.25)
                    P.box(cell, ly, "Metal2", cx - 0.1, y0, cx + 0.1, y0 + 0.75)
                if st.width() * st.height() < 0.12:   # a short finger's strip: Metal1 to M1.d's
                    # least area, 0.18 um from the gate bars either side (M1.b)
                    P.box(cell, ly, "Metal1", st.left, gate_y[1] + 0.18, st.right, d.wf + 0.07)
            d.strips[term] = picked
            d.cuts.setdefault(term, {})["Via1"] = rows_v * len(picked)
            if metal == "Metal3":
                d.cuts[term]["Via2"] = rows_v * len(picked)
            bus = db.DBox(picked[0].center().x - 0.1, by[0], picked[-1].center().x + 0.1, by[1])
            if term in d.stacks:
                bus = db.DBox(x_l, by[0], x_r, by[1])
                d.cuts[term].update(P.fill(cell, ly, bus, metal, d.stacks[term]))
                metal = d.stacks[term]
            add(metal, bus)
            d.boxes[term] = (metal, bus)
    # the ring: four ptap1 bars, Metal1 and pSD closed over the corners (pSD.b)
    x_lo, x_hi = -RING_GAP, x - GAP + RING_GAP
    y_lo, y_hi = gate_y[0] - RING_GAP, outer_y[1] + RING_GAP
    ring = db.DBox(x_lo - RING_W, y_lo - RING_W, x_hi + RING_W, y_hi + RING_W)
    bars = [db.DBox(ring.left, ring.bottom, ring.right, y_lo),
            db.DBox(ring.left, y_hi, ring.right, ring.top),
            db.DBox(ring.left, y_lo + 0.3, x_lo, y_hi - 0.3),
            db.DBox(x_hi, y_lo + 0.3, ring.right, y_hi - 0.3)]
    for b in bars:
        P.place(cell, P.pcell(ly, "ptap1", w=s(b.width()), l=s(b.height())), b.left, b.bottom)
        add("Metal1", b)
    for b in bars[2:]:
        add("Metal1", db.DBox(b.left, ring.bottom, b.right, ring.top))
        add("pSD", db.DBox(b.left - 0.03, ring.bottom, b.right + 0.03, ring.top))
    out = {("ring", "box"): ("Metal1", ring), ("ring", "bottom"): ("Metal1", bars[0])}
    # dummies' ties to the ring's sides; exits; straps to the ring; joined gates
    for i, d in enumerate(devices):
        if d.dummy:
            side = bars[2] if i == 0 else bars[3]
            xs = side.center().x
            t = d.tie
            add("Metal1", db.DBox(min(xs, t.left), t.bottom, max(xs, t.right), t.top))
            continue
        for term, way in d.exits.items():
            metal, b = d.boxes[term]
            if not isinstance(way, str):
                (way, to), c = way, b.center()
                stack(cell, ly, c.x, c.y, metal, to, 1, 2)
                metal, b = to, db.DBox(c.x - 0.3, c.y - 0.3, c.x + 0.3, c.y + 0.3)
            b = {"left": db.DBox(ring.left - 1.0, b.bottom, b.right, b.top),
                 "right": db.DBox(b.left, b.bottom, ring.right + 1.0, b.top),
                 "up": db.DBox(b.left, b.bottom, b.right, ring.top + 1.0)}[way]
            add(metal, b)
            d.boxes[term] = (metal, b)
        for term in d.to_ring:
            metal, b = d.boxes[term]
            side = bars[3] if b.right > bars[3].left else bars[2]
            stack(cell, ly, side.center().x, b.center().y, "Metal1", metal, 1, 2)
            if METALS.index(metal) > METALS.index("Metal2"):   # the stack's Metal2 to M2.d's area
                c = db.DPoint(side.center().x, b.center().y)
                add("Metal2", db.DBox(c.x - 0.1, c.y - 0.4, c.x + 0.1, c.y + 0.4))
        if d.join_gate:
            a, b = d.boxes["g"][1], devices[i + 1].boxes["g"][1]
            add("Metal2", db.DBox(a.right, a.bottom, b.left, a.top))
        out.update({(d.name, term): mb for term, mb in d.boxes.items()})
        out[(d.name, "gate_m1")] = ("Metal1", d.gate_m1)
        out.update({(d.name, term, k): ("Metal1", b) for term, picked in d.strips.items()
                    for k, b in enumerate(picked)})
    return cell, out


def place_row(top, cell, terms, trans):
    """Place a row cell; its terminal boxes in the top cell's coordinates."""
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return {k: trans * b for k, (_, b) in terms.items()}


# --- ESD clamps ---------------------------------------------------------------------------------
# The secondary clamps XCL1 to XCL5 pass the edge of a strike that CIN or COUT hands on: about
# 40 mA at G1 and 130 mA at D2 for the HBM's 2 ns rise in the 2.45 GHz core (circuits/
# pohreu_core.spice, benches/esd.sp). That current is the pad's voltage edge through the coupling
# MIM, so a core's strike is taken as its MIM's area times the 2.45 GHz core's current a um2
# (ESD_MA_UM2: 40 mA through CIN's 1600 um2, 130 mA through COUT's 5625 um2), a scaling, not a
# run of that core's own. The tech LEF gives average-current (electromigration) figures only
# (layout.pohreu_pad: 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1, 10 mA a TopVia2; 1 mA/um of
# Metal1, 2 of Metal2 to Metal5). A pulse heats a conductor instead: the kit's own 2 kV diode takes
# its 1.33 A HBM peak (150 ns) through cuts that the LEF rates at 28.8 mA, 46 times over; for 2 ns
# the same heating allows sqrt(150 / 2), 8.7 times, more current again. The clamps' wiring is
# counted at ESD_TIMES_LEF times the LEF's figures, under a quarter of the kit cell's own ratio
# before that credit: 10 cuts a Via level and 2 um of Metal2 to Metal5 for G1's 40 mA; 33 cuts,
# 10 TopVia1 and 6.5 um for D2's 130 mA. The script fails when a level falls short
# (pohreu_pad.budget). Inside a clamp each strip's share (8 mA at G1, 13 mA at D2 in the 2.45 GHz
# core) runs in the finger itself: the kit's 0.16 um Metal1 strip over half its length, then a
# 0.2 um Metal2 column, 25 and 20 times the LEF at G1, 41 and 33 at D2: within the kit cell's own
# ratio, not the wiring's 10.
ESD_MA_UM2 = {"G1": ("XCIN", 40.0 / 1600.0), "D2": ("XCOUT", 130.0 / 5625.0)}
ESD_TIMES_LEF = 10.0


def esd_ma(nl):
    """{net: the strike's current into its clamps (mA)}: the coupling MIM's area times
    ESD_MA_UM2."""
    return {net: um(nl[name].params["w"]) * um(nl[name].params["l"]) * ma
            for net, (name, ma) in ESD_MA_UM2.items()}


def esd_need(ma):
    """A level's least current by the LEF's figures (mA) on the path of a strike of `ma` mA."""
    return {"cut": ma / ESD_TIMES_LEF, "metal": ma / ESD_TIMES_LEF}


def clamp(cell, ly, inst, x, y, up, gate, y_up, y_down):
    """Clamp `inst` (the kit's nmos or pmos PCell, its w, l and ng) with its Activ's lower-left
    corner at (x, y), fingers upright. The strips named by `up` ('odd' or 'even', counted from
    0 at the left) carry a Via1 column over their upper half and run up on Metal2 to y_up, the
    others a column over their lower half and run down to y_down: the two terminals' Metal2 are
    never side by side (a whole column on every strip added 12 fF at G1 by Magic). gate = (end,
    join): a contacted poly bar across the fingers at end 'top' or 'bottom' with a Metal1 bar,
    joined on Metal1 to the strips that run 'up' or 'down' (a diode or a grounded gate), or to
    none (join None).
    Returns {'activ': box, 'bar': Metal1 box, 'up' / 'down': [Metal1 strips], 'via1': {'up': n,
    'down': n}}."""
    ng = int(inst.params["ng"])
    wf, l = um(inst.params["w"]) / ng, um(inst.params["l"])
    kind = "pmos" if "pmos" in inst.model else "nmos"
    m = P.pcell(ly, kind, w=s(wf * ng), l=s(l), ng=str(ng))
    P.place(cell, m, x, y)
    merged = lambda name: sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(
        m.begin_shapes_rec(P.layer(ly, name))).merged().each()), key=lambda b: b.left)
    activ = max(merged("Activ"), key=lambda b: b.area()).moved(x, y)
    strips = [b.moved(x, y) for b in merged("Metal1")]
    polys = [b.moved(x, y) for b in merged("GatPoly")]
    if len(strips) != ng + 1 or len(polys) != ng:
        raise RuntimeError(f"{inst.name}: {len(strips)} strips and {len(polys)} gates drawn")
    odd, even = strips[1::2], strips[0::2]
    out = {"activ": activ, "up": odd if up == "odd" else even,
           "down": even if up == "odd" else odd}
    end, join = gate
    g0, g1 = polys[0].left, polys[-1].right
    y0 = y - 0.48 if end == "bottom" else y + wf + 0.18
    P.box(cell, ly, "GatPoly", g0, y0, g1, y0 + 0.3)
    stack(cell, ly, (g0 + g1) / 2, y0 + 0.15, "GatPoly", "Metal1",
          max(1, int((g1 - g0 + 0.04) // 0.34)), 1)
    bar = (db.DBox(strips[0].left, y - 0.75, strips[-1].right, y - 0.25) if end == "bottom" else
           db.DBox(strips[0].left, y + wf + 0.25, strips[-1].right, y + wf + 0.75))
    P.box(cell, ly, "Metal1", *corners(bar))
    out["bar"] = bar
    if join:
        for st in out[join]:
            P.box(cell, ly, "Metal1", st.left, min(st.bottom, bar.top), st.right,
                  max(st.top, bar.bottom))
    rows_v = P.fit(wf / 2, 0.19, 0.22, 0.05)
    for way, to in (("up", y_up), ("down", y_down)):
        vy = y + wf * (0.75 if way == "up" else 0.25)
        for st in out[way]:
            cx = st.center().x
            stack(cell, ly, cx, vy, "Metal1", "Metal2", 1, rows_v)
            P.box(cell, ly, "Metal2", cx - 0.1, min(vy, to), cx + 0.1, max(vy, to))
    out["via1"] = {way: rows_v * len(out[way]) for way in ("up", "down")}
    return out


def activ_w(ly, inst):
    """The width of a clamp's Activ as the kit's PCell draws it (um)."""
    ng = int(inst.params["ng"])
    kind = "pmos" if "pmos" in inst.model else "nmos"
    m = P.pcell(ly, kind, w=s(um(inst.params["w"])), l=s(um(inst.params["l"])), ng=str(ng))
    activ = db.Region(m.begin_shapes_rec(P.layer(ly, "Activ"))).merged()
    return activ.bbox().to_dtype(ly.dbu).width()


def tie(cell, ly, kind, box):
    """The kit's ntap1 or ptap1 over `box` (its Activ, um)."""
    P.place(cell, P.pcell(ly, kind, w=s(box.width()), l=s(box.height())), box.left, box.bottom)


# --- the core -----------------------------------------------------------------------------------

def draw(ly, bias_module=None, cell="pohreu_core"):
    """Draw `cell` (pohreu_core or pohreu5_core, from circuits/CELL.spice) into `ly`; returns its
    cell and the current paths ({name: (a, b, dc)},
    each end a list of (metal, x, y) probe points). `bias_module` (default layout.pohreu_bias)
    draws the bias block: draw(ly) -> (cell, {net: (metal, box on its edge)}), at most 150 x 120
    um; its bottom pins (VDD, VSS, EN) on Metal2 to Metal4, as they run down across the rails."""
    if bias_module is None:
        from layout import pohreu_bias as bias_module
    nl = netlist.core(cell)
    top = ly.create_cell(cell)
    stem = cell[:-len("_core")] if cell.endswith("_core") else cell   # the row cells' prefix

    def B(metal, x1, y1, x2, y2):
        P.box(top, ly, metal, x1, y1, x2, y2)

    def W(metal, points, width=0.6):
        wire(top, ly, metal, points, width)

    def mos(name, **kw):
        i = nl[name]
        ng = int(i.params.get("ng", 1))
        return Device(name.split(".")[-1], um(i.params["w"]) / ng, um(i.params["l"]), ng, **kw)

    def dummy(like):
        return Device("dummy", like.wf, like.l, 1, dummy=True)

    # ---- the top band, left to right: CIN at the IN edge, CM, M1's row, CC, M2's row, CB1, CB2,
    # each placed from the one before it, so that a size moves only what lies right of it. The
    # cmim variants are made first, in the order that the drawing has always made them
    for name in ("XCIN", "XCM", "XCC"):
        P.pcell(ly, "cmim", w=s(um(nl[name].params["w"])), l=s(um(nl[name].params["l"])))
    sides = lambda name: (um(nl[name].params["w"]), um(nl[name].params["l"]))
    # CM's bottom edge is fixed under M1's gate bus; CIN hangs from near the top edge, or is
    # centred on CM's middle where it would not reach it (CIN's TopMetal1 strap at CM's middle)
    cm_y = TOP - 37.5
    cmy = cm_y + sides("XCM")[1] / 2
    cin_y = TOP - 10.0 - sides("XCIN")[1]
    if cin_y > cmy - 3.0:
        cin_y = cmy - sides("XCIN")[1] / 2
    cin = mim(top, ly, nl["XCIN"], 1.2, cin_y)
    cm = mim(top, ly, nl["XCM"], cin["mim"].right + 4.8, cm_y)
    # the bias block's top pins (VB1, VB2, TR) rise on Metal4 to their tracks, as do the feeds of
    # XCV1 and XCV2 (see below): the corridors that carry VB1, TR and VB2 up keep RISER_GAP from
    # those x (the block drawn once in a scratch layout for its pins)
    scratch = P.new_layout()
    b0, pins0 = bias_module.draw(scratch)
    shift = BIAS_ORIGIN[0] - b0.dbbox().left
    risers = [pins0[n][1].center().x + shift for n in ("VB1", "VB2", "TR")]
    risers += [max(risers[:2]) + 3.0, max(risers[:2]) + 8.0]

    def clear(x, *offsets):
        """The least x' >= x with x' + each offset RISER_GAP or more from every riser."""
        while True:
            bad = [r - o + RISER_GAP for o in offsets or (0.0,) for r in risers
                   if abs(x + o - r) < RISER_GAP]
            if not bad:
                return x
            x = max(bad)

    # the ESD clamps at G1 go between CM's SRC strap and M1's ring (see below): their Activ widths
    xcl = {k: nl[k] for k in ("XCL1", "XCL2", "XCL3", "XCL4", "XCL5")}
    wf = {k: um(i.params["w"]) / int(i.params["ng"]) for k, i in xcl.items()}
    aw = {k: activ_w(ly, i) for k, i in xcl.items()}

    # ---- M1's row: gate bus below (filled up to TopMetal1), source on the inner bus, drain (TANK)
    # on the outer one, filled up to TopMetal2. Where that drain path would count more than
    # SWAP_OHM (its strips' two cut levels, Via1 and Via2 on every strip of the outer terminal,
    # and the outer bus's arrays: a narrow M1) and the source's strips count less, the two change
    # places: the drain on the inner bus (Via1 alone), out over the ring's top bar on Metal2 into a
    # pad filled up to TopMetal2 (see TANK), the source on the outer bus filled up to Metal5, its
    # pad's arrays beside the bus's (see SRC). The row starts 13 um right of CM
    # (the SRC pad between), or further where the clamps at G1 need it: XCL1 (over XCL2) and XCL3
    # side by side, 3.7 um right of CM's SRC strap (6.6 um wide) and 0.7 um left of the ring
    m1 = mos("XM1")
    width = bus_width(ly, dummy(m1), m1)   # the PCells made in the row's order
    per_strip = P.fit(m1.wf, 0.19, 0.22, 0.05)
    two = lambda strips: (LEF["Via1"][0] + LEF["Via2"][0]) / (strips * per_strip)
    drain, source = two((m1.ng + 1) // 2), two(m1.ng // 2 + 1)
    outer_fill = fill_ohm(db.DBox(0.0, 0.0, width, 4.0), "Metal3", "TopMetal2")
    swap = drain + outer_fill > SWAP_OHM and source < drain
    outer1 = "s" if swap else "d"
    m1 = mos("XM1", exits=dict({"g": "left", "s": "left"}, **({"d": "up"} if swap else {})),
             stacks={"g": "TopMetal1", outer1: "Metal5" if swap else "TopMetal2"})
    m1r = mos("XM1R", exits={"g": "right", "s": "right", "d": "right"}, to_ring=("s",))
    row1 = row(ly, f"{stem}_m1_row", [dummy(m1), m1, m1r, dummy(m1)], outer=outer1, outer_h=4.0,
               gate_h=3.5, gate_ohm=GATE_OHM)
    ring_left = row1[1][("ring", "box")][1].left          # the ring's left edge, in the row's frame
    clamps_w = max(aw["XCL1"] + 0.7 + aw["XCL3"], aw["XCL2"]) + 0.7
    x_m1 = max(cm["mim"].right + 13.0, cm["m5"].left + 6.6 + 3.7 + clamps_w - ring_left)
    ring_right = row1[1][("ring", "box")][1].right
    x_m1 = clear(x_m1 + ring_right + 2.5) - ring_right - 2.5    # VB1's corridor (see below)
    r1 = place_row(top, *row1, db.DCplxTrans(x_m1, M1_ROW_Y))
    ring1 = r1[("ring", "box")]

    # ---- M2's row turned upright: gate bus left (to CC), drain inner, source outer (TAP, to CB1);
    # M2R and MD at the top end, M2's drain leaves at the bottom end. Its top end sits at
    # TOP - 29, or lower where the row is short: D2's pad (the bottom end) then sits D2_UNDER_CB
    # under CB1's bottom plate, so that D2's TopMetal2 strap to COUT and its clamps pass under CB
    x_cc = ring1.right + 8.0
    m2r = mos("XM2R", exits={"g": "left", "d": "left", "s": "left"}, join_gate=True)
    md = mos("XMD", diode=True, exits={"s": ("left", "Metal4")})
    m2 = mos("XM2", exits={"d": "right"}, stacks={"g": "TopMetal1", "s": "TopMetal1"})
    row2 = row(ly, f"{stem}_m2_row", [dummy(m2), m2r, md, m2, dummy(m2)], outer="s", outer_h=3.0,
               gate_h=2.5, gate_ohm=GATE_OHM)
    cb_y = [TOP - 4.4 - sides(n)[1] for n in ("XCB1", "XCB2")]
    # its ring 0.85 um right of CC's plate (x grows with the gate bus, below the row in its frame)
    x2 = x_cc + sides("XCC")[0] + 0.85 - row2[1][("ring", "box")][1].bottom
    ring2_right = row2[1][("ring", "box")][1].top   # in the row's frame: its right edge turned
    x2 = clear(x2 + ring2_right, 1.7, 3.7) - ring2_right   # TR's and VB2's corridors (see below)
    d2_top = (db.DCplxTrans(1.0, 270, False, x2, TOP - 29.0) * row2[1][("XM2", "d")][1]).bottom \
        + D2_PAD[1]
    drop = max(0.0, round(d2_top - (cb_y[0] - 0.6 - D2_UNDER_CB), 3))
    r2 = place_row(top, *row2, db.DCplxTrans(1.0, 270, False, x2, TOP - 29.0 - drop))
    ring2 = r2[("ring", "box")]
    # CC: its top 1 um under M2's row's top end (TANK's strap passes over it), or centred on M2's
    # gate bus where its top plate would meet less than 4 um of the bus
    g2 = r2[("XM2", "g")]
    cc_top = TOP - 30.0 - drop
    l_cc = sides("XCC")[1]
    if min(g2.top, cc_top - 1.0) - max(g2.bottom, cc_top - l_cc + 1.0) < 4.0:
        cc_top = g2.center().y + l_cc / 2
    cc = mim(top, ly, nl["XCC"], x_cc, cc_top - l_cc)
    cb = [mim(top, ly, nl["XCB1"], ring2.right + 7.2, cb_y[0])]
    cb.append(mim(top, ly, nl["XCB2"], cb[0]["mim"].right + 3.2, cb_y[1]))
    # COUT at the RFOUT edge, its top 8.33 um under D2's pad top (the strap reaches it from above)
    # and no higher than TOP - 75; CDEC1 and CDEC2 at the bottom right, 26.8 um apart
    w_out, l_out = sides("XCOUT")
    y_out = min(TOP - 75.0, d2_top - drop - 8.33) - l_out
    cout = mim(top, ly, nl["XCOUT"], WIDTH - 0.6 - w_out, y_out)
    x_cdec2 = WIDTH - 0.6 - sides("XCDEC2")[0]
    cdec = [mim(top, ly, nl["XCDEC1"], x_cdec2 - 26.8 - sides("XCDEC1")[0], 12.0),
            mim(top, ly, nl["XCDEC2"], x_cdec2, 12.0)]
    if cb[1]["m5"].right > WIDTH:
        raise ValueError(f"the top band does not fit in {WIDTH:g} um: CB2 ends at "
                         f"x = {cb[1]['m5'].right:.1f} um")

    # ---- the bias block, bottom left above the rails -------------------------------------------
    bias, pins = bias_module.draw(ly)
    bb = bias.dbbox()
    if bb.width() > BIAS_MAX[0] + 1e-6 or bb.height() > BIAS_MAX[1] + 1e-6:
        raise ValueError(f"the bias block is {bb.width():.1f} x {bb.height():.1f} um, "
                         f"over {BIAS_MAX}")
    tb = db.DCplxTrans(BIAS_ORIGIN[0] - bb.left, BIAS_ORIGIN[1] - bb.bottom)
    top.insert(db.DCellInstArray(bias.cell_index(), tb))
    pin = {net: (metal, tb * box) for net, (metal, box) in pins.items()}

    # ---- IN on CIN's bottom plate; G1: the top plates of CIN and CM on TopMetal1 straight onto
    # M1's gate bus; RB1 below the ring, on the bus's Metal2
    half = min(10.0, cin["m5"].height() / 2)            # the port, 20 um of CIN's plate at most
    P.port(top, ly, "Metal5", 0.0, cin["mim"].center().y - half, 2.0, cin["mim"].center().y + half,
           "IN")
    g1 = r1[("XM1", "g")]
    B("TopMetal1", cm["mim"].right - 1.0, g1.bottom, g1.left + 1.0, g1.top)
    cmy = cm["mim"].center().y
    # CIN's strap across CM's plate to G1's (a small plate's TopMetal1 leaves no notch: TM1.b)
    hl = min(2.0, cm["mim"].height() / 2)
    B("TopMetal1", cin["mim"].right - 1.0, cmy - hl, cm["mim"].right - 1.0, cmy + hl)
    g1_m1 = r1[("XM1", "gate_m1")]
    x = g1_m1.left + 2.0
    rb1 = resistor(top, ly, "rhigh", nl["XRB1"], (x, ring1.bottom - 1.5), pad=1)
    stack(top, ly, x, ring1.bottom - 1.5, "Metal1", "Metal2", 1, 1)
    B("Metal2", x - 0.15, ring1.bottom - 1.5, x + 0.15, g1_m1.bottom + 0.3)

    # ---- SRC: M1's source bus out to a pad between CM and the ring; the pad's via array from
    # Metal2 to Metal5 joins it to CM's bottom plate, whose strap runs down to the port (at
    # TOP - 60, or 2.4 um under CIN's bottom plate where CIN reaches lower). A CM whose plate ends
    # under the pad's middle gets a Metal5 plate over it from the pad down to the strap
    src = r1[("XM1", "s")]
    pad = db.DBox(cm["m5"].right + 0.5, src.center().y - 5.0, ring1.left - 1.5,
                  src.center().y + 5.0)
    # the source's bus metal out to the pad; on the outer bus (swap) Metal3 and Metal4 as well, so
    # that the pad's cut arrays join the bus's in parallel
    metal = row1[1][("XM1", "s")][0]
    B(metal, pad.right - 0.5, src.bottom, src.left + 0.5, src.top)
    if swap:
        for m in ("Metal3", "Metal4"):
            B(m, pad.right - 0.5, src.bottom, src.right, src.top)
    B("Metal5", cm["m5"].right - 0.5, pad.bottom, pad.left + 0.5, pad.top)
    P.fill(top, ly, pad, "Metal2", "Metal5")
    if cm["m5"].top < pad.center().y:
        B("Metal5", cm["m5"].left, cm["m5"].bottom, pad.left + 0.5, pad.top)
    src_y = min(TOP - 60.0, cin["m5"].bottom - 9.4)
    B("Metal5", cm["m5"].left, src_y, cm["m5"].left + 6.6, cm["m5"].bottom)
    src_port = db.DBox(0.0, src_y, cm["m5"].left + 6.6, src_y + 7.0)
    P.port(top, ly, "Metal5", *corners(src_port), "SRC")

    # ---- TANK: M1's drain bus (filled to TopMetal2) up to the port; CC's bottom plate, CT's top
    # plate and RT beside it on TopMetal2. CT hangs 4 um under the top edge, RT 3.5 um under CT's
    # bottom plate and no lower than RT_FLOOR (clear of VB1's and TAPR's wires at TOP - 21 and
    # TOP - 23): a taller CT lifts the top edge (top_y) above TOP, and the TANK and TAP ports with
    # it. With the drain on the inner bus (swap), TANK is a pad over the ring's top bar, on the
    # drain's Metal2 exit, filled up to TopMetal2 and tall enough that its cuts count PAD_OHM or
    # less; CC's strap leaves it 2.5 um tall at its foot, RT's TopMetal2 2 um (TM2.b) over that
    # strap, and
    # CT and RT right of the pad
    tank = r1[("XM1", "d")]
    rt_floor = RT_FLOOR
    if swap:
        h = 2.5
        w = max(tank.width(), 4.0)
        while fill_ohm(db.DBox(0.0, 0.0, w, h), "Metal2", "TopMetal2") > PAD_OHM:
            h += 0.5
        tank = db.DBox(tank.left, ring1.top + 0.4, tank.left + w, ring1.top + 0.4 + h)
        P.fill(top, ly, tank, "Metal2", "TopMetal2")
        band = (tank.bottom, tank.bottom + 2.5)
        rt_floor = max(RT_FLOOR, band[1] + 2.0 + 1.05)
    else:
        band = (tank.bottom, tank.top)
    l_ct = sides("XCT")[1]
    ct_top = max(TOP - 4.0, rt_floor + 3.5 + 0.6 + l_ct)
    top_y = max(TOP, ct_top + 4.0, cin["mim"].top + 10.0, cm["m5"].top + 4.0)
    tank_port = db.DBox(tank.left, tank.bottom, tank.left + 4.0, top_y)
    P.port(top, ly, "TopMetal2", *corners(tank_port), "TANK")
    cc_tank = db.DBox(cc["mim"].left, band[0], cc["mim"].left + 4.0, band[1])
    B("TopMetal2", tank.right - 1.0, band[0], cc_tank.right, band[1])
    B("Metal5", cc_tank.left, cc["m5"].top - 0.1, cc_tank.right, cc_tank.top)
    P.fill(top, ly, cc_tank, "Metal5", "TopMetal2")
    x_t = tank.right if swap else tank_port.right    # CT and RT right of this
    ct = mim(top, ly, nl["XCT"], x_t + 4.0, ct_top - l_ct)
    cty = ct["mim"].center().y
    if ct["m5"].right > cb[0]["m5"].left - 4.0:
        raise ValueError(f"CT ({l_ct:g} um) does not fit between the TANK port and CB1: its plate "
                         f"ends at x = {ct['m5'].right:.1f} um")
    B("TopMetal2", tank_port.left, cty - 1.5, ct["mim"].right - 1.0, cty + 1.5)
    tv2(top, ly, ct["mim"].enlarged(-0.5, -0.5))
    rt_y = ct["m5"].bottom - 3.5
    # (RT's via stack 3 um right of the pad: its TopMetal1 1.64 um clear of the pad's, TM1.b)
    rt_tap, rt_tank = resistor(top, ly, "rppd", nl["XRT"], (x_t + (3.0 if swap else 2.5), rt_y),
                               rot=90, pad=1)
    # each head's via stack up to TopMetal2; on a short RT the TAP one moves right on Metal1, so
    # that the two nets' TopMetal2 lines stand 2 um apart (TM2.b)
    x_rtank = rt_tank.center().x
    x_rtap = max(rt_tap.center().x, x_rtank + 4.2)
    if x_rtap > rt_tap.center().x:
        B("Metal1", rt_tap.left, rt_tap.bottom, x_rtap + 0.15, rt_tap.top)
    for x in (x_rtap, x_rtank):
        stack(top, ly, x, rt_y, "Metal1", "TopMetal2")
    B("TopMetal2", tank_port.left, rt_y - 1.0, x_rtank + 1.0, rt_y + 1.0)

    # ---- TAP: M2's source bus (filled to TopMetal1) onto CB1's top plate (CB2's beside it, joined
    # over TOP - 45 to TOP - 25, or over what both plates share); the port on TopVia2 over CB1 from
    # TOP - 38 (or CB1's bottom) up; CT's bottom plate, RT's other end
    tap = r2[("XM2", "s")]
    B("TopMetal1", tap.left, tap.bottom, cb[0]["mim"].left + 1.0, tap.top)
    lo = max(c["mim"].bottom for c in cb) + 1.0
    hi = min(c["mim"].top for c in cb) - 1.0
    if min(hi, TOP - 25.0) - max(lo, TOP - 45.0) >= 4.0:
        lo, hi = max(lo, TOP - 45.0), min(hi, TOP - 25.0)
    B("TopMetal1", cb[0]["mim"].right - 1.0, lo, cb[1]["mim"].left + 1.0, hi)
    xt = cb[0]["mim"].left + 8.0
    yt = max(TOP - 38.0, cb[0]["mim"].bottom + 1.0)
    tap_port = db.DBox(xt, yt, xt + 4.0, top_y)
    tv2(top, ly, db.DBox(xt, yt, xt + 4.0, cb[0]["mim"].top - 1.0))
    P.port(top, ly, "TopMetal2", *corners(tap_port), "TAP")
    B("Metal5", ct["m5"].right - 0.5, cty - 2.5, cb[0]["m5"].left - 1.4, cty + 2.5)
    stack(top, ly, cb[0]["m5"].left - 2.4, cty, "Metal5", "TopMetal2")
    B("TopMetal2", cb[0]["m5"].left - 3.4, cty - 1.0, xt + 4.0, cty + 1.0)
    B("TopMetal2", x_rtap - 1.0, rt_y - 1.0, xt + 4.0, rt_y + 1.0)

    # ---- G2: CC's top plate on TopMetal1 straight onto M2's gate bus; RB2 below the ring ------
    g2 = r2[("XM2", "g")]
    B("TopMetal1", cc["mim"].right - 1.0, max(g2.bottom, cc["mim"].bottom + 1.0), g2.left + 1.0,
      min(g2.top, cc["mim"].top - 1.0))
    g2_m1 = r2[("XM2", "gate_m1")]
    gx = g2_m1.center().x
    rb2_vb2, rb2_g2 = resistor(top, ly, "rhigh", nl["XRB2"], (gx, ring2.bottom - 1.5), pad=1)
    stack(top, ly, gx, ring2.bottom - 1.5, "Metal1", "Metal2", 1, 1)
    B("Metal2", gx - 0.15, ring2.bottom - 1.5, gx + 0.15, g2_m1.bottom + 0.3)

    # ---- D2: M2's drain bus (Metal2) down to a pad filled from Metal1 to TopMetal2 on RM's head:
    # D2 is that pad, where RM's Via1 array, M2's drain bus and COUT's via stack meet. RM's other
    # head reaches down on Metal1 to the VDD pad, filled up to TopMetal2 and the VDD trunk
    d2 = r2[("XM2", "d")]
    dx = d2.center().x
    d2_pad = db.DBox(dx - 3.0, d2.bottom - D2_PAD[0], dx + 3.0, d2.bottom + D2_PAD[1])
    rm_vdd, rm_d2 = resistor(top, ly, "rppd", nl["XRM"], (dx, d2_pad.bottom + 0.15), pad=1)
    P.fill(top, ly, d2_pad, "Metal1", "TopMetal2")
    vdd_pad = db.DBox(dx - 4.0, rm_vdd.bottom - 11.0, dx + 4.0, rm_vdd.bottom - 3.0)
    B("Metal1", rm_vdd.left, vdd_pad.top - 0.5, rm_vdd.right, rm_vdd.top)
    P.fill(top, ly, vdd_pad, "Metal1", "TopMetal2")
    B("TopMetal2", dx - 2.4, RAIL_VDD[0], dx + 2.4, vdd_pad.bottom + 0.5)
    # D2's strap on TopMetal2 to COUT: down a link 28 um wide (or COUT's width less 2 um), 8 um in
    # from COUT's left edge where it fits, into TopVia2 over COUT's top 20 um (or its height)
    xo, yo = cout["mim"].left, cout["mim"].top
    link_w = min(28.0, w_out - 2.0)
    x_link = xo + min(8.0, (w_out - link_w) / 2)
    B("TopMetal2", d2_pad.left, d2_pad.top - 4.8, x_link + min(8.0, link_w), d2_pad.top)
    B("TopMetal2", x_link, max(yo - 20.0, cout["mim"].bottom), x_link + link_w, d2_pad.top)
    tv2(top, ly, db.DBox(x_link + 1.0, max(yo - 19.0, cout["mim"].bottom + 1.0),
                         x_link + link_w - 1.0, yo - 1.0))
    y = cout["mim"].center().y
    half = min(15.0, cout["m5"].height() / 2)
    P.port(top, ly, "Metal5", WIDTH - 2.0, y - half, WIDTH, y + half, "RFOUT")

    # ---- VDD, VSS, EN: the bias block's bottom pins down to the rails and the bottom edge -------
    rail_x = cdec[0]["mim"].right - 12.6       # the VDD rail's end, over CDEC1, and its link up
    for net, y in (("VSS", 3.0), ("VDD", 9.0), ("EN", 0.0)):
        metal, pb = pin[net]
        x, x0 = pb.center().x, max(0.0, pb.center().x - 1.5)
        B(metal, pb.left, max(0.0, y - 0.5), pb.right, pb.top)
        if net == "VSS":
            join(top, ly, x, y, metal, "Metal5")
            B("Metal5", x0, RAIL_VSS[0], WIDTH, RAIL_VSS[1])
            vss_port = db.DBox(x0, RAIL_VSS[0], x + 1.5, RAIL_VSS[1])
            P.port(top, ly, "Metal5", *corners(vss_port), "VSS")
        elif net == "VDD":
            join(top, ly, x, y, metal, "TopMetal2")
            B("TopMetal2", x0, RAIL_VDD[0], rail_x, RAIL_VDD[1])
            vdd_port = db.DBox(x0, 0.0, x + 1.5, RAIL_VDD[1])
            P.port(top, ly, "TopMetal2", *corners(vdd_port), "VDD")
        else:
            P.port(top, ly, metal, pb.left, 0.0, pb.right, 1.0, "EN")
    # VDD over CDEC1 and CDEC2 (TopVia2 onto their top plates), to the rail and to RM's trunk:
    # a band from y 25 to 45, or over what both plates share
    lo = max(c["mim"].bottom for c in cdec) + 1.0
    hi = min(c["mim"].top for c in cdec) - 1.0
    if min(hi, 45.0) - max(lo, 25.0) >= 4.0:
        lo, hi = max(lo, 25.0), min(hi, 45.0)
    B("TopMetal2", dx - 2.4, lo, WIDTH - 2.0, hi)
    for c in cdec:
        tv2(top, ly, db.DBox(c["mim"].left + 2.0, lo + 1.0, c["mim"].right - 2.0, hi - 1.0))
    B("TopMetal2", rail_x - 6.0, RAIL_VDD[0], rail_x, hi)
    # VSS: CDEC's bottom plates on the rail, a trunk up to CB's, M2's ring to CB1's
    for c in cdec:
        B("Metal5", c["m5"].left + 2.0, RAIL_VSS[1] - 0.1, c["m5"].right - 2.0,
          c["m5"].bottom + 0.1)
    # (the trunk 6 um wide from CDEC1's right edge up to the CB plate over it, or, where no CB
    # plate is over that, the right-most 6 um that a CDEC plate and a CB plate share)
    # (clear of COUT's bottom plate, RFOUT, which lies between them on the right)
    x_trunk, under = cdec[0]["m5"].right - 0.2, cdec[0]
    x_max = cout["m5"].left - 0.6 - 6.0
    over = [c for c in cb[::-1] if c["m5"].left <= x_trunk <= x_max
            and x_trunk + 6.0 <= c["m5"].right]
    if not over:
        shared = [(min(d["m5"].right, c["m5"].right, x_max + 6.2) - 6.2, d, c)
                  for d in cdec for c in cb
                  if min(d["m5"].right, c["m5"].right, x_max + 6.2)
                  - max(d["m5"].left, c["m5"].left) >= 6.4]
        if not shared:
            raise ValueError("no CB plate over a CDEC plate for the VSS trunk between them")
        x_trunk, under, c = max(shared, key=lambda k: k[0])
        over = [c]
    trunk = db.DBox(x_trunk, under["m5"].top - 1.0, x_trunk + 6.0, over[0]["m5"].bottom + 1.0)
    B("Metal5", *corners(trunk))
    lo = max(c["m5"].bottom for c in cb) + 1.0
    hi = min(c["m5"].top for c in cb) - 1.0
    if min(hi, TOP - 10.0) - max(lo, TOP - 55.0) >= 4.0:
        lo, hi = max(lo, TOP - 55.0), min(hi, TOP - 10.0)
    B("Metal5", cb[0]["m5"].right - 1.0, lo, cb[1]["m5"].left + 1.0, hi)
    x_r, y_r = ring2.right - 0.4, cb[0]["m5"].bottom + 3.0
    stack(top, ly, x_r, y_r, "Metal1", "Metal5")
    B("Metal5", x_r - 0.35, y_r - 1.0, cb[0]["m5"].left + 1.0, y_r + 1.0)
    # M1's ring: its own strap on Metal5 from the ring's bottom bar, left below SRC and down the
    # left edge to the VSS port (no return current of the output shares it)
    r1_bottom = r1[("ring", "bottom")]
    strap = db.DBox(ring1.left, r1_bottom.bottom, ring1.left + 3.0, r1_bottom.top)
    P.fill(top, ly, strap, "Metal1", "Metal5")
    y_s = src_port.bottom - 14.0
    B("Metal5", strap.left, y_s, strap.right, strap.top)
    B("Metal5", 0.0, y_s, strap.right, y_s + 6.0)
    B("Metal5", 0.0, 0.0, 6.0, y_s + 6.0)

    # ---- VB1, VB2, TR from the bias block's top pins; TAPR between M1R and M2R ----------------
    # Metal3 runs across and Metal4 up: VB1 in a corridor between M1's ring and CC, TR and VB2
    # in one between M2's ring and CB1
    cor = {"VB1": ring1.right + 2.5, "TR": ring2.right + 1.7, "VB2": ring2.right + 3.7}
    y_top = BIAS_ORIGIN[1] + bb.height()
    track = {"VB1": y_top + 3.0, "VB2": y_top + 4.6, "TR": y_top + 6.2}
    end = {"VB1": rb1[0].center().y, "TR": TOP - 26.0, "VB2": TOP - 24.5}
    for net in ("VB1", "VB2", "TR"):
        metal, pb = pin[net]
        x = pb.center().x
        B(metal, pb.left, pb.bottom, pb.right, pb.top + 1.5)
        join(top, ly, x, pb.top + 1.0, metal, "Metal4")
        W("Metal4", [(x, pb.top + 1.0), (x, track[net])])
        stack(top, ly, x, track[net], "Metal3", "Metal4")
        W("Metal3", [(x, track[net]), (cor[net], track[net])])
        stack(top, ly, cor[net], track[net], "Metal3", "Metal4")
        W("Metal4", [(cor[net], track[net]), (cor[net], end[net])])
    vb2_m2r, vb1_m2r, tapr_m2r = (r2[("XM2R", k)] for k in "gds")
    vb1_m1r, tapr_m1r, tr_md = r1[("XM1R", "g")], r1[("XM1R", "d")], r2[("XMD", "s")]
    # VB1: RB1's lower pad, M1R's gate, and over to M2R's drain on Metal2
    x, y = rb1[0].center().x, end["VB1"]
    stack(top, ly, x, y, "Metal1", "Metal2", 1, 1)
    W("Metal2", [(x, y), (cor["VB1"], y)], 0.3)
    stack(top, ly, cor["VB1"], y, "Metal2", "Metal4")
    B("Metal2", vb1_m1r.left, vb1_m1r.bottom, cor["VB1"], vb1_m1r.top)
    W("Metal2", [(cor["VB1"], y), (cor["VB1"], TOP - 21.0), (vb1_m2r.center().x, TOP - 21.0),
                 (vb1_m2r.center().x, vb1_m2r.top - 0.3)], 0.3)
    # TAPR: M1R's drain to M2R's source on Metal3
    x = cor["VB1"] + 2.0
    x0 = tapr_m1r.left
    if row1[1][("XM1R", "d")][0] == "Metal2":   # the inner bus: up to Metal3 at the exit's end,
        x0 = tapr_m1r.right - 0.7                # clear of VB1's Metal2 in its corridor
        join(top, ly, x0 + 0.35, tapr_m1r.center().y, "Metal2", "Metal3")
    B("Metal3", x0, tapr_m1r.bottom, x + 0.3, tapr_m1r.top)
    W("Metal3", [(x, tapr_m1r.center().y), (x, TOP - 23.0), (tapr_m2r.center().x, TOP - 23.0),
                 (tapr_m2r.center().x, tapr_m2r.top - 0.3)])
    # TR: MD's source (Metal4) to its corridor
    x = tr_md.center().x
    W("Metal4", [(x, tr_md.top - 0.3), (x, end["TR"]), (cor["TR"], end["TR"])])
    # VB2: the gate bars of M2R and MD over Metal5 to its corridor; RB2's lower pad
    B("Metal2", vb2_m2r.left, vb2_m2r.bottom, vb2_m2r.right, end["VB2"] + 0.35)
    stack(top, ly, vb2_m2r.center().x, end["VB2"], "Metal2", "Metal5")
    W("Metal5", [(vb2_m2r.center().x, end["VB2"]), (cor["VB2"], end["VB2"])])
    stack(top, ly, cor["VB2"], end["VB2"], "Metal4", "Metal5")
    x, y = rb2_vb2.center().x, rb2_vb2.center().y
    stack(top, ly, x, y, "Metal1", "Metal3")
    W("Metal3", [(x, y), (cor["VB2"], y)])
    stack(top, ly, cor["VB2"], y, "Metal3", "Metal4")

    # ---- XCV1, XCV2 (the bias's 1 pF MIMs on VB1 and VB2) in the empty middle, over no device:
    # bottom plates on M1's ring strap, top plates by TopMetal1 to a via stack on a Metal4 branch
    # of their net's track
    x_v = max(pin[n][1].center().x for n in ("VB1", "VB2")) + 3.0   # clear of the pins' risers
    x_cv = x_v - 2.5 - um(nl["XBIAS.XCV1"].params["w"])
    cv = [mim(top, ly, nl["XBIAS.XCV1"], x_cv, track["TR"] + 8.0)]
    cv.append(mim(top, ly, nl["XBIAS.XCV2"], x_v + 7.5, track["TR"] + 8.0))
    ys = cv[0]["mim"].center().y
    for net, c, x, side in (("VB1", cv[0], x_v, -1), ("VB2", cv[1], x_v + 5.0, 1)):
        stack(top, ly, x, track[net], "Metal3", "Metal4")
        W("Metal4", [(x, track[net]), (x, ys)])
        stack(top, ly, x, ys, "Metal4", "TopMetal1")
        edge = c["mim"].right if side < 0 else c["mim"].left
        B("TopMetal1", edge + side * 1.0, ys - 0.82, x - side * 0.82, ys + 0.82)
    B("Metal5", 0.0, cv[0]["m5"].bottom, cv[0]["m5"].left + 0.5, cv[0]["m5"].top)
    B("Metal5", cv[0]["m5"].right - 0.5, cv[0]["m5"].top - 6.0, cv[1]["m5"].left + 0.5,
      cv[0]["m5"].top)

    # ---- ESD clamps at G1 (XCL1 to XCL3), left of M1's ring under G1's TopMetal1 strap. XCL1 (p+
    # at G1 in its own n-well, CX) and XCL3 (grounded-gate NMOS) side by side: their G1 strips,
    # the odd ones (5 of 11: the less junction at G1), run up into one bus filled from Metal2 to
    # Metal5 and, right of CM's bottom plate, on to a TopMetal1 tab into the strap. XCL2 (p+ at CX
    # in an n-well at VSS) under XCL1, the CX bus between them on Metal2; each n-well's ntap beside
    # its device, joined on Metal1 to the device's first strip (CX, VSS). The VSS strips run down
    # into buses filled to Metal5 and into M1's ring strap (Metal5, 3 um) beside them: the clamps
    # return into M1's own substrate. The gates of XCL1 and XCL2 (VDD, no current) by a Metal3
    # line from the VDD pad
    esd = []
    strike = esd_ma(nl)
    g1_top = cm["m5"].bottom - 0.3           # the bus's Metal5 clear of CM's bottom plate (SRC)
    ya = g1_top - 2.4 - wf["XCL1"]           # XCL1 and XCL3: Activ's bottom
    x3 = ring1.left - 0.7 - aw["XCL3"]
    x1 = x3 - 0.7 - aw["XCL1"]               # NW.d: XCL1's n-well 0.39 um clear of XCL3's n+
    y2 = ya - 2.45 - wf["XCL2"]              # NW.b1: the two n-wells 1.8 um apart or more
    g1_bus_y = (g1_top - 1.7, g1_top)       # TopMetal1 at its least width, 1.64 um
    cx_y = (ya - 1.95, ya - 0.95)
    cl1 = clamp(top, ly, xcl["XCL1"], x1, ya, "odd", ("bottom", None), g1_bus_y[0] + 0.5,
                sum(cx_y) / 2)
    cl3 = clamp(top, ly, xcl["XCL3"], x3, ya, "odd", ("bottom", "down"), g1_bus_y[0] + 0.5,
                ya - 1.3)
    cl2 = clamp(top, ly, xcl["XCL2"], x1, y2, "odd", ("bottom", None), sum(cx_y) / 2, y2 - 1.35)
    g1_strips = cl1["up"] + cl3["up"]
    g1_bus = db.DBox(g1_strips[0].left - 0.12, g1_bus_y[0], g1_strips[-1].right + 0.12,
                     g1_bus_y[1])
    cuts = P.fill(top, ly, g1_bus, "Metal2", "Metal5")
    tab = db.DBox(max(g1_bus.left, cm["m5"].right + 0.1), g1_bus.bottom, g1_bus.right,
                  g1_bus.top)
    cuts.update(P.fill(top, ly, tab, "Metal5", "TopMetal1"))
    B("TopMetal1", tab.left, tab.bottom, tab.right, g1.bottom + 0.35)
    for name, c in (("XCL1", cl1), ("XCL3", cl3)):
        esd.append(budget(f"G1 to {name}", dict(cuts, Via1=c["via1"]["up"]),
                          {"TopMetal1": tab.width()}, esd_need(strike["G1"])))
    # CX: XCL1's drain and n-well, XCL2's source
    B("Metal2", x1, cx_y[0], x1 + aw["XCL1"], cx_y[1])
    esd.append(budget("CX, XCL1 to XCL2", {"Via1": min(cl1["via1"]["down"], cl2["via1"]["up"])},
                      {"Metal2": aw["XCL1"]}, esd_need(strike["G1"])))
    # the n-wells: CX's and its ntap over XCL1's top 2 um (its nBuLay 2.2 um or more from the
    # n-well at VSS, NBL.d); the VSS one's over XCL2's bottom 2 um
    for c, y0, y1, top_part in ((cl1, ya, ya + wf["XCL1"], True),
                                (cl2, y2, y2 + wf["XCL2"], False)):
        th = min(2.0, y1 - y0 - 0.1)          # on a short finger, clear of XCL1's gate bar
        t = db.DBox(x1 - 1.5, y1 - th if top_part else y0, x1 - 0.5, y1 if top_part else y0 + th)
        tie(top, ly, "ntap1", t)
        # joined to the first strip on Metal1, down over its Via1 column's landing (M1.b)
        B("Metal1", t.right - 0.1, t.bottom - 0.1 if top_part else t.bottom + 0.1,
          c["down"][0].left + 0.05, t.top - 0.1)
        B("NWell", t.left - 0.24, y0 - 0.31, c["activ"].right + 0.31, y1 + 0.31)
    # VSS: XCL3's bus and XCL2's, each filled from Metal2 to Metal5 into M1's ring strap
    ring_strap = ring1.left + 3.0
    for name, c, y in (("XCL3", cl3, ya - 1.8), ("XCL2", cl2, y2 - 1.85)):
        bus = db.DBox(c["down"][0].left - 0.12, y - 1.0, ring_strap, y + 1.0)
        cuts = P.fill(top, ly, bus, "Metal2", "Metal5")
        esd.append(budget(f"{name} to VSS", dict(cuts, Via1=c["via1"]["down"]),
                          {"Metal5": min(bus.height(), ring_strap - ring1.left)},
                          esd_need(strike["G1"])))
    # VDD to the gates of XCL1 and XCL2: Metal3 from the VDD pad, left under the middle and up
    x_vdd = x1 - 2.6
    y_vdd = vdd_pad.bottom + 2.0
    W("Metal3", [(vdd_pad.left + 0.5, y_vdd), (x_vdd, y_vdd), (x_vdd, cl1["bar"].center().y)])
    for c in (cl1, cl2):
        bar = c["bar"]
        B("Metal1", x_vdd - 0.35, bar.bottom, bar.left, bar.top)
        stack(top, ly, x_vdd, bar.center().y, "Metal1", "Metal3")

    # ---- ESD clamps at D2 (XCL4, XCL5) under D2's TopMetal2 strap to COUT, right of the TR and
    # VB2 corridors. XCL4 (p+ at D2 in VDD's n-well, its gate at D2) and XCL5 (grounded-gate
    # NMOS) side by side: their D2 strips (the odd ones, 10 of 21) run up into one array filled
    # from Metal2 up into the strap. Below them VDD's bus over XCL4's ntap, filled from Metal1 to
    # TopMetal2 and out on TopMetal2 over the corridors to the VDD pad; VSS's bus over XCL5's
    # ptap, filled to Metal5 and up on Metal5, 7 um wide, into CB1's bottom plate (the output's
    # return, not M1's ring strap)
    strap_y = d2_pad.top - 4.8               # D2's TopMetal2 strap to COUT, its lower edge
    yd = strap_y - 5.13                      # XCL4 and XCL5: Activ's bottom
    x4 = cor["VB2"] + 1.8                    # the fills' Metal4 1.2 um clear of the corridor
    x5 = x4 + aw["XCL4"] + 0.7               # NW.d: XCL4's n-well 0.39 um clear of XCL5's n+
    d2_y0 = yd + wf["XCL4"] + 0.6
    bus_y = (yd - 3.9, yd - 0.5)
    cl4 = clamp(top, ly, xcl["XCL4"], x4, yd, "odd", ("top", "up"), d2_y0 + 0.5, bus_y[1] - 0.5)
    cl5 = clamp(top, ly, xcl["XCL5"], x5, yd, "odd", ("bottom", "down"), d2_y0 + 0.5,
                bus_y[1] - 0.5)
    d2_fill = db.DBox(cl4["up"][0].left - 0.12, d2_y0, cl5["up"][-1].right + 0.12, d2_y0 + 2.2)
    cuts = P.fill(top, ly, d2_fill, "Metal2", "TopMetal1")
    # TopVia2 over the strap's whole height: two rows (one gave D2's path 0.1 ohm more by count)
    cuts.update(P.fill(top, ly, db.DBox(d2_fill.left, d2_y0, d2_fill.right, d2_pad.top),
                       "TopMetal1", "TopMetal2"))
    for name, c in (("XCL4", cl4), ("XCL5", cl5)):
        esd.append(budget(f"D2 to {name}", dict(cuts, Via1=c["via1"]["up"]),
                          {"TopMetal2": d2_pad.top - strap_y}, esd_need(strike["D2"])))
    # VDD: XCL4's n-well and ntap, its bus, out on TopMetal2 to the VDD pad
    vdd_bus = db.DBox(x4 - 0.3, bus_y[0], cl4["down"][-1].right + 0.12, bus_y[1])
    t = db.DBox(x4, bus_y[0] + 1.0, x4 + aw["XCL4"], bus_y[0] + 2.0)
    tie(top, ly, "ntap1", t)
    B("NWell", x4 - 0.31, t.bottom - 0.24, x4 + aw["XCL4"] + 0.31, yd + wf["XCL4"] + 0.31)
    cuts = P.fill(top, ly, vdd_bus, "Metal1", "TopMetal1")
    # TopMetal1 to TopMetal2 down to the VDD pad's foot: four rows of TopVia2 (one gave 0.3 ohm
    # more by count), and the link to the pad as tall
    link = db.DBox(vdd_bus.left, vdd_pad.bottom, vdd_bus.right, vdd_bus.top)
    cuts.update(P.fill(top, ly, link, "TopMetal1", "TopMetal2"))
    B("TopMetal2", vdd_pad.right - 1.0, link.bottom, link.left + 1.0, link.top)
    cuts["Via1"] = cl4["via1"]["down"]
    esd.append(budget("XCL4 to VDD", cuts, {"TopMetal2": link.height()}, esd_need(strike["D2"])))
    # VSS: XCL5's ptap and bus, up on Metal5 into CB1's bottom plate
    vss_bus = db.DBox(cl5["down"][0].left - 0.12, bus_y[0], cl5["activ"].right + 0.12, bus_y[1])
    tie(top, ly, "ptap1", db.DBox(x5, t.bottom, x5 + aw["XCL5"], t.top))
    cuts = P.fill(top, ly, vss_bus, "Metal1", "Metal5")
    x_up = d2_fill.right + 0.6
    if not (cb[0]["m5"].left <= x_up and x_up + 7.0 <= cb[0]["m5"].right):
        raise ValueError(f"XCL5's VSS riser at x = {x_up:.1f} um is not under CB1's bottom plate")
    if trunk.left < d2_fill.right + 0.6 and trunk.right > d2_pad.left - 0.6:
        raise ValueError(f"the VSS trunk at x = {trunk.left:.1f} um meets D2's pad or clamps")
    B("Metal5", vss_bus.right - 0.5, vss_bus.bottom, x_up + 7.0, vss_bus.top)
    B("Metal5", x_up, vss_bus.bottom, x_up + 7.0, cb[0]["m5"].bottom + 0.5)
    cuts["Via1"] = cl5["via1"]["down"]
    esd.append(budget("XCL5 to VSS", cuts, {"Metal5": 7.0}, esd_need(strike["D2"])))

    # ---- the current paths, for the count of their via cuts (python3 -m layout.pohreu_core) ----
    def at(metal, b):
        c = b.center()
        return (metal, round(c.x, 3), round(c.y, 3))

    def strips(r, dev, term):
        return [at("Metal1", b) for k, b in r.items() if k[:2] == (dev, term) and len(k) == 3]

    paths = {
        "m1_source": (strips(r1, "XM1", "s"), [at("Metal5", src_port)], True),
        "vdd_rm": ([at("TopMetal2", vdd_port)], [at("Metal1", rm_vdd)], True),
        "rm_d2": ([at("Metal1", rm_d2)], [at("Metal2", d2_pad)], True),
        "d2_m2_drain": ([at("Metal2", d2_pad)], strips(r2, "XM2", "d"), True),
        "tap": (strips(r2, "XM2", "s"), [at("TopMetal2", tap_port)], True),
        "tank": (strips(r1, "XM1", "d"), [at("TopMetal2", tank_port)], True),
        "cin_gate": ([at("TopMetal1", cin["mim"])], [at("Metal1", g1_m1)], False),
        "cm_gate": ([at("TopMetal1", cm["mim"])], [at("Metal1", g1_m1)], False),
        "cc_gate": ([at("TopMetal1", cc["mim"])], [at("Metal1", g2_m1)], False),
    }
    b = top.dbbox()
    if b.left < 0.0 or b.bottom < 0.0 or b.right > CORE_MAX or b.top > CORE_MAX:
        raise ValueError(f"the core is {b}, not within {CORE_MAX:g} x {CORE_MAX:g} um")
    return top, paths, esd


def corners(b):
    """A box's x1, y1, x2, y2 (um)."""
    return b.left, b.bottom, b.right, b.top


def write_paths(path, paths, cell="pohreu_core"):
    """The current paths as JSON beside the GDS (OUT.paths.json), for the count of their cuts."""
    rows = [json.dumps({"name": name, "a": [list(p) for p in a], "b": [list(p) for p in b],
                        "dc": dc}) for name, (a, b, dc) in paths.items()]
    head = json.dumps({"cell": cell, "stack_ma": STACK_MA})[:-1]
    path.write_text(head + ', "paths": [\n' + ",\n".join(rows) + "\n]}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m layout.pohreu_core",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("gds", help="the GDS to write (OUT.gds; OUT.paths.json is written beside it)")
    ap.add_argument("--cell", default="pohreu_core", choices=CELLS,
                    help="the core to draw, from circuits/CELL.spice (default pohreu_core)")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    if not args.gds.endswith(".gds"):
        ap.error("the output's name ends in .gds")
    P.kit_env()
    ly = P.new_layout()
    top, paths, esd = draw(ly, cell=args.cell)
    out = pathlib.Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    side = out.with_name(out.name[:-len(".gds")] + ".paths.json")
    write_paths(side, paths, args.cell)
    b = top.dbbox()
    print(f"{args.cell}: {b.width():.1f} x {b.height():.1f} um -> {out}, {side.name}")
    for line in esd:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
