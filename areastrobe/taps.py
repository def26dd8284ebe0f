"""Tap edges of line cells for the block benches: the band and control that put a cell's delay at T/16,
and periodic replays of recorded taps."""

import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from areastrobe import decks, measure, spice

# subcircuits that the tap drive needs besides the loads of each bench
CELLS = ("dcell", "rbias", "dda")
BANDS = tuple(range(8))
TAP_SWING = 0.40

# CONTROL
# Levels of capp - capn, inside the rail trips (about -48 and +50 mV), read into vctrl through the DDA's
# DC curve with capn held at vctrl, as the line bench reads its spans. The middle of the control range
# is capp - capn = 0. At ss band 0 reaches T/16 of 2.0 GHz only at +41 mV, so the levels reach 45 mV.
LEVELS = (-0.045, -0.0225, 0.0, 0.0225, 0.045)
MIDDLE = 0.0
SWEEP = (-0.05, 0.05, 0.005)
VCTRL_GATES = 20

# CALIBRATION RUN
# Each band has a receiver on its own clock drivers, a first cell, the cell under test and the next cell,
# as the line has the receiver ahead of cell 0. The first cell's tap stands for t0 and carries two d2s;
# the tested cell's tap stands for t1. Both carry a sampler, the
# wire and a multiplexer input, as in core.sp.
PERIOD = 625e-12
START = 100e-12
# A level starts 0.3 T after a clock rise, once that rise has passed the tested cell, and its own rise
# comes 0.7 T later. With 0.3 T between the step and the rise, the delay came out 0.7 % short of the
# settled one (ff). With 0.7 T, band 1 read 39.06 ps at the vctrl where a run held there gave 39.01 ps
# (tt), which includes the interpolation between levels.
STEP_PHASE = 0.3
CALIBRATION_STEP = 5e-12
SELECT = 8
# Against ngspice's own tolerances these let a stiff vctrl source through its first time steps, where the
# default stopped at 5 fs with the time step too small (tt).
TOLERANCES = "reltol=5e-3 abstol=1e-9 vntol=1e-4"
SHUNTS = (4e8, 3e8, 5e8, 1e9)

# REPLAY
# A recorded period must close on itself within this much, or the run had not settled.
CLOSURE = 5e-3
# Around each crossing the duty warp keeps this much of the recorded edge unchanged.
EDGE_SPAN = 1 / 8


Drive = namedtuple("Drive", "band vctrl vd")


class TapError(ValueError):
    pass


def require(netlist, cells):
    """The netlist must hold every subcircuit that the tap drive needs."""
    found = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    missing = [cell for cell in cells if cell.lower() not in found]
    if missing:
        raise spice.SimulationError(f"the netlist holds no {', '.join(missing)}, which drive the taps")


# CONTROL CURVE

def control_deck(header, netlist):
    """The dda on a sweep of capp - capn with capn held at vctrl, as the pump's common-mode loop holds it,
    and the line's triode-load gates on vctrl."""
    gates = "\n".join(f"Ngate{k} gates vctrl vdd vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 "
                      f"psej=1.15e-07 pdej=1.15e-07" for k in range(VCTRL_GATES))
    first, last, step = SWEEP
    return f"""* areastrobe tap drive: control curve
{header}
{netlist}
.options method=trap gminsteps=0
vdd vdd 0 {{vdd}}
vd vd 0 0
bcapn capn 0 v=v(vctrl)
bcapp capp 0 v=v(vctrl)+v(vd)
xdda capp capn vctrl rail vdd 0 dda
vgates vdd gates 0.2
{gates}
.nodeset v(vctrl)={{vdd-{TAP_SWING}}}
.control
save v(vd) v(vctrl) v(rail) v(vdd)
dc vd {first} {last + step / 2} {step}
write control.raw
.endc
.end
"""


