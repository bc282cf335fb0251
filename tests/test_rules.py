"""layout/rules.py on the drawn cases of tests/cases (each rule just inside and just outside each
of its numbers), its numbers against the kit's own files, copies of it with a limit changed, the
paths it cannot judge, and the built core."""
import contextlib
import importlib.util
import io
import json
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules
from tests.cases import CASES, draw, edges, paths_file

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORES = ["pohreu_core", "pohreu5_core"]   # the 2.45 GHz core and the 5 GHz variant's, one script
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
DECKS = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
GEOMETRY_RULES = ["LU.b"] + [s[0] for s in rules.SPACING] + ["MIM.dev"]


def rules_of(case):
    return GEOMETRY_RULES + (["PATH.r", "PATH.i"] if "paths" in case else [])


def run_case(module, name, folder):
    """(exit code, output lines, the rules that failed) of `module`.main on case `name`."""
    argv = draw(name, folder / f"{name}.gds")
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        code = module.main(argv)
    lines = out.getvalue().splitlines()
    failing = set()
    for rule in rules_of(CASES[name]):
        found = [ln for ln in lines if ln.startswith(f"{rule}: ")]
        assert len(found) == 1, f"{name}: no line for {rule}:\n" + "\n".join(lines)
        count = int(found[0].split()[1])
        assert sum(ln.startswith(f"  {rule} at (") for ln in lines) == count, name
        if count:
            failing.add(rule)
    return code, lines, failing


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    code, lines, failing = run_case(rules, name, tmp_path)
    assert failing == CASES[name]["fails"], CASES[name]["shows"] + "\n" + "\n".join(lines)
    assert code == (1 if failing else 0), "\n".join(lines)
    assert lines[-1].startswith("rules: FAIL" if failing else "rules: PASS")


def test_every_limit_has_a_case_each_side():
    """Each number a rule uses has a case at it that passes and one past it that fails."""
    want = {(rule, number) for rule in [s[0] for s in rules.SPACING]
            for number in ("space", "width", "run")}
    want |= {("LU.b", "reach"), ("PATH.r", "1 ohm")}
    want |= {("MIM.dev", layer) for layer in rules.MIM_DEVICES}
    want |= {("PATH.i", cut) for cut in ("Via1", "Via3", "TopVia1", "TopVia2")}
    have = {}
    for name, case in CASES.items():
        if "limit" in case:
            rule, number, side = case["limit"]
            have.setdefault((rule, number), {})[side] = name
            assert (rule in case["fails"]) == (side == "outside"), name
            assert case["fails"] <= {rule}, name
    for key in sorted(want):
        assert set(have.get(key, {})) == {"inside", "outside"}, key
    assert set(have) == want


