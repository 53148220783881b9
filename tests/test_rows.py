"""Row table tests"""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rows")


@pytest.fixture
def run(tmp_path):
    """A copy of the made-up run, with the drawn latch's extraction log that git would not keep."""
    folder = tmp_path / "made"
    shutil.copytree(os.path.join(CASES, "run"), folder)
    (folder / "cells" / "latch").mkdir(parents=True)
    (folder / "cells" / "latch" / "extract.log").write_text("made-up extraction log\n")

    # Put each bench's log where signoff keeps it, since git keeps no .log file
    for name in os.listdir(os.path.join(CASES, "bench_logs")):
        bench, corner, _ = name.split(".")
        (folder / "spec" / bench / corner).mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "bench_logs", name), folder / "spec" / bench / corner / "command.log")
    return folder


def judged(folder):
    found = rows.configuration_rows(str(folder), CASES)
    return {line["row"]["name"]: line for line in found["lines"]}


# Known rows

def test_row_with_three_corners(run):
    print("reading a row with one value at each of three corners")
    line = judged(run)["gain"]
    assert line["corners"] == {"tt": "45.2", "ss": "41", "ff": "48.7"}
    assert (line["least"], line["typical"], line["greatest"]) == ("41", "45.2", "48.7")
    assert line["result"] == "met"
    assert line["source"] == "schematic with the latch extracted, sweep"
    assert rows.limit_text(line["row"]) == "at least 40 dB"


def test_row_with_three_sigma_ends(run):
    print("reading a row whose corners give mean ± 3σ of four samples")
    line = judged(run)["offset"]
    assert line["corners"] == {"tt": "−3.5 to 4.25", "ss": "−4.75 to 2.5", "ff": "−1 to 1.5"}
    assert (line["least"], line["typical"], line["greatest"]) == ("−4.75", "", "4.25")
    assert line["result"] == "met"
    assert line["source"] == "schematic, mismatch"
    assert rows.limit_text(line["row"]) == "−5 to 5 mV"
    assert rows.description(line["row"]) == "input offset with mismatch, mean ± 3σ of 4 mismatch samples"


def test_row_with_samples(run):
    print("reading a project row judged in each of four samples a corner")
    line = judged(run)["settle"]
    assert line["own"]
    assert line["corners"] == {"tt": "1.25 to 7.5", "ss": "2 to 9.5", "ff": "0.5 to 2.5"}
    assert (line["least"], line["typical"], line["greatest"]) == ("0.5", "", "9.5")
    assert line["result"] == "met"


def test_stretch_row_missed_at_one_corner(run):
    print("marking a stretch row missed at ss alone")
    line = judged(run)["spur"]
    assert line["corners"] == {"tt": "−45", "ss": "−38, missed", "ff": "−50"}
    assert line["result"] == "missed at ss (stretch)"
    assert line["source"] == "model on block fits to the schematic with the latch extracted, model"


def test_unmeasured_row(run):
    print("printing a row that the run did not measure as such")
    line = judged(run)["slack"]
    assert line["corners"] == {"tt": "not measured", "ss": "", "ff": ""}
    assert (line["least"], line["typical"], line["greatest"]) == ("", "", "")
    assert line["result"] == "not measured, pending (not built yet: the flow)"
    assert line["source"] == "no bench named flow yet"


def test_rows_in_order(run):
    print("putting the specification's rows before the project's")
    assert list(judged(run)) == ["gain", "offset", "spur", "slack", "settle"]


def test_least_and_greatest_in_any_order(run):
    print("finding the least and the greatest whichever order the values come in")
    assert rows.spread([3.0, -1.0, 2.0]) == rows.spread([-1.0, 2.0, 3.0]) == rows.spread([2.0, 3.0, -1.0]) == "−1 to 3"
    forward = judged(run)
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    backward = judged(run)
    for name in forward:
        for key in ("corners", "least", "typical", "greatest", "result"):
            assert backward[name][key] == forward[name][key]


