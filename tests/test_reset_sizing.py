# ------------------------------------------------------------------
# test_reset_sizing.py    reset pfets of the comparator's drain nodes
# ------------------------------------------------------------------
import copy
import math
from types import SimpleNamespace

import pytest

from tallysar.errors import ParameterError
from tallysar.sizing import reset
from tallysar.sizing.search import SizingError

GRID     = [round(0.1 * k, 1) for k in range(1, 19)]      # swept vds, 0.1 to 1.8 V
VDD      = 1.8
TABLE_W  = 2.0                                             # table width (um)
PFET_W   = 1.25
PFET_L   = 0.15

# Capacitance a um (fF) at each bias that drain_node may ask for, keyed
# (kind, l, vds, vgs) at 1.8 V. The columns that a part must not use are
# set to 100 fF/um, so that a wrong column shows in the sum.
CAPS = {
    ("nfet", 0.5,  0.9, 0.0): {"cgd": 0.30,  "cdb": 0.50,  "cgg": 100.0},
    ("nfet", 1.0,  0.1, 0.9): {"cgd": 100.0, "cdb": 100.0, "cgg": 7.0},
    ("nfet", 0.15, 0.9, 0.0): {"cgd": 0.25,  "cdb": 0.45,  "cgg": 100.0},
    ("pfet", 0.15, 0.9, 1.8): {"cgd": 0.35,  "cdb": 0.65,  "cgg": 100.0},
}


# ------------------------------------------------------------------
# Stand-in tables
# ------------------------------------------------------------------
class StandIn:
    """gm/ID tables of fixed figures, refusing a bias they do not hold.

    The pfet's inverse current a um of width is a + b·vds at each corner,
    so that the trapezoid rule is exact on it.
    """

    def __init__(self, grid=GRID, inverse=None):
        self.grid = list(grid)
        self.inverse = inverse or {"tt": (5000.0, 0.0)}
        self.asked = []

    def table(self, kind, corner):
        return SimpleNamespace(axis=lambda position: list(self.grid) if position == 1 else [0.15, 0.5, 1.0])

    def lookup(self, kind, corner, l, vds, vsb, vgs=None):
        assert vsb == 0.0 and vgs is not None
        self.asked.append((kind, corner, l, vds, vgs))
        if not self.grid[0] - 1e-9 <= vds <= self.grid[-1] + 1e-9:
            raise SizingError(f"stand-in {kind} {corner}: vds = {vds:g} is outside the sweep")
        row = {"w": TABLE_W}
        if kind == "pfet":
            a, b = self.inverse[corner]
            row["id"] = TABLE_W / (a + b * vds)

        # a bias the table does not hold gives nan, which spoils the sum
        key = next((k for k in CAPS if k[0] == kind
                    and all(math.isclose(x, y, abs_tol=1e-12) for x, y in zip(k[1:], (l, vds, vgs)))), None)
        caps = CAPS[key] if key else {"cgd": math.nan, "cdb": math.nan, "cgg": math.nan}
        row.update({name: 1e-15 * TABLE_W * value for name, value in caps.items()})
        return row


def small_params():
    """A small comparator with no spare slot on dp: eight units drain to it."""
    return {
        "kit":         "sky130",
        "input":       {"unit_w": 0.84, "unit_l": 0.5, "unit_fingers": 1, "signal": 2, "ripple": [1, 1, 1, 1, 2]},
        "tail":        {"w": 2.0,  "l": 0.15, "fingers": 2},
        "latch_n":     {"w": 1.5,  "l": 0.15, "fingers": 2},
        "latch_p":     {"w": 1.0,  "l": 0.15, "fingers": 2},
        "reset":       {"w": 1.0,  "l": 0.15, "fingers": 1},
        "drain_reset": {"w": PFET_W, "l": PFET_L, "fingers": 1},
        "load":        {"w": 2.0,  "l": 1.0,  "fingers": 3},
        "logic":       {"l": 0.15, "wn": 0.5, "wp": 1.0},
        "buffer":      {"l": 0.15, "wn": 1.0, "wp": 2.0},
        "ready":       {"l": 0.15, "wn": 0.5, "wp": 1.0},
    }


