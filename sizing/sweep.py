#!/usr/bin/env python3
# Bitcell sizing sweep

import argparse
import csv
import datetime
import functools
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, replace
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import bitcell, models, schematic, sizing  # noqa: E402
from sustainbitcells.analysis import goals as spec  # noqa: E402

VDD = 0.6
SAMPLES = 40

# process and temperature of each corner; the schematic has no parasitics,
# so R and C do not enter
CORNERS = {
    "tt": ("tt", 27), "ss": ("ss", -40), "ff": ("ff", 125),
    "sf_cold": ("sf", -40), "sf_hot": ("sf", 125), "fs_cold": ("fs", -40), "fs_hot": ("fs", 125),
}
SPEC_CORNERS = ("tt", "ss", "ff")
FIGURES = ("hold_snm_mv", "read_snm_mv", "write_boost_mv", "write_boost_dc_mv", "iread_log", "ileak_log",
           "read_to_leak", "pstat_pw")


@dataclass(frozen=True)
class Point:
    scheme: str
    upsize: float
    sizes: sizing.Sizes
    extracted: bool = False

    @property
    def key(self):
        s = self.sizes
        return (("extracted_" if self.extracted else "")
                + f"{self.scheme}_{self.upsize:.3f}_pd{s.w_pd:.2f}x{s.l_pd:.3f}_pu{s.w_pu:.2f}x{s.l_pu:.3f}"
                  f"_pg{s.w_pg:.2f}x{s.l_pg:.3f}")


def progress(message):
    print(f"sweep: {message}", flush=True)


@functools.cache
def base_sizes():
    return sizing.load()["bitcell_minl"]


def point(scheme, upsize, base=None, **widths):
    base = replace(base or base_sizes(), **widths)
    if scheme == "uniform":
        sizes = bitcell.uniform_upsize(base, upsize)
    elif scheme == "cell-ratio":
        sizes = replace(base, l_pg=round(base.l_pg + upsize, 3))
    else:
        raise ValueError(f"unknown scheme {scheme}")
    return Point(scheme, round(upsize, 3), sizes)


def area_ratio(sizes):
    return bitcell.footprint(sizes)[2] / bitcell.footprint(base_sizes())[2]


# netlists and headers

