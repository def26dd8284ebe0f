import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import measure, spice  # noqa: E402

KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
PERIOD = 625e-12
EDGE = 20e-12
START = 300e-12
PUMP_GATE = "0.5f"
SYNC_INPUT = "0.3f"
STEP = "2p"

OFFSETS_PS = [-20, -2, -1, -0.5, 0, 0.5, 1, 2, 20]
SWEEP_ENABLE = 0.5e-9
# The detector pulses from the third ref edge on, and its net width settles to 0.002 ps by the third
# pulse (tt, ss, ff), so the figures average pulses three to five. Against pulses five to nine they moved
# by 0.05 % at tt and ss, and by up to 1.3 % at ff, where the sixth pulse came out 0.09 ps off the rest.
SWEEP_CYCLES = 5
SETTLED_CYCLES = 3

SPANS = [0.9, 1.1]
ENABLE_PHASES = [0.0, 0.25, 0.5, 0.75]
HOLD_FROM = 0.8e-9
ENABLE_AT = 1.6e-9
# The reset lets go within a cycle of the ref edge that takes en, so four ref edges from en hold at
# least three pulses at every enable phase (tt, ss, ff). The run ends half a cycle after the last.
ENABLE_CYCLES = 5
CHECKED_CYCLES = 3
# The enable run only tells pulses of 60 ps or more apart by sign. At 4 ps against 2 ps the counts
# stayed the same and the release moved by 0.6 ps (tt), for 42 % fewer CPU-s.
ENABLE_STEP = "4p"


def name(offset):
    return ("m" if offset < 0 else "p") + f"{abs(offset):g}".replace(".", "p")


def cmos(node, delay, source_name=None):
    """A clock into node: 20 ps pulse edges through INVx2 then INVx4 on the bench supply."""
    source = source_name or f"s{node}"
    lines = []
    if source_name is None:
        width = PERIOD / 2 - EDGE
        lines.append(f"v{source} {source} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} {width:.6e} {PERIOD:g})")
    lines.append(f"xd1{node} 0 vbench {source} d{node} INVx2_ASAP7_75t_L")
    lines.append(f"xd2{node} 0 vbench d{node} {node} INVx4_ASAP7_75t_L")
    return "\n".join(lines)


def enable(node, time):
    return (f"v{node}src s{node} 0 pwl(0 0 {time:.6e} 0 {time + EDGE:.6e} {{vdd}})\n"
            f"xe1{node} 0 vbench s{node} e{node} INVx2_ASAP7_75t_L\n"
            f"xe2{node} 0 vbench e{node} {node} INVx2_ASAP7_75t_L")


def instance(tag, supply="vdd"):
    nodes = " ".join(f"{net}{tag}" for net in ["ref", "fb", "en", "up", "upb", "dn", "dnb", "early"])
    loads = "\n".join(f"c{net}{tag} {net}{tag} 0 {PUMP_GATE}" for net in ["up", "upb", "dn", "dnb"])
    return f"xpfd{tag} {nodes} {supply} 0 pfd\n{loads}\nce{tag} early{tag} 0 {SYNC_INPUT}"


# KLU ran the sweep in 160 CPU-s against 182 with the default solver, with every figure the same to
# four digits (tt).
def deck(header, netlist, body, stop, saved, title, step=STEP):
    return f"""* areastrobe pfd: {title}
{header}
{netlist}
.options method=trap klu
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{body}
.control
save {saved}
tran {step} {stop:.6e} 0 {step} uic
write {title}.raw
.endc
.end
"""


def sweep_deck(header, netlist):
    body = [f"vsref sref 0 pulse(0 {{vdd}} {START:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:g})",
            enable("en", SWEEP_ENABLE), "vdd0 vdd0 0 {vdd}"]
    saved = []
    for offset in OFFSETS_PS:
        tag = name(offset)
        body.append(cmos(f"ref{tag}", START, "sref"))
        body.append(cmos(f"fb{tag}", START + PERIOD + offset * 1e-12))
        body.append(instance(tag, "vdd0" if offset == 0 else "vdd").replace(f" en{tag} ", " en "))
        saved += [f"v({net}{tag})" for net in ["ref", "up", "upb", "dn", "dnb", "early"]]
    saved += ["v(vdd0)", "i(vdd0)"]
    stop = START + (SWEEP_CYCLES + 2) * PERIOD
    return deck(header, netlist, "\n".join(body), stop, " ".join(saved), "sweep")


