#!/usr/bin/env python3
# Device study of the lvt transistors

import csv
import datetime
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells.analysis.subthreshold import (SubthresholdError, current_at, dibl,  # noqa: E402
                                                   pelgrom, reference_current, sample_sigma, swing,
                                                   threshold_voltage)

FOLDER = ROOT / "build" / "study"
TABLE = ROOT / "sizing" / "device_study.csv"
PLOTS = ROOT / "doc" / "study"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
MISMATCH_PARAMETERS = LIBRARY.parent / "continuous" / "models_global.spice"

WIDTH = 0.42
LONGEST_NM = 600
LENGTH_STEP_NM = 25
VDD = 0.6
LOW_DRAIN = 0.1
TEMPERATURE = 27
GMIN = 1e-18
SAMPLES = 200

# The gate sweeps run past VDD because the slowest mismatch samples of the
# shortest nfet reach the threshold current only above 0.6 V. The nominal
# sweeps start below Vgs = 0 because the short pfet leaks about 1 nA at
# Vgs = 0, so its swing window lies at reverse gate bias.
GATE_END = 0.9
NOMINAL_START = -0.4
NOMINAL_STEP = 0.001
MISMATCH_START = 0.0
MISMATCH_STEP = 0.002

# Currents per square (W/L = 1). The swing window lies two to four decades
# below the threshold current.
WINDOW_PER_SQUARE = (1e-11, 1e-9)
THRESHOLD_PER_SQUARE = 1e-7

DELVTO_STEP = 0.02

PLOT_LIMIT = 100_000
RUN_TIMEOUT = 1800
DONE = "device study deck done"
MISSING_BIN = "could not find a valid modelname"


@dataclass(frozen=True)
class Device:
    key: str
    model: str
    least_nm: int
    polarity: int
    seed: int


DEVICES = [
    Device("nfet", "sky130_fd_pr__nfet_01v8_lvt", 150, 1, 1),
    Device("pfet", "sky130_fd_pr__pfet_01v8_lvt", 350, -1, 2),
]


class StudyError(Exception):
    """A run or extraction that failed."""


def progress(message):
    print(f"device study: {message}", flush=True)


def fail(message):
    progress(f"FAILED: {message}")
    sys.exit(1)


def lengths_nm(device):
    return list(range(device.least_nm, LONGEST_NM + 1, LENGTH_STEP_NM))


def microns(length_nm):
    return length_nm / 1000.0


def ammeter(device, length_nm, tag):
    return f"vm_{device.key}_{length_nm}_{tag}"


def instance_length(device, name):
    """Return the length in nm coded into one of the study's instance names, or None."""
    match = re.match(rf"x_{device.key}_(\d+)_", name)
    return int(match[1]) if match else None


# deck writers

def header(title, library, section, seed=None):
    options = f".options gmin={GMIN:g}" + (f" seed={seed}" if seed is not None else "")
    return [f"* {title}", f'.lib "{library}" {section}', options, f".temp {TEMPERATURE}", ""]


def control(device, begin, step, sweeps):
    """Return a control block of gate sweeps, each as (alter lines, [(file, ammeters)])."""
    sign = device.polarity
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for alters, files in sweeps:
        lines += alters
        lines.append(f"dc vgate {sign * begin:g} {sign * GATE_END:g} {sign * step:g}")
        for path, vectors in files:
            lines.append(f"wrdata {path} " + " ".join(f"i({name})" for name in vectors))
    return lines + [f"echo {DONE}", ".endc", ".end", ""]


def alter_delvto(device, lengths, value):
    return [f"alter m.x_{device.key}_{length}_high.m{device.model} delvto = {value:g}"
            for length in lengths]


