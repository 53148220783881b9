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
    return {"pll": {("vco", "slow_cold"): run}}


def model_run(crossing, bandwidth, exit_code=0):
    """A model run at a crossing whose least bandwidth is bandwidth MHz."""
    text = case("crossings_model_run.txt").replace("slow_cold", crossing)
    if bandwidth is not None:
        text = text.replace("1.041", f"{bandwidth:.3f}")
    log = f"crossings/runs/pll/model.{crossing}/{crossing}.txt"
    return {"bench": "model", "crossing": crossing, "texts": [text] if bandwidth else [], "sim": "",
            "exit_code": exit_code, "commit": "0000000", "logs": [log]}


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
        ("vco", "slow_cold", "ring_drift", "0.004", "at most 0.05 %", "met"),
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
    assert [line[-1] for line in found] == ["missed"] * 5
    assert all(line[3] == "none, the run failed" for line in found)


def test_disagreement_with_signoff_fails():
    print("refusing a result that differs from signoff's")
    with pytest.raises(table.CrossingError):
        table.table_rows(ROWS, vco_set("crossings_vco_run.txt", case("crossings_vco_disagrees.sim.txt")))


def test_document_names_its_generator():
    print("writing the page and reading its first line")
    sets = vco_set("crossings_vco_run.txt", case("crossings_vco.sim.txt"))
    sets["pll"][("vco", "slow_cold")] |= {
        "commit": "0000000", "cpu_s": 600.0,
        "command": "signoff sim crossings/cindel.toml vco --corner slow_cold -j 1 --out build/crossings/vco"}
    corners = [corner for corner in table.read_toml(table.CORNER_FILE)["corner"] if corner["name"] in table.CROSSINGS]
    text = table.document(ROWS, sets, corners, "")
    assert text.startswith(".. Generated by crossings/table.py")
    assert ("The figures come from ``python3 crossings/run.py``, which ran each bench as "
            "``signoff sim crossings/cindel.toml BENCH --corner CROSSING -j 1``, as many at a time as the script's "
            "--jobs gave, "
            "on commit 0000000.") in text
    assert "     - window_margin\n     - -0.5\n     - at least 0 %\n     - missed" in text
    assert "Worst over the crossings" in text


# Rows held at the crossings

def test_every_bench_row_is_held():
    print("holding every row that the crossing benches feed, the project's rows and the stretch rows among them")
    held = {name for _, _, _, names in table.BLOCKS for name in names}
    assert held == {"range_low", "range_high", "band_overlap", "window_margin", "ring_drift", "clkgate_pulse",
                    "clkgate_gated", "static_phase_error", "dummy_follow", "cold_start", "bandwidth_low",
                    "bandwidth_high", "phase_margin", "relock", "relock_fast", "reference_spur",
                    "divider_extracted", "divider_periods"}
    benches = {(chosen, bench) for _, chosen, bench, _ in table.BLOCKS}
    assert benches == {("pll", "vco"), ("pll", "clkgate"), ("pll", "pfdcp"), ("pll", "model"),
                       ("drawn", "divider_process"), ("drawn", "divider_clamp")}


def test_stretch_rows_are_named():
    print("naming the stretch rows in the table")
    sets = {"pll": {("model", "slow_cold"): model_run("slow_cold", 1.041)}}
    names = [line[2] for line in table.table_rows(ROWS, sets)]
    assert names == ["cold_start", "bandwidth_low", "bandwidth_high", "phase_margin", "relock",
                     "relock_fast (stretch)", "reference_spur (stretch)"]
    found = {line[2]: line for line in table.table_rows(ROWS, sets)}
    assert found["relock_fast (stretch)"][3:] == ("1.204", "at most 1 µs", "missed")
    assert found["reference_spur (stretch)"][3:] == ("-80.1", "at most -40 dBc", "met")


def test_every_sample_holds_dummy_follow():
    print("holding dummy_follow in every one of its 20 samples")
    row = ROWS["dummy_follow"]
    values = [30.0 + k for k in range(20)]
    assert table.assess(row, samples(values, "dummy_follow_mv"), False) == ("49", True, 1.0)
    values[7] = 50.5
    figure, met, distance = table.assess(row, samples(values, "dummy_follow_mv"), False)
    assert (figure, met) == ("50.5", False)
    assert distance == pytest.approx(-0.5, abs=1e-9)
    with pytest.raises(table.CrossingError):
        table.assess(row, samples(values[:19], "dummy_follow_mv"), False)


def test_margin_of_three_sigma_is_the_nearer_end():
    print("taking the margin of mean ± 3σ from the end nearer its limit")
    spread = [50 + (25 if k % 2 else -25) for k in range(20)]
    _, _, distance = table.assess(ROWS["static_phase_error"], samples(spread), False)
    assert distance == pytest.approx(150 - 126.9, abs=0.05)


