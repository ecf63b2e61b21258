# ------------------------------------------------------------------
# switches.py    switch and driver sizing of the main DAC
# ------------------------------------------------------------------
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from tallysar.kit import device_models, finger_cap_factor, require_kit
from tallysar.sizing.gmid import dc_control, diffusion, read_columns
from tallysar.sizing.search import SizingError, greatest, least
from tallysar.spec import checked_value
from tallysar.spicerun import SpiceError, run_ngspice
from tallysar.tomlfile import read_toml

BOLTZMANN = 1.380649e-23

# model quantities of every probe; the capacitances are those that an
# AC measurement between the terminals sees, as in the gm/ID tables
QUANTITIES = ("id", "vth", "cgg", "cgso", "cgdo", "cgbo", "capbd")


# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------
@dataclass(frozen=True)
class SwitchPlan:
    kit:            str
    corners:        tuple[str, ...]
    sizing:         str
    length_um:      float
    pass_step_v:    float
    drain_step_v:   float
    gate_levels_v:  tuple[float, ...]
    bottom:         dict
    driver:         dict
    sampling:       dict
    vcm:            dict
    ring_mhz:       tuple[float, ...]
    source:         str = ""


KEYS = {
    "sweep":    {"length_um": (0.15, 10.0), "pass_step_v": (0.001, 0.5), "drain_step_v": (1e-5, 0.01)},
    "bottom":   {"fingers_max": (1, 10000), "reference_path_ohm": (0.0, 1e4), "parasitic_fraction": (0.0, 10.0)},
    "driver":   {"nfet_finger_um": (0.42, 100.0), "pfet_finger_um": (0.42, 100.0), "fingers_max": (1, 10000),
                 "delay_share": (0.01, 0.9), "wiring_ff": (0.0, 1e4)},
    "sampling": {"finger_um": (0.42, 100.0), "fingers_max": (1, 10000), "turn_on_ns": (0.0, 1e3),
                 "gate_parasitic_ff": (0.0, 1e5), "gate_min_fraction": (0.1, 0.99),
                 "bootstrap_step_ff": (0.1, 1e4), "bootstrap_max_ff": (1.0, 1e6), "input_cycles": (1, 100000),
                 "record_samples": (8, 1000000), "sndr_target_db": (10.0, 200.0)},
    "vcm":      {"min_overdrive_v": (0.0, 1.8), "bootstrap_ff": (1.0, 1e6), "line_ff": (0.0, 1e5)},
    "ring":     {},
}
WHOLE = {"fingers_max", "input_cycles", "record_samples"}


def _table(raw, key, where) -> dict:
    table = raw.get(key)
    if not isinstance(table, dict):
        raise SizingError(f"{where}{key}: missing table")
    return table


def _values(raw, key, where, extra=()) -> dict:
    table = _table(raw, key, where)
    unknown = sorted(set(table) - set(KEYS[key]) - set(extra))
    if unknown:
        raise SizingError(f"{where}{key}.{unknown[0]}: unknown key")
    out = {}
    for name, (low, high) in KEYS[key].items():
        if name not in table:
            raise SizingError(f"{where}{key}.{name}: missing")
        out[name] = checked_value(f"{where}{key}.{name}", table[name], int if name in WHOLE else float, low, high)
    return out


def _numbers(table, key, where, low, high) -> tuple[float, ...]:
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SizingError(f"{where}{key}: expected a list of numbers, got {values!r}")
    out = tuple(checked_value(f"{where}{key}", v, float, low, high) for v in values)
    if list(out) != sorted(set(out)):
        raise SizingError(f"{where}{key}: values must rise and differ, got {values!r}")
    return out


def read_plan(path: str | Path) -> SwitchPlan:
    """The switch plan, with every key checked and named when wrong."""
    raw = read_toml(path)
    where = f"{path}: "
    unknown = sorted(set(raw) - {"kit", "corners", "sizing", *KEYS})
    if unknown:
        raise SizingError(f"{where}{unknown[0]}: unknown key")
    kit = raw.get("kit")
    require_kit(kit)
    corners = raw.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
        raise SizingError(f"{where}corners: expected a list of corner names, got {corners!r}")
    sizing = raw.get("sizing")
    if sizing not in corners:
        raise SizingError(f"{where}sizing: {sizing!r} is not one of the corners {corners}")

    sweep = _values(raw, "sweep", where, extra=("gate_levels_v",))
    vcm = _values(raw, "vcm", where, extra=("switches",))
    names = _table(raw, "vcm", where).get("switches")
    if not isinstance(names, list) or not names or not all(isinstance(n, str) and n.isidentifier() for n in names):
        raise SizingError(f"{where}vcm.switches: expected a list of switch names, got {names!r}")
    if len(set(names)) != len(names):
        raise SizingError(f"{where}vcm.switches: a name is given twice")
    ring = _table(raw, "ring", where)
    unknown = sorted(set(ring) - {"frequencies_mhz"})
    if unknown:
        raise SizingError(f"{where}ring.{unknown[0]}: unknown key")
    return SwitchPlan(
        kit=kit, corners=tuple(corners), sizing=sizing,
        length_um=sweep["length_um"], pass_step_v=sweep["pass_step_v"], drain_step_v=sweep["drain_step_v"],
        gate_levels_v=_numbers(_table(raw, "sweep", where), "gate_levels_v", f"{where}sweep.", 0.1, 3.3),
        bottom=dict(_values(raw, "bottom", where, extra=("nfet_fingers_um", "pfet_fingers_um")),
                    **{key: _numbers(_table(raw, "bottom", where), key, f"{where}bottom.", 0.42, 100.0)
                       for key in ("nfet_fingers_um", "pfet_fingers_um")}),
        driver=_values(raw, "driver", where),
        sampling=_values(raw, "sampling", where), vcm=dict(vcm, switches=tuple(names)),
        ring_mhz=_numbers(ring, "frequencies_mhz", f"{where}ring.", 1.0, 1e5), source=str(path))


# ------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Probe:
    """One kit device of the sweep, its terminals as functions of the sweep."""
    name:    str
    kind:    str
    w_um:    float
    l_um:    float
    drain:   str
    gate:    str
    source:  str
    bulk:    str


