"""Crossing table"""

import argparse
import json
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CROSSINGS = ("slow_cold", "fast_hot_low", "slow_low_rc", "fast_high_rc")
LIMIT_FILES = ("signoff/cindel.limits.toml", "signoff/cindel.toml", "signoff/prescaler.limits.toml")
CORNER_FILE = "crossings/cindel.toml"
OUTPUT = "doc/crossings.rst"

# Block, set of runs, bench and the rows that it is held to
BLOCKS = (
    ("vco", "schematic", "vco", ("range_low", "range_high", "band_overlap", "window_margin")),
    ("clkgate", "schematic", "clkgate", ("clkgate_pulse", "clkgate_gated")),
    ("pfdcp", "schematic", "pfdcp", ("static_phase_error",)),
    ("divider", "schematic", "divider_process", ("divider", "divider_periods")),
    ("divider, walk at 1.5 GHz", "schematic", "divider_clamp", ("divider", "divider_periods")),
    ("model", "schematic", "model", ("cold_start", "bandwidth_low", "bandwidth_high", "phase_margin", "relock")),
    ("divider, extracted", "extracted", "divider_process", ("divider_extracted", "divider_periods")),
    ("divider, extracted, walk at 1.5 GHz", "extracted", "divider_clamp", ("divider_extracted", "divider_periods")),
)

# Figures without a limit that bear on the crossings
FURTHER = (
    ("schematic", "vco", "clamp_b0_mhz", "band 0 with vtune at the supply (MHz)"),
    ("schematic", "vco", "centre_b0_mhz", "band 0 centre at vmid (MHz)"),
    ("schematic", "vco", "centre_b15_mhz", "band 15 centre at vmid (MHz)"),
    ("schematic", "divider_process", "fmax_mhz", "divider fmax, the ramp's top where nothing failed (MHz)"),
    ("schematic", "divider_process", "retime_slack_ps", "retimer setup slack (ps)"),
    ("schematic", "divider_clamp", "fmax_mhz", "divider fmax on the ramp to 2 GHz, divider_clamp (MHz)"),
    ("extracted", "divider_process", "fmax_mhz", "extracted divider fmax, the ramp's top where nothing failed (MHz)"),
    ("extracted", "divider_process", "retime_slack_ps", "extracted retimer setup slack (ps)"),
    ("extracted", "divider_clamp", "fmax_mhz", "extracted divider fmax on the ramp to 2 GHz, divider_clamp (MHz)"),
    ("extracted", "divider_clamp", "retime_slack_ps", "extracted retimer setup slack, divider_clamp (ps)"),
)

