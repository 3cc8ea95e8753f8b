# ------------------------------------------------------------------------------
# wrdata.py      reader for ngspice wrdata tables
# ------------------------------------------------------------------------------

import os

import numpy as np


class DataError(Exception):
    pass


def read_table(path, columns):
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            lines = stream.readlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: non-numeric field") from None

    if not rows:
        raise DataError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: non-finite value")
    return table


def labelled(runs):
    """Path in SIGNOFF_DIR and figure-name suffix of each FILE[:LABEL] argument."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    found = []
    for run in runs:
        path, _, label = run.partition(":")
        found.append((os.path.join(folder, path), f"_{label}" if label else ""))
    return found
