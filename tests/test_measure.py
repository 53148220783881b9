"""Measurement tests"""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from cindel import measure, spice  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREF = 40e6
TREF = 1 / FREF


def square_clock(period, cycles, delay=0.0, points=200):
    """Sampled sine standing in for a clock with known edges."""
    time = numpy.linspace(0, cycles * period, cycles * points + 1)
    return time, numpy.sin(2 * math.pi * (time - delay) / period)


def locked_edges(ratio=28, cycles=30, error=0.0, fref=FREF):
    """Reference, feedback and ring edges of an ideal loop."""
    ring_period = 1 / (fref * ratio)
    ref = numpy.arange(cycles) / fref
    ring = numpy.arange(cycles * ratio + ratio) * ring_period + error - ring_period / 2
    fb = ref + error
    return ref, fb, ring


# Edges

def test_rising_crossings_of_sine():
    time, signal = square_clock(1e-9, 5, delay=0.1e-9)
    edges = measure.crossings(time, signal, 0.0, "rise")
    assert edges == pytest.approx(0.1e-9 + numpy.arange(5) * 1e-9, abs=1e-13)


def test_falling_crossings_are_half_a_period_later():
    time, signal = square_clock(1e-9, 5, delay=0.1e-9)
    rises = measure.crossings(time, signal, 0.0, "rise")
    falls = measure.crossings(time, signal, 0.0, "fall")
    assert falls - rises == pytest.approx(0.5e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.6e-9, abs=1e-13)


def test_crossing_level_is_honoured():
    time = numpy.array([0.0, 1.0, 2.0])
    signal = numpy.array([0.0, 1.8, 0.0])
    assert measure.crossings(time, signal, 0.45)[0] == pytest.approx(0.25)
    assert measure.crossings(time, signal, 1.35, "fall")[0] == pytest.approx(1.25)


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_periods_of_known_clock():
    time, signal = square_clock(2e-9, 6)
    assert measure.periods(measure.crossings(time, signal, 0.0)) == pytest.approx(2e-9, rel=1e-4, abs=0)
    with pytest.raises(ValueError):
        measure.periods([1e-9])


# Counts

def test_counts_per_period_finds_ratio():
    ring = numpy.arange(200) * 1e-9 + 0.5e-9
    out = numpy.array([0.0, 28e-9, 56e-9, 83e-9])
    assert list(measure.counts_per_period(ring, out)) == [28, 28, 27]


def test_counts_per_period_rejects_unordered_output():
    with pytest.raises(ValueError):
        measure.counts_per_period(numpy.arange(10.0), numpy.array([5.0, 2.0]))
    with pytest.raises(ValueError):
        measure.counts_per_period(numpy.arange(10.0), numpy.array([5.0]))


# Phase error

def test_late_feedback_gives_positive_error():
    ref, fb, _ = locked_edges(error=100e-12)
    times, errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx(100e-12, abs=1e-15)
    assert times.size == ref.size


def test_early_feedback_gives_negative_error():
    ref, fb, _ = locked_edges(error=-2e-9)
    _, errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx(-2e-9, abs=1e-15)


def test_feedback_beyond_half_period_is_unpaired():
    ref = numpy.arange(5) * TREF
    fb = ref[:3] + 1e-9
    times, errors = measure.phase_errors(ref, fb)
    assert times.size == 3


def test_phase_error_rejects_missing_feedback():
    with pytest.raises(ValueError):
        measure.phase_errors(numpy.arange(5) * TREF, [])


def test_settle_time_after_last_excursion():
    times = numpy.arange(6) * TREF
    errors = numpy.array([2e-9, -1e-9, 300e-12, 100e-12, -50e-12, 10e-12])
    assert measure.settle_time(times, errors, 250e-12) == pytest.approx(3 * TREF, rel=1e-6, abs=0)
    assert math.isnan(measure.settle_time(times, errors[::-1], 250e-12))


# Lock decision

def test_lock_of_ideal_loop():
    ref, fb, ring = locked_edges(error=50e-12)
    result = measure.lock_decision(ref, fb, ring, 28)
    assert result["locked"]
    assert result["worst_error_s"] == pytest.approx(50e-12, abs=1e-15)
    assert list(result["counts"]) == [28] * 20


def test_lock_refused_for_wrong_ratio():
    ref, fb, ring = locked_edges(error=50e-12)
    assert not measure.lock_decision(ref, fb, ring, 14)["locked"]


def test_lock_refused_for_one_short_or_long_cycle():
    ref, fb, ring = locked_edges(ratio=28)
    inside = numpy.searchsorted(ring, ref[-5] + 0.3 * TREF)
    short = numpy.delete(ring, inside)
    assert not measure.lock_decision(ref, fb, short, 28)["locked"]
    long = numpy.sort(numpy.append(ring, ring[inside] + 0.1 * TREF / 28))
    assert not measure.lock_decision(ref, fb, long, 28)["locked"]


