import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, measure, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 625e-12
BLOCKS = ["dcell", "rbias", "dda", "tgmux", "d2s", "sampler"]
# A span of up to 1.9 T launched two cycles into a level must end before the next level, so six cycles.
# Bands 0 to 3 reach 1.56 T at most (band 3 at tt), which ended 0.18 T before the end of a fifth cycle.
# The receiver ahead of cell 0 launches t0 up to 0.39 T after a level change, and with the wire doubled
# band 3's last held span then ended 0.00 T and band 2's 0.11 T before a fifth cycle's end (tt), so bands
# 2 and 3 hold six. From the middle of the control range to the fast end the longest span is 1.31 T (band
# 7 at tt), and five cycles take up to 1.7 T; with the receiver and the wire doubled, 0.31 T is left.
SLOW_LEVEL_CYCLES = (5, 5, 6, 6, 6, 6, 6, 6)
FAST_LEVEL_CYCLES = 5
# The last level is the fast end, where no span is over 0.95 T (band 7 at tt), so the run stops
# once its held spans have ended. At 4.5 cycles the last of them ended 0.30 T before the stop (band 7
# at ss, sign-off run), so 4.3 cycles left 0.1 T. With the receiver ahead of cell 0 and the wire
# doubled, 4.3 cycles left 0.03 T at tt and missed the last span at ss (band 7), so the level holds 4.6.
LAST_LEVEL_CYCLES = 4.6
# cycles from power-up before the first control level; the operating point is already at that level
START_CYCLES = 1
# The first code follows no switching step, so its held spans must wait for the line's own start-up,
# which moved the span by 4 ps in the second cycle, 0.2 ps in the fourth and under 0.05 ps from the
# fifth on (tt, ff). With one settle cycle, three start cycles put the first held span in the fifth.
CODE_START_CYCLES = 3
# At ff bands 4 and 5 hold T at vd = 0 within 0.23 ps of a tie, which the longer spans at T/100 and
# T/150 tipped. Against T/200, T/150 lengthened the spans by 0.22 ps (band 4 at ff, first three cycles)
# and T/180 by 0.06 to 0.08 ps at vd = 0 (whole bench at ff), which leaves the tie 0.12 ps.
STEP = PERIOD / 180
# The code figure is a difference between codes at one control level. T/75 with one settle cycle gave
# 0.044 and 0.427 ps at tt and ff against 0.053 and 0.398 ps at T/150 with two, for 295 CPU-s at tt
# against 540.
CODE_STEP = PERIOD / 75
# Looser tolerances cut the Newton iterations of a band run by 20 % and moved no tap edge by more than
# 0.013 ps, and no span by more than 0.001 ps, over three cycles (band 4 at ff). The iterations stay
# above three a time point however loose the tolerances. At T/75 the code run stopped at the first
# clock edge with a time step too small under reltol=5e-3 (ff), so it keeps the default reltol.
BAND_SOLVER = " reltol=5e-3 abstol=1e-9 vntol=1e-4"
CODE_SOLVER = " abstol=1e-9 vntol=1e-4"
CODES = [0, 3, 4, 7, 8, 11, 12, 15]
# Each code is held a cycle to settle and then four, one period of the samplers' clock, whose kickback
# moves the span from cycle to cycle. The next change waits one more cycle for the last held span to
# end, because switching the select lines kicks the taps by a few ps for one cycle. Averaging from the
# first cycle after the change instead of the second moved the figure by 0.005 ps at tt and 0.002 ps
# at ff (spans of the sign-off run).
CODE_SETTLE = 1
CODE_HELD = 4
SWEEP_LIMIT = 0.15
# node shunts tried in turn, the smaller first
SHUNTS = (4e8, 3e8, 5e8, 1e9, 2e9)
# extra control points between the rail-trip points, for the tuning curves of make sim
EXTRA_POINTS = int(os.environ.get("AREASTROBE_LINE_POINTS", "1"))


