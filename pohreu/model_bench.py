"""Model bench (signoff command bench `model`): model/pohreu.va fitted to the transistors at one
corner, then simulated and compared with them.

signoff runs `python3 -m pohreu.model_bench` once a corner in the project's root, with
SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the corner's models, .temp and vdd, and the
configuration's band file), SIGNOFF_NETLIST (the extracted core and pohreu_pad) and SIGNOFF_VDD.
The LNA, its core and f0 are the band file's (pohreu.band: pohreu at 2.45 GHz, pohreu5 at
5.8 GHz), and the model is fitted and judged there. Each simulation runs in its own folder under
SIGNOFF_DIR, one ngspice after another:

1. the transistors (the header, the netlist, then circuits/ind_q10.spice and the LNA's top
   circuit by absolute path; the pad is the netlist's, so a bench's own .include of the pad's
   schematic is dropped as signoff drops it for a listed cell):
   tr_sparam       benches/sparam.sp as it is: S-parameters, the band and f0;
   tr_noise        benches/noise.sp as it is: NF at f0, source and load noiseless (R6);
   tr_compression  a short transient: a tone at f0 from 50 ohm at the available powers
                   TR_STEPS_DBM, TSTEP each, the fundamental at RFOUT by a DFT over the last
                   TWIN of each step (pohreu.post_compression.fundamental). The extracted core
                   makes transistor transients about four times longer (review R14), so the
                   sweep is a small-signal reference step and 2 dB steps to past 3 dB of
                   compression at every corner of the 2.45 GHz LNA;
2. the fit (pohreu.model.fit): rin, lin, cin, gout, cout, cf and gm from the S-parameters over
   the band, rn from NF, idd from the supply current, and a3 from the transistors' own 1 dB
   point (review R9), none when they show no 1 dB crossing;
3. the model, build/pohreu.osdi from `make model` (a missing or stale osdi fails; nothing is
   compiled here), kit-free: S-parameters and .noise at f0, and a transient power sweep
   (MODEL_STEPS_DBM, 1 dB steps, the same step length and DFT) for IP1dB.

Every figure comes from the raw files through the project's Python, never from meas. Prints
istack_ma, s21_error_db (|S21| of the model less the transistors' at f0, in dB),
ip1db_dbm (the model's, by transient), nf_error_db, s11_error_db, ip1db_tr_dbm, iip3_dbm (the
model's gm and a3 in closed form) and the fitted parameters. A sweep without a 1 dB crossing
prints no IP1dB and says why (review R9). Under 0.3 mA of stack current it prints istack_ma
only and exits 1, as the other benches do; so does any failed simulation. Writes
model_params.txt, compression_tr.csv and compression_model.csv into SIGNOFF_DIR.
"""
import os
import pathlib
import sys
import time

import numpy as np

from pohreu import band as bands
from pohreu import model, noisefig, post_noise, post_sparam, rawfile, rf, spice
from pohreu.post_compression import compression_figures, dbm, fundamental

ROOT = pathlib.Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "pohreu.osdi"
VA = ROOT / "model" / "pohreu.va"
R0 = model.Z0
# one power step, of which the last 20 ns (49 periods at 2.45 GHz, 116 at 5.8 GHz) give the
# fundamental and the first 20 ns settle it: in a 50 ns-step transient of the 2.45 GHz LNA's
# transistors at tt, windows 10 ns apart agreed within 0.01 dB up to 1 dB of compression
# (0.03 dB at 3.5 dB)
TSTEP = 40e-9
TWIN = 20e-9
# transistors: the band file's tstep_tran, 51 points a period, as the compression bench (8 ps at
# 2.45 GHz). The model: a quarter of it, 204 points a period (2 ps at 2.45 GHz). At 8 ps the Gear
# integration's own damping of the 2.45 GHz input resonance took 0.10 dB off the model's
# transient gain against its AC S21 (0.01 dB at 2 ps); the model costs seconds either way
MODEL_DT_PART = 4
# transistors: -42 dBm, 11 dB or more under every corner's IP1dB (-28.3 to -30.8 dBm by
# `make compression`), as the reference; 2 dB steps from -34 to -22 dBm, where that run gave
# 3.8 dB of compression or more at every corner (least at ss_hot)
TR_STEPS_DBM = (-42.0, -34.0, -32.0, -30.0, -28.0, -26.0, -24.0, -22.0)
# the model: the same reference, then 1 dB steps: its cubic bends more sharply than the
# transistors' curve, and crossing()'s linear interpolation between 2 dB steps would put a
# cubic's 1 dB point up to 0.13 dB low (0.03 dB with 1 dB steps)
MODEL_STEPS_DBM = tuple(float(p) for p in range(-42, -21))
SOURCE_MATCH_DB = 0.05   # each step's measured source power against the staircase
# the decks' includes of the LNAs' top circuits (both: the band file picks one) and of the parts
LNA_INCLUDES = {f".include ../circuits/{lna}.spice": lna for lna, _ in bands.VARIANTS.values()}
IND_INCLUDE = ".include ../circuits/ind_q10.spice"
PAD_INCLUDE = ".include ../circuits/pohreu_pad.spice"