def control_curve(data):
    """(vd, vctrl, rail high) of the control sweep."""
    vd = np.asarray(data["v(vd)"], dtype=float)
    vctrl = np.asarray(data["v(vctrl)"], dtype=float)
    vdd = float(np.median(data["v(vdd)"]))
    rail = np.asarray(data["v(rail)"], dtype=float) > vdd / 2
    if vd.size < 3 or vctrl.shape != vd.shape or not np.all(np.isfinite(vctrl)) or np.any(np.diff(vd) <= 0):
        raise TapError("the control sweep is garbled")
    if not vd[0] <= MIDDLE <= vd[-1] or rail[int(np.argmin(np.abs(vd - MIDDLE)))]:
        raise TapError("rail is high at the middle of the control range")
    return vd, vctrl, rail


def control_at(curve, vd, held=True):
    """vctrl at capp - capn = vd, which must lie on the sweep. Where held, rail must be low on both sides,
    as the loop cannot hold the line beyond a trip."""
    points, vctrl, rail = curve
    if not points[0] <= vd <= points[-1]:
        raise TapError(f"capp - capn of {vd * 1e3:.1f} mV lies outside the control sweep")
    index = int(np.clip(np.searchsorted(points, vd), 1, points.size - 1))
    if held and (rail[index - 1] or rail[index]):
        raise TapError(f"rail is high at capp - capn of {vd * 1e3:.1f} mV, where the loop cannot hold")
    return float(np.interp(vd, points, vctrl))


# BAND AND CONTROL

def bias(band, vctrl):
    """A fixed vctrl with its own rbias, and the band bits, for cells written by cell()."""
    lines = [f"vtapctrl tapctrl 0 {vctrl:.5f}", "xtaprbias tapctrl tapvbn vdd 0 rbias"]
    lines += [f"vtap{bit} tap{bit} 0 {{vdd*{level}}}" for bit, level in decks.band_bits(band).items()]
    return "\n".join(lines)


def cell(name, source, tap):
    """A line cell from the differential node pair source to tap, on the bias of bias()."""
    return f"x{name} {source}p {source}n {tap}p {tap}n tapctrl tapvbn tapb0 tapb1 tapb2 vdd 0 dcell"


def wire(tap):
    return "\n".join(f"cwire{tap}{side} {tap}{side} 0 {{0.15f*wire_scale}}" for side in "pn")


def end_load(tap):
    """The gate load and wire that line.sp hangs on the last cell's outputs."""
    return "\n".join([f"Nend{tap}{side} 0 {tap}{side} 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 "
                      f"psej=3.04e-07 pdej=3.04e-07" for side in "pn"] + [wire(tap)])


def multiplexer(inputs, select=SELECT):
    """A tgmux whose inputs are the taps named, the rest held at the levels of a settled tap, with the
    load-only input on vdd, into the output d2s."""
    names = list(inputs)
    if len(names) > 16:
        raise TapError("the multiplexer has 16 selectable inputs")
    lines = []
    for index in range(len(names), 16):
        lines += [f"vidle{index}p idle{index}p 0 {{vdd}}", f"vidle{index}n idle{index}n 0 {{vdd-{TAP_SWING}}}"]
        names.append(f"idle{index}")
    lines.append(decks.controls({f"muxsel{bit}": select >> bit & 1 for bit in range(4)}))
    lines.append("xmux " + " ".join(f"{name}p" for name in names) + " vdd\n+ " + " ".join(f"{name}n" for name in names)
                 + " vdd\n+ muxsel0 muxsel1 muxsel2 muxsel3 muxp muxn vdd 0 tgmux")
    lines.append("xmuxout muxp muxn muxck vdd 0 d2s")
    return "\n".join(lines)


def level_times(count):
    """Start of each calibration level and the clock rise that measures it."""
    starts = [0.0] + [START + (index + STEP_PHASE) * PERIOD for index in range(1, count)]
    return starts, [START + (index + 1) * PERIOD for index in range(count)]


