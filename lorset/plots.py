"""Loop bench plots."""

import math
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.cm import ScalarMappable
from matplotlib.colors import Normalize
from matplotlib.figure import Figure

BAND_EDGES_HZ = (5.85e9, 6.15e9)
SETTLE_WINDOW_S = 5e-12


def _figure():
    figure = Figure(figsize=(6.4, 4.0), dpi=100)
    FigureCanvasAgg(figure)
    return figure


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, format="png")
    return path


def tuning_curves(rows, path, title="Oscillator tuning by band"):
    """Plot frequency against vtune for each band from (band, vtune, frequency_hz) rows."""
    rows = [tuple(row) for row in rows]
    if not rows:
        raise ValueError("no tuning rows to plot")
    if any(len(row) != 3 for row in rows):
        raise ValueError("each tuning row must be (band, vtune, frequency_hz)")
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("tuning rows must hold numbers") from None
    if not np.all(np.isfinite(table)):
        raise ValueError("tuning rows hold NaN or infinity")
    if np.any(table[:, 0] != np.round(table[:, 0])):
        raise ValueError("band codes must be whole numbers")

    # Draw one line per band, coloured by code
    figure = _figure()
    axes = figure.add_subplot()
    bands = np.unique(table[:, 0]).astype(int)
    scale = Normalize(vmin=bands.min(), vmax=max(bands.max(), bands.min() + 1))
    palette = colormaps["viridis"]
    for band in bands:
        points = table[table[:, 0] == band]
        points = points[np.argsort(points[:, 1])]
        axes.plot(points[:, 1], points[:, 2] / 1e9, marker=".", color=palette(scale(band)))

    # Mark the band edges
    for edge in BAND_EDGES_HZ:
        axes.axhline(edge / 1e9, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.colorbar(ScalarMappable(norm=scale, cmap=palette), ax=axes, label="band")
    figure.tight_layout()
    return _save(figure, path)


def lock_transient(errors_s, zero_charge_s, path, title):
    """Plot the time error in ps for each reference cycle against the zero-charge phase."""
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("need a one-dimensional, non-empty list of time errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("time errors hold NaN or infinity")
    zero_charge = float(zero_charge_s)
    if not math.isfinite(zero_charge):
        raise ValueError("zero_charge_s must be finite")

    # Draw the error per reference cycle
    figure = _figure()
    axes = figure.add_subplot()
    cycles = np.arange(errors.size)
    axes.plot(cycles, errors / 1e-12, marker=".", label="time error")

    # Mark the zero-charge phase and the settling window
    axes.axhline(zero_charge / 1e-12, color="black", linewidth=0.8, label="zero charge")
    for side in (-1, 1):
        axes.axhline((zero_charge + side * SETTLE_WINDOW_S) / 1e-12, color="grey",
                     linestyle="--", linewidth=0.8, label="±5 ps" if side > 0 else None)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("time error (ps)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    return _save(figure, path)
