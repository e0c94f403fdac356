"""Narif calibration logic bench"""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RTL = Path("rtl/narif_cal.sv")
CLOCK_GATE = Path("build/rtl/sg13g2_lgcp_1.v")
BENCH_FOLDER = Path("tests/logic")
BENCH_MODULE = "narif_cal_bench"
BENCH_TESTS = ("search_every_target", "reset_during_search")
RESET_BENCH = BENCH_FOLDER / "narif_cal_reset_tb.sv"
RESET_TOP = "narif_cal_reset_tb"
RESET_TOTAL = re.compile(r"^reset test: (\d+) bits checked, (\d+) unknown, (\d+) wrong$", re.M)
SHOWN_MESSAGES = 20


class LogicBenchError(Exception):
    pass


def kit_primitives():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return kit / "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"


def sources():
    """The logic and the kit's clock-gate model, as absolute paths."""
    files = [RTL, CLOCK_GATE, kit_primitives()]
    for path in files:
        if not path.is_file():
            raise LogicBenchError(f"{path}: missing (make rtl builds the clock-gate model)")
    return [path.resolve() for path in files]


def read_bench_results(results_xml, checks_file):
    """Checks and failed checks of the cocotb tests.

    Every test in BENCH_TESTS must have run to its end, which the bench's own count file shows.
    A test that cocotb reports as failed with no failed check of its own has crashed.
    """
    results_xml = Path(results_xml)
    checks_file = Path(checks_file)

    # read cocotb's outcome of each test
    if not results_xml.is_file():
        raise LogicBenchError(f"{results_xml.name}: missing")
    try:
        root = ElementTree.parse(results_xml).getroot()
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{results_xml.name}: unreadable ({error})") from error
    outcomes = {}
    for case in root.iter("testcase"):
        if case.find("skipped") is not None:
            outcomes[case.get("name")] = "skipped"
        elif case.find("failure") is not None or case.find("error") is not None:
            outcomes[case.get("name")] = "failed"
        else:
            outcomes[case.get("name")] = "passed"
    if not outcomes:
        raise LogicBenchError(f"{results_xml.name}: no test ran")

    # read the bench's own counts
    if not checks_file.is_file():
        raise LogicBenchError(f"{checks_file.name}: missing")
    records = {}
    for line in checks_file.read_text().splitlines():
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            counts = (int(record["checks"]), int(record["failures"]), list(record["messages"]))
            records[record["test"]] = counts
        except (ValueError, KeyError, TypeError) as error:
            raise LogicBenchError(f"{checks_file.name}: unparsed line {line!r}") from error

    checks = 0
    failures = 0
    messages = []
    for test in BENCH_TESTS:
        outcome = outcomes.get(test)
        if outcome is None:
            raise LogicBenchError(f"{test}: not run")
        if outcome == "skipped":
            raise LogicBenchError(f"{test}: skipped")
        if test not in records:
            raise LogicBenchError(f"{test}: {outcome} without reaching its end")
        test_checks, test_failures, test_messages = records[test]
        if test_checks == 0:
            raise LogicBenchError(f"{test}: no check ran")
        if test_failures > test_checks or test_failures < 0:
            raise LogicBenchError(f"{test}: {test_failures} failures in {test_checks} checks")
        if outcome == "failed" and test_failures == 0:
            raise LogicBenchError(f"{test}: failed with no failed check")
        if outcome == "passed" and test_failures > 0:
            raise LogicBenchError(f"{test}: passed with {test_failures} failed checks")
        checks += test_checks
        failures += test_failures
        messages += [f"{test}: {message}" for message in test_messages]
    return checks, failures, messages


def read_reset_log(path):
    """Bits checked, unknown bits and bits off their reset value, from the reset test's log."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"{path.name}: missing")
    totals = RESET_TOTAL.findall(path.read_text())
    if len(totals) != 1:
        raise LogicBenchError(f"{path.name}: {len(totals)} total lines, expected 1")
    bits, unknown, wrong = (int(value) for value in totals[0])
    if bits == 0:
        raise LogicBenchError(f"{path.name}: no bit checked")
    if unknown + wrong > bits:
        raise LogicBenchError(f"{path.name}: more failures than bits checked")
    return bits, unknown, wrong


def run_logged(command, log):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicBenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def run_cocotb(folder):
    from cocotb_tools.runner import get_runner

    build = folder / "cocotb"
    checks_file = build / "checks.jsonl"
    build.mkdir(parents=True, exist_ok=True)
    checks_file.unlink(missing_ok=True)

    # add the bench folder to sys.path, which the runner hands to the simulator's Python
    sys.path.insert(0, str(BENCH_FOLDER.resolve()))
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sources(),
            hdl_toplevel="narif_cal",
            build_dir=build,
            always=True,
            log_file=folder / "cocotb_build.log",
        )
        results = runner.test(
            test_module=BENCH_MODULE,
            hdl_toplevel="narif_cal",
            build_dir=build,
            test_dir=build,
            seed=1,
            extra_env={"NARIF_LOGIC_CHECKS": str(checks_file)},
            log_file=folder / "cocotb.log",
        )
    except (RuntimeError, subprocess.CalledProcessError) as error:
        raise LogicBenchError(f"cocotb: {error}, see {folder}") from error
    except SystemExit as error:
        log = folder / "cocotb.log"
        raise LogicBenchError(f"cocotb: simulator exited with {error.code}, see {log}") from error
    return read_bench_results(results, checks_file)


def run_reset_test(folder):
    image = folder / "reset_tb.vvp"
    log = folder / "reset.log"
    run_logged(["iverilog", "-g2012", "-o", image, "-s", RESET_TOP, RESET_BENCH.resolve(), *sources()],
               folder / "reset_build.log")
    run_logged(["vvp", "-n", image], log)
    return read_reset_log(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # run the self-checking bench
        print("logic: cocotb bench of narif_cal in Icarus", flush=True)
        checks, bench_failures, messages = run_cocotb(folder)
        print(f"logic: cocotb bench ran {checks} checks, {bench_failures} failed", flush=True)
        for message in messages[:SHOWN_MESSAGES]:
            print(f"logic: failed: {message}")
        shown = min(len(messages), SHOWN_MESSAGES)
        if bench_failures > shown:
            print(f"logic: {bench_failures - shown} more failed checks in {folder / 'cocotb.log'}")

        # run the reset test
        print("logic: reset test of narif_cal in Icarus", flush=True)
        bits, unknown, wrong = run_reset_test(folder)
        print(f"logic: reset test checked {bits} output bits, {unknown} unknown, "
              f"{wrong} off their reset value")
    except LogicBenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench_failures + wrong}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
