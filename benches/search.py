import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import cosim, decks, measure, spice  # noqa: E402

ROOT = spice.ROOT
FREQUENCY = 1.2e9
PERIOD = 1 / FREQUENCY
DIV4 = 4 * PERIOD
RELEASE = 0.2e-9
# The longest search is 2 cycles of reset synchroniser, 2 of preset, six decisions of 12 cycles, three
# detours of 4 and 2 cycles of climb, 90 in all. The run stops at the pump release or at cal_fail.
SEARCH_CYCLES = 100
# node shunts tried in turn, as in the loop bench
SHUNTS = (4e8, 3e8, 5e8, 1e9, 2e9, 2.5e8, 6e8)
TOLERANCES = "reltol=5e-3 abstol=1e-9 vntol=1e-4"
RUN_LIMIT = 3 * 3600
BLOCKS = ["dcell", "rbias", "dda", "cp", "pfd", "d2s", "tgmux", "sampler", "div4", "dcc", "obuf", "dcsense", "cmp"]
TAPS = [f"xcore.t{k}{side}" for k in range(17) for side in "pn"]
LOGIC_PINS = ["cp_en", "pfd_en", "ps0", "ps1", "ps2", "b0", "b1", "b2"]
CORE_OUTPUTS = ["clk_div4", "early", "q0", "q4", "q8", "q12", "rail"]
PARTS = ("slow_end", "search")

# PUMP PRESET CODES
FAST_QUARTER, MIDDLE, SLOW_END = 2, 3, 5
BAND = 7

# SLOW END RUN, IN REFERENCE CYCLES FROM THE FIRST CLOCK EDGE
# The PFD starts at band 7's fast quarter, below T, and the slow preset follows as after the upper test.
# The logic takes a decision's votes from the pin values that its synchroniser captures at the third to
# tenth clk_div4 rises after it sets the preset; the middle preset comes last, for band 7's middle span.
PFD_ENABLE = 3.5
TO_SLOW_END = 12.1
TO_MIDDLE = 58.1
SLOW_END_RUN = 74
FIRST_VOTE = 3
VOTES = 8
# preset settling, in reference cycles, before spans are taken under a preset
SETTLE = 6
SLOW_END_SPANS = 12
MIDDLE_SPANS = 4
# reads just ahead of each clk_div4 rise, which a flop there captures
CAPTURE_LEAD = 5e-12
# the d2s, samplers and clock drivers need the run to start 100 ps in
START = 100e-12


# CIRCUITS

def circuits():
    parts = [spice.netlist_text(BLOCKS, kit=decks.KIT), (ROOT / "circuits" / "line.sp").read_text(),
             (ROOT / "circuits" / "core.sp").read_text()]
    return "\n".join(parts)


def simulate(folder, name, make):
    """Run the deck that make(shunt, tolerances) writes, each shunt in turn until one finds the operating point.
    Both runs are single decks of 750 to 2200 CPU-s that a sign-off run starts about half an hour in, so
    they take the loop bench's main runs' priority and the other benches' runs yield to them."""
    failure = None
    for shunt in SHUNTS:
        try:
            log = spice.run_loose(lambda chosen: make(shunt, chosen), folder, name, TOLERANCES, timeout=RUN_LIMIT,
                                  niceness=0)
            return shunt, log
        except spice.OperatingPointError as error:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
            failure = error
    raise failure


def core_instance(vdd_net="vdd"):
    return f"""xcore ckp ckn pfd_en cp_en ps0 ps1 ps2 b0 b1 b2 s0 s1 s2 s3 c0 c1 c2 c3 c4 oe swap
+ early rail q0 q4 q8 q12 clk_div4 cmp_q strobe strobe_b {vdd_net} 0 core"""


def options(shunt, tolerances):
    # KLU factors the core several times faster than the default solver; no deck here runs .noise.
    return f".options method=trap rshunt={shunt:.0e} klu {tolerances}"


# SLOW END DECK

def preset_bits(times, codes):
    return decks.code_steps(codes, times, 3, net="ps")


