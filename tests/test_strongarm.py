# ------------------------------------------------------------------
# test_strongarm.py    StrongARM integration bias and noise
# ------------------------------------------------------------------
import math
import re
import types

import numpy
import pytest

from conftest import ROOT
from tallysar.cells import sar10_comp
from tallysar.errors import KitError
from tallysar.sizing import strongarm
from tallysar.sizing.search import SizingError

LSB     = 1.4 / 528


@pytest.fixture(scope="module")
def params(sized):
    """The sized comparator of the record, which gives the committed schematic."""
    return sar10_comp.check_params(sized[0]["comparator"]["cell"])


# ------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------
def test_closed_form_hand_case():
    figure = strongarm.noise_lsb(gm_signal=4.0e-3, gm_total=8.0e-3, id_side=0.7e-3, c_drain=25e-15,
                                 v_end=0.8, temp_c=27.0, gamma=1.5, lsb_v=2.652e-3)

    # kT at 300.15 K is 4.14402e-21 J. Both drain nodes carry 4kT*gamma*gm_total:
    # S_in = 2 * 4 * 4.14402e-21 * 1.5 * 8.0e-3 / (4.0e-3)^2 = 2.48641e-17 V^2/Hz
    assert figure.psd_v2_hz == pytest.approx(2.48641e-17, rel=1e-5)

    # T_int = 25 fF * 0.8 V / 0.7 mA = 28.5714 ps
    assert figure.t_int_s == pytest.approx(2.85714e-11, rel=1e-5)

    # sigma^2 = S_in / (2 * T_int) = 2.48641e-17 / 5.71429e-11 = 4.35122e-7 V^2
    assert figure.sigma_v == pytest.approx(6.59638e-4, rel=1e-5)
    assert figure.sigma_lsb == pytest.approx(6.59638e-4 / 2.652e-3, rel=1e-5)

    # the compact form 4kT*gamma*gm_total*id_side / (gm_signal^2 * c_drain * v_end)
    compact = 4 * 4.14402e-21 * 1.5 * 8.0e-3 * 0.7e-3 / (4.0e-3 ** 2 * 25e-15 * 0.8)
    assert figure.sigma_v == pytest.approx(math.sqrt(compact), rel=1e-5)


def test_ripple_pairs_raise_the_noise():
    alone = strongarm.noise_lsb(33e-4, 33e-4, 33e-5, 25e-15, 0.8, 27.0, 1.8, LSB)
    shared = strongarm.noise_lsb(33e-4, 64e-4, 64e-5, 25e-15, 0.8, 27.0, 1.8, LSB)
    assert shared.sigma_v / alone.sigma_v == pytest.approx(64 / 33, rel=1e-9)


@pytest.mark.parametrize("name", ["gm_signal", "gm_total", "id_side", "c_drain", "v_end", "gamma"])
def test_closed_form_refuses_a_zero(name):
    values = dict(gm_signal=4e-3, gm_total=8e-3, id_side=7e-4, c_drain=25e-15, v_end=0.8, gamma=1.5)
    values[name] = 0.0
    with pytest.raises(SizingError, match=name):
        strongarm.noise_lsb(**values, temp_c=27.0, lsb_v=LSB)


# ------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------
class StubTables:
    """Rows of one unit that differ by corner in current alone."""

    def __init__(self, current):
        self.current = current

    def table(self, kind, corner):
        return types.SimpleNamespace(axis=lambda position: [0.0, 0.1, 0.2, 0.4])

    def lookup(self, kind, corner, l, vds, vsb, vgs=None):
        return {"w": 1.0, "gm": 1.2e-4, "id": self.current[corner], "cgd": 2.4e-16, "cdb": 3.6e-16,
                "vth": 0.83}


STUB_BIAS = {"corner": "tt", "gamma": 1.8, "tail_v": 0.07, "vdd": 1.8, "temp_c": 27.0, "v_end": 0.89,
             "unit": {"vgs": 0.82, "vds": 1.73, "vsb": 0.07}, "c_drain": {"dp": 23e-15}}
CORNERS = {"hot":  {"name": "hot", "temp": 125.0},
           "tt":   {"name": "tt", "temp": 27.0},
           "cold": {"name": "cold", "temp": -40.0}}


@pytest.mark.parametrize("order", [["hot", "tt", "cold"], ["cold", "tt", "hot"]],
                         ids=["worst first", "worst last"])
