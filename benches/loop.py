import importlib.util
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, detector, measure, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 625e-12
START_OFFSET = -62e-12
STEP = 30e-12
SETTLE_CYCLES = 36
STEP_SETTLE_CYCLES = 20
HELD_CYCLES = 32
# cycles from the seed's own lock point before the held cycles of the seeded run
SEEDED_SETTLE_CYCLES = 36
# cycles from the operating point, with the capacitor preset and the PFD held, before the PFD is enabled
START_CYCLES = 4
# the pump's preset codes stepped to find the start voltage, and the cycles each is held
PRESET_CODES = (3, 2, 1)
CYCLES_A_PRESET = 5
# Band that holds T = 625 ps nearest the middle of its control range at each corner (lock_band of the
# line bench); a preset code like the others, which the logic's band search will supply.
BANDS = {"tt": 2, "ss": 2, "ff": 4}
# the pump's common-mode loop holds capn at vctrl, near VDD - 0.4 V
CM_LEVEL = 0.30
# Node shunts tried in turn until the operating point converges; which one does varies with the corner
# and the deck. Since the rail detector came in, the ff decks have converged only with 0.3 or 0.4 GOhm, so
# the smaller shunts go first. The one used for the main run is printed with the figures.
SHUNTS = (4e8, 3e8, 5e8, 1e9, 2e9, 2.5e8, 6e8)
# the seeded core at seed 12's start (tt) converged only with 0.3 GOhm
SEEDED_SHUNTS = (3e8, 5e8, 1e9, 2e9)
# ngspice processes at once: the loop deck, and beside it the detector path's seeds, then the model's block runs
PROCESSES = int(os.environ.get("AREASTROBE_PROCESSES", "3"))
# reference cycles (four clk_div4 periods) over which refgate is averaged at the step and at the end, because
# it ripples with the packets of ck
REFGATE_WINDOW = 4 * 4
BLOCKS = ["dcell", "rbias", "dda", "cp", "pfd", "d2s", "tgmux", "sampler", "div4", "dcc", "obuf", "dcsense", "cmp"]
TAPS = [f"xcore.t{k}{side}" for k in range(17) for side in "pn"]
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

def simulate(folder, name, make, shunts=SHUNTS):
    """Run the deck that make(shunt) writes, with each shunt in turn until one finds the operating point.
    Returns the shunt used."""
    for shunt in shunts:
        try:
            spice.run(make(shunt), folder, name)
            return shunt
        except spice.OperatingPointError as error:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
            failure = error
    raise failure


def deck(header, netlist, rises, stop, band, vd, enable_at, name, presets=None, shunt=SHUNTS[0], refgate=REFGATE):
    """The whole core from its operating point with Cf set to vd. The PFD is enabled at enable_at, or
    never if it is None. presets holds source lines for ps0 to ps2, which are otherwise low (released)."""
    control = {**decks.band_bits(band),
               "s0": 0, "s1": 0, "s2": 0, "s3": 1, "c0": 0, "c1": 0, "c2": 0, "c3": 0, "c4": 1, "oe": 1, "swap": 0}
    # The pump stays enabled, so that its common-mode loop runs; with the PFD held no charge moves.
    if enable_at is None:
        enables = decks.controls({"pfd_en": 0, "cp_en": 1})
    else:
        enables = decks.controls({"cp_en": 1}) + f"\nvpfd_en pfd_en 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {{vdd}})"
    saved = " ".join(f"v({net})" for net in TAPS)
    return f"""* areastrobe closed loop: {name}
{header}
{netlist}
* The MOS capacitors' internal nodes leave the operating point near singular. A shunt of 0.5 to 2 GOhm
* on every node (1.4 nA at most) lets it converge; 1 GOhm moves the slowest node, the DDA's 0.17 uA
* reference, by 0.4 %. KLU factors this matrix several times faster than the default solver; no deck
* here runs .noise, which KLU breaks.
.options method=trap rshunt={shunt:.0e} klu
vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCK DRIVERS
{decks.clock_drivers(rises, PERIOD)}

* CONTROLS
{decks.controls(control)}
{enables}
{presets or decks.controls({"ps0": 0, "ps1": 0, "ps2": 0})}

xcore ckp ckn pfd_en cp_en ps0 ps1 ps2 b0 b1 b2 s0 s1 s2 s3 c0 c1 c2 c3 c4 oe swap
+ early rail q0 q4 q8 q12 clk_div4 cmp_q strobe strobe_b vdd 0 core

* STROBE FANOUT
{decks.fanout()}

.ic v(xcore.capp)={CM_LEVEL + vd / 2:.5f} v(xcore.capn)={CM_LEVEL - vd / 2:.5f}
.control
save {saved} v(vdd) i(vip) v(xcore.capp) v(xcore.capn) v(xcore.vctrl) v(strobe) v({refgate})
tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}
write {name}.raw
.endc
.end
"""


