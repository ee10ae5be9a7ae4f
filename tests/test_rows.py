"""Row periphery wordline bench"""

import importlib.util
import math
import re
import subprocess
import tomllib

import numpy as np
import pytest

from benchtools import ROOT, VDD, figures, printed, require, run_bench, spice_environment, write_header
from sustainbitcells.analysis import wordline
from sustainbitcells.periphery import row

ARRAY = ROOT / "build" / "extracted" / "array16x16.spice"
ROW_IO = ROOT / "build" / "netlist" / "row_io.spice"
ROWS_TOML = ROOT / "signoff" / "rows.toml"
FIGURES = ["wordline_rise_ns", "replica_wordline_lag_ns", "deselected_rise_mv"]
TEMPERATURES = {"tt": 27, "ss": -40, "ff": 125}

spec = importlib.util.spec_from_file_location("rows", ROOT / "benches" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


def run_rows(folder, netlist, process="tt", seed=None, options=()):
    return run_bench(folder, netlist, process, TEMPERATURES.get(process, 27), seed, cell=None, options=list(options),
                     script="benches/rows.py")


def refused(done, message):
    assert done.returncode != 0
    assert " = " not in done.stdout, f"a failed run printed figures:\n{done.stdout}"
    assert message in done.stderr


def limits():
    """Return {row name: row} of the bench's rows."""
    return {entry["name"]: entry for entry in tomllib.loads(ROWS_TOML.read_text())["spec"]}


# written waveforms of cycles that behave exactly as planned

EDGE = 0.5e-9
RAMP = 4e-9
FALL = 2e-9


def plan(order, setup=10e-9, high=40e-9, gap=30e-9):
    cycles, now = [], 0.0
    for row_number in order:
        start = now
        rise = start + EDGE + setup
        fall = rise + EDGE + high
        now = fall + EDGE + gap
        cycles.append(wordline.Cycle(row_number, start, rise, fall, now))
    return cycles, now


def written(cycles, stop, delays, replica_delays, ramps=None, bumps=(), levels=None, tails=None):
    """Return waveforms of wordlines that follow WLEN linearly.

    WLEN crosses VDD/2 in the middle of its edge. Each selected wordline
    starts its delay after that and ramps to its level (VDD unless levels
    says) over its ramp, and falls over FALL from 1 ns after WLEN's fall to
    its tail (0 unless tails says). RWL does the same with its own delay and
    RAMP. A bump is (row, time, height): a triangle 2 ns wide on a
    wordline.
    """
    ramps = ramps or {}
    levels = levels or {}
    tails = tails or {}
    lines = {"wlen": [(0.0, 0.0)], "rwl": [(0.0, 0.0)]}
    lines.update({f"wl{cycle.row}": [(0.0, 0.0)] for cycle in cycles})
    for cycle in cycles:
        enabled = cycle.rise + EDGE / 2
        lines["wlen"] += [(cycle.rise, 0.0), (cycle.rise + EDGE, VDD), (cycle.fall, VDD), (cycle.fall + EDGE, 0.0)]
        name = f"wl{cycle.row}"
        top, tail = levels.get(cycle.row, VDD), tails.get(cycle.row, 0.0)
        begin = enabled + delays[cycle.row]
        lines[name] += [(begin, 0.0), (begin + ramps.get(cycle.row, RAMP), top), (cycle.fall + 1e-9, top),
                        (cycle.fall + 1e-9 + FALL, tail)]
        begin = enabled + replica_delays[cycle.row]
        lines["rwl"] += [(begin, 0.0), (begin + RAMP, VDD), (cycle.fall + 1e-9, VDD), (cycle.fall + 1e-9 + FALL, 0.0)]
    for row_number, when, height in bumps:
        name = f"wl{row_number}"
        lines.setdefault(name, [(0.0, 0.0)])
        lines[name] += [(when - 1e-9, 0.0), (when, height), (when + 1e-9, 0.0)]

    corners = [time for points in lines.values() for time, _ in points]
    time = np.union1d(np.linspace(0.0, stop, 20001), corners)
    waves = {"time": time}
    for name, points in lines.items():
        times, volts = zip(*sorted(points))
        waves[name] = np.interp(time, times, volts)
    return waves


ORDER = (3, 9)
DELAYS = {3: 2e-9, 9: 2e-9}
REPLICA = {3: 3e-9, 9: 3e-9}


def clean():
    cycles, stop = plan(ORDER)
    return cycles, written(cycles, stop, DELAYS, REPLICA)


# crossings

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])


@pytest.mark.parametrize("values, level, edge, expected", [
    ([0.0, 0.2, 0.4, 0.6, 0.6], 0.3, "rise", 1.5),
    ([0.6, 0.4, 0.2, 0.0, 0.0], 0.3, "fall", 1.5),
    ([0.0, 0.0, 0.0, 0.54001, 0.6], 0.54, "rise", 2.0 + 0.54 / 0.54001),
    ([0.0, 0.6, 0.0, 0.6, 0.0], 0.3, "rise", 0.5),
])
def test_crossing_on_written_waveforms(values, level, edge, expected):
    found = wordline.crossing(TIME, values, level, edge, 0.0, 4.0, "v")
    print(f"{edge} through {level} V at {found:.6f}")
    assert found == pytest.approx(expected, rel=1e-9)


