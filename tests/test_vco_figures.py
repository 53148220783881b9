"""Tuning figure tests"""

import os
import re
import sys
from fractions import Fraction

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from benches import vco_figures  # noqa: E402
from model import parameters  # noqa: E402

VOLTAGES = numpy.array([0.45, 0.675, 0.9, 1.125, 1.35])


def linear_bands(centres, slope_share=0.5):
    """Straight tuning lines around each centre, slope_share of the centre per volt."""
    centres = numpy.asarray(centres, dtype=float)
    return centres[:, None] * (1 + slope_share * (VOLTAGES[None, :] - 0.9))


# Overlap

def test_overlap_of_known_bands():
    curves = linear_bands([1000e6, 800e6])
    overlaps = vco_figures.band_overlaps(VOLTAGES, curves)
    expected = (800e6 * 1.225 - 1000e6 * 0.775) / (1000e6 * 0.775)
    assert overlaps == pytest.approx([expected])


def test_gap_is_negative():
    curves = linear_bands([1000e6, 500e6])
    assert vco_figures.band_overlaps(VOLTAGES, curves)[0] < 0


def test_least_overlap_found_in_either_order():
    tight_first = linear_bands([1000e6, 700e6, 600e6])
    tight_last = linear_bands([1000e6, 900e6, 600e6])
    for curves, index in ((tight_first, 0), (tight_last, 1)):
        overlaps = vco_figures.band_overlaps(VOLTAGES, curves)
        assert int(numpy.argmin(overlaps)) == index


# Slopes

def test_slope_of_known_line():
    curves = linear_bands([1000e6, 500e6], slope_share=0.5)
    assert vco_figures.band_slopes(VOLTAGES, curves) == pytest.approx([500e6, 250e6])


def test_falling_band_gives_negative_slope():
    curves = linear_bands([1000e6, 500e6])[:, ::-1]
    assert numpy.all(vco_figures.band_slopes(VOLTAGES, curves) < 0)


# Lock voltage

def test_lock_voltage_of_known_line():
    curves = linear_bands([1000e6, 1120e6 / 1.1])
    locks = vco_figures.lock_voltages(VOLTAGES, curves, 1120e6)
    assert locks[0] == pytest.approx(0.9 + 0.12 / 0.5)
    assert locks[1] == pytest.approx(0.9 + 0.2)


def test_band_that_misses_target_gives_nan():
    curves = linear_bands([1000e6, 500e6])
    locks = vco_figures.lock_voltages(VOLTAGES, curves, 1120e6)
    assert not numpy.isnan(locks[0])
    assert numpy.isnan(locks[1])


# Bad input

def test_missing_frequency_fails():
    curves = linear_bands([1000e6, 500e6])
    curves[1, 2] = numpy.nan
    with pytest.raises(ValueError):
        vco_figures.band_overlaps(VOLTAGES, curves)


def test_wrong_shape_fails():
    with pytest.raises(ValueError):
        vco_figures.band_slopes(VOLTAGES, linear_bands([1000e6, 500e6])[:, :4])


def test_falling_voltages_fail():
    with pytest.raises(ValueError):
        vco_figures.band_overlaps(VOLTAGES[::-1], linear_bands([1000e6, 500e6]))


def test_band_tuning_downward_fails_lock_search():
    curves = linear_bands([1000e6, 500e6])[:, ::-1]
    with pytest.raises(ValueError):
        vco_figures.lock_voltages(VOLTAGES, curves, 800e6)


# Lock estimate and bracket

def test_lock_estimate_of_a_known_parabola():
    print("a parabola through three points finds the crossing of a curving band exactly")
    voltages = numpy.array([0.45, 0.9, 1.35])
    frequencies = 1e9 + 500e6 * (voltages - 0.9) - 150e6 * (voltages - 0.9) ** 2
    target = 1e9 + 500e6 * 0.2 - 150e6 * 0.04
    assert vco_figures.lock_estimate(voltages, frequencies, target) == pytest.approx(1.1, abs=1e-9)
    line = 1e9 + 500e6 * (voltages - 0.9)
    assert vco_figures.lock_estimate(voltages, line, 1.05e9) == pytest.approx(1.0, abs=1e-9)


