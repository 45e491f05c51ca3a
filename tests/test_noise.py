import math

import numpy as np
import pytest

from lorset import noise

BOLTZMANN = 1.380649e-23
F0 = 1.0e9
CAP = 1e-12
IND = 1 / ((2 * math.pi * F0) ** 2 * CAP)
AMPLITUDE = 0.5


def ideal_tank(kick_times, charge, periods, steps=200):
    """Integrate a lossless LC tank by RK4, adding charge to the capacitor at each of kick_times.

    Returns the time, the capacitor voltage and the kick times moved onto the step grid.
    """
    step = 1 / (F0 * steps)
    count = int(round(periods * steps))
    kick_steps = set(np.round(np.asarray(kick_times) / step).astype(int))

    def slope(state):
        v, i = state
        return np.array([-i / CAP, v / IND])

    # Start at a rising zero crossing, inductor current at its trough
    state = np.array([0.0, -AMPLITUDE * 2 * math.pi * F0 * CAP])
    voltage = np.empty(count + 1)
    voltage[0] = state[0]
    for index in range(count):
        if index in kick_steps:
            state = state + np.array([charge / CAP, 0.0])
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        voltage[index + 1] = state[0]
    return np.arange(count + 1) * step, voltage, np.array(sorted(kick_steps)) * step


def kick_schedule(count=24, spacing_periods=12):
    period = 1 / F0
    return period * (10.3 + np.arange(count) * (spacing_periods + 1 / count))


# ISF of an ideal tank

def test_ideal_tank_isf_is_a_cosine():
    print("integrating an ideal LC tank with 24 kicks")
    charge = 0.001 * CAP * AMPLITUDE
    time, voltage, kicks = ideal_tank(kick_schedule(), charge, periods=305)
    shifts, phases = noise.kick_phase_shifts(time, voltage, F0, kicks, settle_s=1 / F0, window_s=10 / F0)
    isf = noise.isf_from_kicks(shifts, charge, CAP * AMPLITUDE)
    assert np.max(np.abs(isf - np.cos(phases))) < 0.01
    assert np.max(isf) == pytest.approx(1.0, abs=0.02)

    # Phases follow the kick times from the rising crossing at t = 0, less the shifts of earlier kicks
    expected = (2 * math.pi * F0 * kicks) % (2 * math.pi)
    difference = np.angle(np.exp(1j * (phases - expected)))
    assert np.max(np.abs(difference)) < 0.015


def test_negative_kicks_give_the_same_isf():
    charge = -0.001 * CAP * AMPLITUDE
    time, voltage, kicks = ideal_tank(kick_schedule(count=8), charge, periods=110)
    shifts, phases = noise.kick_phase_shifts(time, voltage, F0, kicks, 1 / F0, 10 / F0)
    isf = noise.isf_from_kicks(shifts, charge, CAP * AMPLITUDE)
    assert np.max(np.abs(isf - np.cos(phases))) < 0.01


def test_fourier_fit_of_the_isf():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False) + 0.1
    values = 0.1 + np.cos(phases) - 0.3 * np.sin(2 * phases)
    coefficients = noise.fit_fourier(phases, values, 3)
    assert coefficients[:5] == pytest.approx([0.1, 1.0, 0.0, 0.0, -0.3], abs=1e-9)
    assert noise.fourier_at(coefficients, [0.0, math.pi / 4]) == pytest.approx([1.1, 0.1 + math.cos(math.pi / 4) - 0.3])


# Phase read from zero crossings

def test_known_phase_modulation():
    print("reading a sinusoid with 0.05 rad of phase modulation at 10 MHz")
    depth, rate = 0.05, 10e6
    time = np.arange(0, 300e-9, 1 / (200 * F0))
    signal = np.sin(2 * math.pi * F0 * time + depth * np.sin(2 * math.pi * rate * time))
    times, phase = noise.excess_phase(time, signal, F0)
    basis = np.column_stack([np.ones_like(times), np.sin(2 * math.pi * rate * times),
                             np.cos(2 * math.pi * rate * times)])
    fit, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    assert fit[1] == pytest.approx(depth, rel=0.01)
    assert abs(fit[2]) < 0.001


def test_phase_step_is_read_with_its_sign():
    time = np.arange(0, 40e-9, 1 / (200 * F0))
    step = np.where(time > 20.05e-9, 0.02, 0.0)
    signal = np.sin(2 * math.pi * F0 * time + step)
    shifts, phases = noise.kick_phase_shifts(time, signal, F0, [20.05e-9], 1e-9, 10e-9)
    assert shifts[0] == pytest.approx(0.02, abs=1e-4)
    assert phases[0] == pytest.approx((2 * math.pi * 0.05) % (2 * math.pi), abs=1e-3)


