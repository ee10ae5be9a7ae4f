#!/usr/bin/env python3
# Array bitline capacitance bench

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import array, netcap  # noqa: E402
from sustainbitcells.bench import BenchError, print_figures, setup, start_session  # noqa: E402
from sustainbitcells.ngspice import NgspiceError  # noqa: E402

CELL = "array16x16"
INNER = "BL7"
INNER_PAIR = "BLB7"
REPLICA = "RBL"
GMIN = 1e-18

# Sparse 1.3, ngspice's default solver, took three to four times as long as
# KLU for each operating point of the array's 2,052 devices.
OPTIONS = f"gmin={GMIN:g} klu"

# The figure is read at 10 MHz and must agree with 1 MHz. At ff 125 C the
# off pass gates give BL7 about 0.9 nS, 1.2 % of 2 pi f C at 1 MHz and 0.12 %
# at 10 MHz. Near 100 MHz at ss -40 C the storage nodes begin to follow the
# bitline through their coupling, and the reading falls by 0.07 %.
FREQUENCY = 10e6
CHECK_FREQUENCY = 1e6
AGREEMENT = 1e-3
CONDUCTANCE_SHARE = 0.01

WORDLINE = re.compile(r"(R?WL\d*|VSS)$")
SUPPLY = re.compile(r"(R?BLB?\d*|VDD)$")


class CapsError(ValueError):
    """A netlist or a simulation from which no capacitance can be decided."""


