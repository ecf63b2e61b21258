# ------------------------------------------------------------------
# test_placer.py    common-centroid placer and the comparator array
# ------------------------------------------------------------------
import math
from collections import Counter

import klayout.db as db
import pytest

from tallysar.cells import sar10_comp as cell
from tallysar.errors import ParameterError
from tallysar.layout import placer
from tallysar.layout import sar10_comp as comp_layout

# signal units, ripple units of pairs 0 to 4, and fingers a unit
SETS = {
    "33-16-8-4-2-1":   (33, [1, 2, 4, 8, 16], 1),
    "47-52-25-13-6-3": (47, [3, 6, 13, 25, 52], 1),
    "20-22-11-5-3-1":  (20, [1, 3, 5, 11, 22], 1),
    "33-16-8-4-2-1x2": (33, [1, 2, 4, 8, 16], 2),
}


@pytest.fixture(params=sorted(SETS))
def counted(request, comp_params):
    signal, ripple, fingers = SETS[request.param]
    comp_params["input"].update(signal=signal, ripple=ripple, unit_fingers=fingers)
    return comp_params


def counts_of(params) -> dict[str, int]:
    found = {"sig": params["input"]["signal"]}
    found.update({f"rip{i}": n for i, n in enumerate(params["input"]["ripple"])})
    return found


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------
def test_grid_has_even_rows_and_even_rows_of_fingers(counted):
    array = cell.input_array(counted)
    assert len(array.rows) % 2 == 0 and array.slots % 2 == 0
    assert len({len(row) for row in array.rows}) == 1


def test_every_unit_and_no_more_is_placed(counted):
    array = cell.input_array(counted)
    fingers = counted["input"]["unit_fingers"]
    placed = Counter(group for row in array.rows for group in row)
    placed.pop(placer.DUMMY, None)
    assert placed == {g: n * fingers for g, n in counts_of(counted).items()}


def test_fingers_of_a_unit_are_adjacent(counted):
    array = cell.input_array(counted)
    fingers = counted["input"]["unit_fingers"]
    for row in array.rows:
        for start in range(0, len(row), fingers):
            assert len(set(row[start:start + fingers])) == 1, row


def test_half_turn_maps_each_group_onto_itself_but_the_leftovers(counted):
    array = cell.input_array(counted)
    turned = [row[::-1] for row in array.rows[::-1]]
    fingers = counted["input"]["unit_fingers"]
    moved = Counter()
    for row, image in zip(array.rows, turned):
        for group, other in zip(row[::fingers], image[::fingers]):
            if group != other:
                moved[group] += 1
    counts = Counter(group for row in array.rows for group in row[::fingers])
    assert moved == {g: 1 for g, n in counts.items() if n % 2}


# ------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------
def test_each_group_of_a_side_centres_on_its_half(counted):
    array = cell.input_array(counted)
    pitch = counted["input"]["unit_fingers"]
    for net, (x, y) in comp_layout.centroids(counted).items():
        side = -1 if net in cell.P_HALF else 1
        assert abs(x - side * array.slots / 2) <= pitch and abs(y) <= 1, net


def test_both_sides_of_every_pair_centre_on_the_array(counted):
    found = comp_layout.centroids(counted)
    pitch = counted["input"]["unit_fingers"]
    for p_net in ["dacp"] + [f"can_n{i}" for i in range(cell.PAIRS)]:
        (xp, yp), (xn, yn) = found[p_net], found[cell.mirror(p_net)]
        assert abs(xp + xn) / 2 <= pitch and abs(yp + yn) / 2 <= 1, p_net


# ------------------------------------------------------------------
# Interleaving
# ------------------------------------------------------------------
def test_ripple_units_sit_between_signal_units(counted):
    """A run of one ripple group between two signal units is no longer
    than its count over the signal count allows, so one unit at most
    where the signal group is the larger."""
    array = cell.input_array(counted)
    fingers = counted["input"]["unit_fingers"]
    counts = counts_of(counted)
    for row in array.rows:
        for group, run in placer.runs(row[::fingers], "sig").items():
            if group.startswith("rip"):
                assert run <= math.ceil(counts[group] / counts["sig"]), (group, row)


