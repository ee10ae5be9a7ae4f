"""Column positions of an array row"""

from dataclasses import dataclass

from .tech import snap

STRAP = "strap"
CUT = "cut"
CELL = "cell"
REPLICA = "R"
LOAD = "L"


@dataclass(frozen=True)
class Slot:
    kind: str
    column: str
    x: float
    width: float
    flip_x: bool = False


def column_names(columns, replica=True, loads=0, first=0):
    """Return the names of a row's bitcell columns, left to right.

    The load columns (L0, L1, ...) carry the replica bitline's load and
    stand left of the replica column R, which stands left of column 0. A
    window of the block's columns starts at column first.
    """
    if first < 0:
        raise ValueError("the first column cannot be negative")
    if (replica or loads) and first:
        raise ValueError("the replica column stands beside column 0, so a window with it starts there")
    if loads and not replica:
        raise ValueError("load columns belong to a replica column")
    if loads < 0:
        raise ValueError("the count of load columns cannot be negative")
    names = [f"{LOAD}{index}" for index in range(loads)] + ([REPLICA] if replica else [])
    return names + [str(first + index) for index in range(columns)]


def block_straps(columns=16, every=8, replica=True, loads=0, first=0):
    """Return {cell index: strap kind} of the block's strap columns.

    A strap stands at both sides and before every column whose number is a
    multiple of `every`, so a window of columns from first keeps the block's
    strap positions. With a replica
    column, the straps on both sides of it are cut (the left one only where
    load columns stand there), so that no array wordline reaches a replica
    cell and no replica wordline reaches a load cell.
    """
    if columns < 1 or every < 1:
        raise ValueError("a row needs at least one column and a strap interval of at least one")
    names = column_names(columns, replica, loads, first)
    start = names.index(str(first))
    straps = {0: STRAP, len(names): STRAP}
    if replica:
        straps[start] = CUT
    if loads:
        straps[loads] = CUT
    for index in range(1, columns):
        if (first + index) % every == 0:
            straps[start + index] = STRAP
    return dict(sorted(straps.items()))


def plan(cell_width, strap_width, names, straps):
    """Return the Slots of one row, left to right.

    `names` names every bitcell column and `straps` maps a cell index to the
    strap kind standing just left of it (the row's length for the right end).
    Bitcells alternate in X within each run between straps, starting
    unflipped, so that the cells of a run share their supply contacts.
    """
    count = len(names)
    if count < 1:
        raise ValueError("a row needs at least one bitcell")
    if len(set(names)) != count:
        raise ValueError("column names repeat")
    unknown = {kind for kind in straps.values()} - {STRAP, CUT}
    if unknown:
        raise ValueError(f"unknown strap kinds: {', '.join(sorted(unknown))}")
    outside = [index for index in straps if not 0 <= index <= count]
    if outside:
        raise ValueError(f"strap positions {outside} lie outside a row of {count} cells")
    if straps.get(0) != STRAP or straps.get(count) != STRAP:
        raise ValueError("a row needs a strap with its wordline feedthrough at both ends")
    if REPLICA in names:
        replica = names.index(REPLICA)
        if straps.get(replica + 1) != CUT:
            raise ValueError("the strap between the replica column and column 0 must be cut")
        if replica > 0 and straps.get(replica) != CUT:
            raise ValueError("the strap between the load columns and the replica column must be cut")

    slots, x, run = [], 0.0, 0
    for index in range(count + 1):
        if index in straps:
            slots.append(Slot(straps[index], "", snap(x), strap_width))
            x += strap_width
            run = 0
        if index == count:
            break
        slots.append(Slot(CELL, names[index], snap(x), cell_width, run % 2 == 1))
        x += cell_width
        run += 1
    return slots


def width(slots):
    last = slots[-1]
    return snap(last.x + last.width)
