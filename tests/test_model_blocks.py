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


def square_clock(period, stop, start=0.1e-9, edge=20e-12):
    time = np.linspace(0, stop, 200001)
    phase = np.mod(time - start, period)
    wave = np.where(time < start, 0.0, np.where(phase < period / 2, 0.7, 0.0))
    return time, np.convolve(wave, np.ones(5) / 5, mode="same")


def test_clock_hz_known_answer():
    """Rises only, so a 400 MHz clock reads 400 MHz and not twice that."""
    time, wave = square_clock(2.5e-9, 40e-9)
    assert blocks.clock_hz(time, wave, 0.35, 5e-9, 35e-9) == pytest.approx(400e6, rel=1e-4)
    time, wave = square_clock(1.25e-9, 40e-9)
    assert blocks.clock_hz(time, wave, 0.35, 5e-9, 35e-9) == pytest.approx(800e6, rel=1e-4)


def test_clock_hz_refuses_a_short_or_uneven_clock():
    time, wave = square_clock(2.5e-9, 40e-9)
    with pytest.raises(spice.SimulationError):
        blocks.clock_hz(time, wave, 0.35, 5e-9, 9e-9)
    wave[(time > 20.3e-9) & (time < 21.0e-9)] = 0.0
    with pytest.raises(spice.SimulationError):
        blocks.clock_hz(time, wave, 0.35, 5e-9, 35e-9)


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


# DDA RESPONSE

@pytest.mark.parametrize("natural, damping", [(550e6, 0.66), (300e6, 1.5)])
def test_second_order_fit_known_answer(natural, damping):
    frequency = np.geomspace(1e6, 2e10, 173)
    s = 2j * np.pi * frequency
    w = 2 * np.pi * natural
    figures = blocks.second_order_fit(frequency, w * w / (s * s + 2 * damping * w * s + w * w))
    assert figures["dda_natural_hz"] == pytest.approx(natural, rel=1e-3)
    assert figures["dda_damping"] == pytest.approx(damping, rel=1e-3)
    assert figures["dda_fit_error"] < 1e-6


def test_second_order_fit_refuses_other_shapes():
    frequency = np.geomspace(1e6, 2e10, 173)
    s = 2j * np.pi * frequency
    # two poles a decade apart and a delay of 300 ps are no second-order response of one natural frequency
    delayed = np.exp(-s * 300e-12) / (1 + s / (2 * np.pi * 3e8))
    with pytest.raises(spice.SimulationError):
        blocks.second_order_fit(frequency, delayed)
    with pytest.raises(spice.SimulationError):
        blocks.second_order_fit(frequency, np.full(frequency.size, np.nan))
    with pytest.raises(spice.SimulationError):
        blocks.second_order_fit(frequency, np.ones(frequency.size))


# PUMP

# a compressive pump: 0.034 mV/ps near zero error, less beyond 5 ps, and 0.025 mV at zero error
TABLE = {-30.0: -0.875, -10.0: -0.315, -2.0: -0.043, 0.0: 0.025, 2.0: 0.093, 10.0: 0.36, 30.0: 0.915}


def pump_cycles(trend=0.0, table=TABLE):
    errors = [0.0] * 8
    for level in (2.0, 10.0, 30.0):
        errors += [-level] * 4 + [level] * 4 + [0.0] * 4
    errors = 1e-12 * np.array(errors)
    picoseconds = 1e12 * errors
    steps = np.array([table[round(error, 6)] for error in picoseconds]) + trend * np.arange(errors.size)
    up = 48.0 + 1.1 * np.maximum(picoseconds, 0) - 0.2 * np.maximum(-picoseconds, 0)
    dn = 47.5 + 1.1 * np.maximum(-picoseconds, 0) - 0.2 * np.maximum(picoseconds, 0)
    return errors, steps, up, dn, np.arange(errors.size) >= 4


