"""Oscillator phase noise from the impulse sensitivity function."""

import math

import numpy as np

from lorset.waveform import crossings

LEAST_CROSSINGS = 6


class NoTimeConstant(ValueError):
    """A settling that no single time constant inside the searched range fits."""


def _series(name, values, size=None):
    """Return values as a one-dimensional array of finite floats."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must hold numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a one-dimensional, non-empty series")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} values, expected {size}")
    return array


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def excess_phase(time, signal, carrier_hz):
    """Return (times, phase) of the excess phase at every zero crossing of signal.

    The signal is taken as A sin(2 pi f0 t + phi(t)). Crossings in both
    directions are used, half a period apart, and phi is returned in radians
    relative to its value at the first crossing, so a signal that runs ahead
    of the carrier has a rising phase.
    """
    carrier_hz = _positive("carrier_hz", carrier_hz)
    rising = crossings(time, signal, 0.0, "rising")
    falling = crossings(time, signal, 0.0, "falling")
    times = np.concatenate((rising, falling))
    kinds = np.concatenate((np.ones(rising.size), np.zeros(falling.size)))
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    if times.size < 2:
        raise ValueError(f"signal has {times.size} zero crossings; at least 2 are needed")
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("zero crossings do not alternate; the signal is not a clean oscillation")

    # Count half periods from the first crossing
    count = np.arange(times.size)
    phase = math.pi * count - 2 * math.pi * carrier_hz * (times - times[0])
    return times, phase


def _line_at(times, phase, at):
    if times.size < LEAST_CROSSINGS:
        raise ValueError(f"only {times.size} crossings in a fit window; "
                         f"at least {LEAST_CROSSINGS} are needed")
    slope, offset = np.polyfit(times - at, phase, 1)
    return offset, slope


def kick_phase_shifts(time, signal, carrier_hz, kick_times, settle_s, window_s):
    """Return (shifts, phases) for charge kicks at kick_times.

    Each shift is the excess phase after the kick less the excess phase before
    it, both from lines fitted over window_s and taken at the kick time. The
    line after the kick starts settle_s after it, so the amplitude has relaxed
    and its phase pull is included. Each phase is the oscillation's phase at
    the kick, in radians from 0 to 2 pi, with 0 at a rising zero crossing.
    """
    carrier_hz = _positive("carrier_hz", carrier_hz)
    settle_s = _positive("settle_s", settle_s)
    window_s = _positive("window_s", window_s)
    kicks = _series("kick_times", kick_times)
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick_times must be strictly increasing")
    if np.any(np.diff(kicks) < settle_s + window_s):
        raise ValueError("kicks are closer than settle_s + window_s, so their fit windows overlap")
    times, phase = excess_phase(time, signal, carrier_hz)

    # Find the oscillation's phase at the first crossing
    first_rising = crossings(time, signal, 0.0, "rising")
    start = 0.0 if first_rising.size and first_rising[0] == times[0] else math.pi

    # Let a window miss up to one period at either end of the signal
    slack = 1 / carrier_hz
    shifts = np.empty(kicks.size)
    phases = np.empty(kicks.size)
    for index, kick in enumerate(kicks):
        before = (times >= kick - window_s) & (times < kick)
        after = (times >= kick + settle_s) & (times <= kick + settle_s + window_s)
        if times[-1] < kick + settle_s + window_s - slack:
            raise ValueError(f"the signal ends before the fit window of the kick at {kick:.4e} s")
        if times[0] > kick - window_s + slack:
            raise ValueError(f"the signal starts after the fit window of the kick at {kick:.4e} s")
        level_before, _ = _line_at(times[before], phase[before], kick)
        level_after, _ = _line_at(times[after], phase[after], kick)
        shifts[index] = level_after - level_before
        total = start + 2 * math.pi * carrier_hz * (kick - times[0]) + level_before
        phases[index] = total % (2 * math.pi)
    return shifts, phases


def isf_from_kicks(shifts, charge_c, q_max_c):
    """Return the ISF, each phase shift scaled by q_max over the kick charge."""
    shifts = _series("shifts", shifts)
    charge_c = float(charge_c)
    if not (math.isfinite(charge_c) and charge_c != 0):
        raise ValueError("charge_c must be finite and non-zero")
    return _positive("q_max_c", q_max_c) * shifts / charge_c


def tank_q_max(amplitude_v, inductance_h, carrier_hz):
    """Return the largest charge swing C A of a tank of inductance L tuned to carrier_hz."""
    omega = 2 * math.pi * _positive("carrier_hz", carrier_hz)
    capacitance = 1 / (omega ** 2 * _positive("inductance_h", inductance_h))
    return capacitance * _positive("amplitude_v", amplitude_v)


def fit_fourier(phases, values, harmonics):
    """Return the least-squares Fourier series [a0, a1, b1, a2, b2, ...] of values over phase."""
    phases = _series("phases", phases)
    values = _series("values", values, phases.size)
    if int(harmonics) != harmonics or harmonics < 0:
        raise ValueError("harmonics must be a whole number, zero or more")
    harmonics = int(harmonics)
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} points cannot fit {harmonics} harmonics; "
                         f"at least {2 * harmonics + 2} are needed")
    basis = _fourier_basis(phases, harmonics)
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return solution


def _fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_at(coefficients, phases):
    """Evaluate a series from fit_fourier at phases."""
    coefficients = _series("coefficients", coefficients)
    if coefficients.size % 2 != 1:
        raise ValueError("coefficients must be a0 and pairs of cosine and sine terms")
    phases = _series("phases", phases)
    return _fourier_basis(phases, coefficients.size // 2) @ coefficients


def resample_cycle(time, values, start_s, period_s, points):
    """Return values at `points` equally spaced times over one period from start_s."""
    time = _series("time", time)
    values = _series("values", values, time.size)
    period_s = _positive("period_s", period_s)
    if int(points) != points or points < 2:
        raise ValueError("points must be a whole number, 2 or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if start_s < time[0] or start_s + period_s > time[-1]:
        raise ValueError("the period to resample lies outside the waveform")
    grid = start_s + period_s * np.arange(int(points)) / int(points)
    return np.interp(grid, time, values)


def noise_modulating_function(current):
    """Return a noise source's current over the cycle scaled to its peak."""
    current = _series("current", current)
    peak = np.max(np.abs(current))
    if peak == 0:
        raise ValueError("current is zero over the whole cycle")
    return current / peak