def test_lock_estimate_misses_and_bad_input():
    print("a band that misses the target gives nan, a falling band or a fourth point fails")
    voltages = [0.45, 0.9, 1.35]
    assert numpy.isnan(vco_figures.lock_estimate(voltages, [5e8, 6e8, 7e8], 1.12e9))
    with pytest.raises(ValueError):
        vco_figures.lock_estimate(voltages, [1.2e9, 1.1e9, 1.0e9], 1.12e9)
    with pytest.raises(ValueError):
        vco_figures.lock_estimate(VOLTAGES[:4], [1.0e9, 1.1e9, 1.2e9, 1.3e9], 1.12e9)
    with pytest.raises(ValueError):
        vco_figures.lock_estimate(voltages, [1.0e9, numpy.nan, 1.3e9], 1.12e9)


def test_lock_bracket_takes_the_neighbouring_levels():
    print("levels below and above an estimate, at the ends and on a level")
    grid = numpy.linspace(0.45, 1.35, 9)
    assert vco_figures.lock_bracket(grid, 0.8953) == (3, 4)
    assert vco_figures.lock_bracket(grid, 0.9) == (4, 5)
    assert vco_figures.lock_bracket(grid, 0.45) == (0, 1)
    assert vco_figures.lock_bracket(grid, 1.35) == (7, 8)
    with pytest.raises(ValueError):
        vco_figures.lock_bracket(grid, 1.4)
    with pytest.raises(ValueError):
        vco_figures.lock_bracket(grid[::-1], 0.9)


# Merged levels

def test_merged_levels_rise_and_keep_their_pairs():
    print("three ends and two inner levels merged in either order")
    voltages, frequencies = vco_figures.merge_levels([0.45, 0.9, 1.35], [8e8, 1e9, 1.1e9], [1.125, 0.675],
                                                     [1.06e9, 9.1e8])
    assert voltages == pytest.approx([0.45, 0.675, 0.9, 1.125, 1.35])
    assert frequencies == pytest.approx([8e8, 9.1e8, 1e9, 1.06e9, 1.1e9])


def test_merged_levels_refuse_a_repeat_or_a_gap():
    print("a level measured twice, or a missing frequency, fails")
    with pytest.raises(ValueError):
        vco_figures.merge_levels([0.45, 0.9, 1.35], [8e8, 1e9, 1.1e9], [0.9], [1e9])
    with pytest.raises(ValueError):
        vco_figures.merge_levels([0.45, 0.9, 1.35], [8e8, 1e9, 1.1e9], [0.675], [numpy.nan])
    with pytest.raises(ValueError):
        vco_figures.merge_levels([0.45, 0.9, 1.35], [8e8, 1e9, 1.1e9], [0.675, 1.125], [9e8])


def test_one_band_has_a_slope_and_lock_but_no_overlap():
    print("slope and lock voltage of a single band, overlap needs two")
    curve = linear_bands([1000e6])
    assert vco_figures.band_slopes(VOLTAGES, curve) == pytest.approx([500e6])
    assert vco_figures.lock_voltages(VOLTAGES, curve, 1100e6) == pytest.approx([1.1])
    with pytest.raises(ValueError):
        vco_figures.band_overlaps(VOLTAGES, curve)


# Duty cycle and edges

def test_duty_cycle_of_known_clock():
    rises = numpy.arange(5) * 1e-9
    falls = rises + 0.4e-9
    assert vco_figures.duty_cycle(rises, falls) == pytest.approx(0.4)


def test_duty_cycle_keeps_high_and_low_apart():
    rises = numpy.arange(5) * 1e-9
    assert vco_figures.duty_cycle(rises, rises + 0.3e-9) < 0.5 < vco_figures.duty_cycle(rises, rises + 0.7e-9)


def test_duty_cycle_with_missing_fall_fails():
    rises = numpy.arange(5) * 1e-9
    falls = (rises + 0.5e-9)[[0, 1, 3]]
    with pytest.raises(ValueError):
        vco_figures.duty_cycle(rises, falls)


def test_transition_time_of_known_ramp():
    starts = numpy.array([1e-9, 2e-9, 3e-9])
    assert vco_figures.transition_times(starts, starts + 60e-12) == pytest.approx(60e-12, rel=1e-9, abs=0)


