# ==============================================================================
# test_transfer.py   Transfer and offset benches against hand figures
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from conftest import ROOT, SIZING, agrees
from erdis import render, runner, size, sizing

BENCHES = ROOT / "benches" / "worst_load"
DESIGN  = ROOT / "designs" / "worst_load"
NETLIST = DESIGN / "integrator.spice"
CASES   = ROOT / "tests" / "cases"
CUBIC   = CASES / "cubic_integrator_ota.spice"
LINEAR  = CASES / "linear_integrator_ota.spice"
STUCK   = CASES / "stuck_integrator_ota.spice"
FAST    = CASES / "fast_integrator_ota.spice"

SLOPE_TOLERANCE = 0.0005
CARRY_RR_OHM    = 1.25e6


@pytest.fixture(scope="module")
def design():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def library():
    return size.Library(ROOT / "build")


@pytest.fixture(scope="module")
def bench(design):
    return render.transfer_bench(design)


def run(deck, folder, ota, netlist=NETLIST):
    return runner.run(deck, folder, "tt", [ota, netlist])


def case_parameters(path):
    line = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt ota"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def group_f(library, design, names):
    capacitors = {item["name"]: item for part in design["parts"].values() for item in part["capacitors"]}
    return sum(capacitors[name]["units"] * library.capacitance_ff("tt", capacitors[name]["w"], capacitors[name]["l"])
               for name in names) * 1e-15


def plate_f(design, names, carea_f_um2=1.5e-15):
    capacitors = {item["name"]: item for item in design["parts"]["caparray"]["capacitors"]}
    return sum(capacitors[name]["units"] * capacitors[name]["w"] * capacitors[name]["l"] for name in names) * carea_f_um2


def feedback_factor(design, library, bench, base_pf, selected):
    deselected = [f"cf{index}" for index in range(4) if f"cf{index}" not in selected]
    feedback = group_f(library, design, selected)
    others = (base_pf * 1e-12 + bench["cp_pf"] * 1e-12 + group_f(library, design, ["cref"])
              + group_f(library, design, deselected))
    return feedback / (feedback + others)


def expected_slope(design, library, bench, figures, selected, gain):
    """Vs/Cf with the MIM perimeter, lowered by the finite gain, V/pF, OUT falling."""
    beta = feedback_factor(design, library, bench, figures["base_pf"], selected)
    ideal = bench["excitation_v"] / group_f(library, design, selected)
    return -ideal / (1 + 1 / (gain * beta)) * 1e-12


def plate_gain_error_pct(design, bench, slope_v_per_pf, selected):
    return 100 * (abs(slope_v_per_pf) * 1e12 * plate_f(design, selected) / bench["excitation_v"] - 1)


# ------------------------------------------------------------------------------
# Deck values
# ------------------------------------------------------------------------------

def test_cycles_step_the_locked_then_the_full_span(bench):
    assert len(bench["cycles"]) == 24
    span = [-1 + 0.2 * index for index in range(11)]
    assert [k1 for k1, _ in bench["cycles"][:11]] == pytest.approx(span, rel=1e-6, abs=0)
    assert bench["cycles"][11:13] == [(-1.0, 0.0), (-1.0, 0.0)]
    assert [k2 for _, k2 in bench["cycles"][13:]] == pytest.approx(span, rel=1e-6, abs=0)
    assert all(k2 == 0 for _, k2 in bench["cycles"][:13]) and all(k1 == 0 for k1, _ in bench["cycles"][13:])
    assert [step["start_pf"] for step in bench["steps"]] == ["0.583333", "0.583"]


def test_samples_end_each_integrate_phase(bench):
    period, half = bench["period_us"], bench["half_period_us"]
    for cycle, sample in enumerate(bench["samples"]):
        rise_us = render.CLOCK_FALL_US + cycle * period + half
        assert float(sample) == pytest.approx(rise_us - 0.03, abs=1e-9)
    assert float(bench["transfer_stop_us"]) > float(bench["samples"][-1])


