import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import decks, measure, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 625e-12
START_OFFSET = -62e-12
STEP = 30e-12
SETTLE_CYCLES = 36
STEP_SETTLE_CYCLES = 20
HELD_CYCLES = 32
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
# The pump's switched-capacitor reference has a zero-current state while ck is static, as at the
# operating point, and no start-up circuit yet. Its gate is pulled through 200 Ohm to a voltage that is
# close at every corner, and let go before the PFD is enabled. An .ic there made the operating point fail.
REFERENCE_SEED = 0.25
SEED_RELEASE = 1.5e-9
# Node shunts tried in turn until the operating point converges; which one does varies with the corner
# and the deck. The one used for the main run is printed with the figures.
SHUNTS = (1e9, 5e8, 2e9)
BLOCKS = ["dcell", "rbias", "dda", "cp", "pfd", "d2s", "tgmux", "sampler", "div4", "dcc", "obuf", "dcsense", "cmp"]
TAPS = [f"xcore.t{k}{side}" for k in range(17) for side in "pn"]


# CIRCUITS

def circuits():
    """The blocks under test, then the parents. AREASTROBE_BEHAVIOURAL lists blocks run from their
    bench-only behavioural stand-ins, which only a run by hand may ask for."""
    behavioural = [name for name in os.environ.get("AREASTROBE_BEHAVIOURAL", "").split(",") if name]
    if behavioural and os.environ.get("SIGNOFF_NETLIST"):
        raise SystemExit("behavioural stand-ins are for runs by hand, never under sign-off")
    parts = []
    if behavioural:
        folder = ROOT / "benches" / "behavioural"
        parts.append((folder / "digital.inc").read_text())
        parts += [(folder / f"{name}.sp").read_text() for name in behavioural]
    parts.append(spice.netlist_text([name for name in BLOCKS if name not in behavioural], kit=decks.KIT))
    parts += [(ROOT / "circuits" / name).read_text() for name in ("line.sp", "core.sp")]
    return "\n".join(parts)


# DECK

def simulate(folder, name, make):
    """Run the deck that make(shunt) writes, with each shunt in turn until one finds the operating point.
    Returns the shunt used."""
    for shunt in SHUNTS:
        try:
            spice.run(make(shunt), folder, name)
            return shunt
        except spice.OperatingPointError as error:
            print(f"{name}: no operating point with a {shunt:.0e} Ohm shunt", file=sys.stderr)
            failure = error
    raise failure


def deck(header, netlist, rises, stop, band, vd, enable_at, name, presets=None, shunt=SHUNTS[0]):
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
bseed 0 xcore.xcp.refgate i=5m*({REFERENCE_SEED}-v(xcore.xcp.refgate))*(time<{SEED_RELEASE:.4e})
.control
save {saved} v(vdd) i(vip) v(xcore.capp) v(xcore.capn) v(xcore.vctrl) v(strobe)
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
    by the secant through the check and the nearer preset."""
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
    nearer = min(points, key=lambda point: abs(point[1] - START_OFFSET))
    if abs(checked - nearer[1]) > 1e-12:
        vd += (START_OFFSET - checked) * (vd - nearer[0]) / (checked - nearer[1])
    return vd, points, checked


def main():
    header = spice.header_text()
    vdd = spice.corner_value(header, "vdd")
    netlist = circuits()
    folder = spice.work_folder("loop")

    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("AREASTROBE_CORNER", "tt")
    band = BANDS[corner]
    vd, points, checked = preset(header, netlist, folder, band)
    print(f"preset_band = {band}")
    for code, (level, error) in zip(PRESET_CODES, points):
        print(f"preset{code}_vd_mv = {level * 1e3:.2f}")
        print(f"preset{code}_err_ps = {error * 1e12:.2f}")
    print(f"check_err_ps = {checked * 1e12:.2f}")
    print(f"start_vd_mv = {vd * 1e3:.2f}")

    cycles = START_CYCLES + SETTLE_CYCLES + STEP_SETTLE_CYCLES + HELD_CYCLES
    step_at = START_CYCLES + SETTLE_CYCLES
    rises = decks.clock_edges(PERIOD, cycles, step_at=step_at, step=STEP)
    stop = rises[cycles] + 0.6 * PERIOD
    enable_at = rises[START_CYCLES] - 0.3 * PERIOD
    shunt = simulate(folder, "loop", lambda shunt: deck(header, netlist, rises, stop, band, vd, enable_at, "loop", shunt=shunt))
    cpu = spice.CPU_SECONDS[str(folder / "loop.sp")]

    data, starts, errors = spans(folder, "loop")
    if errors.size < cycles - 2:
        raise SystemExit(f"only {errors.size} of {cycles} edges crossed the line")
    _, held = measure.settled(starts, errors, HELD_CYCLES)
    window = (starts[-HELD_CYCLES], starts[-1] + PERIOD)
    power = measure.average_power(data["time"], data["v(vdd)"], data["i(vip)"], *window)
    after_step = errors[np.argmin(np.abs(starts - rises[step_at])):]
    first = int(np.argmax(starts > enable_at))
    np.savez(folder / "loop_spans.npz", starts=starts, errors=errors, step=rises[step_at], enable=enable_at,
             time=data["time"], vctrl=data["v(xcore.vctrl)"], vd=data["v(xcore.capp)"] - data["v(xcore.capn)"])

    print(f"start_err_ps = {errors[first] * 1e12:.3f}")
    print(f"step_peak_ps = {measure.worst_abs(after_step[:6]) * 1e12:.3f}")
    print(f"lock_err_ps = {np.max(np.abs(held)) * 1e12:.3f}")
    print(f"spe_ps = {np.mean(held) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"vdd_v = {vdd}")
    print(f"shunt_gohm = {shunt / 1e9:g}")
    print(f"cycles = {cycles}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"preset_cpu_s = {sum(spice.CPU_SECONDS.values()) - cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / (cycles + 0.6):.2f}")


if __name__ == "__main__":
    main()
