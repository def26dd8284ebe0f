"""Detector path under mismatch: both d2s, pfd, cp with Cf, and dda, driven by the line's own tap edges."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from areastrobe import decks, measure, mismatch, spice

PERIOD = 625e-12
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
CELLS = ["d2s", "pfd", "cp", "dda", "dcell", "rbias", "sampler", "tgmux"]
SEEDS = tuple(range(1, 17))

# the detector path as core.sp wires it, with the core's node names, so that a device has one name here
# and in the core deck
INSTANCES = ["xref t0p t0n ref vdd vss d2s",
             "xfb t16p t16n fb vdd vss d2s",
             "xpfd ref fb pfd_en up upb dn dnb early vdd vss pfd",
             "xcp up upb dn dnb clk_div4 cp_en ps0 ps1 ps2 vctrl capp capn vdd vss cp",
             "xdda capp capn vctrl rail vdd vss dda"]

# TAP DRIVE
# One drive run of the nominal path has line cells drive t0 and t16 with the core's tap loads, and every
# path run (nominal and seeds) then replays its recorded tap waveforms. Ideal tanh ramps of 35 ps crossed
# at 13.6 mV/ps where the line's cells give 6.9 (t0) and 7.9 (t16), so the d2s offsets came out at about
# half their delay, and seed 6 read 7.3 ps where the whole loop held 11.0 (tt).
TAP_SWING = 0.40
START = 100e-12
# The clock source leads t0's crossing by the kit inverters, the receiver cell and cell 0 (about 99 ps,
# tt), and the t16 path's clock leads that by one cell, so that the two give a span near T at the lock
# point. Each path has a receiver ahead of its first cell, as the line has ahead of cell 0, so that t0 and
# t15 are driven by cells and not by the clock's full swing.
DRIVER_LEAD = 99e-12
CELL_DELAY = PERIOD / 16
# taps that carry what core.sp hangs on them, and the multiplexer code
TAPS = (0, 15, 16)
SELECT = 8
# clk_div4 rises about 58 ps after t0 in the core (d2s 32 ps, divider 26 ps with 17 samplers, tt); the
# bench clock's kit inverters add about 20 ps to its source
CLOCK_DELAY = 38e-12
SYNC_INPUT = "0.3f"
# vctrl's load: the triode-load gates of 20 cells of m=8, as the dda bench hangs them, in one device
VCTRL_LOADS = 20

# SCHEDULE (in reference cycles)
# vd is read half a period after each edge, so the pulse of cycle c lies between the readings of c - 1
# and c. The span error is zero, then ERROR, then zero again, each for STRETCH_CYCLES pulses; the drift at
# zero is the mean of the two zero stretches, which cancels a slow drift of the pump current over the run.
ENABLE_CYCLE = 1
FIRST_READING = 2
STRETCH_CYCLES = 4
ERROR = 10e-12
SHUNTS = (1e9, 5e8, 2e9)
# Against ngspice's own tolerances these halved a path run's CPU time at tt and moved seeds 6 and 4 by
# 0.000 and 0.009 ps and the nominal path by 0.001 ps.
TOLERANCES = "reltol=5e-3 abstol=1e-9 vntol=1e-4"
# capn at the operating points, as in the loop decks; the runs then start capn at the nominal vctrl,
# where the pump's common-mode loop holds it
CM_LEVEL = 0.30
# Instances whose m=N devices stay N devices; the dda's are lumped (see lumped()), here and in the seeded
# core alike.
KEPT = ("xref", "xfb", "xpfd", "xcp")
# The pump's reference devices are lumped although xcp is kept. They set Icp for UP and DN alike, so their
# draws scale the pump's gain and leave the offset between UP and DN, which the detector reads, alone.
REFERENCE = ("Nxcp_Nota", "Nxcp_Nsink", "Nxcp_Nmirror", "Nxcp_Nshift", "Nxcp_Nls", "Nxcp_Nobias", "Nxcp_Nnobias")
# vd step of the operating points that give the dda's gain
GAIN_STEP = 0.01


class DetectorError(ValueError):
    pass


# NETLIST

def flat_path(netlist):
    """The detector path flattened, each m=N device written as N devices: (lines, transistor names)."""
    return mismatch.flatten(netlist, INSTANCES)


def draws(transistors, seed):
    """Threshold offsets of every device for seed, by the name of each of the N devices of an m=N line."""
    return mismatch.with_offsets([], transistors, seed)[1]


def lumped(lines, offsets, kept=(), merged=()):
    """The flat lines with the N devices of each m=N line merged back into one instance with m=N, which
    carries the mean of their N offsets; the devices of the kept instances stay apart, except those whose
    names start with one of merged.

    The N devices share every node, so their summed current follows the mean offset to first order. The
    second-order term is not small in the pump, whose m=16 sources and sinks run near subthreshold, so
    d2s, pfd and cp are kept. The dda reaches the detector only through vctrl, where lumping moved
    vctrl by about 2 mV (seed 1, tt), and keeping its 900 devices would double the cost.
    """
    groups, order = {}, []
    for line in lines:
        words = line.split()
        name = words[0]
        match = re.fullmatch(r"(N.+)_m(\d+)", name)
        if match and any(match[1].startswith(f"N{instance}_") for instance in kept) \
                and not match[1].startswith(merged):
            match = None
        key = match[1] if match else name
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((int(match[2]) if match else None, " ".join(words[1:]), name))
    result = []
    for key in order:
        members = groups[key]
        rest = {body for _, body, _ in members}
        if len(rest) != 1:
            raise DetectorError(f"the copies of {key} differ")
        indices = [index for index, _, _ in members]
        if len(members) > 1 and sorted(indices) != list(range(len(members))):
            raise DetectorError(f"the copies of {key} are not numbered 0 to {len(members) - 1}")
        line = f"{key} {rest.pop()}" + (f" m={len(members)}" if len(members) > 1 else "")
        names = [name for _, _, name in members]
        drawn = [offsets[name] for name in names if name in offsets]
        if drawn and len(drawn) != len(names):
            raise DetectorError(f"only some copies of {key} have an offset")
        if drawn:
            line += f" delvtrand={np.mean(drawn):.6e}"
        result.append(line)
    missing = set(offsets) - {name for members in groups.values() for _, _, name in members}
    if missing:
        raise DetectorError(f"{len(missing)} devices with an offset are not in the netlist, first {sorted(missing)[0]}")
    return result


def core_with_draws(core_text, netlist, offsets):
    """core.sp with the detector path's instances replaced by their flat devices carrying the given
    offsets. The other blocks stay hierarchical, so their cost does not change."""
    lines, _ = flat_path(netlist)
    flat = lumped(lines, offsets, KEPT, REFERENCE)
    text = core_text
    for instance in INSTANCES:
        name = instance.split()[0]
        pattern = re.compile(rf"(?im)^{re.escape(name)}\s.*\n")
        if len(pattern.findall(text)) != 1:
            raise DetectorError(f"core.sp holds no single instance {name}")
        text = pattern.sub("", text)
    ends = re.search(r"(?im)^\.ends\b", text)
    if not ends:
        raise DetectorError("core.sp has no .ends")
    block = "* DETECTOR PATH, FLAT WITH THRESHOLD OFFSETS\n" + "\n".join(flat) + "\n"
    return text[:ends.start()] + block + text[ends.start():]


# DECK

def clock_rises(error=True):
    """Rising edges of the clock sources of the t0 path and of the t16 path; the t16 path's edges carry the
    known error from cycle on to cycle off."""
    on, off, cycles = schedule()
    t0 = [edge(cycle) - DRIVER_LEAD for cycle in range(cycles + 2)]
    t16 = [rise - CELL_DELAY + (ERROR if error and on <= cycle < off else 0.0) for cycle, rise in enumerate(t0)]
    return t0, t16


def drivers(band, vtap):
    """Line cells on a fixed control that drive t0 from the clock and t16 through a cell, each tap with
    its next cell and what core.sp hangs on it. The multiplexer's other inputs sit at the tap levels."""
    t0, t16 = clock_rises()
    lines = [decks.clock_drivers(t0, PERIOD), decks.clock_drivers(t16, PERIOD, positive="ck16p", negative="ck16n"),
             f"vtap vtap 0 {vtap:.5f}", "xtaprbias vtap tapvbn vdd vss rbias",
             decks.controls({f"tap{bit}": level for bit, level in decks.band_bits(band).items()})]
    bits = "vtap tapvbn tapb0 tapb1 tapb2 vdd vss dcell"
    lines += [f"xcellr ckp ckn rxp rxn {bits}", f"xcell0 rxp rxn t0p t0n {bits}", f"xcell1 t0p t0n t1p t1n {bits}",
              f"xcellr16 ck16p ck16n rx16p rx16n {bits}", f"xcell15 rx16p rx16n t15p t15n {bits}",
              f"xcell16 t15p t15n t16p t16n {bits}", f"xcell17 t16p t16n t17p t17n {bits}"]
    lines += [f"cwire{net}{side} {net}{side} vss {{0.15f*wire_scale}}" for net in ("rx", "rx16") for side in "pn"]
    for tap in (1, 17):
        for side in "pn":
            lines.append(f"Nload{tap}{side} vss t{tap}{side} vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 "
                         f"psej=3.04e-07 pdej=3.04e-07")
    lines += ["xdivck t0p t0n divck vdd vss d2s", "xload15 t15p t15n load15 vdd vss d2s"]
    for tap in TAPS:
        lines.append(f"xsample{tap} t{tap}p t{tap}n clk_div4 q{tap} vdd vss sampler")
        lines += [f"cwire{tap}{side} t{tap}{side} vss {{0.15f*wire_scale}}" for side in "pn"]
    inputs = []
    for tap in range(17):
        if tap in TAPS:
            inputs.append(f"t{tap}")
        else:
            lines += [f"vidle{tap}p idle{tap}p 0 {{vdd}}", f"vidle{tap}n idle{tap}n 0 {{vdd-{TAP_SWING}}}"]
            inputs.append(f"idle{tap}")
    lines += [decks.controls({f"s{bit}": SELECT >> bit & 1 for bit in range(4)}),
              "xmux " + " ".join(f"{tap}p" for tap in inputs) + "\n+ " + " ".join(f"{tap}n" for tap in inputs)
              + "\n+ s0 s1 s2 s3 muxp muxn vdd vss tgmux",
              "xout muxp muxn outck vdd vss d2s"]
    return "\n".join(lines)


