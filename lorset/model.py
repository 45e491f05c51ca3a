"""Sampled loop model."""

import bisect
import dataclasses
import heapq
import json
import math
import random
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23
TRIM_CODES = 16
MODES = ("switched", "constant")


@dataclass
class Parameters:
    """The loop's parameters at one corner, in SI units.

    The tuning table gives the oscillator frequency over vtune in the
    reference band of each tail mode. Another band b moves 1/f^2 by
    (b - band_reference) * band_inverse_square, because each band unit adds
    the same capacitance. Charge and current are positive into vtune.
    """

    corner: str
    source: str

    # frequency plan
    reference_hz: float
    ratio: int
    target_hz: float

    # oscillator
    tuning_vtune_v: list
    tuning_switched_hz: list
    tuning_constant_hz: list
    band_reference: float
    band_inverse_square: float
    amplitude_settling_s: float

    # detector and pump
    sampler_amplitude_v: list
    detector_gm_s: list
    detector_offset_v: list
    detector_limit_v: float
    pulse_start_s: float
    pulse_width_s: float

    # filter and vtune
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    preset_v: float
    preset_resistance_ohm: float
    leakage_vtune_v: list
    leakage_a: list

    # helper loop
    pfd_ref_delay_s: float
    divider_delay_s: float
    divider_high_periods: int
    pfd_reset_s: float
    fll_delay_s: float
    fll_up_a: float
    fll_down_a: float
    dead_zone_late_s: float
    dead_zone_early_s: float

    # noise
    temperature_k: float
    noise_offset_hz: list
    vco_switched_dbc: list
    vco_constant_dbc: list
    reference_dbc: list
    buffer_noise_v_rthz: list
    hold_capacitance_f: float
    pump_noise_a2_hz: float
    output_floor_dbc: float

    notes: dict = field(default_factory=dict)

    @classmethod
    def nominal(cls):
        """The architecture's loop, with no simulation behind it."""
        vtune = [round(0.1 * step, 1) for step in range(13)]
        tuning = [6.0e9 + 100e6 * (v - 0.6) for v in vtune]
        offsets = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
        switched = [-115.0 + 20 * math.log10(1e6 / f) for f in offsets]
        constant = [level + 3.0 for level in switched]
        return cls(
            corner="nominal",
            source="architecture, Loop design and Noise sections",
            reference_hz=200e6,
            ratio=30,
            target_hz=6.0e9,
            tuning_vtune_v=vtune,
            tuning_switched_hz=tuning,
            tuning_constant_hz=list(tuning),
            band_reference=15.5,
            band_inverse_square=(1 / 5.65e9 ** 2 - 1 / 6.35e9 ** 2) / 31,
            amplitude_settling_s=100e-9,
            sampler_amplitude_v=[0.7, 0.7],
            detector_gm_s=[4.5e-6 * (0.5 + trim / 16) for trim in range(TRIM_CODES)],
            detector_offset_v=[0.0] * TRIM_CODES,
            detector_limit_v=0.3,
            pulse_start_s=0.3e-9,
            pulse_width_s=1.9e-9,
            filter_r_ohm=20e3,
            filter_c1_f=27e-12,
            filter_c2_f=0.8e-12,
            preset_v=0.6,
            preset_resistance_ohm=5e3,
            leakage_vtune_v=[0.36, 0.6, 0.84],
            leakage_a=[0.0, 0.0, 0.0],
            pfd_ref_delay_s=0.5e-9,
            divider_delay_s=0.5e-9,
            divider_high_periods=12,
            pfd_reset_s=0.15e-9,
            fll_delay_s=0.7e-9,
            fll_up_a=100e-6,
            fll_down_a=100e-6,
            dead_zone_late_s=0.42e-9,
            dead_zone_early_s=0.42e-9,
            temperature_k=300.15,
            noise_offset_hz=offsets,
            vco_switched_dbc=switched,
            vco_constant_dbc=constant,
            reference_dbc=[-130.0, -140.0, -150.0, -160.0, -160.0, -160.0],
            buffer_noise_v_rthz=[10e-9] * len(offsets),
            hold_capacitance_f=50e-15,
            pump_noise_a2_hz=8 * BOLTZMANN * 300.15 * 4.5e-6,
            output_floor_dbc=-150.0,
        )

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ValueError unless every field holds a usable value."""
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "source"):
                if not isinstance(value, str):
                    raise ValueError(f"parameter {item.name} must be text, not {value!r}")
            elif item.name == "notes":
                if not isinstance(value, dict):
                    raise ValueError("parameter notes must be a mapping")
            elif isinstance(value, (list, tuple)):
                values = _numbers(value, item.name)
                setattr(self, item.name, values)
            else:
                _number(value, item.name)
        if self.ratio != int(self.ratio) or self.ratio < 2:
            raise ValueError(f"parameter ratio must be a whole number of 2 or more, not {self.ratio}")
        if self.divider_high_periods != int(self.divider_high_periods) \
                or not 0 < self.divider_high_periods < self.ratio:
            raise ValueError(f"parameter divider_high_periods must lie between 1 and {self.ratio - 1}")

        # Tables against their grids
        grid = self.tuning_vtune_v
        if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
            raise ValueError("parameter tuning_vtune_v needs two or more increasing voltages")
        for name in ("tuning_switched_hz", "tuning_constant_hz"):
            if len(getattr(self, name)) != len(grid):
                raise ValueError(f"parameter {name} has {len(getattr(self, name))} values "
                                 f"for {len(grid)} tuning voltages")
        leakage = self.leakage_vtune_v
        if not leakage or any(b <= a for a, b in zip(leakage, leakage[1:])):
            raise ValueError("parameter leakage_vtune_v needs increasing voltages")
        if len(self.leakage_a) != len(leakage):
            raise ValueError("parameters leakage_a and leakage_vtune_v differ in length")
        offsets = self.noise_offset_hz
        if len(offsets) < 2 or any(b <= a for a, b in zip(offsets, offsets[1:])) or offsets[0] <= 0:
            raise ValueError("parameter noise_offset_hz needs two or more increasing positive offsets")
        for name in ("vco_switched_dbc", "vco_constant_dbc", "reference_dbc", "buffer_noise_v_rthz"):
            if len(getattr(self, name)) != len(offsets):
                raise ValueError(f"parameter {name} has {len(getattr(self, name))} values "
                                 f"for {len(offsets)} noise offsets")
        for name in ("detector_gm_s", "detector_offset_v"):
            if len(getattr(self, name)) != TRIM_CODES:
                raise ValueError(f"parameter {name} needs one value for each of {TRIM_CODES} trim codes")
        if len(self.sampler_amplitude_v) != len(MODES):
            raise ValueError("parameter sampler_amplitude_v needs the switched and the constant amplitude")

        # Signs and ranges
        positive = ["reference_hz", "target_hz", "amplitude_settling_s", "detector_limit_v", "pulse_width_s",
                    "filter_r_ohm", "filter_c1_f", "filter_c2_f", "preset_resistance_ohm", "pfd_reset_s",
                    "dead_zone_late_s", "dead_zone_early_s", "temperature_k", "hold_capacitance_f",
                    "band_inverse_square"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"parameter {name} must be positive, not {getattr(self, name)}")
        not_negative = ["pulse_start_s", "pfd_ref_delay_s", "divider_delay_s", "fll_delay_s", "fll_up_a",
                        "fll_down_a", "pump_noise_a2_hz"]
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ValueError(f"parameter {name} must not be negative, not {getattr(self, name)}")
        for name in ("tuning_switched_hz", "tuning_constant_hz", "sampler_amplitude_v", "detector_gm_s"):
            if min(getattr(self, name)) <= 0:
                raise ValueError(f"parameter {name} must hold positive values")
        if min(self.buffer_noise_v_rthz) < 0:
            raise ValueError("parameter buffer_noise_v_rthz must not be negative")
        period = 1 / self.reference_hz
        if self.pulse_start_s + self.pulse_width_s >= period:
            raise ValueError("the detector pulse must end inside its reference period")
        if self.pfd_ref_delay_s >= period:
            raise ValueError("parameter pfd_ref_delay_s must be shorter than a reference period")

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        """Read parameters saved by save(); a missing, extra or garbled field raises ValueError."""
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: parameters must be a JSON object")
        names = {item.name for item in dataclasses.fields(cls)}
        missing = sorted(names - set(data) - {"notes"})
        if missing:
            raise ValueError(f"{path}: missing parameters {', '.join(missing)}")
        extra = sorted(set(data) - names)
        if extra:
            raise ValueError(f"{path}: unknown parameters {', '.join(extra)}")
        try:
            return cls(**data)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    # Oscillator

    @property
    def period_s(self):
        return 1 / self.reference_hz

    def tuning_hz(self, mode):
        return self.tuning_switched_hz if _mode(mode) == 0 else self.tuning_constant_hz

    def frequency(self, band, vtune, mode=0):
        """Oscillator frequency of a band at vtune, settled in one tail mode."""
        reference = _interpolate(self.tuning_vtune_v, self.tuning_hz(mode), vtune)
        inverse = 1 / reference ** 2 + (band - self.band_reference) * self.band_inverse_square
        if inverse <= 0:
            raise ValueError(f"band {band} at vtune {vtune} V is outside the tuning table")
        return 1 / math.sqrt(inverse)

    def lock_band(self, vtune, mode=0):
        """The band, as a real number, in which the target frequency sits at vtune."""
        reference = _interpolate(self.tuning_vtune_v, self.tuning_hz(mode), vtune)
        return self.band_reference + (1 / self.target_hz ** 2 - 1 / reference ** 2) / self.band_inverse_square

    def kvco(self, vtune, mode=0, band=None):
        """Tuning gain in Hz/V at vtune, by default in the band that sits at the target there."""
        band = self.lock_band(vtune, mode) if band is None else band
        step = 1e-3
        return (self.frequency(band, vtune + step, mode) - self.frequency(band, vtune - step, mode)) / (2 * step)

    def count_offset(self, vtune, mode=0, window_counts=512):
        """The band search's count at the preset, less 512, for the band that locks at vtune."""
        frequency = self.frequency(self.lock_band(vtune, mode), self.preset_v, mode)
        return window_counts * (frequency - self.target_hz) / self.target_hz

    def leakage(self, vtune):
        return _interpolate(self.leakage_vtune_v, self.leakage_a, vtune, extend=False)

    # Detector

    def detector_amplitude(self, mode):
        return self.sampler_amplitude_v[_mode(mode)]

    def charge(self, time_error, trim, mode=0, amplitude=None):
        """Detector charge for a time error, q = -Gm v tau with the pair's limit."""
        amplitude = self.detector_amplitude(mode) if amplitude is None else amplitude
        held = amplitude * math.sin(2 * math.pi * self.target_hz * time_error) + self.detector_offset_v[trim]
        limit = self.detector_limit_v
        return -self.detector_gm_s[trim] * self.pulse_width_s * limit * math.tanh(held / limit)

    def zero_charge(self, trim, mode=0):
        """Time error at which the detector gives no charge."""
        ratio = -self.detector_offset_v[trim] / self.detector_amplitude(mode)
        if abs(ratio) >= 1:
            raise ValueError(f"the detector offset at trim {trim} exceeds its amplitude")
        return math.asin(ratio) / (2 * math.pi * self.target_hz)

    def detector_gain(self, trim, mode=0):
        """Slope of the detector charge at its zero-charge phase, in C/s (negative)."""
        error = self.zero_charge(trim, mode)
        step = 0.05e-12
        return (self.charge(error + step, trim, mode) - self.charge(error - step, trim, mode)) / (2 * step)


