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
