# ==============================================================================
# test_caparray.py   OTA record and the capacitor array writer
# ==============================================================================

import copy
import json
import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from conftest import ROOT, SIZING, SOURCE
from erdis import layout, sizing
from erdis.layout import caparray

CASES = ROOT / "tests" / "cases" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def digest(data):
    return hashlib.sha256(data).hexdigest()


def recorded():
    lines = (line.split() for line in (CASES / "ota_recorded.txt").read_text().splitlines()
             if line and not line.startswith("#"))
    return dict(lines)


def draw(tcl_text, cell, folder):
    """Magic runs the script in folder/magic and writes folder/gds/worst_load/CELL.gds."""
    magic = folder / "magic"
    magic.mkdir(parents=True, exist_ok=True)
    (folder / "gds" / "worst_load").mkdir(parents=True, exist_ok=True)
    script = magic / f"{cell}.tcl"
    script.write_text(tcl_text)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                   cwd=magic, stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    gds = folder / "gds" / "worst_load" / f"{cell}.gds"
    assert gds.exists(), f"magic wrote no {gds}"
    return gds


PIN_SCRIPT = """\
import json, sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cell()
pins = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    boxes = [shape.dbbox() for shape in top.shapes(layout.layer(info.layer, 2)).each()]
    for shape in top.shapes(index).each():
        point = db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
        pins.setdefault(shape.text.string, []).extend(
            [box.left, box.bottom, box.right, box.top] for box in boxes if box.contains(point))
box = top.dbbox()
print(json.dumps({"box": [box.left, box.bottom, box.right, box.top], "pins": pins}))
"""


def drawn_pins(gds):
    """Cell box and the pin boxes under each port label of a drawn GDS, in um."""
    result = subprocess.run([KLAYOUT_PYTHON, "-c", PIN_SCRIPT, str(gds)], capture_output=True, text=True,
                            check=True, timeout=120)
    found = json.loads(result.stdout)
    return found["box"], found["pins"]


