import numpy as np
import pytest

from meas import MeasError
from meas.figures import main
from meas.phases import running_start

VDD = 1.2
PERIOD = 1e-9
RAMP = 100e-9
STOP = 160e-9


def record(start=0.0, width=0.25, edge=0.05, order=(0, 1, 2, 3), stop_at=None):
    """Four phases with linear edges, running from start on, and a supply ramp ending at RAMP."""
    t = np.arange(0.0, STOP, 2e-12)
    supply = np.clip(t / RAMP, 0.0, 1.0) * VDD
    phases = []
    for slot in order:
        fraction = np.mod(t / PERIOD - slot / 4, 1.0)
        distance = np.abs(fraction - width / 2)
        y = VDD * np.clip((width / 2 + edge / 2 - distance) / edge, 0.0, 1.0)
        running = t >= start
        if stop_at is not None:
            running &= t < stop_at
        phases.append(np.where(running, y, 0.0))
    return t, phases, supply


def test_running_before_the_supply_settles_reads_zero():
    t, phases, supply = record(start=50e-9)
    periods, crossing = running_start(t, phases, supply, VDD, PERIOD)
    assert periods == 0.0
    # adjacent trapezoids of 0.25 width and 0.05 edges cross at half of vdd less a little
    assert crossing == pytest.approx(0.5 * VDD, abs=0.05)


def test_late_start_counts_periods_from_the_supply():
    t, phases, supply = record(start=RAMP + 3.3e-9)
    periods, _ = running_start(t, phases, supply, VDD, PERIOD)
    assert periods == pytest.approx((RAMP + 3.3e-9 - 0.99 * RAMP) / PERIOD, abs=0.05)


def test_narrow_phases_cross_low():
    t, phases, supply = record(width=0.2, edge=0.04)
    _, crossing = running_start(t, phases, supply, VDD, PERIOD)
    assert crossing < 0.05


def test_divider_that_never_runs_reads_the_whole_record():
    t, phases, supply = record(start=2 * STOP)
    periods, crossing = running_start(t, phases, supply, VDD, PERIOD)
    assert periods == pytest.approx((STOP - 0.99 * RAMP) / PERIOD, abs=0.05)
    assert np.isnan(crossing)


def test_phases_out_of_order_read_the_whole_record():
    t, phases, supply = record(order=(0, 3, 2, 1))
    periods, _ = running_start(t, phases, supply, VDD, PERIOD)
    assert periods > 50


def test_overlapping_phases_read_the_whole_record():
    t, phases, supply = record(width=0.4)
    periods, _ = running_start(t, phases, supply, VDD, PERIOD)
    assert periods > 50


def test_divider_that_stops_reads_the_whole_record():
    t, phases, supply = record(stop_at=150e-9)
    periods, _ = running_start(t, phases, supply, VDD, PERIOD)
    assert periods > 50


def test_divider_that_runs_too_briefly_reads_the_whole_record():
    t, phases, supply = record(start=STOP - 10e-9)
    periods, _ = running_start(t, phases, supply, VDD, PERIOD)
    assert periods > 50


def test_supply_that_never_settles_fails():
    t, phases, supply = record()
    with pytest.raises(MeasError):
        running_start(t, phases, 0.9 * supply, VDD, PERIOD)


def test_missing_phase_fails():
    t, phases, supply = record()
    with pytest.raises(MeasError):
        running_start(t, phases[:3], supply, VDD, PERIOD)


def run_divider(tmp_path, monkeypatch, capsys, **kwargs):
    t, phases, supply = record(**kwargs)
    columns = [supply, *phases]
    np.savetxt(tmp_path / "phases.txt", np.column_stack([x for column in columns for x in (t, column)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = main(["divider", "--period", str(PERIOD), "--vdd", str(VDD)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def test_divider_figures(tmp_path, monkeypatch, capsys):
    code, figures = run_divider(tmp_path, monkeypatch, capsys, width=0.2, edge=0.04)
    assert code == 0
    assert figures["start_periods"] == 0.0
    assert figures["crossing_v"] < 0.05


def test_divider_that_never_runs_prints_no_crossing(tmp_path, monkeypatch, capsys):
    code, figures = run_divider(tmp_path, monkeypatch, capsys, start=2 * STOP)
    assert code == 0
    assert figures["start_periods"] > 50
    assert "crossing_v" not in figures


def test_divider_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["divider", "--period", str(PERIOD), "--vdd", str(VDD)]) == 1
