"""Mean and sigma of the output offset over mismatch samples"""

import re
import sys
from pathlib import Path

import numpy as np


def read_offsets(folder):
    """The last offset_mv that each sample's run printed."""
    offsets = []
    samples = sorted(Path(folder).glob("*_sample_*"))
    if not samples:
        raise ValueError(f"{folder}: no sample folders")
    for sample in samples:
        found = re.findall(r"^offset_mv = (\S+)$", (sample / "run.log").read_text(), re.M)
        if not found:
            raise ValueError(f"{sample}: no offset_mv")
        offsets.append(float(found[-1]))
    return np.array(offsets)


def main(folder):
    try:
        offsets = read_offsets(folder)
    except (OSError, ValueError) as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    print(f"{len(offsets)} samples: mean {offsets.mean():.2f} mV, sigma {offsets.std(ddof=1):.2f} mV, "
          f"from {offsets.min():.2f} to {offsets.max():.2f} mV")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: offset_stats.py RUN_FOLDER/spec/offset")
    sys.exit(main(sys.argv[1]))
