# ------------------------------------------------------------------
# sequence.py    sar10_comp decisions in sequence at the conversion's pace
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from tallysar.benches.comparator import DESIGN, Design, LINE, prepare, printed
from tallysar.benches.decision import LSB, BenchError, read_raw
from tallysar.conversion import SAR10, SarModel
from tallysar.errors import TallysarError
from tallysar.kit import cell_library
from tallysar.spicerun import SpiceError, run_ngspice
from tallysar.tomlfile import read_json

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "benches" / "sequence.sp"
RECORD = ROOT / "build" / "sizing" / "sar10.json"

KIT = "sky130"

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------
FULL_SCALE = 1.2           # differential input of a full-scale decision (V)
SMALL_LSB  = (0.5, 2.0, 8.0)
TFIRST     = 1.0e-9        # first clkc rise of the source
TEDGE      = 50e-12        # source edges, before the cells shape them
CLOSE      = 0.3e-9        # plates switched to the next input after the source falls
RELEASE    = 0.22e-9       # and released before the source rises
TAIL       = 1.5e-9        # run past the last rise
SWITCH_S   = 0.05          # plate switch conductance, 20 ohm
TSTEP      = "20p"
RESOLVED   = 0.8           # outputs apart by this share of the supply
CLOCK_TOLERANCE = 10e-12   # clkc low against the budget's


def sequence(full_scale: float = FULL_SCALE, small_lsb=SMALL_LSB) -> list[float]:
    """Full scale, then each small input of the same sign, both signs."""
    out = []
    for sign in (1, -1):
        for size in small_lsb:
            out += [sign * full_scale, sign * size * LSB]
    return out


def names(cycles: int) -> list[str]:
    per_cycle = ("outp", "outn", "set", "clear", "dp", "dn", "lp", "ln", "low")
    return ["supply"] + [f"{name}_{k}" for k in range(1, cycles + 1) for name in per_cycle]


# ------------------------------------------------------------------
# Clock phases
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Phases:
    high_s: float
    low_s:  float

    @property
    def period_s(self) -> float:
        return self.high_s + self.low_s


def record_phases(record: dict, corner: str) -> Phases:
    """clkc high and low at CORNER from the timing budget of a sizing record."""
    try:
        phases = record["timing"]["phases"]
    except (KeyError, TypeError):
        raise BenchError("sizing record: no timing.phases section") from None
    if not isinstance(phases, dict) or corner not in phases:
        raise BenchError(f"sizing record: no clock phases at corner {corner!r}")
    values = []
    for key in ("high_ns", "low_ns"):
        value = phases[corner].get(key) if isinstance(phases[corner], dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.1 <= value <= 100:
            raise BenchError(f"sizing record: timing.phases.{corner}.{key} is {value!r}, "
                             "not a time of 0.1 to 100 ns")
        values.append(1e-9 * value)
    return Phases(*values)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
@dataclass(frozen=True)
class ClockCells:
    """Delays of the clock cells from the source to clkc, mid edge to mid edge."""
    rise_s: float
    fall_s: float


CALIBRATION = ClockCells(0.0, 0.0)
CALIBRATION_CYCLES = 2


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g} {v:.9g}" for t, v in points)


def stimulus(inputs: list[float], phases: Phases) -> tuple[str, str, float]:
    """(input PWL, plate switch PWL, stop time) of the sequence, in clkc's time.

    Cycle k's clkc rises at TFIRST + (k - 1) * period. Its input is set
    on the plates from CLOSE after the fall before that rise and floats
    from RELEASE before it.
    """
    period = phases.period_s
    ramp = TEDGE
    vin = [(0.0, inputs[0])]
    ctl = [(0.0, 1.0), (TFIRST - RELEASE - ramp, 1.0), (TFIRST - RELEASE, 0.0)]
    for k in range(1, len(inputs)):
        fall = TFIRST + (k - 1) * period + phases.high_s
        rise = TFIRST + k * period
        start = fall + CLOSE
        if rise - RELEASE - ramp <= start + ramp:
            raise BenchError(f"clock low {1e9 * phases.low_s:.3f} ns leaves no time to set the plates")
        vin += [(start, inputs[k - 1]), (start + ramp, inputs[k])]
        ctl += [(start, 0.0), (start + ramp, 1.0), (rise - RELEASE - ramp, 1.0), (rise - RELEASE, 0.0)]
    stop = TFIRST + len(inputs) * period + TAIL
    return _pwl(vin), _pwl(ctl), stop


