"""Leakage against gmin"""

import math
import re
from numbers import Real

# Two leakage currents simulated at different gmin must agree this closely,
# as a fraction of the smaller one.
GMIN_TOLERANCE = 0.05

_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LeakageError(ValueError):
    """A current or simulator output that cannot be judged."""


def _current(name, value):
    if value is None:
        raise LeakageError(f"{name}: no current given")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise LeakageError(f"{name}: not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise LeakageError(f"{name}: {value!r} A is not a positive finite current")
    return value


def gmin_gap(at_gmin, at_lower_gmin):
    """Return the gap between two leakage currents over the smaller one."""
    first = _current("current at gmin", at_gmin)
    second = _current("current at the lower gmin", at_lower_gmin)
    return abs(first - second) / min(first, second)


def gmin_settled(at_gmin, at_lower_gmin, tolerance=GMIN_TOLERANCE):
    """Return True when a leakage current does not depend on gmin."""
    return gmin_gap(at_gmin, at_lower_gmin) <= tolerance


def read_printed(text, names):
    """Return {name: value} of 'name = number' lines that ngspice printed."""
    names = [name.lower() for name in names]
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise LeakageError(f"{name}: printed more than once")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise LeakageError(f"{name}: not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LeakageError(f"not printed: {', '.join(missing)}")
    return found
