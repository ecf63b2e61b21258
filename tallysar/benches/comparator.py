# ------------------------------------------------------------------
# comparator.py    path gains and ripple gain error of sar10_comp
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tallysar.benches.decision import BenchError, read_raw
from tallysar.conversion import SAR10, SarModel
from tallysar.errors import TallysarError
from tallysar.kit import finger_cap_factor
from tallysar.spec import checked_value
from tallysar.spicerun import SpiceError, run_ngspice
from tallysar.tomlfile import read_toml

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "benches" / "comparator.sp"
DESIGN = ROOT / "design" / "sar10" / "parasitics.toml"
CELLS  = 5

KIT      = "sky130"
CELL     = "sar10_comp"
FLOATING = ("dacp", "dacn") + tuple(f"can_{side}{i}" for side in "pn" for i in range(CELLS))
CLOCK    = "clkc"

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------
STEP        = 0.05e-3     # signal step on the far plates (V)
PROBE_EARLY = 2e-3        # first trim pass, far-plate probe (V)
PROBE_MID   = 1e-3        # second trim pass, far-plate probe (V)
EARLY_FALL  = 0.10        # drain common-mode fall of the first pass
MID_FALL    = 0.20        # latch common-mode fall of the second pass
READ_FALL   = 0.40        # latch common-mode fall of the read time
TSTEP       = "20p"       # largest time step
TSTOP       = "2.0n"      # length of every cycle
LINEARITY   = 0.005       # allowed error of the doubled step's ratio

RAW_NAMES = (["capf_used", "supply", "read_early", "zero_early", "gain_early", "trim_early", "cm_early",
              "read_mid", "zero_mid", "gain_mid", "trim", "read_late",
              "latch_zero", "top_zero", "latch_signal1", "top_signal1",
              "latch_signal2", "top_signal2", "plates_before"]
             + [f"gate_zero{i}" for i in range(CELLS)]
             + [f"can_level{i}" for i in range(CELLS)]
             + [name for i in range(CELLS) for name in (f"latch_ripple{i}", f"gate_ripple{i}")])


# print names a vector of another plot as PLOT.NAME
LINE = re.compile(r"^\s*(?:[A-Za-z]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


class DesignError(TallysarError):
    """A design value of the bench that is missing or out of range."""


# ------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    cu_ff:          float
    cp_fraction:    float
    can_unit_ff:    float
    load_fraction:  float
    switch_w:       float
    switch_l:       float

    def first_targets(self, model: SarModel = SAR10) -> list[float]:
        """C[i]/(Ctot + Cp) with the first value of Cp, LSB first; it sets the far-plate steps."""
        cancelled = sorted(c.weight_cu for c in model.capacitors if c.cancelled)
        total = model.total_cu * (1 + self.cp_fraction)
        return [weight / total for weight in cancelled]


FIELDS = {
    "cp_fraction":   ((), "top_plate_cp_fraction", 0.0, 0.99, ""),
    "cu_ff":         (("main",), "unit_ff", 0.1, 1000.0, "fF"),
    "can_unit_ff":   (("cancellation",), "unit_ff", 0.1, 1000.0, "fF"),
    "load_fraction": (("cancellation",), "load_fraction", 0.0, 10.0, ""),
    "switch_w":      (("top_switch",), "w", 0.42, 100.0, "um"),
    "switch_l":      (("top_switch",), "l", 0.15, 10.0, "um"),
}


def read_design(path: str | Path = DESIGN) -> Design:
    """The bench's node values; a missing or bad one names its key."""
    try:
        table = read_toml(path)
    except TallysarError as error:
        raise DesignError(str(error)) from None
    values = {}
    for field, (sections, key, low, high, unit) in FIELDS.items():
        name = ".".join(sections + (key,))
        where = table
        for section in sections:
            where = where.get(section)
            if not isinstance(where, dict):
                raise DesignError(f"{path}: no table [{section}]")
        if key not in where:
            raise DesignError(f"{path}: {name} is missing")
        try:
            values[field] = checked_value(f"{path}: {name}", where[key], float, low, high, unit)
        except TallysarError as error:
            raise DesignError(str(error)) from None
    return Design(**values)


# ------------------------------------------------------------------
# Extracted wiring of the floating nets
# ------------------------------------------------------------------
# Magic extracts plain metal at its nominal value at every corner, so
# every capacitor of the cell that touches a floating net is scaled by
# the kit's factor, like the DAC capacitors of the deck. Devices keep
# their gate and junction capacitances from the models.
NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?f?$", re.IGNORECASE)
PREFIXES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}
DEVICES  = ("x", "m", "r", "d")


