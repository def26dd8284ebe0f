import json
import os
import sys
import traceback
from dataclasses import dataclass, field, replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.loop import Loop  # noqa: E402
from model.params import Params  # noqa: E402

PARAMS = Path(os.environ.get("LOGIC_PARAMS", ROOT / "tests" / "cases" / "model_tt.json"))
RESULTS = os.environ.get("LOGIC_RESULTS")
TRACE = os.environ.get("LOGIC_TRACE")      # folder for a cycle-by-cycle trace of each case

# LOGIC RULES, IN CLK_DIV4 CYCLES
LOCK_LIMIT = 100            # 400 reference cycles from reset release
LOCK_COUNT = 16
PRESET_SETTLE = 2
OE_HOLD = 2
CODE_SETTLE = 340
RESET_CYCLES = 3
RESET_SYNC = 2              # registers held after the release
HARMONIC_LIMIT = 3          # harmonic restarts without a lock before cal_fail
ACQUIRE_LIMIT = 64          # cycles from the pump release for a lock count to end
SAME_BAND_HOLD = 1024       # lock cycles with rail low that end the memory of a rail trip's band
RAIL_TRIP = 8               # cycles of rail forced high, the loss count and the synchroniser with margin

# PUMP PRESET CODES
RELEASED, FAST_END, FAST_QUARTER, MIDDLE, SLOW_QUARTER, SLOW_END = range(6)

# REGISTERS
SEL, CTRL, BAND_SET, DCC_SET, STATUS = range(5)

FLAGS = ("locked", "harmonic", "lost", "cal_fail", "dcc_fail")
OUTPUTS = ("pfd_en", "cp_en", "ps", "b", "s", "oe", "c", "swap", "reg_rdata")
FREQUENCIES = {"1g2": 1.2e9, "1g6": 1.6e9, "2g0": 2.0e9}
START_PHASES = (0.0, 0.25, 0.5, 0.75)       # clk_div4 cycles from the first reference edge to the divider's count


class CaseFailure(Exception):
    pass


def locked_pattern(sample):
    model = sample.model
    return (model["q0"], model["q4"], model["q8"], model["q12"]) == (1, 0, 0, 1)


@dataclass
class Sample:
    cycle: int
    reset: bool
    out: dict
    band: int
    flags: dict
    trimmed: bool
    model: dict
    period_ps: int


@dataclass
class Case:
    name: str
    reasons: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def expect(self, condition, reason):
        if not condition:
            self.reasons.append(reason)
        return condition


