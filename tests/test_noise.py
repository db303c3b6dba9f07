# ==============================================================================
# test_noise.py   Noise bench against kT/C and the far-plate share
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT, SIZING, agrees
from erdis import runner, sizing, spectra

BENCH   = ROOT / "benches" / "worst_load" / "noise.sp"
DESIGN  = ROOT / "designs" / "worst_load"
NETLIST = [DESIGN / "ota.spice", DESIGN / "integrator.spice"]
IDEAL   = ROOT / "tests" / "cases" / "ideal_reset_integrator.spice"

BOLTZMANN   = 1.380649e-23
KT_TT       = BOLTZMANN * (27 + 273.15)
CASE_CF_F   = 2e-12          # Cf of the ideal case
SERIES_OHM  = 5e3            # R C_s corner at 3.2 MHz, well above the reset loop
EXCITATION  = " exc sum out agnd integrator"


def run(deck, folder, netlists):
    runner.run(deck, folder, "tt", netlists)
    return spectra.figures(folder)


@pytest.fixture(scope="module")
def design():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal") / "run"
    return run(BENCH, folder, [IDEAL]), spectra.parameters(folder)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean") / "run"
    return run(BENCH, folder, NETLIST), folder


@pytest.fixture(scope="module")
def series(tmp_path_factory):
    folder = tmp_path_factory.mktemp("series")
    text = BENCH.read_text()
    assert text.count(EXCITATION) == 1
    deck = folder / "noise.sp"
    deck.write_text(text.replace(EXCITATION, f" drv sum out agnd integrator\nRseries drv exc {SERIES_OHM:g}"))
    return run(deck, folder / "run", NETLIST), folder / "run"


# ------------------------------------------------------------------------------
# Referral against kT/C
# ------------------------------------------------------------------------------

def test_reset_charge_carries_kt_over_cf(ideal):
    figures, values = ideal
    # An ideal amplifier holds SUM, so the charge on SUM is Cf v(OUT) and Rr
    # leaves kT/Cf on it: 0.076 fF at 300 K, 2 pF and 1.2 V.
    hand_ff = math.sqrt(KT_TT / CASE_CF_F) * values["cf_f"] / values["vs_v"] * 1e15
    assert hand_ff == pytest.approx(0.076, abs=0.001)
    assert agrees(figures["reset_ff"], hand_ff, 0.10), (figures["reset_ff"], hand_ff)
    assert not agrees(figures["reset_ff"], hand_ff * math.sqrt(2), 0.10)
    assert not agrees(figures["reset_ff"], hand_ff / math.sqrt(2), 0.10)


def test_unweighted_sum_reads_nothing_here(ideal):
    figures, _ = ideal
    hand_ff = math.sqrt(KT_TT / CASE_CF_F) * CASE_CF_F / 1.2 * 1e15
    assert figures["reset_unweighted_ff"] < 0.01 * hand_ff
    assert not agrees(figures["reset_unweighted_ff"], hand_ff, 0.10)


def test_ideal_case_has_no_slow_terms(ideal):
    figures, _ = ideal
    assert figures["agnd_ff"] == 0 and figures["flicker_ff"] == 0
    assert figures["input_ff"] == pytest.approx(math.hypot(figures["reset_ff"], figures["integrate_ff"]), rel=1e-9)


# ------------------------------------------------------------------------------
# Far plates (R15)
# ------------------------------------------------------------------------------

def series_hand_ff2(design):
    """4kT R (Cs/Cf)^2 over the reset loop's noise bandwidth 1/(4 Rr Cf), referred by Cf/Vs."""
    network = design["network"]
    cs = network["cs_pf"] * 1e-12
    rr = network["rr_kohm"] * 1e3
    cf = network["cf_pf"] * 1e-12
    vs = design["profile"]["excitation_v"]
    return KT_TT * SERIES_OHM * cs ** 2 / (rr * cf * vs ** 2) * 1e30


def test_series_resistor_adds_its_in_band_share(design, series):
    figures, _ = series
    hand = series_hand_ff2(design)
    share = figures["reset_bench_ff"] ** 2
    assert agrees(share, hand, 0.20), (share, hand)
    full_node = KT_TT * design["network"]["cs_pf"] * 1e-12 / design["profile"]["excitation_v"] ** 2 * 1e30
    assert not agrees(share, full_node, 0.20)
    assert share < 0.2 * full_node


@pytest.mark.xfail(strict=True, reason="listed miss: at tt the 5 kOhm series resistor raises the reset term "
                                       "by 0.00054 fF^2 against its own share of 0.00216 fF^2, because its "
                                       "R Cs pole also trims the OTA's share by 0.0016 fF^2")
def test_series_resistor_raises_the_reset_term_by_its_share(design, clean, series):
    raised = series[0]["reset_ff"] ** 2 - clean[0]["reset_ff"] ** 2
    assert agrees(raised, series_hand_ff2(design), 0.20), (raised, series_hand_ff2(design))


# ------------------------------------------------------------------------------
# Sized design
# ------------------------------------------------------------------------------

def test_terms_add_up_to_the_figure(clean):
    figures, _ = clean
    powers = [figures[name] ** 2 for name in ("reset_ff", "integrate_ff", "agnd_ff", "flicker_ff")]
    assert figures["input_ff"] == pytest.approx(math.sqrt(sum(powers)), rel=1e-9)
    for phase in ("reset", "integrate"):
        shares = sum(value ** 2 for name, value in figures.items()
                     if name.startswith(f"{phase}_") and name not in (f"{phase}_ff", "reset_unweighted_ff"))
        assert shares == pytest.approx(figures[f"{phase}_ff"] ** 2, rel=1e-3), phase


def test_slow_terms_are_weighted_below_their_static_power(clean):
    # The static reset run carries flicker and the analog ground at full
    # weight, which the two-sample weight must not exceed.
    figures, folder = clean
    frequency, _, entries = spectra.static_run(folder, spectra.RESET_NOISE)
    values = spectra.parameters(folder)
    static = spectra.band_power(frequency, spectra.summed(entries, spectra.is_slow, len(frequency)))
    static_ff = math.sqrt(static) * values["cf_f"] / values["vs_v"] * 1e15
    weighted_ff = math.hypot(figures["agnd_ff"], figures["flicker_ff"])
    assert 0 < weighted_ff < static_ff
    assert figures["low_band_ff"] < weighted_ff


def test_post_script_prints_figures(clean):
    _, folder = clean
    result = subprocess.run([sys.executable, "-m", "erdis.spectra"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert result.returncode == 0, result.stderr
    printed = runner.parse(result.stdout)
    assert printed["input_ff"] == pytest.approx(clean[0]["input_ff"], rel=1e-5)


def test_post_script_fails_on_a_missing_spectrum(clean, tmp_path):
    _, folder = clean
    for path in folder.iterdir():
        if path.name != spectra.INTEGRATE_AC:
            (tmp_path / path.name).write_bytes(path.read_bytes())
    result = subprocess.run([sys.executable, "-m", "erdis.spectra", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert spectra.INTEGRATE_AC in result.stderr
    assert "input_ff" not in result.stdout


def test_post_script_needs_a_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "erdis.spectra"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 2