def kit_rules():
    """The kit's rule figures as its deck reads them: ihp-sg13g2.drc merges the tech JSON of the
    PCell library under the deck's sg13g2_tech_default.json, whose figures win."""
    return json.loads((DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]


def kit_key(rule):
    return {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(
        rule, re.sub(r"^M[2-5]\.([ef])$", r"Mn_\1", rule))


def test_numbers_are_the_kits():
    kit = kit_rules()
    assert len(rules.SPACING) == 11
    for rule, layer, space, width, run in rules.SPACING:
        key = kit_key(rule)
        assert (space, width, run) == (kit[key], kit[f"{key}_w"], kit[f"{key}_cr"]), rule
        assert edges.KIT[rule] == (layer, space, width, run), rule
    assert rules.LU_B_REACH == kit["LU_b"] == edges.LU_B
    assert set(edges.KIT) == {s[0] for s in rules.SPACING}


def test_kit_deck_reads_those_figures():
    """The kit's deck files compute each rule from those keys as the script does: the width
    figure halved for the sizing, the run as a projection limit, the space as the separation."""
    decks = {"M1": "beol/5_16_metal1.drc", "Mn": "beol/5_17_metaln.drc",
             "TM2": "beol/5_25_topmetal2.drc"}
    for rule, *_ in rules.SPACING:
        key = kit_key(rule)
        text = (DECKS / decks[key.split("_")[0]]).read_text()
        for needle in (f"drc_rules['{key}'].to_f", f"drc_rules['{key}_w'].to_f / 2",
                       f"drc_rules['{key}_cr'].to_f"):
            assert needle in text, (rule, needle)
    latchup = (DECKS / "feol" / "7_2_latchup.drc").read_text()
    assert "drc_rules['LU_b'].to_f" in latchup
    main = (DECKS.parent / "ihp-sg13g2.drc").read_text()
    assert "merged_rules = tech_rules.merge(default_rules)" in main  # the default JSON wins


def test_layers_are_the_kits():
    """Each layer the script reads has the GDS number and datatype of the kit's layers_def.drc."""
    text = (DECKS / "layers_def.drc").read_text()
    kit = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in
           re.finditer(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    for name, number in rules.LAYERS.items():
        deck = name.lower().replace(".", "_")
        deck = deck if deck.endswith("_block") else deck + "_drw"
        assert kit[deck] == number, name


def test_lef_figures():
    """The tech LEF's cut figures, as the path table of the architecture quotes them."""
    assert rules.read_lef(rules.LEF) == {
        "Via1": (20.0, 0.4), "Via2": (20.0, 0.4), "Via3": (20.0, 0.4), "Via4": (20.0, 0.4),
        "TopVia1": (4.0, 1.4), "TopVia2": (2.2, 10.0)}


# Each is a one-line change to a limit of layout/rules.py; some drawn case must catch it.
CHANGES = {
    "TopMetal2 wide-line width 5 to 2 um": ('("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)',
                                           '("TM2.bR", "TopMetal2", 5.0, 2.0, 50.0)'),
    "Metal1 parallel run 10 to 2 um (M1.f)": ('("M1.f", "Metal1", 0.60, 10.0, 10.0)',
                                              '("M1.f", "Metal1", 0.60, 10.0, 2.0)'),
    "Mn.e run 1.0 to 0.3 um": ('(f"M{_n}.e", f"Metal{_n}", 0.24, 0.39, 1.0)',
                               '(f"M{_n}.e", f"Metal{_n}", 0.24, 0.39, 0.3)'),
    "Mn.f width 10 to 3 um": ('(f"M{_n}.f", f"Metal{_n}", 0.60, 10.0, 10.0)',
                              '(f"M{_n}.f", f"Metal{_n}", 0.60, 3.0, 10.0)'),
    "M1.e space 0.22 to 0.2 um": ('("M1.e", "Metal1", 0.22, 0.30, 1.0)',
                                  '("M1.e", "Metal1", 0.2, 0.30, 1.0)'),
    "LU.b reach 20 to 20.5 um": ("LU_B_REACH = 20.0", "LU_B_REACH = 20.5"),
    "MIM.dev without PolyRes": ('MIM_DEVICES = ["Activ", "GatPoly", "PolyRes"]',
                                'MIM_DEVICES = ["Activ", "GatPoly"]'),
    "path budget 1.0 to 1.1 ohm": ("PATH_R_MAX = 1.0 ", "PATH_R_MAX = 1.1 "),
    "cut current share 0.5 to 0.6": ("PATH_I_SHARE = 0.5 ", "PATH_I_SHARE = 0.6 "),
}


def changed_copy(folder, what, old, new):
    """A copy of layout/rules.py under `folder` with `old` replaced by `new` (it must occur
    once), its first lines saying so; imported as a module."""
    text = (ROOT / "layout" / "rules.py").read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in layout/rules.py"
    path = folder / "rules_changed.py"
    path.write_text(f"# A deliberate test bug: {what}.\n# tests/test_rules.py writes this copy of "
                    f"layout/rules.py and expects a drawn case to catch the change.\n"
                    + text.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"rules_changed_{abs(hash(what))}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def misses(module, folder):
    """The cases whose outcome under `module` is not the expected one."""
    out = []
    for name in sorted(CASES):
        code, _, failing = run_case(module, name, folder)
        if failing != CASES[name]["fails"] or code != (1 if failing else 0):
            out.append(name)
    return out


def test_unchanged_copy_passes_every_case(tmp_path):
    """The harness of the next test: a copy with no change meets every case."""
    text = (ROOT / "layout" / "rules.py").read_text()
    line = text.splitlines()[0]
    assert misses(changed_copy(tmp_path, "no change", line, line), tmp_path) == []


@pytest.mark.parametrize("what", list(CHANGES))
def test_a_changed_limit_fails_a_case(what, tmp_path):
    old, new = CHANGES[what]
    assert misses(changed_copy(tmp_path, what, old, new), tmp_path), what


GRID = 0.005  # um, the kit's grid
SPACING_LINE = re.compile(r'\((f?"M[^"]*\.[ef]"|"TM2\.bR"), f?"[^"]+", ([\d.]+), ([\d.]+), '
                          r'([\d.]+)\)')


def moved_numbers():
    """Each number of the SPACING table and LU.b's reach moved one grid step each way: (what,
    old text, new text, the rules it changes)."""
    text = (ROOT / "layout" / "rules.py").read_text()
    out = []
    for m in SPACING_LINE.finditer(text):
        name = re.sub(r'^f?"|"$', "", m.group(1)).replace("{_n}", "n")
        changed = [f"M{n}.{name[-1]}" for n in range(2, 6)] if name.startswith("Mn") else [name]
        for k, number in enumerate(("space", "width", "run")):
            value = float(m.group(k + 2))
            for step in (-GRID, GRID):
                new = m.group(0)[:m.start(k + 2) - m.start()] + f"{value + step:.3f}" + \
                    m.group(0)[m.end(k + 2) - m.start():]
                out.append((f"{name} {number} {value:g} to {value + step:.3f} um", m.group(0),
                            new, changed))
    for step in (-GRID, GRID):
        out.append((f"LU.b reach 20 to {20 + step:.3f} um", "LU_B_REACH = 20.0",
                    f"LU_B_REACH = {20 + step:.3f}", ["LU.b"]))
    return out


MOVED = moved_numbers()


def test_moved_numbers_cover_the_table():
    assert len(MOVED) == (5 * 3 + 1) * 2


@pytest.mark.parametrize("what,old,new,changed", MOVED, ids=[m[0] for m in MOVED])
def test_a_number_moved_one_grid_step_fails_a_case(what, old, new, changed, tmp_path):
    """Any limit moved by the kit's 5 nm grid, either way, fails one of its rule's edge cases."""
    module = changed_copy(tmp_path, what, old, new)
    names = [n for n, c in CASES.items() if c.get("limit", ("",))[0] in changed]
    assert names
    missed = []
    for name in names:
        code, _, failing = run_case(module, name, tmp_path)
        if failing != CASES[name]["fails"]:
            missed.append(name)
    assert missed, what


def test_command_line(tmp_path):
    gds = draw("m1_wide_021", tmp_path / "case.gds")[0]
    run = subprocess.run([sys.executable, "-m", "layout.rules", gds, "--cell", "CASE"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "M1.e: 1 violations" in run.stdout
    assert "  M1.e at (0.310, 0.000) - (0.520, 1.200) um" in run.stdout
    assert "PATH." not in run.stdout  # the paths are measured only when named


def test_path_lines(tmp_path):
    """What a path's line says: its resistance, the cuts that carry its current (not the dead
    end's), the worst cut; and that PATH.i boxes the one overloaded cut, not its neighbours."""
    code, lines, _ = run_case(rules, "path_r_series_41", tmp_path)
    line = next(ln for ln in lines if ln.startswith("  path p: "))
    assert line.startswith("  path p: 0.9756 ohm (PATH.r pass, limit 1.000 ohm); "
                           "cuts Via1 82, Via2 0,"), line
    assert "worst cut Via1" in line and "0.0293 mA of 1.2 mA (PATH.i pass, limit 0.2000 mA)" in line
    assert "metal sheet resistance not counted; 0 cuts join nothing" in "\n".join(lines)
    code, lines, _ = run_case(rules, "path_i_uneven_24ma", tmp_path)
    boxes = [ln for ln in lines if ln.startswith("  PATH.i at (")]
    assert boxes == ["  PATH.i at (1.000, 4.900) - (1.190, 5.090) um: p: Via1 cut 0.3547 mA "
                     "over 0.2000 mA"], lines
    code, lines, _ = run_case(rules, "path_i_not_dc", tmp_path)
    assert "(not a dc path, limit 0.2000 mA)" in "\n".join(lines)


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


def test_paths_cannot_evaluate(tmp_path, capsys):
    """With --paths, each of these leaves PATH.r and PATH.i not evaluated (exit 2) and says why:
    no file, not JSON, a key missing or unknown, a probe on no shape, a and b not joined, the
    file for another cell, a cut over two shapes of one metal, a LEF figure missing, no LEF."""
    argv = draw("path_r_via1_20", tmp_path / "case.gds")
    gds, good = argv[0], json.loads(pathlib.Path(argv[2]).read_text())

    def variant(name, data):
        path = tmp_path / name
        path.write_text(data if isinstance(data, str) else json.dumps(data))
        return str(path)

    def path_with(**change):
        return dict(good, paths=[dict(good["paths"][0], **change)])

    lef_text = rules.LEF.read_text()
    no_tv2 = re.sub(r"(LAYER TopVia2\n(?:.*\n)*?)\s*RESISTANCE 2\.2 ;\n", r"\1", lef_text)
    assert no_tv2 != lef_text
    lef_no_tv2 = variant("no_tv2.lef", no_tv2)
    apart = write(tmp_path / "apart.gds", [("Metal1", 0, 0, 5, 5), ("Metal2", 10, 0, 15, 5)])
    straddle = write(tmp_path / "straddle.gds", [
        ("Metal1", 0, 0, 5, 5), ("Metal1", 5.1, 0, 10, 5), ("Metal2", 0, 0, 10, 5),
        ("Via1", 4.95, 1, 5.15, 1.2)])
    cases = [
        ([gds, "--paths", str(tmp_path / "none.json")], "no paths file"),
        ([gds, "--paths", variant("bad.json", "{\"cell\": ")], "not JSON"),
        ([gds, "--paths", variant("key.json", {"cell": "CASE", "paths": good["paths"]})],
         "the keys are cell, stack_ma and paths"),
        ([gds, "--paths", variant("dc.json", path_with(dc="yes"))], "dc is not true or false"),
        ([gds, "--paths", variant("metal.json", path_with(b=[["Metal9", 1, 1]]))],
         "is not [metal, x, y]"),
        ([gds, "--paths", variant("miss.json", path_with(b=[["Metal2", 30, 30]]))],
         "probe b [Metal2, 30, 30] hits no Metal2 shape"),
        ([gds, "--cell", "CASE", "--paths", variant("cell.json", dict(good, cell="OTHER"))],
         "is for cell OTHER"),
        ([gds, "--paths", argv[2], "--lef", lef_no_tv2],
         "LAYER TopVia2 has 0 RESISTANCE and 1 DCCURRENTDENSITY AVERAGE lines"),
        ([gds, "--paths", argv[2], "--lef", str(tmp_path / "none.lef")], "no tech LEF"),
        ([apart, "--paths", variant("apart.json", path_with(a=[["Metal1", 1, 1]],
                                                            b=[["Metal2", 11, 1]]))],
         "path p: a and b are not connected"),
        ([straddle, "--paths", variant("straddle.json", path_with(a=[["Metal1", 1, 1]],
                                                                  b=[["Metal2", 9, 1]]))],
         "overlaps 2 Metal1 and 1 Metal2 shapes"),
    ]
    for argv_, says in cases:
        assert rules.main(argv_) == 2, argv_
        out = capsys.readouterr().out
        assert "PATH.r: not evaluated (" in out and "PATH.i: not evaluated (" in out, out
        assert says in out, (says, out)
        assert out.splitlines()[-1] == "rules: FAIL, 2 rules not evaluated", out


def test_mim_over_kit_resistors(tmp_path, capsys):
    """The kit's own rppd and rhigh PCells mark their bodies as the rule reads them: a MIM over
    the body alone (between the contact heads) fails, one beside the resistor passes."""
    from layout import parts
    parts.kit_env()
    for device in ("rppd", "rhigh"):
        ly = parts.new_layout()
        top = ly.create_cell("CASE")
        res = parts.pcell(ly, device, w="0.5u", l="4u")
        parts.place(top, res, 0, 0)
        body = db.Region(top.begin_shapes_rec(parts.layer(ly, "PolyRes"))).merged()
        assert body.count() == 1, device
        b = body.bbox()
        inner = db.Box(b.left, b.bottom + 500, b.right, b.top - 500)
        gat = db.Region(top.begin_shapes_rec(parts.layer(ly, "GatPoly")))
        assert (gat & db.Region(inner)).is_empty(), device  # the body is not GatPoly
        top.shapes(parts.layer(ly, "MIM")).insert(inner)
        over = write_layout(ly, tmp_path / f"{device}_over.gds")
        assert rules.main([over]) == 1, device
        out = capsys.readouterr().out
        assert "MIM.dev: 1 violations" in out and ": MIM over PolyRes" in out, out
        top.shapes(parts.layer(ly, "MIM")).clear()
        whole = top.bbox()
        top.shapes(parts.layer(ly, "MIM")).insert(
            db.Box(whole.right, whole.bottom, whole.right + 5000, whole.top))
        beside = write_layout(ly, tmp_path / f"{device}_beside.gds")
        rules.main([beside])
        assert "MIM.dev: 0 violations" in capsys.readouterr().out, device


def write_layout(ly, path):
    ly.write(str(path))
    return str(path)


def core_gds(cell):
    return ROOT / "build" / "gds" / f"{cell}.gds"


@pytest.mark.parametrize("cell", CORES)
@pytest.mark.parametrize("rule", GEOMETRY_RULES)
def test_built_core(rule, cell, capsys):
    """Every rule passes on each built core (one test a rule, so that the report names each)."""
    gds = core_gds(cell)
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} is missing: `make gds` writes it")
    code = rules.main([str(gds), "--cell", cell])
    out = capsys.readouterr().out
    assert code in (0, 1), out
    line = next(ln for ln in out.splitlines() if ln.startswith(f"{rule}: "))
    assert line.startswith(f"{rule}: 0 violations ("), out
    if rule == "LU.b":
        assert " N+ areas, " in line, line
    if rule in ("M1.e", "M1.f"):
        assert "no Metal1" not in line, line


@pytest.mark.parametrize("cell", CORES)
def test_built_core_paths(cell, capsys):
    """Each core's current paths, from the paths file the layout script writes beside the GDS:
    every path 1 ohm or less, no cut over half its limit, at least one path a dc path."""
    gds = core_gds(cell)
    side = paths_file(gds)
    if not side.is_file():
        pytest.fail(f"{side.relative_to(ROOT)} is missing: the layout script writes it "
                    f"beside the GDS (`make gds`)")
    code = rules.main([str(gds), "--cell", cell, "--paths", str(side)])
    out = capsys.readouterr().out
    assert "PATH.r: 0 violations (" in out and "PATH.i: 0 violations (" in out, out
    assert " dc paths at " in out and " 0 dc paths at " not in out, out
    assert code == 0, out
