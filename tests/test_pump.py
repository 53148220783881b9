"""Pump and detector measurement tests"""

import importlib.util
import math
import os
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from cindel import pump  # noqa: E402

# Load the bench by path, because benches/ holds a model.py that shadows the model package
BENCH = importlib.util.spec_from_file_location("pfdcp", os.path.join(ROOT, "benches", "pfdcp.py"))
pfdcp = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(pfdcp)

PERIOD = 25e-9
VDD = 1.8


def pulse(time, start, width, height):
    """Rectangle of height from start for width, with 10 ps ramps."""
    return height * numpy.clip(numpy.minimum(time - start, start + width - time) / 10e-12 + 0.5, 0, 1)


def cycle_waves(offsets, up_delay=250e-12, dn_delay=240e-12, reset=300e-12, charges=None, points=20001):
    """Reference, feedback, up, dn and vhold current of an ideal detector, one cycle per offset."""
    count = len(offsets)
    time = numpy.linspace(0, pump.FIRST_EDGE_S + count * PERIOD, points * count)
    waves = {"time": time}
    for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)"):
        waves[name] = numpy.zeros_like(time)
    waves["i(vhold)"] = numpy.zeros_like(time)
    for cycle, offset in enumerate(offsets):
        ref = pump.FIRST_EDGE_S + cycle * PERIOD
        fb = ref + offset
        waves["v(ref)"] += pulse(time, ref, PERIOD / 2, VDD)
        waves["v(fb)"] += pulse(time, fb, PERIOD / 2, VDD)
        up_rise, dn_rise = ref + up_delay, fb + dn_delay
        fall = max(up_rise, dn_rise) + reset
        waves["v(up)"] += pulse(time, up_rise, fall - up_rise, VDD)
        waves["v(dn)"] += pulse(time, dn_rise, fall - dn_rise, VDD)
        if charges is not None:
            waves["i(vhold)"] += pulse(time, ref + 1e-9, 1e-9, charges[cycle] / 1e-9)
    return waves


# Charge over a cycle

def test_charge_of_a_known_pulse():
    print("charge of a 40 uA, 300 ps pulse")
    time = numpy.linspace(0, 25e-9, 25001)
    current = pulse(time, 5e-9, 300e-12, 40e-6)
    assert pump.net_charge(time, current, 0, 25e-9) == pytest.approx(12e-15, rel=1e-3, abs=0)
    assert pump.net_charge(time, -current, 0, 25e-9) == pytest.approx(-12e-15, rel=1e-3, abs=0)


def test_charge_counts_only_its_window():
    time = numpy.linspace(0, 50e-9, 50001)
    current = pulse(time, 5e-9, 300e-12, 40e-6) + pulse(time, 30e-9, 300e-12, -20e-6)
    assert pump.net_charge(time, current, 0, 25e-9) == pytest.approx(12e-15, rel=1e-3, abs=0)
    assert pump.net_charge(time, current, 25e-9, 50e-9) == pytest.approx(-6e-15, rel=1e-3, abs=0)


def test_charge_rejects_bad_input():
    print("charge rejects a short run, a garbled current and unequal lengths")
    time = numpy.linspace(0, 25e-9, 101)
    with pytest.raises(ValueError):
        pump.net_charge(time, numpy.zeros(101), 0, 30e-9)
    with pytest.raises(ValueError):
        pump.net_charge(time, numpy.full(101, numpy.nan), 0, 25e-9)
    with pytest.raises(ValueError):
        pump.net_charge(time, numpy.zeros(100), 0, 25e-9)


def test_fundamental_of_a_sine_and_of_dc():
    print("fundamental of a 40 MHz sine of 3 uA")
    time = numpy.linspace(0, PERIOD, 5001)
    current = 3e-6 * numpy.cos(2 * math.pi * time / PERIOD + 0.7) + 5e-6
    assert pump.fundamental(time, current, 0, PERIOD) == pytest.approx(3e-6, rel=1e-3)
    assert pump.fundamental(time, numpy.full_like(time, 5e-6), 0, PERIOD) == pytest.approx(0, abs=1e-12)