def probes(plan: SwitchPlan, vcm_device: tuple[float, float]) -> list[Probe]:
    """Every device of one corner's sweep.

    The sweep variable x runs from 0 to 1. The passed voltage is
    p = vrefn + (vrefp - vrefn)·x, and the driver drains run over
    vdd·x. On-resistance probes sit at p with a small drain step, and
    the large-signal probes have their source on the reference.
    """
    bottom, driver, sampling = plan.bottom, plan.driver, plan.sampling
    length, step = plan.length_um, plan.drain_step_v
    out = []
    for k, w in enumerate(bottom["nfet_fingers_um"]):
        out.append(Probe(f"n_w{k}", "nfet", w, length, f"p+{step:g}", "vdd", "p", "0"))
        out.append(Probe(f"n_w{k}_iv", "nfet", w, length, "p", "vdd", "vrefn", "0"))
    for k, w in enumerate(bottom["pfet_fingers_um"]):
        out.append(Probe(f"p_w{k}", "pfet", w, length, f"p-{step:g}", "0", "p", "vdd"))
        out.append(Probe(f"p_w{k}_iv", "pfet", w, length, "p", "0", "vrefp", "vdd"))
    out.append(Probe("n_driver_iv", "nfet", driver["nfet_finger_um"], length, "vdd*x", "vdd", "0", "0"))
    out.append(Probe("p_driver_iv", "pfet", driver["pfet_finger_um"], length, "vdd*x", "0", "vdd", "vdd"))
    for k, level in enumerate(plan.gate_levels_v):
        out.append(Probe(f"n_sample_{k}", "nfet", sampling["finger_um"], length, f"p+{step:g}", f"p+{level:g}",
                         "p", "0"))
    w, l = vcm_device
    out.append(Probe("n_vcm", "nfet", w, l, f"p+{step:g}", "vdd", "p", "0"))
    return out


def model_path(kit: str, probe: Probe, quantity: str) -> str:
    return f"@m.x{probe.name}.m{require_kit(kit)[probe.kind]}[{quantity}]"


def sweep_points(plan: SwitchPlan, refs: dict) -> int:
    return round((refs["vrefp"] - refs["vrefn"]) / plan.pass_step_v)


def sweep_deck(plan: SwitchPlan, corner: dict, refs: dict, output: str, devices: list[Probe]) -> str:
    """One run at one corner: every probe on one DC sweep of x."""
    kit = plan.kit
    models = sorted({require_kit(kit)[p.kind] for p in devices})
    points = sweep_points(plan, refs)
    lines = [f"switch sweep at {corner['name']}",
             f"* process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C",
             *device_models(kit, corner["process"], models),
             f".temp {corner['temp']:g}",
             "",
             "Vx x 0 0",
             f"Vdd vdd 0 {corner['vdd']:g}",
             f"Vrefp vrefp 0 {refs['vrefp']:g}",
             f"Vrefn vrefn 0 {refs['vrefn']:g}",
             f"Bp p 0 v={refs['vrefn']:g}+{refs['vrefp'] - refs['vrefn']:g}*v(x)"]
    fixed = {"0", "vdd", "vrefp", "vrefn", "p"}
    for probe in devices:
        nodes = []
        for role in ("drain", "gate", "source", "bulk"):
            value = getattr(probe, role)
            if value in fixed:
                nodes.append(value)
                continue
            node = f"{role[0]}_{probe.name}"
            expression = value.replace("vdd", "v(vdd)").replace("p", "v(p)") if value != "vdd*x" else "v(vdd)*v(x)"
            lines.append(f"B{node} {node} 0 v={expression}")
            nodes.append(node)
        lines.append(f"X{probe.name} {' '.join(nodes)} {require_kit(kit)[probe.kind]} "
                     f"w={probe.w_um:g} l={probe.l_um:g} {diffusion(probe.w_um)}")

    vectors = [model_path(kit, p, q) for p in devices for q in QUANTITIES]
    saves = [f"save {' '.join(model_path(kit, p, q) for q in QUANTITIES)}" for p in devices]
    lines += dc_control(saves, f"dc Vx 0 1 {1 / points:.9g}", output, vectors)
    return "\n".join(lines)


# ------------------------------------------------------------------
# Sweep results
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Sweep:
    corner:   dict
    refs:     dict
    passed:   numpy.ndarray
    drain:    numpy.ndarray
    values:   dict
    cpu_s:    float
    plan:     SwitchPlan

    def quantity(self, probe: str, name: str) -> numpy.ndarray:
        return self.values[probe][name]

    def gate_ff(self, probe: str, at: int) -> float:
        """Gate capacitance of one finger at one sweep point in fF."""
        v = self.values[probe]
        return 1e15 * float(v["cgg"][at] + v["cgso"][at] + v["cgdo"][at] + v["cgbo"][at])

    def junction_ff(self, probe: str, at: int) -> float:
        return 1e15 * float(abs(self.values[probe]["capbd"][at]))

    def ron(self, probe: str) -> numpy.ndarray:
        """On-resistance of one finger over the passed voltage, in ohm."""
        return self.plan.drain_step_v / numpy.abs(self.values[probe]["id"])

    def at_pass(self, probe: str, voltage: float) -> float:
        """On-resistance of one finger at one passed voltage."""
        if not self.passed[0] - 1e-9 <= voltage <= self.passed[-1] + 1e-9:
            raise SizingError(f"{probe}: {voltage:g} V is outside the sweep "
                              f"({self.passed[0]:g} to {self.passed[-1]:g} V)")
        return float(numpy.exp(numpy.interp(voltage, self.passed, numpy.log(self.ron(probe)))))


def read_sweep(plan: SwitchPlan, corner: dict, refs: dict, devices: list[Probe], text: str, source: str,
               cpu_s: float = 0.0) -> Sweep:
    """The probes' quantities over the sweep; a missing, short or garbled file fails."""
    points = sweep_points(plan, refs)
    names = [model_path(plan.kit, p, q) for p in devices for q in QUANTITIES]
    scale, data = read_columns(text, source, names, rows=points + 1)
    if abs(scale[0]) > 1e-9 or abs(scale[-1] - 1) > 1e-6:
        raise SizingError(f"{source}: the sweep does not run from 0 to 1")
    values = {p.name: {q: data[model_path(plan.kit, p, q)] for q in QUANTITIES} for p in devices}
    for p in devices:
        current = values[p.name]["id"]
        if p.name.endswith("_iv"):
            continue
        if numpy.any(current == 0):
            raise SizingError(f"{source}: {p.name} carries no current at some point of the sweep")
    passed = refs["vrefn"] + (refs["vrefp"] - refs["vrefn"]) * scale
    return Sweep(corner, refs, passed, corner["vdd"] * scale, values, cpu_s, plan)


