import numpy as np
import pytest

from meas import MeasError
from meas.kick import decay_db, periodic_residue, worst

KICK = 300e-9
FIRST = KICK + 5e-9


def record(response, step=0.1e-9, stop=710e-9):
    t = np.arange(0.0, stop, step)
    y = np.where(t >= KICK, response(np.maximum(t - KICK, 0.0)), 0.0) + 0.2
    return t, y


def test_decaying_mode():
    tau = 50e-9
    t, y = record(lambda x: 0.02 * np.exp(-x / tau) * np.cos(2 * np.pi * 5.7e6 * x))
    value = decay_db(t, y, FIRST, KICK - 50e-9, KICK)
    expected = 20 * np.log10(np.exp(300e-9 / tau))
    assert value == pytest.approx(expected, abs=1.0)


def test_undamped_mode_reads_zero():
    t, y = record(lambda x: 0.0007 * np.sin(2 * np.pi * 5.7e6 * x))
    assert decay_db(t, y, FIRST, KICK - 50e-9, KICK) == pytest.approx(0.0, abs=0.5)


def test_growing_mode_reads_negative():
    t, y = record(lambda x: 0.001 * np.exp(x / 400e-9) * np.sin(2 * np.pi * 5.7e6 * x))
    assert decay_db(t, y, FIRST, KICK - 50e-9, KICK) < -5


def test_kick_edges_are_outside_the_early_window():
    # a 20 mV spike that is over before the window plus a constant 0.7 mV ring (case 2)
    def response(x):
        spike = np.where(x < 1e-9, 0.02, 0.0)
        return spike + 0.0007 * np.sin(2 * np.pi * 5.7e6 * x + 0.5)
    t, y = record(response, step=0.05e-9)
    assert decay_db(t, y, FIRST, KICK - 50e-9, KICK) < 1.0


def test_periodic_residue_keeps_undamped_ringing():
    # LO ripple at 1 GHz plus a constant 20 mV ring at 5 MHz after the kick (case 1)
    step = 1e-12
    t = np.arange(0.0, 710e-9, 5e-12)
    ripple = 0.05 * np.sin(2 * np.pi * 1e9 * t) + 0.01 * np.cos(2 * np.pi * 3e9 * t)
    ring = np.where(t >= KICK, 0.02 * np.sin(2 * np.pi * 5e6 * (t - KICK)), 0.0)
    grid, residue = periodic_residue(t, ripple + ring, 1e-9, KICK - 0.1e-9, step)
    assert decay_db(grid, residue, FIRST, KICK - 1e-9, KICK) == pytest.approx(0.0, abs=0.5)


def test_periodic_residue_removes_the_ripple():
    step = 1e-12
    t = np.arange(0.0, 710e-9, 5e-12)
    ripple = 0.05 * np.sin(2 * np.pi * 1e9 * t)
    ring = np.where(t >= KICK, 0.02 * np.exp(-(t - KICK) / 40e-9), 0.0)
    grid, residue = periodic_residue(t, ripple + ring, 1e-9, KICK - 0.1e-9, step)
    before = (grid > 100e-9) & (grid < KICK - 0.1e-9)
    assert np.max(np.abs(residue[before])) < 1e-4
    assert decay_db(grid, residue, FIRST, KICK - 1e-9, KICK) > 30


def test_worst_takes_the_smallest_in_either_order():
    assert worst(25.0, 40.0) == 25.0
    assert worst(40.0, 25.0) == 25.0
    with pytest.raises(MeasError):
        worst()


def test_empty_windows_fail():
    t = np.arange(0.0, 350e-9, 1e-9)
    with pytest.raises(MeasError):
        decay_db(t, np.zeros_like(t), FIRST, KICK - 50e-9, KICK)
