"""Butterfly static noise margin"""

from dataclasses import dataclass

import numpy as np

from .curves import CurveError, read_sweep

ROOT2 = np.sqrt(2.0)

# A read voltage may rise by this much between sweep points so that solver
# noise on a flat rail is accepted. A larger rise is not an inverter curve.
RISE_TOLERANCE = 1e-5

# Each side of u = 0 must hold this fraction of the shorter curve's u span.
MIN_OVERLAP_FRACTION = 0.1


@dataclass(frozen=True)
class ButterflySNM:
    """Signed lobe margins in volts, negative where a lobe is missing.

    The low lobe holds Q low and QB high, the high lobe Q high and QB low.
    """

    low_lobe: float
    high_lobe: float

    @property
    def snm(self):
        return min(self.low_lobe, self.high_lobe)


def _rotate(curve, name, swap_axes):
    try:
        sweep, read = (np.asarray(values, dtype=float) for values in curve)
    except (TypeError, ValueError) as error:
        raise CurveError(f"{name}: expected a (sweep, read) pair of arrays") from error

    # check shape and values
    if sweep.ndim != 1 or sweep.shape != read.shape or sweep.size < 2:
        raise CurveError(f"{name}: sweep and read must be 1-D arrays of equal length, 2 points or more")
    if not (np.isfinite(sweep).all() and np.isfinite(read).all()):
        raise CurveError(f"{name}: value is NaN or infinite")
    if (np.diff(sweep) <= 0).any():
        raise CurveError(f"{name}: sweep value does not increase")
    rise = np.diff(read)
    if (rise > RISE_TOLERANCE).any():
        index = int(np.argmax(rise))
        raise CurveError(
            f"{name}: read voltage rises by {rise[index]:.3g} V after sweep value "
            f"{sweep[index]:.6g} V, not an inverter curve"
        )

    # rotate by 45 degrees
    q, qb = (read, sweep) if swap_axes else (sweep, read)
    u = (q - qb) / ROOT2
    v = (q + qb) / ROOT2
    if swap_axes:
        u, v = u[::-1], v[::-1]
    if (np.diff(u) <= 0).any():
        raise CurveError(f"{name}: rotated curve is not monotonic in u")
    return u, v


def _butterfly(forward, reverse, forward_name, reverse_name):
    u_a, v_a = _rotate(forward, forward_name, swap_axes=False)
    u_b, v_b = _rotate(reverse, reverse_name, swap_axes=True)

    # find common u range
    u_start = max(u_a[0], u_b[0])
    u_stop = min(u_a[-1], u_b[-1])
    shortest = min(u_a[-1] - u_a[0], u_b[-1] - u_b[0])
    if min(-u_start, u_stop) < MIN_OVERLAP_FRACTION * shortest:
        raise CurveError(
            f"{forward_name}, {reverse_name}: curves share u from {u_start:.4g} to "
            f"{u_stop:.4g} V, too little to hold both lobes"
        )

    # Evaluate at every breakpoint of both curves, where the piecewise-linear
    # difference takes its extremes, so no finer grid can raise the maximum.
    grid = np.union1d(np.concatenate([u_a, u_b]), [u_start, 0.0, u_stop])
    grid = grid[(grid >= u_start) & (grid <= u_stop)]

    # v_B - v_A, positive in the high lobe and negative in the low lobe
    separation = np.interp(grid, u_b, v_b) - np.interp(grid, u_a, v_a)

    # Split the lobes at u = 0, which is the diagonal Q = QB. Any part of a
    # lobe that reaches across the diagonal is left out of that lobe's search.
    low_lobe = np.max(-separation[grid <= 0.0]) / ROOT2
    high_lobe = np.max(separation[grid >= 0.0]) / ROOT2
    return ButterflySNM(low_lobe=float(low_lobe), high_lobe=float(high_lobe))


def butterfly_snm(forward, reverse):
    """Return the butterfly SNM of (q, qb_read) and (qb, q_read) sweeps."""
    return _butterfly(forward, reverse, "forward sweep", "reverse sweep")


def snm_from_files(forward_path, reverse_path):
    """Return the butterfly SNM of two ngspice wrdata sweep files."""
    forward = read_sweep(forward_path)
    reverse = read_sweep(reverse_path)
    return _butterfly(forward, reverse, str(forward_path), str(reverse_path))
