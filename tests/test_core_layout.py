"""The built cores (make gds: pohreu_core and the 5 GHz variant's pohreu5_core, drawn by the same
script): each one's current-path sidecar, no MIM over a device or a resistor, and the layout
script's own checks on each (the path rules on a thin via stack, the ESD clamps' budget)."""
import json
import os
import shutil
import subprocess
import sys
import pathlib

import klayout.db as db
import pytest

from layout import pohreu_core
from pohreu import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["pohreu_core", "pohreu5_core"]
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
STACK = ["m1_source", "vdd_rm", "rm_d2", "d2_m2_drain", "tap", "tank"]
GATES = ["cin_gate", "cm_gate", "cc_gate"]


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: `make gds` writes it")
    return path


def gds(cell):
    return ROOT / "build" / "gds" / f"{cell}.gds"


def sidecar(cell):
    return ROOT / "build" / "gds" / f"{cell}.paths.json"


@pytest.fixture(scope="module", params=CELLS)
def core(request):
    cell = request.param
    layout = db.Layout()
    layout.read(str(built(gds(cell))))
    top = layout.cell(cell)
    assert top is not None, f"{cell}.gds has no cell {cell}"

    def region(layer, datatype=0):
        index = layout.find_layer(layer, datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    return cell, layout, region


@pytest.mark.parametrize("cell", CELLS)
def test_sidecar_format(cell):
    doc = json.loads(built(sidecar(cell)).read_text())
    assert list(doc) == ["cell", "stack_ma", "paths"]
    assert doc["cell"] == cell and doc["stack_ma"] == 1.2
    assert [p["name"] for p in doc["paths"]] == STACK + GATES
    for p in doc["paths"]:
        assert list(p) == ["name", "a", "b", "dc"], p["name"]
        assert p["dc"] is (p["name"] in STACK), p["name"]
        for point in p["a"] + p["b"]:
            metal, x, y = point
            assert metal in METALS and all(isinstance(v, float) for v in (x, y)), (p, point)


@pytest.mark.parametrize("cell", CELLS)
def test_sidecar_ends_are_all_the_strips(cell):
    """M1's and M2's ends are every source or drain strip of the device: ng/2 + 1 sources
    (strips at both ends) and ng/2 drains."""
    doc = {p["name"]: p for p in json.loads(built(sidecar(cell)).read_text())["paths"]}
    core = netlist.core(cell)
    ng1, ng2 = (int(core[n].params["ng"]) for n in ("XM1", "XM2"))
    assert len(doc["m1_source"]["a"]) == ng1 // 2 + 1
    assert len(doc["tank"]["a"]) == ng1 // 2
    assert len(doc["tap"]["a"]) == ng2 // 2 + 1
    assert len(doc["d2_m2_drain"]["b"]) == ng2 // 2
    for name in STACK + GATES:
        assert len(doc[name]["a"]) >= 1 and len(doc[name]["b"]) >= 1, name


def test_sidecar_points_lie_on_their_metal(core):
    cell, layout, region = core
    for p in json.loads(built(sidecar(cell)).read_text())["paths"]:
        for metal, x, y in p["a"] + p["b"]:
            spot = db.Region(db.Box(db.DPoint(x, y).to_itype(layout.dbu),
                                    db.DPoint(x, y).to_itype(layout.dbu)).enlarged(1, 1))
            assert not (spot & region(*METALS[metal])).is_empty(), (p["name"], metal, x, y)


def test_no_mim_over_a_device_or_resistor(core):
    _, _, region = core
    mim = region(36)
    assert not mim.is_empty()
    for name, layer in (("Activ", 1), ("GatPoly", 5), ("PolyRes", 128)):
        over = mim & region(layer)
        assert over.is_empty(), f"MIM over {name} at {[str(p.bbox()) for p in over.each()][:3]}"


# Deliberate test bug, planted in a copy of the layout script: M1's source pad keeps its metals but
# joins them with the kit's 1 x 1 via stack in place of the filled cut array (three single cuts
# in series, 60 ohm at the LEF's 20 ohm a cut). The rule script must fail the m1_source path on
# each core: where the source is on the inner bus (Metal2, the 2.45 GHz core) on both budgets;
# where a narrow M1 has it on the outer bus, filled up to Metal5, the bus's own arrays stand beside
# the pad's and the path fails its resistance.
FILL = '    P.fill(top, ly, pad, "Metal2", "Metal5")\n'
ONE_BY_ONE = ('    # deliberate test bug: a 1 x 1 via stack for the filled array\n'
              '    for m in ("Metal2", "Metal3", "Metal4", "Metal5"):\n'
              '        B(m, *corners(pad))\n'
              '    stack(top, ly, pad.center().x, pad.center().y, "Metal2", "Metal5", 1, 1)\n')


def run_planted(tmp_path, old, new, where, cell="pohreu_core"):
    """The layout script copied under tmp_path with `old` (found once) replaced by `new`, run to
    write tmp_path/core.gds of `cell`; returns (the finished process, the GDS's path)."""
    copy = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", copy, ignore=shutil.ignore_patterns("__pycache__"))
    script = copy / "pohreu_core.py"
    text = script.read_text()
    assert text.count(old) == 1, f"{where} is no longer where the test plants"
    script.write_text(text.replace(old, new))
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(tmp_path), str(ROOT)]))
    gds = tmp_path / "core.gds"
    run = subprocess.run([sys.executable, "-m", "layout.pohreu_core", str(gds), "--cell", cell],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    return run, gds


@pytest.mark.parametrize("cell", CELLS)
def test_a_one_by_one_stack_fails_the_path_rules(cell, tmp_path):
    run, gds = run_planted(tmp_path, FILL, ONE_BY_ONE, "the SRC pad's filled array", cell)
    assert run.returncode == 0, run.stdout + run.stderr
    check = subprocess.run([sys.executable, "-m", "layout.rules", str(gds), "--paths",
                            str(gds.with_suffix(".paths.json"))], cwd=ROOT, capture_output=True,
                           text=True)
    out = check.stdout
    assert check.returncode == 1, out + check.stderr
    line = next(ln for ln in out.splitlines() if ln.startswith("  path m1_source:"))
    assert "PATH.r FAIL" in line, line
    assert "PATH.r: 1 violations" in out, out
    if cell == "pohreu_core":
        assert "PATH.i FAIL" in line, line
        assert "PATH.i: 3 violations" in out, out   # Via2 to Via4


# Deliberate test bug, planted in a copy of the layout script: G1's bus reaches its TopMetal1 tab
# through the TopVia1 array of a 1.7 um square instead of the tab's whole length (one cut, 1.4 mA
# by the LEF, under the 4 mA that the 2.45 GHz core's 40 mA strike at G1 needs at ten times the
# LEF, and under the variant's, scaled by CIN's area). The script must refuse to write the core.
TAB_FILL = '    cuts.update(P.fill(top, ly, tab, "Metal5", "TopMetal1"))\n'
ONE_CUT = ('    # deliberate test bug: one TopVia1 for the tab\'s array\n'
           '    cuts.update(P.fill(top, ly, db.DBox(tab.left, tab.bottom, tab.left + 1.7, tab.top),\n'
           '                       "Metal5", "TopMetal1"))\n')


@pytest.mark.parametrize("cell", CELLS)
def test_a_short_clamp_via_array_fails_the_esd_budget(cell, tmp_path):
    run, gds = run_planted(tmp_path, TAB_FILL, ONE_CUT, "G1's tab fill", cell)
    assert run.returncode != 0 and not gds.exists(), run.stdout + run.stderr
    need = pohreu_core.esd_need(pohreu_core.esd_ma(netlist.core(cell))["G1"])["cut"]
    assert need > 1.4, need
    says = f"G1 to XCL1 is under its ESD budget: TopVia1: 1 cuts, 1.4 mA < {need:.1f} mA"
    assert says in run.stderr, run.stderr


def test_the_strike_scales_with_the_coupling_mim():
    """The 2.45 GHz core's strike currents (40 mA at G1, 130 mA at D2) come back from its CIN and
    COUT; the variant's scale with its own MIMs' areas."""
    assert pohreu_core.esd_ma(netlist.core("pohreu_core")) == pytest.approx({"G1": 40.0,
                                                                             "D2": 130.0})
    nl = netlist.core("pohreu5_core")
    area = lambda name: nl[name].params["w"] * nl[name].params["l"] * 1e12
    assert pohreu_core.esd_ma(nl) == pytest.approx({"G1": 40.0 * area("XCIN") / 1600.0,
                                                    "D2": 130.0 * area("XCOUT") / 5625.0})
