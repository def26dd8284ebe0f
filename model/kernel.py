import math

import numba

# REAL STATE
T_NOW, VD, VL, VL_RATE, PERIOD, DUTY, NEXT_RISE, NEXT_FALL, UP_T, DN_T, RESET_END, ENABLE_AT, T0_LAST, \
    RISE_SEL, DUTY_SEL, AVERAGE, SPAN_ERR, SAMPLE_AT = range(18)
REALS = 18
# INTEGER STATE
UP, DN, RESETTING, ENABLED, PENDING, EARLY, DIVIDER, SAMPLING, REF_COUNT, T0_COUNT, LOGGED = range(11)
INTEGERS = 11
# PARAMETERS
P_OMEGA, P_DAMPING, P_TAU_PRESET, P_RESET, P_RELEASE, P_SAMPLE, P_RAIL_SLOW, P_RAIL_FAST, P_TAU_AVERAGE, \
    P_CMP_OFFSET, P_VDD_MV, P_SWING_V0, P_SWING_GAIN, P_SENSE_OFFSET, P_SENSE_SWING, P_REF_LAG, \
    P_PUMP_CK_PERIOD = range(17)
PARAMETERS = 17
# INPUTS
I_PFD_EN, I_CP_EN, I_PRESET, I_BAND, I_SEL, I_OE, I_DCC, I_SWAP = range(8)
# OUTPUTS
O_EARLY, O_RAIL, O_Q0, O_Q4, O_Q8, O_Q12, O_CMP, O_SPAN_ERR, O_VD, O_DUTY = range(10)

TAPS = 17
CAPACITY = 32


@numba.njit(cache=True)
def _span(table_vd, table_span, band, vd):
    grid = table_vd
    n = grid.size
    if vd <= grid[0]:
        return table_span[band, 0]
    if vd >= grid[n - 1]:
        return table_span[band, n - 1]
    step = grid[1] - grid[0]
    k = int((vd - grid[0]) / step)
    if k > n - 2:
        k = n - 2
    share = (vd - grid[k]) / step
    return table_span[band, k] + share * (table_span[band, k + 1] - table_span[band, k])


@numba.njit(cache=True)
def _pump_step(table_error, table_step, error):
    """The pump's step at a span error, linear on its even grid and straight beyond its ends."""
    n = table_error.size
    step = table_error[1] - table_error[0]
    k = int(math.floor((error - table_error[0]) / step))
    if k < 0:
        k = 0
    if k > n - 2:
        k = n - 2
    share = (error - table_error[k]) / step
    return table_step[k] + share * (table_step[k + 1] - table_step[k])


@numba.njit(cache=True)
def _free_response(sigma, omega, t):
    """e^(-sigma t) C(t) and e^(-sigma t) S(t) of x'' + 2 sigma x' + omega^2 x = 0, where
    x(t) = e^(-sigma t) (x0 C(t) + (v0 + sigma x0) S(t)). Written with decaying exponentials only, so that
    a heavily damped or very fast DDA cannot overflow."""
    beta_squared = sigma * sigma - omega * omega
    if beta_squared < -1e-12 * omega * omega:
        damped = math.sqrt(-beta_squared)
        decay = math.exp(-sigma * t)
        return decay * math.cos(damped * t), decay * math.sin(damped * t) / damped
    if beta_squared > 1e-12 * omega * omega:
        beta = math.sqrt(beta_squared)
        slow = math.exp((beta - sigma) * t)
        fast = math.exp(-(beta + sigma) * t)
        return (slow + fast) / 2, (slow - fast) / (2 * beta)
    decay = math.exp(-sigma * t)
    return decay, decay * t