def test_ripple_groups_spread_over_every_row(counted):
    array = cell.input_array(counted)
    fingers = counted["input"]["unit_fingers"]
    rows = len(array.rows)
    for group, count in counts_of(counted).items():
        per_row = [row[::fingers].count(group) for row in array.rows]
        assert all(abs(n - count / rows) < 1.5 for n in per_row), (group, per_row)


# ------------------------------------------------------------------
# Built layout
# ------------------------------------------------------------------
def test_built_gds_is_mirror_symmetric(counted, tmp_path):
    path = tmp_path / "sar10_comp.gds"
    comp_layout.write_gds(counted, path)
    read = db.Layout()
    read.read(str(path))
    window = comp_layout.draw(counted).window
    assert comp_layout.asymmetry(comp_layout.Drawn(read, window)) == []


def test_every_array_row_ends_in_an_off_dummy(counted):
    nmos, _ = comp_layout.floor_plan(counted)
    array = [row for row in nmos if row.name == "array"]
    assert len(array) == len(cell.input_array(counted).rows)
    for row in array:
        island = row.axis
        assert island.gates[0] == island.gates[-1] == "vss"
        assert island.sds[:2] == ["vss", "tail"] and island.sds[-2:] == ["tail", "vss"]


def test_schematic_dummies_are_off_and_mirrored(counted):
    dummies = [d for d in cell.devices(counted) if d.group == "dummy"]
    assert dummies and all(d.gate == "vss" and d.body == "vss" for d in dummies)
    ends = Counter((d.drain, d.source) for d in dummies)
    assert ends == Counter((cell.mirror(d), cell.mirror(s)) for (d, s), n in ends.items() for _ in range(n))
    assert ends[("tail", "vss")] == 2 * len(cell.input_array(counted).rows)


def test_drawn_devices_follow_the_schematic(counted):
    nmos, pmos = comp_layout.floor_plan(counted)
    drawn = sum(len(island.gates) for row in nmos + pmos for island in row.islands)
    assert drawn == len(cell.devices(counted))


# ------------------------------------------------------------------
# Order and refused counts
# ------------------------------------------------------------------
def test_order_of_the_groups_does_not_matter():
    counts = {"sig": 47, "rip4": 52, "rip3": 25, "rip2": 13, "rip1": 6, "rip0": 3}
    turned = dict(reversed(list(counts.items())))
    assert list(turned) != list(counts)
    assert placer.place(counts, lead="sig") == placer.place(turned, lead="sig")


def test_order_of_unequal_generic_groups_does_not_matter():
    assert placer.place({"a": 5, "b": 12, "c": 3}) == placer.place({"c": 3, "b": 12, "a": 5})


@pytest.mark.parametrize("value", [0, -3, 2.5, "4", True, None])
def test_garbled_count_is_named_by_the_placer(value):
    with pytest.raises(ParameterError, match="rip2"):
        placer.place({"sig": 33, "rip2": value}, lead="sig")


@pytest.mark.parametrize("value", [0, -3, 2.5, "4"])
def test_garbled_signal_count_is_named(comp_params, value):
    comp_params["input"]["signal"] = value
    with pytest.raises(ParameterError, match=r"input\.signal"):
        cell.input_array(comp_params)


@pytest.mark.parametrize("value", [0, -3, 2.5, "4"])
def test_garbled_ripple_count_is_named(comp_params, value):
    comp_params["input"]["ripple"][2] = value
    with pytest.raises(ParameterError, match=r"input\.ripple\[2\]"):
        cell.input_array(comp_params)


@pytest.mark.parametrize("value", [0, -1, 1.5])
def test_garbled_finger_count_is_named(comp_params, value):
    comp_params["input"]["unit_fingers"] = value
    with pytest.raises(ParameterError, match=r"input\.unit_fingers"):
        cell.devices(comp_params)


def test_missing_signal_count_is_named(comp_params):
    del comp_params["input"]["signal"]
    with pytest.raises(ParameterError, match=r"input\.signal: missing"):
        cell.input_array(comp_params)


def test_unknown_lead_is_refused():
    with pytest.raises(ParameterError, match="lead"):
        placer.place({"a": 2}, lead="b")


def test_group_named_like_the_dummies_is_refused():
    with pytest.raises(ParameterError, match="dummy"):
        placer.place({"a": 2, placer.DUMMY: 1})
