"""The band files (benches/band_2g45.spice, band_5g8.spice) and their reader (pohreu.band): known
answers for both, a deck or header with none or two fails, a band file that can't be read fails,
the configurations name the right one, and ngspice picks the band's LNA in the decks' own lines."""
import re

import pytest

from conftest import BANDS, ROOT
from pohreu import band as bands
from pohreu import netlist, spice


def test_the_2g45_band_known_answer():
    b = bands.read(BANDS["pohreu"])
    assert (b.variant, b.lna, b.core) == (2, "pohreu", "pohreu_core")
    assert (b.f0, b.fband_lo, b.fband_hi) == (2.45e9, 2.40e9, 2.4835e9)
    # the 2.45 GHz decks' sweeps from before the band files: 19 band points, 1 to 4 GHz in 301
    # (10 MHz) and the noise plot's 61 (50 MHz), 8 ps steps for the RF transient, 0.1 us for the
    # supply's
    assert (b.nband, b.fsweep_lo, b.fsweep_hi, b.nsweep, b.nnoise) == (19, 1e9, 4e9, 301, 61)
    assert b.tstep_tran == pytest.approx(8e-12, rel=1e-12)
    assert b.tstep_supply == pytest.approx(0.1e-6, rel=1e-12)
    assert (b.nm1, b.nm2) == (24, 48)
    assert b.f0_label == "2.45 GHz" and b.band_label == "2.40 to 2.4835 GHz"
    assert b.top_file == ROOT / "circuits" / "pohreu.spice"
    assert b.core_file == ROOT / "circuits" / "pohreu_core.spice"


def test_the_5g8_band_known_answer():
    b = bands.read(BANDS["pohreu5"])
    assert (b.variant, b.lna, b.core) == (5, "pohreu5", "pohreu5_core")
    assert (b.f0, b.fband_lo, b.fband_hi) == (5.8e9, 5.725e9, 5.875e9)
    # 0.4 to 1.6 f0 at 10 MHz, as the 2.45 GHz tank sweep's step; the noise plot at 120 MHz
    assert (b.fsweep_lo, b.fsweep_hi) == (0.4 * 5.8e9, 1.6 * 5.8e9)
    assert (b.fsweep_hi - b.fsweep_lo) / (b.nsweep - 1) == pytest.approx(10e6)
    assert (b.fsweep_hi - b.fsweep_lo) / (b.nnoise - 1) == pytest.approx(120e6)
    assert b.nband == 19
    # about 51 points a period, as 8 ps at 2.45 GHz
    assert 1 / (b.f0 * b.tstep_tran) == pytest.approx(1 / (2.45e9 * 8e-12), rel=0.01)
    assert b.tstep_supply == pytest.approx(0.05e-6, rel=1e-12)
    assert b.f0_label == "5.8 GHz" and b.band_label == "5.725 to 5.875 GHz"
    assert b.top_file == ROOT / "circuits" / "pohreu5.spice"


def param_names(text):
    body = re.sub(r"\n\+", " ", text)
    return {m.group(1).lower() for line in body.splitlines() if line.lower().startswith(".param")
            for m in re.finditer(r"(\w+)\s*=", line)}


def test_both_files_hold_the_same_names_each_handed_to_the_control_sections():
    for lna, path in BANDS.items():
        text = path.read_text()
        assert param_names(text) == set(bands.NAMES), lna
        handed = set(re.findall(r"(?m)^\.csparam (\w+)=\{(\w+)\}$", text))
        assert handed == {(n, n) for n in bands.NAMES}, lna


def test_the_finger_counts_are_the_cores():
    # the gm bench's probes (nm1, nm2) against each core's schematic; a core retuned to another
    # finger count fails here first (and pohreu.post_gm fails the run)
    for lna, path in BANDS.items():
        b = bands.read(path)
        found = netlist.instances(b.core_file, b.core)
        count = {base: len([n for n in found if re.fullmatch(rf"{base}_\d+", n)])
                 for base in ("XM1", "XM2")}
        assert (b.nm1, b.nm2) == (count["XM1"], count["XM2"]), lna


def subckt_ports(text, name):
    m = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert m, name
    return m.group(1).upper().split()


def test_each_band_stubs_the_other_core_with_its_ports():
    # ngspice expands the inactive .if branch's LNA too: its core must exist, with its ports
    for lna, path in BANDS.items():
        b = bands.read(path)
        other = next(bands.read(p) for n, p in BANDS.items() if n != lna)
        stub = subckt_ports(path.read_text(), other.core)
        assert stub == subckt_ports(other.core_file.read_text(), other.core)
        assert re.search(rf"(?ims)^\.subckt {other.core} .*?^\.ends {other.core}$",
                         path.read_text()).group(0).count("\n") == 1        # empty
        assert f".subckt {b.core} " not in path.read_text()


@pytest.mark.parametrize("lna", list(BANDS))
def test_a_run_folder_names_its_band(tmp_path, lna):
    (tmp_path / "run.sp").write_text(f'* run at tt\n.lib x mos_tt\n.include "{BANDS[lna]}"\n'
                                     ".include cells.spice\n")
    assert bands.of_run(tmp_path) == bands.read(BANDS[lna])


