import numpy as np
import pytest

from areastrobe import measure
from synthetic import VDD, logic, script

search = script("benches/search.py")
PS = 1e-12
NS = 1e-9
T = search.PERIOD


def clock(time, rises, width=1 * NS):
    return logic(time, [(rise, rise + width) for rise in rises])


# CAPTURES AND VOTES

def test_votes_are_the_levels_ahead_of_the_third_to_tenth_rise_after_the_change():
    time = np.arange(0, 60 * NS, 1 * PS)
    rises = 2 * NS + 3.3 * NS * np.arange(16)
    # the signal is high for the third, fifth and sixth rises after the change at 5 ns only
    after = rises[rises > 5 * NS]
    high = [after[2], after[4], after[5]]
    signal = logic(time, [(rise - 100 * PS, rise + 100 * PS) for rise in high])
    found, values = search.captures(time, signal, clock(time, rises), VDD / 2)
    assert found == pytest.approx(rises, abs=0.1 * PS)
    votes = search.votes_after(found, values, 5 * NS, VDD / 2)
    assert list(votes) == [1, 0, 1, 1, 0, 0, 0, 0]


def test_a_level_between_the_rails_at_a_vote_fails():
    rises = np.arange(12) * 1.0
    values = np.full(12, VDD)
    values[4] = VDD / 2 + 0.05
    with pytest.raises(measure.MeasureError, match="between the rails"):
        search.votes_after(rises, values, 0.5, VDD / 2)
    # the same level outside the vote window is not read
    assert list(search.votes_after(rises, values, 0.5, VDD / 2, first=5, count=3)) == [1, 1, 1]


def test_too_few_rises_after_the_change_fail():
    with pytest.raises(measure.MeasureError, match="clock rises follow"):
        search.votes_after(np.arange(6.0), np.zeros(6), 0.5, VDD / 2)


def test_a_clock_that_never_rises_fails():
    time = np.arange(0, 10 * NS, 1 * PS)
    with pytest.raises(measure.MeasureError, match="never rises"):
        search.captures(time, np.zeros_like(time), np.zeros_like(time), VDD / 2)


# PFD RESET PULSE

def test_overlaps_give_the_width_of_both_high_in_either_order():
    time = np.arange(0, 10 * NS, 0.5 * PS)
    up = logic(time, [(1 * NS, 1.3 * NS), (4 * NS, 4.05 * NS)])
    down = logic(time, [(1.25 * NS, 1.3 * NS), (3.9 * NS, 4.05 * NS)])
    starts, widths = search.overlaps(time, up, down, VDD / 2)
    assert starts == pytest.approx([1.25 * NS, 4 * NS], abs=0.1 * PS)
    assert widths == pytest.approx([50 * PS, 50 * PS], abs=0.1 * PS)
    _, swapped = search.overlaps(time, down, up, VDD / 2)
    assert swapped == pytest.approx(widths)


def test_signals_never_high_together_fail():
    time = np.arange(0, 10 * NS, 1 * PS)
    with pytest.raises(measure.MeasureError, match="never high together"):
        search.overlaps(time, logic(time, [(1 * NS, 2 * NS)]), logic(time, [(3 * NS, 4 * NS)]), VDD / 2)


def test_a_garbled_waveform_fails():
    time = np.arange(0, 10 * NS, 1 * PS)
    wave = logic(time, [(1 * NS, 2 * NS)])
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        search.overlaps(time, wave, wave, VDD / 2)


# LAGS AND SPANS

def test_lag_after_takes_the_latest_reference_edge_before():
    lags = search.lag_after([0.0, 1.0, 2.0], [0.06, 1.5, 2.25])
    assert lags == pytest.approx([0.06, 0.5, 0.25])
    with pytest.raises(measure.MeasureError, match="before every reference"):
        search.lag_after([1.0, 2.0], [0.5])


def test_spans_between_add_the_period_and_check_their_end():
    starts = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    errors = np.array([0.9, 0.9, 0.8, 0.8]) * NS
    spans = search.spans_between(starts, errors, 0.5 * NS, 2.5 * NS, 1 * NS)
    assert spans == pytest.approx([1.9 * NS, 1.8 * NS])
    with pytest.raises(measure.MeasureError, match="ends after"):
        search.spans_between(starts, errors, 0.5 * NS, 2.5 * NS, 1 * NS, before=3.5 * NS)
    with pytest.raises(measure.MeasureError, match="no span launched"):
        search.spans_between(starts, errors, 5 * NS, 6 * NS, 1 * NS)


# LOGIC PINS

def test_level_word_reads_bits_lsb_first():
    assert search.level_word([VDD, 0.0, VDD], VDD) == 5
    assert search.level_word([0.0, VDD, 0.0], VDD) == 2
    with pytest.raises(measure.MeasureError, match="neither low nor high"):
        search.level_word([VDD, VDD / 2], VDD)