def calibration_deck(header, netlist, controls, shunt=SHUNTS[0], tolerances=TOLERANCES):
    """Every band's receiver, first cell, tested cell and next cell, on the vctrl of each level in turn."""
    starts, measured = level_times(len(controls))
    rises = decks.clock_edges(PERIOD, len(controls) + 1, start=START)
    points = []
    for index, (start, level) in enumerate(zip(starts, controls)):
        if index:
            points.append(f"{start:.6e} {controls[index - 1]:.5f}")
        points.append(f"{start + (20e-12 if index else 0):.6e} {level:.5f}")
    lines = [f"vtapctrl tapctrl 0 pwl({' '.join(points)})", "xtaprbias tapctrl tapvbn vdd 0 rbias",
             "vsampleck sampleck 0 0"]
    inputs = []
    for band in BANDS:
        lines.append(decks.clock_drivers(rises, PERIOD, positive=f"ck{band}p", negative=f"ck{band}n"))
        lines += [f"vband{band}{bit} band{band}{bit} 0 {{vdd*{level}}}"
                  for bit, level in enumerate(decks.band_bits(band).values())]
        bits = f"tapctrl tapvbn band{band}0 band{band}1 band{band}2 vdd 0 dcell"
        lines += [f"xreceiver{band} ck{band}p ck{band}n x{band}p x{band}n {bits}", wire(f"x{band}"),
                  f"xfirst{band} x{band}p x{band}n r{band}p r{band}n {bits}",
                  f"xtested{band} r{band}p r{band}n a{band}p a{band}n {bits}",
                  f"xnext{band} a{band}p a{band}n e{band}p e{band}n {bits}", end_load(f"e{band}"),
                  f"xdivider{band} r{band}p r{band}n divck{band} vdd 0 d2s"]
        for tap in (f"r{band}", f"a{band}"):
            lines += [f"xsample{tap} {tap}p {tap}n sampleck q{tap} vdd 0 sampler",
                      f"xd2s{tap} {tap}p {tap}n ck{tap} vdd 0 d2s", wire(tap)]
            inputs.append(tap)
    lines.append(multiplexer(inputs))
    saved = " ".join(f"v({tap}{band}{side})" for band in BANDS for tap in "ra" for side in "pn")
    stop = measured[-1] + 0.35 * PERIOD
    return f"""* areastrobe tap drive: calibration
{header}
{netlist}
.options method=trap rshunt={shunt:.0e} klu gminsteps=0 {tolerances}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{chr(10).join(lines)}
.control
save {saved}
tran {CALIBRATION_STEP:.3e} {stop:.6e} 0 {CALIBRATION_STEP:.3e}
write calibration.raw
.endc
.end
"""


def cell_delays(data, count):
    """Rising delay of every band's tested cell at each of count levels (s), band by band."""
    time = data["time"]
    _, measured = level_times(count)
    delays = np.zeros((len(BANDS), count))
    for band in BANDS:
        first = measure.differential_edges(time, data[f"v(r{band}p)"], data[f"v(r{band}n)"])
        tested = measure.differential_edges(time, data[f"v(a{band}p)"], data[f"v(a{band}n)"])
        for index, rise in enumerate(measured):
            start = first[(first > rise) & (first < rise + PERIOD / 2)]
            if start.size != 1:
                raise TapError(f"band {band}: the first cell does not rise once after the clock at {rise:g} s")
            end = tested[(tested > start[0]) & (tested < start[0] + PERIOD / 4)]
            if end.size != 1:
                raise TapError(f"band {band}: the tested cell does not rise once within T/4 of its input")
            delays[band, index] = end[0] - start[0]
    return delays


