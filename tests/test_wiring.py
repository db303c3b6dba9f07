# ==============================================================================
# test_wiring.py   SUM capacitance beyond the MIM plate terms
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from conftest import ROOT, SIZING, assert_close_not_halved
from erdis import wiring
from erdis.wiring import WiringError

CASES = ROOT / "tests" / "cases" / "wiring"
HAND  = CASES / "hand.spice"
UNIT  = (9.075, 9.075)
PDK   = Path("/opt/pdk")
MAGIC = PDK / "ihp-sg13g2" / "libs.tech" / "magic"

# Nominal TopMetal1 over Metal5 plate capacitance, aF/um2: the first
# 'defaultoverlap allm6 metal6 allm5 metal5' of ihp-sg13g2-extract.tech,
# which ihp-sg13g2.tech includes.
M6_OVER_M5_AF_UM2 = 42.708


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", str(PDK))


@pytest.fixture
def sized(tmp_path):
    """The committed sizing with the 9.075 um unit of the hand-written cases."""
    data = yaml.safe_load(SIZING.read_text())
    data["integrator"]["cf_unit"].update(w=UNIT[0], l=UNIT[1])
    path = tmp_path / "sizing.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return str(path)


def edited(tmp_path, change, name="edited.spice"):
    path = tmp_path / name
    path.write_text(change(HAND.read_text()))
    return path


def same_rows(first, second, tolerance=1e-9):
    assert list(first) == list(second)
    for net, row in first.items():
        for key, value in row.items():
            other = second[net][key]
            assert other is None if value is None else other == pytest.approx(value, rel=tolerance, abs=0), (net, key)


# ------------------------------------------------------------------------------
# Kit and sizing
# ------------------------------------------------------------------------------

def test_kit_densities_are_the_tt_model():
    assert wiring.model_densities() == pytest.approx((1.5, 0.04), rel=1e-12, abs=0)


def test_kit_without_the_model_fails(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea)\n")
    with pytest.raises(WiringError, match="no plain cap_carea"):
        wiring.model_densities(tmp_path)
    with pytest.raises(WiringError, match="cannot read"):
        wiring.model_densities(tmp_path / "absent")


def test_sized_unit(sized):
    entry = yaml.safe_load(SIZING.read_text())["integrator"]["cf_unit"]
    assert wiring.sized_unit(SIZING) == (entry["w"], entry["l"])
    assert wiring.sized_unit(sized) == UNIT


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read sizing"):
        wiring.sized_unit(tmp_path / "sizing.yaml")


# ------------------------------------------------------------------------------
# Hand-written netlist
# ------------------------------------------------------------------------------
# Unit plate 1.5 fF/um2 * 9.075^2 um2 = 123.5334 fF, perimeter
# 40 aF/um * 36.3 um = 1.452 fF. Each row: units, plate, perimeter, wiring,
# beyond, per unit; wiring is the sum of the C elements on the merged nets.

HAND_ROWS = {
    "OUT":    (2, 247.066875, 2.904, 2.5 + 1.25, 2.904 + 3.75, (2.904 + 3.75) / 2),
    "b1":     (2, 247.066875, 2.904, 0.75,       2.904 + 0.75, (2.904 + 0.75) / 2),
    "refdrv": (1, 123.5334375, 1.452, 0.0,       1.452,        1.452),
    "VSS":    (0, 0.0, 0.0, 3.0, 3.0, None),
    "float7": (0, 0.0, 0.0, 0.2, 0.2, None),
}
HAND_OUT    = 2.904 + 3.75
HAND_OTHERS = (2.904 + 0.75) + 1.452 + 3.0 + 0.2
HAND_WIRING = 0.75 + 3.0 + 0.2
FIELDS      = ("units", "plate_ff", "perimeter_ff", "wiring_ff", "beyond_ff", "per_unit_ff")


def test_one_unit_perimeter_term():
    result = wiring.wiring(HAND, unit=UNIT)
    assert result["nets"]["refdrv"]["perimeter_ff"] == pytest.approx(1.452, rel=1e-12)


def test_hand_netlist_figures():
    result = wiring.wiring(HAND, unit=UNIT)
    assert list(result["nets"]) == list(HAND_ROWS)
    for net, expected in HAND_ROWS.items():
        row = result["nets"][net]
        for key, value in zip(FIELDS, expected):
            assert row[key] == (None if value is None else pytest.approx(value, rel=1e-12, abs=0)), (net, key)
    assert result["out_beyond_ff"] == pytest.approx(HAND_OUT, rel=1e-12, abs=0)
    assert result["others_beyond_ff"] == pytest.approx(HAND_OTHERS, rel=1e-12, abs=0)
    assert result["others_wiring_ff"] == pytest.approx(HAND_WIRING, rel=1e-12, abs=0)


