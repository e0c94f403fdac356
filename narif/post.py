"""Narif bench figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from narif import measure
from narif.measure import MeasureError

CODES = (0, 13, 31)
GAIN_CODES = (0, 11, 31)
GM_CODE = 11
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
    """The 5-bit code from the levels of code4 .. code0."""
    missing = [f"code{bit}" for bit in range(5) if f"code{bit}" not in levels]
    if missing:
        raise MeasureError(f"no level for {', '.join(missing)}")
    code = 0
    for bit in range(5):
        level = levels[f"code{bit}"]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"code{bit} sits at {level:.3f} V, neither 0 nor 1")
        code |= int(level > vdd / 2) << bit
    return code


def finished_code(levels, vdd):
    """The held code of a calibrating transient, which must have set cal_done."""
    if levels.get("cal_done", 0.0) < 0.8 * vdd:
        raise MeasureError("the search did not finish: cal_done is low at the end of the transient")
    return code_from_levels(levels, vdd)


def corner_khz(path):
    freq, (response,) = read_table(path, 1, complex_values=True)
    return measure.corner_frequency(freq, response) / 1e3


def cal(folder):
    levels = read_pairs(folder / "cal_levels.txt")
    code = finished_code(levels, supply_voltage())
    freq, (response,) = read_table(folder / "cal_ac.txt", 1, complex_values=True)
    _, f0, quality = measure.fit_second_order(freq, response)
    return {
        "code": code,
        "fc_khz": measure.corner_frequency(freq, response) / 1e3,
        "f0_khz": f0 / 1e3,
        "q": quality,
        "fc25_khz": corner_khz(folder / "cal_ac25.txt"),
    }


DRIFT_TEMPERATURES = (0, 27, 70)
DRIFT_SUPPLIES = ("1.14", "1.2", "1.32")


def drift(folder):
    """Code and held corner at each temperature and supply of a drift run."""
    levels = read_pairs(folder / "drift_levels.txt")
    if "supply" not in levels:
        raise MeasureError("drift_levels.txt: the supply is missing")
    figures = {"code": finished_code(levels, levels["supply"])}
    for temp in DRIFT_TEMPERATURES:
        figures[f"fc_{temp}c_khz"] = corner_khz(folder / f"drift_temp_{temp}.txt")
    for supply in DRIFT_SUPPLIES:
        figures[f"fc_{supply.replace('.', 'v')}_khz"] = corner_khz(folder / f"drift_supply_{supply}.txt")
    figures["drift_ppm_per_k"] = (figures["fc_70c_khz"] - figures["fc_0c_khz"]) / figures["fc_27c_khz"] / 70 * 1e6
    return figures


MARGINS = {"casn": ("casnp", "casnn"), "casp": ("caspp", "caspn"), "sink": ("sinkp", "sinkn")}


def ota_gain(folder):
    gains = {}
    for code in GAIN_CODES:
        freq, (voltage_gain, transconductance) = read_table(
            folder / f"ota_gain_c{code:02d}.txt", 2, complex_values=True
        )
        gains[code] = (20 * np.log10(abs(voltage_gain[0])), abs(transconductance[0]) * 1e6)

    # saturation margins and gain at the chosen code
    margins = read_pairs(folder / "ota_gain_margins.txt")
    freq, (voltage_gain, _) = read_table(folder / "ota_gain_code.txt", 2, complex_values=True)
    figures = {
        "gain_db": min(min(gain for gain, _ in gains.values()), 20 * np.log10(abs(voltage_gain[0]))),
        "gm_us": gains[GM_CODE][1],
    }
    for group, devices in MARGINS.items():
        missing = [device for device in devices if device not in margins]
        if missing:
            raise MeasureError(f"ota_gain_margins.txt: no margin for {', '.join(missing)}")
        figures[f"{group}_margin_mv"] = min(margins[device] for device in devices)
    if "code" not in margins:
        raise MeasureError("ota_gain_margins.txt: the code is missing")
    figures["margin_code"] = margins["code"]
    return figures


def loop_margins(stem):
    """Phase margins of one loop from its two injection records."""
    freq, (voltage_a, voltage_b) = read_table(f"{stem}_v.txt", 2, complex_values=True)
    freq_i, (probe_current,) = read_table(f"{stem}_i.txt", 1, complex_values=True)
    if not np.array_equal(freq, freq_i):
        raise MeasureError(f"{stem.name}: the two injections have different sweeps")
    return measure.phase_margins(freq, measure.return_ratio(voltage_a, voltage_b, probe_current))


def stab(folder):
    figures = {}
    for loop in LOOPS:
        margins = []
        for code in CODES:
            margins.extend(loop_margins(folder / f"stab_{loop}_c{code:02d}"))
        figures[f"{loop}_pm_deg"] = min(margins)

    # the replica's common-mode loop at its one code
    code = read_pairs(folder / "stab_rep_code.txt")
    if "code" not in code:
        raise MeasureError("stab_rep_code.txt: the code is missing")
    figures["rep_cmfb_pm_deg"] = min(loop_margins(folder / "stab_rep_cmfb"))
    figures["rep_code"] = code["code"]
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
    output = settling_by_event(folder, "startup_events.txt", "startup_out", 0.01)
    figures = {"settle_us": max(times.values()), "out_settle_us": max(output.values())}
    figures.update({f"settle_{name}_us": value for name, value in times.items()})
    figures.update({f"out_settle_{name}_us": value for name, value in output.items()})
    return figures


def falling_edge(time, value, level):
    """Time of the last crossing of level from above, interpolated."""
    above = value >= level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        return None
    k = edges[-1]
    return float(time[k] + (time[k + 1] - time[k]) * (value[k] - level) / (value[k] - value[k + 1]))


def sleep_entry(time, enable, asleep, vdd):
    """Time from the last fall of the enable to the first rise of asleep within 10% of vdd."""
    start = falling_edge(time, enable, vdd / 2)
    if start is None:
        raise MeasureError("sleep entry: the enable never falls")
    level = 0.9 * vdd
    before = np.nonzero(time <= start)[0][-1]
    if asleep[before] >= level:
        raise MeasureError("sleep entry: asleep is at its rail before the enable falls")
    after = np.nonzero((time > start) & (asleep >= level))[0]
    if after.size == 0:
        raise MeasureError("sleep entry: asleep never reaches its rail after the enable falls")
    k = after[0]

    # interpolate the crossing, never before the edge
    step = (level - asleep[k - 1]) / (asleep[k] - asleep[k - 1])
    crossing = time[k - 1] + (time[k] - time[k - 1]) * step
    return float(max(crossing - start, 0.0))


def wake(folder):
    times = settling_by_event(folder, "wake_events.txt", "wake", 0.01)
    figures = {"settle_us": max(times.values())}
    figures.update({f"settle_{name}_us": value for name, value in times.items()})

    # the 25 kHz corner, kept apart from the 100 kHz figure
    times25 = settling_by_event(folder, "wake25_events.txt", "wake25", 0.01)
    figures["settle25_us"] = max(times25.values())

    # sleep entry of the output integrator in the calibrating run
    time, (enable, asleep) = read_table(folder / "wake_sleep.txt", 2)
    figures["sleep_entry_ns"] = sleep_entry(time, enable, asleep, supply_voltage()) * 1e9
    return figures


def thd(folder):
    settings = read_pairs(folder / "thd_settings.txt")
    cycles = int(settings["cycles"])
    figures = {}
    for name, record in (("thd_db", "thd_out.txt"), ("thd25_db", "thd_out25.txt")):
        time, (output,) = read_table(folder / record, 1)
        samples = measure.resample(time, output, 1 / settings["freq"], cycles)
        figures[name] = measure.harmonic_distortion_db(samples, cycles)
    return figures


def noise(folder):
    freq, (density,) = read_table(folder / "noise_in.txt", 1)
    freq25, (density25,) = read_table(folder / "noise_in25.txt", 1)
    return {
        "in_uvrms": measure.integrated_rms(freq, density, 100.0, 100e3) * 1e6,
        "in25_uvrms": measure.integrated_rms(freq25, density25, 100.0, 25e3) * 1e6,
    }


def average(path):
    time, (value,) = read_table(path, 1)
    return np.trapezoid(value, time) / (time[-1] - time[0])


def supply(folder):
    figures = {"active_ua": average(folder / "supply_active.txt") * 1e6}
    asleep = folder / "supply_pd.txt"
    if asleep.exists():
        figures["pd_ua"] = average(asleep) * 1e6

        # current drawn from the vcm reference asleep, at both levels of fsel
        figures["pd_vcm_ua"] = average(folder / "supply_vcm.txt") * 1e6
        figures["pd25_vcm_ua"] = average(folder / "supply_vcm25.txt") * 1e6
    return figures


def mode(folder):
    """Settling after fsel rises and falls, each against the sine it ends on."""
    events = read_pairs(folder / "mode_events.txt")
    missing = [name for name in ("freq", "rise", "fall", "end") if name not in events]
    if missing:
        raise MeasureError(f"mode_events.txt: no {', '.join(missing)}")
    time, (output,) = read_table(folder / "mode_out.txt", 1)
    freq = events["freq"]
    window = 2 / freq
    figures = {}
    for name, start, stop in (("rise", events["rise"], events["fall"]), ("fall", events["fall"], events["end"])):
        settle = measure.sine_settling_time(time, output, start, freq, 0.01, stop - window, stop)
        figures[f"settle_{name}_us"] = settle * 1e6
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
    "drift": drift,
    "mode": mode,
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