def test_value_outside_the_limit_is_missed(run):
    print("reading a value past the limit as missed, and refusing a report that says met")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain,ss,41.0", "gain,ss,20.5"))
    with pytest.raises(rows.RowError, match="the run says met"):
        judged(run)
    report = run / "report.json"
    report.write_text(report.read_text().replace('"name": "gain", "status": "pass"', '"name": "gain", "status": "fail"'))
    line = judged(run)["gain"]
    assert line["corners"]["ss"] == "20.5, missed"
    assert line["result"] == "missed at ss"


def test_corner_without_value_is_not_met(run):
    print("reading a corner without a value as not measured")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain,ff,48.7,dB,schematic\n", ""))
    with pytest.raises(rows.RowError, match="the run says met"):
        judged(run)


def test_configured_netlist_is_named(run):
    print("reading a row that a command bench recorded as configured")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain,tt,45.2,dB,schematic", "gain,tt,45.2,dB,configured"))
    line = judged(run)["gain"]
    assert line["source"] == "configured and schematic with the latch extracted, sweep"


def test_unknown_netlist_fails(run):
    print("refusing a netlist that the table does not know")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain,tt,45.2,dB,schematic", "gain,tt,45.2,dB,nokit"))
    with pytest.raises(rows.RowError, match="does not know"):
        judged(run)


# Missing and garbled inputs

@pytest.mark.parametrize("case, words", [
    ("values_garbled.csv", "no number"),
    ("values_short.csv", "has 4 fields"),
    ("values_header.csv", "not the columns"),
    ("values_corner.csv", "names no corner"),
    ("values_nan.csv", "gives nan"),
    ("values_unit.csv", "the row is in"),
])
def test_garbled_values_fail(run, case, words):
    print(f"refusing {case}")
    shutil.copy(os.path.join(CASES, case), run / "spec" / "values.csv")
    with pytest.raises(rows.RowError, match=words):
        judged(run)


def test_missing_values_fail(run):
    print("refusing a run without values.csv")
    os.remove(run / "spec" / "values.csv")
    with pytest.raises(rows.RowError, match="values.csv is missing"):
        judged(run)


def test_missing_report_fails(run):
    print("refusing a run without report.json")
    os.remove(run / "report.json")
    with pytest.raises(rows.RowError, match="report.json is missing"):
        judged(run)


def test_row_without_verdict_fails(run):
    print("refusing a row on which report.json says nothing")
    report = run / "report.json"
    report.write_text(report.read_text().replace("stretch row spur", "stretch row other"))
    with pytest.raises(rows.RowError, match="no word on row spur"):
        judged(run)


# Whole script

def generate(run, tmp_path):
    output, table = tmp_path / "rows.rst", tmp_path / "results.md"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "rows.py"), str(run), "--label",
                             "made-up run of commit 0000000", "--output", str(output), "--markdown", str(table),
                             "--configs", CASES], capture_output=True, text=True)
    return result, output, table


