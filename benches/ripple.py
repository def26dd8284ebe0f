import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, measure, spice, taps  # noqa: E402

PERIOD = 625e-12
BLOCKS = ["dcell", "rbias", "dda", "tgmux", "d2s", "sampler"]
RIPPLE = 0.02
FREQUENCIES = (50e6, 300e6)
SELECT = 8
STEP = PERIOD / 200
SOLVER = " reltol=5e-3 abstol=1e-9 vntol=1e-4"
# node shunts tried in turn, as in the line bench
SHUNTS = (4e8, 3e8, 5e8, 1e9, 2e9)

# LOCK SEARCH
# Two levels of capp - capn about the calibration's estimate. Its cells run 1 to 3 % faster than the
# line's (3.5 mV of capp - capn at ss), so 8 mV (about 38 ps of span) either side brackets T with room. The first level also holds the line's
# start-up, which moves the span by under 0.05 ps from the fifth cycle on (line bench).
BRACKET = 0.008
FIRST_LEVEL = 6
FIRST_SETTLE = 4
FIRST_HELD = 2
SECOND_SETTLE = 3
SECOND_HELD = 4
LEVEL_PHASE = 0.3

# RIPPLE RUNS
# Edges launched before SETTLE_CYCLES are dropped. The window then holds REPEATS copies of the shortest
# stretch that repeats both the ripple and the samplers' clock (4 T): 32 cycles at 50 MHz, 16 at 300 MHz.
SETTLE_CYCLES = 5
REPEATS = 2
# The ripple pattern of one repeat, each less its own mean, must match the next within this much, or the
# start-up has not died out. The repeat means still drift, because the reference divider of the DDA
# rectifies the ripple and V0 settles with a time constant near 300 ns (DDA and bias alone, tt). The
# drift stays in the figure.
REPEAT_LIMIT = 0.5e-12
# A mean span error beyond this means the lock search missed T.
LOCK_LIMIT = 3e-12


def pattern_cycles(frequency):
    """Reference cycles in the shortest stretch that holds whole periods of the ripple and of the samplers'
    clock."""
    ratio = PERIOD * frequency
    for cycles in range(4, 1025, 4):
        if abs(cycles * ratio - round(cycles * ratio)) < 1e-9:
            return cycles
    raise measure.MeasureError(f"a ripple at {frequency:g} Hz repeats on no whole number of cycles")


def circuits():
    return spice.netlist_text(BLOCKS, kit=decks.KIT) + (spice.ROOT / "circuits" / "line.sp").read_text()


def logic_levels(levels, supply):
    """Static logic inputs: a high bit follows the IP's supply, as a flop output on it would. Each takes
    the supply's waveform from a source of its own, because a source in series from vdd collapsed the
    time step at the first clock edge (search run, tt)."""
    return "\n".join(f"v{net} {net} 0 {supply if level else 0}" for net, level in levels.items())


def top(header, netlist, name, band, difference, supply, rises, stop, saved, shunt, options):
    """Line, bias and DDA with every tap load of core.sp on the supply given, capp - capn from a bench
    source and the clock input on the quiet bench supply."""
    taps_list = " ".join(f"t{k}p t{k}n" for k in range(17))
    sampler_rises = rises[1::4]
    select = logic_levels({f"s{bit}": SELECT >> bit & 1 for bit in range(4)}, supply)
    return f"""* areastrobe ripple: {name}
{header}
{netlist}
* The MOS capacitors' internal nodes leave the operating point near singular, so every node carries a shunt.
.options method=trap rshunt={shunt:.0e} klu{options}
vip vdd 0 {supply}
vbench vbench 0 {{vdd}}

* CLOCKS
* The clock input runs from the quiet bench supply. The samplers' clock stands for clk_div4, whose
* divider runs from the IP's supply.
{decks.clock_drivers(rises, PERIOD)}
{decks.clock_drivers(sampler_rises, 4 * PERIOD, positive="sampleck", negative="sampleckb", supply="vdd")}

* CONTROL
* The pump's common-mode loop holds capn at vctrl; these sources stand in for it.
vdiff diff 0 {difference}
bcapn capn 0 v=v(vctrl)
bcapp capp 0 v=v(vctrl)+v(diff)
{logic_levels(decks.band_bits(band), supply)}

xline ckp ckn {taps_list} vctrl vbn b0 b1 b2 vdd 0 line
xrbias vctrl vbn vdd 0 rbias
xdda capp capn vctrl rail vdd 0 dda

* TAP LOADS
{decks.tap_loads("sampleck")}
{decks.multiplexer(select)}

.control
save {saved}
tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
write {name}.raw
.endc
.end
"""


