# ------------------------------------------------------------------
# vpp_extraction.py    Magic's extraction of the kit's finger capacitor
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tallysar.benches.comparator import positive_number, printed
from tallysar.errors import TallysarError
from tallysar.kit import finger_cap_factor, kit_root, require_kit
from tallysar.layout.tech import label_layer, layer, pin_layer

ROOT        = Path(__file__).resolve().parents[2]
OUT         = ROOT / "build" / "studies" / "vpp"
KIT         = "sky130"
CELL        = "vpp_study"
PORTS       = ("c0", "c1", "b")
LIBRARY_GDS = "libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"

CONFIG_NAME    = f"{CELL}.toml"
GDS_PATH       = Path("build") / "gds" / f"{CELL}.gds"
SCHEMATIC_PATH = Path("design") / f"{CELL}.spice"
NETLIST_PATH   = Path("build") / "extracted" / f"{CELL}.spice"

CONFIG = f"""\
kind = "analog"
kit  = "{KIT}"
name = "{CELL}"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[library]
cells     = ["{CELL}"]
layout    = "build/gds/{{cell}}.gds"
schematic = "design/{{cell}}.spice"

[[cell]]
name  = "{CELL}"
ports = "{' '.join(PORTS)}"
"""

# Metal fingers are only nets to LVS, so the schematic holds no device.
SCHEMATIC = f".subckt {CELL} {' '.join(PORTS)}\n.ends\n"


class StudyError(TallysarError):
    """A layout, run or netlist of the study that can't be read."""


# ------------------------------------------------------------------
# Layers of the study cell
# ------------------------------------------------------------------
SUBSTRATE_LABEL = (64, 59)
SUBSTRATE_PIN   = (122, 16)

METALS = ("li", "met1", "met2", "met3")
KEPT   = ({layer(name) for name in METALS + ("mcon", "via", "via2")}
          | {label_layer(name) for name in METALS} | {pin_layer(name) for name in METALS}
          | {SUBSTRATE_LABEL, SUBSTRATE_PIN})

# The vpp marker is dropped so that no tool reads the copy as the kit's
# device, although Magic's own GDS input ignores it. Any other layer stops
# the study, because it may mark another device.
DROPPED = {layer("vpp")}

# kit text: (its layer, the study's port)
KIT_LABELS = {"C0": (label_layer("met2"), "c0"), "C1": (label_layer("met2"), "c1"), "SUB": (SUBSTRATE_LABEL, "b")}


@dataclass(frozen=True)
class Label:
    text:   str
    layer:  tuple[int, int]
    x_um:   float
    y_um:   float
    port:   str


def study_layout(gds: Path, kit: str = KIT) -> tuple[list[Label], list[tuple[int, int]]]:
    """The kit's finger capacitor as plain metal in top cell CELL, written to GDS.

    Returns the kit's labels, each renamed to its port, and the layers
    that were removed.
    """
    try:
        import klayout.db as db
    except ImportError:
        raise StudyError("klayout.db: not installed") from None

    device = require_kit(kit)["finger_cap"]
    library = kit_root(kit) / LIBRARY_GDS
    if not library.is_file():
        raise StudyError(f"{library}: missing kit GDS")
    source = db.Layout()
    source.read(str(library))
    if not source.has_cell(device):
        raise StudyError(f"{library}: no cell {device}")

    # flat copy under the study's name
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(CELL)
    top.copy_tree(source.cell(device))
    top.flatten(True)

    # markers out, anything unknown stops
    removed, unknown = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if top.shapes(index).is_empty():
            continue
        if key in DROPPED:
            top.shapes(index).clear()
            removed.append(key)
        elif key not in KEPT:
            unknown.append(key)
    if unknown:
        names = ", ".join(f"{number}/{datatype}" for number, datatype in sorted(unknown))
        raise StudyError(f"{device}: layers {names} are neither metal, labels nor a known marker")

    # kit labels renamed to the ports
    labels, seen = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text_string
            seen.append(text)
            wanted = KIT_LABELS.get(text)
            if wanted is None or wanted[0] != (info.layer, info.datatype):
                raise StudyError(f"{device}: label {text!r} on {info.layer}/{info.datatype} is not one the study expects")
            position = shape.text.trans.disp
            labels.append(Label(text, wanted[0], position.x * layout.dbu, position.y * layout.dbu, wanted[1]))
            shape.text_string = wanted[1]
    for text in KIT_LABELS:
        if seen.count(text) != 1:
            raise StudyError(f"{device}: label {text!r} is found {seen.count(text)} times, expected once")

    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return sorted(labels, key=lambda label: PORTS.index(label.port)), removed


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Extraction:
    netlist:   Path
    cpu_s:     float
    wall_s:    float
    command:   str


