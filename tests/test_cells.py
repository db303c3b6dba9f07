# ==============================================================================
# test_cells.py   Part cell writers drawn with Magic
# ==============================================================================

import copy
import json
import os
import re
import subprocess
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

from conftest import ROOT, SIZING, SOURCE, agrees, assert_close_not_halved
from erdis import layout, resistors, sizing
from erdis.layout import agnd, primitives
from erdis.layout.primitives import GRID, LayoutError, segments
from test_caparray import NOFILL_MARGIN, NOFILL_METALS, assert_cover, draw, drawn_pins, nofill_cover

KIT            = "ihp-sg13g2"
MODELS         = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
DESIGNS        = ROOT / "designs" / "worst_load"
CONFIG         = ROOT / "signoff" / "integrator.toml"
GUARD_RING     = ROOT / "rules" / "guard_ring.py"
SUM            = "SUM"
GROUND         = "VSS"
MUTANT_WIDTH   = 0.125     # the random draw's gate device, under the kit's least width, um
BOX_TOLERANCE  = 0.01
SHARE          = 0.05      # hand value of Rr against the resistor check
SUM_CLEARANCE  = 20.0      # least distance from the SUM pin to OUT and the clocks, um

PARTS = sizing.load(SIZING)["parts"]
NAMES = list(layout.PART_WRITERS)


def models(part, model):
    return [device for device in part.get("devices", []) if device["model"] == model]


def on_sum(part):
    terminals = [device[key] for device in part.get("devices", []) for key in ("d", "g", "s")]
    terminals += [capacitor["plus"] for capacitor in part.get("capacitors", [])]
    return SUM in terminals


class Drawings(dict):
    """Tcl and GDS of each part, drawn once on first use."""

    def __init__(self, folder):
        super().__init__()
        self.folder = folder

    def __missing__(self, name):
        text = layout.part_tcl(name, PARTS[name], SOURCE, KIT)
        self[name] = text, draw(text, name, self.folder)
        return self[name]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return Drawings(tmp_path_factory.mktemp("cells"))