def test_steps_change_only_in_mid_reset(bench):
    period, half = bench["period_us"], bench["half_period_us"]
    for step in bench["steps"]:
        changes = [(float(time), float(value)) for time, value in step["pwl"]][1:]
        assert changes, step
        for time, _ in changes:
            # CLK is high, the reset phase, from half to period after each falling edge
            phase = (time - render.CLOCK_FALL_US) % period
            assert abs(phase - (half + half / 2)) <= render.STEP_EDGE_US, (time, phase)


@pytest.mark.parametrize("name, feedback, groups, cfsel", [
    ("transfer_cf4", 4.0, 2, "01"), ("transfer_cf6", 6.0, 3, "10"), ("transfer_cf8", 8.0, 4, "11")])
def test_other_settings(design, name, feedback, groups, cfsel):
    values = render.transfer_benches(design)[name]
    assert values["cf_pf"] == feedback and values["cfsel_code"] == cfsel
    assert (values["cfsel1"], values["cfsel0"]) == tuple("{vdd}" if bit == "1" else "0" for bit in cfsel)
    group = next(item for item in design["parts"]["caparray"]["capacitors"] if item["name"] == "cf0")
    assert (group["units"], group["w"], group["l"]) == (8, 12.86, 12.86)
    assert float(values["plate_um2"]) == pytest.approx(groups * 8 * 12.86 ** 2, rel=1e-5)
    assert not values["full_span"] and len(values["steps"]) == 1 and len(values["cycles"]) == 13


def test_setting_outside_the_bank_stops_render(design):
    with pytest.raises(render.RenderError, match="no CFSEL setting"):
        render.transfer_bench(design, "transfer_cf5", 5.0)


def test_missing_cf_group_stops_render(design):
    parts = dict(design["parts"])
    parts["caparray"] = dict(parts["caparray"], capacitors=[item for item in parts["caparray"]["capacitors"]
                                                            if item["name"] != "cf3"])
    broken = dict(design, parts=parts)
    render.transfer_bench(broken, "transfer_cf6", 6.0)
    with pytest.raises(render.RenderError, match="cf3"):
        render.transfer_bench(broken, "transfer_cf8", 8.0)


# ------------------------------------------------------------------------------
# Figure block on given samples
# ------------------------------------------------------------------------------

FIGURES_DECK = """\
* figures.sp   Figure block of the transfer bench on given samples
Vone one 0 1
Rone one 0 1k

.control
{lets}
{block}
quit 0
.endc
.end
"""


def figure_block(deck):
    lines = deck.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line == "* Figures") - 1
    end = lines.index(".endc")
    return "\n".join(lines[start:end])


def figures_of(tmp_path, samples, locked_f=0.6e-12, carea=1.5e-15, centre_f=9.999e-12, deck=BENCHES / "transfer.sp",
               excitation_v=1.2):
    lets = [f"let out = vector({len(samples)})"]
    lets += [f"let out[{index}] = {value!r}" for index, value in enumerate(samples)]
    lets += [f"let locked = {locked_f!r}", f"let carea = {carea!r}", f"let centre = {centre_f!r}", "let runs = 3",
             f"let excitation = {excitation_v!r}"]
    folder = runner.prepare(tmp_path / "figures")
    text = FIGURES_DECK.format(lets="\n".join(lets), block=figure_block(deck))
    return runner.parse(runner.execute(folder, text), folder)


def straight(span_v=0.7, count=11):
    return [span_v / 2 - span_v * index / (count - 1) for index in range(count)]


def transfer_samples(locked=None, full=None):
    locked = straight() if locked is None else locked
    full = straight(0.69) if full is None else full
    return locked + [locked[0], locked[0]] + full


