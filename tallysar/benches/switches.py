# ------------------------------------------------------------------
# switches.py    schematic-level switch bench of the main DAC
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from tallysar.conversion import SarModel
from tallysar.errors import TallysarError
from tallysar.kit import kit_root, require_kit
from tallysar.sizing.gmid import diffusion, read_columns
from tallysar.sizing.search import SizingError
from tallysar.spec import load_corners
from tallysar.spicerun import SpiceError, run_ngspice
from tallysar.tomlfile import read_json

CORNER_FILES = ("signoff/sar10.limits.toml",)
LEAK_OHM     = 1e12
START_NS     = 1.0
OP_TOLERANCE = 0.02


class BenchError(TallysarError):
    """A bench run or output that cannot give its figure."""


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
def header(kit: str, corner: dict, title: str) -> list[str]:
    library = kit_root(kit) / require_kit(kit)["library"]
    return [title,
            f"* process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C",
            f'.lib "{library}" {corner["process"]}',
            f".temp {corner['temp']:g}",
            ""]


def device(kit, kind, name, drain, gate, source, bulk, finger_um, fingers, length_um) -> list[str]:
    """A switch as repeated single-finger instances."""
    model = require_kit(kit)[kind]
    return [f"X{name}_{k} {drain} {gate} {source} {bulk} {model} w={finger_um:g} l={length_um:g} "
            f"{diffusion(finger_um)}" for k in range(fingers)]


def side_lines(kit, record, side, moving, move, factor, driver_in) -> list[str]:
    """One side's array: every half on its switches, the moving half behind its driver."""
    switches = record["switches"]
    cu_f = record["capacitors"]["cu_ff"] * 1e-15 * factor
    model = SarModel(record["residue"]["N"], record["residue"]["M"])
    top = f"top{side}"
    lines = [f"* side {side}"]
    for group in switches["groups"]:
        half_f = group["weight_cu"] / 2 * cu_f
        p, n = group["pfet"], group["nfet"]
        for half, start in (("u", "0"), ("l", "vdd")):
            bottom = f"b{side}_{group['name']}{half}"
            name = f"{side}{group['name']}{half}"
            gate = f"g{side}" if (group["name"], half) == (moving, "l" if move == "rise" else "u") else start
            lines += device(kit, "pfet", f"p{name}", bottom, gate, "rp", "vdd", p["finger_um"], p["fingers"], p["l_um"])
            lines += device(kit, "nfet", f"n{name}", bottom, gate, "rn", "0", n["finger_um"], n["fingers"], n["l_um"])
            lines.append(f"C{name} {bottom} {top} {half_f:.6e}")
            lines.append(f"Cb{name} {bottom} 0 {switches['parasitic_fraction'] * half_f:.6e}")
            if gate == f"g{side}":
                driver = group["driver"]
                lines += device(kit, "pfet", f"dp{side}", gate, driver_in, "vdd", "vdd", driver["pfet_w_um"]
                                / driver["fingers"], driver["fingers"], p["l_um"])
                lines += device(kit, "nfet", f"dn{side}", gate, driver_in, "0", "0", driver["nfet_w_um"]
                                / driver["fingers"], driver["fingers"], n["l_um"])
    fixed = sum(c.weight_cu for c in model.capacitors if not c.switched)
    cp_f = switches["top_ff"][switches["corner"]] * 1e-15 - model.total_cu * cu_f
    lines += [f"CT{side} {top} rn {fixed * cu_f:.6e}",
              f"Cp{side} {top} 0 {cp_f:.6e}",
              f"Rleak{side} {top} vcm {LEAK_OHM:g}"]
    return lines


