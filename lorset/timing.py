"""Loop timing measurements."""

import math

import numpy as np

from lorset.series import series
from lorset.waveform import crossings


def _edges(values, name, minimum):
    array = series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def _scalar(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite")
    return value


def _count(value, name):
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise ValueError(f"{name} must be a positive whole number, not {value!r}")
    return int(value)


def time_errors(sample_instants, tank_rising):
    """Return the time error of each sampling instant, in seconds.

    The error is the sampling instant minus the nearest rising zero crossing
    of the differential tank voltage, so it is positive when the crossing came
    first and grows when the oscillator runs fast.  The instants must be
    increasing, and each must lie between two crossings no more than 1.5
    median tank periods apart, which rejects instants outside the record or
    beside a single missing crossing.
    """
    samples = _edges(sample_instants, "sample_instants", 1)
    rising = _edges(tank_rising, "tank_rising", 2)
    period = float(np.median(np.diff(rising)))

    # Bracket each instant
    outside = (samples < rising[0]) | (samples > rising[-1])
    if np.any(outside):
        instant = samples[np.flatnonzero(outside)[0]]
        raise ValueError(f"sampling instant {instant:.6e} s lies outside the tank crossings "
                         f"({rising[0]:.6e} to {rising[-1]:.6e} s)")
    after = np.clip(np.searchsorted(rising, samples, side="left"), 1, rising.size - 1)
    later = rising[after]
    earlier = rising[after - 1]
    gap = later - earlier > 1.5 * period
    if np.any(gap):
        instant = samples[np.flatnonzero(gap)[0]]
        raise ValueError(f"no tank crossing within one period of sampling instant {instant:.6e} s")

    # Take the nearer crossing
    nearest = np.where(samples - earlier <= later - samples, earlier, later)
    return samples - nearest


def lock_error(errors, zero_charge, last=5):
    """Return the largest |e - zero_charge| over the last `last` errors, in seconds."""
    last = _count(last, "last")
    errors = series(errors, "errors", last)
    zero_charge = _scalar(zero_charge, "zero_charge")
    return float(np.max(np.abs(errors[-last:] - zero_charge)))


def cycle_counts(div_rising, tank_rising):
    """Return the tank rising crossings in each div period [edge_k, edge_k+1)."""
    div = _edges(div_rising, "div_rising", 2)
    rising = _edges(tank_rising, "tank_rising", 1)
    positions = np.searchsorted(rising, div, side="left")
    return np.diff(positions).astype(int)


def count_errors(counts, ratio=30, last=10):
    """Return how many of the last `last` counts differ from ratio."""
    last = _count(last, "last")
    ratio = _count(ratio, "ratio")
    counts = series(counts, "counts", last)
    return int(np.count_nonzero(counts[-last:] != ratio))


def clock_errors(instants, t, vclk, ratio=30, level=0.3):
    """Return how many reference cycles hold a bad converter clock.

    Each reference cycle is framed by two consecutive sampling instants, so a
    clock at the wrong frequency is caught even when div follows it.  A cycle
    is bad unless vclk (clk_p - clk_n) has exactly `ratio` rising 0 V
    crossings in it and every clock period that starts in it, from one rising
    crossing to the next, passes above +level and below -level.  A period
    still open at the end of the record is bad.

    Every frame edge is moved by the same delay, under half a clock period,
    to midway between the clock's rising crossings.  The record must
    therefore start half a clock period before the first instant and run one
    clock period past the last.
    """
    ratio = _count(ratio, "ratio")
    level = _scalar(level, "level")
    if level <= 0:
        raise ValueError(f"level must be positive, not {level}")
    instants = _edges(instants, "instants", 2)
    t = _edges(t, "t", 2)
    v = series(vclk, "vclk", 2)
    if v.size != t.size:
        raise ValueError(f"t has {t.size} samples but vclk has {v.size}")
    rising = crossings(t, v, 0.0, "rising")

    # Move the frames midway between clock crossings.  A crossing that sits on
    # a sampling instant would otherwise fall into either frame with a few ps
    # of lock wander and read as 29 and 31.
    period = float(np.median(np.diff(instants))) / ratio
    following = np.searchsorted(rising, instants, side="left")
    found = following < rising.size
    shift = 0.0
    if np.any(found):
        angle = 2 * math.pi * (rising[following[found]] - instants[found]) / period
        delay = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * period / (2 * math.pi)
        shift = delay % period - period / 2
    frames = instants + shift
    if frames[0] < t[0] or frames[-1] > t[-1]:
        raise ValueError(f"sampling instants {instants[0]:.6e} to {instants[-1]:.6e} s lie outside "
                         f"the clock record ({t[0]:.6e} to {t[-1]:.6e} s)")

    bad = 0
    for start, stop in zip(frames[:-1], frames[1:]):
        # Count clock periods in this cycle
        first, end = np.searchsorted(rising, [start, stop], side="left")
        if end - first != ratio or end == rising.size:
            bad += 1
            continue

        # Check both swings of each period
        for begin, finish in zip(rising[first:end], rising[first + 1:end + 1]):
            lower, upper = np.searchsorted(t, [begin, finish])
            swing = v[lower:upper]
            if swing.size == 0 or swing.max() <= level or swing.min() >= -level:
                bad += 1
                break
    return bad


def average_power(t, current, vdd, t_start, t_stop):
    """Return vdd times the average supply current over [t_start, t_stop], in watts.

    The current is the branch current of the supply source as ngspice gives
    it, negative while the source delivers power, so a delivering source
    gives a positive power.  The average is trapezoidal with the window ends
    interpolated.
    """
    t = _edges(t, "t", 2)
    current = series(current, "current", 2)
    if current.size != t.size:
        raise ValueError(f"t has {t.size} samples but current has {current.size}")
    vdd = _scalar(vdd, "vdd")
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"empty or reversed window {t_start:.6e} to {t_stop:.6e} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is outside the record "
                         f"({t[0]:.6e} to {t[-1]:.6e} s)")

    # Clip the record to the window
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)

    # Integrate the charge
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(-vdd * charge / (t_stop - t_start))
