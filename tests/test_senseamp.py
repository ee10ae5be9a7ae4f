"""Sense amplifier bench tests"""

import importlib.util
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benchtools import ROOT, VDD, figures, require, run_bench
from sustainbitcells.ngspice import NgspiceError

SCHEMATIC = ROOT / "build" / "netlist" / "column_io.spice"
EXTRACTED = ROOT / "build" / "extracted" / "column_io.spice"
TEMPERATURES = {"tt": 27, "ss": -40, "ff": 125}
SAMPLE = 3

# The schematic is symmetric, so its nominal offsets fall in the grid step
# around zero. The drawn slice is not, and its extracted netlist read +0.5
# and +1.0 mV at tt.
SCHEMATIC_NOMINAL_MV = 0.5
EXTRACTED_NOMINAL_MV = 3.0

# A planted input offset must come back within 1 mV, two grid steps of the
# bisection, which catches a lost factor of 2 or a swapped sign of 10 mV.
PLANTED_MV = 10.0
PLANTED_AGREEMENT_MV = 1.0

spec = importlib.util.spec_from_file_location("senseamp_bench", ROOT / "benches" / "senseamp.py")
senseamp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(senseamp)


def run_senseamp(folder, netlist, process="tt", seed=None, options=()):
    """Run the sense amplifier bench as signoff would, with a header of the kit's own section."""
    return run_bench(folder, netlist, process, TEMPERATURES[process], seed, cell=None, options=options,
                     script="benches/senseamp.py")


def assert_refused(done, message):
    assert done.returncode != 0
    assert "FAILED" in done.stderr
    assert message in done.stderr
    assert " = " not in done.stdout


def resolved(value):
    return senseamp.Decision(value, True, VDD if value else -VDD)


def planted(thresholds, calls=None, slow_within=0.0):
    """Return a transient that decides 1 above each column's threshold, slow within slow_within mV of it."""
    def transient(inputs, preset):
        if calls is not None:
            calls.append((dict(inputs), preset))
        found = {}
        for column, d_mv in inputs.items():
            value = int(d_mv > thresholds[column])
            slow = abs(d_mv - thresholds[column]) < slow_within
            found[column] = senseamp.Decision(value, not slow, (0.05 if slow else VDD) * (1 if value else -1))
        return found
    return transient


# input mapping

@pytest.mark.parametrize("d_mv, expected", [
    (10.0, (VDD, VDD - 0.010)), (-10.0, (VDD - 0.010, VDD)), (0.0, (VDD, VDD)),
    (0.25, (VDD, VDD - 0.00025)), (-100.0, (VDD - 0.1, VDD)),
])
def test_higher_bitline_sits_at_vdd(d_mv, expected):
    bl, blb = senseamp.bitlines(d_mv, VDD)
    print(f"d {d_mv:+} mV: BL {bl:.6f} V, BLB {blb:.6f} V")

    assert (bl, blb) == pytest.approx(expected, abs=1e-12)
    assert max(bl, blb) == VDD
    assert (bl - blb) * 1e3 == pytest.approx(d_mv, abs=1e-9)


@pytest.mark.parametrize("d_mv, vdd", [(math.nan, VDD), (math.inf, VDD), (None, VDD), ("5", VDD), (True, VDD),
                                       (600.0, VDD), (-600.0, VDD), (1.0, 0.0), (1.0, math.nan)])
def test_input_mapping_refuses_garbled_inputs(d_mv, vdd):
    with pytest.raises(senseamp.SenseError):
        senseamp.bitlines(d_mv, vdd)


# decisions

@pytest.mark.parametrize("apart, value, is_resolved", [
    (0.0101, 1, False), (-0.0101, 0, False),
    (0.2999, 1, False), (-0.2999, 0, False),
    (0.3001, 1, True), (-0.3001, 0, True),
    (VDD, 1, True), (-VDD, 0, True),
])
def test_decision_of_both_orders_of_oa_and_ob(apart, value, is_resolved):
    oa, ob = (0.3 + apart / 2, 0.3 - apart / 2)
    found = senseamp.decide(oa, ob, VDD)
    print(f"oa {oa:.5f} V, ob {ob:.5f} V: {found}")

    assert found.value == value
    assert found.resolved == is_resolved
    assert found.apart == pytest.approx(apart)


