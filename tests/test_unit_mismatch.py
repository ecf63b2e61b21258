# ------------------------------------------------------------------
# test_unit_mismatch.py    random gm spread of the input unit
# ------------------------------------------------------------------
import math

import pytest

from tallysar.errors import KitError
from tallysar.sizing import unit_mismatch
from tallysar.sizing.search import SizingError
from tallysar.sizing.unit_mismatch import (mismatch_header, pair_gain_sigma, ratio_sigma, read_instances,
                                           unit_gm_spread)

MODEL     = "sky130_fd_pr__nfet_01v8"
INSTANCES = ["xu0f0", "xu1f0"]
BIAS      = {"vgs": 0.85, "vds": 1.75, "vsb": 0.05}


def block(instance, values):
    names = " ".join(f"g @m.{instance}.m{MODEL}[{q}]" for q in ("gm", "id", "cgg"))
    fields = " ".join(f"9.0000000000e-01 {value}" for value in values)
    return f" {names}\n {fields} \n"


GOOD = (block("xu0f0", ("1.4200000000e-04", "1.5300000000e-05", "1.6300000000e-15"))
        + block("xu1f0", ("1.3900000000e-04", "1.4900000000e-05", "1.6200000000e-15")))


# ------------------------------------------------------------------
# Pair gain formulas
# ------------------------------------------------------------------
def test_pair_gain_is_the_mean_of_both_sides():
    assert pair_gain_sigma(0.06, 2) == pytest.approx(0.03, rel=1e-12), "2 units a side: 4 units"
    assert pair_gain_sigma(0.06, 8) == pytest.approx(0.015, rel=1e-12), "8 units a side: 16 units"


def test_ratio_adds_both_pairs_in_power():
    assert ratio_sigma(0.06, 2, 8) == pytest.approx(math.sqrt(0.03 ** 2 + 0.015 ** 2), rel=1e-12)
    assert ratio_sigma(0.0, 1, 33) == 0.0, "no mismatch"


@pytest.mark.parametrize("unit_sigma, n_units", [(0.05, 0), (0.05, 1.5), (-0.01, 1), (math.nan, 1)])
def test_formulas_refuse_bad_arguments(unit_sigma, n_units):
    with pytest.raises(SizingError):
        pair_gain_sigma(unit_sigma, n_units)


# ------------------------------------------------------------------
# Output of the sample run
# ------------------------------------------------------------------
def test_good_output_reads():
    values = read_instances(GOOD, "units.txt", MODEL, INSTANCES)
    assert list(values["gm"]) == [1.42e-4, 1.39e-4]
    assert list(values["cgg"]) == [1.63e-15, 1.62e-15]


@pytest.mark.parametrize("old, new, named", [
    ("1.3900000000e-04", "1.39ooe-04", "xu1f0.msky130_fd_pr__nfet_01v8[gm]"),
    ("1.4900000000e-05", "nan", "xu1f0.msky130_fd_pr__nfet_01v8[id]"),
    ("1.6200000000e-15", "-1.62e-15", "xu1f0.msky130_fd_pr__nfet_01v8[cgg]"),
    ("@m.xu1f0.msky130_fd_pr__nfet_01v8[id]", "@m.xu1f0.msky130_fd_pr__nfet_01v8[gds]", "xu1f0"),
])
def test_garbled_line_fails(old, new, named):
    with pytest.raises(SizingError, match=named.replace("[", r"\[").replace("]", r"\]")):
        read_instances(GOOD.replace(old, new), "units.txt", MODEL, INSTANCES)


def test_missing_line_fails():
    lines = GOOD.splitlines()
    with pytest.raises(SizingError, match="xu1f0"):
        read_instances("\n".join(lines[:-1]), "units.txt", MODEL, INSTANCES)
    with pytest.raises(SizingError, match="xu1f0"):
        read_instances("\n".join(lines[:2]), "units.txt", MODEL, INSTANCES)


def test_short_field_line_fails():
    text = GOOD.replace(" 9.0000000000e-01 1.6200000000e-15", "")
    with pytest.raises(SizingError, match="xu1f0: 4 fields"):
        read_instances(text, "units.txt", MODEL, INSTANCES)


def test_extra_output_fails():
    with pytest.raises(SizingError, match="lines, expected 4"):
        read_instances(GOOD + GOOD, "units.txt", MODEL, INSTANCES)


# ------------------------------------------------------------------
# Kit and deck
# ------------------------------------------------------------------
def test_wrong_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        unit_gm_spread("nokit", 1.0, 0.3, 1, folder=tmp_path, **BIAS)
    with pytest.raises(KitError, match="nokit"):
        mismatch_header("nokit", 1)


def test_header_follows_pdk_root(tmp_path, monkeypatch):
    for relative in unit_mismatch.MISMATCH_FILES["sky130"]:
        path = tmp_path / "sky130A" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = mismatch_header("sky130", 7)
    includes = [line for line in header if line.startswith(".include")]
    assert len(includes) == len(unit_mismatch.MISMATCH_FILES["sky130"])
    assert all(str(tmp_path) in line for line in includes), "every include under PDK_ROOT"
    assert ".param MC_MM_SWITCH=1" in header and ".param MC_PR_SWITCH=0" in header
    assert ".option seed=7" in header


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="parameters_fet_tt.spice: missing kit file"):
        mismatch_header("sky130", 1)


def test_deck_repeats_instances():
    deck = unit_mismatch.spread_deck("sky130", 1.0, 0.3, 2, 0.85, 1.75, 0.05, 30, 1)
    instances = [line for line in deck.splitlines() if line.startswith("xu")]
    assert len(instances) == 60, "30 units of 2 fingers"
    assert not any(" m=" in line for line in instances), "repeated instances, never m="
    assert "Vg g 0 0.9" in deck and "Vd d 0 1.8" in deck and "Vs s 0 0.05" in deck


# ------------------------------------------------------------------
# One sample run
# ------------------------------------------------------------------
def test_same_seed_repeats_and_another_differs(tmp_path):
    first = unit_gm_spread("sky130", 1.0, 0.3, 1, folder=tmp_path / "seed1", samples=50, seed=1, **BIAS)
    again = unit_gm_spread("sky130", 1.0, 0.3, 1, folder=tmp_path / "seed1_again", samples=50, seed=1,
                           **BIAS)
    other = unit_gm_spread("sky130", 1.0, 0.3, 1, folder=tmp_path / "seed2", samples=50, seed=2, **BIAS)

    assert first.samples == 50
    assert (first.gm, first.id, first.cgg, first.sigma) == (again.gm, again.id, again.cgg, again.sigma), \
        "seed 1 twice"
    assert first.sigma != other.sigma and first.gm != other.gm, "seed 2 draws other units"
    for spread in (first, other):
        assert 0 < spread.sigma_low < spread.sigma < spread.sigma_high
        assert all(math.isfinite(v) and v > 0 for v in (spread.gm, spread.id, spread.cgg, spread.cpu_s))
