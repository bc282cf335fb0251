"""S-parameters and stability: a series RLC between the ports, run through benches/sparam.sp and
pohreu.post_sparam, matches scikit-rf, with each band file (the 2.45 GHz LNA's and the 5 GHz
variant's: the deck's sweeps, f0 and band are the band's); K and |delta| on a known stable and a
known unstable two-port; an unstarted stand-in gives no RF figure; a deck with no band file
runs no sweep."""
import numpy as np
import pytest
import skrf

from conftest import BANDS, bench_deck, standin
from pohreu import band as bands
from pohreu import post_sparam, rf, spice

F0 = 2.45e9
RS, LS = 10.0, 5e-9
CS = 1 / ((2 * np.pi * F0) ** 2 * LS)  # series resonance at 2.45 GHz


def rlc(f0, name="pohreu"):
    """Stand-in for the LNA, same ports: the series RLC from RFIN to RFOUT, resonant at f0, and
    1 mA from VDD to VSS through an ind_q10 named XLS so that the stack-current vector
    l.xdut.xls.l1#branch exists."""
    cs = 1 / ((2 * np.pi * f0) ** 2 * LS)
    return standin(f"""
RS RFIN N1 {RS!r}
LS N1 N2 {LS!r}
CS N2 RFOUT {cs!r}
""", name)


RLC = rlc(F0)


def skrf_rlc(f, cs=CS):
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(f, unit="Hz"), z0=50)
    return media.resistor(RS) ** media.inductor(LS) ** media.capacitor(cs)


def test_port_formulas_on_a_series_impedance():
    # the port voltages of a series Z between two 50 ohm ports, by hand
    f = np.array([1e9, 2.45e9, 7e9])
    z = RS + 2j * np.pi * f * LS + 1 / (2j * np.pi * f * CS)
    v_near = (z + 50) / (z + 100)   # driven port: 1 V behind 50 ohm into z + 50
    v_far = 50 / (z + 100)
    s = rf.s_from_port_voltages(v_near, v_far, v_far, v_near)
    np.testing.assert_allclose(s, skrf_rlc(f).s, atol=1e-12)


