# ------------------------------------------------------------------
# pairs.py    unit counts and gain-error shares of the ripple pairs
# ------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy
from scipy import optimize

from tallysar.sizing.search import SizingError, greatest, least

CELLS = 5


# ------------------------------------------------------------------
# Measured path gains
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Measured:
    """Gain bench figures of one built comparator at tt, and its corner ratios."""
    signal:        int
    counts:        tuple[int, ...]
    can_unit_ff:   float
    transfer:      tuple[float, ...]          # Ti
    pair_gain:     tuple[float, ...]          # gi, relative to the signal pair
    cm_step_mv:    dict                       # corner: (step of each cell)
    unit_cgg_ff:   float                      # table cgg of the measured unit at the bias
    wiring_ff:     tuple[float, ...] = (0.0,) * CELLS     # extracted wiring of each plate, nominal
    main_transfer: float = 1.0                # Ctot over the main plate's node at tt
    ratios:        dict = field(default_factory=dict)     # corner: (Gi/Gi,target over its tt value)
    run:           str = ""

    def __post_init__(self):
        for name in ("counts", "transfer", "pair_gain"):
            values = getattr(self, name)
            if len(values) != CELLS:
                raise SizingError(f"measured gains: {name} holds {len(values)} values, expected {CELLS}")
            if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
                raise SizingError(f"measured gains: {name} must hold positive numbers, got {values}")
        if len(self.wiring_ff) != CELLS or not all(math.isfinite(v) and v >= 0 for v in self.wiring_ff):
            raise SizingError(f"measured gains: wiring_ff must hold {CELLS} numbers of at least 0")
        if not (math.isfinite(self.main_transfer) and 0.5 < self.main_transfer <= 1):
            raise SizingError(f"measured gains: main_transfer {self.main_transfer!r} is outside 0.5 to 1")
        if not self.signal >= 1:
            raise SizingError(f"measured gains: signal count {self.signal} is below 1")
        for corner, steps in self.cm_step_mv.items():
            if len(steps) != CELLS or not all(math.isfinite(v) for v in steps):
                raise SizingError(f"measured gains: cm_step_mv.{corner} must hold {CELLS} numbers")
        for corner, values in self.ratios.items():
            if len(values) != CELLS or not all(math.isfinite(v) and v > 0 for v in values):
                raise SizingError(f"measured gains: ratios.{corner} must hold {CELLS} positive numbers")

    def efficiency(self) -> list[float]:
        """gi per unit over the unit's share of the signal pair."""
        return [g * self.signal / n for g, n in zip(self.pair_gain, self.counts)]


# ------------------------------------------------------------------
# Node model of a cancellation plate
# ------------------------------------------------------------------
# The plate holds C'i to the far plate, its twin, the cell's wiring
# and shield (load_fraction of the two) and the comparator's extracted
# wiring, all metal that moves with the kit's factor, and the gates and
# junctions that do not. Each of the two parts is fixed plus one part
# a unit.
@dataclass(frozen=True)
class PlateModel:
    can_unit_ff:    float
    load_fraction:  float
    fixed_ff:       tuple[float, ...]       # each plate's gates and junctions beside its units
    per_unit_ff:    float
    loss:           tuple[float, ...]       # floating-gate loss of each pair where it was measured
    fraction:       tuple[float, ...]       # non-metal fraction of each plate where it was measured
    wiring_ff:      tuple[float, ...] = (0.0,) * CELLS     # each plate's wiring beside its units
    wiring_per_unit_ff: float = 0.0

    def metal(self, i: int, count: float = 0.0, factor: float = 1.0) -> float:
        cell = 2 ** i * self.can_unit_ff * 2 * (1 + self.load_fraction)
        return factor * (cell + self.wiring_ff[i] + count * self.wiring_per_unit_ff)

    def extra(self, i: int, count: float) -> float:
        return self.fixed_ff[i] + count * self.per_unit_ff

    def node(self, i: int, count: float, factor: float = 1.0) -> float:
        return self.metal(i, count, factor) + self.extra(i, count)

    def transfer(self, i: int, count: float, factor: float = 1.0) -> float:
        return factor * 2 ** i * self.can_unit_ff / self.node(i, count, factor)

    def gate_fraction(self, i: int, count: float, factor: float = 1.0) -> float:
        return self.extra(i, count) / self.node(i, count, factor)

    def efficiency(self, i: int, count: float, factor: float = 1.0) -> float:
        """gi per unit share; the loss follows the plate's non-metal fraction at the factor."""
        loss = self.loss[i] * self.gate_fraction(i, count, factor) / self.fraction[i]
        if loss >= 1:
            raise SizingError(f"pair {i}: a floating-gate loss of {loss:.2f} leaves no gain "
                              f"(non-metal fraction {self.gate_fraction(i, count, factor):.3f})")
        return 1 - loss

    def path_gain(self, i: int, count: float, signal: int, factor: float = 1.0) -> float:
        """Gi = Ti·gi at the metal factor, with the process of the measured run."""
        return self.transfer(i, count, factor) * count / signal * self.efficiency(i, count, factor)


