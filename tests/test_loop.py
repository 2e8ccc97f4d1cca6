import numpy as np
import pytest

from meas import MeasError
from meas.loop import loop_gain, phase_margin


def probe_runs(frequency, gm, ga, ca, gb, cb, cx):
    """Node analysis of a one-stage loop broken by the probe.

    A transconductance gm driven from node b pulls current out of node a, a feeds back to
    b through the probe, and cx couples b to a through the stage (its Miller capacitance).
    """
    s = 2j * np.pi * frequency
    runs = []
    for vi, ii in ((1.0, 0.0), (0.0, 1.0)):
        matrix = np.array([
            [ga + s * (ca + cx), gm - s * cx, 1.0],
            [-s * cx, gb + s * (cb + cx), -1.0],
            [-1.0, 1.0, 0.0],
        ], complex)
        va, vb, iv = np.linalg.solve(matrix, np.array([ii, 0.0, vi], complex))
        runs.append((va, vb, iv))
    return runs


def true_return_ratio(frequency, gm, ga, ca, gb, cb, cx):
    # dependent source replaced by a unit independent one, probe shorted
    s = 2j * np.pi * frequency
    matrix = np.array([
        [ga + s * (ca + cx) + gb + s * (cb + cx) - 2 * s * cx],
    ])
    vb = -1.0 / matrix[0, 0]
    return -gm * vb


@pytest.mark.parametrize("cx", [0.0, 0.2e-12])
def test_loop_gain_matches_return_ratio(cx):
    values = dict(gm=0.05, ga=1e-3, ca=1e-12, gb=2e-3, cb=3e-12, cx=cx)
    for frequency in (1e6, 1e8, 1e9):
        (va1, vb1, _), (_, _, iv2) = probe_runs(frequency, **values)
        measured = loop_gain(va1, vb1, iv2)
        expected = true_return_ratio(frequency, **values)
        assert measured == pytest.approx(expected, rel=1e-9)


def test_loop_gain_sign_of_positive_feedback():
    (va1, vb1, _), (_, _, iv2) = probe_runs(1e3, gm=-0.05, ga=1e-3, ca=0, gb=2e-3, cb=0, cx=0)
    assert loop_gain(va1, vb1, iv2).real < 0


def single_pole(frequency, dc, pole, extra=None):
    gain = dc / (1 + 1j * frequency / pole)
    if extra:
        gain = gain / (1 + 1j * frequency / extra)
    return gain


def test_phase_margin_single_pole_is_90():
    frequency = np.logspace(3, 10, 4001)
    assert phase_margin(frequency, single_pole(frequency, 1000, 1e4)) == pytest.approx(90, abs=0.2)


def test_phase_margin_two_poles():
    frequency = np.logspace(3, 10, 8001)
    gain = single_pole(frequency, 1000, 1e4, extra=1e7)
    # unity near 7.86 MHz, second pole takes atan(0.786) = 38.2 degrees
    assert phase_margin(frequency, gain) == pytest.approx(51.8, abs=0.3)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(MeasError):
        phase_margin(frequency, single_pole(frequency, 1e6, 1e9))
    with pytest.raises(MeasError):
        phase_margin(frequency, single_pole(frequency, 0.5, 1e4))
