"""Net capacitance of an extracted netlist"""

from pathlib import Path

import pytest

from sustainbitcells import netcap

CASES = Path(__file__).parent / "cases" / "netcap"


def test_sums_ground_and_coupling_capacitors_of_a_net():
    text = (CASES / "two_nets.spice").read_text()
    # BL: 2.5 fF to BLB, 1 fF to VDD and 0.25 fF to VSS; the capacitor from BL to BL counts nothing
    assert netcap.net_capacitance(text, "BL") == pytest.approx(3.75e-15)
    # BLB: 2.5 fF to BL and 0.5 fF on a continued line
    assert netcap.net_capacitance(text, "BLB") == pytest.approx(3.0e-15)


def test_nets_compare_without_case():
    text = (CASES / "two_nets.spice").read_text()
    assert netcap.net_capacitance(text, "bl") == netcap.net_capacitance(text, "BL")


def test_a_supply_collects_every_capacitor_on_it():
    text = (CASES / "two_nets.spice").read_text()
    assert netcap.net_capacitance(text, "VSS") == pytest.approx(0.75e-15)


@pytest.mark.parametrize("text, farads", [("2.97061e-15", 2.97061e-15), ("2.5f", 2.5e-15), ("250a", 2.5e-16),
                                           ("1.5p", 1.5e-12), ("3fF", 3e-15), ("2meg", 2e6), ("0.1", 0.1)])
def test_reads_spice_numbers(text, farads):
    assert netcap.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "2.5x-15", "1e", "nan"])
def test_refuses_what_is_no_number(text):
    with pytest.raises(netcap.NetcapError):
        netcap.value(text)


@pytest.mark.parametrize("case, message", [("garbled_value.spice", "not a SPICE number"),
                                           ("no_value.spice", "without two nodes"),
                                           ("no_capacitor.spice", "no capacitor")])
def test_garbled_netlists_fail(case, message):
    with pytest.raises(netcap.NetcapError, match=message):
        netcap.net_capacitance((CASES / case).read_text(), "BL")


def test_a_net_without_capacitors_fails():
    text = (CASES / "two_nets.spice").read_text()
    with pytest.raises(netcap.NetcapError, match="no capacitor touches the net WL"):
        netcap.net_capacitance(text, "WL")


def test_a_leading_continuation_fails():
    with pytest.raises(netcap.NetcapError, match="continuation"):
        netcap.lines("+ 1f\nC0 a b 1f\n")


def test_negative_capacitance_fails():
    with pytest.raises(netcap.NetcapError, match="negative"):
        netcap.capacitors("C0 a b -1f\n")


# subcircuits
def test_subcircuits_give_ports_and_elements_in_lower_case():
    text = ".subckt Cell A B\nX1 A B Inner\n.ends\n.subckt inner p q\nR1 p q 1k\n.ends\n"
    found = netcap.subcircuits(text)
    print(f"subcircuits: {found}")

    assert found["cell"] == (["a", "b"], [["X1", "A", "B", "Inner"]])
    assert found["inner"][0] == ["p", "q"]


class BenchError(ValueError):
    pass


@pytest.mark.parametrize("text, problem", [
    (".subckt a x\n.subckt b y\n.ends\n", "has no .ends"),
    (".ends\n", ".ends outside"),
    (".subckt\n.ends\n", "without a name"),
    (".subckt a x\n.ends\n.subckt A y\n.ends\n", "two subcircuits"),
    (".subckt a x\nR1 x 0 1k\n", "has no .ends"),
])
@pytest.mark.parametrize("error", [netcap.NetcapError, BenchError])
def test_garbled_subcircuits_fail_with_the_caller_s_error(text, problem, error):
    print(f"netlist {text!r}")

    with pytest.raises(error, match=problem):
        netcap.subcircuits(text, error)
