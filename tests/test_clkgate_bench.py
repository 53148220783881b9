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

# First toggle of a paused run
BEGIN = 220.4e-9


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


# Toggle placement from the paused run

def ring_before_pause(period, points=60001):
    """Ring clock of the given period from 100 ns to 5 ns past the pause, sampled to 230 ns."""
    pause = clkgate.pause_time()
    first = 100e-9
    cycles = int((pause + 5e-9 - first) / period)
    edges = []
    for cycle in range(cycles):
        begin = first + cycle * period
        edges += [(begin, 1), (begin + 0.5 * period, 0)]
    return wave(edges, 230e-9, points=points)


def test_period_before_the_pause_of_a_known_ring():
    time, signal = ring_before_pause(0.893e-9)
    rises = clkgate.rises_before(time, signal, VDD, clkgate.pause_time())
    assert numpy.median(numpy.diff(rises)) == pytest.approx(0.893e-9, rel=1e-3, abs=0)
    assert rises[-1] <= clkgate.pause_time() < rises[-1] + 0.893e-9


def test_period_before_the_pause_reads_only_its_window():
    # Put a slower ring before the window, which must not count
    time, signal = ring_before_pause(0.893e-9)
    early = time < clkgate.pause_time() - clkgate.PERIOD_WINDOW_S - 5e-9
    slow_time, slow_signal = wave(clock(0.5, 40, first=10e-9), 230e-9, points=time.size)
    signal[early] = numpy.interp(time[early], slow_time, slow_signal)
    rises = clkgate.rises_before(time, signal, VDD, clkgate.pause_time())
    assert rises[0] >= clkgate.pause_time() - clkgate.PERIOD_WINDOW_S
    assert numpy.median(numpy.diff(rises)) == pytest.approx(0.893e-9, rel=1e-3, abs=0)


def test_period_before_the_pause_fails_without_a_ring():
    time = numpy.linspace(0, 230e-9, 2301)
    with pytest.raises(ValueError, match="edges"):
        clkgate.rises_before(time, numpy.zeros_like(time), VDD, clkgate.pause_time())


def test_period_before_the_pause_fails_on_a_run_that_ends_early():
    time, signal = ring_before_pause(0.893e-9)
    keep = time < clkgate.pause_time() - 1e-9
    with pytest.raises(ValueError, match="before the pause"):
        clkgate.rises_before(time[keep], signal[keep], VDD, clkgate.pause_time())


def test_period_before_the_pause_fails_on_garbled_input():
    time, signal = ring_before_pause(0.893e-9)
    signal[5000] = numpy.nan
    with pytest.raises(ValueError):
        clkgate.rises_before(time, signal, VDD, clkgate.pause_time())
    with pytest.raises(ValueError):
        clkgate.rises_before(time[::-1], signal, VDD, clkgate.pause_time())


def test_toggle_script_sets_the_schedule_of_its_period():
    period = 0.893e-9
    text = clkgate.toggle_script(period, BEGIN, VDD, clkgate.stop_bound())
    lines = text.splitlines()
    assert lines[0] == "*ng_script"
    assert lines[-1] == "resume"
    plan = clkgate.schedule(period, BEGIN)
    assert clkgate.script_schedule(text)["period"] == pytest.approx(period, rel=1e-8, abs=0)
    assert clkgate.script_schedule(text)["falls"] == pytest.approx(plan["falls"], rel=1e-8, abs=0)
    link = clkgate.link_time()
    assert f"alter @venable[pwl] = [ {clkgate.pwl(plan['enable'], VDD, link)} ]" in lines
    assert f"alter @ven[pwl] = [ {clkgate.pwl(plan['en'], VDD, link)} ]" in lines
    assert lines.index("delete all") < lines.index(f"stop when time gt {plan['stop']:.6e}") < lines.index("resume")


def test_toggle_script_of_a_longer_period_ends_later():
    short = clkgate.schedule(0.85e-9, BEGIN)
    long = clkgate.schedule(0.95e-9, BEGIN)
    assert long["stop"] > short["stop"]
    assert f"{long['stop']:.6e}" in clkgate.toggle_script(0.95e-9, BEGIN, VDD, clkgate.stop_bound())