# ------------------------------------------------------------------
# Drain node
# ------------------------------------------------------------------
def test_drain_node_by_hand():
    node = reset.drain_node(StandIn(), "tt", VDD, small_params(), 1.2, 0.587, 5)
    hand = {"units":  8 * 0.84 * (0.30 + 0.50),
            "load":   3 * 2.0 * 7.0,
            "latch":  2 * 1.5 * (0.25 + 0.45),
            "reset":  5 * PFET_W * (0.35 + 0.65),
            "wiring": 8 * 0.587 * 1.2}
    assert node["units_on_node"] == 8
    assert node["parts_ff"] == pytest.approx(hand, rel=1e-12)
    assert node["total_ff"] == pytest.approx(sum(hand.values()), rel=1e-12)


def test_drain_node_takes_the_finger_count_given():
    one = reset.drain_node(StandIn(), "tt", VDD, small_params(), 1.0, 0.587, 1)
    nine = reset.drain_node(StandIn(), "tt", VDD, small_params(), 1.0, 0.587, 9)
    assert nine["total_ff"] - one["total_ff"] == pytest.approx(8 * PFET_W * 1.0, rel=1e-12)


# Spare slots of the array hold dummies whose source is dp, so their
# diffusion and wiring load the node as a unit's do.
def test_drain_node_counts_the_spare_dummies_on_dp():
    params = small_params()
    params["input"]["ripple"] = [2, 2, 2, 2, 2]
    node = reset.drain_node(StandIn(), "tt", VDD, params, 1.0, 0.5, 1)
    assert node["units_on_node"] == 12 + 4
    assert node["parts_ff"]["wiring"] == pytest.approx(16 * 0.5, rel=1e-12)


def test_drain_node_refuses_garbled_parameters():
    params = small_params()
    params["drain_reset"]["w"] = 0.41
    with pytest.raises(ParameterError, match="drain_reset.w"):
        reset.drain_node(StandIn(), "tt", VDD, params, 1.0, 0.587, 1)


# ------------------------------------------------------------------
# Recovery time
# ------------------------------------------------------------------
def hand_recovery(a, b, vdd, top, fingers, c_ff, threshold):
    """C · ∫dV/I with 1/I = (a + b·v)/(N·w), the rest at I(top), then the resistor part."""
    width = fingers * PFET_W
    swept = a * (top - 0.1) + b * (top ** 2 - 0.1 ** 2) / 2
    rest = (vdd - top) * (a + b * top)
    linear = 0.1 * (a + b * 0.1) * math.log(0.1 / threshold)
    return 1e-15 * c_ff * (swept + rest + linear) / width


def test_recovery_at_a_constant_current_by_hand():
    current = 2e-4 * PFET_W * 4
    hand = 50e-15 * ((VDD - 0.1) / current + 0.1 / current * math.log(0.1 / 0.01))
    found = reset.recovery_s(StandIn(inverse={"tt": (1 / 2e-4, 0.0)}), "tt", VDD, PFET_W, PFET_L, 4, 50.0, 0.01)
    assert found == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("vdd,top", [(1.8, 1.8), (1.75, 1.75), (1.89, 1.8)])
def test_recovery_with_a_varying_current_by_hand(vdd, top):
    tables = StandIn(inverse={"tt": (5000.0, -1000.0)})
    found = reset.recovery_s(tables, "tt", vdd, PFET_W, PFET_L, 3, 40.0, 0.005)
    assert found == pytest.approx(hand_recovery(5000.0, -1000.0, vdd, top, 3, 40.0, 0.005), rel=1e-12)


