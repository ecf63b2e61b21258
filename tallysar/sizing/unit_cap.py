# ------------------------------------------------------------------
# unit_cap.py    geometry of the metal-finger half unit
# ------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import asdict, dataclass, replace
from functools import lru_cache
from pathlib import Path

from tallysar.errors import TallysarError
from tallysar.kit import finger_cap_factor
from tallysar.layout import tech
from tallysar.sizing.search import SizingError
from tallysar.spec import checked_value
from tallysar.tomlfile import read_toml

# Magic's names of the drawn layers in its extraction rules
MAGIC_TYPES = {"poly": "*poly", "li": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3",
               "met4": "allm4"}
FINGER_LAYERS = ("met1", "met2", "met3")
SHIELD_LAYERS = {"below": ("poly", "li"), "above": ("met3", "met4")}
ORDER = ("poly", "li", "met1", "met2", "met3", "met4")

# minimum width and space rules of the finger layers
WIDTH = {"met1": "m1_width", "met2": "m2_width", "met3": "m3_width"}
SPACE = {"met1": "m1_space", "met2": "m2_space", "met3": "m3_space"}

# cut between two layers: size, enclosure by the lower and by the upper layer
CUTS = {
    ("met1", "met2"): ("via_size",  "m1_via_enclosure",  "m2_via_enclosure"),
    ("met2", "met3"): ("via2_size", "m2_via2_enclosure", "m3_via2_enclosure"),
    ("met3", "met4"): ("via3_size", "m3_via3_enclosure", "m4_via3_enclosure"),
}




def end_enclosure(rule: str) -> int:
    """Enclosure of a cut at the end of a line, where the rules give one, in nm."""
    return tech.nm(rule + "_end") if rule + "_end" in tech.RULES else tech.nm(rule)


def cut_length(lower: str, upper: str) -> int:
    """Shortest line of both layers that holds one cut between them, in nm."""
    size, low_rule, high_rule = CUTS[(lower, upper)]
    return tech.nm(size) + 2 * max(end_enclosure(low_rule), end_enclosure(high_rule))


# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Plan:
    stacks:        tuple[tuple[str, ...], ...]
    shield_below:  str
    shield_above:  str
    spaces_um:     tuple[float, ...]
    fingers_min:   int
    fingers_max:   int
    length_min_um: float
    length_max_um: float
    aspect_max:    float
    exit_um:       float
    gap_um:        float


def table_value(path, table: dict, name: str, kind, low, high, unit=""):
    """One checked number of a table; NAME is its key as the file writes it."""
    key = name.split(".")[-1]
    if key not in table:
        raise SizingError(f"{path}: {name} is missing")
    try:
        return checked_value(f"{path}: {name}", table[key], kind, low, high, unit)
    except TallysarError as error:
        raise SizingError(str(error)) from None


def read_plan(path: str | Path) -> Plan:
    """The search plan of the half unit; a missing or bad key names itself."""
    try:
        table = read_toml(path)
    except TallysarError as error:
        raise SizingError(str(error)) from None

    def value(key, kind, low, high, unit=""):
        return table_value(path, table, key, kind, low, high, unit)

    def layer(key, allowed):
        name = table.get(key)
        if name not in allowed:
            raise SizingError(f"{path}: {key} must be one of {', '.join(allowed)}, got {name!r}")
        return name

    stacks = table.get("stacks")
    if not isinstance(stacks, list) or not stacks:
        raise SizingError(f"{path}: stacks must be a list of layer lists")
    checked = []
    for stack in stacks:
        if (not isinstance(stack, list) or not stack or any(name not in FINGER_LAYERS for name in stack)
                or list(stack) != sorted(stack, key=ORDER.index) or len(set(stack)) != len(stack)):
            raise SizingError(f"{path}: stack {stack!r} is not a list of {', '.join(FINGER_LAYERS)} "
                              f"from the bottom up")
        if any(ORDER.index(b) - ORDER.index(a) != 1 for a, b in zip(stack, stack[1:])):
            raise SizingError(f"{path}: stack {stack!r} skips a layer")
        if len(stack) < 2:
            raise SizingError(f"{path}: stack {stack!r} has one layer, whose combs no cut would reach")
        checked.append(tuple(stack))
    spaces = table.get("spaces_um")
    if not isinstance(spaces, list) or not spaces:
        raise SizingError(f"{path}: spaces_um must be a list of spaces in um")
    try:
        spaces = tuple(checked_value(f"{path}: spaces_um", s, float, 0.01, 10.0, "um") for s in spaces)
    except TallysarError as error:
        raise SizingError(str(error)) from None
    plan = Plan(
        stacks=tuple(checked),
        shield_below=layer("shield_below", SHIELD_LAYERS["below"]),
        shield_above=layer("shield_above", SHIELD_LAYERS["above"]),
        spaces_um=spaces,
        fingers_min=value("fingers_min", int, 2, 100),
        fingers_max=value("fingers_max", int, 2, 100),
        length_min_um=value("length_min_um", float, 0.01, 100.0, "um"),
        length_max_um=value("length_max_um", float, 0.01, 100.0, "um"),
        aspect_max=value("aspect_max", float, 1.0, 100.0),
        exit_um=value("exit_um", float, 0.0, 10.0, "um"),
        gap_um=value("gap_um", float, 0.01, 10.0, "um"),
    )
    if plan.fingers_max < plan.fingers_min:
        raise SizingError(f"{path}: fingers_max {plan.fingers_max} is below fingers_min {plan.fingers_min}")
    if plan.length_max_um < plan.length_min_um:
        raise SizingError(f"{path}: length_max_um is below length_min_um")
    for stack in plan.stacks:
        if ORDER.index(plan.shield_below) >= ORDER.index(stack[0]):
            raise SizingError(f"{path}: shield_below {plan.shield_below} is not below stack {list(stack)}")
        if ORDER.index(plan.shield_above) <= ORDER.index(stack[-1]):
            raise SizingError(f"{path}: shield_above {plan.shield_above} is not above stack {list(stack)}")
    return plan


