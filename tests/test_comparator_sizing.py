# ------------------------------------------------------------------
# test_comparator_sizing.py    unit search, counts and gain-error shares
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from tallysar.sizing import comparator as sizing
from tallysar.sizing import measured as measured_file
from tallysar.sizing import pairs
from tallysar.sizing.search import SizingError

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10" / "comparator.toml"
TARGETS = pairs.weights(528, 0.1, [16, 32, 64, 128, 256])
RANDOM = {"samples": 40, "sets": 200, "seed": 1, "percentile": 90}
WIRING = (1.5, 3.0, 5.0, 8.0, 12.0)      # extracted wiring of the stand-in plates (fF)


def measured(**changes):
    values = dict(signal=33, counts=(1, 2, 4, 8, 16), can_unit_ff=9.42,
                  transfer=(0.3923, 0.3926, 0.3910, 0.3972, 0.4056),
                  pair_gain=(0.02235, 0.04912, 0.10319, 0.2018, 0.39502),
                  cm_step_mv={"tt": (20.2, 10.5, 5.2, 2.7, 1.3), "ss_cold": (15.1, 7.7, 3.8, 1.9, 1.0),
                              "ff_hot": (27.6, 14.5, 7.2, 3.8, 1.9)},
                  unit_cgg_ff=1.64)
    values.update(changes)
    return pairs.Measured(**values)


def candidate(l, sigma, cgg, ft):
    return {"l_um": l, "sigma": sigma, "cgg_ff": cgg, "ft_ghz": ft}


# ------------------------------------------------------------------
# Unit search
# ------------------------------------------------------------------
def test_unit_of_least_figure_wins_in_both_orders():
    short = candidate(0.3, 0.052, 1.64, 5.0)       # 0.00443
    long = candidate(1.0, 0.0172, 5.38, 2.0)       # 0.00159
    assert sizing.choose_unit([short, long], 1.0) is long
    assert sizing.choose_unit([long, short], 1.0) is long


def test_unit_just_under_the_least_ft_is_passed_over():
    short = candidate(0.3, 0.052, 1.64, 5.0)
    long = candidate(1.0, 0.0172, 5.38, 0.999)
    assert sizing.choose_unit([short, long], 1.0) is short
    assert sizing.choose_unit([short, candidate(1.0, 0.0172, 5.38, 1.0)], 1.0)["l_um"] == 1.0


def test_no_unit_fast_enough_fails():
    with pytest.raises(SizingError, match="no candidate reaches fT 10 GHz"):
        sizing.choose_unit([candidate(0.3, 0.05, 1.6, 5.0)], 10.0)


def test_inversion_coefficient_of_a_hand_case():
    # gm/ID at half its peak: x = 0.5, IC = ((2/0.5 - 1)^2 - 1)/4 = 2
    assert sizing.inversion(10.0, 20.0) == pytest.approx(2.0)
    assert sizing.inversion(20.0, 20.0) == pytest.approx(0.0)
    with pytest.raises(SizingError, match="above its peak"):
        sizing.inversion(21.0, 20.0)


# ------------------------------------------------------------------
# Plate model
# ------------------------------------------------------------------
def test_plate_fit_returns_the_measured_gains():
    m = measured()
    plate = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, m.can_unit_ff)
    for i, n in enumerate(m.counts):
        assert plate.transfer(i, n) == pytest.approx(m.transfer[i], rel=1e-9)
        gain = plate.path_gain(i, n, m.signal)
        assert gain == pytest.approx(m.transfer[i] * m.pair_gain[i], rel=1e-9)


def test_metal_factor_moves_the_transfer_by_its_hand_value():
    m = measured()
    plate = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, m.can_unit_ff)
    metal, extra = plate.metal(4), plate.extra(4, 16)
    for factor in (0.775, 1.225):
        hand = factor * (metal + extra) / (factor * metal + extra)
        assert plate.transfer(4, 16, factor) / plate.transfer(4, 16) == pytest.approx(hand, rel=1e-12)


