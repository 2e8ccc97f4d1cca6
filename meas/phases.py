import numpy as np

from meas import MeasError

PHASES = 4
WIDTH = (0.15, 0.35)     # high time of a phase, share of the LO period
SPACING = (0.15, 0.35)   # rise to the next phase's rise, share of the LO period


def _pulses(t, y, level):
    """(rise, fall) times of every complete excursion above level."""
    high = y > level
    edges = np.diff(high.astype(int))
    rises = np.nonzero(edges == 1)[0] + 1
    falls = np.nonzero(edges == -1)[0] + 1
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((t[rise], t[later[0]]))
    return pulses


def running_start(t, phases, supply, vdd, period, hold=20):
    """LO periods from the supply settling until the four phases run in order, and their crossing.

    phases holds LO0, LO90, LO180 and LO270 in that order. From the start on, every phase must
    rise in turn a quarter period after the one before it, stay high for about a quarter
    period, and never be above vdd/2 together with another phase, up to the end of the record.
    The whole record past the supply settling is returned when that never lasts hold periods
    up to the end. The crossing is the highest level that two phases reach together once both
    the supply has settled and the phases run, or nan when they never run.
    """
    if len(phases) != PHASES:
        raise MeasError(f"{len(phases)} phases, expected {PHASES}")
    settled_at = np.nonzero(supply >= 0.99 * vdd)[0]
    if settled_at.size == 0:
        raise MeasError("the supply never reaches 99% of vdd")
    settled = t[settled_at[0]]
    whole = (t[-1] - settled) / period
    if whole < hold + 1:
        raise MeasError("the record does not last long enough past the supply settling")

    step = period / 1000
    grid = np.arange(t[0], t[-1], step)
    levels = np.array([np.interp(grid, t, y) for y in phases])
    level = 0.5 * vdd

    pulses = sorted((rise, fall, index) for index in range(PHASES) for rise, fall in _pulses(grid, levels[index], level))
    last_bad = grid[0]
    previous = None
    for rise, fall, index in pulses:
        good = WIDTH[0] <= (fall - rise) / period <= WIDTH[1]
        if previous is not None:
            spacing = (rise - previous[0]) / period
            good = good and index == (previous[1] + 1) % PHASES and SPACING[0] <= spacing <= SPACING[1]
        if not good:
            last_bad = rise
        previous = (rise, index)

    # two phases high together
    second = np.sort(levels, axis=0)[-2]
    overlapping = np.nonzero(second > level)[0]
    if overlapping.size:
        last_bad = max(last_bad, grid[overlapping[-1]])

    running = [rise for rise, _, _ in pulses if rise > last_bad]
    if not running or (t[-1] - running[0]) / period < hold or t[-1] - running[-1] > period:
        return whole, float("nan")
    start = running[0]
    crossing = float(np.max(second[grid >= max(start, settled)]))
    return max(0.0, (start - settled) / period), crossing
