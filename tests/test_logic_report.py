"""Logic bench results, replica model and planned sequence"""

import json
import sys
from pathlib import Path

import pytest

from narif import logic
from narif.logic import LogicBenchError

sys.path.insert(0, str(Path(__file__).parent / "logic"))

import replica  # noqa: E402
import sequence  # noqa: E402


def write_results(path, outcomes):
    cases = []
    for name, outcome in outcomes.items():
        inner = {"failed": '<failure message="checks failed" />', "skipped": "<skipped />"}.get(outcome, "")
        cases.append(f'<testcase classname="narif_cal_bench" name="{name}" time="0.1">{inner}</testcase>')
    suite = f'<testsuite name="narif_cal_bench">{"".join(cases)}</testsuite>'
    path.write_text(f'<?xml version="1.0"?><testsuites>{suite}</testsuites>')


def write_checks(path, records):
    lines = []
    for test, (checks, failures) in records.items():
        record = {"test": test, "checks": checks, "failures": failures, "messages": ["m"] * failures}
        lines.append(json.dumps(record))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def bench_files(tmp_path):
    return tmp_path / "results.xml", tmp_path / "checks.jsonl"


# read the cocotb results


def test_bench_results_add_up(bench_files):
    results, checks = bench_files
    write_results(results, {"search_every_target": "passed", "reset_during_search": "failed"})
    write_checks(checks, {"search_every_target": (300, 0), "reset_during_search": (70, 3)})
    total, failures, messages = logic.read_bench_results(results, checks)
    assert (total, failures) == (370, 3)
    assert messages == ["reset_during_search: m"] * 3


def test_bench_results_in_the_other_order(bench_files):
    results, checks = bench_files
    write_results(results, {"reset_during_search": "failed", "search_every_target": "failed"})
    write_checks(checks, {"reset_during_search": (70, 2), "search_every_target": (300, 5)})
    assert logic.read_bench_results(results, checks)[:2] == (370, 7)


def test_bench_results_reject_a_missing_results_file(bench_files):
    results, checks = bench_files
    write_checks(checks, {"search_every_target": (300, 0), "reset_during_search": (70, 0)})
    with pytest.raises(LogicBenchError, match="missing"):
        logic.read_bench_results(results, checks)


def test_bench_results_reject_garbled_xml(bench_files):
    results, checks = bench_files
    results.write_text("<testsuites><testcase name=")
    write_checks(checks, {"search_every_target": (300, 0), "reset_during_search": (70, 0)})
    with pytest.raises(LogicBenchError, match="unreadable"):
        logic.read_bench_results(results, checks)


BOTH_PASSED = {"search_every_target": "passed", "reset_during_search": "passed"}
FIRST_FAILED = {"search_every_target": "failed", "reset_during_search": "passed"}


@pytest.mark.parametrize(
    "outcomes, counts, message",
    [
        ({}, {}, "no test ran"),
        ({"search_every_target": "passed"}, {"search_every_target": (300, 0)}, "reset_during_search: not run"),
        (
            {"search_every_target": "passed", "reset_during_search": "skipped"},
            {"search_every_target": (300, 0)},
            "skipped",
        ),
        (FIRST_FAILED, {"reset_during_search": (70, 0)}, "without reaching its end"),
        (FIRST_FAILED, {"search_every_target": (300, 0), "reset_during_search": (70, 0)}, "no failed check"),
        (BOTH_PASSED, {"search_every_target": (300, 4), "reset_during_search": (70, 0)}, "passed with 4"),
        (BOTH_PASSED, {"search_every_target": (0, 0), "reset_during_search": (70, 0)}, "no check ran"),
    ],
    ids=["zero_tests", "test_not_run", "skipped_test", "crashed_test", "failure_without_failed_check",
         "pass_with_failed_checks", "zero_checks"],
)
def test_bench_results_reject_inconsistent_outcomes(bench_files, outcomes, counts, message):
    results, checks = bench_files
    write_results(results, outcomes)
    write_checks(checks, counts)
    with pytest.raises(LogicBenchError, match=message):
        logic.read_bench_results(results, checks)


def test_bench_results_reject_a_missing_count_file(bench_files):
    results, checks = bench_files
    write_results(results, {"search_every_target": "passed", "reset_during_search": "passed"})
    with pytest.raises(LogicBenchError, match="missing"):
        logic.read_bench_results(results, checks)


def test_bench_results_reject_a_garbled_count_line(bench_files):
    results, checks = bench_files
    write_results(results, {"search_every_target": "passed", "reset_during_search": "passed"})
    checks.write_text('{"test": "search_every_target", "checks": 300\n')
    with pytest.raises(LogicBenchError, match="unparsed"):
        logic.read_bench_results(results, checks)


# read the reset test log


def test_reset_log_totals(tmp_path):
    log = tmp_path / "reset.log"
    log.write_text("reset with the clock held: 792 bits checked, 0 unknown, 0 wrong so far\n"
                   "reset test: 40392 bits checked, 17 unknown, 2 wrong\n"
                   "narif_cal_reset_tb.sv:165: $finish called at 102000000 (1ps)\n")
    assert logic.read_reset_log(log) == (40392, 17, 2)