def enable_deck(header, netlist):
    body = [f"vsref sref 0 pulse(0 {{vdd}} {START:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:g})"]
    saved = []
    first_edge = START + np.ceil((ENABLE_AT - START) / PERIOD) * PERIOD
    for span_index, span in enumerate(SPANS):
        for phase_index, phase in enumerate(ENABLE_PHASES):
            tag = f"s{span_index}e{phase_index}"
            body.append(cmos(f"ref{tag}", START, "sref"))
            body.append(cmos(f"fb{tag}", START + span * PERIOD))
            body.append(enable(f"en{tag}", first_edge + phase * PERIOD))
            body.append(instance(tag))
            saved += [f"v({net}{tag})" for net in ["ref", "en", "up", "dn"]] + [f"v(xpfd{tag}.rstb)"]
    stop = first_edge + (ENABLE_CYCLES - 0.5) * PERIOD
    return deck(header, netlist, "\n".join(body), stop, " ".join(saved), "enable", ENABLE_STEP)


def high_intervals(time, signal, level):
    """(start, stop) pairs of the spans where signal is above level, from interpolated crossings."""
    rises = list(measure.crossings(time, signal, level, True))
    falls = list(measure.crossings(time, signal, level, False))
    if signal[0] > level:
        rises.insert(0, time[0])
    if signal[-1] > level:
        falls.append(time[-1])
    if len(rises) != len(falls):
        raise spice.SimulationError("unpaired edges in a logic waveform")
    return np.array(list(zip(rises, falls))).reshape(-1, 2)


def overlap(intervals, start, stop):
    """Total length of the intervals inside start to stop."""
    if not stop > start:
        raise measure.MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if intervals.size == 0:
        return 0.0
    return float(np.sum(np.clip(np.minimum(intervals[:, 1], stop) - np.maximum(intervals[:, 0], start), 0, None)))


def intersect(first, second):
    pieces = []
    for a, b in first:
        for c, d in second:
            if min(b, d) > max(a, c):
                pieces.append((max(a, c), min(b, d)))
    return np.array(pieces).reshape(-1, 2)


def cycle_nets(time, data, tag, level, first_ref, count):
    """UP minus DN high time, and the time both are high, in windows of one period centred on each
    ref edge from first_ref on."""
    refs = measure.crossings(time, data[f"v(ref{tag})"], level, True)
    refs = refs[refs >= first_ref][:count]
    if refs.size < count:
        raise spice.SimulationError(f"{tag}: only {refs.size} ref edges after {first_ref:g} s")
    up = high_intervals(time, data[f"v(up{tag})"], level)
    dn = high_intervals(time, data[f"v(dn{tag})"], level)
    both = intersect(up, dn)
    nets, together = [], []
    for edge in refs:
        start, stop = edge - PERIOD / 2, edge + PERIOD / 2
        nets.append(overlap(up, start, stop) - overlap(dn, start, stop))
        together.append(overlap(both, start, stop))
    return np.array(nets), np.array(together)


