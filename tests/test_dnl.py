# ------------------------------------------------------------------
# test_dnl.py    midscale DNL formula against the drawn DAC
# ------------------------------------------------------------------
import math
from fractions import Fraction

import numpy as np
import pytest

from tallysar.conversion import SAR10, SarModel, ideal_decisions, output_code
from tallysar.sizing import dnl
from tallysar.sizing.search import SizingError

UNITS = 2 * SAR10.total_cu
LAYOUT = dnl.unit_layout(SAR10)


def hand_built(*shorts, draws=1, cp_cu=0.0):
    """Ideal DAC less one unit in each (side, capacitor, half) given."""
    errors = np.zeros((draws, 2, UNITS))
    for side, capacitor, half in shorts:
        errors[:, side, LAYOUT[(capacitor, half)].start] = -1
    return dnl.build_dac(errors, SAR10, cp_cu)


def widths(dac, codes):
    levels = dnl.transition_levels(dac, list(codes) + [codes[-1] + 1])
    return np.diff(levels, axis=1)


@pytest.fixture(scope="module")
def study():
    return dnl.midscale_study(0.006, 4000, 1)


# ------------------------------------------------------------------
# Zero mismatch
# ------------------------------------------------------------------
def test_zero_mismatch_steps_are_the_weights():
    dac = hand_built(draws=2)
    weights = [d.weight_cu for d in SAR10.decisions]
    assert np.array_equal(dac.step_one, [weights, weights])
    assert np.array_equal(dac.step_zero, [weights, weights])


def test_zero_mismatch_converts_as_output_code():
    dac = hand_built(draws=2)
    ramp = -520 + 1 / 16 + np.arange(8320) / 8
    expected = [output_code(ideal_decisions(Fraction(x))) for x in ramp]
    got = dnl.convert(dac, ramp)
    assert got.shape == (2, ramp.size)
    misses = np.flatnonzero(got[0] != expected)
    assert misses.size == 0, f"drawn DAC: {misses.size} codes differ, first at {ramp[misses[:1]]} LSB"
    assert np.array_equal(got[1], got[0])


@pytest.mark.parametrize("cp_cu", [0.0, 16.0])
def test_zero_mismatch_levels_and_dnl(cp_cu):
    dac = hand_built(draws=2, cp_cu=cp_cu)
    codes = np.arange(1, SAR10.code_max + 1)
    levels = dnl.transition_levels(dac, codes)
    ideal = (codes - 512) * SAR10.total_cu / (SAR10.total_cu + cp_cu)
    assert np.abs(levels - ideal).max() <= dnl.TOLERANCE
    assert np.abs(dnl.all_dnl(dac)).max() < 1e-5


# ------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------
def test_factor_is_sqrt_527():
    assert dnl.midscale_sigma_factor() == pytest.approx(math.sqrt(527), rel=1e-12)
    assert dnl.midscale_sigma_factor(SAR10) == pytest.approx(22.96, abs=0.005)


def test_midscale_sign_pattern():
    assert dnl.midscale_signs() == {
        "B8": 1, "B7": -1, "B6": -1, "B5": -1, "B4": -1, "R": -1,
        "B3": 1, "B2": -1, "B1": -1, "B0": -1}
    assert ideal_decisions(Fraction(-1, 2)) == [1 - b for b in ideal_decisions(Fraction(1, 2))]


def test_factor_refuses_a_model_without_the_premise():
    with pytest.raises(SizingError, match="0 LSB wide"):
        dnl.midscale_sigma_factor(SarModel(4, 4))
    with pytest.raises(SizingError, match="model"):
        dnl.midscale_sigma_factor("SAR10")


def test_split_and_fold_factor():
    assert dnl.midscale_split() == (512, 15)
    assert dnl.midscale_split(SarModel(9, 3)) == (512, 63)
    assert dnl.midscale_fold_factor() == pytest.approx(math.sqrt(15 + 512 * (1.25 - 1 / (8 * math.pi))))
    with pytest.raises(SizingError, match="0 switching decisions"):
        dnl.midscale_split(SarModel(4, 4))


