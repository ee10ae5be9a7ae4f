"""Column bench cross-checks"""

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

from benchtools import ROOT, VDD, figures, require, run_bench, tool
from sustainbitcells import netcap
from sustainbitcells.analysis.leakage import gmin_gap, gmin_settled

CASES = Path(__file__).parent / "cases" / "column"
COLUMN = ROOT / "build" / "extracted" / "array_column.spice"
BITCELL = ROOT / "build" / "extracted" / "bitcell.spice"
FIGURES = ["iread_col_log", "ileak_col_log", "bl_wiring_ff"]
TEMPERATURES = {"tt": 27, "ss": -40, "ff": 125}

# The cell bench takes the weaker read and the leakier bitline of its two
# sides, which are alike at a nominal corner. Two rows of the column share
# each bitline contact, so every cell brings half the drain junction of the
# lone cell, and that junction carries 8 % of its bitline leakage at ff
# 125 C. The column then leaks 4 % less than 17 cells there, and 10 % still
# catches the loss of both dummies (15 of 17).
READ_AGREEMENT = 0.01
LEAK_AGREEMENT = 0.10

spec = importlib.util.spec_from_file_location("column_bench", ROOT / "benches" / "column.py")
column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column)


def run_column(folder, netlist, process="tt", seed=None, options=()):
    """Run the column bench as signoff would, with a header of the kit's own section."""
    return run_bench(folder, netlist, process, TEMPERATURES[process], seed, cell=None, options=options,
                     script="benches/column.py")


def assert_refused(done, message):
    assert done.returncode != 0
    assert "FAILED" in done.stderr
    assert message in done.stderr
    assert " = " not in done.stdout


def changed_column(folder, change):
    """Write a copy of the extracted column with a change to its text and return its path."""
    require(COLUMN)
    text = COLUMN.read_text()
    changed = change(text)
    if changed == text:
        pytest.fail("the change left the extracted column as it was")
    path = Path(folder) / "changed_column.spice"
    path.write_text(changed)
    return path


def before_ends(line):
    return lambda text: text.replace(".ends array_column", f"{line}\n.ends array_column")


# stored states

@pytest.mark.parametrize("q, qb, value", [
    (0.0, VDD, 0), (VDD, 0.0, 1),
    (0.299, 0.301, None), (0.301, 0.299, None),
    (0.0, 0.299, None), (0.0, 0.301, 0),
    (0.301, VDD, None), (0.299, VDD, 0),
    (VDD, 0.301, None), (VDD, 0.299, 1),
    (0.29, 0.589, None), (0.29, 0.591, 0), (0.589, 0.29, None), (0.591, 0.29, 1),
])
def test_held_value_of_a_cell(q, qb, value):
    print(f"Q {q} V, QB {qb} V: {value}")

    assert column.held(q, qb, VDD) == value


@pytest.mark.parametrize("q, qb, vdd", [(math.nan, VDD, VDD), (0.0, math.inf, VDD), ("0", VDD, VDD),
                                        (True, VDD, VDD), (None, VDD, VDD), (0.0, VDD, 0.0), (0.0, VDD, -VDD)])
def test_held_refuses_garbled_voltages(q, qb, vdd):
    with pytest.raises(column.ColumnError):
        column.held(q, qb, vdd)


def test_misheld_names_every_wrong_row_in_row_order():
    states = {0: (0.0, VDD), 1: (VDD, 0.0), 2: (0.3, 0.3), 3: (0.0, VDD)}
    wrong = column.misheld(states, {0: 0, 1: 0, 2: 0, 3: 1}, VDD)
    print("\n".join(wrong))

    assert [line.split()[1] for line in wrong] == ["1", "2", "3"]
    assert "row 1 holds 1" in wrong[0]
    assert "row 2 holds no value" in wrong[1]
    assert wrong[2].endswith("expected 1")
    assert column.misheld(states, {0: 0, 1: 1, 2: 0, 3: 0}, VDD) == ["row 2 holds no value (Q 0.3000 V, "
                                                                      "QB 0.3000 V), expected 0"]


def test_misheld_refuses_rows_that_differ():
    with pytest.raises(column.ColumnError):
        column.misheld({0: (0.0, VDD)}, {0: 0, 1: 0}, VDD)


# currents