def replay(data):
    """Sources that put the drive run's tap waveforms back on t0 and t16. A B-source's pwl sets no
    breakpoints: a V-source pwl of the same 3000 points cut the time step at each of them, and the run
    cost 3.5 times as much (tt)."""
    time = data["time"]
    lines = []
    for node in ("t0p", "t0n", "t16p", "t16n"):
        points = ", ".join(f"{moment:.5e}, {value:.5f}" for moment, value in zip(time, data[f"v({node})"]))
        lines.append(f"breplay{node} {node} 0 v=pwl(time, {points})")
    return "\n".join(lines)


def static_taps():
    """t0 and t16 held at the levels they start from, for the operating points."""
    low, high = f"{{vdd-{TAP_SWING}}}", "{vdd}"
    return "\n".join(f"vstatic{node} {node} 0 {level}"
                     for node, level in (("t0p", low), ("t0n", high), ("t16p", low), ("t16n", high)))


def schedule():
    """Cycles of the first errored pulse, the first pulse back at zero, and the last reading."""
    on = FIRST_READING + STRETCH_CYCLES + 1
    off = on + STRETCH_CYCLES
    return on, off, off - 1 + STRETCH_CYCLES


def edge(cycle):
    """Rising crossing of the tap sources in a cycle."""
    return START + cycle * PERIOD


