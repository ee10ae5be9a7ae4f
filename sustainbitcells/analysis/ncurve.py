"""N-curve zeros, margins and noise lobes"""

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

from .curves import CurveError
from .search import BracketMiss, SearchError, first_passing, largest_passing, largest_passing_near


@dataclass(frozen=True)
class NCurveMargins:
    """Margins of a read N-curve in volts and amperes (Grossar's SVNM, SINM, WTV, WTI)."""

    svnm: float
    sinm: float
    wtv: float
    wti: float


def _array(values, name):
    if isinstance(values, (list, tuple)) and any(isinstance(value, (bool, np.bool_)) for value in values):
        raise CurveError(f"{name}: holds a truth value, not a number")
    values = np.asarray(values)
    if values.dtype.kind not in "iuf":
        raise CurveError(f"{name}: expected an array of numbers, found {values.dtype}")
    return values.astype(float)


def _checked(voltage, current, name):
    voltage = _array(voltage, f"{name} voltage")
    current = _array(current, f"{name} current")
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 10:
        raise CurveError(f"{name}: voltage and current must be 1-D arrays of equal length, 10 points or more")
    if not (np.isfinite(voltage).all() and np.isfinite(current).all()):
        raise CurveError(f"{name}: value is NaN or infinite")
    if (np.diff(voltage) <= 0).any():
        raise CurveError(f"{name}: voltage does not increase")
    return voltage, current


def zeros(voltage, current, name="N-curve"):
    """Return the voltages at which the current into the swept node changes sign.

    The sweep must start below the low stable point and end above the high
    one, so the current runs from negative to positive and the count is odd:
    1 for one stable state, 3 for two stable states and the trip point
    between them. Some samples at sf and -40 C gave 5, where both curves of
    the read butterfly run within 40 fA of each other over 80 mV, and these
    are kept.
    """
    voltage, current = _checked(voltage, current, name)
    if current[0] >= 0 or current[-1] <= 0:
        raise CurveError(f"{name}: current runs from {current[0]:.3g} A to {current[-1]:.3g} A, "
                         f"not from negative to positive; the sweep does not span the stable points")

    # Points that sit exactly on zero are skipped when the sign is compared,
    # so a touch without a crossing is not counted. A crossing through such
    # points is placed at the middle of them, not between their neighbours.
    keep = np.nonzero(current != 0.0)[0]
    change = np.nonzero(np.sign(current[keep[:-1]]) != np.sign(current[keep[1:]]))[0]
    crossings = []
    for before, after in zip(keep[change], keep[change + 1]):
        if after - before > 1:
            crossings.append(voltage[before + 1:after].mean())
        else:
            v0, v1, i0, i1 = voltage[before], voltage[after], current[before], current[after]
            crossings.append(v0 - i0 * (v1 - v0) / (i1 - i0))
    crossings = np.array(crossings)
    if crossings.size % 2 == 0:
        raise CurveError(f"{name}: {crossings.size} zeros, an N-curve that runs from negative to positive "
                         f"current has an odd count")
    return crossings


def margins(voltage, current, name="read N-curve"):
    """Return SVNM, SINM, WTV and WTI of a read N-curve with two stable states or more.

    Each margin is taken between an end state and the trip point next to it.
    """
    voltage, current = _checked(voltage, current, name)
    found = zeros(voltage, current, name)
    if found.size < 3:
        raise CurveError(f"{name}: one zero only, the cell has a single stable state")
    stable_low, trip_low, trip_high, stable_high = found[0], found[1], found[-2], found[-1]
    between_low = (voltage > stable_low) & (voltage < trip_low)
    between_high = (voltage > trip_high) & (voltage < stable_high)
    if not between_low.any() or not between_high.any():
        raise CurveError(f"{name}: zeros at {found} V leave no point between them")
    return NCurveMargins(svnm=float(trip_low - stable_low), sinm=float(current[between_low].max()),
                         wtv=float(stable_high - trip_high), wti=float(-current[between_high].min()))


@dataclass(frozen=True)
class NoiseLobes:
    """Largest series noise in volts that each state survives, negative where the state is missing.

    A cell is taken as bistable while its N-curve has three zeros or more.
    A positive noise voltage raises the gate of the inverter that drives QB
    and lowers the gate of the one that drives Q, so it pushes the low state
    (Q low, QB high) towards a flip.
    """

    low_lobe: float
    high_lobe: float


