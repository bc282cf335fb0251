"""Pohreu design script: the published current-reuse LNA equations, rebuilt, and the SG13G2 sizing.

    python3 -m pohreu.design [--variant 2.45|5|both] [--cm 0.2e-12] [--s21-db 10] [--plot PNG]
    python3 -m pohreu.design --variant 5 [--view extracted|schematic]
    python3 -m pohreu.design --measure DIR      (the 5 GHz variant's recorded device figures again)

The published design is the 2.45 GHz current-reuse LNA in 0.18 um CMOS (Journal of Integrated
Circuits and Systems, 2013, vol. 8 no. 1, pp. 32-42): input impedance (18)-(19), current gain
(21), power gain (22), the worked gain case (IV). Its equations are illegible in the copy at hand,
so they are rebuilt from its circuit (Fig. 3, Fig. 4), each assumption stated where it is used;
tests/test_design.py holds the worked cases. The flow simulates M1, M2 and rppd at tt
(spice.device_figures), sweeps NF against CM (the published Fig. 5, redone), picks CM near its
optimum and prints the sizes and the predicted figures: first-order small-signal estimates, which
the transistor benches judge. pohreu/netlist_check.py puts the drawn sizes through the same
equations.

The 5 GHz variant (pohreu5, review R18; the section of that name below) takes the same equations
to 5.8 GHz on the kit's RF fingers, recorded from short runs of their own: the tank's capacitance
part by part, Req and the loaded Q, Gm of the matched input and S21 by hand, then the variant's
small-signal circuit (pads, clamps, CB, wiring) at tt and ff_hot, NF, M2's headroom at ss_cold,
the picks with their reasons, and the circuit's own sizes beside them. By default both cases are
printed, side by side at the end.
"""
import argparse
import dataclasses
import math
import pathlib
import re

import numpy as np
from scipy.optimize import fsolve

from pohreu import netlist, spice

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
    fq: float = F0                    # the frequency of the inductors' Q of 10 (ind_q10's fq)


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
    r_lg, r_ls = omega(d.fq) * d.lg / Q_IND, omega(d.fq) * d.ls / Q_IND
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
    y = (1 / d.rt + m1.gds + d.kcc ** 2 / d.rb2 + 1 / (omega(d.fq) * d.l1 / Q_IND + 1j * w * d.l1)
         + 1j * w * (d.ctank + d.c_dev))
    return 1 / y


def input_impedance(f, d, m1):
    """Zin at RFIN: CIN and Lg in series with the transistor loop num / yg, where
    num = 1 + ZLs (jw Cs + gm1)        gate voltage per vgs (Cs = Cgs1 + CM; ZLs with its loss)
    yg = jw Cs + jw Cgd1 (num + gm1 Zx)  gate current per vgs (Cgd1 across gate and inverted TANK).
    Returns (Zin, yg)."""
    w = omega(f)
    zls = omega(d.fq) * d.ls / Q_IND + 1j * w * d.ls
    cs = m1.cgs + d.cm
    num = 1 + zls * (1j * w * cs + m1.gm)
    yg = 1j * w * cs + 1j * w * m1.cgd * (num + m1.gm * tank_impedance(f, d, m1))
    zin = omega(d.fq) * d.lg / Q_IND + 1j * w * d.lg + 1 / (1j * w * d.cin) + num / yg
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
    r_loss = omega(d.fq) * (d.lg + d.ls) / Q_IND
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


# --- The 5 GHz variant (review R18) ---------------------------------------------------------------
# The same LNA at 5.8 GHz (pohreu5, pohreu5_core), its inductors ind_q10 with Q 10 at 5.8 GHz. The
# budget runs on the kit's RF fingers as the circuit writes them (sg13_lv_nmos w=4u l=0.13u ng=1
# rfmode=1, one finger an instance), whose figures at each corner are recorded below from the
# decks of finger_deck(). Two views of each finger: "schematic" (pre_layout=1, as the circuit
# file and a --schematic run hold it) and "extracted" (pre_layout=0, as signoff's extraction
# writes each finger, with the wiring of the drawn 2.45 GHz core added in network5()). The
# budget is the extracted view's, the netlist that the rows judge; the schematic view checks the
# equations against a transistor run of the circuit (tests/test_design.py).

F5 = 5.8e9
BAND5 = (5.725e9, 5.875e9)
VIEWS = {"schematic": "", "extracted": " pre_layout=0"}
# M1 and M2 by their count of 4 um fingers; each finger carries the stack current / count. M1's
# drain sits at TAP (L1 is a DC short), its source at VSS; M2's source at TAP, its drain at D2.
# The counts: M1 and M2 of the 2.45 GHz core (24, 48) and the smaller ones the variant weighs.
M1_FINGERS, M2_FINGERS = (8, 12, 16, 24), (16, 24, 32, 48)
DEVICES5 = {**{f"m1x{n}": ("m1", n) for n in M1_FINGERS},
            **{f"m2x{n}": ("m2", n) for n in M2_FINGERS}}
# Stack current, TAP and D2 (A, V, V) at each corner. Currents: 0.95 mA at tt (the budget's stack,
# R20); 0.926 mA at ff_hot and 0.725 mA at ss_cold, the 2.45 GHz LNA's (doc/design-notes.md: the
# schematic at 2ae2b0d with the chosen G1 clamp, and the sign-off run at the re-centred sizes).
# TAP and D2: measure_bias() of circuits/pohreu5_core.spice with its bias and inductors
# (circuits at 22591d8; build/design5/core_op, `--measure`): stack 0.948, 0.936 and 0.732 mA at tt,
# ff_hot and ss_cold (the 2.45 GHz core 0.955, 0.926 and 0.735 mA, TAP 0.338, 0.354 and 0.292 V,
# D2 1.137, 1.015 and 1.027 V). TAP follows the bias (TR's I*R with MD at M2's density), not
# M2's width.
BIAS5 = {"tt": (0.95e-3, 0.344, 1.137), "ff_hot": (0.926e-3, 0.351, 1.014),
         "ss_cold": (0.725e-3, 0.300, 1.028)}


@dataclasses.dataclass(frozen=True)
class Finger:
    """One RF finger at its bias: gm, gds, the capacitances (gate to source and bulk, gate to drain,
    drain to source and bulk) and the gate's series resistance rg = Re(1/Y11) (the RF card's gate
    resistance and NQS part) from its Y-parameters at 5.8 GHz with source and bulk at AC ground;
    drain noise density sid (A^2/Hz), drain current, VGS, Vdsat (PSP's vdss) and the temperature
    (K) from its operating point."""
    gm: float
    gds: float
    cgs: float
    cgd: float
    cdb: float
    rg: float
    sid: float
    ids: float
    vgs: float
    vdsat: float
    temp: float

    def times(self, n):
        """n fingers in parallel, each its own instance (as the circuit writes them): a Mos."""
        return spice.Mos(gm=n * self.gm, gds=n * self.gds, cgs=n * self.cgs, cgd=n * self.cgd,
                         cdb=n * self.cdb, sid=n * self.sid, ids=n * self.ids, vgs=self.vgs,
                         temp=self.temp)


