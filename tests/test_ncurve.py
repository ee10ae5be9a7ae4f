"""N-curve zero, margin and noise lobe tests"""

import math

import numpy as np
import pytest

from sustainbitcells.analysis.ncurve import (BracketMiss, CurveError, NoiseLobes, SearchError, margins, noise_lobes,
                                             noise_lobes_near, write_margin,
                                             zeros)

VDD = 0.6
MICRO = 1e-6
EXACT = 1e-9
RESOLUTION = 0.5e-3


def ncurve(hump_first=40, hump_second=30, dip_first=25, dip_second=35):
    """Piecewise-linear read N-curve with zeros at 0.05, 0.31 and 0.53 V, currents in uA."""
    # Each zero sits halfway along a straight segment between equal and
    # opposite currents and off the sample grid, so linear interpolation
    # finds it exactly. The knots are added to the samples, so the humps and
    # dips are sampled at their peaks.
    knots = np.array([
        (0.00, -20), (0.10, 20), (0.15, hump_first), (0.20, 10), (0.25, hump_second), (0.29, 10),
        (0.33, -10), (0.38, -dip_first), (0.42, -5), (0.46, -dip_second), (0.51, -10), (0.55, 10),
        (0.60, 20),
    ])
    voltage = np.union1d(np.linspace(0.0, VDD, 161), knots[:, 0])
    return voltage, np.interp(voltage, knots[:, 0], knots[:, 1] * MICRO)


def show(label, found):
    print(f"{label}: zeros at {', '.join(f'{value * 1e3:.4f}' for value in found)} mV")


# zeros
def test_zeros_of_bistable_curve():
    found = zeros(*ncurve())
    show("bistable curve", found)

    assert found == pytest.approx([0.05, 0.31, 0.53], abs=EXACT)


def test_zeros_of_monostable_curve():
    voltage = np.linspace(0.0, VDD, 61)
    found = zeros(voltage, (voltage - 0.12) * 1e-4)
    show("monostable line", found)

    assert found == pytest.approx([0.12], abs=EXACT)


def test_touch_without_crossing_is_not_a_zero():
    # Touch zero from below before the low stable point and from above
    # inside the first hump.
    voltage = np.arange(13) * 0.05
    current = np.array([-20, 0, -10, 10, 0, 10, -30, -20, -10, 10, 20, 30, 40]) * MICRO
    found = zeros(voltage, current)
    show("touches at 0.05 and 0.2 V", found)

    assert found == pytest.approx([0.125, 0.2625, 0.425], abs=EXACT)


def test_zero_on_sample_point_is_found_there():
    voltage = np.arange(13) * 0.05
    current = np.array([-20, -10, 10, 30, 20, 0, -30, -20, -10, 10, 20, 30, 40]) * MICRO
    found = zeros(voltage, current)
    show("trip point on the 0.25 V sample", found)

    assert found == pytest.approx([0.075, 0.25, 0.425], abs=EXACT)


@pytest.mark.parametrize("first, last, accepted", [
    (-1e-18, 20e-6, True),
    (0.0, 20e-6, False),
    (-20e-6, 1e-18, True),
    (-20e-6, 0.0, False),
])
def test_curve_must_run_from_negative_to_positive(first, last, accepted):
    voltage, current = ncurve()
    current[0], current[-1] = first, last
    print(f"current from {first:.3g} A to {last:.3g} A")

    if accepted:
        assert zeros(voltage, current).size == 3
    else:
        with pytest.raises(CurveError, match="not from negative to positive"):
            zeros(voltage, current)


@pytest.mark.parametrize("signs, problem", [
    ([-1, 1, -1], "not from negative to positive"),
    ([1, -1, 1], "not from negative to positive"),
    ([-1, 1, -1, 1, -1], "not from negative to positive"),
])
def test_wrong_number_of_sign_changes_is_refused(signs, problem):
    voltage = np.linspace(0.0, VDD, 10 * len(signs))
    current = np.repeat(signs, 10) * 5 * MICRO
    print(f"{len(signs) - 1} sign changes, {signs}")

    with pytest.raises(CurveError, match=problem):
        zeros(voltage, current)