class Bench:
    """The RTL and the model in one loop: each clk_div4 edge the model steps on the RTL's pins,
    and its outputs reach the RTL's inputs before the next edge."""

    def __init__(self, dut, case, frequency, duty=0.5, seed=0, start_phase=0.0, params=None):
        self.dut = dut
        self.case = case
        self.params = params or Params.load(PARAMS)
        self.loop = Loop(self.params, frequency_hz=frequency, duty=duty, seed=seed, start_phase=start_phase)
        self.frequency = frequency
        self.period_ps = round(4e12 / frequency)
        self.cycle = 0
        self.in_reset = True
        self.release_cycle = None
        self.rail_stuck = False
        self.rail_forced = range(0)     # cycles at which the bench drives rail high
        self.override = None        # model inputs set by the bench in place of the RTL's pins
        self.model_out = {"q0": 0, "q4": 0, "q8": 0, "q12": 0, "early": 0, "rail": 0, "cmp_q": 0}
        self.writes = []
        self.read_address = STATUS
        self.samples = []
        self.violations = []
        self.last_oe_high = None
        self.last_s_change = None
        self.code_event = None

    # CLOCK AND PINS

    def set_frequency(self, hz):
        self.loop.set_frequency(hz)
        self.frequency = hz
        self.period_ps = round(4e12 / hz)

    def drive(self):
        dut = self.dut
        for name in ("q0", "q4", "q8", "q12", "early", "cmp_q"):
            getattr(dut, name).value = self.model_out[name]
        forced = self.rail_stuck or self.cycle + 1 in self.rail_forced
        dut.rail.value = 1 if forced else self.model_out["rail"]
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
        else:
            dut.reg_addr.value = self.read_address
            dut.reg_wdata.value = 0
            dut.reg_we.value = 0

    def pins(self):
        values, unknown = {}, []
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                unknown.append(name)
                values[name] = 0
            else:
                values[name] = int(value)
        return values, unknown

    def flags(self):
        sequencer = self.dut.sequencer
        values = {name: int(getattr(sequencer, name).value) for name in FLAGS[:4]}
        values["dcc_fail"] = int(self.dut.duty_trim.dcc_fail.value)
        return values

    async def tick(self):
        half = self.period_ps // 2
        self.drive()
        await Timer(half - 1, "ps")
        self.dut.clk_div4.value = 0
        await Timer(self.period_ps - half, "ps")
        self.dut.clk_div4.value = 1
        await Timer(1, "ps")
        self.cycle += 1
        self.sample()

    def sample(self):
        out, unknown = self.pins()
        band = (~out["b"]) & 7
        inputs = {"pfd_en": out["pfd_en"], "cp_en": out["cp_en"], "preset": out["ps"], "band": band,
                  "sel": out["s"], "oe": out["oe"], "dcc": out["c"], "swap": out["swap"]}
        model = self.loop.step(self.override or inputs)
        self.model_out = {name: model[name] for name in self.model_out}
        record = Sample(self.cycle, self.in_reset, out, band, self.flags(),
                        bool(int(self.dut.duty_trim.valid.value)), model, self.period_ps)
        if not self.in_reset and unknown:
            self.violation(f"unknown output {', '.join(unknown)}")
        self.samples.append(record)
        if not self.in_reset:
            self.check_rules()

    def violation(self, text):
        self.violations.append(f"cycle {self.cycle}: {text}")

    # RULES THAT HOLD AT EVERY CYCLE

    def check_rules(self):
        now = self.samples[-1]
        before = self.samples[-3:-1]
        previous = before[-1] if before else None
        out = now.out

        if out["oe"]:
            if previous is not None and not previous.out["oe"]:
                self.code_event = now.cycle
                if self.last_s_change is not None and now.cycle - self.last_s_change <= OE_HOLD:
                    self.violation(f"oe rose {now.cycle - self.last_s_change} cycles after s switched")
            self.last_oe_high = now.cycle
        if previous is not None and out["s"] != previous.out["s"]:
            self.last_s_change = now.cycle
            if out["oe"] or (self.last_oe_high is not None and now.cycle - self.last_oe_high <= OE_HOLD):
                self.violation("s switched without oe held low around it")

        if previous is not None and out["pfd_en"] and not previous.out["pfd_en"]:
            held = [sample for sample in before + [now] if sample.band == 0 and sample.out["ps"] == FAST_END]
            if len(held) < PRESET_SETTLE + 1:
                self.violation("PFD enabled away from band 0 at the fast preset")
        if out["cp_en"] and out["ps"] != RELEASED:
            self.violation("pump enabled while a preset is applied")
        if previous is not None and out["cp_en"] and not previous.out["cp_en"]:
            held = [sample for sample in before if sample.out["ps"] == FAST_END and sample.band == now.band]
            if len(held) < PRESET_SETTLE:
                self.violation("pump released without the fast preset of its band settled")
        if now.flags["cal_fail"] and (out["cp_en"] or now.flags["locked"]):
            self.violation("pump on or locked after cal_fail")
        if previous is not None and now.flags["locked"] and not previous.flags["locked"]:
            error = now.model["span_err_ps"] / (1e12 / self.frequency)
            if not -0.16 <= error <= 0.25:
                self.violation(f"locked at a span error of {100 * error:.1f} % of T")
            self.check_lock_count()

        if out["oe"] and previous is not None and previous.out["oe"] and out["c"] != previous.out["c"]:
            if self.code_event is not None and now.cycle - self.code_event < CODE_SETTLE:
                self.violation(f"code stepped {now.cycle - self.code_event} cycles after the last step")
            self.code_event = now.cycle

    def check_lock_count(self):
        """locked must rise exactly when LOCK_COUNT patterns in a row have passed the synchroniser. A model
        output of cycle n reaches the sequencer at edge n + 3, and the count starts at the pump release."""
        samples = self.samples
        lock = samples[-1].cycle
        release = max((s.cycle for s, p in zip(samples[1:], samples) if s.out["cp_en"] and not p.out["cp_en"]),
                      default=None)
        by_cycle = {sample.cycle: sample for sample in samples}
        first = lock - LOCK_COUNT - 2
        window = [by_cycle.get(cycle) for cycle in range(first, lock - 2)]
        if any(sample is None or not locked_pattern(sample) for sample in window) or release is None \
                or first < release - 2:
            self.violation(f"locked without {LOCK_COUNT} lock patterns in a row since the pump release")
        before = by_cycle.get(lock - LOCK_COUNT - 3)
        if release is not None and before is not None and before.cycle >= release - 2 and locked_pattern(before):
            self.violation(f"locked later than {LOCK_COUNT} lock patterns in a row")

    # RESET AND REGISTERS

    async def reset(self, cycles=RESET_CYCLES):
        """Assert reset between edges, check that the pins take their reset values at once, and release it
        after cycles edges."""
        self.dut.rst_n.value = 0
        self.in_reset = True
        await Timer(1, "ps")
        out, unknown = self.pins()
        wanted = {"pfd_en": 0, "cp_en": 0, "ps": FAST_END, "b": 7, "s": 0, "oe": 0, "c": 16, "swap": 0}
        wrong = [name for name, value in wanted.items() if out[name] != value]
        self.case.expect(not unknown and not wrong,
                         f"pins not at their reset values as reset is asserted: {', '.join(unknown + wrong)}")
        for _ in range(cycles):
            await self.tick()
        self.dut.rst_n.value = 1
        self.in_reset = False
        self.release_cycle = self.cycle

    async def start(self):
        self.dut.clk_div4.value = 1
        self.drive()
        await self.reset()

    async def write(self, address, data):
        self.writes.append((address, data))
        await self.tick()

    async def read(self, address):
        self.read_address = address
        await self.tick()
        await self.tick()
        self.read_address = STATUS
        return self.samples[-1].out["reg_rdata"]

    def force_rail(self, cycles):
        """rail high on the RTL's pin for the next cycles edges, whatever the model shows."""
        self.rail_forced = range(self.cycle + 1, self.cycle + 1 + cycles)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.tick()

    async def run_until(self, condition, limit):
        """Cycles run until condition(sample) holds, or None after limit cycles."""
        for count in range(1, limit + 1):
            await self.tick()
            if condition(self.samples[-1]):
                return count
        return None

    # FIGURES OF THE RUN

    def since(self, cycle):
        return [sample for sample in self.samples if sample.cycle > cycle]

    def ever(self, flag, after=None):
        start = self.release_cycle if after is None else after
        return any(sample.flags[flag] for sample in self.since(start))

    def middle_half(self, frequency):
        """Bands whose control range holds T between its quarter points."""
        period = 1e12 / frequency
        levels = self.params.preset_mv
        return [band for band in range(8)
                if self.params.span_at(band, levels[FAST_QUARTER]) <= period
                <= self.params.span_at(band, levels[SLOW_QUARTER])]

    def ideal_code(self):
        """The code whose strobe duty lies nearest 50 %, from the duty the model shows now."""
        now = self.samples[-1]
        tap = now.model["duty_pct"] - self.loop.dcc_shift[now.out["c"]]
        return min(range(32), key=lambda code: abs(tap + self.loop.dcc_shift[code] - 50.0))