def choose(levels, delays, period):
    """The band whose cell delay at the middle level lies nearest T/16, and the capp - capn at which its
    delay is T/16, on a monotone cubic of log(delay) through the levels. The delay must fall as capp - capn
    rises, and T/16 must lie between the band's delays at the outer levels."""
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[1] != levels.size or levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise TapError("the delays do not match the levels")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise TapError("a cell delay is missing or not positive")
    if MIDDLE not in levels:
        raise TapError("no level lies at the middle of the control range")
    target = period / 16
    middle = int(np.nonzero(levels == MIDDLE)[0][0])
    band = int(np.argmin(np.abs(delays[:, middle] - target)))
    row = delays[band]
    if np.any(np.diff(row) >= 0):
        raise TapError(f"band {band}: the cell delay does not fall as capp - capn rises")
    if not row[-1] <= target <= row[0]:
        raise TapError(f"band {band} does not reach T/16 = {target * 1e12:.2f} ps between "
                       f"{levels[0] * 1e3:.0f} and {levels[-1] * 1e3:.0f} mV")
    curve = PchipInterpolator(levels, np.log(row))
    after = int(np.nonzero(row <= target)[0][0])
    low, high = levels[max(after - 1, 0)], levels[after]
    for _ in range(60):
        half = (low + high) / 2
        if curve(half) > np.log(target):
            low = half
        else:
            high = half
    return band, float((low + high) / 2)


def simulate(make, folder, name):
    """Run the deck that make(shunt, tolerances) writes with each node shunt in turn; a run whose time
    step collapses under the loose tolerances is run again with ngspice's own."""
    for shunt in SHUNTS:
        try:
            return spice.run_loose(lambda tolerances: make(shunt, tolerances), folder, name, TOLERANCES)
        except spice.OperatingPointError:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
    raise spice.OperatingPointError(f"{name}: no operating point with any shunt")


def calibrate(header, netlist, folder, frequencies):
    """The control curve and the calibration run: a Drive for each frequency, and the cell delays of
    every band at every level."""
    folder = Path(folder)
    spice.run(control_deck(header, netlist), folder, "control")
    curve = control_curve(spice.read_raw(folder / "control.raw"))
    controls = [control_at(curve, level, held=False) for level in LEVELS]
    simulate(lambda shunt, tolerances: calibration_deck(header, netlist, controls, shunt, tolerances), folder,
             "calibration")
    delays = cell_delays(spice.read_raw(folder / "calibration.raw"), len(LEVELS))
    drives = {}
    for frequency in frequencies:
        band, vd = choose(LEVELS, delays, 1 / frequency)
        drives[frequency] = Drive(band, control_at(curve, vd), vd)
    return drives, delays


def drive_figures(drives, delays):
    """Every band's cell delay at the middle level, and the band and control chosen at each frequency."""
    middle = LEVELS.index(MIDDLE)
    figures = {f"calibration_band{band}_middle_ps": float(delays[band, middle]) * 1e12 for band in BANDS}
    for frequency, drive in drives.items():
        tag = f"{frequency / 1e9:.1f}ghz".replace(".", "p")
        figures[f"tap_band_{tag}"] = drive.band
        figures[f"tap_vd_{tag}_mv"] = drive.vd * 1e3
        figures[f"tap_vctrl_{tag}_v"] = drive.vctrl
    return figures


# EDGES

def crossing_slope(time, positive, negative, rising=True):
    """Mean slope of positive - negative across its zero crossings in one direction (V/s, positive),
    from the two points on either side of each crossing."""
    time, (positive, negative) = measure._checked(time, positive, negative)
    difference = positive - negative
    if rising:
        index = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    else:
        index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if index.size == 0:
        raise measure.MeasureError("the tap never crosses in that direction")
    slopes = (difference[index + 1] - difference[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(slopes)))


def clean_start(rises, events, period, stop):
    """Start of the last whole period, a quarter period before a tap rise, that ends by stop and holds
    none of the events (the samplers' clock edges, whose kick the replays must not repeat every cycle)."""
    rises = np.asarray(rises, dtype=float)
    events = np.asarray(events, dtype=float)
    for rise in rises[::-1]:
        start = rise - period / 4
        if start + period <= stop and not np.any((events >= start) & (events < start + period)):
            return float(start)
    raise TapError("no whole period of the tap is free of the samplers' clock edges")


# REPLAY

