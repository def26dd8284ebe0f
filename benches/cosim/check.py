import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from areastrobe import cosim, spice  # noqa: E402

PERIOD = 2.5e-9                        # clk_div4 of the 1.6 GHz clock
FIRST_RISE = 1.0e-9
RELEASE = 3.1e-9
EDGE = 20e-12
MAX_STEP = 50e-12
FORCED_BAND = 2                        # the lock band at tt
# The search runs on early held high, so it walks to band 7, tests its slow end and fails there.
SEARCH_END = 400e-9
LOCK_END = 560e-9
PHASE_LENGTH = 60e-9
# Each trim code and tap select pin gets its own pattern over the four write phases (its number
# from 1 in binary), so a pin that is swapped with another, stuck or missing changes a level.
PATTERN_PINS = ("c0", "c1", "c2", "c3", "c4", "s0", "s1", "s2", "s3")
PATTERN_PHASES = 4
LOCK_PATTERN = {"q0": 1, "q4": 0, "q8": 0, "q12": 1}
# Last, the samplers show the pattern of a span of 2 T, which sets harmonic and lost. Both patterns are
# symmetric, but no exchange of two sampler inputs keeps both of them.
HARMONIC_PATTERN = {"q0": 1, "q4": 0, "q8": 1, "q12": 0}
READ_BITS = 8
SEQUENCE_PINS = ("pfd_en", "cp_en", "oe", "b2", "b1", "b0", "ps2", "ps1", "ps0")


# EXPECTED LEVELS

def pins(pfd_en, cp_en, ps, band, s, oe, c, swap=0):
    """Pin levels by net, with the band bits active low."""
    levels = {"pfd_en": pfd_en, "cp_en": cp_en, "oe": oe, "swap": swap}
    levels |= {f"ps{bit}": ps >> bit & 1 for bit in range(3)}
    levels |= {f"b{bit}": 1 - (band >> bit & 1) for bit in range(3)}
    levels |= {f"s{bit}": s >> bit & 1 for bit in range(4)}
    levels |= {f"c{bit}": c >> bit & 1 for bit in range(5)}
    return levels


def status_levels(locked, cal_fail, band, harmonic=0, lost=0, dcc_fail=0):
    word = locked | harmonic << 1 | lost << 2 | cal_fail << 3 | dcc_fail << 4 | band << 5
    return {f"reg_rdata{bit}": word >> bit & 1 for bit in range(READ_BITS)}


def pattern_codes(phase):
    """Trim code and tap select of one write phase."""
    c = s = 0
    for index, pin in enumerate(PATTERN_PINS):
        if index + 1 >> phase & 1:
            bit = int(pin[1:])
            if pin.startswith("c"):
                c |= 1 << bit
            else:
                s |= 1 << bit
    return c, s


def search_words():
    """(pfd_en, cp_en, oe, b2, b1, b0, ps2, ps1, ps0) in the order the failed search passes them: reset,
    PFD enabled at the fast end of band 0, middle of bands 4, 6 and 7, slow end of band 7, idle."""
    steps = [(0, 0, 0, 1), (1, 0, 0, 1), (1, 0, 4, 3), (1, 0, 6, 3), (1, 0, 7, 3), (1, 0, 7, 5), (0, 0, 7, 1)]
    words = []
    for pfd_en, cp_en, band, ps in steps:
        levels = pins(pfd_en, cp_en, ps, band, 0, 0, 16)
        words.append(tuple(levels[pin] for pin in SEQUENCE_PINS))
    return words


def plan():
    """Register writes and the levels expected at the end of each phase."""
    force = cosim.CTRL_EN | cosim.CTRL_AUTO_RELOCK | cosim.CTRL_DCC_EN | cosim.CTRL_BAND_FORCE
    writes = cosim.sequence(SEARCH_END + 10e-9, PERIOD, cosim.forced_band(FORCED_BAND))
    checks = [("search_end", SEARCH_END, pins(0, 0, 1, 7, 0, 0, 16) | status_levels(0, 1, 7)),
              ("lock", LOCK_END, pins(1, 1, 0, FORCED_BAND, 0, 1, 16) | status_levels(1, 0, FORCED_BAND))]
    for phase in range(PATTERN_PHASES):
        start = LOCK_END + 10e-9 + PHASE_LENGTH * phase
        c, s = pattern_codes(phase)
        pairs = [(cosim.CTRL, force | cosim.CTRL_DCC_FORCE)] if phase == 0 else []
        pairs += [(cosim.DCC_SET, c), (cosim.SEL, s)]
        writes += cosim.sequence(start, PERIOD, pairs)
        checks.append((f"pattern{phase}", start + PHASE_LENGTH - 10e-9,
                       pins(1, 1, 0, FORCED_BAND, s, 1, c) | status_levels(1, 0, FORCED_BAND)))
    harmonic_start = LOCK_END + 10e-9 + PHASE_LENGTH * PATTERN_PHASES
    # the sequencer restarts on each harmonic until its bound sets cal_fail, so only these flags hold still
    flags = {f"reg_rdata{cosim.STATUS_BITS[name]}": level for name, level in (("locked", 0), ("harmonic", 1), ("lost", 1))}
    checks.append(("harmonic", harmonic_start + PHASE_LENGTH, flags))
    return writes, checks, harmonic_start


# DECK

