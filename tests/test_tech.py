# ------------------------------------------------------------------
# test_tech.py    layer and rule table against the kit
# ------------------------------------------------------------------
import pytest

from tallysar.errors import KitError
from tallysar.layout import tech


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rule_equals_the_kit(name):
    assert tech.kit_value(name) == pytest.approx(tech.rule(name), abs=1e-9)


def test_mcon_spacing_is_0_19():
    assert tech.rule("mcon_space") == 0.19
    assert tech.deck_rule("ct.2") == 0.19


@pytest.mark.parametrize("name", [n for n, v in tech.LAYERS.items() if v[2][0] == "deck"])
def test_layer_equals_the_deck(name):
    assert tech.deck_layer(tech.LAYERS[name][2][1]) == tech.layer(name)


@pytest.mark.parametrize("metal", ["met1", "met2", "met3"])
def test_label_and_pin_purposes_equal_the_map(metal):
    assert tech.map_datatype(metal, "LABEL") == tech.LABEL_DATATYPE
    assert tech.map_datatype(metal, "PIN") == tech.PIN_DATATYPE


def test_unknown_rule_id_fails():
    with pytest.raises(KitError, match="no rule nosuch.1"):
        tech.deck_rule("nosuch.1")


def test_missing_kit_file_fails():
    with pytest.raises(KitError, match="no file"):
        tech.kit_file("libs.tech/none.drc")


def test_wrong_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        tech.kit_file(tech.DECK, kit="nokit")