def settling_deck(record: dict, corner: dict, group: str, stop_ns: float, step_ps: float) -> str:
    """One decision's move of GROUP: the P side's lower half rises, the N side's upper half falls."""
    kit, switches = record["kit"], record["switches"]
    factor = switches["metal_factor"][corner["name"]]
    transition = record["timing"]["dac_path"][-1]["output_transition_ns"]
    path = switches["reference_path_ohm"]
    vdd = corner["vdd"]
    refs = record["switches"]["references"]
    lines = header(kit, corner, f"switch settling of {group} at {corner['name']}")
    lines += [f"Vdd vdd 0 {vdd:g}",
              f"Vrefp vrefp 0 {refs['vrefp']:g}",
              f"Vrefn vrefn 0 {refs['vrefn']:g}",
              f"Vvcm vcm 0 {refs['vcm']:g}",
              f"Rrp vrefp rp {max(path, 1e-3):g}",
              f"Rrn vrefn rn {max(path, 1e-3):g}",
              # the rising half's driver input rises, so that its gates fall
              f"Vinp inp 0 pwl(0 0 {START_NS:g}n 0 {START_NS + transition:g}n {vdd:g})",
              f"Vinn inn 0 pwl(0 {vdd:g} {START_NS:g}n {vdd:g} {START_NS + transition:g}n 0)"]
    lines += side_lines(kit, record, "p", group, "rise", factor, "inp")
    lines += side_lines(kit, record, "n", group, "fall", factor, "inn")
    lines += ["",
              ".control",
              "set num_threads=1",
              f"tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "wrdata settling.txt v(topp) v(topn) v(inp)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def op_deck(record: dict, corner: dict, group: str) -> str:
    """.op of one group's sized switches with a small drain step at the passed voltage."""
    kit, switches = record["kit"], record["switches"]
    refs = switches["references"]
    step = 1e-3
    chosen = next(g for g in switches["groups"] if g["name"] == group)
    p, n = chosen["pfet"], chosen["nfet"]
    lines = header(kit, corner, f"switch on-resistance of {group} at {corner['name']}")
    lines += [f"Vdd vdd 0 {corner['vdd']:g}",
              f"Vsp sp 0 {refs['vrefp']:g}", f"Vdp dp 0 {refs['vrefp'] - step:g}",
              f"Vsn sn 0 {refs['vrefn']:g}", f"Vdn dn 0 {refs['vrefn'] + step:g}"]
    lines += device(kit, "pfet", "p", "dp", "0", "sp", "vdd", p["finger_um"], p["fingers"], p["l_um"])
    lines += device(kit, "nfet", "n", "dn", "vdd", "sn", "0", n["finger_um"], n["fingers"], n["l_um"])
    lines += ["",
              ".control",
              "set num_threads=1",
              "op",
              f"let ron_p = {step:g}/abs(i(vdp))",
              f"let ron_n = {step:g}/abs(i(vdn))",
              "echo \"ron_p = $&ron_p\" > op.txt",
              "echo \"ron_n = $&ron_n\" >> op.txt",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def sampler_deck(record: dict, corner: dict, periods: int, cycles: int, step_ps: float) -> str:
    """The sized sampling switch on each plate, its gate lifted by the charge-sharing bootstrap.

    The gate is a behavioural source: in tracking it sits at the input
    plus the gate drive that the bootstrap capacitor leaves after sharing
    its charge, and in hold at 0 V. It stands in for the bootstrap
    circuit, which is drawn with sar10_dac.
    """
    kit, switches = record["kit"], record["switches"]
    sampling, refs = switches["sampling"], switches["references"]
    vdd = corner["vdd"]
    fs = record["switches"]["sample_rate_hz"]
    period_ns = 1e9 / fs
    track_ns = record["switches"]["tracking_ns"]
    edge_ns = 0.1
    fin = cycles / periods * fs
    amplitude = sampling["amplitude_v"] / 2
    cb, parasitic, channel = (sampling["bootstrap_ff"] * 1e-15, sampling["gate_parasitic_ff"] * 1e-15,
                              sampling["channel_ff"] * 1e-15)
    top_f = switches["top_ff"][corner["name"]] * 1e-15
    fingers, finger = sampling["fingers"], sampling["w_um"] / sampling["fingers"]
    stop = (periods + 1) * period_ns
    lines = header(kit, corner, f"sampling switch at {corner['name']}")
    lines += [f"Vdd vdd 0 {vdd:g}",
              f"Vclk clk 0 pulse(0 1 0 {edge_ns:g}n {edge_ns:g}n {track_ns - edge_ns:g}n {period_ns:g}n)",
              f"Vinp inp 0 sin({refs['vcm']:g} {amplitude:.9g} {fin:.9g} {period_ns:g}n)",
              f"Vinn inn 0 sin({refs['vcm']:g} {-amplitude:.9g} {fin:.9g} {period_ns:g}n)"]
    for side in ("p", "n"):
        gate = (f"v(clk)*(v(in{side})+({cb:.6e}*{vdd:g}-{parasitic:.6e}*v(in{side}))"
                f"/({cb + parasitic + channel:.6e}))")
        lines.append(f"Bg{side} g{side} 0 v={gate}")
        lines += device(kit, "nfet", f"s{side}", f"top{side}", f"g{side}", f"in{side}", "0", finger, fingers,
                        sampling["l_um"])
        lines += [f"Ct{side} top{side} 0 {top_f:.6e}", f"Rleak{side} top{side} 0 {LEAK_OHM:g}"]
    lines += ["",
              ".control",
              "set num_threads=1",
              f"tran {step_ps:g}p {stop:g}n 0 {step_ps:g}p",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "wrdata sampler.txt v(topp) v(topn) v(gp) v(inp)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def settle_figure(times, vd, start_s: float, settling_s: float, final_v: float, lsb_v: float,
                  error_lsb: float) -> dict:
    """Error at the end of the settling delay, and the last time it was over the allowed error."""
    times, vd = numpy.asarray(times, dtype=float), numpy.asarray(vd, dtype=float)
    if len(times) < 2 or not numpy.all(numpy.isfinite(vd)) or numpy.any(numpy.diff(times) <= 0):
        raise BenchError("settling: the transient holds no usable waveform")
    end = start_s + settling_s
    if not times[0] <= start_s < end <= times[-1]:
        raise BenchError(f"settling: the transient from {times[0]:g} to {times[-1]:g} s does not hold "
                         f"{start_s:g} to {end:g} s")
    error = (vd - final_v) / lsb_v
    at_end = float(numpy.interp(end, times, error))
    over = numpy.nonzero((numpy.abs(error) > error_lsb) & (times >= start_s))[0]
    last = times[over[-1] + 1] if len(over) and over[-1] + 1 < len(times) else (start_s if not len(over) else math.inf)
    return {"error_lsb": at_end, "settled_ns": 1e9 * (last - start_s), "meets": abs(at_end) <= error_lsb}


def crossing(times, values, level: float) -> float:
    """First time VALUES crosses LEVEL."""
    times, values = numpy.asarray(times), numpy.asarray(values)
    above = values >= level
    change = numpy.nonzero(above[1:] != above[:-1])[0]
    if not len(change):
        raise BenchError(f"no crossing of {level:g} V")
    k = change[0]
    return float(times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k]))


