#!/usr/bin/env python3
"""Block testbench runner."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNERS = {
    "typ": dict(mos="tt", passive="typ", vdd=1.2, temp=27),
    "slow_cold": dict(mos="ss", passive="wcs", vdd=1.14, temp=0),
    "fast_hot": dict(mos="ff", passive="bcs", vdd=1.32, temp=70),
}

# Crossings of the ranges, run once by hand
CROSSINGS = {
    "fast_hot_low": dict(mos="ff", passive="bcs", vdd=1.14, temp=70),
    "slow_cold_bcs": dict(mos="ss", passive="bcs", vdd=1.14, temp=0),
    "fast_hot_wcs": dict(mos="ff", passive="wcs", vdd=1.32, temp=70),
}
CELLS = ["repsw", "strongarm"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


def header(corner, seed, extra):
    spec = CORNERS.get(corner) or CROSSINGS[corner]
    mos = f"mos_{spec['mos']}" + ("_mismatch" if seed is not None else "")
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{spec['passive']}",
        f".lib {MODELS}/cornerCAP.lib cap_{spec['passive']}",
        f".include {STDCELL}",
    ]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    lines += [f".include {ROOT / path}" for path in extra]
    lines += [
        f".param vdd={spec['vdd']}",
        f".temp {spec['temp']}",
        ".options method=gear reltol=1e-4",
    ]
    if seed is not None:
        lines.append(f".options seed={seed}")
    return "\n".join(lines) + "\n"


def run(deck, corner, seed, out, extra):
    folder = out / deck.stem / (corner if seed is None else f"{corner}_seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(header(corner, seed, extra))
    shutil.copy(deck, folder / deck.name)
    for fixture in deck.parent.glob("*.inc"):
        shutil.copy(fixture, folder / fixture.name)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))

    # Time the child alone
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) != "Stack":
            figures[match.group(1)] = float(match.group(2))
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*error|\berror:|out of interval|no such vector|aborted", line, re.I)]

    # A deck that reruns short transients itself says so in short_runs
    if "short_runs" in figures:
        errors = [line for line in errors if "aborted" not in line]
    return figures, errors, cpu, done.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS) + sorted(CROSSINGS))
    parser.add_argument("--seed", type=int, action="append",
                        help="mismatch sample at typ, repeatable")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "blocks")
    parser.add_argument("--with", dest="extra", action="append", default=[],
                        help="another project netlist to include, relative to the root")
    args = parser.parse_args()

    jobs = [(corner, None) for corner in (args.corner or list(CORNERS))]
    if args.seed:
        jobs = [(corner, seed) for corner, _ in jobs for seed in args.seed]

    failed = False
    samples = {}
    for corner, seed in jobs:
        label = corner if seed is None else f"{corner} seed {seed}"
        print(f"running {args.deck.name} at {label}", flush=True)
        figures, errors, cpu, code = run(args.deck.resolve(), corner, seed, args.out,
                                         args.extra)
        for name, value in figures.items():
            print(f"  {name} = {value:.6g}")
            samples.setdefault((corner, name), []).append(value)
        print(f"  cpu_s = {cpu:.1f}", flush=True)
        if code or errors or not figures:
            failed = True
            print(f"  FAILED: exit {code}", *errors[:5], sep="\n  ")

    # Summarise a mismatch run
    if args.seed and len(args.seed) > 1:
        for (corner, name), values in samples.items():
            mean = sum(values) / len(values)
            sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
            print(f"{corner} {name}: n = {len(values)}, mean = {mean:.4g}, sigma = {sigma:.4g}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
