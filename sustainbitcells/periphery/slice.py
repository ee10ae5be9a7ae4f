"""Column slice layout"""

from .. import bitcell, pair, sizing
from .. import tech as rule
from ..layout import Layout
from . import route
from .column import DEVICES, FINGER, NAME
from .mos import CONTACT_OUT, Chain, Gate

RAIL = 0.3
RAIL_GAP = 0.2                            # rails apart by more than a spacing, for the via pads that overhang them
LATCH_STRIP = 0.6                         # strip to gate pitch of at least a jog, a spacing and half a jog more
JOG = route.VIA1_PAD                      # a metal 1 jog as high as the via pads it joins, so no notch forms
STRIP = 0.5
END = 0.45
TOP_MARGIN = 0.4
TAP_LONG = rule.CONTACT + 2 * rule.TAP_ENCLOSE_CONTACT_END
TAP_SHORT = rule.CONTACT + 2 * rule.TAP_ENCLOSE_CONTACT


class SliceError(ValueError):
    pass


def pick(*names):
    """Return the devices of the table by name, in the order given."""
    table = {fet.name: fet for fet in DEVICES}
    return [table[name] for name in names]


def pick_all(stem):
    """Return the devices of the table whose names are the stem and a number."""
    return [fet for fet in DEVICES if fet.name.startswith(stem) and fet.name[len(stem):].isdigit()]


