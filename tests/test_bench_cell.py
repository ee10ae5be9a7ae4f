"""Bitcell bench cross-checks"""

import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from benchtools import (CASES, ROOT, SCHEMATIC, VDD, device_line, figures, printed, require, run_bench, run_deck,
                        tool, write_header)
from sustainbitcells.analysis import cellfigures
from sustainbitcells.analysis.curves import read_sweep
from sustainbitcells.analysis.leakage import gmin_gap, gmin_settled, read_printed

LAYOUT = ROOT / "build" / "gds" / "bitcell.gds"
CONFIG = "signoff/sram16x16.toml"
AGREEMENT = 3e-3
CORNER_STEP = 0.5e-3
READ_POINTS = 1201
FIGURES = ["hold_snm_mv", "read_snm_mv", "snm_gap_mv", "write_boost_dc_mv", "write_boost_mv", "iread_log",
           "ileak_log", "read_to_leak", "pstat_pw", "svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"]


def largest_squares(sweep, qb_of_q, q_of_qb, step=CORNER_STEP):
    """Return the (low, high) lobe squares by trying every corner of a grid, None where no square fits."""

    def qb_read(q):
        return np.interp(q, sweep, qb_of_q)

    def q_read(qb):
        return np.interp(qb, sweep, q_of_qb)

    grid = np.arange(0.0, sweep[-1] + step / 2, step)
    q, qb = (corner.ravel() for corner in np.meshgrid(grid, grid))

    # Grow a square from each corner by bisection on its side. A low lobe
    # square grows up and right from its lower-left corner, a high lobe
    # square down and left from its upper-right one. Both curves fall, so
    # testing the two far corners against the curves covers the whole square.
    def grow(fits, inside):
        small = np.zeros(q.size)
        large = np.full(q.size, sweep[-1])
        for _ in range(40):
            side = (small + large) / 2
            fits_now = fits(side)
            small = np.where(fits_now, side, small)
            large = np.where(fits_now, large, side)
        return float(small[inside].max()) if inside.any() else None

    # Keep each lobe's corners on its own side of Q = QB, which leaves out the
    # slivers between the curves beyond the stable points.
    low = grow(lambda side: qb + side <= qb_read(q + side),
               (q < qb) & (q >= q_read(qb)) & (qb <= qb_read(q)))
    high = grow(lambda side: qb - side >= qb_read(q - side),
                (q > qb) & (q <= q_read(qb)) & (qb >= qb_read(q)))
    return low, high


def step_curve(threshold, points=6001):
    sweep = np.linspace(0.0, VDD, points)
    return sweep, np.clip(VDD / 2 - 1000.0 * (sweep - threshold), 0.0, VDD)


@pytest.mark.parametrize("forward, reverse, low, high", [
    (0.25, 0.30, 0.25, 0.30),
    (0.35, 0.30, 0.30, 0.25),
])
def test_largest_squares_of_steep_curves(forward, reverse, low, high):
    # Near-step curves make each lobe a rectangle, whose square is its
    # narrower side, less the ramp's width and the grid step.
    sweep, qb_of_q = step_curve(forward)
    _, q_of_qb = step_curve(reverse)
    found = largest_squares(sweep, qb_of_q, q_of_qb)
    print(f"thresholds {forward} V and {reverse} V: squares {found[0]:.5f} V and {found[1]:.5f} V")

    assert found[0] == pytest.approx(low, abs=1.5e-3)
    assert found[1] == pytest.approx(high, abs=1.5e-3)


def test_largest_squares_of_monostable_curves_miss_a_lobe():
    sweep = np.linspace(0.0, VDD, 601)
    found = largest_squares(sweep, 0.45 - sweep / 2, 0.54 - sweep / 2)
    print(f"monostable lines: squares {found}")

    assert found[0] is None