def sweep_figures(folder):
    data = spice.read_raw(folder / "sweep.raw")
    time = data["time"]
    level = float(np.median(data["v(vdd0)"])) / 2
    stop = time[-1]
    first = stop - (SETTLED_CYCLES + 0.6) * PERIOD
    figures, differences, pulses = {}, {}, []
    for offset in OFFSETS_PS:
        tag = name(offset)
        nets, both = cycle_nets(time, data, tag, level, first, SETTLED_CYCLES)
        differences[offset] = float(np.mean(nets)) * 1e12
        pulses.append(float(np.min(both)) * 1e12)
        if offset == 0:
            figures["reset_pulse_ps"] = float(np.mean(both)) * 1e12
            skews = []
            for positive, negative in (("up", "upb"), ("dn", "dnb")):
                for rising in (True, False):
                    a = measure.crossings(time, data[f"v({positive}{tag})"], level, rising)
                    b = measure.crossings(time, data[f"v({negative}{tag})"], level, not rising)
                    a = a[a > first]
                    if a.size == 0:
                        raise spice.SimulationError(f"no {positive} edge in the settled cycles")
                    skews += [abs(b[np.argmin(np.abs(b - x))] - x) for x in a]
            figures["complement_skew_ps"] = max(skews) * 1e12
            figures["pfd_power_uw"] = measure.average_power(time, data["v(vdd0)"], data["i(vdd0)"],
                                                            first, first + SETTLED_CYCLES * PERIOD) * 1e6
    figures["reset_pulse_min_ps"] = min(pulses)
    offset_zero = differences[0]
    figures["pfd_offset_ps"] = offset_zero
    dead_zone = None
    for size in sorted({abs(offset) for offset in OFFSETS_PS if offset != 0}):
        gains = [(differences[sign * size] - offset_zero) / (sign * size) for sign in (-1, 1)]
        if min(gains) >= 0.5:
            dead_zone = size
            break
    if dead_zone is None:
        raise spice.SimulationError("no tested offset gives a net pulse-width difference of half its size")
    figures["dead_zone_ps"] = dead_zone

    early_errors = 0
    for offset, wanted in ((-20, 1), (20, 0)):
        tag = name(offset)
        early = data[f"v(early{tag})"][time > first]
        high = early > level
        if high.all() != bool(wanted) or high.any() != bool(wanted):
            early_errors += 1
    figures["early_errors"] = early_errors
    for offset in OFFSETS_PS:
        if abs(offset) <= 2:
            figures[f"width_diff_{name(offset)}_ps"] = differences[offset]
    return figures


def enable_figures(folder):
    data = spice.read_raw(folder / "enable.raw")
    time = data["time"]
    level = float(np.max(data["v(refs0e0)"])) / 2
    order_errors, hold_errors, releases = 0, 0, []
    for span_index, span in enumerate(SPANS):
        for phase_index in range(len(ENABLE_PHASES)):
            tag = f"s{span_index}e{phase_index}"
            enabled = measure.crossings(time, data[f"v(en{tag})"], level, True)
            enabled = enabled[enabled > HOLD_FROM]
            if enabled.size != 1:
                raise spice.SimulationError(f"{tag}: en has {enabled.size} rising edges")
            held = (time > HOLD_FROM) & (time < enabled[0])
            if not np.any(held):
                raise spice.SimulationError(f"{tag}: en rises before the hold check starts")
            hold_errors += int(np.any(data[f"v(up{tag})"][held] > level) or np.any(data[f"v(dn{tag})"][held] > level))
            released = measure.crossings(time, data[f"v(xpfd{tag}.rstb)"], level, True)
            released = released[released > enabled[0]]
            refs = measure.crossings(time, data[f"v(ref{tag})"], level, True)
            if released.size == 0:
                raise spice.SimulationError(f"{tag}: the reset is never released")
            releases.append(released[0] - refs[refs < released[0]][-1])
            nets, _ = cycle_nets(time, data, tag, level, enabled[0], ENABLE_CYCLES - 1)
            active = [net for net in nets if abs(net) > 1e-12]
            if len(active) < CHECKED_CYCLES:
                raise spice.SimulationError(f"{tag}: fewer than {CHECKED_CYCLES} cycles with a pulse after en")
            wanted = np.sign(span - 1.0)
            for net in active[:CHECKED_CYCLES]:
                if np.sign(net) != wanted or abs(net) > PERIOD / 2:
                    order_errors += 1
    return {"order_errors": order_errors, "hold_errors": hold_errors,
            "release_min_ps": min(releases) * 1e12, "release_max_ps": max(releases) * 1e12}


def main():
    header = spice.header_text()
    netlist = spice.netlist_text(["pfd"], kit=KIT)
    folder = spice.work_folder("pfd")
    decks = {"sweep": sweep_deck(header, netlist), "enable": enable_deck(header, netlist)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for job in [pool.submit(spice.run, text, folder, title) for title, text in decks.items()]:
            job.result()
    figures = enable_figures(folder)
    figures.update(sweep_figures(folder))
    figures["cpu_s"] = sum(spice.CPU_SECONDS.values())
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