def test_printed_figures_are_the_hand_sums(capsys, sized):
    assert wiring.main([str(HAND), "--sizing", sized]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines if line.split() and line.split()[0] in HAND_ROWS}
    assert list(rows) == list(HAND_ROWS)
    for net, expected in HAND_ROWS.items():
        for printed, value in zip(rows[net], expected):
            assert printed == "-" if value is None else float(printed) == pytest.approx(value, abs=1e-3), net
    totals = [float(re.search(r"(-?\d+\.\d+) fF$", line)[1]) for line in lines if line.endswith(" fF")]
    assert totals == pytest.approx([HAND_OUT, HAND_OTHERS, HAND_WIRING], abs=1e-4)


def test_other_nets_are_ordered_by_size_either_way(tmp_path):
    for first, second in (("2e-16", "5e-16"), ("5e-16", "2e-16")):
        path = edited(tmp_path, lambda text: text.replace("Cw4 SUM float7 2e-16",
                                                          f"Cw4 SUM float7 {first}\nCw7 SUM float8 {second}"))
        assert list(wiring.wiring(path, unit=UNIT)["nets"])[-2:] == \
            (["float8", "float7"] if first == "2e-16" else ["float7", "float8"])


# ------------------------------------------------------------------------------
# Pieces of a net
# ------------------------------------------------------------------------------

def test_pieces_joined_by_resistors_are_merged():
    result = wiring.wiring(HAND, unit=UNIT)
    assert "SUM__p1" not in result["nets"] and "OUT__q0" not in result["nets"]
    assert result["nets"]["OUT"]["units"] == 2


PIECES_CONFIG = """\
kind = "analog"
kit  = "ihp-sg13g2"
[library]
cells     = ["pieces"]
layout    = "gds/{{cell}}.gds"
schematic = "pieces.spice"
[[cell]]
name       = "pieces"
ports      = "SUM OUT b1"
parasitics = "{parasitics}"
"""


@pytest.fixture(scope="module")
def pieces(tmp_path_factory):
    """signoff extract of the drawing of pieces.tcl, with parasitics "rc" and "c"."""
    folder = tmp_path_factory.mktemp("pieces")
    (folder / "gds").mkdir()
    (folder / "signoff").mkdir()
    shutil.copy(CASES / "pieces.tcl", folder)
    shutil.copy(CASES / "pieces.spice", folder)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC / "ihp-sg13g2.magicrc"), "pieces.tcl"],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    netlists = {}
    for parasitics in ("rc", "c"):
        (folder / "signoff" / "pieces.toml").write_text(PIECES_CONFIG.format(parasitics=parasitics))
        subprocess.run(["signoff", "extract", "signoff/pieces.toml", "pieces"], cwd=folder,
                       capture_output=True, check=True, timeout=300)
        netlists[parasitics] = folder / f"pieces_{parasitics}.spice"
        shutil.copy(folder / "build" / "extracted" / "pieces.spice", netlists[parasitics])
    return netlists


def test_signoff_rc_extraction_equals_its_c_extraction(pieces):
    rc = wiring.wiring(pieces["rc"], unit=UNIT)
    lumped = wiring.wiring(pieces["c"], unit=UNIT)
    assert any("__" in line.split()[1] for line in pieces["rc"].read_text().splitlines()
               if line.startswith("Rw"))
    # signoff spreads each capacitor over the pieces and writes 6 digits.
    same_rows(rc["nets"], lumped["nets"], 1e-5)
    assert rc["nets"]["OUT"]["units"] == 2 and rc["nets"]["b1"]["units"] == 1
    assert rc["out_beyond_ff"] == pytest.approx(1.452 * 2 * 9.08 / 9.075 + 1.91922, rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Rw1 SUM__p0 SUM__p1 0.5\n", ""), "node SUM__p1 is wired to no named net"),
    (lambda text: text.replace("Rw2 OUT OUT__q0", "Rw2 SUM OUT__q0"), "node OUT__q0 is wired to SUM"),
    (lambda text: text.replace("Rfloat0", "Rw9 SUM OUT 0.1\nRfloat0"), "resistors join the nets OUT, SUM"),
])
def test_node_that_cannot_be_placed_fails(tmp_path, change, message):
    with pytest.raises(WiringError, match=message):
        wiring.wiring(edited(tmp_path, change), unit=UNIT)