def deck(header, netlist, flat, name, vd, common, taps, shunt=SHUNTS[0], operating_point=False, saved="", tolerances=""):
    """The path with Cf set to vd, capn to common and the taps given; a transient, or only the operating
    point."""
    _, _, cycles = schedule()
    stop = edge(cycles) + 0.6 * PERIOD
    clock_period = 4 * PERIOD
    enable = edge(ENABLE_CYCLE) - 0.3 * PERIOD
    if operating_point:
        # a plain op would ignore the .ic that sets Cf, so a transient's own operating point is read
        analysis = "tran 1p 1p\nlet vctrl_op = v(vctrl)[0]\nprint vctrl_op"
    else:
        analysis = (f"save v(capp) v(capn) v(vctrl) v(up) v(dn) v(ref) v(fb) v(xcp_refgate) {saved}\n"
                    f"tran {PERIOD / 200:.4e} {stop:.6e} 0 {PERIOD / 200:.4e}\nwrite {name}.raw")
    return f"""* areastrobe detector path: {name}
{header}
{netlist}
.options method=trap rshunt={shunt:.0e} klu {tolerances}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vss vss 0 0

* TAPS
{taps}

* LOGIC CLOCK
vsck ck_s 0 pulse(0 {{vdd}} {START + CLOCK_DELAY:.6e} 20p 20p {clock_period / 2 - 20e-12:.6e} {clock_period:.6e})
xck1 0 vbench ck_s ck_m INVx2_ASAP7_75t_L
xck2 0 vbench ck_m clk_div4 INVx4_ASAP7_75t_L

* CONTROLS
vpfd_en pfd_en 0 pwl(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {{vdd}})
vcp_en cp_en 0 {{vdd}}
vps0 ps0 0 0
vps1 ps1 0 0
vps2 ps2 0 0

* DETECTOR PATH
{chr(10).join(flat)}

* LOADS
cearly early 0 {SYNC_INPUT}
crail rail 0 {SYNC_INPUT}
vcell vdd cell 0.2
Nvctrlload cell vctrl vdd vdd pmos_lvt l=20n nfin=1 m={8 * VCTRL_LOADS} asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07

.ic v(capp)={common + vd:.5f} v(capn)={common:.5f}
.control
{analysis}
.endc
.end
"""


