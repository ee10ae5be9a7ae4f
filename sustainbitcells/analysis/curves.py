"""Sweep file reader"""

from pathlib import Path

import numpy as np


class CurveError(ValueError):
    """A sweep file or curve that cannot be used for the analysis."""


def read_sweep(path, min_points=10):
    """Return (sweep, read) arrays from an ngspice wrdata file of one vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: cannot read sweep file: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise CurveError(f"{path}: not a text file") from error
    if not text.strip():
        raise CurveError(f"{path}: empty sweep file")

    # Drop whitespace after the last line only. A blank line inside the data
    # is refused like any other line that does not hold two numbers.
    rows = []
    for number, line in enumerate(text.rstrip().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise CurveError(
                f"{path}: line {number}: expected 2 numbers, found {len(fields)} fields"
            )
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise CurveError(f"{path}: line {number}: not a number: {line.strip()!r}") from None
    sweep, read = np.array(rows, dtype=float).T

    # check values
    finite = np.isfinite(sweep) & np.isfinite(read)
    if not finite.all():
        number = int(np.argmin(finite)) + 1
        raise CurveError(f"{path}: line {number}: value is NaN or infinite")
    if len(rows) < min_points:
        raise CurveError(f"{path}: {len(rows)} points, at least {min_points} are needed")
    steps = np.diff(sweep)
    if (steps <= 0).any():
        number = int(np.argmax(steps <= 0)) + 2
        raise CurveError(f"{path}: line {number}: sweep value does not increase")
    return sweep, read
