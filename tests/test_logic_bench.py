"""Logic bench measurement tests"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))
import logic  # noqa: E402
from model import assist, behavioural  # noqa: E402

VDD = 1.8
EDGE = 20e-12
STOP = 20e-6
POINTS = 20001
TIME = numpy.linspace(0, STOP, POINTS)
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def level(changes, start=0, time=TIME):
    """Logic probe from a start level and (time, level) changes, with linear 20 ps edges."""
    signal = numpy.full_like(time, start * VDD)
    current = start
    for moment, target in changes:
        ramp = numpy.clip((time - (moment - 0.5 * EDGE)) / EDGE, 0, 1)
        after = time >= moment - 0.5 * EDGE
        signal[after] = VDD * (current + (target - current) * ramp[after])
        current = target
    return signal


def word(changes, width, start=0):
    """Probes of a word, MSB first, from (time, value) changes."""
    bits = []
    for bit in reversed(range(width)):
        moves = [(moment, (value >> bit) & 1) for moment, value in changes]
        bits.append(level(moves, (start >> bit) & 1))
    return bits


def pulses(moments, width=1e-9):
    """Load probe with one pulse at each moment."""
    changes = []
    for moment in moments:
        changes += [(moment, 1), (moment + width, 0)]
    return level(changes)


def trace(**signals):
    """Trace of a deck whose probes are all low except those given."""
    waves = {"time": TIME}
    for name in behavioural.LOGIC_OUTPUTS:
        waves[f"v({name})"] = signals.get(name, numpy.zeros_like(TIME))
    for name in ("load", "vtune", "fb", "near"):
        waves[f"v(x{logic.LOOP_NAME}.{name})"] = signals.get(name, numpy.zeros_like(TIME))
    for prefix, width in (("n", 5), ("band", 4), ("icp", 5)):
        if prefix in signals:
            for index, bit in enumerate(reversed(range(width))):
                waves[f"v({prefix}{bit})"] = signals[prefix][index]
    return logic.Trace(waves, VDD)


# Levels, edges and words

def test_edges_sit_at_mid_swing():
    print("edges of a pulse at 2 and 5 us", file=sys.stderr)
    signal = level([(2e-6, 1), (5e-6, 0)])
    assert logic.edges(TIME, signal, VDD, "rise") == pytest.approx([2e-6], abs=1e-12)
    assert logic.edges(TIME, signal, VDD, "fall") == pytest.approx([5e-6], abs=1e-12)


def test_first_edge_keeps_to_its_span():
    signal = level([(2e-6, 1), (3e-6, 0), (6e-6, 1)])
    assert logic.first_edge(TIME, signal, VDD, "rise", 2.5e-6) == pytest.approx(6e-6, abs=1e-12)
    assert logic.first_edge(TIME, signal, VDD, "rise", 2.5e-6, 5e-6) is None


def test_word_reads_msb_first():
    bits = word([(1e-6, 0b10110)], 5)
    assert logic.word_at(TIME, bits, VDD, 0.5e-6) == 0
    assert logic.word_at(TIME, bits, VDD, 2e-6) == 22
    assert logic.word_at(TIME, list(reversed(bits)), VDD, 2e-6) == 0b01101


def test_moment_outside_the_run_fails():
    with pytest.raises(ValueError):
        logic.level_at(TIME, level([]), VDD, 2 * STOP)


def test_garbled_waveform_fails():
    broken = level([(1e-6, 1)])
    broken[5] = math.nan
    with pytest.raises(ValueError):
        logic.edges(TIME, broken, VDD)
    with pytest.raises(ValueError):
        logic.edges(TIME[:-1], level([]), VDD)


def test_first_level_finds_the_first_sample():
    signal = level([(4e-6, 1)])
    assert logic.first_level(TIME, signal, VDD, 1, 0, STOP) == pytest.approx(4e-6, abs=2 * STOP / POINTS)
    assert logic.first_level(TIME, signal, VDD, 1, 0, 3e-6) is None
    with pytest.raises(ValueError):
        logic.first_level(TIME, signal, VDD, 1, 3 * STOP, 4 * STOP)


# Clock enable against lock

def test_enable_with_lock_passes():
    print("clk_enable that follows lock", file=sys.stderr)
    lock = level([(5e-6, 1), (9e-6, 0)])
    enable = level([(5.00001e-6, 1), (8.99999e-6, 0)])
    assert logic.enabled_without_lock(TIME, enable, lock, VDD, 0, STOP) is None


def test_enable_before_lock_is_found():
    lock = level([(5e-6, 1)])
    enable = level([(4e-6, 1)])
    moment = logic.enabled_without_lock(TIME, enable, lock, VDD, 0, STOP)
    assert moment == pytest.approx(4e-6, abs=2 * STOP / POINTS)


def test_enable_and_lock_swapped_is_found():
    lock = level([(5e-6, 1), (7e-6, 0)])
    enable = level([(5e-6, 1), (8e-6, 0)])
    assert logic.enabled_without_lock(TIME, enable, lock, VDD, 0, STOP) == pytest.approx(7e-6, abs=2 * STOP / POINTS)
    assert logic.enabled_without_lock(TIME, lock, enable, VDD, 0, STOP) is None


# Ratio sequence

def test_walk_down_in_single_steps_passes():
    print("ratio sequences", file=sys.stderr)
    assert logic.ratio_problems([28, 28, 27, 27, 26], 28, 26) == []


def test_walk_up_in_single_steps_passes():
    assert logic.ratio_problems([14, 15, 16, 17], 14, 17) == []


def test_overshoot_past_the_second_target_fails():
    problems = logic.ratio_problems([28, 27, 26, 25, 26], 28, 26)
    assert any("outside 26 to 28" in problem for problem in problems)


def test_torn_word_fails():
    problems = logic.ratio_problems([28, 31, 27, 26], 28, 26)
    assert any("31" in problem for problem in problems)
    assert any("jumped" in problem for problem in problems)


def test_jump_of_two_fails_in_both_directions():
    assert any("jumped 20 to 22" in problem for problem in logic.ratio_problems([20, 22, 23], 20, 23))
    assert any("jumped 23 to 21" in problem for problem in logic.ratio_problems([23, 21, 20], 23, 20))


def test_walk_that_stops_short_fails():
    assert logic.ratio_problems([28, 27], 28, 26) == ["ended at 27, not 26"]


def test_no_load_fails():
    assert logic.ratio_problems([], 28, 26) == ["no load of the counters was seen"]


def test_loaded_words_are_taken_at_each_load():
    bits = word([(3e-6, 27), (6e-6, 26)], 5, start=28)
    load = pulses([2e-6, 4e-6, 7e-6])
    loads, words = logic.loaded_words(TIME, load, bits, VDD, 0, STOP)
    assert loads == pytest.approx([2e-6, 4e-6, 7e-6], abs=1e-12)
    assert words == [28, 27, 26]


def test_nearest_change_to_a_load():
    assert logic.nearest_change([1e-6, 2e-6], [1.5e-6, 2.002e-6]) == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert logic.nearest_change([2.002e-6, 1e-6], [2e-6]) == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert logic.nearest_change([], [1e-6]) == math.inf
    with pytest.raises(ValueError):
        logic.nearest_change([math.nan], [1e-6])


def test_word_changes_collect_every_bit():
    bits = word([(3e-6, 0b00011), (6e-6, 0b00100)], 5)
    changes = logic.word_changes(TIME, bits, VDD, 0, STOP)
    assert changes == pytest.approx([3e-6, 3e-6, 6e-6, 6e-6, 6e-6], abs=1e-12)


# Control range while the clock runs

def test_vtune_inside_passes():
    print("vtune against the control range", file=sys.stderr)
    vtune = numpy.full_like(TIME, 0.9)
    enable = level([(1e-6, 1)])
    assert logic.range_excursion(TIME, vtune, enable, VDD, 0.45, 1.35) == (0.0, None)


def test_vtune_outside_while_gated_passes():
    vtune = numpy.where(TIME < 5e-6, 1.6, 0.9)
    enable = level([(6e-6, 1)])
    assert logic.range_excursion(TIME, vtune, enable, VDD, 0.45, 1.35) == (0.0, None)


def test_worst_excursion_is_found_in_both_orders():
    enable = level([(1e-6, 1)])
    high_first = numpy.where((TIME > 5e-6) & (TIME < 6e-6), 1.45, numpy.where((TIME > 10e-6) & (TIME < 11e-6), 0.3, 0.9))
    low_first = numpy.where((TIME > 5e-6) & (TIME < 6e-6), 0.3, numpy.where((TIME > 10e-6) & (TIME < 11e-6), 1.45, 0.9))
    worst, moment = logic.range_excursion(TIME, high_first, enable, VDD, 0.45, 1.35)
    assert worst == pytest.approx(0.15) and 10e-6 < moment < 11e-6
    worst, moment = logic.range_excursion(TIME, low_first, enable, VDD, 0.45, 1.35)
    assert worst == pytest.approx(0.15) and 5e-6 < moment < 6e-6


def test_empty_range_fails():
    with pytest.raises(ValueError):
        logic.range_excursion(TIME, numpy.zeros_like(TIME), numpy.zeros_like(TIME), VDD, 1.35, 0.45)


# Cases judged on a made-up trace

def cold_start(lock_s, enable_s=None, preset_open_s=8e-6, band=14, ratio=14):
    enable_s = lock_s if enable_s is None else enable_s
    return trace(
        lock=level([(lock_s, 1)]),
        clk_enable=level([(enable_s, 1)]),
        bias_en=level([(0.3e-6, 1)]),
        preset=level([(preset_open_s, 0)], start=1),
        n=word([(0.4e-6, ratio)], 5, start=21),
        band=word([(3e-6, band)], 4, start=8),
    )


def judged(results):
    return {check.name: check.passed for check in results.checks}


def test_cold_start_in_time_passes():
    print("cold start judged on made-up traces", file=sys.stderr)
    fits = behavioural.nominal_fits(VDD)
    band = behavioural.search_band(fits, 14)
    results = logic.Results()
    logic.judge_cold_start(results, "cold", cold_start(9e-6, band=band), fits, 0.2e-6, 14)
    assert results.failures() == 0, results.report("cold")


def test_cold_start_too_late_fails():
    fits = behavioural.nominal_fits(VDD)
    results = logic.Results()
    logic.judge_cold_start(results, "cold", cold_start(12.5e-6, band=behavioural.search_band(fits, 14)),
                           fits, 0.2e-6, 14)
    assert judged(results)["lock time"] is False


def test_cold_start_with_early_clock_fails():
    fits = behavioural.nominal_fits(VDD)
    results = logic.Results()
    logic.judge_cold_start(results, "cold", cold_start(9e-6, enable_s=8.5e-6, band=behavioural.search_band(fits, 14)),
                           fits, 0.2e-6, 14)
    assert judged(results)["clk_enable before lock"] is False
    assert judged(results)["lock time"] is True


def test_cold_start_with_preset_open_in_bias_fails():
    fits = behavioural.nominal_fits(VDD)
    results = logic.Results()
    logic.judge_cold_start(results, "cold", cold_start(9e-6, preset_open_s=1e-6, band=behavioural.search_band(fits, 14)),
                           fits, 0.2e-6, 14)
    assert judged(results)["preset through BIAS"] is False


def test_cold_start_in_a_band_that_misses_the_ratio_fails():
    fits = behavioural.nominal_fits(VDD)
    results = logic.Results()
    logic.judge_cold_start(results, "cold", cold_start(9e-6, band=8), fits, 0.2e-6, 14)
    assert judged(results)["band holds the ratio"] is False
    assert "band 8" in results.report("cold")


def out_of_band(gate_s, band_s):
    return trace(
        lock=level([(1e-6, 1), (gate_s, 0), (15e-6, 1)]),
        clk_enable=level([(1e-6, 1), (gate_s, 0), (15e-6, 1)]),
        band=word([(band_s, 2)], 4, start=12),
        n=word([(band_s, 28)], 5, start=14),
    )


def test_gate_before_band_passes():
    print("out-of-band order judged on made-up traces", file=sys.stderr)
    fits = behavioural.nominal_fits(VDD)
    results = logic.Results()
    logic.judge_out_of_band(results, "out", out_of_band(5e-6, 5.2e-6), fits, 4.9e-6, STOP, 28)
    assert judged(results)["gated before the band moved"] is True


def test_band_before_gate_fails():
    fits = behavioural.nominal_fits(VDD)
    results = logic.Results()
    logic.judge_out_of_band(results, "out", out_of_band(5.2e-6, 5e-6), fits, 4.9e-6, STOP, 28)
    assert judged(results)["gated before the band moved"] is False


def clear_enable(gate_s, bias_s):
    return trace(
        lock=level([(1e-6, 1), (gate_s, 0), (15e-6, 1)]),
        clk_enable=level([(1e-6, 1), (gate_s, 0), (15e-6, 1)]),
        bias_en=level([(0.5e-6, 1), (bias_s, 0), (7e-6, 1)], start=0),
        preset=level([(2e-6, 0), (gate_s, 1), (16e-6, 0)], start=1),
    )


def test_bias_four_cycles_after_the_gate_passes():
    print("clearing EN judged on made-up traces", file=sys.stderr)
    results = logic.Results()
    logic.judge_clear_enable(results, "stop", clear_enable(5e-6, 5.1e-6), 4.9e-6, 6.5e-6, STOP)
    assert results.failures() == 0, results.report("stop")


def test_bias_three_cycles_after_the_gate_fails():
    results = logic.Results()
    logic.judge_clear_enable(results, "stop", clear_enable(5e-6, 5.075e-6), 4.9e-6, 6.5e-6, STOP)
    assert judged(results)["gate before bias"] is False


def test_bias_before_the_gate_fails():
    results = logic.Results()
    logic.judge_clear_enable(results, "stop", clear_enable(5.1e-6, 5e-6), 4.9e-6, 6.5e-6, STOP)
    assert judged(results)["gate before bias"] is False


def test_report_names_each_failed_check():
    results = logic.Results()
    results.case("one")
    results.add("one", "first", True)
    results.add("one", "second", False, "went wrong")
    assert results.failures() == 1
    assert results.report("one") == "case one: fail (1 of 2 checks) second: went wrong"
    assert results.report("none") == "case none: fail (no check ran)"


# Deck patching

def test_patch_drifts_the_curves():
    print("deck patching", file=sys.stderr)
    text = "bfrequency frequency vss v = min(1, 2)*\n"
    patched = logic.patch_deck(text, (1e-6, 2e-6, 0.9))
    assert patched.startswith("bfrequency frequency vss v = pwl(time, 0, 1, 1.000000e-06, 1, 2.000000e-06, 0.900000")
    assert patched.endswith("min(1, 2)*\n")


def test_patch_without_the_tuning_source_fails():
    with pytest.raises(RuntimeError):
        logic.patch_deck("alogic_probes [a] [b] probe_levels\n", (0, 1e-6, 0.9))


def test_missing_probe_in_the_table_fails():
    waves = {"time": TIME, "v(lock)": numpy.zeros_like(TIME)}
    with pytest.raises(RuntimeError):
        logic.Trace(waves, VDD)


def test_garbled_table_fails():
    path = os.path.join(CASES, "logic_garbled.txt")
    with pytest.raises(ValueError):
        logic.measure.load_table(path)


# Planning

def test_back_to_back_targets_lie_beyond_each_other():
    print("planning of the writes", file=sys.stderr)
    fits = behavioural.nominal_fits(VDD)
    for band in range(16):
        inside = logic.band_ratios(fits, band)
        for start in inside:
            try:
                first, second = logic.back_to_back_targets(fits, band, start)
            except RuntimeError:
                continue
            assert first in inside and second in inside
            assert abs(first - start) > abs(second - start) > 0
            assert (first - start) * (second - start) > 0


def test_cal_fail_scales_put_every_band_outside():
    fits = behavioural.nominal_fits(VDD)
    slow, fast = logic.cal_fail_factors(fits)
    for band in range(16):
        assert not behavioural.in_window(28, slow * behavioural.band_centre(fits, band))
        assert not behavioural.in_window(14, fast * behavioural.band_centre(fits, band))


def test_drift_factor_takes_the_measured_drift():
    print("temperature planning", file=sys.stderr)
    assert logic.DRIFT == pytest.approx(0.091)
    assert logic.drift_factor(0.091) == pytest.approx(0.909)
    assert logic.drift_factor(0.0) == 1.0


def test_drift_outside_a_share_fails():
    for drift in (-0.05, 1.0, 9.1):
        with pytest.raises(ValueError):
            logic.drift_factor(drift)


def test_temperature_ratios_rank_the_reach_to_the_top():
    fits = behavioural.nominal_fits(VDD)
    ratios = logic.temperature_ratios(fits)
    assert len(ratios) == len(set(ratios)) > 1
    shares = []
    for ratio in ratios:
        band = behavioural.search_band(fits, ratio)
        top = logic.step_targets(fits, band, ratio)[1]
        shares.append(32 * top / logic.count_centre(fits, band))
    assert shares == sorted(shares, reverse=True)


def test_temperature_plan_follows_the_logic_band():
    fits = behavioural.nominal_fits(VDD)
    ratio = logic.temperature_ratios(fits)[0]
    held = [band for band in range(16) if behavioural.in_window(ratio, behavioural.band_centre(fits, band))]
    assert len(held) > 1
    for band in held:
        assert logic.temperature_plan(fits, ratio, band) == logic.step_targets(fits, band, ratio)
    plans = {logic.temperature_plan(fits, ratio, band) for band in held}
    assert len(plans) > 1


def test_temperature_plan_steps_up_inside_the_window():
    fits = behavioural.nominal_fits(VDD)
    for ratio in logic.temperature_ratios(fits):
        band = behavioural.search_band(fits, ratio)
        inside, top = logic.temperature_plan(fits, ratio, band)
        assert ratio < inside <= top
        assert logic.in_band(fits, band, inside)
        assert behavioural.in_window(top, behavioural.band_centre(fits, band))
        assert not behavioural.in_window(top + 1, behavioural.band_centre(fits, band))


def test_temperature_plan_refuses_a_band_that_misses_the_ratio():
    fits = behavioural.nominal_fits(VDD)
    ratio = logic.temperature_ratios(fits)[0]
    missed = [band for band in range(16) if not behavioural.in_window(ratio, behavioural.band_centre(fits, band))]
    assert missed
    for band in missed:
        assert logic.temperature_plan(fits, ratio, band) is None
    assert logic.temperature_plan(fits, ratio, None) is None


# Relock assist

def test_pulses_pair_rises_with_falls():
    print("packets as (rise, fall), a pulse still high at the end falls at inf")
    signal = level([(1e-6, 1), (1.0875e-6, 0), (3e-6, 1)])
    found = logic.pulses(TIME, signal, VDD, 0, STOP)
    assert found[0] == (pytest.approx(1e-6, abs=1e-10), pytest.approx(1.0875e-6, abs=1e-10))
    assert found[1][0] == pytest.approx(3e-6, abs=1e-10) and math.isinf(found[1][1])
    assert logic.pulses(TIME, signal, VDD, 2e-6, STOP)[0][0] == pytest.approx(3e-6, abs=1e-10)


def test_word_steps_keep_each_change():
    print("loaded ratios become steps from the old ratio")
    steps = logic.word_steps([1e-6, 2e-6, 3e-6, 4e-6], [21, 22, 22, 23], 21)
    assert steps == [(2e-6, 21, 22), (4e-6, 22, 23)]
    with pytest.raises(ValueError):
        logic.word_steps([1e-6], [21, 22], 21)


def packet(load, ratio, sign=1, delay=3.5e-9):
    """A packet of the walker's length for ratio, delay after the load."""
    start = load + delay
    return (start, start + assist.packet_half_cycles(ratio) * 12.5e-9)


