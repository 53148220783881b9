"""Lock plot and the loop bench's agreement table"""

import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402

SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def write_lock_table(path, start_s=26.4e-9):
    """A model settling table of five reference edges from start_s."""
    with open(path, "w") as handle:
        handle.write("time_s,vtune_v,phase_error_s\n")
        for index, error in enumerate((2.0e-9, 1.6e-9, 1.2e-9, 0.8e-9, 0.5e-9)):
            handle.write(f"{start_s + index * 25e-9:.6e},{0.9 + 0.01 * index:.5f},{error:.4e}\n")


def test_agreement_table_reads_back_the_transistor_cycles(tmp_path):
    progress("agreement table: cycle times from the first reference edge and transistor errors with their sign")
    path = tmp_path / "agreement.csv"
    times = [25.45e-9 + index * 25e-9 for index in range(3)]
    BENCH.write_agreement_table(str(path), times, [1.9969e-9, -2.0406e-11, 3.1e-10], [2.0013e-9, -8.8e-11, 2.9e-10])
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle,time_s,transistor_error_s,model_error_s"
    assert lines[1] == "0,2.545000e-08,1.9969e-09,2.0013e-09"
    cycle_times, errors = plots.read_transistor_cycles(str(path))
    assert cycle_times == pytest.approx([0.0, 25e-9, 50e-9], abs=1e-15)
    assert errors == pytest.approx([1.9969e-9, -2.0406e-11, 3.1e-10], rel=1e-4, abs=0)


def test_transistor_cycles_fail_on_a_missing_or_garbled_table(tmp_path):
    progress("agreement table: a missing file, a missing column and times out of order all fail")
    with pytest.raises(OSError):
        plots.read_transistor_cycles(str(tmp_path / "agreement.csv"))
    empty = tmp_path / "empty.csv"
    empty.write_text("cycle,time_s,transistor_error_s,model_error_s\n")
    with pytest.raises(ValueError):
        plots.read_transistor_cycles(str(empty))
    lacking = tmp_path / "lacking.csv"
    lacking.write_text("cycle,time_s,model_error_s\n0,2.5e-08,2e-09\n1,5.0e-08,1.6e-09\n")
    with pytest.raises(ValueError):
        plots.read_transistor_cycles(str(lacking))
    backwards = tmp_path / "backwards.csv"
    backwards.write_text("cycle,time_s,transistor_error_s,model_error_s\n0,5.0e-08,2e-09,2e-09\n1,2.5e-08,1e-09,1e-09\n")
    with pytest.raises(ValueError):
        plots.read_transistor_cycles(str(backwards))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("cycle,time_s,transistor_error_s,model_error_s\n0,2.5e-08,two,2e-09\n")
    with pytest.raises(ValueError):
        plots.read_transistor_cycles(str(garbled))


def test_lock_plot_draws_both_runs_and_needs_the_cycles(tmp_path):
    progress("lock plot: model table and transistor cycles give a small PNG, and no cycles table fails")
    lock = tmp_path / "lock.csv"
    write_lock_table(str(lock))
    agreement = tmp_path / "agreement.csv"
    BENCH.write_agreement_table(str(agreement), [25.45e-9, 50.45e-9], [2.0e-9, 1.7e-9], [2.0e-9, 1.6e-9])
    target = tmp_path / "lock.png"
    assert plots.main(["lock", str(lock), str(agreement), str(target)]) == 0
    assert 1000 < target.stat().st_size < 100000
    with pytest.raises(OSError):
        plots.lock_plot(str(lock), str(tmp_path / "none.png"), str(tmp_path / "none.csv"))
    assert plots.main(["lock", str(lock), str(target)]) == 2