# Noise-modulating function and effective ISF

def test_quiet_share_of_a_half_wave():
    phase = np.linspace(0, 2 * math.pi, 2000, endpoint=False)
    current = np.maximum(np.sin(phase), 0.0) * 5e-3
    expected = (2 * math.asin(0.1) + math.pi) / (2 * math.pi)
    assert noise.quiet_share(current) == pytest.approx(expected, abs=0.002)
    assert noise.noise_modulating_function(current).max() == pytest.approx(1.0)


def test_resample_one_cycle():
    time = np.linspace(0, 10e-9, 1001)
    values = 3 * time
    samples = noise.resample_cycle(time, values, 2e-9, 1e-9, 4)
    assert samples == pytest.approx(3 * np.array([2.0, 2.25, 2.5, 2.75]) * 1e-9)


def test_white_noise_matches_leeson_for_an_lc_tank():
    resistance = 500.0
    temperature = 300.0
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    isf_eff = noise.effective_isf(np.cos(phase), np.ones_like(phase))
    psd = 4 * BOLTZMANN * temperature / resistance
    q_max = CAP * AMPLITUDE
    level = noise.white_phase_noise([1e6], isf_eff, psd, q_max)[0]

    # Leeson with F = 1 for the same tank
    quality = 2 * math.pi * F0 * resistance * CAP
    signal_power = AMPLITUDE ** 2 / (2 * resistance)
    leeson = 2 * BOLTZMANN * temperature / signal_power * (F0 / (2 * quality * 1e6)) ** 2
    assert level == pytest.approx(leeson, rel=1e-6)


def test_white_noise_falls_20_db_a_decade():
    isf_eff = np.cos(np.linspace(0, 2 * math.pi, 16, endpoint=False))
    levels = noise.to_dbc(noise.white_phase_noise([1e5, 1e6], isf_eff, 1e-22, 1e-12))
    assert levels[0] - levels[1] == pytest.approx(20.0)


def test_flicker_takes_the_signed_mean():
    phase = np.linspace(0, 2 * math.pi, 400, endpoint=False)
    steering = np.sign(np.cos(phase))
    folded = noise.effective_isf(np.cos(phase), steering)
    even = noise.flicker_phase_noise([1e6], folded, 1e-20, 1e-12)[0]
    expected = (2 / math.pi) ** 2 * 1e-20 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2)
    assert even == pytest.approx(expected, rel=1e-3)

    # The unsigned modulation of the same ISF upconverts nothing
    flat = noise.effective_isf(np.cos(phase), np.ones_like(phase))
    assert noise.flicker_phase_noise([1e6], flat, 1e-20, 1e-12)[0] < 1e-6 * even


def test_fm_noise_matches_a_tone():
    gain = 120e6
    rate = 1e6
    tone_peak = 1e-6
    index = gain * tone_peak / rate
    sideband = (index / 2) ** 2

    # A tone of peak a carries a power a^2 / 2 in one hertz of a one-sided PSD
    level = noise.fm_phase_noise([rate], tone_peak ** 2 / 2, gain)[0]
    assert level == pytest.approx(sideband, rel=1e-9)


# Integrated jitter

def test_jitter_of_a_flat_spectrum():
    offsets = [1e3, 1e6, 1e9]
    jitter = noise.integrated_jitter(offsets, [-100.0] * 3, 1e4, 1e8, 6e9)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 6e9)
    assert jitter == pytest.approx(expected, rel=1e-9)
    assert jitter == pytest.approx(3.751e-12, rel=1e-3)


def test_jitter_of_a_20_db_per_decade_spectrum():
    offsets = np.logspace(3, 9, 7)
    level = -110.0 - 20 * np.log10(offsets / 1e6)
    jitter = noise.integrated_jitter(offsets, level, 1e4, 1e8, 6e9)
    integral = 1e-11 * 1e12 * (1 / 1e4 - 1 / 1e8)
    assert jitter == pytest.approx(math.sqrt(2 * integral) / (2 * math.pi * 6e9), rel=1e-9)


def test_jitter_of_a_10_db_per_decade_spectrum():
    offsets = [1e3, 1e9]
    level = [-70.0, -130.0]
    jitter = noise.integrated_jitter(offsets, level, 1e4, 1e8, 6e9)
    integral = 1e-10 * 1e6 * math.log(1e4)
    assert jitter == pytest.approx(math.sqrt(2 * integral) / (2 * math.pi * 6e9), rel=1e-9)


# Missing or garbled input