def test_five_zeros_are_kept():
    voltage = np.linspace(0.0, VDD, 60)
    current = np.repeat([-1, 1, -1, 1, -1, 1], 10) * 5 * MICRO
    print("5 sign changes, a third stable state in the middle")

    assert zeros(voltage, current).size == 5


def test_margins_of_five_zeros_use_the_trip_points_next_to_each_end():
    # zeros at 0.05, 0.20, 0.30, 0.40 and 0.55 V, humps of 2, 9, 3 uA and dips of -7 and -4 uA
    voltage = np.linspace(0.0, VDD, 601)
    corners = [0.0, 0.05, 0.125, 0.2, 0.25, 0.3, 0.35, 0.4, 0.475, 0.55, 0.6]
    levels = [-1, 0, 2, 0, -7, 0, 9, 0, -4, 0, 1]
    current = np.interp(voltage, corners, np.array(levels) * MICRO)
    found = margins(voltage, current)
    print(found)

    assert found.svnm == pytest.approx(0.15, abs=EXACT)
    assert found.sinm == pytest.approx(2 * MICRO, rel=1e-6)
    assert found.wtv == pytest.approx(0.15, abs=EXACT)
    assert found.wti == pytest.approx(4 * MICRO, rel=1e-6)


def test_ten_points_are_enough():
    voltage = np.linspace(0.0, VDD, 10)
    found = zeros(voltage, (voltage - 0.3) * 1e-4)
    show("10 points", found)

    assert found == pytest.approx([0.3], abs=EXACT)


def garbled_curves():
    voltage, current = ncurve()
    with_nan = current.copy()
    with_nan[40] = math.nan
    with_inf = voltage.copy()
    with_inf[-1] = math.inf
    repeated = voltage.copy()
    repeated[50] = repeated[49]
    falling = voltage[::-1].copy()
    with_none = list(current)
    with_none[40] = None
    with_word = list(current)
    with_word[40] = "abc"
    with_bool = list(current)
    with_bool[40] = True
    as_text = [f"{value:.6e}" for value in current]
    return [
        pytest.param(voltage, with_nan, id="NaN current"),
        pytest.param(with_inf, current, id="infinite voltage"),
        pytest.param(None, current, id="None voltage"),
        pytest.param(voltage, None, id="None current"),
        pytest.param("0.1", current, id="string voltage"),
        pytest.param(voltage, True, id="bool current"),
        pytest.param([], [], id="empty lists"),
        pytest.param(voltage[:9], current[:9], id="9 points"),
        pytest.param(repeated, current, id="repeated voltage"),
        pytest.param(falling, current, id="falling voltage"),
        pytest.param(voltage, current[:-1], id="unequal lengths"),
        pytest.param(np.vstack([voltage, voltage]), np.vstack([current, current]), id="2-D arrays"),
        pytest.param(voltage, with_none, id="None element"),
        pytest.param(voltage, with_word, id="word element"),
        pytest.param(voltage, with_bool, id="bool element"),
        pytest.param(voltage, as_text, id="current as text"),
    ]


@pytest.mark.parametrize("voltage, current", garbled_curves())
@pytest.mark.parametrize("function", [zeros, margins])
def test_garbled_curve_is_refused(function, voltage, current):
    print(f"{function.__name__} of garbled curve")

    with pytest.raises(CurveError):
        function(voltage, current)


