"""Row table"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = "doc/rows.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
UNITS = {"us": "µs", "deg": "°"}

# Netlists that values.csv names, in the words of the docs
# A command bench that simulates no cell, such as the flow, is recorded as configured
NETLISTS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted", "model": "model",
            "configured": "configured"}

# What a bench's figures are beyond the netlist that values.csv names, by bench or by BENCH.FIGURE.
# A kind models run records every row as schematic, so the model and loop benches' dynamics would
# otherwise read as transistor figures. {netlist} stands for the netlists that the run simulated.
NATURE = {
    "model": "model on block fits to the {netlist}",
    "loop": "model settling run and ten transistor cycles on the {netlist}",
    "loop.agreement_pct": "model against ten transistor cycles on the {netlist}",
    "logic": "model with the logic in d_cosim",
    "logic.unknown_outputs": "RTL in Icarus",
    "noise": "estimate from sensitivities and device noise on the {netlist}",
    "flow": "routed logic of the stock flow with its own parasitics",
}

STATISTICS = {"3sigma": "mean ± 3σ", "sigma": "σ", "mean": "mean", "sigma/mean": "σ/mean"}
# A row with the at key adds its conditions after the corner, as "ss temp=-40 vdd=1.71 sample 3"
WHERE = re.compile(r"(?P<corner>[\w-]+)(?P<conditions>(?: \w+=[-+\w.]+)*)"
                   r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples| sample (?P<sample>\d+))?")
STRETCH_NOTE = re.compile(r"stretch row (\S+), (met|missed|not measured)\b")


# Tables of the datasheet, each written between its markers in doc/datasheet.rst. A line gives its
# words, then "row NAME" for a row's figures at each corner or "CONFIG:BENCH.FIGURE" for what a bench
# printed in the run, then the last column's text (a row's limit where that is left empty).
DATASHEET = "doc/datasheet.rst"
DATASHEET_TABLES = {
    "blocks": {
        "corners": ("tt", "ss", "ff"),
        "header": ("Figure", "tt", "ss", "ff", "Limit or budget of the plan"),
        "lines": (
            ("ring and V-to-I supply power near 1.12 GHz, vco bench (mW)", "cindel:vco.osc_power_mw", "5.6"),
            ("clkbuf supply power into 250 fF, vco bench (mW)", "cindel:vco.clock_power_mw", "1.5"),
            ("clk_out duty cycle, vco bench (%)", "cindel:vco.clock_duty_pct", "50 ± 5"),
            ("clk_out rise, 20 to 80 %, vco bench (ps)", "cindel:vco.clock_rise_ps", "under 100"),
            ("clk_out fall, 20 to 80 %, vco bench (ps)", "cindel:vco.clock_fall_ps", "under 100"),
            ("shortest clk_out pulse across enable changes and power-up, clkgate bench (share of the ring period)",
             "row clkgate_pulse", ""),
            ("static phase error, mean ± 3σ of 20 mismatch samples, pfdcp bench (ps)", "row static_phase_error", ""),
            ("dummy node's distance from vcp in 20 mismatch samples, pfdcp bench (mV)", "row dummy_follow", ""),
            ("whole PLL supply power at 1.12 GHz into 250 fF, power bench (mW)", "row power", ""),
            ("divider fmax, the ramp's top where nothing failed, divider bench (MHz)", "prescaler:divider.fmax_mhz",
             "the corner's top band"),
            ("retimer setup slack, divider bench (ps)", "prescaler:divider.retime_slack_ps", "above 0"),
        ),
    },
    "model": {
        "corners": ("tt", "ss", "ff"),
        "header": ("Model figure", "tt", "ss", "ff", "Limit"),
        "lines": (
            ("least crossover over the window (MHz)", "row bandwidth_low", ""),
            ("greatest crossover over the window (MHz)", "row bandwidth_high", ""),
            ("least phase margin, with half a reference period of delay (°)", "row phase_margin", ""),
            ("(N, band) pairs inside the window", "cindel:model.pairs", ""),
            ("least crossover with the band and code found at the other end of the temperature range (MHz)",
             "row hold_bandwidth_low", ""),
            ("greatest crossover with the band and code found at the other end of the temperature range (MHz)",
             "row hold_bandwidth_high", ""),
            ("least phase margin with the band and code found at the other end of the temperature range (°)",
             "row hold_phase_margin", ""),
            ("worst relock after an in-band ±1 step, from the counters' first load of the new ratio (µs)", "row relock", ""),
            ("worst cold start of N = 14, 21, 28 (µs)", "row cold_start", ""),
            ("reference spur from the pump's ripple (dBc)", "row reference_spur", ""),
            ("model bench CPU, fits included (s)", "cindel:model.cpu_s", "600 by the plan"),
        ),
    },
    "assist": {
        "corners": ("tt", "ss", "ff"),
        "header": ("Model figure", "tt", "ss", "ff", "Limit"),
        "lines": (
            ("worst relock after an in-band ±1 step from the counters' first load, RELOCK_ASSIST clear (µs)", "row relock",
             ""),
            ("the same with RELOCK_ASSIST set (µs)", "cindel:model.relock_assist_us", "at most 1, stretch"),
        ),
    },
    "jitter": {
        "corners": ("ss",),
        "header": ("Source", "Jitter at ss (ps rms)", "Budget of the plan (ps)"),
        "lines": (
            ("V-to-I and bias", "cindel:noise.jitter_vtoi_ps", "10"),
            ("ring", "cindel:noise.jitter_ring_ps", "5"),
            ("pump", "cindel:noise.jitter_pump_ps", "2 with the detector"),
            ("filter resistors", "cindel:noise.jitter_filter_ps", "2"),
            ("total, limit 15", "row jitter", "11.6"),
        ),
    },
}
BEGIN = ".. begin table {name}"
END = ".. end table {name}"
FIGURE_LINE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


class RowError(Exception):
    """A run or a configuration that the table cannot be built from."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path} is no TOML: {error}") from error