def sndr_db(samples, cycles: int, expected: int) -> dict:
    """SNDR of a coherent record from its FFT; a missing, garbled or incoherent record fails."""
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count != expected or count < 8:
        raise BenchError(f"SNDR: {count} samples, expected {expected} (at least 8)")
    if not numpy.all(numpy.isfinite(samples)):
        raise BenchError("SNDR: a sample is not a finite number")
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise BenchError(f"SNDR: {cycles} cycles in {count} samples is not a coherent record")
    spectrum = numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples))) ** 2
    spectrum[0] = 0
    signal = spectrum[cycles]
    rest = float(numpy.sum(spectrum) - signal)
    if rest <= 0:
        raise BenchError("SNDR: the record holds no noise or distortion to measure")
    harmonic = max(range(2, 10), key=lambda h: spectrum[_alias(h * cycles, count)])
    return {"sndr_db": 10 * math.log10(signal / rest), "worst_harmonic": harmonic,
            "worst_harmonic_dbc": 10 * math.log10(spectrum[_alias(harmonic * cycles, count)] / signal)}


def _alias(bin_index: int, count: int) -> int:
    folded = bin_index % count
    return min(folded, count - folded)


def read_held(path: Path, periods: int, period_s: float, track_s: float) -> numpy.ndarray:
    """Differential top-plate value in the middle of each hold."""
    times, data = _wave(path, ["v(topp)", "v(topn)"])
    reads = [(k + 1) * period_s + track_s + 0.5 * (period_s - track_s) for k in range(periods)]
    if reads[-1] > times[-1]:
        raise BenchError(f"{path}: the transient ends before the last sample at {reads[-1]:g} s")
    vd = data["v(topp)"] - data["v(topn)"]
    return numpy.interp(reads, times, vd)


def _wave(path: Path, names: list[str]):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return read_columns(text, str(path), names)
    except SizingError as error:
        raise BenchError(str(error)) from None


