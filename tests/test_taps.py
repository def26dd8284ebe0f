import re

import numpy as np
import pytest

from areastrobe import measure, spice, taps
from synthetic import VDD, pair, write_raw

PS = 1e-12
T = 625e-12


# NETLIST

def test_require_names_every_missing_cell():
    netlist = ".subckt dcell a b\n.ends\n.SUBCKT rbias a b\n.ends\n"
    taps.require(netlist, ["dcell", "rbias"])
    with pytest.raises(spice.SimulationError, match="dda"):
        taps.require(netlist, ["dcell", "dda"])


# CONTROL CURVE

def curve_data(rail_at=()):
    vd = np.arange(-0.05, 0.0501, 0.005)
    rail = np.where(np.isin(np.round(vd * 1e3), rail_at), VDD, 0.0)
    return {"v(vd)": vd, "v(vctrl)": 0.296 - 0.97 * vd, "v(rail)": rail, "v(vdd)": np.full_like(vd, VDD)}


def test_control_at_reads_the_curve():
    curve = taps.control_curve(curve_data(rail_at=(-50, 50)))
    assert taps.control_at(curve, 0.0123) == pytest.approx(0.296 - 0.97 * 0.0123, abs=1e-9)
    assert taps.control_at(curve, -0.048, held=False) == pytest.approx(0.296 + 0.97 * 0.048, abs=1e-9)


@pytest.mark.parametrize("vd", [-0.048, 0.047, 0.06])
def test_control_at_refuses_a_tripped_or_missing_point(vd):
    curve = taps.control_curve(curve_data(rail_at=(-50, 50)))
    with pytest.raises(taps.TapError):
        taps.control_at(curve, vd)


def test_control_curve_refuses_rail_at_the_middle_or_a_garbled_sweep():
    with pytest.raises(taps.TapError):
        taps.control_curve(curve_data(rail_at=(0,)))
    data = curve_data()
    data["v(vctrl)"][4] = np.nan
    with pytest.raises(taps.TapError):
        taps.control_curve(data)


# BAND AND CONTROL

LEVELS = taps.LEVELS


def delays_table(base_ps, step=1.08, slope=-8.0):
    """Cell delays of every band that grow by step a band and fall by e^(slope * vd)."""
    bands = np.arange(len(taps.BANDS))[:, None]
    return base_ps * PS * step ** bands * np.exp(slope * np.asarray(LEVELS))[None, :]


def test_choose_finds_the_band_and_the_control():
    # band 3 lies 3 % above T/16 at the middle and band 2 about 4.6 % below
    delays = delays_table(T / 16 * 1.03 / 1.08 ** 3 / PS)
    band, vd = taps.choose(LEVELS, delays, T)
    assert band == 3
    assert vd == pytest.approx(np.log(1.03) / 8.0, abs=2e-5)
    # with the bands further up, band 2 comes nearest from below and needs a lower vd
    delays = delays_table(T / 16 * 0.98 / 1.08 ** 2 / PS)
    band, vd = taps.choose(LEVELS, delays, T)
    assert band == 2
    assert vd == pytest.approx(np.log(0.98) / 8.0, abs=2e-5)


def test_choose_moves_with_the_period():
    delays = delays_table(T / 16 / PS)
    assert taps.choose(LEVELS, delays, T)[0] == 0
    assert taps.choose(LEVELS, delays, T * 1.08 ** 5)[0] == 5


@pytest.mark.parametrize("change", ["nan", "rising", "short", "zero"])
def test_choose_refuses_garbled_delays(change):
    delays = delays_table(T / 16 / PS)
    if change == "nan":
        delays[2, 1] = np.nan
    elif change == "rising":
        delays[0] = delays[0][::-1]
    elif change == "short":
        delays = delays[:, :3]
    else:
        delays[1, 4] = 0.0
    with pytest.raises(taps.TapError):
        taps.choose(LEVELS, delays, T)


def test_choose_refuses_a_period_beyond_the_levels():
    delays = delays_table(T / 16 / PS)
    with pytest.raises(taps.TapError):
        taps.choose(LEVELS, delays, T * 0.6)