def simulate(make, folder, name):
    """Run the deck that make(shunt, options) writes with each node shunt in turn, source stepping alone
    first. A run whose time step collapses under SOLVER is run again with ngspice's own tolerances, and
    one that still collapses goes on to the next shunt."""
    failure = None
    for shunt in SHUNTS:
        for stepping in (" gminsteps=0", ""):
            try:
                spice.run_loose(lambda tolerances: make(shunt, stepping + tolerances), folder, name, SOLVER)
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


def tap_names(last):
    return " ".join(f"v(t{k}{side})" for k in range(last + 1) for side in "pn")


def chain(data, last=16):
    """Each clock input edge followed through taps 0 to last: rows of (input, t0, ..., t_last) times."""
    time = data["time"]
    edges = [measure.differential_edges(time, data["v(ckp)"], data["v(ckn)"])]
    edges += [measure.differential_edges(time, data[f"v(t{k}p)"], data[f"v(t{k}n)"]) for k in range(last + 1)]
    return measure.follow(edges, PERIOD)


# LOCK SEARCH

def search_schedule():
    """Clock rises, the time of the step to the second level, and the stop time of the search run."""
    cycles = FIRST_LEVEL + SECOND_SETTLE + SECOND_HELD
    rises = decks.clock_edges(PERIOD, cycles)
    change = rises[FIRST_LEVEL] + LEVEL_PHASE * PERIOD
    return rises, change, rises[cycles] + LEVEL_PHASE * PERIOD


def search_levels(data, rises, change):
    """Mean span of each level and the tap 15 delays of the second level's held edges."""
    paths = chain(data)
    spans = paths[:, 17] - paths[:, 1]
    first = measure.held_means(paths[:, 0], spans - PERIOD, [rises[0], change], PERIOD,
                               FIRST_SETTLE, FIRST_HELD)[0]
    second = measure.held_means(paths[:, 0], spans - PERIOD, [change], PERIOD, SECOND_SETTLE, SECOND_HELD)[0]
    held = (paths[:, 0] > change + (SECOND_SETTLE - 0.5) * PERIOD) & \
           (paths[:, 0] < change + (SECOND_SETTLE + SECOND_HELD - 0.5) * PERIOD)
    return PERIOD + first, PERIOD + second, paths[held, 16] - paths[held, 0]


def lock_point(levels, spans, period):
    """capp - capn at which the span is one period, from two levels on a straight line of log(span). The
    span must fall as capp - capn rises, and the period must lie between the two spans."""
    levels = np.asarray(levels, dtype=float)
    spans = np.asarray(spans, dtype=float)
    if levels.shape != (2,) or spans.shape != (2,) or not np.all(np.isfinite(spans)) or np.any(spans <= 0):
        raise measure.MeasureError("a lock point needs two finite positive spans at two levels")
    if not levels[1] > levels[0]:
        raise measure.MeasureError("the levels must rise")
    if not spans[0] > spans[1]:
        raise measure.MeasureError("the span does not fall as capp - capn rises")
    if not spans[1] <= period <= spans[0]:
        raise measure.MeasureError(f"T = {period * 1e12:.1f} ps lies outside the spans "
                                   f"{spans[1] * 1e12:.1f} to {spans[0] * 1e12:.1f} ps")
    share = np.log(spans[0] / period) / np.log(spans[0] / spans[1])
    return float(levels[0] + share * (levels[1] - levels[0]))


