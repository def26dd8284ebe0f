import os

import numpy as np
import pytest

from areastrobe import spice
from synthetic import fake_runs, write_raw


def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(XA.Out)": 2 * time, "i(vdd)": -time})
    data = spice.read_raw(tmp_path / "run.raw")
    assert data["time"] == pytest.approx(time)
    assert data["v(xa.out)"] == pytest.approx(2 * time)
    assert data["i(vdd)"] == pytest.approx(-time)


def test_a_vector_that_was_not_saved_raises(tmp_path):
    write_raw(tmp_path / "run.raw", {"time": np.arange(3.0), "v(a)": np.zeros(3)})
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "run.raw")["v(b)"]


def test_cut_short_and_text_files_raise(tmp_path):
    write_raw(tmp_path / "run.raw", {"time": np.arange(100.0), "v(a)": np.zeros(100)})
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-80])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0 0 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "text.raw")


def fake_ngspice(tmp_path, monkeypatch, lines):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_a_failed_operating_point_is_told_apart(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ["Warning: source stepping failed", "Note: Transient op started",
                                         "Error: Transient op failed, timestep too small"])
    with pytest.raises(spice.OperatingPointError):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck")


def test_other_errors_are_not_taken_for_the_operating_point(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ["Error: unknown subckt: xcore"])
    with pytest.raises(spice.SimulationError) as caught:
        spice.run("* deck\n.end\n", tmp_path / "run", "deck")
    assert not isinstance(caught.value, spice.OperatingPointError)


def test_gmin_stepping_warnings_alone_pass(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ["Warning: Dynamic gmin stepping failed", "Note: Source stepping completed"])
    spice.run("* deck\n.end\n", tmp_path / "run", "deck")


# LOOSE TOLERANCES

def test_run_loose_falls_back_to_ngspice_tolerances_when_the_step_collapses(monkeypatch):
    calls = fake_runs(monkeypatch, spice, [spice.SimulationError("deck: ngspice failed (Timestep too small)"), "log"], True)
    assert spice.run_loose(lambda tolerances: f"deck {tolerances}", "folder", "deck", "reltol=5e-3", niceness=0) == "log"
    assert calls == [("deck reltol=5e-3", {"niceness": 0}), ("deck ", {"niceness": 0})]


def test_run_loose_keeps_the_tolerances_of_a_clean_run(monkeypatch):
    calls = fake_runs(monkeypatch, spice, ["log"], True)
    assert spice.run_loose(lambda tolerances: tolerances, "folder", "deck", "reltol=5e-3") == "log"
    assert calls == [("reltol=5e-3", {})]


@pytest.mark.parametrize("error", [spice.OperatingPointError("deck: no operating point"),
                                   spice.SimulationError("deck: ngspice failed (no such vector)")])
def test_run_loose_passes_other_failures_on(monkeypatch, error):
    calls = fake_runs(monkeypatch, spice, [error, "log"])
    with pytest.raises(type(error)):
        spice.run_loose(lambda tolerances: tolerances, "folder", "deck", "reltol=5e-3")
    assert len(calls) == 1
