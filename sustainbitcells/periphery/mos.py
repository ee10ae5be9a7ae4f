"""Transistor chains of the periphery"""

from dataclasses import dataclass, field

from .. import tech as rule

HALF_CONTACT = rule.CONTACT / 2
END_STRIP = round(rule.CONTACT_TO_GATE + rule.CONTACT + rule.DIFF_ENCLOSE_CONTACT, 3)
INNER_STRIP = round(rule.CONTACT + 2 * rule.CONTACT_TO_GATE, 3)

# Every gate contact stands this far out from its diffusion edge, the pfet's
# licon.9 spacing with its implant, so that nfet and pfet chains share the
# side buses of a slice.
CONTACT_OUT = round(rule.POLY_CONTACT_TO_PDIFF + HALF_CONTACT, 3)

# diffusion contacts keep licon.5c from the island's sides
CONTACT_IN = round(rule.DIFF_ENCLOSE_CONTACT_END + HALF_CONTACT, 3)

M1_PAD = round(rule.MCON + 2 * rule.M1_ENCLOSE_MCON, 3)
M1_PAD_LONG = round(rule.MCON + 2 * rule.M1_ENCLOSE_MCON_END, 3)

KINDS = {"nfet": ("ndiff", "nmoslvt", "ndc"), "pfet": ("pdiff", "pmoslvt", "pdc")}


class ChainError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    net: str
    length: float
    side: int


@dataclass
class Chain:
    """A vertical diffusion island whose gates run across it, from the top strip down.

    strips names the net of every strip, top first, and gates the gate
    between each strip and the next; a gate is contacted on its side, -1
    left or +1 right of the island. The island is width wide about x, and
    sides, where given, fixes the x of the gate contacts on each side. Inner
    strips are strip high and end strips end high; a taller strip leaves room
    for a metal run to a side bus beside a gate contacted on that side.
    """

    kind: str
    x: float
    top: float
    width: float
    strips: list
    gates: list
    sides: tuple = ()
    strip: float = INNER_STRIP
    end: float = END_STRIP
    strip_y: list = field(default_factory=list)
    gate_y: list = field(default_factory=list)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ChainError(f"unknown device kind {self.kind!r}")
        if len(self.strips) != len(self.gates) + 1 or not self.gates:
            raise ChainError("a chain needs one strip more than it has gates, and at least one gate")
        if self.width < rule.LVT_WIDTH - 1e-9:
            raise ChainError(f"W = {self.width} um is below the {rule.LVT_WIDTH} um of the lvt models")
        least = rule.NFET_LENGTH if self.kind == "nfet" else rule.PFET_LENGTH
        for gate in self.gates:
            if gate.length < least - 1e-9 or gate.side not in (-1, 1):
                raise ChainError(f"gate {gate.net}: length {gate.length} um or side {gate.side} is not drawable")
        if self.strip < INNER_STRIP - 1e-9 or self.end < END_STRIP - 1e-9:
            raise ChainError(f"strips of {self.strip} and {self.end} um cannot hold a contact beside a gate")

        # contact rows on the middle of every strip
        y = self.top - self.end
        self.strip_y = [rule.snap(self.top - self.end / 2)]
        for index, gate in enumerate(self.gates):
            self.gate_y.append(rule.snap(y - gate.length / 2))
            y -= gate.length
            if index < len(self.gates) - 1:
                self.strip_y.append(rule.snap(y - self.strip / 2))
                y -= self.strip
        self.bottom = rule.snap(y - self.end)
        self.strip_y.append(rule.snap(self.bottom + self.end / 2))

    @property
    def left(self):
        return rule.snap(self.x - self.width / 2)

    @property
    def right(self):
        return rule.snap(self.x + self.width / 2)

    @property
    def height(self):
        return rule.snap(self.top - self.bottom)

    def contact_x(self, side):
        """Return the x of the gate contacts on one side, where the slice's side buses run if it names them."""
        if self.sides:
            return self.sides[0] if side < 0 else self.sides[1]
        return rule.snap(self.left - CONTACT_OUT if side < 0 else self.right + CONTACT_OUT)

    def contacts(self):
        """Return the x centres of the diffusion contacts across a strip."""
        start, end = self.left + CONTACT_IN, self.right - CONTACT_IN
        if end < start - 1e-9:
            middle = rule.snap(self.x)
            return [middle]
        least = rule.CONTACT + rule.CONTACT_SPACING
        count = int((end - start + 1e-9) // least) + 1
        if count == 1:
            return [rule.snap(self.x)]
        step = (end - start) / (count - 1)
        return [rule.snap(start + index * step) for index in range(count)]

    def paint(self, layout, li_reach=()):
        """Paint the chain; li_reach lists (strip index, x) points the strip's local interconnect must cover."""
        diffusion, gate_layer, contact = KINDS[self.kind]
        layout.rect(diffusion, self.left, self.bottom, self.right, self.top)
        xs = self.contacts()
        for index, y in enumerate(self.strip_y):
            low, high = xs[0] - HALF_CONTACT - rule.LI_ENCLOSE_CONTACT_END, xs[-1] + HALF_CONTACT + rule.LI_ENCLOSE_CONTACT_END
            for strip, x in li_reach:
                if strip == index:
                    low, high = min(low, x - HALF_CONTACT), max(high, x + HALF_CONTACT)
            for x in xs:
                layout.centred(contact, x, y, rule.CONTACT, rule.CONTACT)
            layout.rect("li", low, y - HALF_CONTACT, high, y + HALF_CONTACT)
        for gate, y in zip(self.gates, self.gate_y):
            half = gate.length / 2
            layout.rect(gate_layer, self.left, y - half, self.right, y + half)

            # poly from the far end cap out to the contact pad on the gate's side
            cx = self.contact_x(gate.side)
            pad = HALF_CONTACT + rule.POLY_ENCLOSE_CONTACT
            if gate.side < 0:
                layout.rect("poly", cx - pad, y - half, self.right + rule.POLY_ENDCAP, y + half)
            else:
                layout.rect("poly", self.left - rule.POLY_ENDCAP, y - half, cx + pad, y + half)
            pad_half = max(half, HALF_CONTACT + rule.POLY_ENCLOSE_CONTACT_END)
            layout.centred("poly", cx, y, 2 * pad, 2 * pad_half)
            layout.centred("pc", cx, y, rule.CONTACT, rule.CONTACT)
            layout.centred("li", cx, y, rule.CONTACT, rule.CONTACT + 2 * rule.LI_ENCLOSE_CONTACT_END)

    def strip_pad(self, layout, index, x, long_x=True):
        """Put an mcon and its metal 1 pad on a strip at x, the pad's longer side along x or y."""
        y = self.strip_y[index]
        layout.centred("mcon", x, y, rule.MCON, rule.MCON)
        size = (M1_PAD_LONG, M1_PAD) if long_x else (M1_PAD, M1_PAD_LONG)
        layout.centred("m1", x, y, *size)
        return x, y

    def gate_pad(self, layout, index):
        """Put an mcon and its metal 1 pad on a gate contact and return its centre."""
        x, y = self.contact_x(self.gates[index].side), self.gate_y[index]
        layout.centred("mcon", x, y, rule.MCON, rule.MCON)
        layout.centred("m1", x, y, M1_PAD, M1_PAD_LONG)
        return x, y
