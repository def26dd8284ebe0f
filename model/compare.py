import numpy as np

from model.loop import Loop

SETTLE_CYCLES = 200
COMPARED_CYCLES = 20
HELD_CYCLES = 64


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


def step_errors(params, frequency_hz, start_vd_mv, step_ps, cycles, band=None):
    """Span error (ps) of each edge from the first delayed reference edge on, after the reference is
    delayed by step_ps from lock."""
    loop, inputs = locked_loop(params, frequency_hz, start_vd_mv, band)
    stepped = loop.shift_phase(step_ps)
    while True:
        errors = loop.span_errors(after=stepped - 1.0)
        if errors.size >= cycles:
            return errors[:cycles]
        loop.step(inputs)


def static_error(params, frequency_hz, band=None):
    """Mean span error (ps) over HELD_CYCLES in lock."""
    loop, inputs = locked_loop(params, frequency_hz, band=band)
    start = loop.time_ps
    for _ in range(HELD_CYCLES // 4 + 1):
        loop.step(inputs)
    return float(np.mean(loop.span_errors(after=start)[:HELD_CYCLES]))


def model_err_pct(model_errors, transistor_errors):
    """Largest difference of the two span-error responses over the COMPARED_CYCLES cycles after the
    step, in percent of the transistor response's peak."""
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1:
        raise ValueError("each response must be a list of span errors")
    if model.size < COMPARED_CYCLES or transistor.size < COMPARED_CYCLES:
        raise ValueError(f"each response needs {COMPARED_CYCLES} cycles, not {model.size} and {transistor.size}")
    model, transistor = model[:COMPARED_CYCLES], transistor[:COMPARED_CYCLES]
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise ValueError("a response holds a value that is not finite")
    peak = np.max(np.abs(transistor))
    if peak == 0:
        raise ValueError("the transistor response has no peak")
    return float(100 * np.max(np.abs(model - transistor)) / peak)
