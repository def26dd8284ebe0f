import importlib.util
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, detector, measure, mismatch, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 625e-12
TAPS = 16
SEEDS = detector.SEEDS
PROCESSES = int(os.environ.get("AREASTROBE_PROCESSES", "4"))
# the detector path's runs go beside the line's, which take PROCESSES - 1
DETECTOR_PROCESSES = 2
# Every m=N device is drawn as N devices and merged back into one m=N instance carrying the mean of its N
# offsets, as the detector path lumps its dda. The N devices share every node, so their summed current
# follows the mean offset to first order. AREASTROBE_MISMATCH_EXPANDED=1 keeps them apart, for a check.
EXPANDED = os.environ.get("AREASTROBE_MISMATCH_EXPANDED") == "1"

# INSTANCES DRAWN
# as benches/line.py wires them, so that a device has one name in every run of this bench
TAP_NODES = " ".join(f"t{k}p t{k}n" for k in range(17))
INSTANCES = {"xline": f"xline ckp ckn {TAP_NODES} vctrl vbn b0 b1 b2 vdd 0 line",
             "xrbias": "xrbias vctrl vbn vdd 0 rbias",
             "xdda": "xdda capp capn vctrl rail vdd 0 dda",
             "xmux": "xmux " + " ".join(f"t{k}p" for k in range(17)) + "\n+ " + " ".join(f"t{k}n" for k in range(17))
                     + "\n+ s0 s1 s2 s3 muxp muxn vdd 0 tgmux"}

# SCHEDULE (in periods)
# The samplers' clock kicks every tap with a pattern four cycles long, so line taps are averaged over four
# held cycles. The level run holds one control level; the code run holds code 0 for the same window and
# then gives each other code one settle cycle and one measured cycle.
START_CYCLES = 1
SETTLE_CYCLES = 2
HELD_CYCLES = 4
CODE_START_CYCLES = 3
# The select lines change half a period away from the crossings of the old and the new tap at the
# multiplexer's output, which come about 0.1 T after a clock rise plus k T/16. A change kicks the line's
# taps that cross in the next 200 ps by up to 4.5 ps (tap 12, nominal run, tt), so the first change waits a
# cycle after the code-0 window, whose taps give every code its samplers' kick.
TAP_LEAD = 0.19
STEP = PERIOD / 150
SOLVER = " reltol=5e-3 abstol=1e-9 vntol=1e-4"
SHUNTS = (4e8, 3e8, 5e8, 1e9)
# A seed's span is brought within LEVEL_TOLERANCE of its target by up to LEVEL_RUNS more level runs. The
# code run's own span misses the target by a little more, and the deviations take out each tap's share.
LEVEL_TOLERANCE = 1e-12
LEVEL_RUNS = 3
# capp - capn either side of the model's lock point in the nominal level run, for the line's slope
SLOPE_STEP = 0.004


class MismatchError(ValueError):
    pass


def line_bench():
    spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# NETLIST

# The receiver ahead of cell 0 came into the line after the seeds were fixed. Its devices draw after every
# other device, so that each of those keeps the offset that it drew before; the receiver's own offsets move
# only the clock's arrival at t0, which no tap is measured against.
LATE_DRAWS = "Nxline_Xcellr_"


def flat_devices(netlist):
    """Line, bias, dda and multiplexer flattened: (lines, transistor names, each m=N device apart), in
    the order in which they draw their offsets."""
    lines, transistors = mismatch.flatten(netlist, list(INSTANCES.values()))
    late = [name for name in transistors if name.startswith(LATE_DRAWS)]
    return lines, [name for name in transistors if not name.startswith(LATE_DRAWS)] + late


def drawn(lines, transistors, seed):
    """The flat lines with the seed's offsets, or without any for the nominal run (seed None)."""
    offsets = {} if seed is None else mismatch.with_offsets([], transistors, seed)[1]
    if EXPANDED:
        return mismatch.with_offsets(lines, transistors, seed)[0] if seed is not None else lines
    return detector.lumped(lines, offsets)


