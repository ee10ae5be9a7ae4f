"""Wordline timing from written waveforms"""

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

# levels as shares of VDD
HALF = 0.5
SELECTED = 0.9
SETTLED = 0.99
RETURNED = 0.1


class WordlineError(ValueError):
    """A waveform or a cycle from which no wordline figure can be decided."""


@dataclass(frozen=True)
class Cycle:
    """One row's selection: the address moves at start, WLEN's edges begin at rise and fall, the next row at end."""
    row: int
    start: float
    rise: float
    fall: float
    end: float


@dataclass(frozen=True)
class Figures:
    rise: float
    rise_row: int
    lag: float
    lag_row: int
    deselected: float
    deselected_row: int
    deselected_time: float
    settled: float
    settled_row: int
    settle: float
    settle_row: int
    returned: float
    returned_row: int
    residual: float
    residual_row: int


def trace(time, values, name):
    """Return time and values as float arrays, refusing what is missing, unequal, not finite or unordered."""
    if time is None or values is None:
        raise WordlineError(f"{name}: no waveform")
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WordlineError(f"{name}: not a numeric waveform") from None
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise WordlineError(f"{name}: {values.size} values against {time.size} times")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise WordlineError(f"{name}: NaN or infinite values")
    if (np.diff(time) <= 0).any():
        raise WordlineError(f"{name}: time does not increase")
    return time, values


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise WordlineError(f"{name}: not a finite number: {value!r}")
    return float(value)


def check_window(time, start, stop, name):
    if not time[0] <= start < stop <= time[-1]:
        raise WordlineError(f"{name}: the window {start:.4g} to {stop:.4g} s does not lie within the run, "
                            f"{time[0]:.4g} to {time[-1]:.4g} s")