def test_transition_time_pairs_each_start_with_next_end():
    starts = numpy.array([1e-9, 2e-9])
    ends = numpy.array([0.5e-9, 1.05e-9, 2.05e-9])
    assert vco_figures.transition_times(starts, ends) == pytest.approx(50e-12, rel=1e-9, abs=0)


def test_transition_without_end_fails():
    with pytest.raises(ValueError):
        vco_figures.transition_times([2e-9], [1e-9])


# Window margin on the logic's rounded counts

def rtl_window():
    """The logic's window test as (17, 20) and (100, 106), read from rtl/cindel_window.sv."""
    with open(os.path.join(ROOT, "rtl", "cindel_window.sv")) as handle:
        text = handle.read()
    low = re.search(r"20'd(\d+) \* centre_wide <= 20'd(\d+) \* target", text)
    high = re.search(r"20'd(\d+) \* target <= 20'd(\d+) \* centre_wide", text)
    assert low and high, "window test not found in rtl/cindel_window.sv"
    return tuple(int(value) for value in low.groups()), tuple(int(value) for value in high.groups())


def passes_rtl(count, ratio):
    """The logic's own test on M = count N and a target of 32 N."""
    (low_m, low_t), (high_t, high_m) = rtl_window()
    centre, target = count * ratio, 32 * ratio
    return low_m * centre <= low_t * target and high_t * target <= high_m * centre


def test_window_edges_are_the_logics():
    print("the figure's window edges are the integers of rtl/cindel_window.sv")
    (low_m, low_t), (high_t, high_m) = rtl_window()
    assert vco_figures.window_fraction(parameters.WINDOW_LOW) == Fraction(low_m, low_t)
    assert vco_figures.window_fraction(parameters.WINDOW_HIGH) == Fraction(high_m, high_t)


def test_count_margin_has_the_sign_of_the_logics_test():
    print("margin >= 0 exactly where the logic's test passes, every count and ratio")
    for ratio in range(14, 29):
        for count in range(20, 45):
            margin = vco_figures.count_window_margin(count, ratio)
            assert (margin >= 0) == passes_rtl(count, ratio), (count, ratio, margin)


def test_count_margin_is_zero_on_the_tests_edges():
    print("a count on the integer test's edge gives 0, one past it a negative margin")
    # 0.8 M <= 32 N holds with equality at count 40, and 32 N <= 1.28 M at count 25
    assert vco_figures.count_window_margin(40, 21, low=0.8) == 0
    assert vco_figures.count_window_margin(41, 21, low=0.8) < 0 < vco_figures.count_window_margin(39, 21, low=0.8)
    assert vco_figures.count_window_margin(25, 21, high=1.28) == 0
    assert vco_figures.count_window_margin(24, 21, high=1.28) < 0 < vco_figures.count_window_margin(26, 21, high=1.28)


def test_band_0_at_ss_fails_on_its_lower_count():
    print("1065.9 MHz at N = 28 reads 30 or 31, and 30 fails 100 (32 N) <= 106 M")
    assert vco_figures.window_counts(1065.9e6, 28, 40e6) == (30, 31)
    margins = vco_figures.window_margins([1065.9e6], [28], 40e6)
    # count 30: M = 840, 106 M = 89040 against 100 (32 N) = 89600
    assert margins[0] == pytest.approx((89040 - 89600) / 89600)
    assert margins[0] < 0


def test_band_at_1090_mhz_passes_on_both_counts():
    print("1090 MHz at N = 28 reads 31 or 32, both inside, 31 nearer the top")
    assert vco_figures.window_counts(1090e6, 28, 40e6) == (31, 32)
    margins = vco_figures.window_margins([1090e6], [28], 40e6)
    # count 31: M = 868, 106 M = 92008 against 89600; 20 (32 N) = 17920 against 17 M = 14756
    # count 32: M = 896, 94976 against 89600 and 17920 against 15232
    expected = min((92008 - 89600) / 89600, (17920 - 14756) / 14756, (94976 - 89600) / 89600,
                   (17920 - 15232) / 15232)
    assert margins[0] == pytest.approx(expected)
    assert expected == pytest.approx(0.026875)


