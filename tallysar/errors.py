# ------------------------------------------------------------------
# errors.py    errors that stop a tallysar command
# ------------------------------------------------------------------


class TallysarError(Exception):
    """An error reported to the user with its message alone."""


class ParameterError(TallysarError):
    """A missing, garbled or out-of-range parameter."""


class KitError(TallysarError):
    """A process kit that is not supported or not installed."""
