"""Measurement functions against signals with known answers"""

import numpy as np
import pytest

from narif import measure
from narif.measure import MeasureError


def butterworth(freq, corner):
    s = 1j * freq / corner
    return 1 / (s**2 + np.sqrt(2) * s + 1)


# corner frequency


def test_corner_of_butterworth_biquad():
    freq = np.logspace(3, 6, 301)
    assert measure.corner_frequency(freq, butterworth(freq, 100e3)) == pytest.approx(100e3, rel=2e-3)


def test_corner_of_first_order_with_gain():
    freq = np.logspace(1, 5, 401)
    response = 7.0 / (1 + 1j * freq / 1e3)
    assert measure.corner_frequency(freq, response) == pytest.approx(1e3, rel=2e-3)


def test_corner_tells_50_from_100_khz():
    freq = np.logspace(3, 6, 301)
    assert measure.corner_frequency(freq, butterworth(freq, 50e3)) == pytest.approx(50e3, rel=2e-3)


def test_corner_needs_a_drop():
    freq = np.logspace(3, 4, 11)
    with pytest.raises(MeasureError):
        measure.corner_frequency(freq, np.ones(11))


def test_corner_rejects_a_sweep_that_starts_above_it():
    freq = np.logspace(5.5, 6, 11)
    with pytest.raises(MeasureError):
        measure.corner_frequency(freq, butterworth(freq, 100e3) * np.linspace(1, 0.1, 11))


@pytest.mark.parametrize(
    "freq, response",
    [
        (np.array([1.0, 2.0, np.nan]), np.array([1.0, 0.5, 0.1])),
        (np.array([1.0, 2.0, 3.0]), np.array([1.0, 0.5])),
        (np.array([3.0, 2.0, 1.0]), np.array([1.0, 0.5, 0.1])),
        (np.array([1.0]), np.array([1.0])),
    ],
)
def test_corner_rejects_garbled_data(freq, response):
    with pytest.raises(MeasureError):
        measure.corner_frequency(freq, response)


# second-order fit


def lowpass(freq, corner, quality, gain=1.0, delay=0.0):
    s = 1j * freq / corner
    return gain * np.exp(-2j * np.pi * freq * delay) / (s**2 + s / quality + 1)


@pytest.mark.parametrize("corner, quality", [(100e3, 1 / np.sqrt(2)), (25e3, 0.72), (100e3, 0.69)])
def test_fit_recovers_corner_and_quality(corner, quality):
    freq = np.logspace(2, 6.5, 226)
    gain, f0, q = measure.fit_second_order(freq, lowpass(freq, corner, quality, gain=0.98))
    assert f0 == pytest.approx(corner, rel=1e-6)
    assert q == pytest.approx(quality, rel=1e-6)
    assert gain == pytest.approx(0.98, rel=1e-6)


def test_fit_tells_q_from_its_inverse_and_f0_from_half():
    freq = np.logspace(3, 6, 151)
    _, f0, q = measure.fit_second_order(freq, lowpass(freq, 50e3, 0.5))
    assert f0 == pytest.approx(50e3, rel=1e-6)
    assert q == pytest.approx(0.5, rel=1e-6)


def test_fit_ignores_a_small_delay():
    freq = np.logspace(3, 6, 151)
    _, f0, q = measure.fit_second_order(freq, lowpass(freq, 100e3, 0.7071, delay=50e-9))
    assert f0 == pytest.approx(100e3, rel=1e-6)
    assert q == pytest.approx(0.7071, rel=1e-6)


def test_fit_rejects_a_first_order_response():
    freq = np.logspace(2, 6, 201)
    with pytest.raises(MeasureError):
        measure.fit_second_order(freq, 1 / (1 + 1j * freq / 1e4))


def test_fit_needs_points_below_the_limit():
    freq = np.logspace(3, 6, 6)
    with pytest.raises(MeasureError):
        measure.fit_second_order(freq, lowpass(freq, 100e3, 0.7071))


