"""Pohreu design script: the published current-reuse LNA equations, rebuilt, and the SG13G2 sizing.

    python3 -m pohreu.design [--cm 0.2e-12] [--s21-db 10] [--plot docs/nf_vs_cm.png]
                             [--circuits circuits]

The published design is the 2.45 GHz current-reuse LNA in 0.18 um CMOS (Journal of Integrated
Circuits and Systems, 2013, vol. 8 no. 1, pp. 32-42), sections III.A (input impedance (18)-(19),
current gain (21), power gain (22)) and IV (the worked gain case). Its equations are illegible in
the copy at hand, so they are rebuilt here from its circuit (Fig. 3, Fig. 4); each assumption is
stated where it is used. The worked cases are tests/test_design.py.

The SG13G2 part simulates M1, M2 and the rppd resistors at tt with ngspice (pohreu/spice.py),
sizes Lg, Ls, L1, CM, CIN, CT, RT and RM, sweeps the noise figure against CM (the published
Fig. 5, redone), picks CM near its optimum and prints the values and the predicted S21, S11, S22
and NF at 2.45 GHz. It then reads the sizes the circuit was tuned to from circuits/ (pohreu.spice,
pohreu_core.spice), evaluates them with the same equations, and prints both beside the sign-off
run's transistor figures. Predictions are first-order small-signal estimates; the transistor
benches are the judge.
"""
import argparse
import dataclasses
import math
import pathlib
import re

import numpy as np
from scipy.optimize import fsolve

from pohreu import spice

K_B = 1.380649e-23
T0 = 290.0            # noise-figure reference temperature of the source (K)
F0 = 2.45e9           # band centre
Q_IND = 10.0          # lumped inductors: ind_q10, series R = w0 L / 10
RS = 50.0             # port impedance (source and load)
CMIM_AREA = 1.5e-3    # cap_cmim: 1.5 fF/um^2 ...
CMIM_PERIM = 40e-12   # ... plus 40 aF/um of perimeter
RPPD_SHEET = 260.0    # rppd ohm/sq at tt
F_REST = 0.05         # noise factor not modelled term by term (see noise_terms)
ROOT = pathlib.Path(__file__).resolve().parents[1]

# Devices and bias as in the circuit (circuits/pohreu_core.spice, circuits/pohreu_bias.spice):
# M1 96 um in 24 fingers, M2 192 um in 48, both 0.13 um; at tt the bias sets 1.032 mA through the
# stack (istack_ma of the sign-off run below) and TAP at 0.334 V (operating point of
# circuits/pohreu.spice at tt). TANK is TAP in DC but for L1's 11 mV series drop, left out here.
W1, NG1, W2, NG2, L_MOS = 96e-6, 24, 192e-6, 48, 0.13e-6
IDS, VTAP = 1.0255e-3, 0.334

# signoff 1.6c, `signoff run signoff/pohreu.toml` at tt, the run README's table quotes (issue 2,
# build/signoff/pohreu, sparam and noise benches, transistor netlist with the real bias): the
# figures the predictions are set beside. zin is Z0 (1 + S11) / (1 - S11) at 2.45 GHz from that
# run's sparam.s2p.
SIGNOFF_TT = dict(s21_db=9.764, s11_db=-34.58, s11_band_db=-19.73, s22_db=-13.30,
                  nf_db=2.811, s21_peak_ghz=2.485, zin=complex(48.22, 0.44))


def omega(f):
    return 2 * math.pi * f


def _positive(**values):
    for name, v in values.items():
        if not v > 0:                       # also catches NaN
            raise ValueError(f"{name} must be positive, got {v!r}")


def parallel(*r):
    """Resistors in parallel."""
    _positive(**{f"r{i}": x for i, x in enumerate(r)})
    return 1 / sum(1 / x for x in r)


# --- The published equations, rebuilt ---------------------------------------------------------
# Input loop (Fig. 4): Lg, then Cgs1 || CM (together Ct) from gate to source, Ls to ground. With
# vgs = ig / (jw Ct) and the channel current gm1 vgs also flowing in Ls,
#   Zin = jw (Lg + Ls) + 1 / (jw Ct) + gm1 Ls / Ct                                   ((18), assumed)
# Cgd and the gate-noise terms are left out of the published form (as the worked cases need).

def gate_inductance(f, ct, ls, cin=math.inf):
    """Lg that resonates the series loop: w^2 (Lg + Ls) Cser = 1, Cser = Ct in series with CIN."""
    _positive(f=f, ct=ct, ls=ls, cin=cin)
    lg = (1 / ct + 1 / cin) / omega(f) ** 2 - ls
    if lg <= 0:
        raise ValueError(f"no positive Lg resonates the loop: Ls = {ls:.3g} H alone exceeds "
                         f"the {lg + ls:.3g} H that Ct = {ct:.3g} F needs at {f:.4g} Hz")
    return lg


def input_resistance(gm1, ls, ct):
    """Re Zin = gm1 Ls / Ct, the real part of (18)."""
    _positive(gm1=gm1, ls=ls, ct=ct)
    return gm1 * ls / ct


def current_gain(f, gm1, gm2, req, ct):
    """iout / iin = gm1 gm2 Req / (w Ct), (21) at resonance: vgs1 = iin / (w Ct), the tank turns
    gm1 vgs1 into vx = gm1 vgs1 Req at the shared node, and M2 gives iout = gm2 vx."""
    _positive(f=f, gm1=gm1, gm2=gm2, req=req, ct=ct)
    return gm1 * gm2 * req / (omega(f) * ct)


