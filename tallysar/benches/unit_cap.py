# ------------------------------------------------------------------
# unit_cap.py    half units of the sar10_cu_array test cell
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from tallysar.benches.comparator import LINE, positive_number, printed
from tallysar.benches.decision import BenchError, read_raw
from tallysar.cells.sar10_cu_array import CELL, PORTS, UNITS, is_inner
from tallysar.errors import TallysarError
from tallysar.kit import finger_cap_factor
from tallysar.spicerun import SpiceError, run_ngspice
from tallysar.tomlfile import read_json

ROOT   = Path(__file__).resolve().parents[2]
RECORD = ROOT / "build" / "sizing" / "sar10.json"

KIT     = "sky130"
TOPS    = tuple(PORTS[:UNITS])
BOTTOMS = tuple(PORTS[UNITS:2 * UNITS])
GROUND  = "0"

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------
DRIVEN       = 27          # inner unit of the AC check, row 3 column 3
FREQUENCY    = 1e6         # AC check frequency (Hz)
AC_TOLERANCE = 0.005       # allowed AC error against the element sums
LEAK_OHM     = 1e15        # DC path of every internal node

# Magic leaves the substrate untied as this pair when the cell has no tap
FLOAT_PREFIX   = "rfloat"
FLOAT_MIN_OHM  = 1e12
SUBSTRATE_NAME = "rsubstrate"
SUBSTRATE_MAX  = 1.0


@dataclass(frozen=True)
class Element:
    name:   str
    a:      str
    b:      str
    value:  float
    line:   int


@dataclass(frozen=True)
class Array:
    """The capacitors of the cell at nominal and its untied substrate, if any."""
    capacitors:  tuple[Element, ...]
    resistors:   tuple[Element, ...]
    substrate:   str | None

    def internal_nodes(self) -> list[str]:
        nodes = {node for element in self.capacitors + self.resistors for node in (element.a, element.b)}
        return sorted(nodes - set(PORTS) - {GROUND})

    def net_total(self, net: str) -> float:
        return sum(c.value for c in self.capacitors if net in (c.a, c.b))


@dataclass(frozen=True)
class Unit:
    """One half unit's nets at the corner, in F."""
    index:      int
    unit:       float
    top:        float
    neighbour:  float
    bottom:     float

    @property
    def inner(self) -> bool:
        return is_inner(self.index)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
def logical_lines(text: str) -> list[tuple[int, str]]:
    """(first line number, text) of every line with its "+" continuations joined."""
    joined: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("+") and joined:
            start, held = joined[-1]
            joined[-1] = (start, held + " " + line.lstrip()[1:])
        else:
            joined.append((number, line))
    return joined


def element(words: list[str], number: int) -> Element:
    name, a, b, word = words
    value = positive_number(word, f"netlist line {number}: {name}")
    if a == b:
        raise BenchError(f"netlist line {number}: {name}: both ends on {a}")
    return Element(name, a, b, value, number)


def substrate_pair(resistors: list[Element]) -> str | None:
    """The untied substrate node that the pair names; any other resistor is refused."""
    if not resistors:
        return None
    floats = [r for r in resistors if r.name.lower().startswith(FLOAT_PREFIX) and r.value >= FLOAT_MIN_OHM]
    ties = [r for r in resistors if r.name.lower() == SUBSTRATE_NAME and r.value <= SUBSTRATE_MAX]
    known = floats + ties
    for r in resistors:
        if r not in known or r.b != GROUND or r.a in PORTS:
            raise BenchError(f"netlist line {r.line}: resistor {r.name} {r.a} {r.b} {r.value:g} "
                             f"is not the substrate pair")
    if len(floats) != 1 or len(ties) != 1 or floats[0].a != ties[0].a:
        raise BenchError(f"netlist line {resistors[0].line}: the substrate pair needs exactly one "
                         f"{FLOAT_PREFIX} and one {SUBSTRATE_NAME} on the same node")
    return ties[0].a


def read_array(text: str, cell: str = CELL) -> Array:
    """The capacitors of CELL, which must be its only elements."""
    capacitors: list[Element] = []
    resistors:  list[Element] = []
    inside, found = False, False
    for number, line in logical_lines(text):
        words = line.split()
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                if found:
                    raise BenchError(f"netlist line {number}: {cell} is defined twice")
                if words[2:] != PORTS:
                    raise BenchError(f"netlist line {number}: {cell} ports are not "
                                     f"top0..top{UNITS - 1} bot0..bot{UNITS - 1} vss in that order")
                inside = found = True
            continue
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if len(words) == 4 and words[0][0].lower() == "c":
            capacitors.append(element(words, number))
        elif len(words) == 4 and words[0][0].lower() == "r":
            resistors.append(element(words, number))
        else:
            raise BenchError(f"netlist line {number}: not read: {line.strip()!r}")
    if not found:
        raise BenchError(f"netlist: no subcircuit {cell}")
    if inside:
        raise BenchError(f"netlist: {cell} has no .ends")

    touched = {node for c in capacitors for node in (c.a, c.b)}
    for net in TOPS + BOTTOMS:
        if net not in touched:
            raise BenchError(f"netlist: no capacitor of {cell} touches {net}")
    return Array(tuple(capacitors), tuple(resistors), substrate_pair(resistors))


