#-------------------------------------------------------------------------------
# plots.py    Datasheet curves from a sign-off run
#-------------------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders of one sign-off run.

Usage: python -m angmod.plots RUN_FOLDER "RUN NAME" [OUT_FOLDER]

RUN_FOLDER is build/signoff/angmod of a whole run; every curve reads the
figures that the benches printed there, and the run name is written on each
plot. Exits non-zero when a figure is missing.
"""

import glob
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2e8b57", "ff_hot": "#c0392b"}
SIZE    = (6.4, 3.6)
DPI     = 100


class PlotError(RuntimeError):
    """Raised when a run folder lacks a figure that a curve needs."""


def figures(path):
    """Every 'name = number' line of a log."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    return {name: float(value) for name, value in
            re.findall(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def finish(axes, title, run, path):
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="#555555")
    axes.figure.tight_layout(rect=(0, 0.03, 1, 1))
    axes.figure.savefig(path, dpi=DPI)
    plt.close(axes.figure)
    print(f"wrote {path}")


#---------------------------------------------------------------- model

def amplitude(name):
    match = re.fullmatch(r"sndr_db_m(\d+)p(\d)", name)
    return -(int(match.group(1)) + int(match.group(2)) / 10.0) if match else None


def sndr_sweep(run_folder, run, out):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(os.path.join(run_folder, "spec", "model", corner, "command.log"))
        points = sorted((amplitude(name), value) for name, value in values.items()
                        if amplitude(name) is not None)
        if not points:
            raise PlotError(f"no SNDR sweep at {corner}")
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", markersize=3,
                  color=COLOURS[corner], label=f"{corner}, peak {values['peak_sndr_db']:.1f} dB")
    axes.axhline(62, color="#888888", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 2 kHz (dB)")
    axes.legend(fontsize=8)
    finish(axes, "SNDR against input amplitude, model", run, os.path.join(out, "angmod_sndr.png"))


def spectrum(run_folder, run, out):
    path = os.path.join(run_folder, "spec", "model", "tt", "model_spectrum.txt")
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    title = lines[0].lstrip("# ")
    rows = [line.split() for line in lines[2:] if line.strip()]
    frequency = [float(row[0]) for row in rows]
    power = [float(row[1]) for row in rows]
    if len(frequency) < 100:
        raise PlotError(f"{path}: {len(frequency)} rows")
    _, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, power, linewidth=0.7, color=COLOURS["tt"])
    axes.axvline(2000, color="#888888", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    match = re.search(r"at (-?[0-9.]+) dBFS, SNDR ([0-9.]+) dB", title)
    label = f"tt, {match.group(1)} dBFS, SNDR {match.group(2)} dB" if match else "tt"
    finish(axes, f"Output spectrum near peak SNDR, model ({label})", run,
           os.path.join(out, "angmod_spectrum.png"))


#---------------------------------------------------------------- transistors

def mean_error(run_folder, run, out):
    _, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = []
        for folder in glob.glob(os.path.join(run_folder, "spec", "modulator", f"{corner}_xin_*")):
            values = figures(os.path.join(folder, "post.log"))
            xin = float(folder.rsplit("_xin_", 1)[1])
            if "corrected_mean" not in values:
                raise PlotError(f"{folder}: no corrected mean")
            points.append((xin, (values["corrected_mean"] - xin) * 1e3))
        if len(points) != 3:
            raise PlotError(f"{len(points)} modulator runs at {corner}, 3 expected")
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", markersize=4,
                  color=COLOURS[corner], label=corner)
    for limit in (-3, 3):
        axes.axhline(limit, color="#888888", linestyle="--", linewidth=0.8)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("Corrected mean error (mFS)")
    axes.legend(fontsize=8)
    finish(axes, "Corrected-mean error against DC input, extracted blocks", run,
           os.path.join(out, "angmod_mean_error.png"))


def comparator_offset(run_folder, run, out):
    offsets = {}
    for corner in CORNERS:
        offsets[corner] = []
        for folder in glob.glob(os.path.join(run_folder, "spec", "comparator", f"{corner}_sample_*")):
            values = figures(os.path.join(folder, "run.log"))
            if "offset_mv" not in values:
                raise PlotError(f"{folder}: no offset")
            offsets[corner].append(values["offset_mv"])
        if len(offsets[corner]) < 2:
            raise PlotError(f"{len(offsets[corner])} comparator samples at {corner}")

    # The corners share their seeds, so their histograms lie nearly on top of
    # each other; the typical one is drawn and every sigma is given.
    _, axes = plt.subplots(figsize=SIZE)
    counts, _, _ = axes.hist(offsets["tt"], bins=24, range=(-15, 15), color=COLOURS["tt"], alpha=0.8,
                             label=f"tt, {len(offsets['tt'])} samples")
    axes.set_ylim(0, 1.35 * max(counts))
    sigmas = ", ".join(f"{corner} {statistics.stdev(values):.2f}" for corner, values in offsets.items())
    axes.text(0.02, 0.95, f"sigma (mV): {sigmas}", transform=axes.transAxes, fontsize=8, va="top")
    axes.set_xlabel("Comparator offset (mV)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=8, loc="upper right")
    finish(axes, "Comparator offset under mismatch, extracted", run,
           os.path.join(out, "angmod_comparator_offset.png"))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__)
        return 2
    run_folder, run = argv[0], argv[1]
    out = argv[2] if len(argv) == 3 else "doc"
    try:
        for curve in (sndr_sweep, spectrum, mean_error, comparator_offset):
            curve(run_folder, run, out)
    except PlotError as error:
        print(f"ERROR {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