# margins
@pytest.mark.parametrize("humps", [(40, 30), (30, 40)])
@pytest.mark.parametrize("dips", [(25, 35), (35, 25)])
def test_margins_of_piecewise_linear_curve(humps, dips):
    result = margins(*ncurve(*humps, *dips))
    print(f"humps {humps} uA, dips {dips} uA: SVNM {result.svnm * 1e3:.4f} mV, SINM {result.sinm / MICRO:.4f} uA, "
          f"WTV {result.wtv * 1e3:.4f} mV, WTI {result.wti / MICRO:.4f} uA")

    assert result.svnm == pytest.approx(0.26, abs=EXACT)
    assert result.wtv == pytest.approx(0.22, abs=EXACT)
    assert result.sinm == pytest.approx(max(humps) * MICRO, rel=1e-12)
    assert result.wti == pytest.approx(max(dips) * MICRO, rel=1e-12)


def test_margins_refuse_monostable_curve():
    voltage = np.linspace(0.0, VDD, 61)
    print("monostable line")

    with pytest.raises(CurveError, match="single stable state"):
        margins(voltage, (voltage - 0.12) * 1e-4)


# noise lobes
class Latch:
    """Zeros of a latch that is bistable for -high_edge < noise < low_edge."""

    def __init__(self, low_edge, high_edge):
        self.low_edge = low_edge
        self.high_edge = high_edge
        self.asked = []

    def __call__(self, noise):
        self.asked.append(noise)
        if noise >= self.low_edge:
            return np.array([0.55])
        if noise <= -self.high_edge:
            return np.array([0.05])
        return np.array([0.05, 0.3, 0.55])


def report(label, lobes, latch):
    print(f"{label}: low lobe {lobes.low_lobe * 1e3:.3f} mV, high lobe {lobes.high_lobe * 1e3:.3f} mV, "
          f"{len(latch.asked)} calls")


@pytest.mark.parametrize("low_edge, high_edge", [(0.18, 0.15), (0.15, 0.18)])
@pytest.mark.parametrize("resolution", [RESOLUTION, 5e-3])
def test_lobes_of_bistable_latch(low_edge, high_edge, resolution):
    latch = Latch(low_edge, high_edge)
    lobes = noise_lobes(latch, VDD, resolution=resolution)
    report(f"bistable from {-high_edge} to {low_edge} V, resolution {resolution * 1e3} mV", lobes, latch)

    assert isinstance(lobes, NoiseLobes)
    assert low_edge - resolution <= lobes.low_lobe < low_edge
    assert high_edge - resolution <= lobes.high_lobe < high_edge


@pytest.mark.parametrize("low_edge, high_edge", [(0.2, -0.02), (-0.02, 0.2)])
def test_lobes_with_one_state_missing(low_edge, high_edge):
    latch = Latch(low_edge, high_edge)
    lobes = noise_lobes(latch, VDD)
    report(f"bistable from {-high_edge} to {low_edge} V", lobes, latch)

    assert low_edge - RESOLUTION <= lobes.low_lobe < low_edge
    assert high_edge - RESOLUTION <= lobes.high_lobe < high_edge
    assert min(lobes.low_lobe, lobes.high_lobe) < 0 < max(lobes.low_lobe, lobes.high_lobe)


@pytest.mark.parametrize("state", [0.05, 0.55])
def test_latch_that_is_never_bistable_is_refused(state):
    print(f"single zero at {state} V for every noise voltage")

    with pytest.raises(SearchError):
        noise_lobes(lambda noise: np.array([state]), VDD)


@pytest.mark.parametrize("low_edge, high_edge", [(0.0249, -0.0201), (-0.0201, 0.0249)])
def test_bistable_range_between_scan_steps_is_refused(low_edge, high_edge):
    print(f"bistable from {-high_edge} to {low_edge} V, between the 20 and 25 mV scan steps")

    with pytest.raises(SearchError):
        noise_lobes(Latch(low_edge, high_edge), VDD)


@pytest.mark.parametrize("low_edge, high_edge", [(0.35, 0.15), (0.15, 0.35)])
def test_lobe_past_half_vdd_is_refused(low_edge, high_edge):
    print(f"bistable from {-high_edge} to {low_edge} V, past VDD/2")

    with pytest.raises(SearchError, match="still passes"):
        noise_lobes(Latch(low_edge, high_edge), VDD)


