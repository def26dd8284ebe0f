import re

import numpy as np
import pytest

from areastrobe import measure
from synthetic import VDD, pair, script

ripple = script("benches/ripple.py")
T = ripple.PERIOD
PS = 1e-12
RECEIVER = 45 * PS


def test_pattern_holds_whole_ripple_and_sampler_periods():
    assert ripple.pattern_cycles(50e6) == 32
    assert ripple.pattern_cycles(300e6) == 16
    with pytest.raises(measure.MeasureError):
        ripple.pattern_cycles(123.456e6)


def line_data(rises, stop, delay, frequency=300e6, swing=0.8e-3, vbn=1.4e-3, rail=0.0):
    """The clock input and taps 0 to 16 of a line whose edge launched at input time t reaches tap k after
    delay(k, t), with the supply, vctrl and vbn rippling at frequency."""
    time = np.arange(0, stop, 1 * PS)
    launches = rises + 20 * PS
    data = {"time": time}
    data["v(ckp)"], data["v(ckn)"] = pair(time, [(edge, edge + T / 2) for edge in launches])
    for k in range(17):
        edges = launches + delay(k, launches)
        data[f"v(t{k}p)"], data[f"v(t{k}n)"] = pair(time, [(edge, edge + T / 2) for edge in edges])
    wave = np.sin(2 * np.pi * frequency * time)
    data["v(vdd)"] = VDD + 0.02 * wave
    data["v(vctrl)"] = VDD - 0.4 + (0.02 - swing / 2) * wave
    data["v(vbn)"] = 0.38 + vbn / 2 * wave
    data["v(rail)"] = np.full_like(time, rail)
    return data


def rippled(receiver, cell, span=T, frequency=300e6):
    """Delays of a receiver and cells that each move by their amplitude sin(2 pi f t) at launch time t."""
    def delay(k, launch):
        wave = np.sin(2 * np.pi * frequency * launch)
        return RECEIVER + receiver * wave + k * (span / 16 + cell * wave)
    return delay


def test_ripple_figures_of_a_known_line():
    rises, _, _, stop = ripple.ripple_schedule(300e6)
    data = line_data(rises, stop, rippled(1.0 * PS, 0.3 * PS, span=T - 1.5 * PS))
    figures = ripple.ripple_figures(data, 300e6)
    # tap 15 against the input moves by the receiver and 15 cells, against tap 0 by the cells alone
    assert figures["dj_tone"] == pytest.approx(2 * (1.0 + 15 * 0.3) * PS, rel=2e-3)
    assert figures["dj"] == pytest.approx(2 * (1.0 + 15 * 0.3) * PS, rel=2e-2)
    assert figures["dj_from_t0"] == pytest.approx(2 * 15 * 0.3 * PS, rel=2e-2)
    assert figures["span_ripple"] == pytest.approx(2 * 16 * 0.3 * PS, rel=2e-2)
    assert figures["lock_error"] == pytest.approx(-1.5 * PS, abs=0.01 * PS)
    assert figures["dj_repeat"] < 0.01 * PS
    assert figures["vdd_ripple"] == pytest.approx(0.04, rel=1e-3)
    assert figures["swing_ripple"] == pytest.approx(0.8e-3, rel=1e-3)
    assert figures["swing"] == pytest.approx(0.4, abs=1e-5)
    assert figures["vctrl_ripple"] == pytest.approx(0.04 - 0.8e-3, rel=1e-3)
    assert figures["vbn_ripple"] == pytest.approx(1.4e-3, rel=1e-3)
    assert figures["rail_high"] == 0


def test_ripple_figures_see_a_pattern_that_changes_between_repeats():
    rises, first, _, stop = ripple.ripple_schedule(300e6)
    middle = first + 16 * T

    def delay(k, launch):
        moved = (launch > middle) & (launch < middle + 3 * T)
        return rippled(1.0 * PS, 0.3 * PS)(k, launch) + np.where(moved, 0.05 * PS * k, 0)
    figures = ripple.ripple_figures(line_data(rises, stop, delay), 300e6)
    # three edges of the second repeat 0.75 ps late at tap 15, less the shift of that repeat's mean
    assert figures["dj_repeat"] == pytest.approx(0.75 * PS * 13 / 16, rel=2e-2)
    assert figures["dj_repeat"] > ripple.REPEAT_LIMIT


def test_ripple_figures_see_rail():
    rises, _, _, stop = ripple.ripple_schedule(300e6)
    figures = ripple.ripple_figures(line_data(rises, stop, rippled(0, 0), rail=VDD), 300e6)
    assert figures["rail_high"] == 1


