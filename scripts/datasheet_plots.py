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
from narif.post import code_from_levels, read_pairs, read_table  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")


def response(runs, label, path):
    """Magnitude after calibration at each corner and both levels of fsel, with the held code."""
    figure, (axis, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100)
    for corner, color in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        folder = Path(runs.format(bench="cal", corner=corner))
        levels = read_pairs(folder / "cal_levels.txt")
        code = code_from_levels(levels, levels["cal_done"])
        for stem, nominal, style in (("cal_ac", 100e3, "-"), ("cal_ac25", 25e3, "--")):
            freq, (gain,) = read_table(folder / f"{stem}.txt", 1, complex_values=True)
            magnitude = 20 * np.log10(np.abs(gain))
            name = f"{corner}, code {code}" if stem == "cal_ac" else None
            axis.semilogx(freq, magnitude, style, color=color, label=name)
            zoom.plot(freq / nominal, magnitude, style, color=color)
        print(f"response: {corner} code {code}")
    for plot in (axis, zoom):
        plot.axhline(-3.01, color="grey", linewidth=0.6, linestyle=":")
        plot.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_xlim(1e2, 1e6)
    axis.set_ylim(-40, 3)
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=8, loc="lower left", title="fsel low solid, high dashed", title_fontsize=7)
    zoom.axvline(0.95, color="grey", linewidth=0.6)
    zoom.axvline(1.05, color="grey", linewidth=0.6)
    zoom.set_xlim(0.9, 1.1)
    zoom.set_ylim(-4, -2)
    zoom.set_xlabel("frequency / nominal corner (100 or 25 kHz)")
    zoom.set_title("near the corner, 5% marked", fontsize=8)
    figure.suptitle("Frequency response after calibration", fontsize=10)
    figure.text(0.01, 0.01, label, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def wake(runs, label, path):
    """Differential output through sleep and wake at the typical corner."""
    folder = Path(runs.format(bench="wake", corner="typ"))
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
    axis.set_title("Sleep and wake with 50 mV at the input, typ", fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.legend(loc="center right", bbox_to_anchor=(0.86, 0.45), fontsize=8)
    figure.text(0.01, 0.01, label, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="run folder of each bench and corner, with {bench} and {corner}")
    parser.add_argument("label", help="the run named in each title")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    try:
        response(args.runs, args.label, Path(args.out) / "response.png")
        wake(args.runs, args.label, Path(args.out) / "wake.png")
    except (MeasureError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
