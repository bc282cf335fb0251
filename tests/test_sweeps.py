"""The datasheet's sweeps (pohreu.sweeps) on made-up run folders, and the gm bench's post
(pohreu.post_gm) on a made-up raw file and on the deck itself around a stand-in core."""
import re

import numpy as np
import pytest
import skrf

from conftest import BANDS, standin
from pohreu import band as bands
from pohreu import post_gm, sweeps

LNA = """\
XLG RFIN IN ind_q10 l=8.0n
XLS SRC VSS ind_q10 l=2.6n
XL1 TANK TAP ind_q10 l=8.2n
XCORE IN SRC TANK TAP RFOUT VDD VSS EN pohreu_core
"""


def make_run(folder, figures, temp=27.0, vdd=1.08, extracted=True, corner_line=None,
             lna="pohreu"):
    """A run folder as signoff sim leaves it: post.log, run.sp (with the band file of lna's
    configuration), cells.spice."""
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    first = corner_line or f"* run at ss, {vdd} V, {temp} C, res wcs, cap wcs, hbt wcs"
    (folder / "run.sp").write_text(f"{first}\n.temp {temp}\n.param vdd={vdd}\n"
                                   f'.include "{BANDS[lna]}"\n.include cells.spice\n')
    (folder / "cells.spice").write_text("* The cells of bench x\n* pohreu_core"
                                        + (", extracted by Magic\n" if extracted else "\n"))
    return folder


# --- reading a run ------------------------------------------------------------------------------

def test_parse_figures_reads_name_value_lines_only():
    text = "note: something\ngm1_ms = 12.5\n  s21_db=-3e-1\nrow s21_low, met: 10 dB\nx = nan\n"
    figs = sweeps.parse_figures(text)
    assert figs["gm1_ms"] == 12.5 and figs["s21_db"] == -0.3 and np.isnan(figs["x"])
    assert set(figs) == {"gm1_ms", "s21_db", "x"}


def test_parse_figures_refuses_two_values_for_a_name():
    with pytest.raises(ValueError, match="twice"):
        sweeps.parse_figures("a = 1\na = 2\n")


def test_parse_settings():
    deck = "* run at ff, 1.08 V, -40 C\n.lib x\n.temp -40.0\n.param vdd=1.08\n"
    assert sweeps.parse_settings(deck) == {"temp": -40.0, "vdd": 1.08}
    with pytest.raises(ValueError):
        sweeps.parse_settings(".param vdd=1.2\n")


@pytest.mark.parametrize("corners", [["ss_hot", "ss_cold", "tt"], ["tt", "ss_cold", "ss_hot"]])
def test_corner_of_a_run_folder(corners):
    assert sweeps.corner_of("ss_hot_temp_-40.0", corners) == "ss_hot"
    assert sweeps.corner_of("ss_cold", corners) == "ss_cold"
    assert sweeps.corner_of("tt", corners) == "tt"
    with pytest.raises(ValueError):
        sweeps.corner_of("ff_hot_temp_27.0", corners)


def test_run_figures_needs_its_figures(tmp_path):
    run = make_run(tmp_path / "tt", {"s21_db": 10.5}, temp=85.0, extracted=False)
    figs = sweeps.run_figures(run, ("s21_db",))
    assert (figs["s21_db"], figs["temp"], figs["vdd"], figs["extracted"]) == (10.5, 85.0, 1.08,
                                                                               False)
    with pytest.raises(ValueError, match="s11_band_db"):
        sweeps.run_figures(run, ("s21_db", "s11_band_db"))


# --- 1. Touchstone files ------------------------------------------------------------------------

def two_port(f, nports=2):
    s = np.zeros((len(f), nports, nports), complex)
    s[:, 0, 0] = 0.1
    if nports == 2:
        s[:, 1, 0] = 3.0 * np.exp(-1j * f / 1e9)
        s[:, 0, 1] = 0.02
        s[:, 1, 1] = 0.3
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)


def write_s2p(folder, net):
    net.write_touchstone(str(folder / "sparam"), skrf_comment=False)
    return folder / f"sparam.s{net.nports}p"


def test_check_touchstone(tmp_path):
    f = np.geomspace(0.1e9, 20e9, 61)
    assert sweeps.check_touchstone(write_s2p(tmp_path, two_port(f))).nports == 2
    narrow = tmp_path / "narrow"
    narrow.mkdir()
    with pytest.raises(ValueError, match="not 1e"):
        sweeps.check_touchstone(write_s2p(narrow, two_port(f[:-1])))
    one = tmp_path / "one"
    one.mkdir()
    with pytest.raises(ValueError, match="1 ports"):
        sweeps.check_touchstone(write_s2p(one, two_port(f, nports=1)))


