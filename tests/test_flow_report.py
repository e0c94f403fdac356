"""Flow figures from the router's log and the slack lines"""

import pytest

from narif.flow import FlowError, corner_slacks, route_violations, worst_slack

CORNERS = ("slow", "fast")


def route_log(*counts, completed=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for index, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {index}th optimization iteration.",
                  f"    Completing 100% with {count} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    if completed:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def slack_lines(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"[INFO ODB-0227] LEF file: sg13g2_tech.lef\n"
            f"slack setup slow {setup_slow}\nslack hold slow {hold_slow}\n"
            f"slack setup fast {setup_fast}\nslack hold fast {hold_fast}\n")


# count the last iteration
def test_route_takes_last_iteration():
    print("route: 24 then 0 violations")
    assert route_violations(route_log(24, 0), "") == 0
    assert route_violations(route_log(0, 24, 3), "") == 3


def test_route_needs_completion():
    with pytest.raises(FlowError):
        route_violations(route_log(24, 0, completed=False), "")


def test_route_ignores_reroute_after_completion():
    text = route_log(5, 2) + route_log(7, completed=False)
    assert route_violations(text, "") == 2


def test_route_garbled_log_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        route_violations("Number of violations = 0\n[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        route_violations("", "")


def test_route_report_against_log():
    with pytest.raises(FlowError):
        route_violations(route_log(0), "violation type: Short\n")
    assert route_violations(route_log(2), "violation type: Short\n") == 2


# read slack at each corner
def test_slacks_known_answer():
    print("slack: known lines at slow and fast")
    slacks = corner_slacks(slack_lines("19.2336", "0.3655", "19.5647", "0.1181"))
    assert slacks == {("setup", "slow"): 19.2336, ("hold", "slow"): 0.3655,
                      ("setup", "fast"): 19.5647, ("hold", "fast"): 0.1181}


def test_worst_slack_in_both_orders():
    first = corner_slacks(slack_lines("2.5", "0.4", "5.0", "0.2"))
    second = corner_slacks(slack_lines("5.0", "0.2", "2.5", "0.4"))
    assert worst_slack(first, "setup", CORNERS) == 2.5
    assert worst_slack(first, "hold", CORNERS) == 0.2
    assert worst_slack(second, "setup", CORNERS) == 2.5
    assert worst_slack(second, "hold", CORNERS) == 0.2


def test_negative_slack_keeps_its_sign():
    slacks = corner_slacks(slack_lines("3.0", "-0.25", "4.0", "0.1"))
    assert worst_slack(slacks, "hold", CORNERS) == -0.25


def test_missing_corner_fails():
    slacks = corner_slacks("slack setup slow 1.0\nslack hold slow 0.2\n")
    with pytest.raises(FlowError):
        worst_slack(slacks, "setup", CORNERS)
    with pytest.raises(FlowError):
        worst_slack(corner_slacks(""), "hold", CORNERS)


@pytest.mark.parametrize("line", [
    "slack setup slow",
    "slack setup slow INF",
    "slack hold fast 0.1 ns",
    "slack hold fast 1e+30",
    "slack hold fast 100000000.0",
    "slack skew fast 0.1",
])
def test_garbled_slack_fails(line):
    with pytest.raises(FlowError):
        corner_slacks(line + "\n")


def test_repeated_slack_fails():
    with pytest.raises(FlowError):
        corner_slacks("slack hold fast 0.1\nslack hold fast 0.2\n")