def test_pump_table_known_answer():
    """Each error's step comes back, with the PFD's widths at zero error and the secant gains at 10 ps;
    under a trend the table reads at the middle of the window."""
    errors, steps, up, dn, window = pump_cycles()
    figures = blocks.pump_table(errors, steps, up, dn, window)
    assert figures["pump_error_ps"] == sorted(TABLE)
    assert figures["pump_step_mv"] == pytest.approx([TABLE[error] for error in sorted(TABLE)], abs=1e-12)
    assert figures["pfd_reset_ps"] == pytest.approx(47.5) and figures["pfd_offset_ps"] == pytest.approx(0.5)
    assert figures["pump_up_mv_per_ps"] == pytest.approx(0.0335, rel=1e-9)
    assert figures["pump_dn_mv_per_ps"] == pytest.approx(0.034, rel=1e-9)
    assert abs(figures["pump_drift_pct"]) < 1e-9
    drifting = blocks.pump_table(*pump_cycles(trend=1e-4))
    middle = np.mean(np.arange(44)[window])
    assert drifting["pump_step_mv"] == pytest.approx(np.array(figures["pump_step_mv"]) + 1e-4 * middle, abs=1e-9)
    # 1e-4 mV a cycle over the 40 cycles of the window, against the 0.335 mV from zero to 10 ps
    assert drifting["pump_drift_pct"] == pytest.approx(100 * 1e-4 * 40 / 0.335, rel=1e-9)


def test_pump_table_refuses_bad_runs():
    errors, steps, up, dn, window = pump_cycles()
    with pytest.raises(spice.SimulationError, match="does not rise"):
        blocks.pump_table(errors, -steps, up, dn, window)
    with pytest.raises(spice.SimulationError, match="settled"):
        blocks.pump_table(*pump_cycles(trend=0.01))
    skipped = up.copy()
    skipped[10] = 0.0
    with pytest.raises(spice.SimulationError, match="skipped"):
        blocks.pump_table(errors, steps, skipped, dn, window)
    with pytest.raises(spice.SimulationError, match="late, early and at zero"):
        blocks.pump_table(np.abs(errors), steps, up, dn, window)
    with pytest.raises(spice.SimulationError, match="pair up"):
        blocks.pump_table(errors, steps[:-1], up, dn, window)
    garbled = steps.copy()
    garbled[20] = np.nan
    with pytest.raises(spice.SimulationError, match="pair up"):
        blocks.pump_table(errors, garbled, up, dn, window)


def test_pump_schedule_holds_each_level_late_and_early():
    errors, first = blocks.pump_schedule()
    picoseconds = np.round(1e12 * errors, 6)
    assert first == blocks.SETTLE_CYCLES - blocks.BLOCK and np.all(picoseconds[:blocks.SETTLE_CYCLES] == 0)
    for level in blocks.PUMP_LEVELS:
        for sign in (1, -1):
            held = np.nonzero(picoseconds == round(sign * level * 1e12, 6))[0]
            assert held.size == blocks.BLOCK and np.all(np.diff(held) == 1)
            # every level starts on the same phase of ck, a multiple of four cycles from the start
            assert held[0] % 4 == 0
    zeros = np.count_nonzero(picoseconds[first:] == 0)
    smaller = sum(level <= blocks.PUMP_ZERO_AFTER for level in blocks.PUMP_LEVELS)
    assert zeros == blocks.BLOCK * (1 + smaller)


# PRESETS