def nominal_deck(device, lengths, library):
    sign = device.polarity
    lines = header(f"{device.model} gate sweeps at two drain voltages, tt {TEMPERATURE} C",
                   library, "tt")
    lines += ["vgate gate 0 0", f"vlow low 0 {sign * LOW_DRAIN:g}", f"vhigh high 0 {sign * VDD:g}", ""]
    vectors = []
    for length in lengths:
        for tag, node in (("low", "low"), ("high", "high")):
            meter = ammeter(device, length, tag)
            drain = f"d_{device.key}_{length}_{tag}"
            lines += [f"{meter} {node} {drain} 0",
                      f"x_{device.key}_{length}_{tag} {drain} gate 0 0 {device.model} "
                      f"w={WIDTH:g} l={microns(length):g}"]
            vectors.append(meter)
    lines.append("")

    # Step delvto of the high-drain devices from 0 to DELVTO_STEP, which
    # raises |Vt| of either type, to see how much of the kit's threshold
    # mismatch reaches the constant-current threshold.
    high = [ammeter(device, length, "high") for length in lengths]
    sweeps = [
        ([], [(nominal_file(device), vectors)]),
        (alter_delvto(device, lengths, 0.0), [(delvto_file(device, "zero"), high)]),
        (alter_delvto(device, lengths, sign * DELVTO_STEP), [(delvto_file(device, "step"), high)]),
    ]
    return "\n".join(lines + control(device, NOMINAL_START, NOMINAL_STEP, sweeps))


def mismatch_deck(device, lengths, library):
    sign = device.polarity
    lines = header(f"{device.model} mismatch, {SAMPLES} instances a length, tt_mm {TEMPERATURE} C",
                   library, "tt_mm", seed=device.seed)
    lines += ["vgate gate 0 0", f"vdrain drain 0 {sign * VDD:g}", ""]
    sweeps = []
    for length in lengths:
        vectors = []
        for sample in range(SAMPLES):
            meter = ammeter(device, length, f"{sample:03d}")
            drain = f"d_{device.key}_{length}_{sample:03d}"
            lines += [f"{meter} drain {drain} 0",
                      f"x_{device.key}_{length}_{sample:03d} {drain} gate 0 0 {device.model} "
                      f"w={WIDTH:g} l={microns(length):g}"]
            vectors.append(meter)
        sweeps.append((mismatch_file(device, length), vectors))
    lines.append("")
    return "\n".join(lines + control(device, MISMATCH_START, MISMATCH_STEP, [([], sweeps)]))


def nominal_file(device):
    return f"nominal_{device.key}.txt"


def delvto_file(device, tag):
    return f"delvto_{device.key}_{tag}.txt"


def mismatch_file(device, length):
    return f"mismatch_{device.key}_{length}.txt"


# ngspice runs

