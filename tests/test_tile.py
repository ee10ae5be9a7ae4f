"""Bitcell tile DRC tests"""

from pathlib import Path

import pytest

from sustainbitcells import build
from sustainbitcells.tile import (COLUMNS, STRAP_FOR, Placement, TileError, arrangement, check, check_variant,
                                  read_magic_output, read_report, run_klayout, run_magic, summary)

CASES = Path(__file__).parent / "cases" / "tile"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    assert build.main(["--build", str(folder)]) == 0
    return folder / "mag"


def report(result):
    print(result.name)
    print(summary(result))


# check each variant in three rows, which share both the top and the bottom edge
@pytest.mark.parametrize("bitcell", build.BITCELLS)
def test_variant_tile_passes(library, tmp_path, bitcell):
    result = check_variant(bitcell, 3, library, tmp_path)
    report(result)
    assert result.magic == {}
    assert result.klayout == {}
    assert result.passed


def test_rows_alternate_and_columns_mirror(library):
    placements = arrangement("bitcell", "tapstrap", 3, [library])
    by_slot = {item.slot: item for item in placements}
    assert len(placements) == 12
    assert [by_slot[f"row {row} column 0 bitcell"].flip_y for row in range(3)] == [False, True, False]
    assert by_slot["row 1 column 1 bitcell"].flip_x and by_slot["row 1 column 1 bitcell"].flip_y
    assert by_slot["row 2 left strap tapstrap"].flip_y is False
    assert by_slot["row 1 right strap tapstrap"].flip_y is True
    strap = by_slot["row 0 left strap tapstrap"]
    first = by_slot["row 0 column 0 bitcell"]
    assert first.x == strap.width
    assert by_slot["row 2 column 0 bitcell"].y == pytest.approx(2 * first.height)


def test_tile_without_straps_fails_on_taps(library, tmp_path):
    placements = [item for item in arrangement("bitcell", "tapstrap", 2, [library]) if item.cell == "bitcell"]
    result = check("tile_no_straps", placements, [library], tmp_path)
    report(result)
    assert not result.passed
    assert {"nwell.4", "LU.2", "LU.3"} <= set(result.magic)
    assert all("bitcell" in item.where for item in result.magic["LU.2"])


def test_narrow_li_fails_both_decks(library, tmp_path):
    placements = arrangement("bitcell", "tapstrap", 2, [library])
    right = max(item.x + item.width for item in placements)
    placements.append(Placement("narrow_li", "planted li", right + 2, 0.0, 0.1, 0.5, (0.0, 0.0)))
    result = check("tile_narrow_li", placements, [library, CASES], tmp_path)
    report(result)
    assert "li.1" in result.magic
    assert len(result.klayout["li.1"]) == 1
    assert result.klayout["li.1"][0].where == "in cell narrow_li"
    # Magic draws a width error beside the narrow edge, so it may fall outside every outline
    assert not any("row" in item.where for items in result.magic.values() for item in items)


def test_strap_of_another_height_fails(library):
    with pytest.raises(TileError, match=r"tapstrap_minl is [0-9.]+ um high, bitcell [0-9.]+ um"):
        arrangement("bitcell", "tapstrap_minl", 2, [library])


def test_tile_without_rows_fails(library):
    with pytest.raises(TileError, match="at least one row"):
        arrangement("bitcell", "tapstrap", 0, [library])


def test_missing_view_fails(tmp_path):
    with pytest.raises(TileError, match="no bitcell.mag"):
        arrangement("bitcell", "tapstrap", 2, [tmp_path])


def test_missing_cell_in_magic_fails(library, tmp_path):
    placements = [Placement("nosuchcell", "row 0", 0.0, 0.0, 1.0, 1.0, (0.0, 0.0))]
    with pytest.raises(TileError, match="could not read cell nosuchcell"):
        run_magic("tile_missing", placements, [library], tmp_path)