def quiet_share(current, fraction=0.1):
    """Return the share of equally spaced samples whose current is under fraction of the peak."""
    current = _series("current", current)
    peak = np.max(current)
    if not peak > 0:
        raise ValueError("current has no positive peak")
    return float(np.mean(current < fraction * peak))


def effective_isf(isf, modulation):
    """Return the effective ISF, the ISF times the noise-modulating function, sample by sample."""
    isf = _series("isf", isf)
    modulation = _series("modulation", modulation, isf.size)
    if np.max(np.abs(modulation)) > 1 + 1e-9:
        raise ValueError("a noise-modulating function must lie within -1 and 1")
    return isf * modulation


def _offsets(offsets_hz):
    offsets = _series("offsets_hz", offsets_hz)
    if np.any(offsets <= 0):
        raise ValueError("offsets_hz must be positive")
    return offsets


def white_phase_noise(offsets_hz, isf_eff, psd_a2_hz, q_max_c):
    """Return L (1/Hz) from white current noise of one-sided PSD psd_a2_hz through an effective ISF.

    L = rms(isf_eff)^2 / q_max^2 * psd / (2 (2 pi f)^2), the 1/f^2 region of
    the linear time-variant model of Hajimiri and Lee.
    """
    offsets = _offsets(offsets_hz)
    isf_eff = _series("isf_eff", isf_eff)
    psd = float(psd_a2_hz)
    if not (math.isfinite(psd) and psd >= 0):
        raise ValueError("psd_a2_hz must be zero or positive")
    rms_squared = np.mean(isf_eff ** 2)
    return rms_squared * psd / (2 * _positive("q_max_c", q_max_c) ** 2 * (2 * math.pi * offsets) ** 2)