def start(deck_name):
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(FOLDER))
    log = open(FOLDER / f"{Path(deck_name).stem}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=FOLDER, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        log.close()
        raise StudyError(f"cannot start ngspice: {error}") from None
    return process, log


def missing_bin(text, device):
    """Return the length of the instance that ngspice found no model bin for, or None."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if MISSING_BIN not in line:
            continue
        for earlier in reversed(lines[max(0, number - 5):number]):
            match = re.search(r"\bm\.(x_\w+?)\.", earlier)
            if match and instance_length(device, match[1]) is not None:
                return instance_length(device, match[1])
        raise StudyError(f"ngspice found no model bin but named no instance of the study: {line.strip()}")
    return None


def check_log(name, text, returncode):
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"error|abort|too small|singular|fatal|interrupted", line, re.I)]
    if returncode != 0:
        raise StudyError(f"ngspice exited with code {returncode} on {name}: {bad[:1]}")
    if bad:
        raise StudyError(f"ngspice reported on {name}: {bad[0]}")
    if DONE not in text:
        raise StudyError(f"ngspice stopped before the end of the control block of {name}")


def finish(processes, deadline):
    """Return [(exit code, end time)] of runs, with None for a run ended for taking too long."""
    ends = [None] * len(processes)
    while any(end is None for end in ends):
        for index, process in enumerate(processes):
            if ends[index] is None and process.poll() is not None:
                ends[index] = (process.returncode, time.monotonic())
        if time.monotonic() > deadline:
            for index, process in enumerate(processes):
                if ends[index] is None:
                    process.kill()
                    process.wait()
                    ends[index] = (None, time.monotonic())
        time.sleep(0.2)
    return ends


def run_decks(jobs, library, no_bin):
    """Run (device, writer, deck name) jobs side by side, dropping lengths without a model bin."""
    pending = list(jobs)
    while pending:
        running = []
        try:
            for device, writer, deck_name in pending:
                lengths = [length for length in lengths_nm(device) if length not in no_bin[device.key]]
                if not lengths:
                    raise StudyError(f"no length of {device.model} has a model bin")
                (FOLDER / deck_name).write_text(writer(device, lengths, library))
                progress(f"running ngspice on {deck_name} ({len(lengths)} lengths)")
                running.append((device, writer, deck_name, time.monotonic(), *start(deck_name)))
        finally:
            # Wait for every run that was started before judging any, so that
            # a failure never leaves an ngspice behind.
            ends = finish([process for *_, process, _ in running], time.monotonic() + RUN_TIMEOUT)
            results = []
            for (device, writer, deck_name, started, _, log), (returncode, end) in zip(running, ends):
                log.close()
                results.append((device, writer, deck_name, end - started, returncode))

        pending = []
        for device, writer, deck_name, seconds, returncode in results:
            if returncode is None:
                raise StudyError(f"ngspice took over {RUN_TIMEOUT} s on {deck_name}")
            text = (FOLDER / f"{Path(deck_name).stem}.log").read_text(errors="replace")
            length = missing_bin(text, device)
            if length is not None:
                progress(f"{device.model} has no model bin at L = {microns(length):g} um, "
                         f"that length is left out")
                no_bin[device.key].add(length)
                pending.append((device, writer, deck_name))
                continue
            check_log(deck_name, text, returncode)
            progress(f"{deck_name} done in {seconds:.1f} s")


# readers

def read_currents(path, device, names, rows):
    """Return (|Vgs|, {ammeter: |Id|}) of a wrdata file with one scale column."""
    path = FOLDER / path
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read: {error.strerror}") from None
    if len(lines) < 2:
        raise StudyError(f"{path}: no data")
    columns = lines[0].split()
    expected = [f"i({name})" for name in names]
    if columns[1:] != expected:
        raise StudyError(f"{path}: columns {columns[1:4]}... are not the expected {expected[:3]}...")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise StudyError(f"{path}: a line is not a row of numbers") from None
    if data.ndim != 2 or data.shape != (rows, len(columns)):
        raise StudyError(f"{path}: {data.shape} values, expected {rows} rows of {len(columns)}")
    gate = device.polarity * data[:, 0]

    # An nfet draws current into its drain from the ammeter, a pfet pushes it back.
    currents = device.polarity * data[:, 1:]
    if not (currents > 0).all():
        raise StudyError(f"{path}: a drain current has the wrong sign or is zero")
    return gate, dict(zip(names, currents.T))


def sweep_rows(begin, step):
    return round((GATE_END - begin) / step) + 1


def kit_mismatch(pdk, device):
    """Return the kit's threshold matching constant (V um) of a device."""
    path = pdk / MISMATCH_PARAMETERS
    name = f"sw_mm_vth0_{device.model}"
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise StudyError(f"{path}: {name} not found")
    return float(match[1])


# extraction

def nominal_figures(device, length, gate, low, high):
    squares = WIDTH / microns(length)
    window = tuple(limit * squares for limit in WINDOW_PER_SQUARE)
    fit = swing(gate, low, window)
    fit_high = swing(gate, high, window)

    # take eta where the low-drain curve is in the middle of the window
    middle = threshold_voltage(gate, low, math.sqrt(window[0] * window[1]))
    eta = dibl(gate, low, LOW_DRAIN, high, VDD, fit.swing, middle)
    i0 = reference_current(gate, low, LOW_DRAIN, fit.swing, eta)

    # recompute I0 from the fitted line to see how far Eq. (1) holds down to Vgs = 0
    line_i0 = reference_current(gate, 10 ** (fit.intercept + gate / fit.swing), LOW_DRAIN,
                                fit.swing, eta)
    return {
        "i0": i0,
        "swing": fit.swing,
        "eta": eta,
        "ion": current_at(gate, high, VDD),
        "ioff": current_at(gate, high, 0.0),
        "vt": threshold_voltage(gate, high, THRESHOLD_PER_SQUARE * squares),
        "swing_high": fit_high.swing,
        "residual": fit.residual,
        "line_i0": line_i0,
    }


def mismatch_figures(device, length, gate, currents):
    squares = WIDTH / microns(length)
    thresholds, on, off = [], [], []
    for name, current in currents.items():
        try:
            thresholds.append(threshold_voltage(gate, current, THRESHOLD_PER_SQUARE * squares))
            on.append(math.log10(current_at(gate, current, VDD)))
            off.append(math.log10(current_at(gate, current, 0.0)))
        except SubthresholdError as error:
            raise StudyError(f"{name}: {error}") from None
    figures = {
        "sigma_vt": sample_sigma(thresholds),
        "mean_vt": float(np.mean(thresholds)),
        "sigma_log_ion": sample_sigma(on),
        "sigma_log_ioff": sample_sigma(off),
        "samples": len(thresholds),
    }
    if min(figures["sigma_vt"], figures["sigma_log_ion"], figures["sigma_log_ioff"]) <= 0:
        raise StudyError(f"{device.model} L = {microns(length):g} um: no spread, so mismatch is off")
    return figures


# outputs

def write_table(rows, no_bin, date):
    names = ["device", "l_um", "i0_na", "s_mv_dec", "eta_mv_v", "ion_a", "ioff_a", "sigma_vt_mv",
             "sigma_log_ion", "sigma_log_ioff", "samples", "seed"]
    with TABLE.open("w", newline="") as stream:
        stream.write(f"# generated by sizing/device_study.py, run of {date}\n")
        for device in DEVICES:
            if no_bin[device.key]:
                left_out = ", ".join(f"{microns(length):g}" for length in sorted(no_bin[device.key]))
                stream.write(f"# {device.model}: no model bin at L = {left_out} um, left out\n")
        writer = csv.writer(stream)
        writer.writerow(names)
        for row in rows:
            writer.writerow([
                row["device"], f"{row['l_um']:.3f}", f"{row['i0'] * 1e9:.5g}",
                f"{row['swing'] * 1e3:.2f}", f"{row['eta'] * 1e3:.2f}", f"{row['ion']:.4e}",
                f"{row['ioff']:.4e}", f"{row['sigma_vt'] * 1e3:.3f}", f"{row['sigma_log_ion']:.4f}",
                f"{row['sigma_log_ioff']:.4f}", row["samples"], row["seed"],
            ])


def plot(rows, fits, kit_fits, date):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise StudyError("matplotlib is not installed, so the plots cannot be drawn") from None

    styles = {"nfet": ("tab:blue", "o"), "pfet": ("tab:red", "s")}
    by_device = {device.key: [row for row in rows if row["key"] == device.key] for device in DEVICES}

    # draw I0, S and DIBL against L as in the paper's Fig. 1
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.0))
    panels = [("i0", 1e12, "I0 (pA)"), ("swing", 1e3, "S (mV/dec)"), ("eta", 1e3, "DIBL eta (mV/V)")]
    for axis, (key, scale, label) in zip(axes, panels):
        for device in DEVICES:
            color, marker = styles[device.key]
            points = by_device[device.key]
            axis.plot([row["l_um"] for row in points], [row[key] * scale for row in points],
                      color=color, marker=marker, markersize=3, label=device.key + "_01v8_lvt")
        axis.set_xlabel("L (um)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].set_yscale("log")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"W = {WIDTH} um, tt, {TEMPERATURE} C, Vds 0.1 and 0.6 V (run of {date})",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "device_i0_s_dibl.png", dpi=90)
    plt.close(figure)

    # draw sigma(Vt) against 1/sqrt(WL) and the spread of log10 Ion and Ioff
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.0))
    for device in DEVICES:
        color, marker = styles[device.key]
        points = by_device[device.key]
        inverse = [1 / math.sqrt(WIDTH * row["l_um"]) for row in points]
        axes[0].plot(inverse, [row["sigma_vt"] * 1e3 for row in points], linestyle="none",
                     color=color, marker=marker, markersize=3, label=f"{device.key} samples")
        span = np.array([0.0, max(inverse) * 1.05])
        axes[0].plot(span, fits[device.key] * 1e3 * span, color=color, linewidth=0.8,
                     label=f"{device.key} A_Vt {fits[device.key] * 1e3:.2f} mV um")
        axes[0].plot(span, kit_fits[device.key] * 1e3 * span, color=color, linewidth=0.8,
                     linestyle=":", label=f"{device.key} kit {kit_fits[device.key] * 1e3:.2f} mV um")
        lengths = [row["l_um"] for row in points]
        axes[1].plot(lengths, [row["sigma_log_ion"] for row in points], color=color,
                     marker=marker, markersize=3, label=f"{device.key} Ion")
        axes[1].plot(lengths, [row["sigma_log_ioff"] for row in points], color=color,
                     marker=marker, markersize=3, linestyle="--", fillstyle="none",
                     label=f"{device.key} Ioff")
    axes[0].set_xlabel("1/sqrt(WL) (1/um)")
    axes[0].set_ylabel("sigma(Vt) (mV)")
    axes[0].set_xlim(left=0)
    axes[0].set_ylim(bottom=0)
    axes[1].set_xlabel("L (um)")
    axes[1].set_ylabel("sigma of log10 I (dec)")
    axes[1].set_ylim(0, 0.4)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].legend(fontsize=7, loc="upper left", ncol=2)
    figure.suptitle(f"{SAMPLES} mismatch samples a length, tt_mm, {TEMPERATURE} C, "
                    f"|Vds| = {VDD} V (run of {date})", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "device_mismatch.png", dpi=90)
    plt.close(figure)

    for name in ("device_i0_s_dibl.png", "device_mismatch.png"):
        size = (PLOTS / name).stat().st_size
        if size >= PLOT_LIMIT:
            raise StudyError(f"{PLOTS / name} is {size} bytes, over {PLOT_LIMIT}")
        progress(f"wrote {PLOTS / name} ({size} bytes)")


