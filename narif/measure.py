"""Narif measurements"""

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the data given."""


def _checked(name, *arrays):
    out = []
    for array in arrays:
        array = np.asarray(array)
        if array.ndim != 1 or array.size < 2:
            raise MeasureError(f"{name}: need a 1-D series of at least two points")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: data holds NaN or infinity")
        out.append(array)
    if len({array.size for array in out}) != 1:
        raise MeasureError(f"{name}: series of unequal length")
    return out


def _increasing(name, x, strict=True):
    steps = np.diff(x)
    if np.any(steps < 0) or (strict and np.any(steps == 0)) or x[-1] <= x[0]:
        raise MeasureError(f"{name}: the sweep is not increasing")


def corner_frequency(freq, response, drop_db=3.0103):
    """First frequency where |response| falls drop_db below its lowest-frequency value."""
    freq, response = _checked("corner_frequency", freq, response)
    _increasing("corner_frequency", freq)
    magnitude_db = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    if abs(magnitude_db[1] - magnitude_db[0]) > 0.1:
        raise MeasureError("corner_frequency: the sweep starts on a slope, not in the passband")
    level = magnitude_db[0] - drop_db
    below = np.nonzero(magnitude_db < level)[0]
    if below.size == 0:
        raise MeasureError("corner_frequency: the response never falls to its -3 dB level")
    k = below[0]

    # interpolate on a log frequency axis
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = magnitude_db[k - 1], magnitude_db[k]
    return float(10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def fit_second_order(freq, response, span=2.0):
    """Gain, f0 and Q of K / (1 + s/(w0 Q) + (s/w0)^2) fitted to |response| up to span times fc.

    1/|H|^2 is a quadratic in w^2, so the fit is linear in frequency scaled to fc. Each point is weighted by its own level,
    which makes the residual a relative error of the magnitude.
    """
    corner = corner_frequency(freq, response)
    freq, response = _checked("fit_second_order", freq, response)
    band = freq <= span * corner
    if np.count_nonzero(band) < 5:
        raise MeasureError("fit_second_order: fewer than five points below the fitting limit")
    omega2 = (freq[band] / corner) ** 2
    inverse2 = 1 / np.abs(response[band]) ** 2
    design = np.column_stack([np.ones_like(omega2), omega2, omega2**2]) / inverse2[:, None]
    (p0, p1, p2), *_ = np.linalg.lstsq(design, np.ones_like(omega2), rcond=None)
    if p0 <= 0 or p2 <= 0:
        raise MeasureError("fit_second_order: the response is not a second-order low-pass")

    # 1/|H|^2 = a^2 + (b^2 - 2 a c) w^2 + c^2 w^4, with 1/H = a + b s + c s^2
    a, c = np.sqrt(p0), np.sqrt(p2)
    b2 = p1 + 2 * a * c
    if b2 <= 0:
        raise MeasureError("fit_second_order: no damping term, the response peaks without bound")
    omega0 = np.sqrt(a / c)
    quality = a / (omega0 * np.sqrt(b2))
    return float(1 / a), float(omega0 * corner), float(quality)


def _band_exit(time, excess, k):
    """Time where excess (error less band) falls through zero between points k and k + 1."""
    return time[k] + (time[k + 1] - time[k]) * excess[k] / (excess[k] - excess[k + 1])


def settling_time(time, value, start, tolerance, final=None):
    """Time after start until value stays within tolerance (a fraction) of its final value."""
    time, value = _checked("settling_time", time, value)
    _increasing("settling_time", time, strict=False)
    if not time[0] <= start < time[-1]:
        raise MeasureError("settling_time: the event lies outside the record")
    if final is None:
        final = value[-1]
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("settling_time: the final value is zero, so a relative band is empty")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == time.size - 1:
        raise MeasureError("settling_time: still outside the band at the end of the record")

    return float(_band_exit(time, np.abs(value - final) - band, k) - start)


def resample(time, value, period, cycles, samples_per_cycle=64):
    """Uniform samples of the last whole cycles of a transient record."""
    time, value = _checked("resample", time, value)
    _increasing("resample", time, strict=False)
    span = period * cycles
    if time[-1] - time[0] < span:
        raise MeasureError("resample: the record is shorter than the cycles asked for")
    count = cycles * samples_per_cycle
    grid = time[-1] - span + np.arange(count) * (span / count)
    return np.interp(grid, time, value)


def harmonic_distortion_db(samples, cycles, harmonics=9):
    """THD in dB of uniform samples that hold exactly `cycles` periods of the fundamental."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("harmonic_distortion_db: need finite 1-D samples")
    count = samples.size
    if (harmonics + 1) * cycles >= count // 2:
        raise MeasureError("harmonic_distortion_db: too few samples for the harmonics asked for")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / count
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("harmonic_distortion_db: no fundamental")
    bins = cycles * np.arange(2, harmonics + 2)
    distortion = np.sqrt(np.sum(spectrum[bins] ** 2))
    return float(20 * np.log10(max(distortion, 1e-300) / fundamental))


