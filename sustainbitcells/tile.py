"""Mirrored bitcell tiles under DRC"""

import argparse
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from .build import BITCELLS, STRAP_OF
from . import magic
from .layout import getcell

STRAP_FOR = {bitcell: strap for strap, bitcell in STRAP_OF.items()}
ROW_COUNTS = (3,)
COLUMNS = 8
LAMBDA_UM = 0.01
DRC_MARGIN_UM = 5
TIMEOUT = 600
MARK = "tile:"
REPORT_VALUE = re.compile(r"^(edge-pair|edge|polygon|box): (.*)$")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


class TileError(RuntimeError):
    pass


@dataclass(frozen=True)
class Placement:
    cell: str
    slot: str
    x: float
    y: float
    width: float
    height: float
    origin: tuple
    flip_x: bool = False
    flip_y: bool = False

    def overlaps(self, box):
        x0, y0, x1, y1 = box
        return x0 < self.x + self.width and x1 > self.x and y0 < self.y + self.height and y1 > self.y


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str
    box: tuple
    where: str


@dataclass
class TileResult:
    name: str
    magic: dict = field(default_factory=dict)
    klayout: dict = field(default_factory=dict)
    magic_seconds: float = 0.0
    klayout_seconds: float = 0.0
    views: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.magic and not self.klayout


def abutment(mag_path: Path):
    """Return (x0, y0, x1, y1) in um of a cell's FIXED_BBOX."""
    if not mag_path.is_file():
        raise TileError(f"no layout view at {mag_path}")
    text = mag_path.read_text()
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    numerator, denominator = (int(scale.group(1)), int(scale.group(2))) if scale else (1, 1)
    box = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    if not box:
        raise TileError(f"{mag_path} has no FIXED_BBOX property")
    unit = LAMBDA_UM * numerator / denominator
    return tuple(round(int(value) * unit, 4) for value in box.groups())


def find_view(cell, search_dirs):
    for folder in search_dirs:
        path = Path(folder) / f"{cell}.mag"
        if path.is_file():
            return path
    raise TileError(f"no {cell}.mag in {', '.join(str(folder) for folder in search_dirs)}")


def arrangement(bitcell, strap, rows, search_dirs, columns=2):
    """Place rows of mirrored bitcell columns between two strap columns."""
    if rows < 1:
        raise TileError("a tile needs at least one row")
    if columns < 1:
        raise TileError("a tile needs at least one bitcell column")
    boxes = {cell: abutment(find_view(cell, search_dirs)) for cell in (bitcell, strap)}
    sizes = {cell: (box[2] - box[0], box[3] - box[1]) for cell, box in boxes.items()}
    height = sizes[bitcell][1]
    if abs(sizes[strap][1] - height) > 1e-6:
        raise TileError(f"{strap} is {sizes[strap][1]} um high, {bitcell} {height} um")

    # Flip every odd bitcell column in X but neither strap. With an even
    # count of columns both edges of the strap face the bitcell's left edge,
    # and the bitcells abut right edge to right edge and left to left.
    columns = ([("left strap", strap, False)]
               + [(f"column {index}", bitcell, index % 2 == 1) for index in range(columns)]
               + [("right strap", strap, False)])

    # flip odd rows in Y, so rows share top and bottom edges in turn
    placements = []
    for row in range(rows):
        x = 0.0
        for column, cell, flip_x in columns:
            width = sizes[cell][0]
            placements.append(Placement(cell, f"row {row} {column} {cell}", round(x, 4), round(row * height, 4),
                                        width, height, boxes[cell][:2], flip_x, row % 2 == 1))
            x += width
    return placements


