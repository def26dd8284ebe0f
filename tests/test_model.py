import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import analysis, compare
from model import kernel as k
from model.loop import Loop
from model.params import Params, ParamsError

LOCKED = {"pfd_en": 1, "cp_en": 1, "band": 0, "oe": 1, "dcc": 16}


def linear_params(slope_ps_per_mv=5.0, pump_mv_per_ps=0.03, span_at_zero=625.0, natural_hz=1e12, **changes):
    """Every band the same straight span line, a fast DDA, an ideal PFD, and a linear pump whose current
    does not follow the control (a voltage across Cref far above any change of the swing)."""
    vd = np.linspace(-100.0, 100.0, 9)
    row = span_at_zero - slope_ps_per_mv * vd
    table = dict(corner="synthetic", generated_by="tests", vdd=0.7, vd_mv=list(vd), span_ps=[list(row)] * 8,
                 rail_slow_mv=-45.0, rail_fast_mv=30.0, dda_gain=0.97, dda_v0_mv=405.0, dda_natural_hz=natural_hz,
                 dda_damping=0.7, pump_error_ps=[-100.0, 0.0, 100.0],
                 pump_step_mv=[-100 * pump_mv_per_ps, 0.0, 100 * pump_mv_per_ps], pump_sense_mv=1e9, pump_vd_mv=0.0,
                 pump_ck_hz=400e6, ref_lag_ps=0.0, preset_mv=[0.0, 67.0, 33.5, 0.0, -33.5, -67.0, 0.0, 0.0],
                 preset_tau_ns=0.5, pfd_reset_ps=48.0, pfd_release_ps=141.0, sample_delay_ps=68.0, dcc_codes=[0, 16, 31],
                 dcc_shift_pct=[-10.0, 0.0, 9.4], averager_tau_ns=97.0, cmp_offset_mv=0.0, sources={})
    table.update(changes)
    return Params(**table).check()


# ANALYSIS

@pytest.mark.parametrize("gain", [0.1, 0.145, 0.2])
def test_first_order_bandwidth(gain):
    expected = -math.log(1 - gain) * 1.6e9 / (2 * math.pi) / 1e6
    assert analysis.bandwidth_mhz(gain, None, 1.6e9) == pytest.approx(expected, rel=0.01)


def test_bandwidth_catches_a_factor_of_two_in_gain():
    expected = -math.log(1 - 0.145) * 1.6e9 / (2 * math.pi) / 1e6
    assert analysis.bandwidth_mhz(0.29, None, 1.6e9) != pytest.approx(expected, rel=0.2)
    assert analysis.bandwidth_mhz(0.0725, None, 1.6e9) != pytest.approx(expected, rel=0.2)


def test_transfer_is_one_at_dc_and_falls():
    h = analysis.closed_loop(0.145, (400e6, 0.7), 1.6e9, [1e3, 40e6, 400e6])
    assert abs(h[0]) == pytest.approx(1, abs=1e-4)
    assert abs(h[2]) < abs(h[1]) < 1.2


def test_far_dda_changes_nothing():
    assert analysis.bandwidth_mhz(0.145, (1e15, 0.7), 1.6e9) == pytest.approx(
        analysis.bandwidth_mhz(0.145, None, 1.6e9), rel=1e-3)


def test_sampled_dda_matches_its_step_response():
    """One sample ahead, the step-invariant DDA's impulse response at n holds the continuous step response
    at (n + 1) T less that at n T."""
    natural, damping, rate = 500e6, 0.6, 1.6e9
    z = np.exp(2j * np.pi * np.arange(1, 64) / 128)
    lag = analysis.dda_lag((natural, damping), rate, z)
    w, s = 2 * np.pi * natural, damping * 2 * np.pi * natural
    d = np.sqrt(w * w - s * s)
    t = np.arange(200) / rate
    step = 1 - np.exp(-s * t) * (np.cos(d * t) + s / d * np.sin(d * t))
    impulse = np.diff(np.append(step, 1.0))
    expected = np.array([np.sum(impulse * zk ** -np.arange(200)) for zk in z])
    assert lag == pytest.approx(expected, abs=1e-9)


