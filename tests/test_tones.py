import numpy as np
import pytest

from meas import MeasError
from meas.tones import db, gain_db, image_rejection_db, phasor, phasors, s11_db, tone_dbm


def grid(stop=200e-9, step=5e-12):
    return np.arange(0.0, stop + step / 2, step)


def test_phasor_amplitude_and_phase():
    t = grid()
    y = 0.3 * np.cos(2 * np.pi * 5e6 * t + 0.4) + 0.1 * np.cos(2 * np.pi * 40e6 * t - 1.0)
    wanted = phasor(t, y, 5e6, 0.0, 200e-9)
    far = phasor(t, y, 40e6, 0.0, 200e-9)
    assert abs(wanted) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(wanted) == pytest.approx(0.4, abs=1e-3)
    assert abs(far) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(far) == pytest.approx(-1.0, abs=1e-3)


def test_phasor_of_a_sine_is_minus_j():
    t = grid()
    value = phasor(t, np.sin(2 * np.pi * 1.005e9 * t), 1.005e9, 0.0, 200e-9, step=0.5e-12)
    assert value == pytest.approx(-1j, abs=1e-3)


def test_phasor_refuses_a_window_without_whole_periods():
    t = grid()
    with pytest.raises(MeasError):
        phasor(t, np.cos(2 * np.pi * 7e6 * t), 7e6, 0.0, 200e-9)


def test_phasor_refuses_a_window_outside_the_record():
    t = grid(stop=100e-9)
    with pytest.raises(MeasError):
        phasor(t, np.cos(2 * np.pi * 5e6 * t), 5e6, 0.0, 200e-9)


def test_gain_is_over_half_the_emf():
    # 31.6 mV out of a 6.325 mV EMF (3.16 mV available) is 20 dB
    assert gain_db(0.031623, 6.325e-3) == pytest.approx(20.0, abs=0.01)


def test_rejection_sign():
    assert db(0.1 / 0.01) == pytest.approx(20.0)
    assert db(0.01 / 0.1) == pytest.approx(-20.0)


def test_db_refuses_zero():
    with pytest.raises(MeasError):
        db(0.0)


def test_tone_dbm_into_50_ohm():
    # 0.3162 V peak is 1 mW, and 70.8 uV peak is -73 dBm
    assert tone_dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-6)
    assert tone_dbm(70.79e-6) == pytest.approx(-73.0, abs=0.01)
    assert tone_dbm(2 * 70.79e-6) == pytest.approx(-66.98, abs=0.01)
    assert tone_dbm(70.79e-6 * np.exp(2.0j)) == pytest.approx(-73.0, abs=0.01)


def test_tone_dbm_of_a_phasor():
    t = grid()
    y = 1e-3 * np.cos(2 * np.pi * 4e9 * t + 0.5) + 3e-3 * np.sin(2 * np.pi * 1.005e9 * t)
    leak = phasor(t, y, 4e9, 0.0, 200e-9, step=0.25e-12)
    assert tone_dbm(leak) == pytest.approx(-50.0, abs=0.02)


def test_tone_dbm_refuses_no_tone():
    for amplitude in (0.0, np.nan, np.inf):
        with pytest.raises(MeasError):
            tone_dbm(amplitude)


def test_s11_matched_and_mismatched():
    emf = -1j * 1e-3
    # 50 Ohm load: half the EMF at the node, no reflection
    with pytest.raises(MeasError):
        s11_db(emf / 2, emf)
    # 100 Ohm load: node at 2/3 of the EMF, gamma = 1/3
    assert s11_db(emf * 2 / 3, emf) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    # 25 Ohm load: node at 1/3, gamma = -1/3, same magnitude
    assert s11_db(emf / 3, emf) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def test_image_rejection_follows_the_quarter_cycle():
    i_phasor = 0.02 * np.exp(0.3j)
    q_lead = 1j * i_phasor * 1.01  # 1% amplitude error, Q ahead as for a tone above the LO
    irr = image_rejection_db(i_phasor, q_lead)
    assert irr == pytest.approx(20 * np.log10(2.01 / 0.01), abs=0.01)
    # swapped LO phases put Q behind I, and the figure turns negative
    assert image_rejection_db(i_phasor, -1j * i_phasor * 1.01) == pytest.approx(-irr, abs=0.01)


def test_phasor_with_drift_removes_a_settling_offset():
    t = grid(stop=500e-9)
    settling = -0.1 * np.exp(-t / 130e-9)
    y = 0.0266 * np.cos(2 * np.pi * 5e6 * t + 0.7) + settling
    plain = phasor(t, y, 5e6, 300e-9, 500e-9)
    fitted = phasor(t, y, 5e6, 300e-9, 500e-9, drift=2)
    assert abs(db(plain / 0.0266)) > 0.2
    assert abs(db(fitted / 0.0266)) < 0.03
    assert np.angle(fitted) == pytest.approx(0.7, abs=0.01)


def test_phasor_with_drift_keeps_a_clean_tone():
    t = grid()
    y = 0.3 * np.cos(2 * np.pi * 5e6 * t - 2.0) + 0.1 * np.cos(2 * np.pi * 40e6 * t) + 0.5
    wanted, far = phasors(t, y, [5e6, 40e6], 0.0, 200e-9, drift=2)
    assert abs(wanted) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(wanted) == pytest.approx(-2.0, abs=1e-3)
    assert abs(far) == pytest.approx(0.1, rel=1e-3)