# MEASUREMENT

def drift(time, vd, first, last):
    """Mean change of vd a cycle from cycle first to cycle last, read half a period after each edge,
    where the pump is idle. Whole clk_div4 periods are spanned, so the reference's packets cancel."""
    if last - first < 4 or (last - first) % 4:
        raise DetectorError("a drift must span whole clk_div4 periods")
    time, vd = np.asarray(time, dtype=float), np.asarray(vd, dtype=float)
    if time.shape != vd.shape or time.size < 2 or not np.all(np.isfinite(vd)) or np.any(np.diff(time) <= 0):
        raise DetectorError("vd must be a finite waveform on increasing time")
    cycles = np.arange(first, last + 1)
    instants = edge(cycles) + PERIOD / 2
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise DetectorError("the run does not cover the drift window")
    samples = np.interp(instants, time, vd)
    return float((samples[-1] - samples[0]) / (last - first))


def offset(zero_before, with_error, zero_after, error_zero, error_on):
    """Span error at which the pump holds still: the drift at the zero stretches' error (mean of the
    stretches before and after) over the gain that the known error step shows. UP raises vd and shortens
    the span, so a path that drifts up at a span error of zero settles with the span short of T."""
    values = [zero_before, with_error, zero_after, error_zero, error_on]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise DetectorError("drifts and errors must be finite numbers")
    if error_on == error_zero:
        raise DetectorError("the known error must not be zero")
    zero = (zero_before + zero_after) / 2
    gain = (with_error - zero) / (error_on - error_zero)
    if gain <= 0:
        raise DetectorError("the pump's gain is not positive: the known error moved vd the wrong way")
    return error_zero - zero / gain, gain


