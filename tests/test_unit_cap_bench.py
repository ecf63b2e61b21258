# ------------------------------------------------------------------
# test_unit_cap_bench.py    figures of the sar10_cu_array unit bench
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from tallysar.benches import unit_cap as bench
from tallysar.benches.unit_cap import PORTS, UNITS, BenchError
from tallysar.kit import finger_cap_factor

SIZED      = 4.71          # sized half unit (fF)
TOP_VSS    = 0.31          # top net to vss (fF)
BOTTOM_VSS = 0.82          # bottom net to vss (fF)
INNER      = (20, 27, 36, 43)
EDGE       = (0, 7, 56, 63)


# ------------------------------------------------------------------
# Stand-in netlists
# ------------------------------------------------------------------
def standin(units=None, extra=(), substrate=False, drop=()):
    """A 64-unit sar10_cu_array in Magic's form, unit values in fF.

    The port list is wrapped on "+" lines, as ext2spice writes long lines.
    EXTRA lines go before .ends; capacitors on a net of DROP are left out.
    """
    values = [SIZED] * UNITS if units is None else units
    lines = ["* sar10_cu_array stand-in", f".subckt sar10_cu_array {' '.join(PORTS[:40])}"]
    lines += [f"+ {' '.join(PORTS[i:i + 40])}" for i in range(40, len(PORTS), 40)]
    elements = []
    for k, value in enumerate(values):
        elements += [(f"bot{k}", f"top{k}", value), (f"top{k}", "vss", TOP_VSS), (f"bot{k}", "vss", BOTTOM_VSS)]
        if substrate:
            elements += [(f"bot{k}", "untied_substrate", 0.99), (f"top{k}", "untied_substrate", 0.036)]
    elements = [e for e in elements if e[0] not in drop and e[1] not in drop]
    lines += [f"Cw{n} {a} {b} {value * 1e-15:.9g}" for n, (a, b, value) in enumerate(elements)]
    if substrate:
        lines += ["Cs untied_substrate vss 3.82318e-15",
                  "Rfloat0 untied_substrate 0 1e15",
                  "Rsubstrate untied_substrate 0 1m"]
    lines += list(extra) + [".ends sar10_cu_array"]
    return "\n".join(lines) + "\n"


def with_units(changes):
    values = [SIZED] * UNITS
    for k, value in changes.items():
        values[k] = value
    return values


def nominal(text, sized=SIZED):
    return bench.figures(text, 1.0, sized)


# ------------------------------------------------------------------
# Clean stand-in
# ------------------------------------------------------------------
def test_positions_of_inner_and_edge_units():
    units = bench.unit_nets(bench.read_array(standin()), 1.0)
    inner = [u.index for u in units if u.inner]
    assert len(inner) == 36
    assert {9, 14, 27, 49, 54} <= set(inner)
    assert not {0, 7, 8, 15, 48, 55, 56, 63} & set(inner)


