import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from areastrobe import mismatch, spice  # noqa: E402

VDMAX = 0.067
SWEEP = 0.09
SWEEP_STEP = 0.0025
TRIP_FINE_STEP = 0.0005
CELLS = 20
RIPPLE = 0.02
RIPPLE_CYCLES = 3
NOISE_BANDS = {"10k_800m": (1e4, 800e6), "45m_800m": (45e6, 800e6), "40m_2g": (40e6, 2e9)}
NOISE_TO = 2e9
# middle half of the control range, where the band search places T, and the pump's preset ends
QUARTER = VDMAX / 2
SEEDS = tuple(range(101, 117))
TRIP_FROM = 0.026
TRIP_TO = 0.076
TRIP_STEP = 0.002
TRIP_RETRY_SHIFTS = (0.001, 0.0005, 0.0015)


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
dc vd {-TRIP_TO} {TRIP_TO} {TRIP_FINE_STEP}
write transfer_trip.raw
op
print i(vdd)
ac dec 40 1e6 2e10
let gain = vdb(vctrl) - vdb(vctrl)[0]
write transfer_ac.raw gain
noise v(vctrl) vd dec 40 1e4 {1.5 * NOISE_TO:g}
setplot previous
write transfer_noise.raw onoise_spectrum"""
    return deck(header, netlist, "transfer", "{vdd}", "vd vd 0 0 ac 1", control)


def trip_deck(header, netlist, seed, shift=0.0):
    """capp - capn swept over both rail trips with every DDA device given its own threshold offset.
    One sweep of u covers the slow side and then jumps over the middle to the fast side, so the deck
    solves one operating point. shift moves the grid of the sweep."""
    lines, transistors = mismatch.flatten(netlist, ["xdda capp capn vctrl rail vdd 0 dda"])
    drawn = "\n".join(mismatch.with_offsets(lines, transistors, seed)[0])
    span = TRIP_TO - TRIP_FROM
    # A sweep point that gmin and source stepping cannot solve would go on to ngspice's transient
    # operating point, where the seeds that failed at ff spent most of the bench's 862 CPU-s. A step of 0
    # turns it off, so the sweep fails at once and is run again on a moved grid.
    control = f"""optran 1 1 1 0 10u 0
