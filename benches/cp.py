import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import measure, mismatch, spice  # noqa: E402

KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
EDGE = 20e-12
PERIOD = 625e-12
CK_PERIOD = 4 * PERIOD
CF = 300e-15
V0 = 0.405
VDMAX = 0.067
CELLS = 20

CK_FREQUENCIES = [300e6, 400e6, 500e6]
STATIC_STEP = 10e-12
# The sink current of the sign-off decks was within 0.15 % of its final cycle mean by 20 ns at every
# corner and frequency, and the held UP and DN currents repeated to 0.01 % from their second cycle on.
# At 20 ns the settling check's earlier window (four cycles back) still fell in the start-up at 300 MHz.
STATIC_SETTLE = 30e-9      # a whole number of cycles at every frequency, so up_on keeps its ck phase
STATIC_CYCLES = 2

# Started 10 ns after the operating point instead of 14 ns, the pulse run moved gain_mv_per_ps by -0.8 % at
# tt and +0.4 % at ff. Of the small error figures, dvd_both45_mv moved by -4 %, static_error_ps by -3 %,
# capn_minus_vctrl_mv by -6 % and dvd_disabled_mv by 0.0002 mV at tt.
PULSE_SETTLE = 10e-9
PULSE_CYCLES = 4
PULSE_WINDOWS = [("up", 40e-12), ("dn", 40e-12), ("up", 60e-12), ("dn", 60e-12), ("both", 45e-12), ("off", 60e-12)]
OFF_SETTLE = 2
TAIL = 50e-12              # nothing after the last window is read
BOTH_CYCLES = 8

PRESETS = [5, 1, 5, 2, 4, 3, 6, 7]
PRESET_TIME = 6e-9
# A 12 ps step gave the preset levels of 4 ps to 0.01 mV and preset_settle_ns to 0.01 ns at tt and ff.
# release_kick_mv moved from -0.254 to -0.228 mV at tt (8 ps: -0.223), and at 16 ps it turned positive.
PRESET_STEP = 12e-12
RELEASE_WATCH = 3e-9
IDEAL = {1: VDMAX, 2: VDMAX / 2, 3: 0.0, 4: -VDMAX / 2, 5: -VDMAX, 6: 0.0, 7: 0.0}

RAMP_START = 0.1e-9
RAMP_EDGE = 2e-9
# The sign-off ramp runs cut at 80 ns gave the same ref_settle_cycles and ramp_icp_ua at every corner, and
# at ss the settled current failed its drift check when cut at 70 ns.
RAMP_STOP = 80e-9
RAMP_TOLERANCE = 0.02
FAST_PRESET = 1
OP_START = 1e-9
OP_STOP = 45e-9            # cut at 45 ns, the sign-off op runs moved ref_settle_op_ns by 0.2 ns at ss, less elsewhere
OP_TOLERANCE = 0.01
# The ramp and op decks read the mirror current, which gatehold filters. At 20 ps they gave the same
# ref_settle_cycles at tt and ff and moved ref_settle_op_ns by 0.02 ns against 10 ps.
REFERENCE_STEP = 20e-12
SETTLED_CYCLES = 8

SEEDS = list(range(1, 17))
# Six seeds (2, 7, 8, 11, 14, 15) started 6 ns after the operating point instead of 12 ns moved their gains by
# 0.1 to 1.0 % together and their both45 errors by up to 0.05 ps. Windows of one cycle instead of three
# moved gain_sigma_pct by 16 %, since the gain is a small difference of adjacent window slopes.
SEED_SETTLE = 6e-9
SEED_CYCLES = 3
SEED_WINDOWS = [("up", 40e-12), ("up", 60e-12), ("dn", 40e-12), ("dn", 60e-12), ("both", 45e-12)]
SEED_STEP = 10e-12
SEED_PROBES = ["nxcp_nsink1_m0", "nxcp_nsink2_m0", "nxcp_nupsource_m0", "nxcp_ndnsource_m0"]


