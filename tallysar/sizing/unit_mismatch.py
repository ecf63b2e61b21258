# ------------------------------------------------------------------
# unit_mismatch.py    random gm spread of the comparator input unit
# ------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import stats

from tallysar.errors import KitError
from tallysar.kit import kit_root, model_name, require_kit
from tallysar.sizing.gmid import diffusion
from tallysar.sizing.search import SizingError, finite
from tallysar.spicerun import run_ngspice

# ------------------------------------------------------------------
# Mismatch sample header
# ------------------------------------------------------------------
SWITCHES = (("MC_MM_SWITCH",      1),
            ("MC_PR_SWITCH",      0),
            ("corner_factor",     1),
            ("process_mc_factor", 1),
            ("mismatch_factor",   1))

# Continuous models of the tt process, in the order the sign-off header
# includes them.
MISMATCH_FILES = {
    "sky130": ("libs.tech/combined/continuous/parameters_fet_tt.spice",
               "libs.tech/combined/continuous/parameters_res_nom.spice",
               "libs.tech/combined/continuous/parameters_cap_nom.spice",
               "libs.tech/combined/continuous/models_global.spice",
               "libs.tech/combined/continuous/models_fet.spice",
               "libs.tech/combined/continuous/models_bjt.spice",
               "libs.tech/combined/continuous/models_diodes.spice",
               "libs.tech/combined/continuous/models_resistors.spice",
               "libs.tech/combined/continuous/models_capacitors.spice",
               "libs.tech/combined/corners/tt.spice",
               "libs.tech/combined/corners/tt/specialized_cells.spice",
               "libs.tech/combined/rescap/res_typical__cap_typical.spice",
               "libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"),
}

TEMPERATURE    = 27
QUANTITIES     = ("gm", "id", "cgg")
OUTPUT         = "units.txt"
MIN_SAMPLES    = 10
MAX_INSTANCES  = 10000
CONFIDENCE     = 0.95


def mismatch_header(kit: str, seed: int) -> list[str]:
    """Deck lines of one tt mismatch sample set drawn from SEED."""
    require_kit(kit)
    if kit not in MISMATCH_FILES:
        raise KitError(f"kit: '{kit}' has no mismatch models")
    root = kit_root(kit)
    lines = [f".param {name}={value}" for name, value in SWITCHES]
    for relative in MISMATCH_FILES[kit]:
        path = root / relative
        if not path.is_file():
            raise KitError(f"{path}: missing kit file")
        lines.append(f'.include "{path}"')
    lines += [f".option seed={seed}", f".temp {TEMPERATURE}"]
    return lines


# ------------------------------------------------------------------
# Sample deck
# ------------------------------------------------------------------
def instance_names(samples: int, fingers: int) -> list[str]:
    return [f"xu{unit}f{finger}" for unit in range(samples) for finger in range(fingers)]


def vector(model: str, instance: str, quantity: str) -> str:
    return f"@m.{instance}.m{model}[{quantity}]"


def spread_deck(kit: str, w_um: float, l_um: float, fingers: int, vgs: float, vds: float,
                vsb: float, samples: int, seed: int) -> str:
    """One .op of SAMPLES units, each of FINGERS one-finger instances on shared bias."""
    model = model_name(kit, "nfet")
    lines = [f"Random gm spread of {samples} units of {fingers} x {model} w={w_um:g} l={l_um:g}",
             f"* seed {seed}, vgs {vgs:g} V, vds {vds:g} V, vsb {vsb:g} V",
             *mismatch_header(kit, seed),
             "",
             f"Vg g 0 {vsb + vgs:.6g}",
             f"Vd d 0 {vsb + vds:.6g}",
             f"Vs s 0 {vsb:.6g}",
             "Vb b 0 0"]

    # Repeated instances, never m=, because each instance of the device
    # subcircuit draws its own threshold offset and m= would share one.
    instances = instance_names(samples, fingers)
    lines += [f"{name} d g s b {model} w={w_um:g} l={l_um:g} {diffusion(w_um)}" for name in instances]

    # One wrdata line an instance, appended to one file. A print of some
    # thousands of vectors stops at "too many args" without an error, and
    # echo keeps only six digits.
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set appendwrite",
              "option numdgt=10",
              "op"]
    lines += [f"wrdata {OUTPUT} " + " ".join(vector(model, name, q) for q in QUANTITIES)
              for name in instances]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Output of the sample run
