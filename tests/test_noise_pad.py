"""Noise figure known answers, through the LNA's own deck (benches/noise.sp) and post code.

A matched resistive pad of loss L at the standard temperature 290 K (16.85 C) has F = L: with a
3.000 dB pad, NF = 3.0 dB +- 0.05. The deck's source and load resistors must be noiseless
(review R6: a thermal load would add (T/290)/G and read about 6 dB here). Also: the kit's poly
resistors (r3_cmc rppd and rhigh) make thermal noise in .noise, 4 k T R.
"""
import numpy as np
import pytest

from conftest import standin
from pohreu import noisefig, post_noise, rawfile, spice

LOSS_DB = 3.0
T_290_C = 16.85  # C, that is 290.00 K


def t_pad(loss_db, z0=50.0):
    """Series and shunt resistors of a matched T pad."""
    k = 10 ** (loss_db / 20)
    return z0 * (k - 1) / (k + 1), 2 * z0 * k / (k * k - 1)


RA, RB = t_pad(LOSS_DB)
# Stand-in for the LNA, same ports: the pad from RFIN to RFOUT, and 1 mA from VDD to VSS through
# an ind_q10 named XLS so that the stack-current vector l.xdut.xls.l1#branch exists (the supply
# is an ideal source, so RDC's noise reaches no port).
PAD = standin(f"""
RA RFIN MID {RA!r}
RB MID RFOUT {RA!r}
RC MID VSS {RB!r}
""")


def test_pad_values():
    # the pad is matched and has 3 dB of loss: into 50 ohm, 50 ohm; voltage gain 1/sqrt(L)
    ra, rb = RA, RB
    zin = ra + 1 / (1 / rb + 1 / (ra + 50))
    assert zin == pytest.approx(50, rel=1e-12)
    vmid = (zin - ra) / zin
    assert 20 * np.log10(vmid * 50 / (ra + 50)) == pytest.approx(-LOSS_DB, abs=1e-12)


def test_matched_3db_pad_reads_3db(run_bench, capsys):
    folder = run_bench("noise", PAD, corner="tt", temp=T_290_C)
    assert post_noise.main([str(folder)]) == 0
    cap = capsys.readouterr()
    figs = {k: float(v) for k, v in (ln.split(" = ") for ln in cap.out.splitlines())}
    assert set(figs) == {"nf_db", "istack_ma"}
    assert figs["nf_db"] == pytest.approx(LOSS_DB, abs=0.05)
    assert figs["istack_ma"] == pytest.approx(1.0, abs=0.01)

    # each resistor's share; the source and load are noiseless and so absent
    _, rows, sweep = post_noise.figures(folder)
    devs = {d.lower(): df for d, _, df, _ in rows}
    assert not any(d.startswith(("r.rs", "r.rl", "rs", "rl")) for d in devs), devs
    for r in ("r.xdut.ra", "r.xdut.rb", "r.xdut.rc"):
        assert devs[r] > 0.05
    assert devs.get("r.xdut.rdc", 0.0) < 1e-9
    assert sum(devs.values()) == pytest.approx(10 ** (LOSS_DB / 10) - 1, abs=0.03)
    text = (folder / "noise_contrib.txt").read_text()
    assert "r.xdut.rc" in text
    # a pad's F is flat: the sweep reads 3 dB at every frequency
    np.testing.assert_allclose(sweep[:, 1], LOSS_DB, atol=0.05)
    assert sweep[0, 0] == pytest.approx(1e9) and sweep[-1, 0] == pytest.approx(4e9)


def test_thermal_load_would_count(run_bench):
    # review R6: with the load's noisy=0 removed the pad reads F = L + L = 2L, about 6 dB; the
    # same deck with its noiseless load reads 3 dB above, so ngspice 45 honours noisy=0
    def noisy_load(deck):
        lines = deck.splitlines()
        loads = [i for i, ln in enumerate(lines) if ln.upper().startswith("RL ")]
        assert len(loads) == 1 and lines[loads[0]].endswith(" noisy=0")
        lines[loads[0]] = lines[loads[0]][:-len(" noisy=0")]
        return "\n".join(lines) + "\n"

    folder = run_bench("noise", PAD, corner="tt", temp=T_290_C, edit=noisy_load)
    figs, _, _ = post_noise.figures(folder)
    assert figs["nf_db"] == pytest.approx(10 * np.log10(2 * 10 ** (LOSS_DB / 10)), abs=0.05)


@pytest.mark.parametrize("model,w,length", [("rppd", 1.0, 5.0), ("rhigh", 0.5, 10.0)])
def test_poly_resistor_makes_thermal_noise(tmp_path, model, w, length):
    # a lone resistor fed by a 1 A AC current source, at 2.45 GHz: Nyquist gives an output noise
    # density onoise^2 = 4 k T Re(Z), with Z = v(n) from an AC run (r3_cmc's own capacitance
    # makes Z slightly complex: rhigh's phase is about 15 degrees here)
    deck = f"""* poly resistor noise
{spice.header("tt")}
I1 0 n dc 0 ac 1
XR n 0 0 {model} w={w}u l={length}u
.control
noise v(n) i1 lin 1 2.45e9 2.45e9 1
write res_noise.raw
ac lin 1 2.45e9 2.45e9
write res_ac.raw v(n)
.endc
.end
"""
    spice.run(deck, tmp_path)
    plot = rawfile.read_plot(tmp_path / "res_noise.raw")
    z = rawfile.read_plot(tmp_path / "res_ac.raw")["v(n)"][0]
    on = float(plot["onoise_spectrum"][0])
    t = spice.CORNERS["tt"][4] + 273.15
    assert on ** 2 / (4 * noisefig.K_BOLTZMANN * t * z.real) == pytest.approx(1, rel=0.01)
    sheet = {"rppd": 260, "rhigh": 1360}[model]
    assert 0.5 * sheet * length / w < abs(z) < 2 * sheet * length / w
    # the device appears by itself in the per-device list, with its thermal generators
    totals = noisefig.device_totals(plot)
    assert list(totals) == ["n.xr.nr1"]
    assert totals["n.xr.nr1"][0] == pytest.approx(on, rel=1e-6)
    assert float(plot["onoise_n.xr.nr1_body thermal noise"][0]) > 0.9 * on
