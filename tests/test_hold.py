"""Band and code held over temperature"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import behavioural, hold, loop as linear_loop, parameters

# Filter values near the lpf cell's at tt
FILTER = {"r1": 7.66e3, "c1": 49e-12, "c2": 0.92e-12, "r3": 8.38e3, "c3": 0.39e-12}


def counted_centres(counts, ratio, spread=1.0985):
    """Centres of all 16 bands, falling with the code, with the given counts at ratio for some bands."""
    centres = {}
    anchor = min(counts)
    for band in range(hold.BANDS):
        count = counts.get(band, counts[anchor] * spread ** (anchor - band))
        centres[band] = count * ratio * parameters.REFERENCE_HZ / hold.COUNT_CYCLES
    return centres


def linear_fits(vdd=1.8, scale=1.0):
    """Nominal fits with the filter, every band measured, and the curves scaled by scale."""
    fits = behavioural.nominal_fits(vdd)
    fits["curves"] = {band: (voltages, scale * frequencies) for band, (voltages, frequencies) in fits["curves"].items()}
    fits["filter"] = dict(FILTER)
    fits["measured_bands"] = list(range(hold.BANDS))
    return fits


# Temperatures and headers

def test_calibration_temperature_takes_the_far_end():
    print("-40 C calibrates at 125 C, 125 C at -40 C, 27 C at neither")
    assert hold.calibration_temperature(-40) == 125
    assert hold.calibration_temperature(125) == -40
    assert hold.calibration_temperature(27) is None


def test_header_at_moves_only_the_temperature(tmp_path):
    print("the copied header keeps its lines and takes the new .temp")
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.include models.spice\n.temp -40\n.param vdd=1.89\n")
    moved = hold.header_at(str(header), str(tmp_path / "moved.spice"), 125)
    assert open(moved).read() == "* ff\n.include models.spice\n.temp 125\n.param vdd=1.89\n"


def test_header_at_refuses_a_header_without_one_temperature(tmp_path):
    print("no .temp line, or two, fails")
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.param vdd=1.89\n")
    with pytest.raises(ValueError):
        hold.header_at(str(header), str(tmp_path / "moved.spice"), 125)
    header.write_text(".temp 27\n.temp -40\n")
    with pytest.raises(ValueError):
        hold.header_at(str(header), str(tmp_path / "moved.spice"), 125)


# Window and code

def test_window_holds_14_to_17_for_m_527():
    print("M = 527 admits N = 14 to 17, as 0.85 M <= 32 N <= 1.06 M")
    assert [ratio for ratio in range(14, 29) if hold.in_window(527, ratio)] == [14, 15, 16, 17]


def test_window_edges_are_the_integer_test():
    print("17 M = 20 (32 N) lies inside, and 100 (32 N) <= 106 M holds from M = 755 at N = 25")
    assert hold.in_window(640, 17) and not hold.in_window(641, 17)
    assert hold.in_window(755, 25) and not hold.in_window(754, 25)


def test_walker_code_rounds_704_n_over_m():
    print("N = 14 and M = 527 give code 19, and the code rounds 704 N / M")
    assert hold.walker_code(14, 527) == 19
    assert hold.walker_code(17, 544) == 22
    for ratio in range(14, 29):
        for count_centre in range(400, 1000, 7):
            exact = 704 * ratio / count_centre
            if exact < 31 and abs(exact - math.floor(exact) - 0.5) > 1e-9:
                assert hold.walker_code(ratio, count_centre) == round(exact)


def test_walker_code_saturates_and_refuses_a_zero_count():
    print("a code beyond five bits is 31, a zero count fails")
    assert hold.walker_code(28, 527) == 31
    with pytest.raises(ValueError):
        hold.walker_code(14, 0)


# Band search

def test_search_with_whole_counts_ends_on_the_nearest_window():
    print("whole counts read one way, and the search ends on the nearest centre whose window holds N")
    counts = {band: 60 - 3 * band for band in range(16)}
    centres = {band: count * 20 * parameters.REFERENCE_HZ / 32 for band, count in counts.items()}
    outcomes = hold.search_outcomes(centres, 20)
    expected = behavioural.nearest_band(centres, 20)
    assert outcomes == {(expected, counts[expected] * 20)}


def test_search_over_roundings_gives_every_outcome():
    print("counts 33.97, 31.18 and 30.55 of bands 10, 11 and 12 at N = 17 end on four bands and counts")
    centres = counted_centres({10: 33.97, 11: 31.18, 12: 30.55}, 17)
    assert hold.search_outcomes(centres, 17) == {(11, 544), (11, 527), (12, 527), (10, 561)}


def test_search_without_a_window_gives_none():
    print("a bank far above N fails its search")
    centres = {band: 5e9 / (1 + 0.01 * band) for band in range(16)}
    assert hold.search_outcomes(centres, 14) == {None}


def test_search_refuses_missing_or_garbled_centres():
    print("a missing band or a centre that is not a frequency fails")
    centres = counted_centres({10: 34.0}, 17)
    with pytest.raises(ValueError):
        hold.search_outcomes({band: centres[band] for band in range(15)}, 17)
    with pytest.raises(ValueError):
        hold.search_outcomes({**centres, 3: math.nan}, 17)


def test_held_windows_collect_the_admitted_ratios():
    print("each held band and count keeps the ratios of its window")
    centres = counted_centres({10: 33.97, 11: 31.18, 12: 30.55}, 17)
    held, failed = hold.held_windows(centres, ratios=[17])
    assert held[(11, 527)] == [14, 15, 16, 17]
    assert held[(10, 561)] == [15, 16, 17, 18]
    assert failed == []


# Loop judged with the held code

def test_held_rows_use_the_walker_code_and_the_curve_at_lock():
    print("N = 14 held at M = 527 runs at code 19, 38 uA, with the curve's own slope")
    fits = linear_fits()
    rows, unreachable = hold.held_rows(fits, {(11, 527): [14]})
    assert unreachable == []
    row, = rows
    assert row["code"] == 19
    assert row["icp"] == pytest.approx(19 * parameters.PUMP_UNIT_A, rel=1e-12, abs=0)
    centre = behavioural.band_centre(fits, 11)
    assert row["kvco"] == pytest.approx(parameters.LOOP_KVCO_PER_HZ * centre, rel=1e-9, abs=0)
    unity, margin = linear_loop.crossover(row["icp"], FILTER, row["kvco"], 14)
    assert row["unity_hz"] == pytest.approx(unity, rel=1e-12, abs=0)
    assert row["margin_deg"] == pytest.approx(margin, rel=1e-12, abs=0)


def test_held_rows_rise_with_a_ring_that_speeds_up():
    print("curves 14 % faster than at calibration raise the crossover by about that much")
    held = {(11, 527): [14, 15]}
    slow, _ = hold.held_rows(linear_fits(), held)
    fast, _ = hold.held_rows(linear_fits(scale=1.14), held)
    for before, after in zip(slow, fast):
        assert 1.08 < after["unity_hz"] / before["unity_hz"] < 1.16


def test_held_rows_flag_a_ratio_beyond_the_control_range():
    print("a band run at twice its speed cannot reach N = 14")
    rows, unreachable = hold.held_rows(linear_fits(scale=2.0), {(11, 527): [14]})
    assert rows == [] and unreachable == [(14, 11, 527)]


def test_held_rows_refuse_a_band_without_a_curve():
    print("a held band missing from the fits fails")
    fits = linear_fits()
    del fits["curves"][11]
    with pytest.raises(ValueError):
        hold.held_rows(fits, {(11, 527): [14]})


def test_extremes_pick_the_worst_in_both_orders():
    print("lowest and highest crossover and least margin, whatever the order")
    rows = [{"unity_hz": 1.2e6, "margin_deg": 60.0}, {"unity_hz": 3.1e6, "margin_deg": 52.0},
            {"unity_hz": 2.0e6, "margin_deg": 55.0}]
    for order in (rows, rows[::-1]):
        low, high, margin = hold.extremes(order)
        assert low["unity_hz"] == 1.2e6 and high["unity_hz"] == 3.1e6 and margin["margin_deg"] == 52.0
    with pytest.raises(ValueError):
        hold.extremes([])
