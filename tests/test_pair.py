"""Matched pair tests"""

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from benchtools import require
from sustainbitcells import netcap, pair, ringcheck, schematic, tech
from sustainbitcells.guardring import RingError
from sustainbitcells.magic import build
from sustainbitcells.pair import MatchedPair, PairError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / f"{pair.NAME}.spice"
GATE_LAYER = {"nfet": "nmoslvt", "pfet": "pmoslvt"}
DIFFUSION_LAYER = {"nfet": "ndiff", "pfet": "pdiff"}
DRAWN = [dict(), dict(fingers=4, width=1.2, length=0.15, slice_width=4.0),
         dict(width=0.93, length=0.15, slice_width=8.0),
         dict(device="pfet", width=1.5, length=0.5, slice_width=4.5)]


# refusals before any drawing
@pytest.mark.parametrize("values, words", [
    (dict(width=0.415), "below the 0.42 um"),
    (dict(length=0.145), "below the 0.15 um"),
    (dict(device="pfet", length=0.345), "below the 0.35 um"),
    (dict(width=1.921), "off the 0.005 um grid"),
    (dict(length=0.842), "off the 0.005 um grid"),
    (dict(fingers=3), "even count"),
    (dict(fingers=1), "even count"),
    (dict(fingers=0), "even count"),
    (dict(device="nfet_hvt"), "none of"),
])
def test_sizes_that_break_the_models_or_the_centroid_are_refused(values, words):
    with pytest.raises(PairError, match=words):
        MatchedPair(**values)


def test_least_sizes_are_drawn_where_the_slice_allows():
    MatchedPair(width=0.93, length=0.15, slice_width=8.0)
    MatchedPair(device="pfet", width=1.0, length=0.35, slice_width=3.96)


def test_width_too_narrow_for_the_straps_is_refused():
    with pytest.raises(PairError, match="at least 0.93 um"):
        MatchedPair(width=0.42, length=0.15, slice_width=8.0)


def test_pair_too_wide_for_a_one_pitch_slice_is_refused():
    one_pitch = pair.column_slice(1)
    print(f"one column pitch {one_pitch} um")
    with pytest.raises(PairError, match="fits no"):
        MatchedPair(slice_width=one_pitch)


@pytest.mark.parametrize("fingers", [1, 3, 5, 7])
def test_odd_finger_count_is_refused(fingers):
    for make in (pair.finger_islands, pair.finger_order, lambda count: MatchedPair(fingers=count)):
        with pytest.raises(PairError, match="even count"):
            make(fingers)


def test_narrow_ring_is_refused_through_the_pair():
    with pytest.raises(RingError):
        MatchedPair(ring_width=0.245)


# finger order and placement
@pytest.mark.parametrize("fingers, expected", [(2, "DABD DBAD"), (4, "DABD DBAD DABD DBAD"),
                                               (6, "DABD DBAD DABD DBAD DABD DBAD")])
def test_islands_alternate_in_a_common_centroid(fingers, expected):
    islands = pair.finger_islands(fingers)
    assert " ".join("".join(island) for island in islands) == expected
    order = pair.finger_order(fingers)
    assert "".join(order) == expected.replace(" ", "")
    first, second = pair.centroids(order)
    print(f"{fingers} fingers: {expected}, A and B centred on finger {first}")
    assert first == second


def along_of(cell):
    if cell.stacked:
        return lambda item: (item.y0 + item.y1) / 2
    return lambda item: (item.x0 + item.x1) / 2


@pytest.mark.parametrize("values", DRAWN)
def test_drawn_gate_centroids_of_a_and_b_coincide(values):
    cell = MatchedPair(**values)
    layout = cell.draw()
    along = along_of(cell)
    gates = sorted((item for item in layout.rects if item.layer == GATE_LAYER[cell.device]), key=along)
    assert len(gates) == len(cell.order)
    places = {name: [along(gate) for gate, finger in zip(gates, cell.order) if finger == name] for name in "AB"}
    centres = {name: sum(items) / len(items) for name, items in places.items()}
    print(f"{''.join(cell.order)}: A at {centres['A']:.4f} um, B at {centres['B']:.4f} um, "
          f"{'stacked' if cell.stacked else 'side by side'}")
    assert centres["A"] == pytest.approx(centres["B"], abs=1e-9)
    across = cell.width if cell.stacked else cell.length
    assert all(item.x1 - item.x0 == pytest.approx(across) for item in gates)


