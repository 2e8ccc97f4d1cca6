import os
import stat

import pytest

from meas import MeasError, desense
from meas.decks import Decks


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def fake_ngspice(folder, monkeypatch, body):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_decks_need_the_corner_files(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasError):
        Decks(corner, corner)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(corner / "missing.spice"))
    with pytest.raises(MeasError):
        Decks(corner, corner)


def test_decks_need_the_supply(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasError):
        Decks(corner, corner)


def test_a_run_renders_its_template_and_reports_a_stopped_ngspice(corner, monkeypatch):
    (corner / "bench.sp").write_text("* bench\n.include $SIGNOFF_HEADER\nV1 a 0 $LEVEL\n")
    fake_ngspice(corner, monkeypatch, 'grep -q "V1 a 0 7" "$2" && exit 0\nexit 3\n')
    decks = Decks(corner, corner)
    decks.run("first", "bench", LEVEL=7)
    assert "header.spice" in (corner / "first.sp").read_text()
    with pytest.raises(MeasError, match="code 3"):
        decks.run("second", "bench", LEVEL=8)


def test_desense_waits_for_both_runs_before_it_fails(corner, monkeypatch, capsys):
    # the blocked run fails at once, the clean one only after a second
    fake_ngspice(corner, monkeypatch, 'case "$2" in blocked.sp) exit 1 ;; esac\nsleep 1\necho done > clean.done\n')
    code = desense.main(["--lo", "1e9", "--offsets", "5e6,40e6", "--emf", "6.325e-3", "--start", "150e-9", "--stop", "350e-9"])
    assert code == 1
    assert "blocked.sp" in capsys.readouterr().err
    assert (corner / "clean.done").is_file()
