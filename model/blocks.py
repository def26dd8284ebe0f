import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

from areastrobe import decks, measure, spice

PERIOD = 625e-12
CK_DIV4 = 4 * PERIOD
EDGE = 20e-12
BLOCKS = ["dcell", "rbias", "dda", "cp", "pfd", "d2s", "tgmux", "sampler", "div4", "dcc", "obuf", "dcsense", "cmp"]
WORKERS = 3

# capp - capn grid of the span table, past the pump's end presets
VD_GRID_MV = np.arange(-80.0, 80.1, 10.0)
RAMP_MV = 95.0
# cycles before the ramp, then up and back down; a lag of the bias behind vctrl cancels between the two
RAMP_START = 3
RAMP_CYCLES = 5
SPAN_FIT_DEGREE = 4
FIT_MARGIN = 5e-3
VDMAX = 0.067

# Pump: the presets in one run; in another the PFD drives the pump from two d2s on taps at set span
# errors, as in the core. Driven by ideal UP and DN pulses the pump held its common mode at vctrl, where
# in the loop the PFD's drive holds it 34 mV lower and the pump's charge at zero error differs (tt).
# The common mode settles from vctrl within about 30 cycles. The pump current ripples with the
# reference's ck, so every error is held for whole ck periods; a trend over the window shows a drifting
# reference. The step is not linear in the error (0.034 mV/ps near zero, 0.030 at 30 ps and 0.027 at
# 120 ps, tt), so the run takes each of PUMP_LEVELS late and early, and zero-error periods between the
# smaller ones.
V0 = 0.405
PRESETS = [5, 1, 5, 2, 4, 3]
PRESET_TIME = 5e-9
PUMP_START = 100e-12
SETTLE_CYCLES = 32
BLOCK = 4
PUMP_LEVELS = [2e-12, 5e-12, 10e-12, 20e-12, 30e-12, 60e-12, 120e-12]
PUMP_ZERO_AFTER = 10e-12
# Under a 5 ps ceiling the PFD's widths moved by up to 0.6 ps from one error to the next, against 0.1 ps
# under 2 ps, which agreed with 1 ps within 0.1 ps (tt).
PUMP_CEILING = 2e-12
# clk_div4 after the t0 crossing (timing run, tt)
CK_AFTER_T0 = 60e-12
DRIFT_LIMIT_PCT = 5.0
LOAD_GATES = 20
# gate capacitance of the line's triode loads on vctrl, in place of the devices in the pump run
VCTRL_LOAD = "20f"
LINE_CELLS = 18
# the pump's two vctrl-gated pairs, the reference amplifier's and the common-mode amplifier's, 16 fins each
PUMP_VCTRL_FINS = 32
# the DDA's response is fitted where |H| is above this share of its DC value
DDA_FIT_FLOOR = 0.2
DDA_FIT_LIMIT = 0.03

PFD_CYCLES = 9
PFD_ENABLE = 1.3e-9

TAP_RESISTANCE = 6e3
TAP_NODE = "2f"
TAP_RAMP = 35e-12 / 0.6
TAP_SWING = 0.40
PROBE_DELAYS = np.arange(36e-12, 133e-12, 6e-12)
# The second clk_div4 rise decides 5.8 T after the start, and the first comes out of the divider's
# start-up, so the run ends there.
TIMING_CYCLES = 6.5

DCC_CODES = [16, 0, 8, 24, 31]
DCC_CYCLES = 4
AVERAGER_STEP = 1.5e-7
CMP_SPAN = 6e-3
CMP_DECISIONS = 24


def netlist():
    return spice.netlist_text(BLOCKS, kit=decks.KIT) + (spice.ROOT / "circuits" / "line.sp").read_text()


# Source stepping alone found the operating point of the chain, pump, preset and DDA decks in 0.5 to 0.8
# CPU-s, where gmin stepping took 3 to 5 (tt).
SOURCE_STEPPING = " gminsteps=0"
DDA_DC_TOLERANCES = " reltol=1e-4 vntol=1e-7"
DDA_SWEEP = "dc vd -0.12 0.12 0.001"
# grid shifts (V) for a DDA sweep that stops on a comparator's steep step, as in the dda bench
DDA_SWEEP_SHIFTS = (0.00025, 0.0005)


def deck(header, text, title, body, analysis, saved, options=".options method=trap"):
    return f"""* areastrobe model block run: {title}
{header}
{text}
{options}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{body}
.control
save {saved}
{analysis}
write {title}.raw
.endc
.end
"""


def gate_loads(node="vctrl", tag=""):
    """The triode-load gates of the line, the replica and the pump's sense on vctrl."""
    lines = [f"vcell{tag} vdd cell{tag} 0.2"]
    lines += [f"Nload{tag}{k} cell{tag} {node} vdd vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 "
              f"psej=1.15e-07 pdej=1.15e-07" for k in range(LOAD_GATES)]
    return "\n".join(lines)


def tap_source(name, delay, swing=TAP_SWING, duty=0.5, period=PERIOD):
    """A differential tap from VDD down by swing, through a cell's output resistance into its node."""
    width = duty * period - TAP_RAMP
    low = f"{{vdd-{swing}}}"
    lines = []
    for side, (first, second) in (("p", (low, "{vdd}")), ("n", ("{vdd}", low))):
        lines.append(f"vs{name}{side} s{name}{side} 0 pulse({first} {second} {delay:.6e} {TAP_RAMP:.6e} "
                     f"{TAP_RAMP:.6e} {width:.6e} {period:.6e})")
        lines.append(f"rs{name}{side} s{name}{side} {name}{side} {TAP_RESISTANCE:g}")
        lines.append(f"cs{name}{side} {name}{side} 0 {TAP_NODE}")
    return "\n".join(lines)


