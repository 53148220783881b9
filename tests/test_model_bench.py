"""Model bench measurements: relock timing, fits and the deck writer"""

import importlib.util
import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import behavioural, fits, parameters

# Load the bench under its own name, since the model package holds the name model
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 25e-9


def relock_edges(errors_ps, loads):
    """Reference edges every 25 ns and fb edges offset by the given errors."""
    ref = 50e-9 + PERIOD * numpy.arange(len(errors_ps))
    fb = ref + numpy.asarray(errors_ps) * 1e-12
    return ref, fb, numpy.asarray(loads)


# Relock timing

def test_relock_known_answer():
    print("relock from the load to the first edge of the settled run")
    errors = [0, 0, 0, 900, 600, 400, 300, 240, 200, -100, 50, 20]
    ref, fb, loads = relock_edges(errors, [53e-9, 103e-9, 128e-9])
    relock, load = bench.relock_time(ref, fb, loads, change_s=90e-9)
    assert load == pytest.approx(103e-9, rel=1e-6, abs=0)
    assert relock == pytest.approx(ref[7] - 103e-9, rel=1e-6, abs=0)


def test_relock_takes_negative_errors_as_outside():
    print("a late undershoot beyond -250 ps counts")
    errors = [0, 0, 0, 900, 100, 100, -300, 100, 50, 20]
    ref, fb, loads = relock_edges(errors, [103e-9])
    relock, _ = bench.relock_time(ref, fb, loads, change_s=90e-9)
    assert relock == pytest.approx(ref[7] - 103e-9, rel=1e-6, abs=0)


def test_relock_unsettled_is_nan_and_no_load_fails():
    print("an unsettled run gives nan, a run without a load raises")
    ref, fb, loads = relock_edges([0, 0, 0, 900, 600, 400, 300], [103e-9])
    relock, _ = bench.relock_time(ref, fb, loads, change_s=90e-9)
    assert math.isnan(relock)
    with pytest.raises(RuntimeError):
        bench.relock_time(ref, fb, [53e-9], change_s=90e-9)


def test_first_rise_after():
    print("first lock edge after reset release")
    assert bench.first_rise_after([50e-9, 9e-6, 10e-6], 100e-9) == pytest.approx(9e-6)
    assert math.isnan(bench.first_rise_after([50e-9], 100e-9))


def test_accepted_steps_read_and_missing():
    print("accepted steps from a deck's log")
    assert bench.accepted_steps("x\naccepted_steps = 1.2345e+04\n") == 12345
    with pytest.raises(RuntimeError):
        bench.accepted_steps("no steps here\n")


# Fits

def filter_response(values, frequency):
    s = 2j * numpy.pi * numpy.asarray(frequency)
    admittance = (s * values["c2"] + s * values["c1"] / (1 + s * values["r1"] * values["c1"])
                  + s * values["c3"] / (1 + s * values["r3"] * values["c3"]))
    vcp = 1 / admittance
    return vcp, vcp / (1 + s * values["r1"] * values["c1"]), vcp / (1 + s * values["r3"] * values["c3"])


def test_filter_values_known_answer():
    print("R1, C1, C2, R3, C3 back from a synthetic AC response")
    values = {"r1": 13.4e3, "c1": 28e-12, "c2": 0.48e-12, "r3": 10e3, "c3": 0.40e-12}
    frequency = fits.FILTER_HZ
    found = fits.filter_values(frequency, *filter_response(values, frequency))
    for name, value in values.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=0), name


def test_filter_values_swapped_nodes_fail():
    print("zero and pole nodes swapped give a different, or impossible, fit")
    values = {"r1": 13.4e3, "c1": 28e-12, "c2": 0.48e-12, "r3": 10e3, "c3": 0.40e-12}
    vcp, zero, tune = filter_response(values, fits.FILTER_HZ)
    try:
        found = fits.filter_values(fits.FILTER_HZ, vcp, tune, zero)
    except RuntimeError:
        return
    assert found["c1"] != pytest.approx(values["c1"], rel=0.5, abs=0)


def test_filter_values_short_input_fails():
    print("too few points fail")
    with pytest.raises(ValueError):
        fits.filter_values([1e6, 2e6], [1, 1], [1, 1], [1, 1])


def ring_table(frequency, fb_times, stop, vdd=1.8):
    """in_n and fb waveforms: in_n falls at whole ring periods, fb rises at the given times."""
    time = numpy.linspace(0, stop, 200001)
    in_n = numpy.where((time * frequency) % 1 < 0.5, 0.0, vdd)
    fb = numpy.zeros_like(time)
    for rise in fb_times:
        fb[(time >= rise) & (time < rise + 2e-9)] = vdd
    return {"time": time, "v(in_n)": in_n, "v(fb)": fb}