def test_script_writes_both_tables(run, tmp_path):
    print("writing the page and the Markdown tables")
    result, output, table = generate(run, tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith(".. Generated by doc/rows.py from the made-up run of commit 0000000.")
    assert "   * - spur (stretch)\n" in text
    assert "   * - settle (project)\n" in text
    assert "Of its 4 gating rows, 3 are met, 0 missed and 1 not measured." in text
    markdown = table.read_text().splitlines()
    assert "| Row of the specification | Limit | tt | ss | ff | Source, bench |" in markdown
    assert "| gain, open-loop gain at 1 kHz (dB) | at least 40 | 45.2 | 41 | 48.7 | " \
           "schematic with the latch extracted, sweep |" in markdown
    assert any(line.startswith("| spur, stretch, reference spur (dBc) | at most −40 | −45 | −38, missed |")
               for line in markdown)
    assert any(line.startswith("| settle, settling time to 1 % (ns)") for line in markdown)


def test_script_fails_with_a_message(run, tmp_path):
    print("stopping the script on a garbled values.csv")
    shutil.copy(os.path.join(CASES, "values_garbled.csv"), run / "spec" / "values.csv")
    result, output, _ = generate(run, tmp_path)
    assert result.returncode == 1
    assert "row table failed" in result.stderr and "no number" in result.stderr
    assert not output.exists()


# Datasheet tables

MADE_TABLES = {
    "made": {
        "corners": ("tt", "ss", "ff"),
        "header": ("Figure", "tt", "ss", "ff", "Limit"),
        "lines": (("open-loop gain (dB)", "row gain", ""), ("supply power (mW)", "made:sweep.power_mw", "2"),
                  ("reference spur (dBc)", "row spur", "")),
    },
    "spur": {
        "corners": ("tt",),
        "header": ("Figure", "tt", "Budget"),
        "lines": (("model CPU (s)", "made:model.cpu_s", "900"),),
    },
}


def made_runs(run):
    return [rows.configuration_rows(str(run), CASES)], {"made": str(run)}


def test_bench_figures_from_the_log(run):
    print("reading a bench's printed figures from its log, every value of a figure printed twice")
    found = rows.bench_figures(str(run), "sweep", "ss")
    assert found == {"gain_db": [41.0], "power_mw": [0.875, 1.5]}
    with pytest.raises(rows.RowError, match="command.log is missing"):
        rows.bench_figures(str(run), "sweep", "nocorner")


def test_table_cells_of_rows_and_figures(run):
    print("giving a row's figures with its limit, and a bench's figures only where it ran")
    runs, folders = made_runs(run)
    assert rows.table_cells("row gain", runs, folders, ("tt", "ss", "ff")) == (["45.2", "41", "48.7"],
                                                                               "at least 40 dB")
    assert rows.table_cells("row spur", runs, folders, ("tt", "ss", "ff"))[0] == ["−45", "−38, missed", "−50"]
    assert rows.table_cells("made:sweep.power_mw", runs, folders, ("tt", "ss", "ff")) == (
        ["1.25", "0.875 to 1.5", "2.5"], "")
    assert rows.table_cells("made:model.cpu_s", runs, folders, ("tt", "ss")) == (["600.5", ""], "")


@pytest.mark.parametrize("source, words", [
    ("row nothing", "no configuration of the run holds"),
    ("other:sweep.power_mw", "has no configuration other"),
    ("made:nobench.power_mw", "has no nobench bench"),
    ("made:sweep.noise_mv", "printed no noise_mv at tt"),
])
def test_table_cells_refuse_what_the_run_lacks(run, source, words):
    print(f"refusing {source}")
    runs, folders = made_runs(run)
    with pytest.raises(rows.RowError, match=words):
        rows.table_cells(source, runs, folders, ("tt", "ss", "ff"))


def test_garbled_figure_is_not_read(run):
    print("refusing a figure whose printed value is no number")
    (run / "spec" / "sweep" / "ff" / "command.log").write_text("gain_db = 48.7\npower_mw = 2.5 mW?\n")
    runs, folders = made_runs(run)
    with pytest.raises(rows.RowError, match="printed no power_mw at ff"):
        rows.table_cells("made:sweep.power_mw", runs, folders, ("tt", "ss", "ff"))


def test_tables_written_between_their_markers(run, monkeypatch):
    print("writing each table between its markers and keeping the text around them")
    monkeypatch.setattr(rows, "DATASHEET_TABLES", MADE_TABLES)
    runs, folders = made_runs(run)
    with open(os.path.join(CASES, "datasheet.rst")) as handle:
        before = handle.read()
    text = rows.write_tables(before, runs, folders, "made-up run of commit 0000000")
    for words in ("Text before the tables", "Text between the tables", "Text after the tables"):
        assert f"{words} stays as it is." in text
    assert "An old table" not in text
    made = text[text.index(".. begin table made"):text.index(".. end table made")]
    assert ".. Generated by doc/rows.py from the made-up run of commit 0000000." in made
    assert "   * - supply power (mW)\n     - 1.25\n     - 0.875 to 1.5\n     - 2.5\n     - 2\n" in made
    assert "   * - open-loop gain (dB)\n     - 45.2\n     - 41\n     - 48.7\n     - at least 40 dB\n" in made
    spur = text[text.index(".. begin table spur"):text.index(".. end table spur")]
    assert "   * - model CPU (s)\n     - 600.5\n     - 900\n" in spur

    # Writing again changes nothing
    assert rows.write_tables(text, runs, folders, "made-up run of commit 0000000") == text


@pytest.mark.parametrize("change", ["drop", "twice", "swap"])
def test_tables_need_their_markers(run, monkeypatch, change):
    print(f"refusing a datasheet whose markers are wrong: {change}")
    monkeypatch.setattr(rows, "DATASHEET_TABLES", MADE_TABLES)
    runs, folders = made_runs(run)
    with open(os.path.join(CASES, "datasheet.rst")) as handle:
        text = handle.read()
    if change == "drop":
        text = text.replace(".. end table spur\n", "")
    elif change == "twice":
        text += "\n.. begin table made\n\n.. end table made\n"
    else:
        text = text.replace(".. begin table made", "MARK").replace(".. end table made", ".. begin table made")
        text = text.replace("MARK", ".. end table made")
    with pytest.raises(rows.RowError, match="markers"):
        rows.write_tables(text, runs, folders, "made-up run")


def test_script_writes_the_datasheet(run, tmp_path, monkeypatch):
    print("writing the datasheet's tables from the script, and failing without the run's figures")
    sheet = tmp_path / "datasheet.rst"
    shutil.copy(os.path.join(CASES, "datasheet.rst"), sheet)
    command = [sys.executable, "-c",
               "import sys, runpy; sys.path.insert(0, 'doc'); import rows; "
               f"sys.path.insert(0, 'tests'); from test_rows import MADE_TABLES; rows.DATASHEET_TABLES = MADE_TABLES; "
               "sys.argv = sys.argv[1:]; sys.exit(rows.main())",
               "rows.py", str(run), "--label", "made-up run of commit 0000000", "--output", str(tmp_path / "rows.rst"),
               "--configs", CASES, "--datasheet", str(sheet)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "wrote 2 tables in" in result.stderr
    assert "     - 0.875 to 1.5" in sheet.read_text()


# The project's own configurations

def test_datasheet_tables_name_what_the_configurations_hold():
    print("checking that every row and bench figure of the datasheet's tables is in a configuration")
    configs = {name: rows.read_config(os.path.join(ROOT, "signoff", f"{name}.toml")) for name in ("cindel", "prescaler")}
    held = {row["name"] for config in configs.values() for row in config["specification"] + config["own"]}
    for table in rows.DATASHEET_TABLES.values():
        for _, source, _ in table["lines"]:
            if source.startswith("row "):
                assert source[4:] in held, source
            else:
                config, _, figure = source.partition(":")
                assert figure.partition(".")[0] in configs[config]["benches"], source


def test_datasheet_holds_every_marker():
    print("checking that the datasheet holds each table's markers once")
    with open(os.path.join(ROOT, rows.DATASHEET)) as handle:
        text = handle.read()
    for name in rows.DATASHEET_TABLES:
        assert text.count(rows.BEGIN.format(name=name) + "\n") == 1, name
        assert text.count(rows.END.format(name=name) + "\n") == 1, name


def test_every_nature_names_a_bench():
    print("checking that each bench in the table of natures is in the whole PLL's configuration")
    config = rows.read_config(os.path.join(ROOT, "signoff", "cindel.toml"))
    for key in rows.NATURE:
        assert key.partition(".")[0] in config["benches"]


# Rows run at extra conditions

def test_row_at_extra_conditions_keeps_its_corner(run):
    print("reading a row whose values carry the at key's conditions after the corner")
    values = run / "spec" / "values.csv"
    text = values.read_text()
    assert "settle,ss sample 1," in text
    values.write_text(text.replace("settle,ss sample ", "settle,ss temp=-40 vdd=1.71 sample "))
    line = judged(run)["settle"]
    assert line["corners"] == {"tt": "1.25 to 7.5", "ss": "2 to 9.5", "ff": "0.5 to 2.5"}
    assert (line["least"], line["greatest"]) == ("0.5", "9.5")


def test_garbled_conditions_fail(run):
    print("refusing a condition without its equals sign")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("settle,ss sample 1,", "settle,ss temp-40 sample 1,"))
    with pytest.raises(rows.RowError, match="names no corner"):
        judged(run)
