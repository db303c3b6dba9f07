# ==============================================================================
# test_rules.py   Guard ring, common-centroid and no-fill layout checks
# ==============================================================================

import json
import os
import re
import subprocess

import pytest

from conftest import ROOT

RULES = ROOT / "rules"
CASES = ROOT / "tests" / "cases" / "rules" / "cases.py"
BUILT = ROOT / "build" / "gds" / "worst_load"
OTA = BUILT / "ota.gds"
CAPARRAY = BUILT / "caparray.gds"
GROUPS = "OUT,b1,b2,b3,refdrv"
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

PITCH = 7.0
SPINE = 2.0

# Common-centroid placement, top row first, inside one ring of dummies
ARRAY = [row.split() for row in (
    "VSS VSS    VSS    VSS    VSS    VSS",
    "VSS b1     refdrv OUT    b3     VSS",
    "VSS b3     OUT    b2     refdrv VSS",
    "VSS refdrv b2     OUT    b3     VSS",
    "VSS b3     OUT    refdrv b1     VSS",
    "VSS VSS    VSS    VSS    VSS    VSS",
)]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set, the layout checks need the KLayout Python")
    try:
        probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE={executable} does not run: {error}")
    if probe.returncode:
        pytest.fail(f"{executable} cannot import klayout.db: {probe.stderr.strip()}")
    return executable


def run(python, script, *args):
    done = subprocess.run([python, str(RULES / script), *map(str, args)], capture_output=True, text=True)
    lines = done.stdout.strip().splitlines()
    assert lines, f"{script} printed nothing: {done.stderr}"
    return done.returncode, lines


def ring_check(python, gds, cell="caparray", net="SUM", *extra):
    return run(python, "guard_ring.py", gds, cell, "--sum", net, *extra)


def centroid_check(python, gds, groups=GROUPS, *extra):
    return run(python, "centroid.py", gds, "caparray", "--groups", groups, *extra)


def nofill_check(python, gds, cell="caparray", net="SUM", *options):
    return run(python, "nofill.py", gds, cell, "--sum", net, *options)


def synthetic(python, tmp_path, name="array", grid=ARRAY, **spec):
    spec = {"rows": [" ".join(row) for row in grid], "pitch": PITCH, "spine": SPINE,
            "rings": [{}], **spec}
    description = tmp_path / f"{name}.json"
    description.write_text(json.dumps(spec))
    gds = tmp_path / f"{name}.gds"
    subprocess.run([python, str(CASES), "array", str(description), str(gds)], check=True)
    return gds


def edited(python, tmp_path, operation, source, cell, argument=None):
    assert source.is_file(), f"{source} is missing (make gds writes it)"
    gds = tmp_path / f"{operation}.gds"
    command = [python, str(CASES), "edit", operation, str(source), cell, str(gds)]
    subprocess.run(command + ([argument] if argument else []), check=True)
    return gds


def covered(python, tmp_path, source=CAPARRAY, cell="caparray", **spec):
    return edited(python, tmp_path, "cover", source, cell, json.dumps({"net": "SUM", **spec}))


def transistor(python, tmp_path):
    gds = tmp_path / "mos.gds"
    subprocess.run([python, str(CASES), "mos", str(gds)], check=True)
    return gds


def swapped(first, second):
    grid = [list(row) for row in ARRAY]
    (row_a, column_a), (row_b, column_b) = first, second
    grid[row_a][column_a], grid[row_b][column_b] = grid[row_b][column_b], grid[row_a][column_a]
    return grid


