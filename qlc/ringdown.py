# ------------------------------------------------------------------------------
# ringdown.py      tank envelope decay and late swing after a kick
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from qlc.wrdata import DataError, labelled, read_table

KICK   = (1e-9, 4e-9)
EARLY  = (4e-9, 8e-9)
LATE   = (14e-9, 18e-9)


class RingError(Exception):
    pass


# ---------------------------------------------------------------- envelope

def window(time, tank, span):
    start, stop = span
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 10:
        raise RingError(f"the transient does not cover the window {start:.3g} to {stop:.3g} s")
    return time[inside], tank[inside]


def rms(time, tank, span):
    """RMS about the mean over a window, by the trapezoid rule on the solver's own steps."""
    time, tank = window(time, tank, span)
    tank = tank - np.sum(0.5 * (tank[1:] + tank[:-1]) * np.diff(time)) / (time[-1] - time[0])
    square = 0.5 * (tank[1:] ** 2 + tank[:-1] ** 2)
    return np.sqrt(np.sum(square * np.diff(time)) / (time[-1] - time[0]))


def half_swing(time, tank, span):
    time, tank = window(time, tank, span)
    return 0.5 * (np.max(tank) - np.min(tank))


def ring(time, tank):
    """Kick size, decay of the RMS from the early to the late window, and the late swing.

    The RMS over ten periods does not depend on where the crests fall in a
    window, which the peaks do by up to exp(-pi/Q).
    """
    early, late = rms(time, tank, EARLY), rms(time, tank, LATE)
    if late <= 0.0:
        raise RingError("no swing left in the late window")
    _, kick = window(time, tank, KICK)
    return np.max(np.abs(kick)), 20.0 * np.log10(early / late), half_swing(time, tank, LATE)


# ---------------------------------------------------------------- command line

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.ringdown")
    parser.add_argument("runs", nargs="+", metavar="FILE[:LABEL]",
                        help="wrdata file of time and differential tank voltage")
    args = parser.parse_args(argv)

    lines = []
    try:
        for path, suffix in labelled(args.runs):
            table = read_table(path, 2)
            kick, decay, late = ring(table[:, 0], table[:, 1])
            lines += [f"kick{suffix}_mv = {1e3 * kick:.4g}", f"decay{suffix}_db = {decay:.4g}",
                      f"late{suffix}_mv = {1e3 * late:.4g}"]
    except (DataError, RingError) as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
