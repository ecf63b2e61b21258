# ------------------------------------------------------------------
# test_comparator_bench.py    gain bench figures, design and deck
# ------------------------------------------------------------------
import re
import tomllib

import pytest

from conftest import ROOT
from tallysar.benches import comparator
from tallysar.benches.comparator import CELLS, RAW_NAMES, STEP, BenchError, DesignError

DESIGN = ROOT / "design" / "sar10" / "parasitics.toml"
LIMITS = ROOT / "signoff" / "sar10.limits.toml"
DECK   = ROOT / "benches" / "comparator.sp"

# C[i]/(Ctot + Cp) with the first value of Cp, which sets the far-plate steps
FIRST = [16 * 2 ** i / (528 * 1.1) for i in range(CELLS)]

# Stand-in run: top-plate transfer, latch volts per volt of top plate,
# gate transfers. Gi,target is C[i]/Ctot times the top-plate transfer.
TOP        = 0.9
WEIGHTS    = [16 * 2 ** i / 528 * TOP for i in range(CELLS)]
GAIN       = -30.0
TRANSFERS  = [0.40, 0.41, 0.39, 0.42, 0.38]
LATCH_ZERO = 3e-3
CM_STEPS   = [20e-3, 10e-3, 5e-3, 2.5e-3, 1.25e-3]


@pytest.fixture
def design():
    return comparator.read_design(DESIGN)


def row_limit():
    """Maximum of the ripple_gain_error row, in percent."""
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == "ripple_gain_error")


# ------------------------------------------------------------------
# Stand-in raw values
# ------------------------------------------------------------------
def raw_values(design, gains=None, ratio=2.0, top_transfer=TOP, **changes):
    """Raw values of a run whose ripple pairs have the given path gains."""
    gains = list(WEIGHTS) if gains is None else gains
    steps = comparator.ripple_steps(design)
    top = top_transfer * STEP

    raw = {"capf_used": 1.0, "supply": 1.8,
           "read_early": 0.45e-9, "zero_early": 4e-5, "gain_early": -4.0, "trim_early": 1e-5,
           "cm_early": 0.897,
           "read_mid": 0.62e-9, "zero_mid": 3e-4, "gain_mid": -25.0, "trim": 2.2e-5,
           "read_late": 0.91e-9,
           "latch_zero": LATCH_ZERO, "top_zero": 0.0,
           "latch_signal1": LATCH_ZERO + GAIN * top, "top_signal1": top,
           "latch_signal2": LATCH_ZERO + ratio * GAIN * top, "top_signal2": 2 * top,
           "plates_before": 0.8999}
    for i in range(CELLS):
        raw[f"can_level{i}"]    = 0.8999 - CM_STEPS[i]
        raw[f"gate_zero{i}"]    = 0.0
        raw[f"gate_ripple{i}"]  = TRANSFERS[i] * steps[i]
        raw[f"latch_ripple{i}"] = LATCH_ZERO - gains[i] * steps[i] * GAIN
    assert sorted(raw) == sorted(RAW_NAMES)

    raw.update(changes)
    return raw


def log_text(raw, prefix=""):
    return "".join(f"{prefix}{name} = {value!r}\n" for name, value in raw.items())


def printed(lines):
    return dict(line.split(" = ") for line in lines)


def with_errors(design, errors):
    """Path gains with the given relative errors by pair index."""
    return [target * (1 + errors.get(i, 0.0)) for i, target in enumerate(WEIGHTS)]


