"""Raw-file reader: ngspice writes an RC's op, AC and transient plots in binary and ASCII; both
read alike and match the RC's own answer; cut, garbage, empty and missing files raise."""
import numpy as np
import pytest

from pohreu import rawfile, spice
from pohreu.rawfile import RawFileError

R, C = 1e3, 1e-9  # RC corner 159 kHz

DECK = f"""* rawfile test: RC low-pass
V1 in 0 dc 1 ac 1 pulse(0 1 1u 1n 1n 10u 20u)
R1 in out {R}
C1 out 0 {C}
.control
op
write op_{{ft}}.raw v(out) i(v1)
ac dec 10 1k 10meg
write ac_{{ft}}.raw v(in) v(out)
tran 0.1u 5u
write tran_{{ft}}.raw v(out)
* three plots in one file
unset appendwrite
setplot op1
write multi_{{ft}}.raw v(out)
set appendwrite
setplot ac1
write multi_{{ft}}.raw v(out)
setplot tran1
write multi_{{ft}}.raw v(out)
unset appendwrite
.endc
.end
"""


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    d = tmp_path_factory.mktemp("raw")
    deck = DECK.replace("{ft}", "bin")
    deck2 = DECK.replace("{ft}", "asc").replace(".control\n", ".control\nset filetype=ascii\n")
    spice.run(deck, d, name="bin.sp")
    spice.run(deck2, d, name="asc.sp")
    return d


def test_binary_and_ascii_agree(files):
    for kind in ("op", "ac", "tran", "multi"):
        b = rawfile.read(files / f"{kind}_bin.raw")
        a = rawfile.read(files / f"{kind}_asc.raw")
        assert b"Binary:" in (files / f"{kind}_bin.raw").read_bytes()
        assert b"Values:" in (files / f"{kind}_asc.raw").read_bytes()
        assert len(a) == len(b) >= 1
        for pa, pb in zip(a, b):
            assert pa.plotname == pb.plotname and pa.names == pb.names
            assert pa.is_complex == pb.is_complex
            for (na, va), (nb, vb) in zip(pa.items(), pb.items()):
                assert na == nb and va.shape == vb.shape and va.dtype == vb.dtype
                np.testing.assert_allclose(va, vb, rtol=1e-13, atol=1e-300)


def test_values_match_the_circuit(files):
    op = rawfile.read_plot(files / "op_bin.raw")
    assert op["v(out)"][0] == pytest.approx(1.0)
    assert op["v1#branch"][0] == pytest.approx(0.0, abs=1e-12)  # i(v1): C blocks DC
    ac = rawfile.read_plot(files / "ac_bin.raw")
    assert ac.is_complex and ac.plotname.startswith("AC")
    f = ac.scale
    assert len(f) == 41 and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e7)
    h = 1 / (1 + 2j * np.pi * f * R * C)
    np.testing.assert_allclose(ac["v(out)"], h, rtol=1e-6)
    np.testing.assert_allclose(ac["out"], h, rtol=1e-6)  # node name without v()
    tr = rawfile.read_plot(files / "tran_bin.raw")
    assert not tr.is_complex and tr.scale[-1] == pytest.approx(5e-6)
    plots = rawfile.read(files / "multi_bin.raw")
    assert [p.plotname.split()[0] for p in plots] == ["Operating", "AC", "Transient"]
    with pytest.raises(RawFileError):
        rawfile.read_plot(files / "multi_bin.raw")  # three plots, one asked for
    assert rawfile.read_plot(files / "multi_bin.raw", "AC").is_complex
    with pytest.raises(RawFileError):
        ac["v(nowhere)"]


@pytest.mark.parametrize("kind", ["ac_bin", "ac_asc", "tran_bin", "tran_asc", "multi_bin",
                                  "multi_asc"])
@pytest.mark.parametrize("cut", [1, 9, 200])
def test_truncated_file_raises(files, tmp_path, kind, cut):
    data = (files / f"{kind}.raw").read_bytes()
    bad = tmp_path / "cut.raw"
    bad.write_bytes(data[:-cut])
    with pytest.raises(RawFileError):
        rawfile.read(bad)


def test_more_points_said_than_written_raises(files, tmp_path):
    for kind in ("ac_bin", "ac_asc"):
        text = (files / f"{kind}.raw").read_bytes()
        assert b"No. Points: 41" in text
        bad = tmp_path / f"{kind}.raw"
        bad.write_bytes(text.replace(b"No. Points: 41", b"No. Points: 42", 1))
        with pytest.raises(RawFileError, match="short|tokens"):
            rawfile.read(bad)


def test_garbage_empty_and_missing_raise(files, tmp_path):
    rng = np.random.default_rng(1)
    cases = {
        "garbage.raw": rng.integers(0, 256, 4000, dtype=np.uint8).tobytes(),
        "text.raw": b"this is not a raw file\n1 2 3\n",
        "empty.raw": b"",
        "blank.raw": b"\n\n  \n",
        "header_only.raw": (files / "ac_asc.raw").read_bytes().split(b"Values:")[0],
        "bad_value.raw": (files / "op_asc.raw").read_bytes().replace(b"e+00", b"e+0x", 1),
    }
    for name, data in cases.items():
        p = tmp_path / name
        p.write_bytes(data)
        with pytest.raises(RawFileError):
            rawfile.read(p)
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "missing.raw")
