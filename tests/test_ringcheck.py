"""Guard ring check tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from sustainbitcells import ringcheck

ROOT = Path(__file__).resolve().parent.parent
CELL = "ringtest"
WIDTH = 0.3
CLEARANCE = 0.3
CONTACT = 0.17
GRID = 0.005
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "poly": (66, 20),
          "licon": (66, 44), "met1": (68, 20)}


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DBox(x0, y0, x1, y1))

    def ring(self, x, y, count, spacing=0.5, contacted=True, skip=(), cut=None, implant="psdm"):
        """Draw a tap ring from its outer corner with count contact spacings a side, and return its hole."""
        size = count * spacing + WIDTH
        sides = [(x, y, x + size, y + WIDTH), (x, y + size - WIDTH, x + size, y + size),
                 (x, y + WIDTH, x + WIDTH, y + size - WIDTH), (x + size - WIDTH, y + WIDTH, x + size, y + size - WIDTH)]

        # cut one grid step out of the bottom side
        if cut is not None:
            sides[0:1] = [(x, y, x + cut, y + WIDTH), (x + cut + GRID, y, x + size, y + WIDTH)]
        for side in sides:
            self.box("tap", *side)
            self.box(implant, *side)

        # place contacts on the centre line, corners included, skipping some of the bottom side
        if contacted:
            low, high = WIDTH / 2, size - WIDTH / 2
            centres = [(low + index * spacing, low) for index in range(count + 1) if index not in skip]
            centres += [(low + index * spacing, high) for index in range(count + 1)]
            centres += [(edge, low + index * spacing) for index in range(1, count) for edge in (low, high)]
            for centre_x, centre_y in centres:
                self.box("licon", x + centre_x - CONTACT / 2, y + centre_y - CONTACT / 2,
                         x + centre_x + CONTACT / 2, y + centre_y + CONTACT / 2)
        return x + WIDTH, y + WIDTH, x + size - WIDTH, y + size - WIDTH

    def content(self, x0, y0, x1, y1):
        """Draw a diff rectangle crossed by poly, clear of the hole edge."""
        x0, y0, x1, y1 = x0 + CLEARANCE, y0 + CLEARANCE, x1 - CLEARANCE, y1 - CLEARANCE
        middle = (x0 + x1) / 2
        self.box("diff", x0, y0 + 0.2, x1, y1 - 0.2)
        self.box("poly", middle - 0.075, y0, middle + 0.075, y1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def guarded(path, **ring):
    drawing = Drawing()
    drawing.content(*drawing.ring(0, 0, ring.pop("count", 6), **ring))
    return drawing.write(path)


def run(capsys, path, *options, cell=CELL):
    code = ringcheck.main([str(path), cell, *options])
    output = capsys.readouterr()
    text = output.out + output.err
    print(f"{' '.join([Path(path).name, *options])}: exit {code}\n{text}", end="")
    return code, text


def test_closed_contacted_ring_passes(tmp_path, capsys):
    code, text = run(capsys, guarded(tmp_path / "ring.gds"))
    assert code == 0
    assert text.startswith("pass: closed P+ ring of ringtest around its content")
    # the planted fault guard_ring_removed looks for these words, so a pass never prints them
    assert "guard ring" not in text
    assert "outer box (0.000, 0.000) (3.300, 3.300) um" in text
    assert "inner box (0.300, 0.300) (3.000, 3.000) um, 24 contacts" in text


def test_gap_in_ring_fails(tmp_path, capsys):
    code, text = run(capsys, guarded(tmp_path / "gap.gds", cut=0.9))
    assert code == 1
    assert "guard ring missing or broken: no closed P+ tap ring" in text


def test_missing_contacts_fail(tmp_path, capsys):
    code, text = run(capsys, guarded(tmp_path / "sparse.gds", skip={3}))
    assert code == 1
    assert "guard ring" in text and "no contact within 0.25 um" in text


def test_content_through_corner_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.content(*drawing.ring(0, 0, 6))
    drawing.box("diff", 2.5, 2.5, 3.5, 3.5)
    code, text = run(capsys, drawing.write(tmp_path / "corner.gds"))
    assert code == 1
    assert "guard ring" in text and "diff is not inside the ring" in text


# Leave out one contact, so the single wide gap between contact edges is twice the spacing less
# 0.17 um. That is exactly one pitch (0.5 um) at 0.335 um and two grid steps over at 0.34 um.
@pytest.mark.parametrize("spacing, expected", [(0.335, 0), (0.34, 1)])
def test_single_gap_at_pitch(tmp_path, capsys, spacing, expected):
    code, text = run(capsys, guarded(tmp_path / f"gap_{spacing}.gds", spacing=spacing, skip={3}))
    assert code == expected
    assert expected == 0 or "no contact within 0.25 um of (1.165, 0.000) (1.175, 0.300) um" in text


# Leave out one contact of a 0.5 um row, so the gap between contact edges is 0.83 um.
@pytest.mark.parametrize("pitch, expected", [("0.83", 0), ("0.82", 1)])
def test_pitch_option(tmp_path, capsys, pitch, expected):
    code, text = run(capsys, guarded(tmp_path / "sparse.gds", skip={3}), "--pitch", pitch)
    assert code == expected
    assert expected == 0 or "no contact within 0.41 um of (1.645, 0.000) (1.655, 0.300) um" in text


@pytest.mark.parametrize("outer_contacted, expected", [(True, 0), (False, 1)])
def test_two_rings_need_a_contacted_enclosing_ring(tmp_path, capsys, outer_contacted, expected):
    drawing = Drawing()
    drawing.content(*drawing.ring(0, 0, 6, contacted=False))
    drawing.ring(-0.75, -0.75, 9, contacted=outer_contacted)
    code, text = run(capsys, drawing.write(tmp_path / "two.gds"))
    assert code == expected
    if not expected:
        assert "outer box (-0.750, -0.750) (4.050, 4.050) um" in text
    else:
        assert "guard ring (-0.750, -0.750) (4.050, 4.050) um: no contact on the ring" in text


def test_well_ring_and_metal_outside_pass(tmp_path, capsys):
    drawing = Drawing()
    drawing.content(*drawing.ring(0, 0, 6))
    drawing.ring(-0.9, -0.9, 10, implant="nsdm")
    for side in [(-1.1, -1.1, 4.6, -0.4), (-1.1, 3.7, 4.6, 4.6), (-1.1, -0.4, -0.4, 3.7), (3.7, -0.4, 4.6, 3.7)]:
        drawing.box("nwell", *side)
    drawing.box("met1", 1.5, 1.5, 1.8, 6.0)
    code, text = run(capsys, drawing.write(tmp_path / "wells.gds"))
    assert code == 0
    assert "outer box (0.000, 0.000) (3.300, 3.300) um" in text


def test_missing_file_fails(tmp_path, capsys):
    code, text = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "no GDS file at" in text


def test_text_file_fails(tmp_path, capsys):
    path = tmp_path / "notes.gds"
    path.write_text("HEADER 600\nthis is not a layout\n")
    code, text = run(capsys, path)
    assert code == 2
    assert "is not a GDS file" in text


def test_unknown_cell_fails(tmp_path, capsys):
    code, text = run(capsys, guarded(tmp_path / "ring.gds"), cell="other")
    assert code == 2
    assert "has no cell other (top cells: ringtest)" in text


def test_cell_without_content_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring(0, 0, 6)
    code, text = run(capsys, drawing.write(tmp_path / "bare.gds"))
    assert code == 2
    assert "has no diff or poly" in text


def test_command_line(tmp_path):
    path = guarded(tmp_path / "ring.gds")
    for arguments, expected in ([str(path), CELL], 0), ([str(path), CELL, "--pitch", "0.3"], 1):
        result = subprocess.run([sys.executable, "-m", "sustainbitcells.ringcheck", *arguments], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        print(f"ringcheck {' '.join(arguments[1:])}: exit {result.returncode}\n{result.stdout}{result.stderr}", end="")
        assert result.returncode == expected
        assert ("guard ring" in result.stdout) == (expected == 1)
