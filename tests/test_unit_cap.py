# ------------------------------------------------------------------
# test_unit_cap.py    half-unit geometry, drawing and port nets
# ------------------------------------------------------------------
import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from tallysar.benches import nets
from tallysar.cells import sar10_cu_array as cell
from tallysar.layout import sar10_cu_array as array_layout
from tallysar.layout.connectivity import ConnectivityError, port_nets
from tallysar.layout.primitives import Canvas
from tallysar.layout.unit_cap import draw_unit
from tallysar.sizing import unit_cap
from tallysar.sizing.search import SizingError

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "design" / "sar10" / "unit_cap.toml"
PARASITICS = ROOT / "design" / "sar10" / "parasitics.toml"


@pytest.fixture(scope="module")
def plan():
    return unit_cap.read_plan(PLAN)


@pytest.fixture(scope="module")
def coefficients():
    return unit_cap.magic_coefficients()


# ------------------------------------------------------------------
# Coefficients and the hand model
# ------------------------------------------------------------------
def test_coefficients_are_the_default_variant(coefficients):
    # the cap-corner variants of the same rules read 35.6 and 37.6, 80.4 and 313.0
    assert coefficients.sidewall["met1"] == (44.0, 0.25)
    assert coefficients.sidewall["met2"] == (50.0, 0.3)
    assert coefficients.overlap[("met2", "met1")] == 133.86


def test_hand_model_of_a_two_finger_unit(coefficients):
    # worked by hand: 21.96 um of facing met1 at 44/0.39, 22.10 um of met2
    # at 50/0.44 and a 0.14 x 0.28 um stub over met1 at 133.86 aF/um2
    g = unit_cap.Geometry(("met1", "met2"), "poly", "met4", 140, 140, 2, 5000, 280, 280, 280)
    hand = 21.96 * 44 / 0.39 + 22.10 * 50 / 0.44 + 0.14 * 0.28 * 133.86
    assert unit_cap.hand_capacitance_ff(g, coefficients)["total_ff"] == pytest.approx(hand / 1000, rel=1e-9)


def test_capacitance_grows_by_both_sides_of_every_finger(coefficients):
    g = unit_cap.Geometry(("met1", "met2"), "poly", "met4", 140, 140, 5, 1000, 280, 280, 280)
    longer = dataclasses.replace(g, length=2000)
    per_um = sum(2 * 5 * c / (0.14 + o) for c, o in (coefficients.sidewall["met1"], coefficients.sidewall["met2"]))
    grown = (unit_cap.hand_capacitance_ff(longer, coefficients)["total_ff"]
             - unit_cap.hand_capacitance_ff(g, coefficients)["total_ff"])
    assert grown == pytest.approx(per_um / 1000, rel=1e-9)


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------
def test_solved_unit_meets_its_target(plan, coefficients):
    g = unit_cap.solve(4.71, plan, coefficients)
    assert unit_cap.hand_capacitance_ff(g, coefficients)["total_ff"] == pytest.approx(4.71, rel=2e-3)
    assert g.aspect <= plan.aspect_max
    assert g.width == 140 and g.space == 140 and g.stack == ("met1", "met2")


def test_target_just_past_the_reach_fails(plan, coefficients):
    loose = dataclasses.replace(plan, aspect_max=100.0)
    _, reach = unit_cap.candidates(1.0, loose, coefficients)
    with pytest.raises(SizingError, match="past the"):
        unit_cap.solve(reach * 1.001, loose, coefficients)
    g = unit_cap.solve(reach * 0.999, loose, coefficients)
    assert g.fingers == plan.fingers_max


def test_two_targets_in_both_orders(plan, coefficients):
    first = [unit_cap.solve(t, plan, coefficients) for t in (4.71, 9.42)]
    second = [unit_cap.solve(t, plan, coefficients) for t in (9.42, 4.71)]
    assert first == second[::-1]
    assert first[0] != first[1]
    assert first[1].area_um2 > first[0].area_um2


def test_choice_is_the_least_area_in_both_orders(plan, coefficients):
    found, _ = unit_cap.candidates(4.71, plan, coefficients)
    small = min(found, key=lambda g: g.area_um2)
    large = max(found, key=lambda g: g.area_um2)
    assert small.area_um2 < large.area_um2
    assert unit_cap.choose([small, large]) == small
    assert unit_cap.choose([large, small]) == small


