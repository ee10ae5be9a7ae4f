"""6T bitcell generator"""

from dataclasses import dataclass, replace

from . import tech as rule
from .layout import Layout
from .sizing import Sizes

HALF_CONTACT = rule.CONTACT / 2
GATE_START = HALF_CONTACT + rule.CONTACT_TO_GATE
POLY_PAD_HALF = HALF_CONTACT + rule.POLY_ENCLOSE_CONTACT
POLY_PAD_LONG_HALF = HALF_CONTACT + rule.POLY_ENCLOSE_CONTACT_END
LI_LONG_HALF = HALF_CONTACT + rule.LI_ENCLOSE_CONTACT_END
DIFF_END = HALF_CONTACT + rule.DIFF_ENCLOSE_CONTACT
M1_TRACK = rule.MCON + 2 * rule.M1_ENCLOSE_MCON
M1_TRACK_WIDE = rule.MCON + 2 * rule.M1_ENCLOSE_MCON_END
VIA_HALF = rule.VIA1 / 2
WORDLINE_M1 = VIA_HALF + rule.VIA1_ENCLOSE_END + rule.M1_SPACING


@dataclass(frozen=True)
class Frame:
    """Positions of one bitcell drawing, in um from its lower left corner."""

    sizes: Sizes
    half: float
    top: float
    gate_right_n: float
    gate_right_p: float
    q_n: float
    q_p: float
    leg: float
    bitline: float
    gate_pc: float
    wordline_pc: float
    wordline_pad_top: float
    ndiff: float
    ndiff_top: float
    inverter_pc: float
    pdiff: float
    nwell: float
    nwell_top: float
    track_one: float
    track_two: float

    @property
    def width(self):
        return round(2 * self.half, 3)

    @property
    def area(self):
        return round(self.width * self.top, 6)

    @property
    def n_mid(self):
        """Height of the VSS rail, across the middle of the pull-down diffusion."""
        return (self.ndiff + self.ndiff_top) / 2


def frame(sizes: Sizes) -> Frame:
    """Work out the cell's positions from its sizes, without drawing."""
    for name in ("w_pd", "w_pu", "w_pg"):
        if getattr(sizes, name) < rule.LVT_WIDTH:
            raise ValueError(f"{name} = {getattr(sizes, name)} um is below the lvt models' {rule.LVT_WIDTH} um")
    if sizes.l_pd < rule.NFET_LENGTH or sizes.l_pg < rule.NFET_LENGTH:
        raise ValueError("nfet lengths must be at least 0.15 um")
    if sizes.l_pu < rule.PFET_LENGTH:
        raise ValueError("pfet length must be at least 0.35 um")

    # columns of the left half
    gate_right_n = GATE_START + sizes.l_pd
    gate_right_p = GATE_START + sizes.l_pu
    q_n = gate_right_n + rule.CONTACT_TO_GATE
    q_p = gate_right_p + rule.CONTACT_TO_GATE
    leg = gate_right_n + rule.POLY_TO_DIFF
    bitline = rule.snap(leg + sizes.w_pg / 2)
    half = max(leg + sizes.w_pg, q_p + rule.CONTACT + rule.DIFF_ENCLOSE_CONTACT) + rule.DIFF_SPACING / 2
    half = rule.snap_up(half)

    # clear the mirrored neighbour's contact pad on the gate poly
    gate_pc = max(GATE_START + sizes.l_pd / 2, rule.POLY_SPACING / 2 + POLY_PAD_HALF)
    gate_pc = rule.snap_up(gate_pc)
    if q_p - gate_pc - HALF_CONTACT - 2 * rule.M1_ENCLOSE_MCON < rule.M1_SPACING:
        raise ValueError("pull-up length too short for the cross-couple tracks")

    # rows, from the shared bitline contact at the bottom edge
    wordline = GATE_START
    wordline_pc = rule.snap_up(max(wordline + sizes.l_pg / 2, rule.POLY_SPACING / 2 + POLY_PAD_HALF))
    wordline_pad_top = max(wordline + sizes.l_pg, wordline_pc + POLY_PAD_HALF)
    ndiff = wordline_pad_top + rule.POLY_SPACING + rule.POLY_ENDCAP
    ndiff_top = ndiff + sizes.w_pd
    inverter_pc = ndiff_top + max(rule.POLY_CONTACT_TO_DIFF + HALF_CONTACT, rule.POLY_TO_DIFF + POLY_PAD_LONG_HALF)
    pdiff = max(inverter_pc + HALF_CONTACT + rule.POLY_CONTACT_TO_PDIFF,
                ndiff_top + rule.NDIFF_TO_NWELL + rule.NWELL_ENCLOSE_PDIFF)
    pdiff_top = pdiff + sizes.w_pu
    top = rule.snap_up(pdiff_top + rule.POLY_ENDCAP + rule.POLY_SPACING / 2)
    nwell = pdiff - rule.NWELL_ENCLOSE_PDIFF
    nwell_top = max(top, nwell + rule.NWELL_WIDTH)

    # cross-couple tracks on metal 1
    track_one = inverter_pc
    track_two = track_one + M1_TRACK_WIDE / 2 + rule.M1_SPACING + M1_TRACK / 2

    return Frame(sizes, half, top, gate_right_n, gate_right_p, q_n, q_p, leg, bitline, gate_pc,
                 wordline_pc, wordline_pad_top, ndiff, ndiff_top, inverter_pc, pdiff, nwell,
                 nwell_top, track_one, track_two)