def test_continuous_margin_would_have_passed_band_0_at_ss():
    print("the centre alone sits inside the window, only the rounded count falls out")
    assert 1.06 * 32 * 1065.9e6 / 40e6 / (32 * 28) - 1 > 0
    assert vco_figures.window_margins([1065.9e6], [28], 40e6)[0] < 0


def test_whole_count_reads_one_value():
    print("1120 MHz at N = 28 counts 32 whatever the phase")
    assert vco_figures.window_counts(1120e6, 28, 40e6) == (32,)
    margins = vco_figures.window_margins([1120e6], [28], 40e6)
    assert margins[0] == pytest.approx(min((94976 - 89600) / 89600, (17920 - 15232) / 15232))


def test_low_edge_of_the_window():
    print("a fast band reads a count above the window's top count of 37")
    # 1500 MHz at N = 14 counts 85.7; the same band at N = 28 counts 42 or 43, and 17 M > 20 (32 N)
    margins = vco_figures.window_margins([1500e6], [28], 40e6)
    assert margins[0] == pytest.approx((17920 - 17 * 43 * 28) / (17 * 43 * 28))
    assert margins[0] < 0


def test_each_ratio_takes_its_best_band_in_either_order():
    print("best band in either order of unequal bands")
    expected = vco_figures.window_margins([1090e6], [28], 40e6)[0]
    for centres in ([1065.9e6, 1090e6], [1090e6, 1065.9e6]):
        margins = vco_figures.window_margins(centres, [28], 40e6)
        assert margins[0] == pytest.approx(expected)
    for centres in ([1065.9e6, 700e6], [700e6, 1065.9e6]):
        margins = vco_figures.window_margins(centres, [28], 40e6)
        assert margins[0] == pytest.approx(-560 / 89600)


def test_worst_ratio_found_in_either_order():
    print("worst ratio in either order")
    centres = [1065.9e6, 700e6]
    for ratios in ([17, 28, 25], [25, 17, 28], [28, 25, 17]):
        margins = vco_figures.window_margins(centres, ratios, 40e6)
        assert ratios[int(numpy.argmin(margins))] == 28


def test_window_margin_takes_the_logic_window():
    print("default window is the logic's, 0.85 M to 1.06 M over 32 cycles")
    assert vco_figures.window_margins([1065.9e6], [28], 40e6)[0] == pytest.approx(
        vco_figures.window_margins([1065.9e6], [28], 40e6, low=0.85, high=1.06, cycles=32)[0])


def test_window_margin_with_missing_or_garbled_input_fails():
    print("missing and garbled window input")
    bad = [
        dict(centres=[1000e6, numpy.nan], ratios=[20]),
        dict(centres=[], ratios=[20]),
        dict(centres=[1000e6, 0.0], ratios=[20]),
        dict(centres=[[1000e6, 900e6]], ratios=[20]),
        dict(centres=["fast"], ratios=[20]),
        dict(centres=[1000e6], ratios=[]),
        dict(centres=[1000e6], ratios=[20.5]),
        dict(centres=[1000e6], ratios=[0]),
        dict(centres=[1000e6], ratios=[numpy.nan]),
        dict(centres=[1000e6], ratios=[20], low=1.1, high=1.09),
        dict(centres=[1000e6], ratios=[20], low=0.85123456789),
        dict(centres=[1000e6], ratios=[20], reference_hz=numpy.nan),
        dict(centres=[1000e6], ratios=[20], cycles=31.5),
    ]
    for case in bad:
        centres = case.pop("centres")
        ratios = case.pop("ratios")
        with pytest.raises(ValueError):
            vco_figures.window_margins(centres, ratios, **({"reference_hz": 40e6} | case))
    with pytest.raises(ValueError):
        vco_figures.count_window_margin(30.5, 28)
    with pytest.raises(ValueError):
        vco_figures.count_window_margin(0, 28)


# Frequency drift at fixed vtune

EARLY = (20e-9, 40e-9)
LATE = (250e-9, 300e-9)


def ring_edges(frequency_at, stop=300e-9):
    """Rising edges of a ring whose frequency follows frequency_at(time)."""
    edges = [0.0]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1.0 / frequency_at(edges[-1]))
    return numpy.array(edges)


