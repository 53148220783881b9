"""Filter load measurement tests"""

import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import measure, spice
from model import behavioural, fits

CELL = {"r1": 13.4e3, "c1": 28e-12, "c2": 0.384e-12, "r3": 10e3, "c3": 0.295e-12}


def pin_current(capacitance, frequency, conductance=0.0):
    """Current into a pin of capacitance and conductance under a unit AC voltage."""
    frequency = numpy.asarray(frequency, dtype=float)
    return conductance + 2j * numpy.pi * frequency * capacitance


def write_table(path, frequency, columns):
    """A wrdata table with a frequency column and the given real columns."""
    names = ["frequency"] + list(columns)
    rows = numpy.column_stack([frequency] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def filter_columns(frequency, pump_f, vtoi_f):
    """Every column of the filter deck's table for the cell CELL and the given pin loads."""
    s = 2j * numpy.pi * frequency
    admittance = (s * CELL["c2"] + s * CELL["c1"] / (1 + s * CELL["r1"] * CELL["c1"])
                  + s * CELL["c3"] / (1 + s * CELL["r3"] * CELL["c3"]))
    vcp = 1 / admittance
    nodes = {"vcp": vcp, "zero": vcp / (1 + s * CELL["r1"] * CELL["c1"]),
             "tune": vcp / (1 + s * CELL["r3"] * CELL["c3"]),
             "pump": pin_current(pump_f, frequency), "vtoi": pin_current(vtoi_f, frequency)}
    columns = {}
    for name, values in nodes.items():
        columns[f"{name}_re"] = values.real
        columns[f"{name}_im"] = values.imag
    return columns


# Pin capacitance

def test_pin_capacitance_known_answer():
    print("188 fF with a leak of 1 MOhm reads 188 fF")
    found = fits.pin_capacitance(fits.FILTER_HZ, pin_current(188e-15, fits.FILTER_HZ, 1e-6))
    assert found == pytest.approx(188e-15, rel=0.01, abs=0)
    assert found != pytest.approx(2 * 188e-15, rel=0.3, abs=0)


def test_pin_capacitance_reversed_current_fails():
    print("current out of the pin reads as a negative load and fails")
    with pytest.raises(RuntimeError):
        fits.pin_capacitance(fits.FILTER_HZ, -pin_current(188e-15, fits.FILTER_HZ))


def test_pin_capacitance_garbled_input_fails():
    print("too few points in band, unmatched lengths, a value beyond any pin, not finite")
    with pytest.raises(ValueError):
        fits.pin_capacitance([1e4, 1e8, 1e9], pin_current(1e-13, [1e4, 1e8, 1e9]))
    with pytest.raises(ValueError):
        fits.pin_capacitance(fits.FILTER_HZ, pin_current(1e-13, fits.FILTER_HZ)[:-1])
    with pytest.raises(RuntimeError):
        fits.pin_capacitance(fits.FILTER_HZ, pin_current(1e-9, fits.FILTER_HZ))
    with pytest.raises(RuntimeError):
        fits.pin_capacitance(fits.FILTER_HZ, numpy.full(fits.FILTER_HZ.size, numpy.nan, dtype=complex))


def test_pin_drive_reads_a_known_capacitor(tmp_path):
    print("ngspice: 150 fF beside 1 MOhm on a driven pin reads 150 fF")
    table = tmp_path / "pin.txt"
    lines = [
        "* known pin load",
        "vmid mid 0 0.9",
        "cknown pin 0 150f",
        "rknown pin 0 1meg",
    ]
    lines += fits.pin_drive("known", "pin", "mid")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"ac dec 5 {fits.FILTER_HZ[0]:g} {fits.FILTER_HZ[-1]:g}"]
    lines += fits.pin_vectors("known")
    lines += [f"wrdata {table} known_re known_im", ".endc", ".end"]
    deck = tmp_path / "pin.spice"
    deck.write_text("\n".join(lines) + "\n")
    spice.run(str(deck))
    waves = measure.load_table(str(table))
    frequency = waves.get("frequency", waves.get("time"))
    found = fits.pin_capacitance(frequency, waves["known_re"] + 1j * waves["known_im"])
    assert found == pytest.approx(150e-15, rel=0.02, abs=0)


# Loaded filter

def test_read_filter_gives_cell_and_loads(tmp_path):
    print("table of a cell with 188 fF on vcp and 109 fF on vtune")
    path = tmp_path / "filter.txt"
    write_table(path, fits.FILTER_HZ, filter_columns(fits.FILTER_HZ, 188e-15, 109e-15))
    cell, loads = fits.read_filter(str(path))
    for name, value in CELL.items():
        assert cell[name] == pytest.approx(value, rel=1e-4, abs=0), name
    assert loads["vcp_f"] == pytest.approx(188e-15, rel=0.01, abs=0)
    assert loads["vtune_f"] == pytest.approx(109e-15, rel=0.01, abs=0)


