# ------------------------------------------------------------------------------
# plots.py      datasheet curves from bench and model runs
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from qlc import records, trim
from qlc.qextract import read_wrdata
from qlc.tones import F_HIGH, F_LOW, amplitudes, window
from qlc.wrdata import read_table

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = records.CORNERS       # corner_id 0 to 3
NETLIST = trim.netlist_kind(records.CONFIG)
RUNS    = ROOT / "build" / "work" / "datasheet"
MODEL   = records.MODEL_RUN


def finish(figure, axis, xlabel, ylabel, title, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    if legend:
        axis.legend(fontsize=8)
    figure.tight_layout()


# ---------------------------------------------------------------- bench runs

def response(run, output):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        freq, h = read_wrdata(run / "ac" / corner / "ac.dat")
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(h)), label=corner)
    axis.axvspan(2.442 * 0.99, 2.442 * 1.01, color="0.9")
    axis.set_xlim(2.2, 2.7)
    finish(figure, axis, "frequency (GHz)", "gain, input pins to outputs (dB)",
           f"Trimmed response, {NETLIST}, ac bench")
    figure.savefig(output / "response.png")


def two_tone(run, output):
    """Output lines of the two tones and their products, fitted over the iip3 bench's window."""
    table = window(read_table(run / "iip3" / "tt" / "iip3.dat", 6), 40e-9, 100e-9)
    spacing = F_HIGH - F_LOW
    lines = F_LOW + spacing * np.arange(-3, 5)
    found = amplitudes(table[:, 0], table[:, 1], lines)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    level = 20 * np.log10(found)
    axis.vlines(lines / 1e9, level.min() - 20, level, color="C0")
    axis.plot(lines / 1e9, level, "o", color="C0")
    axis.set_ylim(level.min() - 20, level.max() + 10)
    finish(figure, axis, "frequency (GHz)", "differential output (dBV, peak)",
           f"Two tones of -35 dBm at tt, {NETLIST}, iip3 bench", legend=False)
    figure.savefig(output / "two_tone.png")


# ---------------------------------------------------------------- model runs

def model_codes(output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 4.0), dpi=100)
    for index, corner in enumerate(CORNERS):
        codes = trim.recorded(index)
        model = np.loadtxt(MODEL / "spec" / "model_sweep" / corner / "model_codes.txt")
        found = np.loadtxt(MODEL / "spec" / "model_sweep" / corner / "model_compare.txt")
        colour = f"C{index}"

        # Q against the tail code at the recorded bank code
        rows = model[model[:, 0] == codes["fcode"]]
        stable = rows[:, 3] > 0
        left.plot(rows[stable, 1], rows[stable, 3], "-", color=colour, label=f"{corner}, bank code {codes['fcode']}")
        rows = found[(found[:, 0] == codes["fcode"]) & (found[:, 3] > 0)]
        left.plot(rows[:, 1], rows[:, 5], "o", color=colour, markersize=4)

        # f0 against the bank code at the recorded tail code
        rows = model[model[:, 1] == codes["qcode"]]
        right.plot(rows[:, 0], rows[:, 2] / 1e9, "-", color=colour, label=f"{corner}, tail code {codes['qcode']}")
        rows = found[found[:, 1] == codes["qcode"]]
        right.plot(rows[:, 0], rows[:, 4] / 1e9, "o", color=colour, markersize=4)
    left.axhspan(25, 40, color="0.9")
    left.set_ylim(0, 100)
    right.axhspan(2.442 * 0.99, 2.442 * 1.01, color="0.9")
    finish(figure, left, "tail code", "Q_enh", "Q_enh: model (lines), AC runs (dots)")
    finish(figure, right, "bank code", "f0 (GHz)", "f0: model (lines), AC runs (dots)")
    figure.savefig(output / "model_codes.png")


def temperature(output):
    table = np.loadtxt(MODEL.parent / "model_temperature.txt")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100)
    left.plot(table[:, 0], table[:, 3], "-", label="model")
    left.plot(table[:, 0], table[:, 4], "o", label="AC run")
    left.axhspan(25, 40, color="0.9")
    right.plot(table[:, 0], table[:, 1], "-", label="model")
    right.plot(table[:, 0], table[:, 2], "o", label="AC run")
    right.axhspan(2.442 * 0.99, 2.442 * 1.01, color="0.9")
    finish(figure, left, "temperature (C)", "Q_enh", "Q_enh at the tt codes, tt, 1.8 V")
    finish(figure, right, "temperature (C)", "f0 (GHz)", "f0 at the tt codes, tt, 1.8 V")
    figure.savefig(output / "temperature.png")


# ---------------------------------------------------------------- main

def simulate(bench, *options):
    """One signoff sim in its own folder; the figures then read its runs' data files."""
    _, _, command = records.simulate(records.CONFIG, [bench], f"datasheet/{bench}", "--samples", "0", *options)
    if not (RUNS / bench / "spec" / bench).exists():
        raise RuntimeError(f"{command} left no runs")
    return RUNS / bench / "spec"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.plots")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    output = Path(args.output)

    response(simulate("ac", "-j", str(args.jobs)), output)
    two_tone(simulate("iip3", "--corner", "tt"), output)
    model_codes(output)
    temperature(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