def driver(node, source):
    """A CMOS input through INVx2 then INVx4 on the bench supply."""
    return (f"xa{node} 0 vbench {source} {node}_i INVx2_ASAP7_75t_L\n"
            f"xb{node} 0 vbench {node}_i {node} INVx4_ASAP7_75t_L")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def square(start, stop, period, high, low):
    """Points of a clock from start to stop with 20 ps edges."""
    points = [(0.0, low)]
    t = start
    while t < stop:
        points += [(t, low), (t + EDGE, high), (t + period / 2, high), (t + period / 2 + EDGE, low)]
        t += period
    return points


def pulses(windows, high, low):
    """Points of a pulse train: one pulse of the window's width near the start of every cycle of each window."""
    points = [(0.0, low)]
    for start, cycles, width in windows:
        if width is None:
            continue
        for k in range(cycles):
            t = start + k * PERIOD + 100e-12
            points += [(t, low), (t + EDGE, high), (t + width, high), (t + width + EDGE, low)]
    return points


def loads():
    lines = ["vcell vdd cell 0.2"]
    lines += [f"Nload{k} cell vctrl vdd vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 "
              f"psej=1.15e-07 pdej=1.15e-07" for k in range(CELLS)]
    return "\n".join(lines)


def static_deck(header, netlist, frequency):
    """Pump alone, its outputs and vctrl held by sources at the lock point; UP then DN held on."""
    period = 1 / frequency
    cycles = STATIC_CYCLES
    up_on = STATIC_SETTLE
    dn_on = up_on + cycles * period
    stop = dn_on + cycles * period
    sources = [f"vcks cks 0 {pwl(square(0.1e-9, stop, period, '{vdd}', 0))}",
               f"vups ups 0 {pwl([(0, 0), (up_on, 0), (up_on + EDGE, '{vdd}'), (dn_on, '{vdd}'), (dn_on + EDGE, 0)])}",
               f"vupbs upbs 0 {pwl([(0, '{vdd}'), (up_on, '{vdd}'), (up_on + EDGE, 0), (dn_on, 0), (dn_on + EDGE, '{vdd}')])}",
               f"vdns dns 0 {pwl([(0, 0), (dn_on, 0), (dn_on + EDGE, '{vdd}')])}",
               f"vdnbs dnbs 0 {pwl([(0, '{vdd}'), (dn_on, '{vdd}'), (dn_on + EDGE, 0)])}"]
    drivers = [driver(node, f"{node}s") for node in ("ck", "up", "upb", "dn", "dnb")]
    return f"""* areastrobe cp: static {frequency / 1e6:.0f} MHz
{header}
{netlist}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vctrl vctrl 0 {{vdd-{V0}}}
vcapp capp 0 {{vdd-{V0}}}
vcapn capn 0 {{vdd-{V0}}}
ven en 0 {{vdd}}
vps0 ps0 0 0
vps1 ps1 0 0
vps2 ps2 0 0
{chr(10).join(sources)}
{chr(10).join(drivers)}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp
.options method=trap
.control
save i(vcapp) i(vcapn) i(vdd) v(vdd) v(xcp.sense) v(xcp.gatehold) @n.xcp.nsink2[ids]
tran {STATIC_STEP:.3e} {stop:.6e} 0 {STATIC_STEP:.3e}
write static{frequency / 1e6:.0f}.raw
.endc
.end
"""


def static_figures(folder, frequency, sinks):
    period = 1 / frequency
    cycles = STATIC_CYCLES
    up_on = STATIC_SETTLE
    dn_on = up_on + cycles * period
    data = spice.read_raw(folder / f"static{frequency / 1e6:.0f}.raw")
    time = data["time"]

    def mean(vector, start, stop):
        window = (time >= start) & (time <= stop)
        if window.sum() < 20:
            raise spice.SimulationError("too few points in a static window")
        return np.trapezoid(vector[window], time[window]) / (time[window][-1] - time[window][0])

    # settled only when the reference current of the last two idle ck cycles agrees
    sink = sinks * data["i(@n.xcp.nsink2[ids])"]
    early = mean(sink, up_on - 4 * period, up_on - 2 * period)
    late = mean(sink, up_on - 2 * period, up_on)
    if abs(early - late) > 0.01 * abs(late):
        raise spice.SimulationError(f"the reference had not settled at {frequency / 1e6:.0f} MHz")
    # currents leaving the pump into each held output, away from the switching edges
    start_up, stop_up = up_on + period, dn_on
    start_dn, stop_dn = dn_on + period, dn_on + cycles * period
    up_source = mean(data["i(vcapp)"], start_up, stop_up)
    up_sink = -mean(data["i(vcapn)"], start_up, stop_up)
    dn_source = mean(data["i(vcapn)"], start_dn, stop_dn)
    dn_sink = -mean(data["i(vcapp)"], start_dn, stop_dn)
    idle = -mean(data["i(vdd)"], up_on - 2 * period, up_on)
    packet_volts = mean(data["v(vdd)"] - data["v(xcp.sense)"], up_on - 2 * period, up_on)
    return {"reference": late, "packet_volts": packet_volts, "up_source": up_source, "up_sink": up_sink, "dn_source": dn_source,
            "dn_sink": dn_sink, "idle": idle}


