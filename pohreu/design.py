"""Pohreu design script: the published current-reuse LNA equations, rebuilt, and the SG13G2 sizing.

    python3 -m pohreu.design [--cm 0.2e-12] [--s21-db 10] [--plot doc/nf_vs_cm.png]

The published design is the 2.45 GHz current-reuse LNA in 0.18 um CMOS (Journal of Integrated
Circuits and Systems, 2013, vol. 8 no. 1, pp. 32-42): input impedance (18)-(19), current gain
(21), power gain (22), the worked gain case (IV). Its equations are illegible in the copy at hand,
so they are rebuilt from its circuit (Fig. 3, Fig. 4), each assumption stated where it is used;
tests/test_design.py holds the worked cases. The flow simulates M1, M2 and rppd at tt
(spice.device_figures), sweeps NF against CM (the published Fig. 5, redone), picks CM near its
optimum and prints the sizes and the predicted figures: first-order small-signal estimates, which
the transistor benches judge. pohreu/netlist_check.py puts the drawn sizes through the same
equations.
"""
import argparse
import dataclasses
import math
import pathlib

import numpy as np
from scipy.optimize import fsolve

from pohreu import spice

T0 = 290.0            # noise-figure reference temperature of the source (K)
F0 = 2.45e9           # band centre
Q_IND = 10.0          # lumped inductors: ind_q10, series R = w0 L / 10
RS = 50.0             # port impedance (source and load)
F_REST = 0.05         # noise factor not modelled term by term (see noise_terms)
ROOT = pathlib.Path(__file__).resolve().parents[1]
# M1 and M2 as in circuits/pohreu_core.spice, (w, ng, l), at the bias the sizing assumes: the
# stack current (the budget's 0.95 mA; 0.94 mA on the extracted core at tt) and TAP's DC level,
# also M1's drain (L1 is a DC short).
M1, M2 = (96e-6, 24, 0.13e-6), (192e-6, 48, 0.13e-6)
IDS, VTAP = 0.94e-3, 0.334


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


def db10(x):
    return 10 * math.log10(x)


def db20(x):
    """dB of a magnitude, floored at -120 dB (an exact match would give log10(0))."""
    return 20 * math.log10(max(abs(x), 1e-6))


# --- Input match: (18) ------------------------------------------------------------------------
# Lg, then Cgs1 || CM (together Ct) from gate to source, Ls to ground (Fig. 4). With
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


def match_input(f, gm1, ct, cin=math.inf, q=Q_IND, rs=RS):
    """Lg and Ls for a matched loop with Q-q inductors and the DC block CIN in series (review R5):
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


# --- Gain: (21) and (22) ----------------------------------------------------------------------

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


# --- Tank and second stage --------------------------------------------------------------------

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


# --- Sizing -----------------------------------------------------------------------------------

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


# --- Noise ------------------------------------------------------------------------------------

def noise_terms(d, m1, m2, f=F0):
    """Noise factor terms of the matched LNA, each referred to the 50 ohm source at T0.

    At match vs gives vgs1 = vs / (jw Ct 2 Rs). M1's drain noise id also flows in Ls and moves
    vgs1 by -Ls id / (Ct 2 Rs): its output is id (Rs + R_L) / (2 Rs), R_L the inductors' loss.
    Noise at TANK and at the output sees only the later gain; RB1's noise current at G1 acts
    through Rs + R_Lg + j(w Lg - 1/(w CIN)). F_REST estimates M1's gate resistance, CIN's loss and
    the bias. M1's induced gate noise and its drain noise fed back through Cgd1 are left out: a
    .noise run of the first cut (M2 96 um, 1.0 mA, tt, ideal bias) found them roughly cancelling."""
    w, t, k4 = omega(f), m1.temp, 4 * spice.K_B
    r_lg, r_ls = omega(F0) * d.lg / Q_IND, omega(F0) * d.ls / Q_IND
    after_tank = (d.req * d.kcc * m2.gm) ** 2           # TANK current to output current, squared
    src = (m1.gm / (w * d.ct * 2 * RS)) ** 2 * after_tank * k4 * T0 * RS
    xs = w * d.lg - 1 / (w * d.cin)
    return {
        "Lg, Ls loss": (t / T0) * (r_lg + r_ls) / RS,
        "M1 drain": m1.sid * ((RS + r_lg + r_ls) / (2 * RS)) ** 2 * after_tank / src,
        "tank (RT, L1, RB2)": k4 * t * (1 / d.rt + d.g_l1 + d.kcc ** 2 / d.rb2) * after_tank / src,
        "M2 drain": m2.sid / src,
        "RM": k4 * t / d.rm / src,
        "RB1": (t / T0) * ((RS + r_lg) ** 2 + xs ** 2) / (d.rb1 * RS),
        "rest (estimate)": F_REST,
    }


def nf_db(d, m1, m2, f=F0):
    return db10(1 + sum(noise_terms(d, m1, m2, f).values()))


# --- The whole chain over frequency (same approximations, no Cgd feed-forward) ----------------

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


def sparams(f, d, m1, m2):
    """S11, S21, S22 at f from the chain vs -> iin -> vgs1 -> TANK -> G2 -> RFOUT; at the output
    Zd = RM || rds2 || Cd2 at M2's drain, then COUT in series."""
    zin, yg = input_impedance(f, d, m1)
    vgs1 = 1 / (RS + zin) / yg                          # per volt of source behind Rs
    zd = 1 / (1 / d.rm + m2.gds + 1j * omega(f) * d.cd2)
    zout = zd + (0 if math.isinf(d.cout) else 1 / (1j * omega(f) * d.cout))
    vout = vgs1 * m1.gm * tank_impedance(f, d, m1) * d.kcc * m2.gm * zd * RS / (zout + RS)
    return (zin - RS) / (zin + RS), 2 * vout, (zout - RS) / (zout + RS)