def run_sweeps(plan: SwitchPlan, corners: dict[str, dict], refs: dict, vcm_device, runs: Path,
               jobs: int = 2) -> dict[str, Sweep]:
    """One sweep at each corner of the plan, one worker and one thread a run."""
    devices = probes(plan, vcm_device)

    def one(name):
        if name not in corners:
            raise SizingError(f"{plan.source}: corner {name} is not a corner of the specification")
        corner = corners[name]
        deck = sweep_deck(plan, corner, refs, "sweep.txt", devices)
        try:
            run = run_ngspice(deck, runs / f"switches_{name}", f"switches_{name}", ["sweep.txt"])
        except SpiceError as error:
            raise SizingError(str(error)) from None
        return name, read_sweep(plan, corner, refs, devices, run.outputs[0].read_text(),
                                str(run.outputs[0]), run.cpu_s)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, plan.corners))


# ------------------------------------------------------------------
# Settling models
# ------------------------------------------------------------------
def single_pole_taus(step_lsb: float, error_lsb: float) -> float:
    """Time constants for a single-pole step to settle to the error."""
    if not step_lsb > 0 or not error_lsb > 0:
        raise SizingError(f"settling: step {step_lsb!r} and error {error_lsb!r} LSB must be positive")
    return max(0.0, math.log(step_lsb / error_lsb))


def settling_time(node_f: float, ron_ohm: float, path_ohm: float, drop_v: numpy.ndarray, current_a: numpy.ndarray,
                  span_v: float, error_v: float) -> float:
    """Time in s for one node to come within ERROR_V of its reference.

    The node starts SPAN_V from its reference and is charged through the
    switch, whose current at each drain drop is given, in series with the
    reference path. Below the first swept drop the switch is its
    on-resistance, so the tail is a single pole.
    """
    if not error_v > 0:
        raise SizingError(f"settling: error {error_v!r} V must be positive")
    if error_v >= span_v:
        return 0.0
    order = numpy.argsort(drop_v)
    drop, current = numpy.asarray(drop_v)[order], numpy.abs(numpy.asarray(current_a))[order]
    keep = drop > 1e-9
    drop, current = drop[keep], current[keep]
    if len(drop) < 2 or numpy.any(current <= 0):
        raise SizingError("settling: the switch's drain sweep holds no usable current")
    total = drop + current * path_ohm
    if numpy.any(numpy.diff(total) <= 0):
        raise SizingError("settling: the switch's current does not rise with its drop")
    if span_v > total[-1] + 1e-9:
        raise SizingError(f"settling: the drain sweep ends at {total[-1]:g} V, short of the {span_v:g} V step")
    tail_r = ron_ohm + path_ohm
    first = total[0]
    start = max(error_v, first)
    grid = numpy.concatenate([[start], total[(total > start) & (total < span_v)], [span_v]])
    body = node_f * _segments(grid, numpy.interp(grid, total, current))
    if error_v >= first:
        return float(body)
    return float(node_f * tail_r * math.log(first / error_v) + body)


def _segments(voltage, current) -> float:
    """Integral of dV/I with I linear in V on each segment, exact for a resistor."""
    dv = numpy.diff(voltage)
    low, high = current[:-1], current[1:]
    ratio = high / low
    close = numpy.abs(ratio - 1) < 1e-9
    log_part = numpy.where(close, 1.0, numpy.log(numpy.where(close, 2.0, ratio)) / numpy.where(close, 1.0, high - low))
    return float(numpy.sum(numpy.where(close, dv / low, dv * log_part)))


def least_fingers(settles, fingers_max: int, what: str, candidates=None) -> int:
    """The least finger count among CANDIDATES for which SETTLES holds.

    Candidates default to 1 to fingers_max; the result does not depend on
    their order.
    """
    candidates = list(candidates) if candidates is not None else list(range(1, fingers_max + 1))
    passing = [n for n in candidates if settles(n)]
    if not passing:
        raise SizingError(f"{what}: no width up to {fingers_max} fingers settles in time")
    return least(passing, what=what)


# ------------------------------------------------------------------
# Linear network of one top plate
# ------------------------------------------------------------------
def ladder_matrices(branches: list[dict], top_ground_f: float):
    """Conductance and capacitance matrices of the top plate and the bottom nodes.

    Node 0 is the top plate. Each branch is a bottom node with its
    series resistance to its reference (an AC ground), its capacitance
    to the top plate and its capacitance to ground.
    """
    n = len(branches) + 1
    g = numpy.zeros((n, n))
    c = numpy.zeros((n, n))
    c[0, 0] = top_ground_f
    for k, b in enumerate(branches, 1):
        g[k, k] += 1 / b["r_ohm"]
        c[k, k] += b["c_top_f"] + b["c_ground_f"]
        c[0, 0] += b["c_top_f"]
        c[0, k] -= b["c_top_f"]
        c[k, 0] -= b["c_top_f"]
    return g, c


def ladder_transfer(branches: list[dict], top_ground_f: float, driven: int, frequencies_hz) -> numpy.ndarray:
    """Top-plate voltage over the reference voltage of branch DRIVEN, at each frequency.

    The top plate has no path to ground at DC, so every frequency must be
    above zero.
    """
    g, c = ladder_matrices(branches, top_ground_f)
    source = numpy.zeros(len(g), dtype=complex)
    source[driven + 1] = 1 / branches[driven]["r_ohm"]
    out = []
    for f in frequencies_hz:
        if not f > 0:
            raise SizingError(f"transfer: {f!r} Hz is not above zero, where the floating top plate has no value")
        out.append(numpy.linalg.solve(g + 2j * math.pi * f * c, source)[0])
    return numpy.array(out)


def ladder_step(branches: list[dict], top_ground_f: float, driven: int, times_s) -> numpy.ndarray:
    """Top-plate response to a unit step of branch DRIVEN's reference, over time.

    C dv/dt = -G v + s u. The top plate has no conductance, so one mode
    has a zero rate and holds the charge that the step shares.
    """
    g, c = ladder_matrices(branches, top_ground_f)
    source = numpy.zeros(len(g))
    source[driven + 1] = 1 / branches[driven]["r_ohm"]
    rates, vectors = numpy.linalg.eig(-numpy.linalg.solve(c, g))
    projected = numpy.linalg.solve(vectors, numpy.linalg.solve(c, source))
    out = []
    for t in times_s:
        still = numpy.abs(rates) < 1e-12 * numpy.max(numpy.abs(rates))
        weights = numpy.where(still, t, numpy.expm1(rates * t) / numpy.where(still, 1, rates))
        out.append(float(numpy.real(vectors @ (weights * projected))[0]))
    return numpy.array(out)


# ------------------------------------------------------------------
# Record inputs
# ------------------------------------------------------------------
def record_part(record: dict, section: str, keys: tuple[str, ...]) -> dict:
    """One section of the sizing record with the keys that the switch sizing reads."""
    part = record.get(section) if isinstance(record, dict) else None
    if not isinstance(part, dict):
        raise SizingError(f"sizing record: no {section} section, which the switch sizing needs")
    for key in keys:
        value = part.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"sizing record: {section}.{key} is missing or not a positive number")
    return part


