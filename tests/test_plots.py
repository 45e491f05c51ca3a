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
    ([], "no tuning rows"),
    ([(0, 0.6)], "band, vtune, frequency_hz"),
    ([(0, 0.6, "fast")], "numbers"),
    ([(0, 0.6, float("nan"))], "NaN"),
    ([(0.5, 0.6, 6e9)], "whole numbers"),
])
def test_tuning_curves_bad_rows(tmp_path, rows, message):
    with pytest.raises(ValueError, match=message):
        tuning_curves(rows, tmp_path / "tuning.png")


@pytest.mark.parametrize("errors, zero_charge, message", [
    ([], 0.0, "non-empty"),
    ([1e-12, float("nan")], 0.0, "NaN"),
    ([1e-12], float("inf"), "zero_charge_s"),
])
def test_lock_transient_bad_input(tmp_path, errors, zero_charge, message):
    with pytest.raises(ValueError, match=message):
        lock_transient(errors, zero_charge, tmp_path / "lock.png", "bad")
