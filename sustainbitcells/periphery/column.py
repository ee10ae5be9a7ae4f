"""Column periphery slice"""

from dataclasses import dataclass

from .. import xschematic

NAME = "column_io"
COLUMNS = 2
GENERATED = "Written by sustainbitcells/periphery/column.py from its device table; do not edit."

# Shared nets run across the row of slices; {c} takes the column's number
# within the slice, 0 on the left and 1 on the right.
SHARED = ("PCH_B", "WE_EN", "SAE", "VDD", "VSS")
COLUMN_PORTS = ("BL{c}", "BLB{c}", "D{c}", "Q{c}")


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    def nets(self, column):
        body = "VDD" if self.kind == "pfet" else "VSS"
        return {"D": self.drain.format(c=column), "G": self.gate.format(c=column),
                "S": self.source.format(c=column), "B": body}


# One column's devices. nfet_01v8_lvt is weakest at L = 0.15 um at ss and
# -40 C (76 nA/um at 0.6 V against 430 nA/um at 0.35 um), so no nfet here is
# shorter than 0.35 um. pfet_01v8_lvt at 0.35 um leaks 0.45 uA/um at ff and
# 125 C, so every pfet that hangs on a bitline is 0.5 um long. A device of
# several fingers is one instance a finger, as drawn.
FINGER = 0.84
WRITE_STACKS = 6

DEVICES = (
    # Precharge, equaliser and keepers, one chain: BL KBL VDD PBL BL PEQ BLB
    # PBLB VDD KBLB BLB. The keepers and the equaliser are 1 um long, so that
    # at ff and 125 C they leak about 12 nA each into a falling bitline
    # against about 95 nA at 0.5 um.
    Fet("KBL", "pfet", "BL{c}", "BLB{c}", "VDD", FINGER, 1.0),
    Fet("PBL", "pfet", "BL{c}", "PCH_B", "VDD", FINGER, 0.5),
    Fet("PEQ", "pfet", "BL{c}", "PCH_B", "BLB{c}", FINGER, 1.0),
    Fet("PBLB", "pfet", "BLB{c}", "PCH_B", "VDD", FINGER, 0.5),
    Fet("KBLB", "pfet", "BLB{c}", "BL{c}", "VDD", FINGER, 1.0),

    # data inverter
    Fet("IDP", "pfet", "dn{c}", "D{c}", "VDD", FINGER, 0.35),
    Fet("IDN", "nfet", "dn{c}", "D{c}", "VSS", FINGER, 0.35),

    # Write driver: six series stacks a bitline, each its own middle node, so
    # that D high pulls BLB and D low pulls BL to VSS while WE_EN is high.
    # With two stacks the written bitline sat at 27 mV at ff and 125 C and
    # raised the 4 sigma cell's write need from -3 to +35 mV.
    *(Fet(f"WBL{k}", "nfet", "BL{c}", "WE_EN", f"wa{k}{{c}}", FINGER, 0.35) for k in range(WRITE_STACKS)),
    *(Fet(f"WDN{k}", "nfet", f"wa{k}{{c}}", "dn{c}", "VSS", FINGER, 0.35) for k in range(WRITE_STACKS)),
    *(Fet(f"WBLB{k}", "nfet", "BLB{c}", "WE_EN", f"wb{k}{{c}}", FINGER, 0.35) for k in range(WRITE_STACKS)),
    *(Fet(f"WD{k}", "nfet", f"wb{k}{{c}}", "D{c}", "VSS", FINGER, 0.35) for k in range(WRITE_STACKS)),

    # StrongARM latch on the matched pair: BL above BLB pulls ob low
    Fet("TAIL", "nfet", "s{c}", "SAE", "VSS", FINGER, 1.0),
    *(Fet(f"NA{k}", "nfet", "ob{c}", "oa{c}", "da{c}", FINGER, 0.35) for k in range(3)),
    *(Fet(f"NB{k}", "nfet", "oa{c}", "ob{c}", "db{c}", FINGER, 0.35) for k in range(3)),
    *(Fet(f"PA{k}", "pfet", "ob{c}", "oa{c}", "VDD", FINGER, 1.0) for k in range(2)),
    *(Fet(f"PB{k}", "pfet", "oa{c}", "ob{c}", "VDD", FINGER, 1.0) for k in range(2)),
    # Kick capacitors: the channel on SAE and the gate on a latch node. When
    # SAE rises the channel charge lifts both nodes above VDD, so that the
    # pair's drains fall further before the cross-coupled devices decide.
    # On the extracted slice at ss and -40 C this took the offset's sigma
    # from 7.8 to 4.2 mV; a plain capacitor to VDD of the same size did not.
    *(Fet(f"KA{k}", "nfet", "SAE", "oa{c}", "SAE", FINGER, 0.84) for k in range(2)),
    *(Fet(f"KB{k}", "nfet", "SAE", "ob{c}", "SAE", FINGER, 0.84) for k in range(2)),
    Fet("ROA", "pfet", "oa{c}", "SAE", "VDD", FINGER, 0.5),
    Fet("ROB", "pfet", "ob{c}", "SAE", "VDD", FINGER, 0.5),
    Fet("RDA", "pfet", "da{c}", "SAE", "VDD", FINGER, 0.5),
    Fet("RDB", "pfet", "db{c}", "SAE", "VDD", FINGER, 0.5),

    # An inverter on each latch output gives both the same load whatever
    # the output latch holds; a load that followed the held data was a
    # data-dependent offset of the amplifier.
    Fet("BAP", "pfet", "oai{c}", "oa{c}", "VDD", FINGER, 0.5),
    Fet("BAN", "nfet", "oai{c}", "oa{c}", "VSS", FINGER, 0.5),
    Fet("BBP", "pfet", "obi{c}", "ob{c}", "VDD", FINGER, 0.5),
    Fet("BBN", "nfet", "obi{c}", "ob{c}", "VSS", FINGER, 0.5),

    # output latch of two NOR gates: obi high sets Q, oai high clears it
    Fet("PQ1", "pfet", "mq{c}", "oai{c}", "VDD", FINGER, 0.5),
    Fet("PQ2", "pfet", "Q{c}", "qb{c}", "mq{c}", FINGER, 0.5),
    Fet("NQ1", "nfet", "Q{c}", "oai{c}", "VSS", FINGER, 0.5),
    Fet("NQ2", "nfet", "Q{c}", "qb{c}", "VSS", FINGER, 0.5),
    Fet("PQB1", "pfet", "mqb{c}", "obi{c}", "VDD", FINGER, 0.5),
    Fet("PQB2", "pfet", "qb{c}", "Q{c}", "mqb{c}", FINGER, 0.5),
    Fet("NQB1", "nfet", "qb{c}", "obi{c}", "VSS", FINGER, 0.5),
    Fet("NQB2", "nfet", "qb{c}", "Q{c}", "VSS", FINGER, 0.5),
)

