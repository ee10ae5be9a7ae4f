"""Sizing goal tests"""

import math

import numpy as np
import pytest

from sustainbitcells.analysis import goals
from sustainbitcells.analysis.goals import GoalError, corner_goals, first_meeting, misses, seed_scatter


def samples(read=(150.0, 160.0), hold=(200.0, 210.0), write=(10.0, 20.0), iread=(-7.0, -7.2),
            ileak=(-14.0, -13.8)):
    return [{"read_snm_mv": r, "hold_snm_mv": h, "write_boost_mv": w, "iread_log": i, "ileak_log": k}
            for r, h, w, i, k in zip(read, hold, write, iread, ileak)]


def test_goals_of_two_samples_by_hand():
    found = corner_goals(samples())
    sigma = np.std([150.0, 160.0], ddof=1)
    print(f"read 4 sigma {found['read_snm_4sigma']:.4f} mV against {155 - 4 * sigma:.4f} mV by hand")

    assert found["read_snm_4sigma"] == pytest.approx(155 - 4 * sigma)
    assert found["hold_snm_4sigma"] == pytest.approx(205 - 4 * sigma)
    assert found["write_boost_4sigma"] == pytest.approx(15 + 4 * sigma)
    log_sigma = np.std([-7.0, -7.2], ddof=1)
    ratio = 10 ** (-7.1 - 4 * log_sigma) / (15 * 10 ** (-13.9 + 4 * log_sigma))
    assert found["read_to_leak_4sigma"] == pytest.approx(ratio)


def test_failed_sample_withholds_its_goals():
    data = samples()
    data[1] = {"read_snm_mv": 160.0, "hold_snm_mv": 210.0, "failed": "write search ran out of its bracket"}
    found = corner_goals(data)
    print(f"goals with one stopped run: {sorted(found)}")

    assert found["failed"] == 1
    assert "read_snm_4sigma" in found
    assert "write_boost_4sigma" not in found
    assert "read_to_leak_4sigma" not in found
    assert "write boost not measured in every sample" in misses(found)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "150", True, None])
def test_garbled_figure_is_refused_or_missing(bad):
    data = samples()
    data[0]["read_snm_mv"] = bad
    print(f"read SNM {bad!r}")

    if bad is None:
        assert corner_goals(data)["missing_read_snm_mv"] == 1
    else:
        with pytest.raises(GoalError):
            corner_goals(data)


@pytest.mark.parametrize("data", [[], samples()[:1], [1.0, 2.0]])
def test_too_few_or_garbled_samples_are_refused(data):
    print(f"samples {data!r}")

    with pytest.raises(GoalError):
        corner_goals(data)


MET = {"read_snm_4sigma": 12.0, "hold_snm_4sigma": 62.0, "write_boost_4sigma": goals.BOOST_WINDOW - 12.0,
       "read_to_leak_4sigma": 10.0}


def test_goals_at_their_limits_with_margin_are_met():
    print(f"goals {MET}")

    assert misses(MET) == []


@pytest.mark.parametrize("goal, step", [("read_snm_4sigma", -0.01), ("hold_snm_4sigma", -0.01),
                                        ("write_boost_4sigma", 0.01), ("read_to_leak_4sigma", -0.001)])
def test_goal_just_past_its_limit_is_missed(goal, step):
    found = dict(MET, **{goal: MET[goal] + step})
    print(f"{goal} {found[goal]}: {misses(found)}")

    assert len(misses(found)) == 1


def test_larger_margin_is_asked_for():
    print("12 mV margin met, 13 mV not")

    assert misses(MET, margin_mv=13.0) != []


def test_first_meeting_keeps_the_order_given():
    print("candidates 0.03, 0.05, 0.07 meeting from 0.05")
    meets = {0.03: False, 0.05: True, 0.07: True}.get

    assert first_meeting([0.03, 0.05, 0.07], meets) == 0.05
    assert first_meeting([0.07, 0.05, 0.03], meets) == 0.07
    assert first_meeting([0.03], meets) is None


def test_seed_scatter_by_hand_in_both_orders():
    sets = [{"read_snm_4sigma": 100.0, "hold_snm_4sigma": 60.0}, {"read_snm_4sigma": 110.0}]
    print(f"sets {sets}")

    expected = np.std([100.0, 110.0], ddof=1)
    assert seed_scatter(sets) == {"read_snm_4sigma": pytest.approx(expected)}
    assert seed_scatter(sets[::-1]) == {"read_snm_4sigma": pytest.approx(expected)}
    with pytest.raises(GoalError):
        seed_scatter(sets[:1])


def test_scatter_margin_applies_to_its_own_goal():
    print("write boost scatter of 13 mV, read SNM scatter of 20 mV on a read SNM 30 mV over its limit")
    found = dict(MET, read_snm_4sigma=30.0)

    assert misses(found, scatter={"read_snm_4sigma": 20.0}) == []
    assert len(misses(found, scatter={"write_boost_4sigma": 13.0})) == 1
    assert len(misses(found, scatter={"read_snm_4sigma": 31.0})) == 1