NOFILL_METALS = [(8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
NOFILL_MARGIN = 1.0
ARRAY_SHAPES  = [(30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (129, 0), (125, 0), (126, 0)]

# The covered shapes are either the listed layers, or with a net name the
# net's metal and every device with a diffusion on it.
COVER_SCRIPT = f"""\
import json, sys, klayout.db as db
sys.path.insert(0, {str(ROOT / "rules")!r})
from nets import Nets, read
gds, name, net, layers, nofill = sys.argv[1], sys.argv[2], sys.argv[3], json.loads(sys.argv[4]), json.loads(sys.argv[5])
layout, cell = read(gds, name)
cover_layout, cover_cell = read(gds.replace(".gds", "_nofill.gds"), name + "_nofill")

def drawn(pairs, source=layout, top=cell):
    region = db.Region()
    for number, datatype in pairs:
        index = source.find_layer(number, datatype)
        if index is not None:
            region += db.Region(top.begin_shapes_rec(index))
    return region

def outline(region):
    box = region.bbox()
    return None if region.is_empty() else [value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)]

covered = drawn(layers)
if net:
    nets = Nets(layout, cell)
    for found in nets.named(net):
        for layer in ("cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"):
            covered += nets.shapes(found, layer)
        active = nets.drawn("activ").interacting(nets.shapes(found, "diffusion"))
        covered += active + nets.drawn("gatpoly").interacting(active)
print(json.dumps({{"cell": outline(db.Region(cell.bbox())),
                  "covered": outline(covered),
                  "nofill": {{f"{{number}}/{{datatype}}": outline(drawn([(number, datatype)], cover_layout, cover_cell))
                             for number, datatype in nofill}},
                  "inside": {{f"{{number}}/{{datatype}}": outline(drawn([(number, datatype)]))
                             for number, datatype in nofill}}}}))
"""


def nofill_cover(gds, cell, layers=(), net="", nofill=NOFILL_METALS):
    """Cell box, box of the covered shapes and the box of each no-fill layer, in um."""
    result = subprocess.run([KLAYOUT_PYTHON, "-c", COVER_SCRIPT, str(gds), cell, net, json.dumps(list(layers)),
                             json.dumps(list(nofill))], capture_output=True, text=True, check=True, timeout=300)
    return json.loads(result.stdout)


def assert_cover(found):
    """The cover GDS holds each layer 1.0 um beyond the covered shapes; the
    cell's own GDS holds none, which its extraction would take for metal."""
    left, bottom, right, top = found["covered"]
    grown = [left - NOFILL_MARGIN, bottom - NOFILL_MARGIN, right + NOFILL_MARGIN, top + NOFILL_MARGIN]
    for layer, box in found["nofill"].items():
        assert box is not None, f"no {layer} in the cover GDS"
        assert box == pytest.approx(grown, abs=0.006), layer
        assert found["inside"][layer] is None, f"{layer} in the cell's own GDS"


@pytest.fixture(scope="module")
def array_part():
    return sizing.load(SIZING)["parts"]["caparray"]


# ------------------------------------------------------------------------------
# The OTA against its record
# ------------------------------------------------------------------------------

def test_ota_tcl_and_gds_are_as_recorded(tmp_path):
    recorded_sizing = yaml.safe_load((CASES / "ota_sizing_recorded.yaml").read_text())
    text = layout.ota_tcl(recorded_sizing, SOURCE)
    assert digest(text.encode()) == recorded()["ota.tcl"]
    assert digest(draw(text, "ota", tmp_path).read_bytes()) == recorded()["ota.gds"]


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

def test_array_renders_and_draws_twice_alike(array_part, tmp_path):
    first = layout.caparray_tcl(array_part, SOURCE, "ihp-sg13g2")
    second = layout.caparray_tcl(copy.deepcopy(array_part), SOURCE, "ihp-sg13g2")
    assert first == second
    one = draw(first, "caparray", tmp_path / "one").read_bytes()
    two = draw(second, "caparray", tmp_path / "two").read_bytes()
    assert digest(one) == digest(two)


def test_committed_array_tcl_is_the_writer_output(array_part):
    committed = (ROOT / "designs" / "worst_load" / "caparray.tcl").read_text()
    assert committed == layout.caparray_tcl(array_part, SOURCE, "ihp-sg13g2")


def test_every_group_pairs_about_the_centre(array_part):
    plan = caparray.Plan(array_part)
    for group in plan.nets:
        x, y = plan.centroid(group)
        assert abs(x) < 1e-9 and abs(y) < 1e-9, group
    counts = {group: sum(1 for unit in plan.units if unit.group == group) for group in plan.nets}
    assert counts == {cap["name"]: cap["units"] for cap in array_part["capacitors"] if cap["plus"] == "SUM"}
    assert len(plan.units) == plan.rows * plan.columns and plan.columns % 2 == 0


def test_each_cf_group_reaches_both_halves_of_both_axes(array_part):
    plan = caparray.Plan(array_part)
    for group in ("cf0", "cf1", "cf2", "cf3"):
        units = [unit for unit in plan.units if unit.group == group]
        assert {unit.x > 0 for unit in units} == {True, False}
        assert {unit.y > 0 for unit in units} == {True, False}
        assert len({round(unit.y, 3) for unit in units}) >= len(units) // 2, group


def test_netlist_holds_every_unit_and_dummy(array_part):
    netlist = (ROOT / "designs" / "worst_load" / "integrator.spice").read_text()
    body = netlist.split(".subckt caparray ")[1].split(".ends caparray")[0]
    instances = [line.split() for line in body.splitlines()[1:] if line.startswith("X")]
    plan = caparray.Plan(array_part)
    assert len(instances) == len(plan.units) + len(plan.dummies)
    dummies = [words for words in instances if words[1:3] == ["VSS", "VSS"]]
    assert len(dummies) == len(plan.dummies)
    assert all(words[1] == "SUM" for words in instances if words not in dummies)
    assert body.splitlines()[0].split() == ["SUM", "OUT", "b1", "b2", "b3", "refdrv", "VSS"]


def test_drawn_box_is_the_plan_outline(array_part, tmp_path):
    gds = draw(layout.caparray_tcl(array_part, SOURCE, "ihp-sg13g2"), "caparray", tmp_path)
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1]); box = layout.top_cell().dbbox()\n"
              "print(box.left, box.bottom, box.right, box.top)\n")
    result = subprocess.run([KLAYOUT_PYTHON, "-c", script, str(gds)], capture_output=True, text=True,
                            check=True, timeout=120)
    drawn = [float(word) for word in result.stdout.split()]
    assert drawn == pytest.approx(list(caparray.Plan(array_part).bounds), abs=1e-3)