def preset_run(vctrl_levels, vd_levels):
    """capp - capn and vctrl of the preset run, each code's level reached with a time constant of 0.3 ns
    from the one before, and vctrl held at its level."""
    time = np.linspace(0, len(blocks.PRESETS) * blocks.PRESET_TIME, 6001)
    index = np.minimum((time / blocks.PRESET_TIME).astype(int), len(blocks.PRESETS) - 1)
    codes = np.array(blocks.PRESETS)[index]
    target = np.array([vd_levels[code] for code in codes])
    before = np.array([vd_levels[blocks.PRESETS[max(k - 1, 0)]] for k in index])
    vd = 1e-3 * (target + (before - target) * np.exp(-(time - index * blocks.PRESET_TIME) / 0.3e-9))
    vctrl = np.array([vctrl_levels[code] for code in codes])
    return spice.Vectors("preset.raw", {"time": time, "v(capp)": 0.3 + vd, "v(capn)": np.full(time.size, 0.3),
                                        "v(vctrl)": vctrl})


def test_preset_levels_read_through_the_dda_curve():
    """Each level is the capp - capn at which the curve gives the preset's vctrl: with vctrl = 0.295 V -
    1.05 vd, a vctrl of 0.25 V reads 42.86 mV whatever capp - capn the dividers set."""
    curve = (VD, 0.295 - 1.05 * VD)
    vctrl = {1: 0.25, 2: 0.26, 3: 0.297, 4: 0.32, 5: 0.37}
    vd = {1: 69.0, 2: 35.0, 3: -2.0, 4: -33.0, 5: -72.0}
    figures = blocks.preset_levels(preset_run(vctrl, vd), curve)
    expected = [1e3 * (0.295 - vctrl[code]) / 1.05 for code in (1, 2, 3, 4, 5)]
    assert figures["preset_mv"][1:6] == pytest.approx(expected, abs=1e-6)
    assert figures["preset_mv"][1] == pytest.approx(42.857, abs=1e-3)
    assert figures["preset_mv"][6] == figures["preset_mv"][7] == figures["preset_mv"][3]
    assert figures["preset1_vd_mv"] == pytest.approx(69.0) and figures["preset5_vd_mv"] == pytest.approx(-72.0)
    # 1 % of the 134 mV range is left 0.3 ns x ln(141 / 1.34) after the step from the slow to the fast end
    assert figures["preset_tau_ns"] == pytest.approx(0.3, rel=0.01)


def test_preset_levels_refuse_a_bad_curve_or_level():
    vctrl = {1: 0.25, 2: 0.26, 3: 0.297, 4: 0.32, 5: 0.37}
    vd = {1: 69.0, 2: 35.0, 3: -2.0, 4: -33.0, 5: -72.0}
    with pytest.raises(spice.SimulationError, match="does not fall"):
        blocks.preset_levels(preset_run(vctrl, vd), (VD, 0.295 + 1.05 * VD))
    with pytest.raises(spice.SimulationError, match="outside"):
        blocks.preset_levels(preset_run({**vctrl, 1: 0.1}, vd), (VD, 0.295 - 1.05 * VD))


# REF LAG

def test_ref_lag_reads_the_lock_band_at_one_period():
    table, _ = blocks.span_table(exponential_points(), (VD, VCTRL))
    spans = np.array([1400.0, 900.0, 700.0, 560.0, 450.0, 500.0, 600.0, 650.0, 1000.0]) * 1e-12
    lags = {band: (spans, np.full(spans.size, 9e-12)) for band in range(8)}
    band = int(np.argmin([abs(np.interp(625.0, row[::-1], blocks.VD_GRID_MV[::-1])) for row in table]))
    lags[band] = (spans, np.array([3.0, 2.0, 1.0, 2.0, 3.0, 2.5, 1.5, 1.0, 0.5]) * 1e-12)
    # way down: 700 -> 560 at 1.0 -> 2.0 gives 1.5385; way up: 600 -> 650 at 1.5 -> 1.0 gives 1.25
    assert blocks.ref_lag(lags, table) == pytest.approx((1.0 + 75 / 140 + 1.25) / 2, rel=1e-9)
    lags[band] = (spans[:5], lags[band][1][:5])
    with pytest.raises(spice.SimulationError, match="not twice"):
        blocks.ref_lag(lags, table)


# SAMPLING INSTANT

