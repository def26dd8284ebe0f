import numpy as np
import pytest

from areastrobe import spice
from model import blocks

VD = np.linspace(-0.12, 0.12, 241)
VCTRL = 0.7 - (0.405 + 0.97 * VD)


def exponential_points(scale=1.0, lag=0.0):
    """Span points of every band against vctrl: 600 ps e^(12 (vctrl - 0.295)), band k 8 % slower a step,
    with the points of the way down displaced by lag in vctrl."""
    points = {}
    x = np.linspace(0.20, 0.39, 24)
    for band in range(8):
        y = scale * 600e-12 * 1.08 ** band * np.exp(12 * (x - 0.295))
        up = np.exp(12 * (x + lag - 0.295)) / np.exp(12 * (x - 0.295))
        both = np.concatenate([y, y * up])
        points[band] = (np.concatenate([x, x]), both)
    return points


def test_span_table_known_answer():
    table, scatter = blocks.span_table(exponential_points(), (VD, VCTRL))
    vctrl = 0.7 - (0.405 + 0.97 * blocks.VD_GRID_MV * 1e-3)
    expected = 600 * 1.08 ** np.arange(8)[:, None] * np.exp(12 * (vctrl - 0.295))[None, :]
    assert np.allclose(table, expected, rtol=1e-6)
    assert scatter < 1e-6
    assert np.all(np.diff(table, axis=1) < 0)


def test_span_table_averages_the_lag():
    table, scatter = blocks.span_table(exponential_points(lag=2e-3), (VD, VCTRL))
    plain, _ = blocks.span_table(exponential_points(), (VD, VCTRL))
    assert np.allclose(table, plain * np.exp(12 * 1e-3), rtol=2e-3)
    assert scatter > 5


def test_span_table_refuses_a_short_ramp():
    points = exponential_points()
    points[3] = tuple(values[points[3][0] < 0.33] for values in points[3])
    with pytest.raises(spice.SimulationError):
        blocks.span_table(points, (VD, VCTRL))


def test_line_check_slope_and_lock_band():
    table, _ = blocks.span_table(exponential_points(), (VD, VCTRL))
    figures = {"rail_slow_mv": -44.0, "rail_fast_mv": 31.0}
    checks = blocks.line_check(table, figures, (VD, VCTRL))
    # the line bench's fit over three points between the trips; the table is read linearly between its
    # 10 mV points, which costs a few tenths of a percent on this curve
    levels = np.linspace(-44.0, 31.0, 3)
    spans = 600 * np.exp(12 * (0.7 - (0.405 + 0.97 * levels * 1e-3) - 0.295))
    slope = np.polyfit(0.7 - (0.405 + 0.97 * levels * 1e-3), spans, 1)[0] / 1e3
    assert checks["kdl_ps_per_mv"] == pytest.approx(abs(slope) * 1.08 ** checks["line_lock_band"], rel=0.01)
    assert checks["span_fast_ps"] == pytest.approx(spans[-1], rel=0.01)
    assert checks["span_slow_ps"] == pytest.approx(spans[0] * 1.08 ** 7, rel=0.01)
    assert checks["line_lock_band"] == 1


def test_pulse_widths():
    time = np.linspace(0, 4 * blocks.PERIOD, 40001)
    signal = -np.ones_like(time)
    for cycle, width in enumerate([40e-12, 0.0, 60e-12, 45e-12]):
        start = cycle * blocks.PERIOD + 100e-12
        signal[(time >= start) & (time < start + width)] = 1.0
    widths = blocks.pulse_widths(time, signal, np.arange(4) * blocks.PERIOD)
    assert widths == pytest.approx([40, 0, 60, 45], abs=0.2)
    signal[(time > 1370e-12) & (time < 1375e-12)] = -1.0
    with pytest.raises(spice.SimulationError):
        blocks.pulse_widths(time, signal, np.arange(4) * blocks.PERIOD)
