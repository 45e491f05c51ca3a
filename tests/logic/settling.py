"""Settling time of a loop's time error."""

import math


def settling_time(times_s, errors_s, zeros_s, closed, limit_s=5e-12):
    """Return the time from which every error stays within limit_s of its zero while the loop is closed.

    Each list holds one entry a reference period. The answer is the time of
    the first period of the final run of settled periods, or None when the
    last period is not settled.
    """
    count = len(times_s)
    if count == 0:
        raise ValueError("no periods to judge")
    for name, values in (("errors", errors_s), ("zeros", zeros_s), ("closed", closed)):
        if len(values) != count:
            raise ValueError(f"{len(values)} {name} for {count} times")
    for name, values in (("times", times_s), ("errors", errors_s), ("zeros", zeros_s)):
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"the {name} hold a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(times_s, times_s[1:])):
        raise ValueError("the times do not increase")
    if not limit_s > 0:
        raise ValueError(f"the limit must be positive, not {limit_s}")

    settled = None
    for time, error, zero, on in zip(times_s, errors_s, zeros_s, closed):
        if on and abs(error - zero) < limit_s:
            if settled is None:
                settled = time
        else:
            settled = None
    return settled