def corner_factor(kit: str, corner: dict) -> float:
    """The kit's metal-finger factor at the corner's cap setting."""
    return finger_cap_factor(kit, corner.get("cap"), corner.get("res"))[0]


@dataclass(frozen=True)
class Array:
    """One side's array at one corner, in F."""
    units:     int
    cp_units:  float
    cu_f:      float
    factor:    float

    @property
    def top_f(self) -> float:
        return (self.units + self.cp_units) * self.cu_f * self.factor

    def half_f(self, weight_cu: int) -> float:
        return weight_cu / 2 * self.cu_f * self.factor

    def series_f(self, weight_cu: int) -> float:
        half = self.half_f(weight_cu)
        return half * (self.top_f - half) / self.top_f

    def error_v(self, weight_cu: int, span_v: float, error_lsb: float) -> float:
        """Bottom-node error of one half that moves the comparator input by ERROR_LSB."""
        lsb_v = span_v / self.units
        return error_lsb * lsb_v * (self.units + self.cp_units) / (weight_cu / 2)


# ------------------------------------------------------------------
# Bottom-plate switches
# ------------------------------------------------------------------
DIRECTIONS = {
    # device, probe families, reference the half ends on
    "rise": ("pfet", "p", "vrefp"),
    "fall": ("nfet", "n", "vrefn"),
}


def candidates(plan: SwitchPlan, kind: str) -> list[dict]:
    """Every width tried for one device: whole fingers of each finger width."""
    widths = plan.bottom["nfet_fingers_um" if kind == "nfet" else "pfet_fingers_um"]
    return [{"probe": f"w{k}", "finger_um": w, "fingers": n}
            for k, w in enumerate(widths) for n in range(1, plan.bottom["fingers_max"] + 1)]


def least_width(options: list[dict], settles, what: str) -> dict:
    """The narrowest option that settles, whatever the order of OPTIONS."""
    passing = [o for o in options if settles(o)]
    if not passing:
        widest = greatest(options, key=lambda o: o["finger_um"] * o["fingers"], what=what)
        raise SizingError(f"{what}: no width up to {widest['finger_um'] * widest['fingers']:g} um settles in time")
    return least(passing, key=lambda o: (o["finger_um"] * o["fingers"], o["fingers"]), what=what)


def node_f(array: Array, weight_cu: int, fraction: float, junction_f: float) -> float:
    return array.series_f(weight_cu) + fraction * array.half_f(weight_cu) + junction_f


def switch_time(sweep: Sweep, direction: str, option: dict, array: Array, weight_cu: int, error_lsb: float,
                other_junction_f: float = 0.0) -> dict:
    """Large-signal settling of one half through one switch option."""
    kind, family, reference = DIRECTIONS[direction]
    refs, plan = sweep.refs, sweep.plan
    probe = f"{family}_{option['probe']}"
    fingers = option["fingers"]
    span = refs["vrefp"] - refs["vrefn"]
    end = 0 if reference == "vrefn" else -1
    junction = fingers * sweep.junction_ff(probe, end) * 1e-15 + other_junction_f
    node = node_f(array, weight_cu, plan.bottom["parasitic_fraction"], junction)
    ron = sweep.at_pass(probe, refs[reference]) / fingers
    drop = sweep.passed - refs["vrefn"] if reference == "vrefn" else refs["vrefp"] - sweep.passed
    current = fingers * sweep.quantity(f"{probe}_iv", "id")
    error = array.error_v(weight_cu, span, error_lsb / 2)
    path = plan.bottom["reference_path_ohm"]
    t = settling_time(node, ron, path, drop, current, span, error)
    return {"time_s": t, "node_f": node, "ron_ohm": ron, "error_v": error,
            "single_pole_s": (ron + path) * node * single_pole_taus(span, error)}


def driver_time(sweep: Sweep, fingers: int, load_f: float, input_transition_ns: float) -> dict:
    """Driver output from its input's middle to within 10 % of its rail, both edges."""
    vdd = sweep.corner["vdd"]
    out = {}
    for edge, probe, drop in (("fall", "n_driver_iv", sweep.drain), ("rise", "p_driver_iv", vdd - sweep.drain)):
        junction = fingers * max(sweep.junction_ff("n_driver_iv", 0), sweep.junction_ff("p_driver_iv", -1)) * 1e-15
        node = load_f + 2 * junction
        current = fingers * sweep.quantity(probe, "id")
        out[edge] = 0.5 * input_transition_ns * 1e-9 + settling_time(node, 1.0, 0.0, drop, current, vdd, 0.1 * vdd)
    return out


def driver_input_f(sweep: Sweep, fingers: int) -> float:
    return 1e-15 * fingers * (max(sweep.gate_ff("n_driver_iv", k) for k in range(len(sweep.drain)))
                              + max(sweep.gate_ff("p_driver_iv", k) for k in range(len(sweep.drain))))


