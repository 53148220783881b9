"""Crossing table"""

import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CROSSINGS = ("slow_cold", "fast_hot_low", "slow_low_rc", "fast_high_rc")
LIMIT_FILES = ("signoff/cindel.limits.toml", "signoff/cindel.toml", "signoff/prescaler.limits.toml")
CORNER_FILE = "crossings/cindel.toml"
OUTPUT = "doc/crossings.rst"

# The sets of runs: the whole PLL's configuration and the drawn cells' configuration, both with the
# drawn prescaler and retimer extracted
SETS = {
    "pll": "the whole PLL's configuration, crossings/cindel.toml",
    "drawn": "the drawn cells' configuration, crossings/prescaler.toml",
}
SET_LABELS = {"pll": "", "drawn": ", drawn cells"}

# Block, set of runs, bench and the rows that it is held to. The divider runs in the drawn cells' set
# alone, whose configuration holds the divider's rows.
BLOCKS = (
    ("vco", "pll", "vco", ("range_low", "range_high", "band_overlap", "window_margin", "ring_drift")),
    ("clkgate", "pll", "clkgate", ("clkgate_pulse", "clkgate_gated")),
    ("pfdcp", "pll", "pfdcp", ("static_phase_error", "dummy_follow")),
    ("model", "pll", "model", ("cold_start", "bandwidth_low", "bandwidth_high", "phase_margin", "relock",
                               "relock_fast", "reference_spur")),
    ("divider", "drawn", "divider_process", ("divider_extracted", "divider_periods")),
    ("divider, walk at 1.5 GHz", "drawn", "divider_clamp", ("divider_extracted", "divider_periods")),
)

# What the divider bench simulates, to tell whether the drawn cells' divider runs still stand
DIVIDER_PATHS = ("circuits/divbuf.spice", "circuits/prescaler.spice", "circuits/counters.spice",
                 "circuits/retimer.spice", "layout/", "benches/divider.py", "circuits/top/")

# Configuration of each set, for the cells that each bench simulates
SET_CONFIGS = {"pll": "crossings/cindel.toml", "drawn": "crossings/prescaler.toml"}

# Files that a bench simulates beyond its cells, the assembly that gives its wire loads or counters,
# and for the model bench the behavioural blocks and the logic in d_cosim
BENCH_FILES = {
    "vco": ("circuits/top/cindel.spice",),
    "clkgate": ("circuits/top/cindel.spice",),
    "pfdcp": ("circuits/top/cindel.spice",),
    "model": ("circuits/top/cindel.spice", "model/blocks.spice", "model/oscillator.va", "model/cosim.sv", "rtl/"),
    "divider_process": ("circuits/top/divider.spice",),
    "divider_clamp": ("circuits/top/divider.spice",),
}

# Figures without a limit that bear on the crossings
FURTHER = (
    ("pll", "vco", "clamp_b0_mhz", "band 0 with vtune at the supply (MHz)"),
    ("pll", "vco", "centre_b0_mhz", "band 0 centre at vmid (MHz)"),
    ("pll", "vco", "centre_b15_mhz", "band 15 centre at vmid (MHz)"),
    ("pll", "vco", "window_worst_ratio", "ratio of the least window margin"),
    ("pll", "model", "pairs", "(N, band) pairs in the window"),
    ("pll", "model", "unreachable_pairs", "pairs in the window that the curves cannot lock"),
    ("drawn", "divider_process", "fmax_mhz", "divider fmax, the ramp's top where nothing failed (MHz)"),
    ("drawn", "divider_process", "retime_slack_ps", "retimer setup slack (ps)"),
    ("drawn", "divider_clamp", "fmax_mhz", "divider fmax on the ramp to 2 GHz, divider_clamp (MHz)"),
    ("drawn", "divider_clamp", "retime_slack_ps", "retimer setup slack, divider_clamp (ps)"),
)

UNITS = {"us": "µs", "deg": "°"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
VERDICT = re.compile(r"^row (\S+), (met|missed|measured|not measured)\b", re.MULTILINE)
LOWEST = re.compile(r"^lowest crossover: (N = \d+), (band \d+), (code \d+)", re.MULTILINE)


class CrossingError(Exception):
    """A run or a file that the table cannot be built from."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def spec_rows(paths=LIMIT_FILES):
    """Rows of the specification and of the project by name, from the files that hold them."""
    rows = {}
    for path in paths:
        for row in read_toml(path).get("spec", []):
            if row["name"] in rows and rows[row["name"]] != row:
                raise CrossingError(f"row {row['name']} differs between its files")
            rows[row["name"]] = row
    return rows


def figures(text, name):
    """Values printed as 'name = number' in a bench's output. A value that is no finite number raises."""
    values = []
    for line in re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE):
        word = line.strip()
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise CrossingError(f"{name} = {word!r} is not a number")
        values.append(float(word))
    return values