# ------------------------------------------------------------------
# Monte Carlo of the midscale code
# ------------------------------------------------------------------
def test_monte_carlo_within_ten_percent(study):
    ratio = study["dnl_3p5_mc_lsb"] / study["dnl_3p5_formula_lsb"]
    assert study["draws"] == 4000 and study["seed"] == 1
    assert study["factor"] == pytest.approx(math.sqrt(527))
    assert abs(ratio - 1) <= 0.10, f"midscale DNL: Monte Carlo over formula at 3.5 sigma is {ratio:.4f}"


@pytest.mark.xfail(strict=True, reason="listed miss: at 4000 draws the Monte Carlo sigma is 1.081 times "
                   "sqrt(527) sigma_u, 7 standard errors of 0.011 away")
def test_monte_carlo_sigma_within_three_standard_errors(study):
    excess = abs(study["ratio"] - 1) / study["ratio_standard_error"]
    assert excess <= 3, f"midscale DNL: ratio {study['ratio']:.4f} is {excess:.1f} standard errors from 1"


@pytest.mark.xfail(strict=True, reason="listed miss: the decision after R shares the midscale threshold, "
                   "so the midscale level moves with the mismatch (0.51 LSB at most in 4000 draws)")
def test_midscale_level_is_zero_in_every_draw(study):
    assert study["midscale_level_max_lsb"] <= 2 * dnl.TOLERANCE


def test_fold_factor_against_monte_carlo(study):
    excess = abs(study["ratio_fold"] - 1) / study["ratio_standard_error"]
    assert excess <= 3, f"midscale DNL: fold ratio {study['ratio_fold']:.4f} is {excess:.1f} standard errors from 1"


def test_fold_exceedance_against_monte_carlo():
    dac = dnl.draw_dac(0.006, 4000, 2)
    levels = dnl.transition_levels(dac, [1, 512, 513, SAR10.code_max])
    lsb = dnl.endpoint_lsb(levels[:, 0], levels[:, 3])
    midscale = (levels[:, 2] - levels[:, 1]) / lsb - 1
    seen = np.count_nonzero(np.abs(midscale) > 0.3)
    expected = 4000 * dnl.midscale_exceedance(0.3, 0.006)
    assert abs(seen - expected) <= 4 * math.sqrt(expected), \
        f"midscale DNL: {seen} draws past 0.3 LSB, closed form {expected:.0f}"


def test_fold_quantile():
    quantile = dnl.midscale_quantile(0.006222)
    target = 1 - dnl.coverage(3.5)
    assert dnl.midscale_exceedance(quantile, 0.006222) == pytest.approx(target, rel=1e-4)
    assert quantile > 3.5 * math.sqrt(527) * 0.006222
    with pytest.raises(SizingError, match="sigmas"):
        dnl.midscale_quantile(0.006, sigmas=0.5)


# ------------------------------------------------------------------
# Hand-built weight sets
# ------------------------------------------------------------------
# One unit of B8 short on P. The halves of B8 that a first decision of 1
# leaves in place sit in the width of 512, those of a 0 in that of 511.
# The P side's other steps grow by 528/527.5.
SHORT_P = SAR10.total_cu / (SAR10.total_cu - 0.5)


@pytest.mark.parametrize("half, width_511, width_512", [
    ("up",   0.5 + 0.5 * SHORT_P, 0.5),
    ("down", 0.5,                 0.5 + 0.5 * SHORT_P),
])
def test_one_short_unit_of_b8(half, width_511, width_512):
    dac = hand_built((dnl.P, "B8", half))
    got = widths(dac, [511, 512])[0]
    assert got == pytest.approx([width_511, width_512], abs=4 * dnl.TOLERANCE), \
        f"B8 {half} half short: widths of 511 and 512 are {got}"
    assert abs(dnl.transition_levels(dac, [512])[0, 0]) <= dnl.TOLERANCE


