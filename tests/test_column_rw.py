"""Column read and write bench"""

import importlib.util
import math
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benchtools import ROOT, VDD, figures, printed, require, run_bench, spice_environment, write_header

CASES = Path(__file__).parent / "cases" / "column_rw"
SCHEMATIC = ROOT / "build" / "netlist" / "column_pair.spice"
EXTRACTED = ROOT / "build" / "extracted" / "column_pair.spice"
ROWS = ROOT / "signoff" / "column_rw.toml"
BITCELL = ROOT / "build" / "extracted" / "bitcell.spice"
FIGURES = ["column_errors", "read_diff_mv", "read_ns", "write_ns", "precharge_ns", "bl_slope_mv_ns"]
TEMPERATURES = {"tt": 27, "ss": -40, "ff": 125}

# The bench's slope against the cell's read current over BL7's capacitance.
# The bitline starts some 30 mV above VDD, coupled up by the rise of PCH_B,
# so over the 10 to 50 mV of the slope the access device's drain voltage
# stays within 4 % of the cell bench's. BLB7 floats in the transient but is
# held in the AC run, which counts their coupling in full. Each moves the
# comparison by a few per cent, while a factor of 2 or a slope taken on the
# wrong edge falls far outside 25 %.
SLOPE_AGREEMENT = 0.25

# the capacitance at 10 MHz must agree with 1 MHz
CAPACITANCE_AGREEMENT = 0.01

spec = importlib.util.spec_from_file_location("column_rw", ROOT / "benches" / "column_rw.py")
rw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rw)


def run_rw(folder, netlist, process="tt", seed=None):
    return run_bench(folder, netlist, process, TEMPERATURES.get(process, 27), seed, cell=None,
                     script="benches/column_rw.py")


def refused(done, message):
    assert done.returncode != 0
    assert " = " not in done.stdout, f"a failed run printed figures:\n{done.stdout}"
    assert message in done.stderr


# crossings

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])


@pytest.mark.parametrize("values, level, edge, expected", [
    ([0.0, 0.2, 0.4, 0.6, 0.6], 0.3, "rise", 1.5),
    ([0.6, 0.4, 0.2, 0.0, 0.0], 0.3, "fall", 1.5),
    ([0.0, 0.0, 0.0, 0.3001, 0.3001], 0.3, "rise", 2.0 + 0.3 / 0.3001),
    ([0.6, 0.6, 0.6, 0.2999, 0.2999], 0.3, "fall", 2.0 + 0.3 / 0.3001),
])
def test_crossing_just_past_the_level(values, level, edge, expected):
    found = rw.crossing(TIME, values, level, edge, 0.0, 4.0, "v")
    print(f"{edge} through {level} V at {found:.6f}")
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("values, edge", [
    ([0.0, 0.2, 0.2999, 0.2999, 0.2999], "rise"),
    ([0.6, 0.4, 0.3001, 0.3001, 0.3001], "fall"),
    ([0.0, 0.2, 0.4, 0.6, 0.6], "fall"),
    ([0.6, 0.4, 0.2, 0.0, 0.0], "rise"),
])
def test_crossing_that_never_happens_fails(values, edge):
    with pytest.raises(rw.ColumnError, match=f"never {edge}s"):
        rw.crossing(TIME, values, 0.3, edge, 0.0, 4.0, "v")


def test_crossing_takes_the_first_in_the_window_only():
    values = [0.6, 0.0, 0.6, 0.0, 0.6]
    assert rw.crossing(TIME, values, 0.3, "fall", 0.0, 4.0, "v") == pytest.approx(0.5)
    assert rw.crossing(TIME, values, 0.3, "fall", 1.0, 4.0, "v") == pytest.approx(2.5)
    with pytest.raises(rw.ColumnError, match="never falls"):
        rw.crossing(TIME, values, 0.3, "fall", 0.6, 2.4, "v")