def timing_run(instant=70e-12, first_instant=58e-12, ck_delay=58e-12, d2s=32e-12, cycles=blocks.TIMING_CYCLES):
    """The timing deck's vectors: each sampler reads 1 while its tap crosses before the instant, and the
    first clk_div4 rise, out of the divider's start-up, decides at another instant."""
    start, period, vdd = 200e-12, blocks.PERIOD, 0.7
    time = np.arange(0.0, start + cycles * period, 0.25e-12)
    data = {"time": time, "v(vdd)": np.full(time.size, vdd)}
    wave = np.sin(2 * np.pi * (time - start) / period)
    data["v(t0p)"], data["v(t0n)"] = vdd - 0.2 + 0.1 * wave, vdd - 0.2 - 0.1 * wave
    data["v(divck)"] = vdd / 2 + 0.3 * np.sin(2 * np.pi * (time - start - d2s) / period)
    data["v(clk_div4)"] = vdd / 2 + 0.3 * np.sin(2 * np.pi * (time - start - ck_delay) / blocks.CK_DIV4)
    second = start + blocks.CK_DIV4 + ck_delay
    for index, delay in enumerate(blocks.PROBE_DELAYS):
        wave = np.sin(2 * np.pi * (time - start - delay) / period)
        data[f"v(p{index}p)"], data[f"v(p{index}n)"] = vdd - 0.2 + 0.1 * wave, vdd - 0.2 - 0.1 * wave
        data[f"v(q{index})"] = vdd * np.where(time < second, delay < first_instant, delay < instant)
    return data


def test_sampling_instant_known_answer():
    figures = blocks.sampling_instant(timing_run())
    # taps at 66 and 72 ps after t0 bracket the instant; the first rise would give 57 ps
    assert figures["sample_delay_ps"] == pytest.approx(69.0, abs=0.05)
    assert figures["clk_div4_after_t0_ps"] == pytest.approx(58.0, abs=0.05)
    assert figures["d2s_delay_ps"] == pytest.approx(32.0, abs=0.05)


def test_sampling_instant_refuses_bad_runs():
    with pytest.raises(spice.SimulationError, match="twice"):
        blocks.sampling_instant(timing_run(cycles=5.5))
    garbled = timing_run()
    garbled["v(q14)"] = np.full(garbled["time"].size, 0.7)
    with pytest.raises(spice.SimulationError, match="samplers read"):
        blocks.sampling_instant(garbled)
    vectors = timing_run()
    del vectors["v(clk_div4)"]
    missing = spice.Vectors("timing.raw", vectors)
    with pytest.raises(spice.SimulationError, match="no vector"):
        blocks.sampling_instant(missing)


def test_dda_decks_hold_one_copy_each():
    decks = blocks.dda_decks(".param vdd=0.7", "")
    assert "xdda capp capn" in decks["dda"] and "xdda2" not in decks["dda"] and "dc vd" in decks["dda"]
    assert "xdda2" in decks["dda_ac"] and "xdda capp capn" not in decks["dda_ac"] and "ac 1" in decks["dda_ac"]
    assert "write dda_dc.raw" in decks["dda"] and "write dda_ac.raw gain" in decks["dda_ac"]


def test_dda_sweep_runs_under_the_tight_tolerances():
    """Only the DC sweep, which steps from one solution to the next, carries them."""
    decks = blocks.dda_decks(".param vdd=0.7", "")
    assert ".options method=trap gminsteps=0 reltol=1e-4 vntol=1e-7" in decks["dda"]
    assert "reltol" not in decks["dda_ac"]