@pytest.mark.parametrize("lna", ["pohreu", "pohreu5"])
def test_series_rlc_through_the_sparam_bench(run_bench, capsys, lna):
    band = bands.read(BANDS[lna])
    cs = 1 / ((2 * np.pi * band.f0) ** 2 * LS)
    folder = run_bench("sparam", rlc(band.f0, lna), lna=lna)
    assert bands.of_run(folder) == band
    f, s, i0 = post_sparam.s_parameters(folder, band.f0)
    # f0 is on the band's or the tank's grid too: the post keeps one point within 1 Hz
    assert f[i0] == pytest.approx(band.f0, abs=1.0)
    assert f[0] == pytest.approx(0.1e9) and f[-1] == pytest.approx(20e9)
    np.testing.assert_allclose(s, skrf_rlc(f, cs).s, atol=1e-9)
    # the deck swept the band's own points: the band in nband points, the tank's sweep in nsweep
    inb = post_sparam.in_band(f, band.band)
    assert inb.sum() >= band.nband
    for lo, hi, n in ((band.fband_lo, band.fband_hi, band.nband),
                      (band.fsweep_lo, band.fsweep_hi, band.nsweep)):
        grid = np.linspace(lo, hi, n)
        assert np.all(np.min(np.abs(f[:, None] - grid[None, :]), axis=0) <= 1e-6 * grid)

    assert post_sparam.main([str(folder)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figs = {k: float(v) for k, v in out.items()}
    ref = skrf_rlc(np.array([band.f0]), cs).s[0]
    assert figs["istack_ma"] == pytest.approx(1.2e3 / (1200 + 2 * np.pi * 2.45 * 1.2 / 10), 1e-4)
    assert figs["s21_db"] == pytest.approx(rf.db(ref[1, 0]), abs=1e-4)
    assert figs["s11_db"] == pytest.approx(rf.db(ref[0, 0]), abs=1e-4)
    assert figs["f_peak_ghz"] == pytest.approx(band.f0 / 1e9, abs=0.002)
    worst = post_sparam.worst_over_frequency(f, s, band.band)
    assert band.fband_lo <= worst["s11_band_db"].at <= band.fband_hi
    assert figs["s11_band_db"] == pytest.approx(np.max(rf.db(s[inb, 0, 0])), abs=1e-4)
    # any single series element has K = 1 exactly, and |delta| = |z - 2| / |z + 2| (z = Z/50),
    # under 1 with loss (greatest here at 0.1 GHz, where C's reactance is largest)
    assert figs["k_min"] == pytest.approx(1, abs=1e-6)
    z = (RS + 2j * np.pi * f * LS + 1 / (2j * np.pi * f * cs)) / 50
    assert figs["delta_max"] == pytest.approx(np.max(np.abs((z - 2) / (z + 2))), abs=1e-6)
    assert figs["delta_max"] < 1
    k = rf.rollett_k(s)
    np.testing.assert_allclose(k, 1, atol=1e-9)
    net = skrf.Network(str(folder / "sparam.s2p"))
    np.testing.assert_allclose(net.s, s, atol=1e-12)


# A unilateral-ish amplifier with feedback, to catch swapped ports: it is neither symmetric nor
# reciprocal. Y11 = 1/RIN + jwCF, Y12 = -jwCF, Y21 = GM - jwCF, Y22 = 1/ROUT + jwCF.
RIN, GM, ROUT, CF = 100.0, 0.05, 200.0, 30e-15
AMP = standin(f"""
RIN RFIN VSS {RIN!r}
GM RFOUT VSS RFIN VSS {GM!r}
ROUT RFOUT VSS {ROUT!r}
CF RFIN RFOUT {CF!r}
""")


def skrf_amp(f):
    jwc = 2j * np.pi * f * CF
    y = np.empty((len(f), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1] = 1 / RIN + jwc, -jwc
    y[:, 1, 0], y[:, 1, 1] = GM - jwc, 1 / ROUT + jwc
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"),
                        s=skrf.network.y2s(y, z0=50), z0=50)


def test_active_two_port_through_the_sparam_bench(run_bench):
    folder = run_bench("sparam", AMP)
    f, s, i0 = post_sparam.s_parameters(folder, F0)
    ref = skrf_amp(f)
    np.testing.assert_allclose(s, ref.s, atol=1e-9)
    assert abs(s[i0, 1, 0]) > 2 and abs(s[i0, 0, 1]) < 0.1  # S21 and S12 not swapped
    assert abs(s[i0, 0, 0] - s[i0, 1, 1]) > 0.1               # S11 and S22 not swapped
    np.testing.assert_allclose(rf.rollett_k(s), ref.stability, rtol=1e-6)
    figs = post_sparam.figures(folder)
    assert figs["k_min"] == pytest.approx(np.min(ref.stability), rel=1e-6)


def test_unstarted_bias_gives_no_rf_figure(run_bench, capsys):
    folder = run_bench("sparam", RLC.replace("RDC NDC VSS 1.2k", "RDC NDC VSS 1.2meg"))
    assert post_sparam.main([str(folder)]) == 1
    cap = capsys.readouterr()
    lines = cap.out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("istack_ma = ")
    assert "not started" in cap.err


def test_a_deck_with_no_band_file_fails(tmp_path):
    # no configuration's band file: ngspice has no variant to pick the LNA and no f0 to sweep,
    # and the post has no band to judge
    deck = bench_deck("sparam", RLC, band=False)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "none")
    with pytest.raises(bands.BandError, match="no band file"):
        post_sparam.figures(tmp_path / "none")


def test_the_posts_judge_at_the_runs_band(run_bench):
    # the 2.45 GHz stand-in's run read with the variant's band: 5.8 GHz was never simulated
    folder = run_bench("sparam", RLC)
    with pytest.raises(ValueError, match="5.8 GHz is not simulated"):
        post_sparam.figures(folder, bands.read(BANDS["pohreu5"]))


def test_k_of_a_stable_pad():
    # matched 3 dB pad: S11 = S22 = 0, S21 = S12 = 1/sqrt(2): delta = -1/2, K = 1.25/1 = 1.25
    s = np.array([[[0, 2 ** -0.5], [2 ** -0.5, 0]]], dtype=complex)
    k, d = rf.rollett_k(s)[0], np.abs(rf.delta(s))[0]
    assert k == pytest.approx(1.25) and d == pytest.approx(0.5)
    assert k > 1 and d < 1
    net = skrf.Network(frequency=skrf.Frequency.from_f([F0], unit="Hz"), s=s, z0=50)
    assert net.stability[0] == pytest.approx(k)


def test_k_of_an_unstable_two_port():
    p = np.deg2rad
    s11, s21 = 0.9 * np.exp(1j * p(-60)), 5.0 * np.exp(1j * p(80))
    s12, s22 = 0.1 * np.exp(1j * p(40)), 0.6 * np.exp(1j * p(-30))
    s = np.array([[[s11, s12], [s21, s22]]])
    d = s11 * s22 - s12 * s21
    k_hand = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    k = rf.rollett_k(s)[0]
    assert k == pytest.approx(k_hand) and k < 1
    assert np.abs(rf.delta(s))[0] == pytest.approx(abs(d))
    net = skrf.Network(frequency=skrf.Frequency.from_f([F0], unit="Hz"), s=s, z0=50)
    assert net.stability[0] == pytest.approx(k)


def test_k_of_a_unilateral_two_port_is_infinite():
    s = np.array([[[0.5, 0], [3, 0.2]]], dtype=complex)
    assert np.isinf(rf.rollett_k(s)[0])