def test_plate_fit_with_wiring_returns_the_measured_gains():
    m = measured(wiring_ff=WIRING)
    plate = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, m.can_unit_ff)
    assert plate.wiring_per_unit_ff > 0
    for i, n in enumerate(m.counts):
        assert plate.transfer(i, n) == pytest.approx(m.transfer[i], rel=1e-9)
        assert plate.metal(i, n) == pytest.approx(2 ** i * 9.42 * 2.2 + m.wiring_ff[i], rel=1e-9)


# With the wiring counted as metal only the gates stay at the factor, so
# the transfer moves less than when the wiring sits with the gates.
def test_wiring_counted_as_metal_moves_the_transfer_less():
    wired = measured(wiring_ff=WIRING)
    as_metal = pairs.fit_plate(wired, 0.1, wired.unit_cgg_ff, wired.can_unit_ff)
    as_gates = pairs.fit_plate(measured(), 0.1, wired.unit_cgg_ff, wired.can_unit_ff)
    for i, n in enumerate(wired.counts):
        metal, extra = as_metal.metal(i, n), as_metal.extra(i, n)
        hand = 0.775 * (metal + extra) / (0.775 * metal + extra)
        assert as_metal.transfer(i, n, 0.775) / as_metal.transfer(i, n) == pytest.approx(hand, rel=1e-12)
        moved = [abs(p.transfer(i, n, 0.775) / p.transfer(i, n) - 1) for p in (as_metal, as_gates)]
        assert moved[0] < moved[1]


def test_floating_gate_loss_follows_the_factor():
    m = measured(wiring_ff=WIRING)
    plate = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, m.can_unit_ff)
    low, high = plate.efficiency(4, 16, 0.775), plate.efficiency(4, 16, 1.225)
    assert low < plate.efficiency(4, 16) < high
    by_hand = 1 - plate.loss[4] * plate.gate_fraction(4, 16, 0.775) / plate.fraction[4]
    assert low == pytest.approx(by_hand, rel=1e-12)


def test_shift_is_zero_without_gates():
    plate = pairs.PlateModel(9.42, 0.1, (0.0,) * 5, 1e-9, (0.2,) * 5, (0.1,) * 5)
    shift = pairs.corner_shift(plate, 33, [1, 2, 4, 8, 16], TARGETS, 1.225)
    assert shift["figure_pct"] == pytest.approx(0, abs=1e-5)


# ------------------------------------------------------------------
# Main plate and corner centring
# ------------------------------------------------------------------
def test_main_plate_gives_the_measured_targets_back():
    m = measured(main_transfer=0.875)
    main = pairs.main_plate(m, 528, 0.1)
    targets = main.targets(m.signal, [256, 16, 64, 32, 128])
    assert targets == pytest.approx([16 * 2 ** i / 528 * 0.875 for i in range(5)], rel=1e-12)
    # twice the signal units, twice the comparator's part of the node
    node = 528 / 0.875
    wider = main.targets(2 * m.signal, [16, 32, 64, 128, 256])[4]
    assert wider == pytest.approx(256 / (2 * node - 528 * 1.1), rel=1e-12)


@pytest.mark.parametrize("margin,fails", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_main_plate_below_the_array_and_cp_fails(margin, fails):
    m = measured(main_transfer=margin / 1.1)
    if fails:
        with pytest.raises(SizingError, match="leaves less than the array and Cp"):
            pairs.main_plate(m, 528, 0.1)
    else:
        assert pairs.main_plate(m, 528, 0.1).comparator_cu == pytest.approx(528 * 1.1 * 1e-6, rel=1e-3)


@pytest.mark.parametrize("value,fails", [(0.5, True), (0.5001, False), (1.0, False), (1.0001, True),
                                         (float("nan"), True)])
def test_measured_main_transfer_out_of_range_fails(value, fails):
    if fails:
        with pytest.raises(SizingError, match="main_transfer"):
            measured(main_transfer=value)
    else:
        assert measured(main_transfer=value).main_transfer == value


def settling_case():
    ratios = {"ss_cold": (1.01, 1.02, 1.03, 1.04, 1.05), "ff_hot": (0.97, 0.97, 0.97, 0.97, 0.97)}
    m = measured(wiring_ff=WIRING, ratios=ratios)
    built = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, m.can_unit_ff)
    plate = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, 4 * m.can_unit_ff)
    return m, built, plate, {"ss_cold": 1.225, "ff_hot": 0.775}