def test_crossing_between_samples_at_the_window_edges():
    # the only samples lie outside a window that holds the crossing
    assert rw.crossing([0.0, 4.0], [0.6, 0.0], 0.3, "fall", 1.9, 2.1, "v") == pytest.approx(2.0)


def test_crossing_refuses_a_window_outside_the_run():
    with pytest.raises(rw.ColumnError, match="does not lie within the run"):
        rw.crossing(TIME, [0.0] * 5, 0.3, "rise", 1.0, 5.0, "v")


def test_crossing_refuses_an_unknown_edge():
    with pytest.raises(rw.ColumnError, match="neither rise nor fall"):
        rw.crossing(TIME, [0.0, 0.2, 0.4, 0.6, 0.6], 0.3, "up", 0.0, 4.0, "v")


# settling

def test_settled_gives_the_last_entry_into_the_band():
    values = [0.0, 0.6, 0.5, 0.6, 0.6]
    found = rw.settled(TIME, values, 0.6, 0.06, 0.0, 4.0, "q")
    print(f"last entry into 0.54 V and above at {found:.4f}")
    assert found == pytest.approx(2.0 + 0.04 / 0.1)


def test_settled_is_none_for_a_wave_that_never_leaves_the_band():
    assert rw.settled(TIME, [0.59, 0.6, 0.61, 0.6, 0.6], 0.6, 0.06, 0.0, 4.0, "q") is None


def test_settled_fails_for_a_wave_that_ends_outside_the_band():
    with pytest.raises(rw.ColumnError, match="outside the band"):
        rw.settled(TIME, [0.0, 0.6, 0.6, 0.6, 0.5], 0.6, 0.06, 0.0, 4.0, "q")


@pytest.mark.parametrize("end, settles", [(0.5399, False), (0.5401, True)])
def test_settled_just_inside_and_outside_the_band(end, settles):
    values = [0.0, 0.3, end, end, end]
    if settles:
        assert rw.settled(TIME, values, 0.6, 0.06, 0.0, 4.0, "q") == pytest.approx(1.0 + 0.24 / (end - 0.3))
    else:
        with pytest.raises(rw.ColumnError):
            rw.settled(TIME, values, 0.6, 0.06, 0.0, 4.0, "q")


# missing or broken waveforms

@pytest.mark.parametrize("time, values, message", [
    (None, [0.0, 0.6], "no waveform"),
    ([0.0, 1.0], None, "no waveform"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.6], "NaN"),
    ([0.0, math.inf, 2.0], [0.0, 0.3, 0.6], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, 0.6], "values against"),
    ([0.0], [0.0], "values against"),
    ([0.0, 2.0, 1.0], [0.0, 0.3, 0.6], "does not increase"),
    ([0.0, 1.0], ["low", "high"], "not a numeric"),
])
def test_broken_waveforms_fail(time, values, message):
    with pytest.raises(rw.ColumnError, match=message):
        rw.crossing(time, values, 0.3, "rise", 0.0, 1.0, "v")
    with pytest.raises(rw.ColumnError, match=message):
        rw.value_at(time, values, 0.5, "v")


def test_a_missing_waveform_fails():
    plan = rw.schedule(rw.timing("tt"), VDD)
    with pytest.raises(rw.ColumnError, match="no waveform bl7"):
        rw.Measure({"time": np.array([0.0, plan.stop])}, plan, VDD).at("bl7", 0.0)
    with pytest.raises(rw.ColumnError, match="no waveform time"):
        rw.Measure({"bl7": np.array([0.6, 0.6])}, plan, VDD).at("bl7", 0.0)


def test_a_sample_outside_the_run_fails():
    with pytest.raises(rw.ColumnError, match="outside the run"):
        rw.value_at(TIME, [0.0] * 5, 4.5, "v")


# the error count