@dataclass(frozen=True)
class Wiring:
    """The netlist with the floating nets' capacitors scaled, and what was scaled."""
    text:    str
    factor:  float
    scaled:  tuple[str, ...]          # names of the scaled capacitors
    nets:    dict                     # floating net: its capacitors in all (F, nominal)
    clock:   dict                     # floating net: its capacitance to clkc (F, nominal)


def spice_number(word: str) -> float:
    match = NUMBER.match(word)
    if not match:
        raise BenchError(f"value {word!r} is not a number")
    value = float(match.group(1)) * PREFIXES[match.group(2).lower() if match.group(2) else None]
    if not math.isfinite(value):
        raise BenchError(f"value {word!r} is not finite")
    return value


def positive_number(word: str, where: str) -> float:
    """A positive SPICE value; an error names WHERE."""
    try:
        value = spice_number(word)
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None
    if value <= 0:
        raise BenchError(f"{where}: value {value:g} is not positive")
    return value


def base_net(node: str, nets=FLOATING) -> str | None:
    """The net of NETS a node belongs to; an "rc" extraction names its pieces NET__k."""
    for net in nets:
        if node == net or node.startswith(net + "__"):
            return net
    return None


def scaled_netlist(text: str, factor: float, cell: str = CELL, nets=FLOATING, every: bool = False) -> Wiring:
    """Every capacitor of CELL that touches one of NETS, or with EVERY each
    capacitor of CELL, times FACTOR.

    Each line of the cell must be a device, a capacitor, a comment or
    its end, so that no capacitor of another form is missed.
    """
    if not (math.isfinite(factor) and factor > 0):
        raise BenchError(f"metal factor {factor!r} is not a positive number")
    lines = text.splitlines()
    out, scaled = [], []
    total = {net: 0.0 for net in nets}
    clock = {net: 0.0 for net in nets}
    inside, found = False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not inside:
            out.append(line)
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                if found:
                    raise BenchError(f"netlist line {number}: {cell} is defined twice")
                inside = found = True
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            out.append(line)
            continue
        if line.lstrip().startswith("+"):
            raise BenchError(f"netlist line {number}: continuation lines are not read")
        if not words or words[0].startswith("*") or words[0][0].lower() in DEVICES:
            out.append(line)
            continue
        if words[0][0].lower() != "c" or len(words) != 4:
            raise BenchError(f"netlist line {number}: not read: {line.strip()!r}")
        name, a, b, word = words
        value = positive_number(word, f"netlist line {number}: {name}")
        if not (every or base_net(a, nets) or base_net(b, nets)):
            out.append(line)
            continue
        for net, other in ((base_net(a, nets), b), (base_net(b, nets), a)):
            if net:
                total[net] += value
                if base_net(other, (CLOCK,)):
                    clock[net] += value
        scaled.append(name)
        out.append(f"{name} {a} {b} {value * factor:.9g}")
    if not found:
        raise BenchError(f"netlist: no subcircuit {cell}")
    if inside:
        raise BenchError(f"netlist: {cell} has no .ends")
    return Wiring("\n".join(out) + "\n", factor, tuple(scaled), total, clock)


def write_scaled(netlist: Path, factor: float, folder: Path, every: bool = False) -> tuple[Wiring, Path]:
    """The scaled netlist of NETLIST, written into FOLDER for a deck to include."""
    wiring = scaled_netlist(Path(netlist).read_text(errors="replace"), factor, every=every)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist_scaled.spice"
    path.write_text(wiring.text)
    return wiring, path.resolve()


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def input_nodes(ideal_gates: bool) -> list[str]:
    """Instances of the floating top plates and cancellation plates."""
    cell = "can_ideal" if ideal_gates else "can_plate"
    lines = ["Xtopp dacp farp gsw cm vss top_plate units=total_units cp_fraction=cp_fraction",
             "Xtopn dacn farn gsw cm vss top_plate units=total_units cp_fraction=cp_fraction"]
    for i in range(CELLS):
        lines += [f"Efar{i}p far{i}p 0 far{i} 0  0.5",
                  f"Efar{i}n far{i}n 0 far{i} 0 -0.5",
                  f"Xcanp{i} can_p{i} far{i}p gsw cm vss {cell} weight={2 ** i}",
                  f"Xcann{i} can_n{i} far{i}n gsw cm vss {cell} weight={2 ** i}"]
    return lines


def ripple_steps(design: Design, step: float = STEP) -> list[float]:
    """Far-plate step of each cell that gives about the signal's response at its target."""
    return [step / target for target in design.first_targets()]


