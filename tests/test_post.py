"""Bench figures from files written as ngspice writes them"""

import numpy as np
import pytest

from narif import post
from narif.measure import MeasureError


def write_table(path, scale, *vectors):
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            columns += [scale, vector.real, vector.imag]
        else:
            columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def write_pairs(path, pairs):
    path.write_text("".join(f"{name} {value}\n" for name, value in pairs.items()))


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return 1.2


# tables


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.read_table(tmp_path / "none.txt", 1)


def test_read_table_rejects_wrong_width(tmp_path):
    write_table(tmp_path / "t.txt", np.arange(3.0), np.ones(3), np.ones(3))
    with pytest.raises(MeasureError, match="columns"):
        post.read_table(tmp_path / "t.txt", 1)


def test_read_table_rejects_text(tmp_path):
    (tmp_path / "t.txt").write_text("1 2\nError: singular matrix\n")
    with pytest.raises(MeasureError):
        post.read_table(tmp_path / "t.txt", 1)


def test_read_pairs_rejects_an_unparsed_line(tmp_path):
    (tmp_path / "p.txt").write_text("code4 1.2\nsomething went wrong here\n")
    with pytest.raises(MeasureError, match="unparsed"):
        post.read_pairs(tmp_path / "p.txt")


# cal


def butterworth(freq, corner, quality=1 / np.sqrt(2)):
    s = 1j * freq / corner
    return 1 / (s**2 + s / quality + 1)


def write_cal(folder, code, corner, done=1.2, quality=1 / np.sqrt(2), corner25=25e3):
    levels = {f"code{bit}": 1.2 * (code >> bit & 1) for bit in range(5)}
    levels["cal_done"] = done
    write_pairs(folder / "cal_levels.txt", levels)
    freq = np.logspace(3, 6, 301)
    write_table(folder / "cal_ac.txt", freq, butterworth(freq, corner, quality))
    freq25 = np.logspace(2, 6, 401)
    write_table(folder / "cal_ac25.txt", freq25, butterworth(freq25, corner25))


def test_cal_reads_code_and_corner(tmp_path, vdd):
    write_cal(tmp_path, 13, 98.5e3)
    figures = post.cal(tmp_path)
    assert figures["code"] == 13
    assert figures["fc_khz"] == pytest.approx(98.5, rel=2e-3)


@pytest.mark.parametrize("corner25", [24.2e3, 26.1e3])
def test_cal_reads_the_25khz_corner(tmp_path, vdd, corner25):
    write_cal(tmp_path, 13, 98.5e3, corner25=corner25)
    figures = post.cal(tmp_path)
    assert figures["fc25_khz"] == pytest.approx(corner25 / 1e3, rel=2e-3)
    assert figures["fc_khz"] == pytest.approx(98.5, rel=2e-3)


def test_cal_needs_the_25khz_response(tmp_path, vdd):
    write_cal(tmp_path, 13, 100e3)
    (tmp_path / "cal_ac25.txt").unlink()
    with pytest.raises(MeasureError, match="cal_ac25.txt: missing"):
        post.cal(tmp_path)


def test_cal_rejects_a_25khz_sweep_that_starts_on_the_slope(tmp_path, vdd):
    write_cal(tmp_path, 13, 100e3)
    freq = np.logspace(4.5, 6, 151)
    write_table(tmp_path / "cal_ac25.txt", freq, butterworth(freq, 25e3))
    with pytest.raises(MeasureError, match="passband"):
        post.cal(tmp_path)


def test_cal_fits_f0_and_q(tmp_path, vdd):
    write_cal(tmp_path, 12, 99e3, quality=0.72)
    figures = post.cal(tmp_path)
    assert figures["f0_khz"] == pytest.approx(99.0, rel=1e-5)
    assert figures["q"] == pytest.approx(0.72, rel=1e-5)
    assert figures["fc_khz"] > figures["f0_khz"]


