# ------------------------------------------------------------------
# test_comp_netlist.py    sar10_comp netlist generator
# ------------------------------------------------------------------
import copy
import json
import re
from collections import Counter

import pytest

from conftest import ROOT
from tallysar.__main__ import main
from tallysar.cells import sar10_comp
from tallysar.errors import KitError, ParameterError
from tallysar.kit import model_name


# ------------------------------------------------------------------
# Committed schematic
# ------------------------------------------------------------------
def test_committed_schematic_is_generated(comp_params):
    committed = (ROOT / "design" / "sar10" / "sar10_comp.spice").read_text()
    assert committed == sar10_comp.schematic(comp_params)


def test_no_instance_multiplier(comp_params):
    text = sar10_comp.schematic(comp_params)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


# ------------------------------------------------------------------
# Input pairs
# ------------------------------------------------------------------
def test_unit_counts_follow_the_record(comp_params):
    devs = sar10_comp.devices(comp_params)
    fingers = comp_params["input"]["unit_fingers"]
    gates = Counter(d.gate for d in devs if d.source == "tail")
    assert gates["dacp"] == gates["dacn"] == comp_params["input"]["signal"] * fingers
    for i, count in enumerate(comp_params["input"]["ripple"]):
        assert gates[f"can_p{i}"] == gates[f"can_n{i}"] == count * fingers


def test_ripple_pairs_have_inverted_sense(comp_params):
    devs = sar10_comp.devices(comp_params)
    drains = {d.gate: d.drain for d in devs if d.source == "tail"}
    assert drains["dacp"] == "dp" and drains["dacn"] == "dn"
    for i in range(5):
        assert drains[f"can_p{i}"] == "dn"
        assert drains[f"can_n{i}"] == "dp"


def test_halves_are_mirror_images(comp_params):
    devs = sar10_comp.devices(comp_params)
    key = Counter((d.kind, d.w, d.l, d.drain, d.gate, d.source) for d in devs)
    mirror = sar10_comp.mirror
    mirrored = Counter((k, w, l, mirror(dr), mirror(g), mirror(s))
                       for (k, w, l, dr, g, s), n in key.items() for _ in range(n))
    assert key == mirrored


def test_every_net_has_a_mirror_image(comp_params):
    nets = {net for d in sar10_comp.devices(comp_params) for net in (d.drain, d.gate, d.source)}
    for net in nets:
        assert sar10_comp.mirror(sar10_comp.mirror(net)) == net


def test_unknown_net_has_no_mirror_image():
    with pytest.raises(KeyError, match="nonet"):
        sar10_comp.mirror("nonet")


def test_ready_nor_stacks_take_the_inputs_in_both_orders(comp_params):
    devs = {d.name: d for d in sar10_comp.devices(comp_params)}
    assert (devs["norr_pa0"].gate, devs["norr_pb0"].gate) == ("sp", "sn")
    assert (devs["norr_pa1"].gate, devs["norr_pb1"].gate) == ("sn", "sp")
    assert devs["norr_pb0"].drain == devs["norr_pb1"].drain == "rb"


def test_names_are_unique(comp_params):
    names = [d.name for d in sar10_comp.devices(comp_params)]
    assert len(names) == len(set(names))


# ------------------------------------------------------------------
# Refused parameters
# ------------------------------------------------------------------
def test_wrong_kit_is_refused(comp_params):
    comp_params["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        sar10_comp.devices(comp_params)


def test_missing_parameter_is_named(comp_params):
    del comp_params["input"]["unit_l"]
    with pytest.raises(ParameterError, match=r"input\.unit_l: missing"):
        sar10_comp.devices(comp_params)


def test_missing_table_is_named(comp_params):
    del comp_params["latch_p"]
    with pytest.raises(ParameterError, match="latch_p"):
        sar10_comp.devices(comp_params)


@pytest.mark.parametrize("section,key,value", [
    ("input", "unit_w", "wide"),
    ("tail", "fingers", 2.5),
    ("tail", "fingers", 0),
    ("input", "ripple", [1, 2, 4, 8]),
    ("logic", "wn", True),
    ("ready", "wp", "wide"),
])
def test_garbled_parameter_is_named(comp_params, section, key, value):
    comp_params[section][key] = value
    with pytest.raises(ParameterError, match=f"{section}.{key}"):
        sar10_comp.devices(comp_params)


def test_width_just_under_the_minimum(comp_params):
    comp_params["reset"]["w"] = 0.42
    sar10_comp.devices(comp_params)
    comp_params["reset"]["w"] = 0.41
    with pytest.raises(ParameterError, match="reset.w"):
        sar10_comp.devices(comp_params)


def test_length_just_under_the_minimum(comp_params):
    comp_params["input"]["unit_l"] = 0.15
    sar10_comp.devices(comp_params)
    comp_params["input"]["unit_l"] = 0.14
    with pytest.raises(ParameterError, match="input.unit_l"):
        sar10_comp.devices(comp_params)


def test_unknown_key_is_named(comp_params):
    comp_params["tail"]["width"] = 2.0
    with pytest.raises(ParameterError, match="tail.width"):
        sar10_comp.devices(comp_params)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def test_command_refuses_a_garbled_record(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text('{"comparator": {"cell": ')
    out = tmp_path / "out.spice"
    assert main(["comp", "--record", str(bad), "--schematic", str(out)]) == 2
    assert "not valid JSON" in capsys.readouterr().err
    assert not out.exists()


def test_command_refuses_a_record_without_the_comparator(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"residue": {}}))
    out = tmp_path / "out.spice"
    assert main(["comp", "--record", str(bad), "--schematic", str(out)]) == 2
    assert "no comparator.cell section" in capsys.readouterr().err
    assert not out.exists()


