"""Strap cell extraction check"""

import argparse
import re
import shlex
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .build import STRAPS
from . import magic

PORTS = ("VDD", "VSS", "WL")
TIMEOUT = 600
MARK = "strap:"
EXT_IGNORED = {"timestamp", "version", "tech", "scale", "parameters", "cap", "subcap", "attr",
               "resist", "distance", "merge", "killnode"}


class StrapError(RuntimeError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


@dataclass
class Extraction:
    style: str = ""
    classes: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    substrate: tuple = ("", [])
    equivalent: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    uses: list = field(default_factory=list)


@dataclass
class StrapResult:
    cell: str
    confirmed: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def passed(self):
        return not self.problems


def read_netlist(path, cell):
    """Return the ports and device lines of one subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"no netlist at {path}")

    # join continuation lines
    cards = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise StrapError(f"{path}:{number}: continuation without a card")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:].strip())
        else:
            cards.append((number, text))

    # collect the subcircuits and refuse anything outside them
    found, current = {}, None
    for number, text in cards:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise StrapError(f"{path}:{number}: unparsed .subckt card")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
            if current.name in found:
                raise StrapError(f"{path}:{number}: second .subckt {current.name}")
            found[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise StrapError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is not None and text[0].isalpha():
            current.devices.append(text)
        else:
            raise StrapError(f"{path}:{number}: unparsed card '{text}'")
    if current is not None:
        raise StrapError(f"{path}: .subckt {current.name} has no .ends")
    if cell not in found:
        raise StrapError(f"{path} holds no .subckt {cell}")
    return found[cell]


def read_ext(path):
    """Return the ports, nodes, shorts and devices of a Magic .ext file."""
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"no extraction at {path}")
    ext = Extraction()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            words = shlex.split(line)
            keyword = words[0]
            if keyword == "style":
                ext.style = words[1]
            elif keyword == "resistclasses":
                ext.classes = [int(word) for word in words[1:]]
            elif keyword == "port":
                ext.ports[words[1]] = int(words[2])
            elif keyword in ("node", "substrate"):
                areas = [int(float(word)) for word in words[7:]]
                if len(areas) != 2 * len(ext.classes):
                    raise ValueError("area count does not match the resist classes")
                if keyword == "node":
                    ext.nodes[words[1]] = areas
                else:
                    ext.substrate = (words[1], areas)
            elif keyword == "equiv":
                ext.equivalent.append((words[1], words[2]))
            elif keyword in ("device", "fet"):
                ext.devices.append(line.strip())
            elif keyword == "use":
                ext.uses.append(line.strip())
            elif keyword not in EXT_IGNORED:
                raise ValueError(f"unknown keyword {keyword}")
        except (ValueError, IndexError) as error:
            raise StrapError(f"{path}:{number}: unparsed line '{line.strip()}': {error}") from error
    if not ext.style or not ext.classes:
        raise StrapError(f"{path} lacks its style or resist classes")
    return ext


def technology():
    try:
        return magic.kit_file("Magic technology file", "magic", "sky130A.tech")
    except magic.MagicError as error:
        raise StrapError(str(error)) from error


def resist_classes(tech_path, style):
    """Return [(layer names, sheet value)] of an extract style such as ngspice()."""
    match = re.fullmatch(r"([\w-]+)\((.*)\)", style) or re.fullmatch(r"([\w-]+)()", style)
    if not match:
        raise StrapError(f"unparsed extract style {style}")
    name, variant = match.groups()
    classes, section, inside, active = [], False, False, True
    for line in Path(tech_path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not section:
            section = line.strip() == "extract"
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            if inside:
                break
            inside, active = words[1] == name, True
        elif inside and words[0] == "variants":
            names = re.findall(r"\(([^)]*)\)", line)
            active = "*" in words[1:] or variant in names
        elif inside and active and words[0] == "resist":
            # skip types that a value of None marks as no electrical node
            if words[2] == "None":
                continue
            layers, _, _ = words[1].partition("/")
            kinds = {kind.lstrip("*") for kind in layers.strip("()").split(",")}
            classes.append((kinds, int(words[2])))
    if not classes:
        raise StrapError(f"{tech_path} has no resist classes for style {style}")
    return classes


def class_index(classes, layer):
    matches = [index for index, (kinds, _) in enumerate(classes) if layer in kinds]
    if len(matches) != 1:
        raise StrapError(f"{len(matches)} resist classes hold {layer}")
    return matches[0]


def extract(cell, mag_dirs, run_dir):
    """Extract one cell through Magic and return its .ext and SPICE paths."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not any((Path(folder) / f"{cell}.mag").is_file() for folder in mag_dirs):
        raise StrapError(f"no {cell}.mag in {', '.join(str(folder) for folder in mag_dirs)}")
    ext, spice = run_dir / f"{cell}.ext", run_dir / f"{cell}.spice"
    for path in (ext, spice):
        path.unlink(missing_ok=True)

    # write the .ext and netlist into the run folder, never beside the .mag
    folders = " ".join("{" + str(Path(folder).resolve()) + "}" for folder in mag_dirs)
    script = run_dir / f"{cell}.extract.tcl"
    script.write_text("\n".join([
        "drc off",
        f"path search [list {folders}]",
        f"cd {{{run_dir}}}",
        f"load {cell} -silent",
        f"puts \"{MARK} source [cellname list filepath {cell}]\"",
        f"extract path {{{run_dir}}}",
        "extract all",
        "ext2spice lvs",
        f"ext2spice -p {{{run_dir}}} -o {{{spice}}} {cell}",
        f"puts \"{MARK} done\"",
        "quit -noprompt",
    ]) + "\n")
    log = run_dir / f"{cell}.extract.log"
    try:
        run = magic.run(script, run_dir, log, f"extracting {cell}", TIMEOUT)
    except magic.MagicError as error:
        raise StrapError(str(error)) from error

    # refuse a failed run, a cell read from elsewhere or a missing output
    marked = [line[len(MARK):].split() for line in run.stdout.splitlines() if line.startswith(MARK)]
    if run.returncode != 0 or ["done"] not in marked:
        raise StrapError(f"Magic did not finish extracting {cell}, see {log}")
    sources = [Path(words[1]).parent.resolve() for words in marked if len(words) == 2 and words[0] == "source"]
    if not sources or sources[0] not in {Path(folder).resolve() for folder in mag_dirs}:
        raise StrapError(f"Magic did not read {cell} from the search folders, see {log}")
    for path in (ext, spice):
        if not path.is_file():
            raise StrapError(f"Magic wrote no {path.name}, see {log}")
    return ext, spice


def port_problems(source, subcircuit):
    problems = []
    if sorted(subcircuit.ports) != sorted(PORTS):
        problems.append(f"{source} ports are {' '.join(subcircuit.ports) or 'none'}, not {' '.join(PORTS)}")
    for line in subcircuit.devices:
        problems.append(f"{source} holds a device: {line}")
    return problems


def nets(ext):
    """Map every port to the name of its net, following equiv lines."""
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for first, second in ext.equivalent:
        parent[find(second)] = find(first)
    return {port: find(port) for port in ext.ports}


def ext_problems(ext, classes, confirmed):
    problems = []
    if sorted(ext.ports) != sorted(PORTS):
        problems.append(f"extracted ports are {' '.join(sorted(ext.ports)) or 'none'}, not {' '.join(PORTS)}")

    # require three distinct port nets
    port_nets = nets(ext)
    for index, first in enumerate(PORTS):
        for second in PORTS[index + 1:]:
            if first in port_nets and port_nets.get(second) == port_nets[first]:
                problems.append(f"{first} is shorted to {second} in the extraction")
    for line in ext.devices:
        problems.append(f"extraction holds a device: {line}")
    for line in ext.uses:
        problems.append(f"extraction holds a subcell: {line}")

    # require every node on a port
    substrate, substrate_areas = ext.substrate
    port_names = set(port_nets.values())
    for name in ext.nodes:
        if name not in port_names:
            problems.append(f"node {name} is on no port")

    # find the N+ tap and n-well on VDD, the P+ tap and substrate on VSS
    if len(classes) != len(ext.classes) or [value for _, value in classes] != ext.classes:
        raise StrapError("the extraction's resist classes do not match the technology file")
    nwell, ntap, ptap = (class_index(classes, layer) for layer in ("nwell", "nsd", "psd"))
    vdd = ext.nodes.get(port_nets.get("VDD", "VDD"), [])
    if vdd and vdd[2 * nwell] > 0 and vdd[2 * ntap] > 0:
        confirmed.append(f"the VDD node holds the n-well and N+ tap areas ({vdd[2 * nwell]} and {vdd[2 * ntap]} "
                         "in .ext units)")
    else:
        problems.append("the VDD node does not hold both the n-well and the N+ tap")
    for name, areas in ext.nodes.items():
        if name != port_nets.get("VDD") and areas[2 * nwell] > 0:
            problems.append(f"node {name} holds n-well apart from VDD")
    if substrate == port_nets.get("VSS") and substrate_areas[2 * ptap] > 0:
        confirmed.append(f"the substrate node is VSS and holds the P+ tap area ({substrate_areas[2 * ptap]} "
                         "in .ext units)")
    else:
        problems.append(f"the substrate node is {substrate or 'missing'}, not VSS with the P+ tap on it")
    return problems


def layout_problems(cell, mag_dirs, run_dir, confirmed):
    """Extract a cell and return what keeps it from being a strap."""
    ext_path, spice_path = extract(cell, mag_dirs, run_dir)
    problems = port_problems("extracted netlist", read_netlist(spice_path, cell))
    ext = read_ext(ext_path)
    return problems + ext_problems(ext, resist_classes(technology(), ext.style), confirmed)


def check(cell, mag_dirs, netlist_path, run_dir):
    """Extract a strap cell and compare it with its schematic netlist."""
    start = time.monotonic()
    result = StrapResult(cell)
    result.problems += port_problems("schematic", read_netlist(netlist_path, cell))
    result.problems += layout_problems(cell, mag_dirs, run_dir, result.confirmed)
    if not result.problems:
        result.confirmed.insert(0, f"no device, ports {' '.join(PORTS)} on three nets in both netlists")
    result.seconds = time.monotonic() - start
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract the strap cells and compare them with their schematics")
    parser.add_argument("--build", default="build", help="build folder holding mag/ and netlist/")
    parser.add_argument("cells", nargs="*", help="strap cells (default: all)")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.cells) - set(STRAPS))
    if unknown:
        parser.error(f"unknown strap cells: {', '.join(unknown)}")
    build_dir = Path(args.build)

    # check every strap, keeping on after a failure
    failed = []
    for cell in args.cells or STRAPS:
        print(f"{cell}:", flush=True)
        try:
            result = check(cell, [build_dir / "mag"], build_dir / "netlist" / f"{cell}.spice",
                           build_dir / "strapcheck")
        except StrapError as error:
            print(f"  FAIL: {error}", flush=True)
            failed.append(cell)
            continue
        for line in result.confirmed:
            print(f"  {line}")
        for line in result.problems:
            print(f"  problem: {line}")
        print(f"  {'pass' if result.passed else 'FAIL'} in {result.seconds:.1f} s", flush=True)
        if not result.passed:
            failed.append(cell)
    print(f"{len(failed)} of {len(args.cells or STRAPS)} strap cells failed"
          + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