def test_link_corner_holds_the_level_in_both_versions():
    link = clkgate.link_time()
    plan = clkgate.schedule(0.893e-9, BEGIN)
    before = clkgate.pwl([(0.0, 1)], VDD, link).split()
    after = clkgate.pwl(plan["enable"], VDD, link).split()
    assert before == ["0", "1.8000", f"{link:.6e}", "1.8000"]
    assert after[:4] == before
    assert float(after[4]) > link
    assert clkgate.pwl(plan["enable"], VDD).split() == after[:2] + after[4:]
    en_before = clkgate.pwl([(0.0, 0), (clkgate.START_S, 1)], VDD, link).split()
    en_after = clkgate.pwl(plan["en"], VDD, link).split()
    assert en_after[:len(en_before)] == en_before


def test_link_corner_inside_an_edge_fails():
    with pytest.raises(ValueError, match="inside an edge"):
        clkgate.pwl([(0.0, 1), (10e-9, 0)], VDD, 10e-9 + 5e-12)


# Pause and resume in ngspice

PAUSE_S = 1.5e-9
LINK_S = 1.7e-9
LATER = [(0.0, 1), (2e-9, 0), (3e-9, 1), (4.5e-9, 0)]


def rc_deck(tmp_path, name, first, later=None, link=None):
    """RC load on a PWL source, altered at a pause to its later events where these are given."""
    table = tmp_path / f"{name}.txt"
    script = tmp_path / f"{name}.ngs"
    lines = [f"* {name}", f"venable src 0 pwl({clkgate.pwl(first, VDD, link)})", "r1 src out 1k", "c1 out 0 100f",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "save v(out)"]
    if later is None:
        lines += ["tran 1e-12 6e-09 0 2e-11"]
    else:
        lines += [f"stop when time gt {PAUSE_S:g}", "tran 1e-12 8e-09 0 2e-11", f"source {script}"]
        script.write_text("\n".join(["*ng_script", f"alter @venable[pwl] = [ {clkgate.pwl(later, VDD, link)} ]",
                                     "delete all", "stop when time gt 6e-09", "resume"]) + "\n")
    lines += [f"wrdata {table} v(out)", ".endc", ".end"]
    deck = tmp_path / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    clkgate.spice.run(str(deck), pauses=0 if later is None else 2)
    return clkgate.measure.load_table(str(table))


def corners_hit(time):
    """How many corners of the later events' edges are time points of a run."""
    edge = clkgate.parameters.EDGE_S
    corners = [moment + sign * 0.5 * edge for moment, _ in LATER[1:] for sign in (-1, 1)]
    return sum(bool(numpy.any(numpy.isclose(time, corner, rtol=0, atol=1e-16))) for corner in corners)


def test_paused_source_keeps_its_breakpoints_and_edges(tmp_path):
    print("ngspice: an RC load whose source is altered at a pause follows the unpaused run")
    whole = rc_deck(tmp_path, "whole", LATER, link=LINK_S)
    paused = rc_deck(tmp_path, "paused", LATER[:1], LATER, link=LINK_S)
    assert corners_hit(whole["time"]) == corners_hit(paused["time"]) == 6
    for edge in ("rise", "fall"):
        expected = clkgate.measure.crossings(whole["time"], whole["v(out)"], 0.5 * VDD, edge)
        found = clkgate.measure.crossings(paused["time"], paused["v(out)"], 0.5 * VDD, edge)
        assert found.size == expected.size > 0
        assert numpy.max(numpy.abs(found - expected)) < 0.1e-12
    assert paused["time"][-1] >= 6e-9


def test_paused_source_without_the_link_loses_its_breakpoints(tmp_path):
    print("ngspice: without a corner after the pause, the altered source's edges get no breakpoints")
    paused = rc_deck(tmp_path, "unlinked", LATER[:1], LATER)
    assert corners_hit(paused["time"]) < 6


def test_toggles_lie_after_the_pause():
    plan = clkgate.schedule(0.893e-9, BEGIN)
    assert clkgate.pause_time() < clkgate.link_time() < plan["falls"][0] - 0.5 * clkgate.parameters.EDGE_S
    assert clkgate.pause_time() - clkgate.PERIOD_WINDOW_S > clkgate.START_S