# MEASUREMENT

def spans(folder, name):
    """Span errors of every edge launched after the power-up stretch."""
    data = spice.read_raw(folder / f"{name}.raw")
    time = data["time"]
    edges = [measure.differential_edges(time, data[f"v(xcore.t{k}p)"], data[f"v(xcore.t{k}n)"]) for k in range(17)]
    starts, errors = measure.span_errors(edges, PERIOD, start=decks.clock_edges(PERIOD, 2)[2])
    return data, starts, errors


def start_error(header, netlist, folder, band, vd):
    """Mean span error of a short run with Cf set to vd and the PFD held."""
    cycles = START_CYCLES + 3
    rises = decks.clock_edges(PERIOD, cycles)
    simulate(folder, "check", lambda shunt: deck(header, netlist, rises, rises[cycles] + PERIOD, band, vd, None, "check",
                                                 shunt=shunt))
    _, starts, errors = spans(folder, "check")
    chosen = errors[starts > rises[START_CYCLES] - 0.3 * PERIOD]
    if chosen.size < 2:
        raise spice.SimulationError("check: fewer than two settled spans")
    return float(np.mean(chosen))


def preset(header, netlist, folder, band):
    """Capacitor voltage that starts the span 62 ps short of the period. The pump's preset codes are
    stepped with the PFD held and the span and capacitor voltage read at each; the target is
    interpolated between the two presets that bracket it, checked in a short run, and corrected once
    by the secant through the check and the nearer preset. Returns the start voltage and the (vd, span
    error) points of the presets and of the check."""
    cycles = START_CYCLES + CYCLES_A_PRESET * len(PRESET_CODES)
    rises = decks.clock_edges(PERIOD, cycles)
    changes = [0.0] + [rises[START_CYCLES + CYCLES_A_PRESET * index] - 0.3 * PERIOD for index in range(1, len(PRESET_CODES))]
    presets = decks.code_steps(list(PRESET_CODES), changes, 3, net="ps")
    simulate(folder, "preset", lambda shunt: deck(header, netlist, rises, rises[cycles] + PERIOD, band, 0.0, None, "preset",
                                                  presets, shunt))
    data, starts, errors = spans(folder, "preset")
    vd_wave = data["v(xcore.capp)"] - data["v(xcore.capn)"]
    points = []
    for index in range(len(PRESET_CODES)):
        end = rises[START_CYCLES + CYCLES_A_PRESET * (index + 1)] - 0.3 * PERIOD
        chosen = (starts > end - 2.1 * PERIOD) & (starts < end)
        if np.count_nonzero(chosen) < 2:
            raise spice.SimulationError(f"preset: fewer than two settled spans at preset code {PRESET_CODES[index]}")
        held = (data["time"] > end - 2 * PERIOD) & (data["time"] < end)
        points.append((float(np.mean(vd_wave[held])), float(np.mean(errors[chosen]))))
    vds, errs = np.array(sorted(points, key=lambda point: point[1])).T
    if not errs[0] <= START_OFFSET <= errs[-1]:
        raise spice.SimulationError(f"a start {START_OFFSET * 1e12:.0f} ps off is outside the presets' reach "
                                    f"({errs[0] * 1e12:.1f} to {errs[-1] * 1e12:.1f} ps) in band {band}")
    vd = float(np.interp(START_OFFSET, errs, vds))
    checked = start_error(header, netlist, folder, band, vd)
    check = (vd, checked)
    nearer = min(points, key=lambda point: abs(point[1] - START_OFFSET))
    if abs(checked - nearer[1]) > 1e-12:
        vd += (START_OFFSET - checked) * (vd - nearer[0]) / (checked - nearer[1])
    return vd, points, check