def run(text, folder, name):
    """Run a deck with each node shunt in turn until one finds the operating point. Since the rail
    detector came in, 1 GOhm has failed at tt and ff, while 0.3 and 0.4 GOhm converged.
    Each shunt is tried first with source stepping alone: it found the operating point of every deck
    at tt and ff after gmin stepping had failed for 11 to 13 CPU-s. Gmin stepping comes back if it fails.
    A band run whose time step collapses under BAND_SOLVER is run again with ngspice's own tolerances.
    A run whose time step still collapses goes on to the next shunt: with the larger d2s on every tap the
    code run at ff stopped 77 ps in at 0.4 GOhm, with ngspice's own tolerances too, and ran at 0.3, 0.5
    and 1 GOhm."""
    solver = BAND_SOLVER if BAND_SOLVER in text else ""
    for shunt in SHUNTS:
        for options in (" gminsteps=0", ""):
            deck = text.replace("rshunt=1e9", f"rshunt={shunt:.0e}{options}")
            try:
                if solver:
                    spice.run_loose(lambda tolerances: deck.replace(solver, tolerances), folder, name, solver)
                else:
                    spice.run(deck, folder, name)
                return shunt
            except spice.OperatingPointError as error:
                failure = error
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error):
                    raise
                failure = error
                print(f"{name}: time step too small with a {shunt:.0e} Ohm shunt", file=sys.stderr)
                break
        else:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
    raise failure


def circuits():
    return spice.netlist_text(BLOCKS, kit=decks.KIT) + (ROOT / "circuits" / "line.sp").read_text()


def top(header, netlist, band, difference, rises, analysis, name, saved="", select=8, start=START_CYCLES,
        sampler=None, solver=BAND_SOLVER):
    """Line, bias and DDA with every tap load of core.sp, the capacitor driven by bench sources."""
    taps = " ".join(f"t{k}p t{k}n" for k in range(17))
    # The samplers' kickback moves a span by up to 5 ps with the phase of their clock, which rises one
    # cycle into the first control step whatever the number of start cycles, unless sampler names a
    # clock rise that it must share.
    quarter = rises[(start + 1) % 4 if sampler is None else sampler % 4::4]
    return f"""* areastrobe line and bias: {name}
{header}
{netlist}
* The MOS capacitors' internal nodes leave the operating point near singular. A shunt of 0.3 to 2 GOhm
* on every node (2.3 nA at most) lets it converge.
* KLU factors this matrix several times faster than the default solver; no deck here runs .noise,
* which KLU breaks.
.options method=trap rshunt=1e9 klu{solver}
vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCKS
{decks.clock_drivers(rises, PERIOD)}
{decks.clock_drivers(quarter, 4 * PERIOD, positive="sampleck", negative="sampleckb")}

* CONTROL
* The pump's common-mode loop holds capn at vctrl; these sources stand in for it.
vdiff diff 0 {difference}
bcapn capn 0 v=v(vctrl)
bcapp capp 0 v=v(vctrl)+v(diff)
{decks.controls(decks.band_bits(band))}

xline ckp ckn {taps} vctrl vbn b0 b1 b2 vdd 0 line
xrbias vctrl vbn vdd 0 rbias
xdda capp capn vctrl rail vdd 0 dda

* TAP LOADS
{decks.tap_loads("sampleck")}
{decks.multiplexer(select)}

.control
{saved}
{analysis}
write {name}.raw
.endc
.end
"""