def test_dda_lag_raises_the_bandwidth():
    """The lag holds |H| up near the -3 dB point, the more the slower the DDA."""
    plain = analysis.bandwidth_mhz(0.145, None, 1.6e9)
    slow = analysis.bandwidth_mhz(0.145, (300e6, 0.6), 1.6e9)
    assert plain < analysis.bandwidth_mhz(0.145, (500e6, 0.6), 1.6e9) < slow
    with pytest.raises(ValueError):
        analysis.closed_loop(0.145, (500e6, -0.6), 1.6e9, [1e6])


def test_unstable_gain_refused():
    with pytest.raises(ValueError):
        analysis.closed_loop(2.5, None, 1.6e9, [1e6])


# KERNEL

@pytest.mark.parametrize("slope, pump", [(5.0, 0.03), (4.0, 0.025), (4.0, 0.03)])
def test_span_error_falls_by_one_minus_gain(slope, pump):
    """The ratio is constant, and within 1 % of 1 - G: the correction of a cycle reaches the edge
    already in the line from its third cell on, and the receiver's delay moves with it."""
    params = linear_params(slope_ps_per_mv=slope, pump_mv_per_ps=pump)
    loop = Loop(params, 1.6e9)
    loop.set_control(8.0)
    for _ in range(10):
        loop.step(LOCKED)
    errors = loop.span_errors()[4:30]
    ratios = errors[1:] / errors[:-1]
    assert np.ptp(ratios) < 1e-6
    assert ratios[0] == pytest.approx(1 - slope * pump, rel=0.01)
    assert errors[0] < -5


def dda_state(natural_hz, damping, tau_preset_ns=0.5):
    param = np.zeros(k.PARAMETERS)
    param[k.P_OMEGA] = 2 * math.pi * natural_hz * 1e-12
    param[k.P_DAMPING] = damping
    param[k.P_TAU_PRESET] = 1e3 * tau_preset_ns
    return np.zeros(k.REALS), param


@pytest.mark.parametrize("damping", [0.5, 1.0, 2.0])
def test_dda_step_response(damping):
    """VL after a 1 mV step of VD against the second-order step response, advanced in uneven pieces."""
    real, param = dda_state(500e6, damping)
    real[k.VD] = 1.0
    levels = np.zeros(8)
    w = 2 * math.pi * 500e6 * 1e-12
    sigma = damping * w
    times = np.cumsum([37.0, 120.0, 3.0, 400.0, 900.0, 2000.0])
    for t in times:
        k._advance(real, param, levels, 0, t)
        if damping < 1:
            d = w * math.sqrt(1 - damping ** 2)
            expected = 1 - math.exp(-sigma * t) * (math.cos(d * t) + sigma / d * math.sin(d * t))
        elif damping == 1:
            expected = 1 - math.exp(-w * t) * (1 + w * t)
        else:
            b = w * math.sqrt(damping ** 2 - 1)
            expected = 1 - math.exp(-sigma * t) * (math.cosh(b * t) + sigma / b * math.sinh(b * t))
        assert real[k.VL] == pytest.approx(expected, abs=1e-9)


def test_dda_overshoot_and_peak_time():
    """Damping 0.5 overshoots by e^(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %, at pi / w_d."""
    real, param = dda_state(500e6, 0.5)
    real[k.VD] = 1.0
    levels = np.zeros(8)
    samples = []
    for t in np.arange(1.0, 3000.0, 1.0):
        k._advance(real, param, levels, 0, t)
        samples.append(real[k.VL])
    peak = int(np.argmax(samples))
    assert samples[peak] - 1 == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-3)
    assert peak + 1.0 == pytest.approx(math.pi / (2 * math.pi * 500e6 * 1e-12 * math.sqrt(0.75)), abs=1.0)


@pytest.mark.parametrize("damping", [0.6, 3.0])
def test_dda_under_a_preset(damping):
    """VD decays to the preset level; VL follows it as an integration of the same equations does."""
    from scipy.integrate import solve_ivp

    real, param = dda_state(400e6, damping, tau_preset_ns=0.3)
    levels = np.array([0.0, 67.0, 33.5, 0.0, -33.5, -67.0, 0.0, 0.0])
    real[k.VD], real[k.VL], real[k.VL_RATE] = -20.0, -25.0, 0.01
    w, tau = 2 * math.pi * 400e6 * 1e-12, 300.0

    def equations(t, y):
        vd = 67.0 + (-20.0 - 67.0) * math.exp(-t / tau)
        return [y[1], w * w * (vd - y[0]) - 2 * damping * w * y[1]]

    times = [50.0, 400.0, 1500.0]
    exact = solve_ivp(equations, (0, times[-1]), [-25.0, 0.01], t_eval=times, rtol=1e-10, atol=1e-10).y[0]
    for t, expected in zip(times, exact):
        k._advance(real, param, levels, 1, t)
        assert real[k.VL] == pytest.approx(expected, abs=1e-5)
    assert real[k.VD] == pytest.approx(67.0 + (-87.0) * math.exp(-1500.0 / tau), abs=1e-9)