@pytest.mark.parametrize("values", DRAWN)
def test_islands_are_parted_by_at_least_the_diffusion_spacing(values):
    cell = MatchedPair(**values)
    layout = cell.draw()
    along = along_of(cell)
    low, high = (("y0", "y1") if cell.stacked else ("x0", "x1"))
    islands = sorted((item for item in layout.rects if item.layer == DIFFUSION_LAYER[cell.device]), key=along)
    gates = [along(item) for item in layout.rects if item.layer == GATE_LAYER[cell.device]]
    assert len(islands) == cell.fingers
    gaps = [round(getattr(second, low) - getattr(first, high), 3) for first, second in zip(islands, islands[1:])]
    print(f"{cell.fingers} islands, gaps {gaps} um")
    assert all(gap >= tech.DIFF_SPACING - 1e-9 for gap in gaps)
    for island in islands:
        inside = [place for place in gates if getattr(island, low) < place < getattr(island, high)]
        assert len(inside) == len(pair.ISLANDS[0])


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_every_finger_has_one_source_and_one_drain_strip(fingers):
    for island in pair.finger_islands(fingers):
        nets = pair.strip_nets(island)
        assert len(nets) == len(island) + 1
        for index, finger in enumerate(island):
            sides = {nets[index], nets[index + 1]}
            if finger == "D":
                assert len(sides) == 1 and sides <= {"DA", "DB"}
            else:
                assert sides == {"S", "D" + finger}


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_both_drains_own_as_many_shared_and_end_strips(fingers):
    counts = {net: {"end": 0, "shared": 0} for net in ("DA", "DB")}
    for island in pair.finger_islands(fingers):
        nets = pair.strip_nets(island)
        for place, net in enumerate(nets):
            if net in counts:
                counts[net]["end" if place in (0, len(nets) - 1) else "shared"] += 1
    print(f"{fingers} fingers: {counts}")
    assert counts["DA"] == counts["DB"] == {"end": fingers, "shared": fingers}


def test_default_pair_strips():
    cell = MatchedPair()
    assert cell.nets == ["DA", "DA", "S", "DB", "DB", "DB", "DB", "S", "DA", "DA"]
    assert len(cell.strip_centres()) == len(cell.nets)


def test_cell_fits_the_two_pitch_slice():
    cell = MatchedPair()
    layout = cell.draw()
    print(f"{cell.name}: {cell.cell_width:.3f} x {cell.cell_height:.3f} um in a {cell.slice_width:.3f} um slice")
    assert cell.slice_width == pytest.approx(2 * 1.98)
    assert cell.stacked
    assert len(cell.rungs) == cell.fingers - 1
    assert MatchedPair(device="pfet", width=1.5, length=0.5, slice_width=4.5).rungs == []
    assert layout.width <= cell.slice_width + 1e-9
    assert cell.ring.outer_box() == pytest.approx((0, 0, layout.width, layout.height))
    for item in layout.rects:
        assert 0 <= item.x0 and item.x1 <= layout.width and 0 <= item.y0 and item.y1 <= layout.height, item


