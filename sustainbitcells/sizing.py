"""Bitcell sizes"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZING_FILE = ROOT / "sizing" / "sizing.toml"
GRID = 0.005
KEYS = ("w_pd", "w_pu", "w_pg", "l_pd", "l_pu", "l_pg")


@dataclass(frozen=True)
class Sizes:
    w_pd: float
    w_pu: float
    w_pg: float
    l_pd: float
    l_pu: float
    l_pg: float


def size_text(value):
    """Write a size in um as the schematics carry it, without trailing zeros."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def load(path=SIZING_FILE):
    """Return {cell: Sizes} for every variant listed in the sizing file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: cannot read sizing file: {error}") from error
    variants = {}
    for cell, entry in table.items():
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise ValueError(f"{path}: [{cell}] lacks {', '.join(missing)}")
        values = {key: float(entry[key]) for key in KEYS}
        off_grid = [key for key, value in values.items() if not on_grid(value)]
        if off_grid:
            raise ValueError(f"{path}: [{cell}] {', '.join(off_grid)} off the 5 nm grid")
        variants[cell] = Sizes(**values)
    return variants
