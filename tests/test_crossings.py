# ==============================================================================
# test_crossings.py   Crossing study: corners, worst corner, marks and inputs
# ==============================================================================

import csv
import os
import shutil
import subprocess
import textwrap
from pathlib import Path

import pytest

from conftest import ROOT
from erdis import crossings, kit
from erdis.crossings import CrossingError, Row

PDK = Path("/opt/pdk")

MOS = """* MOS corners
.LIB mos_tt
.lib sg13g2_moslv_mod.lib mos_inner
.ENDL mos_tt
.LIB mos_ss
.ENDL mos_ss
.LIB mos_ff
.ENDL mos_ff
"""
RES = ".LIB res_typ\n.ENDL res_typ\n.LIB res_bcs\n.ENDL res_bcs\n.LIB res_wcs\n.ENDL res_wcs\n"
CAP = ".LIB cap_typ\n.ENDL cap_typ\n.LIB cap_bcs\n.ENDL cap_bcs\n.LIB cap_wcs\n.ENDL cap_wcs\n"

CURRENT = Row("ota_current", "supply.ota_current_ua", "uA", maximum=150)
MARGIN  = Row("clock_dummy_margin", "clocks.dummy_margin_ns", "ns", minimum=20)
BAND    = Row("sensitivity", "transfer.gain_error_pct", "%", minimum=-3, maximum=3)
WINDOW  = Row("clock_nonoverlap", "clocks.nonoverlap_ns", "ns", minimum=30, maximum=500)


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "cornerMOSlv.lib").write_text(MOS)
    (folder / "cornerRES.lib").write_text(RES)
    (folder / "cornerCAP.lib").write_text(CAP)
    return folder


def corner(process="tt", res="typ", cap="typ"):
    return {"process": process, "vdd": 1.2, "temp": 27, "res": res, "cap": cap}


def line(row, signoff=(1, 1, 1), crossing=(1, 1, 1, 1)):
    return crossings.Line(row, dict(zip(crossings.CORNERS, (*signoff, *crossing))))


# ------------------------------------------------------------------------------
# Kit sections
# ------------------------------------------------------------------------------

def test_sections_are_headers_only(models):
    assert crossings.sections(models / "cornerMOSlv.lib") == {"mos_tt", "mos_ss", "mos_ff"}


def test_kit_corners_pass(models):
    crossings.check_corners({"ss_bcs": corner("ss", "bcs", "bcs"), "ff_wcs": corner("ff", "wcs", "wcs")}, models)


def test_unknown_process_refused_by_name(models):
    with pytest.raises(CrossingError, match=r"corner odd: cornerMOSlv.lib has no section mos_nokit"):
        crossings.check_corners({"tt": corner(), "odd": corner("nokit")}, models)


def test_unknown_passive_refused_by_name(models):
    with pytest.raises(CrossingError, match=r"corner odd: cornerCAP.lib has no section cap_nokit"):
        crossings.check_corners({"odd": corner(cap="nokit")}, models)


def test_missing_kit_library_fails(models):
    (models / "cornerRES.lib").unlink()
    with pytest.raises(CrossingError, match="cornerRES.lib"):
        crossings.check_corners({"tt": corner()}, models)


def test_project_corners_are_the_study_corners_and_in_the_kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", str(PDK))
    corners, _ = crossings.read_config(crossings.CONFIG, ROOT)
    assert sorted(corners) == sorted(crossings.CORNERS)
    crossings.check_corners(corners, kit.model_dir())


# ------------------------------------------------------------------------------
# Configuration through its includes
# ------------------------------------------------------------------------------

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(textwrap.dedent(text))


