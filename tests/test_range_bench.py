"""Range bench tests"""

import os
import subprocess
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import range as range_bench  # noqa: E402


# Figure line

def test_figure_known_answer():
    assert range_bench.range_figure({0: ([1.35], [1.2345e9])}) == "fmax_mhz = 1234.50"


def test_figure_keeps_a_factor_of_two():
    assert range_bench.range_figure({0: ([1.35], [0.61725e9])}) == "fmax_mhz = 617.25"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -1.2e9])
def test_figure_without_a_frequency_fails(value):
    with pytest.raises(ValueError):
        range_bench.range_figure({0: ([1.35], [value])})


@pytest.mark.parametrize("curves", [
    {},
    {1: ([1.35], [1.2e9])},
    {0: ([1.35], [1.2e9]), 1: ([1.35], [1.0e9])},
    {0: ([], [])},
    {0: ([0.45, 1.35], [0.8e9, 1.2e9])},
])
def test_figure_from_other_runs_fails(curves):
    with pytest.raises(ValueError):
        range_bench.range_figure(curves)


# Control level and options

def test_top_level_in_millivolts():
    assert round(1000 * range_bench.top_level(1.8)) == 1350
    assert round(1000 * range_bench.top_level(1.71)) == 1260
    assert round(1000 * range_bench.top_level(1.89)) == 1440


def test_supply_without_a_range_fails():
    with pytest.raises(ValueError):
        range_bench.top_level(0.4)


def test_options():
    assert not range_bench.parse_arguments([]).schematic
    assert range_bench.parse_arguments(["--schematic"]).schematic
    with pytest.raises(SystemExit):
        range_bench.parse_arguments(["--extracted"])


# Failures reach the exit code

def run_bench(environment):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "range.py")], env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_bench(environment)
    assert result.returncode != 0
    assert "fmax_mhz" not in result.stdout


def test_failed_simulation_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "absent_header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_ring.spice"), SIGNOFF_DIR=str(tmp_path))
    result = run_bench(environment)
    assert result.returncode != 0
    assert "fmax_mhz" not in result.stdout
