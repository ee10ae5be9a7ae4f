"""Column periphery: device chains, slice, strap slice and column_pair"""

import pytest

from sustainbitcells import array, bitcell, build, rowplan, sizing, tapstrap
from sustainbitcells import tech as rule
from sustainbitcells.periphery import column
from sustainbitcells.periphery import slice as columnslice
from sustainbitcells.periphery.mos import END_STRIP, INNER_STRIP, Chain, ChainError, Gate


@pytest.fixture(scope="module")
def sizes():
    return sizing.load()


@pytest.fixture(scope="module")
def slice_layout():
    print("drawing the slice")
    return columnslice.draw()


@pytest.fixture(scope="module")
def window(sizes):
    return build.column_pair(sizes)


# window of the block's columns

def test_window_from_column_6_keeps_the_middle_strap():
    assert rowplan.column_names(4, replica=False, first=6) == ["6", "7", "8", "9"]
    assert rowplan.block_straps(4, replica=False, first=6) == {0: "strap", 2: "strap", 4: "strap"}


def test_window_without_the_middle_strap():
    assert rowplan.block_straps(2, replica=False, first=6) == {0: "strap", 2: "strap"}
    assert rowplan.block_straps(3, replica=False, first=7) == {0: "strap", 1: "strap", 3: "strap"}


@pytest.mark.parametrize("arguments, message", [
    (dict(columns=4, replica=False, first=-1), "negative"),
    (dict(columns=4, replica=True, first=6), "replica column stands beside column 0"),
])
def test_bad_windows_fail(arguments, message):
    with pytest.raises(ValueError, match=message):
        rowplan.column_names(**arguments)


def test_window_slots_match_the_block(sizes, window):
    block = array.Array("block", "bitcell", sizes["bitcell"], "tapstrap", 16, 16, replica=True, loads=array.LOADS,
                        active=array.ACTIVE)
    by_column = {slot.column: slot for slot in block.slots if slot.kind == rowplan.CELL}
    shift = by_column["6"].x - next(slot.x for slot in window.array.slots if slot.column == "6")
    for slot in window.array.slots:
        if slot.kind == rowplan.CELL:
            print(f"column {slot.column}: {slot.x} in the window, {by_column[slot.column].x} in the block")
            assert by_column[slot.column].x == pytest.approx(slot.x + shift)
            assert by_column[slot.column].flip_x == slot.flip_x


# chains

def chain(**changes):
    values = dict(kind="nfet", x=1.0, top=5.0, width=0.84, strips=["A", "B", "C"],
                  gates=[Gate("G", 0.35, 1), Gate("H", 0.5, -1)])
    values.update(changes)
    return Chain(**values)


def test_chain_rows_from_the_top():
    found = chain()
    print(found.strip_y, found.gate_y, found.bottom)
    assert found.gate_y[0] == pytest.approx(5.0 - END_STRIP - 0.175)
    assert found.strip_y[1] == pytest.approx(5.0 - END_STRIP - 0.35 - INNER_STRIP / 2)
    assert found.bottom == pytest.approx(5.0 - 2 * END_STRIP - INNER_STRIP - 0.85)
    assert found.height == pytest.approx(2 * END_STRIP + INNER_STRIP + 0.85)


def test_taller_strips_move_the_gates_apart():
    found = chain(strip=0.6, end=0.5)
    assert found.gate_y[0] - found.gate_y[1] == pytest.approx(0.175 + 0.6 + 0.25)


def test_gate_contacts_keep_the_pfet_spacing_or_the_given_sides():
    found = chain()
    assert found.contact_x(-1) == pytest.approx(1.0 - 0.42 - rule.POLY_CONTACT_TO_PDIFF - rule.CONTACT / 2)
    assert chain(sides=(0.25, 1.73)).contact_x(1) == 1.73


@pytest.mark.parametrize("width, count", [(0.42, 1), (0.84, 2), (1.2, 3)])
def test_contacts_across_a_strip(width, count):
    found = chain(width=width).contacts()
    print(width, found)
    assert len(found) == count
    assert all(later - earlier >= rule.CONTACT + rule.CONTACT_SPACING - 1e-9 for earlier, later in zip(found, found[1:]))


