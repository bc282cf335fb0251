"""The gate bench (pohreu.ygate_bench) on made-up netlists: it picks exactly M1's and M2's fingers
(in either orientation, not the devices beside them) and the wiring capacitors on g1 and g2; and,
kit-free, with a stand-in sg13_lv_nmos that is an ideal series R-C gate, its Re(1/Y11) and Cgg
are the closed form's, at each band's f0 (the band file that the header includes: pohreu at
2.45 GHz, pohreu5 at 5.8 GHz)."""
import math
import re

import pytest

from conftest import BANDS
from pohreu import band as bands
from pohreu import post_sparam, rawfile, ygate_bench as yb

BAND2 = bands.read(BANDS["pohreu"])

# M1: 24 fingers, half of them turned (source first); one written over a continuation line.
# Beside them: a device on g1 that is not M1 (drain VSS), a PMOS on g1 between TANK and SRC, an
# NMOS on g10, and another subcircuit's g1 devices; Cw on g1 as either node, one elsewhere, a
# MIM on g1 (a device, not wiring) and a C that is no Cw.
FINGER = "sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 rfmode=1"


def made_up(m1=24, m2=48, current=True, caps=True, core="pohreu_core"):
    lines = [f"* a made-up extraction of {core}",
             ".subckt other A B",
             "X0 TANK g1 SRC VSS " + FINGER,
             ".ends other",
             f".subckt {core} IN SRC TANK TAP RFOUT VDD VSS EN"]
    for k in range(m1):
        d, s = ("TANK", "SRC") if k % 2 else ("SRC", "TANK")
        if k == 5:
            lines += [f"X1{k} {d} g1 {s} VSS sg13_lv_nmos", f"+ {FINGER.split(' ', 1)[1]}"]
        else:
            lines.append(f"X1{k} {d} g1 {s} VSS {FINGER}")
    for k in range(m2):
        d, s = ("d2", "TAP") if k % 3 else ("TAP", "d2")
        lines.append(f"X2{k} {d} G2 {s} VSS {FINGER}")
    lines += ["X900 VSS g1 SRC VSS " + FINGER,
              "X901 TANK g1 SRC VDD sg13_lv_pmos w=4u l=0.13u",
              "X902 TANK g10 SRC VSS " + FINGER,
              "X903 g1 IN cap_cmim w=40u l=40u",
              "Cpar g1 VSS 1p"]
    if caps:
        lines += ["Cw1 g1 VSS 1.0e-14", "Cw2 IN g1 2f", "Cw3 g2 TANK 3e-15", "Cw4 TANK VSS 7f",
                  "Cw5 VSS g2 4f"]
    # DC: a resistive stack VDD - d2 - TAP (L1) TANK - SRC (Ls) VSS, and both gates biased
    lines += ["RM VDD d2 100", "R2 d2 TAP 300", "RB1 VDD g1 20k", "RB1B g1 VSS 20k",
              "RB2 VDD g2 10k", "RB2B g2 VSS 20k"]
    if current:
        lines.append("R1 TANK SRC 300")
    lines.append(f".ends {core}")
    # signoff's netlist holds the drawn pad too (a bench cell): a stand-in, no DC path
    lines += [".subckt pohreu_pad PAD VDD VSS", "Cpad PAD VSS 60f", ".ends pohreu_pad"]
    return "\n".join(lines) + "\n"


# a stand-in for the kit's device: an ideal series R-C gate, R = 74 ohm a finger at rfmode=1
# (1 mohm at 0), C = 5 fF for each 4 um of width, 20 % more at rfmode=0
R_FINGER, C_UNIT = 74.0, 5e-15
STANDIN = """* stand-in sg13_lv_nmos: an ideal series R-C gate
.subckt sg13_lv_nmos d g s b w=4u l=0.13u ng=1 rfmode=0 pre_layout=1 as=0 ad=0 pd=0 ps=0
R1 g n {0.001 + rfmode*74}
C1 n s {5f*w/4u*(1 + 0.2*(1-rfmode))}
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u
C1 g s 1f
.ends sg13_lv_pmos
.subckt cap_cmim a b w=1u l=1u
C1 a b {1.5m*w*l}
.ends cap_cmim
.temp 27
.param vdd=1.2
"""