def test_short_r_moves_the_midscale_level():
    # R's P up half is a step of the 0 path ahead of d4, so d4 turns to 1 below 0 LSB
    dac = hand_built((dnl.P, "R", "up"))
    assert dnl.transition_levels(dac, [512])[0, 0] == pytest.approx(-0.5 * SHORT_P, abs=dnl.TOLERANCE)


def test_short_r_on_both_sides_folds_midscale():
    dac = hand_built((dnl.P, "R", "up"), (dnl.N, "R", "up"))
    codes = dnl.convert(dac, [-0.75, -0.25, 0.25, 0.75, 1.75])[0]
    assert list(codes) == [511, 512, 511, 512, 513]
    levels = dnl.transition_levels(dac, [512, 513])[0]
    assert levels == pytest.approx([-0.5 * SHORT_P, 1.5 * SHORT_P], abs=dnl.TOLERANCE)


# ------------------------------------------------------------------
# Brackets
# ------------------------------------------------------------------
@pytest.mark.parametrize("bracket, holds", [(0.49, False), (0.51, True)])
def test_bracket_just_past_the_step(bracket, holds):
    # Code 513 of this set starts 0.5 LSB below its ideal level
    dac = hand_built((dnl.P, "B8", "up"))
    if holds:
        level = dnl.transition_levels(dac, [513], bracket_lsb=bracket)[0, 0]
        assert level == pytest.approx(0.5, abs=dnl.TOLERANCE)
    else:
        with pytest.raises(SizingError, match="code 513 of draw 0 is not within"):
            dnl.transition_levels(dac, [513], bracket_lsb=bracket)


def test_huge_sigma_misses_the_bracket():
    dac = dnl.draw_dac(0.5, 20, 1)
    with pytest.raises(SizingError, match="transition_levels: code"):
        dnl.transition_levels(dac, [1, 513, SAR10.code_max])
    with pytest.raises(SizingError, match="transition_levels: code"):
        dnl.midscale_study(0.5, 20, 1)


# ------------------------------------------------------------------
# Invalid arguments
# ------------------------------------------------------------------
@pytest.mark.parametrize("sigma_u", [0, -0.006, math.nan, math.inf, True, "0.006", None])
def test_bad_sigma_u(sigma_u):
    with pytest.raises(SizingError, match="sigma_u"):
        dnl.draw_dac(sigma_u, 10, 1)
    with pytest.raises(SizingError, match="sigma_u"):
        dnl.midscale_study(sigma_u, 10, 1)


@pytest.mark.parametrize("draws", [1, 0, 2.0, True, "10"])
def test_bad_draws(draws):
    with pytest.raises(SizingError, match="draws"):
        dnl.draw_dac(0.006, draws, 1)
    with pytest.raises(SizingError, match="draws"):
        dnl.largest_dnl_study(0.006, draws, 1)


@pytest.mark.parametrize("seed", [1.5, 1.0, "1", None, True, -1])
def test_bad_seed(seed):
    with pytest.raises(SizingError, match="seed"):
        dnl.draw_dac(0.006, 10, seed)
    with pytest.raises(SizingError, match="seed"):
        dnl.midscale_study(0.006, 10, seed)


def test_least_draws_is_two():
    assert dnl.draw_dac(0.006, 2, 0).draws == 2


def test_bad_parasitic_units_and_model():
    with pytest.raises(SizingError, match="cp_cu"):
        dnl.draw_dac(0.006, 10, 1, cp_cu=-1)
    with pytest.raises(SizingError, match="cp_cu"):
        dnl.draw_dac(0.006, 10, 1, cp_cu=math.nan)
    with pytest.raises(SizingError, match="errors: expected shape"):
        dnl.build_dac(np.zeros((1, 2, UNITS - 1)))
    with pytest.raises(SizingError, match="errors: not every"):
        dnl.build_dac(np.full((1, 2, UNITS), math.nan))
    with pytest.raises(SizingError, match="model"):
        dnl.draw_dac(0.006, 10, 1, model=(9, 5))


