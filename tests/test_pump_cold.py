"""Dummy node start and bias headroom tests"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from cindel import pump  # noqa: E402

VDD = 1.71
VCP = 0.45
EN_S = pump.START_EN_S
STOP_S = EN_S + pump.START_RUN_S


def start_waves(deviation, points=32001):
    """en rising at EN_S over 30 ps, vcp held, and the dummy node at vcp plus deviation(time)."""
    time = numpy.linspace(0, STOP_S, points)
    enable = VDD * numpy.clip((time - EN_S) / 30e-12 + 0.5, 0, 1)
    return {
        "time": time,
        "v(en)": enable,
        "v(vcp)": numpy.full_like(time, VCP),
        "v(xcp.dummy)": VCP + deviation(time),
    }


def decay(height, tau):
    """A deviation that starts at en and decays with time constant tau."""
    return lambda time: numpy.where(time < EN_S, height, height * numpy.exp(-(time - EN_S) / tau))


# Settle time

def test_settle_of_a_known_decay():
    print("settle of a 100 mV decay with a 200 ns time constant into 5 mV")
    expected = 200e-9 * math.log(0.1 / 5e-3)
    found = pump.settle_time(start_waves(decay(0.1, 200e-9)), VDD)
    assert found * 1e9 == pytest.approx(expected * 1e9, abs=1.0)


def test_settle_is_the_same_below_vcp():
    print("settle of the same decay below vcp")
    above = pump.settle_time(start_waves(decay(0.1, 200e-9)), VDD)
    below = pump.settle_time(start_waves(decay(-0.1, 200e-9)), VDD)
    assert below * 1e9 == pytest.approx(above * 1e9, abs=0.5)


def test_settle_grows_with_the_time_constant():
    print("settle of a slower decay is twice as long")
    fast = pump.settle_time(start_waves(decay(0.1, 200e-9)), VDD)
    slow = pump.settle_time(start_waves(decay(0.1, 400e-9)), VDD)
    assert slow * 1e9 == pytest.approx(2 * fast * 1e9, abs=2.0)


def test_settle_takes_the_last_entry():
    print("settle after a kick that leaves the band again")
    kick = lambda time: decay(0.1, 200e-9)(time) + numpy.where((time > 1.5e-6) & (time < 1.55e-6), 0.01, 0.0)
    found = pump.settle_time(start_waves(kick), VDD)
    assert found * 1e9 == pytest.approx((1.55e-6 - EN_S) * 1e9, abs=1.0)


def test_settle_ignores_the_node_before_en():
    print("settle of a node far off before en and in the band after it")
    jump = lambda time: numpy.where(time < EN_S - 1e-9, 1.0, 1e-3)
    assert pump.settle_time(start_waves(jump), VDD) == 0.0


def test_settle_band_is_the_threshold():
    print("settle into a wider band is shorter")
    waves = start_waves(decay(0.1, 200e-9))
    wide = pump.settle_time(waves, VDD, band=10e-3)
    assert wide * 1e9 == pytest.approx(200 * math.log(10), abs=1.0)


def test_settle_fails_when_the_node_never_settles():
    print("a node still 50 mV off at the end fails")
    with pytest.raises(RuntimeError):
        pump.settle_time(start_waves(lambda time: numpy.full_like(time, 0.05)), VDD)


def test_settle_fails_when_the_run_ends_too_soon():
    print("a node that enters the band just before the end fails")
    late = (STOP_S - 100e-9 - EN_S) / math.log(0.1 / 5e-3)
    with pytest.raises(RuntimeError):
        pump.settle_time(start_waves(decay(0.1, late)), VDD)


@pytest.mark.parametrize("name", ["time", "v(en)", "v(vcp)", "v(xcp.dummy)"])
def test_settle_fails_without_a_probe(name):
    print(f"a start run without {name} fails")
    waves = start_waves(decay(0.1, 200e-9))
    del waves[name]
    with pytest.raises(ValueError):
        pump.settle_time(waves, VDD)


def test_settle_fails_on_garbled_waves():
    print("a start run with nan or short vectors fails")
    waves = start_waves(decay(0.1, 200e-9))
    waves["v(xcp.dummy)"][100] = numpy.nan
    with pytest.raises(ValueError):
        pump.settle_time(waves, VDD)
    waves = start_waves(decay(0.1, 200e-9))
    waves["v(vcp)"] = waves["v(vcp)"][:-1]
    with pytest.raises(ValueError):
        pump.settle_time(waves, VDD)


def test_settle_fails_without_one_rise_of_en():
    print("a start run where en stays low or toggles fails")
    waves = start_waves(decay(0.1, 200e-9))
    waves["v(en)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        pump.settle_time(waves, VDD)
    waves = start_waves(decay(0.1, 200e-9))
    waves["v(en)"][(waves["time"] > 1e-6) & (waves["time"] < 1.1e-6)] = 0.0
    with pytest.raises(ValueError):
        pump.settle_time(waves, VDD)


def test_bias_wait_is_80_reference_cycles():
    print("bias wait of the sequencer")
    assert pump.bias_wait() * 1e9 == pytest.approx(2000.0, abs=1e-6)


# Decks

def test_start_deck_raises_en_once_with_the_switches_idle(tmp_path):
    print("start deck: en rises once, switches idle, one run a level")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    path = tmp_path / "start.spice"
    tables = pump.start_deck(str(path), str(header), str(netlist), VDD, 23, [0.45, 1.26])
    text = path.read_text()
    assert len(tables) == 2
    assert "ven en_source 0 {vdd}" not in text
    assert text.count("ven en_source 0 pwl(") == 1
    assert "vupb upb_source 0 {vdd}" in text and "vdnb dnb_source 0 {vdd}" in text
    assert "vup up_source 0 0" in text and "vdn dn_source 0 0" in text
    assert text.count("tran ") == 2 and "alter vhold dc = 1.260000" in text


def test_headroom_deck_prints_every_stack_at_every_level(tmp_path):
    print("headroom deck: every stack at both levels")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    path = tmp_path / "headroom.spice"
    pump.headroom_deck(str(path), str(header), str(netlist), VDD, 23, [0.45, 1.26])
    text = path.read_text()
    for _, device, kind in pump.BIAS_STACKS:
        for index in (0, 1):
            assert f"print vds_{index}_{device.replace('.', '_')}" in text
        assert f"@m.{device}.msky130_fd_pr__{kind}[vds]" in text
    assert text.count("op\n") == 2


# Headroom

def headroom_text(values):
    """Printed lines of a headroom run, values[device] a list of one voltage a level."""
    lines = []
    for device, levels in values.items():
        for index, value in enumerate(levels):
            lines.append(f"vds_{index}_{device.replace('.', '_')} = {value}")
    return "\n".join(lines) + "\n"


def all_stacks(value):
    return {device: [value, value] for _, device, _ in pump.BIAS_STACKS}


def test_headroom_takes_the_least_level_in_both_orders():
    print("headroom picks the lower of two levels, either order")
    values = all_stacks(0.4)
    values["xcp.xdummy_pbias_sink"] = [0.25, 0.18]
    values["xcp.xdummy_tail"] = [0.21, 0.63]
    result = pump.stack_headroom(headroom_text(values), 2)
    assert result["xcp.xdummy_pbias_sink"] * 1e3 == pytest.approx(180.0, abs=1e-6)
    assert result["xcp.xdummy_tail"] * 1e3 == pytest.approx(210.0, abs=1e-6)
    assert result["xbias.xamp_tail"] * 1e3 == pytest.approx(400.0, abs=1e-6)


def test_headroom_fails_on_a_missing_stack():
    print("headroom without one stack's line fails")
    values = all_stacks(0.4)
    del values["xbias.xamp_tail"]
    with pytest.raises(RuntimeError):
        pump.stack_headroom(headroom_text(values), 2)


def test_headroom_fails_on_a_missing_level():
    print("headroom with one level missing fails")
    with pytest.raises(RuntimeError):
        pump.stack_headroom(headroom_text(all_stacks(0.4)), 3)
    with pytest.raises(ValueError):
        pump.stack_headroom(headroom_text(all_stacks(0.4)), 0)


def test_headroom_fails_on_a_garbled_value():
    print("headroom with a negative or nan voltage fails")
    for bad in (-0.1, float("nan")):
        values = all_stacks(0.4)
        values["xcp.xref_mirror"] = [0.3, bad]
        with pytest.raises(RuntimeError):
            pump.stack_headroom(headroom_text(values), 2)
