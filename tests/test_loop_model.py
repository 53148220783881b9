"""Loop model parameters, band choice and stimulus placement"""

import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import parameters, run, tuning

NAMES = ("v(ref)", "v(fb)", "v(vtune)", "v(out_p)")


# Pump code and lock voltage

def test_pump_code_follows_ratio_and_centre():
    assert parameters.pump_code(28, 1120e6) == 20
    assert parameters.pump_code(28, 1152.6e6) == 19
    assert parameters.pump_code(14, 1120e6) == 10
    assert parameters.pump_code(28, 560e6) == 40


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


# Band choice

def curve(centre, gain=0.6):
    voltages = numpy.array([0.45, 0.7, 0.9, 1.1, 1.35])
    return voltages, centre * (1 + gain * (voltages - 0.9))


def test_pick_band_prefers_the_central_lock_voltage_in_both_orders():
    near = curve(1150e6)
    far = curve(1000e6)
    for curves in ({1: near, 2: far}, {2: far, 1: near}):
        band, lock = tuning.pick_band(curves, 1120e6, 1.8)
        assert band == 1
        assert lock == pytest.approx(0.9 - 30e6 / (0.6 * 1150e6), abs=1e-3)


def test_pick_band_refuses_when_no_band_covers():
    with pytest.raises(RuntimeError):
        tuning.pick_band({0: curve(700e6)}, 1120e6, 1.8)


def test_pick_band_skips_a_curve_that_does_not_rise():
    voltages, values = curve(1120e6)
    bent = (voltages, values[::-1])
    band, _ = tuning.pick_band({3: bent, 4: curve(1100e6)}, 1120e6, 1.8)
    assert band == 4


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
    assert reference - divider == pytest.approx(2e-9)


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