def test_cal_bit_order(tmp_path, vdd):
    write_cal(tmp_path, 0b00001, 100e3)
    assert post.cal(tmp_path)["code"] == 1
    write_cal(tmp_path, 0b10000, 100e3)
    assert post.cal(tmp_path)["code"] == 16


def test_cal_fails_when_the_search_did_not_finish(tmp_path, vdd):
    write_cal(tmp_path, 13, 100e3, done=0.0)
    with pytest.raises(MeasureError, match="did not finish"):
        post.cal(tmp_path)


def test_cal_fails_on_a_missing_bit(tmp_path, vdd):
    write_cal(tmp_path, 13, 100e3)
    levels = post.read_pairs(tmp_path / "cal_levels.txt")
    del levels["code4"]
    write_pairs(tmp_path / "cal_levels.txt", levels)
    with pytest.raises(MeasureError, match="code4"):
        post.cal(tmp_path)


def test_cal_fails_on_a_level_between_rails(tmp_path, vdd):
    write_cal(tmp_path, 13, 100e3)
    levels = post.read_pairs(tmp_path / "cal_levels.txt")
    levels["code2"] = 0.6
    write_pairs(tmp_path / "cal_levels.txt", levels)
    with pytest.raises(MeasureError, match="neither"):
        post.cal(tmp_path)


def test_cal_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_cal(tmp_path, 13, 100e3)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        post.cal(tmp_path)


# ota_gain


MARGINS_MV = {"casnp": 71.0, "casnn": 69.5, "caspp": 430.0, "caspn": 431.0, "sinkp": 42.0, "sinkn": 43.0}


def write_gain_table(path, gain_db, gm=4.44e-6):
    freq = np.logspace(-3, 3, 61)
    gain = 10 ** (gain_db / 20) / (1 + 1j * freq / 0.5)
    write_table(path, freq, gain, gm * (1 + 0 * freq) + 0j)


def write_gain(folder, gains_db, chosen_db=80.0, margins=None):
    for code, gain_db in gains_db.items():
        gm = 4.44e-6 if code == post.GM_CODE else 3.0e-6 + 0.1e-6 * code
        write_gain_table(folder / f"ota_gain_c{code:02d}.txt", gain_db, gm)
    write_gain_table(folder / "ota_gain_code.txt", chosen_db)
    write_pairs(folder / "ota_gain_margins.txt", {"code": 31, **(MARGINS_MV if margins is None else margins)})


@pytest.mark.parametrize("order", [(62.0, 70.0, 75.0), (75.0, 70.0, 62.0)])
def test_ota_gain_takes_the_least(tmp_path, order):
    write_gain(tmp_path, dict(zip(post.GAIN_CODES, order)))
    figures = post.ota_gain(tmp_path)
    assert figures["gain_db"] == pytest.approx(62.0, abs=0.01)
    assert figures["gm_us"] == pytest.approx(4.44, rel=1e-6)


def test_ota_gain_includes_the_chosen_code(tmp_path):
    write_gain(tmp_path, dict.fromkeys(post.GAIN_CODES, 70.0), chosen_db=55.0)
    assert post.ota_gain(tmp_path)["gain_db"] == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_ota_gain_margins_take_the_lower_side(tmp_path, swap):
    margins = dict(MARGINS_MV)
    if swap:
        for a, b in (("casnp", "casnn"), ("caspp", "caspn"), ("sinkp", "sinkn")):
            margins[a], margins[b] = margins[b], margins[a]
    write_gain(tmp_path, dict.fromkeys(post.GAIN_CODES, 70.0), margins=margins)
    figures = post.ota_gain(tmp_path)
    assert figures["casn_margin_mv"] == pytest.approx(69.5)
    assert figures["casp_margin_mv"] == pytest.approx(430.0)
    assert figures["sink_margin_mv"] == pytest.approx(42.0)
    assert figures["margin_code"] == 31


def test_ota_gain_needs_every_margin(tmp_path):
    margins = dict(MARGINS_MV)
    del margins["caspn"]
    write_gain(tmp_path, dict.fromkeys(post.GAIN_CODES, 70.0), margins=margins)
    with pytest.raises(MeasureError, match="caspn"):
        post.ota_gain(tmp_path)