def test_nested_includes_give_every_corner_and_row(tmp_path):
    write(tmp_path / "signoff/a.limits.toml", """
        [[corner]]
        name = "tt"
        process = "tt"
        [[spec]]
        name = "ota_current"
        figure = "supply.ota_current_ua"
        max = 150
        unit = "uA"
        """)
    write(tmp_path / "signoff/a.toml", """
        include = "signoff/a.limits.toml"
        [[corner]]
        name = "ff_hot_low"
        process = "ff"
        """)
    write(tmp_path / "signoff/b.toml", """
        include = "signoff/a.toml"
        [[corner]]
        name = "ss_cold"
        process = "ss"
        """)
    corners, rows = crossings.read_config("signoff/b.toml", tmp_path)
    assert list(corners) == ["tt", "ff_hot_low", "ss_cold"]
    assert [row["name"] for row in rows] == ["ota_current"]


def test_include_of_itself_fails(tmp_path):
    write(tmp_path / "signoff/a.toml", 'include = "signoff/b.toml"\n')
    write(tmp_path / "signoff/b.toml", 'include = "signoff/a.toml"\n')
    with pytest.raises(CrossingError, match="includes itself"):
        crossings.read_config("signoff/a.toml", tmp_path)


def test_corner_changed_by_a_later_file_fails(tmp_path):
    write(tmp_path / "signoff/a.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\n')
    write(tmp_path / "signoff/b.toml", 'include = "signoff/a.toml"\n[[corner]]\nname = "tt"\nprocess = "ff"\n')
    with pytest.raises(CrossingError, match="corner tt sets process again"):
        crossings.read_config("signoff/b.toml", tmp_path)


def test_file_included_twice_gives_its_rows_once(tmp_path):
    write(tmp_path / "signoff/a.toml", '[[spec]]\nname = "noise"\nfigure = "noise.input_ff"\nmax = 1.0\n')
    write(tmp_path / "signoff/b.toml", 'include = "signoff/a.toml"\n')
    write(tmp_path / "signoff/c.toml", 'include = ["signoff/a.toml", "signoff/b.toml"]\n')
    _, rows = crossings.read_config("signoff/c.toml", tmp_path)
    assert [row["name"] for row in rows] == ["noise"]

def test_rows_of_other_benches_are_left_out():
    rows = crossings.study_rows([
        {"name": "ota_current", "figure": "supply.ota_current_ua", "max": 150, "unit": "uA"},
        {"name": "offset_3sigma", "figure": "offset.input_ff", "min": -150, "unit": "fF", "stretch": True},
        {"name": "area", "figure": "integrator.area_um2", "max": 80000, "unit": "um2"},
    ])
    assert [row.name for row in rows] == ["ota_current"]


def test_row_in_unknown_unit_fails():
    with pytest.raises(CrossingError, match="ota_current: unknown unit 'A'"):
        crossings.study_rows([{"name": "ota_current", "figure": "supply.ota_current_ua", "max": 150, "unit": "A"}])


# ------------------------------------------------------------------------------
# Worst sign-off corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ((80, 120, 90), (120, "ss_hot")),
    ((120, 80, 90), (120, "tt")),
])
def test_worst_of_max_row_is_highest(values, expected):
    assert line(CURRENT, values).worst() == expected


@pytest.mark.parametrize("values, expected", [
    ((90, 40, 60), (40, "ss_hot")),
    ((40, 90, 60), (40, "tt")),
])
def test_worst_of_min_row_is_lowest(values, expected):
    assert line(MARGIN, values).worst() == expected


@pytest.mark.parametrize("values, expected", [
    ((-2.5, 1.0, 2.0), (-2.5, "tt")),
    ((2.0, 1.0, -2.5), (-2.5, "ff_cold")),
    ((0.5, 2.6, -2.4), (2.6, "ss_hot")),
    ((-2.6, 0.5, 2.4), (-2.6, "tt")),
])
def test_worst_of_two_sided_row_is_nearest_either_limit(values, expected):
    assert line(BAND, values).worst() == expected


def test_worst_of_unequal_window_takes_nearer_limit():
    # 460 ns lies 40 ns from 500 (8 %), 45 ns lies 15 ns from 30 (50 %).
    assert line(WINDOW, (45, 460, 200)).worst() == (460, "ss_hot")
    assert WINDOW.margin(460) == pytest.approx(0.08, rel=1e-9)
    assert WINDOW.margin(45) == pytest.approx(0.5, rel=1e-9)


