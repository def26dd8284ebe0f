import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, measure, mismatch, spice, taps  # noqa: E402

KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
CELLS = ["d2s", "div4", "sampler", "tgmux", *taps.CELLS]
PERIOD = 625e-12
FREQUENCIES = [1.2e9, 1.6e9, 2.0e9]
EDGE = 20e-12
STEP = "2p"
FINE_STEP = "1p"
START = 200e-12

# The chains drive t0 from line cells in the band and on the control that put a cell's delay at T/16,
# and the 1.6 GHz chain's t0 is replayed into the d2s, aperture and seeded runs, with its first rising
# crossing at CROSSING. A replayed tap is stiff, so a copy's own kick onto it is not seen; the kick run
# keeps the 35 ps ramps (20-80 %) through 6 kOhm into 2 fF, a cell's output, to see it.
CROSSING = START + 40e-12
TAP_RESISTANCE = 6e3
TAP_NODE = "2f"
TAP_EDGE = 35e-12 / 625e-12
SWING = 0.40

# the recorded tap, then its sides scaled to a swing or its fall moved to a duty
D2S_CASES = [(0.40, 0.50), (0.34, 0.50), (0.47, 0.50), (0.40, 0.45), (0.40, 0.55)]
D2S_CYCLES = 10
# as core.sp wires them: the divider on t0 through its own d2s, and all 17 samplers on clk_div4
DIVIDER_TAP = 0
CLOCKED_SAMPLERS = 17
LOGIC_LOAD = "2f"
# From the zero start clk_div4 first rises on the first ck edge, and the sampling instant of the second
# edge and of every later one agreed to 0.001 ps (tt), so the runs end after two settled edges.
CHAIN_CYCLES = 9
# At 1.2 and 2.0 GHz only the sampling instant is taken, and the first settled edge gave the same
# instant as the mean of two to 0.0001 ps (tt, ss, ff), so those runs end after one.
INSTANT_CYCLES = 5
SYNC_INPUT = "0.3f"

APERTURE_STEP = 0.75e-12
# The walk runs from 34 ps to 2.5 ps, which still passes 2 ps beyond the slow decisions at ff. Against
# the walk to -2 ps the three figures were the same to six digits on ramp taps (tt, ss, ff).
APERTURE_CYCLES = 42
APERTURE_FIRST = 34e-12
KICK_STEP = 4e-12
# The walk runs from 60 ps to about -30 ps. Below -20 ps the kick is flat to 0.001 ps, and against the
# walk to -60 ps the spans moved by 0.6 % or less and the phase shift by 0.00003 ps (tt, ff).
KICK_CYCLES = 22
KICK_FIRST = 60e-12
# the two kit inverters of a bench clock
DRIVER_DELAY = 20e-12

# mismatch runs: a ref and an fb copy of the d2s per seed, and one sampler per seed whose decision is
# walked across the tap edge in finer steps around the nominal aperture
SEEDS = tuple(range(201, 217))
SEEDED_STEP = 0.8e-12
# The grid reaches 9.6 ps to the late side of the nominal aperture, where the first decision of a run
# leans, and 6.4 ps to the early side. On the line's tap edges the seeded shifts reached 3.1 ps late and
# 4.1 ps early (ss).
SEEDED_CYCLES = 20
LATE_POINTS = 12
# The walk first takes every fourth point of the grid, and then the three points inside the coarse step
# where each seed's decision changes, so a seed decides 10 times instead of 21, with the fine walk's
# lead-in. The two ends of that step keep their coarse decisions.
COARSE_STEPS = 4
# The seeded d2s copies carry an inverter and no divider, and their delay was the same to 0.001 ps from
# the first edge on (tt). A run of three cycles, which times one edge of each copy, gave the figures of
# five to 1e-8 ps (tt, ff).
D2S_MISMATCH_CYCLES = 3

# initial node voltages of the divider, as fractions of vdd: ax ay am2 am3 u bx by bm2 bm3 v q
START_STATES = [
    [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1],
    [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5],
    [1, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1],
    [0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 1],
    [1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0],
    [0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0],
    [0.3, 0.8, 0.1, 0.6, 0.7, 0.2, 0.9, 0.4, 0.5, 0.5, 0.2],
]
START_NODES = ["ax", "ay", "am2", "am3", "u", "bx", "by", "bm2", "bm3", "v", None]
START_CYCLES = 18
SETTLE_CYCLES = 4
# the clock load of the samplers and the logic, lumped for the start-up run only
STARTUP_LOAD = "4f"


def tap(name, period, delay, swing=SWING, duty=0.5):
    """A differential ramp tap for the kick run: VDD to VDD - swing, 20-80 % edges that scale with the
    period like the cell delay, through the cell's output resistance into its output node."""
    ramp = TAP_EDGE * period / 0.6
    width = duty * period - ramp
    low = f"{{vdd-{swing}}}"
    lines = []
    for side, (first, second) in (("p", (low, "{vdd}")), ("n", ("{vdd}", low))):
        lines.append(f"vs{name}{side} s{name}{side} 0 pulse({first} {second} {delay:.6e} {ramp:.6e} {ramp:.6e} {width:.6e} {period:.6e})")
        lines.append(f"rs{name}{side} s{name}{side} {name}{side} {TAP_RESISTANCE:g}")
        lines.append(f"cs{name}{side} {name}{side} 0 {TAP_NODE}")
    return "\n".join(lines)


