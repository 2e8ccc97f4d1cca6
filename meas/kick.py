import numpy as np

from meas import MeasError
from meas.tones import db

EARLY = (0.0, 100e-9)
LATE = (300e-9, 400e-9)


def _peak(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasError(f"fewer than 10 samples in {start:.4g}..{stop:.4g} s")
    return np.max(np.abs(y[inside]))


def decay_db(t, y, first, rest_start, rest_stop):
    """Peak of the free response in the first 100 ns over its peak 300 to 400 ns later.

    first is where the free response starts, a few ns after the kick's last edge.
    The mean over rest_start..rest_stop (before the kick) is taken as the resting level.
    """
    rest = (t >= rest_start) & (t <= rest_stop)
    if np.count_nonzero(rest) < 2:
        raise MeasError("no samples before the kick")
    response = y - np.mean(y[rest])
    early = _peak(t, response, first + EARLY[0], first + EARLY[1])
    late = _peak(t, response, first + LATE[0], first + LATE[1])
    if late == 0.0:
        late = np.finfo(float).tiny
    return db(early / late)


def periodic_residue(t, y, period, reference_stop, step):
    """The record less its steady state, taken as the last period before reference_stop.

    That one period is repeated over the whole record, so ringing that does not decay
    stays in the residue instead of cancelling against a copy of itself.
    """
    grid = np.arange(t[0], t[-1], step)
    samples = np.interp(grid, t, y)
    reference_start = reference_stop - period
    if reference_start < t[0]:
        raise MeasError("the record starts less than one period before the kick")
    phase = np.mod(grid - reference_start, period) + reference_start
    steady = np.interp(phase, t, y)
    return grid, samples - steady


def worst(*values):
    """The smallest decay of several records."""
    if not values:
        raise MeasError("no records")
    return min(values)