def test_ports_are_labelled_on_metal_in_the_schematic_order():
    layout = MatchedPair().draw()
    assert [item.text for item in layout.labels] == list(pair.PORTS)
    assert {item.layer for item in layout.labels} == {"m1"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cell = MatchedPair()
    views = build(cell.draw(), tmp_path_factory.mktemp("matched_pair"))
    print(f"drew {views['gds']}")
    return cell, views["gds"]


def test_drawn_ring_passes_the_guard_ring_check(drawn):
    cell, gds = drawn
    assert ringcheck.main([str(gds), cell.name, "--pitch", str(cell.ring_pitch)]) == 0


def test_ring_and_its_rungs_hold_each_island_in_its_own_hole(drawn):
    cell, gds = drawn
    _, regions = ringcheck.read_cell(gds, cell.name)
    ptap = ((regions["tap"] & regions["psdm"]) - regions["nwell"]).merged(True, 0)
    rings = list(ptap.each())
    assert len(rings) == 1
    holes = [ringcheck.kdb.Region(ringcheck.kdb.Polygon(list(rings[0].each_point_hole(index))))
             for index in range(rings[0].holes())]
    islands = [(regions["diff"] & hole).merged().count() for hole in holes]
    print(f"{len(holes)} holes in the P+ tap, holding {islands} islands")
    assert islands == [1] * cell.fingers


def test_pair_without_its_ring_fails_the_guard_ring_check(tmp_path, capsys):
    cell = MatchedPair(name="matched_pair_bare")
    layout = cell.draw()
    layout.rects = [item for item in layout.rects if item.layer not in ("psd", "psc")]
    layout.labels = [item for item in layout.labels if item.text != "VSS"]
    views = build(layout, tmp_path)
    assert ringcheck.main([str(views["gds"]), cell.name]) != 0
    assert "guard ring" in capsys.readouterr().out


# Pelgrom estimate
def test_pelgrom_estimate_against_hand_values():
    # Each finger has sigma(Vt) = 5.456 mV um / sqrt(W L) and a device averages
    # its fingers, so sigma of A - B = sqrt(2) * 5.456 / sqrt(W L fingers) mV.
    # W = 1.92, L = 0.84, 2 fingers: sqrt(1.92 * 0.84 * 2) = sqrt(3.2256) = 1.796
    # and sqrt(2) * 5.456 / 1.796 = 7.7160 / 1.796 = 4.2962 mV.
    assert pair.mismatch_coefficient("nfet_01v8_lvt") == 5.456e-3
    assert pair.pelgrom_sigma_mv("nfet_01v8_lvt", 1.92, 0.84, 2) == pytest.approx(4.2962, abs=1e-4)
    assert MatchedPair().pelgrom_sigma_mv() == pytest.approx(4.2962, abs=1e-4)

    # W = 1, L = 0.5, 4 fingers: sqrt(2) * 5.456 / sqrt(2) = 5.456 mV
    assert pair.pelgrom_sigma_mv("nfet_01v8_lvt", 1.0, 0.5, 4) == pytest.approx(5.456, abs=1e-6)

    # pfet: 10.89 mV um, W = 1, L = 1, 2 fingers: sqrt(2) * 10.89 / sqrt(2) = 10.89 mV
    assert pair.pelgrom_sigma_mv("pfet_01v8_lvt", 1.0, 1.0, 2) == pytest.approx(10.89, abs=1e-6)


@pytest.fixture
def models(tmp_path):
    """A copy of the kit's two model files that a test may damage."""
    folder = pair.models_folder()
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(folder / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_pelgrom_estimate_reads_a_copy_of_the_kit(models):
    assert pair.pelgrom_sigma_mv("nfet_01v8_lvt", 1.92, 0.84, 2, models) == pytest.approx(4.2962, abs=1e-4)


def test_garbled_mismatch_constant_fails(models):
    edit(models / "models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03",
         "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4x6e-03")
    with pytest.raises(PairError, match="not a number"):
        pair.pelgrom_sigma_mv("nfet_01v8_lvt", 1.92, 0.84, 2, models)


def test_missing_mismatch_constant_fails(models):
    edit(models / "models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03",
         "sw_mm_vth0_retired = 5.456e-03")
    with pytest.raises(PairError, match="missing"):
        pair.pelgrom_sigma_mv("nfet_01v8_lvt", 1.92, 0.84, 2, models)


def test_changed_mismatch_form_fails(models):
    edit(models / "models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n\n\n\n\n.model nlowvt_model.1",
         "AGAUSS(0,1.0,1)/sqrt(l*mult)}\n\n\n\n\n.model nlowvt_model.1")
    with pytest.raises(PairError, match="no longer reads"):
        pair.pelgrom_sigma_mv("nfet_01v8_lvt", 1.92, 0.84, 2, models)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(PairError, match="cannot read"):
        pair.mismatch_coefficient("nfet_01v8_lvt", tmp_path)


# sign-off rows
def test_goal_estimate_and_width_row_follow_the_generator():
    rows = tomllib.loads((ROOT / "signoff" / "pair.toml").read_text())
    goal = next(item for item in rows["goal"] if item["figure"] == "pair_sigma_over_pelgrom_tt")
    written = float(re.fullmatch(r"spec\.pair_offset_sigma_tt / ([\d.]+)", goal["value"]).group(1))
    estimate = MatchedPair().pelgrom_sigma_mv()
    print(f"goal divides by {written} mV, the estimate is {estimate:.4f} mV")
    assert written == round(estimate, 3)
    assert (goal["min"], goal["max"]) == (0.8, 1.25)
    width = next(item for item in rows["spec"] if item["name"] == "pair_width")
    assert width["figure"] == "matched_pair.width_um"
    assert width["max"] == pair.column_slice()
    assert not {"corner", "library", "kind", "kit"} & rows.keys()


# schematic and symbol
def test_committed_schematic_and_symbol_are_current():
    print("comparing xschem/matched_pair.sch and .sym with a fresh generation")
    for name, text in pair.files().items():
        assert (ROOT / "xschem" / name).read_text() == text, name
    assert schematic.main(["--check"]) == 0


def test_schematic_holds_one_kit_device_a_finger_and_no_m():
    cell = MatchedPair()
    text = (ROOT / "xschem" / f"{cell.name}.sch").read_text()
    devices = re.findall(r"^C \{sky130_fd_pr/nfet_01v8_lvt\.sym\} .*?\{name=(\w+)\n(.*?)\}", text, re.M | re.S)
    assert [name[1] for name, _ in devices] == cell.order
    for _, body in devices:
        assert "L=0.84\nW=1.92\nnf=1\nmult=1\n" in body
    assert not re.search(r"(?<![\w])m\s*=", text)
    assert pair.GENERATED in text
    assert pair.GENERATED in (ROOT / "xschem" / f"{cell.name}.sym").read_text()


def test_netlist_keeps_port_order_and_shorted_dummies(tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    path = schematic.netlist(pair.NAME, tmp_path, ROOT / "xschem" / f"{pair.NAME}.sch")
    text = path.read_text()
    assert f".subckt {pair.NAME} {' '.join(pair.PORTS)}" in text
    devices = re.findall(r"^X(M[ABD]\d) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8_lvt L=(\S+) W=(\S+)", text, re.M)
    print("\n".join(" ".join(device) for device in devices))
    assert len(devices) == 8
    dummies = []
    for name, drain, gate, source, body, length, width in devices:
        assert (float(length), float(width), body) == (0.84, 1.92, "VSS")
        if name.startswith("MD"):
            assert (gate, source) == ("VSS", drain)
            dummies.append(drain)
        else:
            assert (drain, gate, source) == ("D" + name[1], "G" + name[1], "S")
    assert sorted(dummies) == ["DA", "DA", "DB", "DB"]
    assert all("sky130_fd_pr__" in line for line in text.splitlines() if line.startswith("X"))


# balance of the extracted pair
MIRROR = {"GA": "GB", "GB": "GA"}
TOLERANCE = 0.10


def junctions(text):
    """Return {net: {"area": um2, "perimeter": um}} summed over the drain and source sides of every device."""
    found = {}
    for line in netcap.lines(text):
        if line[0] not in "xX":
            continue
        fields = line.split()
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        for node, side in ((fields[1], "d"), (fields[3], "s")):
            totals = found.setdefault(node, {"area": 0.0, "perimeter": 0.0})
            totals["area"] += netcap.value(values[f"a{side}"])
            totals["perimeter"] += netcap.value(values[f"p{side}"])
    return found


def couplings(text, net):
    """Return {other net: F} of the wiring between one net and each other net."""
    found = {}
    for _, first, second, farads in netcap.capacitors(text):
        if net in (first, second) and first != second:
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + farads
    return found


def imbalance(text):
    """Return the lines on which DA and DB differ: junctions at all, wiring by more than the tolerance.

    The wiring of DA to a gate is held to that of DB to the other gate.
    """
    misses = []
    sides = junctions(text)
    for key in ("area", "perimeter"):
        first, second = (sides.get(net, {}).get(key, 0.0) for net in ("DA", "DB"))
        print(f"junction {key}: DA {first:.4f}, DB {second:.4f}")
        if first == 0 or first != pytest.approx(second, rel=1e-9):
            misses.append(f"junction {key}: DA {first:.4f}, DB {second:.4f}")
    wiring = {net: couplings(text, net) for net in ("DA", "DB")}
    for other in sorted(set(wiring["DA"]) - {"DB"}):
        counterpart = MIRROR.get(other, other)
        first, second = wiring["DA"][other] * 1e15, wiring["DB"].get(counterpart, 0.0) * 1e15
        print(f"wiring: DA-{other} {first:.4f} fF, DB-{counterpart} {second:.4f} fF")
        if abs(first - second) > TOLERANCE * max(first, second):
            misses.append(f"DA-{other} {first:.4f} fF against DB-{counterpart} {second:.4f} fF")
    if set(wiring["DB"]) - {"DA"} != {MIRROR.get(other, other) for other in set(wiring["DA"]) - {"DB"}}:
        misses.append(f"DA couples to {sorted(wiring['DA'])} and DB to {sorted(wiring['DB'])}")
    return misses


@pytest.fixture(scope="module")
def extracted():
    require(EXTRACTED)
    return EXTRACTED.read_text()


def test_extracted_drains_are_balanced(extracted):
    assert f".subckt {pair.NAME} {' '.join(pair.PORTS)}" in extracted
    assert sum(1 for line in netcap.lines(extracted) if line[0] in "xX") == len(MatchedPair().order)
    assert imbalance(extracted) == []


def test_balance_check_catches_more_wiring_on_one_drain(extracted):
    extra = extracted.replace(".ends", "Cextra DA VSS 0.2f\n.ends", 1)
    misses = imbalance(extra)
    print(misses)
    assert any("DA-VSS" in line for line in misses)


def test_balance_check_catches_more_junction_on_one_drain(extracted):
    line = next(line for line in netcap.lines(extracted) if line[0] in "xX" and line.split()[1] == "DA")
    grown = line.replace(" ad=", " ad=1", 1)
    misses = imbalance(extracted.replace(line, grown, 1))
    print(misses)
    assert any(line.startswith("junction area") for line in misses)