class BenchError(RuntimeError):
    """A run of the bench that gives no figure: a missing file or a simulation failure."""


def say(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


# --- decks ---------------------------------------------------------------------------------

def transistor_deck(bench, header, netlist):
    """benches/<bench>.sp with the corner's header (which includes the band file) and the
    netlist after its title line, and its .include lines of the LNAs' levels given by absolute
    path; its .include of the pad's schematic is dropped, since the netlist holds the drawn pad."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [ln.strip().lower() for ln in lines]
    for need in (*LNA_INCLUDES, IND_INCLUDE, PAD_INCLUDE):
        if body.count(need) != 1:
            raise BenchError(f"benches/{bench}.sp: expected one line {need!r}")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for ln, low in zip(lines[1:], body[1:]):
        if low == PAD_INCLUDE:
            continue
        if low == IND_INCLUDE:
            out.append(f".include {ROOT / 'circuits' / 'ind_q10.spice'}")
        elif low in LNA_INCLUDES:
            out.append(f".include {ROOT / 'circuits' / (LNA_INCLUDES[low] + '.spice')}")
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def staircase(steps_dbm, f0, tstep=TSTEP):
    """A B source's expression: a tone whose available power from 50 ohm is steps_dbm[k] during
    [k tstep, (k + 1) tstep) (each change takes 1 ps)."""
    amp = model.emf_of_dbm(steps_dbm)
    points = [f"0, {amp[0]:.9g}"]
    for k in range(1, len(amp)):
        t = k * tstep
        points.append(f"{t - 1e-12:.9g}, {amp[k - 1]:.9g}, {t:.9g}, {amp[k]:.9g}")
    points.append(f"{len(amp) * tstep:.9g}, {amp[-1]:.9g}")
    return f"pwl(time, {', '.join(points)}) * sin({2 * np.pi * f0:.12g}*time)"


def transistor_sweep_deck(header, netlist, band, steps_dbm=TR_STEPS_DBM):
    """The short compression transient of the transistors: the band's LNA at its f0."""
    stop = len(steps_dbm) * TSTEP
    return f"""\
* model bench: compression of the transistors, {len(steps_dbm)} power steps of {TSTEP * 1e9:g} ns
.include {header}
.include {netlist}
.include {ROOT / 'circuits' / 'ind_q10.spice'}
.include {band.top_file}
VDD vdd 0 {{vdd}}
VEN en 0 {{vdd}}
XDUT rfin rfout vdd 0 en {band.lna}
BS emf 0 V = {staircase(steps_dbm, band.f0)}
RS emf rfin 50
RL rfout 0 50
.control
* the supply current (for idd) and the stack current
op
write op.raw i(vdd) l.xdut.xls.l1#branch
save v(rfout) v(emf)
tran {band.tstep_tran:g} {stop:.9g} 0 {band.tstep_tran:g}
write compression.raw v(rfout) v(emf)
.endc
.end
"""


def model_deck(params, vdd, band, osdi=OSDI, steps_dbm=MODEL_STEPS_DBM, ports=("rfin", "rfout")):
    """The model alone, kit-free: S-parameters (both drives) and .noise at the band's f0, then
    the transient sweep. ports names the nodes that the model's rfin and rfout pins join (swapped
    in a test)."""
    stop = len(steps_dbm) * TSTEP
    f0, dt = band.f0, band.tstep_tran / MODEL_DT_PART
    return f"""\
* model bench: model/pohreu.va at {band.f0_label}, {len(steps_dbm)} power steps of {TSTEP * 1e9:g} ns
.options method=gear reltol=1e-4
.param vdd={vdd}
{params.model_line("lna")}
VDD vdd 0 {{vdd}}
VEN en 0 {{vdd}}
NDUT {ports[0]} {ports[1]} vdd 0 en lna
* port 1: the tone's EMF (0 in AC) in series with the AC source; port 2; both 50 ohm, noiseless
BS emf 0 V = {staircase(steps_dbm, f0)}
V1 p1 emf dc 0 ac 1
R1 p1 rfin 50 noisy=0
V2 p2 0 dc 0 ac 0
R2 p2 rfout 50 noisy=0
.control
pre_osdi {osdi}
op
write op.raw i(vdd)
ac lin 1 {f0:g} {f0:g}
write sp_drive1.raw v(rfin) v(rfout)
noise v(rfout) v1 lin 1 {f0:g} {f0:g}
write noise_f0.raw inoise_spectrum onoise_spectrum
alter v1 ac=0
alter v2 ac=1
ac lin 1 {f0:g} {f0:g}
write sp_drive2.raw v(rfin) v(rfout)
save v(rfout) v(p1)
tran {dt:g} {stop:.9g} 0 {dt:g}
write compression.raw v(rfout) v(p1)
.endc
.end
"""


def run(deck, folder, name):
    try:
        spice.run(deck, folder, name=name)
    except spice.SpiceError as e:
        raise BenchError(str(e)) from None


# --- figures from raw files ----------------------------------------------------------------

def compression_curve(folder, emf, steps_dbm, f0):
    """(pin, pout) in dBm of each step, a tone at f0, of a run folder's compression.raw; emf
    names the source's EMF node. Each step's source power must be the staircase's within
    SOURCE_MATCH_DB."""
    plot = rawfile.read_plot(pathlib.Path(folder) / "compression.raw", plotname="transient")
    t = np.real(plot.scale)
    vs, vo = np.real(plot[f"v({emf})"]), np.real(plot["v(rfout)"])
    pin = np.asarray(steps_dbm, dtype=float)
    pav, pout = np.empty(pin.size), np.empty(pin.size)
    for k in range(pin.size):
        t1 = (k + 1) * TSTEP
        pav[k] = dbm(abs(fundamental(t, vs, t1 - TWIN, t1, f0)) ** 2 / (8 * R0))
        with np.errstate(divide="ignore"):
            pout[k] = dbm(abs(fundamental(t, vo, t1 - TWIN, t1, f0)) ** 2 / (2 * R0))
    if np.max(np.abs(pav - pin)) > SOURCE_MATCH_DB:
        raise BenchError(f"{folder}: source power {pav.round(3)} dBm is not the staircase "
                         f"{pin} dBm")
    return pin, pout


def ip1db_of(pin, pout):
    """(IP1dB or None, gain, why): the 1 dB point against the first step, by pohreu.
    post_compression's rules (no figure without a 1 dB and a 3 dB crossing)."""
    gain = pout - pin
    if not np.all(np.isfinite(gain)):
        return None, gain, "a step's output has no fundamental (gain not finite): no IP1dB"
    figs, why = compression_figures(pin, gain)
    return figs.get("ip1db_tr_dbm"), gain, why


def write_curve(path, pin, pout):
    np.savetxt(path, np.column_stack([pin, pout, pout - pin]), delimiter=",",
               header="pin_dbm,pout_dbm,gain_db", comments="", fmt="%.6f")


def op_value(folder, vector):
    plot = rawfile.read_plot(pathlib.Path(folder) / "op.raw")
    v = np.real(plot[vector])
    if v.size != 1 or not np.isfinite(v[0]):
        raise rawfile.RawFileError(f"{folder}/op.raw: {vector} is not one finite value")
    return float(v[0])


def model_small_signal(folder, f0):
    """(S at f0 as a 2 x 2 array, NF in dB) of the model's run folder."""
    folder = pathlib.Path(folder)
    v = []
    for drive in (1, 2):
        plot = rawfile.read_plot(folder / f"sp_drive{drive}.raw", plotname="ac", count=1)
        if plot.scale.size != 1 or abs(plot.scale[0] - f0) > 1:
            raise rawfile.RawFileError(f"{folder}/sp_drive{drive}.raw: not one point at "
                                       f"{bands.ghz(f0)} GHz")
        v += [plot["v(rfin)"], plot["v(rfout)"]]
    s = rf.s_from_port_voltages(*v)[0]
    plot = rawfile.read_plot(folder / "noise_f0.raw", count=1)
    if not plot.plotname.lower().startswith(post_noise.SPECTRUM):
        raise rawfile.RawFileError(f"{folder}/noise_f0.raw: plot {plot.plotname!r} is no "
                                   "noise spectrum")
    return s, float(noisefig.nf_db(np.real(plot["inoise_spectrum"])[0]))


# --- the bench -----------------------------------------------------------------------------

def check_osdi(osdi=OSDI, va=VA):
    if not osdi.is_file():
        raise BenchError(f"{osdi} is missing: `make model` compiles model/pohreu.va first")
    if va.stat().st_mtime > osdi.stat().st_mtime:
        raise BenchError(f"{osdi} is older than {va}: `make model` again")


def environment():
    """(header, netlist, vdd, band) of signoff's command bench; the band from the header."""
    need = {n: os.environ.get(f"SIGNOFF_{n}") for n in ("HEADER", "NETLIST", "VDD")}
    missing = [f"SIGNOFF_{n}" for n, v in need.items() if not v]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: signoff runs this bench "
                         "(signoff sim signoff/pohreu.toml model --corner tt)")
    try:
        band = bands.of_header(need["HEADER"])
    except bands.BandError as e:
        raise BenchError(str(e)) from None
    return need["HEADER"], need["NETLIST"], float(need["VDD"]), band