@pytest.mark.parametrize(
    "freq, response",
    [
        (np.array([1.0, 2.0, np.nan]), np.array([1.0, 0.5, 0.1])),
        (np.array([1.0, 2.0, 3.0]), np.array([1.0, 0.5])),
    ],
)
def test_fit_rejects_garbled_data(freq, response):
    with pytest.raises(MeasureError):
        measure.fit_second_order(freq, response)


# settling time


def test_settling_of_exponential_rise():
    time = np.linspace(0, 50e-6, 50001)
    start, tau = 10e-6, 2e-6
    value = np.where(time < start, 0.0, 0.05 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * np.log(100)
    assert measure.settling_time(time, value, start, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settling_of_falling_edge_is_the_same():
    time = np.linspace(0, 50e-6, 50001)
    start, tau = 10e-6, 2e-6
    value = np.where(time < start, 1.0, 0.5 + 0.5 * np.exp(-(time - start) / tau))
    expected = tau * np.log(1 / 0.01)
    assert measure.settling_time(time, value, start, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_the_event_not_from_zero():
    time = np.linspace(0, 50e-6, 50001)
    value = np.where(time < 20e-6, 0.0, 1.0)
    assert measure.settling_time(time, value, 20e-6, 0.01) < 2e-9
    assert measure.settling_time(time, value, 5e-6, 0.01) == pytest.approx(15e-6, abs=2e-9)


def test_settling_sees_a_late_ring():
    time = np.linspace(0, 40e-6, 40001)
    value = np.ones_like(time)
    value[(time > 30e-6) & (time < 31e-6)] = 1.05
    assert measure.settling_time(time, value, 0.0, 0.02) == pytest.approx(31e-6, abs=2e-9)


def test_settling_fails_when_still_moving_at_the_end():
    time = np.linspace(0, 10e-6, 101)
    value = time.copy()
    value[-1] = 5.0
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 0.0, 0.01, final=1.0)


def test_settling_rejects_an_event_outside_the_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.ones_like(time), 20e-6, 0.01)


# settling onto a sine


def disturbed_sine(start=100e-6, tau=8e-6, kick=0.02, offset=0.003, end=500e-6):
    """A 10 kHz sine of 50 mV on an offset, with a decaying step added at start."""
    time = np.linspace(0, end, 50001)
    steady = offset + 0.05 * np.sin(2 * np.pi * 10e3 * time + 0.3)
    since = np.maximum(time - start, 0)
    return time, steady + np.where(time >= start, kick * np.exp(-since / tau), 0.0)


@pytest.mark.parametrize("tau", [4e-6, 8e-6])
def test_sine_settling_of_a_decaying_kick(tau):
    time, value = disturbed_sine(tau=tau)
    settle = measure.sine_settling_time(time, value, 100e-6, 10e3, 0.01, 300e-6, 500e-6)
    assert settle == pytest.approx(tau * np.log(0.02 / 0.0005), rel=5e-3)


def test_sine_settling_scales_the_band_with_the_tolerance():
    time, value = disturbed_sine()
    settle = measure.sine_settling_time(time, value, 100e-6, 10e3, 0.02, 300e-6, 500e-6)
    assert settle == pytest.approx(8e-6 * np.log(0.02 / 0.001), rel=5e-3)


def test_sine_settling_of_a_clean_sine_is_zero():
    time, value = disturbed_sine(kick=0.0)
    assert measure.sine_settling_time(time, value, 100e-6, 10e3, 0.01, 300e-6, 500e-6) == 0.0


def test_sine_settling_fails_when_still_moving_in_the_window():
    time, value = disturbed_sine(tau=200e-6)
    with pytest.raises(MeasureError, match="still outside"):
        measure.sine_settling_time(time, value, 100e-6, 10e3, 0.01, 300e-6, 500e-6)


@pytest.mark.parametrize("start, fit_from, fit_to", [(100e-6, 450e-6, 500e-6), (350e-6, 300e-6, 500e-6),
                                                     (100e-6, 300e-6, 600e-6)])
def test_sine_settling_rejects_a_bad_window(start, fit_from, fit_to):
    time, value = disturbed_sine()
    with pytest.raises(MeasureError):
        measure.sine_settling_time(time, value, start, 10e3, 0.01, fit_from, fit_to)


# distortion


def test_thd_of_known_harmonics():
    period = 1e-4
    time = np.sort(np.concatenate([np.linspace(0, 10 * period, 7001), [3.3e-4, 7.77e-4]]))
    phase = 2 * np.pi * time / period
    value = 0.05 * np.sin(phase) + 5e-4 * np.sin(2 * phase + 0.3) + 2.5e-4 * np.sin(3 * phase)
    samples = measure.resample(time, value, period, 8, samples_per_cycle=128)
    expected = 20 * np.log10(np.hypot(5e-4, 2.5e-4) / 0.05)
    assert measure.harmonic_distortion_db(samples, 8) == pytest.approx(expected, abs=0.05)


def test_thd_of_a_pure_tone_is_far_down():
    samples = np.sin(2 * np.pi * np.arange(1024) * 4 / 1024)
    assert measure.harmonic_distortion_db(samples, 4) < -200


def test_thd_needs_enough_samples():
    with pytest.raises(MeasureError):
        measure.harmonic_distortion_db(np.sin(np.arange(40)), 4)


def test_resample_needs_the_whole_record():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError):
        measure.resample(time, np.sin(time), 1e-4, 20)