def period_window(time, positive, negative, start, period):
    """One period of a recorded tap from start: (phase from 0 to period, positive, negative), whose last
    point repeats the first. A tap that does not close on itself within CLOSURE raises."""
    time, (positive, negative) = measure._checked(time, positive, negative)
    if start < time[0] or start + period > time[-1]:
        raise TapError("the recording does not hold the period asked for")
    inside = (time > start) & (time < start + period)
    phase = np.concatenate([[0.0], time[inside] - start, [period]])
    sides = []
    for values in (positive, negative):
        first, last = np.interp([start, start + period], time, values)
        if abs(last - first) > CLOSURE:
            raise TapError(f"the recorded tap moved {abs(last - first) * 1e3:.1f} mV over one period")
        sides.append(np.concatenate([[first], values[inside], [first]]))
    return phase, sides[0], sides[1]


def rescaled(values, swing):
    """A recorded side scaled about its high level to the given swing."""
    high, low = float(np.max(values)), float(np.min(values))
    if not high - low > 0.05:
        raise TapError("the recorded tap has no swing")
    return high - (high - values) * swing / (high - low)


def warped(phase, positive, negative, duty, period):
    """The recorded period with its falling crossing moved to give the duty asked for. Each edge keeps its
    shape within EDGE_SPAN of a period of its crossing, and the levels between them stretch."""
    rises = measure.crossings(phase, positive - negative, 0.0, True)
    falls = measure.crossings(phase, positive - negative, 0.0, False)
    if rises.size != 1 or falls.size != 1:
        raise TapError("a recorded period must cross once each way")
    rise, fall = float(rises[0]), float(falls[0])
    high = (fall - rise) % period
    shift = duty * period - high
    span = EDGE_SPAN * period
    if min(high + shift, period - high - shift) < 3 * span:
        raise TapError(f"a duty of {duty:.2f} leaves too little level between the edges")
    # anchors in phase after the rise: the rise's edge, the fall's edge moved by shift, one period on
    before = np.array([-span, span, high - span, high + span, period - span, period + span])
    after = before + np.array([0, 0, shift, shift, 0, 0])
    moved = (np.interp((phase - rise) % period, before, after) + rise) % period
    order = np.argsort(moved)
    moved, positive, negative = moved[order], positive[order], negative[order]
    keep = np.concatenate([[True], np.diff(moved) > 1e-16])
    moved, positive, negative = moved[keep], positive[keep], negative[keep]
    first_p, first_n = np.interp(0.0, moved, positive, period=period), np.interp(0.0, moved, negative, period=period)
    return (np.concatenate([[0.0], moved[moved > 0], [period]]), np.concatenate([[first_p], positive[moved > 0], [first_p]]),
            np.concatenate([[first_n], negative[moved > 0], [first_n]]))


def replay(name, window, crossing, period, swing=None, duty=None):
    """B sources that put a recorded period back on the nodes {name}p and {name}n, repeating from time
    zero with a rising crossing at crossing. swing rescales both sides and duty moves the falling
    crossing. A B source's pwl sets no time-step breakpoints, where a V source's would cut the step at
    every point."""
    phase, positive, negative = (np.asarray(values, dtype=float) for values in window)
    if swing is not None:
        positive, negative = rescaled(positive, swing), rescaled(negative, swing)
    if duty is not None:
        phase, positive, negative = warped(phase, positive, negative, duty, period)
    rises = measure.crossings(phase, positive - negative, 0.0, True)
    if rises.size != 1:
        raise TapError("a recorded period must rise once")
    shift = crossing - float(rises[0])
    argument = f"(time-({shift:.6e}))-{period:.6e}*floor((time-({shift:.6e}))/{period:.6e})"
    lines = []
    for side, values in (("p", positive), ("n", negative)):
        points = ", ".join(f"{moment:.6e}, {value:.6f}" for moment, value in zip(phase, values))
        lines.append(f"breplay{name}{side} {name}{side} 0 v=pwl({argument}, {points})")
    return "\n".join(lines)