def _slope(counts, values, what: str) -> float:
    slope, _ = numpy.polyfit(numpy.array(counts, float), numpy.array(values, float), 1)
    if slope <= 0:
        raise SizingError(f"measured gains: the plates' {what} does not grow with their units "
                          f"(slope {slope:.4g} fF a unit)")
    return float(slope)


def fit_plate(measured: Measured, load_fraction: float, unit_cgg_ff: float,
              can_unit_ff: float) -> PlateModel:
    """Plate model of a new unit and C'u from the measured plates.

    The extracted wiring and the gates a unit adds are the slopes of the
    measured plates' wiring and non-metal load over their counts, the
    gates scaled by the new unit's gate capacitance. What is left of each
    plate at its measured count is its own fixed part, so the model gives
    the measured transfers back exactly.
    """
    cells = [2 ** i * measured.can_unit_ff * 2 * (1 + load_fraction) for i in range(CELLS)]
    nodes = [2 ** i * measured.can_unit_ff / t for i, t in enumerate(measured.transfer)]
    extra = [n - c - w for n, c, w in zip(nodes, cells, measured.wiring_ff)]
    if min(extra) <= 0:
        raise SizingError(f"measured gains: a plate's transfer {max(measured.transfer):.4f} leaves no "
                          f"room for its gates beside the metal")
    slope = _slope(measured.counts, extra, "gate load")
    fixed = tuple(max(x - n * slope, 0.0) for x, n in zip(extra, measured.counts))
    wire_slope = _slope(measured.counts, measured.wiring_ff, "wiring") if any(measured.wiring_ff) else 0.0
    wiring = tuple(max(w - n * wire_slope, 0.0) for w, n in zip(measured.wiring_ff, measured.counts))
    loss = tuple(1 - e for e in measured.efficiency())
    # A pair can gain a little over its units' share where couplings raise
    # its gates during integration, so a loss may be negative.
    if min(loss) <= -1 or max(loss) >= 1:
        raise SizingError(f"measured gains: floating-gate losses {loss} are outside -1 to 1")
    fraction = tuple(x / n for x, n in zip(extra, nodes))
    per_unit = slope * unit_cgg_ff / measured.unit_cgg_ff
    return PlateModel(can_unit_ff, load_fraction, fixed, per_unit, loss, fraction, wiring, wire_slope)


# ------------------------------------------------------------------
# Main plate
# ------------------------------------------------------------------
# Gi,target = C[i] over the main plate's whole node: the array, Cp's
# first value and the comparator's own input, which the gain bench
# measures as the signal step's top-plate transfer. The comparator's
# part is taken in proportion to the signal units.
@dataclass(frozen=True)
class MainPlate:
    total_cu:       int
    cp_fraction:    float
    comparator_cu:  float                 # comparator's input at the measured signal count, in Cu
    signal:         int

    def node_cu(self, signal: int) -> float:
        return self.total_cu * (1 + self.cp_fraction) + self.comparator_cu * signal / self.signal

    def targets(self, signal: int, cancelled: list[int]) -> list[float]:
        return [c / self.node_cu(signal) for c in sorted(cancelled)]