def first_crossing(period):
    """Where the first ramp tap crossing falls after START: half the ramp plus the RC settling of the node."""
    return START + TAP_EDGE * period / 0.6 / 2 + 12e-12


def cmos(node, period, delay):
    """A CMOS clock: 20 ps pulse edges through INVx2 then INVx4 on the bench supply."""
    width = period / 2 - EDGE
    return (f"vs{node} s{node} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} {width:.6e} {period:.6e})\n"
            f"xd1{node} 0 vbench s{node} d{node} INVx2_ASAP7_75t_L\n"
            f"xd2{node} 0 vbench d{node} {node} INVx4_ASAP7_75t_L")


# KLU took the chains and the seeded d2s run 13 to 18 % fewer CPU-s than the default solver, with the
# same figures to five digits (tt).
def deck(header, netlist, title, body, analysis, saved):
    return f"""* areastrobe timing: {title}
{header}
{netlist}
.options method=trap klu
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


def transient(stop, step=STEP):
    return f"tran {step} {stop:.6e} 0 {step} uic"


# DECKS

def d2s_deck(header, netlist, window):
    body, saved = ["vd2s vd2s 0 {vdd}"], ["v(vd2s)", "i(vd2s)"]
    nominal_swing, nominal_duty = D2S_CASES[0]
    for index, (swing, duty) in enumerate(D2S_CASES):
        supply = "vd2s" if index == 0 else "vdd"
        body.append(taps.replay(f"t{index}", window, CROSSING, PERIOD, None if swing == nominal_swing else swing,
                                None if duty == nominal_duty else duty))
        body.append(f"xd2s{index} t{index}p t{index}n ck{index} {supply} 0 d2s")
        body.append(f"xdiv{index} ck{index} q{index} vdd 0 div4")
        body.append(f"cq{index} q{index} 0 {LOGIC_LOAD}")
        saved += [f"v(t{index}p)", f"v(t{index}n)", f"v(ck{index})"]
    stop = START + D2S_CYCLES * PERIOD
    return deck(header, netlist, "d2s", "\n".join(body), transient(stop), " ".join(saved))


CIN_CASES = [
    ("d2s", "high", "{vdd}", "{vdd-0.4}", None),
    ("d2s", "low", "{vdd-0.4}", "{vdd}", None),
    ("sampler", "ck_low_high", "{vdd}", "{vdd-0.4}", "0"),
    ("sampler", "ck_low_low", "{vdd-0.4}", "{vdd}", "0"),
    ("sampler", "ck_high_high", "{vdd}", "{vdd-0.4}", "{vdd}"),
    ("sampler", "ck_high_low", "{vdd-0.4}", "{vdd}", "{vdd}"),
]


def cin_deck(header, netlist):
    body, lets = [], []
    for index, (cell, _, positive, negative, clock) in enumerate(CIN_CASES):
        body.append(f"vp{index} p{index} 0 dc {positive} ac 1")
        body.append(f"vn{index} n{index} 0 dc {negative}")
        if cell == "d2s":
            body.append(f"x{index} p{index} n{index} o{index} vdd 0 d2s")
        else:
            body.append(f"vck{index} ck{index} 0 dc {clock}")
            body.append(f"x{index} p{index} n{index} ck{index} o{index} vdd 0 sampler")
        lets.append(f"let cin{index} = -imag(i(vp{index}))/(2*pi*1e9)")
        lets.append(f"print cin{index}")
    return f"""* areastrobe timing: input capacitance
{header}
{netlist}
vdd vdd 0 {{vdd}}
{chr(10).join(body)}
.control
ac lin 1 1e9 1e9
{chr(10).join(lets)}
.endc
.end
"""


def aperture_deck(header, netlist, window):
    clock_period = 2 * PERIOD + APERTURE_STEP
    first_clock = CROSSING + 2 * PERIOD - APERTURE_FIRST - DRIVER_DELAY
    body = [taps.replay("t", window, CROSSING, PERIOD), cmos("ck", clock_period, first_clock),
            "xs tp tn ck q vdd 0 sampler", f"cq q 0 {SYNC_INPUT}"]
    stop = first_clock + (APERTURE_CYCLES + 1) * clock_period
    saved = "v(tp) v(tn) v(ck) v(xs.o1) v(xs.o2)"
    return deck(header, netlist, "aperture", "\n".join(body), transient(stop, FINE_STEP), saved)


def kick_deck(header, netlist):
    clock_period = 2 * PERIOD + KICK_STEP
    first_clock = first_crossing(PERIOD) + 2 * PERIOD - KICK_FIRST - DRIVER_DELAY
    body = [cmos("ck", clock_period, first_clock)]
    for name, clock in (("a", "ck"), ("b", "0"), ("c", "vdd")):
        body += [tap(name, PERIOD, START), f"xs{name} {name}p {name}n {clock} q{name} vdd 0 sampler",
                 f"cq{name} q{name} 0 {SYNC_INPUT}"]
    stop = first_clock + (KICK_CYCLES + 1) * clock_period
    saved = "v(ap) v(an) v(bp) v(bn) v(cp) v(cn) v(ck)"
    return deck(header, netlist, "kick", "\n".join(body), transient(stop, FINE_STEP), saved)


def seeded(netlist, instances, seed):
    """Flat lines of the instances with a threshold offset on every transistor, drawn from seed."""
    lines, transistors = mismatch.flatten(netlist, instances)
    return "\n".join(mismatch.with_offsets(lines, transistors, seed)[0])


def d2s_mismatch_deck(header, netlist, window):
    body, saved = [], []
    for seed in SEEDS:
        instances = []
        for role in ("ref", "fb"):
            name = f"{role}{seed}"
            body.append(taps.replay(name, window, CROSSING, PERIOD))
            body.append(f"xl{name} 0 vdd o{name} l{name} INVx2_ASAP7_75t_L")
            instances.append(f"x{name} {name}p {name}n o{name} vdd 0 d2s")
            saved += [f"v({name}p)", f"v({name}n)", f"v(o{name})"]
        body.append(seeded(netlist, instances, seed))
    stop = START + D2S_MISMATCH_CYCLES * PERIOD
    return deck(header, netlist, "d2smismatch", "\n".join(body), transient(stop), " ".join(saved))


def grid_offset(point):
    """Tap edge minus clock edge at a point of the seeded walk, counted from its start LATE_POINTS steps
    before the nominal aperture; the nominal aperture itself is added by the caller."""
    return SEEDED_STEP * (LATE_POINTS - point)


def lead_in(node, offset):
    """A single clock pulse in series with the walk's source of a cmos clock, the first tap edge
    coming offset after its edge."""
    delay = CROSSING - offset - DRIVER_DELAY
    return f"vl{node} l{node} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} {PERIOD - EDGE:.6e} 1)"


def sampler_sweep_deck(header, netlist, window, title, starts, step, decisions, lead=None):
    """Every seed's sampler on its own replayed tap and clock driver, deciding decisions times with its
    clock walking by step a cycle from its own start, the tap edge starts[seed] after the clock edge. With
    lead, one decision at that offset comes a clock cycle before the walk, on the first tap edge."""
    clock_period = 2 * PERIOD + step
    first_clocks = {seed: CROSSING + 2 * PERIOD - starts[seed] - DRIVER_DELAY for seed in SEEDS}
    body, saved = [], []
    for seed in SEEDS:
        name = f"s{seed}"
        clock = cmos(f"ck{name}", clock_period, first_clocks[seed])
        if lead is not None:
            clock = clock.replace(f"vsck{name} sck{name} 0 ", f"vsck{name} sck{name} lck{name} ", 1)
            clock += "\n" + lead_in(f"ck{name}", lead)
        # each sampler has its own clock driver, so its clock edge is the one the nominal aperture saw
        body += [taps.replay(name, window, CROSSING, PERIOD), clock, f"cq{name} q{name} 0 {SYNC_INPUT}",
                 seeded(netlist, [f"x{name} {name}p {name}n ck{name} q{name} vdd 0 sampler"], seed)]
        saved += [f"v({name}p)", f"v({name}n)", f"v(ck{name})", f"v(x{name}_o1)", f"v(x{name}_o2)"]
    # The run ends half a tap period after the latest seed's last clock edge, long before the earliest
    # seed's next one. Against a run to that next edge every shift was the same (tt, ff), and the slowest
    # decision of the aperture walk took 95 ps (ss).
    stop = max(first_clocks.values()) + DRIVER_DELAY + (decisions - 1) * clock_period + PERIOD / 2
    return deck(header, netlist, title, "\n".join(body), transient(stop, FINE_STEP), " ".join(saved))


def coarse_deck(header, netlist, window, aperture):
    starts = {seed: aperture + grid_offset(0) for seed in SEEDS}
    return sampler_sweep_deck(header, netlist, window, "samplercoarse", starts, COARSE_STEPS * SEEDED_STEP,
                              SEEDED_CYCLES // COARSE_STEPS + 1)


def walk_decisions(folder, title, count, skip):
    """Offsets and decisions of every seed's walk in a run, which must hold count decisions each."""
    data = spice.read_raw(folder / f"{title}.raw")
    time = data["time"]
    walks = {}
    for seed in SEEDS:
        name = f"s{seed}"
        vdd = float(np.max(data[f"v(ck{name})"]))
        offsets, decisions, _ = decide(time, data[f"v({name}p)"], data[f"v({name}n)"], data[f"v(ck{name})"],
                                       data[f"v(x{name}_o1)"], data[f"v(x{name}_o2)"], vdd, skip)
        if offsets.size != count:
            raise spice.SimulationError(f"seed {seed} made {offsets.size} decisions in {title}, not {count}")
        walks[seed] = offsets, decisions
    return walks


