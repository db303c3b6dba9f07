# ==============================================================================
# test_size.py   Sizer equations, limits, corner picks and whole runs
# ==============================================================================

import math
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import yaml

from conftest import ROOT, SOURCE, agrees, assert_close_not_halved
from erdis import characterise, kit, profile, render, size
from erdis.size import SizeError

TABLES    = ROOT / "build"
PROFILES  = ROOT / "profiles"
OTHERS    = ("accel", "baro", "humidity")
BOLTZMANN = 1.380649e-23

# Round passive values, so every hand figure below can be redone on paper
PASSIVES = {
    "tt":      {"r_square_ohm": 250.0, "r_end_ohm": 50.0, "c_area_ff_um2": 1.5,  "c_edge_ff_um": 0.04},
    "ss_hot":  {"r_square_ohm": 280.0, "r_end_ohm": 50.0, "c_area_ff_um2": 1.65, "c_edge_ff_um": 0.04},
    "ff_cold": {"r_square_ohm": 225.0, "r_end_ohm": 50.0, "c_area_ff_um2": 1.35, "c_edge_ff_um": 0.04},
}

# MIM scale of the typ, wcs and bcs capacitor corners
SCALE = {"tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9}


class Library(size.Library):
    """The sizer's library with fixed passive values and operating points from a function."""

    def __init__(self, corners=size.SIGN_OFF, passives=PASSIVES, operating=None, density=None):
        self.root = ROOT / "build"
        self.corners = tuple(corners)
        self.passives = {corner: dict(passives[corner]) for corner in self.corners}
        self.tables = {}
        self.operating = operating
        self.densities = density

    def point(self, corner, model, length, width, current_ua):
        return self.operating(corner, model, length, width, current_ua)

    def density(self, corner, model, length, gm_id):
        return self.densities(corner, model, length, gm_id)


@pytest.fixture(scope="module")
def sense():
    return profile.load_named("worst_load", PROFILES)


def hand_beta(corner, cin_pf, feedback_pf=2.0):
    """Cf over everything on SUM: Cs and Cp external, Cref, Cf and the held groups on chip."""
    scale = SCALE[corner]
    cf = feedback_pf * scale
    total = 10.0 + 10.0 * scale + 30.0 + (8.0 - feedback_pf) * scale + cin_pf
    return cf / (cf + total)


# ------------------------------------------------------------------------------
# Corner picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, least, key, expected", [
    ({"a": 1, "b": 2},   True,  None, ("a", 1)),
    ({"a": 2, "b": 1},   True,  None, ("b", 1)),
    ({"a": 1, "b": 2},   False, None, ("b", 2)),
    ({"a": 2, "b": 1},   False, None, ("a", 2)),
    ({"a": -3, "b": 2},  True,  abs,  ("b", 2)),
    ({"a": 2, "b": -3},  True,  abs,  ("a", 2)),
    ({"a": -3, "b": 2},  False, abs,  ("a", -3)),
    ({"a": 2, "b": -3},  False, abs,  ("b", -3)),
    ({"a": -3, "b": 2},  True,  None, ("a", -3)),
])
def test_worst_picks_in_both_orders(values, least, key, expected):
    assert size.worst(values, key=key, least=least) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(SizeError, match="no corner"):
        size.worst({})


# ------------------------------------------------------------------------------
# Equations at one point
# ------------------------------------------------------------------------------

def test_kt_at_300_kelvin():
    assert size.kt(26.85) == pytest.approx(BOLTZMANN * 300, rel=1e-12, abs=0)
    assert size.kt(85) / size.kt(27) == pytest.approx(358.15 / 300.15, rel=1e-12, abs=0)


@pytest.mark.parametrize("corner, expected", [
    ("tt",      2 / (2 + 10 + 10 + 30 + 6 + 0.5)),
    ("ss_hot",  2.2 / (2.2 + 10 + 11 + 30 + 6.6 + 0.5)),
    ("ff_cold", 1.8 / (1.8 + 10 + 9 + 30 + 5.4 + 0.5)),
])
def test_beta_with_held_groups(sense, corner, expected):
    assert_close_not_halved(size.beta(sense, corner, 2.0, 0.5), expected, 1e-9)
    caps = size.network_caps(sense, corner, 2.0, 0.5)
    assert caps["cdes"] == pytest.approx(6 * SCALE[corner])


def test_beta_at_the_widest_setting_has_no_held_groups(sense):
    assert size.beta(sense, "tt", 8.0, 0.5) == pytest.approx(8 / (8 + 10 + 10 + 30 + 0.5))


def test_settle_need(sense):
    need = size.settle_need(sense, "tt", 6.0, 0.5)
    assert_close_not_halved(need, math.log(2000) / 5e-6 * 6e-12 / (2 / 58.5), 1e-9)
    assert need == pytest.approx(266.8e-6, rel=1e-3)


def test_agnd_noise_against_its_rc_filter(sense):
    noise_kt = size.kt(85)
    filter_rc = 2.6e6 * 45e-12
    expected = 2 * noise_kt / 45e-12 * (1 - math.exp(-10e-6 / filter_rc))
    value = size.agnd_noise_v2(noise_kt, {"r_ohm": 2.6e6, "c_pf": 45.0}, sense)
    assert_close_not_halved(value, expected, 1e-9)


@pytest.mark.parametrize("unit_ff, expected", [(125.0, 9.08), (250.0, 12.86)])
def test_cf_unit_side_on_its_grid(unit_ff, expected):
    # 1.5 s^2 + 0.16 s = C gives 9.0755 um at 125 fF and 12.8567 um at 250 fF
    library = Library()
    side = size.cf_unit_side(library, unit_ff)
    assert side == pytest.approx(expected, abs=1e-9)
    assert round(side / 0.01) * 0.01 == pytest.approx(side, abs=1e-12)
    capacitance = lambda s: 1.5 * s ** 2 + 0.04 * 4 * s
    assert library.capacitance_ff("tt", side, side) == pytest.approx(capacitance(side), rel=1e-12)
    assert abs(capacitance(side) - unit_ff) <= (3 * side + 0.16) * 0.005
    for neighbour in (side - 0.01, side + 0.01):
        assert abs(capacitance(neighbour) - unit_ff) > abs(capacitance(side) - unit_ff)


def test_passive_methods_by_hand():
    library = Library()
    assert library.capacitance_ff("tt", 26.0, 26.0) == pytest.approx(1.5 * 676 + 0.04 * 104)
    assert library.resistance("ss_hot", 1.0, 100.0) == pytest.approx(280 * 100 + 50)
    assert library.squares("tt", 25050.0) == pytest.approx(100.0)
    assert library.area_ff_um2("ff_cold") == 1.35


@pytest.mark.parametrize("width, finger, even, count", [
    (12.5, 6.0, False, 3), (12.0, 6.0, False, 2), (9.0, 4.0, True, 4), (8.0, 4.0, True, 2), (0.1, 4.0, False, 1)])
def test_fingers(width, finger, even, count):
    assert size.fingers(width, finger, even) == count


def test_snap_to_the_grid():
    assert size.snap(9.07551) == 9.075
    assert size.snap(9.0776) == 9.08


def test_figure_keeps_five_digits_and_refuses_nan():
    figures = size.Figures()
    figures.add("beta", 0.0341880341, "", "Cf / Ctot", "tt")
    assert figures.entries["beta"] == {"value": 0.034188, "unit": "", "equation": "Cf / Ctot", "corner": "tt"}
    with pytest.raises(SizeError, match="noise_ff is not finite"):
        figures.add("noise_ff", math.nan, "fF", "sum")


# ------------------------------------------------------------------------------
# Operating points from a table
# ------------------------------------------------------------------------------
# Two L values whose columns differ by a factor of 4, on a curve whose gm/ID
# falls over the whole sweep, so it is all strong inversion.

def point_table(tmp_path):
    rows = []
    for length, scale in ((1.0, 1.0), (2.0, 4.0)):
        for index, vgs in enumerate((0.3, 0.4, 0.5, 0.6)):
            density = 10.0 ** (index - 1)
            rows.append((length, vgs, density * 4e-6, 0.0, 0.0, scale * 2e-15, 20.0 - 4 * index,
                         density, scale * 50.0, 1e9, 0.4, scale * 0.1, scale * 1e-12, 1e-23, 0.8))
    path = tmp_path / "points.csv"
    characterise.write_table(path, "tt", "sg13_lv_nmos", rows)
    return characterise.load_table(path)


