#!/usr/bin/env python3
# Bench cell of two commits on the same samples

import argparse
import cProfile
import json
import os
import pstats
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SAMPLES = Path("build/signoff/sram16x16/spec/cell")
CORNERS = ["tt", "ss", "ff", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]

# figures found by a search, with its resolution; every other figure must match as printed
RESOLUTION = {"snm_gap_mv": 0.5, "write_boost_mv": 1.0, "write_boost_dc_mv": 1.0}
LOBE_RESOLUTION = 0.5
NEED_RESOLUTION = 1.0

LOBES = re.compile(r"^cell bench: (hold|read): butterfly lobes (\S+) and (\S+) mV, N-curve lobes (\S+) and (\S+) mV$")
NEEDS = re.compile(r"^cell bench: write boost of Q and QB: DC (\S+) and (\S+) mV, in the window (\S+) and (\S+) mV$")

# group of each method of benches/cell.py, before and after the narrowed searches
GROUPS = {"butterfly": "butterflies", "noise_lobes": "noise lobes", "written_tran": "transient write search",
          "written_dc": "DC write search", "currents": "currents and read margins",
          "read_margins": "currents and read margins"}


class CompareError(RuntimeError):
    pass


def progress(message):
    print(f"compare_cell: {message}", file=sys.stderr, flush=True)


# run the bench as signoff does
def environment(sample, folder):
    header = (sample / "header.spice").read_text()
    found = re.search(r"(?m)^\.param vdd=(\S+)$", header)
    if not found:
        raise CompareError(f"{sample}/header.spice sets no vdd")
    corner, seed = sample.name.split("_sample_")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text((sample / name).read_text())
    return dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_CORNER=corner, SIGNOFF_SEED=seed, SIGNOFF_VDD=found[1],
                SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"))


def run_one(root, sample, folder):
    settings = environment(sample, folder)
    start = time.perf_counter()
    done = subprocess.run([sys.executable, "benches/cell.py", "bitcell"], cwd=root, env=settings,
                          capture_output=True, text=True)
    span = time.perf_counter() - start
    (folder / "figures.txt").write_text(done.stdout)
    (folder / "progress.txt").write_text(done.stderr)
    (folder / "result.json").write_text(json.dumps({"exit": done.returncode, "seconds": span}))
    return done.returncode


def run(root, out, samples, corners, seeds, jobs):
    tasks = [(samples / f"{corner}_sample_{seed}", out / f"{corner}_{seed}") for corner in corners for seed in seeds]
    missing = [str(sample) for sample, _ in tasks if not (sample / "cells.spice").is_file()]
    if missing:
        raise CompareError(f"{len(missing)} sample folders hold no cells.spice, the first {missing[0]}")
    progress(f"running {len(tasks)} samples of {root} on {jobs} workers")
    with ThreadPoolExecutor(jobs) as pool:
        codes = list(pool.map(lambda task: run_one(root, *task), tasks))
    failed = sum(code != 0 for code in codes)
    progress(f"{len(tasks) - failed} of {len(tasks)} runs finished")
    return failed


# read one finished run
def read_run(folder):
    result = folder / "result.json"
    if not result.is_file():
        raise CompareError(f"{folder}: no result.json, the run did not finish")
    outcome = json.loads(result.read_text())
    if outcome.get("exit") != 0:
        raise CompareError(f"{folder}: the bench exited with {outcome.get('exit')}")
    figures = {}
    for line in (folder / "figures.txt").read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if not separator or not re.fullmatch(r"[a-z_0-9]+", name):
            raise CompareError(f"{folder}: a line that is no figure: {line!r}")
        figures[name] = float(value)
    lobes, needs = {}, None
    for line in (folder / "progress.txt").read_text().splitlines():
        if match := LOBES.match(line):
            lobes[match[1]] = tuple(float(value) for value in match.groups()[3:])
        elif match := NEEDS.match(line):
            needs = tuple(float(value) for value in match.groups())
    if set(lobes) != {"hold", "read"} or needs is None:
        raise CompareError(f"{folder}: the progress lines hold no N-curve lobes or write needs")
    fallbacks = sum("so the full bracket is searched" in line for line in (folder / "progress.txt").open())
    return {"figures": figures, "lobes": lobes, "needs": needs, "seconds": float(outcome["seconds"]),
            "fallbacks": fallbacks}


