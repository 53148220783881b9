"""Loop bench anchor, held ring and design-run measurements"""

import importlib.util
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import deck, lock, run

PERIOD = 25e-9
SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def ring_edges(pieces, start=0.0):
    """Rising edges of a ring that runs each (frequency, duration) piece in turn."""
    edges = [start]
    for frequency, duration in pieces:
        stop = edges[-1] + duration
        while edges[-1] + 1.0 / frequency <= stop + 1e-15:
            edges.append(edges[-1] + 1.0 / frequency)
    return numpy.array(edges)


# Anchor before the loop closes

def test_anchor_reads_the_last_periods_not_the_whole_hold():
    progress("anchor: a ring that speeds up reads its last periods")
    edges = ring_edges([(1.10e9, 15e-9), (1.12e9, 15e-9)])
    assert lock.frequency_before(edges, 29e-9, 10) == pytest.approx(1.12e9, rel=1e-9)
    assert lock.frequency_before(edges, 12e-9, 10) == pytest.approx(1.10e9, rel=1e-9)


def test_anchor_ignores_edges_after_the_end():
    progress("anchor: edges after the hold's end are left out")
    edges = numpy.concatenate([ring_edges([(1.12e9, 20e-9)]), ring_edges([(2e9, 10e-9)], start=20.5e-9)])
    assert lock.frequency_before(edges, 20.2e-9, 10) == pytest.approx(1.12e9, rel=1e-9)


def test_anchor_fails_on_too_few_or_garbled_edges():
    progress("anchor: too few, falling or non-finite edges fail")
    edges = ring_edges([(1.12e9, 20e-9)])
    with pytest.raises(ValueError):
        lock.frequency_before(edges, 5e-9, 10)
    with pytest.raises(ValueError):
        lock.frequency_before(edges[::-1], 20e-9, 10)
    with pytest.raises(ValueError):
        lock.frequency_before(numpy.append(edges, numpy.nan), 20e-9, 10)
    with pytest.raises(ValueError):
        lock.frequency_before(edges, 20e-9, 0)


# Ring frequency in windows and cycles

def test_window_frequencies_known_answer():
    progress("windows: two speeds read back in their own windows")
    edges = ring_edges([(1.10e9, 100e-9), (1.12e9, 100e-9)])
    values = lock.window_frequencies(edges, [(5e-9, 95e-9), (105e-9, 195e-9)])
    assert values == pytest.approx([1.10e9, 1.12e9], rel=1e-9)


def test_window_without_a_ring_fails():
    progress("windows: a window past the run or running backwards fails")
    edges = ring_edges([(1.12e9, 100e-9)])
    with pytest.raises(ValueError):
        lock.window_frequencies(edges, [(5e-9, 50e-9), (200e-9, 300e-9)])
    with pytest.raises(ValueError):
        lock.window_frequencies(edges, [(50e-9, 5e-9)])


def test_cycle_frequencies_known_answer():
    progress("cycles: one frequency for each reference period")
    edges = ring_edges([(1.12e9, 25e-9), (1.125e9, 25e-9), (1.13e9, 30e-9)])
    references = PERIOD * numpy.arange(4)
    values = lock.cycle_frequencies(edges, references, 3)
    assert values == pytest.approx([1.12e9, 1.125e9, 1.13e9], rel=5e-4)
    assert values[0] == pytest.approx(1.12e9, rel=1e-9)
    with pytest.raises(ValueError):
        lock.cycle_frequencies(edges, references, 4)


# Largest change, both directions

def test_largest_change_known_answer_in_both_directions():
    progress("change: a rising and a falling ring each give their worst, with its sign")
    rising = [1.12e9 * (1 + share) for share in (1e-4, 2e-4, 4e-3)]
    assert lock.largest_change_pct(1.12e9, rising) == (pytest.approx(0.4), 2)
    falling = [1.12e9 * (1 - share) for share in (1e-4, 2e-4, 4e-3)]
    assert lock.largest_change_pct(1.12e9, falling) == (pytest.approx(-0.4), 2)


def test_largest_change_found_first_or_last():
    progress("change: the worst cycle found wherever it lies")
    values = numpy.array([1.12e9 * 1.003, 1.12e9 * 1.001, 1.12e9 * 0.9995])
    assert lock.largest_change_pct(1.12e9, values) == (pytest.approx(0.3), 0)
    assert lock.largest_change_pct(1.12e9, values[::-1]) == (pytest.approx(0.3), 2)


