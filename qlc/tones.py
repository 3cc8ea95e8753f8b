# ------------------------------------------------------------------------------
# tones.py      tone amplitudes, IIP3 and passband from transients
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from qlc.wrdata import DataError, read_table

SOURCE_OHMS = 100.0
F_LOW       = 2.432e9
F_HIGH      = 2.452e9
F_CENTRE    = 2.442e9
F_STOP      = 2.142e9


class ToneError(Exception):
    pass


# ---------------------------------------------------------------- fitting

def amplitudes(time, signal, freqs):
    """Peak amplitude of each tone, by least squares on cosines, sines and DC."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    span = time[-1] - time[0]
    if time.size < 4 * freqs.size + 1 or span <= 0.0:
        raise ToneError("too few samples for the tones asked")
    spacing = np.min(np.diff(np.sort(freqs))) if freqs.size > 1 else 1.0 / span
    if span * spacing < 1.0:
        raise ToneError(f"window of {span:.3g} s cannot separate tones {spacing:.3g} Hz apart")

    phase = 2.0 * np.pi * np.outer(time - time[0], freqs)
    basis = np.hstack([np.cos(phase), np.sin(phase), np.ones((time.size, 1))])
    solution, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    count = freqs.size
    return np.hypot(solution[:count], solution[count:2 * count])


def window(table, start, stop):
    time = table[:, 0]
    inside = (time >= start) & (time <= stop)
    if time[-1] < stop or not np.any(inside):
        raise ToneError(f"transient ends at {time[-1]:.3g} s, before the window end {stop:.3g} s")
    return table[inside]


# ---------------------------------------------------------------- figures

def tone_emf(level):
    """The tone EMF that the deck wrote, which must be one positive value."""
    emf = float(np.mean(level))
    if emf <= 0.0 or np.ptp(level) > 1e-9 * emf:
        raise ToneError("the tone level in the data is not one positive value")
    return emf


def available_dbm(emf_peak):
    """Available power of a source with EMF amplitude emf_peak behind SOURCE_OHMS."""
    return 10.0 * np.log10(emf_peak ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)


def iip3_dbm(time, output, pin_dbm, f_low=F_LOW, f_high=F_HIGH):
    """Input IP3 of the worse side, from the tones and their third-order products."""
    f_one, f_two = sorted((f_low, f_high))
    below, one, two, above = amplitudes(time, output, [2 * f_one - f_two, f_one, f_two, 2 * f_two - f_one])
    if min(below, above) <= 0.0:
        raise ToneError("no third-order product found")
    lower = pin_dbm + 10.0 * np.log10(one / below)
    upper = pin_dbm + 10.0 * np.log10(two / above)
    return min(lower, upper)


def passband(time, output, source):
    """Gain at the centre tone, from the input pins, and its margin over the stop tone."""
    out_centre, out_stop = amplitudes(time, output, [F_CENTRE, F_STOP])
    in_centre, in_stop = amplitudes(time, source, [F_CENTRE, F_STOP])
    gain_centre = 20.0 * np.log10(out_centre / in_centre)
    gain_stop = 20.0 * np.log10(out_stop / in_stop)
    return gain_centre, gain_centre - gain_stop


# ---------------------------------------------------------------- command line

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.tones")
    parser.add_argument("measure", choices=["iip3", "passband"])
    parser.add_argument("--file")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    args = parser.parse_args(argv)

    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", ""), f"{args.measure}.dat")
    try:
        # The iip3 deck writes each tone's differential EMF as a third vector.
        table = window(read_table(path, 6 if args.measure == "iip3" else 4), args.start, args.stop)
        time, output, source = table[:, 0], table[:, 1], table[:, 3]
        if args.measure == "iip3":
            emf = tone_emf(table[:, 5])
            print(f"tone_mv = {1e3 * emf:.4g}")
            pin = available_dbm(emf)
            print(f"pin_dbm = {pin:.4g}")
            print(f"iip3_dbm = {iip3_dbm(time, output, pin):.4g}")
        else:
            gain, rejection = passband(time, output, source)
            print(f"gain_db = {gain:.4g}")
            print(f"rejection_db = {rejection:.4g}")
    except (DataError, ToneError) as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