def with_flat(text, flat):
    """A line bench deck with its line, rbias, dda and multiplexer instances replaced by flat devices."""
    for name in INSTANCES:
        pattern = re.compile(rf"(?im)^{name}\s.*\n(?:\+.*\n)*")
        if len(pattern.findall(text)) != 1:
            raise MismatchError(f"the deck holds no single instance {name}")
        text = pattern.sub("", text)
    marker = "\n.control\n"
    if text.count(marker) != 1:
        raise MismatchError("the deck has no single control block")
    return text.replace(marker, "\n* LINE, BIAS, DDA AND MULTIPLEXER, FLAT WITH THRESHOLD OFFSETS\n" + "\n".join(flat) + marker)


# SCHEDULES

def level_schedule(levels):
    """Clock rises, the times at which each control level starts, and the stop time of a level run."""
    length = SETTLE_CYCLES + HELD_CYCLES + 1
    rises = decks.clock_edges(PERIOD, START_CYCLES + length * len(levels))
    starts = [rises[START_CYCLES] - 0.3 * PERIOD + length * PERIOD * index for index in range(len(levels))]
    return rises, starts, starts[-1] + length * PERIOD


def code_schedule():
    """Clock rises, the first rise of the held code-0 window, the rise whose edge is measured under each
    code, the times at which the codes change, and the stop time of the code run."""
    held = CODE_START_CYCLES + SETTLE_CYCLES
    measured = [held + HELD_CYCLES - 1] + [held + HELD_CYCLES + 2 * code for code in range(1, TAPS)]
    rises = decks.clock_edges(PERIOD, measured[-1] + 3)
    changes = [0.0] + [rises[measured[code] - 2] + (TAP_LEAD + (code - 0.5) / TAPS + 0.5) * PERIOD
                       for code in range(1, TAPS)]
    return rises, held, measured, changes, rises[measured[-1]] + 1.3 * PERIOD


# MEASUREMENT