save v(vd) v(rail)
dc vu {-span + shift:.5f} {span + TRIP_STEP / 2:.5f} {TRIP_STEP}
write trip{seed}.raw"""
    source = f"vu vu 0 0\nbvd vd 0 v=v(vu) < 0 ? v(vu) - {TRIP_FROM} : v(vu) + {TRIP_FROM}\n.options klu rshunt=1e9"
    # The shunt on every node carries the sweep through most of the comparators' steep steps; the hold
    # resistor must then be far below it, or capn settles half way between vctrl and vdd.
    text = deck(header, netlist, f"rail trips, seed {seed}", "{vdd}", source, control)
    return text.replace("xdda capp capn vctrl rail vdd 0 dda", drawn).replace("rhold swing held 1e9", "rhold swing held 1e3")


def split_trip(vd, rail, vdd):
    """Slow and fast trips from one sweep that runs from the slow end to the fast end, skipping the middle."""
    vd, rail = np.asarray(vd, dtype=float), np.asarray(rail, dtype=float)
    if vd.size != rail.size or vd.size < 6 or not np.all(np.diff(vd) > 0) or not (vd[0] < 0 < vd[-1]):
        raise spice.SimulationError("the rail sweep is garbled")
    middle = int(np.searchsorted(vd, 0.0))
    return (side_trip(vd[:middle][::-1], rail[:middle][::-1], vdd), side_trip(vd[middle:], rail[middle:], vdd))


def ripple_deck(header, netlist, frequency):
    period = 1 / frequency
    stop = (RIPPLE_CYCLES + 1) * period
    # against a 10 ps limit, the 50 MHz ripple moved by 0.0002 mV (ff)
    step = period / 200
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


def side_trip(vd, rail, vdd):
    """capp - capn where rail first rises in a sweep that starts inside the middle and runs outwards."""
    vd, rail = np.asarray(vd, dtype=float), np.asarray(rail, dtype=float)
    if vd.size != rail.size or vd.size < 3 or not np.all(np.isfinite(rail)) or not np.all(np.isfinite(vd)):
        raise spice.SimulationError("the rail sweep is garbled")
    outwards = np.diff(np.abs(vd))
    if not (np.all(outwards > 0) and (np.all(vd >= -1e-9) or np.all(vd <= 1e-9))):
        raise spice.SimulationError("the rail sweep does not run outwards from the middle on one side")
    if rail[0] > vdd / 2:
        raise spice.SimulationError(f"rail is already high at {1e3 * vd[0]:+.1f} mV")
    return crossing(vd, rail, vdd / 2)


def trip_points(vd, rail, vdd):
    """capp - capn where rail rises on the slow and on the fast side of a sweep through the middle."""
    vd, rail = np.asarray(vd, dtype=float), np.asarray(rail, dtype=float)
    if vd.size != rail.size or vd.size < 3 or not np.all(np.diff(vd) > 0):
        raise spice.SimulationError("the rail sweep is garbled")
    middle = int(np.argmin(np.abs(vd)))
    return side_trip(vd[middle::-1], rail[middle::-1], vdd), side_trip(vd[middle:], rail[middle:], vdd)


def trip_summary(trips):
    """Figures of the seeded trips, (slow, fast) pairs in volts: least and largest distance from the
    middle, the spread, and how many seeds trip inside the middle half or beyond the preset ends."""
    trips = np.asarray(trips, dtype=float).reshape(-1, 2)
    if trips.shape[0] == 0 or not np.all(np.isfinite(trips)):
        raise spice.SimulationError("no seeded rail trips")
    if np.any(trips[:, 0] >= 0) or np.any(trips[:, 1] <= 0):
        raise spice.SimulationError("a seed trips on the wrong side of the middle")
    distance = np.abs(trips)
    return {"rail_inner_mv": 1e3 * distance.min(), "rail_outer_mv": 1e3 * distance.max(),
            "rail_slow_mean_mv": 1e3 * trips[:, 0].mean(), "rail_fast_mean_mv": 1e3 * trips[:, 1].mean(),
            "rail_slow_sigma_mv": 1e3 * trips[:, 0].std(ddof=1) if len(trips) > 1 else 0.0,
            "rail_fast_sigma_mv": 1e3 * trips[:, 1].std(ddof=1) if len(trips) > 1 else 0.0,
            "rail_seeds_inside": int(np.sum(np.any(distance <= QUARTER, axis=1))),
            "rail_seeds_beyond": int(np.sum(np.any(distance >= VDMAX, axis=1)))}


def band_rms(frequency, density, low, high):
    """rms of a noise density (per root hertz) integrated from low to high."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size != density.size or not np.all(np.diff(frequency) > 0):
        raise spice.SimulationError("the noise spectrum is garbled")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise spice.SimulationError(f"the noise spectrum does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.sqrt(np.trapezoid(values ** 2, grid)))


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
    fine = spice.read_raw(folder / "transfer_trip.raw")
    slow, fast = trip_points(fine["v(vd)"], fine["v(rail)"], vdd)
    figures["rail_slow_vd_mv"] = 1e3 * slow
    figures["rail_fast_vd_mv"] = 1e3 * fast

    frequency, gain = read_complex(folder / "transfer_ac.raw")
    figures["bw_mhz"] = crossing(frequency, -gain, 3.0) / 1e6
    figures["peak_db"] = gain.max()

    noise = spice.read_raw(folder / "transfer_noise.raw")
    for name, (low, high) in NOISE_BANDS.items():
        figures[f"noise_rms_{name}_mv"] = 1e3 * band_rms(noise["frequency"], noise["onoise_spectrum"], low, high)
    figures["noise_rms_mv"] = figures["noise_rms_45m_800m_mv"]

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
    for seed in SEEDS:
        decks[f"trip{seed}"] = trip_deck(header, netlist, seed)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {title: pool.submit(spice.run, text, folder, title) for title, text in decks.items()}
        logs = {}
        for title, job in jobs.items():
            try:
                logs[title] = job.result()
            except spice.SimulationError:
                if not title.startswith("trip"):
                    raise
    # A sweep point that lands exactly on a comparator's step can stop the DC sweep; such a seed is swept
    # again on a grid moved by a fraction of a step.
    for seed in SEEDS:
        for shift in TRIP_RETRY_SHIFTS:
            if f"trip{seed}" in logs:
                break
            try:
                logs[f"trip{seed}"] = spice.run(trip_deck(header, netlist, seed, shift), folder, f"trip{seed}")
            except spice.SimulationError:
                if shift == TRIP_RETRY_SHIFTS[-1]:
                    raise
    figures = transfer_figures(folder, vdd, logs["transfer"])
    trips = []
    for seed in SEEDS:
        data = spice.read_raw(folder / f"trip{seed}.raw")
        trips.append(split_trip(data["v(vd)"], data["v(rail)"], vdd))
        print(f"seed {seed}: rail trips at {1e3 * trips[-1][0]:.1f} / {1e3 * trips[-1][1]:+.1f} mV of capp - capn")
    figures.update(trip_summary(trips))
    figures["vsw_ripple50_mv"] = ripple_figure(folder, 50e6)
    figures["vsw_ripple300_mv"] = ripple_figure(folder, 300e6)
    figures["cpu_s"] = sum(spice.CPU_SECONDS.values())
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
