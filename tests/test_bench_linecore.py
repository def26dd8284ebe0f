import numpy as np
import pytest

from areastrobe import measure
from synthetic import pair, script

linecore = script("benches/linecore.py")
T = linecore.PERIOD
PS = 1e-12
SWINGS = [linecore.SWING_FAST, linecore.SWING_MID, linecore.SWING_SLOW]


def line_data(spans, currents, steps=3):
    """Even taps of a line whose span is spans[step] for clock edges launched in that step, and a line
    current of 18 cells at currents[step], ten times that for the first 0.5 ns of each step."""
    starts = linecore.step_starts(steps)
    stop = starts[-1] + linecore.STEP_CYCLES * T
    time = np.arange(0, stop, PS)
    launches = 50 * PS + T * np.arange(int(stop / T) + 1)
    step_of = np.searchsorted(starts, launches, side="right") - 1
    data = {"time": time}
    for k in linecore.TAPS:
        edges = launches + np.array(spans)[step_of] * k / 16
        data[f"v(t{k}p)"], data[f"v(t{k}n)"] = pair(time, [(edge, edge + T / 2) for edge in edges])
    current = np.array(currents)[np.searchsorted(starts, time, side="right") - 1] * 18
    since = time - np.array(starts)[np.searchsorted(starts, time, side="right") - 1]
    data["i(vline)"] = np.where(since < 0.5e-9, 10 * current, current)
    return data, starts


def test_step_figures_of_a_known_line():
    spans, currents = [600 * PS, 640 * PS, 680 * PS], [96e-6, 66e-6, 41e-6]
    data, starts = line_data(spans, currents)
    found_spans, found_currents = linecore.step_figures(data, starts)
    assert found_spans == pytest.approx(spans, abs=1e-4 * PS)
    assert found_currents == pytest.approx(currents, rel=1e-6)


def test_step_figures_refuse_a_step_without_settled_edges():
    data, starts = line_data([600 * PS, 640 * PS, 680 * PS], [96e-6, 66e-6, 41e-6])
    with pytest.raises(measure.MeasureError):
        linecore.step_figures(data, starts + [starts[-1] + 5 * T])


def test_step_figures_refuse_a_garbled_tap():
    data, starts = line_data([600 * PS, 640 * PS, 680 * PS], [96e-6, 66e-6, 41e-6])
    data["v(t8n)"][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        linecore.step_figures(data, starts)


@pytest.mark.parametrize("order", [1, -1])
def test_kdl_sign_and_size(order):
    spans = [500.0, 600.0, 700.0]
    # the span falls 100 ps for every 45 mV of swing, and vctrl falls as swing rises
    assert linecore.kdl(SWINGS[::order], spans[::order], 0.41) == pytest.approx(100 / 45, rel=1e-9)
    curved = [100e3 * (swing - 0.30) ** 2 for swing in SWINGS]
    assert linecore.kdl(SWINGS, curved, 0.40) == pytest.approx(-2 * 100 * 0.10, rel=1e-9)


@pytest.mark.parametrize("swings, spans", [
    (SWINGS[:2], [500.0, 600.0]),
    (SWINGS, [500.0, np.nan, 700.0]),
    ([0.40, 0.40, 0.36], [500.0, 600.0, 700.0]),
])
def test_kdl_refuses_bad_points(swings, spans):
    with pytest.raises(measure.MeasureError):
        linecore.kdl(swings, spans, 0.41)


def band_rows(count=8):
    """Spans (fast, mid, slow) of bands 40 ps apart, linear in swing at 2 ps/mV."""
    return np.array([[520 + 40 * band + 2000 * (0.405 - swing) for swing in SWINGS] for band in range(count)])


@pytest.mark.parametrize("reverse", [False, True])
def test_lock_point_picks_the_nearest_band(reverse):
    rows = band_rows()[::-1] if reverse else band_rows()
    band, swing = linecore.lock_point(SWINGS, rows, 625.0)
    assert band == (4 if reverse else 3)
    assert swing == pytest.approx(0.405 + 15 / 2000, abs=1e-9)


@pytest.mark.parametrize("rows, target", [
    (band_rows(), 2000.0),
    (band_rows()[:, :2], 625.0),
    (np.where(band_rows() == band_rows()[3, 1], np.nan, band_rows()), 625.0),
])
def test_lock_point_refuses_an_unreachable_or_garbled_target(rows, target):
    with pytest.raises(measure.MeasureError):
        linecore.lock_point(SWINGS, rows, target)
