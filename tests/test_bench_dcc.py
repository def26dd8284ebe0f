import json
import math
import re

import numpy as np
import pytest

from areastrobe import measure, spice, taps
from synthetic import ROOT, VDD, fake_runs, logic, periodic, write_raw

from benches import dcc

T = dcc.T
PS = 1e-12


# INPUTS

def test_outer_duties_widen_by_the_line_distortion():
    assert dcc.widened(45.0) == pytest.approx(45.0 - dcc.LINE_DISTORTION_PCT)
    assert dcc.widened(55.0) == pytest.approx(55.0 + dcc.LINE_DISTORTION_PCT)
    assert dcc.widened(50.0) == 50.0
    assert len(dcc.inputs()) == len(dcc.DUTIES) * len(dcc.SEEDS) == 18


@pytest.mark.parametrize("duty", [0.0, 100.0, -5.0, 130.0])
def test_widened_refuses_a_duty_outside_the_period(duty):
    with pytest.raises(dcc.TrimError):
        dcc.widened(duty)


# MISMATCH AND LOADS

def test_every_path_device_draws_its_own_offset():
    netlist = spice.netlist_text(["tgmux", "d2s", "dcc", "obuf", "cmp"])
    drawn, draws = dcc.drawn_path(netlist, 31)
    assert set(drawn) == set(dcc.PATH)
    devices = [line.split()[0] for part in drawn.values() for line in part.split("\n") if line.startswith("N")]
    assert len(devices) == len(draws) == len(set(devices))
    assert all("delvtrand=" in line for part in drawn.values() for line in part.split("\n") if line.startswith("N"))
    # split devices expand, each with its own draw
    assert {"Nxcmp_Nip_m0", "Nxcmp_Nip_m15", "Nxdcc_Nxc1_m1"} <= set(devices)
    assert draws["Nxcmp_Nip_m0"] != draws["Nxcmp_Nip_m15"]
    assert all(line.split()[0].startswith("Nxcmp_") for line in drawn["xcmp"].strip().split("\n") if line[0] == "N")
    again, _ = dcc.drawn_path(netlist, 31)
    other, _ = dcc.drawn_path(netlist, 32)
    assert again == drawn and other != drawn


def test_averager_loads_take_the_averager_values():
    netlist = (ROOT / "circuits" / "dcsense.sp").read_text()
    text = dcc.averager_loads(netlist, "{vdd/2}")
    assert "rloadstrobe strobe avgrest {118k*res_scale}" in text
    assert "rloadstrobe_b strobe_b avgrest {118k*res_scale}" in text
    assert "vavgrest avgrest 0 {vdd/2}" in text


def test_averager_loads_refuse_a_missing_resistor():
    netlist = ".subckt dcsense strobe strobe_b avgp avgn vss\nRp strobe avgp 1k\nCp avgp vss 1p\n.ends\n"
    with pytest.raises(dcc.TrimError, match="strobe_b"):
        dcc.averager_loads(netlist, "0.35")
    with pytest.raises(dcc.TrimError):
        dcc.averager_loads(".subckt other a\n.ends\n", "0.35")


# RECORDING RUN

def strobe_raw(folder, duty, drift=0.0, periods=dcc.RECORD_PERIODS):
    time = np.arange(0, periods * T, 0.5 * PS)
    high = [(start, start + duty * T) for start, _ in periods_from(60 * PS, periods)]
    strobe = logic(time, high) + drift * time / time[-1]
    write_raw(folder / "record.raw", {"time": time, "v(strobe)": strobe, "v(strobe_b)": VDD - strobe,
                                      "v(vdd)": np.full_like(time, VDD)})


def periods_from(first, count):
    return periodic(first, T, count + 1)


@pytest.mark.parametrize("duty", [0.437, 0.563])
def test_recording_reads_the_duty_and_the_settled_difference(tmp_path, duty):
    strobe_raw(tmp_path, duty)
    found, window, rise = dcc.analyse_recording(tmp_path)
    assert found == pytest.approx(100 * duty, abs=1e-3)
    assert (rise - 60 * PS) / T == pytest.approx(round((rise - 60 * PS) / T), abs=1e-6)
    # avgp - avgn settles at vdd (2 D - 1)
    assert dcc.settled_difference(window) == pytest.approx(VDD * (2 * duty - 1), abs=2e-4)


def test_recording_refuses_a_strobe_that_has_not_settled(tmp_path):
    strobe_raw(tmp_path, 0.5, drift=0.05)
    with pytest.raises(taps.TapError):
        dcc.analyse_recording(tmp_path)


# DECISION RUN

