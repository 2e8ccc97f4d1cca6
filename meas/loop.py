import numpy as np

from meas import MeasError


def loop_gain(v_return, v_forward, i_through):
    """Return ratio of a loop broken by a series voltage source and a shunt current source.

    Run one drives the voltage source (its + side faces the forward path) and gives the
    node voltages on its return side and its forward side. Run two drives a unit current
    into the return-side node and gives the current that passes through the voltage
    source towards the forward side. The two one-sided ratios are combined as
    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds for bilateral loops. T is positive at DC
    for negative feedback.
    """
    t_voltage = -v_return / v_forward
    t_current = (1.0 - i_through) / i_through
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, gain):
    """Phase margin at the first unity crossing of the loop gain, in degrees."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasError("loop gain never falls below one")
    k = below[0]
    x0, x1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = x0 / (x0 - x1)
    phase = np.unwrap(np.angle(gain))
    at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    margin = 180.0 + np.degrees(at_unity)
    return (margin + 180.0) % 360.0 - 180.0
