import numpy as np
from scipy.interpolate import PchipInterpolator

from model import kernel as k
from model.params import Params

FIELDS = ("pfd_en", "cp_en", "preset", "band", "sel", "oe", "dcc", "swap")
LIMITS = {"pfd_en": 1, "cp_en": 1, "preset": 7, "band": 7, "sel": 15, "oe": 1, "dcc": 31, "swap": 1}
TABLE_STEP_MV = 0.25
# the pump's table on an even grid, past any span error that a period of up to 2 ns can give
PUMP_STEP_PS = 0.25
PUMP_REACH_PS = 2000.0
SPAN_LOG = 1 << 16


def tables(params):
    """The span table on an even grid, PCHIP between the measured points, and the dcc shift of every code."""
    measured = np.asarray(params.vd_mv, dtype=float)
    grid = np.arange(measured[0], measured[-1] + TABLE_STEP_MV / 2, TABLE_STEP_MV)
    spans = np.array([PchipInterpolator(measured, row)(grid) for row in np.asarray(params.span_ps, dtype=float)])
    shift = np.interp(np.arange(32), params.dcc_codes, params.dcc_shift_pct)
    return grid, spans, shift


def pump_table(params):
    """The pump's step against the span error on an even grid, as Params.pump_step gives it."""
    errors = np.arange(-PUMP_REACH_PS, PUMP_REACH_PS + PUMP_STEP_PS / 2, PUMP_STEP_PS)
    measured = np.asarray(params.pump_error_ps, dtype=float)
    table = np.asarray(params.pump_step_mv, dtype=float)
    steps = params.pump_curve()(np.clip(errors, measured[0], measured[-1]))
    below, above = errors < measured[0], errors > measured[-1]
    steps[below] += (errors[below] - measured[0]) * (table[1] - table[0]) / (measured[1] - measured[0])
    steps[above] += (errors[above] - measured[-1]) * (table[-1] - table[-2]) / (measured[-1] - measured[-2])
    return errors, steps


class Loop:
    def __init__(self, params, frequency_hz=1.6e9, duty=0.5, seed=0, start_phase=0.0):
        if not isinstance(params, Params):
            raise TypeError("Loop takes a Params")
        self.params = params
        self.table_vd, self.table_span, self.dcc_shift = tables(params)
        self.pump_error, self.pump_step = pump_table(params)
        self.param = np.zeros(k.PARAMETERS)
        self.param[k.P_OMEGA] = 2 * np.pi * params.dda_natural_hz * 1e-12
        self.param[k.P_DAMPING] = params.dda_damping
        self.param[k.P_TAU_PRESET] = 1e3 * params.preset_tau_ns
        self.param[k.P_SWING_V0] = params.dda_v0_mv
        self.param[k.P_SWING_GAIN] = params.dda_gain
        self.param[k.P_SENSE_OFFSET] = params.sense_offset_mv()
        self.param[k.P_SENSE_SWING] = params.pump_sense_mv
        self.param[k.P_PUMP_CK_PERIOD] = 1e12 / params.pump_ck_hz
        self.param[k.P_RESET] = params.pfd_reset_ps
        self.param[k.P_REF_LAG] = params.ref_lag_ps
        self.param[k.P_RELEASE] = params.pfd_release_ps
        self.param[k.P_SAMPLE] = params.sample_delay_ps
        self.param[k.P_RAIL_SLOW] = params.rail_slow_mv
        self.param[k.P_RAIL_FAST] = params.rail_fast_mv
        self.param[k.P_TAU_AVERAGE] = 1e3 * params.averager_tau_ns
        self.param[k.P_CMP_OFFSET] = params.cmp_offset_mv
        self.param[k.P_VDD_MV] = 1e3 * params.vdd
        self.levels = np.asarray(params.preset_mv, dtype=float)

        # Cf has no DC path, so its voltage at power-up is unknown: the seed draws it.
        random = np.random.default_rng(seed)
        fast_end = abs(self.levels[1])
        self.real = np.zeros(k.REALS)
        self.integer = np.zeros(k.INTEGERS, dtype=np.int64)
        self.real[k.VD] = self.real[k.VL] = random.uniform(-fast_end, fast_end)
        self.real[k.PERIOD] = 1e12 / frequency_hz
        self.real[k.DUTY] = self.real[k.DUTY_SEL] = duty
        # start_phase, in clk_div4 cycles, places the first reference edge on the divider's count
        phase = float(start_phase) % 1.0
        self.integer[k.DIVIDER] = int(phase * 4)
        self.real[k.NEXT_RISE] = (phase * 4 % 1.0) * self.real[k.PERIOD] + 1.0
        self.real[k.NEXT_FALL] = 1e300
        self.edge_time = np.zeros(2 * k.CAPACITY)
        self.edge_tap = np.full(k.CAPACITY, -1, dtype=np.int64)
        self.edge_rise = np.zeros(k.CAPACITY, dtype=np.int64)
        self.tap_level = np.zeros(k.TAPS, dtype=np.int64)
        self.outputs = np.zeros(10)
        self.span_log = np.zeros((SPAN_LOG, 2))
        self.inputs = np.zeros(8, dtype=np.int64)

    def set_frequency(self, hz):
        if hz <= 0:
            raise ValueError("the frequency must be positive")
        self.real[k.PERIOD] = 1e12 / hz

    def set_duty(self, duty):
        if not 0 < duty < 1:
            raise ValueError("the duty must lie between 0 and 1")
        self.real[k.DUTY] = duty

    def shift_phase(self, ps):
        """Delay the reference by ps from its next rising edge on, a phase step of the input. Returns
        the time of that edge."""
        self.real[k.NEXT_RISE] += ps
        return float(self.real[k.NEXT_RISE])

    def set_control(self, vd_mv):
        """Place capp - capn, and the line's control with it, as a settled preset would."""
        self.real[k.VD] = self.real[k.VL] = vd_mv
        self.real[k.VL_RATE] = 0.0

    @property
    def time_ps(self):
        return float(self.real[k.T_NOW])

    @property
    def spans_logged(self):
        return int(self.integer[k.LOGGED])

    def span_errors(self, after=None):
        """Span errors (ps) of every edge that has reached tap 16, or of those that left tap 0 after
        the time after (ps)."""
        log = self.span_log[:min(self.spans_logged, SPAN_LOG)]
        if after is not None:
            log = log[log[:, 0] > after]
        return log[:, 1].copy()

    def step(self, inputs):
        for name in FIELDS:
            value = int(inputs.get(name, 0))
            if not 0 <= value <= LIMITS[name]:
                raise ValueError(f"{name} = {value} is out of range")
            self.inputs[FIELDS.index(name)] = value
        k.run(self.real, self.integer, self.edge_time, self.edge_tap, self.edge_rise, self.tap_level, self.param,
              self.levels, self.table_vd, self.table_span, self.pump_error, self.pump_step, self.dcc_shift,
              self.inputs, self.outputs, self.span_log)
        out = self.outputs
        return {"early": int(out[k.O_EARLY]), "rail": int(out[k.O_RAIL]), "q0": int(out[k.O_Q0]),
                "q4": int(out[k.O_Q4]), "q8": int(out[k.O_Q8]), "q12": int(out[k.O_Q12]),
                "cmp_q": int(out[k.O_CMP]), "span_err_ps": float(out[k.O_SPAN_ERR]),
                "vd_mv": float(out[k.O_VD]), "duty_pct": float(out[k.O_DUTY])}
