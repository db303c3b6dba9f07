# ==============================================================================
# test_array_wiring.py   Candidate capacitor arrays, drawn and extracted
# ==============================================================================

import pytest

from conftest import ROOT, SIZING
from erdis import array_wiring, profile, size, sizing
from erdis.layout import caparray

PROFILES = ROOT / "profiles"


@pytest.fixture(scope="module")
def library():
    return size.Library(ROOT / "build")


@pytest.fixture(scope="module")
def sense():
    return profile.load_named("worst_load", PROFILES)


@pytest.fixture(scope="module")
def measured(library, sense, tmp_path_factory):
    return array_wiring.measure(library, sense, 8, tmp_path_factory.mktemp("array"), "worst_load")


def test_measured_array_is_the_sized_one(measured):
    design = sizing.load(SIZING)
    plan = caparray.Plan(design["parts"]["caparray"])
    assert (measured["units"], measured["side_um"], measured["cref_units"]) == (8, 12.86, 40)
    assert (measured["rows"], measured["columns"]) == (plan.rows, plan.columns)
    assert measured["area_um2"] == pytest.approx(plan.area_um2(), abs=0.1)
    assert measured["sum_out_ff"] == pytest.approx(design["predicted"]["array_sum_out_ff"]["value"], rel=1e-3)


def test_extracted_capacitance_is_a_few_femtofarads_a_unit(measured):
    # The perimeter term alone is 0.04 fF/um x 51.44 um = 2.06 fF a unit, and
    # the array adds a fraction of it.
    assert 0.1 < measured["sum_out_per_unit_ff"] < 2.06
    assert measured["sum_out_ff"] == pytest.approx(8 * measured["sum_out_per_unit_ff"], rel=1e-3)


def test_magic_that_writes_no_gds_fails(library, sense, tmp_path, monkeypatch):
    monkeypatch.setattr(array_wiring.caparray_layout, "caparray_tcl", lambda *args: "quit -noprompt\n")
    with pytest.raises(size.SizeError, match="magic wrote no"):
        array_wiring.measure(library, sense, 8, tmp_path, "worst_load")


def test_missing_magic_fails(library, sense, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(size.SizeError, match="magic did not run"):
        array_wiring.measure(library, sense, 8, tmp_path, "worst_load")