def test_no_candidate_within_the_pitch_ratio_fails(plan, coefficients):
    tight = dataclasses.replace(plan, aspect_max=1.0)
    with pytest.raises(SizingError, match="pitch ratio"):
        unit_cap.solve(4.71, tight, coefficients)


@pytest.mark.parametrize("target", [0, -1.0, float("nan"), "4.71", True])
def test_target_that_is_not_a_positive_number_fails(plan, coefficients, target):
    with pytest.raises(SizingError, match="not a positive number"):
        unit_cap.solve(target, plan, coefficients)


# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("fingers_max     = 12", "", "fingers_max is missing"),
    ('stacks          = [["met1", "met2"],', 'stacks          = [["met1", "met3"],', "skips a layer"),
    ('stacks          = [["met1", "met2"],', 'stacks          = [["met2"],', "has one layer"),
    ('shield_below    = "poly"', 'shield_below    = "met2"', "shield_below must be"),
    ('shield_above    = "met4"', 'shield_above    = "met3"', "is not above stack"),
    ("spaces_um       = [0.14, 0.20, 0.28]", 'spaces_um       = ["wide"]', "spaces_um"),
    ("length_max_um   = 8.0", "length_max_um   = 0.1", "below length_min_um"),
])
def test_garbled_plan_is_named(tmp_path, old, new, message):
    text = PLAN.read_text()
    assert old in text
    path = tmp_path / "unit_cap.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        unit_cap.read_plan(path)


def test_missing_plan_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        unit_cap.read_plan(tmp_path / "none.toml")


# ------------------------------------------------------------------
# Measured unit
# ------------------------------------------------------------------
def test_committed_measurement_is_of_the_solved_unit(plan, coefficients):
    measured = unit_cap.read_measured(PARASITICS)
    assert unit_cap.is_measured_geometry(measured, unit_cap.solve(4.71, plan, coefficients))


def test_measurement_of_another_geometry_is_told(plan, coefficients):
    measured = dict(unit_cap.read_measured(PARASITICS), fingers=4)
    assert not unit_cap.is_measured_geometry(measured, unit_cap.solve(4.71, plan, coefficients))


@pytest.mark.parametrize("old, message", [("run ", "unit.run"), ("extracted_ff ", "unit.extracted_ff is missing")])
def test_measurement_without_a_key_fails(tmp_path, old, message):
    lines = [line for line in PARASITICS.read_text().splitlines() if not line.startswith(old)]
    path = tmp_path / "parasitics.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match=message):
        unit_cap.read_measured(path)


def test_record_section(sized):
    section = sized[0]["unit_cap"]
    assert section["target_ff"] == pytest.approx(sized[0]["capacitors"]["cu_ff"] / 2)
    assert section["extracted"]["is_this_unit"]
    assert abs(section["extracted"]["hand_error_pct"]) < 25
    assert section["corner_factors"] == {"low": 0.775, "nominal": 1.0, "high": 1.225}
    assert "half unit extracted" in sized[1]


# ------------------------------------------------------------------
# Drawing and port nets
# ------------------------------------------------------------------
def one_unit(tmp_path, dummy=False, short=False):
    g = unit_cap.Geometry(("met1", "met2"), "poly", "met4", 140, 140, 5, 1625, 280, 280, 280)
    canvas = Canvas("one")
    terminals = draw_unit(canvas, g, 0, 0, dummy=dummy)
    for net, pin in (("top", terminals.top_pin), ("bot", terminals.bottom_pin)):
        canvas.label("met2", net, pin.center().x, pin.center().y, pin)
    if short:
        canvas.box("met2", terminals.top_pin.left - 200, terminals.top_pin.bottom - 100,
                   terminals.top_pin.right + 200, terminals.top_pin.bottom)
    path = tmp_path / "one.gds"
    canvas.layout.write(str(path))
    return path


def test_live_unit_keeps_its_plates_apart(tmp_path):
    found = port_nets(one_unit(tmp_path), "one", ["top", "bot"])
    assert found.matched == 2 and not found.shorted and not found.devices


def test_dummy_unit_joins_its_plates(tmp_path):
    found = port_nets(one_unit(tmp_path, dummy=True), "one", ["top", "bot"])
    assert found.shorted == [("bot", "top")] and found.matched == 0


