import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from areastrobe import cosim, decks, measure, spice  # noqa: E402

PERIOD = 625e-12
CYCLES = int(os.environ.get("AREASTROBE_COSIM_CYCLES", "18"))
RELEASE = 0.2e-9
SHUNTS = (1e9, 5e8, 2e9)
BLOCKS = ["dcell", "rbias", "dda", "cp", "pfd", "d2s", "tgmux", "sampler", "div4", "dcc", "obuf", "dcsense", "cmp"]
TAPS = [f"xcore.t{k}{side}" for k in range(17) for side in "pn"]
WATCHED = ("clk_div4", "pfd_en", "cp_en", "ps0", "ps1", "ps2", "b0", "b1", "b2", "oe", "q0", "q4", "q8", "q12", "early", "rail")


def deck(header, netlist, rises, stop, shunt, name):
    """The whole core from its operating point with every control pin driven by the logic, which comes
    out of reset at RELEASE and is not written to."""
    saved = " ".join(f"v({net})" for net in TAPS + list(WATCHED))
    return f"""* areastrobe core with the logic through d_cosim: {name}
{header}
{netlist}
.options method=trap rshunt={shunt:.0e} klu
vip vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* CLOCK DRIVERS
{decks.clock_drivers(rises, PERIOD)}

{cosim.stimulus(RELEASE, [], 4 * PERIOD)}
{cosim.lines("logic")}
xcore ckp ckn pfd_en cp_en ps0 ps1 ps2 b0 b1 b2 s0 s1 s2 s3 c0 c1 c2 c3 c4 oe swap
+ early rail q0 q4 q8 q12 clk_div4 cmp_q strobe strobe_b vdd 0 core

* STROBE FANOUT
{decks.fanout()}

.control
save {saved} v(vdd) i(vip) v(xcore.capp) v(xcore.capn) v(xcore.vctrl)
tran {PERIOD / 200:.4e} {stop:.4e} 0 {PERIOD / 200:.4e}
write {name}.raw
.endc
.end
"""


def main():
    header = spice.header_text()
    vdd = spice.corner_value(header, "vdd")
    netlist = "\n".join([spice.netlist_text(BLOCKS, kit=decks.KIT)] +
                        [(spice.ROOT / "circuits" / name).read_text() for name in ("line.sp", "core.sp")])
    folder = spice.work_folder("cosim_core")
    cosim.build(folder, "logic")
    rises = decks.clock_edges(PERIOD, CYCLES)
    stop = rises[CYCLES] + 0.6 * PERIOD
    name = "core"
    for shunt in SHUNTS:
        try:
            log = spice.run(deck(header, netlist, rises, stop, shunt, name), folder, name)
            break
        except spice.OperatingPointError:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
    else:
        raise SystemExit("no shunt gave an operating point")
    problems = cosim.log_problems(log)
    if problems:
        raise SystemExit(f"d_cosim reported: {problems[0]}")
    cpu = spice.CPU_SECONDS[str(folder / f"{name}.sp")]

    data = spice.read_raw(folder / f"{name}.raw")
    time = data["time"]
    clock = measure.crossings(time, data["v(clk_div4)"], vdd / 2)
    enable = measure.crossings(time, data["v(pfd_en)"], vdd / 2)
    edges = [measure.differential_edges(time, data[f"v(xcore.t{k}p)"], data[f"v(xcore.t{k}n)"]) for k in range(17)]
    starts, errors = measure.span_errors(edges, PERIOD, start=rises[2])
    print(f"shunt_gohm = {shunt / 1e9:g}")
    for pin in ("pfd_en", "cp_en", "ps2", "ps1", "ps0", "b2", "b1", "b0", "oe"):
        print(f"{pin}_start = {int(data[f'v({pin})'][0] > vdd / 2)}")
        print(f"{pin}_end = {int(data[f'v({pin})'][-1] > vdd / 2)}")
    print(f"clk_div4_rises = {clock.size}")
    print(f"first_clk_div4_ns = {clock[0] * 1e9:.3f}" if clock.size else "first_clk_div4_ns = nan")
    if enable.size:
        after = clock[clock < enable[0]]
        print(f"pfd_en_rise_ns = {enable[0] * 1e9:.3f}")
        print(f"pfd_en_after_clk_div4_ps = {(enable[0] - after[-1]) * 1e12:.1f}")
        print(f"pfd_en_on_clk_div4_edge = {after.size}")
    print(f"span_err_first_ps = {errors[0] * 1e12:.2f}")
    print(f"span_err_last_ps = {errors[-1] * 1e12:.2f}")
    print(f"spans = {errors.size}")
    print(f"cycles = {CYCLES}")
    print(f"time_points = {time.size}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / (CYCLES + 0.6):.2f}")
    np.savez(folder / "core_spans.npz", starts=starts, errors=errors)


if __name__ == "__main__":
    main()
