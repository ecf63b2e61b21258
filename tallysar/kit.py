# ------------------------------------------------------------------
# kit.py    process kit names and paths
# ------------------------------------------------------------------
from __future__ import annotations

import os
import re
from pathlib import Path

from tallysar.errors import KitError

KITS = {
    "sky130": {
        "variant":       "sky130A",
        "nfet":          "sky130_fd_pr__nfet_01v8",
        "pfet":          "sky130_fd_pr__pfet_01v8",
        "finger_cap":    "sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1",
        "mim_cap":       "sky130_fd_pr__cap_mim_m3_1",
        "library":       "libs.tech/ngspice/sky130.lib.spice",
        "cell_library":  "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "mismatch_lib":  "tt_mm",
        "model_folder":  "libs.ref/sky130_fd_pr/spice",
        "processes":     ("tt", "ss", "ff", "sf", "fs"),
        "rc_folder":     "libs.tech/ngspice/r+c",
        "typical_files": ("libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
                          "libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
                          "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"),
    },
}


def require_kit(name) -> dict:
    if not isinstance(name, str):
        raise KitError(f"kit: expected a kit name, got {name!r}")
    if name not in KITS:
        raise KitError(f"kit: '{name}' is not supported (supported: {', '.join(sorted(KITS))})")
    return KITS[name]


def model_name(kit: str, kind: str) -> str:
    return require_kit(kit)[kind]


def cell_library(kit: str) -> Path:
    """SPICE netlists of the kit's standard cells, which benches use as drivers and loads."""
    path = kit_root(kit) / require_kit(kit)["cell_library"]
    if not path.is_file():
        raise KitError(f"{path}: missing kit file")
    return path


def kit_root(kit: str) -> Path:
    """Folder of the kit variant under PDK_ROOT."""
    variant = require_kit(kit)["variant"]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT: not set")
    path = Path(root) / variant
    if not path.is_dir():
        raise KitError(f"PDK_ROOT: no folder {path}")
    return path


# ------------------------------------------------------------------
# Device models of one process corner
# ------------------------------------------------------------------
STATEMENT = re.compile(r"^\s*\.(\w+)", re.I)
INCLUDE   = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)
MODELS    = re.compile(r"^\s*\.(subckt|model|include)\b", re.I)


def _statements(lines):
    """(keyword, lines) of each statement, continuation lines joined."""
    keyword, held = None, []
    for line in lines:
        if line.startswith("+") and keyword is not None:
            held.append(line)
            continue
        if keyword is not None:
            yield keyword, held
        match = STATEMENT.match(line)
        keyword, held = (match.group(1).lower(), [line]) if match else (None, [])
    if keyword is not None:
        yield keyword, held


def _holds_parameters_only(path: Path) -> bool:
    with open(path, errors="replace") as stream:
        return not any(MODELS.match(line) for line in stream)


def _walk(lines, folder: Path, models, found, out):
    for keyword, held in _statements(lines):
        if keyword in ("param", "option", "options"):
            out.extend(held)
            continue
        if keyword != "include":
            continue
        target = (folder / INCLUDE.match(held[0]).group(1)).resolve()
        if not target.is_file():
            raise KitError(f"{target}: missing kit file")
        owner = [model for model in models if target.name.startswith(model + "__")]
        if owner:
            found.update(owner)
            out.append(f'.include "{target}"')
        elif _holds_parameters_only(target):
            out.append(f'.include "{target}"')
        elif not target.name.startswith("sky130_fd_pr__"):
            _walk(target.read_text(errors="replace").splitlines(), target.parent, models, found, out)


def device_models(kit: str, process: str, models: list[str]) -> list[str]:
    """Deck lines that load only MODELS of one process section of the library.

    The whole library takes about 14 s to load, nearly all of it in models
    that a device sweep never uses. The section is walked as ngspice would
    read it, keeping its parameters, every file that holds only
    parameters, and the named devices' own model files.
    """
    names = require_kit(kit)
    if process not in names["processes"]:
        raise KitError(f"process: '{process}' is not a corner of {kit} "
                       f"({', '.join(names['processes'])})")
    library = kit_root(kit) / names["library"]
    if not library.is_file():
        raise KitError(f"{library}: missing kit library")
    text = library.read_text(errors="replace")
    section = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                        text, re.M | re.S | re.I)
    if not section:
        raise KitError(f"{library}: no section {process}")

    found, out = set(), []
    _walk(section.group(1).splitlines(), library.parent, list(models), found, out)
    for model in models:
        if model not in found:
            raise KitError(f"{model}: no model file in section {process} of {library}")
    return out


# ------------------------------------------------------------------
# Corner factor of the nearest metal-finger device
# ------------------------------------------------------------------
# Magic extracts plain metal at its nominal value at every corner, so
# benches scale metal by the factor that the kit's r+c files give its
# nearest metal-finger device at the corner's cap setting.
SETTINGS = {"": "typical", "nominal": "typical", "typ": "typical", "typical": "typical", "high": "high", "low": "low"}


def _setting(value, what: str) -> str:
    key = (value or "").strip().lower()
    if key not in SETTINGS:
        raise KitError(f"{what}: '{value}' is not a setting (nominal, high or low)")
    return SETTINGS[key]


def finger_cap_factor(kit: str, cap: str | None, res: str | None = None) -> tuple[float, Path]:
    """(factor, file) of the kit's metal-finger device at a cap setting."""
    names = require_kit(kit)
    cap_name, res_name = _setting(cap, "cap"), _setting(res, "res")
    path = kit_root(kit) / names["rc_folder"] / f"res_{res_name}__cap_{cap_name}__lin.spice"
    if not path.is_file():
        raise KitError(f"{path}: missing kit file")
    parameter = names["finger_cap"] + "__cor"
    found = re.findall(rf"^\+?\s*{re.escape(parameter)}\s*=\s*(\S+)", path.read_text(errors="replace"),
                       re.M | re.I)
    if len(found) != 1:
        raise KitError(f"{path}: {parameter} is given {len(found)} times, expected once")
    try:
        factor = float(found[0])
    except ValueError:
        raise KitError(f"{path}: {parameter} = {found[0]!r} is not a number") from None
    if not 0.1 < factor < 10:
        raise KitError(f"{path}: {parameter} = {factor:g} is out of range")
    return factor, path
