"""Leakage against gmin tests"""

import math

import pytest

from sustainbitcells.analysis.leakage import (GMIN_TOLERANCE, LeakageError, gmin_gap,
                                              gmin_settled, read_printed)

LEAK = 8.5e-17


@pytest.mark.parametrize("factor", [1.0, 1.0499, 1 / 1.0499])
@pytest.mark.parametrize("swap", [False, True])
def test_currents_within_tolerance_are_settled(factor, swap):
    pair = (LEAK * factor, LEAK) if swap else (LEAK, LEAK * factor)
    gap = gmin_gap(*pair)
    print(f"{pair[0]:.4e} A and {pair[1]:.4e} A: gap {gap:.4%}")

    assert gap <= GMIN_TOLERANCE
    assert gmin_settled(*pair)


@pytest.mark.parametrize("factor", [1.0501, 1 / 1.0501, 8.0])
@pytest.mark.parametrize("swap", [False, True])
def test_currents_past_tolerance_are_not_settled(factor, swap):
    pair = (LEAK * factor, LEAK) if swap else (LEAK, LEAK * factor)
    gap = gmin_gap(*pair)
    print(f"{pair[0]:.4e} A and {pair[1]:.4e} A: gap {gap:.4%}")

    assert gap > GMIN_TOLERANCE
    assert not gmin_settled(*pair)


def test_gap_is_taken_over_the_smaller_current():
    print("1e-16 A against 1.05e-16 A and the reverse")

    assert gmin_gap(1e-16, 1.05e-16) == pytest.approx(0.05)
    assert gmin_gap(1.05e-16, 1e-16) == pytest.approx(0.05)


@pytest.mark.parametrize("bad", [0.0, -LEAK, math.nan, math.inf, None, "8.5e-17", True])
@pytest.mark.parametrize("position", [0, 1])
def test_unusable_current_is_refused(bad, position):
    pair = [LEAK, LEAK]
    pair[position] = bad
    print(f"currents {pair!r}")

    with pytest.raises(LeakageError):
        gmin_settled(*pair)


def test_missing_current_is_refused():
    print("one current only")

    with pytest.raises(TypeError):
        gmin_settled(LEAK)


LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(q) = 1.341497e-09
bitline_leak_at_gmin_1e15 = 6.845653e-16
bitline_leak_at_gmin_1e18 = 8.500145e-17
"""


def test_read_printed_finds_named_values():
    found = read_printed(LOG, ["bitline_leak_at_gmin_1e15", "BITLINE_LEAK_AT_GMIN_1E18"])
    print(found)

    assert found == {"bitline_leak_at_gmin_1e15": 6.845653e-16,
                     "bitline_leak_at_gmin_1e18": 8.500145e-17}


@pytest.mark.parametrize("text, problem", [
    (LOG.replace("bitline_leak_at_gmin_1e18", "other"), "not printed: bitline_leak_at_gmin_1e18"),
    ("", "not printed"),
    (LOG.replace("8.500145e-17", "8.5.0e-17"), "not a number"),
    (LOG + "bitline_leak_at_gmin_1e15 = 7e-16\n", "more than once"),
])
def test_read_printed_refuses_bad_output(text, problem):
    print(f"expecting {problem!r}")

    with pytest.raises(LeakageError, match=problem):
        read_printed(text, ["bitline_leak_at_gmin_1e15", "bitline_leak_at_gmin_1e18"])


def test_printed_nan_is_refused_by_the_comparison():
    found = read_printed(LOG.replace("8.500145e-17", "nan"),
                         ["bitline_leak_at_gmin_1e15", "bitline_leak_at_gmin_1e18"])
    print(found)

    with pytest.raises(LeakageError, match="positive finite"):
        gmin_settled(found["bitline_leak_at_gmin_1e15"], found["bitline_leak_at_gmin_1e18"])