def power_gain(f, gm1, gm2, req, ct, ls, rm=RS, rload=RS):
    """(22), assumed form: the power into the load over the power into Re Zin, at resonance,
        G = (iout / iin)^2 RL^2 / (Rload Re Zin),  RL = RM || Rload,
    since iout divides between RM and the load (output voltage iout RL)."""
    rl = parallel(rm, rload)
    return current_gain(f, gm1, gm2, req, ct) ** 2 * rl ** 2 / (rload * input_resistance(gm1, ls, ct))


def transducer_gain(f, gm1, gm2, req, ct, ls, rm=RS, rload=RS, rs=RS, r_loss=0.0):
    """|S21|^2 from an rs source with the loop tuned to resonance: iin = vs / (rs + r_loss + Re Zin),
    S21 = 2 vout / vs = 2 (iout / iin) RL / (rs + r_loss + Re Zin). Equal to (22) when matched."""
    rl = parallel(rm, rload)
    rin = r_loss + input_resistance(gm1, ls, ct)
    return (2 * current_gain(f, gm1, gm2, req, ct) * rl / (rs + rin)) ** 2 * rs / rload


def db10(x):
    return 10 * math.log10(x)


def db20(x):
    """dB of a magnitude, floored at -120 dB (an exact match would give log10(0))."""
    return 20 * math.log10(max(abs(x), 1e-6))


# --- Matching with lossy inductors (review R5) --------------------------------------------------

def match_input(f, gm1, ct, cin=math.inf, q=Q_IND, rs=RS):
    """Lg and Ls for a matched loop with Q-q inductors and the DC block CIN in series:
        w (Lg + Ls) = 1 / (w Ct) + 1 / (w CIN)        (resonance)
        gm1 Ls / Ct + w (Lg + Ls) / q = rs            (real part, the inductors' loss inside)
    The reactance to cancel fixes Lg + Ls and so their loss; Ls supplies the rest of rs."""
    _positive(f=f, gm1=gm1, ct=ct, cin=cin, q=q, rs=rs)
    w = omega(f)
    x = 1 / (w * ct) + 1 / (w * cin)
    r_loss = x / q
    if r_loss >= rs:
        raise ValueError(f"cannot match: the inductors' loss alone, {r_loss:.1f} ohm, reaches "
                         f"the {rs:g} ohm source (Ct = {ct:.3g} F is too small)")
    ls = (rs - r_loss) * ct / gm1
    lg = x / w - ls
    if lg <= 0:
        raise ValueError(f"cannot match: the Ls = {ls:.3g} H the real part needs exceeds the "
                         f"{x / w:.3g} H that resonates the loop, so no positive Lg")
    return lg, ls


# --- SG13G2 device figures ---------------------------------------------------------------------

@dataclasses.dataclass
class Mos:
    """Small-signal figures of one sg13_lv_nmos at its bias (PSP operating-point values)."""
    gm: float
    gds: float
    cgs: float     # gate to source and bulk: intrinsic cgs + cgb, plus the source overlap
    cgd: float     # gate to drain: intrinsic cgd plus the drain overlap
    cdb: float     # drain to bulk: junction cjd plus intrinsic cdd
    sid: float     # drain thermal-noise current density, A^2/Hz
    ids: float
    vgs: float
    temp: float    # K

    @property
    def gamma(self):
        return self.sid / (4 * K_B * self.temp * self.gm)


DEVICE_DECK = """\
* M1 and M2 of Pohreu at their bias, and rppd and rhigh resistors at two lengths for each width
{header}
.options method=gear reltol=1e-4
* M1: drain at TANK's DC level, source and bulk at VSS. The B source closes a loop on the gate
* that sets the drain current; its clamp keeps Newton off the GIDL branch at negative gate bias.
VD1 d1 0 {vds1}
B1 g1 0 V = max(0.2, min(1.0, 0.5 + 1e5*({ids} + i(VD1))))
XM1 d1 g1 0 0 sg13_lv_nmos w={w1} l={lg} ng={ng1}
* M2: source at TAP, bulk at VSS (body effect), drain at VDD less the RM drop
VD2 d2 0 {vd2}
VS2 s2 0 {vtap}
B2 g2 0 V = max(0.6, min(1.4, 0.9 + 1e5*({ids} + i(VD2))))
XM2 d2 g2 s2 0 sg13_lv_nmos w={w2} l={lg} ng={ng2}
{resistors}
.control
op
{prints}
.endc
.end
"""
PSP = ["gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cdd", "sid", "ide"]
R_LENGTHS = (5e-6, 15e-6)


