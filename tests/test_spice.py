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


# SHARED RUNS

def counting_ngspice(tmp_path, monkeypatch, line="v = 1"):
    """A stand-in for ngspice that counts its runs in tmp_path/count, prints line and writes out.raw."""
    folder = tmp_path / "bin"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho run >> {tmp_path}/count\necho 'raw' > out.raw\necho '{line}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return lambda: len((tmp_path / "count").read_text().split()) if (tmp_path / "count").exists() else 0


def bench_folder(tmp_path, monkeypatch, bench):
    folder = tmp_path / "out" / "spec" / bench / "tt"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


DECK = "* title of bench {}\nr1 a 0 1k\n.control\nop\nwrite out.raw\n.endc\n.end\n"


def test_a_deck_that_another_bench_ran_is_copied_and_not_run(tmp_path, monkeypatch):
    runs = counting_ngspice(tmp_path, monkeypatch)
    first = spice.run(DECK.format("a"), bench_folder(tmp_path, monkeypatch, "a"), "deck")
    second_folder = bench_folder(tmp_path, monkeypatch, "b")
    second = spice.run(DECK.format("b"), second_folder, "deck")
    assert runs() == 1 and first == second
    assert (second_folder / "out.raw").read_text() == "raw\n"
    assert spice.CPU_SECONDS[str(second_folder / "deck.sp")] == 0.0
    assert (tmp_path / "out" / spice.SHARED).is_dir()


def test_decks_that_differ_in_a_device_or_an_included_file_both_run(tmp_path, monkeypatch):
    runs = counting_ngspice(tmp_path, monkeypatch)
    spice.run(DECK.format("a"), bench_folder(tmp_path, monkeypatch, "a"), "deck")
    spice.run(DECK.format("a").replace("1k", "2k"), bench_folder(tmp_path, monkeypatch, "b"), "deck")
    assert runs() == 2
    included = DECK.format("a").replace(".end\n", ".include part.sp\n.end\n")
    for bench, value in (("c", "1k"), ("d", "3k")):
        folder = bench_folder(tmp_path, monkeypatch, bench)
        folder.mkdir(parents=True)
        (folder / "part.sp").write_text(f"r2 a 0 {value}\n")
        spice.run(included, folder, "deck")
    assert runs() == 4
    # a deck whose included file can't be read is not shared
    spice.run(DECK.format("a").replace(".end\n", ".include missing.sp\n.end\n"), bench_folder(tmp_path, monkeypatch, "e"), "deck")
    spice.run(DECK.format("a").replace(".end\n", ".include missing.sp\n.end\n"), bench_folder(tmp_path, monkeypatch, "f"), "deck")
    assert runs() == 6


def test_nothing_is_shared_outside_signoff(tmp_path, monkeypatch):
    runs = counting_ngspice(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    spice.run(DECK.format("a"), tmp_path / "one", "deck")
    spice.run(DECK.format("a"), tmp_path / "two", "deck")
    assert runs() == 2


def test_a_failed_run_is_shared_and_fails_alike(tmp_path, monkeypatch):
    runs = counting_ngspice(tmp_path, monkeypatch, line="Error: Transient op failed, timestep too small")
    for bench in ("a", "b"):
        with pytest.raises(spice.OperatingPointError):
            spice.run(DECK.format(bench), bench_folder(tmp_path, monkeypatch, bench), "deck")
    assert runs() == 1


def test_a_run_stopped_at_its_time_out_is_not_shared(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!/bin/sh\necho run >> {tmp_path}/count\nsleep 5\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    for bench in ("a", "b"):
        with pytest.raises(spice.SimulationError, match="had not finished"):
            spice.run(DECK.format(bench), bench_folder(tmp_path, monkeypatch, bench), "deck", timeout=0.5)
    assert len((tmp_path / "count").read_text().split()) == 2


def test_the_key_leaves_out_comments_and_uncalled_subcircuits():
    cells = (".subckt inner a b\nr1 a b 1k\n.ends\n.subckt outer a b\nxi a\n+ b inner\n.ends\n"
             ".subckt spare a b\nr9 a b 9k\n.ends\n")
    deck = "* title\n" + cells + "xo n1 0 outer m=2\n.end\n"
    kept = spice.used_netlist(deck)
    assert "r1 a b 1k" in kept and "xi a  b inner" in kept and "spare" not in kept and "title" not in kept
    key = lambda text: spice.run_key(text, ".", "deck", "init")
    assert key(deck) == key(deck.replace("9k", "5k").replace("* title", "* another bench"))
    assert key(deck) != key(deck.replace("1k", "2k"))
    assert key(deck) != key(deck.replace("xo n1 0 outer", "xo n1 0 inner"))
    assert key(deck) != key(deck.replace("m=2", "m=3"))
    assert key(deck.replace(".end", "a1 d_cosim\n.end")) is None


def test_a_planted_fault_shares_the_whole_runs_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "faults" / "cp_sink_count" / "run" / "spec" / "model" / "tt"))
    assert spice.shared_folder() == tmp_path / "out" / spice.SHARED
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "spec" / "model" / "tt"))
    assert spice.shared_folder() == tmp_path / "out" / spice.SHARED
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere" / "model"))
    assert spice.shared_folder() is None
    monkeypatch.delenv("SIGNOFF_DIR")
    assert spice.shared_folder() is None
