# ------------------------------------------------------------------
# conftest.py    shared paths and fixtures of the tests
# ------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMP_DESIGN = ROOT / "design" / "sar10" / "comparator.toml"


@pytest.fixture
def comp_params(sized):
    """The comparator's generator parameters in the sizing record, a copy a test."""
    import copy

    return copy.deepcopy(sized[0]["comparator"]["cell"])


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