def extract(folder: Path) -> Extraction:
    """signoff extract of CELL, run from FOLDER; the netlist of an earlier run is removed first."""
    if shutil.which("signoff") is None:
        raise StudyError("signoff: not found")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SCHEMATIC_PATH).parent.mkdir(parents=True, exist_ok=True)
    (folder / SCHEMATIC_PATH).write_text(SCHEMATIC)
    (folder / CONFIG_NAME).write_text(CONFIG)
    netlist = folder / NETLIST_PATH
    if netlist.exists():
        netlist.unlink()

    command = ["signoff", "extract", CONFIG_NAME, CELL]
    log_path = folder / "extract.log"
    start = time.perf_counter()
    with open(log_path, "w") as log:
        child = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(child.pid, 0)
    wall_s = time.perf_counter() - start
    code = os.waitstatus_to_exitcode(status)

    if code != 0:
        lines = log_path.read_text(errors="replace").strip().splitlines()
        raise StudyError(f"signoff extract: exit {code}: {lines[-1] if lines else 'no output'}")
    if not netlist.is_file():
        raise StudyError(f"signoff extract: no netlist {netlist}")
    return Extraction(netlist, usage.ru_utime + usage.ru_stime, wall_s, " ".join(command))


# ------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------
SUBSTRATE = "substrate"
DEVICES   = ("x", "m", "d")

# signoff ties a substrate node to ground with these resistors
SUBSTRATE_RESISTORS = ("rfloat", "rsubstrate")

PAIRS = {
    frozenset(("c0", "c1")):      "c0_c1",
    frozenset(("c0", "b")):       "c0_b",
    frozenset(("c1", "b")):       "c1_b",
    frozenset(("c0", SUBSTRATE)): "c0_substrate",
    frozenset(("c1", SUBSTRATE)): "c1_substrate",
}


@dataclass(frozen=True)
class Extracted:
    sums:        dict                 # pair name: capacitance (F)
    substrate:   tuple[str, ...]      # nodes tied to ground by a substrate resistor
    capacitors:  int


def parse_netlist(text: str, cell: str = CELL, source: str = "netlist") -> Extracted:
    """Capacitors of CELL summed by pair of nets.

    Every line must be a comment, the cell's own .subckt or .ends, a
    plain capacitor or a substrate resistor to ground, so that no device
    and no capacitor of another form is missed.
    """
    capacitors, substrate = [], set()
    ports, inside = None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{source} line {number}"
        if not words or words[0].startswith("*"):
            continue
        if "cap_vpp" in line.lower():
            raise StudyError(f"{where}: a cap_vpp device, not plain metal: {line.strip()!r}")
        keyword = words[0].lower()

        # cell bounds
        if keyword == ".subckt":
            if inside or len(words) < 2 or words[1] != cell:
                raise StudyError(f"{where}: not read: {line.strip()!r}")
            if ports is not None:
                raise StudyError(f"{where}: {cell} is defined twice")
            ports, inside = tuple(words[2:]), True
            continue
        if not inside:
            raise StudyError(f"{where}: not read outside {cell}: {line.strip()!r}")
        if keyword == ".ends":
            inside = False
            continue

        # devices and elements
        if keyword[0] in DEVICES:
            raise StudyError(f"{where}: a device, not plain metal: {line.strip()!r}")
        if keyword[0] == "c" and len(words) > 4:
            raise StudyError(f"{where}: a capacitor with a model, not plain metal: {line.strip()!r}")
        if keyword[0] == "c" and len(words) == 4:
            name, a, b, word = words
            capacitors.append((where, name, a, b, positive(word, f"{where}: {name}")))
            continue
        if keyword.startswith(SUBSTRATE_RESISTORS) and len(words) == 4 and words[2] == "0":
            positive(words[3], f"{where}: {words[0]}")
            substrate.add(words[1])
            continue
        raise StudyError(f"{where}: not read: {line.strip()!r}")

    if ports is None:
        raise StudyError(f"{source}: no subcircuit {cell}")
    if inside:
        raise StudyError(f"{source}: {cell} has no .ends")
    if ports != PORTS:
        raise StudyError(f"{source}: {cell} has ports {' '.join(ports) or 'none'}, expected {' '.join(PORTS)}")
    tied = sorted(substrate & set(PORTS))
    if tied:
        raise StudyError(f"{source}: port {tied[0]} is tied to ground by a substrate resistor")

    # sums by pair
    sums = {name: 0.0 for name in PAIRS.values()}
    for where, name, a, b, value in capacitors:
        roles = frozenset(SUBSTRATE if node in substrate else node for node in (a, b))
        if roles not in PAIRS:
            raise StudyError(f"{where}: {name} joins {a} and {b}, not a pair that the study reads")
        sums[PAIRS[roles]] += value
    if sums["c0_c1"] <= 0:
        raise StudyError(f"{source}: no capacitor between c0 and c1")
    return Extracted(sums, tuple(sorted(substrate)), len(capacitors))


def positive(word: str, what: str) -> float:
    try:
        return positive_number(word, what)
    except TallysarError as error:
        raise StudyError(str(error)) from None