def test_read_current_is_the_difference_of_the_points():
    read, leakage = column.column_currents(4.0e-7, 3.0e-12)

    assert read == pytest.approx(4.0e-7 - 3.0e-12, rel=1e-12)
    assert leakage == 3.0e-12


@pytest.mark.parametrize("with_read, without_read", [
    (3.0e-12, 3.0e-12), (2.9e-12, 3.0e-12), (4.0e-7, 0.0), (4.0e-7, -1e-15), (-4.0e-7, 3.0e-12),
    (math.nan, 3.0e-12), (4.0e-7, math.inf), ("4e-7", 3.0e-12), (None, 3.0e-12), (True, 3.0e-12),
])
def test_currents_refuse_what_is_no_positive_read_or_leakage(with_read, without_read):
    print(f"point A {with_read!r} A, point B {without_read!r} A")

    with pytest.raises(column.ColumnError):
        column.column_currents(with_read, without_read)


def test_read_just_above_the_leakage_is_kept():
    read, _ = column.column_currents(3.0e-12 * (1 + 1e-9), 3.0e-12)

    assert 0 < read < 1e-20


# storage ports

def test_storage_nets_follow_the_ports_on_a_continued_line():
    text = column.with_storage_ports((CASES / "continued_ports.spice").read_text(), nets=["q0_0", "qb0_0"])
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    print(header)

    assert header.split()[2:] == [*column.PORTS, "q0_0", "qb0_0"]
    devices = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert devices == ["X0", "X1", "X2", "X3", "X4", "X5", "C0"]


@pytest.mark.parametrize("case, message", [
    ("swapped_bitlines.spice", "ports are"),
    ("two_columns.spice", "2 subcircuits named array_column"),
    ("no_ends.spice", "has no .ends"),
    ("named_in_comment.spice", "has no net qb0_0"),
])
def test_storage_ports_refuse_a_column_they_cannot_use(case, message):
    with pytest.raises(column.ColumnError, match=message):
        column.with_storage_ports((CASES / case).read_text(), nets=["q0_0", "qb0_0"])


@pytest.mark.parametrize("text, message", [("* nothing\n", "0 subcircuits"), ("", "0 subcircuits"),
                                           ("+ BL0 BLB0\n", "continuation")])
def test_storage_ports_refuse_text_that_holds_no_column(text, message):
    with pytest.raises(column.ColumnError, match=message):
        column.with_storage_ports(text)


# nominal runs against the cell bench

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    require(COLUMN)
    require(BITCELL)
    found = {}

    def run(process):
        if process not in found:
            folder = tmp_path_factory.mktemp(f"nominal_{process}")
            (folder / "cell").mkdir()
            cell = figures(run_bench(folder / "cell", BITCELL, process, TEMPERATURES[process],
                                     options=["--skip-snm-check"]))
            found[process] = figures(run_column(folder / "column", COLUMN, process)), cell
        return found[process]

    return run


def bitline_devices(text):
    """Return the devices with a source or drain on BL0."""
    return [line for line in text.splitlines() if line[:1] in "xXmM" and "bl0" in
            [node.lower() for node in (line.split()[1], line.split()[3])]]


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_column_matches_the_cell_bench(nominal, process):
    found, cell = nominal(process)
    others = len(bitline_devices(COLUMN.read_text())) - 1
    leakage, one_cell = 10 ** found["ileak_col_log"], 10 ** cell["ileak_log"]
    read, cell_read = 10 ** found["iread_col_log"], 10 ** cell["iread_log"]
    print(f"{process}: column leakage {leakage:.4e} A, {others} times the cell's {others * one_cell:.4e} A "
          f"(ratio {leakage / (others * one_cell):.4f}); read current {read:.4e} A, the cell's {cell_read:.4e} A")

    assert list(found) == FIGURES
    assert others == 17
    assert leakage == pytest.approx(others * one_cell, rel=LEAK_AGREEMENT)
    assert read == pytest.approx(cell_read, rel=READ_AGREEMENT)