def tap_errors(time, t0p, t0n, t16p, t16n):
    """Arrival of t16 behind t0 (s) at each cycle's edge from the first reading to the last, by cycle."""
    t0 = measure.differential_edges(time, t0p, t0n)
    t16 = measure.differential_edges(time, t16p, t16n)
    _, _, end = schedule()
    errors = {}
    for cycle in range(FIRST_READING, end + 1):
        near = [edges[np.abs(edges - edge(cycle)) < PERIOD / 4] for edges in (t0, t16)]
        if any(found.size != 1 for found in near):
            raise DetectorError(f"cycle {cycle}: t0 and t16 do not each cross once near the edge")
        errors[cycle] = float(near[1][0] - near[0][0])
    return errors


def stretch_errors(errors):
    """Mean tap error of the pulses in the two zero stretches, and in the errored stretch."""
    on, off, _ = schedule()
    zero = list(range(on - STRETCH_CYCLES, on)) + list(range(off, off + STRETCH_CYCLES))
    missing = [cycle for cycle in zero + list(range(on, off)) if cycle not in errors]
    if missing:
        raise DetectorError(f"no tap error for cycle {missing[0]}")
    return float(np.mean([errors[cycle] for cycle in zero])), float(np.mean([errors[cycle] for cycle in range(on, off)]))


def worst(mean, offsets):
    """The seed whose offset, added to the loop's mean span error, gives the largest magnitude:
    (seed, offset)."""
    if not offsets:
        raise DetectorError("there are no seeds")
    values = list(offsets.values())
    if not math.isfinite(mean) or not all(math.isfinite(value) for value in values):
        raise DetectorError("the mean and every offset must be finite")
    seed = max(offsets, key=lambda key: abs(mean + offsets[key]))
    return seed, offsets[seed]


def three_sigma(mean, offsets):
    """|mean| plus three sample sigmas (n - 1) of the seeds' offsets."""
    values = list(offsets.values()) if isinstance(offsets, dict) else list(offsets)
    if len(values) < 2:
        raise DetectorError("a sigma needs at least two seeds")
    if not math.isfinite(mean) or not all(math.isfinite(value) for value in values):
        raise DetectorError("the mean and every offset must be finite")
    return abs(mean) + 3 * float(np.std(values, ddof=1))


def figures(folder, name, errors):
    """(offset in s, gain in V a cycle per s of error, refgate at the end) of one run whose taps carried
    the stretch errors given."""
    data = spice.read_raw(folder / f"{name}.raw")
    time, vd = data["time"], data["v(capp)"] - data["v(capn)"]
    on, off, end = schedule()
    zero_before = drift(time, vd, on - 1 - STRETCH_CYCLES, on - 1)
    with_error = drift(time, vd, on - 1, off - 1)
    zero_after = drift(time, vd, off - 1, end)
    value, gain = offset(zero_before, with_error, zero_after, *errors)
    return value, gain, float(data["v(xcp_refgate)"][-1])


# RUN

def simulate(folder, name, make, tolerances=TOLERANCES):
    """Run the deck that make(shunt, tolerances) writes with each shunt in turn; a run whose time step
    collapses under the loose tolerances is run again with ngspice's own. Returns the log."""
    for shunt in SHUNTS:
        try:
            return spice.run_loose(lambda chosen: make(shunt, chosen), folder, name, tolerances)
        except spice.OperatingPointError:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
    raise spice.OperatingPointError(f"{name}: no operating point with any shunt")


def cases(seeds=SEEDS):
    """The nominal path (no draws) first, then each seed."""
    return [("nominal", None)] + [(f"seed{seed}", seed) for seed in seeds]


