"""Butterfly SNM tests"""

from pathlib import Path

import numpy as np
import pytest

from sustainbitcells.analysis.curves import CurveError, read_sweep
from sustainbitcells.analysis.snm import butterfly_snm, snm_from_files

CASES = Path(__file__).parent / "cases" / "snm"
VDD = 0.6
SLOPE = 200.0
HALF_RAMP = VDD / 2 / SLOPE
EXACT = 1e-5


def ramp_vtc(threshold):
    return lambda x: np.clip(VDD / 2 - SLOPE * (np.asarray(x) - threshold), 0.0, VDD)


def ramp_sweep(threshold):
    # Put the ramp corners on sample points so that the sampled curve is the
    # exact piecewise-linear VTC and the hand values hold to rounding.
    corners = [threshold - HALF_RAMP, threshold + HALF_RAMP]
    sweep = np.union1d(np.linspace(0.0, VDD, 601), corners)
    return sweep[(sweep >= 0.0) & (sweep <= VDD)]


def ramp_cell(a, b):
    """Inverter 2 (QB = f2(Q)) switches at a, inverter 1 (Q = f1(QB)) at b."""
    q = ramp_sweep(a)
    qb = ramp_sweep(b)
    return (q, ramp_vtc(a)(q)), (qb, ramp_vtc(b)(qb))


def ramp_square(gap, other_gap):
    # With true steps a lobe is a rectangle of the two gaps and its square is
    # the narrower gap. With ramps of slope -k and half width h = VDD/(2k) the
    # square's lower-left corner sits at the foot of one ramp and its
    # upper-right corner on the other ramp. For the low lobe of a = 0.25 V and
    # b = 0.3 V this reads s + b + h = VDD/2 - k(s - a), so in general
    # s = (k narrow + wide - VDD/2 - h) / (k + 1).
    narrow, wide = sorted((gap, other_gap))
    return (SLOPE * narrow + wide - VDD / 2 - HALF_RAMP) / (SLOPE + 1)


def report(label, result):
    print(f"{label}: low lobe {result.low_lobe * 1e3:.4f} mV, "
          f"high lobe {result.high_lobe * 1e3:.4f} mV, SNM {result.snm * 1e3:.4f} mV")


def test_low_threshold_inverter_two_gives_narrow_low_lobe():
    # Low lobe gaps are a = 0.25 and VDD - b = 0.3, so 49.9985/201 V.
    # High lobe gaps are VDD - a = 0.35 and b = 0.3, so 60.0485/201 V.
    result = butterfly_snm(*ramp_cell(0.25, 0.3))
    report("a 0.25 V, b 0.3 V", result)

    assert ramp_square(0.25, 0.3) == pytest.approx(0.2487488, abs=1e-7)
    assert ramp_square(0.35, 0.3) == pytest.approx(0.2987488, abs=1e-7)
    assert result.low_lobe == pytest.approx(0.2487488, abs=EXACT)
    assert result.high_lobe == pytest.approx(0.2987488, abs=EXACT)
    assert result.snm == result.low_lobe


def test_swapped_thresholds_give_narrow_high_lobe():
    # Low lobe gaps are a = 0.35 and VDD - b = 0.3, high lobe gaps 0.25 and 0.3.
    result = butterfly_snm(*ramp_cell(0.35, 0.3))
    report("a 0.35 V, b 0.3 V", result)

    assert result.low_lobe == pytest.approx(0.2987488, abs=EXACT)
    assert result.high_lobe == pytest.approx(0.2487488, abs=EXACT)
    assert result.snm == result.high_lobe


def brute_force_square(outer, inner, points=20001):
    """Largest square below QB = outer(Q) and right of Q = inner(QB)."""
    # Slide every square left until its lower-left corner meets the inner
    # curve, which keeps it inside, then grow it by bisection until its
    # upper-right corner meets the outer curve.
    qb = np.linspace(0.0, VDD, points)
    q = inner(qb)
    inside = outer(q) >= qb
    small = np.zeros(points)
    large = np.full(points, VDD)
    for _ in range(50):
        side = (small + large) / 2
        fits = outer(q + side) >= qb + side
        small = np.where(fits, side, small)
        large = np.where(fits, large, side)
    return small[inside].max()


def test_symmetric_tanh_matches_brute_force_squares():
    def vtc(x):
        return VDD / 2 * (1 - np.tanh((np.asarray(x) - VDD / 2) / 0.05))

    sweep = np.linspace(0.0, VDD, 601)
    result = butterfly_snm((sweep, vtc(sweep)), (sweep, vtc(sweep)))
    expected = brute_force_square(vtc, vtc)
    report("tanh, gain -6", result)
    print(f"brute force square {expected * 1e3:.4f} mV")

    assert expected == pytest.approx(0.1966, abs=1e-3)
    assert result.low_lobe == pytest.approx(expected, abs=1e-3)
    assert result.high_lobe == pytest.approx(expected, abs=1e-3)


def test_monostable_lines_give_negative_snm():
    # Inverter 2 is QB = 0.45 - Q/2 and inverter 1 is moved to Q = 0.54 - QB/2,
    # so the lines cross once at (0.42, 0.24) in the high half. On the diagonal
    # Q = QB they pass 0.30 V and 0.36 V, and on the low half their separation
    # only grows away from the diagonal. The smallest gap there is 0.06 V as a
    # square side, so the low lobe is -0.06 V.
    sweep = np.linspace(0.0, VDD, 61)
    result = butterfly_snm((sweep, 0.45 - sweep / 2), (sweep, 0.54 - sweep / 2))
    report("monostable lines", result)

    assert result.low_lobe == pytest.approx(-0.06, abs=EXACT)
    assert result.snm == pytest.approx(-0.06, abs=EXACT)


