"""Reference spur from periodic phase modulation."""

import math

import numpy as np

from lorset.series import series


def modulation_spur_dbc(rising, window, modulation_hz):
    """Return the level of one sideband of the phase modulation at modulation_hz, in dBc.

    rising are the rising zero crossings of the oscillator, in seconds. Over
    the crossings inside window (start, stop), the crossing times are fitted
    by a quadratic in the period count plus a sine and cosine at
    modulation_hz, so a slow drift of frequency does not count. The fitted
    time deviation a (peak, seconds) gives the peak phase deviation
    beta = 2 pi f0 a, and each sideband lies at beta / 2 for small beta.
    """
    rising = series(rising, "rising", 2)
    if np.any(np.diff(rising) <= 0):
        raise ValueError("rising must be strictly increasing")
    try:
        start, stop = (float(edge) for edge in window)
    except (TypeError, ValueError):
        raise ValueError(f"window {window!r} is not a pair of times (start, stop)") from None
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise ValueError(f"window {window} must hold finite times")
    if not stop > start:
        raise ValueError(f"window {window} is empty or reversed")
    try:
        parsed = float(modulation_hz)
    except (TypeError, ValueError):
        parsed = math.nan
    if not (math.isfinite(parsed) and parsed > 0):
        raise ValueError(f"modulation_hz must be a positive frequency, not {modulation_hz!r}")
    modulation_hz = parsed
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 8:
        raise ValueError(f"only {inside.size} crossings in the window; at least 8 are needed")
    if (inside[-1] - inside[0]) * modulation_hz < 1:
        raise ValueError("the window holds less than one period of the modulation")

    # Fit drift and modulation together
    count = np.arange(inside.size, dtype=float)
    centred = (count - count.mean()) / max(count.max(), 1)
    angle = 2 * math.pi * modulation_hz * inside
    basis = np.column_stack([np.ones_like(count), centred, centred ** 2, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, inside, rcond=None)
    deviation = math.hypot(solution[3], solution[4])
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    beta = 2 * math.pi * frequency * deviation
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)