def size_group(sweep: Sweep, array: Array, capacitor, settling_ns: float, error_lsb: float,
               input_transition_ns: float) -> dict:
    """Both switches and the driver of one group's halves."""
    plan = sweep.plan
    available = settling_ns * 1e-9 * (1 - plan.driver["delay_share"])
    chosen, figures = {}, {}
    for direction, (kind, family, _) in DIRECTIONS.items():
        what = f"{capacitor.name} {kind}"

        def settles(option, direction=direction):
            return switch_time(sweep, direction, option, array, capacitor.weight_cu, error_lsb)["time_s"] <= available

        chosen[kind] = least_width(candidates(plan, kind), settles, what)

    # each switch's node also carries the other device's junction
    for direction, (kind, family, reference) in DIRECTIONS.items():
        other = "pfet" if kind == "nfet" else "nfet"
        option = chosen[other]
        probe = f"{'p' if other == 'pfet' else 'n'}_{option['probe']}"
        end = -1 if other == "pfet" else 0
        figures[kind] = switch_time(sweep, direction, chosen[kind], array, capacitor.weight_cu, error_lsb,
                                    option["fingers"] * sweep.junction_ff(probe, end) * 1e-15)

    # driver of the tied gates
    gate_f = 1e-15 * (chosen["pfet"]["fingers"] * sweep.gate_ff(f"p_{chosen['pfet']['probe']}", -1)
                      + chosen["nfet"]["fingers"] * sweep.gate_ff(f"n_{chosen['nfet']['probe']}", 0))
    load = gate_f + plan.driver["wiring_ff"] * 1e-15
    share = settling_ns * 1e-9 * plan.driver["delay_share"]

    def driven(fingers):
        return max(driver_time(sweep, fingers, load, input_transition_ns).values()) <= share

    drive = least_fingers(driven, plan.driver["fingers_max"], f"{capacitor.name} driver")
    edges = driver_time(sweep, drive, load, input_transition_ns)

    # a rising half turns on the pfet, so its driver output falls
    totals = {"rise": edges["fall"] + figures["pfet"]["time_s"], "fall": edges["rise"] + figures["nfet"]["time_s"]}
    devices = {kind: {"probe": chosen[kind]["probe"], "finger_um": chosen[kind]["finger_um"],
                      "fingers": chosen[kind]["fingers"],
                      "w_um": chosen[kind]["finger_um"] * chosen[kind]["fingers"], "l_um": plan.length_um,
                      "ron_ohm": figures[kind]["ron_ohm"], "node_ff": 1e15 * figures[kind]["node_f"],
                      "tau_ns": 1e9 * (figures[kind]["ron_ohm"] + plan.bottom["reference_path_ohm"])
                      * figures[kind]["node_f"],
                      "error_mv": 1e3 * figures[kind]["error_v"],
                      "settle_ns": 1e9 * figures[kind]["time_s"],
                      "single_pole_ns": 1e9 * figures[kind]["single_pole_s"]}
               for kind in ("pfet", "nfet")}
    return {
        "name":          capacitor.name,
        "weight_cu":     capacitor.weight_cu,
        "half_ff":       1e15 * array.half_f(capacitor.weight_cu),
        "series_ff":     1e15 * array.series_f(capacitor.weight_cu),
        "pfet":          devices["pfet"],
        "nfet":          devices["nfet"],
        "driver":        {"fingers": drive, "nfet_w_um": drive * plan.driver["nfet_finger_um"],
                          "pfet_w_um": drive * plan.driver["pfet_finger_um"], "load_ff": 1e15 * load,
                          "input_ff": 1e15 * driver_input_f(sweep, drive),
                          "rise_ns": 1e9 * edges["rise"], "fall_ns": 1e9 * edges["fall"]},
        "rise_ns":       1e9 * totals["rise"],
        "fall_ns":       1e9 * totals["fall"],
        "slack_ns":      settling_ns - 1e9 * max(totals.values()),
    }


def branches(groups: list[dict], sweep: Sweep, array: Array, model) -> tuple[list[dict], float, dict]:
    """Every half of one side as a ladder branch, in its reset state, at the sweep's corner.

    The upper half of each group sits on vrefp through its pfet, the lower
    on vrefn through its nfet. T and Cp go to ground.
    """
    plan, refs = sweep.plan, sweep.refs
    path = plan.bottom["reference_path_ohm"]
    out, index = [], {}
    for group in groups:
        for half, kind, family, reference in (("upper", "pfet", "p", "vrefp"), ("lower", "nfet", "n", "vrefn")):
            device = group[kind]
            probe = f"{family}_{device['probe']}"
            ron = sweep.at_pass(probe, refs[reference]) / device["fingers"]
            index[(group["name"], half)] = len(out)
            out.append({"r_ohm": ron + path, "c_top_f": array.half_f(group["weight_cu"]),
                        "c_ground_f": plan.bottom["parasitic_fraction"] * array.half_f(group["weight_cu"])})
    fixed_units = sum(c.weight_cu for c in model.capacitors if not c.switched) + array.cp_units
    return out, fixed_units * array.cu_f * array.factor, index


def ladder_check(groups, sweep, array, model, settling_ns, error_lsb) -> list[dict]:
    """Top-plate settling of each group's two moves in the whole linear network.

    A rising move puts the lower half on vrefp through its pfet, a falling
    move the upper half on vrefn through its nfet; every other half stays
    on its reference through its own on-switch.
    """
    rows = []
    network, ground, index = branches(groups, sweep, array, model)
    span = sweep.refs["vrefp"] - sweep.refs["vrefn"]
    path = sweep.plan.bottom["reference_path_ohm"]
    times = numpy.linspace(0, 3 * settling_ns * 1e-9, 1201)
    for group in groups:
        row = {"name": group["name"]}
        for move, half, kind, reference in (("rise", "lower", "pfet", "vrefp"), ("fall", "upper", "nfet", "vrefn")):
            driven = index[(group["name"], half)]
            device = group[kind]
            moved = [dict(b) for b in network]
            ron = sweep.at_pass(f"{kind[0]}_{device['probe']}", sweep.refs[reference]) / device["fingers"]
            moved[driven]["r_ohm"] = ron + path
            response = ladder_step(moved, ground, driven, times)
            final = response[-1]
            allowed = array.error_v(group["weight_cu"], span, error_lsb / 2) / span * final
            late = numpy.nonzero(numpy.abs(response - final) > allowed)[0]
            if len(late) and late[-1] + 1 >= len(times):
                raise SizingError(f"{group['name']}: the linear network does not settle within "
                                  f"{3 * settling_ns:g} ns")
            t = times[late[-1] + 1] if len(late) else 0.0
            tau = moved[driven]["r_ohm"] * (array.series_f(group["weight_cu"]) + moved[driven]["c_ground_f"])
            row[f"{move}_ladder_ns"] = float(1e9 * t)
            row[f"{move}_single_pole_ns"] = float(1e9 * tau * single_pole_taus(span, allowed / final * span))
        rows.append(row)
    return rows


# ------------------------------------------------------------------
# Paths that the cancellation cells match
# ------------------------------------------------------------------
def cancellation_match(groups, sweeps: dict[str, Sweep], arrays: dict[str, Array], model,
                       frequencies_mhz) -> list[dict]:
    """Time constant and normalised transfer of B4 to B8's halves at each corner."""
    out = []
    cancelled = [c.name for c in model.capacitors if c.cancelled]
    for group in [g for g in groups if g["name"] in cancelled]:
        row = {"name": group["name"], "corners": {}}
        for name, sweep in sweeps.items():
            network, ground, index = branches(groups, sweep, arrays[name], model)
            halves = {}
            for half in ("upper", "lower"):
                driven = index[(group["name"], half)]
                low = ladder_transfer(network, ground, driven, [1.0])[0]
                high = ladder_transfer(network, ground, driven, [1e6 * f for f in frequencies_mhz])
                branch = network[driven]
                halves[half] = {
                    "reference": "vrefp" if half == "upper" else "vrefn",
                    "tau_ns": 1e9 * branch["r_ohm"] * (arrays[name].series_f(group["weight_cu"]) + branch["c_ground_f"]),
                    "dc_transfer": float(abs(low)),
                    "transfer": [{"mhz": f, "magnitude": float(abs(h / low)),
                                  "phase_deg": float(numpy.degrees(numpy.angle(h / low)))}
                                 for f, h in zip(frequencies_mhz, high)],
                }
            row["corners"][name] = halves
        out.append(row)
    return out


