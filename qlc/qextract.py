# ------------------------------------------------------------------------------
# qextract.py      Q, f0 and gain from a complex AC sweep
# ------------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass

import numpy as np

from qlc.wrdata import DataError, labelled, read_table

HALF_POWER_DB = 10.0 * np.log10(2.0)    # 3.0103 dB
MIN_POINTS    = 5


class ExtractionError(Exception):
    pass


@dataclass(frozen=True)
class Resonance:
    f0_hz:     float
    q:         float
    gain_db:   float
    f_low_hz:  float
    f_high_hz: float


# ---------------------------------------------------------------- reading

def read_wrdata(path):
    try:
        table = read_table(path, 3)
    except DataError as error:
        raise ExtractionError(str(error)) from None
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ---------------------------------------------------------------- extraction

def crossing(f_a, db_a, f_b, db_b, level):
    return f_a + (level - db_a) * (f_b - f_a) / (db_b - db_a)


def extract(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or h.shape != freq.shape:
        raise ExtractionError("frequency and response must be 1-D arrays of one length")
    if freq.size < MIN_POINTS:
        raise ExtractionError(f"{freq.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ExtractionError("non-finite value in sweep")

    # sort by frequency
    order = np.argsort(freq, kind="stable")
    freq, h = freq[order], h[order]
    if np.any(np.diff(freq) == 0.0):
        raise ExtractionError("repeated frequency in sweep")

    # Exact zeros (a linear sweep from 0 Hz) are clamped so the dB scale stays finite.
    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(h), np.finfo(float).tiny))

    # sampled peak
    k = int(np.argmax(magnitude_db))
    if k == 0 or k == freq.size - 1:
        raise ExtractionError(f"peak at the end of the sweep ({freq[k]:.6g} Hz)")

    # parabola through the three points about the peak
    offset = freq[k - 1:k + 2] - freq[k]
    a, b, c = np.polyfit(offset, magnitude_db[k - 1:k + 2], 2)
    if a < 0.0:
        f0 = freq[k] - b / (2.0 * a)
        peak_db = c - b * b / (4.0 * a)
    else:
        f0, peak_db = freq[k], magnitude_db[k]

    # half-power points
    level = peak_db - HALF_POWER_DB
    if magnitude_db[k] < level:
        raise ExtractionError("sweep too coarse to resolve the peak")

    below = np.nonzero(magnitude_db[:k] < level)[0]
    if below.size == 0:
        raise ExtractionError("no -3 dB point below the peak")
    j = below[-1]
    f_low = crossing(freq[j], magnitude_db[j], freq[j + 1], magnitude_db[j + 1], level)

    above = np.nonzero(magnitude_db[k + 1:] < level)[0]
    if above.size == 0:
        raise ExtractionError("no -3 dB point above the peak")
    j = k + 1 + above[0]
    f_high = crossing(freq[j - 1], magnitude_db[j - 1], freq[j], magnitude_db[j], level)

    q = f0 / (f_high - f_low)

    # A right-half-plane pair has the same magnitude but a rising phase through the peak.
    phase = np.unwrap(np.angle(h[k - 1:k + 2]))
    phase_slope = (phase[2] - phase[0]) / (freq[k + 1] - freq[k - 1])
    if phase_slope > 0.0:
        q = -q

    return Resonance(float(f0), float(q), float(peak_db), float(f_low), float(f_high))


# ---------------------------------------------------------------- command line

def main(argv):
    """Figures of each sweep named as FILE[:LABEL], or of ac.dat in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not argv and not folder:
        print("qextract: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    lines = []
    for path, suffix in labelled(argv or ["ac.dat"]):
        try:
            result = extract(*read_wrdata(path))
        except ExtractionError as error:
            print(f"qextract: {error}", file=sys.stderr)
            return 1
        lines += [f"f0{suffix}_ghz = {result.f0_hz / 1e9:.6g}", f"q_enh{suffix} = {result.q:.4g}",
                  f"gain{suffix}_db = {result.gain_db:.4g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