def test_one_packet_a_step_of_the_right_sign_passes():
    print("a walk up and back with one packet each step passes")
    steps = [(1e-6, 21, 22), (3e-6, 22, 23), (6e-6, 23, 22), (8e-6, 22, 21)]
    up = [packet(1e-6, 22), packet(3e-6, 23)]
    down = [packet(6e-6, 22), packet(8e-6, 21)]
    assert logic.packet_problems(steps, up, down) == []


def test_swapped_sign_fails():
    print("a step up whose packet comes on assist_down fails")
    steps = [(1e-6, 21, 22)]
    problems = logic.packet_problems(steps, [], [packet(1e-6, 22)])
    assert any("0 packets on assist_up" in problem for problem in problems)
    assert any("follows no step" in problem for problem in problems)


def test_packet_of_twice_the_length_fails():
    print("a packet twice the walker's length fails, as does one of half")
    steps = [(1e-6, 14, 15)]
    start, stop = packet(1e-6, 15)
    assert logic.packet_problems(steps, [(start, start + 2 * (stop - start))], [])
    assert logic.packet_problems(steps, [(start, start + 0.5 * (stop - start))], [])


def test_packet_before_the_load_or_twice_fails():
    print("a packet that starts before the load, a second packet and a missing packet fail")
    steps = [(1e-6, 21, 22)]
    assert logic.packet_problems(steps, [packet(1e-6, 22, delay=-5e-9)], [])
    assert logic.packet_problems(steps, [packet(1e-6, 22), packet(1e-6, 22, delay=15e-9)], [])
    assert logic.packet_problems(steps, [], [])
    assert logic.packet_problems([(1e-6, 21, 23)], [packet(1e-6, 23)], [])


def test_outside_target_lies_beyond_the_window():
    print("the out-of-band write goes to the end farther outside the band")
    fits = behavioural.nominal_fits(VDD)
    assert logic.outside_target(fits, 15) == 28
    assert logic.outside_target(fits, 0) == 14


def test_assist_targets_stay_in_band():
    print("the assisted walk stays inside the band with margin")
    fits = behavioural.nominal_fits(VDD)
    ratio = logic.walk_ratio(fits)
    band = logic.chosen_band(fits, ratio)
    target = logic.assist_targets(fits, band, ratio)
    assert abs(target - ratio) == logic.ASSIST_STEPS
    assert all(each in logic.band_ratios(fits, band) for each in range(min(ratio, target), max(ratio, target) + 1))
