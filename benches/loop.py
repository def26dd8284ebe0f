import importlib.util
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import cosim, decks, detector, measure, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 625e-12
DIV4 = 4 * PERIOD
STEP = 30e-12
# The logic leaves reset at RELEASE. The register block comes out of its reset synchroniser on the
# second clk_div4 rise after it, at most two periods later, and reg_we rises a fifth of a period into
# the first write's slot.
RELEASE = 0.2e-9
FIRST_WRITE = RELEASE + 2 * DIV4
# tap that the multiplexer selects, written after the band so that it does not delay the pump release
SELECT = 8
# The climb from a band's fast end settles to about 0.1 ps in 50 cycles, so the step comes 50 cycles after
# the latest planned pump release. oe rose 88 cycles after the release at tt and ss, and the run ends 102
# cycles after that release, so the strobe runs through the last POWER_CYCLES, over which power is taken.
STEP_AFTER_RELEASE = 50
STEP_SETTLE_CYCLES = 20
HELD_CYCLES = 32
POWER_CYCLES = 8
# the seeded run holds its last 32 cycles from 45 cycles after the release, before the lock count ends
SEEDED_SETTLE_CYCLES = 45
# Node shunts tried in turn until the operating point converges; which one does varies with the corner
# and the deck. Since the rail detector came in, the ff decks have converged only with 0.3 or 0.4 GOhm, so
# the smaller shunts go first, though the ff main run in band 4 has since needed 0.5 GOhm. The one used for
# the main run is printed with the figures.
SHUNTS = (4e8, 3e8, 5e8, 1e9, 2e9, 2.5e8, 6e8)
# Against ngspice's own tolerances these took the main run at tt from 2141 to 1596 CPU-s, with locked,
# power and the held spans unchanged to 0.001 ps and every span error after the step within 0.003 ps.
TOLERANCES = "reltol=5e-3 abstol=1e-9 vntol=1e-4"
OWN_FALLBACK = "abstol=1e-9 vntol=1e-4"
# detector seed of the tolerance comparison, the worst at tt in the loop bench by hand on commit 52acd6e
TOLERANCE_SEED = 14
# the seeded core at seed 12's start (tt) converged only with 0.3 GOhm
SEEDED_SHUNTS = (3e8, 4e8, 5e8, 1e9, 2e9)
# ngspice processes at once: the model's block runs, then the loop deck with the detector path's seeds beside it
PROCESSES = int(os.environ.get("AREASTROBE_PROCESSES", "3"))
# reference cycles (four clk_div4 periods) over which refgate is averaged at the step and at the end, because
# it ripples with the packets of ck
REFGATE_WINDOW = 4 * 4
# the main run takes about 40 CPU-minutes at ff
RUN_LIMIT = 3 * 3600
BLOCKS = ["dcell", "rbias", "dda", "cp", "pfd", "d2s", "tgmux", "sampler", "div4", "dcc", "obuf", "dcsense", "cmp"]
TAPS = [f"xcore.t{k}{side}" for k in range(17) for side in "pn"]
PINS = ("cp_en", "pfd_en", "oe", "rail", "reg_rdata0", "reg_rdata1", "reg_rdata2", "reg_rdata3")
REFGATE = "xcore.xcp.refgate"
RECORD = "loop_result.json"


# CIRCUITS

def circuits(core=None):
    """The blocks under test, then the parents (core.sp, or the given text in its place).
    AREASTROBE_BEHAVIOURAL lists blocks run from their bench-only behavioural stand-ins, which only a
    run by hand may ask for."""
    behavioural = [name for name in os.environ.get("AREASTROBE_BEHAVIOURAL", "").split(",") if name]
    if behavioural and os.environ.get("SIGNOFF_NETLIST"):
        raise SystemExit("behavioural stand-ins are for runs by hand, never under sign-off")
    parts = []
    if behavioural:
        folder = ROOT / "benches" / "behavioural"
        parts.append((folder / "digital.inc").read_text())
        parts += [(folder / f"{name}.sp").read_text() for name in behavioural]
    parts.append(spice.netlist_text([name for name in BLOCKS if name not in behavioural], kit=decks.KIT))
    parts.append((ROOT / "circuits" / "line.sp").read_text())
    parts.append(core or (ROOT / "circuits" / "core.sp").read_text())
    return "\n".join(parts)


