import math

import numpy as np
import pytest

from areastrobe import cosim, measure
from synthetic import VDD, fake_runs, script

loop = script("benches/loop.py")
PS = 1e-12
NS = 1e-9


def test_plan_forces_the_band_then_selects_the_tap():
    writes, latest = loop.plan(2)
    assert [address for _, address, _ in writes] == [cosim.CTRL, cosim.BAND_SET, cosim.CTRL, cosim.SEL]
    assert writes[1][2] == 2 and writes[3][2] == loop.SELECT
    assert writes[0][2] & cosim.CTRL_EN == 0 and writes[2][2] & cosim.CTRL_EN
    assert writes[2][2] & cosim.CTRL_BAND_FORCE and writes[2][2] & cosim.CTRL_AUTO_RELOCK
    assert writes[0][0] == pytest.approx(loop.FIRST_WRITE)
    assert latest == pytest.approx(writes[2][0] + 8.2 * loop.DIV4)
    assert writes[2][0] == pytest.approx(loop.FIRST_WRITE + 2 * cosim.WRITE_SLOT * loop.DIV4)


def test_plan_without_relock():
    writes, _ = loop.plan(5, relock=False)
    assert writes[1][2] == 5
    assert writes[2][2] & cosim.CTRL_AUTO_RELOCK == 0


def test_plan_refuses_a_band_out_of_range():
    with pytest.raises(cosim.SimulationError):
        loop.plan(8)


def test_preset_window_takes_whole_clock_periods_up_to_the_release():
    start, stop = loop.preset_window(21.5 * NS, 31.5 * NS)
    assert stop == pytest.approx(31.5 * NS)
    assert start == pytest.approx(31.5 * NS - 4 * loop.DIV4)
    start, _ = loop.preset_window(29.0 * NS, 31.5 * NS)
    assert start == pytest.approx(31.5 * NS - loop.DIV4)


@pytest.mark.parametrize("enable, release", [(30.0 * NS, 31.5 * NS), (31.5 * NS, 21.5 * NS), (math.nan, 31.5 * NS),
                                             (21.5 * NS, math.nan)])
def test_preset_window_refuses_a_short_or_missing_stretch(enable, release):
    with pytest.raises(measure.MeasureError):
        loop.preset_window(enable, release)


def test_logic_events_first_rise_and_end_level():
    time = np.linspace(0, 10 * NS, 10001)
    rising = np.where(time < 3 * NS, 0.0, VDD)
    pulse = np.where((time > 2 * NS) & (time < 4 * NS), VDD, 0.0)
    events = loop.logic_events(time, {"cp_en": rising, "oe": pulse, "lost": np.zeros_like(time)}, VDD)
    assert events["cp_en"][0] == pytest.approx(3 * NS, abs=1e-3 * NS)
    assert events["cp_en"][2] == 1
    assert events["oe"][0] == pytest.approx(2 * NS, abs=1e-3 * NS)
    assert events["oe"][2] == 0
    assert math.isnan(events["lost"][0]) and math.isnan(events["lost"][1]) and events["lost"][2] == 0


def test_logic_events_first_and_last_of_two_rises():
    time = np.linspace(0, 10 * NS, 10001)
    wave = np.where(((time > 6 * NS) & (time < 7 * NS)) | (time > 8 * NS), VDD, 0.0)
    first, last, level = loop.logic_events(time, {"locked": wave}, VDD)["locked"]
    assert first == pytest.approx(6 * NS, abs=1e-3 * NS)
    assert last == pytest.approx(8 * NS, abs=1e-3 * NS) and level == 1


def test_logic_events_refuses_a_short_or_broken_wave():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(measure.MeasureError):
        loop.logic_events(time, {"oe": np.zeros(10)}, VDD)
    broken = np.zeros(11)
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.logic_events(time, {"oe": broken}, VDD)


# RUNS

def test_simulate_runs_again_without_tolerances_when_the_step_collapses(monkeypatch):
    calls = fake_runs(monkeypatch, loop.spice, [loop.spice.SimulationError("loop: ngspice failed (Timestep too small)"), "log"])
    shunt, log = loop.simulate("folder", "loop", lambda shunt, tolerances: f"{shunt:.0e}|{tolerances}")
    assert (shunt, log) == (loop.SHUNTS[0], "log")
    assert calls == [f"{loop.SHUNTS[0]:.0e}|{loop.TOLERANCES}", f"{loop.SHUNTS[0]:.0e}|"]


def test_simulate_moves_to_the_next_shunt_without_an_operating_point(monkeypatch):
    calls = fake_runs(monkeypatch, loop.spice, [loop.spice.OperatingPointError("loop: no operating point"), "log"])
    shunt, _ = loop.simulate("folder", "loop", lambda shunt, tolerances: f"{shunt:.0e}|{tolerances}")
    assert shunt == loop.SHUNTS[1]
    assert calls[1] == f"{loop.SHUNTS[1]:.0e}|{loop.TOLERANCES}"


def test_simulate_passes_other_failures_on(monkeypatch):
    fake_runs(monkeypatch, loop.spice, [loop.spice.SimulationError("loop: ngspice failed (no such vector)")])
    with pytest.raises(loop.spice.SimulationError, match="no such vector"):
        loop.simulate("folder", "loop", lambda shunt, tolerances: "deck")


def test_loop_deck_carries_the_tolerances():
    writes, _ = loop.plan(2)
    rises = loop.decks.clock_edges(loop.PERIOD, 4)
    text = loop.deck("* header", "* netlist", rises, 3e-9, writes, "loop", 4e8, tolerances=loop.TOLERANCES)
    assert f".options method=trap rshunt=4e+08 klu {loop.TOLERANCES}\n" in text


# STEP RESPONSE

def spans_of_run(count=60):
    starts = 0.06 * NS + loop.PERIOD * np.arange(count)
    return starts, np.arange(count) * PS


def test_transistor_errors_from_ahead_of_the_step():
    starts, errors = spans_of_run()
    picked = loop.transistor_errors(starts, errors, starts[20] - 60 * PS, 8, 20)
    assert picked[0] == pytest.approx(12.0)
    assert picked[8] == pytest.approx(20.0)
    assert picked.size == 48


@pytest.mark.parametrize("step, before, after", [(25, 8, 40), (5, 8, 20), (50, 8, 20)])
def test_transistor_errors_refuse_a_short_run(step, before, after):
    starts, errors = spans_of_run()
    with pytest.raises(measure.MeasureError):
        loop.transistor_errors(starts, errors, starts[step] - 60 * PS, before, after)


def test_transistor_errors_refuse_a_step_off_the_spans_or_unpaired_lists():
    starts, errors = spans_of_run()
    with pytest.raises(measure.MeasureError):
        loop.transistor_errors(starts, errors, starts[-1] + 10 * loop.PERIOD, 8, 20)
    with pytest.raises(measure.MeasureError):
        loop.transistor_errors(starts, errors[:-1], starts[20], 8, 20)


def test_search_saves_the_parameters_and_asks_for_the_reference(tmp_path, monkeypatch):
    from areastrobe import logic
    from model.params import Params

    params = Params.load(loop.ROOT / "tests" / "cases" / "model_tt.json")
    asked = []

    def searched_band(path, folder, frequency):
        asked.append((Params.load(path) == params, logic.LOCK_CASES[frequency]))
        return 2, 5.5, True, ""

    monkeypatch.setattr(logic, "searched_band", searched_band)
    assert loop.search(params, tmp_path / "search") == (2, 5.5, True, "")
    assert asked == [(True, "lock_1g6")]
