# ------------------------------------------------------------------
# search.py    worst-case searches of the sizer
# ------------------------------------------------------------------
from __future__ import annotations

import math

from tallysar.errors import TallysarError


class SizingError(TallysarError):
    """A sizing step that cannot give a result."""


def finite(text: str, where: str) -> float:
    """A number read from a tool's output; a garbled or infinite one fails."""
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: '{text}' is not finite")
    return value


def _candidates(items, what):
    items = list(items)
    if not items:
        raise SizingError(f"{what}: no candidates")
    return items


def greatest(items, key=None, what="search"):
    """The candidate with the greatest key (the first of equal ones)."""
    return max(_candidates(items, what), key=key)


def least(items, key=None, what="search"):
    """The candidate with the least key (the first of equal ones)."""
    return min(_candidates(items, what), key=key)
