# ------------------------------------------------------------------
# conftest.py    shared paths and fixtures of the tests
# ------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMP_PARAMS = ROOT / "design" / "sar10" / "sar10_comp.toml"


@pytest.fixture
def comp_params():
    with open(COMP_PARAMS, "rb") as handle:
        return tomllib.load(handle)
