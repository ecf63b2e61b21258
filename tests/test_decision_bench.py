# ------------------------------------------------------------------
# test_decision_bench.py    decision deck and its figures
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from tallysar.benches import decision
from tallysar.benches.decision import LSB, BenchError

DECK    = ROOT / "benches" / "decision.sp"
STANDIN = ROOT / "tests" / "cases" / "decision_standin.sp"

# The deck's estimates of the trip point lie on this grid, so a trip
# point on it is found exactly and the delay cycles get their nominal
# inputs.
GRID = 64e-3 / 2 ** 15

# Stand-in parameters, described in the stand-in's own file
STANDIN_DEFAULTS = {
    "trip": 154 * GRID, "t0": 0.2, "tau": 0.05, "sig": 1.0,
    **{f"g{i}": 2 ** i / 33 for i in range(5)},
    "band": 0.0, "deaf": 0.0, "skew": 0.0, "swing": 1.0, "faint": 0.0, "ready": 1, "idle": 0,
    "reset": 0.3, "nodes": 0.2, "apart": 0.0,
}


# ------------------------------------------------------------------
# Deck on the stand-in
# ------------------------------------------------------------------
def run_deck(tmp_path, **changes):
    """Run the deck on the stand-in; returns the ngspice result and log."""
    unknown = set(changes) - set(STANDIN_DEFAULTS)
    assert not unknown, f"no stand-in parameter {sorted(unknown)}"
    params = {**STANDIN_DEFAULTS, **changes}

    # signoff runs ngspice in its HSPICE-compatible mode with ten digits,
    # so the stand-in runs do too.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")

    lines = DECK.read_text().splitlines()
    deck = ([lines[0], ".param vdd=1.8 vcm=0.9"]
            + [f".param standin_{name}={value!r}" for name, value in params.items()]
            + [STANDIN.read_text()] + lines[1:])
    path = tmp_path / "run.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=60)
    (tmp_path / "run.log").write_text(result.stdout)
    return result


def figures_of(tmp_path, **changes):
    result = run_deck(tmp_path, **changes)
    assert result.returncode == 0, result.stdout[-400:]
    assert "Error" not in result.stdout + result.stderr
    return decision.figures(decision.read_raw(result.stdout)), result.stdout


def expected_delay(t0, tau, dv):
    return t0 + tau * math.log(1 / dv)


# ------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------
@pytest.mark.parametrize("trip", [1.003e-3, -1.003e-3])
def test_offset_just_past_the_limit_is_reported(tmp_path, trip):
    figures, _ = figures_of(tmp_path, trip=trip)
    assert figures["offset_mv"] == pytest.approx(1e3 * trip, abs=1e-3)
    assert abs(figures["offset_mv"]) > 1.0
    assert figures["pairs_right"] == 6


@pytest.mark.parametrize("reset", [0.3, 0.62])
def test_reset_time_is_the_stand_in_s(tmp_path, reset):
    figures, _ = figures_of(tmp_path, reset=reset)
    assert figures["reset_ns"] == pytest.approx(reset, abs=0.03)


# The nodes' return is read where the last node comes within 10 mV of
# vdd, 0.01 ns after the stand-in's time, and up to a 20 ps time step
# later, since the stand-in's nodes rise in 20 ps.
@pytest.mark.parametrize("reset,nodes", [(0.3, 0.62), (0.62, 0.3)])
def test_reset_time_is_the_later_of_ready_and_the_nodes(tmp_path, reset, nodes):
    figures, _ = figures_of(tmp_path, reset=reset, nodes=nodes)
    assert figures["ready_reset_ns"] == pytest.approx(reset, abs=0.03)
    assert figures["node_reset_ns"] == pytest.approx(nodes + 0.02, abs=0.02)
    assert figures["reset_ns"] == pytest.approx(max(reset, nodes + 0.02), abs=0.03)


def test_drain_nodes_apart_just_inside_their_match_reset(tmp_path):
    figures, _ = figures_of(tmp_path, apart=0.9e-3)
    assert figures["node_reset_ns"] == pytest.approx(0.22, abs=0.02)


