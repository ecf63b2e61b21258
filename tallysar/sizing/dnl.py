# ------------------------------------------------------------------
# dnl.py    midscale DNL of the unit capacitor
# ------------------------------------------------------------------
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.special import erfc
from scipy.stats import beta

from tallysar.conversion import SAR10, SarModel, ideal_decisions
from tallysar.sizing.search import SizingError

P, N        = 0, 1
UP, DOWN    = 0, 1
SIGMAS      = 3.5
BRACKET_LSB = 4.0
TOLERANCE   = 1e-6
CHECK_LEVEL = 0.9


# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------
def _model(model):
    if not isinstance(model, SarModel):
        raise SizingError(f"model: expected a SarModel, got {model!r}")
    return model


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name}: expected a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name}: {value!r} is not a finite number above zero")
    return float(value)


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SizingError(f"{name}: expected a whole number, got {value!r}")
    if value < least:
        raise SizingError(f"{name}: {value} is below {least}")
    return int(value)


def _parasitic(cp_cu):
    if isinstance(cp_cu, bool) or not isinstance(cp_cu, numbers.Real):
        raise SizingError(f"cp_cu: expected a number, got {cp_cu!r}")
    if not math.isfinite(cp_cu) or cp_cu < 0:
        raise SizingError(f"cp_cu: {cp_cu!r} is not a finite number of zero or more")
    return float(cp_cu)


# ------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------
def midscale_signs(model: SarModel = SAR10) -> dict[str, int]:
    """Sign of each switched capacitor in the width of the midscale code.

    The code 2**main_bits starts where the first decision turns to 1, and
    it ends where the last decision does. Its width is the sum of the
    steps between the two, +1 for a capacitor after a decision of 1 and -1
    after a 0, read from ideal_decisions at +1/2 LSB.
    """
    model = _model(model)
    bits = ideal_decisions(Fraction(1, 2), model)
    return {d.capacitor: 2 * bit - 1 for d, bit in zip(model.decisions, bits) if d.capacitor}


def midscale_sigma_factor(model: SarModel = SAR10) -> float:
    """Sigma of the midscale DNL over sigma_u, the sigma of one whole Cu.

    The first decision switches nothing, so the derivation takes the
    transition into code 2**main_bits at 0 LSB. The codes on both sides of
    it then each have the width S = sum of s_c * W_c over every switched
    capacitor c, with signs s_c from ideal_decisions at +1/2 LSB (B8 +,
    B7 to R -, B3 +, B2 to B0 - for SAR10). At -1/2 LSB every decision is
    the opposite, so S has the same signs but is made of the other halves.
    Each term draws on 2 * W_c half units of its own (one half on each
    side), so its sigma is sqrt(W_c) * sigma_u in LSB, and the factor is
    sqrt of the sum of the switched weights, sqrt(527) for SAR10.

    Note that the decision after R in SAR10 also has its ideal threshold
    at 0 LSB, so the transition into the midscale code moves with the
    mismatch and the premise does not hold (midscale_fold_factor).
    """
    model = _model(model)
    above = midscale_signs(model)
    bits_below = ideal_decisions(Fraction(-1, 2), model)
    below = {d.capacitor: 1 - 2 * bit for d, bit in zip(model.decisions, bits_below) if d.capacitor}
    weights = {c.name: c.weight_cu for c in model.capacitors if c.switched}

    if set(above) != set(weights) or set(below) != set(weights):
        raise SizingError(f"midscale: {model} does not switch every capacitor once across midscale")
    if above != below:
        raise SizingError(f"midscale: the codes on both sides of midscale in {model} differ in sign pattern")
    for code, signs in (("above", above), ("below", below)):
        width = sum(signs[name] * weights[name] for name in weights)
        if width != 1:
            raise SizingError(f"midscale: the code {code} midscale of {model} is {width} LSB wide")
    return math.sqrt(sum(weights.values()))


