"""Plot tests."""

import numpy as np
import pytest
from matplotlib.image import imread

from lorset.plots import lock_transient, tuning_curves


def tuning_rows():
    return [(band, vtune, 6.35e9 - 23e6 * band + 100e6 * (vtune - 0.6))
            for band in (0, 8, 16, 31) for vtune in (0.9, 0.3, 0.6)]


def test_tuning_curves_png(tmp_path):
    path = tuning_curves(tuning_rows(), tmp_path / "plots" / "tuning.png")
    assert imread(path).shape[:2] == (400, 640)


def test_lock_transient_png(tmp_path):
    errors = 20e-12 * np.exp(-np.arange(40) / 6.0) + 1.5e-12
    path = lock_transient(errors, 1.5e-12, tmp_path / "lock.png", "Lock from +20 ps at tt")
    assert imread(path).shape[:2] == (400, 640)


@pytest.mark.parametrize("rows, message", [
    ([], "no tuning rows to plot"),
    ([(0, 0.6)], r"each tuning row must be \(band, vtune, frequency_hz\)"),
    ([(0, 0.6, 6e9, 1)], r"each tuning row must be \(band, vtune, frequency_hz\)"),
    ([(0, 0.6, "fast")], "tuning rows must hold numbers"),
    ([(0, 0.6, float("nan"))], "tuning rows hold NaN or infinity"),
    ([(0, float("inf"), 6e9)], "tuning rows hold NaN or infinity"),
    ([(0.5, 0.6, 6e9)], "band codes must be whole numbers"),
])
def test_tuning_curves_bad_rows(tmp_path, rows, message):
    with pytest.raises(ValueError, match=message):
        tuning_curves(rows, tmp_path / "tuning.png")
    assert not (tmp_path / "tuning.png").exists()


def test_tuning_curves_row_that_is_not_a_sequence(tmp_path):
    with pytest.raises(TypeError, match="not iterable"):
        tuning_curves([(0, 0.6, 6e9), 7], tmp_path / "tuning.png")


@pytest.mark.parametrize("errors, zero_charge, message", [
    ([], 0.0, "need a one-dimensional, non-empty list of time errors"),
    ([[1e-12, 2e-12]], 0.0, "need a one-dimensional, non-empty list of time errors"),
    ([1e-12, float("nan")], 0.0, "time errors hold NaN or infinity"),
    ([1e-12], float("inf"), "zero_charge_s must be finite"),
    (["late"], 0.0, "could not convert string to float"),
])
def test_lock_transient_bad_input(tmp_path, errors, zero_charge, message):
    with pytest.raises(ValueError, match=message):
        lock_transient(errors, zero_charge, tmp_path / "lock.png", "bad")
    assert not (tmp_path / "lock.png").exists()