def centre(row, column):
    return column * PITCH + (SPINE if column >= len(ARRAY[0]) // 2 else 0.0), (len(ARRAY) - 1 - row) * PITCH


def passed(result, check):
    code, lines = result
    assert code == 0 and lines[-1] == f"{check}: pass", "\n".join(lines)


def failed(result, check, reason):
    code, lines = result
    assert code != 0 and lines[-1].startswith(f"{check}: fail") and reason in lines[-1], "\n".join(lines)


# ------------------------------------------------------------------------------
# Guard ring, built layouts
# ------------------------------------------------------------------------------

def test_ota_pair_inside_its_ring(python):
    assert OTA.is_file(), f"{OTA} is missing (make gds writes it)"
    result = ring_check(python, OTA, "ota", "INN")
    passed(result, "guard ring")
    assert int(re.search(r"(\d+) gate", "\n".join(result[1])).group(1)) > 0


@pytest.mark.parametrize("operation, argument, reason", [
    ("drop-ring-contact", None, "contact row open"),
    ("drop-ring-tie", None, "not on VSS"),
    ("diffusion-under", "INN", "outside every substrate ring"),
])
def test_ota_edit_fails(python, tmp_path, operation, argument, reason):
    gds = edited(python, tmp_path, operation, OTA, "ota", argument)
    failed(ring_check(python, gds, "ota", "INN"), "guard ring", reason)


def test_caparray_inside_its_ring(python):
    assert CAPARRAY.is_file(), f"{CAPARRAY} is missing (the caparray layout writes it)"
    passed(ring_check(python, CAPARRAY), "guard ring")


def test_caparray_ring_missing_contact_fails(python, tmp_path):
    gds = edited(python, tmp_path, "drop-ring-contact", CAPARRAY, "caparray")
    failed(ring_check(python, gds), "guard ring", "contact row open")


# ------------------------------------------------------------------------------
# Guard ring, synthetic array
# ------------------------------------------------------------------------------

def test_array_ring_passes(python, tmp_path):
    result = ring_check(python, synthetic(python, tmp_path))
    passed(result, "guard ring")
    assert "devices on SUM: 16 MIM" in "\n".join(result[1])


@pytest.mark.parametrize("spec, reason", [
    ({"rings": [{"drop": 10}]}, "contact row open"),
    ({"rings": [{"shift": [10, 0.17]}]}, "contact row open"),
    ({"rings": [{"tie": "OUT"}]}, "labelled OUT, not on VSS"),
    ({"outside": True}, "outside every substrate ring"),
    ({"rings": [{"open": True}]}, "no closed p+ substrate ring"),
    ({"rings": []}, "no closed p+ substrate ring"),
    ({"unlabelled": ["SUM"]}, "no net labelled SUM"),
])
def test_array_ring_fault_fails(python, tmp_path, spec, reason):
    failed(ring_check(python, synthetic(python, tmp_path, **spec)), "guard ring", reason)


def test_array_ring_gap_just_inside_pitch_passes(python, tmp_path):
    passed(ring_check(python, synthetic(python, tmp_path, rings=[{"shift": [10, 0.15]}])), "guard ring")


@pytest.mark.parametrize("rings, verdict", [
    ([{"drop": 10}, {"margin": 6.0}], "fail"),
    ([{}, {"margin": 6.0, "drop": 10}], "pass"),
])
def test_innermost_ring_is_judged(python, tmp_path, rings, verdict):
    code, lines = ring_check(python, synthetic(python, tmp_path, rings=rings))
    assert lines[-1].startswith(f"guard ring: {verdict}"), "\n".join(lines)
    assert any(line.startswith("ring 1 of 2") for line in lines), "\n".join(lines)


def test_ring_around_no_device_is_skipped(python, tmp_path):
    code, lines = ring_check(python, synthetic(python, tmp_path, small_rings=[[60.0, 0.0]]))
    passed((code, lines), "guard ring")
    assert any(line.startswith("ring 2 of 2") for line in lines), "\n".join(lines)


# ------------------------------------------------------------------------------
# Unreadable input, every check
# ------------------------------------------------------------------------------

@pytest.fixture
def broken(python, tmp_path):
    good = synthetic(python, tmp_path).read_bytes()
    files = {"missing": tmp_path / "missing.gds", "empty": tmp_path / "empty.gds",
             "garbled": tmp_path / "garbled.gds", "truncated": tmp_path / "truncated.gds"}
    files["empty"].write_bytes(b"")
    files["garbled"].write_bytes(bytes(range(256)) * 8)
    files["truncated"].write_bytes(good[:len(good) // 2])
    return files


@pytest.mark.parametrize("case, reason", [("missing", "no such file"), ("empty", "unreadable GDS"),
                                          ("garbled", "unreadable GDS"), ("truncated", "unreadable GDS")])
def test_unreadable_gds_fails(python, broken, case, reason):
    failed(ring_check(python, broken[case]), "guard ring", reason)
    failed(centroid_check(python, broken[case]), "centroid", reason)
    failed(nofill_check(python, broken[case]), "no-fill", reason)


def test_missing_cell_fails(python, tmp_path):
    gds = synthetic(python, tmp_path)
    failed(ring_check(python, gds, "nocell"), "guard ring", "no cell nocell")
    failed(run(python, "centroid.py", gds, "nocell", "--groups", GROUPS), "centroid", "no cell nocell")
    failed(nofill_check(python, gds, "nocell"), "no-fill", "no cell nocell")


# ------------------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------------------

def test_common_centroid_passes(python, tmp_path):
    result = centroid_check(python, synthetic(python, tmp_path))
    passed(result, "centroid")
    assert f"unit pitch {PITCH:.3f} um" in "\n".join(result[1])


def test_group_moved_by_one_unit_fails(python, tmp_path):
    grid = [list(row) for row in ARRAY]
    for row in grid[1:-1]:
        column = row.index("OUT")
        row[column], row[column + 1] = row[column + 1], row[column]
    code, lines = centroid_check(python, synthetic(python, tmp_path, grid=grid))
    failed((code, lines), "centroid", "OUT")
    assert any(line.startswith("worst group OUT") for line in lines), "\n".join(lines)


# OUT on the top active row swaps with its refdrv neighbour across the spine,
# which moves the Cf centroid by (pitch + spine) / 4, 0.321 pitch.
EDGE_SWAP = ((1, 3), (1, 2))


@pytest.mark.parametrize("limit, verdict", [(None, "fail"), ("0.31", "fail"), ("0.33", "pass")])
def test_cf_cref_swap_at_edge(python, tmp_path, limit, verdict):
    gds = synthetic(python, tmp_path, grid=swapped(*EDGE_SWAP))
    code, lines = centroid_check(python, gds, GROUPS, *(["--limit", limit] if limit else []))
    assert lines[-1].startswith(f"centroid: {verdict}") and (code == 0) == (verdict == "pass"), "\n".join(lines)
    worst = r"worst group (OUT|refdrv), 2\.250 um = 0\.321 pitch"
    assert any(re.match(worst, line) for line in lines), "\n".join(lines)


@pytest.mark.parametrize("groups", ["b2,OUT,b1,b3,refdrv", "OUT,b1,b3,refdrv,b2"])
def test_worst_group_is_named_in_either_order(python, tmp_path, groups):
    gds = synthetic(python, tmp_path, grid=swapped((1, 3), (3, 2)))
    code, lines = centroid_check(python, gds, groups)
    failed((code, lines), "centroid", "OUT")
    assert any(line.startswith("worst group b2,") for line in lines), "\n".join(lines)


def test_centroid_agrees_with_hand_sum(python, tmp_path):
    grid = swapped(*EDGE_SWAP)
    gds = synthetic(python, tmp_path, grid=grid)
    script = ("import json, sys\n"
              f"sys.path.insert(0, {str(RULES)!r})\n"
              "import centroid\n"
              f"print(json.dumps(centroid.centroids({str(gds)!r}, 'caparray', {GROUPS.split(',')!r})))\n")
    done = subprocess.run([python, "-c", script], capture_output=True, text=True, check=True)
    measured = json.loads(done.stdout)

    cf = [centre(row, column) for row, line in enumerate(grid) for column, net in enumerate(line) if net == "OUT"]
    assert len(cf) == measured["groups"]["OUT"]["units"] == 4
    assert abs(measured["groups"]["OUT"]["x"] - sum(x for x, _ in cf) / 4) < 0.01
    assert abs(measured["groups"]["OUT"]["y"] - sum(y for _, y in cf) / 4) < 0.01
    assert measured["centre"] == pytest.approx((18.5, 17.5), abs=0.01)
    assert measured["pitch"] == pytest.approx(PITCH, abs=0.01)


@pytest.mark.parametrize("spec, groups, reason", [
    ({"unlabelled": ["b1"]}, GROUPS, "reaches no labelled net"),
    ({}, GROUPS + ",b4", "no units in group b4"),
    ({}, "OUT,b1,b2,b3", "refdrv, which is not a listed group"),
])
def test_centroid_fault_fails(python, tmp_path, spec, groups, reason):
    failed(centroid_check(python, synthetic(python, tmp_path, **spec), groups), "centroid", reason)


def test_caparray_centroids_pass(python):
    assert CAPARRAY.is_file(), f"{CAPARRAY} is missing (the caparray layout writes it)"
    passed(centroid_check(python, CAPARRAY), "centroid")


def test_caparray_missing_label_fails(python, tmp_path):
    gds = edited(python, tmp_path, "drop-label", CAPARRAY, "caparray", "b1")
    failed(centroid_check(python, gds), "centroid", "reaches no labelled net")


def table(lines):
    return {line.split()[0]: int(line.split()[1]) for line in lines if line.split()[0] in GROUPS.split(",")}


def test_caparray_edge_swap_fails(python, tmp_path):
    _, before = centroid_check(python, CAPARRAY)
    gds = edited(python, tmp_path, "swap-edge", CAPARRAY, "caparray", "OUT,refdrv")
    code, lines = centroid_check(python, gds)
    failed((code, lines), "centroid", "OUT")
    assert any(line.startswith("worst group OUT,") for line in lines), "\n".join(lines)
    assert table(lines) == table(before)


# ------------------------------------------------------------------------------
# No-fill cover
# ------------------------------------------------------------------------------
# Each case removes any cover the cell has and adds one box on every metal,
# 1.0 um beyond the net's shapes unless told, with holes where the cell's own
# metal is, as Magic writes it.

PIECE = re.compile(r"(\w+) uncovered, [\d.]+ um² within \((\S+), (\S+)\) to \((\S+), (\S+)\)")


def uncovered(lines):
    """Layer and box of every uncovered piece printed."""
    pieces = []
    for line in lines:
        found = PIECE.match(line)
        if found:
            pieces.append((found[1], *map(float, found.groups()[1:])))
    return pieces


def protected(lines):
    spans = [line for line in lines if line.startswith("protected area spans")]
    assert spans, "\n".join(lines)
    return [float(value) for value in re.findall(r"-?\d+\.\d+", spans[0])]


def test_caparray_full_cover_passes(python, tmp_path):
    result = nofill_check(python, covered(python, tmp_path))
    passed(result, "no-fill")
    assert "found on SUM: 72 MIM on 72 plate shapes" in "\n".join(result[1])


# The array's SUM pin lies on its left edge (earlier on its top edge), where
# the cover may end at the cell's edge, so the cut is made on the other two.
@pytest.mark.parametrize("side", ["right", "bottom"])
def test_caparray_cover_cut_back_fails(python, tmp_path, side):
    code, lines = nofill_check(python, covered(python, tmp_path, cut=[side, 1.0]))
    failed((code, lines), "no-fill", "uncovered piece")
    _, area_bottom, area_right, _ = protected(lines)
    pieces = uncovered(lines)
    assert {layer for layer, *_ in pieces} == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                               "TopMetal1", "TopMetal2"}, "\n".join(lines)

    # Every piece lies in the strip that was cut away
    for _, left, bottom, right, top in pieces:
        if side == "right":
            assert abs(right - area_right) < 0.0005 and left >= area_right - 1.0005, "\n".join(lines)
        else:
            assert abs(bottom - area_bottom) < 0.0005 and top <= area_bottom + 1.0005, "\n".join(lines)


def test_caparray_without_cover_fails(python, tmp_path):
    failed(nofill_check(python, covered(python, tmp_path, layers=[])), "no-fill", "no no-fill cover")


@pytest.mark.parametrize("margin, verdict", [(0.99, "fail"), (1.0, "pass")])
def test_cover_margin(python, tmp_path, margin, verdict):
    code, lines = nofill_check(python, covered(python, tmp_path, margin=margin))
    assert lines[-1].startswith(f"no-fill: {verdict}") and (code == 0) == (verdict == "pass"), "\n".join(lines)


def test_unknown_net_fails(python, tmp_path):
    failed(nofill_check(python, covered(python, tmp_path), net="NOSUM"), "no-fill", "no net labelled NOSUM")


@pytest.mark.parametrize("devices, verdict", [(["gatpoly"], "fail"), (["activ", "gatpoly"], "pass")])
def test_gate_on_sum_needs_activ_cover(python, tmp_path, devices, verdict):
    gds = covered(python, tmp_path, transistor(python, tmp_path), "mos", layers=METALS + devices)
    code, lines = nofill_check(python, gds, "mos")
    assert "1 gate in 1 diffusion" in "\n".join(lines)
    assert protected(lines) == [-1.0, -1.4, 3.0, 2.8], "\n".join(lines)
    if verdict == "pass":
        passed((code, lines), "no-fill")
    else:
        failed((code, lines), "no-fill", "on Activ")
        assert {layer for layer, *_ in uncovered(lines)} == {"Activ"}, "\n".join(lines)


def cover_shapes(python, gds):
    script = ("import klayout.db as db\n"
              "layout = db.Layout()\n"
              f"layout.read({str(gds)!r})\n"
              "index = layout.find_layer(126, 23)\n"
              "print(0 if index is None else sum(cell.shapes(index).size() for cell in layout.each_cell()))\n")
    done = subprocess.run([python, "-c", script], capture_output=True, text=True, check=True)
    return int(done.stdout)


@pytest.mark.parametrize("cell, net", [("caparray", "SUM"), ("switches", "SUM"), ("ota", "INN")])
def test_drawn_cover_passes(python, cell, net):
    gds, cover = BUILT / f"{cell}.gds", BUILT / f"{cell}_nofill.gds"
    assert gds.is_file() and cover.is_file(), f"{gds} or {cover} is missing (make gds writes them)"
    assert cover_shapes(python, cover), f"{cover} has no TopMetal1.nofill (126/23) shape"
    assert not cover_shapes(python, gds), f"{gds} holds a cover, which the extraction would take for metal"
    passed(nofill_check(python, gds, cell, net, "--cover", str(cover)), "no-fill")


@pytest.mark.parametrize("cell, net", [("caparray", "SUM"), ("switches", "SUM"), ("ota", "INN")])
def test_drawn_cell_without_its_cover_fails(python, cell, net):
    failed(nofill_check(python, BUILT / f"{cell}.gds", cell, net), "no-fill", "no no-fill cover")


def test_missing_cover_file_fails(python, tmp_path):
    failed(nofill_check(python, BUILT / "ota.gds", "ota", "INN", "--cover", str(tmp_path / "ota_nofill.gds")),
           "no-fill", "")


# The OTA's INN pin lies on the cell's left edge, where the cover may end at
# the edge: a cover cut back to the edge passes, a little further fails.
@pytest.mark.parametrize("cut, verdict", [(1.0, "pass"), (1.05, "fail")])
def test_pin_on_the_cell_edge_is_covered_to_the_edge(python, tmp_path, cut, verdict):
    gds = BUILT / "ota.gds"
    assert gds.is_file(), f"{gds} is missing (make gds writes it)"
    copy = covered(python, tmp_path, gds, "ota", net="INN", layers=METALS, cut=["left", cut])
    code, lines = nofill_check(python, copy, "ota", "INN")
    assert lines[-1].startswith(f"no-fill: {verdict}") and (code == 0) == (verdict == "pass"), "\n".join(lines)
