# ------------------------------------------------------------------
# test_sequence_bench.py    decisions in sequence, deck and figures
# ------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from tallysar.benches import sequence
from tallysar.benches.comparator import LINE, read_design
from tallysar.benches.decision import LSB, BenchError, read_raw
from tallysar.benches.sequence import (CLOCK_TOLERANCE, CLOSE, FULL_SCALE, RELEASE, TAIL, TEDGE,
                                       TFIRST, ClockCells, Phases)
from tallysar.spicerun import run_ngspice

DESIGN  = ROOT / "design" / "sar10" / "parasitics.toml"
CELLS   = ROOT / "tests" / "cases" / "sequence_cells.spice"
STANDIN = ROOT / "tests" / "cases" / "sequence_standin.spice"

PHASES = Phases(3.0e-9, 3.3e-9)
DELAYS = ClockCells(0.6e-9, 0.5e-9)
INPUTS = sequence.sequence()
NODES  = 1.79              # drain and latch nodes of a right run (V)

# Cycles 1, 3, ... 11 decide full scale, and the nodes read after them
# are the reset that each leaves for the small input that follows.
AFTER_FULL = [k for k, vin in enumerate(INPUTS, 1) if abs(vin) >= FULL_SCALE]

# Stand-in parameters, described in the stand-in's own file
STANDIN_DEFAULTS = {"offset": 0.0, "dp": 0.01, "dn": 0.02, "lp": 0.03, "ln": 0.005}


# ------------------------------------------------------------------
# Made-up raw values
# ------------------------------------------------------------------
def raw_values(inputs=INPUTS, phases=PHASES, **changes):
    """Raw values of a run whose every decision is right."""
    raw = {"supply": 1.8}
    for k, vin in enumerate(inputs, 1):
        high = vin > 0
        raw.update({f"outp_{k}": 1.8 if high else 0.0, f"outn_{k}": 0.0 if high else 1.8,
                    f"set_{k}": 1.8, f"clear_{k}": 0.0,
                    f"dp_{k}": NODES, f"dn_{k}": NODES, f"lp_{k}": NODES, f"ln_{k}": NODES,
                    f"low_{k}": phases.low_s})
    raw.update(changes)
    return raw


def log_text(raw):
    return "".join(f"{name} = {value!r}\n" for name, value in raw.items())


def figures_of(**changes):
    return sequence.figures(raw_values(**changes), INPUTS, PHASES)


def swapped(k):
    """Outputs of cycle k against the sign of its input."""
    raw = raw_values()
    return {f"outp_{k}": raw[f"outn_{k}"], f"outn_{k}": raw[f"outp_{k}"]}


def wrong_names(figures):
    return sorted(name for name in figures if name.startswith("wrong_") and name != "wrong_decisions")