def midscale_split(model: SarModel = SAR10) -> tuple[int, int]:
    """Switched weight ahead of and from the decision that shares 0 LSB.

    A later decision shares the first decision's threshold when the ideal
    residue ahead of it is 0 at 0 LSB. With cancelled_bits below
    main_bits the decision after R does, because B(N-1) equals the
    weights from B(N-2) to R.
    """
    signs = midscale_signs(model)
    weights = {c.name: c.weight_cu for c in model.capacitors if c.switched}
    names = list(signs)
    residue, shared = 0, []
    for k in range(1, len(names)):
        residue += signs[names[k - 1]] * weights[names[k - 1]]
        if residue == 0:
            shared.append(k)
    if len(shared) != 1:
        raise SizingError(
            f"midscale: {len(shared)} switching decisions of {model} share the midscale threshold, not 1")
    ahead = sum(weights[name] for name in names[:shared[0]])
    return ahead, sum(weights.values()) - ahead


def midscale_fold_factor(model: SarModel = SAR10) -> float:
    """Sigma of the midscale DNL over sigma_u with the shared threshold.

    At 0 LSB the residue ahead of the shared decision is a after a first
    decision of 0 and -b after a 1. The two paths use opposite halves, so
    a and b are independent, each of sigma sqrt(H) * sigma_u with H, L
    from midscale_split. Let e be the error of the steps from the shared
    decision on. With levels where the code first reaches a value, the
    midscale code starts at -a when a > 0 and at max(b, 0) otherwise, and
    ends at b + 1 + e, so its DNL is e + a + b for a > 0 and e + min(b, 0)
    for a <= 0. The variance is (L + H (5/4 - 1/(8 pi))) sigma_u**2,
    25.19**2 for SAR10. When a > 0 and b > 0 the code is not monotonic
    across midscale.
    """
    ahead, rest = midscale_split(model)
    return math.sqrt(rest + ahead * (1.25 - 1 / (8 * math.pi)))


def _tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def _density(t):
    return math.exp(-0.5 * t * t) / math.sqrt(2 * math.pi)


def midscale_exceedance(y_lsb: float, sigma_u: float, model: SarModel = SAR10) -> float:
    """Probability that the midscale |DNL| of midscale_fold_factor passes y."""
    y = _positive("y_lsb", y_lsb)
    sigma_u = _positive("sigma_u", sigma_u)
    ahead, rest = midscale_split(model)
    high = math.sqrt(ahead) * sigma_u
    low = math.sqrt(rest) * sigma_u
    both = math.hypot(high, low)

    # a > 0, DNL normal about a
    def folded(t, sign):
        return _density(t) * _tail((y - sign * t * high) / both)
    upper = quad(folded, 0, np.inf, args=(1,))[0]
    lower = quad(folded, 0, np.inf, args=(-1,))[0]

    # a <= 0, DNL is e + min(b, 0)
    def clipped(t, sign):
        return _density(t) * _tail((y + sign * t * high) / low)
    upper += 0.5 * (0.5 * _tail(y / low) + quad(clipped, 0, np.inf, args=(1,))[0])
    lower += 0.5 * (0.5 * _tail(y / low) + quad(clipped, 0, np.inf, args=(-1,))[0])
    return upper + lower


def midscale_quantile(sigma_u: float, model: SarModel = SAR10, sigmas: float = SIGMAS) -> float:
    """Midscale |DNL| exceeded as often as a normal value passes ±sigmas."""
    sigma_u = _positive("sigma_u", sigma_u)
    target = 1 - coverage(_positive("sigmas", sigmas))
    high = midscale_fold_factor(model) * sigma_u
    if midscale_exceedance(high / 2, sigma_u, model) < target:
        raise SizingError(f"sigmas: {sigmas} is below the range of midscale_quantile")
    while midscale_exceedance(high, sigma_u, model) > target:
        high *= 2
    return brentq(lambda y: midscale_exceedance(y, sigma_u, model) - target,
                  high / 2, high, xtol=TOLERANCE)