@pytest.mark.parametrize("changes, message", [
    (dict(kind="bjt"), "kind"),
    (dict(width=0.415), "below"),
    (dict(strips=["A", "B"]), "one strip more"),
    (dict(gates=[]), "one strip more"),
    (dict(gates=[Gate("G", 0.145, 1), Gate("H", 0.5, 1)]), "not drawable"),
    (dict(kind="pfet", gates=[Gate("G", 0.345, 1), Gate("H", 0.5, 1)]), "not drawable"),
    (dict(gates=[Gate("G", 0.35, 0), Gate("H", 0.5, 1)]), "not drawable"),
    (dict(strip=0.275), "cannot hold"),
])
def test_undrawable_chains_fail(changes, message):
    with pytest.raises(ChainError, match=message):
        chain(**changes)


# the run check of the latch rows

def rows():
    return columnslice.Rows(None, {})


def test_runs_of_one_net_may_meet():
    found = rows()
    found.run("oa", 1.0, 0.5, 2.0)
    found.run("oa", 1.0, 1.5, 2.5)


def test_runs_of_two_nets_at_one_height_fail():
    found = rows()
    found.run("oa", 1.0, 0.5, 2.0)
    with pytest.raises(columnslice.SliceError, match="cross"):
        found.run("ob", 1.0, 1.9, 3.0)


def test_runs_just_past_a_spacing_apart_pass_and_just_inside_fail():
    clear = columnslice.JOG + rule.M1_SPACING
    found = rows()
    found.run("oa", 1.0, 0.5, 2.0)
    found.run("ob", 1.0 + clear, 0.5, 2.0)
    found.run("ob", 1.0 - clear, 0.5, 2.0)
    with pytest.raises(columnslice.SliceError):
        found.run("qb", 1.0 + clear - 0.005, 0.5, 2.0)


@pytest.mark.parametrize("first, second", [((0.2, 0.6), (1.2, 1.6)), ((1.2, 1.6), (0.2, 0.6))])
def test_runs_apart_along_x_pass_in_either_order(first, second):
    found = rows()
    found.run("oa", 1.0, *first)
    found.run("ob", 1.0, *second)


def test_runs_closer_than_their_pads_along_x_fail_in_either_order():
    for first, second in (((0.2, 0.6), (0.85, 1.2)), ((0.85, 1.2), (0.2, 0.6))):
        found = rows()
        found.run("oa", 1.0, *first)
        with pytest.raises(columnslice.SliceError):
            found.run("ob", 1.0, *second)


# the slice

def test_slice_is_two_bitcells_wide_and_holds_the_pair(sizes, slice_layout):
    width = bitcell.footprint(sizes["bitcell"])[0]
    assert slice_layout.width == pytest.approx(2 * width)
    pairs = [item for item in slice_layout.instances if item.cell == "matched_pair"]
    assert len(pairs) == 2
    assert [item.flip_x for item in pairs] == [False, True]


def test_slice_follows_the_bitcell_width():
    wider = sizing.Sizes(w_pd=0.42, w_pu=0.42, w_pg=0.5, l_pd=0.22, l_pu=0.42, l_pg=0.22)
    frame = columnslice.Frame(wider)
    print(f"a bitcell with 0.5 um access devices gives a slice of {frame.width} um")
    assert frame.width == pytest.approx(2 * bitcell.footprint(wider)[0])
    assert frame.bl == bitcell.frame(wider).bitline


def test_write_stacks_pair_up_on_shared_bitline_and_vss_strips():
    assert columnslice.stack_strips("BL", "wa", 2) == ["BL", "wa0", "VSS", "wa1", "BL"]
    strips = columnslice.stack_strips("BL", "wa", column.WRITE_STACKS)
    assert len(strips) == 2 * column.WRITE_STACKS + 1
    assert strips.count("BL") == column.WRITE_STACKS // 2 + 1
    gates = columnslice.stack_gates("WE_EN", "dn", column.WRITE_STACKS)
    assert len(gates) == len(strips) - 1
    # the enable gate stands next to each bitline strip, the data gate next to VSS
    for index, gate in enumerate(gates):
        beside = {strips[index], strips[index + 1]}
        assert ("BL" in beside) == (gate.net == "WE_EN")
        assert ("VSS" in beside) == (gate.net == "dn")