def test_settled_centre_gives_its_own_counts_back():
    m, built, plate, factors = settling_case()
    centre, tried = pairs.settled_centre(m, built, plate, 40, TARGETS, factors, 8)
    point = pairs.design_point(plate, 40, 0, [t * k for t, k in zip(TARGETS, centre)], 1.0, None)
    again = pairs.centring(pairs.predicted_ratios(m, built, plate, 40, point.counts, factors))
    assert again == centre
    assert tried[0]["centre"] == pairs.centring(m.ratios)


def test_centre_that_does_not_settle_fails():
    m, built, plate, factors = settling_case()
    _, tried = pairs.settled_centre(m, built, plate, 40, TARGETS, factors, 8)
    assert len(tried) >= 2, "the case must move its centre at least once"
    with pytest.raises(SizingError, match="did not settle in 1 passes"):
        pairs.settled_centre(m, built, plate, 40, TARGETS, factors, 1)


@pytest.mark.parametrize("ss,ff", [(1.04, 0.98), (0.98, 1.04)])
def test_centring_in_both_orders(ss, ff):
    ratios = {"ss_cold": (ss,) * 5, "ff_hot": (ff,) * 5}
    centre = pairs.centring(ratios)
    assert centre == pytest.approx([2 / (0.98 + 1.04)] * 5, rel=1e-12)
    spread = pairs.corner_errors([k - 1 for k in centre], ratios, TARGETS)
    assert spread["ss_cold"]["errors_pct"][0] == pytest.approx(-spread["ff_hot"]["errors_pct"][0], rel=1e-9)
    assert spread["ss_cold"]["errors_pct"][0] == pytest.approx(100 * 0.03 / 1.01 * (1 if ss > ff else -1))


def test_centring_takes_tt_as_an_end():
    # both corners above tt: the centre lies between tt and the higher
    centre = pairs.centring({"ss_cold": (1.02,) * 5, "ff_hot": (1.06,) * 5})
    assert centre[0] == pytest.approx(2 / 2.06, rel=1e-12)


def test_centring_without_ratios_fails():
    with pytest.raises(SizingError, match="no measured corner ratios"):
        pairs.centring({})


def test_corner_errors_by_hand():
    out = pairs.corner_errors([0.01, 0, 0, 0, -0.02], {"ff_hot": (1.0, 1.0, 1.0, 1.0, 0.97)}, TARGETS)
    assert out["tt"]["figure_pct"] == pytest.approx(1 * TARGETS[0] + 2 * TARGETS[4], rel=1e-12)
    assert out["ff_hot"]["errors_pct"][4] == pytest.approx(100 * (0.98 * 0.97 - 1), rel=1e-12)


def test_predicted_ratios_of_the_built_plate_are_the_measured():
    ratios = {"ss_cold": (1.01, 1.02, 1.03, 1.04, 1.05), "ff_hot": (0.99,) * 5}
    m = measured(wiring_ff=WIRING, ratios=ratios)
    built = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, m.can_unit_ff)
    factors = {"ss_cold": 1.225, "ff_hot": 0.775}
    same = pairs.predicted_ratios(m, built, built, m.signal, list(m.counts), factors)
    assert same["ss_cold"] == pytest.approx(ratios["ss_cold"], rel=1e-12)
    # a larger C'u keeps the measured process part and shrinks the metal part
    larger = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, 4 * m.can_unit_ff)
    moved = pairs.predicted_ratios(m, built, larger, m.signal, list(m.counts), factors)
    for i, n in enumerate(m.counts):
        shift = [p.path_gain(i, n, m.signal, 0.775) / p.path_gain(i, n, m.signal) for p in (larger, built)]
        assert moved["ff_hot"][i] == pytest.approx(0.99 * shift[0] / shift[1], rel=1e-12)
        assert abs(shift[0] - 1) < abs(shift[1] - 1)
    with pytest.raises(SizingError, match="no metal factor at ff_hot"):
        pairs.predicted_ratios(m, built, built, m.signal, list(m.counts), {"ss_cold": 1.225})


