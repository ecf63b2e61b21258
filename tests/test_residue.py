# ------------------------------------------------------------------
# test_residue.py    residue bound, brute force and cancelled bits
# ------------------------------------------------------------------
from fractions import Fraction

import pytest
import sympy

from tallysar.conversion import ConversionError
from tallysar.sizing import residue
from tallysar.sizing.search import SizingError, greatest, least


# ------------------------------------------------------------------
# Searches on unequal inputs in both orders
# ------------------------------------------------------------------
UNEQUAL = [([1, 3], 3, 1), ([3, 1], 3, 1), ([2, 7, 5], 7, 2), ([5, 7, 2], 7, 2)]


@pytest.mark.parametrize("values, high, low", UNEQUAL)
def test_greatest_in_both_orders(values, high, low):
    got = greatest(values)
    assert got == high, f"worst-case search: greatest of {values} gave {got}"


@pytest.mark.parametrize("values, high, low", UNEQUAL)
def test_least_in_both_orders(values, high, low):
    got = least(values)
    assert got == low, f"worst-case search: least of {values} gave {got}"


def test_search_uses_its_key():
    words = ["ab", "abcd", "a"]
    assert greatest(words, key=len) == "abcd", "worst-case search: longest word"
    assert least(reversed(words), key=len) == "a", "worst-case search: shortest word"


def test_search_refuses_no_candidates():
    with pytest.raises(SizingError, match="no candidates"):
        greatest([], what="worst decision pattern")
    with pytest.raises(SizingError, match="no candidates"):
        least(iter(()))


@pytest.mark.parametrize("weights", [[3, 1], [1, 3]])
def test_worst_pattern_in_both_orders(weights):
    pattern, worst = residue.worst_pattern(weights, 8)
    assert worst == Fraction(1, 2), f"worst-case search: {weights} gave {worst}"
    assert len(set(pattern)) == 1


@pytest.mark.parametrize("weights", [[5, 2, 2], [2, 2, 5], [2, 5, 2]])
def test_worst_pattern_is_not_the_least(weights):
    # The least residue of this set is |5 - 2 - 2| = 1, the greatest 9.
    _, worst = residue.worst_pattern(weights, 9)
    assert worst == 1, f"worst-case search: {weights} gave {worst}"


def test_worst_pattern_refuses_garbled_sets():
    with pytest.raises(SizingError, match="over 16"):
        residue.worst_pattern([1] * 17, 100)
    with pytest.raises(SizingError, match="not positive"):
        residue.worst_pattern([1, 2], 0)


# ------------------------------------------------------------------
# Expression (1) and bound (2)
# ------------------------------------------------------------------
def test_derived_bound_is_bound_two():
    derived = residue.bound_expression()
    assert sympy.simplify(derived - residue.paper_bound()) == 0


def test_expression_one_at_sar10():
    expression = residue.residue_expression().subs({residue.N: 9, residue.M: 5}).doit()
    ones = expression.subs({residue.D_R: 1, residue.D_T: 1}).replace(
        lambda e: isinstance(e, sympy.Indexed), lambda e: 1)
    assert ones == sympy.Rational(32, 528)


def test_hand_check_sar10():
    # R, B3 to B0 and T: 16 + 8 + 4 + 2 + 1 + 1 = 32 of 528 units
    assert residue.bound(9, 5) == Fraction(32, 528) == Fraction(2, 33)
    assert residue.brute_force(9, 5) == Fraction(2, 33)
    assert 1 / residue.bound(9, 5) == Fraction(33, 2)


@pytest.mark.parametrize("n, m", [(9, m) for m in range(2, 9)] + [(11, m) for m in range(4, 8)])
def test_bound_agrees_with_brute_force(n, m):
    assert residue.bound(n, m) == residue.brute_force(n, m)


def test_design_worst_without_termination():
    assert residue.brute_force(9, 5, termination_switched=False) == Fraction(31, 528)


def test_bound_refuses_a_model_out_of_range():
    with pytest.raises(ConversionError, match="cancelled_bits"):
        residue.bound(9, 10)
    with pytest.raises(ConversionError, match="cancelled_bits"):
        residue.brute_force(9, 0)


# ------------------------------------------------------------------
# Cancelled bits
# ------------------------------------------------------------------
@pytest.mark.parametrize("attenuation, m", [
    (8, 5),
    (8.0, 5),
    (8.25, 5),          # bound 1/16.5 equals half of 1/8.25
    (8.2500001, 6),
    (4.25, 4),
    (4.2500001, 5),
    (1.25, 2),
    (1.2500001, 3),
])
def test_cancelled_bits_at_the_limit(attenuation, m):
    got = residue.choose_cancelled_bits(9, attenuation)
    assert got == m, f"worst-case search: attenuation {attenuation} gave M = {got}"


def test_cancelled_bits_refuse_unreachable_attenuation():
    with pytest.raises(SizingError, match="no M up to 4"):
        residue.choose_cancelled_bits(4, 1000)
    with pytest.raises(SizingError, match="not above 1"):
        residue.choose_cancelled_bits(9, 1)


def test_residue_record_of_sar10():
    record = residue.residue_record(9, 8.0)
    assert record["N"] == 9 and record["M"] == 5
    assert record["bound"] == record["brute_force"] == "2/33"
    assert record["design_worst"] == "31/528"
    assert record["weights_cu"] == [256, 128, 64, 32, 16, 16, 8, 4, 2, 1, 1]
    assert record["code_weights"] == [512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1]
    assert record["total_cu"] == 528