def test_steady_ring_does_not_drift():
    print("a steady 1 GHz ring drifts by nothing")
    edges = ring_edges(lambda time: 1e9)
    assert vco_figures.window_frequency(edges, EARLY) == pytest.approx(1e9)
    assert vco_figures.frequency_drift(edges, EARLY, LATE) == pytest.approx(0, abs=1e-12)


def test_known_step_of_frequency():
    print("a ring 0.25 % faster after 100 ns drifts by +0.25 %")
    edges = ring_edges(lambda time: 1e9 * (1.0025 if time > 100e-9 else 1.0))
    assert vco_figures.frequency_drift(edges, EARLY, LATE) == pytest.approx(0.0025, rel=1e-6)


def test_drift_keeps_its_sign_in_either_direction():
    print("a ring that slows drifts negative, one that speeds up positive")
    slowing = ring_edges(lambda time: 1e9 * (1 - 0.004 * time / 300e-9))
    rising = ring_edges(lambda time: 1e9 * (1 + 0.004 * time / 300e-9))
    assert vco_figures.frequency_drift(slowing, EARLY, LATE) < 0 < vco_figures.frequency_drift(rising, EARLY, LATE)
    # Mean frequency of a linear ramp over each window is its value at the window's middle, near enough
    assert vco_figures.frequency_drift(rising, EARLY, LATE) == pytest.approx((0.004 * 245 / 300) / (1 + 0.004 * 0.1),
                                                                             rel=0.02)


def test_window_frequency_uses_whole_periods_inside_the_window():
    print("edges outside the window do not count")
    edges = numpy.concatenate([numpy.arange(0, 20e-9, 0.5e-9), 20e-9 + numpy.arange(0, 21) * 1e-9])
    assert vco_figures.window_frequency(edges, (20e-9, 40e-9)) == pytest.approx(1e9)


def test_drift_with_missing_or_garbled_edges_fails():
    print("a ring that stops, edges out of order and swapped windows fail")
    stopped = ring_edges(lambda time: 1e9, stop=100e-9)
    with pytest.raises(ValueError):
        vco_figures.frequency_drift(stopped, EARLY, LATE)
    edges = ring_edges(lambda time: 1e9)
    with pytest.raises(ValueError):
        vco_figures.frequency_drift(edges[::-1], EARLY, LATE)
    garbled = edges.copy()
    garbled[100] = numpy.nan
    with pytest.raises(ValueError):
        vco_figures.frequency_drift(garbled, EARLY, LATE)
    with pytest.raises(ValueError):
        vco_figures.frequency_drift(edges, LATE, EARLY)
    with pytest.raises(ValueError):
        vco_figures.window_frequency(edges, (40e-9, 20e-9))
    with pytest.raises(ValueError):
        vco_figures.window_frequency([], EARLY)


def test_drift_bands_are_band_0_and_the_one_nearest_the_target():
    print("band 0 and the band nearest 1.12 GHz, once each")
    assert vco_figures.drift_bands([1300e6, 1130e6, 970e6], 1.12e9) == [0, 1]
    assert vco_figures.drift_bands([1066e6, 966e6, 839e6], 1.12e9) == [0]
    assert vco_figures.drift_bands([970e6, 1130e6, 1300e6], 1.12e9) == [0, 1]
    with pytest.raises(ValueError):
        vco_figures.drift_bands([1066e6, numpy.nan], 1.12e9)
    with pytest.raises(ValueError):
        vco_figures.drift_bands([], 1.12e9)


def test_worst_drift_is_the_largest_magnitude_in_either_order():
    print("worst drift of unequal bands in either order, as a magnitude")
    assert vco_figures.worst_drift({0: 0.001, 1: -0.004}) == pytest.approx(0.004)
    assert vco_figures.worst_drift({1: -0.004, 0: 0.001}) == pytest.approx(0.004)
    assert vco_figures.worst_drift({0: 0.0036, 1: 0.0017}) == pytest.approx(0.0036)
    assert vco_figures.worst_drift({1: 0.0017, 0: 0.0036}) == pytest.approx(0.0036)
    assert vco_figures.worst_drift({0: -0.0002}) == pytest.approx(0.0002)