def predict(d, m1, m2, f=F0):
    """S-parameters and NF at f, the worst S11 in the band, the S21 peak and the tank's zero
    phase (5 MHz grid), Re Zin by review R5's formula (Ct with and without Miller), the full Zin."""
    r_loss = omega(F0) * (d.lg + d.ls) / Q_IND
    band, sweep = np.linspace(2.40e9, 2.4835e9, 21), np.linspace(2.0e9, 2.9e9, 181)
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


# --- The flow ---------------------------------------------------------------------------------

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
           rb2=40e3, rt_w=2e-6, rm_w=10e-6, cm_grid=None, m1=M1, m2=M2, ids=IDS, vtap=VTAP):
    """The whole flow. Returns a dict: devices, the CM sweep, the chosen design and its
    predictions."""
    m1, m2, rppd, _ = spice.device_figures(workdir, m1, m2, ids, vtap, r_widths=(rt_w, rm_w))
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
    return dict(m1=m1, m2=m2, rppd=rppd, grid=grid, nf=nf, lg=lg, req=req, d=d, rt_w=rt_w,
                rm_w=rm_w, budgets_met=budgets_met, **predict(d, m1, m2))


def report_lines(r, d, m1):
    """The loop, the tank and the predicted figures of one design d (r: predict's dict)."""
    cs, (s11, s21, s22), z = m1.cgs + d.cm, r["s"], r["zin"]
    return [f"CM {d.cm * 1e12:.3f} pF: {d.cm / cs:.0%} of Cgs1 + CM, {d.cm / d.ct:.0%} of Ct "
            f"{d.ct * 1e12:.3f} pF (Miller Cgd1 (1 + gm1 Req) = {(d.ct - cs) * 1e15:.0f} fF)",
            f"Req {d.req:.0f} ohm (RT {d.req / d.rt:.0%} of its conductance), loaded Q "
            f"{d.req / (omega(F0) * d.l1):.2f}, kcc {d.kcc:.3f}, TANK device capacitance "
            f"{d.c_dev * 1e15:.0f} fF",
            f"Predicted at 2.45 GHz: S21 {db20(s21):.3f} dB, S11 {db20(s11):.3f} dB (worst in "
            f"the band {db20(r['s11_band']):.3f}), S22 {db20(s22):.3f} dB, NF {r['nf_db']:.3f} dB",
            f"  S21 peak {r['s21_peak_f'] / 1e9:.3f} GHz, tank zero phase "
            f"{r['tank_f'] / 1e9:.3f} GHz",
            f"  Zin {z.real:.3f} {z.imag:+.3f}j ohm (full: the inductors' loss, CIN, Cgd1 across "
            f"the tank); R5's gm1 Ls / Ct + w (Lg + Ls) / 10: {r['rezin_r5']:.3f} ohm with Ct "
            f"as sized (Miller in), {r['rezin_r5_cs']:.3f} ohm with Ct = Cgs1 + CM",
            "  NF terms (noise factor): "
            + ", ".join(f"{k} {v:.3f}" for k, v in r["terms"].items())]