def return_ratio(voltage_a, voltage_b, probe_current):
    """Loop gain by Middlebrook's double injection.

    The series source runs from a (driving side) to b (driven side), and the
    shunt source pushes 1 A into b, so Tv = -va/vb and Ti = iz/(1 - iz).
    """
    voltage_a = np.asarray(voltage_a, dtype=complex)
    voltage_b = np.asarray(voltage_b, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if not (voltage_a.shape == voltage_b.shape == probe_current.shape):
        raise MeasureError("return_ratio: series of unequal length")
    if np.any(voltage_b == 0) or np.any(probe_current == 1):
        raise MeasureError("return_ratio: a probe reading is degenerate")
    voltage_ratio = -voltage_a / voltage_b
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margins(freq, loop_gain):
    """Phase margin in degrees at every unity crossing of |loop_gain|, in order."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _checked("phase_margins", freq, np.abs(loop_gain))
    _increasing("phase_margins", freq)
    if abs(loop_gain[0]) <= 1:
        raise MeasureError("phase_margins: the loop gain is below unity at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("phase_margins: the loop is not negative feedback at low frequency")
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    log_magnitude = np.log10(np.abs(loop_gain))
    margins = []
    for k in np.nonzero(np.diff(np.sign(log_magnitude)) != 0)[0]:
        share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append(float(180 + np.degrees(crossing_phase)))
    if not margins:
        raise MeasureError("phase_margins: no unity crossing in the sweep")
    return margins


def integrated_rms(freq, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    freq, density = _checked("integrated_rms", freq, density)
    _increasing("integrated_rms", freq)
    if low < freq[0] or high > freq[-1] or low >= high:
        raise MeasureError("integrated_rms: the band lies outside the sweep")

    # integrate the power on a fine log grid
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    power = np.interp(np.log10(grid), np.log10(freq), np.log10(np.maximum(density, 1e-300) ** 2))
    return float(np.sqrt(np.trapezoid(10**power, grid)))


def sine_settling_time(time, value, start, freq, tolerance, fit_from, fit_to):
    """Time after start until value stays within tolerance of the sine fitted over fit_from .. fit_to.

    The band is a fraction of the fitted sine's amplitude. The window ends just before fit_to, so the
    next event may start there.
    """
    time, value = _checked("sine_settling_time", time, value)
    _increasing("sine_settling_time", time, strict=False)
    if not time[0] <= start < fit_from < fit_to <= time[-1]:
        raise MeasureError("sine_settling_time: the event and the fit window must lie in the record, in order")
    cycles = (fit_to - fit_from) * freq
    if cycles < 1 - 1e-9:
        raise MeasureError("sine_settling_time: the fit window holds less than one cycle")

    # fit offset and sine on a uniform grid over the window
    grid = np.linspace(fit_from, fit_to, int(np.ceil(cycles * 64)), endpoint=False)
    phase = 2 * np.pi * freq * grid
    basis = np.column_stack([np.ones_like(grid), np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, np.interp(grid, time, value), rcond=None)
    amplitude = float(np.hypot(coefficients[1], coefficients[2]))
    if amplitude <= 0:
        raise MeasureError("sine_settling_time: no sine in the fit window")
    band = tolerance * amplitude

    # last excursion outside the band between the event and the end of the window
    inside = (time >= start) & (time < fit_to)
    phase = 2 * np.pi * freq * time
    error = np.abs(value - (coefficients[0] + coefficients[1] * np.sin(phase) + coefficients[2] * np.cos(phase)))
    outside = np.nonzero(inside & (error > band))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if time[k + 1] >= fit_to:
        raise MeasureError("sine_settling_time: still outside the band at the end of the fit window")

    return float(_band_exit(time, error - band, k) - start)
