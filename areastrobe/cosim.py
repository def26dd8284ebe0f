"""The logic in a transistor deck: Icarus through ngspice's d_cosim, with bridges to the core's pins."""

import re
import subprocess
from pathlib import Path

from areastrobe.spice import ROOT, SimulationError

WRAPPER = ROOT / "benches" / "cosim" / "logic_cosim.sv"
TOP = "logic_cosim"
RTL = ROOT / "rtl"

# Wrapper inputs that come from the core; the others (reset and register port) come from the bench
CORE_OUTPUTS = ("clk_div4", "q0", "q4", "q8", "q12", "early", "rail", "cmp_q")
CONTROL_PINS = ("pfd_en", "cp_en", "ps0", "ps1", "ps2", "b0", "b1", "b2", "s0", "s1", "s2", "s3",
                "c0", "c1", "c2", "c3", "c4", "oe", "swap")

# REGISTER MAP
SEL, CTRL, BAND_SET, DCC_SET, STATUS = range(5)
CTRL_EN, CTRL_AUTO_RELOCK, CTRL_DCC_EN, CTRL_BAND_FORCE, CTRL_DCC_FORCE = (1 << bit for bit in range(5))
STATUS_BITS = {"locked": 0, "harmonic": 1, "lost": 2, "cal_fail": 3, "dcc_fail": 4, "band0": 5, "band1": 6, "band2": 7}
ADDRESS_BITS = 3
DATA_BITS = 5

# XSPICE bridges and d_cosim default to 1 ns delays. The logic's outputs leave 30 ps after the
# event that made them, a flop's clock to output, and reach the pins with 20 ps edges.
LOGIC_DELAY = 30e-12
BRIDGE_DELAY = 1e-12
EDGE = 20e-12
WRITE_SLOT = 1.5
# reg_we is high over 1.1 clk_div4 periods of the slot, so it holds one or two rises with the data settled
WRITE_ENABLE = (0.2, 1.3)
PORT_LIMIT = 32


def expand(concatenation):
    """The bits of a Verilog concatenation, MSB first, as (net, inverted). Slices [h:l] are expanded."""
    bits = []
    for item in (part.strip() for part in concatenation.split(",")):
        match = re.fullmatch(r"(~?)\s*([A-Za-z_]\w*)(?:\[(\d+)(?::(\d+))?\])?", item)
        if not match:
            raise SimulationError(f"cannot read '{item}' in the wrapper's port map")
        inverted, name, high, low = match.groups()
        if high is None:
            indices = [None]
        elif low is None:
            indices = [int(high)]
        else:
            step = -1 if int(high) >= int(low) else 1
            indices = list(range(int(high), int(low) + step, step))
        if inverted and len(indices) > 1:
            raise SimulationError(f"'{item}': only single bits may be inverted in the wrapper")
        bits += [(name if index is None else f"{name}{index}", bool(inverted)) for index in indices]
    return bits


def port_map(text=None):
    """The wrapper's input and output bits, MSB first, as read from its two assignments. The widths of
    the vectors must match the bits listed."""
    text = WRAPPER.read_text() if text is None else text
    widths = dict((name, int(high) - int(low) + 1) for high, low, name in
                  re.findall(r"(?m)^\s*(?:input|output)\s+logic\s*\[(\d+):(\d+)\]\s*(\w+)", text))
    found_in = re.search(r"assign\s*\{([^}]*)\}\s*=\s*inputs\s*;", text)
    found_out = re.search(r"assign\s+outputs\s*=\s*\{([^}]*)\}\s*;", text)
    if not found_in or not found_out or set(widths) != {"inputs", "outputs"}:
        raise SimulationError("the wrapper needs 'inputs' and 'outputs' vectors and one assignment of each")
    inputs, outputs = expand(found_in[1]), expand(found_out[1])
    if any(inverted for _, inverted in inputs):
        raise SimulationError("the wrapper's inputs may not be inverted")
    for vector, bits in (("inputs", inputs), ("outputs", outputs)):
        if widths[vector] > PORT_LIMIT:
            raise SimulationError(f"the wrapper's {vector} are {widths[vector]} bits wide; the Icarus shim takes {PORT_LIMIT}")
        if len(bits) != widths[vector]:
            raise SimulationError(f"the wrapper lists {len(bits)} bits of {vector}, which is {widths[vector]} wide")
    names = [name for name, _ in inputs + outputs]
    if len(set(names)) != len(names):
        raise SimulationError("a signal appears twice in the wrapper's port map")
    return [name for name, _ in inputs], outputs