# ------------------------------------------------------------------
# DAC with drawn units
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Dac:
    """Drawn capacitor values of a number of DACs and their steps.

    halves holds (draw, side, half, switched capacitor) in Cu, fixed the
    unswitched units of each side. The steps are in LSB, one column a
    decision, the fall of the top-plate difference after a 1 and its rise
    after a 0.
    """

    model:       SarModel
    cp_cu:       float
    halves:      np.ndarray
    fixed:       np.ndarray
    step_one:    np.ndarray
    step_zero:   np.ndarray

    @property
    def draws(self) -> int:
        return self.halves.shape[0]

    @property
    def attenuation(self) -> float:
        return self.model.total_cu / (self.model.total_cu + self.cp_cu)


def unit_layout(model: SarModel = SAR10) -> dict[tuple[str, str], slice]:
    """Position of each group of drawn Cu/2 units along one side.

    A switched capacitor of W Cu has an up half and a down half of W units
    each, and an unswitched one a fixed group of 2 W units.
    """
    model = _model(model)
    layout, start = {}, 0
    for capacitor in model.capacitors:
        groups = (("up", capacitor.weight_cu), ("down", capacitor.weight_cu)) \
            if capacitor.switched else (("fixed", 2 * capacitor.weight_cu),)
        for half, count in groups:
            layout[(capacitor.name, half)] = slice(start, start + count)
            start += count
    return layout


def build_dac(errors, model: SarModel = SAR10, cp_cu: float = 0.0) -> Dac:
    """DACs from the relative errors e of their drawn units.

    errors has the shape (draws, 2, 2 * total_cu), side P before N, and
    the order of unit_layout along the last axis. A unit is (1 + e) * Cu/2.
    """
    model = _model(model)
    cp_cu = _parasitic(cp_cu)
    layout = unit_layout(model)
    units = 2 * model.total_cu
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 3 or errors.shape[1:] != (2, units):
        raise SizingError(f"errors: expected shape (draws, 2, {units}), got {errors.shape}")
    if not np.isfinite(errors).all():
        raise SizingError("errors: not every unit error is finite")

    # group sums
    starts = [group.start for group in layout.values()]
    groups = np.add.reduceat(0.5 * (1 + errors), starts, axis=2)
    index = {key: k for k, key in enumerate(layout)}
    switched = [c.name for c in model.capacitors if c.switched]
    halves = np.stack([
        np.stack([groups[:, :, index[(name, "up")]] for name in switched], axis=-1),
        np.stack([groups[:, :, index[(name, "down")]] for name in switched], axis=-1),
    ], axis=2)
    fixed = sum(groups[:, :, index[key]] for key in layout if key[1] == "fixed")
    total = halves.sum(axis=(2, 3)) + fixed + cp_cu

    # steps of each decision
    draws = errors.shape[0]
    step_one = np.zeros((draws, len(model.decisions)))
    step_zero = np.zeros((draws, len(model.decisions)))
    scale = model.total_cu
    for j, decision in enumerate(model.decisions):
        if decision.capacitor is None:
            continue
        c = switched.index(decision.capacitor)
        step_one[:, j] = (scale * halves[:, P, UP, c] / total[:, P]
                          + scale * halves[:, N, DOWN, c] / total[:, N])
        step_zero[:, j] = (scale * halves[:, P, DOWN, c] / total[:, P]
                           + scale * halves[:, N, UP, c] / total[:, N])
    return Dac(model, cp_cu, halves, fixed, step_one, step_zero)


def draw_dac(sigma_u: float, draws: int, seed: int, model: SarModel = SAR10,
             cp_cu: float = 0.0) -> Dac:
    """DACs whose Cu/2 units have a relative sigma of sqrt(2) * sigma_u."""
    sigma_u = _positive("sigma_u", sigma_u)
    draws = _whole("draws", draws, 2)
    seed = _whole("seed", seed, 0)
    model = _model(model)
    rng = np.random.default_rng(seed)
    errors = rng.normal(0.0, math.sqrt(2) * sigma_u, size=(draws, 2, 2 * model.total_cu))
    return build_dac(errors, model, cp_cu)