def lock_point(points):
    """Cf voltage at zero span error, on the line through the two presets nearest to it."""
    nearest = sorted(points, key=lambda point: abs(point[1]))[:2]
    (vd1, err1), (vd2, err2) = nearest
    if err1 == err2:
        raise spice.SimulationError("two presets give the same span")
    return vd1 - err1 * (vd2 - vd1) / (err2 - err1)


def loop_run(header, netlist, folder, band, vd, name="loop", refgate=REFGATE, settle=(SETTLE_CYCLES, STEP_SETTLE_CYCLES),
             step=STEP, shunts=SHUNTS):
    """The closed-loop run from vd, settled for settle[0] cycles before the input phase step and settle[1]
    after it: span errors, data and figures of the last held cycles."""
    cycles = START_CYCLES + sum(settle) + HELD_CYCLES
    step_at = START_CYCLES + settle[0]
    rises = decks.clock_edges(PERIOD, cycles, step_at=step_at, step=step)
    stop = rises[cycles] + 0.6 * PERIOD
    enable_at = rises[START_CYCLES] - 0.3 * PERIOD
    shunt = simulate(folder, name, lambda shunt: deck(header, netlist, rises, stop, band, vd, enable_at, name,
                                                      shunt=shunt, refgate=refgate), shunts)
    data, starts, errors = spans(folder, name)
    if errors.size < cycles - 2:
        raise SystemExit(f"only {errors.size} of {cycles} edges crossed the line")
    _, held = measure.settled(starts, errors, HELD_CYCLES)
    window = (starts[-HELD_CYCLES], starts[-1] + PERIOD)
    time = data["time"]
    figures = {
        "cycles": cycles, "shunt": shunt, "step": rises[step_at], "enable": enable_at,
        "starts": starts, "errors": errors, "held": held,
        "power": measure.average_power(time, data["v(vdd)"], data["i(vip)"], *window),
        "vd_held": measure.window_mean(time, data["v(xcore.capp)"] - data["v(xcore.capn)"], *window),
        "refgate_step": measure.window_mean(time, data[f"v({refgate})"], rises[step_at] - REFGATE_WINDOW * PERIOD,
                                            rises[step_at]),
        "refgate_end": measure.window_mean(time, data[f"v({refgate})"], time[-1] - REFGATE_WINDOW * PERIOD, time[-1]),
        "cpu": spice.CPU_SECONDS[str(folder / f"{name}.sp")],
    }
    return data, figures


# MODEL COMPARISON