# CASE WRAPPER

def record(case, passed):
    if RESULTS:
        line = {"case": case.name, "passed": passed, "reason": "; ".join(case.reasons), "figures": case.figures}
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps(line) + "\n")


async def run_case(dut, name, body):
    case = Case(name)
    bench_list = []
    try:
        await body(dut, case, bench_list)
    except CaseFailure as error:
        case.reasons.append(str(error))
    except Exception as error:  # noqa: BLE001
        case.reasons.append(f"error: {error!r}")
        dut._log.error(traceback.format_exc())
    for bench in bench_list:
        for text in bench.violations[:5]:
            case.reasons.append(text)
        if len(bench.violations) > 5:
            case.reasons.append(f"{len(bench.violations) - 5} more rule violations")
    passed = not case.reasons
    record(case, passed)
    if TRACE:
        write_trace(Path(TRACE) / f"{name}.txt", bench_list)
    dut._log.info(f"{'PASS' if passed else 'FAIL'} {name}: {'; '.join(case.reasons) or 'as expected'}")
    assert passed, "; ".join(case.reasons)


def write_trace(path, bench_list):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        for index, bench in enumerate(bench_list):
            for sample in bench.samples:
                out, model = sample.out, sample.model
                flags = "".join(name[0].upper() if value else "." for name, value in sample.flags.items())
                handle.write(f"{index} {sample.cycle:5d} {'R' if sample.reset else ' '} pfd {out['pfd_en']} "
                             f"cp {out['cp_en']} ps {out['ps']} band {sample.band} s {out['s']:2d} oe {out['oe']} "
                             f"c {out['c']:2d} swap {out['swap']} {flags} | early {model['early']} "
                             f"rail {model['rail']} q {model['q0']}{model['q4']}{model['q8']}{model['q12']} "
                             f"cmp {model['cmp_q']} err {model['span_err_ps']:8.1f} vd {model['vd_mv']:6.1f} "
                             f"duty {model['duty_pct']:5.1f}\n")


def new_bench(dut, case, bench_list, *args, **kwargs):
    bench = Bench(dut, case, *args, **kwargs)
    bench_list.append(bench)
    return bench


async def lock_from_reset(dut, case, bench_list, frequency, duty=0.5, tag="", start_phase=0.0, params=None):
    bench = new_bench(dut, case, bench_list, frequency, duty, start_phase=start_phase, params=params)
    await bench.start()
    cycles = await bench.run_until(lambda sample: sample.flags["locked"], 3 * LOCK_LIMIT)
    label = f"{frequency / 1e9:g} GHz{tag}"
    if start_phase:
        label += f", start phase {start_phase:g}"
    if cycles is None:
        raise CaseFailure(f"{label}: no lock within {3 * LOCK_LIMIT} cycles of reset release")
    key = f"lock_cycles_{frequency / 1e9:g}{tag}"
    case.figures[key] = max(case.figures.get(key, 0), 4 * cycles)
    case.expect(cycles <= LOCK_LIMIT, f"{label}: lock after {4 * cycles} reference cycles, over {4 * LOCK_LIMIT}")
    for flag in ("harmonic", "lost", "cal_fail"):
        case.expect(not bench.ever(flag), f"{label}: {flag} set on the way to lock")
    await bench.run(48)
    last = bench.samples[-16:]
    case.expect(all(sample.flags["locked"] for sample in last) and not bench.ever("lost"),
                f"{label}: lock not held for 48 cycles")
    worst = max(abs(sample.model["span_err_ps"]) for sample in last)
    case.expect(worst <= 0.05 * 1e12 / frequency, f"{label}: span error {worst:.1f} ps in lock")
    chosen = last[-1].band
    name = f"{frequency / 1e9:g}{tag}"
    case.figures.setdefault(f"band_{name}", []).append(chosen)
    case.figures.setdefault(f"lock_vd_{name}_mv", []).append(sum(sample.model["vd_mv"] for sample in last) / len(last))
    good = bench.middle_half(frequency)
    case.expect(not good or chosen in good, f"{label}: band {chosen} chosen, T lies in the middle half of {good}")
    return bench


async def lock_phases(dut, case, bench_list, frequency):
    """Lock from reset at each start phase of the divider, the worst of them as the figure."""
    for phase in START_PHASES:
        await lock_from_reset(dut, case, bench_list, frequency, start_phase=phase)


# CASES

@cocotb.test()
async def lock_1g2(dut):
    """Lock from reset at 1.2 GHz, at each start phase."""
    await run_case(dut, "lock_1g2", lambda d, c, b: lock_phases(d, c, b, 1.2e9))