def search(header, netlist, folder):
    """Band and capp - capn of the lock point with a quiet supply: the calibration's band, whose cell delay
    at the middle of the control range lies nearest T/16, then two levels of the whole line about its
    estimate."""
    drives, _ = taps.calibrate(header, netlist, folder, [1 / PERIOD])
    drive = drives[1 / PERIOD]
    levels = [drive.vd - BRACKET, drive.vd + BRACKET]
    rises, change, stop = search_schedule()
    control = (f"pwl(0 {levels[0]:.5f} {change - 30e-12:.6e} {levels[0]:.5f} "
               f"{change:.6e} {levels[1]:.5f})")
    saved = "v(ckp) v(ckn) " + tap_names(16)
    simulate(lambda shunt, options: top(header, netlist, "search", drive.band, control, "{vdd}", rises, stop,
                                        saved, shunt, options), folder, "search")
    first, second, delays = search_levels(spice.read_raw(folder / "search.raw"), rises, change)
    vd = lock_point(levels, [first, second], PERIOD)
    return {"band": drive.band, "estimate": drive.vd, "levels": levels, "spans": (first, second),
            "vd": vd, "quiet_delays": delays}


# RIPPLE

def ripple_schedule(frequency):
    """Clock rises, the first and last input edge of the window, and the stop time of a ripple run."""
    length = REPEATS * pattern_cycles(frequency)
    last = SETTLE_CYCLES + length - 1
    rises = decks.clock_edges(PERIOD, last + 2)
    return rises, rises[SETTLE_CYCLES], rises[last], rises[last + 1] + LEVEL_PHASE * PERIOD


def window_rows(paths, first, last, count):
    """The followed edges whose input edge lies from first to last, which must be count in number."""
    inside = (paths[:, 0] > first - PERIOD / 4) & (paths[:, 0] < last + PERIOD / 4)
    if np.count_nonzero(inside) != count:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} edges reached tap 16 in a window of {count}")
    return paths[inside]


def ripple_figures(data, frequency):
    """Jitter at tap 15 against the clock input, the span's ripple and the control path's ripple over the
    window of a ripple run."""
    cycles = pattern_cycles(frequency)
    _, first, last, _ = ripple_schedule(frequency)
    rows = window_rows(chain(data), first, last, REPEATS * cycles)
    delays = rows[:, 16] - rows[:, 0]
    spans = rows[:, 17] - rows[:, 1]
    jitter = measure.periodic_jitter(delays, cycles)
    start = first - PERIOD / 4
    periods = round(REPEATS * cycles * PERIOD * frequency)
    time = data["time"]
    swing = data["v(vdd)"] - data["v(vctrl)"]
    figures = {
        "dj": jitter["peak_to_peak"],
        "dj_repeat": jitter["repeat"],
        "dj_drift": jitter["drift"],
        "dj_tone": measure.sequence_tone(delays, PERIOD, frequency),
        "dj_from_t0": measure.periodic_jitter(rows[:, 16] - rows[:, 1], cycles)["peak_to_peak"],
        "span_ripple": float(np.ptp(spans)),
        "lock_error": float(np.mean(spans) - PERIOD),
        "vdd_ripple": measure.tone(time, data["v(vdd)"], frequency, start, periods),
        "vctrl_ripple": measure.tone(time, data["v(vctrl)"], frequency, start, periods),
        "swing_ripple": measure.tone(time, swing, frequency, start, periods),
        "swing": measure.window_mean(time, swing, start, start + periods / frequency),
        "vbn_ripple": measure.tone(time, data["v(vbn)"], frequency, start, periods),
        "rail_high": float(np.any(data["v(rail)"][time >= start] > data["v(vdd)"][time >= start] / 2)),
    }
    return figures