# Recorded by `python3 -m pohreu.design --measure build/design5` (finger_deck() at each view and
# corner, BIAS5's bias, ngspice 45 with the kit's corner libraries; tests/test_design.py re-runs
# tt and ff_hot and holds these within 0.2 %).
FINGERS5 = {
    ("schematic", "tt", "m1x8"): Finger(
        0.00107821, 8.58075e-05, 4.75888e-15, 2.11014e-15, 1.66104e-15, 93.1255, 1.43343e-23,
        0.000118749, 0.636555, 0.21044, 300.15),
    ("schematic", "tt", "m1x12"): Finger(
        0.000832011, 6.45324e-05, 4.56863e-15, 2.07701e-15, 1.60229e-15, 97.0604, 1.08932e-23,
        7.91658e-05, 0.595185, 0.188955, 300.15),
    ("schematic", "tt", "m1x16"): Finger(
        0.000686415, 5.35607e-05, 4.42722e-15, 2.06105e-15, 1.56789e-15, 100.066, 8.93836e-24,
        5.93743e-05, 0.56918, 0.176372, 300.15),
    ("schematic", "tt", "m1x24"): Finger(
        0.000518292, 4.17166e-05, 4.21498e-15, 2.0453e-15, 1.52832e-15, 104.345, 6.71565e-24,
        3.95829e-05, 0.536369, 0.161924, 300.15),
    ("schematic", "tt", "m2x16"): Finger(
        0.000649393, 3.80781e-05, 4.23055e-15, 1.92567e-15, 1.30871e-15, 104.831, 9.65021e-24,
        5.93708e-05, 0.577205, 0.164197, 300.15),
    ("schematic", "tt", "m2x24"): Finger(
        0.000489288, 3.0293e-05, 3.9568e-15, 1.916e-15, 1.27553e-15, 109.523, 7.37724e-24,
        3.95794e-05, 0.542424, 0.150525, 300.15),
    ("schematic", "tt", "m2x32"): Finger(
        0.000403981, 2.54355e-05, 3.74666e-15, 1.91007e-15, 1.25797e-15, 111.776, 6.01523e-24,
        2.96839e-05, 0.520323, 0.143339, 300.15),
    ("schematic", "tt", "m2x48"): Finger(
        0.00031238, 1.94363e-05, 3.45315e-15, 1.90285e-15, 1.23928e-15, 112.362, 4.40629e-24,
        1.97883e-05, 0.492755, 0.136236, 300.15),
    ("schematic", "ff_hot", "m1x8"): Finger(
        0.000934045, 9.15551e-05, 4.63947e-15, 2.12596e-15, 1.58088e-15, 93.0332, 1.74256e-23,
        0.00011575, 0.531285, 0.238403, 398.15),
    ("schematic", "ff_hot", "m1x12"): Finger(
        0.000719242, 6.79247e-05, 4.41866e-15, 2.08842e-15, 1.52935e-15, 96.4564, 1.30784e-23,
        7.71669e-05, 0.484705, 0.217048, 398.15),
    ("schematic", "ff_hot", "m1x16"): Finger(
        0.000591742, 5.58943e-05, 4.25421e-15, 2.07025e-15, 1.49883e-15, 98.8247, 1.06108e-23,
        5.78755e-05, 0.455348, 0.204995, 398.15),
    ("schematic", "ff_hot", "m1x24"): Finger(
        0.000444755, 4.28708e-05, 4.01262e-15, 2.0519e-15, 1.46362e-15, 101.714, 7.81995e-24,
        3.85841e-05, 0.418166, 0.19167, 398.15),
    ("schematic", "ff_hot", "m2x16"): Finger(
        0.000571203, 4.48826e-05, 4.05808e-15, 1.96647e-15, 1.25619e-15, 101.852, 1.11048e-23,
        5.78718e-05, 0.469809, 0.195205, 398.15),
    ("schematic", "ff_hot", "m2x24"): Finger(
        0.000433325, 3.50998e-05, 3.76728e-15, 1.95526e-15, 1.22718e-15, 104.185, 8.25087e-24,
        3.85805e-05, 0.4314, 0.183049, 398.15),
    ("schematic", "ff_hot", "m2x32"): Finger(
        0.000357767, 2.89973e-05, 3.5634e-15, 1.94841e-15, 1.21145e-15, 104.625, 6.58532e-24,
        2.89349e-05, 0.407083, 0.176926, 398.15),
    ("schematic", "ff_hot", "m2x48"): Finger(
        0.00027253, 2.16392e-05, 3.30255e-15, 1.93995e-15, 1.1939e-15, 103.406, 4.69405e-24,
        1.92894e-05, 0.376553, 0.171006, 398.15),
    ("schematic", "ss_cold", "m1x8"): Finger(
        0.000969606, 6.78999e-05, 4.79761e-15, 2.08934e-15, 1.72129e-15, 97.1458, 9.63082e-24,
        9.06231e-05, 0.693442, 0.178128, 233.15),
    ("schematic", "ss_cold", "m1x12"): Finger(
        0.000750999, 5.08171e-05, 4.63518e-15, 2.0565e-15, 1.67104e-15, 102.274, 7.36189e-24,
        6.04151e-05, 0.658407, 0.158137, 233.15),
    ("schematic", "ss_cold", "m1x16"): Finger(
        0.000622539, 4.20212e-05, 4.516e-15, 2.04093e-15, 1.64173e-15, 106.367, 6.07872e-24,
        4.53111e-05, 0.636487, 0.146171, 233.15),
    ("schematic", "ss_cold", "m1x24"): Finger(
        0.000474176, 3.26385e-05, 4.33813e-15, 2.02616e-15, 1.60791e-15, 112.634, 4.62129e-24,
        3.02072e-05, 0.609021, 0.132118, 233.15),
    ("schematic", "ss_cold", "m2x16"): Finger(
        0.000601443, 2.91331e-05, 4.36358e-15, 1.92466e-15, 1.4005e-15, 112.063, 6.54139e-24,
        4.53081e-05, 0.644308, 0.135709, 233.15),
    ("schematic", "ss_cold", "m2x24"): Finger(
        0.000453557, 2.32822e-05, 4.14658e-15, 1.91736e-15, 1.3697e-15, 119.663, 5.07944e-24,
        3.02041e-05, 0.615725, 0.122038, 233.15),
    ("schematic", "ss_cold", "m2x32"): Finger(
        0.000371652, 1.97892e-05, 3.96982e-15, 1.91291e-15, 1.35266e-15, 124.795, 4.20847e-24,
        2.26522e-05, 0.597503, 0.114403, 233.15),
    ("schematic", "ss_cold", "m2x48"): Finger(
        0.000283021, 1.55674e-05, 3.69512e-15, 1.90754e-15, 1.33419e-15, 130.04, 3.17201e-24,
        1.51005e-05, 0.574515, 0.106288, 233.15),
    ("extracted", "tt", "m1x8"): Finger(
        0.00107975, 8.53397e-05, 3.35049e-15, 1.34992e-15, 1.60155e-15, 97.3972, 1.43343e-23,
        0.000118749, 0.636555, 0.21044, 300.15),
    ("extracted", "tt", "m1x12"): Finger(
        0.000833457, 6.41084e-05, 3.20699e-15, 1.32537e-15, 1.55618e-15, 102.4, 1.08932e-23,
        7.91658e-05, 0.595185, 0.188955, 300.15),
    ("extracted", "tt", "m1x16"): Finger(
        0.000687799, 5.31622e-05, 3.1003e-15, 1.31364e-15, 1.52967e-15, 106.262, 8.93836e-24,
        5.93743e-05, 0.56918, 0.176372, 300.15),
    ("extracted", "tt", "m1x24"): Finger(
        0.000519592, 4.13485e-05, 2.94014e-15, 1.30215e-15, 1.49924e-15, 111.853, 6.71565e-24,
        3.95829e-05, 0.536369, 0.161924, 300.15),
    ("extracted", "tt", "m2x16"): Finger(
        0.000650684, 3.7744e-05, 2.9515e-15, 1.21831e-15, 1.27325e-15, 112.494, 9.65021e-24,
        5.93708e-05, 0.577205, 0.164197, 300.15),
    ("extracted", "tt", "m2x24"): Finger(
        0.000490476, 2.99852e-05, 2.74482e-15, 1.21161e-15, 1.24869e-15, 118.838, 7.37724e-24,
        3.95794e-05, 0.542424, 0.150525, 300.15),
    ("extracted", "tt", "m2x32"): Finger(
        0.000405082, 2.51447e-05, 2.58609e-15, 1.20751e-15, 1.23575e-15, 122.123, 6.01523e-24,
        2.96839e-05, 0.520323, 0.143339, 300.15),
    ("extracted", "tt", "m2x48"): Finger(
        0.000313342, 1.91668e-05, 2.36429e-15, 1.20253e-15, 1.22206e-15, 123.57, 4.40629e-24,
        1.97883e-05, 0.492755, 0.136236, 300.15),
    ("extracted", "ff_hot", "m1x8"): Finger(
        0.000935486, 9.11006e-05, 3.25836e-15, 1.36113e-15, 1.5294e-15, 97.3871, 1.74256e-23,
        0.00011575, 0.531285, 0.238403, 398.15),
    ("extracted", "ff_hot", "m1x12"): Finger(
        0.000720566, 6.75152e-05, 3.09189e-15, 1.33342e-15, 1.48951e-15, 101.813, 1.30784e-23,
        7.71669e-05, 0.484705, 0.217048, 398.15),
    ("extracted", "ff_hot", "m1x16"): Finger(
        0.000592988, 5.5511e-05, 2.96786e-15, 1.32011e-15, 1.46591e-15, 104.935, 1.06108e-23,
        5.78755e-05, 0.455348, 0.204995, 398.15),
    ("extracted", "ff_hot", "m1x24"): Finger(
        0.00044589, 4.2519e-05, 2.78558e-15, 1.3068e-15, 1.43871e-15, 108.865, 7.81995e-24,
        3.85841e-05, 0.418166, 0.19167, 398.15),
    ("extracted", "ff_hot", "m2x16"): Finger(
        0.000572374, 4.45529e-05, 2.81931e-15, 1.24672e-15, 1.22448e-15, 109.026, 1.11048e-23,
        5.78718e-05, 0.469809, 0.195205, 398.15),
    ("extracted", "ff_hot", "m2x24"): Finger(
        0.000434369, 3.47965e-05, 2.59979e-15, 1.23893e-15, 1.20305e-15, 112.429, 8.25087e-24,
        3.85805e-05, 0.4314, 0.183049, 398.15),
    ("extracted", "ff_hot", "m2x32"): Finger(
        0.000358717, 2.87104e-05, 2.44583e-15, 1.23418e-15, 1.1915e-15, 113.36, 6.58532e-24,
        2.89349e-05, 0.407083, 0.176926, 398.15),
    ("extracted", "ff_hot", "m2x48"): Finger(
        0.000273351, 2.13716e-05, 2.24882e-15, 1.22832e-15, 1.17866e-15, 112.301, 4.69405e-24,
        1.92894e-05, 0.376553, 0.171006, 398.15),
    ("extracted", "ss_cold", "m1x8"): Finger(
        0.000971347, 6.7448e-05, 3.3829e-15, 1.33592e-15, 1.66876e-15, 102.239, 9.63208e-24,
        9.06409e-05, 0.69346, 0.178138, 233.15),
    ("extracted", "ss_cold", "m1x12"): Finger(
        0.000752607, 5.0399e-05, 3.26034e-15, 1.31141e-15, 1.62996e-15, 108.698, 7.36242e-24,
        6.04217e-05, 0.658416, 0.158142, 233.15),
    ("extracted", "ss_cold", "m1x16"): Finger(
        0.000624089, 4.16244e-05, 3.17043e-15, 1.29986e-15, 1.6074e-15, 113.89, 6.07903e-24,
        4.53145e-05, 0.636492, 0.146174, 233.15),
    ("extracted", "ss_cold", "m1x24"): Finger(
        0.000475666, 3.22677e-05, 3.03625e-15, 1.28897e-15, 1.58143e-15, 121.922, 4.62144e-24,
        3.02086e-05, 0.609024, 0.132119, 233.15),
    ("extracted", "ss_cold", "m2x16"): Finger(
        0.00060291, 2.8791e-05, 3.05517e-15, 1.21761e-15, 1.36748e-15, 121.227, 6.54149e-24,
        4.53092e-05, 0.64431, 0.135709, 233.15),
    ("extracted", "ss_cold", "m2x24"): Finger(
        0.000454975, 2.29626e-05, 2.89147e-15, 1.21256e-15, 1.34457e-15, 131.123, 5.07954e-24,
        3.0205e-05, 0.615727, 0.122039, 233.15),
    ("extracted", "ss_cold", "m2x32"): Finger(
        0.000373021, 1.94848e-05, 2.75806e-15, 1.20949e-15, 1.33193e-15, 138.002, 4.20858e-24,
        2.26531e-05, 0.597505, 0.114404, 233.15),
    ("extracted", "ss_cold", "m2x48"): Finger(
        0.000284289, 1.52837e-05, 2.55062e-15, 1.2058e-15, 1.31827e-15, 145.484, 3.17218e-24,
        1.51015e-05, 0.574519, 0.106289, 233.15),
}

