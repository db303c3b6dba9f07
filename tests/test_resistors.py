# ==============================================================================
# test_resistors.py   Drawn rppd values against the sizer's
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import ROOT, agrees, assert_close_not_halved
from erdis import resistors
from erdis import size as sizer
from erdis.resistors import ResistorError

CASES  = ROOT / "tests" / "cases" / "resistors"
CHAIN  = CASES / "chain.spice"
SIZING = CASES / "sizing.yaml"
BUILD  = ROOT / "build"
PDK    = Path("/opt/pdk")

# Fixture table and geometry of chain.spice
R_SQUARE = 250.0
R_END    = 80.0
RA_WIRE  = 0.5
RB_L     = 14.155
RB_W     = 1.0


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", str(PDK))


def edited(tmp_path, change, name="chain.spice"):
    path = tmp_path / name
    path.write_text(change(CHAIN.read_text()))
    return path


def resized(tmp_path, change, name="sizing.yaml"):
    data = yaml.safe_load(SIZING.read_text())
    change(data)
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def record(data, name, part="chain"):
    return next(entry for entry in data["parts"][part]["resistors"] if entry["name"] == name)


def run(netlist=CHAIN, sizing=SIZING, part="chain", tables=CASES, tolerance=resistors.TOLERANCE):
    return resistors.check(netlist, sizing, part, tables, tolerance)


def sized_length(drawn, error, width):
    """Sizer length whose value the drawn one misses by error."""
    return (drawn / (1 + error) - R_END) * width / R_SQUARE


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def test_meander_sums_its_segments_and_wires():
    rows = run()["rows"]
    assert rows["ra"]["segments"] == 3 and rows["ra"]["wires"] == 1
    assert rows["ra"]["drawn_ohm"] == pytest.approx(3 * (R_SQUARE * 200 / 0.5 + R_END) + RA_WIRE, rel=1e-12)
    assert rows["ra"]["sized_ohm"] == pytest.approx(R_SQUARE * 600 / 0.5 + R_END, rel=1e-12)
    assert rows["ra"]["drawn_squares"] == pytest.approx(1200, rel=1e-12)


def test_each_segment_carries_its_ends():
    # Three segments carry two ends more than the sizer's one resistor.
    row = run()["rows"]["ra"]
    assert row["drawn_ohm"] - row["sized_ohm"] == pytest.approx(2 * R_END + RA_WIRE, rel=1e-9)


def test_longer_segment_moves_two_squares(tmp_path):
    # A poly bend drawn outside the kit generator extracts as a segment 2 w longer.
    base = run()["rows"]["ra"]["drawn_ohm"]
    path = edited(tmp_path, lambda text: text.replace("X0 IN__p0 m1 VSS rppd l=200u", "X0 IN__p0 m1 VSS rppd l=201u"))
    longer = run(path)["rows"]["ra"]["drawn_ohm"]
    assert agrees(longer - base, R_SQUARE * 2 * 0.5 / 0.5, 0.001)


@pytest.mark.parametrize("bends", [1, 3])
def test_bend_count_moves_by_the_kit_formula(tmp_path, bends):
    base = run()["rows"]["rb"]["drawn_ohm"]
    path = edited(tmp_path, lambda text: text.replace("w=1u b=2", f"w=1u b={bends}"))
    moved = run(path)["rows"]["rb"]["drawn_ohm"]
    step = RB_L + 2 / 1.85 * (RB_W + 0.006) + 0.18
    assert agrees(moved - base, (bends - 2) * R_SQUARE * step / RB_W, 0.001)


def test_bent_segment_matches_its_sized_length():
    row = run()["rows"]["rb"]
    assert row["drawn_squares"] == pytest.approx(45.0, abs=1e-3)


def test_kit_bend_terms_are_the_modelled_ones():
    text = (PDK / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib").read_text()
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)[1]
    flat = re.sub(r"\s+", "", body.replace("\n+", " "))
    for term in ("kappa=1.85", "weff=w+0.006e-6", "leff=(b+1)*l+(2/kappa*weff+ps)*b", "ps=0.18e-6"):
        assert term in flat, term
    assert (resistors.KAPPA, resistors.WIDTH_GROWTH, resistors.BEND_SPACING) == (1.85, 0.006, 0.18)