def read_netlist(path: Path, cell: str = CELL) -> Extracted:
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist")
    return parse_netlist(path.read_text(errors="replace"), cell, str(path))


# ------------------------------------------------------------------
# Kit model at typical
# ------------------------------------------------------------------
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


@dataclass(frozen=True)
class Model:
    ctot_ff:    float
    shield_ff:  float
    path:       Path


def expression(text: str, parameter: str, path: Path) -> str:
    found = re.findall(rf"^\+?\s*{re.escape(parameter)}\s*=\s*\{{([^}}]*)\}}", text, re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"{path}: {parameter} is given {len(found)} times, expected once")
    return found[0].replace(" ", "")


def model_values(kit: str = KIT) -> Model:
    """ctot_a between c0 and c1 and cli2s to b, at typical, from the kit's model file."""
    names = require_kit(kit)
    device = names["finger_cap"]
    path = kit_root(kit) / names["model_folder"] / f"{device}.model.spice"
    if not path.is_file():
        raise StudyError(f"{path}: missing kit model")
    text = path.read_text(errors="replace")
    factor, corner_file = finger_cap_factor(kit, None)

    # ctot_a is nominal times __cor plus a mismatch product that MC_MM_SWITCH turns off
    ctot = expression(text, "ctot_a", path)
    match = re.fullmatch(rf"({NUMBER})\*{re.escape(device)}__cor\+([^+]*\bMC_MM_SWITCH\b[^+]*)", ctot, re.I)
    if not match:
        raise StudyError(f"{path}: ctot_a = {{{ctot}}} is not nominal times __cor plus a mismatch term")
    ctot_f = float(match.group(1)) * factor

    # cli2s is nominal times a parameter of the same corner file
    shield = expression(text, "cli2s", path)
    match = re.fullmatch(rf"({NUMBER})\*(\w+)", shield)
    if not match:
        raise StudyError(f"{path}: cli2s = {{{shield}}} is not nominal times a parameter")
    found = re.findall(rf"^\+?\s*{re.escape(match.group(2))}\s*=\s*(\S+)",
                       corner_file.read_text(errors="replace"), re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"{corner_file}: {match.group(2)} is given {len(found)} times, expected once")
    shield_f = float(match.group(1)) * positive(found[0], f"{corner_file}: {match.group(2)}")

    for name, value in (("ctot_a", ctot_f), ("cli2s", shield_f)):
        if not (math.isfinite(value) and 0 < value < 1e-12):
            raise StudyError(f"{path}: {name} = {value:g} F is out of range")
    return Model(1e15 * ctot_f, 1e15 * shield_f, path)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def figures(extracted: Extracted, model: Model) -> dict[str, float]:
    """Extracted and model capacitances in fF, and their errors.

    The model's shield capacitor joins c0's li plate to b, which is the
    substrate, so the extracted shield is c0 to b and to the substrate.
    """
    sums = {name: 1e15 * value for name, value in extracted.sums.items()}
    shield = sums["c0_b"] + sums["c0_substrate"]
    return {
        "c0_c1_ff":         sums["c0_c1"],
        "model_ff":         model.ctot_ff,
        "error_pct":        100 * (sums["c0_c1"] / model.ctot_ff - 1),
        "c0_b_ff":          sums["c0_b"],
        "c1_b_ff":          sums["c1_b"],
        "c0_substrate_ff":  sums["c0_substrate"],
        "c1_substrate_ff":  sums["c1_substrate"],
        "model_shield_ff":  model.shield_ff,
        "shield_error_pct": 100 * (shield / model.shield_ff - 1),
    }


def run(folder: Path) -> list[str]:
    """The study's printed lines: labels, removed layers, figures and run times."""
    folder = Path(folder)
    model = model_values()
    labels, removed = study_layout(folder / GDS_PATH)
    extraction = extract(folder)
    extracted = read_netlist(extraction.netlist)

    lines = [f"label_{label.port} = {label.text} on {label.layer[0]}/{label.layer[1]} "
             f"at ({label.x_um:.3f}, {label.y_um:.3f}) um" for label in labels]
    lines.append(f"removed_layers = {' '.join(f'{a}/{b}' for a, b in removed) or 'none'}")
    lines.append(f"substrate_nodes = {' '.join(extracted.substrate) or 'none'}")
    lines.append(f"capacitors = {extracted.capacitors}")
    lines += printed(figures(extracted, model))
    lines += [f"extract_cpu_s = {extraction.cpu_s:.3g}", f"extract_wall_s = {extraction.wall_s:.3g}"]
    return lines


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.studies.vpp_extraction",
                                     description="Magic's extraction of the kit's metal-finger capacitor")
    parser.add_argument("--out", default=str(OUT), help=f"study folder (default {OUT.relative_to(ROOT)})")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        lines = run(Path(args.out))
    except TallysarError as error:
        print(f"vpp_extraction: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