def coarse_steps(folder):
    """For each seed, the coarse step where its decision changed: the number of the coarse point before
    it, and the offsets and decisions at both ends."""
    steps = {}
    for seed, (offsets, decisions) in walk_decisions(folder, "samplercoarse", SEEDED_CYCLES // COARSE_STEPS + 1, 1).items():
        before = int(np.count_nonzero(offsets > flip_between(offsets, decisions))) - 1
        steps[seed] = before, offsets[before:before + 2], decisions[before:before + 2]
    return steps


def fine_starts(folder, aperture):
    """For each seed, the grid offset of the first point inside the coarse step where its decision
    changed, where its fine walk starts."""
    return {seed: aperture + grid_offset(before * COARSE_STEPS + 1) for seed, (before, _, _) in coarse_steps(folder).items()}


def fine_deck(header, netlist, window, starts, aperture):
    # The first decision of a run leaned to 1, by up to 3 ps (5 of 16 seeds at tt), so the fine walk
    # opens with one decision that is not counted, at the first point of the grid as the coarse walk does.
    # It comes on the first tap edge, a clock cycle before the walk, where the coarse walk takes its first.
    return sampler_sweep_deck(header, netlist, window, "samplermismatch", starts, SEEDED_STEP, COARSE_STEPS - 1,
                              aperture + grid_offset(0))


def startup_deck(header, netlist, vdd):
    body = [cmos("ck", PERIOD, START)]
    saved = ["v(ck)"]
    for index, state in enumerate(START_STATES):
        body.append(f"xdiv{index} ck q{index} vdd 0 div4")
        body.append(f"cq{index} q{index} 0 {STARTUP_LOAD}")
        nodes = [f"xdiv{index}.{node}" if node else f"q{index}" for node in START_NODES]
        body.append(".ic " + " ".join(f"v({node})={level * vdd:.4f}" for node, level in zip(nodes, state)))
        saved.append(f"v(q{index})")
    stop = START + START_CYCLES * PERIOD
    return deck(header, netlist, "startup", "\n".join(body), transient(stop), " ".join(saved))


def nominal(frequency):
    return abs(frequency - 1 / PERIOD) < 1e6


def chain_title(frequency, samplers, divider_tap=DIVIDER_TAP):
    return (f"chain{frequency / 1e9:.1f}".replace(".", "p") + ("" if samplers == CLOCKED_SAMPLERS else f"x{samplers}")
            + ("" if divider_tap == DIVIDER_TAP else f"t{divider_tap}"))


def chain_deck(header, netlist, frequency, drive, samplers=CLOCKED_SAMPLERS, divider_tap=DIVIDER_TAP):
    """The bench clock through the receiver cell and cell 0 onto t0 and two more cells onto t1 and t2, in the band and
    on the vctrl of drive. Each tap carries what core.sp hangs on it: t0 the ref and divider d2s, t1 a d2s,
    every tap a sampler, the wire and a multiplexer input. The samplers of taps 2 to 16 sit on t2."""
    period = 1 / frequency
    title = chain_title(frequency, samplers, divider_tap)
    cycles = CHAIN_CYCLES if nominal(frequency) else INSTANT_CYCLES
    body = [decks.clock_drivers(decks.clock_edges(period, cycles, start=START), period), taps.bias(*drive),
            taps.cell("cellr", "ck", "rx"), taps.cell("cell0", "rx", "t0"), taps.cell("cell1", "t0", "t1"),
            taps.cell("cell2", "t1", "t2"), taps.wire("rx"), taps.wire("t0"), taps.wire("t1"), taps.wire("t2"), taps.multiplexer(["t0", "t1", "t2"]),
            "xref t0p t0n ref vdd 0 d2s", "xpfdin 0 vdd ref pfdin INVx2_ASAP7_75t_L", "xload1 t1p t1n load1 vdd 0 d2s",
            "vdiv vdiv 0 {vdd}", "vsmp vsmp 0 {vdd}",
            f"xd2s t{divider_tap}p t{divider_tap}n ck vdd 0 d2s", "xdiv ck q vdiv 0 div4", f"cq q 0 {LOGIC_LOAD}",
            "xs0 t0p t0n q s0 vsmp 0 sampler", f"cs0 s0 0 {SYNC_INPUT}"]
    for index in range(1, samplers):
        tap = 1 if index == 1 else 2
        body.append(f"xs{index} t{tap}p t{tap}n q s{index} vsmp 0 sampler")
    stop = START + cycles * period
    saved = "v(t0p) v(t0n) v(t1p) v(t1n) v(ck) v(q) v(s0) v(vdiv) i(vdiv) i(vsmp)"
    return deck(header, netlist, title, "\n".join(body), transient(stop), saved)


# FIGURES

def d2s_figures(folder):
    data = spice.read_raw(folder / "d2s.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vd2s)"]))
    first = START + 3 * PERIOD
    figures = {}
    for index, (swing, duty) in enumerate(D2S_CASES):
        rises_in = measure.differential_edges(time, data[f"v(t{index}p)"], data[f"v(t{index}n)"], True)
        falls_in = measure.differential_edges(time, data[f"v(t{index}p)"], data[f"v(t{index}n)"], False)
        rises_out = measure.crossings(time, data[f"v(ck{index})"], vdd / 2, True)
        falls_out = measure.crossings(time, data[f"v(ck{index})"], vdd / 2, False)
        rises_in, falls_in = rises_in[rises_in > first][:-1], falls_in[falls_in > first][:-1]
        rise = float(np.mean(measure.delays(rises_in, rises_out))) * 1e12
        fall = float(np.mean(measure.delays(falls_in, falls_out))) * 1e12
        duty_in = measure.duty_cycle(time, data[f"v(t{index}p)"] - data[f"v(t{index}n)"], 0.0, first, time[-1])
        duty_out = measure.duty_cycle(time, data[f"v(ck{index})"], vdd / 2, first, time[-1])
        tag = f"sw{swing * 1000:.0f}mv_duty{duty * 100:.0f}"
        if index == 0:
            figures["d2s_delay_rise_ps"] = rise
            figures["d2s_delay_fall_ps"] = fall
            figures["d2s_duty_distortion_pct"] = (duty_out - duty_in) * 100
            figures["d2s_power_uw"] = measure.average_power(time, data["v(vd2s)"], data["i(vd2s)"],
                                                            first, first + 6 * PERIOD) * 1e6
        elif duty == 0.5:
            figures[f"d2s_delay_rise_{tag}_ps"] = rise
        else:
            figures[f"d2s_duty_distortion_{tag}_pct"] = (duty_out - duty_in) * 100
    return figures