def header_of(tmp_path, lna="pohreu"):
    """The stand-in header, with lna's band file included as signoff includes the
    configuration's."""
    header = tmp_path / "header.spice"
    header.write_text(STANDIN + f'.include "{BANDS[lna]}"\n')
    return header


def lines_of(text):
    return yb.subckt_lines(text, "pohreu_core")[1]


def test_picks_exactly_the_fingers_in_either_orientation():
    lines = lines_of(made_up())
    m1 = yb.pick_fingers(lines, yb.GROUPS[0])
    m2 = yb.pick_fingers(lines, yb.GROUPS[1])
    assert sorted(f.name for f in m1) == sorted(f"X1{k}" for k in range(24))
    assert sorted(f.name for f in m2) == sorted(f"X2{k}" for k in range(48))
    turned = [f for f in m1 if f.nodes[0] == "SRC"]
    assert len(turned) == 12
    five = next(f for f in m1 if f.name == "X15")
    assert len(five.raw) == 2 and five.raw[1].startswith("+")     # copied as written
    assert five.w == pytest.approx(4e-6) and five.ng == 1


def test_wiring_on_the_gates_only():
    lines = lines_of(made_up())
    assert sorted(yb.wiring_caps(lines, "g1")) == [("Cw1", pytest.approx(10e-15)),
                                                    ("Cw2", pytest.approx(2e-15))]
    assert sum(c for _, c in yb.wiring_caps(lines, "g2")) == pytest.approx(7e-15)


def test_sizes_must_add_up():
    whole = (96e-6, 0.13e-6, 24.0)
    lines = lines_of(made_up(m1=23))
    with pytest.raises(yb.BenchError, match="23 devices"):
        yb.check_sizes(yb.GROUPS[0], yb.pick_fingers(lines, yb.GROUPS[0]), whole)
    one = lines_of(".subckt pohreu_core TANK SRC VSS\n"
                   "XM1 TANK G1 SRC VSS sg13_lv_nmos w=96u l=0.13u ng=24 rfmode=1\n.ends\n")
    yb.check_sizes(yb.GROUPS[0], yb.pick_fingers(one, yb.GROUPS[0]), whole)   # one instance


def test_unparsed_lines_fail():
    with pytest.raises(yb.BenchError, match="not one"):
        yb.subckt_lines("* nothing here\n", "pohreu_core")
    bad = lines_of(".subckt pohreu_core A\nCw1 g1 VSS {cval}\n.ends\n")
    with pytest.raises(yb.BenchError, match="no number"):
        yb.wiring_caps(bad, "g1")


@pytest.mark.parametrize("lna", ["pohreu", "pohreu5"])
def test_core_nodes_reach_the_top_deck(lna):
    # both LNAs' top circuits (circuits/pohreu.spice, pohreu5.spice) join their cores alike
    ports = ["in", "src", "tank", "tap", "rfout", "vdd", "vss", "en"]
    top = yb.lna_ports(bands.read(BANDS[lna]))
    assert yb.top_node("TANK", ports, top) == "xdut.tank"
    assert yb.top_node("VSS", ports, top) == "0"
    assert yb.top_node("VDD", ports, top) == "vdd"
    assert yb.top_node("g1", ports, top) == "xdut.xcore.g1"


def closed_form(n, r, c, f0=BAND2.f0):
    """Re(1/Y) and Im(Y)/w of n series R-C gates in parallel, at f0."""
    w = 2 * math.pi * f0
    y = n / (r + 1 / (1j * w * c))
    return (1 / y).real, y.imag / w