def source(phases: Phases, cells: ClockCells) -> tuple[float, float]:
    """(first rise, width) of the source pulse, mid edge to mid edge, that puts
    the phases on clkc after the clock cells."""
    first = TFIRST - cells.rise_s
    width = phases.high_s - cells.fall_s + cells.rise_s
    if first <= TEDGE or not TEDGE < width < phases.period_s - TEDGE:
        raise BenchError(f"clock cells' delays of {1e9 * cells.rise_s:.3f} and {1e9 * cells.fall_s:.3f} ns "
                         "leave no source pulse for the phases")
    return first, width


def deck(design: Design, header: Path, netlist: Path, cells: Path, cap_factor: float, phases: Phases,
         inputs: list[float], delays: ClockCells | None = None, tstep: str = TSTEP,
         model: SarModel = SAR10) -> str:
    """The sequence deck, or with no DELAYS the calibration deck of the clock cells."""
    body = DECK.read_text().splitlines()
    title, rest = body[0], body[1:]
    calibrate = delays is None
    if calibrate:
        inputs = sequence()[:CALIBRATION_CYCLES]
    vin, ctl, stop = stimulus(inputs, phases)
    first, width = source(phases, CALIBRATION if calibrate else delays)
    values = [
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        "",
        "* design values",
        f".param capf          = {cap_factor:.6g}",
        f".param cu_main       = {design.cu_ff:.6g}f",
        f".param total_units   = {model.total_cu}",
        f".param cp_fraction   = {design.cp_fraction:.6g}",
        f".param cu_can        = {design.can_unit_ff:.6g}f",
        f".param load_fraction = {design.load_fraction:.6g}",
        f".param gon           = {SWITCH_S:.6g}",
        "",
        "* clock source, timed for the phases at clkc",
        f".param tsource       = {first - TEDGE / 2:.6g}",
        f".param tedge         = {TEDGE:.6g}",
        f".param twidth        = {width - TEDGE:.6g}",
        f".param tperiod       = {phases.period_s:.6g}",
        f".csparam tstep       = {tstep}",
        f".csparam tstop       = {stop:.6g}",
        f".csparam cycles      = {len(inputs)}",
        f".csparam calibrate   = {int(calibrate)}",
        "",
        "* input sequence and plate switches",
        f"Vin  vin 0 pwl({vin})",
        f"Vctl ctl 0 pwl({ctl})",
    ]
    return "\n".join([title] + values + rest) + "\n"


def clock_cells(text: str) -> ClockCells:
    """The calibration run's delays of the clock cells."""
    raw = read_raw(text, ["rise_delay", "fall_delay"], LINE)
    for name, value in raw.items():
        if not (math.isfinite(value) and 0 < value < 5e-9):
            raise BenchError(f"{name}: {value!r} s is not a delay of the clock cells")
    return ClockCells(raw["rise_delay"], raw["fall_delay"])


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def decisions(raw: dict[str, float], inputs: list[float]) -> list[dict]:
    """Each cycle's input, decision and the nodes at the next clkc rise."""
    supply = raw["supply"]
    if not 0.5 < supply < 3.0:
        raise BenchError(f"supply {supply:g} V is out of range")
    out = []
    for k, vin in enumerate(inputs, 1):
        outp, outn = raw[f"outp_{k}"], raw[f"outn_{k}"]
        resolved = abs(outp - outn) >= RESOLVED * supply and raw[f"set_{k}"] > supply / 2
        cleared = raw[f"clear_{k}"] < supply / 2
        high = outp > outn
        out.append({"cycle": k, "input": vin, "resolved": resolved, "cleared": cleared,
                    "right": resolved and cleared and high == (vin > 0),
                    "dp": raw[f"dp_{k}"], "dn": raw[f"dn_{k}"],
                    "lp": raw[f"lp_{k}"], "ln": raw[f"ln_{k}"], "low_s": raw[f"low_{k}"]})
    return out