def test_crossing_takes_the_first_in_its_window():
    values = [0.0, 0.6, 0.0, 0.6, 0.0]
    assert wordline.crossing(TIME, values, 0.3, "rise", 1.0, 4.0, "v") == pytest.approx(2.5)
    with pytest.raises(wordline.WordlineError, match="never rises"):
        wordline.crossing(TIME, values, 0.3, "rise", 0.6, 2.4, "v")


@pytest.mark.parametrize("values, edge", [([0.0, 0.2, 0.5399, 0.5399, 0.5399], "rise"),
                                          ([0.0, 0.2, 0.6, 0.6, 0.6], "fall")])
def test_crossing_that_never_happens_fails(values, edge):
    with pytest.raises(wordline.WordlineError, match=f"never {edge}s"):
        wordline.crossing(TIME, values, 0.54, edge, 0.0, 4.0, "v")


def test_peak_takes_the_window_ends_by_interpolation():
    values = [0.0, 0.6, 0.0, 0.0, 0.0]
    assert wordline.peak(TIME, values, 1.5, 3.0, "v") == (1.5, pytest.approx(0.3))
    assert wordline.peak(TIME, values, 0.0, 4.0, "v") == (1.0, 0.6)


# the figures of written waveforms

def test_figures_of_written_waveforms():
    cycles, waves = clean()
    found = wordline.figures(waves, cycles, VDD)
    print(found)
    assert found.rise == pytest.approx(2e-9 + 0.9 * RAMP, rel=1e-6)
    assert found.lag == pytest.approx(1e-9, rel=1e-6)
    assert found.deselected == pytest.approx(0.0, abs=1e-12)
    assert found.settled == pytest.approx(1.0)
    assert found.returned == pytest.approx(1e-9 + 0.9 * FALL, rel=1e-6)


@pytest.mark.parametrize("slow", ORDER)
def test_the_slowest_rise_is_picked_in_both_orders(slow):
    for order in (ORDER, ORDER[::-1]):
        cycles, stop = plan(order)
        delays = {row_number: 5e-9 if row_number == slow else 2e-9 for row_number in order}
        found = wordline.figures(written(cycles, stop, delays, REPLICA), cycles, VDD)
        print(f"order {order}, slow row {slow}: WL{found.rise_row} {found.rise * 1e9:.4f} ns")
        assert found.rise_row == slow
        assert found.rise == pytest.approx(5e-9 + 0.9 * RAMP, rel=1e-6)


@pytest.mark.parametrize("slow", ORDER)
def test_a_slower_ramp_is_picked_in_both_orders(slow):
    for order in (ORDER, ORDER[::-1]):
        cycles, stop = plan(order)
        ramps = {slow: 2 * RAMP}
        found = wordline.figures(written(cycles, stop, DELAYS, REPLICA, ramps=ramps), cycles, VDD)
        assert found.rise_row == slow
        assert found.rise == pytest.approx(2e-9 + 1.8 * RAMP, rel=1e-6)


@pytest.mark.parametrize("early", ORDER)
def test_the_least_lag_is_picked_in_both_orders(early):
    for order in (ORDER, ORDER[::-1]):
        cycles, stop = plan(order)
        replica = {row_number: 0.5e-9 if row_number == early else 3e-9 for row_number in order}
        found = wordline.figures(written(cycles, stop, DELAYS, replica), cycles, VDD)
        print(f"order {order}, early row {early}: WL{found.lag_row} {found.lag * 1e9:.4f} ns")
        assert found.lag_row == early
        assert found.lag == pytest.approx(-1.5e-9, rel=1e-6)


@pytest.mark.parametrize("order", [[6, 7, 8, 9], [9, 8, 7, 6]])
def test_picks_in_both_orders(order):
    values = {6: 0.40, 7: 0.25, 8: 0.55, 9: 0.31}
    given = {key: values[key] for key in order}
    assert wordline.least(given) == (7, 0.25)
    assert wordline.greatest(given) == (8, 0.55)


@pytest.mark.parametrize("values", [{}, {6: math.nan, 7: 0.1}, {6: 0.1, 7: math.inf}, {6: None}, {6: "0.1"}])
def test_picks_refuse_nothing_or_garbage(values):
    for pick in (wordline.least, wordline.greatest):
        with pytest.raises(wordline.WordlineError):
            pick(values)


@pytest.mark.parametrize("level", [0.8999, 0.5])
def test_a_wordline_that_never_reaches_90_percent_fails(level):
    cycles, stop = plan(ORDER)
    waves = written(cycles, stop, DELAYS, REPLICA, levels={9: level * VDD})
    with pytest.raises(wordline.WordlineError, match="WL9 never rises through 0.5400 V"):
        wordline.figures(waves, cycles, VDD)


def test_a_wordline_just_reaching_90_percent_passes():
    cycles, stop = plan(ORDER)
    waves = written(cycles, stop, DELAYS, REPLICA, levels={9: 0.9001 * VDD})
    found = wordline.figures(waves, cycles, VDD)
    assert found.rise_row == 9 and found.settled == pytest.approx(0.9001)