def main_plate(measured: Measured, total_cu: int, cp_fraction: float) -> MainPlate:
    """The main plate of the measured comparator; its node must hold the array and Cp."""
    comparator = total_cu / measured.main_transfer - total_cu * (1 + cp_fraction)
    if comparator < 0:
        raise SizingError(f"measured gains: main_transfer {measured.main_transfer:.5f} leaves less than "
                          f"the array and Cp ({1 / (1 + cp_fraction):.5f})")
    return MainPlate(total_cu, cp_fraction, comparator, measured.signal)


# ------------------------------------------------------------------
# Corner centring
# ------------------------------------------------------------------
# The gain bench measures each pair's Gi/Gi,target at every CI corner,
# where process and metal factor move it together. Counts fitted to a
# tt target times CENTRE put each pair midway between its lowest and
# highest corner.
def centring(ratios: dict) -> list[float]:
    """Factor on each tt target that centres the pair between its corner ratios (tt is 1)."""
    if not ratios:
        raise SizingError("corner centring: no measured corner ratios")
    out = []
    for i in range(CELLS):
        values = [1.0] + [r[i] for r in ratios.values()]
        out.append(2 / (least(values, what="corner ratio") + greatest(values, what="corner ratio")))
    return out


def corner_errors(tt_errors: list[float], ratios: dict, targets: list[float]) -> dict:
    """Each corner's errors and row figure from the tt errors and the corner ratios."""
    out = {"tt": {"errors_pct": [100 * e for e in tt_errors], "figure_pct": weighted(tt_errors, targets)}}
    for corner, values in ratios.items():
        errors = [(1 + e) * r - 1 for e, r in zip(tt_errors, values)]
        out[corner] = {"errors_pct": [100 * e for e in errors], "figure_pct": weighted(errors, targets)}
    return out


# ------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------
def weights(ctot_units: int, cp_fraction: float, cancelled: list[int]) -> list[float]:
    """Gi,target = C[i]/(Ctot + Cp), LSB cell first."""
    total = ctot_units * (1 + cp_fraction)
    return [c / total for c in sorted(cancelled)]


def exact_count(plate: PlateModel, i: int, signal: int, target: float, limit: float = 1e5) -> float:
    """The real unit count whose path gain meets the target at tt."""
    def miss(count):
        return plate.path_gain(i, count, signal) - target

    low = 1e-3
    high = low
    while True:
        try:
            if miss(high) >= 0:
                break
        except SizingError:
            raise SizingError(f"pair {i}: the gain saturates below its target {target:.5f} "
                              f"with {signal} signal units") from None
        if high > limit:
            raise SizingError(f"pair {i}: no count up to {limit:g} units reaches the target {target:.5f}")
        low, high = high, high * 2
    return optimize.brentq(miss, low, high, xtol=1e-9)


def rounding_residue(plate: PlateModel, signal: int, counts: list[int], targets: list[float]) -> list[float]:
    """G(count)/Gt - 1 of each pair with whole counts."""
    return [plate.path_gain(i, n, signal) / t - 1 for i, (n, t) in enumerate(zip(counts, targets))]


def weighted(errors: list[float], targets: list[float]) -> float:
    """Row figure in percent: sum of |error| weighted by Gi,target."""
    return 100 * sum(abs(e) * t for e, t in zip(errors, targets))


