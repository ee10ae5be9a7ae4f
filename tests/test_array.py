"""Array generator: column positions, rows, wordlines, ties and schematics"""

import re
import shutil

import pytest

from sustainbitcells import array, bitcell, build, rowplan, schematic, sizing, tapstrap
from sustainbitcells.array import Array, ArrayError
from sustainbitcells.tech import M1_SPACING, M2_SPACING

SIZES = sizing.load()
CELL = bitcell.frame(SIZES["bitcell"])


@pytest.fixture(scope="module")
def cells():
    return {item.name: item for item in build.arrays(SIZES)}


@pytest.fixture(scope="module")
def core(cells):
    return cells["array16x16"]


@pytest.fixture(scope="module")
def core_layout(core):
    return core.draw()


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def gap(a, b):
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    return max(dx, dy)


# column positions

def test_block_straps_cut_both_sides_of_the_replica_column():
    print(rowplan.column_names(16, loads=2)[:4])
    assert rowplan.block_straps(16, loads=2) == {0: "strap", 2: "cut", 3: "cut", 11: "strap", 19: "strap"}


def test_block_straps_without_load_columns_cut_only_beside_column_0():
    assert rowplan.block_straps() == {0: "strap", 1: "cut", 9: "strap", 17: "strap"}


def test_block_straps_without_replica():
    assert rowplan.block_straps(16, replica=False) == {0: "strap", 8: "strap", 16: "strap"}


def test_load_columns_need_a_replica_column():
    with pytest.raises(ValueError, match="replica"):
        rowplan.column_names(16, replica=False, loads=2)


@pytest.mark.parametrize("straps, message", [
    ({0: "strap", 11: "strap", 19: "strap", 2: "cut"}, "replica column and column 0 must be cut"),
    ({0: "strap", 3: "cut", 11: "strap", 19: "strap"}, "load columns and the replica column must be cut"),
    ({0: "strap", 2: "cut", 3: "cut", 11: "strap"}, "both ends"),
    ({0: "cut", 2: "cut", 3: "cut", 19: "strap"}, "both ends"),
    ({0: "strap", 2: "cut", 3: "cut", 20: "strap", 19: "strap"}, "outside"),
    ({0: "strap", 2: "wide", 3: "cut", 19: "strap"}, "unknown strap"),
])
def test_bad_strap_positions_fail(straps, message):
    with pytest.raises(ValueError, match=message):
        rowplan.plan(1.98, 1.04, rowplan.column_names(16, loads=2), straps)


def test_repeated_column_names_fail():
    with pytest.raises(ValueError, match="repeat"):
        rowplan.plan(1.98, 1.04, ["0", "0"], {0: "strap", 2: "strap"})


def test_empty_row_fails():
    with pytest.raises(ValueError, match="at least one"):
        rowplan.plan(1.98, 1.04, [], {0: "strap"})


def test_row_is_20_cells_and_5_straps_wide(core):
    assert core.array_width == pytest.approx(20 * CELL.width + 5 * tapstrap.width())
    kinds = [slot.kind for slot in core.slots]
    assert (kinds.count("cell"), kinds.count("strap"), kinds.count("cut")) == (20, 3, 2)
    assert [slot.column for slot in core.slots if slot.kind == "cell"][:5] == ["L0", "L1", "L2", "R", "0"]


def test_cells_alternate_within_each_run_and_slots_abut(core):
    runs, run, x = [], None, 0.0
    for slot in core.slots:
        assert slot.x == pytest.approx(x)
        x += slot.width
        if slot.kind == "cell":
            if run is None:
                run = []
                runs.append(run)
            run.append(slot.flip_x)
        else:
            run = None
    assert [len(items) for items in runs] == [3, 1, 8, 8]
    for items in runs:
        assert items == [index % 2 == 1 for index in range(len(items))]


# rows

def test_rows_alternate_from_a_flipped_dummy_row(core):
    tags = [row.tag for row in core.rows]
    assert tags == ["db"] + [f"r{index}" for index in range(16)] + ["dt"]
    assert [row.flip_y for row in core.rows] == [index % 2 == 0 for index in range(18)]
    assert [row.y for row in core.rows] == pytest.approx([index * CELL.top for index in range(18)])


def test_an_odd_core_flips_the_top_dummy_row():
    item = Array("probe", "bitcell", SIZES["bitcell"], "tapstrap", 3, 2)
    assert [row.flip_y for row in item.rows] == [True, False, True, False, True]


