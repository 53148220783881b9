"""Pump ripple tests"""

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import pump  # noqa: E402

PERIOD_S = 25e-9
SUPPLY = 1.8

# Zero-charge offset of the stand-in pump, and the 40 MHz ripple it leaves
ZERO_S = 13e-12
RIPPLE_A = 2.5e-9


def line_of_charge(offsets_asked):
    """Stand-in for run_round whose net charge rises through zero at ZERO_S."""

    def run_round(folder, tag, header, netlist, vdd, conditions, offsets, quick=True):
        offsets_asked.append((tag, quick))
        return [[(offset, 40e-6 * (offset - ZERO_S)) for offset in values] for values in offsets]
    return run_round


def ripple_writer(amplitude, runs):
    """Stand-in for ngspice on the ripple deck: a 40 MHz cosine of the given amplitude on a DC leak."""

    def run(path):
        runs.append(os.path.basename(path))
        time = numpy.linspace(0, pump.FIRST_EDGE_S + 2 * PERIOD_S, 20001)
        current = amplitude * numpy.cos(2 * math.pi * time / PERIOD_S + 0.4) + 1e-9
        edges = ((time - pump.FIRST_EDGE_S) % PERIOD_S) < 0.5 * PERIOD_S
        table = numpy.column_stack([time, SUPPLY * edges, SUPPLY * edges, current])
        numpy.savetxt(f"{os.path.splitext(path)[0]}_0.txt", table, header="time v(ref) v(fb) i(vhold)", comments="")
        return ""
    return run


def netlist_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return str(header), str(netlist)


def test_ripple_of_a_known_current(tmp_path, monkeypatch):
    print("ripple of 2.5 nA at 40 MHz on a 1 nA leak, at the zero of 13 ps")
    header, netlist = netlist_files(tmp_path)
    asked, runs = [], []
    monkeypatch.setattr(pump, "run_round", line_of_charge(asked))
    monkeypatch.setattr(pump.spice, "run", ripple_writer(RIPPLE_A, runs))
    result = pump.pump_ripple(str(tmp_path), header, netlist, SUPPLY, 22, 0.87)
    print(f"offset {result['offset_s'] * 1e12:.3f} ps, fundamental {result['fundamental_amps'] * 1e9:.4f} nA")

    # Search with full decks, then run the ripple deck once
    assert asked == [("ripple_search_0", False), ("ripple_search_1", False)]
    assert runs == ["ripple.spice"]
    assert result["offset_s"] * 1e12 == pytest.approx(ZERO_S * 1e12, abs=1e-6)
    assert result["fundamental_amps"] * 1e9 == pytest.approx(RIPPLE_A * 1e9, rel=1e-3)

    # Check the ripple run's feedback edges sit at the zero found
    deck = (tmp_path / "ripple.spice").read_text()
    assert "* condition 0, code 22, vcp 0.8700 V" in deck
    rises = pump.FIRST_EDGE_S + PERIOD_S * numpy.arange(2) + ZERO_S
    assert f"alter @vfb[pwl] = [ {pump.pwl_points(rises, SUPPLY)} ]" in deck


def test_ripple_scales_with_the_current(tmp_path, monkeypatch):
    print("ripple of 5 nA reads twice that of 2.5 nA")
    header, netlist = netlist_files(tmp_path)
    monkeypatch.setattr(pump, "run_round", line_of_charge([]))
    found = []
    for amplitude in (RIPPLE_A, 2 * RIPPLE_A):
        monkeypatch.setattr(pump.spice, "run", ripple_writer(amplitude, []))
        found.append(pump.pump_ripple(str(tmp_path), header, netlist, SUPPLY, 22, 0.87)["fundamental_amps"])
    assert found[1] / found[0] == pytest.approx(2.0, rel=1e-6)


def test_ripple_without_its_table_fails(tmp_path, monkeypatch):
    print("a ripple run that wrote no table fails")
    header, netlist = netlist_files(tmp_path)
    monkeypatch.setattr(pump, "run_round", line_of_charge([]))
    monkeypatch.setattr(pump.spice, "run", lambda path: "")
    with pytest.raises(ValueError):
        pump.pump_ripple(str(tmp_path), header, netlist, SUPPLY, 22, 0.87)
