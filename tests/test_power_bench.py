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
