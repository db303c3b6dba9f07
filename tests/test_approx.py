# ==============================================================================
# test_approx.py   Stated absolute tolerance of pytest.approx
# ==============================================================================

import math

import numpy
import pytest

import conftest
from conftest import ROOT, ApproxError, unheld


@pytest.mark.parametrize("value, held", [(0.99e-6, True), (1.01e-6, False), (-0.99e-6, True), (0.0, True),
                                         (1e-15, True), (1.0, False)])
def test_small_value_needs_abs(value, held):
    assert (unheld(value) is not None) is held


@pytest.mark.parametrize("value, rel, held", [(0.99e-3, 1e-9, True), (1.01e-3, 1e-9, False),
                                              (0.99, 1e-12, True), (1.01, 1e-12, False),
                                              (2e-6, 0.2, False)])
def test_relative_tolerance_under_the_default_needs_abs(value, rel, held):
    assert (unheld(value, rel) is not None) is held


@pytest.mark.parametrize("expected", [[1.0, 2e-9, 3e-9], [3e-9, 2e-9, 1.0], {"a": 3e-9, "b": [1.0, 2e-9]},
                                      (3e-9, (2e-9, 1.0)), numpy.array([3e-9, 1.0, 2e-9])])
def test_least_small_value_is_named_in_any_order(expected):
    assert unheld(expected) == 2e-9


def test_complex_and_non_numbers():
    assert unheld(1e-9 + 1e-9j) == pytest.approx(math.sqrt(2) * 1e-9, rel=1e-12, abs=0)
    assert unheld(["text", None, True, 1.0]) is None
    assert unheld([math.nan, math.inf, 1.0]) is None


def test_approx_without_abs_fails_and_is_recorded():
    with pytest.raises(ApproxError, match="1.4e-11 .*states no abs"):
        pytest.approx(1.4e-11, rel=1e-9)
    assert conftest.BREACHES and "1.4e-11" in conftest.BREACHES[-1]
    conftest.BREACHES.clear()


def test_abs_zero_without_rel_fails():
    with pytest.raises(ApproxError, match="exact equality"):
        pytest.approx(2.0, abs=0)
    conftest.BREACHES.clear()
    assert 2.0 + 1e-9 == pytest.approx(2.0, abs=1e-8)


def test_approx_with_abs_keeps_its_relative_tolerance():
    # The default would hold 1.4e-11 to 7 %, abs=0 holds it to rel.
    assert 1.4e-11 * 1.0022 != pytest.approx(1.4e-11, rel=1e-9, abs=0)
    assert 1.4e-11 * (1 + 1e-10) == pytest.approx(1.4e-11, rel=1e-9, abs=0)
    assert pytest.approx(0.0, abs=1e-15) == 1e-16


def test_garbled_expected_value_is_still_refused():
    with pytest.raises(TypeError, match="nested"):
        pytest.approx([[1e-9]], rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="negative"):
        assert 1.01 == pytest.approx(1.0, rel=-1e-3, abs=0)


def test_breach_fails_an_xfail_test(pytester):
    pytester.makeconftest((ROOT / "tests" / "conftest.py").read_text())
    pytester.makepyfile(test_case='''
import pytest

@pytest.mark.xfail(strict=True, reason="listed miss")
def test_listed():
    assert 1.4e-11 == pytest.approx(1.4e-11, rel=1e-9)

def test_caught():
    with pytest.raises(AssertionError):
        assert 1.0 == pytest.approx(1e-9)

def test_stated():
    assert 1.4e-11 == pytest.approx(1.4e-11, rel=1e-9, abs=0)
''')
    result = pytester.runpytest_subprocess("-p", "no:xdist", "-p", "no:cacheprovider")
    result.assert_outcomes(failed=2, passed=1)