def deck(design: Design, header: Path, netlist: Path, cap_factor: float, ideal_gates: bool = False,
         tstep: str = TSTEP, step: float = STEP, model: SarModel = SAR10, tstop: str = TSTOP) -> str:
    body = DECK.read_text().splitlines()
    title, rest = body[0], body[1:]
    values = [
        f".include {header}",
        f".include {netlist}",
        "",
        "* design values",
        f".param capf          = {cap_factor:.6g}",
        f".param cu_main       = {design.cu_ff:.6g}f",
        f".param total_units   = {model.total_cu}",
        f".param cp_fraction   = {design.cp_fraction:.6g}",
        f".param cu_can        = {design.can_unit_ff:.6g}f",
        f".param load_fraction = {design.load_fraction:.6g}",
        f".param sw_w          = {design.switch_w:.6g}",
        f".param sw_l          = {design.switch_l:.6g}",
        "",
        "* step sizes",
        ".csparam capf_value  = {capf}",
        f".csparam tstep       = {tstep}",
        f".csparam tstop       = {tstop}",
        f".csparam step        = {step:.9g}",
        f".csparam probe_early = {PROBE_EARLY:.9g}",
        f".csparam probe_mid   = {PROBE_MID:.9g}",
        f".csparam early_fall  = {EARLY_FALL:.9g}",
        f".csparam mid_fall    = {MID_FALL:.9g}",
        f".csparam read_fall   = {READ_FALL:.9g}",
    ]
    values += [f".csparam ripple_step{i} = {amp:.9g}" for i, amp in enumerate(ripple_steps(design, step))]
    values += ["", "* input nodes"] + input_nodes(ideal_gates)
    return "\n".join([title] + values + rest) + "\n"


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def figures(raw: dict[str, float], design: Design, step: float = STEP, wiring: Wiring | None = None,
            model: SarModel = SAR10) -> dict[str, float]:
    """Path gains, transfers and the ripple gain error of one run.

    Gi,target = C[i]/(Ctot + Cp) is taken from the main plate of the same
    run: the signal step's top-plate transfer is Ctot over the whole
    node, so the target holds the node at the corner's metal factor with
    the comparator's own gates and wiring. WIRING adds the extracted
    wiring and the non-metal fraction of every plate.
    """
    for name, value in raw.items():
        if not math.isfinite(value):
            raise BenchError(f"{name}: value {value!r} is not finite")
    steps = ripple_steps(design, step)
    cancelled = sorted(c.weight_cu for c in model.capacitors if c.cancelled)

    # signal path, per volt of top-plate difference before the edge
    top = raw["top_signal1"] - raw["top_zero"]
    if not 0.5 * step < top <= step:
        raise BenchError(f"signal step moved the top plates by {top:g} V, "
                         f"outside half to all of the {step:g} V far-plate step")
    main = top / step
    targets = [weight / model.total_cu * main for weight in cancelled]
    signal = raw["latch_signal1"] - raw["latch_zero"]
    if signal == 0:
        raise BenchError("no latch response to the signal step")
    gain = signal / top

    # linearity guard
    ratio = (raw["latch_signal2"] - raw["latch_zero"]) / signal
    if abs(ratio / 2 - 1) > LINEARITY:
        raise BenchError(f"doubled signal step gave a response ratio of {ratio:.5f}, "
                         f"outside 2 +- {100 * LINEARITY:g} %")

    out: dict[str, float] = {"read_ns": 1e9 * raw["read_late"], "trim_mv": 1e3 * raw["trim"],
                             "cap_factor": raw["capf_used"], "linearity_ratio": ratio,
                             "top_cm_early": raw["cm_early"],
                             "signal_gain": gain, "main_transfer": main}
    terms = []
    for i in range(CELLS):
        # the ripple pairs subtract, so a rightly wired pair has a positive gain
        path = -(raw[f"latch_ripple{i}"] - raw["latch_zero"]) / (steps[i] * gain)
        transfer = (raw[f"gate_ripple{i}"] - raw[f"gate_zero{i}"]) / steps[i]
        if transfer <= 0:
            raise BenchError(f"cell {i}: gate transfer {transfer:g} is not positive")
        error = path / targets[i] - 1
        terms.append(abs(error) * targets[i] * 100)
        out[f"path_gain{i}"] = path
        out[f"target{i}"]    = targets[i]
        out[f"transfer{i}"]  = transfer
        out[f"pair_gain{i}"] = path / transfer
        out[f"error{i}_pct"] = 100 * error
        out[f"term{i}_pct"]  = terms[-1]
        out[f"cm_step{i}_mv"] = 1e3 * (raw["plates_before"] - raw[f"can_level{i}"])
    out["ripple_gain_error_pct"] = sum(terms)
    out["dominant_pair"] = max(range(CELLS), key=lambda i: terms[i])
    if wiring is not None:
        out.update(plate_figures(out, design, wiring, model))
    return out


