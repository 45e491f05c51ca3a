import math

import numpy as np
import pytest

from lorset.spur import modulation_spur_dbc

F0 = 6.0e9
FM = 200e6


def modulated(peak_s, drift=0.0, count=120, phase=0.3):
    n = np.arange(count)
    t = n / F0
    return t + peak_s * np.sin(2 * math.pi * FM * t + phase) + drift * t ** 2


def expected(peak_s):
    return 20 * math.log10(2 * math.pi * F0 * peak_s / 2)


def test_known_modulation():
    rising = modulated(0.2e-12)
    level = modulation_spur_dbc(rising, (0, 1), FM)
    assert level == pytest.approx(expected(0.2e-12), abs=0.1)
    assert level == pytest.approx(-48.5, abs=0.2)


def test_factor_of_two_shows():
    small = modulation_spur_dbc(modulated(0.1e-12), (0, 1), FM)
    large = modulation_spur_dbc(modulated(0.2e-12), (0, 1), FM)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_drift_is_not_a_spur():
    level = modulation_spur_dbc(modulated(0.2e-12, drift=2e3), (0, 1), FM)
    assert level == pytest.approx(expected(0.2e-12), abs=0.2)


def test_window_selects_crossings():
    rising = modulated(0.2e-12, count=300)
    level = modulation_spur_dbc(rising, (10e-9, 40e-9), FM)
    assert level == pytest.approx(expected(0.2e-12), abs=0.1)


@pytest.mark.parametrize("rising, window, message", [
    ([], (0, 1), "crossings"),
    ([0.0, 1e-10, float("nan")] * 4, (0, 1), "finite"),
    (np.arange(20) / F0, (1, 0), "reversed"),
    (np.arange(20) / F0, (0, 1), "less than one period"),
    (np.arange(120)[::-1] / F0, (0, 1), "increasing"),
])
def test_bad_input_fails(rising, window, message):
    with pytest.raises(ValueError, match=message):
        modulation_spur_dbc(rising, window, FM)