@pytest.mark.parametrize("q, bit, wrong", [
    (0.9 * VDD + 1e-4, 1, False), (0.9 * VDD - 1e-4, 1, True),
    (0.1 * VDD - 1e-4, 0, False), (0.1 * VDD + 1e-4, 0, True),
    (VDD, 0, True), (0.0, 1, True), (0.5 * VDD, 0, True), (0.5 * VDD, 1, True),
])
def test_wrong_bit_at_the_thresholds(q, bit, wrong):
    assert rw.wrong_bit(q, bit, VDD) == wrong


@pytest.mark.parametrize("q, bit", [(math.nan, 1), (None, 0), ("0.6", 1), (True, 1), (0.6, 2), (0.6, None)])
def test_wrong_bit_refuses_garbled_input(q, bit):
    with pytest.raises(rw.ColumnError):
        rw.wrong_bit(q, bit, VDD)


def sampled(word, low=0.0, high=VDD):
    return {column: high if bit else low for column, bit in zip(rw.COLUMNS, word)}


@pytest.mark.parametrize("word", [(1, 0, 1, 0), (0, 1, 0, 1)])
def test_errors_of_a_clean_read_in_both_polarities(word):
    assert rw.errors([sampled(word)], [word], VDD) == []
    assert rw.errors([sampled(word, 0.1 * VDD - 1e-4, 0.9 * VDD + 1e-4)], [word], VDD) == []


@pytest.mark.parametrize("word", [(1, 0, 1, 0), (0, 1, 0, 1)])
@pytest.mark.parametrize("column", rw.COLUMNS)
def test_one_wrong_bit_in_each_column(word, column):
    for level in ("flipped", "just_inside"):
        outputs = sampled(word)
        bit = word[rw.COLUMNS.index(column)]
        if level == "flipped":
            outputs[column] = 0.0 if bit else VDD
        else:
            outputs[column] = 0.9 * VDD - 1e-4 if bit else 0.1 * VDD + 1e-4
        wrong = rw.errors([sampled(rw.inverse(word)), outputs], [rw.inverse(word), word], VDD)
        print(wrong)
        assert len(wrong) == 1
        assert wrong[0].startswith(f"read 2 Q{column} ")


def test_errors_count_every_wrong_bit_of_both_reads():
    word = (1, 0, 1, 0)
    wrong = rw.errors([sampled(rw.inverse(word)), sampled(word)], [word, rw.inverse(word)], VDD)
    assert len(wrong) == 8


def test_errors_refuse_a_missing_column_or_read():
    word = (1, 0, 1, 0)
    outputs = sampled(word)
    del outputs[8]
    with pytest.raises(rw.ColumnError, match="samples columns"):
        rw.errors([outputs], [word], VDD)
    with pytest.raises(rw.ColumnError, match="reads sampled"):
        rw.errors([sampled(word)], [word, word], VDD)


# least and greatest

@pytest.mark.parametrize("order", [[6, 7, 8, 9], [9, 8, 7, 6]])
def test_least_and_greatest_in_both_orders(order):
    values = {6: 0.40, 7: 0.25, 8: 0.55, 9: 0.31}
    given = {column: values[column] for column in order}
    assert rw.least(given) == (7, 0.25)
    assert rw.greatest(given) == (8, 0.55)


@pytest.mark.parametrize("order", [["first", "second"], ["second", "first"]])
def test_picks_of_two_in_both_orders(order):
    values = {"first": -0.1, "second": 0.1}
    given = {key: values[key] for key in order}
    assert rw.least(given) == ("first", -0.1)
    assert rw.greatest(given) == ("second", 0.1)


@pytest.mark.parametrize("values", [{}, {6: math.nan, 7: 0.1}, {6: 0.1, 7: math.inf}, {6: None}, {6: "0.1"}])
def test_picks_refuse_nothing_or_garbage(values):
    for pick in (rw.least, rw.greatest):
        with pytest.raises(rw.ColumnError):
            pick(values)


# the timing table

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_corner_of_the_rows_has_its_timing(corner):
    chosen = rw.timing(corner)
    print(chosen)
    assert 0 < chosen.largest_step < chosen.precharge / 50
    assert chosen.sense_delay > 0 and chosen.write > 0 and chosen.sense > 0


