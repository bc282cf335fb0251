"""Known answers for the Verilog-A model (model/pohreu.va, compiled by `make model`), run through
the model bench's own deck and Python (pohreu.model_bench), kit-free: no transistors.

The known-answer model is matched and resonant at f0 with no reactance elsewhere (2.45 GHz, and
the 5 GHz variant's 5.8 GHz, each band file's f0 as the bench reads it):
rin = 50 ohm with lin and cin resonating at f0 (loop Q = 1 / (w0 cin rin) = 2), cf = cout = 0. A
source of EMF Vs behind 50 ohm puts Vs / 2 across the matched input and Q Vs / 2 across cin, so
the gate gain is |v / Vs| = Q / 2; the output current gm v flows into gout || 50 ohm, so the
transducer gain is G = 4 (gm (Q / 2) Rout)^2 with Rout = 1 / (gout + 1/50). With gm v - a3 v^3
the fundamental falls by c(A) = 1 - (3/4) (a3 / gm) A^2; the sweep's 1 dB point is where
c(A1) = 10^(-1/20) c(Aref), Aref the gate amplitude of its first step.
"""
import dataclasses
import os

import numpy as np
import pytest

from pohreu import band as bands
from pohreu import model, model_bench as mb, rf

BAND2 = bands.read(mb.ROOT / "benches" / "band_2g45.spice")     # pohreu, 2.45 GHz
BAND5 = bands.read(mb.ROOT / "benches" / "band_5g8.spice")      # pohreu5, 5.8 GHz
F0 = BAND2.f0
W0 = 2 * np.pi * F0
Q = 2.0
RIN = 50.0
GM = 80e-3
GOUT = 20e-3
ROUT = 1 / (GOUT + 1 / 50)          # 25 ohm
RN = 50.0                           # F = 2: NF 3.01 dB
# a3 puts the textbook 1 dB point (0.145 gm / a3 = A^2, no reference step) at -30 dBm
VS_30DBM = np.sqrt(8 * 50 * 1e-6)   # EMF amplitude of -30 dBm available: 20 mV
A3 = 0.145 * GM / (Q / 2 * VS_30DBM) ** 2


def known_params(f0):
    """The known-answer model, resonant at f0."""
    w0 = 2 * np.pi * f0
    return model.Params(gm=GM, rin=RIN, lin=Q * RIN / w0, cin=1 / (w0 * Q * RIN), gout=GOUT,
                        cout=0.0, cf=0.0, a3=A3, rn=RN, idd=1e-3)


KNOWN = known_params(F0)
TOL_DB = 0.1


def closed_form(gm, a3, gate=Q / 2, rout=ROUT, ref_dbm=mb.MODEL_STEPS_DBM[0]):
    """(small-signal gain dB, gain of the first step dB, IP1dB dBm) by hand, for the known model."""
    g = 10 * np.log10(4 * (gm * gate * rout) ** 2)
    x = 0.75 * a3 / gm
    k = 10 ** (-1 / 20)
    aref = gate * np.sqrt(8 * 50 * 1e-3 * 10 ** (ref_dbm / 10))
    a1 = np.sqrt((1 - k + k * x * aref ** 2) / x)
    p1 = 10 * np.log10((a1 / gate) ** 2 / (8 * 50) / 1e-3)
    return g, g + 20 * np.log10(1 - x * aref ** 2), p1


def simulate(tmp_path, params, band=BAND2, **deck):
    """The bench's model deck and Python at the band's f0: (S at f0, NF, pin, pout, IP1dB or
    None, why)."""
    mb.check_osdi()
    folder = tmp_path / "model"
    mb.run(mb.model_deck(params, 1.2, band, **deck), folder, "model.sp")
    s, nf = mb.model_small_signal(folder, band.f0)
    pin, pout = mb.compression_curve(folder, "p1", deck.get("steps_dbm", mb.MODEL_STEPS_DBM),
                                     band.f0)
    ip1, _, why = mb.ip1db_of(pin, pout)
    return s, nf, pin, pout, ip1, why


def matches(sim, gm, a3):
    """Whether the run's small-signal gain (AC S21 and the sweep's first step) and IP1dB are the
    closed form's within TOL_DB."""
    s, _, pin, pout, ip1, _ = sim
    g, g_ref, p1 = closed_form(gm, a3)
    with np.errstate(divide="ignore"):
        got = [rf.db(s[1, 0]), pout[0] - pin[0], ip1]
    want = [g, g_ref, p1]
    return all(v is not None and np.isfinite(v) and abs(v - w) <= TOL_DB
               for v, w in zip(got, want))


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("known"), KNOWN)