def pulse_step(params, vd_mv, error_ps, frequency_hz=1.6e9):
    """capp - capn moved by one pulse pair with the span error_ps long, from vd_mv."""
    loop = Loop(params, frequency_hz)
    real, integer, param = loop.real, loop.integer, loop.param
    real[k.VD] = real[k.VL] = vd_mv
    real[k.UP_T], real[k.DN_T] = 0.0, error_ps
    real[k.RESET_END] = error_ps + params.pfd_reset_ps
    integer[k.UP] = integer[k.DN] = integer[k.RESETTING] = 1
    k._reset_pulse(real, integer, param, 0, 1, loop.pump_error, loop.pump_step)
    return real[k.VD] - vd_mv


def test_pump_follows_the_voltage_across_cref():
    """With A = 0.97 and 400 mV across Cref at capp - capn = 0, the charge at +50 mV is (400 + 48.5) / 400
    of that at 0, and at -50 mV (400 - 48.5) / 400."""
    params = linear_params(pump_sense_mv=400.0, pump_vd_mv=0.0)
    assert params.sense_offset_mv() == pytest.approx(5.0)
    at_zero = pulse_step(params, 0.0, 10.0)
    assert at_zero == pytest.approx(0.03 * 10.0)
    assert pulse_step(params, 50.0, 10.0) / at_zero == pytest.approx(448.5 / 400, rel=1e-9)
    assert pulse_step(params, -50.0, 10.0) / at_zero == pytest.approx(351.5 / 400, rel=1e-9)
    # the pump run's own point scales by one wherever it lies
    moved = linear_params(pump_sense_mv=400.0, pump_vd_mv=-30.0)
    assert pulse_step(moved, -30.0, 10.0) == pytest.approx(0.3)
    assert params.gain(0, 1.6e9) == pytest.approx(5.0 * 0.03, rel=1e-6)
    shifted = linear_params(pump_sense_mv=400.0, pump_vd_mv=0.0, span_at_zero=625.0 + 5.0 * 40.0)
    assert shifted.gain(0, 1.6e9) == pytest.approx(5.0 * 0.03 * (400 + 0.97 * 40) / 400, rel=1e-6)


# straight at 0.035 mV/ps from -4 to 4 ps with its zero at -0.8 ps, compressed beyond
COMPRESSED = {"pump_error_ps": [-120.0, -30.0, -4.0, -2.0, 0.0, 2.0, 4.0, 30.0, 120.0],
              "pump_step_mv": [-3.3, -0.95, -0.112, -0.042, 0.028, 0.098, 0.168, 0.9, 3.1]}


def test_pump_step_reads_its_table():
    """The step of a pulse pair is the table's at the span error, straight beyond its ends, and ref's lag
    at the PFD reads as that much less error."""
    params = linear_params(**COMPRESSED)
    assert pulse_step(params, 0.0, 30.0) == pytest.approx(0.9, rel=1e-9)
    assert pulse_step(params, 0.0, -30.0) == pytest.approx(-0.95, rel=1e-9)
    assert pulse_step(params, 0.0, -0.8) == pytest.approx(0.0, abs=1e-9)
    assert pulse_step(params, 0.0, 1.0) == pytest.approx(0.063, rel=1e-6)
    assert pulse_step(params, 0.0, 150.0) == pytest.approx(3.1 + 30 * 2.2 / 90, rel=1e-6)
    assert pulse_step(params, 0.0, 150.0) == pytest.approx(params.pump_step(150.0), rel=1e-9)
    assert pulse_step(params, 0.0, -200.0) == pytest.approx(-3.3 - 80 * 2.35 / 90, rel=1e-6)
    lagging = linear_params(ref_lag_ps=2.0, **COMPRESSED)
    assert pulse_step(lagging, 0.0, 32.0) == pytest.approx(0.9, rel=1e-9)
    assert pulse_step(lagging, 0.0, 1.2) == pytest.approx(0.0, abs=1e-9)


