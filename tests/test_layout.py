# ------------------------------------------------------------------
# test_layout.py    primitives and the sar10_comp layout
# ------------------------------------------------------------------
from collections import Counter

import klayout.db as db
import pytest

from tallysar.cells import sar10_comp as cell
from tallysar.errors import KitError, ParameterError
from tallysar.layout import primitives as pr
from tallysar.layout import sar10_comp as comp_layout
from tallysar.layout import tech


def draw(kind="nfet", w=0.42, l=0.15, fingers=2):
    canvas = pr.Canvas("t")
    pr.mos(canvas, kind, w, l, ["g"] * fingers, ["s", "d", "s"][: fingers + 1] if fingers == 2
           else ["n"] * (fingers + 1))
    return canvas


def spacing_errors(canvas, layer, rule):
    return canvas.region(layer).merged().space_check(tech.nm(rule)).count()


# ------------------------------------------------------------------
# Transistor at and just past its rules
# ------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_minimum_device_keeps_cut_spacing(kind):
    canvas = draw(kind, w=0.42, l=0.15)
    assert spacing_errors(canvas, "mcon", "mcon_space") == 0
    assert spacing_errors(canvas, "licon", "licon_space") == 0
    assert spacing_errors(canvas, "poly", "poly_space") == 0
    assert canvas.region("mcon").count() > 0


def test_width_just_under_the_minimum_is_refused():
    with pytest.raises(ParameterError, match="w: 0.41 um is below"):
        draw(w=0.41)


def test_length_just_under_the_minimum_is_refused():
    with pytest.raises(ParameterError, match="l: 0.14 um is below"):
        draw(l=0.14)


def test_off_grid_size_is_refused():
    with pytest.raises(ParameterError, match="off the"):
        draw(w=0.421)


def test_wide_device_keeps_mcon_spacing():
    canvas = draw(w=2.0, l=0.3, fingers=4)
    assert spacing_errors(canvas, "mcon", "mcon_space") == 0
    assert canvas.region("mcon").merged().width_check(tech.nm("mcon_size")).count() == 0


# ------------------------------------------------------------------
# Comparator layout
# ------------------------------------------------------------------
def shapes(layout):
    top = layout.top_cell()
    out = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.begin_shapes_rec(index).each():
            out.append((info.layer, info.datatype, str(shape.shape().polygon or shape.shape().text)))
    return sorted(out)


def test_identical_parameters_give_identical_polygons(comp_params):
    first = shapes(comp_layout.layout(comp_params))
    second = shapes(comp_layout.layout(comp_params))
    assert first == second and len(first) > 1000


def test_each_side_is_common_centroid_about_its_half(comp_params):
    half_centre = cell.input_array(comp_params).slots / 2
    for net, (x, y) in comp_layout.centroids(comp_params).items():
        side = -1 if net in cell.P_HALF else 1
        assert abs(x - side * half_centre) <= 1 and abs(y) <= 1, net


def test_both_sides_of_every_pair_centre_on_the_array(comp_params):
    found = comp_layout.centroids(comp_params)
    for p_net in ["dacp"] + [f"can_n{i}" for i in range(5)]:
        (xp, yp), (xn, yn) = found[p_net], found[cell.mirror(p_net)]
        assert abs(xp + xn) / 2 <= 1 and abs(yp + yn) / 2 <= 1, p_net


@pytest.mark.xfail(reason="listed miss: the sized record holds more units of pair 4 than signal units, "
                          "so some ripple units must be neighbours")
def test_ripple_units_sit_between_signal_units(comp_params):
    for row in cell.input_array(comp_params).rows:
        for s, group in enumerate(row):
            if group != "sig":
                neighbours = [row[k] for k in (s - 1, s + 1) if 0 <= k < len(row)]
                assert all(n == "sig" for n in neighbours), row


# ------------------------------------------------------------------
# Mirror symmetry
# ------------------------------------------------------------------
def test_layout_is_symmetric(comp_params):
    drawn = comp_layout.draw(comp_params)
    assert comp_layout.asymmetry(drawn) == []
    assert [name for name, *_ in drawn.links] == ["lp", "ln", "qb", "q", "sp", "sn"]


def _plus_box(drawn, layer, box):
    drawn.layout.top_cell().shapes(drawn.layout.layer(*tech.layer(layer))).insert(box)
    return drawn


@pytest.mark.xfail(reason="listed miss: the box falls on a tail source column of the sized tail, "
                          "whose mirror image covers it")
def test_a_box_without_its_mirror_image_is_found(comp_params):
    drawn = comp_layout.draw(comp_params)
    _plus_box(drawn, "met1", db.Box(-3000, 1000, -2995, 1005))
    assert comp_layout.asymmetry(drawn) == [("68/20", "mirror", 50)]


