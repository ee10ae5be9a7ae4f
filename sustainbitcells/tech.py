"""SKY130 rule values"""

# Values in um from the sky130A periphery rules as Magic's sky130A tech file
# states them. Names follow the rule that sets each value.

GRID = 0.005

# diffusion and tap
DIFF_WIDTH = 0.15                 # difftap.1
DIFF_SPACING = 0.27               # difftap.3
NDIFF_TO_NWELL = 0.34             # difftap.9
NWELL_ENCLOSE_PDIFF = 0.18        # difftap.8
NWELL_ENCLOSE_NTAP = 0.18         # difftap.10
PTAP_TO_NWELL = 0.13              # difftap.11
TAP_AREA = 0.07011                # nsd.10b, psd.10b
IMPLANT_ENCLOSE_TAP = 0.125       # nsd.5b, psd.5b, grown by Magic from the tap

# wells
NWELL_WIDTH = 0.84                # nwell.1
NWELL_SPACING = 1.27              # nwell.2a

# poly
POLY_WIDTH = 0.15                 # poly.1a
LVT_PMOS_LENGTH = 0.35            # poly.1b
POLY_SPACING = 0.21               # poly.2
POLY_TO_DIFF = 0.075              # poly.4
POLY_TO_TAP = 0.055               # poly.5
DIFF_EXTEND_GATE = 0.25           # poly.7
POLY_ENDCAP = 0.13                # poly.8

# local interconnect contact
CONTACT = 0.17                    # licon.1
CONTACT_SPACING = 0.17            # licon.2
DIFF_ENCLOSE_CONTACT = 0.04       # licon.5a
DIFF_ENCLOSE_CONTACT_END = 0.06   # licon.5c
TAP_ENCLOSE_CONTACT = 0.04        # licon.5a of diffusion, also kept on taps beside licon.7
TAP_ENCLOSE_CONTACT_END = 0.12    # licon.7
POLY_ENCLOSE_CONTACT = 0.05       # licon.8
POLY_ENCLOSE_CONTACT_END = 0.08   # licon.8a
CONTACT_TO_GATE = 0.055           # licon.11
POLY_CONTACT_TO_DIFF = 0.19       # licon.14
POLY_CONTACT_TO_PDIFF = 0.235     # licon.9 with psdm.5a

# local interconnect
LI_WIDTH = 0.17                   # li.1
LI_SPACING = 0.17                 # li.3
LI_ENCLOSE_CONTACT_END = 0.08     # li.5
LI_AREA = 0.0561                  # li.6

# mcon and metal 1
MCON = 0.17                       # ct.1
MCON_SPACING = 0.19               # ct.2
M1_WIDTH = 0.14                   # met1.1
M1_SPACING = 0.14                 # met1.2
M1_ENCLOSE_MCON = 0.03            # met1.4
M1_ENCLOSE_MCON_END = 0.06        # met1.5
M1_AREA = 0.083                   # met1.6

# via 1 and metal 2, as Magic draws via1 with its 0.055 um enclosure included
VIA1 = 0.26                       # via.1a with via.4a
VIA1_ENCLOSE_END = 0.03           # via.5a less via.4a
M2_WIDTH = 0.14                   # met2.1
M2_SPACING = 0.14                 # met2.2
M2_ENCLOSE_VIA1_END = 0.03        # met2.5 less met2.4
M2_AREA = 0.0676                  # met2.6

# least device sizes of the lvt models
LVT_WIDTH = 0.42
NFET_LENGTH = 0.15
PFET_LENGTH = 0.35


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    """Round a length up to the manufacturing grid."""
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) > 1e-6 and whole < steps:
        whole += 1
    return round(whole * GRID, 3)
