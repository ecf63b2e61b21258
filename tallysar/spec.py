# ------------------------------------------------------------------
# spec.py    reader of a SAR specification
# ------------------------------------------------------------------
from __future__ import annotations

import math
from pathlib import Path

from tallysar.errors import ParameterError
from tallysar.kit import require_kit
from tallysar.tomlfile import read_toml

# ------------------------------------------------------------------
# Keys: kind, least, greatest, unit
# ------------------------------------------------------------------
SECTIONS = {
    "converter": {
        "resolution_bits":     (int,   4,      16,     "bit"),
        "redundant_decisions": (int,   1,      1,      ""),
        "sample_rate_hz":      (float, 1e3,    1e9,    "Hz"),
        "tracking_ns":         (float, 0.1,    1e6,    "ns"),
        "conversion_ns":       (float, 0.1,    1e6,    "ns"),
        "input_cm_v":          (float, 0.0,    3.3,    "V"),
    },
    "supply": {
        "vdd_v":               (float, 0.5,    3.3,    "V"),
        "tolerance":           (float, 0.0,    0.2,    ""),
    },
    "temperature": {
        "min_c":               (float, -55.0,  175.0,  "C"),
        "max_c":               (float, -55.0,  175.0,  "C"),
    },
    "references": {
        "vrefp_v":             (float, 0.0,    3.3,    "V"),
        "vrefn_v":             (float, 0.0,    3.3,    "V"),
        "vcm_v":               (float, 0.0,    3.3,    "V"),
    },
    "linearity": {
        "enob_bits":           (float, 1.0,    16.0,   "bit"),
        "dnl_lsb":             (float, 0.01,   1.0,    "LSB"),
        "inl_lsb":             (float, 0.01,   16.0,   "LSB"),
        "dnl_random_lsb":      (float, 0.01,   1.0,    "LSB"),
        "dnl_sigmas":          (float, 1.0,    7.0,    "sigma"),
        "dnl_systematic_lsb":  (float, 0.0,    1.0,    "LSB"),
    },
    "sampling": {
        "ktc_noise_lsb":       (float, 0.01,   2.0,    "LSB"),
    },
    "comparator": {
        "noise_lsb":           (float, 0.01,   2.0,    "LSB"),
        "noise_target_lsb":    (float, 0.01,   2.0,    "LSB"),
        "offset_mv":           (float, 0.01,   100.0,  "mV"),
    },
    "ripple": {
        "attenuation":         (float, 1.0,    1e6,    ""),
        "gain_error_pct":      (float, 0.01,   100.0,  "%"),
        "msb_error_lsb":       (float, 0.1,    1e3,    "LSB"),
    },
    "settling": {
        "error_lsb":           (float, 0.01,   1.0,    "LSB"),
    },
    "power": {
        "max_mw":              (float, 1e-3,   1e3,    "mW"),
    },
    "area": {
        "max_um2":             (float, 1.0,    1e8,    "um2"),
    },
}

TOP_KEYS = {"name", "kit"} | set(SECTIONS)


# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------
def checked_value(name, value, kind, low, high, unit=""):
    units = f" {unit}" if unit else ""
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"{name}: expected a whole number, got {value!r}")
    else:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name}: expected a number{' in' + units if unit else ''}, got {value!r}")
        if not math.isfinite(value):
            raise ParameterError(f"{name}: expected a finite number, got {value!r}")
        value = float(value)
    if not low <= value <= high:
        raise ParameterError(f"{name}: {value}{units} is outside {low} to {high}{units}")
    return value


