"""Tests of the design script: the published worked cases, bad input, the SG13G2 sizing
(review R5) from one short ngspice run of the devices at tt, and the drawn sizes through the same
equations (pohreu.netlist_check) on made-up circuit files and on the circuit's own."""
import math
import tomllib

import pytest

from pohreu import design as D
from pohreu import netlist, spice
from pohreu import netlist_check as NC


# --- The published worked cases (2013 current-reuse LNA, sections III.A and IV) ---

def test_gate_inductor_for_50ff_and_1nh_at_2g4():
    # w^2 (Lg + Ls) Ct = 1: 1 / ((2 pi 2.4 GHz)^2 50 fF) = 87.95 nH, less Ls = 1 nH
    lg = D.gate_inductance(2.4e9, 50e-15, 1e-9)
    assert lg == pytest.approx(86.96e-9, abs=0.02e-9)
    assert round(lg * 1e9) == 87


def test_published_power_gain_13p6_db():
    req = D.parallel(1 / 1e-3, 500.0)               # 1 mS drain conductance beside 500 ohm
    assert req == pytest.approx(333.3, abs=0.1)
    ct = 50e-15 + 0.4e-12                            # Cgs1 + CM
    assert D.input_resistance(15e-3, 2e-9, ct) == pytest.approx(66.67, abs=0.01)
    g = D.power_gain(2.4e9, 15e-3, 15e-3, req, ct, 2e-9, rm=50.0, rload=50.0)
    assert D.db10(g) == pytest.approx(13.6, abs=0.1)
    assert D.db10(D.power_gain(2.4e9, 15e-3, 15e-3, 333.0, ct, 2e-9)) == pytest.approx(13.59, abs=0.01)


def test_published_transducer_gain_by_hand():
    # iout/iin = 15m * 15m * 333.3 / (2 pi 2.4 GHz * 0.45 pF) = 11.052; S21 = 2 * 11.052 * 25 / (50 + 66.67)
    g = D.transducer_gain(2.4e9, 15e-3, 15e-3, 1000 / 3, 0.45e-12, 2e-9)
    assert D.db10(g) == pytest.approx(20 * math.log10(2 * 11.0524 * 25 / 116.667), abs=0.01)
    assert D.db10(g) == pytest.approx(13.51, abs=0.01)


def test_transducer_gain_equals_power_gain_when_matched():
    ct = 0.45e-12
    ls = 50.0 * ct / 15e-3                           # Re Zin = 50 ohm
    args = (2.4e9, 15e-3, 15e-3, 333.0, ct, ls)
    assert D.transducer_gain(*args) == pytest.approx(D.power_gain(*args), rel=1e-12)


def test_lossy_match_by_hand():
    # 1/(w Ct) = 147.64 ohm at 2.45 GHz, 0.44 pF; loss 14.76 ohm; Ls = 35.24 * 0.44p / 12.9m
    lg, ls = D.match_input(2.45e9, 12.9e-3, 0.44e-12)
    assert ls == pytest.approx(1.2019e-9, rel=1e-3)
    assert lg == pytest.approx(8.3890e-9, rel=1e-3)
    w = D.omega(2.45e9)
    lg, ls = D.match_input(2.45e9, 12.9e-3, 0.44e-12, cin=2.2e-12)
    assert w * (lg + ls) == pytest.approx(1 / (w * 0.44e-12) + 1 / (w * 2.2e-12), rel=1e-12)
    assert D.input_resistance(12.9e-3, ls, 0.44e-12) + w * (lg + ls) / 10 == pytest.approx(50.0)


# --- Bad input gets a clear error ---

