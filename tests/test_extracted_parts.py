# ==============================================================================
# test_extracted_parts.py   Extracted switches cell check, without ngspice
# ==============================================================================

import importlib.util
import os
import re

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("extracted_parts", ROOT / "scripts" / "extracted_parts.py")
parts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(parts)

NAMES = ["error_pct", "error_full_pct", "droop_uv", "leak_switch_pa", "leak_dummy_pa"]
SCHEMATIC = {"error_pct": 0.0266, "error_full_pct": 0.0267, "droop_uv": 59.4,
             "leak_switch_pa": -1.34, "leak_dummy_pa": -0.274}


def drawn_copy(netlist_text):
    """The schematic switches cell as an extractor would write it: renumbered, switches reversed."""
    ports, body = parts.read_cell(netlist_text, "switches", "integrator.spice")
    lines = ["* switches, extracted by Magic", f".subckt switches {' '.join(ports)}"]
    for number, line in enumerate(body):
        name, nodes, model, parameters = parts.device(line)
        if name.lower().startswith("xmsw"):
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            parameters = [*parameters, "ad=1p", "as=2p", "pd=3u", "ps=4u"]
        lines.append(" ".join([f"X{number}", *nodes, model, *parameters]))
    lines += ["Cw0 OUT SUM 2.4e-15", "Rfloat0 net_1 0 1e15", ".ends switches"]
    return "\n".join(lines) + "\n"


def substitute(extracted_text):
    return parts.extracted_netlist(parts.NETLIST.read_text(), extracted_text, parts.DECK.read_text(),
                                   parts.NETLIST, "switches.spice")


# ------------------------------------------------------------------------------
# Gated figures and ratio limits
# ------------------------------------------------------------------------------

def scaled(name, ratio):
    return {**SCHEMATIC, name: SCHEMATIC[name] * ratio}


def test_gated_figures_are_the_required_ones():
    assert parts.GATED == ("droop_uv", "error_pct", "error_full_pct")
    assert set(parts.GATED) <= set(parts.printed(parts.DECK.read_text()))


@pytest.mark.parametrize("name", parts.GATED)
@pytest.mark.parametrize("ratio", [1.099, 0.901, 1.0])
def test_gated_ratio_inside_tolerance_passes(name, ratio):
    assert parts.compare(SCHEMATIC, scaled(name, ratio), NAMES)[1] == []


@pytest.mark.parametrize("name", parts.GATED)
@pytest.mark.parametrize("ratio", [1.101, 0.899, -1.0])
def test_gated_ratio_just_past_tolerance_fails(name, ratio):
    rows, failures = parts.compare(SCHEMATIC, scaled(name, ratio), NAMES)
    assert len(failures) == 1 and failures[0].startswith(name)
    row = next(row for row in rows if row[0] == name)
    assert row[1] is True and row[4] == pytest.approx(ratio)


@pytest.mark.parametrize("name, ratio", [("leak_switch_pa", 0.696), ("leak_dummy_pa", 0.077),
                                         ("leak_switch_pa", 1.101)])
def test_ungated_ratio_past_tolerance_passes(name, ratio):
    rows, failures = parts.compare(SCHEMATIC, scaled(name, ratio), NAMES)
    assert failures == []
    row = next(row for row in rows if row[0] == name)
    assert row[1] is False and row[4] == pytest.approx(ratio)


def test_missing_figure_fails_gated_or_not():
    extracted = {name: value for name, value in SCHEMATIC.items() if name != "leak_dummy_pa"}
    assert parts.compare(SCHEMATIC, extracted, NAMES)[1] == ["leak_dummy_pa is missing from the extracted run"]
    assert parts.compare(SCHEMATIC, SCHEMATIC, ["leak_input_pa"])[1] == [
        "leak_input_pa is missing from the schematic and extracted run"]


def test_gated_figure_missing_from_deck_and_runs_fails():
    runs = {"leak_switch_pa": -1.34}
    rows, failures = parts.compare(runs, runs, ["leak_switch_pa"])
    assert [row[0] for row in rows] == ["leak_switch_pa", *parts.GATED]
    assert len(failures) == 3 and all("missing" in failure for failure in failures)