def rail_points(header, netlist, folder):
    """Capacitor voltages at which rail trips on the slow and the fast side, from a DC sweep of the DDA.
    Its load on vctrl is gates alone, so the sweep needs no other block."""
    text = f"""* areastrobe line and bias: rail points
{header}
{netlist}
vip vdd 0 {{vdd}}
vsweep diff 0 dc 0
bcapn capn 0 v=v(vctrl)
bcapp capp 0 v=v(vctrl)+v(diff)
xdda capp capn vctrl rail vdd 0 dda
.control
save v(rail) v(vctrl) v(vdd)
dc vsweep {-SWEEP_LIMIT} {SWEEP_LIMIT} 0.001
write rail.raw
.endc
.end
"""
    run(text, folder, "rail")
    data = spice.read_raw(folder / "rail.raw")
    vd = data["v(v-sweep)"]
    rail = data["v(rail)"] > data["v(vdd)"] / 2
    middle = int(np.argmin(np.abs(vd)))
    if rail[middle]:
        raise spice.SimulationError("rail is high with the capacitor at zero, the middle of the range")
    slow = np.nonzero(rail[:middle])[0]
    fast = np.nonzero(rail[middle:])[0]
    if slow.size == 0 or fast.size == 0:
        raise spice.SimulationError("rail never trips inside the sweep")
    return float(vd[slow[-1] + 1]), float(vd[middle + fast[0] - 1]), data["v(vctrl)"], vd


