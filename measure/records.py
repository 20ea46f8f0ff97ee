"""Reading the tables that the benches write with ngspice's wrdata."""

import numpy as np


class RecordError(ValueError):
    """A record that is missing, garbled or cannot give the figure asked of it."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise RecordError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise RecordError(f"{path} has rows of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path} has a field that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(header)}


def columns_like(table, prefix):
    """The columns whose names start with prefix, in numeric order of their suffix (i(vm0), i(vm1), ...)."""
    found = []
    for name, values in table.items():
        if name.lower().startswith(prefix):
            digits = "".join(ch for ch in name[len(prefix):] if ch.isdigit())
            if not digits:
                raise RecordError(f"column {name} has no index")
            found.append((int(digits), name, values))
    found.sort()
    return [(name, values) for _, name, values in found]