def test_worst_corner_from_tables(params, order):
    tables = StubTables({"hot": 1.6e-5, "tt": 1.1e-5, "cold": 0.8e-5})
    result = strongarm.worst_corner_noise(tables, params, STUB_BIAS, [CORNERS[n] for n in order], lsb_v=LSB)
    assert [row["corner"] for row in result["corners"]] == order
    sigmas = sorted(row["sigma_lsb"] for row in result["corners"])
    assert sigmas[0] < sigmas[1] < sigmas[2], "the corners must differ"
    assert result["worst"]["corner"] == "hot"
    assert result["worst"]["sigma_lsb"] == sigmas[-1]


@pytest.mark.parametrize("order", [["hot", "tt", "cold"], ["cold", "tt", "hot"]],
                         ids=["worst first", "worst last"])
def test_worst_corner_by_op(params, order, monkeypatch, tmp_path):
    current = {"hot": 1.6e-5, "tt": 1.1e-5, "cold": 0.8e-5}

    def fake_bias(params, folder, corner):
        units = 64 * current[corner]
        return {"corner": corner, "temp_c": CORNERS[corner]["temp"], "gamma": 1.8, "tail_v": 0.07,
                "unit": {"gm": 1.2e-4, "id": current[corner]}, "gm_signal": 33 * 1.2e-4,
                "side_gm": {"dp": 64 * 1.2e-4}, "i_side": {"dp": units}, "c_drain": {"dp": 23e-15},
                "v_end": 0.89, "cpu_s": 0.0}

    monkeypatch.setattr(strongarm, "integration_bias", fake_bias)
    result = strongarm.worst_corner_noise_by_op(params, tmp_path, [CORNERS[n] for n in order], lsb_v=LSB)
    assert [row["corner"] for row in result["corners"]] == order
    assert len({row["sigma_lsb"] for row in result["corners"]}) == 3, "the corners must differ"
    assert result["worst"]["corner"] == "hot"


# ------------------------------------------------------------------
# Trajectory closed form
# ------------------------------------------------------------------
def test_constant_gm_gives_the_static_form():
    static = strongarm.noise_lsb(gm_signal=4.0e-3, gm_total=8.0e-3, id_side=0.7e-3, c_drain=25e-15,
                                 v_end=0.8, temp_c=27.0, gamma=1.5, lsb_v=LSB)

    # The samples do not fall on the window's ends, which are interpolated.
    time = numpy.linspace(0.0, 200e-12, 173)
    start = 13.3e-12
    figure = strongarm.trajectory_noise(time, numpy.full_like(time, 4.0e-3), numpy.full_like(time, 8.0e-3),
                                        start, start + static.t_int_s, 27.0, 1.5, LSB)
    assert figure.t_int_s == pytest.approx(static.t_int_s, rel=1e-12)
    assert figure.sigma_v == pytest.approx(static.sigma_v, rel=1e-12)
    assert figure.sigma_lsb == pytest.approx(static.sigma_lsb, rel=1e-12)


def test_ramped_gm_hand_case():
    time = numpy.linspace(0.0, 100e-12, 11)
    gm = 4.0e-3 * time / 100e-12
    figure = strongarm.trajectory_noise(time, gm, 2 * gm, 0.0, 100e-12, 27.0, 1.5, LSB)

    # integral of gm_signal = 4.0e-3 * 100 ps / 2 = 2.0e-13, of gm_total 4.0e-13
    assert figure.signal_integral == pytest.approx(2.0e-13, rel=1e-12)
    assert figure.total_integral == pytest.approx(4.0e-13, rel=1e-12)

    # sigma^2 = 4 * 4.14402e-21 * 1.5 * 4.0e-13 / (2.0e-13)^2 = 2.48641e-7 V^2
    assert figure.sigma_v == pytest.approx(math.sqrt(2.48641e-7), rel=1e-5)


def test_trajectory_window_outside_the_samples_fails():
    time = numpy.linspace(0.0, 100e-12, 11)
    gm = numpy.full_like(time, 1e-3)
    with pytest.raises(SizingError, match="window"):
        strongarm.trajectory_noise(time, gm, gm, 10e-12, 120e-12, 27.0, 1.5, LSB)


def test_integration_end_interpolates_the_fall():
    time = numpy.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    fall = numpy.array([0.0, -0.2, 0.4, 0.8, 1.2])
    assert strongarm.integration_end(time, fall, 0.6, 0.0) == pytest.approx(25e-12, rel=1e-12)


def test_integration_end_not_reached_fails():
    time = numpy.linspace(0.0, 100e-12, 11)
    with pytest.raises(SizingError, match="short of v_end"):
        strongarm.integration_end(time, numpy.linspace(0.0, 0.5, 11), 0.8, 0.0)