@pytest.mark.parametrize("point, sign", [(3, 1), (3, -1), (7, 1), (7, -1)])
@pytest.mark.parametrize("deviation_uv, over", [(1407, True), (1393, False)])
def test_inl_is_the_largest_distance_either_way(tmp_path, point, sign, deviation_uv, over):
    # 1400 uV from the end-point line is 0.2 % of 0.7 V. A smaller distance of
    # the other sign on another point must not take its place.
    locked = straight()
    locked[point] += sign * deviation_uv * 1e-6
    locked[10 - point] -= sign * 0.5 * deviation_uv * 1e-6
    figures = figures_of(tmp_path, transfer_samples(locked))
    assert figures["inl_pct"] == pytest.approx(100 * deviation_uv * 1e-6 / 0.7, rel=1e-4)
    assert (figures["inl_pct"] > 0.2) == over
    assert figures["inl_full_pct"] < 1e-6


@pytest.mark.parametrize("deviation_uv, over", [(1385, True), (1375, False)])
def test_inl_full_is_a_share_of_its_own_span(tmp_path, deviation_uv, over):
    full = straight(0.69)
    full[4] -= deviation_uv * 1e-6
    figures = figures_of(tmp_path, transfer_samples(full=full))
    assert figures["inl_full_pct"] == pytest.approx(100 * deviation_uv * 1e-6 / 0.69, rel=1e-4)
    assert (figures["inl_full_pct"] > 0.2) == over
    assert figures["inl_pct"] < 1e-6


@pytest.mark.parametrize("step_uv, over", [(351, True), (349, False), (-351, True)])
def test_carry_over_between_the_repeated_cycles(tmp_path, step_uv, over):
    # 350 uV between cycles 12 and 13 is 0.05 % of their 0.7 V change from cycle 11.
    samples = transfer_samples()
    samples[12] += step_uv * 1e-6
    figures = figures_of(tmp_path, samples)
    assert figures["carry_over_pct"] == pytest.approx(100 * abs(step_uv) * 1e-6 / abs(samples[10] - samples[12]),
                                                      rel=1e-6)
    assert (figures["carry_over_pct"] > 0.05) == over


@pytest.mark.parametrize("carea, expected_pct", [(1.5e-15, -3.5286), (1.65e-15, 6.1186), (1.35e-15, -13.1757)])
def test_gain_error_against_the_plate_at_the_corner(tmp_path, carea, expected_pct):
    # 0.7 V over 2 x 0.6 pF is 0.58333 V/pF, and the plate of 8 units of
    # 12.86 um is 1323.04 um2 as the deck writes it, so 1.5 fF/um2 reads
    # 100 (0.58333 x 1.98456 / 1.2 - 1) %.
    figures = figures_of(tmp_path, transfer_samples(), carea=carea)
    assert figures["sensitivity_v_per_pf"] == pytest.approx(-0.7 / 1.2, rel=1e-6)
    assert figures["cf_plate_pf"] == pytest.approx(1323.0368 * carea * 1e12, rel=1e-5)
    assert figures["gain_error_pct"] == pytest.approx(expected_pct, abs=1e-3)
    assert figures["gain_error_nominal_pct"] == pytest.approx(100 * (0.7 / 1.2 * 2.0 / 1.2 - 1), abs=1e-4)


@pytest.mark.parametrize("excitation_v", [1.14, 1.26])
def test_gain_error_against_the_measured_excitation(tmp_path, excitation_v):
    # The same slope against Vs = 1.14 V reads 100 (0.58333 x 1.98456 / 1.14 - 1) %.
    figures = figures_of(tmp_path, transfer_samples(), excitation_v=excitation_v)
    expected = 100 * (0.7 / 1.2 * 1323.0368 * 1.5e-3 / excitation_v - 1)
    assert figures["gain_error_pct"] == pytest.approx(expected, abs=1e-3)
    assert abs(figures["gain_error_pct"] - (-3.5286)) > 3


def test_rising_output_reads_a_positive_slope(tmp_path):
    samples = transfer_samples([-value for value in straight()])
    figures = figures_of(tmp_path, samples)
    assert figures["sensitivity_v_per_pf"] == pytest.approx(0.7 / 1.2, rel=1e-6)


def test_offset_is_the_nominal_base_less_the_searched_one(tmp_path):
    figures = figures_of(tmp_path, transfer_samples(), centre_f=9.9e-12)
    assert figures["offset_ff"] == pytest.approx(100.0, rel=1e-6)
    assert figures["base_pf"] == pytest.approx(9.9, rel=1e-6)


