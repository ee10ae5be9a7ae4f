"""Split bitcell netlist tests"""

from pathlib import Path

import pytest

from sustainbitcells.splitcell import SplitError, split

CASES = Path(__file__).parent / "cases" / "splitcell"
PORTS = "BL BLB WL VDD VSS VPB VNB Q QB GQ GQB"

# device order and gate after the split
GATES = {
    "magic.spice": [("X0", "GQB"), ("X1", "GQ"), ("X2", "WL"), ("X3", "WL"), ("X4", "GQ"), ("X5", "GQB")],
    "xschem.spice": [("XPU1", "GQB"), ("XPD1", "GQB"), ("XPG1", "WL"), ("XPU2", "GQ"), ("XPD2", "GQ"),
                     ("XPG2", "WL")],
}


def joined(text):
    """Logical lines of a netlist, continuation lines appended to the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def devices(lines):
    return [line.split() for line in lines if line[:1] in ("X", "x")]


def show(name, text):
    print(f"{name}:")
    for line in text.splitlines():
        print(f"  {line[:100]}")


@pytest.mark.parametrize("netlist", list(GATES))
def test_split_header_and_order(netlist):
    name, text = split((CASES / netlist).read_text(), "bitcell")
    show(netlist, text)
    lines = text.splitlines()

    assert name == "bitcell_split"
    assert lines[0].startswith("*")
    assert lines[1] == f".subckt bitcell_split {PORTS}"
    assert lines[-1] == ".ends bitcell_split"
    assert [(fields[0], fields[2]) for fields in devices(lines)] == GATES[netlist]


@pytest.mark.parametrize("netlist", list(GATES))
def test_split_moves_only_the_gate(netlist):
    before = devices(joined((CASES / netlist).read_text()))
    after = devices(split((CASES / netlist).read_text(), "bitcell")[1].splitlines())
    print(f"{netlist}: {len(before)} devices before, {len(after)} after")

    assert len(after) == len(before) == 6
    for old, new in zip(before, after):
        expected = list(old)
        expected[2] = {"Q": "GQ", "QB": "GQB"}.get(old[2], old[2])
        assert new == expected


def test_split_keeps_drain_and_source_on_q():
    _, text = split((CASES / "magic.spice").read_text(), "bitcell")
    fields = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ("X", "C")}
    print("terminals of X0, X1, X2, X5 and Cw15 after the split")

    assert fields["X0"][1:5] == ["Q", "GQB", "VSS", "VNB"]
    assert fields["X1"][1:5] == ["VSS", "GQ", "QB", "VNB"]
    assert fields["X2"][1:5] == ["Q", "WL", "BL", "VNB"]
    assert fields["X5"][1:5] == ["Q", "GQB", "VDD", "VPB"]
    assert fields["Cw15"] == ["Cw15", "Q", "QB", "3.4701e-16"]
    assert fields["Cw0"] == ["Cw0", "BL", "BLB", "1.9131e-16"]


def test_split_keeps_continuation_content():
    _, text = split((CASES / "xschem.spice").read_text(), "bitcell")
    lines = text.splitlines()
    line = next(line for line in lines if line.startswith("XPG1 "))
    print(line)

    assert not any(line.startswith("+") for line in lines)
    assert line.startswith("XPG1 BL WL Q VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.42 nf=1 ")
    assert line.endswith(" pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                         "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
    assert "*.PININFO BL:B BLB:B WL:B VDD:B VSS:B VPB:B VNB:B Q:B QB:B" in lines


def test_split_takes_continued_header():
    name, text = split((CASES / "continued_header.spice").read_text(), "bitcell")
    print(text.splitlines()[1])

    assert name == "bitcell_split"
    assert text.splitlines()[1] == f".subckt bitcell_split {PORTS}"


@pytest.mark.parametrize("netlist, problem", [
    ("no_subckt.spice", "0 subcircuits named bitcell"),
    ("two_subckts.spice", "2 subcircuits named bitcell"),
    ("wrong_port_order.spice", "ports are BL BLB WL VDD VSS VPB VNB QB Q"),
    ("no_q_gate.spice", "gate on Q are none"),
    ("one_q_gate.spice", "gate on Q are ['n']"),
    ("gq_net.spice", "already holds a net named GQ"),
    ("gqb_net.spice", "already holds a net named GQB"),
    ("continuation_first.spice", "starts with a continuation line"),
    ("no_ends.spice", "has no .ends"),
    ("short_device.spice", "device line too short"),
])
def test_split_refuses_garbled_netlist(netlist, problem):
    print(f"splitting {netlist}")

    with pytest.raises(SplitError) as caught:
        split((CASES / netlist).read_text(), "bitcell")
    print(f"  {caught.value}")
    assert problem in str(caught.value)


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param(None, id="None"),
])
def test_split_refuses_missing_netlist(text):
    print(f"netlist {text!r}")

    with pytest.raises(SplitError):
        split(text, "bitcell")