def square(duty, count=2001, start=0.0):
    phase = np.linspace(0, T, count)
    return phase, np.where((phase - start) % T < duty * T, VDD, 0.0)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_ripple_phase_puts_a_slow_averager_on_its_settled_path(duty):
    phase, values = square(duty)
    crossing, mean = dcc.ripple_phase(phase, values)
    assert mean == pytest.approx(duty * VDD, abs=1e-3)
    # an RC of 100 periods run from that phase and level stays on its own periodic path
    tau = 100 * T
    grid = np.linspace(0, 40 * T, 400001)
    drive = np.interp((grid + crossing) % T, phase, values)
    level = np.empty_like(grid)
    level[0] = mean
    decay = np.exp(-np.diff(grid) / tau)
    for index in range(1, grid.size):
        level[index] = drive[index] + (level[index - 1] - drive[index]) * decay[index - 1]
    ends = level[::10000]
    ripple = VDD * duty * (1 - duty) * T / tau
    assert np.ptp(ends) < 0.02 * ripple
    # a start from the mean at the wrong phase drifts by about the ripple
    drive = np.interp((grid + crossing + T / 4) % T, phase, values)
    level[0] = mean
    for index in range(1, grid.size):
        level[index] = drive[index] + (level[index - 1] - drive[index]) * decay[index - 1]
    assert np.ptp(level[::10000]) > 0.1 * ripple


def test_ripple_phase_refuses_a_level_without_ripple():
    phase = np.linspace(0, T, 101)
    with pytest.raises(measure.MeasureError):
        dcc.ripple_phase(phase, np.full_like(phase, VDD / 2))


def test_strobe_sources_hold_the_means_then_replay():
    phase, values = square(0.44, 401, start=T / 4)
    window = (phase, values, VDD - values)
    text = dcc.strobe_sources(window, 3.2e-9)
    lines = text.strip().split("\n")
    assert [line.split()[1] for line in lines] == ["strobe", "strobe_b"]
    for line, mean in zip(lines, (0.44 * VDD, 0.56 * VDD)):
        switch, level = re.search(r"v=time<(\S+) \? (\S+) :", line).groups()
        assert float(level) == pytest.approx(mean, abs=2e-3)
        assert 10 * PS <= float(switch) < 10 * PS + T


def decision_raw(folder, levels, difference=None, mid=None):
    time = np.arange(0, (dcc.DECISIONS + 1.6) * dcc.CLOCK_PERIOD, PS)
    edges = 100 * PS + dcc.CLOCK_PERIOD * np.arange(dcc.DECISIONS + 2)
    clock = logic(time, [(edge, edge + dcc.CLOCK_PERIOD / 2) for edge in edges])
    q = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        q[time > edge + 50 * PS] = VDD if level else 0.0
    if mid is not None:
        q[time > edges[mid] + 50 * PS] = VDD / 2
    difference = np.zeros_like(time) if difference is None else difference(time)
    write_raw(folder / "decision.raw", {"time": time, "v(ck)": clock, "v(q)": q, "v(avgp)": VDD / 2 + difference / 2,
                                        "v(avgn)": VDD / 2 - difference / 2, "v(vdd)": np.full_like(time, VDD)})


def test_decisions_follow_the_output_after_each_edge(tmp_path):
    levels = [0, 1, 0, 1, 1]
    decision_raw(tmp_path, levels, difference=lambda time: 2e-3 * time / time[-1])
    decisions, drift = dcc.read_decisions(tmp_path)
    # the first edge's decision is dropped
    assert decisions == [bool(level) for level in levels[1:dcc.DECISIONS + 1]]
    span = (dcc.DECISIONS - 1) * dcc.CLOCK_PERIOD
    assert drift == pytest.approx(2e-3 * span / ((dcc.DECISIONS + 1.6) * dcc.CLOCK_PERIOD), rel=1e-3)


def test_decisions_refuse_an_output_between_levels_or_too_few_edges(tmp_path):
    decision_raw(tmp_path, [1] * 5, mid=2)
    with pytest.raises(measure.MeasureError):
        dcc.read_decisions(tmp_path)
    time = np.arange(0, 3 * dcc.CLOCK_PERIOD, PS)
    write_raw(tmp_path / "decision.raw", {"time": time, "v(ck)": logic(time, [(PS * 100, dcc.CLOCK_PERIOD)]),
                                          "v(q)": np.zeros_like(time), "v(avgp)": np.zeros_like(time),
                                          "v(avgn)": np.zeros_like(time), "v(vdd)": np.full_like(time, VDD)})
    with pytest.raises(measure.MeasureError):
        dcc.read_decisions(tmp_path)


# AVERAGER

def cycles_to_settle(distance, tau, vdd):
    difference, count = -distance, 0
    while not dcc.settled(difference, 0.0, vdd):
        difference = dcc.averager_step(difference, 0.0, tau)
        count += 1
    return count


def test_averager_settles_in_the_cycles_of_its_time_constant():
    tau, vdd = 141e-9, 0.665
    # 16 codes of 0.69 % at ss
    distance = 2 * vdd * 16 * 0.0069
    expected = math.ceil(tau * math.log(distance / (2 * vdd * dcc.SETTLE_SHARE)) / dcc.CLOCK_PERIOD)
    assert cycles_to_settle(distance, tau, vdd) == expected
    assert cycles_to_settle(distance, 2 * tau, vdd) in (2 * expected - 1, 2 * expected)
    assert dcc.averager_step(-0.1, 0.2, tau) == pytest.approx(0.2 - 0.3 * math.exp(-dcc.CLOCK_PERIOD / tau))
    assert dcc.settled(2 * vdd * dcc.SETTLE_SHARE * 0.9, 0.0, vdd)
    assert not dcc.settled(-2 * vdd * dcc.SETTLE_SHARE * 1.1, 0.0, vdd)