UNITS = {"us": "µs", "deg": "°"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
VERDICT = re.compile(r"^row (\S+), (met|missed|measured|not measured)\b", re.MULTILINE)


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
    """(figure, met) of a row from the bench output of each of its points.

    texts holds one output a point. A run that signoff saw fail may lack the figure, which reads as
    missed. A figure missing from a run that did not fail, or a garbled one, raises.
    """
    quantity = row["figure"].rpartition(".")[2]
    values = [figures(text, quantity) for text in texts]
    if not texts or not all(values):
        if failed:
            return "none, the run failed", False
        raise CrossingError(f"{quantity} was not printed by a run that did not fail")
    statistic = row.get("statistic", "worst")

    # Judge every printed value
    if statistic == "worst":
        numbers = [value for found in values for value in found]
        worst = min(numbers, key=lambda value: margin(row, value))
        return f"{worst:g}", all(within(row, value) for value in numbers)

    # Judge mean and three sigma of one value a sample
    if statistic != "3sigma":
        raise CrossingError(f"row {row['name']} asks for {statistic}, which the table does not compute")
    if any(len(found) != 1 for found in values):
        raise CrossingError(f"{quantity} was printed more than once in a sample")
    if len(values) != row.get("samples"):
        raise CrossingError(f"row {row['name']} needs {row.get('samples')} samples, and {len(values)} ran")
    numbers = [found[0] for found in values]
    mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
    ends = (mean - 3 * sigma, mean + 3 * sigma)
    return f"{ends[0]:.1f} to {ends[1]:.1f} (mean ± 3σ of {len(numbers)})", all(within(row, end) for end in ends)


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


def table_rows(rows, sets):
    """(block, crossing, row name, figure, limit, result) of every row that was run."""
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
                figure, met = judge(row, run["texts"], run["exit_code"] != 0)

                # Refuse a result that differs from signoff's where it judged the same row
                if name in said and said[name] in ("met", "missed") and (said[name] == "met") != met:
                    raise CrossingError(f"{name} at {crossing}: signoff says {said[name]}, the table {met}")
                found.append((block, crossing, name, figure, limit_text(row), "met" if met else "missed"))
    return found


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
    lines = [line for chosen, runs in sets.items()
             for line in run_lines(runs, ", extracted" if chosen == "extracted" else "")]
    commits = sorted({line[2] for line in lines})
    scripts = joined(f"``{script}``" for script in dict.fromkeys(
        run.get("started_by", "python3 crossings/run.py") for runs in sets.values() for run in runs.values()))
    text = [f"The figures come from {scripts}, which ran each bench as {commands}, "
            f"at most three at a time, on commit{'s' * (len(commits) > 1)} {joined(commits)}."]
    if len(commits) > 1 or any(line[3] != "none" for line in lines):
        text[0] += (" The project changed while the runs went on, so the table below gives the commit on which each "
                    "run started and the cells whose netlist in that run differs from that commit. Such a cell was "
                    "simulated from the working copy, with changes that had not been committed yet.")
        text += ["", *list_table(("Bench", "Crossings", "Commit", "Cells not as committed"), lines, (20, 40, 14, 26))]
    return text


def document(rows, sets, corners, extracted_note):
    """The text of doc/crossings.rst."""
    text = [
        ".. Generated by crossings/table.py from the runs kept in crossings/runs. Edit the script, not this file.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The corners tt, ss and ff move the transistors, the passives, the supply and the temperature together. "
        "The specification's ranges also allow them to cross, so each block's shortest bench runs once at the four "
        "crossings below, outside CI. The configuration crossings/cindel.toml adds these corners to the sign-off "
        "configuration and takes its blocks, benches and rows from it.",
        "",
    ]
    text += list_table(("Crossing", "Transistors", "Supply (V)", "Temperature (°C)", "Resistors and capacitors"),
                       [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         corner["res"]) for corner in corners], (18, 14, 14, 18, 24))
    text += [
        "You can run them again with ``python3 crossings/run.py`` and write this page with "
        "``python3 crossings/table.py``. Add ``--set extracted`` to the first for the divider on the drawn "
        "prescaler and retimer.",
        "",
        "Results",
        "-------",
        "",
        *run_text(sets),
        "",
        "The divider bench picks its walk and ramp frequencies by corner name, so at a crossing it runs as bench "
        "divider_process with the frequencies of the crossing's process: a walk and ramp top at 1.35 GHz for ss, "
        "and a walk at 1.9 GHz and a ramp to 2 GHz for ff. At slow_low_rc band 0 with vtune at the supply runs "
        "above 1.35 GHz, so the divider also runs there as bench divider_clamp, with a walk at 1.5 GHz and a ramp to "
        "2 GHz, the bench's frequencies at tt. The model's cold start is the worst of N = 14, 21 and 28, with the "
        "block fits made at slow_low_rc, and the same run gives the model's loop rows there. The static phase error "
        "is held as mean ± 3σ of its 20 mismatch samples. The power row holds at tt alone and is not run here.",
        "",
    ]
    text += list_table(("Block", "Crossing", "Row", "Figure", "Limit", "Result"), rows, (14, 14, 18, 22, 16, 10))
    if extracted_note:
        text += [extracted_note, ""]
    elif "extracted" in sets and not any(bench == "divider_clamp" for bench, _ in sets["extracted"]):
        text += ["The extracted divider has no divider_clamp run, so at slow_low_rc it is held only up to 1.35 GHz, "
                 "below band 0 with vtune at the supply.", ""]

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
    cost = [(f"{bench}{', extracted' if chosen == 'extracted' else ''}",
             *(f"{runs[(bench, crossing)]['cpu_s'] / 60:.1f}" if (bench, crossing) in runs else ""
               for crossing in CROSSINGS))
            for chosen, runs in sets.items() for bench in dict.fromkeys(bench for bench, _ in runs)]
    text += list_table(("Bench", *CROSSINGS), cost, (30, 14, 14, 14, 14))
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write doc/crossings.rst from the kept crossing runs")
    parser.add_argument("--runs", default=os.path.join(ROOT, "crossings", "runs"), help="folder of the kept runs")
    parser.add_argument("--output", default=os.path.join(ROOT, OUTPUT))
    parser.add_argument("--no-extracted", metavar="REASON", default="",
                        help="why the extracted divider rows are left out")
    args = parser.parse_args()

    # Read the rows, the crossings and the runs
    rows = spec_rows()
    corners = [corner for corner in read_toml(CORNER_FILE)["corner"] if corner["name"] in CROSSINGS]
    sets = {}
    for chosen in ("schematic", "extracted"):
        if os.path.isfile(os.path.join(args.runs, chosen, "run.json")):
            progress(f"reading the {chosen} runs")
            sets[chosen] = read_runs(os.path.join(args.runs, chosen))
    if "schematic" not in sets:
        raise CrossingError(f"no schematic runs in {args.runs}")
    if "extracted" not in sets and not args.no_extracted:
        raise CrossingError("there are no extracted runs: give --no-extracted with the reason")
    note = f"The divider on the extracted prescaler and retimer is not in the table: {args.no_extracted}" \
        if args.no_extracted else ""

    # Judge each row and write the page
    found = table_rows(rows, sets)
    for block, crossing, name, figure, limit, result in found:
        progress(f"{block} at {crossing}: {name} {figure} ({limit}) {result}")
    with open(args.output, "w") as handle:
        handle.write(document(found, sets, corners, note))
    missed = sum(line[-1] == "missed" for line in found)
    progress(f"wrote {os.path.relpath(args.output, ROOT)}: {len(found)} rows, {missed} missed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, KeyError, ValueError) as error:
        print(f"crossing table failed: {error}", file=sys.stderr)
        sys.exit(1)
