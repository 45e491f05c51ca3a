"""Load measurement."""

import numpy as np
import pytest

from lorset.loads import admittance, phasor

F = 6e9


def wave(t, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * F * t + phase)


def test_parallel_conductance_and_capacitance_are_recovered():
    t = np.linspace(0, 2e-9, 4001)
    v = 1.2 + wave(t, 0.4)
    i = 150e-6 * (v - 1.2) + 40e-15 * np.gradient(v, t) + 3e-6
    g, c = admittance(t, v, i, F, 0.5e-9, 2e-9)
    assert g == pytest.approx(150e-6, rel=0.01)
    assert c == pytest.approx(40e-15, rel=0.01)


def test_current_out_of_the_load_gives_negative_values():
    t = np.linspace(0, 1e-9, 3001)
    v = wave(t, 0.4)
    g, c = admittance(t, v, -(100e-6 * v + 20e-15 * np.gradient(v, t)), F, 0, 1e-9)
    assert g == pytest.approx(-100e-6, rel=0.01)
    assert c == pytest.approx(-20e-15, rel=0.01)


def test_phasor_reads_amplitude_and_phase():
    t = np.linspace(0, 1e-9, 2001)
    value = phasor(t, wave(t, 0.3, 0.5), F, 0, 1e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-3)


def test_partial_period_and_short_record_fail():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="not a whole number"):
        phasor(t, wave(t, 1), F, 0, 0.9e-9)
    with pytest.raises(ValueError, match="lies outside the record"):
        phasor(t, wave(t, 1), F, 0, 2e-9)
    with pytest.raises(ValueError, match="at least 2"):
        phasor([0.0], [1.0], F, 0, 1e-9)
