"""Bracketed searches"""

import math
from numbers import Real


class SearchError(ValueError):
    """A search whose bracket does not hold the answer."""


class BracketMiss(SearchError):
    """A narrowed bracket that does not hold the answer, so the caller falls back to the full one."""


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
    return _bisect_largest(passes, low, high, resolution)


def largest_passing_near(passes, low, high, resolution):
    """largest_passing on a narrowed bracket, which raises BracketMiss where either end does not hold."""
    _bracket(low, high)
    _positive("resolution", resolution)
    if not passes(low):
        raise BracketMiss(f"does not pass at the bottom of the narrowed bracket, {low:.6g}")
    if passes(high):
        raise BracketMiss(f"still passes at the top of the narrowed bracket, {high:.6g}")
    return _bisect_largest(passes, low, high, resolution)


def _bisect_largest(passes, low, high, resolution):
    # A bracket built as one resolution wide can come out a rounding error
    # wider, which would cost a whole extra step.
    while high - low > resolution * (1 + 1e-9):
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


def least_integer_guided(evaluate, low, high):
    """Return the least integer in [low, high] at which evaluate() passes, on a narrowed bracket.

    evaluate(x) returns (passes, margin). The margin rises with x and
    changes sign near the answer, as a curve's clearance does; only passes
    decides, and the margin only picks the next probe, where the line
    through the margins of the nearest failing and passing points crosses
    zero. While one end keeps moving, the other end's margin is halved at
    each probe (the Illinois rule), and from the sixth such probe on the
    bracket is bisected, so a poor margin costs time, never a wrong answer.
    Raises BracketMiss where high fails or low passes.
    """
    _bracket(low, high)
    if int(low) != low or int(high) != high:
        raise SearchError(f"bracket {low} to {high} is not on integers")
    low, high = int(low), int(high)

    def probe(value):
        found = evaluate(value)
        if not isinstance(found, tuple) or len(found) != 2 or not isinstance(found[0], bool):
            raise SearchError(f"evaluation at {value} gave {found!r}, not a (passes, margin) pair")
        return found[0], float(_real(f"margin at {value}", found[1]))

    passed, top_margin = probe(high)
    if not passed:
        raise BracketMiss(f"does not pass at the top of the narrowed bracket, {high}")
    passed, bottom_margin = probe(low)
    if passed:
        raise BracketMiss(f"passes at the bottom of the narrowed bracket, {low}")

    ends = {False: [low, bottom_margin], True: [high, top_margin]}
    last_moved, repeats = None, 0
    while ends[True][0] - ends[False][0] > 1:
        (fail_at, fail_margin), (pass_at, pass_margin) = ends[False], ends[True]
        if repeats >= 6 or not fail_margin < pass_margin:
            value = (fail_at + pass_at) // 2
        else:
            crossing = fail_at + (pass_at - fail_at) * -fail_margin / (pass_margin - fail_margin)
            value = min(max(math.ceil(crossing), fail_at + 1), pass_at - 1)
        passed, margin = probe(value)
        repeats = repeats + 1 if passed == last_moved else 1
        last_moved = passed
        ends[passed] = [value, margin]
        if repeats >= 2:
            ends[not passed][1] /= 2
    return ends[True][0]
