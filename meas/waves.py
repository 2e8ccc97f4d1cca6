import os

import numpy as np

from meas import MeasError


def _table(path, columns):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such record")
    with open(path) as handle:
        lines = handle.read().splitlines()
    rows = [line for line in lines if line.strip()]
    if not rows:
        raise MeasError(f"{path}: empty record")
    widths = {len(line.split()) for line in rows}
    if widths != {columns}:
        raise MeasError(f"{path}: rows of {sorted(widths)} columns, expected {columns}")
    try:
        data = np.array(" ".join(rows).split(), dtype=float).reshape(len(rows), columns)
    except ValueError as error:
        raise MeasError(f"{path}: unreadable: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: non-finite values")
    return data


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (x, y)}.

    wrdata writes one (x, y) pair of columns for each vector, in the order saved.
    """
    data = _table(path, 2 * len(names))
    waves = {}
    for index, name in enumerate(names):
        x = data[:, 2 * index]
        y = data[:, 2 * index + 1]
        if np.any(np.diff(x) < 0):
            raise MeasError(f"{path}: {name} has a sweep axis that runs backwards")
        waves[name] = (x, y)
    return waves


def read_complex(path, names):
    """AC vectors from wrdata as {name: (frequency, complex value)}.

    ngspice writes a complex vector as three columns: frequency, real and imaginary.
    """
    data = _table(path, 3 * len(names))
    return {
        name: (data[:, 3 * i], data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2])
        for i, name in enumerate(names)
    }


def window(t, y, start, stop, step):
    """Samples of y on a uniform grid over [start, stop), by linear interpolation."""
    if stop <= start:
        raise MeasError("empty window")
    if t[0] > start or t[-1] < stop - step:
        raise MeasError(f"record {t[0]:.4g}..{t[-1]:.4g} s does not hold {start:.4g}..{stop:.4g} s")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    return grid, np.interp(grid, t, y)