def test_reset_log_keeps_unknown_and_wrong_apart(tmp_path):
    log = tmp_path / "reset.log"
    log.write_text("reset test: 40392 bits checked, 2 unknown, 17 wrong\n")
    assert logic.read_reset_log(log) == (40392, 2, 17)


def test_reset_log_rejects_a_missing_log(tmp_path):
    with pytest.raises(LogicBenchError, match="missing"):
        logic.read_reset_log(tmp_path / "reset.log")


@pytest.mark.parametrize(
    "text, message",
    [
        ("reset with the clock held: 792 bits checked, 0 unknown, 0 wrong so far\n", "0 total lines"),
        ("reset test: 100 bits checked, 0 unknown, 0 wrong\n" * 2, "2 total lines"),
        ("reset test: 0 bits checked, 0 unknown, 0 wrong\n", "no bit checked"),
        ("reset test: 40392 bits checked, x unknown, 0 wrong\n", "total lines"),
    ],
    ids=["stopped_early", "two_totals", "zero_bits", "garbled_total"],
)
def test_reset_log_rejects_a_bad_log(tmp_path, text, message):
    log = tmp_path / "reset.log"
    log.write_text(text)
    with pytest.raises(LogicBenchError, match=message):
        logic.read_reset_log(log)


# check the planned sequence


def test_plan_takes_63_clocks():
    assert sequence.SEARCH_CLOCKS == 63
    assert sequence.planned(62, 9).cal_done == 0
    assert sequence.planned(63, 9).cal_done == 1
    assert sequence.planned(63, 9).code == 9


def test_plan_of_the_first_bit():
    assert sequence.planned(7, 0).rep_rst == 0
    assert [sequence.planned(clock, 0).rep_rst for clock in (8, 9, 10)] == [1, 1, 0]
    halves = [sequence.planned(clock, 0).chop_half for clock in (9, 10, 13, 14, 17, 18)]
    assert halves == [None, 0, 0, 1, 1, 1]
    assert [sequence.planned(clock, 0).strobe for clock in (17, 18, 19)] == [0, 1, 0]
    assert sequence.planned(8, 0).code == 0b10000


def test_plan_counts_five_preloads_and_strobes():
    plans = [sequence.planned(clock, 21) for clock in range(80)]
    assert sum(plan.strobe for plan in plans) == 5
    assert sum(plan.rep_rst for plan in plans) == 10


def test_plan_trial_codes_follow_the_target():
    assert [sequence.planned(8 + 11 * trial, 0b10110).code for trial in range(5)] == [
        0b10000,
        0b11000,
        0b10100,
        0b10110,
        0b10111,
    ]
    assert sequence.planned(19, 0b01101).code == 0b01000


# check the replica and comparator model


def bit_decision(model, code, chop_at=sequence.CHOP_AFTER, ramp_clocks=sequence.RAMP_CLOCKS):
    """Run one preload, ramp and strobe at a fixed code and return the decision."""
    model.power_up()
    for _ in range(sequence.PRELOAD_CLOCKS):
        assert model.clock(code, 1, 0, 0, True) is False
    for step in range(ramp_clocks):
        model.clock(code, 0, int(step >= chop_at), 0, True)
    return model.clock(code, 0, 1, 1, True)


@pytest.mark.parametrize("target", [0, 1, 13, 30, 31])
def test_comparator_trips_above_the_target_only(target):
    model = replica.Replica(target)
    decisions = [bit_decision(model, code) for code in range(32)]
    assert decisions == [int(code > target) for code in range(32)]


def test_offset_cancels_with_the_chop_halfway():
    with_offset = replica.Replica(13)
    without = replica.Replica(13, offset=0)
    for code in range(32):
        assert bit_decision(with_offset, code) == bit_decision(without, code)


def test_chop_one_clock_off_moves_a_decision():
    model = replica.Replica(13)
    assert bit_decision(model, 13, chop_at=sequence.CHOP_AFTER + 1) == 1
    assert bit_decision(model, 14, chop_at=sequence.CHOP_AFTER - 1) == 0


def test_long_ramp_moves_a_decision():
    model = replica.Replica(13)
    assert bit_decision(model, 13) == 0
    assert bit_decision(model, 13, ramp_clocks=sequence.RAMP_CLOCKS + 1) == 1


def test_strobe_without_preload_has_no_decision():
    model = replica.Replica(13)
    model.power_up()
    for _ in range(sequence.RAMP_CLOCKS):
        model.clock(20, 0, 0, 0, True)
    assert model.clock(20, 0, 0, 1, True) is None


def test_strobe_with_the_replica_off_has_no_decision():
    model = replica.Replica(13)
    model.clock(20, 1, 0, 0, True)
    model.clock(20, 0, 0, 0, True)
    assert model.clock(20, 0, 0, 1, False) is None


def test_preload_is_the_reference_threshold():
    model = replica.Replica(5)
    model.clock(5, 1, 0, 0, True)
    assert model.level == pytest.approx(-replica.THRESHOLD)


def test_ramp_of_the_rounding_point_meets_the_threshold():
    model = replica.Replica(13, offset=0)
    ramp = sum(model.ramp_per_clock(13.5, 0) for _ in range(sequence.RAMP_CLOCKS))
    assert ramp == pytest.approx(replica.THRESHOLD, rel=1e-9)