def test_largest_change_fails_on_bad_input():
    progress("change: empty, non-finite or a zero start fails")
    with pytest.raises(ValueError):
        lock.largest_change_pct(1.12e9, [])
    with pytest.raises(ValueError):
        lock.largest_change_pct(1.12e9, [1.12e9, numpy.nan])
    with pytest.raises(ValueError):
        lock.largest_change_pct(0.0, [1.12e9])
    with pytest.raises(ValueError):
        lock.largest_change_pct(numpy.inf, [1.12e9])


# Closed loop's ring against the model's curve

CURVE = (numpy.linspace(0.45, 1.35, 9), 1.12e9 * (1 + 0.5 * (numpy.linspace(0.45, 1.35, 9) - 0.9)))


def curve_at(vtune):
    return float(numpy.interp(vtune, *CURVE))


def test_curve_departure_known_answer():
    progress("curve departure: a ring 0.1 % fast at a vtune step inside the cycle")
    references = PERIOD * numpy.arange(3)
    time = numpy.array([0.0, 12.5e-9, 12.5e-9 + 1e-15, 50e-9])
    vtune = numpy.array([0.90, 0.90, 0.92, 0.92])
    mean_first = 0.91
    first = curve_at(mean_first) * 1.001
    second = curve_at(0.92) * 0.998
    edges = numpy.concatenate([ring_edges([(first, 25e-9)]), ring_edges([(second, 25e-9)], start=25e-9)[1:]])
    values = lock.curve_departure_pct(edges, references, time, vtune, CURVE, 2)
    assert values[0] == pytest.approx(0.1, abs=0.01)
    assert values[1] == pytest.approx(-0.2, abs=1e-6)


def test_curve_departure_fails_outside_its_data():
    progress("curve departure: vtune off the curve, a short wave or a stopped ring fails")
    references = PERIOD * numpy.arange(3)
    edges = ring_edges([(1.12e9, 50e-9)])
    time = numpy.array([0.0, 50e-9])
    with pytest.raises(ValueError):
        lock.curve_departure_pct(edges, references, time, numpy.array([1.5, 1.5]), CURVE, 2)
    with pytest.raises(ValueError):
        lock.curve_departure_pct(edges, references, numpy.array([0.0, 20e-9]), numpy.array([0.9, 0.9]), CURVE, 2)
    with pytest.raises(ValueError):
        lock.curve_departure_pct(edges[:5], references, time, numpy.array([0.9, 0.9]), CURVE, 2)
    with pytest.raises(ValueError):
        lock.curve_departure_pct(edges, references, time, numpy.array([0.9, 0.9]), (CURVE[0][::-1], CURVE[1]), 2)


# Anchor against the measured curve

def test_curve_offset_pct_known_answer_and_sign():
    progress("anchor offset: 0.5 % fast and 0.5 % slow against the curve")
    expected = curve_at(0.9745)
    assert run.curve_offset_pct(CURVE, 0.9745, expected * 1.005) == pytest.approx(0.5, rel=1e-9)
    assert run.curve_offset_pct(CURVE, 0.9745, expected * 0.995) == pytest.approx(-0.5, rel=1e-9)
    _, _, shift = run.shifted_curve(CURVE, 0.9745, expected * 1.005)
    assert shift < 0


def test_curve_offset_pct_fails_on_bad_input():
    progress("anchor offset: a preset off the curve or a bad anchor fails")
    with pytest.raises(ValueError):
        run.curve_offset_pct(CURVE, 1.5, 1.12e9)
    with pytest.raises(ValueError):
        run.curve_offset_pct(CURVE, 0.9, numpy.nan)
    with pytest.raises(ValueError):
        run.curve_offset_pct(CURVE, 0.9, -1.0)


# Design-run windows

def test_ring_windows_for_one_microsecond():
    progress("design run: 12 windows over 1 us, the first ending near the first reference edge")
    windows = lock.ring_windows(1e-6)
    assert len(windows) == 12
    assert windows[0] == pytest.approx((5e-9, 25e-9), rel=1e-6, abs=0)
    assert windows[3] == pytest.approx((100e-9, 200e-9), rel=1e-6, abs=0)
    assert windows[-1] == pytest.approx((900e-9, 1e-6), rel=1e-6, abs=0)
    assert all(first[1] == second[0] for first, second in zip(windows[:-1], windows[1:]))


