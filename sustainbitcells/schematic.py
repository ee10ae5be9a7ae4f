"""Bitcell schematics and netlists"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import pair, sizing
from .build import BITCELLS, BLOCKS, PERIPHERY, STRAPS, arrays, column_pair
from .periphery import column, row

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
TEMPLATE = XSCHEM / "bitcell_6t.sch"
STRAP_TEMPLATE = XSCHEM / "tapstrap.sch"
DEVICE_SIZES = {"PD": ("w_pd", "l_pd"), "PU": ("w_pu", "l_pu"), "PG": ("w_pg", "l_pg")}
DEVICE = re.compile(r"\{name=(P[DUG])[12]\n(.*?)\}", re.S)
GENERATED = "Written by sustainbitcells/schematic.py from bitcell_6t.sch and sizing/sizing.toml; do not edit."


class SchematicError(RuntimeError):
    pass


def variant(template: str, name: str, sizes: sizing.Sizes) -> str:
    """Return the template schematic with the sizes of one variant."""

    def resize(match):
        width_key, length_key = DEVICE_SIZES[match.group(1)]
        body = match.group(2)
        body = re.sub(r"^L=.*$", "L=" + sizing.size_text(getattr(sizes, length_key)), body, flags=re.M)
        body = re.sub(r"^W=.*$", "W=" + sizing.size_text(getattr(sizes, width_key)), body, flags=re.M)
        return "{name=" + match.group(0)[6:9] + "\n" + body + "}"

    text, count = DEVICE.subn(resize, template)
    if count != 6:
        raise SchematicError(f"template holds {count} of the six bitcell devices")
    heading = re.compile(r"^T \{6T bitcell\}.*$", re.M)
    if not heading.search(text):
        raise SchematicError("template lacks its title text")
    text = heading.sub(f"T {{{name}}} 60 -300 0 0 0.6 0.6 {{}}", text)
    note = re.compile(r"^T \{Template of .*?\} (.*)$", re.M | re.S)
    return note.sub(lambda m: f"T {{{GENERATED}}} {m.group(1)}", text)


def strap(template: str, name: str) -> str:
    """Return the strap schematic under another cell name."""
    title = "T {Well tap and strap cell}"
    if title not in template:
        raise SchematicError("strap template lacks its title text")
    note = GENERATED.replace("bitcell_6t.sch and sizing/sizing.toml", "tapstrap.sch")
    return template.replace(title, f"T {{Well tap and strap cell {name}}}") + f"T {{{note}}} 60 -140 0 0 0.3 0.3 {{}}\n"


def schematics(sizes=None):
    """Return {file name: text} of every generated schematic."""
    sizes = sizes or sizing.load()
    template = TEMPLATE.read_text()
    files = {f"{name}.sch": variant(template, name, sizes[name]) for name in BITCELLS}
    strap_template = STRAP_TEMPLATE.read_text()
    for name in STRAPS:
        if name != "tapstrap":
            files[f"{name}.sch"] = strap(strap_template, name)
    for item in arrays(sizes):
        files[f"{item.name}.sch"] = item.schematic()
    files.update(pair.files())
    files.update(column.files())
    files.update(column_pair(sizes).files())
    files.update(row.files())
    return files


def write_schematics(folder=XSCHEM):
    for file_name, text in schematics().items():
        (Path(folder) / file_name).write_text(text)


def netlist(cell: str, out_dir: Path, schematic_path=None):
    """Netlist one cell through xschem as a top-level subcircuit."""
    xschem = shutil.which("xschem")
    if not xschem:
        raise SchematicError("xschem is not on PATH")
    out_dir.mkdir(parents=True, exist_ok=True)
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM / "xschemrc"),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(out_dir.resolve()), "-N", target.name, str(schematic_path or XSCHEM / f"{cell}.sch")]
    run = subprocess.run(command, capture_output=True, text=True)
    log = out_dir / f"{cell}.xschem.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.exists():
        raise SchematicError(f"xschem failed on {cell}; see {log}")
    lines = target.read_text().splitlines()
    if not any(line.startswith(f".subckt {cell} ") for line in lines):
        raise SchematicError(f"{target}: no .subckt {cell}; see {log}")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the bitcell schematics and netlist every cell")
    parser.add_argument("--out", default="build/netlist", help="netlist folder")
    parser.add_argument("--check", action="store_true", help="fail if a committed schematic is stale")
    parser.add_argument("cells", nargs="*", help="cells to netlist (default: all)")
    args = parser.parse_args(argv)
    unknown = set(args.cells) - set(BITCELLS + STRAPS + BLOCKS + PERIPHERY)
    if unknown:
        parser.error(f"unknown cells: {', '.join(sorted(unknown))}")

    # compare or rewrite the generated schematics
    stale = [name for name, text in schematics().items()
             if not (XSCHEM / name).exists() or (XSCHEM / name).read_text() != text]
    if args.check:
        for name in stale:
            print(f"stale schematic: xschem/{name}", file=sys.stderr)
        return 1 if stale else 0
    write_schematics()

    # netlist the cells asked for
    for cell in args.cells or BITCELLS + STRAPS + BLOCKS + PERIPHERY:
        print(f"netlisting {cell}", flush=True)
        netlist(cell, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