def start_points(vctrl, nominal_step, vd, step=GAIN_STEP):
    """Cf voltage of each case that puts its vctrl where the nominal path's is at vd. In the loop the
    line fixes vctrl at lock, so a seed whose dda sits off by some mV holds a different vd, and the pump's
    balance moves with vd. vctrl holds each case's operating point at vd, nominal_step the nominal's at
    vd + step."""
    if "nominal" not in vctrl:
        raise DetectorError("the nominal operating point is missing")
    gain = (vctrl["nominal"] - nominal_step) / step
    if not 0.5 < gain < 2:
        raise DetectorError(f"the dda's gain comes out at {gain:.3f}")
    return {name: vd + (level - vctrl["nominal"]) / gain for name, level in vctrl.items()}, gain


def run(header, netlist, folder, vd, band, processes=3, seeds=SEEDS, tolerances=TOLERANCES):
    """Offset of every seed against the nominal path's own offset, which the loop run already holds, with
    the nominal path at Cf voltage vd (the loop's lock point) and the tap cells in band. Returns offsets
    (s) and gains (V a cycle per s) by seed, the nominal offset and gain, the drive run's own offset, the
    tap errors of the zero stretches, the dda's gain, the device count and the CPU seconds."""
    folder = Path(folder)
    lines, transistors = flat_path(netlist)
    flats = {name: lumped(lines, {} if seed is None else draws(transistors, seed), KEPT, REFERENCE) for name, seed in cases(seeds)}
    flats["nominal_step"] = flats["nominal"]
    taps = {"static": static_taps()}
    saved = "v(t0p) v(t0n) v(t16p) v(t16n)"

    def level(job):
        name, start = job
        log = simulate(folder, f"{name}_op", lambda shunt, tolerances: deck(header, netlist, flats[name], f"{name}_op", start,
                                                                             CM_LEVEL, taps["static"], shunt, True,
                                                                             tolerances=tolerances), tolerances)
        return spice.measures(log, ["vctrl_op"])["vctrl_op"]

    def transient(job):
        name, start, level = job
        simulate(folder, name, lambda shunt, tolerances: deck(header, netlist, flats[name], name, start, level,
                                                              taps["replay"], shunt, tolerances=tolerances), tolerances)
        return figures(folder, name, taps["errors"])

    with ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        jobs = [(name, vd) for name, _ in cases(seeds)] + [("nominal_step", vd + GAIN_STEP)]
        levels = dict(zip([name for name, _ in jobs], pool.map(level, jobs)))
        nominal_step = levels.pop("nominal_step")
        starts, dda_gain = start_points(levels, nominal_step, vd)

        drive = drivers(band, levels["nominal"])
        simulate(folder, "drive", lambda shunt, tolerances: deck(header, netlist, flats["nominal"], "drive",
                                                                 starts["nominal"], levels["nominal"], drive, shunt,
                                                                 saved=saved, tolerances=tolerances), tolerances)
        data = spice.read_raw(folder / "drive.raw")
        taps["replay"] = replay(data)
        taps["errors"] = stretch_errors(tap_errors(data["time"], *(data[f"v({node})"] for node in saved[2:-1].split(") v("))))
        driven = figures(folder, "drive", taps["errors"])

        jobs = [(name, starts[name], levels["nominal"]) for name, _ in cases(seeds)]
        results = dict(zip([name for name, _ in cases(seeds)], pool.map(transient, jobs)))
    nominal = results.pop("nominal")
    cpu = sum(seconds for path, seconds in spice.CPU_SECONDS.items() if Path(path).parent == folder)
    return {"offsets": {seed: results[f"seed{seed}"][0] - nominal[0] for seed in seeds},
            "gains": {seed: results[f"seed{seed}"][1] for seed in seeds},
            "vd": {seed: starts[f"seed{seed}"] for seed in seeds},
            "nominal": nominal[0], "nominal_gain": nominal[1], "drive": driven[0], "tap_errors": taps["errors"],
            "dda_gain": dda_gain, "vctrl": levels["nominal"], "devices": len(transistors), "cpu": cpu}


def seed_offsets(netlist, seed):
    """The offsets that the detector bench gives each device for seed, by device name."""
    return draws(flat_path(netlist)[1], seed)