def test_pump_gain_is_the_slope_at_the_lock_error():
    """G takes the table's slope where its step is zero, 0.035 mV/ps at -0.8 ps, not the slope at 30 ps."""
    params = linear_params(**COMPRESSED)
    assert params.pump_lock_error_ps() == pytest.approx(-0.8, abs=1e-6)
    assert params.pump_mv_per_ps() == pytest.approx(0.035, rel=1e-6)
    assert params.gain(0, 1.6e9) == pytest.approx(5.0 * 0.035, rel=1e-6)


def test_compressed_pump_locks_where_its_step_is_zero():
    """The loop holds t16 where the pump's step is zero, 0.8 ps early at the PFD, plus ref's lag."""
    plain = compare.static_error(linear_params(), 1.6e9)
    compressed = compare.static_error(linear_params(**COMPRESSED), 1.6e9)
    lagging = compare.static_error(linear_params(ref_lag_ps=1.5, **COMPRESSED), 1.6e9)
    assert compressed - plain == pytest.approx(-0.8, abs=0.02)
    assert lagging - compressed == pytest.approx(1.5, abs=0.02)


def test_compressed_pump_kicks_less_after_a_large_step():
    """Against a straight pump of the same slope near zero, a 30 ps step moves capp - capn by 0.95 mV
    rather than 30 x 0.035, so the span error peaks about a tenth lower."""
    straight = linear_params(pump_error_ps=[-120.0, -0.8, 120.0], pump_step_mv=[-4.172, 0.0, 4.228])
    compressed = linear_params(**COMPRESSED)
    peaks = []
    for params in (straight, compressed):
        errors = compare.step_errors(params, 1.6e9, None, 30.0, 12, 0, before=4)
        _, response = compare.step_response(errors, 4)
        peaks.append(response.max())
    assert peaks[1] / peaks[0] == pytest.approx(0.95 / 1.05, rel=0.03)


def test_pump_charge_follows_ck():
    """Doubling the reference doubles f_ck and the charge a ps of pulse; the pump run's ck is 400 MHz, so
    1.2 GHz gives three quarters of its charge and 2.0 GHz five quarters."""
    params = linear_params()
    at_run = pulse_step(params, 0.0, 10.0, 1.6e9)
    assert at_run == pytest.approx(0.03 * 10.0, rel=1e-6)
    assert pulse_step(params, 0.0, 10.0, 3.2e9) == pytest.approx(2 * at_run, rel=1e-9)
    assert pulse_step(params, 0.0, 10.0, 1.2e9) == pytest.approx(0.75 * at_run, rel=1e-9)
    assert pulse_step(params, 0.0, 10.0, 2.0e9) == pytest.approx(1.25 * at_run, rel=1e-9)
    slower_run = linear_params(pump_ck_hz=300e6)
    assert pulse_step(slower_run, 0.0, 10.0, 1.2e9) == pytest.approx(at_run, rel=1e-6)


def test_gain_follows_ck():
    """A 5 ps/mV line and 0.03 mV/ps of pump give G = 0.15 at the pump run's 1.6 GHz, 0.1125 at 1.2 GHz,
    0.1875 at 2.0 GHz and twice 0.15 at 3.2 GHz."""
    params = linear_params()
    assert params.gain(0, 1.6e9) == pytest.approx(0.15, rel=1e-6)
    assert params.gain(0, 1.2e9) == pytest.approx(0.1125, rel=1e-6)
    assert params.gain(0, 2.0e9) == pytest.approx(0.1875, rel=1e-6)
    assert params.gain(0, 3.2e9) == pytest.approx(2 * params.gain(0, 1.6e9), rel=1e-6)


@pytest.mark.parametrize("frequency", [1.2e9, 2.0e9])
def test_span_error_falls_by_one_minus_gain_off_the_pump_run(frequency):
    """G = 0.1 at 1.6 GHz, so 0.075 at 1.2 GHz and 0.125 at 2.0 GHz."""
    params = linear_params(slope_ps_per_mv=4.0, pump_mv_per_ps=0.025)
    gain = params.gain(0, frequency)
    assert gain == pytest.approx(0.1 * frequency / 1.6e9, rel=1e-6)
    loop = Loop(params, frequency)
    loop.set_control(params.lock_vd(0, frequency) + 8.0)
    for _ in range(10):
        loop.step(LOCKED)
    errors = loop.span_errors()[4:30]
    assert np.ptp(errors[1:] / errors[:-1]) < 1e-6
    assert errors[1] / errors[0] == pytest.approx(1 - gain, rel=0.01)