# Worst over the crossings and the least bandwidth

def test_worst_row_over_the_crossings():
    print("picking each row's worst figure over four crossings, whatever their order")
    bandwidths = {"slow_cold": 1.3, "fast_hot_low": 1.2, "slow_low_rc": 0.98, "fast_high_rc": 1.1}
    for order in (table.CROSSINGS, tuple(reversed(table.CROSSINGS))):
        sets = {"pll": {("model", crossing): model_run(crossing, bandwidths[crossing]) for crossing in order}}
        worst = {line[0]: line for line in table.worst_rows(ROWS, table.judged_rows(ROWS, sets))}
        assert worst["bandwidth_low"] == ("bandwidth_low", "0.98", "slow_low_rc", "at least 1 MHz",
                                          "missed at slow_low_rc")
        # The highest bandwidth is the worst for bandwidth_high
        assert worst["bandwidth_high"][1:3] == ("1.711", "slow_cold")
        assert worst["relock"][-1] == "met in all 4 runs"


def test_failed_run_is_the_worst():
    print("taking a failed run as the worst of its row")
    sets = {"pll": {("model", "slow_cold"): model_run("slow_cold", 1.041),
                    ("model", "fast_hot_low"): model_run("fast_hot_low", None, exit_code=1)}}
    worst = {line[0]: line for line in table.worst_rows(ROWS, table.judged_rows(ROWS, sets))}
    assert worst["cold_start"] == ("cold_start", "none, the run failed", "fast_hot_low", "at most 12 µs",
                                   "missed at fast_hot_low")


def test_worst_names_the_bench_of_a_row_with_two():
    print("naming the bench where a row is held to two benches")
    run = {"texts": ["wrong_periods = 0\nperiods = 66\n"], "sim": "", "exit_code": 0}
    clamp = {"texts": ["wrong_periods = 2\nperiods = 66\n"], "sim": "", "exit_code": 0}
    sets = {"drawn": {("divider_process", crossing): run | {"bench": "divider_process", "crossing": crossing}
                      for crossing in table.CROSSINGS}}
    sets["drawn"][("divider_clamp", "slow_low_rc")] = clamp | {"bench": "divider_clamp", "crossing": "slow_low_rc"}
    worst = {line[0]: line for line in table.worst_rows(ROWS, table.judged_rows(ROWS, sets))}
    assert worst["divider_extracted"] == ("divider_extracted", "2", "slow_low_rc, divider_clamp", "at most 0",
                                          "missed at slow_low_rc (divider_clamp)")
    assert worst["divider_periods"][-1] == "met in all 5 runs"


def test_least_bandwidth_names_its_run():
    print("giving the least bandwidth with its crossing, ratio, band, commit and log")
    sets = {"pll": {("model", crossing): model_run(crossing, value)
                    for crossing, value in (("slow_cold", 1.3), ("fast_high_rc", 1.052), ("slow_low_rc", 1.2))}}
    text = table.least_bandwidth(ROWS, table.judged_rows(ROWS, sets))
    assert text == ("The least bandwidth seen at any crossing is 1.052 MHz, at N = 14, band 9, code 19, on the model "
                    "run at fast_high_rc (commit 0000000, log ``crossings/runs/pll/model.fast_high_rc/"
                    "fast_high_rc.txt``), against the limit of at least 1 MHz.")
    sets["pll"][("model", "fast_hot_low")] = model_run("fast_hot_low", None, exit_code=1)
    text = table.least_bandwidth(ROWS, table.judged_rows(ROWS, sets))
    assert "1.052 MHz" in text and text.endswith("The model run failed at fast_hot_low, so its bandwidth there "
                                                 "is unknown.")
    assert table.least_bandwidth(ROWS, []) == ""


# The drawn cells' divider runs

def divider_sets(drawn_commit, pll_commit):
    run = {"bench": "divider_process", "crossing": "slow_cold", "commit": drawn_commit}
    return {"pll": {("vco", "slow_cold"): {"bench": "vco", "crossing": "slow_cold", "commit": pll_commit}},
            "drawn": {("divider_process", "slow_cold"): run}}


def older(start, end):
    return (start, end) == ("aaaaaaa", "bbbbbbb")


def test_divider_runs_stand_when_nothing_changed():
    print("keeping the drawn cells' divider runs when no commit changes what the divider simulates")
    asked = []
    sets = divider_sets("aaaaaaa", "bbbbbbb")
    text = table.divider_note(sets, lambda *words: asked.append(words) or [], older)
    assert asked == [("aaaaaaa", "bbbbbbb", table.DIVIDER_PATHS)]
    assert text.startswith("The divider's runs on commit aaaaaaa, made in the drawn cells' set")
    assert "stand as the divider's crossing figures" in text
    assert "``git log aaaaaaa..bbbbbbb -- circuits/divbuf.spice" in text
    assert "are no longer in the table" in text

    # A later run of the divider is not asked about
    sets["drawn"][("divider_clamp", "slow_cold")] = {"bench": "divider_clamp", "crossing": "slow_cold",
                                                     "commit": "ccccccc"}
    asked.clear()
    assert table.divider_note(sets, lambda *words: asked.append(words) or [], older).startswith(
        "The divider's runs on commit aaaaaaa,")
    assert asked == [("aaaaaaa", "bbbbbbb", table.DIVIDER_PATHS)]