def test_point_at_a_swept_length(tmp_path):
    library = Library()
    library.tables["tt", "sg13_lv_nmos"] = point_table(tmp_path)
    point = size.Library.point(library, "tt", "sg13_lv_nmos", 1.0, 8.0, 8.0)
    # ID/W = 1 uA/um is the second row: gm/ID 16, gm/gds 50, Cgg 2 fF per 4 um
    assert point["gm"] == pytest.approx(16 * 8e-6, rel=1e-6, abs=0)
    assert point["gds"] == pytest.approx(16 * 8e-6 / 50, rel=1e-6, abs=0)
    assert point["cgg"] == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert point["ig"] == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_point_between_lengths_takes_the_geometric_mean(tmp_path):
    table = point_table(tmp_path)
    values = size.at_density(table, math.sqrt(2.0), 1.0)
    assert values["vdsat_v"] == pytest.approx(math.sqrt(0.1 * 0.4))
    assert values["gm_gds"] == pytest.approx(100.0)


@pytest.mark.parametrize("length, density, message", [
    (1.0, 100.01,  "outside the swept range"),
    (1.0, 0.0999,  "outside the swept range"),
    (0.1299, 1.0,  "outside 0.13 to 10.0 um"),
    (2.01, 1.0,    "L = 2.01 um is outside the swept range"),
])
def test_point_outside_the_table_raises(tmp_path, length, density, message):
    with pytest.raises(SizeError, match=message):
        size.at_density(point_table(tmp_path), length, density)


