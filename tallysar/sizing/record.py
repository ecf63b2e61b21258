# ------------------------------------------------------------------
# record.py    sizing record of a SAR specification
# ------------------------------------------------------------------
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path

from tallysar.sizing.residue import residue_record
from tallysar.spec import load_spec, main_bits


def size(spec_path: str | Path) -> dict:
    """Every sizing step that is built, as one record."""
    spec = load_spec(spec_path)
    return {
        "generator": f"tallysar size {spec_path}",
        "note":      "generated file, rebuilt by make and never edited by hand",
        "name":      spec["name"],
        "kit":       spec["kit"],
        "residue":   residue_record(main_bits(spec), spec["ripple"]["attenuation"]),
    }


def write_record(record: dict, path: str | Path) -> None:
    """Write the record whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=2)
            stream.write("\n")
        os.replace(scratch, path)
    except BaseException:
        os.unlink(scratch)
        raise
