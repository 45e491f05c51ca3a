"""Loop timing measurement tests."""

import math

import numpy as np
import pytest

from lorset.timing import (average_power, clock_errors, count_errors, cycle_counts, lock_error,
                           time_errors)
from lorset.waveform import crossings

F0 = 6.0e9
T0 = 1 / F0
TREF = 5e-9
PS = 1e-12


def time_grid(stop, seed=1):
    """Uneven simulator-like steps of 2 to 3.3 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2.0 * PS, 3.3 * PS, int(stop / (2.0 * PS)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def error_law(t):
    """Time error that is +20 ps at the first sampling instant, swings negative and decays."""
    elapsed = t - TREF
    return 20 * PS * np.exp(-elapsed / 25e-9) * np.cos(2 * math.pi * elapsed / 40e-9)


def true_errors(instants):
    """Solve e = g(s - e), the error at each instant of a tank whose crossings obey t + g(t) = m T0."""
    errors = np.zeros_like(instants)
    for _ in range(20):
        errors = error_law(instants - errors)
    return errors


def sample_falling_edges(t, instants, edge=25 * PS):
    """Falling edges of a 0 to 1.2 V sample clock centred on each instant."""
    corners_t, corners_v = [0.0], [1.2]
    for instant in instants:
        corners_t += [instant - edge / 2, instant + edge / 2, instant + 2e-9, instant + 2e-9 + edge]
        corners_v += [1.2, 0.0, 0.0, 1.2]
    return np.interp(t, corners_t, corners_v)


# Time error

def test_time_errors_phase_modulated_tank():
    t = time_grid(85e-9)
    phase = 2 * math.pi * F0 * (t + error_law(t))
    tank_p = 1.2 + 0.375 * np.sin(phase)
    tank_n = 1.2 - 0.375 * np.sin(phase)
    instants = TREF * np.arange(1, 17)

    # Find the edges as the loop bench does
    sample = sample_falling_edges(t, instants)
    sampling = crossings(t, sample, 0.6, "falling")
    tank_rising = crossings(t, tank_p - tank_n, 0.0, "rising")
    assert np.allclose(sampling, instants, rtol=0, atol=1e-18)

    errors = time_errors(sampling, tank_rising)
    expected = true_errors(instants)
    assert expected[0] == pytest.approx(20 * PS, rel=1e-3)
    assert expected.min() < -5 * PS and abs(expected[-1]) < 1 * PS
    assert np.max(np.abs(errors - expected)) < 0.01 * PS


def test_time_errors_grow_when_fast():
    t = time_grid(60e-9, seed=2)
    fast = np.sin(2 * math.pi * 1.001 * F0 * t)
    errors = time_errors(TREF * np.arange(1, 11), crossings(t, fast))

    # Expect a 0.1% fast tank to gain 30 (1/f0 - 1/f) = 4.995 ps every reference period
    gain = TREF * (1 - 1 / 1.001)
    assert np.all(np.diff(errors) > 0)
    assert np.allclose(errors, gain * np.arange(1, 11), rtol=0, atol=0.01 * PS)


def test_time_errors_pick_nearest_crossing():
    rising = T0 * np.arange(0, 40)
    instants = np.array([10 * T0 + 0.4 * T0, 20 * T0 - 0.4 * T0, 30 * T0])
    assert np.allclose(time_errors(instants, rising), [0.4 * T0, -0.4 * T0, 0.0])


def test_time_errors_outside_record():
    rising = T0 * np.arange(0, 40)
    with pytest.raises(ValueError, match="lies outside the tank crossings"):
        time_errors([41 * T0], rising)
    with pytest.raises(ValueError, match="lies outside the tank crossings"):
        time_errors([-0.2 * T0], rising)


@pytest.mark.parametrize("missing", [[20], [20, 21]])
def test_time_errors_gap_in_tank(missing):
    rising = np.delete(T0 * np.arange(0, 40), missing)
    assert time_errors([10.2 * T0], rising) == pytest.approx([0.2 * T0])
    with pytest.raises(ValueError, match="no tank crossing within one period"):
        time_errors([10 * T0, 20.2 * T0], rising)
    with pytest.raises(ValueError, match="no tank crossing within one period"):
        time_errors([10 * T0, 19.8 * T0], rising)


def test_time_errors_long_period_is_not_a_gap():
    rising = T0 * np.concatenate((np.arange(0, 20), np.arange(20, 40) + 0.4))
    assert time_errors([19.6 * T0, 20.3 * T0], rising) == pytest.approx([0.6 * T0, -0.1 * T0])


@pytest.mark.parametrize("instants, rising, message", [
    ([], T0 * np.arange(5), "sample_instants needs at least 1 values, got 0"),
    ([T0], [T0], "tank_rising needs at least 2 values, got 1"),
    ([T0], [0.0, 2 * T0, T0], "tank_rising must be strictly increasing"),
    ([2 * T0, T0], T0 * np.arange(5), "sample_instants must be strictly increasing"),
    ([float("nan")], T0 * np.arange(5), "sample_instants holds NaN"),
    ([T0], [0.0, float("nan"), 2 * T0], "tank_rising holds NaN"),
    ([[T0, 2 * T0]], T0 * np.arange(5), "sample_instants must be one-dimensional"),
    (["late"], T0 * np.arange(5), "sample_instants must be a sequence of numbers"),
])
def test_time_errors_bad_input(instants, rising, message):
    with pytest.raises(ValueError, match=message):
        time_errors(instants, rising)


# Lock error

@pytest.mark.parametrize("window", [
    [9.0, 2.5, 1.0, 3.0, 2.0],
    [2.0, 3.0, 1.0, 2.5, 9.0],
])
def test_lock_error_worst_first_and_last(window):
    errors = np.array([50.0, -40.0] + window) * PS
    assert lock_error(errors, 2 * PS) == pytest.approx(7 * PS, rel=1e-12)


@pytest.mark.parametrize("window", [
    [-6.0, 2.5, 1.0, 3.0, 5.0],
    [5.0, 2.5, 1.0, 3.0, -6.0],
])
def test_lock_error_negative_worst(window):
    assert lock_error(np.array(window) * PS, 2 * PS) == pytest.approx(8 * PS, rel=1e-12)


def test_lock_error_window_length():
    errors = np.array([9.0, 1.0, 1.0, 1.0]) * PS
    assert lock_error(errors, 0.0, last=3) == pytest.approx(1 * PS)
    assert lock_error(errors, 0.0, last=4) == pytest.approx(9 * PS)
    with pytest.raises(ValueError, match="errors needs at least 5 values, got 4"):
        lock_error(errors, 0.0)


@pytest.mark.parametrize("errors, zero_charge, last, message", [
    ([], 0.0, 5, "errors needs at least 5 values, got 0"),
    ([1e-12] * 4 + [float("nan")], 0.0, 5, "errors holds NaN"),
    ([[1e-12] * 5], 0.0, 5, "errors must be one-dimensional"),
    ([1e-12] * 5, float("nan"), 5, "zero_charge must be finite"),
    ([1e-12] * 5, 0.0, 0, "last must be a positive whole number"),
    ([1e-12] * 5, 0.0, 2.5, "last must be a positive whole number"),
])
def test_lock_error_bad_input(errors, zero_charge, last, message):
    with pytest.raises(ValueError, match=message):
        lock_error(errors, zero_charge, last=last)


# Cycle counts

def div_edges(periods, lead=0.25):
    """Div edges a quarter tank period ahead of a crossing, spanning the given tank counts."""
    positions = np.concatenate(([3], 3 + np.cumsum(periods)))
    return (positions - lead) * T0


@pytest.mark.parametrize("periods", [
    [30, 30, 29, 31, 30, 30, 30, 30, 30, 30, 30, 30],
    [30, 30, 31, 30, 30, 30, 30, 29, 30, 30, 30, 30],
])
def test_cycle_counts_short_and_long(periods):
    tank_rising = T0 * np.arange(0, 400)
    counts = cycle_counts(div_edges(periods), tank_rising)
    assert counts.dtype.kind == "i"
    assert np.array_equal(counts, periods)
    assert count_errors(counts) == 2
    assert count_errors(counts, last=4) == 0


def test_cycle_counts_edge_on_crossing():
    tank_rising = T0 * np.arange(0, 100)
    assert np.array_equal(cycle_counts(div_edges([30, 30], lead=0.0), tank_rising), [30, 30])

    # A crossing on a div edge opens the period that the edge starts
    div = np.array([3.0, 33.25, 63.0]) * T0
    assert np.array_equal(cycle_counts(div, tank_rising), [31, 29])


def test_cycle_counts_open_last_period():
    # Crossings after the last div edge make no count of their own
    div = div_edges([30, 30, 30])
    assert np.array_equal(cycle_counts(div, T0 * np.arange(0, 400)), [30, 30, 30])

    # A tank that stops inside the last div period leaves it short
    assert np.array_equal(cycle_counts(div, T0 * np.arange(0, 80)), [30, 30, 17])


def test_count_errors_ratio():
    counts = [30] * 12
    assert count_errors(counts) == 0
    assert count_errors(counts, ratio=15) == 10
    assert count_errors([29] + [30] * 10) == 0
    assert count_errors([30] * 10 + [31]) == 1


@pytest.mark.parametrize("counts, options, message", [
    ([30] * 9, {}, "counts needs at least 10 values, got 9"),
    ([30] * 9 + [float("nan")], {}, "counts holds NaN"),
    ([[30] * 10], {}, "counts must be one-dimensional"),
    ([30] * 10, {"ratio": 0}, "ratio must be a positive whole number"),
    ([30] * 10, {"last": -1}, "last must be a positive whole number"),
])
def test_count_errors_bad_input(counts, options, message):
    with pytest.raises(ValueError, match=message):
        count_errors(counts, **options)


@pytest.mark.parametrize("div, rising, message", [
    ([1e-9], T0 * np.arange(10), "div_rising needs at least 2 values, got 1"),
    ([1e-9, 0.5e-9], T0 * np.arange(10), "div_rising must be strictly increasing"),
    ([0.0, 1e-9], [], "tank_rising needs at least 1 values, got 0"),
    ([0.0, 1e-9], [0.0, T0, T0], "tank_rising must be strictly increasing"),
    ([0.0, float("nan")], T0 * np.arange(10), "div_rising holds NaN"),
])
def test_cycle_counts_bad_input(div, rising, message):
    with pytest.raises(ValueError, match=message):
        cycle_counts(div, rising)


# Differential clock

def clock_record(periods=30, positive=None, negative=None, dropped=None, cycles=10, tail=0.5e-9,
                 offset=40 * PS):
    """A 0.6 V peak differential clock and the sampling instants of `cycles` reference cycles.

    The clock makes `periods` periods a reference cycle and its rising
    crossings lie `offset` before each sampling instant.  Clock periods listed
    in `positive` or `negative` peak at only 0.25 V on that side, and those in
    `dropped` stay low, so they lose their rising crossing.
    """
    instants = offset + TREF * np.arange(1, cycles + 2)
    t = time_grid(instants[-1] + tail, seed=3)
    frequency = periods / TREF
    cycle = np.floor(t * frequency).astype(int)
    v = 0.6 * np.sin(2 * math.pi * frequency * t)
    if positive is not None:
        v[np.isin(cycle, positive) & (v > 0)] *= 0.25 / 0.6
    if negative is not None:
        v[np.isin(cycle, negative) & (v < 0)] *= 0.25 / 0.6
    if dropped is not None:
        v[np.isin(cycle, dropped)] = -0.6
    return instants, t, v


def test_clock_errors_clean():
    assert clock_errors(*clock_record()) == 0
    assert clock_errors(*clock_record(offset=-70 * PS)) == 0


@pytest.mark.parametrize("periods", [29, 31, 15, 60])
def test_clock_errors_wrong_frequency(periods):
    # Every cycle is bad, though a div taken from this clock would frame 30 periods
    instants, t, v = clock_record(periods=periods)
    assert clock_errors(instants, t, v) == 10
    assert clock_errors(instants, t, v, ratio=periods) == 0


def test_clock_errors_crossing_on_instant():
    # Lock wander of 1 ps either way must not move a crossing into the next cycle
    instants, t, v = clock_record(offset=0.0)
    wander = np.where(np.arange(instants.size) % 2 == 0, 1.0, -1.0) * PS
    assert clock_errors(instants + wander, t, v) == 0


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_clock_errors_one_sided_swing(side):
    # Clock period 95 lies in reference cycle 3 of 10
    instants, t, v = clock_record(**{side: [95]})
    assert clock_errors(instants, t, v) == 1
    assert clock_errors(instants, t, v, level=0.2) == 0
    assert clock_errors(instants[4:], t, v) == 0


def test_clock_errors_weak_sides_in_either_order():
    for positive, negative in (([100], [250]), ([250], [100])):
        assert clock_errors(*clock_record(positive=positive, negative=negative)) == 2


def test_clock_errors_missing_period():
    instants, t, v = clock_record(dropped=[250])
    assert clock_errors(instants, t, v) == 1
    assert clock_errors(instants, t, v, ratio=29) == 9


def test_clock_errors_both_faults_in_either_order():
    for weak, dropped in (([100], [250]), ([250], [100])):
        instants, t, v = clock_record(positive=weak, negative=weak, dropped=dropped)
        assert clock_errors(instants, t, v) == 2


def test_clock_errors_dead_clock():
    instants, t, v = clock_record()
    assert clock_errors(instants, t, np.full_like(v, -0.6)) == 10
    assert clock_errors(instants, t, np.where(t < 30e-9, v, -0.6)) == 6


def test_clock_errors_open_last_period():
    # The last cycle ends half a clock period before a crossing, which the record must reach
    assert clock_errors(*clock_record(tail=100 * PS)) == 1
    assert clock_errors(*clock_record(tail=150 * PS)) == 0


@pytest.mark.parametrize("edit, message", [
    (lambda i, t, v: (i[:1], t, v), "instants needs at least 2 values, got 1"),
    (lambda i, t, v: ([], t, v), "instants needs at least 2 values, got 0"),
    (lambda i, t, v: (i[::-1], t, v), "instants must be strictly increasing"),
    (lambda i, t, v: (i, t[::-1], v), "t must be strictly increasing"),
    (lambda i, t, v: (i, t, v[:-1]), "t has [0-9]+ samples but vclk has [0-9]+"),
    (lambda i, t, v: (i, t, np.where(t > 20e-9, math.nan, v)), "vclk holds NaN"),
    (lambda i, t, v: (i, t, np.vstack([v, v])), "vclk must be one-dimensional"),
    (lambda i, t, v: (i, t[t < 50e-9], v[t < 50e-9]), "outside the clock record"),
    (lambda i, t, v: (i - 10e-9, t, v), "outside the clock record"),
])
def test_clock_errors_bad_input(edit, message):
    with pytest.raises(ValueError, match=message):
        clock_errors(*edit(*clock_record()))


@pytest.mark.parametrize("options, message", [
    ({"level": -0.3}, "level must be positive"),
    ({"level": math.nan}, "level must be finite"),
    ({"ratio": 0}, "ratio must be a positive whole number"),
    ({"ratio": 29.5}, "ratio must be a positive whole number"),
])
def test_clock_errors_bad_options(options, message):
    with pytest.raises(ValueError, match=message):
        clock_errors(*clock_record(), **options)


# Supply power

def test_average_power_of_known_current():
    t = time_grid(50e-9, seed=4)
    current = -(1e-3 + 0.5e-3 * np.sin(2 * math.pi * t / TREF))

    # Take two whole reference periods, window ends off the time grid
    power = average_power(t, current, 1.2, 10.0003e-9, 20.0003e-9)
    assert power == pytest.approx(1.2e-3, rel=1e-4)


def test_average_power_of_ramp():
    t = np.linspace(0.0, 10e-9, 11)
    current = -1e-3 * t / 10e-9
    assert average_power(t, current, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(0.6e-3, rel=1e-12)
    assert average_power(t, current, 1.2, 0.0, 2.0e-9) == pytest.approx(0.12e-3, rel=1e-12)
    assert average_power(t, -current, 1.2, 0.0, 2.0e-9) == pytest.approx(-0.12e-3, rel=1e-12)


@pytest.mark.parametrize("start, stop, message", [
    (5e-9, 5e-9, "empty or reversed window"),
    (6e-9, 5e-9, "empty or reversed window"),
    (-1e-9, 5e-9, "is outside the record"),
    (5e-9, 11e-9, "is outside the record"),
    (float("nan"), 5e-9, "t_start must be finite"),
    (5e-9, float("inf"), "t_stop must be finite"),
])
def test_average_power_bad_window(start, stop, message):
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError, match=message):
        average_power(t, -1e-3 * np.ones(11), 1.2, start, stop)


@pytest.mark.parametrize("t, current, vdd, message", [
    (np.linspace(0.0, 10e-9, 11), np.where(np.arange(11) == 4, math.nan, -1e-3), 1.2, "current holds NaN"),
    (np.linspace(0.0, 10e-9, 11), -1e-3 * np.ones(5), 1.2, "t has 11 samples but current has 5"),
    ([], [], 1.2, "t needs at least 2 values, got 0"),
    (np.linspace(10e-9, 0.0, 11), -1e-3 * np.ones(11), 1.2, "t must be strictly increasing"),
    (np.linspace(0.0, 10e-9, 11), -1e-3 * np.ones((11, 2)), 1.2, "current must be one-dimensional"),
    (np.linspace(0.0, 10e-9, 11), -1e-3 * np.ones(11), math.nan, "vdd must be finite"),
])
def test_average_power_bad_record(t, current, vdd, message):
    with pytest.raises(ValueError, match=message):
        average_power(t, current, vdd, 1e-9, 9e-9)
