"""Well-tap and strap cell"""

from . import tech as rule
from .bitcell import DIFF_END, HALF_CONTACT, LI_LONG_HALF, M1_TRACK, VIA_HALF, WORDLINE_M1, frame
from .layout import Layout
from .sizing import Sizes

TAP_HALF_NARROW = HALF_CONTACT + rule.DIFF_ENCLOSE_CONTACT
TAP_HALF_LONG = HALF_CONTACT + rule.TAP_ENCLOSE_CONTACT_END

# the metal 2 supply straps stand this far either side of the strap's centre, VSS left and VDD right
SUPPLY_OFFSET = rule.M2_SPACING / 2 + VIA_HALF


def width():
    """Width that keeps the taps clear of the bitcell diffusion that reaches across the edge."""
    clear = DIFF_END + rule.DIFF_SPACING
    return rule.snap_up(2 * (clear + TAP_HALF_NARROW))


def draw(name: str, sizes: Sizes, wordline=True) -> Layout:
    """Draw the strap cell at the height of the bitcell with these sizes.

    Without the wordline feedthrough the strap cuts the wordline, as between
    the replica column and column 0.
    """
    cell = frame(sizes)
    top = cell.top
    span = width()
    centre = span / 2
    layout = Layout(name, span, top, site=f"{name}_site")
    n_mid = cell.n_mid
    wordline_m1 = WORDLINE_M1

    # wells at the bitcell's rows, the n-well reaching past the shared N+ tap
    nwell_top = top + TAP_HALF_LONG + rule.NWELL_ENCLOSE_NTAP
    layout.rect("nwell", 0, cell.nwell, span, rule.snap_up(nwell_top))
    layout.rect("pwell", 0, 0, span, cell.nwell)

    # P+ tap to VSS on the bottom edge and N+ tap to VDD on the top edge
    # Both taps are shared with the mirrored row. Kept on the edges, their
    # implants never face a neighbour's implant of the same type across the
    # gap between the bitcell's N+ and P+ bands.
    layout.centred("psd", centre, 0, 2 * TAP_HALF_NARROW, 2 * TAP_HALF_LONG)
    layout.centred("psc", centre, 0, rule.CONTACT, rule.CONTACT)
    layout.rect("li", centre - HALF_CONTACT, -LI_LONG_HALF, centre + HALF_CONTACT, n_mid + HALF_CONTACT)
    layout.centred("mcon", centre, n_mid, rule.MCON, rule.MCON)
    layout.centred("nsd", centre, top, 2 * TAP_HALF_NARROW, 2 * TAP_HALF_LONG)
    layout.centred("nsc", centre, top, rule.CONTACT, rule.CONTACT)
    layout.centred("li", centre, top, rule.CONTACT, 2 * LI_LONG_HALF)
    layout.centred("mcon", centre, top, rule.MCON, rule.MCON)

    # rails and wordline feedthrough on metal 1
    if wordline:
        layout.rect("m1", 0, wordline_m1, span, wordline_m1 + M1_TRACK)
    layout.rect("m1", 0, n_mid - M1_TRACK / 2, span, n_mid + M1_TRACK / 2)
    layout.rect("m1", 0, top - M1_TRACK / 2, span, top + M1_TRACK / 2)

    # straps on metal 2, each dropped to its rail
    offset = SUPPLY_OFFSET
    pad = rule.VIA1 + 2 * rule.VIA1_ENCLOSE_END
    for x, y in ((centre - offset, n_mid), (centre + offset, top)):
        layout.centred("m1", x, y, pad, rule.VIA1)
        layout.centred("via1", x, y, rule.VIA1, rule.VIA1)
        layout.rect("m2", x - VIA_HALF, -VIA_HALF - rule.M2_ENCLOSE_VIA1_END, x + VIA_HALF, top + VIA_HALF + rule.M2_ENCLOSE_VIA1_END)

    # ports
    wordline_mid = wordline_m1 + M1_TRACK / 2
    layout.label("VDD", "m1", centre - 0.05, top - 0.1, centre + 0.05, top, "power")
    layout.label("VSS", "m1", centre - 0.05, n_mid - 0.05, centre + 0.05, n_mid + 0.05, "ground")
    if wordline:
        layout.label("WL", "m1", 0.02, wordline_mid - 0.05, 0.12, wordline_mid + 0.05)
    return layout
