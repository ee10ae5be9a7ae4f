#!/usr/bin/env python3
# Table I of the study

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import runs  # noqa: E402
from sustainbitcells.analysis import goals  # noqa: E402

CONFIG = "signoff/sram16x16.toml"
BENCHES = {"bitcell_minl": "cell_minl", "bitcell": "cell", "bitcell_ratio": "cell_ratio"}
SCHEMES = {"bitcell_minl": "none", "bitcell": "uniform", "bitcell_ratio": "cell-ratio"}
CORNERS = ("tt", "ss", "ff")
SAMPLES = 40
NEEDED = ("write_boost_mv", "iread_log", "ileak_log", "pstat_pw", "read_snm_mv", "hold_snm_mv")
LINE = re.compile(r"^(\w+) = (\S+)$")


def progress(message):
    print(f"table1: {message}", flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def lef_area(cell):
    path = ROOT / "build" / "lef" / f"{cell}.lef"
    match = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text() if path.exists() else "", re.M)
    if not match:
        fail(f"{path} is missing or has no SIZE line; run make layouts")
    return float(match[1]) * float(match[2])


def simulate(bench, corner):
    """Run one bench over the mismatch samples of one corner and return the figures of each sample."""
    progress(f"signoff sim {CONFIG} {bench} --corner {corner} --samples {SAMPLES}")
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(SAMPLES)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"signoff sim {bench} at {corner} exited {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    folder = ROOT / "build" / "signoff" / f"sram16x16.sim.{bench}" / "spec" / bench
    samples = []
    for seed in range(1, SAMPLES + 1):
        log = folder / f"{corner}_sample_{seed}" / "command.log"
        if not log.is_file():
            fail(f"{log} is missing")
        figures = {}
        for line in log.read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
        missing = [name for name in NEEDED if name not in figures]
        if missing:
            fail(f"{log}: no {', '.join(missing)}")
        samples.append(figures)
    return samples


def columns(samples):
    found = goals.corner_goals(samples)
    missing = [name for name in ("write_boost_4sigma", "read_to_leak_4sigma") if name not in found]
    if missing:
        fail(f"no {', '.join(missing)} from the samples")
    return {"boost_4sigma_mv": found["write_boost_4sigma"], "iread_4sigma_na": found["iread_4sigma_na"],
            "pstat_pw": sum(sample["pstat_pw"] for sample in samples) / len(samples),
            "cells_per_bitline": found["read_to_leak_4sigma"] * goals.LEAKING_CELLS / 10,
            "read_snm_4sigma_mv": found["read_snm_4sigma"], "hold_snm_4sigma_mv": found["hold_snm_4sigma"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the bitcell bench on the three cells and write Table I")
    parser.add_argument("--out", default="doc/study/table1.rst")
    args = parser.parse_args(argv)
    commit = runs.design_commit(ROOT)

    # run every cell at every corner
    base_area = lef_area("bitcell_minl")
    rows = []
    for cell, bench in BENCHES.items():
        overhead = lef_area(cell) / base_area - 1
        for corner in CORNERS:
            found = columns(simulate(bench, corner))
            progress(f"{cell} {corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in found.items()))
            rows.append((cell, corner, overhead, found))

    # write the table
    today = datetime.date.today().isoformat()
    lines = [f".. Written by sizing/table1.py on {today} from the extracted cells of commit {commit},",
             f"   {SAMPLES} mismatch samples at each corner; run make study to renew it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Scheme", "     - Corner", "     - Area overhead",
             "     - Least WL boost, 4 sigma (mV)", "     - Read current, 4 sigma (nA)",
             "     - Static power, mean (pW)", "     - Cells per bitline", "     - Read SNM, 4 sigma (mV)",
             "     - Hold SNM, 4 sigma (mV)"]
    for cell, corner, overhead, found in rows:
        lines += [f"   * - {cell}", f"     - {SCHEMES[cell]}", f"     - {corner}", f"     - {overhead:.1%}",
                  f"     - {found['boost_4sigma_mv']:.0f}", f"     - {found['iread_4sigma_na']:.3g}",
                  f"     - {found['pstat_pw']:.3g}", f"     - {found['cells_per_bitline']:.3g}",
                  f"     - {found['read_snm_4sigma_mv']:.0f}", f"     - {found['hold_snm_4sigma_mv']:.0f}"]
    (ROOT / args.out).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