def test_zero_reference_passes_only_at_zero():
    assert parts.compare({"droop_uv": 0.0}, {"droop_uv": 0.0}, ["droop_uv"], gated=["droop_uv"])[1] == []
    assert len(parts.compare({"droop_uv": 0.0}, {"droop_uv": 1e-9}, ["droop_uv"], gated=["droop_uv"])[1]) == 1


def test_layout_model_column_is_listed_and_not_gated():
    model = {**SCHEMATIC, "error_full_pct": 0.0297, "droop_uv": 1.0}
    rows, failures = parts.compare(SCHEMATIC, scaled("error_full_pct", 1.05), NAMES, {"error_full_pct": 0.0297})
    assert failures == []
    row = next(row for row in rows if row[0] == "error_full_pct")
    assert row[5] == 0.0297 and row[6] == pytest.approx(0.0267 * 1.05 / 0.0297)
    assert next(row for row in rows if row[0] == "droop_uv")[5:] == (None, None)
    assert parts.compare(SCHEMATIC, SCHEMATIC, NAMES, model)[1] == []
    assert "pre_layout=0" in parts.table(rows).splitlines()[0]


def test_every_printed_figure_of_the_settle_bench_is_compared():
    names = parts.printed(parts.DECK.read_text())
    assert {"droop_uv", "error_pct", "error_full_pct", "leak_switch_pa", "leak_dummy_pa"} <= set(names)
    assert len(names) == 44


# ------------------------------------------------------------------------------
# Layout model setting on the schematic cell
# ------------------------------------------------------------------------------

