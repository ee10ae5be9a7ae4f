"""Bitcell figure tests"""

import math

import numpy as np
import pytest

from sustainbitcells.analysis.cellfigures import (DECIDED, LEAKING_CELLS, FigureError, leakier, log_current,
                                                  read_to_leak, snm_gap, static_power, weaker_read, worse_write,
                                                  write_outcome)

VDD = 0.6
GARBLED = [math.nan, math.inf, -math.inf, None, "1e-9", True]
GARBLED_IDS = ["NaN", "inf", "-inf", "None", "string", "bool"]


# picks from the two sides
@pytest.mark.parametrize("pick, first, second, expected", [
    (weaker_read, 2.1e-6, 1.7e-6, 1.7e-6),
    (weaker_read, 1.7e-6, 2.1e-6, 1.7e-6),
    (leakier, 3e-14, 8e-14, 8e-14),
    (leakier, 8e-14, 3e-14, 8e-14),
    (worse_write, 0.12, 0.09, 0.12),
    (worse_write, 0.09, 0.12, 0.12),
    (worse_write, -0.05, -0.08, -0.05),
    (worse_write, -0.08, -0.05, -0.05),
    (worse_write, -0.02, 0.03, 0.03),
])
def test_pick_keeps_the_worse_side(pick, first, second, expected):
    found = pick(first, second)
    print(f"{pick.__name__}({first}, {second}) = {found}")

    assert found == expected


@pytest.mark.parametrize("pick", [weaker_read, leakier])
@pytest.mark.parametrize("current, accepted", [(1e-30, True), (0.0, False), (-1e-30, False)])
@pytest.mark.parametrize("position", [0, 1])
def test_current_must_be_positive(pick, current, accepted, position):
    pair = [1e-9, 1e-9]
    pair[position] = current
    print(f"{pick.__name__}{tuple(pair)}")

    if accepted:
        expected = min(pair) if pick is weaker_read else max(pair)
        assert pick(*pair) == expected
    else:
        with pytest.raises(FigureError, match="not a positive current"):
            pick(*pair)


@pytest.mark.parametrize("bad", GARBLED, ids=GARBLED_IDS)
@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("pick", [weaker_read, leakier, worse_write])
def test_pick_refuses_garbled_value(pick, bad, position):
    pair = [1e-9, 1e-9]
    pair[position] = bad
    print(f"{pick.__name__}({pair[0]!r}, {pair[1]!r})")

    with pytest.raises(FigureError):
        pick(*pair)


def test_picks_take_numpy_scalars():
    print("numpy float64 and int64 currents")

    assert weaker_read(np.float64(2e-6), np.float64(1e-6)) == 1e-6
    assert worse_write(np.int64(0), np.float64(-0.1)) == 0.0


# currents and ratios
@pytest.mark.parametrize("current, expected", [(1e-7, -7.0), (1e-15, -15.0), (3.2e-12, math.log10(3.2e-12))])
def test_log_current(current, expected):
    print(f"log10({current}) = {log_current(current)}")

    assert log_current(current) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("bad", GARBLED + [0.0, -1e-9], ids=GARBLED_IDS + ["zero", "negative"])
def test_log_current_refuses_garbled_value(bad):
    print(f"log current of {bad!r}")

    with pytest.raises(FigureError):
        log_current(bad)


def test_read_to_leak_by_hand():
    ratio = read_to_leak(1e-7, 1e-12)
    print(f"1e-7 A read against 15 cells of 1e-12 A: {ratio:.4f}")

    assert LEAKING_CELLS == 15
    assert ratio == pytest.approx(1e-7 / 15e-12, rel=1e-12)
    assert ratio == pytest.approx(6666.6667, abs=1e-4)


@pytest.mark.parametrize("bad", GARBLED + [0.0, -1e-12], ids=GARBLED_IDS + ["zero", "negative"])
@pytest.mark.parametrize("position", [0, 1])
def test_read_to_leak_refuses_garbled_current(bad, position):
    pair = [1e-7, 1e-12]
    pair[position] = bad
    print(f"read_to_leak({pair[0]!r}, {pair[1]!r})")

    with pytest.raises(FigureError):
        read_to_leak(*pair)