# ------------------------------------------------------------------
# Conversion and transition levels
# ------------------------------------------------------------------
def convert(dac: Dac, x_lsb) -> np.ndarray:
    """Codes of differential inputs in LSB, shape (draws, inputs).

    A 1-D x_lsb is converted by every DAC, and a 2-D one of shape
    (draws, inputs) gives each DAC its own row.
    """
    x = np.asarray(x_lsb, dtype=float)
    if x.ndim == 1:
        x = np.broadcast_to(x, (dac.draws, x.size))
    elif x.ndim != 2 or x.shape[0] != dac.draws:
        raise SizingError(f"x_lsb: expected shape (inputs,) or ({dac.draws}, inputs), got {x.shape}")
    if not np.isfinite(x).all():
        raise SizingError("x_lsb: not every input is finite")

    model = dac.model
    v = x.copy()
    total = np.zeros(x.shape, dtype=np.int64)
    for j, decision in enumerate(model.decisions):
        bit = v > 0
        total += bit * decision.code_weight
        v = np.where(bit, v - dac.step_one[:, j, None], v + dac.step_zero[:, j, None])
    return np.clip(total - model.code_offset, 0, model.code_max)


def _codes(codes, model):
    codes = np.atleast_1d(np.asarray(codes))
    if codes.ndim != 1 or codes.size == 0:
        raise SizingError(f"codes: expected a list of codes, got shape {codes.shape}")
    if not np.issubdtype(codes.dtype, np.integer):
        raise SizingError(f"codes: expected whole numbers, got {codes.dtype}")
    bad = codes[(codes < 1) | (codes > model.code_max)]
    if bad.size:
        raise SizingError(f"codes: {int(bad[0])} is outside 1 to {model.code_max}")
    return codes.astype(np.int64)


def transition_levels(dac: Dac, codes, bracket_lsb: float = BRACKET_LSB) -> np.ndarray:
    """Input in LSB at which the code steps from below k to k or above.

    Every draw and code is bisected at once from a bracket of
    ±bracket_lsb around the ideal level (k - 2**main_bits) times the
    parasitic's attenuation, to TOLERANCE. Where the code is not
    monotonic the level is one such step inside the bracket. The result
    has the shape (draws, codes).
    """
    model = dac.model
    codes = _codes(codes, model)
    bracket_lsb = _positive("bracket_lsb", bracket_lsb)
    centre = (codes - 2 ** model.main_bits) * dac.attenuation
    low = np.tile(centre - bracket_lsb, (dac.draws, 1))
    high = np.tile(centre + bracket_lsb, (dac.draws, 1))

    # bracket
    holds = (convert(dac, low) < codes) & (convert(dac, high) >= codes)
    if not holds.all():
        draw, column = np.argwhere(~holds)[0]
        missed = np.count_nonzero(~holds)
        raise SizingError(
            f"transition_levels: code {codes[column]} of draw {draw} is not within "
            f"±{bracket_lsb} LSB of {centre[column]:.6g} LSB ({missed} levels missed)")

    # bisection
    steps = math.ceil(math.log2(2 * bracket_lsb / TOLERANCE))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        reached = convert(dac, middle) >= codes
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return 0.5 * (low + high)


def endpoint_lsb(first, last, model: SarModel = SAR10) -> np.ndarray:
    """LSB from the levels of code 1 and of the top code."""
    return (np.asarray(last) - np.asarray(first)) / (model.code_max - 1)


