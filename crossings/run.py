"""Crossing runs"""

import argparse
import concurrent.futures
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cindel import spice  # noqa: E402

CROSSINGS = ("slow_cold", "fast_hot_low", "slow_low_rc", "fast_high_rc")

# Each block's shortest bench, with about the CPU minutes of one run, to start the longest first.
# The pfdcp figure is for its 20 mismatch samples. Both sets simulate the drawn prescaler and retimer
# from their extraction, as sign-off does: the whole PLL's set through the [[cell]] layouts of
# signoff/cindel.toml, the drawn cells' set through signoff/prescaler.toml. The divider runs in the
# drawn cells' set alone, since the whole PLL's set would simulate the same netlists.
SETS = {
    "pll": {
        "config": "crossings/cindel.toml",
        "options": [],
        "match": ["signoff", "extract", "signoff/cindel.toml", "prescaler", "retimer",
                  "--out", "build/crossings/pll/extract"],
        "benches": [("model", CROSSINGS, 14), ("vco", CROSSINGS, 13), ("pfdcp", CROSSINGS, 13),
                    ("clkgate", CROSSINGS, 4)],
    },
    "drawn": {
        "config": "crossings/prescaler.toml",
        "options": [],
        "match": ["signoff", "extract", "signoff/prescaler.toml", "prescaler", "retimer",
                  "--out", "build/crossings/drawn/extract"],
        "benches": [("divider_process", CROSSINGS, 9), ("divider_clamp", ("slow_cold", "slow_low_rc"), 9)],
    },
}
KEPT = os.path.join(ROOT, "crossings", "runs")
WORK = os.path.join(ROOT, "build", "crossings")


