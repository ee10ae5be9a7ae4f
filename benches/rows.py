#!/usr/bin/env python3
# Row periphery wordline bench

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import netcap  # noqa: E402
from sustainbitcells.analysis import wordline  # noqa: E402
from sustainbitcells.bench import BenchError, print_figures, setup, start_session  # noqa: E402
from sustainbitcells.ngspice import NgspiceError  # noqa: E402

CELL = "array_rows"
ROWS = 16
COLUMNS = 16
ADDRESS_BITS = 4
BITLINES = (*(f"BL{column}" for column in range(COLUMNS)), *(f"BLB{column}" for column in range(COLUMNS)),
            "RBL", "RBLB")
WORDLINES = (*(f"WL{row}" for row in range(ROWS)), "RWL")
INPUTS = (*(f"A{bit}" for bit in range(ADDRESS_BITS)), "WLEN", "RWLEN", "KICK")
PORTS = (*BITLINES, *WORDLINES, *INPUTS, "VDD", "VSS")

# Every bitline is held at VDD by one source for the whole run. In the block
# each read starts from bitlines precharged to VDD, so holding them gives
# every row the wordline load of a read's start. Left floating, the
# bitlines would be pulled down by each selected row for its whole WLEN
# window (to VSS at ff), and each later row would start from other bitline
# levels than the first.
BITLINE_NODE = "bitlines"

# Every core cell starts with Q low and QB high, as in bench array_caps.
START_Q = 0

# names of inner nets, flattened (xarray_q7_3) or hierarchical (xarray.q7_3)
STORAGE = re.compile(r"(?:.*[_./])?(qb?)(\d+)_(\d+)")
PULL_UP_GATE = re.compile(r"(?:.*[_./])?pub(\d+)")

# KLU, as in the other benches of extracted arrays
OPTIONS = "klu"

# edges of the address and of WLEN
EDGE = 0.5e-9


@dataclass(frozen=True)
class Timing:
    setup: float
    high: float
    gap: float
    largest_step: float


# Windows of each corner, from runs on the extracted array16x16 with
# row_io's schematic netlist beside it. The setup is about three times the
# time from an address edge to the predecoded lines within 1 % of a rail
# (row_io alone), WLEN stays high about twice the slowest wordline's rise
# to 99 % of VDD, and the gap is about 2.5 times its fall to 10 %. A
# quarter of the largest step at tt and half of it at ss and ff moved no
# figure by more than 0.35 %.
#
# | corner | address to PB | WLEN to WL at 99 % | WLEN's fall to WL at 10 % | setup | WLEN high | gap | largest step |
# |---|---|---|---|---|---|---|---|
# | tt, 27 C | 5.4 ns | 22.0 ns | 12.1 ns | 15 ns | 45 ns | 30 ns | 0.5 ns |
# | ss, -40 C | 25 ns | 202 ns | 64.3 ns | 75 ns | 400 ns | 150 ns | 2 ns |
# | ff, 125 C | 3.2 ns | 10.4 ns | 4.8 ns | 8 ns | 25 ns | 12 ns | 0.25 ns |
TIMING = {
    "tt": Timing(setup=15e-9, high=45e-9, gap=30e-9, largest_step=0.5e-9),
    "ss": Timing(setup=75e-9, high=400e-9, gap=150e-9, largest_step=2e-9),
    "ff": Timing(setup=8e-9, high=25e-9, gap=12e-9, largest_step=0.25e-9),
}


class RowsError(ValueError):
    """A netlist, corner or run from which the bench cannot decide its figures."""


