"""Bitcell bench cross-checks"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sustainbitcells.analysis.leakage import gmin_gap, gmin_settled, read_printed

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cell"
SCHEMATIC = ROOT / "build" / "netlist" / "bitcell.spice"
LAYOUT = ROOT / "build" / "gds" / "bitcell.gds"
CONFIG = "signoff/sram16x16.toml"
VDD = 0.6
AGREEMENT = 3e-3
CORNER_STEP = 0.5e-3
READ_POINTS = 1201


def require(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; build it before this test")


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH")
    return found


def kit_library():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    require(library)
    return library


def spice_environment(folder):
    """Return an environment whose ngspice start-up file puts the kit and the schematics on the search path."""
    tool("ngspice")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath {kit_library().parent} {SCHEMATIC.parent} )\n"
    )
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def run_deck(deck, folder, marker):
    """Run a deck of tests/cases in folder and return its log."""
    require(deck)
    require(SCHEMATIC)
    environment = spice_environment(folder)
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{deck.stem}.log").write_text(done.stdout)

    # refuse a failed or unfinished run
    bad = [line for line in done.stdout.splitlines()
           if re.search(r"error|abort|too small|singular|fatal", line, re.I)]
    if done.returncode != 0 or bad or marker not in done.stdout:
        pytest.fail(f"ngspice failed on {deck.name} (exit {done.returncode}): "
                    f"{bad[:3] or 'no ' + repr(marker)}\n{done.stdout[-2000:]}")
    return done.stdout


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
    text = run_deck(CASES / "bitline_leakage_ss.sp", tmp_path, "leakage measured")
    found = read_printed(text, ["bitline_leak_at_gmin_1e15", "bitline_leak_at_gmin_1e18"])
    at_gmin, at_lower_gmin = found["bitline_leak_at_gmin_1e15"], found["bitline_leak_at_gmin_1e18"]
    gap = gmin_gap(at_gmin, at_lower_gmin)
    print(f"bitline leakage at ss -40 C: {at_gmin:.4e} A at gmin 1e-15 S, "
          f"{at_lower_gmin:.4e} A at gmin 1e-18 S, gap {gap:.1%}")

    assert gmin_settled(at_gmin, at_lower_gmin)


def test_bitline_leakage_settled_at_bench_gmin(tmp_path):
    text = run_deck(CASES / "bitline_leakage_ss.sp", tmp_path, "leakage measured")
    found = read_printed(text, ["bitline_leak_at_gmin_1e18", "bitline_leak_at_gmin_1e21"])
    at_gmin, at_lower_gmin = found["bitline_leak_at_gmin_1e18"], found["bitline_leak_at_gmin_1e21"]
    print(f"bitline leakage at ss -40 C: {at_gmin:.4e} A at gmin 1e-18 S, "
          f"{at_lower_gmin:.4e} A at gmin 1e-21 S, gap {gmin_gap(at_gmin, at_lower_gmin):.1%}")

    assert gmin_settled(at_gmin, at_lower_gmin)


def run_bench(folder, netlist):
    """Run the bench script as signoff would at tt, nominal, with the kit's own tt section as the header."""
    header = folder / "header.spice"
    header.write_text(f'.lib "{kit_library()}" tt\n.temp 27\n.param vdd={VDD}\n')
    environment = spice_environment(folder)
    environment.update(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="", SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    print(f"running benches/cell.py on {Path(netlist).name}")
    done = subprocess.run(["python3", "benches/cell.py"], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    print(done.stderr.strip())
    return done


def test_bench_prints_both_margins(tmp_path):
    require(SCHEMATIC)
    done = run_bench(tmp_path, SCHEMATIC)
    print(done.stdout.strip())

    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["hold_snm_mv", "read_snm_mv"]
    hold, read = (float(line.split(" = ")[1]) for line in lines)
    assert 0 < read < hold < VDD * 1e3 / 2
    for name in ("hold_forward", "hold_reverse", "read_forward", "read_reverse"):
        assert (tmp_path / f"{name}.txt").is_file()


def test_bench_fails_without_netlist(tmp_path):
    done = run_bench(tmp_path, tmp_path / "missing.spice")

    assert done.returncode != 0
    assert "missing.spice is missing" in done.stderr
    assert "snm_mv" not in done.stdout


def test_bench_fails_when_ngspice_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell BL BLB WL VDD VSS VPB VNB Q QB\n"
                       "X0 Q QB VSS VNB no_such_device w=0.42 l=0.25\n"
                       ".ends\n")
    done = run_bench(tmp_path, netlist)

    assert done.returncode != 0
    assert "FAILED" in done.stderr
    assert "snm_mv" not in done.stdout


def test_bench_fails_when_the_analysis_refuses_a_curve(tmp_path):
    # A resistive cell gives rising curves, which are no inverter's.
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell BL BLB WL VDD VSS VPB VNB Q QB\n"
                       "R0 Q QB 1e4\n"
                       "R1 QB VSS 1e4\n"
                       "R2 Q VSS 1e4\n"
                       ".ends\n")
    done = run_bench(tmp_path, netlist)

    assert done.returncode != 0
    assert "not an inverter curve" in done.stderr
    assert "snm_mv" not in done.stdout