@numba.njit(cache=True)
def _advance(real, param, levels, preset, until):
    """Bring the capacitor (VD) and the line's control (VL, rising at VL_RATE) forward to time until.
    VL follows VD through the DDA's second-order response, VL'' + 2 zeta omega VL' + omega^2 VL =
    omega^2 VD. VD holds between pump pulses, and under a preset it decays to the level with tau_preset."""
    dt = until - real[T_NOW]
    if dt <= 0.0:
        return
    omega = param[P_OMEGA]
    sigma = param[P_DAMPING] * omega
    if preset == 0:
        level = real[VD]
        start = 0.0
        rate = 0.0
    else:
        level = levels[preset]
        start = real[VD] - level
        rate = 1.0 / param[P_TAU_PRESET]
        # A preset time constant equal to one of an overdamped DDA's would divide by zero below; a 0.1 %
        # longer one changes nothing that the model resolves.
        if abs((rate - sigma) ** 2 + omega * omega - sigma * sigma) < 1e-9 * omega * omega:
            rate *= 0.999

    # forced part, level + driven e^(-rate t), then the free part from what is left
    driven = omega * omega * start / ((rate - sigma) ** 2 + omega * omega - sigma * sigma)
    offset = real[VL] - level - driven
    slope = real[VL_RATE] + driven * rate
    c, s = _free_response(sigma, omega, dt)
    decay = math.exp(-rate * dt)
    real[VL] = level + driven * decay + offset * c + (slope + sigma * offset) * s
    real[VL_RATE] = -driven * rate * decay + slope * c - (sigma * slope + omega * omega * offset) * s
    if preset != 0:
        real[VD] = level + start * decay
    real[T_NOW] = until


@numba.njit(cache=True)
def _reset_pulse(real, integer, param, preset, cp_en, pump_error, pump_step):
    if cp_en != 0 and preset == 0:
        # The pump run gives the step of a cycle against the span error at its taps, through the two d2s and
        # the PFD. ref reaches the PFD P_REF_LAG later than fb after their taps cross, as if tap 16 came that
        # much earlier.
        error = real[DN_T] - real[UP_T] - param[P_REF_LAG]
        # The pump current is Cref (vdd - v(sense)) f_ck, and sense sits a fixed offset from vctrl, so the
        # charge scales with the voltage across Cref and with f_ck, a quarter of the reference, each against
        # its value in the pump run.
        swing = param[P_SWING_V0] + param[P_SWING_GAIN] * real[VD]
        scale = (swing - param[P_SENSE_OFFSET]) / param[P_SENSE_SWING]
        scale *= param[P_PUMP_CK_PERIOD] / (4.0 * real[PERIOD])
        real[VD] += scale * _pump_step(pump_error, pump_step, error)
    integer[UP] = 0
    integer[DN] = 0
    integer[RESETTING] = 0


