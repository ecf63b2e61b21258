# ------------------------------------------------------------------
# test_switches.py    switch sizing of the main DAC
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from conftest import ROOT, SPEC
from tallysar.errors import KitError, TallysarError
from tallysar.sizing import switches
from tallysar.sizing.search import SizingError

PLAN  = ROOT / "design" / "sar10" / "switches.toml"
NOKIT = ROOT / "tests" / "cases" / "switches_nokit.toml"


# ------------------------------------------------------------------
# Settling models
# ------------------------------------------------------------------
def test_single_pole_hand_case():
    assert switches.single_pole_taus(528, 0.25) == pytest.approx(math.log(528 / 0.25), rel=1e-12)
    assert round(switches.single_pole_taus(528, 0.25), 2) == 7.66


def test_single_pole_rejects_bad_input():
    with pytest.raises(SizingError):
        switches.single_pole_taus(0, 0.25)
    with pytest.raises(SizingError):
        switches.single_pole_taus(528, -1)


def linear_switch(r_ohm, span=1.4, points=29):
    drop = numpy.linspace(0, span, points)
    return drop, drop / r_ohm


def test_large_signal_of_a_resistor_is_a_single_pole():
    drop, current = linear_switch(500.0)
    t = switches.settling_time(1e-12, 500.0, 0.0, drop, current, 1.4, 1.4 / 528 / 4)
    assert t == pytest.approx(500.0 * 1e-12 * math.log(528 * 4), rel=2e-3)


def test_reference_path_adds_in_series():
    drop, current = linear_switch(400.0)
    t = switches.settling_time(1e-12, 400.0, 100.0, drop, current, 1.4, 1e-3)
    assert t == pytest.approx(500.0 * 1e-12 * math.log(1.4 / 1e-3), rel=2e-3)


def test_settling_rejects_a_sweep_short_of_the_step():
    drop, current = linear_switch(500.0, span=1.0)
    with pytest.raises(SizingError, match="short of"):
        switches.settling_time(1e-12, 500.0, 0.0, drop, current, 1.4, 1e-3)


def test_settling_rejects_a_dead_switch():
    drop, _ = linear_switch(500.0)
    with pytest.raises(SizingError, match="no usable current"):
        switches.settling_time(1e-12, 500.0, 0.0, drop, numpy.zeros_like(drop), 1.4, 1e-3)


# ------------------------------------------------------------------
# Width search
# ------------------------------------------------------------------
OPTIONS = [{"probe": "w0", "finger_um": 0.42, "fingers": 1},
           {"probe": "w1", "finger_um": 1.5, "fingers": 2},
           {"probe": "w2", "finger_um": 4.0, "fingers": 1},
           {"probe": "w1", "finger_um": 1.5, "fingers": 1}]