# ------------------------------------------------------------------
# Transient deck and its output
# ------------------------------------------------------------------
def test_load_is_repeated_instances(params):
    # the cell's own load fingers are instances of the schematic as well
    own = params["load"]["fingers"]
    deck = strongarm.transient_deck(params, strongarm.find_corner("tt"), load=3)
    loads = [line for line in deck.splitlines() if line.startswith("Xload")]
    assert len(loads) == 2 * (own + 3)
    assert sum(line.split()[2] == "dp" for line in loads) == own + 3
    assert sum(line.split()[2] == "dn" for line in loads) == own + 3
    assert not any(re.search(r"\bm\s*=", line) for line in loads)


@pytest.mark.parametrize("load", [-1, 2.0, 0.0, True])
def test_load_refuses_a_bad_count(params, load):
    with pytest.raises(SizingError, match="load"):
        strongarm.transient_deck(params, strongarm.find_corner("tt"), load=load)


def trajectory_text(params, rows=40):
    """A transient output whose gm rises over the first steps."""
    names = strongarm.trajectory_vectors(params)
    lines = [" time " + " ".join(names)]
    for k in range(rows):
        values = {"v(clkc)": 1.8, "v(dp)": 1.8 - 0.03 * k, "v(dn)": 1.8 - 0.03 * k, "v(tail)": 0.07}
        fields = [values.get(name, 1.2e-4 * min(k, 10) / 10) for name in names]
        lines.append(f" {k * 1e-12:.10e} " + " ".join(f"{value:.10e}" for value in fields))
    return "\n".join(lines) + "\n"


def test_complete_trajectory_reads(params):
    samples = strongarm.read_trajectory(params, trajectory_text(params), "trajectory.txt")
    assert len(samples["time"]) == 40
    assert sorted(samples["gm"]) == ["rip0", "rip1", "rip2", "rip3", "rip4", "sig"]
    assert samples["dp"][-1] == pytest.approx(1.8 - 0.03 * 39)


SIGNAL_GM = "@m.xsigp_0.msky130_fd_pr__nfet_01v8[gm]"
RIPPLE_GM = "@m.xrip3n_0.msky130_fd_pr__nfet_01v8[gm]"


def drop_column(text, name):
    lines = text.splitlines()
    position = lines[0].split().index(name)
    return "".join(" ".join(f for i, f in enumerate(line.split()) if i != position) + "\n" for line in lines)


def garble_cell(text, name, row, value):
    lines = text.splitlines()
    position = lines[0].split().index(name)
    fields = lines[row].split()
    fields[position] = value
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", [SIGNAL_GM, RIPPLE_GM, "v(dp)", "v(tail)"])
def test_missing_trajectory_vector_fails(params, name):
    with pytest.raises(SizingError, match=re.escape(name)):
        strongarm.read_trajectory(params, drop_column(trajectory_text(params), name), "trajectory.txt")


@pytest.mark.parametrize("name, value", [(SIGNAL_GM, "1.2e-0x"), (RIPPLE_GM, "nan"), ("v(dn)", "inf"),
                                         ("v(clkc)", "-")])
def test_garbled_trajectory_vector_fails(params, name, value):
    with pytest.raises(SizingError, match=re.escape(name)):
        strongarm.read_trajectory(params, garble_cell(trajectory_text(params), name, 7, value), "trajectory.txt")


def test_gm_fixed_over_time_fails(params):
    """A gm read once after the run, which wrdata repeats on every row."""
    text = trajectory_text(params)
    lines = text.splitlines()
    position = lines[0].split().index(SIGNAL_GM)
    rows = [line.split() for line in lines[1:]]
    for fields in rows:
        fields[position] = "1.2000000000e-04"
    text = "\n".join([lines[0]] + [" ".join(fields) for fields in rows]) + "\n"
    with pytest.raises(SizingError, match=re.escape(SIGNAL_GM) + " does not vary"):
        strongarm.read_trajectory(params, text, "trajectory.txt")


@pytest.mark.parametrize("order", [["hot", "tt", "cold"], ["cold", "tt", "hot"]],
                         ids=["worst first", "worst last"])
