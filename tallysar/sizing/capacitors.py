# ------------------------------------------------------------------
# capacitors.py    unit and decoupling capacitors of a SAR
# ------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import stats

from tallysar.conversion import SarModel
from tallysar.kit import kit_root, require_kit
from tallysar.sizing import dnl, spicemodel
from tallysar.sizing.search import SizingError, greatest
from tallysar.spicerun import SpiceError, run_ngspice
from tallysar.tomlfile import read_toml

BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------
# Monte Carlo settings
# ------------------------------------------------------------------
SAMPLES        = 400
SEED           = 1
CONFIDENCE     = 0.95
AC_HZ          = 1e6
MIM_CHECK_UM   = 2.2
CDEC_MIM_UM    = 20.0
DNL_DRAWS      = 100000
DNL_SEED       = 1
DNL_TOLERANCE  = 0.10

SAMPLE_LINE = re.compile(r"^sample\s+(\d+)\s+(\S+)\s*$")


# ------------------------------------------------------------------
# Sample files and the mismatch fit
# ------------------------------------------------------------------
@dataclass(frozen=True)
class MismatchFit:
    samples:  int
    mean_f:   float
    sigma_f:  float
    low_f:    float
    high_f:   float

    @property
    def relative(self) -> float:
        return self.sigma_f / self.mean_f

    def coefficient(self, sigma_f: float | None = None) -> float:
        """sigma(dC/C)·sqrt(C) in %·sqrt(fF)."""
        sigma = self.sigma_f if sigma_f is None else sigma_f
        return 100 * sigma / self.mean_f * math.sqrt(self.mean_f * 1e15)


def read_samples(text: str, expected: int, source: str) -> numpy.ndarray:
    """Capacitances of a sample file, one 'sample INDEX FARAD' a line."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SAMPLE_LINE.match(line.strip())
        if not match:
            raise SizingError(f"{source}:{number}: unparsed sample line {line.strip()!r}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise SizingError(f"{source}:{number}: unparsed value {match.group(2)!r}") from None
        if not math.isfinite(value) or value == 0:
            raise SizingError(f"{source}:{number}: capacitance {value!r} is not usable")
        if index in values:
            raise SizingError(f"{source}:{number}: sample {index} given twice")
        values[index] = abs(value)
    missing = sorted(set(range(expected)) - set(values))
    if missing:
        raise SizingError(f"{source}: sample {missing[0]} missing ({len(values)} of {expected} read)")
    extra = sorted(set(values) - set(range(expected)))
    if extra:
        raise SizingError(f"{source}: sample {extra[0]} beyond the {expected} expected")
    return numpy.array([values[k] for k in range(expected)])


def fit_mismatch(values, confidence: float = CONFIDENCE) -> MismatchFit:
    """Mean, sample sigma and its chi-square confidence interval."""
    values = numpy.asarray(values, dtype=float)
    n = len(values)
    if n < 10:
        raise SizingError(f"mismatch fit: {n} samples, at least 10 needed")
    sigma = float(numpy.std(values, ddof=1))
    if not sigma > 0:
        raise SizingError("mismatch fit: the samples do not vary")
    tail = (1 - confidence) / 2
    low  = sigma * math.sqrt((n - 1) / stats.chi2.ppf(1 - tail, n - 1))
    high = sigma * math.sqrt((n - 1) / stats.chi2.ppf(tail, n - 1))
    return MismatchFit(n, float(numpy.mean(values)), sigma, low, high)


# ------------------------------------------------------------------
# ngspice Monte Carlo of one kit capacitor
# ------------------------------------------------------------------
def monte_carlo_deck(title: str, library: Path, section: str, instance: str,
                     samples: int, seed: int, sample_file: str) -> str:
    """Deck of SAMPLES instances, each measured by its own AC current.

    The kit draws its mismatch once for every instance, so one AC point
    gives every sample of the run.
    """
    lines = [f"{title} monte carlo",
             f".lib {library} {section}",
             f".option seed={seed}",
             "",
             "Vdrive top 0 dc 0 ac 1"]
    for k in range(samples):
        lines.append(instance.format(name=f"Xcap{k}", top="top", bottom=f"sense{k}"))
        lines.append(f"Vsense{k} sense{k} 0 0")
    lines += ["",
              ".control",
              "set num_threads=1",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for k in range(samples):
        redirect = ">" if k == 0 else ">>"
        lines.append(f"let c{k} = imag(i(vsense{k}))/(2*pi*{AC_HZ:g})")
        lines.append(f'echo "sample {k} $&c{k}" {redirect} {sample_file}')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(deck: str, folder: Path, name: str) -> Path:
    """Run one deck in its own folder and return its sample file."""
    try:
        return run_ngspice(deck, folder, name, [f"{name}.samples"]).outputs[0]
    except SpiceError as error:
        raise SizingError(str(error)) from None


@dataclass(frozen=True)
class KitCapacitor:
    model:     str
    instance:  str
    params:    dict


def kit_capacitors(kit: str) -> dict[str, KitCapacitor]:
    names = require_kit(kit)
    return {
        "finger": KitCapacitor(names["finger_cap"],
                               "{name} {top} {bottom} 0 " + names["finger_cap"], {}),
        "mim":    KitCapacitor(names["mim_cap"],
                               "{name} {top} {bottom} " + names["mim_cap"]
                               + f" w={MIM_CHECK_UM:g} l={MIM_CHECK_UM:g}",
                               {"w": MIM_CHECK_UM, "l": MIM_CHECK_UM}),
    }


def hand_reading(kit: str, model: str, params: dict) -> spicemodel.HandCapacitance:
    """Capacitance and mismatch that the model file's own expression gives."""
    names = require_kit(kit)
    root = kit_root(kit)
    scope = {}
    for relative in names["typical_files"]:
        path = root / relative
        if not path.is_file():
            raise SizingError(f"{path}: missing kit file")
        scope.update(spicemodel.read_parameters(path.read_text(), str(path)))
    path = root / names["model_folder"] / f"{model}.model.spice"
    if not path.is_file():
        raise SizingError(f"{path}: missing model file")
    subcircuit = spicemodel.read_subcircuit(path.read_text(), model, str(path))
    return spicemodel.hand_capacitance(subcircuit, scope, params)


