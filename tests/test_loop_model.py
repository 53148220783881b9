"""Loop model parameters, band choice and stimulus placement"""

import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import parameters, run, tuning

NAMES = ("v(ref)", "v(fb)", "v(vtune)", "v(out_p)")


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Pump code and lock voltage

def test_pump_code_follows_ratio_and_centre():
    assert parameters.pump_code(28, 1120e6) == 22
    assert parameters.pump_code(28, 1152.6e6) == 21
    assert parameters.pump_code(14, 1120e6) == 11
    assert parameters.pump_code(28, 560e6) == 44


def test_lock_voltage_sign_and_size():
    assert parameters.lock_voltage(28, 1120e6, 0.9) == pytest.approx(0.9)
    below = parameters.lock_voltage(28, 1152.6e6, 0.9)
    assert below == pytest.approx(0.9 - 32.6e6 / (0.556 * 1152.6e6))
    assert parameters.lock_voltage(28, 1000e6, 0.9) > 0.9


def test_bits_are_msb_first_and_bounded():
    assert parameters.bits(19, 5) == [1, 0, 0, 1, 1]
    assert parameters.bits(1, 4) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        parameters.bits(32, 5)
    with pytest.raises(ValueError):
        parameters.bits(-1, 4)


# First reference edge

def write_table(path, fb_edge_s):
    time = numpy.linspace(0, 40e-9, 4001)
    fb = numpy.where(time >= fb_edge_s, 1.8, 0.0) if fb_edge_s is not None else numpy.zeros_like(time)
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + NAMES) + "\n")
        for row in zip(time, numpy.zeros_like(time), fb, numpy.zeros_like(time), numpy.zeros_like(time)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_reference_leads_a_late_divider_edge(tmp_path):
    path = tmp_path / "late.txt"
    write_table(path, 20e-9)
    reference, divider = run.first_reference_edge(str(path), 1.8, NAMES)
    assert divider == pytest.approx(20e-9, abs=20e-12)
    assert reference == pytest.approx(18e-9, abs=20e-12)


def test_reference_lags_an_early_divider_edge(tmp_path):
    path = tmp_path / "early.txt"
    write_table(path, 1e-9)
    reference, divider = run.first_reference_edge(str(path), 1.8, NAMES)
    assert reference - divider == pytest.approx(2e-9, rel=1e-6, abs=0)


def test_missing_divider_edge_fails(tmp_path):
    path = tmp_path / "none.txt"
    write_table(path, None)
    with pytest.raises(RuntimeError):
        run.first_reference_edge(str(path), 1.8, NAMES)


def test_garbled_probe_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(ref)\n1 x\n")
    with pytest.raises(ValueError):
        run.first_reference_edge(str(path), 1.8, NAMES)


# Band choice through the shared search

def curve(centre, gain=0.6):
    voltages = numpy.array([0.45, 0.7, 0.9, 1.1, 1.35])
    return voltages, centre * (1 + gain * (voltages - 0.9))


def test_choose_setting_measures_one_band_and_keeps_its_curve(monkeypatch):
    progress("setting: one candidate asked of the shared band choice, its curve kept")
    asked = {}
    curves = {4: curve(1000e6), 5: curve(1120e6)}

    def choose_band(folder, header, vdd, ratio, netlist=None, candidates=3):
        asked.update(netlist=netlist, candidates=candidates)
        return {"ratio": ratio, "vdd": vdd, "band": 5, "fc_hz": 1120e6, "icp": 20, "vlock": 0.9, "curves": curves}

    monkeypatch.setattr(tuning, "choose_band", choose_band)
    setting = run.choose_setting("unused", "header.spice", "cells.spice", 1.8, 28)
    assert asked == {"netlist": "cells.spice", "candidates": 1}
    assert setting["band"] == 5
    assert setting["curve"] is curves[5]


def test_choose_setting_passes_on_a_failed_search(monkeypatch):
    progress("setting: a band search that finds no band fails")

    def choose_band(*arguments, **keywords):
        raise RuntimeError("no measured band covers 1120 MHz")

    monkeypatch.setattr(tuning, "choose_band", choose_band)
    with pytest.raises(RuntimeError):
        run.choose_setting("unused", "header.spice", "cells.spice", 1.8, 28)


# Run lengths of the probe and the ten cycles

class Stopped(Exception):
    """Raised in place of the loop run, once its deck is written."""


def tran_stop(path):
    with open(path) as handle:
        line = next(line for line in handle if line.startswith("tran "))
    return float(line.split()[2])


def write_probe_table(path, divider_edge_s, stop_s, frequency=1.12e9, vdd=1.8):
    time = numpy.linspace(0, stop_s, 20001)
    ring = 0.5 * vdd * (1 + numpy.sin(2 * numpy.pi * frequency * time))
    fb = numpy.where(time >= divider_edge_s, vdd, 0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + run.ASSEMBLY_NAMES) + "\n")
        for row in zip(time, numpy.zeros_like(time), fb, numpy.full_like(time, 0.9), ring):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_probe_and_loop_stop_where_the_cycles_end(tmp_path, monkeypatch):
    progress("run lengths: probe 35 ring periods, loop a quarter period past the tenth cycle")
    decks = []

    def fake_run(path):
        decks.append(path)
        if len(decks) == 2:
            raise Stopped()
        write_probe_table(os.path.splitext(path)[0] + ".txt", 27.4e-9, tran_stop(path))
        return "Accepted timepoints = 10\n"

    monkeypatch.setattr(run.spice, "run", fake_run)
    setting = {"ratio": 28, "vdd": 1.8, "band": 1, "icp": 19, "vlock": 0.8163, "fc_hz": 1169.4e6}
    with pytest.raises(Stopped):
        run.run_loop(str(tmp_path), setting, list(run.deck.SWAPS), None, 17.9e-12, "header.spice",
                     netlist="cells.spice", assembly=True, tag="loop_transistors", cycles=10)
    assert tran_stop(decks[0]) == pytest.approx(35 / 1.12e9, rel=1e-4, abs=0)
    assert tran_stop(decks[1]) == pytest.approx(25.4e-9 + 10.25 * 25e-9, abs=20e-12)


