# ==============================================================================
# conftest.py   Shared fixtures of the Erdis tests
# ==============================================================================

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "worst_load" / "sizing.yaml"
SOURCE = "designs/worst_load/sizing.yaml"


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    # With psutil installed, xdist counts every core of the machine, so -n auto
    # takes the cores this run may use. PYTEST_XDIST_AUTO_NUM_WORKERS still rules.
    if "PYTEST_XDIST_AUTO_NUM_WORKERS" in os.environ:
        return None
    return len(os.sched_getaffinity(0))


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
