"""Draw pohreu_pad (circuits/pohreu_pad.spice) with klayout.db: the kit's bondpad and its two
2 kV ESD diodes, wired by hand.

    python3 -m layout.pohreu_pad build/gds/pohreu_pad.gds

Floorplan, 110 x 80 um (x right, from the chip's edge toward the core; y up):
  left    the bondpad, the kit's 80 um octagon on TopMetal2 alone, centred at (40, 40)
  middle  diodevss_2kv (below) and diodevdd_2kv (above), upright, their PAD pins facing the pad
          and their Activ 11.2 um from its opening (Pad.d1R); one TopMetal2 exit across the
          octagon's flat right side reaches both PAD pins, each filled with vias up to it
  right   the VSS rail (TopMetal1) over the diodes' rail pins, the VDD rail (TopMetal1) beside
          it: DVSS's VSS pin is filled up into the VSS rail, DVDD's VDD pin runs out on Metal2
          under the VSS rail and is filled up into the VDD rail. Each diode's guard ring (DVDD's
          is a p+ ring in the substrate, VSS; DVSS's an n-well ring, VDD) reaches its rail by a
          Metal1 strap and a via array.

The ESD current (2 kV through the human-body model's 1.5 kohm, 1.33 A for about 150 ns) is
budgeted against the kit's own 2 kV cell: the cell takes it into its PAD terminal through 72 Via1
cuts and three Metal2 fingers 3.56 um wide. The tech LEF rates those at 28.8 mA and 21.4 mA
(DCCURRENTDENSITY AVERAGE: 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1, 10 mA a TopVia2; 1 mA/um
of Metal1, 2 of Metal2 to Metal5, 15 of TopMetal1, 16 of TopMetal2). Those are average-current
(electromigration) figures, not pulse limits: the cell's terminal is the pulse rating the kit
stands behind. So every cut level and metal from the pad to a diode and from a diode to its rail
carries at least what that terminal carries by the same LEF figures (BUDGET_MA), and the script
fails when a level falls short. A guard ring (the well-to-substrate diode's and the parasitic
bipolar's current) leaves the kit's cell by its own Metal1 alone, a ring 1.32 um wide with a pin
1.35 um wide (1.35 mA by the LEF): its strap here carries at least that (RING_MA).
"""
import math
import pathlib
import sys

import klayout.db as db

from layout import parts as P

PAD_DIAMETER = 80.0        # the kit's default bondpad (Pad.a1 allows 150 um)
PAD_CENTRE = (40.0, 40.0)
PASSIV_ENCL = 2.1          # the PCell's TopMetal2 enclosure of its Passiv opening
PAD_TO_ACTIV = 11.2        # Pad.d1R: the pad's opening to Activ
DIODE_ACTIV = 0.42         # a diode cell's outer Activ ring, from its left edge
DIODE_GAP = 1.0            # DVSS's n-well ring to DVDD's p+ ring, y (NW.f 0.24, M1.b 0.18)
Y_DVSS = 1.0
RAIL_W, RAIL_GAP = 6.0, 2.0   # TopMetal1 rails: 0.28 ohm over 80 um; TM1.b 1.64 um apart
PAD_STACK = 12.6           # a PAD pin's two fingers nearest the exit (3.56 um tall, 9 um apart)
RING_H = 3.2               # a guard ring's strap and via array, y: clear of the pins' Metal2
HEIGHT = 80.0

# the kit's 2 kV cell's PAD terminal by the LEF's figures (see the module's text)
LEF_CUT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
LEF_METAL_MA_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                   "TopMetal1": 15.0, "TopMetal2": 16.0}
BUDGET_MA = {"cut": 72 * LEF_CUT_MA["Via1"],                  # 28.8 mA
             "metal": 3 * 3.56 * LEF_METAL_MA_UM["Metal2"]}      # 21.4 mA
RING_MA = {"cut": 1.35 * LEF_METAL_MA_UM["Metal1"], "metal": 1.35 * LEF_METAL_MA_UM["Metal1"]}


