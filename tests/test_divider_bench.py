"""Divider bench measurement tests"""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import divider  # noqa: E402

VDD = 1.8


def clock_table(edge_times, stop, points=4000):
    """Waveform table whose named nets rise at the given times and fall halfway to the next."""
    time = numpy.linspace(0, stop, points * 10 + 1)
    table = {"time": time}
    for name, rises in edge_times.items():
        rises = numpy.asarray(rises)
        level = numpy.zeros_like(time)
        for k, rise in enumerate(rises):
            fall = rises[k + 1] - 0.4 * (rises[k + 1] - rise) if k + 1 < rises.size else stop
            level[(time >= rise) & (time < fall)] = VDD
        table[name] = level
    return table


def divided_run(profile, words, kept=None):
    """Input edges of the profile and feedback edges after the given words, the first kept of them only."""
    total = sum(words) + 20
    inputs = numpy.array([profile.time_of(k + 0.25) for k in range(total)])
    marks = 5 + numpy.concatenate(([0], numpy.cumsum(words)))
    feedback = [profile.time_of(mark + 0.5) for mark in marks][:kept]
    stop = profile.time_of(total)
    return clock_table({"v(in_n)": inputs, "v(fb)": numpy.array(feedback)}, stop), marks


# Profile

def test_profile_cycles_and_time_agree():
    profile = divider.Profile(400e6, 2e9, 500e-9)
    for cycles in (0.0, 10.0, 333.3, 700.0, 2000.0):
        assert profile.cycles(profile.time_of(cycles)) == pytest.approx(cycles, rel=1e-9, abs=1e-9)


def test_profile_frequency_ramps_then_holds():
    profile = divider.Profile(400e6, 2e9, 500e-9)
    assert float(profile.frequency(250e-9)) == pytest.approx(1.2e9)
    assert float(profile.frequency(800e-9)) == pytest.approx(2e9)
    assert profile.cycles(500e-9) == pytest.approx(0.5 * (400e6 + 2e9) * 500e-9)


def test_fixed_profile_counts_cycles():
    profile = divider.Profile(1.5e9, 1.5e9, 0)
    assert profile.time_of(15) == pytest.approx(10e-9, rel=1e-6, abs=0)
    assert profile.cycles(10e-9) == pytest.approx(15)


# Judging

@pytest.fixture
def short_words(monkeypatch):
    words = [14, 15, 16, 17, 16, 15]
    monkeypatch.setattr(divider, "WORDS", words)
    return words


def test_right_periods_pass(short_words):
    profile = divider.Profile(1.5e9, 1.5e9, 0)
    table, marks = divided_run(profile, short_words)
    rows = []
    wrong, periods, fmax = divider.judge("walk", profile, table, VDD, 0.0, marks - 2, 1.5e9, rows)
    assert (wrong, periods) == (0, len(short_words))
    assert [row[5] for row in rows] == short_words
    assert fmax == pytest.approx(1.5e9)


def test_swapped_words_fail(short_words, monkeypatch):
    profile = divider.Profile(1.5e9, 1.5e9, 0)
    table, marks = divided_run(profile, short_words)
    monkeypatch.setattr(divider, "WORDS", [15, 14] + short_words[2:])
    wrong, periods, _ = divider.judge("walk", profile, table, VDD, 0.0, marks - 2, 1.5e9, [])
    assert (wrong, periods) == (2, len(short_words))


def test_missing_period_is_wrong(short_words):
    profile = divider.Profile(1.5e9, 1.5e9, 0)
    table, marks = divided_run(profile, short_words, kept=4)
    wrong, periods, _ = divider.judge("walk", profile, table, VDD, 0.0, marks - 2, 1.5e9, [])
    assert periods == len(short_words)
    assert wrong == 3