# ------------------------------------------------------------------
# Extraction coefficients
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Coefficients:
    sidewall: dict          # layer: (aF/um, offset um), C = coef / (space + offset) a um of facing edge
    overlap:  dict          # (upper, lower): aF/um2


@lru_cache(maxsize=None)
def magic_coefficients(kit: str = "sky130") -> Coefficients:
    """Sidewall and plate coefficients of the default extraction style of Magic's technology file.

    The section holds variants for the cap corners as well; only lines
    that hold for the default variant () are read, because Magic extracts
    with it at every corner.
    """
    text = tech._text(tech.MAGIC, kit)
    start = re.search(r"^extract\s*$", text, re.M)
    if not start:
        raise SizingError(f"{tech.MAGIC}: no extract section")
    body = text[start.end():]
    body = body[:re.search(r"^end\s*$", body, re.M).start()]
    by_type = {magic: name for name, magic in MAGIC_TYPES.items()}
    sidewall, overlap = {}, {}
    default = True
    for line in body.splitlines():
        words = line.split("#")[0].split()
        if words[:1] == ["variants"]:
            default = words[1] == "*" or "()" in words[1].split(",")
            continue
        if not default:
            continue
        if len(words) >= 4 and words[0] == "defaultsidewall" and words[1] in by_type:
            name = by_type[words[1]]
            offset = float(words[4]) if len(words) > 4 else 0.0
            if name in sidewall:
                raise SizingError(f"{tech.MAGIC}: two sidewall rules for {words[1]}")
            sidewall[name] = (float(words[3]), offset)
        if len(words) == 6 and words[0] == "defaultoverlap" and words[1] in by_type and words[3] in by_type:
            key = (by_type[words[1]], by_type[words[3]])
            if key in overlap:
                raise SizingError(f"{tech.MAGIC}: two overlap rules for {words[1]} over {words[3]}")
            overlap[key] = float(words[5])
    for name in FINGER_LAYERS:
        if name not in sidewall:
            raise SizingError(f"{tech.MAGIC}: no sidewall rule for {MAGIC_TYPES[name]}")
    for pair in zip(FINGER_LAYERS[1:], FINGER_LAYERS):
        if pair not in overlap:
            raise SizingError(f"{tech.MAGIC}: no overlap rule for {pair[0]} over {pair[1]}")
    return Coefficients(sidewall, overlap)


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Geometry:
    """One half unit, in nm: combs of n top-plate fingers inside their bottom plate.

    Fingers run up from the bottom plate's bus. Top-plate fingers hang from
    their own bus and are framed by the bottom plate's outer fingers and a
    strip above, through which the top-plate stub leaves on the stack's
    last layer. Every layer of the stack carries the same combs.
    """
    stack:        tuple[str, ...]
    shield_below: str
    shield_above: str
    width:        int            # finger width
    space:        int            # finger space
    fingers:      int            # top-plate fingers
    length:       int            # overlap of a top and an inner bottom finger
    bus:          int            # height of the buses and the frame strip
    exit:         int            # top-plate stub beyond the frame
    gap:          int            # clearance to the next unit

    @property
    def exit_layer(self) -> str:
        return self.stack[-1]

    @property
    def combs(self) -> int:
        """Fingers in all, top and bottom."""
        return 2 * self.fingers + 1

    @property
    def x_size(self) -> int:
        return self.combs * self.width + (self.combs - 1) * self.space

    @property
    def y_size(self) -> int:
        """Bottom bus to the top of the frame strip."""
        return 3 * self.bus + 3 * self.space + self.length

    @property
    def top_bus(self) -> int:
        """Length of the top-plate bus between the outer bottom fingers."""
        return self.x_size - 2 * self.width - 2 * self.space

    @property
    def pitch(self) -> tuple[int, int]:
        return self.x_size + self.gap, self.y_size + self.exit + self.gap

    @property
    def area_um2(self) -> float:
        x, y = self.pitch
        return x * y * tech.DBU**2

    @property
    def aspect(self) -> float:
        x, y = self.pitch
        return max(x, y) / min(x, y)


