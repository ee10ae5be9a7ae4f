#!/usr/bin/env python3
# Column bench

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import netcap  # noqa: E402
from sustainbitcells.analysis import cellfigures  # noqa: E402
from sustainbitcells.bench import BenchError, print_figures, setup, start_session  # noqa: E402
from sustainbitcells.ngspice import NgspiceError  # noqa: E402
from sustainbitcells.splitcell import logical_lines  # noqa: E402

CELL = "array_column"
ROWS = 16
ACCESSED = 0
DUMMIES = 2
BITLINE = "BL0"
PORTS = (*(f"WL{row}" for row in range(ROWS)), "BL0", "BLB0", "VDD", "VSS")

# The forcing path of the bitcell bench: 1e20 ohm passes far less than one
# cell's leakage, and 10 ohm holds a node to its source within picovolts.
OPEN = 1e20
CLOSED = 10.0

# The bitcell bench's gmin. With 18 devices on BL0 it still adds 4 % to the
# column's leakage at ss -40 C (1.062 fA against 1.017 fA at 1e-21 S and
# 1e-24 S), which is inside the project's 5 % settling bound and errs toward
# more leakage.
GMIN = 1e-18


class ColumnError(ValueError):
    """A netlist, state or current the column bench cannot use."""


def progress(message):
    print(f"column bench: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def storage_nets(rows=ROWS):
    return [net for row in range(rows) for net in (f"q{row}_0", f"qb{row}_0")]


def with_storage_ports(text, cell=CELL, ports=PORTS, nets=None):
    """Return the netlist with the storage nets of every core cell added to the cell's ports.

    The new ports follow the cell's own, and the device lines keep their
    order, so a sample draws the same mismatch as the unchanged netlist.
    """
    nets = storage_nets() if nets is None else list(nets)
    lines = logical_lines(text, ColumnError)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise ColumnError(f"{len(starts)} subcircuits named {cell}, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ColumnError(f"subcircuit {cell} has no .ends")

    # check the ports and the storage nets
    header = lines[start].split()
    found = [port.upper() for port in header[2:]]
    if found != [port.upper() for port in ports]:
        raise ColumnError(f"{cell} ports are {' '.join(found)}, expected {' '.join(ports)}")
    body = {token.lower() for line in lines[start + 1:ends[0]] if not line.lstrip().startswith("*")
            for token in line.split()[1:]}
    missing = [net for net in nets if net.lower() not in body]
    if missing:
        raise ColumnError(f"{cell} has no net {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))

    lines[start] = " ".join([*header, *nets])
    return "\n".join(lines) + "\n"


def deck(header, netlist, vdd, nets, gmin=GMIN):
    rows = [f"vwl{row} wl{row} 0 dc 0" for row in range(ROWS)]
    ports = " ".join([*(f"wl{row}" for row in range(ROWS)), "bl0", "blb0", "vdd", "0", *nets])
    held = " ".join(f"v(q{row}_0)=0 v(qb{row}_0)={vdd:g}" for row in range(ROWS))
    return "\n".join([
        "* column bench, array_column with every core cell at Q = 0",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".options gmin={gmin:g}",
        "",
        f"vsupply vdd 0 {vdd:g}",
        f"vbl bl0 0 {vdd:g}",
        f"vblb blb0 0 {vdd:g}",
        *rows,
        f"xcolumn {ports} {CELL}",
        f".nodeset {held}",
        "",
        "* forcing path of the accessed cell's Q, open until point B",
        f"vforce force 0 {vdd:g}",
        f"rforce force q{ACCESSED}_0 {OPEN:g}",
        ".end",
        "",
    ])


def held(q, qb, vdd):
    """Return the value a cell holds on Q, 0 or 1, or None when its nodes do not decide it."""
    for name, value in (("Q", q), ("QB", qb), ("VDD", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ColumnError(f"{name}: not a finite voltage: {value!r}")
    if vdd <= 0:
        raise ColumnError(f"VDD {vdd} V is not positive")
    half = vdd / 2
    if q < half < qb and qb - q >= cellfigures.DECIDED * vdd:
        return 0
    if qb < half < q and q - qb >= cellfigures.DECIDED * vdd:
        return 1
    return None


def misheld(states, expected, vdd):
    """Return a line for every row whose cell does not hold its expected value.

    states maps each row to its (Q, QB) voltages and expected each row to 0 or 1.
    """
    if set(states) != set(expected):
        raise ColumnError(f"rows measured {sorted(states)} differ from rows expected {sorted(expected)}")
    wrong = []
    for row in sorted(states):
        q, qb = states[row]
        value = held(q, qb, vdd)
        if value != expected[row]:
            what = "no value" if value is None else value
            wrong.append(f"row {row} holds {what} (Q {q:.4f} V, QB {qb:.4f} V), expected {expected[row]}")
    return wrong


def column_currents(with_read, without_read):
    """Return the accessed cell's read current and the unaccessed cells' leakage, both into BL, in A."""
    for name, value in (("current into BL at point A", with_read), ("current into BL at point B", without_read)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ColumnError(f"{name}: not a finite current: {value!r}")
        if value <= 0:
            raise ColumnError(f"{name}: {value:.4e} A is not a positive current")
    read = with_read - without_read
    if read <= 0:
        raise ColumnError(f"read current {read:.4e} A is not positive: {with_read:.4e} A with the read, "
                          f"{without_read:.4e} A without")
    return read, without_read


class Bench:
    def __init__(self, session, vdd):
        self.spice = session
        self.vdd = vdd

    def point(self, name, expected):
        """Solve one operating point and return the current into BL after checking every cell."""
        self.spice.command("op")
        into_bl = -float(self.spice.vector("i(vbl)")[0])
        states = {row: (float(self.spice.vector(f"v(q{row}_0)")[0]), float(self.spice.vector(f"v(qb{row}_0)")[0]))
                  for row in range(ROWS)}
        self.spice.command("destroy all")
        wrong = misheld(states, expected, self.vdd)
        if wrong:
            more = f"; and {len(wrong) - 4} more rows" if len(wrong) > 4 else ""
            raise ColumnError(f"at point {name} " + "; ".join(wrong[:4]) + more)
        accessed = states[ACCESSED]
        progress(f"point {name}: {into_bl:.4e} A into BL, accessed cell at Q {accessed[0]:.4f} V, "
                 f"QB {accessed[1]:.4f} V")
        return into_bl

    def read_point(self):
        self.spice.command(f"alter vwl{ACCESSED} dc = {self.vdd:.6g}")
        return self.point("A", {row: 0 for row in range(ROWS)})

    def leak_point(self):
        self.spice.command(f"alter vwl{ACCESSED} dc = 0")
        self.spice.command(f"alter rforce = {CLOSED:g}")
        try:
            return self.point("B", {row: int(row == ACCESSED) for row in range(ROWS)})
        finally:
            self.spice.command(f"alter rforce = {OPEN:g}")


def main():
    parser = argparse.ArgumentParser(description="column bench for signoff")
    parser.add_argument("--gmin", type=float, default=GMIN, help="gmin in S, for the settling check")
    args = parser.parse_args()
    if not args.gmin > 0:
        fail(f"gmin {args.gmin} S is not positive")
    try:
        given = setup()
    except BenchError as error:
        fail(str(error))
    corner, vdd, folder, header, netlist = given.corner, given.vdd, given.folder, given.header, given.netlist
    progress(f"{CELL} at {corner} {given.sample}, VDD {vdd:g} V")

    # read the bitline wiring and expose the storage nets
    text = netlist.read_text()
    try:
        wiring = netcap.net_capacitance(text, BITLINE)
        exposed = with_storage_ports(text)
    except (netcap.NetcapError, ColumnError) as error:
        fail(f"{netlist}: {error}")
    exposed_path = folder / "column_ports.spice"
    exposed_path.write_text(exposed)
    deck_path = folder / "column.sp"
    deck_path.write_text(deck(header.resolve(), exposed_path.resolve(), vdd, storage_nets(), args.gmin))

    session = None
    try:
        session = start_session(folder / "column.log")
        session.command(f"source {deck_path.resolve()}")
        bench = Bench(session, vdd)

        # read the accessed cell, then hold it at 1 so that only the others leak
        with_read = bench.read_point()
        without_read = bench.leak_point()
        read, leakage = column_currents(with_read, without_read)
        figures = {"iread_col_log": cellfigures.log_current(read), "ileak_col_log": cellfigures.log_current(leakage),
                   "bl_wiring_ff": wiring * 1e15}
    except (NgspiceError, ColumnError, cellfigures.FigureError) as error:
        if session:
            session.save_log()
        fail(str(error))
    session.save_log()

    # print only once every figure is known
    progress(f"read current {read:.4e} A, leakage of the other {ROWS - 1 + DUMMIES} cells {leakage:.4e} A, "
             f"ratio {read / leakage:.4g}, BL wiring {wiring * 1e15:.4f} fF")
    try:
        print_figures(figures)
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
