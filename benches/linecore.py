"""Delay line and replica bias: span against control voltage for every band, cell current and supply sensitivity."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import measure, spice  # noqa: E402

FREQUENCY = 1.6e9
PERIOD = 1 / FREQUENCY
SWING_FAST = 0.45          # rail-trip points of the control range, 20 mV inside 0.34 to 0.47 V
SWING_MID = 0.405
SWING_SLOW = 0.36
TAP_LOAD = "1.0f"          # stands in for the tgmux input, sampler and d2s on each tap side
FIRST_CYCLES = 6
STEP_CYCLES = 6
SETTLE = 1.2e-9
TAPS = list(range(0, 17, 2))  # hops of two cells stay under half a period
SENSITIVITY_STEP = 0.01
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]


def bits(band):
    """Bit sources for a band code: a set code bit pulls its capacitor bit low."""
    return "\n".join(f"vbit{index} b{index} {'0' if band >> index & 1 else 'vdd'} 0" for index in range(3))


def deck(name, header, circuits, band, swings, supply_steps, vdd):
    """One transient: vdd - vctrl and vdd stepped together, a step every STEP_CYCLES after FIRST_CYCLES."""
    starts = step_starts(len(swings))
    stop = starts[-1] + STEP_CYCLES * PERIOD
    swing_points = pwl(starts, swings)
    supply_points = pwl(starts, [vdd + delta for delta in supply_steps])
    taps = " ".join(f"t{k}p t{k}n" for k in range(17))
    loads = "\n".join(f"cload{k}p t{k}p 0 {TAP_LOAD}\ncload{k}n t{k}n 0 {TAP_LOAD}" for k in range(17))
    saved = " ".join(f"v(t{k}p) v(t{k}n)" for k in TAPS)
    half = PERIOD / 2
    return f"""* delay line and replica bias, band {band}
{header}
{circuits}

* SUPPLIES
vsupply vdd 0 pwl({supply_points})
vline vdd vddline 0
vswing vdd vctrl pwl({swing_points})
{bits(band)}
vclean vddclean 0 {vdd}

* CLOCK
vinp inp 0 pulse(0 {vdd} 0 20p 20p {half - 20e-12:.6g} {PERIOD:.6g})
vinn inn 0 pulse({vdd} 0 0 20p 20p {half - 20e-12:.6g} {PERIOD:.6g})
xbufp1 0 vddclean inp ckn1 INVx2_ASAP7_75t_L
xbufp2 0 vddclean ckn1 ckn INVx4_ASAP7_75t_L
xbufn1 0 vddclean inn ckp1 INVx2_ASAP7_75t_L
xbufn2 0 vddclean ckp1 ckp INVx4_ASAP7_75t_L

* LINE AND BIAS
xbias vctrl vbn vdd 0 rbias
xline ckp ckn {taps} vctrl vbn b0 b1 b2 vddline 0 line
{loads}

