"""Dummy edge row and column positions"""

import re
import shutil

import pytest

from sustainbitcells import bitcell, rowplan, schematic, sizing, tapstrap
from sustainbitcells.build import dummy_row
from sustainbitcells.dummyrow import DummyRow
from sustainbitcells.tech import M1_SPACING


@pytest.fixture(scope="module")
def row():
    return dummy_row(sizing.load())


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def gap(a, b):
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    return max(dx, dy) if min(dx, dy) == 0 else (dx * dx + dy * dy) ** 0.5


def test_block_straps_hold_the_cut_strap_beside_the_replica():
    print("strap columns of 16 columns with a replica column")
    assert rowplan.block_straps() == {0: "strap", 1: "cut", 9: "strap", 17: "strap"}


def test_block_straps_without_replica():
    assert rowplan.block_straps(16, replica=False) == {0: "strap", 8: "strap", 16: "strap"}


def test_row_is_17_cells_and_4_straps_wide(row):
    cell_width = bitcell.footprint(sizing.load()["bitcell"])[0]
    layout = row.draw()
    assert layout.width == pytest.approx(17 * cell_width + 4 * tapstrap.width())
    kinds = [slot.kind for slot in row.slots]
    assert kinds.count("cell") == 17
    assert kinds.count("strap") == 3
    assert kinds.count("cut") == 1


def test_cells_alternate_within_each_run(row):
    runs, run = [], None
    for slot in row.slots:
        if slot.kind == "cell":
            if run is None:
                run = []
                runs.append(run)
            run.append(slot.flip_x)
        else:
            run = None
    assert [len(items) for items in runs] == [1, 8, 8]
    for items in runs:
        assert items == [index % 2 == 1 for index in range(len(items))]


def test_slots_abut_without_gaps(row):
    x = 0.0
    for slot in row.slots:
        assert slot.x == pytest.approx(x)
        x += slot.width


@pytest.mark.parametrize("straps, message", [
    ({0: "strap", 9: "strap", 17: "strap"}, "must be cut"),
    ({0: "strap", 1: "cut", 9: "strap"}, "both ends"),
    ({0: "cut", 1: "cut", 17: "strap"}, "both ends"),
    ({0: "strap", 1: "cut", 9: "strap", 18: "strap", 17: "strap"}, "outside"),
    ({0: "strap", 1: "wide", 17: "strap"}, "unknown strap"),
])
def test_bad_strap_positions_fail(straps, message):
    with pytest.raises(ValueError, match=message):
        rowplan.plan(1.98, 1.04, rowplan.column_names(16), straps)


def test_repeated_column_names_fail():
    with pytest.raises(ValueError, match="repeat"):
        rowplan.plan(1.98, 1.04, ["0", "0"], {0: "strap", 2: "strap"}, replica=False)


def test_empty_row_fails():
    with pytest.raises(ValueError, match="at least one"):
        rowplan.plan(1.98, 1.04, [], {0: "strap"}, replica=False)


def test_run_between_cut_straps_fails():
    sizes = sizing.load()["bitcell"]
    straps = {0: "strap", 1: "cut", 2: "cut", 17: "strap"}
    with pytest.raises(ValueError, match="no strap that ties"):
        DummyRow("probe", "bitcell", sizes, "tapstrap", straps=straps)


def test_ports_name_the_replica_and_every_column(row):
    ports = row.ports
    assert ports[:4] == ["RBL", "RBLB", "BL0", "BLB0"]
    assert ports[-4:] == ["BL15", "BLB15", "VDD", "VSS"]
    assert len(ports) == 36


def cell_shapes(sizes):
    """Return the bitcell's own rectangles by layer."""
    shapes = {}
    for item in bitcell.draw("bitcell", sizes).rects:
        shapes.setdefault(item.layer, []).append(item)
    return shapes


def test_ties_land_on_their_nodes_only(row):
    # The first cell is unflipped, so its ties are in the bitcell's frame.
    sizes = sizing.load()["bitcell"]
    frame = bitcell.frame(sizes)
    own = cell_shapes(sizes)
    layout = row.draw()
    first = row.slots[1]
    assert first.kind == "cell" and not first.flip_x
    inside = [item for item in layout.rects
              if item.x0 >= first.x - 1e-9 and item.x1 <= first.x + first.width + 1e-9]
    local = {item.layer: [] for item in inside}
    for item in inside:
        local[item.layer].append(type(item)(item.layer, round(item.x0 - first.x, 3), item.y0,
                                            round(item.x1 - first.x, 3), item.y1))
    mcons = [item for item in local["mcon"]]
    stubs = [item for item in local["m1"] if item.y1 == pytest.approx(frame.top)]
    assert len(mcons) == 1 and len(stubs) == 1
    mcon, stub = mcons[0], stubs[0]
    print(f"Q tie at {mcon}, QB stub at {stub}")

    # Q tie: on the pull-down's li and under the VSS rail, clear of other mcons
    n_mid = (frame.ndiff + frame.ndiff_top) / 2
    assert any(overlaps(mcon, item) for item in own["li"])
    rails = [item for item in own["m1"] if item.y0 < n_mid < item.y1 and item.x1 - item.x0 > frame.width]
    assert rails and all(item.y0 <= mcon.y0 and mcon.y1 <= item.y1 for item in rails[:1])
    assert all(gap(mcon, item) >= 0.19 for item in own["mcon"] if not overlaps(mcon, item))

    # QB stub: joins track one and the VDD rail, and keeps the m1 spacing to the rest
    touched = [item for item in own["m1"] if overlaps(stub, item)]
    assert len(touched) == 2
    for item in own["m1"]:
        if not overlaps(stub, item):
            assert gap(stub, item) >= M1_SPACING - 1e-9


def test_committed_schematic_ties_every_cell(row):
    text = row.schematic()
    assert (schematic.XSCHEM / "dummy_row.sch").read_text() == text
    assert len(re.findall(r"^C \{bitcell\.sym\}", text, re.M)) == 17
    assert " m=" not in text


def test_netlist_ties_wordline_and_nodes(tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    print("netlisting dummy_row")
    text = schematic.netlist("dummy_row", tmp_path).read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(lines) == 17
    for words in lines:
        # BL BLB WL VDD VSS VPB VNB Q QB
        assert words[3:10] == ["VSS", "VDD", "VSS", "VDD", "VSS", "VSS", "VDD"]
        assert words[-1] == "bitcell"
    assert lines[0][1:3] == ["RBL", "RBLB"]
    assert lines[16][1:3] == ["BL15", "BLB15"]
