# ------------------------------------------------------------------
# test_switch_bench.py    figures of the schematic-level switch bench
# ------------------------------------------------------------------
import math

import numpy
import pytest

from tallysar.benches import switches as bench

LSB = 1.4 / 528


# ------------------------------------------------------------------
# Settling figure
# ------------------------------------------------------------------
def exponential(step_lsb, tau_s, start_s=1e-9, stop_s=10e-9, points=4001):
    times = numpy.linspace(0, stop_s, points)
    vd = numpy.where(times < start_s, 0.0, step_lsb * LSB * (1 - numpy.exp(-(times - start_s) / tau_s)))
    return times, vd


def test_settling_of_a_hand_case():
    # 528 LSB settles to 0.25 LSB in ln(2112) = 7.66 time constants
    tau = 0.4e-9
    times, vd = exponential(528, tau)
    figure = bench.settle_figure(times, vd, 1e-9, 7.7 * tau, 528 * LSB, LSB, 0.25)
    assert figure["meets"]
    assert figure["settled_ns"] == pytest.approx(1e9 * tau * math.log(528 / 0.25), abs=0.01)


def test_settling_just_past_the_delay_fails():
    tau = 0.4e-9
    times, vd = exponential(528, tau)
    figure = bench.settle_figure(times, vd, 1e-9, 7.6 * tau, 528 * LSB, LSB, 0.25)
    assert not figure["meets"]
    assert figure["error_lsb"] < -0.25


@pytest.mark.parametrize("case", ["short", "nan", "empty"])
def test_settling_of_a_bad_waveform_fails(case):
    times, vd = exponential(528, 0.4e-9)
    if case == "short":
        times, vd = times[:100], vd[:100]
    elif case == "nan":
        vd = vd.copy()
        vd[50] = math.nan
    else:
        times, vd = times[:0], vd[:0]
    with pytest.raises(bench.BenchError):
        bench.settle_figure(times, vd, 1e-9, 3e-9, 528 * LSB, LSB, 0.25)


def test_crossing_of_a_ramp():
    assert bench.crossing([0, 1e-9, 2e-9], [0.0, 0.0, 1.8], 0.9) == pytest.approx(1.5e-9)
    with pytest.raises(bench.BenchError):
        bench.crossing([0, 1e-9], [0.0, 0.1], 0.9)


# ------------------------------------------------------------------
# SNDR of held samples
# ------------------------------------------------------------------
def quantised(bits, samples=4096, cycles=1021):
    k = numpy.arange(samples)
    wave = numpy.sin(2 * math.pi * cycles * k / samples)
    step = 2 / 2 ** bits
    return numpy.round(wave / step) * step, cycles


def test_quantised_sine_gives_the_ideal_sndr():
    record, cycles = quantised(10)
    assert bench.sndr_db(record, cycles, 4096)["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_record_just_under_60_db_reads_as_such():
    samples, cycles = 64, 31
    k = numpy.arange(samples)
    wave = numpy.sin(2 * math.pi * cycles * k / samples)
    third = 10 ** (-59.95 / 20) * numpy.sin(2 * math.pi * 3 * cycles * k / samples)
    figure = bench.sndr_db(wave + third, cycles, 64)
    assert figure["sndr_db"] == pytest.approx(59.95, abs=0.01)
    assert figure["sndr_db"] < 60
    assert figure["worst_harmonic"] == 3


@pytest.mark.parametrize("case", ["missing", "incoherent", "garbled"])
def test_bad_records_fail(case):
    record, cycles = quantised(10, samples=64, cycles=31)
    if case == "missing":
        record = record[:-1]
    elif case == "incoherent":
        cycles = 32
    else:
        record = record.copy()
        record[7] = math.nan
    with pytest.raises(bench.BenchError):
        bench.sndr_db(record, cycles, 64)


# ------------------------------------------------------------------
# Files of the runs
# ------------------------------------------------------------------
def test_op_file_reads_and_fails(tmp_path):
    good = tmp_path / "op.txt"
    good.write_text("ron_p = 201.5\nron_n = 172.7\n")
    assert bench.read_op(good) == {"ron_p": 201.5, "ron_n": 172.7}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("ron_p = 2o1\nron_n = 172.7\n")
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.read_op(garbled)
    short = tmp_path / "short.txt"
    short.write_text("ron_p = 201.5\n")
    with pytest.raises(bench.BenchError, match="no ron_n"):
        bench.read_op(short)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_op(tmp_path / "missing.txt")


def test_held_samples_need_the_whole_transient(tmp_path):
    path = tmp_path / "sampler.txt"
    times = numpy.linspace(0, 300e-9, 3001)
    rows = ["time v(topp) v(topn)"] + [f"{t:.9e} {0.9 + 1e6 * t:.9e} 0.9" for t in times]
    path.write_text("\n".join(rows) + "\n")
    held = bench.read_held(path, 2, 100e-9, 30e-9)
    assert held == pytest.approx([1e6 * 165e-9, 1e6 * 265e-9])
    with pytest.raises(bench.BenchError, match="ends before"):
        bench.read_held(path, 3, 100e-9, 30e-9)
