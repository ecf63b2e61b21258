# ------------------------------------------------------------------
# tomlfile.py    reading of parameter, specification and record files
# ------------------------------------------------------------------
from __future__ import annotations

import json
import tomllib
from pathlib import Path

from tallysar.errors import ParameterError


def _text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None


def read_toml(path: str | Path) -> dict:
    """The file's tables, or a ParameterError naming the file."""
    path = Path(path)
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None


def read_json(path: str | Path) -> object:
    """The file's value, or a ParameterError naming the file."""
    path = Path(path)
    try:
        return json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