@cocotb.test()
async def lock_1g6(dut):
    """Lock from reset at 1.6 GHz, at each start phase, with the status read through the register port."""
    async def body(dut, case, bench_list):
        await lock_phases(dut, case, bench_list, 1.6e9)
        bench = bench_list[-1]
        status = await bench.read(STATUS)
        now = bench.samples[-1]
        wanted = (now.flags["locked"] | now.flags["harmonic"] << 1 | now.flags["lost"] << 2
                  | now.flags["cal_fail"] << 3 | now.flags["dcc_fail"] << 4 | now.band << 5 | now.out["c"] << 8)
        case.expect(status == wanted, f"status reads {status:#06x}, the logic holds {wanted:#06x}")
        control = await bench.read(CTRL)
        case.expect(control == 0b00111, f"ctrl reads {control:#04x} after reset, not 0x07")
    await run_case(dut, "lock_1g6", body)


@cocotb.test()
async def lock_2g0(dut):
    """Lock from reset at 2.0 GHz, at each start phase."""
    await run_case(dut, "lock_2g0", lambda d, c, b: lock_phases(d, c, b, 2.0e9))


async def duty_case(dut, case, bench_list, duty):
    tag = f"_duty{round(100 * duty)}"
    for frequency in FREQUENCIES.values():
        bench = await lock_from_reset(dut, case, bench_list, frequency, duty, tag=tag)
        if frequency == 1.6e9:
            code = await finish_trim(case, bench, f"1.6 GHz{tag}")
            case.figures[f"code{tag}"] = code
            case.figures[f"trimmed{tag}_pct"] = bench.samples[-1].model["duty_pct"]
            case.expect(not bench.samples[-1].flags["dcc_fail"], "dcc_fail set")


@cocotb.test()
async def duty_45(dut):
    """45 % input duty: lock at 1.2, 1.6 and 2.0 GHz, and the trim at 1.6 GHz."""
    async def body(dut, case, bench_list):
        await duty_case(dut, case, bench_list, 0.45)
    await run_case(dut, "duty_45", body)


@cocotb.test()
async def duty_55(dut):
    """55 % input duty: lock at 1.2, 1.6 and 2.0 GHz, and the trim at 1.6 GHz."""
    async def body(dut, case, bench_list):
        await duty_case(dut, case, bench_list, 0.55)
    await run_case(dut, "duty_55", body)


def taps(sample):
    model = sample.model
    return model["q0"], model["q4"], model["q8"], model["q12"]


@cocotb.test()
async def harmonic_start(dut):
    """The model starts locked at a span of 2T, with the RTL on its way to lock in the same band: harmonic,
    a restart, and a lock at T. The bench makes the start by enabling the model's PFD at a span between
    T and 2T in band 7 at 2.0 GHz, the wrong pairing that the sequence itself avoids, while the RTL idles;
    it then lets the RTL run with band 7 forced and hands the model over to it once the pump is released."""
    async def body(dut, case, bench_list):
        frequency = 2.0e9
        period = 1e12 / frequency
        bench = new_bench(dut, case, bench_list, frequency)
        levels = bench.params.preset_mv
        preset = next((code for code in (MIDDLE, SLOW_QUARTER, FAST_QUARTER)
                       if 1.3 * period < bench.params.span_at(7, levels[code]) < 1.95 * period), None)
        if preset is None:
            raise CaseFailure("no preset of band 7 lies between 1.3 T and 1.95 T at 2.0 GHz")
        bench.override = {"pfd_en": 0, "cp_en": 0, "preset": preset, "band": 7, "sel": 0, "oe": 0, "dcc": 16,
                          "swap": 0}
        await bench.start()
        await bench.run(RESET_SYNC)
        await bench.write(CTRL, 0b00110)
        await bench.write(BAND_SET, 7)
        await bench.run(PRESET_SETTLE + 2)
        bench.override["pfd_en"] = 1
        await bench.run(2)
        bench.override.update(cp_en=1, preset=RELEASED)
        count = 0
        for _ in range(200):
            await bench.tick()
            count = count + 1 if taps(bench.samples[-1]) == (1, 0, 1, 0) else 0
            if count == 8:
                break
        if count < 8:
            raise CaseFailure("the model did not settle at a span of 2T")

        await bench.write(CTRL, 0b01111)
        released = await bench.run_until(lambda sample: sample.out["cp_en"], 20)
        if released is None:
            raise CaseFailure("the RTL did not release the pump in band 7")
        now = bench.samples[-1]
        case.expect((now.band, now.out["ps"], now.out["pfd_en"]) == (7, RELEASED, 1),
                    "the RTL's pins differ from the model's at the hand-over")
        bench.override = None
        found = await bench.run_until(lambda sample: sample.flags["harmonic"], 20)
        if found is None:
            raise CaseFailure("harmonic not set within 20 cycles of the 2T pattern")
        restart = bench.cycle
        await bench.write(CTRL, 0b00111)
        locked = await bench.run_until(lambda sample: sample.flags["locked"], 3 * LOCK_LIMIT)
        if locked is None:
            raise CaseFailure("no lock after the harmonic restart")
        case.figures["lock_cycles_after_harmonic"] = 4 * (bench.cycle - restart)
        case.expect(bench.cycle - restart <= LOCK_LIMIT,
                    f"lock {4 * (bench.cycle - restart)} reference cycles after the restart")
        await bench.run(32)
        now = bench.samples[-1]
        case.expect(now.flags["locked"] and now.flags["harmonic"], "lock not held, or harmonic not kept")
        case.expect(abs(now.model["span_err_ps"]) <= 0.05 * period, f"span error {now.model['span_err_ps']:.1f} ps")
    await run_case(dut, "harmonic_start", body)


