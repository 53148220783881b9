"""Reset test of the control logic"""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_reset  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_control_logic_has_no_unknown_output(tmp_path):
    assert logic_reset.unknown_outputs(str(tmp_path)) == 0


def test_known_stub_counts_zero(tmp_path):
    stub = os.path.join(CASES, "control_stub_known.sv")
    assert logic_reset.unknown_outputs(str(tmp_path), [stub]) == 0


def test_unknown_stub_counts_each_bit(tmp_path):
    # Four floating band bits, five unknown code bits, one flop without reset, assist_up floating
    stub = os.path.join(CASES, "control_stub_unknown.sv")
    assert logic_reset.unknown_outputs(str(tmp_path), [stub]) == 11


def test_garbled_source_fails(tmp_path):
    stub = os.path.join(CASES, "control_stub_garbled.sv")
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs(str(tmp_path), [stub])


def test_missing_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs(str(tmp_path), [os.path.join(CASES, "absent.sv")])


def test_testbench_without_count_fails(tmp_path):
    # A testbench top that is absent from the file fails to elaborate
    stub = os.path.join(CASES, "control_stub_known.sv")
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs(str(tmp_path), [stub], testbench=stub)