def bench_read_snm():
    tool("signoff")
    require(LAYOUT)
    print(f"running signoff sim {CONFIG} cell --corner tt --samples 0")
    done = subprocess.run(["signoff", "sim", CONFIG, "cell", "--corner", "tt", "--samples", "0"],
                          cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout.splitlines()[0] if done.stdout else "signoff printed nothing")
    match = re.search(r"(?m)^cell tt: .*\bread_snm_mv=(-?[0-9.]+(?:e[-+]?\d+)?)", done.stdout)
    if done.returncode != 0 or not match:
        pytest.fail(f"signoff sim gave no nominal read SNM (exit {done.returncode}):\n{done.stdout[-2000:]}")
    return float(match[1]) * 1e-3


def test_schematic_read_snm_matches_bench(tmp_path):
    bench = bench_read_snm()

    # simulate the schematic with ideal sources on Q and QB
    write_header(tmp_path, "tt", 27)
    run_deck(CASES / "read_snm_schematic.sp", tmp_path, "read curves written")
    curves = tmp_path / "read_curves.txt"
    require(curves)
    data = np.loadtxt(curves)
    if data.shape != (READ_POINTS, 3) or not np.isfinite(data).all():
        pytest.fail(f"{curves}: expected {READ_POINTS} finite rows of 3 columns, found shape {data.shape}")

    # search every square
    print("searching squares on a 0.5 mV grid")
    low, high = largest_squares(*data.T)
    if low is None or high is None:
        pytest.fail(f"schematic butterfly has a missing lobe: low {low}, high {high}")
    schematic = min(low, high)
    print(f"schematic read SNM {schematic * 1e3:.3f} mV (lobes {low * 1e3:.3f} and {high * 1e3:.3f} mV), "
          f"bench on the extracted netlist {bench * 1e3:.3f} mV")

    assert schematic == pytest.approx(bench, abs=AGREEMENT)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="gmin 1e-15 S across the pass gate's drain junction at 0.6 V adds about 0.6 fA, "
                          "seven times the cell's own bitline leakage at ss -40 C")
def test_bitline_leakage_does_not_depend_on_gmin(tmp_path):
    write_header(tmp_path, "ss", -40)
    text = run_deck(CASES / "bitline_leakage_ss.sp", tmp_path, "leakage measured")
    found = read_printed(text, ["bitline_leak_at_gmin_1e15", "bitline_leak_at_gmin_1e18"])
    at_gmin, at_lower_gmin = found["bitline_leak_at_gmin_1e15"], found["bitline_leak_at_gmin_1e18"]
    gap = gmin_gap(at_gmin, at_lower_gmin)
    print(f"bitline leakage at ss -40 C: {at_gmin:.4e} A at gmin 1e-15 S, "
          f"{at_lower_gmin:.4e} A at gmin 1e-18 S, gap {gap:.1%}")

    assert gmin_settled(at_gmin, at_lower_gmin)


def test_bitline_leakage_settled_at_bench_gmin(tmp_path):
    write_header(tmp_path, "ss", -40)
    text = run_deck(CASES / "bitline_leakage_ss.sp", tmp_path, "leakage measured")
    found = read_printed(text, ["bitline_leak_at_gmin_1e18", "bitline_leak_at_gmin_1e21"])
    at_gmin, at_lower_gmin = found["bitline_leak_at_gmin_1e18"], found["bitline_leak_at_gmin_1e21"]
    print(f"bitline leakage at ss -40 C: {at_gmin:.4e} A at gmin 1e-18 S, "
          f"{at_lower_gmin:.4e} A at gmin 1e-21 S, gap {gmin_gap(at_gmin, at_lower_gmin):.1%}")

    assert gmin_settled(at_gmin, at_lower_gmin)


@pytest.fixture(scope="module")
def nominal_tt(tmp_path_factory):
    require(SCHEMATIC)
    folder = tmp_path_factory.mktemp("bench_tt")
    return figures(run_bench(folder, SCHEMATIC, "tt", 27)), folder


@pytest.fixture(scope="module")
def nominal_ss(tmp_path_factory):
    require(SCHEMATIC)
    folder = tmp_path_factory.mktemp("bench_ss")
    return figures(run_bench(folder, SCHEMATIC, "ss", -40)), folder