# ------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------
def bootstrap_gate(cb_f: float, parasitic_f: float, channel_f: float, vdd: float, passed) -> numpy.ndarray:
    """Gate-source voltage of a bootstrapped switch, by charge sharing.

    The capacitor is charged to vdd, then put between the input and the
    gate, whose node also holds a parasitic to ground and the channel,
    which follows the input.
    """
    passed = numpy.asarray(passed, dtype=float)
    return (cb_f * vdd - parasitic_f * passed) / (cb_f + parasitic_f + channel_f)


def least_bootstrap(parasitic_f: float, channel_f: float, vdd: float, v_high: float, fraction: float,
                    step_f: float, largest_f: float) -> float:
    """The least bootstrap capacitor, in whole steps, that keeps the gate drive at the top of the range."""
    needed = (fraction * vdd * (parasitic_f + channel_f) + parasitic_f * v_high) / (vdd * (1 - fraction))
    cb = math.ceil(round(needed / step_f, 9)) * step_f
    if cb > largest_f:
        raise SizingError(f"sampling switch: the bootstrap needs {1e15 * cb:.1f} fF, more than "
                          f"{1e15 * largest_f:.1f} fF")
    return cb


def sampling_ron(sweep: Sweep, vgs: numpy.ndarray) -> numpy.ndarray:
    """On-resistance of one sampling finger at each passed voltage and its gate drive."""
    levels = numpy.array(sweep.plan.gate_levels_v)
    if numpy.min(vgs) < levels[0] or numpy.max(vgs) > levels[-1]:
        raise SizingError(f"sampling switch: gate drive {numpy.min(vgs):.3f} to {numpy.max(vgs):.3f} V is "
                          f"outside the swept levels {levels[0]:g} to {levels[-1]:g} V")
    table = numpy.log(numpy.array([sweep.ron(f"n_sample_{k}") for k in range(len(levels))]))
    return numpy.array([math.exp(numpy.interp(g, levels, table[:, j])) for j, g in enumerate(vgs)])


def tracking_lag(passed, ron_ohm, overdrive_v, top_f, vcm, half_v, omega, phases) -> numpy.ndarray:
    """Lag of the plate behind the input at the given input phases, in periodic steady state.

    The switch is in triode with its gate lifted from the input terminal,
    so the current from input to plate is (e/R)·(1 + e/(2·Vov)) for a lag
    e, with R and Vov at the input's voltage. The plate is integrated
    over three input periods and read in the last.
    """
    from scipy.integrate import solve_ivp

    low = vcm - abs(half_v)
    if numpy.any(numpy.interp([low, vcm + abs(half_v)], passed, overdrive_v) <= 0):
        raise SizingError("sampled SNDR: the switch is not on over the whole input range")

    def slope(t, plate):
        v = vcm + half_v * math.sin(omega * t)
        lag = v - plate[0]
        r = float(numpy.interp(v, passed, ron_ohm))
        vov = float(numpy.interp(v, passed, overdrive_v))
        return [lag / r * (1 + lag / (2 * vov)) / top_f]

    period = 2 * math.pi / omega
    phases = numpy.asarray(phases, dtype=float)
    order = numpy.argsort(phases)
    times = 2 * period + phases[order] / omega
    start = vcm - float(numpy.interp(vcm, passed, ron_ohm)) * top_f * half_v * omega
    solution = solve_ivp(slope, (0.0, 3 * period), [start], method="LSODA", t_eval=times,
                         rtol=1e-11, atol=1e-13)
    if not solution.success:
        raise SizingError(f"sampled SNDR: the tracking integration failed ({solution.message})")
    lag = numpy.empty(len(phases))
    lag[order] = vcm + half_v * numpy.sin(omega * times) - solution.y[0]
    return lag


def sampled_sndr(passed, ron_ohm, vth_v, vgs_v, channel_f, top_f, vcm, amplitude_v, fs_hz, cycles, samples,
                 temperature_c) -> dict:
    """SNDR of the held differential samples, from the tracking lag and the channel charge.

    Each side holds the input less its lag, less half the channel charge
    Cch·(Vgs - Vth) spread on the plate when the switch opens. kT/C of
    both sides is added as noise.
    """
    if math.gcd(cycles, samples) != 1 or not 0 < cycles < samples / 2:
        raise SizingError(f"sampled SNDR: {cycles} cycles in {samples} samples is not a coherent record")
    omega = 2 * math.pi * cycles / samples * fs_hz
    phase = (omega * numpy.arange(samples) / fs_hz) % (2 * math.pi)
    half = amplitude_v / 2
    overdrive = numpy.asarray(vgs_v) - numpy.asarray(vth_v)

    def held(sign):
        v = vcm + sign * half * numpy.sin(phase)
        at = tracking_lag(passed, ron_ohm, overdrive, top_f, vcm, sign * half, omega, phase)
        charge = channel_f * numpy.interp(v, passed, overdrive)
        return v - at - charge / (2 * top_f)

    record = held(1) - held(-1)
    spectrum = numpy.abs(numpy.fft.rfft(record)) ** 2 / samples ** 2
    power = 2 * spectrum
    power[0] = 0
    if samples % 2 == 0:
        power[-1] = spectrum[-1]
    signal = power[cycles]
    distortion = float(numpy.sum(power) - signal)
    ktc = 2 * BOLTZMANN * (temperature_c + 273.15) / top_f
    return {"input_mhz": 1e-6 * omega / (2 * math.pi), "signal_v2": float(signal), "distortion_v2": distortion,
            "ktc_v2": ktc, "sndr_db": 10 * math.log10(signal / (distortion + ktc)),
            "sdr_db": 10 * math.log10(signal / distortion) if distortion > 0 else math.inf}