@pytest.mark.parametrize("apart", [0.0099, -0.0099, 0.0])
def test_decision_under_10_mv_is_undecided(apart):
    with pytest.raises(senseamp.SenseError, match="undecided"):
        senseamp.decide(0.3 + apart / 2, 0.3 - apart / 2, VDD)


@pytest.mark.parametrize("oa, ob, vdd", [(math.nan, 0.0, VDD), (VDD, math.inf, VDD), (None, 0.0, VDD),
                                         (VDD, None, VDD), ("0.6", 0.0, VDD), (VDD, 0.0, 0.0)])
def test_decision_refuses_what_is_no_voltage(oa, ob, vdd):
    with pytest.raises(senseamp.SenseError):
        senseamp.decide(oa, ob, vdd)


@pytest.mark.parametrize("value, q", [(1, VDD), (1, 0.301), (0, 0.0), (0, 0.299)])
def test_output_that_follows_is_kept(value, q):
    senseamp.check_output(resolved(value), q, VDD)


@pytest.mark.parametrize("value, q", [(1, 0.0), (1, 0.299), (0, VDD), (0, 0.301)])
def test_output_that_disagrees_fails(value, q):
    with pytest.raises(senseamp.SenseError, match="did not follow"):
        senseamp.check_output(resolved(value), q, VDD)


def test_output_of_a_slow_decision_is_not_judged():
    senseamp.check_output(senseamp.Decision(1, False, 0.05), 0.0, VDD)


def test_output_that_is_no_voltage_fails():
    with pytest.raises(senseamp.SenseError):
        senseamp.check_output(resolved(1), math.nan, VDD)


@pytest.mark.parametrize("volts", [VDD, VDD - 0.0009, VDD + 0.0009])
def test_reset_state_within_1_mv_passes(volts):
    senseamp.check_reset({"oa0": volts, "ob0": VDD, "da0": VDD, "db0": VDD}, VDD)


@pytest.mark.parametrize("volts", [VDD - 0.0011, VDD + 0.0011, 0.0, math.nan])
def test_reset_state_off_by_more_fails(volts):
    with pytest.raises(senseamp.SenseError, match="ob0"):
        senseamp.check_reset({"oa0": VDD, "ob0": volts, "da0": VDD, "db0": VDD}, VDD)


# fake session for the bench's reading of one transient

class FakeSession:
    def __init__(self, ends, stop):
        self.ends = ends
        self.stop = stop
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        if name == "time":
            return np.array([0.0, self.stop])
        if name not in self.ends:
            raise NgspiceError(f"no vector {name} in the current plot")
        start, end = self.ends[name] if isinstance(self.ends[name], tuple) else (VDD, self.ends[name])
        return np.array([start, end])


def fake_bench(ends, stop=None):
    window = senseamp.TIMINGS["tt"]
    bench = senseamp.Bench(None, VDD, window)
    bench.spice = FakeSession(ends, bench.stop if stop is None else stop)
    return bench


def column_ends(oa0=VDD, ob0=0.0, q0=VDD, oa1=0.0, ob1=VDD, q1=0.0, da0=0.0, db1=0.0):
    """Return the vectors of one transient, each its last value or (first, last) values."""
    return {"v(xsense.oa0)": oa0, "v(xsense.ob0)": ob0, "v(q0)": q0, "v(xsense.da0)": da0, "v(xsense.db0)": 0.0,
            "v(xsense.oa1)": oa1, "v(xsense.ob1)": ob1, "v(q1)": q1, "v(xsense.da1)": 0.0, "v(xsense.db1)": db1}


def test_bench_reads_both_columns_of_one_transient():
    bench = fake_bench(column_ends())
    found = bench.transient({0: 5.0, 1: -5.0}, 0)
    print("\n".join(bench.spice.commands))

    assert (found[0].value, found[1].value) == (1, 0)
    assert "alter vblb0 dc = 0.595" in bench.spice.commands
    assert "alter vbl1 dc = 0.595" in bench.spice.commands
    assert bench.spice.commands.count("destroy all") == 1