def test_formula_is_the_sizer_one():
    library = sizer.Library(BUILD)
    passives = resistors.load_table(BUILD)
    for width, length in ((0.5, 627.86), (1.0, 18.92), (2.0, 3.0)):
        assert resistors.rppd_ohms(passives, width, length) == pytest.approx(
            library.resistance("tt", width, length), rel=1e-12)


# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, passes", [(0.019, True), (-0.019, True), (0.021, False), (-0.021, False),
                                           (0.03, False), (-0.03, False)])
def test_tolerance_either_side(tmp_path, capsys, error, passes):
    drawn = run()["rows"]["ra"]["drawn_ohm"]
    path = resized(tmp_path, lambda data: record(data, "ra").update(l=sized_length(drawn, error, 0.5)))
    row = run(sizing=path)["rows"]["ra"]
    assert row["error"] == pytest.approx(error, abs=1e-9)
    assert row["passes"] is passes

    code = resistors.main([str(CHAIN), "--sizing", str(path), "--part", "chain", "--tables", str(CASES)])
    out = capsys.readouterr().out
    assert code == (0 if passes else 1)
    if not passes:
        assert f"ra is drawn {100 * abs(error):.3f} % {'above' if error > 0 else 'below'}" in out


@pytest.mark.parametrize("tolerance, error, passes", [(1.5, 0.019, False), (1.5, -0.019, False),
                                                      (3.5, 0.03, True), (3.5, -0.03, True)])
def test_tolerance_option(tmp_path, tolerance, error, passes):
    drawn = run()["rows"]["ra"]["drawn_ohm"]
    path = resized(tmp_path, lambda data: record(data, "ra").update(l=sized_length(drawn, error, 0.5)))
    code = resistors.main([str(CHAIN), "--sizing", str(path), "--part", "chain", "--tables", str(CASES),
                           "--tolerance", str(tolerance)])
    assert code == (0 if passes else 1)


@pytest.mark.parametrize("tolerance", [0, -2, float("nan")])
def test_tolerance_must_be_positive(tolerance):
    with pytest.raises(ResistorError, match="positive percentage"):
        run(tolerance=tolerance)


def test_worst_either_order(tmp_path):
    drawn = {name: row["drawn_ohm"] for name, row in run()["rows"].items()}
    widths = {"ra": 0.5, "rb": RB_W}
    for errors, worst in (({"ra": 0.015, "rb": -0.018}, "rb"), ({"ra": -0.018, "rb": 0.015}, "ra")):
        def change(data):
            for name, error in errors.items():
                record(data, name).update(l=sized_length(drawn[name], error, widths[name]))
        result = run(sizing=resized(tmp_path, change))
        assert result["worst"] == worst
        assert not result["failed"]


def test_both_failures_are_listed(tmp_path):
    drawn = {name: row["drawn_ohm"] for name, row in run()["rows"].items()}

    def change(data):
        record(data, "ra").update(l=sized_length(drawn["ra"], 0.03, 0.5))
        record(data, "rb").update(l=sized_length(drawn["rb"], -0.03, RB_W))
    assert run(sizing=resized(tmp_path, change))["failed"] == ["ra", "rb"]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    code = resistors.main([str(tmp_path / "absent.spice"), "--sizing", str(SIZING), "--part", "chain",
                           "--tables", str(CASES)])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().err