def test_measured_file_gives_the_corner_ratios(tmp_path):
    corner = {"path_gain": [0.02, 0.05, 0.1, 0.2, 0.42], "target": [0.02, 0.05, 0.1, 0.2, 0.4]}
    tt = {"path_gain": [0.02, 0.05, 0.1, 0.2, 0.4], "target": [0.02, 0.05, 0.1, 0.2, 0.4]}
    assert measured_file.corner_ratios(corner, tt, "x")[4] == pytest.approx(1.05)
    assert measured_file.corner_ratios(tt, corner, "x")[4] == pytest.approx(1 / 1.05)
    broken = dict(corner, target=[0.02, 0.05, 0.0, 0.2, 0.4])
    with pytest.raises(SizingError, match="target must hold 5 positive numbers"):
        measured_file.corner_ratios(broken, tt, "x")


def test_committed_measured_file_has_every_ratio():
    m, _ = measured_file.load(ROOT / "design" / "sar10" / "comparator_measured.toml")
    assert set(m.ratios) == {"ss_cold", "ff_hot"}
    assert 0.5 < m.main_transfer < 1 and min(m.wiring_ff) > 0


def test_measured_file_without_a_corner_fails(tmp_path):
    text = (ROOT / "design" / "sar10" / "comparator_measured.toml").read_text()
    cut = text.replace("[gain.ff_hot]", "[gain_unused.ff_hot]")
    assert cut != text
    path = tmp_path / "measured.toml"
    path.write_text(cut)
    with pytest.raises(SizingError, match="missing 'ff_hot'"):
        measured_file.load(path)


def test_measured_with_a_missing_pair_fails():
    with pytest.raises(SizingError, match="transfer holds 4 values"):
        measured(transfer=(0.39, 0.39, 0.39, 0.40))


def test_measured_with_a_garbled_gain_fails():
    with pytest.raises(SizingError, match="pair_gain must hold positive numbers"):
        measured(pair_gain=(0.02, 0.05, float("nan"), 0.2, 0.4))


# ------------------------------------------------------------------
# Counts and rounding
# ------------------------------------------------------------------
def test_exact_count_meets_its_target():
    m = measured()
    plate = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, 4 * m.can_unit_ff)
    for i, target in enumerate(TARGETS):
        count = pairs.exact_count(plate, i, 40, target)
        assert plate.path_gain(i, count, 40) == pytest.approx(target, rel=1e-7)


def test_saturating_gain_is_refused():
    m = measured()
    plate = pairs.fit_plate(m, 0.1, 50 * m.unit_cgg_ff, m.can_unit_ff)
    with pytest.raises(SizingError, match="pair 4"):
        pairs.exact_count(plate, 4, 200, TARGETS[4])


def rounding_case():
    m = measured()
    plate = pairs.fit_plate(m, 0.1, m.unit_cgg_ff, 4 * m.can_unit_ff)
    point = pairs.design_point(plate, 40, 4, TARGETS, 0.02, RANDOM)
    return plate, point


def test_rounding_just_inside_its_share_is_taken():
    plate, point = rounding_case()
    shares = {"random_pct": 100.0, "rounding_pct": point.rounding_pct * 1.0001}
    found, _ = pairs.search({4: plate}, range(40, 41), TARGETS, 0.02, RANDOM, shares, 0.9)
    assert found.signal == 40 and found.counts == point.counts