@pytest.mark.parametrize("ends, message", [
    (column_ends(oa1=math.nan), "column 1 at -5.000 mV: oa: not a finite number"),
    (column_ends(q0=0.0), "column 0 at +5.000 mV: decided 1 but Q"),
    (column_ends(oa0=0.305, ob0=0.300), "column 0 at +5.000 mV: undecided"),
    (column_ends(db1=(VDD - 0.0011, 0.0)), "column 1 at -5.000 mV: db1 starts at 0.5989 V, not reset to VDD"),
    (column_ends(oa0=(VDD + 0.0011, VDD)), "column 0 at +5.000 mV: oa0 starts at 0.6011 V"),
])
def test_bench_refuses_a_transient_it_cannot_judge(ends, message):
    with pytest.raises(senseamp.SenseError, match=re.escape(message)):
        fake_bench(ends).transient({0: 5.0, 1: -5.0}, 0)


def test_bench_refuses_a_missing_vector():
    ends = column_ends()
    del ends["v(xsense.ob1)"]
    with pytest.raises(NgspiceError, match="no vector"):
        fake_bench(ends).transient({0: 5.0, 1: -5.0}, 0)


def test_bench_refuses_a_transient_that_stopped_early():
    with pytest.raises(senseamp.SenseError, match="transient stopped"):
        fake_bench(column_ends(), stop=100e-9).transient({0: 5.0, 1: -5.0}, 0)


# both ends

def test_ends_that_read_1_and_0_pass():
    senseamp.check_ends(resolved(1), resolved(0))


@pytest.mark.parametrize("value", [0, 1])
def test_ends_that_resolve_the_same_way_fail(value):
    with pytest.raises(senseamp.SenseError, match=f"resolves {value} at both ends"):
        senseamp.check_ends(resolved(value), resolved(value))


def test_swapped_ends_fail():
    with pytest.raises(senseamp.SenseError, match="swapped"):
        senseamp.check_ends(resolved(0), resolved(1))


@pytest.mark.parametrize("high, low, where", [
    (senseamp.Decision(1, False, 0.2), resolved(0), r"\+100 mV"),
    (resolved(1), senseamp.Decision(0, False, -0.2), "-100 mV"),
])
def test_ends_that_do_not_resolve_fail(high, low, where):
    with pytest.raises(senseamp.SenseError, match=f"not resolved at {where}"):
        senseamp.check_ends(high, low)


# bisection

def test_probes_leave_out_zero():
    print(f"first probe {senseamp.probe(-100.0, 100.0)} mV")

    assert senseamp.probe(-100.0, 100.0) == 0.25
    assert senseamp.probe(-100.0, 0.25) == -49.75
    assert senseamp.probe(-0.25, 0.75) == 0.25


@pytest.mark.parametrize("thresholds", [
    {0: 3.3, 1: -47.1}, {0: -0.1, 1: 0.1}, {0: 0.0, 1: -0.0001}, {0: 99.9, 1: -99.9}, {0: -12.5, 1: 12.5},
    {0: 25.0001, 1: -60.2},
])
def test_bisection_finds_planted_thresholds(thresholds):
    search = senseamp.find_offsets(planted(thresholds))
    print(f"planted {thresholds}, found {search.offsets} in {search.transients} transients")

    for column, threshold in thresholds.items():
        assert abs(search.offsets[column] - threshold) <= senseamp.RESOLUTION_MV / 2
    assert search.transients <= 14
    assert search.slow == 0


def test_ends_preset_the_output_latch_against_the_decision():
    calls = []
    senseamp.find_offsets(planted({0: 3.3, 1: -47.1}, calls))
    presets = [preset for _, preset in calls]
    print(f"presets {presets}")

    assert calls[0] == ({0: 100.0, 1: 100.0}, 0)
    assert calls[1] == ({0: -100.0, 1: -100.0}, 1)
    assert set(presets[2:]) == {0}


