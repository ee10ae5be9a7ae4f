"""Subthreshold device figures"""

import math
from dataclasses import dataclass

import numpy as np

# kT/q at 27 C
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19

MIN_FIT_POINTS = 3


class SubthresholdError(ValueError):
    """A sweep, window or figure that cannot be judged."""


@dataclass(frozen=True)
class SwingFit:
    swing: float
    intercept: float
    points: int
    residual: float


def _array(name, values, min_points=1):
    if values is None:
        raise SubthresholdError(f"{name}: no values given")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SubthresholdError(f"{name}: not an array of numbers") from None
    if array.ndim != 1:
        raise SubthresholdError(f"{name}: expected one dimension, found {array.ndim}")
    if array.size < min_points:
        raise SubthresholdError(f"{name}: {array.size} points, at least {min_points} are needed")
    if not np.isfinite(array).all():
        raise SubthresholdError(f"{name}: point {int(np.argmin(np.isfinite(array)))} is NaN or infinite")
    return array


def _number(name, value, positive=False):
    if value is None or isinstance(value, bool):
        raise SubthresholdError(f"{name}: not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SubthresholdError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(value):
        raise SubthresholdError(f"{name}: {value!r} is not finite")
    if positive and value <= 0.0:
        raise SubthresholdError(f"{name}: {value!r} is not positive")
    return value


def _sweep(vgs, current, min_points=2):
    """Return checked (vgs, log10 current) arrays of one gate sweep."""
    vgs = _array("gate voltage", vgs, min_points)
    current = _array("current", current, min_points)
    if vgs.size != current.size:
        raise SubthresholdError(f"{vgs.size} gate voltages but {current.size} currents")
    steps = np.diff(vgs)
    if (steps <= 0).any():
        raise SubthresholdError(f"gate voltage does not increase at point {int(np.argmax(steps <= 0)) + 1}")
    if (current <= 0).any():
        raise SubthresholdError(f"current at point {int(np.argmax(current <= 0))} is not positive")
    return vgs, np.log10(current)


def _window(window):
    try:
        first, second = window
    except (TypeError, ValueError):
        raise SubthresholdError(f"window: expected two currents, found {window!r}") from None
    first = _number("window limit", first, positive=True)
    second = _number("window limit", second, positive=True)
    if first == second:
        raise SubthresholdError(f"window: both limits are {first:g} A")
    return min(first, second), max(first, second)


def drain_factor(vds, thermal_voltage=THERMAL_VOLTAGE):
    """Return 1 - exp(-Vds/Uth) of Eq. (1)."""
    vds = _number("drain voltage", vds, positive=True)
    thermal_voltage = _number("thermal voltage", thermal_voltage, positive=True)
    return -math.expm1(-vds / thermal_voltage)


def current_at(vgs, current, at):
    """Return the current at one gate voltage, interpolated on log10 of the current."""
    vgs, log_current = _sweep(vgs, current)
    at = _number("gate voltage", at)
    if not vgs[0] <= at <= vgs[-1]:
        raise SubthresholdError(f"{at:g} V is outside the sweep from {vgs[0]:g} to {vgs[-1]:g} V")
    return float(10 ** np.interp(at, vgs, log_current))


def swing(vgs, current, window):
    """Return the subthreshold swing (V/dec) of a log-linear fit over a current window."""
    vgs, log_current = _sweep(vgs, current)
    low, high = _window(window)

    # The fit must see the whole window, not the part of it the sweep reaches.
    if log_current.max() < math.log10(high) or log_current.min() > math.log10(low):
        raise SubthresholdError(
            f"current from {10 ** log_current.min():.3e} to {10 ** log_current.max():.3e} A "
            f"does not span the window {low:.3e} to {high:.3e} A")
    inside = (log_current >= math.log10(low)) & (log_current <= math.log10(high))
    if not inside.any():
        raise SubthresholdError(f"no point of the curve lies in the window {low:.3e} to {high:.3e} A")
    if inside.sum() < MIN_FIT_POINTS:
        raise SubthresholdError(
            f"{int(inside.sum())} points in the window, at least {MIN_FIT_POINTS} are needed")

    # refuse a window that the curve leaves and enters again
    indices = np.flatnonzero(inside)
    if (np.diff(indices) != 1).any():
        raise SubthresholdError("the curve leaves the window and enters it again")
    if (np.diff(log_current[inside]) <= 0).any():
        raise SubthresholdError("current does not increase inside the window")

    slope, intercept = np.polyfit(vgs[inside], log_current[inside], 1)
    residual = float(np.abs(log_current[inside] - (slope * vgs[inside] + intercept)).max())
    return SwingFit(swing=float(1.0 / slope), intercept=float(intercept),
                    points=int(inside.sum()), residual=residual)


def dibl(vgs, current_a, vds_a, current_b, vds_b, swing_v, at_vgs,
         thermal_voltage=THERMAL_VOLTAGE):
    """Return eta of Eq. (1) from two gate sweeps at two drain voltages."""
    vds_a = _number("drain voltage", vds_a, positive=True)
    vds_b = _number("drain voltage", vds_b, positive=True)
    swing_v = _number("swing", swing_v, positive=True)
    if vds_a == vds_b:
        raise SubthresholdError(f"both sweeps are at {vds_a:g} V drain")
    level_a = math.log10(current_at(vgs, current_a, at_vgs) / drain_factor(vds_a, thermal_voltage))
    level_b = math.log10(current_at(vgs, current_b, at_vgs) / drain_factor(vds_b, thermal_voltage))
    return swing_v * (level_b - level_a) / (vds_b - vds_a)


def reference_current(vgs, current, vds, swing_v, eta, at_vgs=0.0,
                      thermal_voltage=THERMAL_VOLTAGE):
    """Return I0 of Eq. (1): the current at at_vgs with the gate, DIBL and drain factors removed."""
    vds = _number("drain voltage", vds, positive=True)
    swing_v = _number("swing", swing_v, positive=True)
    eta = _number("eta", eta)
    at_vgs = _number("gate voltage", at_vgs)
    measured = current_at(vgs, current, at_vgs)
    return measured / (10 ** ((at_vgs + eta * vds) / swing_v) * drain_factor(vds, thermal_voltage))


def threshold_voltage(vgs, current, level):
    """Return the gate voltage at which a rising curve crosses a current level."""
    vgs, log_current = _sweep(vgs, current)
    target = math.log10(_number("threshold current", level, positive=True))
    above = log_current >= target
    changes = np.flatnonzero(np.diff(above.astype(int)))
    if changes.size == 0:
        side = "above" if above[0] else "below"
        raise SubthresholdError(f"the curve stays {side} {level:.3e} A over the sweep")
    if changes.size > 1:
        raise SubthresholdError(f"the curve crosses {level:.3e} A {changes.size} times")
    index = int(changes[0])
    if above[index]:
        raise SubthresholdError(f"the curve falls through {level:.3e} A")
    fraction = (target - log_current[index]) / (log_current[index + 1] - log_current[index])
    return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))


def sample_sigma(values):
    """Return the standard deviation of samples, with n - 1 in the denominator."""
    values = _array("samples", values, min_points=2)
    return float(np.std(values, ddof=1))


def pelgrom(widths, lengths, sigmas):
    """Return A of sigma = A / sqrt(W L), fitted by least squares through the origin."""
    widths = _array("widths", widths, min_points=2)
    lengths = _array("lengths", lengths, min_points=2)
    sigmas = _array("sigmas", sigmas, min_points=2)
    if not widths.size == lengths.size == sigmas.size:
        raise SubthresholdError(
            f"{widths.size} widths, {lengths.size} lengths and {sigmas.size} sigmas")
    for name, array in (("width", widths), ("length", lengths), ("sigma", sigmas)):
        if (array <= 0).any():
            raise SubthresholdError(f"{name} at point {int(np.argmax(array <= 0))} is not positive")
    area = widths * lengths
    if np.unique(area).size < 2:
        raise SubthresholdError("every point has the same area, so the line has no slope to fit")
    inverse_root = 1.0 / np.sqrt(area)
    return float(np.sum(inverse_root * sigmas) / np.sum(inverse_root ** 2))