def budget(name, cuts, widths, need=BUDGET_MA, share=None):
    """Check one current path: cuts {cut layer: count}, widths {metal: um across the current},
    each level against need (mA by the LEF's figures), a metal in share against that fraction of
    it. Returns a line for the log; raises ValueError when a level falls short."""
    short, parts = [], []
    for cut, n in cuts.items():
        ma = n * LEF_CUT_MA[cut]
        parts.append(f"{cut} {n}")
        if ma < need["cut"] - 1e-9:
            short.append(f"{cut}: {n} cuts, {ma:.1f} mA < {need['cut']:.1f} mA")
    for metal, um in widths.items():
        ma, part = um * LEF_METAL_MA_UM[metal], (share or {}).get(metal, 1.0)
        parts.append(f"{metal} {um:.2f} um" + (f" for {part:.2g} of it" if part != 1.0 else ""))
        if ma < part * need["metal"] - 1e-9:
            short.append(f"{metal}: {um:.2f} um, {ma:.1f} mA < {part * need['metal']:.1f} mA")
    if short:
        raise ValueError(f"{name} is under its ESD budget: " + "; ".join(short))
    return f"{name}: " + ", ".join(parts) + f" (each level {need['cut']:.1f} mA or more by the LEF)"


def pins(cell, ly):
    """A diode cell's two Metal2 pins: (the PAD pin on its left, the rail pin on its right)."""
    shapes = cell.shapes(ly.layer(P.LAYERS["Metal2"][0], P.PIN_DT))
    found = sorted((s.dbbox() for s in shapes.each() if not s.is_text()), key=lambda b: b.left)
    if len(found) != 2:
        raise RuntimeError(f"{cell.name}: expected two Metal2 pins, found {len(found)}")
    return found


