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

# Gi,target = C[i]/(Ctot + Cp), by hand from the 528 Cu array
WEIGHTS = [16 * 2 ** i / (528 * 1.1) for i in range(CELLS)]

# Stand-in run: latch volts per volt of top plate, gate transfers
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
def raw_values(design, gains=None, ratio=2.0, **changes):
    """Raw values of a run whose ripple pairs have the given path gains."""
    gains = design.targets() if gains is None else gains
    steps = comparator.ripple_steps(design)
    top = 0.9 * STEP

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
    return [target * (1 + errors.get(i, 0.0)) for i, target in enumerate(design.targets())]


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
    gains = design.targets()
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
    gains = design.targets()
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


def test_gate_without_transfer_fails(design):
    raw = raw_values(design, gate_ripple3=0.0)
    with pytest.raises(BenchError, match="cell 3: gate transfer"):
        comparator.figures(raw, design)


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
    assert design.targets() == pytest.approx(WEIGHTS, rel=1e-12)
    assert comparator.ripple_steps(design) == pytest.approx([STEP / w for w in WEIGHTS], rel=1e-12)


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

    # ripple steps, one per cell
    steps = re.findall(r"^\.csparam\s+ripple_step(\d+)\s*=\s*(\S+)", text, re.MULTILINE)
    assert [int(i) for i, _ in steps] == list(range(CELLS))
    for i, value in steps:
        assert float(value) == pytest.approx(STEP / WEIGHTS[int(i)], rel=1e-8)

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
