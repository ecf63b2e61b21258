# ------------------------------------------------------------------
# comparator.py    sizing of the six-pair StrongARM comparator
# ------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import asdict, replace
from pathlib import Path

from tallysar.benches.comparator import DesignError, read_design as read_bench_design
from tallysar.conversion import SAR10, SarModel
from tallysar.errors import TallysarError
from tallysar.kit import finger_cap_factor
from tallysar.sizing import pairs, reset, timing
from tallysar.sizing.measured import load as load_measured
from tallysar.sizing.search import SizingError, greatest, least
from tallysar.spec import checked_value
from tallysar.tomlfile import read_toml

CI_CORNERS = ("tt", "ss_cold", "ff_hot")
SENSITIVITY_STEP_V = 0.01
CENTRING_PASSES    = 8


# ------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------
def _table(raw: dict, key: str, where: str) -> dict:
    value = raw.get(key)
    if not isinstance(value, dict):
        raise SizingError(f"{where}: no table [{key}]")
    return value


def _value(table: dict, key: str, where: str, kind, low, high, unit=""):
    if key not in table:
        raise SizingError(f"{where}.{key}: missing")
    try:
        return checked_value(f"{where}.{key}", table[key], kind, low, high, unit)
    except TallysarError as error:
        raise SizingError(str(error)) from None


def read_design(path: str | Path) -> dict:
    """The comparator's design values, each checked, a missing one named."""
    try:
        raw = read_toml(path)
    except TallysarError as error:
        raise SizingError(str(error)) from None
    where = str(path)
    out = {"kit": raw.get("kit"), "cell": raw.get("cell")}
    for key in ("measured", "timing"):
        if not isinstance(raw.get(key), str):
            raise SizingError(f"{where}: {key}: expected a file name")
        out[key] = raw[key]

    shares = _table(raw, "shares", where)
    out["shares"] = {key: _value(shares, key, f"{where}: shares", float, 0.0, 100.0, "%")
                     for key in ("random_pct", "rounding_pct", "corner_pct", "cm_step_pct")}
    random = _table(raw, "random", where)
    out["random"] = {"samples": _value(random, "samples", f"{where}: random", int, 1, 10000),
                     "sets": _value(random, "sets", f"{where}: random", int, 10, 100000),
                     "seed": _value(random, "seed", f"{where}: random", int, 0, 2**31),
                     "percentile": _value(random, "percentile", f"{where}: random", float, 50.0, 99.9, "%")}
    unit = _table(raw, "unit", where)
    out["unit"] = {"width_um": _value(unit, "width_um", f"{where}: unit", float, 0.42, 100.0, "um"),
                   "fingers": _value(unit, "fingers", f"{where}: unit", int, 1, 64),
                   "samples": _value(unit, "samples", f"{where}: unit", int, 10, 10000),
                   "seed": _value(unit, "seed", f"{where}: unit", int, 0, 2**31),
                   "ft_min_ghz": _value(unit, "ft_min_ghz", f"{where}: unit", float, 0.0, 1000.0, "GHz")}
    search = _table(raw, "search", where)
    out["search"] = {"signal_min": _value(search, "signal_min", f"{where}: search", int, 1, 10000),
                     "signal_max": _value(search, "signal_max", f"{where}: search", int, 1, 10000),
                     "can_multiple_max": _value(search, "can_multiple_max", f"{where}: search", int, 1, 100),
                     "corner_multiple_max": _value(search, "corner_multiple_max", f"{where}: search", int, 1, 400),
                     "fraction_max": _value(search, "fraction_max", f"{where}: search", float, 0.01, 0.99)}
    if out["search"]["signal_max"] < out["search"]["signal_min"]:
        raise SizingError(f"{where}: search.signal_max is below search.signal_min")
    delay = _table(raw, "delay", where)
    out["delay"] = {key: _value(delay, key, f"{where}: delay", float, 0.01, 100.0, "ns")
                    for key in ("lsb_ns", "near_ns", "reset_ns")}
    core = _table(raw, "core", where)
    out["core"] = {"measured_units": _value(core, "measured_units", f"{where}: core", int, 1, 100000)}
    for part in ("tail", "latch_n", "latch_p", "reset"):
        table = _table(core, part, f"{where}: core")
        out["core"][part] = {"w": _value(table, "w", f"{where}: core.{part}", float, 0.42, 100.0, "um"),
                             "l": _value(table, "l", f"{where}: core.{part}", float, 0.15, 10.0, "um"),
                             "fingers": _value(table, "fingers", f"{where}: core.{part}", int, 1, 1000)}
    drain = _table(raw, "reset", where)
    out["reset"] = {"w": _value(drain, "w", f"{where}: reset", float, 0.42, 100.0, "um"),
                    "l": _value(drain, "l", f"{where}: reset", float, 0.15, 10.0, "um"),
                    "threshold_mv": _value(drain, "threshold_mv", f"{where}: reset", float, 0.01, 99.0, "mV"),
                    "margin": _value(drain, "margin", f"{where}: reset", float, 1.0, 10.0),
                    "fingers_max": _value(drain, "fingers_max", f"{where}: reset", int, 1, 1000),
                    "wiring_ff_per_unit": _value(drain, "wiring_ff_per_unit", f"{where}: reset", float,
                                                 0.0, 100.0, "fF")}
    load = _table(raw, "load", where)
    out["load"] = {"w": _value(load, "w", f"{where}: load", float, 0.42, 100.0, "um"),
                   "l": _value(load, "l", f"{where}: load", float, 0.15, 10.0, "um"),
                   "fingers_max": _value(load, "fingers_max", f"{where}: load", int, 1, 10000)}
    for part in ("logic", "buffer", "ready"):
        table = _table(raw, part, where)
        out[part] = {key: _value(table, key, f"{where}: {part}", float, 0.15 if key == "l" else 0.42, 100.0, "um")
                     for key in ("l", "wn", "wp")}
    return out


