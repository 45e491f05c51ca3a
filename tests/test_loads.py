"""Load measurement."""

import numpy as np
import pytest

from lorset.loads import admittance, phasor, pulling_spur_dbc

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


def kick_train(charge, at_zero_crossing=True):
    """Tank voltage and one charge kick per reference period."""
    t = np.linspace(0, 10e-9, 200001)
    voltage = 0.8 * np.sin(2 * np.pi * F * t)
    shift = 0.0 if at_zero_crossing else 0.25 / F
    current = np.zeros_like(t)
    for kick in (2e-9 + shift, 7e-9 + shift):
        current += charge / 2e-12 * np.exp(-0.5 * ((t - kick) / 1e-12) ** 2) / np.sqrt(2 * np.pi) * 2
    return t, voltage, current


def test_one_kick_per_period_gives_the_known_sideband():
    # A kick q at the zero crossing steps the phase by q / (C A) once per
    # period; the first harmonic of that rate has a deviation of q / (pi C A)
    t, v, i = kick_train(5e-15)
    expected = 20 * np.log10(5e-15 / (np.pi * 1e-12 * 0.8) / 2)
    assert pulling_spur_dbc(t, v, i, F, 200e6, 1e-12, 0.5e-9) == pytest.approx(expected, abs=0.1)
    double = pulling_spur_dbc(*kick_train(10e-15), F, 200e6, 1e-12, 0.5e-9)
    assert double - expected == pytest.approx(6.02, abs=0.1)


def test_kick_at_the_peak_and_a_linear_load_pull_nothing():
    t, v, i = kick_train(5e-15, at_zero_crossing=False)
    assert pulling_spur_dbc(t, v, i, F, 200e6, 1e-12, 0.5e-9) < -90
    load = 150e-6 * v + 40e-15 * np.gradient(v, t)
    assert pulling_spur_dbc(t, v, load, F, 200e6, 1e-12, 0.5e-9) < -90


def test_pulling_needs_a_carrier_and_a_positive_capacitance():
    t = np.linspace(0, 10e-9, 20001)
    with pytest.raises(ValueError, match="no component at the carrier"):
        pulling_spur_dbc(t, np.zeros_like(t), np.zeros_like(t), F, 200e6, 1e-12, 0.5e-9)
    with pytest.raises(ValueError, match="capacitance must be a positive number"):
        pulling_spur_dbc(t, wave(t, 1), np.zeros_like(t), F, 200e6, 0, 0.5e-9)
