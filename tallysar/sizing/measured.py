# ------------------------------------------------------------------
# measured.py    bench figures of the built comparator for the sizer
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from tallysar.errors import TallysarError
from tallysar.sizing.pairs import CELLS, Measured
from tallysar.sizing.search import SizingError
from tallysar.tomlfile import read_toml

CORNERS = ("tt", "ss_cold", "ff_hot")
LINE    = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
UNIT    = re.compile(r"^X(sig|rip(\d))p_(\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+w=(\S+)\s+l=(\S+)", re.M)


# ------------------------------------------------------------------
# Reading a sign-off run
# ------------------------------------------------------------------
def read_figures(path: Path) -> dict[str, float]:
    """The name = number lines of a bench log; a garbled number fails."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SizingError(f"{path}:{number}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise SizingError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    return values


def need(values: dict, name: str, source: Path) -> float:
    if name not in values:
        raise SizingError(f"{source}: no figure {name}")
    return values[name]


def schematic_counts(path: Path) -> dict:
    """Unit counts a side and the unit size of a comparator schematic."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    counts = {"sig": 0, **{f"rip{i}": 0 for i in range(CELLS)}}
    sizes = set()
    for group, _, _, w, l in UNIT.findall(text):
        key = "sig" if group == "sig" else group
        counts[key] += 1
        sizes.add((float(w), float(l)))
    if not counts["sig"] or not all(counts[f"rip{i}"] for i in range(CELLS)):
        raise SizingError(f"{path}: no input units of every pair ({counts})")
    if len(sizes) != 1:
        raise SizingError(f"{path}: input units of {len(sizes)} sizes, expected one")
    w, l = sizes.pop()
    return {"signal": counts["sig"], "counts": [counts[f"rip{i}"] for i in range(CELLS)], "unit_w": w, "unit_l": l}


def cell_params(path: Path) -> dict:
    """Generator parameters of the built comparator, from a sizing record or a parameter file."""
    from tallysar.cells import sar10_comp

    if path.suffix == ".json":
        return sar10_comp.record_params(path)
    return sar10_comp.load_params(path)


def collect(signoff: Path, schematic: Path, parasitics: Path, params: Path) -> dict:
    """Gains at the CI corners, their spread over the samples, and the delays."""
    design = schematic_counts(schematic)
    cell = cell_params(params)
    from tallysar.cells import sar10_comp

    if schematic.read_text() != sar10_comp.schematic(cell):
        raise SizingError(f"{params}: does not generate {schematic}")
    can_unit = read_toml(parasitics).get("cancellation", {}).get("unit_ff")
    if not isinstance(can_unit, (int, float)):
        raise SizingError(f"{parasitics}: no cancellation.unit_ff")
    out = {"design": {**design, "can_unit_ff": float(can_unit)}, "cell": cell, "gain": {}, "decision": {}}

    for corner in CORNERS:
        log = signoff / "spec" / "comparator" / corner / "command.log"
        values = read_figures(log)
        out["gain"][corner] = {
            "transfer":      [need(values, f"transfer{i}", log) for i in range(CELLS)],
            "pair_gain":     [need(values, f"pair_gain{i}", log) for i in range(CELLS)],
            "path_gain":     [need(values, f"path_gain{i}", log) for i in range(CELLS)],
            "target":        [need(values, f"target{i}", log) for i in range(CELLS)],
            "cm_step_mv":    [need(values, f"cm_step{i}_mv", log) for i in range(CELLS)],
            "wiring_ff":     [need(values, f"wiring{i}_ff", log) for i in range(CELLS)],
            "nonmetal":      [need(values, f"nonmetal{i}", log) for i in range(CELLS)],
            "main_transfer": need(values, "main_transfer", log),
            "cap_factor":    need(values, "cap_factor", log),
            "row_pct":       need(values, "ripple_gain_error_pct", log),
        }

    samples = sorted((signoff / "spec" / "comparator").glob("tt_sample_*/command.log"))
    if not samples:
        raise SizingError(f"{signoff}: no tt samples of the comparator bench")
    gains = [[need(read_figures(log), f"pair_gain{i}", log) for i in range(CELLS)] for log in samples]
    rows = [need(read_figures(log), "ripple_gain_error_pct", log) for log in samples]
    out["samples"] = {
        "count":           len(samples),
        "pair_sigma_pct":  [100 * statistics.stdev(g[i] for g in gains) / statistics.mean(g[i] for g in gains)
                            for i in range(CELLS)],
        "worst_row_pct":   max(rows),
    }

    for corner in CORNERS:
        log = signoff / "spec" / "decision" / corner / "post.log"
        values = read_figures(log)
        out["decision"][corner] = {
            "delay_lsb_ns":  max(need(values, "delay_plsb_ns", log), need(values, "delay_nlsb_ns", log)),
            "delay_10uv_ns": max(need(values, "delay_p10u_ns", log), need(values, "delay_n10u_ns", log)),
            "tau_ps":        need(values, "tau_ps", log),
            "t0_ns":         need(values, "t0_ns", log),
            "reset_ns":      need(values, "reset_ns", log),
        }
    return out


# ------------------------------------------------------------------
# File
# ------------------------------------------------------------------
def _list(values) -> str:
    return "[" + ", ".join(f"{v:.6g}" for v in values) + "]"