def kit_monte_carlo(kit: str, folder: Path, samples: int = SAMPLES, seed: int = SEED,
                    capacitors: dict[str, KitCapacitor] | None = None) -> dict:
    """Fixed-seed Monte Carlo of every kit capacitor, one worker a run."""
    names = require_kit(kit)
    library = kit_root(kit) / names["library"]
    if not library.is_file():
        raise SizingError(f"{library}: missing kit library")
    capacitors = capacitors or kit_capacitors(kit)

    def one(item):
        label, capacitor = item
        deck = monte_carlo_deck(capacitor.model, library, names["mismatch_lib"],
                                capacitor.instance, samples, seed, f"{label}.samples")
        path = run_deck(deck, folder / label, label)
        values = read_samples(path.read_text(), samples, str(path))
        return label, fit_mismatch(values)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, capacitors.items()))


def compare(label: str, fit: MismatchFit, hand: spicemodel.HandCapacitance) -> dict:
    """A Monte Carlo fit against its hand reading, referred to one draw a device.

    ngspice-45 draws a parameter that holds a random function anew at each
    use, so a model that spreads one draw over several elements shows the
    per-use sigma. The fit is compared with that reading and then scaled
    by the model's own ratio of device to per-use sigma.
    """
    if not fit.low_f <= hand.sigma_use_f <= fit.high_f:
        raise SizingError(
            f"{label}: Monte Carlo sigma {fit.sigma_f * 1e15:.5f} fF "
            f"({fit.low_f * 1e15:.5f} to {fit.high_f * 1e15:.5f} fF) does not hold the hand "
            f"value {hand.sigma_use_f * 1e15:.5f} fF")
    if abs(fit.mean_f / hand.nominal_f - 1) > 3 * fit.relative / math.sqrt(fit.samples) + 1e-4:
        raise SizingError(
            f"{label}: Monte Carlo mean {fit.mean_f * 1e15:.4f} fF against the model's "
            f"{hand.nominal_f * 1e15:.4f} fF")
    scale = hand.sigma_device_f / hand.sigma_use_f
    return {
        "model":                  label,
        "samples":                fit.samples,
        "mean_ff":                fit.mean_f * 1e15,
        "ngspice_pct_sqrt_ff":    fit.coefficient(),
        "per_use_hand_pct_sqrt_ff": fit.coefficient(hand.sigma_use_f),
        "device_scale":           scale,
        "pct_sqrt_ff":            fit.coefficient() * scale,
        "ci_pct_sqrt_ff":         [fit.coefficient(fit.low_f) * scale, fit.coefficient(fit.high_f) * scale],
        "hand_pct_sqrt_ff":       fit.coefficient(hand.sigma_device_f),
    }