def limit_text(row):
    unit = f" {UNITS.get(row['unit'], row['unit'])}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    raise CrossingError(f"row {row['name']} has no limit")


def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    return min(sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row)


def within(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def judge(row, texts, failed):
    """(figure, met) of a row from the bench output of each of its points."""
    return assess(row, texts, failed)[:2]


def assess(row, texts, failed):
    """(figure, met, margin) of a row from the bench output of each of its points.

    texts holds one output a point. A run that signoff saw fail may lack the figure, which reads as
    missed with no margin. A figure missing from a run that did not fail, or a garbled one, raises.
    The margin is the distance inside the nearer limit of the worst value, negative outside.
    """
    quantity = row["figure"].rpartition(".")[2]
    values = [figures(text, quantity) for text in texts]
    if not texts or not all(values):
        if failed:
            return "none, the run failed", False, None
        raise CrossingError(f"{quantity} was not printed by a run that did not fail")
    if row.get("samples") and len(values) != row["samples"]:
        raise CrossingError(f"row {row['name']} needs {row['samples']} samples, and {len(values)} ran")
    statistic = row.get("statistic", "worst")

    # Judge every printed value
    if statistic == "worst":
        numbers = [value for found in values for value in found]
        worst = min(numbers, key=lambda value: margin(row, value))
        return f"{worst:g}", all(within(row, value) for value in numbers), margin(row, worst)

    # Judge mean and three sigma of one value a sample
    if statistic != "3sigma":
        raise CrossingError(f"row {row['name']} asks for {statistic}, which the table does not compute")
    if any(len(found) != 1 for found in values):
        raise CrossingError(f"{quantity} was printed more than once in a sample")
    if not row.get("samples"):
        raise CrossingError(f"row {row['name']} asks for 3sigma without samples")
    numbers = [found[0] for found in values]
    mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
    ends = (mean - 3 * sigma, mean + 3 * sigma)
    return (f"{ends[0]:.1f} to {ends[1]:.1f} (mean ± 3σ of {len(numbers)})", all(within(row, end) for end in ends),
            min(margin(row, end) for end in ends))


def verdicts(text):
    """signoff's own word on each row that it judged in a sim output."""
    return dict(VERDICT.findall(text))


def read_runs(folder):
    """{(bench, crossing): run} from a set's run.json, with each point's bench output and signoff's output."""
    path = os.path.join(folder, "run.json")
    with open(path) as handle:
        record = json.load(handle)
    runs = {}
    for run in record["runs"]:
        texts = []
        for log in run["logs"]:
            with open(os.path.join(ROOT, log)) as handle:
                texts.append(handle.read())
        sim_path = os.path.join(folder, f"{run['bench']}.{run['crossing']}.sim.txt")
        sim = open(sim_path).read() if os.path.isfile(sim_path) else ""
        runs[(run["bench"], run["crossing"])] = run | {"texts": texts, "sim": sim}
    return runs


def row_name(row):
    return f"{row['name']} (stretch)" if row.get("stretch") else row["name"]


def table_rows(rows, sets):
    """(block, crossing, row name, figure, limit, result) of every row that was run. A stretch row is named so."""
    return [(found["block"], found["crossing"], row_name(rows[found["name"]]), found["figure"], found["limit"],
             "met" if found["met"] else "missed") for found in judged_rows(rows, sets)]


def judged_rows(rows, sets):
    """Each row judged at each crossing of each block, with its margin and its run."""
    found = []
    for block, chosen, bench, names in BLOCKS:
        runs = sets.get(chosen)
        if runs is None:
            continue
        for crossing in CROSSINGS:
            run = runs.get((bench, crossing))
            if run is None:
                continue
            said = verdicts(run["sim"])
            for name in names:
                row = rows[name]
                figure, met, distance = assess(row, run["texts"], run["exit_code"] != 0)

                # Refuse a result that differs from signoff's where it judged the same row
                if name in said and said[name] in ("met", "missed") and (said[name] == "met") != met:
                    raise CrossingError(f"{name} at {crossing}: signoff says {said[name]}, the table {met}")
                found.append({"block": block, "set": chosen, "bench": bench, "crossing": crossing, "name": name,
                              "figure": figure, "limit": limit_text(row), "met": met, "margin": distance,
                              "run": run})
    return found


def worst_rows(rows, judged, stale=()):
    """(row name, worst figure, where, limit, result) of each row, the worst over its crossings and benches.

    A run that failed is the worst. Where names the crossing, and the bench when the row has two. The
    result counts the row's runs that stale holds, as stale_runs gives them.
    """
    old = {(entry["set"], entry["bench"], crossing) for entry in stale for crossing in entry["crossings"]}
    by_name = {}
    for found in judged:
        by_name.setdefault(found["name"], []).append(found)
    lines = []
    for name, found in by_name.items():
        worst = min(found, key=lambda entry: -math.inf if entry["margin"] is None else entry["margin"])
        where = worst["crossing"]
        if len({entry["bench"] for entry in found}) > 1:
            where += f", {worst['bench']}"
        missed = [entry["crossing"] + (f" ({entry['bench']})" if len({e['bench'] for e in found}) > 1 else "")
                  for entry in found if not entry["met"]]
        result = f"missed at {joined(missed)}" if missed else f"met in all {len(found)} runs"
        stale_count = sum((entry["set"], entry["bench"], entry["crossing"]) in old for entry in found)
        if stale_count:
            result += f", {stale_count} of {len(found)} runs stale"
        lines.append((row_name(rows[name]), worst["figure"], where, worst["limit"], result))
    return lines


def least_bandwidth(rows, judged):
    """A sentence on the least bandwidth seen at any crossing, with its run, or '' without model runs."""
    found = [entry for entry in judged if entry["name"] == "bandwidth_low"]
    if not found:
        return ""
    measured = [entry for entry in found if entry["margin"] is not None]
    if not measured:
        return "No model run at a crossing printed a bandwidth."
    least = min(measured, key=lambda entry: float(entry["figure"]))
    run = least["run"]
    unit = UNITS.get(rows["bandwidth_low"].get("unit"), rows["bandwidth_low"].get("unit", ""))
    pair = LOWEST.findall("\n".join(run["texts"]))
    at = f", at {', '.join(pair[0])}" if pair else ""
    logs = joined(f"``{log}``" for log in run.get("logs", []))
    text = (f"The least bandwidth seen at any crossing is {least['figure']} {unit}{at}, on the model run at "
            f"{least['crossing']} (commit {run.get('commit', 'unknown')}, log {logs or 'not kept'}), against the "
            f"limit of {least['limit']}.")
    failed = [entry["crossing"] for entry in found if entry["margin"] is None]
    if failed:
        text += f" The model run failed at {joined(failed)}, so its bandwidth there is unknown."
    return text


def printed(run, name):
    """Every value printed under name in a run's bench output."""
    return [value for text in run["texts"] for value in figures(text, name)]


def divider_coverage(sets):
    """Whether the divider counted correctly up to band 0 with vtune at the supply at each crossing.

    The ramp's top where nothing failed, fmax_mhz, of any divider run at a crossing must reach the
    vco bench's clamp_b0_mhz there. A crossing without both figures is named as unknown.
    """
    vco = sets.get("pll", {})
    divider = sets.get("drawn", {})
    short, unknown = [], []
    for crossing in CROSSINGS:
        clamp = printed(vco[("vco", crossing)], "clamp_b0_mhz") if ("vco", crossing) in vco else []
        tops = [value for (bench, at), run in divider.items() if at == crossing and bench.startswith("divider")
                for value in printed(run, "fmax_mhz")]
        if not clamp or not tops:
            unknown.append(crossing)
        elif max(clamp) > max(tops):
            short.append(f"at {crossing} band 0 runs at {max(clamp):g} MHz and the divider is shown to count "
                         f"correctly only up to {max(tops):g} MHz")
    if not short and not unknown:
        return ("At every crossing the divider counted correctly up to the frequency of band 0 with vtune at the "
                "supply, the fastest the ring can run.")
    text = []
    if short:
        text.append(f"With vtune at the supply, {joined(short)}.")
    if unknown:
        text.append(f"At {joined(unknown)} a vco or divider run is missing, so the divider's reach against band 0 "
                    f"is not known there.")
    return " ".join(text)


def git_log(start, end, paths):
    """Commits from start to end that change any of paths, one line each."""
    result = subprocess.run(["git", "log", "--oneline", f"{start}..{end}", "--", *paths], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    return [line for line in result.stdout.splitlines() if line.strip()]


def is_older(start, end):
    """Whether commit start comes before commit end, so that end may have changed what start ran."""
    if start == end:
        return False
    result = subprocess.run(["git", "merge-base", "--is-ancestor", end, start], cwd=ROOT, capture_output=True)
    return result.returncode != 0


def divider_note(sets, log=git_log, older=is_older):
    """Whether the drawn cells' divider runs made before the whole PLL's runs still stand on their commit.

    A divider run on the commit of the whole PLL's runs or after it needs no word.
    """
    drawn = [run for (bench, _), run in sets.get("drawn", {}).items() if bench.startswith("divider")]
    later = sorted({run["commit"] for run in sets.get("pll", {}).values()})
    commits = sorted({run["commit"] for run in drawn if any(older(run["commit"], end) for end in later)})
    if not commits:
        return ""
    paths = " ".join(DIVIDER_PATHS)
    changes = {(start, end): log(start, end, DIVIDER_PATHS) for start in commits for end in later
               if older(start, end)}
    ranges = joined(f"``git log {start}..{end} -- {paths}``" for start, end in changes)
    plural = "s" * (len(commits) > 1)
    if not any(changes.values()):
        return (f"The divider's runs on commit{plural} {joined(commits)}, made in the drawn cells' set with the "
                f"prescaler and retimer extracted, stand as the divider's crossing figures: nothing that the divider "
                f"bench simulates changed since, as {ranges} lists no commit. The whole PLL's set does not repeat "
                f"them, since with the drawn cells extracted it would simulate the same netlists. The divider runs "
                f"of the earlier schematic set, which simulated the prescaler and retimer from their schematics "
                f"without wire loads, are no longer in the table.")
    listed = joined(f"{line.split()[0]} (from {start} to {end})" for (start, end), lines in changes.items()
                    for line in lines)
    return (f"The divider's figures below are stale: commits {listed} change what the divider bench simulates "
            f"since the drawn cells' set ran it. Run ``python3 crossings/run.py --set drawn`` again.")


def bench_cells(config_path):
    """{bench: (cells, drawn cells, files that every bench includes)} of a configuration and the one it includes."""
    config = read_toml(config_path)
    chain = [config]
    for include in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        included = read_toml(include)
        if included.get("kind") is None and not str(include).endswith(".limits.toml"):
            chain.append(included)
    benches, drawn, common = {}, set(), []
    for part in chain:
        for bench in part.get("bench", []):
            benches.setdefault(bench["name"], list(bench.get("cell", [])))
        drawn |= {cell["name"] for cell in part.get("cell", []) if cell.get("layout")}
        library = part.get("library", {})
        if library.get("layout"):
            drawn |= set(library.get("cells", []))
        common += part.get("spice", {}).get("include", [])
    return {name: (cells, drawn, common) for name, cells in benches.items()}


def simulated_files(chosen, bench, configs=None):
    """Files that a bench of a set simulates: its cells' schematics, the drawn ones' layout scripts,
    the configuration's included circuits and the bench's own assemblies. An unknown bench raises."""
    configs = bench_cells(SET_CONFIGS[chosen]) if configs is None else configs
    if bench not in configs or bench not in BENCH_FILES:
        raise CrossingError(f"bench {bench} of set {chosen} has no list of the files that it simulates")
    cells, drawn, common = configs[bench]
    files = [f"circuits/{cell}.spice" for cell in cells]
    files += [f"layout/{cell}.tcl" for cell in cells if cell in drawn]
    files += [path for path in common if path.startswith(("circuits/", "layout/"))]
    return sorted(dict.fromkeys(files + list(BENCH_FILES[bench])))


def git_changes(start, paths):
    """[(commit, subject, [files])] of the commits after start, up to HEAD, that change any of paths."""
    result = subprocess.run(["git", "log", "--no-merges", "--name-only", "--format=%x00%h %s", f"{start}..HEAD",
                             "--", *paths], cwd=ROOT, capture_output=True, text=True, check=True)
    changes = []
    for block in result.stdout.split("\0")[1:]:
        head, *files = [line for line in block.splitlines() if line.strip()]
        commit, _, subject = head.partition(" ")
        changes.append((commit, subject, files))
    return changes


def stale_runs(sets, changes=git_changes, configs=None):
    """Runs whose simulated files a later commit changed, grouped by set, bench and commit.

    Each entry gives the crossings of the group and the later commits with the files that each
    changed. A run that nothing has changed since its commit is left out.
    """
    configs = configs or {}
    groups = {}
    for chosen, runs in sets.items():
        for (bench, crossing), run in runs.items():
            groups.setdefault((chosen, bench, run["commit"]), []).append(crossing)
    stale = []
    for (chosen, bench, commit), crossings in groups.items():
        files = simulated_files(chosen, bench, configs.get(chosen))
        found = changes(commit, files)
        if found:
            stale.append({"set": chosen, "bench": bench, "commit": commit,
                          "crossings": [crossing for crossing in CROSSINGS if crossing in crossings],
                          "changes": found})
    return stale


def stale_text(stale):
    """A paragraph and a table of the stale runs, or a sentence that none is stale."""
    if not stale:
        return ["No commit after any run changed a file that its bench simulates, so every run stands on the "
                "present circuits.", ""]
    benches = joined(dict.fromkeys(entry["bench"] + SET_LABELS[entry["set"]] for entry in stale))
    text = [f"The runs of {benches} are stale. A later commit changed a file that the bench simulates, so their "
            "figures below are those of the earlier circuits and do not show the present design. The rows that "
            "they hold are marked stale. ``make crossings`` runs them again.", ""]
    lines = [(entry["bench"] + SET_LABELS[entry["set"]], ", ".join(entry["crossings"]), entry["commit"],
              ", ".join(commit for commit, _, _ in entry["changes"]),
              ", ".join(sorted({path for _, _, files in entry["changes"] for path in files})))
             for entry in stale]
    return text + list_table(("Bench", "Crossings", "Run's commit", "Later commits", "Files changed"), lines,
                             (16, 30, 12, 22, 24))


def further_rows(sets):
    """(figure, {crossing: value}) of the figures without a limit."""
    found = []
    for chosen, bench, name, words in FURTHER:
        runs = sets.get(chosen)
        if runs is None:
            continue
        values = {}
        for crossing in CROSSINGS:
            run = runs.get((bench, crossing))
            if run is None:
                continue
            numbers = [value for text in run["texts"] for value in figures(text, name)]
            values[crossing] = ", ".join(f"{value:g}" for value in numbers) or "not printed"
        if values:
            found.append((words, values))
    return found


def joined(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def run_lines(runs, label=""):
    """(bench, crossings, commit, cells not as committed) of a set of runs, grouped."""
    groups = {}
    for (bench, crossing), run in runs.items():
        key = (bench + label, run["commit"], ", ".join(run.get("not_as_committed", [])) or "none")
        groups.setdefault(key, []).append(crossing)
    return [(bench, ", ".join(crossings), commit, differing)
            for (bench, commit, differing), crossings in groups.items()]


def command_form(run):
    """A run's command with its bench and crossing as placeholders and without its output folder."""
    words = run["command"].split()
    if "--out" in words:
        del words[words.index("--out"):words.index("--out") + 2]
    return " ".join({run["bench"]: "BENCH", run["crossing"]: "CROSSING"}.get(word, word) for word in words)


def run_text(sets):
    """Which command ran the benches, and on which commit each run started."""
    forms = dict.fromkeys(command_form(run) for runs in sets.values() for run in runs.values())
    commands = joined(f"``{form}``" for form in forms)
    lines = [line for chosen, runs in sets.items() for line in run_lines(runs, SET_LABELS[chosen])]
    commits = sorted({line[2] for line in lines})
    scripts = joined(f"``{script}``" for script in dict.fromkeys(
        run.get("started_by", "python3 crossings/run.py") for runs in sets.values() for run in runs.values()))
    text = [f"The figures come from {scripts}, which ran each bench as {commands}, "
            f"as many at a time as the script's --jobs gave, on commit{'s' * (len(commits) > 1)} {joined(commits)}."]
    renamed = sorted({run["commit"] for runs in sets.values() for run in runs.values()
                      if "--set extracted" in run.get("started_by", "")})
    if renamed:
        text[0] += (f" The drawn cells' set was named extracted when its runs on commit{'s' * (len(renamed) > 1)} "
                    f"{joined(renamed)} were made.")
    if len(commits) > 1 or any(line[3] != "none" for line in lines):
        text[0] += (" The table below gives the commit on which each run started and the cells whose netlist in that "
                    "run differs from that commit. Such a cell was simulated from the working copy, with changes "
                    "that had not been committed yet.")
        text += ["", *list_table(("Bench", "Crossings", "Commit", "Cells not as committed"), lines, (20, 40, 14, 26))]
    return text


def clamp_text(sets):
    """Where the divider also runs with the frequencies of tt, and why, or '' where it does not."""
    crossings = [crossing for crossing in CROSSINGS if ("divider_clamp", crossing) in sets.get("drawn", {})]
    if not crossings:
        return ""
    return (f"At {joined(crossings)} band 0 with vtune at the supply runs above 1.35 GHz, so the divider also runs "
            f"there as bench divider_clamp, with a walk at 1.5 GHz and a ramp to 2 GHz, the bench's frequencies at "
            f"tt. ")


def document(rows, sets, corners, drawn_note, judged=None, stale=()):
    """The text of doc/crossings.rst. judged holds the rows judged by judged_rows, from which rows are drawn,
    and stale the runs that stale_runs found."""
    judged = judged_rows(rows, sets) if judged is None else judged
    old = {(entry["set"], entry["bench"], crossing) for entry in stale for crossing in entry["crossings"]}
    found = [(entry["block"], entry["crossing"], row_name(rows[entry["name"]]), entry["figure"], entry["limit"],
              ("met" if entry["met"] else "missed")
              + (", stale" if (entry["set"], entry["bench"], entry["crossing"]) in old else ""))
             for entry in judged]
    text = [
        ".. Generated by crossings/table.py from the runs kept in crossings/runs. Edit the script, not this file.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The corners tt, ss and ff move the transistors, the passives, the supply and the temperature together. "
        "The specification's ranges also allow them to cross, so each block's shortest bench runs once at the four "
        "crossings below, outside CI. Two configurations add these corners: crossings/cindel.toml to the whole "
        "PLL's sign-off configuration, signoff/cindel.toml, and crossings/prescaler.toml to the drawn cells' "
        "configuration, signoff/prescaler.toml. Each takes its blocks, benches and rows from the one that it "
        "includes, and both simulate the drawn prescaler and retimer from their extraction, with their wire loads, "
        "as sign-off does.",
        "",
    ]
    text += list_table(("Crossing", "Transistors", "Supply (V)", "Temperature (°C)", "Resistors and capacitors"),
                       [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         corner["res"]) for corner in corners], (18, 14, 14, 18, 24))
    text += [
        "You can run them again with ``python3 crossings/run.py`` for the whole PLL's set (vco, clkgate, pfdcp "
        "and model) and ``python3 crossings/run.py --set drawn`` for the drawn cells' set (the divider), and write "
        "this page with ``python3 crossings/table.py``. ``make crossings`` does all three.",
        "",
        "Results",
        "-------",
        "",
        *run_text(sets),
        "",
        *stale_text(stale),
        "The divider bench picks its walk and ramp frequencies by corner name, so at a crossing it runs as bench "
        "divider_process with the frequencies of the crossing's process: a walk and ramp top at 1.35 GHz for ss, "
        f"and a walk at 1.9 GHz and a ramp to 2 GHz for ff. {clamp_text(sets)}The drawn cells' rows "
        "divider_extracted and divider_periods are held to these runs. The whole PLL's configuration has no "
        "divider row of its own, since its bench would simulate the same extracted netlists.",
        "",
        "The model bench fits the blocks at each crossing, sweeps the linear loop over every ratio and band in the "
        "window for the bandwidth and phase margin rows, relocks after every in-band ratio step of +1 or -1, and "
        "takes the cold start as the worst of N = 14, 21 and 28 with the logic in d_cosim. The static phase error "
        "is held as "
        "mean ± 3σ of its 20 mismatch samples and dummy_follow in every one of them. Stretch rows gate nothing. "
        "The power row holds at tt alone and jitter at ss alone, and the loop bench's rows are not run here.",
        "",
    ]
    if drawn_note:
        text += [drawn_note, ""]
    if "pll" in sets and "drawn" in sets:
        text += [divider_coverage(sets), ""]
    text += list_table(("Block", "Crossing", "Row", "Figure", "Limit", "Result"), found, (14, 14, 18, 22, 16, 10))

    # Give each row's worst figure and the least bandwidth
    if judged:
        text += ["Worst over the crossings", "------------------------", "",
                 "Each row's worst figure over the crossings, the one nearest its limit or furthest beyond it, and "
                 "where it was seen.", ""]
        text += list_table(("Row", "Worst figure", "Crossing", "Limit", "Result"), worst_rows(rows, judged, stale),
                           (18, 22, 20, 16, 24))
        bandwidth = least_bandwidth(rows, judged)
        if bandwidth:
            text += [bandwidth, ""]

    # Add the figures without a limit
    further = further_rows(sets)
    if further:
        text += ["Further figures", "---------------", "",
                 "These figures carry no limit. Band 0 with vtune at the supply is the fastest the ring can run, and "
                 "the divider must count correctly up to it at each crossing.", ""]
        text += list_table(("Figure", *CROSSINGS), [(words, *(values.get(crossing, "") for crossing in CROSSINGS))
                                                    for words, values in further], (30, 14, 14, 14, 14))

    # Add the CPU of each run
    text += ["Cost", "----", "", "CPU minutes of each run, signoff included.", ""]
    cost = [(f"{bench}{SET_LABELS[chosen]}",
             *(f"{runs[(bench, crossing)]['cpu_s'] / 60:.1f}" if (bench, crossing) in runs else ""
               for crossing in CROSSINGS))
            for chosen, runs in sets.items() for bench in dict.fromkeys(bench for bench, _ in runs)]
    text += list_table(("Bench", *CROSSINGS), cost, (30, 14, 14, 14, 14))
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write doc/crossings.rst from the kept crossing runs")
    parser.add_argument("--runs", default=os.path.join(ROOT, "crossings", "runs"), help="folder of the kept runs")
    parser.add_argument("--output", default=os.path.join(ROOT, OUTPUT))
    parser.add_argument("--no-drawn", metavar="REASON", default="",
                        help="why the drawn cells' divider rows are left out")
    args = parser.parse_args()

    # Read the rows, the crossings and the runs
    rows = spec_rows()
    corners = [corner for corner in read_toml(CORNER_FILE)["corner"] if corner["name"] in CROSSINGS]
    sets = {}
    for chosen in SETS:
        if os.path.isfile(os.path.join(args.runs, chosen, "run.json")):
            progress(f"reading the runs of {SETS[chosen]}")
            sets[chosen] = read_runs(os.path.join(args.runs, chosen))
    if "pll" not in sets:
        raise CrossingError(f"no runs of the whole PLL's set in {args.runs}")
    if "drawn" not in sets and not args.no_drawn:
        raise CrossingError("there are no runs of the drawn cells' set: give --no-drawn with the reason")
    note = f"The divider on the drawn prescaler and retimer is not in the table: {args.no_drawn}" \
        if args.no_drawn else divider_note(sets)

    # Find the runs that later commits made stale
    stale = stale_runs(sets)
    for entry in stale:
        progress(f"stale: {entry['bench']} at {', '.join(entry['crossings'])} on {entry['commit']}, changed by "
                 f"{', '.join(commit for commit, _, _ in entry['changes'])}")
    if not stale:
        progress("no run is stale")

    # Judge each row and write the page
    judged = judged_rows(rows, sets)
    for entry in judged:
        progress(f"{entry['block']} at {entry['crossing']}: {entry['name']} {entry['figure']} ({entry['limit']}) "
                 f"{'met' if entry['met'] else 'missed'}")
    for line in worst_rows(rows, judged, stale):
        progress(f"worst of {line[0]}: {line[1]} at {line[2]} ({line[3]}), {line[4]}")
    with open(args.output, "w") as handle:
        handle.write(document(rows, sets, corners, note, judged, stale))
    missed = sum(not entry["met"] and not rows[entry["name"]].get("stretch") for entry in judged)
    stretch = sum(not entry["met"] and bool(rows[entry["name"]].get("stretch")) for entry in judged)
    progress(f"wrote {os.path.relpath(args.output, ROOT)}: {len(judged)} rows, {missed} missed, "
             f"{stretch} stretch rows missed, {sum(len(entry['crossings']) for entry in stale)} runs stale")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"crossing table failed: {error}", file=sys.stderr)
        sys.exit(1)
