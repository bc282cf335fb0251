"""layout/rules.py on the drawn cases of tests/cases (each rule just inside and just outside its
limit), on inputs it cannot judge, and on the built core."""
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules
from tests.cases import CASES, draw

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = ROOT / "build" / "gds" / "pohreu_core.gds"
ALL_RULES = ["LU.b"] + [s[0] for s in rules.SPACING]


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path, capsys):
    code = rules.main([str(draw(name, tmp_path / f"{name}.gds"))])
    lines = capsys.readouterr().out.splitlines()
    failing = set()
    for rule in ALL_RULES:
        line = next(ln for ln in lines if ln.startswith(f"{rule}: "))
        count = int(line.split()[1])
        if count:
            failing.add(rule)
            assert sum(ln.startswith(f"  {rule} at (") for ln in lines) == count
    assert failing == CASES[name]["fails"], CASES[name]["shows"]
    assert code == (1 if failing else 0)
    assert lines[-1].startswith("rules: FAIL" if failing else "rules: PASS")


def test_every_rule_has_a_case_each_side():
    for rule in ALL_RULES:
        assert any(rule in c["fails"] for c in CASES.values()), rule
    layers = {s[1] for s in rules.SPACING} | {"Activ"}
    for layer in layers:
        assert any(not c["fails"] and any(b[0] == layer for b in c["boxes"])
                   for c in CASES.values()), layer


def test_command_line(tmp_path):
    gds = draw("m1_wide_021", tmp_path / "case.gds")
    run = subprocess.run([sys.executable, "-m", "layout.rules", str(gds), "--cell", "CASE"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "M1.e: 1 violations" in run.stdout
    assert "  M1.e at (0.310, 0.000) - (0.520, 1.200) um" in run.stdout


def write(path, boxes, cells=("CASE",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell in cells:
        top = layout.create_cell(cell)
        for layer, x1, y1, x2, y2 in boxes:
            top.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def test_cannot_evaluate(tmp_path, capsys):
    """Each of these fails with exit 2 and says why: no file, no such cell, two top cells and
    none named, a cell with none of the kit's layers, N+ Activ with no pSD to tell a tie by."""
    one = write(tmp_path / "one.gds", [("Metal1", 0, 0, 1, 1)])
    two = write(tmp_path / "two.gds", [("Metal1", 0, 0, 1, 1)], cells=("A", "B"))
    empty = write(tmp_path / "empty.gds", [])
    nopsd = write(tmp_path / "nopsd.gds", [("Activ", 0, 0, 1, 1)])
    for argv, says in [([str(tmp_path / "none.gds")], "no GDS"),
                       ([one, "--cell", "OTHER"], "no cell OTHER"),
                       ([two], "2 top cells"),
                       ([empty], "no shapes"),
                       ([nopsd], "LU.b: not evaluated")]:
        assert rules.main(argv) == 2, argv
        out = capsys.readouterr().out
        assert says in out and out.splitlines()[-1].startswith("rules: "), out


def test_built_core(capsys):
    if not CORE.is_file():
        pytest.fail(f"{CORE.relative_to(ROOT)} is missing: `make gds` writes it")
    code = rules.main([str(CORE), "--cell", "pohreu_core"])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "LU.b: 0 violations (" in out and " N+ areas, " in out, out
    assert "no Metal1" not in out, out