def test_bad_codes_and_inputs():
    dac = hand_built(draws=2)
    for codes, message in (([0], "outside 1 to 1023"), ([1024], "outside 1 to 1023"),
                           ([512.5], "whole numbers"), ([], "expected a list")):
        with pytest.raises(SizingError, match=message):
            dnl.transition_levels(dac, codes)
    with pytest.raises(SizingError, match="bracket_lsb"):
        dnl.transition_levels(dac, [512], bracket_lsb=0)
    with pytest.raises(SizingError, match="x_lsb: expected shape"):
        dnl.convert(dac, np.zeros((3, 4)))
    with pytest.raises(SizingError, match="x_lsb: not every"):
        dnl.convert(dac, [0.5, math.nan])


# ------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------
def test_same_seed_same_figures():
    first = dnl.midscale_study(0.006, 200, 7)
    again = dnl.midscale_study(0.006, 200, 7)
    other = dnl.midscale_study(0.006, 200, 8)
    assert first == again
    assert first["sigma_dnl_mc_lsb"] != other["sigma_dnl_mc_lsb"]
    assert first["mean_dnl_mc_lsb"] != other["mean_dnl_mc_lsb"]


# ------------------------------------------------------------------
# Largest |DNL|
# ------------------------------------------------------------------
@pytest.mark.parametrize("rows, largest", [
    ([[0.1, -0.3], [0.2, 0.05]],  [0.3, 0.2]),
    ([[-0.3, 0.1], [0.05, 0.2]],  [0.3, 0.2]),
    ([[0.3, -0.1], [-0.2, 0.05]], [0.3, 0.2]),
])
def test_largest_in_both_orders(rows, largest):
    assert list(dnl.largest_abs_dnl(rows)) == largest


def test_largest_refuses_garbled_dnl():
    for rows, message in (([0.1, 0.2], "expected shape"), ([[]], "expected shape"),
                          ([[0.1, math.nan]], "not every value")):
        with pytest.raises(SizingError, match=message):
            dnl.largest_abs_dnl(rows)
    with pytest.raises(SizingError, match="too few"):
        dnl.largest_dnl_summary([[0.1, 0.2]])
    with pytest.raises(SizingError, match="limit"):
        dnl.largest_dnl_summary([[0.1], [0.2]], limit=0)


def test_summary_at_the_limit():
    rows = [[0.5, 0.1], [-0.5000001, 0.1], [0.2, -0.4999999], [0.1, 0.3]]
    summary = dnl.largest_dnl_summary(rows, limit=0.5)
    assert summary["fraction_within_limit"] == 0.75
    assert summary["max_lsb"] == 0.5000001
    assert summary["exceed_limit_upper_95"] == pytest.approx(dnl.exceedance_bound(1, 4))


def test_union_quantile():
    probability = dnl.coverage(3.5)
    assert dnl.union_quantile([0.1], probability) == pytest.approx(0.35, abs=1e-8)
    both = dnl.union_quantile([0.1, 0.2], probability)
    assert both == dnl.union_quantile([0.2, 0.1], probability)
    assert both > dnl.union_quantile([0.2], probability)
    with pytest.raises(SizingError, match="no code has a spread"):
        dnl.union_quantile([0.0, 0.0], probability)
    with pytest.raises(SizingError, match="probability"):
        dnl.union_quantile([0.1], 1.0)


def test_exceedance_bound():
    assert dnl.exceedance_bound(0, 200) == pytest.approx(1 - 0.05 ** (1 / 200))
    assert dnl.exceedance_bound(200, 200) == 1.0
    with pytest.raises(SizingError, match="count of draws"):
        dnl.exceedance_bound(3, 2)


def test_largest_dnl_study_small():
    study = dnl.largest_dnl_study(0.006, 20, 1)
    midscale = dnl.midscale_study(0.006, 20, 1)
    assert study["draws"] == 20 and study["codes"] == SAR10.code_max - 1
    assert study["median_lsb"] <= study["max_lsb"]
    assert study["max_lsb"] >= abs(midscale["mean_dnl_mc_lsb"])
    assert study["check_quantile_normal_lsb"] < study["quantile_normal_lsb"]