def check_shares(shares: dict, row_pct: float) -> None:
    """The four shares must fill the row exactly."""
    total = sum(shares.values())
    if abs(total - row_pct) > 1e-9:
        raise SizingError(f"comparator shares: {total:g} % in all, the row is {row_pct:g} %")


# ------------------------------------------------------------------
# Input unit
# ------------------------------------------------------------------
def inversion(gm_id: float, peak_gm_id: float) -> float:
    """Inversion coefficient from gm/ID over its weak-inversion peak (EKV form)."""
    x = gm_id / peak_gm_id
    if not 0 < x <= 1:
        raise SizingError(f"inversion level: gm/ID {gm_id:.4g} /V is above its peak {peak_gm_id:.4g} /V")
    return ((2 / x - 1) ** 2 - 1) / 4


def peak_gm_id(tables, corner: str, l: float, vds: float, vsb: float) -> float:
    table = tables.table("nfet", corner)
    grid = [float(v) for v in next(iter(table.curves.values())).vgs]
    return greatest([tables.lookup("nfet", corner, l, vds, vsb, vgs=v)["gm_id"] for v in grid],
                    what="gm/ID peak")


def unit_figure(candidate: dict) -> float:
    """Gate capacitance that a unit spends for its matching: sigma² · Cgg."""
    return candidate["sigma"] ** 2 * candidate["cgg_ff"]


def choose_unit(candidates: list[dict], ft_min_ghz: float) -> dict:
    """The candidate of least sigma² · Cgg among those with fT at least FT_MIN_GHZ.

    A ripple pair's random error falls as sigma/sqrt(n) while its gates
    load the cancellation plate as n · Cgg, so sigma² · Cgg is the plate
    load that a given random error costs.
    """
    fast = [c for c in candidates if c["ft_ghz"] >= ft_min_ghz]
    if not fast:
        raise SizingError(f"input unit: no candidate reaches fT {ft_min_ghz:g} GHz "
                          f"(greatest {max(c['ft_ghz'] for c in candidates):.3g} GHz)")
    return least(fast, key=unit_figure, what="input unit")


