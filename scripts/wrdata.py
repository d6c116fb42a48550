# Reader of ngspice wrdata files: a scale column before every vector

import math

import numpy as np


class MeasurementError(Exception):
    pass


def read(path, vectors, strictly_rising):
    """Return the scale and the vectors (one row each) of an ngspice wrdata file.

    A transient may hold a time point twice at a breakpoint, so a transient's
    reader passes strictly_rising=False; a sweep never repeats a point."""
    columns = 2 * vectors
    rows = []
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(
                f"{path}:{number}: expected {columns} numbers, found {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: too few data lines ({len(rows)})")
    table = np.array(rows)

    # Check that every vector shares the first scale column
    scale = table[:, 0]
    for column in range(2, columns, 2):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=1e-18):
            raise MeasurementError(f"{path}: scale column {column + 1} differs from column 1")
    steps = np.diff(scale)
    if np.any(steps <= 0) if strictly_rising else np.any(steps < 0):
        raise MeasurementError(f"{path}: scale is not increasing")
    return scale, table[:, 1::2].T