def _mode(mode):
    if mode not in (0, 1):
        raise ValueError(f"tail mode must be 0 (switched) or 1 (constant), not {mode!r}")
    return int(mode)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"parameter {name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} must be finite, not {value!r}")
    return float(value)


def _numbers(values, name):
    if not values:
        raise ValueError(f"parameter {name} is empty")
    return [_number(value, name) for value in values]


def _interpolate(grid, values, x, extend=True):
    """Piecewise-linear value at x; beyond the grid, the end segment is extended or the end value held."""
    if len(grid) == 1:
        return values[0]
    if not extend:
        if x <= grid[0]:
            return values[0]
        if x >= grid[-1]:
            return values[-1]
    index = min(max(bisect.bisect_right(grid, x), 1), len(grid) - 1)
    x0, x1 = grid[index - 1], grid[index]
    y0, y1 = values[index - 1], values[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# Plant interface


@dataclass
class Controls:
    """Logic outputs that the analog loop sees, held over one reference period."""

    band: int = 16
    trim: int = 8
    tail_mode: int = 0
    fll_en: bool = False
    dz_en: bool = False
    ss_en: bool = False
    preset_en: bool = True
    fll_clear: bool = True

    def check(self):
        for name, top in (("band", 31), ("trim", 15), ("tail_mode", 1)):
            value = getattr(self, name)
            if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
                raise ValueError(f"control {name} must be a code from 0 to {top}, not {value!r}")
        for name in ("fll_en", "dz_en", "ss_en", "preset_en", "fll_clear"):
            if getattr(self, name) not in (0, 1, True, False):
                raise ValueError(f"control {name} must be a bool, not {getattr(self, name)!r}")


@dataclass
class Cycle:
    """One reference period seen from the logic; times count from its sampling instant."""

    div_rising: tuple
    div_falling: tuple
    fll_flag: bool
    time_error_s: float
    frequency_hz: float
    vtune_v: float


class _Filter:
    """Exact update of the loop filter over a piece with constant current.

    The state is (vtune, v1), v1 being the voltage on C1 behind R. With the
    preset switch on, a conductance ties vtune to the preset. Each
    configuration's matrix is diagonalised once; a piece then costs a few
    exponentials.
    """

    def __init__(self, parameters):
        r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f
        self.c2 = c2
        self.preset_v = parameters.preset_v
        self.preset_g = 1 / parameters.preset_resistance_ohm
        self.modes = {}
        for preset in (False, True):
            g = self.preset_g if preset else 0.0
            matrix = np.array([[-(g + 1 / r) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
            values, vectors = np.linalg.eig(matrix)
            values, vectors = values.real, vectors.real
            inverse = np.linalg.inv(vectors)
            self.modes[preset] = (values.tolist(), vectors.tolist(), inverse.tolist())

    def advance(self, state, current, duration, preset):
        """Return the state after `duration` and the mean vtune over it."""
        values, vectors, inverse = self.modes[preset]
        drive = (current + (self.preset_g * self.preset_v if preset else 0.0)) / self.c2
        z = [inverse[i][0] * state[0] + inverse[i][1] * state[1] for i in range(2)]
        w = [inverse[i][0] * drive for i in range(2)]
        end, area = [0.0, 0.0], [0.0, 0.0]
        for i in range(2):
            phi0, phi1, phi2 = _phis(values[i], duration)
            end[i] = phi0 * z[i] + phi1 * w[i]
            area[i] = phi1 * z[i] + phi2 * w[i]
        new = [vectors[0][0] * end[0] + vectors[0][1] * end[1], vectors[1][0] * end[0] + vectors[1][1] * end[1]]
        mean = (vectors[0][0] * area[0] + vectors[0][1] * area[1]) / duration if duration > 0 else state[0]
        return new, mean


def _phis(value, duration):
    """exp(value t) and its first two integrals over [0, t]."""
    product = value * duration
    if abs(product) < 1e-6:
        phi0 = 1 + product
        phi1 = duration * (1 + product / 2 + product ** 2 / 6)
        phi2 = duration ** 2 * (0.5 + product / 6 + product ** 2 / 24)
    else:
        phi0 = math.exp(product)
        phi1 = (phi0 - 1) / value
        phi2 = (phi1 - duration) / value
    return phi0, phi1, phi2


class Plant:
    """The analog loop seen from the logic's ports, one reference period a step.

    The oscillator's phase (in tank periods) is integrated from the tuning
    table, and its rising zero crossings fall where it is a whole number.
    div rises 30 crossings apart and falls divider_high_periods after each
    rise, both a divider delay after their crossing. The PFD sets up on
    pfd_ref and dn on div and resets both a reset delay after both are set.
    The helper pump follows each PFD pulse after its own delay: always in
    acquire, and in guard only when the leading input still leads at the
    dead-zone edge, which also sets fll_flag.
    """

    MAX_PIECE = 0.5e-9

    def __init__(self, parameters, tail_mode=0, seed=0, band=16):
        parameters.check()
        self.parameters = parameters
        self.frequency_offset_hz = 0.0
        self.reference_delay_s = 0.0
        self._applied_delay = 0.0
        self._filter = _Filter(parameters)
        self._state = [parameters.preset_v, parameters.preset_v]
        self._t = 0.0
        self._period = parameters.period_s
        self._k = 0
        self._blend = float(_mode(tail_mode))
        self._tail_mode = _mode(tail_mode)
        self._controls = Controls(band=band, tail_mode=tail_mode)

        # Random start of the tank phase and the divider's state
        generator = random.Random(seed)
        self._phase = generator.random()
        first = math.ceil(self._phase) + generator.randrange(parameters.ratio)
        self._div_targets = [(first, True)]

        # Helper loop state
        self._events = []
        self._sequence = 0
        self._up = self._dn = False
        self._up_late = self._dn_late = False
        self._guard = False
        self._flag = False
        self._pulse_current = 0.0
        self._edges = []

    # Settable state

    @property
    def time_s(self):
        return self._t

    @property
    def vtune_v(self):
        return self._state[0]

    @vtune_v.setter
    def vtune_v(self, value):
        value = _number(value, "vtune_v")
        self._state = [value, value]

    @property
    def integrator_v(self):
        """Voltage on C1, behind the filter's resistor."""
        return self._state[1]

    @integrator_v.setter
    def integrator_v(self, value):
        self._state[1] = _number(value, "integrator_v")

    def align_divider(self, pfd_ref=None):
        """Put the divider's count where its next rising edge falls nearest a pfd_ref edge.

        pfd_ref is the edge's time, by default the next period's pfd_ref.
        """
        p = self.parameters
        frequency = self.frequency_hz
        pfd_ref = self._t + p.pfd_ref_delay_s if pfd_ref is None else pfd_ref
        crossing = round(self._phase + (pfd_ref - p.divider_delay_s - self._t) * frequency)
        while crossing <= self._phase:
            crossing += p.ratio
        self._div_targets = [(crossing, True)]

    @property
    def tank_phase(self):
        """Tank phase in periods since construction; rising crossings fall at whole numbers."""
        return self._phase

    @property
    def divider_crossing(self):
        """The tank crossing, as a tank phase, that starts the divider's next rising edge."""
        return next(target for target, rising in self._div_targets if rising)

    @divider_crossing.setter
    def divider_crossing(self, crossing):
        if crossing != int(crossing) or crossing <= self._phase:
            raise ValueError(f"the divider's next crossing {crossing} must be a whole tank phase still ahead")
        self._div_targets = [(int(crossing), True)]

    @property
    def frequency_hz(self):
        return self._frequency(self._state[0], self._blend)

    @property
    def time_error_s(self):
        """Present time less the nearest rising tank crossing, the sampling instant's error at a step."""
        return (self._phase - round(self._phase)) / self.parameters.target_hz

    @time_error_s.setter
    def time_error_s(self, value):
        value = _number(value, "time_error_s")
        if abs(value) >= 0.5 / self.parameters.target_hz:
            raise ValueError(f"a time error of {value:.3e} s is more than half a tank period")
        whole = round(self._phase)
        self._phase = whole + value * self.parameters.target_hz
        if self._div_targets[0][0] <= self._phase:
            self._div_targets = [(target + self.parameters.ratio, rising) for target, rising in self._div_targets]

    # Stepping

    def step(self, controls):
        controls.check()
        p = self.parameters

        # A later reference moves this sampling instant, and every one after it
        self._edges = []
        shift = self.reference_delay_s - self._applied_delay
        if shift < 0:
            raise ValueError("reference_delay_s can only grow")
        if shift > 0:
            self._run_until(self._t + shift)
            self._applied_delay = self.reference_delay_s

        self._controls = controls
        self._tail_mode = int(controls.tail_mode)
        if controls.fll_clear:
            self._flag = False
        start = self._t
        end = start + self._period

        # Sample the tank
        error = self.time_error_s
        cycle = {"time_error_s": error, "frequency_hz": self.frequency_hz, "vtune_v": self._state[0]}
        if controls.ss_en:
            amplitude = (1 - self._blend) * p.sampler_amplitude_v[0] + self._blend * p.sampler_amplitude_v[1]
            charge = p.charge(error, int(controls.trim), amplitude=amplitude)
            self._schedule(start + p.pulse_start_s, "pulse", charge / p.pulse_width_s)
            self._schedule(start + p.pulse_start_s + p.pulse_width_s, "pulse", 0.0)
        self._schedule(start + p.pfd_ref_delay_s, "pfd_ref", None)

        # Walk the period from event to event
        self._run_until(end)
        self._t = end
        self._k += 1

        rising = tuple(t - start for t, edge in self._edges if edge)
        falling = tuple(t - start for t, edge in self._edges if not edge)
        return Cycle(div_rising=rising, div_falling=falling, fll_flag=self._flag, **cycle)

    def _run_until(self, end):
        p = self.parameters
        while self._t < end:
            until = min(end, self._t + self.MAX_PIECE)
            if self._events:
                until = min(until, self._events[0][0])
            target, rising = self._div_targets[0]
            frequency = self._frequency(self._state[0], self._blend)
            crossing = self._t + (target - self._phase) / frequency
            if crossing < until:
                until = max(crossing, self._t + 1e-15)
            self._advance(until - self._t)
            if self._phase >= target - 1e-7:
                when = self._t - (self._phase - target) / self._frequency(self._state[0], self._blend)
                self._div_targets.pop(0)
                following = p.divider_high_periods if rising else p.ratio - p.divider_high_periods
                self._div_targets.append((target + following, not rising))
                self._schedule(when + p.divider_delay_s, "div", rising)
            while self._events and self._events[0][0] <= self._t + 1e-15:
                when, _, kind, value = heapq.heappop(self._events)
                self._handle(when, kind, value)
        self._t = end

    def _frequency(self, vtune, blend):
        p = self.parameters
        band = self._controls.band
        frequency = p.frequency(band, vtune, 0)
        if blend > 0:
            frequency = (1 - blend) * frequency + blend * p.frequency(band, vtune, 1)
        return frequency + self.frequency_offset_hz

    def _current(self):
        p = self.parameters
        current = self._pulse_current + p.leakage(self._state[0])
        controls = self._controls
        enabled = controls.fll_en and (self._guard or not controls.dz_en)
        if enabled:
            current += p.fll_up_a * self._up_late - p.fll_down_a * self._dn_late
        return current

    def _advance(self, duration):
        if duration <= 0:
            return
        p = self.parameters
        blend_start = self._blend
        settle = math.exp(-duration / p.amplitude_settling_s)
        self._blend = self._tail_mode + (self._blend - self._tail_mode) * settle
        state, mean = self._filter.advance(self._state, self._current(), duration, bool(self._controls.preset_en))
        self._state = state
        self._phase += self._frequency(mean, 0.5 * (blend_start + self._blend)) * duration
        self._t += duration

    def _schedule(self, when, kind, value):
        self._sequence += 1
        heapq.heappush(self._events, (when, self._sequence, kind, value))

    def _handle(self, when, kind, value):
        p = self.parameters
        if kind == "pulse":
            self._pulse_current = value
        elif kind == "div":
            self._edges.append((when, value))
            if value:
                self._set(when, up=False)
        elif kind == "pfd_ref":
            self._set(when, up=True)
        elif kind == "reset":
            if self._up:
                self._schedule(when + p.fll_delay_s, "up_late", False)
            if self._dn:
                self._schedule(when + p.fll_delay_s, "dn_late", False)
            self._up = self._dn = False
        elif kind == "dead_zone":
            self._guard = self._up != self._dn
        elif kind == "up_late":
            self._up_late = value
            self._check_flag()
        elif kind == "dn_late":
            self._dn_late = value
            self._check_flag()

    def _set(self, when, up):
        p = self.parameters
        idle = not (self._up or self._dn)
        if up and not self._up:
            self._up = True
            self._schedule(when + p.fll_delay_s, "up_late", True)
        elif not up and not self._dn:
            self._dn = True
            self._schedule(when + p.fll_delay_s, "dn_late", True)
        else:
            return
        if idle:
            zone = p.dead_zone_late_s if up else p.dead_zone_early_s
            self._schedule(when + zone, "dead_zone", None)
        if self._up and self._dn:
            self._schedule(when + p.pfd_reset_s, "reset", None)

    def _check_flag(self):
        controls = self._controls
        active = self._up_late or self._dn_late
        if active and self._guard and controls.fll_en and controls.dz_en and not controls.fll_clear:
            self._flag = True


# Trim table shared with the logic

_CASE = re.compile(r"^\s*case\b")
_ENDCASE = re.compile(r"^\s*endcase\b")
_ENTRY = re.compile(r"^\s*([+-]?\d+)\s*:\s*trim_step\s*=\s*([+-]?\d+)\s*;\s*(//.*)?$")
_DEFAULT = re.compile(r"^\s*default\s*:\s*trim_step\s*=\s*([+-]?\d+)\s*;\s*(//.*)?$")


@dataclass
class TrimTable:
    """Pump trim step by the final band's count offset from 512."""

    steps: dict
    default: int | None = None

    def step(self, offset):
        offset = int(offset)
        if offset in self.steps:
            return self.steps[offset]
        if self.default is None:
            raise ValueError(f"the trim table has no entry for count offset {offset} and no default")
        return self.default

    def trim(self, reset, offset):
        """Trim code that the logic loads: the mode's reset trim plus the step, held to 0 to 15."""
        return min(max(int(reset) + self.step(offset), 0), TRIM_CODES - 1)


def read_trim_table(path):
    """Parse the case statement of rtl/trim_table.svh into a TrimTable."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such trim table")
    steps, default, inside, seen = {}, None, False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        code = line.split("//", 1)[0].strip()
        if not inside:
            if _CASE.match(line):
                if seen:
                    raise ValueError(f"{path}, line {number}: a second case statement")
                inside = seen = True
            continue
        if _ENDCASE.match(line):
            inside = False
            continue
        if not code:
            continue
        entry = _ENTRY.match(line)
        fallback = _DEFAULT.match(line)
        if entry:
            offset, step = int(entry.group(1)), int(entry.group(2))
            if offset in steps:
                raise ValueError(f"{path}, line {number}: count offset {offset} is given twice")
            steps[offset] = step
        elif fallback:
            if default is not None:
                raise ValueError(f"{path}, line {number}: a second default")
            default = int(fallback.group(1))
        else:
            raise ValueError(f"{path}, line {number}: cannot read {line.strip()!r}")
    if not seen:
        raise ValueError(f"{path}: no case statement")
    if inside:
        raise ValueError(f"{path}: the case statement has no endcase")
    if not steps:
        raise ValueError(f"{path}: the case statement holds no entries")
    return TrimTable(steps, default)


# Linearised sampled loop


def _sampled_loop(parameters, trim, mode, vtune):
    """State matrices of the loop sampled at the reference instants.

    The state is (vtune, v1, e). Each period's charge flows as a rectangle
    over the detector pulse, so one period maps x to Phi x + B q.
    """
    p = parameters
    r, c1, c2 = p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f
    kvco = p.kvco(vtune, mode)
    continuous = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [kvco / p.target_hz, 0.0, 0.0]])
    period, start, width = p.period_s, p.pulse_start_s, p.pulse_width_s

    # Integrate a unit current over the pulse
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = continuous
    augmented[0, 3] = 1 / c2
    during = expm(augmented * width)
    after = expm(continuous * (period - start - width))
    transition = expm(continuous * period)
    injection = after @ during[:3, 3] / width
    gain = -p.detector_gain(trim, mode)
    return transition, injection, gain, kvco


def loop_gain(parameters, frequencies, trim, mode=0, vtune=0.6):
    """Open-loop gain of the sampled loop at the given offsets (Hz)."""
    transition, injection, gain, _ = _sampled_loop(parameters, trim, mode, vtune)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    z = np.exp(2j * np.pi * frequencies * parameters.period_s)
    systems = z[:, None, None] * np.eye(3) - transition
    response = np.linalg.solve(systems, np.broadcast_to(injection.astype(complex), (z.size, 3))[..., None])
    return gain * response[:, 2, 0]


def closed_loop(parameters, frequencies, trim, mode=0, vtune=0.6):
    """Closed-loop transfer from reference phase to oscillator phase."""
    gain = loop_gain(parameters, frequencies, trim, mode, vtune)
    return gain / (1 + gain)


def stable(parameters, trim, mode=0, vtune=0.6):
    """True when every pole of the sampled closed loop lies inside the unit circle."""
    transition, injection, gain, _ = _sampled_loop(parameters, trim, mode, vtune)
    closed = transition - gain * np.outer(injection, [0.0, 0.0, 1.0])
    return bool(np.max(np.abs(np.linalg.eigvals(closed))) < 1)


def bandwidth_and_peaking(parameters, trim, mode=0, vtune=0.6, points=4000):
    """Return the -3 dB bandwidth (Hz) and the peaking (dB) of the closed loop."""
    if not stable(parameters, trim, mode, vtune):
        raise ValueError(f"the loop is unstable at trim {trim}, mode {mode}, vtune {vtune} V")
    frequencies = np.geomspace(1e3, parameters.reference_hz / 2, points)
    magnitude = 20 * np.log10(np.abs(closed_loop(parameters, frequencies, trim, mode, vtune)))
    peak = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[peak:] < -3.0)
    if not below.size:
        raise ValueError("the closed loop does not fall 3 dB below the reference Nyquist frequency")
    upper = peak + below[0]
    fraction = (-3.0 - magnitude[upper - 1]) / (magnitude[upper] - magnitude[upper - 1])
    logs = np.log10(frequencies[upper - 1:upper + 1])
    bandwidth = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    return float(bandwidth), float(max(magnitude[peak], 0.0))


def relative_gain(parameters, trim, mode=0, vtune=0.6, nominal=None):
    """Loop gain at crossover against the architecture's nominal loop (detector gain times Kvco)."""
    nominal = Parameters.nominal() if nominal is None else nominal
    here = -parameters.detector_gain(trim, mode) * parameters.kvco(vtune, mode) * parameters.filter_r_ohm
    there = -nominal.detector_gain(8, 0) * nominal.kvco(0.6, 0) * nominal.filter_r_ohm
    return here / there


# Trim over the lock window

LOCK_VTUNE = tuple(round(0.36 + 0.04 * step, 2) for step in range(13))
BANDWIDTH_WINDOW = (2e6, 6e6)
GAIN_WINDOW = (0.6, 1.65)


def bisection(function, low, high, steps=60):
    """The root of function between low and high by bisection, or None where its sign does not change."""
    if function(low) * function(high) > 0:
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def vtune_for_offset(parameters, offset, mode=0, low=0.1, high=1.1):
    """The lock vtune at which the band search sees a count offset, or None outside low to high."""
    return bisection(lambda vtune: parameters.count_offset(vtune, mode) - offset, low, high)


def propose_trim(parameters, offsets=range(-8, 9), low=0.36, high=0.84, points=25):
    """Reset trims of both modes, and one table of trim steps by count offset, centred in the loop's windows.

    parameters is one corner's Parameters or a list of corners, which then
    share the table and the reset trims. Each setting is scored by the
    larger of its bandwidth's and its gain's log distance from the middle of
    its window (2 to 6 MHz, 0.6 to 1.65 of nominal), as a share of the
    window's half width, so a score under 1 meets both. The band search can
    report an offset for any lock vtune whose exact offset lies within one
    count of it, so each entry takes the step whose worst score over those
    vtunes, in both modes and at every corner, is least. Returns (steps,
    reset_switched, reset_constant).
    """
    corners = list(parameters) if isinstance(parameters, (list, tuple)) else [parameters]
    vtunes = np.linspace(low, high, points)
    half_bandwidth = math.log(BANDWIDTH_WINDOW[1] / BANDWIDTH_WINDOW[0]) / 2
    half_gain = math.log(GAIN_WINDOW[1] / GAIN_WINDOW[0]) / 2
    middle_bandwidth = math.sqrt(BANDWIDTH_WINDOW[0] * BANDWIDTH_WINDOW[1])
    middle_gain = math.sqrt(GAIN_WINDOW[0] * GAIN_WINDOW[1])
    exact, miss = {}, {}
    for number, corner in enumerate(corners):
        for mode in (0, 1):
            exact[number, mode] = np.array([corner.count_offset(vtune, mode) for vtune in vtunes])
            for trim in range(TRIM_CODES):
                for index, vtune in enumerate(vtunes):
                    try:
                        bandwidth, _ = bandwidth_and_peaking(corner, trim, mode, vtune, points=800)
                    except ValueError:
                        miss[number, mode, trim, index] = math.inf
                        continue
                    gain = relative_gain(corner, trim, mode, vtune)
                    miss[number, mode, trim, index] = max(
                        abs(math.log(bandwidth / middle_bandwidth)) / half_bandwidth,
                        abs(math.log(gain / middle_gain)) / half_gain)

    def worst(mode, trim, offset):
        found = [miss[number, mode, trim, index] for number in range(len(corners))
                 for index in np.flatnonzero(np.abs(exact[number, mode] - offset) < 1)]
        return max(found, default=None)

    resets = {}
    for mode in (0, 1):
        scores = [(worst(mode, trim, 0), trim) for trim in range(TRIM_CODES)]
        scores = [score for score in scores if score[0] is not None]
        if not scores:
            raise ValueError("no lock vtune between the bounds gives a count offset of 0")
        resets[mode] = min(scores)[1]
    steps = {}
    for offset in offsets:
        scores = []
        for step in range(-TRIM_CODES + 1, TRIM_CODES):
            values = [worst(mode, min(max(resets[mode] + step, 0), TRIM_CODES - 1), offset) for mode in (0, 1)]
            values = [value for value in values if value is not None]
            if values:
                scores.append((max(values), abs(step), step))
        steps[offset] = min(scores)[2] if scores else 0
    return steps, resets[0], resets[1]


def trimmed_loop(parameters, table, resets, vtunes=LOCK_VTUNE, modes=(0, 1)):
    """Bandwidth, peaking and gain after trim at each lock vtune in each mode.

    The band search's count may fall on either whole number either side of
    the exact offset, so both are taken. Returns rows of (mode, vtune,
    offset, trim, bandwidth, peaking, relative gain).
    """
    rows = []
    for mode in modes:
        for vtune in vtunes:
            exact = parameters.count_offset(vtune, mode)
            for offset in sorted({math.floor(exact), math.ceil(exact)}):
                trim = table.trim(resets[mode], offset)
                bandwidth, peaking = bandwidth_and_peaking(parameters, trim, mode, vtune)
                gain = relative_gain(parameters, trim, mode, vtune)
                rows.append((mode, vtune, offset, trim, bandwidth, peaking, gain))
    return rows


_RESET = re.compile(r"\b(trim_switched|trim_constant)\s*<=\s*4'd(\d+)\s*;")


def read_reset_trims(path):
    """Reset values of the switched and constant trim registers in the logic's register block."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such register file")
    found = {}
    for name, value in _RESET.findall(path.read_text()):
        if name in found and found[name] != int(value):
            raise ValueError(f"{path}: {name} is reset to {found[name]} and to {value}")
        found[name] = int(value)
    for name in ("trim_switched", "trim_constant"):
        if name not in found:
            raise ValueError(f"{path}: no reset value for {name}")
        if not 0 <= found[name] < TRIM_CODES:
            raise ValueError(f"{path}: {name} resets to {found[name]}, outside 0 to 15")
    return found["trim_switched"], found["trim_constant"]


# Noise on the linearised loop


def _log_interpolate(offsets, levels_dbc, frequencies):
    return np.interp(np.log(frequencies), np.log(offsets), levels_dbc)


def phase_noise(parameters, frequencies, trim, mode=0, vtune=0.6, oscillator_dbc=None):
    """Single-sideband phase noise (1/Hz) at the output from each source, on the sampled loop's transfer functions.

    The oscillator and the voltage sources on the varactor see the loop's
    high-pass, 1 / (1 + G); the reference, the samplers and the pump enter
    at the detector and see G / (1 + G), the reference multiplied by the
    ratio. oscillator_dbc replaces the parameters' free-running oscillator
    noise when given, on the parameters' offsets. Returns a dict of arrays.
    """
    p = parameters
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    gain = loop_gain(p, frequencies, trim, mode, vtune)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    kvco = p.kvco(vtune, mode)
    boltzmann = BOLTZMANN * p.temperature_k
    oscillator = p.vco_switched_dbc if mode == 0 else p.vco_constant_dbc
    oscillator = oscillator if oscillator_dbc is None else oscillator_dbc
    omega = 2 * math.pi * frequencies

    # Filter resistor, seen on vtune through the capacitor divider
    r, c1, c2 = p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f
    divider = np.abs((c1 / (c1 + c2)) / (1 + 1j * omega * r * c1 * c2 / (c1 + c2))) ** 2
    resistor = kvco ** 2 * 4 * boltzmann * r * divider / (2 * frequencies ** 2)
    buffer = kvco ** 2 * np.interp(np.log(frequencies), np.log(p.noise_offset_hz),
                                   np.square(p.buffer_noise_v_rthz)) / (2 * frequencies ** 2)

    # Detector sources, referred to the time error of each sample
    slope = -p.detector_gain(trim, mode)
    held_slope = slope / (p.detector_gm_s[trim] * p.pulse_width_s)
    sampler = 2 * boltzmann / p.hold_capacitance_f / held_slope ** 2
    pump = p.pump_noise_a2_hz * p.pulse_width_s / 2 / slope ** 2
    detector_phase = (2 * math.pi * p.target_hz) ** 2 * 2 / p.reference_hz / 2

    return {
        "oscillator": 10 ** (_log_interpolate(p.noise_offset_hz, oscillator, frequencies) / 10) * high_pass,
        "reference": 10 ** (_log_interpolate(p.noise_offset_hz, p.reference_dbc, frequencies) / 10)
        * p.ratio ** 2 * low_pass,
        "filter": resistor * high_pass,
        "buffer": buffer * high_pass,
        "sampler": sampler * detector_phase * low_pass,
        "pump": pump * detector_phase * low_pass,
        "output": np.full(frequencies.shape, 10 ** (p.output_floor_dbc / 10)),
    }


def with_oscillator_noise(parameters, offsets, switched_dbc, constant_dbc):
    """Parameters whose noise tables sit on new offsets, with the oscillator's free-running noise replaced."""
    offsets = [float(value) for value in offsets]
    old = np.log(parameters.noise_offset_hz)
    new = np.log(offsets)
    buffer = np.exp(np.interp(new, old, np.log(np.maximum(parameters.buffer_noise_v_rthz, 1e-30))))
    buffer[np.interp(new, old, parameters.buffer_noise_v_rthz) == 0] = 0.0
    return dataclasses.replace(
        parameters, noise_offset_hz=offsets, vco_switched_dbc=[float(value) for value in switched_dbc],
        vco_constant_dbc=[float(value) for value in constant_dbc],
        reference_dbc=np.interp(new, old, parameters.reference_dbc).tolist(), buffer_noise_v_rthz=buffer.tolist())


def jitter_by_source(parameters, trim, mode, vtune, integrate, low=1e4, high=1e8, points=241):
    """Integrated jitter (s) of each source and of the total, with integrate(offsets, dbc, low, high, carrier)."""
    frequencies = np.geomspace(low, high, points)
    levels = phase_noise(parameters, frequencies, trim, mode, vtune)
    total = sum(levels.values())
    shares = {name: integrate(frequencies, 10 * np.log10(np.maximum(level, 1e-300)), low, high, parameters.target_hz)
              for name, level in levels.items()}
    shares["total"] = integrate(frequencies, 10 * np.log10(total), low, high, parameters.target_hz)
    return shares
