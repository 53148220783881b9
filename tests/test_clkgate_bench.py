"""Clock gate bench measurement tests"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import clkgate  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
EDGE = 20e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")


def wave(edges, stop, start_level=0, points=40001):
    """Waveform with linear edges of 20 ps, each (time, level) crossing mid-swing at its time."""
    time = numpy.linspace(0, stop, points)
    signal = numpy.full_like(time, start_level * VDD)
    level = start_level
    for moment, target in edges:
        ramp = numpy.clip((time - (moment - 0.5 * EDGE)) / EDGE, 0, 1)
        after = time >= moment - 0.5 * EDGE
        signal[after] = VDD * (level + (target - level) * ramp[after])
        level = target
    return time, signal


def clock(high_share, cycles, first=1e-9, start_level=0):
    """Edges of a clock of PERIOD with the given high share, rising first unless it starts high."""
    edges = []
    for cycle in range(cycles):
        begin = first + cycle * PERIOD
        if start_level:
            edges += [(begin, 0), (begin + (1 - high_share) * PERIOD, 1)]
        else:
            edges += [(begin, 1), (begin + high_share * PERIOD, 0)]
    return edges


def runt(moment, peak, width=100e-12, stop=12e-9, base=None):
    """Half-period clock with one bump to peak times VDD at moment."""
    time, signal = wave(clock(0.5, 4), stop)
    bump = (time > moment) & (time < moment + width)
    signal[bump] = numpy.maximum(signal[bump], peak * VDD)
    return time, signal


# Shortest pulse

def test_square_clock_gives_half_a_period():
    time, signal = wave(clock(0.5, 8), 10e-9)
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD) == pytest.approx(0.5, abs=0.005)


def test_short_high_pulse_is_found():
    time, signal = wave(clock(0.3, 8), 10e-9)
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD) == pytest.approx(0.3, abs=0.005)


def test_short_low_pulse_is_found():
    time, signal = wave(clock(0.7, 8), 10e-9)
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD) == pytest.approx(0.3, abs=0.005)


def test_clock_that_starts_high_gives_the_same():
    time, signal = wave(clock(0.3, 8, start_level=1), 10e-9, start_level=1)
    edges, _ = clkgate.transitions(time, signal, VDD)
    assert edges[0][1] == -1
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD) == pytest.approx(0.3, abs=0.005)


def test_edges_alternate_and_sit_at_mid_swing():
    time, signal = wave(clock(0.5, 3), 5e-9)
    edges, runts = clkgate.transitions(time, signal, VDD)
    assert [sense for _, sense in edges] == [1, -1, 1, -1, 1, -1]
    assert [moment for moment, _ in edges][:2] == pytest.approx([1e-9, 1.5e-9], abs=1e-12)
    assert runts == []


def test_one_short_pulse_among_long_ones():
    edges = clock(0.5, 3) + [(4.0e-9, 1), (4.2e-9, 0)] + clock(0.5, 3, first=5e-9)
    time, signal = wave(edges, 9e-9)
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD) == pytest.approx(0.2, abs=0.005)


def test_pulse_scales_with_the_period():
    time, signal = wave(clock(0.5, 8), 10e-9)
    assert clkgate.shortest_pulse(time, signal, VDD, 2 * PERIOD) == pytest.approx(0.25, abs=0.005)


def test_runt_counts_as_zero():
    time, signal = runt(6.2e-9, 0.4)
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD) == 0.0


def test_low_runt_counts_as_zero():
    time, signal = wave(clock(0.5, 4), 12e-9)
    dip = (time > 1.2e-9) & (time < 1.3e-9)
    signal[dip] = 0.6 * VDD
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD) == 0.0


def test_excluded_window_drops_a_cut_pulse():
    edges = clock(0.5, 3) + [(4.0e-9, 1), (4.1e-9, 0)] + clock(0.5, 3, first=5e-9)
    time, signal = wave(edges, 9e-9)
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD, [(4.05e-9, 4.2e-9)]) == pytest.approx(0.5, abs=0.005)


def test_pulse_that_starts_in_an_excluded_window_is_dropped():
    edges = clock(0.5, 3) + [(4.0e-9, 1), (4.3e-9, 0)] + clock(0.5, 3, first=5e-9)
    time, signal = wave(edges, 9e-9)
    window = [(3.9e-9, 4.1e-9)]
    assert clkgate.shortest_pulse(time, signal, VDD, PERIOD, window) == pytest.approx(0.5, abs=0.005)
    assert min(clkgate.cut_pulses(time, signal, VDD, PERIOD, window)) == pytest.approx(0.3, abs=0.005)


# Gated pulses

def test_no_pulse_in_a_quiet_window():
    time, signal = wave(clock(0.5, 3) + clock(0.5, 3, first=8e-9), 12e-9)
    assert clkgate.gated_pulses(time, signal, VDD, PERIOD, [(4e-9, 8e-9 - 0.3e-9)]) == 0


def test_pulse_inside_a_window_counts():
    edges = clock(0.5, 3) + [(5.0e-9, 1), (5.5e-9, 0)] + clock(0.5, 3, first=8e-9)
    time, signal = wave(edges, 12e-9)
    assert clkgate.gated_pulses(time, signal, VDD, PERIOD, [(4e-9, 7.7e-9)]) == 1


def test_runt_inside_a_window_counts():
    time, signal = wave(clock(0.5, 2), 12e-9)
    bump = (time > 6e-9) & (time < 6.1e-9)
    signal[bump] = 0.3 * VDD
    assert clkgate.gated_pulses(time, signal, VDD, PERIOD, [(4e-9, 10e-9)]) == 1


def test_clock_frozen_high_counts():
    time, signal = wave(clock(0.5, 3) + [(4.0e-9, 1)], 12e-9)
    assert clkgate.gated_pulses(time, signal, VDD, PERIOD, [(4.2e-9, 10e-9)]) == 1


def test_last_pulse_in_flight_does_not_count():
    time, signal = wave(clock(0.5, 3), 12e-9)
    assert clkgate.gated_pulses(time, signal, VDD, PERIOD, [(3.2e-9, 10e-9)]) == 0


def test_high_at_the_start_of_the_record_counts():
    time, signal = wave([(2e-9, 0)], 6e-9, start_level=1)
    assert clkgate.gated_pulses(time, signal, VDD, PERIOD, [(0, 5e-9)]) == 1


# Missing pulses and phases

def test_running_clock_misses_nothing():
    time, signal = wave(clock(0.5, 10), 12e-9)
    assert clkgate.missing_pulses(time, signal, VDD, PERIOD, [(2.5e-9, 9.5e-9)]) == 0


def test_stopped_clock_misses_its_periods():
    time, signal = wave(clock(0.5, 3), 12e-9)
    assert clkgate.missing_pulses(time, signal, VDD, PERIOD, [(5e-9, 11e-9)]) == 5


def test_phase_after_the_latest_ring_edge():
    ring = numpy.arange(10) * PERIOD
    assert clkgate.phases([3.25e-9, 7.9e-9], ring, PERIOD) == pytest.approx([0.25, 0.9])


def test_schedule_spreads_enable_over_a_period():
    plan = clkgate.schedule(PERIOD)
    begin = plan["toggles"][0]
    fall_phases = ((numpy.array(plan["falls"]) - begin) / PERIOD) % 1.0
    rise_phases = ((numpy.array(plan["rises"]) - begin) / PERIOD) % 1.0
    assert sorted(numpy.round(fall_phases * clkgate.PHASES).astype(int) % clkgate.PHASES) == list(range(20))
    assert numpy.unique(numpy.floor(rise_phases * clkgate.PHASES)).size == 20
    assert all(fall < rise for fall, rise in zip(plan["falls"], plan["rises"]))


# Band search

# Band centres at vdd / 2 (MHz) that the exhaustive search measured at tt, ss and ff
CORNER_CENTRES = {
    "tt": [1321, 1168, 1067, 961, 884, 809, 758, 701],
    "ss": [1064, 947, 837, 759, 683, 629, 576, 537],
    "ff": [1738, 1520, 1438, 1281, 1203, 1089, 1046, 958],
}


def search(centres):
    """Bands that the search measures, and its choice, on a table of centres in MHz."""
    measured = {}
    band = clkgate.next_band(measured)
    while band is not None:
        assert band not in measured
        measured[band] = centres[band] * 1e6
        band = clkgate.next_band(measured)
    return sorted(measured), clkgate.nearest_band(measured)


@pytest.mark.parametrize("corner, choice", [("tt", 1), ("ss", 0), ("ff", 5)])
def test_search_matches_the_exhaustive_choice(corner, choice):
    centres = CORNER_CENTRES[corner]
    measured, band = search(centres)
    assert band == choice
    assert band == clkgate.nearest_band({index: value * 1e6 for index, value in enumerate(centres)})
    assert len(measured) <= 3


@pytest.mark.parametrize("scale", [0.5, 0.7, 0.85, 0.95, 1.0, 1.05, 1.2, 1.5, 2.0])
def test_search_agrees_across_shifted_corners(scale):
    centres = [value * scale for value in CORNER_CENTRES["tt"]]
    measured, band = search(centres)
    assert band == clkgate.nearest_band({index: value * 1e6 for index, value in enumerate(centres)})
    assert len(measured) <= 4


def test_nearest_band_in_either_order():
    assert clkgate.nearest_band({1: 1.17e9, 2: 1.06e9}) == 1
    assert clkgate.nearest_band({2: 1.06e9, 1: 1.17e9}) == 1
    assert clkgate.nearest_band({1: 1.19e9, 2: 1.08e9}) == 2


def test_centres_out_of_order_send_the_search_through_every_band():
    centres = [1321, 1168, 900, 961, 884, 809, 758, 701]
    measured, band = search(centres)
    assert measured == list(range(8))
    assert band == 1


def test_no_centre_fails():
    with pytest.raises(ValueError):
        clkgate.nearest_band({})


# Garbled input

def test_missing_value_fails():
    time, signal = wave(clock(0.5, 4), 6e-9)
    signal[100] = numpy.nan
    with pytest.raises(ValueError):
        clkgate.shortest_pulse(time, signal, VDD, PERIOD)


def test_vectors_of_two_lengths_fail():
    time, signal = wave(clock(0.5, 4), 6e-9)
    with pytest.raises(ValueError):
        clkgate.gated_pulses(time[:-1], signal, VDD, PERIOD, [(0, 1e-9)])


def test_time_running_backwards_fails():
    time, signal = wave(clock(0.5, 4), 6e-9)
    with pytest.raises(ValueError):
        clkgate.shortest_pulse(time[::-1], signal, VDD, PERIOD)


def test_signal_stuck_at_mid_swing_fails():
    time = numpy.linspace(0, 5e-9, 501)
    with pytest.raises(ValueError):
        clkgate.shortest_pulse(time, numpy.full_like(time, 0.5 * VDD), VDD, PERIOD)


def test_no_whole_pulse_fails():
    time, signal = wave([(2e-9, 1)], 5e-9)
    with pytest.raises(ValueError):
        clkgate.shortest_pulse(time, signal, VDD, PERIOD)


def test_zero_period_fails():
    time, signal = wave(clock(0.5, 4), 6e-9)
    with pytest.raises(ValueError):
        clkgate.shortest_pulse(time, signal, VDD, 0.0)


def test_table_without_clock_fails():
    waves = clkgate.measure.load_table(os.path.join(CASES, "clkgate_no_clock.txt"))
    with pytest.raises(ValueError, match="v\\(clk_out\\)"):
        clkgate.judge(waves, VDD, clkgate.schedule(PERIOD))


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        clkgate.measure.load_table(os.path.join(CASES, "clkgate_garbled.txt"))
