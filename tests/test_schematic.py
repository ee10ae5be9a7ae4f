"""Bitcell schematics"""

import re
import shutil
from pathlib import Path

import pytest

from sustainbitcells import schematic, sizing
from sustainbitcells.build import BITCELLS, STRAPS

DEVICE = re.compile(r"^X(P[DUG])([12]) .*? L=(\S+) W=(\S+)", re.M)


def test_committed_schematics_are_current():
    print("comparing xschem/ with a fresh generation")
    assert schematic.main(["--check"]) == 0


def test_variant_holds_its_sizes():
    sizes = sizing.Sizes(w_pd=0.5, w_pu=0.45, w_pg=0.42, l_pd=0.2, l_pu=0.4, l_pg=0.3)
    text = schematic.variant(schematic.TEMPLATE.read_text(), "probe", sizes)
    assert "L=0.2\nW=0.5\n" in text
    assert "L=0.4\nW=0.45\n" in text
    assert "L=0.3\nW=0.42\n" in text
    assert "T {probe}" in text


def test_template_without_devices_fails():
    with pytest.raises(schematic.SchematicError):
        schematic.variant("v {xschem version=3.4.7}\n", "probe", sizing.load()["bitcell"])


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("netlist")
    for cell in BITCELLS + STRAPS:
        print(f"netlisting {cell}")
        schematic.netlist(cell, folder)
    return folder


@pytest.mark.parametrize("cell", BITCELLS)
def test_netlist_sizes_follow_sizing_file(netlists, cell):
    sizes = sizing.load()[cell]
    text = (netlists / f"{cell}.spice").read_text()
    assert text.splitlines()[1] == f".subckt {cell} BL BLB WL VDD VSS VPB VNB Q QB"
    devices = DEVICE.findall(text)
    assert len(devices) == 6
    for kind, _, length, width in devices:
        key = kind[1].lower()
        assert float(length) == pytest.approx(getattr(sizes, f"l_p{key}"))
        assert float(width) == pytest.approx(getattr(sizes, f"w_p{key}"))


@pytest.mark.parametrize("cell", BITCELLS)
def test_netlist_devices_carry_junction_geometry(netlists, cell):
    # Without ad, as, pd and ps the lvt models leave a fixed junction current
    # that hides the channel leakage at ss.
    text = (netlists / f"{cell}.spice").read_text().replace("\n+", " ")
    devices = [line for line in text.splitlines() if line.startswith("XP")]
    assert len(devices) == 6
    for line in devices:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert f" {key}" in line, f"{line.split()[0]} lacks {key}"


@pytest.mark.parametrize("cell", STRAPS)
def test_strap_netlist_has_ports_and_no_device(netlists, cell):
    lines = [line for line in (netlists / f"{cell}.spice").read_text().splitlines()
             if line and not line.startswith("*")]
    assert lines == [f".subckt {cell} VDD VSS WL", ".ends"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError):
        schematic.netlist("nokit_cell", tmp_path)
