"""Guard ring tests"""

import klayout.db as db
import pytest

from sustainbitcells import tech as rule
from sustainbitcells.guardring import LEAST_PITCH, LEAST_WIDTH, GuardRing, RingError
from sustainbitcells.layout import Layout


def nm(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def tap_ring(ring, hole):
    return box(*ring.tap_outer(hole)) - box(*hole)


def contact_squares(centres):
    half = rule.CONTACT / 2
    return db.Region([db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)) for x, y in centres])


def uncovered(ring, hole, centres):
    """Return the part of a tap ring that lies farther than half a pitch from every contact."""
    return tap_ring(ring, hole) - contact_squares(centres).sized(nm(ring.pitch / 2))


RINGS = [
    dict(x0=0, y0=0, x1=3.11, y1=7.51),
    dict(x0=0, y0=0, x1=3.11, y1=7.51, width=0.25, pitch=0.36),
    dict(x0=-1, y0=2, x1=0.5, y1=3.0, pitch=0.36),
    dict(x0=0, y0=0, x1=0.3, y1=0.3),
    dict(x0=0, y0=0, x1=2, y1=2, width=0.7),
    dict(x0=0, y0=0, x1=5, y1=1, width=1.0, pitch=0.4),
    dict(x0=0, y0=0, x1=4, y1=3, n_ring=True),
]


# refusals before any drawing
def test_ring_narrower_than_contact_and_enclosure_is_refused():
    print(f"least ring width {LEAST_WIDTH} um")
    assert LEAST_WIDTH == pytest.approx(0.25)
    with pytest.raises(RingError, match=r"licon\.1.*licon\.5a"):
        GuardRing(0, 0, 2, 2, width=0.245)
    GuardRing(0, 0, 2, 2, width=0.25)


def test_pitch_below_least_contact_pitch_is_refused():
    print(f"least contact pitch {LEAST_PITCH} um")
    assert LEAST_PITCH == pytest.approx(0.36)
    with pytest.raises(RingError, match=r"ct\.2"):
        GuardRing(0, 0, 2, 2, pitch=0.355)
    GuardRing(0, 0, 2, 2, pitch=0.36)


@pytest.mark.parametrize("values", [dict(x0=0.0025), dict(width=0.302), dict(x1=-1), dict(y1=0)])
def test_off_grid_or_empty_ring_is_refused(values):
    arguments = {"x0": 0, "y0": 0, "x1": 2, "y1": 2, **values}
    with pytest.raises(RingError):
        GuardRing(**arguments)


def test_ring_too_wide_for_one_row_and_too_narrow_for_two_is_refused():
    with pytest.raises(RingError, match="least pitch"):
        GuardRing(0, 0, 2, 2, width=0.55, pitch=0.36)


def test_side_that_no_contact_spacing_can_span_is_refused():
    # 0.6 um between the rows of the bottom and top arms is too long for one
    # gap of 0.36 um and too short for two contact spacings of 0.36 um
    with pytest.raises(RingError, match="least pitch"):
        GuardRing(0, 0, 2, 0.3, pitch=0.36)


# contacts
@pytest.mark.parametrize("values", RINGS)
def test_every_point_of_the_ring_is_within_half_a_pitch_of_a_contact(values):
    ring = GuardRing(**values)
    rings = [(ring.p_tap, ring.p_contacts)] + ([(ring.n_tap, ring.n_contacts)] if ring.n_ring else [])
    for hole, centres in rings:
        print(f"{values}: {len(centres)} contacts around {hole}")
        assert uncovered(ring, hole, centres).is_empty()

        # every contact keeps its tap enclosure and the mcon spacing
        squares = contact_squares(centres)
        assert (squares - tap_ring(ring, hole).sized(-nm(rule.TAP_ENCLOSE_CONTACT))).is_empty()
        assert squares.merged().count() == len(centres)
        assert squares.space_check(nm(rule.MCON_SPACING)).is_empty()


def test_a_missing_contact_leaves_a_stretch_uncovered():
    ring = GuardRing(0, 0, 3, 3)
    centres = ring.p_contacts
    for index in (0, len(centres) // 2):
        fewer = centres[:index] + centres[index + 1:]
        assert not uncovered(ring, ring.p_tap, fewer).is_empty()


def test_corners_hold_contacts():
    ring = GuardRing(0, 0, 3, 3)
    for corner_x, corner_y in ((-0.3, -0.3), (3.0, -0.3), (-0.3, 3.0), (3.0, 3.0)):
        corner = box(corner_x, corner_y, corner_x + 0.3, corner_y + 0.3)
        assert not (contact_squares(ring.p_contacts) & corner).is_empty(), (corner_x, corner_y)


# painted shapes
def painted(ring, layer):
    layout = Layout("probe", 10, 10)
    ring.paint(layout)
    return db.Region([db.Box(nm(item.x0), nm(item.y0), nm(item.x1), nm(item.y1))
                      for item in layout.rects if item.layer == layer]).merged()


def test_painted_ring_is_one_closed_polygon_with_a_hole():
    ring = GuardRing(0, 0, 3.11, 7.51)
    for layer in ("psd", "li", "m1"):
        shapes = painted(ring, layer)
        assert shapes.count() == 1
        polygon = next(iter(shapes.each()))
        assert polygon.holes() == 1, layer
        assert (shapes ^ tap_ring(ring, ring.p_tap)).is_empty()
    assert painted(ring, "psc").count() == painted(ring, "mcon").count() == len(ring.p_contacts)


def test_outer_box_takes_in_the_implant():
    ring = GuardRing(0.425, 0.425, 3.535, 7.935)
    assert ring.outer_box() == pytest.approx((0, 0, 3.96, 8.36))


def test_n_ring_sits_in_its_own_well_outside_the_p_ring():
    ring = GuardRing(0, 0, 4, 3, n_ring=True)
    well = painted(ring, "nwell")
    assert well.count() == 1 and next(iter(well.each())).holes() == 1
    assert ring.nwell_width >= rule.NWELL_WIDTH
    p_outer = box(*ring.tap_outer(ring.p_tap))
    assert p_outer.separation_check(well, nm(rule.PTAP_TO_NWELL)).is_empty()
    assert (painted(ring, "nsd") - well.sized(-nm(rule.NWELL_ENCLOSE_NTAP))).is_empty()
    outer = well.bbox()
    assert ring.outer_box() == pytest.approx((outer.left / 1000, outer.bottom / 1000, outer.right / 1000, outer.top / 1000))

