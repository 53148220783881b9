"""Unit testbench of the control logic"""

import glob
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
TESTBENCH = os.path.join(ROOT, "tests", "logic", "cindel_control_tb.sv")
CENTRES = os.path.join(ROOT, "tests", "cases")
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
VERDICT = re.compile(r"^(PASS|FAIL) (\S+)", re.MULTILINE)

CASES = [
    "registers",
    "search_n14",
    "search_n21",
    "search_n28",
    "cal_fail_slow_n28",
    "cal_fail_fast_n14",
    "acquire_gives_up",
    "refused_ratio",
    "walk_retarget",
    "out_of_band",
    "clear_enable",
    "loss_of_lock",
    "overrides",
    "write_during_search",
    "restart_sweep_n28_to_n14",
    "walk_holdoff",
    "walk_holdoff_limit",
    "band_write_locked",
    "band_write_during_walk",
    "back_to_back_search_writes",
    "back_to_back_band_writes",
    "relock_assist",
] + [f"cold_start_phases_{corner}_n{ratio}" for corner in ("ss", "ff") for ratio in (14, 21, 27, 28)] + [
    "count_after_slowest_band_ss_n20",
]

# Listed misses, which may fail without failing the test, each with its reason
MISSES = {}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    image = str(tmp_path_factory.mktemp("control") / "control.vvp")

    # Compile
    print(f"compiling {len(sources)} sources and the unit testbench", file=sys.stderr, flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", "cindel_control_tb", "-o", image] + sources
                            + [TESTBENCH], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    # Run with the committed band centres
    print("running the cases", file=sys.stderr, flush=True)
    result = subprocess.run(["vvp", "-n", image, f"+cases={CENTRES}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        if line.startswith(("PASS", "FAIL", "FATAL")):
            print(line, file=sys.stderr, flush=True)
    return result.stdout


def test_every_case_ran(run):
    assert "FATAL" not in run, run
    closing = CLOSING.findall(run)
    assert len(closing) == 1, run
    passed, failed = map(int, closing[0])
    assert passed + failed == len(CASES)
    assert [name for _, name in VERDICT.findall(run)] == CASES


@pytest.mark.parametrize("name", CASES)
def test_case(run, name):
    verdicts = dict((case, verdict) for verdict, case in VERDICT.findall(run))
    assert name in verdicts, f"case {name} did not run"
    if verdicts[name] == "FAIL" and name in MISSES:
        pytest.xfail(MISSES[name])
    assert verdicts[name] == "PASS", f"case {name} failed"