def test_divider_delay_known_answer():
    print("divider delay from the last in_p rise to fb")
    frequency = 1e9
    fb_times = [10.3e-9, 24.3e-9, 38.3e-9]
    waves = ring_table(frequency, fb_times, 50e-9)
    assert fits.divider_delay(waves, 1.8) == pytest.approx(0.3e-9, abs=2e-12)


def test_divider_delay_needs_edges():
    print("a divider without feedback edges fails")
    waves = ring_table(1e9, [10.3e-9], 50e-9)
    with pytest.raises(RuntimeError):
        fits.divider_delay(waves, 1.8)


class Flat:
    top = 2e9

    def frequency(self, time):
        return 1e9 + 1e16 * time


def test_highest_frequency_first_wrong_period():
    print("highest frequency at the first wrong period after the skipped ones")
    vdd = 1.8
    time = numpy.linspace(0, 200e-9, 400001)
    in_n = numpy.where((time * 1e9) % 1 < 0.5, 0.0, vdd)
    rises = 0.5e-9 + 14e-9 * numpy.arange(8)
    rises[6:] += 3e-9
    fb = numpy.zeros_like(time)
    for rise in rises:
        fb[(time >= rise) & (time < rise + 2e-9)] = vdd
    fmax, at_top = fits.highest_frequency({"time": time, "v(in_n)": in_n, "v(fb)": fb}, vdd, Flat(), 14)
    assert not at_top
    assert fmax == pytest.approx(Flat().frequency(rises[5]), rel=1e-3)


# Deck writer

def test_pump_code_and_window():
    print("pump code round(704 N / M) and the logic's window")
    assert behavioural.pump_code(28, 1120e6) == 22
    assert behavioural.pump_code(14, 1120e6) == 11
    assert behavioural.pump_code(28, 1000e6) == 25
    high = parameters.WINDOW_HIGH
    low = parameters.WINDOW_LOW
    assert behavioural.in_window(28, 1120e6 / (0.999 * high))
    assert not behavioural.in_window(28, 1120e6 / (1.01 * high))
    assert behavioural.in_window(28, 1120e6 / (1.001 * low))
    assert not behavioural.in_window(28, 1120e6 / (0.99 * low))


def test_search_band_nearest_centre_in_both_orders():
    print("search picks the nearest centre whose window holds N")
    fits_a = behavioural.nominal_fits(1.8)
    band = behavioural.search_band(fits_a, 28)
    centres = {each: behavioural.band_centre(fits_a, each) for each in fits_a["curves"]}
    held = [each for each in centres if behavioural.in_window(28, centres[each])]
    assert band == min(held, key=lambda each: abs(centres[each] - 1120e6))
    reversed_fits = dict(fits_a, curves={15 - each: curve for each, curve in fits_a["curves"].items()})
    assert behavioural.search_band(reversed_fits, 28) == 15 - band


def test_lock_voltage_and_falling_curve():
    print("lock voltage on a rising curve, a falling curve fails")
    fits_a = behavioural.nominal_fits(1.8)
    centre = behavioural.band_centre(fits_a, 4)
    assert behavioural.lock_voltage(fits_a, 4, centre) == pytest.approx(0.9, abs=1e-9)
    assert math.isnan(behavioural.lock_voltage(fits_a, 4, 10 * centre))
    voltages, frequencies = fits_a["curves"][4]
    fits_a["curves"][4] = (voltages, frequencies[::-1])
    with pytest.raises(ValueError):
        behavioural.lock_voltage(fits_a, 4, centre)


def test_pump_currents_scale_beyond_measured_codes():
    print("measured codes exact, other codes scaled from the nearest")
    fits_a = behavioural.nominal_fits(1.8)
    fits_a["currents"][(20, 0.9)] = (41e-6, 39e-6)
    assert behavioural.pump_currents(fits_a, 20, 0.9) == pytest.approx((41e-6, 39e-6))
    up, down = behavioural.pump_currents(fits_a, 30, 0.9)
    assert up == pytest.approx(30 * 2e-6) and down == pytest.approx(30 * 2e-6)


def test_select_text_picks_by_index():
    print("ternary chain of three choices")
    assert behavioural.select_text("x", ["a", "b", "c"]) == "(x < 0.5 ? a : (x < 1.5 ? b : c))"


