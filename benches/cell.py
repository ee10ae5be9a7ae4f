#!/usr/bin/env python3
# Bitcell bench

import argparse
import math
import os
import sys
from pathlib import Path

# one thread for numpy too, as signoff shares the cores among runs
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import splitcell  # noqa: E402
from sustainbitcells.analysis import cellfigures, ncurve  # noqa: E402
from sustainbitcells.analysis.curves import CurveError  # noqa: E402
from sustainbitcells.analysis.search import (BracketMiss, SearchError, least_integer,  # noqa: E402
                                              least_integer_guided)
from sustainbitcells.analysis.snm import butterfly_snm  # noqa: E402
from sustainbitcells.bench import BenchError, setup, start_session  # noqa: E402
from sustainbitcells.ngspice import NgspiceError  # noqa: E402

STEP = 1e-3

# The forcing path is a resistor so that it can be opened. Its current is
# the difference of two node voltages times its conductance, so 1 mOhm left
# a floor of 60 fA, which broke N-curves of the flat read curves at sf and
# -40 C into false zeros. 10 Ohm lowers the floor below 1e-17 A, and every
# curve is taken at the node's own voltage.
CLOSED = 10.0

# N-curves that only count their zeros take a coarser step. On sample 1 at
# tt a 2 mV step gave the same noise lobes as 1 mV, while 5 mV missed the
# last two zeros before they merge and lost 1.8 mV of a lobe.
COUNT_STEP = 2e-3

# An open forcing path must stay far below the smallest current in the cell.
# At ss -40 C the nominal cell's pass gate leaks about 90 aA in hold, while
# 1e20 ohm passes at most 6 zA at 0.6 V.
OPEN = 1e20

# gmin 1e-15 S still carried seven times the cell's bitline leakage at ss
# -40 C, while 1e-18 S agreed with 1e-21 S within 1 %, so every analysis
# runs at 1e-18 S.
GMIN = 1e-18

# N-curves run past both rails so that the stable points lie inside the sweep.
NCURVE_MARGIN = 0.05
NOISE_RESOLUTION = 0.5e-3

# Each noise lobe is sought first in a bracket one resolution wide about the
# butterfly lobe of the same sample. Counted on the 2 mV grid, the pair of
# zeros vanishes just before it would meet, so the N-curve lobe lies at or
# a little below the butterfly lobe: 0.48 mV below to 0.02 mV above it in 70
# samples of the seven corners, each lobe bisected to 0.02 mV.
LOBE_BELOW = 0.45e-3
LOBE_ABOVE = 0.05e-3

# write search bracket in mV and the write window
BOOST_LOW = -200
BOOST_HIGH = 300
WINDOW = 100e-9
EDGE = 1e-9
WL_RISE = 10e-9
SETTLE = 200e-9
TRAN_STEP = 0.1e-9
TRAN_MAX_STEP = 1e-9

# The DC write need is sought first from the transient need down to this
# many mV below it. The largest gap in the sign-off run of the column
# periphery was 43 mV, at sf and -40 C.
DC_REACH = 64

# condition: (WL, BL, BLB) as shares of VDD
CONDITIONS = {"hold": (0, 0, 1), "read": (1, 1, 1), "standby": (0, 1, 1)}


def progress(message):
    print(f"cell bench: {message}", file=sys.stderr, flush=True)


