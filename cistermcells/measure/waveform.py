import contextlib
import math
import os

import numpy as np

from . import MeasureError


def read_wrdata(path, complex_vectors=False):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    wrdata writes a complex vector as a real and an imaginary column under the same name. With
    complex_vectors, a name given twice in a row after the scale is read as one complex vector.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, encoding="ascii") as stream:
            lines = [(number, line.split()) for number, line in enumerate(stream, 1) if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    _, names = lines[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    vectors = [(names[0], [0])]
    i = 1
    while i < len(names):
        width = 2 if complex_vectors and names[i + 1:i + 2] == [names[i]] else 1
        vectors.append((names[i], list(range(i, i + width))))
        i += width
    if len({name for name, _ in vectors}) != len(vectors):
        raise MeasureError(f"{path}: vector names repeat in the first line")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}: line {lines[bad[0] + 1][0]} holds NaN or inf")

    # wrdata prints nine significant digits unless numdgt is raised, so two time points closer than
    # that print equal. The later row of each run of equal times is kept.
    scale = table[:, 0]
    kept = np.append(scale[1:] != scale[:-1], True)
    step = np.diff(scale[kept])
    if (step <= 0).any():
        number = lines[np.flatnonzero(kept)[np.flatnonzero(step <= 0)[0] + 1] + 1][0]
        raise MeasureError(f"{path}: {names[0]} falls at line {number}")
    table = table[kept]
    return {name: table[:, columns[0]] if len(columns) == 1 else table[:, columns[0]] + 1j * table[:, columns[1]]
            for name, columns in vectors}


def column(data, name, path):
    if name not in data:
        raise MeasureError(f"{path}: no vector {name} (has {' '.join(data)})")
    return data[name]


def sample(time, values, instants):
    """Values linearly interpolated at the instants."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError(f"{time.size} time points against {values.size} values, need at least 2 of each")
    if instants.min() < time[0]:
        raise MeasureError(f"instant {instants.min():.6g} s lies before the first time point {time[0]:.6g} s")
    if instants.max() > time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, before the instant {instants.max():.6g} s")
    return np.interp(instants, time, values)


def period_instants(period, offset, first, count):
    """Instants offset into each of count periods, starting with period number first."""
    if not period > 0:
        raise MeasureError(f"period {period} s is not positive")
    if not 0 <= offset < period:
        raise MeasureError(f"offset {offset} s lies outside the period of {period} s")
    if first < 0 or count < 1:
        raise MeasureError(f"no instants for first period {first} and count {count}")
    return first * period + offset + np.arange(count) * period


def whole_run_instants(time, period, offset):
    """Instants offset into every period that the run reaches."""
    period_instants(period, offset, 0, 1)
    count = max(math.floor((time[-1] - offset) / period) + 2, 0)
    while count > 0 and period_instants(period, offset, 0, count)[-1] > time[-1]:
        count -= 1
    if count < 1:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, before the first instant {offset:.6g} s")
    return period_instants(period, offset, 0, count)


@contextlib.contextmanager
def about(path):
    """Puts the file name in front of a measurement failure."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