def progress(message):
    print(f"rows: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def timing(corner):
    if corner not in TIMING:
        raise RowsError(f"no timing for corner {corner!r}; the table holds {', '.join(TIMING)}")
    return TIMING[corner]


# netlist

def subcircuits(text):
    """Return {name: (ports, element lines as words)} of every subcircuit, names and ports in lower case."""
    return netcap.subcircuits(text, RowsError)


def ports(text):
    """Return the cell's ports in the order of its .subckt line, refusing a missing or unknown port."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise RowsError(f"the netlist holds no subcircuit {CELL}")
    found = [port.upper() for port in cells[CELL][0]]
    doubled = sorted({port for port in found if found.count(port) > 1})
    missing = [port for port in PORTS if port not in found]
    unknown = [port for port in found if port not in PORTS]
    if doubled:
        raise RowsError(f"{CELL} names the port {doubled[0]} twice")
    if missing:
        raise RowsError(f"{CELL} has no port {missing[0]} ({len(missing)} missing)")
    if unknown:
        raise RowsError(f"{CELL} has the port {unknown[0]}, which the bench cannot drive")
    return found


def inner_nodes(text, pattern):
    """Return {match groups: [node paths]} of the inner nets of the cell whose whole name matches pattern.

    A flattened net keeps its path in its name (xarray_q7_3), and a net of
    a subcircuit instance is reached through the instance (xarray.q7_3).
    Ports are left out, so each net is found where it is defined.
    """
    cells = subcircuits(text)
    if CELL not in cells:
        raise RowsError(f"the netlist holds no subcircuit {CELL}")
    found = {}

    def visit(name, prefix, path):
        cell_ports, elements = cells[name]
        outside = {port.lower() for port in cell_ports}
        nodes = set()
        for words in elements:
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if words[0][0] in "xX":
                child = plain[-1] if plain else ""
                if child in cells and child not in path:
                    visit(child, f"{prefix}{words[0].lower()}.", path + (child,))
                plain = plain[:-1]
            nodes.update(plain)
        for node in sorted(nodes - outside):
            match = pattern.fullmatch(node)
            if match:
                found.setdefault(match.groups(), []).append(prefix + node)

    visit(CELL, "", (CELL,))
    return found


def unique(found, key, what):
    paths = found.get(key, [])
    if not paths:
        raise RowsError(f"{CELL} has no net {what}")
    if len(paths) > 1:
        raise RowsError(f"{CELL} net {what} is found as {' and '.join(paths)}")
    return paths[0]


def storage_nodes(text, instance):
    """Return {(row, column): (Q, QB)} as ngspice names the storage nets of every core cell."""
    found = inner_nodes(text, STORAGE)
    return {(row, column): tuple(f"{instance}.{unique(found, (side, str(row), str(column)), f'{side}{row}_{column}')}"
                                 for side in ("q", "qb"))
            for row in range(ROWS) for column in range(COLUMNS)}


def pull_up_gate(text, instance, row):
    """Return the node of a row's pull-up gate, pub followed by the row."""
    return f"{instance}.{unique(inner_nodes(text, PULL_UP_GATE), (str(row),), f'pub{row}')}"


def port_node(port):
    """Return the bench node on which a port of the cell lies."""
    if port in BITLINES:
        return BITLINE_NODE
    if port == "VSS":
        return "0"
    if port == "RWLEN":
        return "wlen"
    return port.lower()


# stimulus

class Wave:
    """A piecewise-linear source whose every move takes one EDGE."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, time, level):
        if time < self.points[-1][0]:
            raise RowsError(f"a move at {time:.4g} s comes before the last one at {self.points[-1][0]:.4g} s")
        if level != self.points[-1][1]:
            self.points += [(time, self.points[-1][1]), (time + EDGE, level)]

    def pwl(self):
        return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in self.points) + ")"


def address(row, bit):
    return (row >> bit) & 1


def schedule(chosen, vdd, order=tuple(range(ROWS))):
    """Return the waves of A and WLEN, the cycle of each row, and the run's end.

    The address moves at the start of each cycle but the first, WLEN rises
    a setup time after it, stays high and falls, and the gap follows.
    """
    waves = {f"a{bit}": Wave(address(order[0], bit) * vdd) for bit in range(ADDRESS_BITS)}
    waves["wlen"] = Wave(0.0)
    cycles = []
    now = 0.0
    for index, row in enumerate(order):
        start = now
        if index:
            for bit in range(ADDRESS_BITS):
                waves[f"a{bit}"].move(start, address(row, bit) * vdd)
            now += EDGE
        rise = now + chosen.setup
        waves["wlen"].move(rise, vdd)
        fall = rise + EDGE + chosen.high
        waves["wlen"].move(fall, 0.0)
        now = fall + EDGE + chosen.gap
        cycles.append(wordline.Cycle(row, start, rise, fall, now))
    return waves, cycles, now


def deck(header, netlist, vdd, names, waves, cells, saved):
    lines = ["* array_rows wordline bench",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".options {OPTIONS}",
             "",
             f"vsupply vdd 0 {vdd:.6g}",
             f"v{BITLINE_NODE} {BITLINE_NODE} 0 {vdd:.6g}",
             "vkick kick 0 0"]
    for name, wave in waves.items():
        lines.append(f"v{name} {name} 0 {wave.pwl()}")
    lines += [f"xrows {' '.join(port_node(port) for port in names)} {CELL}", ""]

    # Start every cell by initial conditions. The operating point holds
    # these nodes and the transient frees them, whereas nodesets alone
    # settled the cells of column_pair at ss between their states.
    settings = [f"v({q})={START_Q * vdd:.6g} v({qb})={(1 - START_Q) * vdd:.6g}" for q, qb in cells.values()]
    for first in range(0, len(settings), 8):
        lines.append(".ic " + " ".join(settings[first:first + 8]))

    # keep only the probed nodes
    lines += [".save " + " ".join(f"v({node})" for node in saved), ".end", ""]
    return "\n".join(lines)


def arguments():
    parser = argparse.ArgumentParser(description="Wordline bench of array_rows")
    parser.add_argument("--driver", type=int, metavar="ROW",
                        help="also print driver_rise_ns, the row's pull-up gate pub at VDD/2 to its wordline at 90 %%")
    given = parser.parse_args()
    if given.driver is not None and not 0 <= given.driver < ROWS:
        parser.error(f"--driver takes a row from 0 to {ROWS - 1}")
    return given


def main():
    options = arguments()
    try:
        given = setup()
    except BenchError as error:
        fail(str(error))
    corner, vdd, folder, netlist = given.corner, given.vdd, given.folder, given.netlist
    progress(f"{CELL} at {corner} {given.sample}, VDD {vdd:g} V")
    if given.seed:
        fail(f"the bench runs nominal only, not {given.sample}")

    # read the ports and inner nets and write the deck
    try:
        chosen = timing(corner)
        text = netlist.read_text()
        names = ports(text)
        cells = storage_nodes(text, "xrows")
        gate = pull_up_gate(text, "xrows", options.driver) if options.driver is not None else None
        waves, cycles, stop = schedule(chosen, vdd)
    except (RowsError, netcap.NetcapError) as error:
        fail(f"{netlist}: {error}")
    progress(f"setup {chosen.setup * 1e9:g} ns, WLEN high {chosen.high * 1e9:g} ns, gap {chosen.gap * 1e9:g} ns, "
             f"{len(cycles)} rows in {stop * 1e9:.1f} ns at steps up to {chosen.largest_step * 1e9:g} ns")
    probed = {"wlen": "wlen", "rwl": "rwl", **{f"wl{row}": f"wl{row}" for row in range(ROWS)}}
    if gate:
        probed["gate"] = gate
    deck_path = folder / "rows.sp"
    deck_path.write_text(deck(given.header.resolve(), netlist.resolve(), vdd, names, waves, cells, probed.values()))

    session = None
    try:
        session = start_session(folder / "rows.log")
        session.command(f"source {deck_path.resolve()}")
        session.command(f"tran {chosen.largest_step / 10:g} {stop + chosen.largest_step:.6g} 0 {chosen.largest_step:g}")
        time = session.vector("time")
        if time[-1] < stop:
            raise RowsError(f"the transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
        found = {"time": time, **{name: session.vector(f"v({node})") for name, node in probed.items()}}
        session.command("destroy all")

        # measure every cycle
        for cycle in cycles:
            name = f"WL{cycle.row}"
            rise = wordline.rise_time(time, found["wlen"], found[name.lower()], cycle, vdd, name)
            lag = wordline.lag(time, found[name.lower()], found["rwl"], cycle, vdd, name)
            progress(f"row {cycle.row:2d}: WLEN to {name} at 90 % {rise * 1e9:8.3f} ns, "
                     f"RWL less {name} at VDD/2 {lag * 1e9:8.3f} ns")
        measured = wordline.figures(found, cycles, vdd)
        figures = {"wordline_rise_ns": measured.rise * 1e9, "replica_wordline_lag_ns": measured.lag * 1e9,
                   "deselected_rise_mv": measured.deselected * 1e3}
        if gate:
            cycle = next(cycle for cycle in cycles if cycle.row == options.driver)
            figures["driver_rise_ns"] = wordline.driver_rise(time, found["gate"], found[f"wl{options.driver}"],
                                                             cycle, vdd, f"WL{options.driver}") * 1e9
    except (NgspiceError, RowsError, wordline.WordlineError) as error:
        if session:
            session.save_log()
        fail(str(error))
    session.save_log()

    progress(f"slowest rise WL{measured.rise_row}, {measured.rise * 1e9:.3f} ns; least lag WL{measured.lag_row}, "
             f"{measured.lag * 1e9:.3f} ns")
    progress(f"highest deselected wordline WL{measured.deselected_row}, {measured.deselected * 1e3:.3f} mV at "
             f"{measured.deselected_time * 1e9:.3f} ns")
    progress(f"slowest to 99 % WL{measured.settle_row}, {measured.settle * 1e9:.3f} ns of the {chosen.high * 1e9:g} ns "
             f"high; lowest at WLEN's fall WL{measured.settled_row}, {measured.settled:.4f} VDD")
    progress(f"slowest return to 10 % WL{measured.returned_row}, {measured.returned * 1e9:.3f} ns of the "
             f"{chosen.gap * 1e9:g} ns gap; highest at the next address WL{measured.residual_row}, "
             f"{measured.residual * 1e3:.3f} mV")

    # print only once every figure is known
    try:
        print_figures(figures)
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
