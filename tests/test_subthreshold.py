"""Subthreshold extraction tests"""

import math

import numpy as np
import pytest

from sustainbitcells.analysis.subthreshold import (THERMAL_VOLTAGE, SubthresholdError, current_at,
                                                   dibl, drain_factor, pelgrom, reference_current,
                                                   sample_sigma, swing, threshold_voltage)

I0 = 2.5e-10
S = 0.085
ETA = 0.06
LOW_DRAIN = 0.1
HIGH_DRAIN = 0.6
WINDOW = (1e-9, 1e-7)
VGS = np.linspace(0.0, 0.6, 601)


def equation_1(vgs, vds, i0=I0, swing_v=S, eta=ETA):
    return i0 * 10 ** ((vgs + eta * vds) / swing_v) * -np.expm1(-vds / THERMAL_VOLTAGE)


def gate_for(current, vds, i0=I0, swing_v=S, eta=ETA):
    """Return the gate voltage at which Eq. (1) carries a current."""
    return swing_v * math.log10(current / (i0 * drain_factor(vds))) - eta * vds


# Eq. (1) by hand

def test_thermal_voltage_at_27_c():
    print(f"Uth = {THERMAL_VOLTAGE * 1e3:.4f} mV")

    assert THERMAL_VOLTAGE == pytest.approx(0.025865, abs=1e-6)


@pytest.mark.parametrize("vds", [LOW_DRAIN, HIGH_DRAIN])
def test_swing_of_equation_1(vds):
    fit = swing(VGS, equation_1(VGS, vds), WINDOW)
    print(f"Vds {vds} V: S {fit.swing * 1e3:.4f} mV/dec over {fit.points} points, "
          f"residual {fit.residual:.2e} dec")

    assert fit.swing == pytest.approx(S, rel=1e-9)
    assert fit.points == pytest.approx(2 * S * 1000, abs=2)
    assert fit.residual < 1e-9


@pytest.mark.parametrize("swing_v", [0.065, 0.17])
def test_swing_follows_the_curve(swing_v):
    fit = swing(VGS, equation_1(VGS, LOW_DRAIN, swing_v=swing_v), WINDOW)
    print(f"built with {swing_v * 1e3:.0f} mV/dec, found {fit.swing * 1e3:.4f}")

    assert fit.swing == pytest.approx(swing_v, rel=1e-9)


@pytest.mark.parametrize("eta", [ETA, 0.16, 0.0, -0.02])
def test_dibl_of_equation_1(eta):
    at = gate_for(1e-8, LOW_DRAIN, eta=eta)
    found = dibl(VGS, equation_1(VGS, LOW_DRAIN, eta=eta), LOW_DRAIN,
                 equation_1(VGS, HIGH_DRAIN, eta=eta), HIGH_DRAIN, S, at)
    print(f"built with eta {eta * 1e3:.0f} mV/V, found {found * 1e3:.4f} at Vgs {at:.4f} V")

    assert found == pytest.approx(eta, rel=1e-9, abs=1e-12)


def test_dibl_removes_the_drain_factor():
    # At 20 mV the drain factor is 0.54, so a forgotten factor shifts eta by
    # about a third of its value.
    low = 0.02
    found = dibl(VGS, equation_1(VGS, low), low, equation_1(VGS, HIGH_DRAIN), HIGH_DRAIN, S, 0.2)
    print(f"Vds {low} and {HIGH_DRAIN} V: eta {found * 1e3:.4f} mV/V")

    assert found == pytest.approx(ETA, rel=1e-9)


def test_dibl_does_not_depend_on_the_order_of_the_sweeps():
    low = equation_1(VGS, LOW_DRAIN)
    high = equation_1(VGS, HIGH_DRAIN)
    forward = dibl(VGS, low, LOW_DRAIN, high, HIGH_DRAIN, S, 0.2)
    reverse = dibl(VGS, high, HIGH_DRAIN, low, LOW_DRAIN, S, 0.2)
    print(f"eta {forward * 1e3:.4f} and {reverse * 1e3:.4f} mV/V")

    assert forward == pytest.approx(reverse, rel=1e-12)
    assert forward == pytest.approx(ETA, rel=1e-9)


@pytest.mark.parametrize("vds", [LOW_DRAIN, HIGH_DRAIN])
@pytest.mark.parametrize("at", [0.0, 0.25])
def test_reference_current_of_equation_1(vds, at):
    found = reference_current(VGS, equation_1(VGS, vds), vds, S, ETA, at_vgs=at)
    print(f"Vds {vds} V, Vgs {at} V: I0 {found:.6e} A")

    assert found == pytest.approx(I0, rel=1e-9)