@pytest.mark.parametrize("answer", [
    pytest.param([], id="empty list"),
    pytest.param(None, id="None"),
])
def test_garbled_zeros_are_refused(answer):
    print(f"zeros_at returns {answer!r}")

    with pytest.raises((CurveError, SearchError)):
        noise_lobes(lambda noise: answer, VDD)


@pytest.mark.parametrize("vdd", [
    math.nan, math.inf, 0.0, -VDD,
    pytest.param(None, id="None"),
    pytest.param("0.6", id="string"),
    pytest.param(True, id="bool"),
])
def test_garbled_vdd_is_refused(vdd):
    print(f"VDD {vdd!r}")

    with pytest.raises((CurveError, SearchError)):
        noise_lobes(Latch(0.18, 0.15), vdd)


@pytest.mark.parametrize("resolution", [
    math.nan, 0.0, -RESOLUTION,
    pytest.param(math.inf, id="inf"),
    pytest.param(None, id="None"),
    pytest.param("5e-4", id="string"),
    pytest.param(True, id="bool"),
])
def test_garbled_resolution_is_refused(resolution):
    print(f"resolution {resolution!r}")

    with pytest.raises((CurveError, SearchError)):
        noise_lobes(Latch(0.18, 0.15), VDD, resolution=resolution)


# noise lobes about a guess
BELOW = 0.45e-3
ABOVE = 0.05e-3


@pytest.mark.parametrize("low_edge, high_edge", [(0.18003, 0.14960), (0.14960, 0.18003)])
def test_lobes_near_guess_cost_two_curves_each(low_edge, high_edge):
    latch = Latch(low_edge, high_edge)
    lobes = noise_lobes_near(latch, VDD, NoiseLobes(0.18, 0.15) if low_edge > high_edge else NoiseLobes(0.15, 0.18),
                             BELOW, ABOVE, RESOLUTION)
    report(f"bistable from {-high_edge} to {low_edge} V, guessed at the rounded edges", lobes, latch)

    assert low_edge - RESOLUTION <= lobes.low_lobe < low_edge
    assert high_edge - RESOLUTION <= lobes.high_lobe < high_edge
    assert len(latch.asked) == 4


@pytest.mark.parametrize("lobe", ["low", "high"])
@pytest.mark.parametrize("offset, end", [(0.5e-3, "bottom"), (-0.1e-3, "top")])
def test_lobes_near_a_wrong_guess_miss_and_name_the_lobe(lobe, offset, end):
    # The guess lies offset above the true edge of one lobe.
    guess = NoiseLobes(0.18 + (offset if lobe == "low" else 0.0), 0.15 + (offset if lobe == "high" else 0.0))
    print(f"edges 0.18 and 0.15 V, guess {guess}")

    with pytest.raises(BracketMiss, match=f"{lobe} lobe .*the {end} of the narrowed bracket"):
        noise_lobes_near(Latch(0.18, 0.15), VDD, guess, BELOW, ABOVE, RESOLUTION)


def test_lobes_near_a_missing_state():
    latch = Latch(0.2, -0.02)
    lobes = noise_lobes_near(latch, VDD, NoiseLobes(0.2002, -0.0198), BELOW, ABOVE, RESOLUTION)
    report("bistable from 0.02 to 0.2 V", lobes, latch)

    assert 0.2 - RESOLUTION <= lobes.low_lobe < 0.2
    assert -0.02 - RESOLUTION <= lobes.high_lobe < -0.02


@pytest.mark.parametrize("answer", [
    pytest.param([], id="empty list"),
    pytest.param(None, id="None"),
    pytest.param([0.1, 0.2], id="even count"),
])
def test_lobes_near_refuse_garbled_zeros(answer):
    print(f"zeros_at returns {answer!r}")

    with pytest.raises(CurveError):
        noise_lobes_near(lambda noise: answer, VDD, NoiseLobes(0.18, 0.15), BELOW, ABOVE)