def test_settling_time_of_the_slowest_row_or_none():
    cycles, stop = plan(ORDER)
    found = wordline.figures(written(cycles, stop, DELAYS, REPLICA, ramps={9: 2 * RAMP}), cycles, VDD)
    assert found.settle_row == 9 and found.settle == pytest.approx(2e-9 + 0.99 * 2 * RAMP, rel=1e-6)
    found = wordline.figures(written(cycles, stop, DELAYS, REPLICA, levels={3: 0.98 * VDD}), cycles, VDD)
    assert found.settle_row == 3 and found.settle == math.inf
    assert found.settled_row == 3 and found.settled == pytest.approx(0.98)


def test_a_wordline_that_rises_after_wlen_falls_fails():
    cycles, stop = plan(ORDER)
    waves = written(cycles, stop, {3: 2e-9, 9: 41e-9}, REPLICA)
    with pytest.raises(wordline.WordlineError, match="WL9 never rises"):
        wordline.figures(waves, cycles, VDD)


@pytest.mark.parametrize("tail, fails", [(0.1 * VDD + 1e-4, True), (0.1 * VDD - 1e-4, False)])
def test_a_wordline_that_never_returns_fails(tail, fails):
    cycles, stop = plan(ORDER)
    waves = written(cycles, stop, DELAYS, REPLICA, tails={3: tail})
    if fails:
        with pytest.raises(wordline.WordlineError, match="WL3 never returns"):
            wordline.figures(waves, cycles, VDD)
    else:
        # the tail stays up into row 9's cycle and counts as a deselected rise
        found = wordline.figures(waves, cycles, VDD)
        assert (found.deselected_row, found.deselected) == (3, pytest.approx(tail))


def test_a_replica_wordline_that_never_returns_fails():
    cycles, waves = clean()
    waves["rwl"] = np.where(waves["time"] > cycles[0].fall, np.maximum(waves["rwl"], 0.2 * VDD), waves["rwl"])
    with pytest.raises(wordline.WordlineError, match="RWL after row 3 never returns"):
        wordline.figures(waves, cycles, VDD)


# missing or garbled waveforms