def test_confirmation_probes_sit_2_mv_beside_each_offset():
    calls = []
    search = senseamp.find_offsets(planted({0: 3.3, 1: -47.1}, calls))

    assert calls[-2][0] == {column: search.offsets[column] - 2.0 for column in (0, 1)}
    assert calls[-1][0] == {column: search.offsets[column] + 2.0 for column in (0, 1)}


def test_slow_decisions_are_counted():
    search = senseamp.find_offsets(planted({0: 3.3, 1: -47.1}, slow_within=1.0))
    print(f"{search.slow} slow decisions")

    assert search.slow >= 4
    assert abs(search.offsets[0] - 3.3) <= 0.25


@pytest.mark.parametrize("thresholds, message", [
    ({0: 120.0, 1: 0.0}, "column 0 resolves 0 at both ends"),
    ({0: 0.0, 1: -150.0}, "column 1 resolves 1 at both ends"),
])
def test_threshold_outside_the_bracket_fails(thresholds, message):
    with pytest.raises(senseamp.SenseError, match=message):
        senseamp.find_offsets(planted(thresholds))


def test_reversed_response_fails():
    def transient(inputs, preset):
        return {column: resolved(int(d_mv < 0)) for column, d_mv in inputs.items()}

    with pytest.raises(senseamp.SenseError, match="column 0 resolves 0 at .* the inputs are swapped"):
        senseamp.find_offsets(transient)


def test_dip_beside_the_offset_fails():
    # 1 above 3.3 mV but 0 from 5 to 6 mV: the bisection ends at 3.5 mV and the probe at 5.5 mV reads 0
    def transient(inputs, preset):
        return {column: resolved(int(d_mv > 3.3 and not 5.0 < d_mv < 6.0)) for column, d_mv in inputs.items()}

    with pytest.raises(senseamp.SenseError, match="not monotonic: decides 1 at \\+3.750 mV and 0 at \\+5.500 mV"):
        senseamp.find_offsets(transient)


def test_response_that_changes_on_a_repeat_fails():
    seen = set()

    def transient(inputs, preset):
        found = {}
        for column, d_mv in inputs.items():
            threshold = 3.3 if (column, d_mv) not in seen else -3.3
            seen.add((column, d_mv))
            found[column] = resolved(int(d_mv > threshold))
        return found

    with pytest.raises(senseamp.SenseError, match="not monotonic"):
        senseamp.find_offsets(transient, columns=(0,), confirm=0.25)


def test_monotonic_history_passes_and_a_crossed_one_fails():
    senseamp.check_monotonic([(100.0, 1), (-100.0, 0), (0.25, 1), (-49.75, 0)])
    with pytest.raises(senseamp.SenseError, match="not monotonic"):
        senseamp.check_monotonic([(100.0, 1), (-100.0, 0), (0.25, 0), (-49.75, 1)])


# corner table

@pytest.mark.parametrize("environment, process", [
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}, "tt"),
    ({"SIGNOFF_PROCESS": "ss", "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "-40"}, "ss"),
    ({"SIGNOFF_CORNER": "ff", "SIGNOFF_TEMP": "125"}, "ff"),
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": "tt_lowc", "SIGNOFF_TEMP": "27"}, "tt"),
])
def test_corner_table(environment, process):
    assert senseamp.timing(environment) == senseamp.TIMINGS[process]


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_PROCESS": "sf", "SIGNOFF_CORNER": "sf_cold", "SIGNOFF_TEMP": "-40"}, "for corner 'sf'"),
    ({"SIGNOFF_CORNER": "nocorner", "SIGNOFF_TEMP": "27"}, "no window and step for corner 'nocorner'"),
    ({"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125"}, "set for -40 C, not 125 C"),
    ({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "warm"}, "SIGNOFF_TEMP is not a number"),
    ({}, "neither SIGNOFF_PROCESS nor SIGNOFF_CORNER"),
])
def test_unknown_corner_fails(environment, message):
    with pytest.raises(senseamp.SenseError, match=re.escape(message)):
        senseamp.timing(environment)


# netlist

