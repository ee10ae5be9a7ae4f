"""Dummy edge row"""

from . import rowplan
from . import tech as rule
from . import tapstrap
from .bitcell import HALF_CONTACT, M1_TRACK, WORDLINE_M1, frame
from .layout import Layout
from .sizing import Sizes

GENERATED = "Written by sustainbitcells/dummyrow.py from bitcell.sym; do not edit."


def port_names(column):
    """Return the (BL, BLB) port names of a column of the block."""
    if column == rowplan.REPLICA:
        return "RBL", "RBLB"
    return f"BL{column}", f"BLB{column}"


class DummyRow:
    """A row of bitcells with WL and Q tied to VSS and QB to VDD.

    The row is drawn with its bitline contacts on the bottom edge, as the
    row above the top core row. The row below the core is the same cell
    flipped in Y.
    """

    def __init__(self, name, bitcell, sizes: Sizes, strap, columns=16, replica=True, straps=None):
        self.name = name
        self.bitcell = bitcell
        self.strap = strap
        self.cut = f"{strap}_cut"
        self.names = rowplan.column_names(columns, replica)
        self.straps = straps if straps is not None else rowplan.block_straps(columns, replica=replica)
        self.frame = frame(sizes)
        self.strap_width = tapstrap.width()
        self.slots = rowplan.plan(self.frame.width, self.strap_width, self.names, self.straps, replica)

        # each run of cells between two straps needs one that ties its wordline
        positions = sorted(self.straps)
        untied = [f"{left} to {right - 1}" for left, right in zip(positions, positions[1:])
                  if rowplan.STRAP not in (self.straps[left], self.straps[right])]
        if untied:
            raise ValueError(f"bitcell runs {', '.join(untied)} have no strap that ties their wordline")

    @property
    def ports(self):
        ports = []
        for column in self.names:
            ports += port_names(column)
        return ports + ["VDD", "VSS"]

    def draw(self) -> Layout:
        cell = self.frame
        top = cell.top
        width = rowplan.width(self.slots)
        layout = Layout(self.name, width, top, lef_class="BLOCK")
        n_mid = cell.n_mid
        stripe = rule.M2_WIDTH / 2

        # ties in the bitcell's own frame: Q to the VSS rail at its
        # pull-down contact, and the QB bus of track one up to the VDD rail
        q_mcon = (cell.q_p + HALF_CONTACT, n_mid)
        qb_left = cell.gate_pc - HALF_CONTACT - rule.M1_ENCLOSE_MCON
        qb_right = cell.q_p - rule.M1_ENCLOSE_MCON_END - rule.M1_SPACING
        qb_bottom = cell.track_one

        for slot in self.slots:
            if slot.kind == rowplan.CELL:
                layout.place(self.bitcell, slot.x, 0, slot.width, top, flip_x=slot.flip_x)

                def at(x):
                    return slot.x + (slot.width - x if slot.flip_x else x)

                layout.centred("mcon", at(q_mcon[0]), q_mcon[1], rule.MCON, rule.MCON)
                x0, x1 = sorted((at(qb_left), at(qb_right)))
                layout.rect("m1", x0, qb_bottom, x1, top)

                # bitline ports on metal 2
                bl, blb = port_names(slot.column)
                for text, x in ((bl, at(cell.bitline)), (blb, at(cell.width - cell.bitline))):
                    layout.rect("m2", x - stripe, top / 2, x + stripe, top / 2 + 0.1)
                    layout.label(text, "m2", x - stripe, top / 2, x + stripe, top / 2 + 0.1)
            else:
                strap = self.strap if slot.kind == rowplan.STRAP else self.cut
                layout.place(strap, slot.x, 0, slot.width, top)

                # tie the wordline to the VSS rail across the strap
                if slot.kind == rowplan.STRAP:
                    centre = slot.x + slot.width / 2
                    layout.rect("m1", centre - M1_TRACK / 2, WORDLINE_M1, centre + M1_TRACK / 2,
                                n_mid + M1_TRACK / 2)

        # supply ports on the rails over the first strap
        first = self.slots[0]
        centre = first.x + first.width / 2
        layout.rect("m1", centre - 0.05, n_mid - 0.05, centre + 0.05, n_mid + 0.05)
        layout.label("VSS", "m1", centre - 0.05, n_mid - 0.05, centre + 0.05, n_mid + 0.05, "ground")
        layout.rect("m1", centre - 0.05, top - 0.1, centre + 0.05, top)
        layout.label("VDD", "m1", centre - 0.05, top - 0.1, centre + 0.05, top, "power")
        return layout

    def schematic(self) -> str:
        """Return the xschem schematic: one bitcell symbol a column, tied as drawn."""
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, port in enumerate(self.ports, start=1):
            lines.append(f"C {{devices/iopin.sym}} -200 {-600 + 20 * index} 0 1 {{name=p{index} lab={port}}}")
        pins = ("BL", "BLB", "WL", "VDD", "VSS", "VPB", "VNB", "Q", "QB")
        offsets = {"BL": (-100, -80), "BLB": (100, -80), "WL": (-100, -40), "VDD": (-100, 40),
                   "VSS": (-100, 80), "VPB": (100, 40), "VNB": (100, 80), "Q": (-100, 0), "QB": (100, 0)}
        label = 0
        for index, column in enumerate(self.names):
            x = 300 * index
            lines.append(f"C {{{self.bitcell}.sym}} {x} 0 0 0 {{name=x{index}}}")
            bl, blb = port_names(column)
            nets = {"BL": bl, "BLB": blb, "WL": "VSS", "VDD": "VDD", "VSS": "VSS", "VPB": "VDD",
                    "VNB": "VSS", "Q": "VSS", "QB": "VDD"}
            for pin in pins:
                label += 1
                dx, dy = offsets[pin]
                flip = 0 if dx < 0 else 1
                lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {dy} 0 {flip} {{name=l{label} lab={nets[pin]}}}")
        lines.append(f"T {{{self.name}}} 0 -700 0 0 0.6 0.6 {{}}")
        lines.append(f"T {{{GENERATED}}} 0 -640 0 0 0.3 0.3 {{}}")
        return "\n".join(lines) + "\n"
