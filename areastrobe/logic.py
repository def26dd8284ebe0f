"""Builds the logic from rtl/ and runs its reset test and its cocotb bench against the model."""

import json
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "areastrobe_logic"
TESTS = ROOT / "tests" / "logic"
RESET_TEST = TESTS / "reset_tb.sv"
KNOWN_MISSES = TESTS / "known_misses.txt"
PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
LOCK_CASES = {1.2e9: "lock_1g2", 1.6e9: "lock_1g6", 2.0e9: "lock_2g0"}
TIMEOUT = 1800


class LogicError(RuntimeError):
    """A build or simulation that could not run, or output that cannot be read."""


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise LogicError(f"no SystemVerilog sources in {RTL}")
    return files


def run(command, folder, env=None, log=None):
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{command[0]}: {error}") from error
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command[:2]))} exited with {result.returncode}:\n{text[-2000:]}")
    return text


# RESET TEST

def unknown_outputs(log):
    """The count printed by the reset test, which must appear exactly once."""
    found = re.findall(r"(?m)^unknown_outputs = (\d+)\s*$", log)
    if len(found) != 1:
        raise LogicError(f"the reset test printed {len(found)} counts of unknown outputs")
    return int(found[0])


def reset_test(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources()), str(RESET_TEST)], folder)
    return unknown_outputs(run(["vvp", "-n", str(image)], folder, log=folder / "reset.log"))


# COCOTB BENCH

def read_results(path):
    """Case results written by the bench, one JSON line each, by case name."""
    results = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"no case results: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name, passed = entry["case"], entry["passed"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise LogicError(f"{path}:{number}: garbled case result") from error
        if not isinstance(passed, bool) or name in results:
            raise LogicError(f"{path}:{number}: garbled or repeated result of {name}")
        results[name] = {"passed": passed, "reason": entry.get("reason", ""), "figures": entry.get("figures", {})}
    return results


def junit_cases(path):
    """Pass or fail of every case in cocotb's results file, by case name."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"cannot read {path}: {error}") from error
    cases = {}
    for element in tree.iter("testcase"):
        name = element.get("name")
        if not name:
            raise LogicError(f"{path}: a test case without a name")
        cases[name] = element.find("failure") is None and element.find("error") is None
    if not cases:
        raise LogicError(f"{path}: no test cases")
    return cases


def merge(junit, results):
    """Each case run, failing unless both cocotb and the bench's own record say it passed."""
    merged = {}
    for name, passed in junit.items():
        entry = results.get(name)
        if entry is None:
            merged[name] = {"passed": False, "reason": "no result recorded", "figures": {}}
        else:
            reason = entry["reason"] or ("" if passed else "cocotb reports a failure")
            merged[name] = {"passed": passed and entry["passed"], "reason": reason, "figures": entry["figures"]}
    return merged


def known_misses(path=KNOWN_MISSES):
    """Listed misses, by case name, each with its reason. '#' starts a comment."""
    misses = {}
    path = Path(path)
    if not path.exists():
        return misses
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise LogicError(f"{path}:{number}: a known miss needs a reason")
        if parts[0] in misses:
            raise LogicError(f"{path}:{number}: {parts[0]} listed twice")
        misses[parts[0]] = parts[1]
    return misses


def tally(cases, misses):
    """Failures not listed as known misses, and listed misses that failed."""
    failing = [name for name, entry in cases.items() if not entry["passed"]]
    return len([name for name in failing if name not in misses]), len([name for name in failing if name in misses])


def bench(folder, params=PARAMS, cases=None):
    """Build the RTL and run the cocotb cases (all, or the names given) against the model."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(params).exists():
        raise LogicError(f"no model parameters at {params}")
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    junit = folder / "results.xml"
    junit.unlink(missing_ok=True)
    environment = {"LOGIC_PARAMS": str(Path(params).resolve()), "LOGIC_RESULTS": str(results)}
    runner = get_runner("icarus")
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    saved = list(sys.path)
    sys.path[:0] = [str(TESTS), str(ROOT)]
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                    results_xml=str(junit), extra_env=environment, log_file=folder / "bench.log",
                    testcase=cases)
    except (SystemExit, RuntimeError, OSError) as error:
        raise LogicError(f"the cocotb run failed ({error!r}); see {folder}") from error
    finally:
        sys.path[:] = saved
    merged = merge(junit_cases(junit), read_results(results))
    missing = [name for name in (cases or []) if name not in merged]
    if missing:
        raise LogicError(f"cases not run: {', '.join(missing)}")
    return merged


def worst_lock(by_frequency):
    if not by_frequency:
        raise LogicError("no lock times")
    return max(by_frequency.values())


def chosen_band(entry, frequency_hz):
    """The band of a lock case at frequency_hz, which every start phase must have chosen, and the mean of
    the model's capp - capn over each phase's last 16 cycles in lock (mV)."""
    name = f"{frequency_hz / 1e9:g}"
    bands = entry["figures"].get(f"band_{name}")
    levels = entry["figures"].get(f"lock_vd_{name}_mv")
    if not bands or not levels or len(bands) != len(levels):
        raise LogicError(f"no band recorded at {name} GHz ({entry['reason'] or 'no reason given'})")
    if len(set(bands)) != 1:
        raise LogicError(f"the search chose bands {bands} at {name} GHz over the start phases")
    return int(bands[0]), sum(levels) / len(levels)


def searched_band(params_path, folder, frequency_hz):
    """The band that the search chooses at frequency_hz against the model with the given parameters, its
    lock vd in mV, and whether the lock case passed with its reason."""
    name = LOCK_CASES[frequency_hz]
    entry = bench(folder, params_path, [name])[name]
    band, level = chosen_band(entry, frequency_hz)
    return band, level, entry["passed"], entry["reason"]


def lock_cycles(params_path, folder):
    """Worst reference cycles from reset release to locked over 1.2, 1.6 and 2.0 GHz, and each of them."""
    cases = bench(folder, params_path, list(LOCK_CASES.values()))
    by_frequency = {}
    for frequency, name in LOCK_CASES.items():
        entry = cases[name]
        key = f"lock_cycles_{frequency / 1e9:g}"
        if key not in entry["figures"]:
            raise LogicError(f"{name}: no lock ({entry['reason']})")
        by_frequency[frequency] = int(entry["figures"][key])
    return worst_lock(by_frequency), by_frequency
