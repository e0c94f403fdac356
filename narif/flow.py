"""Calibration logic through the stock flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "narif_cal"
PLATFORM = "ihp-sg13g2"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHECKS = ("setup", "hold")

# A slack this large means that no path was timed.
LARGEST_SLACK_NS = 1e4


class FlowError(RuntimeError):
    pass


def route_violations(route_log, drc_report):
    """Violations left by the last detailed routing that ran to completion."""
    finished = route_log.rfind("[INFO DRT-0198] Complete detail routing.")
    if finished < 0:
        raise FlowError("route log: detailed routing never completed")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log[:finished])
    if not counts:
        raise FlowError("route log: no violation count from the detailed router")
    count = int(counts[-1])
    if count == 0 and drc_report.strip():
        raise FlowError("route DRC report lists violations where the log counts none")
    return count


def corner_slacks(text):
    """Slack in ns keyed by (check, corner), from the lines that slack.tcl prints."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (setup|hold) (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"slack line unreadable: {line.strip()}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slacks:
            raise FlowError(f"{check} slack at {corner} printed twice")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{check} slack at {corner} is {value} ns: no path timed")
        slacks[check, corner] = value
    return slacks


def worst_slack(slacks, check, corners):
    """Smallest slack of one check over the corners, each of which must be present."""
    missing = [corner for corner in corners if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack at {', '.join(missing)}")
    return min(slacks[check, corner] for corner in corners)


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def tail(path, lines=30):
    if path.is_file():
        sys.stdout.write("".join(path.read_text(errors="replace").splitlines(True)[-lines:]))


def run_flow(flow_home, work):
    """Run the stock flow from RTL to the routed, extracted design in work."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Drop the caller's make settings so that the flow's make starts clean.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail(log)
        raise FlowError(f"flow stopped with exit code {result.returncode}, see {log}")


def time_corner(work, pdk_root, corner):
    """Slack lines of one corner, timed with only its Liberty loaded."""
    environment = dict(os.environ)
    environment.update(
        NARIF_RESULTS=str(work / "results" / PLATFORM / DESIGN / "base"),
        NARIF_REPORTS=str(work / "reports" / PLATFORM / DESIGN / "base"),
        NARIF_CORNER=corner,
        NARIF_LIB=str(pdk_root / KIT_LIB / CORNER_LIBS[corner]),
        NARIF_SDC=str(ROOT / "flow" / "constraint.sdc"),
    )
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(ROOT / "flow" / "slack.tcl")]
    log = work / f"slack_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail(log)
        raise FlowError(f"timing at {corner} stopped with exit code {result.returncode}")
    return read_text(log)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work = (base / "flow").resolve()

    # run the flow from RTL
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
    start = time.monotonic()
    run_flow(flow_home, work)
    print(f"flow: routed and extracted in {time.monotonic() - start:.0f} s", flush=True)

    # check that every result is there
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing")

    # count what detailed routing left
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(read_text(logs / "5_2_route.log"),
                                  read_text(reports / "5_route_drc.rpt"))

    # time each corner alone
    slacks = {}
    for corner in CORNER_LIBS:
        print(f"flow: timing the routed design at {corner}", flush=True)
        for key, value in corner_slacks(time_corner(work, pdk_root, corner)).items():
            if key[1] != corner:
                raise FlowError(f"slack of {key[1]} printed in the run of {corner}")
            slacks[key] = value

    # print the figures
    print(f"route_violations = {violations}")
    for check in CHECKS:
        for corner in CORNER_LIBS:
            print(f"{check}_slack_{corner}_ns = {worst_slack(slacks, check, [corner]):.4f}")
        print(f"{check}_slack_ns = {worst_slack(slacks, check, CORNER_LIBS):.4f}")
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