@pytest.mark.parametrize("order", [1, -1])
def test_least_width_in_both_orders(order):
    chosen = switches.least_width(OPTIONS[::order], lambda o: o["finger_um"] * o["fingers"] >= 1.0, "B8 pfet")
    assert (chosen["finger_um"], chosen["fingers"]) == (1.5, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_least_width_equal_widths_take_fewer_fingers(order):
    options = [{"probe": "w0", "finger_um": 1.0, "fingers": 4}, {"probe": "w1", "finger_um": 4.0, "fingers": 1}]
    chosen = switches.least_width(options[::order], lambda o: True, "B8 pfet")
    assert chosen["fingers"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_least_fingers_in_both_orders(order):
    assert switches.least_fingers(lambda n: n >= 3, 6, "driver", list(range(1, 7))[::order]) == 3


def load_settles(node_f, available_s, r_finger=5000.0):
    drop, current = linear_switch(r_finger)

    def settles(option):
        n = option["fingers"]
        return switches.settling_time(node_f, r_finger / n, 10.0, drop, n * current, 1.4, 1e-3) <= available_s
    return settles


def test_load_just_past_the_widest_width_fails():
    options = [{"probe": "w0", "finger_um": 1.0, "fingers": n} for n in range(1, 9)]
    available = 2e-9
    # the load that eight fingers settle exactly
    limit = available / ((5000.0 / 8 + 10.0) * math.log(1.4 / 1e-3))
    chosen = switches.least_width(options, load_settles(limit * 0.999, available), "B8 pfet")
    assert chosen["fingers"] == 8
    with pytest.raises(SizingError, match="B8 pfet: no width up to 8 um settles"):
        switches.least_width(options, load_settles(limit * 1.001, available), "B8 pfet")


# ------------------------------------------------------------------
# Linear network
# ------------------------------------------------------------------
def test_ladder_of_one_branch_is_a_single_pole():
    branch = [{"r_ohm": 1e3, "c_top_f": 1e-12, "c_ground_f": 0.0}]
    times = numpy.array([0.0, 0.5e-9, 2e-9])
    step = switches.ladder_step(branch, 1e-12, 0, times)
    assert step == pytest.approx(0.5 * (1 - numpy.exp(-times / 0.5e-9)), abs=1e-12)
    corner = 1 / (2 * math.pi * 0.5e-9)
    assert abs(switches.ladder_transfer(branch, 1e-12, 0, [corner])[0]) == pytest.approx(0.5 / math.sqrt(2))


def test_ladder_transfer_at_dc_fails():
    branch = [{"r_ohm": 1e3, "c_top_f": 1e-12, "c_ground_f": 0.0}]
    with pytest.raises(SizingError, match="not above zero"):
        switches.ladder_transfer(branch, 1e-12, 0, [1e6, 0.0])


def test_ladder_shares_charge_by_capacitance():
    branches = [{"r_ohm": 100.0, "c_top_f": 3e-12, "c_ground_f": 0.0},
                {"r_ohm": 700.0, "c_top_f": 1e-12, "c_ground_f": 0.5e-12}]
    final = switches.ladder_step(branches, 1e-12, 0, [1e-6])[0]
    assert final == pytest.approx(3 / 5, rel=1e-9)


# ------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------
def test_bootstrap_gate_by_charge_sharing():
    vgs = switches.bootstrap_gate(100e-15, 10e-15, 10e-15, 1.8, [0.0, 1.0])
    assert vgs == pytest.approx([180 / 120, 170 / 120])


def test_least_bootstrap_just_past_its_largest_fails():
    cb = switches.least_bootstrap(10e-15, 6e-15, 1.71, 1.58, 0.85, 10e-15, 1e-12)
    assert switches.bootstrap_gate(cb, 10e-15, 6e-15, 1.71, 1.58) >= 0.85 * 1.71
    assert switches.bootstrap_gate(cb - 10e-15, 10e-15, 6e-15, 1.71, 1.58) < 0.85 * 1.71
    with pytest.raises(SizingError, match="bootstrap needs"):
        switches.least_bootstrap(10e-15, 6e-15, 1.71, 1.58, 0.85, 10e-15, cb - 1e-18)


def quadratic_record(r2, r0=300.0, r1=40.0):
    """A switch whose overdrive is so large that only R(v) acts."""
    passed = numpy.linspace(0.2, 1.6, 57)
    ron = r0 + r1 * (passed - 0.9) + r2 * (passed - 0.9) ** 2
    zeros = numpy.zeros_like(passed)
    return passed, ron, zeros, zeros + 1e6


def test_lag_distortion_matches_the_closed_form():
    passed, ron, zeros, gate = quadratic_record(200.0)
    top, amplitude, fs = 6e-12, 1.3576, 10e6
    estimate = switches.sampled_sndr(passed, ron, zeros, gate, 0.0, top, 0.9, amplitude, fs, 31, 64, 27.0)
    closed = switches.third_harmonic_db(passed, ron, gate - zeros, 0.9, amplitude, top, 1e6 * estimate["input_mhz"])
    assert closed["r2_ohm_v2"] == pytest.approx(200.0, rel=1e-6)
    assert -estimate["sdr_db"] == pytest.approx(closed["hd3_db"], abs=0.5)


def test_triode_distortion_matches_the_closed_form():
    passed, ron, zeros, _ = quadratic_record(0.0, r0=250.0, r1=60.0)
    overdrive = 0.6 - 0.35 * (passed - 0.9)
    top, amplitude, fs = 6.7e-12, 1.3576, 10e6
    estimate = switches.sampled_sndr(passed, ron, zeros, overdrive, 0.0, top, 0.9, amplitude, fs, 31, 64, -40.0)
    closed = switches.third_harmonic_db(passed, ron, overdrive, 0.9, amplitude, top, 1e6 * estimate["input_mhz"])
    assert closed["triode_db"] > closed["curvature_db"] + 20
    # the closed form keeps first order in u of R²/Vov, which moves it by about 1 dB at this swing;
    # a factor of 2 in the harmonic is 6 dB
    assert -estimate["sdr_db"] == pytest.approx(closed["hd3_db"], abs=1.5)


def test_sndr_rejects_a_non_coherent_record():
    passed, ron, zeros, gate = quadratic_record(0.0)
    with pytest.raises(SizingError, match="coherent"):
        switches.sampled_sndr(passed, ron, zeros, gate, 0.0, 6e-12, 0.9, 1.3, 10e6, 32, 64, 27.0)


def test_ktc_alone_limits_a_linear_switch():
    passed, ron, zeros, gate = quadratic_record(0.0, r1=0.0)
    estimate = switches.sampled_sndr(passed, ron, zeros, gate, 0.0, 6e-12, 0.9, 1.3576, 10e6, 31, 64, 27.0)
    ktc = 2 * 1.380649e-23 * 300.15 / 6e-12
    lag = 2 * math.pi * estimate["input_mhz"] * 1e6 * 300.0 * 6e-12
    signal = 1.3576 ** 2 / (1 + lag ** 2) / 2
    assert estimate["sndr_db"] == pytest.approx(10 * math.log10(signal / ktc), abs=0.002)


# ------------------------------------------------------------------
# Checks of the sizer
# ------------------------------------------------------------------
def vcm_row(name, overdrive):
    return {"name": name, "overdrive_v": overdrive}


def test_overdrive_just_under_the_minimum_fails_with_its_name():
    switches.check_overdrive([vcm_row("can_p0", 0.3)], 0.3, "ss_cold")
    with pytest.raises(SizingError, match="vcm switch can_p0: overdrive 0.300 V at ss_cold"):
        switches.check_overdrive([vcm_row("can_p0", 0.2999)], 0.3, "ss_cold")


@pytest.mark.parametrize("order", [1, -1])
def test_overdrive_names_the_short_switch_in_both_orders(order):
    rows = [vcm_row("can_p3", 0.45), vcm_row("can_n1", 0.12)][::order]
    with pytest.raises(SizingError, match="can_n1"):
        switches.check_overdrive(rows, 0.3, "ss_cold")


def driver_row(name, input_ff):
    return {"name": name, "driver": {"input_ff": input_ff}}


@pytest.mark.parametrize("order", [1, -1])
def test_driver_just_past_the_budget_fails_in_both_orders(order):
    switches.check_driver_budget([driver_row("B8", 40.0), driver_row("B0", 2.0)][::order], 40.0)
    with pytest.raises(SizingError, match="B8 driver: input 40.01 fF"):
        switches.check_driver_budget([driver_row("B8", 40.01), driver_row("B0", 2.0)][::order], 40.0)


def test_missing_timing_section_is_named():
    plan = switches.read_plan(PLAN)
    with pytest.raises(SizingError, match="no timing section"):
        switches.switch_record({"capacitors": {"cu_ff": 9.42}}, {}, None, plan, {}, {}, Path("unused"))


def test_missing_settling_delay_is_named():
    plan = switches.read_plan(PLAN)
    with pytest.raises(SizingError, match="timing.settling_ns"):
        switches.switch_record({"timing": {}, "capacitors": {"cu_ff": 9.42}}, {}, None, plan, {}, {}, Path("unused"))


# ------------------------------------------------------------------
# Plan and sweep
# ------------------------------------------------------------------
def test_plan_of_the_design_reads():
    plan = switches.read_plan(PLAN)
    assert plan.sizing == "ss_cold"
    assert plan.bottom["pfet_fingers_um"][0] == 0.42


def test_plan_with_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        switches.read_plan(NOKIT)


def test_sizing_with_nokit_writes_no_record(tmp_path):
    from tallysar.__main__ import main

    out = tmp_path / "sar10.json"
    assert main(["size", str(SPEC), "--out", str(out), "--switches", str(NOKIT)]) == 2
    assert not out.exists()


def test_sweep_of_a_device_named_nokit_fails(tmp_path, monkeypatch):
    from tallysar import kit

    monkeypatch.setitem(kit.KITS, "sky130", dict(kit.KITS["sky130"], nfet="nokit"))
    plan = switches.read_plan(PLAN)
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nominal", "cap": "nominal"}
    with pytest.raises(TallysarError, match="nokit"):
        switches.run_sweeps(plan, {"tt": corner, "ss_cold": corner, "ff_hot": corner},
                            {"vrefp": 1.6, "vrefn": 0.2, "vcm": 0.9}, (0.42, 0.15), tmp_path)
    assert not any(tmp_path.rglob("sweep.txt"))


def sweep_text(plan, refs, devices, rows=None, garble=None):
    names = [switches.model_path(plan.kit, p, q) for p in devices for q in switches.QUANTITIES]
    points = switches.sweep_points(plan, refs) + 1
    lines = [" ".join(["v-sweep"] + names)]
    for k in range(rows if rows is not None else points):
        values = [f"{k / (points - 1):.9g}"] + ["1e-6"] * len(names)
        if garble is not None and k == garble:
            values[1] = "1.2.3"
        lines.append(" ".join(values))
    return "\n".join(lines) + "\n"


def test_sweep_reader_takes_a_whole_file():
    plan = switches.read_plan(PLAN)
    refs = {"vrefp": 1.6, "vrefn": 0.2, "vcm": 0.9}
    devices = switches.probes(plan, (0.42, 0.15))
    corner = {"name": "tt", "vdd": 1.8}
    sweep = switches.read_sweep(plan, corner, refs, devices, sweep_text(plan, refs, devices), "standin")
    assert sweep.at_pass("n_w1", 0.2) == pytest.approx(plan.drain_step_v / 1e-6)


@pytest.mark.parametrize("case", ["short", "garbled", "empty", "no_vector"])
def test_sweep_reader_fails_on_bad_files(case):
    plan = switches.read_plan(PLAN)
    refs = {"vrefp": 1.6, "vrefn": 0.2, "vcm": 0.9}
    devices = switches.probes(plan, (0.42, 0.15))
    corner = {"name": "tt", "vdd": 1.8}
    text = {"short": sweep_text(plan, refs, devices, rows=10),
            "garbled": sweep_text(plan, refs, devices, garble=3),
            "empty": "",
            "no_vector": sweep_text(plan, refs, devices).replace("[id]", "[ix]", 1)}[case]
    with pytest.raises(SizingError):
        switches.read_sweep(plan, corner, refs, devices, text, "standin")


def test_pass_voltage_outside_the_sweep_fails():
    plan = switches.read_plan(PLAN)
    refs = {"vrefp": 1.6, "vrefn": 0.2, "vcm": 0.9}
    devices = switches.probes(plan, (0.42, 0.15))
    sweep = switches.read_sweep(plan, {"name": "tt", "vdd": 1.8}, refs, devices,
                                sweep_text(plan, refs, devices), "standin")
    with pytest.raises(SizingError, match="outside the sweep"):
        sweep.at_pass("n_w1", 1.7)


# ------------------------------------------------------------------
# The sized record
# ------------------------------------------------------------------
def test_every_group_settles_within_the_delay(sized):
    section = sized[0]["switches"]
    assert [g["name"] for g in section["groups"]] == ["B8", "B7", "B6", "B5", "B4", "R", "B3", "B2", "B1", "B0"]
    for group in section["groups"]:
        assert max(group["rise_ns"], group["fall_ns"]) <= section["settling_ns"]
        assert group["slack_ns"] >= 0
        for kind in ("pfet", "nfet"):
            assert group[kind]["w_um"] >= 0.42


def test_sampling_switch_meets_its_target(sized):
    sampling = sized[0]["switches"]["sampling"]
    assert sampling["track_ns"] <= sampling["available_ns"]
    assert sampling["estimate"]["sndr_db"] >= sampling["target_db"]
    assert sampling["vgs_low_v"] <= 1.71


def test_vcm_switches_have_their_overdrive(sized):
    vcm = sized[0]["switches"]["vcm"]
    assert len(vcm["switches"]) == 10
    assert min(s["overdrive_v"] for s in vcm["switches"]) >= vcm["min_overdrive_v"]


def test_cancellation_paths_at_three_corners(sized):
    rows = sized[0]["switches"]["cancellation"]
    assert [r["name"] for r in rows] == ["B8", "B7", "B6", "B5", "B4"]
    for row in rows:
        assert set(row["corners"]) == {"tt", "ss_cold", "ff_hot"}


def test_summary_names_the_switches(sized):
    assert "tallysar size: sampling switch" in sized[1]
    assert "tallysar size: vcm switches: least overdrive" in sized[1]