@pytest.mark.parametrize("cells", [
    pytest.param(0, id="zero"),
    pytest.param(-15, id="negative"),
    pytest.param(math.nan, id="NaN"),
    pytest.param(None, id="None"),
    pytest.param("15", id="string"),
    pytest.param(True, id="bool"),
])
def test_read_to_leak_refuses_garbled_cell_count(cells):
    print(f"read_to_leak over {cells!r} cells")

    with pytest.raises(FigureError):
        read_to_leak(1e-7, 1e-12, cells)


# SNM gap
@pytest.mark.parametrize("hold_ncurve, read_ncurve, expected", [
    ((0.245, 0.21), (0.105, 0.1), 0.035),
    ((0.2, 0.23), (0.11, 0.125), 0.03),
    ((0.215, 0.19), (0.14, 0.12), 0.04),
    ((0.205, 0.2), (0.1, 0.15), 0.03),
])
@pytest.mark.parametrize("swap", [False, True])
def test_snm_gap_keeps_largest_lobe_gap(hold_ncurve, read_ncurve, expected, swap):
    butterfly = {"hold": (0.21, 0.2), "read": (0.1, 0.12)}
    ncurve = {"hold": hold_ncurve, "read": read_ncurve}
    pair = (ncurve, butterfly) if swap else (butterfly, ncurve)
    gap = snm_gap(*pair)
    print(f"butterfly {butterfly}, N-curve {ncurve}, swapped {swap}: gap {gap * 1e3:.3f} mV")

    assert gap == pytest.approx(expected, abs=1e-12)


def test_snm_gap_catches_lobe_given_to_wrong_state():
    # Both methods give an SNM of 0.05 V, but on opposite states.
    gap = snm_gap({"read": (0.05, 0.25)}, {"read": (0.25, 0.05)})
    print(f"lobes swapped between states: gap {gap * 1e3:.3f} mV")

    assert gap == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("butterfly, ncurve", [
    ({"hold": (0.2, 0.2)}, {"read": (0.2, 0.2)}),
    ({"hold": (0.2, 0.2), "read": (0.1, 0.1)}, {"hold": (0.2, 0.2)}),
    ({}, {}),
])
def test_snm_gap_refuses_different_conditions(butterfly, ncurve):
    print(f"conditions {sorted(butterfly)} against {sorted(ncurve)}")

    with pytest.raises(FigureError):
        snm_gap(butterfly, ncurve)


@pytest.mark.parametrize("bad", GARBLED, ids=GARBLED_IDS)
@pytest.mark.parametrize("side", ["butterfly", "ncurve"])
def test_snm_gap_refuses_garbled_lobe(bad, side):
    good = {"hold": (0.2, 0.2), "read": (0.1, 0.1)}
    garbled = {"hold": (0.2, 0.2), "read": (0.1, bad)}
    pair = (garbled, good) if side == "butterfly" else (good, garbled)
    print(f"{side} read lobes (0.1, {bad!r})")

    with pytest.raises(FigureError):
        snm_gap(*pair)


@pytest.mark.parametrize("butterfly, ncurve", [
    pytest.param({"hold": (0.2, 0.2, 0.2)}, {"hold": (0.2, 0.2)}, id="three lobes"),
    pytest.param({"hold": (0.2,)}, {"hold": (0.25,)}, id="one lobe"),
    pytest.param({"hold": (), "read": (0.1, 0.1)}, {"hold": (), "read": (0.1, 0.1)}, id="empty lobes"),
    pytest.param({"hold": ()}, {"hold": ()}, id="only empty lobes"),
    pytest.param({"hold": None}, {"hold": None}, id="None lobes"),
    pytest.param(None, None, id="None"),
])
def test_snm_gap_refuses_lobes_that_are_not_pairs(butterfly, ncurve):
    print(f"butterfly {butterfly!r}, N-curve {ncurve!r}")

    with pytest.raises(FigureError):
        snm_gap(butterfly, ncurve)