def model_response(header, folder, band, processes):
    """The model's span errors (ps) after the same input phase step, with the model's parameters taken
    from its own block runs at this corner."""
    from model import blocks, compare

    # the model bench's parameter table, so that both benches fit the model alike
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    blocks.WORKERS = processes
    figures, _ = blocks.run_all(folder, header, blocks.netlist())
    params = bench.parameters(figures)
    return compare.step_errors(params, 1 / PERIOD, None, STEP * 1e12, compare.COMPARED_CYCLES, band)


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
    bench gives for it. It may start as soon as the loop bench has its detector offsets; the seed is then
    the one of largest offset, and the sum is read from the record once the loop run has ended."""
    corner = os.environ.get("AREASTROBE_CORNER", "tt")
    record = read_record(corner)
    if "offsets" not in record:
        raise SystemExit("the record holds no detector offsets yet")
    offsets = {int(seed): value for seed, value in record["offsets"].items()}
    if "spe_run" in record:
        seed, _ = detector.worst(record["spe_run"], offsets)
    else:
        seed = max(offsets, key=lambda key: abs(offsets[key]))
    cells = spice.netlist_text(BLOCKS, kit=decks.KIT)
    core = detector.core_with_draws((ROOT / "circuits" / "core.sp").read_text(), cells, detector.seed_offsets(cells, seed))
    # The seed's dda moves the span at a given vd by tens of ps, so the run starts at the seed's own lock
    # point from the detector's operating points, settles and holds, with no step.
    start = record["lock_vd"] + record["vd_shifts"][str(seed)]
    _, figures = loop_run(header, circuits(core), folder, record["band"], start, "loop_seed",
                          refgate="xcore.xcp_refgate", settle=(SEEDED_SETTLE_CYCLES, 0), step=0.0, shunts=SEEDED_SHUNTS)
    mean = float(np.mean(figures["held"]))
    print(f"seed = {seed}")
    print(f"seed_offset_ps = {offsets[seed] * 1e12:.3f}")
    print(f"seeded_spe_ps = {mean * 1e12:.3f}")
    print(f"start_vd_mv = {start * 1e3:.2f}")
    print(f"start_err_ps = {figures['errors'][int(np.argmax(figures['starts'] > figures['enable']))] * 1e12:.3f}")
    print(f"lock_err_ps = {np.max(np.abs(figures['held'])) * 1e12:.3f}")
    print(f"vd_held_mv = {figures['vd_held'] * 1e3:.2f}")
    print(f"cpu_s = {figures['cpu']:.1f}")
    result = {"corner": corner, "seed": seed, "seed_offset": offsets[seed], "spe_seeded": mean, "cpu": figures["cpu"]}

    record = read_record(corner)
    if "spe_run" not in record:
        (folder / "loop_seed_result.json").write_text(json.dumps(result, indent=1) + "\n")
        raise SystemExit("the loop run has not ended, so the record holds no sum to compare with")
    expected = record["spe_run"] + offsets[seed]
    result.update(spe_run=record["spe_run"], expected=expected, difference=mean - expected,
                  worst_seed=record["worst_seed"])
    (folder / "loop_seed_result.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"worst_seed = {record['worst_seed']}")
    print(f"spe_run_ps = {record['spe_run'] * 1e12:.3f}")
    print(f"expected_spe_ps = {expected * 1e12:.3f}")
    print(f"difference_ps = {(mean - expected) * 1e12:.3f}")


def main():
    header = spice.header_text()
    if sys.argv[1:] == ["seeded"]:
        seeded(header, spice.work_folder("loop_seed"))
        return
    vdd = spice.corner_value(header, "vdd")
    netlist = circuits()
    folder = spice.work_folder("loop")

    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("AREASTROBE_CORNER", "tt")
    band = BANDS[corner]
    vd, points, check = preset(header, netlist, folder, band)
    print(f"preset_band = {band}")
    for code, (level, error) in zip(PRESET_CODES, points):
        print(f"preset{code}_vd_mv = {level * 1e3:.2f}")
        print(f"preset{code}_err_ps = {error * 1e12:.2f}")
    print(f"check_err_ps = {check[1] * 1e12:.2f}")
    print(f"start_vd_mv = {vd * 1e3:.2f}")

    lock_vd = lock_point(points + [check])
    (folder / RECORD).unlink(missing_ok=True)
    write_record(folder, corner=corner, band=band, start_vd=vd, lock_vd=lock_vd)

    # The detector path's seeds, at the lock point that the presets give, and then the model's block runs
    # go beside the loop deck, so that the bench takes no longer than the loop.
    with ThreadPoolExecutor(max_workers=1) as pool:
        seeds = pool.submit(detector.run, header, spice.netlist_text(detector.CELLS, kit=detector.KIT),
                            folder / "detector", lock_vd, max(1, PROCESSES - 1))
        seeds.add_done_callback(lambda done: done.exception() or write_record(
            folder, offsets={str(seed): value for seed, value in done.result()["offsets"].items()},
            vd_shifts={str(seed): value - lock_vd for seed, value in done.result()["vd"].items()}))
        model = pool.submit(model_response, header, folder / "model", band, max(1, PROCESSES - 1))
        data, figures = loop_run(header, netlist, folder, band, vd)
        path = seeds.result()
        model_failure = model.exception()
    model_cpu = sum(seconds for name, seconds in spice.CPU_SECONDS.items() if Path(name).parent == folder / "model")

    starts, errors, held = figures["starts"], figures["errors"], figures["held"]
    cycles, cpu = figures["cycles"], figures["cpu"]
    after_step = errors[np.argmin(np.abs(starts - figures["step"])):]
    first = int(np.argmax(starts > figures["enable"]))
    np.savez(folder / "loop_spans.npz", starts=starts, errors=errors, step=figures["step"], enable=figures["enable"],
             time=data["time"], vctrl=data["v(xcore.vctrl)"], vd=data["v(xcore.capp)"] - data["v(xcore.capn)"])

    mean = float(np.mean(held))
    offsets = path["offsets"]
    worst_seed, worst_offset = detector.worst(mean, offsets)
    values = np.array(list(offsets.values()))
    write_record(folder, spe_run=mean, worst_seed=worst_seed, worst_offset=worst_offset)

    print(f"start_err_ps = {errors[first] * 1e12:.3f}")
    print(f"step_peak_ps = {measure.worst_abs(after_step[:6]) * 1e12:.3f}")
    print(f"lock_err_ps = {np.max(np.abs(held)) * 1e12:.3f}")
    for seed, value in offsets.items():
        print(f"detector_seed{seed}_ps = {value * 1e12:.3f}")
    for seed, value in path["vd"].items():
        print(f"detector_seed{seed}_vd_mv = {value * 1e3:.2f}")
    print(f"detector_sigma_ps = {np.std(values, ddof=1) * 1e12:.3f}")
    print(f"detector_nominal_ps = {path['nominal'] * 1e12:.3f}")
    print(f"detector_lock_vd_mv = {lock_vd * 1e3:.2f}")
    print(f"detector_dda_gain = {path['dda_gain']:.4f}")
    print(f"spe_run_ps = {mean * 1e12:.3f}")
    print(f"spe_seed = {worst_seed}")
    print(f"spe_seed_offset_ps = {worst_offset * 1e12:.3f}")
    print(f"spe_ps = {abs(mean + worst_offset) * 1e12:.3f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    print(f"refgate_step_v = {figures['refgate_step']:.5f}")
    print(f"refgate_end_v = {figures['refgate_end']:.5f}")
    print(f"refgate_move_pct = {100 * (figures['refgate_end'] - figures['refgate_step']) / figures['refgate_step']:.3f}")
    print(f"vd_held_mv = {figures['vd_held'] * 1e3:.2f}")
    print(f"vdd_v = {vdd}")
    print(f"shunt_gohm = {figures['shunt'] / 1e9:g}")
    print(f"cycles = {cycles}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"preset_cpu_s = {sum(spice.CPU_SECONDS.values()) - cpu - path['cpu'] - model_cpu:.1f}")
    print(f"detector_cpu_s = {path['cpu']:.1f}")
    print(f"cpu_s_per_cycle = {cpu / (cycles + 0.6):.2f}")

    # The loop's figures stand whatever the model does; a model that cannot run fails the bench after them.
    print(f"model_cpu_s = {model_cpu:.1f}")
    if model_failure:
        raise SystemExit(f"loop bench: the model comparison failed: {type(model_failure).__name__}: {model_failure}")
    from model import compare
    response = model.result()
    print(f"model_step_peak_ps = {response[np.argmax(np.abs(response))]:.3f}")
    print(f"model_err_pct = {compare.model_err_pct(response, after_step * 1e12):.2f}")


if __name__ == "__main__":
    main()