def klayout(script, *arguments):
    result = subprocess.run([KLAYOUT_PYTHON, "-c", script, *map(str, arguments)], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout


def guard_ring(gds, cell):
    return subprocess.run([KLAYOUT_PYTHON, str(GUARD_RING), str(gds), cell, "--sum", SUM], capture_output=True,
                          text=True, timeout=300)


# ------------------------------------------------------------------------------
# Reproducibility
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_part_renders_and_draws_twice_alike(drawn, name, tmp_path):
    text, gds = drawn[name]
    part = copy.deepcopy(PARTS[name])
    again = layout.part_tcl(name, part, SOURCE, KIT)
    assert again == text
    assert part == PARTS[name], "the writer changed the part it was given"
    assert draw(again, name, tmp_path).read_bytes() == gds.read_bytes()


@pytest.mark.parametrize("name", NAMES)
def test_committed_tcl_is_the_writer_output(name):
    committed = DESIGNS / f"{name}.tcl"
    assert committed.is_file(), f"{committed} is not in the design"
    assert committed.read_text() == layout.part_tcl(name, PARTS[name], SOURCE, KIT)


# ------------------------------------------------------------------------------
# Bounding box
# ------------------------------------------------------------------------------

BOX_SCRIPT = """\
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cell(); box = top.dbbox()
print(top.name, box.left, box.bottom, box.right, box.top)
"""


@pytest.mark.parametrize("name", NAMES)
def test_writer_box_is_the_drawn_box(drawn, name):
    cell, *box = klayout(BOX_SCRIPT, drawn[name][1]).split()
    assert cell == PARTS[name]["cell"]
    written = layout.part_box(name, PARTS[name])
    for side, measured, expected in zip(("left", "bottom", "right", "top"), map(float, box), written):
        assert abs(measured - expected) <= BOX_TOLERANCE, f"{side}: drawn {measured}, writer {expected:.4f}"


# ------------------------------------------------------------------------------
# Meanders
# ------------------------------------------------------------------------------

def resistor(length, width=0.5):
    return {"name": "rtest", "model": "rppd", "p": "a", "n": "b", "b": GROUND, "w": width, "l": length}


def test_length_that_divides_takes_whole_segments():
    count, piece = segments(resistor(60.0), 20.0)
    assert count == 3 and piece == pytest.approx(20.0, abs=1e-9)


def test_length_just_over_takes_one_more_segment():
    count, piece = segments(resistor(60.01), 20.0)
    assert count == 4 and piece == pytest.approx(15.0, abs=1e-9)


def test_even_count_rounds_up_to_even():
    count, piece = segments(resistor(60.0), 20.0, even=True)
    assert count == 4 and piece == pytest.approx(15.0, abs=1e-9)


def test_least_width_is_drawn():
    count, piece = segments(resistor(10.0, 0.5), 5.0)
    assert count == 2 and piece == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("length, width, most", [
    (10.0, 0.49, 5.0),     # narrow
    (0.45, 0.5, 5.0),      # short
    (1.2, 0.5, 0.4),       # segments of 0.4 um
    (2.0, 0.5, 0.45),      # segments of 0.4 um
], ids=["width", "length", "segment", "segment_rounded"])
def test_resistor_under_half_a_micron_is_refused(length, width, most):
    with pytest.raises(LayoutError, match="rtest"):
        segments(resistor(length, width), most)


def test_segments_add_up_to_the_sized_length():
    for step in range(1, 4000):
        length = 0.5 + step * 0.2537
        for most in (3.0, 17.33, 28.6, 61.0):
            if length / most > 2000:
                continue
            count, piece = segments(resistor(length), most)
            assert abs(count * piece - length) < 0.01 * count, (length, most)
            assert piece <= most + GRID, (length, most)


RPPD_CELL = re.compile(r"^set (cell\d+) \[magic::gencell_makecell sg13g2::rppd (.*)\]$", re.MULTILINE)
PLACE = re.compile(r"^place \$(cell\d+) (\S+)_(\d+) ", re.MULTILINE)


def drawn_segments(text):
    """Segments of each rppd in a cell script, as (width, length) by resistor name."""
    cells = {}
    for variable, words in RPPD_CELL.findall(text):
        values = dict(zip(words.split()[::2], words.split()[1::2]))
        cells[variable] = float(values["w"]), float(values["l"])
    found = defaultdict(dict)
    for variable, name, index in PLACE.findall(text):
        if variable in cells:
            found[name][int(index)] = cells[variable]
    return {name: [pieces[k] for k in sorted(pieces)] for name, pieces in found.items()}


@pytest.mark.parametrize("name", [name for name in NAMES if PARTS[name]["resistors"]])
def test_drawn_meanders_hold_the_sized_length(name):
    drawn = drawn_segments(layout.part_tcl(name, PARTS[name], SOURCE, KIT))
    for entry in PARTS[name]["resistors"]:
        pieces = drawn.get(entry["name"])
        assert pieces, f"{entry['name']} is not drawn"
        assert all(width == pytest.approx(entry["w"], abs=1e-9) for width, _ in pieces)
        total = sum(length for _, length in pieces)
        assert abs(total - entry["l"]) < 0.01 * len(pieces), f"{entry['name']}: {total} against {entry['l']}"


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def narrow(part):
    device = models(part, "sg13_lv_nmos")[0]
    device["w"] = MUTANT_WIDTH
    return device["name"]


def second_well(part):
    models(part, "sg13_lv_pmos")[-1]["b"] = "VWELL2"
    return rf"^{part['cell']}: "


def lifted_bulk(part):
    models(part, "sg13_lv_nmos")[-1]["b"] = "VBODY"
    return rf"^{part['cell']}: "


def loose_port(part):
    part["ports"].append("SPARE")
    return rf"^{part['cell']}: "


def lifted_plate(part):
    capacitor = part["capacitors"][0]
    capacitor["minus"] = next(port for port in part["ports"] if port not in (GROUND, capacitor["plus"]))
    return rf"^{part['cell']}: "


CHANGES = {
    "narrow": (narrow, lambda part: models(part, "sg13_lv_nmos")),
    "second_well": (second_well, lambda part: len(models(part, "sg13_lv_pmos")) > 1),
    "lifted_bulk": (lifted_bulk, lambda part: models(part, "sg13_lv_nmos")),
    "loose_port": (loose_port, lambda part: True),
    "lifted_plate": (lifted_plate, lambda part: part["capacitors"]),
}


@pytest.mark.parametrize("name, change", [(name, change) for change, (_, applies) in CHANGES.items()
                                          for name in NAMES if applies(PARTS[name])])
def test_broken_part_is_refused(name, change):
    part = copy.deepcopy(PARTS[name])
    message = CHANGES[change][0](part)
    with pytest.raises(LayoutError, match=message):
        layout.part_tcl(name, part, SOURCE, KIT)
    with pytest.raises(LayoutError, match=message):
        layout.part_box(name, part)


def test_every_change_meets_some_part():
    for change, (_, applies) in CHANGES.items():
        assert any(applies(PARTS[name]) for name in NAMES), change


def test_capacitor_in_a_cell_on_sum_is_refused():
    part = copy.deepcopy(PARTS["switches"])
    part["capacitors"].append({"name": "cx", "model": "cap_cmim", "plus": "OUT", "minus": GROUND,
                               "w": 10.0, "l": 10.0, "units": 1})
    with pytest.raises(LayoutError, match="holds no capacitor"):
        layout.part_tcl("switches", part, SOURCE, KIT)


PLATED_ROWS = [name for name in NAMES if PARTS[name]["capacitors"] and models(PARTS[name], "sg13_lv_nmos")]


@pytest.mark.parametrize("name", PLATED_ROWS)
def test_plate_shorter_than_its_tracks_is_refused(name):
    part = copy.deepcopy(PARTS[name])
    for capacitor in part["capacitors"]:
        capacitor.update(w=5.0, l=5.0)
    with pytest.raises(LayoutError, match="too short for its tracks"):
        layout.part_tcl(name, part, SOURCE, KIT)


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

SUM_NAMES = [name for name in NAMES if on_sum(PARTS[name])]

CUT_SCRIPT = """\
import sys, klayout.db as db
source, target, name = sys.argv[1:4]
layout = db.Layout(); layout.read(source); cell = layout.cell(name); cell.flatten(True)
layers = {key: layout.layer(number, 0) for key, number in (("activ", 1), ("cont", 6), ("psd", 14))}
tap = (db.Region(cell.shapes(layers["activ"])) & db.Region(cell.shapes(layers["psd"]))).merged()
rings = [polygon for polygon in tap.each() if polygon.holes()]
assert len(rings) == 1, f"{len(rings)} rings"
outer = rings[0].bbox()
inner = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
band = db.Region(db.Box(outer.left, inner.top, outer.right, outer.top))
removed = 0
for layer in layers.values():
    kept = db.Region(cell.shapes(layer)) - band
    removed += db.Region(cell.shapes(layer)).area() - kept.area()
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(kept)
layout.write(target)
print(removed)
"""


def test_switches_hold_devices_on_sum():
    assert "switches" in SUM_NAMES


@pytest.mark.parametrize("name", SUM_NAMES)
def test_sum_devices_pass_the_guard_ring(drawn, name):
    result = guard_ring(drawn[name][1], PARTS[name]["cell"])
    assert result.returncode == 0 and "guard ring: pass" in result.stdout, result.stdout + result.stderr


@pytest.mark.parametrize("name", SUM_NAMES)
def test_ring_without_its_top_side_fails(drawn, name, tmp_path):
    cut = tmp_path / f"{name}.gds"
    removed = float(klayout(CUT_SCRIPT, drawn[name][1], cut, PARTS[name]["cell"]))
    assert removed > 0
    result = guard_ring(cut, PARTS[name]["cell"])
    assert result.returncode == 1 and "guard ring: fail" in result.stdout, result.stdout + result.stderr


def sum_gate(part):
    part["devices"].append({"name": "mgsum", "model": "sg13_lv_nmos", "d": "OUT", "g": SUM, "s": GROUND,
                            "b": GROUND, "w": 1.0, "l": 0.13, "ng": 1})


def sum_pmos(part):
    well = models(part, "sg13_lv_pmos")[0]["b"]
    part["devices"].append({"name": "mpsum", "model": "sg13_lv_pmos", "d": SUM, "g": "phi1", "s": "OUT",
                            "b": well, "w": 1.0, "l": 0.13, "ng": 1})


@pytest.mark.parametrize("change", [sum_gate, sum_pmos], ids=["gate", "pmos"])
def test_other_sum_terminals_are_ringed_or_refused(change, tmp_path):
    part = copy.deepcopy(PARTS["switches"])
    change(part)
    try:
        text = layout.part_tcl("switches", part, SOURCE, KIT)
    except LayoutError:
        return
    result = guard_ring(draw(text, "switches", tmp_path), part["cell"])
    assert result.returncode == 0, result.stdout


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def gap(one, other):
    dx = max(other[0] - one[2], one[0] - other[2], 0.0)
    dy = max(other[1] - one[3], one[1] - other[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def test_switches_pin_sum_on_the_right_edge_away_from_out_and_clocks(drawn):
    box, pins = drawn_pins(drawn["switches"][1])
    left, bottom, right, top = box
    (sum_pin,) = pins[SUM]
    assert right - NOFILL_MARGIN - 1e-3 <= sum_pin[2] <= right
    for port in ("OUT", "phi1", "phi1d"):
        (pin,) = pins[port]
        assert pin[0] <= left + NOFILL_MARGIN + 1e-3 or pin[1] <= bottom + NOFILL_MARGIN + 1e-3, port
        assert gap(pin, sum_pin) >= SUM_CLEARANCE, f"{port} is {gap(pin, sum_pin):.2f} um from {SUM}"


def test_switches_write_the_nofill_cover_over_sum(drawn):
    found = nofill_cover(drawn["switches"][1], PARTS["switches"]["cell"], net=SUM,
                         nofill=NOFILL_METALS + [(1, 23), (5, 23)])
    assert_cover(found)


# ------------------------------------------------------------------------------
# Rr against a hand value
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(json.dumps(item) for item in value) + "]"
    return json.dumps(value)


@pytest.fixture(scope="module")
def extracted(drawn, tmp_path_factory):
    """switches.spice from signoff extract on the drawn GDS."""
    gds = drawn["switches"][1]
    folder = tmp_path_factory.mktemp("extracted")
    settings = tomllib.loads(CONFIG.read_text())
    entry = next(cell for cell in settings["cell"] if cell["name"] == "switches")
    lines = [f"include = {toml_value(settings['include'])}", 'name = "cells"', "", "[library]",
             'cells = ["switches"]', f"layout = {toml_value(str(gds.parent / '{cell}.gds'))}",
             f"schematic = {toml_value(settings['library']['schematic'])}", "", "[[cell]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entry.items() if key != "layout"]
    config = folder / "cells.toml"
    config.write_text("\n".join(lines) + "\n")
    subprocess.run(["signoff", "extract", str(config), "switches", "-j", "1", "--to", str(folder),
                    "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True, check=True, timeout=300)
    netlist = folder / "switches.spice"
    assert netlist.is_file(), "signoff extract wrote no switches.spice"
    return netlist


def micron(text):
    return float(text[:-1]) if text.lower().endswith("u") else float(text) * 1e6


def rppd_chain(netlist, start, end):
    """Extracted rppd segments from net start to net end, as (l, w) in um."""
    segments_at = defaultdict(list)
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[4].lower() == "rppd":
            values = dict(word.lower().split("=", 1) for word in words[5:])
            segment = (words[1], words[2], micron(values["l"]), micron(values["w"]))
            for node in segment[:2]:
                segments_at[node].append(segment)
    chain, node, previous = [], start, None
    while node != end:
        onward = [segment for segment in segments_at[node] if segment is not previous]
        assert len(onward) == 1, f"{node} meets {len(onward)} further rppd segments"
        previous = onward[0]
        chain.append(previous[2:])
        node = previous[1] if previous[0] == node else previous[0]
    return chain


def hand_value(sheet, length, width):
    return sheet * length / width


def test_rr_matches_sheet_resistance_times_squares(extracted):
    entry = next(one for one in PARTS["switches"]["resistors"] if one["name"] == "rr0")
    chain = rppd_chain(extracted, entry["p"], entry["n"])
    length = sum(piece for piece, _ in chain)
    widths = {width for _, width in chain}
    assert widths == {entry["w"]}
    assert abs(length - entry["l"]) < 0.01 * len(chain)

    sheet = resistors.sheet_resistance(folder=MODELS)
    row = resistors.check(extracted, SIZING, "switches", ROOT / "build")["rows"]["rr0"]
    assert row["segments"] == len(chain)
    hand = hand_value(sheet, length, widths.pop())
    assert_close_not_halved(row["drawn_ohm"], hand, SHARE)
    assert not agrees(row["drawn_ohm"], hand_value(sheet, entry["w"], length), SHARE)


# ------------------------------------------------------------------------------
# Filter plate arrangements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("units", range(1, 41))
@pytest.mark.parametrize("filter_um", [3000.0, 8479.035, 14000.0])
def test_filter_plates_leave_no_empty_column_and_cover_the_meanders(units, filter_um):
    part = copy.deepcopy(PARTS["agnd"])
    part["capacitors"][0]["units"] = units
    part["capacitors"][0].pop("rows", None)
    next(one for one in part["resistors"] if one["name"] == "rfilter")["l"] = filter_um
    try:
        drawing = agnd.Layout(part)
    except LayoutError as error:
        assert "fit under no arrangement" in str(error)
        return
    rows, columns = drawing.rows, drawing.columns
    counts = [min(rows, units - k * rows) for k in range(columns)]
    assert min(counts) >= 1 and sum(counts) == units
    drawing.draw()
    full = units // rows
    covered = full * drawing.step_x - primitives.PLATE_SPACE
    assert max(block[2] for block in drawing.blocks) <= covered
    assert "ny 0" not in agnd.agnd_tcl(part, SOURCE, KIT)


@pytest.mark.parametrize("rows", [2, 3, 4, 6])
def test_filter_takes_the_sized_rows_and_height(rows):
    part = copy.deepcopy(PARTS["agnd"])
    capacitor = part["capacitors"][0]
    capacitor["rows"] = rows
    drawing = agnd.Layout(part)
    assert drawing.rows == rows
    left, bottom, right, top = agnd.agnd_box(part)
    assert (right - left, top - bottom) == pytest.approx(
        agnd.box_size(capacitor["w"], drawing.columns, rows), abs=0.01)


def test_filter_rows_that_leave_the_meanders_no_room_fail():
    part = copy.deepcopy(PARTS["agnd"])
    part["capacitors"][0]["rows"] = part["capacitors"][0]["units"]
    with pytest.raises(LayoutError, match="fit under no .* rows"):
        agnd.Layout(part)
