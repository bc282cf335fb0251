"""The gate parts' patched card (pohreu.ygate_parts): each switched term of the RF card is
multiplied by its switch exactly once, no other card changes, and a term missing or set twice
refuses; and on the kit's own parameter file."""
import pytest

from pohreu import spice, ygate_parts as yp

CARDS = """.model plain psp103va type = +1
+ rgo = 0.0 rint = 1e-12
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ fjunqd = 0.03 rint = 1.3025e-11
+ swnqs = 'rfmode * 5.0' cfrw = '2e-16 / ng'
+ rshg = 'rfmode * 3.0' rgo = 'rfmode * 40.0'
+ rbulko = 'rfmode * 0.002 * ng/w' rwello = 'rfmode * 0.002 * ng/w'
+ rjunso = 'rfmode * 5000.0 * l/w' rjundo = 'rfmode * 5000.0 * l/w'
.model other_rf pspnqs103va type = -1
+ rgo = 'rfmode * 22.0'
"""


def test_each_term_gets_its_switch_once():
    out = yp.patch_card(CARDS)
    assert "+ rgo = 0.0 rint = 1e-12" in out                     # the card before: untouched
    assert "rgo = 'rfmode * 22.0'" in out                         # the card after: untouched
    assert "rint = '(1.3025e-11) * ygate_rg'" in out
    assert "rgo = '(rfmode * 40.0) * ygate_rg'" in out
    assert "swnqs = '(rfmode * 5.0) * ygate_nqs'" in out
    assert "rjundo = '(rfmode * 5000.0 * l/w) * ygate_sub'" in out
    assert "cfrw = '2e-16 / ng'" in out
    assert out.count("ygate_") == len(yp.TERMS)


def test_missing_or_twice_refuses():
    with pytest.raises(yp.PartsError, match="0 settings of swnqs"):
        yp.patch_card(CARDS.replace("swnqs = 'rfmode * 5.0'", ""))
    with pytest.raises(yp.PartsError, match="2 settings of rgo"):
        yp.patch_card(CARDS.replace("cfrw = '2e-16 / ng'", "rgo = 1"))
    with pytest.raises(yp.PartsError, match="no .model"):
        yp.patch_card(CARDS, card="sg13g2_lv_pmos_psp_rf")


def test_the_kits_card_and_includes(tmp_path):
    kit = yp.patched_kit(tmp_path / "kit")
    text = (kit / yp.PARM).read_text(encoding="latin-1")
    assert text.count("ygate_") == len(yp.TERMS)
    mod = (kit / "sg13g2_moslv_mod.lib").read_text(encoding="latin-1")
    assert f".include {kit / yp.PARM}" in mod
    header = yp.patched_header(f".lib {spice.MODELS}/cornerMOSlv.lib mos_tt\n", kit)
    assert header == f".lib {kit}/cornerMOSlv.lib mos_tt\n"