def parse_prints(out, names):
    """Values of ngspice 'name = value' print lines; a missing or unparsed name raises."""
    found = {}
    for line in out.splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise spice.SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def device_figures(workdir, corner="tt", w1=W1, ng1=NG1, w2=W2, ng2=NG2, lg=L_MOS, ids=IDS,
                   vtap=VTAP, vdd=1.2, rm_guess=50.0, r_widths=(2e-6, 10e-6), rh_widths=()):
    """Simulate M1 (VDS = vtap), M2 (VDS = vdd - ids rm_guess - vtap, VSB = vtap), rppd at
    r_widths and rhigh at rh_widths.

    Returns (m1, m2, rppd, rhigh) with rppd[w] = (end resistance of both ends, ohm per metre of
    length), rhigh likewise: two lengths per width separate the kit's end resistance from the
    body. 1 V across them: the kit's poly resistors are linear to 0.1 % there (checked at 10 mV)."""
    kinds = [("rppd", rw) for rw in r_widths] + [("rhigh", rw) for rw in rh_widths]
    res_lines, vec = [], []
    for i, (kind, rw) in enumerate(kinds):
        for j, rl in enumerate(R_LENGTHS):
            res_lines.append(f"VR{i}{j} r{i}{j} 0 1\nXR{i}{j} r{i}{j} 0 0 {kind} w={rw} l={rl}")
            vec.append(f"i(vr{i}{j})")
    for m in ("xm1", "xm2"):
        vec += [f"@n.{m}.nsg13_lv_nmos[{p}]" for p in PSP]
    vec += ["v(g1)", "v(g2)"]
    deck = DEVICE_DECK.format(header=spice.header(corner, vdd=vdd), vds1=vtap, ids=ids,
                              vd2=vdd - ids * rm_guess, vtap=vtap, w1=w1, ng1=ng1, w2=w2,
                              ng2=ng2, lg=lg,
                              resistors="\n".join(res_lines),
                              prints="\n".join(f"print {v}" for v in vec))
    v = parse_prints(spice.run(deck, workdir, name="devices.sp"), vec)
    temp = spice.CORNERS[corner][4] + 273.15

    def mos(m, vs):
        p = {q: v[f"@n.{m}.nsg13_lv_nmos[{q}]"] for q in PSP}
        return Mos(gm=p["gm"], gds=p["gds"], cgs=p["cgg"] - p["cgd"] + p["cgsol"],
                   cgd=p["cgd"] + p["cgdol"], cdb=p["cjd"] + p["cdd"], sid=p["sid"],
                   ids=p["ide"], vgs=vs, temp=temp)

    res = {"rppd": {}, "rhigh": {}}
    for i, (kind, rw) in enumerate(kinds):
        r = [1 / abs(v[f"i(vr{i}{j})"]) for j in range(len(R_LENGTHS))]
        per_m = (r[1] - r[0]) / (R_LENGTHS[1] - R_LENGTHS[0])
        res[kind][rw] = (r[0] - per_m * R_LENGTHS[0], per_m)
    return mos("xm1", v["v(g1)"]), mos("xm2", v["v(g2)"] - vtap), res["rppd"], res["rhigh"]


def cmim_side(c):
    """Side of a square cap_cmim of capacitance c: 1.5 fF/um^2 s^2 + 40 aF/um 4 s = c (10 nm grid)."""
    _positive(c=c)
    a, b = CMIM_AREA, 4 * CMIM_PERIM
    s = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    return round(s * 1e8) / 1e8


def cmim_value(w, l=None):
    """cap_cmim of w x l (square when l is None): area and perimeter terms."""
    l = w if l is None else l
    return CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l)


def rppd_length(r, width, rppd):
    """rppd length for r at this width, the kit's end resistance counted (10 nm grid)."""
    r_end, per_m = rppd[width]
    length = round((r - r_end) / per_m * 1e8) / 1e8
    if length < 0.5e-6:
        raise ValueError(f"rppd of {r:.1f} ohm at w = {width * 1e6:g} um needs l < 0.5 um: widen it")
    return length


def resistor_value(table, width, length):
    """Resistance of a poly resistor of this width and length from device_figures' table."""
    if width not in table:
        raise ValueError(f"no resistor measured at w = {width * 1e6:g} um")
    r_end, per_m = table[width]
    return r_end + per_m * length


# --- The sizes drawn in the netlists ----------------------------------------------------------
# instance: (file under circuits/, model, parameters read)
NETLIST_DEVICES = {
    "XLG": ("pohreu.spice", "ind_q10", ("l",)),
    "XLS": ("pohreu.spice", "ind_q10", ("l",)),
    "XL1": ("pohreu.spice", "ind_q10", ("l",)),
    **{x: ("pohreu_core.spice", "cap_cmim", ("w", "l")) for x in ("XCM", "XCIN", "XCT", "XCC", "XCOUT")},
    **{x: ("pohreu_core.spice", "rppd", ("w", "l")) for x in ("XRT", "XRM")},
    **{x: ("pohreu_core.spice", "rhigh", ("w", "l")) for x in ("XRB1", "XRB2")},
    **{x: ("pohreu_core.spice", "sg13_lv_nmos", ("w", "l", "ng")) for x in ("XM1", "XM2")},
}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
               "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def spice_number(text):
    """A SPICE number with its scale suffix ('8.6n', '0.5u', '48'); anything else raises."""
    m = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def read_netlist(circuits=ROOT / "circuits", devices=NETLIST_DEVICES):
    """{instance: {parameter: value}} for each instance in devices, read from its netlist file.

    An instance line is 'Xname nodes... model p=v ...' ('+' continuation lines joined, '*' and
    ';' comments dropped). A missing instance, a second one of that name, another model, or a
    parameter that is absent or not a plain number raises ValueError naming the file and line."""
    found = {}
    for fname in sorted({f for f, _, _ in devices.values()}):
        path = pathlib.Path(circuits) / fname
        lines = []
        for no, raw in enumerate(path.read_text().splitlines(), 1):
            text = raw.split(";")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append((no, text))
        for no, text in lines:
            words = PARAM.sub(" ", text).split()
            name = words[0].upper()
            if name not in devices or devices[name][0] != fname:
                continue
            where = f"{path}:{no}"
            if name in found:
                raise ValueError(f"{where}: a second instance {name}")
            model, params = devices[name][1], devices[name][2]
            if words[-1].lower() != model:
                raise ValueError(f"{where}: {name} is a {words[-1]}, expected {model}")
            given = {k.lower(): v for k, v in PARAM.findall(text)}
            missing = [k for k in params if k not in given]
            if missing:
                raise ValueError(f"{where}: {name} gives no {', '.join(missing)}")
            try:
                found[name] = {k: spice_number(given[k]) for k in params}
            except ValueError as e:
                raise ValueError(f"{where}: {name}: {e}") from None
    missing = [f"{n} ({devices[n][1]} in {devices[n][0]})" for n in devices if n not in found]
    if missing:
        raise ValueError(f"{circuits}: no instance {', '.join(missing)}")
    return found


