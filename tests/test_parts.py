# ==============================================================================
# test_parts.py   Part sizing: clock limits, gate widths, records
# ==============================================================================

import copy
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT, SIZING, agrees
from erdis import characterise, kit, parts, profile, runner, sizing
from erdis import size as sizer
from erdis.size import SizeError

TABLES = ROOT / "build"
NS     = 1e-9


@pytest.fixture(scope="module")
def library():
    return sizer.Library(TABLES)


def fake_library(corners, curve):
    """Tables that hold one curve per corner and model at the logic length."""
    tables = {(corner, model): SimpleNamespace(curves={parts.LOGIC_L: curve(corner, model)})
              for corner in corners for model in kit.TRANSISTORS}
    return SimpleNamespace(corners=tuple(corners), tables=tables)


def flat_curve(**columns):
    """A curve of constant columns; the switch model also reads Cgg and Vth."""
    vgs = np.array([0.0, sizer.VDD])
    columns = {"cgg_f": 1e-15, "vth_v": 0.4, **columns}
    return {"vgs_v": vgs, **{name: np.full(2, value) for name, value in columns.items()}}


# ------------------------------------------------------------------------------
# Clock delay limits
# ------------------------------------------------------------------------------

def timing(long_ns, short_ns):
    """Delays at one or more corners, given in ns as a number or a corner mapping."""
    spread = lambda value: value if isinstance(value, dict) else {"tt": value}
    return {"long": {corner: value * NS for corner, value in spread(long_ns).items()},
            "short": {corner: value * NS for corner, value in spread(short_ns).items()}}


@pytest.mark.parametrize("long_ns, short_ns", [
    (30.05, 10.0), (499.95, 120.0), (120.0, 10.05), (300.0, 249.95), (120.0, 99.95)])
def test_delays_just_inside_the_limits_pass(long_ns, short_ns):
    parts.check_timing(timing(long_ns, short_ns))


@pytest.mark.parametrize("long_ns, short_ns, message", [
    (29.95,  9.0,    "long clock delay of 30 ns at tt is outside 30 to 500 ns"),
    (500.05, 120.0,  "long clock delay of 500 ns at tt is outside 30 to 500 ns"),
    (120.0,  9.95,   "short clock delay of 10 ns at tt is outside 10 to 250 ns"),
    (300.0,  250.05, "short clock delay of 250 ns at tt is outside 10 to 250 ns"),
    (120.0,  100.05, "dummy delay ends less than 20 ns before the integrating edge at tt"),
    (math.nan, 30.0, "long clock delay of nan ns at tt"),
])
def test_delays_just_past_the_limits_raise(long_ns, short_ns, message):
    with pytest.raises(SizeError, match=message):
        parts.check_timing(timing(long_ns, short_ns))


@pytest.mark.parametrize("long_ns, short_ns, corner", [
    ({"tt": 120.0, "ss_hot": 600.0}, {"tt": 30.0, "ss_hot": 30.0}, "ss_hot"),
    ({"tt": 600.0, "ss_hot": 120.0}, {"tt": 30.0, "ss_hot": 30.0}, "tt"),
    ({"tt": 120.0, "ss_hot": 120.0}, {"tt": 30.0, "ss_hot": 105.0}, "ss_hot"),
    ({"tt": 120.0, "ss_hot": 120.0}, {"tt": 105.0, "ss_hot": 30.0}, "tt"),
])
def test_failing_corner_is_named_in_both_orders(long_ns, short_ns, corner):
    with pytest.raises(SizeError, match=f"at {corner}( |$)"):
        parts.check_timing(timing(long_ns, short_ns))


# ------------------------------------------------------------------------------
# Cf select gate
# ------------------------------------------------------------------------------

