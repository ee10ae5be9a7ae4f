"""Sizing sweep helper tests"""

import sys
from pathlib import Path

import pytest

from sustainbitcells import sizing
from sustainbitcells.analysis import goals

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import sweep  # noqa: E402

MET = {"samples": 40, "failed": 0, "read_snm_4sigma": 80.0, "hold_snm_4sigma": 90.0, "write_boost_4sigma": 30.0,
       "read_to_leak_4sigma": 1e4}


class Store:
    """Stand-in for the results store that returns fixed goals per point and corner."""

    def __init__(self, table):
        self.table = table


@pytest.fixture
def fixed_goals(monkeypatch):
    table = {}
    monkeypatch.setattr(sweep, "corner_summary", lambda store, entry, corner, seeds: table.get((entry.upsize, corner)))
    return table


def test_kinds_drop_the_figures():
    found = sweep.kinds({"ff": ["hold SNM 35.2 mV against at least 62.0 mV", "write boost not measured in every "
                                                                             "sample"],
                         "ss": ["read to leak 0.01 against at least 10"], "area": ["area ratio 1.1203 over 1.1"]})
    print(sorted(found))

    assert found == {("ff", "hold SNM"), ("ff", "write boost"), ("ss", "read to leak"), ("area", "area ratio")}


def test_negative_figure_ends_the_kind():
    print("a read SNM of -4.6 mV")

    assert sweep.kinds({"fs_cold": ["read SNM -4.6 mV against at least 12.0 mV"]}) == {("fs_cold", "read SNM")}


def test_scheme_points_change_only_their_lengths():
    base = sizing.load()["bitcell_minl"]
    uniform = sweep.point("uniform", 0.05)
    ratio = sweep.point("cell-ratio", 0.05)
    print(uniform.key, ratio.key)

    assert (uniform.sizes.l_pd, uniform.sizes.l_pu, uniform.sizes.l_pg) == (0.2, 0.4, 0.2)
    assert (ratio.sizes.l_pd, ratio.sizes.l_pu, ratio.sizes.l_pg) == (base.l_pd, base.l_pu, 0.2)
    assert sweep.area_ratio(base) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        sweep.point("nokit", 0.05)


def test_unreachable_miss_is_shared_by_every_point(fixed_goals):
    points = [sweep.point("cell-ratio", upsize) for upsize in (0.0, 0.05, 0.10)]
    for entry in points:
        for corner in sweep.SPEC_CORNERS:
            fixed_goals[entry.upsize, corner] = dict(MET)
        fixed_goals[entry.upsize, "ff"]["hold_snm_4sigma"] = 35.0
    fixed_goals[0.0, "ss"]["write_boost_4sigma"] = 70.0
    allowed = sweep.unreachable(None, points, [1])
    print(f"shared misses {allowed}")

    assert allowed == {("ff", "hold SNM")}
    assert [sweep.meets(None, entry, [1], allowed) for entry in points] == [False, True, True]


def test_margin_of_seed_sets_is_asked_for(fixed_goals):
    entry = sweep.point("uniform", 0.05)
    for corner in sweep.SPEC_CORNERS:
        fixed_goals[entry.upsize, corner] = dict(MET, write_boost_4sigma=goals.BOOST_WINDOW - 15.0)
    print("write need 15 mV under the window, margins of 12 and 16 mV")

    assert sweep.meets(None, entry, [1], set())
    assert not sweep.meets(None, entry, [1], set(), margins={"ss": {"write_boost_4sigma": 16.0}})
    assert sweep.meets(None, entry, [1], set(), margins={"ss": {"read_snm_4sigma": 16.0}})


def test_sizing_file_holds_the_picks(tmp_path):
    picks = {"uniform": sweep.point("uniform", 0.05), "cell-ratio": sweep.point("cell-ratio", 0.1)}
    reasons = {"uniform": {"tt": {"read_snm_4sigma": 5.0}}, "cell-ratio": {}}
    allowed = {"uniform": set(), "cell-ratio": {("ff", "hold SNM")}}
    path = tmp_path / "sizing.toml"
    sweep.write_sizing(path, picks, reasons, allowed, "2026-12-25")
    loaded = sizing.load(path)
    print(path.read_text())

    assert loaded["bitcell"] == picks["uniform"].sizes
    assert loaded["bitcell_ratio"] == picks["cell-ratio"].sizes
    assert loaded["bitcell_minl"] == sweep.base_sizes()
    assert "hold SNM at ff" in path.read_text()


def test_sizing_file_is_not_written_without_a_pick(tmp_path):
    picks = {"uniform": None, "cell-ratio": sweep.point("cell-ratio", 0.1)}
    print("no uniform pick")

    with pytest.raises(ValueError):
        sweep.write_sizing(tmp_path / "sizing.toml", picks, {}, {}, "2026-12-25")
    assert not (tmp_path / "sizing.toml").exists()