# the matched pair's pins and the nets they take
PAIR = {"DA": "da{c}", "DB": "db{c}", "GA": "BL{c}", "GB": "BLB{c}", "S": "s{c}", "VSS": "VSS"}
PAIR_PINS = {"DA": (100, -40), "DB": (100, -20), "GA": (-100, -40), "GB": (-100, -20), "S": (-100, 20),
             "VSS": (-100, 40)}


def ports(columns=COLUMNS):
    return [port.format(c=column) for port in COLUMN_PORTS for column in range(columns)] + list(SHARED)


def instances(columns=COLUMNS):
    """Return [(name, Fet, {pin: net})] of every transistor of the slice."""
    return [(f"M{fet.name}{column}", fet, fet.nets(column)) for column in range(columns) for fet in DEVICES]


def schematic(columns=COLUMNS):
    """Return the xschem schematic of the slice: one kit device an instance, and a matched pair a column."""
    lines = list(xschematic.HEADER)
    labels = []
    for column in range(columns):
        row = 600 * column
        for index, fet in enumerate(DEVICES):
            drawn, found = xschematic.device(fet.kind, f"M{fet.name}{column}", 160 * index, row,
                                             fet.nets(column), fet.width, fet.length)
            lines += drawn
            labels += found
        nets = {pin: net.format(c=column) for pin, net in PAIR.items()}
        drawn, found = xschematic.subcircuit("matched_pair.sym", f"XPAIR{column}", -400, row, PAIR_PINS, nets)
        lines += drawn
        labels += found
    lines += xschematic.label_lines(labels)
    lines += xschematic.iopin_lines(ports(columns), -800, -200)
    lines.append(f"T {{{NAME}: precharge, keepers, write driver, StrongARM sense amplifier and output latch "
                 f"of {columns} columns}} -800 -300 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{{GENERATED}}} -800 -250 0 0 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def symbol_pins(columns=COLUMNS):
    return xschematic.symbol_pins(*halves(ports(columns)))


def files():
    """Return {file name: text} of the generated schematic and symbol."""
    return {f"{NAME}.sch": schematic(), f"{NAME}.sym": xschematic.symbol(symbol_pins(), GENERATED)}


class ColumnPair:
    """Columns of the block on both sides of its middle strap, with their slices below.

    The slice serves two columns, so the window holds columns 6 to 9: the
    slices of columns 6 and 7 and of 8 and 9 with the strap slice between
    them, where the columns' pitch shifts by the strap's width.
    """

    name = "column_pair"
    first = 6
    columns = 4

    def __init__(self, array):
        if array.columns != self.columns or array.names[0] != str(self.first):
            raise ValueError(f"{self.name} needs the array window of columns {self.first} to "
                             f"{self.first + self.columns - 1}, not {array.names}")
        self.array = array
        self.slices = [(index, [str(self.first + COLUMNS * index + column) for column in range(COLUMNS)])
                       for index in range(self.columns // COLUMNS)]

    @property
    def ports(self):
        columns = [str(self.first + index) for index in range(self.columns)]
        words = [f"WL{row}" for row in range(self.array.rows_count)]
        return words + [f"D{name}" for name in columns] + [f"Q{name}" for name in columns] + list(SHARED)

    def schematic(self):
        """Return the xschem schematic: the array window and one slice symbol a column pair."""
        lines = list(xschematic.HEADER)
        labels = []
        array_pins = xschematic.symbol_pins(*halves(self.array.ports))
        drawn, found = xschematic.subcircuit(f"{self.array.name}.sym", "XARRAY", 0, 0, array_pins,
                                             {port: port for port in self.array.ports})
        lines += drawn
        labels += found
        slice_pins = symbol_pins()
        for index, names in self.slices:
            nets = {port: port for port in SHARED}
            for column, name in enumerate(names):
                nets.update({port.format(c=column): port.format(c=name) for port in COLUMN_PORTS})
            drawn, found = xschematic.subcircuit(f"{NAME}.sym", f"XSLICE{index}", 400 * index, 800, slice_pins, nets)
            lines += drawn
            labels += found
        lines += xschematic.label_lines(labels)
        lines += xschematic.iopin_lines(self.ports, -600, -400)
        lines.append(f"T {{{self.name}: columns {self.first} to {self.first + self.columns - 1} of the block "
                     f"with their slices}} -600 -500 0 0 0.4 0.4 {{}}")
        lines.append(f"T {{{GENERATED.replace('its device table', 'the array generator')}}} -600 -450 0 0 0.3 0.3 {{}}")
        return "\n".join(lines) + "\n"

    def files(self):
        array_symbol = xschematic.symbol(xschematic.symbol_pins(*halves(self.array.ports)), self.array_note())
        return {f"{self.array.name}.sch": self.array.schematic(), f"{self.array.name}.sym": array_symbol,
                f"{self.name}.sch": self.schematic()}

    def array_note(self):
        return "Written by sustainbitcells/periphery/column.py from the array generator; do not edit."


def halves(names):
    half = (len(names) + 1) // 2
    return names[:half], names[half:]


def draw_pair(window, slice_layout, strap_layout):
    """Return the Layout of column_pair: the array window above its row of slices and strap slices."""
    from .. import rowplan
    from ..layout import Layout

    array = window.array
    height = slice_layout.height
    layout = Layout(ColumnPair.name, array.width, round(height + array.height, 3), lef_class="BLOCK")
    layout.place(array.name, 0, height, array.width, array.height)
    x0 = array.origin[0]
    slices = []
    for slot in array.slots:
        if slot.kind != rowplan.CELL:
            layout.place(strap_layout.name, x0 + slot.x, 0, strap_layout.width, height)
        elif (int(slot.column) - ColumnPair.first) % COLUMNS == 0:
            layout.place(slice_layout.name, x0 + slot.x, 0, slice_layout.width, height)
            slices.append((int(slot.column), x0 + slot.x))

    # ports at this level, each on a piece of its own metal over the subcell's
    def port(name, layer, box, use="signal"):
        layout.rect(layer, *box)
        layout.label(name, layer, *box, use)

    labels = {}
    array_layout = array.draw()
    for item in array_layout.labels:
        if item.text.startswith("WL"):
            labels[item.text] = (item.layer, (item.x0, item.y0 + height, item.x1, item.y1 + height), "signal")
    for first, x in slices:
        for item in slice_layout.labels:
            if item.text[0] in "DQ" and item.text[1:].isdigit():
                name = f"{item.text[0]}{first + int(item.text[1:])}"
                labels[name] = (item.layer, (item.x0 + x, item.y0, item.x1 + x, item.y1), "signal")
    x = slices[0][1]
    for item in slice_layout.labels:
        if item.text in SHARED and item.text not in labels:
            labels[item.text] = (item.layer, (item.x0 + x, item.y0, item.x1 + x, item.y1), item.use)
    for name in ColumnPair(window.array).ports:
        layer, box, use = labels[name]
        port(name, layer, box, use)
    return layout