def test_select_text_picks_by_given_values():
    print("ternary chain over codes 18, 19 and 21, and a single choice")
    assert behavioural.select_text("x", ["a", "b", "c"], [18, 19, 21]) == "(x < 18.5 ? a : (x < 20 ? b : c))"
    assert behavioural.select_text("x", ["a"], [20]) == "a"
    with pytest.raises(ValueError):
        behavioural.select_text("x", ["a", "b"], [19, 18])
    with pytest.raises(ValueError):
        behavioural.select_text("x", ["a", "b"], [18])


def pump_tables(text, direction):
    """Number of pwl tables in the deck's up or down current source."""
    line = next(each for each in text.splitlines() if each.startswith(f"b{direction}_current "))
    return line.count("pwl(")


def test_deck_holds_the_codes_between_its_words(tmp_path):
    print("a deck without the logic holds codes 19 to 21 for words 19 and 21")
    fits_a = behavioural.nominal_fits(1.8)
    loop = behavioural.Loop("pll", ratio=14, band=10, icp=21, vtune=0.9, words=[(300e-9, 15, 19)])
    loop.reference = behavioural.locked_reference(fits_a, loop, 1e-6)
    path = tmp_path / "deck.spice"
    behavioural.write_deck(str(path), fits_a, [loop], 1e-6, behavioural.MAX_STEP_S, "header.spice")
    text = path.read_text()
    assert pump_tables(text, "up") == 3 and pump_tables(text, "dn") == 3
    assert "v(code) < 19.5 ?" in text and "v(code) < 20.5 ?" in text and "v(code) < 18.5" not in text


def test_deck_with_the_logic_holds_every_code(tmp_path):
    print("a deck with the logic holds all 32 codes and all 16 bands")
    fits_a = behavioural.nominal_fits(1.8)
    loop = behavioural.Loop("pll", ratio=21, band=8, icp=20, vtune=0.0)
    path = tmp_path / "deck.spice"
    behavioural.write_deck(str(path), fits_a, [loop], 1e-6, behavioural.MAX_STEP_S, "header.spice",
                           logic={"reset_release_s": 1e-7}, reference=behavioural.reference_edges(2e-8, 1e-6))
    text = path.read_text()
    assert pump_tables(text, "up") == 32 and pump_tables(text, "dn") == 32
    assert text.count("pwl(v(vtune, vss)") == 16


def test_extended_curve_clamps_the_top():
    print("curve reaches the rails and stops at the clamp")
    fits_a = behavioural.nominal_fits(1.8)
    voltages, frequencies = behavioural.extended_curve(fits_a, 0)
    centre = behavioural.band_centre(fits_a, 0)
    assert voltages[0] == 0 and frequencies[-1] == frequencies[-2]
    assert frequencies[-1] <= behavioural.CLAMP_SHARE * centre * (1 + 1e-9)


def test_reference_edges_and_phase_step():
    print("reference edges every 25 ns, a step moves the later ones")
    edges = behavioural.reference_edges(30e-9, 130e-9, steps=[(80e-9, 1e-9)])
    assert edges[:3] == pytest.approx([30e-9, 55e-9, 80e-9 + 1e-9], rel=1e-6, abs=0)
    assert numpy.diff(edges)[0] == pytest.approx(25e-9, rel=1e-6, abs=0)


def test_deck_holds_every_block(tmp_path):
    print("deck writer places oscillator, filter cell, divider, detector and pump")
    fits_a = behavioural.nominal_fits(1.8)
    loop = behavioural.Loop("pll", ratio=28, band=0, icp=20, vtune=0.9, words=[(300e-9, 27, 19)])
    loop.reference = behavioural.locked_reference(fits_a, loop, 1e-6)
    path = tmp_path / "deck.spice"
    table = behavioural.write_deck(str(path), fits_a, [loop], 1e-6, behavioural.MAX_STEP_S, "header.spice")
    text = path.read_text()
    assert table == str(tmp_path / "deck.txt")
    for piece in ("cindel_oscillator", "xlpf vcp vtune vmid preset_a vss lpf", "divider_model",
                  "detector_model", "pump_model", "inertial_delay=true", "set num_threads=1", "pre_osdi"):
        assert piece in text, piece
    assert "v(xpll.fb)" in text and "v(pll_ref)" in text


def test_deck_refuses_logic_on_two_loops(tmp_path):
    print("the logic drives one loop only")
    fits_a = behavioural.nominal_fits(1.8)
    loops = [behavioural.Loop(name, ratio=28, band=0, icp=20, vtune=0.9) for name in ("a", "b")]
    with pytest.raises(ValueError):
        behavioural.write_deck(str(tmp_path / "deck.spice"), fits_a, loops, 1e-6, 1e-9, "header.spice",
                               logic={"reset_release_s": 1e-7}, reference=[1e-8])


