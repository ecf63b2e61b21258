# ------------------------------------------------------------------
# kit.py    process kit names and paths
# ------------------------------------------------------------------
from __future__ import annotations

import os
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
        "mismatch_lib":  "tt_mm",
        "model_folder":  "libs.ref/sky130_fd_pr/spice",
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