# Beyond the sweep the current stays at its last swept value; the
# current at 1.89 V itself would give a shorter time.
def test_recovery_beyond_the_sweep_keeps_the_last_current():
    tables = StandIn(inverse={"tt": (5000.0, -1000.0)})
    found = reset.recovery_s(tables, "tt", 1.89, PFET_W, PFET_L, 1, 40.0, 0.01)
    swept = reset.recovery_s(tables, "tt", 1.8, PFET_W, PFET_L, 1, 40.0, 0.01)
    assert found - swept == pytest.approx(1e-15 * 40.0 * 0.09 * (5000.0 - 1800.0) / PFET_W, rel=1e-9)


def test_more_fingers_and_a_looser_threshold_are_faster():
    tables = StandIn(inverse={"tt": (5000.0, -1000.0)})

    def time(fingers, threshold):
        return reset.recovery_s(tables, "tt", VDD, PFET_W, PFET_L, fingers, 40.0, threshold)

    assert time(2, 0.01) == pytest.approx(time(1, 0.01) / 2, rel=1e-12)
    assert time(3, 0.01) < time(2, 0.01) < time(1, 0.01)
    assert time(1, 0.02) < time(1, 0.01) < time(1, 0.001)
    saved = 1e-15 * 40.0 * 0.1 * (5000.0 - 100.0) / PFET_W * math.log(2)
    assert time(1, 0.01) - time(1, 0.02) == pytest.approx(saved, rel=1e-9)


def test_recovery_drives_the_pfet_fully_at_its_own_length():
    tables = StandIn(inverse={"tt": (5000.0, -1000.0)})
    reset.recovery_s(tables, "tt", 1.89, PFET_W, PFET_L, 1, 40.0, 0.01)
    assert tables.asked
    assert {(kind, l, vgs) for kind, _, l, _, vgs in tables.asked} == {("pfet", PFET_L, 1.89)}


@pytest.mark.parametrize("fingers,c_ff,threshold", [
    (0, 40.0, 0.01),
    (-1, 40.0, 0.01),
    (1, 0.0, 0.01),
    (1, -5.0, 0.01),
    (1, math.nan, 0.01),
    (1, 40.0, 0.1),
    (1, 40.0, 0.2),
    (1, 40.0, 0.0),
])
def test_recovery_refuses_a_case_out_of_range(fingers, c_ff, threshold):
    with pytest.raises(SizingError, match="is not a case"):
        reset.recovery_s(StandIn(), "tt", VDD, PFET_W, PFET_L, fingers, c_ff, threshold)


def test_threshold_just_under_the_linear_limit_is_a_case():
    assert reset.recovery_s(StandIn(), "tt", VDD, PFET_W, PFET_L, 1, 40.0, 0.0999) > 0


@pytest.mark.parametrize("grid", [[0.05] + GRID[1:], GRID[1:], [0.2, 0.4, 0.8, 1.8]])
def test_recovery_refuses_a_sweep_without_the_linear_limit(grid):
    with pytest.raises(SizingError, match="no swept vds at 0.1 V"):
        reset.recovery_s(StandIn(grid=grid), "tt", VDD, PFET_W, PFET_L, 1, 40.0, 0.01)


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
DESIGN = {"w": PFET_W, "l": PFET_L, "threshold_mv": 10.0, "margin": 1.5, "fingers_max": 64,
          "wiring_ff_per_unit": 0.587}
# ss_cold recovers slower, while ff_hot has the larger node, so a search
# on the node in place of the time would name the wrong corner.
CORNERS = {"ff_hot":  {"name": "ff_hot",  "vdd": VDD, "metal_factor": 1.2},
           "ss_cold": {"name": "ss_cold", "vdd": VDD, "metal_factor": 0.8}}
SPLIT = StandIn(inverse={"ff_hot": (2500.0, 0.0), "ss_cold": (10000.0, 0.0)})


def no_edge(fingers):
    return 0.0


def hand_needed(fingers, corner, edge_ns):
    """Needed time by hand at a constant current: margin · C · (vdd - 0.1 + 0.1 ln 10) / I + edge."""
    c = CORNERS[corner]
    node = reset.drain_node(SPLIT, corner, VDD, small_params(), c["metal_factor"], 0.587, fingers)
    current = fingers * PFET_W / SPLIT.inverse[corner][0]
    return 1.5 * 1e9 * 1e-15 * node["total_ff"] * (VDD - 0.1 + 0.1 * math.log(10)) / current + edge_ns


