import numpy as np
import pytest

from meas import MeasError, fits

F = np.geomspace(1e3, 3e9, 400)


def test_node_admittance_returns_the_synthesized_values():
    truth = (1.0e-3, 131e-12, 67e-12, 78.0)
    found = fits.node_admittance(F, fits.node_model(F, *truth))
    assert found == pytest.approx(truth, rel=1e-3)


def test_node_admittance_tells_the_two_capacitors_apart():
    # C_n doubled must not come back as the original
    found = fits.node_admittance(F, fits.node_model(F, 1.0e-3, 200e-12, 134e-12, 78.0))
    assert found[2] == pytest.approx(134e-12, rel=1e-3)


def test_node_admittance_needs_a_negative_capacitance():
    plain = 1e-3 + 2j * np.pi * F * 130e-12
    with pytest.raises(MeasError):
        fits.node_admittance(F, plain)


def test_partial_fractions_recover_two_poles_and_the_feedthrough():
    d, residues, w = -1.0, np.array([117.0, 0.9]), 2 * np.pi * np.array([215e3, 56e6])
    response = fits.partial_fraction_model(F, d, residues, w)
    found_d, found_residues, found_w, rms = fits.partial_fractions(F, response, 2, 1e3, 3e9)
    assert rms < 1e-6
    assert found_d == pytest.approx(d, rel=1e-4)
    assert found_residues == pytest.approx(residues, rel=1e-3)
    assert found_w == pytest.approx(w, rel=1e-3)


def test_parallel_rc():
    resistance, cap = fits.parallel_rc(F, 1 / 2500 + 2j * np.pi * F * 24e-12, 1e3, 10e6)
    assert resistance == pytest.approx(2500, rel=1e-6)
    assert cap == pytest.approx(24e-12, rel=1e-6)


def test_capacitance_at_a_frequency_and_a_missing_point():
    admittance = 2j * np.pi * F * 0.41e-12
    assert fits.capacitance(F, admittance, 1e9) == pytest.approx(0.41e-12, rel=1e-9)
    with pytest.raises(MeasError):
        fits.capacitance(F[F < 1e8], admittance[F < 1e8], 1e9)
    with pytest.raises(MeasError):
        fits.capacitance(F, -admittance, 1e9)


def test_odd_cubic_recovers_both_terms():
    v = np.linspace(-0.2, 0.2, 201)
    g1, g3 = fits.odd_cubic(v, 0.0168 * v - 0.19 * v**3, 0.1)
    assert g1 == pytest.approx(0.0168, rel=1e-6)
    assert g3 == pytest.approx(-0.19, rel=1e-4)
    g1, g3 = fits.odd_cubic(v, 0.0168 * v - 0.38 * v**3, 0.1)
    assert g3 == pytest.approx(-0.38, rel=1e-4)


def test_odd_cubic_needs_the_whole_span_and_a_rising_curve():
    v = np.linspace(0.0, 0.2, 101)
    with pytest.raises(MeasError):
        fits.odd_cubic(v, 0.0168 * v, 0.1)
    v = np.linspace(-0.2, 0.2, 201)
    with pytest.raises(MeasError):
        fits.odd_cubic(v, -0.0168 * v, 0.1)


def shape(gate, slope, v_t, v_s):
    return slope * v_s * fits.softplus((gate - v_t) / v_s)


def test_switch_conduction_and_its_cubic():
    gate = np.linspace(0, 1.2, 241)
    truth = (0.39, 0.735, 0.06)
    found = fits.switch_conduction(gate, shape(gate, *truth))
    assert found == pytest.approx(truth, rel=0.02)
    v = np.linspace(-0.2, 0.2, 201)
    current = shape(1.2 - v / 2, *truth) * v * (1 - 4.4 * v**2)
    assert fits.switch_cubic(v, current, *truth, 1.2) == pytest.approx(-4.4, rel=1e-3)


def test_switch_conduction_rejects_a_curve_of_another_shape():
    gate = np.linspace(0, 1.2, 241)
    with pytest.raises(MeasError):
        fits.switch_conduction(gate, np.where(gate > 0.6, 0.18, 0.0) + 0.1 * np.sin(40 * gate) ** 2)