def test_closed_form_by_hand():
    g, g_ref, p1 = closed_form(GM, A3)
    assert g == pytest.approx(20 * np.log10(2 * GM * ROUT), abs=1e-12)    # 12.04 dB
    # the first step is 0.06 dB compressed, which moves the 1 dB point 0.24 dB up from -30 dBm
    assert g - g_ref == pytest.approx(0.06, abs=0.005)
    assert p1 == pytest.approx(-29.76, abs=0.01)
    # the module's closed forms agree with the hand's
    gate = model.gate_gain(KNOWN, F0)
    assert abs(gate) == pytest.approx(Q / 2, rel=1e-9)
    assert rf.db(model.s_matrix(KNOWN, F0)[0, 1, 0]) == pytest.approx(g, abs=1e-9)
    assert model.ip1db_dbm(GM, A3, gate, mb.MODEL_STEPS_DBM[0]) == pytest.approx(p1, abs=1e-9)
    assert model.a3_for_ip1db(GM, gate, p1, mb.MODEL_STEPS_DBM[0]) == pytest.approx(A3, rel=1e-9)


def test_gain_and_ip1db_match_the_closed_form(known):
    s, nf, pin, pout, ip1, why = known
    g, g_ref, p1 = closed_form(GM, A3)
    assert why is None
    assert rf.db(s[1, 0]) == pytest.approx(g, abs=0.01)             # AC
    assert pout[0] - pin[0] == pytest.approx(g_ref, abs=TOL_DB)     # transient, first step
    assert ip1 == pytest.approx(p1, abs=TOL_DB)                     # transient sweep
    assert matches(known, GM, A3)
    # matched input: S11 about 0; the noise voltage in series: F = 1 + rn / 50
    assert abs(s[0, 0]) < 1e-3
    assert nf == pytest.approx(10 * np.log10(1 + RN / 50), abs=0.01)


def test_the_variants_known_model_at_its_f0(tmp_path):
    # the same known answer resonant at 5.8 GHz, in the deck that the bench writes for the
    # variant's band (the AC points, the tone and the steps at 5.8 GHz): the same gain and 1 dB
    # point, and at 2.45 GHz instead the deck would find a mismatched input
    known5 = known_params(BAND5.f0)
    assert abs(model.gate_gain(known5, BAND5.f0)) == pytest.approx(Q / 2, rel=1e-9)
    deck = mb.model_deck(known5, 1.2, BAND5)
    assert "ac lin 1 5.8e+09 5.8e+09" in deck and "tran 8.5e-13 " in deck
    sim = simulate(tmp_path, known5, band=BAND5)
    assert sim[5] is None and matches(sim, GM, A3)
    assert abs(sim[0][0, 0]) < 1e-3
    assert abs(model.s_matrix(known5, F0)[0, 0, 0]) > 0.5


def test_wrong_a3_fails_the_comparison(known):
    # the same run against the closed form of twice its a3: the 1 dB point is 3 dB away
    assert not matches(known, GM, 2 * A3)
    assert abs(closed_form(GM, 2 * A3)[2] - known[4]) > 2.5


def test_swapped_ports_fail_the_comparison(tmp_path):
    # rfin and rfout exchanged in the deck: the source drives the model's output, and with
    # cf = 0 nothing reaches the load
    swapped = simulate(tmp_path, KNOWN, ports=("rfout", "rfin"))
    assert not matches(swapped, GM, A3)
    assert swapped[4] is None


def test_a3_zero_gives_no_ip1db(tmp_path, capsys):
    # review R9: a fitted cubic of zero never compresses; the bench prints no ip1db_dbm and says
    # why, while it still prints the transistors' own IP1dB and the small-signal figures
    p = dataclasses.replace(KNOWN, a3=0.0, cf=50e-15)
    sim = simulate(tmp_path, p)
    s, nf, pin, pout, ip1, why = sim
    assert ip1 is None and "never reached 1 dB" in why
    assert np.ptp(pout - pin) < 0.02          # flat within the integration's error
    tr = {"istack_ma": 1.0, "s0": model.s_matrix(p, F0)[0], "nf_db": nf, "ip1db": -29.76,
          "pin": pin, "pout": pout}
    mb.report(tmp_path, tr, p, sim, BAND2)
    out, err = capsys.readouterr()
    printed = {ln.split(" = ")[0] for ln in out.splitlines()}
    assert "ip1db_dbm" not in printed and "a3" not in printed and "iip3_dbm" not in printed
    assert {"s21_error_db", "ip1db_tr_dbm", "gm_ms", "rn_ohm"} <= printed
    assert "never reached 1 dB" in err and "R9" in err
    assert (tmp_path / "compression_model.csv").read_text().startswith("pin_dbm,pout_dbm,gain_db")


# a model with feedback and output capacitance, its input resonant near each band's f0
FITTED = {"2g45": (BAND2, model.Params(gm=27e-3, rin=37.0, lin=13e-9, cin=0.33e-12, gout=16e-3,
                                       cout=0.6e-12, cf=50e-15)),
          "5g8": (BAND5, model.Params(gm=27e-3, rin=37.0, lin=4.6e-9, cin=0.165e-12,
                                      gout=16e-3, cout=0.25e-12, cf=20e-15))}


@pytest.mark.parametrize("which", FITTED)
def test_fit_recovers_a_model(which):
    # S of the model over the band's 19 points, as the S-parameter bench sweeps it: the fit
    # returns it
    band, p = FITTED[which]
    f = np.linspace(band.fband_lo, band.fband_hi, band.nband)
    got = model.fit(f, model.s_matrix(p, f), band.f0)
    for name in ("gm", "rin", "lin", "cin", "gout", "cout", "cf"):
        assert getattr(got, name) == pytest.approx(getattr(p, name), rel=1e-6), name


