"""Comparison of two bench cell runs"""

import importlib.util
import json

import pytest

from benchtools import ROOT

spec = importlib.util.spec_from_file_location("compare_cell", ROOT / "doc" / "runs" / "compare_cell.py")
compare_cell = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_cell)

FIGURES = {"hold_snm_mv": "165.457", "read_snm_mv": "146.183", "snm_gap_mv": "0.284957",
           "write_boost_dc_mv": "-26", "write_boost_mv": "-26", "iread_log": "-6.38835", "wti_ua": "0.359174"}
LOBES = {"hold": ("165.457", "183.820", "165.234", "183.691"), "read": ("146.183", "175.553", "145.898", "175.488")}
NEEDS = ("-45", "-26", "-45", "-26")


def write_run(folder, figures=None, lobes=None, needs=NEEDS, exit_code=0, extra=""):
    folder.mkdir(parents=True)
    figures = dict(FIGURES, **(figures or {}))
    lobes = dict(LOBES, **(lobes or {}))
    (folder / "figures.txt").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + extra)
    lines = [f"cell bench: {condition}: butterfly lobes {values[0]} and {values[1]} mV, "
             f"N-curve lobes {values[2]} and {values[3]} mV" for condition, values in lobes.items()]
    lines.append(f"cell bench: write boost of Q and QB: DC {needs[0]} and {needs[1]} mV, "
                 f"in the window {needs[2]} and {needs[3]} mV")
    (folder / "progress.txt").write_text("\n".join(lines) + "\n")
    (folder / "result.json").write_text(json.dumps({"exit": exit_code, "seconds": 2.0}))


def verdict(tmp_path, before=None, after=None):
    write_run(tmp_path / "before" / "tt_1", **(before or {}))
    write_run(tmp_path / "after" / "tt_1", **(after or {}))
    forward = compare_cell.compare(tmp_path / "before", tmp_path / "after", ["tt"], [1])
    backward = compare_cell.compare(tmp_path / "after", tmp_path / "before", ["tt"], [1])
    print(f"misses {forward} forward, {backward} backward")
    assert forward == backward
    return forward


def test_same_runs_agree(tmp_path):
    assert verdict(tmp_path) == 0


@pytest.mark.parametrize("name, value, misses", [
    ("hold_snm_mv", "165.458", 1),
    ("iread_log", "-6.38836", 1),
    ("snm_gap_mv", "0.784957", 0),
    ("snm_gap_mv", "0.786", 1),
    ("write_boost_dc_mv", "-25", 0),
    ("write_boost_dc_mv", "-24", 1),
    ("write_boost_mv", "-28", 1),
])
def test_figures_are_held_to_their_resolution(tmp_path, name, value, misses):
    assert verdict(tmp_path, after={"figures": {name: value}}) == misses


@pytest.mark.parametrize("lobe, misses", [("165.734", 0), ("165.736", 1), ("164.733", 1)])
def test_lobes_are_held_to_half_a_millivolt(tmp_path, lobe, misses):
    moved = ("165.457", "183.820", lobe, "183.691")
    assert verdict(tmp_path, after={"lobes": {"hold": moved}}) == misses


@pytest.mark.parametrize("needs, misses", [(("-44", "-26", "-45", "-26"), 0), (("-45", "-26", "-45", "-28"), 1)])
def test_needs_of_each_side_are_held_to_a_millivolt(tmp_path, needs, misses):
    assert verdict(tmp_path, after={"needs": needs}) == misses


@pytest.mark.parametrize("first, second", [("0.1", "0.4"), ("0.4", "0.1")])
def test_largest_difference_is_reported_in_both_orders(tmp_path, capsys, first, second):
    for seed, gap in ((1, first), (2, second)):
        write_run(tmp_path / "before" / f"tt_{seed}")
        write_run(tmp_path / "after" / f"tt_{seed}", figures={"snm_gap_mv": str(0.284957 + float(gap))})
    misses = compare_cell.compare(tmp_path / "before", tmp_path / "after", ["tt"], [1, 2])
    table = capsys.readouterr().out
    print(table)

    assert misses == 0
    assert "snm_gap_mv 0.4 |" in table


def test_figure_missing_on_one_side_is_a_miss(tmp_path):
    write_run(tmp_path / "before" / "tt_1")
    write_run(tmp_path / "after" / "tt_1", extra="wtv_mv = 181.738\n")

    assert compare_cell.compare(tmp_path / "before", tmp_path / "after", ["tt"], [1]) == 1


@pytest.mark.parametrize("case", ["garbled figure", "failed run", "no run", "no lobes"])
def test_broken_run_fails(tmp_path, case):
    write_run(tmp_path / "before" / "tt_1")
    folder = tmp_path / "after" / "tt_1"
    if case == "garbled figure":
        write_run(folder, extra="hold_snm_mv: 165\n")
    elif case == "failed run":
        write_run(folder, exit_code=1)
    elif case == "no lobes":
        write_run(folder)
        (folder / "progress.txt").write_text("cell bench: FAILED: sweep of q gave 3 points\n")
    print(f"after side: {case}")

    with pytest.raises(compare_cell.CompareError):
        compare_cell.compare(tmp_path / "before", tmp_path / "after", ["tt"], [1])