def test_fundamental_of_a_short_pulse():
    time = numpy.linspace(0, PERIOD, 250001)
    current = pulse(time, 5e-9, 100e-12, 40e-6)
    expected = 2 * 40e-6 * 100e-12 / PERIOD
    assert pump.fundamental(time, current, 0, PERIOD) == pytest.approx(expected, rel=1e-2, abs=0)


# Zero crossing

def test_crossing_inside_a_bracket():
    print("crossing of a line through 37 ps")
    offsets = numpy.array([25e-12, 37e-12 + 12e-12, 13e-12])
    charges = 40e-6 * (offsets - 37e-12)
    offset, bracketed = pump.crossing(offsets, charges)
    assert bracketed
    assert offset == pytest.approx(37e-12, abs=1e-16)


def test_crossing_of_negative_offset():
    offsets = numpy.array([-60e-12, -40e-12, -20e-12])
    charges = 40e-6 * (offsets + 45e-12)
    assert pump.crossing(offsets, charges)[0] == pytest.approx(-45e-12, abs=1e-16)


def test_crossing_without_bracket_steps_by_secant():
    offsets = [0.0, 10e-12]
    charges = [-2e-15, -1.6e-15]
    offset, bracketed = pump.crossing(offsets, charges)
    assert not bracketed
    assert offset == pytest.approx(50e-12, abs=1e-16)


def test_crossing_rejects_a_falling_charge():
    print("a charge that falls with offset means a swapped edge")
    with pytest.raises(RuntimeError):
        pump.crossing([0.0, 10e-12, 20e-12], [1e-15, 0.0, -1e-15])