# ------------------------------------------------------------------
# Midscale study
# ------------------------------------------------------------------
def midscale_study(sigma_u: float, draws: int, seed: int, model: SarModel = SAR10,
                   sigmas: float = SIGMAS) -> dict:
    """Midscale DNL of drawn DACs against midscale_sigma_factor.

    The DNL of the midscale code and of the code below it use the
    end-point LSB. ratio is the sample sigma over that of
    midscale_sigma_factor and ratio_fold over that of
    midscale_fold_factor. The standard error of either for normal draws is
    1/sqrt(2 (draws - 1)). quantile_fold_lsb is the |DNL| of
    midscale_quantile, which the DNL passes as often as a normal value
    passes ±sigmas, and quantile_mc_lsb the same |DNL| read from the
    draws.
    """
    sigma_u = _positive("sigma_u", sigma_u)
    sigmas = _positive("sigmas", sigmas)
    model = _model(model)
    factor = midscale_sigma_factor(model)
    dac = draw_dac(sigma_u, draws, seed, model)

    middle = 2 ** model.main_bits
    codes = [1, middle - 1, middle, middle + 1, model.code_max]
    levels = transition_levels(dac, codes)
    lsb = endpoint_lsb(levels[:, 0], levels[:, 4], model)
    dnl = (levels[:, 3] - levels[:, 2]) / lsb - 1
    dnl_below = (levels[:, 2] - levels[:, 1]) / lsb - 1

    sigma_formula = factor * sigma_u
    sigma_fold = midscale_fold_factor(model) * sigma_u
    sigma_mc = float(dnl.std(ddof=1))
    return {
        "draws":                     dac.draws,
        "seed":                      int(seed),
        "sigma_u":                   sigma_u,
        "sigmas":                    sigmas,
        "code":                      middle,
        "factor":                    factor,
        "sigma_dnl_formula_lsb":     sigma_formula,
        "sigma_dnl_mc_lsb":          sigma_mc,
        "sigma_dnl_below_mc_lsb":    float(dnl_below.std(ddof=1)),
        "mean_dnl_mc_lsb":           float(dnl.mean()),
        "midscale_level_max_lsb":    float(np.abs(levels[:, 2]).max()),
        "dnl_3p5_formula_lsb":       sigmas * sigma_formula,
        "dnl_3p5_mc_lsb":            sigmas * sigma_mc,
        "ratio":                     sigma_mc / sigma_formula,
        "ratio_standard_error":      1 / math.sqrt(2 * (dac.draws - 1)),
        "factor_fold":               midscale_fold_factor(model),
        "sigma_dnl_fold_lsb":        sigma_fold,
        "ratio_fold":                sigma_mc / sigma_fold,
        "quantile_fold_lsb":         midscale_quantile(sigma_u, model, sigmas),
        "quantile_mc_lsb":           float(np.quantile(np.abs(dnl), coverage(sigmas))),
    }


# ------------------------------------------------------------------
# Largest |DNL| over every code
# ------------------------------------------------------------------
def all_dnl(dac: Dac) -> np.ndarray:
    """DNL of codes 1 to code_max - 1 of every draw, end-point LSB."""
    model = dac.model
    levels = transition_levels(dac, np.arange(1, model.code_max + 1))
    lsb = endpoint_lsb(levels[:, 0], levels[:, -1], model)
    return np.diff(levels, axis=1) / lsb[:, None] - 1


def largest_abs_dnl(dnl) -> np.ndarray:
    """Greatest |DNL| of each row."""
    dnl = np.asarray(dnl, dtype=float)
    if dnl.ndim != 2 or dnl.shape[1] == 0:
        raise SizingError(f"dnl: expected shape (draws, codes), got {dnl.shape}")
    if not np.isfinite(dnl).all():
        raise SizingError("dnl: not every value is finite")
    return np.abs(dnl).max(axis=1)


def coverage(sigmas: float) -> float:
    """Probability that a normal value lies within ±sigmas."""
    return math.erf(sigmas / math.sqrt(2))