def progress(message):
    print(f"array_caps: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def ports(text, cell=CELL):
    """Return the ports of a subcircuit of a netlist, in order."""
    for line in netcap.lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise CapsError(f"the netlist holds no subcircuit {cell}")


def port_level(port, vdd):
    """Return the standby voltage of a port: wordlines and VSS at 0, bitlines and VDD at VDD."""
    if WORDLINE.match(port.upper()):
        return 0.0
    if SUPPLY.match(port.upper()):
        return vdd
    raise CapsError(f"port {port} is neither a wordline, a bitline nor a supply")


def storage_nets(names):
    """Return [(Q, QB)] of every core cell, from the ports' wordlines and bitlines."""
    rows = sorted(int(name[2:]) for name in names if re.fullmatch(r"WL\d+", name.upper()))
    columns = sorted(int(name[2:]) for name in names if re.fullmatch(r"BL\d+", name.upper()))
    return [(f"q{row}_{column}", f"qb{row}_{column}") for row in rows for column in columns]


def nodes(text):
    """Return the lower-case nodes named on the element lines of a netlist."""
    found = set()
    for line in netcap.lines(text):
        if line.startswith("."):
            continue
        found.update(word.lower() for word in line.split()[1:] if "=" not in word)
    return found


def check_netlist(text):
    """Return the ports of the array, refusing a netlist that lacks a measured net or a storage net."""
    names = ports(text)
    for name in names:
        port_level(name, 0.0)
    for net in (INNER, REPLICA):
        if net.lower() not in (name.lower() for name in names):
            raise CapsError(f"{CELL} has no port {net}")
    known = nodes(text)
    missing = [net for pair in storage_nets(names) for net in pair if net not in known]
    if missing:
        raise CapsError(f"{CELL} has no storage net {missing[0]} ({len(missing)} missing)")
    return names


def held(levels, vdd):
    """Return the first cell whose Q is not below VDD/2 or whose QB is not above it, else None.

    levels holds (Q name, Q volts, QB name, QB volts) of every cell.
    """
    for q_name, q, qb_name, qb in levels:
        if not (q < vdd / 2 < qb):
            return f"{q_name} at {q:.4f} V and {qb_name} at {qb:.4f} V"
    return None


def capacitance(frequencies, currents, volts=1.0):
    """Return the capacitance in F at FREQUENCY from the AC current of the measuring source.

    The current is ngspice's source current, which flows into the source's
    positive end from the circuit, so a capacitor gives a negative
    imaginary part. The reading at CHECK_FREQUENCY must agree, and the
    conductance must be small against 2 pi f C.
    """
    readings = {}
    for frequency, current in zip(frequencies, currents):
        if not (math.isfinite(current.real) and math.isfinite(current.imag)):
            raise CapsError(f"AC current {current} at {frequency:.4g} Hz")
        omega = 2 * math.pi * frequency
        readings[round(frequency)] = (-current.imag / (omega * volts), -current.real / volts, omega)
    for wanted in (FREQUENCY, CHECK_FREQUENCY):
        if round(wanted) not in readings:
            raise CapsError(f"no AC point at {wanted:.4g} Hz")
    farads, conductance, omega = readings[round(FREQUENCY)]
    check = readings[round(CHECK_FREQUENCY)][0]
    if farads <= 0 or check <= 0:
        raise CapsError(f"capacitance {farads:.4g} F at {FREQUENCY:.4g} Hz and {check:.4g} F at "
                        f"{CHECK_FREQUENCY:.4g} Hz, not positive")
    if abs(farads - check) > AGREEMENT * farads:
        raise CapsError(f"capacitance {farads:.6g} F at {FREQUENCY:.4g} Hz and {check:.6g} F at "
                        f"{CHECK_FREQUENCY:.4g} Hz differ by more than {AGREEMENT:.1%}")
    if abs(conductance) > CONDUCTANCE_SHARE * omega * farads:
        raise CapsError(f"conductance {conductance:.4g} S at {FREQUENCY:.4g} Hz exceeds "
                        f"{CONDUCTANCE_SHARE:.0%} of 2 pi f C = {omega * farads:.4g} S")
    return farads


def replica_load(replica_farads, bitline_farads, active=array.ACTIVE):
    """Return the replica bitline's capacitance over the differential capacitance of its active cells' bitlines."""
    if bitline_farads <= 0:
        raise CapsError(f"bitline capacitance {bitline_farads:.4g} F is not positive")
    return replica_farads / (active * bitline_farads)


def source(port):
    return f"v{port.lower()}"


def deck(header, netlist, names, vdd):
    lines = ["* array16x16 capacitance bench, precharged standby",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".options {OPTIONS}",
             ""]
    for port in names:
        lines.append(f"{source(port)} {port.lower()} 0 dc {port_level(port, vdd):.6g} ac 0")
    lines.append(f"xarray {' '.join(port.lower() for port in names)} {CELL}")
    lines.append("")
    lines.append("* set every core cell to Q = 0")
    cells = storage_nets(names)
    for start in range(0, len(cells), 16):
        settings = [f"v(xarray.{q})=0 v(xarray.{qb})={vdd:.6g}" for q, qb in cells[start:start + 16]]
        lines.append(".nodeset " + " ".join(settings))
    lines += [".end", ""]
    return "\n".join(lines)


def measure(session, net, opposite=None):
    """Return the capacitance of one net in F, with its own source driving AC.

    With an opposite net, that net's source drives the same AC in antiphase,
    so the reading is the pair's differential capacitance: the net's own
    capacitance to ground and twice its coupling to the opposite net.
    """
    name = source(net)
    session.command(f"alter @{name}[acmag] = 1")
    if opposite:
        session.command(f"alter @{source(opposite)}[acmag] = 1")
        session.command(f"alter @{source(opposite)}[acphase] = 180")
    try:
        session.command(f"ac dec 1 {CHECK_FREQUENCY:g} {FREQUENCY:g}")
        session.command("let ac_frequency = real(frequency)")
        session.command(f"let ac_real = real(i({name}))")
        session.command(f"let ac_imag = imag(i({name}))")
        frequencies = session.vector("ac_frequency")
        currents = session.vector("ac_real") + 1j * session.vector("ac_imag")
    finally:
        session.command(f"alter @{name}[acmag] = 0")
        if opposite:
            session.command(f"alter @{source(opposite)}[acmag] = 0")
            session.command(f"alter @{source(opposite)}[acphase] = 0")
    session.command("destroy all")
    return capacitance(frequencies, currents)


def main():
    try:
        given = setup()
    except BenchError as error:
        fail(str(error))
    corner, vdd, folder, header, netlist = given.corner, given.vdd, given.folder, given.header, given.netlist
    progress(f"{CELL} at {corner}, VDD {vdd:g} V")

    # read the wiring capacitance of the extraction
    text = netlist.read_text()
    try:
        names = check_netlist(text)
        wiring = {net: netcap.net_capacitance(text, net) for net in (INNER, REPLICA)}
    except (CapsError, netcap.NetcapError) as error:
        fail(f"{netlist}: {error}")
    progress(f"wiring: {INNER} {wiring[INNER] * 1e15:.4f} fF, {REPLICA} {wiring[REPLICA] * 1e15:.4f} fF")

    deck_path = folder / "array_caps.sp"
    deck_path.write_text(deck(header.resolve(), netlist.resolve(), names, vdd))

    session = None
    try:
        session = start_session(folder / "array_caps.log")
        session.command(f"source {deck_path.resolve()}")

        # find the standby point and check that every cell holds its 0
        session.command("op")
        levels = [(q, session.vector(f"v(xarray.{q})")[0], qb, session.vector(f"v(xarray.{qb})")[0])
                  for q, qb in storage_nets(names)]
        session.command("destroy all")
        wrong = held(levels, vdd)
        if wrong:
            raise CapsError(f"a core cell lost its 0 at the standby point: {wrong}")
        progress(f"standby point: {len(levels)} cells hold Q = 0")

        # measure the whole capacitance of each net
        total = {}
        for net in (INNER, REPLICA):
            total[net] = measure(session, net)
            progress(f"{net} at {FREQUENCY / 1e6:g} MHz: {total[net] * 1e15:.4f} fF")
        differential = measure(session, INNER, INNER_PAIR)
        progress(f"{INNER} against {INNER_PAIR} in antiphase: {differential * 1e15:.4f} fF")
        if differential <= total[INNER]:
            raise CapsError(f"{INNER}'s differential capacitance {differential * 1e15:.4f} fF is not above its own "
                            f"{total[INNER] * 1e15:.4f} fF")
        load = replica_load(total[REPLICA], differential)
    except (NgspiceError, CapsError) as error:
        if session:
            session.save_log()
        fail(str(error))
    session.save_log()

    # print the figures once every one is decided
    figures = {"bl_wiring_ff": wiring[INNER] * 1e15, "rbl_wiring_ff": wiring[REPLICA] * 1e15,
               "bl_cap_ff": total[INNER] * 1e15, "bl_diff_cap_ff": differential * 1e15,
               "rbl_cap_ff": total[REPLICA] * 1e15, "replica_load": load}
    try:
        print_figures(figures)
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