def test_dda_decks_hold_capn_at_the_pump_offset():
    """capn sits the pump run's offset from vctrl in both decks, and capp vd above it."""
    decks = blocks.dda_decks(".param vdd=0.7", "", -0.0336)
    assert "bcapn capn 0 v=v(vctrl)+-0.033600" in decks["dda"]
    assert "bcapp capp 0 v=v(vctrl)+-0.033600+v(vd)" in decks["dda"]
    assert "vcapnoffset acapn acapnheld -0.033600" in decks["dda_ac"]
    plain = blocks.dda_decks(".param vdd=0.7", "")
    assert "v=v(vctrl)+0.000000\n" in plain["dda"] and "vcapnoffset acapn acapnheld 0.000000" in plain["dda_ac"]


def test_run_deck_falls_back_to_gmin_stepping(monkeypatch):
    bodies = []

    def run(body, folder, name, **options):
        bodies.append(body)
        if blocks.SOURCE_STEPPING in body:
            raise spice.OperatingPointError("no operating point")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    assert blocks.run_deck(f".options method=trap{blocks.SOURCE_STEPPING}\n", ".", "deck") == "log"
    assert bodies == [f".options method=trap{blocks.SOURCE_STEPPING}\n", ".options method=trap\n"]
    monkeypatch.setattr(spice, "run", lambda body, folder, name, **options: run(body + blocks.SOURCE_STEPPING, folder, name))
    with pytest.raises(spice.OperatingPointError):
        blocks.run_deck(".options method=trap\n", ".", "deck")


def test_run_deck_drops_the_dda_tolerances_last(monkeypatch):
    bodies = []

    def run(body, folder, name, **options):
        bodies.append(body)
        if blocks.DDA_DC_TOLERANCES in body:
            raise spice.OperatingPointError("no operating point")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    tight = f".options method=trap{blocks.SOURCE_STEPPING}{blocks.DDA_DC_TOLERANCES}\n{blocks.DDA_SWEEP}\n"
    assert blocks.run_deck(tight, ".", "dda") == "log"
    assert bodies == [tight, f".options method=trap{blocks.DDA_DC_TOLERANCES}\n{blocks.DDA_SWEEP}\n",
                      f".options method=trap\n{blocks.DDA_SWEEP}\n"]


def test_run_deck_moves_the_dda_grid_and_then_shunts(monkeypatch):
    bodies = []

    def run(body, folder, name, **options):
        bodies.append(body)
        if "rshunt" not in body:
            raise spice.OperatingPointError("no operating point")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    tight = f".options method=trap{blocks.SOURCE_STEPPING}{blocks.DDA_DC_TOLERANCES}\n{blocks.DDA_SWEEP}\n"
    assert blocks.run_deck(tight, ".", "dda") == "log"
    assert bodies[3:] == [".options method=trap\ndc vd -0.11975 0.12 0.001\n", ".options method=trap\ndc vd -0.11950 0.12 0.001\n",
                          f".options method=trap rshunt=1e9\n{blocks.DDA_SWEEP}\n"]


def test_run_deck_fails_when_every_setting_fails(monkeypatch):
    calls = []

    def run(body, folder, name, **options):
        calls.append(body)
        raise spice.OperatingPointError("no operating point")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.OperatingPointError):
        blocks.run_deck(f".options method=trap{blocks.SOURCE_STEPPING}{blocks.DDA_DC_TOLERANCES}\n{blocks.DDA_SWEEP}\n", ".", "dda")
    assert len(calls) == 6


def test_run_deck_tries_the_other_shunts(monkeypatch):
    bodies = []

    def run(body, folder, name, **options):
        bodies.append(body)
        if "rshunt=3e8" not in body:
            raise spice.OperatingPointError("no operating point")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    assert blocks.run_deck(f".options method=trap rshunt=1e9 klu{blocks.SOURCE_STEPPING}\n", ".", "chain1") == "log"
    assert bodies == [f".options method=trap rshunt=1e9 klu{blocks.SOURCE_STEPPING}\n",
                      ".options method=trap rshunt=1e9 klu\n", ".options method=trap rshunt=4e8 klu\n",
                      ".options method=trap rshunt=3e8 klu\n"]
