# ------------------------------------------------------------------
# decision.py    figures of the sar10_comp decision bench
# ------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tallysar.errors import TallysarError
from tallysar.sizing.search import greatest

LSB        = 2.652e-3
RESOLUTION = 2e-6
ONE_UV     = 1e-6
RESOLVED   = 0.8

PAIRS = ("sig", "rip0", "rip1", "rip2", "rip3", "rip4")
SIDES = {"p": 1, "n": -1}
SIZES = {"lsb": LSB, "1m": 1e-3, "100u": 100e-6, "10u": 10e-6}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(TallysarError):
    """A raw value of the deck that is missing, garbled or out of range."""


@dataclass(frozen=True)
class DelayFit:
    t0:       float
    tau:      float
    residual: float

    def delay(self, dv: float) -> float:
        return self.t0 + self.tau * math.log(1.0 / abs(dv))


def cycle(pair: str, side: str, size: str) -> str:
    return f"{pair}_{side}{size}"


SENSE_CYCLES = [cycle(pair, side, "lsb") for pair in PAIRS for side in SIDES]
DELAY_CYCLES = [cycle("sig", side, size) for size in SIZES for side in SIDES]
CYCLES       = list(dict.fromkeys(SENSE_CYCLES + DELAY_CYCLES))

RAW_NAMES = (["supply", "trip_low_v", "trip_high_v", "reset", "reset_nodes"]
             + [f"{level}_{name}" for name in CYCLES for level in ("outp", "outn")]
             + [f"delay_{name}" for name in DELAY_CYCLES])


