#!/usr/bin/env python3
# Column read and write bench

import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import netcap  # noqa: E402
from sustainbitcells.analysis import cellfigures  # noqa: E402
from sustainbitcells.bench import BenchError, print_figures, setup, start_session  # noqa: E402
from sustainbitcells.ngspice import NgspiceError  # noqa: E402

CELL = "column_pair"
ARRAY = "XARRAY"
ROWS = 16
COLUMNS = (6, 7, 8, 9)
ACCESSED = 0
FIRST_WORD = (1, 0, 1, 0)
SLOPE_COLUMN = 7
PORTS = (*(f"WL{row}" for row in range(ROWS)), *(f"D{column}" for column in COLUMNS),
         *(f"Q{column}" for column in COLUMNS), "PCH_B", "WE_EN", "SAE", "VDD", "VSS")

# levels as shares of VDD, and the precharge band in volts
WRITTEN_LEVEL = 0.1
READ_BAND = 0.1
Q_HIGH = 0.9
Q_LOW = 0.1
PRECHARGE_BAND = 10e-3

# The slope is taken between 10 and 50 mV below the bitline's level at the
# wordline's rise. The first 10 mV are left out because the wordline's edge
# and its kick through the access device's overlap fall within them.
SLOPE_START = 10e-3
SLOPE_STOP = 50e-3

# control edges and the pause between one edge and the next
EDGE = 0.5e-9
GAP = 1e-9

# KLU ran the extracted column_pair at tt in 32 s of CPU, Sparse 1.3 in 39 s.
OPTIONS = "klu"


@dataclass(frozen=True)
class Timing:
    precharge: float
    write: float
    sense_delay: float
    sense: float
    largest_step: float


# The write pulse and the sense delay are those that wrote and read a
# nominal cell on the schematic with the extracted array_column. On the
# extracted column_pair of two write stacks a bitline, a nominal cell was
# decided 35, 156 and 10 ns after the rise of WE_EN, and the precharge after
# a write took 12, 135 and 6 ns, which the precharge window doubled. SAE
# stays high for twice the time from its rise to a settled Q there (61, 571
# and 22 ns), most of it the StrongARM's regeneration at 0.6 V. With six
# write stacks a bitline and the keepers and equaliser 1 um long, the
# precharge after a write takes 17, 196 and 8 ns of its 25, 300 and 12 ns,
# and the writes and reads are faster than before.
#
# Largest steps of 0.5, 1 and 0.2 ns at tt, ss and ff gave every figure of
# the extracted column_pair within 0.1 % of steps of 0.1, 0.1 and 0.05 ns
# (the read difference at ss 205.32 against 205.31 mV) in a fifth of the
# time; tt takes 0.4 ns, so that every step stays under a fiftieth of the
# shortest phase.
TIMING = {
    "tt": Timing(precharge=25e-9, write=100e-9, sense_delay=30e-9, sense=120e-9, largest_step=0.4e-9),
    "ss": Timing(precharge=300e-9, write=300e-9, sense_delay=300e-9, sense=1200e-9, largest_step=1e-9),
    "ff": Timing(precharge=12e-9, write=50e-9, sense_delay=10e-9, sense=45e-9, largest_step=0.2e-9),
}


class ColumnError(ValueError):
    """A netlist, waveform or state from which the bench cannot decide a figure."""