@pytest.mark.parametrize("lag", [2.0, -1.0])
def test_ref_lag_lengthens_the_span_at_lock(lag):
    """ref late at the PFD by lag makes the loop hold t16 that much later."""
    plain = compare.static_error(linear_params(), 1.6e9)
    lagging = compare.static_error(linear_params(ref_lag_ps=lag), 1.6e9)
    assert lagging - plain == pytest.approx(lag, abs=0.02)


def test_gain_of_params_matches_kernel():
    params = linear_params(slope_ps_per_mv=4.0, pump_mv_per_ps=0.025)
    assert params.gain(0, 1.6e9) == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("vd, early", [(10.0, 1), (-10.0, 0)])
def test_early_polarity(vd, early):
    """Early is high when tap 16 comes before the next tap 0, a span below T (capp - capn above lock)."""
    params = linear_params()
    loop = Loop(params, 1.6e9)
    loop.set_control(vd)
    held = dict(LOCKED, cp_en=0)
    outputs = [loop.step(held) for _ in range(6)]
    assert outputs[-1]["early"] == early
    assert (outputs[-1]["span_err_ps"] < 0) == bool(early)


def test_up_raises_capacitor_and_shortens_span():
    params = linear_params()
    loop = Loop(params, 1.6e9)
    loop.set_control(-10.0)
    before = loop.step(LOCKED)
    after = loop.step(LOCKED)
    assert after["vd_mv"] > before["vd_mv"]
    assert after["span_err_ps"] < before["span_err_ps"]


def test_pattern_in_lock_and_at_twice_the_period():
    params = linear_params()
    loop = Loop(params, 1.6e9)
    for _ in range(40):
        out = loop.step(LOCKED)
    assert abs(out["span_err_ps"]) < 0.1
    assert (out["q0"], out["q4"], out["q8"], out["q12"]) == (1, 0, 0, 1)

    # twice the period, pump and PFD off
    slow = linear_params(span_at_zero=1250.0)
    loop = Loop(slow, 1.6e9)
    loop.set_control(0.0)
    for _ in range(4):
        out = loop.step({"band": 0})
    assert abs(out["span_err_ps"] - 625.0) < 0.1
    assert (out["q0"], out["q4"], out["q8"], out["q12"]) == (1, 0, 1, 0)


def test_preset_and_pfd_hold():
    params = linear_params()
    loop = Loop(params, 1.6e9)
    for _ in range(20):
        out = loop.step({"preset": 5, "pfd_en": 1, "cp_en": 1})
    assert out["vd_mv"] == pytest.approx(-67.0, abs=0.01)
    assert out["rail"] == 1
    loop.set_control(5.0)
    for _ in range(5):
        out = loop.step({"cp_en": 1})
    assert out["vd_mv"] == pytest.approx(5.0) and out["early"] == 0


