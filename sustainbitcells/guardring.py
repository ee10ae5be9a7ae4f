"""Substrate guard ring"""

from . import tech as rule
from .layout import Layout
from .sizing import on_grid

HALF_CONTACT = rule.CONTACT / 2
LEAST_WIDTH = round(rule.CONTACT + 2 * rule.TAP_ENCLOSE_CONTACT, 3)
LEAST_PITCH = round(max(rule.CONTACT + rule.CONTACT_SPACING, rule.MCON + rule.MCON_SPACING), 3)
DEFAULT_WIDTH = 0.30
DEFAULT_PITCH = 0.50

# Contact centres keep the tap enclosure from every edge. Along each arm the
# first and last contacts keep licon.7's longer enclosure from the outer
# corners, because there the tap ends on two adjacent sides.
EDGE = rule.TAP_ENCLOSE_CONTACT + HALF_CONTACT
END = rule.TAP_ENCLOSE_CONTACT_END + HALF_CONTACT


class RingError(ValueError):
    pass


def steps(value):
    return round(value / rule.GRID)


def spread(start, end, pitch):
    """Return grid centres from start to end, both included, at most one pitch apart.

    Where that spacing would break the least contact pitch, fewer and wider
    steps are taken, as long as the gap between contact edges stays within
    one pitch.
    """
    first, length = steps(start), steps(end) - steps(start)
    most, least = steps(pitch), steps(LEAST_PITCH)
    if length < 0:
        raise RingError(f"no room for contacts from {start:.3f} to {end:.3f} um")
    if length == 0:
        return [rule.snap(start)]
    count = -(-length // most)
    if length // count < least:
        count = length // least
        if count == 0 or -(-length // count) > most + steps(rule.CONTACT):
            raise RingError(f"contacts from {start:.3f} to {end:.3f} um cannot keep both the "
                            f"{LEAST_PITCH} um least pitch and a gap of at most {pitch} um")
    return [round((first + length * index // count) * rule.GRID, 3) for index in range(count + 1)]


class GuardRing:
    """A closed P+ tap ring to VSS around a box, with an optional N+ ring in n-well to VDD outside it.

    The box (x0, y0, x1, y1, in um) is the ring's hole, so whatever the ring
    guards must keep its own spacing to the box edges.
    """

    def __init__(self, x0, y0, x1, y1, width=DEFAULT_WIDTH, pitch=DEFAULT_PITCH, n_ring=False):
        # refuse what the rules forbid before anything is drawn
        for name, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1), ("width", width), ("pitch", pitch)):
            if not on_grid(value):
                raise RingError(f"ring {name} = {value} um is off the {rule.GRID} um grid")
        if x1 <= x0 or y1 <= y0:
            raise RingError(f"ring box ({x0}, {y0}) to ({x1}, {y1}) um is empty")
        if width < LEAST_WIDTH - 1e-9:
            raise RingError(f"ring width {width} um is below {LEAST_WIDTH} um, the tap contact (licon.1) "
                            f"with its tap enclosure (licon.5a) on both sides")
        if pitch < LEAST_PITCH - 1e-9:
            raise RingError(f"contact pitch {pitch} um is below {LEAST_PITCH} um, the larger of licon width "
                            f"and spacing (licon.1, licon.2) and mcon width and spacing (ct.1, ct.2)")
        self.box = tuple(rule.snap(value) for value in (x0, y0, x1, y1))
        self.width = rule.snap(width)
        self.pitch = rule.snap(pitch)
        self.n_ring = n_ring

        # lay out both rings now, so that a ring that cannot be contacted fails here
        self.p_tap = self.box
        self.p_contacts = self.ring_contacts(self.p_tap)
        outer = self.tap_outer(self.p_tap)
        if n_ring:
            self.nwell_width = rule.snap_up(max(rule.NWELL_WIDTH, self.width + 2 * rule.NWELL_ENCLOSE_NTAP))
            self.nwell_hole = tuple(round(value + sign * rule.PTAP_TO_NWELL, 3) for value, sign in zip(outer, (-1, -1, 1, 1)))
            inset = rule.snap((self.nwell_width - self.width) / 2)
            self.n_tap = tuple(round(value + sign * inset, 3) for value, sign in zip(self.nwell_hole, (-1, -1, 1, 1)))
            self.n_contacts = self.ring_contacts(self.n_tap)

    def tap_outer(self, hole):
        x0, y0, x1, y1 = hole
        return (x0 - self.width, y0 - self.width, x1 + self.width, y1 + self.width)

    def across(self):
        """Centre offsets of the contact rows from a ring's outer edge."""
        if self.width <= rule.CONTACT + self.pitch + 1e-9:
            return [rule.snap(steps(self.width) // 2 * rule.GRID)]
        try:
            return spread(EDGE, self.width - EDGE, self.pitch)
        except RingError as error:
            raise RingError(f"ring width {self.width} um: {error}") from None

    def ring_contacts(self, hole):
        """Return the contact centres of one ring around its hole."""
        x0, y0, x1, y1 = hole
        outer_x0, outer_y0, outer_x1, outer_y1 = self.tap_outer(hole)
        rows = self.across()
        inner = rows[-1]
        centres = []

        # bottom and top arms, corners included
        for x in spread(outer_x0 + END, outer_x1 - END, self.pitch):
            for offset in rows:
                centres += [(x, round(outer_y0 + offset, 3)), (x, round(outer_y1 - offset, 3))]

        # left and right arms between them
        for y in spread(outer_y0 + inner, outer_y1 - inner, self.pitch)[1:-1]:
            for offset in rows:
                centres += [(round(outer_x0 + offset, 3), y), (round(outer_x1 - offset, 3), y)]
        return sorted(set(centres))

    def outer_box(self):
        """Return the box that the ring and the implant or well that Magic grows around it take up."""
        if self.n_ring:
            return tuple(round(value + sign * self.nwell_width, 3) for value, sign in zip(self.nwell_hole, (-1, -1, 1, 1)))
        return tuple(round(value + sign * rule.IMPLANT_ENCLOSE_TAP, 3)
                     for value, sign in zip(self.tap_outer(self.p_tap), (-1, -1, 1, 1)))

    def arms(self, hole, width):
        x0, y0, x1, y1 = hole
        return [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]

    def paint(self, layout: Layout):
        """Paint the ring into a layout, around whatever it already holds."""
        rings = [("psd", "psc", self.p_tap, self.p_contacts)]
        if self.n_ring:
            rings.append(("nsd", "nsc", self.n_tap, self.n_contacts))
            for arm in self.arms(self.nwell_hole, self.nwell_width):
                layout.rect("nwell", *arm)
        for tap, contact, hole, centres in rings:
            for arm in self.arms(hole, self.width):
                for layer in (tap, "li", "m1"):
                    layout.rect(layer, *arm)
            for x, y in centres:
                layout.centred(contact, x, y, rule.CONTACT, rule.CONTACT)
                layout.centred("mcon", x, y, rule.MCON, rule.MCON)

    def label(self, layout: Layout):
        """Label VSS, and VDD where there is an N+ ring, on metal 1 of the bottom arm."""
        rings = [("VSS", "ground", self.p_tap)] + ([("VDD", "power", self.n_tap)] if self.n_ring else [])
        for text, use, hole in rings:
            x0, y0, x1, _ = hole
            middle_x = rule.snap((x0 + x1) / 2)
            middle_y = rule.snap(y0 - self.width / 2)
            layout.label(text, "m1", middle_x - 0.05, middle_y - 0.05, middle_x + 0.05, middle_y + 0.05, use)