* The varactors' internal nodes leave the first time point singular at ff without a shunt to ground.
.options method=trap rshunt=1e12
.control
save {saved} i(vline) v(vbn)
tran 0.5p {stop:.6g} 0 {PERIOD / 200:.6g}
write {name}.raw
.endc
.end
"""


def step_starts(count):
    return [0.0] + [(FIRST_CYCLES + STEP_CYCLES * index) * PERIOD for index in range(count - 1)]


def pwl(starts, values):
    points = [f"0 {values[0]:.6g}"]
    for start, previous, value in zip(starts[1:], values, values[1:]):
        points += [f"{start:.6g} {previous:.6g}", f"{start + 5e-12:.6g} {value:.6g}"]
    return " ".join(points)


def step_figures(data, starts):
    """Span and line current in each step, averaged over the edges that run after the settling time."""
    time_points = data["time"]
    edges = [measure.differential_edges(time_points, data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in TAPS]
    paths = measure.follow(edges, PERIOD)
    ends = starts[1:] + [time_points[-1]]
    spans, currents = [], []
    for start, end in zip(starts, ends):
        chosen = paths[(paths[:, 0] > start + SETTLE) & (paths[:, -1] < end)]
        if len(chosen) < 2:
            raise measure.MeasureError(f"fewer than two settled edges in the step at {start * 1e9:.2f} ns")
        spans.append(float(np.mean(chosen[:, -1] - chosen[:, 0])))
        currents.append(measure.window_mean(time_points, data["i(vline)"], start + SETTLE, end) / 18)
    return spans, currents


def simulate(header, circuits, band, swings, supply_steps, vdd, folder):
    name = f"band{band}" if not any(supply_steps) else "supply"
    spice.run(deck(name, header, circuits, band, swings, supply_steps, vdd), folder, name)
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    return step_figures(data, step_starts(len(swings)))


def main():
    header = spice.header_text()
    vdd = spice.corner_value(header, "vdd")
    circuits = spice.netlist_text(["dcell", "rbias"], kit=KIT) + "\n" + (spice.ROOT / "circuits" / "line.sp").read_text()
    folder = spice.work_folder("linecore")
    swings = [SWING_FAST, SWING_MID, SWING_SLOW]
    clock = time.time()

    # BAND SWEEP
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, header, circuits, band, swings, [0, 0, 0], vdd, folder) for band in range(8)]
        results = [job.result() for job in jobs]
    spans = np.array([result[0] for result in results]) * 1e12
    currents = np.array([result[1] for result in results]) * 1e6

    for band in range(8):
        print(f"band{band}_fast_ps = {spans[band][0]:.1f}")
        print(f"band{band}_mid_ps = {spans[band][1]:.1f}")
        print(f"band{band}_slow_ps = {spans[band][2]:.1f}")
    print(f"span_fast_ps = {spans[0][0]:.1f}")
    print(f"span_slow_ps = {spans[7][2]:.1f}")
    print(f"overlap_pct = {measure.least_overlap([(row[0], row[2]) for row in spans]):.1f}")
    print(f"band_ratio_least = {min(row[2] / row[0] for row in spans):.3f}")
    print(f"band_step_max_pct = {100 * max(spans[band + 1][1] / spans[band][1] - 1 for band in range(7)):.1f}")
    print(f"cell_current_fast_ua = {np.mean(currents[:, 0]):.1f}")
    print(f"cell_current_mid_ua = {np.mean(currents[:, 1]):.1f}")
    print(f"cell_current_slow_ua = {np.mean(currents[:, 2]):.1f}")

    # LOCK POINT AT THE REFERENCE PERIOD
    band, lock = lock_point(swings, spans, PERIOD * 1e12)
    row = spans[band]
    print(f"lock_band = {band}")
    print(f"lock_swing_mv = {1000 * lock:.1f}")

    # SUPPLY SENSITIVITY AT LOCK
    steps = [-SENSITIVITY_STEP, SENSITIVITY_STEP]
    supply_spans, supply_currents = simulate(header, circuits, band, [lock, lock], steps, vdd, folder)
    sensitivity = (supply_spans[1] - supply_spans[0]) * 1e12 / (1000 * (steps[1] - steps[0]))
    print(f"lock_span_ps = {np.mean(supply_spans) * 1e12:.1f}")
    print(f"cell_current_lock_ua = {np.mean(supply_currents) * 1e6:.1f}")
    print(f"kdl_ns_per_v = {kdl(swings, row, lock):.2f}")
    print(f"vdd_sensitivity_ps_per_mv = {sensitivity:.3f}")

    print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.0f}")
    print(f"wall_s = {time.time() - clock:.0f}")


def lock_point(swings, spans, target):
    """(band, swing) at which a band's span meets target: the band whose middle swing comes nearest,
    and the swing on a parabola through its three points. Spans are in ps, one row a band."""
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 2 or spans.shape[1] != 3 or len(swings) != 3 or not np.all(np.isfinite(spans)):
        raise measure.MeasureError("the lock point needs three finite spans for each band")
    band = int(np.argmin(np.abs(spans[:, 1] - target)))
    row = spans[band]
    if not row[0] <= target <= row[2]:
        raise measure.MeasureError(f"band {band} does not reach {target:.0f} ps")
    roots = np.roots(np.polyfit(swings, row, 2) - [0, 0, target])
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and min(swings) <= root.real <= max(swings)]
    if len(roots) != 1:
        raise measure.MeasureError(f"band {band} gives no single swing for {target:.0f} ps")
    return band, float(roots[0])


def kdl(swings, spans, swing):
    """d(span)/d(vctrl) in ns/V at swing, from a parabola through the three points (vctrl falls as swing rises)."""
    swings, spans = np.asarray(swings, dtype=float), np.asarray(spans, dtype=float)
    if swings.size != 3 or spans.size != 3 or np.unique(swings).size != 3 or not np.all(np.isfinite(spans)):
        raise measure.MeasureError("the slope needs three finite spans at three swings")
    fit = np.polyfit(swings, spans * 1e-3, 2)
    return -float(np.polyval(np.polyder(fit), swing))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"linecore: {error}", file=sys.stderr)
        sys.exit(1)
