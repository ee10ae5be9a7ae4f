#!/usr/bin/env python3
# Sense amplifier bench

import argparse
import math
import os
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells.bench import BenchError, print_figures, setup, start_session  # noqa: E402
from sustainbitcells.ngspice import NgspiceError  # noqa: E402
from sustainbitcells.splitcell import logical_lines  # noqa: E402

CELL = "column_io"
PORTS = ("BL0", "BL1", "BLB0", "BLB1", "D0", "D1", "Q0", "Q1", "PCH_B", "WE_EN", "SAE", "VDD", "VSS")
COLUMNS = (0, 1)
FIGURES = {0: "sense_offset_mv", 1: "sense_offset_odd_mv"}
INNER_NETS = ("oa{c}", "ob{c}", "da{c}", "db{c}")

# The other benches' gmin. Near the offset the latch outputs part by
# microvolts, far below what the default reltol holds each node to, so at
# the default tolerances a largest step of 20 ns moved offsets at ss by up
# to 2 mV, and one of 50 ns by up to 4 mV. With reltol 1e-4 and trtol 1 the
# step stays short while the outputs fall and grows to the largest step
# while the latch regenerates. At ss -40 C, 8 of 40 samples of the extracted
# slice found no operating point by Newton's method at gmin 1e-18 S, and
# the fallback to gmin stepping prints a warning that voids the run. A shunt
# of 1e15 ohm on every node, 0.6 fA at most, let all 40 converge and moved
# no offset of the schematic at ss by more than one 0.5 mV grid step.
GMIN = 1e-18
OPTIONS = f"gmin={GMIN:g} rshunt=1e15 reltol=1e-4 trtol=1 itl1=1000 klu"

# search in mV: both ends, the final bracket and the checks beside the offset
END_MV = 100.0
RESOLUTION_MV = 0.5
CONFIRM_MV = 2.0

# Latch outputs closer than 10 mV are undecided, at least VDD/2 apart resolved.
UNDECIDED_V = 10e-3
RESOLVED_SHARE = 0.5

# a resolved decision needs Q on its side of VDD/2
OUTPUT_SHARE = 0.5

# Every transient must start from the reset latch, oa, ob, da and db at VDD.
# At ss -40 C Newton's method stopped with ob0 of the extracted slice 2.8 mV
# low in some operating points, and column 0 then read the same input both
# ways, so the deck gives these nets a nodeset and the bench checks them at
# the first time point.
RESET_TOLERANCE_V = 1e-3

# The output latch holds either state while SAE is low, so a switch presets
# Q before SAE rises. The ends preset it against the expected decision, so
# that it must flip both ways, and every probe of the bisection starts from
# Q low, so that no preset changes near the offset.
LOAD_F = 2e-15
PRESET_ON = 1e3
PRESET_OFF = 1e15

# preset released at 1 ns, SAE rises at 2 ns
RELEASE_NS = 1.0
FIRE_NS = 2.0
EDGE_NS = 0.2


@dataclass(frozen=True)
class Timing:
    temp: float
    window_ns: float
    step_ns: float


# Window after SAE rises and largest step of each corner, chosen on the
# slice before its kick capacitors. There a 10 mV input parted the outputs
# by VDD/2 in 36 ns at tt, 172 ns at ss and 17 ns at ff on the schematic, but
# near balance the latch regenerated with a time constant of 17 ns at tt,
# 4.7 us at ss and 3 ns at ff, and the extracted slice was slower still
# (46 ns at tt). With windows of 300 ns at tt and 30 us at ss, 8 of 40
# samples of the extracted slice at tt ended with outputs under VDD/2 apart,
# and 2 of 40 at ss undecided. The windows below left none undecided and
# one slow there, and none slow on the slice with its kick capacitors in the
# sign-off run of the column periphery's landing. On 12 samples a corner of the
# schematic, offsets at these steps matched those at 0.1 ns at tt, 0.5 ns at
# ss and 0.02 ns at ff, in shorter windows, within one 0.5 mV grid step.
TIMINGS = {
    "tt": Timing(27, 600.0, 1.0),
    "ss": Timing(-40, 60000.0, 100.0),
    "ff": Timing(125, 100.0, 0.2),
}


class SenseError(ValueError):
    """A netlist, decision or search that the sense amplifier bench cannot use."""