# DECK

def simulate(folder, name, make, shunts=SHUNTS, tolerances=TOLERANCES):
    """Run the deck that make(shunt, tolerances) writes, with each shunt in turn until one finds the
    operating point. A run whose time step collapses under the loose tolerances is run again with
    ngspice's own. Returns the shunt used and the log."""
    for shunt in shunts:
        try:
            log = spice.run_loose(lambda chosen: make(shunt, chosen), folder, name, tolerances,
                                  timeout=RUN_LIMIT, niceness=0)
            return shunt, log
        except spice.OperatingPointError as error:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
            failure = error
    raise failure


def plan(band, relock=True):
    """Register writes that force the band and select the tap, and the latest time at which the
    sequencer can release the pump: it does so on the seventh clk_div4 rise after it takes the enable
    write, which reg_we offers from a fifth of a period into its slot."""
    writes = cosim.sequence(FIRST_WRITE, DIV4, cosim.forced_band(band, relock) + [(cosim.SEL, SELECT)])
    enable_write = writes[2][0]
    return writes, enable_write + (cosim.WRITE_ENABLE[0] + 1 + 7) * DIV4


def deck(header, netlist, rises, stop, writes, name, shunt=SHUNTS[0], refgate=REFGATE, tolerances=""):
    """The whole core from its operating point with every control pin driven by the logic. The logic's
    reset holds band 0 and the fast preset, so the pump's presets set Cf at the operating point."""
    saved = " ".join(f"v({net})" for net in TAPS + list(PINS))
    return f"""* areastrobe closed loop: {name}
{header}
{netlist}
* The MOS capacitors' internal nodes leave the operating point near singular. A shunt of 0.3 to 2 GOhm
* on every node (2.3 nA at most) lets it converge; 1 GOhm moves the slowest node, the DDA's 0.17 uA
* reference, by 0.4 %. KLU factors this matrix several times faster than the default solver; no deck
* here runs .noise, which KLU breaks.
.options method=trap rshunt={shunt:.0e} klu {tolerances}
vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCK DRIVERS
{decks.clock_drivers(rises, PERIOD)}

* REGISTER PORT
{cosim.stimulus(RELEASE, writes, DIV4)}
{cosim.lines("logic")}
xcore ckp ckn pfd_en cp_en ps0 ps1 ps2 b0 b1 b2 s0 s1 s2 s3 c0 c1 c2 c3 c4 oe swap
+ early rail q0 q4 q8 q12 clk_div4 cmp_q strobe strobe_b vdd 0 core

* STROBE FANOUT
{decks.fanout()}

.control
save {saved} v(vdd) i(vip) v(xcore.capp) v(xcore.capn) v(xcore.vctrl) v(strobe) v({refgate})
tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}
write {name}.raw
.endc
.end
"""


# MEASUREMENT

def spans(data):
    """Span errors of every edge launched after the power-up stretch."""
    time = data["time"]
    edges = [measure.differential_edges(time, data[f"v(xcore.t{k}p)"], data[f"v(xcore.t{k}n)"]) for k in range(17)]
    return measure.span_errors(edges, PERIOD, start=decks.clock_edges(PERIOD, 2)[2])


def logic_events(time, pins, vdd):
    """First and last rise of each pin above vdd/2 (nan if it never rises) and its level at the end (0 or 1)."""
    events = {}
    for name, wave in pins.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != np.shape(time) or wave.size < 2 or not np.all(np.isfinite(wave)):
            raise measure.MeasureError(f"{name}: the wave does not match the time points")
        rises = measure.crossings(time, wave, vdd / 2)
        first, last = (float(rises[0]), float(rises[-1])) if rises.size else (math.nan, math.nan)
        events[name] = (first, last, int(wave[-1] > vdd / 2))
    return events


