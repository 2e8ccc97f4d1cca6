import os

import numpy as np
import pytest

from meas import MeasError
from meas.figures import main
from meas.waves import read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
EMF = 6.325e-3
LO = 1e9


def write_rx(path, gain5, gain40, gamma, q_sign=1.0, idd=-10e-3):
    """An rx record with known answers: tones at LO + 5 MHz and LO + 40 MHz."""
    t = np.arange(0.0, 500e-9 + 1e-12, 5e-12)
    available = EMF / 2
    i_diff = available * (gain5 * np.cos(2 * np.pi * 5e6 * t) + gain40 * np.cos(2 * np.pi * 40e6 * t))
    q_diff = q_sign * available * gain5 * np.cos(2 * np.pi * 5e6 * t + np.pi / 2)
    rf = 0.5 * (1 + gamma) * EMF * np.sin(2 * np.pi * (LO + 5e6) * t)
    columns = [rf, 0.55 + i_diff / 2, 0.55 - i_diff / 2, 0.55 + q_diff / 2, 0.55 - q_diff / 2, np.full_like(t, idd)]
    data = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(path, data)


def run_rx(tmp_path, monkeypatch, capsys, extra=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = main(["rx", "--lo", "1e9", "--offsets", "5e6,40e6", "--emf", str(EMF),
                 "--start", "300e-9", "--stop", "500e-9", "--vdd", "1.2", *extra])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def test_rx_figures(tmp_path, monkeypatch, capsys):
    write_rx(tmp_path / "rx.txt", gain5=10.0, gain40=0.5, gamma=0.2)
    code, figures = run_rx(tmp_path, monkeypatch, capsys, ["--irr", "--power"])
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(26.02, abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=0.05)
    assert figures["irr_db"] > 60
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)


def test_rx_swapped_quadrature_fails_image_rejection(tmp_path, monkeypatch, capsys):
    write_rx(tmp_path / "rx.txt", gain5=10.0, gain40=0.5, gamma=0.2, q_sign=-1.0)
    _, figures = run_rx(tmp_path, monkeypatch, capsys, ["--irr"])
    assert figures["irr_db"] < -60


def test_rx_missing_record_fails(tmp_path, monkeypatch, capsys):
    assert run_rx(tmp_path, monkeypatch, capsys)[0] == 1


def test_rx_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "rx.txt").write_text(open(os.path.join(CASES, "garbled_rx.txt")).read())
    assert run_rx(tmp_path, monkeypatch, capsys)[0] == 1


def test_reader_refuses_wrong_column_count():
    with pytest.raises(MeasError):
        read_wrdata(os.path.join(CASES, "short_rx.txt"), ["a", "b"])


def test_desense_drop(tmp_path, monkeypatch, capsys):
    write_rx(tmp_path / "clean.txt", gain5=10.0, gain40=0.0, gamma=0.2)
    write_rx(tmp_path / "blocked.txt", gain5=10.0 * 10 ** (-0.7 / 20), gain40=0.0, gamma=0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["desense", "--offsets", "5e6", "--emf", str(EMF), "--start", "300e-9", "--stop", "500e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_drop_db"]) == pytest.approx(0.7, abs=0.01)


def test_desense_gain_rise_reads_negative(tmp_path, monkeypatch, capsys):
    write_rx(tmp_path / "clean.txt", gain5=10.0, gain40=0.0, gamma=0.2)
    write_rx(tmp_path / "blocked.txt", gain5=12.0, gain40=0.0, gamma=0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["desense", "--offsets", "5e6", "--emf", str(EMF), "--start", "300e-9", "--stop", "500e-9"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_drop_db"]) == pytest.approx(-1.58, abs=0.01)


def test_noise_figure_from_input_noise(tmp_path, monkeypatch, capsys):
    # input noise at twice the source's own power (3.01 dB), plus 0.91 dB of folding
    kt4 = 4 * 1.380649e-23 * 300.0
    frequency = np.linspace(4e6, 6e6, 21)
    density = np.full_like(frequency, np.sqrt(2 * kt4 * 493.4))
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, density]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["noise", "--temp", str(300.0 - 273.15)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["nf_lti_db"]) == pytest.approx(3.01, abs=0.01)
    assert float(printed["nf_db"]) == pytest.approx(3.92, abs=0.01)


def test_noise_without_temperature_fails(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(4e6, 6e6, 21)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, np.full_like(frequency, 1e-9)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert main(["noise"]) == 1


def test_noise_shares_by_block():
    from meas.figures import noise_shares

    # powers 4 (source), 16 + 1 (tia), 4 (nic) in units of 1e-10, of 25 in all
    shares = noise_shares(os.path.join(CASES, "noise_parts.txt"))
    assert shares["tia"] == pytest.approx(17 / 25)
    assert shares["source"] == pytest.approx(4 / 25)
    assert shares["nic"] == pytest.approx(4 / 25)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_noise_shares_refuse_an_unknown_device(tmp_path):
    from meas.figures import noise_shares

    path = tmp_path / "parts.txt"
    path.write_text("onoise_total = 1e-5\nonoise_total_n.xmystery.nsg13_lv_nmos = 1e-5\n")
    with pytest.raises(MeasError):
        noise_shares(str(path))
