import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import spice  # noqa: E402

VDMAX = 0.067
SWEEP = 0.09
SWEEP_STEP = 0.0025
CELLS = 20
RIPPLE = 0.02
RIPPLE_CYCLES = 3
NOISE_FROM = 40e6
NOISE_TO = 2e9


def loads():
    """Triode-load gates of the line, the replica and the pump's sense, with their drains near vdd."""
    lines = ["vcell vdd cell 0.2"]
    lines += [f"Nload{k} cell vctrl vdd vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 "
              f"psej=1.15e-07 pdej=1.15e-07" for k in range(CELLS)]
    return "\n".join(lines)


def hold():
    """capn held at vctrl and capp at capn + vd, as the pump's common-mode loop keeps them; both follow vdd
    at signal frequencies like the pump's nodes, whose common-mode capacitance returns to vdd."""
    return """eswing swing 0 vdd vctrl 1
rhold swing held 1e9
chold held 0 1e-6
ecapn capn vdd held 0 -1
ecapp capp capn vd 0 1"""


def deck(header, netlist, title, supply, body, control):
    return f"""* areastrobe dda: {title}
{header}
{netlist}
vdd vdd 0 {supply}
{hold()}
{body}
xdda capp capn vctrl rail vdd 0 dda
{loads()}
.nodeset v(vctrl)={{vdd-0.4}}
.control
{control}
.endc
.end
"""


def transfer_deck(header, netlist):
    control = f"""save all
dc vd {-SWEEP} {SWEEP} {SWEEP_STEP}
write transfer_dc.raw
op
print i(vdd)
ac dec 40 1e6 2e10
let gain = vdb(vctrl) - vdb(vctrl)[0]
write transfer_ac.raw gain
noise v(vctrl) vd dec 40 1e4 {NOISE_TO:g}
setplot previous
write transfer_noise.raw onoise_spectrum"""
    return deck(header, netlist, "transfer", "{vdd}", "vd vd 0 0 ac 1", control)


def ripple_deck(header, netlist, frequency):
    period = 1 / frequency
    stop = (RIPPLE_CYCLES + 1) * period
    step = min(period / 200, 10e-12)
    control = f"""save v(vdd) v(vctrl)
tran {step:.4g} {stop:.6e} 0 {step:.4g}
write ripple{frequency / 1e6:.0f}.raw"""
    supply = f"sin({{vdd}} {RIPPLE} {frequency:g})"
    return deck(header, netlist, f"ripple{frequency / 1e6:.0f}", supply, "vd vd 0 0", control)


def read_complex(path):
    """Frequency and the first vector of a binary ngspice raw file of complex data."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    head = data[:marker].decode(errors="replace")
    points = int(head.split("No. Points:")[1].split()[0])
    count = int(head.split("No. Variables:")[1].split()[0])
    values = np.frombuffer(data[marker + 8:], dtype=np.complex128)
    if values.size < points * count:
        raise spice.SimulationError(f"{path} is cut short")
    values = values[: points * count].reshape(points, count)
    return values[:, 0].real, values[:, 1].real


def crossing(x, y, level):
    """x where y first crosses level, by linear interpolation; raises when y never does."""
    above = y >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise spice.SimulationError(f"no crossing of {level:.3f}")
    k = index[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def transfer_figures(folder, vdd, log):
    data = spice.read_raw(folder / "transfer_dc.raw")
    vd = data["v(vd)"]
    swing = data["v(vdd)"] - data["v(vctrl)"]
    rail = data["v(rail)"]
    inside = np.abs(vd) <= VDMAX + 1e-9
    slope = np.gradient(swing, vd)
    fit = np.abs(vd) <= 0.05 + 1e-9
    figures = {
        "a_gain": np.polyfit(vd[fit], swing[fit], 1)[0],
        "a_min": slope[inside].min(),
        "a_max": slope[inside].max(),
        "v0_mv": 1e3 * np.interp(0.0, vd, swing),
        "vsw_slow_mv": 1e3 * np.interp(-VDMAX, vd, swing),
        "vsw_fast_mv": 1e3 * np.interp(VDMAX, vd, swing),
    }
    # the rail flag is low in mid-range and high at both ends
    middle = int(np.argmin(np.abs(vd)))
    if rail[middle] > vdd / 2:
        raise spice.SimulationError("rail is high at mid-range")
    low_side = crossing(swing[middle::-1], rail[middle::-1], vdd / 2)
    high_side = crossing(swing[middle:], rail[middle:], vdd / 2)
    figures["rail_low_mv"] = 1e3 * low_side
    figures["rail_high_mv"] = 1e3 * high_side

    frequency, gain = read_complex(folder / "transfer_ac.raw")
    figures["bw_mhz"] = crossing(frequency, -gain, 3.0) / 1e6
    figures["peak_db"] = gain.max()

    noise = spice.read_raw(folder / "transfer_noise.raw")
    band = (noise["frequency"] >= NOISE_FROM) & (noise["frequency"] <= NOISE_TO)
    figures["noise_uv"] = 1e6 * np.sqrt(np.trapezoid(noise["onoise_spectrum"][band] ** 2, noise["frequency"][band]))

    current = -spice.measures(log, ["i\\(vdd\\)"])["i\\(vdd\\)"]
    figures["idd_ua"] = 1e6 * current
    figures["power_mw"] = 1e3 * current * vdd
    return figures


def ripple_figure(folder, frequency):
    data = spice.read_raw(folder / f"ripple{frequency / 1e6:.0f}.raw")
    time = data["time"]
    settled = time >= time[-1] - RIPPLE_CYCLES / frequency
    if settled.sum() < 50:
        raise spice.SimulationError("too few points in the ripple window")
    swing = data["v(vdd)"][settled] - data["v(vctrl)"][settled]
    return 1e3 * (swing.max() - swing.min()) / 2


def main():
    header = spice.header_text()
    netlist = spice.netlist_text(["dda"])
    folder = spice.work_folder("dda")
    vdd = spice.corner_value(header, "vdd")
    decks = {"transfer": transfer_deck(header, netlist)}
    for frequency in (50e6, 300e6):
        decks[f"ripple{frequency / 1e6:.0f}"] = ripple_deck(header, netlist, frequency)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {title: pool.submit(spice.run, text, folder, title) for title, text in decks.items()}
        logs = {title: job.result() for title, job in jobs.items()}
    figures = transfer_figures(folder, vdd, logs["transfer"])
    figures["vsw_ripple50_mv"] = ripple_figure(folder, 50e6)
    figures["vsw_ripple300_mv"] = ripple_figure(folder, 300e6)
    figures["cpu_s"] = sum(spice.CPU_SECONDS.values())
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
