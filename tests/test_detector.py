"""Detector characteristic tests."""

import math

import numpy as np
import pytest

from lorset.detector import charge_per_cycle, zero_and_slope

PS = 1e-12
FC = 1e-15


def line(zero, slope, errors):
    return slope * (np.asarray(errors) - zero)


def test_known_line_gives_zero_and_slope():
    errors = np.arange(-25, 26) * PS
    slope = -0.23 * FC / PS
    zero, fitted = zero_and_slope(errors, line(3.4 * PS, slope, errors))
    assert zero == pytest.approx(3.4 * PS, abs=0.01 * PS)
    assert fitted == pytest.approx(slope, rel=0.01)


def test_flipped_sign_and_double_slope_are_told_apart():
    errors = np.arange(-10, 11) * PS
    _, negative = zero_and_slope(errors, line(0, -0.23 * FC / PS, errors))
    _, positive = zero_and_slope(errors, line(0, 0.23 * FC / PS, errors))
    _, double = zero_and_slope(errors, line(0, -0.46 * FC / PS, errors))
    assert negative < 0 < positive
    assert double / negative == pytest.approx(2.0, rel=0.01)


def test_zero_between_samples_is_interpolated():
    errors = np.array([-3, -1, 1, 3]) * PS
    zero, _ = zero_and_slope(errors, line(-0.5 * PS, -1.0, errors), window=4 * PS)
    assert zero == pytest.approx(-0.5 * PS, abs=1e-3 * PS)


def test_unsorted_series_gives_the_same_answer():
    errors = np.arange(-8, 9) * PS
    charges = line(2 * PS, -0.2 * FC / PS, errors)
    order = np.random.default_rng(1).permutation(errors.size)
    assert zero_and_slope(errors[order], charges[order]) == pytest.approx(
        zero_and_slope(errors, charges))


def test_sine_characteristic_slope_near_zero():
    errors = np.arange(-25, 26) * PS
    charges = -1.0 * FC * np.sin(2 * math.pi * 6e9 * (errors - 1 * PS))
    zero, slope = zero_and_slope(errors, charges, window=3 * PS)
    assert zero == pytest.approx(1 * PS, abs=0.02 * PS)
    assert slope == pytest.approx(-1.0 * FC * 2 * math.pi * 6e9, rel=0.01)


@pytest.mark.parametrize("errors, charges, message", [
    ([], [], "errors needs at least 3 values, got 0"),
    ([1e-12, 2e-12], [1e-15, -1e-15], "errors needs at least 3 values, got 2"),
    ([0, 1e-12, 2e-12], [1e-15, float("nan"), -1e-15], "charges holds NaN"),
    ([0, float("inf"), 2e-12], [1e-15, 0, -1e-15], "errors holds NaN or infinity"),
    ([0, 1e-12, 2e-12, 3e-12], [1e-15, 0, -1e-15], "errors has 4 values but charges has 3"),
    ([0, 1e-12, 2e-12], ["a", "b", "c"], "charges must be a sequence of numbers"),
    ([0, 1e-12, 2e-12], [1e-15, 2e-15, 3e-15], "the charge never changes sign"),
    ([0, 1e-12, 2e-12], [0, 2e-15, 3e-15], "the charge never changes sign"),
    ([0, 0, 1e-12], [1e-15, 0.5e-15, -1e-15], "two cycles have the same time error"),
    ([[0, 1e-12, 2e-12]], [[1e-15, 0, -1e-15]], "errors must be one-dimensional"),
])
def test_missing_or_garbled_series_raises(errors, charges, message):
    with pytest.raises(ValueError, match=message):
        zero_and_slope(errors, charges)


@pytest.mark.parametrize("window", [0.0, -1e-12, math.nan, "wide"])
def test_bad_window_raises(window):
    errors = np.arange(-5, 6) * PS
    with pytest.raises(ValueError, match="window must be a positive number of seconds"):
        zero_and_slope(errors, line(0, -1.0, errors), window=window)


def test_too_few_points_near_crossing_raises():
    errors = np.array([-20, -10, 10, 20]) * PS
    with pytest.raises(ValueError, match="fewer than 3 points lie within 5.000e-12 s of the crossing"):
        zero_and_slope(errors, line(0, -1.0, errors), window=5 * PS)


def test_charge_per_cycle_of_known_pulses():
    t = np.linspace(0, 20e-9, 20001)
    current = np.where((t % 5e-9) < 2e-9, 1e-6, 0.0)
    charges = charge_per_cycle(t, current, [0, 5e-9, 10e-9, 15e-9])
    assert charges == pytest.approx([2e-15] * 3, rel=1e-3)


def test_charge_per_cycle_of_ramp_on_uneven_grid():
    t = np.array([0.0, 0.3, 1.0, 1.1, 2.6, 3.0])
    charges = charge_per_cycle(t, 2 * t, [0.5, 2.25, 3.0])
    assert charges == pytest.approx([2.25 ** 2 - 0.5 ** 2, 3.0 ** 2 - 2.25 ** 2], rel=1e-12)


def test_charge_per_cycle_window_ends_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([1.0, 1.0, 1.0, 1.0])
    assert charge_per_cycle(t, current, [0.5, 2.25]) == pytest.approx([1.75])


@pytest.mark.parametrize("t, current, edges, message", [
    ([0, 1, 2], [1, 1], [0, 1], "t has 3 samples but current has 2"),
    ([0, 1, 2], [1, 1, 1], [0, 3], r"edges 0.000000e\+00 to 3.000000e\+00 s lie outside the record"),
    ([0, 1, 2], [1, 1, 1], [-1, 1], "lie outside the record"),
    ([0, 1, 2], [1, 1, 1], [1, 0.5], "edges must be strictly increasing"),
    ([0, 2, 1], [1, 1, 1], [0, 1], "t must be strictly increasing"),
    ([0, 1, 2], [1, float("inf"), 1], [0, 1], "current holds NaN or infinity"),
    ([0, 1, 2], [1, 1, 1], [1], "edges needs at least 2 values, got 1"),
    ([0], [1], [0, 1], "t needs at least 2 values, got 1"),
    ([0, 1, 2], [[1, 1, 1]], [0, 1], "current must be one-dimensional"),
])
def test_charge_per_cycle_rejects_bad_input(t, current, edges, message):
    with pytest.raises(ValueError, match=message):
        charge_per_cycle(t, current, edges)