def test_command_refuses_a_missing_file(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert main(["comp", "--record", str(tmp_path / "none.json"), "--schematic", str(out)]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


def test_command_writes_the_schematic(tmp_path, comp_params):
    record = tmp_path / "sar10.json"
    record.write_text(json.dumps({"comparator": {"cell": comp_params}}))
    out = tmp_path / "out.spice"
    assert main(["comp", "--record", str(record), "--schematic", str(out)]) == 0
    assert out.read_text() == sar10_comp.schematic(comp_params)


# ------------------------------------------------------------------
# Reset pfets
# ------------------------------------------------------------------
def small_params():
    """A small comparator of eight units a side, independent of the sizing record."""
    return {
        "kit":         "sky130",
        "input":       {"unit_w": 1.0, "unit_l": 0.5, "unit_fingers": 1, "signal": 2, "ripple": [1, 1, 1, 1, 2]},
        "tail":        {"w": 2.0, "l": 0.15, "fingers": 2},
        "latch_n":     {"w": 1.0, "l": 0.15, "fingers": 2},
        "latch_p":     {"w": 1.0, "l": 0.15, "fingers": 2},
        "reset":       {"w": 1.0, "l": 0.15, "fingers": 4},
        "drain_reset": {"w": 1.5, "l": 0.15, "fingers": 12},
        "load":        {"w": 1.0, "l": 1.0,  "fingers": 3},
        "logic":       {"l": 0.15, "wn": 0.5, "wp": 1.0},
        "buffer":      {"l": 0.15, "wn": 1.0, "wp": 2.0},
        "ready":       {"l": 0.15, "wn": 0.5, "wp": 1.0},
    }


def reset_devices(params):
    return [d for d in sar10_comp.devices(params) if d.name.startswith("rst")]


def test_drain_and_latch_nodes_take_their_own_reset():
    devs = reset_devices(small_params())
    counts = Counter(d.name.split("_")[0] for d in devs)
    assert counts == {"rstdp": 12, "rstdn": 12, "rstlp": 4, "rstln": 4}
    for d in devs:
        node = d.name[3:5]
        assert (d.kind, d.drain, d.gate, d.source, d.body, d.group) == ("pfet", node, "clkc", "vdd", "vdd", "reset")
        assert (d.w, d.l) == ((1.5, 0.15) if node in ("dp", "dn") else (1.0, 0.15))


def test_every_node_takes_the_reset_without_a_drain_reset():
    params = small_params()
    del params["drain_reset"]
    devs = reset_devices(params)
    assert Counter(d.name.split("_")[0] for d in devs) == {"rstdp": 4, "rstdn": 4, "rstlp": 4, "rstln": 4}
    assert {(d.kind, d.w, d.l, d.gate, d.source) for d in devs} == {("pfet", 1.0, 0.15, "clkc", "vdd")}
    assert sar10_comp.check_params(params)["drain_reset"] == params["reset"]


def test_drain_reset_lines_of_the_schematic():
    text = sar10_comp.schematic(small_params())
    pfet = model_name("sky130", "pfet")
    assert re.search(rf"^Xrstdp_11 dp clkc vdd vdd {pfet} w=1.5 l=0.15$", text, re.MULTILINE)
    assert re.search(rf"^Xrstdn_11 dn clkc vdd vdd {pfet} w=1.5 l=0.15$", text, re.MULTILINE)
    assert not re.search(r"^Xrstdp_12 ", text, re.MULTILINE)
    assert not re.search(r"^Xrstlp_4 ", text, re.MULTILINE)


def test_reset_halves_are_mirror_images():
    devs = reset_devices(small_params())
    key = Counter((d.w, d.l, d.drain) for d in devs)
    assert key == Counter((w, l, sar10_comp.mirror(drain)) for (w, l, drain), n in key.items() for _ in range(n))


def test_drain_reset_width_just_under_the_minimum():
    params = small_params()
    params["drain_reset"]["w"] = 0.42
    sar10_comp.devices(params)
    params["drain_reset"]["w"] = 0.41
    with pytest.raises(ParameterError, match=r"drain_reset\.w: 0.41 um is below"):
        sar10_comp.devices(params)


@pytest.mark.parametrize("key,value", [("fingers", 0), ("fingers", 2.5), ("l", 0.14), ("w", "wide")])
def test_garbled_drain_reset_is_named(key, value):
    params = small_params()
    params["drain_reset"][key] = value
    with pytest.raises(ParameterError, match=rf"drain_reset\.{key}"):
        sar10_comp.devices(params)


def test_drain_reset_without_a_count_is_named():
    params = small_params()
    del params["drain_reset"]["fingers"]
    with pytest.raises(ParameterError, match=r"drain_reset\.fingers: missing"):
        sar10_comp.devices(params)


def test_unknown_drain_reset_key_is_named():
    params = small_params()
    params["drain_reset"]["width"] = 1.5
    with pytest.raises(ParameterError, match=r"drain_reset\.width: unknown key"):
        sar10_comp.devices(params)


def test_record_reset_counts(comp_params):
    devs = reset_devices(comp_params)
    counts = Counter(d.name.split("_")[0] for d in devs)
    assert counts["rstdp"] == counts["rstdn"] == comp_params["drain_reset"]["fingers"]
    assert counts["rstlp"] == counts["rstln"] == comp_params["reset"]["fingers"]