def logic_run(header, netlist, folder, band, name="loop", refgate=REFGATE, step=STEP, relock=True, shunts=SHUNTS,
              tolerances=TOLERANCES):
    """The closed-loop run with the logic starting the loop in band: span errors, data and figures.
    With a step the input phase moves STEP_AFTER_RELEASE cycles after the latest pump release and the run
    holds 20 cycles later; without one it holds SEEDED_SETTLE_CYCLES after that release."""
    writes, latest_release = plan(band, relock)
    release_cycle = math.ceil((latest_release - decks.clock_edges(PERIOD, 0)[0]) / PERIOD)
    if step:
        step_at = release_cycle + STEP_AFTER_RELEASE
        cycles = step_at + STEP_SETTLE_CYCLES + HELD_CYCLES
    else:
        step_at = None
        cycles = release_cycle + SEEDED_SETTLE_CYCLES + HELD_CYCLES
    rises = decks.clock_edges(PERIOD, cycles, step_at=step_at, step=step)
    stop = rises[cycles] + 0.6 * PERIOD
    cosim.build(folder, "logic")
    shunt, log = simulate(folder, name, lambda shunt, chosen: deck(header, netlist, rises, stop, writes, name, shunt, refgate, chosen),
                          shunts, tolerances)
    problems = cosim.log_problems(log)
    if problems:
        raise SystemExit(f"{name}: d_cosim reported: {problems[0]}")

    data = spice.read_raw(folder / f"{name}.raw")
    time = data["time"]
    vdd = float(np.max(data["v(vdd)"]))
    events = logic_events(time, {pin: data[f"v({pin})"] for pin in PINS}, vdd)
    starts, errors = spans(data)
    if errors.size < cycles - 2:
        raise SystemExit(f"{name}: only {errors.size} of {cycles} edges crossed the line")
    release = events["cp_en"][0]
    if not release <= latest_release + 0.1 * DIV4:
        raise SystemExit(f"{name}: the pump was released at {release * 1e9:.3f} ns, after the planned "
                         f"{latest_release * 1e9:.3f} ns")
    _, held = measure.settled(starts, errors, HELD_CYCLES)
    window = (starts[-HELD_CYCLES], starts[-1] + PERIOD)
    powered = (starts[-POWER_CYCLES], starts[-1] + PERIOD)
    _, oe_rise, oe_end = events["oe"]
    if step and not (oe_end and oe_rise < powered[0] - 2 * PERIOD):
        raise SystemExit(f"{name}: oe last rose at {oe_rise * 1e9:.3f} ns (level {oe_end} at the end), not before the "
                         f"last {POWER_CYCLES} cycles from {powered[0] * 1e9:.3f} ns")
    figures = {
        "cycles": cycles, "shunt": shunt, "step": rises[step_at] if step else math.nan, "release": release,
        "events": events, "starts": starts, "errors": errors, "held": held,
        "power": measure.average_power(time, data["v(vdd)"], data["i(vip)"], *powered),
        "vd_held": measure.window_mean(time, data["v(xcore.capp)"] - data["v(xcore.capn)"], *window),
        "refgate_end": measure.window_mean(time, data[f"v({refgate})"], time[-1] - REFGATE_WINDOW * PERIOD, time[-1]),
        "cpu": spice.CPU_SECONDS[str(folder / f"{name}.sp")],
    }
    if step:
        figures["refgate_step"] = measure.window_mean(time, data[f"v({refgate})"],
                                                      rises[step_at] - REFGATE_WINDOW * PERIOD, rises[step_at])
        figures["power_preset"] = measure.average_power(time, data["v(vdd)"], data["i(vip)"],
                                                        *preset_window(events["pfd_en"][0], release))
    return data, figures


def preset_window(pfd_enable, release):
    """Whole clk_div4 periods between the PFD's enable and the pump's release, which is the state of the
    band search: the PFD runs, the pump's preset holds Cf and the strobe is off."""
    if not (math.isfinite(pfd_enable) and math.isfinite(release)):
        raise measure.MeasureError("the PFD enable or the pump release never came")
    periods = math.floor((release - pfd_enable) / DIV4)
    if periods < 1:
        raise measure.MeasureError("the pump was released less than a clk_div4 period after the PFD's enable")
    return release - periods * DIV4, release