def slow_end_deck(header, netlist, rises, name, shunt, tolerances):
    """Band 7 on the whole core with the pins on sources: the fast quarter with the PFD enabled, then the
    slow preset, then the middle, with the pump off."""
    stop = rises[SLOW_END_RUN]
    enable = START + PFD_ENABLE * PERIOD
    presets = preset_bits([0.0, START + TO_SLOW_END * PERIOD, START + TO_MIDDLE * PERIOD],
                          [FAST_QUARTER, SLOW_END, MIDDLE])
    static = decks.controls({"cp_en": 0, "oe": 0, "swap": 0, **decks.band_bits(BAND),
                             **{f"s{bit}": 0 for bit in range(4)}, **{f"c{bit}": 16 >> bit & 1 for bit in range(5)}})
    saved = " ".join(f"v({net})" for net in TAPS + CORE_OUTPUTS + ["xcore.up", "xcore.dn"])
    return f"""* areastrobe band 7 slow end: {name}
{header}
{netlist}
{options(shunt, tolerances)}
vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCK DRIVERS
{decks.clock_drivers(rises, PERIOD)}

* LOGIC PINS
vpfd_en pfd_en 0 pwl(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {{vdd}})
{presets}
{static}
{core_instance()}

* STROBE FANOUT
{decks.fanout()}

.control
save {saved}
tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}
write {name}.raw
.endc
.end
"""


# MEASUREMENT

def captures(time, signal, clock, level):
    """Levels of signal just ahead of each rise of clock through level, with the rise times."""
    rises = measure.crossings(time, clock, level)
    rises = rises[rises - CAPTURE_LEAD > time[0]]
    if rises.size == 0:
        raise measure.MeasureError("the clock never rises")
    return rises, np.interp(rises - CAPTURE_LEAD, time, np.asarray(signal, dtype=float))


def votes_after(rises, values, change, level, first=FIRST_VOTE, count=VOTES):
    """The values (0 or 1) captured at the first-th to the (first + count - 1)-th clock rise after change."""
    after = np.nonzero(np.asarray(rises) > change)[0]
    if after.size < first + count - 1:
        raise measure.MeasureError(f"only {after.size} clock rises follow the change")
    picked = np.asarray(values, dtype=float)[after[first - 1:first - 1 + count]]
    if np.any(np.abs(picked - level) < 0.4 * level):
        raise measure.MeasureError("a captured level lies between the rails")
    return (picked > level).astype(int)


def overlaps(time, first, second, level):
    """Widths of the intervals in which both signals lie above level."""
    time, (first, second) = measure._checked(time, first, second)
    both = np.minimum(first, second)
    starts = measure.crossings(time, both, level)
    ends = measure.crossings(time, both, level, rising=False)
    if starts.size == 0:
        raise measure.MeasureError("the two signals are never high together")
    ends = ends[ends > starts[0]]
    count = min(starts.size, ends.size)
    if count == 0:
        raise measure.MeasureError("no interval with both signals high ends in the run")
    widths = ends[:count] - starts[:count]
    if np.any(widths <= 0) or np.any(starts[1:count] < ends[:count - 1]):
        raise measure.MeasureError("the intervals with both signals high do not alternate")
    return starts[:count], widths


def lag_after(reference_edges, edges):
    """Time from the latest reference edge before each edge to that edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(reference_edges, edges) - 1
    if np.any(index < 0):
        raise measure.MeasureError("an edge comes before every reference edge")
    return edges - reference_edges[index]


def spans_between(starts, errors, low, high, period, before=math.inf):
    """Spans (s) of the edges launched between low and high, each of which must end before before."""
    starts, errors = np.asarray(starts, dtype=float), np.asarray(errors, dtype=float)
    chosen = (starts >= low) & (starts <= high)
    if not np.any(chosen):
        raise measure.MeasureError(f"no span launched between {low * 1e9:.3f} and {high * 1e9:.3f} ns")
    spans = errors[chosen] + period
    if np.any(starts[chosen] + spans >= before):
        raise measure.MeasureError(f"a span launched after {low * 1e9:.3f} ns ends after {before * 1e9:.3f} ns")
    return spans


def window_spans(edges, low, high, before, period):
    """Spans (s) of the edges launched from tap 0 between low and high, followed through tap edges that
    come before before."""
    kept = [np.asarray(tap, dtype=float)[np.asarray(tap) < before] for tap in edges]
    starts, errors = measure.span_errors(kept, period, start=low)
    spans = spans_between(starts, errors, low, high, period, before=before)
    launched = np.count_nonzero((kept[0] >= low) & (kept[0] <= high))
    if spans.size != launched:
        raise measure.MeasureError(f"{launched - spans.size} of {launched} edges launched in the window end after "
                                   f"{before * 1e9:.3f} ns")
    return spans


def stalled(edges, low, high):
    """Whether the line drops edges between low and high: the last tap rises fewer than nine times for every
    ten rises of the first, which happens once a cell's delay passes about half a period."""
    first, last = (np.asarray(tap, dtype=float) for tap in (edges[0], edges[-1]))
    launched = np.count_nonzero((first >= low) & (first < high))
    if launched < 10:
        raise measure.MeasureError("the line's input stops between the preset changes")
    return np.count_nonzero((last >= low) & (last < high)) < 0.9 * launched