def test_slower_corners_get_longer_times():
    tt, ss, ff = (rw.timing(corner) for corner in ("tt", "ss", "ff"))
    for field in ("precharge", "write", "sense_delay", "sense"):
        assert getattr(ff, field) < getattr(tt, field) < getattr(ss, field)


@pytest.mark.parametrize("corner", ["sf", "tt_lowc", "nocorner", ""])
def test_unknown_corner_fails(corner):
    with pytest.raises(rw.ColumnError, match="no timing for corner"):
        rw.timing(corner)


def test_rows_name_the_figures_and_corners_of_the_bench():
    config = tomllib.loads(ROWS.read_text())
    assert [bench["name"] for bench in config["bench"]] == ["column_rw"]
    assert config["bench"][0]["command"] == "python3 benches/column_rw.py"
    rows = {row["name"]: row for row in config["spec"]}
    for row in rows.values():
        bench, _, figure = row["figure"].partition(".")
        assert bench == "column_rw" and figure in FIGURES, row["name"]
        assert row["cell"] == "column_pair"
        assert all(corner in rw.TIMING for corner in row["corners"]), row["name"]
    binding = rows["column_errors"]
    assert binding["max"] == 0 and not binding.get("stretch") and binding["corners"] == ["tt", "ss", "ff"]
    for name in ("column_read_diff", "column_read_time", "column_write_time", "column_precharge_time"):
        assert rows[name]["stretch"] and rows[name]["unit"] and rows[name]["about"], name


def test_schedule_orders_every_event():
    chosen = rw.timing("tt")
    plan = rw.schedule(chosen, VDD)
    first, second = plan.writes
    before_first = plan.precharges[0]
    read_one, read_two = plan.reads
    assert first.word == rw.FIRST_WORD and second.word == rw.inverse(rw.FIRST_WORD)
    assert first.rise < first.drop < before_first.fall < before_first.rise == first.check < read_one.wordline
    assert read_one.sense - read_one.wordline == pytest.approx(chosen.sense_delay)
    assert read_one.sense < read_one.sample < second.rise < read_one.held
    assert read_one.held == pytest.approx(read_two.sense - rw.EDGE / 2)
    assert read_two.sample < read_two.held < plan.stop
    assert before_first.rise - before_first.fall == pytest.approx(chosen.precharge + rw.EDGE / 2)
    for name, wave in plan.waves.items():
        times = [time for time, _ in wave.points]
        assert times == sorted(times), name
        assert times[-1] < plan.stop

    # the data change while PCH_B is low, after the first read's sample
    change = plan.waves["d6"].points[1][0]
    assert read_one.sample < change < second.rise


# inner nets

@pytest.fixture(scope="module")
def hierarchical():
    return (CASES / "hierarchical.spice").read_text()


@pytest.fixture(scope="module")
def flat():
    return (CASES / "flat.spice").read_text()


@pytest.mark.parametrize("path, name", [
    (("XARRAY", "q0_7"), "xarray.q0_7"), (("XARRAY", "qb0_7"), "xarray.qb0_7"), (("BL7",), "bl7"),
    (("XARRAY", "BL7"), "bl7"), (("XARRAY", "xr0_7", "Q"), "xarray.q0_7"), (("XSLICE0", "dn0"), "xslice0.dn0"),
    (("XSLICE0", "BLB0"), "blb7"), (("xarray", "Q0_7"), "xarray.q0_7"),
])
def test_inner_net_of_a_hierarchical_netlist(hierarchical, path, name):
    assert rw.inner_net(hierarchical, path) == name


@pytest.mark.parametrize("path, name", [
    (("XARRAY", "q0_7"), "xarray_q0_7"), (("XARRAY", "qb0_7"), "xarray_qb0_7"), (("BL7",), "bl7"),
    (("BLB7",), "blb7"), (("XSLICE0", "dn0"), "xslice0_dn0"), (("xarray", "Q0_7"), "xarray_q0_7"),
])
def test_inner_net_of_a_flat_netlist(flat, path, name):
    assert rw.inner_net(flat, path) == name


