"""Bitcell netlist with split inverter inputs"""

import re

PORTS = ("BL", "BLB", "WL", "VDD", "VSS", "VPB", "VNB", "Q", "QB")
GATE_OF = {"Q": "GQ", "QB": "GQB"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*", re.IGNORECASE)


class SplitError(ValueError):
    pass


def logical_lines(text, error=SplitError):
    """Return a netlist's lines with each continuation line appended to the line above, comments kept."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise error("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split(text, cell):
    """Return a subcircuit CELL_split whose inverter gates sit on two new ports.

    The devices with their gate on Q get it on GQ, those with it on QB get it
    on GQB, and the new ports follow the cell's own. Device lines keep their
    order, so a sample's mismatch draw is the same as the cell's.
    """
    if not isinstance(text, str):
        raise SplitError(f"netlist must be text, not {type(text).__name__}")
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise SplitError(f"{len(starts)} subcircuits named {cell}, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise SplitError(f"subcircuit {cell} has no .ends")
    end = ends[0]

    # check the port order the bench relies on
    header = lines[start].split()
    ports = tuple(port.upper() for port in header[2:] if "=" not in port)
    if ports != PORTS:
        raise SplitError(f"{cell} ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    names = {token.upper() for line in lines[start + 1:end] for token in line.split()}
    clash = sorted(set(GATE_OF.values()) & names)
    if clash:
        raise SplitError(f"{cell} already holds a net named {', '.join(clash)}")

    # move the inverter gates
    body = []
    moved = {"Q": [], "QB": []}
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "xXmM" and any(MOS.fullmatch(field) for field in fields):
            if len(fields) < 6:
                raise SplitError(f"device line too short: {line}")
            gate = fields[2].upper()
            if gate in GATE_OF:
                model = next(field for field in fields if MOS.fullmatch(field)).lower()
                moved[gate].append(model[14])
                fields[2] = GATE_OF[gate]
                line = " ".join(fields)
        body.append(line)
    for node, kinds in moved.items():
        if sorted(kinds) != ["n", "p"]:
            raise SplitError(f"{cell}: devices with their gate on {node} are {kinds or 'none'}, "
                             f"expected one nfet and one pfet")

    name = f"{cell}_split"
    out = [f"* {cell} with its inverter inputs on GQ and GQB, written by sustainbitcells.splitcell",
           f".subckt {name} {' '.join(PORTS)} GQ GQB"]
    out += body
    out.append(f".ends {name}")
    return name, "\n".join(out) + "\n"