def pulse_plan(plan, settle, cycles, both_cycles):
    """Windows (start, cycles, kind, width) of a pulse run, one after another from settle on."""
    windows = []
    t = settle
    for kind, width in plan:
        count = both_cycles if kind == "both" else cycles
        windows.append((t, count, kind, width))
        t += count * PERIOD
    return windows


def pulse_deck(header, netlist, windows, pump=None, title="pulses", step=2e-12, held=False):
    """The pump pulsed window by window into Cf and the dda, ck at 400 MHz from the operating point on.
    pump replaces the cp instance (a flattened copy under mismatch); en drops for an "off" window. With
    held, a source holds vctrl, and the dda, its loads and the kit drivers are left out."""
    stop = windows[-1][0] + windows[-1][1] * PERIOD + TAIL
    up = [(s, c, w if k in ("up", "both", "off") else None) for s, c, k, w in windows]
    dn = [(s, c, w if k in ("dn", "both") else None) for s, c, k, w in windows]
    off = [s for s, c, k, w in windows if k == "off"]
    enable = [(0, "{vdd}")] + ([(off[0] - PERIOD, "{vdd}"), (off[0] - PERIOD + EDGE, 0)] if off else [])
    sources = [f"vcks cks 0 {pwl(square(0.1e-9, stop, CK_PERIOD, '{vdd}', 0))}",
               f"vups ups 0 {pwl(pulses(up, '{vdd}', 0))}",
               f"vupbs upbs 0 {pwl(pulses(up, 0, '{vdd}'))}",
               f"vdns dns 0 {pwl(pulses(dn, '{vdd}', 0))}",
               f"vdnbs dnbs 0 {pwl(pulses(dn, 0, '{vdd}'))}",
               f"vens ens 0 {pwl(enable)}"]
    drivers = [driver(node, f"{node}s") for node in ("ck", "up", "upb", "dn", "dnb", "en")]
    if held:
        # the kit drivers' parasitic networks cost more than the pump itself under mismatch
        drivers = [f"e{node} {node} 0 {node}s 0 1" for node in ("ck", "up", "upb", "dn", "dnb", "en")]
    if pump is None:
        pump = "xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vddcp 0 cp"
        probes = "@n.xcp.nupswitch[ids] @n.xcp.nupswitchn[ids] @n.xcp.ndnswitch[ids] @n.xcp.ndnswitchn[ids]"
    else:
        probes = ""
    control = f"vctrl vctrl 0 {{vdd-{V0}}}" if held else f"xdda capp capn vctrl rail vdd 0 dda\n{loads()}"
    return f"""* areastrobe cp: {title}
{header}
{netlist}
vddcp vddcp 0 {{vdd}}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vps0 ps0 0 0
vps1 ps1 0 0
vps2 ps2 0 0
{chr(10).join(sources)}
{chr(10).join(drivers)}
{pump}
{control}
.ic v(capp)={{vdd-{V0}}} v(capn)={{vdd-{V0}}}
.options method=trap
.control
save v(capp) v(capn) v(vctrl) v(up) v(dn) i(vddcp) i(vdd) {probes}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
write {title}.raw
.endc
.end
"""