GARBLED = {
    "empty width":     ("X2 m3 mid VSS rppd l=200u w=0.5u", "X2 m3 mid VSS rppd l=200u w="),
    "bad number":      ("X2 m3 mid VSS rppd l=200u", "X2 m3 mid VSS rppd l=2x0u"),
    "no width":        ("X2 m3 mid VSS rppd l=200u w=0.5u", "X2 m3 mid VSS rppd l=200u"),
    "negative length": ("X2 m3 mid VSS rppd l=200u", "X2 m3 mid VSS rppd l=-200u"),
    "two nodes":       ("X2 m3 mid VSS rppd", "X2 m3 mid rppd"),
    "half bend":       ("w=1u b=2", "w=1u b=1.5"),
    "stray word":      ("X2 m3 mid VSS rppd l=200u w=0.5u", "X2 m3 mid VSS rppd l=200u w=0.5u 3"),
    "double equals":   ("X2 m3 mid VSS rppd l=200u", "X2 m3 mid VSS rppd l==200u"),
    "wire value":      ("Rw1 m2 m3 0.5", "Rw1 m2 m3 half"),
    "other element":   ("Rw1 m2 m3 0.5", "Rw1 m2 m3 0.5\nD0 m2 VSS diode"),
    "orphan line":     ("* chain", "+ w=1u\n* chain"),
    "after ends":      (".ends chain", ".ends chain\nX9 a b VSS rppd l=1u w=1u"),
    "second cell":     (".ends chain", ".ends chain\n.subckt other a b\n.ends other"),
    "no ends":         (".ends chain", ""),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netlist_fails(tmp_path, capsys, case):
    old, new = GARBLED[case]
    path = edited(tmp_path, lambda text: text.replace(old, new, 1))
    assert path.read_text() != CHAIN.read_text()
    with pytest.raises(ResistorError, match=str(path)):
        run(path)
    assert resistors.main([str(path), "--sizing", str(SIZING), "--part", "chain", "--tables", str(CASES)]) == 1
    assert capsys.readouterr().err.startswith("resistors: ")


BROKEN = {
    "open":        ("X1 m1 m2 VSS rppd\n+ l=0.2m w=0.5u\n", "", r"ra .*no chain.*at m1, which is open"),
    "branch":      ("Rw1 m2 m3 0.5", "Rw1 m2 m3 0.5\nX9 m2 tap VSS rppd l=5u w=0.5u",
                    r"ra .*at m2, which branches to 3"),
    "gate":        ("X4 OUT mid VSS", "X4 OUT m3 VSS", r"ra .*at m3, which touches 1 device terminal$"),
    "parallel":    ("X3 mid OUT", "X9 mid OUT VSS rppd l=45u w=1u\nX3 mid OUT",
                    r"rb .*2 paths join the nets, from X9, X3"),
    "wire only":   ("X3 mid OUT VSS rppd l=14.155u w=1u b=2", "Rw9 mid OUT 2", r"rb .*only wire"),
    "absent":      ("X3 mid OUT VSS rppd l=14.155u w=1u b=2", "", r"rb .*no chain.*end at IN__p0$"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_chain_fails(tmp_path, case):
    old, new, message = BROKEN[case]
    path = edited(tmp_path, lambda text: text.replace(old, new, 1))
    assert path.read_text() != CHAIN.read_text()
    with pytest.raises(ResistorError, match=message):
        run(path)


def test_resistor_absent_from_netlist_fails(tmp_path):
    extra = {"name": "rc", "model": "rppd", "p": "IN", "n": "OUT", "b": "VSS", "w": 0.5, "l": 100.0}
    path = resized(tmp_path, lambda data: data["parts"]["chain"]["resistors"].append(extra))
    with pytest.raises(ResistorError, match=r"rc \(IN to OUT\): no chain .*at mid"):
        run(sizing=path)


def test_resistor_on_a_net_not_drawn_fails(tmp_path):
    extra = {"name": "rc", "model": "rppd", "p": "tap", "n": "OUT", "b": "VSS", "w": 0.5, "l": 100.0}
    path = resized(tmp_path, lambda data: data["parts"]["chain"]["resistors"].append(extra))
    with pytest.raises(ResistorError, match="rc .*no net tap"):
        run(sizing=path)


def test_resistors_on_the_same_nets_fail(tmp_path):
    extra = {"name": "rc", "model": "rppd", "p": "mid", "n": "IN", "b": "VSS", "w": 0.5, "l": 100.0}
    path = resized(tmp_path, lambda data: data["parts"]["chain"]["resistors"].append(extra))
    with pytest.raises(ResistorError, match="ra and rc join the same nets"):
        run(sizing=path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ResistorError, match="passives.csv"):
        run(tables=tmp_path)


def test_other_cell_fails():
    with pytest.raises(ResistorError, match="holds cell single, not chain"):
        run(CASES / "single.spice")


def test_unknown_part_fails():
    with pytest.raises(ResistorError, match="no part nowhere"):
        run(part="nowhere")


def test_part_without_resistors_fails():
    with pytest.raises(ResistorError, match="bare has no rppd"):
        run(part="bare")


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(ResistorError, match="cannot read sizing"):
        run(sizing=tmp_path / "sizing.yaml")


# ------------------------------------------------------------------------------
# Netlist details
# ------------------------------------------------------------------------------

def test_top_cell_is_a_part():
    result = run(CASES / "single.spice", part="single")
    assert result["rows"]["rs"]["drawn_ohm"] == pytest.approx(R_SQUARE * 20 + R_END, rel=1e-12)


def test_segment_on_no_resistor_is_listed(tmp_path, capsys):
    path = edited(tmp_path, lambda text: text.replace(".ends chain", "X9 OUT VSS VSS rppd l=5u w=0.5u\n.ends chain"))
    assert run(path)["loose"] == ["X9"]
    assert resistors.main([str(path), "--sizing", str(SIZING), "--part", "chain", "--tables", str(CASES)]) == 0
    assert "segments on no resistor of the part: X9" in capsys.readouterr().out


def test_parallel_multiplier_divides(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("w=1u b=2", "w=1u b=2 m=2"))
    assert run(path)["rows"]["rb"]["drawn_ohm"] == pytest.approx(run()["rows"]["rb"]["drawn_ohm"] / 2, rel=1e-12)


def test_printed_rows(capsys):
    assert resistors.main([str(CHAIN), "--sizing", str(SIZING), "--part", "chain", "--tables", str(CASES)]) == 0
    out = capsys.readouterr().out
    rows = {line.split()[0]: line.split() for line in out.splitlines() if line.split()[:1] in (["ra"], ["rb"])}
    assert rows["ra"][1:4] == ["IN", "mid", "3"]
    assert float(rows["ra"][7]) == pytest.approx(3 * (R_SQUARE * 400 + R_END) + RA_WIRE, abs=0.05)
    assert rows["rb"][-1] == "pass"


def test_module_runs_as_a_command():
    done = subprocess.run([sys.executable, "-m", "erdis.resistors", str(CHAIN), "--sizing", str(SIZING),
                           "--part", "chain", "--tables", str(CASES)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "every rppd resistor is within 2 %" in done.stdout


# ------------------------------------------------------------------------------
# Hand check against the kit's sheet resistance
# ------------------------------------------------------------------------------

def test_sheet_resistance_of_the_kit():
    assert resistors.sheet_resistance("tt") == 260.0
    assert resistors.sheet_resistance("ss_hot") == 286.0
    assert resistors.sheet_resistance("ff_cold") == 234.0


def test_kit_without_the_sheet_fails(tmp_path):
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rhigh = 1360\n.ENDL res_typ\n")
    with pytest.raises(ResistorError, match="no plain positive rsh_rppd"):
        resistors.sheet_resistance(folder=tmp_path)
    with pytest.raises(ResistorError, match="cannot read"):
        resistors.sheet_resistance(folder=tmp_path / "absent")


def test_chain_by_hand_from_the_kit_sheet():
    # R = rsh * L / W over the sized 600 um by 0.5 um, ends left out
    drawn = run(tables=BUILD)["rows"]["ra"]["drawn_ohm"]
    sheet = resistors.sheet_resistance("tt")
    width, length = 0.5, 600.0
    assert_close_not_halved(drawn, sheet * length / width, 0.05)
    assert not agrees(drawn, sheet * width / length, 0.05)


# ------------------------------------------------------------------------------
# Kit model value
# ------------------------------------------------------------------------------

MODEL_DECK = """\
* rppd segments at tt
.lib {models}/cornerRES.lib res_typ
{lines}
.control
op
{prints}
.endc
.end
"""
SEGMENTS = [(0.5, 28.54), (0.5, 121.13), (1.0, 40.0), (2.0, 5.0)]


def test_kit_formula_is_the_model_in_ngspice(tmp_path):
    models = PDK / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = "\n".join(f"V{k} n{k} 0 1\nX{k} n{k} 0 0 rppd w={w}u l={l}u" for k, (w, l) in enumerate(SEGMENTS))
    prints = "\n".join(f"print 1/abs(i(V{k}))" for k in range(len(SEGMENTS)))
    deck = tmp_path / "segments.sp"
    deck.write_text(MODEL_DECK.format(models=models, lines=lines, prints=prints))
    (tmp_path / ".spiceinit").write_text((models.parent / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "PDK": "ihp-sg13g2"})
    values = [float(value) for value in re.findall(r"1/abs\(i\(v\d+\)\) = (\S+)", result.stdout)]
    assert len(values) == len(SEGMENTS), result.stdout + result.stderr
    sheet = resistors.sheet_resistance("tt")
    for (width, length), simulated in zip(SEGMENTS, values):
        assert_close_not_halved(resistors.kit_resistance(sheet, width, length), simulated, 0.001)


def test_model_constants_are_the_kit_subcircuit():
    text = (PDK / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib").read_text()
    body = text[text.index(".subckt rppd"):text.index(".ends rppd")]
    assert re.search(r"weff=w\+0\.006e-6", body)
    assert re.search(r"^\+xw=0\.006\s", body, re.MULTILINE)
    assert re.search(r"rzspec=35e-6", body) and re.search(r"rz=rzspec/w", body)
    assert resistors.MODEL_GROWTH == pytest.approx(0.012) and resistors.END_OHM_UM == 35.0


@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_model_value_just_past_its_tolerance_fails(tmp_path, share, passes):
    # Sized so that the kit model of the drawn 20 um segment misses it by share.
    sheet = resistors.sheet_resistance("tt")
    model = resistors.kit_resistance(sheet, 1.0, 20.0)

    def change(data):
        entry = data["resistors"][0]
        entry["l"] = (model / (1 + share) - R_END) * entry["w"] / R_SQUARE

    sizing = resized(tmp_path, change)
    result = resistors.check(CASES / "single.spice", sizing, "single", CASES, tolerance=50, model_tolerance=2)
    row = next(iter(result["rows"].values()))
    assert row["model_error"] == pytest.approx(share, abs=1e-6)
    assert bool(result["failed"]) != passes


def test_model_value_is_printed_but_not_held_without_its_tolerance():
    result = run()
    assert result["model_tolerance"] is None
    for row in result["rows"].values():
        assert "model_ohm" in row
    assert "not held to a tolerance" in resistors.report(result)


# ------------------------------------------------------------------------------
# Analog ground shift
# ------------------------------------------------------------------------------
# agnd.spice holds the divider halves (40 squares each) and the filter
# resistor (100 squares), all 1 um wide. The case tables put ss_hot 12 % above
# tt and ff_cold 8 % below.

AGND       = CASES / "agnd.spice"
KIT_SHEET  = 260.0          # rsh_rppd of the kit at tt
CASE_TABLE = {"tt": (250.0, 80.0), "ss_hot": (280.0, 90.0), "ff_cold": (230.0, 70.0)}
HALF_L     = 40.0
FILTER_L   = 100.0


def hand_divider_ohm(corner, table=CASE_TABLE):
    """Filter plus the halves in parallel: the kit value at tt times the table's spread."""
    def drawn(length):
        model = KIT_SHEET * length / (1.0 + 0.012) + 2 * 35.0 / 1.0
        square, end = table[corner]
        return model * (square * length + end) / (table["tt"][0] * length + table["tt"][1])
    return drawn(FILTER_L) + drawn(HALF_L) / 2


def sized_divider_ohm():
    square, end = CASE_TABLE["tt"]
    return square * FILTER_L + end + (square * HALF_L + end) / 2


def shifted(tmp_path, shift_mv, corner="ss_hot", table=CASE_TABLE):
    """A sizing whose shift figure puts the drawn shift at shift_mv at corner."""
    figure = shift_mv * sized_divider_ohm() / hand_divider_ohm(corner, table)
    return resized(tmp_path, lambda data: data["predicted"]["agnd_shift_mv"].update(value=figure))


def swapped_tables(tmp_path):
    """The case tables with ss_hot and ff_cold exchanged."""
    tables = tmp_path / "tables"
    for corner, source in (("tt", "tt"), ("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        (tables / "gmid" / corner).mkdir(parents=True)
        text = (CASES / "gmid" / source / "passives.csv").read_text()
        (tables / "gmid" / corner / "passives.csv").write_text(text)
    return tables


def test_agnd_divider_against_a_hand_sum():
    # ss_hot: 25761.7 * 28090 / 25080 + 10346.7 * 11290 / 10080 / 2 = 34648 ohm
    ground = resistors.check(AGND, SIZING, "agnd", CASES)["ground"]
    assert ground["sized_ohm"] == pytest.approx(30120.0, rel=1e-12)
    assert hand_divider_ohm("ss_hot") == pytest.approx(34648, rel=1e-4)
    for corner in resistors.SHIFT_CORNERS:
        assert ground["drawn_ohm"][corner] == pytest.approx(hand_divider_ohm(corner), rel=1e-9), corner
    assert ground["current_a"] == pytest.approx(1e-3 / 30120.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("shift_mv, passes", [(4.9, True), (5.1, False)])
def test_agnd_shift_just_past_its_limit(tmp_path, capsys, shift_mv, passes):
    sizing_path = shifted(tmp_path, shift_mv)
    result = resistors.check(AGND, sizing_path, "agnd", CASES)
    assert result["ground"]["worst"] == "ss_hot"
    assert result["ground"]["worst_mv"] == pytest.approx(shift_mv, rel=1e-9)
    assert ("AGND" in result["failed"]) is not passes
    assert not [name for name in result["failed"] if name != "AGND"]

    code = resistors.main([str(AGND), "--sizing", str(sizing_path), "--part", "agnd", "--tables", str(CASES)])
    out = capsys.readouterr().out
    assert code == (0 if passes else 1)
    assert f"AGND shift {shift_mv:.3f} mV at ss_hot" in out
    assert out.rstrip().endswith("pass" if passes else "FAIL")


@pytest.mark.parametrize("order", ["ss_hot greatest", "ff_cold greatest"])
def test_agnd_worst_corner_either_order(tmp_path, order):
    if order == "ss_hot greatest":
        tables, table, worst = CASES, CASE_TABLE, "ss_hot"
    else:
        tables = swapped_tables(tmp_path)
        table = {**CASE_TABLE, "ss_hot": CASE_TABLE["ff_cold"], "ff_cold": CASE_TABLE["ss_hot"]}
        worst = "ff_cold"
    result = resistors.check(AGND, shifted(tmp_path, 5.1, worst, table), "agnd", tables)
    assert result["ground"]["worst"] == worst
    assert result["ground"]["worst_mv"] == pytest.approx(5.1, rel=1e-9)
    assert result["failed"] == ["AGND"]


def test_agnd_without_the_shift_figure_fails(tmp_path):
    path = resized(tmp_path, lambda data: data.pop("predicted"))
    with pytest.raises(ResistorError, match="no agnd_shift_mv"):
        resistors.check(AGND, path, "agnd", CASES)


def test_agnd_without_a_corner_table_fails(tmp_path):
    tables = swapped_tables(tmp_path)
    (tables / "gmid" / "ff_cold" / "passives.csv").unlink()
    with pytest.raises(ResistorError, match="passives.csv"):
        resistors.check(AGND, SIZING, "agnd", tables)


def test_agnd_with_one_divider_half_fails(tmp_path):
    def change(data):
        data["parts"]["agnd"]["resistors"] = [entry for entry in data["parts"]["agnd"]["resistors"]
                                              if entry["name"] != "rbottom"]
    with pytest.raises(ResistorError, match="1 resistors reach the divider node mid, not 2"):
        resistors.check(AGND, resized(tmp_path, change), "agnd", CASES)