def footprint(sizes: Sizes):
    """Return (width, height, area) in um and um2 that the generator draws."""
    cell = frame(sizes)
    return cell.width, cell.top, cell.area


def draw(name: str, sizes: Sizes) -> Layout:
    cell = frame(sizes)
    s = sizes
    width, top = cell.width, cell.top
    layout = Layout(name, width, top, site=f"{name}_site")
    contact = rule.CONTACT
    n_mid = cell.n_mid
    p_mid = cell.pdiff + s.w_pu / 2
    q_n_right = cell.q_n + contact
    q_p_right = cell.q_p + contact

    # wells
    layout.rect("nwell", -DIFF_END - rule.NWELL_ENCLOSE_PDIFF, cell.nwell,
                width + DIFF_END + rule.NWELL_ENCLOSE_PDIFF, cell.nwell_top)
    layout.rect("pwell", 0, 0, width, cell.nwell)

    # diffusion of the left half
    layout.rect("ndiff", -DIFF_END, cell.ndiff, cell.leg + s.w_pg, cell.ndiff_top)
    layout.rect("ndiff", cell.leg, -DIFF_END, cell.leg + s.w_pg, cell.ndiff)
    layout.rect("pdiff", -DIFF_END, cell.pdiff, q_p_right + rule.DIFF_ENCLOSE_CONTACT, cell.pdiff + s.w_pu)

    # inverter gate with its contact pad
    pad_bottom = cell.inverter_pc - POLY_PAD_LONG_HALF
    layout.rect("poly", GATE_START, cell.ndiff - rule.POLY_ENDCAP, cell.gate_right_n, pad_bottom)
    layout.rect("poly", GATE_START, pad_bottom, cell.gate_right_p, cell.pdiff + s.w_pu + rule.POLY_ENDCAP)
    layout.centred("poly", cell.gate_pc, cell.inverter_pc, 2 * POLY_PAD_HALF, 2 * POLY_PAD_LONG_HALF)
    layout.rect("nmoslvt", GATE_START, cell.ndiff, cell.gate_right_n, cell.ndiff_top)
    layout.rect("pmoslvt", GATE_START, cell.pdiff, cell.gate_right_p, cell.pdiff + s.w_pu)
    layout.rect("nmoslvt", cell.leg, GATE_START, cell.leg + s.w_pg, GATE_START + s.l_pg)

    # diffusion and poly contacts
    layout.centred("ndc", 0, n_mid, contact, contact)
    layout.rect("ndc", cell.q_n, n_mid - HALF_CONTACT, q_n_right, n_mid + HALF_CONTACT)
    layout.centred("ndc", cell.bitline, 0, contact, contact)
    layout.centred("pdc", 0, p_mid, contact, contact)
    layout.rect("pdc", cell.q_p, p_mid - HALF_CONTACT, q_p_right, p_mid + HALF_CONTACT)
    layout.centred("pc", cell.gate_pc, cell.inverter_pc, contact, contact)

    # local interconnect of the left half
    layout.centred("li", 0, n_mid, contact, 2 * LI_LONG_HALF)
    layout.rect("li", cell.q_n - rule.LI_ENCLOSE_CONTACT_END, n_mid - HALF_CONTACT, q_p_right, n_mid + HALF_CONTACT)
    layout.rect("li", cell.q_p, n_mid - HALF_CONTACT, q_p_right, p_mid + LI_LONG_HALF)
    layout.centred("li", cell.bitline, 0, contact, 2 * LI_LONG_HALF)
    layout.centred("li", cell.gate_pc, cell.inverter_pc, contact, 2 * LI_LONG_HALF)
    layout.rect("li", -HALF_CONTACT, p_mid - LI_LONG_HALF, HALF_CONTACT, top + HALF_CONTACT)

    # bitline stack to metal 2
    layout.centred("mcon", cell.bitline, 0, rule.MCON, rule.MCON)
    layout.centred("m1", cell.bitline, 0, rule.VIA1, rule.VIA1 + 2 * rule.VIA1_ENCLOSE_END)
    layout.centred("via1", cell.bitline, 0, rule.VIA1, rule.VIA1)
    bitline_pad = VIA_HALF + rule.M2_ENCLOSE_VIA1_END
    layout.centred("m2", cell.bitline, 0, rule.VIA1, 2 * bitline_pad)
    layout.rect("m2", cell.bitline - rule.M2_WIDTH / 2, 0, cell.bitline + rule.M2_WIDTH / 2, top)

    # supply contacts at the shared corners
    layout.centred("mcon", 0, n_mid, rule.MCON, rule.MCON)
    layout.centred("mcon", 0, top, rule.MCON, rule.MCON)

    # wordline poly, contacted at both shared edges
    layout.rect("poly", 0, GATE_START, cell.half, GATE_START + s.l_pg)
    layout.centred("poly", 0, cell.wordline_pc, 2 * POLY_PAD_LONG_HALF, 2 * POLY_PAD_HALF)
    layout.centred("pc", 0, cell.wordline_pc, contact, contact)
    wordline_m1 = WORDLINE_M1
    wordline_mcon = wordline_m1 + rule.M1_ENCLOSE_MCON
    layout.rect("li", -LI_LONG_HALF, cell.wordline_pc - HALF_CONTACT, LI_LONG_HALF, wordline_mcon + rule.MCON)
    layout.rect("mcon", -HALF_CONTACT, wordline_mcon, HALF_CONTACT, wordline_mcon + rule.MCON)

    # mirror the left half onto the right
    layout.mirrored(cell.half)

    # rails and wordline on metal 1
    rail_end = HALF_CONTACT + rule.M1_ENCLOSE_MCON_END
    layout.rect("m1", -rail_end, wordline_m1, width + rail_end, wordline_m1 + M1_TRACK)
    layout.rect("m1", -rail_end, n_mid - M1_TRACK / 2, width + rail_end, n_mid + M1_TRACK / 2)
    layout.rect("m1", -rail_end, top - M1_TRACK / 2, width + rail_end, top + M1_TRACK / 2)

    # cross-couple: QB to the left gate on track one
    gate_right_pc = width - cell.gate_pc
    qb_bar = width - q_p_right
    layout.centred("mcon", cell.gate_pc, cell.track_one, rule.MCON, rule.MCON)
    layout.rect("mcon", qb_bar, cell.track_one - HALF_CONTACT, qb_bar + contact, cell.track_one + HALF_CONTACT)
    layout.rect("m1", cell.gate_pc - HALF_CONTACT - rule.M1_ENCLOSE_MCON, cell.track_one - M1_TRACK_WIDE / 2,
                qb_bar + contact + rule.M1_ENCLOSE_MCON, cell.track_one + M1_TRACK_WIDE / 2)

    # cross-couple: Q to the right gate on track two and a jog
    layout.rect("mcon", cell.q_p, cell.track_two - HALF_CONTACT, q_p_right, cell.track_two + HALF_CONTACT)
    layout.centred("mcon", gate_right_pc, cell.inverter_pc, rule.MCON, rule.MCON)
    layout.rect("m1", cell.q_p - rule.M1_ENCLOSE_MCON_END, cell.track_two - M1_TRACK / 2,
                gate_right_pc + HALF_CONTACT + rule.M1_ENCLOSE_MCON, cell.track_two + M1_TRACK / 2)
    layout.rect("m1", gate_right_pc - HALF_CONTACT - rule.M1_ENCLOSE_MCON, cell.inverter_pc - M1_TRACK_WIDE / 2,
                gate_right_pc + HALF_CONTACT + rule.M1_ENCLOSE_MCON, cell.track_two + M1_TRACK / 2)

    # ports
    stripe = rule.M2_WIDTH / 2
    layout.label("BL", "m2", cell.bitline - stripe, top / 2, cell.bitline + stripe, top / 2 + 0.1)
    layout.label("BLB", "m2", width - cell.bitline - stripe, top / 2, width - cell.bitline + stripe, top / 2 + 0.1)
    wordline_mid = wordline_m1 + M1_TRACK / 2
    layout.label("WL", "m1", cell.half - 0.05, wordline_mid - 0.05, cell.half + 0.05, wordline_mid + 0.05)
    layout.label("VSS", "m1", cell.half - 0.05, n_mid - 0.05, cell.half + 0.05, n_mid + 0.05, "ground")
    layout.label("VDD", "m1", cell.half - 0.05, top - 0.1, cell.half + 0.05, top, "power")
    layout.label("VPB", "nwell", cell.half - 0.05, top - 0.3, cell.half + 0.05, top - 0.2, "power")
    layout.label("VNB", "pwell", cell.half - 0.05, 0.6, cell.half + 0.05, 0.7, "ground")
    bar_mid = (cell.track_one + cell.track_two) / 2
    layout.label("Q", "li", cell.q_p, bar_mid - 0.05, q_p_right, bar_mid + 0.05)
    layout.label("QB", "li", qb_bar, bar_mid - 0.05, qb_bar + contact, bar_mid + 0.05)
    return layout


def uniform_upsize(sizes: Sizes, upsize: float) -> Sizes:
    """Return the sizes with every length longer by upsize."""
    return replace(sizes, l_pd=rule.snap(sizes.l_pd + upsize), l_pu=rule.snap(sizes.l_pu + upsize),
                   l_pg=rule.snap(sizes.l_pg + upsize))


def largest_uniform_upsize(base: Sizes, limit: float, stop: float = 0.5) -> float:
    """Return the largest uniform upsize on the 5 nm grid whose area over base stays within limit."""
    base_area = footprint(base)[2]
    steps = round(stop / rule.GRID)
    best = None
    for step in range(steps + 1):
        upsize = rule.snap(step * rule.GRID)
        if footprint(uniform_upsize(base, upsize))[2] / base_area <= limit:
            best = upsize
        else:
            break
    if best is None:
        raise ValueError(f"the base cell itself exceeds an area ratio of {limit}")
    if best == rule.snap(steps * rule.GRID):
        raise ValueError(f"the area ratio stays within {limit} up to the end of the search at {stop} um")
    return best
