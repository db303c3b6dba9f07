# ==============================================================================
# conftest.py   Shared fixtures of the Erdis tests
# ==============================================================================

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SEED = ROOT / "seed" / "ota.yaml"


@pytest.fixture
def project(tmp_path):
    """A scratch copy of the sources that render reads."""
    for folder in ("seed", "templates"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path