def union_quantile(code_sigma, probability: float) -> float:
    """Largest |DNL| that is exceeded with 1 - probability at most.

    The chance that some code exceeds y is bounded by the sum over codes
    of 2 Q(y / sigma_k), with each code's DNL normal. The bound is tight
    in the tail, where the terms are small.
    """
    code_sigma = np.asarray(code_sigma, dtype=float)
    if code_sigma.ndim != 1 or code_sigma.size == 0 or not np.isfinite(code_sigma).all():
        raise SizingError("code_sigma: expected finite sigmas, one a code")
    if not 0 < probability < 1:
        raise SizingError(f"probability: {probability!r} is not between 0 and 1")
    code_sigma = code_sigma[code_sigma > 0]
    if code_sigma.size == 0:
        raise SizingError("code_sigma: no code has a spread")

    def excess(y):
        return float(erfc(y / (code_sigma * math.sqrt(2))).sum()) - (1 - probability)

    high = code_sigma.max()
    while excess(high) > 0:
        high *= 2
    return brentq(excess, 0.0, high, xtol=1e-9)


def exceedance_bound(exceeding: int, draws: int, confidence: float = 0.95) -> float:
    """Clopper-Pearson upper bound on a probability seen in draws."""
    if not 0 <= exceeding <= draws or draws < 1:
        raise SizingError(f"draws: {exceeding} of {draws} is not a count of draws")
    if exceeding == draws:
        return 1.0
    return float(beta.ppf(confidence, exceeding + 1, draws - exceeding))


def largest_dnl_summary(dnl, limit: float = 0.5, sigmas: float = SIGMAS) -> dict:
    """Distribution of the largest |DNL| of drawn DACs, codes 1 upward.

    Draws cannot reach the coverage of ±sigmas (about 1 in 2000 beyond at
    3.5), so the summary gives two figures for it. exceed_limit_upper_95
    bounds the chance that the largest |DNL| passes limit from the count
    of draws alone. quantile_normal_lsb is union_quantile over the sample
    sigma of each code, which takes each code's DNL as normal. The codes
    whose lower edge has a shared threshold break that, because their
    tails are wider than a normal tail of the same sigma (for the midscale
    code see midscale_exceedance), so it is a low estimate. The same bound
    is compared with the draws at CHECK_LEVEL.
    """
    limit = _positive("limit", limit)
    sigmas = _positive("sigmas", sigmas)
    largest = largest_abs_dnl(dnl)
    if largest.size < 2:
        raise SizingError(f"dnl: {largest.size} draw is too few for a distribution")
    code_sigma = np.asarray(dnl, dtype=float).std(axis=0, ddof=1)
    probability = coverage(sigmas)
    exceeding = int(np.count_nonzero(largest > limit))
    return {
        "draws":                         int(largest.size),
        "codes":                         int(code_sigma.size),
        "limit_lsb":                     limit,
        "sigmas":                        sigmas,
        "mean_lsb":                      float(largest.mean()),
        "std_lsb":                       float(largest.std(ddof=1)),
        "median_lsb":                    float(np.median(largest)),
        "max_lsb":                       float(largest.max()),
        "worst_code_sigma_lsb":          float(code_sigma.max()),
        "worst_code":                    int(np.argmax(code_sigma)) + 1,
        "probability":                   probability,
        "quantile_normal_lsb":           union_quantile(code_sigma, probability),
        "check_level":                   CHECK_LEVEL,
        "check_quantile_mc_lsb":         float(np.quantile(largest, CHECK_LEVEL)),
        "check_quantile_normal_lsb":     union_quantile(code_sigma, CHECK_LEVEL),
        "fraction_within_limit":         1 - exceeding / largest.size,
        "exceed_limit_upper_95":         exceedance_bound(exceeding, int(largest.size)),
    }


def largest_dnl_study(sigma_u: float, draws: int, seed: int, model: SarModel = SAR10,
                      limit: float = 0.5, sigmas: float = SIGMAS) -> dict:
    """Largest |DNL| over codes 1 to code_max - 1 of drawn DACs."""
    dac = draw_dac(sigma_u, draws, seed, model)
    summary = largest_dnl_summary(all_dnl(dac), limit, sigmas)
    return {"seed": int(seed), "sigma_u": float(sigma_u), **summary}