def transistors(folder, header, netlist, band):
    """Simulate the transistors of the band's LNA; return their figures. BiasNotStarted under
    the gate."""
    out = {}
    t = time.monotonic()
    run(transistor_deck("sparam", header, netlist), folder / "tr_sparam", "sparam.sp")
    out["istack_ma"] = post_sparam.check_started(folder / "tr_sparam")
    run(transistor_deck("noise", header, netlist), folder / "tr_noise", "noise.sp")
    figs, _, _ = post_noise.figures(folder / "tr_noise", band)
    out["nf_db"] = figs["nf_db"]
    say(f"transistors' S-parameters and noise: {time.monotonic() - t:.0f} s")
    t = time.monotonic()
    run(transistor_sweep_deck(header, netlist, band), folder / "tr_compression",
        "compression.sp")
    say(f"transistors' compression transient ({len(TR_STEPS_DBM)} steps): "
        f"{time.monotonic() - t:.0f} s")
    out["idd"] = -op_value(folder / "tr_compression", "i(vdd)")
    f, s, i0 = post_sparam.s_parameters(folder / "tr_sparam", band.f0)
    inb = post_sparam.in_band(f, band.band)
    if inb.sum() < post_sparam.BAND_POINTS_MIN:
        raise BenchError(f"{inb.sum()} points in the band, {post_sparam.BAND_POINTS_MIN} needed")
    out["f_band"], out["s_band"], out["s0"] = f[inb], s[inb], s[i0]
    out["pin"], out["pout"] = compression_curve(folder / "tr_compression", "emf", TR_STEPS_DBM,
                                                band.f0)
    out["ip1db"], _, out["why"] = ip1db_of(out["pin"], out["pout"])
    return out


