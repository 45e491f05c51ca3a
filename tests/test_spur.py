"""Spur reading tests."""

import math

import numpy as np
import pytest

from lorset.spur import modulation_spur_dbc
from lorset.waveform import crossings

F0 = 6.0e9
FM = 200e6


def modulated(peak_s, drift=0.0, count=120, phase=0.3, frequency=FM):
    n = np.arange(count)
    t = n / F0
    return t + peak_s * np.sin(2 * math.pi * frequency * t + phase) + drift * t ** 2


def deviation_for(level_dbc):
    """Peak time deviation whose sideband lies at level_dbc."""
    return 2 * 10 ** (level_dbc / 20) / (2 * math.pi * F0)


def expected(peak_s):
    return 20 * math.log10(2 * math.pi * F0 * peak_s / 2)


# Known levels

@pytest.mark.parametrize("level", [-40.0, -60.0])
def test_spur_of_known_level_from_a_tank(level):
    # Sample a phase-modulated tank on an uneven grid and read its crossings
    rng = np.random.default_rng(5)
    t = np.cumsum(rng.uniform(2.0e-12, 3.3e-12, 12000))
    tank = 0.7 * np.sin(2 * math.pi * F0 * t + 2 * math.pi * F0 * deviation_for(level)
                        * np.sin(2 * math.pi * FM * t + 1.1))
    rising = crossings(t, tank, 0.0, "rising")
    assert modulation_spur_dbc(rising, (1e-9, 31e-9), FM) == pytest.approx(level, abs=0.05)


def test_known_modulation():
    rising = modulated(0.2e-12)
    level = modulation_spur_dbc(rising, (0, 1), FM)
    assert level == pytest.approx(expected(0.2e-12), abs=0.1)
    assert level == pytest.approx(-48.5, abs=0.2)


def test_factor_of_two_shows():
    small = modulation_spur_dbc(modulated(0.1e-12), (0, 1), FM)
    large = modulation_spur_dbc(modulated(0.2e-12), (0, 1), FM)
    assert large - small == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("phase", [0.3, 0.3 + math.pi, -1.2])
def test_sign_of_deviation_keeps_level(phase):
    level = modulation_spur_dbc(modulated(0.2e-12, phase=phase), (0, 1), FM)
    assert level == pytest.approx(expected(0.2e-12), abs=0.1)


def test_falling_crossings_give_same_level():
    t = np.linspace(0, 20e-9, 40001)
    tank = np.sin(2 * math.pi * F0 * t + 2 * math.pi * F0 * 0.2e-12 * np.sin(2 * math.pi * FM * t))
    rising = modulation_spur_dbc(crossings(t, tank, 0.0, "rising"), (0, 1), FM)
    falling = modulation_spur_dbc(crossings(t, tank, 0.0, "falling"), (0, 1), FM)
    assert rising == pytest.approx(expected(0.2e-12), abs=0.1)
    assert falling == pytest.approx(rising, abs=0.05)


def test_other_modulation_frequency_is_not_read():
    # Take ten FM periods, so a tone at 2 FM leaks little into the fit at FM
    level = modulation_spur_dbc(modulated(0.2e-12, count=301, frequency=2 * FM), (0, 1), FM)
    assert level < expected(0.2e-12) - 40


def test_unmodulated_tank_reads_very_low():
    assert modulation_spur_dbc(modulated(0.0), (0, 1), FM) < -150


def test_drift_is_not_a_spur():
    level = modulation_spur_dbc(modulated(0.2e-12, drift=2e3), (0, 1), FM)
    assert level == pytest.approx(expected(0.2e-12), abs=0.2)


def test_window_selects_crossings():
    rising = modulated(0.2e-12, count=300)
    level = modulation_spur_dbc(rising, (10e-9, 40e-9), FM)
    assert level == pytest.approx(expected(0.2e-12), abs=0.1)

    # Modulation outside the window does not count
    rising[(rising > 20e-9)] += 0.3e-12 * np.sin(2 * math.pi * FM * rising[rising > 20e-9])
    assert modulation_spur_dbc(rising, (0, 19.9e-9), FM) == pytest.approx(expected(0.2e-12), abs=0.1)


# Bad input

@pytest.mark.parametrize("rising, window, frequency, message", [
    ([], (0, 1), FM, "rising needs at least 2 values, got 0"),
    ([0.0, 1e-10, float("nan")] * 4, (0, 1), FM, "rising holds NaN"),
    ([np.arange(20) / F0], (0, 1), FM, "rising must be one-dimensional"),
    (np.arange(120)[::-1] / F0, (0, 1), FM, "rising must be strictly increasing"),
    (np.concatenate((np.arange(100), [98.5, 101])) / F0, (0, 5e-9), FM, "rising must be strictly increasing"),
    (np.arange(20) / F0, (1, 0), FM, "empty or reversed"),
    (np.arange(20) / F0, (0, 0), FM, "empty or reversed"),
    (np.arange(20) / F0, (0, float("nan")), FM, "must hold finite times"),
    (np.arange(20) / F0, (0, 1, 2), FM, "is not a pair of times"),
    (np.arange(20) / F0, 1.0, FM, "is not a pair of times"),
    (np.arange(120) / F0, (0, 1e-9), FM, "only 7 crossings in the window"),
    (np.arange(20) / F0, (0, 1), FM, "less than one period"),
    (np.arange(120) / F0, (0, 1), 0.0, "modulation_hz must be a positive frequency, not 0.0"),
    (np.arange(120) / F0, (0, 1), "fast", "modulation_hz must be a positive frequency, not 'fast'"),
])
def test_bad_input_fails(rising, window, frequency, message):
    with pytest.raises(ValueError, match=message):
        modulation_spur_dbc(rising, window, frequency)
