import numpy as np
import pytest

from meas import MeasError
from meas.startup import settle_time

VDD = 1.2
NOMINAL = {"vbb": 0.2, "ib": 20e-6}
WINDOW = {"vbb": 0.1, "ib": 0.25}


def run(delay_vbb=1e-6, delay_ib=2e-6, final_vbb=0.2, final_ib=20e-6, drift=0.0):
    t = np.linspace(0.0, 30e-6, 30001)
    supply = np.clip(t / 10e-6, 0.0, 1.0) * VDD
    ramp_done = 9e-6
    vbb = np.where(t > ramp_done + delay_vbb, final_vbb, 0.0) + drift * t / 30e-6 * final_vbb
    ib = np.where(t > ramp_done + delay_ib, final_ib, 0.0)
    return t, {"vbb": vbb, "ib": ib}, supply


def test_settle_counts_from_ninety_percent():
    t, outputs, supply = run()
    assert settle_time(t, outputs, supply, VDD, NOMINAL, WINDOW) == pytest.approx(2e-6, abs=0.01e-6)


def test_latest_output_decides_in_either_order():
    t, outputs, supply = run(delay_vbb=3e-6, delay_ib=1e-6)
    assert settle_time(t, outputs, supply, VDD, NOMINAL, WINDOW) == pytest.approx(3e-6, abs=0.01e-6)


def test_reference_that_never_starts_reads_the_whole_run():
    t, outputs, supply = run(final_ib=0.0)
    outputs["ib"] = np.zeros_like(t)
    assert settle_time(t, outputs, supply, VDD, NOMINAL, WINDOW) == pytest.approx(30e-6)


def test_final_value_outside_window_reads_the_whole_run():
    t, outputs, supply = run(final_ib=26e-6)
    assert settle_time(t, outputs, supply, VDD, NOMINAL, WINDOW) == pytest.approx(30e-6)


def test_drifting_output_reads_the_whole_run():
    t, outputs, supply = run(drift=0.2)
    assert settle_time(t, outputs, supply, VDD, NOMINAL, WINDOW) == pytest.approx(30e-6)


def test_supply_that_never_rises_fails():
    t, outputs, supply = run()
    with pytest.raises(MeasError):
        settle_time(t, outputs, supply * 0.5, VDD, NOMINAL, WINDOW)


def test_output_without_a_window_fails():
    t, outputs, supply = run()
    outputs["vocm"] = outputs["vbb"]
    with pytest.raises(MeasError):
        settle_time(t, outputs, supply, VDD, NOMINAL, WINDOW)