# Wiring of the drawn 2.45 GHz core, Magic's extraction (signoff sim signoff/pohreu_core.toml
# sparam --corner tt --samples 0 --out build/design5/x245, netlists/pohreu_core.spice at 4b077e7),
# summed between the nets that the small-signal circuit keeps (None: an AC ground: VSS, VDD, TAP,
# the clamp's CX, the bias nodes), the MIMs' bottom plates taken out (they follow each MIM's size,
# plate()), in F. The variant is drawn by the same script, so its wiring is budgeted as the
# 2.45 GHz core's, the parts along a transistor's fingers scaled with its finger count (G1's gate
# buses and M1's drain and source straps side by side with M1's 24; G2's buses and D2's straps
# with M2's 48): an estimate until the variant's core is drawn and extracted.
WIRING5 = [("g1", None, 33.98e-15, "m1"), ("g1", "in", 2.77e-15, None),
           ("g1", "src", 8.68e-15, "m1"), ("g1", "tank", 4.22e-15, "m1"),
           ("tank", None, 12.68e-15, None), ("tank", "src", 29.20e-15, "m1"),
           ("tank", "g2", 4.15e-15, None), ("src", None, 12.55e-15, "m1"),
           ("g2", None, 31.97e-15, "m2"), ("g2", "d2", 7.10e-15, "m2"),
           ("d2", None, 121.06e-15, "m2"), ("d2", "rfout", 5.33e-15, None),
           ("rfout", None, 2.69e-15, None)]
WIRED_FINGERS = {"m1": 24, "m2": 48}   # M1's and M2's fingers in the drawing WIRING5 comes from


def wiring5(n1, n2):
    """WIRING5 for M1 of n1 and M2 of n2 fingers: [(node, node, F)]."""
    k = {None: 1.0, "m1": n1 / WIRED_FINGERS["m1"], "m2": n2 / WIRED_FINGERS["m2"]}
    return [(a, b, c * k[dev]) for a, b, c, dev in WIRING5]


# Wire loads outside the core, circuits/pohreu5.spice (F).
WIRE_LOADS5 = {"rfin": 15e-15, "in": 10e-15, "src": 10e-15, "tank": 10e-15, "tap": 10e-15,
               "rfout": 10e-15}
# The RF pad at RFIN and RFOUT (doc/design-notes.md, the pad's sign-off run): 54.7 fF of the ESD
# diodes' junctions at their bias (the schematic's pad) and 62.7 fF of its own wiring (extracted).
PAD_JUNCTION, PAD_WIRING = 54.7e-15, 62.7e-15
# The ESD clamps' capacitance per metre of each device's width (doc/design-notes.md, "What the
# clamps cost", the kit's models at tt): G1's three devices 45 fF at 40 um each, D2's two 98 fF at
# 80 um each.
CLAMP_G1_PER_M, CLAMP_D2_PER_M = 45e-15 / 40e-6, 98e-15 / 80e-6
# A MIM's bottom plate (Metal5) to the substrate (the architecture's Wire loads section).
PLATE_AREA, PLATE_EDGE = 7e-6, 27.5e-12          # F/m^2, F/m
# The kit's poly resistors at tt (the kit's sheet and end resistances; tests hold the rppd figures
# against a simulation): rppd 260 ohm/sq and 35 ohm um / w an end; rhigh 1360 ohm/sq on w less
# 0.08 um and 80 ohm um / w an end.
RPPD_SHEET, RPPD_END, RHIGH_SHEET, RHIGH_END, RHIGH_DW = 260.0, 35e-6, 1360.0, 80e-6, 0.08e-6
# Headroom (the architecture's budgets): VDS at least Vdsat + 0.1 V; VB2 at most VDD - 0.15 V.
HEADROOM, VB2_MARGIN = 0.1, 0.15


def rppd_value(w, l, k=1.0):
    return k * (RPPD_SHEET * l / w + 2 * RPPD_END / w)


def rhigh_value(w, l, k=1.0):
    return k * (RHIGH_SHEET * l / (w - RHIGH_DW) + 2 * RHIGH_END / w)


def rppd_length(r, w):
    """Length (10 nm grid) of an rppd resistor of r ohm at width w, at tt."""
    return round((r - 2 * RPPD_END / w) * w / RPPD_SHEET * 1e8) / 1e8


def plate(geo):
    """A MIM's bottom-plate capacitance to the substrate; geo = (w, l) or None."""
    return 0.0 if geo is None else PLATE_AREA * geo[0] * geo[1] + PLATE_EDGE * 2 * (geo[0] + geo[1])


def passive_factors(corner):
    """(MIM, rppd, rhigh) multipliers at a corner: the kit's sheet figures of its corner sections
    (cap_bcs 0.9, cap_wcs 1.1; rppd 234 and 286 ohm/sq, rhigh 1020 and 1700 ohm/sq) and the
    resistors' temperature coefficients (+170 and -2300 ppm/K from 27 C)."""
    _, res, cap, _, temp = spice.CORNERS[corner]
    kc = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}[cap]
    kp = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}[res] / 260.0
    kh = {"res_typ": 1360.0, "res_bcs": 1020.0, "res_wcs": 1700.0}[res] / 1360.0
    return kc, kp * (1 + 170e-6 * (temp - 27)), kh * (1 - 2300e-6 * (temp - 27))


# --- The kit's fingers and the bias, by short runs of their own ---------------------------------

FINGER_PAIR = """\
* {name}: {n} fingers share the stack current; drain {vd} V, source {vs} V, {ids:.6g} A a finger.
* Copy A takes 1 V AC at the gate (Y11, Y21), copy B 1 V AC at the drain (Y12, Y22). A B source
* sets each gate's DC voltage for the drain current; 1 ohm and 1 F hold it at AC ground.
VDA{i} da{i} 0 {vd} AC 0
VSA{i} sa{i} 0 {vs}
BA{i} ha{i} 0 V = max(0.2, min(1.3, 0.5 + 1e8*({ids:.6g} + i(VDA{i}))))
RA{i} ha{i} fa{i} 1
CA{i} fa{i} 0 1
VGA{i} ga{i} fa{i} DC 0 AC 1
XA{i} da{i} ga{i} sa{i} 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1{extra}
VDB{i} db{i} 0 {vd} AC 1
VSB{i} sb{i} 0 {vs}
BB{i} hb{i} 0 V = max(0.2, min(1.3, 0.5 + 1e8*({ids:.6g} + i(VDB{i}))))
RB{i} hb{i} fb{i} 1
CB{i} fb{i} 0 1
VGB{i} gb{i} fb{i} DC 0 AC 0
XB{i} db{i} gb{i} sb{i} 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1{extra}
"""
OP_FIGURES = ("ids", "vgs", "vdss", "sid")


def finger_deck(view, corner, devices=None):
    """A plain ngspice deck: one finger of each of devices ({name: ("m1" or "m2", count)}, default
    DEVICES5) at BIAS5's bias, its operating point and its Y-parameters at 5.8 GHz. Returns (deck,
    the names it prints)."""
    istack, vtap, vd2 = BIAS5[corner]
    parts, names, lets = [], [], []
    for i, (name, (kind, n)) in enumerate((devices or DEVICES5).items()):
        vd, vs = (vtap, 0.0) if kind == "m1" else (vd2, vtap)
        parts.append(FINGER_PAIR.format(name=name, n=n, i=i, vd=vd, vs=vs, ids=istack / n,
                                        extra=VIEWS[view]))
        names += [f"@n.xa{i}.nsg13_lv_nmos[{p}]" for p in OP_FIGURES]
        for y, src in (("y11", f"vga{i}"), ("y21", f"vda{i}"), ("y12", f"vgb{i}"),
                       ("y22", f"vdb{i}")):
            lets += [f"let {y}r{i} = real(-i({src}))", f"let {y}i{i} = imag(-i({src}))"]
            names += [f"{y}r{i}", f"{y}i{i}"]
    op_names = [x for x in names if x.startswith("@")]
    ac_names = [x for x in names if not x.startswith("@")]
    deck = "\n".join([
        f"* Pohreu's RF fingers at {corner} ({view}): operating point, Y-parameters at {F5:g} Hz",
        spice.header(corner), ".options method=gear reltol=1e-4", *parts, ".control", "op",
        *(f"print {x}" for x in op_names), f"ac lin 1 {F5:g} {F5:g}", *lets,
        *(f"print {x}" for x in ac_names), ".endc", ".end", ""])
    return deck, names


def measure_fingers(workdir, view, corner, devices=None):
    """{device: Finger} of devices (default DEVICES5) from finger_deck() run in workdir."""
    devices = devices or DEVICES5
    deck, names = finger_deck(view, corner, devices)
    tag = "_".join(devices) if devices is not DEVICES5 else "all"
    v = spice.parse_prints(spice.run(deck, workdir, name=f"fingers_{view}_{corner}_{tag}.sp"),
                           names)
    w, temp = omega(F5), spice.CORNERS[corner][4] + 273.15
    out = {}
    for i, name in enumerate(devices):
        op = {p: v[f"@n.xa{i}.nsg13_lv_nmos[{p}]"] for p in OP_FIGURES}
        y = {k: complex(v[f"{k}r{i}"], v[f"{k}i{i}"]) for k in ("y11", "y21", "y12", "y22")}
        out[name] = Finger(gm=y["y21"].real, gds=y["y22"].real,
                           cgs=(y["y11"].imag + y["y12"].imag) / w, cgd=-y["y12"].imag / w,
                           cdb=(y["y22"].imag + y["y12"].imag) / w, rg=(1 / y["y11"]).real,
                           sid=op["sid"], ids=op["ids"],
                           vgs=op["vgs"], vdsat=op["vdss"], temp=temp)
    return out