def test_reference_current_with_eta_of_wrong_sign_is_wrong():
    found = reference_current(VGS, equation_1(VGS, HIGH_DRAIN), HIGH_DRAIN, S, -ETA)
    print(f"eta of the wrong sign: I0 {found:.4e} A against {I0:.4e} A")

    assert found / I0 == pytest.approx(10 ** (2 * ETA * HIGH_DRAIN / S), rel=1e-9)


def test_whole_extraction_of_equation_1():
    low = equation_1(VGS, LOW_DRAIN)
    high = equation_1(VGS, HIGH_DRAIN)
    found_swing = swing(VGS, low, WINDOW).swing
    at = threshold_voltage(VGS, low, math.sqrt(WINDOW[0] * WINDOW[1]))
    found_eta = dibl(VGS, low, LOW_DRAIN, high, HIGH_DRAIN, found_swing, at)
    found_i0 = reference_current(VGS, low, LOW_DRAIN, found_swing, found_eta)
    print(f"S {found_swing * 1e3:.4f} mV/dec, eta {found_eta * 1e3:.4f} mV/V, I0 {found_i0:.4e} A")

    assert found_swing == pytest.approx(S, rel=1e-9)
    assert found_eta == pytest.approx(ETA, rel=1e-9)
    assert found_i0 == pytest.approx(I0, rel=1e-9)


@pytest.mark.parametrize("level", [1e-9, 1e-7, 4.2e-8])
def test_threshold_voltage_of_equation_1(level):
    found = threshold_voltage(VGS, equation_1(VGS, HIGH_DRAIN), level)
    expected = gate_for(level, HIGH_DRAIN)
    print(f"{level:.1e} A at {found:.6f} V, by hand {expected:.6f} V")

    assert found == pytest.approx(expected, abs=1e-9)


def test_current_at_a_gate_voltage():
    current = equation_1(VGS, HIGH_DRAIN)
    print("current at 0, 0.3005 and 0.6 V")

    assert current_at(VGS, current, 0.0) == pytest.approx(current[0], rel=1e-12)
    assert current_at(VGS, current, 0.6) == pytest.approx(current[-1], rel=1e-12)
    assert current_at(VGS, current, 0.3005) == pytest.approx(
        equation_1(0.3005, HIGH_DRAIN), rel=1e-9)


# window limits

def test_window_limits_in_either_order():
    current = equation_1(VGS, LOW_DRAIN)
    forward = swing(VGS, current, WINDOW)
    reverse = swing(VGS, current, WINDOW[::-1])
    print(f"S {forward.swing * 1e3:.4f} and {reverse.swing * 1e3:.4f} mV/dec")

    assert forward == reverse


def test_points_just_past_the_window_are_left_out():
    # The curve bends to 300 mV/dec outside the window, so a point taken from
    # past either limit pulls the fitted swing away from S.
    start = gate_for(WINDOW[0], LOW_DRAIN)
    end = gate_for(WINDOW[1], LOW_DRAIN)
    inside = np.linspace(start, end, 41)
    vgs = np.concatenate([[start - 0.05, start - 1e-5], inside, [end + 1e-5, end + 0.05]])
    log_current = np.interp(vgs, [start - 1.0, start, end, end + 1.0],
                            [math.log10(WINDOW[0]) - 1.0 / 0.3, math.log10(WINDOW[0]),
                             math.log10(WINDOW[1]), math.log10(WINDOW[1]) + 1.0 / 0.3])
    fit = swing(vgs, 10 ** log_current, WINDOW)
    print(f"S {fit.swing * 1e3:.4f} mV/dec over {fit.points} points")

    assert fit.points == 41
    assert fit.swing == pytest.approx(S, rel=1e-6)


@pytest.mark.parametrize("limit", [0, 1])
@pytest.mark.parametrize("factor, spans", [(0.99, False), (1.01, True)])
def test_curve_must_span_the_window(limit, factor, spans):
    # Cut the sweep just short of a limit or just past it.
    if limit == 1:
        end = gate_for(WINDOW[1] * factor, LOW_DRAIN)
        vgs = np.linspace(0.0, end, 400)
    else:
        start = gate_for(WINDOW[0] / factor, LOW_DRAIN)
        vgs = np.linspace(start, 0.6, 400)
    current = equation_1(vgs, LOW_DRAIN)
    print(f"curve from {current[0]:.4e} to {current[-1]:.4e} A, window {WINDOW}")

    if spans:
        assert swing(vgs, current, WINDOW).swing == pytest.approx(S, rel=1e-9)
    else:
        with pytest.raises(SubthresholdError, match="does not span"):
            swing(vgs, current, WINDOW)