@pytest.mark.parametrize("case", ["hierarchical.spice", "flat.spice"])
@pytest.mark.parametrize("path", [("XARRAY", "q0_9"), ("BL9",), ("XSLICE0", "mq0"), ("XSLICE1", "dn0")])
def test_inner_net_that_is_missing_fails(case, path):
    with pytest.raises(rw.ColumnError, match="has no net"):
        rw.inner_net((CASES / case).read_text(), path)


@pytest.mark.parametrize("case, path", [("hierarchical.spice", ("Q7",)), ("hierarchical.spice", ("XSLICE0", "Q0")),
                                        ("hierarchical.spice", ("VDD",)), ("flat.spice", ("Q7",)),
                                        ("flat.spice", ("VDD",))])
def test_a_port_is_no_inner_net(case, path):
    with pytest.raises(rw.ColumnError, match="not an inner net"):
        rw.inner_net((CASES / case).read_text(), path)


def test_inner_net_found_both_ways_fails():
    with pytest.raises(rw.ColumnError, match="found as xarray.q0_7 and xarray_q0_7"):
        rw.inner_net((CASES / "both_forms.spice").read_text(), ("XARRAY", "q0_7"))


@pytest.mark.parametrize("case, message", [("swapped_ports.spice", "ports are"), ("no_ends.spice", "has no .ends"),
                                           ("both_forms.spice", "ports are")])
def test_ports_refuse_a_netlist_the_bench_cannot_drive(case, message):
    with pytest.raises(rw.ColumnError, match=message):
        rw.check_ports((CASES / case).read_text())


def test_a_netlist_without_the_cell_fails(flat):
    with pytest.raises(rw.ColumnError, match="no subcircuit column_pair"):
        rw.inner_net(flat.replace("column_pair", "column_other"), ("BL7",))


def test_probes_of_the_extraction():
    require(EXTRACTED)
    found = rw.probes(EXTRACTED.read_text())
    assert found["bl7"] == "xcolumn.bl7" and found["blb9"] == "xcolumn.blb9"
    assert found["q0_7"] == "xcolumn.xarray_q0_7" and found["qb15_6"] == "xcolumn.xarray_qb15_6"


def test_probes_of_the_schematic():
    require(SCHEMATIC)
    found = rw.probes(SCHEMATIC.read_text())
    assert len(found) == 8 + 2 * rw.ROWS * len(rw.COLUMNS)
    assert found["bl7"] == "xcolumn.bl7" and found["blb9"] == "xcolumn.blb9"
    assert found["q0_7"] == "xcolumn.xarray.q0_7" and found["qb15_6"] == "xcolumn.xarray.qb15_6"


# the figures of ideal waveforms