def crossed(logic, first, second):
    """The logic's lines with the bridges of two pins crossed, on the core's side of either bridge."""
    lines = logic.split("\n")
    for index, line in enumerate(lines):
        for instance, side in (("alogic_in ", 0), ("alogic_out ", 1)):
            if line.startswith(instance):
                brackets = re.findall(r"\[([^\]]*)\]", line)
                names = brackets[side].split()
                if first in names and second in names:
                    one, other = names.index(first), names.index(second)
                    names[one], names[other] = names[other], names[one]
                    brackets[side] = " ".join(names)
                    lines[index] = f"{instance}[{brackets[0]}] [{brackets[1]}] {line.split()[-1]}"
    if lines == logic.split("\n"):
        raise ValueError(f"no bridge carries both {first} and {second}")
    return "\n".join(lines)


def deck(vdd, name, writes, checks, harmonic_start, exchange=None):
    """The logic alone, clk_div4 from a pulse source and the core's outputs from static sources. exchange
    names two pins whose bridges are crossed, to show that the check catches it."""
    logic = cosim.lines(name="logic", read_bits=READ_BITS)
    if exchange:
        logic = crossed(logic, *exchange)
    sources = [f"v{pin} {pin} 0 {{vdd*{level}}}" for pin, level in {"early": 1, "rail": 0, "cmp_q": 0}.items()]
    for pin, level in LOCK_PATTERN.items():
        after = HARMONIC_PATTERN[pin]
        sources.append(f"v{pin} {pin} 0 pwl(0 {{vdd*{level}}} {harmonic_start:.6e} {{vdd*{level}}} "
                       f"{harmonic_start + EDGE:.6e} {{vdd*{after}}})")
    sources = "\n".join(sources)
    measures = "\n".join(f"meas tran {pin}_{phase} find v({pin}) at={time:.6e}"
                         for phase, time, levels in checks for pin in levels)
    saved = " ".join(f"v({pin})" for pin in sorted(set(SEQUENCE_PINS).union(*(levels for _, _, levels in checks))))
    stop = checks[-1][1] + 5e-9
    return f"""* areastrobe logic through d_cosim: {name}
.param vdd={vdd}
vclk clk_div4 0 pulse(0 {{vdd}} {FIRST_RISE:.4e} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
{sources}
{cosim.stimulus(RELEASE, writes, PERIOD)}
{logic}
.control
save {saved}
tran {MAX_STEP:.3g} {stop:.4e} 0 {MAX_STEP:.3g}
{measures}
write {name}.raw
rusage totiter traniter tranpoints trancuriters time
.endc
.end
"""


# MEASUREMENT

def levels_wrong(measured, expected, vdd):
    """Pins whose level is not the expected one. A level between 10 and 90 % of vdd is wrong either way."""
    wrong = []
    for pin, level in expected.items():
        value = measured[pin]
        if not (value > 0.9 * vdd if level else value < 0.1 * vdd):
            wrong.append(pin)
    return wrong


def sample_words(data, pins_saved, times, vdd):
    """Logic words of the given pins at the given times; a level between 10 and 90 % of vdd raises."""
    words = []
    for time in times:
        index = int(np.searchsorted(data["time"], time))
        if index >= len(data["time"]):
            raise spice.SimulationError(f"the run ends before {time:.4e} s")
        word = []
        for pin in pins_saved:
            value = data[f"v({pin})"][index]
            if 0.1 * vdd < value < 0.9 * vdd:
                raise spice.SimulationError(f"{pin} sits at {value:.3f} V at {time:.4e} s")
            word.append(int(value > vdd / 2))
        words.append(tuple(word))
    return words


def missing_in_order(observed, expected):
    """How many expected words are not found in observed, in their order."""
    if not expected:
        raise spice.SimulationError("no expected words")
    position, missing = 0, 0
    for word in expected:
        try:
            position = observed.index(word, position) + 1
        except ValueError:
            missing += 1
    return missing


def run(folder, vdd, name="check", exchange=None):
    """Build, run and judge the check. Returns the figures by name."""
    cosim.build(folder, "logic")
    writes, checks, harmonic_start = plan()
    log = spice.run(deck(vdd, name, writes, checks, harmonic_start, exchange), folder, name)
    problems = cosim.log_problems(log)
    if problems:
        raise spice.SimulationError(f"{name}: d_cosim reported: {problems[0]}")
    errors = {}
    for phase, _, levels in checks:
        measured = spice.measures(log, [f"{pin}_{phase}" for pin in levels])
        errors[phase] = levels_wrong({pin: measured[f"{pin}_{phase}"] for pin in levels}, levels, vdd)
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    middles = FIRST_RISE + PERIOD * (np.arange(int(SEARCH_END / PERIOD) - 1) + 0.5)
    observed = sample_words(data, SEQUENCE_PINS, middles, vdd)
    return {"errors": errors, "search_missing": missing_in_order(observed, search_words()),
            "cpu_s": spice.CPU_SECONDS[str(Path(folder) / f"{name}.sp")], "log": log}


def main():
    header = spice.header_text()
    vdd = spice.corner_value(header, "vdd")
    folder = spice.work_folder("cosim")
    result = run(folder, vdd)
    pin_errors = sum(len(wrong) for wrong in result["errors"].values())
    for phase, wrong in result["errors"].items():
        print(f"{phase}: {'pass' if not wrong else 'FAIL ' + ' '.join(wrong)}")
    print(f"search_order: {'pass' if not result['search_missing'] else 'FAIL'}")
    print(f"pin_errors = {pin_errors}")
    print(f"search_steps_missing = {result['search_missing']}")
    print(f"checks = {sum(len(levels) for _, _, levels in plan()[1])}")
    print(f"vdd_v = {vdd}")
    print(f"cpu_s = {result['cpu_s']:.2f}")
    print("cosim check " + ("PASS" if pin_errors == 0 and result["search_missing"] == 0 else "FAIL"))


if __name__ == "__main__":
    main()