BIAS_DECK = """\
* {cell} with its bias at {corner}: the operating point (the bias's start-up acts in DC, so the
* running state is the only one; the stack current is checked), its inductors, 50 ohm ports
{header}
.options method=gear reltol=1e-4
.include {circuits}/ind_q10.spice
.include {circuits}/pohreu_bias.spice
.include {circuits}/{cell}.spice
VDD vdd 0 {{vdd}}
XLG rfin in ind_q10 l={lg} fq={fq}
XLS src 0 ind_q10 l={ls} fq={fq}
XL1 tank tap ind_q10 l={l1} fq={fq}
XCORE in src tank tap rfout vdd 0 vdd {cell}
RS rfin 0 50
RL rfout 0 50
.control
op
let istack = l.xls.l1#branch
let vtap = v(tap)
let vd2 = v(xcore.d2)
let vg2 = v(xcore.g2)
print istack vtap vd2 vg2
.endc
.end
"""


def measure_bias(workdir, corner, cell="pohreu5_core", top="pohreu5"):
    """The stack current, TAP, D2 and G2 of the circuit's core with its bias at a corner, with the
    inductors of circuits/TOP.spice."""
    ind = netlist.instances(netlist.CIRCUITS / f"{top}.spice", top)
    fq = ind["XLG"].params.get("fq", F0)
    deck = BIAS_DECK.format(cell=cell, corner=corner, header=spice.header(corner),
                            circuits=netlist.CIRCUITS, fq=f"{fq:g}",
                            **{k: f"{ind[x].params['l']:g}" for k, x in
                               (("lg", "XLG"), ("ls", "XLS"), ("l1", "XL1"))})
    out = spice.run(deck, workdir, name=f"bias_{cell}_{corner}.sp")
    b = spice.parse_prints(out, ["istack", "vtap", "vd2", "vg2"])
    if not b["istack"] > 0.3e-3:
        raise spice.SpiceError(f"{cell} at {corner}: stack current {b['istack']:.3g} A, the bias "
                               "did not start")
    return b


def measure(workdir):
    """Every recorded figure again: the bias of both cores and the fingers at every view and
    corner; prints FINGERS5 as Python."""
    wd = pathlib.Path(workdir)
    for cell, top in (("pohreu5_core", "pohreu5"), ("pohreu_core", "pohreu")):
        for corner in BIAS5:
            b = measure_bias(wd / "core_op", corner, cell, top)
            print(f"# {cell} {corner}: stack {b['istack'] * 1e3:.3f} mA, TAP {b['vtap']:.3f} V, "
                  f"D2 {b['vd2']:.3f} V, G2 {b['vg2']:.3f} V")
    for view in VIEWS:
        for corner in BIAS5:
            for name, x in measure_fingers(wd / "fingers", view, corner).items():
                vals = [f"{getattr(x, k):.6g}" for k in Finger.__dataclass_fields__]
                print(f'    ("{view}", "{corner}", "{name}"): Finger(\n        '
                      + ", ".join(vals[:7]) + ",\n        " + ", ".join(vals[7:]) + "),")


# --- The variant's circuit, small-signal --------------------------------------------------------

@dataclasses.dataclass
class Variant:
    """The variant's sizes: M1's and M2's 4 um fingers; Lg, Ls, L1 (H, ind_q10 at 5.8 GHz); the
    MIMs as (w, l) in m (ct None: no CT); RT and RM (rppd) and RB1, RB2 (rhigh) in ohm at tt (rt
    inf: no RT); the ESD clamps' device widths at G1 and D2 (m); CB's MIMs."""
    n1: int
    n2: int
    lg: float
    ls: float
    l1: float
    cin: tuple
    cm: tuple
    ct: tuple
    cc: tuple
    cout: tuple
    rt: float
    rm: float
    rb1: float
    rb2: float
    clamp_g1: float
    clamp_d2: float
    cb: tuple = ((57e-6, 57e-6), (57e-6, 57e-6))


MEASURED5 = {}       # fingers at counts FINGERS5 does not hold, measured by ensure_fingers()


def finger5(view, corner, kind, n):
    """The Finger of M1 or M2 (kind "m1", "m2") of n fingers: FINGERS5's, or one that
    ensure_fingers() measured; KeyError names the count that neither holds."""
    key = (view, corner, f"{kind}x{n}")
    if key in FINGERS5:
        return FINGERS5[key]
    if key in MEASURED5:
        return MEASURED5[key]
    raise KeyError(f"{kind.upper()} of {n} fingers ({view}, {corner}) is neither recorded in "
                   "FINGERS5 nor measured (ensure_fingers)")


def ensure_fingers(workdir, n1, n2):
    """Measure M1 of n1 and M2 of n2 fingers at every view and corner unless FINGERS5 holds them.
    Returns the names measured now."""
    need = {f"{k}x{n}": (k, n) for k, n in (("m1", n1), ("m2", n2)) if f"{k}x{n}" not in DEVICES5}
    if need:
        for view in VIEWS:
            for corner in BIAS5:
                for name, x in measure_fingers(workdir, view, corner, need).items():
                    MEASURED5[(view, corner, name)] = x
    return sorted(need)


def devices5(v, corner="tt", view="extracted"):
    """M1 and M2 (Mos) of a Variant at a corner: a finger's figures times the count."""
    return (finger5(view, corner, "m1", v.n1).times(v.n1),
            finger5(view, corner, "m2", v.n2).times(v.n2))


def gate_resistance5(v, corner="tt", view="extracted"):
    """M1's and M2's gate series resistance (ohm): a finger's rg over the count of fingers."""
    return (finger5(view, corner, "m1", v.n1).rg / v.n1,
            finger5(view, corner, "m2", v.n2).rg / v.n2)


def network5(v, m1, m2, corner="tt", view="extracted"):
    """The variant's small-signal circuit: ([(node, node, kind, value)], [(drain, source, gate,
    source, gm)]). Nodes: rfin in g1 src tank tap g2 d2 rfout, and g1i, g2i behind the gates'
    series resistance; None is an AC ground (VSS, VDD, VB1, VB2); TAP is held by CB. kind C (F), R
    (ohm), G (S) or L (H, with ind_q10's loss at 5.8 GHz). Each transistor: rg into the gate, Cgs
    gate to source, Cgd gate to drain, gds drain to source, Cdb drain to VSS (the junction), gm
    from drain to source. The extracted view adds the pad's wiring, the MIMs' bottom plates and
    WIRING5 (its nets to TAP counted to VSS)."""
    kc, kp, kh = passive_factors(corner)
    mim = (lambda g: 0.0 if g is None else kc * spice.cmim_value(*g))
    rg1, rg2 = gate_resistance5(v, corner, view)
    drawn = view == "extracted"
    pad = PAD_JUNCTION + (PAD_WIRING if drawn else 0.0)
    pl = (lambda g: plate(g) if drawn else 0.0)
    e = [("rfin", None, "C", pad + WIRE_LOADS5["rfin"]), ("rfin", "in", "L", v.lg),
         ("in", None, "C", WIRE_LOADS5["in"] + pl(v.cin)), ("in", "g1", "C", mim(v.cin)),
         ("g1", None, "C", CLAMP_G1_PER_M * v.clamp_g1), ("g1", None, "R", kh * v.rb1),
         ("g1", "src", "C", mim(v.cm)), ("src", None, "C", WIRE_LOADS5["src"] + pl(v.cm)),
         ("src", None, "L", v.ls),
         ("g1", "g1i", "R", rg1), ("g1i", "src", "C", m1.cgs), ("g1i", "tank", "C", m1.cgd),
         ("tank", None, "C", m1.cdb), ("tank", "src", "G", m1.gds),
         ("tank", "tap", "L", v.l1), ("tank", "tap", "C", mim(v.ct)),
         ("tank", None, "C", WIRE_LOADS5["tank"] + pl(v.cc)),
         ("tap", None, "C", sum(mim(g) for g in v.cb) + WIRE_LOADS5["tap"] + pl(v.ct)),
         ("tank", "g2", "C", mim(v.cc)), ("g2", None, "R", kh * v.rb2),
         ("g2", "g2i", "R", rg2), ("g2i", "tap", "C", m2.cgs), ("g2i", "d2", "C", m2.cgd),
         ("d2", None, "C", m2.cdb), ("d2", "tap", "G", m2.gds),
         ("d2", None, "R", kp * v.rm), ("d2", None, "C", CLAMP_D2_PER_M * v.clamp_d2),
         ("d2", "rfout", "C", mim(v.cout)),
         ("rfout", None, "C", pad + WIRE_LOADS5["rfout"] + pl(v.cout))]
    if not math.isinf(v.rt):
        e.append(("tank", "tap", "R", kp * v.rt))
    if drawn:
        e += [(a, b, "C", c) for a, b, c in wiring5(v.n1, v.n2)]
    return e, [("tank", "src", "g1i", "src", m1.gm), ("d2", "tap", "g2i", "tap", m2.gm)]


NODES5 = ("rfin", "in", "g1", "g1i", "src", "tank", "tap", "g2", "g2i", "d2", "rfout")


def _admittance(f, net, ports=("rfin", "rfout")):
    """The nodal admittance matrix at f, with RS at each port named in ports."""
    elements, sources = net
    w, ix = omega(f), {n: i for i, n in enumerate(NODES5)}
    y = np.zeros((len(NODES5), len(NODES5)), complex)
    for a, b, kind, val in elements:
        g = {"C": lambda: 1j * w * val, "R": lambda: 1 / val, "G": lambda: val,
             "L": lambda: 1 / (omega(F5) * val / Q_IND + 1j * w * val)}[kind]()
        for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                y[ix[p], ix[q]] += s * g
    for d, s, cp, cm, gm in sources:          # gm (v(cp) - v(cm)) leaves d and enters s
        for node, sn in ((d, 1), (s, -1)):
            for c, sc in ((cp, 1), (cm, -1)):
                if node is not None and c is not None:
                    y[ix[node], ix[c]] += sn * sc * gm
    for p in ports:
        y[ix[p], ix[p]] += 1 / RS
    return y, ix


def sparams5(f, net):
    """S11, S21, S22 of the small-signal circuit at f between RS ports at RFIN and RFOUT."""
    y, ix = _admittance(f, net)
    i, o = ix["rfin"], ix["rfout"]
    z = np.linalg.inv(y)                                  # node voltages per injected current
    zin = 1 / (1 / z[i, i] - 1 / RS)                      # the source's own RS taken out
    zout = 1 / (1 / z[o, o] - 1 / RS)
    return (zin - RS) / (zin + RS), 2 * z[o, i] / RS, (zout - RS) / (zout + RS)


