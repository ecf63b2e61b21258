# ------------------------------------------------------------------
# record.py    sizing record of a SAR specification
# ------------------------------------------------------------------
from __future__ import annotations

import hashlib
import json
import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tallysar.benches.comparator import DesignError, read_design
from tallysar.conversion import SarModel
from tallysar.errors import TallysarError
from tallysar.sizing import comparator, gmid, strongarm, switches, unit_cap, unit_mismatch
from tallysar.sizing.search import SizingError
from tallysar.sizing.capacitors import capacitor_record, read_parasitics
from tallysar.sizing.residue import residue_record
from tallysar.spec import load_spec, main_bits
from tallysar.tomlfile import read_json


def default_parasitics(spec_path: str | Path, name: str) -> Path:
    """design/NAME/parasitics.toml beside the specification's folder."""
    return Path(spec_path).resolve().parents[1] / "design" / name / "parasitics.toml"


# integration window of the noise transients, long enough for the largest load
TRAJECTORY_STOP_S = 3e-9

# form of the record, raised whenever a section changes its keys or meaning
RECORD_VERSION = 3

# the gain bench's main unit may lag the sized Cu by its print rounding
UNIT_TOLERANCE = 0.005


def check_bench_unit(parasitics: str | Path, cu_ff: float) -> None:
    """The gain bench's main unit must be the sized Cu."""
    try:
        drawn = read_design(parasitics).cu_ff
    except DesignError as error:
        raise SizingError(str(error)) from None
    if abs(drawn / cu_ff - 1) > UNIT_TOLERANCE:
        raise SizingError(f"{parasitics}: main.unit_ff {drawn:g} fF differs from the sized Cu "
                          f"{cu_ff:g} fF by more than {100 * UNIT_TOLERANCE:g} %")


def default_design(spec_path: str | Path, name: str) -> Path:
    """design/NAME/comparator.toml beside the specification's folder."""
    return Path(spec_path).resolve().parents[1] / "design" / name / "comparator.toml"


def default_switches(spec_path: str | Path, name: str) -> Path:
    """design/NAME/switches.toml beside the specification's folder."""
    return Path(spec_path).resolve().parents[1] / "design" / name / "switches.toml"


def default_unit_plan(spec_path: str | Path, name: str) -> Path:
    """design/NAME/unit_cap.toml beside the specification's folder."""
    return Path(spec_path).resolve().parents[1] / "design" / name / "unit_cap.toml"


def switch_inputs(parasitics: Path, gmid_plan: str | Path) -> tuple[dict, dict]:
    """Corners of the specification and the parasitic values that the switch sizing reads."""
    try:
        design = read_design(parasitics)
    except DesignError as error:
        raise SizingError(str(error)) from None
    corners = {c["name"]: c for c in gmid.read_plan(gmid_plan).corners}
    values = {"cp_fraction": design.cp_fraction, "can_unit_ff": design.can_unit_ff,
              "load_fraction": design.load_fraction, "top_switch_w": design.switch_w,
              "top_switch_l": design.switch_l}
    return corners, values


def switch_sizing(record: dict, spec: dict, model: SarModel, plan: switches.SwitchPlan, parasitics: Path,
                  gmid_plan: str | Path, runs: Path, sweeps: dict | None = None) -> dict:
    """The switches section, from the record's timing and capacitors."""
    corners, values = switch_inputs(parasitics, gmid_plan)
    return switches.switch_record(record, spec, model, plan, corners, values, runs / "switches", sweeps=sweeps)


def comparator_sizing(spec: dict, model: SarModel, design: Path, parasitics: Path, tables_path: str | Path,
                      gmid_plan: str | Path, runs: Path) -> dict:
    """The comparator and timing sections, from the tables and the built comparator."""
    tables = gmid.load_tables(tables_path)
    corners = list(gmid.read_plan(gmid_plan).corners)
    lsb_v = (spec["references"]["vrefp_v"] - spec["references"]["vrefn_v"]) / model.total_cu

    def bias_run(folder):
        _, measured = comparator.load_measured(comparator.read_design(design)["measured"])
        return strongarm.integration_bias(measured["cell"], folder, "tt")

    def noise_run(params, built_bias, folder, fingers_max):
        """Worst corner by the static form from the tables, load by the trajectory form there."""
        bias = strongarm.integration_bias(params, folder / "op", "tt")
        static = strongarm.worst_corner_noise(tables, params, bias, corners, lsb_v=lsb_v)
        worst = static["worst"]["corner"]
        target = spec["comparator"]["noise_target_lsb"]
        corner_bias = strongarm.integration_bias(params, folder / f"op_{worst}", worst)
        runs = []

        def noise(fingers):
            loaded = dict(params, load=dict(params["load"], fingers=fingers))
            path = strongarm.integration_trajectory(loaded, folder / f"load{fingers}", worst, bias=corner_bias,
                                                    stop=TRAJECTORY_STOP_S)
            figure = strongarm.trajectory_figure(path, lsb_v)
            runs.append({"fingers": fingers, "t_int_ps": 1e12 * figure.t_int_s, "noise_lsb": figure.sigma_lsb,
                         "cpu_s": path["cpu_s"]})
            return figure.sigma_lsb

        # two load runs at once, one a core
        def many(counts):
            with ThreadPoolExecutor(max_workers=2) as pool:
                return list(pool.map(noise, counts))

        fingers, _ = comparator.least_load(noise, target, 1, fingers_max, many)
        runs.sort(key=lambda run: run["fingers"])
        return {"target_lsb": target, "static_by_corner": static["corners"],
                "worst": {"corner": worst, "sigma_lsb": next(r["noise_lsb"] for r in runs if r["fingers"] == fingers)},
                "load_fingers": fingers, "load_runs": runs, "bias": bias}

    return comparator.comparator_record(spec, corners, design, parasitics, tables, bias_run,
                                        unit_mismatch.unit_gm_spread, noise_run, runs / "comparator", model)


