"""Column positions of an array row"""

from dataclasses import dataclass

from .tech import snap

STRAP = "strap"
CUT = "cut"
CELL = "cell"
REPLICA = "R"


@dataclass(frozen=True)
class Slot:
    kind: str
    column: str
    x: float
    width: float
    flip_x: bool = False


def block_straps(columns=16, every=8, replica=True):
    """Return {cell index: strap kind} of the block's strap columns.

    A strap stands at both sides and every `every` columns. With a replica
    column at index 0, the strap between it and column 0 is cut, so that no
    array wordline reaches a replica cell.
    """
    if columns < 1 or every < 1:
        raise ValueError("a row needs at least one column and a strap interval of at least one")
    offset = 1 if replica else 0
    straps = {0: STRAP, offset + columns: STRAP}
    if replica:
        straps[1] = CUT
    for index in range(every, columns, every):
        straps[offset + index] = STRAP
    return dict(sorted(straps.items()))


def column_names(columns, replica=True):
    return ([REPLICA] if replica else []) + [str(index) for index in range(columns)]


def plan(cell_width, strap_width, names, straps, replica=True):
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
    if replica and straps.get(1) != CUT:
        raise ValueError("the strap between the replica column and column 0 must be cut")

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
