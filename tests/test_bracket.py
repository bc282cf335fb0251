"""The bracketing run's patch (pohreu.bracket): the core's fingers written as one instance each,
nothing else changed; fingers that differ, or no fingers, refuse."""
import pytest

from pohreu import bracket, netlist


def test_the_core_as_one_instance_each(tmp_path):
    path = bracket.patch(tmp_path)
    src = bracket.SOURCE.read_text().splitlines()
    out = path.read_text().splitlines()[1:]          # the title line added first
    kept = [ln for ln in src if not ln.startswith(("XM1_", "XM2_"))]
    assert [ln for ln in out if not ln.startswith(("XM1 ", "XM2 "))] == kept
    found = netlist.instances(path, "pohreu_core")
    assert found["XM1"].nodes == ["TANK", "G1", "SRC", "VSS"]
    assert found["XM1"].params == pytest.approx({"w": 96e-6, "l": 0.13e-6, "ng": 24, "rfmode": 1})
    assert found["XM2"].params == pytest.approx({"w": 192e-6, "l": 0.13e-6, "ng": 48,
                                                 "rfmode": 1})
    assert not any(name.startswith(("XM1_", "XM2_")) for name in found)


TWO = """.subckt c A B G
XM1_1 A G B B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM1_2 A G B B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2_1 A G B B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends c
"""


def test_fingers_that_differ_refuse():
    text, done = bracket.one_instance(TWO)
    assert done["XM1"][1] == "XM1 A G B B sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1"
    with pytest.raises(ValueError, match="parameters"):
        bracket.one_instance(TWO.replace("XM1_2 A G B B sg13_lv_nmos w=4u",
                                         "XM1_2 A G B B sg13_lv_nmos w=5u"))
    with pytest.raises(ValueError, match="nodes"):
        bracket.one_instance(TWO.replace("XM1_2 A G B B", "XM1_2 B G A B"))
    with pytest.raises(ValueError, match="no fingers XM2"):
        bracket.one_instance(TWO.replace("XM2_1", "XM3_1"))