# static power
@pytest.mark.parametrize("states", [
    [[1e-9, 2e-10], [8e-10, 1e-10]],
    [[8e-10, 1e-10], [1e-9, 2e-10]],
])
def test_static_power_by_hand(states):
    # 0.6 V x 1.2 nA = 0.72 nW and 0.6 V x 0.9 nA = 0.54 nW, mean 0.63 nW.
    power = static_power(VDD, states)
    print(f"states {states}: {power * 1e9:.4f} nW")

    assert power == pytest.approx(0.63e-9, rel=1e-12)


def test_static_power_of_single_state():
    power = static_power(0.6, [[5e-10]])
    print(f"one state of 0.5 nA: {power * 1e9:.4f} nW")

    assert power == pytest.approx(0.3e-9, rel=1e-12)


@pytest.mark.parametrize("vdd", GARBLED + [0.0, -VDD], ids=GARBLED_IDS + ["zero", "negative"])
def test_static_power_refuses_garbled_vdd(vdd):
    print(f"VDD {vdd!r}")

    with pytest.raises(FigureError):
        static_power(vdd, [[1e-9]])


@pytest.mark.parametrize("states", [
    pytest.param([], id="no state"),
    pytest.param(None, id="None"),
    pytest.param([[]], id="empty state"),
    pytest.param([[1e-9], []], id="second state empty"),
    pytest.param([[1e-9], None], id="second state None"),
    pytest.param([[1e-9, math.nan]], id="NaN current"),
    pytest.param([[1e-9, math.inf]], id="infinite current"),
    pytest.param([[1e-9, None]], id="None current"),
    pytest.param([["1e-9"]], id="string current"),
    pytest.param([[True]], id="bool current"),
    pytest.param([[0.0], [0.0]], id="zero power"),
    pytest.param([[-1e-9], [-2e-9]], id="negative power"),
    pytest.param([1e-9, 2e-9], id="flat list"),
    pytest.param([[1e-9], [0.0]], id="one state zero"),
    pytest.param([[1e-9], [-0.5e-9]], id="one state negative"),
])
def test_static_power_refuses_garbled_states(states):
    print(f"states {states!r}")

    with pytest.raises(FigureError):
        static_power(VDD, states)


# write outcome
MARGIN = 1e-4


def nodes(apart):
    """Q and QB placed symmetrically about VDD/2 with Q - QB = apart."""
    return VDD / 2 + apart / 2, VDD / 2 - apart / 2


@pytest.mark.parametrize("written_q", [0, 1])
@pytest.mark.parametrize("toward, outcome", [
    (DECIDED * VDD + MARGIN, "written"),
    (DECIDED * VDD - MARGIN, "undecided"),
    (0.0, "undecided"),
    (-(DECIDED * VDD - MARGIN), "undecided"),
    (-(DECIDED * VDD + MARGIN), "kept"),
    (VDD, "written"),
    (-VDD, "kept"),
])
def test_write_outcome_around_decided_separation(written_q, toward, outcome):
    # A positive separation points toward the written value.
    q, qb = nodes(toward if written_q else -toward)
    found = write_outcome(q, qb, VDD, written_q)
    print(f"write Q = {written_q}: Q {q:.5f} V, QB {qb:.5f} V, {found}")

    assert DECIDED == 0.5
    assert found == outcome


@pytest.mark.parametrize("bad", GARBLED, ids=GARBLED_IDS)
@pytest.mark.parametrize("position", [0, 1, 2])
def test_write_outcome_refuses_garbled_voltage(bad, position):
    values = [VDD, 0.0, VDD]
    values[position] = bad
    print(f"Q {values[0]!r}, QB {values[1]!r}, VDD {values[2]!r}")

    with pytest.raises(FigureError):
        write_outcome(*values, 1)


@pytest.mark.parametrize("vdd", [0.0, -VDD])
def test_write_outcome_refuses_vdd_not_positive(vdd):
    print(f"VDD {vdd}")

    with pytest.raises(FigureError, match="not positive"):
        write_outcome(0.0, 0.0, vdd, 1)


@pytest.mark.parametrize("written_q", [
    2, -1, 0.5, math.nan, None, "1",
    pytest.param(True, id="bool"),
])
def test_write_outcome_refuses_garbled_written_value(written_q):
    print(f"written value {written_q!r}")

    with pytest.raises(FigureError, match="written value"):
        write_outcome(VDD, 0.0, VDD, written_q)
