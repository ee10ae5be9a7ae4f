"""Bitcell array generator"""

from dataclasses import dataclass

from . import rowplan, tapstrap
from . import tech as rule
from .bitcell import HALF_CONTACT, M1_TRACK, WORDLINE_M1, frame
from .guardring import DEFAULT_PITCH, DEFAULT_WIDTH, GuardRing
from .layout import Layout
from .sizing import Sizes

GENERATED = "Written by sustainbitcells/array.py from bitcell.sym; do not edit."

CORE = "core"
DUMMY = "dummy"
BELOW = "below"
ABOVE = "above"

# The replica bitline falls at the speed of a median cell's bitline pair
# when k active replica cells discharge k times the pair's differential
# capacitance. The sense amplifier reads BL - BLB while BLB floats, so a
# column's own coupling between BL and BLB counts twice in that difference.
# The load is three columns of the bitcell drawing, each with BL and BLB
# joined to RBL, which drops their own coupling. With k = 4, the least that
# the architecture allows, RBL weighs 1.05 times 4 differential bitlines
# (1.048 to 1.061 over tt, ss and ff, bench array_caps); two load columns
# gave 0.80.
ACTIVE = 4
LOADS = 3

# space between the array and its guard ring on every side; the top side
# holds the load join and the right side the wordline vias
GAP = 0.8

# metal 1 pad of a via1 on a horizontal track, and the metal 2 pad on a vertical one
VIA1_PAD_LONG = rule.VIA1 + 2 * rule.VIA1_ENCLOSE_END

# top of the metal 2 pad of the bitline contact on the cell's bottom edge
VIA1_TOP_PAD = rule.VIA1 / 2 + rule.VIA1_ENCLOSE_END


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """One row of the array: a core row with its number, or a dummy row below or above the core."""

    kind: str
    index: int
    y: float
    flip_y: bool

    @property
    def tag(self):
        if self.kind == CORE:
            return f"r{self.index}"
        return "db" if self.index < 0 else "dt"


