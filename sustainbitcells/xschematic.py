"""xschem text of generated schematics"""

from . import sizing

HEADER = ("v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}")

# pin offsets of the kit's symbols from their origin, and the stub drawn out of each
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
MODELS = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}


def stub(terminal, offset):
    if terminal == "G":
        return (-20, 0)
    if terminal == "B":
        return (20, 0)
    return (0, -20 if offset[1] < 0 else 20)


def device(kind, name, x, y, nets, width, length):
    """Return the lines of one kit transistor with a wire stub on each pin, and its labels.

    nets maps D, G, S and B to net names; each label is (point, net, facing right).
    """
    model = MODELS[kind]
    lines, labels = [], []
    for terminal in "DGSB":
        offset = PINS[kind][terminal]
        start = (x + offset[0], y + offset[1])
        reach = stub(terminal, offset)
        end = (start[0] + reach[0], start[1] + reach[1])
        lines.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={nets[terminal]}}}")
        labels.append((end, nets[terminal], terminal != "G"))
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}")
    lines += [f"L={sizing.size_text(length)}", f"W={sizing.size_text(width)}", "nf=1", "mult=1",
              f"model={model}", "spiceprefix=X", "}"]
    return lines, labels


def label_lines(labels):
    """Return the lab_pin instances of every label, numbered in order."""
    return [f"C {{devices/lab_pin.sym}} {point[0]} {point[1]} 0 {1 if right else 0} {{name=l{number} lab={net}}}"
            for number, (point, net, right) in enumerate(labels, start=1)]


def iopin_lines(ports, x, y):
    return [f"C {{devices/iopin.sym}} {x} {y + 20 * number} 0 1 {{name=p{number} lab={port}}}"
            for number, port in enumerate(ports, start=1)]


def subcircuit(symbol, name, x, y, pins, nets):
    """Return the lines of a subcircuit symbol with a label on each pin; pins maps a pin to its offset."""
    lines = [f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}"]
    labels = [((x + dx, y + dy), nets[pin], dx > 0) for pin, (dx, dy) in pins.items()]
    return lines, labels


def symbol_pins(left, right, pitch=20):
    """Return {pin: offset} of a box symbol with its pins down both sides."""
    pins = {pin: (-100, -10 * (len(left) - 1) + pitch * index) for index, pin in enumerate(left)}
    pins.update({pin: (100, -10 * (len(right) - 1) + pitch * index) for index, pin in enumerate(right)})
    return pins


def symbol(pins, note):
    """Return the xschem symbol of a subcircuit whose pins lie as symbol_pins placed them."""
    reach = max(abs(dy) for _, dy in pins.values()) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -80 {-reach} 80 {-reach} {{}}", f"L 4 80 {-reach} 80 {reach} {{}}",
             f"L 4 80 {reach} -80 {reach} {{}}", f"L 4 -80 {reach} -80 {-reach} {{}}"]
    for x, y in pins.values():
        inner = x - 20 if x > 0 else x + 20
        lines.append(f"L 7 {min(x, inner)} {y} {max(x, inner)} {y} {{}}")
    for pin, (x, y) in pins.items():
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
    for pin, (x, y) in pins.items():
        lines.append(f"T {{{pin}}} {x - 25 if x > 0 else x + 25} {y - 6} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} -80 {-reach - 26} 0 0 0.3 0.3 {{}}", f"T {{@name}} 80 {-reach - 18} 0 1 0.2 0.2 {{}}",
              f"T {{{note}}} -80 {reach + 10} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"