def test_sum_pin_is_on_the_left_edge_in_its_upper_third(array_part, tmp_path):
    box, pins = drawn_pins(draw(layout.caparray_tcl(array_part, SOURCE, "ihp-sg13g2"), "caparray", tmp_path))
    left, bottom, right, top = box
    assert len(pins["SUM"]) == 1, f"SUM is pinned {len(pins['SUM'])} times"
    pin = pins["SUM"][0]
    assert left <= pin[0] <= left + NOFILL_MARGIN + 1e-3
    assert (pin[1] + pin[3]) / 2 >= top - (top - bottom) / 3
    for net in caparray.BOTTOM_NETS:
        (plate,) = pins[net]
        assert bottom <= plate[1] <= bottom + NOFILL_MARGIN + 1e-3 and plate[2] < (left + right) / 2, net
        assert pin[1] - plate[3] > (top - bottom) / 2, net


def test_array_writes_the_nofill_cover(array_part, tmp_path):
    gds = draw(layout.caparray_tcl(array_part, SOURCE, "ihp-sg13g2"), "caparray", tmp_path)
    assert_cover(nofill_cover(gds, "caparray", ARRAY_SHAPES))


@pytest.mark.parametrize("change, message", [
    (lambda part: part["capacitors"][0].update(units=7), "only an even count"),
    (lambda part: part["capacitors"][1].update(w=11.0), "same square unit"),
    (lambda part: part["capacitors"][0].update(minus="VSS"), "bottom plate on VSS"),
    (lambda part: next(cap for cap in part["capacitors"] if cap["name"] == "dummy_side").update(units=3),
     "dummy_side must be"),
    (lambda part: part["capacitors"].pop(), "no dummy_corner"),
    (lambda part: part["ports"].remove("b3"), "ports must be"),
    (lambda part: [cap.update(plus="VSS") for cap in part["capacitors"]], "no capacitor on SUM"),
])
def test_broken_array_part_is_refused(array_part, change, message):
    broken = copy.deepcopy(array_part)
    change(broken)
    with pytest.raises(layout.LayoutError, match=message):
        layout.caparray_tcl(broken, SOURCE, "ihp-sg13g2")


def test_array_shape_is_nearest_square_with_even_columns():
    assert caparray.shape(72) == (9, 8)
    assert caparray.shape(144) == (12, 12)
    with pytest.raises(layout.LayoutError, match="fill no grid"):
        caparray.shape(63)


def test_magic_is_on_the_path():
    assert shutil.which("magic"), "magic is not installed"


def test_drawn_centroids_are_the_writer_placement(array_part, tmp_path):
    gds = draw(layout.caparray_tcl(array_part, SOURCE, "ihp-sg13g2"), "caparray", tmp_path)
    plan = caparray.Plan(array_part)
    script = ("import json, sys\n"
              f"sys.path.insert(0, {str(ROOT / 'rules')!r})\n"
              "import centroid\n"
              f"print(json.dumps(centroid.centroids({str(gds)!r}, 'caparray', "
              f"{[plan.nets[name] for name in plan.nets]!r})))\n")
    result = subprocess.run([KLAYOUT_PYTHON, "-c", script], capture_output=True, text=True, check=True, timeout=300)
    measured = json.loads(result.stdout)
    assert measured["pitch"] == pytest.approx(plan.pitch, abs=0.01)
    for group, net in plan.nets.items():
        units = [unit for unit in plan.units if unit.group == group]
        hand = (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))
        assert measured["groups"][net]["units"] == len(units)
        assert measured["groups"][net]["x"] == pytest.approx(hand[0] + measured["centre"][0], abs=0.01)
        assert measured["groups"][net]["y"] == pytest.approx(hand[1] + measured["centre"][1], abs=0.01)


def test_ota_draws_twice_alike(tmp_path):
    text = layout.ota_tcl(yaml.safe_load(SIZING.read_text()), SOURCE)
    first = draw(text, "ota", tmp_path / "one").read_bytes()
    second = draw(text, "ota", tmp_path / "two").read_bytes()
    assert digest(first) == digest(second)
