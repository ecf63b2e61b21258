# ------------------------------------------------------------------
# test_spec.py    specification reader and the size command
# ------------------------------------------------------------------
import json
import tomllib

import pytest

from conftest import ROOT, SPEC
from tallysar.__main__ import main
from tallysar.errors import KitError, ParameterError
from tallysar.sizing.record import RECORD_VERSION, RecordError, input_files, load_record
from tallysar.spec import load_corners, load_spec, main_bits

LIMITS = ROOT / "signoff" / "sar10.limits.toml"
RELEASE_LIMITS = ROOT / "signoff" / "sar10_release.limits.toml"
DESIGN = ROOT / "signoff" / "sar10.design.toml"


def edited(tmp_path, old, new):
    """A copy of the committed specification with one line changed."""
    text = SPEC.read_text()
    assert text.count(old) == 1, f"{old!r} is not one line of the specification"
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------
# Committed specification
# ------------------------------------------------------------------
def test_committed_specification_reads():
    spec = load_spec(SPEC)
    assert spec["name"] == "sar10" and spec["kit"] == "sky130"
    assert main_bits(spec) == 9
    assert spec["ripple"]["attenuation"] == 8


def rows(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return table, {row["name"]: row for row in table.get("spec", [])}


def test_specification_agrees_with_the_locked_rows():
    spec = load_spec(SPEC)
    limits, locked = rows(LIMITS)
    _, own = rows(DESIGN)
    assert spec["kit"] == limits["kit"]
    assert locked["enob"]["min"] == spec["linearity"]["enob_bits"]
    assert locked["dnl"]["max"] == spec["linearity"]["dnl_lsb"]
    assert locked["inl"]["max"] == spec["linearity"]["inl_lsb"]
    assert locked["decision_time"]["max"] == spec["converter"]["conversion_ns"]
    assert locked["comparator_noise"]["max"] == spec["comparator"]["noise_lsb"]
    assert locked["power"]["max"] == spec["power"]["max_mw"]
    assert locked["ripple_attenuation"]["min"] == spec["ripple"]["attenuation"]
    assert locked["ripple_gain_error"]["max"] == spec["ripple"]["gain_error_pct"]
    assert locked["area"]["max"] == spec["area"]["max_um2"]
    assert own["comparator_offset"]["max"] == spec["comparator"]["offset_mv"]


def test_specification_agrees_with_the_corners():
    spec = load_spec(SPEC)
    corners = rows(LIMITS)[0]["corner"] + rows(RELEASE_LIMITS)[0]["corner"]
    vdd = spec["supply"]["vdd_v"]
    tolerance = spec["supply"]["tolerance"]
    assert {round(c["vdd"], 4) for c in corners} == \
        {round(vdd * (1 - tolerance), 4), vdd, round(vdd * (1 + tolerance), 4)}
    temperatures = [c["temp"] for c in corners]
    assert min(temperatures) == spec["temperature"]["min_c"]
    assert max(temperatures) == spec["temperature"]["max_c"]
    refs = spec["references"]
    for corner in corners:
        assert corner["params"] == {"vrefp": refs["vrefp_v"], "vrefn": refs["vrefn_v"],
                                    "vcm": refs["vcm_v"]}


# ------------------------------------------------------------------
# Refused specifications
# ------------------------------------------------------------------
@pytest.mark.parametrize("old, new, error, message", [
    ("vrefp_v = 1.6",        "",                        ParameterError, "references.vrefp_v: missing"),
    ("vrefp_v = 1.6",        'vrefp_v = "1.6 V"',       ParameterError, "references.vrefp_v: expected a number in V"),
    ("vrefp_v = 1.6",        "vrefp_v = 1.6.0",         ParameterError, r"not valid TOML \(.*line \d+"),
    ("resolution_bits     = 10", "resolution_bits = 10.0", ParameterError, "converter.resolution_bits: expected a whole number"),
    ("resolution_bits     = 10", "resolution_bits = true", ParameterError, "converter.resolution_bits: expected a whole number"),
    ('kit  = "sky130"',      'kit  = "nokit"',          KitError,       "nokit"),
    ('kit  = "sky130"',      "",                        ParameterError, "kit: missing"),
    ("[area]",               "[areas]",                 ParameterError, "areas: unknown key"),
    ("max_um2 = 100000.0",   "max_um2 = 100000.0\nmin_um2 = 1.0", ParameterError, "area.min_um2: unknown key"),
    ("attenuation    = 8.0", "attenuation    = nan",    ParameterError, "ripple.attenuation: expected a finite number"),
])
def test_refused_specification(tmp_path, old, new, error, message):
    with pytest.raises(error, match=message):
        load_spec(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("tolerance = 0.05",            "tolerance = 0.2",            None),
    ("tolerance = 0.05",            "tolerance = 0.2000001",      "supply.tolerance: 0.2000001 is outside 0.0 to 0.2"),
    ("redundant_decisions = 1",     "redundant_decisions = 2",    "converter.redundant_decisions: 2 is outside 1 to 1"),
    ("tracking_ns         = 30.0",  "tracking_ns         = 30.01", "add to 100.01 ns, over the 100 ns period"),
    ("dnl_random_lsb     = 0.5",    "dnl_random_lsb     = 0.51",  "add to more than dnl_lsb"),
    ("vcm_v   = 0.9",               "vcm_v   = 1.6",              "vcm_v must lie between"),
    ("noise_target_lsb = 0.20",     "noise_target_lsb = 0.26",    "noise_target_lsb is above noise_lsb"),
    ("max_c = 125.0",               "max_c = -40.0",              "min_c must be below max_c"),
    ("ktc_noise_lsb = 0.20",        "ktc_noise_lsb = 0.72",       None),
    ("ktc_noise_lsb = 0.20",        "ktc_noise_lsb = 0.73",       "leaves 8.49 bit, below linearity.enob_bits"),
    ("ktc_noise_lsb = 0.20",        "ktc_noise_lsb = 0.0",        "sampling.ktc_noise_lsb: 0.0 LSB is outside"),
])
def test_limits_of_the_reader(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    if message is None:
        load_spec(path)
    else:
        with pytest.raises(ParameterError, match=message):
            load_spec(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        load_spec(tmp_path / "none.toml")


# ------------------------------------------------------------------
# tallysar size
# ------------------------------------------------------------------
def test_size_writes_the_residue_record(sized):
    record, printed = sized
    residue = record["residue"]
    assert {k: residue[k] for k in ("N", "M", "bound", "brute_force")} == \
        {"N": 9, "M": 5, "bound": "2/33", "brute_force": "2/33"}
    assert residue["weights_cu"] == [256, 128, 64, 32, 16, 16, 8, 4, 2, 1, 1]
    assert residue["code_weights"] == [512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1]
    assert "M = 5" in printed


# ------------------------------------------------------------------
# Record handed to the tests
# ------------------------------------------------------------------
PARASITICS = ROOT / "design" / "sar10" / "parasitics.toml"
COMP       = ROOT / "design" / "sar10" / "comparator.toml"
SWITCHES   = ROOT / "design" / "sar10" / "switches.toml"
UNIT_PLAN  = ROOT / "design" / "sar10" / "unit_cap.toml"


def handed(tmp_path, record, change=None):
    """The sized record written to a file, with one change made to a copy of it."""
    record = json.loads(json.dumps(record))
    if change:
        change(record)
    path = tmp_path / "handed.json"
    path.write_text(json.dumps(record))
    return path


def test_record_of_these_inputs_is_used(tmp_path, sized):
    record = load_record(handed(tmp_path, sized[0]), input_files(SPEC))
    assert record["comparator"]["cell"] == sized[0]["comparator"]["cell"]
    assert record["version"] == RECORD_VERSION and len(record["inputs"]) == 8


def test_record_of_another_specification_is_refused(tmp_path, sized):
    other = edited(tmp_path, "vrefp_v = 1.6", "vrefp_v = 1.5")
    files = input_files(other, parasitics=PARASITICS, design=COMP, switch_plan=SWITCHES, unit_plan=UNIT_PLAN)
    with pytest.raises(RecordError, match="sized from another specification"):
        load_record(handed(tmp_path, sized[0]), files)


def test_record_of_another_input_file_is_refused(tmp_path, sized):
    other = tmp_path / "parasitics.toml"
    other.write_text(PARASITICS.read_text() + "\n# one line more\n")
    files = input_files(SPEC, parasitics=other, design=COMP)
    with pytest.raises(RecordError, match="sized from another parasitics"):
        load_record(handed(tmp_path, sized[0]), files)


@pytest.mark.parametrize("version", [RECORD_VERSION - 1, RECORD_VERSION + 1, None, "1"])
def test_record_of_another_sizing_version_is_refused(tmp_path, sized, version):
    def change(record):
        record["version"] = version
    with pytest.raises(RecordError, match="record version"):
        load_record(handed(tmp_path, sized[0], change), input_files(SPEC))


def test_record_without_its_inputs_is_refused(tmp_path, sized):
    def change(record):
        del record["inputs"]
    with pytest.raises(RecordError, match="no inputs section"):
        load_record(handed(tmp_path, sized[0], change), input_files(SPEC))


def test_record_of_another_unit_plan_is_refused(tmp_path, sized):
    other = tmp_path / "unit_cap.toml"
    other.write_text(UNIT_PLAN.read_text().replace("gap_um          = 0.28", "gap_um          = 0.30"))
    files = input_files(SPEC, unit_plan=other)
    with pytest.raises(RecordError, match="sized from another unit plan"):
        load_record(handed(tmp_path, sized[0]), files)


def test_record_of_another_switch_plan_is_refused(tmp_path, sized):
    other = tmp_path / "switches.toml"
    other.write_text(SWITCHES.read_text().replace("reference_path_ohm = 10.0", "reference_path_ohm = 20.0"))
    files = input_files(SPEC, switch_plan=other)
    with pytest.raises(RecordError, match="sized from another switches"):
        load_record(handed(tmp_path, sized[0]), files)


def test_record_missing_one_input_is_refused(tmp_path, sized):
    def change(record):
        del record["inputs"]["timing"]
    with pytest.raises(RecordError, match="sized from another timing"):
        load_record(handed(tmp_path, sized[0], change), input_files(SPEC))


@pytest.mark.parametrize("text, message", [
    (None,           "cannot read"),
    ('{"version": ', "not valid JSON"),
    ("[1, 2]",       "no inputs section"),
])
def test_missing_or_garbled_record_is_refused(tmp_path, text, message):
    path = tmp_path / "handed.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        load_record(path, input_files(SPEC))


def test_unreadable_input_file_is_refused(tmp_path, sized):
    files = dict(input_files(SPEC), timing=tmp_path / "none.toml")
    with pytest.raises(RecordError, match="cannot read"):
        load_record(handed(tmp_path, sized[0]), files)


@pytest.mark.parametrize("old, new", [
    ("vrefp_v = 1.6", ""),
    ('kit  = "sky130"', 'kit  = "nokit"'),
    ("vrefp_v = 1.6", "vrefp_v = 1.6.0"),
    ("attenuation    = 8.0", "attenuation    = 1000000.0"),
])
def test_size_refuses_and_writes_nothing(tmp_path, capsys, old, new):
    out = tmp_path / "sizing" / "sar10.json"
    assert main(["size", str(edited(tmp_path, old, new)), "--out", str(out)]) == 2
    assert not out.parent.exists()
    assert capsys.readouterr().err.startswith("tallysar: ")


def test_size_keeps_an_old_record_whole_on_failure(tmp_path):
    out = tmp_path / "sar10.json"
    out.write_text("{}\n")
    assert main(["size", str(edited(tmp_path, "vrefp_v = 1.6", "")), "--out", str(out)]) == 2
    assert out.read_text() == "{}\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["sar10.json", "spec.toml"]


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
def test_corners_of_the_locked_files():
    corners = load_corners([LIMITS, RELEASE_LIMITS], "sky130")
    assert [c["name"] for c in corners][:3] == ["tt", "ss_cold", "ff_hot"]
    assert len(corners) == 9
    ss = corners[1]
    assert (ss["process"], ss["vdd"], ss["temp"], ss["res"], ss["cap"]) == ("ss", 1.71, -40.0, "high", "high")
    assert corners[0]["cap"] == "nominal", "a corner without a cap setting is nominal"


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


@pytest.mark.parametrize("text, message", [
    (CORNER.replace("vdd = 1.8\n", ""), r"corner tt: vdd: expected a number"),
    (CORNER.replace('process = "tt"', 'process = "nokit"'), r"corner tt: process: expected one of"),
    (CORNER.replace("temp = 27", "temp = 200"), r"corner tt: temp: 200.0 C is outside"),
    (CORNER + 'cap = "huge"\n', r"corner tt: cap: expected low or high"),
    (CORNER + CORNER, r"corner tt: given twice"),
    ('kind = "analog"\n', r"no \[\[corner\]\] tables"),
])
def test_bad_corner_fails(tmp_path, text, message):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(ParameterError, match=message):
        load_corners([path], "sky130")