def ideal(plan, read_delays, write_spans, slopes, stuck=None):
    """Return the waveforms of a column pair that behaves exactly as planned.

    Each column's driven bitline falls linearly to VSS over its write span
    from the rise of WE_EN and recovers linearly over half the precharge.
    The discharged bitline of a read falls at its column's slope from the
    rise of WL0, and Q turns over 0.5 ns, its column's delay after SAE.
    """
    recovery = rw.timing("tt").precharge / 2
    first = rw.FIRST_WORD
    lines = {}
    for index, column in enumerate(rw.COLUMNS):
        bitlines = {"bl": [(0.0, VDD)], "blb": [(0.0, VDD)]}
        for write, precharge in zip(plan.writes, plan.precharges):
            bitlines[rw.driven(write.word[index])] += [(write.rise, VDD), (write.rise + write_spans[column], 0.0),
                                                       (precharge.fall, 0.0), (precharge.fall + recovery, VDD)]
        for read in plan.reads:
            low = VDD - slopes[column] * (read.sense - read.wordline)
            bitlines[rw.driven(read.word[index])] += [(read.wordline, VDD), (read.sense, low),
                                                      (read.sample + 2e-9, low), (read.sample + 3e-9, VDD)]
        for side, points in bitlines.items():
            lines[f"{side}{column}"] = sorted(points)

        # row 0 flips 10 ns into each write
        bit = 1 - first[index]
        cell = [(0.0, bit * VDD)]
        for write in plan.writes:
            cell += [(write.rise + 10e-9, bit * VDD), (write.rise + 11e-9, write.word[index] * VDD)]
            bit = write.word[index]
        lines[f"q0_{column}"] = cell
        lines[f"qb0_{column}"] = [(time, VDD - volts) for time, volts in cell]

        # the output follows each read
        level = (1 - first[index]) * VDD
        out = [(0.0, level)]
        for read in plan.reads:
            turn = read.sense + read_delays[column]
            target = VDD / 2 if stuck == (read, column) else read.word[index] * VDD
            out += [(turn, level), (turn + 0.5e-9, target)]
            level = target
        lines[f"q{column}"] = out

    # sample every corner of every wave exactly
    corners = [time for points in lines.values() for time, _ in points]
    time = np.union1d(np.linspace(0.0, plan.stop, 20001), corners)
    waves = {"time": time}
    for name, points in lines.items():
        times, volts = zip(*points)
        waves[name] = np.interp(time, times, volts)

    # rows 1 to 15 hold the inverse of the first word
    for index, column in enumerate(rw.COLUMNS):
        high, low = np.full(time.size, VDD), np.zeros(time.size)
        for row in range(1, rw.ROWS):
            waves[f"q{row}_{column}"], waves[f"qb{row}_{column}"] = (low, high) if first[index] else (high, low)
    return waves


DELAYS = {6: 20e-9, 7: 35e-9, 8: 25e-9, 9: 30e-9}
SPANS = {6: 5e-9, 7: 4e-9, 8: 7e-9, 9: 6e-9}
SLOPES = {6: 9e6, 7: 10e6, 8: 7e6, 9: 8e6}


def test_figures_of_ideal_waveforms():
    timing = rw.timing("tt")
    plan = rw.schedule(timing, VDD)
    found = rw.Measure(ideal(plan, DELAYS, SPANS, SLOPES), plan, VDD).figures()
    print(found)

    # Q enters its band 0.45 ns into its 0.5 ns turn, and the driven
    # bitline falls below 0.1 VDD 0.9 into its span
    assert found["column_errors"] == 0
    assert found["read_ns"] == pytest.approx((35e-9 + 0.45e-9) * 1e9, rel=1e-4)
    assert found["write_ns"] == pytest.approx(0.9 * 7e-9 * 1e9, rel=1e-4)
    assert found["precharge_ns"] == pytest.approx((1 - 0.01 / VDD) * timing.precharge / 2 * 1e9, rel=1e-4)
    assert found["read_diff_mv"] == pytest.approx(7e6 * timing.sense_delay * 1e3, rel=1e-4)
    assert found["bl_slope_mv_ns"] == pytest.approx(10.0, rel=1e-4)


def test_a_stuck_output_counts_one_error():
    plan = rw.schedule(rw.timing("tt"), VDD)
    found = rw.Measure(ideal(plan, DELAYS, SPANS, SLOPES, stuck=(plan.reads[1], 8)), plan, VDD).figures()
    assert found["column_errors"] == 1


def test_an_output_that_never_moves_fails():
    plan = rw.schedule(rw.timing("tt"), VDD)
    waves = ideal(plan, DELAYS, SPANS, SLOPES)
    waves["q9"] = np.full(waves["time"].size, waves["q9"][0])
    with pytest.raises(rw.ColumnError, match="Q9 stayed"):
        rw.Measure(waves, plan, VDD).figures()