def test_duty_and_comparator():
    params = linear_params(cmp_offset_mv=3.0)
    loop = Loop(params, 1.6e9, duty=0.5)
    for _ in range(400):
        out = loop.step(dict(LOCKED, dcc=31))
    assert out["duty_pct"] == pytest.approx(59.4, abs=0.1)
    assert out["cmp_q"] == 1
    out = loop.step(dict(LOCKED, dcc=31, swap=1))
    assert out["cmp_q"] == 0
    # at 50 % the average is zero and the offset decides, the other way with the inputs swapped
    for _ in range(400):
        out = loop.step(dict(LOCKED, dcc=16))
    assert out["duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert out["cmp_q"] == 0
    assert loop.step(dict(LOCKED, dcc=16, swap=1))["cmp_q"] == 0


def test_inputs_out_of_range_refused():
    loop = Loop(linear_params(), 1.6e9)
    with pytest.raises(ValueError):
        loop.step({"band": 8})


# COMPARISON

def test_step_response_and_error_share():
    params = linear_params()
    errors = compare.step_errors(params, 1.6e9, 0.0, 30.0, 24)
    assert errors.size == 24
    assert 3.0 < np.max(errors) < 4.6
    assert np.allclose(errors[3:] / errors[2:-1], 0.85, rtol=0.01)
    led = compare.step_errors(params, 1.6e9, 0.0, 30.0, 24, before=8)
    assert led.size == 32
    assert np.allclose(led[8:], errors)
    assert np.all(np.abs(led[:8]) < 0.05)


def test_step_response_removes_the_level_ahead_of_the_step():
    ahead = [0.9, 1.1, 0.9, 1.1, 0.9, 1.1, 0.9, 1.1]
    level, response = compare.step_response(ahead + [2.0, 4.5, 3.0], before=8)
    assert level == pytest.approx(1.0)
    assert response == pytest.approx([1.0, 3.5, 2.0])


@pytest.mark.parametrize("errors", [[1.0] * 8, [1.0] * 4, [[1.0] * 12], [1.0] * 8 + [float("nan"), 2.0]])
def test_step_response_refuses_short_or_garbled_errors(errors):
    with pytest.raises(ValueError):
        compare.step_response(errors, before=8)


def rippled_decay(decay=0.2, cycles=24, peak=1, ripple=0.15):
    """A step response that rises to its peak at cycle peak and falls by e^-decay a cycle, with a ripple
    of period 4 on every cycle from the peak on."""
    n = np.arange(cycles)
    response = 4.0 * np.exp(-decay * (n - peak)) * (1 + ripple * np.cos(np.pi * (n - peak) / 2)) / (1 + ripple)
    response[:peak] = np.linspace(0.5, 3.0, peak)
    return response


@pytest.mark.parametrize("decay", [0.1, 0.2, 0.3])
def test_decay_known_answer(decay):
    """Samples four cycles apart see the same ripple phase, so the fit gives the decay exactly."""
    assert compare.decay_per_cycle(rippled_decay(decay)) == pytest.approx(decay, rel=1e-9)
    assert compare.decay_gain(decay, None, 1.6e9) == pytest.approx(1 - math.exp(-decay))


def test_decay_fits_from_the_larger_peak_in_either_order():
    early = rippled_decay(0.2, peak=2, ripple=0.0)
    early[1] = 3.9
    assert compare.decay_per_cycle(early) == pytest.approx(0.2, rel=1e-9)
    late = rippled_decay(0.2, peak=2, ripple=0.0)
    late[1] = 4.1
    late[5] = 4.1 * math.exp(-0.8)
    late[9] = 4.1 * math.exp(-1.6)
    assert compare.decay_per_cycle(late) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("response", [rippled_decay()[:8], -rippled_decay(), np.append(rippled_decay()[:5], [-0.1] * 19),
                                      np.exp(0.1 * np.arange(12)), np.array([rippled_decay()]),
                                      np.append(rippled_decay()[:6], [float("nan")] * 18)])
def test_decay_refuses_short_or_garbled_responses(response):
    with pytest.raises(ValueError):
        compare.decay_per_cycle(response)


def test_decay_bandwidth_known_answer():
    """Without the DDA's lag the loop's pole is 1 - G, so a decay of 0.2 at 1.6 GHz is G = 1 - e^-0.2 and
    a bandwidth near 0.2 f / 2 pi = 50.9 MHz. With the lag the slowest pole of G = 0.145 no longer decays
    by -ln(1 - G), and the decay read back gives G and the model bench's bandwidth again."""
    assert compare.decay_bandwidth_mhz(0.2, None, 1.6e9) == pytest.approx(0.2 * 1.6e9 / (2 * math.pi) / 1e6,
                                                                          rel=0.01)
    dda = (550e6, 0.66)
    decay = analysis.dominant_decay(0.145, dda, 1.6e9)
    assert abs(decay + math.log(1 - 0.145)) > 1e-3
    assert compare.decay_gain(decay, dda, 1.6e9) == pytest.approx(0.145, rel=1e-6)
    assert compare.decay_bandwidth_mhz(decay, dda, 1.6e9) == pytest.approx(
        analysis.bandwidth_mhz(0.145, dda, 1.6e9), rel=1e-6)
    assert compare.decay_bandwidth_mhz(decay, dda, 1.6e9) == pytest.approx(decay * 1.6e9 / (2 * math.pi) / 1e6,
                                                                           rel=0.02)


def test_decay_bandwidth_rises_with_the_decay_and_refuses_garbage():
    dda = (550e6, 0.66)
    low, high = (compare.decay_bandwidth_mhz(decay, dda, 1.6e9) for decay in (0.118, 0.240))
    assert low == pytest.approx(0.118 * 1.6e9 / (2 * math.pi) / 1e6, rel=0.02)
    assert high == pytest.approx(0.240 * 1.6e9 / (2 * math.pi) / 1e6, rel=0.02)
    assert high > 60 > 30 > low - 0.5
    for bad in (0.0, -0.1, float("nan"), 3.0):
        with pytest.raises(ValueError):
            compare.decay_gain(bad, dda, 1.6e9)


def test_error_share_leaves_out_the_static_levels():
    """Each response is taken less its own mean over the 8 cycles ahead of the step, so static levels of
    0.96 and 0.44 ps change nothing."""
    response = rippled_decay(0.18, cycles=20, peak=2, ripple=0.0)
    model = np.concatenate([np.full(8, 0.96), 0.96 + response])
    transistor = np.concatenate([np.full(8, 0.44), 0.44 + 1.1 * response])
    assert compare.model_err_pct(model, transistor) == pytest.approx(100 * 0.1 / 1.1, rel=1e-6)
    assert compare.model_err_pct(transistor, model) == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("where", [0, 15])
def test_error_share_takes_the_largest_difference_wherever_it_lies(where):
    response = rippled_decay(0.2, cycles=20, peak=2, ripple=0.0)
    ahead = np.zeros(8)
    model = response.copy()
    model[where] += 0.8
    model[15 - where] -= 0.4
    share = compare.model_err_pct(np.concatenate([ahead, model]), np.concatenate([ahead, response]))
    assert share == pytest.approx(100 * 0.8 / 4.0, rel=1e-6)


def test_error_share_refuses_short_or_flat_responses():
    response = np.concatenate([np.zeros(8), rippled_decay(0.2, cycles=20)])
    with pytest.raises(ValueError):
        compare.model_err_pct(response[:18], response)
    with pytest.raises(ValueError):
        compare.model_err_pct(response, np.full(28, 0.7))


# PARAMETER FILES

def test_round_trip(tmp_path):
    params = linear_params()
    params.save(tmp_path / "p.json")
    assert Params.load(tmp_path / "p.json") == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ParamsError):
        Params.load(path)


