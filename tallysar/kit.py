# ------------------------------------------------------------------
# kit.py    process kit names and paths
# ------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

from tallysar.errors import KitError

KITS = {
    "sky130": {
        "variant": "sky130A",
        "nfet":    "sky130_fd_pr__nfet_01v8",
        "pfet":    "sky130_fd_pr__pfet_01v8",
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