def test_ring_windows_end_at_a_short_stop_and_refuse_a_tiny_run():
    progress("design run: a 280 ns run ends its last window at 280 ns, a 8 ns run fails")
    assert lock.ring_windows(280e-9)[-1] == pytest.approx((200e-9, 280e-9), rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        lock.ring_windows(8e-9)


# Held deck

def test_held_deck_holds_vtune_and_is_otherwise_the_loop_deck(tmp_path):
    progress("held deck: one source on the assembly's vtune, everything else as the loop deck")
    setting = {"ratio": 28, "vdd": 1.8, "band": 0, "fc_hz": 1.12e9, "icp": 21, "vlock": 0.9745}
    plain = tmp_path / "plain.spice"
    held = tmp_path / "held.spice"
    deck.loop_deck(str(plain), setting, list(deck.SWAPS), 25e-9, 300e-9, 18e-12, assembly=True,
                   header="header.spice", netlist="cells.spice")
    deck.loop_deck(str(held), setting, list(deck.SWAPS), 25e-9, 300e-9, 18e-12, assembly=True,
                   header="header.spice", netlist="cells.spice", hold_vtune=True)
    plain_lines = plain.read_text().replace("plain.txt", "TABLE").splitlines()
    held_lines = held.read_text().replace("held.txt", "TABLE").splitlines()
    added = [line for line in held_lines if line not in plain_lines]
    assert "vhold_vtune xpll.vtune 0 0.9745" in added
    assert all(line.startswith("*") or line.startswith("vhold_vtune") for line in added)
    assert [line for line in plain_lines if line not in held_lines] == []



# Oscillator path held alone

def test_oscillator_assembly_keeps_the_oscillator_cells_and_their_wires(tmp_path):
    progress("oscillator path: the whole PLL's oscillator instances and the wires on their nets, nothing else")
    path = tmp_path / "oscillator.spice"
    nets = deck.oscillator_assembly(str(path))
    text = path.read_text()
    lines = text.splitlines()
    assert lines[1].startswith(".subckt cindel_oscillator vdd vss ref preset en clk_enable band3")
    assert lines[-1] == ".ends cindel_oscillator"
    for cell in ("bias", "vtoi", "ring", "clkbuf", "divbuf"):
        assert any(line.startswith("x") and line.endswith(f" {cell}") for line in lines)
    for cell in ("pfd", "cp", "lpf", "prescaler", "counters", "retimer"):
        assert not any(line.startswith("x") and line.endswith(f" {cell}") for line in lines)

    # Keep the oscillator's wires and leave the loop's own nets out
    for wire in ("Cw_vtune vtune vss 5f", "Cw_out_p out_p vss 10f", "Cw_ck ck vss 8f", "Cw_ibias_n ibias_n vss 15f"):
        assert wire in lines
    for net in ("vcp", "up", "fb", "pout", "ref", "near"):
        assert not any(line.startswith(f"Cw_{net} ") for line in lines)
        assert net not in nets
    assert "Cdivider_clock ck vss 2.6e-14 $ prescaler and retimer clock gates" in lines


def test_oscillator_assembly_fails_on_a_missing_cell(tmp_path):
    progress("oscillator path: a cell that the whole PLL lacks fails")
    with pytest.raises(ValueError):
        deck.oscillator_assembly(str(tmp_path / "oscillator.spice"), cells=("bias", "nocell"))
    broken = tmp_path / "broken.spice"
    broken.write_text("* no subcircuit\nxring vdd vss vbp vbn band3 band2 band1 band0 out_p out_n ring\n")
    with pytest.raises(ValueError):
        deck.oscillator_assembly(str(tmp_path / "oscillator.spice"), source=str(broken))


def test_oscillator_deck_holds_vtune_with_the_loop_decks_inputs(tmp_path):
    progress("oscillator deck: the loop deck's inputs and reference, vtune held, the ring started apart")
    setting = {"ratio": 28, "vdd": 1.8, "band": 0, "fc_hz": 1.12e9, "icp": 21, "vlock": 0.9745}
    loop = tmp_path / "loop.spice"
    held = tmp_path / "held.spice"
    deck.loop_deck(str(loop), setting, list(deck.SWAPS), 25e-9, 300e-9, 18e-12, assembly=True,
                   header="header.spice", netlist="cells.spice")
    table = deck.oscillator_deck(str(held), setting, 25e-9, 300e-9, 18e-12, "header.spice", "cells.spice",
                                 reltol=5e-3)
    assert table == str(tmp_path / "held.txt")
    lines = held.read_text().splitlines()
    loop_lines = loop.read_text().splitlines()
    assert f".include {tmp_path / 'held_cells.spice'}" in lines
    assert "vhold_vtune xpll.vtune 0 0.9745" in lines
    assert ".ic v(xpll.vtune)=0.9745 v(xpll.out_p)=1.8 v(xpll.out_n)=0" in lines
    assert next(line for line in lines if line.startswith("xpll ")).endswith(" cindel_oscillator")

    # Give it the loop deck's sources, reference and step
    sources = [line for line in loop_lines if line[:1] in "vr" and not line.startswith("vhold")]
    assert sources and all(line in lines for line in sources)
    assert next(line for line in lines if line.startswith("tran ")) == \
        next(line for line in loop_lines if line.startswith("tran "))
    assert ".option method=trap reltol=0.005" in lines


def test_run_oscillator_reads_ring_and_reference_and_fails_without_them(tmp_path, monkeypatch):
    progress("run_oscillator: ring and reference edges from its table, and a table without the ring fails")
    setting = {"ratio": 28, "vdd": 1.8, "band": 1, "icp": 19, "vlock": 0.8163, "fc_hz": 1169.4e6}
    columns = {"ring": run.OSCILLATOR_NAMES}

    def fake_run(path):
        time = numpy.linspace(0, 100e-9, 20001)
        ring = 0.9 * (1 - numpy.cos(2 * numpy.pi * 1.12e9 * time))
        ref = numpy.where((time % PERIOD) > 0.5 * PERIOD, 1.8, 0.0)
        with open(os.path.splitext(path)[0] + ".txt", "w") as handle:
            handle.write(" ".join(("time",) + columns["ring"]) + "\n")
            for row in zip(time, ref, numpy.full_like(time, 0.8163), ring):
                handle.write(" ".join(f"{value:.9e}" for value in row[:len(columns["ring"]) + 1]) + "\n")
        return "Accepted timepoints = 15904\n"

    monkeypatch.setattr(run.spice, "run", fake_run)
    held = run.run_oscillator(str(tmp_path), setting, 12.5e-9, 100e-9, 17.9e-12, "header.spice", "cells.spice")
    assert held["steps"] == 15904
    assert held["ref"] == pytest.approx([12.5e-9, 37.5e-9, 62.5e-9, 87.5e-9], abs=1e-11)
    assert numpy.diff(held["ring"]) == pytest.approx(numpy.full(held["ring"].size - 1, 1 / 1.12e9), rel=1e-3, abs=0)
    assert held["vtune_span_v"] == pytest.approx(0.0)

    # Fail on a table without the ring
    columns["ring"] = run.OSCILLATOR_NAMES[:2]
    with pytest.raises(RuntimeError):
        run.run_oscillator(str(tmp_path), setting, 12.5e-9, 100e-9, 17.9e-12, "header.spice", "cells.spice")


# Bench's ring change over the ten cycles

def test_bench_ring_change_known_answer():
    progress("bench: a held ring that speeds up 0.1 % in its third cycle")
    hold_end = 25.6e-9
    anchor = 1.12e9
    edges = numpy.concatenate([ring_edges([(anchor, hold_end + 25e-9 * 2)]),
                               ring_edges([(anchor * 1.001, 25e-9)], start=hold_end + 50e-9)[1:]])
    edges = numpy.concatenate([edges, ring_edges([(anchor, 30e-9)], start=edges[-1])[1:]])
    references = hold_end + PERIOD * numpy.arange(5)
    held = {"ring": edges, "ref": references}
    found, values, change, index = BENCH.ring_change({"hold_end_s": hold_end}, held, 3)
    assert found == pytest.approx(anchor, rel=1e-9)
    assert values.size == 3
    assert index == 2
    assert change == pytest.approx(0.1, abs=0.01)


# Anchor read from the loop run itself

def write_ring_table(path, stop_s, divider_edge_s, vdd=1.8):
    """A ring at 1.10 GHz to 15 ns and 1.125 GHz after, with the divider's first edge at divider_edge_s."""
    time = numpy.linspace(0, stop_s, 40001)
    phase = numpy.where(time < 15e-9, 1.10e9 * time, 1.10e9 * 15e-9 + 1.125e9 * (time - 15e-9))
    ring = 0.5 * vdd * (1 - numpy.cos(2 * numpy.pi * phase))
    fb = numpy.where(time >= divider_edge_s, vdd, 0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + run.ASSEMBLY_NAMES) + "\n")
        for row in zip(time, numpy.zeros_like(time), fb, numpy.full_like(time, 0.9), ring):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_loop_run_anchors_on_its_last_periods_before_the_first_reference_edge(tmp_path, monkeypatch):
    progress("run_loop: anchor from the last ten ring periods before the reference edge, not the probe's mean")

    def fake_run(path):
        stop = float(next(line for line in open(path) if line.startswith("tran ")).split()[2])
        write_ring_table(os.path.splitext(path)[0] + ".txt", stop, 27.4e-9)
        return "Accepted timepoints = 10\n"

    def fake_judge(table, vdd, ratio, names, cycles):
        _, found = lock.edges(table, vdd, names)
        return {"edges": found}

    monkeypatch.setattr(run.spice, "run", fake_run)
    monkeypatch.setattr(run.lock, "judge_cycles", fake_judge)
    setting = {"ratio": 28, "vdd": 1.8, "band": 1, "icp": 19, "vlock": 0.8163, "fc_hz": 1169.4e6}
    decision = run.run_loop(str(tmp_path), setting, list(run.deck.SWAPS), None, 17.9e-12, "header.spice",
                            netlist="cells.spice", assembly=True, tag="loop_transistors", cycles=10)
    assert decision["hold_end_s"] == pytest.approx(25.4e-9, abs=1e-11)
    assert decision["anchor_hz"] == pytest.approx(1.125e9, rel=1e-4)
    assert decision["free_running_hz"] < 1.12e9