def test_drawn_short_is_found(tmp_path):
    found = port_nets(one_unit(tmp_path, short=True), "one", ["top", "bot"])
    assert found.shorted == [("bot", "top")]


def test_open_missing_and_stray_labels_are_found(tmp_path):
    canvas = Canvas("pieces")
    for x in (0, 2000):
        canvas.box("met1", x, 0, x + 500, 500)
        canvas.label("met1", "a", x + 250, 250)
    canvas.box("met1", 4000, 0, 4500, 500)
    canvas.label("met1", "nothing", 4250, 250)
    path = tmp_path / "pieces.gds"
    canvas.layout.write(str(path))
    found = port_nets(path, "pieces", ["a", "b"])
    assert found.opened == ["a"] and found.missing == ["b"] and found.stray == ["nothing"]
    assert found.matched == 0


def test_device_layer_is_found(tmp_path):
    canvas = Canvas("device")
    canvas.box("met1", 0, 0, 500, 500)
    canvas.label("met1", "a", 250, 250)
    canvas.box("diff", 0, 1000, 500, 1500)
    path = tmp_path / "device.gds"
    canvas.layout.write(str(path))
    assert set(port_nets(path, "device", ["a"]).devices) == {"diff"}


def test_missing_layout_or_cell_fails(tmp_path):
    with pytest.raises(ConnectivityError, match="no layout"):
        port_nets(tmp_path / "none.gds", "one", ["top"])
    with pytest.raises(ConnectivityError, match="no cell"):
        port_nets(one_unit(tmp_path), "other", ["top"])


def test_array_ports_are_each_their_own_net(tmp_path, plan, coefficients):
    path = tmp_path / "array.gds"
    array_layout.write_gds(unit_cap.solve(4.71, plan, coefficients), path)
    values, faults = nets.figures(path, cell.CELL)
    assert values == {"ports": 129, "ports_matched": 129, "stray_labels": 0, "device_layers": 0}
    assert faults == []


def test_nets_bench_refuses_another_cell(tmp_path):
    with pytest.raises(Exception, match="not a metal-only cell"):
        nets.figures(tmp_path / "x.gds", "sar10_comp")


def test_committed_schematic_is_generated():
    assert (ROOT / "design" / "sar10" / "sar10_cu_array.spice").read_text() == cell.schematic()


def test_unit_positions():
    assert cell.position(0) == (0, 0) and cell.position(63) == (7, 7)
    assert cell.is_inner(9) and not cell.is_inner(8) and not cell.is_inner(56)
    assert sum(cell.is_inner(k) for k in range(cell.UNITS)) == 36
    with pytest.raises(Exception, match="outside"):
        cell.position(64)


def extracted_standin(ports, elements):
    lines = [f".subckt {cell.CELL}"] + ["+ " + " ".join(ports[i:i + 16]) for i in range(0, len(ports), 16)]
    return "\n".join(lines + elements + [".ends"]) + "\n"


def test_nets_bench_reads_the_extracted_ports(tmp_path, plan, coefficients):
    path = tmp_path / "array.gds"
    array_layout.write_gds(unit_cap.solve(4.71, plan, coefficients), path)
    elements = [f"C{k} top{k} bot{k} 4.7f" for k in range(cell.UNITS)] + ["Cv top0 vss 0.4f"]
    values, faults = nets.figures(path, cell.CELL, extracted_standin(cell.PORTS, elements))
    assert values["ports_matched"] == 129 and faults == []

    values, faults = nets.figures(path, cell.CELL, extracted_standin(cell.PORTS, elements[1:]))
    assert values["ports_matched"] == 128
    assert faults == ["port bot0 touches no extracted element"]

    swapped = cell.PORTS[1:2] + cell.PORTS[:1] + cell.PORTS[2:]
    _, faults = nets.figures(path, cell.CELL, extracted_standin(swapped, elements))
    assert faults == [f"the extracted {cell.CELL} lists other ports than its schematic"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no complete subcircuit"),
    (f".subckt {cell.CELL} top0\nC1 top0\n.ends\n", "not read"),
    (f".subckt {cell.CELL} top0\nC1 top0 vss 1f\n", "no complete subcircuit"),
])
def test_nets_bench_refuses_a_garbled_netlist(text, message):
    with pytest.raises(Exception, match=message):
        nets.extracted_nodes(text, cell.CELL)
