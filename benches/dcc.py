"""Duty trim testbench: the RTL's trim on the transistor output path, from the multiplexer to the comparator."""

import json
import math
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, logic, measure, mismatch, spice, taps  # noqa: E402
from benches import output  # noqa: E402

FREQ = 1.6e9
T = 1 / FREQ
CLOCK_PERIOD = 4 / FREQ        # clk_div4
SELECT = 15
DUTIES = (45.0, 50.0, 55.0)
# The line's pulse-width distortion at tap 15, in % of T: the mean over the mismatch bench's 16 seeds
# (-0.93 %) in magnitude plus three sigma (0.86 %), tt, with the receiver ahead of cell 0 (mismatch bench
# by hand). Each outer input duty is moved outwards by it.
LINE_DISTORTION_PCT = 3.50
SEEDS = (31, 32, 33, 34, 35, 36)
SETTLE_SHARE = 0.001           # averager within 0.1 % of duty of its settled value
# the comparator fires about T/8 after t0, as clk_div4 does in the core
SAMPLE_DELAY = T / 8

CELLS = ["tgmux", "d2s", "dcc", "obuf", "dcsense", "cmp", "sampler", *taps.CELLS]
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
OPTIONS = ".options method=trap gminsteps=0"

# A draw can leave the operating point of a deck with MOS capacitors singular at an internal node (ss,
# seed 34, code 14). Such a deck runs again with a shunt on every node, as the line and loop decks do.
SHUNTS = (None, *taps.SHUNTS)

# RECORDING RUN (in periods)
# The path settles within two periods of its operating point. The last period is replayed, and the duty
# is read over the last two, which agreed within 0.01 % with a run of four periods and with a 2 ps step.
RECORD_PERIODS = 3
RECORD_MAX_STEP = 4e-12

# DECISION RUN
# The comparator's clock is locked to the strobe at a quarter of its frequency, so the averager shows it
# the same voltage at every edge and the decisions repeat. The first decision is dropped, since the
# comparator starts from its operating point.
DECISIONS = 3
DECISION_MAX_STEP = 10e-12
# An averager that drifts by more than this over the decisions had not started from its settled state.
DRIFT_LIMIT = 0.5e-3

PATH = {"xmux": output.mux_instance(),
        "xd2s": "xd2s muxp muxn dccin vdd 0 d2s",
        "xdcc": "xdcc dccin dccout c0 c1 c2 c3 c4 vbn vdd 0 dcc",
        "xobuf": "xobuf dccout oe strobe strobe_b vdd 0 obuf",
        "xcmp": "xcmp avgp avgn swap ck q vdd 0 cmp"}


class TrimError(RuntimeError):
    pass


def widened(duty):
    """An input duty (%) moved away from 50 % by the line's distortion."""
    if not 0 < duty < 100:
        raise TrimError(f"an input duty of {duty} % is not a duty")
    return duty + LINE_DISTORTION_PCT * float(np.sign(duty - 50.0))


def inputs():
    """(seed, input duty, widened duty) of every trim, seeds inside duties."""
    return [(seed, duty, widened(duty)) for duty in DUTIES for seed in SEEDS]


# MISMATCH

def drawn_path(netlist, seed):
    """Flat lines of every path instance with each device's own threshold offset from seed, by instance."""
    lines, transistors = mismatch.flatten(netlist, list(PATH.values()))
    drawn, draws = mismatch.with_offsets(lines, transistors, seed)
    parts = {name: [] for name in PATH}
    for line in drawn:
        element = line.split()[0]
        owner = [name for name in PATH if element[1:].lower().startswith(name + "_")]
        if len(owner) != 1:
            raise TrimError(f"{element} belongs to no single path instance")
        parts[owner[0]].append(line)
    if any(not part for part in parts.values()):
        raise TrimError("a path instance flattened to nothing")
    return {name: "\n".join(part) + "\n" for name, part in parts.items()}, draws


def averager_loads(netlist, level):
    """The averager's two resistors, with their values from its subcircuit, from strobe and strobe_b to a
    bench node held at level."""
    subcircuits, _ = mismatch.parse(netlist)
    if "dcsense" not in subcircuits:
        raise TrimError("the netlist holds no dcsense")
    resistors = [mismatch._words(line) for line in subcircuits["dcsense"][1] if re.match(r"(?i)^r", line)]
    loads = []
    for port in ("strobe", "strobe_b"):
        found = [words for words in resistors if port in (word.lower() for word in words[1:3])]
        if len(found) != 1:
            raise TrimError(f"dcsense has {len(found)} resistors on {port}")
        loads.append(f"rload{port} {port} avgrest {found[0][3]}")
    return "\n".join(loads + [f"vavgrest avgrest 0 {level}"]) + "\n"