# Trend inside the anchor's periods

def test_anchor_trend_known_answer_in_both_directions():
    progress("anchor trend: a ring speeding up or slowing down in the anchor's periods")
    rising = ring_edges([(1.12e9, 15e-9), (1.12e9 * 1.002, 4.9e-9)])
    assert lock.anchor_trend_pct(rising, rising[-1] + 1e-12, 10) == pytest.approx(0.2, rel=0.01)
    falling = ring_edges([(1.12e9, 15e-9), (1.12e9 * 0.998, 4.9e-9)])
    assert lock.anchor_trend_pct(falling, falling[-1] + 1e-12, 10) == pytest.approx(-0.2, rel=0.01)
    steady = ring_edges([(1.12e9, 20e-9)])
    assert lock.anchor_trend_pct(steady, 20e-9, 10) == pytest.approx(0.0, abs=1e-9)


def test_anchor_trend_fails_on_too_few_or_garbled_edges():
    progress("anchor trend: too few, falling edges or one period fail")
    edges = ring_edges([(1.12e9, 20e-9)])
    with pytest.raises(ValueError):
        lock.anchor_trend_pct(edges, 5e-9, 10)
    with pytest.raises(ValueError):
        lock.anchor_trend_pct(edges[::-1], 20e-9, 10)
    with pytest.raises(ValueError):
        lock.anchor_trend_pct(edges, 20e-9, 1)


# Design-run options

def test_ring_run_length_read_and_refused():
    progress("design run: 1 us read, garbled or out-of-range lengths refused")
    assert BENCH.ring_run_us("1") == 1.0
    assert BENCH.ring_run_us(" 0.3 ") == pytest.approx(0.3)
    for text in ("", "one", "nan", "0.01", "50", None):
        with pytest.raises(ValueError):
            BENCH.ring_run_us(text)


def test_settings_read_from_an_earlier_run(tmp_path):
    progress("design run: corner, vdd and temp read from an earlier run's header, a missing file fails")
    folder = tmp_path / "out" / "spec" / "loop" / "ss"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ss\n.include models.spice\n.temp 125\n.param vdd=1.71\n")
    (folder / "cells.spice").write_text("* cells\n")
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    settings = BENCH.settings_from(str(folder))
    assert settings["corner"] == "ss"
    assert settings["vdd"] == pytest.approx(1.71)
    assert settings["temp"] == pytest.approx(125)
    assert settings["startup"] == str(tmp_path / "out" / "spice")
    (folder / "header.spice").write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(ValueError):
        BENCH.settings_from(str(folder))
    (folder / "cells.spice").unlink()
    with pytest.raises(ValueError):
        BENCH.settings_from(str(folder))