def test_worst_drift_of_nothing_or_a_missing_band_fails():
    print("no drift or a missing one fails")
    with pytest.raises(ValueError):
        vco_figures.worst_drift({})
    with pytest.raises(ValueError):
        vco_figures.worst_drift({0: 0.001, 1: numpy.nan})


# Reach of the window bands

REACH_VOLTAGES = numpy.array([0.45, 0.855, 1.26])


def test_reach_of_band_0_at_ss_from_the_plan():
    print("740, 972 and 1153 MHz reach +18.62 % above and 23.87 % below the centre")
    curves = numpy.array([[740e6, 972e6, 1153e6]])
    above, below = vco_figures.band_reaches(REACH_VOLTAGES, curves, 1)
    assert above[0] == pytest.approx(181 / 972, rel=1e-9)
    assert below[0] == pytest.approx(232 / 972, rel=1e-9)
    assert above[0] == pytest.approx(0.18621, abs=1e-5)
    assert below[0] == pytest.approx(0.23868, abs=1e-5)


def test_reach_keeps_above_and_below_apart():
    print("a band bent towards its top reaches less above than below, and the two do not swap")
    curves = numpy.array([[700e6, 1000e6, 1100e6], [500e6, 1000e6, 1400e6]])
    above, below = vco_figures.band_reaches(REACH_VOLTAGES, curves, 1)
    assert above == pytest.approx([0.1, 0.4], rel=1e-9)
    assert below == pytest.approx([0.3, 0.5], rel=1e-9)


def test_least_reach_in_either_order():
    print("least reach of unequal bands in either order, over the chosen bands alone")
    assert vco_figures.least_reach([0.21, 0.18, 0.25], [0, 1, 2]) == (pytest.approx(0.18), 1)
    assert vco_figures.least_reach([0.18, 0.21, 0.25], [0, 1, 2]) == (pytest.approx(0.18), 0)
    assert vco_figures.least_reach([0.25, 0.21, 0.18], [2, 1, 0]) == (pytest.approx(0.18), 2)
    assert vco_figures.least_reach([0.10, 0.21, 0.25], [1, 2]) == (pytest.approx(0.21), 1)


def test_window_bands_of_known_centres():
    print("1090 and 700 MHz hold some N = 14 to 28, 1500 and 300 MHz none")
    centres = [1500e6, 1090e6, 700e6, 300e6]
    assert vco_figures.window_bands(centres, range(14, 29), 40e6) == [1, 2]
    assert vco_figures.window_bands(centres[::-1], range(14, 29), 40e6) == [1, 2]


def test_window_band_taken_on_either_rounding():
    print("1065.9 MHz at N = 28 fails on a count of 30 and passes on 31, so the band is used")
    assert vco_figures.window_bands([1065.9e6], [28], 40e6) == [0]
    assert vco_figures.window_bands([1500e6], [28], 40e6) == []


def test_reach_with_missing_or_garbled_input_fails():
    print("missing and garbled reach input")
    good = numpy.array([[740e6, 972e6, 1153e6]])
    with pytest.raises(ValueError):
        vco_figures.band_reaches(REACH_VOLTAGES, good[:, ::-1], 1)
    with pytest.raises(ValueError):
        vco_figures.band_reaches(REACH_VOLTAGES, numpy.array([[740e6, numpy.nan, 1153e6]]), 1)
    with pytest.raises(ValueError):
        vco_figures.band_reaches(REACH_VOLTAGES, good, 0)
    with pytest.raises(ValueError):
        vco_figures.band_reaches(REACH_VOLTAGES, good, 2)
    with pytest.raises(ValueError):
        vco_figures.band_reaches(REACH_VOLTAGES[:2], good, 1)
    with pytest.raises(ValueError):
        vco_figures.least_reach([0.2, 0.19], [])
    with pytest.raises(ValueError):
        vco_figures.least_reach([0.2, numpy.nan], [0, 1])
    with pytest.raises(ValueError):
        vco_figures.least_reach([0.2, 0.19], [0, 2])
    with pytest.raises(ValueError):
        vco_figures.window_bands([1000e6, numpy.nan], [20], 40e6)
    with pytest.raises(ValueError):
        vco_figures.window_bands([], [20], 40e6)
    with pytest.raises(ValueError):
        vco_figures.window_bands([1000e6], [], 40e6)