def test_bench_prints_every_figure(nominal_tt):
    found, folder = nominal_tt
    print(", ".join(f"{name} {value:.4g}" for name, value in found.items()))

    assert list(found) == FIGURES
    assert 0 < found["read_snm_mv"] < found["hold_snm_mv"] < VDD * 1e3 / 2
    assert 0 <= found["snm_gap_mv"] <= 3
    assert found["write_boost_dc_mv"] <= found["write_boost_mv"]
    assert found["ileak_log"] < found["iread_log"] < 0
    for name in ("hold_forward", "hold_reverse", "read_forward", "read_reverse", "read_ncurve_q", "read_ncurve_qb"):
        assert (folder / f"{name}.txt").is_file()


def test_read_current_matches_series_deck(nominal_tt, tmp_path):
    found, _ = nominal_tt

    # take the access and pull-down devices of the schematic alone
    text = SCHEMATIC.read_text()
    (tmp_path / "read_path_devices.spice").write_text(
        f".subckt access d g s b\nXPG d g s b {device_line(text, 'XPG1')}\n.ends\n"
        f".subckt pulldown d g s b\nXPD d g s b {device_line(text, 'XPD1')}\n.ends\n")
    write_header(tmp_path, "tt", 27)
    log = run_deck(CASES / "read_path.sp", tmp_path, "read path measured")
    series = printed(log, ["read_path_current"])["read_path_current"]
    bench = 10 ** found["iread_log"]
    print(f"read current at tt: bench {bench:.4e} A, access and pull-down in series {series:.4e} A")

    assert bench == pytest.approx(series, rel=0.02)


def test_fifteen_leakages_match_column_deck(nominal_ss, tmp_path):
    found, _ = nominal_ss
    write_header(tmp_path, "ss", -40)
    log = run_deck(CASES / "column_leakage.sp", tmp_path, "column measured")
    column = printed(log, ["column_read", "column_leak"])
    fifteen = 15 * 10 ** found["ileak_log"]
    print(f"at ss -40 C: 15 times the bench leakage {fifteen:.4e} A, column deck {column['column_leak']:.4e} A; "
          f"read to leak {found['read_to_leak']:.4g} from the bench, "
          f"{column['column_read'] / column['column_leak']:.4g} from the column")

    assert fifteen == pytest.approx(column["column_leak"], rel=0.05)
    assert found["read_to_leak"] == pytest.approx(column["column_read"] / column["column_leak"], rel=0.05)


def test_static_power_matches_supply_currents(nominal_tt, tmp_path):
    found, _ = nominal_tt
    write_header(tmp_path, "tt", 27)
    log = run_deck(CASES / "standby_power.sp", tmp_path, "standby currents measured")
    names = ["supply_low", "bl_low", "blb_low", "supply_high", "bl_high", "blb_high"]
    currents = printed(log, names)

    # add up VDD times every source's current, then take the mean of the two states
    low = VDD * (currents["supply_low"] + currents["bl_low"] + currents["blb_low"])
    high = VDD * (currents["supply_high"] + currents["bl_high"] + currents["blb_high"])
    by_hand = (low + high) / 2 * 1e12
    print(f"static power at tt: bench {found['pstat_pw']:.4f} pW, by hand {by_hand:.4f} pW "
          f"({low * 1e12:.4f} and {high * 1e12:.4f} pW)")

    assert found["pstat_pw"] == pytest.approx(by_hand, rel=0.01)


def write_pulse(folder, netlist, side, boost_mv):
    """Simulate one write pulse of the sample in folder and return Q and QB at the end."""
    ramp = f"pwl(0 {VDD} 9n {VDD} 9.5n 0 113n 0 114n {VDD})"
    held = f"{VDD}"
    bl, blb = (ramp, held) if side == "q" else (held, ramp)
    state = f"v(q)={VDD} v(qb)=0" if side == "q" else f"v(q)=0 v(qb)={VDD}"
    (folder / "write_cell.spice").write_text(netlist.read_text().replace(".subckt bitcell ",
                                                                         ".subckt cell_under_test "))
    (folder / "write_setup.spice").write_text(
        f".param boost={boost_mv * 1e-3:.6g}\nvbl bl 0 {bl}\nvblb blb 0 {blb}\n.ic {state}\n")
    log = run_deck(CASES / "write_pulse.sp", folder, "write pulse done")
    end = printed(log, ["q_end", "qb_end"])
    return end["q_end"], end["qb_end"]