def width(time, signal, level, start, cycles):
    """Mean width of the pulses on a pump input in a window of cycles, at level."""
    window = (time >= start) & (time < start + cycles * PERIOD)
    t, s = time[window], signal[window] - level
    rises = t[1:][(s[:-1] < 0) & (s[1:] >= 0)]
    falls = t[1:][(s[:-1] > 0) & (s[1:] <= 0)]
    if rises.size != cycles or falls.size != cycles or np.any(falls <= rises):
        raise spice.SimulationError(f"{rises.size} pulses where {cycles} were sent")
    return float(np.mean(falls - rises))


def step_per_cycle(time, vd, start, cycles):
    """Change of capp - capn a cycle, fitted over the cycle boundaries of a window."""
    edges = start + np.arange(cycles + 1) * PERIOD
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("a pulse window runs outside the run")
    return float(np.polyfit(np.arange(cycles + 1), np.interp(edges, time, vd), 1)[0])


def pump_gain(slopes, widths):
    """Gain of the pump in V/s of pulse (UP and DN averaged), UP-to-DN gain ratio, and the phase error
    that UP and DN both on would be taken for (s), from the window slopes and widths by tag."""
    up = (slopes["up60"] - slopes["up40"]) / (widths["up60"] - widths["up40"])
    dn = (slopes["dn60"] - slopes["dn40"]) / (widths["dn60"] - widths["dn40"])
    if up <= 0 or dn >= 0:
        raise measure.MeasureError("UP must raise capp - capn and DN lower it")
    gain = (up - dn) / 2
    return gain, up / -dn, slopes["both45"] / gain


def window_slopes(data, windows, vdd):
    time = data["time"]
    vd = data["v(capp)"] - data["v(capn)"]
    slopes, widths = {}, {}
    for start, cycles, kind, pulse in windows:
        if kind == "off":
            continue
        tag = f"{kind}{pulse * 1e12:.0f}"
        slopes[tag] = step_per_cycle(time, vd, start, cycles)
        if kind in ("up", "dn"):
            widths[tag] = width(time, data[f"v({kind})"], vdd / 2, start, cycles)
    return slopes, widths


def pulse_figures(folder, windows, vdd, cap_scale):
    data = spice.read_raw(folder / "pulses.raw")
    time = data["time"]
    vd = data["v(capp)"] - data["v(capn)"]
    figures = {}

    def charge(devices, start, cycles):
        window = (time >= start) & (time <= start + cycles * PERIOD)
        total = sum(np.abs(np.trapezoid(data[f"i(@n.xcp.{d}[ids])"][window], time[window])) for d in devices)
        return total / 2 / cycles

    slopes, widths = window_slopes(data, windows, vdd)
    for start, cycles, kind, pulse in windows:
        tag = f"{kind}{pulse * 1e12:.0f}"
        if kind == "off":
            # en low: the pump must stay off while UP keeps pulsing
            edges = start + np.arange(OFF_SETTLE, cycles + 1) * PERIOD
            figures["dvd_disabled_mv"] = 1e3 * np.polyfit(np.arange(edges.size), np.interp(edges, time, vd), 1)[0]
            continue
        if kind == "up":
            figures[f"q_{tag}_fc"] = 1e15 * charge(["nupswitch", "nupswitchn"], start, cycles)
        elif kind == "dn":
            figures[f"q_{tag}_fc"] = 1e15 * charge(["ndnswitch", "ndnswitchn"], start, cycles)
        if kind in ("up", "dn"):
            figures[f"w_{tag}_ps"] = 1e12 * widths[tag]
        figures[f"dvd_{tag}_mv"] = 1e3 * slopes[tag]
    gain, ratio, error = pump_gain(slopes, widths)
    figures["gain_mv_per_ps"] = 1e3 * gain * 1e-12
    figures["icp_eff_ua"] = 1e6 * CF * cap_scale * gain
    figures["up_dn_gain_ratio"] = ratio
    figures["static_error_ps"] = 1e12 * error

    last = windows[-2]
    end = last[0] + last[1] * PERIOD
    settled = (time >= end - 5 * PERIOD) & (time <= end - PERIOD)
    figures["cm_mv"] = 1e3 * np.mean((data["v(capp)"][settled] + data["v(capn)"][settled]) / 2)
    figures["capn_minus_vctrl_mv"] = 1e3 * np.mean(data["v(capn)"][settled] - data["v(vctrl)"][settled])
    both = (time >= last[0]) & (time <= end)
    span = time[both][-1] - time[both][0]
    figures["cp_idd_ua"] = -1e6 * np.trapezoid(data["i(vddcp)"][both], time[both]) / span
    figures["dda_idd_ua"] = -1e6 * np.trapezoid(data["i(vdd)"][both], time[both]) / span
    figures["power_mw"] = 1e-3 * vdd * (figures["cp_idd_ua"] + figures["dda_idd_ua"])
    return figures