@pytest.mark.parametrize("arguments, message", [
    (dict(rows=16, columns=0), "at least one column"),
    (dict(rows=-1, columns=1), "no fewer than zero"),
    (dict(rows=0, columns=1, dummies=()), "at least one row"),
    (dict(rows=2, columns=1, dummies=("beside",)), "below or above"),
    (dict(rows=3, columns=1, replica=True, active=4), "do not fit"),
    (dict(rows=3, columns=1, active=1), "need a replica column"),
])
def test_impossible_arrays_fail(arguments, message):
    with pytest.raises(ArrayError, match=message):
        Array("probe", "bitcell", SIZES["bitcell"], "tapstrap", **arguments)


# wordlines and nets

def test_the_replica_wordline_is_cut_from_the_array_and_the_loads(core):
    row = core.rows[1]
    runs = core.wordline_runs(row)
    print([(net, len(run)) for net, run in runs])
    assert [net for net, _ in runs] == ["VSS", "RWL", "WL0"]
    inactive = core.rows[1 + array.ACTIVE]
    assert [net for net, _ in core.wordline_runs(inactive)] == ["VSS", "VSS", f"WL{array.ACTIVE}"]


def test_dummy_rows_tie_every_wordline_to_vss(core):
    for row in (core.rows[0], core.rows[-1]):
        assert {net for net, _ in core.wordline_runs(row)} == {"VSS"}


def test_a_strap_that_would_join_two_wordlines_fails():
    item = Array("probe", "bitcell", SIZES["bitcell"], "tapstrap", 4, 16, replica=True, loads=2, active=2)
    assert [slot.kind for slot in item.slots[:6]] == ["strap", "cell", "cell", "cut", "cell", "cut"]

    # with the cut between the loads and the replica made an ordinary strap, RWL would meet the loads' VSS
    item.slots = [rowplan.Slot("strap", "", slot.x, slot.width) if index == 3 else slot
                  for index, slot in enumerate(item.slots)]
    with pytest.raises(ArrayError, match="one wordline would join RWL, VSS"):
        item.wordline_runs(item.rows[1])


def test_cells_carry_the_nets_of_their_place(core):
    nets = dict(core.instances())
    assert nets["xr0_r"] == {"BL": "RBL", "BLB": "RBLB", "WL": "RWL", "VDD": "VDD", "VSS": "VSS", "VPB": "VDD",
                             "VNB": "VSS", "Q": "rq0", "QB": "VDD"}
    assert nets[f"xr{array.ACTIVE}_r"]["WL"] == "VSS"
    assert nets["xr5_l1"] == {"BL": "RBL", "BLB": "RBL", "WL": "VSS", "VDD": "VDD", "VSS": "VSS", "VPB": "VDD",
                              "VNB": "VSS", "Q": "VSS", "QB": "VDD"}
    assert nets["xdt_7"]["BL"] == "BL7" and nets["xdt_7"]["Q"] == "VSS" and nets["xdt_7"]["WL"] == "VSS"
    assert nets["xr9_12"] == {"BL": "BL12", "BLB": "BLB12", "WL": "WL9", "VDD": "VDD", "VSS": "VSS",
                              "VPB": "VDD", "VNB": "VSS", "Q": "q9_12", "QB": "qb9_12"}
    assert len(nets) == 18 * 20


def test_every_bitline_carries_eighteen_cells(core):
    counts = {}
    for _, nets in core.instances():
        for pin in ("BL", "BLB"):
            counts[nets[pin]] = counts.get(nets[pin], 0) + 1
    assert all(counts[f"BL{index}"] == 18 and counts[f"BLB{index}"] == 18 for index in range(16))
    # the replica bitline: the replica column's 18 cells and both bitlines of three load columns
    assert counts["RBL"] == 18 + 6 * 18 and counts["RBLB"] == 18


def test_ports_in_order(core):
    ports = core.ports
    assert ports[:17] == [f"WL{index}" for index in range(16)] + ["RWL"]
    assert ports[17:49] == [f"BL{index}" for index in range(16)] + [f"BLB{index}" for index in range(16)]
    assert ports[49:] == ["RBL", "RBLB", "VDD", "VSS"]


def test_every_port_is_labelled_once_in_the_ports_order(core_layout, core):
    assert [label.text for label in core_layout.labels] == core.ports