def figures(raw: dict[str, float], inputs: list[float], phases: Phases) -> dict[str, float]:
    """Wrong decisions, and the reset left by each full-scale decision."""
    for name, value in raw.items():
        if not math.isfinite(value):
            raise BenchError(f"{name}: value {value!r} is not finite")
    cycles = decisions(raw, inputs)
    supply = raw["supply"]
    after_full = [c for c in cycles[:-1] if abs(c["input"]) >= FULL_SCALE]
    if not after_full:
        raise BenchError("the sequence holds no full-scale decision before another")
    lows = [c["low_s"] for c in cycles]
    for low in (min(lows), max(lows)):
        if abs(low - phases.low_s) > CLOCK_TOLERANCE:
            raise BenchError(f"clkc low for {1e9 * low:.4f} ns, not the budget's {1e9 * phases.low_s:.4f} ns")

    out: dict[str, float] = {
        "wrong_decisions": sum(not c["right"] for c in cycles),
        "unresolved":      sum(not c["resolved"] for c in cycles),
        "ready_held":      sum(not c["cleared"] for c in cycles),
    }
    for c in cycles:
        if not c["right"]:
            out[f"wrong_{c['cycle']}_lsb"] = c["input"] / LSB
    out["drain_diff_mv"] = 1e3 * max(abs(c["dp"] - c["dn"]) for c in after_full)
    out["latch_diff_mv"] = 1e3 * max(abs(c["lp"] - c["ln"]) for c in after_full)
    out["drain_short_mv"] = 1e3 * max(supply - min(c["dp"], c["dn"]) for c in after_full)
    out["latch_short_mv"] = 1e3 * max(supply - min(c["lp"], c["ln"]) for c in after_full)
    out["clock_low_ns"] = 1e9 * min(lows)
    return out


def report(text: str, inputs: list[float], phases: Phases) -> list[str]:
    return printed(figures(read_raw(text, names(len(inputs)), LINE), inputs, phases))


# ------------------------------------------------------------------
# One run
# ------------------------------------------------------------------
def run(folder: Path, header: Path, netlist: Path, phases: Phases, design_path: Path = DESIGN,
        cap: str | None = None, res: str | None = None, tstep: str = TSTEP,
        inputs: list[float] | None = None) -> tuple[dict[str, float], float]:
    """Figures of one run at a cap and res setting, and its CPU seconds."""
    inputs = sequence() if inputs is None else inputs
    folder = Path(folder)
    design, cap_factor, _, scaled = prepare(folder, header, netlist, design_path, cap, res, every=True)
    header, cells = Path(header).resolve(), cell_library(KIT)

    # clock cells, then the sequence timed for the phases at clkc
    first = run_ngspice(deck(design, header, scaled, cells, cap_factor, phases, inputs, None, tstep),
                        folder, "clock", [])
    delays = clock_cells((folder / "clock.log").read_text(errors="replace"))
    result = run_ngspice(deck(design, header, scaled, cells, cap_factor, phases, inputs, delays, tstep),
                         folder, "sequence", [])
    log = (folder / "sequence.log").read_text(errors="replace")
    values = figures(read_raw(log, names(len(inputs)), LINE), inputs, phases)
    values["clock_rise_delay_ns"] = 1e9 * delays.rise_s
    values["clock_fall_delay_ns"] = 1e9 * delays.fall_s
    return values, first.cpu_s + result.cpu_s


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
# As a command bench it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
# and SIGNOFF_CORNER. Any error exits with 1, which makes signoff void
# the run.
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.benches.sequence",
                                     description="sar10_comp decisions in sequence at the conversion's pace")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner whose clock phases are taken (default SIGNOFF_CORNER)")
    parser.add_argument("--record", default=str(RECORD), help="sizing record with the timing budget")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--cap", default=os.environ.get("SIGNOFF_CAP"),
                        help="cap setting of the corner: nominal, high or low (default SIGNOFF_CAP)")
    parser.add_argument("--res", default=os.environ.get("SIGNOFF_RES"),
                        help="res setting of the corner (default SIGNOFF_RES)")
    parser.add_argument("--tstep", default=TSTEP, help=f"largest time step (default {TSTEP})")
    parser.add_argument("--low-ns", type=float, help="clkc low time in place of the budget's")
    parser.add_argument("--high-ns", type=float, help="clkc high time in place of the budget's")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    for label in ("header", "netlist", "dir", "corner"):
        if not getattr(args, label):
            print(f"sequence: no {label} given and SIGNOFF_{label.upper()} is not set", file=sys.stderr)
            return 1
    try:
        phases = record_phases(read_json(args.record), args.corner)
        given = {"high_ns": args.high_ns, "low_ns": args.low_ns}
        for key, value in given.items():
            if value is not None and not 0.1 <= value <= 100:
                raise BenchError(f"--{key.replace('_', '-')} {value:g} is not a time of 0.1 to 100 ns")
        phases = Phases(1e-9 * given["high_ns"] if given["high_ns"] is not None else phases.high_s,
                        1e-9 * given["low_ns"] if given["low_ns"] is not None else phases.low_s)
        values, cpu_s = run(Path(args.dir), Path(args.header), Path(args.netlist), phases,
                            Path(args.design), args.cap, args.res, args.tstep)
    except (TallysarError, SpiceError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(values) + [f"cpu_s = {cpu_s:.3g}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