def build(folder, name="logic", sources=None):
    """Compile the wrapper and the logic into folder/name, the file that sim_args names. ngspice must
    then run from folder."""
    sources = sorted(RTL.glob("*.sv")) if sources is None else [Path(source) for source in sources]
    if not sources:
        raise SimulationError(f"no logic sources in {RTL}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the wrapper goes first, so its timescale holds for the logic's files, which have none
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(folder / name), str(WRAPPER)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return folder / name


def lines(name="logic", read_bits=8, delay=LOGIC_DELAY, edge=EDGE):
    """Bridges and the d_cosim instance for a deck whose core uses the usual pin names. The reset
    (rst_n) and the register port (reg_we, reg_addr0.., reg_wdata0..) are nets that the bench drives,
    and reg_rdata0 up to read_bits come back as nets at {vdd} levels."""
    inputs, outputs = port_map()
    read = [f"reg_rdata{bit}" for bit in range(read_bits)]
    missing = [pin for pin in CORE_OUTPUTS if pin not in inputs] + \
              [pin for pin in CONTROL_PINS + tuple(read) if pin not in [bit for bit, _ in outputs]]
    if missing:
        raise SimulationError(f"the wrapper has no bit for {' '.join(missing)}")
    bridged = [bit for bit, _ in outputs if bit in CONTROL_PINS or bit in read]
    # clocks need in_low equal to in_high: with X between them, 0 to X to 1 would be two posedges
    return "\n".join([
        "* LOGIC",
        f"alogic_in [{' '.join(inputs)}] [{' '.join('d_' + bit for bit in inputs)}] logic_in",
        f".model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}",
        f"alogic [{' '.join('d_' + bit for bit in inputs)}]",
        f"+ [{' '.join(('~' if inverted else '') + 'd_' + bit for bit, inverted in outputs)}] logic_model",
        f'.model logic_model d_cosim simulation="ivlng" sim_args=["{name}"] delay={delay:.3g}',
        f"alogic_out [{' '.join('d_' + bit for bit in bridged)}] [{' '.join(bridged)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={edge:.3g} t_fall={edge:.3g}",
    ]) + "\n"


PROBLEMS = re.compile(r"(?i)mismatched XSPICE/co-simulator|impossible delay|event is in the past|requested output in the past|"
                      r"time reversal|Cannot open shared library|d_cosim failed|Event queue overflow|time is behind vtime")


def log_problems(log):
    """Lines of an ngspice log in which d_cosim reports a fault."""
    return [line.strip() for line in log.split("\n") if PROBLEMS.search(line)]


def _pwl(net_name, levels, times, edge):
    """A source on {vdd} taking each level (0 or 1) from its time on, with the given edge."""
    values = ["{vdd}" if level else "0" for level in levels]
    points = [f"0 {values[0]}"]
    for before, after, time in zip(values, values[1:], times[1:]):
        if before != after:
            points += [f"{time:.6e} {before}", f"{time + edge:.6e} {after}"]
    return f"v{net_name} {net_name} 0 pwl({' '.join(points)})"


def sequence(start, period, pairs):
    """Back-to-back (time, address, data) writes from start on, one slot of WRITE_SLOT clk_div4 periods each."""
    return [(start + WRITE_SLOT * period * index, address, data) for index, (address, data) in enumerate(pairs)]


def stimulus(release, writes, period, read=STATUS, edge=EDGE):
    """Sources for rst_n, released at release, and for the register port. Each (time, address, data)
    write holds its address and data for its slot from its time on, with reg_we high over the
    WRITE_ENABLE part of it, so it is taken once or twice whatever the clock's phase (every write here
    may repeat). Between writes the address rests on read."""
    if release <= 0 or period <= 0:
        raise SimulationError("the reset release and the clock period must be positive")
    times, we, addresses, data_words = [0.0], [0], [read], [0]
    last_end = release
    for time, address, data in writes:
        if time < last_end - 1e-15:
            raise SimulationError(f"the write at {time:.4e} s overlaps the reset or the write before it")
        if not 0 <= address < 1 << ADDRESS_BITS or not 0 <= data < 1 << DATA_BITS:
            raise SimulationError(f"register write {address}, {data} does not fit the port")
        if len(times) > 1 and time < last_end + 1e-15:
            del times[-1], we[-1], addresses[-1], data_words[-1]
        times += [time, time + WRITE_ENABLE[0] * period, time + WRITE_ENABLE[1] * period, time + WRITE_SLOT * period]
        we += [0, 1, 0, 0]
        addresses += [address, address, address, read]
        data_words += [data, data, data, 0]
        last_end = time + WRITE_SLOT * period
    sources = [f"vrst_n rst_n 0 pwl(0 0 {release:.6e} 0 {release + edge:.6e} {{vdd}})",
               _pwl("reg_we", we, times, edge)]
    sources += [_pwl(f"reg_addr{bit}", [word >> bit & 1 for word in addresses], times, edge) for bit in range(ADDRESS_BITS)]
    sources += [_pwl(f"reg_wdata{bit}", [word >> bit & 1 for word in data_words], times, edge) for bit in range(DATA_BITS)]
    return "\n".join(sources) + "\n"


def forced_band(band, relock=True):
    """Register writes that force a band: the sequencer is held idle, the band is set and the
    sequencer let go with band_force, so it enables the PFD at the fast end of band 0, moves to the
    fast end of the forced band, then enables the pump and releases the preset."""
    if not 0 <= band < 8:
        raise SimulationError(f"there is no band {band}")
    auto = CTRL_AUTO_RELOCK if relock else 0
    return [(CTRL, CTRL_DCC_EN | auto | CTRL_BAND_FORCE), (BAND_SET, band),
            (CTRL, CTRL_EN | CTRL_DCC_EN | auto | CTRL_BAND_FORCE)]


def status(levels, vdd):
    """The status word from the reg_rdata levels (volts, by bit), each read against vdd/2. A level
    between 10 and 90 % of vdd raises."""
    word = 0
    for bit in range(len(STATUS_BITS)):
        if bit not in levels:
            raise SimulationError(f"no level for reg_rdata{bit}")
        level = levels[bit]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise SimulationError(f"reg_rdata{bit} sits at {level:.3f} V, neither low nor high")
        word |= (level > vdd / 2) << bit
    return {name: word >> bit & 1 for name, bit in STATUS_BITS.items() if not name.startswith("band")} | \
        {"band": word >> STATUS_BITS["band0"] & 7}
