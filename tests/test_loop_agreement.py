"""Loop bench measurements"""

import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import lock, run

PERIOD = 25e-9
STEP = 2e-9
NAMES = ("v(ref)", "v(fb)", "v(vtune)", "v(out_p)")


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Phase error at each reference edge

def test_cycle_errors_keep_sign_and_order():
    progress("cycle errors: known late and early feedback")
    ref = numpy.arange(5) * PERIOD
    fb = ref + numpy.array([2e-9, 1e-9, -0.3e-9, 0.1e-9, 0.0])
    errors = lock.cycle_errors(ref, fb, 4)
    assert errors == pytest.approx([2e-9, 1e-9, -0.3e-9, 0.1e-9], abs=1e-15)


def test_cycle_errors_fail_on_a_missing_feedback_edge():
    progress("cycle errors: a missing feedback edge fails")
    ref = numpy.arange(5) * PERIOD
    fb = numpy.delete(ref + 1e-9, 2)
    with pytest.raises(ValueError):
        lock.cycle_errors(ref, fb, 4)


def test_cycle_errors_fail_on_too_few_edges():
    progress("cycle errors: too few reference edges fail")
    with pytest.raises(ValueError):
        lock.cycle_errors(numpy.arange(3) * PERIOD, numpy.arange(3) * PERIOD, 5)


# Agreement of two responses

def test_agreement_known_answer():
    progress("agreement: 0.4 ns apart on a 2 ns step is 20 %")
    transistors = numpy.array([2e-9, 1.2e-9, 0.2e-9, -0.6e-9, -0.3e-9])
    model = numpy.array([2e-9, 1.1e-9, 0.3e-9, -0.2e-9, -0.3e-9])
    assert lock.agreement_pct(transistors, model, STEP) == pytest.approx(20.0)


def test_agreement_is_the_same_in_both_orders():
    progress("agreement: worst difference found in both orders")
    first = numpy.array([2e-9, 0.5e-9, -0.1e-9])
    second = numpy.array([2e-9, 0.2e-9, -0.15e-9])
    assert lock.agreement_pct(first, second, STEP) == pytest.approx(15.0)
    assert lock.agreement_pct(second, first, STEP) == pytest.approx(15.0)
    assert lock.agreement_pct(first, second, -STEP) == pytest.approx(15.0)


def test_agreement_picks_the_worst_cycle_wherever_it_lies():
    progress("agreement: worst cycle first or last")
    early = numpy.array([2.4e-9, 1e-9, 0.0])
    late = numpy.array([2e-9, 1e-9, 0.2e-9])
    same = numpy.array([2e-9, 1e-9, 0.0])
    assert lock.agreement_pct(early, same, STEP) == pytest.approx(20.0)
    assert lock.agreement_pct(late, same, STEP) == pytest.approx(10.0)


def test_agreement_fails_on_bad_input():
    progress("agreement: mismatched, empty, non-finite or zero step fail")
    with pytest.raises(ValueError):
        lock.agreement_pct([1e-9, 2e-9], [1e-9], STEP)
    with pytest.raises(ValueError):
        lock.agreement_pct([], [], STEP)
    with pytest.raises(ValueError):
        lock.agreement_pct([1e-9, numpy.nan], [1e-9, 0.0], STEP)
    with pytest.raises(ValueError):
        lock.agreement_pct([1e-9], [1e-9], 0.0)


# Correction sign

def test_correction_pumps_up_on_a_late_feedback_edge():
    progress("correction: late feedback must raise vtune")
    change, right = lock.correction([2e-9, 1.5e-9], [0.98, 0.985])
    assert change == pytest.approx(5e-3)
    assert right


def test_correction_of_the_wrong_sign_is_refused():
    progress("correction: wrong sign for late and early feedback")
    assert not lock.correction([2e-9], [0.98, 0.975])[1]
    assert not lock.correction([-2e-9], [0.98, 0.985])[1]
    assert lock.correction([-2e-9], [0.98, 0.975])[1]


def test_correction_fails_without_a_cycle():
    progress("correction: one vtune sample or a zero error fails")
    with pytest.raises(ValueError):
        lock.correction([2e-9], [0.98])
    with pytest.raises(ValueError):
        lock.correction([0.0], [0.98, 0.99])


# Free-running ring in the probe run

