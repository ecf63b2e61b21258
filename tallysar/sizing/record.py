# ------------------------------------------------------------------
# record.py    sizing record of a SAR specification
# ------------------------------------------------------------------
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path

from tallysar.conversion import SarModel
from tallysar.sizing.capacitors import capacitor_record, read_parasitics
from tallysar.sizing.residue import residue_record
from tallysar.spec import load_spec, main_bits


def default_parasitics(spec_path: str | Path, name: str) -> Path:
    """design/NAME/parasitics.toml beside the specification's folder."""
    return Path(spec_path).resolve().parents[1] / "design" / name / "parasitics.toml"


def size(spec_path: str | Path, runs: str | Path = "build/sizing/runs",
         parasitics: str | Path | None = None) -> dict:
    """Every sizing step that is built, as one record."""
    spec = load_spec(spec_path)
    cp_fraction = read_parasitics(parasitics or default_parasitics(spec_path, spec["name"]))
    residue = residue_record(main_bits(spec), spec["ripple"]["attenuation"])
    model = SarModel(residue["N"], residue["M"])
    return {
        "generator":  f"tallysar size {spec_path}",
        "note":       "generated file, rebuilt by make and never edited by hand",
        "name":       spec["name"],
        "kit":        spec["kit"],
        "residue":    residue,
        "capacitors": capacitor_record(spec, model, Path(runs), cp_fraction),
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
