# ------------------------------------------------------------------
# test_layout.py    primitives and the sar10_comp layout
# ------------------------------------------------------------------
import klayout.db as db
import pytest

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


def test_centroids_lie_at_the_centre(comp_params):
    pitch = pr.mos_size(1000, 300, 2)[1] * tech.DBU
    for net, (x, y) in comp_layout.centroids(comp_params).items():
        assert abs(x) <= pitch and abs(y) <= 1, net


def test_ports_and_probed_nets_are_labelled(comp_params):
    layout = comp_layout.layout(comp_params)
    texts = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == tech.LABEL_DATATYPE:
            for shape in layout.top_cell().shapes(index).each():
                if shape.is_text():
                    texts.add(shape.text_string)
    from tallysar.cells.sar10_comp import PORTS, PROBED
    assert set(PORTS) | set(PROBED) <= texts


def test_layout_refuses_a_wrong_kit(comp_params):
    comp_params["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        comp_layout.layout(comp_params)


def test_layout_refuses_a_missing_parameter(comp_params):
    del comp_params["tail"]["fingers"]
    with pytest.raises(ParameterError, match="tail.fingers"):
        comp_layout.layout(comp_params)


def test_layout_refuses_other_unit_counts(comp_params):
    comp_params["input"]["signal"] = 32
    with pytest.raises(ParameterError, match="input.signal"):
        comp_layout.layout(comp_params)
