"""Layout build of the library cells"""

import argparse
import sys
from pathlib import Path

from . import array, bitcell, magic, pair, sizing, tapstrap
from .periphery import column, row
from .periphery import slice as columnslice

BITCELLS = ("bitcell_minl", "bitcell", "bitcell_ratio")
STRAP_OF = {"tapstrap": "bitcell", "tapstrap_minl": "bitcell_minl", "tapstrap_ratio": "bitcell_ratio"}
STRAPS = tuple(STRAP_OF)
STRAP_FOR = {variant: strap for strap, variant in STRAP_OF.items()}
CUT_STRAP_OF = {"tapstrap_cut": "bitcell"}
TILES = {"tile_minl": "bitcell_minl", "tile_ratio": "bitcell_ratio"}
BLOCKS = ("dummy_row", "matched_pair", *TILES, "array_column", "array16x16")
PERIPHERY = (column.NAME, column.ColumnPair.name, row.NAME)


def dummy_row(sizes):
    """The block's dummy edge row: the load and replica columns and 16 columns of bitcell."""
    return array.Array("dummy_row", "bitcell", sizes["bitcell"], "tapstrap", 0, 16, replica=True,
                       loads=array.LOADS, dummies=(array.ABOVE,), ring=False)


def arrays(sizes):
    """Return the arrays of the library: the block's core, its bench column and the rival tiles."""
    found = [dummy_row(sizes)]
    for name, variant in TILES.items():
        found.append(array.Array(name, variant, sizes[variant], STRAP_FOR[variant], 3, 8, dummies=(), ring=False))
    found.append(array.Array("array_column", "bitcell", sizes["bitcell"], "tapstrap", 16, 1))
    found.append(array.Array("array16x16", "bitcell", sizes["bitcell"], "tapstrap", 16, 16, replica=True,
                             loads=array.LOADS, active=array.ACTIVE))
    return found


def column_pair(sizes):
    """The block's columns 6 to 9 around its middle strap, with their slices."""
    window = array.Array(f"{column.ColumnPair.name}_array", "bitcell", sizes["bitcell"], "tapstrap", 16,
                         column.ColumnPair.columns, first=column.ColumnPair.first)
    return column.ColumnPair(window)


def layouts(sizes):
    """Return the Layout of every library cell."""
    missing = [name for name in BITCELLS if name not in sizes]
    if missing:
        raise ValueError(f"sizing file lacks {', '.join(missing)}")
    cells = [bitcell.draw(name, sizes[name]) for name in BITCELLS]
    cells += [tapstrap.draw(name, sizes[STRAP_OF[name]]) for name in STRAPS]
    cells += [tapstrap.draw(name, sizes[CUT_STRAP_OF[name]], wordline=False) for name in CUT_STRAP_OF]

    # blocks last, since Magic reads their subcells from the same folder
    cells.append(pair.MatchedPair().draw())
    cells += [item.draw() for item in arrays(sizes)]
    slice_layout = columnslice.draw(columnslice.ColumnSlice(sizes["bitcell"]))
    strap_layout = columnslice.strap(slice_layout, tapstrap.width(), tapstrap.SUPPLY_OFFSET)
    window = column_pair(sizes)
    cells += [slice_layout, strap_layout, window.array.draw(), column.draw_pair(window, slice_layout, strap_layout)]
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