@cocotb.test()
async def frequency_jump(dut):
    """Lock, then a jump between 1.2 and 2.0 GHz that leaves the band's reach between its rail trips: lost,
    and a new lock."""
    async def body(dut, case, bench_list):
        for start, target in ((1.2e9, 2.0e9), (2.0e9, 1.2e9)):
            bench = await lock_from_reset(dut, case, bench_list, start)
            band = bench.samples[-1].band
            params = bench.params
            reach = (params.span_at(band, params.rail_fast_mv), params.span_at(band, params.rail_slow_mv))
            if not reach[0] <= 1e12 / target <= reach[1]:
                break
        else:
            raise CaseFailure("the lock bands at 1.2 and 2.0 GHz reach both frequencies, so no jump leaves them")
        case.figures["jump_ghz"] = [start / 1e9, target / 1e9]
        bench.set_frequency(target)
        lost = await bench.run_until(lambda sample: sample.flags["lost"], 40)
        if lost is None:
            raise CaseFailure(f"lost not set within 40 cycles of a jump to {target / 1e9:g} GHz")
        case.figures["lost_after_cycles"] = lost
        relocked = await bench.run_until(lambda sample: sample.flags["locked"], 3 * LOCK_LIMIT)
        if relocked is None:
            raise CaseFailure(f"no lock within {3 * LOCK_LIMIT} cycles of lost")
        case.figures["relock_cycles"] = 4 * relocked
        case.expect(relocked <= LOCK_LIMIT + 8, f"relock after {4 * relocked} reference cycles")
        await bench.run(32)
        now = bench.samples[-1]
        good = bench.middle_half(target)
        case.expect(now.flags["locked"], "relock not held")
        case.expect(now.flags["lost"], "lost not sticky")
        case.expect(not good or now.band in good, f"band {now.band} after the jump, middle half in {good}")
    await run_case(dut, "frequency_jump", body)


async def unreachable(dut, case, bench_list, frequency, limit=LOCK_LIMIT, duty=0.5):
    bench = new_bench(dut, case, bench_list, frequency, duty)
    await bench.start()
    failed = await bench.run_until(lambda sample: sample.flags["cal_fail"], limit)
    if failed is None:
        raise CaseFailure(f"cal_fail not set within {limit} cycles at {frequency / 1e9:.3g} GHz")
    case.figures.setdefault("cal_fail_cycles", []).append(4 * failed)
    await bench.run(200)
    after = bench.since(bench.cycle - 200)
    case.expect(not bench.ever("locked"), f"locked set at {frequency / 1e9:.3g} GHz")
    case.expect(all(not sample.out["cp_en"] for sample in after), "pump enabled after cal_fail")
    case.expect(len({(sample.out["ps"], sample.band, sample.out["pfd_en"]) for sample in after}) == 1,
                "the sequence moved after cal_fail")
    return bench


def stretched_slow_end(params, band, span_ps):
    """A copy of params whose band spans span_ps at the slow preset, with its curve from the middle preset
    to the fast end unchanged. The spans below the middle level grow by 1 + a x^2, x running from 0 at the
    middle level to 1 at the slow preset's, which keeps the curve falling."""
    middle, slow = params.preset_mv[MIDDLE], params.preset_mv[SLOW_END]
    grid = np.asarray(params.vd_mv, dtype=float)
    row = np.asarray(params.span_ps[band], dtype=float)
    share = np.clip((middle - grid) / (middle - slow), 0.0, None)

    def copy(stretch):
        table = [list(values) for values in params.span_ps]
        table[band] = list(row * (1 + stretch * share ** 2))
        return replace(params, span_ps=table).check()

    if not params.span_at(band, slow) < span_ps:
        raise CaseFailure(f"band {band} already spans {params.span_at(band, slow):.0f} ps at the slow preset")
    stretch = brentq(lambda value: copy(value).span_at(band, slow) - span_ps, 0.0, 4.0, xtol=1e-9)
    return copy(stretch)


async def slow_end_zone(dut, case, bench_list, frequency, duties, path):
    """Lock at frequency with band 7's span at the slow preset half a PFD reset pulse below 2T, where the PFD
    drops a tap 0 edge and early reads high. path is the search step that precedes the slow end: the upper
    test of band 7 (found 6) or the binary search's last trial (found 7)."""
    base = Params.load(PARAMS)
    period = 1e12 / frequency
    params = stretched_slow_end(base, 7, 2 * period - base.pfd_reset_ps / 2)
    middle = [params.span_at(band, params.preset_mv[MIDDLE]) for band in (6, 7)]
    found = 7 if middle[1] < period else 6 if middle[0] < period else None
    if found != path:
        raise CaseFailure(f"band 6 and 7 middles of {middle[0]:.0f} and {middle[1]:.0f} ps give found {found} at "
                          f"T = {period:.0f} ps, not {path}")
    case.figures["slow_end_span_over_t"] = round(params.span_at(7, params.preset_mv[SLOW_END]) / period, 4)
    for duty in duties:
        bench = await lock_from_reset(dut, case, bench_list, frequency, duty, tag=f"_duty{round(100 * duty)}",
                                      params=params)
        case.expect(bench.samples[-1].band == 7, f"duty {duty:.2f}: band {bench.samples[-1].band} chosen, not 7")


@cocotb.test()
async def slow_end_zone_upper(dut):
    """1.2 GHz with band 7's middle above T and its fast quarter below it, so that the search ends on band
    7 after the upper test, and band 7's span at the slow preset inside the PFD's lost-edge zone below 2T
    (1.957 T in the transistor line at tt and 28 C): band 7 chosen and locked, never cal_fail."""
    await run_case(dut, "slow_end_zone_upper", lambda d, c, b: slow_end_zone(d, c, b, 1.2e9, (0.5,), 6))


