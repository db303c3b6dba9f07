# ==============================================================================
# conftest.py   Shared fixtures of the Erdis tests
# ==============================================================================

import math
import numbers
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "worst_load" / "sizing.yaml"
SOURCE = "designs/worst_load/sizing.yaml"

pytest_plugins = ["pytester"]


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    # With psutil installed, xdist counts every core of the machine, so -n auto
    # takes the cores this run may use. PYTEST_XDIST_AUTO_NUM_WORKERS still rules.
    if "PYTEST_XDIST_AUTO_NUM_WORKERS" in os.environ:
        return None
    return len(os.sched_getaffinity(0))


# ------------------------------------------------------------------------------
# pytest.approx with its absolute tolerance stated
# ------------------------------------------------------------------------------
# Unless abs is given, pytest.approx also accepts anything within 1e-12 of the
# expected value, which swamps the relative tolerance on small quantities: a
# band power of 1.4e-11 V^2 at rel=1e-9 is held to 7 %. A call must therefore
# state abs where a value is under SMALL or where the default would exceed its
# relative tolerance. A breach fails the test, xfail or not.

SMALL       = 1e-6
DEFAULT_ABS = 1e-12
DEFAULT_REL = 1e-6
APPROX      = pytest.approx
BREACHES    = []


class ApproxError(AssertionError):
    pass


def magnitudes(expected):
    if isinstance(expected, (str, bytes)):
        return
    if isinstance(expected, numbers.Number) and not isinstance(expected, bool):
        yield abs(expected)
    elif isinstance(expected, dict):
        for value in expected.values():
            yield from magnitudes(value)
    elif hasattr(expected, "tolist"):
        yield from magnitudes(expected.tolist())
    elif isinstance(expected, (list, tuple, set, frozenset)):
        for value in expected:
            yield from magnitudes(value)


def unheld(expected, rel=None):
    """The least magnitude that the default absolute tolerance would hold, or None."""
    rel = DEFAULT_REL if rel is None else rel
    small = [value for value in magnitudes(expected)
             if math.isfinite(value) and (value < SMALL or rel * value < DEFAULT_ABS)]
    return min(small) if small else None


def breach(message):
    BREACHES.append(message)
    raise ApproxError(message)


def stated_approx(expected, rel=None, abs=None, nan_ok=False):
    # pytest drops the relative tolerance when only abs is given.
    if abs == 0 and rel is None:
        breach(f"pytest.approx of {expected!r} states abs=0 and no rel, which asks for exact equality")
    if abs is None:
        least = unheld(expected, rel)
        if least is not None:
            breach(f"pytest.approx of {expected!r} states no abs, and {least:g} lies where the default "
                   f"absolute tolerance of {DEFAULT_ABS:g} would hold it")
    return APPROX(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = stated_approx


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    if BREACHES:
        report = outcome.get_result()
        report.outcome = "failed"
        report.longrepr = "\n".join(BREACHES)
        if hasattr(report, "wasxfail"):
            del report.wasxfail
        BREACHES.clear()


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def assert_close_not_halved(value, reference, tolerance):
    """Within tolerance of the reference, and a factor of 2 either way is not."""
    assert agrees(value, reference, tolerance)
    assert not agrees(2 * value, reference, tolerance)
    assert not agrees(value / 2, reference, tolerance)


@pytest.fixture
def project(tmp_path):
    """A scratch copy of the sources that render reads."""
    shutil.copytree(ROOT / "templates", tmp_path / "templates")
    (tmp_path / "designs" / "worst_load").mkdir(parents=True)
    shutil.copy(SIZING, tmp_path / SOURCE)
    return tmp_path