# ------------------------------------------------------------------
# Unit capacitor
# ------------------------------------------------------------------
def reference_span(spec: dict) -> float:
    refs = spec["references"]
    return refs["vrefp_v"] - refs["vrefn_v"]


def lsb_volts(spec: dict, model: SarModel) -> float:
    return reference_span(spec) / model.total_cu


def ktc_minimum(spec: dict, model: SarModel) -> tuple[float, float]:
    """Least sampling capacitance a side, and a unit, for the kT/C target.

    Each side samples kT/C on its top plate, so the differential sample
    carries 2kT/C.
    """
    noise = spec["sampling"]["ktc_noise_lsb"] * lsb_volts(spec, model)
    kelvin = spec["temperature"]["max_c"] + 273.15
    total_f = 2 * BOLTZMANN * kelvin / noise ** 2
    return total_f * 1e15, total_f * 1e15 / model.total_cu


def mismatch_minimum(coefficient_pct: float, spec: dict, quantile_per_sigma: float) -> tuple[float, float]:
    """Greatest unit sigma for the random DNL budget, and the least Cu in fF.

    quantile_per_sigma is the midscale |DNL| that is passed as often as a
    normal value passes ±dnl_sigmas, per unit sigma_u. It scales with
    sigma_u, because every term of the midscale DNL does.
    """
    sigma_u = spec["linearity"]["dnl_random_lsb"] / quantile_per_sigma
    return sigma_u, (coefficient_pct / 100 / sigma_u) ** 2


def round_up(value: float, step: float = 0.01) -> float:
    return math.ceil(round(value / step, 9)) * step


def unit_capacitor(ktc_cu_ff: float, mismatch_cu_ff: float) -> tuple[str, float]:
    """The larger of the two minima, rounded up to 0.01 fF."""
    name, value = greatest([("ktc", ktc_cu_ff), ("mismatch", mismatch_cu_ff)],
                           key=lambda item: item[1], what="unit capacitor minimum")
    return name, round_up(value)


# ------------------------------------------------------------------
# Decoupling capacitor
# ------------------------------------------------------------------
def _side_charge(states, index, half, target, weights, fixed_cu, vref):
    """Charge drawn from vrefp and vrefn when one half changes reference."""
    total = sum(weights) + fixed_cu
    step = vref if target == "p" else -vref
    moved = weights[index] / 2
    shift = moved * step / total
    states[index][half] = target
    on_p = sum(w / 2 * s.count("p") for w, s in zip(weights, states))
    on_n = sum(w / 2 * s.count("n") for w, s in zip(weights, states))
    from_p = -on_p * shift + (moved * step if target == "p" else 0.0)
    from_n = -on_n * shift + (moved * step if target == "n" else 0.0)
    return from_p, from_n


def reference_charges(bits, model: SarModel, cp_cu: float, vref: float) -> list[float]:
    """Charge (Cu·V) drawn from a reference after each listed decision.

    Both sides hold every switched capacitor as an up half on vrefp and a
    down half on vrefn. A decision of 1 moves the P up half to vrefn and
    the N down half to vrefp, a 0 the other two halves. The references
    are taken as ideal, so the figure is first order in the droop. The
    larger of the vrefp and vrefn charges is kept, cumulative.
    """
    switched = [c for c in model.capacitors if c.switched]
    weights = [c.weight_cu for c in switched]
    fixed_cu = sum(c.weight_cu for c in model.capacitors if not c.switched) + cp_cu
    sides = {side: [["p", "n"] for _ in weights] for side in "PN"}
    total_p = total_n = 0.0
    drawn = []
    for index, bit in enumerate(bits):
        moves = {"P": (0, "n") if bit else (1, "p"), "N": (1, "p") if bit else (0, "n")}
        for side, (half, target) in moves.items():
            from_p, from_n = _side_charge(sides[side], index, half, target, weights, fixed_cu, vref)
            total_p += from_p
            total_n += from_n
        drawn.append(max(abs(total_p), abs(total_n)))
    return drawn


