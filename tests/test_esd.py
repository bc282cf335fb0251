"""The ESD bench's figures and check (pohreu.post_esd, review R17) on known answers: signed
extremes of made-up waveforms, the cases of benches/esd.sp as ngspice evaluates its parameters,
and the check's three verdicts (pass, a peak over 1.6 V, a case not run), for one LNA and for
both (make esd strikes pohreu and pohreu5: one verdict line for all, which .ci/run reads)."""
import re

import numpy as np
import pytest

from pohreu import post_esd, spice
from tests.conftest import BANDS, ROOT

T = np.linspace(0, 600e-9, 601)


class FakePlot:
    """What pohreu.rawfile.read_plot returns, for made-up vectors."""

    def __init__(self, vectors):
        self.names = list(vectors)
        self._v = vectors

    def __getitem__(self, name):
        return self._v[name]


def bench_vectors(**over):
    """Every vector that benches/esd.sp writes: zero, with the time axis, then `over` (node names
    of post_esd.NODE, or vector names) set."""
    v = {"time": T}
    for node in post_esd.NODE.values():
        v[f"v({node})"] = np.zeros_like(T)
    for _, vec in post_esd.DIODES:
        v[vec] = np.zeros_like(T)
    for key, y in over.items():
        name = f"v({post_esd.NODE[key]})" if key in post_esd.NODE else key
        v[name] = y
    return v


def pulse(peak, at, width=5e-9):
    return peak * np.exp(-(((T - at) / width) ** 2))


def test_signed_extremes(monkeypatch, tmp_path):
    vec = bench_vectors(
        rfin=pulse(12.0, 5e-9),
        g1=pulse(2.0, 5e-9) - pulse(1.2, 300e-9),      # positive peak larger
        src=pulse(-0.4, 5e-9),                          # G1 - SRC = 2.4 at 5 ns
        d2=pulse(-1.5, 50e-9),                          # negative larger
        **{post_esd.DIODES[0][1]: pulse(1.3, 5e-9)},    # 1.3 A
    )
    monkeypatch.setattr(post_esd.rawfile, "read_plot", lambda path: FakePlot(vec))
    f = post_esd.figures(tmp_path)
    assert f["pin_v"] == pytest.approx(12.0, rel=1e-3)
    assert f["ox_g1_vss_v"] == pytest.approx(2.0, rel=1e-3)
    assert f["ox_g1_src_v"] == pytest.approx(2.4, rel=1e-3)
    assert f["ox_d2_tap_v"] == pytest.approx(-1.5, rel=1e-3)
    assert f["ox_g2_d2_v"] == pytest.approx(1.5, rel=1e-3)
    assert f[post_esd.DIODES[0][0]] == pytest.approx(1300.0, rel=1e-3)


def test_clamp_currents_are_found(monkeypatch, tmp_path):
    vec = bench_vectors(**{"i(@n.xdut.xcore.xcl3.nsg13_lv_nmos[id])": pulse(-0.04, 5e-9)})
    monkeypatch.setattr(post_esd.rawfile, "read_plot", lambda path: FakePlot(vec))
    assert post_esd.figures(tmp_path)["i_xcl3_ma"] == pytest.approx(-40.0, rel=1e-3)


def test_cut_short_or_not_finite_raises(monkeypatch, tmp_path):
    short = {k: y[:300] for k, y in bench_vectors().items()}
    monkeypatch.setattr(post_esd.rawfile, "read_plot", lambda path: FakePlot(short))
    with pytest.raises(ValueError, match="ends at"):
        post_esd.figures(tmp_path)
    bad = bench_vectors(g1=np.full_like(T, np.nan))
    monkeypatch.setattr(post_esd.rawfile, "read_plot", lambda path: FakePlot(bad))
    with pytest.raises(ValueError, match="not finite"):
        post_esd.figures(tmp_path)


def test_the_decks_cases_are_the_checks(tmp_path):
    """ngspice evaluates the deck's own .param lines for each case: the struck pin, the grounded
    rail and the polarity must be the ones that post_esd.CASES names."""
    deck = (ROOT / "benches" / "esd.sp").read_text()
    params = [l for l in deck.splitlines() if l.startswith(".param")]
    assert params and params[0].startswith(".param case=")
    for case, what in post_esd.CASES.items():
        lines = [f".param case={case}"] + params[1:]
        probes = "VA a 0 {inpin}\nVB b 0 {tovss}\nVC c 0 {v0}\nRA a 0 1\nRB b 0 1\nRC c 0 1\n"
        out = spice.run("* esd cases\n" + "\n".join(lines) + "\n" + probes + ".control\nop\n"
                        "echo inpin=$&v(a) tovss=$&v(b) v0=$&v(c)\n.endc\n.end\n",
                        tmp_path / f"c{case}")
        m = re.search(r"inpin=(\S+) tovss=(\S+) v0=(\S+)", out)
        assert m, out
        inpin, tovss, v0 = (float(x) for x in m.groups())
        pin, sign, _, _, rail = what.split()
        assert inpin == (1 if pin == "RFIN" else 0), what
        assert tovss == (1 if rail == "VSS" else 0), what
        assert v0 == (2000 if sign == "+2" else -2000), what


