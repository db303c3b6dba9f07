# ==============================================================================
# test_integrator.py   Integrator benches against hand figures
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from conftest import ROOT, SIZING, agrees, assert_close_not_halved
from erdis import render, runner, size, sizing

BENCHES = ROOT / "benches" / "worst_load"
DESIGN  = ROOT / "designs" / "worst_load"
OTA     = DESIGN / "ota.spice"
NETLIST = DESIGN / "integrator.spice"
POLE    = ROOT / "tests" / "cases" / "single_pole_integrator_ota.spice"

LEAK_A  = 50e-12
PROBE_OHM = 10e9
SUFFIX  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@pytest.fixture(scope="module")
def design():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def bench(design):
    return render.integrator_bench(design)


@pytest.fixture(scope="module")
def library():
    return size.Library(ROOT / "build")


def entry(design, part, group, name):
    return next(item for item in design["parts"][part][group] if item["name"] == name)


def capacitor_f(library, item):
    return item["units"] * library.capacitance_ff("tt", item["w"], item["l"]) * 1e-15


@pytest.fixture(scope="module")
def cf(design, library):
    return capacitor_f(library, entry(design, "caparray", "capacitors", "cf0"))


@pytest.fixture(scope="module")
def droop_s(bench):
    return (bench["droop_end_us"] - bench["settle_us"]) * 1e-6


def edited_deck(source, target, old, new):
    text = source.read_text()
    assert text.count(old) > 0, f"{source.name} holds no '{old}'"
    target.write_text(text.replace(old, new))
    return target


def run(deck, folder, ota=OTA):
    return runner.run(deck, folder, "tt", [ota, NETLIST])


# ------------------------------------------------------------------------------
# Settle bench with the sized OTA
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run(BENCHES / "settle.sp", tmp_path_factory.mktemp("settle") / "run")


