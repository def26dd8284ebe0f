"""Output path testbench: tgmux, d2s, dcc, obuf with its strobe fanout, dcsense and cmp at one corner."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, measure, mismatch, spice, taps  # noqa: E402

FREQ = 1.6e9
T = 1 / FREQ
CK_DIV4 = 500e6
TAPS = 16
TAP_SWING = 0.40
# first rising crossing of tap 0 in the path and multiplexer runs
TAP_CROSSING = 115e-12
SEEDS = (11, 12, 13, 14, 15, 16)
CMP_SEEDS = (21, 22, 23, 24)
# Comparator ramps, (peak of avgp - avgn, decisions on each ramp). Each keeps the slope, and so the grid of
# decision inputs, of a ramp to twice the peak with twice the decisions. Against those, the seeded offsets
# moved by at most 0.003 mV at tt and ff, and the resolution by 0.0003 mV.
CMP_RAMP = (0.3e-3, 20)
CMP_SEED_RAMP = (12e-3, 24)
AVERAGER_R = 118e3
AVERAGER_C = 800e-15
SETTLE_SHARE = 0.001       # averager settled to 0.1 % of duty
WORST_CODE_STEP = 16       # a search restarting from code 16

CELLS = ["tgmux", "d2s", "dcc", "obuf", "dcsense", "cmp", "sampler", *taps.CELLS]
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
OPTIONS = ".options method=trap gminsteps=0"

# DRIVE RUN (in periods)
# The line, in the band and on the control that put its cell delay at T/16, with every tap load of core.sp
# and the samplers' clock held, since their kick would move the taps every fourth cycle. Each select code
# holds until the edge launched at its measured cycle has left tap 15; the next code comes 1.3 periods
# after that launch, the edge launched right after the change is skipped, as the line bench skips its
# first cycle, and the one after is measured. The last measured edge is also the one replayed.
DRIVE_START = 100e-12
DRIVE_SELS = (0, 5, 15)
DRIVE_MEASURED = (2, 4, 6)
DRIVE_STEP = T / 180

# PATH RUN SCHEDULE (in periods)
# Each change of sel follows the logic's order: oe low, sel, oe high.
SEGMENTS = {"sel0": (1.5, 4), "sel15": (8, 10), "sel5": (18.5, 21.3), "code0": (24.7, 27.7), "code31": (28.4, 31.4)}
PULSE_WINDOWS = {"oe": (21, 24), "sel_0_15": (4, 9), "sel_3_4": (10, 18)}
SEL_STEPS = [(0, 0), (5.5, 15), (11.3, 3), (13.9, 4), (16.3, 5)]
OE_STEPS = [(0, 1), (4.37, 0), (6.6, 1), (10.3, 0), (12.3, 1), (12.9, 0), (14.9, 1), (15.4, 0), (17.2, 1),
            (21.45, 0), (22.83, 1)]
CODE_STEPS = [(0, 16), (24, 0), (27.7, 31)]
PATH_END = 31.5
# Against 3 ps, a 4 ps ceiling moved the three shortest pulses by up to 0.3 ps at tt and 0.8 ps at ff
# (sel_3_4 at ff), and 5 ps moved sel_3_4 by 0.7 ps at tt.
PATH_MAX_STEP = 4e-12


def cmos_input(name, steps, edge=20e-12):
    """A logic input stepping through (time, level) pairs, driven through INVx2 then INVx4 on the bench supply."""
    level = "{vdd}" if steps[0][1] else "0"
    points = [f"0 {level}"]
    for when, value in steps[1:]:
        points.append(f"{when:.6g} {level}")
        level = "{vdd}" if value else "0"
        points.append(f"{when + edge:.6g} {level}")
    return (f"v{name}src {name}_s 0 pwl({' '.join(points)})\n"
            f"x{name}1 0 vddb {name}_s {name}_m INVx2_ASAP7_75t_L\n"
            f"x{name}2 0 vddb {name}_m {name} INVx4_ASAP7_75t_L\n")


def clock(name, freq, delay=0.0):
    period = 1 / freq
    return (f"v{name}src {name}_s 0 pulse(0 {{vdd}} {delay:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})\n"
            f"x{name}1 0 vddb {name}_s {name}_m INVx2_ASAP7_75t_L\n"
            f"x{name}2 0 vddb {name}_m {name} INVx4_ASAP7_75t_L\n")


def replayed_taps(windows, offsets):
    """Taps 0 to 15 put back from one recorded period each, tap k crossing offsets[k] after tap 0."""
    return "\n".join(taps.replay(f"t{k}", windows[k], TAP_CROSSING + offsets[k], T) for k in range(TAPS)) + "\n"


def mux_instance():
    plus = " ".join(f"t{k}p" for k in range(TAPS))
    minus = " ".join(f"t{k}n" for k in range(TAPS))
    # the bench has no tap 16, so the load-only input sits on vdd
    return f"xmux {plus} vdd\n+ {minus} vdd s0 s1 s2 s3 muxp muxn vdd 0 tgmux\n"


def select_inputs(steps):
    return "".join(cmos_input(f"s{bit}", [(when, (sel >> bit) & 1) for when, sel in steps]) for bit in range(4))


def code_inputs(steps):
    return "".join(cmos_input(f"c{bit}", [(when, (code >> bit) & 1) for when, code in steps]) for bit in range(5))


def mismatched(netlist, instance, seed):
    """The instance flattened, with each transistor (and each device of an m=M one) given its own
    threshold offset drawn from seed."""
    lines, transistors = mismatch.flatten(netlist, [instance])
    return "\n".join(mismatch.with_offsets(lines, transistors, seed)[0]) + "\n"


def drawn_offsets(log, devices):
    """The offsets that ngspice printed for the named flat devices, which must all be found and differ."""
    values = []
    for device in devices:
        found = re.findall(rf"(?im)^@{re.escape(device)}\[delvtrand\]\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise spice.SimulationError(f"the log shows {len(found)} offsets for {device}")
        values.append(float(found[0]))
    if len(set(values)) != len(values):
        raise spice.SimulationError(f"{', '.join(devices)} share an offset, so it was not drawn per instance")
    return values


def window(edges, first, last):
    picked = edges[(edges >= first * T) & (edges <= last * T)]
    if picked.size == 0:
        raise measure.MeasureError(f"no edge between {first} and {last} periods")
    return picked


def drive_deck(header, netlist, drive, shunt=taps.SHUNTS[0], tolerances=taps.TOLERANCES):
    cycles = DRIVE_MEASURED[-1] + 2
    rises = decks.clock_edges(T, cycles, start=DRIVE_START)
    changes = [0.0] + [DRIVE_START + (measured + 1.3) * T for measured in DRIVE_MEASURED[:-1]]
    taps_pn = " ".join(f"t{k}p t{k}n" for k in range(17))
    saved = "v(ckp) v(ckn) " + " ".join(f"v(t{k}p) v(t{k}n)" for k in range(17))
    return f"""* output path: line drive
{header}
{netlist}
.options method=trap rshunt={shunt:.0e} klu gminsteps=0 {tolerances}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{decks.clock_drivers(rises, T)}
{taps.bias(*drive)}
xline ckp ckn {taps_pn} tapctrl tapvbn tapb0 tapb1 tapb2 vdd 0 line
vsampleck sampleck 0 0
{decks.tap_loads("sampleck")}
{decks.multiplexer(decks.code_steps(DRIVE_SELS, changes, 4))}
.control
save {saved}
tran {DRIVE_STEP:.4e} {DRIVE_START + (cycles - 0.1) * T:.6e} 0 {DRIVE_STEP:.4e}
write drive.raw
.endc
.end
"""


def analyse_drive(folder):
    """Tap loading by the multiplexer, the line's own edges, and one recorded period of each tap.

    Every tap's delay is taken from the edge that drives it: tap 0 from the bench clock at the receiver's
    input, every other tap from the tap before. Returns the figures, the windows of taps 0 to 15 and the
    crossing of each after tap 0, from the last measured edge."""
    data = spice.read_raw(Path(folder) / "drive.raw")
    time = data["time"]
    edges = [measure.differential_edges(time, data["v(ckp)"], data["v(ckn)"])]
    edges += [measure.differential_edges(time, data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(17)]
    paths = measure.follow(edges, T)
    loads, rows = {}, {}
    for sel, measured in zip(DRIVE_SELS, DRIVE_MEASURED):
        row = paths[np.abs(paths[:, 0] - (DRIVE_START + measured * T)) < T / 4]
        if row.shape[0] != 1:
            raise measure.MeasureError(f"no edge launched at cycle {measured} reached tap 16")
        rows[sel] = row[0]
        loads[sel] = np.diff(row[0][:TAPS + 1]) * 1e12
    spans = [loads[sel][1:].sum() for sel in DRIVE_SELS]
    last = rows[DRIVE_SELS[-1]]
    settled = time > DRIVE_START + DRIVE_MEASURED[0] * T
    figures = {"span_move_ps": max(spans) - min(spans),
               "tap_load_move_ps": float(np.max(np.ptp(np.array(list(loads.values())), axis=0))),
               "line_span_ps": (last[TAPS + 1] - last[1]) * 1e12}
    for k in (0, 8):
        figures[f"tap_slope_t{k}_mv_per_ps"] = taps.crossing_slope(time[settled], data[f"v(t{k}p)"][settled],
                                                                   data[f"v(t{k}n)"][settled]) * 1e-9
    windows = [taps.period_window(time, data[f"v(t{k}p)"], data[f"v(t{k}n)"], last[k + 1] - T / 4, T)
               for k in range(TAPS)]
    return figures, windows, last[1:TAPS + 1] - last[1]


def shortest_pulse(time, strobe, level, first, last):
    rises = measure.crossings(time, strobe, level, True)
    falls = measure.crossings(time, strobe, level, False)
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[(edges >= first * T) & (edges <= last * T)]
    if edges.size < 3:
        raise measure.MeasureError(f"the strobe has no pulse between {first} and {last} periods")
    return float(np.diff(edges).min())


# PATH RUN

def path_deck(header, netlist, windows, offsets):
    fanout = "\n".join(f"xfan{k} 0 vddf strobe fan{k} INVx2_ASAP7_75t_L" for k in range(16))
    saved = " ".join(f"v(t{k}p) v(t{k}n)" for k in range(TAPS))
    return f"""* output path at 1.6 GHz
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddf vddf 0 {{vdd}}
{replayed_taps(windows, offsets)}
{select_inputs([(when * T, sel) for when, sel in SEL_STEPS])}
{code_inputs([(when * T, code) for when, code in CODE_STEPS])}
{cmos_input("oe", [(when * T, level) for when, level in OE_STEPS])}
{clock("ckd", CK_DIV4, 0.3e-9)}
vswap swap 0 0
vvctrl vctrl 0 {{vdd-{TAP_SWING}}}
xbias vctrl vbn vddb 0 rbias
{mux_instance()}
xd2s muxp muxn dccin vdd 0 d2s
xdcc dccin dccout c0 c1 c2 c3 c4 vbn vdd 0 dcc
xobuf dccout oe strobe strobe_b vdd 0 obuf
xsense strobe strobe_b avgp avgn 0 dcsense
xcmp avgp avgn swap ckd q vdd 0 cmp
{fanout}
cfanwire strobe 0 10f
.ic v(avgp)={{vdd/2}} v(avgn)={{vdd/2}}
{OPTIONS}
.control
save {saved} v(strobe) v(strobe_b) v(vdd) i(vdd) v(dccin)
tran 1p {PATH_END * T:.6g} 0 {PATH_MAX_STEP:.3g}
write path.raw
.endc
.end
"""


def analyse_path(folder):
    data = spice.read_raw(Path(folder) / "path.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    strobe = data["v(strobe)"]
    figures = {}

    # delay at three codes
    for sel, key in ((0, "sel0"), (5, "sel5"), (15, "sel15")):
        first, last = SEGMENTS[key]
        tap = measure.differential_edges(time, data[f"v(t{sel}p)"], data[f"v(t{sel}n)"])
        tap = window(tap, first, last - 1)
        rises = measure.crossings(time, strobe, vdd / 2, True)
        figures[f"delay_sel{sel}_ps"] = float(np.mean(measure.delays(tap, rises))) * 1e12

    # duty at the strobe and its averages
    duties, averages = {}, {}
    for key, code in (("code0", 0), ("sel5", 16), ("code31", 31)):
        first, last = SEGMENTS[key]
        duties[code] = measure.duty_cycle(time, strobe, vdd / 2, first * T, last * T) * 100
        rises = window(measure.crossings(time, strobe, vdd / 2, True), first, last)
        whole = (time >= rises[0]) & (time <= rises[-1])
        averages[code] = float(np.trapezoid(strobe[whole] - data["v(strobe_b)"][whole], time[whole])
                               / (rises[-1] - rises[0]))
    first, last = SEGMENTS["sel5"]
    tap5 = data["v(t5p)"] - data["v(t5n)"]
    figures["duty_in_pct"] = measure.duty_cycle(time, tap5, 0.0, first * T, last * T) * 100
    figures["duty_code16_pct"] = duties[16]
    figures["duty_code0_pct"] = duties[0]
    figures["duty_code31_pct"] = duties[31]
    step = (duties[31] - duties[0]) / 31
    figures["dcc_step_pct"] = step
    figures["dcc_step_ps"] = step / 100 * T * 1e12
    figures["dcc_range_low_pct"] = duties[0] - duties[16]
    figures["dcc_range_high_pct"] = duties[31] - duties[16]
    figures["avg_diff_per_pct_mv"] = (averages[31] - averages[0]) / (duties[31] - duties[0]) * 1e3

    # shortest strobe pulse while oe toggles and while sel steps
    for name, (first, last) in PULSE_WINDOWS.items():
        figures[f"min_pulse_{name}_ps"] = shortest_pulse(time, strobe, vdd / 2, first, last) * 1e12

    # power of the path with its fanout, over whole strobe periods at sel 5
    first, last = SEGMENTS["sel5"]
    rises = window(measure.crossings(time, strobe, vdd / 2, True), first, last)
    figures["power_path_mw"] = measure.average_power(time, data["v(vdd)"], data["i(vdd)"], rises[0], rises[-1]) * 1e3
    return figures, step


# MULTIPLEXER MISMATCH RUN

MM_SELS = (0, 5, 10, 15)
MM_SEGMENT = 2.5
MUX_PROBES = ("nxmux_na5p", "nxmux_nd5p")
CMP_PROBES = ("nxcmp_nip_m0", "nxcmp_nip_m1")


def mux_mismatch_deck(header, netlist, seed, windows, offsets):
    steps = [(index * MM_SEGMENT * T, sel) for index, sel in enumerate(MM_SELS)]
    saved = " ".join(f"v(t{sel}p) v(t{sel}n)" for sel in MM_SELS)
    return f"""* multiplexer path under mismatch, seed {seed}
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
{replayed_taps(windows, offsets)}
{select_inputs(steps)}
{mismatched(netlist, mux_instance(), seed)}
xd2s muxp muxn dccin vdd 0 d2s
cdccin dccin 0 1f
{OPTIONS}
.control
save {saved} v(muxp) v(muxn)
tran 1p {len(MM_SELS) * MM_SEGMENT * T:.6g} 0 3p
print {" ".join(f"@{device}[delvtrand]" for device in MUX_PROBES)}
write mux.raw
.endc
.end
"""


def analyse_mux(folder, log):
    drawn_offsets(log, MUX_PROBES)
    data = spice.read_raw(Path(folder) / "mux.raw")
    time = data["time"]
    out = measure.differential_edges(time, data["v(muxp)"], data["v(muxn)"])
    delays = []
    for index, sel in enumerate(MM_SELS):
        first = index * MM_SEGMENT + 1.0
        tap = measure.differential_edges(time, data[f"v(t{sel}p)"], data[f"v(t{sel}n)"])
        tap = window(tap, first, (index + 1) * MM_SEGMENT - 0.4)
        delays.append(float(np.mean(measure.delays(tap, out))) * 1e12)
    return delays


# COMPARATOR RUNS

def comparator_deck(header, netlist, swap, span, decisions, seed=None):
    """Averagers driven so that avgp - avgn ramps through span and back, cmp clocked at 500 MHz, with
    threshold offsets drawn from seed if one is given."""
    res_scale = spice.corner_value(header, "res_scale")
    cap_scale = spice.corner_value(header, "cap_scale")
    tau = AVERAGER_R * res_scale * AVERAGER_C * cap_scale
    half = decisions / CK_DIV4
    slope = 2 * span / half
    # The input leads the averager by slope * tau on each ramp, so avgp - avgn runs from -span to span and back.
    lead = slope * tau
    level = [-span + lead, span + lead, span - lead, -span - lead]
    times = [0, half, half + 1e-12, 2 * half]
    plus = " ".join(f"{when:.6g} {{vdd/2+{value / 2:.6g}}}" for when, value in zip(times, level))
    minus = " ".join(f"{when:.6g} {{vdd/2-{value / 2:.6g}}}" for when, value in zip(times, level))
    start = -span
    comparator = "xcmp avgp avgn swap ck q vdd 0 cmp\n"
    probe = ""
    if seed is not None:
        comparator = mismatched(netlist, comparator, seed)
        probe = "print " + " ".join(f"@{device}[delvtrand]" for device in CMP_PROBES)
    return f"""* comparator threshold, swap {swap}
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
{clock("ck", CK_DIV4, 0.3e-9)}
vswap swap 0 {{{'vdd' if swap else '0'}}}
vsp sp 0 pwl({plus})
vsn sn 0 pwl({minus})
xsense sp sn avgp avgn 0 dcsense
{comparator}cq q 0 1f
.ic v(avgp)={{vdd/2+{start / 2:.6g}}} v(avgn)={{vdd/2-{start / 2:.6g}}}
{OPTIONS}
.control
save v(ck) v(q) v(avgp) v(avgn) v(vdd)
tran 2p {2 * half:.6g} 0 5p
{probe}
write cmp.raw
.endc
.end
"""


def comparator_flips(folder, swap):
    """avgp - avgn just before each decision at which q changes, sign-corrected for swap."""
    data = spice.read_raw(Path(folder) / "cmp.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    clock_edges = measure.crossings(time, data["v(ck)"], vdd / 2, True)
    difference = data["v(avgp)"] - data["v(avgn)"]
    inputs, decided = [], []
    for edge in clock_edges[clock_edges < time[-1] - 1 / CK_DIV4]:
        inputs.append(float(np.interp(edge - 5e-12, time, difference)))
        decided.append(float(np.interp(edge + 0.9 / CK_DIV4, time, data["v(q)"])) > vdd / 2)
    inputs, decided = np.array(inputs), np.array(decided)
    if swap:
        decided = ~decided
    flips = [0.5 * (inputs[k] + inputs[k - 1]) for k in range(1, len(inputs)) if decided[k] != decided[k - 1]]
    if len(flips) < 2:
        raise measure.MeasureError(f"{folder}: the comparator did not change its decision on both ramps")
    if decided[0] or not decided[np.argmax(inputs)]:
        raise measure.MeasureError(f"{folder}: the comparator decided the wrong way at the ends of the ramp")
    return np.array(flips)


# AVERAGER TIME CONSTANT RUN

def averager_deck(header, netlist):
    res_scale = spice.corner_value(header, "res_scale")
    cap_scale = spice.corner_value(header, "cap_scale")
    stop = 1.5 * AVERAGER_R * res_scale * AVERAGER_C * cap_scale
    return f"""* averager time constant with the strobe held low by oe
{header}
{netlist}
vdd vdd 0 {{vdd}}
vin dccout 0 0
voe oe 0 0
xobuf dccout oe strobe strobe_b vdd 0 obuf
xsense strobe strobe_b avgp avgn 0 dcsense
cstrobe strobe 0 20f
.ic v(avgp)={{vdd/2}} v(avgn)={{vdd/2}}
{OPTIONS}
.control
save v(avgp) v(avgn) v(vdd)
tran 100p {stop:.6g} 0 1n
write tau.raw
.endc
.end
"""


def averager_tau(folder):
    data = spice.read_raw(Path(folder) / "tau.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    start = vdd / 2
    falls = measure.crossings(time, data["v(avgp)"], start * math.exp(-1), False)
    rises = measure.crossings(time, data["v(avgn)"], vdd - start * math.exp(-1), True)
    if falls.size == 0 or rises.size == 0:
        raise measure.MeasureError("the averagers did not settle within the run")
    return float(max(falls[0], rises[0]))


def line_drive(header, netlist, folder):
    """The band and control at FREQ, then the line drive run: its figures, and the recorded period of each
    tap with its crossing after tap 0."""
    drives, delays = taps.calibrate(header, netlist, folder, [FREQ])
    taps.simulate(lambda shunt, tolerances: drive_deck(header, netlist, drives[FREQ][:2], shunt, tolerances),
                  folder, "drive")
    figures = taps.drive_figures(drives, delays)
    found, windows, offsets = analyse_drive(folder)
    figures.update(found)
    return figures, windows, offsets


def main():
    begin = time.process_time()
    header = spice.header_text()
    netlist = spice.netlist_text(CELLS, kit=KIT) + (spice.ROOT / "circuits" / "line.sp").read_text()
    taps.require(netlist, CELLS)
    folder = spice.work_folder("output")
    figures = {}
    children = []

    def run(deck, name):
        started = time.time()
        log = spice.run(deck, folder / name, name)
        children.append(time.time() - started)
        return log

    def drive():
        started = time.time()
        result = line_drive(header, netlist, folder / "drive")
        children.append(time.time() - started)
        return result

    jobs = [("tau", averager_deck(header, netlist))]
    jobs += [(f"cmp_swap{swap}", comparator_deck(header, netlist, swap, *CMP_RAMP)) for swap in (0, 1)]
    for seed in CMP_SEEDS:
        deck = comparator_deck(header, netlist, 0, *CMP_SEED_RAMP, seed)
        jobs.append((f"cmp_seed{seed}", deck))

    with ThreadPoolExecutor(max_workers=2) as pool:
        line = pool.submit(drive)
        pending = {name: pool.submit(run, deck, name) for name, deck in jobs}
        found, windows, offsets = line.result()
        tapped = [("path", path_deck(header, netlist, windows, offsets))]
        tapped += [(f"mux_seed{seed}", mux_mismatch_deck(header, netlist, seed, windows, offsets)) for seed in SEEDS]
        pending.update({name: pool.submit(run, deck, name) for name, deck in tapped})
        logs = {name: job.result() for name, job in pending.items()}
    figures.update(found)

    path, step = analyse_path(folder / "path")
    figures.update(path)

    tau = averager_tau(folder / "tau")
    figures["dcsense_tau_ns"] = tau * 1e9
    worst = WORST_CODE_STEP * abs(step) / 100
    figures["trim_wait_cycles"] = math.ceil(tau * math.log(worst / SETTLE_SHARE) * CK_DIV4)

    thresholds = np.concatenate([comparator_flips(folder / f"cmp_swap{swap}", swap) for swap in (0, 1)])
    figures["cmp_offset_mv"] = float(np.mean(thresholds)) * 1e3
    figures["cmp_resolution_mv"] = float(np.ptp(thresholds)) * 1e3
    for seed in CMP_SEEDS:
        drawn_offsets(logs[f"cmp_seed{seed}"], CMP_PROBES)
    offsets = [float(np.mean(comparator_flips(folder / f"cmp_seed{seed}", 0))) for seed in CMP_SEEDS]
    figures["cmp_offset_sigma_mv"] = float(np.std(offsets, ddof=1)) * 1e3
    figures["cmp_offset_worst_mv"] = measure.worst_abs(offsets) * 1e3

    delays = np.array([analyse_mux(folder / f"mux_seed{seed}", logs[f"mux_seed{seed}"]) for seed in SEEDS])
    figures["mux_delay_ps"] = float(np.mean(delays))
    figures["mux_sigma_ps"] = float(np.std(delays, ddof=1))

    figures["cpu_s"] = sum(spice.CPU_SECONDS.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"output bench: {len(spice.CPU_SECONDS)} runs, {sum(children):.0f} s of simulator wall time, "
          f"{time.process_time() - begin:.0f} s in Python", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, taps.TapError, OSError) as error:
        print(f"output bench failed: {error}", file=sys.stderr)
        sys.exit(1)