def read_op(path: Path) -> dict:
    values = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), 1):
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed line {line!r}") from None
    for name in ("ron_p", "ron_n"):
        if name not in values or not values[name] > 0:
            raise BenchError(f"{path}: no {name}")
    return values


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def _spiceinit(kit: str, folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    source = kit_root(kit) / "libs.tech" / "ngspice" / "spinit"
    (folder / ".spiceinit").write_text(source.read_text())


def _run(deck: str, folder: Path, name: str, outputs: list[str], kit: str):
    _spiceinit(kit, folder)
    try:
        return run_ngspice(deck, folder, name, outputs)
    except SpiceError as error:
        raise BenchError(str(error)) from None


def bench(record: dict, out: Path, parts: list[str], jobs: int, step_ps: float, sampler_step_ps: float,
          periods: int, cycles: int) -> dict:
    switches = record.get("switches")
    if not isinstance(switches, dict):
        raise BenchError("sizing record: no switches section")
    corners = {c["name"]: c for c in load_corners(CORNER_FILES, record["kit"])}
    corner = corners[switches["corner"]]
    refs = switches["references"]
    lsb = (refs["vrefp"] - refs["vrefn"]) / SarModel(record["residue"]["N"], record["residue"]["M"]).total_cu
    results = {"corner": corner["name"], "cpu_s": {}}
    work = []
    if "op" in parts:
        work.append(("op", "B8"))
    if "settling" in parts:
        work += [("settling", g["name"]) for g in switches["groups"]]
    if "sampler" in parts:
        work.append(("sampler", ""))

    def one(item):
        kind, group = item
        folder = out / f"{kind}_{group}" if group else out / kind
        if kind == "op":
            run = _run(op_deck(record, corner, group), folder, "op", ["op.txt"], record["kit"])
            values = read_op(run.outputs[0])
            chosen = next(g for g in switches["groups"] if g["name"] == group)
            figures = {"group": group, "cpu_s": run.cpu_s}
            for kind_, key in (("pfet", "ron_p"), ("nfet", "ron_n")):
                table = chosen[kind_]["ron_ohm"]
                figures[kind_] = {"op_ohm": values[key], "table_ohm": table, "error_pct": 100 * (table / values[key] - 1)}
            return kind, group, figures
        if kind == "settling":
            stop = START_NS + 3 * switches["settling_ns"]
            run = _run(settling_deck(record, corner, group, stop, step_ps), folder, "settling", ["settling.txt"],
                       record["kit"])
            times, data = _wave(run.outputs[0], ["v(topp)", "v(topn)", "v(inp)"])
            start = crossing(times, data["v(inp)"], corner["vdd"] / 2)
            chosen = next(g for g in switches["groups"] if g["name"] == group)
            top = switches["top_ff"][corner["name"]]
            half = chosen["weight_cu"] / 2 * record["capacitors"]["cu_ff"] * switches["metal_factor"][corner["name"]]
            vd = data["v(topp)"] - data["v(topn)"]
            initial = float(numpy.interp(START_NS * 1e-9 * 0.5, times, vd))
            final = initial + 2 * (refs["vrefp"] - refs["vrefn"]) * half / top
            figure = settle_figure(times, vd, start, switches["settling_ns"] * 1e-9, final, lsb, switches["error_lsb"])
            figure.update({"group": group, "cpu_s": run.cpu_s, "step_lsb": (final - initial) / lsb,
                           "end_error_lsb": float((vd[-1] - final) / lsb)})
            return kind, group, figure
        run = _run(sampler_deck(record, corner, periods, cycles, sampler_step_ps), folder, "sampler",
                   ["sampler.txt"], record["kit"])
        fs = switches["sample_rate_hz"]
        held = read_held(run.outputs[0], periods, 1 / fs, switches["tracking_ns"] * 1e-9)
        figure = sndr_db(held, cycles, periods)
        figure.update({"cpu_s": run.cpu_s, "periods": periods, "cycles": cycles, "step_ps": sampler_step_ps})
        return kind, group, figure

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for kind, group, figure in pool.map(one, work):
            results.setdefault(kind, {})[group or "switch"] = figure
            results["cpu_s"][f"{kind} {group}".strip()] = round(figure["cpu_s"], 2)
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.benches.switches")
    parser.add_argument("--record", default="build/sizing/sar10.json")
    parser.add_argument("--dir", default="build/switch_bench")
    parser.add_argument("--only", default="op,settling,sampler")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step", type=float, default=2.0, help="settling time step in ps")
    parser.add_argument("--sampler-step", type=float, default=20.0, help="sampler time step in ps")
    parser.add_argument("--periods", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31)
    args = parser.parse_args(argv)
    try:
        record = read_json(args.record)
        results = bench(record, Path(args.dir), args.only.split(","), args.jobs, args.step, args.sampler_step,
                        args.periods, args.cycles)
    except TallysarError as error:
        print(f"switch bench: {error}", file=sys.stderr)
        return 2
    Path(args.dir).mkdir(parents=True, exist_ok=True)
    (Path(args.dir) / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    for kind in ("op", "settling", "sampler"):
        for name, figure in results.get(kind, {}).items():
            print(f"{kind} {name}: " + ", ".join(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}"
                                                 for k, v in _flat(figure).items()))
    return 0


def _flat(figure: dict, prefix: str = "") -> dict:
    out = {}
    for key, value in figure.items():
        if isinstance(value, dict):
            out.update(_flat(value, f"{prefix}{key}."))
        else:
            out[f"{prefix}{key}"] = value
    return out


if __name__ == "__main__":
    sys.exit(main())