def tcl(name, placements, search_dirs, out_dir, gds_path):
    folders = " ".join("{" + str(Path(folder).resolve()) + "}" for folder in search_dirs)
    lines = ["drc off", f"path search [list {folders}]", f"cd {{{out_dir}}}", f"load {name} -silent"]

    # place each instance by the lower left corner of its abutment box
    for item in placements:
        lines.append(getcell(item.cell, item.x, item.y, item.width, item.height, item.flip_x, item.flip_y,
                             item.origin))

    # stop on a cell that Magic could not read
    for cell in sorted({item.cell for item in placements}):
        lines.append(f"if {{[lsearch -exact [cellname list children {name}] {cell}] < 0}} "
                     f"{{puts \"{MARK} missing {cell}\"; quit -noprompt}}")
        lines.append(f"puts \"{MARK} source {cell} [cellname list filepath {cell}]\"")
    lines += [f"save {name}", f"gds write {{{gds_path}}}"]

    # check past the tile's outline, since Magic drops width errors that
    # fall outside the checked area on the top and right edges
    lines += [
        "select top cell",
        f"box grow c {DRC_MARGIN_UM}um",
        "drc on",
        "drc style drc(full)",
        f"puts \"{MARK} style [drc list style]\"",
        f"puts \"{MARK} scale [cif scale out]\"",
        "drc check",
        "drc catchup",
        "foreach {why boxes} [drc listall why] {",
        f"    foreach area $boxes {{puts \"{MARK} error $area $why\"}}",
        "}",
        f"puts \"{MARK} done\"",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def rule_of(text):
    match = re.search(r"\(([^()]+)\)\s*$", text)
    return match.group(1) if match else text.strip()


def where(box, placements):
    slots = [item.slot for item in placements if item.overlaps(box)]
    return ", ".join(slots) if slots else "outside every cell outline"


def read_magic_output(output, cells, search_dirs, placements=()):
    """Return {rule: [Violation]} from the marked lines of a tile run."""
    errors, sources, style, scale, done = {}, {}, None, None, False
    for line in output.splitlines():
        if not line.startswith(MARK):
            continue
        if done:
            raise TileError(f"Magic wrote past its last line: {line}")
        fields = line[len(MARK):].split()
        kind = fields[0] if fields else ""
        if kind == "missing" and len(fields) == 2:
            raise TileError(f"Magic could not read cell {fields[1]}")
        elif kind == "source" and len(fields) == 3:
            sources[fields[1]] = Path(fields[2]).parent
        elif kind == "style" and len(fields) == 2:
            style = fields[1]
        elif kind == "scale" and len(fields) == 2:
            scale = float(fields[1])
        elif kind == "error" and len(fields) >= 6 and all(re.fullmatch(r"-?\d+", value) for value in fields[1:5]):
            if scale is None:
                raise TileError("Magic reported an error before its unit")
            box = tuple(round(int(value) * scale, 3) for value in fields[1:5])
            text = line.split(None, 6)[6]
            violation = Violation(rule_of(text), text, box, where(box, placements))

            # Magic can list one error box twice, so each box counts once
            found = errors.setdefault(violation.rule, [])
            if all(item.box != box for item in found):
                found.append(violation)
        elif kind == "done" and len(fields) == 1:
            done = True
        else:
            raise TileError(f"unparsed Magic line: {line}")
    if not done:
        raise TileError("Magic stopped before the end of the tile script")
    if style != "drc(full)":
        raise TileError(f"Magic ran DRC style {style}, not drc(full)")
    folders = {Path(folder).resolve() for folder in search_dirs}
    for cell in cells:
        if cell not in sources:
            raise TileError(f"Magic did not report where it read {cell}")
        if sources[cell].resolve() not in folders:
            raise TileError(f"Magic read {cell} from {sources[cell]}, outside the search folders")
    return errors


def run_magic(name, placements, search_dirs, out_dir):
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    views = {kind: out_dir / f"{name}.{kind}" for kind in ("mag", "gds")}
    for path in views.values():
        path.unlink(missing_ok=True)
    script = out_dir / f"{name}.tcl"
    script.write_text(tcl(name, placements, search_dirs, out_dir, views["gds"]))
    log = out_dir / f"{name}.magic.log"
    try:
        run = magic.run(script, out_dir, log, name, TIMEOUT)
    except magic.MagicError as error:
        raise TileError(str(error)) from error
    if run.returncode != 0:
        raise TileError(f"Magic exited {run.returncode} on {name}, see {log}")
    try:
        errors = read_magic_output(run.stdout, {item.cell for item in placements}, search_dirs, placements)
    except TileError as error:
        raise TileError(f"{error}, see {log}") from error
    for kind, path in views.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise TileError(f"Magic wrote no {kind} view of {name}, see {log}")
    return errors, views


def deck():
    try:
        return magic.kit_file("KLayout DRC deck", "klayout", "drc", "sky130A_mr.drc")
    except magic.MagicError as error:
        raise TileError(str(error)) from error


def read_report(path, top=None):
    """Return {rule: [Violation]} from a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise TileError(f"no KLayout report at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TileError(f"cannot parse KLayout report {path}: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise TileError(f"{path} is not a KLayout report database")
    if top is not None and (root.findtext("top-cell") or "").strip() != top:
        raise TileError(f"{path} checked {root.findtext('top-cell')!r}, not {top}")
    rules = {item.findtext("name").strip().strip("'") for item in root.iter("category")
             if item.findtext("name")}

    # count one violation per value, in the frame of the reported cell
    errors = {}
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        values = [value.text or "" for value in item.iter("value")]
        if rule not in rules or not cell or not values:
            raise TileError(f"unparsed item in {path}: category {rule!r}, cell {cell!r}")
        for value in values:
            match = REPORT_VALUE.match(value.strip())
            numbers = [float(number) for number in NUMBER.findall(match.group(2))] if match else []
            if not numbers or len(numbers) % 2:
                raise TileError(f"unparsed value in {path}: {value!r}")
            xs, ys = numbers[0::2], numbers[1::2]
            box = (min(xs), min(ys), max(xs), max(ys))
            errors.setdefault(rule, []).append(Violation(rule, match.group(1), box, f"in cell {cell}"))
    return errors


def run_klayout(gds_path, top, out_dir):
    gds_path = Path(gds_path).resolve()
    out_dir = Path(out_dir).resolve()
    if not gds_path.is_file():
        raise TileError(f"no GDS at {gds_path}")
    klayout = shutil.which("klayout")
    if not klayout:
        raise TileError("klayout is not on PATH")
    report = out_dir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    log = out_dir / f"{top}.klayout.log"

    # The deck reads the top cell from top_cell and runs the front-end and
    # back-end rule groups only when asked. One thread keeps to the core budget.
    command = [klayout, "-b", "-r", str(deck()), "-rd", f"input={gds_path}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
               "-rd", "thr=1"]
    try:
        run = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise TileError(f"KLayout ran past {TIMEOUT} s on {top}") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TileError(f"KLayout exited {run.returncode} on {top}, see {log}")
    try:
        return read_report(report, top)
    except TileError as error:
        raise TileError(f"{error}, see {log}") from error


def check(name, placements, search_dirs, out_dir):
    """Draw a tile, write its GDS and run both DRC decks on it."""
    result = TileResult(name)
    start = time.monotonic()
    result.magic, result.views = run_magic(name, placements, search_dirs, out_dir)
    middle = time.monotonic()
    result.klayout = run_klayout(result.views["gds"], name, out_dir)
    result.magic_seconds = middle - start
    result.klayout_seconds = time.monotonic() - middle
    return result


def tile_name(bitcell, rows, columns=COLUMNS):
    return f"tile_{bitcell}_{rows}x{columns}"


def check_variant(bitcell, rows, mag_dir, out_dir, columns=COLUMNS):
    if bitcell not in STRAP_FOR:
        raise TileError(f"{bitcell} is not a library bitcell")
    placements = arrangement(bitcell, STRAP_FOR[bitcell], rows, [mag_dir], columns)
    return check(tile_name(bitcell, rows, columns), placements, [mag_dir], out_dir)


def summary(result):
    lines = []
    for tool, errors, seconds in (("magic drc(full)", result.magic, result.magic_seconds),
                                  ("klayout sky130A_mr", result.klayout, result.klayout_seconds)):
        total = sum(len(items) for items in errors.values())
        lines.append(f"  {tool}: {total} errors in {seconds:.1f} s")
        for rule in sorted(errors):
            lines.append(f"    {rule}: {len(errors[rule])}")
            for item in errors[rule]:
                x0, y0, x1, y1 = item.box
                lines.append(f"      ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um {item.where}")
    lines.append(f"  {'pass' if result.passed else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DRC of mirrored bitcell tiles between strap columns")
    parser.add_argument("--build", default="build", help="build folder holding mag/")
    parser.add_argument("--rows", type=int, nargs="+", default=list(ROW_COUNTS), help="row counts")
    parser.add_argument("--columns", type=int, default=COLUMNS, help="bitcell columns between the straps")
    parser.add_argument("variants", nargs="*", help="bitcell variants (default: all)")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.variants) - set(BITCELLS))
    if unknown:
        parser.error(f"unknown variants: {', '.join(unknown)}")
    build_dir = Path(args.build)

    # draw and check every tile, keeping on after a failure
    failed = []
    for bitcell in args.variants or BITCELLS:
        for rows in args.rows:
            name = tile_name(bitcell, rows, args.columns)
            print(f"{name}: {rows} rows of {args.columns} {bitcell} columns between {STRAP_FOR[bitcell]} columns",
                  flush=True)
            start = time.monotonic()
            try:
                result = check_variant(bitcell, rows, build_dir / "mag", build_dir / "tile", args.columns)
            except TileError as error:
                print(f"  FAIL: {error}", flush=True)
                failed.append(name)
                continue
            print(summary(result), flush=True)
            print(f"  wall time {time.monotonic() - start:.1f} s", flush=True)
            if not result.passed:
                failed.append(name)
    print(f"{len(failed)} of {len(args.variants or BITCELLS) * len(args.rows)} tiles failed"
          + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
