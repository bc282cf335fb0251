"""Shared helpers: run a bench deck of benches/ as signoff would, on a stand-in for the LNA."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pohreu import spice  # noqa: E402

# the decks' includes of both LNAs' top circuits (the band file's variant picks one)
LNA_INCLUDES = {".include ../circuits/pohreu.spice": "pohreu",
                ".include ../circuits/pohreu5.spice": "pohreu5"}
IND_INCLUDE = ".include ../circuits/ind_q10.spice"
# each LNA's band file, as its configuration includes it
BANDS = {"pohreu": ROOT / "benches" / "band_2g45.spice",
         "pohreu5": ROOT / "benches" / "band_5g8.spice"}


def bench_deck(name, dut, corner="tt", temp=None, lna="pohreu", band=True):
    """benches/<name>.sp with the kit's header after its title line and the LNA's band file
    after it (as signoff includes the configuration's), ind_q10 included from the project, the
    .include of `lna`'s top circuit replaced by `dut` (a subcircuit named lna, same ports) and the
    other LNA's by an empty subcircuit of its name (ngspice expands the deck's inactive .if
    branch too). band=False leaves the band file out."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [ln.strip().lower() for ln in lines]
    for need in (*LNA_INCLUDES, IND_INCLUDE):
        if body.count(need) != 1:
            raise AssertionError(f"benches/{name}.sp: expected one line {need!r}")
    out = [lines[0], spice.header(corner, temp=temp).rstrip("\n")]
    if band:
        out.append(f'.include "{BANDS[lna]}"')
    for ln in lines[1:]:
        low = ln.strip().lower()
        if LNA_INCLUDES.get(low) == lna:
            out.append(dut.strip("\n"))
        elif low in LNA_INCLUDES:
            other = LNA_INCLUDES[low]
            out.append(f".subckt {other} RFIN RFOUT VDD VSS EN\n.ends {other}")
        elif low == IND_INCLUDE:
            out.append(f".include {ROOT / 'circuits' / 'ind_q10.spice'}")
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def standin(body, name="pohreu"):
    """A stand-in for the LNA with its ports: `body` between RFIN, RFOUT and VSS, and 1 mA from VDD
    to VSS through an ind_q10 named XLS, so that the stack-current vector l.xdut.xls.l1#branch
    exists (the supply is an ideal source, so RDC's noise reaches no port). name: pohreu or
    pohreu5."""
    return (f".subckt {name} RFIN RFOUT VDD VSS EN\n" + body.strip("\n") + "\n"
            f"XLS VDD NDC ind_q10 l=1.2n\nRDC NDC VSS 1.2k\n.ends {name}\n")


@pytest.fixture
def run_bench(tmp_path):
    """run_bench(name, dut, corner, temp, edit, lna) -> the run folder (its deck is run.sp),
    after ngspice has run the deck; edit, if given, changes the deck's text first (a planted
    fault); lna (pohreu or pohreu5) picks the band file and the LNA that dut stands in for."""
    def run(name, dut, corner="tt", temp=None, edit=None, lna="pohreu"):
        deck = bench_deck(name, dut, corner, temp, lna=lna)
        if edit is not None:
            deck = edit(deck)
        folder = tmp_path / f"{name}_{lna}"
        spice.run(deck, folder)
        return folder
    return run
