"""Bitcell figures from both sides of a sample"""

import math
from numbers import Real

# Unaccessed cells whose leakage the specification sets against one read.
LEAKING_CELLS = 15

# Storage nodes this far apart, as a share of VDD, lie well inside one
# state's basin. With WL low the basins meet near Q = QB, so a write decided
# this way completes even where a slow pull-up takes microseconds to finish
# it (ss at -40 C).
DECIDED = 0.5


class FigureError(ValueError):
    """A measured value that cannot give a figure."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise FigureError(f"{name}: not a finite number: {value!r}")
    return float(value)


def _current(name, value):
    value = _number(name, value)
    if value <= 0.0:
        raise FigureError(f"{name}: {value!r} A is not a positive current")
    return value


def weaker_read(into_bl, into_blb):
    """Return the smaller read current of the two sides."""
    return min(_current("read current into BL", into_bl), _current("read current into BLB", into_blb))


def leakier(into_bl, into_blb):
    """Return the larger bitline leakage of the two sides."""
    return max(_current("leakage into BL", into_bl), _current("leakage into BLB", into_blb))


def worse_write(boost_q, boost_qb):
    """Return the larger least write boost of the two sides."""
    return max(_number("write boost of Q", boost_q), _number("write boost of QB", boost_qb))


def log_current(current):
    return math.log10(_current("current", current))


def read_to_leak(read, leakage, cells=LEAKING_CELLS):
    """Return the read current over the leakage of cells unaccessed cells."""
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise FigureError(f"cell count must be a positive integer, not {cells!r}")
    return _current("read current", read) / (cells * _current("leakage", leakage))


def snm_gap(butterfly, ncurve):
    """Return the largest distance between the lobes of the two SNM methods.

    Both arguments map a condition (hold, read) to its (low lobe, high lobe)
    in volts. Comparing lobe by lobe bounds the distance of the SNM itself
    and also catches a lobe that one method gives to the wrong state.
    """
    if not isinstance(butterfly, dict) or not isinstance(ncurve, dict):
        raise FigureError("lobes must be given as a map of condition to (low, high)")
    if set(butterfly) != set(ncurve) or not butterfly:
        raise FigureError(f"conditions differ: {sorted(butterfly)} against {sorted(ncurve)}")
    gaps = []
    for condition in sorted(butterfly):
        for method, lobes in (("butterfly", butterfly[condition]), ("N-curve", ncurve[condition])):
            if not isinstance(lobes, (tuple, list)) or len(lobes) != 2:
                raise FigureError(f"{condition} {method} lobes must be a (low, high) pair, not {lobes!r}")
        for index, (first, second) in enumerate(zip(butterfly[condition], ncurve[condition])):
            name = f"{condition} lobe {index}"
            gaps.append(abs(_number(name, first) - _number(name, second)))
    return max(gaps)


def static_power(vdd, states):
    """Return the mean power over data states, each a list of currents delivered by sources at vdd."""
    vdd = _number("VDD", vdd)
    if vdd <= 0:
        raise FigureError(f"VDD {vdd} V is not positive")
    if not states:
        raise FigureError("no data state given")
    powers = []
    for index, currents in enumerate(states):
        if not isinstance(currents, (tuple, list)) or not currents:
            raise FigureError(f"state {index}: expected a list of currents, not {currents!r}")
        power = vdd * sum(_number(f"state {index} current", current) for current in currents)
        if power <= 0:
            raise FigureError(f"state {index}: static power {power!r} W is not positive")
        powers.append(power)
    return sum(powers) / len(powers)


def write_outcome(q, qb, vdd, written_q):
    """Classify the storage nodes some time after WL falls: written, kept or undecided."""
    q, qb, vdd = _number("Q", q), _number("QB", qb), _number("VDD", vdd)
    if vdd <= 0:
        raise FigureError(f"VDD {vdd} V is not positive")
    if isinstance(written_q, bool) or written_q not in (0, 1):
        raise FigureError(f"written value of Q must be 0 or 1, not {written_q!r}")
    apart = q - qb if written_q else qb - q
    if apart >= DECIDED * vdd:
        return "written"
    if -apart >= DECIDED * vdd:
        return "kept"
    return "undecided"