def test_divider_runs_are_stale_when_something_changed():
    print("calling the drawn cells' divider runs stale when a commit changes the prescaler")
    text = table.divider_note(divider_sets("aaaaaaa", "bbbbbbb"), lambda *words: ["ccccccc Resize the prescaler"],
                              older)
    assert text.startswith("The divider's figures below are stale: commits ccccccc (from aaaaaaa to bbbbbbb)")
    assert "stand" not in text
    assert table.divider_note({"pll": divider_sets("a", "b")["pll"]}) == ""
    assert table.divider_note(divider_sets("bbbbbbb", "bbbbbbb"), lambda *words: ["ccccccc"], older) == ""


def test_divider_paths_exist():
    print("naming only files and folders of the project as what the divider simulates")
    for path in table.DIVIDER_PATHS:
        assert os.path.exists(os.path.join(table.ROOT, path)), path


def reach_sets(clamps, tops):
    """vco runs printing band 0 at the supply and divider runs printing their ramp tops, by crossing."""
    sets = {"pll": {}, "drawn": {}}
    for crossing, value in clamps.items():
        sets["pll"][("vco", crossing)] = {"texts": [f"clamp_b0_mhz = {value}\n"]}
    for (bench, crossing), value in tops.items():
        sets["drawn"][(bench, crossing)] = {"texts": [f"fmax_mhz = {value}\nretime_slack_ps = 400\n"]}
    return sets


def test_divider_reaches_band_0_at_the_supply():
    print("holding the divider's ramp top to band 0 with vtune at the supply at each crossing")
    clamps = {"slow_cold": 1379.7, "fast_hot_low": 1800.3, "slow_low_rc": 1506.2, "fast_high_rc": 1854}
    tops = {("divider_process", "slow_cold"): 1350, ("divider_process", "fast_hot_low"): 2000,
            ("divider_process", "slow_low_rc"): 1350, ("divider_process", "fast_high_rc"): 2000,
            ("divider_clamp", "slow_low_rc"): 1713.1}
    assert table.divider_coverage(reach_sets(clamps, tops)) == (
        "With vtune at the supply, at slow_cold band 0 runs at 1379.7 MHz and the divider is shown to count "
        "correctly only up to 1350 MHz.")
    tops[("divider_clamp", "slow_cold")] = 2000
    assert table.divider_coverage(reach_sets(clamps, tops)).startswith("At every crossing the divider counted")
    del clamps["fast_high_rc"]
    assert table.divider_coverage(reach_sets(clamps, tops)) == (
        "At fast_high_rc a vco or divider run is missing, so the divider's reach against band 0 is not known there.")


def test_clamp_runs_are_named():
    print("naming the crossings where the divider also runs with the frequencies of tt")
    tops = {("divider_process", "slow_cold"): 1350, ("divider_clamp", "slow_cold"): 2000,
            ("divider_clamp", "slow_low_rc"): 1713.1}
    assert table.clamp_text(reach_sets({}, tops)).startswith(
        "At slow_cold and slow_low_rc band 0 with vtune at the supply runs above 1.35 GHz")
    assert table.clamp_text({"drawn": {}}) == ""


# Runs that later commits made stale

def stale_sets():
    """Runs of the vco at two crossings on one commit, of pfdcp on another, and of the divider."""
    return {"pll": {("vco", "fast_hot_low"): {"commit": "aaaaaaa"}, ("vco", "slow_cold"): {"commit": "aaaaaaa"},
                    ("pfdcp", "slow_cold"): {"commit": "bbbbbbb"}},
            "drawn": {("divider_process", "slow_cold"): {"commit": "ccccccc"}}}


def changed_files(changed):
    """A stand-in for git_changes: commit ddddddd after every run changed the files in changed."""
    asked = []

    def changes(start, paths):
        asked.append((start, tuple(paths)))
        hit = sorted(set(paths) & set(changed))
        return [("ddddddd", "Resize a block", hit)] if hit else []
    return changes, asked