# loop gain and phase margin


def loop_probes(freq, forward, source_impedance, load_impedance):
    """Readings of the two injections for a loop whose driving side is a Thevenin source."""
    voltage_ratio = forward + source_impedance / load_impedance
    current_ratio = (forward + 1) * load_impedance / source_impedance
    voltage_b = np.ones_like(freq, dtype=complex)
    return -voltage_ratio * voltage_b, voltage_b, current_ratio / (1 + current_ratio)


def test_return_ratio_recovers_a_loaded_loop():
    freq = np.logspace(0, 8, 161)
    s = 2j * np.pi * freq
    forward = 1000 / (1 + s / (2 * np.pi * 1e3))
    source_impedance = 5e3 / (1 + s * 5e3 * 1e-12)
    load_impedance = 1 / (s * 2e-12) + 1e6
    expected = forward * load_impedance / (source_impedance + load_impedance)
    loop_gain = measure.return_ratio(*loop_probes(freq, forward, source_impedance, load_impedance))
    assert np.allclose(loop_gain, expected, rtol=1e-9)


def two_pole_margin(gain, first_pole, second_pole):
    freq = np.logspace(0, 9, 1801)
    s = 2j * np.pi * freq
    loop_gain = gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))
    crossing = freq[np.argmin(np.abs(np.abs(loop_gain) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / first_pole) + np.arctan(crossing / second_pole))
    return measure.phase_margins(freq, loop_gain), expected


def test_phase_margin_of_two_pole_loop():
    margins, expected = two_pole_margin(1000, 1e3, 1e6)
    assert len(margins) == 1
    assert margins[0] == pytest.approx(expected, abs=0.3)
    assert 45 < margins[0] < 60


def test_phase_margin_of_single_pole_loop_is_90():
    freq = np.logspace(0, 9, 901)
    loop_gain = 1e4 / (1 + 1j * freq / 1e2)
    assert measure.phase_margins(freq, loop_gain)[0] == pytest.approx(90, abs=0.2)


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError):
        measure.phase_margins(freq, -1e3 / (1 + 1j * freq / 1e3))


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(0, 3, 301)
    with pytest.raises(MeasureError):
        measure.phase_margins(freq, 1e3 / (1 + 1j * freq / 1e6))


def test_phase_margin_needs_gain_above_unity():
    freq = np.logspace(0, 3, 301)
    with pytest.raises(MeasureError):
        measure.phase_margins(freq, 0.5 / (1 + 1j * freq / 1e2))


# noise


def test_integrated_white_noise():
    freq = np.logspace(1, 6, 51)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * np.sqrt(100e3 - 100)
    assert measure.integrated_rms(freq, density, 100, 100e3) == pytest.approx(expected, rel=1e-3)


def test_integrated_flicker_noise():
    freq = np.logspace(1, 6, 51)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * np.sqrt(np.log(1000))
    assert measure.integrated_rms(freq, density, 100, 100e3) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_needs_the_band():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq, np.ones_like(freq), 100, 100e3)