def netlist(ports=" ".join(senseamp.PORTS), body=("XNA0 ob0 oa0 da0 VSS nfet", "XNB0 oa0 ob0 db0 VSS nfet",
                                                   "XNA1 ob1 oa1 da1 VSS nfet", "XNB1 oa1 ob1 db1 VSS nfet")):
    return "\n".join([f".subckt column_io {ports}", *body, ".ends", ""])


def test_schematic_netlist_passes_the_check():
    require(SCHEMATIC)
    senseamp.check_netlist(SCHEMATIC.read_text())


def test_ports_on_a_continued_line_pass():
    ports = " ".join(senseamp.PORTS)
    senseamp.check_netlist(netlist().replace(ports, ports.replace(" PCH_B", "\n+ PCH_B")))


@pytest.mark.parametrize("text, message", [
    (netlist(ports="BL0 BLB0 BL1 BLB1 D0 D1 Q0 Q1 PCH_B WE_EN SAE VDD VSS"), "ports are BL0 BLB0 BL1"),
    (netlist(body=("XNA0 ob0 oa0 da0 VSS nfet", "XNB0 oa0 ob0 db0 VSS nfet", "* oa1 ob1")),
     "has no net oa1, ob1, da1, db1"),
    (netlist(body=("XNA0 ob0 oa0 da0 VSS nfet", "XNB0 oa0 ob0 dx0 VSS nfet", "XNA1 ob1 oa1 da1 VSS nfet",
                   "XNB1 oa1 ob1 db1 VSS nfet")), "has no net db0"),
    (netlist() + netlist(), "2 subcircuits named column_io"),
    (netlist().replace(".ends\n", ""), "has no .ends"),
    ("* nothing\n", "0 subcircuits"),
])
def test_netlist_check_refuses_what_the_bench_cannot_drive(text, message):
    with pytest.raises(senseamp.SenseError, match=message):
        senseamp.check_netlist(text)


def test_deck_fires_sae_once_and_holds_the_columns_quiet():
    text = senseamp.deck(Path("/header.spice"), Path("/column_io.spice"), VDD, senseamp.TIMINGS["ss"])
    print(text)

    assert "vsense sae 0 pwl(0 0 2n 0 2.2n 0.6)" in text
    assert "vprecharge pch_b 0 dc 0.6" in text
    assert "vwrite we_en 0 dc 0" in text
    assert "vdata0 d0 0 dc 0" in text and "vdata1 d1 0 dc 0" in text
    assert "cload0 q0 0 2e-15" in text and "cload1 q1 0 2e-15" in text
    assert ".options gmin=1e-18 rshunt=1e15 reltol=1e-4 trtol=1 itl1=1000 klu" in text
    assert ".nodeset v(xsense.oa0)=0.6 v(xsense.ob0)=0.6 v(xsense.da0)=0.6 v(xsense.db0)=0.6 v(xsense.oa1)=0.6" in text
    assert "xsense bl0 bl1 blb0 blb1 d0 d1 q0 q1 pch_b we_en sae vdd 0 column_io" in text


# sign-off rows

def test_rows_and_goals_cover_both_columns_at_every_corner():
    rows = tomllib.loads((ROOT / "signoff" / "senseamp.toml").read_text())
    assert rows["bench"] == [{"name": "senseamp", "command": "python3 benches/senseamp.py", "cell": "column_io"}]
    assert not {"corner", "library", "kind", "kit"} & rows.keys()
    specs = {row["name"]: row for row in rows["spec"]}
    goals = {goal["figure"]: goal for goal in rows["goal"]}
    offsets = [name for name in goals if "_4sigma_" in name]
    assert len(specs) == 12 and len(offsets) == 6
    for stem, figure in (("sense_offset", "sense_offset_mv"), ("sense_offset_odd", "sense_offset_odd_mv")):
        for corner in TEMPERATURES:
            for statistic in ("mean", "sigma"):
                row = specs[f"{stem}_{statistic}_{corner}"]
                assert (row["figure"], row["cell"], row["unit"]) == (f"senseamp.{figure}", "column_io", "mV")
                assert (row["samples"], row["statistic"], row["corners"]) == (40, statistic, [corner])
                assert row["stretch"] is True and row["reason"]
            goal = goals[f"{stem}_4sigma_{corner}"]
            assert goal["value"] == f"abs(spec.{stem}_mean_{corner}) + 4 * spec.{stem}_sigma_{corner}"
            assert goal == {"figure": f"{stem}_4sigma_{corner}", "value": goal["value"], "max": 30}
    for stem in ("sense", "sense_odd"):
        ratio = goals[f"{stem}_sigma_over_pair_tt"]
        assert ratio["value"] == f"spec.{stem.replace('sense', 'sense_offset')}_sigma_tt / spec.pair_offset_sigma_tt"
        assert (ratio["min"], ratio["max"]) == (0.8, 2)


