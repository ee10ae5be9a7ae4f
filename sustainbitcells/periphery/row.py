"""Row periphery: decoder, wordline drivers with their kick capacitors, replica wordline driver"""

from dataclasses import dataclass

from .. import xschematic
from .column import Fet, halves

NAME = "row_io"
ROWS = 16
GENERATED = "Written by sustainbitcells/periphery/row.py from its device table; do not edit."

INPUTS = ("A0", "A1", "A2", "A3", "WLEN", "RWLEN", "KICK")

# Logic at the least width. pfet_01v8_lvt cannot be drawn shorter than
# 0.35 um, and nfet_01v8_lvt is drawn at 0.35 um too: at 0.15 um it drives
# about 15 nA at ss and -40 C, and with such nfets the first schematic's
# wordline did not reach VDD/2 within 1.1 us of WLEN at ss.
LOGIC_W = 0.42
NFET_L = 0.35
PFET_L = 0.35

# The wordline's pull-up is the only pfet on a boosted wordline, so its
# leakage at Vgs = -boost over the 100 ns window sets the held boost at ff,
# and its drive sets the rise at ss. Pre-design runs on the extracted array
# held about 2 mV at ff and 125 C with 1.26/0.50 um, against -0.1 mV with
# 0.84/0.35 um.
PULL_UP = (1.26, 0.5)
PULL_DOWN = (0.84, 0.35)

# RWL carries about 40 % of a wordline's load, so its pull-up is one finger
# against a wordline's three, a little longer, with four gates on RWL, to
# reach VDD/2 at the replica cells no earlier than the latest wordline. On
# the extracted array with this schematic beside it and RWL joined straight
# to its driver, RWL came 0.28, 29.8 and 0.34 ns after the latest wordline at
# tt, ss and ff; 0.5 um and no gates gave 1.06, 3.98 and 0.40 ns early.
REPLICA_PULL_UP = (0.42, 0.55)
REPLICA_LOAD = 4

# Every device is drawn in fingers of the least width, one instance a finger.
FINGER = LOGIC_W


def fingers(name, kind, drain, gate, source, size):
    """Return the fingers of a device of size (width, length), each its own Fet."""
    width, length = size
    count = round(width / FINGER)
    if abs(count * FINGER - width) > 1e-9:
        raise ValueError(f"{name}: W = {width} um is not a whole number of {FINGER} um fingers")
    return [Fet(f"{name}{index}", kind, drain, gate, source, FINGER, length) for index in range(count)]


# The kick capacitor: a MIM capacitor of the kit (sky130_fd_pr__cap_mim_m3_1)
# between the wordline on its top plate and the row's kick node on its
# bottom plate, whose own capacitance to the substrate then loads only the
# kick node's driver. The kit's model grows each side by 0.15 um and takes
# 2.0 fF/um2 at tt (0.055 um and 1.78 fF/um2 at low capacitance, 0.245 um
# and 2.23 fF/um2 at high), so 1.5 x 1.0 um is 3.8, 2.9 and 4.8 fF. The
# pull-up's gate adds to the kick through its overlap with the wordline:
# on the extracted array a write peaked at 76 mV at tt, 62 mV at tt_lowc,
# 89 mV at ss with high capacitance and 57 mV at ff, where 1.75 x 1.0 um
# gave 99 mV at ss.
KICK_CAP = (1.5, 1.0)