def fit_model(tr, band):
    """The model's parameters from the transistors' figures, fitted over the band at its f0."""
    p = model.fit(tr["f_band"], tr["s_band"], band.f0)
    p.rn = model.rn_for_nf(tr["nf_db"])
    p.idd = tr["idd"]
    if tr["ip1db"] is not None:
        p.a3 = model.a3_for_ip1db(p.gm, model.gate_gain(p, band.f0), tr["ip1db"],
                                  TR_STEPS_DBM[0])
    return p.check()


def simulate_model(params, folder, vdd, band):
    """Run the model deck in folder; return (S at f0, NF dB, pin, pout, IP1dB or None, why)."""
    t = time.monotonic()
    run(model_deck(params, vdd, band), folder, "model.sp")
    say(f"the model: {time.monotonic() - t:.0f} s")
    s, nf = model_small_signal(folder, band.f0)
    pin, pout = compression_curve(folder, "p1", MODEL_STEPS_DBM, band.f0)
    ip1, _, why = ip1db_of(pin, pout)
    return s, nf, pin, pout, ip1, why


def figures(tr, p, s_m, nf_m, ip1_m, f0):
    """The printed figures, in order: each IP1dB only where its sweep crossed 1 dB, a3 and
    IIP3 only where a3 was set."""
    gate = model.gate_gain(p, f0)
    figs = {"istack_ma": tr["istack_ma"],
            "s21_error_db": abs(rf.db(s_m[1, 0]) - rf.db(tr["s0"][1, 0]))}
    if ip1_m is not None:
        figs["ip1db_dbm"] = ip1_m
    figs["nf_error_db"] = abs(nf_m - tr["nf_db"])
    figs["s11_error_db"] = abs(rf.db(s_m[0, 0]) - rf.db(tr["s0"][0, 0]))
    if tr["ip1db"] is not None:
        figs["ip1db_tr_dbm"] = tr["ip1db"]
    if p.a3 > 0:
        figs["iip3_dbm"] = model.iip3_dbm(p.gm, p.a3, gate)
    figs["gm_ms"] = p.gm * 1e3
    if p.a3 > 0:
        figs["a3"] = p.a3
    figs.update(rin_ohm=p.rin, lin_nh=p.lin * 1e9, cin_pf=p.cin * 1e12, gout_ms=p.gout * 1e3,
                cout_ff=p.cout * 1e15, cf_ff=p.cf * 1e15, rn_ohm=p.rn, idd_ma=p.idd * 1e3)
    return figs


