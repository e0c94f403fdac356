"""Narif bench figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from narif import measure
from narif.measure import MeasureError

CODES = (0, 13, 31)
LOOPS = ("cmfb", "boost_n", "boost_p")


def read_table(path, vectors, complex_values=False):
    """Columns of an ngspice wrdata file: the scale, then each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable ({error})") from error
    width = 3 if complex_values else 2
    if data.shape[0] < 2 or data.shape[1] != width * vectors:
        raise MeasureError(f"{path.name}: expected {width * vectors} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: holds NaN or infinity")
    scale = data[:, 0]
    columns = []
    for k in range(vectors):
        block = data[:, width * k : width * (k + 1)]
        if not np.array_equal(block[:, 0], scale):
            raise MeasureError(f"{path.name}: vector {k} has another scale")
        columns.append(block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1])
    return scale, columns


def read_pairs(path):
    """Lines of 'name value' (or 'name = value') from a small text file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    pairs = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][\w.\[\]()]*)\s*=?\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path.name}: unparsed line {line!r}")
        try:
            pairs[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path.name}: unparsed value in {line!r}") from error
    if not pairs:
        raise MeasureError(f"{path.name}: empty")
    return pairs


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def code_from_levels(levels, vdd):
    """The 5-bit code from the logic's output levels code4 .. code0."""
    code = 0
    for bit in range(5):
        level = levels[f"code{bit}"]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"code{bit} sits at {level:.3f} V, neither 0 nor 1")
        code |= int(level > vdd / 2) << bit
    return code


def cal(folder):
    levels = read_pairs(folder / "cal_levels.txt")
    vdd = supply_voltage()
    if levels.get("cal_done", 0.0) < 0.8 * vdd:
        raise MeasureError("the search did not finish: cal_done is low at the end of the transient")
    freq, (response,) = read_table(folder / "cal_ac.txt", 1, complex_values=True)
    return {
        "code": code_from_levels(levels, vdd),
        "fc_khz": measure.corner_frequency(freq, response) / 1e3,
    }


def ota_gain(folder):
    gains = {}
    for code in CODES:
        freq, (voltage_gain, transconductance) = read_table(
            folder / f"ota_gain_c{code:02d}.txt", 2, complex_values=True
        )
        gains[code] = (20 * np.log10(abs(voltage_gain[0])), abs(transconductance[0]) * 1e6)
    return {
        "gain_db": min(gain for gain, _ in gains.values()),
        "gm_us": gains[13][1],
    }


def stab(folder):
    figures = {}
    for loop in LOOPS:
        margins = []
        for code in CODES:
            stem = folder / f"stab_{loop}_c{code:02d}"
            freq, (voltage_a, voltage_b) = read_table(f"{stem}_v.txt", 2, complex_values=True)
            freq_i, (probe_current,) = read_table(f"{stem}_i.txt", 1, complex_values=True)
            if not np.array_equal(freq, freq_i):
                raise MeasureError(f"{stem.name}: the two injections have different sweeps")
            loop_gain = measure.return_ratio(voltage_a, voltage_b, probe_current)
            margins.extend(measure.phase_margins(freq, loop_gain))
        figures[f"{loop}_pm_deg"] = min(margins)
    return figures


def settling_by_event(folder, events_file, prefix, tolerance):
    """Settling time in us after each event that the bench lists."""
    events = read_pairs(folder / events_file)
    times = {}
    for name, start in events.items():
        time, (value,) = read_table(folder / f"{prefix}_{name}.txt", 1)
        times[name] = measure.settling_time(time, value, start, tolerance) * 1e6
    return times


def startup(folder):
    times = settling_by_event(folder, "startup_events.txt", "startup", 0.02)
    return {"settle_us": max(times.values())}


def wake(folder):
    times = settling_by_event(folder, "wake_events.txt", "wake", 0.01)
    figures = {"settle_us": max(times.values())}
    figures.update({f"settle_{name}_us": value for name, value in times.items()})
    return figures


def thd(folder):
    settings = read_pairs(folder / "thd_settings.txt")
    time, (output,) = read_table(folder / "thd_out.txt", 1)
    cycles = int(settings["cycles"])
    samples = measure.resample(time, output, 1 / settings["freq"], cycles)
    return {"thd_db": measure.harmonic_distortion_db(samples, cycles)}


def noise(folder):
    freq, (density,) = read_table(folder / "noise_in.txt", 1)
    return {"in_uvrms": measure.integrated_rms(freq, density, 100.0, 100e3) * 1e6}


def supply(folder):
    time, (current,) = read_table(folder / "supply_active.txt", 1)
    average = np.trapezoid(current, time) / (time[-1] - time[0])
    figures = {"active_ua": average * 1e6}
    asleep = folder / "supply_pd.txt"
    if asleep.exists():
        time, (current,) = read_table(asleep, 1)
        figures["pd_ua"] = np.trapezoid(current, time) / (time[-1] - time[0]) * 1e6
    return figures


BENCHES = {
    "cal": cal,
    "ota_gain": ota_gain,
    "stab": stab,
    "startup": startup,
    "wake": wake,
    "thd": thd,
    "noise": noise,
    "supply": supply,
}


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m narif.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"narif.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