# --- Sizing -----------------------------------------------------------------------------------

@dataclasses.dataclass
class Design:
    """One sizing (SI units): input loop, tank, output, and the bias resistors it assumes."""
    cm: float; ct: float; cin: float; lg: float; ls: float            # noqa: E702
    req: float; kcc: float; cc: float; c_dev: float                   # noqa: E702
    l1: float; rt: float; ctank: float; g_l1: float                   # noqa: E702
    rm: float; rl: float; cd2: float; rb1: float; rb2: float          # noqa: E702
    cout: float = math.inf            # output DC block (the first-order sizing leaves it out)


def tank(f, req, qload, g_other, c_dev, q=Q_IND):
    """L1, RT and CT of the tank at TANK for conductance 1/req and loaded Q = req / (w L1).

    L1's series loss r = w L1 / q (ind_q10) appears across the tank as g = r / (r^2 + (w L1)^2);
    RT supplies the conductance left after L1, M1's rds and the M2 gate branch (g_other); CT
    tunes L1's susceptance (w L1) / (r^2 + (w L1)^2) with the devices' capacitance c_dev."""
    _positive(f=f, req=req, qload=qload)
    w = omega(f)
    l1 = req / (qload * w)
    r, x = w * l1 / q, w * l1
    g_l1 = r / (r * r + x * x)
    g_rt = 1 / req - g_l1 - g_other
    if g_rt <= 0:
        raise ValueError(f"tank: L1's loss and the devices already load TANK below Req = {req:.0f} ohm")
    ctank = x / (r * r + x * x) / w - c_dev
    if ctank <= 0:
        raise ValueError(f"tank: the devices' {c_dev:.3g} F already exceeds what L1 = {l1:.3g} H needs")
    return l1, 1 / g_rt, ctank, g_l1


def second_stage(m2, rm, cc):
    """M2's load RL = RM || rds2 || 50 ohm, its gate capacitance Cg2 with Cgd2's Miller
    (1 + gm2 RL), and the CC divider kcc = CC / (CC + Cg2). Returns (rl, cg2, kcc)."""
    rl = 1 / (1 / rm + m2.gds + 1 / RS)
    cg2 = m2.cgs + m2.cgd * (1 + m2.gm * rl)
    return rl, cg2, cc / (cc + cg2)


def tank_device_capacitance(m1, req, cc, cg2):
    """Capacitance at TANK besides CT: M1's drain junction, Cgd1 with its Miller from the drain
    side (1 + 1 / (gm1 Req)), and CC in series with Cg2."""
    return m1.cdb + m1.cgd * (1 + 1 / (m1.gm * req)) + cc * cg2 / (cc + cg2)


def size(m1, m2, cm, s21_db=10.0, qload=2.0, cin_ratio=5.0, cc=1.35e-12, rb1=20e3, rb2=40e3, f=F0):
    """Size the LNA around M1 and M2 for one CM. Assumptions:
    - output: RM || rds2 = 50 ohm (S22); M2 works into RL = RM || rds2 || 50 ohm;
    - M2's gate is fed through CC: divider kcc = CC / (CC + Cg2), Cg2 with Cgd2's Miller (1 + gm2 RL);
    - M1's Cgd sees the inverted tank voltage, so the loop capacitance is
      Ct = Cgs1 + CM + Cgd1 (1 + gm1 Req) (Miller; the tank is real at resonance);
    - matched: S21 = 2 RL gm2 kcc gm1 Req / (w Ct 2 Rs), which with the Miller term in Ct gives
      Req = S21 C0 / (a - S21 Cgd1 gm1), C0 = Cgs1 + Cgd1 + CM, a = RL gm2 kcc gm1 / (w Rs);
    - M1's rds is taken as 1/gds1 at TANK (Ls degeneration raises it a little: conservative)."""
    _positive(cm=cm, cc=cc, rb1=rb1, rb2=rb2, cin_ratio=cin_ratio)
    w = omega(f)
    if m2.gds >= 1 / RS:
        raise ValueError("M2's rds alone is below 50 ohm: RM cannot set the output match")
    rm = 1 / (1 / RS - m2.gds)
    rl, cg2, kcc = second_stage(m2, rm, cc)
    s21 = 10 ** (s21_db / 20)
    a = rl * m2.gm * kcc * m1.gm / (w * RS)
    den = a - s21 * m1.cgd * m1.gm
    c0 = m1.cgs + m1.cgd + cm
    if den <= 0:
        raise ValueError(f"S21 of {s21_db} dB is out of reach: M1's Miller capacitance grows "
                         "faster with Req than the gain does")
    req = s21 * c0 / den
    ct = c0 + m1.cgd * m1.gm * req
    cin = cin_ratio * ct
    lg, ls = match_input(f, m1.gm, ct, cin)
    c_dev = tank_device_capacitance(m1, req, cc, cg2)
    l1, rt, ctank, g_l1 = tank(f, req, qload, m1.gds + kcc ** 2 / rb2, c_dev)
    return Design(cm=cm, ct=ct, cin=cin, lg=lg, ls=ls, req=req, kcc=kcc, cc=cc, l1=l1, rt=rt,
                  ctank=ctank, c_dev=c_dev, g_l1=g_l1, rm=rm, rl=rl, cd2=m2.cdb + m2.cgd,
                  rb1=rb1, rb2=rb2)


