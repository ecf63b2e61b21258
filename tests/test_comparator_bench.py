# ------------------------------------------------------------------
# test_comparator_bench.py    comparator deck on stand-in outputs
# ------------------------------------------------------------------
import re
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "comparator.sp"
PORTS = ("dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 "
         "can_n3 can_n4 clkc outp outn ready vdd vss")
CYCLES = 14
RIGHT = [1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0]


# ------------------------------------------------------------------
# Stand-in comparator
# ------------------------------------------------------------------
def standin(outp, delays, vdd=1.8):
    """Ideal sources that play given decisions and ready delays (ns)."""
    points_o, points_r = ["0 0"], ["0 0"]
    for k in range(CYCLES):
        rise = 2.025 + 10 * k
        level = vdd if outp[k] else 0.0
        points_o += [f"{rise + 0.2:.3f}n {0 if k == 0 else points_o[-1].split()[1]}",
                     f"{rise + 0.21:.3f}n {level}"]
        if delays[k] is not None:
            start = rise + delays[k] - 0.005
            points_r += [f"{start:.4f}n 0", f"{start + 0.01:.4f}n {vdd}",
                         f"{7 + 10 * k:.3f}n {vdd}", f"{7.01 + 10 * k:.3f}n 0"]
    return "\n".join([
        f".subckt sar10_comp {PORTS}",
        f"Vo outp vss pwl({' '.join(points_o)})",
        "Eo outn vss vdd outp 1",
        f"Vr ready vss pwl({' '.join(points_r)})",
        "Rc clkc vss 1meg",
        *[f"R{n} {n} vss 1meg" for n in PORTS.split()[:12]],
        ".ends",
    ])


def run_deck(tmp_path, outp, delays):
    lines = DECK.read_text().splitlines()
    deck = [lines[0], ".param vdd=1.8 vcm=0.9", standin(outp, delays)] + lines[1:]
    path = tmp_path / "bench.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def delays_with(**given):
    delays = [0.5] * CYCLES
    for key, value in given.items():
        delays[int(key[1:])] = value
    return delays


# ------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------
def test_right_decisions_count_six_pairs(tmp_path):
    _, figures = run_deck(tmp_path, RIGHT, delays_with())
    assert figures["pairs_right"] == 6
    assert figures["sense_rip0"] == 1


@pytest.mark.parametrize("cycle,pair", [(0, "sense_sig"), (3, "sense_rip0"), (10, "sense_rip4")])
def test_one_wrong_decision_fails_its_pair(tmp_path, cycle, pair):
    outp = list(RIGHT)
    outp[cycle] = 1 - outp[cycle]
    _, figures = run_deck(tmp_path, outp, delays_with())
    assert figures[pair] == 0
    assert figures["pairs_right"] == 5


def test_ripple_pair_with_signal_sense_fails(tmp_path):
    outp = list(RIGHT)
    outp[4], outp[5] = 1, 0
    _, figures = run_deck(tmp_path, outp, delays_with())
    assert figures["sense_rip1"] == 0


# ------------------------------------------------------------------
# Delay, the larger of two edges
# ------------------------------------------------------------------
@pytest.mark.parametrize("first,second", [(0.4, 0.7), (0.7, 0.4)])
def test_delay_is_the_larger_edge(tmp_path, first, second):
    _, figures = run_deck(tmp_path, RIGHT, delays_with(d0=first, d1=second, d12=second, d13=first))
    assert figures["delay_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["delay_tiny_ns"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("missing", ["d0", "d12"])
def test_missing_ready_edge_gives_no_delay(tmp_path, missing):
    result, figures = run_deck(tmp_path, RIGHT, delays_with(**{missing: None}))
    assert "delay_ns" not in figures and "delay_tiny_ns" not in figures
    assert re.search(r"failed|error", result.stdout + result.stderr, re.IGNORECASE)
