# ==============================================================================
# test_smallsignal.py   Nodal model against hand calculations
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import assert_close_not_halved
from erdis import size
from erdis.smallsignal import ModelError, Network, grid, integrate

FREQUENCIES = grid(1.0, 1e9, 20)
KT_300      = size.kt(26.85)


def low_pass(ohms, farads):
    network = Network({"SRC": 0.0, "VSS": 0.0})
    network.resistor("SRC", "OUT", ohms, KT_300, "r")
    network.capacitor("OUT", "VSS", farads)
    return network


# ------------------------------------------------------------------------------
# Grid and integral
# ------------------------------------------------------------------------------

def test_grid_holds_its_ends_and_density():
    assert len(FREQUENCIES) == 9 * 20 + 1
    assert FREQUENCIES[0] == pytest.approx(1.0)
    assert FREQUENCIES[-1] == pytest.approx(1e9)
    assert FREQUENCIES[20] == pytest.approx(10.0)


def test_trapezoid_of_a_ramp_is_exact():
    assert integrate([0.0, 1.0, 3.0], [0.0, 1.0, 3.0]) == pytest.approx(4.5)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ohms", [1e5, 1e6])
def test_rc_low_pass_integrates_to_kt_over_c(ohms):
    powers = low_pass(ohms, 1e-12).output_noise(FREQUENCIES, {"OUT": 1.0})
    assert list(powers) == ["r"]
    assert_close_not_halved(powers["r"], KT_300 / 1e-12, 0.01)
    assert math.sqrt(powers["r"]) * 1e6 == pytest.approx(64.3, abs=0.3)


def test_output_weight_scales_noise_power_by_its_square():
    network = low_pass(1e6, 1e-12)
    plain = network.output_noise(FREQUENCIES, {"OUT": 1.0})["r"]
    weighted = network.output_noise(FREQUENCIES, {"OUT": -3.0})["r"]
    assert weighted == pytest.approx(9 * plain, rel=1e-9, abs=0)


def test_sources_of_one_label_add_in_power():
    network = low_pass(1e6, 1e-12)
    network.resistor("OUT", "VSS", 1e6, KT_300, "r")
    # Two 1 MOhm resistors in parallel still give kT/C on the one capacitor
    assert_close_not_halved(network.output_noise(FREQUENCIES, {"OUT": 1.0})["r"], KT_300 / 1e-12, 0.01)


def test_floating_resistor_across_two_capacitors():
    # Both ends float, so the source leaves one node and enters the other;
    # across the resistor it sees the two 2 pF capacitors in series.
    network = Network({"VSS": 0.0})
    network.resistor("A", "B", 1e6, KT_300, "r")
    network.capacitor("A", "VSS", 2e-12)
    network.capacitor("B", "VSS", 2e-12)
    powers = network.output_noise(FREQUENCIES, {"A": 1.0, "B": -1.0})
    assert_close_not_halved(powers["r"], KT_300 / 1e-12, 0.01)


def test_noiseless_resistor_adds_no_source():
    network = Network({"SRC": 0.0, "VSS": 0.0})
    network.resistor("SRC", "OUT", 1e6)
    network.capacitor("OUT", "VSS", 1e-12)
    assert network.output_noise(FREQUENCIES, {"OUT": 1.0}) == {}


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("upper, lower, ratio", [(1e3, 3e3, 0.75), (3e3, 1e3, 0.25)])
def test_divider_transfer(upper, lower, ratio):
    network = Network({"IN": 1.0, "VSS": 0.0})
    network.resistor("IN", "MID", upper)
    network.resistor("MID", "VSS", lower)
    signal, _ = network.solve([1.0, 1e6])
    assert np.allclose(signal["MID"], ratio, rtol=1e-12, atol=0)
    assert_close_not_halved(signal["MID"][0].real, ratio, 1e-9)


def test_common_source_stamp_inverts():
    gm, gds, load = 1e-3, 1e-5, 1e-4
    network = Network({"IN": 1.0, "VSS": 0.0})
    network.mos("m1", "OUT", "IN", "VSS", {"gm": gm, "gds": gds, "cgg": 1e-15, "gamma": 0.8})
    network.resistor("OUT", "VSS", 1 / load)
    signal, _ = network.solve([1.0])
    gain = signal["OUT"][0].real
    assert gain < 0
    assert_close_not_halved(gain, -gm / (gds + load), 1e-9)


@pytest.mark.parametrize("out_a, out_b, sign", [("OUT", "VSS", -1), ("VSS", "OUT", 1)])
def test_transconductance_direction_sets_the_sign(out_a, out_b, sign):
    network = Network({"IN": 1.0, "VSS": 0.0})
    network.transconductance(out_a, out_b, "IN", "VSS", 2e-3)
    network.resistor("OUT", "VSS", 1e4)
    signal, _ = network.solve([1.0])
    assert signal["OUT"][0].real == pytest.approx(sign * 20.0, rel=1e-9)


def test_drain_noise_of_the_stamp():
    gm, gamma, load = 1e-3, 0.8, 1e-4
    network = Network({"IN": 0.0, "VSS": 0.0})
    network.mos("m1", "OUT", "IN", "VSS", {"gm": gm, "gds": 0.0, "cgg": 1e-15, "gamma": gamma}, KT_300)
    network.resistor("OUT", "VSS", 1 / load)
    network.capacitor("OUT", "VSS", 10e-12)
    powers = network.output_noise(FREQUENCIES, {"OUT": 1.0})
    # White current 4kT gamma gm into R || C integrates to gamma gm R kT/C
    assert_close_not_halved(powers["m1"], gamma * gm / load * KT_300 / 10e-12, 0.01)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_singular_network_raises():
    network = Network({"IN": 1.0, "VSS": 0.0})
    network.capacitor("IN", "FLOAT", 1e-12)
    with pytest.raises(ModelError, match="singular at 0 Hz"):
        network.solve([0.0])


@pytest.mark.parametrize("ohms", [0.0, -1.0])
def test_resistor_of_no_resistance_raises(ohms):
    with pytest.raises(ModelError, match="rz"):
        Network({}).resistor("A", "B", ohms, label="rz")


def test_smallest_positive_resistor_is_accepted():
    network = Network({})
    network.resistor("A", "B", 1e-3)
    assert network.conductances == [("A", "B", 1e3)]
