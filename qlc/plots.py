# ------------------------------------------------------------------------------
# plots.py      datasheet curves from the last sign-off run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from qlc import trim
from qlc.qextract import read_wrdata

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")     # corner_id 0 to 3
NETLIST = trim.netlist_kind("signoff/qlc_bandpass.toml")


def finish(figure, axis, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


def response(run, output):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        freq, h = read_wrdata(run / "ac" / corner / "ac.dat")
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(h)), label=corner)
    axis.axvspan(2.442 * 0.99, 2.442 * 1.01, color="0.9")
    axis.set_xlim(2.2, 2.7)
    finish(figure, axis, "frequency (GHz)", "gain, input pins to outputs (dB)",
           f"Trimmed response, {NETLIST}, make check run", output / "response.png")


def tail_sweep(run, output):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner_id, corner in enumerate(CORNERS):
        bank = trim.recorded(corner_id)["fcode"]
        q = trim.tail_q(run / "trim" / corner, bank)
        codes = [code for code, value in enumerate(q) if value is not None and value > 0]
        axis.plot(codes, [q[code] for code in codes], "o-", label=f"{corner}, bank code {bank}")
    axis.axhspan(25, 40, color="0.9")
    axis.set_ylim(0, 80)
    finish(figure, axis, "tail code", "Q_enh", f"Q against tail code, {NETLIST}, trim bench",
           output / "q_tail_code.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.plots")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "qlc_bandpass" / "spec"))
    parser.add_argument("--output", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    run, output = Path(args.run), Path(args.output)
    response(run, output)
    tail_sweep(run, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