def match5(v, corner="tt", view="extracted", f=F5):
    """The Variant with Lg and Ls that zero the small-signal circuit's input error at f (Zin = RS,
    the pad, CIN, the clamp, Cgd1 across the tank and the inductors' loss all inside)."""
    m1, m2 = devices5(v, corner, view)

    def err(x):
        s11 = sparams5(f, network5(dataclasses.replace(v, lg=x[0] * 1e-9, ls=x[1] * 1e-9), m1, m2,
                                   corner, view))[0]
        z = RS * (1 + s11) / (1 - s11)
        return [z.real - RS, z.imag]
    x, _, ok, msg = fsolve(err, [v.lg * 1e9, v.ls * 1e9], full_output=True)
    if ok != 1 or min(x) <= 0:
        raise ValueError(f"the variant's input match did not converge: {msg}")
    return dataclasses.replace(v, lg=x[0] * 1e-9, ls=x[1] * 1e-9)


def figures5(v, corner="tt", view="extracted"):
    """S-parameters at 5.8 GHz, the band's worst S11 (31 points), the S21 peak (2.9 to 8.7 GHz,
    10 MHz) and the stack current of a Variant at a corner."""
    m1, m2 = devices5(v, corner, view)
    net = network5(v, m1, m2, corner, view)
    sweep = np.arange(2.9e9, 8.7e9 + 1, 10e6)
    s21 = [abs(sparams5(x, net)[1]) for x in sweep]
    return dict(s=sparams5(F5, net), s11_band=max(abs(sparams5(x, net)[0])
                                                 for x in np.linspace(*BAND5, 31)),
                s21_peak_f=float(sweep[int(np.argmax(s21))]), s21_peak=max(s21), ids=m1.ids)


# --- The budget by the published equations ------------------------------------------------------

def budget5(v, corner="tt", view="extracted", wired=True):
    """The hand budget of a Variant at a corner, at 5.8 GHz: the tank's capacitance part by part,
    Req and the loaded Q, RL and the CC divider, Gm = gm1 / (2 Rs w Ct) of the matched input, S21
    = 2 RL gm2 kcc Req Gm, Re Zin = gm1 Ls / Ct + w (Lg + Ls) / 10, and the Design for
    noise_terms. Ct is the published Cgs1 + CM + the G1 clamp (and G1's wiring to VSS and SRC in
    the extracted view); 'with Miller' adds Cgd1 (1 + gm1 Req), Cgd1 with G1-TANK wiring: M1's
    gate sees the inverted tank voltage. wired False leaves the wiring and plates out (the devices
    alone)."""
    m1, m2 = devices5(v, corner, view)
    kc, kp, kh = passive_factors(corner)
    w, drawn = omega(F5), view == "extracted" and wired
    wire = {(a, b): c for a, b, c in wiring5(v.n1, v.n2)} if drawn else {}
    mim = (lambda g: 0.0 if g is None else kc * spice.cmim_value(*g))
    cgd1 = m1.cgd + wire.get(("g1", "tank"), 0.0)
    cgd2 = m2.cgd + wire.get(("g2", "d2"), 0.0)
    rm, rb2, rt = kp * v.rm, kh * v.rb2, kp * v.rt
    rl = parallel(rm, 1 / m2.gds, RS)
    cg2 = m2.cgs + wire.get(("g2", None), 0.0) + cgd2 * (1 + m2.gm * rl)
    cc = mim(v.cc) + wire.get(("tank", "g2"), 0.0)
    kcc = cc / (cc + cg2)
    r_l1, x_l1 = omega(F5) * v.l1 / Q_IND, w * v.l1
    g_l1 = r_l1 / (r_l1 ** 2 + x_l1 ** 2)
    g_rt = 0.0 if math.isinf(rt) else 1 / rt
    req = 1 / (g_rt + m1.gds + g_l1 + kcc ** 2 / rb2)
    tank = {"M1's drain": m1.cdb + cgd1 * (1 + 1 / (m1.gm * req)),
            "CC with Cg2": cc * cg2 / (cc + cg2),
            "CC's plate": plate(v.cc) if drawn else 0.0,
            "CT": mim(v.ct),
            "wiring": (WIRE_LOADS5["tank"] if wired else 0.0) + wire.get(("tank", None), 0.0)
            + wire.get(("tank", "src"), 0.0)}
    c_tank = sum(tank.values())
    ct = (m1.cgs + mim(v.cm) + CLAMP_G1_PER_M * v.clamp_g1 + wire.get(("g1", None), 0.0)
          + wire.get(("g1", "src"), 0.0))
    ct_miller = ct + cgd1 * (1 + m1.gm * req)
    gm_in = m1.gm / (2 * RS * w * ct)
    gm_miller = m1.gm / (2 * RS * w * ct_miller)
    r_loss = omega(F5) * (v.lg + v.ls) / Q_IND
    d = Design(cm=mim(v.cm), ct=ct_miller, cin=mim(v.cin), lg=v.lg, ls=v.ls, req=req, kcc=kcc,
               cc=cc, c_dev=c_tank - tank["CT"], l1=v.l1, rt=rt, ctank=tank["CT"], g_l1=g_l1,
               rm=rm, rl=rl, cd2=m2.cdb + cgd2, rb1=kh * v.rb1, rb2=rb2, cout=mim(v.cout), fq=F5)
    return dict(m1=m1, m2=m2, tank=tank, c_tank=c_tank, wc_tank=w * c_tank,
                f_tank=1 / (2 * math.pi * math.sqrt(v.l1 * c_tank)), req=req, g_l1=g_l1,
                qload=req / (w * v.l1), rl=rl, cg2=cg2, kcc=kcc, ct=ct, ct_miller=ct_miller,
                gm_in=gm_in, gm_miller=gm_miller,
                s21_hand=2 * rl * m2.gm * kcc * req * gm_in,
                s21_miller=2 * rl * m2.gm * kcc * req * gm_miller,
                s21_bound=2 * rl * m2.gm * kcc / (2 * RS * w * cgd1),
                rezin=input_resistance(m1.gm, v.ls, ct) + r_loss,
                rezin_miller=input_resistance(m1.gm, v.ls, ct_miller) + r_loss,
                design=d, nf_db=nf_db(d, m1, m2, F5), terms=noise_terms(d, m1, m2, F5))


def headroom5(n1, n2, rm, corner="ss_cold", view="schematic"):
    """VDS1, VDS2 and VB2 against their budgets at a corner (V): VDS2 = VDD - I RM - TAP, VDS1 =
    TAP (the inductors' drops are millivolts), VB2 = TAP + VGS2; each Vdsat from the fingers."""
    istack, vtap, _ = BIAS5[corner]
    vdd, kp = spice.CORNERS[corner][3], passive_factors(corner)[1]
    f1, f2 = finger5(view, corner, "m1", n1), finger5(view, corner, "m2", n2)
    vds2 = vdd - istack * kp * rm - vtap
    return dict(vds1=vtap, need1=f1.vdsat + HEADROOM, vds2=vds2, need2=f2.vdsat + HEADROOM,
                vdsat2=f2.vdsat, vgs2=f2.vgs, vb2=vtap + f2.vgs, vb2_max=vdd - VB2_MARGIN)


# --- The picks ------------------------------------------------------------------------------------

REPLICA_AREA = 1e-12       # the architecture's mismatch budget: each replica device 1 um2 or more
FINGER_AREA = 4e-6 * 0.13e-6


def replicas5(n1, n2):
    """The stack's replicas that follow M1 and M2: M1R and M2R at 1/8 (fingers of 4 um), MD at
    1/192 of M2's width (one finger, on the 10 nm grid), and whether each is a whole count of
    fingers of at least REPLICA_AREA; MD's density error from its rounding."""
    m1r, m2r = n1 / 8, n2 / 8
    md_exact = n2 * 4e-6 / 192
    md = round(md_exact * 1e8) / 1e8
    ok = all(k.is_integer() and k * FINGER_AREA >= REPLICA_AREA * (1 - 1e-9) for k in (m1r, m2r))
    return dict(m1r=m1r, m2r=m2r, m1r_area=m1r * FINGER_AREA, m2r_area=m2r * FINGER_AREA, md=md,
                md_error=md / md_exact - 1, ok=ok)


def _side(c, step=0.5e-6):
    """Side of a square cap_cmim of capacitance c, on a grid of step (at least one step)."""
    return round(max(1, round(spice.cmim_side(c) / step)) * step, 12)


def pick5(n1, n2, cm, qload=3.0, cc_ratio=10.0, cin_ratio=5.0, rm=66.2, rb=22.99e3,
          clamps=(20e-6, 40e-6), cout=(75e-6, 75e-6), view="extracted", iterations=6):
    """The variant's sizes for M1 of n1 and M2 of n2 fingers and CM of cm farads (0: none), at tt:
    - CC: cc_ratio times Cg2 (Cgs2, Cgd2 with its Miller (1 + gm2 RL), G2's wiring): L1's loss and
      M1's rds are most of Req here, so CC's share of the divider is worth more than the tank
      capacitance it adds (twice the 2.45 GHz core's 5: +0.3 to 0.5 dB; 15: under 0.15 dB more);
    - L1: resonates the tank's capacitance (M1's drain, CC with Cg2, CC's plate, the wiring) at
      5.8 GHz, rounded down to 0.05 nH; CT trims what the rounding left (none under 5 fF);
    - RT: sets Req = qload w L1 beside L1's loss, M1's rds and RB2; none when those alone load the
      tank below it (Req is then theirs and the loaded Q under qload);
    - CIN: cin_ratio times Ct = Cgs1 + CM + the G1 clamp (and G1's wiring);
    - Lg, Ls: match5 (Zin = 50 ohm at 5.8 GHz), rounded to 0.05 nH;
    - RM, RB1, RB2, COUT and the clamps as given (the 2.45 GHz LNA's output and bias).
    MIM sides on a 0.5 um grid. Req and the capacitances depend on each other through the Miller
    parts; a few passes settle them."""
    w = omega(F5)
    v = Variant(n1=n1, n2=n2, lg=2e-9, ls=1e-9, l1=3e-9, cin=(30e-6, 30e-6),
                cm=None if cm <= 0 else (_side(cm),) * 2, ct=None, cc=(20e-6, 20e-6), cout=cout,
                rt=math.inf, rm=rm, rb1=rb, rb2=rb, clamp_g1=clamps[0], clamp_d2=clamps[1])
    for _ in range(iterations):
        v = dataclasses.replace(v, cc=(_side(cc_ratio * budget5(v, view=view)["cg2"]),) * 2)
        b = budget5(v, view=view)
        c_dev = b["c_tank"] - b["tank"]["CT"]
        l1 = round(math.floor(1 / (w * w * c_dev) / 0.05e-9 + 1e-6) * 0.05e-9, 14)
        ct = 1 / (w * w * l1) - c_dev
        v = dataclasses.replace(v, l1=l1, ct=(_side(ct),) * 2 if ct >= 5e-15 else None)
        b = budget5(v, view=view)
        g_rt = 1 / (qload * w * l1) - (1 / b["req"] - (0.0 if math.isinf(v.rt) else 1 / v.rt))
        v = dataclasses.replace(v, rt=1 / g_rt if g_rt > 0 else math.inf)
        v = dataclasses.replace(v, cin=(_side(cin_ratio * budget5(v, view=view)["ct"]),) * 2)
    v = match5(v, view=view)
    return dataclasses.replace(v, lg=round(round(v.lg / 0.05e-9) * 0.05e-9, 14),
                               ls=round(round(v.ls / 0.05e-9) * 0.05e-9, 14))