def test_flat_output_fails(tmp_path):
    with pytest.raises(runner.RunError):
        figures_of(tmp_path, [0.0] * 24)


def test_cf_setting_block_has_no_full_span(tmp_path):
    samples = straight() + [0.35, 0.35]
    figures = figures_of(tmp_path, samples, locked_f=1.2e-12, deck=BENCHES / "transfer_cf4.sp")
    assert "inl_full_pct" not in figures
    assert figures["sensitivity_v_per_pf"] == pytest.approx(-0.7 / 2.4, rel=1e-5)
    assert figures["cf_plate_pf"] == pytest.approx(2 * 1.984555, rel=1e-5)


# ------------------------------------------------------------------------------
# Transfer bench with behavioural amplifiers in the integrator
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    return run(BENCHES / "transfer.sp", tmp_path_factory.mktemp("cubic") / "run", CUBIC)


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    return run(BENCHES / "transfer.sp", tmp_path_factory.mktemp("linear") / "run", LINEAR)


@pytest.fixture(scope="module")
def linear_cf8(tmp_path_factory):
    return run(BENCHES / "transfer_cf8.sp", tmp_path_factory.mktemp("linear_cf8") / "run", LINEAR)


def cubic_inl_pct(design, library, bench, figures, half_span_v):
    """End-point INL of x + (k/beta) x^3 over +-a, as a share of 2a."""
    cubic_term = case_parameters(CUBIC)["cubic"]
    beta = feedback_factor(design, library, bench, figures["base_pf"], ["cf0"])
    return 100 * (2 / (3 * math.sqrt(3))) * (cubic_term / beta) * half_span_v ** 3 / (2 * half_span_v)


def test_inl_of_a_cubic_amplifier(design, library, bench, cubic):
    expected = cubic_inl_pct(design, library, bench, cubic, bench["swing_v"])
    assert expected == pytest.approx(0.1, rel=0.1)
    assert agrees(cubic["inl_pct"], expected, 0.05), (cubic["inl_pct"], expected)
    assert not agrees(2 * cubic["inl_pct"], expected, 0.05)
    assert not agrees(cubic["inl_pct"] / 2, expected, 0.05)


def test_inl_full_of_a_cubic_amplifier(design, library, bench, cubic):
    half_span_v = abs(cubic["m_out23"] - cubic["m_out13"]) / 2
    expected = cubic_inl_pct(design, library, bench, cubic, half_span_v)
    assert agrees(cubic["inl_full_pct"], expected, 0.05), (cubic["inl_full_pct"], expected)


@pytest.mark.xfail(strict=True, reason="listed miss: with the 1 um reset switches the linear amplifier case reads "
                                       "0.00113 % INL at tt, past 0.001 %; with 3.72 um switches it read under it, "
                                       "and the source of the rest is not isolated")
def test_straight_line_has_no_inl(linear):
    assert case_parameters(LINEAR)["cubic"] == 0
    assert linear["inl_pct"] < 0.001, linear["inl_pct"]
    assert linear["inl_full_pct"] < 0.001, linear["inl_full_pct"]


@pytest.mark.parametrize("fixture, selected", [("linear", ["cf0"]), ("linear_cf8", ["cf0", "cf1", "cf2", "cf3"])])
def test_slope_of_a_linear_amplifier(request, design, library, bench, fixture, selected):
    figures = request.getfixturevalue(fixture)
    gain = case_parameters(LINEAR)["gain"]
    assert gain == 1000
    expected = expected_slope(design, library, bench, figures, selected, gain)
    measured = figures["sensitivity_v_per_pf"]
    assert agrees(measured, expected, SLOPE_TOLERANCE), (measured, expected)
    assert not agrees(-measured, expected, SLOPE_TOLERANCE)
    assert not agrees(2 * measured, expected, SLOPE_TOLERANCE)
    assert not agrees(measured / 2, expected, SLOPE_TOLERANCE)


