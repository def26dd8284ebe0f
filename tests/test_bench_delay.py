import random

import numpy as np
import pytest

from areastrobe import measure
from synthetic import VDD, pair, script

delay = script("sizing/delay.py")
T = delay.PERIOD
PS = 1e-12


def row(corner, band, swing, error, vbn, tail, delay_ps):
    return {"corner": corner, "band": band, "swing_set_v": swing, "vbn_v": vbn, "tail_ua": tail,
            "low_error_mv": error, "swing_v": swing, "delay_ps": delay_ps}


ROWS = ([row("tt", 0, 0.40, error, vbn, tail, value) for error, vbn, tail, value in
         [(30, 0.35, 50, 40), (10, 0.37, 60, 36), (-20, 0.39, 70, 33), (-50, 0.41, 80, 30)]]
        + [row("ff", 3, 0.45, error, vbn, tail, value) for error, vbn, tail, value in
           [(40, 0.40, 90, 25), (20, 0.42, 100, 23), (5, 0.44, 110, 22)]])


@pytest.mark.parametrize("seed", [None, 1, 2])
def test_replica_points_interpolate_to_the_zero_error(seed):
    rows = list(ROWS)
    if seed is not None:
        random.Random(seed).shuffle(rows)
    lines = delay.replica_points(rows)
    # a third of the way from the 10 mV row to the -20 mV row
    assert sorted(lines) == ["ff 3 0.450 nan nan nan", "tt 0 0.400 0.377 63.3 35.0"]


@pytest.mark.parametrize("rows", [
    [],
    [dict(item, low_error_mv=np.nan) if item["low_error_mv"] == 10 else item for item in ROWS],
    [dict(item, tail_ua=np.nan) if item["low_error_mv"] == -50 else item for item in ROWS],
    [dict(item, delay_ps=np.nan) if item["low_error_mv"] == -20 else item for item in ROWS],
    [{key: value for key, value in item.items() if key != "vbn_v"} for item in ROWS],
])
def test_replica_points_refuse_missing_or_garbled_rows(rows):
    with pytest.raises((measure.MeasureError, KeyError)):
        delay.replica_points(rows)


def sweep_data(stalled=None, garbled=False):
    """Taps 1 to 3 of the chain with a cell delay of 20 + index ps in each step, a tail current of
    30 + index uA a cell, a swing on t2 of 0.30 + index mV and a low level index - 10 mV from vctrl."""
    plan = delay.steps()
    length = delay.STEP_CYCLES * T
    time = np.arange(0, len(plan) * length + PS / 2, PS)
    step = np.minimum((time // length).astype(int), len(plan) - 1)
    launches = 30 * PS + T * np.arange(len(plan) * delay.STEP_CYCLES)
    launch_step = (launches // length).astype(int)
    data = {"time": time}
    for k in (1, 2, 3):
        keep = launch_step != stalled
        edges = launches[keep] + k * (20 + launch_step[keep]) * PS
        data[f"v(t{k}p)"], data[f"v(t{k}n)"] = pair(time, [(edge, edge + T / 2) for edge in edges], ramp=10 * PS)
    swing = 0.30 + step * 1e-3
    share = (data["v(t2p)"] - (VDD - 0.4)) / 0.4
    data["v(t2p)"] = VDD - swing + swing * share
    data["v(vctrl)"] = np.full_like(time, VDD - 0.4)
    data["v(sn)"] = data["v(vctrl)"] + (step - 10) * 1e-3
    data["i(vcells)"] = (30 + step) * 1e-6 * delay.CELLS
    if garbled:
        data["v(t2n)"][123] = np.nan
    return data


def test_step_rows_of_a_known_chain():
    rows = delay.step_rows(sweep_data(), "tt", 3)
    assert len(rows) == len(delay.steps())
    for index, (found, (swing, bias)) in enumerate(zip(rows, delay.steps())):
        assert (found["corner"], found["band"], found["swing_set_v"], found["vbn_v"]) == ("tt", 3, swing, bias)
        assert found["delay_ps"] == pytest.approx(20 + index, abs=1e-4)
        assert found["tail_ua"] == pytest.approx(30 + index, rel=1e-4)
        assert found["low_error_mv"] == pytest.approx(index - 10, abs=1e-6)
        assert found["swing_v"] == pytest.approx(0.30 + index * 1e-3, abs=1e-9)


def test_a_stalled_step_keeps_no_delay():
    rows = delay.step_rows(sweep_data(stalled=7), "tt", 3)
    assert np.isnan(rows[7]["delay_ps"])
    assert rows[6]["delay_ps"] == pytest.approx(26, abs=1e-4)
    assert rows[8]["delay_ps"] == pytest.approx(28, abs=1e-4)


def test_step_rows_refuse_a_garbled_tap():
    with pytest.raises(measure.MeasureError):
        delay.step_rows(sweep_data(garbled=True), "tt", 3)