def evaluate5(v, view="extracted"):
    """A Variant's figures: the small-signal circuit at tt and ff_hot, the hand budget at both,
    NF at tt, M2's (and M1's) headroom at ss_cold, and its replicas."""
    return dict(v=v, tt=figures5(v, "tt", view), ff_hot=figures5(v, "ff_hot", view),
                b=budget5(v, "tt", view), b_ff=budget5(v, "ff_hot", view),
                head=headroom5(v.n1, v.n2, v.rm), rep=replicas5(v.n1, v.n2))


def acceptable5(e):
    """The picks' constraints: replicas of whole fingers and their area, and the headroom of
    VDS1, VDS2 and VB2 at ss_cold."""
    h = e["head"]
    return (e["rep"]["ok"] and h["vds1"] >= h["need1"] and h["vds2"] >= h["need2"]
            and h["vb2"] <= h["vb2_max"])


CM_SIDES5 = (0.0, 3e-6, 4e-6, 5e-6, 7e-6, 10e-6, 13e-6)      # CM's sweep: square MIMs (0: none)


def variant_case(view="extracted", cm_sides=CM_SIDES5, qload=3.0):
    """The variant's case at 5.8 GHz, by pick5() at the architecture's budgets (loaded Q qload,
    replicas of 1 um2, headroom at ss_cold):
    - R18: the 2.45 GHz core's M1 and M2 (24, 48 fingers) and CC (30 x 30 um), CT = 0, the loaded
      Q, the first cut's CM (5 x 5 um), the input matched: the tank's capacitance (and the
      devices' alone, as R18 counted it), Req and S21;
    - the first cut's M2 (24 fingers) beside the same M1, picked the same way;
    - every recorded M1 and M2 at CM 3 x 3 um; M1 and M2 picked for the most S21 at ff_hot among
      those that meet the replicas' and the headroom's budgets;
    - CM swept for them, picked for the most S21 at tt (then the least NF);
    - the levers that the budgets hold back, each alone from the pick: a loaded Q of 4 and 5, M1
      of 8 fingers (M1R 0.52 um2), M2 of 16 (VB2 at ss_cold), and M1 of 8 with a loaded Q of 4.
    Returns a dict."""
    w = omega(F5)
    cm_first = spice.cmim_value(5e-6)
    r18 = dataclasses.replace(pick5(24, 48, cm_first, qload=qload, view=view), cc=(30e-6, 30e-6),
                              ct=None, rt=math.inf)
    for _ in range(6):
        r18 = dataclasses.replace(r18, l1=1 / (w * w * budget5(r18, view=view)["c_tank"]))
        b = budget5(r18, view=view)
        g_rest = 1 / b["req"] - (0.0 if math.isinf(r18.rt) else 1 / r18.rt)
        g_rt = 1 / (qload * w * r18.l1) - g_rest
        r18 = dataclasses.replace(r18, rt=1 / g_rt if g_rt > 0 else math.inf)
    r18 = evaluate5(match5(r18, view=view), view)
    r18["devices_alone"] = budget5(r18["v"], view=view, wired=False)
    first_m2 = evaluate5(pick5(24, 24, cm_first, qload=qload, view=view), view)
    grid = {(n1, n2): evaluate5(pick5(n1, n2, spice.cmim_value(3e-6), qload=qload, view=view), view)
            for n1 in M1_FINGERS for n2 in M2_FINGERS}
    pool = [k for k, e in grid.items() if acceptable5(e)]
    if not pool:
        raise ValueError("no recorded M1 and M2 meet the replicas' and the headroom's budgets")
    n1, n2 = max(pool, key=lambda k: abs(grid[k]["ff_hot"]["s"][1]))
    sweep = [evaluate5(pick5(n1, n2, 0.0 if s == 0 else spice.cmim_value(s), qload=qload,
                             view=view), view) for s in cm_sides]
    pick = max(sweep, key=lambda e: (round(db20(e["tt"]["s"][1]), 2), -e["b"]["nf_db"]))
    cm = 0.0 if pick["v"].cm is None else spice.cmim_value(*pick["v"].cm)
    levers = {f"loaded Q {q:g}": evaluate5(pick5(n1, n2, cm, qload=q, view=view), view)
              for q in (4.0, 5.0)}
    if n1 != 8:
        levers["M1 8 fingers"] = evaluate5(pick5(8, n2, cm, qload=qload, view=view), view)
        levers["M1 8 fingers, loaded Q 4"] = evaluate5(pick5(8, n2, cm, qload=4.0, view=view), view)
    if n2 != 16:
        levers["M2 16 fingers"] = evaluate5(pick5(n1, 16, cm, qload=qload, view=view), view)
    return dict(view=view, qload=qload, r18=r18, first_m2=first_m2, grid=grid, sweep=sweep,
                pick=pick, levers=levers)


def circuit_variant(cell="pohreu5_core", top="pohreu5"):
    """The circuit's own sizes as a Variant (pohreu.netlist.core(cell) and circuits/TOP.spice):
    the devices by finger count, the MIMs' geometry, the resistors at tt by the kit's sheet
    figures, the clamps' widths (XCL1's at G1, XCL4's at D2). Also returns the replicas' sizes."""
    c = netlist.core(cell)
    ind = netlist.instances(netlist.CIRCUITS / f"{top}.spice", top)

    def geo(x):
        return None if x not in c else (c[x].params["w"], c[x].params["l"])

    def fingers(x):
        p = c[x].params
        if not (math.isclose(p["w"] / p["ng"], 4e-6) and math.isclose(p["l"], 0.13e-6)):
            raise ValueError(f"{c[x].where}: {x} is not made of 4 um fingers of 0.13 um")
        return int(round(p["ng"]))
    rp = {x: rppd_value(c[x].params["w"], c[x].params["l"]) for x in ("XRT", "XRM")}
    rh = {x: rhigh_value(c[x].params["w"], c[x].params["l"]) for x in ("XRB1", "XRB2")}
    v = Variant(n1=fingers("XM1"), n2=fingers("XM2"), lg=ind["XLG"].params["l"],
                ls=ind["XLS"].params["l"], l1=ind["XL1"].params["l"], cin=geo("XCIN"),
                cm=geo("XCM"), ct=geo("XCT"), cc=geo("XCC"), cout=geo("XCOUT"), rt=rp["XRT"],
                rm=rp["XRM"], rb1=rh["XRB1"], rb2=rh["XRB2"], clamp_g1=c["XCL1"].params["w"],
                clamp_d2=c["XCL4"].params["w"],
                cb=tuple(geo(x) for x in sorted(c) if re.fullmatch(r"XCB\d+", x)))
    reps = {x: c[x].params["w"] for x in ("XM1R", "XM2R", "XMD") if x in c}
    return v, reps


# --- The variant's report -------------------------------------------------------------------------

def mim_text(g):
    return "none" if g is None else (f"{g[0] * 1e6:g} x {g[1] * 1e6:g} um "
                                     f"({spice.cmim_value(*g) * 1e12:.3f} pF)")


def ohm_text(r):
    return "none" if math.isinf(r) else f"{r:.0f} ohm"


def figures_text(e):
    """S21 at tt and ff_hot, NF at tt, the band's worst S11 at tt and ff_hot, the S21 peak."""
    return (f"S21 {db20(e['tt']['s'][1]):.2f} dB at tt, {db20(e['ff_hot']['s'][1]):.2f} dB at "
            f"ff_hot; NF {e['b']['nf_db']:.2f} dB; band S11 {db20(e['tt']['s11_band']):.1f} and "
            f"{db20(e['ff_hot']['s11_band']):.1f} dB; S21 peak "
            f"{e['tt']['s21_peak_f'] / 1e9:.2f} GHz")


def misses5(e):
    """The budgets a variant misses (pick5's constraints and the loaded Q of 3), as words."""
    h, rep, out = e["head"], e["rep"], []
    for name in ("m1r", "m2r"):
        k, area = rep[name], rep[f"{name}_area"]
        if not (k.is_integer() and area >= REPLICA_AREA * (1 - 1e-9)):
            out.append(f"{name.upper()} {k:g} fingers, {area * 1e12:.2f} um2 (whole fingers of "
                       "1 um2 or more)")
    if h["vds1"] < h["need1"]:
        out.append(f"VDS1 {h['vds1']:.3f} V under Vdsat + 0.1 = {h['need1']:.3f} V at ss_cold")
    if h["vds2"] < h["need2"]:
        out.append(f"VDS2 {h['vds2']:.3f} V under Vdsat + 0.1 = {h['need2']:.3f} V at ss_cold")
    if h["vb2"] > h["vb2_max"]:
        out.append(f"VB2 {h['vb2']:.3f} V over VDD - 0.15 = {h['vb2_max']:.3f} V at ss_cold")
    if e["b"]["qload"] > 3.0 + 0.05:
        out.append(f"loaded Q {e['b']['qload']:.2f} over 3")
    return out


