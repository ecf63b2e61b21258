# ------------------------------------------------------------------
# residue.py    ripple residue bound and cancelled bits
# ------------------------------------------------------------------
from __future__ import annotations

import itertools
from fractions import Fraction
from functools import cache

import sympy

from tallysar.conversion import SarModel
from tallysar.sizing.search import SizingError, greatest, least

N, M = sympy.symbols("N M", integer=True, positive=True)
j    = sympy.symbols("j", integer=True, nonnegative=True)
D    = sympy.IndexedBase("D")
D_R, D_T = sympy.symbols("D_R D_T")

BRUTE_FORCE_LIMIT = 16


# ------------------------------------------------------------------
# Expression (1) and bound (2), general N and M
# ------------------------------------------------------------------
def residue_expression():
    """Residue over the reference error after the cancelled decisions.

    The uncancelled set is B(N-M-1) to B0 with decisions D[j], the
    redundant capacitor R of weight 2**(N-M) with D_R, and the termination
    unit T with D_T. Each decision is +1 or -1.
    """
    uncancelled = (sympy.Sum(2 ** j * D[j], (j, 0, N - M - 1))
                   + 2 ** (N - M) * D_R + D_T)
    total = sympy.Sum(2 ** j, (j, 0, N - 1)) + 2 ** (N - M) + 1
    return uncancelled / total


@cache
def bound_expression():
    """Worst case of expression (1) in closed form.

    Every term's magnitude adds when all decisions share one sign, so the
    worst residue is the uncancelled weight over the total weight.
    """
    expression = residue_expression()
    numerator, denominator = sympy.fraction(expression)
    ones = {D_R: 1, D_T: 1}
    numerator = numerator.subs(ones).replace(lambda e: isinstance(e, sympy.Indexed), lambda e: 1)
    return sympy.simplify(numerator.doit() / denominator.doit())


def paper_bound():
    """Bound (2) as the reference paper writes it."""
    return 1 / (2 ** (M - 1) + sympy.Rational(1, 2))


def bound(n: int, m: int) -> Fraction:
    SarModel(n, m)
    value = bound_expression().subs({N: n, M: m})
    return Fraction(int(value.p), int(value.q))


# ------------------------------------------------------------------
# Brute force over decision patterns
# ------------------------------------------------------------------
def worst_pattern(weights, total):
    """Sign pattern with the greatest residue magnitude, and that residue.

    The weights are those of the uncancelled capacitors that carry a free
    decision sign. Every pattern is tried in exact rationals.
    """
    weights = [Fraction(w) for w in weights]
    if len(weights) > BRUTE_FORCE_LIMIT:
        raise SizingError(f"brute force: {len(weights)} free signs is over {BRUTE_FORCE_LIMIT}")
    total = Fraction(total)
    if total <= 0:
        raise SizingError(f"brute force: total weight {total} is not positive")

    def residue(pattern):
        return abs(sum(w * s for w, s in zip(weights, pattern))) / total

    patterns = itertools.product((-1, 1), repeat=len(weights))
    worst = greatest(patterns, key=residue, what="worst decision pattern")
    return worst, residue(worst)


def brute_force(n: int, m: int, termination_switched: bool = True) -> Fraction:
    """Worst residue of the weight model over every decision pattern.

    In the model of expression (1) the termination unit carries a free
    sign. In the drawn design it is never switched and adds nothing.
    """
    model = SarModel(n, m)
    weights = [c.weight_cu for c in model.capacitors
               if not c.cancelled and (c.switched or termination_switched)]
    return worst_pattern(weights, model.total_cu)[1]


# ------------------------------------------------------------------
# Cancelled bits
# ------------------------------------------------------------------
def residue_target(attenuation) -> Fraction:
    """Half of 1/attenuation, with a float read as the decimal it prints."""
    exact = Fraction(str(attenuation)) if isinstance(attenuation, float) else Fraction(attenuation)
    if exact <= 1:
        raise SizingError(f"attenuation: {exact} is not above 1")
    return 1 / (2 * exact)


def choose_cancelled_bits(n: int, attenuation) -> int:
    """Smallest M whose bound is at most half of 1/attenuation."""
    target = residue_target(attenuation)
    fits = [m for m in range(1, n + 1) if bound(n, m) <= target]
    if not fits:
        raise SizingError(
            f"attenuation: {attenuation} needs a residue of {target}, and no M up to {n} reaches it")
    return least(fits, what="cancelled bits")


def residue_record(n: int, attenuation) -> dict:
    """The sizing record's residue section."""
    m = choose_cancelled_bits(n, attenuation)
    model = SarModel(n, m)
    closed = bound(n, m)
    brute = brute_force(n, m)
    if closed != brute:
        raise SizingError(f"residue: bound {closed} and brute force {brute} disagree at N = {n}, M = {m}")
    if sympy.simplify(bound_expression() - paper_bound()) != 0:
        raise SizingError("residue: the derived bound differs from bound (2)")
    design = brute_force(n, m, termination_switched=False)
    return {
        "N":                 n,
        "M":                 m,
        "attenuation":       attenuation,
        "target":            str(residue_target(attenuation)),
        "bound":             str(closed),
        "brute_force":       str(brute),
        "bound_formula":     str(bound_expression()),
        "design_worst":      str(design),
        "capacitors":        [c.name for c in model.capacitors],
        "weights_cu":        [c.weight_cu for c in model.capacitors],
        "cancelled":         [c.name for c in model.capacitors if c.cancelled],
        "total_cu":          model.total_cu,
        "decisions":         [d.name for d in model.decisions],
        "code_weights":      list(model.code_weights),
        "code_offset":       model.code_offset,
        "code_max":          model.code_max,
    }