def unit_candidates(tables, kit: str, bias: dict, lengths: list[float], unit: dict, folder: Path,
                    spread) -> list[dict]:
    """Each swept length at the integration bias: table figures and the kit's gm spread."""
    out = []
    for l in lengths:
        row = tables.lookup("nfet", "tt", l, bias["unit"]["vds"], bias["unit"]["vsb"], vgs=bias["unit"]["vgs"])
        peak = peak_gm_id(tables, "tt", l, bias["unit"]["vds"], bias["unit"]["vsb"])
        run = spread(kit, unit["width_um"], l, unit["fingers"], bias["unit"]["vgs"], bias["unit"]["vds"], bias["unit"]["vsb"],
                     folder / f"unit_l{l:g}", samples=unit["samples"], seed=unit["seed"])
        width = unit["width_um"] * unit["fingers"] / row["w"]
        out.append({"l_um": l, "w_um": unit["width_um"], "fingers": unit["fingers"],
                    "gm_id": row["gm_id"], "peak_gm_id": peak, "inversion": inversion(row["gm_id"], peak),
                    "ft_ghz": row["ft"] / 1e9, "id_ua": 1e6 * row["id"] * width, "gm_us": 1e6 * row["gm"] * width,
                    "cgg_ff": 1e15 * row["cgg"] * width, "sigma": run.sigma,
                    "sigma_interval": [run.sigma_low, run.sigma_high], "spread_gm_us": 1e6 * run.gm,
                    "spread_cpu_s": run.cpu_s})
    for c in out:
        c["figure"] = unit_figure(c)
    return out


def sensitivity(tables, corner: str, l: float, bias: dict) -> float:
    """d ln gm / d VG at the bias, per volt, by a central difference."""
    rows = [tables.lookup("nfet", corner, l, bias["unit"]["vds"], bias["unit"]["vsb"], vgs=bias["unit"]["vgs"] + s)
            for s in (-SENSITIVITY_STEP_V, SENSITIVITY_STEP_V)]
    return (math.log(rows[1]["gm"]) - math.log(rows[0]["gm"])) / (2 * SENSITIVITY_STEP_V)


# ------------------------------------------------------------------
# Core
# ------------------------------------------------------------------
def scaled_core(core: dict, units: int) -> dict:
    """Tail, latch and reset scaled with the input array from the measured comparator.

    The tail keeps an even finger count, so that it stays its own mirror
    image on the axis.
    """
    ratio = units / core["measured_units"]
    out = {}
    for part in ("tail", "latch_n", "latch_p", "reset"):
        fingers = max(1, math.ceil(core[part]["fingers"] * ratio - 1e-9))
        if part == "tail":
            fingers += fingers % 2
        out[part] = {"w": core[part]["w"], "l": core[part]["l"], "fingers": fingers}
    return out


def clock_gate_ff(tables, core: dict, vdd: float) -> dict:
    """Gate capacitance a um of the tail nfet and the latch nodes' reset pfets, switched on, at tt."""
    out = {}
    for part, kind in (("tail", "nfet"), ("reset", "pfet")):
        row = tables.lookup(kind, "tt", core[part]["l"], 0.1, 0.0, vgs=vdd)
        out[part] = 1e15 * row["cgg"] / row["w"]
    return out


def clock_load_pf(core: dict, per_um_ff: dict, drain_reset: dict | None = None) -> float:
    """Gate load of clkc: the tail and the reset pfets of the latch and drain nodes.

    Without DRAIN_RESET the drain nodes take the latch nodes' reset. The
    drain nodes' pfets share the length of the latch nodes' ones, whose
    gate capacitance a um they take.
    """
    drain = core["reset"] if drain_reset is None else drain_reset
    if drain["l"] != core["reset"]["l"]:
        raise SizingError(f"clock load: drain reset length {drain['l']} um differs from "
                          f"the latch reset's {core['reset']['l']} um")
    tail = core["tail"]["w"] * core["tail"]["fingers"] * per_um_ff["tail"]
    reset = 2 * (core["reset"]["w"] * core["reset"]["fingers"] + drain["w"] * drain["fingers"]) * per_um_ff["reset"]
    return (tail + reset) / 1e3


