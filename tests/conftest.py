# ------------------------------------------------------------------
# conftest.py    shared paths and fixtures of the tests
# ------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMP_DESIGN = ROOT / "design" / "sar10" / "comparator.toml"
SPEC = ROOT / "specs" / "sar10.toml"

# make check names its own sizing record here
RECORD_VARIABLE = "TALLYSAR_RECORD"


@pytest.fixture
def comp_params(sized):
    """The comparator's generator parameters in the sizing record, a copy a test."""
    import copy

    return copy.deepcopy(sized[0]["comparator"]["cell"])


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    """The record of the committed specification and what tallysar size prints for it.

    A record handed by make check is used only if it was sized from these
    very inputs by this form of the sizer; otherwise the fixture fails.
    Without one, the specification is sized here.
    """
    import contextlib
    import io
    import json

    from tallysar.__main__ import main
    from tallysar.sizing.record import input_files, load_record, summary

    handed = os.environ.get(RECORD_VARIABLE, "")
    if handed:
        record = load_record(handed, input_files(SPEC))
        return record, "\n".join(summary(record, handed)) + "\n"

    out = tmp_path_factory.mktemp("sizing") / "sar10.json"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = main(["size", str(SPEC), "--out", str(out)])
    assert status == 0, f"tallysar size: exit {status}"
    return json.loads(out.read_text()), printed.getvalue()
