"""4 sigma goals of a set of samples"""

import math
from numbers import Real

import numpy as np

# limits of the specification
READ_SNM_MIN = 0.0
HOLD_SNM_MIN = 50.0
WRITE_BOOST_MAX = 100.0
READ_TO_LEAK_MIN = 10.0
AREA_RATIO_MAX = 1.10
LEAKING_CELLS = 15

# A MIM kick capacitor moves by +18 % and -16 % over the capacitance corners
# while the wordline load does not follow. A boost held to 100 mV at high
# capacitance then gives VDD * 0.84 Cb / (0.84 Cb + 5.9 Cb) = 74.8 mV at low
# capacitance, which is the most the 4 sigma need may take.
BOOST_WINDOW = 74.8

# least margin on the mV goals: two standard deviations of the seed-set
# scatter of hold SNM measured before the design
MARGIN_MV = 12.0

NEEDED = ("read_snm_mv", "hold_snm_mv", "write_boost_mv", "iread_log", "ileak_log")


class GoalError(ValueError):
    pass


def _value(sample, name):
    value = sample.get(name)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise GoalError(f"{name}: not a finite number: {value!r}")
    return float(value)


def corner_goals(samples):
    """Return the goals of one corner's samples and the count of samples that lack a figure.

    Every sample is a map of figure names to values, and a run that failed
    carries the key "failed" with what it printed before it stopped. A goal
    is only given when every sample holds its figures, because the sample
    that stopped is most often the one that fails the row.
    """
    if not samples:
        raise GoalError("no samples")
    if any(not isinstance(sample, dict) for sample in samples):
        raise GoalError("every sample must be a map of figures")
    values = {name: [_value(sample, name) for sample in samples] for name in NEEDED}
    result = {"samples": len(samples), "failed": sum(1 for sample in samples if "failed" in sample)}
    for name, found in values.items():
        result[f"missing_{name}"] = sum(1 for value in found if value is None)
    if len(samples) < 2:
        raise GoalError("a sigma needs two samples or more")

    def stats(name):
        if result[f"missing_{name}"]:
            return None
        array = np.array(values[name])
        return array.mean(), array.std(ddof=1)

    for name, goal, sign in (("read_snm_mv", "read_snm_4sigma", -1), ("hold_snm_mv", "hold_snm_4sigma", -1),
                             ("write_boost_mv", "write_boost_4sigma", 1)):
        found = stats(name)
        if found:
            result[goal] = found[0] + sign * 4 * found[1]
            result[name.replace("_mv", "_mean")] = found[0]
    iread, ileak = stats("iread_log"), stats("ileak_log")
    if iread and ileak:
        worst_read = 10 ** (iread[0] - 4 * iread[1])
        result["read_to_leak_4sigma"] = worst_read / (LEAKING_CELLS * 10 ** (ileak[0] + 4 * ileak[1]))
        result["iread_4sigma_na"] = worst_read * 1e9
    return result


def misses(goals, margin_mv=MARGIN_MV, window=BOOST_WINDOW, scatter=None):
    """Return the goals of a corner that fall short.

    Each mV goal must clear its limit by margin_mv, or by its own entry of
    scatter (two standard deviations over seed sets) where that is larger.
    """
    found = []
    for goal, limit, above, what in (("read_snm_4sigma", READ_SNM_MIN, True, "read SNM"),
                                     ("hold_snm_4sigma", HOLD_SNM_MIN, True, "hold SNM"),
                                     ("write_boost_4sigma", window, False, "write boost")):
        if goal not in goals:
            found.append(f"{what} not measured in every sample")
            continue
        value = goals[goal]
        margin = max(margin_mv, (scatter or {}).get(goal, 0.0))
        if (value < limit + margin) if above else (value > limit - margin):
            found.append(f"{what} {value:.1f} mV against {'at least' if above else 'at most'} "
                         f"{limit + margin if above else limit - margin:.1f} mV")
    if "read_to_leak_4sigma" not in goals:
        found.append("read to leak not measured in every sample")
    elif goals["read_to_leak_4sigma"] < READ_TO_LEAK_MIN:
        found.append(f"read to leak {goals['read_to_leak_4sigma']:.3g} against at least {READ_TO_LEAK_MIN:g}")
    return found


def first_meeting(candidates, meets):
    """Return the first candidate, in the order given, that meets every goal, or None."""
    for candidate in candidates:
        if meets(candidate):
            return candidate
    return None


def seed_scatter(per_set):
    """Return the standard deviation over seed sets of each goal that every set holds."""
    if len(per_set) < 2:
        raise GoalError("a scatter needs two seed sets or more")
    names = set.intersection(*(set(goals) for goals in per_set))
    result = {}
    for name in sorted(names):
        if name.endswith("_4sigma"):
            result[name] = float(np.std([goals[name] for goals in per_set], ddof=1))
    return result