def compare_sample(before, after):
    """Return the differences of two runs of one sample: {name: |difference|}, and a list of misses."""
    misses, differences = [], {}
    if set(before["figures"]) != set(after["figures"]):
        misses.append(f"figures differ: {sorted(set(before['figures']) ^ set(after['figures']))}")
        return differences, misses
    for name, value in before["figures"].items():
        gap = abs(value - after["figures"][name])
        differences[name] = gap
        limit = RESOLUTION.get(name, 0.0)
        if gap > limit * (1 + 1e-9):
            misses.append(f"{name} {value:g} against {after['figures'][name]:g}, apart by more than {limit:g}")
    for condition in ("hold", "read"):
        for index, (first, second) in enumerate(zip(before["lobes"][condition], after["lobes"][condition])):
            name = f"{condition} N-curve lobe {index}"
            differences[name] = abs(first - second)
            if differences[name] > LOBE_RESOLUTION * (1 + 1e-9):
                misses.append(f"{name} {first:g} against {second:g} mV")
    for index, (first, second) in enumerate(zip(before["needs"], after["needs"])):
        name = ("DC need of Q", "DC need of QB", "transient need of Q", "transient need of QB")[index]
        differences[name] = abs(first - second)
        if differences[name] > NEED_RESOLUTION:
            misses.append(f"{name} {first:g} against {second:g} mV")
    return differences, misses


def compare(before, after, corners, seeds):
    """Compare every sample of two output folders, print a table per corner, and return the count of misses."""
    print("| corner | samples | figures equal as printed | largest difference of a searched figure "
          "| full-bracket searches after | bench seconds before | after |")
    print("|---|---|---|---|---|---|---|")
    misses = 0
    for corner in corners:
        largest, equal, total, fallbacks, spans = {}, 0, 0, 0, ([], [])
        for seed in seeds:
            first, second = (read_run(folder / f"{corner}_{seed}") for folder in (before, after))
            differences, found = compare_sample(first, second)
            for miss in found:
                print(f"MISS {corner} sample {seed}: {miss}", file=sys.stderr)
            misses += len(found)
            for name, gap in differences.items():
                if name in RESOLUTION or "lobe" in name or "need" in name:
                    largest[name] = max(largest.get(name, 0.0), gap)
                else:
                    total += 1
                    equal += gap == 0.0
            fallbacks += second["fallbacks"]
            spans[0].append(first["seconds"])
            spans[1].append(second["seconds"])
        searched = ", ".join(f"{name} {gap:.3g}" for name, gap in largest.items() if gap > 0) or "none"
        print(f"| {corner} | {len(seeds)} | {equal} of {total} | {searched} | {fallbacks} "
              f"| {sum(spans[0]):.0f} | {sum(spans[1]):.0f} |")
    return misses


# one sample under the profiler
def profile(root, sample, folder):
    settings = environment(sample, folder)
    script = (f"import cProfile, runpy, sys; sys.argv = ['cell.py', 'bitcell']; "
              f"cProfile.run('runpy.run_path(\"benches/cell.py\", run_name=\"__main__\")', {str(folder / 'cell.prof')!r})")
    start = time.perf_counter()
    done = subprocess.run([sys.executable, "-c", script], cwd=root, env=settings, capture_output=True, text=True)
    wall = time.perf_counter() - start
    if done.returncode != 0:
        raise CompareError(f"the profiled bench failed: {done.stderr[-500:]}")
    stats = pstats.Stats(str(folder / "cell.prof"))
    groups = {}
    for (filename, _, function), row in stats.stats.items():
        if filename.endswith("benches/cell.py") and function in GROUPS:
            groups[GROUPS[function]] = groups.get(GROUPS[function], 0.0) + row[3]
    groups["whole run, wall"] = wall
    return groups


def main():
    parser = argparse.ArgumentParser(description="bench cell of two commits on the same samples")
    sub = parser.add_subparsers(dest="action", required=True)
    running = sub.add_parser("run")
    running.add_argument("root", type=Path)
    running.add_argument("out", type=Path)
    running.add_argument("--jobs", type=int, default=2)
    comparing = sub.add_parser("compare")
    comparing.add_argument("before", type=Path)
    comparing.add_argument("after", type=Path)
    profiling = sub.add_parser("profile")
    profiling.add_argument("root", type=Path)
    profiling.add_argument("out", type=Path)
    profiling.add_argument("--repeat", type=int, default=3)
    for each in (running, comparing, profiling):
        each.add_argument("--samples", type=Path, default=SAMPLES)
        each.add_argument("--corners", nargs="+", default=CORNERS)
        each.add_argument("--seeds", type=int, default=40)
    args = parser.parse_args()
    seeds = list(range(1, args.seeds + 1))
    try:
        if args.action == "run":
            sys.exit(1 if run(args.root.resolve(), args.out.resolve(), args.samples.resolve(), args.corners, seeds,
                              args.jobs) else 0)
        if args.action == "compare":
            misses = compare(args.before, args.after, args.corners, seeds)
            print(f"{misses} figures apart by more than their resolution")
            sys.exit(1 if misses else 0)
        for corner in args.corners:
            runs = [profile(args.root.resolve(), args.samples.resolve() / f"{corner}_sample_1",
                            args.out.resolve() / f"{corner}_{index}") for index in range(args.repeat)]
            medians = {name: statistics.median(run[name] for run in runs) for name in runs[0]}
            print(f"{corner}: " + ", ".join(f"{name} {value:.2f} s" for name, value in medians.items()))
    except (CompareError, OSError, ValueError, KeyError) as error:
        progress(f"FAILED: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