def tap_times(time, data, rises, rows, count=17):
    """Rising crossing of each tap behind the clock rises of the given rows, as an array of rises x taps
    (NaN in the other rows); a tap that does not cross within 2.0 periods of its rise, behind the tap
    before it, raises."""
    edges = [measure.differential_edges(time, data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(count)]
    table = np.full((len(rises), count), np.nan)
    for row in rows:
        rise = rises[row]
        before = rise
        for tap, found in enumerate(edges):
            after = found[found > before]
            if after.size == 0 or after[0] > rise + 2.0 * PERIOD:
                raise MismatchError(f"tap {tap} does not cross after the clock rise at {rise * 1e9:.3f} ns")
            table[row, tap] = after[0] - rise
            before = after[0]
    return table


def span(table, first, held=HELD_CYCLES):
    """Mean span (tap 16 behind tap 0) of the edges launched by held rises from first on."""
    rows = table[first:first + held]
    if rows.shape[0] != held or not np.all(np.isfinite(rows[:, [0, 16]])):
        raise MismatchError("the run does not hold every edge of the window")
    return float(np.mean(rows[:, 16] - rows[:, 0]))


def places(table, output, held, measured):
    """Place of each tap at the multiplexer's output, behind the clock rise, with the samplers' kick taken
    out. output holds the output's crossing behind each measured rise, code by code. Each code's crossing
    is moved by its tap's own kick at that rise, which the held code-0 window shows: the tap's crossing at
    the rise four cycles before or after, within the window, less the tap's mean over the window."""
    window = table[held:held + HELD_CYCLES, :TAPS]
    if window.shape[0] != HELD_CYCLES or not np.all(np.isfinite(window)):
        raise MismatchError("the code-0 window does not hold every tap")
    mean = window.mean(axis=0)
    result = []
    for code, (rise, crossing) in enumerate(zip(measured, output)):
        phase = (rise - held) % HELD_CYCLES
        result.append(crossing - (window[phase, code] - mean[code]))
    return np.array(result)


def deviations(positions, span_held, target):
    """Deviation of each tap from k T/16 behind tap 0. The held span missed the target by a little, and
    each tap's share of that miss, k/16 of it, is taken out."""
    positions = np.asarray(positions, dtype=float)
    if positions.shape != (TAPS,) or not np.all(np.isfinite(positions)):
        raise MismatchError("a place is missing")
    k = np.arange(TAPS)
    return positions - positions[0] - k * PERIOD / TAPS - k / TAPS * (span_held - target)


def output_crossings(time, data, rises, measured):
    """The multiplexer output's rising crossing behind each measured rise, within half a period of the
    place of that code's tap."""
    edges = measure.differential_edges(time, data["v(muxp)"], data["v(muxn)"])
    result = []
    for code, index in enumerate(measured):
        rise = rises[index]
        middle = rise + (TAP_LEAD + code / TAPS) * PERIOD
        found = edges[(edges > middle - PERIOD / 2) & (edges < middle + PERIOD / 2)]
        if found.size != 1:
            raise MismatchError(f"code {code}: the multiplexer output crosses {found.size} times after its rise")
        result.append(found[0] - rise)
    return np.array(result)


def pulse_distortion(time, data, start, stop):
    """Duty of tap 15 less the duty of the line's clock input, share of T (%), between start and stop."""
    line_in = measure.duty_cycle(time, data["v(ckp)"] - data["v(ckn)"], 0.0, start, stop)
    tap = measure.duty_cycle(time, data["v(t15p)"] - data["v(t15n)"], 0.0, start, stop)
    return 100 * (tap - line_in)


def log_slope(levels, spans):
    """d ln(span) / d(capp - capn) from two levels."""
    (low, high), (first, second) = levels, spans
    if high == low or first <= 0 or second <= 0:
        raise MismatchError("the slope needs two distinct levels and two positive spans")
    return (np.log(second) - np.log(first)) / (high - low)


def level_for(level, measured, target, slope):
    """capp - capn that moves a span from measured to target along the line's log slope."""
    if slope >= 0:
        raise MismatchError("the span must fall as capp - capn rises")
    return level + (np.log(target) - np.log(measured)) / slope


def worst(deviations, seeds):
    """(each seed's largest deviation in magnitude, the seed with the largest of all, its tap, its signed
    deviation) from an array of seeds x taps."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.ndim != 2 or deviations.shape[0] != len(seeds) or deviations.size == 0 \
            or not np.all(np.isfinite(deviations)):
        raise MismatchError("the deviations must be finite, one row a seed")
    row, tap = np.unravel_index(int(np.argmax(np.abs(deviations))), deviations.shape)
    return np.abs(deviations).max(axis=1), seeds[row], int(tap), float(deviations[row, tap])


def cell_sigma(delays):
    """Pooled standard deviation over seeds (rows) of each cell's delay (columns)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[0] < 2 or not np.all(np.isfinite(delays)):
        raise MismatchError("a sigma needs at least two seeds of finite delays")
    return float(np.sqrt(np.mean(np.var(delays, axis=0, ddof=1))))


# RUNS

# The line runs of the 16 seeds, three at once, are the most work of any single bench run in a sign-off
# run, so they run ahead of the other benches' runs and behind the longest single decks.
NICENESS = 5


def simulate(text, folder, name):
    """Run a deck with each node shunt in turn; a run whose time step collapses under the loose
    tolerances is run again with ngspice's own."""
    for shunt in SHUNTS:
        deck = text.replace("rshunt=1e9", f"rshunt={shunt:.0e} gminsteps=0")
        try:
            return spice.run_loose(lambda tolerances: deck.replace(SOLVER, tolerances), folder, name, SOLVER,
                                   niceness=NICENESS)
        except spice.OperatingPointError:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
    raise spice.OperatingPointError(f"{name}: no operating point with any shunt")


class Bench:
    def __init__(self, header, netlist, folder, band):
        self.header, self.netlist, self.folder, self.band = header, netlist, folder, band
        self.line = line_bench()
        self.lines, self.transistors = flat_devices(netlist)
        self.saved = "save " + " ".join(f"v(t{k}{side})" for k in range(17) for side in "pn") + " v(ckp) v(ckn)"

    def deck(self, seed, name, difference, rises, stop, select, start, sampler):
        analysis = f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}"
        text = self.line.top(self.header, self.netlist, self.band, difference, rises, analysis, name,
                             self.saved + " v(muxp) v(muxn)", select, start, sampler=sampler, solver=SOLVER)
        return with_flat(text, drawn(self.lines, self.transistors, seed))

    def levels(self, seed, name, levels):
        """Mean span at each control level, held in turn."""
        rises, starts, stop = level_schedule(levels)
        points = []
        for begin, level in zip(starts, levels):
            points += [f"{begin if points else 0:.6e} {level:.5f}",
                       f"{begin + (SETTLE_CYCLES + HELD_CYCLES + 1) * PERIOD - 30e-12:.6e} {level:.5f}"]
        text = self.deck(seed, name, "pwl(" + " ".join(points) + ")", rises, stop, 0, START_CYCLES, None)
        simulate(text, self.folder, name)
        data = spice.read_raw(self.folder / f"{name}.raw")
        firsts = [int(np.searchsorted(rises, begin)) + SETTLE_CYCLES for begin in starts]
        table = tap_times(data["time"], data, rises, [first + cycle for first in firsts for cycle in range(HELD_CYCLES)])
        return [span(table, first) for first in firsts]

    def search(self, seed, target, level, measured, slope):
        """capp - capn at which the seed's span comes within LEVEL_TOLERANCE of target, from a first level
        and its span: a step along the nominal log slope, then steps along the seed's own secant.
        Returns the level and the number of runs it took after the first."""
        points = [(level, measured)]
        for run in range(1, LEVEL_RUNS + 1):
            if abs(points[-1][1] - target) <= LEVEL_TOLERANCE:
                return points[-1][0], run - 1
            if len(points) > 1:
                slope = log_slope(*zip(*sorted(points[-2:])))
            following = level_for(*points[-1], target, slope)
            points.append((following, self.levels(seed, f"seed{seed}_level{run}", [following])[0]))
        if abs(points[-1][1] - target) > LEVEL_TOLERANCE:
            raise MismatchError(f"seed {seed}: the span is {(points[-1][1] - target) * 1e12:.2f} ps from its target "
                                f"after {LEVEL_RUNS} level runs")
        return points[-1][0], LEVEL_RUNS

    def codes(self, seed, name, level, target):
        """Tap deviations at the multiplexer's output with every code in turn, and the run's figures."""
        rises, held, measured, changes, stop = code_schedule()
        select = decks.code_steps(list(range(TAPS)), changes, 4)
        text = self.deck(seed, name, f"dc {level:.6f}", rises, stop, select, CODE_START_CYCLES, held)
        simulate(text, self.folder, name)
        data = spice.read_raw(self.folder / f"{name}.raw")
        time = data["time"]
        table = tap_times(time, data, rises, range(held, held + HELD_CYCLES))
        span_held = span(table, held)
        output = output_crossings(time, data, rises, measured)
        deviation = deviations(places(table, output, held, measured), span_held, target)
        window = table[held:held + HELD_CYCLES]
        cells = np.diff(window, axis=1).mean(axis=0)
        pwd = pulse_distortion(time, data, rises[held], rises[held + HELD_CYCLES])
        return {"deviation": deviation, "span": span_held, "cells": cells, "pwd": pwd}


