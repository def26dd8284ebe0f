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
    first = lists[0] if start is None else lists[0][lists[0] >= start]
    paths = []
    for edge in first:
        path = [edge]
        for edges in lists[1:]:
            later = edges[edges > path[-1]]
            if later.size == 0:
                break
            if later[0] - path[-1] >= period / 2:
                raise MeasureError(f"a hop of {(later[0] - path[-1]) * 1e12:.1f} ps is not well under half a period")
            path.append(later[0])
        if len(path) == len(lists):
            paths.append(path)
    if not paths:
        raise MeasureError("no edge reached the last tap")
    return np.array(paths)


def span_errors(tap_edges, period, start=None):
    """(start times, last tap minus first tap minus one period) for each edge followed through the taps."""
    paths = follow(tap_edges, period, start)
    return paths[:, 0], paths[:, -1] - paths[:, 0] - period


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


def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a supply between start and stop.

    current is the ngspice branch current of the voltage source, which is negative while the source delivers.
    """
    time, (voltage, current) = _checked(time, voltage, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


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