def test_ramp_counts_wrong_only_up_to_required(short_words):
    profile = divider.Profile(400e6, 2e9, 60e-9)
    table, marks = divided_run(profile, short_words, kept=3)
    loads = marks - 2
    first_missing_end = float(profile.frequency(profile.time_of(loads[3] + divider.FEEDBACK_CYCLES)))
    rows = []
    wrong, periods, fmax = divider.judge("ramp", profile, table, VDD, 0.0, loads, first_missing_end, rows)
    missing_start = profile.time_of(loads[2] + divider.FEEDBACK_CYCLES)
    assert periods == len(short_words)
    assert sum(1 - row[6] for row in rows) == 4
    assert wrong == 1
    assert fmax == pytest.approx(float(profile.frequency(missing_start)), rel=1e-6)


def test_no_feedback_judges_every_period_wrong(short_words):
    profile = divider.Profile(1.5e9, 1.5e9, 0)
    inputs = numpy.array([profile.time_of(k + 0.25) for k in range(200)])
    table = clock_table({"v(in_n)": inputs, "v(fb)": numpy.array([])}, profile.time_of(200))
    marks = 5 + numpy.concatenate(([0], numpy.cumsum(short_words)))
    wrong, periods, _ = divider.judge("walk", profile, table, VDD, 0.0, marks, 1.5e9, [])
    assert wrong == periods == len(short_words)


# Retime slack

def slack_table(tc_rises, phase_rises, stop=40e-9):
    ring = numpy.arange(0.5e-9, stop, 1e-9)
    return clock_table({"v(ck)": ring, "v(xdivider.ph)": numpy.asarray(phase_rises),
                        "v(xdivider.tc)": numpy.asarray(tc_rises)}, stop)


@pytest.mark.parametrize("order", [(3.2e-9, 13.6e-9), (3.6e-9, 13.2e-9)])
def test_slack_takes_the_least(order):
    table = slack_table(order, [4.1e-9, 14.1e-9])
    setup = {"rise": 100e-12, "fall": 100e-12}
    slack = divider.retime_slack(table, VDD, 0.0, setup)
    assert slack == pytest.approx(min(4.5e-9 - order[0], 14.5e-9 - order[1]) - 100e-12, abs=2e-12)


def test_slack_subtracts_setup_of_each_sense():
    table = slack_table([3.2e-9], [4.1e-9])
    slack = divider.retime_slack(table, VDD, 0.0, {"rise": 300e-12, "fall": 0.0})
    assert slack == pytest.approx(1.3e-9 - 300e-12, abs=2e-12)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "walk.dat"
    path.write_text("time v(fb)\n0 0\n1e-9 x\n")
    with pytest.raises(ValueError):
        divider.measure.load_table(str(path))
    assert math.isinf(divider.retime_slack(slack_table([], []), VDD, 0.0, {"rise": 0, "fall": 0}))


# Setup bisection

def fake_rounds(monkeypatch, least, ring_edge=1.7e-9):
    """Replace the setup decks by a retimer that takes a tc change from the given index up."""
    decks = []

    def setup_round(env, frequency, copies, number):
        decks.append(list(copies))
        return [index >= least[sense] for sense, index in copies], ring_edge

    monkeypatch.setattr(divider, "setup_round", setup_round)
    return decks


@pytest.mark.parametrize("rise", range(len(divider.SETUP_OFFSETS_PS)))
def test_bisection_finds_the_sweep_answer(monkeypatch, rise):
    fall = len(divider.SETUP_OFFSETS_PS) - 1 - rise
    decks = fake_rounds(monkeypatch, {"rise": rise, "fall": fall})
    frequency = 1.5e9
    result = divider.setup_times({}, frequency)
    for sense, least in (("rise", rise), ("fall", fall)):
        lead = 1.7e-9 - (2.5 / frequency - divider.SETUP_OFFSETS_PS[least] * 1e-12)
        assert result[sense] == pytest.approx(lead, abs=1e-15)
    assert len(decks) <= 4
    assert max(len(copies) for copies in decks) <= 4


def test_bisection_keeps_rise_and_fall_apart(monkeypatch):
    fake_rounds(monkeypatch, {"rise": 9, "fall": 2})
    result = divider.setup_times({}, 1.5e9)
    step = 1e-12 * (divider.SETUP_OFFSETS_PS[9] - divider.SETUP_OFFSETS_PS[2])
    assert result["rise"] - result["fall"] == pytest.approx(step, abs=1e-15)