# ------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------
def test_right_run_has_no_wrong_decision():
    figures = figures_of()
    assert figures["wrong_decisions"] == 0
    assert figures["unresolved"] == 0
    assert figures["ready_held"] == 0
    assert wrong_names(figures) == []
    assert figures["drain_diff_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["drain_short_mv"] == pytest.approx(10)
    assert figures["latch_short_mv"] == pytest.approx(10)
    assert figures["clock_low_ns"] == pytest.approx(3.3)

    # the same run through the log text
    lines = sequence.report(log_text(raw_values()), INPUTS, PHASES)
    assert "wrong_decisions = 0" in lines


@pytest.mark.parametrize("k", [1, 2, 8, 12])
def test_one_wrong_decision_names_its_cycle(k):
    figures = figures_of(**swapped(k))
    assert figures["wrong_decisions"] == 1
    assert figures["unresolved"] == 0
    assert wrong_names(figures) == [f"wrong_{k}_lsb"]
    assert figures[f"wrong_{k}_lsb"] == pytest.approx(INPUTS[k - 1] / LSB)


# Outputs apart by 1.43 V are short of 0.8 of 1.8 V, by 1.45 V are not.
@pytest.mark.parametrize("k", [2, 7])
@pytest.mark.parametrize("fault", ["apart", "set"])
def test_unresolved_decision_counts_as_wrong(k, fault):
    high = INPUTS[k - 1] > 0
    if fault == "apart":
        changes = {f"outp_{k}": 1.6 if high else 0.17, f"outn_{k}": 0.17 if high else 1.6}
    else:
        changes = {f"set_{k}": 0.8}
    figures = figures_of(**changes)
    assert figures["wrong_decisions"] == 1
    assert figures["unresolved"] == 1
    assert figures["ready_held"] == 0
    assert figures[f"wrong_{k}_lsb"] == pytest.approx(INPUTS[k - 1] / LSB)


def test_outputs_just_apart_enough_are_resolved():
    figures = figures_of(outp_2=1.6, outn_2=0.15)
    assert figures["wrong_decisions"] == 0
    assert figures["unresolved"] == 0


@pytest.mark.parametrize("k", [3, 12])
def test_ready_held_at_the_next_rise_counts_as_wrong(k):
    figures = figures_of(**{f"clear_{k}": 1.0})
    assert figures["wrong_decisions"] == 1
    assert figures["ready_held"] == 1
    assert figures["unresolved"] == 0
    assert wrong_names(figures) == [f"wrong_{k}_lsb"]


def test_two_faults_count_each_cycle():
    figures = figures_of(**swapped(4), set_9=0.0, clear_11=1.8)
    assert figures["wrong_decisions"] == 3
    assert figures["unresolved"] == 1
    assert figures["ready_held"] == 1
    assert wrong_names(figures) == ["wrong_11_lsb", "wrong_4_lsb", "wrong_9_lsb"]


# ------------------------------------------------------------------
# Reset left by a full-scale decision
# ------------------------------------------------------------------
def lowered(figure, k, volts, other=False):
    """Changes that put FIGURE at VOLTS in cycle k; OTHER lowers the other node of the pair."""
    first, second = {"drain": ("dp", "dn"), "latch": ("lp", "ln")}[figure.split("_")[0]]
    node = second if other else first
    if "_diff_" in figure:
        return {f"{node}_{k}": NODES - volts}
    return {f"{node}_{k}": 1.8 - volts}


FIGURES = ["drain_diff_mv", "latch_diff_mv", "drain_short_mv", "latch_short_mv"]


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("larger,smaller", [(1, 9), (11, 3)], ids=["first", "later"])
def test_worst_node_after_full_scale(figure, larger, smaller):
    changes = {**lowered(figure, larger, 0.05), **lowered(figure, smaller, 0.03, other=True)}
    assert figures_of(**changes)[figure] == pytest.approx(50)


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("k", [2, 6, 12])
def test_nodes_after_a_small_input_are_ignored(figure, k):
    plain = figures_of()[figure]
    assert figures_of(**lowered(figure, k, 0.5))[figure] == pytest.approx(plain)


@pytest.mark.parametrize("figure", FIGURES)
def test_nodes_after_the_last_cycle_are_ignored(figure):
    inputs = INPUTS + [FULL_SCALE]
    last = len(inputs)
    raw = raw_values(inputs, **lowered(figure, last, 0.5), **lowered(figure, 1, 0.05))
    assert sequence.figures(raw, inputs, PHASES)[figure] == pytest.approx(50)


def test_sequence_without_a_full_scale_decision_before_another_fails():
    inputs = [2 * LSB, -2 * LSB, FULL_SCALE]
    with pytest.raises(BenchError, match="no full-scale decision"):
        sequence.figures(raw_values(inputs), inputs, PHASES)


# ------------------------------------------------------------------
# Clock low against the budget
# ------------------------------------------------------------------
@pytest.mark.parametrize("k", [1, 12])
@pytest.mark.parametrize("shift", [0.9 * CLOCK_TOLERANCE, -0.9 * CLOCK_TOLERANCE])
def test_clock_low_just_inside_the_tolerance_passes(k, shift):
    figures = figures_of(**{f"low_{k}": PHASES.low_s + shift})
    assert figures["clock_low_ns"] == pytest.approx(1e9 * min(PHASES.low_s, PHASES.low_s + shift))


@pytest.mark.parametrize("k", [1, 12])
@pytest.mark.parametrize("shift", [1.1 * CLOCK_TOLERANCE, -1.1 * CLOCK_TOLERANCE])
def test_clock_low_just_past_the_tolerance_fails(k, shift):
    with pytest.raises(BenchError, match="clkc low for"):
        figures_of(**{f"low_{k}": PHASES.low_s + shift})


@pytest.mark.parametrize("first,later", [(-8e-12, 6e-12), (6e-12, -8e-12)])
def test_clock_low_is_the_shortest(first, later):
    figures = figures_of(low_1=PHASES.low_s + first, low_7=PHASES.low_s + later)
    assert figures["clock_low_ns"] == pytest.approx(3.3 - 8e-3)


# ------------------------------------------------------------------
# Missing or garbled values
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", ["supply", "outn_4", "set_12", "clear_1", "dp_5", "ln_7", "low_1"])
def test_missing_raw_value_fails(name):
    raw = raw_values()
    del raw[name]
    with pytest.raises(BenchError, match=f"no value for {name}$"):
        read_raw(log_text(raw), sequence.names(len(INPUTS)), LINE)
    with pytest.raises(BenchError, match=f"no value for {name}$"):
        sequence.report(log_text(raw), INPUTS, PHASES)


@pytest.mark.parametrize("word", ["1.8.0", "high", "nan", "inf"])
def test_garbled_raw_value_fails(word):
    text = log_text(raw_values()).replace("outp_3 = 1.8\n", f"outp_3 = {word}\n")
    with pytest.raises(BenchError, match="outp_3: garbled"):
        sequence.report(text, INPUTS, PHASES)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_non_finite_value_fails(value):
    with pytest.raises(BenchError, match="dn_3: value .* is not finite"):
        figures_of(dn_3=value)


@pytest.mark.parametrize("supply", [0.5, 3.0])
def test_supply_out_of_range_fails(supply):
    with pytest.raises(BenchError, match="supply .* is out of range"):
        figures_of(supply=supply)


# ------------------------------------------------------------------
# Clock phases of the sizing record
# ------------------------------------------------------------------
def record(**corner):
    return {"timing": {"phases": {"tt": {"high_ns": 3.0, "low_ns": 3.3, **corner}}}}


def test_phases_of_the_record():
    assert sequence.record_phases(record(), "tt") == Phases(pytest.approx(3.0e-9), pytest.approx(3.3e-9))
    assert sequence.record_phases(record(high_ns=0.1, low_ns=100), "tt").period_s == pytest.approx(100.1e-9)


@pytest.mark.parametrize("value", [{}, {"timing": {}}, {"timing": "phases"}, []])
def test_record_without_phases_fails(value):
    with pytest.raises(BenchError, match="no timing.phases section"):
        sequence.record_phases(value, "tt")


@pytest.mark.parametrize("phases", [{"ss_cold": {"high_ns": 3.0, "low_ns": 3.3}}, {}, ["tt"]])
def test_record_without_the_corner_fails(phases):
    with pytest.raises(BenchError, match="no clock phases at corner 'tt'"):
        sequence.record_phases({"timing": {"phases": phases}}, "tt")


@pytest.mark.parametrize("key,value", [
    ("high_ns", 0.099),
    ("high_ns", 100.1),
    ("low_ns",  -3.3),
    ("low_ns",  "3.3"),
    ("low_ns",  True),
    ("high_ns", None),
    ("low_ns",  float("nan")),
])
def test_bad_phase_value_fails(key, value):
    with pytest.raises(BenchError, match=f"timing.phases.tt.{key} is .*, not a time"):
        sequence.record_phases(record(**{key: value}), "tt")


def test_phase_missing_from_its_corner_fails():
    phases = {"timing": {"phases": {"tt": {"high_ns": 3.0}}}}
    with pytest.raises(BenchError, match="timing.phases.tt.low_ns is None"):
        sequence.record_phases(phases, "tt")


# ------------------------------------------------------------------
# Clock cells of the calibration run
# ------------------------------------------------------------------
def delay_log(rise="2.500000e-10", fall="4.600000e-10"):
    lines = []
    if rise is not None:
        lines.append(f"rise_delay          =  {rise} targ=  1.250000e-09 trig=  1.000000e-09")
    if fall is not None:
        lines.append(f"fall_delay          =  {fall} targ=  4.460000e-09 trig=  4.000000e-09")
    return "\n".join(lines + ["supply = 1.800000000000e+00"]) + "\n"


def test_clock_cells_of_a_calibration_log():
    assert sequence.clock_cells(delay_log()) == ClockCells(2.5e-10, 4.6e-10)


@pytest.mark.parametrize("rise,fall,name", [
    ("0.000000e+00",  "4.600000e-10", "rise_delay"),
    ("2.500000e-10",  "-1.00000e-11", "fall_delay"),
    ("5.000000e-09",  "4.600000e-10", "rise_delay"),
])
def test_clock_cells_out_of_range_fail(rise, fall, name):
    with pytest.raises(BenchError, match=f"{name}: .* is not a delay of the clock cells"):
        sequence.clock_cells(delay_log(rise, fall))


@pytest.mark.parametrize("rise,fall,name", [(None, "4.6e-10", "rise_delay"), ("2.5e-10", None, "fall_delay")])
def test_clock_cells_missing_a_delay_fail(rise, fall, name):
    with pytest.raises(BenchError, match=f"no value for {name}"):
        sequence.clock_cells(delay_log(rise, fall))


# ------------------------------------------------------------------
# Stimulus and clock source
# ------------------------------------------------------------------
def points(pwl):
    words = [float(word) for word in pwl.split()]
    return list(zip(words[0::2], words[1::2]))


def value_at(pwl, t):
    found = points(pwl)
    for (t0, v0), (t1, v1) in zip(found, found[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return found[-1][1]


def clkc_edges(inputs, phases):
    rises = [TFIRST + k * phases.period_s for k in range(len(inputs))]
    return rises, [rise + phases.high_s for rise in rises]


def test_source_puts_the_phases_on_clkc():
    first, width = sequence.source(PHASES, DELAYS)
    assert first == pytest.approx(TFIRST - 0.6e-9)
    assert width == pytest.approx(3.0e-9 - 0.5e-9 + 0.6e-9)
    assert first + DELAYS.rise_s == pytest.approx(TFIRST)
    assert first + width + DELAYS.fall_s == pytest.approx(TFIRST + PHASES.high_s)


def test_plates_are_released_before_each_rise_and_set_after_each_fall():
    vin, ctl, stop = sequence.stimulus(INPUTS, PHASES)
    rises, falls = clkc_edges(INPUTS, PHASES)
    found = points(ctl)
    releases = [t1 for (t0, v0), (t1, v1) in zip(found, found[1:]) if v0 == 1 and v1 == 0]
    closes = [t0 for (t0, v0), (t1, v1) in zip(found, found[1:]) if v0 == 0 and v1 == 1]
    assert releases == pytest.approx([rise - RELEASE for rise in rises], abs=1e-15)
    assert closes == pytest.approx([fall + CLOSE for fall in falls[:-1]], abs=1e-15)
    assert found[0] == (0.0, 1.0)
    assert found[-1][1] == 0.0
    assert stop == pytest.approx(TFIRST + len(INPUTS) * PHASES.period_s + TAIL)

    # each cycle's input holds while its plates float
    for vin_k, rise, fall in zip(INPUTS, rises, falls):
        for t in (rise - RELEASE, rise, fall, fall + CLOSE):
            assert value_at(vin, t) == pytest.approx(vin_k, abs=1e-12)
            assert value_at(ctl, t) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("low_ns,fails", [(0.61, True), (0.63, False)])
def test_low_phase_too_short_to_set_the_plates_fails(low_ns, fails):
    phases = Phases(3.0e-9, low_ns * 1e-9)
    if fails:
        with pytest.raises(BenchError, match="leaves no time to set the plates"):
            sequence.stimulus(INPUTS, phases)
    else:
        assert sequence.stimulus(INPUTS, phases)[2] > 0


@pytest.mark.parametrize("phases,delays", [
    (PHASES,                   ClockCells(0.96e-9, 0.5e-9)),
    (PHASES,                   ClockCells(0.3e-9, 3.3e-9)),
    (Phases(3.0e-9, 0.7e-9),   ClockCells(0.9e-9, 0.1e-9)),
], ids=["early", "narrow", "wide"])
def test_delays_that_leave_no_source_pulse_fail(phases, delays):
    with pytest.raises(BenchError, match="leave no source pulse"):
        sequence.source(phases, delays)


def test_deck_times_its_source_for_the_cells(tmp_path):
    design = read_design(DESIGN)
    text = sequence.deck(design, tmp_path / "h.spice", STANDIN, CELLS, 1.0, PHASES, INPUTS, DELAYS)
    params = dict(line.split()[1::2] for line in text.splitlines()
                  if line.startswith((".param", ".csparam")) and len(line.split()) == 4)
    first, width = sequence.source(PHASES, DELAYS)
    assert float(params["tsource"]) == pytest.approx(first - TEDGE / 2, abs=1e-15)
    assert float(params["twidth"]) == pytest.approx(width - TEDGE, abs=1e-15)
    assert float(params["tperiod"]) == pytest.approx(PHASES.period_s, abs=1e-15)
    assert params["cycles"] == "12"
    assert params["calibrate"] == "0"

    calibration = sequence.deck(design, tmp_path / "h.spice", STANDIN, CELLS, 1.0, PHASES, INPUTS)
    assert ".csparam cycles      = 2" in calibration
    assert ".csparam calibrate   = 1" in calibration


# ------------------------------------------------------------------
# Deck on the stand-in
# ------------------------------------------------------------------
def run_standin(folder, **changes):
    """Calibration and sequence runs of the deck on the stand-in; returns the delays and figures."""
    unknown = set(changes) - set(STANDIN_DEFAULTS)
    assert not unknown, f"no stand-in parameter {sorted(unknown)}"
    params = {**STANDIN_DEFAULTS, **changes}

    # signoff runs ngspice in its HSPICE-compatible mode, so the stand-in runs do too
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8 vcm=0.9\n"
                      + "".join(f".param standin_{name}={value!r}\n" for name, value in params.items()))
    design = read_design(DESIGN)

    run_ngspice(sequence.deck(design, header, STANDIN, CELLS, 1.0, PHASES, INPUTS, None), folder, "clock", [])
    delays = sequence.clock_cells((folder / "clock.log").read_text())
    run_ngspice(sequence.deck(design, header, STANDIN, CELLS, 1.0, PHASES, INPUTS, delays),
                folder, "sequence", [])
    log = (folder / "sequence.log").read_text()
    return delays, sequence.figures(read_raw(log, sequence.names(len(INPUTS)), LINE), INPUTS, PHASES)


def test_stand_in_decides_every_cycle_right(tmp_path):
    delays, figures = run_standin(tmp_path)

    # the stand-in's cells rise sooner than they fall, so the source must make up the difference
    assert delays.fall_s - delays.rise_s > 0.2e-9
    assert abs(figures["clock_low_ns"] - 3.3) <= 1e9 * CLOCK_TOLERANCE
    assert figures["wrong_decisions"] == 0
    assert figures["unresolved"] == 0
    assert figures["ready_held"] == 0
    assert figures["drain_diff_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["latch_diff_mv"] == pytest.approx(25, abs=1e-6)
    assert figures["drain_short_mv"] == pytest.approx(20, abs=1e-6)
    assert figures["latch_short_mv"] == pytest.approx(30, abs=1e-6)


# An offset of 1.4 mV is past +0.5 LSB (1.326 mV) and 1.25 mV is not.
@pytest.mark.parametrize("offset,wrong", [(1.4e-3, ["wrong_2_lsb"]), (1.25e-3, [])])
def test_stand_in_offset_against_half_an_lsb(tmp_path, offset, wrong):
    _, figures = run_standin(tmp_path, offset=offset)
    assert figures["wrong_decisions"] == len(wrong)
    assert figures["unresolved"] == 0
    assert wrong_names(figures) == wrong
    for name in wrong:
        assert figures[name] == pytest.approx(0.5)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


def test_command_without_a_header_or_corner_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name not in SIGNOFF}
    result = subprocess.run([sys.executable, "-m", "tallysar.benches.sequence"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert "no header given and SIGNOFF_HEADER is not set" in result.stderr
    assert result.stdout == ""


def test_command_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    folder.mkdir()
    status = sequence.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(STANDIN),
                            "--dir", str(folder)])
    assert status == 1
    assert "no corner given and SIGNOFF_CORNER is not set" in capsys.readouterr().err
    assert list(folder.iterdir()) == []


def test_command_with_a_record_without_phases_fails(tmp_path, monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    folder, empty = tmp_path / "run", tmp_path / "record.json"
    folder.mkdir()
    empty.write_text("{}\n")
    status = sequence.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(STANDIN),
                            "--dir", str(folder), "--corner", "tt", "--record", str(empty)])
    assert status == 1
    assert "no timing.phases section" in capsys.readouterr().err
    assert list(folder.iterdir()) == []
