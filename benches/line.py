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
# A span of up to 1.9 T launched two cycles into a level must end before the next level, so six cycles
CYCLES_A_LEVEL = 6
# cycles from power-up before the first control level is measured
START_CYCLES = 3
SWEEP_LIMIT = 0.15
# node shunts tried in turn, the smaller first
SHUNTS = (4e8, 3e8, 5e8, 1e9, 2e9)
# extra control points between the rail-trip points, for the tuning curves of make sim
EXTRA_POINTS = int(os.environ.get("AREASTROBE_LINE_POINTS", "1"))


def run(text, folder, name):
    """Run a deck with each node shunt in turn until one finds the operating point. Since the rail
    detector came in, 1 GOhm has failed at tt and ff, while 0.3 and 0.4 GOhm converged."""
    for shunt in SHUNTS:
        try:
            spice.run(text.replace("rshunt=1e9", f"rshunt={shunt:.0e}"), folder, name)
            return shunt
        except spice.OperatingPointError as error:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
            failure = error
    raise failure


def circuits():
    return spice.netlist_text(BLOCKS, kit=decks.KIT) + (ROOT / "circuits" / "line.sp").read_text()


def top(header, netlist, band, difference, rises, analysis, name, saved="", select=8):
    """Line, bias and DDA with every tap load of core.sp, the capacitor driven by bench sources."""
    taps = " ".join(f"t{k}p t{k}n" for k in range(17))
    quarter = rises[::4]
    return f"""* areastrobe line and bias: {name}
{header}
{netlist}
* The MOS capacitors' internal nodes leave the operating point near singular. A shunt of 0.3 to 2 GOhm
* on every node (2.3 nA at most) lets it converge.
* KLU factors this matrix several times faster than the default solver; no deck here runs .noise,
* which KLU breaks.
.options method=trap rshunt=1e9 klu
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


def band_spans(header, netlist, folder, band, levels):
    """Span against capacitor voltage for one band: a staircase of levels, a few cycles each."""
    cycles = START_CYCLES + CYCLES_A_LEVEL * len(levels) + 1
    rises = decks.clock_edges(PERIOD, cycles)
    starts = [rises[START_CYCLES] - 50e-12 + CYCLES_A_LEVEL * PERIOD * index for index in range(len(levels))]

    points = []
    for start, level in zip(starts, levels):
        points += [f"{start if points else 0:.6e} {level:.5f}", f"{start + CYCLES_A_LEVEL * PERIOD - 30e-12:.6e} {level:.5f}"]
    staircase = "pwl(" + " ".join(points) + ")"

    saved = "save " + " ".join(f"v(t{k}{side})" for k in range(17) for side in "pn") + " v(vdd) i(vip)"
    name = f"band{band}"
    stop = rises[cycles - 1] + 0.8 * PERIOD
    analysis = f"tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}"
    text = top(header, netlist, band, staircase, rises, analysis, name, saved)
    run(text, folder, name)
    data = spice.read_raw(folder / f"{name}.raw")
    time = data["time"]
    edges = [measure.differential_edges(time, data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(17)]
    times, errors = measure.span_errors(edges, PERIOD, start=rises[2])
    # two edges a level, launched two cycles after the step of control; each ramp starts 30 ps early
    changes = [start - 30e-12 for start in starts]
    spans = list(measure.held_means(times, errors, changes, PERIOD, 2, 2) + PERIOD)
    window = (starts[0] + 2 * PERIOD, starts[0] + CYCLES_A_LEVEL * PERIOD - 50e-12)
    power = measure.average_power(time, data["v(vdd)"], data["i(vip)"], *window)
    return spans, power


def code_move(header, netlist, folder, band, vd):
    """Mean span at codes on both sides of every group boundary with the control held: the span must
    not depend on which tap the multiplexer selects. Each code is held two cycles to settle and then
    four, one period of the samplers' clock, whose kickback moves the span from cycle to cycle."""
    codes = [0, 3, 4, 7, 8, 11, 12, 15]
    settle, held = 2, 4
    # The span that starts in the last held cycle ends one period later; the next change waits for it,
    # because switching the select lines kicks the taps by a few ps for one cycle.
    spacing = settle + held + 1
    cycles = START_CYCLES + len(codes) * spacing + 1
    rises = decks.clock_edges(PERIOD, cycles)
    changes = [rises[START_CYCLES] - 0.3 * PERIOD + spacing * PERIOD * index for index in range(len(codes))]
    select = decks.code_steps(codes, changes, 4)
    saved = "save " + " ".join(f"v(t{k}{side})" for k in range(17) for side in "pn")
    stop = rises[cycles - 1] + 0.8 * PERIOD
    analysis = f"tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}"
    text = top(header, netlist, band, f"dc {vd}", rises, analysis, "codes",
               saved, select)
    run(text, folder, "codes")
    data = spice.read_raw(folder / "codes.raw")
    edges = [measure.differential_edges(data["time"], data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(17)]
    times, errors = measure.span_errors(edges, PERIOD, start=rises[2])
    return measure.held_means(times, errors, changes, PERIOD, settle, held)


def main():
    header = spice.header_text()
    netlist = circuits()
    folder = spice.work_folder("line")

    slow_trip, fast_trip, vctrl, vd = rail_points(header, netlist, folder)
    levels = list(np.linspace(slow_trip, fast_trip, 2 + EXTRA_POINTS))
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda band: band_spans(header, netlist, folder, band, levels), range(8)))
    spans = [result[0] for result in results]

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
    print(f"cpu_s_per_cycle = {sum(band_runs) / (len(band_runs) * (START_CYCLES + CYCLES_A_LEVEL * len(levels) + 1)):.2f}")
    print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.1f}")
    np.savez(folder / "tuning.npz", levels=np.array(levels), spans=np.array(spans), vd=vd, vctrl=vctrl)


if __name__ == "__main__":
    main()