def slow_end_figures(data, vdd, rises):
    """Spans over T at the slow preset and the middle, the slow end decision's votes and the PFD's reset.
    Where band 7 drops edges at the slow preset its span is left out and the stall is printed."""
    time = data["time"]
    edges = [measure.differential_edges(time, data[f"v(xcore.t{k}p)"], data[f"v(xcore.t{k}n)"]) for k in range(17)]
    slow_change = START + TO_SLOW_END * PERIOD
    middle_change = START + TO_MIDDLE * PERIOD
    low = slow_change + SETTLE * PERIOD
    figures = {"slow_end_stalled": int(stalled(edges, low, middle_change))}
    if not figures["slow_end_stalled"]:
        slow = window_spans(edges, low, low + SLOW_END_SPANS * PERIOD, middle_change, PERIOD)
        figures["slow_end_span_over_t"] = float(np.mean(slow)) / PERIOD
        figures["slow_end_span_spread_ps"] = float(np.ptp(slow)) * 1e12
    middle_low = middle_change + SETTLE * PERIOD
    middle = window_spans(edges, middle_low, middle_low + MIDDLE_SPANS * PERIOD, np.inf, PERIOD)
    clock = data["v(clk_div4)"]
    clock_rises, early = captures(time, data["v(early)"], clock, vdd / 2)
    _, q8 = captures(time, data["v(q8)"], clock, vdd / 2)
    early_votes = votes_after(clock_rises, early, slow_change, vdd / 2)
    q8_votes = votes_after(clock_rises, q8, slow_change, vdd / 2)
    _, resets = overlaps(time, data["v(xcore.up)"], data["v(xcore.dn)"], vdd / 2)
    lags = lag_after(edges[0], clock_rises)
    return figures | {
        "middle_span_over_t": float(np.mean(middle)) / PERIOD,
        "slow_end_early_votes": int(np.sum(early_votes)),
        "slow_end_q8_votes": int(np.sum(q8_votes)),
        "slow_end_early_decision": int(np.sum(early_votes & (1 - q8_votes)) > VOTES // 2),
        "slow_end_early_alone": int(np.sum(early_votes) > VOTES // 2),
        "pfd_reset_ps": float(np.median(resets)) * 1e12,
        "clk_div4_after_t0_ps": float(np.median(lags)) * 1e12,
    }


def slow_end_run(header, netlist, folder, vdd):
    rises = decks.clock_edges(PERIOD, SLOW_END_RUN + 1, start=START)
    name = "slow_end"
    shunt, _ = simulate(folder, name, lambda shunt, chosen: slow_end_deck(header, netlist, rises, name, shunt, chosen))
    data = spice.read_raw(folder / f"{name}.raw")
    if data["time"][-1] < rises[SLOW_END_RUN] * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the run ended at {data['time'][-1] * 1e9:.3f} ns")
    figures = slow_end_figures(data, vdd, rises)
    figures["slow_end_shunt_gohm"] = shunt / 1e9
    figures["slow_end_cpu_s"] = spice.CPU_SECONDS[str(folder / f"{name}.sp")]
    return figures


# SEARCH DECK

def search_deck(header, netlist, rises, vdd, name, shunt, tolerances):
    """The whole core with the logic from reset, which comes out of it enabled and searches. The run
    stops at the pump release or at cal_fail."""
    stop = rises[-1]
    saved = " ".join(f"v({net})" for net in TAPS + CORE_OUTPUTS + LOGIC_PINS + ["reg_rdata3"])
    return f"""* areastrobe band search: {name}
{header}
{netlist}
{options(shunt, tolerances)}
vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCK DRIVERS
{decks.clock_drivers(rises, PERIOD)}

* REGISTER PORT
{cosim.stimulus(RELEASE, [], DIV4)}
{cosim.lines("logic")}
{core_instance()}

* STROBE FANOUT
{decks.fanout()}

.control
save {saved}
stop when v(cp_en) > {vdd / 2:.4f}
stop when v(reg_rdata3) > {vdd / 2:.4f}
tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}
write {name}.raw
.endc
.end
"""


def level_word(values, vdd):
    """An integer from bit levels, LSB first, each read against vdd/2."""
    word = 0
    for bit, value in enumerate(values):
        if 0.1 * vdd < value < 0.9 * vdd:
            raise measure.MeasureError(f"bit {bit} sits at {value:.3f} V, neither low nor high")
        word |= int(value > vdd / 2) << bit
    return word


def trail(time, pins, vdd, spans):
    """The (band, preset) settings that the logic held while the PFD ran, each with its first time and the
    mean span over T of the edges launched from SETTLE cycles after it that end before the pins next change."""
    time = np.asarray(time, dtype=float)
    states = []
    for moment in np.arange(time[0], time[-1], PERIOD / 8):
        values = {pin: float(np.interp(moment, time, pins[pin])) for pin in pins}
        if any(0.1 * vdd < value < 0.9 * vdd for value in values.values()):
            continue
        state = (int(values["pfd_en"] > vdd / 2), 7 - level_word([values[f"b{bit}"] for bit in range(3)], vdd),
                 level_word([values[f"ps{bit}"] for bit in range(3)], vdd))
        if not states or states[-1][1:] != state:
            states.append((float(moment), *state))
    starts, errors = spans
    result = []
    for index, (begin, enabled, band, preset) in enumerate(states):
        if not enabled:
            continue
        end = states[index + 1][0] if index + 1 < len(states) else time[-1]
        chosen = (starts >= begin + SETTLE * PERIOD) & (starts + errors + PERIOD <= end)
        span = float(np.mean(errors[chosen] + PERIOD)) / PERIOD if np.any(chosen) else math.nan
        result.append({"time_ns": begin * 1e9, "band": band, "preset": preset, "span_over_t": span})
    return result


def search_figures(data, vdd):
    time = data["time"]
    cp_en = measure.crossings(time, data["v(cp_en)"], vdd / 2)
    released = int(cp_en.size > 0)
    cal_fail = int(measure.crossings(time, data["v(reg_rdata3)"], vdd / 2).size > 0)
    if not released and not cal_fail and time[-1] < (RELEASE + SEARCH_CYCLES * DIV4) * (1 - 1e-6):
        raise spice.SimulationError(f"the search run ended at {time[-1] * 1e9:.3f} ns with neither a pump "
                                    "release nor cal_fail")
    edges = [measure.differential_edges(time, data[f"v(xcore.t{k}p)"], data[f"v(xcore.t{k}n)"]) for k in range(17)]
    starts, errors = measure.span_errors(edges, PERIOD, start=START + 2 * PERIOD)
    clock_rises = measure.crossings(time, data["v(clk_div4)"], vdd / 2)
    ended = cp_en[0] if released else time[-1]
    steps = trail(time, {pin: data[f"v({pin})"] for pin in LOGIC_PINS if pin != "cp_en"}, vdd, (starts, errors))
    figures = {
        "released": released,
        "cal_fail": cal_fail,
        "search_band": 7 - level_word([np.interp(time[-1] - DIV4 / 2, time, data[f"v(b{bit})"]) for bit in range(3)],
                                      vdd),
        "search_cycles": int(np.count_nonzero((clock_rises > RELEASE) & (clock_rises < ended))),
        "search_steps": len(steps),
    }
    return figures, steps


def search_run(header, netlist, folder, vdd):
    rises = decks.clock_edges(PERIOD, int(math.ceil((RELEASE + SEARCH_CYCLES * DIV4) / PERIOD)) + 1, start=START)
    name = "search"
    cosim.build(folder, "logic")
    shunt, log = simulate(folder, name, lambda shunt, chosen: search_deck(header, netlist, rises, vdd, name, shunt,
                                                                          chosen))
    problems = cosim.log_problems(log)
    if problems:
        raise spice.SimulationError(f"{name}: d_cosim reported: {problems[0]}")
    figures, steps = search_figures(spice.read_raw(folder / f"{name}.raw"), vdd)
    figures["search_shunt_gohm"] = shunt / 1e9
    figures["search_cpu_s"] = spice.CPU_SECONDS[str(folder / f"{name}.sp")]
    return figures, steps


# SWEEP TABLE

RECORD = "slow_end_figures.json"
TABLE_COLUMNS = ("process", "vdd", "temp", "middle_span_over_t", "slow_end_stalled", "slow_end_early_votes",
                 "slow_end_q8_votes", "pfd_reset_ps", "clk_div4_after_t0_ps")


def table(folder):
    """A Markdown table of the slow end runs recorded under folder, one row a process, supply and
    temperature, with band 7's spans in ps, their ratio and the room below 3 T_m less the reset pulse, T_m
    being band 7's middle span, the shortest period that sends the search to the slow end test."""
    paths = sorted(Path(folder).rglob(RECORD))
    if not paths:
        raise SystemExit(f"no {RECORD} under {folder}")
    records = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            values = [record[name] for name in TABLE_COLUMNS]
            if not record["slow_end_stalled"]:
                values.append(record["slow_end_span_over_t"])
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise SystemExit(f"{path}: garbled record ({error})") from error
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values[1:]):
            raise SystemExit(f"{path}: a figure is not a finite number")
        records.append(record)
    records.sort(key=lambda record: (record["process"], record["vdd"], record["temp"]))
    lines = ["| Process | VDD (V) | Temp (C) | Middle (ps) | Slow end (ps) | Ratio | 3 T_m - r - slow end (ps) "
             "| early votes | q8 votes | PFD reset (ps) | clk_div4 after t0 (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        middle = record["middle_span_over_t"] * PERIOD * 1e12
        if record["slow_end_stalled"]:
            spans = "stalled | | "
        else:
            slow = record["slow_end_span_over_t"] * PERIOD * 1e12
            spans = f"{slow:.1f} | {slow / middle:.3f} | {3 * middle - record['pfd_reset_ps'] - slow:.1f} "
        lines.append(f"| {record['process']} | {record['vdd']:.3f} | {record['temp']:g} | {middle:.1f} | {spans}| "
                     f"{record['slow_end_early_votes']} | "
                     f"{record['slow_end_q8_votes']} | {record['pfd_reset_ps']:.1f} | "
                     f"{record['clk_div4_after_t0_ps']:.1f} |")
    return "\n".join(lines)


def main():
    if sys.argv[1:2] == ["table"]:
        if len(sys.argv) != 3:
            raise SystemExit("usage: search.py table FOLDER")
        print(table(sys.argv[2]))
        return
    begin = time.monotonic()
    header = spice.header_text()
    vdd = spice.corner_value(header, "vdd")
    parts = [part for part in os.environ.get("AREASTROBE_SEARCH_PARTS", ",".join(PARTS)).split(",") if part]
    if not parts or any(part not in PARTS for part in parts):
        raise SystemExit(f"AREASTROBE_SEARCH_PARTS takes {', '.join(PARTS)}")
    netlist = circuits()
    folder = spice.work_folder("search")
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        slow = pool.submit(slow_end_run, header, netlist, folder / "slow_end", vdd) if "slow_end" in parts else None
        search = pool.submit(search_run, header, netlist, folder / "search", vdd) if "search" in parts else None
        problems = []
        for label, future in (("slow end run", slow), ("search run", search)):
            if future is not None and future.exception() is not None:
                problems.append(f"{label}: {future.exception()}")
    if slow is not None and slow.exception() is None:
        record = slow.result() | {"process": os.environ.get("SIGNOFF_PROCESS", os.environ.get("AREASTROBE_CORNER", "tt")),
                                  "vdd": vdd, "temp": spice.corner_value(header, "temp")}
        (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
        for name, value in slow.result().items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if search is not None and search.exception() is None:
        figures, steps = search.result()
        for step in steps:
            print(f"# {step['time_ns']:8.3f} ns  band {step['band']}  preset {step['preset']}  span/T {step['span_over_t']:.4f}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"vdd_v = {vdd}")
    print(f"temp_c = {spice.corner_value(header, 'temp')}")
    print(f"frequency_ghz = {FREQUENCY / 1e9}")
    print(f"wall_s = {time.monotonic() - begin:.1f}")
    if problems:
        raise SystemExit("search bench failed: " + "; ".join(problems))


if __name__ == "__main__":
    main()