@pytest.mark.parametrize("stacks", [0, 3, 5])
def test_odd_or_no_write_stacks_fail(stacks):
    with pytest.raises(columnslice.SliceError, match="even count"):
        columnslice.stack_strips("BL", "wa", stacks)


def test_every_write_stack_is_in_the_device_table():
    for stem in ("WBL", "WDN", "WBLB", "WD"):
        assert len(columnslice.pick_all(stem)) == column.WRITE_STACKS
    with pytest.raises(KeyError):
        columnslice.pick("KBL", "NOSUCH")


def test_slice_ports_in_the_schematic_order(slice_layout):
    order = []
    for item in slice_layout.labels:
        if item.text not in order:
            order.append(item.text)
    assert order == column.ports()


def test_slice_bitlines_meet_the_array_at_its_bitline_tracks(sizes, slice_layout):
    cell = bitcell.frame(sizes["bitcell"])
    places = {item.text: (item.x0 + item.x1) / 2 for item in slice_layout.labels if item.text.startswith("BL")}
    print(places)
    assert places["BL0"] == pytest.approx(cell.bitline)
    assert places["BLB0"] == pytest.approx(cell.width - cell.bitline)
    assert places["BLB1"] == pytest.approx(cell.width + cell.bitline)
    assert places["BL1"] == pytest.approx(2 * cell.width - cell.bitline)
    top = max(item.y1 for item in slice_layout.labels)
    assert all(item.y1 == pytest.approx(top) for item in slice_layout.labels if item.text.startswith("BL"))


def test_inputs_and_outputs_leave_at_the_bottom(slice_layout):
    for item in slice_layout.labels:
        if item.text[0] in "DQ":
            assert item.y0 < 0.2, item


def test_strap_slice_carries_every_rail_and_both_supplies(slice_layout):
    strap = columnslice.strap(slice_layout, tapstrap.width(), tapstrap.SUPPLY_OFFSET)
    rails = [item for item in slice_layout.labels if item.layer == "m1"]
    for rail in rails:
        middle = (rail.y0 + rail.y1) / 2
        assert any(item.layer == "m1" and item.y0 <= middle <= item.y1 and item.x1 == pytest.approx(strap.width)
                   for item in strap.rects), rail.text
    assert sorted(item.text for item in strap.labels) == ["VDD", "VSS"]


# column_pair

def test_column_pair_window_and_ports(window):
    assert window.array.names == ["6", "7", "8", "9"]
    assert window.ports[:16] == [f"WL{row}" for row in range(16)]
    assert window.ports[16:] == ["D6", "D7", "D8", "D9", "Q6", "Q7", "Q8", "Q9", *column.SHARED]


def test_column_pair_refuses_another_window(sizes):
    other = array.Array("other", "bitcell", sizes["bitcell"], "tapstrap", 16, 4)
    with pytest.raises(ValueError, match="columns 6 to 9"):
        column.ColumnPair(other)


def test_slices_stand_under_their_columns_across_the_pitch_shift(window, slice_layout):
    strap = columnslice.strap(slice_layout, tapstrap.width(), tapstrap.SUPPLY_OFFSET)
    layout = column.draw_pair(window, slice_layout, strap)
    x0 = window.array.origin[0]
    slots = {slot.column: slot for slot in window.array.slots if slot.kind == rowplan.CELL}
    slices = sorted(item.x for item in layout.instances if item.cell == column.NAME)
    straps = sorted(item.x for item in layout.instances if item.cell == columnslice.STRAP_NAME)
    print(f"slices at {slices}, strap slices at {straps}")
    assert slices == pytest.approx([x0 + slots["6"].x, x0 + slots["8"].x])
    assert slices[1] - slices[0] == pytest.approx(slice_layout.width + tapstrap.width())
    assert len(straps) == 3
    labels = [item.text for item in layout.labels]
    assert labels == window.ports