@pytest.mark.parametrize("guess, below, above", [
    pytest.param(None, BELOW, ABOVE, id="no guess"),
    pytest.param(NoiseLobes(math.nan, 0.15), BELOW, ABOVE, id="NaN lobe"),
    pytest.param(NoiseLobes(0.18, "0.15"), BELOW, ABOVE, id="string lobe"),
    pytest.param(NoiseLobes(0.18, 0.15), -BELOW, -ABOVE, id="empty bracket"),
    pytest.param(NoiseLobes(0.18, 0.15), None, ABOVE, id="None reach"),
])
def test_lobes_near_refuse_garbled_guess(guess, below, above):
    print(f"guess {guess!r}, reach {below!r} below and {above!r} above")

    with pytest.raises(SearchError) as raised:
        noise_lobes_near(Latch(0.18, 0.15), VDD, guess, below, above)
    assert not isinstance(raised.value, BracketMiss)


# write margin
def write_curve(old_state_gap):
    """N-curve of Q under a write: a dip near 0.5 V that reaches old_state_gap uA below zero."""
    knots = np.array([(-0.05, -30), (0.02, 5), (0.2, 20), (0.5, -old_state_gap), (0.65, 30)])

    # 0.5 V is a sample point, so the bottom of the dip is sampled
    voltage = np.linspace(-0.05, 0.65, 351)
    return voltage, np.interp(voltage, knots[:, 0], knots[:, 1]) * MICRO


@pytest.mark.parametrize("gap", [8.0, 0.5, -0.5, -8.0])
def test_write_margin_follows_the_old_state(gap):
    voltage, current = write_curve(gap)
    found = write_margin(voltage, current, VDD, written_low=True)
    count = zeros(voltage, current).size
    print(f"dip {gap} uA below zero: {count} zeros, margin {found / MICRO:.3f} uA")

    assert found == pytest.approx(-gap * MICRO, abs=EXACT)
    assert (found > 0) == (count == 1)


@pytest.mark.parametrize("gap", [8.0, -8.0])
def test_write_margin_of_a_write_to_one_is_the_mirror(gap):
    voltage, current = write_curve(gap)
    mirrored_voltage, mirrored_current = VDD - voltage[::-1], -current[::-1]
    found = write_margin(mirrored_voltage, mirrored_current, VDD, written_low=False)
    print(f"mirrored dip {gap} uA: margin {found / MICRO:.3f} uA")

    assert found == pytest.approx(write_margin(voltage, current, VDD, written_low=True), abs=EXACT)


@pytest.mark.parametrize("voltage, current, vdd, written_low", [
    pytest.param(np.linspace(0.0, 0.6, 5), np.linspace(-1, 1, 5), VDD, True, id="too short"),
    pytest.param(np.linspace(0.0, 0.6, 20), np.full(20, math.nan), VDD, True, id="NaN current"),
    pytest.param(np.linspace(0.0, 0.6, 20), np.linspace(-1, 1, 20), math.nan, True, id="NaN VDD"),
    pytest.param(np.linspace(0.0, 0.6, 20), np.linspace(-1, 1, 20), VDD, 1, id="int side"),
    pytest.param(np.linspace(0.0, 0.2, 20), np.linspace(-1, 1, 20), VDD, True, id="below VDD/2"),
    pytest.param(None, np.linspace(-1, 1, 20), VDD, True, id="no voltage"),
])
def test_write_margin_refuses_garbled_curve(voltage, current, vdd, written_low):
    print(f"write margin of a garbled input, VDD {vdd!r}, written_low {written_low!r}")

    with pytest.raises(CurveError):
        write_margin(voltage, current, vdd, written_low)
