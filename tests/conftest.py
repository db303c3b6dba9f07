# ==============================================================================
# conftest.py   Shared fixtures of the Erdis tests
# ==============================================================================

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "worst_load" / "sizing.yaml"
SOURCE = "designs/worst_load/sizing.yaml"


@pytest.fixture
def project(tmp_path):
    """A scratch copy of the sources that render reads."""
    shutil.copytree(ROOT / "templates", tmp_path / "templates")
    (tmp_path / "designs" / "worst_load").mkdir(parents=True)
    shutil.copy(SIZING, tmp_path / SOURCE)
    return tmp_path