@pytest.mark.parametrize("change", [{"drop": "pump_step_mv"}, {"pump_step_mv": "fast"},
                                    {"pump_step_mv": [3.0, 0.0, -3.0]}, {"pump_step_mv": [-3.0, 0.0]},
                                    {"pump_step_mv": [-3.0, float("nan"), 3.0]}, {"pump_step_mv": [0.5, 1.0, 3.0]},
                                    {"pump_error_ps": [0.0, 50.0, 100.0]}, {"pump_error_ps": [-100.0, 100.0, 0.0]},
                                    {"drop": "pump_error_ps"}, {"pump_up_mv_per_ps": 0.03},
                                    {"span_ps": [[600.0] * 9] * 8},
                                    {"span_ps": [[600.0] * 9] * 7}, {"extra": 1}, {"rail_fast_mv": -3.0},
                                    {"drop": "dda_damping"}, {"dda_damping": 0.0}, {"dda_natural_hz": "fast"},
                                    {"drop": "pump_sense_mv"}, {"pump_sense_mv": -400.0}, {"drop": "pump_vd_mv"},
                                    {"pump_vd_mv": None}, {"drop": "pump_ck_hz"}, {"pump_ck_hz": 0.0},
                                    {"drop": "ref_lag_ps"}, {"ref_lag_ps": "late"}])
def test_bad_field_fails(tmp_path, change):
    params = linear_params()
    path = tmp_path / "p.json"
    params.save(path)
    table = json.loads(path.read_text())
    for key, value in change.items():
        if key == "drop":
            del table[value]
        else:
            table[key] = value
    path.write_text(json.dumps(table))
    with pytest.raises(ParamsError):
        Params.load(path)


def test_committed_case_locks():
    """The tt parameters that the logic bench reads load, and the loop locks with them from the fast end."""
    params = Params.load(Path(__file__).parent / "cases" / "model_tt.json")
    assert params.generated_by.startswith("python3 benches/model.py --write-case")
    band = params.lock_band(1.6e9)
    loop = Loop(params, 1.6e9)
    for _ in range(10):
        loop.step({"preset": 1, "band": band})
    for _ in range(100):
        out = loop.step({"pfd_en": 1, "cp_en": 1, "band": band, "oe": 1, "dcc": 16})
    assert abs(out["span_err_ps"]) < 2
    assert (out["q0"], out["q4"], out["q8"], out["q12"]) == (1, 0, 0, 1)
    assert out["rail"] == 0
