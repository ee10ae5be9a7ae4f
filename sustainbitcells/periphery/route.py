"""Vias and wires of the periphery"""

from .. import tech as rule

HALF_CONTACT = rule.CONTACT / 2
VIA1_PAD = rule.VIA1 + 2 * rule.VIA1_ENCLOSE_END
VIA2 = 0.28                                   # via2.1a with via2.4, as Magic draws via2
VIA2_PAD_M2 = VIA2 + 2 * 0.045                # via2.4a less via2.4, in one direction
VIA2_PAD_M3 = VIA2 + 2 * 0.025                # met3.4
M3_WIDTH = 0.3                                # met3.1
M3_SPACING = 0.3                              # met3.2
M1_PAD = rule.MCON + 2 * rule.M1_ENCLOSE_MCON
M1_PAD_LONG = rule.MCON + 2 * rule.M1_ENCLOSE_MCON_END


def mcon(layout, x, y, long_x=False):
    """An mcon with its metal 1 pad, the pad's longer side along x or y."""
    layout.centred("mcon", x, y, rule.MCON, rule.MCON)
    if long_x:
        layout.centred("m1", x, y, M1_PAD_LONG, M1_PAD)
    else:
        layout.centred("m1", x, y, M1_PAD, M1_PAD_LONG)


def via1(layout, x, y, long_x=False):
    """A via1 with its metal 1 and metal 2 pads, their longer sides along x or y."""
    layout.centred("via1", x, y, rule.VIA1, rule.VIA1)
    size = (VIA1_PAD, rule.VIA1) if long_x else (rule.VIA1, VIA1_PAD)
    layout.centred("m1", x, y, *size)
    layout.centred("m2", x, y, *size)


def via2(layout, x, y, long_x=False):
    """A via2 with its metal 2 and metal 3 pads."""
    layout.centred("via2", x, y, VIA2, VIA2)
    layout.centred("m2", x, y, *((VIA2_PAD_M2, VIA2) if long_x else (VIA2, VIA2_PAD_M2)))
    layout.centred("m3", x, y, VIA2_PAD_M3, VIA2_PAD_M3)


def hline(layout, layer, x0, x1, y, width):
    layout.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(layout, layer, x, y0, y1, width):
    layout.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


VIA3 = 0.32                                   # via3.1 with via3.4, as Magic draws via3
VIA3_PAD_M3 = VIA3 + 2 * 0.03                 # via3.5 less via3.4, in one direction
VIA3_PAD_M4 = VIA3 + 2 * 0.005                # met4.3 less via3.4
M4_WIDTH = 0.3                                # met4.1


def via3(layout, x, y):
    """A via3 with its metal 3 and metal 4 pads."""
    layout.centred("via3", x, y, VIA3, VIA3)
    layout.centred("m3", x, y, VIA3, VIA3_PAD_M3)
    layout.centred("m4", x, y, VIA3_PAD_M4, VIA3_PAD_M4)