@pytest.mark.parametrize("offsets, level, band, message", [
    ([1e5, 1e6, 1e9], [-100.0] * 3, (1e4, 1e8), "covers"),
    ([1e3, 1e6, 1e9], [-100.0, float("nan"), -100.0], (1e4, 1e8), "NaN"),
    ([1e3, 1e9, 1e6], [-100.0] * 3, (1e4, 1e8), "increasing"),
    ([1e3, 1e6, 1e9], [-100.0] * 2, (1e4, 1e8), "has 2 values"),
    ([1e3, 1e6, 1e9], [-100.0] * 3, (1e8, 1e4), "above"),
    ([], [], (1e4, 1e8), "non-empty"),
    ([1e3, 1e6, 1e9], ["x", "y", "z"], (1e4, 1e8), "numbers"),
])
def test_bad_jitter_input_fails(offsets, level, band, message):
    with pytest.raises(ValueError, match=message):
        noise.integrated_jitter(offsets, level, *band, 6e9)


def test_kicks_too_close_fail():
    time = np.arange(0, 40e-9, 1 / (200 * F0))
    signal = np.sin(2 * math.pi * F0 * time)
    with pytest.raises(ValueError, match="overlap"):
        noise.kick_phase_shifts(time, signal, F0, [15e-9, 20e-9], 1e-9, 10e-9)


def test_kick_past_the_end_fails():
    time = np.arange(0, 40e-9, 1 / (200 * F0))
    signal = np.sin(2 * math.pi * F0 * time)
    with pytest.raises(ValueError, match="ends before"):
        noise.kick_phase_shifts(time, signal, F0, [35e-9], 1e-9, 10e-9)


def test_flat_signal_fails():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(ValueError, match="zero crossings"):
        noise.excess_phase(time, np.full(time.size, 0.3), F0)


def test_garbled_signal_fails():
    time = np.arange(0, 40e-9, 1e-12)
    signal = np.sin(2 * math.pi * F0 * time)
    signal[500] = float("nan")
    with pytest.raises(ValueError, match="NaN"):
        noise.excess_phase(time, signal, F0)


def test_zero_kick_charge_fails():
    with pytest.raises(ValueError, match="non-zero"):
        noise.isf_from_kicks([0.01, 0.02], 0.0, 1e-12)


def test_modulation_beyond_one_fails():
    with pytest.raises(ValueError, match="within -1 and 1"):
        noise.effective_isf([1.0, 0.5], [1.0, 2.0])


def test_mismatched_effective_isf_fails():
    with pytest.raises(ValueError, match="expected 3"):
        noise.effective_isf([1.0, 0.5, 0.0], [1.0, 0.5])


def test_dead_current_fails():
    with pytest.raises(ValueError, match="no positive peak"):
        noise.quiet_share([0.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="zero over the whole cycle"):
        noise.noise_modulating_function([0.0, 0.0])


def test_negative_psd_fails():
    with pytest.raises(ValueError, match="zero or positive"):
        noise.fm_phase_noise([1e6], -1e-18, 1e8)
    with pytest.raises(ValueError, match="zero or positive"):
        noise.white_phase_noise([1e6], [1.0, 0.0], -1e-22, 1e-12)


# Raw files and device spectra

RAW = """Title: noise test
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage^2-density
\t2\tonoise_n.xdut.xm1.nsg13_lv_nmos\tvoltage^2-density
\t3\tonoise_n.xdut.xm1.nsg13_lv_nmos_body 1/f noise\tvoltage^2-density
\t4\tonoise_n.xdut.xm1.nsg13_lv_nmos_idid\tvoltage^2-density
\t5\tonoise_rfilter\tvoltage^2-density
Values:
 0\t1.0e3
\t5.0e-20
\t4.0e-20
\t3.0e-20
\t1.0e-20
\t1.0e-20
 1\t1.0e4
\t2.0e-20
\t1.0e-20
\t0.5e-20
\t0.5e-20
\t1.0e-20
"""


def test_raw_file_and_device_totals(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    plot, vectors = noise.read_raw(path)
    assert plot.startswith("Noise Spectral Density")
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_n.xdut.xm1.nsg13_lv_nmos_body 1/f noise"] == pytest.approx([3e-20, 0.5e-20])
    devices = noise.device_spectra(vectors)
    assert set(devices) == {"xdut.xm1.nsg13_lv_nmos", "rfilter"}
    assert devices["xdut.xm1.nsg13_lv_nmos"] == pytest.approx([4e-20, 1e-20])


def test_binary_raw_file_reads_as_ascii(tmp_path):
    header, values = RAW.split("Values:\n")
    numbers = [float(word) for line in values.splitlines() for word in line.split()[-1:]]
    path = tmp_path / "noise.raw"
    path.write_bytes(header.encode() + b"Binary:\n" + np.array(numbers, dtype="<f8").tobytes())
    plot, vectors = noise.read_raw(path)
    assert plot.startswith("Noise Spectral Density")
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_n.xdut.xm1.nsg13_lv_nmos_body 1/f noise"] == pytest.approx([3e-20, 0.5e-20])
    path.write_bytes(header.encode() + b"Binary:\n" + np.array(numbers[:-1], dtype="<f8").tobytes())
    with pytest.raises(ValueError, match="expected 12"):
        noise.read_raw(path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("No. Points: 2", "No. Points: 3"), "expected 21"),
    (lambda text: text.replace("\t1.0e-20\n 1", "\tabc\n 1"), "non-numeric"),
    (lambda text: text.replace("Variables:\n", "Vars:\n"), "no Variables section"),
    (lambda text: text.replace(" 1\t1.0e4", " 7\t1.0e4"), "out of order"),
    (lambda text: text.split("Values:")[0], "no Values section"),
])
def test_garbled_raw_file_fails(tmp_path, edit, message):
    path = tmp_path / "noise.raw"
    path.write_text(edit(RAW))
    with pytest.raises(ValueError, match=message):
        noise.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        noise.read_raw(tmp_path / "absent.raw")