@pytest.mark.parametrize("fixture, selected", [("linear", ["cf0"]), ("linear_cf8", ["cf0", "cf1", "cf2", "cf3"])])
def test_gain_error_of_a_linear_amplifier(request, design, library, bench, fixture, selected):
    figures = request.getfixturevalue(fixture)
    slope = expected_slope(design, library, bench, figures, selected, case_parameters(LINEAR)["gain"])
    expected = plate_gain_error_pct(design, bench, slope, selected)
    assert abs(figures["gain_error_pct"] - expected) <= 0.05, (figures["gain_error_pct"], expected)
    assert figures["cf_plate_pf"] == pytest.approx(plate_f(design, selected) * 1e12, rel=1e-5)
    # The reference is the plate alone: with the perimeter the figure would
    # move by more than the tolerance.
    with_perimeter = 100 * (abs(slope) * 1e12 * group_f(library, design, selected) / bench["excitation_v"] - 1)
    assert abs(figures["gain_error_pct"] - with_perimeter) > 0.5


def test_linear_amplifier_carries_nothing(linear, linear_cf8):
    assert linear["carry_over_pct"] < 0.005
    assert linear_cf8["carry_over_pct"] < 0.005


# ------------------------------------------------------------------------------
# Carry-over with a slow reset
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slow_reset(tmp_path_factory):
    """The transfer bench with ideal reset resistors of CARRY_RR_OHM, and the reset timing."""
    folder = tmp_path_factory.mktemp("slow_reset")
    netlist = NETLIST.read_text()
    rppd = re.compile(r"^Xrr(\d) (r\d) OUT VSS rppd .*$", re.MULTILINE)
    assert len(rppd.findall(netlist)) == 4
    (folder / "integrator.spice").write_text(rppd.sub(rf"Rrr\1 \2 OUT {CARRY_RR_OHM:g}", netlist))

    deck = (BENCHES / "transfer.sp").read_text()
    old_save, old_vo = "save v(out) v(exc) v(agnd) v(carea) v(vexc)\n", "let vo = v(out) - v(agnd)\n"
    assert deck.count(old_save) == 1 and deck.count(old_vo) == 1
    # Reset of cycle 11: the reset path closes at phi1 rising, the excitations
    # return at EXC falling, and the path opens at the next phi1 falling.
    timing = ("meas tran m_return trig v(xdut.phi1) val=0.6 rise=11 targ v(exc) val=0.6 fall=11\n"
              "meas tran m_closed trig v(xdut.phi1) val=0.6 rise=11 targ v(xdut.phi1) val=0.6 fall=12\n")
    deck = deck.replace(old_save, old_save.rstrip("\n") + " v(xdut.phi1)\n").replace(old_vo, old_vo + timing)
    (folder / "transfer.sp").write_text(deck)
    figures = run(folder / "transfer.sp", folder / "run", FAST, folder / "integrator.spice")
    log = (folder / "run" / runner.LOG).read_text()
    for name in ("m_return", "m_closed"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"no {name} in the log"
        figures[name] = float(match.group(1))
    return figures


def test_carry_over_of_a_slow_reset(design, library, bench, slow_reset):
    # With SUM held, Cf discharges through Rr from phi1 rising, the returning
    # excitations take back what the cycle put on Cf, and the rest decays
    # until phi1 falls. Finite gain adds Ctot/(A + 1) to Cf in that loop. The
    # amplifier is fast, so that its own settling after the return is short
    # against the 0.14 us before it.
    gain = case_parameters(FAST)["gain"]
    beta = feedback_factor(design, library, bench, slow_reset["base_pf"], ["cf0"])
    feedback = group_f(library, design, ["cf0"])
    tau = CARRY_RR_OHM * (feedback + feedback * (1 / beta - 1) / (gain + 1))
    returned, closed = slow_reset["m_return"], slow_reset["m_closed"]
    assert returned == pytest.approx(0.14e-6, rel=0.2, abs=0) and closed == pytest.approx(10e-6, rel=0.01, abs=0)
    kept = (1 - math.exp(-returned / tau)) * math.exp(-(closed - returned) / tau)
    held = math.exp(-(closed - returned) / tau)

    samples = [slow_reset[f"m_out{index}"] for index in range(13)]
    left = [0.0]
    for sample in samples[:-1]:
        left.append(-kept * sample + held * left[-1])
    expected = 100 * abs(left[12] - left[11]) / abs(samples[10] - samples[12])
    assert expected == pytest.approx(0.11, rel=0.2)
    assert slow_reset["carry_over_pct"] > 0.05
    assert agrees(slow_reset["carry_over_pct"], expected, 0.15), (slow_reset["carry_over_pct"], expected)
    assert not agrees(slow_reset["carry_over_pct"], 2 * expected, 0.15)
    assert not agrees(slow_reset["carry_over_pct"], expected / 2, 0.15)


# ------------------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["transfer", "transfer_cf8", "offset"])
def test_stuck_output_fails_the_search(tmp_path, name):
    folder = tmp_path / "run"
    with pytest.raises(runner.RunError):
        run(BENCHES / f"{name}.sp", folder, STUCK)
    log = (folder / runner.LOG).read_text()
    assert f"{name}: the offset search found no sensor base" in log


def test_transient_short_of_the_samples_fails(bench, tmp_path):
    deck = (BENCHES / "transfer.sp").read_text()
    stepped = f"\ntran {bench['transfer_step_ns']}n {bench['transfer_stop_us']}u\n"
    assert deck.count(stepped) == 1
    (tmp_path / "transfer.sp").write_text(deck.replace(stepped, f"\ntran {bench['transfer_step_ns']}n 60u\n"))
    with pytest.raises(runner.RunError, match="m_out3"):
        run(tmp_path / "transfer.sp", tmp_path / "run", LINEAR)


def test_offset_of_a_short_cref(design, library, tmp_path):
    # The last Cref units left out, 0.5 pF of them, put the nulling base
    # about 500 fF below the nominal sensor.
    netlist = NETLIST.read_text()
    count = design["integrator"]["cref_units"]
    dropped = round(count / 20)
    units = re.compile(r"^Xcref_(%s) .*\n" % "|".join(str(count - k) for k in range(dropped)), re.MULTILINE)
    assert len(units.findall(netlist)) == dropped
    (tmp_path / "integrator.spice").write_text(units.sub("", netlist))
    figures = run(BENCHES / "offset.sp", tmp_path / "run", LINEAR, tmp_path / "integrator.spice")
    cref = group_f(library, design, ["cref"]) * (count - dropped) / count
    expected_ff = (design["profile"]["sense_pf"] * 1e-12 - cref) * 1e15
    assert expected_ff == pytest.approx(500, rel=0.01)
    # The search stops within 1 mV of AGND, 1.7 fF at 0.58 V/pF.
    assert abs(figures["input_ff"] - expected_ff) <= 1e-3 / 0.58e12 * 1e15, (figures["input_ff"], expected_ff)
    assert figures["base_pf"] == pytest.approx(design["profile"]["sense_pf"] - figures["input_ff"] * 1e-3, abs=1e-6)


def test_transfer_search_holds_the_bench_steps(linear, tmp_path):
    # Cd1 and Cd2 stand in for part of the sensor during the search, so the
    # transfer bench finds the same base as the offset bench.
    offset = run(BENCHES / "offset.sp", tmp_path / "run", LINEAR)
    assert abs(linear["offset_ff"] - offset["input_ff"]) <= 1e-3 / 0.58e12 * 1e15, (linear, offset)


# ------------------------------------------------------------------------------
# Gain-error budget against the bench
# ------------------------------------------------------------------------------
# The sizer's predicted sensitivity holds every drawn cell's extracted
# SUM-to-OUT capacitance and the routing allowance. The same capacitance is
# put between SUM and OUT of the schematic bench, which runs with the
# schematic OTA at ff_cold, the budget's corner.

SENSITIVITY_TOLERANCE_PCT = 0.15


def wired_deck(path, capacitance_ff):
    deck = Path(path).read_text()
    head, control, tail = deck.partition("\n.control")
    return f"{head}\nCwiring sum out {capacitance_ff:.4f}f\n{control}{tail}"


def drawn_coupling_ff(design):
    predicted = design["predicted"]
    cells = sum(predicted[f"{cell}_sum_out_ff"]["value"] for cell in ("array", "switches", "ota"))
    return cells + size.ROUTING_ALLOWANCE_FF


@pytest.fixture(scope="module")
def wired(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wired")
    (folder / "transfer.sp").write_text(wired_deck(BENCHES / "transfer.sp", drawn_coupling_ff(design)))
    return runner.run(folder / "transfer.sp", folder / "run", "ff_cold", [DESIGN / "ota.spice", NETLIST])


def test_wired_deck_holds_one_coupling(design):
    deck = wired_deck(BENCHES / "transfer.sp", 12.5)
    assert deck.count("\nCwiring sum out 12.5000f\n") == 1
    assert deck.index("Cwiring") < deck.index("\n.control")


def test_predicted_sensitivity_against_the_bench(design, library, wired):
    predicted = design["predicted"]["sensitivity_ff_cold_pct"]["value"]
    measured = wired["gain_error_pct"]
    assert abs(measured - predicted) <= SENSITIVITY_TOLERANCE_PCT, (measured, predicted)

    # The couplings at twice or half their size would be seen
    share = drawn_coupling_ff(design) / group_plate_ff(design, library.area_ff_um2("ff_cold")) * 100
    assert share > 2 * SENSITIVITY_TOLERANCE_PCT
    assert abs(measured - (predicted - share)) > SENSITIVITY_TOLERANCE_PCT
    assert abs(measured - (predicted + share / 2)) > SENSITIVITY_TOLERANCE_PCT


def group_plate_ff(design, carea_ff_um2):
    """Plate of the fixed 2 pF group, fF."""
    unit = design["integrator"]["cf_unit"]
    return design["integrator"]["cf_units_per_group"] * unit["w"] * unit["l"] * carea_ff_um2


# The fast-hot crossing of the sign-off run (ff, 85 C, 1.14 V, typical
# passives) is not a corner of the tables, so its header is written here
# from the sign-off configuration.

def crossing_header(name, netlists):
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())
    entry = next(corner for corner in config["corner"] if corner["name"] == name)
    lines = [f".param vdd={entry['vdd']}", f".temp {entry['temp']}",
             f".lib cornerMOSlv.lib mos_{entry['process']}", f".lib cornerCAP.lib cap_{entry['cap']}",
             f".lib cornerRES.lib res_{entry['res']}"]
    return "\n".join(lines + [f".include {Path(netlist).resolve()}" for netlist in netlists]) + "\n"


@pytest.fixture(scope="module")
def wired_hot(design, tmp_path_factory):
    folder = runner.prepare(tmp_path_factory.mktemp("wired_hot") / "run")
    title, _, body = wired_deck(BENCHES / "transfer.sp", drawn_coupling_ff(design)).partition("\n")
    header = crossing_header("ff_hot_low", [DESIGN / "ota.spice", NETLIST])
    return runner.parse(runner.execute(folder, title + "\n" + header + body), folder)


def test_crossing_header_holds_the_fast_hot_corner():
    header = crossing_header("ff_hot_low", [NETLIST])
    for line in (".param vdd=1.14", ".temp 85", ".lib cornerMOSlv.lib mos_ff", ".lib cornerCAP.lib cap_typ",
                 ".lib cornerRES.lib res_typ"):
        assert line in header.splitlines(), line


def test_predicted_fast_hot_sensitivity_against_the_bench(design, wired_hot):
    predicted = design["predicted"]["sensitivity_ff_hot_low_pct"]["value"]
    measured = wired_hot["gain_error_pct"]
    assert abs(measured - predicted) <= SENSITIVITY_TOLERANCE_PCT, (measured, predicted)