def test_an_output_that_loses_its_word_fails():
    plan = rw.schedule(rw.timing("tt"), VDD)
    waves = ideal(plan, DELAYS, SPANS, SLOPES)
    after = waves["time"] > plan.reads[0].sample + 5e-9
    waves["q6"] = np.where(after & (waves["time"] < plan.reads[1].sense), VDD / 2, waves["q6"])
    with pytest.raises(rw.ColumnError, match="did not hold"):
        rw.Measure(waves, plan, VDD).figures()


@pytest.mark.parametrize("node, message", [("q0_8", "write 1"), ("q5_9", "initial state"),
                                           ("qb7_6", "rows 1 to 15 at the end")])
def test_a_cell_that_does_not_hold_fails(node, message):
    plan = rw.schedule(rw.timing("tt"), VDD)
    waves = ideal(plan, DELAYS, SPANS, SLOPES)
    lost = {"q0_8": plan.writes[0].rise, "q5_9": 0.0, "qb7_6": plan.reads[1].sample}[node]
    waves[node] = np.where(waves["time"] >= lost, VDD / 2, waves[node])
    with pytest.raises(rw.ColumnError, match=message):
        rw.Measure(waves, plan, VDD).figures()


def test_a_bitline_that_never_falls_fails():
    plan = rw.schedule(rw.timing("tt"), VDD)
    waves = ideal(plan, DELAYS, SPANS, SLOPES)
    waves["bl7"] = np.full(waves["time"].size, VDD)
    with pytest.raises(rw.ColumnError, match="bl7 never falls"):
        rw.Measure(waves, plan, VDD).figures()


# runs of the bench

def test_bench_refuses_an_unknown_corner(tmp_path):
    require(SCHEMATIC)
    refused(run_rw(tmp_path, SCHEMATIC, "sf"), "no timing for corner 'sf'")


def test_bench_refuses_a_mismatch_sample(tmp_path):
    require(SCHEMATIC)
    refused(run_rw(tmp_path, SCHEMATIC, "tt", seed=3), "nominal only")


def test_bench_refuses_a_netlist_without_storage_nets(tmp_path):
    require(SCHEMATIC)
    netlist = tmp_path / "column_pair_renamed.spice"
    netlist.write_text(re.sub(r"\bq3_8\b", "qx3_8", SCHEMATIC.read_text()))
    refused(run_rw(tmp_path, netlist), "has no net XARRAY/q3_8")


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    require(SCHEMATIC)
    found = figures(run_rw(tmp_path_factory.mktemp("column_rw_tt"), SCHEMATIC))
    assert list(found) == FIGURES
    return found


def test_schematic_reads_back_every_bit_at_tt(schematic_tt):
    assert schematic_tt["column_errors"] == 0
    for name in FIGURES[1:]:
        assert schematic_tt[name] > 0, name
    timing = rw.timing("tt")
    assert schematic_tt["read_ns"] < timing.sense * 1e9
    assert schematic_tt["precharge_ns"] < timing.precharge * 1e9
    assert schematic_tt["read_diff_mv"] > 100


@pytest.fixture(scope="module")
def extracted_tt(tmp_path_factory):
    require(EXTRACTED)
    found = figures(run_rw(tmp_path_factory.mktemp("column_rw_extracted_tt"), EXTRACTED))
    assert list(found) == FIGURES
    return found


def test_extraction_reads_back_every_bit_at_tt(extracted_tt):
    assert extracted_tt["column_errors"] == 0


# second calculation of the slope

