import itertools

import numpy as np

from meas import MeasError
from meas.waves import window


def phasors(t, y, frequencies, start, stop, step=1e-12, drift=0):
    """Complex amplitudes of tones over a window holding whole periods of each.

    The kernel runs on absolute time, so the phase does not depend on the window.
    With drift = n the tones are fitted together with a polynomial of order n, so that a
    baseband still settling slowly does not leak into a tone of one or two periods.
    """
    for frequency in frequencies:
        periods = frequency * (stop - start)
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise MeasError(f"{frequency:.6g} Hz has {periods:.6g} periods in the window")
    grid, samples = window(t, y, start, stop, step)
    if not drift:
        return [2.0 * np.mean(samples * np.exp(-2j * np.pi * f * grid)) for f in frequencies]
    middle = (grid - 0.5 * (start + stop)) / (stop - start)
    columns = [middle**order for order in range(drift + 1)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    tones = solution[drift + 1:]
    return [tones[2 * k] - 1j * tones[2 * k + 1] for k in range(len(frequencies))]


SETTLING_CONSTANTS = np.geomspace(5e-9, 5e-6, 61)  # candidate time constants of the decays


def period_mean(t, y, start, stop, period, points=10):
    """Mean of y over one period centred on each of `points` samples a period, over the window.

    The samples keep half a period clear of each end, so the record only needs to hold the
    window. A tone of frequency f comes out scaled by sinc(f period).
    """
    steps = 1000  # interpolated samples a period
    fine = period / steps
    grid, samples = window(t, y, start, stop, fine)
    sums = np.concatenate([[0.0], np.cumsum(samples)])
    means = (sums[steps:] - sums[:-steps]) / steps
    centres = grid[: len(means)] + 0.5 * (period - fine)
    keep = slice(0, len(means), steps // points)
    return centres[keep], means[keep]


def settling_phasors(t, y, frequencies, start, stop, period):
    """Complex amplitudes of tones that ride on an offset still decaying through the window.

    The record is averaged over each LO period first, which removes the LO ripple. The tones
    are then fitted together with a constant and one decaying exponential, whose time
    constant is the one that leaves the least residue. A polynomial in time cannot follow an
    offset that falls by a factor of ten in the window, and what it leaves lands on a tone
    of one period. A second decay is taken only where it halves the residue's RMS, because
    one that is not needed trades against the wanted tone.
    """
    grid, samples = period_mean(t, y, start, stop, period)
    fixed = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        fixed += [np.cos(phase), np.sin(phase)]
    basis, _ = np.linalg.qr(np.column_stack(fixed))

    def unfixed(columns):
        return columns - basis @ (basis.T @ columns)

    # the residue of the whole fit is what the decays leave of the samples' unfixed part
    rest = unfixed(samples)

    def residue(constants):
        decaying = unfixed(np.column_stack([np.exp(-(grid - start) / c) for c in constants]))
        weights, *_ = np.linalg.lstsq(decaying, rest, rcond=None)
        left = rest - decaying @ weights
        return float(left @ left)

    decaying = unfixed(np.exp(-np.divide.outer(grid - start, SETTLING_CONSTANTS)))
    gram = decaying.T @ decaying
    projections = decaying.T @ rest
    ratio = SETTLING_CONSTANTS[1] / SETTLING_CONSTANTS[0]

    def search(decays):
        # coarse search over the candidates
        best, least = None, np.inf
        for indices in itertools.combinations(range(len(SETTLING_CONSTANTS)), decays):
            chosen = list(indices)
            try:
                explained = projections[chosen] @ np.linalg.solve(gram[np.ix_(chosen, chosen)], projections[chosen])
            except np.linalg.LinAlgError:
                continue
            if rest @ rest - explained < least:
                best, least = SETTLING_CONSTANTS[chosen], rest @ rest - explained
        if best is None:
            raise MeasError("no decaying terms fit the record")

        # finer search, one time constant at a time
        for _ in range(3):
            for index in range(decays):
                trials = [best.copy() for _ in range(21)]
                for trial, factor in zip(trials, np.geomspace(1 / ratio, ratio, 21)):
                    trial[index] *= factor
                best = trials[int(np.argmin([residue(trial) for trial in trials]))]
        return best

    best = search(1)
    second = search(2)
    if residue(second) < 0.25 * residue(best):
        best = second

    columns = np.column_stack(fixed + [np.exp(-(grid - start) / c) for c in best])
    solution, *_ = np.linalg.lstsq(columns, samples, rcond=None)

    # a tone left out of the list would bend the decays, so the fit must explain the record
    left = np.std(samples - columns @ solution)
    if left > 0.01 * np.std(samples):
        raise MeasError(f"the tones and decays leave {left:.3g} V of {np.std(samples):.3g} V unexplained")

    tones = solution[1 : 1 + 2 * len(frequencies)]
    return [
        (tones[2 * k] - 1j * tones[2 * k + 1]) / np.sinc(frequency * period)
        for k, frequency in enumerate(frequencies)
    ]


def phasor(t, y, frequency, start, stop, step=1e-12, drift=0):
    """Complex amplitude of one tone, as phasors() gives it."""
    return phasors(t, y, [frequency], start, stop, step, drift)[0]


def db(ratio):
    ratio = abs(ratio)
    if not np.isfinite(ratio) or ratio <= 0:
        raise MeasError(f"ratio {ratio} has no decibel value")
    return 20.0 * np.log10(ratio)


def tone_dbm(amplitude, ohms=50.0):
    """Power of a tone of this peak amplitude into a resistor, in dBm."""
    power = abs(amplitude) ** 2 / (2.0 * ohms)
    if not np.isfinite(power) or power <= 0:
        raise MeasError(f"tone of {abs(amplitude)} V has no power in dBm")
    return 10.0 * np.log10(power / 1e-3)


def gain_db(output, emf):
    """Gain over the available voltage of a matched source, which is half its EMF."""
    return db(output / (emf / 2.0))


def s11_db(node, emf):
    """Input reflection from the port's node voltage and its EMF: 2 V / E - 1."""
    return db(2.0 * node / emf - 1.0)


def image_rejection_db(i_phasor, q_phasor):
    """Upper-sideband over lower-sideband content of I and Q at one offset.

    A tone above the LO puts Q a quarter cycle ahead of I (Q = j I), because LO90
    samples a quarter LO period after LO0. The upper sideband is I - jQ.
    """
    return db(abs(i_phasor - 1j * q_phasor) / abs(i_phasor + 1j * q_phasor))
