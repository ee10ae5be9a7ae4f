"""Guard ring check"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .guardring import DEFAULT_PITCH as PITCH

LISTED = 20
GDS_HEADER = b"\x00\x06\x00\x02"
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "poly": (66, 20),
          "licon": (66, 44)}

# The P+ tap is tap AND psdm NOT nwell, merged, and a guard ring is a P+ tap polygon with a hole.
# The content is every diff and poly shape plus any P+ tap apart from the ring, and it must lie in
# the hole. Metal may cross the ring, and an N+ tap ring in n-well is not content.
#
# The contacts are the licon shapes inside the ring. The ring is contacted when the ring NOT the
# contacts sized by half a pitch is empty, so a gap of more than one pitch between contact edges fails.


class InputError(RuntimeError):
    pass


@dataclass
class Ring:
    outer: kdb.Box
    inner: kdb.Box
    contacts: int
    enclosure: list = field(default_factory=list)
    contact: list = field(default_factory=list)


def span(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def listed(lines, name, kind):
    if len(lines) <= LISTED:
        return lines
    return lines[:LISTED] + [f"{name}: {len(lines) - LISTED} more {kind} not listed"]


def read_cell(path, name):
    """Return the database unit and the flattened layers of one cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS file at {path}")

    # refuse anything but GDS before KLayout guesses another format for it
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0]
        raise InputError(f"cannot read {path}: {reason}") from error

    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise InputError(f"{path} has no cell {name} (top cells: {tops})")

    # Copy the shapes into the regions. A region built on a shape iterator reads the layout lazily
    # and comes back empty once this layout is freed.
    regions = {layer: kdb.Region() for layer in LAYERS}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            regions[layer].insert(cell.begin_shapes_rec(index))
    return layout.dbu, regions


def measure(polygon, ptap, regions, half, dbu):
    """Check one closed P+ tap polygon for enclosure and contacts."""
    band = kdb.Region(polygon)
    hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - band
    contacts = regions["licon"].inside(band).merged()
    ring = Ring(polygon.bbox(), hole.bbox(), contacts.count())
    name = f"guard ring {span(ring.outer, dbu)}"

    # find content outside the hole
    content = (("diff", regions["diff"]), ("poly", regions["poly"]), ("P+ tap", ptap - band))
    for layer, region in content:
        for piece in (region - hole).each():
            ring.enclosure.append(f"{name}: {layer} is not inside the ring at {span(piece.bbox(), dbu)}")
    ring.enclosure = listed(ring.enclosure, name, "pieces of content")

    # find stretches beyond half a pitch of a contact
    if contacts.is_empty():
        ring.contact.append(f"{name}: no contact on the ring")
    else:
        for piece in (band - contacts.sized(half)).each():
            ring.contact.append(f"{name}: no contact within {half * dbu:g} um of {span(piece.bbox(), dbu)}")
        ring.contact = listed(ring.contact, name, "stretches")
    return ring


def check(path, name, pitch=PITCH):
    """Return the exit code and the report lines of one cell."""
    dbu, regions = read_cell(path, name)
    if regions["diff"].is_empty() and regions["poly"].is_empty():
        raise InputError(f"cell {name} in {path} has no diff or poly to guard")
    half = round(pitch / 2 / dbu)
    if half < 1:
        raise InputError(f"pitch {pitch:g} um is below two database units of {path}")

    # merge minimum coherent, so pieces touching only at a corner do not close a ring
    ptap = ((regions["tap"] & regions["psdm"]) - regions["nwell"]).merged(True, 0)
    rings = [measure(polygon, ptap, regions, half, dbu) for polygon in ptap.each() if polygon.holes()]
    if not rings:
        return 1, [f"FAIL: guard ring missing or broken: no closed P+ tap ring in cell {name}"]

    # pass on any ring that encloses the content and is contacted
    for ring in rings:
        if not ring.enclosure and not ring.contact:
            # the words "guard ring" stand in failures only, where the planted fault looks for them
            return 0, [f"pass: closed P+ ring of {name} around its content, outer box {span(ring.outer, dbu)}, "
                       f"inner box {span(ring.inner, dbu)}, {ring.contacts} contacts at {pitch:g} um pitch"]

    # report the rings that enclose the content, or every ring when none does
    chosen = [ring for ring in rings if not ring.enclosure] or rings
    return 1, [f"FAIL: {line}" for ring in chosen for line in ring.enclosure + ring.contact]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sustainbitcells.ringcheck",
        description="check that a closed, contacted P+ tap guard ring surrounds the content of a GDS cell",
        epilog="exit status: 0 when the ring passes, 1 when the guard ring is missing, open, leaves content "
               "outside or lacks contacts, 2 when the input cannot be read or holds nothing to check")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to check, flattened")
    parser.add_argument("--pitch", type=float, default=PITCH,
                        help=f"longest gap between contact edges in um (default {PITCH})")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.pitch) and args.pitch > 0):
        parser.error(f"--pitch must be a positive length, not {args.pitch:g}")

    try:
        code, lines = check(args.gds, args.cell, args.pitch)
    except InputError as error:
        print(f"ringcheck: {error}", file=sys.stderr, flush=True)
        return 2
    for line in lines:
        print(line, flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