def staircase(levels, band):
    """Start times and lengths in cycles of the control levels, which must rise from the slow end to the
    fast end. Each level's ramp starts 30 ps before its start, and the run ends where a next level would."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("the control levels must rise from the slow end to the fast end")
    middle = (levels[0] + levels[-1]) / 2
    lengths = [SLOW_LEVEL_CYCLES[band] if level < middle - 1e-6 else FAST_LEVEL_CYCLES for level in levels[:-1]]
    lengths.append(LAST_LEVEL_CYCLES)
    first = decks.clock_edges(PERIOD, START_CYCLES)[START_CYCLES] - 50e-12
    starts = first + PERIOD * np.concatenate([[0], np.cumsum(lengths[:-1])])
    return list(starts), lengths


def level_figures(data, starts, lengths):
    """Mean span of the two edges launched two cycles into each level, and the supply power over the
    first level once it has settled."""
    time = data["time"]
    edges = [measure.differential_edges(time, data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(17)]
    times, errors = measure.span_errors(edges, PERIOD, start=decks.clock_edges(PERIOD, 2)[2])
    changes = [start - 30e-12 for start in starts]
    if time[-1] < changes[-1] + lengths[-1] * PERIOD - 1e-12:
        raise measure.MeasureError("the run ends before its last level")
    spans = list(measure.held_means(times, errors, changes, PERIOD, 2, 2, by_phase=True) + PERIOD)
    window = (starts[0] + 2 * PERIOD, starts[0] + lengths[0] * PERIOD - 50e-12)
    power = measure.average_power(time, data["v(vdd)"], data["i(vip)"], *window)
    return spans, power


def band_spans(header, netlist, folder, band, levels):
    """Span against capacitor voltage for one band: a staircase of levels, a few cycles each."""
    starts, lengths = staircase(levels, band)
    rises = decks.clock_edges(PERIOD, START_CYCLES + sum(lengths))
    stop = starts[-1] - 30e-12 + lengths[-1] * PERIOD

    points = []
    for start, length, level in zip(starts, lengths, levels):
        points += [f"{start if points else 0:.6e} {level:.5f}", f"{start + length * PERIOD - 30e-12:.6e} {level:.5f}"]
    control = "pwl(" + " ".join(points) + ")"

    saved = "save " + " ".join(f"v(t{k}{side})" for k in range(17) for side in "pn") + " v(vdd) i(vip)"
    name = f"band{band}"
    analysis = f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}"
    # The samplers' clock keeps its phase against the second level, whose spans follow a step, whatever
    # the length of the first.
    sampler = START_CYCLES + lengths[0] - 1
    run(top(header, netlist, band, control, rises, analysis, name, saved, sampler=sampler), folder, name)
    spans, power = level_figures(spice.read_raw(folder / f"{name}.raw"), starts, lengths)
    return spans, power, stop / PERIOD


def code_schedule(count):
    """Clock rises, the times at which each of count codes takes effect, and the stop time of the code run."""
    spacing = CODE_SETTLE + CODE_HELD + 1
    rises = decks.clock_edges(PERIOD, CODE_START_CYCLES + count * spacing)
    changes = [rises[CODE_START_CYCLES] - 0.3 * PERIOD + spacing * PERIOD * index for index in range(count)]
    return rises, changes, changes[-1] + spacing * PERIOD


def code_means(data, rises, changes):
    """Mean span error under each code, from the taps of the code run."""
    edges = [measure.differential_edges(data["time"], data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(17)]
    times, errors = measure.span_errors(edges, PERIOD, start=rises[2])
    return measure.held_means(times, errors, changes, PERIOD, CODE_SETTLE, CODE_HELD, by_phase=True)


def code_move(header, netlist, folder, band, vd):
    """Mean span at codes on both sides of every group boundary with the control held: the span must
    not depend on which tap the multiplexer selects."""
    rises, changes, stop = code_schedule(len(CODES))
    select = decks.code_steps(CODES, changes, 4)
    saved = "save " + " ".join(f"v(t{k}{side})" for k in range(17) for side in "pn")
    analysis = f"tran {CODE_STEP:.4e} {stop:.4e} 0 {CODE_STEP:.4e}"
    text = top(header, netlist, band, f"dc {vd}", rises, analysis, "codes",
               saved, select, CODE_START_CYCLES, solver=CODE_SOLVER)
    run(text, folder, "codes")
    return code_means(spice.read_raw(folder / "codes.raw"), rises, changes)


def main():
    header = spice.header_text()
    netlist = circuits()
    folder = spice.work_folder("line")

    slow_trip, fast_trip, vctrl, vd = rail_points(header, netlist, folder)
    levels = list(np.linspace(slow_trip, fast_trip, 2 + EXTRA_POINTS))
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda band: band_spans(header, netlist, folder, band, levels), range(8)))
    spans = [result[0] for result in results]
    band_cycles = sum(result[2] for result in results)

    print(f"rail_slow_vd_mv = {slow_trip * 1e3:.1f}")
    print(f"rail_fast_vd_mv = {fast_trip * 1e3:.1f}")
    for band, band_span in enumerate(spans):
        print(f"band{band}_slow_ps = {band_span[0] * 1e12:.2f}")
        print(f"band{band}_fast_ps = {band_span[-1] * 1e12:.2f}")
        print(f"band{band}_ratio = {band_span[0] / band_span[-1]:.3f}")
    print(f"span_fast_ps = {spans[0][-1] * 1e12:.2f}")
    print(f"span_slow_ps = {spans[7][0] * 1e12:.2f}")
    print(f"overlap_pct = {measure.least_overlap(spans):.2f}")
    middle = [np.interp(0.0, levels, band_span) for band_span in spans]
    print(f"midpoint_step_pct = {max(100 * (middle[band + 1] / middle[band] - 1) for band in range(7)):.2f}")
    # span sensitivity to the control voltage where the span is nearest one period
    band = int(np.argmin([abs(value - PERIOD) for value in middle]))
    vctrl_at = np.interp(levels, vd, vctrl)
    slope = np.polyfit(vctrl_at, spans[band], 1)[0]
    print(f"lock_band = {band}")
    print(f"kdl_ps_per_mv = {abs(slope) * 1e12 / 1e3:.3f}")
    print(f"power_mw = {results[band][1] * 1e3:.4f}")
    moves = code_move(header, netlist, folder, band, 0.0)
    print(f"span_code_move_ps = {(moves.max() - moves.min()) * 1e12:.3f}")
    band_runs = [seconds for path, seconds in spice.CPU_SECONDS.items() if Path(path).stem.startswith("band")]
    print(f"cpu_s_per_cycle = {sum(band_runs) / band_cycles:.2f}")
    print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.1f}")
    np.savez(folder / "tuning.npz", levels=np.array(levels), spans=np.array(spans), vd=vd, vctrl=vctrl)


if __name__ == "__main__":
    main()