def test_lobe_edge_flips_sign_with_diagonal_shift():
    # With a = 0.0020175 V the low lobe is (k a - h)/(k + 1) = 0.402/201 = 2 mV.
    # Sliding the forward curve by -4 mV on both axes keeps u and lowers its v
    # by 4 mV * sqrt(2) everywhere, so the low lobe closes to exactly -2 mV and
    # the high lobe grows by 4 mV.
    forward, reverse = ramp_cell(0.0020175, 0.3)
    open_lobe = butterfly_snm(forward, reverse)
    shifted = (forward[0] - 0.004, forward[1] - 0.004)
    closed_lobe = butterfly_snm(shifted, reverse)
    report("lobe edge", open_lobe)
    report("lobe edge, shifted 4 mV", closed_lobe)

    assert ramp_square(0.0020175, VDD - 0.3) == pytest.approx(0.002, abs=1e-9)
    assert open_lobe.low_lobe == pytest.approx(0.002, abs=EXACT)
    assert closed_lobe.low_lobe == pytest.approx(-0.002, abs=EXACT)
    assert closed_lobe.high_lobe - open_lobe.high_lobe == pytest.approx(0.004, abs=EXACT)
    assert closed_lobe.snm < 0 < open_lobe.snm


@pytest.mark.parametrize("position", ["forward", "reverse"])
@pytest.mark.parametrize("slope", [0.5, 200.0])
def test_rising_vtc_is_refused(position, slope):
    forward, reverse = ramp_cell(0.3, 0.3)
    sweep = np.linspace(0.0, VDD, 601)
    rising = (sweep, np.clip(VDD / 2 + slope * (sweep - VDD / 2), 0.0, VDD))
    pair = (rising, reverse) if position == "forward" else (forward, rising)
    print(f"rising {position} curve, slope {slope}")

    with pytest.raises(CurveError, match="rises"):
        butterfly_snm(*pair)


def test_rail_noise_below_tolerance_is_accepted():
    forward, reverse = ramp_cell(0.25, 0.3)
    wiggle = 2e-6 * (-1.0) ** np.arange(forward[1].size)
    result = butterfly_snm((forward[0], forward[1] + wiggle), reverse)
    report("rail noise", result)

    assert result.low_lobe == pytest.approx(0.2487488, abs=1e-4)


def test_curves_without_common_range_are_refused():
    forward, reverse = ramp_cell(0.25, 0.3)
    part = forward[0] <= 0.1
    print("forward sweep cut at 0.1 V")

    with pytest.raises(CurveError, match="both lobes"):
        butterfly_snm((forward[0][part], forward[1][part]), reverse)


def write_wrdata(path, sweep, read):
    path.write_text("".join(f"{x: .8e}  {y: .8e} \n" for x, y in zip(sweep, read)))
    return path


def test_snm_from_files_matches_arrays(tmp_path):
    forward, reverse = ramp_cell(0.25, 0.3)
    forward_path = write_wrdata(tmp_path / "hold_forward.txt", *forward)
    reverse_path = write_wrdata(tmp_path / "hold_reverse.txt", *reverse)
    result = snm_from_files(forward_path, reverse_path)
    report("from files", result)

    assert result.low_lobe == pytest.approx(0.2487488, abs=EXACT)
    assert result.high_lobe == pytest.approx(0.2987488, abs=EXACT)


def test_snm_from_files_names_rising_file(tmp_path):
    forward, reverse = ramp_cell(0.25, 0.3)
    forward_path = write_wrdata(tmp_path / "hold_forward.txt", *forward)
    reverse_path = write_wrdata(tmp_path / "rising_reverse.txt", reverse[0], reverse[0])
    print(f"reading {reverse_path.name}")

    with pytest.raises(CurveError, match="rising_reverse.txt"):
        snm_from_files(forward_path, reverse_path)


def test_read_sweep_reads_wrdata_exactly():
    sweep, read = read_sweep(CASES / "wrdata.txt")
    print(f"wrdata.txt: {sweep.size} points")

    assert np.array_equal(sweep, [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3,
                                  0.35, 0.4, 0.45, 0.5, 0.55, 0.6])
    assert np.array_equal(read, [
        5.99972761e-01, 5.99855813e-01, 5.99237390e-01, 5.95984289e-01,
        5.79332883e-01, 5.04678537e-01, 3.00000000e-01, 9.53214629e-02,
        2.06671174e-02, 4.01571055e-03, 7.62609758e-04, 1.44187028e-04,
        2.72387212e-05,
    ])


@pytest.mark.parametrize("name, problem", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("garbled.txt", "line 6: not a number"),
    ("one_column.txt", "line 8: expected 2 numbers, found 1"),
    ("three_columns.txt", "line 4: expected 2 numbers, found 3"),
    ("blank_line.txt", "line 7: expected 2 numbers, found 0"),
    ("nan.txt", "line 5: value is NaN"),
    ("inf.txt", "line 10: value is NaN or infinite"),
    ("few_points.txt", "6 points, at least 10"),
    ("not_increasing.txt", "line 10: sweep value does not increase"),
])
def test_read_sweep_refuses_bad_file(name, problem):
    print(f"reading {name}")

    with pytest.raises(CurveError) as caught:
        read_sweep(CASES / name)
    assert name in str(caught.value)
    assert problem in str(caught.value)