def preset_deck(header, netlist, vdd):
    """Presets in turn with UP held on, then release; en stays high throughout."""
    release = len(PRESETS) * PRESET_TIME
    stop = release + RELEASE_WATCH + PRESET_TIME / 2
    bits = []
    for bit in range(3):
        points = [(0.0, ((PRESETS[0] >> bit) & 1) * vdd)]
        for k, code in enumerate(PRESETS[1:] + [0], start=1):
            before = points[-1][1]
            after = ((code >> bit) & 1) * vdd
            t = k * PRESET_TIME
            points += [(t, before), (t + EDGE, after)]
        bits.append(f"vps{bit}s ps{bit}s 0 {pwl([(t, round(vdd - v, 4)) for t, v in points])}")
    hold = [(0, "{vdd}"), (release, "{vdd}"), (release + EDGE, 0)]
    sources = [f"vcks cks 0 {pwl(square(0.1e-9, stop, CK_PERIOD, '{vdd}', 0))}",
               f"vups ups 0 {pwl(hold)}",
               f"vupbs upbs 0 {pwl([(0, 0), (release, 0), (release + EDGE, '{vdd}')])}",
               "vdns dns 0 0", "vdnbs dnbs 0 {vdd}"] + bits
    drivers = [driver(node, f"{node}s") for node in ("ck", "up", "upb", "dn", "dnb")]
    drivers += [f"xp{bit} 0 vbench ps{bit}s ps{bit} INVx2_ASAP7_75t_L" for bit in range(3)]
    deck = f"""* areastrobe cp: presets
{header}
{netlist}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
ven en 0 {{vdd}}
{chr(10).join(sources)}
{chr(10).join(drivers)}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp
xdda capp capn vctrl rail vdd 0 dda
{loads()}
.options method=trap
.control
save v(capp) v(capn) v(vctrl) i(vdd)
tran {PRESET_STEP:.3e} {stop:.6e} 0 {PRESET_STEP:.3e}
write presets.raw
.endc
.end
"""
    return deck, release


def preset_figures(folder, release):
    data = spice.read_raw(folder / "presets.raw")
    time = data["time"]
    vd = data["v(capp)"] - data["v(capn)"]
    span = 2 * VDMAX
    figures = {}
    worst_error = 0.0
    worst_settle = 0.0
    for k, code in enumerate(PRESETS):
        start, stop = k * PRESET_TIME, (k + 1) * PRESET_TIME
        window = (time > start) & (time <= stop)
        level = vd[window][-1]
        figures[f"preset{code}_mv"] = 1e3 * level
        worst_error = max(worst_error, abs(level - IDEAL[code]))
        if k > 0:
            outside = np.nonzero(np.abs(vd[window] - level) > 0.01 * span)[0]
            settle = time[window][outside[-1]] - start if outside.size else 0.0
            worst_settle = max(worst_settle, settle)
    figures["preset_error_pct"] = 100 * worst_error / span
    figures["preset_settle_ns"] = 1e9 * worst_settle
    before = np.interp(release - 0.1e-9, time, vd)
    after = (time >= release) & (time <= release + RELEASE_WATCH)
    figures["release_kick_mv"] = 1e3 * (vd[after] - before)[np.argmax(np.abs(vd[after] - before))]
    return figures