# ------------------------------------------------------------------------------
# Marks at the crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row, value, mark", [
    (CURRENT, 150.001, "missed"),
    (CURRENT, 149.999, "near"),
    (MARGIN, 19.999, "missed"),
    (MARGIN, 20.001, "near"),
    (BAND, -3.001, "missed"),
    (BAND, 3.001, "missed"),
    (BAND, 2.999, "near"),
    (WINDOW, 29.999, "missed"),
    (WINDOW, 500.001, "missed"),
])
def test_limit_missed_just_past_and_met_just_inside(row, value, mark):
    assert line(row, crossing=(value, 1, 1, 1)).mark("ss_cold") == mark


@pytest.mark.parametrize("row, value, mark", [
    (CURRENT, 135.1, "near"),
    (CURRENT, 134.9, ""),
    (MARGIN, 21.9, "near"),
    (MARGIN, 22.1, ""),
    (BAND, -2.71, "near"),
    (BAND, -2.69, ""),
    (WINDOW, 32.9, "near"),
    (WINDOW, 33.1, ""),
    (WINDOW, 450.1, "near"),
    (WINDOW, 449.9, ""),
])
def test_near_flag_on_both_sides_of_ten_percent(row, value, mark):
    assert line(row, crossing=(1, value, 1, 1)).mark("ff_hot_low") == mark


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def write_values(path, rows, skip=(), extra=()):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(crossings.COLUMNS)
        for row, value in rows:
            for where in crossings.CORNERS:
                if (row.name, where) not in skip:
                    table.writerow([row.name, where, value, row.unit, "schematic"])
        table.writerows(extra)
    return path


def test_values_give_one_line_a_row(tmp_path):
    path = write_values(tmp_path / "values.csv", [(CURRENT, 90), (BAND, -1.5)])
    found = crossings.lines([CURRENT, BAND], *crossings.read_values(path))
    assert [one.row.name for one in found] == ["ota_current", "sensitivity"]
    assert found[1].values["ff_wcs"] == pytest.approx(-1.5, rel=1e-9)


def test_repeated_figure_counts_at_its_worst(tmp_path):
    path = write_values(tmp_path / "values.csv", [(CURRENT, 90)],
                        extra=[["ota_current", "ss_bcs", 140, "uA", "schematic"]])
    found = crossings.lines([CURRENT], *crossings.read_values(path))
    assert found[0].values["ss_bcs"] == pytest.approx(140, rel=1e-9)
    assert found[0].mark("ss_bcs") == "near"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="cannot read .*values.csv"):
        crossings.read_values(tmp_path / "values.csv")


def test_empty_values_file_fails(tmp_path):
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(CrossingError, match="empty"):
        crossings.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("ota_current,tt,90,uA\n", "line 2 has 4 fields"),
    ("ota_current,tt,9O,uA,schematic\n", "line 2: '9O' is not a number"),
    ("ota_current,tt,nan,uA,schematic\n", "line 2: ota_current at tt is nan"),
    ("ota_current,tt,90,A,schematic\n", "line 2: unknown unit 'A'"),
    ("ota_current,tt,90,uA,layout\n", "line 2: .* layout netlist"),
    (",tt,90,uA,schematic\n", "line 2 names no row"),
])
def test_garbled_line_fails_with_its_number(tmp_path, text, message):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + text)
    with pytest.raises(CrossingError, match=message):
        crossings.read_values(tmp_path / "values.csv")


def test_wrong_columns_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,corner,value,unit,netlist\nota_current,tt,90,uA,schematic\n")
    with pytest.raises(CrossingError, match="line 1"):
        crossings.read_values(tmp_path / "values.csv")


def test_missing_corner_fails_by_name(tmp_path):
    path = write_values(tmp_path / "values.csv", [(CURRENT, 90), (BAND, 1)], skip=[("sensitivity", "ss_bcs")])
    with pytest.raises(CrossingError, match="row sensitivity has no value at ss_bcs"):
        crossings.lines([CURRENT, BAND], *crossings.read_values(path))