# ------------------------------------------------------------------
# Random share
# ------------------------------------------------------------------
def random_share(unit_sigma: float, signal: int, counts: list[int], targets: list[float],
                 samples: int, sets: int, seed: int, percentile: float) -> dict:
    """Worst row figure over SAMPLES mismatch samples, at a percentile of SETS draws.

    Each pair's gain is the mean of its 2n units, and every ripple gain is
    taken relative to the signal pair, whose error is shared by all five.
    """
    if unit_sigma <= 0 or not math.isfinite(unit_sigma):
        raise SizingError(f"random share: unit sigma {unit_sigma!r} is not usable")
    generator = numpy.random.default_rng(seed)
    draws = generator.standard_normal((sets, samples, CELLS + 1))
    sigma = numpy.array([unit_sigma / math.sqrt(2 * n) for n in counts])
    errors = draws[:, :, 1:] * sigma - draws[:, :, :1] * unit_sigma / math.sqrt(2 * signal)
    figure = 100 * (numpy.abs(errors) * numpy.array(targets)).sum(axis=-1)
    worst = figure.max(axis=1)
    return {"unit_sigma_pct": 100 * unit_sigma,
            "pair_sigma_pct": [100 * s for s in sigma],
            "signal_sigma_pct": 100 * unit_sigma / math.sqrt(2 * signal),
            "median_pct": float(numpy.median(worst)),
            "share_pct": float(numpy.percentile(worst, percentile)),
            "percentile": percentile, "samples": samples, "sets": sets, "seed": seed}


# ------------------------------------------------------------------
# Corner shares
# ------------------------------------------------------------------
def corner_shift(plate: PlateModel, signal: int, counts: list[int], targets: list[float],
                 factor: float) -> dict:
    """Row figure that the plate model gives for the metal factor alone, counts fitted at tt."""
    errors = [plate.path_gain(i, n, signal, factor) / plate.path_gain(i, n, signal) - 1
              for i, n in enumerate(counts)]
    return {"factor": factor, "errors_pct": [100 * e for e in errors],
            "figure_pct": weighted(errors, targets)}


def cm_step_shift(steps_mv: dict, sensitivity: dict, scale: list[float], targets: list[float],
                  reference: str = "tt") -> dict:
    """Row figure of each corner from the plates' common-mode step.

    The step at tt is in the measured gains that the counts are fitted
    to, so a corner costs only its difference from tt. SCALE takes the
    measured steps to the new plates (old node over new node).
    """
    if reference not in steps_mv or reference not in sensitivity:
        raise SizingError(f"common-mode step: no {reference} values")
    out = {}
    base = [s * k for s, k in zip(steps_mv[reference], scale)]
    for corner, steps in steps_mv.items():
        if corner not in sensitivity:
            raise SizingError(f"common-mode step: no gain sensitivity at {corner}")
        moved = [s * k for s, k in zip(steps, scale)]
        errors = [math.exp(-sensitivity[corner] * m / 1e3 + sensitivity[reference] * b / 1e3) - 1
                  for m, b in zip(moved, base)]
        out[corner] = {"steps_mv": moved, "sensitivity_per_v": sensitivity[corner],
                       "errors_pct": [100 * e for e in errors], "figure_pct": weighted(errors, targets)}
    return out


# ------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------
@dataclass
class Point:
    signal:        int
    can_multiple:  int
    exact:         list[float]
    counts:        list[int]
    residue:       list[float]
    rounding_pct:  float
    random:        dict
    fractions:     list[float]
    notes:         list[str] = field(default_factory=list)

    @property
    def total_units(self) -> int:
        return self.signal + sum(self.counts)


def design_point(plate: PlateModel, signal: int, multiple: int, targets: list[float],
                 unit_sigma: float, random_settings: dict | None) -> Point:
    """Whole counts at one signal count; the random share only when settings are given."""
    exact = [exact_count(plate, i, signal, t) for i, t in enumerate(targets)]
    counts = [max(1, int(math.floor(x + 0.5))) for x in exact]
    residue = rounding_residue(plate, signal, counts, targets)
    share = random_share(unit_sigma, signal, counts, targets, **random_settings) if random_settings else {}
    fractions = [plate.gate_fraction(i, n) for i, n in enumerate(counts)]
    return Point(signal, multiple, exact, counts, residue, weighted(residue, targets), share, fractions)


