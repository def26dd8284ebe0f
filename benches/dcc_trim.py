"""The RTL's duty trim with each comparator decision taken from a transistor run of the output path."""

import json
import os
import sys
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from areastrobe import cosim, spice  # noqa: E402
from benches import dcc  # noqa: E402

CLOCK_PS = round(dcc.CLOCK_PERIOD * 1e12)
LOCK_LIMIT = 200            # cycles from the last register write to oe
TRIM_LIMIT = 6000           # cycles from oe to a finished trim
BAND = 2
IDLE, SETTLE, VOTE = range(3)


class Trim:
    """One trim: the RTL's pins, the averager as a first-order lag on the strobe's settled difference, and
    the transistor runs that give each settled difference and each decision."""

    def __init__(self, dut, context, seed, input_pct, duty_pct):
        self.dut = dut
        self.context = context
        self.seed = seed
        self.input_pct = input_pct
        self.duty_pct = duty_pct
        self.folder = Path(context["folder"]) / f"seed{seed}_duty{duty_pct:.1f}"
        self.drawn, _ = dcc.drawn_path(context["netlist"], seed)
        self.records = {}
        self.decisions = {}
        self.vdd = context["vdd"]
        self.tau = context["tau"]
        # a stopped strobe holds avgp at 0 and avgn at vdd
        self.difference = -self.vdd
        self.settled_since = None
        self.second = None
        self.shunted = 0
        self.cycle = 0
        self.log = []
        self.failures = []

    # TRANSISTOR RUNS

    def record(self, code):
        if code not in self.records:
            context = self.context
            folder = self.folder / f"record{code}"
            self.count(dcc.simulate(lambda shunt: dcc.recording_deck(
                context["header"], context["netlist"], context["windows"], context["offsets"], self.duty_pct, code,
                self.drawn, context["vctrl"], shunt), folder, "record"))
            self.records[code] = dcc.analyse_recording(folder)
        return self.records[code]

    def count(self, shunt):
        self.shunted += shunt is not None

    def target(self, code):
        return dcc.settled_difference(self.record(code)[1])

    def decide(self, code, swap):
        if (code, swap) not in self.decisions:
            _, window, rise = self.record(code)
            folder = self.folder / f"decide{code}_{swap}"
            self.count(dcc.simulate(lambda shunt: dcc.decision_deck(
                self.context["header"], self.context["netlist"], window, rise, swap, self.drawn, shunt),
                folder, "decision"))
            decisions, drift = dcc.read_decisions(folder)
            if drift > dcc.DRIFT_LIMIT:
                raise dcc.TrimError(f"code {code}, swap {swap}: the averager moved {drift * 1e3:.2f} mV over "
                                    "the decisions, so it had not started settled")
            self.decisions[(code, swap)] = (decisions, drift)
        return self.decisions[(code, swap)][0]

    # PINS

    def pins(self):
        dut = self.dut
        values = {}
        for name in ("oe", "c", "swap", "s"):
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise dcc.TrimError(f"cycle {self.cycle}: {name} is unknown")
            values[name] = int(value)
        return values

    async def tick(self, write=None):
        dut = self.dut
        dut.q0.value, dut.q4.value, dut.q8.value, dut.q12.value = 1, 0, 0, 1
        dut.early.value = 0
        dut.rail.value = 0
        dut.cmp_q.value = self.comparator
        if write is None:
            dut.reg_we.value = 0
            dut.reg_addr.value = cosim.STATUS
            dut.reg_wdata.value = 0
        else:
            dut.reg_we.value = 1
            dut.reg_addr.value, dut.reg_wdata.value = write
        await Timer(CLOCK_PS // 2, "ps")
        dut.clk_div4.value = 0
        await Timer(CLOCK_PS - CLOCK_PS // 2, "ps")
        dut.clk_div4.value = 1
        await Timer(1, "ps")
        self.cycle += 1

    # AVERAGER AND COMPARATOR

    comparator = Logic("X")

    def follow(self, before):
        """Move the averager over the cycle that has just ended, on the pins held through it, and set the
        comparator's output for the next cycle: the decision of the transistor run once the averager is
        within SETTLE_SHARE of duty of its settled value, unknown before."""
        target = self.target(before["c"]) if before["oe"] else -self.vdd
        self.difference = dcc.averager_step(self.difference, target, self.tau)
        if before["oe"] and dcc.settled(self.difference, target, self.vdd):
            if self.settled_since is None:
                self.settled_since = self.cycle
            decisions = self.decide(before["c"], before["swap"])
            self.comparator = Logic("1" if decisions[(self.cycle - self.settled_since) % len(decisions)] else "0")
        else:
            self.settled_since = None
            self.comparator = Logic("X")

    def check_vote(self):
        """A vote must find a decision, and the second search's result is the code of its last vote."""
        trim = self.dut.duty_trim
        if int(trim.state.value) != VOTE:
            return
        if not trim.cmp.value.is_resolvable:
            self.failures.append(f"cycle {self.cycle}: the trim voted before the averager had settled")
        elif int(trim.swap.value):
            self.second = int(trim.final_code.value)

    # RUN

    async def run(self):
        dut = self.dut
        dut.rst_n.value = 0
        self.comparator = Logic("X")
        for _ in range(3):
            await self.tick()
        dut.rst_n.value = 1
        for _ in range(3):
            await self.tick()
        for write in cosim.forced_band(BAND) + [(cosim.SEL, dcc.SELECT)]:
            await self.tick(write)

        before = self.pins()
        for _ in range(LOCK_LIMIT):
            await self.tick()
            before = self.pins()
            if before["oe"]:
                break
        else:
            raise dcc.TrimError("oe never rose")
        if before["s"] != dcc.SELECT:
            raise dcc.TrimError(f"the multiplexer code is {before['s']}, not {dcc.SELECT}")

        start = self.cycle
        while not int(dut.duty_trim.valid.value):
            if self.cycle - start > TRIM_LIMIT:
                raise dcc.TrimError(f"no trim within {TRIM_LIMIT} cycles of oe")
            await self.tick()
            now = self.pins()
            if not now["oe"]:
                raise dcc.TrimError(f"cycle {self.cycle}: oe fell during the trim")
            self.check_vote()
            if (now["c"], now["swap"]) != (before["c"], before["swap"]):
                self.log.append((self.cycle - start, now["c"], now["swap"]))
            self.follow(before)
            before = now
        await self.tick()
        code = self.pins()["c"]
        first = int(dut.duty_trim.first_result.value)
        if self.second is None or code != (first + self.second + 1) // 2:
            self.failures.append(f"code {code} is not the rounded mean of the searches' {first} and {self.second}")
        duty = self.record(code)[0]
        return {"seed": self.seed, "input_pct": self.input_pct, "duty_in_pct": self.duty_pct,
                "first_code": first, "second_code": self.second, "code": code,
                "dcc_fail": int(dut.duty_trim.dcc_fail.value), "duty_pct": duty, "cycles": self.cycle - start,
                "steps": self.log, "recordings": len(self.records), "decision_runs": len(self.decisions),
                "shunted_runs": self.shunted,
                "drift_mv": max(drift for _, drift in self.decisions.values()) * 1e3,
                "failures": self.failures}


def load_context(folder):
    folder = Path(folder)
    context = json.loads((folder / "context.json").read_text())
    context["header"] = (folder / "header.sp").read_text()
    context["netlist"] = (folder / "netlist.sp").read_text()
    context["windows"] = [tuple(map(list, window)) for window in context["windows"]]
    context["folder"] = str(folder)
    return context


@cocotb.test()
async def trims(dut):
    context = load_context(os.environ["DCC_CONTEXT"])
    cases = json.loads(os.environ["DCC_CASES"])
    results = Path(os.environ["DCC_RESULTS"])
    dut.clk_div4.value = 1
    for seed, input_pct, duty_pct in cases:
        trim = Trim(dut, context, seed, input_pct, duty_pct)
        try:
            entry = await trim.run()
        except (dcc.TrimError, spice.SimulationError, ValueError) as error:
            dut._log.error(traceback.format_exc())
            entry = {"seed": seed, "input_pct": input_pct, "duty_in_pct": duty_pct, "duty_pct": float("nan"),
                     "failures": trim.failures + [str(error)]}
        entry["cpu_s"] = sum(spice.CPU_SECONDS.values())
        spice.CPU_SECONDS.clear()
        with open(results, "a") as handle:
            handle.write(json.dumps(entry) + "\n")