def cin_figures(log):
    figures, sampler = {}, {}
    for index, (cell, state, *_rest) in enumerate(CIN_CASES):
        found = re.search(rf"(?m)^cin{index}\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise spice.SimulationError(f"the ac run printed no cin{index}")
        capacitance = float(found[1]) * 1e15
        if not capacitance > 0:
            raise spice.SimulationError(f"cin{index} is {found[1]}, not a positive capacitance")
        if cell == "d2s":
            figures[f"d2s_cin_{state}_ff"] = capacitance
        else:
            sampler[state] = capacitance
    figures["sampler_cin_ck_low_ff"] = (sampler["ck_low_high"] + sampler["ck_low_low"]) / 2
    figures["sampler_cin_ck_high_ff"] = (sampler["ck_high_high"] + sampler["ck_high_low"]) / 2
    return figures


def decide(time, positive, negative, clock, first, second, vdd, skip=1):
    """Tap edge minus clock edge, decision (1 for a low o1) and resolve time at each clock edge of a
    walking-clock run. first and second are the sense nodes (o1, o2). The first skip clock edges are
    not counted: the driver's own edge at the start and any lead-in decision."""
    taps = measure.differential_edges(time, positive, negative, True)
    clocks = measure.crossings(time, clock, vdd / 2, True)[skip:]
    if taps.size == 0 or clocks.size < 3:
        raise spice.SimulationError("the walking-clock run has too few edges")
    offsets, decisions, resolves = [], [], []
    for edge in clocks:
        nearest = taps[np.argmin(np.abs(taps - edge))]
        window = (time > edge) & (time < edge + PERIOD)
        split = np.abs(first[window] - second[window])
        if not np.any(split > vdd / 2):
            raise spice.SimulationError(f"the sampler did not resolve the edge at {edge:g} s")
        offsets.append(nearest - edge)
        resolves.append(time[window][np.argmax(split > vdd / 2)] - edge)
        decisions.append(1 if first[window][np.argmax(split > vdd / 2)] < vdd / 2 else 0)
    return np.array(offsets), np.array(decisions), np.array(resolves)


def flip_between(offsets, decisions):
    """The offset half way between the two walk points where the decision changes, which it must do
    exactly once over offsets that fall from point to point."""
    offsets, decisions = np.asarray(offsets, dtype=float), np.asarray(decisions)
    if offsets.size != decisions.size or offsets.size < 2 or not np.all(np.diff(offsets) < 0):
        raise spice.SimulationError("the walk's offsets do not fall from point to point")
    flips = np.nonzero(np.diff(decisions))[0]
    if flips.size != 1:
        raise spice.SimulationError(f"the sampler decision changed {flips.size} times over the sweep")
    return (offsets[flips[0]] + offsets[flips[0] + 1]) / 2


def decision_flip(time, positive, negative, clock, first, second, vdd, skip=1):
    """Tap edge minus clock edge at which the sampler's decision changes over a walking-clock run,
    the offsets of its decisions and their resolve times."""
    offsets, decisions, resolves = decide(time, positive, negative, clock, first, second, vdd, skip)
    return flip_between(offsets, decisions), offsets, resolves


def aperture_figures(folder):
    data = spice.read_raw(folder / "aperture.raw")
    vdd = float(np.max(data["v(ck)"]))
    aperture, offsets, resolves = decision_flip(data["time"], data["v(tp)"], data["v(tn)"], data["v(ck)"],
                                                data["v(xs.o1)"], data["v(xs.o2)"], vdd)
    slow = offsets[resolves > 2 * resolves.min()]
    if slow.size == 0:
        raise spice.SimulationError("the sweep did not reach the metastable region")
    return {"sampler_aperture_ps": aperture * 1e12, "sampler_resolve_ps": resolves.min() * 1e12,
            "sampler_window_ps": (slow.max() - slow.min() + APERTURE_STEP) * 1e12}, aperture


def tap_slope(time, positive, negative):
    """Mean slope of the differential tap at its rising zero crossings (V/s)."""
    difference = np.asarray(positive) - np.asarray(negative)
    edges = measure.differential_edges(time, positive, negative, True)
    if edges.size == 0:
        raise spice.SimulationError("the tap has no rising edge")
    slope = np.gradient(difference, time)
    return float(np.mean(np.interp(edges, time, slope)))


def mismatch_summary(values, pairs=None):
    """Mean, sample sigma and the worst distance from a reference (pairs of values give their worst
    difference, the first of each pair minus the second)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a mismatch figure needs at least two finite values")
    result = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1))}
    if pairs is not None:
        pairs = np.asarray(pairs, dtype=float).reshape(-1, 2)
        if pairs.shape[0] == 0 or not np.all(np.isfinite(pairs)):
            raise measure.MeasureError("no pairs to compare")
        differences = pairs[:, 0] - pairs[:, 1]
        result["worst_pair"] = float(differences[np.argmax(np.abs(differences))])
    return result


def window_edges(instants, late_ps, early_ps):
    """Latest and earliest sampling instant in % of T over (instant in ps, period in s) pairs, with the
    worst seeded sampler shifts added: the latest sampler decides late_ps later than nominal and the
    earliest early_ps earlier. The nominal edges are printed as well."""
    if not instants or late_ps < 0 or early_ps < 0:
        raise measure.MeasureError("no sampling instants, or a negative sampler shift")
    nominal = [instant * 1e-12 / period * 100 for instant, period in instants]
    latest = [(instant + late_ps) * 1e-12 / period * 100 for instant, period in instants]
    earliest = [(instant - early_ps) * 1e-12 / period * 100 for instant, period in instants]
    return {"sample_instant_latest_pct": max(latest), "sample_instant_earliest_pct": min(earliest),
            "sample_instant_latest_nominal_pct": max(nominal), "sample_instant_earliest_nominal_pct": min(nominal)}


def d2s_mismatch_figures(folder):
    data = spice.read_raw(folder / "d2smismatch.raw")
    time = data["time"]
    vdd = spice.corner_value(spice.header_text(), "vdd")
    first = START + PERIOD
    pairs = []
    for seed in SEEDS:
        pair = []
        for role in ("ref", "fb"):
            name = f"{role}{seed}"
            rises_in = measure.differential_edges(time, data[f"v({name}p)"], data[f"v({name}n)"], True)
            rises_out = measure.crossings(time, data[f"v(o{name})"], vdd / 2, True)
            rises_in = rises_in[rises_in > first][:-1]
            pair.append(float(np.mean(measure.delays(rises_in, rises_out))) * 1e12)
        pairs.append(pair)
    summary = mismatch_summary(np.ravel(pairs), pairs)
    return {"d2s_mismatch_rise_mean_ps": summary["mean"], "d2s_mismatch_rise_sigma_ps": summary["sigma"],
            "d2s_mismatch_pair_worst_ps": summary["worst_pair"]}


def sampler_mismatch_figures(folder, aperture):
    steps = coarse_steps(folder)
    walks = walk_decisions(folder, "samplermismatch", COARSE_STEPS - 1, 2)
    data = spice.read_raw(folder / "samplermismatch.raw")
    time = data["time"]
    shifts, slopes = [], []
    for seed in SEEDS:
        name = f"s{seed}"
        (_, ends, end_decisions), (offsets, decisions) = steps[seed], walks[seed]
        offsets = np.concatenate([ends[:1], offsets, ends[1:]])
        flip = flip_between(offsets, np.concatenate([end_decisions[:1], decisions, end_decisions[1:]]))
        shifts.append(flip - aperture)
        slopes.append(tap_slope(time, data[f"v({name}p)"], data[f"v({name}n)"]))
    shifts = np.array(shifts)
    summary = mismatch_summary(shifts)
    slope = float(np.mean(slopes))
    # a later flip is a later sampling instant, as the nominal instant is the clock edge plus the aperture
    return {"sampler_shift_sigma_ps": summary["sigma"] * 1e12, "sampler_shift_late_ps": max(shifts.max(), 0.0) * 1e12,
            "sampler_shift_early_ps": max(-shifts.min(), 0.0) * 1e12,
            "sampler_offset_sigma_mv": summary["sigma"] * slope * 1e3}


def kick_figures(folder, instant):
    data = spice.read_raw(folder / "kick.raw")
    time = data["time"]
    vdd = float(np.max(data["v(ck)"]))
    edges = {name: measure.differential_edges(time, data[f"v({name}p)"], data[f"v({name}n)"], True)
             for name in "abc"}
    # the three taps are paired edge by edge
    if len({edges[name].size for name in "abc"}) != 1:
        raise spice.SimulationError("the kick taps have different numbers of edges")
    figures = {}
    for direction, rising in (("rise", True), ("fall", False)):
        clocks = measure.crossings(time, data["v(ck)"], vdd / 2, rising)[1:]
        offsets, against_low, against_high = [], [], []
        for clock in clocks:
            index = int(np.argmin(np.abs(edges["a"] - clock)))
            offsets.append(edges["a"][index] - clock)
            against_low.append(edges["a"][index] - edges["b"][index])
            against_high.append(edges["a"][index] - edges["c"][index])
        order = np.argsort(offsets)
        offsets, against_low, against_high = (np.array(values)[order] for values in (offsets, against_low, against_high))
        if offsets[0] > -20e-12 or offsets[-1] < 40e-12:
            raise spice.SimulationError("the kick sweep does not reach both sides of the clock edge")
        # reference: the tap whose sampler holds the state the clocked one had before this edge
        reference = against_low if rising else against_high
        if rising:
            figures["sampler_phase_shift_ps"] = float(np.mean(against_high[offsets < -20e-12])) * 1e12
        figures[f"sampler_kick_{direction}_ps"] = float(np.max(np.abs(reference))) * 1e12
        # tap k crosses k T/16 after t0 and the clock reaches every sampler at once
        shifts = np.interp(np.arange(17) * PERIOD / 16 - instant, offsets, reference,
                           left=float(reference[0]), right=float(reference[-1])) - float(reference[0])
        figures[f"kick_span_{direction}_ps"] = float(np.sum(shifts)) * 1e12
    return figures


def startup_figures(folder):
    data = spice.read_raw(folder / "startup.raw")
    time = data["time"]
    vdd = float(np.max(data["v(ck)"]))
    clocks = measure.crossings(time, data["v(ck)"], vdd / 2, True)
    settled = clocks[SETTLE_CYCLES]
    errors = 0
    for index in range(len(START_STATES)):
        rises = measure.crossings(time, data[f"v(q{index})"], vdd / 2, True)
        rises = rises[rises > settled]
        periods = np.diff(rises)
        if rises.size < 3 or np.any(np.abs(periods - 4 * PERIOD) > 0.05 * PERIOD):
            errors += 1
            continue
        duty = measure.duty_cycle(time, data[f"v(q{index})"], vdd / 2, rises[0], rises[-1])
        if abs(duty - 0.5) > 0.05:
            errors += 1
    return {"div4_start_errors": errors}


def chain_figures(folder, frequency, aperture, samplers=CLOCKED_SAMPLERS, divider_tap=DIVIDER_TAP):
    period = 1 / frequency
    title = chain_title(frequency, samplers, divider_tap)
    data = spice.read_raw(folder / f"{title}.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdiv)"]))
    first = START + 4 * period
    t0 = measure.differential_edges(time, data["v(t0p)"], data["v(t0n)"], True)
    t1 = measure.differential_edges(time, data[f"v(t{divider_tap}p)"], data[f"v(t{divider_tap}n)"], True)
    ck = measure.crossings(time, data["v(ck)"], vdd / 2, True)
    q = measure.crossings(time, data["v(q)"], vdd / 2, True)
    q = q[q > first]
    needed = 2 if nominal(frequency) else 1
    if q.size < needed:
        raise spice.SimulationError(f"{title}: clk_div4 has fewer than {needed} rising edges after settling")
    instants = [edge - t0[t0 < edge][-1] for edge in q]
    instant = float(np.mean(instants))
    tag = f"{frequency / 1e9:.1f}ghz".replace(".", "p")
    if samplers != CLOCKED_SAMPLERS:
        tag += f"_{samplers}samplers"
    if divider_tap != DIVIDER_TAP:
        tag += f"_t{divider_tap}tap"
    figures = {f"clkdiv4_instant_{tag}_pct": instant / period * 100,
               f"sample_instant_{tag}_pct": (instant + aperture) / period * 100,
               f"sample_instant_{tag}_ps": (instant + aperture) * 1e12}
    if data["v(s0)"][-1] < vdd / 2:
        raise spice.SimulationError(f"{title}: the sampler on t0 reads 0, so it does not sample inside the high phase")
    if divider_tap != DIVIDER_TAP:
        return figures, None
    if samplers == CLOCKED_SAMPLERS:
        figures.update(edge_figures(data, first, period, tag))
    if samplers != CLOCKED_SAMPLERS:
        figures[f"div4_ck_to_q_{samplers}samplers_ps"] = float(np.mean([edge - ck[ck < edge][-1] for edge in q])) * 1e12
        return figures, None
    if nominal(frequency):
        figures["div4_ck_to_q_ps"] = float(np.mean([edge - ck[ck < edge][-1] for edge in q])) * 1e12
        figures["d2s_div4_delay_ps"] = float(np.mean([edge - t1[t1 < edge][-1] for edge in q])) * 1e12
        figures["div4_duty_pct"] = measure.duty_cycle(time, data["v(q)"], vdd / 2, q[0], q[-1]) * 100
        window = (q[0], q[-1])
        figures["div4_power_uw"] = measure.average_power(time, data["v(vdiv)"], data["i(vdiv)"], *window) * 1e6
        figures["sampler_power_uw"] = measure.average_power(time, data["v(vdiv)"], data["i(vsmp)"], *window) * 1e6 / samplers
    return figures, instant if nominal(frequency) else None


def edge_figures(data, first, period, tag):
    """Rising delay of cell 1 (t0 to t1) and the differential slopes of t0 and t1 at their rising
    crossings, over the settled part of a chain."""
    time = data["time"]
    t0 = measure.differential_edges(time, data["v(t0p)"], data["v(t0n)"])
    t1 = measure.differential_edges(time, data["v(t1p)"], data["v(t1n)"])
    starts = t0[(t0 > first) & (t0 < time[-1] - period / 4)]
    if starts.size == 0:
        raise spice.SimulationError("the chain has no settled t0 edge")
    delays = measure.delays(starts, t1)
    if np.any(delays > period / 4):
        raise spice.SimulationError("t1 does not follow t0 within a quarter period")
    settled = time > first
    slopes = {tap: taps.crossing_slope(time[settled], data[f"v({tap}p)"][settled], data[f"v({tap}n)"][settled])
              for tap in ("t0", "t1")}
    return {f"cell_delay_{tag}_ps": float(np.mean(delays)) * 1e12,
            f"tap_slope_t0_{tag}_mv_per_ps": slopes["t0"] * 1e-9, f"tap_slope_t1_{tag}_mv_per_ps": slopes["t1"] * 1e-9}


def recorded_tap(folder):
    """One settled period of t0 from the 1.6 GHz chain, starting a quarter period before a rise and
    holding no clk_div4 edge, whose samplers' kick would otherwise come back every cycle."""
    data = spice.read_raw(folder / f"{chain_title(1 / PERIOD, CLOCKED_SAMPLERS)}.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdiv)"]))
    rises = measure.differential_edges(time, data["v(t0p)"], data["v(t0n)"])
    events = np.concatenate([measure.crossings(time, data["v(q)"], vdd / 2, rising) for rising in (True, False)])
    start = taps.clean_start(rises[rises > START + 4 * PERIOD], events, PERIOD, time[-1])
    return taps.period_window(time, data["v(t0p)"], data["v(t0n)"], start, PERIOD)


