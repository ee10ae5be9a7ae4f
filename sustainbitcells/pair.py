"""Matched transistor pair"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import bitcell, magic, sizing, xschematic
from . import tech as rule
from .guardring import DEFAULT_PITCH, DEFAULT_WIDTH, GuardRing, spread
from .layout import Layout

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
NAME = "matched_pair"
PORTS = ("DA", "DB", "GA", "GB", "S", "VSS")

# Sizes of the sense amplifier's input pair, per device. W fills the two-pitch
# slice, and L then sets the Pelgrom sigma near 4.3 mV, so that 4 sigma keeps
# about 6 mV of the pair's 24 mV for the scatter of a 40-sample sigma.
WIDTH = 1.92
LENGTH = 0.84
FINGERS = 2
SLICE_PITCHES = 2

GENERATED = "Written by sustainbitcells/pair.py from the sizes of the cell matched_pair; do not edit."
MODELS = ("combined", "continuous")


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    gate: str
    diffusion: str
    contact: str
    least_length: float
    gate_contact_to_diffusion: float


DEVICES = {
    "nfet": Device("nfet_01v8_lvt", "nmoslvt", "ndiff", "ndc", rule.NFET_LENGTH, rule.POLY_CONTACT_TO_DIFF),
    "pfet": Device("pfet_01v8_lvt", "pmoslvt", "pdiff", "pdc", rule.PFET_LENGTH, rule.POLY_CONTACT_TO_PDIFF),
}

HALF_CONTACT = rule.CONTACT / 2
STRIP = rule.CONTACT + 2 * rule.CONTACT_TO_GATE
END_STRIP = rule.CONTACT_TO_GATE + rule.CONTACT + rule.DIFF_ENCLOSE_CONTACT
STRIP_CONTACT_END = rule.DIFF_ENCLOSE_CONTACT_END + HALF_CONTACT
LI_END = rule.LI_ENCLOSE_CONTACT_END
PAD_HALF = HALF_CONTACT + rule.POLY_ENCLOSE_CONTACT
M1_STRAP = rule.MCON + 2 * rule.M1_ENCLOSE_MCON
M1_END = HALF_CONTACT + rule.M1_ENCLOSE_MCON_END
TAP_WIDTH = rule.CONTACT + 2 * rule.TAP_ENCLOSE_CONTACT
# DA and DB take the outer tracks, each beside the bus of its own gate, so
# that the two drains see mirror images of the same wiring.
STRAP_ORDER = ("DA", "S", "DB")
ISLANDS = ("DABD", "DBAD")


def column_slice(pitches=SLICE_PITCHES):
    """Return the width in um of a slice of the column periphery, from the bitcell's own width."""
    return round(pitches * bitcell.footprint(sizing.load()["bitcell"])[0], 3)


def finger_islands(fingers):
    """Return the diffusion islands, one finger of A and one of B between two dummies in each."""
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise PairError(f"{fingers} fingers per device: a common centroid needs an even count of at least 2")
    return [list(ISLANDS[index % 2]) for index in range(fingers)]


def finger_order(fingers):
    """Return the finger sequence of every island in turn."""
    return [finger for island in finger_islands(fingers) for finger in island]


def strip_nets(island):
    """Return the net of every diffusion strip of one island, from its first end strip to its last.

    A strip between A and B is the source, and any other strip is the drain
    of the nearest finger of A or B, so a dummy has that drain on both sides.
    """
    active = [(index, finger) for index, finger in enumerate(island) if finger != "D"]
    nets = []
    for place in range(len(island) + 1):
        left = island[place - 1] if place > 0 else "D"
        right = island[place] if place < len(island) else "D"
        if "D" not in (left, right) and left != right:
            nets.append("S")
        else:
            nearest = min(active, key=lambda item: abs(item[0] + 0.5 - place))
            nets.append("D" + nearest[1])
    return nets


def centroids(order):
    """Return the mean finger position of A and of B."""
    places = {name: [index for index, finger in enumerate(order) if finger == name] for name in "AB"}
    return tuple(sum(items) / len(items) for items in places.values())


