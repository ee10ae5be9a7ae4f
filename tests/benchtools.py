"""Helpers for the tests that run ngspice"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sustainbitcells import models

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cell"
SCHEMATIC = ROOT / "build" / "netlist" / "bitcell.spice"
VDD = 0.6
FAILURE = re.compile(r"error|abort|too small|singular|fatal", re.I)


def require(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; build it before this test")


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH")
    return found


def write_header(folder, process, temp, seed=None):
    header = Path(folder) / "header.spice"
    header.write_text(models.header(process, temp, VDD, seed))
    return header


def spice_environment(folder):
    """Return an environment whose ngspice start-up file puts the schematics on the search path."""
    tool("ngspice")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath {SCHEMATIC.parent} )\n"
    )
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def run_deck(deck, folder, marker):
    """Run a deck of tests/cases in folder, beside its header, and return its log."""
    require(deck)
    require(SCHEMATIC)
    require(Path(folder) / "header.spice")
    local = Path(folder) / deck.name
    shutil.copy(deck, local)
    environment = spice_environment(folder)
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", local.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(folder) / f"{deck.stem}.log").write_text(done.stdout)

    # refuse a failed or unfinished run
    bad = [line for line in done.stdout.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or bad or marker not in done.stdout:
        pytest.fail(f"ngspice failed on {deck.name} (exit {done.returncode}): "
                    f"{bad[:3] or 'no ' + repr(marker)}\n{done.stdout[-2000:]}")
    return done.stdout


def run_bench(folder, netlist, process="tt", temp=27, seed=None, cell="bitcell", options=(), script="benches/cell.py"):
    """Run a bench script as signoff would, with a header of the kit's own section.

    The cell bench takes the cell's name as its argument; give cell=None for a bench without one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder, process, temp, seed)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_CORNER=process, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="" if seed is None else str(seed),
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    print(f"running {script} on {Path(netlist).name} at {process} {temp} C"
          + (f", sample {seed}" if seed is not None else ""))
    done = subprocess.run(["python3", script, *([cell] if cell else []), *options], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    print(done.stderr.strip())
    return done


def figures(done):
    """Return the figures a finished bench printed, failing the test if it did not finish."""
    if done.returncode != 0:
        pytest.fail(f"bench failed (exit {done.returncode}):\n{done.stderr[-2000:]}")
    found = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            pytest.fail(f"bench printed a line that is no figure: {line!r}")
        found[name] = float(value)
    return found


def printed(text, names):
    """Return {name: value} of 'name = number' lines in an ngspice log."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            pytest.fail(f"{name} printed {len(matches)} times in the log, expected once")
        found[name] = float(matches[0])
    return found


def device_line(netlist_text, name):
    """Return the model and parameters of one device of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"(?m)^{name} \S+ \S+ \S+ \S+ (.*)$", joined)
    if not match:
        pytest.fail(f"no device {name} in the netlist")
    return match[1]