def progress(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def tree_state():
    """The commit, and the files under the design's folders that differ from it."""
    folders = ("circuits", "layout", "benches", "cindel", "model", "rtl", "signoff", "crossings")
    changed = git("status", "--porcelain", "--", *folders)
    files = sorted({line[3:] for line in changed.splitlines() if not line[3:].startswith("crossings/runs")})
    return git("rev-parse", "--short", "HEAD").strip(), files


def circuit_lines(text):
    """Lines of a SPICE text without comments, blank lines or case, as signoff writes a netlist."""
    lines = []
    for line in text.splitlines():
        line = " ".join(line.split("$")[0].split()).lower()
        line = ".ends" if line.startswith(".ends") else line
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def cells_not_as_committed(netlist, commit):
    """Cells in the netlist that signoff wrote for a run whose lines are not the ones committed at commit.

    Other parts of the project change while the runs go on, so each run's own netlist is compared.
    """
    with open(netlist) as handle:
        text = handle.read()
    simulated = "\n".join(circuit_lines(text)) + "\n"
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted\b", text))
    differing = []
    for path in git("ls-tree", "--name-only", commit, "circuits/").split():
        name = os.path.basename(path).removesuffix(".spice")
        if name in extracted or not path.endswith(".spice"):
            continue
        if re.search(rf"(?m)^\.subckt {re.escape(name.lower())}\b", simulated):
            if "\n".join(circuit_lines(git("show", f"{commit}:{path}"))) + "\n" not in simulated:
                differing.append(name)

    # Hold an extracted cell to its committed layout script
    if extracted:
        changed = git("status", "--porcelain", "--", *(f"layout/{name}.tcl" for name in sorted(extracted)))
        differing += [f"{os.path.basename(line[3:]).removesuffix('.tcl')} layout" for line in changed.splitlines()]
    return differing


def run_one(label, chosen, bench, crossing):
    """One signoff sim of one bench at one crossing, with its CPU time and the bench's printed lines kept."""
    name = f"{bench}.{crossing}"
    out = os.path.join(WORK, label, name)
    kept = os.path.join(KEPT, label, name)
    command = ["signoff", "sim", chosen["config"], bench, "--corner", crossing, *chosen["options"], "-j", "1",
               "--out", os.path.relpath(out, ROOT)]
    commit, changed = tree_state()
    progress(f"start {label} {bench} at {crossing} on commit {commit}")
    started = time.time()

    # Run signoff sim and take the CPU of its whole process tree
    with open(os.path.join(KEPT, label, f"{name}.sim.txt"), "w") as output:
        exit_code, cpu = spice.run_child(command, output, cwd=ROOT)

    # Keep each point's bench output, one file a sample
    shutil.rmtree(kept, ignore_errors=True)
    os.makedirs(kept)
    logs, differing = [], set()
    for log in sorted(glob.glob(os.path.join(out, "spec", bench, "*", "command.log"))):
        point = os.path.basename(os.path.dirname(log))
        shutil.copyfile(log, os.path.join(kept, f"{point}.txt"))
        logs.append(os.path.relpath(os.path.join(kept, f"{point}.txt"), ROOT))
        differing.update(cells_not_as_committed(os.path.join(os.path.dirname(log), "cells.spice"), commit))

    wall = time.time() - started
    progress(f"done {label} {bench} at {crossing}: exit {exit_code}, {cpu / 60:.1f} CPU-min, "
             f"{wall / 60:.1f} min, {len(logs)} bench logs")
    if differing:
        progress(f"{bench} at {crossing} simulated {', '.join(sorted(differing))} not as committed")
    return {"bench": bench, "crossing": crossing, "command": " ".join(command), "exit_code": exit_code,
            "cpu_s": round(cpu, 1), "wall_s": round(wall, 1), "logs": logs, "commit": commit, "changed": changed,
            "not_as_committed": sorted(differing)}


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings")
    parser.add_argument("--set", choices=sorted(SETS), default="pll",
                        help="pll: the whole PLL's configuration; drawn: the drawn cells' configuration")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=CROSSINGS, help="only this crossing (repeatable)")
    args = parser.parse_args()
    chosen = SETS[args.set]

    # List the runs, longest first
    runs = [(minutes, bench, crossing) for bench, crossings, minutes in chosen["benches"] for crossing in crossings
            if (not args.bench or bench in args.bench) and (not args.crossing or crossing in args.crossing)]
    runs.sort(key=lambda run: -run[0])
    if not runs:
        parser.error("no bench and crossing chosen")

    # Match the drawn cells to their schematics first
    if "match" in chosen:
        progress(" ".join(chosen["match"]))
        matched = subprocess.run(chosen["match"], cwd=ROOT, capture_output=True, text=True)
        print(matched.stdout + matched.stderr, file=sys.stderr, end="")
        if matched.returncode:
            progress("the drawn cells could not be extracted, so the runs are not started")
            return 1

    # Read the record of earlier runs
    progress(f"{len(runs)} runs of {chosen['config']}, {args.jobs} at once")
    os.makedirs(os.path.join(KEPT, args.set), exist_ok=True)
    record_path = os.path.join(KEPT, args.set, "run.json")
    record = {"runs": []}
    if os.path.isfile(record_path):
        with open(record_path) as handle:
            record = json.load(handle)

    # Run them side by side, and record each as it ends
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, args.set, chosen, bench, crossing) for _, bench, crossing in runs]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            result["started_by"] = " ".join(["python3", "crossings/run.py", *sys.argv[1:]])
            record["runs"] = [old for old in record["runs"]
                              if (old["bench"], old["crossing"]) != (result["bench"], result["crossing"])]
            record["runs"].append(result)
            record["runs"].sort(key=lambda entry: (entry["bench"], CROSSINGS.index(entry["crossing"])))
            with open(record_path, "w") as handle:
                json.dump(record, handle, indent=1)
                handle.write("\n")

    # Report the whole record
    failed = [f"{entry['bench']} at {entry['crossing']}" for entry in record["runs"] if entry["exit_code"]]
    total = sum(entry["cpu_s"] for entry in record["runs"])
    progress(f"all runs done, {total / 60:.1f} CPU-min recorded")
    progress(f"signoff sim exited non-zero for {', '.join(failed) or 'no run'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
