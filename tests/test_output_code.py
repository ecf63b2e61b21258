# ------------------------------------------------------------------
# test_output_code.py    decision order and the output code
# ------------------------------------------------------------------
import math
from collections import Counter
from fractions import Fraction

import pytest

from tallysar.conversion import SAR10, ConversionError, SarModel, ideal_decisions, output_code


def ideal_code(x, model=SAR10):
    return output_code(ideal_decisions(x, model), model)


def expected_code(x, model=SAR10):
    return min(max(math.floor(x) + 2 ** model.main_bits, 0), model.code_max)


def ramp(model, step):
    """Inputs from 8 LSB below to 8 LSB above full scale, off the steps."""
    half = 2 ** model.main_bits + 8
    count = int(2 * half / step)
    return [-half + step / 2 + k * step for k in range(count)]


# ------------------------------------------------------------------
# Decision order of the SAR10 core
# ------------------------------------------------------------------
def test_sar10_table():
    names = [d.name for d in SAR10.decisions]
    assert names == ["d9", "d8", "d7", "d6", "d5", "d5r", "d4", "d3", "d2", "d1", "d0"]
    assert [d.capacitor for d in SAR10.decisions] == \
        ["B8", "B7", "B6", "B5", "B4", "R", "B3", "B2", "B1", "B0", None]
    assert [d.weight_cu for d in SAR10.decisions] == [256, 128, 64, 32, 16, 16, 8, 4, 2, 1, 0]
    assert SAR10.code_weights == (512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1)
    assert [d.cancelled for d in SAR10.decisions] == [True] * 5 + [False] * 6
    assert SAR10.total_cu == 528
    assert SAR10.code_offset == 16 and SAR10.code_max == 1023


# ------------------------------------------------------------------
# Design review O1
# ------------------------------------------------------------------
def test_the_two_inputs_of_the_review():
    assert ideal_code(Fraction(1, 4)) == 512
    assert ideal_code(Fraction(65, 4)) == 528


def test_unit_weights_would_repeat_a_code():
    # Summing Cu weights (d5r as 16) repeats code 528 at the two inputs.
    unit_weights = [2 * d.weight_cu for d in SAR10.decisions[:-1]] + [1]
    unit_weights[5] = 16
    codes = [sum(b * w for b, w in zip(ideal_decisions(x), unit_weights))
             for x in (Fraction(1, 4), Fraction(65, 4))]
    assert codes == [528, 528]


# ------------------------------------------------------------------
# Ideal ramp
# ------------------------------------------------------------------
def test_code_centres_give_every_code_once():
    codes = [ideal_code(Fraction(2 * k + 1, 2) - 512) for k in range(1024)]
    assert codes == list(range(1024))


@pytest.mark.parametrize("model", [SAR10, SarModel(9, 3), SarModel(11, 5)], ids=str)
def test_fine_ramp_has_no_missing_code_and_zero_dnl(model):
    step = Fraction(1, 8)
    codes = [ideal_code(x, model) for x in ramp(model, step)]
    assert codes == sorted(codes)
    hits = Counter(codes)
    assert set(hits) == set(range(model.code_max + 1))
    inner = [hits[c] for c in range(1, model.code_max)]
    dnl = [h * step - 1 for h in inner]
    assert max(abs(d) for d in dnl) == 0


def test_both_ends_clip():
    assert ideal_code(-600) == 0
    assert ideal_code(600) == 1023
    assert output_code([0] * 11) == 0
    assert output_code([1] * 11) == 1023
    assert ideal_code(Fraction(-1023, 2)) == 0
    assert ideal_code(Fraction(1023, 2)) == 1023


# ------------------------------------------------------------------
# Redundancy
# ------------------------------------------------------------------
def decisions_with_msb_error(x, error):
    v, bits = Fraction(x), []
    for k, decision in enumerate(SAR10.decisions):
        bit = 1 if v + (error if decision.cancelled else 0) > 0 else 0
        bits.append(bit)
        v -= decision.weight_cu if bit else -decision.weight_cu
    return bits


@pytest.mark.parametrize("error, covered", [(15.5, True), (-15.5, True), (16, True),
                                            (-16, True), (16.5, False), (-16.5, False)])
def test_redundancy_covers_16_lsb(error, covered):
    inputs = [Fraction(2 * k + 1, 8) for k in range(-4150, 4150)]
    miss = sum(output_code(decisions_with_msb_error(x, Fraction(error))) != expected_code(x)
               for x in inputs)
    assert (miss == 0) == covered


# ------------------------------------------------------------------
# Garbled decisions
# ------------------------------------------------------------------
@pytest.mark.parametrize("bits, message", [
    ([1] * 10,              "expected 11, got 10"),
    ([1] * 12,              "expected 11, got 12"),
    ([1] * 10 + [2],        "decision 11: expected 0 or 1"),
    ([True] + [0] * 10,     "decision 1: expected 0 or 1"),
    (["1"] + [0] * 10,      "decision 1: expected 0 or 1"),
])
def test_garbled_decisions_fail(bits, message):
    with pytest.raises(ConversionError, match=message):
        output_code(bits)


@pytest.mark.parametrize("n, m, message", [(9, 0, "cancelled_bits"), (9, 10, "cancelled_bits"),
                                           (1, 1, "main_bits"), (9.0, 5, "main_bits")])
def test_model_out_of_range_fails(n, m, message):
    with pytest.raises(ConversionError, match=message):
        SarModel(n, m)