def report(r):
    m1, m2, d, p = r["m1"], r["m2"], r["d"], print
    for name, m in (("M1", m1), ("M2", m2)):
        p(f"{name}: ids {m.ids * 1e3:.3f} mA vgs {m.vgs:.3f} V gm {m.gm * 1e3:.2f} mS gds "
          f"{m.gds * 1e3:.3f} mS cgs {m.cgs * 1e15:.1f} fF cgd {m.cgd * 1e15:.1f} fF cdb "
          f"{m.cdb * 1e15:.1f} fF gamma {m.gamma:.2f}")
    for wdt, (r_end, per_m) in r["rppd"].items():
        p(f"rppd w {wdt * 1e6:g} um: {per_m * wdt:.1f} ohm/sq, ends {r_end:.2f} ohm")
    p(f"CM sweep: {r['grid'].size} points, {int(np.isnan(r['nf']).sum())} without a design; lowest "
      f"NF {np.nanmin(r['nf']):.2f} dB at CM {r['grid'][np.nanargmin(r['nf'])] * 1e12:.2f} pF")
    if r["budgets_met"] is False:
        p("WARNING: no CM near the NF optimum keeps CM >= 70 % of Cgs1 + CM and Req <= 300 ohm")
    p(f"First-order choice:\n  Lg  {d.lg * 1e9:.2f} nH   Ls {d.ls * 1e9:.2f} nH   L1 "
      f"{d.l1 * 1e9:.2f} nH (ind_q10)")
    for name, c in (("CM", d.cm), ("CIN", d.cin), ("CT", d.ctank), ("CC", d.cc)):
        s = spice.cmim_side(c)
        p(f"  {name:<4}{c * 1e12:.3f} pF  cap_cmim w = l = {s * 1e6:.2f} um "
          f"({spice.cmim_value(s) * 1e12:.3f} pF)")
    for name, val, wdt in (("RT", d.rt, r["rt_w"]), ("RM", d.rm, r["rm_w"])):
        ln = spice.resistor_length(val, wdt, r["rppd"])
        p(f"  {name:<4}{val:.1f} ohm  rppd w = {wdt * 1e6:.2f} um l = {ln * 1e6:.2f} um "
          f"({spice.resistor_value(r['rppd'], wdt, ln):.1f} ohm, ends {r['rppd'][wdt][0]:.1f})")
    p(f"  RB1 {d.rb1 / 1e3:g} kohm, RB2 {d.rb2 / 1e3:g} kohm (inputs); S11 at 2.45 GHz is matched "
      "by the solve (Lg and Ls zero the full Zin error)")
    p("\n".join(report_lines(r, d, m1)))


def plot(r, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    ax.plot(r["grid"] * 1e12, r["nf"], "b-")
    ax.axvline(r["d"].cm * 1e12, color="gray", ls=":", label=f"chosen CM {r['d'].cm * 1e12:.3f} pF")
    ax.legend(loc="upper center", fontsize=8)
    ax.set_title("Pohreu: NF and Lg against CM (first-order sizing at each CM, tt)", fontsize=9)
    ax.set_xlabel("CM (pF)")
    ax.set_ylabel("NF at 2.45 GHz (dB)", color="b")
    ax.grid(alpha=0.3)
    ax2 = ax.twinx()
    ax2.plot(r["grid"] * 1e12, r["lg"] * 1e9, "r--")
    ax2.set_ylabel("Lg (nH)", color="r")
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cm", type=float, help="CM in F (default: near the NF optimum)")
    ap.add_argument("--s21-db", type=float, default=10.0)
    ap.add_argument("--qload", type=float, default=2.0, help="tank loaded Q (3 or less)")
    ap.add_argument("--ids", type=float, default=IDS, help="stack current, A")
    ap.add_argument("--vtap", type=float, default=VTAP, help="TAP (= TANK) DC level, V")
    ap.add_argument("--workdir", default="/tmp/pohreu-design")
    ap.add_argument("--plot", default=str(ROOT / "doc" / "nf_vs_cm.png"),
                    help="PNG of NF and Lg against CM ('' for none)")
    a = ap.parse_args(argv)
    r = design(a.workdir, cm=a.cm, s21_db=a.s21_db, qload=a.qload, ids=a.ids, vtap=a.vtap)
    report(r)
    if a.plot:
        pathlib.Path(a.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(r, a.plot)
        print(f"plot: {a.plot}")


if __name__ == "__main__":
    main()