def flicker_phase_noise(offsets_hz, isf_eff, psd_a2_hz, q_max_c):
    """Return L (1/Hz) from low-frequency current noise through the DC part of a signed effective ISF.

    psd_a2_hz is the one-sided PSD of the source at each offset. Only the mean
    of isf_eff converts it to phase noise, L = mean(isf_eff)^2 / q_max^2 *
    psd / (2 (2 pi f)^2), so the sign of the modulating function matters.
    """
    offsets = _offsets(offsets_hz)
    isf_eff = _series("isf_eff", isf_eff)
    psd = np.broadcast_to(np.asarray(psd_a2_hz, dtype=float), offsets.shape)
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("psd_a2_hz must be zero or positive at every offset")
    mean = np.mean(isf_eff)
    return mean ** 2 * psd / (2 * _positive("q_max_c", q_max_c) ** 2 * (2 * math.pi * offsets) ** 2)


def fm_phase_noise(offsets_hz, psd_v2_hz, gain_hz_per_v):
    """Return L (1/Hz) from voltage noise of one-sided PSD psd_v2_hz on a tuning input of gain Kvco."""
    offsets = _offsets(offsets_hz)
    psd = np.broadcast_to(np.asarray(psd_v2_hz, dtype=float), offsets.shape)
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("psd_v2_hz must be zero or positive at every offset")
    gain = float(gain_hz_per_v)
    if not math.isfinite(gain):
        raise ValueError("gain_hz_per_v must be finite")
    return gain ** 2 * psd / (2 * offsets ** 2)


def to_dbc(level):
    """Return a linear phase-noise level (1/Hz) in dBc/Hz."""
    level = np.asarray(level, dtype=float)
    if not np.all(np.isfinite(level)) or np.any(level <= 0):
        raise ValueError("phase-noise levels must be positive and finite")
    return 10 * np.log10(level)


def integrated_jitter(offsets_hz, level_dbc_hz, low_hz, high_hz, carrier_hz):
    """Return the rms jitter in seconds of an SSB phase-noise spectrum integrated from low_hz to high_hz.

    The spectrum is taken as a straight line in dB over log frequency between
    its points, which integrates each power-law segment exactly. Both
    sidebands count, so the phase variance is twice the integral of L.
    """
    offsets = _offsets(offsets_hz)
    level = _series("level_dbc_hz", level_dbc_hz, offsets.size)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets_hz must be strictly increasing")
    low_hz, high_hz = _positive("low_hz", low_hz), _positive("high_hz", high_hz)
    if not high_hz > low_hz:
        raise ValueError("high_hz must lie above low_hz")
    if low_hz < offsets[0] * (1 - 1e-12) or high_hz > offsets[-1] * (1 + 1e-12):
        raise ValueError(f"the spectrum covers {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, "
                         f"not the band {low_hz:.4g} to {high_hz:.4g} Hz")

    # Cut the spectrum to the band
    log_f = np.log(offsets)
    edges = np.log([low_hz, high_hz])
    inner = (log_f > edges[0]) & (log_f < edges[1])
    log_grid = np.concatenate(([edges[0]], log_f[inner], [edges[1]]))
    db_grid = np.interp(log_grid, log_f, level)

    # Integrate each power-law segment
    total = 0.0
    for index in range(log_grid.size - 1):
        f_start = math.exp(log_grid[index])
        ratio = math.exp(log_grid[index + 1] - log_grid[index])
        level_start = 10 ** (db_grid[index] / 10)
        slope = (db_grid[index + 1] - db_grid[index]) / (10 * math.log10(ratio))
        if abs(slope + 1) < 1e-9:
            total += level_start * f_start * math.log(ratio)
        else:
            total += level_start * f_start * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(2 * total) / (2 * math.pi * _positive("carrier_hz", carrier_hz))