def line_load(node, tag):
    """What hangs on vctrl in the core: the replica bias, the line's cells, held in one state at the tap
    levels, and the pump's vctrl-gated pairs."""
    lines = [f"xrbias{tag} {node} vbn{tag} vdd 0 rbias", f"vhigh{tag} high{tag} 0 {{vdd}}",
             f"vlow{tag} low{tag} 0 {{vdd-{TAP_SWING}}}"]
    levels = decks.band_bits(3).values()
    lines += [f"vband{tag}{bit} band{tag}{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(levels)]
    bits = " ".join(f"band{tag}{bit}" for bit in range(3))
    lines += [f"xcell{tag}{k} high{tag} low{tag} out{tag}{k}p out{tag}{k}n {node} vbn{tag} {bits} vdd 0 dcell"
              for k in range(LINE_CELLS)]
    lines += [f"vpump{tag} vdd pump{tag} 0.2",
              f"Npump{tag} pump{tag} {node} vdd vdd pmos_lvt l=20n nfin=1 m={PUMP_VCTRL_FINS} asej=1.19e-15 "
              f"adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07"]
    return "\n".join(lines)


# DDA: TRANSFER, RAIL TRIPS AND RESPONSE

def dda_decks(header, text, capn_offset=0.0):
    """Two decks on a vd source: capn held at vctrl plus capn_offset (V) by B sources (DC), and capn held
    by a slow loop at the same offset, so that only capp moves at signal frequencies (AC). The pump holds
    capn below vctrl, and A rises with that offset (0.971 at none, 1.050 at the pump run's -33.6 mV, tt),
    so the decks take the pump run's. The AC copy carries the core's load on vctrl; with a quarter of it
    the response came out first order, where the full load gives it a second pole close to the first."""
    dc = f"""vd vd 0 0
bcapn capn 0 v=v(vctrl)+{capn_offset:.6f}
bcapp capp 0 v=v(vctrl)+{capn_offset:.6f}+v(vd)
xdda capp capn vctrl rail vdd 0 dda
{gate_loads()}
.nodeset v(vctrl)={{vdd-0.4}}"""
    ac = f"""vd vd 0 0 ac 1
eswing swing 0 vdd actrl 1
rhold swing held 1e9
chold held 0 1e-6
ecapn acapnheld vdd held 0 -1
vcapnoffset acapn acapnheld {capn_offset:.6f}
ecapp acapp acapn vd 0 1
xdda2 acapp acapn actrl arail vdd 0 dda
{line_load("actrl", "a")}
.nodeset v(actrl)={{vdd-0.4}}"""
    sweep = f"{DDA_SWEEP}\nwrite dda_dc.raw"
    response = "ac dec 40 1e6 2e10\nlet gain = v(actrl)/v(actrl)[0]\nwrite dda_ac.raw gain"
    options = f".options method=trap{SOURCE_STEPPING}"
    # The sweep steps from one solution to the next, so under the default tolerances vctrl can stand still
    # for a 1 mV step of vd (plateaus of about 1 mV, seen with capn 47 mV below vctrl); the tighter
    # tolerances keep the curve falling at every step.
    return {"dda": deck(header, text, "dda", dc, sweep, "v(vd) v(vctrl) v(rail) v(vdd)",
                        options + DDA_DC_TOLERANCES).replace("write dda.raw\n", ""),
            "dda_ac": deck(header, text, "dda_ac", ac, response, "v(vd) v(actrl)", options).replace(
                "write dda_ac.raw\n", "")}


def dda_figures(folder):
    data = spice.read_raw(folder / "dda_dc.raw")
    vd = data["v(vd)"] if "v(vd)" in data else data["v(v-sweep)"]
    swing = data["v(vdd)"] - data["v(vctrl)"]
    vdd = float(np.median(data["v(vdd)"]))
    fit = np.abs(vd) <= 0.05 + 1e-9
    rail = data["v(rail)"] > vdd / 2
    middle = int(np.argmin(np.abs(vd)))
    if rail[middle]:
        raise spice.SimulationError("rail is high with capp - capn at zero")
    slow = np.nonzero(rail[:middle])[0]
    fast = np.nonzero(rail[middle:])[0]
    if slow.size == 0 or fast.size == 0:
        raise spice.SimulationError("rail never trips inside the sweep")
    figures = {"dda_gain": float(np.polyfit(vd[fit], swing[fit], 1)[0]),
               "dda_v0_mv": 1e3 * float(np.interp(0.0, vd, swing)),
               "rail_slow_mv": 1e3 * float(vd[slow[-1] + 1]),
               "rail_fast_mv": 1e3 * float(vd[middle + fast[0] - 1])}

    raw = (folder / "dda_ac.raw").read_bytes()
    marker = raw.find(b"Binary:\n")
    head = raw[:marker].decode(errors="replace")
    if marker < 0 or "complex" not in re.search(r"Flags:\s*(.*)", head)[1].lower():
        raise spice.SimulationError("dda_ac.raw holds no complex AC data")
    points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    values = np.frombuffer(raw[marker + 8:], dtype=np.complex128)[: points * count].reshape(points, count)
    figures.update(second_order_fit(values[:, 0].real, values[:, 1]))
    return figures, (vd, data["v(vctrl)"])


def second_order_fit(frequency, response):
    """Natural frequency and damping of w^2 / (s^2 + 2 zeta w s + w^2) fitted to a response normalised to
    1 at DC, where its magnitude is above DDA_FIT_FLOOR, and the -3 dB point of the response itself."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or not np.all(np.isfinite(response)) or np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError("the DDA's response is not a finite sweep on rising frequencies")
    keep = np.abs(response) > DDA_FIT_FLOOR
    below = np.nonzero(np.abs(response) < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0 or keep.sum() < 10 or keep.all():
        raise spice.SimulationError("the DDA's response does not fall through the fitted range inside the sweep")
    s = 2j * np.pi * frequency[keep]

    def misfit(x):
        omega, damping = 2 * np.pi * x[0] * 1e9, x[1]
        error = omega ** 2 / (s * s + 2 * damping * omega * s + omega ** 2) - response[keep]
        return np.concatenate([error.real, error.imag])

    k = below[0]
    share = (abs(response[k - 1]) - 1 / math.sqrt(2)) / (abs(response[k - 1]) - abs(response[k]))
    corner = 10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1]))
    fit = least_squares(misfit, [corner / 1e9, 0.7], bounds=([1e-3, 0.05], [1e3, 20.0]))
    worst = float(np.max(np.abs(fit.fun)))
    if worst > DDA_FIT_LIMIT:
        raise spice.SimulationError(f"the DDA's response is {worst:.3f} from the second-order fit")
    return {"dda_natural_hz": float(fit.x[0] * 1e9), "dda_damping": float(fit.x[1]), "dda_3db_hz": float(corner),
            "dda_fit_error": worst}


# LINE: ONE LOADED CELL A BAND

def chain_deck(header, text, bands, title):
    """For each band, the receiver, cell 0, a driving cell, the cell under test and the next cell, as the
    line has the receiver ahead of cell 0. Every tap from cell 0's on carries what core.sp hangs on its
    own: a sampler, a d2s, a multiplexer input and the wire, and cell 0's tap, which stands for t0, a
    second d2s for the divider. The receiver's output carries the wire only, as in line.sp. Cell 0's d2s
    against the tested cell's gives the lag of ref behind fb. One multiplexer takes the taps of every
    chain; its selected input carries the same load as the others."""
    cycles = RAMP_START + 2 * RAMP_CYCLES + 1
    rises = decks.clock_edges(PERIOD, cycles)
    start = rises[RAMP_START] - 0.25 * PERIOD
    top = start + RAMP_CYCLES * PERIOD
    # The run starts at mid-range and dwells at the slow end before the ramp, so that vctrl, which lags
    # through the DDA's pole, reaches the table's slow end.
    low, high = f"{-RAMP_MV * 1e-3:.4f}", f"{RAMP_MV * 1e-3:.4f}"
    ramp = (f"pwl(0 0 {rises[0]:.6e} 0 {rises[1]:.6e} {low} {start:.6e} {low} {top:.6e} {high} "
            f"{top + RAMP_CYCLES * PERIOD:.6e} {low})")
    lines = [decks.clock_drivers(rises, PERIOD),
             decks.clock_drivers(rises[::4], CK_DIV4, positive="sampleck", negative="sampleckb"),
             # The pump's common-mode loop holds capn at vctrl. An ideal source here lost its time step at
             # 17 ps in a deck of bands 4 to 7 (tt), so each drives its node through 1 kOhm.
             f"vdiff diff 0 {ramp}", "bcapn capnsource 0 v=v(vctrl)", "bcapp cappsource 0 v=v(vctrl)+v(diff)",
             "rcapn capnsource capn 1k", "rcapp cappsource capp 1k", "ccapn capn 0 2f", "ccapp capp 0 2f",
             "xrbias vctrl vbn vdd 0 rbias", "xdda capp capn vctrl rail vdd 0 dda"]
    mux_inputs = []
    for band in bands:
        bits = decks.band_bits(band)
        for bit, level in bits.items():
            lines.append(f"v{bit}_{band} {bit}_{band} 0 {{vdd*{level}}}")
        b = f"b0_{band} b1_{band} b2_{band}"
        lines += [f"xrx{band} ckp ckn x{band}p x{band}n vctrl vbn {b} vdd 0 dcell",
                  f"xzero{band} x{band}p x{band}n r{band}p r{band}n vctrl vbn {b} vdd 0 dcell",
                  f"xdrive{band} r{band}p r{band}n a{band}p a{band}n vctrl vbn {b} vdd 0 dcell",
                  f"xdut{band} a{band}p a{band}n c{band}p c{band}n vctrl vbn {b} vdd 0 dcell",
                  f"xnext{band} c{band}p c{band}n e{band}p e{band}n vctrl vbn {b} vdd 0 dcell",
                  f"Nloade{band}p 0 e{band}p 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07",
                  f"Nloade{band}n 0 e{band}n 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07"]
        for tap in (f"r{band}", f"a{band}", f"c{band}"):
            lines += [f"xs{tap} {tap}p {tap}n sampleck q{tap} vdd 0 sampler",
                      f"xd{tap} {tap}p {tap}n d{tap} vdd 0 d2s"]
            mux_inputs.append(tap)
        lines.append(f"xdivider{band} r{band}p r{band}n divck{band} vdd 0 d2s")
        for node in (f"{tap}{band}{side}" for tap in "xrace" for side in "pn"):
            lines.append(f"cw{node} {node} 0 {{0.15f*wire_scale}}")
    # unused multiplexer inputs sit at the tap levels of a settled line
    while len(mux_inputs) < 17:
        index = len(mux_inputs)
        lines += [f"vidle{index}p idle{index}p 0 {{vdd}}", f"vidle{index}n idle{index}n 0 {{vdd-0.4}}"]
        mux_inputs.append(f"idle{index}")
    positive = " ".join(f"{tap}p" for tap in mux_inputs)
    negative = " ".join(f"{tap}n" for tap in mux_inputs)
    lines += [decks.controls({f"s{bit}": 0 for bit in range(4)}),
              f"xmux {positive}\n+ {negative}\n+ s0 s1 s2 s3 muxp muxn vdd 0 tgmux",
              "xout muxp muxn outck vdd 0 d2s"]
    saved = " ".join(f"v({tap}{band}{side})" for band in bands for tap in "rac" for side in "pn")
    saved += " " + " ".join(f"v(d{tap}{band})" for band in bands for tap in "rc") + " v(vctrl) v(diff) v(vdd)"
    stop = rises[cycles - 1] + 0.5 * PERIOD
    analysis = f"tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}"
    options = f".options method=trap rshunt=1e9 klu{SOURCE_STEPPING}"
    return deck(header, text, title, "\n".join(lines), analysis, saved, options), rises


def chain_points(folder, title, bands, rises):
    """(vctrl, span) of every edge through the cell under test, rising and falling, span = 16 delays."""
    data = spice.read_raw(folder / f"{title}.raw")
    time = data["time"]
    points = {}
    for band in bands:
        vctrl, span = [], []
        for rising in (True, False):
            starts = measure.differential_edges(time, data[f"v(a{band}p)"], data[f"v(a{band}n)"], rising)
            starts = starts[starts > rises[RAMP_START] - 0.5 * PERIOD]
            ends = measure.next_edges(measure.differential_edges(time, data[f"v(c{band}p)"], data[f"v(c{band}n)"],
                                                                 rising), starts)
            keep = np.isfinite(ends)
            delay = ends[keep] - starts[keep]
            if delay.size < RAMP_CYCLES or np.any(delay > PERIOD / 4):
                raise spice.SimulationError(f"{title}: band {band} gave no clean cell delays")
            vctrl += list(np.interp((starts[keep] + ends[keep]) / 2, time, data["v(vctrl)"]))
            span += list(16 * delay)
        points[band] = (np.array(vctrl), np.array(span))
    return points


def chain_lags(folder, title, bands, rises):
    """(span, lag) of every rising edge: cell 0's d2s delay less the tested cell's, each from its
    tap's crossing to its output at vdd/2, with the span from the tested cell's delay."""
    data = spice.read_raw(folder / f"{title}.raw")
    time = data["time"]
    level = float(np.median(data["v(vdd)"])) / 2
    lags = {}
    for band in bands:
        edges = {tap: measure.differential_edges(time, data[f"v({tap}{band}p)"], data[f"v({tap}{band}n)"])
                 for tap in "rac"}
        outputs = {tap: measure.crossings(time, data[f"v(d{tap}{band})"], level, True) for tap in "rc"}
        first = edges["r"][edges["r"] > rises[RAMP_START] - 0.5 * PERIOD]
        drive = measure.next_edges(edges["a"], first)
        tested = measure.next_edges(edges["c"], drive)
        lag = ((measure.next_edges(outputs["r"], first) - first)
               - (measure.next_edges(outputs["c"], tested) - tested))
        keep = np.isfinite(lag)
        lags[band] = (16 * (tested - drive)[keep], lag[keep])
    return lags


def ref_lag(lags, table, frequency_hz=1 / PERIOD):
    """The lag in ps where the lock band's span passes one period, read between the two edges around it
    on the ramp's way up and on its way down and averaged; it moves with the ramp's direction (1.6 and
    1.8 ps in band 2, tt)."""
    period = 1e12 / frequency_hz
    bands = [band for band in range(len(table)) if table[band][-1] <= period <= table[band][0]]
    if not bands:
        raise spice.SimulationError("no band reaches one period")
    band = min(bands, key=lambda index: abs(np.interp(period, table[index][::-1], VD_GRID_MV[::-1])))
    spans, values = lags[band]
    spans = 1e12 * np.asarray(spans)
    readings = []
    for k in range(spans.size - 1):
        if (spans[k] - period) * (spans[k + 1] - period) <= 0 and spans[k] != spans[k + 1]:
            share = (period - spans[k]) / (spans[k + 1] - spans[k])
            readings.append(values[k] + share * (values[k + 1] - values[k]))
    if len(readings) != 2:
        raise spice.SimulationError(f"band {band}'s span passes one period {len(readings)} times, not twice")
    return 1e12 * float(np.mean(readings))


def span_table(points, dda_curve):
    """span(band, capp - capn) on VD_GRID_MV, from a fit of log(span) against vctrl over the control
    range of the table, and the DDA's DC curve. Also the largest distance of a point from the fit,
    mostly the bias lagging the ramp, which has opposite signs on the way up and down."""
    vd, vctrl = dda_curve
    vctrl_at = np.interp(VD_GRID_MV * 1e-3, vd, vctrl)
    table, scatter = [], []
    for band in range(8):
        x, y = points[band]
        if vctrl_at.min() < x.min() - 2e-3 or vctrl_at.max() > x.max() + 2e-3:
            raise spice.SimulationError(f"band {band}: the ramp did not cover the table's control range")
        keep = (x > vctrl_at.min() - FIT_MARGIN) & (x < vctrl_at.max() + FIT_MARGIN)
        fit = np.polyfit(x[keep], np.log(y[keep]), SPAN_FIT_DEGREE)
        scatter.append(float(np.max(np.abs(np.exp(np.polyval(fit, x[keep])) - y[keep]))))
        table.append(np.exp(np.polyval(fit, vctrl_at)) * 1e12)
    return np.array(table), max(scatter) * 1e12


# PUMP

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def driver(node, source):
    return (f"xa{node} 0 vbench {source} {node}_i INVx2_ASAP7_75t_L\n"
            f"xb{node} 0 vbench {node}_i {node} INVx4_ASAP7_75t_L")


def pump_schedule():
    """The span error of every cycle from PUMP_START on, and the first cycle of the measured window, which
    opens with the last ck period of the settling."""
    errors = [0.0] * SETTLE_CYCLES
    for level in PUMP_LEVELS:
        errors += [-level] * BLOCK + [level] * BLOCK
        if level <= PUMP_ZERO_AFTER:
            errors += [0.0] * BLOCK
    return np.array(errors), SETTLE_CYCLES - BLOCK


def tap_edges(name, rises, swing=TAP_SWING):
    """A differential tap from VDD down by swing that rises at the given times and falls half a period
    later, through a cell's output resistance into its node."""
    lines = []
    for side, (first, second) in (("p", (f"{{vdd-{swing}}}", "{vdd}")), ("n", ("{vdd}", f"{{vdd-{swing}}}"))):
        points = [(0.0, first)]
        for rise in rises:
            fall = rise + PERIOD / 2
            points += [(rise - TAP_RAMP / 2, first), (rise + TAP_RAMP / 2, second), (fall - TAP_RAMP / 2, second),
                       (fall + TAP_RAMP / 2, first)]
        lines += [f"vs{name}{side} s{name}{side} 0 {pwl(points)}",
                  f"rs{name}{side} s{name}{side} {name}{side} {TAP_RESISTANCE:g}",
                  f"cs{name}{side} {name}{side} 0 {TAP_NODE}"]
    return "\n".join(lines)


def preset_deck(header, text, vdd):
    """The preset codes in turn, PRESET_TIME each, with the pump idle."""
    stop = len(PRESETS) * PRESET_TIME
    clock = [(0.0, 0)]
    t = 0.1e-9
    while t < stop:
        clock += [(t, 0), (t + EDGE, "{vdd}"), (t + CK_DIV4 / 2, "{vdd}"), (t + CK_DIV4 / 2 + EDGE, 0)]
        t += CK_DIV4
    bits = []
    for bit in range(3):
        points = [(0.0, round(vdd - ((PRESETS[0] >> bit) & 1) * vdd, 4))]
        for index, code in enumerate(PRESETS[1:], start=1):
            t = index * PRESET_TIME
            points += [(t, points[-1][1]), (t + EDGE, round(vdd - ((code >> bit) & 1) * vdd, 4))]
        bits.append(f"vps{bit}s ps{bit}s 0 {pwl(points)}")
        bits.append(f"xp{bit} 0 vbench ps{bit}s ps{bit} INVx2_ASAP7_75t_L")
    body = [f"vcks cks 0 {pwl(clock)}", driver("ck", "cks"), "ven en 0 {vdd}",
            decks.controls({"up": 0, "upb": 1, "dn": 0, "dnb": 1})] + bits
    body += ["xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp",
             "xdda capp capn vctrl rail vdd 0 dda", f"cvctrl vctrl 0 {VCTRL_LOAD}"]
    # Cf has no DC path, so its plates start from .ic; nothing inside the pump is seeded.
    body.append(f".ic v(capp)={{vdd-{V0}}} v(capn)={{vdd-{V0}}}")
    return deck(header, text, "preset", "\n".join(body), f"tran 5p {stop:.6e} 0 20p", "v(capp) v(capn) v(vctrl)",
                f".options method=trap{SOURCE_STEPPING}")


def pump_deck(header, text, vdd):
    """The pump driven by the PFD and two d2s, as in the core, from taps that cross SCHEDULE's span
    errors apart; clk_div4 follows every fourth t0 crossing."""
    errors, _ = pump_schedule()
    rises = PUMP_START + PERIOD * np.arange(errors.size + 1)
    clock = [(0.0, 0)]
    for t in rises[::4] + CK_AFTER_T0:
        clock += [(t, 0), (t + EDGE, "{vdd}"), (t + CK_DIV4 / 2, "{vdd}"), (t + CK_DIV4 / 2 + EDGE, 0)]
    enable = PUMP_START - PERIOD / 2
    body = [tap_edges("t0", rises), tap_edges("t16", rises + np.append(errors, 0.0)),
            f"vcks cks 0 {pwl(clock)}", driver("ck", "cks"), "ven en 0 {vdd}",
            f"vpfd_en pfd_en 0 pwl(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {{vdd}})",
            decks.controls({"ps0": 0, "ps1": 0, "ps2": 0}),
            "xref t0p t0n ref vdd 0 d2s", "xfb t16p t16n fb vdd 0 d2s",
            "xpfd ref fb pfd_en up upb dn dnb early vdd 0 pfd", "cearly early 0 0.3f",
            "xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp",
            "xdda capp capn vctrl rail vdd 0 dda", f"cvctrl vctrl 0 {VCTRL_LOAD}",
            f".ic v(capp)={{vdd-{V0}}} v(capn)={{vdd-{V0}}}"]
    stop = rises[-1]
    return deck(header, text, "pump", "\n".join(body), f"tran 2p {stop:.6e} 0 {PUMP_CEILING:.0e}",
                "v(capp) v(capn) v(up) v(dn) v(xcp.sense) v(ck) v(vctrl) v(vdd)",
                f".options method=trap rshunt=1e9 klu{SOURCE_STEPPING}")


def pulse_widths(time, signal, starts):
    """Width of the pulse in each cycle from starts on, zero where there is none, in ps."""
    rises = measure.crossings(time, signal, 0.0, True)
    falls = measure.crossings(time, signal, 0.0, False)
    widths = []
    for start in starts:
        rise = rises[(rises > start) & (rises < start + PERIOD)]
        fall = falls[(falls > start) & (falls < start + PERIOD)]
        if rise.size != fall.size or rise.size > 1:
            raise spice.SimulationError(f"no single pulse in the cycle from {start:g} s")
        widths.append(1e12 * (fall[0] - rise[0]) if rise.size else 0.0)
    return np.array(widths)


def preset_figures(folder, dda_curve):
    """The settling of capp - capn under the presets, and the level of each preset as the capp - capn that
    gives the same vctrl on the DDA's curve. The dividers place capn anywhere from 19 mV below vctrl to
    76 mV above it, where the loop holds it 34 mV below, and A follows that offset, so the fast end's
    69 mV of capp - capn gives the vctrl of 46 mV in lock (tt)."""
    return preset_levels(spice.read_raw(folder / "preset.raw"), dda_curve)


def preset_levels(data, dda_curve):
    time = data["time"]
    vd = 1e3 * (data["v(capp)"] - data["v(capn)"])
    ends = [(index + 1) * PRESET_TIME - 0.1e-9 for index in range(len(PRESETS))]
    levels = {code: float(np.interp(end, time, vd)) for code, end in zip(PRESETS, ends)}
    curve_vd, curve_vctrl = (np.asarray(values, dtype=float) for values in dda_curve)
    if np.any(np.diff(curve_vctrl) >= 0):
        raise spice.SimulationError("vctrl does not fall as capp - capn rises along the DDA's curve")
    vctrl = {code: float(np.interp(end, time, data["v(vctrl)"])) for code, end in zip(PRESETS, ends)}
    if not all(curve_vctrl[-1] <= value <= curve_vctrl[0] for value in vctrl.values()):
        raise spice.SimulationError("a preset puts vctrl outside the DDA's curve")
    seen = {code: 1e3 * float(np.interp(-value, -curve_vctrl, curve_vd)) for code, value in vctrl.items()}

    # settling of the full step from the slow end to the fast end, to 1 % of the control range
    start, stop = PRESET_TIME, 2 * PRESET_TIME
    window = (time > start) & (time <= stop)
    outside = np.nonzero(np.abs(vd[window] - levels[1]) > 0.01 * 2e3 * VDMAX)[0]
    if outside.size == 0 or outside[-1] == window.sum() - 1:
        raise spice.SimulationError("the preset from the slow to the fast end did not settle")
    settle = time[window][outside[-1]] - start
    step = abs(levels[1] - levels[5])
    figures = {"preset_tau_ns": 1e9 * settle / math.log(step / (0.01 * 2e3 * VDMAX)),
               "preset_mv": [0.0, seen[1], seen[2], seen[3], seen[4], seen[5], seen[3], seen[3]]}
    figures.update({f"preset{code}_vd_mv": levels[code] for code in (1, 2, 3, 4, 5)})
    return figures


def pump_figures(folder, vdd, dda_gain):
    """The step of capp - capn a cycle at each span error of the schedule, with a trend over the window;
    the PFD's widths at zero error; the voltage across Cref, capp - capn and capn - vctrl over the window.
    Each step is taken back to the window's mean capp - capn by the pump's scale with the voltage across
    Cref, which the kernel applies, so that the large errors, which move capp - capn by up to 13 mV in a
    ck period, read at one point."""
    data = spice.read_raw(folder / "pump.raw")
    time = data["time"]
    vd = 1e3 * (data["v(capp)"] - data["v(capn)"])
    errors, first = pump_schedule()
    # cycles run from half a period before each t0 crossing, where the pump is idle
    starts = PUMP_START - PERIOD / 2 + PERIOD * np.arange(errors.size)
    edges = np.interp(np.append(starts, starts[-1] + PERIOD), time, vd)
    up = pulse_widths(time, data["v(up)"] - vdd / 2, starts)
    dn = pulse_widths(time, data["v(dn)"] - vdd / 2, starts)
    window = np.arange(errors.size) >= first

    first_time, last_time = starts[window][0], starts[-1] + PERIOD
    figures = {"pump_sense_mv": 1e3 * measure.window_mean(time, data["v(vdd)"] - data["v(xcp.sense)"], first_time,
                                                          last_time),
               "pump_vd_mv": measure.window_mean(time, vd, first_time, last_time)}
    scale = 1 + dda_gain * ((edges[:-1] + edges[1:]) / 2 - figures["pump_vd_mv"]) / figures["pump_sense_mv"]
    figures.update(pump_table(errors, np.diff(edges) / scale, up, dn, window))
    figures["pump_ck_hz"] = clock_hz(time, data["v(ck)"], vdd / 2, first_time, last_time)
    figures["pump_common_mv"] = 1e3 * measure.window_mean(time, (data["v(capp)"] + data["v(capn)"]) / 2, first_time,
                                                          last_time)
    figures["pump_capn_mv"] = pump_capn_mv(folder)
    return figures


def pump_capn_mv(folder):
    """capn - vctrl (mV) over the last ck period of the pump run's settling, at zero error, where the
    PFD's drive holds the common mode as the loop's does in lock. The larger errors lift it by up to
    10 mV for a few periods."""
    data = spice.read_raw(folder / "pump.raw")
    start = PUMP_START - PERIOD / 2 + PERIOD * (SETTLE_CYCLES - BLOCK)
    return 1e3 * measure.window_mean(data["time"], data["v(capn)"] - data["v(vctrl)"], start,
                                     start + BLOCK * PERIOD)


def clock_hz(time, wave, level, start, stop):
    """Frequency of a clock from its rises through level between start and stop."""
    rises = measure.crossings(time, wave, level, True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise spice.SimulationError(f"the clock rose {rises.size} times in the window, three are needed")
    periods = np.diff(rises)
    if np.ptp(periods) > 0.01 * np.mean(periods):
        raise spice.SimulationError("the clock's periods differ by more than 1 % over the window")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def pump_table(errors, steps, up, dn, window):
    """The step of capp - capn (mV) at each span error of the window, from the step, the span error (s)
    and the UP and DN widths (ps) of every cycle; the PFD's widths at zero error; and the late and early
    gains a ps between zero and 10 ps, kept to compare. The trend is that of the zero-error cycles, and
    the table reads at the middle of the window."""
    errors, steps, up, dn = (np.asarray(values, dtype=float) for values in (errors, steps, up, dn))
    if not errors.shape == steps.shape == up.shape == dn.shape or not np.all(np.isfinite(steps)):
        raise spice.SimulationError("the pump's steps, errors and widths do not pair up")
    if np.any(up[window] == 0) or np.any(dn[window] == 0):
        raise spice.SimulationError("the PFD skipped a pulse inside the measured window")
    picoseconds = np.round(1e12 * errors, 6)
    levels = np.unique(picoseconds[window])
    if not (levels[0] < 0 < levels[-1] and 0 in levels):
        raise spice.SimulationError("the window needs cycles late, early and at zero error")

    # The trend comes from the zero-error cycles alone: within the largest errors' periods the step also
    # follows the ck phase and capp - capn, which would pass for a trend.
    cycles = np.arange(errors.size) - np.arange(errors.size)[window].mean()
    zero = window & (picoseconds == 0)
    trend = np.polyfit(cycles[zero], steps[zero], 1)[0] if zero.sum() > 1 else 0.0
    table = np.array([np.mean((steps - trend * cycles)[window & (picoseconds == level)]) for level in levels])
    if np.any(np.diff(table) <= 0):
        raise spice.SimulationError("the pump's step does not rise with the span error: "
                                    + ", ".join(f"{level:g} ps {step:.4f} mV" for level, step in zip(levels, table)))
    at = dict(zip(levels, table))
    figures = {"pump_error_ps": [float(level) for level in levels], "pump_step_mv": [float(step) for step in table],
               "pump_drift_pct": float(100 * trend * window.sum() / (at.get(10.0, table[-1]) - at[0.0])),
               "pfd_reset_ps": float(np.mean(dn[zero])), "pfd_offset_ps": float(np.mean(up[zero] - dn[zero]))}
    if 10.0 in at and -10.0 in at:
        figures["pump_up_mv_per_ps"] = float((at[10.0] - at[0.0]) / 10)
        figures["pump_dn_mv_per_ps"] = float((at[0.0] - at[-10.0]) / 10)
    if abs(figures["pump_drift_pct"]) > DRIFT_LIMIT_PCT:
        raise spice.SimulationError(f"the pump's charge a pulse moved {figures['pump_drift_pct']:.1f} % over a "
                                    "window, so its reference had not settled")
    return figures


# PFD

def pfd_deck(header, text):
    sources = []
    for node, delay in (("ref", 300e-12), ("fb", 300e-12 + PERIOD)):
        sources += [f"vs{node} s{node} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:g})",
                    f"xd1{node} 0 vbench s{node} d{node} INVx2_ASAP7_75t_L",
                    f"xd2{node} 0 vbench d{node} {node} INVx4_ASAP7_75t_L"]
    sources += [f"vens sen 0 pwl(0 0 {PFD_ENABLE:.6e} 0 {PFD_ENABLE + EDGE:.6e} {{vdd}})",
                "xe1 0 vbench sen een INVx2_ASAP7_75t_L", "xe2 0 vbench een en INVx2_ASAP7_75t_L",
                "xpfd ref fb en up upb dn dnb early vdd 0 pfd"]
    sources += [f"c{net} {net} 0 0.5f" for net in ("up", "upb", "dn", "dnb")] + ["cearly early 0 0.3f"]
    stop = 300e-12 + (PFD_CYCLES + 1) * PERIOD
    analysis = f"tran 2p {stop:.6e} 0 2p uic"
    return deck(header, text, "pfd", "\n".join(sources), analysis, "v(ref) v(en) v(up) v(dn) v(xpfd.rstb) v(vdd)")


def pfd_figures(folder):
    data = spice.read_raw(folder / "pfd.raw")
    time = data["time"]
    level = float(np.median(data["v(vdd)"])) / 2
    refs = measure.crossings(time, data["v(ref)"], level, True)
    # the run starts from rest, so en and the reset glitch at time zero
    enabled = measure.crossings(time, data["v(en)"], level, True)
    enabled = enabled[enabled > PFD_ENABLE / 2]
    released = measure.crossings(time, data["v(xpfd.rstb)"], level, True)
    released = released[released > enabled[0]] if enabled.size else released[:0]
    if released.size == 0:
        raise spice.SimulationError("the PFD's reset is never released")
    release = released[0] - refs[refs < released[0]][-1]
    ups = np.array(list(zip(measure.crossings(time, data["v(up)"], level, True),
                            measure.crossings(time, data["v(up)"], level, False))))
    dns = np.array(list(zip(measure.crossings(time, data["v(dn)"], level, True),
                            measure.crossings(time, data["v(dn)"], level, False))))
    settled = refs[-5:-1]
    up_width, dn_width = [], []
    for edge in settled:
        up = ups[(ups[:, 0] > edge - PERIOD / 2) & (ups[:, 0] < edge + PERIOD / 2)] if ups.size else ups
        dn = dns[(dns[:, 0] > edge - PERIOD / 2) & (dns[:, 0] < edge + PERIOD / 2)] if dns.size else dns
        if len(up) != 1 or len(dn) != 1:
            raise spice.SimulationError("the PFD did not give one UP and one DN pulse a cycle")
        up_width.append(up[0, 1] - up[0, 0])
        dn_width.append(dn[0, 1] - dn[0, 0])
    up_width, dn_width = np.array(up_width), np.array(dn_width)
    # The pump run reads the widths that the model uses, with the PFD driven as in the core; these are
    # kept to compare.
    return {"pfd_run_reset_ps": 1e12 * float(np.mean((up_width + dn_width) / 2)),
            "pfd_run_offset_ps": 1e12 * float(np.mean(up_width - dn_width)),
            "pfd_release_ps": 1e12 * float(release)}


# SAMPLING INSTANT

def timing_deck(header, text):
    """t0 through the divider's d2s and div4 onto 17 samplers, each reading its own tap that crosses a
    known time after t0; the first sampler that reads 0 marks the sampling instant."""
    start = 200e-12
    body = [tap_source("t0", start), "xd2s t0p t0n divck vdd 0 d2s", "xdiv divck clk_div4 vdd 0 div4",
            "cck clk_div4 0 2f"]
    saved = ["v(t0p)", "v(t0n)", "v(divck)", "v(clk_div4)", "v(vdd)"]
    for index, delay in enumerate(PROBE_DELAYS):
        body += [tap_source(f"p{index}", start + delay), f"xs{index} p{index}p p{index}n clk_div4 q{index} vdd 0 sampler",
                 f"cq{index} q{index} 0 0.3f"]
        saved += [f"v(p{index}p)", f"v(p{index}n)", f"v(q{index})"]
    stop = start + TIMING_CYCLES * PERIOD
    # Against a 2 ps ceiling, 4 ps moved the sampling instant by under 0.003 ps and the d2s and clk_div4
    # delays by under 0.1 ps, with a fifth fewer time points (tt, ss, ff).
    return deck(header, text, "timing", "\n".join(body), f"tran 2p {stop:.6e} 0 4p uic", " ".join(saved))


def timing_figures(folder):
    return sampling_instant(spice.read_raw(folder / "timing.raw"))


def sampling_instant(data):
    """The sampling instant, clk_div4 after t0 and the divider's d2s delay, read at the last clk_div4
    rise after the first whose samplers have decided within the run."""
    time = data["time"]
    level = float(np.median(data["v(vdd)"])) / 2
    t0 = measure.differential_edges(time, data["v(t0p)"], data["v(t0n)"])
    clocks = measure.crossings(time, data["v(clk_div4)"], level, True)[1:]
    clocks = clocks[clocks + 0.45 * CK_DIV4 < time[-1]]
    if clocks.size == 0:
        raise spice.SimulationError("clk_div4 did not rise twice within the run")
    last = clocks[-1]
    before = t0[t0 < last][-1]
    ck_delay = last - before
    d2s = measure.crossings(time, data["v(divck)"], level, True)
    d2s_delay = d2s[d2s > before][0] - before
    offsets, readings = [], []
    for index in range(len(PROBE_DELAYS)):
        crossing = measure.differential_edges(time, data[f"v(p{index}p)"], data[f"v(p{index}n)"])
        offsets.append(crossing[crossing > before - 10e-12][0] - before)
        readings.append(np.interp(last + 0.45 * CK_DIV4, time, data[f"v(q{index})"]) > level)
    offsets, readings = np.array(offsets), np.array(readings)
    flips = np.nonzero(readings[:-1] & ~readings[1:])[0]
    if flips.size != 1 or np.any(readings[flips[0] + 1:]) or not np.all(readings[:flips[0] + 1]):
        raise spice.SimulationError(f"the samplers read {readings.astype(int)} along the probe taps")
    instant = (offsets[flips[0]] + offsets[flips[0] + 1]) / 2
    return {"sample_delay_ps": 1e12 * float(instant), "clk_div4_after_t0_ps": 1e12 * float(ck_delay),
            "d2s_delay_ps": 1e12 * float(d2s_delay)}


# OUTPUT PATH

def output_deck(header, text):
    start = 200e-12
    changes = [start + index * DCC_CYCLES * PERIOD - 0.3 * PERIOD for index in range(len(DCC_CODES))]
    changes[0] = 0.0
    fanout = "\n".join(f"xfan{k} 0 vbench strobe fan{k} INVx2_ASAP7_75t_L" for k in range(16))
    body = [tap_source("tap", start), "xd2s tapp tapn dccin vdd 0 d2s",
            decks.code_steps(DCC_CODES, changes, 5, net="c"),
            f"vvctrl vctrl 0 {{vdd-{TAP_SWING}}}", "xbias vctrl vbn vdd 0 rbias",
            "xdcc dccin dccout c0 c1 c2 c3 c4 vbn vdd 0 dcc", "voe oe 0 {vdd}",
            "xobuf dccout oe strobe strobe_b vdd 0 obuf", "xsense strobe strobe_b avgp avgn 0 dcsense",
            fanout, "cfanwire strobe 0 10f", ".ic v(avgp)={vdd/2} v(avgn)={vdd/2}"]
    stop = start + len(DCC_CODES) * DCC_CYCLES * PERIOD
    # With a 1 ps ceiling this run took 23 to 32 CPU-seconds, with 2 ps 45 to 47 (tt and ss).
    return deck(header, text, "output", "\n".join(body), f"tran 1p {stop:.6e} 0 3p",
                "v(tapp) v(tapn) v(strobe) v(vdd)", ".options method=trap gminsteps=0")


def output_figures(folder):
    data = spice.read_raw(folder / "output.raw")
    time = data["time"]
    level = float(np.median(data["v(vdd)"])) / 2
    start = 200e-12
    tap = data["v(tapp)"] - data["v(tapn)"]
    shift = {}
    for index, code in enumerate(DCC_CODES):
        first = start + (index * DCC_CYCLES + 1.6) * PERIOD
        last = start + ((index + 1) * DCC_CYCLES - 0.4) * PERIOD
        strobe = measure.duty_cycle(time, data["v(strobe)"], level, first, last)
        tap_duty = measure.duty_cycle(time, tap, 0.0, first - 0.3 * PERIOD, last - 0.3 * PERIOD)
        shift[code] = 100 * (strobe - tap_duty)
    codes = sorted(shift)
    return {"dcc_codes": codes, "dcc_shift_pct": [float(shift[code]) for code in codes]}


def averager_deck(header, text):
    body = "vstrobe strobe 0 pwl(0 0 10p {vdd})\nvstrobeb strobe_b 0 0\nxsense strobe strobe_b avgp avgn 0 dcsense"
    return deck(header, text, "averager", body, f"tran 0.1n {AVERAGER_STEP:.4e} 0 0.5n", "v(avgp) v(vdd)")


def averager_figures(folder):
    data = spice.read_raw(folder / "averager.raw")
    vdd = float(np.median(data["v(vdd)"]))
    rises = measure.crossings(data["time"], data["v(avgp)"], vdd * (1 - math.exp(-1)), True)
    if rises.size == 0:
        raise spice.SimulationError("the averager did not reach 63 % within the run")
    return {"averager_tau_ns": 1e9 * float(rises[0])}


def comparator_deck(header, text):
    half = CMP_DECISIONS * CK_DIV4 / 2
    level = [-CMP_SPAN, CMP_SPAN, -CMP_SPAN]
    times = [0, half, 2 * half]
    plus = " ".join(f"{when:.6g} {{vdd/2+{value / 2:.6g}}}" for when, value in zip(times, level))
    minus = " ".join(f"{when:.6g} {{vdd/2-{value / 2:.6g}}}" for when, value in zip(times, level))
    body = f"""vck cks 0 pulse(0 {{vdd}} 0.3n {EDGE:g} {EDGE:g} {CK_DIV4 / 2 - EDGE:.4e} {CK_DIV4:.4e})
xd1ck 0 vbench cks dck INVx2_ASAP7_75t_L
xd2ck 0 vbench dck ck INVx4_ASAP7_75t_L
vswap swap 0 0
vinp avgp 0 pwl({plus})
vinn avgn 0 pwl({minus})
xcmp avgp avgn swap ck q vdd 0 cmp
cq q 0 1f"""
    # A 10 ps ceiling gave the same 23 decisions as 5 ps in half the CPU time (tt).
    return deck(header, text, "cmp", body, f"tran 2p {2 * half:.6g} 0 10p", "v(ck) v(q) v(avgp) v(avgn) v(vdd)",
                ".options method=trap gminsteps=0")


def comparator_figures(folder):
    data = spice.read_raw(folder / "cmp.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    edges = measure.crossings(time, data["v(ck)"], vdd / 2, True)
    difference = data["v(avgp)"] - data["v(avgn)"]
    inputs, decided = [], []
    for edge in edges[edges < time[-1] - CK_DIV4]:
        inputs.append(float(np.interp(edge - 5e-12, time, difference)))
        decided.append(float(np.interp(edge + 0.9 * CK_DIV4, time, data["v(q)"])) > vdd / 2)
    inputs, decided = np.array(inputs), np.array(decided)
    flips = [0.5 * (inputs[k] + inputs[k - 1]) for k in range(1, len(inputs)) if decided[k] != decided[k - 1]]
    if len(flips) != 2 or decided[0] or not decided[np.argmax(inputs)]:
        raise spice.SimulationError(f"the comparator did not flip once on each ramp ({len(flips)} flips)")
    return {"cmp_offset_mv": 1e3 * float(np.mean(flips))}


# ALL RUNS

GROUPS = [[0, 1], [2, 3], [4, 5], [6, 7]]


# node shunts tried in turn where the deck's own finds no operating point, as in the line bench
SHUNT = "rshunt=1e9"
OTHER_SHUNTS = ("rshunt=4e8", "rshunt=3e8", "rshunt=5e8", "rshunt=2e9")


def run_deck(body, folder, name):
    """A deck that fails after source stepping alone is run again with gmin stepping first, and then
    with each of the other node shunts. The DDA's DC deck that still fails under its tight tolerances is
    run again under ngspice's own, then on a grid moved by 0.25 or 0.5 mV and with a 1 GOhm node shunt,
    since its sweep can stop on a comparator's steep step. preset_figures still refuses a curve that
    stands still at any step."""
    tries = [body]
    if SOURCE_STEPPING in body:
        tries.append(body.replace(SOURCE_STEPPING, ""))
    if SHUNT in body:
        tries += [tries[-1].replace(SHUNT, shunt) for shunt in OTHER_SHUNTS]
    if DDA_DC_TOLERANCES in body:
        tries.append(tries[-1].replace(DDA_DC_TOLERANCES, ""))
        loose = tries[-1]
        tries += [loose.replace(DDA_SWEEP, f"dc vd {-0.12 + shift:.5f} 0.12 0.001") for shift in DDA_SWEEP_SHIFTS]
        tries.append(loose.replace(".options method=trap", f".options method=trap {SHUNT}"))
    for index, text in enumerate(tries):
        try:
            return spice.run(text, folder, name, niceness=0)
        except spice.SimulationError as error:
            if index == len(tries) - 1:
                raise
            print(f"{name}: {str(error)[:100]}; run again with other solver settings", file=sys.stderr)


def run_all(folder, header=None, text=None):
    """Every block run at the corner of the header, at most WORKERS ngspice processes at once. The DDA's
    decks hold capn where the pump run's does, so they follow it. They run at the priority of the loop
    bench's main run, which waits for them, as do the model and mismatch benches (areastrobe/spice.py). Returns the model's parameters as a
    dict, and the figures used to check the line against its bench."""
    header = header or spice.header_text()
    text = text or netlist()
    vdd = spice.corner_value(header, "vdd")
    # Two bands a deck: with bands 4 to 7 in one deck the transient crawled from its first time point
    # (tt), while each pair of them ran.
    jobs = {"pump": pump_deck(header, text, vdd)}
    jobs.update({f"chain{index}": chain_deck(header, text, bands, f"chain{index}")[0]
                 for index, bands in enumerate(GROUPS)})
    jobs.update({"preset": preset_deck(header, text, vdd), "pfd": pfd_deck(header, text),
                 "timing": timing_deck(header, text), "output": output_deck(header, text),
                 "averager": averager_deck(header, text), "cmp": comparator_deck(header, text)})
    with ThreadPoolExecutor(WORKERS) as pool:
        running = {name: pool.submit(run_deck, body, folder, name) for name, body in jobs.items()}
        running["pump"].result()
        offset = 1e-3 * pump_capn_mv(folder)
        running.update({name: pool.submit(run_deck, body, folder, name)
                        for name, body in dda_decks(header, text, offset).items()})
        for job in running.values():
            job.result()
    return analyse(folder, vdd)


def analyse(folder, vdd):
    figures, dda_curve = dda_figures(folder)
    rises = decks.clock_edges(PERIOD, RAMP_START + 2 * RAMP_CYCLES + 1)
    points, lags = {}, {}
    for index, bands in enumerate(GROUPS):
        points.update(chain_points(folder, f"chain{index}", bands, rises))
        lags.update(chain_lags(folder, f"chain{index}", bands, rises))
    table, fit_error = span_table(points, dda_curve)
    figures["ref_lag_ps"] = ref_lag(lags, table)
    figures.update(pump_figures(folder, vdd, figures["dda_gain"]))
    figures.update(preset_figures(folder, dda_curve))
    figures.update(pfd_figures(folder))
    figures.update(timing_figures(folder))
    figures.update(output_figures(folder))
    figures.update(averager_figures(folder))
    figures.update(comparator_figures(folder))
    figures["vd_mv"] = [float(value) for value in VD_GRID_MV]
    figures["span_ps"] = [[float(value) for value in row] for row in table]
    figures["vdd"] = vdd
    checks = line_check(table, figures, dda_curve)
    checks["span_scatter_ps"] = fit_error
    return figures, checks


def line_check(table, figures, dda_curve):
    """The figures that the line bench prints, from the table, to hold the short chain against it."""
    vd, vctrl = dda_curve
    slow, fast = figures["rail_slow_mv"], figures["rail_fast_mv"]
    levels = np.linspace(slow, fast, 3)
    spans = [np.interp(levels, VD_GRID_MV, row) for row in table]
    middle = [np.interp(0.0, VD_GRID_MV, row) for row in table]
    band = int(np.argmin([abs(value - PERIOD * 1e12) for value in middle]))
    slope = np.polyfit(1e3 * np.interp(levels * 1e-3, vd, vctrl), spans[band], 1)[0]
    return {"span_fast_ps": float(spans[0][-1]), "span_slow_ps": float(spans[7][0]), "line_lock_band": band,
            "kdl_ps_per_mv": float(abs(slope)), "overlap_pct": measure.least_overlap(spans)}