def garble(waves, name, how):
    waves = dict(waves)
    if how == "missing":
        del waves[name]
    elif how == "none":
        waves[name] = None
    elif how == "nan":
        waves[name] = waves[name].copy()
        waves[name][len(waves[name]) // 2] = math.nan
    elif how == "short":
        waves[name] = waves[name][:-1]
    elif how == "backwards":
        waves[name] = waves[name].copy()
        waves[name][[100, 101]] = waves[name][[101, 100]]
    elif how == "text":
        waves[name] = ["low"] * len(waves["time"])
    return waves


@pytest.mark.parametrize("name, how, message", [
    ("wl9", "missing", "no waveform wl9"), ("rwl", "missing", "no waveform rwl"),
    ("time", "missing", "no waveform time"), ("wlen", "none", "no waveform wlen"),
    ("wl3", "nan", "NaN"), ("rwl", "nan", "NaN"), ("time", "nan", "NaN"),
    ("wl9", "short", "values against"), ("time", "short", "do not lie within the run"),
    ("time", "backwards", "time does not increase"), ("wl3", "text", "not a numeric waveform"),
])
def test_a_missing_or_garbled_waveform_fails(name, how, message):
    cycles, waves = clean()
    with pytest.raises(wordline.WordlineError, match=message):
        wordline.figures(garble(waves, name, how), cycles, VDD)


@pytest.mark.parametrize("how", ["nan", "short", "text"])
def test_a_garbled_deselected_wordline_fails(how):
    cycles, waves = clean()
    waves["wl5"] = np.zeros(len(waves["time"]))
    with pytest.raises(wordline.WordlineError):
        wordline.figures(garble(waves, "wl5", how), cycles, VDD)


def test_cycles_out_of_order_or_repeated_fail():
    cycles, waves = clean()
    first, second = cycles
    for broken, message in [([], "no cycle"), ([first, first], "more than one cycle"),
                            ([second, first], "out of order"),
                            ([wordline.Cycle(3, 0.0, 5e-9, 5e-9, 10e-9)], "out of order"),
                            ([wordline.Cycle(3, 0.0, 5e-9, math.nan, 10e-9)], "not a finite number")]:
        with pytest.raises(wordline.WordlineError, match=message):
            wordline.figures(waves, broken, VDD)


def test_a_cycle_outside_the_run_fails():
    cycles, waves = clean()
    late = wordline.Cycle(9, cycles[1].start, cycles[1].rise, cycles[1].fall, cycles[1].end + 1e-6)
    with pytest.raises(wordline.WordlineError, match="do not lie within the run"):
        wordline.figures(waves, [cycles[0], late], VDD)


# just past each own limit

@pytest.mark.parametrize("shift, meets", [(-1e-12, False), (1e-12, True)])
def test_lag_just_either_side_of_its_limit(shift, meets):
    cycles, stop = plan(ORDER)
    replica = {3: 3e-9, 9: 2e-9 + shift}
    found = wordline.figures(written(cycles, stop, DELAYS, replica), cycles, VDD)
    printed_ns = float(f"{found.lag * 1e9:.6g}")
    print(f"lag {printed_ns} ns against at least {limits()['replica_wordline_lag']['min']}")
    assert found.lag_row == 9
    assert found.lag == pytest.approx(shift, abs=1e-15)
    assert (printed_ns >= limits()["replica_wordline_lag"]["min"]) == meets


@pytest.mark.parametrize("height, meets", [(50.01e-3, False), (49.99e-3, True)])
@pytest.mark.parametrize("where", ["neighbour", "own cycle before WLEN", "after its own cycle"])
def test_deselected_rise_just_either_side_of_its_limit(height, meets, where):
    cycles, stop = plan(ORDER)
    first, second = cycles
    bump = {"neighbour": (5, second.rise + 5e-9), "own cycle before WLEN": (9, second.start + 5e-9),
            "after its own cycle": (3, second.start + 5e-9)}[where]
    waves = written(cycles, stop, DELAYS, REPLICA, bumps=[(*bump, height)])
    found = wordline.figures(waves, cycles, VDD)
    printed_mv = float(f"{found.deselected * 1e3:.6g}")
    print(f"{where}: WL{found.deselected_row} {printed_mv} mV against at most {limits()['deselected_rise']['max']}")
    assert (found.deselected_row, found.deselected_time) == (bump[0], pytest.approx(bump[1]))
    assert found.deselected == pytest.approx(height, rel=1e-9)
    assert (printed_mv <= limits()["deselected_rise"]["max"]) == meets


def test_a_selected_wordline_is_not_counted_as_deselected():
    cycles, waves = clean()
    windows = wordline.deselected_windows(9, cycles)
    assert windows == [(cycles[0].start, cycles[0].end), (cycles[1].start, cycles[1].rise)]
    assert wordline.figures(waves, cycles, VDD).deselected < 1e-9


def test_driver_rise_from_the_pull_up_gate():
    cycles, waves = clean()
    cycle = cycles[1]
    gate = np.interp(waves["time"], [0.0, cycle.rise + 1e-9, cycle.rise + 2e-9, cycle.fall, cycle.fall + 1e-9],
                     [VDD, VDD, 0.0, 0.0, VDD])
    found = wordline.driver_rise(waves["time"], gate, waves["wl9"], cycle, VDD, "WL9")
    assert found == pytest.approx(cycle.rise + EDGE / 2 + 2e-9 + 0.9 * RAMP - (cycle.rise + 1.5e-9), rel=1e-6)


# the bench's timing and schedule

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_corner_of_the_rows_has_its_timing(corner):
    chosen = rows.timing(corner)
    print(chosen)
    assert 0 < chosen.largest_step < chosen.high / 20
    assert chosen.setup > 0 and chosen.gap > 0


def test_slower_corners_get_longer_windows():
    tt, ss, ff = (rows.timing(corner) for corner in ("tt", "ss", "ff"))
    for field in ("setup", "high", "gap", "largest_step"):
        assert getattr(ff, field) <= getattr(tt, field) < getattr(ss, field), field


@pytest.mark.parametrize("corner", ["sf", "tt_lowc", "nocorner", ""])
def test_unknown_corner_fails(corner):
    with pytest.raises(rows.RowsError, match="no timing for corner"):
        rows.timing(corner)


def level_at(wave, when):
    times, levels = zip(*wave.points)
    return float(np.interp(when, times, levels))


def test_schedule_selects_every_row_once_with_its_address_set_before_wlen():
    chosen = rows.timing("tt")
    waves, cycles, stop = rows.schedule(chosen, VDD)
    assert [cycle.row for cycle in cycles] == list(range(rows.ROWS))
    assert cycles[-1].end == stop
    for previous, cycle in zip([None] + cycles[:-1], cycles):
        assert cycle.start == (previous.end if previous else 0.0)
        assert cycle.rise - cycle.start >= chosen.setup
        assert cycle.fall - cycle.rise == pytest.approx(chosen.high + rows.EDGE)
        assert cycle.end - cycle.fall == pytest.approx(chosen.gap + rows.EDGE)
        code = sum(round(level_at(waves[f"a{bit}"], cycle.rise) / VDD) << bit for bit in range(rows.ADDRESS_BITS))
        assert code == cycle.row
        for bit in range(rows.ADDRESS_BITS):
            assert level_at(waves[f"a{bit}"], cycle.fall + rows.EDGE) == level_at(waves[f"a{bit}"], cycle.rise)
        assert level_at(waves["wlen"], cycle.start) == 0.0
        assert level_at(waves["wlen"], cycle.rise + rows.EDGE / 2) == pytest.approx(VDD / 2)
        assert level_at(waves["wlen"], cycle.fall + rows.EDGE) == 0.0
    for name, wave in waves.items():
        times = [time for time, _ in wave.points]
        assert times == sorted(times) and times[-1] < stop, name


def test_rows_name_the_figures_and_corners_of_the_bench():
    config = tomllib.loads(ROWS_TOML.read_text())
    assert [bench["name"] for bench in config["bench"]] == ["rows"]
    assert config["bench"][0]["command"] == "python3 benches/rows.py"
    assert config["bench"][0]["cell"] == "array_rows"
    found = limits()
    for entry in found.values():
        bench, _, figure = entry["figure"].partition(".")
        assert bench == "rows" and figure in FIGURES, entry["name"]
        assert entry["cell"] == "array_rows" and entry["corners"] == ["tt", "ss", "ff"]
        assert all(corner in rows.TIMING for corner in entry["corners"])
    assert found["replica_wordline_lag"]["min"] == 0 and "max" not in found["replica_wordline_lag"]
    assert found["deselected_rise"]["max"] == 50 and "min" not in found["deselected_rise"]
    assert found["wordline_rise"]["stretch"]
    assert not found["replica_wordline_lag"].get("stretch") and not found["deselected_rise"].get("stretch")


def test_rows_stay_out_of_the_block_configuration():
    assert "rows.toml" not in (ROOT / "signoff" / "sram16x16.toml").read_text()


# ports and inner nets

def netlist(order=rows.PORTS, flat=True, extra=(), skip=()):
    """Return a netlist of array_rows whose every core cell has its two storage nets on pass gates."""
    lines = []
    names = []
    for row_number in range(rows.ROWS):
        for column in range(rows.COLUMNS):
            for side, bitline in (("q", f"BL{column}"), ("qb", f"BLB{column}")):
                net = f"{side}{row_number}_{column}"
                if net not in skip:
                    names.append((bitline, f"WL{row_number}", net))
    if flat:
        body = [f"X{index} {bitline} {gate} xarray_{net} VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22"
                for index, (bitline, gate, net) in enumerate(names)]
        body += ["X9000 xrow_pub7 xrow_sel7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35"]
    else:
        inner = [f"X{index} {bitline} {gate} {net} VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22"
                 for index, (bitline, gate, net) in enumerate(names)]
        array_ports = " ".join(port for port in rows.PORTS if port not in rows.INPUTS)
        lines += [f".subckt core {array_ports}", *inner, ".ends core",
                  ".subckt driver WL7 VDD", "XPU WL7 pub7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.5",
                  "XUP pub7 WL7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35", ".ends driver"]
        body = [f"XARRAY {array_ports} core", "XROW WL7 VDD driver"]
    lines += [f".subckt array_rows {' '.join((*order, *extra))}", *body, ".ends array_rows", ""]
    return "* a netlist for the bench's tests\n" + "\n".join(lines)


def test_ports_are_read_in_the_order_of_the_subckt_line():
    order = tuple(reversed(rows.PORTS))
    assert rows.ports(netlist(order)) == list(order)
    shuffled = tuple(sorted(rows.PORTS))
    assert rows.ports(netlist(shuffled)) == list(shuffled)
    assert rows.ports(netlist(tuple(port.lower() for port in shuffled))) == list(shuffled)


@pytest.mark.parametrize("order, extra, message", [
    (tuple(port for port in rows.PORTS if port != "RWL"), (), "has no port RWL"),
    (tuple(port for port in rows.PORTS if not port.startswith("BLB")), (), "has no port BLB0 (16 missing)"),
    (rows.PORTS, ("VPB",), "has the port VPB, which the bench cannot drive"),
    (rows.PORTS, ("WL3",), "names the port WL3 twice"),
])
def test_ports_refuse_a_cell_the_bench_cannot_drive(order, extra, message):
    with pytest.raises(rows.RowsError, match=re.escape(message)):
        rows.ports(netlist(order, extra=extra))


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(rows.RowsError, match="no subcircuit array_rows"):
        rows.ports(netlist().replace("array_rows", "array_other"))


@pytest.mark.parametrize("port, node", [("BL0", "bitlines"), ("RBLB", "bitlines"), ("WL15", "wl15"), ("RWL", "rwl"),
                                        ("A2", "a2"), ("WLEN", "wlen"), ("RWLEN", "wlen"), ("KICK", "kick"),
                                        ("VDD", "vdd"), ("VSS", "0")])
def test_port_nodes(port, node):
    assert rows.port_node(port) == node


@pytest.mark.parametrize("flat, q, qb, gate", [(True, "xrows.xarray_q7_3", "xrows.xarray_qb7_3", "xrows.xrow_pub7"),
                                               (False, "xrows.xarray.q7_3", "xrows.xarray.qb7_3", "xrows.xrow.pub7")])
def test_inner_nets_flat_and_hierarchical(flat, q, qb, gate):
    text = netlist(flat=flat)
    cells = rows.storage_nodes(text, "xrows")
    assert len(cells) == rows.ROWS * rows.COLUMNS
    assert cells[7, 3] == (q, qb)
    assert rows.pull_up_gate(text, "xrows", 7) == gate
    with pytest.raises(rows.RowsError, match="has no net pub6"):
        rows.pull_up_gate(text, "xrows", 6)


@pytest.mark.parametrize("flat", [True, False])
def test_a_missing_storage_net_fails(flat):
    with pytest.raises(rows.RowsError, match="has no net qb12_5"):
        rows.storage_nodes(netlist(flat=flat, skip=("qb12_5",)), "xrows")


def test_a_storage_net_found_twice_fails():
    other = "X9999 BL3 WL7 xother_q7_3 VSS sky130_fd_pr__nfet_01v8_lvt"
    text = netlist().replace(".ends array_rows", f"{other}\n.ends array_rows")
    with pytest.raises(rows.RowsError, match="q7_3 is found as xarray_q7_3 and xother_q7_3"):
        rows.storage_nodes(text, "xrows")


def test_deck_drives_every_port_and_starts_every_cell():
    text = netlist(tuple(sorted(rows.PORTS)))
    names = rows.ports(text)
    cells = rows.storage_nodes(text, "xrows")
    waves, _, _ = rows.schedule(rows.timing("tt"), VDD)
    deck = rows.deck("header.spice", "cell.spice", VDD, names, waves, cells, ["wlen", "rwl", "wl0"])
    instance = next(line for line in deck.splitlines() if line.startswith("xrows "))
    assert instance.split()[1:-1] == [rows.port_node(port) for port in names]
    settings = re.findall(r"v\((\S+)\)=(\S+)", " ".join(line for line in deck.splitlines() if line.startswith(".ic")))
    assert len(settings) == 2 * rows.ROWS * rows.COLUMNS
    assert ("xrows.xarray_q7_3", "0") in settings and ("xrows.xarray_qb7_3", "0.6") in settings
    assert ".save v(wlen) v(rwl) v(wl0)" in deck
    for source in ("vsupply vdd 0 0.6", "vbitlines bitlines 0 0.6", "vkick kick 0 0"):
        assert source in deck
    assert not re.search(r"(?im)^v\w* rwlen ", deck)


# runs of the bench that stop before ngspice

def test_bench_refuses_an_unknown_corner(tmp_path):
    path = tmp_path / "array_rows.spice"
    path.write_text(netlist())
    refused(run_rows(tmp_path, path, "sf"), "no timing for corner 'sf'")


def test_bench_refuses_a_mismatch_sample(tmp_path):
    path = tmp_path / "array_rows.spice"
    path.write_text(netlist())
    refused(run_rows(tmp_path, path, "tt", seed=3), "nominal only")


def test_bench_refuses_a_netlist_without_storage_nets(tmp_path):
    path = tmp_path / "array_rows.spice"
    path.write_text(netlist(skip=("q3_8",)))
    refused(run_rows(tmp_path, path), "has no net q3_8")


def test_bench_refuses_a_netlist_with_an_unknown_port(tmp_path):
    path = tmp_path / "array_rows.spice"
    path.write_text(netlist(extra=("VNB",)))
    refused(run_rows(tmp_path, path), "has the port VNB")


def test_bench_refuses_a_driver_row_out_of_range(tmp_path):
    path = tmp_path / "array_rows.spice"
    path.write_text(netlist())
    done = run_rows(tmp_path, path, options=["--driver", "16"])
    assert done.returncode != 0 and "--driver takes a row" in done.stderr


# a run on a stand-in of array_rows

def subckt_ports(text, cell):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", joined)
    if not match:
        pytest.fail(f"no subcircuit {cell}")
    return [word for word in match[1].split() if "=" not in word]


def stand_in(folder):
    """Write array_rows as the extracted array16x16 beside row_io's schematic, joined by their port names.

    The ports are listed in reverse, so that the bench must read their order.
    """
    require(ARRAY)
    require(ROW_IO)
    array, periphery = ARRAY.read_text(), ROW_IO.read_text()
    lines = [f".subckt array_rows {' '.join(reversed(rows.PORTS))}",
             f"xarray {' '.join(subckt_ports(array, 'array16x16'))} array16x16",
             f"xrow {' '.join(subckt_ports(periphery, 'row_io'))} row_io",
             ".ends array_rows", ""]
    path = folder / "array_rows.spice"
    path.write_text("* array_rows stand-in\n" + array + "\n" + periphery + "\n" + "\n".join(lines))
    return path


DRIVER_ROW = 7


@pytest.fixture(scope="module")
def stand_in_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows_tt")
    found = figures(run_rows(folder, stand_in(folder), options=["--driver", str(DRIVER_ROW)]))
    assert list(found) == FIGURES + ["driver_rise_ns"]
    return found


def test_stand_in_selects_every_row_at_tt(stand_in_tt):
    chosen = rows.timing("tt")
    print(stand_in_tt)
    assert 0 < stand_in_tt["driver_rise_ns"] < stand_in_tt["wordline_rise_ns"] < chosen.high * 1e9 / 2
    assert 0 <= stand_in_tt["deselected_rise_mv"] < limits()["deselected_rise"]["max"]
    assert abs(stand_in_tt["replica_wordline_lag_ns"]) < stand_in_tt["wordline_rise_ns"]


# second calculation of the driver stage's rise

LEVELS = [0.03 * step for step in range(19)]
FREQUENCIES = (1e6, 1e7)

# A capacitance read at 10 MHz must agree with 1 MHz.
CAPACITANCE_AGREEMENT = 0.01

# The bench's driver stage over the hand formula. The bench starts at the
# pull-up gate's VDD/2 crossing while the gate is still falling, so the
# pull-up gives less than its full current early in the rise and the bench
# reads about 1.2 times the formula at tt. A factor of 2 either way falls
# outside.
RISE_RATIO = (0.8, 1.6)


def run_spice(folder, name, text, marker):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=spice_environment(folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 or marker not in done.stdout or re.search(r"(?i)error|singular|too small", done.stdout):
        pytest.fail(f"ngspice failed on {deck.name} (exit {done.returncode}):\n{done.stdout[-2000:]}")
    return done.stdout


def ac_lines(source, level, index):
    """Return control lines that read the capacitance on a source's node at a DC level, at both frequencies."""
    return [f"alter {source} dc = {level:.6g}",
            f"ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
            f"let farads = -imag(i({source})) / (2 * pi * real(frequency))",
            f"let low_ff_{index} = farads[0] * 1e15",
            f"let high_ff_{index} = farads[1] * 1e15",
            f"print low_ff_{index} high_ff_{index}"]


def capacitances(text, count):
    found = printed(text, [f"{band}_ff_{index}" for index in range(count) for band in ("low", "high")])
    values = []
    for index in range(count):
        low, high = found[f"low_ff_{index}"], found[f"high_ff_{index}"]
        assert high == pytest.approx(low, rel=CAPACITANCE_AGREEMENT), f"level {LEVELS[index]:g} V"
        values.append(high * 1e-15)
    return np.array(values)


def array_deck(header, netlist_path, names):
    """Return a deck that holds every bitline at VDD and the cells as the bench starts them, and drives WL7.

    The cells' states are nodesets, as in bench array_caps, because an AC
    run starts from the operating point alone.
    """
    lines = ["* WL7 of array16x16 as the bench starts it",
             f'.include "{header}"',
             f'.include "{netlist_path}"',
             ".options klu",
             f"vsupply vdd 0 {VDD:g}",
             f"vbitlines bitlines 0 {VDD:g}",
             f"vwl{DRIVER_ROW} wl{DRIVER_ROW} 0 dc 0 ac 1"]
    nodes = []
    for port in names:
        if port in rows.BITLINES:
            nodes.append("bitlines")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == f"WL{DRIVER_ROW}":
            nodes.append(port.lower())
        else:
            nodes.append("0")
    lines.append(f"xarray {' '.join(nodes)} array16x16")
    for start in range(0, rows.ROWS * rows.COLUMNS, 16):
        cells = [(index // rows.COLUMNS, index % rows.COLUMNS) for index in range(start, start + 16)]
        lines.append(".nodeset " + " ".join(f"v(xarray.q{r}_{c})={rows.START_Q * VDD:g} "
                                             f"v(xarray.qb{r}_{c})={(1 - rows.START_Q) * VDD:g}" for r, c in cells))
    lines += [".control"]
    for index, level in enumerate(LEVELS):
        lines += ac_lines(f"vwl{DRIVER_ROW}", level, index)
    lines.append("op")
    for column in range(rows.COLUMNS):
        lines += [f"let cell_q_{column} = v(xarray.q{DRIVER_ROW}_{column})",
                  f"let cell_qb_{column} = v(xarray.qb{DRIVER_ROW}_{column})",
                  f"print cell_q_{column} cell_qb_{column}"]
    lines += ["echo capacitance measured", ".endc", ".end", ""]
    return "\n".join(lines)


def row_io_deck(header):
    """Return a deck that selects row 7 of row_io with KICK low and drives its wordline."""
    nodes = {"VDD": "vdd", "VSS": "0", "WLEN": "vdd", "RWLEN": "vdd", "KICK": "0", f"WL{DRIVER_ROW}": "wordline"}
    nodes.update({f"A{bit}": "vdd" if (DRIVER_ROW >> bit) & 1 else "0" for bit in range(rows.ADDRESS_BITS)})
    names = subckt_ports(ROW_IO.read_text(), "row_io")
    lines = ["* WL7 of row_io, row 7 selected",
             f'.include "{header}"',
             f'.include "{ROW_IO}"',
             f"vsupply vdd 0 {VDD:g}",
             f"vwordline wordline 0 dc 0 ac 1",
             f"xrow {' '.join(nodes.get(port, port.lower()) for port in names)} row_io",
             ".control"]
    for index, level in enumerate(LEVELS):
        lines += ac_lines("vwordline", level, index)
    lines += ["op", f"let pull_up_gate = v(xrow.pub{DRIVER_ROW})", "print pull_up_gate", "echo capacitance measured",
              ".endc", ".end", ""]
    return "\n".join(lines)


def pull_up_fingers(text, row_number):
    """Return the model and parameters of every finger of a row's pull-up in row_io's netlist."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?m)^XMPU_{row_number}(?:_\d+)? \S+ \S+ \S+ \S+ (.*)$", joined)
    if not found:
        pytest.fail(f"no pull-up of row {row_number} in row_io's netlist")
    return found


def pull_up_deck(header, fingers):
    """Return a deck that sweeps the drain of the pull-up's fingers and of one device of the whole width.

    Every gate is at VSS and every source and body at VDD. vsingle carries
    the one device's current alone, and vdrain both.
    """
    width, length = row.PULL_UP
    single = re.sub(r"\bW=\S+", f"W={width:g}", fingers[0])
    lines = ["* one wordline pull-up",
             f'.include "{header}"',
             f"vsupply vdd 0 {VDD:g}",
             "vdrain drain 0 0",
             "vsingle single drain 0"]
    lines += [f"xfinger{index} drain 0 vdd vdd {parameters}" for index, parameters in enumerate(fingers)]
    lines += [f"xsingle single 0 vdd vdd {single}",
              ".control",
              f"dc vdrain 0 {VDD:g} 0.01",
              "wrdata pull_up.txt i(vdrain) i(vsingle)",
              "echo current measured",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def test_driver_rise_matches_the_pull_up_current_into_the_wordline(stand_in_tt, tmp_path):
    header = write_header(tmp_path, "tt", 27).resolve()

    # the wordline's capacitance in the array, cells as the bench starts them
    names = subckt_ports(ARRAY.read_text(), "array16x16")
    text = run_spice(tmp_path, "wl7_array", array_deck(header, ARRAY.resolve(), names), "capacitance measured")
    array_farads = capacitances(text, len(LEVELS))
    # row 7 still holds its data with its wordline at the top level
    cells = printed(text, [f"cell_{side}_{column}" for column in range(rows.COLUMNS) for side in ("q", "qb")])
    for column in range(rows.COLUMNS):
        assert cells[f"cell_q_{column}"] < 0.2 * VDD and cells[f"cell_qb_{column}"] > 0.9 * VDD, column

    # the row periphery's own load on the wordline, the row selected
    text = run_spice(tmp_path, "wl7_row_io", row_io_deck(header), "capacitance measured")
    driver_farads = capacitances(text, len(LEVELS))
    assert printed(text, ["pull_up_gate"])["pull_up_gate"] < 0.01 * VDD

    # the pull-up's current at each wordline level, as drawn in fingers and as one device
    fingers = pull_up_fingers(ROW_IO.read_text(), DRIVER_ROW)
    widths = [float(re.search(r"\bW=(\S+)", parameters)[1]) for parameters in fingers]
    lengths = {float(re.search(r"\bL=(\S+)", parameters)[1]) for parameters in fingers}
    assert sum(widths) == pytest.approx(row.PULL_UP[0]) and lengths == {row.PULL_UP[1]}
    assert all(parameters.startswith("sky130_fd_pr__pfet_01v8_lvt ") for parameters in fingers)
    width, length = row.PULL_UP
    run_spice(tmp_path, "pull_up", pull_up_deck(header, fingers), "current measured")
    drain, both, _, single = np.loadtxt(tmp_path / "pull_up.txt", unpack=True)
    amperes = np.interp(LEVELS, drain, both - single)
    one_device = np.interp(LEVELS, drain, single)
    assert (amperes > 0).all() and (one_device > 0).all()

    # the rise by hand: the charge of each step over the current there
    farads = array_farads + driver_farads
    swing = LEVELS[-1]
    by_integral = float(np.trapezoid(farads / amperes, LEVELS))
    by_one_device = float(np.trapezoid(farads / one_device, LEVELS))
    mean_farads = float(np.trapezoid(farads, LEVELS)) / swing
    by_formula = mean_farads * swing / amperes[0]
    bench = stand_in_tt["driver_rise_ns"] * 1e-9
    print(f"WL{DRIVER_ROW} at tt: array {array_farads[0] * 1e15:.3f} to {array_farads[-1] * 1e15:.3f} fF, "
          f"row_io {driver_farads[0] * 1e15:.3f} to {driver_farads[-1] * 1e15:.3f} fF, mean of the sum "
          f"{mean_farads * 1e15:.3f} fF over 0 to {swing:g} V")
    print(f"pull-up {width:g}/{length:g} um in {len(fingers)} fingers: {amperes[0] * 1e6:.3f} uA at the wordline at "
          f"VSS, {amperes[len(LEVELS) // 2] * 1e6:.3f} uA at {LEVELS[len(LEVELS) // 2]:g} V, "
          f"{amperes[-1] * 1e6:.3f} uA at {swing:g} V; one device of {width:g} um {one_device[0] * 1e6:.3f}, "
          f"{one_device[len(LEVELS) // 2] * 1e6:.3f} and {one_device[-1] * 1e6:.3f} uA")
    print(f"driver stage: bench {bench * 1e9:.3f} ns; C * 0.9 VDD / I {by_formula * 1e9:.3f} ns "
          f"(ratio {bench / by_formula:.3f}); integral of C dV / I {by_integral * 1e9:.3f} ns "
          f"(ratio {bench / by_integral:.3f}); the same with one device of {width:g} um {by_one_device * 1e9:.3f} ns")
    assert RISE_RATIO[0] < bench / by_integral < RISE_RATIO[1]
