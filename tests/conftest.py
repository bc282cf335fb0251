"""Shared helpers: run a bench deck of benches/ as signoff would, on a stand-in for the LNA."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pohreu import spice  # noqa: E402

LNA_INCLUDE = ".include ../circuits/pohreu.spice"
IND_INCLUDE = ".include ../circuits/ind_q10.spice"


def bench_deck(name, dut, corner="tt", temp=None):
    """benches/<name>.sp with the kit's header after its title line, ind_q10 included from the
    project and the LNA's .include replaced by `dut` (a subcircuit named pohreu, same ports)."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [ln.strip().lower() for ln in lines]
    for need in (LNA_INCLUDE, IND_INCLUDE):
        if body.count(need) != 1:
            raise AssertionError(f"benches/{name}.sp: expected one line {need!r}")
    out = [lines[0], spice.header(corner, temp=temp).rstrip("\n")]
    for ln in lines[1:]:
        low = ln.strip().lower()
        if low == LNA_INCLUDE:
            out.append(dut.strip("\n"))
        elif low == IND_INCLUDE:
            out.append(f".include {ROOT / 'circuits' / 'ind_q10.spice'}")
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def standin(body):
    """A stand-in for the LNA with its ports: `body` between RFIN, RFOUT and VSS, and 1 mA from VDD
    to VSS through an ind_q10 named XLS, so that the stack-current vector l.xdut.xls.l1#branch
    exists (the supply is an ideal source, so RDC's noise reaches no port)."""
    return (".subckt pohreu RFIN RFOUT VDD VSS EN\n" + body.strip("\n") + "\n"
            "XLS VDD NDC ind_q10 l=1.2n\nRDC NDC VSS 1.2k\n.ends pohreu\n")


@pytest.fixture
def run_bench(tmp_path):
    """run_bench(name, dut, corner, temp, edit) -> the run folder, after ngspice has run the
    deck; edit, if given, changes the deck's text first (a planted fault)."""
    def run(name, dut, corner="tt", temp=None, edit=None):
        deck = bench_deck(name, dut, corner, temp)
        if edit is not None:
            deck = edit(deck)
        folder = tmp_path / name
        spice.run(deck, folder)
        return folder
    return run
