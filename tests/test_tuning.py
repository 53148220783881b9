"""Tuning measurement tests"""

import os
import re
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import measure, tuning  # noqa: E402
from model import tuning as band_choice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def settling_edges(final_hz, start_hz, ratio, count, start_s=0.0):
    """Rising edges of a ring whose frequency approaches final_hz geometrically, period by period."""
    frequencies = final_hz + (start_hz - final_hz) * ratio ** numpy.arange(count)
    return start_s + numpy.concatenate(([0.0], numpy.cumsum(1.0 / frequencies)))


def write_wave(path, levels, step_s=2e-12, supply=1.8):
    """A sine-like out_p table whose frequency holds each (frequency, seconds) level in turn."""
    frequencies = numpy.concatenate([numpy.full(int(round(span / step_s)), value) for value, span in levels])
    time = numpy.arange(frequencies.size) * step_s
    phase = 2 * numpy.pi * numpy.cumsum(frequencies) * step_s
    wave = 0.5 * supply * (1 - numpy.cos(phase))
    with open(path, "w") as handle:
        handle.write("time v(out_p) i(vosc) i(vclock)\n")
        for row in zip(time, wave, numpy.full_like(time, -1e-3), numpy.full_like(time, -5e-4)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return time


# Control voltages

def test_nine_control_voltages_span_the_range():
    print("nine control voltages")
    voltages = tuning.control_voltages(1.8)
    assert voltages.size == 9
    assert voltages[0] == pytest.approx(0.45)
    assert voltages[-1] == pytest.approx(1.35)
    assert voltages[4] == pytest.approx(0.9)


def test_end_voltages_are_the_first_middle_and_last_of_the_nine():
    print("ends and middle of the control range at 1.71 V")
    ends = tuning.end_voltages(1.71)
    assert ends == pytest.approx([0.45, 0.855, 1.26])
    assert ends == pytest.approx(tuning.control_voltages(1.71)[[0, 4, 8]])


# Settled frequency

def test_settled_frequency_of_a_rising_approach():
    print("settled frequency from below")
    edges = settling_edges(1.0e9, 0.9e9, 0.7, 12)
    assert tuning.settled_frequency(edges) == pytest.approx(1.0e9, rel=1e-6)


def test_settled_frequency_of_a_falling_approach():
    print("settled frequency from above")
    edges = settling_edges(0.5e9, 0.56e9, 0.6, 12)
    assert tuning.settled_frequency(edges) == pytest.approx(0.5e9, rel=1e-6)


def test_settled_frequency_of_a_steady_ring():
    print("settled frequency of a steady ring")
    edges = numpy.arange(12) * 1e-9
    assert tuning.settled_frequency(edges) == pytest.approx(1e9, rel=1e-9)


def test_drifting_ring_is_not_settled():
    print("drifting ring")
    frequencies = 1e9 * (1 + 0.01 * numpy.arange(12))
    edges = numpy.concatenate(([0.0], numpy.cumsum(1 / frequencies)))
    with pytest.raises(tuning.ShortRun):
        tuning.settled_frequency(edges)


def test_too_few_edges_are_a_short_run():
    print("too few edges")
    with pytest.raises(tuning.ShortRun):
        tuning.settled_frequency(numpy.arange(6) * 1e-9)


def test_edges_out_of_order_fail():
    print("edges out of order")
    edges = numpy.arange(12) * 1e-9
    edges[5], edges[6] = edges[6], edges[5]
    with pytest.raises(ValueError):
        tuning.settled_frequency(edges)


# Levels from a table

def test_levels_read_from_a_known_table(tmp_path):
    print("levels of a known table")
    path = str(tmp_path / "levels.txt")
    write_wave(path, [(1.0e9, 15e-9), (0.6e9, 25e-9)])
    waves = measure.load_table(path)
    values = tuning.level_frequencies(waves, 1.8, [(0.0, 15e-9), (15.05e-9, 40e-9)])
    assert values == pytest.approx([1.0e9, 0.6e9], rel=1e-3)


def test_levels_keep_their_order(tmp_path):
    print("levels in both orders")
    path = str(tmp_path / "levels.txt")
    write_wave(path, [(0.6e9, 25e-9), (1.0e9, 15e-9)])
    waves = measure.load_table(path)
    values = tuning.level_frequencies(waves, 1.8, [(0.0, 25e-9), (25.05e-9, 40e-9)])
    assert values == pytest.approx([0.6e9, 1.0e9], rel=1e-3)


def test_garbled_table_fails():
    print("garbled table")
    with pytest.raises(ValueError):
        measure.load_table(os.path.join(CASES, "tuning_garbled.txt"))


def test_missing_table_fails(tmp_path):
    print("missing table")
    with pytest.raises(ValueError):
        measure.load_table(str(tmp_path / "absent.txt"))


def test_table_without_the_ring_output_fails():
    print("table without out_p")
    waves = {"time": numpy.arange(10) * 1e-9, "v(clk_out)": numpy.zeros(10)}
    with pytest.raises(ValueError):
        tuning.level_frequencies(waves, 1.8, [(0.0, 1e-8)])


def test_power_over_whole_periods(tmp_path):
    print("power over whole periods")
    path = str(tmp_path / "power.txt")
    write_wave(path, [(1.0e9, 12e-9)])
    oscillator, clock = tuning.supply_powers(measure.load_table(path), 1.8, (1e-9, 12e-9))
    assert oscillator == pytest.approx(1.8e-3)
    assert clock == pytest.approx(0.9e-3)


# Staircase and guesses

def test_staircase_holds_each_level_for_its_guess():
    print("staircase windows")
    voltages = [0.45, 0.9, 1.35]
    guesses = numpy.array([0.5e9, 1.0e9, 2.0e9])
    points, windows = tuning.staircase(voltages, guesses)
    assert len(windows) == 3
    spans = [stop - start for start, stop in windows]
    assert spans[0] == pytest.approx(2 * spans[1], rel=1e-6, abs=0)
    assert spans[1] == pytest.approx(2 * spans[2], rel=1e-6, abs=0)
    assert windows[0][0] == pytest.approx(tuning.START_S, rel=1e-6, abs=0)
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert points[-1][1] == pytest.approx(1.35)


def test_staircase_holds_scale_with_the_periods():
    print("staircase holds against periods")
    guesses = numpy.array([0.5e9, 1.0e9])
    _, ten = tuning.staircase([0.45, 0.9], guesses, periods=10)
    _, twenty = tuning.staircase([0.45, 0.9], guesses, periods=20)
    assert twenty[1][1] - twenty[1][0] == pytest.approx(2 * (ten[1][1] - ten[1][0]), rel=1e-9, abs=0)


def test_an_unmeasured_band_holds_longer(monkeypatch):
    print("hold of a guessed band against a sized one")
    held = {}

    def record(folder, tag, header, netlist, band, voltages, supply, guesses, factor, clocks=False, **options):
        held[tag] = (options["periods"], factor)
        return None

    monkeypatch.setattr(tuning, "run_staircase", record)
    tuning.run_levels("folder", "guessed", "header", None, 0, [0.9], 1.8)
    tuning.run_levels("folder", "sized", "header", None, 1, [0.9], 1.8, known=(0, [1.3e9]))
    assert held["guessed"] == (tuning.GUESSED_LEVEL_PERIODS, tuning.GUESS_FAST_FACTOR)
    assert held["sized"] == (tuning.LEVEL_PERIODS, tuning.STEP_MARGIN)
    assert tuning.GUESSED_LEVEL_PERIODS > tuning.LEVEL_PERIODS


def test_first_band_sized_from_its_centre(monkeypatch):
    print("first band sized from its centre, the next from the first")
    held = {}

    def record(folder, tag, header, netlist, band, voltages, supply, guesses, factor, clocks=False, **options):
        held[tag] = (numpy.array(guesses), factor, options["periods"], options["steps_per_period"])
        return numpy.array(guesses) * 1.05, None, None

    monkeypatch.setattr(tuning, "run_staircase", record)
    tuning.measure_curves("folder", "header", None, 1.8, [3, 4], tag="fit", centres={3: 1.0e9, 4: 0.9e9},
                          steps_per_period=36, periods=9)

    # Check the centre sizes band 3 with the low shape and steps for the high one
    guesses, factor, periods, steps = held["fit_b3"]
    assert guesses[4] == pytest.approx(1.0e9)
    assert guesses[0] == pytest.approx(0.41e9)
    assert guesses[-1] * factor == pytest.approx(1.41e9)
    assert (periods, steps) == (9, 36)

    # Check band 4 is sized from band 3's measured curve, not its centre
    guesses, factor, periods, steps = held["fit_b4"]
    scale = (1 + 3 * tuning.GUESS_BAND_STEP) / (1 + 4 * tuning.GUESS_BAND_STEP)
    assert guesses[4] == pytest.approx(1.05e9 * scale)
    assert factor == tuning.STEP_MARGIN
    assert (periods, steps) == (9, 36)


def test_centre_sizing_refuses_a_garbled_centre():
    print("centre sizing of a bad centre or level count")
    with pytest.raises(ValueError):
        tuning.centre_guesses(0.0, tuning.control_voltages(1.8))
    with pytest.raises(ValueError):
        tuning.centre_guesses(1e9, [0.45, 0.9])


def test_coarser_step_checks_its_own_floor(tmp_path, monkeypatch):
    print("a coarser step is not stepped finer at once")
    runs = []

    def deck(path, header, netlist, band, points, supply, step, stop, clocks):
        runs.append(step)
        return path

    monkeypatch.setattr(tuning, "write_deck", deck)
    monkeypatch.setattr(tuning.spice, "run", lambda path: "")
    monkeypatch.setattr(tuning.measure, "load_table", lambda table: {"time": numpy.zeros(10)})
    monkeypatch.setattr(tuning, "level_frequencies", lambda waves, supply, windows: numpy.array([1.0e9]))
    tuning.run_staircase(str(tmp_path), "coarse", "header", None, 0, [0.9], 1.8, [1.0e9], 1.0, steps_per_period=36)
    assert len(runs) == 1
    assert runs[0] == pytest.approx(1 / 36e9, rel=1e-6, abs=0)


def test_levels_from_rest_run_one_transient_each(tmp_path, monkeypatch):
    print("three levels from rest: one deck, one transient and one table a level, in order")
    levels = [(0.45, 0.60e9), (0.9, 0.80e9), (1.35, 0.95e9)]

    def run(path):
        text = open(path).read()
        for index, (vtune, frequency) in enumerate(levels):
            assert f"alter vtune dc = {vtune:.4f}" in text
            write_wave(os.path.splitext(path)[0] + f"_{index}.txt", [(frequency, 20e-9)])
        return ""

    monkeypatch.setattr(tuning.spice, "run", run)
    values = tuning.run_rests(str(tmp_path), "rest", "header.spice", "cells.spice", 4,
                              [level[0] for level in levels], 1.8, [0.55e9, 0.75e9, 0.9e9], tuning.STEP_MARGIN)
    assert values == pytest.approx([level[1] for level in levels], rel=1e-3)
    text = open(tmp_path / "rest.spice").read()
    assert text.count("tran ") == 3 and "Vtune tune_source 0 dc 0.4500" in text
    assert tuning.STEP_COUNTS["rest"] == 3 * 10000


def test_levels_from_rest_refuse_mismatched_guesses(tmp_path):
    print("a guess short of the levels fails")
    with pytest.raises(ValueError):
        tuning.run_rests(str(tmp_path), "rest", "header", None, 4, [0.45, 0.9], 1.8, [0.6e9], 1.15)


def test_levels_between_are_guessed_on_the_chords(monkeypatch):
    print("levels between measured points guessed on straight lines, low on a falling gain")
    held = {}

    def record(folder, tag, header, netlist, band, voltages, supply, guesses, factor, **options):
        held["guesses"], held["factor"] = numpy.array(guesses), factor
        return numpy.array(guesses)

    monkeypatch.setattr(tuning, "run_rests", record)
    values = tuning.measure_between("folder", "inner", "header", None, 2, [0.675, 1.125], 1.8,
                                    [0.45, 0.9, 1.35], [800e6, 1000e6, 1100e6])
    assert held["guesses"] == pytest.approx([900e6, 1050e6])
    assert held["factor"] == tuning.STEP_MARGIN
    assert values == pytest.approx([900e6, 1050e6])


def test_levels_between_refuse_bad_input():
    print("a level outside the points, one point, or a missing frequency fails")
    ends = [0.45, 0.9, 1.35]
    with pytest.raises(ValueError):
        tuning.measure_between("folder", "inner", "header", None, 2, [1.5], 1.8, ends, [8e8, 1e9, 1.1e9])
    with pytest.raises(ValueError):
        tuning.measure_between("folder", "inner", "header", None, 2, [0.6], 1.8, [0.45], [8e8])
    with pytest.raises(ValueError):
        tuning.measure_between("folder", "inner", "header", None, 2, [0.6], 1.8, ends, [8e8, numpy.nan, 1.1e9])
    with pytest.raises(ValueError):
        tuning.measure_between("folder", "inner", "header", None, 2, [0.9, 0.6], 1.8, ends, [8e8, 1e9, 1.1e9])


def test_guess_scales_from_a_measured_band():
    print("guess from a measured band")
    guesses, _ = tuning.guess_frequencies(4, [0.45, 0.9], known=(0, [800e6, 1000e6]))
    scale = 1 / (1 + 4 * tuning.GUESS_BAND_STEP)
    assert guesses == pytest.approx([800e6 * scale, 1000e6 * scale])


def test_band_outside_the_code_fails():
    print("band outside the code")
    with pytest.raises(ValueError):
        tuning.band_bits(16)
    assert tuning.band_bits(5) == [0, 1, 0, 1]


# Deck

def test_deck_loads_the_oscillator_as_the_whole_pll(tmp_path):
    print("deck loads")
    path = str(tmp_path / "deck.spice")
    tuning.write_deck(path, "header.spice", "cells.spice", 5, [(0.0, 0.9)], 1.8, 10e-12, 1e-8)
    text = open(path).read()
    assert "Cw_out_p out_p vss 10f" in text
    assert "Cclock_tree clk_out vss 2.5e-13" in text
    assert "Vband_2 band_2_source 0 1.8000" in text
    assert "Vband_3 band_3_source 0 0.0000" in text
    assert "set num_threads=1" in text
    assert ".option method=trap klu" in text


def test_assembly_without_a_wire_fails():
    print("assembly without the ring output wires")
    with pytest.raises(ValueError):
        tuning.assembly_wires(os.path.join(CASES, "assembly_without_ring_wires.spice"))


def test_missing_assembly_fails(tmp_path):
    print("missing assembly")
    with pytest.raises(ValueError):
        tuning.assembly_wires(str(tmp_path / "absent.spice"))


# Centres from one deck

def band_code_waves(deck):
    """Time points and code of each band bit's PWL source in a deck."""
    codes = {}
    for line in deck.splitlines():
        match = re.match(r"^Vband_(\d) band_\d_source 0 pwl\((.*)\)$", line)
        if match:
            values = numpy.array([float(item) for item in match.group(2).split()]).reshape(-1, 2)
            codes[int(match.group(1))] = values
    return codes


def fake_centres_run(frequencies, supply=1.8, step_s=2e-12):
    """A stand-in for ngspice that rings at frequencies[code] for the code the band bits hold."""

    def run(deck_path):
        deck = open(deck_path).read()
        stop = float(re.search(r"^tran (\S+) (\S+)", deck, re.MULTILINE).group(2))
        bits = band_code_waves(deck)
        time = numpy.arange(0.0, stop, step_s)
        code = numpy.zeros(time.size, dtype=int)
        for bit, points in bits.items():
            code += (numpy.interp(time, points[:, 0], points[:, 1]) > 0.5 * supply).astype(int) << bit
        table = numpy.array([frequencies.get(int(value), 0.0) for value in range(16)])[code]
        wave = 0.5 * supply * (1 - numpy.cos(2 * numpy.pi * numpy.cumsum(table) * step_s))
        with open(os.path.splitext(deck_path)[0] + ".txt", "w") as handle:
            handle.write("time v(out_p) i(vosc) i(vclock)\n")
            for row in zip(time, wave):
                handle.write(f"{row[0]:.9e} {row[1]:.9e} -1e-3 -5e-4\n")
        return ""

    return run


def test_centres_step_the_band_code_at_vmid(tmp_path, monkeypatch):
    print("centres of four bands from two decks")
    known = {0: 0.9e9, 2: 0.8e9, 7: 0.45e9, 15: 0.6e9}
    monkeypatch.setattr(tuning.spice, "run", fake_centres_run(known))
    centres = tuning.measure_centres(str(tmp_path), "header.spice", "cells.spice", 1.8, bands=(15, 0, 7, 2))
    assert sorted(centres) == [0, 2, 7, 15]
    for band, value in known.items():
        assert centres[band] == pytest.approx(value, rel=1e-3)

    # Check the decks hold vtune at vdd / 2 and split the codes at bit 3
    deck = open(str(tmp_path / "centres_0.spice")).read()
    assert "Vtune tune_source 0 pwl(0.000000e+00 0.9000" in deck
    assert " 1.3500" not in deck.split("Vtune", 1)[1].split("\n", 1)[0]
    assert "* band code stepped 0 2 7" in deck
    assert "* band code stepped 15" in open(str(tmp_path / "centres_1.spice")).read()
    assert tuning.STEP_COUNTS["centres_0"] > 1000


def test_centre_decks_never_open_bit_0_or_bit_3():
    print("centre deck order")
    decks = tuning.centre_decks(range(16))
    assert decks == [[0, 2, 4, 6, 7, 5, 3, 1], [8, 10, 12, 14, 15, 13, 11, 9]]
    for order in decks:
        for before, after in zip(order, order[1:]):
            assert not before & ~after & 0b1001


def test_centres_of_a_dead_ring_fail(tmp_path, monkeypatch):
    print("centres of a ring that does not oscillate")
    monkeypatch.setattr(tuning.spice, "run", fake_centres_run({}))
    with pytest.raises(RuntimeError):
        tuning.measure_centres(str(tmp_path), "header.spice", "cells.spice", 1.8, bands=(0, 15))


def test_centres_of_no_band_fail(tmp_path):
    print("centres of no band")
    with pytest.raises(ValueError):
        tuning.measure_centres(str(tmp_path), "header.spice", "cells.spice", 1.8, bands=())


def test_centres_of_a_code_outside_the_bank_fail(tmp_path):
    print("centres of band 16")
    with pytest.raises(ValueError):
        tuning.measure_centres(str(tmp_path), "header.spice", "cells.spice", 1.8, bands=(0, 16))


# Band prediction

def test_band_prediction_of_a_known_bank():
    print("band prediction")
    first, last = 1000e6, 400e6
    inverse = 1 / first + 7 * (1 / last - 1 / first) / 15
    assert band_choice.predict_band(first, last, 1 / inverse) == 7
    assert band_choice.predict_band(first, last, 1100e6) == 0
    assert band_choice.predict_band(first, last, 300e6) == 15


def test_band_prediction_refuses_rising_centres():
    print("rising centres")
    with pytest.raises(ValueError):
        band_choice.predict_band(400e6, 1000e6, 700e6)