def third_harmonic_db(passed, ron_ohm, overdrive_v, vcm, amplitude_v, top_f, input_hz) -> dict:
    """Closed form of the differential third harmonic of the tracking lag.

    With R = r0 + r1·u + r2·u² and Vov = o0 + o1·u fitted over one side's
    range (u = v - vcm, a = A/2), two terms reach the third harmonic in
    quadrature: the curvature of R, |r2|·A²·C·w/16, and the triode's
    dependence on the lag, r0²·(2·r1/r0 - o1/o0)·a²·C²·w²/(8·o0).
    """
    half = amplitude_v / 2
    keep = (passed >= vcm - half - 1e-9) & (passed <= vcm + half + 1e-9)
    r2, r1, r0 = numpy.polyfit(passed[keep] - vcm, ron_ohm[keep], 2)
    o1, o0 = numpy.polyfit(passed[keep] - vcm, numpy.asarray(overdrive_v)[keep], 1)
    omega = 2 * math.pi * input_hz
    curvature = abs(r2) * amplitude_v ** 2 * top_f * omega / 16
    triode = abs(r0 ** 2 * (2 * r1 / r0 - o1 / o0) * half ** 2 * (top_f * omega) ** 2 / (8 * o0))
    hd3 = math.hypot(curvature, triode)
    return {"r0_ohm": float(r0), "r1_ohm_v": float(r1), "r2_ohm_v2": float(r2), "o0_v": float(o0),
            "o1_v_v": float(o1), "curvature_db": 20 * math.log10(curvature) if curvature > 0 else -math.inf,
            "triode_db": 20 * math.log10(triode) if triode > 0 else -math.inf,
            "hd3_db": 20 * math.log10(hd3) if hd3 > 0 else -math.inf}


def size_sampling(sweep: Sweep, array: Array, spec: dict, model, error_lsb: float) -> dict:
    """Least bootstrapped switch that tracks in time and meets the SNDR target."""
    plan, refs = sweep.plan, sweep.refs
    sampling = plan.sampling
    vdd, vcm = sweep.corner["vdd"], refs["vcm"]
    lsb = (refs["vrefp"] - refs["vrefn"]) / model.total_cu
    codes = model.code_max + 1
    amplitude = codes / 2 * lsb
    step_lsb = codes
    v_high = vcm + amplitude / 2
    mid = int(numpy.argmin(numpy.abs(sweep.passed - vcm)))
    levels = list(plan.gate_levels_v)
    top_level = len(levels) - 1
    channel_finger = 1e-15 * sweep.gate_ff(f"n_sample_{top_level}", mid)
    vth = sweep.quantity(f"n_sample_{top_level}", "vth")
    parasitic = sampling["gate_parasitic_ff"] * 1e-15
    available = (spec["converter"]["tracking_ns"] - sampling["turn_on_ns"]) * 1e-9
    fs = spec["converter"]["sample_rate_hz"]
    keep = (sweep.passed >= vcm - amplitude / 2 - sweep.plan.pass_step_v) & \
           (sweep.passed <= vcm + amplitude / 2 + sweep.plan.pass_step_v)

    def figures(fingers):
        channel = fingers * channel_finger
        cb = least_bootstrap(parasitic, channel, vdd, v_high, sampling["gate_min_fraction"],
                             sampling["bootstrap_step_ff"] * 1e-15, sampling["bootstrap_max_ff"] * 1e-15)
        vgs = bootstrap_gate(cb, parasitic, channel, vdd, sweep.passed)
        ron = numpy.full(len(sweep.passed), numpy.nan)
        ron[keep] = sampling_ron(sweep, vgs[keep]) / fingers
        ranged = ron[keep]
        tau = float(numpy.nanmax(ranged)) * array.top_f
        sndr = sampled_sndr(sweep.passed[keep], ranged, vth[keep], vgs[keep], channel, array.top_f, vcm, amplitude,
                            fs, sampling["input_cycles"], sampling["record_samples"], sweep.corner["temp"])
        return {"fingers": fingers, "w_um": fingers * sampling["finger_um"], "l_um": plan.length_um,
                "bootstrap_ff": 1e15 * cb, "channel_ff": 1e15 * channel,
                "vgs_low_v": float(numpy.max(vgs[keep])), "vgs_high_v": float(numpy.min(vgs[keep])),
                "ron_min_ohm": float(numpy.min(ranged)), "ron_max_ohm": float(numpy.max(ranged)),
                "ron_mid_ohm": float(numpy.interp(vcm, sweep.passed[keep], ranged)),
                "tau_ns": 1e9 * tau, "track_ns": 1e9 * tau * single_pole_taus(step_lsb, error_lsb),
                "available_ns": 1e9 * available,
                "injection_mv": 1e3 * channel * float(numpy.interp(vcm, sweep.passed, vgs - vth)) / (2 * array.top_f),
                "estimate": sndr,
                "lag_only_sdr_db": sampled_sndr(sweep.passed[keep], ranged, vth[keep], vgs[keep], 0.0, array.top_f,
                                                vcm, amplitude, fs, sampling["input_cycles"],
                                                sampling["record_samples"], sweep.corner["temp"])["sdr_db"],
                "closed_form": third_harmonic_db(sweep.passed[keep], ranged, vgs[keep] - vth[keep], vcm, amplitude,
                                                 array.top_f,
                                                 1e6 * sndr["input_mhz"]),
                "ron_table": [{"v": float(v), "vgs": float(g), "ohm": float(r)}
                              for v, g, r in zip(sweep.passed[keep], vgs[keep], ranged)]}

    def meets(fingers):
        try:
            f = figures(fingers)
        except SizingError:
            return False
        return f["track_ns"] <= f["available_ns"] and f["estimate"]["sndr_db"] >= sampling["sndr_target_db"]

    # a wider switch only tracks faster and lags less, so the search stops at the first that meets
    fingers = next((n for n in range(1, sampling["fingers_max"] + 1) if meets(n)), None)
    if fingers is None:
        raise SizingError(f"sampling switch: no width up to {sampling['fingers_max']} fingers tracks in time "
                          f"with an estimated SNDR of {sampling['sndr_target_db']:g} dB")
    out = figures(fingers)
    out.update({"amplitude_v": amplitude, "step_lsb": step_lsb, "top_ff": 1e15 * array.top_f,
                "gate_parasitic_ff": sampling["gate_parasitic_ff"], "target_db": sampling["sndr_target_db"]})
    return out


# ------------------------------------------------------------------
# vcm switches
# ------------------------------------------------------------------
def check_overdrive(switches: list[dict], minimum_v: float, corner: str) -> None:
    """Every vcm switch must have at least the minimum overdrive; the first short one is named."""
    for switch in switches:
        if not switch["overdrive_v"] >= minimum_v:
            raise SizingError(f"vcm switch {switch['name']}: overdrive {switch['overdrive_v']:.3f} V at {corner} "
                              f"is under the minimum {minimum_v:g} V")


