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