def test_simulated_files_of_each_set():
    print("naming the schematics, layout scripts and assemblies that each crossing bench simulates")
    vco = table.simulated_files("pll", "vco")
    assert {"circuits/bias.spice", "circuits/clkbuf.spice", "circuits/divbuf.spice", "circuits/ring.spice",
            "circuits/top/cindel.spice", "circuits/vtoi.spice"} <= set(vco)
    assert "circuits/cp.spice" not in vco and "layout/prescaler.tcl" not in vco
    assert "circuits/cp.spice" in table.simulated_files("pll", "pfdcp")
    assert "rtl/" in table.simulated_files("pll", "model")
    divider = table.simulated_files("drawn", "divider_process")
    assert divider == ["circuits/counters.spice", "circuits/divbuf.spice", "circuits/prescaler.spice",
                       "circuits/retimer.spice", "circuits/top/divider.spice", "layout/prescaler.tcl",
                       "layout/retimer.tcl"]
    for chosen, bench in (("pll", "vco"), ("pll", "clkgate"), ("pll", "pfdcp"), ("pll", "model"),
                          ("drawn", "divider_process"), ("drawn", "divider_clamp")):
        for path in table.simulated_files(chosen, bench):
            assert os.path.exists(os.path.join(table.ROOT, path)), path
    with pytest.raises(table.CrossingError):
        table.simulated_files("pll", "nobench")


def test_every_crossing_bench_has_its_files():
    print("listing the simulated files of every bench that the crossing table holds")
    for _, chosen, bench, _ in table.BLOCKS:
        assert table.simulated_files(chosen, bench)


def test_runs_are_stale_after_a_change_they_simulate():
    print("calling stale every run whose simulated files a later commit changed, grouped by commit")
    changes, asked = changed_files(["circuits/clkbuf.spice"])
    stale = table.stale_runs(stale_sets(), changes)
    assert [(entry["set"], entry["bench"], entry["commit"], entry["crossings"]) for entry in stale] == [
        ("pll", "vco", "aaaaaaa", ["slow_cold", "fast_hot_low"])]
    assert stale[0]["changes"] == [("ddddddd", "Resize a block", ["circuits/clkbuf.spice"])]
    assert sorted(start for start, _ in asked) == ["aaaaaaa", "bbbbbbb", "ccccccc"]

    # A change to the pump makes pfdcp stale and leaves the vco and divider alone
    changes, _ = changed_files(["circuits/cp.spice"])
    assert [entry["bench"] for entry in table.stale_runs(stale_sets(), changes)] == ["pfdcp"]

    # A change to the prescaler's layout makes the divider stale, not the whole PLL's runs
    changes, _ = changed_files(["layout/prescaler.tcl"])
    assert [entry["bench"] for entry in table.stale_runs(stale_sets(), changes)] == ["divider_process"]

    # Nothing changed, nothing stale
    changes, _ = changed_files([])
    assert table.stale_runs(stale_sets(), changes) == []


def test_stale_runs_are_marked_in_the_page():
    print("marking the rows of stale runs in the page and counting them in the worst figures")
    sets = {"pll": {("model", crossing): model_run(crossing, 1.2) | {
        "command": f"signoff sim crossings/cindel.toml model --corner {crossing} -j 1", "cpu_s": 600.0}
        for crossing in table.CROSSINGS}}
    stale = [{"set": "pll", "bench": "model", "commit": "0000000", "crossings": ["slow_cold", "slow_low_rc"],
              "changes": [("ddddddd", "Resize a block", ["circuits/cp.spice"])]}]
    judged = table.judged_rows(ROWS, sets)
    worst = {line[0]: line for line in table.worst_rows(ROWS, judged, stale)}
    assert worst["relock"][-1] == "met in all 4 runs, 2 of 4 runs stale"
    corners = table.read_toml(table.CORNER_FILE)["corner"]
    text = table.document(ROWS, sets, corners, "", judged, stale)
    assert "The runs of model are stale." in text
    assert "     - ddddddd" in text and "     - circuits/cp.spice" in text
    # Six rows met and the stretch row relock_fast missed in each model run
    assert text.count("     - met, stale\n") == 2 * 6 and text.count("     - missed, stale\n") == 2
    assert text.count("     - met\n") == 2 * 6 and text.count("     - missed\n") == 2
    clean = table.document(ROWS, sets, corners, "", judged)
    assert "every run stands on the present circuits" in clean and ", stale" not in clean


def test_git_changes_reads_the_history():
    print("reading the commits that change a file from the project's own history")
    first = table.subprocess.run(["git", "rev-list", "--max-parents=0", "HEAD"], cwd=table.ROOT,
                                 capture_output=True, text=True, check=True).stdout.split()[0]
    changes = table.git_changes(first, ["circuits/clkbuf.spice"])
    assert changes
    for commit, subject, files in changes:
        assert len(commit) >= 7 and subject and files == ["circuits/clkbuf.spice"]
    with pytest.raises(table.subprocess.CalledProcessError):
        table.git_changes("nocommit", ["circuits/clkbuf.spice"])