def test_missing_row_fails_by_name(tmp_path):
    path = write_values(tmp_path / "values.csv", [(CURRENT, 90)])
    with pytest.raises(CrossingError, match="row sensitivity has no value"):
        crossings.lines([CURRENT, BAND], *crossings.read_values(path))


def test_value_at_another_corner_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [(CURRENT, 90)],
                        extra=[["ota_current", "tt vdd=1.0", 90, "uA", "schematic"]])
    with pytest.raises(CrossingError, match="tt vdd=1.0"):
        crossings.lines([CURRENT], *crossings.read_values(path))


def test_unit_other_than_the_rows_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [(Row("ota_current", "supply.ota_current_ua", "mV", maximum=150), 90)])
    with pytest.raises(CrossingError, match="ota_current is in mV"):
        crossings.lines([CURRENT], *crossings.read_values(path))


# ------------------------------------------------------------------------------
# Exit status of signoff sim
# ------------------------------------------------------------------------------

def test_exit_one_is_taken_with_a_miss():
    crossings.judge_exit(1, [line(CURRENT, crossing=(160, 1, 1, 1))], "log")


def test_exit_one_without_a_miss_fails():
    with pytest.raises(CrossingError, match="exited with 1"):
        crossings.judge_exit(1, [line(CURRENT)], "log")


def test_exit_zero_with_a_miss_fails():
    with pytest.raises(CrossingError, match="ota_current"):
        crossings.judge_exit(0, [line(CURRENT, (151, 1, 1))], "log")


def test_stretch_miss_is_no_cause_for_exit_one():
    stretch = Row("sensitivity_absolute", "transfer.gain_error_nominal_pct", "%", -3, 3, stretch=True)
    crossings.judge_exit(0, [line(stretch, (9.7, 1, 1))], "log")
    with pytest.raises(CrossingError, match="exited with 1"):
        crossings.judge_exit(1, [line(stretch, (9.7, 1, 1))], "log")


# ------------------------------------------------------------------------------
# Whole study with a stand-in signoff
# ------------------------------------------------------------------------------
# The stand-in writes values.csv where --out points and exits with STATUS, so
# the study runs here without ngspice.

SIGNOFF = """#!/bin/sh
echo "$@" > "$(dirname "$0")/arguments"
while [ $# -gt 0 ]; do [ "$1" = --out ] && out=$2; shift; done
mkdir -p "$out/spec"
{values}
exit {status}
"""

CONFIG = """
include = "signoff/integrator.toml"
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -20
[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
"""

INCLUDED = """
[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "ss_hot"
process = "ss"
res = "wcs"
cap = "wcs"
[[corner]]
name = "ff_cold"
process = "ff"
res = "bcs"
cap = "bcs"
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 85
[[spec]]
name = "ota_current"
figure = "supply.ota_current_ua"
max = 150
unit = "uA"
"""


@pytest.fixture
def scratch(tmp_path, monkeypatch, models):
    root = tmp_path / "project"
    write(root / "signoff/crossings.toml", CONFIG)
    write(root / "signoff/integrator.toml", INCLUDED)
    for words in (["init", "-q"], ["add", "."],
                  ["-c", "user.name=scratch", "-c", "user.email=scratch@localhost", "commit", "-q", "-m", "scratch"]):
        subprocess.run(["git", *words], cwd=root, check=True)
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    return root


def stand_in(root, status, values):
    lines = "\n".join(f"echo '{text}' >> \"$out/spec/values.csv\"" for text in values)
    script = root.parent / "bin" / "signoff"
    script.write_text(SIGNOFF.format(values=lines, status=status))
    script.chmod(0o755)


def good_values(value=90.0, skip=()):
    return ["row,where,value,unit,netlist"] + [f"ota_current,{where},{value},uA,schematic"
                                               for where in crossings.CORNERS if where not in skip]


def run(root, models, label="check"):
    return crossings.study(label, jobs=2, root=root, models=models)


