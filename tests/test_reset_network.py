# ==============================================================================
# test_reset_network.py   Reset feedback factor of the sizer's model
# ==============================================================================

import math

import numpy as np
import pytest

from erdis.smallsignal import Network

RR_OHM   = 450e3
CF_F     = 2e-12
CTOT_F   = 50e-12


def model_beta(frequencies):
    network = Network({"OUT": 1.0, "VSS": 0.0})
    network.resistor("OUT", "SUM", RR_OHM)
    network.capacitor("OUT", "SUM", CF_F)
    network.capacitor("SUM", "VSS", CTOT_F)
    signal, _ = network.solve(frequencies)
    return signal["SUM"]


def hand_beta(frequencies):
    s = 2j * math.pi * np.asarray(frequencies)
    return (1 + s * RR_OHM * CF_F) / (1 + s * RR_OHM * (CF_F + CTOT_F))


@pytest.mark.parametrize("frequency", [1.0, 6.0e3, 1.77e5, 1e7])
def test_reset_feedback_factor_matches_hand_form(frequency):
    model = model_beta([frequency])[0]
    hand = hand_beta([frequency])[0]
    assert abs(model / hand - 1) < 1e-9


def test_reset_feedback_factor_ends():
    low, high = model_beta([1e-3, 1e10])
    assert abs(low - 1) < 1e-6
    assert abs(high - CF_F / (CF_F + CTOT_F)) < 1e-6


def test_reset_feedback_factor_lag_is_68_degrees_at_most():
    frequencies = np.logspace(2, 8, 2001)
    lag = -np.degrees(np.angle(model_beta(frequencies))).min()
    hand = math.degrees(math.atan(math.sqrt((CF_F + CTOT_F) / CF_F))
                        - math.atan(math.sqrt(CF_F / (CF_F + CTOT_F))))
    assert abs(lag - hand) < 0.05
    assert 67 < hand < 69
    assert abs(2 * lag - hand) > 1 and abs(lag / 2 - hand) > 1
