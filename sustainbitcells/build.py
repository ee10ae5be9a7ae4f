"""Layout build of the library cells"""

import argparse
import sys
from pathlib import Path

from . import bitcell, dummyrow, magic, pair, sizing, tapstrap

BITCELLS = ("bitcell_minl", "bitcell", "bitcell_ratio")
STRAP_OF = {"tapstrap": "bitcell", "tapstrap_minl": "bitcell_minl", "tapstrap_ratio": "bitcell_ratio"}
STRAPS = tuple(STRAP_OF)
CUT_STRAP_OF = {"tapstrap_cut": "bitcell"}
BLOCKS = ("dummy_row", "matched_pair")


def dummy_row(sizes):
    """The block's dummy edge row: the replica column and 16 columns of bitcell."""
    return dummyrow.DummyRow("dummy_row", "bitcell", sizes["bitcell"], "tapstrap")


def layouts(sizes):
    """Return the Layout of every library cell."""
    missing = [name for name in BITCELLS if name not in sizes]
    if missing:
        raise ValueError(f"sizing file lacks {', '.join(missing)}")
    cells = [bitcell.draw(name, sizes[name]) for name in BITCELLS]
    cells += [tapstrap.draw(name, sizes[STRAP_OF[name]]) for name in STRAPS]
    cells += [tapstrap.draw(name, sizes[CUT_STRAP_OF[name]], wordline=False) for name in CUT_STRAP_OF]

    # blocks last, since Magic reads their subcells from the same folder
    cells.append(dummy_row(sizes).draw())
    cells.append(pair.MatchedPair().draw())
    return cells


def site_lef(cells):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for cell in cells:
        if not cell.site:
            continue
        lines += [f"SITE {cell.site}", "  CLASS CORE ;", f"  SYMMETRY {cell.symmetry} ;",
                  f"  SIZE {cell.width:.3f} BY {cell.height:.3f} ;", f"END {cell.site}", ""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the library cells through Magic")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    args = parser.parse_args(argv)
    build_dir = Path(args.build)

    # draw every cell and keep the site file whole
    cells = layouts(sizing.load())
    unknown = set(args.cells) - {cell.name for cell in cells}
    if unknown:
        parser.error(f"unknown cells: {', '.join(sorted(unknown))}")
    for cell in cells:
        if args.cells and cell.name not in args.cells:
            continue
        print(f"drawing {cell.name}: {cell.width:.3f} x {cell.height:.3f} um", flush=True)
        magic.build(cell, build_dir)
    (build_dir / "lef").mkdir(parents=True, exist_ok=True)
    (build_dir / "lef" / "sites.lef").write_text(site_lef(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