@pytest.mark.parametrize("lna,f0", [("pohreu", "2.45"), ("pohreu5", "5.8")])
def test_copy_s2p_names_each_corner_and_keeps_the_data(tmp_path, lna, f0):
    f = np.geomspace(0.1e9, 20e9, 61)
    runs = tmp_path / "run" / "spec" / "sparam"
    for corner, temp in (("tt", 27.0), ("ff_hot", 125.0)):
        folder = make_run(runs / corner, {"s21_db": 9.5}, temp=temp,
                          corner_line=f"* run at {corner[:2]}, 1.08 V, {temp} C", lna=lna)
        write_s2p(folder, two_port(f))
    copied = sweeps.copy_s2p(tmp_path / "run", tmp_path / "s2p", name="abc1234")
    assert sorted(copied) == ["ff_hot", "tt"]
    text = copied["ff_hot"].read_text()
    assert copied["ff_hot"].name == f"{lna}_ff_hot.s2p"
    assert text.startswith(f"! Pohreu {f0} GHz LNA ({lna}), extracted core, corner ff_hot: ff, "
                           "1.08 V, 125.0 C\n")
    assert "abc1234" in text.splitlines()[1]
    back = skrf.Network(str(copied["tt"]))
    assert np.allclose(back.s, two_port(f).s) and np.allclose(back.f, f)


def test_copy_s2p_refuses_an_empty_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweeps.copy_s2p(tmp_path, tmp_path / "s2p", name="x")


# --- 2. gm1 and S21 against temperature ---------------------------------------------------------

def gm_runs(tmp_path, skip=None, skip_bench=("gm", "sparam"), sparam_extracted=True):
    for corner, base in (("ss_hot", 12.0), ("ff_hot", 11.0)):
        for t in sweeps.TEMPS:
            name = f"{corner}_temp_{float(t)}"
            if (corner, t) != skip or "gm" not in skip_bench:
                make_run(tmp_path / "gm" / "spec" / "gm" / name,
                         {"istack_ma": 1 + t / 1000, "gm1_ms": base + t / 100,
                          "gm2_ms": 2 * base}, temp=float(t), extracted=False)
            if (corner, t) == skip and "sparam" in skip_bench:
                continue
            make_run(tmp_path / "sp" / "spec" / "sparam" / name,
                     {"s21_db": base - 1 - t / 200, "s11_band_db": -12}, temp=float(t),
                     extracted=sparam_extracted)
    return tmp_path / "gm", tmp_path / "sp"


def test_gm_temp_rows_join_the_two_benches(tmp_path):
    rows = sweeps.gm_temp_rows(*gm_runs(tmp_path))
    assert [(r["corner"], r["temp"]) for r in rows] == \
        [(c, float(t)) for c in ("ff", "ss") for t in sweeps.TEMPS]
    ss125 = rows[-1]
    assert ss125 == {"corner": "ss", "temp": 125.0, "gm1_ms": 13.25, "gm2_ms": 24.0,
                     "istack_ma": 1.125, "s21_db": 11 - 125 / 200}
    lo, hi = sweeps.gm_spread(rows, "ss")
    assert lo == pytest.approx(100 * (11.6 / 12.27 - 1))
    assert hi == pytest.approx(100 * (13.25 / 12.27 - 1))
    out = tmp_path / "gm_temp.csv"
    sweeps.write_csv(rows, out)
    lines = out.read_text().splitlines()
    assert lines[0] == "corner,temp,gm1_ms,gm2_ms,istack_ma,s21_db" and len(lines) == 11
    assert lines[-1] == "ss,125,13.25,24,1.125,10.375"


@pytest.mark.parametrize("skip_bench", [("gm", "sparam"), ("gm",), ("sparam",)])
def test_gm_temp_rows_refuse_a_missing_run(tmp_path, skip_bench):
    with pytest.raises(ValueError, match="ff 85 C: a bench's run is missing"):
        sweeps.gm_temp_rows(*gm_runs(tmp_path, skip=("ff_hot", 85), skip_bench=skip_bench))


def test_gm_temp_rows_refuse_s21_from_the_schematic(tmp_path):
    with pytest.raises(ValueError, match="extracted"):
        sweeps.gm_temp_rows(*gm_runs(tmp_path, sparam_extracted=False))


