"""The circuit-file reader (pohreu.netlist) on small made-up netlists: continuation lines,
comments, scale suffixes, and the cases that must raise."""
import pytest

from pohreu import netlist

TWO = """* two subcircuits; comments and a continuation line
.subckt amp IN OUT VDD VSS
* a full-line comment, then an instance split over two lines
XL1 IN MID ind_q10 l=8.6n ; an inline comment w=99u
XM1 OUT MID VSS VSS sg13_lv_nmos
+ w=0.5u l=0.13u
+ ng=48
XR1 VDD OUT VSS rppd w=2u l=1meg
.ends amp
.subckt other A B
XL1 A B ind_q10 l=1n
XC9 A B cap_cmim w=10u l=10u
.ends other
"""


def write(tmp_path, text, name="made_up.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_instances_with_continuations_comments_and_suffixes(tmp_path):
    found = netlist.instances(write(tmp_path, TWO), "amp")
    assert set(found) == {"XL1", "XM1", "XR1"}           # not the other subcircuit's XC9
    assert found["XL1"].params == {"l": pytest.approx(8.6e-9, rel=1e-12)}   # inline comment dropped
    m1 = found["XM1"]
    assert m1.nodes == ["OUT", "MID", "VSS", "VSS"] and m1.model == "sg13_lv_nmos"
    assert m1.params == pytest.approx({"w": 0.5e-6, "l": 0.13e-6, "ng": 48.0}, rel=1e-12)
    assert found["XR1"].params["l"] == pytest.approx(1e6, rel=1e-12)         # meg, not milli
    assert found["XM1"].where.endswith("made_up.spice:5")  # the line the instance starts on


def test_the_other_subcircuits_own_instances(tmp_path):
    found = netlist.instances(write(tmp_path, TWO), "other")
    assert set(found) == {"XL1", "XC9"}
    assert found["XL1"].params["l"] == pytest.approx(1e-9, rel=1e-12)       # its own XL1


@pytest.mark.parametrize("text, value", [("8.6n", 8.6e-9), ("0.5u", 0.5e-6), ("48", 48.0),
                                         ("1meg", 1e6), ("1Meg", 1e6), ("2.2nH", 2.2e-9),
                                         ("1e-9", 1e-9), ("40f", 40e-15), ("3k", 3e3)])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("bad", ["{2*l}", "u5", "", "1..2n", "l"])
def test_a_number_that_is_not_plain_raises(bad):
    with pytest.raises(ValueError, match="not a SPICE number"):
        netlist.spice_number(bad)


def test_an_unparseable_parameter_raises_with_its_line(tmp_path):
    path = write(tmp_path, TWO.replace("w=2u l=1meg", "w=2u l={2*a}"))
    with pytest.raises(ValueError, match=r"made_up.spice:8: XR1: not a SPICE number"):
        netlist.instances(path, "amp")


def test_a_second_instance_raises(tmp_path):
    path = write(tmp_path, TWO.replace("XR1 VDD", "XL1 VDD"))
    with pytest.raises(ValueError, match=r"made_up.spice:8: a second instance XL1"):
        netlist.instances(path, "amp")


def test_names_ignore_case(tmp_path):
    found = netlist.instances(write(tmp_path, TWO.replace(".subckt amp", ".SUBCKT Amp")), "AMP")
    assert set(found) == {"XL1", "XM1", "XR1"}


def test_a_missing_subcircuit_raises(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit lna"):
        netlist.instances(write(tmp_path, TWO), "lna")


def test_the_drawn_core_with_its_bias():
    # the core's own instances and the bias's under XBIAS. (no size pinned: they are being tuned)
    found = netlist.core()
    assert {"XM1", "XM2", "XCT", "XRT", "XRM"} <= set(found)
    assert any(k.startswith("XBIAS.") for k in found)
    assert found["XM1"].model == "sg13_lv_nmos" and found["XM1"].params["w"] > 0


def test_the_variants_core_with_its_bias():
    # the 5 GHz variant's core reads the same way: its fingers as devices, its own replicas, the
    # shared bias under XBIAS. (no size pinned: they are being tuned)
    found = netlist.core("pohreu5_core")
    assert {"XM1", "XM2", "XM1R", "XM2R", "XMD", "XCC", "XCT", "XCL1", "XCL4"} <= set(found)
    assert any(k.startswith("XBIAS.") for k in found)
    for x in ("XM1", "XM2"):
        assert found[x].model == "sg13_lv_nmos" and found[x].params["rfmode"] == 1.0
        assert found[x].params["w"] == pytest.approx(4e-6 * found[x].params["ng"], rel=1e-9)