@pytest.mark.parametrize("order", [("ff_hot", "ss_cold"), ("ss_cold", "ff_hot")])
def test_slower_corner_sets_the_count_in_both_orders(order):
    corners = [CORNERS[name] for name in order]
    allowance = hand_needed(3, "ss_cold", 0.0) * 1.001
    assert hand_needed(2, "ss_cold", 0.0) > allowance > hand_needed(2, "ff_hot", 0.0)
    sized = reset.size(SPLIT, corners, small_params(), DESIGN, allowance, no_edge)
    assert sized["fingers"] == 3
    assert sized["worst"]["corner"] == "ss_cold"
    assert sized["needed_ns"] == pytest.approx(hand_needed(3, "ss_cold", 0.0), rel=1e-12)
    rows = {row["corner"]: row for row in sized["corners"]}
    assert [row["corner"] for row in sized["corners"]] == list(order)
    assert rows["ff_hot"]["node_ff"] > rows["ss_cold"]["node_ff"]
    assert [row["fingers"] for row in sized["tried"]] == [1, 2, 3]
    assert {row["corner"] for row in sized["tried"]} == {"ss_cold"}


def test_allowance_exactly_at_the_need_passes_and_just_below_takes_one_more():
    corners = list(CORNERS.values())
    first = reset.size(SPLIT, corners, small_params(), DESIGN, hand_needed(3, "ss_cold", 0.0) * 1.001, no_edge)
    exact = first["needed_ns"]
    assert reset.size(SPLIT, corners, small_params(), DESIGN, exact, no_edge)["fingers"] == 3
    below = reset.size(SPLIT, corners, small_params(), DESIGN, exact * (1 - 1e-12), no_edge)
    assert below["fingers"] == 4


def test_edge_is_taken_at_the_count_under_trial():
    asked = []

    def edge(fingers):
        asked.append(fingers)
        return 0.05 * fingers

    allowance = hand_needed(3, "ss_cold", 0.15) * 1.001
    assert hand_needed(2, "ss_cold", 0.10) > allowance
    sized = reset.size(SPLIT, list(CORNERS.values()), small_params(), DESIGN, allowance, edge)
    assert sized["fingers"] == 3 and asked == [1, 2, 3]
    assert sized["edge_ns"] == pytest.approx(0.15, rel=1e-12)
    assert sized["needed_ns"] == pytest.approx(hand_needed(3, "ss_cold", 0.15), rel=1e-12)


def test_edge_counts_against_the_allowance():
    allowance = hand_needed(3, "ss_cold", 0.0) * 1.001
    with pytest.raises(SizingError, match="3 fingers still need"):
        reset.size(SPLIT, list(CORNERS.values()), small_params(), {**DESIGN, "fingers_max": 3}, allowance,
                   lambda fingers: 0.5)


@pytest.mark.parametrize("order", [("ff_hot", "ss_cold"), ("ss_cold", "ff_hot")])
def test_beyond_the_most_fingers_fails_naming_the_corner(order):
    corners = [CORNERS[name] for name in order]
    allowance = hand_needed(3, "ss_cold", 0.0) * 1.001
    with pytest.raises(SizingError, match=r"drain reset: 2 fingers still need [0-9.]+ ns at ss_cold "
                                          r"against the [0-9.]+ ns reset allowance"):
        reset.size(SPLIT, corners, small_params(), {**DESIGN, "fingers_max": 2}, allowance, no_edge)


def test_no_corners_fails():
    with pytest.raises(SizingError, match="no corners"):
        reset.size(SPLIT, [], small_params(), DESIGN, 10.0, no_edge)


def test_sizing_leaves_the_parameters_alone():
    params = small_params()
    kept = copy.deepcopy(params)
    reset.size(SPLIT, list(CORNERS.values()), params, DESIGN, hand_needed(3, "ss_cold", 0.0) * 1.001, no_edge)
    assert params == kept