def test_figures_of_a_clean_standin():
    coupling = "Cn0 top27 top28 5e-17"
    got = nominal(standin(extra=[coupling]))
    assert got["cap_factor"] == 1.0
    assert got["unit_ff"] == pytest.approx(SIZED)
    assert got["sized_ff"] == SIZED
    assert got["unit_error_pct"] == pytest.approx(0, abs=1e-9)
    assert got["inner_dev_pct"] == pytest.approx(0, abs=1e-9)
    assert got["edge_dev_pct"] == pytest.approx(0, abs=1e-9)
    assert got["inner_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert got["top_parasitic_ff"] == pytest.approx(TOP_VSS + 2 * 0.05 / UNITS)
    assert got["top_parasitic_fraction"] == pytest.approx(got["top_parasitic_ff"] / SIZED)
    assert got["top_parasitic_max_ff"] == pytest.approx(TOP_VSS + 0.05)
    assert got["neighbour_ff"] == pytest.approx(0.05)
    assert got["top_shield_ff"] == pytest.approx(TOP_VSS)
    assert got["bottom_parasitic_ff"] == pytest.approx(BOTTOM_VSS)
    assert got["bottom_parasitic_fraction"] == pytest.approx(BOTTOM_VSS / SIZED)
    assert got["substrate_untied"] == 0
    assert isinstance(got["worst_inner"], int) and isinstance(got["worst_edge"], int)


def test_bottom_coupling_to_another_unit_is_a_bottom_parasitic():
    got = nominal(standin(extra=["Cx top27 bot28 2e-17"]))
    units = bench.unit_nets(bench.read_array(standin(extra=["Cx top27 bot28 2e-17"])), 1.0)
    assert units[27].neighbour == pytest.approx(2e-17)
    assert units[28].bottom == pytest.approx((BOTTOM_VSS + 0.02) * 1e-15)
    assert units[28].neighbour == 0
    assert got["neighbour_ff"] == pytest.approx(0.02)


def test_untied_substrate_pair_is_read_and_reported():
    got = nominal(standin(substrate=True))
    assert got["substrate_untied"] == 1
    assert got["top_parasitic_ff"] == pytest.approx(TOP_VSS + 0.036)
    assert got["bottom_parasitic_ff"] == pytest.approx(BOTTOM_VSS + 0.99)
    assert bench.read_array(standin(substrate=True)).substrate == "untied_substrate"


# ------------------------------------------------------------------
# Either side of the rows
# ------------------------------------------------------------------
@pytest.mark.parametrize("offset_pct, past", [(5.01, True), (4.99, False), (-5.01, True), (-4.99, False)])
def test_mean_unit_either_side_of_5_pct(offset_pct, past):
    got = nominal(standin([SIZED * (1 + offset_pct / 100)] * UNITS))
    assert got["unit_error_pct"] == pytest.approx(offset_pct, abs=1e-6)
    assert (abs(got["unit_error_pct"]) > 5) is past


@pytest.mark.parametrize("spread_pct, past", [(0.201, True), (0.199, False)])
def test_inner_spread_either_side_of_0_2_pct(spread_pct, past):
    # a high and a low inner unit that leave the mean at the sized value
    half = spread_pct / 200
    got = nominal(standin(with_units({27: SIZED * (1 + half), 36: SIZED * (1 - half)})))
    assert got["unit_ff"] == pytest.approx(SIZED)
    assert got["inner_spread_pct"] == pytest.approx(spread_pct, abs=1e-6)
    assert (got["inner_spread_pct"] > 0.2) is past


# ------------------------------------------------------------------
# Inner and edge units exchanged
# ------------------------------------------------------------------
@pytest.mark.parametrize("position, inner", [(27, True), (0, False)])
def test_low_unit_moves_the_deviation_to_its_own_figure(position, inner):
    got = nominal(standin(with_units({position: SIZED * 0.99})))
    mean = SIZED * (1 - 0.01 / UNITS)
    low = 100 * (1 - 0.99 * SIZED / mean)
    rest = 100 * (SIZED / mean - 1)
    own, other = ("inner", "edge") if inner else ("edge", "inner")
    assert got[f"{own}_dev_pct"] == pytest.approx(low)
    assert got[f"{other}_dev_pct"] == pytest.approx(rest)
    assert got[f"worst_{own}"] == position


@pytest.mark.parametrize("group", [INNER, EDGE])
@pytest.mark.parametrize("first, second", [(-0.5, 0.3), (0.3, -0.5), (0.5, -0.3), (-0.3, 0.5)])
def test_worst_unit_follows_the_larger_deviation_in_both_orders(group, first, second):
    a, b = group[1], group[2]
    got = nominal(standin(with_units({a: SIZED * (1 + first / 100), b: SIZED * (1 + second / 100)})))
    name = "inner" if group is INNER else "edge"
    assert got[f"worst_{name}"] == (a if abs(first) > abs(second) else b)
    assert got[f"{name}_dev_pct"] == pytest.approx(max(abs(first), abs(second)), abs=0.02)


@pytest.mark.parametrize("first, second", [(0.10, 0.04), (0.04, 0.10)])
def test_top_parasitic_max_and_neighbour_in_both_orders(first, second):
    extra = [f"Cv0 top5 vss {first * 1e-15:g}", f"Cv1 top50 vss {second * 1e-15:g}",
             f"Cn0 top10 top11 {first * 1e-15:g}", f"Cn1 top40 top41 {second * 1e-15:g}"]
    got = nominal(standin(extra=extra))
    assert got["top_parasitic_max_ff"] == pytest.approx(TOP_VSS + max(first, second))
    assert got["neighbour_ff"] == pytest.approx(max(first, second))


# ------------------------------------------------------------------
# Corner factor
# ------------------------------------------------------------------
@pytest.mark.parametrize("setting, factor", [("high", 1.225), ("low", 0.775)])
def test_corner_factor_scales_every_capacitance(setting, factor):
    found, _ = finger_cap_factor("sky130", setting, setting)
    assert found == pytest.approx(factor)
    text = standin(extra=["Cn0 top27 top28 5e-17"])
    got = bench.figures(text, found, SIZED)
    assert got["cap_factor"] == found
    assert got["unit_ff"] == pytest.approx(SIZED * factor)
    assert got["top_parasitic_max_ff"] == pytest.approx((TOP_VSS + 0.05) * factor)
    assert got["neighbour_ff"] == pytest.approx(0.05 * factor)
    assert got["bottom_parasitic_ff"] == pytest.approx(BOTTOM_VSS * factor)
    assert got["sized_ff"] == SIZED
    # the corner's metal moves the unit, so its own row is judged at tt alone
    assert got["unit_error_pct"] == pytest.approx(100 * (factor - 1))
    assert got["top_parasitic_fraction"] == pytest.approx(nominal(text)["top_parasitic_fraction"])

    scaled = bench.read_array(bench.scaled_netlist(bench.read_array(text), found))
    assert scaled.net_total("top27") == pytest.approx(factor * (SIZED + TOP_VSS + 0.05) * 1e-15)


def test_scaled_netlist_gives_internal_nodes_a_path():
    text = bench.scaled_netlist(bench.read_array(standin(substrate=True)), 1.0)
    assert "Rleak_untied_substrate untied_substrate 0 1e+15" in text
    assert "Rsubstrate untied_substrate 0 0.001" in text
    assert not any(line.startswith("Rleak_top") or line.startswith("Rleak_vss") for line in text.splitlines())


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    (standin(drop=("bot13",)), "touches bot13"),
    (standin(drop=("top63",)), "touches top63"),
    (standin().replace("Cw4 top1 vss 3.1e-16", "Cw4 top1 vss 3.1x-16"), r"line \d+: Cw4: value '3.1x-16'"),
    (standin().replace("Cw4 top1 vss 3.1e-16", "Cw4 top1 vss -3.1e-16"), r"line \d+: Cw4: value -3.1e-16 is not positive"),
    (standin(extra=["L1 top0 vss 1n"]), r"line \d+: not read: 'L1 top0 vss 1n'"),
    (standin(extra=["Cw9x top0 vss 1e-15 m=2"]), "not read"),
    (standin(extra=["R1 top0 vss 1k"]), "not the substrate pair"),
    (standin(extra=["Rsubstrate untied_substrate 0 1m"]), "substrate pair needs"),
    (standin(extra=["Cself top3 top3 1e-15"]), "both ends on top3"),
    (standin().replace("bot9 top9", "bot9 top10"), "unit 9: no capacitor between top9 and bot9"),
    (standin() + standin(), "defined twice"),
    (standin().replace("sar10_cu_array", "sar10_other"), "no subcircuit sar10_cu_array"),
    (standin().replace(".ends sar10_cu_array", ""), "has no .ends"),
    (standin().replace(" top1 top2 ", " top2 top1 ", 1), "ports are not"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(BenchError, match=message):
        nominal(text)


@pytest.mark.parametrize("record, message", [
    ({"capacitors": {"cu_ff": 9.42}}, None),
    ({"capacitors": {"drawn_unit_ff": 4.71}}, "capacitors.cu_ff is missing"),
    ({"residue": {}}, "capacitors.cu_ff is missing"),
    ({"capacitors": {"cu_ff": "9.42"}}, "not a positive number"),
    ({"capacitors": {"cu_ff": True}}, "not a positive number"),
    ({"capacitors": {"cu_ff": 0}}, "not a positive number"),
    ([], "capacitors.cu_ff is missing"),
])
def test_sizing_record(tmp_path, record, message):
    path = tmp_path / "sar10.json"
    path.write_text(json.dumps(record))
    if message is None:
        assert bench.sized_half_unit(path) == pytest.approx(4.71)
        return
    with pytest.raises(BenchError, match=message):
        bench.sized_half_unit(path)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(BenchError, match="sar10.json"):
        bench.sized_half_unit(tmp_path / "sar10.json")
    (tmp_path / "sar10.json").write_text("{capacitors")
    with pytest.raises(BenchError, match="not valid JSON"):
        bench.sized_half_unit(tmp_path / "sar10.json")


# ------------------------------------------------------------------
# AC check
# ------------------------------------------------------------------
def test_ac_deck_drives_one_unit_at_a_time():
    deck = bench.ac_deck(Path("/run/netlist_scaled.spice")).splitlines()
    assert deck[0] == "sar10_cu_array unit capacitor AC check"
    sources = [line for line in deck if line.startswith("V")]
    assert len(sources) == len(PORTS)
    assert [line for line in sources if line.endswith("ac 1")] == ["Vtop27 top27 0 dc 0 ac 1"]
    assert "alter vtop27 acmag = 0" in deck and "alter vbot27 acmag = 1" in deck


@pytest.mark.parametrize("top, bottom", [(1.003, 1.001), (1.001, 0.997), (0.999, 1.003)])
def test_ac_error_is_the_larger_of_the_two_in_both_orders(top, bottom):
    got = bench.ac_figures({"ac_top": top * 5e-15, "ac_bottom": bottom * 6e-15},
                           {"ac_top": 5e-15, "ac_bottom": 6e-15})
    assert got["ac_top_ff"] == pytest.approx(5 * top)
    assert got["ac_bottom_ff"] == pytest.approx(6 * bottom)
    assert got["ac_error_pct"] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["ac_top", "ac_bottom"])
@pytest.mark.parametrize("ratio, past", [(1.0051, True), (1.0049, False), (0.9949, True), (0.9951, False)])
def test_ac_error_either_side_of_0_5_pct(name, ratio, past):
    expected = {"ac_top": 5e-15, "ac_bottom": 6e-15}
    measured = dict(expected, **{name: expected[name] * ratio})
    if past:
        with pytest.raises(BenchError, match=f"{name}: AC gives"):
            bench.ac_figures(measured, expected)
    else:
        assert bench.ac_figures(measured, expected)["ac_error_pct"] == pytest.approx(100 * abs(ratio - 1))


def test_bench_in_ngspice(tmp_path, capsys):
    # runs ngspice once, two AC analyses; a missing ngspice fails here
    netlist = tmp_path / "sar10_cu_array.spice"
    netlist.write_text(standin(with_units({27: 4.8, 5: 4.6}), extra=["Cn0 top27 top28 5e-17"], substrate=True))
    record = tmp_path / "sar10.json"
    record.write_text(json.dumps({"capacitors": {"cu_ff": 2 * SIZED}}))
    status = bench.main(["--netlist", str(netlist), "--dir", str(tmp_path / "run"), "--cap", "high",
                         "--res", "high", "--record", str(record)])
    out, err = capsys.readouterr()
    assert status == 0, err
    assert "untied as untied_substrate" in err
    got = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    factor = 1.225
    assert got["ac_top_ff"] == pytest.approx(factor * (4.8 + TOP_VSS + 0.036 + 0.05), rel=1e-4)
    assert got["ac_bottom_ff"] == pytest.approx(factor * (4.8 + BOTTOM_VSS + 0.99), rel=1e-4)
    assert got["ac_error_pct"] < 0.01
    assert got["worst_inner"] == 27 and got["worst_edge"] == 5
    assert got["cpu_s"] > 0
    assert set(got) >= {"cap_factor", "unit_ff", "sized_ff", "unit_error_pct", "inner_dev_pct", "edge_dev_pct",
                        "inner_spread_pct", "top_parasitic_ff", "top_parasitic_fraction", "top_parasitic_max_ff",
                        "neighbour_ff", "bottom_parasitic_ff", "bottom_parasitic_fraction"}
    assert (tmp_path / "run" / "unit_cap.sp").read_text().splitlines()[0].startswith("sar10_cu_array")