@pytest.fixture(scope="module")
def leaky(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leak")
    deck = edited_deck(BENCHES / "settle.sp", folder / "settle.sp", "\n.control\n",
                       f"\nItest vss sum dc {LEAK_A * 1e12:g}p\n\n.control\n")
    assert deck.read_text().count("Itest") == 1
    return run(deck, folder / "run")


def test_constant_leak_moves_droop_by_i_t_over_cf(clean, leaky, cf, droop_s):
    shift_uv = leaky["droop_signed_uv"] - clean["droop_signed_uv"]
    expected_uv = -LEAK_A * droop_s / cf * 1e6
    assert expected_uv == pytest.approx(-124.3, abs=0.5)
    assert agrees(shift_uv, expected_uv, 0.10), (shift_uv, expected_uv)
    assert not agrees(shift_uv, -expected_uv, 0.10)
    assert not agrees(shift_uv, 2 * expected_uv, 0.10)


# With the analog-ground filter at the array's height, 12 plates of 35.92 um
# (23.3 pF, 5.4 MOhm) in place of 19 of 30 um (25.7 pF, 4.4 MOhm), the
# settling error reads 0.0308 % at tt in place of 0.0284 %, and 50 pA into
# SUM moves it by 0.0028 %: the step's kick on AGND through the input pair
# decays more slowly. The old filter in the same netlist reads 0.0009 %.
@pytest.mark.xfail(strict=True, reason="listed miss: 50 pA into SUM moves the settling error by 0.0028 % with the "
                                       "filter at the array's height, against 0.001 %")
def test_constant_leak_leaves_settling_error(clean, leaky):
    assert abs(leaky["error_pct"] - clean["error_pct"]) <= 0.001, (leaky["error_pct"], clean["error_pct"])


def test_leak_figures_account_for_the_droop(clean, cf, droop_s):
    # With the 3.72 um reset switches the sum read 25.1 pA at tt against
    # 22.5 pA from the droop, with the bench's 5 ns step and reltol 1e-5.
    leak_pa = clean["leak_input_pa"] + clean["leak_switch_pa"] + clean["leak_dummy_pa"]
    droop_pa = -clean["droop_signed_uv"] * 1e-6 * cf / droop_s * 1e12
    assert agrees(leak_pa, droop_pa, 0.20), (leak_pa, droop_pa)
    assert not agrees(-leak_pa, droop_pa, 0.20)
    assert not agrees(2 * leak_pa, droop_pa, 0.20)
    assert not agrees(leak_pa / 2, droop_pa, 0.20)


# ------------------------------------------------------------------------------
# Leak probe against a resistor from OUT to SUM
# ------------------------------------------------------------------------------
# A 10 GOhm resistor carries (OUT - SUM)/R into SUM, about 35 pA at a locked
# step, and moves D by -(OUT - SUM) t/(R Cf) over the settling window.

@pytest.fixture(scope="module")
def resistive(tmp_path_factory, design):
    folder = tmp_path_factory.mktemp("probe")
    values = render.integrator_bench(design)
    probe = {"name": "rprobe", "group": "probe", "expression": "@rprobe[i]", "saves": ["@rprobe[i]"]}
    values["leaks"] = [*values["leaks"], probe]
    values["leak_groups"] = {**values["leak_groups"], "probe": [probe]}
    text = render.render("settle.sp.j2", sizing=design, bench=values, header="settle.sp with a probe resistor")
    deck = folder / "settle.sp"
    deck.write_text(text.replace("\n.control\n", f"\nRprobe out sum {PROBE_OHM:g}\n\n.control\n", 1))
    assert deck.read_text().count("Rprobe") == 1
    return run(deck, folder / "run")


def locked_steps(figures):
    """D at the low and the high locked step, V."""
    steps = sorted((figures["step_high_v"], figures["step_low_v"]))
    assert steps[0] < 0 < steps[1], steps
    return {"low": steps[0], "high": steps[1]}


@pytest.mark.parametrize("side", ["low", "high"])
def test_probe_resistor_drift_is_v_t_over_r_cf(clean, resistive, cf, bench, side):
    window_s = (bench["hold_us"] - bench["settle_us"]) * 1e-6
    step = locked_steps(resistive)[side]
    shift_uv = resistive[f"drift_{side}_uv"] - clean[f"drift_{side}_uv"]
    expected_uv = -step * window_s / (PROBE_OHM * cf) * 1e6
    assert abs(expected_uv) == pytest.approx(610, rel=0.05)
    assert_close_not_halved(shift_uv, expected_uv, 0.05)
    assert not agrees(-shift_uv, expected_uv, 0.05)


@pytest.mark.parametrize("side", ["low", "high"])
def test_probe_reads_the_resistor_current(resistive, side):
    step = locked_steps(resistive)[side]
    expected_pa = step / PROBE_OHM * 1e12
    assert_close_not_halved(resistive[f"leak_rprobe_{side}_pa"], expected_pa, 0.05)
    assert not agrees(-resistive[f"leak_rprobe_{side}_pa"], expected_pa, 0.05)


def test_probe_resistor_leaves_the_other_probes(clean, resistive):
    assert agrees(resistive["leak_input_pa"], clean["leak_input_pa"], 0.05)
    assert abs(resistive["leak_rprobe_pa"]) < 0.05 * abs(resistive["leak_rprobe_low_pa"])


# ------------------------------------------------------------------------------
# Settle bench with a single-pole OTA
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    assert match, f"'{text}' is not a SPICE number"
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def case_elements(path):
    lines = [line.split() for line in path.read_text().splitlines()]
    return {words[0].lower(): spice_number(words[-1]) for words in lines if words and words[0][0] in "GERCgerc"}


def closed_loop_tau(design, library, bench, figures):
    """1/(wp (1 + A0 beta)) with everything on SUM at the + step's sensor."""
    elements = case_elements(POLE)
    assert elements["ebuf"] == 1.0
    gain = elements["gpole"] * elements["rpole"]
    pole = 1 / (elements["rpole"] * elements["cpole"])
    sensor = (figures["base_pf"] + bench["swing_v"] / abs(figures["sensitivity_v_per_pf"])) * 1e-12
    held = sum(capacitor_f(library, entry(design, "caparray", "capacitors", f"cf{group}")) for group in (1, 2, 3))
    total = (sensor + bench["cp_pf"] * 1e-12 + held
             + capacitor_f(library, entry(design, "caparray", "capacitors", "cref")))
    feedback = capacitor_f(library, entry(design, "caparray", "capacitors", "cf0"))
    beta = feedback / (feedback + total)
    return 1 / (pole * (1 + gain * beta))


def without_input_probe(text):
    """The settle deck without the probe of the sized OTA's input gate, which the case OTA lacks."""
    probe = "@n.xdut.xota.xmp1.nsg13_lv_pmos[ige]"
    assert text.count(probe) > 0
    lines = [line.replace(f" {probe}", "") if line.startswith("save ") else line for line in text.splitlines()]
    lines = [line for line in lines if "mp1" not in line and "leak_input_pa" not in line]
    return "\n".join(lines) + "\n"


def pole_deck(folder, source=BENCHES / "settle.sp"):
    deck = folder / "settle_pole.sp"
    deck.write_text(without_input_probe(Path(source).read_text()))
    return deck


@pytest.fixture(scope="module")
def single_pole(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pole")
    return run(pole_deck(folder), folder / "run", POLE)


def test_settling_error_of_single_pole_case(design, library, bench, single_pole):
    tau = closed_loop_tau(design, library, bench, single_pole)
    assert tau == pytest.approx(2e-6, rel=0.05)
    settle_s = bench["settle_us"] * 1e-6
    expected = 100 * math.exp(-settle_s / tau)
    assert agrees(single_pole["error_pct"], expected, 0.10), (single_pole["error_pct"], expected)
    for wrong in (2 * tau, tau / 2):
        assert not agrees(single_pole["error_pct"], 100 * math.exp(-settle_s / wrong), 0.10)


def test_settling_error_from_the_falling_edge_fails(design, library, bench, single_pole, tmp_path):
    deck = edited_deck(BENCHES / "settle.sp", tmp_path / "settle.sp", f"v(exc)={bench['excitation_v'] / 2} rise=1",
                       f"v(exc)={bench['excitation_v'] / 2} fall=1")
    expected = 100 * math.exp(-bench["settle_us"] * 1e-6 / closed_loop_tau(design, library, bench, single_pole))
    try:
        figures = run(pole_deck(tmp_path, deck), tmp_path / "run", POLE)
    except runner.RunError as error:
        assert re.search(r"measure\s+[sm]_edge", str(error)), error
    else:
        assert not agrees(figures["error_pct"], expected, 0.10)


# ------------------------------------------------------------------------------
# Supply bench
# ------------------------------------------------------------------------------

OP_DECK = """\
* reset_op.sp   Integrator held in reset, drain currents from VDDA
{circuit}

.control
op
{lets}
print {names}
.endc
.end
"""


@pytest.fixture(scope="module")
def supply(tmp_path_factory):
    return run(BENCHES / "supply.sp", tmp_path_factory.mktemp("supply") / "run")


@pytest.fixture(scope="module")
def fed_from_vdda(design, bench, tmp_path_factory):
    """Drain current of every OTA device whose source is VDDA, uA, CLK held high."""
    names = [device["name"] for device in design["devices"] if device["s"] == "VDDA"]
    assert sorted(names) == ["mp5", "mp7", "mpb1", "mpb2"]
    circuit = render.environment().from_string(
        '{% from "integrator_bench.j2" import circuit %}{{ circuit(sizing, bench, "{vdd}") }}')
    lets = "\n".join(f"let {name}_ua = 1e6*@n.xdut.xota.x{name}.nsg13_lv_pmos[ids]" for name in names)
    folder = tmp_path_factory.mktemp("reset_op")
    deck = folder / "reset_op.sp"
    deck.write_text(OP_DECK.format(circuit=circuit.render(sizing=design, bench=bench), lets=lets,
                                   names=" ".join(f"{name}_ua" for name in names)))
    figures = run(deck, folder / "run")
    return {name: figures[f"{name}_ua"] for name in names}


def test_supply_current_against_branch_sum(design, bench, library, supply, fed_from_vdda):
    # PSP103 gives the PMOS drain current with the NMOS sign, so each reads positive
    assert all(current > 0 for current in fed_from_vdda.values()), fed_from_vdda
    divider_ohm = sum(library.resistance("tt", item["w"], item["l"])
                      for item in design["parts"]["agnd"]["resistors"] if item["name"] in ("rtop", "rbottom"))
    divider_ua = design["profile"]["supply_v"] / divider_ohm * 1e6
    assert divider_ua == pytest.approx(1.0, rel=0.01)
    hand_ua = sum(fed_from_vdda.values()) + divider_ua + bench["ibias_ua"]
    measured = supply["ota_current_ua"]
    assert agrees(measured, hand_ua, 0.05), (measured, hand_ua)
    assert not agrees(measured, 2 * hand_ua, 0.05)
    assert not agrees(measured, hand_ua / 2, 0.05)
    assert not agrees(measured, hand_ua - bench["ibias_ua"], 0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: the supply bench draws 86.2 uA at tt where the sizer predicts "
                                       "81 uA (6.4 % over), because the PMOS mirrors carry 52.8, 16.4, 5.4 and "
                                       "5.5 uA against the sizer's 50, 15, 5 and 5 uA")
def test_supply_current_against_sizer(design, supply):
    predicted = design["predicted"]["ota_current_ua"]["value"]
    assert agrees(supply["ota_current_ua"], predicted, 0.05), (supply["ota_current_ua"], predicted)


# ------------------------------------------------------------------------------
# Clocks bench
# ------------------------------------------------------------------------------

GATES_NS = {"long": 15.0, "short": 5.0}


@pytest.fixture(scope="module")
def clocks(tmp_path_factory):
    return run(BENCHES / "clocks.sp", tmp_path_factory.mktemp("clocks") / "run")


def rc_delay_ns(design, library, name):
    resistor = entry(design, "clockgen", "resistors", f"r{name}")
    capacitor = entry(design, "clockgen", "capacitors", f"c{name}")
    return math.log(2) * library.resistance("tt", resistor["w"], resistor["l"]) * capacitor_f(library, capacitor) * 1e9


def within_delay(measured_ns, design, library, name):
    """Within 15 % of ln 2 R C, plus the gates after the RC on the slow side."""
    predicted = rc_delay_ns(design, library, name)
    return 0.85 * predicted <= measured_ns <= 1.15 * predicted + GATES_NS[name]


def test_clock_delays_against_rc(design, library, clocks):
    assert rc_delay_ns(design, library, "long") == pytest.approx(120.0, rel=0.01)
    assert rc_delay_ns(design, library, "short") == pytest.approx(30.0, rel=0.01)
    assert within_delay(clocks["nonoverlap_ns"], design, library, "long"), clocks
    assert within_delay(clocks["return_ns"], design, library, "long"), clocks
    assert within_delay(clocks["dummy_delay_ns"], design, library, "short"), clocks
    assert not within_delay(clocks["nonoverlap_ns"], design, library, "short")
    assert not within_delay(clocks["dummy_delay_ns"], design, library, "long")
    for name in ("long", "short"):
        assert not within_delay(2 * rc_delay_ns(design, library, name), design, library, name)
        assert not within_delay(rc_delay_ns(design, library, name) / 2, design, library, name)


def test_clock_delays_inside_the_predicted_corners(design, clocks):
    predicted = {name: item["value"] for name, item in design["predicted"].items()}
    assert predicted["nonoverlap_least_ns"] <= clocks["nonoverlap_ns"] <= predicted["nonoverlap_greatest_ns"]
    assert predicted["dummy_delay_least_ns"] <= clocks["dummy_delay_ns"] <= predicted["dummy_delay_greatest_ns"]
    assert clocks["dummy_margin_ns"] == pytest.approx(clocks["nonoverlap_ns"] - clocks["dummy_delay_ns"], abs=0.01)
