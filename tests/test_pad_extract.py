"""The pad's own extraction (layout.pad_extract): the merge of the KLayout deck's diodes and Magic's
capacitors on made-up tool outputs, its failures when a part is missing, and the netlist that
`make gds` wrote from the drawn pad."""
import pathlib

import pytest

from layout import pad_extract as pe

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORTS = ["PAD", "VDD", "VSS"]

# as the kit's deck writes them: terminals C B E, the subcircuit's pins in its own order
DECK = """* Extracted by KLayout with SG13G2 LVS runset on : 24/12/2026 05:05

.SUBCKT pohreu_pad VSS VDD PAD
D$1 VSS VDD PAD diodevdd_2kv m=1
D$2 VDD VSS PAD diodevss_2kv m=1
.ENDS pohreu_pad
"""
# as Magic writes them, with a floating piece of metal and a comment tail
MAGIC = """* NGSPICE file created from pohreu_pad.ext - technology: ihp-sg13g2

.subckt pohreu_pad PAD VSS VDD
C0 PAD VDD 14.2335f
C1 PAD VSS 0.0539409p
C2 VDD VSS 55.1279f
C3 a_18582_1146# VSS 14.0841f $ **FLOATING
C4 VSS VSS 1f
.ends
"""


def test_diodes_in_the_models_order():
    # diodevdd: VDD PAD VSS = B E C; diodevss: VDD PAD VSS = C E B
    assert pe.deck_devices(DECK, "pohreu_pad", PORTS) == [
        "XD1 VDD PAD VSS diodevdd_2kv m=1", "XD2 VDD PAD VSS diodevss_2kv m=1"]


def test_an_unlabelled_net_keeps_the_tools_name():
    # the deck writes a net with no label as \$N
    deck = DECK.replace("D$2 VDD VSS PAD", "D$2 VDD VSS \\$4")
    assert pe.deck_devices(deck, "pohreu_pad", PORTS)[1] == "XD2 VDD k_4 VSS diodevss_2kv m=1"


def test_magic_capacitors_named_and_scaled():
    caps = pe.magic_capacitors(MAGIC, "pohreu_pad", PORTS)
    assert caps == [("PAD", "VDD", pytest.approx(14.2335e-15)),
                    ("PAD", "VSS", pytest.approx(53.9409e-15)),
                    ("VDD", "VSS", pytest.approx(55.1279e-15)),
                    ("VSS", "m_a_18582_1146", pytest.approx(14.0841e-15))]


def test_merge_has_the_schematics_port_order_and_ties_loose_metal():
    devices = pe.deck_devices(DECK, "pohreu_pad", PORTS)
    caps = pe.magic_capacitors(MAGIC, "pohreu_pad", PORTS)
    text = pe.merge("pohreu_pad", PORTS, devices, caps, source="x.gds")
    ports, body = pe.subckt(text, "pohreu_pad")
    assert ports == PORTS
    assert body[:2] == devices
    assert [ln.split()[0] for ln in body[2:]] == ["Cw0", "Cw1", "Cw2", "Cw3", "Rfloat0"]
    assert body[-1] == "Rfloat0 m_a_18582_1146 0 1e15"
    assert "137.4 fF in all" in text


@pytest.mark.parametrize("deck, says", [
    (DECK.replace("D$1 VSS VDD PAD diodevdd_2kv m=1\nD$2 VDD VSS PAD diodevss_2kv m=1\n", ""),
     "no ESD diode"),
    (DECK.replace("diodevss_2kv", "sg13_lv_nmos"), "does not know"),
    (DECK.replace(".SUBCKT pohreu_pad VSS VDD PAD", ".SUBCKT pohreu_pad VSS VDD"), "port"),
    ("* the deck stopped\n", "0 subcircuits"),
])
def test_deck_failures(deck, says):
    with pytest.raises(pe.ExtractError, match=says):
        pe.deck_devices(deck, "pohreu_pad", PORTS)


@pytest.mark.parametrize("magic, says", [
    (MAGIC.replace("C0 PAD VDD 14.2335f\nC1 PAD VSS 0.0539409p\n", ""), "no capacitance"),
    (MAGIC.replace("C2 VDD VSS 55.1279f", "D0 VDD VSS pdiode"), "more than capacitors"),
    (MAGIC.replace("14.2335f", "{cval}"), "cannot read"),
    ("", "0 subcircuits"),
])
def test_magic_failures(magic, says):
    with pytest.raises(pe.ExtractError, match=says):
        pe.magic_capacitors(magic, "pohreu_pad", PORTS)


def test_a_failing_tool_gives_no_netlist(tmp_path):
    out = tmp_path / "pad.spice"
    out.write_text("an old netlist\n")
    assert pe.main([str(tmp_path / "none.gds"), str(out), "--work", str(tmp_path / "w")]) == 1
    assert not out.exists()


def test_the_built_netlist():
    """`make gds` wrote it from the drawn pad: both diodes between the ports, and Magic's wiring
    on PAD (the bondpad alone is 25 fF)."""
    path = ROOT / "build" / "extracted_own" / "pohreu_pad.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: `make gds` writes it")
    ports, body = pe.subckt(path.read_text(), "pohreu_pad")
    assert ports == PORTS
    assert sorted(ln for ln in body if ln.startswith("XD")) == [
        "XD1 VDD PAD VSS diodevdd_2kv m=1", "XD2 VDD PAD VSS diodevss_2kv m=1"]
    pad = sum(pe.value(ln.split()[3]) for ln in body
              if ln.startswith("Cw") and "PAD" in ln.split()[1:3])
    assert 25e-15 < pad < 100e-15
    assert not [ln for ln in body if ln.startswith("Rfloat")]