def test_fit_settles_on_the_variants_transistors():
    # the variant's transistors over its band (tests/data: S of pohreu5 at tt on the schematic,
    # the model bench's own S-parameter run): an input loop of Q near 10, where the fit that
    # started gm at |Y21| itself ran gm away to a negative cout. The fit settles, inside the
    # model's ranges, with its S21 within 0.1 dB of the transistors' over the band
    d = np.loadtxt(mb.ROOT / "tests" / "data" / "pohreu5_band_s_tt.csv", delimiter=",")
    f = d[:, 0]
    s = np.empty((f.size, 2, 2), dtype=complex)
    for k, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, i, j] = d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k]
    assert f.min() == BAND5.fband_lo and f.max() == BAND5.fband_hi
    p = model.fit(f, s, BAND5.f0)
    q = 1 / (2 * np.pi * BAND5.f0 * p.cin * p.rin)
    assert 5 < q < 15
    got = model.s_matrix(p, f)
    assert np.max(np.abs(rf.db(got[:, 1, 0]) - rf.db(s[:, 1, 0]))) < 0.1


@pytest.mark.parametrize("which", FITTED)
def test_verilog_a_is_the_closed_form(tmp_path, which):
    # the fit's equations are the Verilog-A's: every S-parameter at the band's f0, with feedback
    # and output capacitance, from ngspice's AC run and from pohreu.model
    band, p = FITTED[which]
    p = dataclasses.replace(p, a3=1.6, rn=40.0, idd=1.2e-3)
    s, nf, *_ = simulate(tmp_path, p, band=band, steps_dbm=(-42.0,))
    want = model.s_matrix(p, band.f0)[0]
    np.testing.assert_allclose(s, want, rtol=1e-4, atol=1e-6)
    assert nf == pytest.approx(10 * np.log10(1 + 40.0 / 50), abs=0.01)


def test_enable_turns_the_model_off(tmp_path):
    # EN at VSS: gm and a3 scaled by (1 + tanh((0 - VDD/2) / ven)) / 2, about 6e-11, and idd alike
    deck = mb.model_deck(KNOWN, 1.2, BAND2, steps_dbm=(-42.0,)).replace("VEN en 0 {vdd}",
                                                                        "VEN en 0 0")
    assert "VEN en 0 0" in deck
    mb.check_osdi()
    mb.run(deck, tmp_path, "model.sp")
    s, _ = mb.model_small_signal(tmp_path, F0)
    assert rf.db(s[1, 0]) < -150
    assert abs(mb.op_value(tmp_path, "i(vdd)")) < 1e-12
    on = mb.model_deck(KNOWN, 1.2, BAND2, steps_dbm=(-42.0,))
    mb.run(on, tmp_path / "on", "model.sp")
    assert mb.op_value(tmp_path / "on", "i(vdd)") == pytest.approx(-1e-3, rel=1e-6)


def test_missing_or_stale_osdi_fails(tmp_path):
    # the bench compiles nothing: no osdi, or one older than the Verilog-A, is a failed run
    va = tmp_path / "pohreu.va"
    va.write_text("// model\n")
    with pytest.raises(mb.BenchError, match="make model"):
        mb.check_osdi(tmp_path / "pohreu.osdi", va)
    osdi = tmp_path / "pohreu.osdi"
    osdi.write_bytes(b"")
    os.utime(osdi, (va.stat().st_mtime - 10,) * 2)
    with pytest.raises(mb.BenchError, match="older"):
        mb.check_osdi(osdi, va)
    os.utime(osdi, (va.stat().st_mtime + 10,) * 2)
    mb.check_osdi(osdi, va)


@pytest.mark.parametrize("band", [BAND2, BAND5], ids=["pohreu", "pohreu5"])
def test_transistor_decks_take_the_corner_and_the_extracted_core(band):
    # the header (which includes the band file) and the netlist first, then the LNAs' levels by
    # absolute path: the deck as it is, both LNAs (the band file's variant picks one)
    deck = mb.transistor_deck("sparam", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "../circuits" not in deck and "pohreu_pad.spice" not in deck   # the netlist's pad
    assert f".include {mb.ROOT / 'circuits' / 'pohreu.spice'}" in lines[3:]
    assert f".include {mb.ROOT / 'circuits' / 'pohreu5.spice'}" in lines[3:]
    # the compression sweep is written for the band's LNA at its f0 and transient step
    sweep = mb.transistor_sweep_deck("/run/header.spice", "/run/cells.spice", band).splitlines()
    assert sweep[1:5] == [".include /run/header.spice", ".include /run/cells.spice",
                          f".include {mb.ROOT / 'circuits' / 'ind_q10.spice'}",
                          f".include {band.top_file}"]
    assert f"XDUT rfin rfout vdd 0 en {band.lna}" in sweep
    assert f"sin({2 * np.pi * band.f0:.12g}*time)" in "\n".join(sweep)
    assert f"tran {band.tstep_tran:g} " in "\n".join(sweep)
