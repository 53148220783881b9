"""Crossing table tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "crossings"))
import table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROWS = table.spec_rows()


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def vco_set(log, sim="", exit_code=0):
    run = {"bench": "vco", "crossing": "slow_cold", "texts": [case(log)], "sim": sim, "exit_code": exit_code}
    return {"schematic": {("vco", "slow_cold"): run}}


def samples(values, name="spe_ps"):
    return [f"pfdcp bench at slow_cold\n{name} = {value:.2f}\nsimulations took 20.0 CPU-s\n" for value in values]


# Limits from the files

def test_limits_come_from_the_files():
    print("reading the rows of the specification and the project")
    assert ROWS["range_low"]["max"] == 560
    assert ROWS["window_margin"]["min"] == 0
    assert ROWS["divider_extracted"]["figure"] == "divider.wrong_periods"
    assert table.limit_text(ROWS["range_low"]) == "at most 560 MHz"
    assert table.limit_text(ROWS["band_overlap"]) == "at least 1 %"
    assert table.limit_text(ROWS["static_phase_error"]) == "-150 to 150 ps"


def test_every_block_row_exists():
    print("checking that every row of the table is in the files")
    for _, _, _, names in table.BLOCKS:
        for name in names:
            assert name in ROWS


# Known rows

def test_known_vco_rows():
    print("building the vco rows from a known output")
    found = table.table_rows(ROWS, vco_set("crossings_vco_run.txt", case("crossings_vco.sim.txt")))
    assert found == [
        ("vco", "slow_cold", "range_low", "301.25", "at most 560 MHz", "met"),
        ("vco", "slow_cold", "range_high", "1250.5", "at least 1120 MHz", "met"),
        ("vco", "slow_cold", "band_overlap", "20.1", "at least 1 %", "met"),
        ("vco", "slow_cold", "window_margin", "-0.5", "at least 0 %", "missed"),
    ]


def test_worst_of_two_values_in_both_orders():
    print("picking the worst of two printed values")
    row = ROWS["range_low"]
    for texts in (["fmin_mhz = 500\n", "fmin_mhz = 600\n"], ["fmin_mhz = 600\n", "fmin_mhz = 500\n"]):
        assert table.judge(row, texts, False) == ("600", False)
    row = ROWS["range_high"]
    for texts in (["fmax_mhz = 1100\n", "fmax_mhz = 1300\n"], ["fmax_mhz = 1300\n", "fmax_mhz = 1100\n"]):
        assert table.judge(row, texts, False) == ("1100", False)


def test_three_sigma_of_samples():
    print("holding mean and three sigma of 20 samples to the static phase error")
    row = ROWS["static_phase_error"]
    spread = [50 + (25 if k % 2 else -25) for k in range(20)]
    figure, met = table.judge(row, samples(spread), False)
    assert figure == "-26.9 to 126.9 (mean ± 3σ of 20)"
    assert met
    # Move the mean past the lower limit, so that a swapped sign shows
    figure, met = table.judge(row, samples([value - 180 for value in spread]), False)
    assert figure.startswith("-206.9 to")
    assert not met
    # Double the spread, so that a factor of 2 shows
    figure, met = table.judge(row, samples([50 + 2 * (value - 50) for value in spread]), False)
    assert figure == "-103.9 to 203.9 (mean ± 3σ of 20)"
    assert not met


def test_wrong_sample_count_fails():
    print("refusing 19 samples for a row of 20")
    with pytest.raises(table.CrossingError):
        table.judge(ROWS["static_phase_error"], samples([10.0 + k for k in range(19)]), False)


# Missing and garbled figures

def test_garbled_figure_fails():
    print("refusing a garbled and a nan figure")
    for log in ("crossings_vco_garbled.txt", "crossings_vco_nan.txt"):
        with pytest.raises(table.CrossingError):
            table.table_rows(ROWS, vco_set(log))


def test_missing_figure_fails():
    print("refusing a missing figure from a run that did not fail")
    with pytest.raises(table.CrossingError):
        table.table_rows(ROWS, vco_set("crossings_vco_cut.txt"))
    with pytest.raises(table.CrossingError):
        table.judge(ROWS["range_low"], [], False)


def test_failed_run_reads_missed():
    print("reading a failed run as missed")
    found = table.table_rows(ROWS, vco_set("crossings_vco_cut.txt", exit_code=1))
    assert [line[-1] for line in found] == ["missed"] * 4
    assert all(line[3] == "none, the run failed" for line in found)


def test_disagreement_with_signoff_fails():
    print("refusing a result that differs from signoff's")
    with pytest.raises(table.CrossingError):
        table.table_rows(ROWS, vco_set("crossings_vco_run.txt", case("crossings_vco_disagrees.sim.txt")))


def test_document_names_its_generator():
    print("writing the page and reading its first line")
    sets = vco_set("crossings_vco_run.txt", case("crossings_vco.sim.txt"))
    sets["schematic"][("vco", "slow_cold")] |= {
        "commit": "0000000", "cpu_s": 600.0,
        "command": "signoff sim crossings/cindel.toml vco --corner slow_cold -j 1 --out build/crossings/vco"}
    corners = [corner for corner in table.read_toml(table.CORNER_FILE)["corner"] if corner["name"] in table.CROSSINGS]
    text = table.document(table.table_rows(ROWS, sets), sets, corners, "")
    assert text.startswith(".. Generated by crossings/table.py")
    assert ("The figures come from ``python3 crossings/run.py``, which ran each bench as "
            "``signoff sim crossings/cindel.toml BENCH --corner CROSSING -j 1``, at most three at a time, "
            "on commit 0000000.") in text
    assert "     - window_margin\n     - -0.5\n     - at least 0 %\n     - missed" in text