@pytest.mark.parametrize("process, temp, seed", [("tt", 27, 3), ("ss", -40, 5)])
def test_write_need_holds_in_plain_transients(process, temp, seed, tmp_path):
    require(SCHEMATIC)
    (tmp_path / "bench").mkdir()
    found = figures(run_bench(tmp_path / "bench", SCHEMATIC, process, temp, seed))
    need = round(found["write_boost_mv"])

    # same header, same netlist, so the same sample, in a plain deck with .ic
    outcomes = {}
    for boost in (need, need - 5):
        for side in ("q", "qb"):
            folder = tmp_path / f"{side}_{boost}"
            folder.mkdir()
            write_header(folder, process, temp, seed)
            q, qb = write_pulse(folder, SCHEMATIC, side, boost)
            outcomes[side, boost] = cellfigures.write_outcome(q, qb, VDD, written_q=0 if side == "q" else 1)
            print(f"{process} sample {seed}: write of {side} at {boost} mV gives Q {q:.4f} V, QB {qb:.4f} V, "
                  f"{outcomes[side, boost]}")

    assert outcomes["q", need] == outcomes["qb", need] == "written"
    assert "written" != outcomes["q", need - 5] or "written" != outcomes["qb", need - 5]


def sample_lobes():
    folder = CASES / "sample_tt_1"
    recorded = tomllib.loads((folder / "lobes.toml").read_text())
    curves = {condition: (read_sweep(folder / f"{condition}_forward.txt"),
                          read_sweep(folder / f"{condition}_reverse.txt")) for condition in ("hold", "read")}
    ncurve = {condition: tuple(lobes) for condition, lobes in recorded["ncurve"].items()}
    return curves, ncurve