def decoupling(spec: dict, model: SarModel, cu_ff: float, cp_fraction: float) -> dict:
    """Cdec from the first MSB step's charge, by charge sharing alone."""
    vref = reference_span(spec)
    limit_v = spec["ripple"]["msb_error_lsb"] * lsb_volts(spec, model)
    cp_cu = cp_fraction * model.total_cu
    first = greatest([0, 1], key=lambda bit: reference_charges([bit], model, cp_cu, vref)[0],
                     what="first step charge")
    charge_c = reference_charges([first], model, cp_cu, vref)[0] * cu_ff * 1e-15
    cdec_f = charge_c / limit_v

    # four MSB steps with no recharge
    msb_steps = sum(1 for d in model.decisions if d.cancelled) - 1
    patterns = list(itertools.product([0, 1], repeat=msb_steps))
    worst = greatest(patterns, key=lambda bits: max(reference_charges(bits, model, cp_cu, vref)),
                     what="MSB decision pattern")
    worst_c = max(reference_charges(worst, model, cp_cu, vref)) * cu_ff * 1e-15
    return {
        "cdec_pf":                 cdec_f * 1e12,
        "first_step_charge_fc":    charge_c * 1e15,
        "droop_limit_mv":          limit_v * 1e3,
        "cp_fraction":             cp_fraction,
        "unrecharged_pattern":     list(worst),
        "unrecharged_charge_fc":   worst_c * 1e15,
        "unrecharged_droop_lsb":   worst_c / cdec_f / lsb_volts(spec, model),
    }


def mim_area(kit: str, cdec_pf: float, side_um: float = CDEC_MIM_UM) -> dict:
    """Square MIM units of the kit model that make up Cdec."""
    unit = hand_reading(kit, require_kit(kit)["mim_cap"], {"w": side_um, "l": side_um})
    units = math.ceil(cdec_pf * 1e-12 / unit.nominal_f)
    return {"unit_um": side_um, "unit_ff": unit.nominal_f * 1e15, "units": units,
            "plate_area_um2": units * side_um ** 2}


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------
def read_parasitics(path: str | Path) -> float:
    table = read_toml(path)
    value = table.get("top_plate_cp_fraction")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1:
        raise SizingError(f"{path}: top_plate_cp_fraction must be a number from 0 to below 1, got {value!r}")
    return float(value)


def capacitor_record(spec: dict, model: SarModel, folder: Path, cp_fraction: float) -> dict:
    kit = spec["kit"]
    fits = kit_monte_carlo(kit, folder)
    checks = {}
    for label, capacitor in kit_capacitors(kit).items():
        hand = hand_reading(kit, capacitor.model, capacitor.params)
        checks[label] = compare(capacitor.model, fits[label], hand)
    finger = checks["finger"]

    sigmas = spec["linearity"]["dnl_sigmas"]
    quantile_per_sigma = dnl.midscale_quantile(1.0, model, sigmas)
    design_pct = greatest([finger["pct_sqrt_ff"], finger["hand_pct_sqrt_ff"]],
                          what="mismatch coefficient")
    sigma_u, mismatch_cu = mismatch_minimum(design_pct, spec, quantile_per_sigma)
    ktc_total, ktc_cu = ktc_minimum(spec, model)
    sets, cu_ff = unit_capacitor(ktc_cu, mismatch_cu)

    sigma_at_cu = design_pct / 100 / math.sqrt(cu_ff)
    study = dnl.midscale_study(sigma_at_cu, DNL_DRAWS, DNL_SEED, model, sigmas)
    for name, figure in (("sigma", study["ratio_fold"]),
                         ("quantile", study["quantile_mc_lsb"] / study["quantile_fold_lsb"])):
        if abs(figure - 1) > DNL_TOLERANCE:
            raise SizingError(f"midscale DNL: Monte Carlo {name} over the closed form {figure:.3f}, "
                              f"outside 1 +/- {DNL_TOLERANCE}")

    cdec = decoupling(spec, model, cu_ff, cp_fraction)
    return {
        "mismatch_pct_sqrt_ff":      finger["pct_sqrt_ff"],
        "mim_mismatch_pct_sqrt_ff":  checks["mim"]["pct_sqrt_ff"],
        "ktc_min_ff":                ktc_total,
        "cu_ff":                     cu_ff,
        "cdec_pf":                   cdec["cdec_pf"],
        "seed":                      SEED,
        "monte_carlo":               checks,
        "design_pct_sqrt_ff":        design_pct,
        "dnl_factor_gaussian":       dnl.midscale_sigma_factor(model),
        "dnl_factor_fold":           dnl.midscale_fold_factor(model),
        "dnl_quantile_per_sigma_u":  quantile_per_sigma,
        "sigma_u_max_pct":           100 * sigma_u,
        "ktc_min_cu_ff":             ktc_cu,
        "mismatch_min_cu_ff":        mismatch_cu,
        "cu_set_by":                 sets,
        "drawn_unit_ff":             cu_ff / 2,
        "ctot_ff":                   cu_ff * model.total_cu,
        "dnl_check":                 study,
        "decoupling":                cdec,
        "cdec_mim":                  mim_area(kit, cdec["cdec_pf"]),
    }