def test_drain_nodes_apart_just_past_their_match_fail(tmp_path):
    run_deck(tmp_path, apart=1.1e-3)
    with pytest.raises(BenchError, match="no value for reset_nodes"):
        decision.read_raw((tmp_path / "run.log").read_text())


def test_final_bracket_is_within_two_microvolts(tmp_path):
    run_deck(tmp_path, trip=-6.6e-3)
    raw = decision.read_raw((tmp_path / "run.log").read_text())
    assert 0 < raw["trip_high_v"] - raw["trip_low_v"] <= 2e-6
    assert raw["trip_low_v"] <= -6.6e-3 <= raw["trip_high_v"]


def test_deck_range_and_resolution():
    settings = dict(re.findall(r"^\.csparam\s+(\w+)\s*=\s*(\S+)", DECK.read_text(), re.MULTILINE))
    span, steps = float(settings["span"].rstrip("m")) * 1e-3, int(settings["steps"])
    assert span >= 30e-3
    assert 2 * span / 2 ** steps == pytest.approx(GRID)
    assert GRID <= 2e-6
    assert float(settings["lsb"].rstrip("m")) * 1e-3 == pytest.approx(LSB)


@pytest.mark.parametrize("trip,end", [(40e-3, "low at 0.031999 V"), (-40e-3, "high at -0.032001 V")])
def test_range_that_misses_the_trip_point_fails(tmp_path, trip, end):
    result = run_deck(tmp_path, trip=trip)
    assert result.returncode != 0
    assert f"outp is {end}, so the range does not bracket the trip point" in result.stdout
    assert "trip_low_v" not in result.stdout


def test_trip_point_of_zero_is_never_probed_exactly(tmp_path):
    figures, _ = figures_of(tmp_path, trip=0.0)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["pairs_right"] == 6


# ------------------------------------------------------------------
# Decision sense
# ------------------------------------------------------------------
# A pair with no effect is tested off the grid, as a real trip point
# is, because the stand-in does not resolve an input of exactly 0 V.
@pytest.mark.parametrize("fault,pair", [
    ({"band": 2e-3},                "sig"),
    ({"g0": -1 / 33},               "rip0"),
    ({"g4": -16 / 33},              "rip4"),
    ({"g0": 0.0, "trip": 0.3e-3},   "rip0"),
    ({"g3": 0.0, "trip": -0.3e-3},  "rip3"),
])
def test_wrong_decision_lowers_pairs_right(tmp_path, fault, pair):
    figures, _ = figures_of(tmp_path, **fault)
    assert figures["pairs_right"] == 5
    assert figures[f"sense_{pair}"] == 0
    log = tmp_path / "run.log"
    assert any(line.startswith(f"decision: pair {pair} wrong")
               for line in decision.report(log.read_text()))


# ------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------
def test_delay_fit_recovers_the_standin(tmp_path):
    figures, _ = figures_of(tmp_path, t0=0.2, tau=0.05)
    assert figures["tau_ps"] == pytest.approx(50, abs=0.5)
    assert figures["t0_ns"] == pytest.approx(0.2, abs=0.005)
    assert figures["delay_lsb_ns"] == pytest.approx(expected_delay(0.2, 0.05, LSB), abs=0.002)
    assert figures["delay_1uv_ns"] == pytest.approx(expected_delay(0.2, 0.05, 1e-6), abs=0.005)
    assert figures["fit_residual_ps"] < 2


@pytest.mark.parametrize("skew", [0.1, -0.1])
def test_delay_at_one_lsb_is_the_larger_side(tmp_path, skew):
    figures, _ = figures_of(tmp_path, skew=skew)
    plain = expected_delay(0.2, 0.05, LSB)
    assert figures["delay_lsb_ns"] == pytest.approx(plain + abs(skew), abs=0.002)
    assert figures["fit_residual_ps"] == pytest.approx(50, abs=2)


@pytest.mark.parametrize("deaf,name", [(1e-3, "sig_p1m"), (LSB * 16 / 33, "rip4_plsb")])
def test_missing_ready_edge_fails(tmp_path, deaf, name):
    result = run_deck(tmp_path, deaf=deaf)
    assert result.returncode != 0
    assert f"no ready edge in cycle {name}" in result.stdout