def test_worst_corner_by_transient(params, order, monkeypatch, tmp_path):
    window = {"hot": 60e-12, "tt": 90e-12, "cold": 120e-12}

    def fake_trajectory(params, folder, corner, load, step, stop):
        time = numpy.linspace(0.0, 300e-12, 301)
        gm = numpy.full_like(time, 4.0e-3)
        bias = {"corner": corner, "temp_c": CORNERS[corner]["temp"], "gamma": 1.8, "gm_signal": 4.0e-3,
                "side_gm": {"dp": 7.7e-3}, "i_side": {"dp": 7.2e-4}, "c_drain": {"dp": 23e-15},
                "v_end": 0.89}
        return {"time": time, "gm_signal": gm, "gm_total": 1.94 * gm, "t_start": 20e-12,
                "t_end": 20e-12 + window[corner], "temp_c": CORNERS[corner]["temp"], "gamma": 1.8,
                "v_end": 0.89, "gm_signal_mean": 4.0e-3, "gm_total_mean": 7.7e-3, "bias": bias, "cpu_s": 0.0}

    monkeypatch.setattr(strongarm, "integration_trajectory", fake_trajectory)
    result = strongarm.worst_corner_noise_by_transient(params, tmp_path, [CORNERS[n] for n in order], lsb_v=LSB)
    assert [row["corner"] for row in result["corners"]] == order
    assert len({row["sigma_lsb"] for row in result["corners"]}) == 3, "the corners must differ"
    assert result["worst"]["corner"] == "hot"
    assert result["worst"]["t_int_s"] == pytest.approx(60e-12)


# ------------------------------------------------------------------
# Reading the .op output
# ------------------------------------------------------------------
TYPICAL = {"vgs": 0.82, "vds": 1.72, "vbs": -0.075, "id": 1.13e-5, "gm": 1.2e-4, "gds": 1.6e-6,
           "gmbs": 2.7e-5, "vdseff": 0.136, "vth": 0.69}


def typical(name):
    if name == "v(tail)":
        return 0.0745
    if name in ("i(vdp)", "i(vdn)"):
        return 7.2e-4
    if name == "drain_c_ac":
        return 2.3e-14
    return TYPICAL.get(re.search(r"\[(\w+)\]", name).group(1), 1e-16)


def op_values(params):
    lines = [f"{name} = {typical(name):e}" for name in strongarm.printed_quantities(params)]
    lines += [" BSIM4v5 models (Berkeley Short Channel IGFET Model-4)",
              "      rnoia                  0.94",
              "      rnoib                  0.26"]
    return "\n".join(lines) + "\n"


def latch_sweep(name):
    """A threshold rising linearly from 0.82 V at v(dp) = 0.3 V to 0.90 V at 1.8 V."""
    lines = [f" v-sweep {name}"]
    for k in range(31):
        v = 0.3 + 0.05 * k
        lines.append(f" {v:.10e} {0.82 + 0.08 * (v - 0.3) / 1.5:.10e}")
    return "\n".join(lines) + "\n"


def read(params, values, sweep=None):
    _, latch = strongarm.probe_devices(sar10_comp.devices(params))
    sweep = latch_sweep(strongarm.quantity(latch, "sky130", "vth")) if sweep is None else sweep
    corner = {"name": "tt", "vdd": 1.8, "temp": 27.0}
    return strongarm.read_bias(params, corner, values, sweep, "sweep.txt")


def test_complete_op_output_reads(params):
    bias = read(params, op_values(params))
    assert bias["tail_v"] == 0.0745
    assert bias["unit"]["vsb"] == 0.075
    inputs = params["input"]
    units = (inputs["signal"] + sum(inputs["ripple"])) * inputs["unit_fingers"]
    assert bias["side_gm"]["dp"] == pytest.approx(units * 1.2e-4)
    assert bias["group_gm"]["rip4"]["dn"] == pytest.approx(inputs["ripple"][4] * inputs["unit_fingers"] * 1.2e-4)

    # unit drains, dummies on dp, latch nfet sources, reset pfet drains and
    # load gates, 3 capacitances each
    dummies = sum(1 for d in sar10_comp.devices(params) if d.group == "dummy" and "dp" in (d.drain, d.source))
    terminals = units + dummies + params["latch_n"]["fingers"] + params["reset"]["fingers"] + params["load"]["fingers"]
    assert bias["c_drain"]["dp"] == pytest.approx(terminals * 3 * 1e-16)

    # 1.8 - v = 0.82 + 0.08 * (v - 0.3) / 1.5 gives v = 0.945570, a fall of 0.854430 V
    assert bias["v_end"] == pytest.approx(0.854430, abs=1e-6)


def drop(text, name):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(f"{name} ="))


def garble(text, name, value):
    return "".join((f"{name} = {value}" if line.startswith(f"{name} =") else line) + "\n"
                   for line in text.splitlines())


UNIT_GM   = "@m.xsigp_0.msky130_fd_pr__nfet_01v8[gm]"
RIPPLE_C  = "@m.xrip3n_2.msky130_fd_pr__nfet_01v8[cgdo]"
RESET_C   = "@m.xrstdn_0.msky130_fd_pr__pfet_01v8[capbd]"