def stack_strips(bitline, middle, stacks):
    """Strips of a chain of write stacks: each pair of stacks shares its bitline strip and a VSS strip."""
    if stacks < 2 or stacks % 2:
        raise SliceError(f"{stacks} write stacks: the chain pairs them, so it needs an even count")
    strips = [bitline]
    for pair_index in range(stacks // 2):
        first, second = 2 * pair_index, 2 * pair_index + 1
        strips += [f"{middle}{first}", "VSS", f"{middle}{second}", bitline]
    return strips


def stack_gates(enable, data, stacks):
    """Gates of a chain of write stacks: enable next to the bitline, data next to VSS, enable on the left."""
    gates = []
    for _ in range(stacks // 2):
        gates += [Gate(enable, 0.35, -1), Gate(data, 0.35, 1), Gate(data, 0.35, 1), Gate(enable, 0.35, -1)]
    return gates


class Frame:
    """Tracks of one column's half of the slice, from the bitcell drawing."""

    def __init__(self, sizes):
        cell = bitcell.frame(sizes)
        self.half = cell.width
        self.width = round(2 * cell.width, 3)
        self.centre = round(cell.width / 2, 3)
        self.bl = cell.bitline
        self.blb = round(cell.width - cell.bitline, 3)
        self.left = round(self.centre - FINGER / 2 - CONTACT_OUT, 3)
        self.right = round(self.centre + FINGER / 2 + CONTACT_OUT, 3)

    def mirror(self, x):
        return round(self.width - x, 3)


class Half:
    """Shapes of one column's half, drawn for column 0 and mirrored onto column 1."""

    def __init__(self):
        self.layout = Layout("half", 1, 1)

    def __getattr__(self, name):
        return getattr(self.layout, name)


def shifted(source, target, dy, mirror_width=None):
    """Copy every rectangle of source into target, moved up by dy and mirrored about the slice's middle if asked."""
    for item in source.rects:
        x0, x1 = item.x0, item.x1
        if mirror_width is not None:
            x0, x1 = mirror_width - item.x1, mirror_width - item.x0
        target.rect(item.layer, x0, item.y0 + dy, x1, item.y1 + dy)


class ColumnSlice:
    """The periphery under two columns, column 1 the mirror of column 0 where the drawing allows."""

    def __init__(self, sizes=None):
        sizes = sizes or sizing.load()["bitcell"]
        self.frame = Frame(sizes)
        self.pair = pair.MatchedPair(slice_width=self.frame.width)
        if abs(self.pair.cell_width - self.frame.width) > 1e-6:
            raise SliceError(f"the matched pair is {self.pair.cell_width} um wide, the slice {self.frame.width} um")

    # the top bands, drawn downward from y = 0 in column 0's half

    def chain(self, kind, top, strips, gates):
        f = self.frame
        return Chain(kind, f.centre, top, FINGER, strips, gates, sides=(f.left, f.right), strip=STRIP, end=END)

    def stack(self, layout, chain, index, x):
        """Take a strip up to metal 2 at x, the pads long along y."""
        chain.strip_pad(layout, index, x, long_x=False)
        route.via1(layout, x, chain.strip_y[index])

    def pair_x(self, net):
        straps = self.pair.straps
        return rule.snap(self.pair.to_cell(0, straps[net], 0, straps[net])[0])

    def gate_x(self):
        """x of the via onto gate bus A, kept a spacing from drain strap A's via."""
        return rule.snap(self.pair_x("DA") - pair.M1_STRAP / 2 - rule.M1_SPACING - rule.VIA1 / 2)

    def drain_x(self, net):
        """x of the via onto a drain or source strap, drain A's kept a spacing from gate bus A."""
        if net == "S":
            return self.pair_x("S")
        bus = self.pair.to_cell(0, self.pair.pad_v(-1), 0, 0)[0]
        x = rule.snap(max(self.pair_x("DA"), bus + pair.M1_STRAP / 2 + rule.M1_SPACING + rule.VIA1 / 2))
        return x if net == "DA" else self.frame.mirror(x)

    def top_half(self):
        """Draw precharge, keepers, data inverter and write driver of column 0; return (layout, marks)."""
        f = self.frame
        half = Layout("half", f.width, 1)
        marks = {}
        y = -TOP_MARGIN

        # rails of the band: VDD, then PCH_B
        marks["VDD"] = y - RAIL / 2
        marks["PCH_B"] = marks["VDD"] - RAIL - RAIL_GAP
        y = marks["PCH_B"] - RAIL / 2

        # N+ tap of the n-well, tied to the VDD strap
        tap_y = y - 0.3 - TAP_SHORT / 2
        half.centred("nsd", f.centre, tap_y, TAP_LONG + 0.1, TAP_SHORT)
        half.centred("nsc", f.centre, tap_y, rule.CONTACT, rule.CONTACT)
        half.centred("li", f.centre, tap_y, rule.CONTACT + 2 * rule.LI_ENCLOSE_CONTACT_END, rule.CONTACT)
        route.mcon(half, f.centre, tap_y)
        route.via1(half, f.centre, tap_y)
        nwell_top = tap_y + TAP_SHORT / 2 + rule.NWELL_ENCLOSE_NTAP
        y = tap_y - TAP_SHORT / 2 - 0.35

        # precharge, equaliser and keepers
        bl, blb = f.bl, f.blb
        a1 = self.chain("pfet", y, ["BL", "VDD", "BL", "BLB", "VDD", "BLB"],
                        [Gate(fet.gate.format(c=0), fet.length, side) for fet, side in
                         zip(pick("KBL", "PBL", "PEQ", "PBLB", "KBLB"), (1, -1, -1, -1, -1))])
        reach = [(0, bl), (2, bl), (3, blb), (5, blb)]
        a1.paint(half, reach)
        for index, x in ((0, bl), (2, bl), (3, blb), (5, blb), (1, f.centre), (4, f.centre)):
            self.stack(half, a1, index, x)
        x, gy = a1.gate_pad(half, 0)
        route.hline(half, "m1", blb, x, gy, JOG)
        route.via1(half, blb, gy)
        for index in (1, 2, 3):
            a1.gate_pad(half, index)
        route.vline(half, "m1", f.left, a1.gate_y[3], marks["PCH_B"], route.M1_PAD)
        x, gy = a1.gate_pad(half, 4)
        route.hline(half, "m1", x, bl, gy, JOG)
        route.via1(half, bl, gy)
        y = a1.bottom - 0.5

        # data inverter's pfet
        idp = self.chain("pfet", y, ["VDD", "dn"], [Gate("D", 0.35, 1)])
        idp.paint(half)
        self.stack(half, idp, 0, f.centre)
        x, gy = idp.gate_pad(half, 0)
        route.via1(half, x, gy, long_x=True)
        contacts = idp.contacts()
        idp.strip_pad(half, 1, contacts[0])
        route.hline(half, "m1", f.left, contacts[0], idp.strip_y[1], route.M1_PAD)
        marks["vdd_strap"] = (a1.strip_y[1], idp.strip_y[0])
        nwell_bottom = idp.bottom - rule.NWELL_ENCLOSE_PDIFF
        half.rect("nwell", 0, nwell_bottom, f.width, nwell_top)
        y = nwell_bottom - rule.NDIFF_TO_NWELL - 0.05

        # data inverter's nfet
        idn = self.chain("nfet", y, ["VSS", "dn"], [Gate("D", 0.35, 1)])
        idn.paint(half)
        self.stack(half, idn, 0, f.centre)
        x, gy = idn.gate_pad(half, 0)
        route.via1(half, x, gy, long_x=True)
        contacts = idn.contacts()
        idn.strip_pad(half, 1, contacts[0])
        route.hline(half, "m1", f.left, contacts[0], idn.strip_y[1], route.M1_PAD)
        route.vline(half, "m1", f.left, idp.strip_y[1], idn.strip_y[1], route.M1_PAD)
        idn.strip_pad(half, 1, contacts[-1])
        route.hline(half, "m1", contacts[-1], f.right, idn.strip_y[1], route.M1_PAD)

        # P+ tap above the write driver, on the VSS strap, so that no N+ diffusion of the long chains lies
        # further than the latch-up distance from a tap
        marks["vss_tap"] = idn.bottom - 0.3 - TAP_SHORT / 2
        self.ptap(half, marks["vss_tap"])
        route.via1(half, f.centre, marks["vss_tap"])
        y = marks["vss_tap"] - TAP_SHORT / 2 - 0.4

        # write driver of BL: stacks of WE_EN and dn, sharing their BL and VSS strips
        stacks = len(pick_all("WBL"))
        b1a = self.chain("nfet", y, stack_strips("BL", "wa", stacks), stack_gates("WE_EN", "dn", stacks))
        bl_strips = [index for index, net in enumerate(b1a.strips) if net == "BL"]
        vss_strips = [index for index, net in enumerate(b1a.strips) if net == "VSS"]
        b1a.paint(half, [(index, bl) for index in bl_strips])
        for index in bl_strips:
            self.stack(half, b1a, index, bl)
        for index in vss_strips:
            self.stack(half, b1a, index, f.centre)
        for index in range(len(b1a.gates)):
            b1a.gate_pad(half, index)
        data = [index for index, gate in enumerate(b1a.gates) if gate.net == "dn"]
        route.vline(half, "m1", f.right, idn.strip_y[1], b1a.gate_y[data[-1]], route.M1_PAD)
        marks["WE_EN"] = b1a.bottom - 0.3 - RAIL / 2
        route.vline(half, "m1", f.left, b1a.gate_y[0], marks["WE_EN"], route.M1_PAD)
        y = marks["WE_EN"] - RAIL / 2 - 0.3

        # write driver of BLB: stacks of WE_EN and D
        b1b = self.chain("nfet", y, stack_strips("BLB", "wb", stacks), stack_gates("WE_EN", "D", stacks))
        blb_strips = [index for index, net in enumerate(b1b.strips) if net == "BLB"]
        b1b.paint(half, [(index, blb) for index in blb_strips])
        for index in blb_strips:
            self.stack(half, b1b, index, blb)
        for index in vss_strips:
            self.stack(half, b1b, index, f.centre)
        for index in range(len(b1b.gates)):
            gx, gy = b1b.gate_pad(half, index)
            if b1b.gates[index].net == "D":
                route.via1(half, gx, gy, long_x=True)
        route.vline(half, "m1", f.left, marks["WE_EN"], b1b.gate_y[-1], route.M1_PAD)
        marks["VSS"] = b1b.bottom - 0.3 - RAIL / 2

        # P+ tap under the VSS rail
        self.ptap(half, marks["VSS"])

        # straps and lines on metal 2
        route.vline(half, "m2", f.centre, marks["VDD"], idp.strip_y[0], rule.M2_WIDTH)
        route.via1(half, f.centre, marks["VDD"])
        route.vline(half, "m2", f.centre, idn.strip_y[0], marks["VSS"], rule.M2_WIDTH)
        route.via1(half, f.centre, marks["VSS"])
        marks["bottom"] = marks["VSS"] - RAIL / 2
        marks["d_top"] = idp.gate_y[0]
        marks["blb_end"] = b1b.strip_y[-1]
        return half, marks

    def ptap(self, half, y):
        """A P+ tap at the column's centre, up to metal 1."""
        f = self.frame
        half.centred("psd", f.centre, y, TAP_LONG + 0.1, TAP_SHORT)
        half.centred("psc", f.centre, y, rule.CONTACT, rule.CONTACT)
        half.centred("li", f.centre, y, rule.CONTACT + 2 * rule.LI_ENCLOSE_CONTACT_END, rule.CONTACT)
        half.centred("mcon", f.centre, y, rule.MCON, rule.MCON)

    # the whole slice

    def draw_top(self, layout, top):
        """Draw both columns' top bands below y = top; return the marks moved to the slice's frame."""
        f = self.frame
        half, marks = self.top_half()
        shifted(half, layout, top)
        shifted(half, layout, top, mirror_width=f.width)
        placed = {}
        for name, value in marks.items():
            placed[name] = tuple(top + item for item in value) if isinstance(value, tuple) else top + value

        # rails across the slice
        for net in ("VDD", "PCH_B", "WE_EN", "VSS"):
            route.hline(layout, "m1", 0, f.width, placed[net], RAIL)
        return placed


class Rows:
    """Chains whose strips and gates are joined to their nets' buses on metal 2.

    buses maps a net to the x of its metal 2 bus. A strip joins its bus
    straight up where the bus lies over the island, else by a run on metal
    1; a gate by a run from its contact. Every run is recorded, so that two
    runs of different nets crossing at one height are refused before Magic
    is run.
    """

    def __init__(self, layout, buses):
        self.layout = layout
        self.buses = dict(buses)
        self.runs = []

    def run(self, net, y, x0, x1):
        low, high = min(x0, x1), max(x0, x1)
        for other, oy, ox0, ox1 in self.runs:
            if other != net and abs(oy - y) < JOG + rule.M1_SPACING - 1e-9 and ox0 < high + 0.3 and low < ox1 + 0.3:
                raise SliceError(f"runs of {net} and {other} cross near y = {y:.3f} um")
        self.runs.append((net, y, low, high))

    def over(self, chain, x):
        return chain.left + 0.1 <= x <= chain.right - 0.1

    def add(self, chain, strips=None, gates=None):
        """Paint a chain and join the strips and gates named, {index: net}; None joins every one by its own net."""
        strips = {index: net for index, net in enumerate(chain.strips)} if strips is None else strips
        gates = {index: gate.net for index, gate in enumerate(chain.gates)} if gates is None else gates
        reach = [(index, self.buses[net]) for index, net in strips.items() if self.over(chain, self.buses[net])]
        chain.paint(self.layout, reach)
        for index, net in strips.items():
            self.strip(chain, index, net)
        for index, net in gates.items():
            self.gate(chain, index, net)
        return chain

    def strip(self, chain, index, net):
        x, y = self.buses[net], chain.strip_y[index]
        if self.over(chain, x):
            chain.strip_pad(self.layout, index, x, long_x=False)
            route.via1(self.layout, x, y)
            self.run(net, y, x, x)
            return
        contacts = chain.contacts()
        start = contacts[0] if x < chain.x else contacts[-1]
        chain.strip_pad(self.layout, index, start)
        route.hline(self.layout, "m1", start, x, y, JOG)
        route.via1(self.layout, x, y)
        self.run(net, y, start, x)

    def gate(self, chain, index, net):
        x = self.buses[net]
        gx, y = chain.gate_pad(self.layout, index)
        if abs(gx - x) > 1e-6:
            route.hline(self.layout, "m1", gx, x, y, JOG)
        route.via1(self.layout, x, y)
        self.run(net, y, gx, x)

    def bus(self, net, y0, y1):
        route.vline(self.layout, "m2", self.buses[net], y0, y1, rule.M2_WIDTH)


def mirrored_gates(gates):
    return [Gate(gate.net, gate.length, -gate.side) for gate in gates]


class Latch:
    """The sense amplifier's latch and the output latch of one column, below its matched pair.

    Side A is column's left half, under the pair's DA strap; side B mirrors
    it. Where the two sides are cross-coupled, side B is set down by half a
    strip pitch, so that each side's drain strips face the other side's
    gates of the same net and their runs meet at one bus.
    """

    def __init__(self, slice_):
        f = slice_.frame
        self.frame = f
        da = slice_.drain_x("DA")
        centre = rule.snap(f.width / 2)
        tracks = {"outer": f.left, "supply": rule.snap((f.left + da) / 2), "da": da,
                  "oa": rule.snap((da + centre) / 2), "s": centre}
        self.a = dict(tracks)
        self.b = {name: f.mirror(x) for name, x in tracks.items()}
        self.centre = centre
        self.sides_a = (f.left, f.right)
        self.tail_vss_x = rule.snap(centre - FINGER / 2 + rule.DIFF_ENCLOSE_CONTACT_END + rule.CONTACT / 2)
        self.sides_b = (f.mirror(f.right), f.mirror(f.left))

    def chain_a(self, kind, top, strips, gates):
        return Chain(kind, self.frame.centre, top, FINGER, strips, gates, sides=self.sides_a, strip=LATCH_STRIP,
                     end=LATCH_STRIP)

    def chain_b(self, kind, top, strips, gates):
        return Chain(kind, self.frame.mirror(self.frame.centre), top, FINGER, strips, mirrored_gates(gates),
                     sides=self.sides_b, strip=LATCH_STRIP, end=LATCH_STRIP)

    def draw(self, layout):
        """Draw downward from y = 0; return the marks of rails, buses and ends."""
        f, a, b = self.frame, self.a, self.b
        marks = {}
        y = -0.35

        # tail, its source up to the pair's S strap and its VSS up to the pair's ring
        tail = Chain("nfet", self.centre, y, FINGER, ["VSS", "s"], [Gate("SAE", 1.0, -1)],
                     sides=(rule.snap(self.centre - FINGER / 2 - CONTACT_OUT), rule.snap(self.centre + FINGER / 2 + CONTACT_OUT)),
                     strip=STRIP, end=STRIP)
        rows = Rows(layout, {"s": a["s"]})
        rows.add(tail, strips={1: "s"}, gates={})
        vss_x = self.tail_vss_x
        tail.strip_pad(layout, 0, vss_x, long_x=False)
        route.vline(layout, "m1", vss_x, tail.strip_y[0], 0.3, route.M1_PAD)
        gx, gy = tail.gate_pad(layout, 0)
        marks["SAE"] = tail.bottom - 0.3 - RAIL / 2
        route.vline(layout, "m1", gx, gy, marks["SAE"], route.M1_PAD)
        marks["s"] = tail.strip_y[1]
        y = marks["SAE"] - RAIL / 2 - 0.35

        # cross-coupled nfets on the pair's drains
        buses = {"da": a["da"], "db": b["da"], "oa": a["oa"], "ob": b["oa"], "SAE_A": a["outer"], "SAE_B": b["outer"],
                 "VDD_A": a["supply"], "VDD_B": b["supply"], "oai": a["outer"], "obi": b["outer"],
                 "VSS_A": a["supply"], "VSS_B": b["supply"], "Q": a["da"], "qb": b["da"]}
        rows = Rows(layout, buses)
        pitch = LATCH_STRIP / 2 + 0.35 / 2
        na = rows.add(self.chain_a("nfet", y, ["da", "ob", "da", "ob"], [Gate("oa", 0.35, 1)] * 3))
        nb = rows.add(self.chain_b("nfet", y - pitch, ["db", "oa", "db", "oa"], [Gate("ob", 0.35, 1)] * 3))
        marks["da_top"] = marks["db_top"] = 0.0
        marks["oa_top"] = na.gate_y[0]
        y = nb.bottom - 0.4

        # kick capacitors, their channels on the sense enable buses
        kick = rows.add(self.chain_a("nfet", y, ["SAE", "SAE", "SAE"], [Gate("oa", 0.84, 1)] * 2),
                        strips={index: "SAE_A" for index in range(3)})
        rows.add(self.chain_b("nfet", y, ["SAE", "SAE", "SAE"], [Gate("ob", 0.84, 1)] * 2),
                 strips={index: "SAE_B" for index in range(3)})
        y = kick.bottom - rule.NDIFF_TO_NWELL - rule.NWELL_ENCLOSE_PDIFF - 0.05
        nwell_top = y + rule.NWELL_ENCLOSE_PDIFF

        # resets of both latch nodes and both pair drains
        ra = rows.add(self.chain_a("pfet", y, ["oa", "VDD", "da"], [Gate("SAE", 0.5, -1)] * 2),
                      strips={0: "oa", 1: "VDD_A", 2: "da"}, gates={0: "SAE_A", 1: "SAE_A"})
        rows.add(self.chain_b("pfet", y, ["ob", "VDD", "db"], [Gate("SAE", 0.5, -1)] * 2),
                 strips={0: "ob", 1: "VDD_B", 2: "db"}, gates={0: "SAE_B", 1: "SAE_B"})
        marks["sae_bus_end"] = ra.gate_y[1]
        marks["da_end"] = ra.strip_y[2]
        marks["vdd_top"] = ra.strip_y[1]
        y = ra.bottom - 0.4

        # cross-coupled pfets
        pitch = LATCH_STRIP / 2 + 1.0 / 2
        pa = rows.add(self.chain_a("pfet", y, ["ob", "VDD", "ob"], [Gate("oa", 1.0, 1)] * 2),
                      strips={0: "ob", 1: "VDD_A", 2: "ob"})
        pb = rows.add(self.chain_b("pfet", y - pitch, ["oa", "VDD", "oa"], [Gate("ob", 1.0, 1)] * 2),
                      strips={0: "oa", 1: "VDD_B", 2: "oa"})
        y = pb.bottom - 0.4

        # output inverters' pfets
        bap = rows.add(self.chain_a("pfet", y, ["oai", "VDD"], [Gate("oa", 0.5, 1)]), strips={0: "oai", 1: "VDD_A"})
        rows.add(self.chain_b("pfet", y, ["obi", "VDD"], [Gate("ob", 0.5, 1)]), strips={0: "obi", 1: "VDD_B"})
        marks["oai_top"] = bap.strip_y[0]
        marks["VDD1"] = bap.bottom - 0.3 - RAIL / 2
        self.tap(layout, "nsd", "nsc", marks["VDD1"])
        nwell_bottom = marks["VDD1"] - RAIL / 2 - rule.NWELL_ENCLOSE_NTAP - 0.05
        layout.rect("nwell", 0, nwell_bottom, f.width, nwell_top)
        y = nwell_bottom - rule.NDIFF_TO_NWELL - 0.05

        # output inverters' nfets
        ban = rows.add(self.chain_a("nfet", y, ["oai", "VSS"], [Gate("oa", 0.5, 1)]), strips={0: "oai", 1: "VSS_A"})
        rows.add(self.chain_b("nfet", y, ["obi", "VSS"], [Gate("ob", 0.5, 1)]), strips={0: "obi", 1: "VSS_B"})
        marks["oa_end"] = ban.gate_y[0]
        marks["vss_top"] = ban.strip_y[1]
        y = ban.bottom - 0.4

        # NOR latch nfets: side A drives Q, side B drives qb
        pitch = LATCH_STRIP / 2 + 0.5 / 2
        nqa = rows.add(self.chain_a("nfet", y, ["Q", "VSS", "Q"], [Gate("oai", 0.5, -1), Gate("qb", 0.5, 1)]),
                       strips={0: "Q", 1: "VSS_A", 2: "Q"})
        nqb = rows.add(self.chain_b("nfet", y - pitch, ["qb", "VSS", "qb"], [Gate("obi", 0.5, -1), Gate("Q", 0.5, 1)]),
                       strips={0: "qb", 1: "VSS_B", 2: "qb"})
        marks["q_top"] = nqa.strip_y[0]
        marks["VSS"] = nqb.bottom - 0.3 - RAIL / 2
        self.tap(layout, "psd", "psc", marks["VSS"])
        y = marks["VSS"] - RAIL / 2 - 0.35 - rule.NWELL_ENCLOSE_PDIFF

        # NOR latch pfets
        second_top = y + rule.NWELL_ENCLOSE_PDIFF
        pqa = rows.add(self.chain_a("pfet", y, ["VDD", "mq", "Q"], [Gate("oai", 0.5, -1), Gate("qb", 0.5, 1)]),
                       strips={0: "VDD_A", 2: "Q"})
        pqb = rows.add(self.chain_b("pfet", y - pitch, ["VDD", "mqb", "qb"], [Gate("obi", 0.5, -1), Gate("Q", 0.5, 1)]),
                       strips={0: "VDD_B", 2: "qb"})
        marks["vdd2_top"] = pqa.strip_y[0]
        marks["q_end"] = pqa.strip_y[2]
        marks["qb_end"] = pqb.strip_y[2]
        marks["oai_end"] = pqa.gate_y[0]
        marks["obi_end"] = pqb.gate_y[0]
        marks["VDD2"] = pqb.bottom - 0.3 - RAIL / 2
        self.tap(layout, "nsd", "nsc", marks["VDD2"])
        layout.rect("nwell", 0, marks["VDD2"] - RAIL / 2 - rule.NWELL_ENCLOSE_NTAP - 0.05, f.width,
                    second_top + 0.0)
        marks["bottom"] = marks["VDD2"] - RAIL / 2 - rule.NWELL_ENCLOSE_NTAP - 0.05

        # buses on metal 2
        ends = {"A": (marks["oai_end"], marks["q_end"]), "B": (marks["obi_end"], marks["qb_end"])}
        for side, marks_of in (("A", a), ("B", b)):
            inverted_end, output_end = ends[side]
            route.vline(layout, "m2", marks_of["outer"], marks["SAE"], marks["sae_bus_end"], rule.M2_WIDTH)
            route.via1(layout, marks_of["outer"], marks["SAE"], long_x=True)
            route.vline(layout, "m2", marks_of["supply"], marks["vdd_top"], marks["VDD1"], rule.M2_WIDTH)
            route.via1(layout, marks_of["supply"], marks["VDD1"], long_x=True)
            route.vline(layout, "m2", marks_of["supply"], marks["vss_top"], marks["VSS"], rule.M2_WIDTH)
            route.via1(layout, marks_of["supply"], marks["VSS"], long_x=True)
            route.vline(layout, "m2", marks_of["supply"], marks["vdd2_top"], marks["VDD2"], rule.M2_WIDTH)
            route.via1(layout, marks_of["supply"], marks["VDD2"], long_x=True)
            route.vline(layout, "m2", marks_of["outer"], marks["oai_top"], inverted_end, rule.M2_WIDTH)
            route.vline(layout, "m2", marks_of["oa"], marks["oa_top"], marks["oa_end"], rule.M2_WIDTH)
            route.vline(layout, "m2", marks_of["da"], 0.0, marks["da_end"], rule.M2_WIDTH)
            route.vline(layout, "m2", marks_of["da"], marks["q_top"], output_end, rule.M2_WIDTH)
        route.vline(layout, "m2", a["s"], 0.0, marks["s"], rule.M2_WIDTH)
        for net in ("SAE", "VDD1", "VSS", "VDD2"):
            route.hline(layout, "m1", 0, f.width, marks[net], RAIL)
        return marks

    def tap(self, layout, implant, contact, y):
        """A tap under a rail at each side's supply bus, tied to the rail."""
        for x in (self.frame.centre, self.frame.mirror(self.frame.centre)):
            layout.centred(implant, x, y, TAP_LONG + 0.1, TAP_SHORT)
            layout.centred(contact, x, y, rule.CONTACT, rule.CONTACT)
            layout.centred("li", x, y, rule.CONTACT + 2 * rule.LI_ENCLOSE_CONTACT_END, rule.CONTACT)
            layout.centred("mcon", x, y, rule.MCON, rule.MCON)


PAIR_GATE_VIA = 10.7                      # height in the pair cell of the vias onto its gate buses
PAIR_DRAIN_VIA = 0.95                     # and onto its drain and source straps
PAIR_GAP = 0.3
LANDING_LONG = 0.75                       # metal 3 under a stacked via2 and via3, long enough for met3.6's least area


def copy(source, target, dy, mirror_width=None):
    shifted(source, target, dy, mirror_width)


def draw_slice(slice_):
    """Draw the slice: top bands, bitline jogs, then per column its pair and latch."""
    f, s = slice_.frame, slice_
    work = Layout("work", f.width, 1)
    placed = s.draw_top(work, 0.0)
    bl, blb = f.bl, f.blb
    yb = placed["VSS"] - RAIL / 2
    ga = s.gate_x()
    gb = f.mirror(ga)
    middle = rule.snap(f.width / 2)

    # Metal 4 carries column 1's bitlines over column 0's pair and latch, and
    # both data inputs up from the bottom; metal 3 carries sense enable down
    # both edges, one output down the middle and the other beside it. Each
    # moving line passes over both sides of a latch alike, never over one
    # side's nodes alone.
    pass_b, pass_a = rule.snap(0.45), f.mirror(0.45)
    d_track = (rule.snap(1.6), f.mirror(1.6))
    sae_x = (rule.snap(route.M3_WIDTH), f.mirror(route.M3_WIDTH))
    land_x = (rule.snap(0.96), f.mirror(0.96))

    # column 0's bitlines down to its pair, column 1's up to metal 4 over it
    y_j0, y_j1, y_j2 = yb - 0.5, yb - 1.1, yb - 1.7
    y_d = (yb - 2.45, yb - 3.35)
    pair0_top = yb - 3.9
    pair0 = pair0_top - s.pair.cell_height
    route.vline(work, "m2", bl, 0.0, y_j0, rule.M2_WIDTH)
    route.hline(work, "m2", bl - rule.M2_WIDTH / 2, ga + rule.M2_WIDTH / 2, y_j0, 0.2)
    route.vline(work, "m2", ga, y_j0, pair0 + PAIR_GATE_VIA, rule.M2_WIDTH)
    route.via1(work, ga, pair0 + PAIR_GATE_VIA)
    route.vline(work, "m2", blb, 0.0, y_j1, rule.M2_WIDTH)
    route.via1(work, blb, y_j1, long_x=True)
    route.hline(work, "m1", blb, gb, y_j1, JOG)
    route.via1(work, gb, y_j1, long_x=True)
    route.vline(work, "m2", gb, y_j1, pair0 + PAIR_GATE_VIA, rule.M2_WIDTH)
    route.via1(work, gb, pair0 + PAIR_GATE_VIA)
    bl1, blb1 = f.mirror(bl), f.mirror(blb)
    for x, y, track in ((bl1, y_j0, pass_a), (blb1, y_j2, pass_b)):
        route.vline(work, "m2", x, 0.0, y, rule.M2_WIDTH)
        up_to_m4(work, x, y, m3_long_x=True)
        outward = 1 if track > x else -1
        route.hline(work, "m4", x, track + outward * route.M4_WIDTH / 2, y, route.VIA3_PAD_M4)

    to_bottom = []

    # data inputs: metal 4 from the bottom, down to metal 2 at each column's data line
    for x_line, x_track, y_land in ((f.right, d_track[0], y_d[0]), (f.mirror(f.right), d_track[1], y_d[1])):
        route.vline(work, "m2", x_line, placed["d_top"], y_land, rule.M2_WIDTH)
        up_to_m4(work, x_line, y_land, m3_long_x=True)
        outward = 1 if x_track > x_line else -1
        route.hline(work, "m4", x_line, x_track + outward * route.M4_WIDTH / 2, y_land, route.VIA3_PAD_M4)
        to_bottom.append(("m4", x_track, y_land + route.VIA3_PAD_M4 / 2, route.M4_WIDTH))

    # VSS rail down to the pair's ring
    for x in (f.left, f.mirror(f.left)):
        route.vline(work, "m1", x, placed["VSS"], pair0_top - 0.3, route.M1_PAD)
    work.place(s.pair.name, 0, pair0, f.width, s.pair.cell_height)

    # column 0: latch under pair 0, then pair 1 and column 1's latch, mirrored
    bottoms = {}
    tops = {}
    pair_top = pair0_top
    latch = Latch(s)
    for column in (0, 1):
        base = pair_top - s.pair.cell_height
        mirror = f.width if column else None
        lx = (lambda x: f.mirror(x)) if column else (lambda x: x)

        # the pair's drain and source straps down to the latch
        latch_top = base - PAIR_GAP
        for net in ("DA", "S", "DB"):
            x = lx(s.drain_x(net))
            route.via1(work, x, base + PAIR_DRAIN_VIA)
            route.vline(work, "m2", x, base + PAIR_DRAIN_VIA, latch_top, rule.M2_WIDTH)

        # the latch, drawn for column 0 and mirrored for column 1
        tops[column] = latch_top
        piece = Layout("latch", f.width, 1)
        marks = latch.draw(piece)
        copy(piece, work, latch_top, mirror)
        route.vline(work, "m1", lx(latch.tail_vss_x), latch_top + 0.2, base + 0.3, route.M1_PAD)
        bottoms[column] = {name: latch_top + value for name, value in marks.items()}

        if column == 0:
            # output 0 off its bus to the middle, where it passes over both sides of latch 1 alike
            q_y = latch_top + marks["q_top"]
            route.hline(work, "m2", latch.a["da"], middle, q_y, route.VIA2)
            route.via2(work, middle, q_y, long_x=True)
            to_bottom.append(("m3", middle, q_y, route.M3_WIDTH))

            # column 1's bitlines off metal 4 and onto pair 1's gate buses
            pair_top = latch_top + marks["bottom"] - 1.2
            land = pair_top + 0.6
            next_base = pair_top - s.pair.cell_height
            for track, x, target in ((pass_b, land_x[0], ga), (pass_a, land_x[1], gb)):
                inward = 1 if x > track else -1
                route.hline(work, "m4", track - inward * route.M4_WIDTH / 2, x, land, route.VIA3_PAD_M4)
                up_to_m4(work, x, land, m2_long_x=True)
                route.hline(work, "m2", x, target, land, route.VIA2)
                route.vline(work, "m2", target, land, next_base + PAIR_GATE_VIA, rule.M2_WIDTH)
                route.via1(work, target, next_base + PAIR_GATE_VIA)
            route.vline(work, "m4", pass_b, y_j2, land, route.M4_WIDTH)
            route.vline(work, "m4", pass_a, y_j0, land, route.M4_WIDTH)

            # latch 0's VSS rail down to pair 1's ring, off the middle
            link = latch.a["oa"]
            route.vline(work, "m2", link, bottoms[0]["VSS"], pair_top - 0.3, rule.M2_WIDTH)
            route.via1(work, link, bottoms[0]["VSS"], long_x=True)
            route.via1(work, link, pair_top - 0.25, long_x=True)
            work.place(s.pair.name, 0, next_base, f.width, s.pair.cell_height, flip_x=True)
        else:
            # output 1 straight down off its bus
            q_x = lx(latch.a["da"])
            q_y = latch_top + marks["q_end"]
            route.via2(work, q_x, q_y)
            to_bottom.append(("m3", q_x, q_y, route.M3_WIDTH))

    # both latches' sense enable rails joined on metal 3 down both edges
    for x in sae_x:
        for column in (0, 1):
            route.via1(work, x, bottoms[column]["SAE"], long_x=True)
            route.via2(work, x, bottoms[column]["SAE"], long_x=True)
        # each line runs past the whole of both latches, so that each latch sees it alike
        route.vline(work, "m3", x, tops[0], bottoms[1]["bottom"], route.M3_WIDTH)
    bottom = rule.snap(bottoms[1]["bottom"] - 0.3)
    for layer, x, y, width in to_bottom:
        route.vline(work, layer, x, y, bottom, width)
    return work, placed, bottoms, bottom, to_bottom


def up_to_m4(layout, x, y, m2_long_x=False, m3_long_x=False):
    """A via2 and a via3 stacked on metal 2, on a metal 3 pad of the least area, each pad long along x or y."""
    route.via2(layout, x, y, long_x=m2_long_x)
    route.via3(layout, x, y)
    size = (LANDING_LONG, route.VIA2_PAD_M3) if m3_long_x else (route.VIA2_PAD_M3, LANDING_LONG)
    layout.centred("m3", x, y, *size)


def draw(slice_=None):
    """Return the Layout of the slice with its ports."""
    slice_ = slice_ or ColumnSlice()
    f = slice_.frame
    work, placed, bottoms, bottom, to_bottom = draw_slice(slice_)
    height = rule.snap(-bottom)
    layout = Layout(NAME, f.width, height, lef_class="BLOCK")
    shifted(work, layout, height)
    for item in work.instances:
        layout.place(item.cell, item.x, item.y + height, item.width, item.height, item.flip_x, item.flip_y)

    # ports in the schematic's order
    stripe = rule.M2_WIDTH / 2
    labels = []
    for name, x in (("BL0", f.bl), ("BL1", f.mirror(f.bl)), ("BLB0", f.blb), ("BLB1", f.mirror(f.blb))):
        labels.append((name, "m2", (x - stripe, height - 0.15, x + stripe, height - 0.05), "signal"))
    ends = sorted(to_bottom, key=lambda item: item[1])
    for name, (layer, x, _, width) in zip(("D0", "D1"), [item for item in ends if item[0] == "m4"]):
        labels.append((name, layer, (x - width / 2, 0.05, x + width / 2, 0.15), "signal"))
    outputs = [item for item in ends if item[0] == "m3"]
    for name, (layer, x, _, width) in zip(("Q0", "Q1"), outputs):
        labels.append((name, layer, (x - width / 2, 0.05, x + width / 2, 0.15), "signal"))
    rails = [("PCH_B", placed["PCH_B"], "signal"), ("WE_EN", placed["WE_EN"], "signal")]
    rails += [("SAE", bottoms[0]["SAE"], "signal")]
    rails += [("VDD", placed["VDD"], "power")]
    rails += [("VDD", bottoms[column][rail], "power") for column in (0, 1) for rail in ("VDD1", "VDD2")]
    rails += [("VSS", placed["VSS"], "ground")]
    rails += [("VSS", bottoms[column]["VSS"], "ground") for column in (0, 1)]
    for name, y, use in rails:
        labels.append((name, "m1", (0.02, y + height - 0.05, 0.12, y + height + 0.05), use))
    order = ["BL0", "BL1", "BLB0", "BLB1", "D0", "D1", "Q0", "Q1", "PCH_B", "WE_EN", "SAE", "VDD", "VSS"]
    for name, layer, box, use in sorted(labels, key=lambda item: order.index(item[0])):
        layout.label(name, layer, *box, use)
    return layout


STRAP_NAME = "column_strap"


def strap(slice_layout, width, supply_offset):
    """Return the strap slice under a strap column: the slice's rails and wells carried through, and
    its supply rails joined by straps that continue the strap column's VDD and VSS."""
    layout = Layout(STRAP_NAME, width, slice_layout.height, lef_class="BLOCK")
    centre = rule.snap(width / 2)
    full = [item for item in slice_layout.rects if item.x0 <= 1e-6 and abs(item.x1 - slice_layout.width) < 1e-6]
    for item in full:
        if item.layer in ("nwell", "m1"):
            layout.rect(item.layer, 0, item.y0, width, item.y1)

    # supply straps under the strap column's own, each dropped to its rails
    rails = {}
    for label in slice_layout.labels:
        if label.layer == "m1":
            rails.setdefault(label.text, []).append(rule.snap((label.y0 + label.y1) / 2))
    for net, x in (("VSS", centre - supply_offset), ("VDD", centre + supply_offset)):
        route.vline(layout, "m2", x, 0, slice_layout.height, rule.VIA1)
        for y in rails[net]:
            route.via1(layout, x, y)
        layout.label(net, "m2", x - 0.05, slice_layout.height - 0.15, x + 0.05, slice_layout.height - 0.05,
                     "power" if net == "VDD" else "ground")

    return layout