def row_devices(row):
    """Return the transistors of one row as Fets, with their nets filled in."""
    pa, pb = f"PA{row % 4}", f"PB{row // 4}"
    selb, sel, pub, kn, wl = f"selb{row}", f"sel{row}", f"pub{row}", f"kn{row}", f"WL{row}"
    n, p = (LOGIC_W, NFET_L), (LOGIC_W, PFET_L)
    return [
        # select: NAND of the two predecoded lines, one of which carries WLEN
        Fet(f"SN1_{row}", "nfet", selb, pa, f"sm{row}", *n),
        Fet(f"SN2_{row}", "nfet", f"sm{row}", pb, "VSS", *n),
        Fet(f"SP1_{row}", "pfet", selb, pa, "VDD", *p),
        Fet(f"SP2_{row}", "pfet", selb, pb, "VDD", *p),
        Fet(f"IN_{row}", "nfet", sel, selb, "VSS", *n),
        Fet(f"IP_{row}", "pfet", sel, selb, "VDD", *p),

        # Pull-up gate: low while the row is selected and no kick is on. It
        # goes high on kickb, before the kick node rises, and low again only
        # on kickdd, after the kick node has fallen, so that the wordline
        # never dips below VDD when the kick ends.
        Fet(f"UN1_{row}", "nfet", pub, sel, f"um{row}", *n),
        Fet(f"UN2_{row}", "nfet", f"um{row}", "kickb", f"un{row}", *n),
        Fet(f"UN3_{row}", "nfet", f"un{row}", "kickdd", "VSS", *n),
        Fet(f"UP1_{row}", "pfet", pub, sel, "VDD", *p),
        Fet(f"UP2_{row}", "pfet", pub, "kickb", "VDD", *p),
        Fet(f"UP3_{row}", "pfet", pub, "kickdd", "VDD", *p),

        # kick node: high only on the selected row during a kick, pulled up through two pfets of two fingers
        Fet(f"KN1_{row}", "nfet", kn, selb, "VSS", *n),
        Fet(f"KN2_{row}", "nfet", kn, "kickdb", "VSS", *n),
        *fingers(f"KP1_{row}_", "pfet", f"km{row}", "kickdb", "VDD", (2 * LOGIC_W, PFET_L)),
        *fingers(f"KP2_{row}_", "pfet", kn, selb, f"km{row}", (2 * LOGIC_W, PFET_L)),

        # wordline driver
        *fingers(f"PU_{row}_", "pfet", wl, pub, "VDD", PULL_UP),
        *fingers(f"PD_{row}_", "nfet", wl, selb, "VSS", PULL_DOWN),
    ]


def inverter(name, out, into, fingers_wide=1):
    return [*fingers(f"{name}N", "nfet", out, into, "VSS", (fingers_wide * LOGIC_W, NFET_L)),
            *fingers(f"{name}P", "pfet", out, into, "VDD", (fingers_wide * LOGIC_W, PFET_L))]


def nand(name, out, inputs):
    """Series nfets from the output down to VSS in input order, parallel pfets."""
    n, p = (LOGIC_W, NFET_L), (LOGIC_W, PFET_L)
    chain = [out] + [f"{name.lower()}m{index}" for index in range(len(inputs) - 1)] + ["VSS"]
    devices = [Fet(f"{name}N{index}", "nfet", chain[index], net, chain[index + 1], *n)
               for index, net in enumerate(inputs)]
    devices += [Fet(f"{name}P{index}", "pfet", out, net, "VDD", *p) for index, net in enumerate(inputs)]
    return devices


def gate_load(name, net, pairs):
    """Return pairs of an nfet and a pfet whose gates alone hang on net."""
    devices = []
    for index in range(pairs):
        devices.append(Fet(f"{name}N{index}", "nfet", "VSS", net, "VSS", LOGIC_W, NFET_L))
        devices.append(Fet(f"{name}P{index}", "pfet", "VDD", net, "VDD", LOGIC_W, PFET_L))
    return devices