def test_a_relative_or_unquoted_include_is_found(tmp_path):
    (tmp_path / "band_x.spice").write_text(BANDS["pohreu5"].read_text())
    (tmp_path / "h.spice").write_text(".INCLUDE band_x.spice\n")
    assert bands.of_header(tmp_path / "h.spice").f0 == 5.8e9


def test_none_or_two_bands_fail(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.include cells.spice\n")
    with pytest.raises(bands.BandError, match="no band file"):
        bands.of_run(tmp_path)
    two = tmp_path / "two"
    two.mkdir()
    (two / "run.sp").write_text("".join(f'.include "{p}"\n' for p in BANDS.values()))
    with pytest.raises(bands.BandError, match="2 band files"):
        bands.of_run(two)
    with pytest.raises(bands.BandError, match="no such file"):
        bands.of_run(tmp_path / "nothing")
    (tmp_path / "h.spice").write_text('.include "/nowhere/band_2g45.spice"\n')
    with pytest.raises(bands.BandError, match="no such band file"):
        bands.of_header(tmp_path / "h.spice")


def test_the_environment_names_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bands.BandError, match="SIGNOFF_HEADER"):
        bands.of_environment()
    (tmp_path / "h.spice").write_text(f'.include "{BANDS["pohreu"]}"\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    assert bands.of_environment().lna == "pohreu"


@pytest.mark.parametrize("edit,why", [
    (lambda t: t.replace(" nnoise=61", ""), "no nnoise"),
    (lambda t: t.replace("nm2=48", "nm2=48 f0=2.5e9"), "f0 is set twice"),
    (lambda t: t.replace("f0=2.45e9", "f0={fx}"), "is no number"),
    (lambda t: t.replace("variant=2", "variant=3"), "variant=3"),
    (lambda t: t.replace("nsweep=301", "nsweep=30.5"), "whole number"),
    (lambda t: t.replace("f0=2.45e9", "f0=2.5e9"), "fband_lo < f0 < fband_hi"),
    (lambda t: t.replace("tstep_tran=8p", "tstep_tran=80p"), "tenth of a period"),
    (lambda t: t.replace("tstep_supply=0.1u", "tstep_supply=2u"), "not in (0, 1 us]"),
])
def test_a_band_file_that_cant_be_read_fails(tmp_path, edit, why):
    text = BANDS["pohreu"].read_text()
    path = tmp_path / "band_bad.spice"
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(bands.BandError, match=re.escape(why)):
        bands.read(path)


@pytest.mark.parametrize("config,lna", [
    ("pohreu", "pohreu"), ("pohreu_core", "pohreu"), ("pohreu_pad", "pohreu"),
    ("crossings", "pohreu"), ("pohreu5", "pohreu5"), ("pohreu5_core", "pohreu5")])
def test_each_configuration_names_its_band(config, lna):
    assert bands.of_config(ROOT / "signoff" / f"{config}.toml") == bands.read(BANDS[lna])


def test_a_configuration_with_no_band_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.toml").write_text('[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(bands.BandError, match="0 band files"):
        bands.of_config(tmp_path / "signoff" / "x.toml")


# the decks' own lines from the ind_q10 include to the .if's end, around stand-ins for the cores
# and the pad: each LNA's Lg tells which one ngspice instantiated
CORE = """.subckt {name} IN SRC TANK TAP RFOUT VDD VSS EN
RDC VDD SRC 1.2k
.ends {name}
.subckt pohreu_pad PAD VDD VSS
.ends pohreu_pad
"""


@pytest.mark.parametrize("lna", list(BANDS))
def test_the_decks_pick_the_bands_lna(tmp_path, lna):
    deck = (ROOT / "benches" / "sparam.sp").read_text()
    start = deck.index(".include ../circuits/ind_q10.spice")
    end = deck.index(".endif", start) + len(".endif")
    block = deck[start:end].replace("../circuits/", f"{ROOT / 'circuits'}/")
    block = block.replace(f".include {ROOT / 'circuits'}/pohreu_pad.spice\n", "")
    b = bands.read(BANDS[lna])
    lg = netlist.instances(b.top_file, b.lna)["XLG"].params["l"]
    others = {netlist.instances(bands.read(p).top_file, bands.read(p).lna)["XLG"].params["l"]
              for n, p in BANDS.items() if n != lna}
    assert lg not in others                       # the two LNAs' Lg tell them apart
    text = (f'* the decks pick the LNA\n.include "{BANDS[lna]}"\n.param vdd=1.2\n'
            + CORE.format(name=b.core) + block
            + "\n.control\nop\n"
            "print @l.xdut.xlg.l1[inductance] l.xdut.xls.l1#branch\n.endc\n.end\n")
    out = spice.run(text, tmp_path)
    got = spice.parse_prints(out, ["@l.xdut.xlg.l1[inductance]", "l.xdut.xls.l1#branch"])
    assert got["@l.xdut.xlg.l1[inductance]"] == pytest.approx(lg, rel=1e-9)
    assert got["l.xdut.xls.l1#branch"] == pytest.approx(1e-3, rel=0.01)   # 1.2 V, 1.2 kohm