def hand_select_ron(library, width):
    """Worst 1/(gm_n + gm_p) over corners and OUT levels, PMOS twice as wide."""
    worst = 0.0
    for corner in library.corners:
        nmos = library.tables[corner, "sg13_lv_nmos"].curves[parts.LOGIC_L]
        pmos = library.tables[corner, "sg13_lv_pmos"].curves[parts.LOGIC_L]
        for level in np.linspace(sizer.SWING_LOW_V, sizer.SWING_HIGH_V, 17):
            gm = (np.interp(sizer.VDD - level, nmos["vgs_v"], nmos["gm_s"]) * width
                  + np.interp(level, pmos["vgs_v"], pmos["gm_s"]) * 2 * width) / characterise.WIDTH_UM
            worst = max(worst, 1 / gm)
    return worst


def test_select_gate_is_the_least_under_its_ron(library):
    nmos, pmos, ron = parts.select_widths(library)
    assert pmos == 2 * nmos
    assert ron <= parts.SELECT_RON_OHM
    assert ron == pytest.approx(hand_select_ron(library, nmos), rel=1e-9)
    assert nmos - 0.5 >= parts.LOGIC_N_MIN
    assert hand_select_ron(library, nmos - 0.5) > parts.SELECT_RON_OHM


@pytest.mark.parametrize("ron_at_1um, expected", [(0.999, 1.0), (1.001, 1.5)])
def test_select_gate_steps_at_its_limit(ron_at_1um, expected):
    # Equal gm on both sides gives Ron = WIDTH_UM / (3 gm W)
    gm = characterise.WIDTH_UM / (3 * 1.0 * ron_at_1um * parts.SELECT_RON_OHM)
    library = fake_library(("tt", "ss_hot"), lambda corner, model: flat_curve(gm_s=gm))
    nmos, pmos, ron = parts.select_widths(library)
    assert (nmos, pmos) == (expected, 2 * expected)
    assert ron == pytest.approx(ron_at_1um * parts.SELECT_RON_OHM / expected, rel=1e-9)


def test_select_gate_out_of_reach_raises():
    library = fake_library(("tt",), lambda corner, model: flat_curve(gm_s=1e-6))
    with pytest.raises(SizeError, match="no Cf select gate up to 20 um reaches 2000 Ohm"):
        parts.select_widths(library)


# ------------------------------------------------------------------------------
# Logic gate widths
# ------------------------------------------------------------------------------

def test_logic_widths_grow_with_load_from_the_minimum(library):
    loads = [0.0, 10e-15, 50e-15, 200e-15, 1e-12, 5e-12]
    widths = [parts.logic_widths(library, load) for load in loads]
    assert widths[0] == (parts.LOGIC_N_MIN, parts.LOGIC_P_MIN)
    for smaller, larger in zip(widths, widths[1:]):
        assert larger[0] >= smaller[0] and larger[1] >= smaller[1]
    assert widths[-1][0] > 4 * parts.LOGIC_N_MIN and widths[-1][1] > 4 * parts.LOGIC_P_MIN
    for nmos, pmos in widths:
        assert nmos >= parts.LOGIC_N_MIN and pmos >= parts.LOGIC_P_MIN


@pytest.mark.parametrize("slow", ["tt", "ss_hot"])
def test_logic_widths_follow_the_slowest_corner(slow):
    # 100 and 50 uA/um at the fast corner, half that at the slow one
    def curve(corner, model):
        density = 100e-6 if model == "sg13_lv_nmos" else 50e-6
        if corner == slow:
            density /= 2
        return flat_curve(id_a=density * characterise.WIDTH_UM)

    library = fake_library(("tt", "ss_hot"), curve)
    load = 1e-12
    # C VDD / (2 t I) at 50 and 25 uA/um, rounded up to 0.1 um
    need = (load + parts.WIRE_F) * sizer.VDD / (2 * parts.LOGIC_EDGE_S)
    assert need / 50e-6 == pytest.approx(6.03)
    assert parts.logic_widths(library, load) == (6.1, 12.1)
    assert parts.logic_widths(library, 0.0) == (parts.LOGIC_N_MIN, parts.LOGIC_P_MIN)


