import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import spice  # noqa: E402
from model import analysis, blocks, compare  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import Params  # noqa: E402

FREQUENCIES = {"": 1.6e9, "_1g2": 1.2e9, "_2g0": 2.0e9}
TIMING_CYCLES = 40000
GENERATOR = "python3 benches/model.py --write-case PATH"


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("AREASTROBE_CORNER", "tt")


def parameters(figures):
    names = {field for field in Params.__dataclass_fields__}
    table = {name: value for name, value in figures.items() if name in names}
    table["sources"] = {name: value for name, value in figures.items() if name not in names}
    table["corner"] = corner_name()
    table["generated_by"] = GENERATOR
    return Params(**table).check()


def model_seconds(params):
    """Seconds of model time per 1000 reference cycles, locked at 1.6 GHz."""
    loop = Loop(params, 1.6e9)
    band = params.lock_band(1.6e9)
    inputs = {"pfd_en": 1, "cp_en": 1, "band": band, "oe": 1, "dcc": 16}
    loop.step(inputs)
    begin = time.perf_counter()
    for _ in range(TIMING_CYCLES // 4):
        loop.step(inputs)
    return (time.perf_counter() - begin) / TIMING_CYCLES * 1000


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write-case", metavar="PATH", help="run the block runs and write their parameters only")
    options = parser.parse_args()

    header = spice.header_text()
    text = blocks.netlist()
    folder = spice.work_folder("model")
    blocks.WORKERS = int(os.environ.get("AREASTROBE_PROCESSES", blocks.WORKERS))
    figures, checks = blocks.run_all(folder, header, text)
    params = parameters(figures)
    cpu = sum(spice.CPU_SECONDS.values())
    if options.write_case:
        params.save(options.write_case)
        print(f"wrote {options.write_case} ({params.corner}, {cpu:.0f} CPU-s of block runs)")
        return
    path = folder / "params.json"
    params.save(path)

    # LOOP FIGURES
    results = {}
    for suffix, frequency in FREQUENCIES.items():
        band = params.lock_band(frequency)
        gain = params.gain(band, frequency)
        dda = (params.dda_natural_hz, params.dda_damping)
        results[f"bw{suffix}_mhz"] = analysis.bandwidth_mhz(gain, dda, frequency)
        results[f"band{suffix}"] = band
        results[f"gain{suffix}"] = gain
        results[f"lock_vd{suffix}_mv"] = params.lock_vd(band, frequency)
    results["gain_g"] = results.pop("gain")
    results["first_order_bw_mhz"] = analysis.first_order_mhz(results["gain_g"], 1.6e9)
    step = compare.step_errors(params, 1.6e9, results["lock_vd_mv"], 30.0, 24)
    results["step_peak_ps"] = float(step[np.argmax(np.abs(step))])
    results["step_settle_cycles"] = int(np.nonzero(np.abs(step) > 1.0)[0][-1] + 1)
    results["static_error_ps"] = compare.static_error(params, 1.6e9)
    results["pump_sense_offset_mv"] = params.sense_offset_mv()
    results["model_s_per_1000_cycles"] = model_seconds(params)

    for name in ("dda_gain", "dda_v0_mv", "dda_natural_hz", "dda_damping", "rail_slow_mv", "rail_fast_mv",
                 "pump_sense_mv", "pump_vd_mv", "preset_tau_ns", "pfd_reset_ps", "ref_lag_ps", "pfd_release_ps",
                 "sample_delay_ps", "averager_tau_ns", "cmp_offset_mv"):
        results[name] = getattr(params, name)
    for error, step in zip(params.pump_error_ps, params.pump_step_mv):
        side = "late" if error > 0 else "early" if error < 0 else "zero"
        results[f"pump_step_{side}{abs(error):g}_mv".replace("zero0", "zero")] = step
    results["pump_lock_error_ps"] = params.pump_lock_error_ps()
    results["pump_mv_per_ps"] = params.pump_mv_per_ps()
    for code, level in enumerate(params.preset_mv[1:6], start=1):
        results[f"preset{code}_mv"] = level
    results["dcc_step_pct"] = (params.dcc_shift_pct[-1] - params.dcc_shift_pct[0]) / 31
    results["dcc_low_pct"], results["dcc_high_pct"] = params.dcc_shift_pct[0], params.dcc_shift_pct[-1]
    results.update({key: value for key, value in params.sources.items() if not isinstance(value, list)})
    results.update({f"line_{key}": value for key, value in checks.items()})
    results["block_cpu_s"] = cpu
    for deck, seconds in spice.CPU_SECONDS.items():
        results[f"cpu_{Path(deck).stem}_s"] = seconds

    # LOGIC AND NOISE
    # Both come from other parts of the project; when either cannot run, the bench fails after
    # printing what it has, and never stands in a number of its own.
    failures = []
    try:
        from areastrobe.logic import lock_cycles
        worst, by_frequency = lock_cycles(path, folder / "logic")
        results["lock_cycles"] = worst
        for frequency, cycles in by_frequency.items():
            results[f"lock_cycles_{frequency / 1e9:.1f}".replace(".", "g")] = cycles
    except Exception as error:  # noqa: BLE001
        failures.append(f"lock_cycles: {type(error).__name__}: {error}")
    try:
        from model.noise import random_jitter
        band = results["band"]
        jitter = random_jitter(header, text, folder, 1.6e9, band, results["lock_vd_mv"], results["gain_g"],
                               params.dda_natural_hz, params.dda_damping)
        results["rj_ps"] = jitter["total"]
        results.update({f"rj_{name}_ps": value for name, value in jitter.items() if name != "total"})
    except Exception as error:  # noqa: BLE001
        failures.append(f"rj_ps: {type(error).__name__}: {error}")
    results["cpu_s"] = sum(spice.CPU_SECONDS.values())

    for key, value in results.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    if failures:
        for failure in failures:
            print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