def test_trail_lists_each_setting_with_the_span_of_its_settled_edges():
    time = np.arange(0, 40 * T, 2 * PS)
    # band 4 at the middle preset from 5 T, then band 7 (bits all low) at the slow end from 20 T
    change = 20 * T
    pins = {"pfd_en": logic(time, [(5 * T, 50 * T)]),
            "b0": logic(time, [(0, change)]), "b1": logic(time, [(0, change)]), "b2": np.zeros_like(time),
            "ps0": logic(time, [(0, 50 * T)]), "ps1": logic(time, [(0, change)]), "ps2": logic(time, [(change, 50 * T)])}
    starts = np.arange(40) * T
    errors = np.where(starts < change, -0.2 * T, 0.9 * T)
    steps = search.trail(time, pins, VDD, (starts, errors))
    assert [(step["band"], step["preset"]) for step in steps] == [(4, 3), (7, 5)]
    assert steps[0]["time_ns"] == pytest.approx(5 * T / NS, abs=T / 8 / NS + 1e-3)
    assert steps[0]["span_over_t"] == pytest.approx(0.8)
    assert steps[1]["span_over_t"] == pytest.approx(1.9)


# SWEEP TABLE

def write_record(folder, process, vdd, temp, middle, slow, **changes):
    record = {"process": process, "vdd": vdd, "temp": temp, "middle_span_over_t": middle, "slow_end_stalled": 0,
              "slow_end_span_over_t": slow, "slow_end_early_votes": 8, "slow_end_q8_votes": 8, "pfd_reset_ps": 50.0, "clk_div4_after_t0_ps": 60.0}
    record.update(changes)
    folder.mkdir(parents=True)
    (folder / search.RECORD).write_text(search.json.dumps(record))


def test_table_rows_in_order_with_the_room_below_the_third_period(tmp_path):
    write_record(tmp_path / "b", "tt", 0.7, 105, 1.0, 1.5)
    write_record(tmp_path / "a", "ss", 0.665, 0, 1.2, 2.4)
    lines = search.table(tmp_path).splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| ss | 0.665 | 0 |") and lines[3].startswith("| tt | 0.700 | 105 |")
    middle, slow = 1.0 * T / PS, 1.5 * T / PS
    cells = [cell.strip() for cell in lines[3].split("|")[1:-1]]
    assert float(cells[3]) == pytest.approx(middle, abs=0.05)
    assert float(cells[4]) == pytest.approx(slow, abs=0.05)
    assert float(cells[5]) == pytest.approx(1.5, abs=1e-3)
    assert float(cells[6]) == pytest.approx(3 * middle - 50.0 - slow, abs=0.1)


def test_table_refuses_a_garbled_or_missing_record(tmp_path):
    with pytest.raises(SystemExit, match="no slow_end_figures.json"):
        search.table(tmp_path)
    write_record(tmp_path / "a", "tt", 0.7, 25, 1.0, float("nan"))
    with pytest.raises(SystemExit, match="not a finite number"):
        search.table(tmp_path)
    (tmp_path / "a" / search.RECORD).write_text("{garbled")
    with pytest.raises(SystemExit, match="garbled"):
        search.table(tmp_path)


def test_trail_ends_a_setting_where_the_pfd_is_disabled():
    time = np.arange(0, 40 * T, 2 * PS)
    off = 20 * T
    pins = {"pfd_en": logic(time, [(5 * T, off)]), "b0": np.zeros_like(time), "b1": np.zeros_like(time),
            "b2": np.zeros_like(time), "ps0": logic(time, [(0, off)]), "ps1": np.zeros_like(time),
            "ps2": logic(time, [(0, off)])}
    starts = np.arange(40) * T
    errors = np.where(starts < off, 0.9 * T, -0.3 * T)
    steps = search.trail(time, pins, VDD, (starts, errors))
    assert [(step["band"], step["preset"]) for step in steps] == [(7, 5)]
    assert steps[0]["span_over_t"] == pytest.approx(1.9)


def test_table_marks_a_stalled_slow_end(tmp_path):
    write_record(tmp_path / "a", "tt", 0.665, 0, 1.2, 0.0, slow_end_stalled=1)
    row = search.table(tmp_path).splitlines()[2]
    assert "| stalled |" in row
    write_record(tmp_path / "b", "tt", 0.665, 25, 1.2, 2.0, slow_end_span_over_t="x")
    with pytest.raises(SystemExit, match="not a finite number"):
        search.table(tmp_path)


# WINDOWS OF THE SLOW END RUN

def line_edges(starts, span, count=17):
    """Rising edges of count taps for edges launched at starts, each tap a sixteenth of span later."""
    return [np.asarray(starts) + k * span / 16 for k in range(count)]


def test_window_spans_follow_the_edges_launched_in_the_window():
    starts = np.arange(30) * T
    edges = line_edges(starts, 1.9 * T)
    spans = search.window_spans(edges, 5 * T, 9 * T, 20 * T, T)
    assert spans == pytest.approx([1.9 * T] * 5)
    with pytest.raises(measure.MeasureError):
        search.window_spans(edges, 5 * T, 9 * T, 9.5 * T, T)


def test_stalled_tells_a_line_that_drops_edges():
    starts = np.arange(60) * T
    moving = line_edges(starts, 1.9 * T)
    assert not search.stalled(moving, 10 * T, 50 * T)
    stopped = moving[:-1] + [moving[-1][moving[-1] < 9 * T]]
    assert search.stalled(stopped, 10 * T, 50 * T)
    every_other = moving[:-1] + [moving[-1][::2]]
    assert search.stalled(every_other, 10 * T, 50 * T)
    quiet = [tap[tap < 9 * T] for tap in moving]
    with pytest.raises(measure.MeasureError, match="input stops"):
        search.stalled(quiet, 10 * T, 50 * T)
