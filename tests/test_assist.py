"""Relock assist packets: the walker's table, the model's rule and the deck's schedule"""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import assist, behavioural, parameters

PERIOD = 25e-9
CASES = os.path.join(ROOT, "tests", "cases")


def test_packet_seconds_known_answer():
    print("a step's charge in the pump's time, 85 ns at N = 14 and 42 ns at N = 28")
    assert assist.packet_seconds(14) == pytest.approx(84.7e-9, rel=0.01, abs=0)
    assert assist.packet_seconds(28) == pytest.approx(42.3e-9, rel=0.01, abs=0)
    with pytest.raises(ValueError):
        assist.packet_seconds(0)


def test_half_cycles_known_answer():
    print("packet lengths in half cycles and in whole cycles")
    assert assist.packet_half_cycles(14, 1) == 7
    assert assist.packet_half_cycles(21, 1) == 5
    assert assist.packet_half_cycles(28, 1) == 3
    assert assist.packet_half_cycles(14, 2) == 6
    assert assist.packet_half_cycles(28, 2) == 4
    with pytest.raises(ValueError):
        assist.packet_half_cycles(14, 3)


def test_walker_table_follows_the_model_rule():
    print("the walker's table and delay are the model's rule")
    table, delay = assist.walker_rule()
    assert delay == parameters.ASSIST_DELAY_CYCLES
    for ratio in assist.RATIOS:
        assert table[ratio] == assist.packet_half_cycles(ratio), f"N = {ratio}"


def test_walker_rule_garbled_fails(tmp_path):
    print("a walker source with a row of the table missing or no delay fails")
    text = open(assist.WALKER).read()
    cut = tmp_path / "cut.sv"
    cut.write_text(text.replace("5'd21:   packet_cycles", "5'd31:   packet_cycles"))
    with pytest.raises(ValueError):
        assist.walker_rule(str(cut))
    undelayed = tmp_path / "undelayed.sv"
    undelayed.write_text(text.replace("ASSIST_DELAY =", "ASSIST_WAIT ="))
    with pytest.raises(ValueError):
        assist.walker_rule(str(undelayed))


def test_packet_sign_and_timing():
    print("step up gives assist_up after the load, step down assist_down")
    change = 1e-6 + 0.5 * PERIOD
    start, stop, sign = assist.packet(change, 14, 15)
    assert sign == 1
    assert start == pytest.approx(change - 0.5 * PERIOD + parameters.ASSIST_DELAY_CYCLES * PERIOD)
    assert start > change
    assert stop - start == pytest.approx(assist.packet_half_cycles(15) * 0.5 * PERIOD, rel=1e-6, abs=0)
    start, stop, sign = assist.packet(change, 15, 14)
    assert sign == -1
    assert stop - start == pytest.approx(assist.packet_half_cycles(14) * 0.5 * PERIOD, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        assist.packet(change, 14, 16)


def test_assist_changes_split_by_sign():
    print("packets become level changes of assist_up and assist_down")
    up, down = behavioural.assist_changes([(3e-7, 4e-7, -1), (1e-7, 2e-7, 1)])
    assert up == [(1e-7, 1), (2e-7, 0)]
    assert down == [(3e-7, 1), (4e-7, 0)]
    assert behavioural.assist_changes([]) == ([], [])
    for garbled in ([(1e-7, 2e-7, 0)], [(2e-7, 1e-7, 1)], [(1e-7, 3e-7, 1), (2e-7, 4e-7, 1)]):
        with pytest.raises(ValueError):
            behavioural.assist_changes(garbled)


def test_deck_drives_the_assist_into_the_pump(tmp_path):
    print("a scheduled packet reaches the pump's switches, and the logic refuses a schedule")
    fits = behavioural.nominal_fits(1.8)
    loop = behavioural.Loop("pll", ratio=21, band=8, icp=22, vtune=0.9, reference=[50e-9, 75e-9])
    loop.assist = [(60e-9, 110e-9, 1)]
    path = tmp_path / "assist.spice"
    behavioural.write_deck(str(path), fits, [loop], 200e-9, behavioural.MAX_STEP_S, "header.spice")
    text = path.read_text()
    assert "max(v(up, vss), v(assist_up, vss))" in text
    assert "max(v(dn, vss), v(assist_down, vss))" in text
    assert "vpll_assist_up pll_assist_up_source 0 pwl(" in text
    instance = [line for line in text.splitlines() if line.startswith("xpll ")][0]
    assert instance.split()[-5:-3] == ["pll_assist_up_d", "pll_assist_down_d"]
    with pytest.raises(ValueError):
        behavioural.write_deck(str(path), fits, [loop], 200e-9, behavioural.MAX_STEP_S, "header.spice",
                               logic={"reset_release_s": 100e-9}, reference=[50e-9, 75e-9])