@pytest.mark.parametrize("call, message", [
    (lambda: D.gate_inductance(2.4e9, -50e-15, 1e-9), "ct must be positive"),
    (lambda: D.gate_inductance(2.4e9, 0.0, 1e-9), "ct must be positive"),
    (lambda: D.gate_inductance(2.4e9, 50e-15, 0.0), "ls must be positive"),
    (lambda: D.gate_inductance(2.4e9, 50e-15, -1e-9), "ls must be positive"),
    (lambda: D.gate_inductance(2.4e9, 50e-15, float("nan")), "ls must be positive"),
    (lambda: D.match_input(2.45e9, 12.9e-3, -0.4e-12), "ct must be positive"),
    (lambda: D.match_input(2.45e9, 12.9e-3, 0.4e-12, cin=0.0), "cin must be positive"),
    (lambda: D.power_gain(2.4e9, 15e-3, 15e-3, 333.0, 0.45e-12, 0.0), "ls must be positive"),
    (lambda: spice.cmim_side(-1e-12), "c must be positive"),
])
def test_negative_or_zero_values_are_refused(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_loop_whose_loss_alone_exceeds_50_ohm_is_refused():
    # Ct = 20 fF: 1/(w Ct) = 3.2 kohm, so the Q-10 loss alone is 325 ohm
    with pytest.raises(ValueError, match="loss alone"):
        D.match_input(2.45e9, 12.9e-3, 20e-15)


def test_loop_with_no_positive_lg_is_refused():
    with pytest.raises(ValueError, match="no positive Lg"):
        D.gate_inductance(2.4e9, 1e-12, 10e-9)       # 1 pF needs 4.4 nH in all, Ls is 10 nH
    with pytest.raises(ValueError, match="no positive Lg"):
        D.match_input(2.45e9, 2e-3, 1.5e-12)         # low gm1: Ls for the real part too large


def test_missing_ngspice_value_fails():
    out = "@n.xm1.nsg13_lv_nmos[gm] = 1.29e-02\n@n.xm1.nsg13_lv_nmos[gds] = \n"
    with pytest.raises(spice.SpiceError, match="gds"):
        spice.parse_prints(out, ["@n.xm1.nsg13_lv_nmos[gm]", "@n.xm1.nsg13_lv_nmos[gds]"])


def test_cmim_geometry():
    assert spice.cmim_side(1.5e-15 * 100 + 40e-18 * 40) == pytest.approx(10e-6, abs=1e-12)
    assert spice.cmim_value(10e-6) == pytest.approx(1.5e-15 * 100 + 40e-18 * 40, rel=1e-12)


# --- The kit runner's corners (pohreu.spice) are the locked ones ---

def test_corners_are_the_locked_ones():
    locked = tomllib.loads((D.ROOT / "signoff" / "pohreu.limits.toml").read_text())["corner"]
    assert set(spice.CORNERS) == {c["name"] for c in locked}
    section = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
    for c in locked:
        mos, res, cap, vdd, temp = spice.CORNERS[c["name"]]
        assert mos == f"mos_{c['process']}" and (vdd, temp) == (c["vdd"], c["temp"])
        assert res == f"res_{c.get('res', section[c['process']])}"
        assert cap == f"cap_{c.get('cap', section[c['process']])}"


# --- SG13G2 sizing, from the devices simulated at tt ---

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return D.design(tmp_path_factory.mktemp("design"))


def test_device_figures_near_the_first_cut(sized):
    m1 = sized["m1"]
    assert m1.ids == pytest.approx(D.IDS, rel=0.01)  # the drain current the deck's loop sets
    assert 11e-3 < m1.gm < 15e-3                     # "gm near 13 mS"
    assert 0.10e-12 < m1.cgs + m1.cgd < 0.14e-12     # Cgg with overlaps "near 0.12 pF"
    assert 0.5 < m1.gamma < 1.5


def test_rppd_end_resistance_is_the_kits(sized):
    # the kit's rppd adds rzspec / w = 35 ohm um / w at each end
    for w, (r_end, per_m) in sized["rppd"].items():
        assert r_end == pytest.approx(2 * 35e-6 / w, rel=0.02)
        assert per_m * w == pytest.approx(260.0, rel=0.02)    # the kit's 260 ohm/sq at tt


def test_review_r5_lossy_match_at_chosen_sizes(sized):
    d, m1 = sized["d"], sized["m1"]
    w = D.omega(D.F0)
    rezin = D.input_resistance(m1.gm, d.ls, d.ct) + w * (d.lg + d.ls) / D.Q_IND
    assert rezin == pytest.approx(sized["rezin_r5"])
    assert 45.0 <= rezin <= 55.0
    zin, _ = D.input_impedance(D.F0, d, m1)          # the full loop, CIN and Miller included
    assert abs(zin - D.RS) < 1.0


def test_budgets_at_chosen_sizes(sized):
    d, m1 = sized["d"], sized["m1"]
    assert sized["budgets_met"] is True
    assert d.cm / (d.cm + m1.cgs) >= 0.70
    assert 200.0 <= d.req <= 300.0
    assert d.req / (D.omega(D.F0) * d.l1) <= 3.0
    assert d.req / d.rt > 0.5                        # Req mostly RT
    s11, s21, _ = sized["s"]
    assert 9.5 <= D.db20(s21) <= 10.5
    assert D.db20(sized["s11_band"]) <= -12.0
    assert sized["nf_db"] <= 3.3                     # review R4 budget at tt
    assert sized["nf_db"] <= float(min(n for n in sized["nf"] if n == n)) + 0.1   # near the optimum


# --- The drawn sizes through the same equations (pohreu.netlist_check) ---
# Made-up circuit files with the instances the check reads (sizes chosen for hand values), so that
# these tests hold whatever sizes the circuit is tuned to.

MADE_UP = {
    "pohreu.spice": """* made-up top level
.subckt pohreu RFIN RFOUT VDD VSS EN
XLG RFIN IN ind_q10 l=8.6n
XLS SRC VSS ind_q10
+ l=2.2n
XL1 TANK TAP ind_q10 l=6.8n
XCORE IN SRC TANK TAP RFOUT VDD VSS EN pohreu_core
.ends pohreu
""",
    "pohreu_core.spice": """* made-up core: M1 half the circuit's (48 um in 12 fingers)
.subckt pohreu_core IN SRC TANK TAP RFOUT VDD VSS EN
XCIN G1 IN cap_cmim w=40u l=40u
XM1 TANK G1 SRC VSS sg13_lv_nmos w=48u l=0.13u ng=12
XCM G1 SRC cap_cmim w=14u l=14u
XRB1 VB1 G1 VSS rhigh w=0.5u l=7u
XCT TANK TAP cap_cmim w=13u l=13u
XRT TANK TAP VSS rppd w=1u l=4.2u
XCC G2 TANK cap_cmim w=30u l=30u
XRB2 VB2 G2 VSS rhigh w=0.5u l=7u
XM2 D2 G2 TAP VSS sg13_lv_nmos w=192u l=0.13u ng=48
XRM VDD D2 VSS rppd w=4u l=0.55u
XCOUT D2 RFOUT cap_cmim w=75u l=75u
XBIAS VDD VSS EN VB1 VB2 TR pohreu_bias
.ends pohreu_core
""",
}


def _made_up(folder, old=None, new=None):
    for name, text in MADE_UP.items():
        if old is not None and old in text:
            assert text.count(old) == 1
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return folder


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    return NC.check(tmp_path_factory.mktemp("check"), _made_up(tmp_path_factory.mktemp("circuits")))


def test_drawn_values_by_hand(made_up):
    v = made_up["values"]
    # CM 14 x 14 um: 1.5 fF/um^2 * 196 um^2 + 40 aF/um * 56 um = 296.24 fF
    assert v["XCM"] == pytest.approx(296.24e-15, rel=1e-9)
    # rppd 260 ohm/sq, 35 ohm um / w at each end: RT 1 x 4.2 um 1162 ohm, RM 4 x 0.55 um 53.25 ohm
    assert v["XRT"] == pytest.approx(1162.0, rel=0.02)
    assert v["XRM"] == pytest.approx(53.25, rel=0.02)
    # rhigh 0.5 x 7 um: the kit's 80 ohm um / w at each end, 1360 ohm/sq on 0.5 - 0.04 - 0.04 um
    assert v["XRB1"] == pytest.approx(2 * 80 / 0.5 + 1360 * 7 / 0.42, rel=0.01)
    d = made_up["d"]
    assert (d.lg, d.ls, d.l1) == pytest.approx((8.6e-9, 2.2e-9, 6.8e-9))   # the '+' line read
    assert d.ctank == v["XCT"] and d.cout == v["XCOUT"]     # the drawn CT, not solved
    assert d.rt == v["XRT"] and d.rm == v["XRM"] and d.rb2 == v["XRB2"]


def test_devices_simulated_at_the_drawn_sizes(made_up, sized):
    # the made-up M1 (48 um, 12 fingers) is half the design script's: about half its gate
    # capacitance at the same drain current; M2 is the same device
    assert made_up["m1"].cgs / sized["m1"].cgs == pytest.approx(0.5, rel=0.1)
    assert made_up["m2"].cgs == pytest.approx(sized["m2"].cgs, rel=1e-6)
    assert made_up["m1"].ids == pytest.approx(D.IDS, rel=0.01)


@pytest.mark.parametrize("old, new, message", [
    ("XCT TANK TAP cap_cmim w=13u l=13u\n", "", r"no instance XCT \(cap_cmim"),
    ("XCM G1 SRC cap_cmim w=14u l=14u", "XCM G1 SRC cap_cmim w=14u l={2*a}",
     r"pohreu_core.spice:\d+: XCM: not a SPICE number"),
    ("XRT TANK TAP VSS rppd w=1u l=4.2u", "XRT TANK TAP VSS rppd w=1u",
     r"pohreu_core.spice:\d+: XRT gives no l"),
    ("XRM VDD D2 VSS rppd", "XRM VDD D2 VSS rhigh", "XRM is a rhigh, expected rppd"),
    ("+ l=2.2n\n", "", r"pohreu.spice:\d+: XLS gives no l"),
])
def test_a_broken_circuit_fails_clearly(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        NC.read_sizes(_made_up(tmp_path, old, new))


def test_the_circuits_own_sizes_are_read():
    # every instance the check needs, with the values netlist.instances reads (no size pinned)
    n = NC.read_sizes()
    assert set(n) == set(NC.SIZES)
    core = netlist.instances(netlist.CIRCUITS / "pohreu_core.spice", "pohreu_core")
    assert n["XCT"] == {k: core["XCT"].params[k] for k in ("w", "l")}
    assert all(v > 0 for g in n.values() for v in g.values())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return NC.check(tmp_path_factory.mktemp("drawn"))


# Review R5 at the circuit's own sizes: the equations' full Re Zin within 50 +- 5 ohm. The
# equations leave out the MIMs' parasitics, M1's gate resistance and its non-reciprocal
# capacitances, so this can miss while the transistor benches' Re Zin is inside (it did, at
# 56.8 ohm, before the re-centring over the corners; doc/design-notes.md).
def test_review_r5_full_rezin_at_the_netlist_sizes(drawn):
    zin, _ = D.input_impedance(D.F0, drawn["d"], drawn["m1"])   # inductor loss, CIN, Miller inside
    assert zin == drawn["zin"]
    assert 45.0 <= zin.real <= 55.0


# --- The 5 GHz variant (review R18) ---
# The variant's figures come from the kit's fingers recorded in design.FINGERS5 and BIAS5; the
# first tests re-run their decks. The sizes of the circuit are being tuned, so no test pins them:
# the known answers below freeze two of its versions by value, each against its transistor run.

def test_solver_on_a_series_resistor():
    # 50 ohm in series between two 50 ohm ports: S21 = 2 * 50 / 150, S11 = 50 / 150
    net = ([("rfin", "rfout", "R", 50.0)] + [(n, None, "R", 1e-3) for n in D.NODES5
                                             if n not in ("rfin", "rfout")], [])
    s11, s21, s22 = D.sparams5(D.F5, net)
    assert s21 == pytest.approx(2 / 3, abs=1e-9)
    assert s11 == pytest.approx(1 / 3, abs=1e-9) and s22 == pytest.approx(1 / 3, abs=1e-9)


def test_passive_corner_factors_are_the_kits():
    assert D.passive_factors("tt") == pytest.approx((1.0, 1.0, 1.0))
    kc, kp, kh = D.passive_factors("ff_hot")       # cap bcs, res wcs, 125 C
    assert kc == pytest.approx(0.9)
    assert kp == pytest.approx(286 / 260 * (1 + 170e-6 * 98))
    assert kh == pytest.approx(1700 / 1360 * (1 - 2300e-6 * 98))
    assert D.passive_factors("ss_cold")[0] == pytest.approx(1.1)


def test_kit_resistor_figures_by_hand():
    assert D.rppd_value(4e-6, 0.75e-6) == pytest.approx(260 * 0.75 / 4 + 2 * 35 / 4)   # RM 66.25
    assert D.rhigh_value(0.5e-6, 7e-6) == pytest.approx(2 * 80 / 0.5 + 1360 * 7 / 0.42)
    # a length on the 10 nm grid: within 1.3 ohm at 1 um wide
    assert D.rppd_value(1e-6, D.rppd_length(2000.0, 1e-6)) == pytest.approx(2000.0, abs=1.3)


@pytest.mark.parametrize("n1, n2, m1r, m2r, md_um, ok", [
    (24, 48, 3, 6, 1.0, True),          # the 2.45 GHz core's
    (16, 24, 2, 3, 0.5, True),
    (8, 16, 1, 2, 0.33, False),         # M1R one finger, 0.52 um2
    (12, 24, 1.5, 3, 0.5, False),       # M1R no whole count of fingers
])
def test_replicas_follow_m1_and_m2(n1, n2, m1r, m2r, md_um, ok):
    r = D.replicas5(n1, n2)
    assert (r["m1r"], r["m2r"], r["ok"]) == (m1r, m2r, ok)
    assert r["md"] == pytest.approx(md_um * 1e-6, abs=1e-12)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("view", list(D.VIEWS))
def test_recorded_fingers_are_the_kits(tmp_path, view, corner):
    # the decks that made FINGERS5, run again (ngspice is deterministic: 0.2 % allows for a
    # printed figure's last digit)
    for name, x in D.measure_fingers(tmp_path, view, corner).items():
        rec = D.FINGERS5[(view, corner, name)]
        for k in D.Finger.__dataclass_fields__:
            assert getattr(x, k) == pytest.approx(getattr(rec, k), rel=2e-3), (name, k)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_recorded_bias_is_the_circuits(tmp_path, corner):
    # TAP and D2 of the variant's core with its bias (the fingers' bias and M2's headroom); TAP is
    # the bias's, so it moves little as the sizes are tuned
    b = D.measure_bias(tmp_path, corner)
    _, vtap, vd2 = D.BIAS5[corner]
    assert b["vtap"] == pytest.approx(vtap, abs=0.015)
    assert b["vd2"] == pytest.approx(vd2, abs=0.015)
    assert b["istack"] > 0.3e-3


def test_finger_figures_near_the_kits_rf_device():
    # one 4 um finger at 1/24 of 0.95 mA: gm about 0.52 mS, its gate's overlap about 2 fF to each
    # side, the RF card's gate resistance about 100 ohm a finger
    f = D.FINGERS5[("schematic", "tt", "m1x24")]
    assert f.gm == pytest.approx(0.52e-3, rel=0.02)
    assert 1.9e-15 < f.cgd < 2.2e-15 and 4.0e-15 < f.cgs < 4.5e-15
    assert 80 < f.rg < 130
    # the extraction's fingers (pre_layout=0) hold less gate capacitance than the schematic's
    e = D.FINGERS5[("extracted", "tt", "m1x24")]
    assert e.cgd < 0.7 * f.cgd and e.cgs < 0.75 * f.cgs
    assert e.gm == pytest.approx(f.gm, rel=0.01)


# Two versions of the variant's circuit, by value, against the transistor run of each:
# `signoff sim signoff/pohreu5_core.toml sparam --corner C --samples 0 --schematic` (the first
# cut at 4b077e7: build/design5/sch5 and sch5_ffhot, S-parameters read from the raw files at
# 5.8 GHz; 22591d8: build/design5/sch22591d8_tt and _ff_hot, the bench's post).
RB = D.rhigh_value(0.5e-6, 7e-6)
FIRST_CUT = D.Variant(n1=24, n2=24, lg=3.9e-9, ls=0.7e-9, l1=3.9e-9, cin=(28e-6, 28e-6),
                      cm=(5e-6, 5e-6), ct=(4e-6, 4e-6), cc=(20e-6, 20e-6), cout=(45e-6, 45e-6),
                      rt=D.rppd_value(1e-6, 7.5e-6), rm=D.rppd_value(4e-6, 0.75e-6), rb1=RB, rb2=RB,
                      clamp_g1=20e-6, clamp_d2=40e-6)
SECOND_CUT = D.Variant(n1=8, n2=16, lg=5.5e-9, ls=1.2e-9, l1=4e-9, cin=(28e-6, 28e-6),
                       cm=(3e-6, 3e-6), ct=(4e-6, 4e-6), cc=(30e-6, 30e-6), cout=(75e-6, 75e-6),
                       rt=D.rppd_value(1e-6, 15e-6), rm=D.rppd_value(4e-6, 0.75e-6), rb1=RB, rb2=RB,
                       clamp_g1=20e-6, clamp_d2=40e-6)


@pytest.mark.parametrize("v, corner, s21_db, s11_db, peak_ghz, tol_db", [
    (FIRST_CUT, "tt", 2.24, -5.90, 4.51, 0.5),
    (FIRST_CUT, "ff_hot", 1.49, -6.52, 4.65, 0.5),
    (SECOND_CUT, "tt", 11.71, -15.72, 5.597, 1.0),
    (SECOND_CUT, "ff_hot", 10.66, -13.28, 5.723, 1.0),
])
def test_variant_equations_against_the_transistors(v, corner, s21_db, s11_db, peak_ghz, tol_db):
    # the small-signal circuit of the schematic's fingers, pads, clamps, CB and wire loads: S21 at
    # 5.8 GHz and its peak as the transistors give them (0.2 to 0.7 dB high on the second cut)
    f = D.figures5(v, corner, "schematic")
    s11, s21, _ = f["s"]
    assert D.db20(s21) == pytest.approx(s21_db, abs=tol_db)
    assert f["s21_peak_f"] / 1e9 == pytest.approx(peak_ghz, abs=0.1)
    assert D.db20(s11) == pytest.approx(s11_db, abs=2.5)


@pytest.fixture(scope="module")
def variant():
    return D.variant_case()


def test_r18_tank_with_the_245_ghz_m2(variant):
    # R18: "at 5.8 GHz the tank holds about 0.25 pF with CT = 0 (wC 9.1 mS); a loaded Q of 3 caps
    # Req near 330 ohm". The extraction's devices alone (M1's drain, CC with Cg2) give that.
    r = variant["r18"]
    da = r["devices_alone"]
    alone = da["tank"]["M1's drain"] + da["tank"]["CC with Cg2"]
    assert alone == pytest.approx(0.25e-12, rel=0.05)
    w = D.omega(D.F5)
    assert w * alone == pytest.approx(9.1e-3, rel=0.05)
    assert 3.0 / (w * alone) == pytest.approx(330.0, rel=0.05)
    # with G2's and TANK's wiring and CC's plate: 0.35 pF, wC 12.6 mS, Req 237 ohm at Q 3
    b = r["b"]
    assert b["c_tank"] == pytest.approx(347e-15, rel=0.03)
    assert b["qload"] == pytest.approx(3.0, abs=0.01)
    assert b["req"] == pytest.approx(237.0, rel=0.03)


def test_r18_s21_with_the_245_ghz_m2(variant):
    # R18 estimated S21 about 6 to 8 dB at tt, under 8 dB at ff_hot. By hand with Cgd1's Miller
    # part 5.3 dB; the small-signal circuit (the pads, the gate resistance, the wiring) 3.4 dB at
    # tt and 2.4 dB at ff_hot: under the row's 8 dB, as R18 says, and further under it than R18
    # put it. Without the Miller part the published Gm would promise 10.4 dB.
    r = variant["r18"]
    assert D.db20(r["b"]["s21_miller"]) == pytest.approx(5.27, abs=0.3)
    assert D.db20(r["b"]["s21_hand"]) == pytest.approx(10.41, abs=0.3)
    assert D.db20(r["tt"]["s"][1]) == pytest.approx(3.42, abs=0.3)
    assert D.db20(r["ff_hot"]["s"][1]) == pytest.approx(2.39, abs=0.3)
    assert D.db20(r["tt"]["s"][1]) < 8.0 and D.db20(r["ff_hot"]["s"][1]) < 8.0


def test_first_cut_m2_tank(variant):
    # the first cut's M2 (24 fingers) beside M1 of 24: CC with Cg2 falls from 202 to 114 fF, but
    # S21 stays under 8 dB: M1's Cgd1 caps Gm Req, not the tank
    e = variant["first_m2"]
    assert e["b"]["tank"]["CC with Cg2"] == pytest.approx(114e-15, rel=0.05)
    assert e["b"]["c_tank"] == pytest.approx(255e-15, rel=0.05)
    assert D.db20(e["tt"]["s"][1]) == pytest.approx(4.18, abs=0.3)


def test_variant_picks(variant):
    e = variant["pick"]
    v, b = e["v"], e["b"]
    assert (v.n1, v.n2) == (16, 24)
    assert v.cm is None and v.ct is None                  # no CM; the devices hold the tank
    assert v.cc == (29e-6, 29e-6) and v.cin == (18e-6, 18e-6)
    assert v.l1 == pytest.approx(3.40e-9, abs=1e-12)
    assert v.lg == pytest.approx(5.20e-9, abs=0.051e-9)
    assert v.ls == pytest.approx(1.20e-9, abs=0.051e-9)
    assert v.rt == pytest.approx(995.0, rel=0.03)
    assert b["qload"] == pytest.approx(3.0, abs=0.01)
    assert b["c_tank"] == pytest.approx(219e-15, rel=0.03)
    assert D.acceptable5(e)                               # replicas and headroom in budget
    # the budgets: matched at 5.8 GHz after the inductors' rounding, NF under 4 dB at tt ...
    assert D.db20(e["tt"]["s"][0]) < -20.0 and D.db20(e["tt"]["s11_band"]) < -15.0
    assert e["b"]["nf_db"] == pytest.approx(3.91, abs=0.2) and e["b"]["nf_db"] < 4.0
    # ... and S21 short of the row: 7.8 dB at tt and 6.8 dB at ff_hot at these budgets
    assert D.db20(e["tt"]["s"][1]) == pytest.approx(7.78, abs=0.3)
    assert D.db20(e["ff_hot"]["s"][1]) == pytest.approx(6.82, abs=0.3)
    assert D.db20(e["ff_hot"]["s"][1]) < 8.0


def test_every_m1_and_m2_obeys_the_miller_cap(variant):
    # with Cgd1's Miller part Gm Req never passes 1 / (2 Rs w Cgd1), and fewer M1 fingers, less
    # Cgd1, more S21: at every M2 the S21 at tt rises as M1 shrinks
    for e in variant["grid"].values():
        assert e["b"]["s21_miller"] < e["b"]["s21_bound"]
    for n2 in D.M2_FINGERS:
        s21 = [D.db20(variant["grid"][(n1, n2)]["tt"]["s"][1]) for n1 in D.M1_FINGERS]
        assert s21 == sorted(s21, reverse=True)


def test_m2_headroom_at_ss_cold():
    # VDS2 is far above Vdsat2 + 0.1 V for every M2; VB2 = TAP + VGS2 is what M2's density moves:
    # 24 fingers leave 14 mV under VDD - 0.15 V; 16 fingers, at 1.5 times the density, pass it
    # by 14 mV
    for n2 in D.M2_FINGERS:
        h = D.headroom5(16, n2, 66.25)
        assert h["vds2"] - h["need2"] > 0.45
    h24, h16 = D.headroom5(16, 24, 66.25), D.headroom5(16, 16, 66.25)
    assert h24["vb2"] == pytest.approx(0.916, abs=0.005) and h24["vb2"] < h24["vb2_max"]
    assert h16["vb2"] == pytest.approx(0.944, abs=0.005) and h16["vb2"] > h16["vb2_max"]
    assert h24["vds1"] >= h24["need1"]


def test_cm_weighs_little_at_5g8(variant):
    # no CM gives the most S21; 3 x 3 um takes 0.45 nH off Lg for 0.4 dB of S21
    none, small = variant["sweep"][0], variant["sweep"][1]
    assert none["v"].cm is None and small["v"].cm == (3e-6, 3e-6)
    assert none["v"].lg - small["v"].lg == pytest.approx(0.45e-9, abs=0.11e-9)
    assert D.db20(none["tt"]["s"][1]) - D.db20(small["tt"]["s"][1]) == pytest.approx(0.40, abs=0.15)
    s21 = [D.db20(e["tt"]["s"][1]) for e in variant["sweep"]]
    assert s21 == sorted(s21, reverse=True)


def test_levers_the_budgets_hold_back(variant):
    lv, pick = variant["levers"], variant["pick"]
    base = D.db20(pick["ff_hot"]["s"][1])
    # M1 of 8 fingers reaches the row at ff_hot but its replica is one finger, 0.52 um2
    m1 = lv["M1 8 fingers"]
    assert D.db20(m1["ff_hot"]["s"][1]) > 10.0 and not m1["rep"]["ok"]
    # a loaded Q of 4 buys about 1.2 dB; RT left out (Q 4.75) about 1.6 dB
    assert D.db20(lv["loaded Q 4"]["ff_hot"]["s"][1]) - base == pytest.approx(1.2, abs=0.3)
    assert D.db20(lv["loaded Q 5"]["ff_hot"]["s"][1]) - base == pytest.approx(1.6, abs=0.3)
    assert math.isinf(lv["loaded Q 5"]["v"].rt)


def test_the_variant_circuits_sizes_through_the_equations(tmp_path):
    # the circuit as it stands (no size pinned): read, evaluated in both views, figures finite
    r = NC.check5(tmp_path)
    v = r["v"]
    assert v.n1 > 0 and v.n2 > 0 and v.cc is not None and v.l1 > 0
    assert set(r["replicas"]) == {"XM1R", "XM2R", "XMD"}
    for e in r["views"].values():
        assert all(math.isfinite(abs(x)) for x in e["tt"]["s"] + e["ff_hot"]["s"])
        assert 1e-15 < e["b"]["c_tank"] < 1e-12
