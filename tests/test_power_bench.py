"""Power bench tests"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power  # noqa: E402


def test_constant_supply_current():
    time = numpy.linspace(0, 100e-9, 101)
    current = numpy.full_like(time, -2e-3)
    assert power.average_power(time, current, 1.8, 50e-9) == pytest.approx(3.6e-3, rel=1e-9)


def test_window_excludes_start_up():
    time = numpy.linspace(0, 100e-9, 1001)
    current = numpy.where(time < 50e-9, -10e-3, -1e-3)
    assert power.average_power(time, current, 1.8, 50e-9) == pytest.approx(1.8e-3, rel=1e-3)
    assert power.average_power(time, current, 1.8, 0.0) == pytest.approx(9.9e-3, rel=1e-2)


def test_delivered_current_is_positive_power():
    time = numpy.linspace(0, 10e-9, 11)
    assert power.average_power(time, numpy.full_like(time, 1e-3), 1.8, 0.0) < 0


def test_empty_window_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(RuntimeError):
        power.average_power(time, -numpy.ones_like(time), 1.8, 20e-9)


# Power window

def test_window_is_whole_reference_periods_after_the_first_edge():
    start, end = power.power_window(27e-9)
    assert start == pytest.approx(27e-9 + power.SETTLE_PERIODS * 25e-9, rel=1e-6, abs=0)
    assert end - start == pytest.approx(power.WINDOW_PERIODS * 25e-9, rel=1e-6, abs=0)


# Probe deck

PROBE = """* Cindel probe
.option method=trap
.control
save v(ref) v(fb)
tran 1.8e-11 3.75e-08 0 1.8e-11
wrdata probe.txt v(ref) v(fb)
rusage accept
.endc
.end
"""


def test_probe_stops_at_the_first_divider_edge():
    lines = power.probe_text(PROBE, 1.8).split("\n")
    assert lines[1] == ".option method=trap" + power.SOLVER
    stop = lines.index("stop when time gt 1e-08 when v(fb) gt 0.900000")
    assert lines[stop + 1].startswith("tran ")
    assert lines.index("save v(ref) v(fb)") < stop


def test_probe_stop_follows_the_supply():
    assert "when v(fb) gt 0.855000" in power.probe_text(PROBE, 1.71)


def test_probe_without_a_transient_or_option_fails():
    with pytest.raises(ValueError):
        power.probe_text(PROBE.replace("tran ", "op "), 1.8)
    with pytest.raises(ValueError):
        power.probe_text(PROBE.replace(".option method=trap", ""), 1.8)
    with pytest.raises(ValueError):
        power.probe_text(PROBE + "tran 1e-11 1e-9\n", 1.8)


# Sizing from a measured band

def test_measure_points_sizes_its_first_band_from_a_known_one(monkeypatch):
    print("a known band's curve, read at the new band's voltages, sizes the first deck")
    seen = []

    def levels(folder, tag, header, netlist, band, voltages, vdd, known=None):
        seen.append((band, known))
        return numpy.full(len(voltages), 1e9 - 1e8 * band), None, None

    monkeypatch.setattr(power.tuning.tuning, "run_levels", levels)
    points = [(3, 0.45), (3, 0.9), (4, 0.9)]
    power.tuning.measure_points("folder", "tag", "header", ["netlist"], points, 1.8,
                                (2, [0.45, 0.9, 1.35], [1.0e9, 1.1e9, 1.2e9]))
    assert seen[0][0] == 3 and seen[0][1][0] == 2
    assert list(seen[0][1][1]) == pytest.approx([1.0e9, 1.1e9])
    assert seen[1][0] == 4 and seen[1][1][0] == 3
    seen.clear()
    power.tuning.measure_points("folder", "tag", "header", ["netlist"], points, 1.8)
    assert seen[0][1] is None
