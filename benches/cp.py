import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import spice  # noqa: E402

KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
EDGE = 20e-12
PERIOD = 625e-12
CK_PERIOD = 4 * PERIOD
CF = 300e-15
CREF = 6.2e-15
V0 = 0.405
VDMAX = 0.067
CELLS = 20

CK_FREQUENCIES = [300e6, 400e6, 500e6]
STATIC_SETTLE = 150e-9
STATIC_WINDOW = 10e-9

PULSE_SETTLE = 4e-9
PULSE_CYCLES = 8
PULSE_WINDOWS = [("up", 40e-12), ("dn", 40e-12), ("up", 60e-12), ("dn", 60e-12), ("both", 45e-12), ("off", 60e-12)]
OFF_SETTLE = 2
BOTH_CYCLES = 16

PRESETS = [5, 1, 5, 2, 4, 3, 6, 7]
PRESET_TIME = 6e-9
RELEASE_WATCH = 3e-9
IDEAL = {1: VDMAX, 2: VDMAX / 2, 3: 0.0, 4: -VDMAX / 2, 5: -VDMAX, 6: 0.0, 7: 0.0}


def driver(node, source):
    """A CMOS input through INVx2 then INVx4 on the bench supply."""
    return (f"xa{node} 0 vbench {source} {node}_i INVx2_ASAP7_75t_L\n"
            f"xb{node} 0 vbench {node}_i {node} INVx4_ASAP7_75t_L")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def square(start, stop, period, high, low):
    """Points of a clock from start to stop with 20 ps edges."""
    points = [(0.0, low)]
    t = start
    while t < stop:
        points += [(t, low), (t + EDGE, high), (t + period / 2, high), (t + period / 2 + EDGE, low)]
        t += period
    return points


def pulses(windows, high, low):
    """Points of a pulse train: one pulse of the window's width near the start of every cycle of each window."""
    points = [(0.0, low)]
    for start, cycles, width in windows:
        if width is None:
            continue
        for k in range(cycles):
            t = start + k * PERIOD + 100e-12
            points += [(t, low), (t + EDGE, high), (t + width, high), (t + width + EDGE, low)]
    return points


def loads():
    lines = ["vcell vdd cell 0.2"]
    lines += [f"Nload{k} cell vctrl vdd vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 "
              f"psej=1.15e-07 pdej=1.15e-07" for k in range(CELLS)]
    return "\n".join(lines)


def static_deck(header, netlist, frequency):
    """Pump alone, its outputs and vctrl held by sources at the lock point; UP then DN held on."""
    period = 1 / frequency
    cycles = round(STATIC_WINDOW / period)
    up_on = STATIC_SETTLE
    dn_on = up_on + cycles * period
    stop = dn_on + cycles * period
    sources = [f"vcks cks 0 {pwl(square(0.1e-9, stop, period, '{vdd}', 0))}",
               f"vups ups 0 {pwl([(0, 0), (up_on, 0), (up_on + EDGE, '{vdd}'), (dn_on, '{vdd}'), (dn_on + EDGE, 0)])}",
               f"vupbs upbs 0 {pwl([(0, '{vdd}'), (up_on, '{vdd}'), (up_on + EDGE, 0), (dn_on, 0), (dn_on + EDGE, '{vdd}')])}",
               f"vdns dns 0 {pwl([(0, 0), (dn_on, 0), (dn_on + EDGE, '{vdd}')])}",
               f"vdnbs dnbs 0 {pwl([(0, '{vdd}'), (dn_on, '{vdd}'), (dn_on + EDGE, 0)])}"]
    drivers = [driver(node, f"{node}s") for node in ("ck", "up", "upb", "dn", "dnb")]
    return f"""* areastrobe cp: static {frequency / 1e6:.0f} MHz
{header}
{netlist}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vctrl vctrl 0 {{vdd-{V0}}}
vcapp capp 0 {{vdd-{V0}}}
vcapn capn 0 {{vdd-{V0}}}
ven en 0 {{vdd}}
vps0 ps0 0 0
vps1 ps1 0 0
vps2 ps2 0 0
{chr(10).join(sources)}
{chr(10).join(drivers)}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp
.ic v(xcp.refgate)=0.25 v(xcp.sense)={{vdd-{V0}}}
.options method=trap
.control
save i(vcapp) i(vcapn) i(vdd) v(xcp.refgate) @n.xcp.nsink[ids]
tran 10p {stop:.6e} 0 10p
write static{frequency / 1e6:.0f}.raw
.endc
.end
"""