def test_toggle_script_fails_past_the_stop_bound():
    slow = 1.3 / clkgate.TARGET_HZ
    with pytest.raises(ValueError, match="stop time"):
        clkgate.toggle_script(slow, BEGIN, VDD, clkgate.stop_bound())
    with pytest.raises(ValueError):
        clkgate.toggle_script(0.0, BEGIN, VDD, clkgate.stop_bound())


def test_script_without_a_period_or_first_toggle_fails():
    period = f"* {clkgate.PERIOD_NOTE} 8.93e-10"
    begin = f"* {clkgate.BEGIN_NOTE} 2.2e-07"
    toggles = clkgate.script_schedule("\n".join(["*ng_script", period, begin]))["toggles"]
    assert toggles[0] == pytest.approx(2.2e-7, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match=clkgate.PERIOD_NOTE):
        clkgate.script_schedule("\n".join(["*ng_script", begin, "resume"]))
    with pytest.raises(ValueError, match=clkgate.BEGIN_NOTE):
        clkgate.script_schedule("\n".join(["*ng_script", period, "resume"]))
    with pytest.raises(ValueError):
        clkgate.script_schedule(f"*ng_script\n* {clkgate.PERIOD_NOTE} nonsense\n{begin}\n")
    with pytest.raises(ValueError):
        clkgate.script_schedule(f"*ng_script\n* {clkgate.PERIOD_NOTE} -8.93e-10\n{begin}\n")


def test_first_toggle_lies_half_a_bin_after_a_ring_rise():
    period = 0.9e-9
    earliest = clkgate.START_S + clkgate.SETTLE_S
    for last in (earliest - 1.9e-9, earliest - 0.9e-9 + 1e-12, earliest - 0.5e-9, earliest - 0.01e-9):
        begin = clkgate.first_toggle(last, period)
        phase = ((begin - last) / period) % 1.0
        assert phase == pytest.approx(0.5 / clkgate.PHASES, abs=1e-9)
        assert earliest <= begin < earliest + period


def test_first_toggle_spreads_the_falls_over_the_middles_of_the_bins():
    period = 0.9e-9
    last = 219.3e-9
    plan = clkgate.schedule(period, clkgate.first_toggle(last, period))
    phases = ((numpy.array(plan["falls"]) - last) / period) % 1.0 * clkgate.PHASES
    assert sorted(numpy.floor(phases).astype(int)) == list(range(clkgate.PHASES))
    assert numpy.allclose(phases % 1.0, 0.5, atol=1e-6)


def test_first_toggle_rejects_bad_input():
    with pytest.raises(ValueError):
        clkgate.first_toggle(219e-9, 0.0)
    with pytest.raises(ValueError):
        clkgate.first_toggle(230e-9, 0.9e-9)


def test_place_toggles_writes_the_script(tmp_path):
    time, signal = ring_before_pause(0.893e-9)
    table = tmp_path / "start.txt"
    numpy.savetxt(table, numpy.column_stack([time, signal]), header="time v(out_p)", comments="")
    script = tmp_path / "toggles.ngs"
    assert clkgate.place_toggles_command([str(table), "1.8", f"{clkgate.stop_bound():.6e}", str(script)]) == 0
    plan = clkgate.script_schedule(script.read_text())
    assert plan["period"] == pytest.approx(0.893e-9, rel=1e-3, abs=0)
    assert plan["toggles"][0] >= clkgate.START_S + clkgate.SETTLE_S


def test_place_toggles_reports_a_garbled_table(tmp_path, capsys):
    script = tmp_path / "toggles.ngs"
    table = os.path.join(CASES, "clkgate_garbled.txt")
    assert clkgate.place_toggles_command([table, "1.8", f"{clkgate.stop_bound():.6e}", str(script)]) == 1
    assert capsys.readouterr().out.startswith("error: ")
    assert not script.exists()


def test_place_toggles_reports_a_short_table_and_missing_arguments(tmp_path, capsys):
    script = tmp_path / "toggles.ngs"
    table = os.path.join(CASES, "clkgate_no_clock.txt")
    assert clkgate.place_toggles_command([table, "1.8", "1e-6", str(script)]) == 1
    assert "error: " in capsys.readouterr().out
    assert clkgate.place_toggles_command([table]) == 1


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
