import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BANDS = 8
CODES = 8
# the pump's ck is the reference divided by four
CK_DIVIDE = 4


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    generated_by: str
    vdd: float                      # V
    vd_mv: list                     # capp - capn grid of the span table
    span_ps: list                   # t16 - t0 by band, on vd_mv
    rail_slow_mv: float             # capp - capn where rail rises, slow side
    rail_fast_mv: float
    dda_gain: float                 # A, swing per capp - capn
    dda_v0_mv: float                # swing at capp - capn = 0
    dda_natural_hz: float           # vctrl against capp - capn, second order, with the line's load on vctrl
    dda_damping: float
    pump_error_ps: list             # span error at the taps, t16 - t0, in the pump run
    pump_step_mv: list              # capp - capn step of a cycle at each of pump_error_ps
    pump_sense_mv: float            # vdd - v(sense), the voltage across Cref, in the pump run
    pump_vd_mv: float               # capp - capn at which the pump run measured its gains
    pump_ck_hz: float               # ck of the pump run, from its rises over the same window
    preset_mv: list                 # level of each preset code; code 0 is unused
    preset_tau_ns: float
    pfd_reset_ps: float             # UP and DN overlap
    pfd_release_ps: float           # reset released after the ref edge that retimes en
    ref_lag_ps: float               # d2s delay on t0 less the d2s delay on t16
    sample_delay_ps: float          # clk_div4 after t0 (d2s and div4)
    dcc_codes: list
    dcc_shift_pct: list             # strobe duty minus tap duty at each of dcc_codes
    averager_tau_ns: float
    cmp_offset_mv: float            # avgp - avgn at which cmp flips, swap low
    sources: dict                   # figures of the block runs that are not model inputs

    def check(self):
        vd = np.asarray(self.vd_mv, dtype=float)
        span = np.asarray(self.span_ps, dtype=float)
        if vd.ndim != 1 or vd.size < 4 or np.any(np.diff(vd) <= 0):
            raise ParamsError("vd_mv must be an increasing grid of at least four points")
        if span.shape != (BANDS, vd.size):
            raise ParamsError(f"span_ps must be {BANDS} rows of {vd.size} values")
        if not np.all(np.isfinite(span)) or np.any(span <= 0):
            raise ParamsError("span_ps holds a value that is not a positive number")
        if np.any(np.diff(span, axis=1) >= 0):
            raise ParamsError("the span must fall as capp - capn rises in every band")
        if len(self.preset_mv) != CODES:
            raise ParamsError(f"preset_mv needs {CODES} levels")
        if len(self.dcc_codes) != len(self.dcc_shift_pct) or len(self.dcc_codes) < 2:
            raise ParamsError("dcc_codes and dcc_shift_pct must pair up, two points at least")
        if list(self.dcc_codes) != sorted(self.dcc_codes) or self.dcc_codes[0] != 0 or self.dcc_codes[-1] != 31:
            raise ParamsError("dcc_codes must rise from 0 to 31")
        errors = np.asarray(self.pump_error_ps, dtype=float)
        steps = np.asarray(self.pump_step_mv, dtype=float)
        if errors.ndim != 1 or errors.size < 3 or steps.shape != errors.shape:
            raise ParamsError("pump_error_ps and pump_step_mv must pair up, three points at least")
        if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(steps)):
            raise ParamsError("the pump's table holds a value that is not a finite number")
        if np.any(np.diff(errors) <= 0) or not errors[0] < 0 < errors[-1]:
            raise ParamsError("pump_error_ps must rise through zero")
        if np.any(np.diff(steps) <= 0) or not steps[0] < 0 < steps[-1]:
            raise ParamsError("the pump's step must rise with the span error, from below zero to above it")
        positive = ["vdd", "dda_gain", "dda_natural_hz", "dda_damping", "pump_sense_mv", "pump_ck_hz",
                    "preset_tau_ns", "pfd_reset_ps", "pfd_release_ps", "sample_delay_ps", "averager_tau_ns"]
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParamsError(f"{name} must be a positive number, not {value!r}")
        finite = ["rail_slow_mv", "rail_fast_mv", "dda_v0_mv", "pump_vd_mv", "ref_lag_ps", "cmp_offset_mv"]
        for name in finite:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{name} must be a finite number, not {value!r}")
        if not self.rail_slow_mv < 0 < self.rail_fast_mv:
            raise ParamsError("the rail trips must lie on both sides of zero")
        return self

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            table = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParamsError(f"{path}: {error}") from error
        if not isinstance(table, dict):
            raise ParamsError(f"{path}: not a table of parameters")
        names = {field.name for field in fields(cls)}
        missing = names - table.keys()
        if missing:
            raise ParamsError(f"{path}: missing {', '.join(sorted(missing))}")
        unknown = table.keys() - names
        if unknown:
            raise ParamsError(f"{path}: unknown {', '.join(sorted(unknown))}")
        try:
            return cls(**table).check()
        except (TypeError, ValueError) as error:
            raise ParamsError(f"{path}: {error}") from error

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    # DERIVED

    def curve(self, band):
        """The band's span against capp - capn, PCHIP between the table's points as in the kernel."""
        return PchipInterpolator(np.asarray(self.vd_mv, dtype=float), np.asarray(self.span_ps[band], dtype=float))

    def span_at(self, band, vd_mv):
        return float(self.curve(band)(vd_mv))

    def slope_at(self, band, vd_mv):
        """dspan / d(capp - capn) in ps/mV, negative."""
        return float(self.curve(band).derivative()(vd_mv))

    def lock_vd(self, band, frequency_hz):
        """capp - capn at which the band's span is one period, or None outside the table."""
        period = 1e12 / frequency_hz
        span = np.asarray(self.span_ps[band])
        if not span[-1] <= period <= span[0]:
            return None
        return float(brentq(lambda vd: self.span_at(band, vd) - period, self.vd_mv[0], self.vd_mv[-1], xtol=1e-6))

    def lock_band(self, frequency_hz):
        """The band that holds T nearest the middle of its control range, capp - capn = 0."""
        middle = 0.0
        best, distance = None, None
        for band in range(BANDS):
            vd = self.lock_vd(band, frequency_hz)
            if vd is None:
                continue
            if distance is None or abs(vd - middle) < distance:
                best, distance = band, abs(vd - middle)
        if best is None:
            raise ParamsError(f"no band reaches one period at {frequency_hz / 1e9:g} GHz")
        return best

    def sense_offset_mv(self):
        """v(sense) - vctrl in mV, from the pump run, with vctrl on the DDA's line."""
        return self.dda_v0_mv + self.dda_gain * self.pump_vd_mv - self.pump_sense_mv

    def pump_scale(self, vd_mv, frequency_hz):
        """The pump's charge at capp - capn = vd_mv and a reference of frequency_hz against its charge in the
        pump run. Icp = Cref (vdd - v(sense)) f_ck, so the charge goes with the voltage across Cref,
        vdd - vctrl(vd) - (v(sense) - vctrl), and with f_ck = f_ref / 4, each against the pump run's."""
        across = (self.dda_v0_mv + self.dda_gain * vd_mv - self.sense_offset_mv()) / self.pump_sense_mv
        return across * frequency_hz / CK_DIVIDE / self.pump_ck_hz

    def pump_curve(self):
        """The pump run's step of capp - capn a cycle against the span error at the taps, PCHIP between the
        measured points and straight beyond the outer ones, as in the kernel."""
        return PchipInterpolator(np.asarray(self.pump_error_ps, dtype=float),
                                 np.asarray(self.pump_step_mv, dtype=float), extrapolate=False)

    def pump_step(self, error_ps):
        """capp - capn moved in a cycle at a span error of error_ps at the pump run's point (mV)."""
        errors, steps = self.pump_error_ps, self.pump_step_mv
        if error_ps < errors[0]:
            return steps[0] + (error_ps - errors[0]) * (steps[1] - steps[0]) / (errors[1] - errors[0])
        if error_ps > errors[-1]:
            return steps[-1] + (error_ps - errors[-1]) * (steps[-1] - steps[-2]) / (errors[-1] - errors[-2])
        return float(self.pump_curve()(error_ps))

    def pump_lock_error_ps(self):
        """The span error at the taps at which the pump's step is zero, as the PFD sees it: the loop holds
        the span ref_lag_ps longer than this."""
        return float(brentq(self.pump_step, self.pump_error_ps[0], self.pump_error_ps[-1], xtol=1e-9))

    def pump_mv_per_ps(self):
        """The pump's small-signal gain, the slope of its step at the lock point's error (mV/ps)."""
        return float(self.pump_curve().derivative()(self.pump_lock_error_ps()))

    def gain(self, band, frequency_hz):
        """G, the share of the span error removed a cycle at the lock point."""
        vd = self.lock_vd(band, frequency_hz)
        if vd is None:
            raise ParamsError(f"band {band} does not reach one period at {frequency_hz / 1e9:g} GHz")
        return -self.slope_at(band, vd) * self.pump_mv_per_ps() * self.pump_scale(vd, frequency_hz)