def static_figures(folder, frequency):
    period = 1 / frequency
    cycles = round(STATIC_WINDOW / period)
    up_on = STATIC_SETTLE
    dn_on = up_on + cycles * period
    data = spice.read_raw(folder / f"static{frequency / 1e6:.0f}.raw")
    time = data["time"]

    def mean(vector, start, stop):
        window = (time >= start) & (time <= stop)
        if window.sum() < 20:
            raise spice.SimulationError("too few points in a static window")
        return np.trapezoid(vector[window], time[window]) / (time[window][-1] - time[window][0])

    # settled only when the reference current of the last two idle ck cycles agrees
    sink = data["i(@n.xcp.nsink[ids])"]
    early = mean(sink, up_on - 4 * period, up_on - 2 * period)
    late = mean(sink, up_on - 2 * period, up_on)
    if abs(early - late) > 0.01 * abs(late):
        raise spice.SimulationError(f"the reference had not settled at {frequency / 1e6:.0f} MHz")
    # currents leaving the pump into each held output, away from the switching edges
    start_up, stop_up = up_on + period, dn_on
    start_dn, stop_dn = dn_on + period, dn_on + cycles * period
    up_source = mean(data["i(vcapp)"], start_up, stop_up)
    up_sink = -mean(data["i(vcapn)"], start_up, stop_up)
    dn_source = mean(data["i(vcapn)"], start_dn, stop_dn)
    dn_sink = -mean(data["i(vcapp)"], start_dn, stop_dn)
    idle = -mean(data["i(vdd)"], up_on - 2 * period, up_on)
    return {"reference": late, "up_source": up_source, "up_sink": up_sink, "dn_source": dn_source,
            "dn_sink": dn_sink, "idle": idle}


def pulse_deck(header, netlist, refgate):
    windows = []
    t = PULSE_SETTLE
    for kind, width in PULSE_WINDOWS:
        cycles = BOTH_CYCLES if kind == "both" else PULSE_CYCLES
        windows.append((t, cycles, kind, width))
        t += cycles * PERIOD
    stop = t + PERIOD
    up = [(s, c, w if k in ("up", "both", "off") else None) for s, c, k, w in windows]
    off = windows[-1][0] - PERIOD
    dn = [(s, c, w if k in ("dn", "both") else None) for s, c, k, w in windows]
    sources = [f"vcks cks 0 {pwl(square(0.1e-9, stop, CK_PERIOD, '{vdd}', 0))}",
               f"vups ups 0 {pwl(pulses(up, '{vdd}', 0))}",
               f"vupbs upbs 0 {pwl(pulses(up, 0, '{vdd}'))}",
               f"vdns dns 0 {pwl(pulses(dn, '{vdd}', 0))}",
               f"vdnbs dnbs 0 {pwl(pulses(dn, 0, '{vdd}'))}",
               f"vens ens 0 {pwl([(0, '{vdd}'), (off, '{vdd}'), (off + EDGE, 0)])}"]
    drivers = [driver(node, f"{node}s") for node in ("ck", "up", "upb", "dn", "dnb", "en")]
    deck = f"""* areastrobe cp: pulses
{header}
{netlist}
vddcp vddcp 0 {{vdd}}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vps0 ps0 0 0
vps1 ps1 0 0
vps2 ps2 0 0
{chr(10).join(sources)}
{chr(10).join(drivers)}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vddcp 0 cp
xdda capp capn vctrl rail vdd 0 dda
{loads()}
.ic v(capp)={{vdd-{V0}}} v(capn)={{vdd-{V0}}} v(xcp.refgate)={refgate:.5f} v(xcp.sense)={{vdd-{V0}}}
.options method=trap
.control
save v(capp) v(capn) v(vctrl) v(up) v(dn) i(vddcp) i(vdd) @n.xcp.nupswitch[ids] @n.xcp.nupswitchn[ids] @n.xcp.ndnswitch[ids] @n.xcp.ndnswitchn[ids]
tran 2p {stop:.6e} 0 2p
write pulses.raw
.endc
.end
"""
    return deck, windows