def scaled_netlist(array: Array, factor: float, cell: str = CELL) -> str:
    """CELL with every capacitor times FACTOR, for the AC check to include."""
    if not (math.isfinite(factor) and factor > 0):
        raise BenchError(f"metal factor {factor!r} is not a positive number")
    lines = [f"* {cell}, capacitors times {factor:.6g}", f".subckt {cell} {' '.join(PORTS)}"]
    lines += [f"{c.name} {c.a} {c.b} {c.value * factor:.9g}" for c in array.capacitors]
    lines += [f"{r.name} {r.a} {r.b} {r.value:.9g}" for r in array.resistors]

    # bench leaks
    lines += [f"Rleak_{node} {node} {GROUND} {LEAK_OHM:g}" for node in array.internal_nodes()]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def unit_nets(array: Array, factor: float) -> list[Unit]:
    owner = {net: (k, "top") for k, net in enumerate(TOPS)}
    owner.update({net: (k, "bot") for k, net in enumerate(BOTTOMS)})
    unit, top, neighbour, bottom = ([0.0] * UNITS for _ in range(4))
    for c in array.capacitors:
        value = c.value * factor
        ends = (owner.get(c.a), owner.get(c.b))
        if ends[0] and ends[1] and ends[0][0] == ends[1][0]:
            unit[ends[0][0]] += value
            continue
        for end, other in ((ends[0], ends[1]), (ends[1], ends[0])):
            if end is None:
                continue
            k, side = end
            if side == "bot":
                bottom[k] += value
                continue
            top[k] += value
            if other is not None:
                neighbour[k] += value
    for k in range(UNITS):
        if unit[k] == 0:
            raise BenchError(f"unit {k}: no capacitor between {TOPS[k]} and {BOTTOMS[k]}")
    return [Unit(k, unit[k], top[k], neighbour[k], bottom[k]) for k in range(UNITS)]


def worst(units: list[Unit], mean: float) -> tuple[float, int]:
    """(largest |C/mean - 1| in percent, its unit) of UNITS."""
    pick = max(units, key=lambda u: abs(u.unit / mean - 1))
    return 100 * abs(pick.unit / mean - 1), pick.index


def figures(text: str, cap_factor: float, sized_ff: float) -> dict[str, float]:
    """The unit and parasitic figures of a netlist at the corner's metal factor."""
    return array_figures(read_array(text), cap_factor, sized_ff)


def array_figures(array: Array, cap_factor: float, sized_ff: float) -> dict[str, float]:
    """Unit and parasitic figures of the array at the corner's metal factor."""
    units = unit_nets(array, cap_factor)
    inner = [u for u in units if u.inner]
    edge = [u for u in units if not u.inner]

    mean = sum(u.unit for u in units) / UNITS
    inner_dev, worst_inner = worst(inner, mean)
    edge_dev, worst_edge = worst(edge, mean)
    spread = max(u.unit for u in inner) - min(u.unit for u in inner)
    top = sum(u.top for u in units) / UNITS
    bottom = sum(u.bottom for u in units) / UNITS

    return {
        "cap_factor":                 cap_factor,
        "unit_ff":                    1e15 * mean,
        "sized_ff":                   sized_ff,
        "unit_error_pct":             100 * (1e15 * mean / sized_ff - 1),
        "inner_dev_pct":              inner_dev,
        "edge_dev_pct":               edge_dev,
        "inner_spread_pct":           100 * spread / mean,
        "worst_inner":                worst_inner,
        "worst_edge":                 worst_edge,
        "top_parasitic_ff":           1e15 * top,
        "top_parasitic_fraction":     top / mean,
        "top_parasitic_max_ff":       1e15 * max(u.top for u in units),
        "top_shield_ff":              1e15 * sum(u.top - u.neighbour for u in units) / UNITS,
        "neighbour_ff":               1e15 * max(u.neighbour for u in units),
        "bottom_parasitic_ff":        1e15 * bottom,
        "bottom_parasitic_fraction":  bottom / mean,
        "substrate_untied":           int(array.substrate is not None),
    }