def test_study_writes_table_with_its_origin(scratch, models):
    stand_in(scratch, 1, good_values()[:-1] + ["ota_current,ff_wcs,151,uA,schematic"])
    path = run(scratch, models)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=scratch,
                            capture_output=True, text=True, check=True).stdout.strip()
    text = path.read_text()
    assert path == scratch / "doc" / "crossings_check.rst"
    assert f"Generated by erdis crossings at commit {commit}. Do not edit." in text
    assert "signoff sim signoff/crossings.toml loop loop_cf8 swing supply clocks settle transfer transfer_cf8 noise" in text
    assert "**151** missed" in text
    assert "90 (tt)" in text
    arguments = (scratch.parent / "bin" / "arguments").read_text().split()
    assert arguments[arguments.index("--corner") + 1] == "tt,ss_hot,ff_cold,ss_cold,ff_hot_low,ss_bcs,ff_wcs"
    assert arguments[arguments.index("-j") + 1] == "2"
    assert arguments[arguments.index("--out") + 1] == "build/crossings/check"
    assert "--schematic" in arguments


def test_study_names_changed_files(scratch, models):
    stand_in(scratch, 0, good_values())
    (scratch / "signoff/integrator.toml").write_text(INCLUDED + "\n")
    assert "Files changed from that commit: signoff/integrator.toml" in run(scratch, models).read_text()


def test_study_fails_on_signoff_error(scratch, models):
    stand_in(scratch, 2, good_values())
    with pytest.raises(CrossingError, match="exited with 2"):
        run(scratch, models)
    assert not (scratch / "doc" / "crossings_check.rst").exists()


def test_study_fails_without_output(scratch, models):
    stand_in(scratch, 0, [])
    with pytest.raises(CrossingError, match="cannot read .*values.csv"):
        run(scratch, models)


def test_study_fails_on_old_output(scratch, models):
    stand_in(scratch, 0, good_values())
    run(scratch, models)
    stand_in(scratch, 0, [])
    with pytest.raises(CrossingError, match="cannot read .*values.csv"):
        run(scratch, models)


def test_study_names_unmeasured_rows(scratch, models):
    stand_in(scratch, 1, good_values())
    script = scratch.parent / "bin" / "signoff"
    reason = "7 of 7 runs gave no value: at tt, ngspice: Error: no such vector"
    script.write_text(script.read_text().replace("exit 1", f"echo 'row ota_current, not measured: {reason}'\nexit 1"))
    with pytest.raises(CrossingError, match=f"measured no value for ota_current: {reason}"):
        run(scratch, models)


def test_study_fails_on_missing_corner(scratch, models):
    stand_in(scratch, 0, good_values(skip=("ff_hot_low",)))
    with pytest.raises(CrossingError, match="no value at ff_hot_low"):
        run(scratch, models)


def test_study_refuses_corner_outside_the_kit(scratch, models):
    stand_in(scratch, 0, good_values())
    (scratch / "signoff/integrator.toml").write_text(INCLUDED.replace('process = "ff"\nvdd = 1.14',
                                                                      'process = "nokit"\nvdd = 1.14'))
    with pytest.raises(CrossingError, match="corner ff_hot_low: cornerMOSlv.lib has no section mos_nokit"):
        run(scratch, models)
    assert not (scratch.parent / "bin" / "arguments").exists()


def test_study_needs_every_study_corner(scratch, models):
    stand_in(scratch, 0, good_values())
    (scratch / "signoff/integrator.toml").write_text(INCLUDED.split('[[corner]]\nname = "ff_hot_low"')[0]
                                                     + INCLUDED.split("vdd = 1.14\ntemp = 85\n")[1])
    with pytest.raises(CrossingError, match="no corner ff_hot_low"):
        run(scratch, models)


def test_study_fails_without_signoff(scratch, models, monkeypatch):
    (scratch.parent / "bin" / "git").symlink_to(shutil.which("git"))
    monkeypatch.setenv("PATH", str(scratch.parent / "bin"))
    with pytest.raises(CrossingError, match="signoff cannot run"):
        run(scratch, models)