def netlist_values(n, rppd, rhigh):
    """Element values of the netlist sizes n (read_netlist): inductors as drawn, cap_cmim by
    area and perimeter, rppd and rhigh from the simulated sheet and end resistance (SI units)."""
    v = {x: n[x]["l"] for x in ("XLG", "XLS", "XL1")}
    v.update({x: cmim_value(n[x]["w"], n[x]["l"]) for x in ("XCM", "XCIN", "XCT", "XCC", "XCOUT")})
    v.update({x: resistor_value(rppd, n[x]["w"], n[x]["l"]) for x in ("XRT", "XRM")})
    v.update({x: resistor_value(rhigh, n[x]["w"], n[x]["l"]) for x in ("XRB1", "XRB2")})
    return v


def netlist_design(v, m1, m2, f=F0):
    """The Design the netlists draw (values v from netlist_values), with nothing solved: CT is
    the netlist's, so the tank need not resonate at f. Req is the tank's parallel resistance at
    f, 1 / (1/RT + gds1 + kcc^2/RB2 + L1's loss conductance), and Ct, kcc and the TANK device
    capacitance follow from it as in size()."""
    w, l1 = omega(f), v["XL1"]
    rl, cg2, kcc = second_stage(m2, v["XRM"], v["XCC"])
    r, x = w * l1 / Q_IND, w * l1
    g_l1 = r / (r * r + x * x)
    req = 1 / (1 / v["XRT"] + m1.gds + kcc ** 2 / v["XRB2"] + g_l1)
    return Design(cm=v["XCM"], ct=m1.cgs + v["XCM"] + m1.cgd * (1 + m1.gm * req), cin=v["XCIN"],
                  lg=v["XLG"], ls=v["XLS"], req=req, kcc=kcc, cc=v["XCC"],
                  c_dev=tank_device_capacitance(m1, req, v["XCC"], cg2), l1=l1, rt=v["XRT"],
                  ctank=v["XCT"], g_l1=g_l1, rm=v["XRM"], rl=rl, cd2=m2.cdb + m2.cgd,
                  rb1=v["XRB1"], rb2=v["XRB2"], cout=v["XCOUT"])


def noise_terms(d, m1, m2, f=F0):
    """Noise factor terms of the matched LNA, each referred to the 50 ohm source at T0.

    At match the loop is 2 Rs (Rs + inductor loss R_L + gm1 Ls / Ct), so vs gives
    vgs1 = vs / (jw Ct 2 Rs). M1's drain noise id also flows in Ls and moves vgs1 by
    -Ls id / (Ct 2 Rs): its output is id (Rs + R_L) / (2 Rs). Noise at TANK and at the output
    only sees the later gain. RB1's noise current at G1 acts as a source voltage of it times the
    source-side impedance Rs + R_Lg + j(w Lg - 1/(w CIN)). The rest is the stated estimate
    F_REST: M1's gate resistance, CIN's series resistance and the bias (about 0.01 each). M1's
    induced gate noise and the feedback of its drain noise through Cgd1 are left out: a
    transistor-level .noise run of the first cut's chosen sizes (M2 96 um, 1.0 mA) at tt (ideal
    bias) found them roughly cancelling (gate noise +0.06, drain term 0.18 against this
    formula's 0.28; M1 in all 0.25)."""
    w, t = omega(f), m1.temp
    r_lg, r_ls = omega(F0) * d.lg / Q_IND, omega(F0) * d.ls / Q_IND
    after_tank = (d.req * d.kcc * m2.gm) ** 2           # TANK current to output current, squared
    src = (m1.gm / (w * d.ct * 2 * RS)) ** 2 * after_tank * 4 * K_B * T0 * RS
    xs = w * d.lg - 1 / (w * d.cin)
    return {
        "Lg, Ls loss": (t / T0) * (r_lg + r_ls) / RS,
        "M1 drain": m1.sid * ((RS + r_lg + r_ls) / (2 * RS)) ** 2 * after_tank / src,
        "tank (RT, L1, RB2)": 4 * K_B * t * (1 / d.rt + d.g_l1 + d.kcc ** 2 / d.rb2) * after_tank / src,
        "M2 drain": m2.sid / src,
        "RM": 4 * K_B * t / d.rm / src,
        "RB1": (t / T0) * ((RS + r_lg) ** 2 + xs ** 2) / (d.rb1 * RS),
        "rest (estimate)": F_REST,
    }


def nf_db(d, m1, m2, f=F0):
    return db10(1 + sum(noise_terms(d, m1, m2, f).values()))


# --- Small-signal predictions over frequency (same approximations, no Cgd feed-forward) --------

def tank_impedance(f, d, m1):
    w = omega(f)
    y = (1 / d.rt + m1.gds + d.kcc ** 2 / d.rb2 + 1 / (omega(F0) * d.l1 / Q_IND + 1j * w * d.l1)
         + 1j * w * (d.ctank + d.c_dev))
    return 1 / y


def input_impedance(f, d, m1):
    """Zin at RFIN: CIN and Lg in series with the transistor loop num / yg, where
    num = 1 + ZLs (jw Cs + gm1)        gate voltage per vgs (Cs = Cgs1 + CM; ZLs with its loss)
    yg = jw Cs + jw Cgd1 (num + gm1 Zx)  gate current per vgs (Cgd1 across gate and inverted TANK).
    Returns (Zin, yg)."""
    w = omega(f)
    zls = omega(F0) * d.ls / Q_IND + 1j * w * d.ls
    cs = m1.cgs + d.cm
    num = 1 + zls * (1j * w * cs + m1.gm)
    yg = 1j * w * cs + 1j * w * m1.cgd * (num + m1.gm * tank_impedance(f, d, m1))
    zin = omega(F0) * d.lg / Q_IND + 1j * w * d.lg + 1 / (1j * w * d.cin) + num / yg
    return zin, yg


