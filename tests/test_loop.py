# ==============================================================================
# test_loop.py   Loop bench against hand calculations
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import ROOT, SIZING
from erdis import render, runner, sizing

BENCH   = ROOT / "benches" / "worst_load" / "loop.sp"
NETLIST = ROOT / "designs" / "worst_load" / "ota.spice"
CASE    = ROOT / "tests" / "cases" / "single_pole_ota.spice"


def analytic_loop(network, resistance):
    """Crossover and phase margin of gm * Z * beta for the single-pole case."""
    gm, ro, co = 1e-3, 10e6, 1e-12
    cf = network["cf_pf"] * 1e-12
    ctot = (network["cs_pf"] + network["cref_pf"] + network["cp_pf"]) * 1e-12
    cload = network["cload_pf"] * 1e-12
    frequency = np.logspace(3, 8, 200001)
    s = 2j * np.pi * frequency
    feedback = 1 / (1 / resistance + s * cf)
    summing = 1 / (s * ctot)
    beta = summing / (feedback + summing)
    load = s * cload + 1 / (feedback + summing)
    gain = gm * beta / (1 / ro + s * co + load)
    index = np.argmax(np.abs(gain) < 1)
    return frequency[index], 180 + math.degrees(np.angle(gain[index]))


def test_probe_matches_single_pole_loop(tmp_path):
    network = sizing.load(SIZING)["network"]
    figures = runner.run(BENCH, tmp_path / "run", "tt", [CASE])
    for phase, resistance in (("integrate", network["rdc_gohm"] * 1e9),
                              ("reset", network["rr_kohm"] * 1e3)):
        crossover, margin = analytic_loop(network, resistance)
        assert figures[f"ugf_{phase}_hz"] == pytest.approx(crossover, rel=0.02)
        assert figures[f"pm_{phase}_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(1e-3 * 10e6), abs=0.2)


def test_rendered_bench_names_every_figure():
    text = render.render("loop.sp.j2", sizing={"cell": "ota"},
                         network=sizing.load(SIZING)["network"],
                         header="loop.sp")
    for name in ("pm_reset_deg", "pm_integrate_deg", "dc_gain_db",
                 "ugf_integrate_hz", "ugf_reset_hz"):
        assert name in text


# ------------------------------------------------------------------------------
# Swing bench
# ------------------------------------------------------------------------------

SWING = ROOT / "benches" / "worst_load" / "swing.sp"


def test_swing_gain_of_single_pole_case(tmp_path):
    figures = runner.run(SWING, tmp_path / "run", "tt", [CASE])
    for name in ("gain_low_db", "gain_high_db", "gain_mid_db", "gain_min_db"):
        assert figures[name] == pytest.approx(80.0, abs=0.1)


def test_swing_and_loop_agree_at_mid_rail(tmp_path):
    swing = runner.run(SWING, tmp_path / "swing", "tt", [NETLIST])
    loop = runner.run(BENCH, tmp_path / "loop", "tt", [NETLIST])
    assert swing["gain_mid_db"] == pytest.approx(loop["dc_gain_db"], abs=0.5)
    assert swing["gain_min_db"] == min(swing["gain_low_db"], swing["gain_high_db"])


# ------------------------------------------------------------------------------
# One switched group's Rr at a quarter
# ------------------------------------------------------------------------------

def test_quarter_rr_group_margin_against_loop_bench(tmp_path):
    # The sizer predicts the reset margin at 8 pF with Rr/7 in all for the
    # random draw's rr_group_quarter mutant; the loop bench with that network
    # is the second simulation.
    design = sizing.load(SIZING)
    network = design["network"]
    groups = network["cf_max_pf"] / network["cf_pf"]
    mutant = dict(network, cf_pf=network["cf_max_pf"], rr_kohm=network["rr_kohm"] / (groups + 3))
    deck = tmp_path / "loop.sp"
    deck.write_text(render.render("loop.sp.j2", sizing=design, network=mutant, header="loop.sp"))
    predicted = design["faulted"]["rr_group_quarter.pm_reset_cf8_deg"]
    figures = runner.run(deck, tmp_path / "run", predicted["corner"], [NETLIST])
    assert figures["pm_reset_deg"] == pytest.approx(predicted["value"], abs=2.0)
    assert figures["pm_reset_deg"] > 45
    clean = runner.run(ROOT / "benches" / "worst_load" / "loop_cf8.sp", tmp_path / "clean", predicted["corner"],
                       [NETLIST])
    assert figures["pm_reset_deg"] < clean["pm_reset_deg"]