# RECORDING RUN

def options(shunt):
    return OPTIONS + (f" rshunt={shunt:.0e}" if shunt else "")


def simulate(make, folder, name):
    """Run the deck that make(shunt) writes, with each of SHUNTS in turn while the operating point fails or
    the time step collapses, as the line's runs do. Returns the shunt that served."""
    for shunt in SHUNTS:
        try:
            spice.run(make(shunt), folder, name)
            return shunt
        except spice.OperatingPointError as error:
            failure = error
            print(f"{folder}: no operating point with shunt {shunt}", file=sys.stderr)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            failure = error
            print(f"{folder}: time step too small with shunt {shunt}", file=sys.stderr)
    raise type(failure)(f"{folder}: {name} failed with every shunt, last {failure}")


def recording_deck(header, netlist, windows, offsets, duty, code, drawn, vctrl, shunt=None):
    """The path from the multiplexer to the strobe at one code, the taps replayed at the duty asked for.
    The averager's resistors load the strobe, returned to vdd/2, where the averager sits near 50 %."""
    replays = "\n".join(taps.replay(f"t{k}", windows[k], output.TAP_CROSSING + offsets[k], T, duty=duty / 100)
                        for k in range(output.TAPS))
    levels = {f"s{bit}": SELECT >> bit & 1 for bit in range(4)}
    levels.update({f"c{bit}": code >> bit & 1 for bit in range(5)})
    levels["oe"] = 1
    return f"""* duty trim: path at code {code}, input duty {duty:.2f} %
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddf vddf 0 {{vdd}}
{replays}
{decks.controls(levels)}
vvctrl vctrl 0 {vctrl:.5f}
xbias vctrl vbn vddb 0 rbias
{drawn["xmux"]}{drawn["xd2s"]}{drawn["xdcc"]}{drawn["xobuf"]}{decks.fanout("strobe", "vddf")}
{averager_loads(netlist, "{vdd/2}")}
{options(shunt)}
.control
save v(strobe) v(strobe_b) v(vdd)
tran 1p {RECORD_PERIODS * T:.6g} 0 {RECORD_MAX_STEP:.3g}
write record.raw
.endc
.end
"""


