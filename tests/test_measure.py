import numpy as np
import pytest

from areastrobe import measure

PERIOD = 625e-12


def square(time, period, delay, duty=0.5, swing=0.4, edge=30e-12):
    """A differential clock with straight edges: (positive, negative)."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    level = np.where(phase < duty * period, rise, 1 - fall)
    positive = 0.7 - swing + swing * level
    negative = 0.7 - swing * level
    return positive, negative


def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([-1.0, 1.0, 3.0])
    assert measure.crossings(time, signal, 0.0) == pytest.approx([0.5])
    assert measure.crossings(time, signal, 2.0) == pytest.approx([1.5])


def test_rising_and_falling_are_not_swapped():
    time = np.linspace(0, 4, 401)
    signal = np.sin(2 * np.pi * time / 2)
    rising = measure.crossings(time, signal, 0.0, rising=True)
    falling = measure.crossings(time, signal, 0.0, rising=False)
    assert rising == pytest.approx([2.0], abs=1e-9)
    assert falling == pytest.approx([1.0, 3.0], abs=1e-9)


def test_differential_edges_of_a_known_clock():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    positive, negative = square(time, PERIOD, 100e-12)
    edges = measure.differential_edges(time, positive, negative)
    # each edge is 30 ps long, so the zero crossing sits 15 ps after its start
    expected = 100e-12 + 15e-12 + PERIOD * np.arange(len(edges))
    assert edges == pytest.approx(expected, abs=0.05e-12)
    falling = measure.differential_edges(time, positive, negative, rising=False)
    assert falling[0] == pytest.approx(100e-12 + PERIOD / 2 + 15e-12, abs=0.05e-12)


def test_swapped_pair_moves_the_edge_by_half_a_period():
    time = np.arange(0, 3 * PERIOD, 1e-12)
    positive, negative = square(time, PERIOD, 50e-12)
    straight = measure.differential_edges(time, positive, negative)
    swapped = measure.differential_edges(time, negative, positive)
    assert swapped[0] - straight[0] == pytest.approx(PERIOD / 2, abs=0.05e-12)


def taps(start, span, count=16):
    """Edge times of taps 0 to count for a line of equal cells."""
    return [start + span * k / count for k in range(count + 1)]


def test_span_error_sign_and_size():
    start = np.arange(6) * PERIOD
    _, errors = measure.span_errors(taps(start, PERIOD + 30e-12), PERIOD)
    assert errors == pytest.approx([30e-12] * 6)
    _, errors = measure.span_errors(taps(start, PERIOD - 20e-12), PERIOD)
    assert errors == pytest.approx([-20e-12] * 6)


def test_span_error_follows_the_edge_and_not_the_nearest_one():
    # a span of 1.4 periods: the last tap's next edge after a start is the previous edge's
    start = np.arange(8) * PERIOD
    times, errors = measure.span_errors(taps(start, 1.4 * PERIOD), PERIOD)
    assert errors == pytest.approx([0.4 * PERIOD] * len(errors))
    assert times == pytest.approx(start[: len(times)])


def test_start_up_edges_are_skipped_only_when_asked():
    start = np.arange(1, 6) * PERIOD
    edges = taps(start, PERIOD - 10e-12)
    edges[0] = np.concatenate([[5e-12], edges[0]])  # a lone start-up edge that never propagates
    with pytest.raises(measure.MeasureError):
        measure.span_errors(edges, PERIOD)
    times, errors = measure.span_errors(edges, PERIOD, start=PERIOD / 2)
    assert times[0] == pytest.approx(PERIOD)
    assert errors == pytest.approx([-10e-12] * len(errors))


def test_span_errors_refuse_empty_and_bad_input():
    start = np.arange(4) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.span_errors([start, np.array([])], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.span_errors([start], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.span_errors(taps(start, PERIOD), -PERIOD)
    # two taps a whole span apart cannot be paired by the first edge that follows
    with pytest.raises(measure.MeasureError):
        measure.span_errors([start, start + PERIOD - 10e-12], PERIOD)


def test_next_edges_take_the_first_later_edge():
    found = measure.next_edges([1.0, 2.0, 4.0], [0.5, 2.0, 3.9, 4.0])
    assert found[:3] == pytest.approx([1.0, 4.0, 4.0])
    assert np.isnan(found[3])
    with pytest.raises(measure.MeasureError):
        measure.next_edges([2.0, 1.0], [0.5])


def test_delays_run_from_each_start_to_the_next_end():
    starts = np.array([100e-12, 725e-12, 1350e-12])
    ends = starts + np.array([20e-12, 30e-12, 25e-12])
    assert measure.delays(starts, ends) == pytest.approx([20e-12, 30e-12, 25e-12])
    # the other way round each start finds the end of the following edge
    assert measure.delays(ends[:2], starts[1:]) == pytest.approx([605e-12, 595e-12])


def test_delays_refuse_a_start_that_no_end_follows():
    with pytest.raises(measure.MeasureError):
        measure.delays([1.0, 2.0], [1.5])
    with pytest.raises(measure.MeasureError):
        measure.delays([], [1.5])
    with pytest.raises(measure.MeasureError):
        measure.delays([1.0], [])


@pytest.mark.parametrize("ranges, least", [
    ([(400, 600), (500, 700), (660, 900)], 20.0),
    ([(660, 900), (500, 700), (400, 600)], 20.0),
    ([(600, 400), (700, 500)], 50.0),
    ([[400, 450, 600], [500, 800, 700]], 50.0),
    ([(400, 500), (520, 700)], -20.0),
])
def test_least_overlap_of_adjacent_ranges(ranges, least):
    assert measure.least_overlap(ranges) == pytest.approx(least)


@pytest.mark.parametrize("ranges", [[(400, 600)], [(400, 600), (500, 500)], [(400, np.nan), (500, 700)], [(400,), (500, 700)]])
def test_least_overlap_refuses_bad_ranges(ranges):
    with pytest.raises(measure.MeasureError):
        measure.least_overlap(ranges)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst_abs([2.0, -5.0, 3.0]) == -5.0
    assert measure.worst_abs([-5.0, 2.0, 6.0]) == 6.0
    assert measure.worst_abs([6.0, -5.0]) == 6.0


def test_settled_takes_the_last_cycles_and_refuses_too_few():
    times, errors = measure.settled(np.arange(10), np.arange(10) * 1.0, 4)
    assert list(errors) == [6.0, 7.0, 8.0, 9.0]
    with pytest.raises(measure.MeasureError):
        measure.settled(np.arange(3), np.arange(3), 4)


def test_power_of_a_known_load():
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.full_like(time, 0.7)
    current = np.full_like(time, -2e-3)  # a source delivering 2 mA
    assert measure.average_power(time, voltage, current, 1e-9, 9e-9) == pytest.approx(1.4e-3)
    # half the window at 4 mA
    current = np.where(time < 5e-9, -4e-3, 0.0)
    assert measure.average_power(time, voltage, current, 0, 10e-9) == pytest.approx(1.4e-3, rel=2e-3)


def test_window_mean_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 6.0])
    # means of 1.5 over 0.5 to 1, 2 over 1 to 2 and 3 over 2 to 3
    assert measure.window_mean(time, signal, 0.5, 3.0) == pytest.approx((0.75 + 2.0 + 3.0) / 2.5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, signal, 3.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, signal, 1.0, 4.5)


def test_power_window_must_lie_in_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones(11), np.ones(11), 0.5e-9, 2e-9)


def test_duty_cycle_of_known_clocks():
    time = np.arange(0, 8 * PERIOD, 0.5e-12)
    for duty in (0.45, 0.55):
        positive, negative = square(time, PERIOD, 10e-12, duty=duty)
        value = measure.duty_cycle(time, positive - negative, 0.0, 0, 8 * PERIOD)
        assert value == pytest.approx(duty, abs=1e-3)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 2.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveforms_are_refused(bad):
    with pytest.raises(measure.MeasureError):
        measure.crossings(*bad)


def test_held_means_average_each_setting_after_settling():
    times = np.arange(14) * PERIOD + 0.1 * PERIOD
    errors = np.array([9, 9, 1, 1, 1, 1, 9, 9, 9, 3, 3, 3, 3, 9], dtype=float) * 1e-12
    means = measure.held_means(times, errors, [0.0, 7 * PERIOD], PERIOD, 2, 4)
    assert means == pytest.approx([1e-12, 3e-12])


def test_held_means_by_phase_skip_whole_cycles_however_late_the_launches():
    # spans launched 0.6 T after each period boundary of the change: the plain window takes one settle
    # cycle too few, the window moved by the launch phase skips both
    times = np.arange(14) * PERIOD + 0.6 * PERIOD
    errors = np.array([9, 9, 1, 1, 1, 1, 9, 9, 9, 3, 3, 3, 3, 9], dtype=float) * 1e-12
    means = measure.held_means(times, errors, [0.0, 7 * PERIOD], PERIOD, 2, 4, by_phase=True)
    assert means == pytest.approx([1e-12, 3e-12])
    plain = measure.held_means(times, errors, [0.0, 7 * PERIOD], PERIOD, 2, 4)
    assert plain == pytest.approx([3e-12, 4.5e-12])  # each takes the edge launched 1.6 T after its change
    # launches early in the period pick the same spans either way
    early = np.arange(14) * PERIOD + 0.1 * PERIOD
    assert measure.held_means(early, errors, [0.0, 7 * PERIOD], PERIOD, 2, 4, by_phase=True) == \
        pytest.approx(measure.held_means(early, errors, [0.0, 7 * PERIOD], PERIOD, 2, 4))


def test_held_means_by_phase_refuse_a_run_with_nothing_after_a_change():
    times = np.arange(4) * PERIOD + 0.1 * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.held_means(times, np.zeros(4), [0.0, 10 * PERIOD], PERIOD, 1, 1, by_phase=True)


def test_held_means_refuse_a_span_across_the_next_change():
    times = np.arange(12) * PERIOD + 0.1 * PERIOD
    errors = np.zeros(12)
    with pytest.raises(measure.MeasureError):
        measure.held_means(times, errors, [0.0, 6 * PERIOD], PERIOD, 2, 4)


@pytest.mark.parametrize("times, errors", [
    (np.arange(5) * PERIOD, np.zeros(5)),
    (np.arange(14) * PERIOD, np.full(14, np.nan)),
    (np.arange(14) * PERIOD, np.zeros(13)),
])
def test_held_means_refuse_short_or_garbled_runs(times, errors):
    with pytest.raises(measure.MeasureError):
        measure.held_means(times, errors, [0.0, 7 * PERIOD], PERIOD, 2, 4)


# RIPPLE JITTER

RIPPLE = 300e6


def sinusoidal_delays(amplitude, count, base=650e-12, phase=0.0):
    index = np.arange(count)
    return base + amplitude * np.sin(2 * np.pi * RIPPLE * PERIOD * index + phase)


def test_periodic_jitter_of_a_known_sinusoid():
    # 16 cycles hold three periods at 300 MHz, so the phases fall on sixteenths and include both peaks
    delays = sinusoidal_delays(3e-12, 32)
    jitter = measure.periodic_jitter(delays, 16)
    assert jitter["peak_to_peak"] == pytest.approx(6e-12, rel=1e-9)
    assert jitter["errors"] == pytest.approx(delays - 650e-12, abs=1e-18)
    assert jitter["errors"][4] == pytest.approx(-3e-12, rel=1e-9)
    assert jitter["repeat"] == pytest.approx(0.0, abs=1e-18)
    assert jitter["drift"] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("slope, drift", [(0.01e-12, 0.16e-12), (-0.01e-12, -0.16e-12)])
def test_periodic_jitter_drift_keeps_its_sign(slope, drift):
    delays = sinusoidal_delays(3e-12, 32) + slope * np.arange(32)
    jitter = measure.periodic_jitter(delays, 16)
    assert jitter["drift"] == pytest.approx(drift, rel=1e-9)
    assert jitter["peak_to_peak"] > 6e-12


@pytest.mark.parametrize("moves", [(0.2e-12, 0.5e-12), (0.5e-12, 0.2e-12)])
def test_periodic_jitter_takes_the_largest_repeat_change_in_either_order(moves):
    delays = sinusoidal_delays(3e-12, 48)
    delays[16 + 5] += moves[0]
    delays[32 + 9] += moves[1]
    jitter = measure.periodic_jitter(delays, 16)
    # the moved edge's own change less the shift of its repeat's mean
    assert jitter["repeat"] == pytest.approx(0.5e-12 * 15 / 16 + 0.2e-12 / 16, rel=1e-6)


@pytest.mark.parametrize("delays, length", [
    (np.full(16, 650e-12), 16),
    (np.full(40, 650e-12), 16),
    (np.full(32, 650e-12), 1),
    (np.concatenate([np.full(31, 650e-12), [np.nan]]), 16),
])
def test_periodic_jitter_refuses_short_or_garbled_delays(delays, length):
    with pytest.raises(measure.MeasureError):
        measure.periodic_jitter(delays, length)


def test_tone_of_a_known_supply():
    # uneven points, a DC level and a 1.6 GHz component that whole periods leave out
    time = np.sort(np.concatenate([np.linspace(0, 60e-9, 40001), np.random.default_rng(1).uniform(0, 60e-9, 5000)]))
    signal = 0.7 + 0.02 * np.sin(2 * np.pi * 50e6 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 1.6e9 * time)
    assert measure.tone(time, signal, 50e6, 10e-9, 2) == pytest.approx(0.04, rel=1e-3)
    assert measure.tone(time, signal, 100e6, 10e-9, 4) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("frequency, start, periods", [(50e6, 30e-9, 2), (0.0, 0.0, 1), (50e6, 0.0, 1.5),
                                                       (50e6, -1e-9, 1), (50e6, 0.0, 0)])
def test_tone_refuses_a_window_outside_the_run_or_a_bad_tone(frequency, start, periods):
    time = np.linspace(0, 60e-9, 6001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2 * np.pi * 50e6 * time), frequency, start, periods)


def test_tone_refuses_too_few_points():
    time = np.linspace(0, 60e-9, 13)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2 * np.pi * 50e6 * time), 50e6, 0.0, 2)


@pytest.mark.parametrize("frequency, count", [(300e6, 32), (50e6, 64)])
def test_sequence_tone_of_a_known_sinusoid(frequency, count):
    index = np.arange(count)
    # with a 400 MHz pattern like the samplers' kick, which whole periods leave out
    values = (1e-9 + 2.5e-12 * np.cos(2 * np.pi * frequency * PERIOD * index + 1.0)
              + 0.4e-12 * np.cos(np.pi * index / 2))
    assert measure.sequence_tone(values, PERIOD, frequency) == pytest.approx(5e-12, rel=1e-9)


@pytest.mark.parametrize("values, frequency", [
    (np.zeros(30), 300e6),
    (np.zeros(32), 900e6),
    (np.zeros(3), 300e6),
    (np.concatenate([np.zeros(31), [np.nan]]), 300e6),
    (np.zeros(32), 0.0),
])
def test_sequence_tone_refuses_a_partial_period_or_garbled_values(values, frequency):
    with pytest.raises(measure.MeasureError):
        measure.sequence_tone(values, PERIOD, frequency)