# ------------------------------------------------------------------
# Path gains and the ripple gain error
# ------------------------------------------------------------------
@pytest.mark.parametrize("prefix", ["", "tran7."])
def test_gains_at_target_give_no_error(design, prefix):
    raw = raw_values(design)
    figures = comparator.figures(raw, design)
    assert figures["ripple_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["signal_gain"] == pytest.approx(GAIN)
    assert figures["linearity_ratio"] == pytest.approx(2)
    for i in range(CELLS):
        assert figures[f"path_gain{i}"] == pytest.approx(WEIGHTS[i], rel=1e-9)
        assert figures[f"transfer{i}"] == pytest.approx(TRANSFERS[i], rel=1e-9)
        assert figures[f"pair_gain{i}"] == pytest.approx(WEIGHTS[i] / TRANSFERS[i], rel=1e-9)
        assert figures[f"cm_step{i}_mv"] == pytest.approx(1e3 * CM_STEPS[i], rel=1e-6)

    # the same run through the log text
    lines = printed(comparator.report(log_text(raw, prefix), design))
    assert float(lines["ripple_gain_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(lines["read_ns"]) == pytest.approx(0.91)
    assert float(lines["trim_mv"]) == pytest.approx(0.022)
    for i in range(CELLS):
        assert float(lines[f"path_gain{i}"]) == pytest.approx(WEIGHTS[i], rel=1e-5)
        assert float(lines[f"transfer{i}"]) == pytest.approx(TRANSFERS[i], rel=1e-5)
        assert float(lines[f"pair_gain{i}"]) == pytest.approx(WEIGHTS[i] / TRANSFERS[i], rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("margin", [1.001, 0.999], ids=["past", "inside"])
def test_pair_four_alone_against_the_row(design, margin, sign):
    limit = row_limit()
    error = sign * limit * margin / (100 * WEIGHTS[4])
    raw = raw_values(design, with_errors(design, {4: error}))

    figure = comparator.figures(raw, design)["ripple_gain_error_pct"]
    assert figure == pytest.approx(limit * margin, rel=1e-9)
    assert (figure > limit) == (margin > 1)

    lines = comparator.report(log_text(raw), design)
    assert "dominant_pair = 4" in lines
    assert float(printed(lines)["error4_pct"]) == pytest.approx(100 * error, rel=1e-5)


# Pair 3 weighs four times pair 1, so the smaller relative error can
# still give the larger term.
@pytest.mark.parametrize("errors,dominant", [
    ({1: 0.30, 3: -0.05}, 1),
    ({1: 0.20, 3: 0.08},  3),
    ({1: -0.05, 3: 0.11}, 3),
])
def test_two_pairs_name_the_larger_term(design, errors, dominant):
    raw = raw_values(design, with_errors(design, errors))
    figures = comparator.figures(raw, design)
    expected = sum(abs(error) * WEIGHTS[i] * 100 for i, error in errors.items())
    assert figures["ripple_gain_error_pct"] == pytest.approx(expected, rel=1e-9)
    assert figures["dominant_pair"] == dominant
    for i in range(CELLS):
        assert figures[f"term{i}_pct"] == pytest.approx(abs(errors.get(i, 0)) * WEIGHTS[i] * 100,
                                                        abs=1e-9)


@pytest.mark.parametrize("pair", [0, 2, 4])
def test_wrong_sign_counts_twice_the_pair(design, pair):
    gains = list(WEIGHTS)
    gains[pair] = -gains[pair]
    figures = comparator.figures(raw_values(design, gains), design)
    assert figures[f"path_gain{pair}"] == pytest.approx(-WEIGHTS[pair], rel=1e-9)
    assert figures[f"error{pair}_pct"] == pytest.approx(-200)
    assert figures[f"term{pair}_pct"] == pytest.approx(2 * WEIGHTS[pair] * 100)
    assert figures["ripple_gain_error_pct"] == pytest.approx(2 * WEIGHTS[pair] * 100)
    assert figures["ripple_gain_error_pct"] > row_limit()
    assert figures["dominant_pair"] == pair


# On a design at its targets, a doubled pair adds its own weight.
@pytest.mark.parametrize("pair", range(CELLS))
def test_doubled_pair_is_caught_at_target(design, pair):
    gains = list(WEIGHTS)
    gains[pair] *= 2
    figure = comparator.figures(raw_values(design, gains), design)["ripple_gain_error_pct"]
    assert figure == pytest.approx(100 * WEIGHTS[pair])
    assert figure > row_limit(), f"pair {pair}: {figure:.3f} %"


# ------------------------------------------------------------------
# Guards on the raw values
# ------------------------------------------------------------------
@pytest.mark.parametrize("ratio,fails", [
    (2 * (1 + 0.0051), True),
    (2 * (1 - 0.0051), True),
    (2 * (1 + 0.0049), False),
    (2 * (1 - 0.0049), False),
])
def test_linearity_guard(design, ratio, fails):
    raw = raw_values(design, ratio=ratio)
    if fails:
        with pytest.raises(BenchError, match="doubled signal step"):
            comparator.figures(raw, design)
    else:
        assert comparator.figures(raw, design)["linearity_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("name", ["latch_ripple2", "latch_signal2", "gate_zero4", "capf_used", "can_level3"])
def test_missing_response_fails(design, name):
    raw = raw_values(design)
    del raw[name]
    with pytest.raises(BenchError, match=f"no value for {name}$"):
        comparator.report(log_text(raw), design)


@pytest.mark.parametrize("word", ["nan", "abc", "inf"])
def test_garbled_response_fails(design, word):
    lines = log_text(raw_values(design)).splitlines()
    garbled = [f"latch_zero = {word}" if line.startswith("latch_zero =") else line for line in lines]
    assert garbled != lines
    with pytest.raises(BenchError, match="latch_zero: garbled"):
        comparator.report("\n".join(garbled) + "\n", design)


# The target is C[i]/Ctot times the main plate's transfer, so a plate
# that holds more besides the array lowers every target with it.
@pytest.mark.parametrize("top", [0.85, 0.95])
def test_target_follows_the_main_plate(design, top):
    raw = raw_values(design, gains=[w / TOP * top for w in WEIGHTS], top_transfer=top)
    figures = comparator.figures(raw, design)
    assert figures["main_transfer"] == pytest.approx(top, rel=1e-12)
    assert figures["ripple_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    for i in range(CELLS):
        assert figures[f"target{i}"] == pytest.approx(16 * 2 ** i / 528 * top, rel=1e-12)


def test_targets_of_the_first_cp_miss_a_larger_plate(design):
    # gains at the first value's targets on a plate at 0.875 read 3.9 % high
    raw = raw_values(design, gains=list(FIRST), top_transfer=0.875)
    figures = comparator.figures(raw, design)
    for i in range(CELLS):
        assert figures[f"error{i}_pct"] == pytest.approx(100 * (1 / (1.1 * 0.875) - 1), rel=1e-9)


@pytest.mark.parametrize("top,fails", [(0.5001, False), (0.4999, True), (1.0, False), (1.0001, True)])
def test_main_transfer_outside_half_to_one_fails(design, top, fails):
    raw = raw_values(design, top_transfer=top)
    if fails:
        with pytest.raises(BenchError, match="signal step moved the top plates"):
            comparator.figures(raw, design)
    else:
        assert comparator.figures(raw, design)["main_transfer"] == pytest.approx(top)


def test_gate_without_transfer_fails(design):
    raw = raw_values(design, gate_ripple3=0.0)
    with pytest.raises(BenchError, match="cell 3: gate transfer"):
        comparator.figures(raw, design)


# ------------------------------------------------------------------
# Metal scaling of the extracted wiring
# ------------------------------------------------------------------
STANDIN = ROOT / "tests" / "cases" / "comp_wiring_standin.spice"


def capacitors(text, cell="sar10_comp"):
    """name: (nodes, farads) of the capacitors of one subcircuit."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("C"):
            found[words[0]] = (frozenset(words[1:3]), comparator.spice_number(words[3]))
    return found


@pytest.mark.parametrize("factor", [0.775, 1.225])
def test_wiring_of_the_floating_nets_is_scaled(factor):
    text = STANDIN.read_text()
    wiring = comparator.scaled_netlist(text, factor)
    assert set(wiring.scaled) == {"Cw0", "Cw1", "Cw2", "Cw3", "Cw4", "Cw7"}
    before, after = capacitors(text), capacitors(wiring.text)
    for name, (nodes, value) in before.items():
        expected = value * factor if name in wiring.scaled else value
        assert after[name] == (nodes, pytest.approx(expected, rel=1e-8)), name
    assert capacitors(wiring.text, "standin_gate") == capacitors(text, "standin_gate")
    assert "Xg0 can_p0 vss standin_gate" in wiring.text.splitlines()

    # nominal totals: a capacitor between two floating nets counts on both
    assert wiring.nets["can_p0"] == pytest.approx(12e-15 + 4e-15 + 2.5e-15 + 1.5e-15)
    assert wiring.nets["can_p1"] == pytest.approx(4.5e-15)
    assert wiring.nets["dacp"] == wiring.nets["can_n4"] == pytest.approx(47e-15)
    assert wiring.nets["dacn"] == 0
    assert wiring.clock["can_p0"] == pytest.approx(2.5e-15)
    assert wiring.clock["can_p1"] == pytest.approx(0.5e-15), "a piece of clkc counts as clkc"
    assert sum(wiring.clock.values()) == pytest.approx(3e-15)


# Non-metal fraction by hand: node C/T at the factor, less the deck's
# capacitors and the wiring at the factor, over the node.
def test_non_metal_fractions_by_hand(design):
    wiring = comparator.scaled_netlist(STANDIN.read_text(), 0.775)
    steps = comparator.ripple_steps(design)
    figures = comparator.figures(raw_values(design, gate_ripple0=0.30 * steps[0]), design, wiring=wiring)
    own = design.can_unit_ff
    node = 0.775 * own / 0.30
    metal = 0.775 * (own * (2 + 2 * design.load_fraction) + 20.0)
    assert figures["wiring0_ff"] == pytest.approx(20.0)
    assert figures["clock0_ff"] == pytest.approx(2.5)
    assert 0 < figures["nonmetal0"] == pytest.approx(1 - metal / node, rel=1e-9)
    node = 0.775 * 528 * design.cu_ff / TOP
    metal = 0.775 * (528 * design.cu_ff * 1.1 + 47.0)
    assert figures["wiring_top_ff"] == pytest.approx(47.0)
    assert figures["nonmetal_top"] == pytest.approx(1 - metal / node, rel=1e-9)


@pytest.mark.parametrize("line,message", [
    ("Cw9 can_p2 vss 1.2x",           "is not a number"),
    ("Cw9 can_p2 vss nan",            "is not a number"),
    ("Cw9 can_p2 vss -1f",            "is not positive"),
    ("Cw9 can_p2 vss 1f m=2",         "not read"),
    ("L1 can_p2 vss 1n",              "not read"),
    ("+ vss",                         "continuation lines"),
])
def test_unread_wiring_line_fails(line, message):
    text = STANDIN.read_text().replace("Cw6 clkc vss 3e-15", line)
    with pytest.raises(BenchError, match=message):
        comparator.scaled_netlist(text, 0.775)


@pytest.mark.parametrize("change,message", [
    (lambda t: t.replace(".subckt sar10_comp", ".subckt sar10_other"), "no subcircuit sar10_comp"),
    (lambda t: t.replace(".ends sar10_comp", ""),                     "has no .ends"),
    (lambda t: "",                                                   "no subcircuit sar10_comp"),
])
def test_netlist_without_the_cell_fails(change, message):
    with pytest.raises(BenchError, match=message):
        comparator.scaled_netlist(change(STANDIN.read_text()), 1.0)


@pytest.mark.parametrize("factor", [0.0, -0.775, float("nan")])
def test_bad_metal_factor_fails(factor):
    with pytest.raises(BenchError, match="metal factor"):
        comparator.scaled_netlist(STANDIN.read_text(), factor)


# Hand case: cell 0's plate of the deck on the stand-in wiring, its
# switch replaced by a 1 Tohm hold, so the node is capacitors alone.
# At factor f, Ti = f·C'/(f·(C' + twin + load + wiring) + Cgate), with
# the far sides of the wiring on nodes that do not move.
def plate_deck(design, factor, netlist):
    body = DECK.read_text()
    plate = body[body.index(".subckt can_plate"):]
    plate = plate[:plate.index(".ends") + len(".ends")]
    plate = "\n".join("Rhold node cm 1e12" if line.startswith("Xsw ") else line for line in plate.splitlines())
    ports = "dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 can_n3 can_n4 clkc outp outn ready vdd vss"
    ties = [f"Rt{k} {net} 0 1" for k, net in enumerate(ports.split()) if net != "can_p0"]
    lines = ["one cancellation plate on stand-in wiring", f".include {netlist}",
             f".param capf = {factor!r}", f".param cu_can = {design.can_unit_ff!r}f",
             f".param load_fraction = {design.load_fraction!r}", ".param sw_w = 0.42", ".param sw_l = 0.15",
             plate, "Vcm cm 0 0.9", "Vfar far 0 pwl(0 0 1n 0 1.05n 1m)", "Vgsw gsw 0 0",
             "Xcan can_p0 far gsw cm 0 can_plate weight=1", f"Xdut {ports} sar10_comp", *ties,
             ".ic v(can_p0)=0.9", ".control", "set num_threads=1", "set numdgt=12", "tran 10p 2n uic",
             "meas tran before find v(can_p0) at=0.9n", "meas tran after find v(can_p0) at=1.9n",
             "let transfer = (after - before) / 1m", "print transfer", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("factor", [0.775, 1.0])
def test_plate_transfer_matches_the_hand_value(tmp_path, design, factor):
    from tallysar.spicerun import run_ngspice

    wiring = comparator.scaled_netlist(STANDIN.read_text(), factor)
    netlist = tmp_path / "scaled.spice"
    netlist.write_text(wiring.text)
    run_ngspice(plate_deck(design, factor, netlist), tmp_path, "plate", [])
    found = re.search(r"^transfer\s*=\s*(\S+)", (tmp_path / "plate.log").read_text(), re.M)
    assert found, "plate run printed no transfer"

    own = design.can_unit_ff * 1e-15
    metal = own * (2 + 2 * design.load_fraction) + 12e-15 + 4e-15 + 2.5e-15 + 1.5e-15
    hand = factor * own / (factor * metal + 20e-15)
    assert float(found.group(1)) == pytest.approx(hand, rel=1e-3)


# ------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------
def design_copy(tmp_path, section, key, word=None):
    """The committed design file with one key dropped, or set to word."""
    lines, found, current = [], 0, ""
    for line in DESIGN.read_text().splitlines():
        header = re.match(r"^\[(\w+)\]", line)
        if header:
            current = header.group(1)
        if current == section and re.match(rf"^{key}\s*=", line):
            found += 1
            if word is None:
                continue
            line = f"{key} = {word}"
        lines.append(line)
    assert found == 1, f"{section}.{key} is not once in {DESIGN}"

    path = tmp_path / "parasitics.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


KEYS = [("", "top_plate_cp_fraction"),
        ("main", "unit_ff"),
        ("cancellation", "unit_ff"),
        ("cancellation", "load_fraction"),
        ("top_switch", "w"),
        ("top_switch", "l")]


def dotted(section, key):
    return f"{section}.{key}" if section else key


@pytest.mark.parametrize("section,key", KEYS, ids=[dotted(*pair) for pair in KEYS])
def test_missing_design_value_is_named(tmp_path, section, key):
    path = design_copy(tmp_path, section, key)
    with pytest.raises(DesignError, match=re.escape(f"{dotted(section, key)} is missing")):
        comparator.read_design(path)


@pytest.mark.parametrize("section,key,word,message", [
    ("cancellation", "load_fraction",         "-0.1",  "-0.1 is outside"),
    ("top_switch",   "w",                     "0.3",   "0.3 um is outside"),
    ("",             "top_plate_cp_fraction", '"0.1"', "expected a number, got '0.1'"),
    ("main",         "unit_ff",               "nan",   "expected a finite number"),
])
def test_bad_design_value_is_named(tmp_path, section, key, word, message):
    path = design_copy(tmp_path, section, key, word)
    with pytest.raises(DesignError, match=re.escape(f"{dotted(section, key)}: {message}")):
        comparator.read_design(path)


def test_committed_design_reads():
    design = comparator.read_design(DESIGN)
    assert design.first_targets() == pytest.approx(FIRST, rel=1e-12)
    assert comparator.ripple_steps(design) == pytest.approx([STEP / w for w in FIRST], rel=1e-12)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
@pytest.mark.parametrize("ideal_gates,cell", [(True, "can_ideal"), (False, "can_plate")])
def test_deck_of_the_committed_design(tmp_path, design, ideal_gates, cell):
    header, netlist = tmp_path / "header.spice", tmp_path / "sar10_comp.spice"
    text = comparator.deck(design, header, netlist, 1.0, ideal_gates=ideal_gates)
    lines = text.splitlines()

    # title and includes
    title = DECK.read_text().splitlines()[0]
    assert lines[0] == title
    assert lines.count(title) == 1
    assert f".include {header}" in lines
    assert f".include {netlist}" in lines

    # design values
    with open(DESIGN, "rb") as handle:
        table = tomllib.load(handle)
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    assert float(params["cu_main"].removesuffix("f")) == table["main"]["unit_ff"]
    assert float(params["cu_can"].removesuffix("f")) == table["cancellation"]["unit_ff"]
    assert float(params["cp_fraction"]) == table["top_plate_cp_fraction"]
    assert float(params["load_fraction"]) == table["cancellation"]["load_fraction"]
    assert float(params["sw_w"]) == table["top_switch"]["w"]
    assert float(params["sw_l"]) == table["top_switch"]["l"]
    assert params["total_units"] == "528"

    # time step and cycle length, each set once
    timing = re.findall(r"^\.csparam\s+(tstep|tstop)\s*=\s*(\S+)", text, re.MULTILINE)
    assert timing == [("tstep", "20p"), ("tstop", "2.0n")]
    assert "tran $&tstep $&tstop" in lines

    # ripple steps, one per cell
    steps = re.findall(r"^\.csparam\s+ripple_step(\d+)\s*=\s*(\S+)", text, re.MULTILINE)
    assert [int(i) for i, _ in steps] == list(range(CELLS))
    for i, value in steps:
        assert float(value) == pytest.approx(STEP / FIRST[int(i)], rel=1e-8)

    # cancellation instances
    instances = re.findall(r"^Xcan([pn])(\d) .* (\w+) weight=(\d+)$", text, re.MULTILINE)
    assert len(instances) == 2 * CELLS
    assert {found for _, _, found, _ in instances} == {cell}
    assert all(int(weight) == 2 ** int(i) for _, i, _, weight in instances)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
@pytest.mark.parametrize("section,key,word", [
    ("top_switch",   "l",             None),
    ("cancellation", "load_fraction", "-0.1"),
])
def test_command_stops_on_a_bad_design(tmp_path, capsys, section, key, word):
    broken = design_copy(tmp_path, section, key, word)
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run"
    header.write_text("")
    netlist.write_text("")
    folder.mkdir()

    status = comparator.main(["--header", str(header), "--netlist", str(netlist),
                              "--dir", str(folder), "--design", str(broken)])
    assert status == 1
    assert dotted(section, key) in capsys.readouterr().err
    assert not (folder / "comparator.log").exists()
    assert list(folder.iterdir()) == []


def test_command_stops_on_a_missing_netlist(tmp_path, capsys):
    header, folder = tmp_path / "header.spice", tmp_path / "run"
    header.write_text("")
    folder.mkdir()
    status = comparator.main(["--header", str(header), "--netlist", str(tmp_path / "none.spice"),
                              "--dir", str(folder)])
    assert status == 1
    assert "netlist" in capsys.readouterr().err
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("argv,missing", [
    ([],                                               "header"),
    (["--header", "h.spice", "--netlist", "n.spice"], "dir"),
])
def test_command_without_signoff_environment_fails(monkeypatch, capsys, argv, missing):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert comparator.main(argv) == 1
    assert f"no {missing} given" in capsys.readouterr().err
