"""Array capacitance bench"""

import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from benchtools import ROOT, VDD, figures, require, write_header
from sustainbitcells import array, netcap

BENCH = ROOT / "benches" / "array_caps.py"
CASES = Path(__file__).parent / "cases" / "array_caps"
EXTRACTED = ROOT / "build" / "extracted" / "array16x16.spice"
FIGURES = ["bl_wiring_ff", "rbl_wiring_ff", "bl_cap_ff", "bl_diff_cap_ff", "rbl_cap_ff", "replica_load"]
HOLD = "1k"

# Junction and overlap of nfet_01v8_lvt at W 0.42 um and L 0.22 um, from bin
# nlowvt_model.39 of the kit's continuous/models_fet.spice. Its corner
# factors sw_func_nsd_pw_cj and sw_func_tox_lv_ratio are 1 at tt. permod = 1,
# so a drain's perimeter includes its gate edge, and dwj defaults to dwc.
CJ, MJ, PB = 1.210e-3, 0.42197, 0.7477
CJSW, MJSW, PBSW = 3.230311424e-11, 1e-3, 0.1
CJSWG, MJSWG, PBSWG = 1.795291232e-10, 0.8, 0.79644
CGDO = 2.392894381e-10
DWC = 2.6e-8
NFET = "sky130_fd_pr__nfet_01v8_lvt"

spec = importlib.util.spec_from_file_location("array_caps", BENCH)
caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(caps)