@cocotb.test()
async def slow_end_zone_test(dut):
    """An input period just above band 7's middle span, so that the slow end test decides, with band 7's
    span at the slow preset inside the PFD's lost-edge zone below 2T, at 45, 50 and 55 % duty: band 7
    chosen and locked, never cal_fail."""
    async def body(dut, case, bench_list):
        params = Params.load(PARAMS)
        period = params.span_at(7, params.preset_mv[MIDDLE]) + 15.0
        await slow_end_zone(dut, case, bench_list, 1e12 / period, (0.45, 0.5, 0.55), 7)
    await run_case(dut, "slow_end_zone_test", body)


@cocotb.test()
async def cal_fail_fast(dut):
    """An input period below band 0's span at the fast end: cal_fail, never locked."""
    async def body(dut, case, bench_list):
        params = Params.load(PARAMS)
        frequency = 1e12 / (0.9 * params.span_at(0, params.preset_mv[FAST_END]))
        case.figures["frequency_ghz"] = round(frequency / 1e9, 4)
        await unreachable(dut, case, bench_list, frequency)
    await run_case(dut, "cal_fail_fast", body)


@cocotb.test()
async def cal_fail_slow(dut):
    """An input period above band 7's span at the slow end: cal_fail, never locked."""
    async def body(dut, case, bench_list):
        params = Params.load(PARAMS)
        frequency = 1e12 / (1.1 * params.span_at(7, params.preset_mv[SLOW_END]))
        case.figures["frequency_ghz"] = round(frequency / 1e9, 4)
        await unreachable(dut, case, bench_list, frequency)
    await run_case(dut, "cal_fail_slow", body)


@cocotb.test()
async def cal_fail_slow_duty(dut):
    """55 % input duty at a period just above band 7's span at the slow end, where tap 8 is still high at
    the sampling instant (spans from 2d + 2(1 - D)T up), so the slow end test reads not early and the
    search takes band 7. The time-out or the rail rule must still end it: cal_fail, never locked."""
    async def body(dut, case, bench_list):
        params = Params.load(PARAMS)
        duty = 0.55
        slow = params.span_at(7, params.preset_mv[SLOW_END])
        period = slow + 10.0
        if not 2 * params.sample_delay_ps + 2 * (1 - duty) * period <= slow:
            raise CaseFailure(f"tap 8 is low at the sampling instant of a {slow:.0f} ps span at T = {period:.0f} ps")
        case.figures["frequency_ghz"] = round(1e3 / period, 4)
        await unreachable(dut, case, bench_list, 1e12 / period, limit=4 * LOCK_LIMIT, duty=duty)
    await run_case(dut, "cal_fail_slow_duty", body)


@cocotb.test()
async def cal_fail_rail_zone(dut):
    """Input periods a quarter, a half and three quarters of the way across band 0's fast rail zone
    (between its span at the fast preset and at the fast rail trip), then the same across band 7's slow
    rail zone: the presets reach T but rail is high there, so cal_fail and never locked. Near band 0's
    fast preset the middle-preset trials lie close to 2T, where the PFD can pair the wrong edges."""
    async def body(dut, case, bench_list):
        params = Params.load(PARAMS)
        zones = ((params.span_at(0, params.preset_mv[FAST_END]), params.span_at(0, params.rail_fast_mv)),
                 (params.span_at(7, params.rail_slow_mv), params.span_at(7, params.preset_mv[SLOW_END])))
        for low, high in zones:
            for share in (0.25, 0.5, 0.75):
                period = low + share * (high - low)
                case.figures.setdefault("frequency_ghz", []).append(round(1e3 / period, 4))
                await unreachable(dut, case, bench_list, 1e12 / period, limit=4 * LOCK_LIMIT)
    await run_case(dut, "cal_fail_rail_zone", body)


@cocotb.test()
async def cal_fail_rail_zone_duty(dut):
    """55 % input duty at periods a quarter, a half and three quarters of the way across the upper part
    of band 7's slow rail zone, from the period at which tap 8 is still high at the sampling instant of a
    span of T, 2d / (2D - 1), to band 7's span at the slow preset. The samplers read (1, 0, 1, 1) there
    and no lock count ends, so only the time-out can end it: two pump releases, each ended ACQUIRE_LIMIT
    cycles on, then cal_fail, never locked."""
    async def body(dut, case, bench_list):
        params = Params.load(PARAMS)
        duty = 0.55
        low = 2 * params.sample_delay_ps / (2 * duty - 1)
        high = params.span_at(7, params.preset_mv[SLOW_END])
        if not params.span_at(7, params.rail_slow_mv) < low < high:
            raise CaseFailure(f"tap 8 stays high from {low:.0f} ps, outside band 7's slow rail zone")
        for share in (0.25, 0.5, 0.75):
            period = low + share * (high - low)
            case.figures.setdefault("frequency_ghz", []).append(round(1e3 / period, 4))
            bench = await unreachable(dut, case, bench_list, 1e12 / period, limit=4 * LOCK_LIMIT, duty=duty)
            runs, length = [], 0
            for sample in bench.since(bench.release_cycle):
                if sample.out["cp_en"]:
                    length += 1
                elif length:
                    runs.append(length)
                    length = 0
            case.figures.setdefault("pump_runs", []).append(runs)
            case.expect(runs == [ACQUIRE_LIMIT] * 2,
                        f"{1e3 / period:.4g} GHz: pump runs of {runs} cycles, not two of {ACQUIRE_LIMIT}")
    await run_case(dut, "cal_fail_rail_zone_duty", body)