# drawing

def test_cell_box_holds_the_ring_around_the_array(core, core_layout):
    outer = core.ring.outer_box()
    assert outer[:2] == pytest.approx((0, 0)) and outer[2:] == pytest.approx((core.width, core.height))
    hole = core.ring.box
    x0, y0 = core.origin
    assert x0 - hole[0] == pytest.approx(array.GAP) and y0 - hole[1] == pytest.approx(array.GAP)
    assert hole[2] - (x0 + core.array_width) == pytest.approx(array.GAP)
    print(f"array16x16: {core.width:.3f} x {core.height:.3f} um")


def test_replica_wordline_vias_keep_clear_of_the_bitline_pads():
    own = bitcell.draw("bitcell", SIZES["bitcell"])
    item = Array("probe", "bitcell", SIZES["bitcell"], "tapstrap", 1, 1, replica=True, active=1, dummies=(),
                 ring=False)
    layout = item.draw()
    replica = next(slot for slot in item.slots if slot.column == "R")
    local = [type(rect)(rect.layer, round(rect.x0 - replica.x, 3), rect.y0, round(rect.x1 - replica.x, 3), rect.y1)
             for rect in layout.rects if replica.x <= rect.x0 and rect.x1 <= replica.x + replica.width]
    for layer, spacing in (("m1", M1_SPACING), ("m2", M2_SPACING)):
        added = [rect for rect in local if rect.layer == layer]
        assert added, f"no {layer} of the replica wordline"
        for rect in added:
            for item_rect in own.rects:
                if item_rect.layer == layer and not overlaps(rect, item_rect):
                    assert gap(rect, item_rect) >= spacing - 1e-9, (rect, item_rect)


def test_dummy_row_is_the_generator_with_one_row(cells):
    row = cells["dummy_row"]
    assert [item.tag for item in row.rows] == ["dt"]
    assert row.ports == ([f"BL{index}" for index in range(16)] + [f"BLB{index}" for index in range(16)]
                         + ["RBL", "RBLB", "VDD", "VSS"])


def test_tiles_hold_three_rows_of_eight_rival_cells(cells):
    for name, variant in build.TILES.items():
        tile = cells[name]
        assert tile.bitcell == variant and tile.strap == build.STRAP_FOR[variant]
        assert [row.tag for row in tile.rows] == ["r0", "r1", "r2"] and tile.ring is None
        assert len(tile.instances()) == 24


# schematics

def test_committed_schematics_are_the_generators(cells):
    for name, item in cells.items():
        text = item.schematic()
        assert (schematic.XSCHEM / f"{name}.sch").read_text() == text, name
        assert len(re.findall(r"^C \{bitcell\w*\.sym\}", text, re.M)) == len(item.instances())
        assert " m=" not in text


def test_netlist_of_the_array_keeps_the_replica_apart(tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    print("netlisting array16x16")
    text = schematic.netlist("array16x16", tmp_path).read_text()
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert len(lines) == 18 * 20
    # BL BLB WL VDD VSS VPB VNB Q QB
    assert lines["xr0_r"][1:10] == ["RBL", "RBLB", "RWL", "VDD", "VSS", "VDD", "VSS", "rq0", "VDD"]
    assert lines["xr15_0"][1:4] == ["BL0", "BLB0", "WL15"]
    assert lines["xdb_l0"][1:4] == ["RBL", "RBL", "VSS"]


def test_a_wordline_cut_short_of_the_right_strap_fails():
    item = Array("probe", "bitcell", SIZES["bitcell"], "tapstrap", 2, 16)
    middle = next(index for index, slot in enumerate(item.slots) if slot.kind == "strap" and index > 0)
    item.slots = [rowplan.Slot("cut", "", slot.x, slot.width) if index == middle else slot
                  for index, slot in enumerate(item.slots)]
    with pytest.raises(ArrayError, match="WL0 does not reach the right strap column"):
        item.check_wordlines()


def test_rows_flipped_alike_fail():
    item = Array("probe", "bitcell", SIZES["bitcell"], "tapstrap", 2, 1)
    item.rows[2] = array.Row(item.rows[2].kind, item.rows[2].index, item.rows[2].y, item.rows[1].flip_y)
    with pytest.raises(ArrayError, match="flipped alike"):
        item.check_flips()