def test_ideal_rc_gate_known_answer(tmp_path):
    header = header_of(tmp_path)
    net = tmp_path / "cells.spice"
    net.write_text(made_up())
    figs = yb.bench(tmp_path / "run", header, net, probes=False)
    assert figs["istack_ma"] > 0.3
    r1 = R_FINGER + 0.001
    for k, n, cw in ((1, 24, 12e-15), (2, 48, 7e-15)):
        re_z, cgg = closed_form(n, r1, C_UNIT)
        _, ref = closed_form(1, 0.001, C_UNIT * n * 1.2)
        assert figs[f"re_zg{k}_ohm"] == pytest.approx(re_z, rel=1e-6)
        assert re_z == pytest.approx(r1 / n, rel=1e-12)
        assert figs[f"cgg{k}_ff"] == pytest.approx(cgg * 1e15, rel=1e-6)
        assert figs[f"cw_g{k}_ff"] == pytest.approx(cw * 1e15, rel=1e-9)
        assert figs[f"cgg{k}_judged_ff"] == pytest.approx((cgg + cw) * 1e15, rel=1e-6)
        assert figs[f"cgg{k}_ref_ff"] == pytest.approx(ref * 1e15, rel=1e-6)
        assert figs[f"cgg{k}_short_pct"] == pytest.approx(100 * (1 - (cgg + cw) / ref),
                                                          abs=1e-4)
    # the fingers were held at the operating point's voltages (g1 near vdd/2, 20k over 20k)
    deck = (tmp_path / "run" / "y" / "y.sp").read_text()
    op = rawfile.read_plot(tmp_path / "run" / "op" / "op.raw")
    for src, node, top in (("VG1", "g1", "xdut.xcore.g1"), ("VH_tank", "tank", "xdut.tank"),
                           ("VH_d2", "d2", "xdut.xcore.d2")):
        held = re.search(rf"(?m)^{src} {node} 0 dc (\S+)", deck)
        assert held and float(held.group(1)) == pytest.approx(float(op[f"v({top})"][0]),
                                                              abs=1e-8)
    assert float(op["v(xdut.xcore.g1)"][0]) == pytest.approx(0.6, abs=1e-3)
    assert "X15 TANK g1 SRC VSS sg13_lv_nmos\n+ ad=0.76p" in deck


def test_unstarted_bias_prints_the_current_only(tmp_path, monkeypatch, capsys):
    header = header_of(tmp_path)
    net = tmp_path / "cells.spice"
    net.write_text(made_up(current=False))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    assert yb.main([str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out.split("\n")
    assert [ln.split(" = ")[0] for ln in out if ln] == ["istack_ma"]
    assert float(out[0].split(" = ")[1]) < post_sparam.ISTACK_MIN_MA


def test_a_missing_finger_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    header = header_of(tmp_path)
    net = tmp_path / "cells.spice"
    net.write_text(made_up(m2=47))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    assert yb.main([str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_the_variants_gates_at_its_f0(tmp_path, monkeypatch, capsys):
    # the variant's band: the bench finds pohreu5_core in the netlist, runs pohreu5's operating
    # point and the gates at 5.8 GHz (the closed form at 5.8 GHz), checked against a made-up
    # schematic of the variant's core (24 and 24 fingers of 4 um)
    band = bands.read(BANDS["pohreu5"])
    header = header_of(tmp_path, "pohreu5")
    net = tmp_path / "cells.spice"
    net.write_text(made_up(m2=24, core="pohreu5_core"))
    schematic = tmp_path / "pohreu5_core.spice"
    schematic.write_text(".subckt pohreu5_core IN SRC TANK TAP RFOUT VDD VSS EN\n" + "".join(
        f"XM{m}_{k} D G S VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1\n"
        for m in (1, 2) for k in range(1, 25)) + ".ends pohreu5_core\n")
    figs = yb.bench(tmp_path / "run", header, net, probes=False, schematic=schematic)
    r1 = R_FINGER + 0.001
    for k in (1, 2):
        re_z, cgg = closed_form(24, r1, C_UNIT, band.f0)
        assert figs[f"re_zg{k}_ohm"] == pytest.approx(re_z, rel=1e-6)
        assert figs[f"cgg{k}_ff"] == pytest.approx(cgg * 1e15, rel=1e-6)
    deck = (tmp_path / "run" / "y" / "y.sp").read_text()
    assert "ac lin 1 5.8e+09 5.8e+09" in deck
    op = (tmp_path / "run" / "op" / "op.sp").read_text()
    assert "XDUT rfin rfout vdd 0 en pohreu5" in op and str(band.top_file) in op
    # the 2.45 GHz band's header with the variant's netlist finds no pohreu_core: no figure
    (tmp_path / "h2").mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_of(tmp_path / "h2", "pohreu")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    assert yb.main([str(tmp_path / "run2")]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "0 subcircuits pohreu_core" in out.err
