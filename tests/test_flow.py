"""Logic flow report tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from flow import run  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


# Slack

def test_slack_known_answer():
    slack = run.parse_slack(read_case("flow_slack.txt"))
    print(f"slack: {slack}")
    assert slack[("slow", "setup")] == pytest.approx(1.25, abs=1e-6)
    assert slack[("slow", "hold")] == pytest.approx(0.31, abs=1e-6)
    assert slack[("fast", "setup")] == pytest.approx(4.0, abs=1e-6)
    assert min(slack.values()) == pytest.approx(-0.052, abs=1e-6)


def test_slack_worst_in_either_order():
    text = read_case("flow_slack.txt")
    lines = text.splitlines()
    reversed_text = "\n".join(reversed(lines))
    assert min(run.parse_slack(reversed_text).values()) == pytest.approx(-0.052, abs=1e-6)

    # Worst setup at the slow corner, listed last
    slack = run.parse_slack(read_case("flow_slack_reordered.txt"))
    print(f"reordered slack: {slack}")
    assert min(slack.values()) == pytest.approx(-0.73, abs=1e-6)
    assert slack[("fast", "hold")] == pytest.approx(0.44, abs=1e-6)


@pytest.mark.parametrize("case", ["flow_slack_garbled.txt", "flow_slack_short.txt",
                                  "flow_slack_untimed.txt"])
def test_slack_bad_report_fails(case):
    with pytest.raises(ValueError) as error:
        run.parse_slack(read_case(case))
    print(f"{case}: {error.value}")


def test_slack_repeated_line_fails():
    text = read_case("flow_slack.txt") + "slack slow hold 0.9000\n"
    with pytest.raises(ValueError):
        run.parse_slack(text)


# Violations

def test_violations_last_pass():
    assert run.parse_violations(read_case("flow_route.txt")) == 3


@pytest.mark.parametrize("case", ["flow_route_cut.txt", "flow_slack.txt"])
def test_violations_bad_log_fails(case):
    with pytest.raises(ValueError) as error:
        run.parse_violations(read_case(case))
    print(f"{case}: {error.value}")


# Missing results

def test_missing_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "WORK", str(tmp_path))
    with pytest.raises(RuntimeError):
        run.run_report()