def test_read_filter_missing_or_short_table_fails(tmp_path):
    print("no table, and a table without the pin columns, fail")
    with pytest.raises(ValueError):
        fits.read_filter(str(tmp_path / "absent.txt"))
    columns = filter_columns(fits.FILTER_HZ, 188e-15, 109e-15)
    del columns["vtoi_re"], columns["vtoi_im"]
    path = tmp_path / "filter.txt"
    write_table(path, fits.FILTER_HZ, columns)
    with pytest.raises(RuntimeError):
        fits.read_filter(str(path))


def test_loaded_filter_puts_each_load_on_its_node():
    print("the pump's load joins C2 and the V-to-I's joins C3, not the other way")
    values = fits.loaded_filter(CELL, {"vcp_f": 188e-15, "vtune_f": 109e-15})
    assert values["c2"] == pytest.approx(0.572e-12, rel=1e-9, abs=0)
    assert values["c3"] == pytest.approx(0.404e-12, rel=1e-9, abs=0)
    assert values["r1"] == CELL["r1"] and values["c1"] == CELL["c1"] and values["r3"] == CELL["r3"]


def test_filter_deck_holds_the_idle_pump_and_the_v_to_i(tmp_path):
    print("filter deck: pump idle at code 22, both pins driven from the bias cell's vmid")
    table = fits.filter_deck(str(tmp_path / "filter.spice"), "header.spice", None, 1.71)
    text = (tmp_path / "filter.spice").read_text()
    assert table == str(tmp_path / "filter.txt")
    for piece in ("vup up 0 0", "vdn dn 0 0", "vupb upb 0 1.71", "vicp4 icp4 0 1.71", "vicp2 icp2 0 1.71",
                  "vicp1 icp1 0 1.71", "vicp3 icp3 0 0", "vicp0 icp0 0 0", "xbias vdd 0 en vmid_bias",
                  "pump_vcp cp", "xvtoi vdd 0 vtoi_vtune vmid_bias",
                  "epump_hold pump_hold 0 vmid_bias 0 1", "vvtoi_drive vtoi_vtune vtoi_hold dc 0 ac 1",
                  "set num_threads=1", "pump_re pump_im vtoi_re vtoi_im"):
        assert piece in text, piece


# Behavioural deck

def test_behavioural_deck_carries_the_loads(tmp_path):
    print("the behavioural loop places the measured loads beside the lpf cell, and refuses fits without them")
    fits_a = behavioural.nominal_fits(1.8)
    fits_a["loads"] = {"vcp_f": 201e-15, "vtune_f": 97e-15}
    loop = behavioural.Loop("pll", ratio=28, band=0, icp=20, vtune=0.9)
    loop.reference = behavioural.locked_reference(fits_a, loop, 1e-6)
    path = tmp_path / "deck.spice"
    behavioural.write_deck(str(path), fits_a, [loop], 1e-6, behavioural.MAX_STEP_S, "header.spice")
    text = path.read_text()
    assert "cpump_load vcp vss 2.0100e-13" in text
    assert "cvtoi_load vtune vss 9.7000e-14" in text
    del fits_a["loads"]
    with pytest.raises(KeyError):
        behavioural.write_deck(str(path), fits_a, [loop], 1e-6, behavioural.MAX_STEP_S, "header.spice")


# Loop decks with behavioural blocks

def test_loop_netlist_loads_the_filter_for_behavioural_blocks():
    print("loop deck: a behavioural pump or oscillator leaves its measured load beside the lpf cell")
    from model import deck, run

    setting = run.model_setting(28, 1.8, 1.12e9)
    setting["loads"] = {"vcp_f": 201e-15, "vtune_f": 97e-15}
    reference = deck.reference_source(25e-9)
    text = "\n".join(deck.loop_netlist(setting, [], reference))
    assert "cpump_load vcp 0 2.0100e-13" in text and "cvtoi_load vtune 0 9.7000e-14" in text
    text = "\n".join(deck.loop_netlist(setting, ["pump"], reference))
    assert "cpump_load" not in text and "cvtoi_load vtune 0 9.7000e-14" in text
    text = "\n".join(deck.loop_netlist(setting, list(deck.SWAPS), reference))
    assert "cpump_load" not in text and "cvtoi_load" not in text
    del setting["loads"]
    with pytest.raises(KeyError):
        deck.loop_netlist(setting, [], reference)