def with_clock_load(plan, load_pf: float):
    """The plan with clkc's driver loaded by at least the comparator's gates."""
    stages = list(plan.clock_path)
    last = stages[-1]
    stages[-1] = replace(last, load_pf=max(last.load_pf, load_pf))
    return replace(plan, clock_path=tuple(stages))


# ------------------------------------------------------------------
# Drain-node load
# ------------------------------------------------------------------
def least_load(noise, target: float, first: int, last: int, many=None) -> tuple[int, list[dict]]:
    """Least whole count in FIRST..LAST whose NOISE(count) is at most TARGET.

    NOISE falls as the load grows. Each guess is a secant step on
    1/noise², which the load raises nearly in proportion, inside the
    bracket that the runs so far have left. MANY, when given, evaluates
    a list of counts at once; it is handed both ends of the range, and
    each guess with the count below it, which the search may need next.
    The counts chosen do not depend on it.
    """
    tried = {}

    def fill(counts):
        todo = [c for c in dict.fromkeys(counts) if c not in tried]
        if todo:
            tried.update(zip(todo, many(todo) if many else [noise(c) for c in todo]))

    fill([first, last] if many else [first])
    if tried[first] <= target:
        return first, [{"fingers": k, "noise": v} for k, v in sorted(tried.items())]
    fill([last])
    if tried[last] > target:
        raise SizingError(f"drain load: {last} fingers still leave {tried[last]:.4g} against {target:g}")
    low, high = first, last
    while high - low > 1:
        slope = (tried[high] ** -2 - tried[low] ** -2) / (high - low)
        guess = low + math.ceil((target ** -2 - tried[low] ** -2) / slope) if slope > 0 else (low + high) // 2
        guess = min(max(guess, low + 1), high - 1)
        fill([guess, guess - 1] if many else [guess])
        if tried[guess] <= target:
            high = guess
            fill([guess - 1])
            if tried[guess - 1] > target:
                low = guess - 1
        else:
            low = guess
    return high, [{"fingers": k, "noise": v} for k, v in sorted(tried.items())]


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------
def comparator_record(spec: dict, corners_list: list[dict], design_path: str | Path, parasitics: str | Path,
                      tables, bias_run, spread, noise_run, folder: Path, model: SarModel = SAR10) -> dict:
    """Every intermediate value of the comparator sizing, and the cell's parameters."""
    design = read_design(design_path)
    check_shares(design["shares"], spec["ripple"]["gain_error_pct"])
    try:
        bench = read_bench_design(parasitics)
    except DesignError as error:
        raise SizingError(str(error)) from None
    measured, measured_file = load_measured(design["measured"])
    kit = spec["kit"]

    # integration bias of the built comparator
    bias = bias_run(folder / "bias")

    # input unit
    lengths = tables.table("nfet", "tt").axis(0)
    candidates = unit_candidates(tables, kit, bias, lengths, design["unit"], folder / "unit", spread)
    unit = choose_unit(candidates, design["unit"]["ft_min_ghz"])
    built_l = measured_file["design"]["unit_l"]
    built_cgg = 1e15 * tables.lookup("nfet", "tt", built_l, bias["unit"]["vds"], bias["unit"]["vsb"], vgs=bias["unit"]["vgs"])["cgg"] \
        * measured_file["design"]["unit_w"]
    measured = replace(measured, unit_cgg_ff=built_cgg)

    # main plate and corner centring
    cancelled = [c.weight_cu for c in model.capacitors if c.cancelled]
    main = pairs.main_plate(measured, model.total_cu, bench.cp_fraction)
    missing = [c for c in CI_CORNERS if c != "tt" and c not in measured.ratios]
    if missing:
        raise SizingError(f"{design['measured']}: no corner ratios at {', '.join(missing)}")
    ratios = {c: measured.ratios[c] for c in CI_CORNERS if c != "tt"}
    centre = pairs.centring(ratios)

    def centred(signal):
        return [t * k for t, k in zip(main.targets(signal, cancelled), centre)]

    # plates and counts
    plates = {k: pairs.fit_plate(measured, bench.load_fraction, unit["cgg_ff"], k * bench.cu_ff)
              for k in range(1, design["search"]["can_multiple_max"] + 1)}
    signals = range(design["search"]["signal_min"], design["search"]["signal_max"] + 1)
    shares = design["shares"]
    least_point, tried = pairs.search(plates, signals, centred, unit["sigma"], design["random"], shares,
                                      design["search"]["fraction_max"])
    needed_ff = least_point.can_multiple * bench.cu_ff
    if bench.can_unit_ff < needed_ff * (1 - 1e-6):
        raise SizingError(f"{parasitics}: cancellation.unit_ff {bench.can_unit_ff:g} fF is below the "
                          f"{needed_ff:g} fF ({least_point.can_multiple} Cu) that the ripple pairs need")
    plate = pairs.fit_plate(measured, bench.load_fraction, unit["cgg_ff"], bench.can_unit_ff)
    built_plate = pairs.fit_plate(measured, bench.load_fraction, built_cgg, measured.can_unit_ff)
    factors, factor_files = {}, {}
    for name in CI_CORNERS:
        corner = spec_corner(corners_list, name)
        factors[name], factor_files[name] = finger_cap_factor(kit, corner["cap"], corner["res"])
    corner_factors = {c: f for c, f in factors.items() if c != "tt"}

    # At each signal count the centre is settled on the ratios that the
    # plate model predicts for the counts it gives.
    settled = {}

    def settled_targets(signal):
        targets = main.targets(signal, cancelled)
        centre, passes = pairs.settled_centre(measured, built_plate, plate, signal, targets, corner_factors,
                                              CENTRING_PASSES)
        settled[signal] = (centre, passes)
        return [t * k for t, k in zip(targets, centre)]

    point, _ = pairs.search({0: plate}, signals, settled_targets, unit["sigma"], design["random"], shares,
                            design["search"]["fraction_max"])
    centre, passes = settled[point.signal]
    predicted = pairs.predicted_ratios(measured, built_plate, plate, point.signal, point.counts, corner_factors)
    targets = main.targets(point.signal, cancelled)
    systematic = [(1 + r) * k - 1 for r, k in zip(point.residue, centre)]

    # corner shares: the predicted ratios after centring, and the model's metal part
    metal_model = [{"corner": name, "file": str(factor_files[name]),
                    **pairs.corner_shift(plate, point.signal, point.counts, targets, factors[name])}
                   for name in CI_CORNERS]
    spread = pairs.centred_spread(predicted, targets)
    worst_metal = pairs.worst_corner([{"corner": c, **v} for c, v in spread["corners"].items()],
                                     "centred corner spread")
    corner_rows = pairs.corner_errors(systematic, predicted, targets)
    for_corners = corner_requirement(measured, built_plate, bench, unit, main, cancelled, centred, signals,
                                     design, factors)

    scale = [built_plate.node(i, n) / plate.node(i, m) for i, (n, m) in
             enumerate(zip(measured.counts, point.counts))]
    gains = {name: sensitivity(tables, name, unit["l_um"], bias) for name in CI_CORNERS}
    steps = pairs.cm_step_shift({c: measured.cm_step_mv[c] for c in CI_CORNERS}, gains, scale, targets)
    worst_step = pairs.worst_corner([{"corner": c, **v} for c, v in steps.items()], "common-mode step shift")

    # core, noise and timing
    units = point.total_units * design["unit"]["fingers"]
    core = scaled_core(design["core"], units)
    params = cell_params(design, unit, point, core, drain_reset=core["reset"])
    plan = timing.read_plan(design["timing"])
    gate_ff = clock_gate_ff(tables, core, spec_corner(corners_list, "tt")["vdd"])

    # The drain-node load is sized with the core's reset on the drain
    # nodes. The drain nodes carry that load, which the core's scaled
    # reset does not count, so their reset is then sized on the node; its
    # larger junctions only add to the node and lower the noise.
    noise = noise_run(params, bias, folder / "noise", design["load"]["fingers_max"])
    params["load"]["fingers"] = noise["load_fingers"]
    delays = check_delays(design["delay"], measured_file)

    def clock_edge(fingers):
        pf = clock_load_pf(core, gate_ff, {**design["reset"], "fingers": fingers})
        stages = timing.stage_delays(timing.read_liberty(plan.liberty), with_clock_load(plan, pf).clock_path,
                                     plan.input_transition_ns)
        return stages[-1]["fall_transition_ns"]

    reset_corners = [{"name": c["name"], "vdd": c["vdd"],
                      "metal_factor": finger_cap_factor(kit, c["cap"], c["res"])[0]}
                     for c in corners_list]
    sized_reset = reset.size(tables, reset_corners, params, design["reset"], design["delay"]["reset_ns"],
                             clock_edge)
    params["drain_reset"] = {"w": sized_reset["w"], "l": sized_reset["l"], "fingers": sized_reset["fingers"]}
    clock_pf = clock_load_pf(core, gate_ff, params["drain_reset"])
    plan = with_clock_load(plan, clock_pf)
    budget = timing.budget(plan, {"delay_1lsb_ns": design["delay"]["lsb_ns"],
                                  "delay_10uv_ns": design["delay"]["near_ns"],
                                  "reset_ns": design["delay"]["reset_ns"]},
                           spec["converter"]["conversion_ns"])

    current = same_cell(measured_file.get("cell"), params)
    budget_pct = {"random_pct": point.random["share_pct"], "rounding_pct": point.rounding_pct,
                  "corner_pct": worst_metal["figure_pct"], "cm_step_pct": worst_step["figure_pct"]}
    unmet = [key for key, value in budget_pct.items() if value > shares[key]]
    return {
        "comparator": {
            "design":           str(design_path),
            "measured":         {"file": design["measured"], "run": measured.run, "is_this_cell": current,
                                 "signal": measured.signal, "counts": list(measured.counts),
                                 "can_unit_ff": measured.can_unit_ff, "unit_cgg_ff": built_cgg},
            "bias":             bias,
            "unit_candidates":  candidates,
            "unit":             unit,
            "unit_criterion":   f"least sigma^2 * Cgg with fT >= {design['unit']['ft_min_ghz']:g} GHz at tt",
            "targets":          targets,
            "main_plate":       asdict(main),
            "corner_ratios":    ratios,
            "centre":           centre,
            "centring_passes":  passes,
            "centred_spread":   spread["corners"],
            "predicted_ratios": predicted,
            "predicted_rows":   corner_rows,
            "plate":            asdict(plate),
            "can_unit_needed_ff": needed_ff,
            "can_unit_ff":      bench.can_unit_ff,
            "can_unit_for_corners": for_corners,
            "signal":           point.signal,
            "exact_counts":     point.exact,
            "counts":           point.counts,
            "systematic_pct":   [100 * e for e in systematic],
            "fractions":        point.fractions,
            "shares":           shares,
            "share_figures":    budget_pct,
            "shares_unmet":     unmet,
            "random":           point.random,
            "metal_model":      metal_model,
            "cm_step":          steps,
            "gain_sensitivity_per_v": gains,
            "search_tried":     len(tried),
            "core":             core,
            "drain_reset":      sized_reset,
            "clock_load_pf":    clock_pf,
            "noise":            noise,
            "delays_measured":  delays,
            "cell":             params,
        },
        "timing": budget,
    }


