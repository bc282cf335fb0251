"""The built core (make gds): its current-path sidecar, and no MIM over a device or a resistor."""
import json
import pathlib

import klayout.db as db
import pytest

from pohreu import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "pohreu_core.gds"
SIDECAR = GDS.with_name("pohreu_core.paths.json")
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
STACK = ["m1_source", "vdd_rm", "rm_d2", "d2_m2_drain", "tap", "tank"]
GATES = ["cin_gate", "cm_gate", "cc_gate"]


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: `make gds` writes it")
    return path


@pytest.fixture(scope="module")
def core():
    layout = db.Layout()
    layout.read(str(built(GDS)))
    top = layout.cell("pohreu_core")

    def region(layer, datatype=0):
        index = layout.find_layer(layer, datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    return layout, region


def test_sidecar_format():
    doc = json.loads(built(SIDECAR).read_text())
    assert list(doc) == ["cell", "stack_ma", "paths"]
    assert doc["cell"] == "pohreu_core" and doc["stack_ma"] == 1.2
    assert [p["name"] for p in doc["paths"]] == STACK + GATES
    for p in doc["paths"]:
        assert list(p) == ["name", "a", "b", "dc"], p["name"]
        assert p["dc"] is (p["name"] in STACK), p["name"]
        for point in p["a"] + p["b"]:
            metal, x, y = point
            assert metal in METALS and all(isinstance(v, float) for v in (x, y)), (p, point)


def test_sidecar_ends_are_all_the_strips():
    """M1's and M2's ends are every source or drain strip of the device: ng/2 + 1 sources
    (strips at both ends) and ng/2 drains."""
    doc = {p["name"]: p for p in json.loads(built(SIDECAR).read_text())["paths"]}
    core = netlist.core()
    ng1, ng2 = (int(core[n].params["ng"]) for n in ("XM1", "XM2"))
    assert len(doc["m1_source"]["a"]) == ng1 // 2 + 1
    assert len(doc["tank"]["a"]) == ng1 // 2
    assert len(doc["tap"]["a"]) == ng2 // 2 + 1
    assert len(doc["d2_m2_drain"]["b"]) == ng2 // 2
    for name in STACK + GATES:
        assert len(doc[name]["a"]) >= 1 and len(doc[name]["b"]) >= 1, name


def test_sidecar_points_lie_on_their_metal(core):
    layout, region = core
    for p in json.loads(built(SIDECAR).read_text())["paths"]:
        for metal, x, y in p["a"] + p["b"]:
            spot = db.Region(db.Box(db.DPoint(x, y).to_itype(layout.dbu),
                                    db.DPoint(x, y).to_itype(layout.dbu)).enlarged(1, 1))
            assert not (spot & region(*METALS[metal])).is_empty(), (p["name"], metal, x, y)


def test_no_mim_over_a_device_or_resistor(core):
    _, region = core
    mim = region(36)
    assert not mim.is_empty()
    for name, layer in (("Activ", 1), ("GatPoly", 5), ("PolyRes", 128)):
        over = mim & region(layer)
        assert over.is_empty(), f"MIM over {name} at {[str(p.bbox()) for p in over.each()][:3]}"
