"""Oscillator band arithmetic."""

import math

import numpy as np

BAND_COUNT = 32


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} {value!r} is not finite")
    return number


def pair_bands(rows, low_vtune, high_vtune, count=BAND_COUNT):
    """Sort (band, vtune, frequency) rows into two arrays indexed by band code.

    Returns (low, high): the frequency of each band at low_vtune and at
    high_vtune.  Every band from 0 to count - 1 must appear exactly once at
    each of the two tuning voltages.
    """
    rows = list(rows)
    if not rows:
        raise ValueError("no band rows given")
    low_vtune = _number(low_vtune, "low_vtune")
    high_vtune = _number(high_vtune, "high_vtune")
    if math.isclose(low_vtune, high_vtune, abs_tol=1e-6):
        raise ValueError(f"low_vtune and high_vtune are both {low_vtune} V")

    # File each row under its band and vtune
    low = [None] * count
    high = [None] * count
    for row in rows:
        try:
            band, vtune, frequency = row
        except (TypeError, ValueError):
            raise ValueError(f"row {row!r} is not (band, vtune, frequency)") from None
        code = _number(band, "band")
        if code != int(code) or not 0 <= code < count:
            raise ValueError(f"band {band!r} is not a code from 0 to {count - 1}")
        code = int(code)
        vtune = _number(vtune, f"vtune of band {code}")
        if math.isclose(vtune, low_vtune, abs_tol=1e-6):
            target = low
        elif math.isclose(vtune, high_vtune, abs_tol=1e-6):
            target = high
        else:
            raise ValueError(f"vtune {vtune} of band {code} is neither {low_vtune} nor {high_vtune}")
        if target[code] is not None:
            raise ValueError(f"band {code} at vtune {vtune} is given twice")
        target[code] = frequency

    # Require every band at both ends
    for name, values in (("low", low), ("high", high)):
        missing = [band for band, value in enumerate(values) if value is None]
        if missing:
            raise ValueError(f"bands {missing} have no frequency at the {name} vtune")
    return check_bands(low, high, count)


def check_bands(low, high, count=BAND_COUNT):
    """Return low and high as float arrays after checking them.

    With count None, low sets the number of bands.
    """
    arrays = []
    for name, values in (("low", low), ("high", high)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name} frequencies are not numbers: {error}") from None
        if array.ndim != 1:
            raise ValueError(f"{name} frequencies must be one-dimensional, not of shape {array.shape}")
        if count is None:
            count = array.size
        if count < 2:
            raise ValueError(f"{name} holds {array.size} frequencies; at least 2 bands are needed")
        if array.size != count:
            raise ValueError(f"{name} holds {array.size} frequencies, expected {count}")
        bad = np.flatnonzero(~np.isfinite(array) | (array <= 0))
        if bad.size:
            raise ValueError(f"{name} frequency of bands {bad.tolist()} is not a positive number")
        arrays.append(array)
    return arrays[0], arrays[1]


def overlaps(low, high):
    """Overlap of each pair of adjacent bands, b and b + 1.

    A higher code gives a lower frequency, so band b + 1 lies below band b,
    and the overlap is the top of band b + 1 less the bottom of band b.
    """
    low, high = check_bands(low, high, None)
    top = np.maximum(low, high)
    bottom = np.minimum(low, high)
    return top[1:] - bottom[:-1]


def mean_step(low, high):
    """Mean frequency step from one code to the next, averaged over both vtune ends."""
    low, high = check_bands(low, high, None)
    centre = (low + high) / 2
    return (centre[0] - centre[-1]) / (len(centre) - 1)


def spans(low, high):
    """Tuning span of each band, the frequency at high vtune less that at low vtune."""
    low, high = check_bands(low, high, None)
    return high - low


def summarize(low, high, count=BAND_COUNT):
    """Figures of a band table, in the unit of the frequencies given."""
    low, high = check_bands(low, high, count)
    step = mean_step(low, high)
    gaps = overlaps(low, high)
    widths = spans(low, high)
    return {
        "f_low": float(min(low.min(), high.min())),
        "f_high": float(max(low.max(), high.max())),
        "overlap": float(gaps.min()),
        "overlap_band": int(np.argmin(gaps)),
        "step": float(step),
        "least_span_steps": float(widths.min() / step),
    }