@pytest.mark.parametrize("tau, vdd", [(0.0, 0.7), (-1e-9, 0.7), (1e-7, 0.0)])
def test_averager_refuses_a_garbled_time_constant_or_supply(tau, vdd):
    with pytest.raises(dcc.TrimError):
        dcc.averager_step(0.1, 0.0, tau)
        dcc.settled(0.1, 0.0, vdd)


# RESULTS

def entry(seed, input_pct, duty):
    return {"seed": seed, "input_pct": input_pct, "duty_pct": duty}


def test_worst_is_the_furthest_from_50_in_either_order():
    low, high, near = entry(31, 45.0, 48.9), entry(32, 55.0, 51.3), entry(33, 50.0, 50.2)
    assert dcc.worst([low, high, near]) is high
    assert dcc.worst([near, high, low]) is high
    assert dcc.worst([entry(31, 45.0, 48.6), entry(32, 55.0, 51.3)])["seed"] == 31
    assert dcc.worst([entry(32, 55.0, 51.3), entry(31, 45.0, 48.6)])["seed"] == 31


def test_worst_refuses_a_trim_without_a_duty():
    with pytest.raises(dcc.TrimError):
        dcc.worst([])
    with pytest.raises(dcc.TrimError, match="seed 34"):
        dcc.worst([entry(31, 45.0, 49.0), entry(34, 50.0, float("nan"))])
    with pytest.raises(dcc.TrimError):
        dcc.worst([{"seed": 31, "input_pct": 45.0}])


def test_results_are_read_for_every_trim(tmp_path):
    path = tmp_path / "trims.jsonl"
    path.write_text("\n".join(json.dumps(entry(seed, 45.0, 49.5)) for seed in (31, 32)) + "\n")
    assert [item["seed"] for item in dcc.read_results(path, [(32, 45.0), (31, 45.0)])] == [32, 31]
    with pytest.raises(dcc.TrimError, match="seed 33"):
        dcc.read_results(path, [(31, 45.0), (33, 45.0)])


@pytest.mark.parametrize("text", ['{"seed": 31, "input_pct": 45.0}\n{"seed": 31, "input_pct": 45.0}\n',
                                  '{"seed": 31, "input_pct": \n', '{"input_pct": 45.0}\n'])
def test_results_refuse_garbled_or_repeated_lines(tmp_path, text):
    path = tmp_path / "trims.jsonl"
    path.write_text(text)
    with pytest.raises(dcc.TrimError):
        dcc.read_results(path, [(31, 45.0)])
    with pytest.raises(dcc.TrimError):
        dcc.read_results(tmp_path / "missing.jsonl", [(31, 45.0)])


# SHUNTS

def test_simulate_adds_a_shunt_only_when_the_operating_point_fails(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, spice, [spice.OperatingPointError("op"), "log"])
    assert dcc.simulate(lambda shunt: dcc.options(shunt), tmp_path, "record") == dcc.SHUNTS[1]
    assert "rshunt" not in calls[0] and f"rshunt={dcc.SHUNTS[1]:.0e}" in calls[1]
    calls = fake_runs(monkeypatch, spice, ["log"])
    assert dcc.simulate(lambda shunt: dcc.options(shunt), tmp_path, "record") is None


def test_simulate_takes_the_next_shunt_when_the_time_step_collapses(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, spice, [spice.SimulationError("decision: Timestep too small"),
                                           spice.OperatingPointError("op"), "log"])
    assert dcc.simulate(dcc.options, tmp_path, "decision") == dcc.SHUNTS[2]
    assert "rshunt" not in calls[0]
    assert f"rshunt={dcc.SHUNTS[1]:.0e}" in calls[1] and f"rshunt={dcc.SHUNTS[2]:.0e}" in calls[2]


def test_simulate_gives_up_after_every_shunt_and_passes_other_failures(monkeypatch, tmp_path):
    fake_runs(monkeypatch, spice, [spice.OperatingPointError("op") for _ in dcc.SHUNTS])
    with pytest.raises(spice.OperatingPointError, match="every shunt"):
        dcc.simulate(dcc.options, tmp_path, "record")
    fake_runs(monkeypatch, spice, [spice.SimulationError("Timestep too small") for _ in dcc.SHUNTS])
    with pytest.raises(spice.SimulationError, match="every shunt.*Timestep"):
        dcc.simulate(dcc.options, tmp_path, "record")
    fake_runs(monkeypatch, spice, [spice.SimulationError("no such vector v(q)")])
    with pytest.raises(spice.SimulationError, match="no such vector"):
        dcc.simulate(dcc.options, tmp_path, "record")
