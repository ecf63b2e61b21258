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

KIT    = "sky130"

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------
STEP        = 0.05e-3     # signal step on the far plates (V)
PROBE_EARLY = 2e-3        # first trim pass, far-plate probe (V)
PROBE_MID   = 1e-3        # second trim pass, far-plate probe (V)
EARLY_FALL  = 0.10        # drain common-mode fall of the first pass
MID_FALL    = 0.20        # latch common-mode fall of the second pass
READ_FALL   = 0.40        # latch common-mode fall of the read time
TSTEP       = "10p"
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

    def targets(self, model: SarModel = SAR10) -> list[float]:
        """Gi,target = C[i]/(Ctot + Cp) of the cancelled capacitors, LSB first."""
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
    """Far-plate step of each cell that gives the signal's response at its target."""
    return [step / target for target in design.targets()]


def deck(design: Design, header: Path, netlist: Path, cap_factor: float, ideal_gates: bool = False,
         tstep: str = TSTEP, step: float = STEP, model: SarModel = SAR10) -> str:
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
def figures(raw: dict[str, float], design: Design, step: float = STEP) -> dict[str, float]:
    """Path gains, transfers and the ripple gain error of one run."""
    for name, value in raw.items():
        if not math.isfinite(value):
            raise BenchError(f"{name}: value {value!r} is not finite")
    targets = design.targets()
    steps = ripple_steps(design, step)

    # signal path, per volt of top-plate difference before the edge
    top = raw["top_signal1"] - raw["top_zero"]
    if not top > 0.5 * step:
        raise BenchError(f"signal step moved the top plates by {top:g} V, "
                         f"below half of the {step:g} V far-plate step")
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
                             "signal_gain": gain}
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
def run(folder: Path, header: Path, netlist: Path, design_path: Path = DESIGN,
        ideal_gates: bool = False, tstep: str = TSTEP, cap: str | None = None,
        res: str | None = None) -> tuple[dict[str, float], float]:
    """Figures of one run of the bench at a cap and res setting, and its CPU seconds."""
    design = read_design(design_path)
    cap_factor, _ = finger_cap_factor(KIT, cap, res)
    for label, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise BenchError(f"{label} {path} does not exist")
    text = deck(design, Path(header).resolve(), Path(netlist).resolve(), cap_factor, ideal_gates, tstep)
    result = run_ngspice(text, Path(folder), "comparator", [])
    log = (Path(folder) / "comparator.log").read_text(errors="replace")
    return figures(read_raw(log, RAW_NAMES, LINE), design), result.cpu_s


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
    parser.add_argument("--tstep", default=TSTEP)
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
                           Path(args.design), args.ideal_gates, args.tstep, args.cap, args.res)
    except (TallysarError, SpiceError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(values) + [f"cpu_s = {cpu_s:.3g}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