# ------------------------------------------------------------------
def read_instances(text: str, source: str, model: str, instances: list[str]) -> dict:
    """Every instance's gm, id and cgg from the appended wrdata blocks.

    Each block is a header line of (scale, vector) name pairs and a line
    of (scale, value) pairs. Every instance must appear once, in order,
    with every value finite and positive.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    values = {q: numpy.empty(len(instances)) for q in QUANTITIES}
    for k, instance in enumerate(instances):
        number = 2 * k + 1
        if number + 1 > len(lines):
            raise SizingError(f"{source}: no output of instance {instance} "
                              f"({len(lines) // 2} of {len(instances)} instances read)")
        names = lines[number - 1].split()[1::2]
        fields = lines[number].split()
        expected = [vector(model, instance, q) for q in QUANTITIES]
        if names != expected:
            raise SizingError(f"{source}:{number}: expected the vectors of {instance}, "
                              f"got '{lines[number - 1].strip()}'")
        if len(fields) != 2 * len(QUANTITIES):
            raise SizingError(f"{source}:{number + 1}: {instance}: {len(fields)} fields, "
                              f"expected {2 * len(QUANTITIES)}")
        for quantity, field in zip(QUANTITIES, fields[1::2]):
            where = f"{source}:{number + 1}: {vector(model, instance, quantity)}"
            value = finite(field, where)
            if value <= 0:
                raise SizingError(f"{where}: {value:g} is not positive")
            values[quantity][k] = value
    if len(lines) != 2 * len(instances):
        raise SizingError(f"{source}: {len(lines)} lines, expected {2 * len(instances)} "
                          f"for {len(instances)} instances")
    return values


ABORTED = re.compile(r"simulation\(s\) aborted|no convergence|singular matrix", re.I)


def _converged(log: Path) -> None:
    text = log.read_text(errors="replace")
    match = ABORTED.search(text)
    if match:
        raise SizingError(f"{log}: the operating point failed ({match.group(0)})")


# ------------------------------------------------------------------
# Unit spread
# ------------------------------------------------------------------
@dataclass(frozen=True)
class UnitSpread:
    kit:         str
    w_um:        float
    l_um:        float
    fingers:     int
    vgs:         float
    vds:         float
    vsb:         float
    seed:        int
    samples:     int
    gm:          float
    id:          float
    cgg:         float
    sigma:       float
    sigma_low:   float
    sigma_high:  float
    cpu_s:       float

    @property
    def gate_area_um2(self) -> float:
        return self.w_um * self.l_um * self.fingers

    @property
    def pelgrom(self) -> float:
        """Relative sigma times the square root of the gate area (um)."""
        return self.sigma * math.sqrt(self.gate_area_um2)


def _whole(value, name: str, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizingError(f"{name}: expected a whole number of at least {least}, got {value!r}")
    return value


def _positive(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
            or not math.isfinite(value):
        raise SizingError(f"{name}: expected a positive number, got {value!r}")
    return float(value)


def sigma_interval(sigma: float, samples: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """Chi-square confidence interval of a sample standard deviation."""
    degrees = samples - 1
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(degrees / stats.chi2.ppf(1 - tail, degrees))
    high = sigma * math.sqrt(degrees / stats.chi2.ppf(tail, degrees))
    return low, high


def unit_gm_spread(kit: str, w_um: float, l_um: float, fingers: int, vgs: float, vds: float,
                   vsb: float, folder: str | Path, samples: int = 400, seed: int = 1) -> UnitSpread:
    """Relative random spread of the gm of one input unit at tt, from one .op.

    Each unit is FINGERS one-finger nfet instances of W_UM x L_UM in
    parallel, biased at VGS, VDS and VSB. The spread is the sample
    standard deviation of the unit gm over SAMPLES units, divided by the
    mean, with its chi-square interval at 95 %.
    """
    require_kit(kit)
    w_um = _positive(w_um, "w_um")
    l_um = _positive(l_um, "l_um")
    fingers = _whole(fingers, "fingers", 1)
    samples = _whole(samples, "samples", MIN_SAMPLES)
    seed = _whole(seed, "seed", 1)
    if samples * fingers > MAX_INSTANCES:
        raise SizingError(f"samples: {samples} units of {fingers} fingers exceed "
                          f"{MAX_INSTANCES} instances in one run")
    for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name}: expected a number, got {value!r}")

    model = model_name(kit, "nfet")
    folder = Path(folder)
    deck = spread_deck(kit, w_um, l_um, fingers, vgs, vds, vsb, samples, seed)
    run = run_ngspice(deck, folder, "units", [OUTPUT])
    _converged(folder / "units.log")
    instances = instance_names(samples, fingers)
    values = read_instances(run.outputs[0].read_text(errors="replace"), str(run.outputs[0]),
                            model, instances)

    # Unit sums
    units = {q: values[q].reshape(samples, fingers).sum(axis=1) for q in QUANTITIES}
    gm = float(units["gm"].mean())
    sigma = float(units["gm"].std(ddof=1)) / gm
    low, high = sigma_interval(sigma, samples)
    return UnitSpread(kit=kit, w_um=w_um, l_um=l_um, fingers=fingers, vgs=float(vgs), vds=float(vds),
                      vsb=float(vsb), seed=seed, samples=samples, gm=gm,
                      id=float(units["id"].mean()), cgg=float(units["cgg"].mean()),
                      sigma=sigma, sigma_low=low, sigma_high=high, cpu_s=run.cpu_s)


# ------------------------------------------------------------------
# Pair gains
# ------------------------------------------------------------------
def pair_gain_sigma(unit_sigma: float, n_units: int) -> float:
    """Relative sigma of a pair gain, the mean gm of its 2 N_UNITS units."""
    if isinstance(unit_sigma, bool) or not isinstance(unit_sigma, (int, float)) \
            or not unit_sigma >= 0 or not math.isfinite(unit_sigma):
        raise SizingError(f"unit_sigma: expected a number of at least 0, got {unit_sigma!r}")
    n_units = _whole(n_units, "n_units", 1)
    return unit_sigma / math.sqrt(2 * n_units)


def ratio_sigma(unit_sigma: float, n_ripple: int, n_signal: int) -> float:
    """Relative sigma of a ripple pair gain over the signal pair gain.

    The two pairs share no unit, so their relative errors add in power.
    """
    ripple = pair_gain_sigma(unit_sigma, n_ripple)
    signal = pair_gain_sigma(unit_sigma, n_signal)
    return math.hypot(ripple, signal)