def plate_figures(values: dict, design: Design, wiring: Wiring, model: SarModel = SAR10) -> dict[str, float]:
    """Extracted wiring of each plate (P side, nominal) and the plates' non-metal fractions.

    A node is C over its transfer. Its metal is the deck's capacitors and
    the cell's wiring, all at the factor; the rest is gates and junctions.
    """
    f = wiring.factor
    out = {"wiring_top_ff": 1e15 * wiring.nets["dacp"]}
    node = f * model.total_cu * design.cu_ff / values["main_transfer"]
    metal = f * (model.total_cu * design.cu_ff * (1 + design.cp_fraction) + out["wiring_top_ff"])
    out["nonmetal_top"] = 1 - metal / node
    for i in range(CELLS):
        wire = 1e15 * wiring.nets[f"can_p{i}"]
        out[f"wiring{i}_ff"] = wire
        out[f"clock{i}_ff"] = 1e15 * wiring.clock[f"can_p{i}"]
        own = 2 ** i * design.can_unit_ff
        node = f * own / values[f"transfer{i}"]
        metal = f * (own * (2 + 2 * design.load_fraction) + wire)
        out[f"nonmetal{i}"] = 1 - metal / node
    return out


def printed(values: dict[str, float]) -> list[str]:
    """name = value lines, as signoff reads them."""
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"
            for name, value in values.items()]


def report(text: str, design: Design, step: float = STEP) -> list[str]:
    return printed(figures(read_raw(text, RAW_NAMES, LINE), design, step))


# ------------------------------------------------------------------
# One run
# ------------------------------------------------------------------
def prepare(folder: Path, header: Path, netlist: Path, design_path: Path, cap: str | None, res: str | None,
            every: bool = False) -> tuple[Design, float, Wiring, Path]:
    """Design values, metal factor and scaled netlist of a run in FOLDER; a missing input fails."""
    design = read_design(design_path)
    cap_factor, _ = finger_cap_factor(KIT, cap, res)
    for label, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise BenchError(f"{label} {path} does not exist")
    wiring, scaled = write_scaled(netlist, cap_factor, Path(folder), every)
    return design, cap_factor, wiring, scaled


def run(folder: Path, header: Path, netlist: Path, design_path: Path = DESIGN,
        ideal_gates: bool = False, tstep: str = TSTEP, cap: str | None = None,
        res: str | None = None, tstop: str = TSTOP) -> tuple[dict[str, float], float]:
    """Figures of one run of the bench at a cap and res setting, and its CPU seconds."""
    design, cap_factor, wiring, scaled = prepare(folder, header, netlist, design_path, cap, res)
    text = deck(design, Path(header).resolve(), scaled, cap_factor, ideal_gates, tstep, tstop=tstop)
    result = run_ngspice(text, folder, "comparator", [])
    log = (folder / "comparator.log").read_text(errors="replace")
    return figures(read_raw(log, RAW_NAMES, LINE), design, wiring=wiring), result.cpu_s


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
# As a command bench it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR. Any error exits with 1, which makes signoff void the run.
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.benches.comparator",
                                     description="sar10_comp path gains and ripple gain error")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--ideal-gates", action="store_true",
                        help="drive the ripple gates from ideal sources")
    parser.add_argument("--tstep", default=TSTEP, help=f"largest time step (default {TSTEP})")
    parser.add_argument("--tstop", default=TSTOP, help=f"length of every cycle (default {TSTOP})")
    parser.add_argument("--cap", default=os.environ.get("SIGNOFF_CAP"),
                        help="cap setting of the corner: nominal, high or low (default SIGNOFF_CAP)")
    parser.add_argument("--res", default=os.environ.get("SIGNOFF_RES"),
                        help="res setting of the corner (default SIGNOFF_RES)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    for label in ("header", "netlist", "dir"):
        if not getattr(args, label):
            print(f"comparator: no {label} given and SIGNOFF_{label.upper()} is not set", file=sys.stderr)
            return 1
    try:
        values, cpu_s = run(Path(args.dir), Path(args.header), Path(args.netlist),
                           Path(args.design), args.ideal_gates, args.tstep, args.cap, args.res, args.tstop)
    except (TallysarError, SpiceError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(values) + [f"cpu_s = {cpu_s:.3g}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