def test_rounding_just_outside_its_share_is_refused():
    plate, point = rounding_case()
    shares = {"random_pct": 100.0, "rounding_pct": point.rounding_pct * 0.9999}
    with pytest.raises(SizingError, match="no C'u multiple"):
        pairs.search({4: plate}, range(40, 41), TARGETS, 0.02, RANDOM, shares, 0.9)


def test_rounding_residue_by_hand():
    plate, point = rounding_case()
    by_hand = 100 * sum(abs(plate.path_gain(i, n, 40) / t - 1) * t
                        for i, (n, t) in enumerate(zip(point.counts, TARGETS)))
    assert point.rounding_pct == pytest.approx(by_hand, rel=1e-12)


def test_targets_may_follow_the_signal_count():
    plate, point = rounding_case()
    shares = {"random_pct": 100.0, "rounding_pct": 100.0}
    asked = []

    def targets(signal):
        asked.append(signal)
        return TARGETS

    found, _ = pairs.search({4: plate}, range(40, 41), targets, 0.02, RANDOM, shares, 0.9)
    assert asked == [40] and found.counts == point.counts


def test_least_multiple_is_found_in_both_orders():
    m = measured()
    plates = {k: pairs.fit_plate(m, 0.1, m.unit_cgg_ff, k * m.can_unit_ff) for k in (2, 6)}
    shares = {"random_pct": 100.0, "rounding_pct": 100.0}
    forward, _ = pairs.search(plates, range(8, 9), TARGETS, 0.02, RANDOM, shares, 0.9)
    backward, _ = pairs.search(dict(reversed(list(plates.items()))), range(8, 9), TARGETS, 0.02, RANDOM,
                               shares, 0.9)
    assert forward.can_multiple == backward.can_multiple == 2


# ------------------------------------------------------------------
# Random share
# ------------------------------------------------------------------
def test_random_share_of_one_pair_is_the_folded_normal():
    # Only pair 4 weighs, the signal pair is huge: the figure is 100·|e4|,
    # whose median over one sample is 0.6745 sigma.
    targets = [0, 0, 0, 0, 1.0]
    share = pairs.random_share(0.02, 10**9, [1, 1, 1, 1, 2], targets, samples=1, sets=20000, seed=3,
                               percentile=50)
    assert share["median_pct"] == pytest.approx(100 * 0.01 * 0.6745, rel=0.03)


def test_random_share_repeats_with_its_seed():
    first = pairs.random_share(0.05, 40, [2, 4, 8, 16, 32], TARGETS, **RANDOM)
    second = pairs.random_share(0.05, 40, [2, 4, 8, 16, 32], TARGETS, **RANDOM)
    assert first == second


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan")])
def test_random_share_refuses_a_bad_sigma(sigma):
    with pytest.raises(SizingError, match="unit sigma"):
        pairs.random_share(sigma, 40, [2, 4, 8, 16, 32], TARGETS, **RANDOM)


# ------------------------------------------------------------------
# Common-mode step
# ------------------------------------------------------------------
def test_common_mode_step_by_hand():
    steps = {"tt": [10.0, 0, 0, 0, 0], "ss_cold": [8.0, 0, 0, 0, 0]}
    gains = {"tt": 10.0, "ss_cold": 20.0}
    out = pairs.cm_step_shift(steps, gains, [1.0] * 5, TARGETS)
    expected = math.exp(-20 * 0.008 + 10 * 0.010) - 1
    assert out["ss_cold"]["errors_pct"][0] == pytest.approx(100 * expected)
    assert out["tt"]["figure_pct"] == pytest.approx(0)


def test_common_mode_step_without_a_sensitivity_fails():
    with pytest.raises(SizingError, match="no gain sensitivity at ff_hot"):
        pairs.cm_step_shift({"tt": [1] * 5, "ff_hot": [1] * 5}, {"tt": 10.0}, [1.0] * 5, TARGETS)


def test_worst_corner_in_both_orders():
    low, high = {"corner": "a", "figure_pct": 1.0}, {"corner": "b", "figure_pct": 2.0}
    assert pairs.worst_corner([low, high], "x") is high
    assert pairs.worst_corner([high, low], "x") is high