@cocotb.test()
async def cal_fail_harmonic(dut):
    """An input period of 0.64 of band 0's span at the fast preset, at 45 % duty. The fast end test
    passes on a wrong PFD pairing and the search leads to a harmonic lock every time, so the bound on
    harmonic restarts must end it: harmonic, cal_fail after that many pump releases, never locked."""
    async def body(dut, case, bench_list):
        params = Params.load(PARAMS)
        frequency = 1e12 / (0.64 * params.span_at(0, params.preset_mv[FAST_END]))
        case.figures["frequency_ghz"] = round(frequency / 1e9, 4)
        bench = await unreachable(dut, case, bench_list, frequency, limit=4 * LOCK_LIMIT, duty=0.45)
        released = [sample.cycle for sample, previous in zip(bench.samples[1:], bench.samples)
                    if sample.out["cp_en"] and not previous.out["cp_en"]]
        case.figures["pump_releases"] = len(released)
        if not bench.ever("harmonic"):
            raise CaseFailure("harmonic never set, so this input no longer exercises the bound; pick another")
        case.expect(len(released) == HARMONIC_LIMIT,
                    f"the pump was released {len(released)} times, not {HARMONIC_LIMIT}")
    await run_case(dut, "cal_fail_harmonic", body)


@cocotb.test()
async def rail_stuck(dut):
    """rail held high: a lock count that ends with rail high restarts the search, and the relock into
    the same band ends in cal_fail, never locked and with the pump off."""
    async def body(dut, case, bench_list):
        bench = new_bench(dut, case, bench_list, 1.6e9)
        bench.rail_stuck = True
        await bench.start()
        failed = await bench.run_until(lambda sample: sample.flags["cal_fail"], 4 * LOCK_LIMIT)
        if failed is None:
            raise CaseFailure(f"cal_fail not set within {4 * LOCK_LIMIT} cycles")
        case.figures["cal_fail_cycles"] = 4 * failed
        released = [sample.cycle for sample, previous in zip(bench.samples[1:], bench.samples)
                    if sample.out["cp_en"] and not previous.out["cp_en"]]
        bands = {sample.band for sample in bench.samples if sample.out["cp_en"]}
        case.expect(len(released) == 2, f"the pump was released {len(released)} times, not twice")
        case.expect(len(bands) == 1, f"the pump ran in bands {sorted(bands)}, not in one")
        await bench.run(100)
        after = bench.since(bench.cycle - 100)
        case.expect(not bench.ever("locked"), "locked set with rail high")
        case.expect(all(not sample.out["cp_en"] for sample in after), "the pump ran after cal_fail")
    await run_case(dut, "rail_stuck", body)


async def rail_trip(case, bench, label):
    """rail forced high in lock: lock drops, and the sequence restarts. Returns the cycle of the trip."""
    tripped = bench.cycle
    bench.force_rail(RAIL_TRIP)
    dropped = await bench.run_until(lambda sample: not sample.flags["locked"], RAIL_TRIP + 4)
    if dropped is None:
        raise CaseFailure(f"{label}: lock held through {RAIL_TRIP} cycles of rail")
    case.expect(bench.samples[-1].flags["lost"], f"{label}: lost not set by the trip")
    return tripped


async def relock_same_band(case, bench, band, label):
    """A relock after a rail trip, which must come back to band. Returns the cycle at which locked rose."""
    tripped = await rail_trip(case, bench, label)
    relocked = await bench.run_until(lambda sample: sample.flags["locked"] or sample.flags["cal_fail"],
                                     3 * LOCK_LIMIT)
    if relocked is None:
        raise CaseFailure(f"{label}: no lock and no cal_fail within {3 * LOCK_LIMIT} cycles of the trip")
    now = bench.samples[-1]
    if now.flags["cal_fail"]:
        raise CaseFailure(f"{label}: cal_fail {bench.cycle - tripped} cycles after the trip")
    if now.band != band:
        raise CaseFailure(f"{label}: relocked in band {now.band}, not in band {band} of the trip, "
                          "so the case no longer exercises a relock into the same band")
    case.figures.setdefault("relock_cycles", []).append(4 * (bench.cycle - tripped))
    return bench.cycle


async def second_trip(dut, case, bench_list, hold):
    """Lock at 1.6 GHz, a rail trip and a relock into the same band, a lock held hold cycles with rail
    low, and a second rail trip."""
    bench = await lock_from_reset(dut, case, bench_list, 1.6e9)
    band = bench.samples[-1].band
    label = f"second trip {hold} cycles on"
    relocked = await relock_same_band(case, bench, band, f"{label}, first trip")
    await bench.run(hold)
    held = bench.since(relocked - 1)
    case.expect(all(sample.flags["locked"] and not sample.model["rail"] for sample in held),
                f"{label}: lock not held with rail low after the relock")
    return bench, band, label


