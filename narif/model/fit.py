"""Model parameter fits"""

import re

import numpy as np
from scipy.optimize import curve_fit

from narif.measure import MeasureError


def tanh_current(voltage, gm, vlim):
    return gm * vlim * np.tanh(voltage / vlim)


def tanh_fit(voltage, current, span):
    """Gm and Vlim of i = Gm Vlim tanh(v / Vlim), fitted where |v| <= span.

    Returns gm, vlim and the largest residual as a share of the largest current.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise MeasureError("tanh_fit: need two 1-D series of equal length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasureError("tanh_fit: data holds NaN or infinity")
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    voltage, current = voltage[inside], current[inside]
    if voltage.size < 7 or voltage.min() > -0.9 * span or voltage.max() < 0.9 * span:
        raise MeasureError(f"tanh_fit: the sweep does not cover +-{span * 1e3:.0f} mV")

    # start from the slope through zero and the largest current
    slope = np.polyfit(voltage, current, 1)[0]
    if slope <= 0:
        raise MeasureError("tanh_fit: the current falls with the input, so a sign is swapped")
    start = (slope, max(np.max(np.abs(current)) / slope, span / 4))

    try:
        (gm, vlim), _ = curve_fit(tanh_current, voltage, current, p0=start, maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"tanh_fit: no fit ({error})") from error
    if gm <= 0 or vlim <= 0:
        raise MeasureError(f"tanh_fit: unphysical fit, Gm {gm:.3g} S, Vlim {vlim:.3g} V")
    residual = np.max(np.abs(current - tanh_current(voltage, gm, vlim))) / np.max(np.abs(current))
    return float(gm), float(vlim), float(residual)


def admittance_at(freq, admittance, at):
    """Conductance and capacitance of a complex admittance at one frequency of the sweep."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 2:
        raise MeasureError("admittance_at: need two 1-D series of equal length")
    if not (freq[0] <= at <= freq[-1]):
        raise MeasureError(f"admittance_at: {at:g} Hz lies outside the sweep")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("admittance_at: the sweep is not increasing")

    # interpolate on a log frequency axis
    position = np.log10(at)
    real = np.interp(position, np.log10(freq), admittance.real)
    imaginary = np.interp(position, np.log10(freq), admittance.imag)
    capacitance = imaginary / (2 * np.pi * at)
    if capacitance < 0:
        raise MeasureError("admittance_at: the admittance is inductive, so a sign is swapped")
    return float(real), float(capacitance)


def resistance(conductance):
    if not conductance > 0:
        raise MeasureError(f"resistance: conductance {conductance:.3g} S is not positive")
    return 1.0 / conductance


def error_pct(model, transistor):
    """How far the model's figure lies from the transistors', in percent of the latter."""
    if not (np.isfinite(model) and np.isfinite(transistor) and transistor > 0):
        raise MeasureError(f"error_pct: no comparison of {model:.6g} with {transistor:.6g}")
    return float(abs(model - transistor) / transistor * 100)


NETLIST_LINE = re.compile(r"^[Xx]\S*\s")


def subckt_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined, comments dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    raise MeasureError(f"subckt_lines: no complete subcircuit {name}")


def subckt_ports(text, name):
    """Port names of one subcircuit, its continuation lines joined."""
    ports, inside = None, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and line.startswith("+"):
            ports += line[1:].split()
        elif inside:
            break
    if ports is None:
        raise MeasureError(f"subckt_ports: no subcircuit {name}")
    return [port for port in ports if "=" not in port]


def instances(text, name, models):
    """(instance, nodes, model, parameters) of the subcircuit's instances of the given models."""
    found = []
    for line in subckt_lines(text, name):
        if not NETLIST_LINE.match(line):
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1]
        if model.lower() in models:
            parameters = " ".join(word for word in words[1:] if "=" in word)
            found.append((words[0], positional[:-1], model, parameters))
    return found