def ripple_run(header, netlist, folder, band, vd, frequency):
    rises, _, _, stop = ripple_schedule(frequency)
    name = f"ripple{frequency / 1e6:.0f}"
    supply = f"sin({{vdd}} {RIPPLE} {frequency:.6e})"
    saved = "v(ckp) v(ckn) " + tap_names(16) + " v(vdd) v(vctrl) v(vbn) v(rail)"
    simulate(lambda shunt, options: top(header, netlist, name, band, f"dc {vd:.6f}", supply, rises, stop, saved,
                                        shunt, options), folder, name)
    return ripple_figures(spice.read_raw(folder / f"{name}.raw"), frequency)


def failures(runs):
    """What makes a run's figures unsound: a pattern that still changed between repeats, or a mean span
    away from T."""
    found = []
    for frequency, figures in zip(FREQUENCIES, runs):
        if figures["dj_repeat"] > REPEAT_LIMIT:
            found.append(f"at {frequency / 1e6:.0f} MHz the ripple pattern moved {figures['dj_repeat'] * 1e12:.2f} ps "
                         "from one repeat to the next, so the start-up had not died out")
        if abs(figures["lock_error"]) > LOCK_LIMIT:
            found.append(f"at {frequency / 1e6:.0f} MHz the mean span lay {figures['lock_error'] * 1e12:.2f} ps "
                         "from T, so the lock search missed")
    return found


def main():
    header = spice.header_text()
    netlist = circuits()
    taps.require(netlist, BLOCKS)
    folder = spice.work_folder("ripple")

    lock = search(header, netlist, folder)
    print(f"lock_band = {lock['band']}")
    print(f"lock_estimate_vd_mv = {lock['estimate'] * 1e3:.2f}")
    for index, (level, span) in enumerate(zip(lock["levels"], lock["spans"])):
        print(f"search_level{index}_vd_mv = {level * 1e3:.2f}")
        print(f"search_level{index}_span_ps = {span * 1e12:.2f}")
    print(f"lock_vd_mv = {lock['vd'] * 1e3:.2f}")
    print(f"quiet_dj_ps = {np.ptp(lock['quiet_delays']) * 1e12:.3f}")

    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda frequency: ripple_run(header, netlist, folder, lock["band"], lock["vd"],
                                                          frequency), FREQUENCIES))
    for frequency, figures in zip(FREQUENCIES, runs):
        tag = f"{frequency / 1e6:.0f}"
        print(f"dj{tag}_ps = {figures['dj'] * 1e12:.3f}")
        print(f"dj{tag}_tone_ps = {figures['dj_tone'] * 1e12:.3f}")
        print(f"dj{tag}_from_t0_ps = {figures['dj_from_t0'] * 1e12:.3f}")
        print(f"dj{tag}_repeat_ps = {figures['dj_repeat'] * 1e12:.3f}")
        print(f"dj{tag}_drift_ps = {figures['dj_drift'] * 1e12:.3f}")
        print(f"span{tag}_ripple_ps = {figures['span_ripple'] * 1e12:.3f}")
        print(f"lock{tag}_error_ps = {figures['lock_error'] * 1e12:.3f}")
        print(f"vdd{tag}_ripple_mv = {figures['vdd_ripple'] * 1e3:.2f}")
        print(f"vctrl{tag}_ripple_mv = {figures['vctrl_ripple'] * 1e3:.3f}")
        print(f"swing{tag}_mv = {figures['swing'] * 1e3:.2f}")
        print(f"swing{tag}_ripple_mv = {figures['swing_ripple'] * 1e3:.3f}")
        print(f"vbn{tag}_ripple_mv = {figures['vbn_ripple'] * 1e3:.3f}")
        print(f"rail{tag}_high = {figures['rail_high']:.0f}")
    cycles = sum(ripple_schedule(frequency)[3] / PERIOD for frequency in FREQUENCIES)
    ripple_runs = [seconds for path, seconds in spice.CPU_SECONDS.items() if Path(path).stem.startswith("ripple")]
    print(f"cpu_s_per_cycle = {sum(ripple_runs) / cycles:.2f}")
    print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.1f}")

    problems = failures(runs)
    if problems:
        raise SystemExit("; ".join(problems))


if __name__ == "__main__":
    main()
