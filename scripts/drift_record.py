"""Corner drift after calibration, from the drift runs"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from narif import post  # noqa: E402
from narif.measure import MeasureError  # noqa: E402

HEADER = """# Corner drift after calibration

Each row is one run of `benches/records/drift.sp` on the whole circuit (transistors, every drawn
cell extracted, the logic in d_cosim), written by `scripts/drift_record.py` (`make drift`). The run
calibrates in transient at its own corner, holds the code, and then runs `.ac` with fsel low at 0,
27 and 70 C at the corner's supply, and at 1.14, 1.2 and 1.32 V at the corner's temperature. The
drift is the change of fc from 0 to 70 C over its value at 27 C. The runs were made at revision
{revision}.

| run | code | fc at 0 C (kHz) | fc at 27 C (kHz) | fc at 70 C (kHz) | drift (ppm/K) | fc at 1.14 V (kHz) | fc at 1.2 V (kHz) | fc at 1.32 V (kHz) |
|---|---|---|---|---|---|---|---|---|
"""

COLUMNS = ("fc_0c_khz", "fc_27c_khz", "fc_70c_khz", "drift_ppm_per_k", "fc_1v14_khz", "fc_1v2_khz", "fc_1v32_khz")


def main(output, runs):
    rows = []
    for label, folder in runs:
        print(f"drift: reading {label} from {folder}", flush=True)
        figures = post.drift(Path(folder))
        cells = [label, str(figures["code"])]
        cells += [f"{figures[name]:.0f}" if name.startswith("drift") else f"{figures[name]:.2f}" for name in COLUMNS]
        rows.append("| " + " | ".join(cells) + " |")
    # name the revision that the runs were made on, which DRIFT_REVISION gives when HEAD has moved since
    revision = os.environ.get("DRIFT_REVISION") or subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True
    ).stdout.strip()
    Path(output).write_text(HEADER.format(revision=revision) + "\n".join(rows) + "\n")
    print(f"drift: wrote {output}")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        sys.exit("usage: drift_record.py OUTPUT LABEL FOLDER [LABEL FOLDER ...]")
    try:
        sys.exit(main(arguments[0], list(zip(arguments[1::2], arguments[2::2]))))
    except (MeasureError, OSError) as error:
        sys.exit(f"drift: {error}")
