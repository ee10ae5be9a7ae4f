"""Capacitance of a net in an extracted SPICE netlist"""

import re

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?f?$", re.IGNORECASE)


class NetcapError(ValueError):
    """A netlist or a net whose capacitance cannot be read."""


def value(text):
    """Return a SPICE number in SI units, such as 2.97e-15 or 2.97f."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetcapError(f"not a SPICE number: {text!r}")
    scale = SUFFIX[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def lines(text):
    """Return the netlist's lines with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetcapError("the netlist begins with a continuation line")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined



def subcircuits(text, error=NetcapError):
    """Return {name: (ports, element lines as words)} of every subcircuit, names and ports in lower case.

    A bench passes its own error class, so that a netlist it cannot read
    fails with its own kind of error.
    """
    found = {}
    current = None
    for line in lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise error(f"subcircuit {current} has no .ends")
            if len(words) < 2:
                raise error(f"a .subckt line without a name: {line!r}")
            current = words[1].lower()
            if current in found:
                raise error(f"two subcircuits named {words[1]}")
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword.startswith(".ends"):
            if current is None:
                raise error(".ends outside a subcircuit")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    if current is not None:
        raise error(f"subcircuit {current} has no .ends")
    return found

def capacitors(text):
    """Return [(name, node, node, farads)] of every capacitor of a netlist."""
    found = []
    for line in lines(text):
        if not line[0] in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetcapError(f"capacitor line without two nodes and a value: {line!r}")
        farads = value(fields[3])
        if farads < 0:
            raise NetcapError(f"negative capacitance in {line!r}")
        found.append((fields[0], fields[1], fields[2], farads))
    if not found:
        raise NetcapError("the netlist holds no capacitor")
    return found


def net_capacitance(text, net):
    """Return the capacitance in F of every capacitor between a net and any other node.

    Coupling capacitors count in full, as if every other node held still.
    A capacitor with both ends on the net carries no charge and counts
    nothing. Nets are compared without case, as SPICE does.
    """
    target = net.lower()
    total, touched = 0.0, False
    for _, first, second, farads in capacitors(text):
        ends = (first.lower() == target, second.lower() == target)
        if all(ends):
            continue
        if any(ends):
            total += farads
            touched = True
    if not touched:
        raise NetcapError(f"no capacitor touches the net {net}")
    return total