def test_a_mirrored_pair_inside_the_window_is_not_a_half_turn(comp_params):
    drawn = comp_layout.draw(comp_params)
    low, high = drawn.window
    for x in (-3000, 2995):
        _plus_box(drawn, "met2", db.Box(x, low + 10, x + 5, low + 15))
    assert comp_layout.asymmetry(drawn) == [("69/20", "half turn", 100)]


def test_a_half_turn_pair_outside_the_window_is_not_a_mirror(comp_params):
    drawn = comp_layout.draw(comp_params)
    low, high = drawn.window
    _plus_box(drawn, "met2", db.Box(-3000, low - 100, -2995, low - 95))
    _plus_box(drawn, "met2", db.Box(2995, high + 95, 3000, high + 100))
    assert comp_layout.asymmetry(drawn) == [("69/20", "mirror", 100)]


def test_an_empty_window_is_refused(comp_params):
    drawn = comp_layout.draw(comp_params)
    drawn.window = (drawn.window[1], drawn.window[0])
    with pytest.raises(ParameterError, match="window"):
        comp_layout.asymmetry(drawn)


def test_drawn_devices_follow_the_schematic(comp_params):
    nmos, pmos = comp_layout.floor_plan(comp_params)
    drawn = sum(len(island.gates) for row in nmos + pmos for island in row.islands)
    assert drawn == len(cell.devices(comp_params))


def test_ports_and_probed_nets_are_labelled(comp_params):
    layout = comp_layout.layout(comp_params)
    texts = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == tech.LABEL_DATATYPE:
            for shape in layout.top_cell().shapes(index).each():
                if shape.is_text():
                    texts.add(shape.text_string)
    assert set(cell.PORTS) | set(cell.PROBED) <= texts


def test_layout_refuses_a_wrong_kit(comp_params):
    comp_params["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        comp_layout.layout(comp_params)


def test_layout_refuses_a_missing_parameter(comp_params):
    del comp_params["tail"]["fingers"]
    with pytest.raises(ParameterError, match="tail.fingers"):
        comp_layout.layout(comp_params)


@pytest.mark.parametrize("value", [0, -33])
def test_layout_refuses_a_count_below_one(comp_params, value):
    comp_params["input"]["signal"] = value
    with pytest.raises(ParameterError, match=r"input\.signal"):
        comp_layout.layout(comp_params)


# ------------------------------------------------------------------
# Drain-node load
# ------------------------------------------------------------------
@pytest.mark.parametrize("fingers", [1, 47])
def test_built_gds_with_a_load_is_mirror_symmetric(comp_params, fingers, tmp_path):
    comp_params["load"]["fingers"] = fingers
    path = tmp_path / "sar10_comp.gds"
    comp_layout.write_gds(comp_params, path)
    read = db.Layout()
    read.read(str(path))
    window = comp_layout.draw(comp_params).window
    assert comp_layout.asymmetry(comp_layout.Drawn(read, window)) == []


@pytest.mark.parametrize("fingers", [1, 47])
def test_load_rows_follow_the_schematic(comp_params, fingers):
    comp_params["load"]["fingers"] = fingers
    nmos, pmos = comp_layout.floor_plan(comp_params)
    names = [row.name for row in nmos]
    first, last = names.index("load"), len(names) - 1 - names[::-1].index("load")
    assert names[first - 1] == "array" and names[last + 1] == "latch"
    assert set(names[first:last + 1]) == {"load"}
    gates = Counter(gate for row in nmos[first:last + 1] for island in row.islands for gate in island.gates)
    assert gates == {"dp": fingers, "dn": fingers}
    sds = {net for row in nmos[first:last + 1] for island in row.islands for net in island.sds}
    assert sds == {"vss"}


def test_load_rows_add_no_width(comp_params):
    widths = []
    for fingers in (1, 47):
        comp_params["load"]["fingers"] = fingers
        layout = comp_layout.layout(comp_params)
        widths.append(layout.top_cell().bbox().width())
    assert widths[0] == widths[1]


@pytest.mark.parametrize("value", [-1, -47, 2.0])
def test_layout_refuses_a_negative_or_garbled_load(comp_params, value):
    comp_params["load"]["fingers"] = value
    with pytest.raises(ParameterError, match=r"load\.fingers"):
        comp_layout.layout(comp_params)


def test_layout_without_a_load_draws_no_load_rows(comp_params):
    comp_params["load"]["fingers"] = 0
    nmos, _ = comp_layout.floor_plan(comp_params)
    assert all(row.name != "load" for row in nmos)
    assert comp_layout.asymmetry(comp_layout.draw(comp_params)) == []


def test_layout_takes_other_unit_counts(comp_params):
    comp_params["input"]["signal"] = 32
    comp_params["input"]["ripple"] = [1, 2, 4, 8, 17]
    drawn = comp_layout.draw(comp_params)
    assert comp_layout.asymmetry(drawn) == []
