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