def search(plates: dict, signals: range, targets, unit_sigma: float, random_settings: dict,
           shares: dict, fraction_max: float, accept=None) -> tuple[Point, list[dict]]:
    """Least C'u multiple, then least signal count, whose shares hold.

    PLATES maps each C'u multiple to its plate model. TARGETS is the list
    of path-gain targets, or a function of the signal count that gives it
    (a SizingError from it refuses that count), because the comparator's
    own input is part of the main plate. A point holds when
    its rounding and random shares are inside theirs, no plate's non-metal
    fraction exceeds FRACTION_MAX (beyond which the measured floating-gate
    loss is not extrapolated), and ACCEPT, if given, takes the point.
    """
    tried = []
    for multiple in sorted(plates):
        for signal in signals:
            try:
                wanted = targets(signal) if callable(targets) else targets
                point = design_point(plates[multiple], signal, multiple, wanted, unit_sigma, None)
            except SizingError as error:
                tried.append({"can_multiple": multiple, "signal": signal, "refused": str(error)})
                continue
            verdict = {"can_multiple": multiple, "signal": signal, "counts": point.counts,
                       "rounding_pct": point.rounding_pct, "largest_fraction": max(point.fractions)}
            tried.append(verdict)
            if point.rounding_pct > shares["rounding_pct"] or max(point.fractions) > fraction_max:
                continue
            if accept is not None and not accept(point, plates[multiple]):
                continue
            point.random = random_share(unit_sigma, signal, point.counts, wanted, **random_settings)
            verdict["random_pct"] = point.random["share_pct"]
            if point.random["share_pct"] <= shares["random_pct"]:
                return point, tried
    raise SizingError(f"comparator counts: no C'u multiple up to {max(plates)} and no signal count "
                      f"from {signals.start} to {signals.stop - 1} keeps rounding and random inside "
                      f"{shares['rounding_pct']:g} % and {shares['random_pct']:g} % with non-metal "
                      f"fractions up to {fraction_max:g}")


def predicted_ratios(measured: Measured, built: PlateModel, plate: PlateModel, signal: int,
                     counts: list[float], factors: dict) -> dict:
    """Measured corner ratios carried to new counts and C'u by the plate model's metal part.

    The process part of each measured ratio is kept, and the model's
    shift at the corner's metal factor is exchanged for the new plate's.
    """
    out = {}
    for corner, values in measured.ratios.items():
        if corner not in factors:
            raise SizingError(f"predicted corner ratios: no metal factor at {corner}")
        f = factors[corner]
        out[corner] = [r * (plate.path_gain(i, n, signal, f) / plate.path_gain(i, n, signal))
                       / (built.path_gain(i, m, measured.signal, f) / built.path_gain(i, m, measured.signal))
                       for i, (r, n, m) in enumerate(zip(values, counts, measured.counts))]
    return out


def settled_centre(measured: Measured, built: PlateModel, plate: PlateModel, signal: int,
                   targets: list[float], factors: dict, passes: int) -> tuple[list[float], list[dict]]:
    """Centre on the ratios predicted for the counts that the centre itself gives, at one signal count.

    It starts from the measured ratios and repeats the count fit until
    the centre comes back unchanged. The unit sigma is not used, because
    the count fit draws no random share.
    """
    centre = centring(measured.ratios)
    tried = []
    for _ in range(passes):
        point = design_point(plate, signal, 0, [t * k for t, k in zip(targets, centre)], 1.0, None)
        moved = centring(predicted_ratios(measured, built, plate, signal, point.counts, factors))
        tried.append({"counts": point.counts, "centre": centre})
        if moved == centre:
            return centre, tried
        centre = moved
    raise SizingError(f"corner centring: the counts at {signal} signal units did not settle in {passes} "
                      f"passes ({', '.join(str(t['counts']) for t in tried[-2:])})")


def centred_spread(ratios: dict, targets: list[float]) -> dict:
    """Row figure at each corner once the counts are centred on the corner ratios, before rounding."""
    centre = centring(ratios)
    return {"centre": centre, "corners": corner_errors([k - 1 for k in centre], ratios, targets)}


def worst_corner(items: list[dict], what: str) -> dict:
    """The entry with the greatest figure."""
    return greatest(items, key=lambda item: item["figure_pct"], what=what)


