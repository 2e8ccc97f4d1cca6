import os

import numpy as np
import pytest

from meas import MeasError
from meas.figures import main
from meas.waves import read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
EMF = 6.325e-3
LO = 1e9


def write_rx(path, gain5, gain40, gamma, q_sign=1.0, idd=-10e-3, offset_i=0.0, offset_q=0.0, leaks=()):
    """An rx record with known answers: tones at LO + 5 MHz and LO + 40 MHz.

    leaks holds (harmonic of the LO, peak volts) of tones added at RFIN.
    """
    t = np.arange(0.0, 500e-9 + 1e-12, 5e-12)
    available = EMF / 2
    i_diff = available * (gain5 * np.cos(2 * np.pi * 5e6 * t) + gain40 * np.cos(2 * np.pi * 40e6 * t)) + offset_i
    q_diff = q_sign * available * gain5 * np.cos(2 * np.pi * 5e6 * t + np.pi / 2) + offset_q
    rf = 0.5 * (1 + gamma) * EMF * np.sin(2 * np.pi * (LO + 5e6) * t)
    for harmonic, amplitude in leaks:
        rf += amplitude * np.cos(2 * np.pi * harmonic * LO * t + 0.3 * harmonic)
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


def test_rx_output_offsets(tmp_path, monkeypatch, capsys):
    write_rx(tmp_path / "rx.txt", gain5=10.0, gain40=0.5, gamma=0.2, offset_i=0.012, offset_q=-0.007)
    code, figures = run_rx(tmp_path, monkeypatch, capsys, ["--offsets-out"])
    assert code == 0
    assert figures["offset_i_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["offset_q_mv"] == pytest.approx(-7.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_rx_lo_emission(tmp_path, monkeypatch, capsys):
    # -74, -55 and -30 dBm into 50 Ohm
    volts = {n: np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10)) for n, dbm in ((1, -74.0), (2, -55.0), (4, -30.0))}
    write_rx(tmp_path / "rx.txt", gain5=10.0, gain40=0.5, gamma=0.2, leaks=volts.items())
    code, figures = run_rx(tmp_path, monkeypatch, capsys, ["--emission"])
    assert code == 0
    assert figures["lo_emission_1x_dbm"] == pytest.approx(-74.0, abs=0.05)
    assert figures["lo_emission_2x_dbm"] == pytest.approx(-55.0, abs=0.05)
    assert figures["lo_emission_4x_dbm"] == pytest.approx(-30.0, abs=0.05)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=0.05)


def test_rx_lo_emission_from_a_missing_or_garbled_record_fails(tmp_path, monkeypatch, capsys):
    assert run_rx(tmp_path, monkeypatch, capsys, ["--emission"])[0] == 1
    (tmp_path / "rx.txt").write_text(open(os.path.join(CASES, "garbled_rx.txt")).read())
    assert run_rx(tmp_path, monkeypatch, capsys, ["--emission"])[0] == 1