def multiplier(netlist, cell, device):
    """The m of a device line in a subcircuit (1 where none is given)."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist)
    if not body:
        raise spice.SimulationError(f"the netlist has no subcircuit {cell}")
    line = re.search(rf"(?im)^{device}\s[^$\n]*", body[0])
    if not line:
        raise spice.SimulationError(f"{cell} has no device {device}")
    count = re.search(r"(?i)\sm\s*=\s*(\d+)", line[0])
    return int(count[1]) if count else 1


def capacitance(netlist, cell, device):
    """The nominal value (F) of a capacitor line in a subcircuit, written as a number with a unit prefix,
    optionally times cap_scale in braces."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist)
    if not body:
        raise spice.SimulationError(f"the netlist has no subcircuit {cell}")
    line = re.search(rf"(?im)^{device}\s+\S+\s+\S+\s+\{{?([\d.]+)([fpn])(?:\*cap_scale)?\}}?\s*(?:\$|$)", body[0])
    if not line:
        raise spice.SimulationError(f"{cell} has no capacitor {device} with a plain value")
    return float(line[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9}[line[2].lower()]


def running_mean(time, signal, period):
    """Mean of signal over the period ending at each time point from time[0] + period on:
    (times, means)."""
    time, (signal,) = measure._checked(time, signal)
    if time[-1] - time[0] < period:
        raise measure.MeasureError("the run is shorter than one averaging period")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    ends = time[time >= time[0] + period]
    return ends, (integral[time >= time[0] + period] - np.interp(ends - period, time, integral)) / period


def settled_mean(times, means, span, drift=0.002):
    """Mean of the running mean over the last span, which must not drift by more than drift between
    its halves."""
    tail = times >= times[-1] - span
    if tail.sum() < 4:
        raise measure.MeasureError("too few points to judge the settled value")
    half = times[tail][0] + span / 2
    early = np.mean(means[tail & (times < half)])
    late = np.mean(means[tail & (times >= half)])
    if not np.isfinite(late) or late == 0 or abs(early / late - 1) > drift:
        raise measure.MeasureError("the value had not settled by the end of the run")
    return float(np.mean(means[tail]))


def settle_time(times, means, start, final, tolerance):
    """Time from start until the running mean last leaves final by more than tolerance (relative)."""
    if final <= 0:
        raise measure.MeasureError("the settled value must be positive")
    after = times >= start
    outside = np.nonzero(after & (np.abs(means / final - 1) > tolerance))[0]
    if outside.size and outside[-1] == times.size - 1:
        raise measure.MeasureError("the value is still outside the tolerance at the end of the run")
    return float(times[outside[-1] + 1] - start) if outside.size else 0.0


def spread(values, nominal=None):
    """Sigma and the deviation of greatest magnitude (signed), from nominal or from the mean, for a set
    of seeded values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a spread needs at least two finite values")
    centre = np.mean(values) if nominal is None else nominal
    return float(np.std(values, ddof=1)), measure.worst_abs(values - centre)


def ramp_deck(header, netlist, vdd):
    """Power-up: the supply rises from 0 with ck running, en low and the fast preset held, as after reset.
    A source holds vctrl V0 below the supply, because the dda's own reference takes microseconds."""
    supply = pwl([(0, 0), (RAMP_START, 0), (RAMP_START + RAMP_EDGE, "{vdd}")])
    control = pwl([(0, 0), (RAMP_START, 0), (RAMP_START + RAMP_EDGE, f"{{vdd-{V0}}}")])
    bits = [f"vps{bit}s ps{bit}s 0 {0 if FAST_PRESET >> bit & 1 else vdd}" for bit in range(3)]
    return f"""* areastrobe cp: supply ramp
{header}
{netlist}
vdd vdd 0 {supply}
vbench vbench 0 {supply}
ven en 0 0
vcks cks 0 {pwl(square(RAMP_START, RAMP_STOP, CK_PERIOD, '{vdd}', 0))}
{driver("ck", "cks")}
{chr(10).join(bits)}
{chr(10).join(f"xp{bit} 0 vbench ps{bit}s ps{bit} INVx2_ASAP7_75t_L" for bit in range(3))}
vup up 0 0
vupb upb 0 {supply}
vdn dn 0 0
vdnb dnb 0 {supply}
vctrl vctrl 0 {control}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp
.options method=trap
.control
save v(ck) v(vctrl) v(capp) v(capn) @n.xcp.nmirror2[ids]
tran {REFERENCE_STEP:.3e} {RAMP_STOP:.6e} 0 {REFERENCE_STEP:.3e}
write ramp.raw
.endc
.end
"""


def op_deck(header, netlist):
    """From the operating point with ck static, ck then running at 400 MHz; pump enabled, outputs held."""
    return f"""* areastrobe cp: start from the operating point
{header}
{netlist}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vctrl vctrl 0 {{vdd-{V0}}}
vcapp capp 0 {{vdd-{V0}}}
vcapn capn 0 {{vdd-{V0}}}
ven en 0 {{vdd}}
vps0 ps0 0 0
vps1 ps1 0 0
vps2 ps2 0 0
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vcks cks 0 {pwl(square(OP_START, OP_STOP, CK_PERIOD, '{vdd}', 0))}
{driver("ck", "cks")}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp
.options method=trap
.control
save v(ck) @n.xcp.nmirror2[ids] @n.xcp.nsink2[ids] @n.xcp.nprebias[ids]
tran {REFERENCE_STEP:.3e} {OP_STOP:.6e} 0 {REFERENCE_STEP:.3e}
write op.raw
.endc
.end
"""


def reference_figures(folder, netlist):
    mirrors = multiplier(netlist, "cp", "Nmirror2")
    sinks = multiplier(netlist, "cp", "Nsink2")
    cref = capacitance(netlist, "cp", "Cref")
    figures = {}

    ramp = spice.read_raw(folder / "ramp.raw")
    times, means = running_mean(ramp["time"], mirrors * ramp["i(@n.xcp.nmirror2[ids])"], CK_PERIOD)
    final = settled_mean(times, means, SETTLED_CYCLES * CK_PERIOD)
    up = RAMP_START + RAMP_EDGE
    figures["ref_settle_cycles"] = math.ceil(settle_time(times, means, up, final, RAMP_TOLERANCE) / CK_PERIOD)
    figures["ramp_icp_ua"] = 1e6 * final

    op = spice.read_raw(folder / "op.raw")
    mirror = mirrors * op["i(@n.xcp.nmirror2[ids])"]
    times, means = running_mean(op["time"], mirror, CK_PERIOD)
    final = settled_mean(times, means, SETTLED_CYCLES * CK_PERIOD)
    figures["ref_settle_op_ns"] = 1e9 * settle_time(times, means, OP_START, final, OP_TOLERANCE)
    figures["ref_op_error_pct"] = 100 * (np.mean(mirror[op["time"] < OP_START / 2]) / final - 1)
    times, sink = running_mean(op["time"], sinks * op["i(@n.xcp.nsink2[ids])"], CK_PERIOD)
    reference = settled_mean(times, sink, SETTLED_CYCLES * CK_PERIOD)
    times, leak = running_mean(op["time"], op["i(@n.xcp.nprebias[ids])"], CK_PERIOD)
    figures["prebias_leak_pct"] = 100 * float(np.mean(leak[times >= times[-1] - SETTLED_CYCLES * CK_PERIOD])) / reference
    return figures


def seeded_decks(header, netlist):
    windows = pulse_plan(SEED_WINDOWS, SEED_SETTLE, SEED_CYCLES, SEED_CYCLES)
    instance = "xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vddcp 0 cp"
    lines, transistors = mismatch.flatten(netlist, [instance])
    decks = {}
    for seed in SEEDS:
        pump = "\n".join(mismatch.with_offsets(lines, transistors, seed)[0])
        deck = pulse_deck(header, netlist, windows, pump, f"seed{seed}", SEED_STEP, held=True)
        probes = " ".join(f"@{name}[delvtrand]" for name in SEED_PROBES)
        # The default gmin stepping took about 600 iterations over the flat pump for the operating point,
        # and source stepping about 200.
        deck = deck.replace(".options method=trap\n", ".options method=trap gminsteps=0\n", 1)
        decks[seed] = deck.replace(".endc\n", f"print {probes}\n.endc\n", 1)
    return decks, windows


def seeded_figures(folder, logs, windows, vdd):
    gains, errors = [], []
    for seed in SEEDS:
        offsets = [float(v) for name in SEED_PROBES
                   for v in re.findall(rf"(?im)^@{name}\[delvtrand\]\s*=\s*(\S+)", logs[seed])]
        if len(offsets) != len(SEED_PROBES) or len(set(offsets)) != len(offsets):
            raise spice.SimulationError(f"seed {seed}: the offsets were not drawn device by device")
        slopes, widths = window_slopes(spice.read_raw(folder / f"seed{seed}.raw"), windows, vdd)
        gain, _, error = pump_gain(slopes, widths)
        gains.append(gain)
        errors.append(error)
    gains = np.array(gains)
    sigma, worst = spread(100 * (gains / np.mean(gains) - 1), 0.0)
    both_sigma, both_worst = spread(1e12 * np.array(errors), 0.0)
    return {"gain_sigma_pct": sigma, "gain_worst_pct": worst, "both45_sigma_ps": both_sigma,
            "both45_worst_ps": both_worst}


def run_all(jobs, folder):
    """Run (deck, name) jobs two at a time; their logs by name."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(spice.run, deck, folder, name) for deck, name in jobs}
        return {name: future.result() for name, future in futures.items()}


def main():
    header = spice.header_text()
    netlist = spice.netlist_text(["cp", "dda"], kit=KIT)
    folder = spice.work_folder("cp")
    vdd = spice.corner_value(header, "vdd")
    cap_scale = spice.corner_value(header, "cap_scale")
    typical = vdd == 0.7 and spice.corner_value(header, "temp") == 25 and cap_scale == 1.0

    run_all([(static_deck(header, netlist, f), f"static{f / 1e6:.0f}") for f in CK_FREQUENCIES], folder)
    sinks = multiplier(netlist, "cp", "Nsink2")
    cref = capacitance(netlist, "cp", "Cref")
    static = {f: static_figures(folder, f, sinks) for f in CK_FREQUENCIES}

    windows = pulse_plan(PULSE_WINDOWS, PULSE_SETTLE, PULSE_CYCLES, BOTH_CYCLES)
    preset_text, release = preset_deck(header, netlist, vdd)
    run_all([(pulse_deck(header, netlist, windows), "pulses"), (preset_text, "presets"),
             (ramp_deck(header, netlist, vdd), "ramp"), (op_deck(header, netlist), "op")], folder)

    at400 = static[400e6]
    up = (at400["up_source"] + at400["up_sink"]) / 2
    dn = (at400["dn_source"] + at400["dn_sink"]) / 2
    figures = {"icp_up_ua": 1e6 * up, "icp_dn_ua": 1e6 * dn,
               "icp_mismatch_pct": 100 * (up - dn) / ((up + dn) / 2),
               "pn_mismatch_pct": 100 * ((at400["up_source"] + at400["dn_source"]) - (at400["up_sink"] + at400["dn_sink"]))
               / (up + dn),
               "iref_ua": 1e6 * at400["reference"],
               "packet_mv": 1e3 * at400["packet_volts"],
               "iref_ideal_ua": 1e6 * cref * cap_scale * at400["packet_volts"] * 400e6}
    for f in CK_FREQUENCIES:
        current = (static[f]["up_source"] + static[f]["up_sink"]) / 2
        figures[f"icp_{f / 1e6:.0f}_ua"] = 1e6 * current
        figures[f"k_{f / 1e6:.0f}"] = current / (cref * cap_scale * static[f]["packet_volts"] * f)
    figures["icp_per_f_dev_pct"] = 100 * max(abs(figures[f"k_{f / 1e6:.0f}"] / figures["k_400"] - 1) for f in CK_FREQUENCIES)
    figures["cp_idle_ua"] = 1e6 * at400["idle"]
    figures.update(pulse_figures(folder, windows, vdd, cap_scale))
    figures.update(preset_figures(folder, release))
    figures.update(reference_figures(folder, netlist))

    if typical:
        decks, seed_windows = seeded_decks(header, netlist)
        logs = run_all([(deck, f"seed{seed}") for seed, deck in decks.items()], folder)
        figures.update(seeded_figures(folder, {seed: logs[f"seed{seed}"] for seed in SEEDS}, seed_windows, vdd))

    figures["cpu_s"] = sum(spice.CPU_SECONDS.values())
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
