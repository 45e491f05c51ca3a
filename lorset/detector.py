"""Sub-sampling detector characteristic."""

import math

import numpy as np

from lorset.series import series


def charge_per_cycle(t, current, edges):
    """Return the charge delivered between each pair of consecutive edges, in coulombs.

    The current is integrated by the trapezoidal rule with the window ends
    interpolated, so the result does not depend on where the simulator put its
    time points.  Edges must be increasing and lie inside the record.
    """
    t = series(t, "t", 2)
    current = series(current, "current", 2)
    edges = series(edges, "edges", 2)
    if current.size != t.size:
        raise ValueError(f"t has {t.size} samples but current has {current.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be strictly increasing")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"edges {edges[0]:.6e} to {edges[-1]:.6e} s lie outside the record "
                         f"({t[0]:.6e} to {t[-1]:.6e} s)")

    # Integrate once, then add the part of a step up to each edge
    running = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    step = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    at_edge = np.interp(edges, t, current)
    partial = 0.5 * (current[step] + at_edge) * (edges - t[step])
    return np.diff(running[step] + partial)


def zero_and_slope(errors, charges, window=5e-12):
    """Return the zero crossing and the slope of a charge-against-time-error series.

    errors are the time errors of the cycles (seconds) and charges the charge
    that each cycle delivered (coulombs).  The zero crossing is interpolated
    between the two points either side of the first sign change.  The slope,
    in coulombs per second of time error, is a straight-line fit over the
    points within `window` of that crossing.  A series that never changes
    sign, or leaves fewer than three points in the window, raises ValueError.
    """
    errors = series(errors, "errors", 3)
    charges = series(charges, "charges", 3)
    if errors.size != charges.size:
        raise ValueError(f"errors has {errors.size} values but charges has {charges.size}")
    try:
        span = float(window)
    except (TypeError, ValueError):
        span = math.nan
    if not (math.isfinite(span) and span > 0):
        raise ValueError(f"window must be a positive number of seconds, not {window!r}")
    window = span

    # Sort by time error
    order = np.argsort(errors, kind="stable")
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) == 0):
        raise ValueError("two cycles have the same time error")

    # Find the sign change
    signs = np.sign(charges)
    change = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    exact = np.flatnonzero(charges == 0)
    if change.size:
        k = change[0]
        fraction = charges[k] / (charges[k] - charges[k + 1])
        zero = errors[k] + fraction * (errors[k + 1] - errors[k])
    elif exact.size and 0 < exact[0] < errors.size - 1:
        zero = errors[exact[0]]
    else:
        raise ValueError("the charge never changes sign over the series")

    # Fit a line near the crossing
    near = np.abs(errors - zero) <= window
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than 3 points lie within {window:.3e} s of the crossing")
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    return float(zero), float(slope)
