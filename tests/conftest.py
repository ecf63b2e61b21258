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


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    """One run of tallysar size on the committed specification."""
    import contextlib
    import io
    import json

    from tallysar.__main__ import main

    out = tmp_path_factory.mktemp("sizing") / "sar10.json"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = main(["size", str(ROOT / "specs" / "sar10.toml"), "--out", str(out)])
    assert status == 0, f"tallysar size: exit {status}"
    return json.loads(out.read_text()), printed.getvalue()