def corner_requirement(measured, built_plate, bench, unit: dict, main, cancelled: list[int], centred,
                       signals: range, design: dict, factors: dict) -> dict:
    """Least C'u multiple at which the centred corner spread also keeps inside its share.

    CENTRED gives the targets centred on the measured ratios at a signal
    count. A larger C'u changes only the metal part of each corner ratio,
    which the plate model carries from the measured comparator.
    """
    shares = design["shares"]

    def accept(point, plate):
        targets = main.targets(point.signal, cancelled)
        ratios = pairs.predicted_ratios(measured, built_plate, plate, point.signal, point.counts,
                                        {c: f for c, f in factors.items() if c != "tt"})
        spread = pairs.centred_spread(ratios, targets)["corners"]
        return max(v["figure_pct"] for v in spread.values()) <= shares["corner_pct"]

    top = design["search"]["corner_multiple_max"]
    plates = {k: pairs.fit_plate(measured, bench.load_fraction, unit["cgg_ff"], k * bench.cu_ff)
              for k in range(1, top + 1)}
    try:
        point, _ = pairs.search(plates, signals, centred, unit["sigma"], design["random"], shares,
                                design["search"]["fraction_max"], accept)
    except SizingError:
        return {"found": False, "multiple_max": top,
                "note": f"no C'u up to {top} Cu keeps the centred corner spread inside "
                        f"{shares['corner_pct']:g} %"}
    return {"found": True, "multiple": point.can_multiple, "can_unit_ff": point.can_multiple * bench.cu_ff,
            "signal": point.signal, "counts": point.counts, "random_pct": point.random["share_pct"],
            "rounding_pct": point.rounding_pct}