class Place:
    """Map the frame of one bitcell or strap drawing into the array, flipped as placed."""

    def __init__(self, x, y, width, height, flip_x=False, flip_y=False):
        self.x, self.y, self.width, self.height = x, y, width, height
        self.flip_x, self.flip_y = flip_x, flip_y

    def at_x(self, x):
        return self.x + (self.width - x if self.flip_x else x)

    def at_y(self, y):
        return self.y + (self.height - y if self.flip_y else y)

    def rect(self, layout, layer, x0, y0, x1, y1):
        xs = sorted((self.at_x(x0), self.at_x(x1)))
        ys = sorted((self.at_y(y0), self.at_y(y1)))
        layout.rect(layer, xs[0], ys[0], xs[1], ys[1])

    def centred(self, layout, layer, x, y, width, height):
        self.rect(layout, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def replica_via(cell):
    """Return the height of the replica wordline's via1 in the bitcell's frame.

    The via stands in the middle of the cell, between the bitline pads of
    the shared contact, and is raised off the wordline track's centre so
    that its metal 2 pad keeps the spacing from those pads in y.
    """
    return rule.snap_up(VIA1_TOP_PAD + rule.M2_SPACING + VIA1_PAD_LONG / 2)


def column_kind(column):
    if column == rowplan.REPLICA:
        return "replica"
    if column.startswith(rowplan.LOAD):
        return "load"
    return "core"


class Array:
    """Rows by columns of a bitcell variant between strap columns, mirrored in both axes.

    The generator stacks dummy rows below and above the core where asked,
    places the replica column with its load columns beside column 0, and
    draws a P+ guard ring around everything. Bitlines, the replica
    wordline and the strap columns' supplies leave through the bottom of
    the ring on metal 2, the wordlines through its right side on
    metal 2.
    """

    def __init__(self, name, bitcell, sizes: Sizes, strap, rows, columns, replica=False, loads=0,
                 active=0, dummies=(BELOW, ABOVE), ring=True, every=8, gap=GAP,
                 ring_width=DEFAULT_WIDTH, ring_pitch=DEFAULT_PITCH, first=0):
        if rows < 0 or columns < 1:
            raise ArrayError("an array needs at least one column and no fewer than zero core rows")
        if set(dummies) - {BELOW, ABOVE}:
            raise ArrayError(f"dummy rows stand {BELOW} or {ABOVE} the core, not {dummies}")
        if rows == 0 and not dummies:
            raise ArrayError("an array needs at least one row")
        if not 0 <= active <= rows:
            raise ArrayError(f"{active} active replica cells do not fit {rows} core rows")
        if active and not replica:
            raise ArrayError("active replica cells need a replica column")
        self.name, self.bitcell, self.strap = name, bitcell, strap
        self.cut = f"{strap}_cut"
        self.rows_count, self.columns = rows, columns
        self.replica, self.loads, self.active = replica, loads, active
        self.ring_on, self.gap = ring, gap
        self.frame = frame(sizes)
        self.names = rowplan.column_names(columns, replica, loads, first)
        self.straps = rowplan.block_straps(columns, every, replica, loads, first)
        self.slots = rowplan.plan(self.frame.width, tapstrap.width(), self.names, self.straps)
        self.array_width = rowplan.width(self.slots)

        # rows from the bottom: row 0 unflipped, so that its bitline
        # contacts meet the dummy row below, and every next row flipped in turn
        top = self.frame.top
        kinds = ([(DUMMY, -1, True)] if BELOW in dummies else [])
        kinds += [(CORE, index, index % 2 == 1) for index in range(rows)]
        if ABOVE in dummies:
            kinds.append((DUMMY, rows, rows % 2 == 1 if rows else False))
        self.rows = [Row(kind, index, round(number * top, 3), flip)
                     for number, (kind, index, flip) in enumerate(kinds)]
        self.array_height = round(len(self.rows) * top, 3)
        self.check_flips()

        # the guard ring, and the cell's box around it
        self.join = self.replica and self.loads > 0
        if ring:
            margin = ring_width + rule.IMPLANT_ENCLOSE_TAP
            self.origin = (rule.snap(margin + gap), rule.snap(margin + gap))
            self.width = rule.snap(self.array_width + 2 * (margin + gap))
            self.height = rule.snap(self.array_height + 2 * (margin + gap))
            self.ring = GuardRing(rule.snap(margin), rule.snap(margin), rule.snap(self.width - margin),
                                  rule.snap(self.height - margin), width=ring_width, pitch=ring_pitch)
            box = self.ring.outer_box()
            if abs(box[2] - self.width) > 1e-6 or abs(box[3] - self.height) > 1e-6:
                raise ArrayError(f"ring box {box} disagrees with the cell {self.width} x {self.height} um")
        else:
            self.origin = (0.0, 0.0)
            self.width = self.array_width
            self.height = rule.snap(self.array_height + (gap if self.join else 0))
            self.ring = None
        self.check_wordlines()

    # rows and wordlines

    def check_flips(self):
        """Refuse rows that would not share their edges: bitline contacts meet bitline contacts."""
        for lower, upper in zip(self.rows, self.rows[1:]):
            if lower.flip_y == upper.flip_y:
                raise ArrayError(f"rows {lower.tag} and {upper.tag} are flipped alike and cannot share an edge")

    def wordline(self, row, column):
        """Return the net of a cell's wordline."""
        kind = column_kind(column)
        if row.kind == DUMMY or kind == "load":
            return "VSS"
        if kind == "replica":
            return "RWL" if row.index < self.active else "VSS"
        return f"WL{row.index}"

    def wordline_runs(self, row):
        """Return the runs of slots that the wordline joins, each as (net, [slot indices]).

        A wordline runs through abutting bitcells and through every strap
        with its feedthrough, and stops at a cut strap.
        """
        runs, current = [], []
        for index, slot in enumerate(self.slots):
            if slot.kind == rowplan.CUT:
                if current:
                    runs.append(current)
                current = []
            else:
                current.append(index)
        if current:
            runs.append(current)
        found = []
        for run in runs:
            nets = {self.wordline(row, self.slots[index].column) for index in run
                    if self.slots[index].kind == rowplan.CELL}
            if len(nets) != 1:
                raise ArrayError(f"row {row.tag}: one wordline would join {', '.join(sorted(nets))}")
            found.append((nets.pop(), run))
        return found

    def check_wordlines(self):
        for row in self.rows:
            for net, run in self.wordline_runs(row):
                if net.startswith("WL") and run[-1] != len(self.slots) - 1:
                    raise ArrayError(f"row {row.tag}: {net} does not reach the right strap column, "
                                     f"where it leaves the array")

    # nets of the schematic

    def bitlines(self, column):
        kind = column_kind(column)
        if kind == "load":
            return "RBL", "RBL"
        if kind == "replica":
            return "RBL", "RBLB"
        return f"BL{column}", f"BLB{column}"

    def cell_nets(self, row, column):
        """Return {pin: net} of one bitcell instance."""
        bl, blb = self.bitlines(column)
        nets = {"BL": bl, "BLB": blb, "WL": self.wordline(row, column), "VDD": "VDD", "VSS": "VSS",
                "VPB": "VDD", "VNB": "VSS"}
        kind = column_kind(column)
        if row.kind == DUMMY or kind == "load":
            nets.update(Q="VSS", QB="VDD")
        elif kind == "replica":
            nets.update(Q=f"rq{row.index}", QB="VDD")
        else:
            nets.update(Q=f"q{row.index}_{column}", QB=f"qb{row.index}_{column}")
        return nets

    def instances(self):
        """Return [(instance name, {pin: net})] of every bitcell, bottom row first."""
        found = []
        for row in self.rows:
            for slot in self.slots:
                if slot.kind == rowplan.CELL:
                    found.append((f"x{row.tag}_{slot.column.lower()}", self.cell_nets(row, slot.column)))
        return found

    @property
    def ports(self):
        core = [name for name in self.names if column_kind(name) == "core"]
        ports = [f"WL{index}" for index in range(self.rows_count)]
        if self.active:
            ports.append("RWL")
        ports += [f"BL{name}" for name in core] + [f"BLB{name}" for name in core]
        if self.replica:
            ports += ["RBL", "RBLB"]
        return ports + ["VDD", "VSS"]

    def schematic(self) -> str:
        """Return the xschem schematic: one bitcell symbol a cell, tied as drawn."""
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, port in enumerate(self.ports, start=1):
            lines.append(f"C {{devices/iopin.sym}} -400 {-600 + 20 * index} 0 1 {{name=p{index} lab={port}}}")
        offsets = {"BL": (-100, -80), "BLB": (100, -80), "WL": (-100, -40), "VDD": (-100, 40),
                   "VSS": (-100, 80), "VPB": (100, 40), "VNB": (100, 80), "Q": (-100, 0), "QB": (100, 0)}
        label = 0
        per_row = len(self.names)
        for number, (name, nets) in enumerate(self.instances()):
            x, y = 300 * (number % per_row), 300 * (number // per_row)
            lines.append(f"C {{{self.bitcell}.sym}} {x} {y} 0 0 {{name={name}}}")
            for pin, (dx, dy) in offsets.items():
                label += 1
                flip = 0 if dx < 0 else 1
                lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                             f"{{name=l{label} lab={nets[pin]}}}")
        lines.append(f"T {{{self.name}}} 0 -800 0 0 0.6 0.6 {{}}")
        lines.append(f"T {{{GENERATED}}} 0 -740 0 0 0.3 0.3 {{}}")
        return "\n".join(lines) + "\n"

    # layout

    def place(self, slot, row):
        x0, y0 = self.origin
        return Place(x0 + slot.x, y0 + row.y, slot.width, self.frame.top, slot.flip_x, row.flip_y)

    def draw(self) -> Layout:
        layout = Layout(self.name, self.width, self.height, lef_class="BLOCK")
        labels = {}
        for row in self.rows:
            for slot in self.slots:
                self.draw_slot(layout, row, slot)
            self.draw_wordlines(layout, row, labels)
            if self.ring:
                self.tie_to_ring(layout, row)
        if self.join:
            self.draw_join(layout)
        if self.active:
            self.draw_replica_wordline(layout, labels)
        self.draw_columns(layout, labels)
        if self.ring:
            self.ring.paint(layout)

        # ports in the schematic's order
        missing = [port for port in self.ports if port not in labels]
        if missing:
            raise ArrayError(f"{self.name}: no label drawn for {', '.join(missing)}")
        for port in self.ports:
            layer, box = labels[port]
            use = {"VDD": "power", "VSS": "ground"}.get(port, "signal")
            layout.label(port, layer, *box, use)
        return layout

    def draw_slot(self, layout, row, slot):
        cell = self.frame
        place = self.place(slot, row)
        if slot.kind != rowplan.CELL:
            strap = self.strap if slot.kind == rowplan.STRAP else self.cut
            layout.place(strap, place.x, place.y, slot.width, cell.top, flip_y=row.flip_y)
            return
        layout.place(self.bitcell, place.x, place.y, slot.width, cell.top, slot.flip_x, row.flip_y)
        nets = self.cell_nets(row, slot.column)

        # Q to the VSS rail at its pull-down contact, under the rail
        if nets["Q"] == "VSS":
            place.centred(layout, "mcon", cell.q_p + HALF_CONTACT, cell.n_mid, rule.MCON, rule.MCON)

        # QB: the bus of track one up to the VDD rail
        if nets["QB"] == "VDD":
            qb_left = cell.gate_pc - HALF_CONTACT - rule.M1_ENCLOSE_MCON
            qb_right = cell.q_p - rule.M1_ENCLOSE_MCON_END - rule.M1_SPACING
            place.rect(layout, "m1", qb_left, cell.track_one, qb_right, cell.top)

    def wordline_bar(self, layout, place, x):
        """Join the wordline track to the VSS rail with a metal 1 bar at x of a drawing's frame."""
        place.rect(layout, "m1", x - M1_TRACK / 2, WORDLINE_M1, x + M1_TRACK / 2, self.frame.n_mid + M1_TRACK / 2)

    def draw_wordlines(self, layout, row, labels):
        cell = self.frame
        for net, run in self.wordline_runs(row):
            slots = [self.slots[index] for index in run]
            straps = [slot for slot in slots if slot.kind == rowplan.STRAP]
            if net == "VSS":
                # a bar in every strap of the run, else in its first cell
                if straps:
                    for slot in straps:
                        self.wordline_bar(layout, self.place(slot, row), slot.width / 2)
                else:
                    self.wordline_bar(layout, self.place(slots[0], row), cell.half)
            elif net == "RWL":
                # up to metal 2 in the middle of the replica cell, between its bitlines
                place = self.place(slots[0], row)
                via = replica_via(cell)
                place.centred(layout, "m1", cell.half, via, VIA1_PAD_LONG, rule.VIA1)
                place.centred(layout, "via1", cell.half, via, rule.VIA1, rule.VIA1)
                place.centred(layout, "m2", cell.half, via, rule.VIA1, VIA1_PAD_LONG)
            else:
                self.wordline_exit(layout, row, net, labels)

    def wordline_exit(self, layout, row, net, labels):
        """Take a wordline off the right strap column, up to metal 2 and out of the ring."""
        last = self.slots[-1]
        place = self.place(last, row)
        middle = place.at_y(WORDLINE_M1 + M1_TRACK / 2)
        edge = place.x + last.width
        if not self.ring:
            centre = edge - last.width / 2
            labels[net] = ("m1", (centre - 0.05, middle - 0.05, centre + 0.05, middle + 0.05))
            return
        via = edge + rule.M1_SPACING / 2 + VIA1_PAD_LONG / 2
        layout.rect("m1", edge - 0.01, middle - M1_TRACK / 2, via + VIA1_PAD_LONG / 2, middle + M1_TRACK / 2)
        layout.centred("m1", via, middle, VIA1_PAD_LONG, rule.VIA1)
        layout.centred("via1", via, middle, rule.VIA1, rule.VIA1)
        layout.rect("m2", via - VIA1_PAD_LONG / 2, middle - rule.VIA1 / 2, self.width, middle + rule.VIA1 / 2)
        labels[net] = ("m2", (self.width - 0.1, middle - 0.05, self.width, middle + 0.05))

    def tie_to_ring(self, layout, row):
        """Run each row's VSS rail on into the right arm of the ring."""
        last = self.slots[-1]
        place = self.place(last, row)
        rail = place.at_y(self.frame.n_mid)
        edge = place.x + last.width
        layout.rect("m1", edge - 0.01, rail - M1_TRACK / 2, self.ring.box[2] + self.ring.width / 2,
                    rail + M1_TRACK / 2)

    def bitline_x(self, slot):
        """Return the x of a bitcell slot's BL and BLB stripes in the cell."""
        cell = self.frame
        place = Place(self.origin[0] + slot.x, 0, slot.width, 0, slot.flip_x)
        return place.at_x(cell.bitline), place.at_x(cell.width - cell.bitline)

    def draw_join(self, layout):
        """Join the load columns' bitlines to the replica bitline above the top row."""
        top = self.origin[1] + self.array_height
        level = top + max(M1_TRACK, rule.VIA1) / 2 + rule.M1_SPACING + rule.VIA1 / 2
        xs = []
        for slot in self.slots:
            if slot.kind != rowplan.CELL or column_kind(slot.column) == "core":
                continue
            bl, blb = self.bitline_x(slot)
            xs += [bl] if column_kind(slot.column) == "replica" else [bl, blb]
        stripe = rule.M2_WIDTH / 2
        for x in xs:
            layout.rect("m2", x - stripe, top - 0.01, x + stripe, level)
            layout.centred("m2", x, level, rule.VIA1, VIA1_PAD_LONG)
            layout.centred("via1", x, level, rule.VIA1, rule.VIA1)
        layout.rect("m1", min(xs) - VIA1_PAD_LONG / 2, level - rule.VIA1 / 2, max(xs) + VIA1_PAD_LONG / 2,
                    level + rule.VIA1 / 2)

    def draw_replica_wordline(self, layout, labels):
        """Run RWL on metal 2 from the highest active replica cell down out of the ring."""
        cell = self.frame
        slot = next(slot for slot in self.slots if slot.column == rowplan.REPLICA)
        via = replica_via(cell)
        ends = [self.place(slot, row).at_y(via) for row in self.rows if row.kind == CORE and row.index < self.active]
        x = self.origin[0] + slot.x + cell.half
        stripe = rule.M2_WIDTH / 2
        low = 0.0 if self.ring else min(ends) - VIA1_PAD_LONG / 2
        layout.rect("m2", x - stripe, low, x + stripe, max(ends))
        labels["RWL"] = ("m2", (x - stripe, low + 0.05, x + stripe, low + 0.15))

    def draw_columns(self, layout, labels):
        """Bitlines and strap supplies out through the bottom of the ring, or labelled inside."""
        stripe = rule.M2_WIDTH / 2
        bottom = self.origin[1]
        first_row = self.rows[0]
        for slot in self.slots:
            if slot.kind == rowplan.CELL:
                kind = column_kind(slot.column)
                if kind == "load":
                    continue
                names = self.bitlines(slot.column)
                for net, x in zip(names, self.bitline_x(slot)):
                    if self.ring:
                        layout.rect("m2", x - stripe, 0, x + stripe, bottom + 0.01)
                        labels[net] = ("m2", (x - stripe, 0.05, x + stripe, 0.15))
                    else:
                        middle = bottom + first_row.y + self.frame.top / 2
                        labels[net] = ("m2", (x - stripe, middle, x + stripe, middle + 0.1))
            elif self.ring:
                # both supply straps of every strap column
                centre = self.origin[0] + slot.x + slot.width / 2
                offset = tapstrap.SUPPLY_OFFSET
                for net, x in (("VSS", centre - offset), ("VDD", centre + offset)):
                    layout.rect("m2", x - rule.VIA1 / 2, 0, x + rule.VIA1 / 2, bottom + 0.01)
                    labels.setdefault(net, ("m2", (x - stripe, 0.05, x + stripe, 0.15)))
        if not self.ring:
            first = self.slots[0]
            place = self.place(first, first_row)
            centre = place.x + first.width / 2
            rail = place.at_y(self.frame.n_mid)
            labels["VSS"] = ("m1", (centre - 0.05, rail - 0.05, centre + 0.05, rail + 0.05))
            supply = place.at_y(self.frame.top)
            low = supply - 0.1 if not first_row.flip_y else supply
            labels["VDD"] = ("m1", (centre - 0.05, low, centre + 0.05, low + 0.1))