def pulse_figures(folder, windows, vdd, cap_scale):
    data = spice.read_raw(folder / "pulses.raw")
    time = data["time"]
    vd = data["v(capp)"] - data["v(capn)"]
    figures = {}

    def at(t):
        return np.interp(t, time, vd)

    def width(node, start, cycles):
        """Mean width of the pulses on a pump input, at half supply."""
        signal = data[f"v({node})"]
        window = (time >= start) & (time < start + cycles * PERIOD)
        t, s = time[window], signal[window] - vdd / 2
        rises = t[1:][(s[:-1] < 0) & (s[1:] >= 0)]
        falls = t[1:][(s[:-1] > 0) & (s[1:] <= 0)]
        if rises.size != cycles or falls.size != cycles:
            raise spice.SimulationError(f"{node}: {rises.size} pulses where {cycles} were sent")
        return np.mean(falls - rises)

    def charge(devices, start, cycles):
        window = (time >= start) & (time <= start + cycles * PERIOD)
        total = sum(np.abs(np.trapezoid(data[f"i(@n.xcp.{d}[ids])"][window], time[window])) for d in devices)
        return total / 2 / cycles

    slopes = {}
    for start, cycles, kind, pulse in windows:
        if kind == "off":
            # en low: the pump must stay off while UP keeps pulsing
            edges = start + np.arange(OFF_SETTLE, cycles + 1) * PERIOD
            figures["dvd_disabled_mv"] = 1e3 * np.polyfit(np.arange(edges.size), at(edges), 1)[0]
            continue
        # change of capp - capn a cycle, from the cycle boundaries of the window
        edges = start + np.arange(cycles + 1) * PERIOD
        step = np.polyfit(np.arange(cycles + 1), at(edges), 1)[0]
        tag = f"{kind}{pulse * 1e12:.0f}"
        slopes[tag] = step
        if kind == "up":
            figures[f"q_{tag}_fc"] = 1e15 * charge(["nupswitch", "nupswitchn"], start, cycles)
            figures[f"w_{tag}_ps"] = 1e12 * width("up", start, cycles)
        elif kind == "dn":
            figures[f"q_{tag}_fc"] = 1e15 * charge(["ndnswitch", "ndnswitchn"], start, cycles)
            figures[f"w_{tag}_ps"] = 1e12 * width("dn", start, cycles)
        figures[f"dvd_{tag}_mv"] = 1e3 * step
    up_gain = (slopes["up60"] - slopes["up40"]) / (figures["w_up60_ps"] - figures["w_up40_ps"])
    dn_gain = (slopes["dn60"] - slopes["dn40"]) / (figures["w_dn60_ps"] - figures["w_dn40_ps"])
    figures["icp_eff_ua"] = 1e6 * CF * cap_scale * (up_gain - dn_gain) / 2 / 1e-12
    figures["up_dn_gain_ratio"] = up_gain / -dn_gain
    figures["static_error_ps"] = slopes["both45"] / ((up_gain - dn_gain) / 2)

    last = windows[-2]
    end = last[0] + last[1] * PERIOD
    settled = (time >= end - 5 * PERIOD) & (time <= end - PERIOD)
    figures["cm_mv"] = 1e3 * np.mean((data["v(capp)"][settled] + data["v(capn)"][settled]) / 2)
    figures["capn_minus_vctrl_mv"] = 1e3 * np.mean(data["v(capn)"][settled] - data["v(vctrl)"][settled])
    both = (time >= last[0]) & (time <= end)
    span = time[both][-1] - time[both][0]
    figures["cp_idd_ua"] = -1e6 * np.trapezoid(data["i(vddcp)"][both], time[both]) / span
    figures["dda_idd_ua"] = -1e6 * np.trapezoid(data["i(vdd)"][both], time[both]) / span
    figures["power_mw"] = 1e-3 * vdd * (figures["cp_idd_ua"] + figures["dda_idd_ua"])
    return figures


def preset_deck(header, netlist, refgate, vdd):
    """Presets in turn with UP held on, then release; en stays high throughout."""
    release = len(PRESETS) * PRESET_TIME
    stop = release + RELEASE_WATCH + PRESET_TIME / 2
    bits = []
    for bit in range(3):
        points = [(0.0, ((PRESETS[0] >> bit) & 1) * vdd)]
        for k, code in enumerate(PRESETS[1:] + [0], start=1):
            before = points[-1][1]
            after = ((code >> bit) & 1) * vdd
            t = k * PRESET_TIME
            points += [(t, before), (t + EDGE, after)]
        bits.append(f"vps{bit}s ps{bit}s 0 {pwl([(t, round(vdd - v, 4)) for t, v in points])}")
    hold = [(0, "{vdd}"), (release, "{vdd}"), (release + EDGE, 0)]
    sources = [f"vcks cks 0 {pwl(square(0.1e-9, stop, CK_PERIOD, '{vdd}', 0))}",
               f"vups ups 0 {pwl(hold)}",
               f"vupbs upbs 0 {pwl([(0, 0), (release, 0), (release + EDGE, '{vdd}')])}",
               "vdns dns 0 0", "vdnbs dnbs 0 {vdd}"] + bits
    drivers = [driver(node, f"{node}s") for node in ("ck", "up", "upb", "dn", "dnb")]
    drivers += [f"xp{bit} 0 vbench ps{bit}s ps{bit} INVx2_ASAP7_75t_L" for bit in range(3)]
    deck = f"""* areastrobe cp: presets
{header}
{netlist}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
ven en 0 {{vdd}}
{chr(10).join(sources)}
{chr(10).join(drivers)}
xcp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd 0 cp
xdda capp capn vctrl rail vdd 0 dda
{loads()}
.ic v(xcp.refgate)={refgate:.5f} v(xcp.sense)={{vdd-{V0}}}
.options method=trap
.control
save v(capp) v(capn) v(vctrl) i(vdd)
tran 4p {stop:.6e} 0 4p
write presets.raw
.endc
.end
"""
    return deck, release