def test_rx_lo_emission_refuses_a_window_without_whole_lo_periods(tmp_path, monkeypatch, capsys):
    write_rx(tmp_path / "rx.txt", gain5=10.0, gain40=0.5, gamma=0.2, leaks=[(1, 1e-4)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = main(["rx", "--lo", "1.0001e9", "--offsets", "5e6", "--emf", str(EMF),
                 "--start", "300e-9", "--stop", "500e-9", "--emission"])
    assert code == 1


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
    # the blocker sits 32 dB above the wanted tone at the output, as in the receiver
    write_rx(tmp_path / "clean.txt", gain5=10.0, gain40=0.0, gamma=0.2)
    write_rx(tmp_path / "blocked.txt", gain5=10.0 * 10 ** (-0.7 / 20), gain40=400.0, gamma=0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["desense", "--lo", "1e9", "--offsets", "5e6,40e6", "--emf", str(EMF), "--start", "300e-9", "--stop", "500e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_drop_db"]) == pytest.approx(0.7, abs=0.01)


def test_desense_gain_rise_reads_negative(tmp_path, monkeypatch, capsys):
    write_rx(tmp_path / "clean.txt", gain5=10.0, gain40=0.0, gamma=0.2)
    write_rx(tmp_path / "blocked.txt", gain5=12.0, gain40=0.0, gamma=0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["desense", "--lo", "1e9", "--offsets", "5e6,40e6", "--emf", str(EMF), "--start", "300e-9", "--stop", "500e-9"])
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


def test_noise_shares_of_the_extracted_core(tmp_path):
    from meas.figures import noise_shares

    path = tmp_path / "parts.txt"
    path.write_text(
        "onoise_total = 2e-5\n"
        "onoise_total_n.xcore.x12.nsg13_lv_nmos = 1e-5\n"
        "onoise_total_n.xcore.xnici.xcore.xk1.nsg13_lv_nmos = 1e-5\n"
        "onoise_total_rs = 1e-5\n"
        "onoise_total_n.xtia.xota.xm1.nsg13_lv_nmos = 1e-5\n"
    )
    shares = noise_shares(str(path))
    assert shares == pytest.approx({"core": 0.25, "nic": 0.25, "source": 0.25, "tia": 0.25})


def test_noise_shares_refuse_an_unknown_device(tmp_path):
    from meas.figures import noise_shares

    path = tmp_path / "parts.txt"
    path.write_text("onoise_total = 1e-5\nonoise_total_n.xmystery.nsg13_lv_nmos = 1e-5\n")
    with pytest.raises(MeasError):
        noise_shares(str(path))


def test_noise_shares_of_correlated_device_totals(tmp_path):
    from meas.figures import noise_shares

    # the pair's own total holds 44% more power than its sources, which add to the total
    path = tmp_path / "parts.txt"
    path.write_text(
        "onoise_total = 2e-5\n"
        "onoise_total_n.xtia.xota.xm1.nsg13_lv_pmos = 1.2e-5\n"
        "onoise_total_n.xtia.xota.xm1.nsg13_lv_pmos_idid = 0.8e-5\n"
        "onoise_total_n.xtia.xota.xm1.nsg13_lv_pmos_igig = 0.6e-5\n"
        "onoise_total_rs = 1.7320508e-5\n"
    )
    shares = noise_shares(str(path))
    assert shares["tia"] == pytest.approx(1.44 / 4.44)


def test_noise_shares_refuse_sources_short_of_the_total(tmp_path):
    from meas.figures import noise_shares

    path = tmp_path / "parts.txt"
    path.write_text(
        "onoise_total = 2e-5\n"
        "onoise_total_n.xtia.xota.xm1.nsg13_lv_pmos = 1e-5\n"
        "onoise_total_n.xtia.xota.xm1.nsg13_lv_pmos_idid = 1e-5\n"
        "onoise_total_rs = 1e-5\n"
    )
    with pytest.raises(MeasError):
        noise_shares(str(path))


def write_probe_runs(folder, stem, dc, pole, extra):
    """Probe records of a loop with a known return ratio, as the loops deck writes them."""
    frequency = np.logspace(3, 9, 1201)
    gain = dc / (1 + 1j * frequency / pole) / (1 + 1j * frequency / extra)
    # a unilateral loop broken at a high-impedance input: the forward side at 1 V gives the
    # return side at -T, and a current into the return side hardly passes the probe
    v_forward = np.ones_like(gain)
    v_return = -gain
    through = np.full_like(gain, 1e-9)
    for suffix, columns in (("v", (v_return, v_forward, np.zeros_like(gain))),
                            ("i", (np.zeros_like(gain), np.zeros_like(gain), through))):
        data = np.column_stack([x for value in columns for x in (frequency, value.real, value.imag)])
        np.savetxt(folder / f"{stem}_{suffix}.txt", data)
    margin = 180 + np.degrees(np.angle(gain[np.argmax(np.abs(gain) < 1)]))
    return margin


def write_phases(folder, states, vdd=1.2):
    levels = []
    for state in range(states):
        levels += [vdd if phase == state else 0.0 for phase in range(4)]
    np.savetxt(folder / "phases.txt", np.column_stack([x for level in levels for x in (0.0, level)]))


@pytest.mark.parametrize("order", [(1e7, 3e6), (3e6, 1e7)])
def test_loops_report_the_smallest_margin_in_either_order(tmp_path, monkeypatch, capsys, order):
    write_phases(tmp_path, 2)
    expected = {}
    for loop in ("tia_dm", "tia_cm", "nic_cm"):
        margins = []
        for state, extra in enumerate(order):
            for side in ("i", "q"):
                margins.append(write_probe_runs(tmp_path, f"{loop}_{side}_s{state}", 1000, 1e4, extra))
        expected[loop] = min(margins)
    # the VOCM buffer is one loop shared by I and Q
    expected["vocm"] = min(write_probe_runs(tmp_path, f"vocm_s{state}", 300, 3e4, extra)
                           for state, extra in enumerate(reversed(order)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["loops", "--states", "2", "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for loop, margin in expected.items():
        assert float(printed[f"pm_{loop}_deg"]) == pytest.approx(margin, abs=1.0)
    assert float(printed["pm_tia_dm_deg"]) < 45
    assert expected["vocm"] != pytest.approx(expected["tia_dm"], abs=1.0)


def test_loops_fail_without_the_vocm_records(tmp_path, monkeypatch):
    write_phases(tmp_path, 2)
    for loop in ("tia_dm", "tia_cm", "nic_cm"):
        for state in range(2):
            for side in ("i", "q"):
                write_probe_runs(tmp_path, f"{loop}_{side}_s{state}", 1000, 1e4, 1e7)
    write_probe_runs(tmp_path, "vocm_s0", 1000, 1e4, 1e7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["loops", "--states", "2", "--vdd", "1.2"]) == 1


def test_loops_fail_when_no_phase_is_held(tmp_path, monkeypatch):
    write_phases(tmp_path, 2)
    data = np.loadtxt(tmp_path / "phases.txt")
    data[1::2] = 0.6  # every LO at mid-rail, as with metastable latches
    np.savetxt(tmp_path / "phases.txt", data.reshape(1, -1))
    for loop in ("tia_dm", "tia_cm", "nic_cm"):
        for state in range(2):
            for side in ("i", "q"):
                write_probe_runs(tmp_path, f"{loop}_{side}_s{state}", 1000, 1e4, 1e7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["loops", "--states", "2", "--vdd", "1.2"]) == 1


def write_power(path, milliamps, total=None):
    """A power record: the supply current and the current through each block's ammeter.

    Each block draws its mean with a 2 GHz ripple, and ten times as much before 100 ns.
    """
    t = np.arange(0.0, 350e-9 + 1e-12, 5e-12)
    start_up = np.where(t < 100e-9, 10.0, 1.0)
    blocks = [1e-3 * ma * start_up * (1 + 0.5 * np.sin(2 * np.pi * 2e9 * t)) for ma in milliamps]
    supply = -sum(blocks) if total is None else total * np.ones_like(t)
    data = np.column_stack([x for column in [supply, *blocks] for x in (t, column)])
    np.savetxt(path, data)


def run_power(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = main(["power", "--start", "150e-9", "--stop", "350e-9", "--vdd", "1.2"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def test_power_by_block(tmp_path, monkeypatch, capsys):
    write_power(tmp_path / "power.txt", [5.0, 4.0, 1.5, 0.5])
    code, figures = run_power(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["power_lo_gen_mw"] == pytest.approx(6.0, rel=1e-3)
    assert figures["power_core_mw"] == pytest.approx(4.8, rel=1e-3)
    assert figures["power_tia_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["power_bias_mw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["power_total_mw"] == pytest.approx(13.2, rel=1e-3)


def test_power_fails_when_the_blocks_miss_part_of_the_supply(tmp_path, monkeypatch, capsys):
    write_power(tmp_path / "power.txt", [5.0, 4.0, 1.5, 0.5], total=-12e-3)
    assert run_power(tmp_path, monkeypatch, capsys)[0] == 1


def test_power_fails_with_an_ammeter_turned_round(tmp_path, monkeypatch, capsys):
    write_power(tmp_path / "power.txt", [5.0, 4.0, 1.5, -0.5], total=-11e-3)
    assert run_power(tmp_path, monkeypatch, capsys)[0] == 1


def test_power_fails_on_a_missing_short_or_garbled_record(tmp_path, monkeypatch, capsys):
    assert run_power(tmp_path, monkeypatch, capsys)[0] == 1
    write_power(tmp_path / "power.txt", [5.0, 4.0, 1.5, 0.5])
    data = np.loadtxt(tmp_path / "power.txt")
    np.savetxt(tmp_path / "power.txt", data[data[:, 0] < 250e-9])
    assert run_power(tmp_path, monkeypatch, capsys)[0] == 1
    np.savetxt(tmp_path / "power.txt", data[:, :8])
    assert run_power(tmp_path, monkeypatch, capsys)[0] == 1
    (tmp_path / "power.txt").write_text(open(os.path.join(CASES, "garbled_rx.txt")).read())
    assert run_power(tmp_path, monkeypatch, capsys)[0] == 1


KICK_AT = 150e-9
KICK_END = 150.03e-9


def write_kick(path, tau_dm, tau_cm, i_only=False, ripple=0.0):
    """A kick record whose differential and common modes ring down with known time constants.

    The Q pair rings like the I pair unless i_only, where it stays at rest. ripple adds an
    LO-like tone at 1 GHz on every node, which the running-LO reading must remove.
    """
    t = np.arange(0.0, 560e-9, 0.1e-9)
    after = np.maximum(t - KICK_END, 0.0)
    step = t >= KICK_END
    dm = np.where(step, 4e-3 * np.exp(-after / tau_dm), 0.0)
    cm = np.where(step, 2e-3 * np.exp(-after / tau_cm), 0.0)
    lo = ripple * np.sin(2 * np.pi * 1e9 * t)
    pairs = []
    for rings in (True, not i_only):
        p = 0.22 + lo + (cm + dm / 2 if rings else 0.0)
        n = 0.22 + lo + (cm - dm / 2 if rings else 0.0)
        pairs += [p, n]
    outputs = [np.full_like(t, 0.6)] * 4
    columns = [pairs[0], pairs[1], pairs[2], pairs[3], *outputs]
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]))


def run_kick(tmp_path, monkeypatch, capsys, extra=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = main(["kick", "--kick", str(KICK_AT), "--kick-end", str(KICK_END), *extra])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def expected_decay(tau):
    # the early and late windows start 300 ns apart, and each peak sits at its window's start
    return 20 * np.log10(np.exp(300e-9 / tau))


def test_kick_reads_each_mode(tmp_path, monkeypatch, capsys):
    write_kick(tmp_path / "kick.txt", tau_dm=40e-9, tau_cm=100e-9)
    code, figures = run_kick(tmp_path, monkeypatch, capsys)
    assert code in (0, None)
    assert figures["decay_dm_db"] == pytest.approx(expected_decay(40e-9), abs=1.0)
    assert figures["decay_cm_db"] == pytest.approx(expected_decay(100e-9), abs=0.5)
    assert figures["decay_db"] == figures["decay_cm_db"]


@pytest.mark.parametrize("slow", ["dm", "cm"])
def test_kick_takes_the_worse_mode_in_either_order(tmp_path, monkeypatch, capsys, slow):
    taus = {"dm": 30e-9, "cm": 30e-9}
    taus[slow] = 120e-9
    write_kick(tmp_path / "kick.txt", tau_dm=taus["dm"], tau_cm=taus["cm"])
    _, figures = run_kick(tmp_path, monkeypatch, capsys)
    assert figures["decay_db"] == pytest.approx(expected_decay(120e-9), abs=1.0)
    assert figures["decay_db"] == figures[f"decay_{slow}_db"]


def test_kick_that_misses_a_pair_fails(tmp_path, monkeypatch, capsys):
    # a pair that never moves has nothing to decay, which must not read as a good figure
    write_kick(tmp_path / "kick.txt", tau_dm=30e-9, tau_cm=30e-9, i_only=True)
    code, figures = run_kick(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "decay_db" not in figures


def test_kick_with_the_lo_running_removes_the_ripple(tmp_path, monkeypatch, capsys):
    write_kick(tmp_path / "kick.txt", tau_dm=40e-9, tau_cm=100e-9, ripple=0.05)
    _, figures = run_kick(tmp_path, monkeypatch, capsys, ["--period", "1e-9"])
    assert figures["decay_dm_db"] == pytest.approx(expected_decay(40e-9), abs=1.5)
    assert figures["decay_cm_db"] == pytest.approx(expected_decay(100e-9), abs=1.0)


def test_kick_missing_or_garbled_record_fails(tmp_path, monkeypatch, capsys):
    assert run_kick(tmp_path, monkeypatch, capsys)[0] == 1
    (tmp_path / "kick.txt").write_text("0 0.2 0 0.2\n1e-9 0.2 1e-9\n")
    assert run_kick(tmp_path, monkeypatch, capsys)[0] == 1