# ------------------------------------------------------------------
# Inputs of a record
# ------------------------------------------------------------------
class RecordError(SizingError):
    """A sizing record that does not belong to the inputs at hand."""


def input_files(spec_path: str | Path, parasitics: str | Path | None = None, design: str | Path | None = None,
                gmid_plan: str | Path = "design/sar10/gmid.toml",
                switch_plan: str | Path | None = None, unit_plan: str | Path | None = None) -> dict[str, Path]:
    """Every file that the sizing reads, by its role."""
    spec = load_spec(spec_path)
    design = Path(design or default_design(spec_path, spec["name"]))
    values = comparator.read_design(design)
    return {
        "specification": Path(spec_path),
        "parasitics":    Path(parasitics or default_parasitics(spec_path, spec["name"])),
        "design":        design,
        "measured":      Path(values["measured"]),
        "timing":        Path(values["timing"]),
        "gmid_plan":     Path(gmid_plan),
        "switches":      Path(switch_plan or default_switches(spec_path, spec["name"])),
        "unit_plan":     Path(unit_plan or default_unit_plan(spec_path, spec["name"])),
    }


def fingerprint(files: dict[str, Path]) -> dict[str, str]:
    """SHA-256 of each input file's bytes."""
    out = {}
    for role, path in files.items():
        try:
            out[role] = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    return out


def load_record(path: str | Path, files: dict[str, Path]) -> dict:
    """A record written from exactly these inputs by this form of the sizer, or an error."""
    try:
        record = read_json(path)
    except TallysarError as error:
        raise RecordError(str(error)) from None
    if not isinstance(record, dict) or not isinstance(record.get("inputs"), dict):
        raise RecordError(f"{path}: no inputs section")
    if record.get("version") != RECORD_VERSION:
        raise RecordError(f"{path}: record version {record.get('version')!r}, this sizer writes {RECORD_VERSION}")
    held = record["inputs"]
    for role, digest in fingerprint(files).items():
        if held.get(role) != digest:
            raise RecordError(f"{path}: sized from another {role.replace('_', ' ')} than {files[role]}")
    return record


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
def size(spec_path: str | Path, runs: str | Path = "build/sizing/runs",
         parasitics: str | Path | None = None, tables: str | Path = "build/gmid",
         gmid_plan: str | Path = "design/sar10/gmid.toml", design: str | Path | None = None,
         switch_plan: str | Path | None = None, unit_plan: str | Path | None = None) -> dict:
    """Every sizing step that is built, as one record."""
    spec = load_spec(spec_path)
    parasitics = parasitics or default_parasitics(spec_path, spec["name"])
    design = design or default_design(spec_path, spec["name"])
    switch_plan = switch_plan or default_switches(spec_path, spec["name"])
    unit_plan = unit_plan or default_unit_plan(spec_path, spec["name"])
    inputs = fingerprint(input_files(spec_path, parasitics, design, gmid_plan, switch_plan, unit_plan))
    plan = switches.read_plan(switch_plan)
    cp_fraction = read_parasitics(parasitics)
    residue = residue_record(main_bits(spec), spec["ripple"]["attenuation"])
    model = SarModel(residue["N"], residue["M"])
    capacitors = capacitor_record(spec, model, Path(runs), cp_fraction)
    check_bench_unit(parasitics, capacitors["cu_ff"])
    half_unit = unit_cap.unit_record(capacitors["cu_ff"], unit_plan, parasitics, spec["kit"])

    # the switch sweeps need nothing of the comparator, whose sizing leaves a core idle
    corners, values = switch_inputs(Path(parasitics), gmid_plan)
    with ThreadPoolExecutor(max_workers=1) as early:
        sweeping = early.submit(switches.spec_sweeps, spec, plan, corners, values, Path(runs) / "switches", 1)
        sections = comparator_sizing(spec, model, Path(design), Path(parasitics), tables, gmid_plan, Path(runs))
        sweeps = sweeping.result()
    sections["switches"] = switch_sizing({"capacitors": capacitors, **sections}, spec, model, plan,
                                         Path(parasitics), gmid_plan, Path(runs), sweeps)
    return {
        "generator":  f"tallysar size {spec_path}",
        "note":       "generated file, rebuilt by make and never edited by hand",
        "version":    RECORD_VERSION,
        "inputs":     inputs,
        "name":       spec["name"],
        "kit":        spec["kit"],
        "residue":    residue,
        "capacitors": capacitors,
        "unit_cap":   half_unit,
        **sections,
    }