def test_bitline_wiring_matches_an_ac_simulation(nominal, tmp_path):
    found, _ = nominal("tt")
    tool("ngspice")

    # keep the capacitors alone and ground every net but BL0
    text = COLUMN.read_text()
    capacitors = []
    for line in netcap.lines(text):
        fields = line.split()
        if line[0] in "cC":
            nodes = ["bl0" if node.lower() == "bl0" else "0" for node in fields[1:3]]
            capacitors.append(" ".join([fields[0], *nodes, fields[3]]))
    frequency = 1e6
    (tmp_path / "wiring.sp").write_text("\n".join([
        "* BL0 wiring of array_column, capacitors alone",
        *capacitors,
        "vbl bl0 0 dc 0 ac 1",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let wiring_ff = -imag(i(vbl)) / (2 * pi * {frequency:g}) * 1e15",
        "print wiring_ff",
        "echo wiring measured",
        ".endc",
        ".end",
        ""]))
    print("running ngspice on wiring.sp")
    done = subprocess.run(["ngspice", "-b", "wiring.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    match = re.search(r"(?m)^wiring_ff\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not match or "wiring measured" not in done.stdout:
        pytest.fail(f"ngspice failed on wiring.sp (exit {done.returncode}):\n{done.stdout[-2000:]}")
    simulated = float(match[1])
    print(f"BL0 wiring: bench {found['bl_wiring_ff']:.4f} fF, AC simulation {simulated:.4f} fF "
          f"of {len(capacitors)} capacitors")

    assert found["bl_wiring_ff"] == pytest.approx(simulated, rel=1e-3)


def test_column_leakage_settled_at_bench_gmin(nominal, tmp_path):
    found, _ = nominal("ss")
    lower = figures(run_column(tmp_path, COLUMN, "ss", options=["--gmin", "1e-21"]))
    at_gmin, at_lower_gmin = 10 ** found["ileak_col_log"], 10 ** lower["ileak_col_log"]
    print(f"column leakage at ss -40 C: {at_gmin:.4e} A at gmin 1e-18 S, {at_lower_gmin:.4e} A at 1e-21 S, "
          f"gap {gmin_gap(at_gmin, at_lower_gmin):.1%}")

    assert at_gmin > at_lower_gmin
    assert gmin_settled(at_gmin, at_lower_gmin)
    assert lower["iread_col_log"] == pytest.approx(found["iread_col_log"], abs=1e-4)


# refused runs

def test_bench_fails_without_netlist(tmp_path):
    done = run_column(tmp_path, tmp_path / "missing.spice")

    assert_refused(done, "missing.spice is missing")


def test_bench_fails_without_the_accessed_cell(tmp_path):
    netlist = changed_column(tmp_path, lambda text: re.sub(r"\bq0_0\b", "qx_0", text))
    done = run_column(tmp_path, netlist)

    assert_refused(done, "has no net q0_0")


def test_bench_fails_when_ngspice_fails(tmp_path):
    netlist = changed_column(tmp_path, lambda text: text.replace("sky130_fd_pr__pfet_01v8_lvt",
                                                                 "sky130_fd_pr__pfet_01v8_nosuch", 1))
    done = run_column(tmp_path, netlist)

    assert_refused(done, "unknown subckt")
    assert (tmp_path / "column.log").is_file()


def test_bench_refuses_a_gmin_that_is_not_positive(tmp_path):
    done = run_column(tmp_path, COLUMN, options=["--gmin", "0"])

    assert_refused(done, "gmin 0.0 S is not positive")


def without_pulldown(text):
    """Drop the device that pulls the accessed cell's Q down."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("X")
             and line.split()[2] == "qb0_0" and "q0_0" in (line.split()[1], line.split()[3])
             and "nfet" in line.split()[5]]
    if len(found) != 1:
        pytest.fail(f"{len(found)} pull-down devices of q0_0 in the extracted column")
    del lines[found[0]]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, point, message", [
    (without_pulldown, "A", "row 0 holds 1"),
    (before_ends("Rstuck q5_0 VDD 1"), "A", "row 5 holds 1"),
    (before_ends("Rstuck qb0_0 VDD 1"), "B", "row 0 holds no value"),
], ids=["read_flips_cell_0", "row_5_stuck_at_1", "cell_0_cannot_hold_1"])
def test_bench_fails_when_a_cell_does_not_hold(change, point, message, tmp_path):
    done = run_column(tmp_path, changed_column(tmp_path, change))

    assert_refused(done, f"at point {point} ")
    assert message in done.stderr
