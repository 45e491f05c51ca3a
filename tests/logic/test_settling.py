"""Settling time of the logic bench."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from settling import settling_time  # noqa: E402

PERIOD = 5e-9
TAU = 1e-6


def decay(start, zero=0.0, count=1000):
    times = [k * PERIOD for k in range(count)]
    errors = [zero + start * math.exp(-t / TAU) for t in times]
    return times, errors, [zero] * count, [True] * count


def first_after(times, instant):
    return min(t for t in times if t >= instant)


def test_decay_settles_at_known_time():
    times, errors, zeros, closed = decay(20e-12)
    # 20 ps falls under 5 ps at tau ln 4; a limit twice as wide would give tau ln 2
    assert settling_time(times, errors, zeros, closed) == pytest.approx(first_after(times, TAU * math.log(4)))


def test_distance_is_taken_from_the_zero_charge_phase():
    times, errors, zeros, closed = decay(-20e-12, zero=3e-12)
    assert settling_time(times, errors, zeros, closed) == pytest.approx(first_after(times, TAU * math.log(4)))
    flipped = [-zero for zero in zeros]
    assert settling_time(times, errors, flipped, closed) is None


def test_late_excursion_restarts_the_count():
    times, errors, zeros, closed = decay(20e-12)
    errors[600] = 6e-12
    assert settling_time(times, errors, zeros, closed) == pytest.approx(times[601])
    errors[600] = -6e-12
    assert settling_time(times, errors, zeros, closed) == pytest.approx(times[601])


def test_open_loop_periods_do_not_count():
    times, errors, zeros, closed = decay(0.0)
    closed[:300] = [False] * 300
    assert settling_time(times, errors, zeros, closed) == pytest.approx(times[300])


def test_unsettled_end_gives_none():
    times, errors, zeros, closed = decay(20e-12)
    errors[-1] = 5e-12
    assert settling_time(times, errors, zeros, closed) is None


def test_garbled_input_fails():
    times, errors, zeros, closed = decay(20e-12, count=10)
    with pytest.raises(ValueError, match="no periods"):
        settling_time([], [], [], [])
    with pytest.raises(ValueError, match="9 errors for 10 times"):
        settling_time(times, errors[:-1], zeros, closed)
    with pytest.raises(ValueError, match="errors hold a value that is not a finite number"):
        settling_time(times, errors[:-1] + [math.nan], zeros, closed)
    with pytest.raises(ValueError, match="times do not increase"):
        settling_time(times[::-1], errors, zeros, closed)
    with pytest.raises(ValueError, match="limit must be positive"):
        settling_time(times, errors, zeros, closed, limit_s=0.0)