# runs on the schematic

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    require(SCHEMATIC)
    found = {}

    def run(name, netlist=SCHEMATIC, process="tt", seed=None, options=()):
        if name not in found:
            folder = tmp_path_factory.mktemp(name)
            found[name] = figures(run_senseamp(folder, netlist, process, seed, options))
        return found[name]

    return run


def changed_netlist(folder, change):
    """Write a copy of the schematic netlist with a change to its column_io subcircuit and return its path."""
    require(SCHEMATIC)
    text = SCHEMATIC.read_text()
    start = text.index(".subckt column_io ")
    end = text.index("\n.ends", start)
    changed = text[:start] + change(text[start:end]) + text[end:]
    if changed == text:
        pytest.fail("the change left the netlist as it was")
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "changed_column_io.spice"
    path.write_text(changed)
    return path


def with_planted_offset(body, millivolts=PLANTED_MV):
    """Put a source of millivolts between BL0 and gate A of column 0's pair, BL0 on its plus side."""
    pair = re.compile(r"(?m)^(XPAIR0 da0 db0) BL0 (BLB0 s0 VSS matched_pair)$")
    if len(pair.findall(body)) != 1:
        pytest.fail("no single XPAIR0 line with gate A on BL0 in column_io")
    return pair.sub(r"\1 ga0_planted \2", body) + f"\nVplanted BL0 ga0_planted dc {millivolts * 1e-3:g}"


MIRROR = {"BL0": "BLB0", "oa0": "ob0", "da0": "db0", "oai0": "obi0", "Q0": "qb0", "mq0": "mqb0"}
MIRROR.update({twin: name for name, twin in MIRROR.items()})


def mirrored(body):
    """Swap every net of column 0 with its twin on the other side, the ports and device order kept."""
    header, _, devices = body.partition("\n")
    swapped = re.sub(r"[^\s=']+", lambda token: MIRROR.get(token[0], token[0]), devices)
    return header + "\n" + swapped


@pytest.mark.parametrize("netlist, bound", [(SCHEMATIC, SCHEMATIC_NOMINAL_MV), (EXTRACTED, EXTRACTED_NOMINAL_MV)],
                         ids=["schematic", "extracted"])
def test_nominal_offsets_are_near_zero(runs, netlist, bound):
    require(netlist)
    found = runs("nominal_tt" if netlist == SCHEMATIC else "extracted_nominal_tt", netlist=netlist)
    print(f"nominal {netlist.name} of {netlist.parent.name} at tt: {found}")

    assert list(found) == ["sense_offset_mv", "sense_offset_odd_mv"]
    assert abs(found["sense_offset_mv"]) <= bound
    assert abs(found["sense_offset_odd_mv"]) <= bound


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_mismatch_sample_runs(runs, process):
    found = runs(f"sample_{process}", process=process, seed=SAMPLE)
    print(f"sample {SAMPLE} at {process}: {found}")

    assert list(found) == ["sense_offset_mv", "sense_offset_odd_mv"]
    for value in found.values():
        assert abs(value) < senseamp.END_MV
        assert (value / senseamp.RESOLUTION_MV) % 1 == 0