def _relations(spec):
    conv = spec["converter"]
    refs = spec["references"]
    lin  = spec["linearity"]
    comp = spec["comparator"]
    temp = spec["temperature"]

    if not refs["vrefn_v"] < refs["vcm_v"] < refs["vrefp_v"]:
        raise ParameterError("references: vcm_v must lie between vrefn_v and vrefp_v")
    if not temp["min_c"] < temp["max_c"]:
        raise ParameterError("temperature: min_c must be below max_c")
    period_ns = 1e9 / conv["sample_rate_hz"]
    used_ns = conv["tracking_ns"] + conv["conversion_ns"]
    if used_ns > period_ns * (1 + 1e-9):
        raise ParameterError(
            f"converter: tracking_ns and conversion_ns add to {used_ns:g} ns, "
            f"over the {period_ns:g} ns period of sample_rate_hz")
    if lin["dnl_random_lsb"] + lin["dnl_systematic_lsb"] > lin["dnl_lsb"] * (1 + 1e-9):
        raise ParameterError("linearity: dnl_random_lsb and dnl_systematic_lsb add to more than dnl_lsb")
    if comp["noise_target_lsb"] > comp["noise_lsb"]:
        raise ParameterError("comparator: noise_target_lsb is above noise_lsb")

    # quantization, comparator and kT/C noise against the ENOB row
    noise = math.sqrt(1 / 12 + comp["noise_lsb"] ** 2 + spec["sampling"]["ktc_noise_lsb"] ** 2)
    enob = conv["resolution_bits"] - math.log2(noise * math.sqrt(12))
    if enob < lin["enob_bits"]:
        raise ParameterError(
            f"sampling: ktc_noise_lsb with comparator.noise_lsb leaves {enob:.2f} bit, "
            f"below linearity.enob_bits")


def check_spec(raw) -> dict:
    """Return a checked copy of a specification."""
    if not isinstance(raw, dict):
        raise ParameterError("specification: expected a table")
    unknown = sorted(set(raw) - TOP_KEYS)
    if unknown:
        raise ParameterError(f"{unknown[0]}: unknown key")

    if "name" not in raw:
        raise ParameterError("name: missing")
    if not isinstance(raw["name"], str) or not raw["name"].isidentifier():
        raise ParameterError(f"name: expected a plain word, got {raw['name']!r}")
    if "kit" not in raw:
        raise ParameterError("kit: missing")
    require_kit(raw["kit"])
    spec = {"name": raw["name"], "kit": raw["kit"]}

    for section, keys in SECTIONS.items():
        table = raw.get(section)
        if table is None:
            raise ParameterError(f"{section}: missing table")
        if not isinstance(table, dict):
            raise ParameterError(f"{section}: expected a table, got {table!r}")
        out = {}
        for key, (kind, low, high, unit) in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise ParameterError(f"{name}: missing")
            out[key] = checked_value(name, table[key], kind, low, high, unit)
        extra = sorted(set(table) - set(keys))
        if extra:
            raise ParameterError(f"{section}.{extra[0]}: unknown key")
        spec[section] = out

    _relations(spec)
    return spec


def load_spec(path: str | Path) -> dict:
    return check_spec(read_toml(path))


# ------------------------------------------------------------------
# Derived quantities
# ------------------------------------------------------------------
def main_bits(spec: dict) -> int:
    """Binary main capacitors a side.

    With top-plate sampling the first decision switches nothing, so a
    converter of B bits has B - 1 binary capacitors.
    """
    return spec["converter"]["resolution_bits"] - 1


# ------------------------------------------------------------------
# Corners of the locked specification
# ------------------------------------------------------------------
CORNER_SETTINGS = ("low", "high")


def load_corners(paths, kit: str) -> list[dict]:
    """Name, process, vdd, temp, res and cap of every [[corner]] in PATHS."""
    processes = require_kit(kit)["processes"]
    corners = []
    for path in paths:
        table = read_toml(path)
        listed = table.get("corner")
        if not isinstance(listed, list) or not listed:
            raise ParameterError(f"{path}: no [[corner]] tables")
        for k, raw in enumerate(listed, 1):
            where = f"{path}: corner {k}"
            if not isinstance(raw, dict):
                raise ParameterError(f"{where}: expected a table")
            name = raw.get("name")
            if not isinstance(name, str) or not name.isidentifier():
                raise ParameterError(f"{where}: name: expected a plain word, got {name!r}")
            where = f"{path}: corner {name}"
            process = raw.get("process")
            if process not in processes:
                raise ParameterError(f"{where}: process: expected one of {', '.join(processes)}, got {process!r}")
            corner = {"name": name, "process": process,
                      "vdd": checked_value(f"{where}: vdd", raw.get("vdd"), float, 0.5, 3.3, "V"),
                      "temp": checked_value(f"{where}: temp", raw.get("temp"), float, -55.0, 175.0, "C")}
            for key in ("res", "cap"):
                setting = raw.get(key, "nominal")
                if setting not in CORNER_SETTINGS + ("nominal",):
                    raise ParameterError(f"{where}: {key}: expected low or high, got {setting!r}")
                corner[key] = setting
            corners.append(corner)
    names = [c["name"] for c in corners]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise ParameterError(f"corner {repeated[0]}: given twice")
    return corners