def calibration_raw(folder, delays_ps):
    _, measured = taps.level_times(len(LEVELS))
    time = np.arange(0, measured[-1] + 0.35 * T, PS)
    vectors = {"time": time}
    for band in taps.BANDS:
        receiver = [rise + 40 * PS for rise in measured]
        tested = [edge + delay * PS for edge, delay in zip(receiver, delays_ps[band])]
        vectors[f"v(r{band}p)"], vectors[f"v(r{band}n)"] = pair(time, [(edge, edge + T / 2) for edge in receiver])
        vectors[f"v(a{band}p)"], vectors[f"v(a{band}n)"] = pair(time, [(edge, edge + T / 2) for edge in tested])
    write_raw(folder / "calibration.raw", vectors)


def test_cell_delays_of_known_edges(tmp_path):
    delays = np.arange(len(taps.BANDS))[:, None] * 3.0 + np.array([50.0, 45.0, 40.0, 36.0, 33.0])[None, :]
    calibration_raw(tmp_path, delays)
    found = taps.cell_delays(spice.read_raw(tmp_path / "calibration.raw"), len(LEVELS))
    assert found * 1e12 == pytest.approx(delays, abs=1e-3)


def test_cell_delays_refuse_a_cell_that_never_rises(tmp_path):
    delays = np.full((len(taps.BANDS), len(LEVELS)), 40.0)
    delays[6, 2] = 200.0
    calibration_raw(tmp_path, delays)
    with pytest.raises(taps.TapError):
        taps.cell_delays(spice.read_raw(tmp_path / "calibration.raw"), len(LEVELS))


