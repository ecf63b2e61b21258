# ------------------------------------------------------------------
# test_timing.py    Liberty reader and conversion timing budget
# ------------------------------------------------------------------
import dataclasses
import json

import pytest

from conftest import ROOT
from tallysar.errors import KitError
from tallysar.kit import kit_root
from tallysar.sizing import timing
from tallysar.sizing.search import SizingError

PLAN       = ROOT / "design" / "sar10" / "timing.toml"
LIBERTY    = kit_root("sky130") / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
DFF        = "sky130_fd_sc_hd__dfxtp_1"
NAND       = "sky130_fd_sc_hd__nand2_1"
PRESENT    = {"delay_1lsb_ns": 1.40, "delay_10uv_ns": 2.33, "reset_ns": 0.5}
CONVERSION = 70.0
DECISIONS  = 11

# dfxtp_1 CLK->Q, rows 3 and 4 of index_1 and columns 3 and 4 of index_2
TRANSITIONS = (0.0793701, 0.2236070)
LOADS       = (0.0040372800, 0.0114722000)
CELL_RISE   = ((0.6998657, 0.8042167), (0.7743498, 0.8784202))

FAKE = """\
library ("fake") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("fake_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.20, 0.40", \\
                        "0.30, 0.50");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.10, 0.30", \\
                        "0.20, 0.40");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.15, 0.25", "0.17, 0.27");
                }
                fall_transition ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.14, 0.24", "0.16, 0.26");
                }
                timing_sense : "negative_unate";
            }
        }
    }
}
"""


@pytest.fixture(scope="module")
def plan():
    return timing.read_plan(PLAN)


@pytest.fixture(scope="module")
def present(plan):
    return timing.budget(plan, PRESENT, CONVERSION, DECISIONS)


