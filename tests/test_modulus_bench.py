"""Modulus bench measurement tests"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import modulus  # noqa: E402

VDD = 1.8
RING_HZ = 1e9


def ring_and_pout(sampling, delay=0.3e-9, tail=3):
    """Ring rising edges at 1 GHz and pout edges a delay after each due sampling edge."""
    ring = (numpy.arange(1, sampling[-1] + tail + 1) - 0.75) / RING_HZ
    pout = numpy.array([ring[edge - 1] + delay for edge in sampling[1:]])
    return ring, pout


def mc_level(points, time):
    """Level of a PWL source given as (time, value) points."""
    times, values = zip(*points)
    return float(numpy.interp(time, times, values))


# Moduli of the counters

def test_moduli_follow_the_swallow_count():
    assert modulus.moduli([14]) == [5, 5, 4]
    assert modulus.moduli([15]) == [5, 5, 5]
    assert modulus.moduli([28]) == [4] * 7
    assert modulus.moduli([17, 16]) == [5, 4, 4, 4, 4, 4, 4, 4]


def test_moduli_sum_to_the_ratios():
    assert sum(modulus.moduli(modulus.WORDS)) == sum(modulus.WORDS)


@pytest.mark.parametrize("word", [13, 29, 0])
def test_ratio_out_of_range_fails(word):
    with pytest.raises(ValueError):
        modulus.moduli([word])


# Sampling edges and mc

def test_sampling_edges_known_answer():
    assert modulus.sampling_edges([5, 4, 5], lead=2) == [0, 4, 8, 13, 17, 22]


def test_sampling_edges_in_swapped_order_differ():
    assert modulus.sampling_edges([5, 4], lead=1)[2] == 9
    assert modulus.sampling_edges([4, 5], lead=1)[2] == 8


def test_wrong_modulus_fails():
    with pytest.raises(ValueError):
        modulus.sampling_edges([4, 3])


@pytest.mark.parametrize("sequence", [[5, 4, 4, 5, 5, 4], [4, 5, 5, 4, 4, 5]])
def test_mc_is_set_at_each_sampling_edge_and_clear_of_it(sequence):
    lead = 2
    points = modulus.mc_changes(sequence, RING_HZ, VDD, lead=lead)
    edges = modulus.sampling_edges(sequence, lead=lead)
    run = [4] * lead + sequence
    for index in range(1, len(run)):
        time = (edges[index] - 0.75) / RING_HZ
        assert mc_level(points, time) == pytest.approx(VDD if run[index] == 5 else 0.0)

    # Keep every change at least a ring period from any sampling edge
    sampling_times = (numpy.array(edges[1:]) - 0.75) / RING_HZ
    for time, _ in points[1:]:
        assert numpy.min(numpy.abs(sampling_times - time)) >= 1 / RING_HZ - modulus.divider.EDGE


# Judging

def test_due_edges_pass():
    sampling = modulus.sampling_edges([5, 4, 4, 5, 5], lead=2)
    ring, pout = ring_and_pout(sampling)
    wrong, periods, positions = modulus.judge(ring, pout, sampling)
    assert (wrong, periods) == (0, len(sampling) - 2)
    assert list(positions) == sampling[1:]


def test_swapped_moduli_fail():
    sampling = modulus.sampling_edges([5, 4, 4, 5, 5], lead=2)
    swapped = modulus.sampling_edges([4, 5, 4, 5, 5], lead=2)
    ring, pout = ring_and_pout(swapped)
    wrong, periods, _ = modulus.judge(ring, pout, sampling)
    assert periods == len(sampling) - 2
    assert wrong == 2


def test_edge_one_ring_period_late_fails():
    sampling = modulus.sampling_edges([5, 4, 4], lead=2)
    ring, pout = ring_and_pout(sampling, delay=1.3e-9)
    wrong, periods, _ = modulus.judge(ring, pout, sampling)
    assert wrong == periods == len(sampling) - 2


def test_missing_and_extra_edges_are_wrong():
    sampling = modulus.sampling_edges([5, 4, 4, 5], lead=2)
    ring, pout = ring_and_pout(sampling)
    wrong, periods, _ = modulus.judge(ring, pout[:-1], sampling)
    assert (wrong, periods) == (1, len(sampling) - 2)
    extra = numpy.sort(numpy.append(pout, pout[2] + 1.5e-9))
    wrong, periods, _ = modulus.judge(ring, extra, sampling)
    assert periods == len(sampling) - 1
    assert wrong == periods - 2


def test_no_pout_judges_every_period_wrong():
    sampling = modulus.sampling_edges([5, 4], lead=2)
    ring, _ = ring_and_pout(sampling)
    wrong, periods, _ = modulus.judge(ring, numpy.array([]), sampling)
    assert wrong == periods == len(sampling) - 2


@pytest.mark.parametrize("ring", [numpy.array([1e-9]), numpy.array([2e-9, 1e-9, 3e-9])])
def test_garbled_ring_fails(ring):
    with pytest.raises(ValueError):
        modulus.judge(ring, numpy.array([1.5e-9, 2.5e-9]), [0, 1, 2])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "modulus.dat"
    path.write_text("time v(ck) v(pout)\n0 0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        modulus.measure.load_table(str(path))


# Deck

def test_deck_holds_one_prescaler_with_its_state_and_probes(tmp_path):
    env = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    path = tmp_path / "modulus.sp"
    modulus.modulus_deck(env, str(path), 2e9, [5, 4], str(tmp_path / "modulus.dat"))
    text = path.read_text()
    assert text.count(" prescaler\n") == 1
    assert ".ic v(xprescaler.q1b)=1.8 v(xprescaler.q2b)=1.8 v(xprescaler.q3)=0" in text
    assert "vmc mc_source 0 pwl(" in text
    assert "v(ck) v(pout) v(mc)" in text