def _bistable_test(zeros_at, vdd, resolution):
    for name, value in (("VDD", vdd), ("resolution", resolution)):
        if isinstance(value, bool) or not isinstance(value, Real) or not 0 < value < math.inf:
            raise SearchError(f"{name} is not a positive finite number: {value!r}")

    def counted(noise):
        found = zeros_at(noise)
        if found is None or len(found) % 2 == 0:
            raise CurveError(f"N-curve at {noise:.6g} V noise gave {found!r}, not an odd count of zeros")
        return found

    def bistable(noise):
        return len(counted(noise)) >= 3

    return counted, bistable


def noise_lobes(zeros_at, vdd, resolution=0.5e-3, scan_step=5e-3):
    """Find both noise lobes by bisection on the series noise voltage.

    zeros_at(noise) returns the zeros of the N-curve with that noise on both
    inverter inputs. The cell is bistable where it finds three, and the
    bistable range of noise runs from minus the high lobe to the low lobe.
    """
    if isinstance(scan_step, bool) or not isinstance(scan_step, Real) or not 0 < scan_step < math.inf:
        raise SearchError(f"scan step is not a positive finite number: {scan_step!r}")
    counted, bistable = _bistable_test(zeros_at, vdd, resolution)
    limit = vdd / 2

    # find a noise voltage inside the bistable range
    at_zero = counted(0.0)
    if len(at_zero) >= 3:
        inside = 0.0
    elif at_zero[0] < vdd / 2:
        # only the low state is left, so noise that helps the high state restores it
        inside = first_passing(bistable, scan_step, limit, scan_step)
    else:
        inside = -first_passing(lambda noise: bistable(-noise), scan_step, limit, scan_step)

    low_lobe = largest_passing(bistable, inside, limit, resolution)
    high_lobe = largest_passing(lambda noise: bistable(-noise), -inside, limit, resolution)
    return NoiseLobes(low_lobe=low_lobe, high_lobe=high_lobe)


def noise_lobes_near(zeros_at, vdd, guess, below, above, resolution=0.5e-3):
    """Find both noise lobes in narrowed brackets from below under to above over the lobes of guess.

    guess holds low_lobe and high_lobe from another method, the butterfly.
    Both ends of each bracket are tried before it is used, and BracketMiss
    names the lobe whose bracket does not hold it.
    """
    counted, bistable = _bistable_test(zeros_at, vdd, resolution)
    for name, value in (("guessed low lobe", getattr(guess, "low_lobe", None)),
                        ("guessed high lobe", getattr(guess, "high_lobe", None)),
                        ("reach below", below), ("reach above", above)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise SearchError(f"{name} is not a finite number: {value!r}")
    if below + above <= 0:
        raise SearchError(f"narrowed bracket from {-below:.6g} to {above:.6g} about the guess is empty")

    found = {}
    for lobe, test in (("low", bistable), ("high", lambda noise: bistable(-noise))):
        centre = getattr(guess, f"{lobe}_lobe")
        try:
            found[lobe] = largest_passing_near(test, centre - below, centre + above, resolution)
        except BracketMiss as miss:
            raise BracketMiss(f"{lobe} lobe {miss}") from None
    return NoiseLobes(low_lobe=found["low"], high_lobe=found["high"])


def write_margin(voltage, current, vdd, written_low):
    """Return how far a write N-curve of Q clears zero where the state being written over would sit.

    written_low says that the write drives Q low, so the old state holds Q
    high and its stable point and the trip point meet in the upper half,
    where the current into Q dips below zero while they stand. The margin
    is the least current there, positive once the old state is gone. A write
    that drives Q high mirrors this in the lower half with the sign turned.
    """
    voltage, current = _checked(voltage, current, "write N-curve")
    if isinstance(vdd, bool) or not isinstance(vdd, Real) or not 0 < vdd < math.inf:
        raise CurveError(f"VDD is not a positive finite number: {vdd!r}")
    if not isinstance(written_low, bool):
        raise CurveError(f"written_low must be True or False, not {written_low!r}")
    half = voltage >= vdd / 2 if written_low else voltage <= vdd / 2
    if not half.any() or half.all():
        raise CurveError(f"write N-curve from {voltage[0]:.4g} to {voltage[-1]:.4g} V does not span VDD/2")
    return float(current[half].min()) if written_low else float(-current[half].max())


__all__ = ["BracketMiss", "CurveError", "NCurveMargins", "NoiseLobes", "SearchError", "margins", "noise_lobes",
           "noise_lobes_near", "write_margin", "zeros"]
