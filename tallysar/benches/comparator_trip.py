# ------------------------------------------------------------------
# comparator_trip.py    trip-point check of the gain bench
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from tallysar.benches import comparator as bench
from tallysar.benches.decision import BenchError, read_raw
from tallysar.errors import TallysarError
from tallysar.kit import finger_cap_factor
from tallysar.spicerun import SpiceError, run_ngspice

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
# Far-plate steps that put at least 4 mV on pair 4's gates and 33 mV
# on pair 0's at a transfer near 0.35, and the tolerance of each pair.
CASES      = {4: (0.012, 0.005), 0: (0.105, 0.02)}
MIN_GATE   = {4: 4e-3, 0: 33e-3}
SPAN       = 16e-3       # bisection range of the signal far plate, each side
STEPS      = 20          # bisection steps after the two range ends
TDECIDE    = "5.5n"
TSTEP      = "10p"


@dataclass(frozen=True)
class TripCheck:
    cell:       int
    far_step:   float
    gate_step:  float
    trip_gain:  float
    bench_gain: float
    tolerance:  float

    @property
    def difference(self) -> float:
        return self.bench_gain / self.trip_gain - 1

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= self.tolerance and self.gate_step >= MIN_GATE[self.cell]


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def trip_control(cells: dict[int, float]) -> str:
    """Bisection of the signal far plate with no cell step, then each cell's."""
    lines = [".control", "set num_threads=1", "set numdgt=12", "option noinit",
             "save outp outn v(dacp) v(dacn) " + " ".join(f"v(can_p{i}) v(can_n{i})" for i in cells),
             "let low = 0", "let high = 0", "let run = 0", "let fs = 0", "let swing = 0"]
    for case, (cell, far) in enumerate([(None, 0.0)] + list(cells.items())):
        name = "zero" if cell is None else f"cell{cell}"
        if cell is not None:
            lines.append(f"alter @vfar{cell}[pulse] = [ 0 {far:.9g} $&tfar 50p 50p 10n 20n ]")
        lines += [f"let low = {-SPAN:.9g}", f"let high = {SPAN:.9g}", "let run = 0",
                  f"while run lt {STEPS + 2}",
                  "  let fs = (low + high) / 2",
                  "  if run eq 0", "    let fs = low", "  end",
                  "  if run eq 1", "    let fs = high", "  end",
                  "  alter @vfar[pulse] = [ 0 $&fs $&tfar 50p 50p 10n 20n ]",
                  f"  tran $&tstep {TDECIDE}",
                  f"  meas tran out_p find v(outp) at={TDECIDE}",
                  f"  meas tran out_n find v(outn) at={TDECIDE}",
                  "  let swing = abs(out_p - out_n)",
                  "  if swing lt 0.8 * supply",
                  f"    echo \"trip: {name} run $&run is unresolved\"", "    quit 1", "  end",
                  "  if run eq 0", "    if out_p gt supply / 2",
                  f"      echo \"trip: {name} range does not bracket the trip point\"", "      quit 1",
                  "    end", "  end",
                  "  if run eq 1", "    if out_p lt supply / 2",
                  f"      echo \"trip: {name} range does not bracket the trip point\"", "      quit 1",
                  "    end", "  end",
                  "  if run gt 1", "    if out_p gt supply / 2", "      let high = fs", "    else",
                  "      let low = fs", "    end", "  end",
                  "  let run = run + 1", "end",
                  "let fs = (low + high) / 2",
                  "alter @vfar[pulse] = [ 0 $&fs $&tfar 50p 50p 10n 20n ]",
                  f"tran $&tstep {TDECIDE}",
                  "let top = v(dacp) - v(dacn)",
                  f"meas tran top_{name} find top at=$&tbefore"]
        if cell is not None:
            lines += [f"let gate = v(can_p{cell}) - v(can_n{cell})",
                      f"meas tran gate_{name} find gate at=$&tbefore",
                      f"print top_{name} gate_{name}",
                      f"alter @vfar{cell}[pulse] = [ 0 0 $&tfar 50p 50p 10n 20n ]"]
        else:
            lines.append(f"print top_{name}")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(design: bench.Design, header: Path, netlist: Path, cap_factor: float, tstep: str = TSTEP) -> str:
    """The gain bench's circuit with the bisection in place of its cycles."""
    text = bench.deck(design, header, netlist, cap_factor, tstep=tstep)
    circuit = text.split("\n.control\n")[0]
    return circuit + "\n" + trip_control({cell: far for cell, (far, _) in CASES.items()})


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------
def trip_gains(raw: dict[str, float]) -> dict[int, tuple[float, float, float]]:
    """(far step, gate step, trip-point path gain) of each cell."""
    out = {}
    for cell, (far, _) in CASES.items():
        shift = raw[f"top_cell{cell}"] - raw["top_zero"]
        out[cell] = (far, raw[f"gate_cell{cell}"], shift / far)
    return out


def check(folder: Path, header: Path, netlist: Path, design_path: Path = bench.DESIGN,
          tstep: str = TSTEP, cap: str | None = None,
          res: str | None = None) -> tuple[list[TripCheck], dict[str, float], float]:
    design = bench.read_design(design_path)
    cap_factor, _ = finger_cap_factor(bench.KIT, cap, res)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    figures, bench_cpu = bench.run(Path(folder) / "bench", header, netlist, design_path, tstep=tstep,
                                   cap=cap, res=res)

    # the same metal scaling of the extracted wiring as the bench
    names = ["top_zero"] + [f"{kind}_cell{cell}" for cell in CASES for kind in ("top", "gate")]
    _, scaled = bench.write_scaled(netlist, cap_factor, Path(folder) / "trip")
    result = run_ngspice(trip_deck(design, header, scaled, cap_factor, tstep), Path(folder) / "trip", "trip", [])
    raw = read_raw((Path(folder) / "trip" / "trip.log").read_text(errors="replace"), names, bench.LINE)
    checks = [TripCheck(cell, far, gate, gain, figures[f"path_gain{cell}"], CASES[cell][1])
              for cell, (far, gate, gain) in trip_gains(raw).items()]
    return checks, figures, bench_cpu + result.cpu_s


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.benches.comparator_trip",
                                     description="trip-point shift against the gain bench's path gains")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", default="build/comparator_trip")
    parser.add_argument("--design", default=str(bench.DESIGN))
    parser.add_argument("--tstep", default=TSTEP)
    parser.add_argument("--cap", help="cap setting of the corner: nominal, high or low (default nominal)")
    parser.add_argument("--res", help="res setting of the corner (default nominal)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        checks, _, cpu_s = check(Path(args.dir), Path(args.header), Path(args.netlist),
                                 Path(args.design), args.tstep, args.cap, args.res)
    except (TallysarError, SpiceError) as error:
        print(f"comparator_trip: {error}", file=sys.stderr)
        return 1
    for c in checks:
        verdict = "pass" if c.passed else "FAIL"
        print(f"pair {c.cell}: far step {1e3 * c.far_step:.3f} mV, gates {1e3 * c.gate_step:.3f} mV, "
              f"trip gain {c.trip_gain:.6f}, bench gain {c.bench_gain:.6f}, "
              f"difference {100 * c.difference:+.3f} % (limit {100 * c.tolerance:g} %) {verdict}")
    print(f"cpu_s = {cpu_s:.3g}")
    return 0 if all(c.passed for c in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