def read_raw(path):
    """Read an ngspice raw file of real vectors, ASCII or binary, into (plot name, {vector name: array}).

    Vector names may hold spaces, as noise generators' names do.
    """
    try:
        content = open(path, "rb").read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the raw file ({error.strerror})") from None

    # Split the header from the values at the Values or Binary line
    header, names, position, data, binary = {}, [], 0, None, False
    lines = iter(content.split(b"\n"))
    for raw_line in lines:
        position += len(raw_line) + 1
        line = raw_line.decode(errors="replace")
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables section; not an ngspice raw file")
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex vectors are not read")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: the header does not give the vector and point counts") from None

    # Name each vector, dropping its index and type
    for _ in range(count):
        raw_line = next(lines, None)
        if raw_line is None:
            break
        position += len(raw_line) + 1
        fields = [field for field in raw_line.decode(errors="replace").split("\t") if field != ""]
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled vector line {raw_line.decode(errors='replace').strip()!r}")
        names.append(fields[1])
    marker = next(lines, b"")
    if marker.startswith(b"Values:"):
        data = content[position + len(marker) + 1:]
    elif marker.startswith(b"Binary:"):
        data, binary = content[position + len(marker) + 1:], True
    if len(names) != count or data is None:
        raise ValueError(f"{path}: no Values section after {count} vectors")

    # Read the values, which ASCII files give with each point's index
    if binary:
        if len(data) != 8 * points * count:
            raise ValueError(f"{path}: {len(data) // 8} numbers, expected {points * count} "
                             f"for {points} points of {count} vectors")
        table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    else:
        tokens = data.split()
        if len(tokens) != points * (count + 1):
            raise ValueError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)} "
                             f"for {points} points of {count} vectors")
        try:
            indexed = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise ValueError(f"{path}: non-numeric value in the Values section") from None
        if not np.array_equal(indexed[:, 0], np.arange(points)):
            raise ValueError(f"{path}: point indices are out of order")
        table = indexed[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    return header.get("Plotname", ""), {name: table[:, index] for index, name in enumerate(names)}


def device_spectra(vectors):
    """Return {device path: output noise PSD} from the vectors of an ngspice noise spectrum plot.

    Each device's total is taken once, and its generators (its name with a
    suffix) are left out. The element letter that ngspice puts before a
    device inside a subcircuit is dropped, so n.xdut.xm1.nsg13_lv_nmos reads
    xdut.xm1.nsg13_lv_nmos.
    """
    if any(name.startswith("onoise_total") for name in vectors):
        raise ValueError("the vectors are integrated noise, not spectral densities")
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    if not names:
        raise ValueError("no device noise vectors; run the noise analysis with a summary count")
    known = set(names)
    totals = {}
    for name in names:
        cut = name.find("_")
        while cut >= 0 and name[:cut] not in known:
            cut = name.find("_", cut + 1)
        if cut >= 0:
            continue
        device = name[len("onoise_"):]
        head, dot, rest = device.partition(".")
        if dot and len(head) == 1:
            device = rest
        totals[device] = np.asarray(vectors[name], dtype=float)
    return totals


def exponential_settling(times_s, values, shortest_s, longest_s):
    """Fit values = final + step exp(-(t - t0) / tau) and return (final, tau, rms residual).

    tau is searched on a fine logarithmic grid from shortest_s to longest_s,
    and final and step are solved by least squares at each tau. A best tau on
    either end of the grid means the response is not a single exponential
    within that range, and is refused.
    """
    times = _series("times_s", times_s)
    values = _series("values", values, times.size)
    if times.size < 4:
        raise ValueError(f"{times.size} points cannot fit a settling; at least 4 are needed")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times_s must be strictly increasing")
    shortest_s, longest_s = _positive("shortest_s", shortest_s), _positive("longest_s", longest_s)
    if not longest_s > shortest_s:
        raise ValueError("longest_s must exceed shortest_s")
    grid = np.geomspace(shortest_s, longest_s, 400)
    elapsed = times - times[0]
    best = None
    for index, tau in enumerate(grid):
        basis = np.column_stack([np.ones_like(times), np.exp(-elapsed / tau)])
        solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ solution - values) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, index, solution[0], tau)
    residual, index, final, tau = best
    if index in (0, grid.size - 1):
        raise NoTimeConstant(f"the settling does not fit one time constant between {shortest_s:.3g} and {longest_s:.3g} s")
    return float(final), float(tau), residual


def time_to_fraction(times_s, values, start, final, fraction=1 - math.exp(-1)):
    """Return the first time at which a step response has covered `fraction` of its change from start to final."""
    times = _series("times_s", times_s)
    values = _series("values", values, times.size)
    if final == start:
        raise ValueError("the response has no change to cover")
    covered = (values - start) / (final - start)
    reached = np.flatnonzero(covered >= fraction)
    if reached.size == 0:
        raise ValueError(f"the response never covers {fraction:.2f} of its change")
    index = reached[0]
    if index == 0:
        return float(times[0])
    share = (fraction - covered[index - 1]) / (covered[index] - covered[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]))