def test_setting_touches_only_the_switches_mos_lines():
    text = parts.NETLIST.read_text()
    lines, edited = text.splitlines(), parts.layout_model_netlist(text, parts.NETLIST).splitlines()
    assert len(edited) == len(lines)
    start, end = parts.cell_span(lines, "switches", parts.NETLIST)
    changed = [index for index, (old, new) in enumerate(zip(lines, edited)) if old != new]
    mos = [index for index in range(start + 1, end)
           if lines[index].startswith("X") and parts.device(lines[index])[2] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    assert changed == mos and len(mos) == 56
    assert all(edited[index] == lines[index] + " pre_layout=0" for index in changed)
    assert sum(" pre_layout=" in line for line in lines[:start] + lines[end:]) == 0


def test_setting_replaces_an_existing_value():
    text = ("* deck\n.subckt switches SUM VSS\nXm1 SUM g s VSS sg13_lv_nmos w=1u PRE_LAYOUT=1 l=0.13u\n"
            "Xm2 SUM g s VSS sg13_lv_pmos w=1u\n+ l=0.13u pre_layout=0\nXr1 SUM VSS VSS rppd w=0.5u l=2u\n"
            ".ends switches\n.subckt other a\nXm3 a a a a sg13_lv_nmos w=1u pre_layout=1\n.ends other\n")
    lines = parts.layout_model_netlist(text, "deck").splitlines()
    assert lines[2] == "Xm1 SUM g s VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0"
    assert lines[3] == "Xm2 SUM g s VSS sg13_lv_pmos w=1u l=0.13u pre_layout=0"
    assert lines[4:] == text.splitlines()[5:]


def test_cell_without_mos_fails():
    with pytest.raises(parts.PartsError, match="no MOS"):
        parts.layout_model_netlist(".subckt switches a b\nXr1 a b b rppd w=1u l=2u\n.ends switches\n", "deck")


# ------------------------------------------------------------------------------
# Substitution
# ------------------------------------------------------------------------------

def test_extracted_cell_replaces_the_schematic_one():
    text = substitute(drawn_copy(parts.NETLIST.read_text()))
    ports, body = parts.read_cell(text, "switches", "copy")
    assert ports == "VDDD VSS phi1 phi1d sel1 sel2 sel3 SUM OUT".split()
    assert "Cw0 OUT SUM 2.4e-15" in body
    assert len(re.findall(r"(?im)^\.subckt switches\b", text)) == 1
    assert "Xswitches VDDD VSS phi1 phi1d sel1 sel2 sel3 SUM OUT switches" in text


def test_probed_switch_gets_its_name_and_drain_on_sum():
    _, body = parts.read_cell(substitute(drawn_copy(parts.NETLIST.read_text())), "switches", "copy")
    switch = next(line for line in body if line.startswith("Xmsw0 "))
    assert switch.split()[1:5] == ["SUM", "rst0", "r0", "VSS"]
    assert "as=1p" in switch and "ad=2p" in switch and "ps=3u" in switch and "pd=4u" in switch
    assert any(line.startswith("Xmdm3 SUM dum3 SUM VSS ") for line in body)


def test_ports_in_another_order_fail():
    drawn = drawn_copy(parts.NETLIST.read_text()).replace("sel3 SUM OUT\n", "sel3 OUT SUM\n", 1)
    with pytest.raises(parts.PartsError, match="ports"):
        substitute(drawn)


def test_cell_without_ends_fails():
    drawn = drawn_copy(parts.NETLIST.read_text()).replace(".ends switches", "")
    with pytest.raises(parts.PartsError, match="no .ends"):
        substitute(drawn)


def test_other_cell_name_fails():
    drawn = drawn_copy(parts.NETLIST.read_text()).replace(".subckt switches", ".subckt switch")
    with pytest.raises(parts.PartsError, match="0 definitions"):
        substitute(drawn)


def test_probed_device_missing_from_layout_fails():
    drawn = re.sub(r"(?m)^X\d+ \S+ rst2 .*\n", "", drawn_copy(parts.NETLIST.read_text()))
    with pytest.raises(parts.PartsError, match="0 extracted devices match Xmsw2"):
        substitute(drawn)


def test_probed_device_drawn_twice_fails():
    drawn = drawn_copy(parts.NETLIST.read_text())
    twin = next(line for line in drawn.splitlines() if " SUM dum1 SUM " in line)
    drawn = drawn.replace(".ends switches", "X999" + twin[twin.index(" "):] + "\n.ends switches")
    with pytest.raises(parts.PartsError, match="2 extracted devices match Xmdm1"):
        substitute(drawn)


def test_extracted_device_under_a_probed_name_fails():
    drawn = drawn_copy(parts.NETLIST.read_text())
    drawn = drawn.replace(".ends switches", "Xmdm0 a b c d sg13_lv_nmos\n.ends switches")
    with pytest.raises(parts.PartsError, match="already named Xmdm0"):
        substitute(drawn)


# ------------------------------------------------------------------------------
# Inputs that stop the script before any run
# ------------------------------------------------------------------------------

def test_missing_extracted_netlist_fails(tmp_path, capsys):
    layout = tmp_path / "switches.gds"
    layout.write_bytes(b"")
    code = parts.main(["--extracted", str(tmp_path / "switches.spice"), "--layout", str(layout),
                       "--output", str(tmp_path / "runs")])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_netlist_older_than_layout_fails(tmp_path, capsys):
    extracted = tmp_path / "switches.spice"
    extracted.write_text(drawn_copy(parts.NETLIST.read_text()))
    layout = tmp_path / "switches.gds"
    layout.write_bytes(b"")
    os.utime(extracted, (layout.stat().st_mtime - 10, layout.stat().st_mtime - 10))
    code = parts.main(["--extracted", str(extracted), "--layout", str(layout), "--output", str(tmp_path / "runs")])
    assert code == 1
    assert "older than" in capsys.readouterr().err


def test_garbled_extracted_netlist_fails(tmp_path, capsys):
    layout = tmp_path / "switches.gds"
    layout.write_bytes(b"")
    extracted = tmp_path / "switches.spice"
    extracted.write_text("* switches, extracted by Magic\n.subckt switches VDDD VSS\n+\n")
    code = parts.main(["--extracted", str(extracted), "--layout", str(layout), "--output", str(tmp_path / "runs")])
    assert code == 1
    assert "extracted_parts:" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