@pytest.mark.parametrize("shift", [-1.0, 1.0])
def test_curve_outside_the_window_is_refused(shift):
    # shift the whole curve 12 decades below or above the window
    current = equation_1(VGS, LOW_DRAIN) * 10 ** (12 * shift)
    print(f"curve from {current[0]:.3e} to {current[-1]:.3e} A")

    with pytest.raises(SubthresholdError):
        swing(VGS, current, WINDOW)


def test_curve_that_jumps_over_the_window_is_refused():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    current = np.array([1e-12, 1e-10, 1e-6, 1e-5])
    print(f"currents {current}")

    with pytest.raises(SubthresholdError, match="no point"):
        swing(vgs, current, WINDOW)


def test_too_few_points_in_the_window_are_refused():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    current = np.array([1e-12, 2e-9, 5e-8, 1e-5])
    print(f"currents {current}")

    with pytest.raises(SubthresholdError, match="at least 3"):
        swing(vgs, current, WINDOW)


def test_falling_current_in_the_window_is_refused():
    vgs = np.linspace(0.0, 0.5, 6)
    current = np.array([1e-12, 2e-9, 5e-8, 3e-8, 8e-8, 1e-5])
    print(f"currents {current}")

    with pytest.raises(SubthresholdError):
        swing(vgs, current, WINDOW)


@pytest.mark.parametrize("window", [(1e-8, 1e-8), (0.0, 1e-7), (-1e-9, 1e-7), (math.nan, 1e-7),
                                    (1e-9,), None, "1e-9 1e-7"])
def test_unusable_window_is_refused(window):
    print(f"window {window!r}")

    with pytest.raises(SubthresholdError):
        swing(VGS, equation_1(VGS, LOW_DRAIN), window)


# threshold crossing

def test_threshold_of_a_curve_that_rises_twice_is_refused():
    # up through the level, back below it, and up again
    current = np.concatenate([equation_1(VGS[:300], LOW_DRAIN), equation_1(VGS[:301], LOW_DRAIN)])
    vgs = np.linspace(0.0, 0.6, current.size)
    print("two rising parts, level 1e-8 A")

    with pytest.raises(SubthresholdError, match="3 times"):
        threshold_voltage(vgs, current, 1e-8)


@pytest.mark.parametrize("level", [1e-14, 1.0])
def test_threshold_outside_the_curve_is_refused(level):
    print(f"level {level:.0e} A")

    with pytest.raises(SubthresholdError, match="stays"):
        threshold_voltage(VGS, equation_1(VGS, LOW_DRAIN), level)


def test_threshold_of_a_falling_curve_is_refused():
    print("falling curve")

    with pytest.raises(SubthresholdError, match="falls"):
        threshold_voltage(VGS, equation_1(VGS, LOW_DRAIN)[::-1], 1e-8)


@pytest.mark.parametrize("level", [0.0, -1e-8, math.nan, None])
def test_unusable_threshold_level_is_refused(level):
    print(f"level {level!r}")

    with pytest.raises(SubthresholdError):
        threshold_voltage(VGS, equation_1(VGS, LOW_DRAIN), level)


# garbled sweeps

