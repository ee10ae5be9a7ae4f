"""Strap cell extraction check tests"""

from pathlib import Path

import pytest

from sustainbitcells import build, schematic
from sustainbitcells.strapcheck import (StrapError, check, ext_problems, extract, layout_problems, port_problems,
                                        read_ext, read_netlist, resist_classes, technology)

CASES = Path(__file__).parent / "cases" / "strap"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    assert build.main(["--build", str(folder)] + list(build.STRAPS)) == 0
    for cell in build.STRAPS:
        schematic.netlist(cell, folder / "netlist")
    return folder


def show(label, problems):
    print(f"{label}: {len(problems)} problems")
    for line in problems:
        print(f"  {line}")


@pytest.mark.parametrize("cell", build.STRAPS)
def test_strap_passes(library, tmp_path, cell):
    result = check(cell, [library / "mag"], library / "netlist" / f"{cell}.spice", tmp_path)
    show(cell, result.problems)
    for line in result.confirmed:
        print(f"  {line}")
    assert result.passed
    assert len(result.confirmed) == 3
    assert any("VDD node holds the n-well and N+ tap" in line for line in result.confirmed)
    assert any("substrate node is VSS" in line for line in result.confirmed)


# extract planted layouts
@pytest.mark.parametrize("cell, problem", [
    ("strap_short", "VDD is shorted to VSS"),
    ("strap_device", "extraction holds a device"),
    ("strap_no_wl", "extracted ports are VDD VSS, not VDD VSS WL"),
])
def test_planted_layout_fails(tmp_path, cell, problem):
    problems = layout_problems(cell, [CASES], tmp_path, [])
    show(cell, problems)
    assert any(problem in line for line in problems)


def test_short_drops_a_port_from_the_extracted_netlist(tmp_path):
    problems = layout_problems("strap_short", [CASES], tmp_path, [])
    assert any(line.startswith("extracted netlist ports are") for line in problems)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(StrapError, match="no tapstrap.mag"):
        extract("tapstrap", [tmp_path], tmp_path / "run")


def test_missing_netlist_fails(library, tmp_path):
    with pytest.raises(StrapError, match="no netlist"):
        check("tapstrap", [library / "mag"], tmp_path / "tapstrap.spice", tmp_path)


# read planted schematic netlists
@pytest.mark.parametrize("name, problem", [
    ("missing_port.spice", "ports are VDD VSS, not"),
    ("extra_port.spice", "ports are VDD VSS WL VPB, not"),
    ("shorted_ports.spice", "ports are VDD VDD WL, not"),
    ("resistor.spice", "holds a device: R1 VDD VSS"),
    ("device.spice", "holds a device: XD1 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 area=0.1"),
])
def test_planted_netlist_fails(name, problem):
    problems = port_problems("schematic", read_netlist(CASES / name, "tapstrap"))
    show(name, problems)
    assert len(problems) == 1
    assert problem in problems[0]


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "unparsed card"),
    ("no_ends.spice", "has no .ends"),
    ("other_cell.spice", "holds no .subckt tapstrap"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(StrapError, match=message):
        read_netlist(CASES / name, "tapstrap")


# read planted extractions
def ext_case(name):
    ext = read_ext(CASES / name)
    return ext_problems(ext, resist_classes(technology(), ext.style), [])


def test_floating_well_fails():
    problems = ext_case("floating_well.ext")
    show("floating_well.ext", problems)
    assert "the VDD node does not hold both the n-well and the N+ tap" in problems
    assert "node w_0_315# is on no port" in problems
    assert "node w_0_315# holds n-well apart from VDD" in problems


def test_loose_ptap_fails():
    problems = ext_case("loose_ptap.ext")
    show("loose_ptap.ext", problems)
    assert problems == ["the substrate node is VSUBS, not VSS with the P+ tap on it"]


@pytest.mark.parametrize("name, message", [
    ("garbled.ext", "unknown keyword frobnicate"),
    ("short_row.ext", "area count"),
    ("absent.ext", "no extraction"),
])
def test_garbled_extraction_fails(name, message):
    with pytest.raises(StrapError, match=message):
        read_ext(CASES / name)


def test_unknown_extract_style_fails():
    with pytest.raises(StrapError, match="no resist classes"):
        resist_classes(technology(), "nostyle()")


def test_split_feedthrough_fails(tmp_path):
    from dataclasses import replace

    from sustainbitcells import magic, sizing, tapstrap

    # cut the WL feedthrough in the middle, so its right half floats
    layout = tapstrap.draw("strap_split", sizing.load()["bitcell"])
    wordline = next(rect for rect in layout.rects if rect.layer == "m1" and rect.x0 == 0
                    and any(label.text == "WL" and rect.y0 <= label.y0 and label.y1 <= rect.y1
                            for label in layout.labels))
    layout.rects.remove(wordline)
    middle = (wordline.x0 + wordline.x1) / 2
    layout.rects += [replace(wordline, x1=round(middle - 0.1, 3)), replace(wordline, x0=round(middle + 0.1, 3))]
    magic.build(layout, tmp_path)

    problems = layout_problems("strap_split", [tmp_path / "mag"], tmp_path / "run", [])
    show("strap_split", problems)
    assert any("is on no port" in line for line in problems)