def test_ota_gain_needs_the_margin_record(tmp_path):
    write_gain(tmp_path, dict.fromkeys(post.GAIN_CODES, 70.0))
    (tmp_path / "ota_gain_margins.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.ota_gain(tmp_path)


def test_ota_gain_needs_every_code(tmp_path):
    write_gain(tmp_path, dict.fromkeys(post.GAIN_CODES[:2], 60.0))
    with pytest.raises(MeasureError, match="missing"):
        post.ota_gain(tmp_path)


# stab


def write_loop(folder, loop, code, second_pole):
    freq = np.logspace(0, 9, 901)
    s = 2j * np.pi * freq
    forward = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second_pole)))
    voltage_b = np.ones_like(freq, dtype=complex)
    source_impedance = np.full_like(freq, 1e3, dtype=complex)
    load_impedance = np.full_like(freq, 1e9, dtype=complex)
    voltage_ratio = forward + source_impedance / load_impedance
    current_ratio = (forward + 1) * load_impedance / source_impedance
    stem = folder / (f"stab_{loop}" if code is None else f"stab_{loop}_c{code:02d}")
    write_table(f"{stem}_v.txt", freq, -voltage_ratio * voltage_b, voltage_b)
    write_table(f"{stem}_i.txt", freq, current_ratio / (1 + current_ratio))


def write_stab(folder, worst_code=None, replica_pole=5e6, replica_code=29):
    for loop in post.LOOPS:
        for code in post.CODES:
            write_loop(folder, loop, code, 0.5e6 if code == worst_code else 5e6)
    write_loop(folder, "rep_cmfb", None, replica_pole)
    write_pairs(folder / "stab_rep_code.txt", {"code": replica_code})


@pytest.mark.parametrize("worst_code", [0, 31])
def test_stab_takes_the_least_margin(tmp_path, worst_code):
    write_stab(tmp_path, worst_code)
    figures = post.stab(tmp_path)
    for loop in post.LOOPS:
        assert figures[f"{loop}_pm_deg"] == pytest.approx(38.7, abs=0.3)