def main():
    started = time.monotonic()
    date = datetime.date.today().isoformat()
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    library = pdk / LIBRARY
    if not library.is_file():
        fail(f"{library} is missing")
    FOLDER.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    progress(f"run folder {FOLDER}, run of {date}")

    no_bin = {device.key: set() for device in DEVICES}
    try:
        # run the nominal sweeps, then the mismatch samples
        run_decks([(device, nominal_deck, f"nominal_{device.key}.sp") for device in DEVICES],
                  library, no_bin)
        run_decks([(device, mismatch_deck, f"mismatch_{device.key}.sp") for device in DEVICES],
                  library, no_bin)

        rows, fits, kit_fits = [], {}, {}
        for device in DEVICES:
            lengths = [length for length in lengths_nm(device) if length not in no_bin[device.key]]

            # extract the nominal figures
            names = [ammeter(device, length, tag) for length in lengths for tag in ("low", "high")]
            gate, currents = read_currents(nominal_file(device), device, names,
                                           sweep_rows(NOMINAL_START, NOMINAL_STEP))
            high = [ammeter(device, length, "high") for length in lengths]
            shifted = {}
            for tag in ("zero", "step"):
                shifted[tag] = read_currents(delvto_file(device, tag), device, high,
                                             sweep_rows(NOMINAL_START, NOMINAL_STEP))[1]
            for length in lengths:
                try:
                    figures = nominal_figures(device, length, gate,
                                              currents[ammeter(device, length, "low")],
                                              currents[ammeter(device, length, "high")])
                    level = THRESHOLD_PER_SQUARE * WIDTH / microns(length)
                    meter = ammeter(device, length, "high")
                    figures["transfer"] = (
                        threshold_voltage(gate, shifted["step"][meter], level)
                        - threshold_voltage(gate, shifted["zero"][meter], level)) / DELVTO_STEP
                except SubthresholdError as error:
                    raise StudyError(f"{device.model} L = {microns(length):g} um: {error}") from None

                # extract the spread
                names = [ammeter(device, length, f"{sample:03d}") for sample in range(SAMPLES)]
                sample_gate, samples = read_currents(mismatch_file(device, length), device, names,
                                                     sweep_rows(MISMATCH_START, MISMATCH_STEP))
                figures.update(mismatch_figures(device, length, sample_gate, samples))
                figures.update(device=device.model, key=device.key, l_um=microns(length),
                               seed=device.seed)
                rows.append(figures)
                progress(
                    f"{device.key} L {microns(length):.3f} um: I0 {figures['i0'] * 1e9:.4g} nA "
                    f"(line {figures['line_i0'] * 1e9:.4g}), S {figures['swing'] * 1e3:.1f} mV/dec "
                    f"({figures['swing_high'] * 1e3:.1f} at {VDD} V), "
                    f"eta {figures['eta'] * 1e3:.1f} mV/V, Vt {figures['vt']:.3f} V "
                    f"(moves {figures['transfer']:.3f} of delvto), "
                    f"Ion {figures['ion']:.3e} A, Ioff {figures['ioff']:.3e} A, "
                    f"sigma Vt {figures['sigma_vt'] * 1e3:.2f} mV, "
                    f"sigma log Ion {figures['sigma_log_ion']:.3f}, "
                    f"sigma log Ioff {figures['sigma_log_ioff']:.3f}")

            # report how closely Eq. (1) holds
            points = [row for row in rows if row["key"] == device.key]
            progress(
                f"{device.key} Eq. (1): fit residual at most "
                f"{max(row['residual'] for row in points):.3f} dec, I0 of the fitted line within "
                f"{max(abs(row['line_i0'] / row['i0'] - 1) for row in points):.1%}, S at {VDD} V "
                f"from {min(row['swing_high'] - row['swing'] for row in points) * 1e3:+.1f} to "
                f"{max(row['swing_high'] - row['swing'] for row in points) * 1e3:+.1f} mV/dec off")

            # fit the Pelgrom line, and the kit's line through the delvto transfer
            widths = [WIDTH] * len(points)
            lengths_um = [row["l_um"] for row in points]
            fits[device.key] = pelgrom(widths, lengths_um, [row["sigma_vt"] for row in points])
            worst = max(abs(row["sigma_vt"] * math.sqrt(WIDTH * row["l_um"]) / fits[device.key] - 1)
                        for row in points)
            constant = kit_mismatch(pdk, device)
            kit_fits[device.key] = pelgrom(
                widths, lengths_um,
                [constant * row["transfer"] / math.sqrt(WIDTH * row["l_um"]) for row in points])
            progress(f"{device.key} A_Vt {fits[device.key] * 1e3:.3f} mV um, "
                     f"largest gap to the line {worst:.1%}; kit sw_mm_vth0 {constant * 1e3:.3f} mV um, "
                     f"{kit_fits[device.key] * 1e3:.3f} mV um through the delvto transfer")

        write_table(rows, no_bin, date)
        progress(f"wrote {TABLE}")
        plot(rows, fits, kit_fits, date)
    except (StudyError, SubthresholdError, OSError) as error:
        fail(str(error))
    for device in DEVICES:
        left_out = sorted(no_bin[device.key])
        if left_out:
            progress(f"{device.model}: no model bin at L = "
                     f"{', '.join(f'{microns(length):g}' for length in left_out)} um")
    progress(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
