import json
import re
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from areastrobe import decks, measure, spice
from model.analysis import closed_loop

ROOT = spice.ROOT
BAND = (10e3, 800e6)
SPECTRUM = "dec 20 1e3 2e10"
TAP = 15
CELLS = 16

# CHAIN OF THE KICK RUNS
# cell0 takes the CMOS clock and cell2's output is kicked. t4 is timed, two cells on, because a kick after
# t3 has crossed still moves the rest of t3's edge. cell5 is the dummy load on t4.
CHAIN = 5
KICKED = 2
TIMED = 4
START_CYCLES = 2
BASE_CYCLES = 4  # one period of the samplers' clock, whose kickback repeats every fourth edge
LEVEL_CYCLES = 1
CONTROL_STEP = 5e-3
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 4e-12
# kick phases against the kicked tap's own crossing: dense while the edge is in flight, sparse elsewhere
KICK_PHASES = 1e-12 * np.concatenate([[-190, -104, -88, -72], np.arange(-56, 57, 8), [80, 170]])
SUBCIRCUITS = ["dcell", "rbias", "dda", "cp", "pfd", "d2s", "sampler", "tgmux",
               "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]


class NoiseError(spice.SimulationError):
    pass


# SPECTRA AND SHAPING

def band_rms(frequency, density, low=BAND[0], high=BAND[1]):
    """rms of a one-sided power density (unit^2/Hz) from low to high, trapezoid on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseError("a spectrum needs two or more points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("spectrum frequencies must be positive and increasing")
    if np.any(density < 0):
        raise NoiseError("a power density is negative")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 4000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.sqrt(np.trapezoid(values, grid)))


def folded(frequency, density, rate, grid):
    """The density seen by a sequence sampled at rate: every alias of the continuous density added onto
    grid (0 to rate/2). The density is taken as zero above its last frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    total = np.zeros_like(grid)
    logs = np.log(np.maximum(density, 1e-300))
    for alias in range(int(frequency[-1] // rate) + 2):
        for image in (alias * rate + grid, alias * rate - grid):
            inside = (image > 0) & (image <= frequency[-1])
            total[inside] += np.exp(np.interp(np.log(image[inside]), np.log(frequency), logs))
    return total


def white_level(frequency, density, low, high):
    """Median density between low and high, where a device's noise is flat."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"the spectrum has too few points from {low:g} to {high:g} Hz")
    return float(np.median(np.asarray(density, dtype=float)[inside]))


def gated_density(frequency, current_density, rate, area, square_area, grid, corner=(2e9, 2e10)):
    """Density of a per-cycle timing error that a noise current makes through a sensitivity h(t) (s/C)
    applied once a cycle, on grid (0 to rate/2).

    The white part gives (S/2)·∫h² a cycle, spread evenly to rate/2. The excess below the white level
    (flicker) is slow against the window of h, so it passes with (∫h)² and no aliases."""
    white = white_level(frequency, current_density, *corner)
    variance = white / 2 * square_area
    excess = np.maximum(np.asarray(current_density, dtype=float) - white, 0.0)
    slow = np.interp(np.log(grid), np.log(frequency), excess, left=excess[0], right=0.0)
    return variance / (rate / 2) + slow * area ** 2


# KICK SENSITIVITY

def kick_sensitivity(kick_times, crossings, kicked_edges, clean_edges, charge, period):
    """Impulse sensitivity (s/C) at each kick's phase against the kicked tap's crossing.

    kicked_edges and clean_edges are the timed tap's edges, one a cycle, with kick k acting on edge k;
    crossings are the kicked tap's clean crossings of the same cycles. Returns (phase, sensitivity)
    sorted by phase."""
    kick_times, crossings = np.asarray(kick_times, dtype=float), np.asarray(crossings, dtype=float)
    kicked_edges, clean_edges = np.asarray(kicked_edges, dtype=float), np.asarray(clean_edges, dtype=float)
    if not kick_times.size or len({kick_times.size, crossings.size, kicked_edges.size, clean_edges.size}) != 1:
        raise NoiseError("kicks, crossings and edges must be arrays of one length")
    if not all(np.all(np.isfinite(values)) for values in (kick_times, crossings, kicked_edges, clean_edges)):
        raise NoiseError("a kick time or an edge is not finite")
    if charge == 0 or period <= 0:
        raise NoiseError("the kick charge must be nonzero and the period positive")
    phase = kick_times - crossings
    if np.any(np.abs(phase) > period / 2):
        raise NoiseError("a kick lies more than half a period from the crossing it is paired with")
    shift = kicked_edges - clean_edges
    if np.any(np.abs(shift) > period / 4):
        raise NoiseError(f"a kick moved an edge by {np.max(np.abs(shift)) * 1e12:.1f} ps; the edges are paired wrongly")
    order = np.argsort(phase)
    return phase[order], shift[order] / charge


def cycle_integrals(phase, sensitivity, period):
    """∫h and ∫h² over one cycle, trapezoid over the sorted phases with the cycle closed."""
    phase = np.append(phase, phase[0] + period)
    sensitivity = np.append(sensitivity, sensitivity[0])
    if np.any(np.diff(phase) <= 0):
        raise NoiseError("kick phases must be distinct and span less than one period")
    return float(np.trapezoid(sensitivity, phase)), float(np.trapezoid(sensitivity ** 2, phase))


# DECKS

def line_text(netlist):
    """line.sp, unless the netlist already holds the line."""
    if re.search(r"(?im)^\s*\.subckt\s+line\s", netlist):
        return ""
    return (ROOT / "circuits" / "line.sp").read_text()


def checked_netlist(netlist):
    """The corner's netlist, refused unless it defines every block the decks below instantiate."""
    if not isinstance(netlist, str):
        raise NoiseError("the netlist must be text")
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    missing = [name for name in SUBCIRCUITS if name.lower() not in defined]
    if missing:
        raise NoiseError(f"the netlist defines no {', '.join(missing)}")
    return netlist


def hold(vd):
    """capn at vctrl and capp at capn + vd at DC, as the pump's common-mode loop keeps them; at signal
    frequencies both follow vdd like the pump's nodes. The hold is 1 Ohm and 1 kF, so that the decks'
    1 GOhm node shunts do not divide it."""
    return f"""vd vd 0 {vd:.6g} ac 1
eswing swing 0 vdd vctrl 1
rhold swing held 1
chold held 0 1e3
ecapn capn vdd held 0 -1
ecapp capp capn vd 0 1"""


def control_deck(header, netlist, title, band, vd, analysis, vctrl=None):
    """DDA and rbias at the lock point with the 19 cells of the line as their load, clock held.
    With vctrl given, a quiet source takes the DDA's place."""
    taps = " ".join(f"t{k}p t{k}n" for k in range(17))
    if vctrl is None:
        drive = f"{hold(vd)}\nxdda capp capn vctrl rail vdd 0 dda"
    else:
        drive = f"vctrl vctrl 0 {vctrl:.6g} ac 1"
    return f"""* areastrobe noise: {title}
{header}
{netlist}
{line_text(netlist)}
.options rshunt=1e9
vdd vdd 0 {{vdd}}
vckp ckp 0 {{vdd}}
vckn ckn 0 0
{decks.controls(decks.band_bits(band))}
xline ckp ckn {taps} vctrl vbn b0 b1 b2 vdd 0 line
xrbias vctrl vbn vdd 0 rbias
{drive}
bsum sum 0 v=v(vctrl)+v(vbn)
.control
{analysis}
.endc
.end
"""


def bias_analysis(vd):
    # The stop lies a hundredth of a step past the third point, so that rounding cannot drop it.
    return f"""save v(vctrl) v(vbn)
dc vd {vd - CONTROL_STEP:.6g} {vd + 1.01 * CONTROL_STEP:.6g} {CONTROL_STEP:.6g}
write bias.raw"""


def noise_analysis(outputs, source, name):
    lines = []
    for output in outputs:
        lines += [f"noise v({output}) {source} {SPECTRUM}", "setplot previous",
                  f"write {name}_{output}.raw onoise_spectrum"]
    return "\n".join(lines)


def chain_deck(header, netlist, title, period, cycles, band, vctrl, vbn, kicks=""):
    """cell0 to cell4 with every tap loaded as in core.sp, cell5 as the dummy load, the control and bias
    from sources. vctrl and vbn are PWL texts."""
    rises = decks.clock_edges(period, cycles)
    quarter = rises[::4]
    cells = ["xcell0 ckp ckn t0p t0n vctrl vbn b0 b1 b2 vdd 0 dcell"]
    cells += [f"xcell{k} t{k - 1}p t{k - 1}n t{k}p t{k}n vctrl vbn b0 b1 b2 vdd 0 dcell" for k in range(1, CHAIN + 1)]
    loads = []
    for k in range(CHAIN):
        loads += [f"xsample{k} t{k}p t{k}n sampleck q{k} vdd 0 sampler", f"xd2s{k} t{k}p t{k}n d{k} vdd 0 d2s"]
    loads += [f"c{k}{side} t{k}{side} 0 {{0.15f*wire_scale}}" for k in range(CHAIN + 1) for side in "pn"]
    loads += [f"nload{side} 0 t{CHAIN}{side} 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 "
              f"psej=3.04e-07 pdej=3.04e-07" for side in "pn"]
    # the multiplexer's other inputs sit at mid-swing and one of them is selected
    positive = " ".join(f"t{k}p" if k < CHAIN else "idle" for k in range(17))
    negative = " ".join(f"t{k}n" if k < CHAIN else "idle" for k in range(17))
    saved = " ".join(f"v(t{k}{side})" for k in range(CHAIN) for side in "pn")
    step = period / 200
    stop = rises[cycles - 1] + 0.8 * period
    return f"""* areastrobe noise: {title}
{header}
{netlist}
.options method=trap rshunt=1e9 klu
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{decks.clock_drivers(rises, period)}
{decks.clock_drivers(quarter, 4 * period, positive="sampleck", negative="sampleckb")}
vctrl vctrl 0 {vctrl}
vvbn vbn 0 {vbn}
{decks.controls(decks.band_bits(band))}
bidle idle 0 v=(v(vdd)+v(vctrl))/2
{decks.controls({f"s{bit}": 1 for bit in range(4)})}
{chr(10).join(cells)}
{chr(10).join(loads)}
xmux {positive}
+ {negative}
+ s0 s1 s2 s3 muxp muxn vdd 0 tgmux
xout muxp muxn outck vdd 0 d2s
{kicks}
.control
save {saved}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write {title}.raw
.endc
.end
"""


def steps(base, changes):
    """PWL text of a level that takes each (time, value) in changes, with 10 ps ramps."""
    points = [f"0 {base:.6g}"]
    level = base
    for time, value in changes:
        points += [f"{time:.6e} {level:.6g}", f"{time + 10e-12:.6e} {value:.6g}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def kick_source(times, charge):
    """Triangular current pulses between the kicked tap's outputs, each carrying charge."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6g}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return f"ikick t{KICKED}n t{KICKED}p pwl(" + " ".join(points) + ")"


def cell_deck(header, netlist, band, vctrl, vbn, common, differences):
    """One cell at the lock bias with its inputs at the crossing's common mode, split by each of
    differences in turn; the output noise is referred to a current between the outputs."""
    runs = []
    for index, difference in enumerate(differences):
        runs += [f"alter vinp dc={common + difference / 2:.6g}", f"alter vinn dc={common - difference / 2:.6g}",
                 f"noise v(outp,outn) iinj {SPECTRUM}", "setplot previous",
                 f"write cell{index}.raw inoise_spectrum", "setplot const"]
    return f"""* areastrobe noise: cell
{header}
{netlist}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6g}
vvbn vbn 0 {vbn:.6g}
vinp inp 0 {common:.6g}
vinn inn 0 {common:.6g}
{decks.controls(decks.band_bits(band))}
xcell inp inn outp outn vctrl vbn b0 b1 b2 vdd 0 dcell
iinj outn outp dc 0 ac 1
.control
{chr(10).join(runs)}
.endc
.end
"""


def pump_deck(header, netlist, vctrl, vd, analysis, up, dn):
    """The pump at the lock point with capp, capn and vctrl held by sources and ck static, where the
    reference's pre-bias leg feeds it about its running current."""
    level = lambda on: "{vdd}" if on else "0"
    return f"""* areastrobe noise: pump
{header}
{netlist}
.options rshunt=1e9
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6g}
vcapp capp 0 {vctrl + vd:.6g}
vcapn capn 0 {vctrl:.6g}
vck ck 0 0 ac 1
ven en 0 {{vdd}}
vps0 ps0 0 0
vps1 ps1 0 0
vps2 ps2 0 0
vup up 0 {level(up)}
vupb upb 0 {level(not up)}
vdn dn 0 {level(dn)}
vdnb dnb 0 {level(not dn)}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp
hcapp ip 0 vcapp 1
hcapn in 0 vcapn 1
bdiff id 0 v=(v(ip)-v(in))/2
.control
{analysis}
.endc
.end
"""


def pfd_deck(header, netlist, period, cycles):
    """The PFD with ref and fb on one clock through their own kit drivers, enabled after two cycles."""
    rises = decks.clock_edges(period, cycles)
    clock = decks.pwl(rises, period)
    enable = f"pwl(0 0 {rises[1] + period / 2:.6e} 0 {rises[1] + period / 2 + decks.EDGE:.6e} {{vdd}})"
    drivers = []
    for node, source in (("ref", "sref"), ("fb", "sfb"), ("en", "sen")):
        drivers += [f"x{node}1 0 vbench {source} {node}i INVx2_ASAP7_75t_L",
                    f"x{node}2 0 vbench {node}i {node} INVx4_ASAP7_75t_L"]
    loads = "\n".join(f"c{net} {net} 0 0.5f" for net in ("up", "upb", "dn", "dnb"))
    stop = rises[cycles - 1] + period
    return f"""* areastrobe noise: pfd
{header}
{netlist}
.options method=trap
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vsref sref 0 pwl({clock})
vsfb sfb 0 pwl({clock})
vsen sen 0 {enable}
{chr(10).join(drivers)}
xpfd ref fb en up upb dn dnb early vdd 0 pfd
{loads}
.control
save v(up) v(dn) v(ref)
tran 2p {stop:.6e} 0 2p uic
write pfd.raw
.endc
.end
"""


# RUNS

def cycle_edges(data, tap, rises, cycles, period):
    """The tap's rising edge in each of the given cycles, the first after that cycle's clock edge."""
    edges = measure.differential_edges(data["time"], data[f"v(t{tap}p)"], data[f"v(t{tap}n)"])
    found = measure.next_edges(edges, rises[cycles])
    delay = found - rises[cycles]
    if np.any(~np.isfinite(found)) or np.any(delay >= period / 2):
        raise NoiseError(f"t{tap} has no edge within half a period of a clock edge")
    return found


def bias_point(header, netlist, folder, band, vd):
    spice.run(control_deck(header, netlist, "bias", band, vd, bias_analysis(vd)), folder, "bias")
    data = spice.read_raw(folder / "bias.raw")
    vctrl, vbn = data["v(vctrl)"], data["v(vbn)"]
    if vctrl.size != 3:
        raise NoiseError(f"the bias sweep holds {vctrl.size} points, not 3")
    return float(vctrl[1]), float(vbn[1]), float((vbn[2] - vbn[0]) / (vctrl[2] - vctrl[0]))


def clean_run(header, netlist, folder, period, band, vctrl, vbn):
    """Edges of the chain without kicks, then the control and the bias stepped up and down."""
    levels = [(CONTROL_STEP, 0), (-CONTROL_STEP, 0), (0, CONTROL_STEP), (0, -CONTROL_STEP)]
    first = START_CYCLES + BASE_CYCLES
    cycles = first + LEVEL_CYCLES * len(levels)
    rises = decks.clock_edges(period, cycles)
    starts = [first + LEVEL_CYCLES * index for index in range(len(levels))]
    times = [rises[start] - 30e-12 for start in starts] + [rises[cycles - 1] + 0.7 * period]
    control = steps(vctrl, [(time, vctrl + step[0]) for time, step in zip(times, levels + [(0, 0)])])
    bias = steps(vbn, [(time, vbn + step[1]) for time, step in zip(times, levels + [(0, 0)])])
    spice.run(chain_deck(header, netlist, "clean", period, cycles, band, control, bias), folder, "clean")
    data = spice.read_raw(folder / "clean.raw")

    base = np.arange(START_CYCLES, first)
    crossings = {tap: cycle_edges(data, tap, rises, base, period) for tap in (KICKED - 1, KICKED, TIMED)}
    delays = []
    for start in starts:
        cycles_held = np.arange(start, start + LEVEL_CYCLES)
        early = cycle_edges(data, KICKED - 1, rises, cycles_held, period)
        late = cycle_edges(data, TIMED, rises, cycles_held, period)
        delays.append(np.mean(late - early) / (TIMED - KICKED + 1))
    control_slope = (delays[0] - delays[1]) / (2 * CONTROL_STEP)
    bias_slope = (delays[2] - delays[3]) / (2 * CONTROL_STEP)

    # the kicked cell's input at its input crossing and at its output crossing
    time = data["time"]
    positive, negative = data[f"v(t{KICKED - 1}p)"], data[f"v(t{KICKED - 1}n)"]
    common = float(np.mean(np.interp(crossings[KICKED - 1], time, (positive + negative) / 2)))
    steered = float(np.mean(np.interp(crossings[KICKED], time, positive - negative)))
    return {"rises": rises, "base": base, "kicked": crossings[KICKED], "timed": crossings[TIMED],
            "control_slope": control_slope, "bias_slope": bias_slope, "common": common, "steered": steered,
            "cell_delay": float(np.mean(crossings[TIMED] - crossings[KICKED - 1]) / (TIMED - KICKED + 1))}


def periodic(reference, base, cycles, period):
    """Clean edge times in later cycles from the base cycles of the same phase of the samplers' clock."""
    index = np.searchsorted(base, base[0] + (cycles - base[0]) % BASE_CYCLES)
    return reference[index] + (cycles - base[index]) * period


def kick_run(header, netlist, folder, period, band, vctrl, vbn, clean):
    cycles = START_CYCLES + KICK_PHASES.size
    rises = decks.clock_edges(period, cycles)
    kicked_cycles = np.arange(START_CYCLES, cycles)
    crossings = periodic(clean["kicked"], clean["base"], kicked_cycles, period)
    times = crossings + KICK_PHASES
    text = chain_deck(header, netlist, "kick", period, cycles, band, f"{vctrl:.6g}", f"{vbn:.6g}",
                      kick_source(times, KICK_CHARGE))
    spice.run(text, folder, "kick")
    data = spice.read_raw(folder / "kick.raw")
    kicked = cycle_edges(data, TIMED, rises, kicked_cycles, period)
    reference = periodic(clean["timed"], clean["base"], kicked_cycles, period)
    return kick_sensitivity(times, crossings, kicked, reference, KICK_CHARGE, period)


def pfd_on_time(header, netlist, folder, period):
    """Mean width of UP and DN at zero phase error, over the last three cycles."""
    cycles = 6
    spice.run(pfd_deck(header, netlist, period, cycles), folder, "pfd")
    data = spice.read_raw(folder / "pfd.raw")
    vdd = spice.corner_value(header, "vdd")
    widths = []
    for net in ("up", "dn"):
        rises = measure.crossings(data["time"], data[f"v({net})"], vdd / 2, True)
        falls = measure.crossings(data["time"], data[f"v({net})"], vdd / 2, False)
        rises = rises[rises > data["time"][-1] - 3.2 * period]
        if rises.size < 3:
            raise NoiseError(f"{net} pulses {rises.size} times in the last three cycles")
        widths.append(measure.delays(rises, falls))
    widths = np.concatenate(widths)
    if np.any(widths > period / 2):
        raise NoiseError("an UP or DN pulse lasts over half a period at zero phase error")
    return float(np.mean(widths))


def pump_noise(header, netlist, folder, vctrl, vd):
    """Differential current noise of the pump with UP and DN both on; returns (frequency, density A^2/Hz,
    the current of UP alone)."""
    spice.run(pump_deck(header, netlist, vctrl, vd, "op\nprint (i(vcapp)-i(vcapn))/2", True, False), folder,
              "pump_op")
    log = (folder / "pump_op.log").read_text(errors="replace")
    found = re.search(r"(?im)^\(i\(vcapp\)-i\(vcapn\)\)/2\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise NoiseError("the pump's operating point printed no current")
    current = abs(float(found[1]))
    if current < 0.5e-6:
        raise NoiseError(f"the pump carries {current * 1e6:.3f} uA at its operating point; its reference has no current")
    analysis = f"noise v(id) vck {SPECTRUM}\nsetplot previous\nwrite pump.raw onoise_spectrum"
    spice.run(pump_deck(header, netlist, vctrl, vd, analysis, True, True), folder, "pump")
    spectrum = spice.read_raw(folder / "pump.raw")
    return spectrum["frequency"], spectrum["onoise_spectrum"] ** 2, current


def spectrum(folder, name, vector="onoise_spectrum"):
    data = spice.read_raw(folder / f"{name}.raw")
    return data["frequency"], data[vector] ** 2


# ESTIMATE

def tap_window(frequency, period):
    """|sum of the phase factors of cells 1 to 15|^2: tap 15's delay samples a control noise once in
    each cell, a sixteenth of a period apart."""
    phase = 2 * np.pi * np.asarray(frequency)[:, None] * period / CELLS * np.arange(1, TAP + 1)[None, :]
    return np.abs(np.exp(-1j * phase).sum(axis=1)) ** 2


def line_shaping(loop):
    """Power gain from one cell's delay noise to tap 15 against t0. The loop moves every cell by a
    sixteenth of its correction of the span (cells 1 to 16), and tap 15 holds cells 1 to 15."""
    share = TAP / CELLS * loop
    return TAP * np.abs(1 - share) ** 2 + np.abs(share) ** 2


def checked_inputs(frequency_hz, band, vd_mv, gain, natural_hz, damping):
    for name, value in (("frequency_hz", frequency_hz), ("vd_mv", vd_mv), ("gain", gain), ("natural_hz", natural_hz),
                        ("damping", damping)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value):
            raise NoiseError(f"{name} must be a finite number, not {value!r}")
    if isinstance(band, bool) or not isinstance(band, (int, float, np.integer, np.floating)) \
            or not float(band).is_integer() or not 0 <= band <= 7:
        raise NoiseError(f"band must be an integer from 0 to 7, not {band!r}")
    if frequency_hz <= 0 or natural_hz <= 0 or damping <= 0 or not 0 < gain < 1:
        raise NoiseError("the frequency and the DDA's natural frequency and damping must be positive and the "
                         "gain between 0 and 1")
    if abs(vd_mv) > 150:
        raise NoiseError(f"capp - capn of {vd_mv} mV lies outside the pump's range")


def random_jitter(header, netlist, folder, frequency_hz, band, vd_mv, gain, natural_hz, damping):
    """rms jitter (ps) added at tap 15 against t0 from BAND[0] to BAND[1], by source and in total, at the
    lock point (band, capp - capn = vd_mv). An estimate from device noise (.noise at bias points) and
    simulated timing sensitivities; no transient here carries noise."""
    checked_inputs(frequency_hz, band, vd_mv, gain, natural_hz, damping)
    if not isinstance(header, str) or not re.search(r"(?im)^\.param\s+vdd\s*=", header):
        raise NoiseError("the header must be text that sets vdd")
    netlist = checked_netlist(netlist)
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    period, vd = 1 / frequency_hz, vd_mv * 1e-3
    band = int(band)

    # BIAS POINTS
    vctrl, vbn, follow = bias_point(header, netlist, folder, band, vd)

    # The pump, control and cell decks run beside the two chain runs; the cell deck waits for the
    # clean run's common mode.
    clean_ready = Future()

    def timing():
        try:
            clean = clean_run(header, netlist, folder, period, band, vctrl, vbn)
        except BaseException as error:
            clean_ready.set_exception(error)
            raise
        clean_ready.set_result(clean)
        return kick_run(header, netlist, folder, period, band, vctrl, vbn, clean)

    def sources():
        on_time = pfd_on_time(header, netlist, folder, period)
        pump = pump_noise(header, netlist, folder, vctrl, vd)
        spice.run(control_deck(header, netlist, "control", band, vd,
                               noise_analysis(["vctrl", "vbn", "sum"], "vd", "control")), folder, "control")
        spice.run(control_deck(header, netlist, "replica", band, vd,
                               noise_analysis(["vbn"], "vctrl", "replica"), vctrl=vctrl), folder, "replica")
        clean = clean_ready.result()
        spice.run(cell_deck(header, netlist, band, vctrl, vbn, clean["common"], [0.0, clean["steered"]]),
                  folder, "cell")
        return on_time, pump

    with ThreadPoolExecutor(2) as pool:
        timing_job = pool.submit(timing)
        sources_job = pool.submit(sources)
        phase, sensitivity = timing_job.result()
        on_time, (pump_frequency, pump_density, pump_current) = sources_job.result()
    clean = clean_ready.result()
    return combine(folder, frequency_hz, gain, (natural_hz, damping), follow, clean, phase, sensitivity, on_time,
                   pump_frequency, pump_density, pump_current, vctrl, vbn)


def combine(folder, frequency_hz, gain, dda, follow, clean, phase, sensitivity, on_time,
            pump_frequency, pump_density, pump_current, vctrl, vbn):
    period = 1 / frequency_hz
    high = min(BAND[1], frequency_hz / 2)
    grid = np.geomspace(BAND[0], high, 3000)
    loop = closed_loop(gain, dda, frequency_hz, grid)
    densities = {}

    # LINE CELLS
    # noise of the balanced pair; the pair steered as at the output's crossing is kept for comparison
    area, square = cycle_integrals(phase, sensitivity, period)
    cells = []
    for index in range(2):
        frequency, current = spectrum(folder, f"cell{index}", "inoise_spectrum")
        cells.append(gated_density(frequency, current, frequency_hz, area, square, grid) * line_shaping(loop))
    densities["line"] = cells[0]

    # DDA AND REPLICA BIAS
    # Per-cell delay noise from vctrl and vbn, with their correlation from the noise of their sum. The
    # DDA's share is what the quiet-vctrl deck does not have.
    control, bias = clean["control_slope"], clean["bias_slope"]
    frequency, on_control = spectrum(folder, "control_vctrl")
    on_bias = spectrum(folder, "control_vbn")[1]
    on_sum = spectrum(folder, "control_sum")[1]
    replica_frequency, replica_bias = spectrum(folder, "replica_vbn")
    if on_bias.size != frequency.size or on_sum.size != frequency.size or not np.allclose(replica_frequency, frequency):
        raise NoiseError("the control noise runs do not share one frequency grid")
    both = control ** 2 * on_control + bias ** 2 * on_bias + control * bias * (on_sum - on_control - on_bias)
    replica = bias ** 2 * replica_bias
    window = tap_window(frequency, period)
    corrected = np.abs(1 - loop) ** 2
    densities["dda"] = folded(frequency, np.maximum(both - replica, 0) * window, frequency_hz, grid) * corrected
    densities["rbias"] = folded(frequency, replica * window, frequency_hz, grid) * corrected

    # PUMP AND ITS REFERENCE
    # A detector timing error per cycle: the noise charge while UP and DN overlap, over the pump current.
    # The reference and the bias lines drive both halves alike, so their noise cancels in the differential
    # current unless the halves are mismatched, which this deck does not model.
    detector = gated_density(pump_frequency, pump_density, frequency_hz, on_time / pump_current,
                             on_time / pump_current ** 2, grid)
    densities["pump"] = detector * np.abs(TAP / CELLS * loop) ** 2

    jitter = {name: 1e12 * band_rms(grid, density, BAND[0], high) for name, density in densities.items()}
    jitter["total"] = float(np.sqrt(sum(value ** 2 for value in jitter.values())))

    sparse = np.abs(phase) > 120e-12
    details = {
        "kdl_ps_per_mv": CELLS * abs(control + bias * follow) * 1e9,
        "control_ps_per_mv": CELLS * control * 1e9, "bias_ps_per_mv": CELLS * bias * 1e9,
        "vbn_per_vctrl": follow, "vctrl_v": vctrl, "vbn_v": vbn, "cell_delay_ps": clean["cell_delay"] * 1e12,
        "crossing_common_v": clean["common"], "steered_input_v": clean["steered"],
        "line_steered_ps": 1e12 * band_rms(grid, cells[1], BAND[0], high),
        "sensitivity_peak_ps_per_fc": float(np.max(np.abs(sensitivity))) * 1e12 * 1e-15,
        "sensitivity_area_ps2_per_fc": area * 1e9,
        "cell_white_ps": 1e12 * np.sqrt(white_level(*spectrum(folder, "cell0", "inoise_spectrum"), 2e9, 2e10) / 2 * square),
        "kick_floor_ps": float(np.max(np.abs(sensitivity[sparse]))) * KICK_CHARGE * 1e12 if sparse.any() else None,
        "vctrl_noise_45_800_mv": 1e3 * band_rms(frequency, on_control, 45e6, 800e6),
        "pump_current_ua": pump_current * 1e6, "pump_on_ps": on_time * 1e12,
        "cpu_s": sum(seconds for path, seconds in spice.CPU_SECONDS.items() if Path(path).parent == folder),
        "jitter_ps": jitter,
    }
    (folder / "noise.json").write_text(json.dumps(details, indent=1))
    np.savez(folder / "noise.npz", grid=grid, phase=phase, sensitivity=sensitivity,
             **{f"density_{name}": density for name, density in densities.items()})
    return jitter