def report(name, value):
    """Print one figure as soon as it is known, so a later failure still leaves it in the log."""
    if not math.isfinite(value):
        fail(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def deck(header, split_netlist, split_name, vdd):
    return "\n".join([
        "* bitcell bench, one instance for every analysis",
        f'.include "{header}"',
        f'.include "{split_netlist}"',
        f".options gmin={GMIN:g}",
        "",
        f"vsupply vdd 0 {vdd}",
        "vwl wl 0 dc 0 pwl(0 0 1 0)",
        "vbl bl 0 dc 0 pwl(0 0 1 0)",
        f"vblb blb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})",
        f"xcell bl blb wl vdd 0 vdd 0 q qb gq gqb {split_name}",
        "",
        "* series noise on both inverter inputs",
        "vnoise noise 0 dc 0 pwl(0 0 1 0)",
        "enoise_q gq q noise 0 1",
        "enoise_qb gqb qb noise 0 -1",
        "",
        "* forcing paths, open until a sweep closes one",
        "vforce_q force_q 0 0",
        f"rforce_q force_q q {OPEN:g}",
        "vforce_qb force_qb 0 0",
        f"rforce_qb force_qb qb {OPEN:g}",
        ".end",
        "",
    ])


class Bench:
    def __init__(self, session, vdd, folder):
        self.spice = session
        self.vdd = vdd
        self.folder = folder
        self.read_sweeps = None

    def condition(self, name, wordline=None):
        wl, bl, blb = CONDITIONS[name]
        level = self.vdd * wl if wordline is None else wordline
        self.spice.command(f"alter vwl dc = {level:.6g}")
        self.spice.command(f"alter vbl dc = {self.vdd * bl:.6g}")
        self.spice.command(f"alter vblb dc = {self.vdd * blb:.6g}")

    def bitlines(self, bl, blb):
        self.spice.command(f"alter vbl dc = {bl:.6g}")
        self.spice.command(f"alter vblb dc = {blb:.6g}")

    def noise(self, volts):
        self.spice.command(f"alter vnoise dc = {volts:.6g}")

    def forced_sweep(self, node, start, stop, names, step=STEP):
        """Force one storage node through a sweep and return its voltage and {name: vector} of names."""
        self.spice.command(f"alter rforce_{node} = {CLOSED:g}")
        try:
            self.spice.command(f"dc vforce_{node} {start:.6g} {stop:.6g} {step:g}")
            sweep = self.spice.vector("v-sweep")
            forced = self.spice.vector(f"v({node})")
            values = {name: self.spice.vector(name) for name in names}
        finally:
            self.spice.command(f"alter rforce_{node} = {OPEN:g}")
        points = round((stop - start) / step) + 1
        if any(vector.size != points for vector in (sweep, forced, *values.values())):
            raise CurveError(f"sweep of {node} gave {sweep.size} points, expected {points}")
        if (np.diff(forced) <= 0).any():
            raise CurveError(f"{node} does not rise with its forcing source")
        self.spice.command("destroy all")
        return forced, values

    def sweep(self, node, start, stop, read, step=STEP):
        """Force one storage node through a sweep and return (node voltage, read vector)."""
        forced, values = self.forced_sweep(node, start, stop, [read], step)
        return forced, values[read]

    def node_sweep(self, node):
        """Force one storage node past both rails and return its voltage, the other node and every source current."""
        other = "qb" if node == "q" else "q"
        names = (f"v({other})", f"i(vforce_{node})", "i(vsupply)", "i(vbl)", "i(vblb)")
        return self.forced_sweep(node, -NCURVE_MARGIN, self.vdd + NCURVE_MARGIN, names)

    def butterfly(self, condition):
        """Return the butterfly SNM of a condition.

        A read takes both curves from the part of each node's sweep that lies
        between the rails and keeps the sweeps, which also give the read
        currents and the read N-curves.
        """
        self.condition(condition)
        self.noise(0.0)
        if condition == "read":
            self.read_sweeps = {node: self.node_sweep(node) for node in ("q", "qb")}
            first = round(NCURVE_MARGIN / STEP)
            last = first + round(self.vdd / STEP) + 1
            (q, of_q), (qb, of_qb) = self.read_sweeps["q"], self.read_sweeps["qb"]
            forward = (q[first:last], of_q["v(qb)"][first:last])
            reverse = (qb[first:last], of_qb["v(q)"][first:last])
        else:
            forward = self.sweep("q", 0.0, self.vdd, "v(qb)")
            reverse = self.sweep("qb", 0.0, self.vdd, "v(q)")
        for name, curve in (("forward", forward), ("reverse", reverse)):
            np.savetxt(self.folder / f"{condition}_{name}.txt", np.column_stack(curve), fmt="%.9e")
        return butterfly_snm(forward, reverse)

    def ncurve(self, node="q", step=STEP):
        """Return the N-curve of one storage node: voltage and the current the sweep drives into it."""
        voltage, branch = self.sweep(node, -NCURVE_MARGIN, self.vdd + NCURVE_MARGIN, f"i(vforce_{node})", step)
        return voltage, -branch

    def noise_lobes(self, condition, butterfly):
        """Return the noise lobes of a condition, sought first about its butterfly lobes."""
        self.condition(condition)

        def zeros_at(volts):
            self.noise(volts)
            return ncurve.zeros(*self.ncurve(step=COUNT_STEP), name=f"{condition} N-curve at {volts * 1e3:.2f} mV noise")

        try:
            try:
                return ncurve.noise_lobes_near(zeros_at, self.vdd, butterfly, LOBE_BELOW, LOBE_ABOVE, NOISE_RESOLUTION)
            except BracketMiss as miss:
                progress(f"{condition}: {miss}, so the full bracket is searched")
                return ncurve.noise_lobes(zeros_at, self.vdd, NOISE_RESOLUTION)
        finally:
            self.noise(0.0)

    def state_currents(self, node, swept):
        """Return the branch currents at the stable point where node holds 0, from its node_sweep.

        The N-curve of that node crosses zero there with the forcing path
        carrying no current, so the cell is in its own state, read bump and
        all. Each branch current is interpolated at the crossing.
        """
        voltage, values = swept
        into_node = -values[f"i(vforce_{node})"]
        stable = ncurve.zeros(voltage, into_node, name=f"N-curve of {node}")[0]
        if stable > self.vdd / 2:
            raise CurveError(f"{node} has no stable point near 0 V, the cell holds only the other state")
        return {name: float(np.interp(stable, voltage, values[name])) for name in ("i(vsupply)", "i(vbl)", "i(vblb)")}

    def currents(self, condition):
        """Return the branch currents of both data states, Q holding 0 first.

        A read uses the sweeps that its butterfly kept.
        """
        if condition == "read":
            if self.read_sweeps is None:
                raise CurveError("the read butterfly has not run, so there are no read sweeps")
            return [self.state_currents(node, self.read_sweeps[node]) for node in ("q", "qb")]
        self.condition(condition)
        self.noise(0.0)
        return [self.state_currents(node, self.node_sweep(node)) for node in ("q", "qb")]

    def read_margins(self):
        """Return the read N-curve margins of both nodes, from the sweeps that the read butterfly kept."""
        if self.read_sweeps is None:
            raise CurveError("the read butterfly has not run, so there are no read sweeps")
        sides = []
        for node in ("q", "qb"):
            voltage, values = self.read_sweeps[node]
            current = -values[f"i(vforce_{node})"]
            np.savetxt(self.folder / f"read_ncurve_{node}.txt", np.column_stack((voltage, current)), fmt="%.9e")
            sides.append(ncurve.margins(voltage, current, name=f"read N-curve of {node}"))
        return sides

    def written_dc(self, side, boost_mv):
        """Return whether the write N-curve at this boost has its one zero on the written side, and its margin."""
        level = self.vdd + boost_mv * 1e-3
        self.condition("read", wordline=level)
        if side == "q":
            self.bitlines(0.0, self.vdd)
        else:
            self.bitlines(self.vdd, 0.0)
        voltage, current = self.ncurve(step=COUNT_STEP)
        found = ncurve.zeros(voltage, current, name=f"write N-curve of {side} at {boost_mv} mV")
        written = len(found) == 1 and bool((found[0] < self.vdd / 2) == (side == "q"))
        return written, ncurve.write_margin(voltage, current, self.vdd, written_low=side == "q")

    def written_tran(self, side, boost_mv):
        """True when a write pulse at this boost flips the cell and it holds after WL falls."""
        vdd = self.vdd
        level = vdd + boost_mv * 1e-3
        start = WL_RISE
        fall = start + EDGE + WINDOW
        stop = fall + EDGE + SETTLE

        # start in the opposite state, held by noise for the first 2 ns
        force = vdd if side == "q" else -vdd
        self.spice.command(f"alter @vnoise[pwl] = [ 0 {force:.6g} 2n 0 ]")
        self.spice.command(f"alter @vwl[pwl] = [ 0 0 {start:.6g} 0 {start + EDGE:.6g} {level:.6g} "
                           f"{fall:.6g} {level:.6g} {fall + EDGE:.6g} 0 ]")
        low_line = (f"[ 0 {vdd:.6g} {start - EDGE:.6g} {vdd:.6g} {start - EDGE / 2:.6g} 0 "
                    f"{fall + 2 * EDGE:.6g} 0 {fall + 3 * EDGE:.6g} {vdd:.6g} ]")
        high_line = f"[ 0 {vdd:.6g} {stop:.6g} {vdd:.6g} ]"
        self.spice.command(f"alter @vbl[pwl] = {low_line if side == 'q' else high_line}")
        self.spice.command(f"alter @vblb[pwl] = {high_line if side == 'q' else low_line}")
        self.spice.command(f"tran {TRAN_STEP:g} {stop:.6g} 0 {TRAN_MAX_STEP:g}")
        time = self.spice.vector("time")
        if abs(time[-1] - stop) > TRAN_STEP:
            raise CurveError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
        q, qb = self.spice.vector("v(q)")[-1], self.spice.vector("v(qb)")[-1]
        self.spice.command("destroy all")
        outcome = cellfigures.write_outcome(q, qb, vdd, written_q=0 if side == "q" else 1)
        if outcome == "undecided":
            progress(f"write of {side} at {boost_mv} mV undecided (Q {q:.4f} V, QB {qb:.4f} V), counted as not written")
        return outcome == "written"

    def tran_needs(self):
        """Return the least boost in mV that writes Q and QB within the window."""
        return [least_integer(lambda boost: self.written_tran(side, boost), BOOST_LOW, BOOST_HIGH)
                for side in ("q", "qb")]

    def dc_needs(self, tran_needs):
        """Return the least boost in mV that writes Q and QB in DC, sought first below the transient needs."""
        needs = []
        for side, top in zip(("q", "qb"), tran_needs):
            bottom = max(top - DC_REACH, BOOST_LOW)
            try:
                if bottom >= top:
                    raise BracketMiss(f"the transient need is the bottom of the full bracket, {BOOST_LOW} mV")
                needs.append(least_integer_guided(lambda boost: self.written_dc(side, boost), bottom, top))
            except BracketMiss as miss:
                progress(f"DC write of {side}: {miss}, so the full bracket is searched")
                needs.append(least_integer(lambda boost: self.written_dc(side, boost)[0], BOOST_LOW, BOOST_HIGH))
        return needs


def main():
    parser = argparse.ArgumentParser(description="bitcell bench for signoff")
    parser.add_argument("cell", nargs="?", default="bitcell", help="bitcell subcircuit to measure")
    parser.add_argument("--skip-snm-check", action="store_true",
                        help="leave out the N-curve SNM and snm_gap_mv (for the sizing sweep)")
    args = parser.parse_args()
    try:
        given = setup()
    except BenchError as error:
        fail(str(error))
    corner, vdd, folder, header, netlist = given.corner, given.vdd, given.folder, given.header, given.netlist
    progress(f"{args.cell} at {corner} {given.sample}, VDD {vdd:g} V")

    # split the inverter inputs of a copy of the netlist
    try:
        split_name, split_text = splitcell.split(netlist.read_text(), args.cell)
    except splitcell.SplitError as error:
        fail(f"{netlist}: {error}")
    split_path = folder / "cell_split.spice"
    split_path.write_text(split_text)
    deck_path = folder / "cell.sp"
    deck_path.write_text(deck(header.resolve(), split_path.resolve(), split_name, vdd))

    session = None
    try:
        session = start_session(folder / "cell.log")
        session.command(f"source {deck_path.resolve()}")
        bench = Bench(session, vdd, folder)

        # butterfly and N-curve lobes of hold and read
        butterfly, lobes = {}, {}
        for condition in ("hold", "read"):
            result = bench.butterfly(condition)
            butterfly[condition] = (result.low_lobe, result.high_lobe)
            report(f"{condition}_snm_mv", min(butterfly[condition]) * 1e3)
            if args.skip_snm_check:
                continue
            found = bench.noise_lobes(condition, result)
            lobes[condition] = (found.low_lobe, found.high_lobe)
            progress(f"{condition}: butterfly lobes {result.low_lobe * 1e3:.3f} and {result.high_lobe * 1e3:.3f} mV, "
                     f"N-curve lobes {found.low_lobe * 1e3:.3f} and {found.high_lobe * 1e3:.3f} mV")
        if not args.skip_snm_check:
            report("snm_gap_mv", cellfigures.snm_gap(butterfly, lobes) * 1e3)

        # least write boost within the write window, then in DC at or below it
        tran_needs = bench.tran_needs()
        dc_needs = bench.dc_needs(tran_needs)
        progress(f"write boost of Q and QB: DC {dc_needs[0]} and {dc_needs[1]} mV, "
                 f"in the window {tran_needs[0]} and {tran_needs[1]} mV")
        for side, dc_need, tran_need in zip(("Q", "QB"), dc_needs, tran_needs):
            if dc_need > tran_need:
                raise SearchError(f"write of {side}: the DC need {dc_need} mV exceeds the transient need "
                                  f"{tran_need} mV, which no cell can do")
        report("write_boost_dc_mv", cellfigures.worse_write(*dc_needs))
        report("write_boost_mv", cellfigures.worse_write(*tran_needs))

        # read current, leakage and static power of both data states
        read = bench.currents("read")
        iread = cellfigures.weaker_read(-read[0]["i(vbl)"], -read[1]["i(vblb)"])
        standby = bench.currents("standby")
        ileak = cellfigures.leakier(-standby[0]["i(vbl)"], -standby[1]["i(vblb)"])
        power = cellfigures.static_power(vdd, [[-state[name] for name in ("i(vsupply)", "i(vbl)", "i(vblb)")]
                                               for state in standby])
        progress(f"read current {iread:.4e} A, bitline leakage {ileak:.4e} A, static power {power * 1e12:.4f} pW")
        report("iread_log", cellfigures.log_current(iread))
        report("ileak_log", cellfigures.log_current(ileak))
        report("read_to_leak", cellfigures.read_to_leak(iread, ileak))
        report("pstat_pw", power * 1e12)

        # read N-curve margins, the worse side of each
        sides = bench.read_margins()
        report("svnm_mv", min(side.svnm for side in sides) * 1e3)
        report("sinm_ua", min(side.sinm for side in sides) * 1e6)
        report("wtv_mv", min(side.wtv for side in sides) * 1e3)
        report("wti_ua", min(side.wti for side in sides) * 1e6)
    except (NgspiceError, CurveError, SearchError, cellfigures.FigureError) as error:
        if session:
            session.save_log()
        fail(str(error))
    session.save_log()


if __name__ == "__main__":
    main()