def main():
    header = spice.header_text()
    netlist = spice.netlist_text(CELLS, kit=KIT)
    taps.require(netlist, CELLS)
    folder = spice.work_folder("timing")
    vdd = spice.corner_value(header, "vdd")
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibration = pool.submit(taps.calibrate, header, netlist, folder, FREQUENCIES)
        others = {"startup": startup_deck(header, netlist, vdd), "kick": kick_deck(header, netlist)}
        jobs = [pool.submit(spice.run, text, folder, title) for title, text in others.items()]
        cin_log = pool.submit(spice.run, cin_deck(header, netlist), folder, "cin")
        drives, delays = calibration.result()
        for job in jobs:
            job.result()
        chains = {chain_title(frequency, CLOCKED_SAMPLERS): chain_deck(header, netlist, frequency, drives[frequency][:2])
                  for frequency in FREQUENCIES}
        for job in [pool.submit(spice.run, text, folder, title) for title, text in chains.items()]:
            job.result()
        window = recorded_tap(folder)
        replayed = {"d2s": d2s_deck(header, netlist, window), "aperture": aperture_deck(header, netlist, window),
                    "d2smismatch": d2s_mismatch_deck(header, netlist, window)}
        for job in [pool.submit(spice.run, text, folder, title) for title, text in replayed.items()]:
            job.result()
        cin_log = cin_log.result()
    found, aperture = aperture_figures(folder)
    spice.run(coarse_deck(header, netlist, window, aperture), folder, "samplercoarse")
    spice.run(fine_deck(header, netlist, window, fine_starts(folder, aperture), aperture), folder, "samplermismatch")

    figures = taps.drive_figures(drives, delays)
    figures.update(d2s_figures(folder))
    figures.update(cin_figures(cin_log))
    figures.update(found)
    figures.update(d2s_mismatch_figures(folder))
    figures.update(sampler_mismatch_figures(folder, aperture))
    instant = None
    instants = []
    for frequency in FREQUENCIES:
        found, nominal = chain_figures(folder, frequency, aperture)
        figures.update(found)
        instants += [(value, 1 / frequency) for name, value in found.items()
                     if name.startswith("sample_instant") and name.endswith("_ps")]
        instant = nominal if nominal is not None else instant
    if len(instants) != len(FREQUENCIES):
        raise measure.MeasureError(f"{len(instants)} sampling instants for {len(FREQUENCIES)} frequencies")
    figures.update(window_edges(instants, figures["sampler_shift_late_ps"], figures["sampler_shift_early_ps"]))
    figures.update(kick_figures(folder, instant))
    figures["kick_spe_ps"] = (figures["kick_span_rise_ps"] + figures["kick_span_fall_ps"]) / 4
    figures.update(startup_figures(folder))
    figures["cpu_s"] = sum(spice.CPU_SECONDS.values())
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