GOOD = equation_1(VGS, LOW_DRAIN)
GARBLED = {
    "missing sweep": (None, GOOD),
    "missing current": (VGS, None),
    "empty": ([], []),
    "one point": ([0.3], [1e-8]),
    "NaN current": (VGS, np.where(VGS == 0.3, math.nan, GOOD)),
    "infinite gate": (np.where(VGS == 0.3, math.inf, VGS), GOOD),
    "decreasing sweep": (VGS[::-1], GOOD),
    "repeated gate voltage": (np.where(VGS == 0.301, 0.3, VGS), GOOD),
    "negative current": (VGS, np.where(VGS == 0.3, -1e-8, GOOD)),
    "zero current": (VGS, np.where(VGS == 0.3, 0.0, GOOD)),
    "unequal lengths": (VGS[:-1], GOOD),
    "two dimensions": (np.vstack([VGS, VGS]), np.vstack([GOOD, GOOD])),
    "text": ("0 0.1 0.2", GOOD[:3]),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_sweep_is_refused_everywhere(case):
    vgs, current = GARBLED[case]
    print(f"{case}: refused by every function")

    with pytest.raises(SubthresholdError):
        swing(vgs, current, WINDOW)
    with pytest.raises(SubthresholdError):
        threshold_voltage(vgs, current, 1e-8)
    with pytest.raises(SubthresholdError):
        current_at(vgs, current, 0.0)
    with pytest.raises(SubthresholdError):
        reference_current(vgs, current, LOW_DRAIN, S, ETA)
    with pytest.raises(SubthresholdError):
        dibl(vgs, current, LOW_DRAIN, equation_1(VGS, HIGH_DRAIN), HIGH_DRAIN, S, 0.2)


@pytest.mark.parametrize("at", [-0.001, 0.601, math.nan])
def test_gate_voltage_outside_the_sweep_is_refused(at):
    print(f"Vgs {at} V")

    with pytest.raises(SubthresholdError):
        current_at(VGS, GOOD, at)
    with pytest.raises(SubthresholdError):
        reference_current(VGS, GOOD, LOW_DRAIN, S, ETA, at_vgs=at)


@pytest.mark.parametrize("vds_a, vds_b, swing_v", [
    (0.1, 0.1, S), (0.0, 0.6, S), (-0.1, 0.6, S), (0.1, 0.6, 0.0), (0.1, 0.6, -S),
    (0.1, math.nan, S), (None, 0.6, S),
])
def test_unusable_dibl_inputs_are_refused(vds_a, vds_b, swing_v):
    print(f"Vds {vds_a} and {vds_b} V, S {swing_v}")

    with pytest.raises(SubthresholdError):
        dibl(VGS, GOOD, vds_a, equation_1(VGS, HIGH_DRAIN), vds_b, swing_v, 0.2)


# spread and Pelgrom line

def test_sample_sigma_by_hand():
    print("sigma of 1, 2, 3, 4 with n - 1")

    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)
    assert sample_sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)


@pytest.mark.parametrize("values", [None, [], [0.01], [0.01, math.nan], [[0.01, 0.02]], "ab"])
def test_unusable_samples_are_refused(values):
    print(f"samples {values!r}")

    with pytest.raises(SubthresholdError):
        sample_sigma(values)


def test_pelgrom_line_by_hand():
    # 5.456 mV um over sqrt(W L)
    lengths = np.array([0.15, 0.25, 0.35, 0.6])
    widths = np.full(lengths.size, 0.42)
    sigmas = 5.456e-3 / np.sqrt(widths * lengths)
    found = pelgrom(widths, lengths, sigmas)
    print(f"A_Vt {found * 1e3:.4f} mV um")

    assert found == pytest.approx(5.456e-3, rel=1e-9)


def test_pelgrom_line_in_either_order():
    lengths = np.array([0.15, 0.6])
    widths = np.array([0.42, 0.42])
    sigmas = np.array([0.020, 0.012])
    forward = pelgrom(widths, lengths, sigmas)
    reverse = pelgrom(widths[::-1], lengths[::-1], sigmas[::-1])
    # by hand: x = 1/sqrt(W L), A = sum(x sigma) / sum(x^2)
    x = 1 / np.sqrt(widths * lengths)
    print(f"A_Vt {forward * 1e3:.4f} and {reverse * 1e3:.4f} mV um")

    assert forward == pytest.approx(reverse, rel=1e-12)
    assert forward == pytest.approx((x[0] * 0.020 + x[1] * 0.012) / (x[0] ** 2 + x[1] ** 2), rel=1e-12)


@pytest.mark.parametrize("widths, lengths, sigmas", [
    ([0.42], [0.15], [0.02]),
    ([0.42, 0.42], [0.15, 0.15], [0.02, 0.021]),
    ([0.42, 0.42], [0.15, 0.0], [0.02, 0.01]),
    ([0.42, 0.42], [0.15, 0.6], [0.02, -0.01]),
    ([0.42, 0.42], [0.15, 0.6], [0.02, math.nan]),
    ([0.42, 0.42], [0.15, 0.6], [0.02]),
    (None, [0.15, 0.6], [0.02, 0.01]),
])
def test_unusable_pelgrom_points_are_refused(widths, lengths, sigmas):
    print(f"W {widths}, L {lengths}, sigma {sigmas}")

    with pytest.raises(SubthresholdError):
        pelgrom(widths, lengths, sigmas)


def test_error_is_a_value_error():
    print("SubthresholdError is a ValueError")

    assert issubclass(SubthresholdError, ValueError)