def test_probe_without_a_divider_edge_fails(tmp_path, monkeypatch):
    progress("run lengths: a divider edge after the probe's end fails")

    def fake_run(path):
        write_probe_table(os.path.splitext(path)[0] + ".txt", 40e-9, tran_stop(path))
        return "Accepted timepoints = 10\n"

    monkeypatch.setattr(run.spice, "run", fake_run)
    setting = {"ratio": 28, "vdd": 1.8, "band": 1, "icp": 19, "vlock": 0.8163, "fc_hz": 1169.4e6}
    with pytest.raises(RuntimeError):
        run.run_loop(str(tmp_path), setting, list(run.deck.SWAPS), None, 17.9e-12, "header.spice",
                     netlist="cells.spice", assembly=True, tag="loop_transistors", cycles=10)


# Model fits from runs made beside the transistor loop

def test_loop_stop_known_answer():
    progress("loop stop: ten cycles and a quarter period after a reference edge at 25 ns")
    assert run.loop_stop(25e-9, 10) == pytest.approx(25e-9 + 10.25 / parameters.REFERENCE_HZ, rel=1e-6, abs=0)
    assert run.loop_stop(25e-9, 10) > run.loop_stop(25e-9, 9)


def test_model_fits_take_the_measured_blocks(monkeypatch):
    progress("model fits: measured blocks pass through, and only the ramp runs, up to the moved curve's top")
    from model import fits as block_fits

    voltages = numpy.linspace(0.45, 1.35, 9)
    frequencies = numpy.linspace(900e6, 1300e6, 9)
    setting = {"vdd": 1.8, "band": 2, "icp": 20, "vlock": 0.9, "curve": (voltages, frequencies)}
    detector = {"reset_s": 321e-12, "ref_to_up_s": 173e-12, "fb_to_dn_s": 172e-12, "near_window_s": 920e-12}
    measured = {"currents": {(20, 0.9): (40e-6, -39e-6)}, "detector": detector, "divider_delay_s": 892e-12,
                "filter": ({"r1": 13e3}, {"vcp_f": 188e-15})}
    ramps = []

    def ramp(folder, header, netlist, vdd, top_hz):
        ramps.append(top_hz)
        return 1650e6, True

    def refuse(*arguments, **keywords):
        raise AssertionError("a block was measured again")

    monkeypatch.setattr(block_fits, "run_divider_ramp", ramp)
    monkeypatch.setattr(run, "measure_blocks", refuse)
    monkeypatch.setattr(run, "measure_pump", refuse)

    # Anchor 10 MHz below the curve at the preset, so the curve moves up in vtune
    fits = run.model_fits("folder", "header", "netlist", setting, 1090e6, measured)
    assert fits["curve_offset_v"] > 0
    assert fits["divider"] == {"delay_s": 892e-12, "fmax_hz": 1650e6, "fmax_is_ramp_top": True}
    assert fits["detector"] == detector
    assert fits["filter"] == {"r1": 13e3}
    assert fits["loads"] == {"vcp_f": 188e-15}
    assert fits["currents"] == {(20, 0.9): (40e-6, -39e-6)}

    # Check that the ramp's top follows the moved curve, not the measured one
    from model import behavioural
    moved = behavioural.extended_curve(fits, 2)[1].max()
    assert ramps == [pytest.approx(block_fits.RAMP_TOP_SHARE * moved)]
    unmoved = behavioural.extended_curve({"vdd": 1.8, "curves": {2: (voltages, frequencies)}}, 2)[1].max()
    assert moved != pytest.approx(unmoved)


def test_model_fits_fail_without_a_measured_block(monkeypatch):
    progress("model fits: a measured set without the divider's delay fails")
    from model import fits as block_fits

    monkeypatch.setattr(block_fits, "run_divider_ramp", lambda *arguments: (1650e6, True))
    voltages = numpy.linspace(0.45, 1.35, 9)
    setting = {"vdd": 1.8, "band": 2, "icp": 20, "vlock": 0.9,
               "curve": (voltages, numpy.linspace(900e6, 1300e6, 9))}
    detector = {"reset_s": 1e-12, "ref_to_up_s": 1e-12, "fb_to_dn_s": 1e-12, "near_window_s": 1e-12}
    with pytest.raises(KeyError):
        run.model_fits("folder", "header", "netlist", setting, 1090e6,
                       {"currents": {}, "detector": detector, "filter": ({}, {})})
