# ------------------------------------------------------------------
# conversion.py    decision order, weights and the output code
# ------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from functools import cached_property

from tallysar.errors import TallysarError


class ConversionError(TallysarError):
    """A weight model or a decision list that cannot be converted."""


@dataclass(frozen=True)
class Decision:
    name:        str
    capacitor:   str | None
    weight_cu:   int
    code_weight: int
    cancelled:   bool


@dataclass(frozen=True)
class Capacitor:
    name:      str
    weight_cu: int
    cancelled: bool
    switched:  bool


# ------------------------------------------------------------------
# Weight model
# ------------------------------------------------------------------
@dataclass(frozen=True)
class SarModel:
    """A differential SAR with N binary main capacitors, M of them cancelled.

    The redundant capacitor R has the weight of the last cancelled one and
    is switched by its own decision. The termination unit T is never
    switched. One unit step of the DAC is one LSB.
    """

    main_bits:      int
    cancelled_bits: int

    def __post_init__(self):
        for name, value in (("main_bits", self.main_bits), ("cancelled_bits", self.cancelled_bits)):
            if isinstance(value, bool) or not isinstance(value, int):
                raise ConversionError(f"{name}: expected a whole number, got {value!r}")
        if self.main_bits < 2:
            raise ConversionError(f"main_bits: {self.main_bits} is below 2")
        if not 1 <= self.cancelled_bits <= self.main_bits:
            raise ConversionError(
                f"cancelled_bits: {self.cancelled_bits} is outside 1 to {self.main_bits}")

    @property
    def redundant_bit(self) -> int:
        return self.main_bits - self.cancelled_bits + 1

    @cached_property
    def decisions(self) -> tuple[Decision, ...]:
        n, r = self.main_bits, self.redundant_bit
        order = []
        for bit in range(n, 0, -1):
            cap = f"B{bit - 1}"
            order.append(Decision(f"d{bit}", cap, 2 ** (bit - 1), 2 ** bit, bit >= r))
            if bit == r:
                order.append(Decision(f"d{bit}r", "R", 2 ** (r - 1), 2 ** r, False))
        order.append(Decision("d0", None, 0, 1, False))
        return tuple(order)

    @cached_property
    def capacitors(self) -> tuple[Capacitor, ...]:
        caps = [Capacitor(d.capacitor, d.weight_cu, d.cancelled, True)
                for d in self.decisions if d.capacitor]
        caps.append(Capacitor("T", 1, False, False))
        return tuple(caps)

    @property
    def total_cu(self) -> int:
        return sum(c.weight_cu for c in self.capacitors)

    @property
    def code_weights(self) -> tuple[int, ...]:
        return tuple(d.code_weight for d in self.decisions)

    @property
    def code_offset(self) -> int:
        return 2 ** (self.redundant_bit - 1)

    @property
    def code_max(self) -> int:
        return 2 ** (self.main_bits + 1) - 1


SAR10 = SarModel(main_bits=9, cancelled_bits=5)


# ------------------------------------------------------------------
# Output code
# ------------------------------------------------------------------
def output_code(bits, model: SarModel = SAR10) -> int:
    """Code of one conversion from its decisions (1 or 0, in decision order).

    The code is the sum of the code weights of the decisions that are 1,
    less half the redundant code weight, clipped to the code range. The
    behavioural loop, the RTL tests and the datasheet use this function.
    """
    bits = list(bits)
    weights = model.code_weights
    if len(bits) != len(weights):
        raise ConversionError(f"decisions: expected {len(weights)}, got {len(bits)}")
    total = 0
    for k, (bit, weight) in enumerate(zip(bits, weights)):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ConversionError(f"decision {k + 1}: expected 0 or 1, got {bit!r}")
        total += bit * weight
    return min(max(total - model.code_offset, 0), model.code_max)


def ideal_decisions(x_lsb, model: SarModel = SAR10) -> list[int]:
    """Decisions of an ideal conversion of a differential input in LSB.

    A decision is 1 when the top-plate difference is above zero. Each
    decision then moves the difference by its capacitor's weight toward
    zero.
    """
    v = Fraction(x_lsb)
    bits = []
    for decision in model.decisions:
        bit = 1 if v > 0 else 0
        bits.append(bit)
        v -= decision.weight_cu if bit else -decision.weight_cu
    return bits