def lock_point(header, folder):
    """The band and capp - capn that the loop bench takes at this corner: the RTL's search on the model
    fitted to this corner's own block runs."""
    loop = loop_bench()
    params = loop.model_parameters(header, folder / "model", PROCESSES)
    band, _, passed, reason = loop.search(params, folder / "search")
    if not passed:
        print(f"mismatch bench: the search's lock case failed: {reason}", file=sys.stderr)
    return band, loop.lock_vd(params, band)


def main():
    header = spice.header_text()
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("AREASTROBE_CORNER", "tt")
    folder = spice.work_folder("mismatch")
    netlist = spice.netlist_text(line_bench().BLOCKS, kit=decks.KIT)
    netlist += "\n" + (ROOT / "circuits" / "line.sp").read_text()
    band, level = lock_point(header, folder)
    bench = Bench(header, netlist, folder, band)
    print(f"band = {band}")
    print(f"lock_vd_mv = {level * 1e3:.2f}")
    print(f"devices = {len(bench.transistors)}")

    # The specification draws mismatch at tt only; at the other corners the nominal line's own spacing
    # is measured.
    if corner != "tt":
        levels = [level - SLOPE_STEP, level + SLOPE_STEP]
        spans = bench.levels(None, "nominal_levels", levels)
        start = level_for(levels[0], spans[0], PERIOD, log_slope(levels, spans))
        nominal = bench.codes(None, "nominal_codes", start, PERIOD)
        print(f"nominal_tap_dev_ps = {np.abs(nominal['deviation']).max() * 1e12:.3f}")
        print(f"nominal_span_ps = {nominal['span'] * 1e12:.2f}")
        print(f"nominal_pwd15_pct = {nominal['pwd']:.3f}")
        print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.1f}")
        return

    with ThreadPoolExecutor(max_workers=1) as side, ThreadPoolExecutor(max_workers=max(1, PROCESSES - 1)) as pool:
        path = side.submit(detector.run, header, spice.netlist_text(detector.CELLS, kit=detector.KIT),
                           folder / "detector", level, band, DETECTOR_PROCESSES)

        # nominal slope and the level that gives T
        levels = [level - SLOPE_STEP, level + SLOPE_STEP]
        nominal = bench.levels(None, "nominal_levels", levels)
        slope = log_slope(levels, nominal)
        start = level_for(levels[0], nominal[0], PERIOD, slope)

        # the nominal line at T, and each seed's span at that level, while the detector path runs
        plain = pool.submit(bench.codes, None, "nominal_codes", start, PERIOD)
        first = dict(zip(SEEDS, pool.map(lambda seed: bench.levels(seed, f"seed{seed}_level0", [start])[0], SEEDS)))
        detected = path.result()
        targets = {seed: PERIOD + detected["nominal"] + detected["offsets"][seed] for seed in SEEDS}
        found = dict(zip(SEEDS, pool.map(lambda seed: bench.search(seed, targets[seed], start, first[seed], slope), SEEDS)))
        jobs = [(seed, f"seed{seed}_codes", found[seed][0], targets[seed]) for seed in SEEDS]
        results = dict(zip(SEEDS, pool.map(lambda job: bench.codes(*job), jobs)))
        nominal = plain.result()

    deviation = np.array([results[seed]["deviation"] for seed in SEEDS])
    per_seed, worst_seed, worst_tap, worst_value = worst(deviation, SEEDS)
    pwd = np.array([results[seed]["pwd"] for seed in SEEDS])
    misses = np.array([results[seed]["span"] - targets[seed] for seed in SEEDS])
    for seed, value in zip(SEEDS, per_seed):
        print(f"seed{seed}_tap_dev_ps = {value * 1e12:.3f}")
    for seed in SEEDS:
        print(f"seed{seed}_span_error_ps = {(targets[seed] - PERIOD) * 1e12:.3f}")
    for tap in range(TAPS):
        print(f"tap{tap}_dev_worst_ps = {deviation[:, tap][np.argmax(np.abs(deviation[:, tap]))] * 1e12:.3f}")
    print(f"nominal_tap_dev_ps = {np.abs(nominal['deviation']).max() * 1e12:.3f}")
    print(f"detector_nominal_ps = {detected['nominal'] * 1e12:.3f}")
    print(f"detector_sigma_ps = {np.std(list(detected['offsets'].values()), ddof=1) * 1e12:.3f}")
    print(f"level_runs = {sum(runs for _, runs in found.values())}")
    print(f"nominal_span_ps = {nominal['span'] * 1e12:.2f}")
    print(f"span_miss_worst_ps = {misses[np.argmax(np.abs(misses))] * 1e12:.3f}")
    print(f"cell_delay_ps = {np.mean([results[seed]['cells'] for seed in SEEDS]) * 1e12:.3f}")
    print(f"cell_sigma_ps = {cell_sigma([results[seed]['cells'] for seed in SEEDS]) * 1e12:.3f}")
    print(f"nominal_pwd15_pct = {nominal['pwd']:.3f}")
    print(f"pwd15_mean_pct = {np.mean(pwd):.3f}")
    print(f"pwd15_sigma_pct = {np.std(pwd, ddof=1):.3f}")
    print(f"pwd15_3sigma_pct = {abs(np.mean(pwd)) + 3 * np.std(pwd, ddof=1):.3f}")
    print(f"worst_seed = {worst_seed}")
    print(f"worst_tap = {worst_tap}")
    print(f"tap_dev_ps = {abs(worst_value) * 1e12:.3f}")
    print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.1f}")


if __name__ == "__main__":
    main()