# ------------------------------------------------------------------
# Core and design file
# ------------------------------------------------------------------
def test_core_scales_with_the_units_and_keeps_an_even_tail():
    design = sizing.read_design(DESIGN)
    core = sizing.scaled_core(design["core"], 2 * design["core"]["measured_units"] + 10)
    assert core["tail"]["fingers"] % 2 == 0 and core["tail"]["fingers"] >= 17
    assert core["latch_n"]["fingers"] == 5


def test_shares_fill_the_row():
    design = sizing.read_design(DESIGN)
    sizing.check_shares(design["shares"], 2.5)
    with pytest.raises(SizingError, match="2.5 % in all, the row is 2.4 %"):
        sizing.check_shares(design["shares"], 2.4)


@pytest.mark.parametrize("section,key", [("shares", "random_pct"), ("unit", "ft_min_ghz"),
                                         ("search", "fraction_max"), ("delay", "lsb_ns")])
def test_missing_design_value_is_named(tmp_path, section, key):
    text = DESIGN.read_text().splitlines()
    inside = False
    kept = []
    for line in text:
        if line.startswith("["):
            inside = line.strip() == f"[{section}]"
        if inside and line.split("=")[0].strip() == key:
            continue
        kept.append(line)
    path = tmp_path / "comparator.toml"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(SizingError, match=f"{section}.{key}: missing"):
        sizing.read_design(path)


def test_delay_over_its_allowance_fails():
    allowance = {"lsb_ns": 1.6, "near_ns": 2.6, "reset_ns": 0.5}
    built = {"decision": {"ss_cold": {"delay_lsb_ns": 1.6001, "delay_10uv_ns": 2.0, "reset_ns": 0.3}}}
    with pytest.raises(SizingError, match="delay_lsb_ns 1.600 ns at ss_cold is over"):
        sizing.check_delays(allowance, built)
    built["decision"]["ss_cold"]["delay_lsb_ns"] = 1.6
    assert sizing.check_delays(allowance, built)["delay_lsb_ns"] == 1.6
    built["decision"]["ss_cold"]["reset_ns"] = 0.5001
    with pytest.raises(SizingError, match="reset_ns 0.500 ns at ss_cold is over"):
        sizing.check_delays(allowance, built)
    del built["decision"]["ss_cold"]["reset_ns"]
    with pytest.raises(SizingError, match="no decision figure reset_ns"):
        sizing.check_delays(allowance, built)


# ------------------------------------------------------------------
# Measured figures
# ------------------------------------------------------------------
def test_garbled_bench_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("transfer0 = 0.39\npair_gain0 = 0.0x2\n")
    with pytest.raises(SizingError, match="pair_gain0 = '0.0x2' is not a number"):
        measured_file.read_figures(log)


