"""Edge times, span error and power from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite and strictly increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"a signal has {signal.size} points against {time.size} of time")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds a value that is not finite")
        arrays.append(signal)
    return time, arrays


def crossings(time, signal, level=0.0, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation between points."""
    time, (signal,) = _checked(time, signal)
    above = signal - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def differential_edges(time, positive, negative, rising=True):
    """Times of the differential zero crossings of (positive - negative), rising by default."""
    time, (positive, negative) = _checked(time, positive, negative)
    return crossings(time, positive - negative, 0.0, rising)


def next_edges(edges, times):
    """The first of edges after each of times, NaN where the run holds none."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be strictly increasing")
    index = np.searchsorted(edges, times, side="right")
    found = np.full(times.shape, np.nan)
    inside = index < edges.size
    found[inside] = edges[index[inside]]
    return found


def delays(starts, ends):
    """Time from each start to the first end after it. A start that no end follows raises."""
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0:
        raise MeasureError("there are no start edges")
    found = next_edges(ends, starts)
    if np.any(np.isnan(found)):
        raise MeasureError(f"no edge follows the one at {starts[np.isnan(found)][0]:g} s")
    return found - starts


def follow(tap_edges, period, start=None):
    """Follow each edge of the first tap through the later taps, a hop at a time.

    tap_edges holds the rising edge times of consecutive taps. Each hop takes the first edge of the next
    tap after the current one, which is only sound while every hop is well under half a period, so a
    longer hop is refused. Edges of the first tap before start (a start-up stretch) are not followed.
    Returns an array of (first-tap edges) x (taps); an edge that reaches the end of the run before the
    last tap is dropped.
    """
    if period <= 0:
        raise MeasureError("the period must be positive")
    if len(tap_edges) < 2:
        raise MeasureError("following an edge needs at least two taps")
    lists = [np.asarray(edges, dtype=float) for edges in tap_edges]
    if any(edges.size == 0 for edges in lists):
        raise MeasureError("a tap has no edges")
    columns = [lists[0] if start is None else lists[0][lists[0] >= start]]
    for edges in lists[1:]:
        found = next_edges(edges, columns[-1])
        hops = found - columns[-1]
        if np.any(hops >= period / 2):
            raise MeasureError(f"a hop of {np.nanmax(hops) * 1e12:.1f} ps is not well under half a period")
        columns.append(found)
    paths = np.column_stack(columns)
    paths = paths[np.all(np.isfinite(paths), axis=1)]
    if paths.size == 0:
        raise MeasureError("no edge reached the last tap")
    return paths


def span_errors(tap_edges, period, start=None):
    """(start times, last tap minus first tap minus one period) for each edge followed through the taps."""
    paths = follow(tap_edges, period, start)
    return paths[:, 0], paths[:, -1] - paths[:, 0] - period


def held_means(times, errors, changes, period, settle, held, by_phase=False):
    """Mean span error under each held setting. changes are the times at which the settings take
    effect; after each, settle cycles are skipped and the next held spans are averaged. Every averaged
    span must end before the following change.

    By default the held spans are those launched between settle - 0.5 and settle + held - 0.5 periods
    after the change, which picks the right ones only while the spans are launched less than half a
    period after a whole number of periods from the change. With by_phase the window moves by the phase
    at which spans are launched after the change, the first launch after it modulo a period, so that
    settle whole cycles are skipped however late in the period the line's first tap follows a change
    (the receiver ahead of cell 0 puts t0 0.46 T after a select change of the line bench's code run)."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.shape != errors.shape or not np.all(np.isfinite(times)) or not np.all(np.isfinite(errors)):
        raise MeasureError("span times and errors must be finite arrays of one length")
    following = list(changes[1:]) + [np.inf]
    means = []
    for change, after in zip(changes, following):
        phase = 0.0
        if by_phase:
            launched = times[times > change]
            if launched.size == 0:
                raise MeasureError("no span is launched after a change")
            phase = (launched[0] - change) % period
        low = change + phase + (settle - 0.5) * period
        window = (times > low) & (times < low + held * period)
        if np.count_nonzero(window) != held:
            raise MeasureError(f"{np.count_nonzero(window)} spans in a window of {held} cycles")
        if np.any(times[window] + period + errors[window] >= after):
            raise MeasureError("a held span ends after the next change")
        means.append(float(np.mean(errors[window])))
    return np.array(means)


def settled(times, errors, count):
    """The last count errors, or an error if the run holds fewer."""
    errors = np.asarray(errors, dtype=float)
    if count <= 0 or errors.size < count:
        raise MeasureError(f"the run holds {errors.size} spans, fewer than the {count} wanted")
    return np.asarray(times)[-count:], errors[-count:]


def worst_abs(values):
    """The value of greatest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("there are no values")
    return float(values[np.argmax(np.abs(values))])


def least_overlap(ranges):
    """Least overlap of adjacent ranges, in percent of the narrower of the two. Each range is given by
    the values that it spans, in any order; a gap between two ranges comes out negative."""
    if len(ranges) < 2:
        raise MeasureError("an overlap needs at least two ranges")
    shares = []
    for first, second in zip(ranges, ranges[1:]):
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if first.size < 2 or second.size < 2 or not np.all(np.isfinite(first)) or not np.all(np.isfinite(second)):
            raise MeasureError("a range needs at least two finite values")
        narrower = min(np.ptp(first), np.ptp(second))
        if narrower <= 0:
            raise MeasureError("a range has no width")
        common = min(first.max(), second.max()) - max(first.min(), second.min())
        shares.append(100 * common / narrower)
    return float(min(shares))


def window_mean(time, signal, start, stop):
    """Time average of signal between start and stop, with the signal interpolated at both ends."""
    time, (signal,) = _checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a supply between start and stop.

    current is the ngspice branch current of the voltage source, which is negative while the source delivers.
    """
    time, (voltage, current) = _checked(time, voltage, current)
    return window_mean(time, -voltage * current, start, stop)


def duty_cycle(time, signal, level, start, stop):
    """Share of time that signal spends above level between start and stop, over whole periods."""
    rises = crossings(time, signal, level, True)
    falls = crossings(time, signal, level, False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("a period holds no single falling edge")
        high += fall[0] - first
    return high / (rises[-1] - rises[0])


def periodic_jitter(delays, length):
    """Jitter of consecutive edge delays against a clean periodic reference, over whole repeats of a
    pattern length edges long: the time interval errors (each delay less the mean of all), their
    peak-to-peak, the largest change of the pattern from one repeat to the next with each repeat less
    its own mean, and the drift of the repeat means from the first to the last."""
    delays = np.asarray(delays, dtype=float)
    if length < 2 or delays.ndim != 1 or delays.size < 2 * length or delays.size % length:
        raise MeasureError(f"{delays.size} delays are not two or more whole repeats of {length}")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a delay is not finite")
    errors = delays - delays.mean()
    repeats = errors.reshape(-1, length)
    means = repeats.mean(axis=1)
    pattern = repeats - means[:, None]
    return {"errors": errors, "peak_to_peak": float(np.ptp(errors)),
            "repeat": float(np.max(np.abs(np.diff(pattern, axis=0)))), "drift": float(means[-1] - means[0])}


def tone(time, signal, frequency, start, periods):
    """Peak-to-peak amplitude of the component of signal at frequency, over whole periods from start, the
    signal taken as a straight line between its points."""
    time, (signal,) = _checked(time, signal)
    if not frequency > 0 or periods < 1 or periods != int(periods):
        raise MeasureError("a tone needs a positive frequency and a whole number of periods")
    stop = start + periods / frequency
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    if grid.size < 8 * periods:
        raise MeasureError("the run has too few points in each period of the tone")
    values = np.interp(grid, time, signal)
    weight = np.exp(-2j * np.pi * frequency * grid)
    coefficient = 2 * np.trapezoid(values * weight, grid) / (stop - start)
    return float(2 * abs(coefficient))


def sequence_tone(values, spacing, frequency):
    """Peak-to-peak amplitude of the component at frequency of values taken every spacing seconds, which
    must cover whole periods of it below half the sampling rate."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)):
        raise MeasureError("a sequence tone needs at least four finite values")
    if not spacing > 0 or not 0 < frequency < 0.5 / spacing:
        raise MeasureError("the frequency must lie between zero and half the sampling rate")
    periods = values.size * spacing * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{values.size} values cover {periods:.3f} periods, not a whole number")
    index = np.arange(values.size)
    coefficient = 2 * np.mean(values * np.exp(-2j * np.pi * frequency * spacing * index))
    return float(2 * abs(coefficient))