@pytest.mark.parametrize("name", [UNIT_GM, RIPPLE_C, RESET_C, "v(tail)", "i(vdn)", "drain_c_ac"])
def test_missing_quantity_fails(params, name):
    with pytest.raises(SizingError, match=re.escape(name) + " missing"):
        read(params, drop(op_values(params), name))


@pytest.mark.parametrize("name, value", [(UNIT_GM, "1.2e-0x"), (RIPPLE_C, "nan"), ("v(tail)", "inf"),
                                         (RESET_C, "-")])
def test_garbled_quantity_fails(params, name, value):
    with pytest.raises(SizingError, match=re.escape(name)):
        read(params, garble(op_values(params), name, value))


def test_missing_noise_parameter_fails(params):
    text = "".join(line + "\n" for line in op_values(params).splitlines() if "rnoib" not in line)
    with pytest.raises(SizingError, match="rnoib"):
        read(params, text)


def test_garbled_sweep_fails(params):
    _, latch = strongarm.probe_devices(sar10_comp.devices(params))
    sweep = latch_sweep(strongarm.quantity(latch, "sky130", "vth")).replace("8.2", "8.x", 1)
    with pytest.raises(SizingError, match="sweep.txt"):
        read(params, op_values(params), sweep)


def test_sweep_without_turn_on_fails(params):
    _, latch = strongarm.probe_devices(sar10_comp.devices(params))
    name = strongarm.quantity(latch, "sky130", "vth")
    sweep = f" v-sweep {name}\n" + "".join(f" {0.3 + 0.1 * k:.4e} 2.0\n" for k in range(16))
    with pytest.raises(SizingError, match="threshold"):
        read(params, op_values(params), sweep)


def test_wrong_kit_fails_before_any_run(params, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        strongarm.integration_bias(dict(params, kit="nokit"), tmp_path / "nokit", "tt")


# ------------------------------------------------------------------
# .op and .noise of the committed schematic at tt
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def tt_bias(params, tmp_path_factory):
    committed = (ROOT / "design" / "sar10" / "sar10_comp.spice").read_text()
    assert sar10_comp.schematic(params) == committed, "the parameters must give the committed schematic"
    return strongarm.integration_bias(params, tmp_path_factory.mktemp("op_tt"), "tt")


def test_integration_bias_at_tt(params, tt_bias):
    unit = tt_bias["unit"]
    assert 0 < tt_bias["tail_v"] < 0.2, "tail in deep triode"

    # The model reports the voltages inside its source and drain
    # resistances, which take a few millivolts.
    assert unit["vds"] + tt_bias["tail_v"] == pytest.approx(1.8, abs=5e-3)
    assert unit["vgs"] + tt_bias["tail_v"] == pytest.approx(0.9, abs=5e-3)
    units = (params["input"]["signal"] + sum(params["input"]["ripple"])) * params["input"]["unit_fingers"]
    assert tt_bias["i_side"]["dp"] == pytest.approx(units * unit["id"], rel=0.01)
    ratio = params["input"]["ripple"][4] / params["input"]["signal"]
    assert tt_bias["group_gm"]["rip4"]["dp"] / tt_bias["gm_signal"] == pytest.approx(ratio, rel=1e-3)
    assert tt_bias["c_drain"]["dp"] == pytest.approx(tt_bias["c_drain_ac"], rel=0.02), \
        "summed terminal capacitances against the AC run"
    assert tt_bias["c_drain"]["dp"] == pytest.approx(tt_bias["c_drain"]["dn"], rel=1e-6)


def test_noise_run_agrees_with_the_closed_form(params, tt_bias, tmp_path):
    check = strongarm.noise_check(params, tmp_path / "noise_tt", "tt", bias=tt_bias)
    assert check["gain_a_v"] == pytest.approx(tt_bias["gm_signal"], rel=0.03), "v(out)/v_in is gm_signal"
    assert check["ratio"] == pytest.approx(1.0, rel=0.30), \
        f"closed form {check['psd_closed']:.4g} V^2/Hz against .noise {check['psd_noise']:.4g} V^2/Hz"


# ------------------------------------------------------------------
# Transient of the committed comparator at tt
# ------------------------------------------------------------------
def test_trajectory_at_tt(params, tmp_path):
    trajectory = strongarm.integration_trajectory(params, tmp_path / "tran_tt", "tt", stop=0.4e-9)
    figure = strongarm.trajectory_figure(trajectory, LSB)
    assert math.isfinite(figure.sigma_v) and figure.sigma_v > 0
    assert 20e-12 < figure.t_int_s < 2e-9
    assert trajectory["gm_total_mean"] > trajectory["gm_signal_mean"] > 0