@pytest.mark.parametrize("density, gm_id", [(100.0, 8.0), (0.1, 20.0)])
def test_point_at_the_ends_of_the_sweep(tmp_path, density, gm_id):
    assert size.at_density(point_table(tmp_path), 1.0, density)["gm_id"] == pytest.approx(gm_id)


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cc_pf", [
    {"tt": 6.0, "ss_hot": 6.0, "ff_cold": 6.0},
    {"tt": 9.0, "ss_hot": 6.0, "ff_cold": 6.0},
])
def test_pair_size_by_hand(sense, cc_pf):
    # ID/W = 40 / (gm/ID), so the width at a corner is its gm need over 40 uS/um
    library = Library(density=lambda corner, model, length, gm_id: 40.0 / gm_id)
    needs = {corner: 1.25 * math.log(2000) / 5e-6 * cc_pf[corner] * 1e-12 / hand_beta(corner, 0.5)
             for corner in size.SIGN_OFF}
    greatest = max(needs.values())
    units = 2 * math.ceil(greatest / 17 * 1e6 / 2.5)
    width = 4.0 * size.fingers(greatest * 1e6 / 40.0, 4.0, even=True)

    result = size.pair_size(library, sense, cc_pf, 0.5, 1.0)
    assert result[0] == units
    assert result[1] == pytest.approx(width)
    for corner in size.SIGN_OFF:
        assert result[2][corner] == pytest.approx(needs[corner], rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Pair length from the droop
# ------------------------------------------------------------------------------

def droop_library(leak_a):
    """Gate current leak_a(corner, length) per pair device, whatever its width."""
    return Library(density=lambda corner, model, length, gm_id: 40.0 / gm_id,
                   operating=lambda corner, model, length, width, current: {
                       "ig": leak_a(corner, length), "cgg": 0.1e-12, "vgs_v": 0.4})


def hand_droop(leak_a, corner):
    # window T/2 - 5 us - 30 ns = 4.97 us, Cf = 2 pF times the corner's cap scale
    return leak_a * 4.97e-6 / (2e-12 * size.cap_scale(corner)) * 1e6


def test_droop_by_hand(sense):
    assert size.droop_uv(sense, "ff_cold", {"ig": 50e-12}) == pytest.approx(hand_droop(50e-12, "ff_cold"))
    assert size.droop_uv(sense, "ff_cold", {"ig": 50e-12}) == pytest.approx(138.06, abs=0.01)


@pytest.mark.parametrize("margin, length", [(0.999, 1.0), (1.001, 0.9)])
def test_pair_length_just_inside_and_past_the_target(sense, margin, length):
    # The least scale among the corners is bcs (ff_cold), where the droop is largest.
    limit = size.DROOP_TARGET_UV * 2e-12 * 0.9 / 4.97e-6 / 1e6
    leak = lambda corner, pair_l: limit * margin * (1.0 if pair_l == 1.0 else 0.5)
    assert size.pair_length(droop_library(leak), sense, {c: 7.0 for c in size.SIGN_OFF})[0] == length


@pytest.mark.parametrize("hot", ["tt", "ss_hot"])
def test_pair_length_takes_the_worst_corner(sense, hot):
    # Over the target at one corner only, in either of two corners
    limit = size.DROOP_TARGET_UV * 2e-12 / 4.97e-6 / 1e6
    leak = lambda corner, pair_l: limit * (1.2 if corner == hot and pair_l == 1.0 else 0.5)
    assert size.pair_length(droop_library(leak), sense, {c: 7.0 for c in size.SIGN_OFF})[0] == 0.9


def test_pair_length_refused_when_none_meets(sense):
    leak = lambda corner, pair_l: 1e-9
    with pytest.raises(SizeError, match="no input pair L .* droop"):
        size.pair_length(droop_library(leak), sense, {c: 7.0 for c in size.SIGN_OFF})


# ------------------------------------------------------------------------------
# Mirror finger and cascode bias limits
# ------------------------------------------------------------------------------

def mirror_library():
    return Library(operating=lambda corner, model, length, width, current: {"vdsat_v": 0.6 / width})


@pytest.mark.parametrize("tight", ["tt", "ff_cold"])
@pytest.mark.parametrize("headroom, finger", [
    (0.16, 4.0),
    (0.6 / 16 * 1.001, 16.0),
    (0.6 / 16 * 0.999, None),
])
def test_source_finger_limit(tight, headroom, finger):
    pair = {corner: {"vgs_v": 0.3} for corner in size.SIGN_OFF}
    pair[tight] = {"vgs_v": 0.6 - headroom}
    if finger is None:
        with pytest.raises(SizeError, match="no PMOS mirror finger"):
            size.source_finger(mirror_library(), pair)
    else:
        assert size.source_finger(mirror_library(), pair) == finger


BRANCH_UA = 10.0
MIRROR_W  = 36.0


def cascode_library(vcn):
    """Mirror and cascode give the window 0.6 to 0.9 V; vcn maps the bias width to its Vgs."""
    def operating(corner, model, length, width, current):
        if current == size.IBIAS_UA:
            return {"vgs_v": vcn[width]}
        return {"vgs_v": 0.5, "vdsat_v": 0.1}
    return Library(operating=operating)


FALLING = (0.95, 0.85, 0.76, 0.74, 0.70, 0.65, 0.62)


@pytest.mark.parametrize("voltages, width", [(FALLING, 1.0), (FALLING[::-1], 1.5)])
def test_cascode_bias_keeps_the_narrower_of_a_tie(voltages, width):
    library = cascode_library(dict(zip(size.CASCODE_BIAS_WS, voltages)))
    chosen, slack = size.cascode_bias(library, BRANCH_UA, MIRROR_W, 40.0)
    assert chosen == width
    assert slack == pytest.approx(0.14)


@pytest.mark.parametrize("vcn, fails", [(0.499, True), (0.501, False)])
def test_cascode_bias_limit(vcn, fails):
    library = cascode_library({width: vcn for width in size.CASCODE_BIAS_WS})
    if fails:
        with pytest.raises(SizeError, match="within 100 mV of the cascode window"):
            size.cascode_bias(library, BRANCH_UA, MIRROR_W, 40.0)
    else:
        assert size.cascode_bias(library, BRANCH_UA, MIRROR_W, 40.0) == (0.5, pytest.approx(-0.099))


# ------------------------------------------------------------------------------
# Analog-ground filter
# ------------------------------------------------------------------------------

ALLOWANCE_FF = 0.3
WORST_BETA   = 0.0342


def filter_noise_ff(result, temp_c):
    """Filter noise at the bcs capacitance from the closed form, referred to the input in fF."""
    r_ohm = result["r_ohm"] + 300e3
    c_f = result["c_pf"] * 0.9 * 1e-12
    power = 2 * size.kt(temp_c) / c_f * (1 - math.exp(-10e-6 / (r_ohm * c_f)))
    return math.sqrt(power) / WORST_BETA * 2e-12 / 1.2 * 1e15


@pytest.mark.parametrize("corners, temp_c", [
    (("tt", "ss_hot", "ff_cold"), 85), (("ff_cold", "ss_hot", "tt"), 85), (("ff_cold", "tt"), 27)])
def test_agnd_filter_meets_its_share_at_the_hottest_corner(sense, corners, temp_c):
    result = size.agnd_filter(Library(corners), sense, WORST_BETA, 0.0, ALLOWANCE_FF)
    assert result["c_pf"] == pytest.approx(result["units"] * (1.5 * 900 + 0.04 * 120) / 1000)
    assert filter_noise_ff(result, temp_c) == pytest.approx(ALLOWANCE_FF, rel=1e-6)
    assert result["divider_ohm"] == pytest.approx(1.2 / 1e-6)


def test_agnd_share_out_of_reach_raises(sense):
    with pytest.raises(SizeError, match="no analog-ground filter"):
        size.agnd_filter(Library(), sense, WORST_BETA, 0.0, 0.001)


@pytest.mark.parametrize("factor, fails", [(1.001, True), (0.999, False)])
def test_agnd_shift_limit(sense, factor, fails):
    library = Library()
    r_ohm = size.agnd_filter(library, sense, WORST_BETA, 0.0, ALLOWANCE_FF)["r_ohm"]
    leak = 5e-3 / (r_ohm + 300e3) * factor
    if fails:
        with pytest.raises(SizeError, match=r"shifts AGND by 5\.0 mV, over 5 mV"):
            size.agnd_filter(library, sense, WORST_BETA, leak, ALLOWANCE_FF)
    else:
        result = size.agnd_filter(library, sense, WORST_BETA, leak, ALLOWANCE_FF)
        assert result["shift_v"] == pytest.approx(leak * (r_ohm + 300e3))


# ------------------------------------------------------------------------------
# Reset resistor window
# ------------------------------------------------------------------------------

class CinOta:
    def cin_pf(self, corner):
        return 0.5


def spread(passives, corner):
    entry, typical = passives[corner], passives["tt"]
    return (entry["r_square_ohm"] * 100 + 50) / (typical["r_square_ohm"] * 100 + 50)


def margin_at(thresholds):
    """45 deg exactly where the drawn Rr times its spread reaches the corner's threshold."""
    def phase_margins(ota, corner, caps, ohms):
        return 1e5, 45.0 + 20 * math.log10(ohms / thresholds[corner])
    return phase_margins


def hand_greatest(passives):
    return {corner: 9.5e-6 / (math.log(1000) * 2e-12 * SCALE[corner] * spread(passives, corner))
            for corner in size.SIGN_OFF}


@pytest.mark.parametrize("ff_sheet, thresholds, low_corner, high_corner", [
    (225.0, {"tt": 200e3, "ss_hot": 230e3, "ff_cold": 150e3}, "ss_hot", "ss_hot"),
    (400.0, {"tt": 260e3, "ss_hot": 230e3, "ff_cold": 150e3}, "tt",     "ff_cold"),
])
def test_reset_window_by_hand(monkeypatch, sense, ff_sheet, thresholds, low_corner, high_corner):
    passives = dict(PASSIVES, ff_cold=dict(PASSIVES["ff_cold"], r_square_ohm=ff_sheet))
    monkeypatch.setattr(size, "phase_margins", margin_at(thresholds))
    greatest = hand_greatest(passives)
    least = {corner: thresholds[corner] / spread(passives, corner) for corner in size.SIGN_OFF}
    assert min(greatest, key=greatest.get) == high_corner
    assert max(least, key=least.get) == low_corner

    window = size.reset_window(Library(passives=passives), sense, CinOta())
    assert window["greatest"][0] == high_corner
    assert_close_not_halved(window["greatest"][1], greatest[high_corner], 1e-9)
    assert window["least"][0] == low_corner
    assert window["least"][1] == pytest.approx(least[low_corner], rel=1e-6)
    assert window["nominal"] == pytest.approx(math.sqrt(least[low_corner] * greatest[high_corner]), rel=1e-6)


@pytest.mark.parametrize("factor, message", [
    (1.001, "reset resistor window is empty"),
    (0.999, None),
])
def test_reset_window_limit(monkeypatch, sense, factor, message):
    thresholds = {"tt": min(hand_greatest(PASSIVES).values()) * factor, "ss_hot": 100e3, "ff_cold": 100e3}
    monkeypatch.setattr(size, "phase_margins", margin_at(thresholds))
    if message:
        with pytest.raises(SizeError, match=message):
            size.reset_window(Library(), sense, CinOta())
    else:
        assert size.reset_window(Library(), sense, CinOta())["least"][0] == "tt"


def test_reset_margin_out_of_reach_names_its_corner(monkeypatch, sense):
    thresholds = {"tt": 100e3, "ss_hot": 10e6 * spread(PASSIVES, "ss_hot") * 1.001, "ff_cold": 100e3}
    monkeypatch.setattr(size, "phase_margins", margin_at(thresholds))
    with pytest.raises(SizeError, match="no Rr up to 10 MOhm gives 45 deg in reset at ss_hot"):
        size.reset_window(Library(), sense, CinOta())


# ------------------------------------------------------------------------------
# Phase margin of an analytic loop
# ------------------------------------------------------------------------------

def loop(gain, poles):
    s = 1j * size.FREQUENCIES
    value = gain * np.ones(len(s), dtype=complex)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def crossing(gain, first, second):
    """Unity frequency and margin of A0 / ((1 + s/p1)(1 + s/p2)), from the quadratic in f^2."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def test_single_pole_loop_has_90_degrees():
    unity, margin = size.margins(loop(1000.0, [1e3]))
    assert_close_not_halved(unity, 1e3 * math.sqrt(1000.0 ** 2 - 1), 0.01)
    assert margin == pytest.approx(90.0, abs=0.2)


@pytest.mark.parametrize("second", [1e6, 3e5])
def test_two_pole_loop_margin(second):
    expected_unity, expected_margin = crossing(1e4, 100.0, second)
    unity, margin = size.margins(loop(1e4, [100.0, second]))
    assert_close_not_halved(unity, expected_unity, 0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert not agrees(2 * margin, expected_margin, 0.1) and not agrees(margin / 2, expected_margin, 0.1)


@pytest.mark.parametrize("gain, poles", [(1.0, [1e3]), (0.5, [1e3]), (1e6, [1e10])])
def test_loop_without_a_crossing_raises(gain, poles):
    with pytest.raises(SizeError, match="does not cross unity"):
        size.margins(loop(gain, poles))


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def linear_gain(monkeypatch, gain, slope):
    monkeypatch.setattr(size, "gain_curve",
                        lambda ota, corner, outputs: gain * (1 + slope * (np.asarray(outputs) - size.AGND)))


def test_constant_gain_has_no_inl(monkeypatch):
    linear_gain(monkeypatch, 2000.0, 0.0)
    assert size.transfer_inl(None, "tt", 0.5) < 1e-9


@pytest.mark.parametrize("slope", [0.2, -0.2])
def test_gain_linear_in_vout_gives_a_bow(monkeypatch, slope):
    # Vin(x) = ln(1 + k x)/(A0 k), whose square term k x^2/(2 A0 beta) bows
    # the transfer by k s^2/(2 A0 beta) at mid-scale against the end-point line.
    linear_gain(monkeypatch, 2000.0, slope)
    expected = abs(slope) * 0.35 ** 2 / (2 * 2000.0 * 0.5) / 0.7 * 100
    assert_close_not_halved(size.transfer_inl(None, "tt", 0.5), expected, 0.02)


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# At bcs (ff_cold) the plate gives 1.35 fF/um2 and the edge 0.04 fF/um, so
# every share below can be redone on paper.

CASES = ROOT / "tests" / "cases" / "size"

WIRING = {
    16: {"units": 16, "side_um": 9.08,  "cref_units": 80, "area_um2": 21000.0, "sum_out_ff": 17.5},
    8:  {"units": 8,  "side_um": 12.86, "cref_units": 40, "area_um2": 22600.0, "sum_out_ff": 11.9},
}

FLAT_BETA = dict.fromkeys(size.SIGN_OFF, 0.05)

# Drawn couplings beside the array: a hand set, and a smaller one that the
# stubbed design draws with
COUPLINGS  = {"switches": 4.0, "ota": 0.5}
STUBBED    = {"switches": 1.5, "ota": 0.25}
ANNOTATION = {"couplings": {cell: {"sum_out_ff": value, "sum_other_ff": 1.0} for cell, value in STUBBED.items()},
              "ota": {"digest": "0" * 16, "gain": {}}}
NO_COUPLING = {"couplings": {cell: {"sum_out_ff": 0.0, "sum_other_ff": 0.0} for cell in COUPLINGS},
               "ota": {"digest": "0" * 16, "gain": {}}}


class GainOta:
    """An OTA that only carries its output length and Cc."""

    def __init__(self, out_l=2.0, cc_units=7):
        self.out_l, self.cc_units = out_l, cc_units


def candidate(units, area, total_pct):
    """A candidate array whose shares at bcs, with A beta = 500 and no cell
    coupling, add up to total_pct."""
    side = size.cf_unit_side(Library(), size.CF_GROUP_PF * 1000 / units)
    plate = 1.35 * side ** 2 * units
    fixed = 0.04 * 4 / (1.35 * side) * 100 + 5.0 / plate * 100 + 100 / 500
    return {"units": units, "side_um": side, "cref_units": 5 * units, "area_um2": area,
            "sum_out_ff": (total_pct - fixed) / 100 * plate}


def choose(monkeypatch, wiring, gains=None, annotation=NO_COUPLING, raisable=True):
    """choose_array with a gain for each output length; A = 1e4 at 2 um."""
    gains = gains or {2.0: 1e4, 3.0: 1e4}

    def size_ota(library, sense, cc_units, out_l=size.OUTPUT_L):
        if not raisable:
            raise SizeError("no output current up to 80 uA meets the phase margin, gain and swing")
        return GainOta(out_l, cc_units), None, None

    monkeypatch.setattr(size, "drawn_gains",
                        lambda annotation, ota, figure="least_db": (dict.fromkeys(size.SIGN_OFF, gains[ota.out_l]),
                                                                    "stub"))
    monkeypatch.setattr(size, "size_ota", size_ota)
    ota, entry, lines, total, _, _, corner, raised = size.choose_array(Library(), None, wiring, annotation,
                                                                       GainOta(), FLAT_BETA)
    return entry, lines, total, corner, raised, ota


def test_array_budget_by_hand():
    # 8 units of 12.86 um: plate 1.35 x 165.3796 x 8 = 1786.0997 fF and
    # perimeter 0.04 x 4 x 12.86 x 8 = 16.4608 fF; A beta = 5000 x 0.0317 = 158.5
    entry = {"units": 8, "side_um": 12.86, "cref_units": 40, "area_um2": 22598.2, "sum_out_ff": 11.8909}
    lines, total = size.array_budget(Library(), entry, COUPLINGS, 5000.0, 0.0317, "ff_cold")
    hand = {"perimeter": 0.9216059, "array": 0.6657467, "switches": 0.2239517, "ota": 0.02799396,
            "finite_gain": 0.6309148, "routing": 0.2799396}
    assert list(lines) == list(hand)
    for name, value in hand.items():
        assert lines[name] == pytest.approx(value, rel=1e-6), name
    assert total == pytest.approx(2.7501527, rel=1e-6)


@pytest.mark.parametrize("cell, share", [("switches", 0.2239517), ("ota", 0.02799396)])
def test_budget_without_one_cell_loses_its_share(cell, share):
    entry = {"units": 8, "side_um": 12.86, "cref_units": 40, "area_um2": 22598.2, "sum_out_ff": 11.8909}
    _, whole = size.array_budget(Library(), entry, COUPLINGS, 5000.0, 0.0317, "ff_cold")
    _, without = size.array_budget(Library(), entry, dict(COUPLINGS, **{cell: 0.0}), 5000.0, 0.0317, "ff_cold")
    assert whole - without == pytest.approx(share, rel=1e-5)


def test_budget_with_routing_past_its_allowance(monkeypatch):
    # One fF past the 5 fF allowance adds 1 / 1786.0997 fF of plate
    entry = {"units": 8, "side_um": 12.86, "cref_units": 40, "area_um2": 22598.2, "sum_out_ff": 11.8909}
    _, whole = size.array_budget(Library(), entry, COUPLINGS, 5000.0, 0.0317, "ff_cold")
    monkeypatch.setattr(size, "ROUTING_ALLOWANCE_FF", 6.0)
    _, past = size.array_budget(Library(), entry, COUPLINGS, 5000.0, 0.0317, "ff_cold")
    assert past - whole == pytest.approx(0.0559879, rel=1e-5)


@pytest.mark.parametrize("cell", ["switches", "ota"])
def test_budget_without_a_cell_extraction_names_it(cell):
    entry = {"units": 8, "side_um": 12.86, "cref_units": 40, "area_um2": 22598.2, "sum_out_ff": 11.8909}
    couplings = {name: value for name, value in COUPLINGS.items() if name != cell}
    with pytest.raises(SizeError, match=f"no extracted coupling of the {cell} cell"):
        size.array_budget(Library(), entry, couplings, 5000.0, 0.0317, "ff_cold")


@pytest.mark.parametrize("corners", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_budget_corner_is_bcs(corners):
    assert size.bcs_corner(Library(corners)) == "ff_cold"


@pytest.mark.parametrize("factor, raised", [(0.9999, "nothing raised"), (1.0001, "A beta raised, output device L 3 um")])
def test_choose_array_raises_a_beta_just_past_the_budget(monkeypatch, factor, raised):
    # The 16-unit array is the smaller. Past the budget the output L of 3 um
    # doubles A, which halves the 0.2 % finite-gain share.
    wiring = {16: candidate(16, 100.0, 2.7 * factor), 8: candidate(8, 200.0, 2.0)}
    entry, lines, total, corner, said, ota = choose(monkeypatch, wiring, gains={2.0: 1e4, 3.0: 2e4})
    assert entry["units"] == 16 and corner == "ff_cold" and said == raised
    assert ota.out_l == (2.0 if factor < 1 else 3.0)
    assert total == pytest.approx(2.7 * factor - (0.1 if factor > 1 else 0.0), rel=1e-9)
    assert total == pytest.approx(sum(lines.values()), rel=1e-12)


@pytest.mark.parametrize("raisable", [True, False])
def test_choose_array_raises_the_unit_when_a_beta_is_not_enough(monkeypatch, raisable):
    wiring = {16: candidate(16, 100.0, 2.9), 12: candidate(12, 150.0, 2.8), 8: candidate(8, 200.0, 2.0)}
    entry, _, total, _, said, ota = choose(monkeypatch, wiring, gains={2.0: 1e4, 3.0: 2e4}, raisable=raisable)
    assert entry["units"] == 8 and said == "unit raised to 8 units of 12.86 um"
    assert ota.out_l == 2.0 and total == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("order", [(16, 8), (8, 16)])
@pytest.mark.parametrize("smaller", [16, 8])
def test_choose_array_takes_the_least_area(monkeypatch, order, smaller):
    wiring = {units: candidate(units, 100.0 if units == smaller else 100.1, 2.0) for units in order}
    assert choose(monkeypatch, wiring)[0]["units"] == smaller


@pytest.mark.parametrize("order", [(16, 12, 8), (8, 12, 16)])
def test_choose_array_tie_takes_more_units(monkeypatch, order):
    wiring = {units: candidate(units, 100.0, 2.0) for units in order}
    assert choose(monkeypatch, wiring)[0]["units"] == 16


@pytest.mark.parametrize("units", [15, 9, 18, 6])
def test_choose_array_skips_a_unit_count_out_of_rule(monkeypatch, units):
    wiring = {units: candidate(units, 1.0, 2.0), 12: candidate(12, 100.0, 2.0)}
    assert choose(monkeypatch, wiring)[0]["units"] == 12
    with pytest.raises(SizeError, match="no candidate capacitor array"):
        choose(monkeypatch, {units: candidate(units, 1.0, 2.0)})


def test_choose_array_none_inside_names_every_try(monkeypatch):
    wiring = {16: candidate(16, 100.0, 3.1), 8: candidate(8, 200.0, 2.8)}
    with pytest.raises(SizeError, match=r"to 2\.7 % at ff_cold, with A beta raised or with a larger unit than "
                                        r"16 units of 9\.08 um: 16 units, output L 2 um: 3\.10 %.*"
                                        r"16 units, output L 3 um: 3\.00 %.*8 units, output L 2 um: 2\.80 %"):
        choose(monkeypatch, wiring, gains={2.0: 1e4, 3.0: 2e4})


def test_choose_array_none_inside_names_the_shares(monkeypatch):
    wiring = {16: candidate(16, 100.0, 3.1), 8: candidate(8, 200.0, 2.8)}
    with pytest.raises(SizeError) as caught:
        choose(monkeypatch, wiring, annotation=ANNOTATION)
    for units, entry in wiring.items():
        lines, total = size.array_budget(Library(), entry, STUBBED, 1e4, 0.05, "ff_cold")
        shares = ", ".join(f"{name} {value:.2f}" for name, value in lines.items())
        assert f"{units} units, output L 2 um: {total:.2f} % ({shares})" in str(caught.value)


def test_wiring_case_loads():
    assert size.load_wiring(CASES / "wiring.yaml") == WIRING


def test_missing_wiring_raises(tmp_path):
    path = tmp_path / "wiring.yaml"
    with pytest.raises(SizeError, match="no readable array wiring") as caught:
        size.load_wiring(path)
    assert str(path) in str(caught.value)


def wiring_variant(tmp_path, change):
    path = tmp_path / "wiring.yaml"
    path.write_text(change((CASES / "wiring.yaml").read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: "candidates: [unclosed\n",                             "no readable array wiring"),
    (lambda text: "",                                                    "no readable array wiring"),
    (lambda text: "- units: 8\n",                                        "no readable array wiring"),
    (lambda text: text.replace("- units: 8", "- count: 8"),              "no readable array wiring"),
    (lambda text: text.replace("- units: 8", "- units: eight"),          "no readable array wiring"),
    (lambda text: text.replace("  sum_out_ff: 11.9\n", ""),              "array of 8 units has no sum_out_ff"),
    (lambda text: text.replace("sum_out_ff: 11.9", "sum_out_ff: .nan"),  "array of 8 units has no sum_out_ff"),
    (lambda text: text.replace("area_um2: 21000.0", "area_um2: .inf"),   "array of 16 units has no area_um2"),
    (lambda text: text.replace("side_um: 12.86", "side_um: true"),       "array of 8 units has no side_um"),
    (lambda text: text.replace("cref_units: 80", "cref_units: many"),    "array of 16 units has no cref_units"),
    (lambda text: "candidates: []\n",                                    "no candidate array"),
])
def test_garbled_wiring_raises(tmp_path, change, message):
    path = wiring_variant(tmp_path, change)
    with pytest.raises(SizeError, match=message) as caught:
        size.load_wiring(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("change", [
    pytest.param(lambda text: text.replace("- units: 8", "- units: true"),          id="units_boolean"),
    pytest.param(lambda text: text.replace("- units: 8", "- units: 8.5"),           id="units_fractional"),
    pytest.param(lambda text: text.replace("- units: 8", "- units: 16"),            id="units_repeated"),
    pytest.param(lambda text: text.replace("side_um: 12.86", "side_um: 0.0"),       id="side_zero"),
    pytest.param(lambda text: text.replace("sum_out_ff: 11.9", "sum_out_ff: -11.9"), id="sum_out_negative"),
])
def test_wiring_out_of_range_raises(tmp_path, change):
    with pytest.raises(SizeError):
        size.load_wiring(wiring_variant(tmp_path, change))


# ------------------------------------------------------------------------------
# Whole design on stubs
# ------------------------------------------------------------------------------
# Each stubbed quantity takes three distinct values, laid on the corners in
# the given order, so every pick inside design is seen both ways round.

QUANTITIES = {
    "pm":        (52.0, 61.0, 70.0),
    "ugf":       (3e5, 4e5, 5e5),
    "gm1":       (410e-6, 470e-6, 540e-6),
    "need":      (300e-6, 340e-6, 380e-6),
    "settling":  (0.01, 0.02, 0.03),
    "quarter":   (3.0, 4.0, 5.0),
    "gain":      (6000.0, 7000.0, 8000.0),
    "swing":     (5000.0, 5500.0, 6000.0),
    "inl":       (0.005, 0.01, 0.02),
    "inl_short": (0.05, 0.08, 0.1),
    "noise":     (0.40, 0.45, 0.50),
    "cin":       (0.5, 3.0, 8.0),
    "leak":      (10e-12, 20e-12, 40e-12),
}

ORDERS = [("tt", "ss_hot", "ff_cold"), ("ff_cold", "tt", "ss_hot")]


class StubOta:
    current_ua = 80.0
    out_l = 2.0

    def __init__(self, values, cc_units, tail_units=20, pair_l=1.0):
        self.values, self.cc_units = values, cc_units
        self.tail_units, self.pair_l = tail_units, pair_l

    def cin_pf(self, corner):
        return self.values["cin"][corner]

    def points(self, corner):
        return {"mp1": {"gm": self.values["gm1"][corner], "ig": self.values["leak"][corner]},
                "mp2": {"ig": 20e-12}}

    def replace(self, **changes):
        fields = {"tail_units": self.tail_units, "pair_l": self.pair_l, **changes}
        return StubOta(self.values, self.cc_units, **fields)


def stub_design(monkeypatch, order, gain=None, noise_at=lambda cc_units: 1.0, areas=None):
    """Stubs for every step that reads the tables, with values laid on the corners in order."""
    values = {name: dict(zip(order, entries)) for name, entries in QUANTITIES.items()}
    if gain is not None:
        values["gain"] = values["swing"] = {corner: gain for corner in order}

    def noise_budget(library, sense, ota, rr_ohm, agnd, driver_ron, kt_of=size.kt):
        budget = {}
        for corner in library.corners:
            temp = kit.CORNERS[corner]["temp"]
            total = values["noise"][corner] * noise_at(ota.cc_units) * math.sqrt(kt_of(temp) / size.kt(temp))
            power = (total / 1000.0) ** 2
            budget[corner] = {"integrate_v2": 0.5 * power, "reset_ota_v2": 0.3 * power,
                              "reset_rr_v2": 0.1 * power, "drivers_v2": 0.05 * power,
                              "agnd_v2": 0.05 * power, "total_ff": total, "scale_ff_per_v": 1000.0}
        return budget

    def settling_error(ota, corner, caps, window_s):
        return values["quarter" if ota.tail_units < 20 else "settling"][corner]

    def transfer_inl(ota, corner, b):
        return values["inl_short" if ota.pair_l == kit.LENGTH_MIN_UM else "inl"][corner]

    def estimate_area(library, sense, ota, agnd, rr_squares, array):
        return {"total": areas[ota.cc_units]}

    stubs = {
        "size_ota":       lambda library, sense, cc_units, out_l=size.OUTPUT_L: (StubOta(values, cc_units),
                                                                               values["need"], -0.012),
        "drawn_gains":    lambda annotation, ota, figure="least_db": (values["swing"], "the stubbed swing gain"),
        "crossing_gain":  lambda annotation, ota, corner, reference, figure="slope_db": values["swing"][reference],
        "reset_window":   lambda library, sense, ota: {"least": ("ff_cold", 190e3), "greatest": ("ss_hot", 560e3),
                                                       "nominal": math.sqrt(190e3 * 560e3)},
        "switch_on":      lambda library, corner, model, vgs, length, width: (600.0 / width, 2e-15 * width),
        "phase_margins":  lambda ota, corner, caps, ohms: (values["ugf"][corner], values["pm"][corner]),
        "open_loop_gain": lambda ota, corner: values["gain"][corner],
        "gain_curve":     lambda ota, corner, outputs: np.full(len(outputs), values["swing"][corner]),
        "noise_budget":   noise_budget,
        "settling_error": settling_error,
        "transfer_inl":   transfer_inl,
    }
    if areas is not None:
        stubs["estimate_area"] = estimate_area
    for name, stub in stubs.items():
        monkeypatch.setattr(size, name, stub)
    return values


LEAST    = ["gm1_us", "pm_integrate_deg", "pm_reset_deg", "pm_integrate_cf8_deg", "pm_reset_cf8_deg",
            "dc_gain_db", "gain_min_db"]
GREATEST = ["gm1_need_us", "settling_error_pct", "inl_pct", "noise_ff"]
FAULTED  = ["input_pair_l_min.inl_pct", "tail_width_quarter.settling_error_pct", "kt_halved.noise_ff"]


@pytest.fixture(params=ORDERS, ids=["tt_low", "ff_cold_low"])
def designed(request, monkeypatch, sense):
    order = request.param
    values = stub_design(monkeypatch, order)
    return order, values, size.design(sense, Library(), WIRING, ANNOTATION)


def test_least_picks_inside_design(designed):
    order, values, result = designed
    entries = result["figures"].entries
    for name in LEAST:
        assert entries[name]["corner"] == order[0], name
    assert entries["pm_integrate_deg"]["value"] == 52.0
    assert entries["ugf_integrate_hz"] == dict(entries["ugf_integrate_hz"], value=3e5, corner=order[0])
    assert entries["gm1_us"]["value"] == pytest.approx(410.0)
    assert entries["dc_gain_db"]["value"] == pytest.approx(20 * math.log10(6000.0), rel=1e-5)


def test_greatest_picks_inside_design(designed):
    order, values, result = designed
    entries = result["figures"].entries
    for name in GREATEST:
        assert entries[name]["corner"] == order[2], name
    assert entries["gm1_need_us"]["value"] == pytest.approx(380.0)
    assert entries["noise_ff"]["value"] == pytest.approx(0.5)
    assert entries["noise_integrate_ff"]["value"] == pytest.approx(0.5 * math.sqrt(0.5), rel=1e-4)
    for name in FAULTED:
        assert result["faulted"].entries[name]["corner"] == order[2], name
    assert result["faulted"].entries["input_pair_l_min.inl_pct"]["value"] == 0.1
    assert result["faulted"].entries["tail_width_quarter.settling_error_pct"]["value"] == 5.0


def test_kt_halved_takes_noise_power_by_half(designed):
    _, _, result = designed
    halved = result["faulted"].entries["kt_halved.noise_ff"]["value"]
    assert_close_not_halved(halved, 0.5 / math.sqrt(2), 1e-4)


def test_beta_and_gain_error_picks_inside_design(designed):
    order, values, result = designed
    betas = {corner: hand_beta(corner, values["cin"][corner]) for corner in size.SIGN_OFF}
    least = min(betas, key=betas.get)
    entries = result["figures"].entries
    assert entries["beta"]["corner"] == least
    assert entries["beta"]["value"] == pytest.approx(betas[least], rel=1e-4)

    # The 16-unit array is the smaller, but its shares add up to 3.2 %, so 8 units are drawn
    assert (result["cf_units"], result["unit_side"], result["cref_units"]) == (8, 12.86, 40)

    # Plate over plate with its edge at every corner's MIM, 8 units of 12.86 um
    side, units, extra = 12.86, 8, 11.9 + 5.0
    plate = {corner: PASSIVES[corner]["c_area_ff_um2"] * side ** 2 for corner in size.SIGN_OFF}
    edge = 0.04 * 4 * side
    loop = {corner: 1 + 1 / (values["gain"][corner] * betas[corner]) for corner in size.SIGN_OFF}
    errors = {corner: plate[corner] / (plate[corner] + edge) / loop[corner] - 1 for corner in size.SIGN_OFF}
    largest = max(errors, key=lambda corner: abs(errors[corner]))
    assert entries["gain_error_pct"]["corner"] == largest
    assert entries["gain_error_pct"]["value"] == pytest.approx(errors[largest] * 100, rel=1e-4)

    # The drawn slope and the dropped unit count every cell's SUM-to-OUT
    # capacitance and the routing, with the drawn OTA's gain
    extra += sum(STUBBED.values())
    drawn_loop = {corner: 1 + 1 / (values["swing"][corner] * betas[corner]) for corner in size.SIGN_OFF}
    drawn = {corner: units * plate[corner] / (units * (plate[corner] + edge) + extra) / drawn_loop[corner] - 1
             for corner in size.SIGN_OFF}
    for corner in size.SIGN_OFF:
        entry = entries[f"sensitivity_{corner}_pct"]
        assert entry["value"] == pytest.approx(drawn[corner] * 100, rel=1e-4), corner
    dropped = {corner: (1 + drawn[corner]) * 8 / 7 - 1 for corner in size.SIGN_OFF}
    greatest = max(dropped, key=lambda corner: abs(dropped[corner]))
    faulted = result["faulted"].entries["cf_unit_dropped.gain_error_pct"]
    assert faulted["corner"] == greatest
    assert faulted["value"] == pytest.approx(dropped[greatest] * 100, rel=1e-4)

    # Budget shares at bcs, with the least gain over the swing
    bcs_plate = 1.35 * side ** 2 * units
    shares = {"perimeter": edge / (1.35 * side ** 2) * 100, "array": 11.9 / bcs_plate * 100,
              "switches": 1.5 / bcs_plate * 100, "ota": 0.25 / bcs_plate * 100,
              "finite_gain": 100 / (values["swing"]["ff_cold"] * betas["ff_cold"]),
              "routing": 5.0 / bcs_plate * 100}
    for name, value in shares.items():
        entry = entries[f"gain_budget_{name}_pct"]
        assert entry["corner"] == "ff_cold", name
        assert entry["value"] == pytest.approx(value, rel=1e-4), name
    assert entries["gain_budget_pct"]["value"] == pytest.approx(sum(shares.values()), rel=1e-4)
    assert entries["array_sum_out_ff"]["value"] == 11.9


@pytest.mark.parametrize("sum_out_ff, routing_ff", [(0.0, 0.0), (17.5, 0.0), (0.0, 5.0), (17.5, 5.0)])
def test_dropped_unit_from_a_clean_gain(monkeypatch, sense, sum_out_ff, routing_ff):
    # No edge capacitance and a gain of 1e15 leave no gain error on the
    # schematic, so the drawn one is the array and routing alone. Every
    # candidate is then inside the budget and the smaller 16-unit one is drawn.
    stub_design(monkeypatch, ORDERS[0], gain=1e15)
    monkeypatch.setattr(size, "ROUTING_ALLOWANCE_FF", routing_ff)
    passives = {corner: dict(entry, c_edge_ff_um=0.0) for corner, entry in PASSIVES.items()}
    wiring = {units: dict(entry, sum_out_ff=sum_out_ff) for units, entry in WIRING.items()}
    result = size.design(sense, Library(passives=passives), wiring, NO_COUPLING)
    assert result["cf_units"] == 16
    assert abs(result["figures"].entries["gain_error_pct"]["value"]) < 1e-9

    plate = {corner: 16 * PASSIVES[corner]["c_area_ff_um2"] * 9.08 ** 2 for corner in size.SIGN_OFF}
    dropped = {corner: plate[corner] / (plate[corner] + sum_out_ff + routing_ff) * 16 / 15 - 1
               for corner in size.SIGN_OFF}
    greatest = max(dropped, key=lambda corner: abs(dropped[corner]))
    faulted = result["faulted"].entries["cf_unit_dropped.gain_error_pct"]
    assert_close_not_halved(faulted["value"], dropped[greatest] * 100, 1e-4)
    if sum_out_ff + routing_ff:
        assert faulted["corner"] == "ss_hot"
        assert faulted["value"] < 100 / 15 - 0.01
    else:
        assert faulted["value"] == pytest.approx(100 / 15, rel=1e-4)


def test_reset_window_figures_of_design(designed):
    _, _, result = designed
    entries = result["figures"].entries
    assert entries["rr_least_kohm"] == dict(entries["rr_least_kohm"], value=190.0, corner="ff_cold")
    assert entries["rr_greatest_kohm"] == dict(entries["rr_greatest_kohm"], value=560.0, corner="ss_hot")
    assert entries["rr_kohm"]["value"] == pytest.approx(math.sqrt(190 * 560), rel=1e-4)


# ------------------------------------------------------------------------------
# Noise target and area limit of design
# ------------------------------------------------------------------------------

EDGE_FF = math.sqrt(0.5 ** 2 + 0.1 ** 2)


@pytest.mark.parametrize("target, fails", [(0.05, True), (EDGE_FF * 0.9999, True), (EDGE_FF * 1.0001, False)])
def test_noise_target_limit(monkeypatch, sense, target, fails):
    stub_design(monkeypatch, ORDERS[0], areas=dict.fromkeys(range(4, 13), 50000.0))
    monkeypatch.setattr(size, "NOISE_TARGET_FF", target)
    if fails:
        with pytest.raises(SizeError, match="no Miller capacitor up to 12 units leaves 0.1 fF"):
            size.design(sense, Library(), WIRING, ANNOTATION)
    else:
        assert size.design(sense, Library(), WIRING, ANNOTATION)["ota"].cc_units == 4


def test_least_cc_that_leaves_the_filter_its_share(monkeypatch, sense):
    # Noise falls with Cc and first leaves the filter its share at 7 units
    stub_design(monkeypatch, ORDERS[0], noise_at=lambda cc_units: math.sqrt(12.5 / cc_units),
                areas=dict.fromkeys(range(4, 13), 50000.0))
    assert size.design(sense, Library(), WIRING, ANNOTATION)["ota"].cc_units == 7


@pytest.mark.parametrize("areas, cc_units", [
    ({4: 80000.0},                  4),
    ({4: 80000.1, 5: 79999.9},      5),
    ({4: 81000.0, 5: 80500.0, 6: 80000.0}, 6),
])
def test_least_cc_inside_the_area_limit(monkeypatch, sense, areas, cc_units):
    stub_design(monkeypatch, ORDERS[0], areas={**dict.fromkeys(range(4, 13), 90000.0), **areas})
    result = size.design(sense, Library(), WIRING, ANNOTATION)
    assert result["ota"].cc_units == cc_units
    assert result["figures"].entries["area_estimate_um2"]["value"] == pytest.approx(areas[cc_units], rel=1e-4)


def test_area_past_the_limit_at_every_cc_raises(monkeypatch, sense):
    stub_design(monkeypatch, ORDERS[0], areas=dict.fromkeys(range(4, 13), 80000.1))
    with pytest.raises(SizeError, match=r"within 80000 um2 \(least area 80000 um2\)"):
        size.design(sense, Library(), WIRING, ANNOTATION)


# ------------------------------------------------------------------------------
# Whole sizer on the real tables
# ------------------------------------------------------------------------------

# The other profiles' cells are not drawn, so they size with a stand-in
# annotation: worst_load's couplings and a digest that matches no OTA.
STAND_IN = CASES / "annotation_stand_in.yaml"


def size_into(name, root):
    annotation = None if name == "worst_load" else STAND_IN
    return size.size_profile(name, root=root, tables=TABLES, profiles_folder=PROFILES, annotation=annotation)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """worst_load sized twice and every other shipped profile once, side by side."""
    runs = {"first": "worst_load", "second": "worst_load", **{name: name for name in OTHERS}}
    roots = {key: tmp_path_factory.mktemp(key) for key in runs}
    outcomes = {}
    with ProcessPoolExecutor(max_workers=len(runs)) as pool:
        futures = {key: pool.submit(size_into, name, roots[key]) for key, name in runs.items()}
        for key, future in futures.items():
            try:
                outcomes[key] = (roots[key], future.result())
            except (SizeError, characterise.TableError, profile.ProfileError) as error:
                outcomes[key] = (roots[key], error)
    return outcomes


def sizing_of(sized, key):
    root, path = sized[key]
    assert isinstance(path, Path), f"{key} did not size: {path}"
    return root, path


def test_sizing_repeats_byte_for_byte(sized):
    _, first = sizing_of(sized, "first")
    _, second = sizing_of(sized, "second")
    assert first.read_bytes() == second.read_bytes()


def test_sizing_names_its_generator_and_every_equation(sized):
    _, path = sizing_of(sized, "first")
    text = path.read_text()
    assert text.splitlines()[0].startswith("# sizing.yaml  Generated by erdis size from profiles/worst_load.yaml")
    data = yaml.safe_load(text)
    assert data["kit"] == kit.KIT and data["cell"] == "ota"
    assert set(data["faulted"]) == {"input_pair_l_min.inl_pct", "tail_width_quarter.settling_error_pct",
                                    "cf_unit_dropped.gain_error_pct", "rr_group_quarter.pm_reset_cf8_deg",
                                    "kt_halved.noise_ff"}
    assert len(data["predicted"]) > 20
    for group in ("predicted", "faulted"):
        for name, entry in data[group].items():
            value = entry["value"]
            assert isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value), name
            assert isinstance(entry["unit"], str), name
            assert isinstance(entry["equation"], str) and entry["equation"].strip(), name


def test_sizing_figures_agree_with_each_other(sized):
    _, path = sizing_of(sized, "first")
    data = yaml.safe_load(path.read_text())
    predicted, faulted = data["predicted"], data["faulted"]
    value = lambda name: predicted[name]["value"]

    # Every noise term added in power, and all of them at kT/2
    terms = ("noise_integrate_ff", "noise_reset_ff", "noise_drivers_ff", "noise_agnd_ff")
    assert value("noise_ff") == pytest.approx(math.sqrt(sum(value(name) ** 2 for name in terms)), rel=1e-4)
    assert_close_not_halved(faulted["kt_halved.noise_ff"]["value"], value("noise_ff") / math.sqrt(2), 1e-4)

    units = data["integrator"]["cf_units_per_group"]
    budget = value("gain_budget_pct")
    shares = [value(name) for name in size.BUDGET_LINES[:-1]]
    assert budget == pytest.approx(sum(shares), abs=1e-3)
    assert budget <= size.GAIN_ERROR_BUDGET_PCT

    # Every share lowers the gain, so the drawn gain error is negative at
    # every corner, and at bcs it is no larger than the budget, whose gain is
    # the least over the swing. The dropped unit, reported at its own
    # greatest corner, is then at least its bcs value and under 1/(N - 1).
    dropped = faulted["cf_unit_dropped.gain_error_pct"]
    at_budget = ((1 - budget / 100) * units / (units - 1) - 1) * 100
    assert at_budget - 1e-3 <= dropped["value"] < 100 / (units - 1)
    assert dropped["equation"].endswith(f"{units}/{units - 1} - 1")

    assert value("rr_kohm") == pytest.approx(math.sqrt(value("rr_least_kohm") * value("rr_greatest_kohm")),
                                             rel=1e-4)
    assert value("rr_least_kohm") < value("rr_kohm") < value("rr_greatest_kohm")

    fingers = {entry["name"]: entry["ng"] for entry in data["devices"]}
    assert value("ota_current_ua") == pytest.approx(2.5 * (fingers["mp5"] + fingers["mp7"]) + 3 * 5 + 1)


def test_sizing_renders_byte_for_byte(sized, tmp_path):
    root, _ = sizing_of(sized, "first")
    outputs = []
    for folder in ("one", "two"):
        paths = render.render_design(SOURCE, tmp_path / folder, base=root)
        outputs.append({path: (tmp_path / folder / path).read_bytes() for path in paths})
    assert outputs[0] == outputs[1]
    names = {Path(path).name for path in outputs[0]}
    assert names == {"ota.spice", "ota.tcl", "integrator.spice", "caparray.tcl", "switches.tcl", "cfbank.tcl",
                     "drivers.tcl", "clockgen.tcl", "agnd.tcl", "loop.sp", "loop_cf8.sp",
                     "swing.sp", "supply.sp", "settle.sp", "clocks.sp", "noise.sp", "transfer.sp",
                     "transfer_cf4.sp", "transfer_cf6.sp", "transfer_cf8.sp", "offset.sp"}


# baro's array is 186 um high, so its analog ground stands beside it at that
# height and the column under the OTA is left half empty: the floorplan reads
# 81261 um2 and the sizer refuses it. Listed in signoff/pending with the baro
# instance.
BARO_OVER = pytest.mark.xfail(strict=True, reason="listed miss: baro's floorplan reads 81261 um2, over the "
                                                  "80000 um2 limit, so baro does not size")


def profile_cases(first=()):
    return [*first, *(pytest.param(*([name, name] if first else [name]), marks=BARO_OVER) if name == "baro"
                      else ((name, name) if first else name) for name in OTHERS)]


@pytest.mark.parametrize("key, name", profile_cases([("first", "worst_load")]))
def test_sizing_draws_the_least_array_inside_the_budget(sized, key, name):
    _, path = sizing_of(sized, key)
    data = yaml.safe_load(path.read_text())
    predicted, integrator = data["predicted"], data["integrator"]
    wiring = size.load_wiring(size.wiring_path(TABLES, name))
    units = integrator["cf_units_per_group"]
    entry = wiring[units]
    assert integrator["cf_unit"]["w"] == entry["side_um"]
    assert integrator["cref_units"] == entry["cref_units"]
    assert predicted["array_sum_out_ff"]["value"] == pytest.approx(entry["sum_out_ff"], rel=1e-4)
    capacitors = {cap["name"]: cap for cap in data["parts"]["caparray"]["capacitors"]}
    assert [capacitors[f"cf{group}"]["units"] for group in range(size.CF_GROUPS)] == [units] * size.CF_GROUPS
    assert capacitors["cref"]["units"] == entry["cref_units"]

    # The finite-gain share is the same for every candidate, and the rest
    # follows from the candidate and the bcs passives.
    passives = characterise.load_passives(characterise.passives_path(TABLES, "ff_cold"))
    finite = predicted["gain_budget_finite_gain_pct"]["value"]
    cells = predicted["switches_sum_out_ff"]["value"] + predicted["ota_sum_out_ff"]["value"]

    def total(other):
        side, count = other["side_um"], other["units"]
        plate = passives["c_area_ff_um2"] * side ** 2 * count
        extra = (passives["c_edge_ff_um"] * 4 * side * count + other["sum_out_ff"] + cells
                 + size.ROUTING_ALLOWANCE_FF)
        return extra / plate * 100 + finite

    assert total(entry) == pytest.approx(predicted["gain_budget_pct"]["value"], abs=2e-3)
    assert total(entry) <= size.GAIN_ERROR_BUDGET_PCT
    for other in wiring.values():
        count = other["units"]
        if count % 2 or not size.CF_UNITS_MIN <= count <= size.CF_UNITS_MAX or count == units:
            continue
        if (other["area_um2"], -count) < (entry["area_um2"], -units):
            assert total(other) > size.GAIN_ERROR_BUDGET_PCT, count


@pytest.mark.parametrize("name", profile_cases())
def test_other_profiles_size(sized, name):
    _, path = sizing_of(sized, name)
    data = yaml.safe_load(path.read_text())
    assert data["cell"] == f"ota_{name}"
    assert data["profile"]["name"] == name
    assert path == sized[name][0] / "designs" / name / "sizing.yaml"


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_tables_raise(tmp_path):
    with pytest.raises(characterise.TableError, match="cannot read table"):
        size.size_profile("worst_load", root=tmp_path, tables=tmp_path, profiles_folder=PROFILES)


def linked_tables(target):
    """A tables folder of links to the real tables, for one of them to be replaced."""
    for corner in size.SIGN_OFF:
        (target / "gmid" / corner).mkdir(parents=True)
        for path in (TABLES / "gmid" / corner).glob("*.csv"):
            (target / "gmid" / corner / path.name).symlink_to(path)
    return target


def extra_value(text):
    lines = text.split("\n")
    lines[2] += ",1"
    return "\n".join(lines)


@pytest.mark.parametrize("file, change, message", [
    ("passives.csv",     lambda text: text.replace("quantity,value,unit", "name,value,unit"), "header"),
    ("passives.csv",     lambda text: text.replace("c_area_ff_um2,", "c_area_ff_um2,x"),    "not numeric"),
    ("passives.csv",     lambda text: text.replace("r_square_ohm,", "r_square_ohm,-"),      "not a finite"),
    ("passives.csv",     lambda text: text.replace("fF/um2", "pF/um2"),                     "c_area_ff_um2 is in"),
    ("passives.csv",     lambda text: "\n".join(text.splitlines()[:-1]) + "\n",             "no c_edge_ff_um"),
    ("passives.csv",     lambda text: "",                                                   "header"),
    ("sg13_lv_pmos.csv", lambda text: text.replace("gm_id,", "gmid,", 1),                   "header"),
    ("sg13_lv_pmos.csv", extra_value,                                                       "row 2 has 16 values"),
])
def test_garbled_table_raises(tmp_path, file, change, message):
    tables = linked_tables(tmp_path / "tables")
    path = tables / "gmid" / "ss_hot" / file
    text = change(path.read_text())
    path.unlink()
    path.write_text(text)
    with pytest.raises(characterise.TableError, match=message) as caught:
        size.size_profile("worst_load", root=tmp_path, tables=tables, profiles_folder=PROFILES)
    assert str(path) in str(caught.value)


def test_missing_wiring_stops_the_sizer(tmp_path):
    tables = linked_tables(tmp_path / "tables")
    with pytest.raises(SizeError, match="no readable array wiring") as caught:
        size.size_profile("worst_load", root=tmp_path, tables=tables, profiles_folder=PROFILES)
    assert str(size.wiring_path(tables, "worst_load")) in str(caught.value)
    assert not (tmp_path / "designs").exists()


@pytest.mark.parametrize("factor, fails", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_mim_area_off_its_cap_corner_raises(tmp_path, factor, fails):
    tables = linked_tables(tmp_path / "tables")
    path = tables / "gmid" / "ss_hot" / "passives.csv"
    text = path.read_text().replace("c_area_ff_um2,1.650356e+00", f"c_area_ff_um2,{1.65 * factor:.6e}")
    path.unlink()
    path.write_text(text)
    if fails:
        with pytest.raises(SizeError, match=r"MIM area capacitance at ss_hot is 1\.\d{3} of tt, "
                                            r"where the sizer scales by 1\.1"):
            size.Library(tables)
    else:
        assert size.Library(tables).area_ff_um2("ss_hot") == pytest.approx(1.65 * factor)


@pytest.mark.parametrize("text, message", [
    ("sense_pf: [10.0\n",                                       "cannot read profile"),
    ("sense_pf: 10.0\n",                                        "full_scale_pf: missing"),
    ("- 10.0\n",                                                "must be a mapping"),
])
def test_garbled_profile_raises(tmp_path, text, message):
    (tmp_path / "worst_load.yaml").write_text(text)
    with pytest.raises(profile.ProfileError, match=message):
        size.size_profile("worst_load", root=tmp_path, tables=TABLES, profiles_folder=tmp_path)


def test_missing_profile_raises(tmp_path):
    shutil.copy(PROFILES / "accel.yaml", tmp_path)
    with pytest.raises(profile.ProfileError, match="no profile named 'worst_load', .* holds accel"):
        size.size_profile("worst_load", root=tmp_path, tables=TABLES, profiles_folder=tmp_path)


# ------------------------------------------------------------------------------
# Candidate arrays against the tables
# ------------------------------------------------------------------------------

def test_array_candidate_by_hand(sense):
    # 250 fF at 1.5 fF/um2 and 0.04 fF/um: 1.5 s^2 + 0.16 s = 250 gives
    # 12.857 um, and 10 pF over its 249.97 fF is 40.0 units.
    side, cref_units = size.array_candidate(Library(), sense, 8)
    assert side == 12.86 and cref_units == 40
    assert size.array_candidate(Library(), sense, 16) == (9.08, 80)


@pytest.mark.parametrize("field, value", [("side_um", 12.87), ("side_um", 12.85), ("cref_units", 38),
                                          ("cref_units", 42)])
def test_stale_candidate_array_raises(sense, field, value):
    wiring = {units: dict(entry) for units, entry in WIRING.items()}
    size.check_wiring(Library(), sense, wiring, "wiring.yaml")
    wiring[8][field] = value
    with pytest.raises(SizeError, match="run make array"):
        size.check_wiring(Library(), sense, wiring, "wiring.yaml")


# ------------------------------------------------------------------------------
# Drawn area
# ------------------------------------------------------------------------------

def committed_sizing():
    return yaml.safe_load((ROOT / SOURCE).read_text())


def test_drawn_area_is_the_floorplan_box():
    data = committed_sizing()
    figures, plan = size.drawn_area(data)
    entries = figures.entries
    cells = ["ota", "caparray", "switches", "cfbank", "drivers", "clockgen", "agnd"]
    assert [name for name in entries if name.startswith("area_") and name not in ("area_channels_um2", "area_um2")] \
        == [f"area_{cell}_um2" for cell in cells]
    total = sum(entries[f"area_{cell}_um2"]["value"] for cell in cells)
    assert entries["area_um2"]["value"] == pytest.approx(plan.box[0] * plan.box[1], rel=1e-4)
    assert entries["area_channels_um2"]["value"] == pytest.approx(plan.box[0] * plan.box[1] - total, rel=1e-3)
    assert entries == {name: entry for name, entry in data["predicted"].items() if name in entries}
    assert data["floorplan"] == plan.record()


def test_caparray_share_is_the_array_study_box():
    data = committed_sizing()
    width, height = (float(text) for text in
                     data["predicted"]["area_caparray_um2"]["equation"].split(", ")[1].split(" um")[0].split(" x "))
    assert width * height == pytest.approx(data["predicted"]["area_caparray_um2"]["value"], rel=1e-4)
    assert data["predicted"]["area_caparray_um2"]["value"] == pytest.approx(23091, rel=1e-4)


@pytest.mark.parametrize("margin, refused", [(1.0, False), (-1.0, True)])
def test_drawn_area_just_past_the_limit_is_refused(monkeypatch, margin, refused):
    data = committed_sizing()
    area = size.drawn_area(data)[0].entries["area_um2"]["value"]
    monkeypatch.setattr(size, "AREA_LIMIT_UM2", area + margin)
    if refused:
        with pytest.raises(SizeError, match="floorplan of the drawn cells takes"):
            size.drawn_area(data)
    else:
        assert size.drawn_area(data)[0].entries["area_um2"]["value"] <= size.AREA_LIMIT_UM2


# ------------------------------------------------------------------------------
# Drawn OTA's gain
# ------------------------------------------------------------------------------

class DigestOta:
    """An OTA with a device list and a library of the sign-off corners."""

    def __init__(self, width):
        self.width = width
        self.library = Library()

    def devices(self):
        return [{"name": "mp1", "w": self.width}]

    def capacitors(self):
        return []

    def resistors(self):
        return []


def gain_annotation(ota, least_db, equation_db):
    from erdis.annotate import ota_digest
    return {"ota": {"digest": ota_digest(ota.devices(), ota.capacitors(), ota.resistors()),
                    "gain": {corner: {"least_db": least_db[corner], "equation_db": equation_db[corner]}
                             for corner in size.SIGN_OFF}}}


LEAST_DB    = {"tt": 71.0, "ss_hot": 70.0, "ff_cold": 72.0}
EQUATION_DB = {"tt": 76.0, "ss_hot": 75.0, "ff_cold": 78.0}


def test_measured_ota_takes_the_measured_gain(monkeypatch):
    ota = DigestOta(88.0)
    monkeypatch.setattr(size, "model_gains", lambda ota: dict.fromkeys(size.SIGN_OFF, 1e9))
    gains, source = size.drawn_gains(gain_annotation(ota, LEAST_DB, EQUATION_DB), ota)
    for corner, value in LEAST_DB.items():
        assert gains[corner] == pytest.approx(10 ** (value / 20), rel=1e-9), corner
    assert source.startswith("the least of the loop and swing benches")


def test_other_ota_takes_the_equation_times_the_measured_ratio(monkeypatch):
    # The equation reads 80 dB for the other OTA at every corner; the measured
    # one read 5, 5 and 6 dB under its own equation.
    measured, other = DigestOta(88.0), DigestOta(22.0)
    monkeypatch.setattr(size, "model_gains", lambda ota: dict.fromkeys(size.SIGN_OFF, 1e4))
    gains, source = size.drawn_gains(gain_annotation(measured, LEAST_DB, EQUATION_DB), other)
    hand = {"tt": 1e4 / 10 ** (5 / 20), "ss_hot": 1e4 / 10 ** (5 / 20), "ff_cold": 1e4 / 10 ** (6 / 20)}
    for corner, value in hand.items():
        assert gains[corner] == pytest.approx(value, rel=1e-9), corner
    assert source.startswith("the equation's gain times")


def test_baro_is_refused_by_its_floorplan(sized):
    _, outcome = sized["baro"]
    assert isinstance(outcome, SizeError) and "the floorplan of the drawn cells takes" in str(outcome), outcome
