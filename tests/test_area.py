"""Bitcell footprint against the drawn cells"""

import re
from pathlib import Path

import pytest

from sustainbitcells import bitcell, sizing
from sustainbitcells.build import BITCELLS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DIFF = (65, 20)
MET1 = (68, 20)


def lef_size(cell):
    path = BUILD / "lef" / f"{cell}.lef"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make layouts")
    match = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text(), re.M)
    if not match:
        pytest.fail(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def layer_box(cell, layer):
    import klayout.db as db

    path = BUILD / "gds" / f"{cell}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make layouts")
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        pytest.fail(f"{path}: no layer {layer}")
    box = layout.top_cell().dbbox_per_layer(index)
    return box.left, box.bottom, box.right, box.top


@pytest.mark.parametrize("cell", BITCELLS)
def test_footprint_matches_drawn_cell(cell):
    width, height, area = bitcell.footprint(sizing.load()[cell])
    print(f"{cell}: {width:.3f} x {height:.3f} um = {area:.4f} um2")
    assert lef_size(cell) == pytest.approx((width, height), abs=1e-4)

    # shared contacts and rails sit on the edges the footprint gives
    left, bottom, right, _ = layer_box(cell, DIFF)
    assert left == pytest.approx(-bitcell.DIFF_END, abs=1e-4)
    assert right == pytest.approx(width + bitcell.DIFF_END, abs=1e-4)
    assert bottom == pytest.approx(-bitcell.DIFF_END, abs=1e-4)
    rail_top = layer_box(cell, MET1)[3]
    assert rail_top == pytest.approx(height + bitcell.M1_TRACK / 2, abs=1e-4)


def test_footprint_grows_with_every_length():
    base = sizing.load()["bitcell_minl"]
    area = bitcell.footprint(base)[2]
    for change in ({"l_pu": 0.45}, {"l_pg": 0.25}, {"l_pd": 0.25, "l_pu": 0.45}):
        longer = sizing.Sizes(**{**base.__dict__, **change})
        assert bitcell.footprint(longer)[2] > area, change


def test_pull_down_past_pull_up_is_refused():
    base = sizing.load()["bitcell_minl"]
    with pytest.raises(ValueError, match="cross-couple"):
        bitcell.footprint(sizing.Sizes(**{**base.__dict__, "l_pd": 0.25}))


def test_largest_uniform_upsize_is_last_within_limit():
    base = sizing.load()["bitcell_minl"]
    base_area = bitcell.footprint(base)[2]
    upsize = bitcell.largest_uniform_upsize(base, 1.10)
    within = bitcell.footprint(bitcell.uniform_upsize(base, upsize))[2] / base_area
    past = bitcell.footprint(bitcell.uniform_upsize(base, upsize + 0.005))[2] / base_area
    print(f"largest uniform upsize {upsize:.3f} um: ratio {within:.4f}, next step {past:.4f}")
    assert within <= 1.10 < past


def test_largest_uniform_upsize_limits():
    base = sizing.load()["bitcell_minl"]
    with pytest.raises(ValueError):
        bitcell.largest_uniform_upsize(base, 0.99)
    with pytest.raises(ValueError):
        bitcell.largest_uniform_upsize(base, 10.0, stop=0.05)


def test_width_below_model_bin_fails():
    base = sizing.load()["bitcell_minl"]
    with pytest.raises(ValueError):
        bitcell.footprint(sizing.Sizes(**{**base.__dict__, "w_pg": 0.41}))