# ------------------------------------------------------------------------------
# Refused netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("7.5e-16", "7.5e-16x"),                   "line 14: not NAME NODE NODE VALUE"),
    (lambda text: text.replace("Cw2 SUM b1 7.5e-16", "Cw2 SUM b1"),      "line 14: not NAME NODE NODE VALUE"),
    (lambda text: text.replace("Rw2 OUT OUT__q0 0.3", "Rw2 OUT OUT__q0 0.3 ohm"), "line 11: not NAME NODE"),
    (lambda text: text.replace("Rfloat0", "Q1 OUT b1 VSS npn13G2\nRfloat0"), "no element that is read"),
    (lambda text: text.replace(".ends", ".option scale=1e-6\n.ends"),    "a card that is not read"),
    (lambda text: text.replace("X3 SUM refdrv cap_cmim l=9.075u w=9.075u",
                               "X3 SUM refdrv cap_cmim l=9.075u w=oops"), "line 6: a cap_cmim needs two nodes"),
    (lambda text: text.replace("X3 SUM refdrv cap_cmim l=9.075u w=9.075u",
                               "X3 SUM refdrv cap_cmim l=9.075u 9.075u"), "not NAME NODES MODEL KEY=VALUE"),
    (lambda text: text.replace("m=2", "m=1.5"),                           "multiplier must be a whole number"),
    (lambda text: text.replace("X4", ".subckt inner a b\n.ends inner\nX4"), "a second subcircuit"),
    (lambda text: text + "Cw9 SUM OUT 1f\n",                              "an element after .ends"),
    (lambda text: "+ SUM OUT\n" + text,                                   "a continuation with nothing"),
    (lambda text: text.replace(".ends hand\n", ""),                       ".subckt without .ends"),
])
def test_garbled_line_fails(tmp_path, change, message):
    with pytest.raises(WiringError, match=re.escape(message)):
        wiring.wiring(edited(tmp_path, change), unit=UNIT)


def test_magic_comment_marks_are_read(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("Cw4 SUM float7 2e-16", "Cw4 SUM float7 0.2f **FLOATING")
                  .replace("Cw3 SUM__p1 VSS 3e-15", "Cw3 SUM__p1 VSS 3f $ **FLOATING"))
    same_rows(wiring.wiring(path, unit=UNIT)["nets"], wiring.wiring(HAND, unit=UNIT)["nets"])


def test_missing_file_fails(tmp_path, capsys, sized):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.wiring(tmp_path / "absent.spice", unit=UNIT)
    assert wiring.main([str(tmp_path / "absent.spice"), "--sizing", sized]) == 1
    assert "wiring:" in capsys.readouterr().err


def test_netlist_without_sum_fails(tmp_path, capsys, sized):
    path = edited(tmp_path, lambda text: text.replace("SUM", "SIG"))
    with pytest.raises(WiringError, match="no net SUM"):
        wiring.wiring(path, unit=UNIT)
    assert wiring.main([str(HAND), "--sum", "VREF", "--sizing", sized]) == 1
    assert "no net VREF" in capsys.readouterr().err


def test_netlist_without_out_fails(tmp_path):
    with pytest.raises(WiringError, match="no net OUT"):
        wiring.wiring(edited(tmp_path, lambda text: text.replace("OUT", "OUTX")), unit=UNIT)


def test_no_unit_on_sum_fails(tmp_path):
    path = edited(tmp_path, lambda text: re.sub(r"^X[0-3] .*\n", "", text, flags=re.M))
    with pytest.raises(WiringError, match="no cap_cmim has its top plate on SUM"):
        wiring.wiring(path, unit=UNIT)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X3 SUM refdrv", "X3 refdrv SUM"),  "X3 has SUM on its bottom plate"),
    (lambda text: text.replace("X3 SUM refdrv", "X3 SUM SUM__p1"), "X3 has both plates on SUM"),
])
def test_misconnected_unit_fails(tmp_path, change, message):
    with pytest.raises(WiringError, match=message):
        wiring.wiring(edited(tmp_path, change), unit=UNIT)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_unit_just_inside_and_past_the_tolerance(ratio, passes):
    unit = (9.075 / ratio, 9.075)
    if passes:
        assert wiring.wiring(HAND, unit=unit)["nets"]["OUT"]["units"] == 2
    else:
        with pytest.raises(WiringError, match="not the sized unit"):
            wiring.wiring(HAND, unit=unit)


