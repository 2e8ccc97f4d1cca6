import numpy as np
import pytest

from meas import MeasError
from meas import decks, model


def line(index, frequency, values):
    words = ["bin", str(index), f"{frequency:.9e}"]
    for name, value in zip(model.SIGNALS, values):
        words += [name, f"{value.real:.9e}", f"{value.imag:.9e}"]
    return " ".join(words)


def test_parse_bins_reads_every_signal_in_order():
    values = [1 + 2j, 3 - 4j, 5 + 6j, -7 + 8j, 9 - 1j]
    text = "Verilator banner\n" + line(1, 40e6, values[::-1]) + "\n" + line(0, 5e6, values) + "\n"
    first, second = model.parse_bins(text, 2)
    assert [first[name] for name in model.SIGNALS] == pytest.approx(values)
    assert [second[name] for name in model.SIGNALS] == pytest.approx(values[::-1])


def test_parse_bins_fails_on_a_missing_or_garbled_bin():
    good = line(0, 5e6, [1j] * 5)
    with pytest.raises(MeasError):
        model.parse_bins(good, 2)
    with pytest.raises(MeasError):
        model.parse_bins(good.replace("rfin", "node"), 1)
    with pytest.raises(MeasError):
        model.parse_bins(good.replace("1.000000000e+00", "nan", 1), 1)
    with pytest.raises(MeasError):
        model.parse_bins(good.rsplit(" ", 1)[0], 1)


def test_render_fills_longest_names_first_and_fails_on_a_left_token():
    text = "tran $STEP $STOP\n.include $S/x"
    assert decks.render("deck", text, {"STEP": "2p", "STOP": "11n", "S": "/a"}) == "tran 2p 11n\n.include /a/x"
    with pytest.raises(MeasError):
        decks.render("deck", text, {"STEP": "2p", "S": "/a"})


def test_powers_of_a_50_ohm_source():
    assert model.emf_of_dbm(-40) == pytest.approx(6.325e-3, rel=1e-3)
    # the available voltage is half the EMF
    assert model.dbm_of_available(model.emf_of_dbm(-8) / 2) == pytest.approx(-8)
    with pytest.raises(MeasError):
        model.dbm_of_available(0.0)


def test_intercept_from_a_product_of_known_level():
    # a product 40 dB below two -25 dBm tones puts the intercept 20 dB above them
    assert model.intercept_dbm(-25, -65) == pytest.approx(-5)
    assert model.intercept_dbm(-25, -105) == pytest.approx(15)


def test_output_swing_of_a_known_limit():
    current = np.linspace(-400e-6, 400e-6, 201)
    out = 1.1 * np.tanh(5000 * current / 1.1)
    # the sweep folds back past its peak, as the TIA does once its output stage saturates
    out = np.where(np.abs(current) > 300e-6, out - 0.3 * (np.abs(current) - 300e-6) / 100e-6 * np.sign(current), out)
    assert model.output_swing(current, out, 5000) == pytest.approx(1.1, rel=0.02)


def test_level_at_finds_the_crossing_of_a_rising_function():
    def drop(power):
        return 10 ** ((power + 3.0) / 10)
    assert model.level_at(drop, 1.0, -40.0, 6.0, steps=10) == pytest.approx(-3.0, abs=0.02)


def test_level_at_never_looks_far_past_the_crossing():
    seen = []

    def drop(power):
        seen.append(power)
        return 10 ** ((power + 20.0) / 10)
    assert model.level_at(drop, 1.0, -40.0, 6.0, steps=10) == pytest.approx(-20.0, abs=0.02)
    assert max(seen) <= -20.0 + 3.0


def test_level_at_reports_a_target_not_reached_and_fails_one_reached_at_the_start():
    def drop(power):
        return 10 ** ((power - 20.0) / 10)
    assert model.level_at(drop, 1.0, -40.0, 6.0) is None
    with pytest.raises(MeasError):
        model.level_at(lambda power: 5.0, 1.0, -40.0, 6.0)


def test_crossing_interpolates_the_first_rise_through_the_target():
    assert model.crossing([-8, -2, 1, 4], [0.1, 0.4, 0.8, 1.6], 1.0) == pytest.approx(1.75)
    assert model.crossing([0, 1, 2, 3], [0.0, 2.0, 0.0, 2.0], 1.0) == pytest.approx(0.5)


def test_crossing_fails_outside_the_samples_or_on_unordered_input():
    with pytest.raises(MeasError):
        model.crossing([-8, -2, 1], [0.1, 0.2, 0.3], 1.0)
    with pytest.raises(MeasError):
        model.crossing([-8, -2, 1], [1.2, 1.5, 2.0], 1.0)
    with pytest.raises(MeasError):
        model.crossing([1, -2, 4], [0.1, 0.5, 2.0], 1.0)