def test_ripple_figures_refuse_a_run_cut_short():
    rises, _, _, stop = ripple.ripple_schedule(300e6)
    data = line_data(rises, stop - 2 * T, rippled(1.0 * PS, 0.3 * PS))
    with pytest.raises(measure.MeasureError):
        ripple.ripple_figures(data, 300e6)


def test_ripple_figures_refuse_a_missing_tap():
    rises, _, _, stop = ripple.ripple_schedule(300e6)
    data = line_data(rises, stop, rippled(1.0 * PS, 0.3 * PS))
    data["v(t9p)"] = data["v(t9n)"]
    with pytest.raises(measure.MeasureError):
        ripple.ripple_figures(data, 300e6)


def test_search_levels_of_a_known_line():
    rises, change, stop = ripple.search_schedule()

    def delay(k, launch):
        return RECEIVER + k * np.where(launch < change, 652 * PS, 581 * PS) / 16
    first, second, delays = ripple.search_levels(line_data(rises, stop, delay), rises, change)
    assert first == pytest.approx(652 * PS, abs=0.01 * PS)
    assert second == pytest.approx(581 * PS, abs=0.01 * PS)
    assert delays == pytest.approx([RECEIVER + 15 * 581 * PS / 16] * ripple.SECOND_HELD, abs=0.01 * PS)


def test_lock_point_on_an_exponential_line():
    def span(vd):
        return 620 * PS * np.exp(-7.0 * vd)
    levels = [-0.0095, 0.0065]
    vd = ripple.lock_point(levels, [span(levels[0]), span(levels[1])], T)
    assert vd == pytest.approx(np.log(620 / 625) / 7.0, abs=1e-7)
    assert span(vd) == pytest.approx(T, abs=1e-3 * PS)


@pytest.mark.parametrize("levels, spans", [
    ([-0.0095, 0.0065], [580 * PS, 650 * PS]),
    ([-0.0095, 0.0065], [700 * PS, 650 * PS]),
    ([-0.0095, 0.0065], [600 * PS, 580 * PS]),
    ([0.0065, -0.0095], [650 * PS, 580 * PS]),
    ([-0.0095, 0.0065], [np.nan, 580 * PS]),
    ([-0.0095], [650 * PS]),
])
def test_lock_point_refuses_spans_that_miss_t_or_run_the_wrong_way(levels, spans):
    with pytest.raises(measure.MeasureError):
        ripple.lock_point(levels, spans, T)


def test_deck_ripples_only_the_ip_supply():
    rises, _, _, stop = ripple.ripple_schedule(300e6)
    supply = "sin({vdd} 0.02 3.000000e+08)"
    text = ripple.top("* header", "* netlist", "ripple300", 1, "dc -0.003", supply, rises, stop, "v(vdd)", 4e8, "")
    assert re.search(r"(?m)^vip vdd 0 sin\(\{vdd\} 0\.02 3\.000000e\+08\)$", text)
    assert re.search(r"(?m)^vbench vbench 0 \{vdd\}$", text)
    # the clock input's drivers on the bench supply, the samplers' clock on the IP's
    assert re.search(r"(?m)^xdrvckp1 0 vbench ", text) and re.search(r"(?m)^xdrvckn2 0 vbench ", text)
    assert re.search(r"(?m)^xdrvsampleck1 0 vdd ", text)
    # band 1 drives b0 low and b1, b2 high; select 8 drives s3 high
    assert re.search(r"(?m)^vb0 b0 0 0$", text)
    assert re.search(r"(?m)^vb1 b1 0 sin\(", text) and re.search(r"(?m)^vs3 s3 0 sin\(", text)
    assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b", text)


def test_logic_levels_follow_the_supply():
    text = ripple.logic_levels({"b0": 0, "b1": 1}, "{vdd}")
    assert text.split("\n") == ["vb0 b0 0 0", "vb1 b1 0 {vdd}"]


@pytest.mark.parametrize("repeat, error, count", [(0.1 * PS, 1.0 * PS, 0), (0.6 * PS, 1.0 * PS, 1),
                                                  (0.1 * PS, -3.5 * PS, 1), (0.6 * PS, 3.5 * PS, 2)])
def test_failures_of_an_unsettled_or_missed_run(repeat, error, count):
    good = {"dj_repeat": 0.01 * PS, "lock_error": 0.2 * PS}
    assert len(ripple.failures([good, {"dj_repeat": repeat, "lock_error": error}])) == count
    assert len(ripple.failures([{"dj_repeat": repeat, "lock_error": error}, good])) == count