# ------------------------------------------------------------------------------
# Whole parts with the real tables
# ------------------------------------------------------------------------------

def scaled_passives(library, factors):
    """The real tables, with the tt passives at every corner and rppd scaled at some."""
    scaled = sizer.Library.__new__(sizer.Library)
    scaled.root, scaled.corners, scaled.tables = library.root, library.corners, library.tables
    scaled.passives = {corner: dict(library.passives["tt"]) for corner in library.corners}
    for corner, factor in factors.items():
        for name in ("r_square_ohm", "r_end_ohm"):
            scaled.passives[corner][name] *= factor
    return scaled


def sized_parts(library):
    """size_parts with the committed sizing standing in for the sizer's result."""
    design = sizing.load(SIZING)
    agnd = design["parts"]["agnd"]
    result = {
        "library": library,
        "agnd": {"divider_ohm": 1.2e6, "r_ohm": 4.77e6, "shift_v": 0.36e-3,
                 "units": agnd["capacitors"][0]["units"], "c_pf": 25.7},
        "unit_side": design["integrator"]["cf_unit"]["w"],
        "cref_units": design["integrator"]["cref_units"],
        "cf_units": design["integrator"]["cf_units_per_group"],
        "rr_ohm": design["network"]["rr_kohm"] * 1e3,
        "window": {"least": ("ff_cold", 188.4e3), "greatest": ("ss_hot", 562.2e3)},
    }
    sense = profile.load_named("worst_load", ROOT / "profiles")
    records, figures = parts.size_parts(sense, result, design["integrator"], lambda base: base)
    return records, figures.entries


def hand_delay_ns(library, records, corner, name):
    resistor = next(entry for entry in records["clockgen"]["resistors"] if entry["name"] == f"r{name}")
    capacitor = next(entry for entry in records["clockgen"]["capacitors"] if entry["name"] == f"c{name}")
    ohms = library.resistance(corner, resistor["w"], resistor["l"])
    farads = capacitor["units"] * library.capacitance_ff(corner, capacitor["w"], capacitor["l"]) * 1e-15
    return math.log(2) * ohms * farads * 1e9