@numba.njit(cache=True)
def run(real, integer, edge_time, edge_tap, edge_rise, tap_level, param, levels, table_vd, table_span,
        pump_error, pump_step, dcc_shift, inputs, outputs, span_log):
    """Edges and PFD events in time order until the next clk_div4 edge. Returns after the samplers and
    the comparator have taken their values at that edge."""
    pfd_en = inputs[I_PFD_EN]
    cp_en = inputs[I_CP_EN]
    preset = inputs[I_PRESET]
    if preset > 7 or preset < 0:
        preset = 3
    band = inputs[I_BAND]
    sel = inputs[I_SEL]
    if pfd_en == 0:
        integer[ENABLED] = 0
        integer[PENDING] = 0
        integer[UP] = 0
        integer[DN] = 0
        integer[RESETTING] = 0
    while True:
        # earliest of: reference edge, edge arrival at a tap, end of the PFD reset, PFD release, sample
        kind = 0
        when = real[NEXT_RISE]
        if real[NEXT_FALL] < when:
            kind = 1
            when = real[NEXT_FALL]
        slot = -1
        for k in range(CAPACITY):
            if edge_tap[k] >= 0 and edge_time[k] < when:
                when = edge_time[k]
                kind = 2
                slot = k
        if integer[RESETTING] == 1 and real[RESET_END] < when:
            when = real[RESET_END]
            kind = 3
        if integer[PENDING] == 1 and real[ENABLE_AT] < when:
            when = real[ENABLE_AT]
            kind = 4
        if integer[SAMPLING] == 1 and real[SAMPLE_AT] < when:
            when = real[SAMPLE_AT]
            kind = 5

        _advance(real, param, levels, preset, when)

        if kind == 0 or kind == 1:
            # launch into cell 0
            free = -1
            for k in range(CAPACITY):
                if edge_tap[k] < 0:
                    free = k
                    break
            if free < 0:
                raise RuntimeError("too many edges in flight")
            edge_tap[free] = -1
            delay = _span(table_vd, table_span, band, real[VL]) / 16.0
            edge_time[free] = when + delay
            edge_tap[free] = 0
            edge_rise[free] = 1 if kind == 0 else 0
            if kind == 0:
                real[NEXT_FALL] = when + real[DUTY] * real[PERIOD]
                real[NEXT_RISE] = when + real[PERIOD]
                integer[REF_COUNT] += 1
            else:
                real[NEXT_FALL] = 1e300
        elif kind == 2:
            tap = edge_tap[slot]
            rise = edge_rise[slot]
            tap_level[tap] = rise
            if tap == sel:
                if rise == 1:
                    real[RISE_SEL] = when
                elif real[RISE_SEL] > 0.0:
                    real[DUTY_SEL] = (when - real[RISE_SEL]) / real[PERIOD]
            if tap == 0 and rise == 1:
                integer[EARLY] = integer[DN] if integer[ENABLED] == 1 else 0
                if pfd_en != 0 and integer[ENABLED] == 0 and integer[PENDING] == 0:
                    integer[PENDING] = 1
                    real[ENABLE_AT] = when + param[P_RELEASE]
                if integer[ENABLED] == 1 and integer[RESETTING] == 0 and integer[UP] == 0:
                    integer[UP] = 1
                    real[UP_T] = when
                    if integer[DN] == 1:
                        integer[RESETTING] = 1
                        real[RESET_END] = when + param[P_RESET]
                real[T0_LAST] = when
                integer[T0_COUNT] += 1
                integer[DIVIDER] = (integer[DIVIDER] + 1) % 4
                if integer[DIVIDER] == 0:
                    integer[SAMPLING] = 1
                    real[SAMPLE_AT] = when + param[P_SAMPLE]
            if tap == 16 and rise == 1:
                if integer[ENABLED] == 1 and integer[RESETTING] == 0 and integer[DN] == 0:
                    integer[DN] = 1
                    real[DN_T] = when
                    if integer[UP] == 1:
                        integer[RESETTING] = 1
                        real[RESET_END] = when + param[P_RESET]
            if tap == 16:
                edge_tap[slot] = -1
                if rise == 1:
                    start = edge_time[slot + CAPACITY]
                    real[SPAN_ERR] = when - start - real[PERIOD]
                    n = integer[LOGGED]
                    if n < span_log.shape[0]:
                        span_log[n, 0] = start
                        span_log[n, 1] = real[SPAN_ERR]
                    integer[LOGGED] = n + 1
            else:
                if tap == 0:
                    edge_time[slot + CAPACITY] = when
                delay = _span(table_vd, table_span, band, real[VL]) / 16.0
                edge_time[slot] = when + delay
                edge_tap[slot] = tap + 1
        elif kind == 3:
            _reset_pulse(real, integer, param, preset, cp_en, pump_error, pump_step)
        elif kind == 4:
            integer[PENDING] = 0
            integer[ENABLED] = 1
        else:
            integer[SAMPLING] = 0
            # strobe and averager, updated once a clk_div4 cycle
            duty = real[DUTY_SEL] + dcc_shift[inputs[I_DCC]] / 100.0
            if duty < 0.0:
                duty = 0.0
            if duty > 1.0:
                duty = 1.0
            if inputs[I_OE] == 0:
                duty = 0.0
            target = param[P_VDD_MV] * (2.0 * duty - 1.0)
            keep = math.exp(-4.0 * real[PERIOD] / param[P_TAU_AVERAGE])
            real[AVERAGE] = target + (real[AVERAGE] - target) * keep
            seen = -real[AVERAGE] if inputs[I_SWAP] != 0 else real[AVERAGE]
            outputs[O_CMP] = 1.0 if seen - param[P_CMP_OFFSET] > 0.0 else 0.0
            outputs[O_EARLY] = integer[EARLY]
            outputs[O_RAIL] = 1.0 if (real[VL] < param[P_RAIL_SLOW] or real[VL] > param[P_RAIL_FAST]) else 0.0
            outputs[O_Q0] = tap_level[0]
            outputs[O_Q4] = tap_level[4]
            outputs[O_Q8] = tap_level[8]
            outputs[O_Q12] = tap_level[12]
            outputs[O_SPAN_ERR] = real[SPAN_ERR]
            outputs[O_VD] = real[VD]
            outputs[O_DUTY] = 100.0 * duty
            return