def progress(message):
    print(f"senseamp bench: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise SenseError(f"{name}: not a finite number: {value!r}")
    return float(value)


def timing(environment=None):
    """Return the window and step of the run's corner, which must be one of TIMINGS at its own temperature."""
    environment = os.environ if environment is None else environment
    name = environment.get("SIGNOFF_PROCESS") or environment.get("SIGNOFF_CORNER")
    if not name:
        raise SenseError("neither SIGNOFF_PROCESS nor SIGNOFF_CORNER is set")
    if name not in TIMINGS:
        raise SenseError(f"no window and step for corner {name!r}, only for {', '.join(TIMINGS)}")
    found = TIMINGS[name]
    temp = environment.get("SIGNOFF_TEMP")
    if temp is not None:
        try:
            given = float(temp)
        except ValueError:
            raise SenseError(f"SIGNOFF_TEMP is not a number: {temp!r}") from None
        if given != found.temp:
            raise SenseError(f"the window of {name} is set for {found.temp:g} C, not {given:g} C")
    return found


def bitlines(d_mv, vdd):
    """Return the (BL, BLB) voltages for an input of d_mv = BL - BLB, the higher bitline at VDD."""
    d_mv = _finite("input", d_mv)
    vdd = _finite("VDD", vdd)
    if vdd <= 0:
        raise SenseError(f"VDD {vdd} V is not positive")
    if abs(d_mv) * 1e-3 >= vdd:
        raise SenseError(f"input {d_mv} mV reaches past the supply")
    if d_mv >= 0:
        return vdd, vdd - d_mv * 1e-3
    return vdd + d_mv * 1e-3, vdd


@dataclass(frozen=True)
class Decision:
    value: int
    resolved: bool
    apart: float


def decide(oa, ob, vdd):
    """Return the column's decision: 1 where oa ends above ob, resolved when they are VDD/2 apart."""
    oa, ob, vdd = _finite("oa", oa), _finite("ob", ob), _finite("VDD", vdd)
    if vdd <= 0:
        raise SenseError(f"VDD {vdd} V is not positive")
    apart = oa - ob
    if abs(apart) < UNDECIDED_V:
        raise SenseError(f"undecided, oa {oa:.4f} V and ob {ob:.4f} V")
    return Decision(int(apart > 0), abs(apart) >= RESOLVED_SHARE * vdd, apart)


def check_output(decision, q, vdd):
    """Refuse a resolved decision that the output latch did not take."""
    q = _finite("Q", q)
    if not decision.resolved:
        return
    rail = vdd if decision.value else 0.0
    if abs(q - rail) > OUTPUT_SHARE * vdd:
        raise SenseError(f"decided {decision.value} but Q is {q:.4f} V, the output latch did not follow")


def check_reset(start, vdd):
    """Refuse a transient whose first point does not hold every reset net at VDD.

    start maps each net to its voltage at the first time point.
    """
    for net, volts in start.items():
        volts = _finite(net, volts)
        if abs(volts - vdd) > RESET_TOLERANCE_V:
            raise SenseError(f"{net} starts at {volts:.4f} V, not reset to VDD")


def check_ends(high, low):
    """Refuse ends other than a resolved 1 at +END_MV and a resolved 0 at -END_MV."""
    for name, found in ((f"+{END_MV:g} mV", high), (f"-{END_MV:g} mV", low)):
        if not found.resolved:
            raise SenseError(f"not resolved at {name} (oa - ob {found.apart * 1e3:.1f} mV)")
    if high.value == low.value:
        raise SenseError(f"resolves {high.value} at both ends, +{END_MV:g} and -{END_MV:g} mV")
    if high.value != 1:
        raise SenseError(f"resolves 0 at +{END_MV:g} mV and 1 at -{END_MV:g} mV, the inputs are swapped")


def probe(low, high, resolution=RESOLUTION_MV):
    """Return the point of the grid of odd multiples of resolution / 2 nearest the middle of the bracket.

    The grid leaves out zero, where a nominal amplifier balances exactly and
    never decides.
    """
    return (math.floor((low + high) / 2 / resolution) + 0.5) * resolution


def check_monotonic(history):
    """Refuse probes of one column whose decisions do not fall on both sides of one threshold.

    history holds (input in mV, decision value) pairs.
    """
    ones = [d for d, value in history if value == 1]
    zeros = [d for d, value in history if value == 0]
    if ones and zeros and min(ones) <= max(zeros):
        raise SenseError(f"not monotonic: decides 1 at {min(ones):+.3f} mV and 0 at {max(zeros):+.3f} mV")


@dataclass
class Search:
    offsets: dict
    transients: int
    slow: int


def find_offsets(transient, columns=COLUMNS, resolution=RESOLUTION_MV, confirm=CONFIRM_MV):
    """Return each column's offset in mV, the middle of its last bracket, searching all columns at once.

    transient(inputs, preset) runs one transient with {column: input in mV}
    and each output latch preset to preset (0 or 1), and returns
    {column: Decision}.
    """
    history = {column: [] for column in columns}
    count = {"transients": 0, "slow": 0}

    def run(inputs, preset):
        found = transient(dict(inputs), preset)
        count["transients"] += 1
        for column in columns:
            decision = found[column]
            if not decision.resolved:
                count["slow"] += 1
            history[column].append((inputs[column], decision.value))
            if len(history[column]) > 2:
                try:
                    check_monotonic(history[column])
                except SenseError as error:
                    raise SenseError(f"column {column} {error}") from None
        return found

    # both ends, the latch preset against the expected value
    high = run({column: END_MV for column in columns}, 0)
    low = run({column: -END_MV for column in columns}, 1)
    for column in columns:
        try:
            check_ends(high[column], low[column])
        except SenseError as error:
            raise SenseError(f"column {column} {error}") from None

    # bisect every column in the same transients
    brackets = {column: [-END_MV, END_MV] for column in columns}
    while any(top - bottom > resolution for bottom, top in brackets.values()):
        inputs = {}
        for column, (bottom, top) in brackets.items():
            # a column already bracketed repeats its top
            inputs[column] = probe(bottom, top, resolution) if top - bottom > resolution else top
        found = run(inputs, 0)
        for column, (bottom, top) in brackets.items():
            if top - bottom > resolution:
                brackets[column][found[column].value] = inputs[column]
    offsets = {column: (bottom + top) / 2 for column, (bottom, top) in brackets.items()}

    # confirm both sides of each offset
    run({column: offsets[column] - confirm for column in columns}, 0)
    run({column: offsets[column] + confirm for column in columns}, 0)
    return Search(offsets, count["transients"], count["slow"])


def check_netlist(text, cell=CELL, ports=PORTS):
    """Refuse a netlist without exactly one subcircuit of the cell, its ports in order and the latch nets."""
    lines = logical_lines(text, SenseError)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise SenseError(f"{len(starts)} subcircuits named {cell}, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise SenseError(f"subcircuit {cell} has no .ends")
    found = [port.upper() for port in lines[start].split()[2:] if "=" not in port]
    if found != [port.upper() for port in ports]:
        raise SenseError(f"{cell} ports are {' '.join(found)}, expected {' '.join(ports)}")
    body = {token.lower() for line in lines[start + 1:ends[0]] if not line.lstrip().startswith("*")
            for token in line.split()[1:]}
    nets = [net.format(c=column) for column in COLUMNS for net in INNER_NETS]
    missing = [net for net in nets if net not in body]
    if missing:
        raise SenseError(f"{cell} has no net {', '.join(missing)}")


def deck(header, netlist, vdd, window):
    stop = FIRE_NS + EDGE_NS + window.window_ns
    sources = []
    for column in COLUMNS:
        sources += [f"vbl{column} bl{column} 0 dc {vdd:g}", f"vblb{column} blb{column} 0 dc {vdd:g}",
                    f"vdata{column} d{column} 0 dc 0"]
    probes = [f"v(xsense.{net.format(c=column)})" for column in COLUMNS for net in INNER_NETS]
    reset = " ".join(f"{probe}={vdd:g}" for probe in probes)
    probes += [f"v(q{column})" for column in COLUMNS]
    return "\n".join([
        f"* sense amplifier bench, {CELL} with both columns read in each transient",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".options {OPTIONS}",
        "",
        f"vsupply vdd 0 {vdd:g}",
        f"vprecharge pch_b 0 dc {vdd:g}",
        "vwrite we_en 0 dc 0",
        *sources,
        f"vsense sae 0 pwl(0 0 {FIRE_NS:g}n 0 {FIRE_NS + EDGE_NS:g}n {vdd:g})",
        "xsense bl0 bl1 blb0 blb1 d0 d1 q0 q1 pch_b we_en sae vdd 0 " + CELL,
        *(f"cload{column} q{column} 0 {LOAD_F:g}" for column in COLUMNS),
        f".nodeset {reset}",
        "",
        "* output latch presets, open before SAE rises",
        f"vrelease release 0 pwl(0 {vdd:g} {RELEASE_NS:g}n {vdd:g} {RELEASE_NS + EDGE_NS:g}n 0)",
        *(line for column in COLUMNS for line in (
            f"vpreset{column} preset{column} 0 dc 0",
            f"spreset{column} q{column} preset{column} release 0 preset")),
        f".model preset sw vt={vdd / 2:g} vh=0 ron={PRESET_ON:g} roff={PRESET_OFF:g}",
        "",
        f".save {' '.join(probes)}",
        f"* transient of every probe: {stop:g} ns, largest step {window.step_ns:g} ns",
        ".end",
        "",
    ])


class Bench:
    def __init__(self, session, vdd, window):
        self.spice = session
        self.vdd = vdd
        self.stop = (FIRE_NS + EDGE_NS + window.window_ns) * 1e-9
        self.step = window.step_ns * 1e-9
        self.count = 0

    def transient(self, inputs, preset):
        """Run one transient with each column's input in mV and return {column: Decision}."""
        for column, d_mv in inputs.items():
            bl, blb = bitlines(d_mv, self.vdd)
            self.spice.command(f"alter vbl{column} dc = {bl:.9g}")
            self.spice.command(f"alter vblb{column} dc = {blb:.9g}")
            self.spice.command(f"alter vpreset{column} dc = {self.vdd * preset:.6g}")
        self.spice.command(f"tran {self.step / 10:g} {self.stop:g} 0 {self.step:g}")
        time = self.spice.vector("time")
        if abs(time[-1] - self.stop) > self.step / 10:
            raise SenseError(f"transient stopped at {time[-1]:.4g} s of {self.stop:.4g} s")
        ends = {}
        starts = {}
        for column in inputs:
            traces = {net: self.spice.vector(f"v(xsense.{net.format(c=column)})") for net in INNER_NETS}
            ends[column] = (traces["oa{c}"][-1], traces["ob{c}"][-1], self.spice.vector(f"v(q{column})")[-1])
            starts[column] = {net.format(c=column): trace[0] for net, trace in traces.items()}
        self.spice.command("destroy all")
        self.count += 1
        for column, start in starts.items():
            try:
                check_reset(start, self.vdd)
            except SenseError as error:
                raise SenseError(f"column {column} at {inputs[column]:+.3f} mV: {error}") from None

        found = {}
        lines = []
        for column, (oa, ob, q) in ends.items():
            try:
                decision = decide(oa, ob, self.vdd)
                check_output(decision, q, self.vdd)
            except SenseError as error:
                raise SenseError(f"column {column} at {inputs[column]:+.3f} mV: {error}") from None
            found[column] = decision
            state = "resolved" if decision.resolved else "slow"
            lines.append(f"column {column} {inputs[column]:+8.3f} mV: {decision.value} ({state}, "
                         f"oa - ob {decision.apart * 1e3:+.1f} mV, Q {q:.3f} V)")
        progress(f"transient {self.count}, latch preset {preset}: " + "; ".join(lines))
        return found


def main():
    parser = argparse.ArgumentParser(description="sense amplifier offset bench for signoff")
    parser.add_argument("--step-ns", type=float, help="largest step in ns in place of the corner's, for the step check")
    args = parser.parse_args()
    try:
        given = setup()
        window = timing()
    except (BenchError, SenseError) as error:
        fail(str(error))
    if args.step_ns is not None:
        if not args.step_ns > 0:
            fail(f"largest step {args.step_ns} ns is not positive")
        window = Timing(window.temp, window.window_ns, args.step_ns)
    corner, vdd, folder, header, netlist = given.corner, given.vdd, given.folder, given.header, given.netlist
    progress(f"{CELL} at {corner} {given.sample}, VDD {vdd:g} V, window {window.window_ns:g} ns, "
             f"largest step {window.step_ns:g} ns")

    # check the cell and write the deck
    try:
        check_netlist(netlist.read_text())
    except SenseError as error:
        fail(f"{netlist}: {error}")
    deck_path = folder / "senseamp.sp"
    deck_path.write_text(deck(header.resolve(), netlist.resolve(), vdd, window))

    session = None
    try:
        session = start_session(folder / "senseamp.log")
        session.command(f"source {deck_path.resolve()}")
        bench = Bench(session, vdd, window)
        search = find_offsets(bench.transient)
    except (NgspiceError, SenseError) as error:
        if session:
            session.save_log()
        fail(str(error))
    session.save_log()

    # print only once both offsets are known
    progress(f"offsets {search.offsets[0]:+.2f} mV (column 0) and {search.offsets[1]:+.2f} mV (column 1) "
             f"after {search.transients} transients, {search.slow} column decisions slow "
             f"(between {UNDECIDED_V * 1e3:g} mV and VDD/2 apart)")
    try:
        print_figures({FIGURES[column]: search.offsets[column] for column in COLUMNS})
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