def test_crossing_rejects_bad_input():
    with pytest.raises(ValueError):
        pump.crossing([0.0], [1e-15])
    with pytest.raises(ValueError):
        pump.crossing([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        pump.crossing([0.0, 1e-12], [1e-15, numpy.nan])
    with pytest.raises(ValueError):
        pump.crossing([0.0, 1e-12], [1e-15])


# Zero-charge search

def line_of_charge(zero_s, slope=40e-6):
    """A stand-in for run_round whose charge rises through zero at zero_s, with the offsets it was asked for."""
    asked = []

    def run_round(folder, tag, header, netlist, vdd, conditions, offsets, quick=True):
        asked.append((tag, [list(values) for values in offsets]))
        return [[(offset, slope * (offset - zero_s)) for offset in values] for values in offsets]
    return run_round, asked


def test_search_brackets_in_its_first_round(monkeypatch):
    print("zero charge at 27 ps, inside the first round's span")
    run_round, asked = line_of_charge(27e-12)
    monkeypatch.setattr(pump, "run_round", run_round)
    found = pump.zero_charge_offsets("folder", "header", "netlist", VDD, [(17, 0.45), (22, 0.9)])
    assert found == pytest.approx([27e-12, 27e-12], abs=1e-16)
    assert len(asked) == 1
    assert asked[0][1][0] == pytest.approx([0.0, -40e-12, 40e-12], rel=1e-9, abs=0)


def test_search_steps_by_secant_outside_its_span(monkeypatch):
    print("zero charge at -80 ps, below the first round's span")
    run_round, asked = line_of_charge(-80e-12)
    monkeypatch.setattr(pump, "run_round", run_round)
    found = pump.zero_charge_offsets("folder", "header", "netlist", VDD, [(17, 0.45)])
    assert found[0] == pytest.approx(-80e-12, abs=1e-16)
    assert len(asked) == 2
    assert asked[1][1][0] == pytest.approx([-80e-12, -92e-12, -68e-12], rel=1e-9, abs=0)


def test_full_search_starts_at_zero_offset(monkeypatch):
    print("zero charge at 37 ps, found from zero offset by the nominal pump current")
    run_round, asked = line_of_charge(37e-12)
    monkeypatch.setattr(pump, "run_round", run_round)
    found = pump.zero_charge_offsets("folder", "header", "netlist", VDD, [(17, 0.45)], tag="ripple", quick=False)
    assert found[0] == pytest.approx(37e-12, abs=1e-16)
    assert [tag for tag, _ in asked] == ["ripple_0", "ripple_1"]
    assert asked[0][1] == [[0.0]]
    first = 37e-12 * 40e-6 / pump.parameters.pump_current(17)
    assert asked[1][1][0] == pytest.approx([first, first - 12e-12, first + 12e-12], rel=1e-9, abs=0)


def test_search_fails_on_a_falling_charge(monkeypatch):
    print("a charge that falls with offset means a swapped edge")
    run_round, asked = line_of_charge(37e-12, slope=-40e-6)
    monkeypatch.setattr(pump, "run_round", run_round)
    with pytest.raises(RuntimeError):
        pump.zero_charge_offsets("folder", "header", "netlist", VDD, [(17, 0.45)])
    with pytest.raises(ValueError):
        pump.zero_charge_offsets("folder", "header", "netlist", VDD, [])


# Worst of the conditions

def test_worst_keeps_sign_in_both_orders():
    print("worst of unequal offsets in both orders")
    assert pump.worst({"low": -30e-12, "high": 20e-12}) == ("low", -30e-12)
    assert pump.worst({"low": 20e-12, "high": -30e-12}) == ("high", -30e-12)
    assert pump.worst({"low": 30e-12, "high": -20e-12}) == ("low", 30e-12)
    assert pump.worst({"low": -20e-12, "high": 30e-12}) == ("high", 30e-12)


def test_worst_rejects_missing_values():
    with pytest.raises(ValueError):
        pump.worst({})
    with pytest.raises(ValueError):
        pump.worst({"low": 1e-12, "high": math.nan})


# Cycles of the search

def test_measured_cycles_give_pin_offset_and_charge():
    print("offset and charge of three synthetic cycles")
    offsets = [0.0, 30e-12, -20e-12]
    charges = [1e-15, -2e-15, 0.5e-15]
    waves = cycle_waves(offsets, charges=charges)
    points = pump.measured_cycles(waves, VDD, range(3))
    assert [point[0] for point in points] == pytest.approx(offsets, abs=0.2e-12)
    assert [point[1] for point in points] == pytest.approx(charges, rel=1e-3, abs=0)


def test_measured_cycles_fail_without_feedback():
    waves = cycle_waves([0.0, 0.0], charges=[0.0, 0.0])
    waves["v(fb)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(RuntimeError):
        pump.measured_cycles(waves, VDD, range(2))


# Detector timing

def test_detector_timing_of_known_delays():
    print("delays of 250 and 240 ps and a 300 ps reset")
    waves = cycle_waves([0.0] * 4)
    timing = pump.detector_timing(waves, VDD, range(1, 4))
    assert timing["ref_to_up_s"] == pytest.approx(250e-12, abs=0.5e-12)
    assert timing["fb_to_dn_s"] == pytest.approx(240e-12, abs=0.5e-12)
    assert timing["reset_s"] == pytest.approx(305e-12, abs=0.5e-12)


def test_detector_timing_tells_up_from_dn():
    waves = cycle_waves([0.0] * 4, up_delay=200e-12, dn_delay=280e-12)
    timing = pump.detector_timing(waves, VDD, range(1, 4))
    assert timing["ref_to_up_s"] == pytest.approx(200e-12, abs=0.5e-12)
    assert timing["fb_to_dn_s"] == pytest.approx(280e-12, abs=0.5e-12)


def test_detector_timing_fails_without_up():
    waves = cycle_waves([0.0] * 4)
    waves["v(up)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(RuntimeError):
        pump.detector_timing(waves, VDD, range(1, 4))


def test_window_edges_of_a_flag():
    print("near window between 800 and 1000 ps")
    offsets = numpy.arange(-2000, 2001, 200) * 1e-12
    flags = numpy.abs(offsets) < 900e-12
    lead, lag = pump.window_edges(offsets, flags)
    assert lead == pytest.approx((-800e-12, -1000e-12), rel=1e-9, abs=0)
    assert lag == pytest.approx((800e-12, 1000e-12), rel=1e-9, abs=0)


def test_window_edges_reject_broken_flags():
    offsets = numpy.arange(-2000, 2001, 200) * 1e-12
    with pytest.raises(RuntimeError):
        pump.window_edges(offsets, numpy.zeros(offsets.size, dtype=bool))
    with pytest.raises(RuntimeError):
        pump.window_edges(offsets, offsets > -900e-12)
    broken = numpy.abs(offsets) < 900e-12
    broken[offsets.size // 2] = False
    with pytest.raises(RuntimeError):
        pump.window_edges(offsets, broken)
    with pytest.raises(ValueError):
        pump.window_edges(offsets[:-1], numpy.abs(offsets) < 900e-12)


def test_side_points_lie_between_the_ends():
    print("100 ps steps from 900 to 1300 ps on each side")
    assert pump.side_points(-900e-12, -1300e-12, 100e-12) == pytest.approx([-1200e-12, -1100e-12, -1000e-12], rel=1e-9, abs=0)
    assert pump.side_points(900e-12, 1300e-12, 100e-12) == pytest.approx([1000e-12, 1100e-12, 1200e-12], rel=1e-9, abs=0)
    assert len(pump.side_points(900e-12, 910e-12, 10e-12)) == 0
    with pytest.raises(ValueError):
        pump.side_points(900e-12, 1300e-12, 300e-12)


def test_narrowed_side_in_both_orders():
    print("near flag drops between 1000 and 1100 ps")
    points = [-1200e-12, -1100e-12, -1000e-12]
    flags = [False, False, True]
    assert pump.narrowed(-900e-12, -1300e-12, points, flags) == pytest.approx((-1000e-12, -1100e-12), rel=1e-9, abs=0)
    assert pump.narrowed(-900e-12, -1300e-12, points[::-1], flags[::-1]) == pytest.approx((-1000e-12, -1100e-12), rel=1e-9, abs=0)
    assert pump.narrowed(900e-12, 1300e-12, [1000e-12, 1100e-12, 1200e-12], [True, False, False]) \
        == pytest.approx((1000e-12, 1100e-12), rel=1e-9, abs=0)
    assert pump.narrowed(900e-12, 1300e-12, [1000e-12, 1100e-12, 1200e-12], [False, False, False]) \
        == pytest.approx((900e-12, 1000e-12), rel=1e-9, abs=0)


def test_narrowed_side_rejects_broken_flags():
    with pytest.raises(RuntimeError):
        pump.narrowed(900e-12, 1300e-12, [1000e-12, 1100e-12, 1200e-12], [False, True, False])
    with pytest.raises(ValueError):
        pump.narrowed(900e-12, 1300e-12, [1000e-12, 1100e-12], [True])


def test_detector_search_of_a_known_window(monkeypatch):
    print("near window from -917 to 1283 ps, found to 10 ps in three runs")
    tags = []

    def run_offsets(folder, tag, header, netlist, vdd, offsets, probes):
        tags.append(tag)
        waves = cycle_waves(offsets)
        waves["v(near)"] = numpy.zeros_like(waves["time"])
        for cycle, offset in enumerate(offsets):
            if -917e-12 < offset < 1283e-12:
                start = pump.FIRST_EDGE_S + cycle * PERIOD
                waves["v(near)"] += pulse(waves["time"], start, PERIOD, VDD)
        return waves
    monkeypatch.setattr(pump, "run_offsets", run_offsets)
    result = pump.measure_detector("folder", "header", "netlist", VDD)
    assert tags == ["detector_coarse", "detector_100ps", "detector_10ps"]
    assert result["near_window_s"] == pytest.approx(0.5 * (915e-12 + 1285e-12), abs=1e-15)
    assert result["ref_to_up_s"] == pytest.approx(250e-12, abs=1e-12)
    assert result["fb_to_dn_s"] == pytest.approx(240e-12, abs=1e-12)


def test_near_flag_halfway_fails():
    time = numpy.linspace(0, pump.FIRST_EDGE_S + 2 * PERIOD, 1001)
    waves = {"time": time, "v(near)": numpy.full_like(time, 0.5 * VDD)}
    with pytest.raises(RuntimeError):
        pump.near_flags(waves, VDD, 2)


# Deck pieces

def test_code_bits_and_range():
    assert pump.code_bits(17) == [1, 0, 0, 0, 1]
    assert pump.code_bits(22) == [1, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        pump.code_bits(32)


def test_clock_edges_cross_mid_swing():
    lines = pump.clock_lines("ref", [10e-9, 35e-9], VDD)
    values = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == VDD)]
    assert list(rises) == pytest.approx([10.015e-9, 35.015e-9], rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        pump.clock_lines("ref", [10e-9, 15e-9], VDD)


def test_sweeps_use_one_dc_for_even_steps():
    assert len(pump.sweeps(numpy.linspace(0.45, 1.35, 9))) == 1
    assert len(pump.sweeps([0.45, 0.9, 1.0])) == 3


def test_transient_control_takes_the_callers_runs():
    print("shared control block, with one transient or the caller's own runs")
    plain = pump.spice.transient_control("v(a)", 1e-12, 2e-9, "a.txt")
    assert plain[-4:] == ["tran 1e-12 2e-09 0 1e-12", "wrdata a.txt v(a)", ".endc", ".end"]
    runs = ["tran 5e-12 1e-08 0 1e-09", "wrdata b.txt v(a)", "destroy all"]
    lines = pump.spice.transient_control("v(a)", 5e-12, 1e-8, None, " reltol=0.0001", runs)
    assert lines[0] == ".option method=trap reltol=0.0001"
    assert lines[:8] == plain[:8] or lines[1:8] == plain[1:8]
    assert lines[-5:] == runs + [".endc", ".end"]


def test_charge_deck_runs_each_condition_to_its_last_window(tmp_path):
    print("charge deck of two conditions, three cycles each")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    path = tmp_path / "charge.spice"
    tables = pump.charge_deck(str(path), str(header), str(netlist), VDD, [(17, 0.45), (22, 0.9)],
                              [[25e-12, -15e-12, 65e-12]] * 2)
    lines = path.read_text().splitlines()
    transients = [line for line in lines if line.startswith("tran ")]
    stop = pump.FIRST_EDGE_S + 2.75 * PERIOD + pump.STOP_MARGIN_S
    assert transients == [f"tran 5e-12 {stop:.6e} 0 1e-09"] * 2
    assert ".option method=trap reltol=0.0001 noopiter" in lines
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == tables
    assert lines[-2:] == [".endc", ".end"]
    with pytest.raises(ValueError):
        pump.charge_deck(str(path), str(header), str(netlist), VDD, [(17, 0.45), (22, 0.9)], [[0.0], [0.0, 1e-12]])

    # Keep the full deck for the ripple
    pump.charge_deck(str(path), str(header), str(netlist), VDD, [(22, 0.9)], [[13e-12] * 2], quick=False)
    lines = path.read_text().splitlines()
    assert [line for line in lines if line.startswith("tran ")] == [f"tran 5e-12 {pump.FIRST_EDGE_S + 2 * PERIOD:.6e} 0 3e-10"]
    assert ".option method=trap reltol=0.0001" in lines


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        pump.include_lines(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def test_garbled_currents_log_fails(tmp_path, monkeypatch):
    print("pump currents from a log with a missing and a garbled point")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    good = "up_0_0 = 4.0e-05\nup_at_0_0 = 4.5e-01\ndown_0_0 = 4.1e-05\ndown_at_0_0 = 4.5e-01\n"
    monkeypatch.setattr(pump.spice, "run", lambda path: good)
    result = pump.measure_currents(str(tmp_path), str(header), str(netlist), VDD, [20], [0.45])
    assert result[(20, 0.45)] == pytest.approx((4.0e-05, 4.1e-05))
    monkeypatch.setattr(pump.spice, "run", lambda path: good.replace("down_0_0 = 4.1e-05\n", ""))
    with pytest.raises(RuntimeError):
        pump.measure_currents(str(tmp_path), str(header), str(netlist), VDD, [20], [0.45])
    monkeypatch.setattr(pump.spice, "run", lambda path: good.replace("up_at_0_0 = 4.5e-01", "up_at_0_0 = 9.0e-01"))
    with pytest.raises(RuntimeError):
        pump.measure_currents(str(tmp_path), str(header), str(netlist), VDD, [20], [0.45])
    monkeypatch.setattr(pump.spice, "run", lambda path: good.replace("up_0_0 = 4.0e-05", "up_0_0 = -4.0e-05"))
    with pytest.raises(RuntimeError):
        pump.measure_currents(str(tmp_path), str(header), str(netlist), VDD, [20], [0.45])


# Bench conditions

def test_bench_conditions_cover_range_and_codes():
    named = pfdcp.conditions(1.8)
    assert len(named) == 6
    assert named["code19_low"] == (19, 0.45)
    assert named["code23_mid"] == (23, 0.9)
    assert named["code23_high"] == pytest.approx((23, 1.35))


# Dummy node follow

def follow_waves(up_step, down_step, vcp=0.45, points=40001):
    """Dummy node that steps from vcp by a given amount through each pulse of the follow run, with the switch inputs."""
    windows = pump.follow_windows()
    stop = windows["down"][1] + pump.FOLLOW_TAIL_S + 1e-9
    time = numpy.linspace(0, stop, points)
    dummy = numpy.full_like(time, vcp)
    waves = {"time": time, "v(vcp)": numpy.full_like(time, vcp)}
    for name, step in (("up", up_step), ("down", down_step)):
        start, end = windows[name]
        dummy += pulse(time, start, end - start, step)
        waves["v(up)" if name == "up" else "v(dn)"] = pulse(time, start, end - start, VDD)
    waves["v(xcp.dummy)"] = dummy
    return waves


def test_follow_distance_of_known_steps():
    print("dummy node 30 mV below vcp in the up pulse, 12 mV above in the down pulse")
    distances = pump.follow_distance(follow_waves(-30e-3, 12e-3), VDD, pump.follow_windows())
    assert distances["up"] == pytest.approx(30e-3, abs=1e-6)
    assert distances["down"] == pytest.approx(12e-3, abs=1e-6)


def test_follow_distance_in_both_orders():
    print("the larger step is found whichever pulse holds it, whatever its sign")
    first = pump.follow_distance(follow_waves(-45e-3, 20e-3, vcp=1.26), VDD, pump.follow_windows())
    second = pump.follow_distance(follow_waves(20e-3, -45e-3, vcp=1.26), VDD, pump.follow_windows())
    assert max(first.values()) == pytest.approx(45e-3, abs=1e-6)
    assert max(second.values()) == pytest.approx(45e-3, abs=1e-6)
    assert first["up"] == pytest.approx(second["down"], abs=1e-6)


def test_follow_distance_counts_the_switch_over():
    print("a kick 5 ns after the pulse's end is counted, one after the tail is not")
    windows = pump.follow_windows()
    waves = follow_waves(-10e-3, 10e-3)
    end = windows["up"][1]
    waves["v(xcp.dummy)"] = waves["v(xcp.dummy)"] + pulse(waves["time"], end + 5e-9, 1e-9, 40e-3)
    assert pump.follow_distance(waves, VDD, windows)["up"] == pytest.approx(40e-3, abs=1e-6)
    waves = follow_waves(-10e-3, 10e-3)
    waves["v(xcp.dummy)"] = waves["v(xcp.dummy)"] + pulse(waves["time"], end + pump.FOLLOW_TAIL_S + 20e-9, 1e-9, 40e-3)
    assert pump.follow_distance(waves, VDD, windows)["up"] == pytest.approx(10e-3, abs=1e-6)


def test_follow_distance_rejects_bad_runs():
    print("a run without its pulse, a missing node, a short or garbled run fails")
    windows = pump.follow_windows()
    waves = follow_waves(-10e-3, 10e-3)
    waves["v(up)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(RuntimeError):
        pump.follow_distance(waves, VDD, windows)
    waves = follow_waves(-10e-3, 10e-3)
    del waves["v(xcp.dummy)"]
    with pytest.raises(ValueError):
        pump.follow_distance(waves, VDD, windows)
    waves = follow_waves(-10e-3, 10e-3)
    waves["v(xcp.dummy)"][100] = numpy.nan
    with pytest.raises(ValueError):
        pump.follow_distance(waves, VDD, windows)
    waves = follow_waves(-10e-3, 10e-3)
    short = waves["time"] < windows["down"][1]
    with pytest.raises(ValueError):
        pump.follow_distance({name: values[short] for name, values in waves.items()}, VDD, windows)


def test_follow_deck_runs_each_level_with_both_pulses(tmp_path):
    print("follow deck of two held levels, an up and a down pulse through the source impedance")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    path = tmp_path / "follow.spice"
    tables = pump.follow_deck(str(path), str(header), str(netlist), VDD, 22, [0.45, 1.35])
    lines = path.read_text().splitlines()
    assert [line for line in lines if line.startswith("alter vhold")] == ["alter vhold dc = 0.450000", "alter vhold dc = 1.350000"]
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == tables
    assert len([line for line in lines if line.startswith("tran ")]) == 2
    sources = {line.split()[0]: line for line in lines if line.startswith(("vup ", "vupb ", "vdn ", "vdnb "))}
    assert sorted(sources) == ["vdn", "vdnb", "vup", "vupb"]
    assert not any(line.startswith("xpfd") for line in lines)
    assert "rup up_source up 100" in lines


def test_dummy_follow_fails_on_a_missing_table(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(pump.spice, "run", lambda path: "")
    with pytest.raises(ValueError):
        pump.dummy_follow(str(tmp_path), str(header), str(netlist), VDD, 22, [0.45])
    with pytest.raises(ValueError):
        pump.dummy_follow(str(tmp_path), str(header), str(netlist), VDD, 22, [])


def test_bench_follows_at_the_largest_code_in_use():
    assert pfdcp.FOLLOW_CODE == 23
    assert pfdcp.FOLLOW_CODE == max(code for code, _ in pfdcp.conditions(1.8).values())


def test_dummy_follow_reads_each_level_and_fails_on_a_wrong_one(tmp_path, monkeypatch):
    print("follow run at 0.45 and 1.35 V from written tables, then with vcp held at the wrong level")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    names = ["time", "v(vcp)", "v(xcp.dummy)", "v(up)", "v(dn)"]

    def writer(held):
        def run(path):
            for index, (level, steps) in enumerate(held):
                waves = follow_waves(*steps, vcp=level, points=4001)
                table = numpy.column_stack([waves[name] for name in names])
                numpy.savetxt(f"{os.path.splitext(path)[0]}_{index}.txt", table, header=" ".join(names), comments="")
            return ""
        return run

    monkeypatch.setattr(pump.spice, "run", writer([(0.45, (-20e-3, 5e-3)), (1.35, (8e-3, -33e-3))]))
    result = pump.dummy_follow(str(tmp_path), str(header), str(netlist), VDD, 22, [0.45, 1.35])
    assert result[("up", 0.45)] == pytest.approx(20e-3, abs=1e-6)
    assert result[("down", 1.35)] == pytest.approx(33e-3, abs=1e-6)
    assert max(result.values()) == pytest.approx(33e-3, abs=1e-6)
    monkeypatch.setattr(pump.spice, "run", writer([(0.45, (-20e-3, 5e-3)), (0.45, (8e-3, -33e-3))]))
    with pytest.raises(RuntimeError):
        pump.dummy_follow(str(tmp_path), str(header), str(netlist), VDD, 22, [0.45, 1.35])