def value_at(time, values, when, name):
    time, values = trace(time, values, name)
    if not time[0] <= when <= time[-1]:
        raise WordlineError(f"{name}: {when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, values))


def crossing(time, values, level, edge, start, stop, name):
    """Return the first time in [start, stop] at which values cross level on the given edge, "rise" or "fall"."""
    time, values = trace(time, values, name)
    if edge not in ("rise", "fall"):
        raise WordlineError(f"edge {edge!r} is neither rise nor fall")
    check_window(time, start, stop, name)

    # search every segment that overlaps the window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), len(time) - 1)
    sign = 1 if edge == "rise" else -1
    for index in range(first, last):
        before = sign * (values[index] - level)
        after = sign * (values[index + 1] - level)
        if before < 0 <= after:
            found = time[index] + (time[index + 1] - time[index]) * before / (before - after)
            if start <= found <= stop:
                return float(found)
    raise WordlineError(f"{name} never {edge}s through {level:.4f} V between {start * 1e9:.3f} and "
                        f"{stop * 1e9:.3f} ns")


def peak(time, values, start, stop, name):
    """Return (time, value) of the highest point in [start, stop], the window's ends taken by interpolation."""
    time, values = trace(time, values, name)
    check_window(time, start, stop, name)
    inside = np.flatnonzero((time > start) & (time < stop))
    times = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    highest = int(np.argmax(levels))
    return float(times[highest]), float(levels[highest])


def check_cycles(cycles):
    """Refuse cycles that are empty, out of order, overlapping, or that select a row twice."""
    if not cycles:
        raise WordlineError("no cycle to measure")
    rows = [cycle.row for cycle in cycles]
    if len(set(rows)) != len(rows):
        raise WordlineError(f"a row is selected in more than one cycle: {rows}")
    previous = -math.inf
    for cycle in cycles:
        times = [number(f"cycle of row {cycle.row}", when) for when in (cycle.start, cycle.rise, cycle.fall, cycle.end)]
        if not (previous <= times[0] <= times[1] < times[2] < times[3]):
            raise WordlineError(f"the cycle of row {cycle.row} is out of order: {cycle}")
        previous = times[3]


def rise_time(time, enable, wordline, cycle, vdd, name):
    """Return the time from WLEN's rise through VDD/2 to the wordline's rise through 90 % of VDD, WLEN high."""
    enabled = crossing(time, enable, HALF * vdd, "rise", cycle.start, cycle.fall, "WLEN")
    reached = crossing(time, wordline, SELECTED * vdd, "rise", cycle.rise, cycle.fall, name)
    return reached - enabled


def lag(time, wordline, replica, cycle, vdd, name):
    """Return RWL's rise through VDD/2 less the wordline's, both while WLEN is high."""
    selected = crossing(time, wordline, HALF * vdd, "rise", cycle.rise, cycle.fall, name)
    return crossing(time, replica, HALF * vdd, "rise", cycle.rise, cycle.fall, "RWL") - selected


def settle_time(time, enable, wordline, cycle, vdd, name):
    """Return the time from WLEN's rise through VDD/2 to the wordline at 99 % of VDD, or None if it stays below."""
    enabled = crossing(time, enable, HALF * vdd, "rise", cycle.start, cycle.fall, "WLEN")
    try:
        return crossing(time, wordline, SETTLED * vdd, "rise", cycle.rise, cycle.fall, name) - enabled
    except WordlineError:
        return None


def driver_rise(time, gate, wordline, cycle, vdd, name):
    """Return the time from the pull-up gate's fall through VDD/2 to the wordline's rise through 90 % of VDD."""
    turned = crossing(time, gate, HALF * vdd, "fall", cycle.rise, cycle.fall, f"{name} pull-up gate")
    return crossing(time, wordline, SELECTED * vdd, "rise", cycle.rise, cycle.fall, name) - turned


def return_time(time, values, cycle, vdd, name):
    """Return the time from WLEN's fall to the wordline's fall through 10 % of VDD, which must come within the cycle."""
    try:
        return crossing(time, values, RETURNED * vdd, "fall", cycle.fall, cycle.end, name) - cycle.fall
    except WordlineError:
        level = value_at(time, values, cycle.end, name)
        raise WordlineError(f"{name} never returns: {level * 1e3:.1f} mV at the end of its cycle, "
                            f"{cycle.end * 1e9:.3f} ns, above {RETURNED * vdd * 1e3:.0f} mV") from None


def deselected_windows(row, cycles):
    """Return the spans in which a row is deselected: every other row's cycle, and its own up to WLEN's rise."""
    windows = []
    for cycle in cycles:
        if cycle.row != row:
            windows.append((cycle.start, cycle.end))
        elif cycle.rise > cycle.start:
            windows.append((cycle.start, cycle.rise))
    return windows


def deselected_peak(time, wordlines, cycles, vss=0.0):
    """Return (row, time, rise) of the highest deselected wordline above VSS; wordlines maps row to its waveform."""
    highest = None
    for row, values in wordlines.items():
        for start, stop in deselected_windows(row, cycles):
            when, level = peak(time, values, start, stop, f"WL{row}")
            if highest is None or level - vss > highest[2]:
                highest = (row, when, level - vss)
    if highest is None:
        raise WordlineError("no wordline is ever deselected")
    return highest


def greatest(values):
    """Return (key, value) of the largest of a map of finite numbers."""
    if not values:
        raise WordlineError("nothing to pick from")
    checked = {key: number(str(key), value) for key, value in values.items()}
    key = max(checked, key=checked.get)
    return key, checked[key]


def least(values):
    """Return (key, value) of the smallest of a map of finite numbers."""
    if not values:
        raise WordlineError("nothing to pick from")
    checked = {key: number(str(key), value) for key, value in values.items()}
    key = min(checked, key=checked.get)
    return key, checked[key]


def figures(waves, cycles, vdd):
    """Return the figures of one run; waves holds time, wlen, rwl and wl0, wl1 and so on, in volts and seconds."""
    vdd = number("VDD", vdd)
    check_cycles(cycles)
    for name in ("time", "wlen", "rwl"):
        if waves.get(name) is None:
            raise WordlineError(f"no waveform {name}")
    time, _ = trace(waves["time"], waves["time"], "time")
    if cycles[0].start < time[0] or cycles[-1].end > time[-1]:
        raise WordlineError(f"the cycles, {cycles[0].start:.4g} to {cycles[-1].end:.4g} s, do not lie within the run, "
                            f"{time[0]:.4g} to {time[-1]:.4g} s")
    wordlines = {}
    for name, values in waves.items():
        if name.startswith("wl") and name[2:].isdigit():
            wordlines[int(name[2:])] = values
    missing = sorted({cycle.row for cycle in cycles} - set(wordlines))
    if missing:
        raise WordlineError(f"no waveform wl{missing[0]}")

    rises, lags, levels, settles, returns, residuals = {}, {}, {}, {}, {}, {}
    for cycle in cycles:
        name, wordline = f"WL{cycle.row}", wordlines[cycle.row]
        rises[cycle.row] = rise_time(time, waves["wlen"], wordline, cycle, vdd, name)
        lags[cycle.row] = lag(time, wordline, waves["rwl"], cycle, vdd, name)
        levels[cycle.row] = value_at(time, wordline, cycle.fall, name) / vdd
        settles[cycle.row] = settle_time(time, waves["wlen"], wordline, cycle, vdd, name)
        returns[cycle.row] = return_time(time, wordline, cycle, vdd, name)
        residuals[cycle.row] = value_at(time, wordline, cycle.end, name)
        return_time(time, waves["rwl"], cycle, vdd, f"RWL after row {cycle.row}")

    # a row that never settles within 1 % gives no settling time
    unsettled = [row for row, settle in settles.items() if settle is None]
    if unsettled:
        settle_row, settle = unsettled[0], math.inf
    else:
        settle_row, settle = greatest(settles)

    row, when, deselected = deselected_peak(time, wordlines, cycles)
    rise_row, rise = greatest(rises)
    lag_row, least_lag = least(lags)
    settled_row, settled = least(levels)
    returned_row, returned = greatest(returns)
    residual_row, residual = greatest(residuals)
    return Figures(rise, rise_row, least_lag, lag_row, deselected, row, when, settled, settled_row, settle, settle_row,
                   returned, returned_row, residual, residual_row)