def print_logic(events):
    """The logic's pins at the end, and when each last rose (ns). The read port shows the written
    registers during the writes, so only its last rise counts."""
    names = {"reg_rdata0": "locked", "reg_rdata1": "harmonic", "reg_rdata2": "lost", "reg_rdata3": "cal_fail"}
    for pin, (_, last, level) in events.items():
        print(f"{names.get(pin, pin)}_end = {level}")
        if level:
            print(f"{names.get(pin, pin)}_rise_ns = {last * 1e9:.3f}")


# MODEL COMPARISON

def model_parameters(header, folder, processes):
    """The model's parameters from its own block runs at this corner, with the model bench's table, so
    that both benches fit the model alike."""
    from model import blocks

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    blocks.WORKERS = processes
    figures, _ = blocks.run_all(folder, header, blocks.netlist())
    return bench.parameters(figures)


def search(params, folder):
    """The band that the RTL's search chooses at T against the model with these parameters, the model's
    capp - capn in lock there (mV), and the lock case's pass and reason."""
    from areastrobe import logic

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.json"
    params.save(path)
    return logic.searched_band(path, folder, round(1 / PERIOD))


def model_errors(params, band):
    """The model's span errors (ps) from BEFORE_CYCLES ahead of the same input phase step."""
    from model import compare

    return compare.step_errors(params, 1 / PERIOD, None, STEP * 1e12, compare.COMPARED_CYCLES, band,
                               before=compare.BEFORE_CYCLES)


def transistor_errors(starts, errors, step, before, after):
    """Span errors (ps) of the loop run from before edges ahead of the first edge that the stepped
    reference launches, and at least after edges from it on."""
    starts, errors = np.asarray(starts, dtype=float), np.asarray(errors, dtype=float)
    if starts.shape != errors.shape or starts.ndim != 1 or starts.size == 0:
        raise measure.MeasureError("the span starts and errors do not pair up")
    first = int(np.argmin(np.abs(starts - step)))
    if abs(starts[first] - step) > PERIOD / 2:
        raise measure.MeasureError(f"no span starts within half a period of the step at {step * 1e9:.3f} ns")
    if first < before or errors.size - first < after:
        raise measure.MeasureError(f"the run holds {first} spans ahead of the step and {errors.size - first} from it, "
                                   f"short of {before} and {after}")
    return errors[first - before:] * 1e12


def lock_vd(params, band):
    """Cf voltage (V) at which the model's table holds T in band."""
    level = params.lock_vd(band, 1 / PERIOD)
    if level is None:
        raise spice.SimulationError(f"band {band} does not reach T in the model's table")
    return level * 1e-3


def write_record(folder, **entries):
    """Add entries to the run's record, which the seeded run reads."""
    path = folder / RECORD
    record = json.loads(path.read_text()) if path.exists() else {}
    record.update(entries)
    path.write_text(json.dumps(record, indent=1) + "\n")


def read_record(corner):
    path = spice.work_folder("loop") / RECORD
    if not path.exists():
        raise SystemExit(f"{path} is missing: run the loop bench at {corner} first")
    record = json.loads(path.read_text())
    if record.get("corner") != corner:
        raise SystemExit(f"{path} holds corner {record.get('corner')}, not {corner}")
    return record