def spec_corner(corners: list[dict], name: str) -> dict:
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise SizingError(f"corner {name}: not among the specification's corners")


def check_delays(allowance: dict, measured_file: dict) -> dict:
    """The built comparator's delays at ss_cold must be inside the allowance."""
    try:
        built = measured_file["decision"]["ss_cold"]
    except KeyError:
        raise SizingError("measured comparator: no decision figures at ss_cold") from None
    for key, limit in (("delay_lsb_ns", allowance["lsb_ns"]), ("delay_10uv_ns", allowance["near_ns"]),
                       ("reset_ns", allowance["reset_ns"])):
        if key not in built:
            raise SizingError(f"measured comparator: no decision figure {key} at ss_cold")
        if built[key] > limit:
            raise SizingError(f"comparator delay: {key} {built[key]:.3f} ns at ss_cold is over the "
                              f"{limit:g} ns allowance")
    return dict(built)


def same_cell(built, params: dict) -> bool:
    """Whether the measured comparator is the one these parameters generate."""
    from tallysar.cells import sar10_comp

    if not isinstance(built, dict):
        return False
    try:
        return sar10_comp.schematic(built) == sar10_comp.schematic(params)
    except TallysarError:
        return False


def cell_params(design: dict, unit: dict, point: pairs.Point, core: dict, load_fingers: int = 1,
                drain_reset: dict | None = None) -> dict:
    """Parameters of the sar10_comp generator; without DRAIN_RESET the drain nodes take the core's reset."""
    return {
        "kit":     design["kit"],
        "input":   {"unit_w": unit["w_um"], "unit_l": unit["l_um"], "unit_fingers": unit["fingers"],
                    "signal": point.signal, "ripple": list(point.counts)},
        **{part: dict(core[part]) for part in ("tail", "latch_n", "latch_p", "reset")},
        "drain_reset": dict(core["reset"] if drain_reset is None else drain_reset),
        "load":    {"w": design["load"]["w"], "l": design["load"]["l"], "fingers": load_fingers},
        "logic":   dict(design["logic"]),
        "buffer":  dict(design["buffer"]),
        "ready":   dict(design["ready"]),
    }