def _first_match(e):
    """Lg and Ls of the published first-order match (match_input) with Ct and with its Miller
    part, CIN in the loop."""
    b, out = e["b"], []
    for name, ct in (("Ct", b["ct"]), ("Miller in", b["ct_miller"])):
        try:
            lg, ls = match_input(F5, b["m1"].gm, ct, b["design"].cin)
            out.append(f"{name}: Lg {lg * 1e9:.2f} nH, Ls {ls * 1e9:.2f} nH")
        except ValueError as err:
            out.append(f"{name}: {err}")
    return "; ".join(out)


def tank_line(b):
    parts = ", ".join(f"{k} {x * 1e15:.1f}" for k, x in b["tank"].items())
    return (f"tank at TANK (fF): {parts}: {b['c_tank'] * 1e15:.0f} fF, wC {b['wc_tank'] * 1e3:.2f} "
            f"mS; Req {b['req']:.0f} ohm (L1's loss {1 / b['g_l1']:.0f} ohm, M1's rds "
            f"{1 / b['m1'].gds:.0f} ohm), loaded Q {b['qload']:.2f}")


def gain_line(b):
    return (f"Gm = gm1 / (2 Rs w Ct): {b['gm_in'] * 1e3:.2f} mS with Ct = {b['ct'] * 1e15:.0f} fF, "
            f"{b['gm_miller'] * 1e3:.2f} mS with Cgd1's Miller part (Ct "
            f"{b['ct_miller'] * 1e15:.0f} fF); S21 = 2 RL gm2 kcc Req Gm: "
            f"{db20(b['s21_hand']):.2f} or "
            f"{db20(b['s21_miller']):.2f} dB (RL {b['rl']:.1f} ohm, gm2 {b['m2'].gm * 1e3:.2f} mS, "
            f"kcc {b['kcc']:.3f}); with the Miller part Gm Req stays under 1 / (2 Rs w Cgd1), "
            f"S21 under {db20(b['s21_bound']):.2f} dB")


def report5(r, circuit=None):
    """Print the variant's case (variant_case's dict) and, given (Variant, replicas, note), the
    circuit's sizes through the same equations."""
    p, pick, view = print, r["pick"], r["view"]
    v, b = pick["v"], pick["b"]
    p(f"\n== The 5 GHz variant (review R18): every figure at {F5 / 1e9:g} GHz, ind_q10 with Q "
      f"10 at {F5 / 1e9:g} GHz, the {view} view ==")
    p("Fingers (4/0.13 um, rfmode=1; FINGERS5), per um of width at tt and ff_hot:")
    for name, (kind, n) in DEVICES5.items():
        if n not in (v.n1, 24) if kind == "m1" else n not in (v.n2, 24, 48):
            continue
        fs = [finger5(view, c, kind, n) for c in ("tt", "ff_hot")]
        p(f"  {kind.upper()} of {n} ({fs[0].ids * 1e6:.1f} uA a finger): gm "
          + " and ".join(f"{f.gm / 4e-6 * 1e-3:.3g}" for f in fs) + " mS/um, Cgs "
          + " and ".join(f"{f.cgs / 4e-6 * 1e9:.3g}" for f in fs) + " fF/um, Cgd "
          + " and ".join(f"{f.cgd / 4e-6 * 1e9:.3g}" for f in fs) + " fF/um, Cdb "
          + " and ".join(f"{f.cdb / 4e-6 * 1e9:.3g}" for f in fs) + f" fF/um, rg {fs[0].rg:.0f}"
          f" ohm a finger, Vdsat {fs[0].vdsat:.3f} V")
    e = r["r18"]
    da = e["devices_alone"]
    p(f"R18's case: M1 24 and M2 48 fingers (the 2.45 GHz core's), CC {mim_text(e['v'].cc)}, CT none, "
      f"L1 {e['v'].l1 * 1e9:.2f} nH, RT {ohm_text(e['v'].rt)}, CM {mim_text(e['v'].cm)}, input matched:")
    p(f"  {tank_line(e['b'])}")
    p(f"  the devices alone (M1's drain and CC with Cg2, no wiring): "
      f"{(da['tank']['''M1's drain'''] + da['tank']['CC with Cg2']) * 1e15:.0f} fF (R18: about "
      "0.25 pF, wC 9.1 mS)")
    p(f"  {gain_line(e['b'])}")
    p(f"  the small-signal circuit: {figures_text(e)} (R18: S21 about 6 to 8 dB at tt)")
    e = r["first_m2"]
    p(f"The first cut's M2 (24 fingers) beside M1 of 24, picked as below: CC {mim_text(e['v'].cc)}, "
      f"L1 {e['v'].l1 * 1e9:.2f} nH, RT {ohm_text(e['v'].rt)}:")
    p(f"  {tank_line(e['b'])}")
    p(f"  {gain_line(e['b'])}")
    p(f"  the small-signal circuit: {figures_text(e)}")
    p(f"M1 and M2 at CM 3 x 3 um, each picked as below (S21 dB at tt / ff_hot, NF dB; * misses a "
      f"budget):")
    p("  M1 \\ M2 " + "".join(f"{n2:>20d}" for n2 in M2_FINGERS))
    for n1 in M1_FINGERS:
        cells = []
        for n2 in M2_FINGERS:
            g = r["grid"][(n1, n2)]
            cells.append(f"{db20(g['tt']['s'][1]):6.2f} /{db20(g['ff_hot']['s'][1]):6.2f},"
                         f"{g['b']['nf_db']:5.2f}{'*' if misses5(g) else ' '}")
        p(f"  {n1:>8d} " + "".join(f"{c:>20s}" for c in cells))
    for n1 in M1_FINGERS:
        rp = replicas5(n1, M2_FINGERS[-1])
        if not (rp["m1r"].is_integer() and rp["m1r_area"] >= REPLICA_AREA * (1 - 1e-9)):
            p(f"  * M1 {n1}: M1R {rp['m1r']:g} fingers, {rp['m1r_area'] * 1e12:.2f} um2 (1 um2 and "
              "whole fingers)")
    p("  M2's headroom at ss_cold (V): M2 fingers, VDS2 against Vdsat2 + 0.1, VB2 = TAP + VGS2 "
      "against VDD - 0.15")
    for n2 in M2_FINGERS:
        h = headroom5(v.n1, n2, v.rm)
        p(f"  {'*' if h['vb2'] > h['vb2_max'] or h['vds2'] < h['need2'] else ' '} M2 {n2:2d}: VDS2 "
          f"{h['vds2']:.3f} against {h['need2']:.3f}; VB2 {h['vb2']:.3f} (VGS2 {h['vgs2']:.3f}) "
          f"against {h['vb2_max']:.3f}")
    p(f"CM swept (M1 {v.n1}, M2 {v.n2} fingers): side, CM, Lg, Ls, S21 at tt and ff_hot, NF")
    for g in r["sweep"]:
        cm = 0.0 if g["v"].cm is None else spice.cmim_value(*g["v"].cm)
        p(f"  {0 if g['v'].cm is None else g['v'].cm[0] * 1e6:4g} um {cm * 1e15:6.1f} fF  Lg "
          f"{g['v'].lg * 1e9:.2f} nH Ls {g['v'].ls * 1e9:.2f} nH  {db20(g['tt']['s'][1]):.2f} "
          f"{db20(g['ff_hot']['s'][1]):.2f} dB  {g['b']['nf_db']:.2f} dB")
    none = r["sweep"][0]
    big = r["sweep"][-1]
    rep, h = pick["rep"], pick["head"]
    lg_span = none["v"].lg - big["v"].lg
    p("The picks (tt; each MIM a square on a 0.5 um grid):")
    p(f"  M1 {v.n1} fingers ({v.n1 * 4} um): the most S21 at ff_hot among the M1 whose 1/8 replica "
      f"is whole fingers of 1 um2 or more (M1R {rep['m1r']:g} fingers, {rep['m1r_area'] * 1e12:.2f}"
      f" um2); fewer fingers have less Cgd1, whose Miller part caps Gm Req at 1 / (2 Rs w Cgd1)")
    p(f"  M2 {v.n2} fingers ({v.n2 * 4} um), M2R {rep['m2r']:g} fingers, MD {rep['md'] * 1e6:g} um "
      f"({rep['md_error']:+.1%} of M2's density): the most S21 at ff_hot with VB2 = "
      f"{h['vb2']:.3f} V under VDD - 0.15 = {h['vb2_max']:.3f} V at ss_cold; VDS2 {h['vds2']:.3f}"
      f" V against Vdsat + 0.1 = {h['need2']:.3f} V, VDS1 {h['vds1']:.3f} V against "
      f"{h['need1']:.3f} V")
    p(f"  CC {mim_text(v.cc)}: 10 times Cg2 ({b['cg2'] * 1e15:.0f} fF with Cgd2's Miller part), kcc "
      f"{b['kcc']:.3f}; L1's loss and M1's rds are most of Req, so the divider's share is worth "
      "more than the capacitance CC puts on the tank")
    small = r["sweep"][1]
    p(f"  CM {mim_text(v.cm)}: the most S21 at tt. The published reason for CM, a smaller Lg, weighs "
      f"little: Lg is {none['v'].lg * 1e9:.2f} nH with no CM (8.7 nH at 2.45 GHz with 0.26 pF); "
      f"{small['v'].cm[0] * 1e6:g} x {small['v'].cm[0] * 1e6:g} um takes "
      f"{(none['v'].lg - small['v'].lg) * 1e9:.2f} nH off it for "
      f"{db20(none['tt']['s'][1]) - db20(small['tt']['s'][1]):.2f} dB of S21 and "
      f"{small['b']['nf_db'] - none['b']['nf_db']:.2f} dB of NF, {big['v'].cm[0] * 1e6:g} x "
      f"{big['v'].cm[0] * 1e6:g} um {lg_span * 1e9:.2f} nH for "
      f"{db20(none['tt']['s'][1]) - db20(big['tt']['s'][1]):.1f} dB and "
      f"{big['b']['nf_db'] - none['b']['nf_db']:.1f} dB: each fF of Ct lowers Gm. Its other reason,"
      f" Cgs1's spread kept out of the resonance, weighs little beside Cgd1's Miller part "
      f"({(b['ct_miller'] - b['ct']) * 1e15:.0f} fF of Ct's {b['ct_miller'] * 1e15:.0f} fF)")
    p(f"  CIN {mim_text(v.cin)}: 5 times Ct ({b['ct'] * 1e15:.0f} fF), counted in the loop's match")
    p(f"  CT {mim_text(v.ct)}: " + ("L1, rounded down to 0.05 nH, resonates the devices and the wiring "
                                "alone: under 5 fF was left to trim" if v.ct is None else
                                "trims what L1's rounding to 0.05 nH left: the devices and the "
                                "wiring hold most of the tank's capacitance"))
    p(f"  L1 {v.l1 * 1e9:.2f} nH: resonates the tank's {b['c_tank'] * 1e15:.0f} fF at "
      f"{b['f_tank'] / 1e9:.2f} GHz")
    p(f"  RT {ohm_text(v.rt)}" + ("" if math.isinf(v.rt) else
                              f" (rppd 1 x {rppd_length(v.rt, 1e-6) * 1e6:.2f} um)")
      + f": Req {b['req']:.0f} ohm for a loaded Q of {b['qload']:.2f}")
    p(f"  Lg {v.lg * 1e9:.2f} nH, Ls {v.ls * 1e9:.2f} nH: Zin = 50 ohm at 5.8 GHz in the small-"
      f"signal circuit (the pad, CIN, the clamp, M1's gate resistance, Cgd1 across the tank); by "
      f"hand Re Zin = gm1 Ls / Ct + w (Lg + Ls) / 10 = {b['rezin']:.1f} ohm, "
      f"{b['rezin_miller']:.1f} ohm with Ct's Miller part: Cgd1's feedback and the pad take the "
      f"rest, so the published first-order match ({_first_match(pick)}) is not the pick")
    p(f"  RM {ohm_text(v.rm)}, RB1 and RB2 {v.rb1 / 1e3:.1f} kohm, COUT {mim_text(v.cout)}, the clamps "
      f"{v.clamp_g1 * 1e6:g} and {v.clamp_d2 * 1e6:g} um: the 2.45 GHz LNA's output and bias, as "
      "the circuit has them")
    p(f"  {tank_line(b)}")
    p(f"  {gain_line(b)}")
    p(f"  figures: {figures_text(pick)}")
    p("  NF terms (noise factor): " + ", ".join(f"{k} {x:.3f}" for k, x in b["terms"].items()))
    ok = db20(pick["ff_hot"]["s"][1]) >= 8.0 and db20(pick["tt"]["s"][1]) >= 8.0
    p(f"  S21 budget (near 11 dB at tt, the row's 8 dB at every corner): "
      f"{'met' if ok else 'NOT MET'} at these budgets")
    p("Levers that the budgets hold back, each from the picks:")
    for name, g in r["levers"].items():
        p(f"  {name}: {figures_text(g)}" + (f"; misses {'; '.join(misses5(g))}" if misses5(g) else ""))
    if circuit is not None:
        report_circuit5(r, *circuit)


