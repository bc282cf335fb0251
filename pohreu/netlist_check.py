"""The circuit's drawn sizes through the design script's equations (pohreu.design).

    python3 -m pohreu.netlist_check [--circuits circuits] [--workdir DIR]
    python3 -m pohreu.netlist_check --variant 5 [--workdir DIR]

Reads Lg, Ls and L1 from circuits/pohreu.spice and the MIMs, resistors, M1 and M2 from
circuits/pohreu_core.spice (pohreu.netlist), turns them into element values (cap_cmim by area and
perimeter, rppd and rhigh from the kit's sheet and end resistance simulated at the drawn widths),
simulates M1 and M2 at their drawn sizes and the bias the design script assumes, and prints what
the equations predict. Nothing is solved: CT is the circuit's, so the tank need not resonate at
2.45 GHz. The equations leave out the MIMs' parasitics, M1's gate resistance and its
non-reciprocal capacitances; the transistor benches (signoff sim signoff/pohreu.toml sparam noise)
are the judge.

The 5 GHz variant (--variant 5) puts circuits/pohreu5_core.spice and pohreu5.spice through the
design script's variant equations instead (design.circuit_variant, design.evaluate5): its
small-signal circuit at 5.8 GHz at tt and ff_hot, in the schematic view and the extracted one
(the drawn 2.45 GHz core's wiring), the hand budget, and the budgets the sizes miss.
"""
import argparse
import pathlib

from pohreu import design as D
from pohreu import netlist, spice

# instance: (file under circuits/, subcircuit, model, parameters read)
SIZES = {
    **{x: ("pohreu.spice", "pohreu", "ind_q10", ("l",)) for x in ("XLG", "XLS", "XL1")},
    **{x: ("pohreu_core.spice", "pohreu_core", "cap_cmim", ("w", "l"))
       for x in ("XCM", "XCIN", "XCT", "XCC", "XCOUT")},
    **{x: ("pohreu_core.spice", "pohreu_core", "rppd", ("w", "l")) for x in ("XRT", "XRM")},
    **{x: ("pohreu_core.spice", "pohreu_core", "rhigh", ("w", "l")) for x in ("XRB1", "XRB2")},
    **{x: ("pohreu_core.spice", "pohreu_core", "sg13_lv_nmos", ("w", "l", "ng"))
       for x in ("XM1", "XM2")},
}


def read_sizes(circuits=netlist.CIRCUITS):
    """{instance: {parameter: value}} for SIZES. An instance that is missing, of another model,
    or without one of its parameters raises ValueError (netlist.instances raises on the rest)."""
    found, read = {}, {}
    for name, (fname, subckt, model, params) in SIZES.items():
        if fname not in read:
            read[fname] = netlist.fingers(netlist.instances(pathlib.Path(circuits) / fname,
                                                            subckt))
        inst = read[fname].get(name)
        if inst is None:
            raise ValueError(f"{pathlib.Path(circuits) / fname}: no instance {name} ({model}) "
                             f"in {subckt}")
        if inst.model != model:
            raise ValueError(f"{inst.where}: {name} is a {inst.model}, expected {model}")
        missing = [k for k in params if k not in inst.params]
        if missing:
            raise ValueError(f"{inst.where}: {name} gives no {', '.join(missing)}")
        found[name] = {k: inst.params[k] for k in params}
    return found


def element_values(n, rppd, rhigh):
    """Element values (SI) of the sizes n: inductors as drawn, cap_cmim by area and perimeter,
    rppd and rhigh from device_figures' tables."""
    v = {x: n[x]["l"] for x in ("XLG", "XLS", "XL1")}
    v.update({x: spice.cmim_value(n[x]["w"], n[x]["l"])
              for x in ("XCM", "XCIN", "XCT", "XCC", "XCOUT")})
    v.update({x: spice.resistor_value(rppd, n[x]["w"], n[x]["l"]) for x in ("XRT", "XRM")})
    v.update({x: spice.resistor_value(rhigh, n[x]["w"], n[x]["l"]) for x in ("XRB1", "XRB2")})
    return v


def drawn_design(v, m1, m2, f=D.F0):
    """The Design the circuit draws (values v): Req is the tank's parallel resistance at f,
    1 / (1/RT + gds1 + kcc^2/RB2 + L1's loss conductance); Ct, kcc and the TANK device
    capacitance follow from it as in design.size()."""
    w, l1 = D.omega(f), v["XL1"]
    rl, cg2, kcc = D.second_stage(m2, v["XRM"], v["XCC"])
    r, x = w * l1 / D.Q_IND, w * l1
    g_l1 = r / (r * r + x * x)
    req = 1 / (1 / v["XRT"] + m1.gds + kcc ** 2 / v["XRB2"] + g_l1)
    return D.Design(cm=v["XCM"], ct=m1.cgs + v["XCM"] + m1.cgd * (1 + m1.gm * req), cin=v["XCIN"],
                    lg=v["XLG"], ls=v["XLS"], req=req, kcc=kcc, cc=v["XCC"],
                    c_dev=D.tank_device_capacitance(m1, req, v["XCC"], cg2), l1=l1, rt=v["XRT"],
                    ctank=v["XCT"], g_l1=g_l1, rm=v["XRM"], rl=rl, cd2=m2.cdb + m2.cgd,
                    rb1=v["XRB1"], rb2=v["XRB2"], cout=v["XCOUT"])


