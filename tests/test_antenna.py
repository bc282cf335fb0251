"""layout/antenna.py: the kit's antenna deck run on a drawn case that breaks Ant.b (a small gate
under a large Metal1 plate) and on both built cores, and its report reader on made-up reports."""
import pathlib

import klayout.db as db
import pytest

from layout import antenna
from layout import parts as P

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORES = ["pohreu_core", "pohreu5_core"]   # the 2.45 GHz core and the 5 GHz variant's


def antenna_case(path, plate_um):
    """A 0.5/0.13 um gate whose poly runs to a contacted pad under a Metal1 plate plate_um square:
    the plate's area over the gate's is the ratio that Ant.b_Metal1 bounds (200)."""
    ly = P.new_layout()
    top = ly.create_cell("CASE")
    for name, box in [("Activ", (0, 0, 1.0, 0.5)), ("GatPoly", (0.435, -0.2, 0.565, 0.7)),
                      ("GatPoly", (0.3, 0.7, 0.7, 1.1)), ("Cont", (0.42, 0.82, 0.58, 0.98)),
                      ("Metal1", (0.5 - plate_um / 2, 0.9, 0.5 + plate_um / 2, 0.9 + plate_um))]:
        P.box(top, ly, name, *box)
    ly.write(str(path))
    return path


def test_a_large_plate_on_a_small_gate_fails(tmp_path, capsys):
    gds = antenna_case(tmp_path / "case.gds", 12.0)    # 144 um2 over 0.065 um2: ratio 2215
    assert antenna.main([str(gds), "--cell", "CASE", "--run-dir", str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out
    assert "Ant.b_Metal1: 1 violations" in out and out.splitlines()[-1] == "antenna: FAIL", out


def test_a_small_plate_passes(tmp_path, capsys):
    gds = antenna_case(tmp_path / "case.gds", 2.0)     # 4 um2 over 0.065 um2: ratio 62
    assert antenna.main([str(gds), "--cell", "CASE", "--run-dir", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "antenna: PASS"


@pytest.mark.parametrize("cell", CORES)
def test_the_built_core(cell, tmp_path, capsys):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} is missing: `make gds` writes it")
    assert antenna.main([str(gds), "--cell", cell, "--run-dir", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "antenna: PASS"


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>{cell}</top-cell><categories>
<category><name>Ant.a</name></category><category><name>Ant.b_Metal1</name></category>
</categories><items>{items}</items></report-database>"""
ITEM = "<item><category>'Ant.b_Metal1'</category><cell>CASE</cell></item>"


@pytest.mark.parametrize("items, counts", [("", {"Ant.a": 0, "Ant.b_Metal1": 0}),
                                           (ITEM * 2, {"Ant.a": 0, "Ant.b_Metal1": 2})])
def test_report_counts(tmp_path, items, counts):
    path = tmp_path / "r.lyrdb"
    path.write_text(REPORT.format(cell="CASE", items=items))
    assert antenna.violations(path, "CASE") == counts


@pytest.mark.parametrize("text, says", [(None, "no report"), ("<report-database", "unreadable"),
                                        (REPORT.format(cell="OTHER", items=""), "of cell 'OTHER'")])
def test_reports_that_cannot_be_judged(tmp_path, text, says):
    path = tmp_path / "r.lyrdb"
    if text is not None:
        path.write_text(text)
    with pytest.raises(antenna.NotFinished, match=says):
        antenna.violations(path, "CASE")


def test_no_gds_is_not_evaluated(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "none.gds"), "--run-dir", str(tmp_path / "run")]) == 2
    assert "antenna: not evaluated: no GDS" in capsys.readouterr().out
