"""Bracketed searches"""

import math
from numbers import Real


class SearchError(ValueError):
    """A search whose bracket does not hold the answer."""


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise SearchError(f"{name} is not a finite number: {value!r}")
    return value


def _bracket(low, high):
    _real("bottom of the bracket", low)
    _real("top of the bracket", high)
    if low >= high:
        raise SearchError(f"empty bracket from {low} to {high}")


def _positive(name, value):
    if not _real(name, value) > 0:
        raise SearchError(f"{name} {value} is not positive")


def least_integer(passes, low, high):
    """Return the least integer in [low, high] at which passes() holds.

    passes() must fail below the answer and hold from it on. A search that
    does not pass at the top of its bracket raises, never returns high.
    """
    _bracket(low, high)
    if int(low) != low or int(high) != high:
        raise SearchError(f"bracket {low} to {high} is not on integers")
    low, high = int(low), int(high)
    if not passes(high):
        raise SearchError(f"does not pass even at the top of the bracket, {high}")
    if passes(low):
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def largest_passing(passes, low, high, resolution):
    """Return the largest value in [low, high] at which passes() holds, within resolution below it.

    passes() must hold at low and fail at high.
    """
    _bracket(low, high)
    _positive("resolution", resolution)
    if not passes(low):
        raise SearchError(f"does not pass at the bottom of the bracket, {low:.6g}")
    if passes(high):
        raise SearchError(f"still passes at the top of the bracket, {high:.6g}")
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def first_passing(passes, start, stop, step):
    """Return the first value from start to stop, in steps, at which passes() holds."""
    _bracket(start, stop)
    _positive("step", step)
    count = int(math.floor((stop - start) / step + 1e-9))
    for index in range(count + 1):
        value = start + index * step
        if passes(value):
            return value
    raise SearchError(f"does not pass anywhere from {start:.6g} to {stop:.6g}")