def test_setup_never_taken_fails(monkeypatch):
    fake_rounds(monkeypatch, {"rise": 3, "fall": len(divider.SETUP_OFFSETS_PS)})
    with pytest.raises(RuntimeError):
        divider.setup_times({}, 1.5e9)


def test_setup_deck_holds_only_its_copies(tmp_path):
    env = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    path = tmp_path / "setup0.sp"
    divider.setup_deck(env, str(path), 1.5e9, str(tmp_path / "setup0.dat"), [("rise", 13), ("fall", 6)])
    text = path.read_text()
    assert text.count(" retimer\n") == 2
    assert "xretimerrise13 " in text and "xretimerfall6 " in text
    assert "wrdata" in text and "v(ckrise13) v(fbrise13) v(fbfall6)" in text


# Steps

def test_start_deck_steps_as_the_walk(tmp_path):
    env = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    path = tmp_path / "start0.sp"
    divider.start_deck(env, str(path), 1.5e9, str(tmp_path / "start0.dat"), [(4, 0), (5, 7)])
    assert "tran 3.030e-11 " in path.read_text()


def test_ramp_step_stays_under_each_corners_limit():
    assert set(divider.RAMP_STEP) == set(divider.WALK_HZ)
    assert divider.RAMP_STEP["ff"] <= 25e-12
    assert divider.RAMP_STEP["tt"] <= 40e-12


def test_ramp_steps_each_top_period_at_least_twelve_times():
    for corner, top in divider.RAMP_TOP_HZ.items():
        print(f"{corner}: {1 / (divider.RAMP_STEP[corner] * top):.2f} steps a period at the ramp's top")
        assert 1 / (divider.RAMP_STEP[corner] * top) >= 12


# Frequencies

def test_ss_ramp_passes_band_0_on_the_clamp():
    clamp_hz = 1377.6e6
    assert divider.RAMP_TOP_HZ["ss"] >= 1.05 * clamp_hz
    assert divider.WALK_HZ["ss"] == pytest.approx(1.35e9, rel=0, abs=0)


# First load

def first_load_from(monkeypatch, tmp_path, edge_times, stop=20e-9):
    """First load that the start run finds in a table of the given rising edges."""
    table = clock_table(edge_times, stop)
    monkeypatch.setattr(divider.spice, "run", lambda deck: "")
    monkeypatch.setattr(divider.measure, "load_table", lambda path: table)
    env = {"vdd": VDD, "dir": str(tmp_path), "header": "header.spice", "netlist": "cells.spice"}
    return divider.find_first_load(env, "walk", divider.Profile(1.5e9, 1.5e9, 0), 30e-12)


def test_first_load_is_the_prescaler_edge_before_the_first_feedback_edge(monkeypatch, tmp_path):
    load = first_load_from(monkeypatch, tmp_path, {"v(fb)": [6.5e-9, 16.5e-9],
                                                   "v(xdivider.pout)": [1e-9, 3e-9, 5e-9, 7e-9, 9e-9]})
    assert load == pytest.approx(5e-9, abs=10e-12)


def test_first_load_skips_a_feedback_crossing_at_the_operating_point(monkeypatch, tmp_path):
    load = first_load_from(monkeypatch, tmp_path, {"v(fb)": [0.04e-9, 6.5e-9],
                                                   "v(xdivider.pout)": [1e-9, 3e-9, 5e-9, 7e-9]})
    assert load == pytest.approx(5e-9, abs=10e-12)


def test_first_load_without_feedback_is_none(monkeypatch, tmp_path):
    assert first_load_from(monkeypatch, tmp_path, {"v(fb)": [0.04e-9],
                                                   "v(xdivider.pout)": [1e-9, 3e-9, 5e-9]}) is None
    assert first_load_from(monkeypatch, tmp_path, {"v(fb)": [6.5e-9], "v(xdivider.pout)": []}) is None