@cocotb.test()
async def rail_relock_same_band(dut):
    """A rail trip in lock whose relock returns to the same band. A second trip while that lock is younger
    than SAME_BAND_HOLD cycles with rail low sets cal_fail; a later one, just past the window and much
    later, relocks without cal_fail."""
    async def body(dut, case, bench_list):
        bench, band, label = await second_trip(dut, case, bench_list, SAME_BAND_HOLD - 8)
        await rail_trip(case, bench, label)
        failed = await bench.run_until(lambda sample: sample.flags["cal_fail"], 2 * RAIL_TRIP)
        case.expect(failed is not None, f"{label}: no cal_fail inside the window")
        await bench.run(100)
        after = bench.since(bench.cycle - 100)
        case.expect(all(not sample.out["cp_en"] and not sample.flags["locked"] for sample in after),
                    f"{label}: the pump ran or lock returned after cal_fail")

        for hold in (SAME_BAND_HOLD + 8, 4 * SAME_BAND_HOLD):
            bench, band, label = await second_trip(dut, case, bench_list, hold)
            await relock_same_band(case, bench, band, label)
            await bench.run(48)
            last = bench.samples[-16:]
            case.expect(all(sample.flags["locked"] for sample in last), f"{label}: relock not held")
            case.expect(not bench.ever("cal_fail"), f"{label}: cal_fail set")
            worst = max(abs(sample.model["span_err_ps"]) for sample in last)
            case.expect(worst <= 0.05 * 1e12 / 1.6e9, f"{label}: span error {worst:.1f} ps in lock")
    await run_case(dut, "rail_relock_same_band", body)


async def sel_write(case, bench, sel, duty):
    """A sel write, with the input duty moved at the same time. The duty stands in for a tap whose path
    distorts it differently, so that a code trimmed at the old tap shows."""
    written = bench.cycle
    bench.loop.set_duty(duty)
    await bench.write(SEL, sel)
    dropped = await bench.run_until(lambda sample: not sample.out["oe"], 4)
    case.expect(dropped is not None, "oe not dropped within 4 cycles of a sel write")
    back = await bench.run_until(lambda sample: sample.out["oe"], 40)
    if back is None:
        raise CaseFailure("oe not raised again within 40 cycles of a sel write")
    case.expect(bench.samples[-1].out["s"] == sel, f"s is {bench.samples[-1].out['s']} after writing {sel}")
    return written


async def finish_trim(case, bench, label):
    ready = await bench.run_until(lambda sample: sample.trimmed, 4000)
    if ready is None:
        raise CaseFailure(f"{label}: trim not finished within 4000 cycles")
    await bench.run(4)
    now = bench.samples[-1]
    ideal = bench.ideal_code()
    case.expect(abs(now.out["c"] - ideal) <= 1, f"{label}: code {now.out['c']}, nearest to 50 % is {ideal}")
    case.expect(abs(now.model["duty_pct"] - 50) <= 1.5, f"{label}: duty {now.model['duty_pct']:.2f} % after trim")
    return now.out["c"]


def first_step_after(bench, cycle):
    """Cycles from the oe rise after cycle to the trim's first code step."""
    samples = bench.since(cycle)
    rise = next((s.cycle for s, p in zip(samples[1:], samples) if s.out["oe"] and not p.out["oe"]), None)
    if rise is None:
        return None
    later = bench.since(rise)
    step = next((s.cycle for s, p in zip(later[1:], later) if s.out["c"] != p.out["c"]), None)
    return None if step is None else step - rise


@cocotb.test()
async def sel_during_trim(dut):
    """A sel write in the middle of a trim aborts it, and a new trim starts after the strobe is back."""
    async def body(dut, case, bench_list):
        bench = await lock_from_reset(dut, case, bench_list, 1.6e9)
        stepped = await bench.run_until(lambda sample: sample.out["c"] != 16, 2000)
        if stepped is None:
            raise CaseFailure("the trim made no code step within 2000 cycles of lock")
        await bench.run(50)
        written = await sel_write(case, bench, 5, 0.46)
        aborted = [sample.out["c"] for sample in bench.since(written) if not sample.out["oe"]]
        case.expect(aborted and aborted[-1] == 16, "an aborted trial code is still on c when oe rises")
        await finish_trim(case, bench, "after the write")
        first = first_step_after(bench, written)
        case.figures["first_step_cycles"] = first
        case.expect(first is not None and first >= CODE_SETTLE,
                    f"first code step {first} cycles after the strobe came back")
    await run_case(dut, "sel_during_trim", body)


@cocotb.test()
async def sel_after_trim(dut):
    """A sel write after a finished trim starts a new one, so the old code does not stay."""
    async def body(dut, case, bench_list):
        bench = await lock_from_reset(dut, case, bench_list, 1.6e9)
        old = await finish_trim(case, bench, "first trim")
        written = await sel_write(case, bench, 9, 0.54)
        new = await finish_trim(case, bench, "after the write")
        case.figures["codes"] = [old, new]
        first = first_step_after(bench, written)
        case.expect(first is not None and first >= CODE_SETTLE,
                    f"first code step {first} cycles after the strobe came back")
        case.expect(new != old, f"the code stayed at {old} after the write")
    await run_case(dut, "sel_after_trim", body)


@cocotb.test()
async def reset_in_search(dut):
    """Reset asserted in the middle of the band search, then a normal lock."""
    async def body(dut, case, bench_list):
        bench = new_bench(dut, case, bench_list, 1.6e9)
        await bench.start()
        searching = await bench.run_until(lambda sample: sample.out["pfd_en"] and sample.out["ps"] == MIDDLE
                                          and sample.band != 4, 60)
        if searching is None:
            raise CaseFailure("the search never reached its second decision")
        await bench.run(3)
        await bench.reset()
        cycles = await bench.run_until(lambda sample: sample.flags["locked"], 3 * LOCK_LIMIT)
        if cycles is None:
            raise CaseFailure("no lock after the second reset")
        case.figures["lock_cycles"] = 4 * cycles
        case.expect(cycles <= LOCK_LIMIT, f"lock after {4 * cycles} reference cycles, over {4 * LOCK_LIMIT}")
        case.expect(not any(bench.ever(flag) for flag in ("harmonic", "lost", "cal_fail")), "a flag set")
    await run_case(dut, "reset_in_search", body)