def test_gm_temp_plot_is_small(tmp_path):
    from PIL import Image
    rows = sweeps.gm_temp_rows(*gm_runs(tmp_path))
    png = tmp_path / "gm_temp.png"
    sweeps.plot_gm_temp(rows, png, "title", "2.45 GHz")
    assert Image.open(png).size == (700, 300)


# --- 3. Sensitivity to the lumped inductors -----------------------------------------------------

@pytest.mark.parametrize("text,value", [("8.0n", 8e-9), ("2.6N", 2.6e-9), ("300f", 3e-13),
                                        ("1e-9", 1e-9), ("4.5u", 4.5e-6)])
def test_spice_number(text, value):
    assert sweeps.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_words():
    with pytest.raises(ValueError):
        sweeps.spice_number("{l}")


@pytest.mark.parametrize("inst,factor,line", [("XLG", 0.95, "XLG RFIN IN ind_q10 l=7.6n"),
                                              ("XLS", 1.05, "XLS SRC VSS ind_q10 l=2.73n"),
                                              ("XL1", 0.95, "XL1 TANK TAP ind_q10 l=7.79n")])
def test_scale_inductor_changes_one_line(inst, factor, line):
    new = sweeps.scale_inductor(LNA, inst, factor)
    changed = [(a, b) for a, b in zip(LNA.splitlines(), new.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][1] == line
    assert sweeps.inductor_value(new, inst) == pytest.approx(
        sweeps.inductor_value(LNA, inst) * factor)


def test_scale_inductor_refuses_an_unknown_instance():
    with pytest.raises(ValueError):
        sweeps.scale_inductor(LNA, "XL2", 1.05)


def test_sensitivity_cases():
    cases = sweeps.sensitivity_cases()
    assert cases[0] == ("nominal", None, 0.0) and len(cases) == 7
    assert ("xl1_high", "XL1", 0.05) in cases and ("xlg_low", "XLG", -0.05) in cases


@pytest.mark.parametrize("order", [1, -1])
def test_sensitivity_rows_are_deltas_from_the_nominal_case(order):
    items = [(("nominal", None, 0.0, "tt"), {"s21_db": 11.0, "s11_band_db": -17.0}),
             (("nominal", None, 0.0, "ff_hot"), {"s21_db": 10.0, "s11_band_db": -12.0}),
             (("xl1_low", "XL1", -0.05, "ff_hot"), {"s21_db": 9.6, "s11_band_db": -10.5}),
             (("xl1_low", "XL1", -0.05, "tt"), {"s21_db": 10.75, "s11_band_db": -16.0})]
    rows = sweeps.sensitivity_rows(dict(items[::order]), LNA)
    by = {(r[0], r[2]): r for r in rows}
    assert by[("L1 (8.2 nH)", "ff_hot")] == ["L1 (8.2 nH)", "-5 %", "ff_hot", "9.60", "-0.40",
                                            "-10.50"]
    assert by[("L1 (8.2 nH)", "tt")][4] == "-0.25"
    assert by[("none", "tt")][3:] == ["11.00", "+0.00", "-17.00"]
    # the corners in the order asked for (tt, then ff_hot) within each case
    assert [r[2] for r in rows] == ["tt", "ff_hot"] * 2


# --- the gm bench's post ------------------------------------------------------------------------

def write_op_raw(folder, istack_a, gm1_s, gm2_s, n1=24, n2=48, fingers=(24, 48)):
    """op.raw as the gm deck writes it (the deck summed n1 and n2 fingers), and a netlist whose
    core holds `fingers` of M1 and M2 (cells.spice, as signoff writes the schematic core)."""
    folder.mkdir(parents=True, exist_ok=True)
    names = ["l.xdut.xls.l1#branch", "gm1", "gm2", "n1", "n2"]
    head = ["Title: gm", "Date: x", "Plotname: Operating Point", "Flags: real",
            f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    head += [f"\t{i}\t{n}\t{'current' if i == 0 else 'notype'}" for i, n in enumerate(names)]
    vals = [istack_a, gm1_s, gm2_s, n1, n2]
    body = "Values:\n 0\t" + "\n\t".join(f"{v:.12e}" for v in vals) + "\n\n"
    (folder / "op.raw").write_text("\n".join(head) + "\n" + body)
    lines = [".subckt pohreu_core IN SRC TANK TAP RFOUT VDD VSS EN"]
    lines += [f"XM1_{k} TANK G1 SRC VSS sg13_lv_nmos w=4u" for k in range(1, fingers[0] + 1)]
    lines += [f"XM2_{k} D2 G2 TAP VSS sg13_lv_nmos w=4u" for k in range(1, fingers[1] + 1)]
    lines += ["XM1R_1 TAPR VB1 VSS VSS sg13_lv_nmos w=4u", ".ends pohreu_core"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def test_post_gm_prints_ms(tmp_path, capsys):
    write_op_raw(tmp_path, 1.05e-3, 12.5e-3, 15.25e-3)
    assert post_gm.main([str(tmp_path)]) == 0
    figs = sweeps.parse_figures(capsys.readouterr().out)
    assert figs == pytest.approx({"istack_ma": 1.05, "gm1_ms": 12.5, "gm2_ms": 15.25})


@pytest.mark.parametrize("n1,n2,fingers,fails", [
    (24, 48, (24, 48), None), (24, 24, (24, 24), None),
    (24, 24, (24, 48), "summed 24 fingers of XM2, the netlist holds 48"),
    (23, 48, (24, 48), "summed 23 fingers of XM1"),
    (24, 48, (0, 0), "no finger XM1_k")])
def test_post_gm_checks_the_fingers_summed(tmp_path, n1, n2, fingers, fails):
    # a band file whose count leaves fingers out would print too small a gm: no figure
    write_op_raw(tmp_path, 1.05e-3, 12.5e-3, 15.25e-3, n1, n2, fingers)
    if fails is None:
        assert post_gm.figures(tmp_path)["gm2_ms"] == pytest.approx(15.25)
    else:
        with pytest.raises(ValueError, match=fails):
            post_gm.figures(tmp_path)


def test_post_gm_prints_no_gm_when_the_bias_has_not_started(tmp_path, capsys):
    write_op_raw(tmp_path, 2e-6, 0.1e-3, 0.1e-3)
    assert post_gm.main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert sweeps.parse_figures(out.out) == pytest.approx({"istack_ma": 0.002})
    assert "not started" in out.err


# M1's gate above M2's: a deck or post that swapped the two probes would print gm1 < gm2
# (one finger an instance, as the circuit writes its RF devices: the deck sums XM1_1..XM1_24 and
# XM2_1..XM2_48)
CORE = "\n".join(
    [".subckt standin_core VDD VSS", "VG1 g1 VSS 0.75", "VG2 g2 VSS 0.5"]
    + [f"XM1_{k} VDD g1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1" for k in range(1, 25)]
    + [f"XM2_{k} VDD g2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 rfmode=1" for k in range(1, 49)]
    + [".ends standin_core", ""])


def test_gm_bench_probes_m1_and_m2(run_bench):
    dut = CORE + standin("XCORE VDD VSS standin_core")
    folder = run_bench("gm", dut)
    figs = post_gm.figures(folder)
    assert figs["istack_ma"] == pytest.approx(1.0, rel=0.02)
    assert figs["gm1_ms"] > 2 * figs["gm2_ms"] > 0
    # the variant's band sums its own core's fingers (benches/band_5g8.spice's nm1, nm2, fewer
    # than the 2.45 GHz core's), which the 2.45 GHz stand-in outnumbers: the post refuses the
    # run rather than print part of gm
    band5 = bands.read(BANDS["pohreu5"])
    assert (band5.nm1, band5.nm2) < (24, 48)
    folder5 = run_bench("gm", CORE + standin("XCORE VDD VSS standin_core", "pohreu5"),
                        lna="pohreu5")
    with pytest.raises(ValueError, match="the netlist holds (24|48)"):
        post_gm.figures(folder5)
    # a stand-in with the variant's counts: gm of the same fingers, in proportion
    core5 = "\n".join(ln for ln in CORE.splitlines()
                      if not (m := re.match(r"XM(\d)_(\d+) ", ln))
                      or int(m.group(2)) <= (band5.nm1, band5.nm2)[int(m.group(1)) - 1]) + "\n"
    folder5 = run_bench("gm", core5 + standin("XCORE VDD VSS standin_core", "pohreu5"),
                        lna="pohreu5")
    figs5 = post_gm.figures(folder5)
    assert figs5["gm1_ms"] == pytest.approx(figs["gm1_ms"] * band5.nm1 / 24, rel=1e-9)
    assert figs5["gm2_ms"] == pytest.approx(figs["gm2_ms"] * band5.nm2 / 48, rel=1e-9)