def test_plot_without_device_noise_fails():
    with pytest.raises(ValueError, match="summary count"):
        noise.device_spectra({"frequency": [1.0], "onoise_spectrum": [1.0]})


# Settling of a step response

def test_settling_fit_finds_the_final_value():
    times = np.arange(10) * 8e-9 + 50e-9
    values = 5.9789e9 - 1.9e6 * np.exp(-(times - 25e-9) / 38e-9)
    final, tau, residual = noise.exponential_settling(times, values, 5e-9, 500e-9)
    assert final == pytest.approx(5.9789e9, abs=2e3)
    assert tau == pytest.approx(38e-9, rel=0.02)
    assert residual < 1e3


def test_rising_and_falling_settling():
    times = np.linspace(0, 100e-9, 12)
    rising = 1.0 - 0.5 * np.exp(-times / 20e-9)
    falling = 1.0 + 0.5 * np.exp(-times / 20e-9)
    assert noise.exponential_settling(times, rising, 1e-9, 1e-6)[0] == pytest.approx(1.0, abs=1e-4)
    assert noise.exponential_settling(times, falling, 1e-9, 1e-6)[0] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("times, values, message", [
    ([0, 1e-9, 2e-9], [1, 2, 3], "at least 4"),
    ([0, 2e-9, 1e-9, 3e-9], [1, 2, 3, 4], "increasing"),
    ([0, 1e-9, 2e-9, 3e-9], [1, 2, float("nan"), 4], "NaN"),
    (np.linspace(0, 100e-9, 12), 1 + np.linspace(0, 100e-9, 12) * 1e7, "one time constant"),
])
def test_bad_settling_fails(times, values, message):
    with pytest.raises(ValueError, match=message):
        noise.exponential_settling(times, values, 1e-9, 50e-9)


def test_only_a_creep_is_refused_as_no_time_constant():
    times = np.linspace(0, 100e-9, 12)
    with pytest.raises(noise.NoTimeConstant):
        noise.exponential_settling(times, 1 + times * 1e7, 1e-9, 50e-9)
    with pytest.raises(ValueError) as garbled:
        noise.exponential_settling([0, 1e-9, 2e-9], [1, 2, 3], 1e-9, 50e-9)
    assert not isinstance(garbled.value, noise.NoTimeConstant)


def test_integrated_plot_is_refused():
    with pytest.raises(ValueError, match="integrated noise"):
        noise.device_spectra({"onoise_total": [1.0], "onoise_total_rfilter": [1.0]})


def test_time_to_63_percent_of_a_step():
    times = np.arange(0, 200e-9, 4e-9)
    falling = 6.0e9 - 2e6 * (1 - np.exp(-times / 30e-9))
    assert noise.time_to_fraction(times, falling, 6.0e9, 5.998e9) == pytest.approx(30e-9, rel=0.03)
    rising = 1.0 + 0.5 * (1 - np.exp(-times / 12e-9))
    assert noise.time_to_fraction(times, rising, 1.0, 1.5) == pytest.approx(12e-9, rel=0.05)


def test_step_that_never_gets_there_fails():
    times = np.arange(5) * 1e-9
    with pytest.raises(ValueError, match="never covers"):
        noise.time_to_fraction(times, np.zeros(5), 0.0, 1.0)
    with pytest.raises(ValueError, match="no change"):
        noise.time_to_fraction(times, np.zeros(5), 1.0, 1.0)