def write(figures: dict, path: Path, generator: str, run: str) -> None:
    design = figures["design"]
    lines = ["# " + "-" * 66,
             f"# {path.name}    bench figures of the built comparator",
             "# " + "-" * 66,
             f"# Generated by {generator}; never edited by hand.",
             "",
             f'run = "{run}"',
             "",
             "[design]",
             f"signal      = {design['signal']}",
             f"counts      = [{', '.join(str(n) for n in design['counts'])}]",
             f"unit_w      = {design['unit_w']:g}",
             f"unit_l      = {design['unit_l']:g}",
             f"can_unit_ff = {design['can_unit_ff']:g}"]
    cell = figures["cell"]
    lines += ["", "# generator parameters of the built comparator", "[cell]", f'kit = "{cell["kit"]}"']
    for section, values in cell.items():
        if section == "kit":
            continue
        lines += [f"{section}.{key} = {value!r}" if not isinstance(value, list)
                  else f"{section}.{key} = [{', '.join(str(v) for v in value)}]" for key, value in values.items()]
    for corner, gain in figures["gain"].items():
        lines += ["", f"[gain.{corner}]",
                  f"transfer      = {_list(gain['transfer'])}",
                  f"pair_gain     = {_list(gain['pair_gain'])}",
                  f"path_gain     = {_list(gain['path_gain'])}",
                  f"target        = {_list(gain['target'])}",
                  f"cm_step_mv    = {_list(gain['cm_step_mv'])}",
                  f"wiring_ff     = {_list(gain['wiring_ff'])}",
                  f"nonmetal      = {_list(gain['nonmetal'])}",
                  f"main_transfer = {gain['main_transfer']:.6g}",
                  f"cap_factor    = {gain['cap_factor']:.6g}",
                  f"row_pct       = {gain['row_pct']:.6g}"]
    samples = figures["samples"]
    lines += ["", "[samples]",
              f"count          = {samples['count']}",
              f"pair_sigma_pct = {_list(samples['pair_sigma_pct'])}",
              f"worst_row_pct  = {samples['worst_row_pct']:.6g}"]
    for corner, decision in figures["decision"].items():
        lines += ["", f"[decision.{corner}]"] + [f"{key:<13} = {value:.6g}" for key, value in decision.items()]
    path.write_text("\n".join(lines) + "\n")


def corner_ratios(corner: dict, tt: dict, where: str) -> list[float]:
    """Each pair's Gi/Gi,target at a corner over its value at tt."""
    values = []
    for name in ("path_gain", "target"):
        for table in (corner, tt):
            row = table[name]
            if len(row) != CELLS or not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in row):
                raise SizingError(f"{where}: {name} must hold {CELLS} positive numbers")
    for i in range(CELLS):
        values.append((corner["path_gain"][i] / corner["target"][i]) / (tt["path_gain"][i] / tt["target"][i]))
    return values


def load(path: str | Path) -> tuple[Measured, dict]:
    """The measured comparator as the sizer takes it, and the whole file."""
    table = read_toml(path)
    try:
        design, gain = table["design"], table["gain"]
        tt = gain["tt"]
        steps = {corner: tuple(gain[corner]["cm_step_mv"]) for corner in gain}
        ratios = {corner: tuple(corner_ratios(gain[corner], tt, f"{path}: gain.{corner}"))
                  for corner in CORNERS if corner != "tt"}
        measured = Measured(signal=int(design["signal"]), counts=tuple(int(n) for n in design["counts"]),
                            can_unit_ff=float(design["can_unit_ff"]), transfer=tuple(tt["transfer"]),
                            pair_gain=tuple(tt["pair_gain"]), cm_step_mv=steps, unit_cgg_ff=1.0,
                            wiring_ff=tuple(float(w) for w in tt["wiring_ff"]),
                            main_transfer=float(tt["main_transfer"]), ratios=ratios,
                            run=str(table["run"]))
        for corner in CORNERS:
            table["decision"][corner]["delay_lsb_ns"]
    except KeyError as error:
        raise SizingError(f"{path}: missing {error}") from None
    except (TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled value ({error})") from None
    return measured, table


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.sizing.measured",
                                     description="write the comparator's bench figures for the sizer")
    parser.add_argument("--signoff", default="build/signoff/sar10")
    parser.add_argument("--schematic", default="design/sar10/sar10_comp.spice")
    parser.add_argument("--parasitics", default="design/sar10/parasitics.toml")
    parser.add_argument("--params", default="build/sizing/sar10.json",
                        help="sizing record or parameter file that generated the schematic")
    parser.add_argument("--out", default="design/sar10/comparator_measured.toml")
    parser.add_argument("--run", required=True, help="the sign-off run that made the figures")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    generator = (f"python3 -m tallysar.sizing.measured --signoff {args.signoff} --schematic {args.schematic} "
                 f"--params {args.params} --out {args.out}")
    try:
        figures = collect(Path(args.signoff), Path(args.schematic), Path(args.parasitics), Path(args.params))
        write(figures, Path(args.out), generator, args.run)
    except TallysarError as error:
        print(f"measured: {error}", file=sys.stderr)
        return 1
    print(f"measured: {args.out}: row {figures['gain']['tt']['row_pct']:.3f} % at tt, "
          f"worst of {figures['samples']['count']} samples {figures['samples']['worst_row_pct']:.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
