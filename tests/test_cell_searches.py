"""Narrowed searches of the bitcell bench"""

import importlib.util

import numpy as np
import pytest

from benchtools import ROOT, VDD
from sustainbitcells.analysis import cellfigures
from sustainbitcells.analysis.snm import ButterflySNM

spec = importlib.util.spec_from_file_location("cell_bench", ROOT / "benches" / "cell.py")
cell = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell)


class Latch(cell.Bench):
    """A bench whose N-curves come from a latch bistable for -high_edge < noise < low_edge."""

    def __init__(self, low_edge, high_edge):
        super().__init__(session=None, vdd=VDD, folder=None)
        self.low_edge = low_edge
        self.high_edge = high_edge
        self.volts = 0.0
        self.curves = 0

    def condition(self, name, wordline=None):
        pass

    def noise(self, volts):
        self.volts = volts

    def ncurve(self, node="q", step=cell.STEP):
        self.curves += 1
        voltage = np.linspace(-0.05, VDD + 0.05, 351)
        if self.volts >= self.low_edge:
            knots = [(-0.05, -1), (0.55, 1), (0.65, 2)]
        elif self.volts <= -self.high_edge:
            knots = [(-0.05, -1), (0.05, 1), (0.65, 2)]
        else:
            knots = [(-0.05, -1), (0.05, 1), (0.3, -1), (0.55, 1), (0.65, 2)]
        knots = np.array(knots)
        return voltage, np.interp(voltage, knots[:, 0], knots[:, 1]) * 1e-6


@pytest.mark.parametrize("low_edge, high_edge", [(0.1602, 0.1401), (0.1401, 0.1602)])
def test_noise_lobes_about_the_butterfly(low_edge, high_edge, capsys):
    bench = Latch(low_edge, high_edge)
    lobes = bench.noise_lobes("read", ButterflySNM(low_edge, high_edge))
    said = capsys.readouterr().err
    print(f"edges {low_edge} and {high_edge} V: lobes {lobes}, {bench.curves} N-curves")

    assert low_edge - cell.NOISE_RESOLUTION <= lobes.low_lobe < low_edge
    assert high_edge - cell.NOISE_RESOLUTION <= lobes.high_lobe < high_edge
    assert bench.curves == 4
    assert "full bracket" not in said
    assert min(lobes.low_lobe, lobes.high_lobe) == pytest.approx(min(low_edge, high_edge), abs=cell.NOISE_RESOLUTION)


@pytest.mark.parametrize("shift, end", [(1e-3, "does not pass at the bottom"), (-1e-3, "still passes at the top")])
def test_noise_lobes_fall_back_when_the_butterfly_is_off(shift, end, capsys):
    bench = Latch(0.16, 0.14)
    lobes = bench.noise_lobes("hold", ButterflySNM(0.16 + shift, 0.14))
    said = capsys.readouterr().err
    print(f"butterfly low lobe {shift * 1e3:+.1f} mV off: lobes {lobes}, {bench.curves} N-curves; {said.strip()}")

    assert f"hold: low lobe {end} of the narrowed bracket" in said
    assert "so the full bracket is searched" in said
    assert 0.16 - cell.NOISE_RESOLUTION <= lobes.low_lobe < 0.16
    assert 0.14 - cell.NOISE_RESOLUTION <= lobes.high_lobe < 0.14


def test_noise_lobes_refuse_a_garbled_curve():
    bench = Latch(0.16, 0.14)
    bench.ncurve = lambda node="q", step=cell.STEP: (np.linspace(0, VDD, 351), np.full(351, np.nan))

    with pytest.raises(cell.CurveError):
        bench.noise_lobes("read", ButterflySNM(0.16, 0.14))


class Writes(cell.Bench):
    """A bench whose DC writes succeed from a need in mV of each side, with a margin that bends at the need."""

    def __init__(self, needs):
        super().__init__(session=None, vdd=VDD, folder=None)
        self.needs = needs
        self.asked = []

    def written_dc(self, side, boost_mv):
        self.asked.append((side, boost_mv))
        apart = boost_mv - self.needs[side] + 0.5
        return boost_mv >= self.needs[side], apart * (3e-9 if apart < 0 else 0.4e-9)


@pytest.mark.parametrize("needs", [{"q": -44, "qb": -34}, {"q": -34, "qb": -44}])
def test_dc_needs_below_the_transient_needs(needs, capsys):
    bench = Writes(needs)
    found = bench.dc_needs([-31, -12])
    said = capsys.readouterr().err
    print(f"needs {needs}: found {found} after {len(bench.asked)} N-curves")

    assert found == [needs["q"], needs["qb"]]
    assert cellfigures.worse_write(*found) == -34
    assert "full bracket" not in said
    assert len(bench.asked) <= 2 * 8


@pytest.mark.parametrize("needs, tran, end", [
    ({"q": -100, "qb": -20}, [-20, -20], "q: passes at the bottom of the narrowed bracket, -84"),
    ({"q": -20, "qb": -100}, [-20, -20], "qb: passes at the bottom of the narrowed bracket, -84"),
    ({"q": -10, "qb": -20}, [-20, -20], "q: does not pass at the top of the narrowed bracket, -20"),
    ({"q": -20, "qb": -10}, [-20, -20], "qb: does not pass at the top of the narrowed bracket, -20"),
])
def test_dc_needs_fall_back_to_the_full_bracket(needs, tran, end, capsys):
    bench = Writes(needs)
    found = bench.dc_needs(tran)
    said = capsys.readouterr().err
    print(f"needs {needs}, transient needs {tran}: found {found}; {said.strip()}")

    assert f"DC write of {end}, so the full bracket is searched" in said
    assert found == [needs["q"], needs["qb"]]


def test_dc_need_at_the_bottom_of_the_full_bracket(capsys):
    bench = Writes({"q": -250, "qb": -190})
    found = bench.dc_needs([cell.BOOST_LOW, -150])
    said = capsys.readouterr().err
    print(f"transient needs {cell.BOOST_LOW} and -150 mV: found {found}; {said.strip()}")

    assert "DC write of q: the transient need is the bottom of the full bracket" in said
    assert "DC write of qb" not in said
    assert found == [cell.BOOST_LOW, -190]


def test_dc_needs_refuse_a_garbled_margin():
    bench = Writes({"q": -44, "qb": -34})
    bench.written_dc = lambda side, boost: (boost >= -44, float("nan"))

    with pytest.raises(cell.SearchError):
        bench.dc_needs([-31, -12])