def test_missing_bench_figure_is_named(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("transfer0 = 0.39\n")
    with pytest.raises(SizingError, match="no figure pair_gain0"):
        measured_file.need(measured_file.read_figures(log), "pair_gain0", log)


def test_schematic_counts_of_the_committed_comparator():
    counts = measured_file.schematic_counts(ROOT / "design" / "sar10" / "sar10_comp.spice")
    assert counts["signal"] >= 1 and len(counts["counts"]) == 5 and min(counts["counts"]) >= 1


def test_delay_rows_hold_the_budget_allowance():
    import tomllib

    with open(ROOT / "signoff" / "sar10.design.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    allowance = sizing.read_design(DESIGN)["delay"]
    assert rows["comparator_delay"]["max"] == allowance["lsb_ns"]
    assert rows["comparator_near_delay"]["max"] == allowance["near_ns"]
    assert rows["comparator_reset"]["max"] == allowance["reset_ns"]


# ------------------------------------------------------------------
# Drain-node load
# ------------------------------------------------------------------
def inverse_square(c0, per_finger):
    """A noise that falls as 1/sqrt(c0 + k·per_finger), as the closed form does."""
    return lambda k: 1 / math.sqrt(c0 + k * per_finger)


@pytest.mark.parametrize("target", [0.2, 0.25, 0.31])
def test_least_load_is_the_first_count_at_the_target(target):
    noise = inverse_square(8.0, 0.37)
    found, tried = sizing.least_load(noise, target, 1, 200)
    assert noise(found) <= target < noise(found - 1) or found == 1
    assert len(tried) <= 8


@pytest.mark.parametrize("target", [0.2, 0.25, 0.31, 1.0, 0.11044])
def test_least_load_in_pairs_finds_the_same_count(target):
    noise = inverse_square(8.0, 0.37)
    asked = []

    def many(counts):
        asked.append(list(counts))
        return [noise(k) for k in counts]

    serial, serial_tried = sizing.least_load(noise, target, 1, 200)
    paired, paired_tried = sizing.least_load(noise, target, 1, 200, many)
    assert paired == serial
    assert {row["fingers"] for row in serial_tried} <= {row["fingers"] for row in paired_tried}
    assert len(asked) <= len(serial_tried)


def test_load_just_past_the_target_takes_one_more_finger():
    noise = inverse_square(8.0, 0.37)
    found, _ = sizing.least_load(noise, 0.2, 1, 200)
    exact = noise(found)
    assert sizing.least_load(noise, exact, 1, 200)[0] == found
    assert sizing.least_load(noise, exact * (1 - 1e-9), 1, 200)[0] == found + 1


def test_load_that_cannot_reach_the_target_fails():
    with pytest.raises(SizingError, match="200 fingers still leave"):
        sizing.least_load(inverse_square(8.0, 0.001), 0.2, 1, 200)


def test_no_load_needed_takes_one_finger():
    assert sizing.least_load(inverse_square(100.0, 1.0), 0.2, 1, 200)[0] == 1


def test_clock_load_by_hand():
    core = {"tail": {"w": 2.0, "l": 0.15, "fingers": 20}, "reset": {"w": 1.0, "l": 0.15, "fingers": 3}}
    assert sizing.clock_load_pf(core, {"tail": 1.5, "reset": 2.0}) == pytest.approx((40 * 1.5 + 12 * 2.0) / 1e3)


def test_clock_load_with_a_drain_reset_by_hand():
    core = {"tail": {"w": 2.0, "l": 0.15, "fingers": 20}, "reset": {"w": 1.0, "l": 0.15, "fingers": 3}}
    drain = {"w": 0.84, "l": 0.15, "fingers": 12}
    hand = (40 * 1.5 + 2 * (3 * 1.0 + 12 * 0.84) * 2.0) / 1e3
    assert sizing.clock_load_pf(core, {"tail": 1.5, "reset": 2.0}, drain) == pytest.approx(hand, rel=1e-12)
    without = (40 * 1.5 + 2 * (3 + 3) * 2.0) / 1e3
    assert sizing.clock_load_pf(core, {"tail": 1.5, "reset": 2.0}, None) == pytest.approx(without, rel=1e-12)


def test_clock_load_takes_the_design_reset_table_with_a_count():
    design = sizing.read_design(DESIGN)
    core = design["core"]
    drain = {**design["reset"], "fingers": 12}
    hand = (core["tail"]["w"] * core["tail"]["fingers"] * 1.5
            + 2 * (core["reset"]["w"] * core["reset"]["fingers"] + design["reset"]["w"] * 12) * 2.0) / 1e3
    assert sizing.clock_load_pf(core, {"tail": 1.5, "reset": 2.0}, drain) == pytest.approx(hand, rel=1e-12)


def test_clock_load_with_a_drain_reset_of_another_length_fails():
    core = {"tail": {"w": 2.0, "l": 0.15, "fingers": 20}, "reset": {"w": 1.0, "l": 0.15, "fingers": 3}}
    with pytest.raises(SizingError, match="drain reset length 0.3 um differs from the latch reset's 0.15 um"):
        sizing.clock_load_pf(core, {"tail": 1.5, "reset": 2.0}, {"w": 1.0, "l": 0.3, "fingers": 12})


# ------------------------------------------------------------------
# Drain reset in the design file and the cell
# ------------------------------------------------------------------
def design_with_line(tmp_path, section, key, value):
    """The committed design file with KEY of [SECTION] replaced by VALUE, or left out for None."""
    kept, inside, found = [], False, False
    for line in DESIGN.read_text().splitlines():
        if line.startswith("["):
            inside = line.strip() == f"[{section}]"
        if inside and line.split("=")[0].strip() == key:
            found = True
            if value is None:
                continue
            line = f"{key} = {value}"
        kept.append(line)
    assert found, f"[{section}] {key} is not in the committed design file"
    path = tmp_path / "comparator.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_design_reset_table_is_read():
    drain = sizing.read_design(DESIGN)["reset"]
    assert set(drain) == {"w", "l", "threshold_mv", "margin", "fingers_max", "wiring_ff_per_unit"}
    assert 0 < drain["threshold_mv"] < 100 and drain["margin"] >= 1 and drain["fingers_max"] >= 1


@pytest.mark.parametrize("key", ["w", "l", "threshold_mv", "margin", "fingers_max", "wiring_ff_per_unit"])
def test_missing_reset_value_is_named(tmp_path, key):
    path = design_with_line(tmp_path, "reset", key, None)
    with pytest.raises(SizingError, match=f"reset.{key}: missing"):
        sizing.read_design(path)


@pytest.mark.parametrize("key,value,message", [
    ("threshold_mv", '"ten"', r"reset\.threshold_mv: expected a number in mV, got 'ten'"),
    ("threshold_mv", "100.0", r"reset\.threshold_mv: 100.0 mV is outside"),
    ("threshold_mv", "0.0", r"reset\.threshold_mv: 0.0 mV is outside"),
    ("margin", "0.9", r"reset\.margin: 0.9 is outside"),
    ("fingers_max", "6.5", r"reset\.fingers_max: expected a whole number"),
    ("w", "0.41", r"reset\.w: 0.41 um is outside"),
])
def test_garbled_reset_value_is_named(tmp_path, key, value, message):
    path = design_with_line(tmp_path, "reset", key, value)
    with pytest.raises(SizingError, match=message):
        sizing.read_design(path)


def test_design_without_a_reset_table_fails(tmp_path):
    text = DESIGN.read_text()
    cut = text.replace("\n[reset]\n", "\n[reset_unused]\n")
    assert cut != text
    path = tmp_path / "comparator.toml"
    path.write_text(cut)
    with pytest.raises(SizingError, match=r"no table \[reset\]"):
        sizing.read_design(path)


def test_cell_parameters_carry_the_drain_reset():
    from types import SimpleNamespace

    from tallysar.cells import sar10_comp

    design = sizing.read_design(DESIGN)
    unit = {"w_um": 1.0, "l_um": 0.5, "fingers": 1}
    point = SimpleNamespace(signal=2, counts=(1, 1, 1, 1, 2))
    core = {"tail": {"w": 2.0, "l": 0.15, "fingers": 2}, "latch_n": {"w": 1.0, "l": 0.15, "fingers": 2},
            "latch_p": {"w": 1.0, "l": 0.15, "fingers": 2}, "reset": {"w": 1.0, "l": 0.15, "fingers": 4}}
    drain = {"w": 1.5, "l": 0.15, "fingers": 12}
    sized = sizing.cell_params(design, unit, point, core, drain_reset=drain)
    assert sized["drain_reset"] == drain and sized["drain_reset"] is not drain
    assert sized["reset"] == core["reset"]
    assert sar10_comp.check_params(sized)["drain_reset"]["fingers"] == 12

    plain = sizing.cell_params(design, unit, point, core)
    assert plain["drain_reset"] == core["reset"] and plain["drain_reset"] is not core["reset"]