def test_check_currents_refuses_a_garbled_value():
    print("a pump current of amps is refused, a weak one is kept")
    fits.check_currents({(20, 0.9): (40e-6, 39e-6), (21, 0.9): (10e-6, 11e-6)})
    with pytest.raises(RuntimeError):
        fits.check_currents({(20, 0.9): (40e-6, 39e-6), (21, 1.125): (4.113924, 41e-6)})
    with pytest.raises(RuntimeError):
        fits.check_currents({(20, 0.9): (float("nan"), 39e-6)})


# Tuning fits

def test_pump_codes_span_the_window():
    print("pump codes 19 to 23, round(704 N / M) at both window edges")
    assert list(fits.PUMP_CODES) == [19, 20, 21, 22, 23]
    centre = 1000e6
    codes = {behavioural.pump_code(ratio, centre) for ratio in range(14, 29)
             if behavioural.in_window(ratio, centre)}
    assert codes <= set(fits.PUMP_CODES)


def test_curve_bands_follow_the_window_with_its_guard():
    print("window 528 to 1318 MHz: 0.2 % above it is measured with the guard, 0.5 % above and 1.6 % below are not")
    centres = {0: 1320e6, 1: 1000e6, 2: 520e6, 3: 300e6}
    assert fits.curve_bands({0: 1324e6, 1: 1000e6}) == [1]
    assert fits.curve_bands(centres) == [0, 1]
    assert fits.curve_bands(centres, guard=0.0) == [1]
    assert fits.curve_bands(dict(reversed(list(centres.items())))) == [0, 1]
    assert fits.curve_bands({5: 2e9, 6: 100e6}) == []


def test_scaled_curve_takes_the_nearest_centre():
    print("a centre of 500 MHz takes the 600 MHz band's curve, halved from 1 GHz it would differ")
    voltages = numpy.linspace(0.45, 1.35, 9)
    curves = {3: (voltages, 1000e6 * (1 + 0.5 * (voltages - 0.9))),
              4: (voltages, 600e6 * (1 + 0.6 * (voltages - 0.9)))}
    nearest, scaled_voltages, frequencies = fits.scaled_curve(curves, 500e6, 1.8)
    assert nearest == 4
    assert scaled_voltages == pytest.approx(voltages)
    assert float(numpy.interp(0.9, scaled_voltages, frequencies)) == pytest.approx(500e6)
    assert frequencies[-1] / frequencies[0] == pytest.approx(curves[4][1][-1] / curves[4][1][0])
    nearest, _, _ = fits.scaled_curve(dict(reversed(list(curves.items()))), 1200e6, 1.8)
    assert nearest == 3


def test_scaled_curve_refuses_missing_input():
    print("no measured curve, or a centre that is not a frequency, fails")
    voltages = numpy.linspace(0.45, 1.35, 9)
    with pytest.raises(ValueError):
        fits.scaled_curve({}, 500e6, 1.8)
    with pytest.raises(ValueError):
        fits.scaled_curve({4: (voltages, 600e6 * numpy.ones(9))}, float("nan"), 1.8)


def test_measure_tuning_runs_curves_only_in_the_windows(monkeypatch, capsys, tmp_path):
    print("curves for the bands that a window holds, scaled curves for the rest")
    from cindel import tuning

    centres = {band: 1300e6 / (1 + 0.12 * band) for band in range(16)}
    asked = []

    def fake_centres(folder, header, netlist, vdd, bands=range(16), tag="centres"):
        return {band: centres[band] for band in bands}

    def fake_curves(folder, header, netlist, vdd, bands=range(16), tag="tuning", **options):
        asked.extend(bands)
        voltages = tuning.control_voltages(vdd)
        return {band: (voltages.copy(), centres[band] * (1 + 0.5 * (voltages - 0.5 * vdd))) for band in bands}

    monkeypatch.setattr(tuning, "measure_centres", fake_centres)
    monkeypatch.setattr(tuning, "measure_curves", fake_curves)
    curves, measured = fits.measure_tuning(str(tmp_path), "header.spice", "cells.spice", 1.8)
    assert asked == fits.curve_bands(centres) and 0 < len(asked) < 16
    assert measured == asked
    with open(tmp_path / "fits_tuning.csv") as handle:
        rows = handle.read().splitlines()
    assert rows[0] == "band,vtune_v,frequency_mhz" and len(rows) == 1 + 9 * len(asked)
    assert sorted({int(row.split(",")[0]) for row in rows[1:]}) == asked
    lines = [line for line in capsys.readouterr().err.splitlines() if "scaled to that centre" in line]
    assert len(lines) == 16 - len(asked)
    assert all(f"curve of band {max(asked)} scaled" in line for line in lines)
    assert sorted(curves) == list(range(16))
    for band in range(16):
        assert float(numpy.interp(0.9, *curves[band])) == pytest.approx(centres[band])

    # Refuse centres that no window can hold
    monkeypatch.setattr(tuning, "measure_centres", lambda *args, **kwargs: {band: 5e9 for band in range(16)})
    with pytest.raises(RuntimeError):
        fits.measure_tuning(str(tmp_path), "header.spice", "cells.spice", 1.8)


