# ------------------------------------------------------------------
# tomlfile.py    reading of parameter and specification files
# ------------------------------------------------------------------
from __future__ import annotations

import tomllib
from pathlib import Path

from tallysar.errors import ParameterError


def read_toml(path: str | Path) -> dict:
    """The file's tables, or a ParameterError naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None
