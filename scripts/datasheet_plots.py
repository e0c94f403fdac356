"""Narif datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from narif.measure import MeasureError  # noqa: E402
from narif.post import read_pairs, read_table  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")


def response(runs, label, path):
    """Magnitude after calibration at each corner, with the held code."""
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        folder = Path(runs) / "cal" / corner
        freq, (gain,) = read_table(folder / "cal_ac.txt", 1, complex_values=True)
        levels = read_pairs(folder / "cal_levels.txt")
        supply = max(levels[f"code{bit}"] for bit in range(5))
        code = sum(round(levels[f"code{bit}"] / supply) << bit for bit in range(5)) if supply > 0 else 0
        axis.semilogx(freq, 20 * np.log10(np.abs(gain)), label=f"{corner}, code {code}")
        print(f"response: {corner} code {code}")
    axis.axhline(-3.01, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(1e3, 1e6)
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"Frequency response after calibration ({label})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def wake(runs, label, path):
    """Differential output through sleep and wake at the typical corner."""
    folder = Path(runs) / "wake" / "typ"
    time, (vout,) = read_table(folder / "wake_calibrated.txt", 1)
    sleep_time, (enable, _) = read_table(folder / "wake_sleep.txt", 2)
    events = read_pairs(folder / "wake_events.txt")
    start = events["calibrated"] - 20e-6
    shown = time >= start
    shown_enable = sleep_time >= start
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.plot(time[shown] * 1e6, vout[shown] * 1e3, label="outp - outn")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output (mV)")
    other = axis.twinx()
    other.plot(sleep_time[shown_enable] * 1e6, enable[shown_enable], color="tab:orange", linewidth=0.8,
               label="bias_en")
    other.set_ylabel("bias_en (V)")
    axis.set_title(f"Sleep and wake with 50 mV at the input, typ ({label})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cal_runs", help="folder holding cal/CORNER run folders")
    parser.add_argument("wake_runs", help="folder holding wake/typ")
    parser.add_argument("label", help="the run named in each title")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    try:
        response(args.cal_runs, args.label, Path(args.out) / "response.png")
        wake(args.wake_runs, args.label, Path(args.out) / "wake.png")
    except (MeasureError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