def vcm_switches(sweep: Sweep, plan: SwitchPlan, device: tuple[float, float], can_unit_ff: float,
                 load_fraction: float) -> dict:
    """Gate drive, overdrive and opening charge of every vcm switch at the sweep's corner."""
    vcm = sweep.refs["vcm"]
    vdd = sweep.corner["vdd"]
    w, l = device
    mid = int(numpy.argmin(numpy.abs(sweep.passed - vcm)))
    top_level = len(plan.gate_levels_v) - 1
    area_ff = sweep.gate_ff(f"n_sample_{top_level}", mid) / (plan.sampling["finger_um"] * plan.length_um)
    channel = 1e-15 * area_ff * w * l
    count = len(plan.vcm["switches"])
    cb, line = plan.vcm["bootstrap_ff"] * 1e-15, plan.vcm["line_ff"] * 1e-15
    vgs = float(bootstrap_gate(cb, line, count * channel, vdd, vcm))
    vth = float(numpy.interp(vcm, sweep.passed, sweep.quantity("n_vcm", "vth")))
    overdrive = vgs - vth
    rows = []
    for name in plan.vcm["switches"]:
        if not (len(name) == 6 and name[:5] in ("can_p", "can_n") and name[5].isdigit()):
            raise SizingError(f"vcm switch {name}: no plate known (expected can_p0 to can_n9)")
        cell = int(name[5])
        plate_f = 2 * 2 ** cell * can_unit_ff * 1e-15 * (1 + load_fraction)
        charge = channel * max(overdrive, 0.0) / 2
        rows.append({"name": name, "w_um": w, "l_um": l, "gate_v": vcm + vgs, "vgs_v": vgs, "vth_v": vth,
                     "overdrive_v": overdrive, "plain_overdrive_v": vdd - vcm - vth,
                     "charge_fc": 1e15 * charge, "plate_ff": 1e15 * plate_f, "step_mv": 1e3 * charge / plate_f})
    return {"bootstrap_ff": plan.vcm["bootstrap_ff"], "line_ff": plan.vcm["line_ff"],
            "min_overdrive_v": plan.vcm["min_overdrive_v"], "channel_ff": 1e15 * channel, "switches": rows}


def check_driver_budget(groups: list[dict], budget_ff: float) -> None:
    """The widest driver's input must not exceed the load that the timing budget gives its buffer."""
    widest = greatest(groups, key=lambda g: g["driver"]["input_ff"], what="driver input")
    if widest["driver"]["input_ff"] > budget_ff:
        raise SizingError(f"{widest['name']} driver: input {widest['driver']['input_ff']:.2f} fF is more than the "
                          f"{budget_ff:g} fF that the timing budget gives the logic's buffer")


# ------------------------------------------------------------------
# Section of the record
# ------------------------------------------------------------------
def references(spec: dict) -> dict:
    refs = spec["references"]
    return {"vrefp": refs["vrefp_v"], "vrefn": refs["vrefn_v"], "vcm": refs["vcm_v"]}


def spec_sweeps(spec: dict, plan: SwitchPlan, corners: dict[str, dict], parasitics: dict, runs: Path,
                jobs: int = 2) -> dict[str, Sweep]:
    """The plan's sweeps for a specification, which need nothing of the record."""
    vcm_device = (parasitics["top_switch_w"], parasitics["top_switch_l"])
    return run_sweeps(plan, corners, references(spec), vcm_device, runs, jobs)


def switch_record(record: dict, spec: dict, model, plan: SwitchPlan, corners: dict[str, dict], parasitics: dict,
                  runs: Path, jobs: int = 2, sweeps: dict[str, Sweep] | None = None) -> dict:
    """The switches section, from the record's timing and capacitors and the plan's sweeps."""
    timing = record_part(record, "timing", ("settling_ns",))
    capacitors = record_part(record, "capacitors", ("cu_ff",))
    dac_path = timing.get("dac_path")
    if not isinstance(dac_path, list) or not dac_path or not isinstance(dac_path[-1], dict) \
            or "load_pf" not in dac_path[-1] or "output_transition_ns" not in dac_path[-1]:
        raise SizingError("sizing record: timing.dac_path holds no driver stage with its load and transition")
    refs = references(spec)
    error_lsb = spec["settling"]["error_lsb"]
    settling_ns = timing["settling_ns"]
    cp_units = parasitics["cp_fraction"] * model.total_cu
    vcm_device = (parasitics["top_switch_w"], parasitics["top_switch_l"])

    if sweeps is None:
        sweeps = spec_sweeps(spec, plan, corners, parasitics, runs, jobs)
    arrays = {name: Array(model.total_cu, cp_units, capacitors["cu_ff"] * 1e-15, corner_factor(plan.kit, corners[name]))
              for name in plan.corners}
    sizing, array = sweeps[plan.sizing], arrays[plan.sizing]

    transition = dac_path[-1]["output_transition_ns"]
    groups = [size_group(sizing, array, c, settling_ns, error_lsb, transition)
              for c in model.capacitors if c.switched]
    budget_ff = 1e3 * dac_path[-1]["load_pf"]
    check_driver_budget(groups, budget_ff)

    vcm = vcm_switches(sizing, plan, vcm_device, parasitics["can_unit_ff"], parasitics["load_fraction"])
    check_overdrive(vcm["switches"], plan.vcm["min_overdrive_v"], plan.sizing)

    return {
        "plan":              plan.source,
        "corner":            plan.sizing,
        "references":        refs,
        "sample_rate_hz":    spec["converter"]["sample_rate_hz"],
        "tracking_ns":       spec["converter"]["tracking_ns"],
        "settling_ns":       settling_ns,
        "error_lsb":         error_lsb,
        "driver_share":      plan.driver["delay_share"],
        "reference_path_ohm": plan.bottom["reference_path_ohm"],
        "parasitic_fraction": plan.bottom["parasitic_fraction"],
        "metal_factor":      {name: a.factor for name, a in arrays.items()},
        "top_ff":            {name: 1e15 * a.top_f for name, a in arrays.items()},
        "model":             "each half as one node (its series capacitance to the top plate, its parasitic "
                             "and the junctions) charged through the swept large-signal current of its "
                             "switch and the reference path, the rest of the plate held; the reference is ideal",
        "sweeps":            {name: {"cpu_s": round(s.cpu_s, 3),
                                     "nfet_vrefn_ohm_um": {f"{w:g}": s.at_pass(f"n_w{k}", refs["vrefn"]) * w
                                                           for k, w in enumerate(plan.bottom["nfet_fingers_um"])},
                                     "pfet_vrefp_ohm_um": {f"{w:g}": s.at_pass(f"p_w{k}", refs["vrefp"]) * w
                                                           for k, w in enumerate(plan.bottom["pfet_fingers_um"])}}
                              for name, s in sweeps.items()},
        "groups":            groups,
        "driver_budget_ff":  budget_ff,
        "ladder":            ladder_check(groups, sizing, array, model, settling_ns, error_lsb),
        "sampling":          size_sampling(sizing, array, spec, model, error_lsb),
        "vcm":               vcm,
        "cancellation":      cancellation_match(groups, sweeps, arrays, model, plan.ring_mhz),
    }