def test_command_line_exit_codes(tmp_path, capsys, sized):
    assert wiring.main([str(HAND), "--sizing", sized]) == 0
    garbled = edited(tmp_path, lambda text: text.replace("7.5e-16", "seven"))
    assert wiring.main([str(garbled), "--sizing", sized]) == 1
    assert "line 14" in capsys.readouterr().err
    assert wiring.main([str(HAND), "--sizing", str(tmp_path / "none.yaml")]) == 1


# ------------------------------------------------------------------------------
# One overlap drawn and extracted by Magic
# ------------------------------------------------------------------------------
# TopMetal1 SUM plate (30, -20)-(90, 40) over the Metal5 OUT plate
# (40, -10)-(100, 50): 50 x 50 um of overlap, 106.77 fF of plate term. A
# cap_cmim unit 30 um to the left carries SUM's top plate, and its bottom
# plate is b1, so OUT sees SUM only through the overlap and its edges.

OVERLAP_UM2 = 50.0 * 50.0

OVERLAP_TCL = """\
drc off
proc rect {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}
proc name {text layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    label $text c $layer
}
set unit [magic::gencell_makecell sg13g2::cap_cmim w 9.075 l 9.075 nx 1 ny 1 bconnect 1 tconnect 1 doports 0]
cellname create overlap
load overlap
box values 0 0 0 0
getcell $unit child 0 0 parent 0um 0um
rect m6 3 -1 31 1
rect m6 30 -20 90 40
rect m5 40 -10 100 50
rect m5 -30 -2 -4 2
name SUM m6 80 30 82 32
name OUT m5 96 46 98 48
name b1 m5 -30 -2 -28 0
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice extresist off
ext2spice -o overlap.spice
quit -noprompt
"""


def test_kit_plate_capacitance_is_the_one_used():
    text = (MAGIC / "ihp-sg13g2-extract.tech").read_text()
    first = re.search(r"^\s*defaultoverlap\s+allm6\s+metal6\s+allm5\s+metal5\s+(\S+)", text, re.M)
    assert float(first[1]) == M6_OVER_M5_AF_UM2


def test_magic_overlap_matches_the_plate_capacitance(tmp_path):
    assert shutil.which("magic"), "magic is not on the PATH"
    (tmp_path / "overlap.tcl").write_text(OVERLAP_TCL)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC / "ihp-sg13g2.magicrc"),
                          "overlap.tcl"], cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    result = wiring.wiring(tmp_path / "overlap.spice", unit=UNIT)
    assert result["nets"]["b1"]["units"] == 1
    assert result["nets"]["OUT"]["units"] == 0
    assert_close_not_halved(result["nets"]["OUT"]["wiring_ff"], OVERLAP_UM2 * M6_OVER_M5_AF_UM2 * 1e-3, 0.20)


# ------------------------------------------------------------------------------
# Cells with no unit on SUM
# ------------------------------------------------------------------------------

SWITCHES = CASES / "switches.spice"


def test_cell_without_plates_needs_the_flag():
    with pytest.raises(WiringError, match="no cap_cmim has its top plate on SUM"):
        wiring.wiring(SWITCHES, unit=UNIT)
    result = wiring.wiring(SWITCHES, unit=UNIT, plates=False)
    assert result["out_beyond_ff"] == pytest.approx(0.002, rel=1e-9)


def test_joined_net_adds_to_sum_to_out():
    result = wiring.wiring(SWITCHES, unit=UNIT, plates=False, joined=["r0"])
    assert result["out_beyond_ff"] == pytest.approx(0.002 + 1.5, rel=1e-9)
    assert result["others_wiring_ff"] == pytest.approx(4.4 + 0.35, rel=1e-9)
    assert list(result["nets"])[:3] == ["OUT", "VSS", "r0"]


@pytest.mark.parametrize("joined, message", [(["r9"], "no net r9"), (["SUM"], "cannot be joined"),
                                             (["OUT"], "cannot be joined")])
def test_bad_joined_net_fails(joined, message):
    with pytest.raises(WiringError, match=message):
        wiring.wiring(SWITCHES, unit=UNIT, plates=False, joined=joined)


def test_joined_total_is_printed(capsys, sized):
    assert wiring.main([str(SWITCHES), "--sizing", sized, "--no-plates", "--joined", "r0"]) == 0
    line = [line for line in capsys.readouterr().out.splitlines() if line.startswith("SUM to OUT and r0")][0]
    assert float(re.search(r"(-?\d+\.\d+) fF$", line)[1]) == pytest.approx(1.502, abs=1e-4)
