"""Matched pair tests"""

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sustainbitcells import pair, ringcheck, schematic
from sustainbitcells.guardring import RingError
from sustainbitcells.magic import build
from sustainbitcells.pair import MatchedPair, PairError

ROOT = Path(__file__).resolve().parent.parent
GATE_LAYER = {"nfet": "nmoslvt", "pfet": "pmoslvt"}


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


def test_narrow_ring_is_refused_through_the_pair():
    with pytest.raises(RingError):
        MatchedPair(ring_width=0.245)


# finger order and placement
@pytest.mark.parametrize("fingers, expected", [(2, "DABBAD"), (4, "DABBAABBAD"), (6, "DABBAABBAABBAD")])
def test_finger_order_is_common_centroid(fingers, expected):
    order = pair.finger_order(fingers)
    assert "".join(order) == expected
    first, second = pair.centroids(order)
    assert first == second


@pytest.mark.parametrize("values", [dict(), dict(fingers=4, width=1.2, length=0.15, slice_width=4.0),
                                    dict(width=0.93, length=0.15, slice_width=8.0),
                                    dict(device="pfet", width=1.5, length=0.5, slice_width=4.5)])
def test_drawn_gate_centroids_of_a_and_b_coincide(values):
    cell = MatchedPair(**values)
    layout = cell.draw()
    along = (lambda item: (item.y0 + item.y1) / 2) if cell.stacked else (lambda item: (item.x0 + item.x1) / 2)
    gates = sorted((item for item in layout.rects if item.layer == GATE_LAYER[cell.device]), key=along)
    assert len(gates) == len(cell.order)
    places = {name: [along(gate) for gate, finger in zip(gates, cell.order) if finger == name] for name in "AB"}
    centres = {name: sum(items) / len(items) for name, items in places.items()}
    print(f"{''.join(cell.order)}: A at {centres['A']:.4f} um, B at {centres['B']:.4f} um, "
          f"{'stacked' if cell.stacked else 'side by side'}")
    assert centres["A"] == pytest.approx(centres["B"], abs=1e-9)
    across = cell.width if cell.stacked else cell.length
    assert all(item.x1 - item.x0 == pytest.approx(across) for item in gates)


def test_every_finger_has_one_source_and_one_drain_strip():
    for fingers in (2, 4, 6):
        order = pair.finger_order(fingers)
        nets = pair.strip_nets(order)
        for index, finger in enumerate(order):
            sides = {nets[index], nets[index + 1]}
            if finger == "D":
                assert sides == {"DA"}
            else:
                assert sides == {"S", "D" + finger}


def test_cell_fits_the_two_pitch_slice():
    cell = MatchedPair()
    layout = cell.draw()
    print(f"{cell.name}: {cell.cell_width:.3f} x {cell.cell_height:.3f} um in a {cell.slice_width:.3f} um slice")
    assert cell.slice_width == pytest.approx(2 * 1.98)
    assert cell.stacked
    assert layout.width <= cell.slice_width + 1e-9
    assert cell.ring.outer_box() == pytest.approx((0, 0, layout.width, layout.height))
    for item in layout.rects:
        assert 0 <= item.x0 and item.x1 <= layout.width and 0 <= item.y0 and item.y1 <= layout.height, item


def test_ports_are_labelled_on_metal_in_the_schematic_order():
    layout = MatchedPair().draw()
    assert [item.text for item in layout.labels] == list(pair.PORTS)
    assert {item.layer for item in layout.labels} == {"m1"}


def test_drawn_ring_passes_the_guard_ring_check(tmp_path):
    cell = MatchedPair()
    views = build(cell.draw(), tmp_path)
    print(f"drew {views['gds']}")
    assert ringcheck.main([str(views["gds"]), cell.name, "--pitch", str(cell.ring_pitch)]) == 0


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
    assert len(devices) == 6
    for name, drain, gate, source, body, length, width in devices:
        assert (float(length), float(width), body) == (0.84, 1.92, "VSS")
        if name.startswith("MD"):
            assert (drain, gate, source) == ("DA", "VSS", "DA")
        else:
            assert (drain, gate, source) == ("D" + name[1], "G" + name[1], "S")
    assert all("sky130_fd_pr__" in line for line in text.splitlines() if line.startswith("X"))