def first_comment(path):
    """The title comment on a configuration's first line, or ''."""
    with open(path) as handle:
        line = handle.readline().strip()
    return line.lstrip("#").strip() if line.startswith("#") else ""


def included(config):
    includes = config.get("include", [])
    return [includes] if isinstance(includes, str) else list(includes)


def read_config(path):
    """A configuration with its rows split into the specification's and the project's own.

    The specification's rows and the corners come from the included limits files, whose paths are
    relative to the project's root.
    """
    config = read_toml(path)
    specification, corners = [], list(config.get("corner", []))
    for include in included(config):
        limits = read_toml(os.path.join(ROOT, include))
        specification += limits.get("spec", [])
        corners += limits.get("corner", [])
    if not corners:
        raise RowError(f"{path} and its included files name no corner")

    # Take the drawn cells, those with a layout key
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    library = config.get("library", {})
    drawn = {name for name, cell in cells.items() if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", []))

    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    own = config.get("spec", [])
    names = [row["name"] for row in specification + own]
    if len(names) != len(set(names)):
        raise RowError(f"{path} holds a row name twice")
    return {"path": path, "title": first_comment(path), "corners": corners, "specification": specification,
            "own": own, "benches": benches, "drawn": drawn}


def read_values(path, rows, corners):
    """{row: [(corner, where, value, netlist)]} from a run's values.csv. A garbled line raises."""
    if not os.path.isfile(path):
        raise RowError(f"{path} is missing, so the run left no figures")
    by_row = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise RowError(f"{path} starts with {header}, not the columns {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise RowError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
            name, where, text, unit, netlist = fields

            # Check each field against the configuration
            if name not in rows:
                raise RowError(f"{path} line {number} names row {name!r}, which no configuration file holds")
            found = WHERE.fullmatch(where)
            if not found or found["corner"] not in corners:
                raise RowError(f"{path} line {number} is at {where!r}, which names no corner of the configuration")
            try:
                value = float(text)
            except ValueError:
                raise RowError(f"{path} line {number} gives {text!r} for {name}, which is no number") from None
            if not math.isfinite(value):
                raise RowError(f"{path} line {number} gives {text} for {name}")
            if unit != rows[name].get("unit", ""):
                raise RowError(f"{path} line {number} gives {name} in {unit!r}, and the row is in "
                               f"{rows[name].get('unit', '')!r}")
            if netlist not in NETLISTS:
                raise RowError(f"{path} line {number} names netlist {netlist!r}, which the table does not know")
            by_row.setdefault(name, []).append((found["corner"], where, value, netlist))
    return by_row


def read_report(path):
    """{row: (status, pending reason)} of the spec check in a run's report.json, stretch rows included."""
    if not os.path.isfile(path):
        raise RowError(f"{path} is missing, so the run's verdicts are unknown")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RowError(f"{path} holds no spec check: {error}") from None
    said = {}
    for item in spec.get("items", []):
        if item.get("status") not in ("pass", "fail"):
            raise RowError(f"{path} gives row {item.get('name')} the status {item.get('status')!r}")
        said[item["name"]] = ("met" if item["status"] == "pass" else "failed", item.get("pending", ""))

    # Take the stretch rows from the notes, since they gate nothing and have no item
    for note in spec.get("notes", []):
        found = STRETCH_NOTE.match(note)
        if found:
            said[found[1]] = (found[2], "")
    return report, said


def extracted_cells(folder):
    """Cells that the run extracted, those with an extraction log under cells/."""
    cells = os.path.join(folder, "cells")
    if not os.path.isdir(cells):
        return set()
    return {name for name in os.listdir(cells) if os.path.isfile(os.path.join(cells, name, "extract.log"))}


def joined(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def number(value):
    """A value to five significant figures, with a true minus sign."""
    text = f"{value:.5g}"
    return "0" if float(text) == 0 else text.replace("-", "−")


def unit_text(row):
    return UNITS.get(row.get("unit", ""), row.get("unit", ""))


def limit_text(row, with_unit=True):
    unit = f" {unit_text(row)}" if with_unit and row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    raise RowError(f"row {row['name']} has no limit")


def within(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def spread(values):
    """The one value, or the least and the greatest, whatever their order."""
    least, greatest = min(values), max(values)
    return number(least) if least == greatest else f"{number(least)} to {number(greatest)}"


def row_corners(row, corners, typical):
    """Corners at which a row is judged. A row with samples and no corners is judged at the typical corner alone."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples") and typical:
        return [typical]
    return list(corners)


def sample_words(row):
    if not row.get("samples"):
        return ""
    statistic = row.get("statistic")
    if statistic is None:
        return f"the least and the greatest of {row['samples']} mismatch samples, each judged"
    if statistic not in STATISTICS:
        raise RowError(f"row {row['name']} asks for statistic {statistic!r}, which the table does not know")
    return f"{STATISTICS[statistic]} of {row['samples']} mismatch samples"


def source_text(row, config, values, extracted):
    """The netlists and the bench that a row's figures come from."""
    bench = row["figure"].partition(".")[0]
    if bench not in config["benches"]:
        return f"no bench named {bench} yet"

    # Name the netlists, with the drawn cells that the run extracted
    kinds = list(dict.fromkeys(NETLISTS[value[3]] for value in values))
    cells = sorted(set(config["benches"][bench].get("cell", [])) & extracted)
    words = []
    for kind in kinds:
        if kind == "schematic" and cells:
            words.append(f"schematic with the {joined(cells)} extracted")
        elif kind == "extracted" and cells:
            words.append(f"extracted {joined(cells)}")
        else:
            words.append(kind)
    netlist = joined(words) or "netlists"

    # Add what the bench simulates on them
    nature = NATURE.get(row["figure"], NATURE.get(bench))
    return f"{nature.format(netlist=netlist) if nature else netlist}, {bench}"


def judge(row, config, values, said):
    """A row's cells: figure at each corner, least, typical, greatest and result.

    The result is the table's own reading of the values against the limit, which must agree with
    the run's word in report.json. A row or corner without values is not measured, never met.
    """
    corners = [corner["name"] for corner in config["corners"]]
    typical = next((corner["name"] for corner in config["corners"] if corner.get("process") == "tt"), None)
    expected = row_corners(row, corners, typical)
    at = {corner: [value[2] for value in values if value[0] == corner] for corner in corners}

    # Give each corner's figure, marking a value outside the limit
    cells, missed, unmeasured = {}, [], []
    for corner in corners:
        found = at[corner]
        if not found:
            cells[corner] = "not measured" if corner in expected else ""
            if corner in expected:
                unmeasured.append(corner)
            continue
        cells[corner] = spread(found)
        if not all(within(row, value) for value in found):
            cells[corner] += ", missed"
            missed.append(corner)

    # Take the least, typical and greatest
    every = [value[2] for value in values]
    least = number(min(every)) if len(every) > 1 else ""
    greatest = number(max(every)) if len(every) > 1 else ""
    typ = number(at[typical][0]) if typical and len(at[typical]) == 1 else ""

    # Read the result and check it against the run's word
    if row["name"] not in said:
        raise RowError(f"the run's report.json has no word on row {row['name']}")
    word, pending = said[row["name"]]
    if unmeasured:
        result = "not measured" + (f" at {joined(unmeasured)}" if len(unmeasured) < len(expected) else "")
        if missed:
            result += f", missed at {joined(missed)}"
    elif missed:
        result = f"missed at {joined(missed)}"
    else:
        result = "met"
    if (result == "met") != (word == "met"):
        raise RowError(f"row {row['name']}: the run says {word}, and its values read {result}")
    if row.get("stretch"):
        result += " (stretch)"
    if pending:
        result += f", pending ({pending})"
    return {"corners": cells, "least": least, "typical": typ, "greatest": greatest, "result": result}


def configuration_rows(folder, configs):
    """Each row of a run's configuration, judged, with the run's report."""
    report_path = os.path.join(folder, "report.json")
    report, said = read_report(report_path)
    name = report.get("name") or os.path.basename(os.path.normpath(folder))
    config_path = os.path.join(configs, f"{name}.toml")
    if not os.path.isfile(config_path):
        raise RowError(f"the run in {folder} is of configuration {name}, and {config_path} is missing")
    config = read_config(config_path)
    rows = {row["name"]: row for row in config["specification"] + config["own"]}
    values = read_values(os.path.join(folder, "spec", "values.csv"), rows, [c["name"] for c in config["corners"]])
    extracted = extracted_cells(folder)

    lines = []
    for own, chosen in ((False, config["specification"]), (True, config["own"])):
        for row in chosen:
            found = values.get(row["name"], [])
            line = judge(row, config, found, said)
            line.update(row=row, own=own, source=source_text(row, config, found, extracted))
            lines.append(line)
    return {"name": name, "config": config, "verdict": report.get("verdict", "not given"), "lines": lines}


def description(row, unit=False):
    """A row's description, with its unit where asked and what each corner's figure is where it has samples."""
    words = [row.get("about", "") + (f" ({unit_text(row)})" if unit and row.get("unit") else ""), sample_words(row)]
    return ", ".join(word for word in words if word)


def corner_text(corner):
    words = [corner.get("process", corner["name"]), f"{number(corner['vdd'])} V", f"{number(corner['temp'])} °C"]
    if corner.get("res"):
        words.append(f"{corner['res']} R and C" if corner.get("res") == corner.get("cap") else
                     f"{corner['res']} R and {corner.get('cap')} C")
    return f"{corner['name']} ({', '.join(words)})"


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return text + [""]


def counts(lines):
    """How many gating rows are met, missed and not measured, and how many stretch rows are met."""
    gated = [line for line in lines if not line["row"].get("stretch")]
    met = sum(line["result"].startswith("met") for line in gated)
    unmeasured = sum(line["result"].startswith("not measured") for line in gated)
    missed = len(gated) - met - unmeasured
    if len(gated) == 1:
        text = f"Its one gating row is {'met' if met else 'missed' if missed else 'not measured'}."
    else:
        text = (f"Of its {len(gated)} gating rows, {met} {'is' if met == 1 else 'are'} met, {missed} missed and "
                f"{unmeasured} not measured.")
    pending = sum("pending (" in line["result"] for line in gated)
    unmet = len(gated) - met
    if pending == unmet == 1:
        text += " The row not met stands on the pending list."
    elif pending == unmet and pending:
        text += f" The {unmet} rows not met stand on the pending list."
    elif pending:
        text += f" Of the {unmet} rows not met, {pending} {'stands' if pending == 1 else 'stand'} on the pending list."

    # Count the stretch rows apart, since they gate nothing
    stretch = [line for line in lines if line["row"].get("stretch")]
    stretch_met = sum(line["result"].startswith("met") for line in stretch)
    if len(stretch) == 1:
        text += f" Its one stretch row is {'met' if stretch_met else 'not met'}."
    elif stretch:
        text += f" Of its {len(stretch)} stretch rows, {stretch_met} {'is' if stretch_met == 1 else 'are'} met."
    return text


def document(runs, label):
    """The text of doc/rows.rst from the judged runs of each configuration."""
    text = [
        f".. Generated by doc/rows.py from the {label}. Edit the script, not this file.",
        "",
        "Rows at every corner",
        "====================",
        "",
        f"This page was generated by doc/rows.py from the {label}. It gives every row of the specification and "
        "of the project with its figure at each corner, read from the run's spec/values.csv and report.json for "
        "each configuration, with the limits, units and descriptions of the configurations in signoff/. "
        "``make rows ROWS_LABEL=\"...\"`` writes it again from the run in build/signoff/.",
        "",
        "Each figure is in the unit of its limit. Where a corner has several values, from mismatch samples or a "
        "statistic's two ends, the cell gives the least and the greatest, and a value outside the limit is marked "
        "missed. Min and Max are the least and the greatest value of the row over every corner and sample, and "
        "Typ is the value at tt where there is one. A row or corner that the run did not measure says so and is "
        "never counted as met. The result is read from the values against the limit, and doc/rows.py stops where it "
        "differs from the run's own word on the row in report.json. Stretch rows gate nothing.",
        "",
        "Source gives the netlists that values.csv names, with the drawn cells that the run extracted, and then "
        "the bench. The model bench's figures come from the behavioural loop, whose blocks are fitted to "
        "transistor runs of those netlists at the same corner, and the loop bench compares that model with ten "
        "cycles of the transistor PLL. The jitter is an estimate from simulated sensitivities and device noise, "
        "not a simulated random jitter.",
        "",
    ]
    for run in runs:
        config = run["config"]
        heading = f"{config['title'] or run['name']}, {os.path.relpath(config['path'], ROOT)}"
        corners = joined(corner_text(corner) for corner in config["corners"])
        text += [heading, "-" * len(heading), "",
                 f"The run ended SIGNOFF {run['verdict']}. {counts(run['lines'])} The corners are {corners}."
                 + (" The rows of the project follow those of the specification and are marked so."
                    if any(line["own"] for line in run["lines"]) else ""), ""]
        lines = []
        for line in run["lines"]:
            row = line["row"]
            marks = [word for word, flag in (("stretch", row.get("stretch")), ("project", line["own"])) if flag]
            name = row["name"] + (f" ({', '.join(marks)})" if marks else "")
            lines.append((name, description(row), limit_text(row),
                          *(line["corners"][corner["name"]] for corner in config["corners"]),
                          line["least"], line["typical"], line["greatest"], line["result"], line["source"]))
        header = ("Row", "Description", "Limit", *(corner["name"] for corner in config["corners"]),
                  "Min", "Typ", "Max", "Result", "Source, bench")
        widths = (12, 24, 9, *(8 for _ in config["corners"]), 7, 7, 7, 12, 18)
        text += list_table(header, lines, widths)
    return "\n".join(text).rstrip() + "\n"


def markdown_cell(text):
    return text.replace("|", "\\|")


def markdown(runs, label):
    """The README's results tables in Markdown: rows of the specification, then rows of the project."""
    corners = list(dict.fromkeys(corner["name"] for run in runs for corner in run["config"]["corners"]))
    text = [f"<!-- Generated by doc/rows.py from the {label}. -->", ""]
    for own, title in ((False, "Row of the specification"), (True, "Row of the project")):
        text += [f"| {title} | Limit | {' | '.join(corners)} | Source, bench |",
                 "|" + "---|" * (len(corners) + 3)]
        for run in runs:
            for line in run["lines"]:
                if line["own"] != own:
                    continue
                row = line["row"]
                first = ", ".join(word for word in (row["name"], "stretch" if row.get("stretch") else "",
                                                    description(row, unit=True)) if word)
                result = "" if line["result"].startswith(("met", "missed")) else f", {line['result']}"
                cells = [first, limit_text(row, with_unit=False),
                         *(line["corners"].get(corner, "") for corner in corners), line["source"] + result]
                text.append("| " + " | ".join(markdown_cell(cell) for cell in cells) + " |")
        text.append("")
    return "\n".join(text).rstrip() + "\n"


def bench_figures(folder, bench, corner):
    """{figure: [values]} that a bench printed at a corner, from its log in a run's folder.

    signoff keeps each bench run's own output in spec/BENCH/CORNER/command.log. A missing log raises.
    """
    path = os.path.join(folder, "spec", bench, corner, "command.log")
    if not os.path.isfile(path):
        raise RowError(f"{path} is missing, so the run left no figures of bench {bench} at {corner}")
    with open(path) as handle:
        text = handle.read()
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        number_value = float(value)
        if not math.isfinite(number_value):
            raise RowError(f"{path} gives {name} = {value}")
        found.setdefault(name, []).append(number_value)
    return found


def table_cells(source, runs, folders, corners):
    """The cells of one datasheet line at each corner, and a row's limit where the source is a row."""
    if source.startswith("row "):
        name = source[4:]
        line = next((line for run in runs for line in run["lines"] if line["row"]["name"] == name), None)
        if line is None:
            raise RowError(f"the datasheet asks for row {name}, which no configuration of the run holds")
        return [line["corners"].get(corner, "") for corner in corners], limit_text(line["row"])

    # Read a bench's figure at each corner where the bench ran
    config, _, figure = source.partition(":")
    bench, _, quantity = figure.partition(".")
    if config not in folders or not bench or not quantity:
        raise RowError(f"the datasheet asks for {source}, and the run has no configuration {config}")
    run = next(run for run in runs if run["name"] == config)
    ran = [corner for corner in corners if os.path.isdir(os.path.join(folders[config], "spec", bench, corner))]
    if bench not in run["config"]["benches"] or not ran:
        raise RowError(f"the datasheet asks for {source}, and the run of {config} has no {bench} bench at "
                       f"{joined(corners)}")
    cells = []
    for corner in corners:
        if corner not in ran:
            cells.append("")
            continue
        values = bench_figures(folders[config], bench, corner).get(quantity)
        if not values:
            raise RowError(f"bench {bench} printed no {quantity} at {corner} in the run of {config}")
        cells.append(spread(values))
    return cells, ""


def datasheet_table(name, runs, folders, label):
    """The text of one datasheet table between its markers, from the judged runs and their folders."""
    table = DATASHEET_TABLES[name]
    lines = []
    for words, source, last in table["lines"]:
        cells, limit = table_cells(source, runs, folders, table["corners"])
        lines.append((words, *cells, last or limit))
    widths = (40, *(12 for _ in table["corners"]), 20)
    return [BEGIN.format(name=name), "",
            f".. Generated by doc/rows.py from the {label}. Edit the script, not this table.", "",
            *list_table(table["header"], lines, widths), END.format(name=name)]


def write_tables(text, runs, folders, label):
    """The datasheet's text with every generated table written again between its markers.

    Each table's markers must stand once, in order. The text outside them is kept as it is.
    """
    for name in DATASHEET_TABLES:
        begin, end = BEGIN.format(name=name), END.format(name=name)
        lines = text.split("\n")
        starts = [index for index, line in enumerate(lines) if line.strip() == begin]
        ends = [index for index, line in enumerate(lines) if line.strip() == end]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise RowError(f"the datasheet needs the markers '{begin}' and '{end}' once each, in order")
        lines[starts[0]:ends[0] + 1] = datasheet_table(name, runs, folders, label)
        text = "\n".join(lines)
    return text


def main():
    parser = argparse.ArgumentParser(description="Write doc/rows.rst from the run folders of a sign-off run")
    parser.add_argument("runs", nargs="+", metavar="RUN", help="a configuration's run folder, build/signoff/NAME")
    parser.add_argument("--label", required=True, help="the run, as 'CI run of commit 85a63e7'")
    parser.add_argument("--output", default=os.path.join(ROOT, OUTPUT))
    parser.add_argument("--markdown", help="also write the README's results tables in Markdown to this file")
    parser.add_argument("--configs", default=os.path.join(ROOT, "signoff"), help="folder of the configurations")
    parser.add_argument("--datasheet", help="also write the tables of figures between their markers in this file")
    args = parser.parse_args()

    # Judge each configuration's rows
    runs, folders = [], {}
    for folder in args.runs:
        progress(f"reading the run in {folder}")
        run = configuration_rows(folder, args.configs)
        folders[run["name"]] = folder
        for line in run["lines"]:
            progress(f"{run['name']}: {line['row']['name']} "
                     f"{' / '.join(cell or '-' for cell in line['corners'].values())}, {line['result']}")
        runs.append(run)

    # Write the page and the Markdown tables
    with open(args.output, "w") as handle:
        handle.write(document(runs, args.label))
    progress(f"wrote {args.output}: {sum(len(run['lines']) for run in runs)} rows")
    if args.markdown:
        with open(args.markdown, "w") as handle:
            handle.write(markdown(runs, args.label))
        progress(f"wrote {args.markdown}")

    # Write the datasheet's tables in place
    if args.datasheet:
        with open(args.datasheet) as handle:
            text = write_tables(handle.read(), runs, folders, args.label)
        with open(args.datasheet, "w") as handle:
            handle.write(text)
        progress(f"wrote {len(DATASHEET_TABLES)} tables in {args.datasheet}: {', '.join(DATASHEET_TABLES)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RowError, OSError, KeyError, ValueError) as error:
        print(f"row table failed: {error}", file=sys.stderr)
        sys.exit(1)
