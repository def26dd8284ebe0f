import math

import numpy as np

from model import analysis
from model.loop import Loop

SETTLE_CYCLES = 200
COMPARED_CYCLES = 20
HELD_CYCLES = 64
# cycles ahead of the step whose mean span error is a response's static level, two ck periods
BEFORE_CYCLES = 8
# The pump's ck is the reference over four and puts a ripple on every fourth span, so the decay is fitted
# on samples four cycles apart from the peak on.
DECAY_SPACING = 4
DECAY_SAMPLES = 3


def locked_loop(params, frequency_hz, start_vd_mv=None, band=None):
    """A loop started at start_vd_mv (the lock point if None) in band (the lock band if None), PFD and
    pump running, settled for SETTLE_CYCLES."""
    band = params.lock_band(frequency_hz) if band is None else band
    loop = Loop(params, frequency_hz)
    loop.set_control(params.lock_vd(band, frequency_hz) if start_vd_mv is None else start_vd_mv)
    inputs = {"pfd_en": 1, "cp_en": 1, "band": band, "oe": 1, "dcc": 16}
    for _ in range(SETTLE_CYCLES // 4):
        loop.step(inputs)
    return loop, inputs


def step_errors(params, frequency_hz, start_vd_mv, step_ps, cycles, band=None, before=0):
    """Span error (ps) of each edge from the first delayed reference edge on, after the reference is
    delayed by step_ps from lock, led by the span errors of the before edges ahead of it."""
    loop, inputs = locked_loop(params, frequency_hz, start_vd_mv, band)
    stepped = loop.shift_phase(step_ps)
    while True:
        after = loop.span_errors(after=stepped - 1.0)
        if after.size >= cycles:
            every = loop.span_errors()
            ahead = every[:every.size - after.size]
            if ahead.size < before:
                raise ValueError(f"only {ahead.size} edges ahead of the step, not {before}")
            return np.concatenate([ahead[ahead.size - before:], after[:cycles]])
        loop.step(inputs)


def static_error(params, frequency_hz, band=None):
    """Mean span error (ps) over HELD_CYCLES in lock."""
    loop, inputs = locked_loop(params, frequency_hz, band=band)
    start = loop.time_ps
    for _ in range(HELD_CYCLES // 4 + 1):
        loop.step(inputs)
    return float(np.mean(loop.span_errors(after=start)[:HELD_CYCLES]))


def step_response(errors, before=BEFORE_CYCLES):
    """The static level, the mean span error of the before cycles ahead of a step, and the span errors
    from the step on less that level, from span errors that begin before cycles ahead of the step."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("the span errors must be a list of finite values")
    if before < 1 or errors.size <= before:
        raise ValueError(f"{errors.size} span errors hold no response after {before} cycles ahead of the step")
    level = float(np.mean(errors[:before]))
    return level, errors[before:] - level


def decay_per_cycle(response, spacing=DECAY_SPACING, samples=DECAY_SAMPLES):
    """Decay a cycle of a step response (its static level removed), fitted to ln of the response at its
    peak and at every spacing-th cycle after it."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or not np.all(np.isfinite(response)):
        raise ValueError("the response must be a list of finite values")
    if samples < 2 or spacing < 1:
        raise ValueError("a decay needs two samples at least, a cycle or more apart")
    peak = int(np.argmax(response))
    if response[peak] <= 0:
        raise ValueError("the response has no positive peak")
    cycles = peak + spacing * np.arange(samples)
    if cycles[-1] >= response.size:
        raise ValueError(f"the response ends {response.size - 1 - peak} cycles after its peak, "
                         f"short of {cycles[-1] - peak}")
    values = response[cycles]
    if np.any(values <= 0):
        raise ValueError(f"the response falls to {values.min():.3g} within the fit")
    decay = -float(np.polyfit(cycles, np.log(values), 1)[0])
    if decay <= 0:
        raise ValueError("the response does not decay after its peak")
    return decay


def decay_gain(decay, dda, frequency_hz):
    """G of the sampled loop of model/analysis.py whose slowest pole decays by decay a cycle. The decay of a
    step response is that pole, the DDA's lag included."""
    return analysis.gain_for_decay(decay, dda, frequency_hz)


def decay_bandwidth_mhz(decay, dda, frequency_hz):
    """The -3 dB point of |H| of the loop whose slowest pole decays by decay a cycle, within about 2 % of
    decay f / 2 pi."""
    return analysis.bandwidth_mhz(decay_gain(decay, dda, frequency_hz), dda, frequency_hz)


def model_err_pct(model_errors, transistor_errors, before=BEFORE_CYCLES):
    """Largest difference of the two responses to the step over the COMPARED_CYCLES cycles from it, each
    less its own static level, in percent of the transistor response's peak. Each list of span errors
    begins before cycles ahead of the step."""
    _, model = step_response(model_errors, before)
    _, transistor = step_response(transistor_errors, before)
    if model.size < COMPARED_CYCLES or transistor.size < COMPARED_CYCLES:
        raise ValueError(f"each response needs {COMPARED_CYCLES} cycles, not {model.size} and {transistor.size}")
    model, transistor = model[:COMPARED_CYCLES], transistor[:COMPARED_CYCLES]
    peak = np.max(np.abs(transistor))
    if peak == 0:
        raise ValueError("the transistor response has no peak")
    return float(100 * np.max(np.abs(model - transistor)) / peak)
