import numpy as np

from meas import MeasError


def settle_time(t, outputs, supply, vdd, nominal, window, drift=0.01, tolerance=0.05, hold=5e-6):
    """Time from the supply at 90% of vdd until every output stays within 5% of its final value.

    outputs and nominal are dicts by name, window the allowed relative deviation of each
    final value from its nominal value. The whole run length is returned when a final value
    lies outside its window or moves by more than drift over the last hold seconds, so a
    reference that never starts reads as a failure.
    """
    above = np.nonzero(supply >= 0.9 * vdd)[0]
    if above.size == 0:
        raise MeasError("the supply never reaches 90% of vdd")
    ramp_done = t[above[0]]
    run = t[-1] - t[0]
    if t[-1] - ramp_done < 2 * hold:
        raise MeasError("the run does not last long enough past the ramp")
    tail = t >= t[-1] - hold
    settled = ramp_done
    for name, y in outputs.items():
        if name not in nominal or name not in window:
            raise MeasError(f"no design window for {name}")
        final = y[-1]
        if abs(final - nominal[name]) > window[name] * abs(nominal[name]):
            return run
        if np.ptp(y[tail]) > drift * abs(final):
            return run
        outside = np.nonzero(np.abs(y - final) > tolerance * abs(final))[0]
        if outside.size:
            settled = max(settled, t[min(outside[-1] + 1, len(t) - 1)])
    return settled - ramp_done
