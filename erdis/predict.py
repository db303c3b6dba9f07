# ==============================================================================
# predict.py   Hand equations for the seed OTA
# ==============================================================================

import math

from erdis.sizing import SizingError

CAP_AREA_FF_UM2  = 1.5
CAP_EDGE_FF_UM   = 0.04


def device(sizing, name):
    for entry in sizing["devices"]:
        if entry["name"] == name:
            return entry
    raise SizingError(f"sizing has no device '{name}'")


def capacitance_pf(capacitor):
    width, length = capacitor["w"], capacitor["l"]
    unit = CAP_AREA_FF_UM2 * width * length + CAP_EDGE_FF_UM * 2 * (width + length)
    return capacitor["units"] * unit / 1000


def miller_pf(sizing):
    return sum(capacitance_pf(cap) for cap in sizing["capacitors"] if cap["name"] == "cc")


def tail_ua(sizing):
    reference = device(sizing, "mpb1")
    tail = device(sizing, "mp5")
    return sizing["targets"]["ibias_ua"] * tail["ng"] / reference["ng"]


def beta(sizing):
    network = sizing["network"]
    total = (network["cf_pf"] + network["cs_pf"] + network["cref_pf"]
             + network["cp_pf"] + sizing["targets"]["cin_pf"])
    return network["cf_pf"] / total


def figures(sizing):
    """Crossover of the integrate loop and open-loop gain, with equations."""
    targets = sizing["targets"]
    gm1_us = targets["pair_gm_over_id"] * tail_ua(sizing) / 2
    crossover_hz = beta(sizing) * gm1_us * 1e-6 / (2 * math.pi * miller_pf(sizing) * 1e-12)

    share = targets["cascode_over_pair"]
    first = targets["pair_gm_over_gds"] * share / (1 + share)
    second = targets["out_gm_over_gds"] / (1 + targets["out_load_share"])
    gain_db = 20 * math.log10(first * second)

    return {
        "gm1_us":           (gm1_us, "gm/ID * Itail / 2"),
        "cc_pf":            (miller_pf(sizing), "units * (Carea * W * L + Cedge * 2 * (W + L))"),
        "beta":             (beta(sizing), "Cf / (Cf + Cs + Cref + Cp + Cin)"),
        "ugf_integrate_hz": (crossover_hz, "beta * gm1 / (2 pi Cc)"),
        "dc_gain_db":       (gain_db, "20 log10(gm1 ro1 * k/(1+k) * gm6 ro6 / (1+s))"),
    }