def facing_nm(g: Geometry, layer: str) -> int:
    """Length of top-plate edge that faces the bottom plate across one space on LAYER."""
    edges = (2 * g.fingers * g.length + 2 * g.space     # long sides of the fingers
             + g.top_bus                                # bus under the frame strip
             + 2 * g.bus                                # bus ends at the outer fingers
             + (2 * g.fingers - 1) * g.width)           # finger tips across the buses
    if layer == g.exit_layer:
        edges += 2 * g.bus - (g.width + 2 * g.space)    # stub through the strip's gap
    return edges


def hand_capacitance_ff(g: Geometry, coefficients: Coefficients) -> dict:
    """Top to bottom plate from Magic's sidewall and plate coefficients, in fF."""
    space_um = g.space * tech.DBU
    side = {}
    for layer in g.stack:
        coef, offset = coefficients.sidewall[layer]
        side[layer] = coef / (space_um + offset) * facing_nm(g, layer) * tech.DBU * 1e-3
    plate = 0.0
    if len(g.stack) > 1:
        plate = coefficients.overlap[(g.stack[-1], g.stack[-2])] * g.width * g.bus * tech.DBU**2 * 1e-3
    return {"sidewall_ff": side, "plate_ff": plate, "total_ff": sum(side.values()) + plate}