def spaced(start, end, least):
    """Return grid centres from start to end, both included, as many as keep at least least apart."""
    first, length = round(start / rule.GRID), round((end - start) / rule.GRID)
    if length < 0:
        raise PairError(f"no room for a contact row from {start:.3f} to {end:.3f} um")
    count = length // round(least / rule.GRID) if length else 0
    if count == 0:
        return [round((first + length // 2) * rule.GRID, 3)]
    return [round((first + length * index // count) * rule.GRID, 3) for index in range(count + 1)]


# Pelgrom estimate

def models_folder():
    return magic.kit_file("model parameter file", *MODELS, "models_global.spice").parent


def mismatch_coefficient(model, folder=None):
    """Return the kit's threshold mismatch coefficient of a model in V um, with its form checked."""
    folder = Path(folder) if folder else models_folder()
    name = f"sw_mm_vth0_sky130_fd_pr__{model}"
    parameters, devices = folder / "models_global.spice", folder / "models_fet.spice"
    try:
        text = parameters.read_text()
    except OSError as error:
        raise PairError(f"cannot read {parameters}: {error}") from None
    found = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise PairError(f"{parameters}: {name} is {'missing' if not found else 'set more than once'}")
    try:
        value = float(found[0])
    except ValueError:
        raise PairError(f"{parameters}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PairError(f"{parameters}: {name} = {value} is not a positive mismatch coefficient")

    # The estimate holds only while the model's one mismatch term scales with
    # 1/sqrt(l*w*mult), l and w in um, so that form is read back from the kit.
    try:
        fets = devices.read_text()
    except OSError as error:
        raise PairError(f"cannot read {devices}: {error}") from None
    term = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if fets.replace(" ", "").count(term) != 1:
        raise PairError(f"{devices}: the delvto of {model} no longer reads {term}")
    return value


def pelgrom_sigma_mv(model, width, length, fingers, folder=None):
    """Return the predicted sigma in mV of the gate-voltage difference of a pair, every finger drawn apart."""
    coefficient = mismatch_coefficient(model, folder)
    one_finger = coefficient / math.sqrt(width * length)
    one_device = one_finger / math.sqrt(fingers)
    return 1000 * math.sqrt(2) * one_device


# layout

class MatchedPair:
    """Two devices of one kind in common-centroid diffusion islands, inside a P+ guard ring.

    width is the width of one finger, and each device has fingers of them.
    Every island holds one finger of A and one of B between two dummies.
    """

    def __init__(self, device="nfet", width=WIDTH, length=LENGTH, fingers=FINGERS, slice_width=None,
                 name=NAME, ring_width=DEFAULT_WIDTH, ring_pitch=DEFAULT_PITCH):
        if device not in DEVICES:
            raise PairError(f"device {device!r} is none of {', '.join(DEVICES)}")
        self.kind = DEVICES[device]
        self.device = device
        for label, value in (("W", width), ("L", length)):
            if not sizing.on_grid(value):
                raise PairError(f"{label} = {value} um is off the {rule.GRID} um grid")
        if width < rule.LVT_WIDTH - 1e-9:
            raise PairError(f"W = {width} um is below the {rule.LVT_WIDTH} um of the lvt models")
        if length < self.kind.least_length - 1e-9:
            raise PairError(f"L = {length} um is below the {self.kind.least_length} um of {self.kind.model}")
        self.islands = finger_islands(fingers)
        self.order = [finger for island in self.islands for finger in island]
        self.width, self.length, self.fingers = rule.snap(width), rule.snap(length), fingers
        self.name = name
        self.slice_width = column_slice() if slice_width is None else slice_width
        self.ring_width, self.ring_pitch = ring_width, ring_pitch
        self.nets = [net for island in self.islands for net in strip_nets(island)]

        # finger sequence along u, finger width along v, islands from (0, 0)
        self.pitch = self.length + STRIP
        size = len(self.islands[0])
        island_span = round(2 * END_STRIP + size * self.length + (size - 1) * STRIP, 3)

        # An nfet's islands are parted by a rung of the P+ ring, so that the
        # drain on the inner end strips faces VSS as the one on the outer end
        # strips does, and both drains get the same wiring to VSS.
        self.rung_width = rule.snap(ring_width) if device == "nfet" else 0
        gap = round(2 * rule.DIFF_SPACING + self.rung_width if self.rung_width else rule.DIFF_SPACING, 3)
        step = island_span + gap
        self.extents = [(round(index * step, 3), round(index * step + island_span, 3))
                        for index in range(len(self.islands))]
        self.rungs = [(round(end + rule.DIFF_SPACING, 3), round(end + rule.DIFF_SPACING + self.rung_width, 3))
                      for _, end in self.extents[:-1]] if self.rung_width else []
        self.gates = [round(start + END_STRIP + index * self.pitch, 3)
                      for start, _ in self.extents for index in range(size)]
        self.span = self.extents[-1][1]
        self.contact_near = self.kind.gate_contact_to_diffusion
        self.contact_far = round(self.contact_near + rule.CONTACT, 3)

        # The P+ ring counts as P diffusion to the gate contacts (licon.9 with psdm.5a).
        self.side = round(self.contact_far + max(rule.LI_SPACING, rule.POLY_CONTACT_TO_PDIFF), 3)
        self.straps = self.strap_centres()

        # P+ ring clearances along u, and for a pfet an n-well with its body tap at the far end
        if device == "nfet":
            self.hole = (-rule.DIFF_SPACING, -self.side, self.span + rule.DIFF_SPACING, self.width + self.side)
        else:
            self.body_tap = (round(self.span + rule.DIFF_SPACING, 3), round(self.span + rule.DIFF_SPACING + TAP_WIDTH, 3))
            self.well = (-rule.NWELL_ENCLOSE_PDIFF, -self.side + rule.PTAP_TO_NWELL,
                         self.body_tap[1] + rule.NWELL_ENCLOSE_NTAP, self.width + self.side - rule.PTAP_TO_NWELL)
            self.hole = (self.well[0] - rule.PTAP_TO_NWELL, -self.side,
                         self.well[2] + rule.PTAP_TO_NWELL, self.width + self.side)
        self.hole = tuple(round(value, 3) for value in self.hole)

        # stand the fingers side by side across the slice where they fit, else stack them along the column
        margin = 2 * (ring_width + rule.IMPLANT_ENCLOSE_TAP)
        along_u = round(self.hole[2] - self.hole[0] + margin, 3)
        along_v = round(self.hole[3] - self.hole[1] + margin, 3)
        if along_u <= self.slice_width + 1e-9:
            self.stacked, self.cell_width, self.cell_height = False, along_u, along_v
        elif along_v <= self.slice_width + 1e-9:
            self.stacked, self.cell_width, self.cell_height = True, along_v, along_u
        else:
            raise PairError(f"the pair is {along_u:.3f} um long side by side and {along_v:.3f} um wide stacked, "
                            f"so it fits no {self.slice_width:.3f} um slice")
        self.origin = (self.hole[0] - margin / 2, self.hole[1] - margin / 2)
        self.ring = GuardRing(*self.to_cell(*self.hole), width=ring_width, pitch=ring_pitch)
        ring_box = self.ring.outer_box()
        if abs(ring_box[2] - self.cell_width) > 1e-6 or abs(ring_box[3] - self.cell_height) > 1e-6:
            raise PairError(f"ring box {ring_box} disagrees with the cell {self.cell_width} x {self.cell_height} um")

    def strap_centres(self):
        """Return {net: v} of the metal 1 straps that join the strips of each net."""
        # keep each mcon on the strips' local interconnect and each strap clear of the gate buses
        li_low = STRIP_CONTACT_END - HALF_CONTACT - LI_END
        bus_low = -self.contact_near + rule.M1_ENCLOSE_MCON
        low = max(li_low + rule.MCON / 2, bus_low + rule.M1_SPACING + M1_STRAP / 2)
        high = self.width - low
        need = round((len(STRAP_ORDER) - 1) * (M1_STRAP + rule.M1_SPACING), 3)
        if high - low < need - 1e-9:
            least = rule.snap_up(self.width + need - (high - low))
            raise PairError(f"W = {self.width} um leaves no room for the {len(STRAP_ORDER)} metal 1 straps "
                            f"over the fingers; the drawing needs W of at least {least} um")
        step = (high - low) / (len(STRAP_ORDER) - 1)
        return {net: rule.snap(low + index * step) for index, net in enumerate(STRAP_ORDER)}

    # coordinates

    def to_cell(self, u0, v0, u1, v1):
        """Map a box of the local frame into the cell, transposed where the fingers are stacked."""
        u0, u1 = u0 - self.origin[0], u1 - self.origin[0]
        v0, v1 = v0 - self.origin[1], v1 - self.origin[1]
        box = (v0, u0, v1, u1) if self.stacked else (u0, v0, u1, v1)
        return tuple(round(value, 3) for value in box)

    def rect(self, layout, layer, u0, v0, u1, v1):
        layout.rect(layer, *self.to_cell(min(u0, u1), min(v0, v1), max(u0, u1), max(v0, v1)))

    def square(self, layout, layer, u, v, size):
        self.rect(layout, layer, u - size / 2, v - size / 2, u + size / 2, v + size / 2)

    def strap(self, layout, u0, u1, v):
        """Paint a metal 1 run along u, lengthened about its middle to the least metal 1 area."""
        start, end = u0 - M1_END, u1 + M1_END
        short = rule.snap_up(rule.M1_AREA / M1_STRAP) - (end - start)
        if short > 0:
            start, end = start - rule.snap_up(short / 2), end + rule.snap_up(short / 2)
        self.rect(layout, "m1", start, v - M1_STRAP / 2, end, v + M1_STRAP / 2)

    def label(self, layout, text, u, v, use="signal"):
        layout.label(text, "m1", *self.to_cell(u - 0.05, v - 0.05, u + 0.05, v + 0.05), use)

    # geometry of the fingers

    def strip_centres(self):
        """Return the u centre of every diffusion strip's contact row, island by island."""
        centres, size = [], len(self.islands[0])
        for number in range(len(self.islands)):
            gates = self.gates[number * size:(number + 1) * size]
            centres.append(round(gates[0] - rule.CONTACT_TO_GATE - HALF_CONTACT, 3))
            centres += [round(gate + self.length + rule.CONTACT_TO_GATE + HALF_CONTACT, 3) for gate in gates]
        return centres

    def sides(self, index):
        """Return the nets of the strips on either side of a finger."""
        island, place = divmod(index, len(self.islands[0]))
        first = island * (len(self.islands[0]) + 1) + place
        return self.nets[first], self.nets[first + 1]

    def gate_side(self, index):
        """Return -1 where a finger's gate is contacted below the diffusion, +1 above.

        A fingers are contacted below and B fingers and dummies above.
        """
        return -1 if self.order[index] == "A" else 1

    def gate_net(self, index):
        """Return the net of a finger's gate, a dummy's being VSS or, on a pfet, its own drain."""
        if self.order[index] == "D":
            return "VSS" if self.device == "nfet" else self.sides(index)[0]
        return "G" + self.order[index]

    def contact_u(self, index):
        """Return the u centre of a finger's gate contact.

        A dummy's contact moves out of its island where the fingers are too
        short for its pad to keep the poly and local interconnect spacing from
        the pad of the B finger beside it on the same side.
        """
        middle = self.gates[index] + self.length / 2
        if self.order[index] != "D":
            return middle
        crowd = max(0.0, rule.snap_up(rule.LI_SPACING + 2 * (HALF_CONTACT + LI_END) - self.pitch))
        outward = -1 if index % len(self.islands[0]) == 0 else 1
        return middle + outward * crowd

    def end_strip(self, index):
        """Return the strip index of a dummy's outer side, at the end of its island."""
        island, place = divmod(index, len(self.islands[0]))
        first = island * (len(self.islands[0]) + 1)
        return first if place == 0 else first + len(self.islands[0])

    def pad_v(self, side):
        """Return the v centre of the gate contacts on one side."""
        return round(-self.contact_near - HALF_CONTACT if side < 0 else self.width + self.contact_near + HALF_CONTACT, 3)

    def draw(self) -> Layout:
        layout = Layout(self.name, self.cell_width, self.cell_height, lef_class="BLOCK", site="")
        kind, width, length = self.kind, self.width, self.length
        middles = self.strip_centres()
        poly_end = self.contact_far + rule.POLY_ENCLOSE_CONTACT_END

        # draw the islands and the gates
        if self.device == "pfet":
            self.rect(layout, "nwell", *self.well)
        for start, end in self.extents:
            self.rect(layout, kind.diffusion, start, 0, end, width)
        for index, gate in enumerate(self.gates):
            side = self.gate_side(index)
            low = -poly_end if side < 0 else -rule.POLY_ENDCAP
            high = width + poly_end if side > 0 else width + rule.POLY_ENDCAP
            self.rect(layout, "poly", gate, low, gate + length, high)
            self.rect(layout, kind.gate, gate, 0, gate + length, width)

        # contact the gates
        near = self.contact_near - rule.POLY_ENCLOSE_CONTACT_END
        reach = max(length, 2 * PAD_HALF) / 2
        for index, gate in enumerate(self.gates):
            side, u = self.gate_side(index), self.contact_u(index)
            low, high = (width + near, width + poly_end) if side > 0 else (-poly_end, -near)
            if self.order[index] == "D":
                self.rect(layout, "poly", min(gate, u - PAD_HALF), low, max(gate + length, u + PAD_HALF), high)
            else:
                self.rect(layout, "poly", u - reach, low, u + reach, high)
            self.square(layout, "pc", u, self.pad_v(side), rule.CONTACT)

        # Both gate buses run over every strip, so that the strips of DA and of
        # DB end under the two buses alike and neither drain couples more to a gate.
        for net, side in (("GA", -1), ("GB", 1)):
            places = [self.contact_u(index) for index, finger in enumerate(self.order) if finger == net[1]]
            v = self.pad_v(side)
            for u in places:
                self.rect(layout, "li", u - HALF_CONTACT - LI_END, v - HALF_CONTACT, u + HALF_CONTACT + LI_END,
                          v + HALF_CONTACT)
                self.square(layout, "mcon", u, v, rule.MCON)
            self.strap(layout, middles[0], middles[-1], v)
            self.label(layout, net, (places[0] + places[-1]) / 2, v)

        # tie the dummy gates to the ring for an nfet and to their own end strips for a pfet
        stub = HALF_CONTACT + LI_END
        for index, finger in enumerate(self.order):
            if finger != "D":
                continue
            u, v = self.contact_u(index), self.pad_v(1)
            if self.device == "nfet":
                self.rect(layout, "li", u - stub, v - HALF_CONTACT, u + stub, width + self.side)
                continue
            end = middles[self.end_strip(index)]
            self.rect(layout, "li", min(end - HALF_CONTACT, u - stub), v - HALF_CONTACT,
                      max(end + HALF_CONTACT, u + stub), v + HALF_CONTACT)
            self.rect(layout, "li", end - HALF_CONTACT, width / 2, end + HALF_CONTACT, v + HALF_CONTACT)

        # tie each rung into the ring
        for start, end in self.rungs:
            u = (start + end) / 2
            self.rect(layout, "psd", start, -self.side, end, width + self.side)
            self.rect(layout, "li", start, -self.side, end, width + self.side)
            inset = HALF_CONTACT + rule.CONTACT_SPACING
            for v in spread(-self.side + inset, width + self.side - inset, self.ring_pitch):
                self.square(layout, "psc", u, v, rule.CONTACT)

        # contact the strips
        rows = spaced(STRIP_CONTACT_END, width - STRIP_CONTACT_END, rule.CONTACT + rule.CONTACT_SPACING)
        for u in middles:
            for v in rows:
                self.square(layout, kind.contact, u, v, rule.CONTACT)
            self.rect(layout, "li", u - HALF_CONTACT, rows[0] - HALF_CONTACT - LI_END, u + HALF_CONTACT,
                      rows[-1] + HALF_CONTACT + LI_END)

        # join the strips of each net, every strap over the whole row of islands
        for net, v in self.straps.items():
            places = [u for u, strip in zip(middles, self.nets) if strip == net]
            for u in places:
                self.square(layout, "mcon", u, v, rule.MCON)
            self.strap(layout, middles[0], middles[-1], v)
            self.label(layout, net, (places[0] + places[-1]) / 2, v)

        # tap the n-well of a pfet
        if self.device == "pfet":
            start, end = self.body_tap
            u = (start + end) / 2
            self.rect(layout, "nsd", start, 0, end, width)
            taps = spaced(rule.TAP_ENCLOSE_CONTACT_END + HALF_CONTACT, width - rule.TAP_ENCLOSE_CONTACT_END - HALF_CONTACT,
                          rule.MCON + rule.MCON_SPACING)
            for v in taps:
                self.square(layout, "nsc", u, v, rule.CONTACT)
                self.square(layout, "mcon", u, v, rule.MCON)
            self.rect(layout, "li", u - HALF_CONTACT, taps[0] - HALF_CONTACT - LI_END, u + HALF_CONTACT,
                      taps[-1] + HALF_CONTACT + LI_END)
            self.rect(layout, "m1", u - M1_STRAP / 2, taps[0] - M1_END, u + M1_STRAP / 2, taps[-1] + M1_END)
            self.label(layout, "VPB", u, width / 2, "power")

        # paint the guard ring and keep the ports in the schematic's order
        self.ring.paint(layout)
        self.ring.label(layout)
        layout.labels.sort(key=lambda item: self.ports().index(item.text))
        return layout

    # schematic and symbol

    def terminals(self, index):
        """Return (D, G, S, B) of one finger."""
        body = "VSS" if self.device == "nfet" else "VPB"
        finger = self.order[index]
        if finger == "D":
            drain = self.sides(index)[0]
            return drain, self.gate_net(index), drain, body
        return "D" + finger, "G" + finger, "S", body

    def schematic(self):
        """Return the xschem schematic: one kit device a finger, dummies included."""
        lines = list(xschematic.HEADER)
        labels = []
        counts = {}
        for index, finger in enumerate(self.order):
            counts[finger] = counts.get(finger, 0) + 1
            nets = dict(zip("DGSB", self.terminals(index)))
            drawn, found = xschematic.device(self.device, f"M{finger}{counts[finger]}", 160 * index, 0, nets,
                                             self.width, self.length)
            lines += drawn
            labels += found
        lines += xschematic.label_lines(labels)
        lines += xschematic.iopin_lines(self.ports(), -200, -200)
        lines.append(f"T {{{self.name}: {self.device} pair, W={sizing.size_text(self.width)} L={sizing.size_text(self.length)}, "
                     f"{self.fingers} fingers each, {' '.join(''.join(island) for island in self.islands)}}} "
                     "-200 -260 0 0 0.4 0.4 {}")
        lines.append(f"T {{{GENERATED}}} -200 120 0 0 0.3 0.3 {{}}")
        return "\n".join(lines) + "\n"

    def symbol(self):
        """Return the xschem symbol, with the ports in the order of the schematic."""
        places = {"DA": (100, -40), "DB": (100, -20), "GA": (-100, -40), "GB": (-100, -20),
                  "S": (-100, 20), "VSS": (-100, 40), "VPB": (100, 40)}
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 "L 4 -80 -60 80 -60 {}", "L 4 80 -60 80 60 {}", "L 4 80 60 -80 60 {}", "L 4 -80 60 -80 -60 {}"]
        for port in self.ports():
            x, y = places[port]
            inner = x - 20 if x > 0 else x + 20
            lines.append(f"L 7 {min(x, inner)} {y} {max(x, inner)} {y} {{}}")
        for port in self.ports():
            x, y = places[port]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        for port in self.ports():
            x, y = places[port]
            lines.append(f"T {{{port}}} {x - 25 if x > 0 else x + 25} {y - 6} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}")
        lines += ["T {@symname} -80 -86 0 0 0.3 0.3 {}", "T {@name} 80 -78 0 1 0.2 0.2 {}",
                  f"T {{{GENERATED}}} -80 70 0 0 0.15 0.15 {{}}"]
        return "\n".join(lines) + "\n"

    def ports(self):
        return PORTS + (("VPB",) if self.device == "pfet" else ())

    def pelgrom_sigma_mv(self, folder=None):
        return pelgrom_sigma_mv(self.kind.model, self.width, self.length, self.fingers, folder)


def files(pair=None):
    """Return {file name: text} of the generated schematic and symbol."""
    pair = pair or MatchedPair()
    return {f"{pair.name}.sch": pair.schematic(), f"{pair.name}.sym": pair.symbol()}