def write_case(out, case, lna="pohreu", **figs):
    """A case's run folder as signoff leaves it: post.log, and run.sp with lna's band file."""
    d = out / "spec" / "esd" / f"tt_case_{case}.0"
    d.mkdir(parents=True)
    names = ["pin_v", "rail_v"] + [n for n, _, _ in post_esd.OXIDES]
    values = {n: 0.5 for n in names} | figs
    (d / "post.log").write_text("".join(f"{n} = {v}\n" for n, v in values.items()))
    if lna:
        (d / "run.sp").write_text(f'* run at tt\n.include "{BANDS[lna]}"\n')


def test_check_passes_over_and_missing(tmp_path):
    out = tmp_path / "run"
    for case in post_esd.CASES:
        write_case(out, case, ox_g1_vss_v=-1.6)          # at the limit: not over
    table, over, missing = post_esd.check(out)
    assert not over and not missing and table.count("\n| ") == 8
    assert post_esd.main(["check", str(out)]) == 0

    out2 = tmp_path / "run2"
    for case in post_esd.CASES:
        write_case(out2, case, **({"ox_d2_tap_v": 1.601} if case == 3 else {}))
    _, over, missing = post_esd.check(out2)
    assert len(over) == 1 and "case 3" in over[0] and "ox_d2_tap_v" in over[0] and not missing
    assert post_esd.main(["check", str(out2)]) == 1

    out3 = tmp_path / "run3"
    for case in list(post_esd.CASES)[:-1]:
        write_case(out3, case)
    _, _, missing = post_esd.check(out3)
    assert len(missing) == 1 and "case 8" in missing[0]
    assert post_esd.main(["check", str(out3)]) == 2

    (out2 / "spec" / "esd" / "tt_case_5.0" / "post.log").write_text("pin_v = 1\n")
    _, _, missing = post_esd.check(out2)
    assert any("case 5" in m and "ox_g1_src_v" in m for m in missing)


def verdicts(out):
    """The verdict lines that check printed: each LNA's, and the last, for all."""
    return [ln for ln in out.splitlines() if ln.startswith("esd")]


def test_check_of_both_variants(tmp_path, capsys):
    # make esd: one output folder a variant; each is printed with the LNA that its runs' decks
    # struck, and the one verdict line for all ('esd: ...', the last) fails on either
    two, five = tmp_path / "esd", tmp_path / "esd5"
    for case in post_esd.CASES:
        write_case(two, case)
        write_case(five, case, lna="pohreu5")
    assert post_esd.main(["check", str(two), str(five)]) == 0
    lines = verdicts(capsys.readouterr().out)
    assert lines[0].startswith("esd pohreu: PASS") and lines[1].startswith("esd pohreu5: PASS")
    assert re.fullmatch(r"esd: PASS \(0 peaks over 1.6 V: pohreu 0, pohreu5 0\)", lines[-1])

    (five / "spec" / "esd" / "tt_case_7.0" / "post.log").write_text(
        (five / "spec" / "esd" / "tt_case_7.0" / "post.log").read_text()
        .replace("ox_d2_vss_v = 0.5", "ox_d2_vss_v = 2.1"))
    assert post_esd.main(["check", str(two), str(five)]) == 1
    lines = verdicts(capsys.readouterr().out)
    assert lines[0].startswith("esd pohreu: PASS") and lines[1].startswith("esd pohreu5: OVER")
    assert lines[-1] == "esd: OVER (1 peaks over 1.6 V: pohreu 0, pohreu5 1)"

    # a case of the 2.45 GHz LNA not run: ERROR for all, whatever the variant's peaks
    import shutil
    shutil.rmtree(two / "spec" / "esd" / "tt_case_2.0")
    assert post_esd.main(["check", str(two), str(five)]) == 2
    assert verdicts(capsys.readouterr().out)[-1].startswith("esd: ERROR")


def test_check_needs_the_lna_struck(tmp_path, capsys):
    # a run whose deck includes no band file, or cases that struck different LNAs: the check
    # can't say what was struck, an ERROR, never a pass
    out = tmp_path / "run"
    for case in post_esd.CASES:
        write_case(out, case, lna=None if case == 4 else "pohreu")
    assert post_esd.main(["check", str(out)]) == 2
    text = capsys.readouterr().out
    assert "case 4" in text and "no such file" in text
    assert verdicts(text)[-1].startswith("esd: ERROR")
    mixed = tmp_path / "mixed"
    for case in post_esd.CASES:
        write_case(mixed, case, lna="pohreu5" if case == 8 else "pohreu")
    assert post_esd.main(["check", str(mixed)]) == 2
    assert "pohreu, pohreu5, not one LNA" in capsys.readouterr().out