def analyse_recording(folder):
    """Duty (%) of the strobe over the last two periods, and its last whole period for replay with the
    time of its rise."""
    data = spice.read_raw(Path(folder) / "record.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    strobe, strobe_b = data["v(strobe)"], data["v(strobe_b)"]
    stop = time[-1]
    duty = measure.duty_cycle(time, strobe, vdd / 2, stop - 2.2 * T, stop) * 100
    rises = measure.differential_edges(time, strobe, strobe_b)
    start = taps.clean_start(rises, [], T, stop)
    window = taps.period_window(time, strobe, strobe_b, start, T)
    rise = rises[(rises > start) & (rises < start + T)]
    if rise.size != 1:
        raise measure.MeasureError("the replayed period of the strobe does not rise once")
    return duty, window, float(rise[0])


def settled_difference(window):
    """avgp - avgn once settled on the strobe period given: the difference of the two means."""
    phase, positive, negative = (np.asarray(values, dtype=float) for values in window)
    span = phase[-1] - phase[0]
    return float((np.trapezoid(positive, phase) - np.trapezoid(negative, phase)) / span)


# DECISION RUN

def ripple_phase(phase, values):
    """Phase of a period at which an RC averager much slower than the period crosses its own mean, with
    that mean. The ripple is the running integral of the input less its mean, divided by the time
    constant, so the crossings do not depend on the time constant."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    grid = np.linspace(phase[0], phase[-1], 4001)
    level = np.interp(grid, phase, values)
    mean = float(np.trapezoid(level, grid) / (grid[-1] - grid[0]))
    ripple = np.concatenate([[0.0], np.cumsum((level[1:] + level[:-1]) / 2 - mean) * np.diff(grid)])
    ripple -= np.trapezoid(ripple, grid) / (grid[-1] - grid[0])
    index = np.nonzero(np.sign(ripple[:-1]) != np.sign(ripple[1:]))[0]
    if index.size == 0:
        raise measure.MeasureError("the averager's ripple never crosses its mean")
    k = int(index[0])
    share = ripple[k] / (ripple[k] - ripple[k + 1])
    return float(grid[k] + share * (grid[k + 1] - grid[k])), mean


def strobe_sources(window, rise):
    """B sources that hold strobe and strobe_b at their means through the operating point, so that the
    averager settles there through its own resistors, and go over to the recorded period as each side's
    settled ripple crosses its mean."""
    phase, positive, negative = (np.asarray(values, dtype=float) for values in window)
    rises = measure.crossings(phase, positive - negative, 0.0, True)
    if rises.size != 1:
        raise measure.MeasureError("a replayed strobe period must rise once")
    shift = rise - float(rises[0])
    argument = f"(time-({shift:.6e}))-{T:.6e}*floor((time-({shift:.6e}))/{T:.6e})"
    lines = []
    for node, values in (("strobe", positive), ("strobe_b", negative)):
        crossing, mean = ripple_phase(phase, values)
        switch = shift + crossing
        switch += T * math.ceil((10e-12 - switch) / T)
        points = ", ".join(f"{moment:.6e}, {value:.6f}" for moment, value in zip(phase, values))
        lines.append(f"bsrc{node} {node} 0 v=time<{switch:.6e} ? {mean:.6f} : pwl({argument}, {points})")
    return "\n".join(lines) + "\n"


def decision_deck(header, netlist, window, rise, swap, drawn, shunt=None):
    """The averager and comparator on the recorded strobe, decisions on clk_div4."""
    stop = (DECISIONS + 1.6) * CLOCK_PERIOD + output.TAP_CROSSING + SAMPLE_DELAY
    return f"""* duty trim: decision, swap {swap}
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
{strobe_sources(window, rise)}xsense strobe strobe_b avgp avgn 0 dcsense
{output.clock("ck", 1 / CLOCK_PERIOD, output.TAP_CROSSING + SAMPLE_DELAY)}vswap swap 0 {{{'vdd' if swap else '0'}}}
{drawn["xcmp"]}cq q 0 1f
{options(shunt)}
.control
save v(ck) v(q) v(avgp) v(avgn) v(vdd)
tran 1p {stop:.6g} 0 {DECISION_MAX_STEP:.3g}
write decision.raw
.endc
.end
"""


def read_decisions(folder):
    """The comparator's decisions after the first, each q just before the next clock edge, and how far
    avgp - avgn moved over them (V)."""
    data = spice.read_raw(Path(folder) / "decision.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    edges = measure.crossings(time, data["v(ck)"], vdd / 2, True)
    edges = edges[edges < time[-1] - CLOCK_PERIOD]
    if edges.size < DECISIONS + 1:
        raise measure.MeasureError(f"the comparator was clocked {edges.size} times, not {DECISIONS + 1}")
    edges = edges[1:DECISIONS + 1]
    q = np.interp(edges + 0.9 * CLOCK_PERIOD, time, data["v(q)"])
    if np.any((q > 0.1 * vdd) & (q < 0.9 * vdd)):
        raise measure.MeasureError("the comparator's output sits between the levels before a clock edge")
    difference = np.interp(edges - 5e-12, time, data["v(avgp)"] - data["v(avgn)"])
    return [bool(level > vdd / 2) for level in q], float(np.ptp(difference))


# AVERAGER

def averager_step(difference, target, tau):
    """avgp - avgn one clk_div4 cycle on, lagging towards target with the time constant tau."""
    if tau <= 0:
        raise TrimError("the averager's time constant must be positive")
    return target + (difference - target) * math.exp(-CLOCK_PERIOD / tau)


def settled(difference, target, vdd):
    """Whether avgp - avgn lies within SETTLE_SHARE of duty of its target, each percent of duty being
    2 vdd / 100 of difference."""
    if vdd <= 0:
        raise TrimError("vdd must be positive")
    return abs(difference - target) <= 2 * vdd * SETTLE_SHARE


# RESULTS

def worst(results):
    """The trim whose duty lies furthest from 50 %, by |duty - 50|."""
    if not results:
        raise TrimError("no trim results")
    for entry in results:
        if not math.isfinite(entry.get("duty_pct", float("nan"))):
            raise TrimError(f"seed {entry.get('seed')} at {entry.get('input_pct')} % has no duty")
    return max(results, key=lambda entry: abs(entry["duty_pct"] - 50.0))


def read_results(path, expected):
    """Trim results written by the cocotb runs, one JSON line each, all of the (seed, input) expected."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TrimError(f"no trim results: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            key = (int(entry["seed"]), float(entry["input_pct"]))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise TrimError(f"{path}:{number}: garbled trim result") from error
        if key in found:
            raise TrimError(f"{path}:{number}: seed {key[0]} at {key[1]} % given twice")
        found[key] = entry
    missing = [key for key in expected if key not in found]
    if missing:
        raise TrimError(f"no result for seed {missing[0][0]} at {missing[0][1]} %")
    return [found[key] for key in expected]


# RUN

def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def write_context(folder, header, netlist, windows, offsets, vctrl, tau, vdd):
    (folder / "header.sp").write_text(header)
    (folder / "netlist.sp").write_text(netlist)
    context = {"windows": [[np.asarray(part, dtype=float).tolist() for part in window] for window in windows],
               "offsets": [float(value) for value in offsets], "vctrl": vctrl, "tau": tau, "vdd": vdd}
    (folder / "context.json").write_text(json.dumps(context))


def trims(folder, cases, groups=2):
    """The cocotb trims, the cases split over groups runs of the RTL at once, each running its own
    ngspice decks one at a time."""
    from cocotb_tools.runner import get_runner

    results = folder / "trims.jsonl"
    results.unlink(missing_ok=True)
    saved = list(sys.path)
    sys.path[:0] = [str(spice.ROOT)]
    errors = []

    def group(index):
        part = cases[index::groups]
        place = folder / f"logic{index}"
        try:
            runner = get_runner("icarus")
            runner.build(sources=logic.sources(), hdl_toplevel=logic.TOP, build_dir=place / "sim", always=True,
                         timescale=("1ns", "1ps"), log_file=place / "build.log")
            environment = {"DCC_CONTEXT": str(folder), "DCC_CASES": json.dumps(part), "DCC_RESULTS": str(results)}
            runner.test(test_module="benches.dcc_trim", hdl_toplevel=logic.TOP, build_dir=place / "sim",
                        test_dir=place, results_xml=str(place / "results.xml"), extra_env=environment,
                        log_file=place / "trim.log")
        except (SystemExit, RuntimeError, OSError) as error:
            errors.append(f"the cocotb run of group {index} failed ({error!r}); see {place}")

    try:
        threads = [threading.Thread(target=group, args=(index,)) for index in range(groups)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    finally:
        sys.path[:] = saved
    if errors:
        raise TrimError(errors[0])
    return read_results(results, [(seed, duty) for seed, duty, _ in cases])


def main():
    begin = cpu_seconds()
    started = time.monotonic()
    header = spice.header_text()
    vdd = spice.corner_value(header, "vdd")
    netlist = spice.netlist_text(CELLS, kit=KIT) + (spice.ROOT / "circuits" / "line.sp").read_text()
    taps.require(netlist, CELLS)
    folder = spice.work_folder("dcc")

    # tap drive and averager time constant, side by side
    result = {}
    tau_thread = threading.Thread(target=lambda: result.update(
        tau=spice.run(output.averager_deck(header, netlist), folder / "tau", "tau")))
    tau_thread.start()
    try:
        drive, windows, offsets = output.line_drive(header, netlist, folder / "drive")
    finally:
        tau_thread.join()
    if "tau" not in result:
        raise spice.SimulationError("the averager run did not finish")
    tau = output.averager_tau(folder / "tau")
    vctrl = drive["tap_vctrl_1p6ghz_v"]
    write_context(folder, header, netlist, windows, offsets, vctrl, tau, vdd)

    results = trims(folder, inputs())
    failures = [f"seed {entry['seed']} at {entry['input_pct']:g} %: {text}"
                for entry in results for text in entry.get("failures", [])]
    for text in failures:
        print(f"trim failure: {text}", file=sys.stderr)
    worst_case = worst(results)

    figures = {"line_distortion_pct": LINE_DISTORTION_PCT, "tap_band": drive["tap_band_1p6ghz"], "vctrl_v": vctrl,
               "dcsense_tau_ns": tau * 1e9}
    figures["duty_err_pct"] = abs(worst_case["duty_pct"] - 50.0)
    figures["worst_seed"] = worst_case["seed"]
    figures["worst_input_pct"] = worst_case["input_pct"]
    figures["worst_tap_duty_pct"] = worst_case["duty_in_pct"]
    figures["worst_code"] = worst_case["code"]
    figures["worst_duty_pct"] = worst_case["duty_pct"]
    figures["dcc_fail"] = sum(entry["dcc_fail"] for entry in results)
    figures["trim_failures"] = len(failures)
    figures["averager_drift_mv"] = max(entry["drift_mv"] for entry in results)
    figures["recording_runs"] = sum(entry["recordings"] for entry in results)
    figures["decision_runs"] = sum(entry["decision_runs"] for entry in results)
    figures["shunted_runs"] = sum(entry["shunted_runs"] for entry in results)
    figures["trim_cpu_s"] = sum(entry["cpu_s"] for entry in results)
    figures["cpu_s"] = cpu_seconds() - begin
    for entry in results:
        print(f"seed {entry['seed']} input {entry['input_pct']:g} % (tap {entry['duty_in_pct']:g} %): searches "
              f"{entry['first_code']} and {entry['second_code']}, code {entry['code']}, duty {entry['duty_pct']:.3f} %")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"dcc bench: {time.monotonic() - started:.0f} s on the clock", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, taps.TapError, TrimError, mismatch.NetlistError,
            OSError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