def report_circuit5(r, cv, reps, note=""):
    """The circuit's sizes beside the picks, and its figures through the same equations."""
    p, v = print, r["pick"]["v"]
    p(f"The circuit (circuits/pohreu5_core.spice, pohreu5.spice), which is tuned in simulation "
      f"and is not forced to the picks{note}:")
    rows = [("M1 fingers", v.n1, cv.n1), ("M2 fingers", v.n2, cv.n2),
            ("CM", mim_text(v.cm), mim_text(cv.cm)),
            ("CIN", mim_text(v.cin), mim_text(cv.cin)), ("CT", mim_text(v.ct), mim_text(cv.ct)),
            ("CC", mim_text(v.cc), mim_text(cv.cc)), ("RT", ohm_text(v.rt), ohm_text(cv.rt)),
            ("RM", ohm_text(v.rm), ohm_text(cv.rm)), ("COUT", mim_text(v.cout), mim_text(cv.cout)),
            ("L1", f"{v.l1 * 1e9:.2f} nH", f"{cv.l1 * 1e9:.2f} nH"),
            ("Lg", f"{v.lg * 1e9:.2f} nH", f"{cv.lg * 1e9:.2f} nH"),
            ("Ls", f"{v.ls * 1e9:.2f} nH", f"{cv.ls * 1e9:.2f} nH")]
    p(f"  {'':<11}{'picks':<28}circuit")
    for name, a, c in rows:
        p(f"  {name:<11}{str(a):<28}{c}{'' if str(a) == str(c) else '   (differs)'}")
    p("  replicas in the circuit: " + ", ".join(f"{k} {w * 1e6:g} um" for k, w in reps.items())
      + f"; the picks' rules give M1R {cv.n1 / 8:g} and M2R {cv.n2 / 8:g} fingers, MD "
      f"{replicas5(cv.n1, cv.n2)['md'] * 1e6:g} um")
    for view in VIEWS:
        e = evaluate5(cv, view)
        p(f"  {view} view: {figures_text(e)}; loaded Q {e['b']['qload']:.2f}")
        if view == r["view"]:
            p(f"    {tank_line(e['b'])}")
            p(f"    {gain_line(e['b'])}")
            miss = misses5(e)
            p("    budgets missed: " + ("; ".join(miss) if miss else "none"))


def side_by_side(r245, r5, cv=None):
    """The 2.45 GHz LNA's first-order sizing (design()) beside the variant's picks, and the
    circuit's sizes through the variant's equations."""
    d = r245["d"]
    pf = (lambda c: f"{c * 1e12:.3f} pF")
    mf = (lambda g: "none" if g is None else pf(spice.cmim_value(*g)))

    def col(e):
        v, b = e["v"], e["b"]
        return [f"{v.n1}, {v.n2}", mf(v.cm), mf(v.cin), mf(v.ct), mf(v.cc), ohm_text(v.rt),
                f"{v.l1 * 1e9:.2f}, {v.lg * 1e9:.2f}, {v.ls * 1e9:.2f}",
                f"{b['req']:.0f} ohm, {b['qload']:.2f}", pf(b["ct_miller"]),
                f"{db20(e['tt']['s'][1]):.2f} dB", f"{db20(e['ff_hot']['s'][1]):.2f} dB",
                f"{b['nf_db']:.2f} dB", f"{db20(e['tt']['s11_band']):.1f} dB"]
    names = ["M1, M2 fingers", "CM", "CIN", "CT", "CC", "RT", "L1, Lg, Ls (nH)", "Req, loaded Q",
             "Ct (Miller in)", "S21 at tt", "S21 at ff_hot", "NF at tt", "band S11 at tt"]
    first = [f"{M1[1]}, {M2[1]}", pf(d.cm), pf(d.cin), pf(d.ctank), pf(d.cc), ohm_text(d.rt),
             f"{d.l1 * 1e9:.2f}, {d.lg * 1e9:.2f}, {d.ls * 1e9:.2f}",
             f"{d.req:.0f} ohm, {d.req / (omega(F0) * d.l1):.2f}", pf(d.ct),
             f"{db20(r245['s'][1]):.2f} dB", "not estimated", f"{r245['nf_db']:.2f} dB",
             f"{db20(r245['s11_band']):.1f} dB"]
    cols = [first, col(r5["pick"])] + ([] if cv is None else [col(evaluate5(cv, r5["view"]))])
    print(f"\n== Side by side: the 2.45 GHz first-order sizing and the 5.8 GHz variant "
          f"({r5['view']} view) ==")
    head = ["2.45 GHz", "5.8 GHz picks", "5.8 GHz circuit"][:len(cols)]
    print((f"  {'':<17}" + "".join(f"{h:<24}" for h in head)).rstrip())
    for i, name in enumerate(names):
        print((f"  {name:<17}" + "".join(f"{c[i]:<24}" for c in cols)).rstrip())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", choices=("2.45", "5", "both"), default="both",
                    help="the 2.45 GHz sizing, the 5.8 GHz variant's case, or both side by side")
    ap.add_argument("--cm", type=float, help="CM in F (default: near the NF optimum)")
    ap.add_argument("--s21-db", type=float, default=10.0)
    ap.add_argument("--qload", type=float, default=2.0, help="tank loaded Q (3 or less)")
    ap.add_argument("--ids", type=float, default=IDS, help="stack current, A")
    ap.add_argument("--vtap", type=float, default=VTAP, help="TAP (= TANK) DC level, V")
    ap.add_argument("--view", choices=tuple(VIEWS), default="extracted",
                    help="the variant's fingers: as the extraction writes them (with the drawn "
                         "2.45 GHz core's wiring) or as the schematic")
    ap.add_argument("--workdir", default="/tmp/pohreu-design")
    ap.add_argument("--plot", default=str(ROOT / "doc" / "nf_vs_cm.png"),
                    help="PNG of NF and Lg against CM ('' for none)")
    ap.add_argument("--measure", metavar="DIR",
                    help="run the variant's finger and bias decks in DIR and print the figures "
                         "that FINGERS5 and BIAS5 record; nothing else")
    a = ap.parse_args(argv)
    if a.measure:
        measure(a.measure)
        return
    r = None
    if a.variant in ("2.45", "both"):
        r = design(a.workdir, cm=a.cm, s21_db=a.s21_db, qload=a.qload, ids=a.ids, vtap=a.vtap)
        report(r)
        if a.plot:
            pathlib.Path(a.plot).parent.mkdir(parents=True, exist_ok=True)
            plot(r, a.plot)
            print(f"plot: {a.plot}")
    if a.variant in ("5", "both"):
        r5 = variant_case(view=a.view)
        cv, reps = circuit_variant()
        now = ensure_fingers(pathlib.Path(a.workdir) / "fingers5", cv.n1, cv.n2)
        note = f" (its {', '.join(now)} fingers measured now, not recorded)" if now else ""
        report5(r5, (cv, reps, note))
        if r is not None:
            side_by_side(r, r5, cv)


if __name__ == "__main__":
    main()