def progress(message):
    print(f"column_rw: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def timing(corner):
    if corner not in TIMING:
        raise ColumnError(f"no timing for corner {corner!r}; the table holds {', '.join(TIMING)}")
    return TIMING[corner]


def inverse(word):
    return tuple(1 - bit for bit in word)


# netlist

def subcircuits(text):
    """Return {name: (ports, element lines as words)} of every subcircuit, names and ports in lower case."""
    return netcap.subcircuits(text, ColumnError)


def element_nodes(words):
    """Return the nodes of an element line, in lower case (for an instance, those before its subcircuit)."""
    plain = [word.lower() for word in words[1:] if "=" not in word]
    if words[0][0] in "xX":
        return plain[:-1]
    return plain


def check_ports(text, cell=CELL, ports=PORTS):
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise ColumnError(f"the netlist holds no subcircuit {cell}")
    found = cells[cell.lower()][0]
    if found != [port.lower() for port in ports]:
        raise ColumnError(f"{cell} ports are {' '.join(found)}, expected {' '.join(port.lower() for port in ports)}")
    return cells


def _hierarchical(cells, name, path, prefix, outer):
    ports, elements = cells[name]
    if len(path) == 1:
        net = path[0].lower()
        if net in outer:
            return outer[net]
        nodes = {node for words in elements for node in element_nodes(words)}
        return prefix + net if net in nodes else None
    instance = next((words for words in elements if words[0].lower() == path[0].lower()), None)
    if instance is None or instance[0][0] not in "xX":
        return None
    plain = [word.lower() for word in instance[1:] if "=" not in word]
    child = plain[-1]
    if child not in cells or len(cells[child][0]) != len(plain) - 1:
        return None
    mapped = {port: outer.get(node, prefix + node) for port, node in zip(cells[child][0], plain[:-1])}
    return _hierarchical(cells, child, path[1:], f"{prefix}{path[0].lower()}.", mapped)


def inner_net(text, path, cell=CELL):
    """Return the name under which ngspice knows an inner net of the cell, relative to its instance.

    path is the net's hierarchical name in the schematic, such as
    ("XARRAY", "q0_7") or ("BL7",). A hierarchical netlist gives
    xarray.q0_7, and a flat extraction, in which x1/n became x1_n, gives
    xarray_q0_7. A name found both ways must agree.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise ColumnError(f"the netlist holds no subcircuit {cell}")
    ports, elements = cells[cell.lower()]
    if len(path) == 1 and path[0].lower() in ports:
        raise ColumnError(f"{cell} net {path[0]} is its port, not an inner net")
    found = set()
    hierarchical = _hierarchical(cells, cell.lower(), list(path), "", {})
    if hierarchical:
        found.add(hierarchical)
    flat = "_".join(path).lower()
    if flat not in ports and any(flat in element_nodes(words) for words in elements):
        found.add(flat)
    if not found:
        raise ColumnError(f"{cell} has no net {'/'.join(path)}, neither in a subcircuit nor flattened as {flat}")
    if len(found) > 1:
        raise ColumnError(f"{cell} net {'/'.join(path)} is found as {' and '.join(sorted(found))}")
    name = found.pop()
    if name in ports:
        raise ColumnError(f"{cell} net {'/'.join(path)} is its port {name.upper()}, not an inner net")
    return name


def storage_paths(rows=ROWS, columns=COLUMNS):
    return {(row, column): ((ARRAY, f"q{row}_{column}"), (ARRAY, f"qb{row}_{column}"))
            for row in range(rows) for column in columns}


def probes(text):
    """Return {name: ngspice node} of the bitlines and of every core cell's storage nodes."""
    check_ports(text)
    found = {}
    for column in COLUMNS:
        for side in ("BL", "BLB"):
            found[f"{side.lower()}{column}"] = "xcolumn." + inner_net(text, (f"{side}{column}",))
    for (row, column), (q, qb) in storage_paths().items():
        found[f"q{row}_{column}"] = "xcolumn." + inner_net(text, q)
        found[f"qb{row}_{column}"] = "xcolumn." + inner_net(text, qb)
    return found


# stimulus

class Wave:
    """A piecewise-linear control source whose every move takes one EDGE."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, time, level):
        if time < self.points[-1][0]:
            raise ColumnError(f"a move at {time:.4g} s comes before the last one at {self.points[-1][0]:.4g} s")
        if level != self.level:
            self.points += [(time, self.level), (time + EDGE, level)]
        return time + EDGE / 2

    def pwl(self):
        return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in self.points) + ")"


@dataclass(frozen=True)
class Write:
    rise: float
    drop: float
    check: float
    word: tuple


@dataclass(frozen=True)
class Precharge:
    fall: float
    rise: float


@dataclass(frozen=True)
class Read:
    wordline: float
    sense: float
    sample: float
    held: float
    word: tuple


@dataclass
class Schedule:
    waves: dict
    writes: list
    precharges: list
    reads: list
    stop: float


def schedule(timing, vdd, first=FIRST_WORD):
    """Return the control waves and the times of every write, precharge after a write and read.

    An event's time is the middle of its edge. A write is checked at the
    end of the precharge after it. A read's outputs are sampled at the end
    of SAE's high time, and must hold what was read until SAE starts to
    rise again, or until the end of the closing precharge.
    """
    waves = {"pch_b": Wave(0.0), "we_en": Wave(0.0), "sae": Wave(0.0), "wl0": Wave(0.0)}
    for column, bit in zip(COLUMNS, first):
        waves[f"d{column}"] = Wave(bit * vdd)
    writes, precharges, reads = [], [], []

    def precharge(start, word=None):
        fall = waves["pch_b"].move(start, 0.0)
        if word is not None:
            for column, bit in zip(COLUMNS, word):
                waves[f"d{column}"].move(start, bit * vdd)
        end = start + EDGE + timing.precharge
        waves["pch_b"].move(end, vdd)
        return fall, end

    now = timing.precharge
    waves["pch_b"].move(now, vdd)
    fired = []
    for word in (first, inverse(first)):
        if word != first:
            _, now = precharge(now, word)

        # write row 0
        now += EDGE + GAP
        rise = waves["we_en"].move(now, vdd)
        waves["wl0"].move(now, vdd)
        now += EDGE + timing.write
        waves["wl0"].move(now, 0.0)
        now += EDGE + GAP
        drop = waves["we_en"].move(now, 0.0)
        now += EDGE + GAP
        fall, now = precharge(now)
        writes.append(Write(rise, drop, now, word))
        precharges.append(Precharge(fall, now))

        # read row 0
        now += EDGE + GAP
        wordline = waves["wl0"].move(now, vdd)
        now += timing.sense_delay
        fired.append(now)
        sense = waves["sae"].move(now, vdd)
        waves["wl0"].move(now, 0.0)
        now += EDGE + timing.sense
        waves["sae"].move(now, 0.0)
        reads.append((wordline, sense, now, word))
        now += EDGE + GAP

    # close with a precharge
    _, end = precharge(now)
    ends = fired[1:] + [end]
    reads = [Read(wordline, sense, sample, held, word)
             for (wordline, sense, sample, word), held in zip(reads, ends)]
    return Schedule(waves, writes, precharges, reads, end + EDGE + GAP)


def deck(header, netlist, vdd, plan, nodes):
    """Return the deck: PWL sources, the column pair, and every cell set to the inverse of the first word."""
    lines = ["* column_pair read and write bench",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".options {OPTIONS}",
             "",
             f"vsupply vdd 0 {vdd:.6g}"]
    for name, wave in plan.waves.items():
        lines.append(f"v{name} {name} 0 {wave.pwl()}")
    for row in range(1, ROWS):
        lines.append(f"vwl{row} wl{row} 0 0")
    ports = " ".join(port.lower() for port in PORTS[:-1])
    lines += [f"xcolumn {ports} 0 {CELL}", ""]

    # Start every cell and output latch opposite to the first word. The
    # operating point holds these nodes at their values and the transient
    # frees them; with nodesets alone the operating point at ss and -40 C of
    # the slice with six write stacks fell back on gmin stepping and settled
    # every cell at Q = QB = 0.357 V.
    start = inverse(FIRST_WORD)
    settings = []
    for row in range(ROWS):
        for column, bit in zip(COLUMNS, start):
            settings.append(f"v({nodes[f'q{row}_{column}']})={bit * vdd:.6g} "
                            f"v({nodes[f'qb{row}_{column}']})={(1 - bit) * vdd:.6g}")
    settings += [f"v(q{column})={bit * vdd:.6g}" for column, bit in zip(COLUMNS, start)]
    for first in range(0, len(settings), 8):
        lines.append(".ic " + " ".join(settings[first:first + 8]))
    lines += [".end", ""]
    return "\n".join(lines)


# waveforms

def trace(time, values, name):
    """Return time and values as float arrays, refusing what is missing, unequal, not finite or unordered."""
    if time is None or values is None:
        raise ColumnError(f"{name}: no waveform")
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ColumnError(f"{name}: not a numeric waveform") from None
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise ColumnError(f"{name}: {values.size} values against {time.size} times")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise ColumnError(f"{name}: NaN or infinite values")
    if (np.diff(time) <= 0).any():
        raise ColumnError(f"{name}: time does not increase")
    return time, values


def value_at(time, values, when, name):
    time, values = trace(time, values, name)
    if not time[0] <= when <= time[-1]:
        raise ColumnError(f"{name}: {when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, values))


def crossing(time, values, level, edge, start, stop, name):
    """Return the first time in [start, stop] at which values cross level on the given edge, "rise" or "fall"."""
    time, values = trace(time, values, name)
    if edge not in ("rise", "fall"):
        raise ColumnError(f"edge {edge!r} is neither rise nor fall")
    if not time[0] <= start < stop <= time[-1]:
        raise ColumnError(f"{name}: the window {start:.4g} to {stop:.4g} s does not lie within the run")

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
    raise ColumnError(f"{name} never {edge}s through {level:.4f} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def settled(time, values, target, band, start, stop, name):
    """Return the time at which values last enter target +- band in [start, stop], or None if they never leave it.

    The values must lie within the band at stop.
    """
    time, values = trace(time, values, name)
    inside = np.flatnonzero((time > start) & (time < stop))
    ends = (value_at(time, values, start, name), value_at(time, values, stop, name))
    times = np.concatenate(([start], time[inside], [stop]))
    offsets = np.abs(np.concatenate(([ends[0]], values[inside], [ends[1]])) - target) - band
    if offsets[-1] > 0:
        raise ColumnError(f"{name} ends {abs(ends[1] - target) * 1e3:.1f} mV from {target:.4f} V at "
                          f"{stop * 1e9:.3f} ns, outside the band of {band * 1e3:.1f} mV")
    outside = np.flatnonzero(offsets > 0)
    if len(outside) == 0:
        return None
    last = outside[-1]
    before, after = offsets[last], offsets[last + 1]
    return float(times[last] + (times[last + 1] - times[last]) * before / (before - after))


# figures

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ColumnError(f"{name}: not a finite number: {value!r}")
    return float(value)


def least(values):
    """Return (key, value) of the smallest of a map of finite numbers."""
    if not values:
        raise ColumnError("nothing to pick from")
    checked = {key: _number(str(key), value) for key, value in values.items()}
    key = min(checked, key=checked.get)
    return key, checked[key]


def greatest(values):
    """Return (key, value) of the largest of a map of finite numbers."""
    if not values:
        raise ColumnError("nothing to pick from")
    checked = {key: _number(str(key), value) for key, value in values.items()}
    key = max(checked, key=checked.get)
    return key, checked[key]


def wrong_bit(q, expected, vdd):
    """True when an output does not show the expected bit: a 1 must be above 0.9 VDD, a 0 below 0.1 VDD."""
    q, vdd = _number("Q", q), _number("VDD", vdd)
    if expected not in (0, 1):
        raise ColumnError(f"expected bit {expected!r} is neither 0 nor 1")
    return not (q > Q_HIGH * vdd if expected else q < Q_LOW * vdd)


def errors(outputs, words, vdd):
    """Return the wrong bits of every read: outputs[read][column] is Q's voltage, words[read] the word written."""
    if len(outputs) != len(words):
        raise ColumnError(f"{len(outputs)} reads sampled against {len(words)} words")
    wrong = []
    for read, (sampled, word) in enumerate(zip(outputs, words)):
        if set(sampled) != set(COLUMNS) or len(word) != len(COLUMNS):
            raise ColumnError(f"read {read + 1} samples columns {sorted(sampled)}, expected {list(COLUMNS)}")
        for column, bit in zip(COLUMNS, word):
            if wrong_bit(sampled[column], bit, vdd):
                wrong.append(f"read {read + 1} Q{column} at {sampled[column]:.4f} V, expected {bit}")
    return wrong


def held(q, qb, vdd):
    """Return the bit a cell holds, or None when its nodes are not half VDD apart on both sides of VDD/2."""
    q, qb, vdd = _number("Q", q), _number("QB", qb), _number("VDD", vdd)
    if q < vdd / 2 < qb and qb - q >= cellfigures.DECIDED * vdd:
        return 0
    if qb < vdd / 2 < q and q - qb >= cellfigures.DECIDED * vdd:
        return 1
    return None


def misheld(states, expected, vdd):
    """Return a line for every cell that does not hold its bit; states and expected are keyed by (row, column)."""
    if set(states) != set(expected):
        raise ColumnError("cells measured differ from cells expected")
    wrong = []
    for row, column in sorted(states):
        q, qb = states[row, column]
        bit = held(q, qb, vdd)
        if bit != expected[row, column]:
            wrong.append(f"cell {row}_{column} holds {'no value' if bit is None else bit} "
                         f"(Q {q:.4f} V, QB {qb:.4f} V), expected {expected[row, column]}")
    return wrong


def driven(bit):
    """Return the bitline that a write of the bit pulls low and a read of it discharges."""
    return "blb" if bit else "bl"


class Measure:
    """Figures of one transient from its waveforms, keyed as probes() names them, with time and q6 to q9."""

    def __init__(self, waves, plan, vdd):
        self.waves = waves
        self.plan = plan
        self.vdd = vdd

    def wave(self, name):
        for wanted in ("time", name):
            if wanted not in self.waves:
                raise ColumnError(f"no waveform {wanted}")
        return self.waves["time"], self.waves[name]

    def at(self, name, when):
        return value_at(*self.wave(name), when, name)

    def cells(self, rows, when):
        return {(row, column): (self.at(f"q{row}_{column}", when), self.at(f"qb{row}_{column}", when))
                for row in rows for column in COLUMNS}

    def check_cells(self, rows, words, when, what):
        """Fail unless every cell of the rows holds its bit of words[row] at the given time."""
        expected = {(row, column): words[row][index] for row in rows for index, column in enumerate(COLUMNS)}
        wrong = misheld(self.cells(rows, when), expected, self.vdd)
        if wrong:
            more = f"; and {len(wrong) - 3} more" if len(wrong) > 3 else ""
            raise ColumnError(f"{what} at {when * 1e9:.2f} ns: " + "; ".join(wrong[:3]) + more)

    def write_times(self):
        times = {}
        for number, write in enumerate(self.plan.writes, 1):
            for column, bit in zip(COLUMNS, write.word):
                name = f"{driven(bit)}{column}"
                fallen = crossing(*self.wave(name), WRITTEN_LEVEL * self.vdd, "fall", write.rise, write.drop,
                                  f"write {number} {name}")
                times[number, name] = fallen - write.rise
        return times

    def precharge_times(self):
        times = {}
        for number, (precharge, write) in enumerate(zip(self.plan.precharges, self.plan.writes), 1):
            for column, bit in zip(COLUMNS, write.word):
                for side in ("bl", "blb"):
                    name = f"{side}{column}"
                    entered = settled(*self.wave(name), self.vdd, PRECHARGE_BAND, precharge.fall, precharge.rise,
                                      f"precharge {number} {name}")
                    if entered is None and side == driven(bit):
                        raise ColumnError(f"precharge {number}: the written bitline {name} was already within "
                                          f"{PRECHARGE_BAND * 1e3:g} mV of VDD")
                    if entered is not None:
                        times[number, name] = entered - precharge.fall
        return times

    def read_differences(self):
        differences = {}
        for number, read in enumerate(self.plan.reads, 1):
            for column, bit in zip(COLUMNS, read.word):
                high, low = ("bl", "blb") if bit else ("blb", "bl")
                differences[number, column] = (self.at(f"{high}{column}", read.sense)
                                               - self.at(f"{low}{column}", read.sense))
        return differences

    def outputs(self, when):
        return [{column: self.at(f"q{column}", moment) for column in COLUMNS} for moment in when]

    def read_times(self, outputs):
        times = {}
        for number, (read, sampled) in enumerate(zip(self.plan.reads, outputs), 1):
            for column in COLUMNS:
                name = f"q{column}"
                entered = settled(*self.wave(name), sampled[column], READ_BAND * self.vdd, read.sense, read.sample,
                                  f"read {number} {name}")
                if entered is None:
                    raise ColumnError(f"read {number}: {name.upper()} stayed at {sampled[column]:.4f} V from the "
                                      f"rise of SAE, so no read time can be taken")
                times[number, column] = entered - read.sense
        return times

    def check_outputs(self):
        """Fail unless every output holds the preset word until the first firing and each read until the next."""
        first = self.plan.reads[0]
        moments = [first.sense - EDGE / 2] + [read.held for read in self.plan.reads]
        words = [inverse(first.word)] + [read.word for read in self.plan.reads]
        wrong = errors(self.outputs(moments), words, self.vdd)
        if wrong:
            raise ColumnError("an output latch did not hold its word until the next firing: " + "; ".join(wrong))

    def slope(self, column=SLOPE_COLUMN):
        """Return the falling bitline's slope in V/s between SLOPE_START and SLOPE_STOP below its start, first read."""
        read = self.plan.reads[0]
        name = f"{driven(read.word[COLUMNS.index(column)])}{column}"
        start = self.at(name, read.wordline)
        early = crossing(*self.wave(name), start - SLOPE_START, "fall", read.wordline, read.sense, f"read 1 {name}")
        late = crossing(*self.wave(name), start - SLOPE_STOP, "fall", read.wordline, read.sense, f"read 1 {name}")
        return (SLOPE_STOP - SLOPE_START) / (late - early)

    def figures(self):
        """Return the bench's figures, checking every cell and output latch on the way."""
        plan = self.plan
        words = {row: inverse(FIRST_WORD) for row in range(ROWS)}
        self.check_cells(range(ROWS), words, 0.0, "the initial state")
        for number, write in enumerate(plan.writes, 1):
            self.check_cells([ACCESSED], {ACCESSED: write.word}, write.check, f"write {number}")
        for number, read in enumerate(plan.reads, 1):
            self.check_cells([ACCESSED], {ACCESSED: read.word}, read.sample, f"after read {number}")
        self.check_cells(range(1, ROWS), words, plan.reads[-1].held, "rows 1 to 15 at the end")

        # sample the outputs at the end of each firing
        outputs = self.outputs([read.sample for read in plan.reads])
        wrong = errors(outputs, [read.word for read in plan.reads], self.vdd)
        for line in wrong:
            progress(f"wrong bit: {line}")
        if not wrong:
            self.check_outputs()

        where, write = greatest(self.write_times())
        progress(f"write: slowest bitline {where[1].upper()} in write {where[0]}, {write * 1e9:.3f} ns")
        where, precharge = greatest(self.precharge_times())
        progress(f"precharge: slowest bitline {where[1].upper()} after write {where[0]}, {precharge * 1e9:.3f} ns")
        where, difference = least(self.read_differences())
        progress(f"read: least bitline difference {difference * 1e3:.1f} mV, column {where[1]} in read {where[0]}")
        where, read = greatest(self.read_times(outputs))
        progress(f"read: slowest output Q{where[1]} in read {where[0]}, {read * 1e9:.3f} ns")
        slope = self.slope()
        progress(f"read 1: {driven(plan.reads[0].word[COLUMNS.index(SLOPE_COLUMN)]).upper()}{SLOPE_COLUMN} falls "
                 f"at {slope * 1e-6:.4f} mV/ns from {SLOPE_START * 1e3:g} to {SLOPE_STOP * 1e3:g} mV")
        return {"column_errors": float(len(wrong)), "read_diff_mv": difference * 1e3, "read_ns": read * 1e9,
                "write_ns": write * 1e9, "precharge_ns": precharge * 1e9, "bl_slope_mv_ns": slope * 1e-6}


def main():
    try:
        given = setup()
    except BenchError as error:
        fail(str(error))
    corner, vdd, folder, netlist = given.corner, given.vdd, given.folder, given.netlist
    progress(f"{CELL} at {corner} {given.sample}, VDD {vdd:g} V")
    if given.seed:
        fail(f"the bench runs nominal only, not {given.sample}")

    # find the inner nets and write the deck
    try:
        chosen = timing(corner)
        nodes = probes(netlist.read_text())
        plan = schedule(chosen, vdd)
    except (ColumnError, netcap.NetcapError) as error:
        fail(f"{netlist}: {error}")
    progress(f"precharge {chosen.precharge * 1e9:g} ns, write {chosen.write * 1e9:g} ns, SAE "
             f"{chosen.sense_delay * 1e9:g} ns after WL0, SAE high {chosen.sense * 1e9:g} ns, "
             f"run {plan.stop * 1e9:.1f} ns at steps up to {chosen.largest_step * 1e9:g} ns")
    deck_path = folder / "column_rw.sp"
    deck_path.write_text(deck(given.header.resolve(), netlist.resolve(), vdd, plan, nodes))

    session = None
    try:
        session = start_session(folder / "column_rw.log")
        session.command(f"source {deck_path.resolve()}")
        session.command(f"tran {chosen.largest_step / 10:g} {plan.stop:.6g} 0 {chosen.largest_step:g}")
        time = session.vector("time")
        if abs(time[-1] - plan.stop) > chosen.largest_step:
            raise ColumnError(f"the transient stopped at {time[-1]:.4g} s of {plan.stop:.4g} s")
        waves = {"time": time}
        for name, node in nodes.items():
            waves[name] = session.vector(f"v({node})")
        for column in COLUMNS:
            waves[f"q{column}"] = session.vector(f"v(q{column})")
        session.command("destroy all")
        figures = Measure(waves, plan, vdd).figures()
    except (NgspiceError, ColumnError) as error:
        if session:
            session.save_log()
        fail(str(error))
    session.save_log()

    # print only once every figure is known
    try:
        print_figures(figures)
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
