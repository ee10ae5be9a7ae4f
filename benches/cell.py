#!/usr/bin/env python3
# Bitcell butterfly bench

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells.analysis.curves import CurveError, read_sweep  # noqa: E402
from sustainbitcells.analysis.snm import snm_from_files  # noqa: E402

STEP = 1e-3
CLOSED = 1e-3

# An open forcing path must stay far below the smallest current in the cell.
# At ss -40 C the nominal cell's pass gate leaks about 90 aA in hold, while
# 1e20 ohm passes at most 6 zA at 0.6 V.
OPEN = 1e20

# gmin 1e-15 S still carried seven times the cell's bitline leakage at ss
# -40 C, while 1e-18 S agreed with 1e-21 S within 1 %, so every analysis
# runs at 1e-18 S.
GMIN = 1e-18
DONE = "cell bench sweeps done"

# sweep order: (file, forced node, read node)
SWEEPS = [
    ("hold_forward", "q", "qb"),
    ("hold_reverse", "qb", "q"),
    ("read_forward", "q", "qb"),
    ("read_reverse", "qb", "q"),
]


def progress(message):
    print(f"cell bench: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def deck(header, netlist, vdd):
    lines = [
        "* bitcell butterfly curves, hold then read",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".options gmin={GMIN:g}",
        "",
        f"vsupply vdd 0 {vdd}",
        "vwl wl 0 0",
        "vbl bl 0 0",
        f"vblb blb 0 {vdd}",
        "xcell bl blb wl vdd 0 vdd 0 q qb bitcell",
        "",
        "vforce_q force_q 0 0",
        f"rforce_q force_q q {OPEN:g}",
        "vforce_qb force_qb 0 0",
        f"rforce_qb force_qb qb {OPEN:g}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, forced, _ in SWEEPS:
        # switch the bitcell to read after both hold sweeps
        if name == "read_forward":
            lines += [f"alter @vwl[dc] = {vdd}", f"alter @vbl[dc] = {vdd}"]
        lines += [
            f"alter rforce_{forced} = {CLOSED:g}",
            f"dc vforce_{forced} 0 {vdd} {STEP:g}",
            f"alter rforce_{forced} = {OPEN:g}",
        ]

    # Write every curve from its own plot, so a sweep that made no plot
    # leaves its file missing instead of repeating an earlier one.
    for index, (name, _, read) in enumerate(SWEEPS, start=1):
        lines.append(f"wrdata {name}.txt dc{index}.v({read})")
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def check_log(log, text):
    bad = [line.strip() for line in text.splitlines()
           if any(word in line.lower() for word in ("error", "abort", "too small", "singular", "fatal"))]
    if bad:
        fail(f"ngspice reported: {bad[0]} (see {log})")
    if DONE not in text:
        fail(f"ngspice stopped before the end of its control block (see {log})")


def check_curve(path, vdd):
    points = round(vdd / STEP) + 1
    sweep, _ = read_sweep(path)
    if sweep.size != points or abs(sweep[0]) > STEP / 10 or abs(sweep[-1] - vdd) > STEP / 10:
        raise CurveError(f"{path}: {sweep.size} points from {sweep[0]:g} to {sweep[-1]:g} V, "
                         f"expected {points} from 0 to {vdd:g} V")


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED", "")
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        fail(f"environment variable {error.args[0]} is not set")
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    for path in (header, netlist):
        if not path.is_file():
            fail(f"{path} is missing")
    sample = f"sample {seed}" if seed else "nominal"
    progress(f"{corner} {sample}, VDD {vdd:g} V")

    # write the deck
    deck_path = folder / "cell.sp"
    log = folder / "cell.log"
    deck_path.write_text(deck(header, netlist, vdd))
    for name, _, _ in SWEEPS:
        (folder / f"{name}.txt").unlink(missing_ok=True)

    # run four sweeps in one ngspice
    progress(f"running ngspice on {deck_path.name}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        fail(f"cannot start ngspice: {error}")
    log.write_text(done.stdout)
    if done.returncode != 0:
        fail(f"ngspice exited with code {done.returncode} (see {log})")
    check_log(log, done.stdout)

    # find both margins
    margins = {}
    try:
        for condition in ("hold", "read"):
            forward = folder / f"{condition}_forward.txt"
            reverse = folder / f"{condition}_reverse.txt"
            check_curve(forward, vdd)
            check_curve(reverse, vdd)
            result = snm_from_files(forward, reverse)
            progress(f"{condition}: low lobe {result.low_lobe * 1e3:.3f} mV, "
                     f"high lobe {result.high_lobe * 1e3:.3f} mV")
            margins[condition] = result.snm
    except CurveError as error:
        fail(str(error))

    print(f"hold_snm_mv = {margins['hold'] * 1e3:.4f}")
    print(f"read_snm_mv = {margins['read'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