def test_measure_tuning_refuses_centres_beyond_the_guard(monkeypatch):
    print("a one-deck centre 2 % from its curve fails")
    from cindel import tuning

    centres = {band: 1300e6 / (1 + 0.12 * band) for band in range(16)}

    def fake_curves(folder, header, netlist, vdd, bands=range(16), tag="tuning", **options):
        voltages = tuning.control_voltages(vdd)
        return {band: (voltages.copy(), 1.02 * centres[band] * (1 + 0.5 * (voltages - 0.5 * vdd))) for band in bands}

    monkeypatch.setattr(tuning, "measure_centres", lambda *args, **kwargs: dict(centres))
    monkeypatch.setattr(tuning, "measure_curves", fake_curves)
    with pytest.raises(RuntimeError):
        fits.measure_tuning("unused", "header.spice", "cells.spice", 1.8)


def test_detector_fit_narrows_the_window_in_three_runs(monkeypatch):
    print("near window from -917 to 1283 ps, found to 10 ps after runs 100, 50 and 10 ps apart")
    from cindel import pump

    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from test_pump import VDD, cycle_waves, pulse

    tags, cycles = [], []

    def run_offsets(folder, tag, header, netlist, vdd, offsets, probes):
        tags.append(tag)
        cycles.append(len(offsets))
        waves = cycle_waves(offsets)
        waves["v(near)"] = numpy.zeros_like(waves["time"])
        for cycle, offset in enumerate(offsets):
            if -917e-12 < offset < 1283e-12:
                start = pump.FIRST_EDGE_S + cycle * PERIOD
                waves["v(near)"] += pulse(waves["time"], start, PERIOD, VDD)
        return waves
    monkeypatch.setattr(pump, "run_offsets", run_offsets)
    result = fits.measure_detector("folder", "header", "netlist", VDD)
    assert tags == ["detector_coarse", "detector_100ps", "detector_50ps", "detector_10ps"]
    assert cycles[1:] == [6, 2, 8]
    assert result["near_window_s"] == pytest.approx(0.5 * (915e-12 + 1285e-12), abs=1e-15)
    assert result["ref_to_up_s"] == pytest.approx(250e-12, abs=1e-12)
    assert result["fb_to_dn_s"] == pytest.approx(240e-12, abs=1e-12)

    # Refuse a flag that drops inside a side
    def broken(folder, tag, header, netlist, vdd, offsets, probes):
        waves = run_offsets(folder, tag, header, netlist, vdd, offsets, probes)
        if tag == "detector_10ps":
            waves["v(near)"] = numpy.where(numpy.abs(waves["time"] - pump.FIRST_EDGE_S - 1.5 * PERIOD) < 0.5 * PERIOD,
                                           VDD, waves["v(near)"])
        return waves
    monkeypatch.setattr(pump, "run_offsets", broken)
    with pytest.raises(RuntimeError):
        fits.measure_detector("folder", "header", "netlist", VDD)


# Worst relock, without and with the assist

def test_worst_relock_in_both_orders():
    print("the worst relock is the longest, whichever case comes first")
    cases = [(14, 1, 10, "search"), (28, -1, 2, "search")]
    for order in (1, -1):
        results = [(1.151e-6, 0, 0), (0.901e-6, 0, 0)][::order]
        worst, failed = bench.worst_relock(cases[::order], results)
        assert worst == (pytest.approx(1.151e-6), 14, 1, 10)
        assert failed == 0


def test_worst_relock_takes_an_unsettled_run_as_worst():
    print("a run that never settled is the worst and is counted")
    cases = [(14, 1, 10, "search"), (28, -1, 2, "search")]
    worst, failed = bench.worst_relock(cases, [(1.151e-6, 0, 0), (math.nan, 0, 0)])
    assert math.isinf(worst[0]) and worst[1:] == (28, -1, 2)
    assert failed == 1


def test_worst_relock_with_missing_results_fails():
    print("fewer results than cases fail, and no case gives no worst")
    with pytest.raises(ValueError):
        bench.worst_relock([(14, 1, 10, "search")], [])
    assert bench.worst_relock([], []) == (None, 0)