def run_caps(folder, netlist, header=None, process="tt", temp=27, **changes):
    """Run the bench as signoff would, with a header of the kit's own section unless one is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header or write_header(folder, process, temp)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_CORNER=process, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    print(f"running benches/array_caps.py on {Path(netlist).name} at {process} {temp} C")
    done = subprocess.run(["python3", str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr.strip())
    return done


def refused(done, message):
    assert done.returncode != 0
    assert " = " not in done.stdout, f"a failed run printed figures:\n{done.stdout}"
    assert message in done.stderr


def wiring_only(text, high=()):
    """Return a copy of a netlist without its devices, every inner node held through a resistor.

    Without the devices nothing holds the storage nodes, and coupling to a
    floating node would count in series. Each inner node is tied to VSS,
    QB nodes and those named in high to VDD, as the cells hold them.
    """
    kept = [line for line in netcap.lines(text) if line[0] not in "xXmM"]
    ports = {port.lower() for port in caps.ports(text)}
    inner = sorted({node for _, first, second, _ in netcap.capacitors(text) for node in (first, second)
                    if node.lower() not in ports})
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    holds = []
    for number, node in enumerate(inner):
        supply = "VDD" if re.fullmatch(r"qb\d+_\d+", node) or node in high else "VSS"
        holds.append(f"Rhold{number} {node} {supply} {HOLD}")
    return "\n".join(kept[:end] + holds + kept[end:]) + "\n"


def hand_estimate(text, net, vdd=VDD):
    """Return the drain junction and overlap capacitance of every device terminal on a net, in F.

    Each terminal is reverse biased by VDD to the body and to its gate, as
    at the precharged standby point. The off channel, the fringe and the
    LDD overlap (cgdl, under a tenth of cgdo) are left out.
    """
    total, terminals = 0.0, 0
    for line in netcap.lines(text):
        if line[0] not in "xX":
            continue
        words = line.split()
        drain, _, source, _ = (word.lower() for word in words[1:5])
        sides = [side for side, node in (("d", drain), ("s", source)) if node == net.lower()]
        if not sides:
            continue
        if words[5] != NFET:
            pytest.fail(f"{words[0]} on {net} is a {words[5]}, which the estimate does not cover")
        values = dict(word.split("=") for word in words[6:])
        width = (float(values["w"]) * 1e-6) - 2 * DWC
        for side in sides:
            area = float(values[f"a{side}"]) * 1e-12
            perimeter = float(values[f"p{side}"]) * 1e-6
            junction = (CJ * area * (1 + vdd / PB) ** -MJ
                        + CJSW * (perimeter - width) * (1 + vdd / PBSW) ** -MJSW
                        + CJSWG * width * (1 + vdd / PBSWG) ** -MJSWG)
            total += junction + CGDO * width
            terminals += 1
    print(f"{net}: {terminals} device terminals, {total * 1e15:.4f} fF by hand")
    return total


@pytest.fixture(scope="module")
def extracted():
    require(EXTRACTED)
    return EXTRACTED.read_text()


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    require(EXTRACTED)
    done = run_caps(tmp_path_factory.mktemp("array_caps_tt"), EXTRACTED)
    found = figures(done)
    assert sorted(found) == sorted(FIGURES)
    return found


# the figures of the extracted array at tt

def test_wiring_figures_are_net_capacitance(measured, extracted):
    assert measured["bl_wiring_ff"] == pytest.approx(netcap.net_capacitance(extracted, "BL7") * 1e15, rel=1e-5)
    assert measured["rbl_wiring_ff"] == pytest.approx(netcap.net_capacitance(extracted, "RBL") * 1e15, rel=1e-5)


def test_devices_add_capacitance(measured):
    assert measured["bl_cap_ff"] > measured["bl_wiring_ff"]
    assert measured["rbl_cap_ff"] > measured["rbl_wiring_ff"]


@pytest.mark.parametrize("net, wiring, whole", [("BL7", "bl_wiring_ff", "bl_cap_ff"),
                                                ("RBL", "rbl_wiring_ff", "rbl_cap_ff")])
def test_capacitance_against_hand_estimate(measured, extracted, net, wiring, whole):
    # The parts left out are below 0.1 fF on BL7, so the whole must agree
    # within 5 % and the devices' share within 20 %. A device share off by a
    # factor of 2 moves BL7 by 14 % or more.
    devices = hand_estimate(extracted, net) * 1e15
    estimate = measured[wiring] + devices
    print(f"{net}: {measured[whole]:.4f} fF simulated, {estimate:.4f} fF by hand")
    assert measured[whole] == pytest.approx(estimate, rel=0.05)
    assert measured[whole] - measured[wiring] == pytest.approx(devices, rel=0.20)


def test_replica_load_is_the_ratio_printed(measured):
    ratio = measured["rbl_cap_ff"] / (array.ACTIVE * measured["bl_diff_cap_ff"])
    assert measured["replica_load"] == pytest.approx(ratio, rel=1e-5)


def test_differential_capacitance_counts_the_pair_coupling_twice(measured, extracted):
    # driving BLB7 in antiphase adds the coupling between the pair once more
    coupling = sum(farads for _, first, second, farads in netcap.capacitors(extracted)
                   if {first.lower(), second.lower()} == {"bl7", "blb7"}) * 1e15
    print(f"BL7: {measured['bl_cap_ff']:.4f} fF, against BLB7 in antiphase {measured['bl_diff_cap_ff']:.4f} fF, "
          f"wiring coupling of the pair {coupling:.4f} fF")
    assert coupling > 1.0
    assert measured["bl_diff_cap_ff"] - measured["bl_cap_ff"] == pytest.approx(coupling, rel=0.1)


# the same measurement on the wiring alone

def test_ac_of_the_wiring_alone_gives_net_capacitance(extracted, tmp_path):
    copy = tmp_path / "array16x16_wiring.spice"
    copy.write_text(wiring_only(extracted))
    found = figures(run_caps(tmp_path, copy, header=CASES / "no_models.spice"))
    for net, name in (("BL7", "bl_cap_ff"), ("RBL", "rbl_cap_ff")):
        wiring = netcap.net_capacitance(extracted, net) * 1e15
        print(f"{net}: {found[name]:.5f} fF by AC, {wiring:.5f} fF of capacitors")
        assert found[name] == pytest.approx(wiring, rel=0.02)


def test_one_cell_by_hand(tmp_path):
    # BL7 holds 2.97 fF to BLB7 and 3.2 fF to VSS, RBL 16.5 fF
    found = figures(run_caps(tmp_path, CASES / "one_cell.spice", header=CASES / "no_models.spice"))
    assert found["bl_cap_ff"] == pytest.approx(6.17, rel=1e-3)
    assert found["bl_diff_cap_ff"] == pytest.approx(3.2 + 2 * 2.97, rel=1e-3)
    assert found["rbl_cap_ff"] == pytest.approx(16.5, rel=1e-3)
    assert found["replica_load"] == pytest.approx(16.5 / (4 * (3.2 + 2 * 2.97)), rel=1e-3)


# runs that must fail

def test_fails_without_its_netlist(tmp_path):
    refused(run_caps(tmp_path, tmp_path / "missing.spice", header=CASES / "no_models.spice"), "is missing")


@pytest.mark.parametrize("case, message", [("no_rbl.spice", "has no port RBL"),
                                           ("no_storage_net.spice", "no storage net qb0_7"),
                                           ("garbled_value.spice", "not a SPICE number"),
                                           ("other_cell.spice", "no subcircuit array16x16"),
                                           ("unknown_port.spice", "port SAE is neither")])
def test_fails_on_a_netlist_it_cannot_measure(tmp_path, case, message):
    refused(run_caps(tmp_path, CASES / case, header=CASES / "no_models.spice"), message)


def test_fails_on_the_extraction_without_rbl(extracted, tmp_path):
    netlist = tmp_path / "array16x16_no_rbl.spice"
    netlist.write_text(re.sub(r"\bRBL\b", "RBL_OPEN", extracted).replace(" RBL_OPEN RBLB ", " RBLB ", 1))
    refused(run_caps(tmp_path, netlist, header=CASES / "no_models.spice"), "has no port RBL")


def test_fails_when_ngspice_fails(extracted, tmp_path):
    netlist = tmp_path / "array16x16_unknown_model.spice"
    text = wiring_only(extracted).replace(".ends", "Xbad BL7 VSS q0_7 VSS sky130_fd_pr__nfet_no_such w=0.42 l=0.22\n"
                                          ".ends", 1)
    netlist.write_text(text)
    refused(run_caps(tmp_path, netlist, header=CASES / "no_models.spice"), "unknown subckt")


def test_fails_when_a_cell_loses_its_state(extracted, tmp_path):
    netlist = tmp_path / "array16x16_flipped.spice"
    netlist.write_text(wiring_only(extracted, high={"q3_5"}))
    refused(run_caps(tmp_path, netlist, header=CASES / "no_models.spice"), "q3_5 at 0.6000 V")


@pytest.mark.parametrize("changes, message", [({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
                                              ({"SIGNOFF_VDD": "0.6V"}, "SIGNOFF_VDD is not a number")])
def test_fails_on_a_missing_or_garbled_setting(tmp_path, changes, message):
    refused(run_caps(tmp_path, CASES / "one_cell.spice", header=CASES / "no_models.spice", **changes), message)


def test_fails_on_a_missing_header(tmp_path):
    refused(run_caps(tmp_path, CASES / "one_cell.spice", header=tmp_path / "missing_header.spice"), "is missing")


# helpers of the bench

def currents(farads, check_farads, conductance=0.0):
    """Return source currents at the check and figure frequencies of given capacitances."""
    frequencies = [caps.CHECK_FREQUENCY, caps.FREQUENCY]
    values = [complex(-conductance, -2 * math.pi * frequency * value)
              for frequency, value in zip(frequencies, (check_farads, farads))]
    return frequencies, values


def test_capacitance_reads_the_figure_frequency():
    assert caps.capacitance(*currents(12.5e-15, 12.49e-15)) * 1e15 == pytest.approx(12.5, rel=1e-9)


@pytest.mark.parametrize("check", [1.0009, 0.9991])
def test_capacitance_within_the_agreement_in_either_order(check):
    assert caps.capacitance(*currents(10e-15, 10e-15 * check)) * 1e15 == pytest.approx(10.0)


@pytest.mark.parametrize("check", [1.0011, 0.9989])
def test_capacitance_past_the_agreement_in_either_order_fails(check):
    with pytest.raises(caps.CapsError, match="differ by more than"):
        caps.capacitance(*currents(10e-15, 10e-15 * check))


@pytest.mark.parametrize("share, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_conductance_limit(share, passes):
    omega_c = 2 * math.pi * caps.FREQUENCY * 10e-15
    frequencies, values = currents(10e-15, 10e-15, conductance=share * omega_c)
    if passes:
        assert caps.capacitance(frequencies, values) * 1e15 == pytest.approx(10.0)
    else:
        with pytest.raises(caps.CapsError, match="conductance"):
            caps.capacitance(frequencies, values)


@pytest.mark.parametrize("farads, check", [(-10e-15, -10e-15), (0.0, 0.0)])
def test_capacitance_that_is_not_positive_fails(farads, check):
    with pytest.raises(caps.CapsError, match="not positive"):
        caps.capacitance(*currents(farads, check))


def test_capacitance_without_its_frequency_fails():
    frequencies, values = currents(10e-15, 10e-15)
    with pytest.raises(caps.CapsError, match="no AC point"):
        caps.capacitance(frequencies[:1], values[:1])


def test_capacitance_of_nan_fails():
    frequencies, values = currents(10e-15, 10e-15)
    with pytest.raises(caps.CapsError, match="AC current"):
        caps.capacitance(frequencies, [values[0], complex(math.nan, 0)])


@pytest.mark.parametrize("q, qb, passes", [(0.2999, 0.3001, True), (0.3001, 0.6, False), (0.0, 0.2999, False)])
def test_held_just_inside_and_past_half_vdd(q, qb, passes):
    found = caps.held([("q0_0", q, "qb0_0", qb)], VDD)
    assert (found is None) == passes


@pytest.mark.parametrize("order", [["good", "bad"], ["bad", "good"]])
def test_held_names_the_lost_cell_in_either_order(order):
    levels = {"good": ("q0_0", 0.0, "qb0_0", 0.6), "bad": ("q1_0", 0.6, "qb1_0", 0.0)}
    assert caps.held([levels[name] for name in order], VDD).startswith("q1_0 at 0.6000 V")


@pytest.mark.parametrize("port, level", [("WL3", 0.0), ("RWL", 0.0), ("VSS", 0.0), ("BL7", VDD), ("BLB15", VDD),
                                         ("RBL", VDD), ("RBLB", VDD), ("VDD", VDD)])
def test_port_levels(port, level):
    assert caps.port_level(port, VDD) == level


def test_unknown_port_fails():
    with pytest.raises(caps.CapsError, match="neither"):
        caps.port_level("SAE", VDD)


def test_replica_load_over_active_bitlines():
    assert caps.replica_load(50e-15, 12.5e-15) == pytest.approx(1.0)
    with pytest.raises(caps.CapsError, match="not positive"):
        caps.replica_load(50e-15, 0.0)