@pytest.mark.parametrize("pole, margin", [(0.5e6, 38.7), (5e6, 78.7)])
def test_stab_replica_loop_known_margin(tmp_path, pole, margin):
    write_stab(tmp_path, replica_pole=pole, replica_code=27)
    figures = post.stab(tmp_path)
    assert figures["rep_cmfb_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["rep_code"] == 27


def test_stab_rejects_mismatched_sweeps(tmp_path):
    write_stab(tmp_path)
    stem = tmp_path / "stab_cmfb_c13"
    write_table(f"{stem}_i.txt", np.logspace(0, 8, 901), np.full(901, 0.5 + 0j))
    with pytest.raises(MeasureError, match="different sweeps"):
        post.stab(tmp_path)


@pytest.mark.parametrize("record", ["stab_rep_cmfb_v.txt", "stab_rep_cmfb_i.txt", "stab_rep_code.txt"])
def test_stab_needs_every_replica_record(tmp_path, record):
    write_stab(tmp_path)
    (tmp_path / record).unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.stab(tmp_path)


def test_stab_rejects_a_garbled_replica_record(tmp_path):
    write_stab(tmp_path)
    (tmp_path / "stab_rep_cmfb_v.txt").write_text("1.0 0.5 nan\n2.0 0.4\n")
    with pytest.raises(MeasureError, match="stab_rep_cmfb_v.txt"):
        post.stab(tmp_path)


def test_stab_needs_the_replica_code(tmp_path):
    write_stab(tmp_path)
    (tmp_path / "stab_rep_code.txt").write_text("bits 29\n")
    with pytest.raises(MeasureError, match="code is missing"):
        post.stab(tmp_path)


# settling benches


def write_step(path, start, tau, final=1e-6):
    time = np.linspace(0, start + 40e-6, 8001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    write_table(path, time, value)


@pytest.mark.parametrize("slow", ["ramp1", "wake"])
def test_startup_takes_the_slowest_event(tmp_path, slow):
    events = {"ramp1": 1e-6, "ramp100": 100e-6, "wake": 150e-6}
    for name, start in events.items():
        write_step(tmp_path / f"startup_{name}.txt", start, 2e-6 if name == slow else 0.5e-6)
        write_step(tmp_path / f"startup_out_{name}.txt", start, 1e-6, final=0.05)
    write_pairs(tmp_path / "startup_events.txt", events)
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(2 * np.log(50), rel=5e-3)
    assert figures[f"settle_{slow}_us"] == pytest.approx(2 * np.log(50), rel=5e-3)


@pytest.mark.parametrize("slow", ["ramp100", "wake"])
def test_startup_output_uses_one_percent_and_the_slowest_event(tmp_path, slow):
    events = {"ramp1": 1e-6, "ramp100": 100e-6, "wake": 150e-6}
    for name, start in events.items():
        write_step(tmp_path / f"startup_{name}.txt", start, 0.5e-6)
        write_step(tmp_path / f"startup_out_{name}.txt", start, 3e-6 if name == slow else 1e-6,
                   final=-0.05)
    write_pairs(tmp_path / "startup_events.txt", events)
    figures = post.startup(tmp_path)
    assert figures["out_settle_us"] == pytest.approx(3 * np.log(100), rel=5e-3)
    assert figures[f"out_settle_{slow}_us"] == pytest.approx(3 * np.log(100), rel=5e-3)
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(50), rel=5e-3)


def test_startup_needs_the_output_record(tmp_path):
    write_step(tmp_path / "startup_ramp1.txt", 1e-6, 0.5e-6)
    write_pairs(tmp_path / "startup_events.txt", {"ramp1": 1e-6})
    with pytest.raises(MeasureError, match="missing"):
        post.startup(tmp_path)


def write_sleep(path, fall=70e-6, rise=80e-6, delay=20e-9, tau=0.1e-6, vdd=1.2):
    """bias_en falls at fall and returns at rise; asleep follows after delay with time constant tau."""
    time = np.linspace(0, 120e-6, 120001)
    enable = np.where((time < fall) | (time >= rise), vdd, 0.0)
    since = time - fall - delay
    asleep = np.where((since > 0) & (time < rise), vdd * (1 - np.exp(-np.maximum(since, 0) / tau)), 0.0)
    write_table(path, time, enable, asleep)


def write_wake25(folder, tau=2e-6, final=0.05):
    write_step(folder / "wake25_asleep.txt", 5e-6, tau, final=final)
    write_pairs(folder / "wake25_events.txt", {"asleep": 5e-6})


def test_wake_uses_one_percent(tmp_path, vdd):
    write_step(tmp_path / "wake_hot.txt", 5e-6, 1e-6, final=0.05)
    write_pairs(tmp_path / "wake_events.txt", {"hot": 5e-6})
    write_sleep(tmp_path / "wake_sleep.txt")
    write_wake25(tmp_path)
    assert post.wake(tmp_path)["settle_us"] == pytest.approx(np.log(100), rel=5e-3)


@pytest.mark.parametrize("final", [0.05, -0.05])
def test_wake_keeps_the_25khz_corner_apart(tmp_path, vdd, final):
    write_step(tmp_path / "wake_asleep.txt", 5e-6, 1e-6, final=0.05)
    write_pairs(tmp_path / "wake_events.txt", {"asleep": 5e-6})
    write_sleep(tmp_path / "wake_sleep.txt")
    write_wake25(tmp_path, tau=4e-6, final=final)
    figures = post.wake(tmp_path)
    assert figures["settle25_us"] == pytest.approx(4 * np.log(100), rel=5e-3)
    assert figures["settle_us"] == pytest.approx(np.log(100), rel=5e-3)


def test_wake_needs_the_25khz_record(tmp_path, vdd):
    write_step(tmp_path / "wake_asleep.txt", 5e-6, 1e-6, final=0.05)
    write_pairs(tmp_path / "wake_events.txt", {"asleep": 5e-6})
    write_sleep(tmp_path / "wake_sleep.txt")
    write_pairs(tmp_path / "wake25_events.txt", {"asleep": 5e-6})
    with pytest.raises(MeasureError, match="wake25_asleep.txt: missing"):
        post.wake(tmp_path)


@pytest.mark.parametrize("slow", ["calibrated", "asleep"])
def test_wake_reports_each_run_and_the_slower(tmp_path, vdd, slow):
    events = {"calibrated": 80e-6, "asleep": 5e-6}
    for name, start in events.items():
        write_step(tmp_path / f"wake_{name}.txt", start, 3e-6 if name == slow else 1e-6, final=0.05)
    write_pairs(tmp_path / "wake_events.txt", events)
    write_sleep(tmp_path / "wake_sleep.txt")
    write_wake25(tmp_path)
    figures = post.wake(tmp_path)
    assert figures["settle_us"] == pytest.approx(3 * np.log(100), rel=5e-3)
    assert figures[f"settle_{slow}_us"] == pytest.approx(3 * np.log(100), rel=5e-3)


@pytest.mark.parametrize("tau", [0.1e-6, 0.4e-6])
def test_sleep_entry_known_time(tmp_path, vdd, tau):
    write_step(tmp_path / "wake_calibrated.txt", 80e-6, 1e-6, final=0.05)
    write_pairs(tmp_path / "wake_events.txt", {"calibrated": 80e-6})
    write_sleep(tmp_path / "wake_sleep.txt", delay=50e-9, tau=tau)
    write_wake25(tmp_path)
    expected = 50 + tau * 1e9 * np.log(10)
    assert post.wake(tmp_path)["sleep_entry_ns"] == pytest.approx(expected, abs=2)


def test_sleep_entry_takes_the_last_fall():
    time = np.linspace(0, 100e-6, 100001)
    enable = np.where((time < 20e-6) | ((time >= 30e-6) & (time < 70e-6)), 1.2, 0.0)
    asleep = np.where(((time >= 20.1e-6) & (time < 30e-6)) | (time >= 70.3e-6), 1.2, 0.0)
    assert post.sleep_entry(time, enable, asleep, 1.2) == pytest.approx(0.3e-6, abs=2e-9)


@pytest.mark.parametrize(
    "enable_before, enable_after, asleep_before, asleep_after, message",
    [
        (1.2, 0.0, 0.0, 0.5, "never reaches"),
        (0.0, 1.2, 1.2, 0.0, "never falls"),
        (1.2, 0.0, 1.2, 1.2, "before the enable falls"),
    ],
)
def test_sleep_entry_fails_on_a_bad_record(enable_before, enable_after, asleep_before, asleep_after, message):
    time = np.linspace(0, 100e-6, 1001)
    enable = np.where(time < 70e-6, enable_before, enable_after)
    asleep = np.where(time < 70e-6, asleep_before, asleep_after)
    with pytest.raises(MeasureError, match=message):
        post.sleep_entry(time, enable, asleep, 1.2)


def test_wake_needs_the_sleep_record(tmp_path, vdd):
    write_step(tmp_path / "wake_calibrated.txt", 80e-6, 1e-6, final=0.05)
    write_pairs(tmp_path / "wake_events.txt", {"calibrated": 80e-6})
    with pytest.raises(MeasureError, match="missing"):
        post.wake(tmp_path)


# thd, noise, supply


def write_thd(path, third):
    time = np.linspace(0, 1e-3, 20001)
    phase = 2 * np.pi * 10e3 * time
    write_table(path, time, 0.05 * np.sin(phase) + third * np.sin(3 * phase))


def test_thd_from_a_record(tmp_path):
    write_thd(tmp_path / "thd_out.txt", 0.001)
    write_thd(tmp_path / "thd_out25.txt", 0.0025)
    write_pairs(tmp_path / "thd_settings.txt", {"freq": 10e3, "cycles": 4})
    figures = post.thd(tmp_path)
    assert figures["thd_db"] == pytest.approx(20 * np.log10(0.02), abs=0.05)
    assert figures["thd25_db"] == pytest.approx(20 * np.log10(0.05), abs=0.05)


def test_thd_needs_the_25khz_record(tmp_path):
    write_thd(tmp_path / "thd_out.txt", 0.001)
    write_pairs(tmp_path / "thd_settings.txt", {"freq": 10e3, "cycles": 4})
    with pytest.raises(MeasureError, match="thd_out25.txt: missing"):
        post.thd(tmp_path)


def write_noise(folder, density, density25):
    freq = np.logspace(1, 6, 51)
    write_table(folder / "noise_in.txt", freq, np.full_like(freq, density))
    freq25 = np.logspace(2, np.log10(25e3), 51)
    write_table(folder / "noise_in25.txt", freq25, np.full_like(freq25, density25))


def test_noise_in_microvolts(tmp_path):
    write_noise(tmp_path, 300e-9, 600e-9)
    figures = post.noise(tmp_path)
    assert figures["in_uvrms"] == pytest.approx(300e-3 * np.sqrt(99900), rel=1e-3)
    assert figures["in25_uvrms"] == pytest.approx(600e-3 * np.sqrt(24900), rel=1e-3)


def test_noise_needs_the_25khz_band_in_its_sweep(tmp_path):
    write_noise(tmp_path, 300e-9, 600e-9)
    freq25 = np.logspace(2, 4, 41)
    write_table(tmp_path / "noise_in25.txt", freq25, np.full_like(freq25, 600e-9))
    with pytest.raises(MeasureError, match="outside the sweep"):
        post.noise(tmp_path)


def test_noise_rejects_a_garbled_25khz_record(tmp_path):
    write_noise(tmp_path, 300e-9, 600e-9)
    (tmp_path / "noise_in25.txt").write_text("1e2 6e-7\nnoise analysis failed\n")
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def test_supply_average_of_a_pulsed_current(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    current = np.where((time % 1e-6) < 0.25e-6, 100e-6, 20e-6)
    write_table(tmp_path / "supply_active.txt", time, current)
    figures = post.supply(tmp_path)
    assert figures["active_ua"] == pytest.approx(40.0, rel=2e-3)
    assert "pd_ua" not in figures


def write_asleep(folder, vcm=0.02e-6, vcm25=-0.03e-6):
    time = np.linspace(0, 10e-6, 1001)
    write_table(folder / "supply_active.txt", time, np.full_like(time, 20e-6))
    write_table(folder / "supply_pd.txt", time, np.full_like(time, 0.5e-6))
    write_table(folder / "supply_vcm.txt", time, np.full_like(time, vcm))
    write_table(folder / "supply_vcm25.txt", time, np.full_like(time, vcm25))


def test_supply_vcm_currents_asleep(tmp_path):
    write_asleep(tmp_path)
    figures = post.supply(tmp_path)
    assert figures["pd_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["pd_vcm_ua"] == pytest.approx(0.02, rel=1e-6)
    assert figures["pd25_vcm_ua"] == pytest.approx(-0.03, rel=1e-6)


def test_supply_needs_both_vcm_records_asleep(tmp_path):
    write_asleep(tmp_path)
    (tmp_path / "supply_vcm25.txt").unlink()
    with pytest.raises(MeasureError, match="supply_vcm25.txt: missing"):
        post.supply(tmp_path)


# mode change


def write_mode(folder, rise_tau=5e-6, fall_tau=15e-6, events=None):
    time = np.linspace(0, 1000e-6, 100001)
    output = 0.05 * np.sin(2 * np.pi * 10e3 * time)
    for start, tau in ((200e-6, rise_tau), (600e-6, fall_tau)):
        output += np.where(time >= start, 0.01 * np.exp(-np.maximum(time - start, 0) / tau), 0.0)
    write_table(folder / "mode_out.txt", time, output)
    write_pairs(folder / "mode_events.txt", events or {"freq": 10e3, "rise": 200e-6, "fall": 600e-6, "end": 1000e-6})


@pytest.mark.parametrize("rise_tau, fall_tau", [(5e-6, 15e-6), (15e-6, 5e-6)])
def test_mode_times_each_edge(tmp_path, rise_tau, fall_tau):
    write_mode(tmp_path, rise_tau, fall_tau)
    figures = post.mode(tmp_path)
    assert figures["settle_rise_us"] == pytest.approx(rise_tau * 1e6 * np.log(20), rel=5e-3)
    assert figures["settle_fall_us"] == pytest.approx(fall_tau * 1e6 * np.log(20), rel=5e-3)


def test_mode_needs_every_event(tmp_path):
    write_mode(tmp_path, events={"freq": 10e3, "rise": 200e-6, "end": 1000e-6})
    with pytest.raises(MeasureError, match="no fall"):
        post.mode(tmp_path)


def test_mode_needs_the_record(tmp_path):
    write_mode(tmp_path)
    (tmp_path / "mode_out.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.mode(tmp_path)


# command line


def test_main_fails_on_missing_data(tmp_path, capsys):
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_rejects_an_unknown_bench(capsys):
    assert post.main(["nothing"]) == 2


def test_main_prints_figures(tmp_path, capsys):
    write_noise(tmp_path, 100e-9, 100e-9)
    assert post.main(["noise", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("in_uvrms = ")
    assert lines[1].startswith("in25_uvrms = ")


# drift


def write_drift(folder, corners, supply=1.2, code=12):
    levels = {f"code{bit}": supply * (code >> bit & 1) for bit in range(5)}
    levels.update(cal_done=supply, supply=supply)
    write_pairs(folder / "drift_levels.txt", levels)
    freq = np.logspace(3, 6, 301)
    for name, corner in corners.items():
        s = 1j * freq / corner
        write_table(folder / f"drift_{name}.txt", freq, 1 / (s**2 + np.sqrt(2) * s + 1))


DRIFT_CORNERS = {
    "temp_0": 101e3,
    "temp_27": 100e3,
    "temp_70": 99e3,
    "supply_1.14": 99.5e3,
    "supply_1.2": 100e3,
    "supply_1.32": 100.5e3,
}


def test_drift_reads_code_corners_and_slope(tmp_path):
    write_drift(tmp_path, DRIFT_CORNERS, supply=1.32, code=19)
    figures = post.drift(tmp_path)
    assert figures["code"] == 19
    assert figures["fc_0c_khz"] == pytest.approx(101, rel=2e-3)
    assert figures["fc_1v14_khz"] == pytest.approx(99.5, rel=2e-3)
    assert figures["fc_1v32_khz"] == pytest.approx(100.5, rel=2e-3)
    assert figures["drift_ppm_per_k"] == pytest.approx((99 - 101) / 100 / 70 * 1e6, rel=1e-2)


def test_drift_sign_follows_the_hot_end(tmp_path):
    corners = dict(DRIFT_CORNERS, temp_0=99e3, temp_70=101e3)
    write_drift(tmp_path, corners)
    assert post.drift(tmp_path)["drift_ppm_per_k"] > 0


def test_drift_fails_on_a_missing_sweep(tmp_path):
    write_drift(tmp_path, DRIFT_CORNERS)
    (tmp_path / "drift_temp_70.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.drift(tmp_path)


def test_drift_fails_when_the_search_did_not_finish(tmp_path):
    write_drift(tmp_path, DRIFT_CORNERS)
    levels = post.read_pairs(tmp_path / "drift_levels.txt")
    levels["cal_done"] = 0.0
    write_pairs(tmp_path / "drift_levels.txt", levels)
    with pytest.raises(MeasureError, match="did not finish"):
        post.drift(tmp_path)