def foot_devices():
    """Return the shared transistors: address inverters, predecoders, kick buffers and the replica driver."""
    devices = []
    for bit in range(4):
        devices += inverter(f"AI{bit}", f"ab{bit}", f"A{bit}")

    def line(bit, value):
        return f"A{bit}" if value else f"ab{bit}"

    # predecoder of A1 A0, gated by WLEN, and of A3 A2
    for code in range(4):
        devices += nand(f"PAG{code}", f"pan{code}", ["WLEN", line(1, code & 2), line(0, code & 1)])
        devices += inverter(f"PAI{code}", f"PA{code}", f"pan{code}")
        devices += nand(f"PBG{code}", f"pbn{code}", [line(3, code & 2), line(2, code & 1)])
        devices += inverter(f"PBI{code}", f"PB{code}", f"pbn{code}")

    # Kick buffers: the pull-ups turn off two inverter delays before the
    # kick nodes rise, and back on two after they fall. kickb, kickdb and
    # kickdd each drive 32 gates, so their inverters are four fingers wide;
    # with one finger the kick node took 106 ns at ss to reach 90 %.
    devices += inverter("KI1", "kickb", "KICK", fingers_wide=4)
    devices += inverter("KI2", "kickd", "kickb")
    devices += inverter("KI3", "kickdb", "kickd", fingers_wide=4)
    devices += inverter("KI4", "kickde", "kickdb")
    devices += inverter("KI5", "kickdd", "kickde", fingers_wide=4)

    # The replica wordline's driver is a row's path with its other inputs at
    # VDD. Gates that only load a node give its predecoded line the four rows'
    # NAND inputs and its select the kick NOR's two inputs, so that the path
    # is as slow as a row's up to the pull-up.
    devices += nand("RPG", "rpan", ["RWLEN", "VDD", "VDD"])
    devices += inverter("RPI", "rpa", "rpan")
    devices += gate_load("RLA", "rpa", 3)
    devices += nand("RSG", "rselb", ["rpa", "VDD"])
    devices += inverter("RSI", "rsel", "rselb")
    devices += gate_load("RLS", "rselb", 1)
    devices += nand("RUG", "rpub", ["rsel", "VDD", "VDD"])
    devices += fingers("RPU", "pfet", "RWL", "rpub", "VDD", REPLICA_PULL_UP)
    devices += fingers("RPD", "nfet", "RWL", "rselb", "VSS", PULL_DOWN)
    devices += [Fet(f"RLW{index}", "nfet", "VSS", "RWL", "VSS", LOGIC_W, NFET_L) for index in range(REPLICA_LOAD)]
    return devices


@dataclass(frozen=True)
class Cap:
    name: str
    top: str
    bottom: str
    width: float
    length: float


def caps():
    return [Cap(f"CK_{row}", f"WL{row}", f"kn{row}", *KICK_CAP) for row in range(ROWS)]


def devices():
    found = foot_devices()
    for row in range(ROWS):
        found += row_devices(row)
    return found


def ports():
    return [f"WL{row}" for row in range(ROWS)] + ["RWL", *INPUTS, "VDD", "VSS"]


def cap_lines(cap, x, y):
    """Return the lines of one MIM capacitor of the kit and its labels."""
    lines = [f"N {x} {y - 30} {x} {y - 50} {{lab={cap.top}}}", f"N {x} {y + 30} {x} {y + 50} {{lab={cap.bottom}}}",
             f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=X{cap.name}",
             f"W={cap.width:g}", f"L={cap.length:g}", "MF=1", "model=cap_mim_m3_1", "spiceprefix=X", "}"]
    return lines, [((x, y - 50), cap.top, True), ((x, y + 50), cap.bottom, True)]


def schematic():
    """Return the xschem schematic of row_io: one kit device an instance."""
    lines = list(xschematic.HEADER)
    labels = []
    for index, fet in enumerate(foot_devices()):
        drawn, found = xschematic.device(fet.kind, f"M{fet.name}", 160 * (index % 30), 600 * (index // 30),
                                         fet.nets(0), fet.width, fet.length)
        lines += drawn
        labels += found
    first = 600 * (len(foot_devices()) // 30 + 1)
    for row in range(ROWS):
        y = first + 400 * row
        devices = row_devices(row)
        for index, fet in enumerate(devices):
            drawn, found = xschematic.device(fet.kind, f"M{fet.name}", 160 * index, y, fet.nets(0), fet.width,
                                             fet.length)
            lines += drawn
            labels += found
        drawn, found = cap_lines(caps()[row], 160 * (len(devices) + 1), y)
        lines += drawn
        labels += found
    lines += xschematic.label_lines(labels)
    lines += xschematic.iopin_lines(ports(), -800, -200)
    lines.append(f"T {{{NAME}: predecoders, {ROWS} wordline drivers with kick capacitors and the replica "
                 f"wordline driver}} -800 -300 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{{GENERATED}}} -800 -250 0 0 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def files():
    pins = xschematic.symbol_pins(*halves(ports()))
    return {f"{NAME}.sch": schematic(), f"{NAME}.sym": xschematic.symbol(pins, GENERATED)}