def write_params(path, p, tr, s_m, nf_m, ip1_m, band):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    where = (f"corner {corner} ({os.environ.get('SIGNOFF_VDD', '?')} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C)" if corner else "this run")
    at = band.f0_label
    rows = [(f"S21 at {at} (dB)", rf.db(tr["s0"][1, 0]), rf.db(s_m[1, 0])),
            (f"S11 at {at} (dB)", rf.db(tr["s0"][0, 0]), rf.db(s_m[0, 0])),
            (f"S12 at {at} (dB)", rf.db(tr["s0"][0, 1]), rf.db(s_m[0, 1])),
            (f"S22 at {at} (dB)", rf.db(tr["s0"][1, 1]), rf.db(s_m[1, 1])),
            (f"NF at {at} (dB)", tr["nf_db"], nf_m),
            ("IP1dB (dBm)", tr["ip1db"], ip1_m)]
    lines = [f"# Pohreu model (model/pohreu.va) of {band.lna}, fitted at {at} and {where}, "
             "on the judged netlist",
             "# python3 -m pohreu.model_bench; SI units as in the Verilog-A",
             p.model_line(f"{band.lna}_{corner or 'fit'}"),
             "#",
             f"# {'figure':<24} {'transistors':>12} {'model':>12}"]
    for name, a, b in rows:
        fmt = lambda x: f"{x:12.3f}" if x is not None else f"{'none':>12}"
        lines.append(f"# {name:<24} {fmt(a)} {fmt(b)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def print_figures(figs):
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    folder = post_sparam.run_folder(argv)
    try:
        header, netlist, vdd, band = environment()
        say(f"{band.lna} at {band.f0_label} (band file {band.path})")
        check_osdi()
        tr = transistors(folder, header, netlist, band)
        if tr["ip1db"] is None:
            say(f"transistors: {tr['why']}; the model gets no a3 and no IP1dB (review R9)")
        p = fit_model(tr, band)
        sim = simulate_model(p, folder / "model", vdd, band)
    except post_sparam.BiasNotStarted as e:
        print(f"istack_ma = {e.istack_ma:.6g}")
        say(str(e))
        return 1
    except (BenchError, rawfile.RawFileError, ValueError) as e:
        say(f"failed: {e}")
        return 1
    report(folder, tr, p, sim, band)
    return 0


def report(folder, tr, p, sim, band):
    """Write the run's files, print the figures, and say why an IP1dB is missing."""
    s_m, nf_m, pin_m, pout_m, ip1_m, why_m = sim
    folder = pathlib.Path(folder)
    write_curve(folder / "compression_tr.csv", tr["pin"], tr["pout"])
    write_curve(folder / "compression_model.csv", pin_m, pout_m)
    write_params(folder / "model_params.txt", p, tr, s_m, nf_m, ip1_m, band)
    print_figures(figures(tr, p, s_m, nf_m, ip1_m, band.f0))
    if ip1_m is None:
        say(f"the model's sweep: {why_m} (review R9: no crossing, no figure)")


if __name__ == "__main__":
    sys.exit(main())