def write_netlist(point, folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "bitcell.spice"
    if target.exists():
        return target
    sheet = folder / "bitcell.sch"
    sheet.write_text(schematic.variant(schematic.TEMPLATE.read_text(), "bitcell", point.sizes))
    return schematic.netlist("bitcell", folder, schematic_path=sheet)


def write_header(folder, corner, seed):
    process, temp = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text(models.header(process, temp, VDD, seed))
    return header


def run_sample(netlist, folder, corner, seed):
    """Run the bench on one sample in its own folder and return its figures, or the reason it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder, corner, seed)
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=CORNERS[corner][0],
                       SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP=str(CORNERS[corner][1]), SIGNOFF_SEED=str(seed),
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cell.py"), "bitcell", "--skip-snm-check"],
                          env=environment, capture_output=True, text=True)
    (folder / "bench.err").write_text(done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)

    # keep what a failed run printed before it stopped, marked as failed
    if done.returncode != 0:
        reason = [line for line in done.stderr.splitlines() if "FAILED" in line]
        figures["failed"] = reason[-1] if reason else f"exit {done.returncode}"
        return figures
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        figures["failed"] = f"bench printed no {', '.join(missing)}"
    return figures


def extracted_netlist(entry, folder):
    """Draw one point and extract it as signoff does, in a copy of the project, and return the netlist."""
    copy = folder / "project"
    target = copy / "build" / "extracted" / "bitcell.spice"
    if target.exists():
        return target
    if copy.exists():
        shutil.rmtree(copy)
    for part in ("sustainbitcells", "xschem", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "sizing").mkdir()
    sizes = sizing.load()
    lines = []
    for cell, chosen in (("bitcell_minl", sizes["bitcell_minl"]), ("bitcell", entry.sizes),
                         ("bitcell_ratio", sizes["bitcell_ratio"])):
        lines += sizing_entry(cell, entry.scheme, chosen, f"sweep point {entry.key}")
    (copy / "sizing" / "sizing.toml").write_text("\n".join(lines) + "\n")
    for command in ([sys.executable, "-m", "sustainbitcells.schematic", "bitcell"],
                    [sys.executable, "-m", "sustainbitcells.build", "bitcell", "tapstrap"],
                    ["signoff", "extract", "signoff/sram16x16.toml", "bitcell"]):
        done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        if done.returncode != 0 or (command[0] == "signoff" and not target.exists()):
            raise RuntimeError(f"{' '.join(command)} failed on {entry.key}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return target


# results store

class Store:
    """Sample results kept in a JSON-lines file, so an interrupted sweep resumes."""

    def __init__(self, path):
        self.path = Path(path)
        self.results = {}
        if self.path.exists():
            for line in self.path.read_text().splitlines():
                entry = json.loads(line)
                self.results[(entry["point"], entry["corner"], entry["seed"])] = entry["figures"]

    def add(self, point_key, corner, seed, figures):
        self.results[(point_key, corner, seed)] = figures
        with self.path.open("a") as handle:
            handle.write(json.dumps({"point": point_key, "corner": corner, "seed": seed, "figures": figures}) + "\n")

    def samples(self, point_key, corner, seeds):
        return [self.results.get((point_key, corner, seed)) for seed in seeds]


def run_points(points, corners, seeds, store, work, workers):
    """Run every sample not in the store yet, on the schematic or on the extracted layout."""
    tasks = []
    for entry in points:
        key = entry.key
        netlist = extracted_netlist(entry, work / key) if entry.extracted else write_netlist(entry, work / key)
        for corner in corners:
            for seed in seeds:
                if (key, corner, seed) not in store.results:
                    tasks.append((key, netlist, corner, seed))
    if not tasks:
        return
    progress(f"{len(tasks)} bench runs on {workers} workers")
    started = time.time()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_sample, netlist, work / key / f"{corner}_{seed}", corner, seed):
                   (key, corner, seed) for key, netlist, corner, seed in tasks}
        for count, future in enumerate(as_completed(futures), start=1):
            key, corner, seed = futures[future]
            figures = future.result()
            store.add(key, corner, seed, figures)
            if "failed" in figures:
                progress(f"{key} {corner} seed {seed}: {figures['failed']}")
            if count % 50 == 0 or count == len(tasks):
                elapsed = time.time() - started
                progress(f"{count} of {len(tasks)} runs, {elapsed:.0f} s")


# statistics and the pick

def corner_summary(store, entry, corner, seeds):
    samples = store.samples(entry.key, corner, seeds)
    if not all(samples):
        return None
    return spec.corner_goals(samples)


def point_misses(store, entry, corners, seeds, margins=None):
    """Return {corner: misses} of a point, with margins per goal where the seed sets gave them."""
    found = {}
    for corner in corners:
        summary = corner_summary(store, entry, corner, seeds)
        if summary is None:
            found[corner] = ["not run"]
            continue
        found[corner] = spec.misses(summary, scatter=(margins or {}).get(corner))
    if area_ratio(entry.sizes) > spec.AREA_RATIO_MAX:
        found["area"] = [f"area ratio {area_ratio(entry.sizes):.4f} over {spec.AREA_RATIO_MAX}"]
    return {corner: missed for corner, missed in found.items() if missed}


def kinds(misses):
    """Return the (corner, goal) pairs of a point's misses, without their figures."""
    found = set()
    for corner, messages in misses.items():
        for message in messages:
            words = []
            for word in message.split():
                if word[0].isdigit() or word[0] == "-" or word == "not":
                    break
                words.append(word)
            found.add((corner, " ".join(words)))
    return found


def unreachable(store, members, seeds):
    """Return the misses that every point of a scheme within the area row shares."""
    within = [entry for entry in members if area_ratio(entry.sizes) <= spec.AREA_RATIO_MAX]
    shared = None
    for entry in within:
        found = kinds(point_misses(store, entry, SPEC_CORNERS, seeds))
        shared = found if shared is None else shared & found
    return shared or set()


def meets(store, entry, seeds, allowed, margins=None):
    return kinds(point_misses(store, entry, SPEC_CORNERS, seeds, margins)) <= allowed


def seed_sets(count):
    return [list(range(1 + SAMPLES * index, 1 + SAMPLES * (index + 1))) for index in range(count)]


def scatter_margins(store, entry, corners, sets):
    """Return {corner: {goal: two standard deviations over the seed sets}}."""
    margins = {}
    for corner in corners:
        per_set = [corner_summary(store, entry, corner, seeds) for seeds in sets]
        if any(summary is None for summary in per_set):
            continue
        margins[corner] = {goal: 2 * value for goal, value in spec.seed_scatter(per_set).items()
                           if goal != "read_to_leak_4sigma"}
    return margins


def table_rows(points, store, seeds):
    rows = []
    for entry in points:
        for corner in CORNERS:
            summary = corner_summary(store, entry, corner, seeds)
            if summary is None:
                continue
            row = {"scheme": entry.scheme, "upsize_um": entry.upsize,
                   "netlist": "extracted" if entry.extracted else "schematic",
                   **{name: value for name, value in asdict(entry.sizes).items()},
                   "area_ratio": round(area_ratio(entry.sizes), 4), "corner": corner}
            for name in ("samples", "failed", "read_snm_4sigma", "hold_snm_4sigma", "write_boost_4sigma",
                         "read_to_leak_4sigma", "iread_4sigma_na", "read_snm_mean", "hold_snm_mean",
                         "write_boost_mean"):
                value = summary.get(name, "")
                row[name] = f"{value:.4g}" if isinstance(value, float) else value
            row["misses"] = "; ".join(spec.misses(summary))
            rows.append(row)
    return rows


def write_csv(rows, path, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot(points, store, seeds, path, picks):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    goals_shown = [("read_snm_4sigma", "read SNM, mean - 4 sigma (mV)", spec.READ_SNM_MIN),
                   ("hold_snm_4sigma", "hold SNM, mean - 4 sigma (mV)", spec.HOLD_SNM_MIN),
                   ("write_boost_4sigma", "write boost, mean + 4 sigma (mV)", spec.BOOST_WINDOW)]
    schemes = sorted({entry.scheme for entry in points}, reverse=True)
    figure, axes = plt.subplots(len(goals_shown), len(schemes), figsize=(4.2 * len(schemes), 8.5), squeeze=False,
                                sharex="col")
    for column, scheme in enumerate(schemes):
        members = sorted((entry for entry in points if entry.scheme == scheme and not entry.extracted),
                         key=lambda entry: entry.upsize)
        plain = [entry for entry in members if entry.sizes == point(scheme, entry.upsize).sizes]
        variants = [entry for entry in members if entry not in plain]
        for row, (goal, label, limit) in enumerate(goals_shown):
            axis = axes[row][column]
            for corner in CORNERS:
                xs, ys = [], []
                for entry in plain:
                    summary = corner_summary(store, entry, corner, seeds)
                    if summary and goal in summary:
                        xs.append(entry.upsize * 1e3)
                        ys.append(summary[goal])
                style = "-o" if corner in SPEC_CORNERS else "--."
                line, = axis.plot(xs, ys, style, markersize=3, linewidth=1, label=corner)

                # mark the width and length variants of the scheme apart from its line
                for entry in variants:
                    summary = corner_summary(store, entry, corner, seeds)
                    if summary and goal in summary:
                        axis.plot(entry.upsize * 1e3, summary[goal], "x", color=line.get_color(), markersize=5)
            axis.axhline(limit, color="black", linewidth=0.8)
            if scheme in picks and picks[scheme]:
                axis.axvline(picks[scheme].upsize * 1e3, color="grey", linestyle=":", linewidth=1)
            axis.set_ylabel(label, fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
        axes[0][column].set_title(f"{scheme} upsize", fontsize=9)
        axes[-1][column].set_xlabel("dL (nm)" if scheme == "uniform" else "dLa (nm)", fontsize=8)
    axes[0][0].legend(fontsize=6, ncol=2, title="x: longer pull-up or wider pull-down", title_fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# phases

def coarse_points():
    return ([point("uniform", upsize) for upsize in (0.0, 0.02, 0.04, 0.06, 0.08, 0.10, 0.15, 0.20)]
            + [point("cell-ratio", upsize) for upsize in (0.0, 0.05, 0.10, 0.15, 0.20, 0.30)])


def added_points():
    """Return the points added after the first runs: the 5 nm grid up to the extracted pick, and the
    variants that try a longer pull-up and a wider pull-down on the skewed corners."""
    return ([point("uniform", upsize) for upsize in (0.065, 0.07, 0.075)]
            + [point("uniform", 0.05, l_pu=0.40), point("uniform", 0.05, w_pd=0.50),
               point("uniform", 0.04, l_pu=0.40)])


def refined_points(store, coarse, seeds):
    """Return the 5 nm points between each scheme's last coarse point that misses and the first that meets."""
    found = []
    for scheme in ("uniform", "cell-ratio"):
        members = sorted((entry for entry in coarse if entry.scheme == scheme), key=lambda entry: entry.upsize)
        allowed = unreachable(store, members, seeds)
        meeting = [entry for entry in members if meets(store, entry, seeds, allowed)]
        if not meeting:
            continue
        first = meeting[0]
        below = [entry for entry in members if entry.upsize < first.upsize]
        if not below:
            continue
        start = below[-1].upsize
        steps = round((first.upsize - start) / 0.005)
        found += [point(scheme, start + 0.005 * step) for step in range(1, steps)]
    return found


def sizing_entry(cell, scheme, sizes, reason):
    lines = ["", f"[{cell}]", f'scheme = "{scheme}"', f'reason = "{reason}"']
    lines += [f"{key} = {value:g}" for key, value in asdict(sizes).items()]
    return lines


def write_sizing(path, picks, reasons, allowed, today):
    """Write the sizing file from the picks of both schemes."""
    lines = ["# Bitcell sizes", "#",
             f"# Written by sizing/sweep.py on {today} from the picks it reports; run make",
             "# sweep to renew it. Lengths and widths are in um on the 5 nm grid."]
    lines += sizing_entry("bitcell_minl", "none", base_sizes(), "every length least, the reference of the area row")
    for cell, scheme, label in (("bitcell", "uniform", "dL"), ("bitcell_ratio", "cell-ratio", "dLa")):
        chosen = picks[scheme]
        if chosen is None:
            raise ValueError(f"the {scheme} scheme has no pick, so the sizing file is left as it is")
        margin = max([spec.MARGIN_MV] + [value for found in reasons[scheme].values() for value in found.values()])
        rows = "every row"
        if allowed[scheme]:
            missed = " and ".join(f"{goal} at {corner}" for corner, goal in sorted(allowed[scheme]))
            rows = f"every row but {missed}, which no point of the scheme within the area row meets,"
        where = "on the schematic and on its extracted layout" if scheme == "uniform" else "on the schematic"
        reason = (f"least {label} = {chosen.upsize:g} um of the {scheme} scheme that meets {rows} at tt, ss and ff "
                  f"over 40 samples {where}, with a margin on each goal of the larger of 12 mV and two seed-set "
                  f"sigmas of that goal (at most {margin:.1f} mV), the 4 sigma write need under "
                  f"{spec.BOOST_WINDOW} mV by that margin; area ratio {area_ratio(chosen.sizes):.4f}")
        lines += sizing_entry(cell, scheme, chosen.sizes, reason)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the bitcell lengths over corners and mismatch, and pick them")
    parser.add_argument("--work", default="build/sweep", help="run folders and the results store")
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--sets", type=int, default=5, help="seed sets of 40 samples at each scheme's pick")
    parser.add_argument("--csv", default="sizing/sweep.csv")
    parser.add_argument("--plot", default="doc/study/sizing_sweep.png")
    parser.add_argument("--write-sizing", action="store_true", help="write sizing/sizing.toml from the picks")
    parser.add_argument("--extra", default="", help="more points, such as uniform:0.07 or uniform:0.07:w_pu=0.5")
    args = parser.parse_args(argv)

    work = (ROOT / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    store = Store(work / "results.jsonl")
    sets = seed_sets(args.sets)
    first_set = sets[0]

    # coarse grid, then the 5 nm grid where each scheme starts to meet the specification
    coarse = coarse_points()
    points = coarse + added_points()
    for item in filter(None, args.extra.split(",")):
        scheme, upsize, *widths = item.split(":")
        points.append(point(scheme, float(upsize), **{key: float(value) for key, value in
                                                    (width.split("=") for width in widths)}))
    run_points(points, CORNERS, first_set, store, work, args.workers)
    fine = refined_points(store, coarse, first_set)
    run_points(fine, CORNERS, first_set, store, work, args.workers)
    points += [entry for entry in fine if entry.key not in {known.key for known in points}]

    # Pick, for each scheme, the point of least area that meets every row of
    # the specification within the area row, preferring points that also meet
    # more skewed corners, then hold it against the seed-set scatter.
    picks, reasons, allowed, drawn_points = {}, {}, {}, []
    skewed = [corner for corner in CORNERS if corner not in SPEC_CORNERS]
    for scheme in ("uniform", "cell-ratio"):
        members = [entry for entry in points if entry.scheme == scheme]
        allowed[scheme] = unreachable(store, members, first_set)
        candidates = [entry for entry in members if meets(store, entry, first_set, allowed[scheme])]
        candidates.sort(key=lambda entry: (len(point_misses(store, entry, skewed, first_set)),
                                           area_ratio(entry.sizes)))
        picks[scheme] = None
        for candidate in candidates:

            # screen the uniform candidate on its extracted layout with the first seed set
            drawn = replace(candidate, extracted=True)
            if scheme == "uniform":
                run_points([drawn], SPEC_CORNERS, first_set, store, work, args.workers)
                missed = point_misses(store, drawn, SPEC_CORNERS, first_set)
                if kinds(missed) - allowed[scheme]:
                    progress(f"{drawn.key}: misses {missed} before any seed-set margin")
                    drawn_points.append(drawn)
                    continue

            run_points([candidate], SPEC_CORNERS, [seed for seeds in sets[1:] for seed in seeds], store, work,
                       args.workers)
            margins = scatter_margins(store, candidate, SPEC_CORNERS, sets)
            missed = point_misses(store, candidate, SPEC_CORNERS, first_set, margins)
            progress(f"{candidate.key}: two seed-set sigmas {margins}; "
                     + (f"misses {missed}" if missed else "meets every row with that margin")
                     + (f"; no point of the scheme within the area row meets {sorted(allowed[scheme])}"
                        if allowed[scheme] else ""))
            if not kinds(missed) <= allowed[scheme]:
                continue

            # confirm the uniform candidate on its extracted layout over the same seed sets
            if scheme == "uniform":
                drawn_points.append(drawn)
                run_points([drawn], SPEC_CORNERS, [seed for seeds in sets for seed in seeds], store, work,
                           args.workers)
                drawn_margins = scatter_margins(store, drawn, SPEC_CORNERS, sets)
                missed = point_misses(store, drawn, SPEC_CORNERS, first_set, drawn_margins)
                progress(f"{drawn.key}: two seed-set sigmas {drawn_margins}; "
                         + (f"misses {missed}" if missed else "meets every row with that margin"))
                if kinds(missed) - allowed[scheme]:
                    continue
                margins = {corner: {goal: max(value, drawn_margins.get(corner, {}).get(goal, 0.0))
                                    for goal, value in found.items()} for corner, found in margins.items()}
            picks[scheme], reasons[scheme] = candidate, margins
            break

    # report every point and write the table and the plot
    for entry in sorted(points, key=lambda entry: (entry.scheme, entry.upsize)):
        missed = point_misses(store, entry, CORNERS, first_set)
        progress(f"{entry.key} area {area_ratio(entry.sizes):.4f}: "
                 + ("; ".join(f"{corner} {', '.join(found)}" for corner, found in missed.items())
                    if missed else "meets every row at every corner"))
    today = datetime.date.today().isoformat()
    note = (f"Written by sizing/sweep.py on {today}: 4 sigma goals of each point and corner over seeds 1 to "
            f"{SAMPLES}, schematic netlists, bench cell without the N-curve SNM")
    write_csv(table_rows(points + drawn_points, store, first_set), ROOT / args.csv, note)
    plot(points, store, first_set, ROOT / args.plot, picks)
    for scheme, chosen in picks.items():
        progress(f"pick of the {scheme} scheme: {chosen.key if chosen else 'none meets the specification'}")
    if args.write_sizing:
        write_sizing(sizing.SIZING_FILE, picks, reasons, allowed, today)
        progress(f"wrote {sizing.SIZING_FILE.relative_to(ROOT)}")
    (ROOT / "sizing" / "sweep_picks.json").write_text(json.dumps(
        {"written_by": f"sizing/sweep.py on {today}; two seed-set sigmas of each goal at each corner"} | {scheme: (asdict(chosen.sizes) | {"upsize": chosen.upsize, "margins": reasons[scheme],
                                          "unreachable": sorted(allowed[scheme]),
                                          "area_ratio": area_ratio(chosen.sizes)})
         if chosen else None for scheme, chosen in picks.items()}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