def test_unresolved_measured_cycle_fails(tmp_path):
    result = run_deck(tmp_path, faint=100e-6)
    assert result.returncode != 0
    assert "cycle sig_p100u is unresolved" in result.stdout


@pytest.mark.parametrize("fault,message", [
    ({"ready": 0},   "no ready edge in search run 0"),
    ({"idle": 1},    "ready is high at the clock edge in search run 0"),
    ({"swing": 0.7}, "search run 0 at -0.032001 V is unresolved"),
])
def test_search_run_without_a_clean_decision_fails(tmp_path, fault, message):
    result = run_deck(tmp_path, **fault)
    assert result.returncode != 0
    assert message in result.stdout


# ------------------------------------------------------------------
# Post script functions
# ------------------------------------------------------------------
def raw_values(t0=0.2e-9, tau=50e-12, trip=-6.6e-3, **changes):
    """Raw values of a run with right decisions and delays on a line."""
    raw = {"supply": 1.8, "trip_low_v": trip - 0.9e-6, "trip_high_v": trip + 0.9e-6, "reset": 0.3e-9,
           "reset_nodes": 0.2e-9}
    for name in decision.CYCLES:
        pair, rest = name.split("_")
        high = decision.expected_high(pair, rest[0]) if rest.endswith("lsb") else rest[0] == "p"
        raw[f"outp_{name}"] = 1.8 if high else 0.0
        raw[f"outn_{name}"] = 0.0 if high else 1.8
    for size, dv in decision.SIZES.items():
        for side in decision.SIDES:
            raw[f"delay_sig_{side}{size}"] = t0 + tau * math.log(1 / dv)
    raw.update(changes)
    return raw


def log_text(raw):
    return "\n".join(f"{name} = {value!r}" for name, value in raw.items()) + "\n"


def test_fit_of_made_up_delays():
    fit = decision.fit_delay([(dv, 1e-10 + 3e-11 * math.log(1 / abs(dv)))
                              for dv in (1e-5, -1e-5, 1e-4, -1e-4, 1e-3, -1e-3, LSB, -LSB)])
    assert fit.tau == pytest.approx(3e-11, rel=1e-9)
    assert fit.t0 == pytest.approx(1e-10, rel=1e-9)
    assert fit.residual == pytest.approx(0, abs=1e-18)
    assert fit.delay(1e-6) == pytest.approx(1e-10 + 3e-11 * math.log(1e6))


def test_fit_residual_shows_a_bent_point():
    points = [(dv, 2e-10 + 5e-11 * math.log(1 / dv)) for dv in (1e-5, 1e-4, 1e-3, LSB)]
    points[0] = (1e-5, points[0][1] + 8e-12)
    fit = decision.fit_delay(points)
    assert 3e-12 < fit.residual < 8e-12


@pytest.mark.parametrize("points", [[(1e-5, 1e-10), (1e-4, 1e-10)],
                                    [(1e-5, 1e-10), (-1e-5, 1e-10), (1e-5, 2e-10)],
                                    [(1e-5, 1e-10), (0.0, 1e-10), (1e-3, 2e-10)]])
def test_fit_without_spread_fails(points):
    with pytest.raises(BenchError, match="delay fit"):
        decision.fit_delay(points)


def test_figures_of_a_right_run():
    figures = decision.figures(decision.read_raw(log_text(raw_values())))
    assert figures["offset_mv"] == pytest.approx(-6.6)
    assert figures["pairs_right"] == 6
    assert figures["tau_ps"] == pytest.approx(50)
    assert figures["t0_ns"] == pytest.approx(0.2)
    assert figures["delay_1uv_ns"] == pytest.approx(0.2 + 0.05 * math.log(1e6))


@pytest.mark.parametrize("ready,nodes", [(0.6e-9, 0.5e-9), (0.5e-9, 0.6e-9)])
def test_later_of_made_up_reset_times(ready, nodes):
    figures = decision.figures(decision.read_raw(log_text(raw_values(reset=ready, reset_nodes=nodes))))
    assert figures["reset_ns"] == pytest.approx(0.6)