# ------------------------------------------------------------------
# Sizing record
# ------------------------------------------------------------------
def sized_half_unit(path: str | Path) -> float:
    """Half of the sized unit Cu (capacitors.cu_ff) in fF."""
    try:
        record = read_json(path)
    except TallysarError as error:
        raise BenchError(str(error)) from None
    part = record.get("capacitors") if isinstance(record, dict) else None
    value = part.get("cu_ff") if isinstance(part, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{path}: capacitors.cu_ff is missing or not a positive number")
    return value / 2


# ------------------------------------------------------------------
# AC check
# ------------------------------------------------------------------
def ac_deck(netlist: Path, driven: int = DRIVEN, frequency: float = FREQUENCY) -> str:
    """Every port on its own 0 V source, the driven unit's top and then its bottom at 1 V AC."""
    top, bottom = f"v{TOPS[driven]}", f"v{BOTTOMS[driven]}"
    lines = [f"{CELL} unit capacitor AC check",
             f".include {netlist}",
             "",
             f"Xarray {' '.join(PORTS)} {CELL}"]
    lines += [f"V{port} {port} 0 dc 0 ac {1 if port == TOPS[driven] else 0}" for port in PORTS]
    lines += ["",
              ".control",
              "set numdgt = 10",
              f"ac lin 1 {frequency:g} {frequency:g}",
              f"let ac_top = abs(imag(i({top}))) / (2 * pi * {frequency:g})",
              "print ac_top",
              f"alter {top} acmag = 0",
              f"alter {bottom} acmag = 1",
              f"ac lin 1 {frequency:g} {frequency:g}",
              f"let ac_bottom = abs(imag(i({bottom}))) / (2 * pi * {frequency:g})",
              "print ac_bottom",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def ac_figures(measured: dict[str, float], expected: dict[str, float],
               tolerance: float = AC_TOLERANCE) -> dict[str, float]:
    """AC capacitances of the driven nets against their element sums, both in F."""
    errors = {}
    for name in ("ac_top", "ac_bottom"):
        errors[name] = measured[name] / expected[name] - 1
        if abs(errors[name]) > tolerance:
            raise BenchError(f"{name}: AC gives {1e15 * measured[name]:.6g} fF against "
                             f"{1e15 * expected[name]:.6g} fF of elements, "
                             f"{100 * errors[name]:+.3f} % outside {100 * tolerance:g} %")
    return {"ac_top_ff":    1e15 * measured["ac_top"],
            "ac_bottom_ff": 1e15 * measured["ac_bottom"],
            "ac_error_pct": 100 * max(abs(error) for error in errors.values())}


def ac_check(array: Array, factor: float, folder: Path, driven: int = DRIVEN) -> tuple[dict[str, float], float]:
    """AC figures of the scaled netlist and the run's CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist_scaled.spice"
    netlist.write_text(scaled_netlist(array, factor))
    result = run_ngspice(ac_deck(netlist.resolve(), driven), folder, "unit_cap", [])
    log = (folder / "unit_cap.log").read_text(errors="replace")
    measured = read_raw(log, ("ac_top", "ac_bottom"), LINE)
    expected = {"ac_top":    factor * array.net_total(TOPS[driven]),
                "ac_bottom": factor * array.net_total(BOTTOMS[driven])}
    return ac_figures(measured, expected), result.cpu_s


# ------------------------------------------------------------------
# One run
# ------------------------------------------------------------------
def run(netlist: Path, folder: Path, record: Path, cap: str | None = None,
        res: str | None = None) -> tuple[dict[str, float], Array]:
    """Figures of one corner and the array they were read from."""
    if not Path(netlist).is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    cap_factor, _ = finger_cap_factor(KIT, cap, res)
    sized_ff = sized_half_unit(record)
    array = read_array(Path(netlist).read_text(errors="replace"))
    values = array_figures(array, cap_factor, sized_ff)
    ac, cpu_s = ac_check(array, cap_factor, Path(folder))
    return {**values, **ac, "cpu_s": cpu_s}, array


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
# As a command bench it reads SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CAP
# and SIGNOFF_RES. Any error exits with 1, which makes signoff void the run.
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.benches.unit_cap",
                                     description=f"half units and parasitics of {CELL}")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cap", default=os.environ.get("SIGNOFF_CAP"),
                        help="cap setting of the corner: nominal, high or low (default SIGNOFF_CAP)")
    parser.add_argument("--res", default=os.environ.get("SIGNOFF_RES"),
                        help="res setting of the corner (default SIGNOFF_RES)")
    parser.add_argument("--record", default=str(RECORD),
                        help="sizing record that holds capacitors.cu_ff")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    for label in ("netlist", "dir"):
        if not getattr(args, label):
            print(f"unit_cap: no {label} given and SIGNOFF_{label.upper()} is not set", file=sys.stderr)
            return 1
    try:
        values, array = run(Path(args.netlist), Path(args.dir), Path(args.record), args.cap, args.res)
    except (TallysarError, SpiceError) as error:
        print(f"unit_cap: {error}", file=sys.stderr)
        return 1
    if array.substrate:
        print(f"unit_cap: {CELL} leaves its substrate untied as {array.substrate}, "
              f"which the parasitics count like vss", file=sys.stderr)
    print("\n".join(printed(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