def check(workdir, circuits=netlist.CIRCUITS, ids=D.IDS, vtap=D.VTAP):
    """The sizes, their element values, M1 and M2 simulated at the drawn sizes, the drawn Design
    and its predictions (design.predict)."""
    n = read_sizes(circuits)

    def mos(x):
        if not float(n[x]["ng"]).is_integer():
            raise ValueError(f"{x}: ng = {n[x]['ng']} is no whole number")
        return n[x]["w"], int(n[x]["ng"]), n[x]["l"]

    m1, m2, rppd, rhigh = spice.device_figures(
        workdir, mos("XM1"), mos("XM2"), ids, vtap,
        r_widths=sorted({n[x]["w"] for x in ("XRT", "XRM")}),
        rh_widths=sorted({n[x]["w"] for x in ("XRB1", "XRB2")}))
    v = element_values(n, rppd, rhigh)
    d = drawn_design(v, m1, m2)
    return dict(sizes=n, values=v, m1=m1, m2=m2, d=d, **D.predict(d, m1, m2))


def report(r, circuits):
    print(f"Drawn sizes ({circuits}):")
    for x, g in r["sizes"].items():
        model, v = SIZES[x][2], r["values"].get(x)
        geo = " ".join(f"{k}={g[k]:g}" if k == "ng" else f"{k}={g[k] * 1e6:g}u" for k in g)
        val = ("" if v is None or model == "ind_q10" else f"{v * 1e12:.4g} pF"
               if model == "cap_cmim" else f"{v:.1f} ohm")
        geo = f"l={g['l'] * 1e9:g}n" if model == "ind_q10" else geo
        print(f"  {x:<6}{model:<13}{geo:<24}{val}".rstrip())
    print("\n".join(D.report_lines(r, r["d"], r["m1"])))


def check5(workdir, cell="pohreu5_core", top="pohreu5"):
    """The variant's circuit through the variant's equations in both views. Finger counts that
    design.FINGERS5 does not record are simulated in workdir first (listed in 'measured')."""
    v, reps = D.circuit_variant(cell, top)
    measured = D.ensure_fingers(pathlib.Path(workdir) / "fingers5", v.n1, v.n2)
    return dict(v=v, replicas=reps, measured=measured,
                views={view: D.evaluate5(v, view) for view in D.VIEWS})


def report5(r):
    v = r["v"]
    print(f"The 5 GHz variant's sizes (circuits/pohreu5_core.spice, pohreu5.spice): M1 {v.n1} and "
          f"M2 {v.n2} fingers of 4 um; CM {D.mim_text(v.cm)}, CIN {D.mim_text(v.cin)}, CT {D.mim_text(v.ct)}, "
          f"CC {D.mim_text(v.cc)}, COUT {D.mim_text(v.cout)}; RT {D.ohm_text(v.rt)}, RM {D.ohm_text(v.rm)}, RB1 "
          f"{v.rb1 / 1e3:.1f} kohm, RB2 {v.rb2 / 1e3:.1f} kohm; Lg {v.lg * 1e9:.2f} nH, Ls "
          f"{v.ls * 1e9:.2f} nH, L1 {v.l1 * 1e9:.2f} nH; clamps {v.clamp_g1 * 1e6:g} um at G1, "
          f"{v.clamp_d2 * 1e6:g} um at D2; replicas "
          + ", ".join(f"{k} {w * 1e6:g} um" for k, w in r["replicas"].items())
          + (f" (fingers measured now: {', '.join(r['measured'])})" if r["measured"] else ""))
    for view, e in r["views"].items():
        print(f"{view} view: {D.figures_text(e)}")
        print(f"  {D.tank_line(e['b'])}")
        print(f"  {D.gain_line(e['b'])}")
        miss = D.misses5(e)
        print("  budgets missed: " + ("; ".join(miss) if miss else "none"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", choices=("2.45", "5"), default="2.45",
                    help="the 2.45 GHz LNA (the default) or the 5 GHz variant")
    ap.add_argument("--circuits", default=str(netlist.CIRCUITS),
                    help="folder of pohreu.spice and pohreu_core.spice (2.45 GHz only)")
    ap.add_argument("--workdir", default="/tmp/pohreu-netlist-check")
    a = ap.parse_args(argv)
    if a.variant == "5":
        report5(check5(a.workdir))
    else:
        report(check(a.workdir, a.circuits), a.circuits)


if __name__ == "__main__":
    main()