def test_unknown_variant_fails(library, tmp_path):
    assert "bitcell_big" not in STRAP_FOR
    with pytest.raises(TileError, match="not a library bitcell"):
        check_variant("bitcell_big", 2, library, tmp_path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(TileError, match="no GDS"):
        run_klayout(tmp_path / "absent.gds", "absent", tmp_path)


# read Magic output
GOOD_RUN = """Loading "tile.tcl" from command line.
tile: source bitcell {folder}/bitcell
tile: style drc(full)
tile: scale 0.004999999888241291
{errors}tile: done
"""


def magic_output(folder, errors=""):
    return GOOD_RUN.format(folder=folder, errors=errors)


def test_magic_output_counts_errors_per_rule(tmp_path):
    errors = ("tile: error 0 0 20 100 Local interconnect width < 0.17um (li.1)\n"
              "tile: error 40 0 60 100 Local interconnect width < 0.17um (li.1)\n"
              "tile: error -61 315 469 483 All nwells must contain metal-connected N+ taps (nwell.4)\n")
    result = read_magic_output(magic_output(tmp_path, errors), {"bitcell"}, [tmp_path])
    assert {rule: len(items) for rule, items in result.items()} == {"li.1": 2, "nwell.4": 1}
    assert result["li.1"][1].box == (0.2, 0.0, 0.3, 0.5)


def test_magic_output_counts_a_repeated_box_once(tmp_path):
    errors = ("tile: error 0 0 20 100 Local interconnect minimum area < 0.0561um^2 (li.6)\n"
              "tile: error 0 0 20 100 Local interconnect minimum area < 0.0561um^2 (li.6)\n"
              "tile: error 0 0 20 101 Local interconnect minimum area < 0.0561um^2 (li.6)\n")
    result = read_magic_output(magic_output(tmp_path, errors), {"bitcell"}, [tmp_path])
    assert len(result["li.6"]) == 2


def test_magic_output_clean_run_has_no_errors(tmp_path):
    assert read_magic_output(magic_output(tmp_path), {"bitcell"}, [tmp_path]) == {}


@pytest.mark.parametrize("text, message", [
    ("tile: source bitcell {folder}/bitcell\ntile: style drc(full)\ntile: scale 0.005\n", "stopped before the end"),
    ("tile: missing bitcell\n", "could not read cell bitcell"),
    ("tile: source bitcell {folder}/bitcell\ntile: style drc(fast)\ntile: scale 0.005\ntile: done\n", "drc(fast)"),
    ("tile: source bitcell /elsewhere/bitcell\ntile: style drc(full)\ntile: scale 0.005\ntile: done\n",
     "outside the search folders"),
    ("tile: style drc(full)\ntile: scale 0.005\ntile: done\n", "where it read bitcell"),
    ("tile: source bitcell {folder}/bitcell\ntile: style drc(full)\ntile: scale 0.005\n"
     "tile: error 0 0 x 1 width (li.1)\ntile: done\n", "unparsed Magic line"),
    ("tile: source bitcell {folder}/bitcell\ntile: style drc(full)\n"
     "tile: error 0 0 1 1 width (li.1)\ntile: done\n", "before its unit"),
])
def test_magic_output_faults_fail(tmp_path, text, message):
    with pytest.raises(TileError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_magic_output(text.format(folder=tmp_path), {"bitcell"}, [tmp_path])


# read KLayout reports
def test_report_counts_items_per_rule():
    result = read_report(CASES / "two_rules.lyrdb", "tile_case")
    assert {rule: len(items) for rule, items in result.items()} == {"li.1": 2, "m1.2": 1}
    assert result["li.1"][0].box == (0.0, 0.0, 0.1, 0.5)
    assert result["li.1"][0].where == "in cell narrow_li"


def test_report_counts_items_in_the_other_order():
    result = read_report(CASES / "two_rules_swapped.lyrdb", "tile_case")
    assert {rule: len(items) for rule, items in result.items()} == {"li.1": 1, "m1.2": 2}


def test_clean_report_has_no_errors():
    assert read_report(CASES / "clean.lyrdb", "tile_case") == {}


@pytest.mark.parametrize("name, message", [
    ("garbled.lyrdb", "cannot parse"),
    ("no_items.lyrdb", "not a KLayout report database"),
    ("unknown_rule.lyrdb", "unparsed item"),
    ("text_value.lyrdb", "unparsed value"),
    ("absent.lyrdb", "no KLayout report"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(TileError, match=message):
        read_report(CASES / name, "tile_case")


def test_report_of_another_cell_fails():
    with pytest.raises(TileError, match="not tile_other"):
        read_report(CASES / "clean.lyrdb", "tile_other")


def test_default_tile_holds_both_column_abutments(library):
    placements = arrangement("bitcell", "tapstrap", 1, [library], COLUMNS)
    flips = [item.flip_x for item in placements if item.cell == "bitcell"]
    pairs = set(zip(flips, flips[1:]))
    print(f"column flips {flips}")
    assert (False, True) in pairs and (True, False) in pairs
    assert placements[0].cell == placements[-1].cell == "tapstrap"
