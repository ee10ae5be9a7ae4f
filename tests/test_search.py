"""Bracketed search tests"""

import math

import pytest

from sustainbitcells.analysis.search import (BracketMiss, SearchError, first_passing, largest_passing,
                                             largest_passing_near, least_integer, least_integer_guided)

RESOLUTION = 1e-3


class Counted:
    """Threshold predicate that records every value it is asked about."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.asked = []

    def __call__(self, value):
        self.asked.append(value)
        return value >= self.threshold


# least integer
@pytest.mark.parametrize("answer", [3, 4, 10, 16, 17])
def test_least_integer_finds_answer_anywhere_in_bracket(answer):
    passes = Counted(answer)
    found = least_integer(passes, 3, 17)
    print(f"answer {answer} in [3, 17]: found {found} after {len(passes.asked)} calls")

    assert found == answer
    assert len(passes.asked) <= 2 + math.ceil(math.log2(14))


@pytest.mark.parametrize("answer", [4, 5])
def test_least_integer_on_two_point_bracket(answer):
    found = least_integer(Counted(answer), 4, 5)
    print(f"answer {answer} in [4, 5]: found {found}")

    assert found == answer


def test_least_integer_accepts_whole_floats():
    found = least_integer(Counted(7), 0.0, 12.0)
    print(f"bracket 0.0 to 12.0: found {found!r}")

    assert found == 7
    assert isinstance(found, int)


def test_least_integer_refuses_to_return_top_that_fails():
    passes = Counted(18)
    print("answer 18 above the bracket [3, 17]")

    with pytest.raises(SearchError, match="top of the bracket, 17"):
        least_integer(passes, 3, 17)
    assert passes.asked == [17]


@pytest.mark.parametrize("low, high", [(5, 5), (6, 5), (2.5, 8), (2, 8.5)])
def test_least_integer_refuses_bad_bracket(low, high):
    print(f"bracket {low} to {high}")

    with pytest.raises(SearchError):
        least_integer(Counted(5), low, high)


# largest passing value
@pytest.mark.parametrize("answer", [0.2e-3, 0.9e-3, 0.37, 1.0 - 0.9e-3, 1.0 - 0.2e-3])
@pytest.mark.parametrize("closed", [True, False])
def test_largest_passing_stays_within_resolution_below_answer(answer, closed):
    def passes(value):
        return value <= answer if closed else value < answer

    found = largest_passing(passes, 0.0, 1.0, RESOLUTION)
    print(f"answer {answer:.6f} ({'closed' if closed else 'open'}) in [0, 1]: found {found:.6f}")

    assert passes(found)
    assert answer - RESOLUTION <= found <= answer


@pytest.mark.parametrize("low, high", [(0.6, 1.0), (0.0, 0.4)])
def test_largest_passing_refuses_bracket_without_answer(low, high):
    print(f"answer 0.5 outside [{low}, {high}]")

    with pytest.raises(SearchError, match="bottom of the bracket" if low > 0.5 else "top of the bracket"):
        largest_passing(lambda value: value <= 0.5, low, high, RESOLUTION)


# first passing value
@pytest.mark.parametrize("threshold, expected", [
    (0.0, 0.0), (0.001, 0.005), (0.005, 0.005), (0.1725, 0.175), (0.2951, 0.3), (0.3, 0.3),
])
def test_first_passing_returns_first_step_at_or_past_threshold(threshold, expected):
    found = first_passing(lambda value: value >= threshold, 0.0, 0.3, 0.005)
    print(f"threshold {threshold} V on 5 mV steps to 0.3 V: found {found:.6f}")

    assert found == pytest.approx(expected, abs=1e-12)


def test_first_passing_refuses_threshold_past_stop():
    print("threshold 0.3025 V past the last 5 mV step at 0.3 V")

    with pytest.raises(SearchError, match="does not pass anywhere"):
        first_passing(lambda value: value >= 0.3025, 0.0, 0.3, 0.005)


# garbled input
def least_call(low, high):
    return least_integer(lambda value: value >= 0, low, high)


def largest_call(low, high):
    return largest_passing(lambda value: value < 0.5, low, high, RESOLUTION)


def first_call(low, high):
    return first_passing(lambda value: value >= 0.5, low, high, 0.25)


SEARCHES = {"least_integer": (least_call, -5, 5), "largest_passing": (largest_call, -1.0, 2.0),
            "first_passing": (first_call, -1.0, 2.0)}


def bound_cases():
    # Put the bool inside the bracket so that only a type check can refuse it.
    cases = []
    for search in SEARCHES:
        for position in ("low", "high"):
            flag = position == "high"
            values = [("NaN", math.nan), ("infinity", math.inf), ("None", None), ("string", "1"), ("bool", flag)]
            for kind, value in values:
                name = f"{search}-{position}-{kind}"
                cases.append(pytest.param((search, position, value), id=name))
    return cases


@pytest.mark.parametrize("case", bound_cases())
def test_garbled_bound_is_refused(case):
    search, position, value = case
    call, low, high = SEARCHES[search]
    bracket = (value, high) if position == "low" else (low, value)
    print(f"{search} bracket {bracket!r}")

    with pytest.raises(SearchError):
        call(*bracket)


@pytest.mark.parametrize("resolution", [
    math.nan, 0.0, -RESOLUTION,
    pytest.param(math.inf, id="inf"),
    pytest.param(None, id="None"),
    pytest.param("1e-3", id="string"),
    pytest.param(True, id="bool"),
])
def test_largest_passing_refuses_garbled_resolution(resolution):
    print(f"resolution {resolution!r}")

    with pytest.raises(SearchError):
        largest_passing(lambda value: value < 0.5, -1.0, 2.0, resolution)


@pytest.mark.parametrize("step", [
    math.nan, math.inf, 0.0, -0.25,
    pytest.param(None, id="None"),
    pytest.param("0.25", id="string"),
    pytest.param(True, id="bool"),
])
def test_first_passing_refuses_garbled_step(step):
    print(f"step {step!r}")

    with pytest.raises(SearchError):
        first_passing(lambda value: value >= 0.5, -1.0, 2.0, step)


# narrowed bracket of a largest passing value
@pytest.mark.parametrize("answer", [0.4002, 0.4004, 0.40049])
def test_largest_passing_near_takes_bracket_that_holds(answer):
    asked = []

    def below(value):
        asked.append(value)
        return value < answer

    found = largest_passing_near(below, 0.4, 0.4005, 0.5e-3)
    print(f"answer {answer} in [0.4, 0.4005]: found {found} after {len(asked)} calls")

    assert found == 0.4
    assert asked == [0.4, 0.4005]


def test_largest_passing_near_bisects_a_wider_bracket():
    found = largest_passing_near(lambda value: value < 0.4012, 0.4, 0.402, 0.5e-3)
    print(f"answer 0.4012 in [0.4, 0.402]: found {found}")

    assert 0.4012 - 0.5e-3 <= found < 0.4012


@pytest.mark.parametrize("answer, end", [(0.3999, "bottom"), (0.4006, "top")])
def test_largest_passing_near_misses_at_either_end(answer, end):
    print(f"answer {answer} outside [0.4, 0.4005]")

    with pytest.raises(BracketMiss, match=f"the {end} of the narrowed bracket"):
        largest_passing_near(lambda value: value < answer, 0.4, 0.4005, 0.5e-3)


def test_bracket_miss_is_a_search_error():
    # A caller that does not fall back still stops on a miss.
    assert issubclass(BracketMiss, SearchError)


# guided least integer
class Margin:
    """Threshold predicate with a margin, recording every value it is asked about."""

    def __init__(self, answer, margin):
        self.answer = answer
        self.margin = margin
        self.asked = []

    def __call__(self, value):
        self.asked.append(value)
        return value >= self.answer, float(self.margin(value))


def linear(answer):
    return lambda value: value - answer + 0.5


def convex(answer):
    # A margin that bends like the write N-curve's at ss, steep below the answer.
    return lambda value: (value - answer + 0.5) * (3.0 if value < answer else 0.4)


@pytest.mark.parametrize("shape", [linear, convex])
@pytest.mark.parametrize("answer", [-63, -62, -50, -33, -2, -1, 0])
def test_guided_least_integer_finds_answer_anywhere_in_bracket(shape, answer):
    evaluate = Margin(answer, shape(answer))
    found = least_integer_guided(evaluate, -64, 0)
    print(f"{shape.__name__} margin, answer {answer} in [-64, 0]: found {found} after {evaluate.asked}")

    assert found == answer
    assert len(evaluate.asked) <= 2 + 2 * math.ceil(math.log2(64))


@pytest.mark.parametrize("answer", [0, -1])
def test_guided_least_integer_near_the_top_is_cheap(answer):
    evaluate = Margin(answer, linear(answer))
    found = least_integer_guided(evaluate, -64, 0)
    print(f"answer {answer} in [-64, 0]: found {found} after {evaluate.asked}")

    assert found == answer
    assert len(evaluate.asked) <= 4


@pytest.mark.parametrize("margin", [
    pytest.param(lambda value: 1.0, id="flat"),
    pytest.param(lambda value: -value, id="falling"),
    pytest.param(lambda value: math.sin(value), id="wavy"),
])
@pytest.mark.parametrize("answer", [-60, -17, -1])
def test_guided_least_integer_is_right_with_a_misleading_margin(margin, answer):
    evaluate = Margin(answer, margin)
    found = least_integer_guided(evaluate, -64, 0)
    print(f"answer {answer} in [-64, 0]: found {found} after {len(evaluate.asked)} calls")

    assert found == answer


@pytest.mark.parametrize("answer, end", [(1, "does not pass at the top"), (-64, "passes at the bottom"),
                                         (-70, "passes at the bottom")])
def test_guided_least_integer_misses_at_either_end(answer, end):
    evaluate = Margin(answer, linear(answer))
    print(f"answer {answer} for the bracket [-64, 0]")

    with pytest.raises(BracketMiss, match=end):
        least_integer_guided(evaluate, -64, 0)
    assert len(evaluate.asked) <= 2


@pytest.mark.parametrize("given", [
    pytest.param(True, id="bare bool"),
    pytest.param((True,), id="one item"),
    pytest.param((1, 0.5), id="int for passes"),
    pytest.param((True, math.nan), id="NaN margin"),
    pytest.param((True, None), id="None margin"),
    pytest.param((True, "0.5"), id="string margin"),
    pytest.param(None, id="None"),
])
def test_guided_least_integer_refuses_garbled_evaluation(given):
    print(f"evaluation gives {given!r}")

    with pytest.raises(SearchError) as raised:
        least_integer_guided(lambda value: given, -64, 0)
    assert not isinstance(raised.value, BracketMiss)


@pytest.mark.parametrize("low, high", [(5, 5), (6, 5), (2.5, 8), (2, 8.5), (math.nan, 8), (2, None)])
def test_guided_least_integer_refuses_bad_bracket(low, high):
    print(f"bracket {low!r} to {high!r}")

    with pytest.raises(SearchError):
        least_integer_guided(Margin(5, linear(5)), low, high)
