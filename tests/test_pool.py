"""Simulation pool and per-run CPU"""

import os
import sys
import threading
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import pool, spice

# Burn this much CPU in a child, then exit with the given code
BURN = ("import sys, time\n"
        "end = time.process_time() + float(sys.argv[1])\n"
        "while time.process_time() < end:\n"
        "    pass\n"
        "sys.exit(int(sys.argv[2]))\n")


def burn(tmp_path, name, seconds, code=0):
    """Run a child that burns seconds of CPU; return its exit code and CPU as run_child gives them."""
    with open(tmp_path / f"{name}.log", "w") as log:
        return spice.run_child([sys.executable, "-c", BURN, str(seconds), str(code)], log)


def test_child_cpu_is_its_own(tmp_path):
    print("two children of 0.5 and 1.5 CPU-s side by side, each metered alone")
    meters = {}

    def part(name, seconds):
        with spice.CpuMeter() as meter:
            burn(tmp_path, name, seconds)
        meters[name] = meter

    with spice.CpuMeter() as total:
        threads = [threading.Thread(target=part, args=(name, seconds))
                   for name, seconds in (("short", 0.5), ("long", 1.5))]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()

    # Threads do not carry the context, so the outer meter sees neither child
    assert total.seconds == 0.0
    print(f"short {meters['short'].seconds:.2f} CPU-s, long {meters['long'].seconds:.2f} CPU-s")
    assert 0.5 <= meters["short"].seconds < 0.75
    assert 1.5 <= meters["long"].seconds < 1.75
    assert meters["short"].runs == meters["long"].runs == 1


def test_failed_child_is_metered(tmp_path):
    print("a child that exits 3 gives its code and still counts its CPU")
    with spice.CpuMeter() as meter:
        code, seconds = burn(tmp_path, "failed", 0.2, code=3)
    assert code == 3
    assert 0.2 <= seconds < 0.35
    assert meter.seconds == seconds


def test_pool_parts_meter_alone_and_in_total(tmp_path):
    print("pool parts of 0.5, 1.5 and 1.0 CPU-s: each part its own, the open meter all of them")
    with spice.CpuMeter() as total:
        with pool.Pool(3, report=False) as workers:
            parts = [workers.submit(name, burn, tmp_path, name, seconds)
                     for name, seconds in (("first", 0.5), ("second", 1.5), ("third", 1.0))]
            values = workers.results(parts)
    for part, expected in zip(parts, (0.5, 1.5, 1.0)):
        print(f"{part.name}: {part.cpu_s:.2f} CPU-s, {part.wall_s:.2f} s wall")
        assert expected <= part.cpu_s < expected + 0.25
    assert [code for code, _ in values] == [0, 0, 0]
    assert total.seconds == pytest.approx(sum(part.cpu_s for part in parts))
    assert total.runs == 3

    # Check that they ran side by side, not one after another
    assert pool.span_s(parts) < 0.9 * sum(part.wall_s for part in parts)


def test_results_keep_submission_order():
    print("the first part ends last, and the results still come in submission order")
    ended = []
    first_may_end = threading.Event()

    def slow():
        first_may_end.wait(5)
        ended.append("slow")
        return "slow"

    def fast():
        ended.append("fast")
        first_may_end.set()
        return "fast"

    with pool.Pool(2, report=False) as workers:
        parts = [workers.submit("slow", slow), workers.submit("fast", fast)]
        assert workers.results(parts) == ["slow", "fast"]
    assert ended == ["fast", "slow"]


def test_known_answer_in_reverse_finish_order():
    print("squares of 1 to 6, each part waiting longer the smaller its number")
    with pool.Pool(6, report=False) as workers:
        parts = [workers.submit(f"square {n}", lambda n=n: (time.sleep(0.05 * (7 - n)), n * n)[1])
                 for n in range(1, 7)]
        values = workers.results(parts)
    assert values == [1, 4, 9, 16, 25, 36]
    assert parts[0].finish > parts[-1].finish


def test_failing_part_fails_and_drops_the_rest():
    print("a failing part raises PartFailed with its name, and parts not yet started never run")
    started = []

    def fail():
        raise RuntimeError("ngspice exited 1 (made up)")

    def later(name):
        started.append(name)
        time.sleep(0.05)

    with pytest.raises(pool.PartFailed, match="relock 14 -> 15 failed: ngspice exited 1"):
        with pool.Pool(1, report=False) as workers:
            parts = [workers.submit("relock 14 -> 15", fail)]
            parts += [workers.submit(f"later {index}", later, index) for index in range(5)]
            workers.results(parts)
    assert started == []


def test_failing_part_fails_while_another_runs():
    print("a part that fails while a long one still runs fails the wait at once")
    release = threading.Event()

    def long():
        release.wait(5)
        return "long"

    def fail():
        raise RuntimeError("garbled table")

    start = time.monotonic()
    with pytest.raises(pool.PartFailed, match="broken failed: garbled table"):
        with pool.Pool(2, report=False) as workers:
            parts = [workers.submit("long", long), workers.submit("broken", fail)]
            try:
                workers.results(parts)
            finally:
                release.set()
    assert time.monotonic() - start < 4


def test_failed_run_fails_its_part(tmp_path):
    print("a deck whose ngspice cannot start fails the pool")
    deck = tmp_path / "missing_model.spice"
    deck.write_text("* made-up deck\nx1 a b nokit_cell\n.end\n")
    with pytest.raises(pool.PartFailed, match="missing deck failed"):
        with pool.Pool(2, report=False) as workers:
            workers.results([workers.submit("missing deck", spice.run, str(deck))])


def test_labelled_lines_do_not_mix(capsys):
    print("lines printed from parts side by side carry the part's name and stay whole")

    def talk(name):
        for index in range(50):
            print(f"line {index} of {name}", file=sys.stderr, flush=True)

    with pool.Pool(3, report=False) as workers:
        workers.results([workers.submit(f"part {index}", talk, f"part {index}") for index in range(3)])
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 150
    for line in lines:
        label, _, text = line.partition(": ")
        assert text.endswith(f"of {label}"), line


def test_pool_size_is_whole():
    print("a pool of 0 or 2.5 workers is refused")
    for size in (0, 2.5):
        with pytest.raises(ValueError):
            pool.Pool(size)