def test_offset_holds_at_half_the_largest_step(runs):
    found = runs("sample_ss", process="ss", seed=SAMPLE)
    half = runs("sample_ss_half_step", process="ss", seed=SAMPLE,
                options=["--step-ns", str(senseamp.TIMINGS["ss"].step_ns / 2)])
    print(f"sample {SAMPLE} at ss: {found} at the corner's step, {half} at half of it")

    for name in found:
        assert half[name] == pytest.approx(found[name], abs=senseamp.RESOLUTION_MV)


@pytest.mark.parametrize("seed", [None, SAMPLE], ids=["nominal", "sample"])
def test_planted_input_offset_comes_back(runs, tmp_path, seed):
    name = "nominal_tt" if seed is None else "sample_tt"
    clean = runs(name, seed=seed)
    shifted = runs(f"planted_{name}", netlist=changed_netlist(tmp_path, with_planted_offset), seed=seed)
    moved = shifted["sense_offset_mv"] - clean["sense_offset_mv"]
    print(f"{name}: {clean} clean, {shifted} with {PLANTED_MV} mV planted on gate A, moved {moved:+.2f} mV")

    assert moved == pytest.approx(PLANTED_MV, abs=PLANTED_AGREEMENT_MV)
    assert shifted["sense_offset_odd_mv"] == clean["sense_offset_odd_mv"]


@pytest.mark.parametrize("planted_first", [False, True], ids=["sample", "planted_nominal"])
def test_mirrored_column_flips_the_sign(runs, tmp_path, planted_first):
    if planted_first:
        clean = runs("planted_nominal_tt", netlist=changed_netlist(tmp_path / "planted", with_planted_offset))
        mirror = runs("mirrored_planted_nominal_tt",
                      netlist=changed_netlist(tmp_path, lambda body: mirrored(with_planted_offset(body))))
    else:
        clean = runs("sample_tt", seed=SAMPLE)
        mirror = runs("mirrored_sample_tt", netlist=changed_netlist(tmp_path, mirrored), seed=SAMPLE)
    print(f"column 0: {clean['sense_offset_mv']:+.2f} mV, mirrored {mirror['sense_offset_mv']:+.2f} mV; "
          f"column 1: {clean['sense_offset_odd_mv']:+.2f} mV, mirrored {mirror['sense_offset_odd_mv']:+.2f} mV")

    assert mirror["sense_offset_mv"] == pytest.approx(-clean["sense_offset_mv"], abs=senseamp.RESOLUTION_MV)
    assert mirror["sense_offset_odd_mv"] == clean["sense_offset_odd_mv"]
    if planted_first:
        assert mirror["sense_offset_mv"] == pytest.approx(-PLANTED_MV, abs=PLANTED_AGREEMENT_MV)


# refused runs

def test_bench_fails_without_netlist(tmp_path):
    done = run_senseamp(tmp_path, tmp_path / "missing.spice")

    assert_refused(done, "missing.spice is missing")


def test_bench_fails_at_an_unknown_corner(tmp_path):
    require(SCHEMATIC)
    done = run_bench(tmp_path, SCHEMATIC, "sf", -40, cell=None, script="benches/senseamp.py")

    assert_refused(done, "no window and step for corner 'sf'")


def test_bench_fails_when_the_output_latch_does_not_follow(tmp_path):
    done = run_senseamp(tmp_path, changed_netlist(tmp_path, lambda body: body + "\nRstuck Q0 VSS 1"))

    assert_refused(done, "column 0 at +100.000 mV: decided 1 but Q")


def test_bench_fails_when_the_pair_is_swapped(tmp_path):
    def swapped(body):
        return body.replace("XPAIR1 da1 db1 BL1 BLB1 s1", "XPAIR1 da1 db1 BLB1 BL1 s1")

    done = run_senseamp(tmp_path, changed_netlist(tmp_path, swapped))

    assert_refused(done, "column 1 resolves 0 at +100 mV and 1 at -100 mV, the inputs are swapped")


def test_bench_refuses_a_step_that_is_not_positive(tmp_path):
    require(SCHEMATIC)
    done = run_senseamp(tmp_path, SCHEMATIC, options=["--step-ns", "0"])

    assert_refused(done, "largest step 0.0 ns is not positive")