def write_probe(path, frequency, vtune=0.98, stop=37.5e-9, divider_edge=27e-9):
    time = numpy.linspace(0, stop, 30001)
    ring = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * frequency * time)
    falling = numpy.where(time > divider_edge, vtune - 2e7 * (time - divider_edge), vtune)
    columns = (time, numpy.zeros_like(time), numpy.zeros_like(time), falling, ring)
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + NAMES) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_probe_frequency_known_answer(tmp_path):
    progress("probe: 1.12 GHz ring read back before vtune falls")
    path = tmp_path / "probe.txt"
    write_probe(path, 1.12e9)
    frequency, drift = run.probe_frequency(str(path), 1.8, NAMES, 27e-9)
    assert frequency == pytest.approx(1.12e9, rel=1e-4)
    assert drift == pytest.approx(0.0, abs=1e-9)
    _, fallen = run.probe_frequency(str(path), 1.8, NAMES, 37e-9)
    assert fallen == pytest.approx(0.2, rel=1e-2)


def test_probe_without_a_ring_fails(tmp_path):
    progress("probe: a stopped ring fails")
    path = tmp_path / "stopped.txt"
    write_probe(path, 1e6)
    with pytest.raises(RuntimeError):
        run.probe_frequency(str(path), 1.8, NAMES, 27e-9)


# Model curve moved to the whole PLL's frequency

def test_shifted_curve_passes_through_the_probe_frequency():
    progress("shifted curve: 0.5 % fast ring moves the curve down in vtune")
    voltages = numpy.linspace(0.45, 1.35, 9)
    frequencies = 1.12e9 * (1 + 0.556 * (voltages - 0.9))
    moved, values, offset = run.shifted_curve((voltages, frequencies), 0.9, 1.12e9 * 1.005)
    assert offset == pytest.approx(-0.005 / 0.556, rel=1e-6)
    assert numpy.interp(0.9, moved, values) == pytest.approx(1.12e9 * 1.005, rel=1e-9)


def test_shifted_curve_refuses_a_frequency_outside_the_band():
    progress("shifted curve: a frequency outside the band fails")
    voltages = numpy.linspace(0.45, 1.35, 9)
    frequencies = 1.12e9 * (1 + 0.556 * (voltages - 0.9))
    with pytest.raises(RuntimeError):
        run.shifted_curve((voltages, frequencies), 0.9, 2e9)


# Accepted steps from the log

def test_accepted_steps_read_from_rusage():
    progress("steps: rusage line read, missing line fails")
    assert run.accepted_steps("Transient timepoints = 12\nAccepted timepoints = 10\n") == 10
    with pytest.raises(RuntimeError):
        run.accepted_steps("Total analysis time (seconds) = 4\n")


# Ten cycles on transistors

def write_cycles(path, errors, ratio=28, vtune_step=0.015, drop_ring_edge=False):
    """Table of square edges: reference every period, feedback at the given errors, ratio ring periods a cycle."""
    start = 25e-9
    references = start + PERIOD * numpy.arange(len(errors))
    feedback = references + numpy.asarray(errors)
    ring = numpy.concatenate([numpy.linspace(a, b, ratio, endpoint=False)
                              for a, b in zip(feedback[:-1], feedback[1:])] + [feedback[-1:]])
    ring = ring + 0.1e-9
    if drop_ring_edge:
        ring = numpy.delete(ring, 40)
    time = numpy.linspace(0, references[-1] + 0.5 * PERIOD, 150001)

    def square(edges, width):
        level = numpy.zeros_like(time)
        for edge in edges:
            level[(time >= edge) & (time < edge + width)] = 1.8
        return level

    vtune = numpy.where(time > references[0] + 1e-9, 0.9 + vtune_step, 0.9)
    columns = (time, square(references, 0.5 * PERIOD), square(feedback, 2e-9), vtune, square(ring, 0.3e-9))
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + NAMES) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_judge_cycles_known_answer(tmp_path):
    progress("ten cycles: errors, counts and correction of a clean run")
    errors = numpy.linspace(2e-9, -0.3e-9, 11)
    path = tmp_path / "cycles.txt"
    write_cycles(path, errors)
    result = lock.judge_cycles(str(path), 1.8, 28, NAMES, 10)
    assert result["errors"] == pytest.approx(errors, abs=3e-12)
    assert list(result["counts"]) == [28] * 10
    assert result["count_right"]
    assert result["correction_v"] == pytest.approx(0.015, abs=1e-6)
    assert result["correction_right"]


def test_judge_cycles_refuses_a_missing_ring_edge_and_a_wrong_sign(tmp_path):
    progress("ten cycles: a dropped ring edge and vtune moving the wrong way")
    errors = numpy.linspace(2e-9, -0.3e-9, 11)
    path = tmp_path / "dropped.txt"
    write_cycles(path, errors, drop_ring_edge=True, vtune_step=-0.015)
    result = lock.judge_cycles(str(path), 1.8, 28, NAMES, 10)
    assert not result["count_right"]
    assert sorted(result["counts"])[0] == 27
    assert not result["correction_right"]
