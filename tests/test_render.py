# ==============================================================================
# test_render.py   Netlist and bench rendering
# ==============================================================================

import pytest
import yaml

from erdis import kit, render, sizing


from conftest import SOURCE


def edit_sizing(project, change):
    path = project / SOURCE
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))


def written(project):
    return sorted(str(path.relative_to(project)) for folder in ("designs", "benches")
                  for path in (project / folder).rglob("*") if path.is_file())


def rendered(project):
    paths = render.render_design(SOURCE, project, base=project)
    return {path: (project / path).read_bytes() for path in paths}


def test_render_twice_is_identical(project):
    first = rendered(project)
    second = rendered(project)
    assert first == second
    assert {path.name for path in first} == {"ota.spice", "ota.tcl", "integrator.spice", "caparray.tcl",
                                             "switches.tcl", "cfbank.tcl", "drivers.tcl", "clockgen.tcl",
                                             "agnd.tcl", "loop.sp",
                                             "loop_cf8.sp", "swing.sp", "supply.sp", "settle.sp", "clocks.sp",
                                             "noise.sp", "transfer.sp", "transfer_cf4.sp", "transfer_cf6.sp",
                                             "transfer_cf8.sp", "offset.sp"}


def test_committed_views_match_render(project):
    from conftest import ROOT
    for path, text in rendered(project).items():
        assert (ROOT / path).read_bytes() == text, f"{path} differs from its render"


def test_netlist_repeats_capacitor_units(project):
    text = rendered(project)
    netlist = next(value for path, value in text.items() if path.name == "ota.spice").decode()
    units = yaml.safe_load((project / SOURCE).read_text())["capacitors"][0]["units"]
    assert netlist.count("cap_cmim") == units
    assert " m=" not in netlist
    assert netlist.splitlines()[1].startswith(".subckt ota VDDA VSS IBIAS INP INN OUT")


@pytest.mark.parametrize("group, field", [
    ("devices", "w"), ("devices", "ng"), ("capacitors", "units"), ("resistors", "l")])
def test_missing_value_stops_render(project, group, field):
    edit_sizing(project, lambda data: data[group][0].pop(field))
    with pytest.raises(sizing.SizingError, match=f"has no '{field}'"):
        render.render_design(SOURCE, project, base=project)
    assert written(project) == [SOURCE]


@pytest.mark.parametrize("part, group, field", [
    ("switches", "devices", "w"), ("caparray", "capacitors", "units"), ("agnd", "resistors", "l"),
    ("clockgen", "devices", "l")])
def test_missing_part_value_stops_render(project, part, group, field):
    edit_sizing(project, lambda data: data["parts"][part][group][0].pop(field))
    with pytest.raises(sizing.SizingError, match=f"part {part}: .* has no '{field}'"):
        render.render_design(SOURCE, project, base=project)
    assert written(project) == [SOURCE]


@pytest.mark.parametrize("key", ["profile", "swing"])
def test_missing_bench_value_stops_render(project, key):
    edit_sizing(project, lambda data: data.pop(key))
    with pytest.raises(render.RenderError, match=key):
        render.render_design(SOURCE, project, base=project)
    assert written(project) == [SOURCE]


def test_integrator_netlist_holds_kit_devices_only(project):
    text = rendered(project)
    netlist = next(value for path, value in text.items() if path.name == "integrator.spice").decode()
    models = set()
    for line in netlist.splitlines():
        words = line.split()
        if line.startswith("X") and "=" in line:
            models.add(words[[index for index, word in enumerate(words) if "=" in word][0] - 1])
    assert models == set(kit.DEVICES)
    assert " m=" not in netlist
    elements = [line for line in netlist.splitlines()
                if line and line[0].upper() in "RCLEGFHVIBD"]
    assert elements == []
    top = netlist.split(".subckt integrator ")[1].splitlines()[0]
    assert top == "VDDA VDDD VSS VEXC IBIAS CLK CFSEL1 CFSEL0 EXC SUM OUT AGND"


def test_missing_network_stops_render(project):
    edit_sizing(project, lambda data: data.pop("network"))
    with pytest.raises(render.RenderError, match="network"):
        render.render_design(SOURCE, project, base=project)
    assert written(project) == [SOURCE]


def test_template_value_missing_names_it(project):
    with pytest.raises(render.RenderError, match="network"):
        render.render("loop.sp.j2", project / "templates",
                      sizing={"cell": "ota"}, header="x")


def test_garbled_sizing_fails(project):
    (project / SOURCE).write_text("devices: [unclosed\n")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        render.render_design(SOURCE, project, base=project)


@pytest.mark.parametrize("value", [0, -1.0, "wide", True])
def test_width_must_be_positive_number(project, value):
    edit_sizing(project, lambda data: data["devices"][0].update(w=value))
    with pytest.raises(sizing.SizingError, match="positive number"):
        render.render_design(SOURCE, project, base=project)


def test_fractional_fingers_refused(project):
    edit_sizing(project, lambda data: data["devices"][0].update(ng=2.5))
    with pytest.raises(sizing.SizingError, match="whole number"):
        render.render_design(SOURCE, project, base=project)


def test_device_outside_the_kit_set_refused(project):
    edit_sizing(project, lambda data: data["devices"][0].update(model="sg13_hv_pmos"))
    with pytest.raises(sizing.SizingError, match="sg13_hv_pmos"):
        render.render_design(SOURCE, project, base=project)


def test_unknown_kit_refused(project):
    edit_sizing(project, lambda data: data.update(kit="nokit"))
    with pytest.raises(sizing.SizingError, match="nokit"):
        render.render_design(SOURCE, project, base=project)


def test_kit_check_refuses_made_up_name():
    with pytest.raises(kit.KitError, match="unknown process kit 'nokit'"):
        kit.check_kit("nokit")
    assert kit.check_kit(kit.KIT) == kit.KIT


def test_unknown_corner_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner_libs("nokit")


def test_widest_setting_keeps_reset_time_constant():
    network = {"cf_pf": 2.0, "cf_max_pf": 8.0, "rr_kohm": 450.0}
    wide = render.widest(network)
    assert wide["cf_pf"] == 8.0
    assert wide["rr_kohm"] * wide["cf_pf"] == network["rr_kohm"] * network["cf_pf"]


def test_widest_setting_needs_its_capacitance():
    with pytest.raises(render.RenderError, match="cf_max_pf"):
        render.widest({"cf_pf": 2.0, "rr_kohm": 450.0})


def test_value_missing_in_a_template_writes_nothing(project):
    edit_sizing(project, lambda data: data["swing"].pop("locked_v"))
    with pytest.raises(render.RenderError, match="locked_v"):
        render.render_design(SOURCE, project, base=project)
    assert written(project) == [SOURCE]