def analysis_copy(folder, patch=None):
    """Return the butterfly function of a copy of the analysis, with a patch of tests/faults applied."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "sustainbitcells", copy / "sustainbitcells")
    if patch:
        tool("patch")
        done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                              capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(f"{patch} does not apply: {done.stdout}{done.stderr}")
    script = ("import sys, json; sys.path.insert(0, sys.argv[1]); "
              "from sustainbitcells.analysis.snm import snm_from_files; "
              "result = snm_from_files(sys.argv[2], sys.argv[3]); "
              "print(json.dumps([result.low_lobe, result.high_lobe]))")

    def butterfly(forward, reverse):
        done = subprocess.run(["python3", "-c", script, str(copy), str(forward), str(reverse)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(f"the analysis copy failed: {done.stderr}")
        return tuple(float(value) for value in done.stdout.split("[")[1].split("]")[0].split(","))

    return butterfly


@pytest.mark.parametrize("patch, caught", [(None, False), ("snm_lost_root2.patch", True),
                                           ("snm_swapped_lobes.patch", True)])
def test_snm_check_catches_planted_analysis_errors(patch, caught, tmp_path):
    _, ncurve = sample_lobes()
    butterfly = analysis_copy(tmp_path, patch)
    folder = CASES / "sample_tt_1"
    lobes = {condition: butterfly(folder / f"{condition}_forward.txt", folder / f"{condition}_reverse.txt")
             for condition in ("hold", "read")}
    gap = cellfigures.snm_gap(lobes, ncurve) * 1e3
    print(f"{patch or 'clean analysis'}: butterfly lobes {lobes}, N-curve lobes {ncurve}, gap {gap:.3f} mV")

    assert (gap > 3) == caught


def test_bench_fails_without_netlist(tmp_path):
    done = run_bench(tmp_path, tmp_path / "missing.spice")

    assert done.returncode != 0
    assert "missing.spice is missing" in done.stderr
    assert "snm_mv" not in done.stdout


SIX_DEVICES = """.subckt bitcell BL BLB WL VDD VSS VPB VNB Q QB
XPU1 Q QB VDD VPB sky130_fd_pr__pfet_01v8_lvt L={l_pu} W={w_pu}
XPD1 Q QB VSS VNB {pulldown} L=0.25 W=0.42
XPG1 BL WL Q VNB {access} L={l_pg} W=0.42
XPU2 QB Q VDD VPB sky130_fd_pr__pfet_01v8_lvt L={l_pu} W={w_pu}
XPD2 QB Q VSS VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.42
XPG2 BLB WL QB VNB {access} L={l_pg} W=0.42
.ends
"""


def test_bench_fails_when_ngspice_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SIX_DEVICES.format(l_pu=0.45, w_pu=0.42, l_pg=0.25, pulldown="sky130_fd_pr__nfet_01v8_nosuch",
                                          access="sky130_fd_pr__nfet_01v8_lvt"))
    done = run_bench(tmp_path, netlist)

    assert done.returncode != 0
    assert "FAILED" in done.stderr
    assert "snm_mv" not in done.stdout


def test_bench_fails_when_the_analysis_refuses_a_curve(tmp_path):
    # Followers in place of the inverter that drives Q give a rising curve.
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell BL BLB WL VDD VSS VPB VNB Q QB\n"
                       "XN1 VDD QB Q VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.42\n"
                       "XP1 VSS QB Q VPB sky130_fd_pr__pfet_01v8_lvt L=0.45 W=0.42\n"
                       "XPU2 QB Q VDD VPB sky130_fd_pr__pfet_01v8_lvt L=0.45 W=0.42\n"
                       "XPD2 QB Q VSS VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.42\n"
                       ".ends\n")
    done = run_bench(tmp_path, netlist)

    assert done.returncode != 0
    assert "not an inverter curve" in done.stderr
    assert "snm_mv" not in done.stdout


def test_bench_fails_when_no_boost_writes_the_cell(tmp_path):
    # A wide pull-up against a long standard-threshold access device holds its data at +300 mV.
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SIX_DEVICES.format(l_pu=0.35, w_pu=10, l_pg=4, pulldown="sky130_fd_pr__nfet_01v8_lvt",
                                          access="sky130_fd_pr__nfet_01v8"))
    done = run_bench(tmp_path, netlist, options=["--skip-snm-check"])

    assert done.returncode != 0
    assert "does not pass even at the top of the bracket, 300" in done.stderr
    assert "write_boost" not in done.stdout


def test_read_margins_match_plain_ncurve(nominal_tt, tmp_path):
    found, _ = nominal_tt
    write_header(tmp_path, "tt", 27)
    run_deck(CASES / "read_ncurve.sp", tmp_path, "read N-curve written")
    voltage, current = np.loadtxt(tmp_path / "read_ncurve.txt").T

    # find the three zeros by sign changes and take the margins between them by hand
    change = np.nonzero(np.sign(current[:-1]) != np.sign(current[1:]))[0]
    if change.size != 3:
        pytest.fail(f"plain read N-curve has {change.size} zeros")
    crossings = voltage[change] - current[change] * (voltage[change + 1] - voltage[change]) / (
        current[change + 1] - current[change])
    low, trip, high = crossings
    svnm, wtv = (trip - low) * 1e3, (high - trip) * 1e3
    sinm = current[(voltage > low) & (voltage < trip)].max() * 1e6
    wti = -current[(voltage > trip) & (voltage < high)].min() * 1e6
    print(f"plain N-curve of Q at tt: SVNM {svnm:.2f} mV, SINM {sinm:.4f} uA, WTV {wtv:.2f} mV, WTI {wti:.4f} uA; "
          f"bench: {found['svnm_mv']:.2f} mV, {found['sinm_ua']:.4f} uA, {found['wtv_mv']:.2f} mV, "
          f"{found['wti_ua']:.4f} uA")

    assert found["svnm_mv"] == pytest.approx(svnm, abs=1.0)
    assert found["wtv_mv"] == pytest.approx(wtv, abs=1.0)
    assert found["sinm_ua"] == pytest.approx(sinm, rel=0.02)
    assert found["wti_ua"] == pytest.approx(wti, rel=0.02)