def test_lock_refused_for_ring_at_twice_the_rate():
    ref, fb, ring = locked_edges(ratio=28)
    doubled = numpy.sort(numpy.concatenate([ring, ring + 0.5 * TREF / 28]))
    assert not measure.lock_decision(ref, fb, doubled, 28)["locked"]
    assert measure.lock_decision(ref, fb, doubled, 56)["locked"]


def test_lock_worst_error_in_either_order():
    ref, fb, ring = locked_edges()
    late = fb.copy()
    late[-3] += 300e-12
    late[-8] -= 100e-12
    result = measure.lock_decision(ref, late, ring, 28)
    assert not result["locked"]
    assert result["worst_error_s"] == pytest.approx(300e-12, abs=1e-15)
    early = fb.copy()
    early[-3] -= 100e-12
    early[-8] -= 300e-12
    result = measure.lock_decision(ref, early, ring, 28)
    assert not result["locked"]
    assert result["worst_error_s"] == pytest.approx(300e-12, abs=1e-15)


def test_lock_refused_when_feedback_stops():
    ref, fb, ring = locked_edges()
    assert not measure.lock_decision(ref, fb[:-4], ring, 28)["locked"]


def test_lock_needs_enough_cycles():
    ref, fb, ring = locked_edges(cycles=10)
    with pytest.raises(ValueError):
        measure.lock_decision(ref, fb, ring, 28)


# Waveform checks

def test_check_wave_returns_float_vectors():
    time, signal = measure.check_wave([0, 1, 2], [0, 1, 0])
    assert time.dtype == float and signal.dtype == float
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(signal) == [0.0, 1.0, 0.0]


def test_check_wave_passes_repeated_printed_time():
    table = measure.load_table(os.path.join(CASES, "repeated_time.txt"))
    time, clock = measure.check_wave(table["time"], table["v(clock)"])
    assert numpy.count_nonzero(numpy.diff(time) == 0) == 2
    assert measure.crossings(time, clock, 0.9, "rise") == pytest.approx([3.112485e-06], abs=1e-15)


@pytest.mark.parametrize("time, signal", [
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, math.nan, 0]),
    ([0, math.inf, 2], [0, 1, 0]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
])
def test_check_wave_rejects_garbled(time, signal):
    with pytest.raises(ValueError):
        measure.check_wave(time, signal)


# Waveform files

def test_load_table_reads_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-9 0.3 0.4\n")
    table = measure.load_table(str(path))
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][1] == pytest.approx(0.4)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 x\n", "time v(a)\n1 0\n0 1\n"])
def test_load_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.load_table(str(path))


def test_load_table_rejects_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.load_table(str(tmp_path / "none.txt"))


# ngspice logs

def test_log_errors_are_raised():
    with pytest.raises(RuntimeError):
        spice.check_log("Circuit: x\nError: unknown subckt: xring\n")
    with pytest.raises(RuntimeError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n")
    spice.check_log("Circuit: x\nNo. of Data Rows : 2001\n")


def test_planned_pauses_pass_and_others_fail():
    paused = "condition met: stop  when time > 2e-07\ndoAnalyses: pause requested\nNo. of Data Rows : 9\n"
    spice.check_log(paused, pauses=1)
    with pytest.raises(RuntimeError, match="paused 1 times, not 0"):
        spice.check_log(paused)
    with pytest.raises(RuntimeError, match="paused 1 times, not 2"):
        spice.check_log(paused, pauses=2)
    with pytest.raises(RuntimeError, match="Timestep too small"):
        spice.check_log(paused + "doAnalyses: TRAN:  Timestep too small\n", pauses=1)
    with pytest.raises(RuntimeError, match="error: clkgate"):
        spice.check_log(paused + "error: clkgate toggle placement failed\n", pauses=1)


def test_pause_at_an_unconverged_step_counts_only_after_its_stop():
    stopped = "Reference value :  2.17e-07\r6 : condition met: stop  when time > 2.18e-07\n"
    unconverged = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    spice.check_log(stopped + unconverged + "No. of Data Rows : 9\n", pauses=1)
    with pytest.raises(RuntimeError):
        spice.check_log("Circuit: x\n" + unconverged, pauses=0)
    with pytest.raises(RuntimeError):
        spice.check_log(stopped + "doAnalyses: pause requested\n" + unconverged, pauses=1)


def test_measured_value_must_exist():
    found = spice.measured("tp                  =  6.640295e-11 targ= 2e-09\n", "tp")
    assert found == pytest.approx(6.640295e-11, rel=1e-6, abs=0)
    with pytest.raises(RuntimeError):
        spice.measured("tq = 1\n", "tp")


def test_signoff_env_must_be_complete(monkeypatch):
    for name in ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(RuntimeError):
        spice.signoff_env()