def write_record(record: dict, path: str | Path) -> None:
    """Write the record whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=2)
            stream.write("\n")
        os.replace(scratch, path)
    except BaseException:
        os.unlink(scratch)
        raise


# ------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------
def summary(record: dict, out: str | Path) -> list[str]:
    """The lines that tallysar size prints for a record written to OUT."""
    lines = []
    residue, caps = record["residue"], record["capacitors"]
    comp, budget = record["comparator"], record["timing"]
    lines.append(f"tallysar size: {out}: N = {residue['N']}, M = {residue['M']}, "
                 f"bound {residue['bound']}, brute force {residue['brute_force']}")
    lines.append(f"tallysar size: mismatch {caps['mismatch_pct_sqrt_ff']:.3f} %·sqrt(fF), "
                 f"Cu = {caps['cu_ff']:.2f} fF ({caps['cu_set_by']}), Cdec = {caps['cdec_pf']:.1f} pF")
    bias = comp["bias"]["unit"]
    lines.append(f"tallysar size: integration bias at tt: tail {comp['bias']['tail_v'] * 1e3:.1f} mV, "
                 f"vgs {bias['vgs']:.3f} V, vds {bias['vds']:.3f} V, vsb {bias['vsb']:.3f} V")
    for c in comp["unit_candidates"]:
        lines.append(f"tallysar size:   unit L {c['l_um']:g} um: gm/ID {c['gm_id']:.2f} /V, inversion {c['inversion']:.2f}, "
                     f"fT {c['ft_ghz']:.2f} GHz, Cgg {c['cgg_ff']:.2f} fF, sigma(gm) {100 * c['sigma']:.2f} %, "
                     f"sigma^2 Cgg {1e4 * c['figure']:.2f} %^2 fF")
    unit = comp["unit"]
    lines.append(f"tallysar size: comparator unit {unit['w_um']:g} x {unit['l_um']:g} um, gm/ID {unit['gm_id']:.2f} /V, "
                 f"inversion {unit['inversion']:.2f}, fT {unit['ft_ghz']:.2f} GHz, sigma(gm) {100 * unit['sigma']:.2f} %")
    lines.append(f"tallysar size: comparator units {comp['signal']} : {' : '.join(str(n) for n in reversed(comp['counts']))}, "
                 f"C'u at least {comp['can_unit_needed_ff']:.2f} fF (bench {comp['can_unit_ff']:.2f} fF); "
                 + ("the measured gains are this comparator's" if comp["measured"]["is_this_cell"]
                    else "the measured gains are of another comparator, so these counts are a prediction"))
    lines.append("tallysar size: exact counts " + ", ".join(f"{x:.2f}" for x in comp["exact_counts"])
                 + "; remaining systematic error % " + ", ".join(f"{x:+.2f}" for x in comp["systematic_pct"]))
    corners = comp["can_unit_for_corners"]
    if corners["found"]:
        lines.append(f"tallysar size: the centred corner spread would keep its share with C'u {corners['can_unit_ff']:.1f} fF "
                     f"({corners['multiple']} Cu)")
    else:
        lines.append(f"tallysar size: {corners['note']}")
    figures = comp["share_figures"]
    lines.append("tallysar size: ripple gain error shares " + ", ".join(
               f"{key[:-4]} {figures[key]:.3f} of {comp['shares'][key]:g} %" for key in figures)
               + (f"; over their share: {', '.join(comp['shares_unmet'])}" if comp["shares_unmet"] else ""))
    noise = comp["noise"]
    lines.append(f"tallysar size: comparator noise {noise['worst']['sigma_lsb']:.3f} LSB at {noise['worst']['corner']} "
                 f"(target {noise['target_lsb']:g} LSB) with a drain load of {noise['load_fingers']} fingers a side")
    reset = comp["drain_reset"]
    lines.append(f"tallysar size: drain reset {reset['fingers']} pfets of {reset['w']:g} x {reset['l']:g} um on each "
                 f"of dp and dn: {reset['worst']['node_ff']:.0f} fF back within {reset['threshold_mv']:g} mV of vdd "
                 f"in {reset['worst']['recovery_ns']:.3f} ns at {reset['worst']['corner']}, "
                 f"{reset['needed_ns']:.3f} ns with margin and clkc fall (allowance {reset['allowance_ns']:g} ns)")
    for path in ("dac_path", "clock_path"):
        lines.append(f"tallysar size:   {path.replace('_', ' ')}: " + ", ".join(
                   f"{stage['cell']} {stage['delay_ns']:.3f} ns" for stage in budget[path]))
    for row in budget["rows"]:
        lines.append(f"tallysar size:   decision {row['decision']:2d} at {row['input']:>6}: comparator "
                     f"{row['comparator_ns']:.3f}, logic {row['logic_ns']:.3f}, settling {row['settling_ns']:.3f}, "
                     f"ends at {row['end_ns']:.3f} ns")
    lines.append(f"tallysar size: timing at {budget['corner']}: DAC settling {budget['settling_ns']:.3f} ns a step, "
                 f"margin {budget['margin_ns']:.3f} ns")
    lines.append("tallysar size: clkc low and high, ns: " + ", ".join(
               f"{name} {phase['low_ns']:.3f}/{phase['high_ns']:.3f}" for name, phase in budget["phases"].items()))
    lines.extend(switch_summary(record["switches"]))
    lines.extend(unit_summary(record["unit_cap"]))
    return lines


def unit_summary(section: dict) -> list[str]:
    """The lines of the half unit's section."""
    g, measured = section["geometry"], section["extracted"]
    lines = [f"tallysar size: half unit {section['target_ff']:.3f} fF: {'+'.join(g['stack'])} fingers "
             f"{g['width'] / 1000:g}/{g['space'] / 1000:g} um, {g['fingers']} top fingers of {g['length'] / 1000:g} um, "
             f"{section['x_um']:.3f} x {section['y_um']:.3f} um, pitch {section['pitch_um'][0]:.3f} x "
             f"{section['pitch_um'][1]:.3f} um, hand {section['hand_ff']:.3f} fF"]
    lines.append(f"tallysar size: half unit extracted {measured['extracted_ff']:.3f} fF "
                 f"({measured['error_pct']:+.2f} % of the sized value, {measured['hand_error_pct']:+.2f} % of the hand value), "
                 f"top-plate parasitic {measured['top_parasitic_ff']:.3f} fF, bottom-plate parasitic "
                 f"{measured['bottom_parasitic_ff']:.3f} fF; "
                 + ("measured on this geometry" if measured["is_this_unit"]
                    else "measured on another geometry, so these figures are not this unit's"))
    return lines