@pytest.mark.parametrize("plus,minus", [(0.6e-9, 0.5e-9), (0.5e-9, 0.6e-9)])
def test_larger_side_of_made_up_delays(plus, minus):
    raw = raw_values(delay_sig_plsb=plus, delay_sig_nlsb=minus)
    figures = decision.figures(decision.read_raw(log_text(raw)))
    assert figures["delay_lsb_ns"] == pytest.approx(0.6)
    assert figures["delay_plsb_ns"] == pytest.approx(1e9 * plus)
    assert figures["delay_nlsb_ns"] == pytest.approx(1e9 * minus)


@pytest.mark.parametrize("changes,pair", [
    ({"outp_sig_nlsb": 1.8, "outn_sig_nlsb": 0.0},   "sig"),
    ({"outp_rip0_plsb": 1.8, "outn_rip0_plsb": 0.0}, "rip0"),
    ({"outp_rip2_nlsb": 0.0, "outn_rip2_nlsb": 1.8}, "rip2"),
])
def test_one_wrong_decision_names_its_pair(changes, pair):
    lines = decision.report(log_text(raw_values(**changes)))
    assert f"sense_{pair} = 0" in lines
    assert "pairs_right = 5" in lines
    assert [line for line in lines if line.startswith("decision:")] == [
        line for line in lines if line.startswith(f"decision: pair {pair} wrong")]


@pytest.mark.parametrize("changes,message", [
    ({"outp_rip1_plsb": 0.9, "outn_rip1_plsb": 0.9}, "rip1_plsb: outp"),
    ({"outp_sig_p10u": 0.0, "outn_sig_p10u": 1.8},   "sig_p10u: decided against"),
    ({"delay_sig_n100u": -1e-10},                    "sig_n100u: delay"),
    ({"trip_high_v": -6.6e-3 + 1.2e-6},              "not within 2 uV"),
    ({"trip_high_v": -6.6e-3 - 1.2e-6},              "not within 2 uV"),
    ({"reset": 0.0},                                 "reset time 0 s is outside"),
    ({"reset": 5.001e-9},                            "reset time 5.001e-09 s is outside"),
    ({"reset_nodes": 0.0},                           "node reset time 0 s is outside"),
    ({"reset_nodes": 5.001e-9},                      "node reset time 5.001e-09 s is outside"),
])
def test_value_out_of_range_fails(changes, message):
    with pytest.raises(BenchError, match=message):
        decision.figures(decision.read_raw(log_text(raw_values(**changes))))


@pytest.mark.parametrize("name", ["supply", "trip_low_v", "outn_rip3_nlsb", "delay_sig_p10u", "reset",
                                  "reset_nodes"])
def test_missing_raw_value_fails(name):
    raw = raw_values()
    del raw[name]
    with pytest.raises(BenchError, match=f"no value for {name}"):
        decision.read_raw(log_text(raw))


@pytest.mark.parametrize("word", ["1.8.0", "nan", "inf", "high"])
def test_garbled_raw_value_fails(word):
    text = log_text(raw_values()).replace("outp_rip4_plsb = 0.0", f"outp_rip4_plsb = {word}")
    with pytest.raises(BenchError, match="outp_rip4_plsb: garbled"):
        decision.read_raw(text)


def test_value_printed_twice_differently_fails():
    text = log_text(raw_values()) + "delay_sig_p1m = 4e-10\n"
    with pytest.raises(BenchError, match="delay_sig_p1m: printed twice"):
        decision.read_raw(text)


# ------------------------------------------------------------------
# Post script as signoff runs it
# ------------------------------------------------------------------
def post(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "tallysar.benches.decision"], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=30)


def test_post_prints_the_figures_of_a_run(tmp_path):
    run_deck(tmp_path, trip=-2e-3)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(-2.0, abs=2e-3)
    assert printed["pairs_right"] == "6"


def test_post_fails_on_a_cut_log(tmp_path):
    run_deck(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().split("delay_sig_n100u")[0])
    result = post(tmp_path)
    assert result.returncode == 1
    assert "no value for" in result.stderr


def test_post_fails_without_a_log(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