def output_impedance(f, d, m2):
    """(Zout at RFOUT, Zd at M2's drain): Zd = RM || rds2 || Cd2, then COUT in series."""
    zd = 1 / (1 / d.rm + m2.gds + 1j * omega(f) * d.cd2)
    return zd + (0 if math.isinf(d.cout) else 1 / (1j * omega(f) * d.cout)), zd


def sparams(f, d, m1, m2):
    """S11, S21, S22 at f from the chain vs -> iin -> vgs1 -> TANK -> G2 -> RFOUT."""
    zin, yg = input_impedance(f, d, m1)
    vgs1 = 1 / (RS + zin) / yg                          # per volt of source behind Rs
    zout, zd = output_impedance(f, d, m2)
    vout = vgs1 * m1.gm * tank_impedance(f, d, m1) * d.kcc * m2.gm * zd * RS / (zout + RS)
    return (zin - RS) / (zin + RS), 2 * vout, (zout - RS) / (zout + RS)


def predict(d, m1, m2, f=F0):
    """The predicted figures of one design: S-parameters and NF at f, the worst S11 in the band,
    the S21 peak and the tank's zero-phase frequency on a 5 MHz grid from 2.0 to 2.9 GHz, Re Zin
    by the review R5 formula with Ct as in size() (Cgd1's Miller term in) and with the
    architecture's Ct = Cgs1 + CM, and the full Zin."""
    r_loss = omega(F0) * (d.lg + d.ls) / Q_IND
    band = np.linspace(2.40e9, 2.4835e9, 21)
    sweep = np.linspace(2.0e9, 2.9e9, 181)
    return dict(s=sparams(f, d, m1, m2), nf_db=nf_db(d, m1, m2, f), terms=noise_terms(d, m1, m2, f),
                s11_band=max(abs(sparams(x, d, m1, m2)[0]) for x in band),
                s21_peak_f=sweep[np.argmax([abs(sparams(x, d, m1, m2)[1]) for x in sweep])],
                tank_f=sweep[np.argmin([abs(np.angle(tank_impedance(x, d, m1))) for x in sweep])],
                rezin_r5=input_resistance(m1.gm, d.ls, d.ct) + r_loss,
                rezin_r5_cs=input_resistance(m1.gm, d.ls, m1.cgs + d.cm) + r_loss,
                zin=input_impedance(f, d, m1)[0])


def refine_match(d, m1, f=F0):
    """Lg and Ls that zero the full input impedance's error (input_impedance) at f."""
    def err(x):
        z, _ = input_impedance(f, dataclasses.replace(d, lg=x[0] * 1e-9, ls=x[1] * 1e-9), m1)
        return [z.real - RS, z.imag]
    x, _, ok, msg = fsolve(err, [d.lg * 1e9, d.ls * 1e9], full_output=True)
    if ok != 1 or min(x) <= 0:
        raise ValueError(f"full input match did not converge: {msg}")
    return dataclasses.replace(d, lg=x[0] * 1e-9, ls=x[1] * 1e-9)


def pick_cm(grid, nf, share, req, window_db=0.1, min_share=0.70, req_max=300.0):
    """CM near the NF optimum: among grid points within window_db of the lowest NF, the lowest
    NF that also keeps CM 70 % or more of Cgs1 + CM and Req within its 300 ohm budget; if none
    does, the NF optimum itself. Returns (cm, True when the budgets hold)."""
    near = nf <= np.nanmin(nf) + window_db
    ok = near & (share >= min_share) & (req <= req_max)
    pool = ok if ok.any() else near
    i = int(np.nanargmin(np.where(pool, nf, np.nan)))
    return float(grid[i]), bool(ok.any())


def design(workdir, cm=None, s21_db=10.0, qload=2.0, cin_ratio=5.0, cc=1.35e-12, rb1=20e3,
           rb2=40e3, rt_w=2e-6, rm_w=10e-6, cm_grid=None, circuits=ROOT / "circuits", **dev):
    """The whole flow. Returns a dict: devices, the CM sweep, the chosen design and predictions,
    and under "netlist" the sizes read from circuits/ with their predictions (None when circuits
    is None). The netlist's M1 and M2 must be the devices simulated (dev, or the defaults)."""
    n = None if circuits is None else read_netlist(circuits)
    r_widths, rh_widths = [rt_w, rm_w], []
    if n:
        r_widths += [n[x]["w"] for x in ("XRT", "XRM") if n[x]["w"] not in r_widths]
        rh_widths = sorted({n[x]["w"] for x in ("XRB1", "XRB2")})
    m1, m2, rppd, rhigh = device_figures(workdir, r_widths=tuple(r_widths),
                                         rh_widths=tuple(rh_widths), **dev)
    opts = dict(s21_db=s21_db, qload=qload, cin_ratio=cin_ratio, cc=cc, rb1=rb1, rb2=rb2)
    grid = np.linspace(0.01e-12, 1.2e-12, 1191) if cm_grid is None else np.asarray(cm_grid)
    nf, lg, req = (np.full(grid.size, np.nan) for _ in range(3))
    for i, c in enumerate(grid):
        try:
            d = size(m1, m2, c, **opts)
        except ValueError:
            continue                     # counted and printed: no design at this CM
        nf[i], lg[i], req[i] = nf_db(d, m1, m2), d.lg, d.req
    if np.all(np.isnan(nf)):
        raise ValueError("no CM on the grid gives a design")
    budgets_met = None
    if cm is None:
        cm, budgets_met = pick_cm(grid, nf, grid / (grid + m1.cgs), req)
    d = refine_match(size(m1, m2, cm, **opts), m1)
    out = dict(m1=m1, m2=m2, rppd=rppd, rhigh=rhigh, grid=grid, nf=nf, lg=lg, req=req, d=d,
               rt_w=rt_w, rm_w=rm_w, budgets_met=budgets_met, **predict(d, m1, m2), netlist=None)
    if n:
        drawn = [n[x][k] for x in ("XM1", "XM2") for k in ("w", "ng", "l")]
        sim = [dev.get(k, x) for k, x in (("w1", W1), ("ng1", NG1), ("lg", L_MOS), ("w2", W2),
                                          ("ng2", NG2), ("lg", L_MOS))]
        if not np.allclose(drawn, sim, rtol=1e-9, atol=0):
            raise ValueError(f"the netlist's M1, M2 (w, ng, l) {drawn} are not the devices "
                             f"simulated, {sim}: pass the netlist's sizes, or no circuits")
        v = netlist_values(n, rppd, rhigh)
        nd = netlist_design(v, m1, m2)
        out["netlist"] = dict(sizes=n, values=v, d=nd, **predict(nd, m1, m2))
    return out