def fake(tmp_path, text=FAKE, name="fake.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def plan_file(tmp_path, old, new):
    text = PLAN.read_text()
    assert old in text, f"plan text: {old!r}"
    path = tmp_path / "timing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def settling_fill(logic, near_ns, settling_ns, near_balanced=2):
    """The 1 LSB delay at which the conversion holds exactly SETTLING_NS a step."""
    steps = DECISIONS - 1
    rest = CONVERSION - DECISIONS * logic - steps * settling_ns - near_balanced * near_ns
    return rest / (DECISIONS - near_balanced)


# ------------------------------------------------------------------
# Liberty reader on the kit's file
# ------------------------------------------------------------------
def test_exact_table_point_gives_the_file_values():
    got = timing.arc_timing(LIBERTY, DFF, "CLK", "Q", TRANSITIONS[0], LOADS[0])
    assert got["cell_rise"] == pytest.approx(0.6998657, abs=1e-12), "cell_rise row 3, column 3"
    assert got["cell_fall"] == pytest.approx(0.6026472, abs=1e-12), "cell_fall row 3, column 3"
    assert got["rise_transition"] == pytest.approx(0.1055592, abs=1e-12), "rise_transition"
    assert got["fall_transition"] == pytest.approx(0.0507596, abs=1e-12), "fall_transition"


def test_interpolated_point_is_bilinear():
    transition, load = 0.15, 0.008
    u = (transition - TRANSITIONS[0]) / (TRANSITIONS[1] - TRANSITIONS[0])
    v = (load - LOADS[0]) / (LOADS[1] - LOADS[0])
    low = CELL_RISE[0][0] + v * (CELL_RISE[0][1] - CELL_RISE[0][0])
    high = CELL_RISE[1][0] + v * (CELL_RISE[1][1] - CELL_RISE[1][0])
    expected = low + u * (high - low)
    got = timing.arc_timing(LIBERTY, DFF, "CLK", "Q", transition, load)["cell_rise"]
    assert got == pytest.approx(expected, abs=1e-12), "cell_rise between rows 3-4 and columns 3-4"
    assert CELL_RISE[0][0] < got < CELL_RISE[1][1]


@pytest.mark.parametrize("cell, related, pin, message", [
    ("sky130_fd_sc_hd__nand2_9", "A", "Y", "no cell sky130_fd_sc_hd__nand2_9"),
    (NAND,                       "A", "Z", "no pin Z"),
    (NAND,                       "C", "Y", "no timing arc from C to Y"),
])
def test_missing_cell_pin_or_arc_fails(cell, related, pin, message):
    with pytest.raises(SizingError, match=message):
        timing.arc_timing(LIBERTY, cell, related, pin, 0.1, 0.005)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read Liberty file"):
        timing.arc_timing(tmp_path / "none.lib", NAND, "A", "Y", 0.1, 0.005)


@pytest.mark.parametrize("transition, load, message", [
    (6.0,   0.005, "input transition: 6 ns is outside the table"),
    (0.005, 0.005, "input transition: 0.005 ns is outside the table"),
    (0.1,   1.0,   "load: 1 pF is outside the table"),
])
def test_point_outside_the_table_fails(transition, load, message):
    with pytest.raises(SizingError, match=message):
        timing.arc_timing(LIBERTY, NAND, "A", "Y", transition, load)


# ------------------------------------------------------------------
# Liberty reader on small files
# ------------------------------------------------------------------
def test_fake_file_reads(tmp_path):
    got = timing.arc_timing(fake(tmp_path), "fake_inv", "A", "Y", 0.3, 0.03)
    assert got["cell_rise"] == pytest.approx(0.35), "centre of the cell_rise table"
    assert got["cell_fall"] == pytest.approx(0.25), "centre of the cell_fall table"


def test_units_are_read_from_the_header(tmp_path):
    text = FAKE.replace('"1ns"', '"1ps"').replace('(1.0000000000, "pf")', '(1, "ff")')
    text = text.replace('index_1("0.1, 0.5")', 'index_1("100, 500")')
    text = text.replace('index_2("0.01, 0.05")', 'index_2("10, 50")')
    text = text.replace('values("0.20, 0.40", \\\n                        "0.30, 0.50")',
                        'values("200, 400", "300, 500")')
    got = timing.arc_timing(fake(tmp_path, text), "fake_inv", "A", "Y", 0.3, 0.03)
    assert got["cell_rise"] == pytest.approx(0.35), "ps and fF tables give ns"


@pytest.mark.parametrize("old, new, message", [
    ('"0.10, 0.30"', '"0.10, 0.30, 0.50"', r"garbled table, expected 2 rows of 2 values"),
    ('"0.10, 0.30"', '"0.10"',             r"garbled table, expected 2 rows of 2 values"),
    ('"0.20, 0.40", \\\n                        "0.30, 0.50"', '"0.20, 0.40"',
                                           r"garbled table, expected 2 rows of 2 values"),
    ('"0.15, 0.25"', '"0.15, fast"',       r"garbled table, 'fast' is not a number"),
    ('"0.15, 0.25"', '"0.15, nan"',        r"garbled table, 'nan' is not a finite number"),
    ('index_1("0.1, 0.5");\n                    index_2("0.01, 0.05");\n'
     '                    values("0.10',
     'index_1("0.5, 0.1");\n                    index_2("0.01, 0.05");\n'
     '                    values("0.10',    r"index_1 must hold two or more rising values"),
    ('time_unit : "1ns";', '',             r"no time_unit"),
    ('capacitive_load_unit(1.0000000000, "pf");', '', r"no capacitive_load_unit"),
    ('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
     'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";',
                                           r"template del_2_2 is indexed by"),
    ('cell_fall ("del_2_2")',  'cell_fall ("del_3_3")', r"no lu_table_template 'del_3_3'"),
    ('cell_fall ("del_2_2")',  'cell_falls ("del_2_2")', r"no cell_fall table"),
    ('related_pin : "A";',     'related_pin : "A"',     r"garbled"),
    ('        }\n    }\n}\n',  '        }\n',             r"cell fake_inv is not closed"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    assert old in FAKE, f"fake text: {old!r}"
    path = fake(tmp_path, FAKE.replace(old, new, 1))
    with pytest.raises(SizingError, match=message):
        timing.arc_timing(path, "fake_inv", "A", "Y", 0.3, 0.03)


SLOW, FAST         = '"0.20, 0.40", "0.20, 0.40"', '"0.10, 0.30", "0.10, 0.30"'
LONG, SHORT        = '"0.15, 0.25", "0.15, 0.25"', '"0.12, 0.22", "0.12, 0.22"'
RISE_VALUES        = 'values("0.20, 0.40", \\\n                        "0.30, 0.50")'
FALL_VALUES        = 'values("0.10, 0.30", \\\n                        "0.20, 0.40")'
RISE_TRANSITIONS   = 'values("0.15, 0.25", "0.17, 0.27")'
FALL_TRANSITIONS   = 'values("0.14, 0.24", "0.16, 0.26")'


@pytest.mark.parametrize("rise, fall, rise_slew, fall_slew", [
    (SLOW, FAST, LONG, SHORT),
    (FAST, SLOW, SHORT, LONG),
])
def test_stage_takes_the_slower_edge_in_both_orders(tmp_path, rise, fall, rise_slew, fall_slew):
    text = FAKE
    for old, new in ((RISE_VALUES, rise), (FALL_VALUES, fall),
                     (RISE_TRANSITIONS, rise_slew), (FALL_TRANSITIONS, fall_slew)):
        assert old in text, f"fake text: {old!r}"
        text = text.replace(old, f"values({new})")
    liberty = timing.read_liberty(fake(tmp_path, text))
    stages = [timing.Stage("fake_inv", "A", "Y", 0.01), timing.Stage("fake_inv", "A", "Y", 0.01)]
    rows = timing.stage_delays(liberty, stages, 0.1)
    assert [row["delay_ns"] for row in rows] == pytest.approx([0.20, 0.20]), "slower edge, either order"
    assert rows[0]["output_transition_ns"] == pytest.approx(0.15), "longer transition, either order"
    assert rows[1]["input_transition_ns"] == pytest.approx(0.15), "driven by the stage before"


# ------------------------------------------------------------------
# Timing plan
# ------------------------------------------------------------------
def test_committed_plan_reads(plan):
    assert plan.liberty == LIBERTY, "plan: Liberty file"
    assert [s.cell for s in plan.dac_path] == [DFF, NAND, "sky130_fd_sc_hd__buf_4"], "plan: DAC path"
    assert plan.clock_path[0].cell == "sky130_fd_sc_hd__inv_1", "plan: clock path starts at ready"
    assert (plan.near_balanced, plan.resolution_ns, plan.min_settling_ns) == (2, 0.001, 3.0)
    assert (plan.corner, plan.liberty_corner) == ("ss_cold", "ss_n40C_1v60")


def test_unsupported_kit_fails(tmp_path):
    with pytest.raises(KitError, match="'nokit' is not supported"):
        timing.read_plan(plan_file(tmp_path, 'kit            = "sky130"', 'kit = "nokit"'))


@pytest.mark.parametrize("old, new, message", [
    ("min_settling_ns = 3.0\n",       "",                             "budget.min_settling_ns: missing"),
    ("resolution_ns   = 0.001",       'resolution_ns = "1 ps"',       "budget.resolution_ns: expected a number"),
    ("near_balanced   = 2",           "near_balanced = 2.5",          "budget.near_balanced: expected a whole"),
    ("near_balanced   = 2",           "near_balanced = 2\nspare = 1", "budget.spare: unknown key"),
    ("load_pf = 0.005",               "load_pf = -0.005",             r"paths.dac\[1\].load_pf: -0.005 is outside"),
    ('pin = "Q", load_pf',            'load_pf',                      r"paths.dac\[1\].pin: expected a plain name"),
    ("sky130_fd_sc_hd__nand2_1",      "sky130_fd_sc_hd__nand2_9",     "no cell sky130_fd_sc_hd__nand2_9"),
    ('liberty_corner = "ss_n40C_1v60"', 'liberty_corner = "ss_n40C_1v61"', "cannot read Liberty file"),
    ('ff_hot  = "ff_100C_1v95"',       'ff_hot  = "ff_100C_1v96"',       "ff_100C_1v96.lib: cannot read Liberty file"),
    ('tt      = "tt_025C_1v80"',       'tt      = 25',                    "corners.tt: expected a plain name"),
    ("[corners]",                      "[corner_list]",                  "corner_list: unknown key"),
])
def test_malformed_plan_names_the_key(tmp_path, old, new, message):
    with pytest.raises(SizingError, match=message):
        timing.read_plan(plan_file(tmp_path, old, new))


# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------
def test_present_comparator_closes(present):
    rows = present["rows"]
    assert [r["decision"] for r in rows] == list(range(1, DECISIONS + 1)), "one row a decision"
    assert present["settling_ns"] >= present["min_settling_ns"], "budget closes"
    assert rows[-1]["settling_ns"] == 0.0 and rows[-1]["cycle_ns"] == pytest.approx(
        rows[-1]["comparator_ns"] + present["logic_ns"]), "last decision: latch only"
    assert rows[-1]["end_ns"] == pytest.approx(present["total_ns"])
    assert 0.0 <= present["spare_ns"] < (DECISIONS - 1) * 0.001, "settling rounded down to 1 ps"
    logic = present["logic_ns"]
    exact = (CONVERSION - 9 * 1.40 - 2 * 2.33 - DECISIONS * logic) / (DECISIONS - 1)
    assert present["settling_ns"] == pytest.approx(int(exact * 1000) / 1000, abs=1e-12)


def test_result_is_plain_json(present):
    again = json.loads(json.dumps(present))
    assert again == present, "json round trip"
    assert [row["cell"] for row in again["dac_path"]] == [DFF, NAND, "sky130_fd_sc_hd__buf_4"]
    assert present["logic_ns"] == pytest.approx(sum(row["delay_ns"] for row in present["dac_path"]))


def test_budget_just_closes_and_just_fails(plan, present):
    logic = present["logic_ns"]
    lsb = settling_fill(logic, 3.0, 3.0)
    closing = timing.budget(plan, {"delay_1lsb_ns": lsb, "delay_10uv_ns": 3.0, "reset_ns": 0.5},
                            CONVERSION, DECISIONS)
    assert closing["settling_ns"] == 3.0 and closing["margin_ns"] == 0.0, "exactly at the minimum"

    # 1 ps more over the conversion, spread over the nine 1 LSB decisions
    over = {"delay_1lsb_ns": lsb + 0.001 / 9, "delay_10uv_ns": 3.0, "reset_ns": 0.5}
    with pytest.raises(SizingError, match=r"^timing budget: 0\.001 ns missing at ss_cold: "):
        timing.budget(plan, over, CONVERSION, DECISIONS)


def test_longer_reset_path_sets_the_cycle(plan, present):
    logic, clock = present["logic_ns"], present["clock_ns"]
    lsb = settling_fill(logic, 3.0, 3.0)

    # reset path exactly logic and settling: still closes
    level = {"delay_1lsb_ns": lsb, "delay_10uv_ns": 3.0, "reset_ns": logic + 3.0 - clock}
    result = timing.budget(plan, level, CONVERSION, DECISIONS)
    assert result["settling_ns"] == 3.0 and result["reset_slack_ns"] == pytest.approx(0.0, abs=1e-9)

    # 1 ps longer: every one of the ten steps grows by it
    longer = dict(level, reset_ns=level["reset_ns"] + 0.001)
    with pytest.raises(SizingError, match=r"0\.010 ns missing at ss_cold: .*the reset path"):
        timing.budget(plan, longer, CONVERSION, DECISIONS)


@pytest.mark.parametrize("lsb, faint", [(1.0, 1.5), (1.5, 1.0)])
def test_near_balanced_decisions_take_the_slower_delay(present, plan, lsb, faint):
    result = timing.budget(plan, {"delay_1lsb_ns": lsb, "delay_10uv_ns": faint, "reset_ns": 0.5},
                           CONVERSION, DECISIONS)
    delays = [row["comparator_ns"] for row in result["rows"]]
    assert delays[-2:] == [1.5, 1.5], "near-balanced pair at the slower delay, either order"
    assert delays[:-2] == [lsb] * 9, "the other nine at 1 LSB"
    assert result["comparator"]["near_balanced_ns"] == 1.5


@pytest.mark.parametrize("comparator, message", [
    ({"delay_1lsb_ns": 1.4, "delay_10uv_ns": 2.33},                         "comparator.reset_ns: missing"),
    ({"delay_1lsb_ns": "1.4", "delay_10uv_ns": 2.33, "reset_ns": 0.5},      "comparator.delay_1lsb_ns: expected"),
    ({"delay_1lsb_ns": 1.4, "delay_10uv_ns": 2.33, "reset_ns": 0.5, "x": 1}, "comparator.x: unknown key"),
])
def test_malformed_comparator_fails(plan, comparator, message):
    with pytest.raises(SizingError, match=message):
        timing.budget(plan, comparator, CONVERSION, DECISIONS)


def test_decision_count_is_checked(plan):
    with pytest.raises(SizingError, match="decisions: expected a whole number of two or more"):
        timing.budget(plan, PRESENT, CONVERSION, 1)
    crowded = dataclasses.replace(plan, near_balanced=DECISIONS + 1)
    with pytest.raises(SizingError, match="budget.near_balanced: 12 is more than the 11 decisions"):
        timing.budget(crowded, PRESENT, CONVERSION, DECISIONS)


def test_fake_path_in_the_budget(tmp_path, plan):
    stage = timing.Stage("fake_inv", "A", "Y", 0.03)
    small = dataclasses.replace(plan, liberty=fake(tmp_path), dac_path=(stage,), clock_path=(stage,),
                                corners=(("ss_cold", fake(tmp_path)),))
    result = timing.budget(small, PRESENT, CONVERSION, DECISIONS)
    assert result["logic_ns"] == pytest.approx(0.35), "centre of the fake table, slower edge"
    assert result["clock_ns"] == pytest.approx(0.35)


# ------------------------------------------------------------------
# Clock phases at the corners
# ------------------------------------------------------------------
def fake_phases(tmp_path, plan, comparator, settling):
    stage = timing.Stage("fake_inv", "A", "Y", 0.03)
    small = dataclasses.replace(plan, dac_path=(stage,), clock_path=(stage,),
                                corners=(("slow", fake(tmp_path)),))
    return timing.phases(small, comparator, settling)["slow"]


def test_phases_of_the_fake_path_are_the_hand_values(tmp_path, plan):
    # each fake stage takes 0.35 ns at the centre of its table
    got = fake_phases(tmp_path, plan, {"delay_1lsb_ns": 1.9, "delay_10uv_ns": 2.8, "reset_ns": 2.5}, 3.0)
    assert got["logic_ns"] == pytest.approx(0.35)
    assert got["clock_ns"] == pytest.approx(0.35)
    assert got["low_ns"] == pytest.approx(0.35 + 3.0 - 0.35), "clkc rises after logic and settling"
    assert got["high_ns"] == pytest.approx(1.9 + 0.35), "high for the 1 LSB delay and the clock path"


# logic and settling take 3.35 ns after ready, the clock path 0.35 ns
@pytest.mark.parametrize("reset,low", [(2.99, 3.0), (3.01, 3.01)])
def test_longer_reset_path_sets_the_low_phase(tmp_path, plan, reset, low):
    got = fake_phases(tmp_path, plan, {"delay_1lsb_ns": 1.9, "delay_10uv_ns": 2.8, "reset_ns": reset}, 3.0)
    assert got["low_ns"] == pytest.approx(low)


def test_committed_plan_gives_every_corner_its_phases(plan, present):
    names = {name for name, _ in plan.corners}
    assert names == {"tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold", "sf_cold", "sf_hot", "fs_cold", "fs_hot"}
    phases = present["phases"]
    assert set(phases) == names
    home = phases[plan.corner]
    assert home["logic_ns"] == pytest.approx(present["logic_ns"])
    assert home["clock_ns"] == pytest.approx(present["clock_ns"])
    assert home["low_ns"] == pytest.approx(present["logic_ns"] + present["settling_ns"] - present["clock_ns"])
    assert phases["ff_hot"]["clock_ns"] < phases["tt"]["clock_ns"] < phases["ss_cold"]["clock_ns"]