@pytest.mark.parametrize("slow, fast", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_predicted_delays_take_the_right_corner(library, slow, fast):
    scaled = scaled_passives(library, {slow: 1.25, fast: 0.8})
    records, figures = sized_parts(scaled)
    for figure, name in (("nonoverlap", "long"), ("dummy_delay", "short")):
        least, greatest = figures[f"{figure}_least_ns"], figures[f"{figure}_greatest_ns"]
        assert (least["corner"], greatest["corner"]) == (fast, slow)
        assert least["value"] == pytest.approx(hand_delay_ns(scaled, records, fast, name), rel=1e-4)
        assert greatest["value"] == pytest.approx(hand_delay_ns(scaled, records, slow, name), rel=1e-4)
        assert greatest["value"] / least["value"] == pytest.approx(1.25 / 0.8, rel=1e-3)
    margin = figures["dummy_margin_ns"]
    assert margin["corner"] == fast
    assert margin["value"] == pytest.approx(hand_delay_ns(scaled, records, fast, "long")
                                            - hand_delay_ns(scaled, records, fast, "short"), rel=1e-4)


def record_faults(name, record):
    """Every way a part record breaks the port list or the kit's devices."""
    faults = []
    if record["ports"] != parts.PART_PORTS[name]:
        faults.append(f"{name}: ports {record['ports']}")
    terminals = set()
    for group, models, count, pins in (("devices", kit.TRANSISTORS, "ng", "dgsb"),
                                       ("capacitors", ("cap_cmim",), "units", ("plus", "minus")),
                                       ("resistors", ("rppd",), None, ("p", "n", "b"))):
        for entry in record[group]:
            if entry["model"] not in models or entry["model"] not in kit.DEVICES:
                faults.append(f"{name}.{entry['name']}: model {entry['model']}")
            if count is not None:
                value = entry[count]
                if type(value) is not int or value < 1:
                    faults.append(f"{name}.{entry['name']}: {count} = {value!r}")
            terminals.update(entry[pin] for pin in pins)
    faults += [f"{name}: port {port} is not connected" for port in parts.PART_PORTS[name] if port not in terminals]
    return faults


@pytest.fixture(scope="module")
def fresh_parts(library):
    return sized_parts(library)[0]


@pytest.mark.parametrize("source", ["sized", "committed"])
def test_parts_hold_their_ports_and_kit_devices_only(fresh_parts, source):
    records = fresh_parts if source == "sized" else sizing.load(SIZING)["parts"]
    assert set(records) == set(parts.PART_PORTS) - {"ota"}
    for name, record in records.items():
        assert record_faults(name, record) == []


@pytest.mark.parametrize("name, change, fault", [
    ("cfbank",   lambda record: record["devices"][0].update(ng=0),          "ng = 0"),
    ("cfbank",   lambda record: record["devices"][0].update(ng=2.0),        "ng = 2.0"),
    ("caparray", lambda record: record["capacitors"][0].update(units="16"), "units = '16'"),
    ("caparray", lambda record: record["capacitors"][0].update(units=True), "units = True"),
    ("cfbank",   lambda record: record["devices"][0].update(model="nokit_nmos"), "model nokit_nmos"),
    ("cfbank",   lambda record: record["ports"].remove("sel3"),             "ports"),
    ("cfbank",   lambda record: record["devices"].clear(),                  "port CFSEL0 is not connected"),
    ("caparray", lambda record: record["capacitors"].pop(0),                "port OUT is not connected"),
])
def test_record_check_catches_a_broken_part(fresh_parts, name, change, fault):
    record = copy.deepcopy(fresh_parts[name])
    change(record)
    assert any(fault in text for text in record_faults(name, record))


# ------------------------------------------------------------------------------
# Cf select gate against ngspice
# ------------------------------------------------------------------------------

GATE_DECK = """* select gate on-resistance
.param vdd=1.2
.temp {temp}
{libraries}
Vsel  sel  0 1.2
Vselb selb 0 0
Vddd  vddd 0 1.2
Vout  out  0 {level}
Vb    b    0 {level_low}
Xn b sel  out 0    sg13_lv_nmos w={wn}u l=0.13u ng=1
Xp b selb out vddd sg13_lv_pmos w={wp}u l=0.13u ng=1
.control
op
let ron_ohm = 1e-3/abs(i(vb))
print ron_ohm
.endc
.end
"""


def simulated_select_ron(tmp_path, sized):
    devices = {entry["name"]: entry for entry in sized["cfbank"]["devices"]}
    worst = 0.0
    for corner in sizer.SIGN_OFF:
        for level in (0.2, 0.6, 1.0):
            folder = runner.prepare(tmp_path / f"{corner}_{level}")
            deck = GATE_DECK.format(temp=kit.CORNERS[corner]["temp"],
                                    libraries="\n".join(kit.corner_libs(corner)),
                                    level=level, level_low=level - 1e-3,
                                    wn=devices["mns1"]["w"], wp=devices["mps1"]["w"])
            worst = max(worst, runner.parse(runner.execute(folder, deck), folder)["ron_ohm"])
    return worst


@pytest.mark.xfail(strict=True, reason="listed miss: the sizer's 1/(gm_n + gm_p) at Vsb = 0 gives 1905 Ohm, "
                                       "ngspice gives 4807 Ohm at ss_hot with OUT near mid-rail, because the "
                                       "tables leave out the body effect of both devices")
def test_select_gate_ron_against_simulation(tmp_path):
    data = sizing.load(SIZING)
    predicted = data["predicted"]["select_ron_ohm"]["value"]
    measured = simulated_select_ron(tmp_path, data["parts"])
    assert agrees(measured, predicted, 0.25), (measured, predicted)
