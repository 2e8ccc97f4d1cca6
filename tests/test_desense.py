import numpy as np
import pytest

from meas.figures import main

EMF = 6.325e-3
WANTED = 12.5e-3
BLOCKER = 8e-3


def write_record(path, wanted, blocker, offset, constant, products=0.0):
    """An rx record whose differential I output carries the tones over a decaying offset.

    Every record also holds a slower start-up decay and LO ripple at 1 and 2 GHz. products
    is the peak of each blocker product at 35, 45, 75, 85 and 120 MHz.
    """
    t = np.arange(0.0, 460e-9 + 1e-12, 10e-12)
    i_diff = (
        wanted * np.cos(2 * np.pi * 5e6 * t + 0.3)
        + blocker * np.cos(2 * np.pi * 40e6 * t - 1.1)
        + offset * np.exp(-t / constant)
        - 16e-3 * np.exp(-t / 130e-9)
        + 2e-3 * np.cos(2 * np.pi * 1e9 * t + 0.5)
        + 1e-3 * np.cos(2 * np.pi * 2e9 * t)
    )
    for index, frequency in enumerate((35e6, 45e6, 75e6, 85e6, 120e6)):
        i_diff += products * np.cos(2 * np.pi * frequency * t + index)
    q_diff = wanted * np.cos(2 * np.pi * 5e6 * t + 0.3 + np.pi / 2)
    rf = 0.6 * EMF * np.sin(2 * np.pi * 1.005e9 * t)
    columns = [rf, 0.55 + i_diff / 2, 0.55 - i_diff / 2, 0.55 + q_diff / 2, 0.55 - q_diff / 2, np.full_like(t, -10e-3)]
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]))


def read_desense(tmp_path, monkeypatch, capsys, start):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = main(["desense", "--lo", "1e9", "--offsets", "5e6,40e6", "--emf", str(EMF),
                 "--start", str(start), "--stop", str(start + 200e-9)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def available_db(amplitude):
    return 20 * np.log10(amplitude / (EMF / 2))


@pytest.mark.parametrize("start", [150e-9, 200e-9, 250e-9])
def test_blocked_gain_follows_a_decaying_offset(tmp_path, monkeypatch, capsys, start):
    # the blocker's onset leaves 130 mV decaying with 80 ns, against a 12.5 mV wanted tone
    blocked = WANTED * 10 ** (-0.4 / 20)
    write_record(tmp_path / "clean.txt", WANTED, 0.0, 10e-3, 80e-9)
    write_record(tmp_path / "blocked.txt", blocked, BLOCKER, 130e-3, 80e-9, products=0.3e-3)
    code, figures = read_desense(tmp_path, monkeypatch, capsys, start)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(available_db(WANTED), abs=0.01)
    assert figures["gain_blocked_db"] == pytest.approx(available_db(blocked), abs=0.01)
    assert figures["gain_drop_db"] == pytest.approx(0.4, abs=0.02)


def test_drop_holds_when_the_window_moves(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "clean.txt", WANTED, 0.0, 10e-3, 80e-9)
    write_record(tmp_path / "blocked.txt", WANTED * 10 ** (-0.7 / 20), BLOCKER, 130e-3, 60e-9, products=0.3e-3)
    drops = [read_desense(tmp_path, monkeypatch, capsys, start)[1]["gain_drop_db"] for start in (150e-9, 200e-9, 250e-9)]
    assert max(drops) - min(drops) < 0.02
    assert np.mean(drops) == pytest.approx(0.7, abs=0.02)


def test_a_tone_outside_the_fit_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "clean.txt", WANTED, 0.0, 10e-3, 80e-9)
    write_record(tmp_path / "blocked.txt", WANTED, BLOCKER, 130e-3, 80e-9)
    t = np.loadtxt(tmp_path / "blocked.txt")
    t[:, 3] += 2e-3 * np.cos(2 * np.pi * 22e6 * t[:, 2])
    np.savetxt(tmp_path / "blocked.txt", t)
    assert read_desense(tmp_path, monkeypatch, capsys, 150e-9)[0] == 1


def test_rx_reads_the_blocked_gain_as_desense_does(tmp_path, monkeypatch, capsys):
    blocked = WANTED * 10 ** (-1.2 / 20)
    write_record(tmp_path / "rx.txt", blocked, BLOCKER, 130e-3, 80e-9, products=0.3e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["rx", "--lo", "1e9", "--offsets", "5e6,40e6", "--emf", str(EMF),
                 "--start", "150e-9", "--stop", "350e-9", "--settling"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(available_db(blocked), abs=0.01)
    assert float(printed["rejection_db"]) == pytest.approx(20 * np.log10(blocked / BLOCKER), abs=0.01)