def plot(r, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    ax.plot(r["grid"] * 1e12, r["nf"], "b-")
    ax.axvline(r["d"].cm * 1e12, color="gray", ls=":")
    ax.text(r["d"].cm * 1e12 + 0.01, 0.94, f"chosen CM {r['d'].cm * 1e12:.3f} pF", fontsize=8,
            transform=ax.get_xaxis_transform())
    if r["netlist"]:
        cm = r["netlist"]["d"].cm * 1e12
        ax.plot([cm], [r["netlist"]["nf_db"]], "bs", mfc="none", label="netlist sizes, predicted")
        ax.plot([cm], [SIGNOFF_TT["nf_db"]], "k^", label="netlist sizes, sign-off run (tt)")
        ax.legend(loc="lower left", fontsize=7)
    ax.set_xlabel("CM (pF)")
    ax.set_ylabel("NF at 2.45 GHz (dB)", color="b")
    ax2 = ax.twinx()
    ax2.plot(r["grid"] * 1e12, r["lg"] * 1e9, "r--")
    ax2.set_ylabel("Lg (nH)", color="r")
    ax.set_title("Pohreu: NF and Lg against CM (first-order sizing at each CM, tt)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def _mos_line(name, m):
    return (f"{name}: ids {m.ids * 1e3:.3f} mA vgs {m.vgs:.3f} V gm {m.gm * 1e3:.2f} mS "
            f"gds {m.gds * 1e3:.3f} mS cgs {m.cgs * 1e15:.1f} fF cgd {m.cgd * 1e15:.1f} fF "
            f"cdb {m.cdb * 1e15:.1f} fF gamma {m.gamma:.2f}")


def _loop_lines(d, m1):
    cs = m1.cgs + d.cm
    return [f"CM {d.cm * 1e12:.3f} pF: {d.cm / cs:.0%} of Cgs1 + CM, {d.cm / d.ct:.0%} of Ct "
            f"{d.ct * 1e12:.3f} pF (Miller Cgd1 (1 + gm1 Req) = {(d.ct - cs) * 1e15:.0f} fF)",
            f"Req {d.req:.0f} ohm (RT {1 / d.rt * d.req:.0%} of its conductance), loaded Q "
            f"{d.req / (omega(F0) * d.l1):.2f}, kcc {d.kcc:.3f}, TANK device capacitance "
            f"{d.c_dev * 1e15:.0f} fF"]


def report(r):
    m1, m2, d = r["m1"], r["m2"], r["d"]
    s11 = r["s"][0]
    p = print
    p(_mos_line("M1", m1))
    p(_mos_line("M2", m2))
    for kind in ("rppd", "rhigh"):
        for wdt, (r_end, per_m) in r[kind].items():
            p(f"{kind} w {wdt * 1e6:g} um: {per_m * wdt:.1f} ohm/sq, ends {r_end:.2f} ohm")
    bad = int(np.isnan(r["nf"]).sum())
    p(f"CM sweep: {r['grid'].size} points, {bad} without a design; lowest NF "
      f"{np.nanmin(r['nf']):.2f} dB at CM {r['grid'][np.nanargmin(r['nf'])] * 1e12:.2f} pF")
    if r["budgets_met"] is False:
        p("WARNING: no CM near the NF optimum keeps CM >= 70 % of Cgs1 + CM and Req <= 300 ohm")
    p("\n".join(_loop_lines(d, m1)))
    p("First-order choice:")
    p(f"  Lg  {d.lg * 1e9:.2f} nH   Ls {d.ls * 1e9:.2f} nH   L1 {d.l1 * 1e9:.2f} nH (ind_q10)")
    for name, c in (("CM", d.cm), ("CIN", d.cin), ("CT", d.ctank), ("CC", d.cc)):
        s = cmim_side(c)
        p(f"  {name:<4}{c * 1e12:.3f} pF  cap_cmim w = l = {s * 1e6:.2f} um "
          f"({cmim_value(s) * 1e12:.3f} pF)")
    for name, val, wdt in (("RT", d.rt, r["rt_w"]), ("RM", d.rm, r["rm_w"])):
        ln_ = rppd_length(val, wdt, r["rppd"])
        p(f"  {name:<4}{val:.1f} ohm  rppd w = {wdt * 1e6:.2f} um l = {ln_ * 1e6:.2f} um "
          f"({resistor_value(r['rppd'], wdt, ln_):.1f} ohm, ends {r['rppd'][wdt][0]:.1f})")
    p(f"  RB1 {d.rb1 / 1e3:g} kohm, RB2 {d.rb2 / 1e3:g} kohm (inputs)")
    if abs(s11) < 1e-3:
        p("  (S11 at 2.45 GHz is matched by the solve: Lg and Ls zero the full Zin error)")
    cols = [("first-order", r)]
    nl = r["netlist"]
    if nl:
        p("Netlist sizes (circuits/pohreu.spice, circuits/pohreu_core.spice):")
        for x, g in nl["sizes"].items():
            model = NETLIST_DEVICES[x][1]
            if model == "ind_q10":
                p(f"  {x:<6}{model:<13}l={g['l'] * 1e9:g}n")
                continue
            geo = " ".join(f"{k}={g[k]:g}" if k == "ng" else f"{k}={g[k] * 1e6:g}u" for k in g)
            val = ("" if x not in nl["values"] else f"{nl['values'][x] * 1e12:.4g} pF"
                   if model == "cap_cmim" else f"{nl['values'][x]:.1f} ohm")
            p(f"  {x:<6}{model:<13}{geo:<22}{val}".rstrip())
        p("  " + "\n  ".join(_loop_lines(nl["d"], m1)))
        cols.append(("netlist", nl))
    so = SIGNOFF_TT
    p(f"{'Predicted at 2.45 GHz':<34}" + "".join(f"{c:>13}" for c, _ in cols)
      + f"{'sign-off':>13}  (signoff 1.6c sign-off run, tt)")
    rows = [("S21 (dB)", lambda x: db20(x["s"][1]), so["s21_db"]),
            ("S11 (dB)", lambda x: db20(x["s"][0]), so["s11_db"]),
            ("S11 worst, 2.40-2.4835 GHz (dB)", lambda x: db20(x["s11_band"]), so["s11_band_db"]),
            ("S22 (dB)", lambda x: db20(x["s"][2]), so["s22_db"]),
            ("NF (dB)", lambda x: x["nf_db"], so["nf_db"]),
            ("S21 peak (GHz)", lambda x: x["s21_peak_f"] / 1e9, so["s21_peak_ghz"]),
            ("tank resonance, zero phase (GHz)", lambda x: x["tank_f"] / 1e9, None),
            ("Re Zin, R5, Ct with Miller (ohm)", lambda x: x["rezin_r5"], None),
            ("Re Zin, R5, Ct = Cgs1 + CM (ohm)", lambda x: x["rezin_r5_cs"], None),
            ("Re Zin, full (ohm)", lambda x: x["zin"].real, so["zin"].real),
            ("Im Zin, full (ohm)", lambda x: x["zin"].imag, so["zin"].imag)]
    for label, get, ref in rows:
        p(f"  {label:<32}" + "".join(f"{get(x):>13.3f}" for _, x in cols)
          + (f"{ref:>13.3f}" if ref is not None else f"{'-':>13}"))
    p("  (R5: gm1 Ls / Ct + w (Lg + Ls) / 10, Ct = Cgs1 + CM + Cgd1 (1 + gm1 Req) as the sizing uses,\n"
      "   or Cgs1 + CM as the architecture writes it; full: input_impedance, with the inductors'\n"
      "   loss, CIN and Cgd1 across the complex tank)")
    p(f"  {'NF terms (noise factor)':<32}" + "".join(f"{c:>13}" for c, _ in cols))
    for k in r["terms"]:
        p(f"    {k:<30}" + "".join(f"{x['terms'][k]:>13.3f}" for _, x in cols))
    if nl:
        ds21 = db20(nl["s"][1]) - so["s21_db"]
        dnf = nl["nf_db"] - so["nf_db"]
        for what, dv, lim in (("S21", ds21, 1.5), ("NF", dnf, 0.7)):
            verdict = "differs by more than" if abs(dv) > lim else "within"
            p(f"Netlist {what} prediction {verdict} {lim} dB of the sign-off run: {dv:+.2f} dB")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cm", type=float, help="CM in F (default: near the NF optimum)")
    ap.add_argument("--s21-db", type=float, default=10.0)
    ap.add_argument("--qload", type=float, default=2.0, help="tank loaded Q (3 or less)")
    ap.add_argument("--ids", type=float, default=IDS, help="stack current, A")
    ap.add_argument("--vtap", type=float, default=VTAP, help="TAP (= TANK) DC level, V")
    ap.add_argument("--w1", type=float, default=W1, help="M1 width, m")
    ap.add_argument("--ng1", type=int, default=NG1)
    ap.add_argument("--w2", type=float, default=W2, help="M2 width, m")
    ap.add_argument("--ng2", type=int, default=NG2)
    ap.add_argument("--circuits", default=str(ROOT / "circuits"),
                    help="folder of pohreu.spice and pohreu_core.spice to evaluate ('' for none)")
    ap.add_argument("--workdir", default="/tmp/pohreu-design")
    ap.add_argument("--plot", default=str(ROOT / "docs" / "nf_vs_cm.png"),
                    help="PNG of NF and Lg against CM ('' for none)")
    a = ap.parse_args(argv)
    r = design(a.workdir, cm=a.cm, s21_db=a.s21_db, qload=a.qload, ids=a.ids, vtap=a.vtap,
               w1=a.w1, ng1=a.ng1, w2=a.w2, ng2=a.ng2, circuits=a.circuits or None)
    report(r)
    if a.plot:
        pathlib.Path(a.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(r, a.plot)
        print(f"plot: {a.plot}")


if __name__ == "__main__":
    main()