def draw(ly):
    """The pad cell; returns (top cell, log lines of the current budget)."""
    top = ly.create_cell("pohreu_pad")
    B = lambda metal, *c: P.box(top, ly, metal, *c)
    log = []

    # ---- the bondpad: TopMetal2 alone (stack nil). Its capacitance to the substrate is part of
    # the LNA's input match: 25.4 fF by Magic, where a TopMetal1 ring gives 46.2 fF and the
    # kit's default rings down to Metal3 94.6 fF
    pad = P.pcell(ly, "bondpad", shape="octagon", stack="nil", diameter=f"{PAD_DIAMETER:g}u",
                  topMetal="TM2")
    P.place(top, pad, *PAD_CENTRE)
    opening = PAD_CENTRE[0] + PAD_DIAMETER / 2 - PASSIV_ENCL
    x0 = math.ceil(round((opening + PAD_TO_ACTIV - DIODE_ACTIV) / 0.01, 6)) * 0.01   # 10 nm grid

    # ---- the diodes: the kit's PCells, as drawn (9.72 x 37.05 um each)
    dvss = P.pcell(ly, "esd", model="diodevss_2kv")
    dvdd = P.pcell(ly, "esd", model="diodevdd_2kv")
    y_dvdd = Y_DVSS + dvss.dbbox().height() + DIODE_GAP
    P.place(top, dvss, x0, Y_DVSS)
    P.place(top, dvdd, x0, y_dvdd)
    pad_ss, vss_pin = (b.moved(x0, Y_DVSS) for b in pins(dvss, ly))
    pad_dd, vdd_pin = (b.moved(x0, y_dvdd) for b in pins(dvdd, ly))

    # ---- PAD: one TopMetal2 exit across the octagon's flat right side (Pad.fR: 7 um or more
    # of straight exit; a strap across a slanted side fails it), 32 um tall, out to the PAD
    # pins. Each PAD pin (a Metal2 bar 3.6 x 21.6 um with three fingers into the diode) is filled
    # from Metal2 up to TopMetal2 over its two fingers nearest the exit; the far finger's third of
    # the current runs along the kit's own bar, as wide as that finger. The whole pin filled would
    # add 5.6 fF to PAD (Magic) for no current the budget needs
    cx, cy = PAD_CENTRE
    flat = PAD_DIAMETER / 2 * (2 ** 0.5 - 1)      # half the flat side, 16.57 um
    exit_h = 2 * (int(flat) - 0.5)
    exit_box = db.DBox(cx, cy - exit_h / 2, max(pad_dd.right, pad_ss.right), cy + exit_h / 2)
    B("TopMetal2", *corners(exit_box))
    for name, pin in (("diodevdd_2kv", pad_dd), ("diodevss_2kv", pad_ss)):
        y = pin.bottom if pin.center().y > cy else pin.top - PAD_STACK
        cuts = P.fill(top, ly, db.DBox(pin.left, y, pin.right, y + PAD_STACK), "Metal2", "TopMetal2")
        log.append(budget(f"PAD to {name}", cuts, {"TopMetal2": min(exit_h, pin.width()),
                                                   "Metal2": pin.width()}, share={"Metal2": 1 / 3}))

    # ---- the rails: TopMetal1, the whole height; VSS over the diodes' rail pins, VDD beside it
    vss_rail = db.DBox(min(vss_pin.left, vdd_pin.left), 0.0,
                       min(vss_pin.left, vdd_pin.left) + RAIL_W, HEIGHT)
    vdd_rail = db.DBox(vss_rail.right + RAIL_GAP, 0.0, vss_rail.right + RAIL_GAP + RAIL_W, HEIGHT)
    B("TopMetal1", *corners(vss_rail))
    B("TopMetal1", *corners(vdd_rail))

    # VSS: DVSS's VSS pin (3.6 x 29.6 um) filled up into the rail
    cuts = P.fill(top, ly, vss_pin, "Metal2", "TopMetal1")
    log.append(budget("diodevss_2kv to VSS", cuts, {"Metal2": vss_pin.height(),
                                                   "TopMetal1": RAIL_W}))
    # VDD: DVDD's VDD pin out on Metal2 under the VSS rail, as tall as the pin, then filled up
    # into the VDD rail
    B("Metal2", vdd_pin.left, vdd_pin.bottom, vdd_rail.right, vdd_pin.top)
    cuts = P.fill(top, ly, db.DBox(vdd_rail.left, vdd_pin.bottom, vdd_rail.right, vdd_pin.top),
                  "Metal2", "TopMetal1")
    log.append(budget("diodevdd_2kv to VDD", cuts, {"Metal2": vdd_pin.height(),
                                                   "TopMetal1": RAIL_W}))

    # ---- guard rings. DVDD's outer ring (p+ in the substrate, VSS) at its bottom: a Metal1 strap
    # from the ring's right bar under the VSS rail, filled up into it. DVSS's outer ring (n-well,
    # VDD) at its top: a Metal1 strap under the VSS rail to the VDD rail, filled up into it. Both
    # straps start on the ring's right bar (0.48 um clear of the inner ring) and stay RING_H
    # tall, clear of the pins' Metal2
    ring_x = x0 + 8.4
    ring = db.DBox(ring_x, y_dvdd, vss_rail.right, y_dvdd + RING_H)
    cuts = P.fill(top, ly, ring, "Metal1", "TopMetal1")
    log.append(budget("diodevdd_2kv's ring to VSS", cuts, {"Metal1": RING_H}, RING_MA))
    y_top = Y_DVSS + dvss.dbbox().height()
    B("Metal1", ring_x, y_top - RING_H, vdd_rail.right, y_top)
    cuts = P.fill(top, ly, db.DBox(vdd_rail.left, y_top - RING_H, vdd_rail.right, y_top),
                  "Metal1", "TopMetal1")
    log.append(budget("diodevss_2kv's ring to VDD", cuts, {"Metal1": RING_H}, RING_MA))

    # ---- ports, on metal in the top cell: PAD on the pad's TopMetal2, VDD and VSS at the rails'
    # top ends
    P.port(top, ly, "TopMetal2", cx - 10.0, cy - 10.0, cx + 10.0, cy + 10.0, "PAD")
    P.port(top, ly, "TopMetal1", vss_rail.left, HEIGHT - 10.0, vss_rail.right, HEIGHT, "VSS")
    P.port(top, ly, "TopMetal1", vdd_rail.left, HEIGHT - 10.0, vdd_rail.right, HEIGHT, "VDD")
    return top, log


def corners(b):
    """A box's x1, y1, x2, y2 (um)."""
    return b.left, b.bottom, b.right, b.top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not argv[0].endswith(".gds"):
        print("usage: python3 -m layout.pohreu_pad OUT.gds")
        return 2
    P.kit_env()
    ly = P.new_layout()
    top, log = draw(ly)
    out = pathlib.Path(argv[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    b = top.dbbox()
    print(f"pohreu_pad: {b.width():.1f} x {b.height():.1f} um -> {out}")
    for line in log:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