def seeded(header, folder):
    """One loop run with the worst seed's offsets on the detector path, against the sum that the loop
    bench gave for it. The logic starts the loop as in the main run, with no step and no relock, so a
    lock count that ends with rail high leaves the loop running."""
    corner = os.environ.get("AREASTROBE_CORNER", "tt")
    record = read_record(corner)
    if "spe_run" not in record:
        raise SystemExit("the loop run has not ended, so the record holds no sum to compare with")
    offsets = {int(seed): value for seed, value in record["offsets"].items()}
    seed = record["worst_seed"]
    cells = spice.netlist_text(BLOCKS, kit=decks.KIT)
    core = detector.core_with_draws((ROOT / "circuits" / "core.sp").read_text(), cells, detector.seed_offsets(cells, seed))
    _, figures = logic_run(header, circuits(core), folder, record["band"], "loop_seed", refgate="xcore.xcp_refgate",
                           step=0.0, relock=False, shunts=SEEDED_SHUNTS)
    mean = float(np.mean(figures["held"]))
    expected = record["spe_run"] + offsets[seed]
    result = {"corner": corner, "seed": seed, "seed_offset": offsets[seed], "spe_seeded": mean, "spe_run": record["spe_run"],
              "expected": expected, "difference": mean - expected, "cpu": figures["cpu"]}
    (folder / "loop_seed_result.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"seed = {seed}")
    print(f"seed_offset_ps = {offsets[seed] * 1e12:.3f}")
    print(f"seeded_spe_ps = {mean * 1e12:.3f}")
    print(f"lock_err_ps = {np.max(np.abs(figures['held'])) * 1e12:.3f}")
    print(f"last8_ps = {np.mean(figures['held'][-8:]) * 1e12:.3f}")
    print(f"vd_held_mv = {figures['vd_held'] * 1e3:.2f}")
    print_logic(figures["events"])
    print(f"spe_run_ps = {record['spe_run'] * 1e12:.3f}")
    print(f"expected_spe_ps = {expected * 1e12:.3f}")
    print(f"difference_ps = {(mean - expected) * 1e12:.3f}")
    print(f"cpu_s = {figures['cpu']:.1f}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tolerance_check(header, folder, seed=TOLERANCE_SEED):
    """The main run and one detector seed under the loose tolerances and under ngspice's own, in the band
    that the search chooses at this corner; prints both and their differences and records them."""
    corner = os.environ.get("AREASTROBE_CORNER", "tt")
    params = model_parameters(header, folder / "model", PROCESSES)
    band, _, _, _ = search(params, folder / "search")
    level = lock_vd(params, band)
    netlist = circuits()
    cells = spice.netlist_text(detector.CELLS, kit=detector.KIT)
    runs = {"loose": TOLERANCES, "own": ""}

    def main_run(label):
        try:
            return logic_run(header, netlist, folder / f"main_{label}", band, "loop", tolerances=runs[label])[1]
        except spice.OperatingPointError:
            if label != "own":
                raise
        # At ff no shunt let the main deck find its operating point under ngspice's own abstol and vntol,
        # so the comparison keeps ngspice's own reltol, which sets the time step, and loosens those two.
        runs["own"] = OWN_FALLBACK
        return logic_run(header, netlist, folder / "main_own", band, "loop", tolerances=OWN_FALLBACK)[1]

    def detector_run(label):
        return detector.run(header, cells, folder / f"detector_{label}", level, band, 1, seeds=(seed,), tolerances=runs[label])

    with ThreadPoolExecutor(max_workers=4) as pool:
        mains = {label: pool.submit(main_run, label) for label in runs}
        paths = {label: pool.submit(detector_run, label) for label in runs}
        mains = {label: future.result() for label, future in mains.items()}
        paths = {label: future.result() for label, future in paths.items()}

    result = {"corner": corner, "band": band, "seed": seed, "own_main_tolerances": runs["own"]}
    for label, figures in mains.items():
        response = transistor_errors(figures["starts"], figures["errors"], figures["step"], 0, STEP_SETTLE_CYCLES)
        result[label] = {"spe_run_ps": float(np.mean(figures["held"])) * 1e12,
                         "lock_err_ps": float(np.max(np.abs(figures["held"]))) * 1e12,
                         "power_mw": figures["power"] * 1e3, "response_ps": response[:STEP_SETTLE_CYCLES].tolist(),
                         "seed_offset_ps": paths[label]["offsets"][seed] * 1e12,
                         "nominal_offset_ps": paths[label]["nominal"] * 1e12,
                         "cpu_s": figures["cpu"] + paths[label]["cpu"]}
    loose, own = result["loose"], result["own"]
    result["differences"] = {
        "spe_run_ps": loose["spe_run_ps"] - own["spe_run_ps"],
        "lock_err_ps": loose["lock_err_ps"] - own["lock_err_ps"],
        "power_mw": loose["power_mw"] - own["power_mw"],
        "response_worst_ps": measure.worst_abs(np.subtract(loose["response_ps"], own["response_ps"])),
        "seed_offset_ps": loose["seed_offset_ps"] - own["seed_offset_ps"],
        "nominal_offset_ps": loose["nominal_offset_ps"] - own["nominal_offset_ps"]}
    (folder / "tolerance_result.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"band = {band}")
    print(f"own_main_tolerances = {runs['own'] or 'ngspice defaults'}")
    for label in runs:
        for name, value in result[label].items():
            if name != "response_ps":
                print(f"{label}_{name} = {value:.4f}")
    for name, value in result["differences"].items():
        print(f"difference_{name} = {value:.4f}")


def main():
    header = spice.header_text()
    if sys.argv[1:] == ["seeded"]:
        seeded(header, spice.work_folder("loop_seed"))
        return
    if sys.argv[1:] == ["tolerances"]:
        tolerance_check(header, spice.work_folder("loop_tolerances"))
        return
    begin = time.monotonic()
    vdd = spice.corner_value(header, "vdd")
    netlist = circuits()
    folder = spice.work_folder("loop")
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("AREASTROBE_CORNER", "tt")
    (folder / RECORD).unlink(missing_ok=True)
    write_record(folder, corner=corner)

    # BAND
    # The loop runs in the band that the search chooses against the model fitted to this corner's own
    # block runs, so the main run waits for them and the search, which take every process meanwhile.
    params = model_parameters(header, folder / "model", PROCESSES)
    search_cpu = children_cpu()
    band, search_vd, search_passed, search_reason = search(params, folder / "search")
    search_cpu = children_cpu() - search_cpu
    level = lock_vd(params, band)
    write_record(folder, band=band, lock_vd=level)
    model_cpu = sum(seconds for name, seconds in spice.CPU_SECONDS.items() if Path(name).parent == folder / "model")
    print(f"band = {band}")
    print(f"search_lock_vd_mv = {search_vd:.2f}")
    print(f"search_passed = {int(search_passed)}")
    if not search_passed:
        print(f"loop bench: the search's lock case failed: {search_reason}", file=sys.stderr)
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"band_wall_s = {time.monotonic() - begin:.1f}", flush=True)

    # The detector path's seeds at the model's lock point run beside the loop deck.
    def beside():
        path = detector.run(header, spice.netlist_text(detector.CELLS, kit=detector.KIT), folder / "detector", level,
                            band, max(1, PROCESSES - 1))
        write_record(folder, offsets={str(seed): value for seed, value in path["offsets"].items()},
                     vd_shifts={str(seed): value - level for seed, value in path["vd"].items()})
        return path

    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(beside)
        data, figures = logic_run(header, netlist, folder, band)
        failure = side.exception()
    starts, errors, held = figures["starts"], figures["errors"], figures["held"]
    cycles, cpu = figures["cycles"], figures["cpu"]
    after_step = errors[np.argmin(np.abs(starts - figures["step"])):]
    first = int(np.argmax(starts > figures["release"]))
    mean = float(np.mean(held))
    np.savez(folder / "loop_spans.npz", starts=starts, errors=errors, step=figures["step"], enable=figures["release"],
             time=data["time"], vctrl=data["v(xcore.vctrl)"], vd=data["v(xcore.capp)"] - data["v(xcore.capn)"])

    # The loop's own figures stand whatever the detector path does.
    print_logic(figures["events"])
    print(f"locked = {figures['events']['reg_rdata0'][2]}")
    print(f"release_ns = {figures['release'] * 1e9:.3f}")
    print(f"start_err_ps = {errors[first] * 1e12:.3f}")
    print(f"step_peak_ps = {measure.worst_abs(after_step[:6]) * 1e12:.3f}")
    print(f"lock_err_ps = {np.max(np.abs(held)) * 1e12:.3f}")
    print(f"spe_run_ps = {mean * 1e12:.3f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    print(f"power_preset_mw = {figures['power_preset'] * 1e3:.4f}")
    print(f"refgate_step_v = {figures['refgate_step']:.5f}")
    print(f"refgate_end_v = {figures['refgate_end']:.5f}")
    print(f"refgate_move_pct = {100 * (figures['refgate_end'] - figures['refgate_step']) / figures['refgate_step']:.3f}")
    print(f"vd_held_mv = {figures['vd_held'] * 1e3:.2f}")
    print(f"vdd_v = {vdd}")
    print(f"shunt_gohm = {figures['shunt'] / 1e9:g}")
    print(f"cycles = {cycles}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / (cycles + 0.6):.2f}")

    # STEP RESPONSES
    from model import compare
    problems = []
    try:
        dda = (params.dda_natural_hz, params.dda_damping)
        fitted = compare.DECAY_SPACING * (compare.DECAY_SAMPLES - 1) + 1
        transistor = transistor_errors(starts, errors, figures["step"], compare.BEFORE_CYCLES,
                                       max(compare.COMPARED_CYCLES, fitted))
        model = model_errors(params, band)
        np.savez(folder / "step_responses.npz", transistor=transistor, model=model, before=compare.BEFORE_CYCLES,
                 corner=corner, band=band)
        for name, values in (("loop", transistor), ("model", model)):
            static, response = compare.step_response(values)
            decay = compare.decay_per_cycle(response)
            print(f"{name}_spe_before_step_ps = {static:.3f}")
            print(f"{name}_decay_per_cycle = {decay:.4f}")
            print(f"{name}_step_gain = {compare.decay_gain(decay, dda, 1 / PERIOD):.4f}")
            print(f"{name}_step_bw_mhz = {compare.decay_bandwidth_mhz(decay, dda, 1 / PERIOD):.2f}")
        stepped = model[compare.BEFORE_CYCLES:]
        print(f"model_step_peak_ps = {stepped[np.argmax(np.abs(stepped))]:.3f}")
        print(f"model_err_pct = {compare.model_err_pct(model, transistor):.2f}", flush=True)
    except (ValueError, measure.MeasureError) as error:
        problems.append(f"the step responses: {error}")
    if failure:
        problems.append(f"the detector path: {type(failure).__name__}: {failure}")
        print(f"wall_s = {time.monotonic() - begin:.1f}")
        raise SystemExit("loop bench failed on " + "; ".join(problems))

    path = side.result()
    offsets = path["offsets"]
    worst_seed, worst_offset = detector.worst(mean, offsets)
    values = np.array(list(offsets.values()))
    write_record(folder, spe_run=mean, worst_seed=worst_seed, worst_offset=worst_offset)
    for seed, value in offsets.items():
        print(f"detector_seed{seed}_ps = {value * 1e12:.3f}")
    for seed, value in path["vd"].items():
        print(f"detector_seed{seed}_vd_mv = {value * 1e3:.2f}")
    print(f"detector_sigma_ps = {np.std(values, ddof=1) * 1e12:.3f}")
    print(f"detector_nominal_ps = {path['nominal'] * 1e12:.3f}")
    print(f"detector_drive_ps = {path['drive'] * 1e12:.3f}")
    print(f"detector_tap_zero_ps = {path['tap_errors'][0] * 1e12:.3f}")
    print(f"detector_tap_step_ps = {(path['tap_errors'][1] - path['tap_errors'][0]) * 1e12:.3f}")
    print(f"detector_lock_vd_mv = {level * 1e3:.2f}")
    print(f"detector_dda_gain = {path['dda_gain']:.4f}")
    print(f"detector_cpu_s = {path['cpu']:.1f}")
    print(f"spe_seed = {worst_seed}")
    print(f"spe_seed_offset_ps = {worst_offset * 1e12:.3f}")
    print(f"spe_ps = {abs(mean + worst_offset) * 1e12:.3f}")
    print(f"spe_3sigma_ps = {detector.three_sigma(mean, offsets) * 1e12:.3f}")
    print(f"wall_s = {time.monotonic() - begin:.1f}")
    if problems:
        raise SystemExit("loop bench failed on " + "; ".join(problems))


if __name__ == "__main__":
    main()