def preset_figures(folder, release):
    data = spice.read_raw(folder / "presets.raw")
    time = data["time"]
    vd = data["v(capp)"] - data["v(capn)"]
    span = 2 * VDMAX
    figures = {}
    worst_error = 0.0
    worst_settle = 0.0
    for k, code in enumerate(PRESETS):
        start, stop = k * PRESET_TIME, (k + 1) * PRESET_TIME
        window = (time > start) & (time <= stop)
        level = vd[window][-1]
        figures[f"preset{code}_mv"] = 1e3 * level
        worst_error = max(worst_error, abs(level - IDEAL[code]))
        if k > 0:
            outside = np.nonzero(np.abs(vd[window] - level) > 0.01 * span)[0]
            settle = time[window][outside[-1]] - start if outside.size else 0.0
            worst_settle = max(worst_settle, settle)
    figures["preset_error_pct"] = 100 * worst_error / span
    figures["preset_settle_ns"] = 1e9 * worst_settle
    before = np.interp(release - 0.1e-9, time, vd)
    after = (time >= release) & (time <= release + RELEASE_WATCH)
    figures["release_kick_mv"] = 1e3 * (vd[after] - before)[np.argmax(np.abs(vd[after] - before))]
    return figures


def main():
    header = spice.header_text()
    netlist = spice.netlist_text(["cp", "dda"], kit=KIT)
    folder = spice.work_folder("cp")
    vdd = spice.corner_value(header, "vdd")
    cap_scale = spice.corner_value(header, "cap_scale")

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, static_deck(header, netlist, f), folder, f"static{f / 1e6:.0f}")
                for f in CK_FREQUENCIES]
        for job in jobs:
            job.result()
    static = {f: static_figures(folder, f) for f in CK_FREQUENCIES}
    refgate = float(np.mean(spice.read_raw(folder / "static400.raw")["v(xcp.refgate)"][-200:]))

    pulse_text, windows = pulse_deck(header, netlist, refgate)
    preset_text, release = preset_deck(header, netlist, refgate, vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, pulse_text, folder, "pulses"),
                pool.submit(spice.run, preset_text, folder, "presets")]
        for job in jobs:
            job.result()

    at400 = static[400e6]
    up = (at400["up_source"] + at400["up_sink"]) / 2
    dn = (at400["dn_source"] + at400["dn_sink"]) / 2
    figures = {"icp_up_ua": 1e6 * up, "icp_dn_ua": 1e6 * dn,
               "icp_mismatch_pct": 100 * (up - dn) / ((up + dn) / 2),
               "pn_mismatch_pct": 100 * ((at400["up_source"] + at400["dn_source"]) - (at400["up_sink"] + at400["dn_sink"]))
               / (up + dn),
               "iref_ua": 1e6 * at400["reference"],
               "iref_ideal_ua": 1e6 * CREF * cap_scale * V0 * 400e6}
    for f in CK_FREQUENCIES:
        current = (static[f]["up_source"] + static[f]["up_sink"]) / 2
        figures[f"icp_{f / 1e6:.0f}_ua"] = 1e6 * current
        figures[f"k_{f / 1e6:.0f}"] = current / (CREF * cap_scale * V0 * f)
    figures["icp_per_f_dev_pct"] = 100 * max(abs(figures[f"k_{f / 1e6:.0f}"] / figures["k_400"] - 1) for f in CK_FREQUENCIES)
    figures["cp_idle_ua"] = 1e6 * at400["idle"]
    figures.update(pulse_figures(folder, windows, vdd, cap_scale))
    figures.update(preset_figures(folder, release))
    figures["cpu_s"] = sum(spice.CPU_SECONDS.values())
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