def bus_height(stack: tuple[str, ...], width: int) -> int:
    """Buses hold the cuts between the stack's layers and the cut up from the last one, which ties a dummy."""
    pairs = list(zip(stack, stack[1:])) + [(stack[-1], ORDER[ORDER.index(stack[-1]) + 1])]
    height = width
    for lower, upper in pairs:
        size, low_rule, high_rule = CUTS[(lower, upper)]
        enclosures = [tech.nm(low_rule)] + ([tech.nm(high_rule)] if upper in stack else [])
        height = max(height, tech.nm(size) + 2 * max(enclosures))
    return -(-height // 10) * 10


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------
GRID = tech.nm("grid")


def _nm(value_um: float) -> int:
    return round(value_um / tech.DBU)


def candidates(target_ff: float, plan: Plan, coefficients: Coefficients) -> tuple[list[Geometry], float]:
    """Every geometry of the plan that meets the target, and the largest capacitance any reaches."""
    found, reach = [], 0.0
    for stack in plan.stacks:
        width = max(tech.nm(WIDTH[layer]) for layer in stack)
        least_space = max(tech.nm(SPACE[layer]) for layer in stack)
        bus = bus_height(stack, width)
        least_bus = max(cut_length(*pair) for pair in zip(stack, stack[1:]))
        for space_um in plan.spaces_um:
            space = _nm(space_um)
            if space < least_space or space % GRID:
                continue
            for fingers in range(plan.fingers_min, plan.fingers_max + 1):
                base = Geometry(stack, plan.shield_below, plan.shield_above, width, space, fingers, 0,
                                bus, _nm(plan.exit_um), _nm(plan.gap_um))
                if base.top_bus < least_bus:
                    continue
                fixed = hand_capacitance_ff(base, coefficients)["total_ff"]
                longest = replace(base, length=_nm(plan.length_max_um))
                reach = max(reach, hand_capacitance_ff(longest, coefficients)["total_ff"])
                per_nm = (hand_capacitance_ff(replace(base, length=1000), coefficients)["total_ff"] - fixed) / 1000
                length = round((target_ff - fixed) / per_nm / GRID) * GRID
                if not _nm(plan.length_min_um) <= length <= _nm(plan.length_max_um):
                    continue
                geometry = replace(base, length=length)
                if geometry.aspect <= plan.aspect_max:
                    found.append(geometry)
    return found, reach


def choose(geometries: list[Geometry]) -> Geometry:
    """The geometry of least pitch area; ties go to the squarer, then to fewer fingers."""
    if not geometries:
        raise SizingError("half unit: no candidate geometry")
    return min(geometries, key=lambda g: (round(g.area_um2, 6), g.aspect, g.fingers, g.space, g.stack))


def solve(target_ff: float, plan: Plan, coefficients: Coefficients | None = None) -> Geometry:
    """The half unit of the plan for a target capacitance in fF."""
    if isinstance(target_ff, bool) or not isinstance(target_ff, (int, float)) or not math.isfinite(target_ff) \
            or target_ff <= 0:
        raise SizingError(f"half unit: target {target_ff!r} fF is not a positive number")
    coefficients = coefficients or magic_coefficients()
    found, reach = candidates(target_ff, plan, coefficients)
    if target_ff > reach:
        raise SizingError(f"half unit: {target_ff:.3f} fF is past the {reach:.3f} fF that "
                          f"{plan.fingers_max} fingers of {plan.length_max_um:g} um reach")
    if not found:
        raise SizingError(f"half unit: no geometry of {target_ff:.3f} fF within a pitch ratio of "
                          f"{plan.aspect_max:g} and lengths {plan.length_min_um:g} to {plan.length_max_um:g} um")
    return choose(found)


# ------------------------------------------------------------------
# Measured unit
# ------------------------------------------------------------------
MEASURED = {
    "extracted_ff":        (float, 0.01, 1000.0, "fF"),
    "top_parasitic_ff":    (float, 0.0, 1000.0, "fF"),
    "bottom_parasitic_ff": (float, 0.0, 1000.0, "fF"),
    "fingers":             (int, 1, 100, ""),
    "length_um":           (float, 0.01, 100.0, "um"),
    "width_um":            (float, 0.01, 10.0, "um"),
    "space_um":            (float, 0.01, 10.0, "um"),
}


def read_measured(path: str | Path) -> dict:
    """The [unit] table of the parasitic values: the extracted half unit and the run that measured it."""
    try:
        table = read_toml(path).get("unit")
    except TallysarError as error:
        raise SizingError(str(error)) from None
    if not isinstance(table, dict):
        raise SizingError(f"{path}: no table [unit]")
    out = {key: table_value(path, table, f"unit.{key}", *rule) for key, rule in MEASURED.items()}
    stack, run = table.get("stack"), table.get("run")
    if not isinstance(stack, list) or not all(isinstance(name, str) for name in stack):
        raise SizingError(f"{path}: unit.stack must be a list of layers")
    if not isinstance(run, str) or not run.strip():
        raise SizingError(f"{path}: unit.run must name the run that measured the unit")
    return {**out, "stack": list(stack), "run": run}


def is_measured_geometry(measured: dict, g: Geometry) -> bool:
    """Whether the measured unit was drawn with this geometry."""
    return (measured["stack"] == list(g.stack) and measured["fingers"] == g.fingers
            and round(measured["length_um"] / tech.DBU) == g.length
            and round(measured["width_um"] / tech.DBU) == g.width
            and round(measured["space_um"] / tech.DBU) == g.space)


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------
def unit_record(cu_ff: float, plan_path: str | Path, parasitics: str | Path, kit: str = "sky130") -> dict:
    """The record section of the half unit: geometry, hand value, area, corner factors and extraction."""
    plan = read_plan(plan_path)
    target = cu_ff / 2
    coefficients = magic_coefficients(kit)
    geometry = solve(target, plan, coefficients)
    hand = hand_capacitance_ff(geometry, coefficients)
    factors = {}
    for setting in ("low", "nominal", "high"):
        try:
            factors[setting] = finger_cap_factor(kit, setting, setting)[0]
        except TallysarError as error:
            raise SizingError(str(error)) from None
    measured = read_measured(parasitics)
    extracted = measured["extracted_ff"]
    return {
        "target_ff":        target,
        "geometry":         {**asdict(geometry), "stack": list(geometry.stack)},
        "x_um":             geometry.x_size * tech.DBU,
        "y_um":             geometry.y_size * tech.DBU,
        "pitch_um":         [p * tech.DBU for p in geometry.pitch],
        "area_um2":         geometry.area_um2,
        "hand_ff":          hand["total_ff"],
        "hand_sidewall_ff": hand["sidewall_ff"],
        "hand_plate_ff":    hand["plate_ff"],
        "corner_factors":   factors,
        "extracted": {
            **measured,
            "is_this_unit":            is_measured_geometry(measured, geometry),
            "error_pct":               100 * (extracted / target - 1),
            "hand_error_pct":          100 * (extracted / hand["total_ff"] - 1),
            "top_parasitic_fraction":  measured["top_parasitic_ff"] / extracted,
            "bottom_parasitic_fraction": measured["bottom_parasitic_ff"] / extracted,
            "by_corner_ff":            {setting: extracted * f for setting, f in factors.items()},
        },
    }


def geometry_of(section: dict) -> Geometry:
    """The geometry that a record section holds."""
    values = dict(section["geometry"])
    values["stack"] = tuple(values["stack"])
    return Geometry(**values)