def test_calibration_deck_steps_vctrl_forward_in_time():
    controls = [0.33, 0.31, 0.30, 0.28, 0.26]
    text = taps.calibration_deck("", "", controls)
    points = [float(value) for value in re.search(r"(?m)^vtapctrl tapctrl 0 pwl\((.*)\)$", text)[1].split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    assert np.all(np.diff(times) > 0)
    starts, measured = taps.level_times(len(controls))
    for level, rise in zip(controls, measured):
        assert np.interp(rise, times, levels) == pytest.approx(level)
    assert len(re.findall(r"(?m)^xtested\d ", text)) == len(taps.BANDS)


# EDGES

def test_crossing_slope_of_known_ramps():
    time = np.arange(0, 4 * T, PS)
    positive, negative = pair(time, [(100 * PS, 400 * PS), (725 * PS, 1025 * PS)], swing=0.4, ramp=50 * PS)
    # 0.8 V across the pair in 50 ps
    assert taps.crossing_slope(time, positive, negative) == pytest.approx(0.8 / 50e-12, rel=1e-6)
    assert taps.crossing_slope(time, positive, negative, rising=False) == pytest.approx(0.8 / 50e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        taps.crossing_slope(time, np.full_like(time, VDD), np.full_like(time, VDD - 0.4))


def test_clean_start_skips_periods_with_a_clock_edge():
    rises = 100 * PS + T * np.arange(10)
    events = np.array([rises[4] + 60 * PS, rises[6] + 60 * PS, rises[8] + 60 * PS])
    start = taps.clean_start(rises, events, T, rises[-1] + T / 2)
    assert start == pytest.approx(rises[7] - T / 4)
    # the last period must also end by the stop time
    assert taps.clean_start(rises, events[:2], T, rises[9] + 0.75 * T) == pytest.approx(rises[9] - T / 4)
    assert taps.clean_start(rises, events[:2], T, rises[9] + 0.74 * T) == pytest.approx(rises[8] - T / 4)
    with pytest.raises(taps.TapError):
        taps.clean_start(rises, rises + 60 * PS, T, rises[-1] + T)


# REPLAY

def recording(periods=6, drift=0.0):
    time = np.arange(0, periods * T, 0.5 * PS)
    positive, negative = pair(time, [(100 * PS + k * T, 100 * PS + k * T + T / 2) for k in range(periods)], ramp=60 * PS)
    return time, positive + drift * time / T, negative


def test_period_window_closes_on_itself():
    time, positive, negative = recording()
    start = 100 * PS + 3 * T - T / 4
    phase, p, n = taps.period_window(time, positive, negative, start, T)
    assert phase[0] == 0.0 and phase[-1] == pytest.approx(T)
    assert p[-1] == p[0] and n[-1] == n[0]
    assert measure.crossings(phase, p - n, 0.0, True) == pytest.approx([T / 4], abs=1e-3 * PS)
    assert measure.crossings(phase, p - n, 0.0, False) == pytest.approx([3 * T / 4], abs=1e-3 * PS)


def test_period_window_refuses_a_drifting_or_short_recording():
    time, positive, negative = recording(drift=0.01)
    with pytest.raises(taps.TapError):
        taps.period_window(time, positive, negative, 100 * PS + 3 * T - T / 4, T)
    time, positive, negative = recording()
    with pytest.raises(taps.TapError):
        taps.period_window(time, positive, negative, time[-1] - T / 2, T)


def evaluate(text, node, times):
    """Values of a replay's B source for node at the given times, evaluated as ngspice would."""
    line = [line for line in text.split("\n") if line.startswith(f"breplay{node} ")][0]
    body = line.split("v=pwl(", 1)[1][:-1]
    depth = 0
    for index, character in enumerate(body):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            break
    argument, values = body[:index], [float(value) for value in body[index + 1:].split(",")]
    shift, period = (float(value) for value in re.fullmatch(r"\(time-\((\S+)\)\)-(\S+)\*floor\(.*\)", argument).groups())
    phase = (np.asarray(times) - shift) % period
    return np.interp(phase, values[0::2], values[1::2])


def test_replay_crosses_where_asked():
    time, positive, negative = recording()
    window = taps.period_window(time, positive, negative, 100 * PS + 3 * T - T / 4, T)
    text = taps.replay("t", window, 240 * PS, T)
    replayed = np.arange(0, 5 * T, 0.25 * PS)
    difference = evaluate(text, "tp", replayed) - evaluate(text, "tn", replayed)
    assert measure.crossings(replayed, difference, 0.0, True) == pytest.approx(240 * PS + T * np.arange(5), abs=1e-3 * PS)
    assert measure.crossings(replayed, difference, 0.0, False) == pytest.approx(240 * PS + T / 2 + T * np.arange(5), abs=1e-3 * PS)


def test_replay_scales_the_swing_and_moves_the_fall():
    time, positive, negative = recording()
    window = taps.period_window(time, positive, negative, 100 * PS + 3 * T - T / 4, T)
    text = taps.replay("t", window, 240 * PS, T, swing=0.34, duty=0.45)
    replayed = np.arange(0, 3 * T, 0.25 * PS)
    p, n = evaluate(text, "tp", replayed), evaluate(text, "tn", replayed)
    assert p.max() - p.min() == pytest.approx(0.34, abs=1e-6)
    assert p.max() == pytest.approx(VDD, abs=1e-6)
    rises = measure.crossings(replayed, p - n, 0.0, True)
    falls = measure.crossings(replayed, p - n, 0.0, False)
    assert rises == pytest.approx(240 * PS + T * np.arange(3), abs=1e-3 * PS)
    assert falls == pytest.approx(240 * PS + 0.45 * T + T * np.arange(3), abs=1e-3 * PS)
    # the rising edge keeps its recorded shape: 0.34 V of 0.4 across the pair in 60 ps
    assert taps.crossing_slope(replayed, p, n) == pytest.approx(0.8 * 0.85 / 60e-12, rel=1e-3)
    text = taps.replay("t", window, 240 * PS, T, duty=0.55)
    p, n = evaluate(text, "tp", replayed), evaluate(text, "tn", replayed)
    assert measure.crossings(replayed, p - n, 0.0, False) == pytest.approx(240 * PS + 0.55 * T + T * np.arange(3),
                                                                            abs=1e-3 * PS)


def test_replay_refuses_a_duty_that_leaves_no_level():
    time, positive, negative = recording()
    window = taps.period_window(time, positive, negative, 100 * PS + 3 * T - T / 4, T)
    with pytest.raises(taps.TapError):
        taps.replay("t", window, 240 * PS, T, duty=0.8)


def test_drive_figures_name_each_frequency():
    delays = delays_table(40.0)
    figures = taps.drive_figures({1.6e9: taps.Drive(2, 0.2957, -0.0015)}, delays)
    assert figures["tap_band_1p6ghz"] == 2
    assert figures["tap_vd_1p6ghz_mv"] == pytest.approx(-1.5)
    assert figures["tap_vctrl_1p6ghz_v"] == pytest.approx(0.2957)
    assert figures["calibration_band3_middle_ps"] == pytest.approx(40.0 * 1.08 ** 3)
