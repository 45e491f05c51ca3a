"""Load that a block presents to a sinusoidal drive."""

import math

import numpy as np

from lorset.series import series


def phasor(t, values, frequency, start, stop):
    """Complex amplitude of the component of values at frequency over [start, stop].

    The window must hold a whole number of periods. The result is the
    amplitude and phase of a cosine, so A cos(wt + p) gives A exp(jp).
    """
    t = series(t, "t", 2)
    values = series(values, "values", 2)
    if t.size != values.size:
        raise ValueError(f"t has {t.size} samples but values has {values.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    frequency = float(frequency)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be a positive number")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.6e} to {stop:.6e} s lies outside the record "
                         f"({t[0]:.6e} to {t[-1]:.6e} s)")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"the window holds {periods:.4f} periods, not a whole number")

    # Resample finely and project on the complex exponential
    samples = max(64 * int(round(periods)), 4 * np.count_nonzero((t >= start) & (t <= stop)))
    grid = np.linspace(start, stop, samples + 1)
    wave = np.interp(grid, t, values) * np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(wave, grid) / (stop - start)


def admittance(t, voltage, current, frequency, start, stop):
    """Return (conductance, capacitance) of a load from its voltage and the current into it."""
    ratio = phasor(t, current, frequency, start, stop) / phasor(t, voltage, frequency, start, stop)
    return float(ratio.real), float(ratio.imag / (2 * np.pi * frequency))


def pulling_spur_dbc(t, voltage, current, frequency, reference, capacitance, start):
    """Sideband that a load's current sets on an ideal LC tank, in dBc.

    voltage is the differential tank voltage, current the differential
    current drawn by the load, and capacitance the tank's differential
    capacitance. A charge dq taken at tank phase theta moves the phase by
    dq sin(theta) / (C A), so the load turns the phase at a rate whose
    component at the reference frequency, over one reference period from
    start, is the phase modulation that gives the sideband. This treats the
    tank as ideal, with an impulse sensitivity of sin(theta).
    """
    t = series(t, "t", 2)
    current = series(current, "current", 2)
    if current.size != t.size:
        raise ValueError(f"t has {t.size} samples but current has {current.size}")
    reference = float(reference)
    capacitance = float(capacitance)
    if not (math.isfinite(reference) and reference > 0):
        raise ValueError("reference must be a positive number")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ValueError("capacitance must be a positive number")
    stop = start + 1 / reference
    carrier = phasor(t, voltage, frequency, start, stop)
    amplitude = abs(carrier)
    if amplitude == 0:
        raise ValueError("the tank voltage has no component at the carrier frequency")

    # Rate of phase change on the record's own points, so no narrow kick is lost
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    sensitivity = np.imag(carrier * np.exp(2j * np.pi * frequency * grid)) / amplitude
    rate = np.interp(grid, t, current) * sensitivity / (capacitance * amplitude)
    component = 2 * np.trapezoid(rate * np.exp(-2j * np.pi * reference * grid), grid) * reference
    deviation = abs(component) / (2 * np.pi * reference)
    return 20 * math.log10(deviation / 2) if deviation > 0 else -math.inf
