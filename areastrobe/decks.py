import numpy as np

EDGE = 20e-12
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
REAL_SAMPLERS = (0, 4, 8, 12)


def clock_edges(period, cycles, start=100e-12, step_at=None, step=0.0):
    """Rising edge times of a clock, with a phase step from cycle step_at on."""
    times = start + period * np.arange(cycles + 2)
    if step_at is not None:
        times[step_at:] += step
    return times


def pwl(rises, period, inverted=False, duty=0.5):
    """PWL points of a clock with 20 ps edges rising at the given times (or falling, if inverted)."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for rise in rises:
        fall = rise + duty * period
        points += [f"{rise:.6e} {low}", f"{rise + EDGE:.6e} {high}", f"{fall:.6e} {high}", f"{fall + EDGE:.6e} {low}"]
    return " ".join(points)


def clock_drivers(rises, period, positive="ckp", negative="ckn", supply="vbench", duty=0.5):
    """Complementary clocks through INVx2 then INVx4 kit inverters on the bench supply."""
    return f"""vsrc{positive} src{positive} 0 pwl({pwl(rises, period, duty=duty)})
vsrc{negative} src{negative} 0 pwl({pwl(rises, period, inverted=True, duty=duty)})
xdrv{positive}1 0 {supply} src{positive} drv{positive} INVx2_ASAP7_75t_L
xdrv{positive}2 0 {supply} drv{positive} {positive} INVx4_ASAP7_75t_L
xdrv{negative}1 0 {supply} src{negative} drv{negative} INVx2_ASAP7_75t_L
xdrv{negative}2 0 {supply} drv{negative} {negative} INVx4_ASAP7_75t_L"""


def controls(levels):
    """Static logic inputs as sources on {vdd}: levels maps a net to 0 or 1."""
    return "\n".join(f"v{net} {net} 0 {{vdd*{level}}}" for net, level in levels.items())


def band_bits(band):
    """The cell's band inputs are active low: band k drives its bits with not k."""
    return {f"b{bit}": 0 if band >> bit & 1 else 1 for bit in range(3)}


def tap_loads(sampler_clock):
    """What core.sp hangs on the taps besides the line and the multiplexer: a sampler on every tap,
    a d2s on every tap and a second d2s (the divider's) on t0, with the same subcircuits."""
    lines = ["xd2sdivider t0p t0n divck vdd 0 d2s"]
    for k in range(17):
        q = f"q{k}" if k in REAL_SAMPLERS else f"dummy_q{k}"
        lines.append(f"xsample{k} t{k}p t{k}n {sampler_clock} {q} vdd 0 sampler")
        lines.append(f"xd2sload{k} t{k}p t{k}n tapck{k} vdd 0 d2s")
    return "\n".join(lines)


def code_steps(codes, times, bits, net="s"):
    """PWL sources on {vdd} for the bits (net0, net1, ...) of a code that takes each value from its time
    on, with 10 ps edges."""
    sources = []
    for bit in range(bits):
        levels = ["{vdd}" if code >> bit & 1 else "0" for code in codes]
        points = [f"0 {levels[0]}"]
        for before, after, time in zip(levels, levels[1:], times[1:]):
            points += [f"{time:.6e} {before}", f"{time + 10e-12:.6e} {after}"]
        sources.append(f"v{net}{bit} {net}{bit} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(sources)


def multiplexer(select):
    """The tgmux on taps 0 to 15, with t16 on its load-only input, into a d2s. select is a code, or
    source lines for s0 to s3."""
    bits = " ".join(f"s{bit}" for bit in range(4))
    positive = " ".join(f"t{k}p" for k in range(17))
    negative = " ".join(f"t{k}n" for k in range(17))
    sources = select if isinstance(select, str) else controls({f"s{bit}": select >> bit & 1 for bit in range(4)})
    return f"""{sources}
xmux {positive}
+ {negative}
+ {bits} muxp muxn vdd 0 tgmux
xout muxp muxn outck vdd 0 d2s"""


def fanout(node="strobe", supply="vbench"):
    """The strobe's load: 16 INVx2 inputs on the bench supply and 10 fF of wire."""
    gates = "\n".join(f"xfan{k} 0 {supply} {node} fan{k} INVx2_ASAP7_75t_L" for k in range(16))
    return f"{gates}\ncwire {node} 0 10f"