def switch_summary(section: dict) -> list[str]:
    """The lines of the switches section."""
    lines = [f"tallysar size: switches at {section['corner']}, to {section['error_lsb']:g} LSB in "
             f"{section['settling_ns']:.3f} ns, the driver taking {100 * section['driver_share']:g} %"]
    for g in section["groups"]:
        p, n, d = g["pfet"], g["nfet"], g["driver"]
        lines.append(f"tallysar size:   {g['name']:>2}: pfet {p['fingers']} x {p['finger_um']:g} um "
                     f"{p['ron_ohm']:.0f} ohm, nfet {n['fingers']} x {n['finger_um']:g} um {n['ron_ohm']:.0f} ohm, "
                     f"driver {d['fingers']} finger(s); rise {g['rise_ns']:.3f} ns, fall {g['fall_ns']:.3f} ns, "
                     f"slack {g['slack_ns']:.3f} ns")
    s = section["sampling"]
    lines.append(f"tallysar size: sampling switch {s['fingers']} x {s['w_um'] / s['fingers']:g} um bootstrapped "
                 f"with {s['bootstrap_ff']:.0f} fF: {s['ron_min_ohm']:.0f} to {s['ron_max_ohm']:.0f} ohm, "
                 f"tracks in {s['track_ns']:.2f} of {s['available_ns']:.2f} ns, estimated SNDR "
                 f"{s['estimate']['sndr_db']:.1f} dB (target {s['target_db']:g} dB)")
    v = section["vcm"]
    worst = min(v["switches"], key=lambda row: row["overdrive_v"])
    lines.append(f"tallysar size: vcm switches: least overdrive {worst['overdrive_v']:.3f} V ({worst['name']}, "
                 f"minimum {v['min_overdrive_v']:g} V), {worst['plain_overdrive_v']:.3f} V with the gate on vdd")
    return lines