def capacitance_deck(header, netlist, vdd, nodes):
    """Return a deck that holds every bitline at VDD with WL0 high and drives BL7 alone with AC.

    The cells hold what the first read finds: row 0 the first word and
    rows 1 to 15 its inverse.
    """
    first = rw.FIRST_WORD
    lines = ["* BL7 of column_pair at the start of the first read",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"vsupply vdd 0 {vdd:g}",
             f"vwl0 wl0 0 {vdd:g}",
             *(f"vwl{row} wl{row} 0 0" for row in range(1, rw.ROWS)),
             *(f"vd{column} d{column} 0 {bit * vdd:g}" for column, bit in zip(rw.COLUMNS, first)),
             f"vpch pch_b 0 {vdd:g}",
             "vwe we_en 0 0",
             "vsae sae 0 0"]
    for column in rw.COLUMNS:
        for side in ("bl", "blb"):
            name = f"{side}{column}"
            lines.append(f"v{name} {nodes[name]} 0 dc {vdd:g} ac {1 if name == 'bl7' else 0}")
    ports = " ".join(port.lower() for port in rw.PORTS[:-1])
    lines.append(f"xcolumn {ports} 0 {rw.CELL}")
    for row in range(rw.ROWS):
        word = first if row == rw.ACCESSED else rw.inverse(first)
        lines.append(".nodeset " + " ".join(f"v({nodes[f'q{row}_{column}']})={bit * vdd:g} "
                                             f"v({nodes[f'qb{row}_{column}']})={(1 - bit) * vdd:g}"
                                             for column, bit in zip(rw.COLUMNS, word)))
    q, qb = nodes["q0_7"], nodes["qb0_7"]
    lines += [".control",
              "op",
              f"let cell_q = v({q})",
              f"let cell_qb = v({qb})",
              "let read_current = -i(vbl7)",
              "print cell_q cell_qb read_current",
              "ac dec 1 1e6 1e7",
              "let farads = -imag(i(vbl7)) / (2 * pi * real(frequency))",
              "let low_ff = farads[0] * 1e15",
              "let high_ff = farads[1] * 1e15",
              "print low_ff high_ff",
              "echo capacitance measured",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def cell_current(tmp_path_factory):
    """The nominal extracted bitcell's read current at tt, from bench cell."""
    require(BITCELL)
    folder = tmp_path_factory.mktemp("cell")
    cell = figures(run_bench(folder, BITCELL, "tt", 27, options=["--skip-snm-check"]))
    return 10 ** cell["iread_log"]


@pytest.mark.parametrize("view", ["schematic", "extraction"])
def test_slope_matches_read_current_over_bitline_capacitance(view, request, cell_current, tmp_path):
    netlist = {"schematic": SCHEMATIC, "extraction": EXTRACTED}[view]
    bench = request.getfixturevalue({"schematic": "schematic_tt", "extraction": "extracted_tt"}[view])
    current = cell_current

    # BL7's capacitance with its devices at the start of the read
    nodes = rw.probes(netlist.read_text())
    deck = tmp_path / "bl7_capacitance.sp"
    deck.write_text(capacitance_deck(write_header(tmp_path, "tt", 27).resolve(), netlist.resolve(), VDD, nodes))
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=spice_environment(tmp_path),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (tmp_path / "bl7_capacitance.log").write_text(done.stdout)
    if done.returncode != 0 or "capacitance measured" not in done.stdout or re.search(r"(?i)error", done.stdout):
        pytest.fail(f"ngspice failed on {deck.name} (exit {done.returncode}):\n{done.stdout[-2000:]}")
    found = printed(done.stdout, ["cell_q", "cell_qb", "read_current", "low_ff", "high_ff"])
    assert found["cell_q"] < 0.1 * VDD and found["cell_qb"] > 0.9 * VDD
    assert found["high_ff"] == pytest.approx(found["low_ff"], rel=CAPACITANCE_AGREEMENT)

    # the slope by hand
    farads = found["high_ff"] * 1e-15
    by_hand = current / farads * 1e-6
    print(f"tt, {view}: BL7 falls at {bench['bl_slope_mv_ns']:.4f} mV/ns in the bench; cell read current "
          f"{current:.4e} A over BL7's {found['high_ff']:.4f} fF gives {by_hand:.4f} mV/ns "
          f"(ratio {bench['bl_slope_mv_ns'] / by_hand:.4f}); column read current at the same point "
          f"{found['read_current']:.4e} A")
    assert bench["bl_slope_mv_ns"] == pytest.approx(by_hand, rel=SLOPE_AGREEMENT)