# ------------------------------------------------------------------
# Raw values
# ------------------------------------------------------------------
def read_raw(text: str, names=RAW_NAMES, pattern=LINE) -> dict[str, float]:
    """The deck's values of the given names, each printed once."""
    wanted = set(names)
    raw: dict[str, float] = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name}: garbled value {word!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: garbled value {word!r}")
        if name in raw and raw[name] != value:
            raise BenchError(f"{name}: printed twice, as {raw[name]:g} and {value:g}")
        raw[name] = value

    missing = [name for name in names if name not in raw]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise BenchError(f"no value for {', '.join(missing[:3])}{more}")
    return raw


# ------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------
def trip_point(raw: dict[str, float]) -> float:
    """Centre of the final bisection bracket, in V."""
    low, high = raw["trip_low_v"], raw["trip_high_v"]
    width = high - low
    if not 0 < width <= RESOLUTION * (1 + 1e-6):
        raise BenchError(f"trip bracket {low:g} to {high:g} V is not within "
                         f"{RESOLUTION * 1e6:g} uV")
    return (low + high) / 2


# ------------------------------------------------------------------
# Decision sense
# ------------------------------------------------------------------
def outp_high(raw: dict[str, float], name: str) -> bool:
    """Decision of one cycle, with its resolution checked."""
    supply = raw["supply"]
    outp, outn = raw[f"outp_{name}"], raw[f"outn_{name}"]
    if abs(outp - outn) < RESOLVED * supply:
        raise BenchError(f"cycle {name}: outp {outp:g} V and outn {outn:g} V "
                         f"are not resolved")
    return outp > supply / 2


def expected_high(pair: str, side: str) -> bool:
    """outp high for +1 LSB on the signal pair, low on a ripple pair."""
    return (SIDES[side] > 0) == (pair == "sig")


def pair_sense(raw: dict[str, float]) -> dict[str, int]:
    """1 for each pair that decides +1 and -1 LSB in its own sense."""
    return {pair: int(all(outp_high(raw, cycle(pair, side, "lsb")) == expected_high(pair, side)
                          for side in SIDES))
            for pair in PAIRS}


def sense_notes(raw: dict[str, float]) -> list[str]:
    """One line for each pair with a wrong decision."""
    notes = []
    for pair, right in pair_sense(raw).items():
        if right:
            continue
        seen = ["high" if outp_high(raw, cycle(pair, side, "lsb")) else "low" for side in SIDES]
        wanted = ["high" if expected_high(pair, side) else "low" for side in SIDES]
        notes.append(f"decision: pair {pair} wrong, outp {seen[0]} at +1 LSB and {seen[1]} "
                     f"at -1 LSB, expected {wanted[0]} and {wanted[1]}")
    return notes


# ------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------
def delays(raw: dict[str, float]) -> dict[tuple[str, str], float]:
    """Clock to ready delay of the signal pair by side and size, in s.

    The 1 LSB cycles are judged by the sense test. Every other delay
    cycle must decide in the direction of its input, since the trip
    point lies within 2 uV.
    """
    out = {}
    for size in SIZES:
        for side in SIDES:
            name = cycle("sig", side, size)
            if size != "lsb" and outp_high(raw, name) != (SIDES[side] > 0):
                raise BenchError(f"cycle {name}: decided against its input")
            value = raw[f"delay_{name}"]
            if value <= 0:
                raise BenchError(f"cycle {name}: delay {value:g} s is not positive")
            out[side, size] = value
    return out


def fit_delay(points: list[tuple[float, float]]) -> DelayFit:
    """Least-squares fit of t = t0 + tau*ln(1/dv) to (dv, t) points."""
    if len(points) < 3:
        raise BenchError(f"delay fit: {len(points)} points, at least 3 are needed")
    for dv, delay in points:
        if not (math.isfinite(dv) and dv != 0 and math.isfinite(delay)):
            raise BenchError(f"delay fit: point {dv!r} V, {delay!r} s")

    xs = [math.log(1.0 / abs(dv)) for dv, _ in points]
    ys = [delay for _, delay in points]
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("delay fit: every point has the same input")
    tau = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    t0 = y_mean - tau * x_mean
    residual = max(abs(y - (t0 + tau * x)) for x, y in zip(xs, ys))
    return DelayFit(t0, tau, residual)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def figures(raw: dict[str, float]) -> dict[str, float]:
    out: dict[str, float] = {"offset_mv": 1e3 * trip_point(raw)}

    # sense
    sense = pair_sense(raw)
    for pair, right in sense.items():
        out[f"sense_{pair}"] = right
    out["pairs_right"] = sum(sense.values())

    # delays and fit
    measured = delays(raw)
    for (side, size), value in measured.items():
        out[f"delay_{side}{size}_ns"] = 1e9 * value
    fit = fit_delay([(SIDES[side] * SIZES[size], value)
                     for (side, size), value in measured.items()])
    out["tau_ps"]          = 1e12 * fit.tau
    out["t0_ns"]           = 1e9 * fit.t0
    out["delay_lsb_ns"]    = 1e9 * max(measured["p", "lsb"], measured["n", "lsb"])
    out["delay_10uv_ns"]   = 1e9 * max(measured["p", "10u"], measured["n", "10u"])
    out["delay_1uv_ns"]    = 1e9 * fit.delay(ONE_UV)
    out["fit_residual_ps"] = 1e12 * fit.residual
    for name, what in (("reset", "reset time"), ("reset_nodes", "node reset time")):
        if not 0 < raw[name] < 5e-9:
            raise BenchError(f"{what} {raw[name]:g} s is outside 0 to 5 ns")
    out["ready_reset_ns"]  = 1e9 * raw["reset"]
    out["node_reset_ns"]   = 1e9 * raw["reset_nodes"]
    out["reset_ns"]        = 1e9 * greatest((raw["reset"], raw["reset_nodes"]), what="reset time")
    return out


def report(text: str) -> list[str]:
    """Lines that the post script prints for one run of the deck."""
    raw = read_raw(text)
    lines = sense_notes(raw)
    for name, value in figures(raw).items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return lines


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
# As the bench's post script it reads run.log in SIGNOFF_DIR. Any error
# exits with 1, which makes signoff void the run.
def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("decision: no run log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        text = path.read_text()
    except OSError as error:
        print(f"decision: {path}: cannot read ({error.strerror})", file=sys.stderr)
        return 1
    try:
        lines = report(text)
    except BenchError as error:
        print(f"decision: {path}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
